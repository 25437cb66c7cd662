source [file join $t::root char char.tcl]

namespace eval leakage_test {
    variable cell ux_nand4_1
    variable state A&B&C&D
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable off_count 4               ;# pfets gated by the inputs
    variable limit 20.0                ;# largest difference in percent
    variable cases [file join $t::root tests cases leakage]
    variable dir [t::rundir leakage]
    variable tt_lib [file join $t::root lib uxen__tt_025C_1v80.lib]
    variable ss_lib [file join $t::root lib uxen__ss_100C_1v60.lib]
}

proc leakage_test::case_file {name} {
    variable cases
    return [file join $cases $name]
}

# CHARACTERISED FIGURE

# Power in nW of one state of a collected result.tcl
proc leakage_test::characterised {path when} {
    if {![file readable $path]} {
        error "no characterised result ($path)"
    }
    set fh [open $path]
    set result [read $fh]
    close $fh
    if {[catch {dict size $result}]} {
        error "garbled characterised result ($path): not a dict"
    }
    if {![dict exists $result leakage]} {
        error "garbled characterised result ($path): no leakage"
    }
    foreach entry [dict get $result leakage] {
        if {[llength $entry] != 2} {
            error "garbled characterised result ($path): leakage entry \"$entry\""
        }
        lassign $entry name power
        if {$name ne $when} continue
        if {![string is double -strict $power] || [regexp -nocase {nan|inf} $power] || $power <= 0} {
            error "garbled characterised result ($path): $when leaks \"$power\" nW"
        }
        return $power
    }
    error "garbled characterised result ($path): no state $when"
}

# The characterised figure and the ratio of the sum to it
proc leakage_test::compare {sum path when} {
    variable limit
    set figure [characterised $path $when]
    set change [expr {100.0 * ($sum - $figure) / $figure}]
    if {abs($change) > $limit} {
        error [format "off devices sum to %.4g nW, %+.2f%% from the characterised %.4g nW of %s" \
            $sum $change $figure $when]
    }
    return [list $figure [expr {$sum / $figure}]]
}

# OFF DEVICES

# Device lines of one subckt, with continuation lines joined
proc leakage_test::instances {netlist cell} {
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text
    set found 0
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            set found [expr {$found || $inside}]
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $head 0] eq "x"} {
            lappend lines [join $words]
        }
    }
    if {!$found} {
        error "no .subckt $cell in $netlist"
    }
    return $lines
}

# Pfets gated by an input. With every input high they are off, with the
# output low and every other terminal on the supply, so a terminal on any
# other net fails.
proc leakage_test::off_pfets {netlist cell inputs output count} {
    set devices {}
    foreach line [instances $netlist $cell] {
        set words [split $line]
        set first [lsearch -glob $words *=*]
        if {$first < 0} {
            set first [llength $words]
        }
        set model [lindex $words $first-1]
        if {![string match sky130_fd_pr__pfet_* $model]} continue
        set nodes [lrange $words 1 $first-2]
        if {[llength $nodes] != 4} {
            error "garbled device line in $netlist: $line"
        }
        set gate [lindex $nodes 1]
        if {$gate ni $inputs} continue
        set levels {}
        foreach node $nodes {
            if {$node eq $output} {
                dict set levels $node 0
            } elseif {$node in $inputs || $node in {VPWR VPB}} {
                dict set levels $node vdd
            } else {
                error "[lindex $words 0] of $cell connects to $node, which has no fixed level with every input high"
            }
        }
        lappend devices [dict create name [lindex $words 0] gate $gate line $line levels $levels]
    }
    if {[llength $devices] != $count} {
        error "$cell has [llength $devices] pfets gated by its inputs, expected $count"
    }
    return $devices
}

# SECOND CALCULATION

# Supply current of one device alone, its own line wrapped in a subckt of its nets
proc leakage_test::device_current {folder setup models device} {
    file delete -force $folder
    file mkdir $folder
    spice::write_init $folder
    set name [dict get $device name]
    set levels [dict get $device levels]
    set netlist [file join $folder device.spice]
    set fh [open $netlist w]
    puts $fh ".subckt lone_$name [dict keys $levels]"
    puts $fh [dict get $device line]
    puts $fh ".ends"
    close $fh

    set deck [file join $folder deck.sp]
    set title "$name of [dict get $setup cell] alone at [dict get $setup corner]"
    set lines [spice::header $title $models $netlist [dict get $setup temp]]
    lappend lines "Vdd0 vdd 0 [dict get $setup vdd]" "X0 [dict values $levels] lone_$name"
    lappend lines ".control" "op" "print i(Vdd0)" "quit" ".endc"
    spice::write $deck $lines
    return [lindex [char::read_prints [spice::run $deck] 1] 0]
}

