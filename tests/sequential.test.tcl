source [file join $t::root char char.tcl]
source [file join $t::root char liberty.tcl]
source [file join $t::root char specify.tcl]

namespace eval sequential_test {
    variable cases [file join $t::root tests cases sequential]
    variable run [t::rundir sequential]
    variable lo -2e-9
    variable hi 3e-9
    variable kit sky130_fd_sc_hd__dfrtp_1
    variable corner tt_025C_1v80
}

proc sequential_test::write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc sequential_test::read_file {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# BISECTION ON A KNOWN BOUNDARY
# The control loop runs in ngspice on a resistor. A copy works from its
# boundary upwards, and its delay is 100 ps plus how far the gap lies below
# its knee, so the 10% rule alone passes it from 10 ps below the knee.

proc sequential_test::verdict {boundaries knees copy} {
    set boundary [lindex $boundaries $copy]
    set knee [lindex $knees $copy]
    return [list "let ok$copy = 0" "if \$gap$copy >= $boundary" "let ok$copy = 1" "end" \
        "let late$copy = 1e-10 + 0.5 * (abs($knee - (\$gap$copy)) + ($knee - (\$gap$copy)))"]
}

proc sequential_test::bisect {name boundaries knees steps} {
    variable run
    variable lo
    variable hi
    set folder [file join $run $name]
    file mkdir $folder
    spice::write_init $folder
    set count [llength $boundaries]
    set los [lrepeat $count $lo]
    set his [lrepeat $count $hi]
    set lines [list "* synthetic bisection" "V1 a 0 1" "R1 a 0 1k" ".tran 1e-11 1e-10" ".control"]
    lappend lines {*}[sequential::control $his $his $los $steps \
        [list ::sequential_test::verdict $boundaries $knees] [list apply {{copy} {}}]] "quit" ".endc"
    spice::write [file join $folder deck.sp] $lines
    return [sequential::read_bisection [spice::run [file join $folder deck.sp]] $count $steps $los $his]
}

# lo fails and hi passes around the boundary, one step's width apart
proc sequential_test::brackets {results boundaries steps} {
    variable lo
    variable hi
    set width [expr {($hi - $lo) / double(1 << $steps)}]
    foreach result $results boundary $boundaries {
        lassign $result low high
        if {!($low < $boundary && $boundary <= $high) || abs($high - $low - $width) > 1e-3 * $width} {
            error "bracket $low .. $high does not hold $boundary within $width"
        }
    }
    return 1
}

namespace eval sequential_test {
    variable boundaries {0.37e-9 -1.2345e-9 2.9e-9 -1.99e-9}
    variable flat {-1 -1 -1 -1}
}

t::case bisection_converges {
    set results [sequential_test::bisect converges $sequential_test::boundaries $sequential_test::flat 12]
    sequential_test::brackets $results $sequential_test::boundaries 12
}
t::case bisection_step_count_sets_width {
    set results [sequential_test::bisect four_steps $sequential_test::boundaries $sequential_test::flat 4]
    sequential_test::brackets $results $sequential_test::boundaries 4
}
t::case bisection_push_out_rule {
    set results [sequential_test::bisect push_out {-1 -1} {0.5e-9 -0.8e-9} 12]
    sequential_test::brackets $results {0.49e-9 -0.81e-9} 12
}
t::case bisection_reference_is_far_delay {
    set results [sequential_test::bisect reference {0} {0.5e-9} 2]
    t::near [lindex $results 0 2] 1e-10 1e-15
}
t::fails bisection_never_passes {copy 1 never passes: it fails at 3e-09 s, the passing end, *} {
    sequential_test::bisect never_passes {0 3.5e-9} {-1 -1} 12
}
t::fails bisection_never_fails {copy 0 never fails: it passes at -2e-09 s, the failing end, *} {
    sequential_test::bisect never_fails {-2.5e-9 0} {-1 -1} 12
}

# READING A BISECTION LOG
# bisection_good.out is a three-step run of two copies over -2 .. 3 ns with
# boundaries at 0.37 and -1.5 ns.

proc sequential_test::read_case {name} {
    variable cases
    return [sequential::read_bisection [file join $cases $name] 2 3 {-2e-9 -2e-9} {3e-9 3e-9}]
}

t::case bisection_log_good {
    set results [sequential_test::read_case bisection_good.out]
    expr {[t::near [lindex $results 0 0] -1.25e-10 1e-16] && [t::near [lindex $results 0 1] 5e-10 1e-16]
          && [t::near [lindex $results 1 0] -2e-9 1e-16] && [t::near [lindex $results 1 1] -1.375e-9 1e-16]
          && [t::near [lindex $results 1 2] 1e-10 1e-16]}
}
t::fails bisection_log_missing {no bisection log *} {
    sequential_test::read_case bisection_absent.out
}
t::fails bisection_log_no_result {copy 1 has 0 result lines in *, expected 1} {
    sequential_test::read_case bisection_no_result.out
}
t::fails bisection_log_garbled {garbled bisection line "bisection: result 0 -1.25E-10 5E-1O 1E-10" *} {
    sequential_test::read_case bisection_garbled.out
}
t::fails bisection_log_short {copy 1 has 2 step lines in *, expected 3} {
    sequential_test::read_case bisection_short.out
}
t::fails bisection_log_unhalved {copy 0 ends at -1.25e-10 .. 1e-09 s, not a bracket of 6.25e-10 s *} {
    sequential_test::read_case bisection_unhalved.out
}
t::fails bisection_log_never_fails {copy 1 never fails: *} {
    sequential_test::read_case bisection_never_fails.out
}
t::fails bisection_log_never_passes {copy 0 never passes: *} {
    sequential_test::read_case bisection_never_passes.out
}
t::fails bisection_log_fewer_copies {no bisection result for copy 2 in *} {
    sequential::read_bisection [file join $sequential_test::cases bisection_good.out] 3 3 \
        {-2e-9 -2e-9 -2e-9} {3e-9 3e-9 3e-9}
}

# HISTORIES
# A kind's value at each point is the largest over its histories' runs.

proc sequential_test::parts {kind values} {
    set parts {}
    foreach history [sequential::histories $kind] value $values {
        if {$value ne ""} {
            dict set parts ${kind}_$history values $value
        }
    }
    return $parts
}

t::case worst_history_first {
    expr {[sequential::worst_history [sequential_test::parts setup_rise {{0.3 0.1} {0.2 0.2}}] setup_rise] eq {0.3 0.2}}
}
t::case worst_history_second {
    expr {[sequential::worst_history [sequential_test::parts setup_rise {{0.2 0.2} {0.3 0.1}}] setup_rise] eq {0.3 0.2}}
}
t::case worst_history_stopped_clock {
    expr {[sequential::worst_history [sequential_test::parts removal {{0.2 0.1} {0.25 0.1} {0.4 0.05}}] removal] eq {0.4 0.1}}
}
t::fails worst_history_missing_run {*key "removal_stopped" not known*} {
    sequential::worst_history [sequential_test::parts removal {{0.2 0.1} {0.25 0.1} {}}] removal
}
t::fails worst_history_short_run {setup_rise has 1 points in history short, 2 in another} {
    sequential::worst_history [sequential_test::parts setup_rise {{0.2 0.2} {0.3}}] setup_rise
}
t::fails history_unknown {no history brief} {sequential::dwell brief}
t::case history_runs {
    set runs [sequential::runs tt_025C_1v80 ux_dfrtp_1]
    expr {[lrange $runs 0 3] eq {setup_rise_long setup_rise_short setup_fall_long setup_fall_short}
          && "removal_stopped" in $runs && "setup_rise_stopped" ni $runs && "setup_rise" ni $runs}
}

# The storing edge comes whatever the start bit once the clock has a dwell,
# and the clock goes back to idle after it
t::case prelude_running_clock {
    set clock [dict get [sequential::prelude 0.01 0 0 1 1 0 100e-9] clock]
    expr {[llength [dict get $clock fixed]] == 2 && [lindex [dict get $clock fixed] 1 2] == -1
          && [t::near [lindex [dict get $clock fixed] 1 0] 100.5e-9 1e-15]}
}
t::case prelude_stopped_clock {
    expr {[dict get [sequential::prelude 0.01 0 0 1 1] clock fixed] eq ""}
}
t::fails state_deck_garbled_keyword {state deck with start lines ".ics"} {
    sequential::state_deck {loads {0.0005} output Q inner {}} {} {} {} {.ic .ics} {}
}

# THIRTY PERCENT SHORT ON THE KIT FLOP
# One point of a constraint is found by bisection on the extracted
# sky130_fd_sc_hd__dfrtp_1 at tt. A second deck, referenced to the far end,
# must then pass at the stated value and fail 30% short of it, where Q ends
# wrong (late 0) or comes more than 10% late.

proc sequential_test::kit_tests {name point} {
    variable kit
    variable corner
    set setup [sequential::setup $corner $kit]
    set tests {}
    foreach history [sequential::histories $name] {
        foreach test [sequential::tests $setup $name [sequential::dwell $history]] {
            if {[dict get $test point] eq $point} {
                lappend tests $test
            }
        }
    }
    if {[llength $tests] == 0} {
        error "no $name test at $point"
    }
    return [list $setup $tests]
}

proc sequential_test::kit_deck {name label point far hi lo steps} {
    variable run
    variable kit
    lassign [kit_tests $name $point] setup tests
    set folder [file join $run $name$label]
    file mkdir $folder
    spice::write_init $folder
    set header [spice::header "$kit $name" [kit::model_section [project::model_lib] tt] \
        [dict get $setup netlist] [dict get $setup temp]]
    set count [llength $tests]
    set far [lrepeat $count $far]
    set hi [lrepeat $count $hi]
    set lo [lrepeat $count $lo]
    sequential::bisection_deck $folder $header $setup $tests $far $hi $lo $steps
    set log [spice::run [file join $folder deck.sp]]
    return [list $log [sequential::read_bisection $log $count $steps $lo $hi]]
}

# A running clock's copies start from .ic lines and a stopped clock's from
# .nodeset lines
t::case start_lines_by_history {
    lassign [sequential_test::kit_tests removal {0.0100000000 0.5000000000}] setup tests
    set folder [file join $sequential_test::run start_lines]
    file mkdir $folder
    set count [llength $tests]
    sequential::bisection_deck $folder {} $setup $tests [lrepeat $count 3e-9] [lrepeat $count 3e-9] \
        [lrepeat $count -2e-9] 0
    set deck [sequential_test::read_file [file join $folder deck.sp]]
    set starts [lmap test $tests {expr {[dict get $test dwell] eq "" ? ".nodeset" : ".ic"}}]
    expr {$starts eq {.ic .ic .nodeset}
          && [string match "*echo \".ic v(q0)=*echo \".ic v(q1)=*echo \".nodeset v(q2)=*" $deck]
          && ![string match "*echo \".nodeset v(q0)=*" $deck]}
}

# {stated short late reference} at one point: the stated value, 30% short of
# it, and Q's delay there against the far end's
proc sequential_test::short {name point} {
    variable kit
    lassign [kit_tests $name $point] - tests
    lassign [sequential::bracket $name [lindex $tests 0]] low high
    lassign [kit_deck $name "" $point $high $high $low $sequential::steps] - results
    set stated [tcl::mathfunc::max {*}[lmap result $results {lindex $result 1}]]
    set short [expr {$stated - 0.3 * abs($stated)}]
    lassign [kit_deck $name _check $point $high $stated $short 0] log -
    set lines [split [read_file $log] \n]
    set bottom [lsearch -inline -all -glob $lines "bisection: bottom *"]
    set reference [lsearch -inline -all -glob $lines "bisection: reference *"]
    set late [tcl::mathfunc::max {*}[lmap line $bottom {lindex $line 4}]]
    set far [tcl::mathfunc::min {*}[lmap line $reference {lindex $line 4}]]
    puts "      $kit $name at $point: stated [format %.1f [expr {$stated * 1e12}]] ps,\
        30% short [format %.1f [expr {$short * 1e12}]] ps gives Q\
        [expr {$late == 0 ? "wrong" : "[format %.0f [expr {100 * ($late / $far - 1)}]]% late"}]"
    return [list $stated $short $late $far]
}

proc sequential_test::disturbed {name point} {
    lassign [short $name $point] stated short late far
    expr {$late == 0 || $late > 1.1 * $far}
}

t::case kit_setup_disturbed_short {sequential_test::disturbed setup_rise {0.0100000000 0.5000000000}}
t::case kit_hold_disturbed_short {sequential_test::disturbed hold_fall {0.5000000000 0.0100000000}}
t::case kit_removal_disturbed_short {sequential_test::disturbed removal {0.0100000000 0.5000000000}}
t::case kit_width_disturbed_short {sequential_test::disturbed width_high 0.0100000000}

# LIBERTY OF A SYNTHETIC FLOP
# Constraint tables hold base + 0.01 * related index + 0.001 * constrained
# index, so a lookup shows which axis is which.

namespace eval sequential_test {
    variable slews {0.01 0.2}
    variable loads {0.001 0.004 0.016}
    variable axis {0.01 0.5 1.5}
}

proc sequential_test::grid {base rows columns} {
    set values {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            lappend values [expr {$base + 0.01 * $i + 0.001 * $j}]
        }
    }
    return $values
}

