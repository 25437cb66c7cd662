source [file join $t::root char datasheet.tcl]

namespace eval datasheet_test {
    variable dir [t::rundir datasheet]
    variable head {
library ("kit") {
    /* axes as in the kit */
    lu_table_template ("delay_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_2_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("width_2") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    lu_table_template ("load_first_3_2") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
}
}

    # Two slews by three loads. A value is 0.1 times its slew index plus
    # 0.01 times its load index, and cell_fall holds the same on swapped axes.
    variable cell {
    cell ("kit__try_1") {
        leakage_power () {
            value : 0.002;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.004;
            when : "A&B";
        }
        cell_leakage_power : 0.5;
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                when : "B";
                cell_rise ("delay_2_3") {
                    index_1("0.01, 0.05");
                    index_2("0.0005, 0.002, 0.008");
                    values("0.00, 0.01, 0.02", \
                        "0.10, 0.11, 0.12");
                }
                cell_fall ("load_first_3_2") {
                    index_1("0.0005, 0.002, 0.008");
                    index_2("0.01, 0.05");
                    values("0.00, 0.10", "0.01, 0.11", "0.02, 0.12");
                }
            }
            timing () {
                related_pin : "A";
                when : "!B";
                cell_rise ("delay_2_3") {
                    index_1("0.01, 0.05");
                    index_2("0.0005, 0.002, 0.008");
                    values("1, 1, 1", "1, 1, 1");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_2_3") {
                    index_1("0.01, 0.05");
                    index_2("0.0005, 0.002, 0.008");
                    values("0.3, 0.4, 0.5", "0.6, 0.7, 0.8");
                }
            }
        }
    }
}

    # Rows by clock slew, columns by data slew
    variable flop {
    cell ("kit__flop_1") {
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("width_2") {
                    index_1("0.01, 0.5");
                    values("0.15, 0.83");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.05, 0.15", "0.01, 0.11");
                }
            }
        }
    }
}
}

proc datasheet_test::library {name {cell_text ""}} {
    variable dir
    variable head
    variable cell
    if {$cell_text eq ""} {
        set cell_text $cell
    }
    set path [file join $dir $name.lib]
    set fh [open $path w]
    puts $fh "[string range $head 0 end-2]$cell_text\}"
    close $fh
    return $path
}

# LIBERTY READER

t::case datasheet.reader_good {
    set table [datasheet::kit_table [datasheet_test::library good] kit__try_1 A B timing cell_rise]
    expr {[dict get $table index_1] eq {0.01 0.05}
        && [dict get $table index_2] eq {0.0005 0.002 0.008}
        && [dict get $table rows] eq {{0.00 0.01 0.02} {0.10 0.11 0.12}}
        && [dict get $table variables] eq {input_net_transition total_output_net_capacitance}}
}
t::case datasheet.reader_picks_the_when {
    set table [datasheet::kit_table [datasheet_test::library good] kit__try_1 A !B timing cell_rise]
    expr {[dict get $table rows] eq {{1 1 1} {1 1 1}}}
}
t::case datasheet.reader_power {
    set table [datasheet::kit_table [datasheet_test::library good] kit__try_1 A B internal_power rise_power]
    expr {[lindex [datasheet::lookup $table 1 0] 2] == 0.6}
}
t::case datasheet.reader_pin_and_leakage {
    set path [datasheet_test::library good]
    set pin [datasheet::kit_pin $path kit__try_1 A]
    expr {[datasheet::attribute $pin rise_capacitance] == 0.0021
        && [t::near [datasheet::kit_leakage $path kit__try_1] 0.003 1e-12]}
}
t::fails datasheet.reader_missing_cell "no cell kit__none_1 in *" {
    datasheet::kit_table [datasheet_test::library missing] kit__none_1 A B timing cell_rise
}
t::fails datasheet.reader_garbled_value "garbled value \"0.1l\"" {
    set text [string map {"0.10, 0.11" "0.1l, 0.11"} $datasheet_test::cell]
    datasheet::kit_table [datasheet_test::library garbled $text] kit__try_1 A B timing cell_rise
}
t::fails datasheet.reader_short_row "*a row of 2 for 3 index_2 values" {
    set text [string map {"0.10, 0.11, 0.12" "0.10, 0.11"} $datasheet_test::cell]
    datasheet::kit_table [datasheet_test::library short $text] kit__try_1 A B timing cell_rise
}
t::fails datasheet.reader_unclosed_group "garbled Liberty*" {
    regsub {\}\s*\}\s*$} $datasheet_test::cell "" text
    datasheet::kit_cell [datasheet_test::library unclosed $text] kit__try_1
}
t::fails datasheet.reader_missing_arc "*0 timing groups for B*" {
    datasheet::kit_table [datasheet_test::library good] kit__try_1 B A timing cell_rise
}