proc leakage_test::second_calculation {corner} {
    variable cell
    variable state
    variable off_count
    variable dir
    set setup [char::setup $corner $cell]
    set vdd [dict get $setup vdd]
    set result [file join $t::root build char $corner $cell result.tcl]
    set figure [characterised $result $state]
    set devices [off_pfets [dict get $setup netlist] $cell [dict get $setup inputs] \
        [dict get $setup output] $off_count]
    set models [kit::model_section [project::model_lib] [dict get $setup process]]

    set total 0.0
    foreach device $devices {
        set name [dict get $device name]
        set current [expr {-[device_current [file join $dir $corner $name] $setup $models $device]}]
        puts [format "      %s %s: %s (gate %s) draws %.4e A" $corner $state $name [dict get $device gate] $current]
        set total [expr {$total + $current}]
    }
    set sum [expr {$total * $vdd * 1e9}]
    puts [format "      %s %s: sum %.4e A = %.5g nW, characterised %.5g nW, ratio %.4f" \
        $corner $state $total $sum $figure [expr {$sum / $figure}]]
    return [compare $sum $result $state]
}

# LIBERTY

proc leakage_test::cell_power {lib cell} {
    set text [kit::cell_text $lib $cell]
    if {![regexp {\mcell_leakage_power\s*:\s*([^;\n]*);} $text -> value]} {
        error "no cell_leakage_power for $cell in $lib"
    }
    set value [string trim $value]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
        error "garbled cell_leakage_power \"$value\" of $cell in $lib"
    }
    return $value
}

proc leakage_test::ss_above_tt {ss_lib tt_lib cell} {
    set ss [cell_power $ss_lib $cell]
    set tt [cell_power $tt_lib $cell]
    if {$ss <= $tt} {
        error "$cell leaks $ss nW at ss, not above $tt nW at tt"
    }
    return [list $ss $tt]
}

proc leakage_test::lib_cells {paths} {
    set cells {}
    foreach path $paths {
        foreach {-> name} [regexp -all -inline -line {^\s*cell\s*\(\s*"([^"]+)"\s*\)} [kit::slurp $path]] {
            lappend cells $name
        }
    }
    return [lsort -unique $cells]
}

# COMPARISON ON HAND-MADE RESULTS
# The state A&B&C&D leaks 5 nW in result_good.tcl, and 1 nW off it is
# exactly 20% in floating point.

t::case leakage.compare_above_at_limit {
    lassign [leakage_test::compare 6.0 [leakage_test::case_file result_good.tcl] A&B&C&D] figure ratio
    expr {$figure == 5.0 && $ratio == 1.2}
}
t::fails leakage.compare_above_past_limit {off devices sum to 6.001 nW, +20.02% from the characterised 5 nW of A&B&C&D} {
    leakage_test::compare 6.001 [leakage_test::case_file result_good.tcl] A&B&C&D
}
t::case leakage.compare_below_at_limit {
    lassign [leakage_test::compare 4.0 [leakage_test::case_file result_good.tcl] A&B&C&D] figure ratio
    expr {$figure == 5.0 && $ratio == 0.8}
}
t::fails leakage.compare_below_past_limit {off devices sum to 3.999 nW, -20.02% from the characterised 5 nW of A&B&C&D} {
    leakage_test::compare 3.999 [leakage_test::case_file result_good.tcl] A&B&C&D
}
t::case leakage.compare_other_state {
    lassign [leakage_test::compare 2.5 [leakage_test::case_file result_good.tcl] !A&B&C&D] figure ratio
    expr {$figure == 2.5 && $ratio == 1.0}
}
t::fails leakage.result_missing {no characterised result *} {
    leakage_test::compare 5.0 [leakage_test::case_file result_absent.tcl] A&B&C&D
}
t::fails leakage.result_not_dict {garbled characterised result *: not a dict} {
    leakage_test::compare 5.0 [leakage_test::case_file result_not_dict.tcl] A&B&C&D
}
t::fails leakage.result_no_leakage {garbled characterised result *: no leakage} {
    leakage_test::compare 5.0 [leakage_test::case_file result_no_leakage.tcl] A&B&C&D
}
t::fails leakage.result_no_state {garbled characterised result *: no state A&B&C&D} {
    leakage_test::compare 5.0 [leakage_test::case_file result_no_state.tcl] A&B&C&D
}
t::fails leakage.result_letter_value {garbled characterised result *: A&B&C&D leaks "5.0nW" nW} {
    leakage_test::compare 5.0 [leakage_test::case_file result_letter_value.tcl] A&B&C&D
}
t::fails leakage.result_zero_value {garbled characterised result *: A&B&C&D leaks "0.0" nW} {
    leakage_test::compare 5.0 [leakage_test::case_file result_zero_value.tcl] A&B&C&D
}
t::fails leakage.result_short_state {garbled characterised result *: leakage entry "A&B&C&D"} {
    leakage_test::compare 5.0 [leakage_test::case_file result_short_state.tcl] A&B&C&D
}

# OFF DEVICES IN HAND-MADE NETLISTS