proc sequential_test::flop {cell edge} {
    variable slews
    variable loads
    variable axis
    set clock [expr {$edge eq "rising" ? "CLK" : "CLK_N"}]
    set edge_arc {}
    foreach {name base} {cell_rise 0.3 rise_transition 0.05 cell_fall 0.35 fall_transition 0.04
        rise_power 0.002 fall_power 0.0015} {
        dict set edge_arc $name [grid $base [llength $slews] [llength $loads]]
    }
    set clear_arc [dict create cell_fall [grid 0.25 2 3] fall_transition [grid 0.045 2 3]]
    set constraints [dict create setup [dict create rise [grid 0.1 3 3] fall [grid 0.2 3 3]] \
        hold [dict create rise [grid -0.05 3 3] fall [grid -0.04 3 3]] \
        recovery [dict create release [grid 0.15 3 3]] removal [dict create release [grid 0.3 3 3]]]
    set leakage {}
    foreach when [list "!$clock&!D&!RESET_B&!Q" "$clock&D&RESET_B&Q"] value {0.01 0.03} {
        lappend leakage [list $when $value]
    }
    return [dict create kind sequential cell $cell corner tt_025C_1v80 vdd 1.8 temp 25 \
        reference sky130_fd_sc_hd__dfrtp_1 slews $slews loads $loads related $axis \
        constrained $axis widths $axis inputs [list $clock D RESET_B] output Q clock $clock \
        edge $edge data D reset RESET_B active 0 \
        clocked_on [expr {$edge eq "rising" ? "CLK" : "!CLK_N"}] next_state D clear !RESET_B \
        max_capacitance 0.016 \
        capacitance [dict create $clock {0.0018 0.0017} D {0.0019 0.0018} RESET_B {0.0035 0.0036}] \
        edge_arc $edge_arc clear_arc $clear_arc constraints $constraints \
        widths_high {0.16 0.5 1.4} widths_low {0.21 0.6 1.3} widths_clear {0.18 0.55 1.45} \
        leakage $leakage]
}