# CONSTRAINTS

t::case datasheet.constraint_two_way {
    set path [datasheet_test::library flop $datasheet_test::flop]
    expr {[datasheet::kit_constraint_value $path kit__flop_1 D CLK setup_rising rise_constraint {0.5 0.01}] == 0.01
        && [datasheet::kit_constraint_value $path kit__flop_1 D CLK setup_rising rise_constraint {0.01 0.5}] == 0.15}
}
t::case datasheet.constraint_pulse_width {
    set path [datasheet_test::library flop $datasheet_test::flop]
    set table [datasheet::kit_constraint $path kit__flop_1 CLK CLK min_pulse_width rise_constraint]
    expr {[dict get $table index_2] eq {} && [dict get $table rows] eq {{0.15 0.83}}
        && [datasheet::kit_constraint_value $path kit__flop_1 CLK CLK min_pulse_width rise_constraint 0.5] == 0.83}
}
t::case datasheet.constraint_off_the_kit {
    set path [datasheet_test::library flop $datasheet_test::flop]
    expr {[datasheet::kit_constraint_value $path kit__flop_1 D CLK setup_rising fall_constraint {0.01 0.01}] eq "-"
        && [datasheet::kit_constraint_value $path kit__flop_1 D CLK hold_rising rise_constraint {0.01 0.01}] eq "-"
        && [datasheet::kit_constraint_value $path kit__flop_1 D CLK setup_rising rise_constraint {0.02 0.01}] eq "-"}
}
t::fails datasheet.constraint_missing_table "*no single fall_constraint table for setup_rising on D" {
    datasheet::kit_constraint [datasheet_test::library flop $datasheet_test::flop] kit__flop_1 D CLK setup_rising fall_constraint
}
t::fails datasheet.constraint_missing_group "*0 hold_rising groups on D for CLK*" {
    datasheet::kit_constraint [datasheet_test::library flop $datasheet_test::flop] kit__flop_1 D CLK hold_rising rise_constraint
}
t::fails datasheet.constraint_short_row "*a row of 1 for 2 index values" {
    set text [string map {"0.01, 0.11" "0.01"} $datasheet_test::flop]
    datasheet::kit_constraint [datasheet_test::library flop_short $text] kit__flop_1 D CLK setup_rising rise_constraint
}

# TABLE LOOKUP

t::case datasheet.lookup_slew_rows {
    set table [datasheet::kit_table [datasheet_test::library good] kit__try_1 A B timing cell_rise]
    expr {[datasheet::lookup $table 1 2] eq {0.05 0.008 0.12}
        && [datasheet::lookup $table 0 1] eq {0.01 0.002 0.01}}
}
t::fails datasheet.lookup_swapped_index "point (2, 1) is outside a 2 x 3 table" {
    set table [datasheet::kit_table [datasheet_test::library good] kit__try_1 A B timing cell_rise]
    datasheet::lookup $table 2 1
}
t::case datasheet.lookup_load_rows {
    set table [datasheet::kit_table [datasheet_test::library good] kit__try_1 A B timing cell_fall]
    expr {[datasheet::lookup $table 1 2] eq {0.05 0.008 0.12}}
}
t::case datasheet.result_value_slew_major {
    set result {cell ux_try_1 slews {0.01 0.05} loads {0.0005 0.002 0.008}}
    expr {[datasheet::point_value $result {0 1 2 10 11 12} 1 2] == 12
        && [datasheet::point_value $result {0 1 2 10 11 12} 0 1] == 1}
}
t::fails datasheet.result_value_swapped_index "point (2, 1) is outside*" {
    datasheet::point_value {cell ux_try_1 slews {0.01 0.05} loads {0.0005 0.002 0.008}} {0 1 2 10 11 12} 2 1
}

