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
export CORE_UTILIZATION        = 40
export CORE_ASPECT_RATIO       = 1
export CORE_MARGIN             = 1
export PLACE_DENSITY           = 0.60

# run time on one core
export GPL_TIMING_DRIVEN       = 0
export GPL_ROUTABILITY_DRIVEN  = 0
export SKIP_LAST_GASP          = 1
# Repair works on the worst path until it closes or stalls, not on every violating endpoint.
export TNS_END_PERCENT         = 0