namespace eval sequential_test {
    variable root [file join $run root]
    variable lib [file join $root lib uxen__tt_025C_1v80.lib]
    file mkdir [file join $root signoff]
    file copy [file join $t::root signoff uxen.limits.toml] [file join $root signoff]
    foreach cell {ux_dff_1 ux_dffn_1} edge {rising falling} {
        write_file [file join $root cells dff $cell.lef] \
            "MACRO $cell\n  CLASS CORE ;\n  SIZE 9.2 BY 2.72 ;\n  SITE unithd ;\nEND $cell\n"
        write_file [file join $root build char tt_025C_1v80 $cell result.tcl] "[flop $cell $edge]\n"
    }
    liberty::write $root tt_025C_1v80 $lib {ux_dff_1 ux_dffn_1}
    variable text [read_file $lib]
}

proc sequential_test::sta {name script} {
    variable run
    set path [file join $run $name.tcl]
    write_file $path "$script\nputs STA-DONE\n"
    set out [exec sta -no_init -no_splash -exit $path 2>@1]
    if {[string first STA-DONE $out] < 0} {
        error "sta did not finish: $out"
    }
    return $out
}

proc sequential_test::quiet {out} {
    set lines [lsearch -all -inline -regexp [split $out \n] {(?i)warning|error}]
    if {[llength $lines] > 0} {
        error "[llength $lines] warnings, first: [lindex $lines 0]"
    }
    return 1
}