# GENERATOR

t::fails datasheet.page_missing_result "no characterisation result *tt_025C_1v80*ux_nand4_1*result.tcl" {
    datasheet::page $datasheet_test::dir ux_nand4_1
}
t::fails datasheet.reference_missing_result "no characterisation result *sky130_fd_sc_hd__nand4_1*" {
    datasheet::reference $datasheet_test::dir sky130_fd_sc_hd__nand4_1
}
t::case datasheet.side_text {
    expr {[datasheet::side_text B&C&D] eq "B, C and D high" && [datasheet::side_text A&!B] eq "A high, B low"}
}
t::case datasheet.arc_label {
    expr {[datasheet::arc_label {related A when ""} X] eq "A to X"
        && [datasheet::arc_label {related A0 when A1&!S} X] eq "A0 to X with A1 high, S low"}
}

# PAGE LENGTH

t::case datasheet.fit_at_limit {
    expr {[llength [datasheet::fit ux_try_1 [lrepeat 70 ""]]] == 70}
}
t::fails datasheet.fit_past_limit "the page of ux_try_1 has 71 lines, more than 70" {
    datasheet::fit ux_try_1 [lrepeat 71 ""]
}
t::case datasheet.pages_in_doc_fit {
    set long {}
    set paths [glob -directory [file join $t::root doc datasheets] *.md]
    foreach path $paths {
        set fh [open $path]
        set count [llength [split [string trimright [read $fh] \n] \n]]
        close $fh
        if {$count > $datasheet::page_limit} {
            lappend long "[file tail $path] $count"
        }
    }
    if {[llength $long]} {
        error "pages over $datasheet::page_limit lines: [join $long ", "]"
    }
    expr {[llength $paths] > 0}
}

# PAGES FROM TEST RESULTS

# Our cells and their nokit counterparts on 7 x 7 axes. A value is its base
# plus a step times (10 i + j) at slew index i and load index j, so at the
# middle point (3, 3) it is the base plus 33 steps.
namespace eval datasheet_test {
    variable root [file join $dir root]
    variable cases [file join $t::root tests cases datasheet]
    variable slews {0.01 0.02 0.05 0.1 0.2 0.5 1}
    variable loads {0.0005 0.001 0.002 0.005 0.01 0.02 0.05}
    variable checks {0.01 0.5 1.5}          ;# constraint and pulse-width axis
    variable corners {tt_025C_1v80 1.8 25 ss_100C_1v60 1.6 100}
    variable time_step 0.01
    variable energy_step 0.0001

    # Bases of cell_rise, cell_fall, rise_transition, fall_transition,
    # rise_power and fall_power
    variable ours {0.10 0.20 0.03 0.04 0.001 0.002}
    variable bench {0.11 0.21 0.05 0.06 0.003 0.004}
    variable kit {0.12 0.22 0.07 0.08 0.005 0.006}

    # Flop bases: the clock arc as above, the clear arc's cell_fall and
    # fall_transition, and the checks in constraint_checks order
    variable flop_edge {0.30 0.31 0.05 0.06 0.010 0.011}
    variable flop_bench_edge {0.32 0.33 0.07 0.08 0.012 0.013}
    variable flop_kit_edge {0.34 0.35 0.09 0.10 0.005 0.006}
    variable flop_clear {0.20 0.04}
    variable flop_checks {0.10 0.12 -0.03 -0.02 -0.15 0.20 0.15 0.25 0.30}
    variable clock_energy 0.003
}

proc datasheet_test::write {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh $text
    close $fh
}

proc datasheet_test::grid {base step rows columns} {
    set values {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            lappend values [format %.6g [expr {$base + $step * (10 * $i + $j)}]]
        }
    }
    return $values
}

proc datasheet_test::shifted {bases amount} {
    return [lmap base $bases {format %.6g [expr {$base + $amount}]}]
}

# KIT LIBERTY

proc datasheet_test::group {head args} {
    return "$head \{\n[join $args \n]\n\}"
}

