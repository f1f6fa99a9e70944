# Slack of the routed pdctl at the slow and fast corners, from the flow's database and extraction,
# against the committed SDC

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Worst paths, for the log
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -group_path_count 3 -format end
    report_checks -path_delay min -corner $corner -group_path_count 3 -format end
}
report_checks -path_delay max -corner slow -to [get_ports clk_en] -fields {slew cap}

set setup {}
set hold {}
foreach corner {slow fast} {
    set corner_setup [sta::worst_slack -max -corner $corner]
    set corner_hold [sta::worst_slack -min -corner $corner]

    # With nothing constrained the timer gives a slack near 1e30
    if {abs($corner_setup) > 1000 || abs($corner_hold) > 1000} {
        error "no constrained path at the $corner corner"
    }
    puts [format "setup_slack_%s_ns = %.3f" $corner $corner_setup]
    puts [format "hold_slack_%s_ns = %.3f" $corner $corner_hold]
    lappend setup $corner_setup
    lappend hold $corner_hold
}
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]

# Liberty's slew and capacitance limits
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
