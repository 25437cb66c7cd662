# Usage: sta -no_init -exit block/skew.tcl, with SKEW_RESULTS (the flow's
# results folder) and SKEW_LIBS (Liberty files) in the environment, and
# SKEW_PATHS (a file to write) if the paths are wanted for block/path_sim.tcl.
# Reports the rise and fall arrival at clk_out from each source clock with
# the divider bypassed, and the difference of the two against the budget.

set budget 0.25    ;# ns, rise less fall along one source's path
# The load and source edges of the pulse bench (block/pulse/bench.tcl):
# 10 fF on clk_out and edges of 0.1 ns from 0 to 100%, which is 0.06 ns
# from 20 to 80%, the Liberty files' slew thresholds
set load 0.010        ;# pF
set transition 0.06   ;# ns
source [file join [file dirname [info script]] skew_verdict.tcl]
source [file join [file dirname [info script]] path_dump.tcl]

set results $::env(SKEW_RESULTS)
foreach lib $::env(SKEW_LIBS) {
    read_liberty $lib
}
read_verilog [file join $results 6_final.v]
link_design clkctrl
read_spef [file join $results 6_final.spef]

# The clocks are timed as data from an ideal edge at each source
create_clock -name edge -period 100
set_input_delay 0 -clock edge [get_ports {clk_a clk_b}]
set_output_delay 0 -clock edge [get_ports clk_out]
set_load $load [get_ports clk_out]
set_input_transition $transition [get_ports {clk_a clk_b}]
set_case_analysis 1 [get_pins b_div_mux.u/S]

set dump ""
if {[info exists ::env(SKEW_PATHS)]} {
    set dump [open $::env(SKEW_PATHS) w]
    puts $dump [list conditions $load $transition]
}
set rows {}
foreach {source open shut} {clk_a b_gate_a.u/C b_gate_b.u/C clk_b b_gate_b.u/C b_gate_a.u/C} {
    set_case_analysis 1 [get_pins $open]
    set_case_analysis 0 [get_pins $shut]
    set arrival {}
    foreach edge {rise fall} {
        set ends [find_timing_paths -from [get_ports $source] -${edge}_to [get_ports clk_out] -path_delay max]
        if {[llength $ends] != 1} {
            error "expected one path from $source to a $edge at clk_out, found [llength $ends]"
        }
        set points [get_property [lindex $ends 0] points]
        dict set arrival $edge [get_property [lindex $points end] arrival]
        if {$dump ne ""} {
            path_dump $dump $source $edge [lindex $ends 0]
        }
    }
    set rise [dict get $arrival rise]
    set fall [dict get $arrival fall]
    set skew [expr {$rise - $fall}]
    lappend rows [list $source $rise $fall]
    puts [format "skew: %s rise %.3f ns fall %.3f ns difference %+.3f ns" $source $rise $fall $skew]
    unset_case_analysis [get_pins $open]
    unset_case_analysis [get_pins $shut]
}
if {$dump ne ""} {
    close $dump
}
lassign [skew_verdict $rows $budget] source worst verdict
puts [format "skew: worst %.3f ns (%s) against a budget of %.2f ns: %s" $worst $source $budget $verdict]