# A table on one or two axes; a one-axis table takes the values of j = 0
proc datasheet_test::table_text {name template axes base step} {
    set first [lindex $axes 0]
    set lines [list "index_1(\"[join $first ", "]\");"]
    if {[llength $axes] == 2} {
        set second [lindex $axes 1]
        lappend lines "index_2(\"[join $second ", "]\");"
        set values [grid $base $step [llength $first] [llength $second]]
        set rows {}
        for {set i 0} {$i < [llength $first]} {incr i} {
            set row [lrange $values [expr {$i * [llength $second]}] [expr {($i + 1) * [llength $second] - 1}]]
            lappend rows "\"[join $row ", "]\""
        }
    } else {
        set rows [list "\"[join [grid $base $step [llength $first] 1] ", "]\""]
    }
    lappend lines "values([join $rows ", "]);"
    return [group "$name (\"$template\")" {*}$lines]
}

proc datasheet_test::kit_arc {pin sense bases} {
    variable slews
    variable loads
    variable time_step
    variable energy_step
    lassign $bases rise fall rise_slew fall_slew rise_energy fall_energy
    set axes [list $slews $loads]
    return [list \
        [group "timing ()" "related_pin : \"$pin\";" "timing_sense : \"$sense\";" \
            [table_text cell_rise delay_7_7 $axes $rise $time_step] \
            [table_text cell_fall delay_7_7 $axes $fall $time_step] \
            [table_text rise_transition delay_7_7 $axes $rise_slew $time_step] \
            [table_text fall_transition delay_7_7 $axes $fall_slew $time_step]] \
        [group "internal_power ()" "related_pin : \"$pin\";" \
            [table_text rise_power power_7_7 $axes $rise_energy $energy_step] \
            [table_text fall_power power_7_7 $axes $fall_energy $energy_step]]]
}

proc datasheet_test::kit_input {pin args} {
    return [group "pin (\"$pin\")" {direction : "input";} {rise_capacitance : 0.0018;} \
        {fall_capacitance : 0.0016;} {*}$args]
}

# One timing group of a check, with a table for each {name base}
proc datasheet_test::kit_check {pin related type tables} {
    variable checks
    variable time_step
    set axes [list $checks]
    set template width_3
    if {$type ne "min_pulse_width"} {
        lappend axes $checks
        set template vio_3_3
    }
    return [group "timing ()" "related_pin : \"$related\";" "timing_type : \"$type\";" \
        {*}[lmap {name base} $tables {table_text $name $template $axes $base $time_step}]]
}

proc datasheet_test::kit_library {} {
    variable slews
    variable loads
    variable checks
    variable kit
    variable flop_kit_edge
    variable flop_clear
    variable flop_checks
    variable clock_energy
    variable energy_step
    variable time_step
    set templates [list \
        [group {lu_table_template ("delay_7_7")} {variable_1 : "input_net_transition";} \
            {variable_2 : "total_output_net_capacitance";}] \
        [group {power_lut_template ("power_7_7")} {variable_1 : "input_transition_time";} \
            {variable_2 : "total_output_net_capacitance";}] \
        [group {power_lut_template ("power_7")} {variable_1 : "input_transition_time";}] \
        [group {lu_table_template ("vio_3_3")} {variable_1 : "related_pin_transition";} \
            {variable_2 : "constrained_pin_transition";}] \
        [group {lu_table_template ("width_3")} {variable_1 : "related_pin_transition";}]]
    set leakage {leakage_power () { value : 0.004; when : "A"; }}

    set buffer [group {cell ("nokit__buf_1")} $leakage [kit_input A] \
        [group {pin ("X")} {direction : "output";} {function : "A";} {*}[kit_arc A positive_unate $kit]]]
    set nand [group {cell ("nokit__nand2_1")} $leakage [kit_input A] [kit_input B] \
        [group {pin ("Y")} {direction : "output";} {function : "(!A) | (!B)";} \
            {*}[kit_arc A negative_unate $kit] {*}[kit_arc B negative_unate [shifted $kit 0.05]]]]

    # Flop, with the kit's checks 0.02 below ours
    lassign [shifted $flop_checks -0.02] setup_rise setup_fall hold_rise hold_fall recovery removal high low clear
    lassign [shifted $flop_clear 0.02] clear_fall clear_slew
    set clock [kit_input CLK \
        [group "internal_power ()" \
            [table_text rise_power power_7 [list $slews] $clock_energy $energy_step] \
            [table_text fall_power power_7 [list $slews] 0.5 $energy_step]] \
        [kit_check CLK CLK min_pulse_width [list rise_constraint $high fall_constraint $low]]]
    set data [kit_input D \
        [kit_check D CLK setup_rising [list rise_constraint $setup_rise fall_constraint $setup_fall]] \
        [kit_check D CLK hold_rising [list rise_constraint $hold_rise fall_constraint $hold_fall]]]
    set reset [kit_input RESET_B \
        [kit_check RESET_B CLK recovery_rising [list rise_constraint $recovery]] \
        [kit_check RESET_B CLK removal_rising [list rise_constraint $removal]] \
        [kit_check RESET_B RESET_B min_pulse_width [list fall_constraint $clear]]]
    set axes [list $slews $loads]
    set output [group {pin ("Q")} {direction : "output";} \
        {*}[kit_arc CLK non_unate $flop_kit_edge] \
        [group "timing ()" {related_pin : "RESET_B";} {timing_type : "clear";} \
            [table_text cell_fall delay_7_7 $axes $clear_fall $time_step] \
            [table_text fall_transition delay_7_7 $axes $clear_slew $time_step]]]
    set flop [group {cell ("nokit__dff_1")} {leakage_power () { value : 0.02; }} $clock $data $reset $output]

    set tie [group {cell ("nokit__tie_1")} {cell_leakage_power : 0.003;} \
        [group {pin ("HI")} {direction : "output";} {function : "1";}] \
        [group {pin ("LO")} {direction : "output";} {function : "0";}]]

    return [group {library ("nokit")} {*}$templates $buffer $nand $flop $tie]
}