t::case leakage.pfets_good {
    set devices [leakage_test::off_pfets [leakage_test::case_file nand4_good.spice] ux_nand4_1 {A B C D} Y 4]
    set second [lindex $devices 1]
    expr {[lmap device $devices {dict get $device name}] eq {X0 X2 X5 X6}
          && [lmap device $devices {dict get $device gate}] eq {C B D A}
          && [dict get $second line] eq "X2 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.135 ps=1.27 w=1 l=0.15"
          && [dict get $second levels] eq {VPWR vdd B vdd Y 0 VPB vdd}}
}
t::fails leakage.pfets_three {ux_nand4_1 has 3 pfets gated by its inputs, expected 4} {
    leakage_test::off_pfets [leakage_test::case_file nand4_three.spice] ux_nand4_1 {A B C D} Y 4
}
t::fails leakage.pfets_five {ux_nand4_1 has 5 pfets gated by its inputs, expected 4} {
    leakage_test::off_pfets [leakage_test::case_file nand4_five.spice] ux_nand4_1 {A B C D} Y 4
}
t::fails leakage.pfets_internal_net {X6 of ux_nand4_1 connects to p1, *} {
    leakage_test::off_pfets [leakage_test::case_file nand4_internal.spice] ux_nand4_1 {A B C D} Y 4
}
t::fails leakage.pfets_short_line {garbled device line in *: X2 VPWR B Y sky130_fd_pr__pfet_01v8_hvt *} {
    leakage_test::off_pfets [leakage_test::case_file nand4_short_line.spice] ux_nand4_1 {A B C D} Y 4
}
t::fails leakage.pfets_missing_netlist {no netlist *} {
    leakage_test::off_pfets [leakage_test::case_file nand4_absent.spice] ux_nand4_1 {A B C D} Y 4
}
t::fails leakage.pfets_other_cell {no .subckt ux_nand4_2 in *} {
    leakage_test::off_pfets [leakage_test::case_file nand4_good.spice] ux_nand4_2 {A B C D} Y 4
}

# LIBERTY READING ON HAND-MADE FILES

namespace eval leakage_test {
    variable case_tt [case_file tt.lib]
    variable case_ss [case_file ss.lib]
}

t::case leakage.lib_ss_above {
    expr {[leakage_test::ss_above_tt $leakage_test::case_ss $leakage_test::case_tt case__up_1] eq {0.006 0.004}}
}
t::fails leakage.lib_ss_below {case__down_1 leaks 0.004 nW at ss, not above 0.006 nW at tt} {
    leakage_test::ss_above_tt $leakage_test::case_ss $leakage_test::case_tt case__down_1
}
t::fails leakage.lib_ss_equal {case__equal_1 leaks 0.005 nW at ss, not above 0.005 nW at tt} {
    leakage_test::ss_above_tt $leakage_test::case_ss $leakage_test::case_tt case__equal_1
}
t::case leakage.lib_ss_just_above {
    expr {[leakage_test::ss_above_tt $leakage_test::case_ss $leakage_test::case_tt case__just_above_1] eq {0.0050001 0.005}}
}
t::case leakage.lib_name_prefix {
    expr {[leakage_test::cell_power $leakage_test::case_ss case__up_1] == 0.006
          && [leakage_test::cell_power $leakage_test::case_ss case__up_10] == 0.001}
}
t::fails leakage.lib_missing_cell {no cell case__only_tt_1 in *ss.lib} {
    leakage_test::ss_above_tt $leakage_test::case_ss $leakage_test::case_tt case__only_tt_1
}
t::fails leakage.lib_letter_value {garbled cell_leakage_power "0.005nW" of case__letter_1 in *} {
    leakage_test::ss_above_tt $leakage_test::case_ss $leakage_test::case_tt case__letter_1
}
t::fails leakage.lib_zero_value {garbled cell_leakage_power "0.0" of case__zero_1 in *} {
    leakage_test::ss_above_tt $leakage_test::case_ss $leakage_test::case_tt case__zero_1
}
t::fails leakage.lib_no_power {no cell_leakage_power for case__no_power_1 in *} {
    leakage_test::ss_above_tt $leakage_test::case_ss $leakage_test::case_tt case__no_power_1
}
t::fails leakage.lib_missing_file {cannot read *} {
    leakage_test::ss_above_tt [leakage_test::case_file absent.lib] $leakage_test::case_tt case__up_1
}

# UX_NAND4_1 WITH EVERY INPUT HIGH

foreach corner $leakage_test::corners {
    t::case leakage.ux_nand4_1.$corner.off_pfets {
        leakage_test::second_calculation $corner
        expr 1
    }
}

# COMMITTED LIBERTY FILES

if {[catch {leakage_test::lib_cells [list $leakage_test::tt_lib $leakage_test::ss_lib]} leakage_test::cell_names]} {
    t::case leakage.lib_cells [list error $leakage_test::cell_names]
} else {
    foreach cell $leakage_test::cell_names {
        t::case leakage.$cell.ss_above_tt {
            lassign [leakage_test::ss_above_tt $leakage_test::ss_lib $leakage_test::tt_lib $cell] ss tt
            puts [format "      %s: %.6g nW at ss, %.6g nW at tt" $cell $ss $tt]
            expr 1
        }
    }
}