# A flop between ports, timed at related (clock) slew 0.5 ns and constrained
# slew 0.01 ns, where the tables hold base + 0.01
proc sequential_test::checks {cell clock} {
    variable run
    variable lib
    set netlist [file join $run $cell.v]
    write_file $netlist "module top (clk, d, rst, q);\n  input clk, d, rst;\n  output q;\n\
        $cell u1 (.${clock}(clk), .D(d), .RESET_B(rst), .Q(q));\nendmodule\n"
    set script [list "read_liberty $lib" "read_verilog $netlist" "link_design top" \
        "create_clock -name clk -period 10 \[get_ports clk\]" \
        "set_clock_transition 0.5 \[get_clocks clk\]" \
        "set_input_transition 0.01 \[get_ports {d rst}\]" \
        "set_input_delay 1 -clock clk \[get_ports {d rst}\]" \
        "report_checks -path_delay max -to u1/D -digits 4" \
        "report_checks -path_delay min -to u1/D -digits 4" \
        "report_checks -path_delay max -to u1/RESET_B -digits 4" \
        "report_checks -path_delay min -to u1/RESET_B -digits 4" \
        "report_check_types -min_pulse_width -verbose -digits 4"]
    return [sta $cell [join $script \n]]
}

proc sequential_test::library_values {out kind} {
    set values {}
    foreach line [split $out \n] {
        if {[regexp "^\\s*(-?\[0-9.\]+)\\s+\[0-9.-\]+\\s+library $kind time" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

t::case flop_liberty_opensta_reads_clean {
    sequential_test::quiet [sequential_test::sta read "read_liberty $sequential_test::lib"]
}
t::case flop_liberty_yosys_reads_clean {
    sequential_test::quiet [exec yosys -q -p "read_liberty -lib $sequential_test::lib" 2>@1]
}

# Setup 0.1 / 0.2 and hold -0.05 / -0.04 bases at row 1, column 0. OpenSTA
# takes the later of the two data edges, and the hold it reports is the
# greater, so the fall table decides both.
t::case flop_liberty_constraint_axes {
    set out [sequential_test::checks ux_dff_1 CLK]
    set setup [sequential_test::library_values $out setup]
    set hold [sequential_test::library_values $out hold]
    set recovery [sequential_test::library_values $out recovery]
    set removal [sequential_test::library_values $out removal]
    if {$setup eq "" || $hold eq "" || $recovery eq "" || $removal eq ""} {
        error "no library times in: $out"
    }
    expr {abs(abs([lindex $setup 0]) - 0.21) < 1e-4 && abs(abs([lindex $hold 0]) - 0.03) < 1e-4
          && abs(abs([lindex $recovery 0]) - 0.16) < 1e-4 && abs(abs([lindex $removal 0]) - 0.31) < 1e-4}
}
t::case flop_liberty_falling_clock {
    set out [sequential_test::checks ux_dffn_1 CLK_N]
    expr {[string match "*clock clk (fall edge)*" $out]
          && abs(abs([lindex [sequential_test::library_values $out setup] 0]) - 0.21) < 1e-4}
}

proc sequential_test::cell_text {cell} {
    variable text
    set start [string first "cell (\"$cell\")" $text]
    set end [string first "\n    cell (" $text [expr {$start + 1}]]
    return [string range $text $start [expr {$end < 0 ? "end" : $end}]]
}

t::fails flop_liberty_result_without_constraints {result * has no constraints} {
    set root $sequential_test::root
    set path [file join $root build char tt_025C_1v80 ux_dff_1 result.tcl]
    set saved [sequential_test::read_file $path]
    try {
        sequential_test::write_file $path "[dict remove [sequential_test::flop ux_dff_1 rising] constraints]\n"
        liberty::read_result $root tt_025C_1v80 ux_dff_1
    } finally {
        sequential_test::write_file $path $saved
    }
}
t::fails flop_liberty_short_width_row {fall_constraint has 2 values for 3 points} {
    set result [dict replace [sequential_test::flop ux_dff_1 rising] widths_low {0.2 0.6}]
    liberty::flop_lines $sequential_test::root $result
}

t::case flop_liberty_groups {
    set body [sequential_test::cell_text ux_dff_1]
    set falling [sequential_test::cell_text ux_dffn_1]
    expr {[string match "*ff (\"IQ\",\"IQN\") \{*clocked_on : \"CLK\";*next_state : \"D\";*clear : \"!RESET_B\";*" $body]
          && [string match "*pin (\"CLK\") \{*clock : true;*min_pulse_width*" $body]
          && [string match "*function : \"IQ\";*timing_type : \"rising_edge\";*timing_type : \"clear\";*" $body]
          && [string match "*setup_rising*hold_rising*recovery_rising*removal_rising*" $body]
          && [string match "*clocked_on : \"!CLK_N\";*" $falling]
          && [string match "*setup_falling*hold_falling*recovery_falling*removal_falling*falling_edge*" $falling]}
}

# SPECIFY OF A FLOP

proc sequential_test::specify {cell} {
    variable run
    variable lib
    variable cases
    set output [file join $run specify $cell.v]
    specify::generate $lib [file join $cases $cell.v] $output
    set lines {}
    foreach line [split [read_file $output] \n] {
        if {[regexp {^\s+(\(|\$)} $line]} {
            lappend lines [string trim $line]
        }
    }
    return [list $output $lines]
}

# Delays at slew index 2 of a two-point axis would not exist, so the point is
# set to the corner (1, 2); constraints at index 0 read row 0, column 0.
t::case flop_specify_rising {
    set saved $specify::slew_index
    set specify::slew_index 1
    try {
        lassign [sequential_test::specify ux_dff_1] output lines
    } finally {
        set specify::slew_index $saved
    }
    set want {
        {(posedge CLK => (Q +: D)) = (0.312, 0.362);}
        {(negedge RESET_B => (Q +: 1'b0)) = (0.262, 0.262);}
        {$setuphold(posedge CLK, posedge D, 0.100, -0.050);}
        {$setuphold(posedge CLK, negedge D, 0.200, -0.040);}
        {$recrem(posedge RESET_B, posedge CLK, 0.150, 0.300);}
        {$width(posedge CLK, 0.160);}
        {$width(negedge CLK, 0.210);}
        {$width(negedge RESET_B, 0.180);}
    }
    if {$lines ne [lrange $want 0 end]} {
        error "got {$lines}"
    }
    expr {[string match "*at 0.2 ns input slew and 0.016 pF load, constraints at 0.01 ns on both pins;*" \
        [sequential_test::read_file $output]]}
}
t::case flop_specify_falling {
    set saved $specify::slew_index
    set specify::slew_index 1
    try {
        lassign [sequential_test::specify ux_dffn_1] output lines
    } finally {
        set specify::slew_index $saved
    }
    expr {[lindex $lines 0] eq {(negedge CLK_N => (Q +: D)) = (0.312, 0.362);}
          && [lindex $lines 2] eq {$setuphold(negedge CLK_N, posedge D, 0.100, -0.050);}
          && [lindex $lines 4] eq {$recrem(posedge RESET_B, negedge CLK_N, 0.150, 0.300);}
          && [lindex $lines 5] eq {$width(posedge CLK_N, 0.160);}}
}
t::case flop_specify_compiles {
    set saved $specify::slew_index
    set specify::slew_index 1
    try {
        set output [lindex [sequential_test::specify ux_dff_1] 0]
    } finally {
        set specify::slew_index $saved
    }
    set out [exec iverilog -o [file join $sequential_test::run dff.vvp] $output 2>@1]
    expr {$out eq ""}
}