# RESULTS

proc datasheet_test::arc {pin when sense bases} {
    variable time_step
    variable energy_step
    set arc [dict create related $pin sense $sense when $when]
    foreach name {cell_rise cell_fall rise_transition fall_transition} base [lrange $bases 0 3] {
        dict set arc $name [grid $base $time_step 7 7]
    }
    foreach name {rise_power fall_power} base [lrange $bases 4 5] {
        dict set arc $name [grid $base $energy_step 7 7]
    }
    return $arc
}

proc datasheet_test::logic_result {cell corner vdd temp reference output function arcs} {
    variable slews
    variable loads
    set inputs [lsort -unique [lmap arc $arcs {dict get $arc related}]]
    set capacitance {}
    foreach pin $inputs {
        dict set capacitance $pin {0.0021 0.0019}
    }
    return [dict create cell $cell corner $corner vdd $vdd temp $temp reference $reference \
        slews $slews loads $loads inputs $inputs output $output function $function \
        max_capacitance [lindex $loads end] capacitance $capacitance arcs $arcs \
        leakage {{A 0.01} {!A 0.03}}]
}

proc datasheet_test::flop_result {cell corner vdd temp edge clear shift} {
    variable slews
    variable loads
    variable checks
    variable flop_checks
    variable time_step
    variable energy_step
    set result [dict create kind sequential cell $cell corner $corner vdd $vdd temp $temp \
        reference nokit__dff_1 slews $slews loads $loads related $checks constrained $checks \
        widths $checks inputs {CLK D RESET_B} output Q clock CLK edge rising data D reset RESET_B \
        active 0 clocked_on CLK next_state D clear !RESET_B max_capacitance [lindex $loads end] \
        capacitance {CLK {0.0019 0.0019} D {0.0016 0.0016} RESET_B {0.0032 0.0036}} \
        leakage {{CLK&D 0.05} {!CLK&!D 0.07}}]
    set arc [arc CLK "" non_unate $edge]
    dict set result edge_arc [dict remove $arc related when sense]
    lassign $clear fall fall_slew
    dict set result clear_arc [dict create cell_fall [grid $fall $time_step 7 7] \
        fall_transition [grid $fall_slew $time_step 7 7]]
    lassign [shifted $flop_checks $shift] setup_rise setup_fall hold_rise hold_fall recovery removal high low width
    set size [llength $checks]
    dict set result constraints [dict create \
        setup [dict create rise [grid $setup_rise $time_step $size $size] fall [grid $setup_fall $time_step $size $size]] \
        hold [dict create rise [grid $hold_rise $time_step $size $size] fall [grid $hold_fall $time_step $size $size]] \
        recovery [dict create release [grid $recovery $time_step $size $size]] \
        removal [dict create release [grid $removal $time_step $size $size]]]
    dict set result widths_high [grid $high $time_step $size 1]
    dict set result widths_low [grid $low $time_step $size 1]
    dict set result widths_clear [grid $width $time_step $size 1]
    return $result
}

