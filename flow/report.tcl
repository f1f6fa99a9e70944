# Slack, electrical, endpoint and antenna figures of the routed pdctl at the slow and fast
# corners, from the flow's database and extraction, against the committed SDC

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

# Endpoints with no timing check, as check_setup counts them. It reports only when there are
# some, so its verdict and its text must agree before a count is taken.
sta::redirect_string_begin
set none_found [check_setup -verbose -unconstrained_endpoints]
set unconstrained_text [sta::redirect_string_end]
puts -nonewline $unconstrained_text
if {$none_found == 1 && [string trim $unconstrained_text] eq ""} {
    set unconstrained 0
} elseif {$none_found == 0
          && [regexp {There (?:is|are) (\d+) unconstrained endpoints?\.} $unconstrained_text -> unconstrained]} {
} else {
    error "check_setup gave no readable count of unconstrained endpoints"
}
puts "unconstrained_endpoints = $unconstrained"

# Antenna rules on the routed wires
set antenna [check_antennas]
if {![string is integer -strict $antenna]} {
    error "check_antennas gave no count: $antenna"
}
puts "antenna_violations = $antenna"
