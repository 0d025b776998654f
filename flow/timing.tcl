# ---------------------------------------------------------------------------
# timing.tcl  routed hb_ctrl at the slow and fast corners
# ---------------------------------------------------------------------------
read_db $::env(RESULTS)/6_final.odb

# ---- corners and parasitics ----------------------------------------------------------------------
define_corners slow fast
foreach file $::env(SLOW_LIBS) { read_liberty -corner slow $file }
foreach file $::env(FAST_LIBS) { read_liberty -corner fast $file }
read_spef $::env(RESULTS)/6_final.spef

# ---- constraints on the built tree ---------------------------------------------------------------
set ::clock_tree_built 1
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# ---- worst slack of every path group -------------------------------------------------------------
proc worst {side corner} {
    set ends [find_timing_paths -path_delay $side -scenes $corner -group_path_count 1 -sort_by_slack]
    if {![llength $ends]} { error "no $side path at the $corner corner" }
    set slack {}
    foreach end $ends { lappend slack [sta::time_sta_ui [$end slack]] }
    return [tcl::mathfunc::min {*}$slack]
}

set report [open $::env(REPORT).part w]
foreach corner {slow fast} {
    puts $report [format "setup_slack_ps %s %.2f" $corner [worst max $corner]]
    puts $report [format "hold_slack_ps %s %.2f" $corner [worst min $corner]]
}

# ---- requests to clkdiv, from WCLK at the pin ----------------------------------------------------
foreach port {pdrstreq pdholdreq slip} {
    set ends [find_timing_paths -path_delay max -to [get_ports $port] -scenes slow]
    if {![llength $ends]} { error "no path to $port at the slow corner" }
    set end [lindex $ends 0]
    puts $report [format "request %s clock_to_output_ps %.2f budget_ps %.2f" $port \
        [sta::time_sta_ui [$end data_arrival_time]] [sta::time_sta_ui [$end data_required_time]]]
}
close $report
file rename -force $::env(REPORT).part $::env(REPORT)

# ---- paths for the reader ------------------------------------------------------------------------
report_checks -path_delay max -scenes slow -group_path_count 3 -digits 1 > $::env(PATHS)
report_checks -path_delay min -scenes fast -group_path_count 3 -digits 1 >> $::env(PATHS)
report_checks -path_delay max -to [get_ports {pdrstreq pdholdreq slip}] -scenes slow -digits 1 >> $::env(PATHS)