proc datasheet_test::save {root result} {
    set folder [file join $root build char [dict get $result corner] [dict get $result cell]]
    write [file join $folder result.tcl] $result
    write [file join $folder run deck.log] "ngspice-45 done"
}

proc datasheet_test::build {} {
    variable root
    variable cases
    variable corners
    variable ours
    variable bench
    variable flop_edge
    variable flop_bench_edge
    variable flop_clear
    set datasheet::texts {}
    set datasheet::cells {}

    set library [file join $root pdk sky130A libs.ref sky130_fd_sc_hd]
    file mkdir [file join $library lef] [file join $library lib]
    file copy -force [file join $cases kit.lef] [file join $library lef sky130_fd_sc_hd.lef]
    foreach {cell function} {ux_buf_1 buf ux_nand2_1 nand2 ux_dff_1 dff ux_tie_1 tie} {
        file mkdir [file join $root cells $function]
        file copy -force [file join $cases cells.lef] [file join $root cells $function $cell.lef]
    }
    set text [kit_library]
    foreach {corner vdd temp} $corners {
        write [file join $library lib sky130_fd_sc_hd__$corner.lib] $text

        # Buffer, no side inputs
        save $root [logic_result ux_buf_1 $corner $vdd $temp nokit__buf_1 X A \
            [list [arc A "" positive_unate $ours]]]
        save $root [logic_result nokit__buf_1 $corner $vdd $temp nokit__buf_1 X A \
            [list [arc A "" positive_unate $bench]]]

        # NAND, whose counterpart lists its arcs the other way round
        save $root [logic_result ux_nand2_1 $corner $vdd $temp nokit__nand2_1 Y !(A&B) \
            [list [arc A B negative_unate $ours] [arc B A negative_unate [shifted $ours 0.05]]]]
        save $root [logic_result nokit__nand2_1 $corner $vdd $temp nokit__nand2_1 Y !(A&B) \
            [list [arc B A negative_unate [shifted $bench 0.05]] [arc A B negative_unate $bench]]]

        # Tie cell, leakage only
        foreach cell {ux_tie_1 nokit__tie_1} {
            datasheet_test::save $root [dict create cell $cell corner $corner kind tie vdd $vdd temp $temp \
                outputs {{HI 1} {LO 0}} reference nokit__tie_1 leakage [list [list {} [expr {$vdd * 1e-6}]]] seconds 0.5]
        }

        # Flop, with the counterpart's checks 0.01 below ours
        save $root [flop_result ux_dff_1 $corner $vdd $temp $flop_edge $flop_clear 0]
        save $root [flop_result nokit__dff_1 $corner $vdd $temp $flop_bench_edge \
            [shifted $flop_clear 0.01] -0.01]
    }
}

# Runs a script with PDK_ROOT at the nokit library and puts it back after
proc datasheet_test::with_kit {script} {
    variable root
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) [file join $root pdk]
    try {
        return [uplevel 1 $script]
    } finally {
        if {$saved eq ""} {
            unset ::env(PDK_ROOT)
        } else {
            set ::env(PDK_ROOT) $saved
        }
    }
}

proc datasheet_test::page {cell} {
    variable root
    with_kit {
        datasheet::page_lines $root $cell [datasheet::read_results $root $cell]
    }
}

proc datasheet_test::rows {lines label} {
    return [lsearch -all -inline -glob $lines "| $label |*"]
}

datasheet_test::build

