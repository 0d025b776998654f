# ---------------------------------------------------------------------------
# config.mk  hb_ctrl in the stock ORFS flow for ASAP7
# ---------------------------------------------------------------------------
export PLATFORM                = asap7
export DESIGN_NAME             = hb_ctrl
export DESIGN_NICKNAME         = hb_ctrl

FLOW_DIR                       = $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RTL_DIR                        = $(abspath $(FLOW_DIR)/../rtl)

# sources, the package first
export VERILOG_FILES           = $(RTL_DIR)/hb_pkg.sv \
                                 $(filter-out $(RTL_DIR)/hb_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
# The default reader stops at the package import in the sequencer.
export SYNTH_HDL_FRONTEND      = slang
# Area mapping keeps the cell count, and with it pin access and routing time, down.
export ABC_AREA                = 1
# The platform maps adders onto HAxp5 and FAx1, which have no larger sizes, so the counters' carry
# chains could not be repaired. ABC builds them from gates instead.
export ADDER_MAP_FILE          =

# constraints, read again once the clock tree is built
export SDC_FILE                = $(FLOW_DIR)/constraint.sdc
export HB_SDC_FILE             = $(FLOW_DIR)/constraint.sdc
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(FLOW_DIR)/post_cts.tcl

# corners: synthesis at the slow one, repair at both
export CORNER                  = WC
export CORNERS                 = slow fast
export SLOW_LIB_FILES          = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES          = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN       = 20

# floorplan and placement
# The block is small, so the core is kept sparse. At 40 % the first routing pass left 856 violations
# on M2 and detailed routing needed seven passes.
export CORE_UTILIZATION        = 15
export CORE_ASPECT_RATIO       = 1
export CORE_MARGIN             = 1
export PLACE_DENSITY           = 0.25

# routing
# No signal was routed above M5 in the 40 % layout.
export MAX_ROUTING_LAYER       = M5

# run time on one core
export SKIP_REPORT_METRICS     = 1
# no drop analysis, which the bench does not read
export PWR_NETS_VOLTAGES       =
export GND_NETS_VOLTAGES       =
export GPL_TIMING_DRIVEN       = 0
export GPL_ROUTABILITY_DRIVEN  = 0
export SKIP_LAST_GASP          = 1
# Repair works on the worst path until it closes or stalls, not on every violating endpoint.
export TNS_END_PERCENT         = 0
