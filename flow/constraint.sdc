# ---------------------------------------------------------------------------
# constraint.sdc  hb_ctrl on WCLK, in ps and fF
# ---------------------------------------------------------------------------
current_design hb_ctrl
source /opt/signoff/sdc.tcl

# ---- clock ---------------------------------------------------------------------------------------
# WCLK at 10 Gb/s. Every budget below is a fraction of it, so half speed (3.2 ns) is covered by this run.
set clk_period 1600
set ck_period  [expr {$clk_period / 8.0}]

create_clock -name wclk -period $clk_period [get_ports wclk]

# ---- derates -------------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- port groups ---------------------------------------------------------------------------------
set demux_inputs [get_ports {de[*] dodd[*]}]
set mac_inputs   [get_ports {burst_start cal_start reg_write reg_address[*] reg_write_data[*]}]
set requests     [get_ports {pdrstreq pdholdreq}]
set codes        [get_ports {idle half dac[*] trime[*] trimo[*]}]
set mac_outputs  [get_ports {word[*] word_valid calibrated reg_read_data[*]}]

# ---- drivers and loads ---------------------------------------------------------------------------
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [concat $requests [get_ports slip] $codes]
set_load 4 $mac_outputs

# ---- lane side -----------------------------------------------------------------------------------
# The lane's ports count from WCLK at the pin, where clkdiv and the demultiplexers see it, so these
# budgets take no reference pin and every path carries the clock tree's latency.

# The demultiplexers' output latches open in their phase 0, which follows LDCK (j2, high from 3 CK
# periods after WCLK) by one falling CK edge of each demultiplexer's own clock. In the demultiplexer
# testbench at tt, DE changed 701 ps and DO 800 ps after WCLK (3.5 and 4 CK periods), so half a CK
# period is added for the slow corner, and the earliest change is taken half a CK period early.
set_input_delay -max [expr {4.5 * $ck_period}] -clock wclk $demux_inputs
set_input_delay -min [expr {3 * $ck_period}]   -clock wclk $demux_inputs

# clkdiv registers PDRSTREQ and PDHOLDREQ as j2 falls, 7 CK periods after WCLK, and SLIP in the swallow
# flop at the end of phase 3, 4 CK periods after WCLK. Each request must settle one CK period ahead of
# its sampling edge, which covers WCLK's lag behind CK, the divider's own clock buffers and the
# set-up of its master. The output delay is the rest of the word, and its minimum is the distance by
# which the previous word's sample precedes the edge.
set request_sample [expr {7 * $ck_period}]
set slip_sample    [expr {4 * $ck_period}]
set_output_delay -max [expr {$clk_period - $request_sample + $ck_period}] -clock wclk $requests
set_output_delay -min [expr {$clk_period - $request_sample}]              -clock wclk $requests
set_output_delay -max [expr {$clk_period - $slip_sample + $ck_period}]    -clock wclk [get_ports slip]
set_output_delay -min [expr {$clk_period - $slip_sample}]                 -clock wclk [get_ports slip]

# Codes and modes are static once written, and the words right after a change are discarded, so each
# has the whole word to settle.
set_output_delay -max 0 -clock wclk $codes
set_output_delay -min 0 -clock wclk $codes

# POR is released while WCLK is parked high, and WCLK first rises a word later, so recovery has the
# whole word and there is no edge at which removal binds.
set_input_delay 0 -clock wclk [get_ports por]
set_false_path -hold -from [get_ports por]

# ---- MAC side ------------------------------------------------------------------------------------
# The MAC runs on the tree's WCLK and takes 40 % of the word on each side.
set outside [at_mean_arrival wclk]
set_input_delay  {*}$outside -max [expr {0.4 * $clk_period}] $mac_inputs
set_input_delay  {*}$outside -min 0 $mac_inputs
set_output_delay {*}$outside -max [expr {0.4 * $clk_period}] $mac_outputs
set_output_delay {*}$outside -min 0 $mac_outputs

# The register read port is combinational on reg_address, and the MAC samples reg_read_data at the second
# WCLK edge after it sets the address, so that path has two words.
set_multicycle_path -setup 2 -from [get_ports {reg_address[*]}] -to [get_ports {reg_read_data[*]}]
set_multicycle_path -hold 1  -from [get_ports {reg_address[*]}] -to [get_ports {reg_read_data[*]}]