t::case datasheet.page_no_side_inputs {
    set lines [datasheet_test::page ux_buf_1]
    set rows [datasheet_test::rows $lines "A to X"]
    expr {[llength $rows] == 2
        && [string match "| A to X | tt_025C_1v80 |*" [lindex $rows 0]]
        && [string match "| A to X | ss_100C_1v60 |*" [lindex $rows 1]]
        && [llength [lsearch -all -glob $lines "*A to X with*"]] == 0
        && [llength [lsearch -all -glob $lines "*with :*"]] == 0}
}
t::case datasheet.page_middle_row {
    set lines [datasheet_test::page ux_buf_1]
    expr {[datasheet_test::rows $lines "A to X"] eq [list \
        "| A to X | tt_025C_1v80 | 0.1 | 5 | 430.0 / 440.0 / 450.0 | 530.0 / 540.0 / 550.0 | 360.0 / 380.0 / 400.0 | 370.0 / 390.0 / 410.0 | 25.80 / 29.80 / 33.80 |" \
        "| A to X | ss_100C_1v60 | 0.1 | 5 | 430.0 / 440.0 / 450.0 | 530.0 / 540.0 / 550.0 | 360.0 / 380.0 / 400.0 | 370.0 / 390.0 / 410.0 | 22.40 / 26.40 / 30.40 |"]}
}
t::case datasheet.page_side_inputs {
    set lines [datasheet_test::page ux_nand2_1]
    expr {[llength [datasheet_test::rows $lines "A to Y with B high"]] == 2
        && [lindex [datasheet_test::rows $lines "B to Y with A high"] 0] eq
        "| B to Y with A high | tt_025C_1v80 | 0.1 | 5 | 480.0 / 490.0 / 500.0 | 580.0 / 590.0 / 600.0 | 410.0 / 430.0 / 450.0 | 420.0 / 440.0 / 460.0 | 125.80 / 129.80 / 133.80 |"}
}
t::case datasheet.page_ports_and_leakage {
    set lines [datasheet_test::page ux_nand2_1]
    expr {"| A | input | Logic input | 2.10 / 1.90 | 2.10 / 1.90 | 1.80 / 1.60 |" in $lines
        && "| Y | output | Output, Y = !(A & B) |  |  |  |" in $lines
        && "| ux_nand2_1 | 1.380 | 3 |" in $lines
        && "| tt_025C_1v80 | 0.02 | 0.02 | 0.004 |" in $lines}
}
t::case datasheet.flop_middle_rows {
    set lines [datasheet_test::page ux_dff_1]
    expr {[datasheet_test::rows $lines "CLK to Q"] eq [list \
        "| CLK to Q | tt_025C_1v80 | 0.1 | 5 | 630.0 / 650.0 / 670.0 | 640.0 / 660.0 / 680.0 | 380.0 / 400.0 / 420.0 | 390.0 / 410.0 / 430.0 | 43.80 / 47.80 / 45.80 |" \
        "| CLK to Q | ss_100C_1v60 | 0.1 | 5 | 630.0 / 650.0 / 670.0 | 640.0 / 660.0 / 680.0 | 380.0 / 400.0 / 420.0 | 390.0 / 410.0 / 430.0 | 40.40 / 44.40 / 42.40 |"]
        && [lindex [datasheet_test::rows $lines "RESET_B to Q"] 0] eq
        "| RESET_B to Q | tt_025C_1v80 | 0.1 | 5 | - | 530.0 / 540.0 / 550.0 | - | 370.0 / 380.0 / 390.0 | - |"}
}
t::case datasheet.flop_constraints_at_first_point {
    set lines [datasheet_test::page ux_dff_1]
    expr {[lindex [datasheet_test::rows $lines "Setup, D rise"] 0] eq "| Setup, D rise | tt_025C_1v80 | 0.01 | 0.01 | 100.0 | 90.0 | 80.0 |"
        && [lindex [datasheet_test::rows $lines "Hold, D fall"] 1] eq "| Hold, D fall | ss_100C_1v60 | 0.01 | 0.01 | -20.0 | -30.0 | -40.0 |"
        && [lindex [datasheet_test::rows $lines "Removal, RESET_B"] 0] eq "| Removal, RESET_B | tt_025C_1v80 | 0.01 | 0.01 | 200.0 | 190.0 | 180.0 |"
        && [lindex [datasheet_test::rows $lines "RESET_B low pulse"] 0] eq "| RESET_B low pulse | tt_025C_1v80 | 0.01 |  | 300.0 | 290.0 | 280.0 |"
        && [llength [lsearch -all -glob $lines "| * | ??_*_?v?? | 0.01 | *"]] == 18}
}
t::case datasheet.tie_page_ports_and_leakage {
    set lines [datasheet_test::page ux_tie_1]
    expr {"| HI | output | Output, tied to 1 |  |  |  |" in $lines
        && "| LO | output | Output, tied to 0 |  |  |  |" in $lines
        && "| tt_025C_1v80 | 1.8e-06 | 1.8e-06 | 0.003 |" in $lines
        && "| ss_100C_1v60 | 1.6e-06 | 1.6e-06 | 0.003 |" in $lines
        && [llength [lsearch -all -glob $lines "*to HI*"]] == 0}
}
t::case datasheet.reference_skips_tie {
    datasheet_test::with_kit {
        datasheet::reference $datasheet_test::root {nokit__tie_1 nokit__buf_1}
    }
    set fh [open [file join $datasheet_test::root doc hd_reference.md]]
    set text [read $fh]
    close $fh
    expr {![string match "*nokit__tie_1 |*" $text] && [string match "*| nokit__buf_1 | tt_025C_1v80 |*" $text]}
}
t::case datasheet.generated_pages_fit {
    set counts [lmap cell {ux_buf_1 ux_nand2_1 ux_dff_1 ux_tie_1} {llength [datasheet_test::page $cell]}]
    expr {[tcl::mathfunc::max {*}$counts] <= $datasheet::page_limit}
}
t::case datasheet.reference_row {
    datasheet_test::with_kit {
        datasheet::reference $datasheet_test::root nokit__buf_1
    }
    set fh [open [file join $datasheet_test::root doc hd_reference.md]]
    set lines [split [read $fh] \n]
    close $fh
    expr {"| nokit__buf_1 | tt_025C_1v80 | A to X | 0.05 | 5 | Rise delay | 340.0 | 350.0 | -2.9 |" in $lines}
}

# MISSING AND GARBLED RESULTS

t::fails datasheet.page_missing_counterpart "no characterisation result *tt_025C_1v80*nokit__lone_1*result.tcl" {
    set result [datasheet::read_result $datasheet_test::root tt_025C_1v80 ux_buf_1]
    dict set result cell ux_lone_1
    dict set result reference nokit__lone_1
    datasheet_test::save $datasheet_test::root $result
    datasheet::read_results $datasheet_test::root ux_lone_1
}
t::fails datasheet.page_garbled_result "garbled result *tt_025C_1v80*ux_bad_1*result.tcl" {
    datasheet_test::write [file join $datasheet_test::root build char tt_025C_1v80 ux_bad_1 result.tcl] \
        "cell ux_bad_1 corner tt_025C_1v80 slews \{0.01 0.02"
    datasheet::read_results $datasheet_test::root ux_bad_1
}
t::fails datasheet.page_result_without_arcs "result * has no arcs" {
    set result [datasheet::read_result $datasheet_test::root tt_025C_1v80 ux_buf_1]
    dict set result cell ux_bare_1
    datasheet_test::save $datasheet_test::root [dict remove $result arcs]
    datasheet::read_results $datasheet_test::root ux_bare_1
}

proc datasheet_test::garbled_rows {change} {
    variable root
    set results [datasheet::read_results $root ux_buf_1]
    lassign [dict get $results tt_025C_1v80] ours hd
    set arc [lindex [dict get $ours arcs] 0]
    dict set arc cell_rise [{*}$change [dict get $arc cell_rise]]
    dict set ours arcs [list $arc]
    with_kit {
        datasheet::arc_rows $ours $hd {3 3}
    }
}
t::fails datasheet.page_garbled_value "garbled value \"0.4x\"" {
    datasheet_test::garbled_rows {apply {values {lreplace $values 24 24 0.4x}}}
}
t::fails datasheet.page_nan_value "garbled value \"nan\"" {
    datasheet_test::garbled_rows {apply {values {lreplace $values 24 24 nan}}}
}
t::fails datasheet.page_short_table "ux_buf_1 table has 48 values for 7 x 7" {
    datasheet_test::garbled_rows {apply {values {lrange $values 1 end}}}
}
t::fails datasheet.page_missing_counterpart_arc "no arc from A when \"\" in the result of nokit__buf_1*" {
    set results [datasheet::read_results $datasheet_test::root ux_buf_1]
    lassign [dict get $results tt_025C_1v80] ours hd
    set arc [lindex [dict get $hd arcs] 0]
    dict set arc when B
    dict set hd arcs [list $arc]
    datasheet_test::with_kit {
        datasheet::arc_rows $ours $hd {3 3}
    }
}
