source [file join $t::root char char.tcl]

namespace eval char_test {
    variable cases [file join $t::root tests cases char]
    variable kit_lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    variable vdd 1.8
}

proc char_test::case_file {name} {
    variable cases
    return [file join $cases $name]
}

# Lists equal within tol, or an error that shows both
proc char_test::all_near {got want tol} {
    if {[llength $got] != [llength $want]} {
        error "got [llength $got] values {$got}, expected [llength $want]"
    }
    foreach a $got b $want {
        if {![t::near $a $b $tol]} {
            error "got {$got}, expected {$want}"
        }
    }
    return 1
}

# Samples every 10 ps from 0 to stop_ps
proc char_test::grid {stop_ps} {
    set times {}
    for {set ps 0} {$ps <= $stop_ps} {incr ps 10} {
        lappend times [expr {$ps * 1e-12}]
    }
    return $times
}

# Piecewise-linear waveform through the (time, value) corners, flat outside
proc char_test::pwl {times corners} {
    set values {}
    foreach time $times {
        set value [lindex $corners 1]
        foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
            if {$t1 eq ""} break
            if {$time >= $t0 && $time <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
                break
            }
            if {$time > $t1} {
                set value $v1
            }
        }
        lappend values $value
    }
    return $values
}

# WAVEFORM TABLE

t::case table_good_reads {
    set table [measure::read_table [char_test::case_file table_good.txt]]
    expr {[lsort [dict keys $table]] eq [lsort {time v(in0) v(out0) i(vdd0)}]
          && [char_test::all_near [measure::column $table time] {0 5e-12 1e-11 1.5e-11} 1e-24]
          && [char_test::all_near [measure::column $table v(out0)] {1.8 1.795 1.76 1.61} 1e-12]
          && [char_test::all_near [measure::column $table i(Vdd0)] {-2e-11 -3.5e-5 -1.25e-4 -4.1e-4} 1e-18]}
}
t::case table_two_rows_read {
    set table [measure::read_table [char_test::case_file table_two_rows.txt]]
    char_test::all_near [measure::column $table v(in0)] {0 0.18} 1e-12
}
t::fails table_one_row {no data rows in *} {
    measure::read_table [char_test::case_file table_one_row.txt]
}
t::fails table_header_only {no data rows in *} {
    measure::read_table [char_test::case_file table_header_only.txt]
}
t::fails table_missing_file {no simulation output *} {
    measure::read_table [char_test::case_file table_absent.txt]
}
t::fails table_no_header {garbled header in *} {
    measure::read_table [char_test::case_file table_no_header.txt]
}
t::fails table_no_time {garbled header in *} {
    measure::read_table [char_test::case_file table_no_time.txt]
}
t::fails table_short_row {garbled row 4 in *: 2 values, expected 3} {
    measure::read_table [char_test::case_file table_short_row.txt]
}
t::fails table_letter_value {garbled value "1.760000000e+00V" in row 4 *} {
    measure::read_table [char_test::case_file table_letter_value.txt]
}
t::fails table_nan_value {garbled value "nan" in row 4 *} {
    measure::read_table [char_test::case_file table_nan_value.txt]
}
t::fails table_missing_vector {no vector v(out1) *} {
    set table [measure::read_table [char_test::case_file table_good.txt]]
    measure::column $table v(out1)
}

# CROSSINGS
# The input rises at 500 ps and falls at 1200 ps, and the output follows it
# inverted and later. Every corner sits on the 10 ps grid, which keeps the
# interpolated crossings exact.

namespace eval char_test {
    variable times [grid 2000]
    variable in_rise {500e-12 100e-12}
    variable in_fall {1200e-12 300e-12}
    variable out_fall {560e-12 200e-12}
    variable out_rise {1400e-12 150e-12}
    variable input [pwl $times [list 0 0 \
        [lindex $in_rise 0] 0 [expr {[lindex $in_rise 0] + [lindex $in_rise 1]}] $vdd \
        [lindex $in_fall 0] $vdd [expr {[lindex $in_fall 0] + [lindex $in_fall 1]}] 0 \
        2000e-12 0]]
    variable output [pwl $times [list 0 $vdd \
        [lindex $out_fall 0] $vdd [expr {[lindex $out_fall 0] + [lindex $out_fall 1]}] 0 \
        [lindex $out_rise 0] 0 [expr {[lindex $out_rise 0] + [lindex $out_rise 1]}] $vdd \
        2000e-12 $vdd]]
}

# Delay from 50% to 50% of two linear ramps, and the 20-80% slew of the second
proc char_test::expected_edge {from to} {
    lassign $from from_start from_length
    lassign $to to_start to_length
    set delay [expr {($to_start + 0.5 * $to_length) - ($from_start + 0.5 * $from_length)}]
    return [list $delay [expr {0.6 * $to_length}]]
}

t::case cross_rise_50 {
    set at [measure::cross $char_test::times $char_test::input 0.9 rise]
    t::near $at [expr {[lindex $char_test::in_rise 0] + 0.5 * [lindex $char_test::in_rise 1]}] 1e-16
}
t::case cross_fall_20 {
    set at [measure::cross $char_test::times $char_test::output 0.36 fall]
    t::near $at [expr {[lindex $char_test::out_fall 0] + 0.8 * [lindex $char_test::out_fall 1]}] 1e-16
}
t::case edge_input_rise_output_fall {
    set got [measure::edge $char_test::times $char_test::input $char_test::output $char_test::vdd rise fall 0]
    char_test::all_near $got [char_test::expected_edge $char_test::in_rise $char_test::out_fall] 1e-16
}
t::case edge_input_fall_output_rise {
    set got [measure::edge $char_test::times $char_test::input $char_test::output $char_test::vdd fall rise 1000e-12]
    char_test::all_near $got [char_test::expected_edge $char_test::in_fall $char_test::out_rise] 1e-16
}
t::case edge_rise_rise {
    set got [measure::edge $char_test::times $char_test::input $char_test::input $char_test::vdd rise rise 0]
    char_test::all_near $got [list 0 [expr {0.6 * [lindex $char_test::in_rise 1]}]] 1e-16
}
t::case edge_custom_thresholds {
    set got [measure::edge $char_test::times $char_test::input $char_test::output $char_test::vdd rise fall 0 0.1 0.9]
    lassign $got delay slew
    t::near $slew [expr {0.8 * [lindex $char_test::out_fall 1]}] 1e-16
}
t::fails edge_output_stuck {no fall crossing of 0.9 *} {
    set stuck [lrepeat [llength $char_test::times] $char_test::vdd]
    measure::edge $char_test::times $char_test::input $stuck $char_test::vdd rise fall 0
}
t::fails cross_short_of_level {no rise crossing of 0.9 *} {
    set weak [char_test::pwl $char_test::times {0 0 500e-12 0 600e-12 0.899 2000e-12 0.899}]
    measure::cross $char_test::times $weak 0.9 rise
}
t::fails cross_after_last_edge {no rise crossing of 0.9 after *} {
    measure::cross $char_test::times $char_test::input 0.9 rise 1e-9
}
t::fails cross_unknown_direction {unknown direction up} {
    measure::cross $char_test::times $char_test::input 0.9 up
}

# Glitch at 100 ps before the real edge at 500 ps
namespace eval char_test {
    variable glitch [pwl $times {0 0 100e-12 0 120e-12 1.8 140e-12 1.8 160e-12 0 500e-12 0 600e-12 1.8 2000e-12 1.8}]
}
t::case cross_glitch_first_without_start {
    t::near [measure::cross $char_test::times $char_test::glitch 0.9 rise] 110e-12 1e-16
}
t::case cross_at_start_kept {
    set first [measure::cross $char_test::times $char_test::glitch 0.9 rise]
    expr {[measure::cross $char_test::times $char_test::glitch 0.9 rise $first] == $first}
}
t::case cross_before_start_ignored {
    set first [measure::cross $char_test::times $char_test::glitch 0.9 rise]
    set at [measure::cross $char_test::times $char_test::glitch 0.9 rise [expr {$first + 1e-15}]]
    t::near $at 550e-12 1e-16
}

# WORST STATE

t::case worst_greatest_first {expr {[measure::worst {5 1 3}] == 0}}
t::case worst_greatest_last {expr {[measure::worst {1 3 5}] == 2}}
t::case worst_greatest_middle {expr {[measure::worst {1 5 3}] == 1}}
t::case worst_tie_keeps_first {expr {[measure::worst {2 7 7}] == 1}}
t::case worst_compares_numbers {expr {[measure::worst {9e-12 1.2e-11 -3e-11}] == 1}}
t::case worst_single {expr {[measure::worst {4}] == 0}}
t::fails worst_empty {no values to pick the worst of} {
    measure::worst {}
}

# SUPPLY ENERGY, HAND-MADE CURRENT
# A triangle of -1 mA peak over 2 ns delivers 1 pC out of the supply, on top
# of a steady 1 uA of leakage.

namespace eval char_test {
    variable pulse_times {0 1e-9 2e-9 3e-9 4e-9}
    variable pulse_current {-1e-6 -1.001e-3 -1e-6 -1e-6 -1e-6}
}
t::case energy_delivered_is_positive {
    set energy [measure::supply_energy $char_test::pulse_times $char_test::pulse_current 1.8 0 3e-9]
    t::near $energy [expr {1.8 * 1e-12}] 1e-18
}
t::case energy_leakage_removed {
    set energy [measure::supply_energy $char_test::pulse_times $char_test::pulse_current 1.8 2e-9 4e-9]
    t::near $energy 0 1e-21
}
t::case energy_window_to_end {
    set energy [measure::supply_energy $char_test::pulse_times $char_test::pulse_current 1.8 0 4e-9]
    t::near $energy [expr {1.8 * 1e-12}] 1e-18
}
t::fails energy_window_past_end {window * outside the simulation *} {
    measure::supply_energy $char_test::pulse_times $char_test::pulse_current 1.8 0 4.001e-9
}
t::fails energy_empty_window {empty window *} {
    measure::supply_energy $char_test::pulse_times $char_test::pulse_current 1.8 2e-9 2e-9
}
# The same pulse over a settled current that rings by 2 uA from sample to
# sample at a 20 ps step, as ngspice's trapezoidal method leaves it. One
# sample of the current would misjudge the leakage by 2 uA, 20 fJ over this
# window.
namespace eval char_test {
    variable ring_times {}
    variable ring_current {}
    for {set k 0} {$k <= 300} {incr k} {
        set time [expr {$k * 20e-12}]
        set pulse [expr {$time <= 1e-9 || $time >= 3e-9 ? 0.0 : -1e-3 * (1.0 - abs($time - 2e-9) / 1e-9)}]
        lappend ring_times $time
        lappend ring_current [expr {-1e-6 + ($k % 2 ? 2e-6 : -2e-6) + $pulse}]
    }
}
t::case energy_ringing_leakage_removed {
    set energy [measure::supply_energy $char_test::ring_times $char_test::ring_current 1.8 0.5e-9 6e-9]
    t::near $energy [expr {1.8 * 1e-12}] 1.8e-15
}
t::case energy_ringing_flop_edge {
    set q [lrepeat [llength $char_test::ring_times] 0.0]
    set energy [sequential::edge_energy $char_test::ring_times $char_test::ring_current $q 1.8 0 1.0e-9 5e-9]
    t::near $energy [expr {1.8 * 1e-12}] 1.8e-15
}
t::fails energy_flop_edge_without_lead_in {window * outside the simulation *} {
    set q [lrepeat [llength $char_test::ring_times] 0.0]
    sequential::edge_energy $char_test::ring_times $char_test::ring_current $q 1.8 0 0.5e-9 5e-9
}
t::case mean_of_ramp {
    t::near [measure::mean {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-12
}
t::case internal_takes_load_on_charge_only {
    expr {[t::near [measure::internal_energy 1e-12 100e-15 1.8 1] [expr {1e-12 - 0.324e-12}] 1e-24]
          && [measure::internal_energy 1e-12 100e-15 1.8 0] == 1e-12}
}

# SWITCHED CAPACITOR IN NGSPICE
# Vdd0 charges 100 fF through 1 kohm from 0.5 ns to 2.5 ns, then a second
# switch discharges it from 3 ns. The discharge switch also holds the node at
# 0 V in the operating point, because with both switches off it would sit at
# half the supply.

namespace eval char_test {
    variable load 100e-15
    variable rc_dir [t::rundir char]
    variable rc_table ""
    variable rc_log ""
    variable rc_failure ""
}

proc char_test::run_rc {} {
    variable rc_dir
    variable vdd
    variable load
    set netlist [file join $rc_dir rc_switched.spice]
    set fh [open $netlist w]
    puts $fh "* switched RC load"
    puts $fh ".subckt rc_switched vdd top charge discharge"
    puts $fh "S1 vdd mid charge 0 switch_model"
    puts $fh "R1 mid top 1k"
    puts $fh "S2 top low discharge 0 switch_model"
    puts $fh "R2 low 0 1k"
    puts $fh ".model switch_model sw vt=0.9 vh=0.1 ron=1 roff=1e12"
    puts $fh ".ends"
    close $fh

    spice::write_init $rc_dir
    set deck [file join $rc_dir rc.sp]
    set lines [spice::header "switched capacitor energy" {} $netlist 25]
    lappend lines "Vdd0 vdd 0 $vdd"
    lappend lines "Vcharge charge 0 PWL(0 0 0.5n 0 0.51n $vdd 2.5n $vdd 2.51n 0)"
    lappend lines "Vdischarge discharge 0 PWL(0 $vdd 0.4n $vdd 0.41n 0 3n 0 3.01n $vdd)"
    lappend lines "X1 vdd top charge discharge rc_switched"
    lappend lines [format "C1 top 0 %.6e" $load]
    lappend lines ".tran 5e-12 6e-9 0 5e-12"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" "run"
    lappend lines "wrdata rc.txt v(top) i(Vdd0)" "op" "print i(Vdd0)" "quit" ".endc"
    spice::write $deck $lines
    return [spice::run $deck]
}

if {[catch {char_test::run_rc} char_test::rc_failure]} {
    set char_test::rc_table ""
} else {
    set char_test::rc_log $char_test::rc_failure
    set char_test::rc_failure ""
    set char_test::rc_table [measure::read_table [file join $char_test::rc_dir rc.txt]]
}

proc char_test::rc_energy {from to} {
    variable rc_table
    variable rc_failure
    variable vdd
    if {$rc_table eq ""} {
        error "switched capacitor run failed: $rc_failure"
    }
    set times [measure::column $rc_table time]
    set current [measure::column $rc_table i(Vdd0)]
    return [measure::supply_energy $times $current $vdd $from $to]
}

proc char_test::cv2 {} {
    variable load
    variable vdd
    return [expr {$load * $vdd * $vdd}]
}

t::case rc_charged_to_supply {
    if {$char_test::rc_table eq ""} {
        error "switched capacitor run failed: $char_test::rc_failure"
    }
    set times [measure::column $char_test::rc_table time]
    set top [measure::column $char_test::rc_table v(top)]
    expr {[t::near [measure::at $times $top 0.45e-9] 0 1e-3]
          && [t::near [measure::at $times $top 2.49e-9] $char_test::vdd 1e-3]
          && [t::near [measure::at $times $top 5.99e-9] 0 1e-3]}
}
t::case rc_charge_energy_is_cv2 {
    set energy [char_test::rc_energy 0.48e-9 2.49e-9]
    if {![t::near $energy [char_test::cv2] [expr {0.01 * [char_test::cv2]}]]} {
        error "supply gave $energy J, expected [char_test::cv2] J"
    }
    t::near [char_test::cv2] 0.324e-12 1e-18
}
t::case rc_charge_energy_is_positive {
    expr {[char_test::rc_energy 0.48e-9 2.49e-9] > 0.5 * [char_test::cv2]}
}
t::case rc_internal_rise_near_zero {
    set rise [measure::internal_energy [char_test::rc_energy 0.48e-9 2.49e-9] $char_test::load $char_test::vdd 1]
    t::near $rise 0 [expr {0.01 * [char_test::cv2]}]
}
t::case rc_discharge_draws_nothing {
    set fall [char_test::rc_energy 2.98e-9 5.99e-9]
    t::near $fall 0 [expr {0.01 * [char_test::cv2]}]
}
t::case rc_rise_plus_fall_near_zero {
    set rise [measure::internal_energy [char_test::rc_energy 0.48e-9 2.49e-9] $char_test::load $char_test::vdd 1]
    set fall [measure::internal_energy [char_test::rc_energy 2.98e-9 5.99e-9] $char_test::load $char_test::vdd 0]
    t::near [expr {$rise + $fall}] 0 [expr {0.01 * [char_test::cv2]}]
}

# The operating point has only the open charge switch across the supply
t::case rc_leakage_print {
    if {$char_test::rc_log eq ""} {
        error "switched capacitor run failed: $char_test::rc_failure"
    }
    set current [lindex [char::read_prints $char_test::rc_log 1] 0]
    t::near $current [expr {-$char_test::vdd / 1e12}] [expr {0.01 * $char_test::vdd / 1e12}]
}

# KIT AXES

t::case axes_nand4_1 {
    lassign [kit::axes $char_test::kit_lib sky130_fd_sc_hd__nand4_1] slews loads
    expr {[llength $slews] == 7 && [llength $loads] == 7
          && [lindex $slews 0] == 0.01 && [lindex $slews end] == 1.5
          && [lindex $loads 0] == 0.0005 && [lindex $loads end] == 0.124522}
}
t::case axes_clkbuf_4 {
    lassign [kit::axes $char_test::kit_lib sky130_fd_sc_hd__clkbuf_4] slews loads
    expr {[llength $slews] == 7 && [llength $loads] == 7
          && [lindex $slews 0] == 0.01 && [lindex $slews end] == 1.5
          && [lindex $loads 0] == 0.0005 && [lindex $loads end] == 0.517283}
}
t::case axes_loads_differ_slews_agree {
    lassign [kit::axes $char_test::kit_lib sky130_fd_sc_hd__nand4_1] nand_slews nand_loads
    lassign [kit::axes $char_test::kit_lib sky130_fd_sc_hd__clkbuf_4] buf_slews buf_loads
    expr {$nand_slews eq $buf_slews && $nand_loads ne $buf_loads}
}
t::fails axes_unknown_cell {no cell sky130_fd_sc_hd__nand4_7 in *} {
    kit::axes $char_test::kit_lib sky130_fd_sc_hd__nand4_7
}
t::fails axes_name_prefix {no cell sky130_fd_sc_hd__nand4 in *} {
    kit::axes $char_test::kit_lib sky130_fd_sc_hd__nand4
}
t::fails axes_missing_lib {cannot read *} {
    kit::axes [char_test::case_file absent.lib] sky130_fd_sc_hd__nand4_1
}

# The power table comes first in this cell and has other axes
t::case axes_excerpt_from_cell_rise {
    lassign [kit::axes [char_test::case_file axes_excerpt.lib] case__power_first_1] slews loads
    expr {[char_test::all_near $slews {0.01 0.2 1.5} 1e-12]
          && [char_test::all_near $loads {0.0005 0.01 0.2} 1e-12]}
}
t::fails axes_excerpt_no_table {no cell_rise table for case__no_table_1 *} {
    kit::axes [char_test::case_file axes_excerpt.lib] case__no_table_1
}
t::fails axes_excerpt_bad_value {garbled index value "0.2000000000pF"} {
    kit::axes [char_test::case_file axes_excerpt.lib] case__bad_value_1
}
t::fails axes_excerpt_bad_line {garbled index line: index_1*} {
    kit::axes [char_test::case_file axes_excerpt.lib] case__bad_line_1
}

# ARCS

t::case arcs_nand4_a {
    set arcs [logic::arcs "!(A&B&C&D)" {A B C D} A]
    expr {[llength $arcs] == 1
          && [lindex $arcs 0 0] eq {B 1 C 1 D 1}
          && [lindex $arcs 0 1] eq "negative_unate"
          && [logic::when [lindex $arcs 0 0]] eq "B&C&D"}
}
t::case arcs_nand4_d {
    set arcs [logic::arcs "!(A&B&C&D)" {A B C D} D]
    expr {[llength $arcs] == 1 && [lindex $arcs 0 0] eq {A 1 B 1 C 1}}
}
t::case arcs_and4_positive {
    set arcs [logic::arcs "A&B&C&D" {A B C D} C]
    expr {[llength $arcs] == 1
          && [lindex $arcs 0 1] eq "positive_unate"
          && [logic::when [lindex $arcs 0 0]] eq "A&B&D"}
}
t::case arcs_mux_select {
    set arcs [logic::arcs "(A0&!S)|(A1&S)" {A0 A1 S} S]
    set found {}
    foreach arc $arcs {
        lappend found [logic::when [lindex $arc 0]] [lindex $arc 1]
    }
    expr {[llength $arcs] == 2
          && [dict get $found "!A0&A1"] eq "positive_unate"
          && [dict get $found "A0&!A1"] eq "negative_unate"}
}
t::case arcs_mux_data {
    set arcs [logic::arcs "(A0&!S)|(A1&S)" {A0 A1 S} A1]
    set whens {}
    foreach arc $arcs {
        lappend whens [logic::when [lindex $arc 0]] [lindex $arc 1]
    }
    expr {$whens eq [list !A0&S positive_unate A0&S positive_unate]}
}
t::case arcs_unused_pin_none {
    expr {[logic::arcs "A&B" {A B C} C] eq {}}
}
t::fails arcs_unknown_pin {function "!(A&B&E)" names E, which is not an input} {
    logic::arcs "!(A&B&E)" {A B C D} A
}
t::case when_all_low {
    expr {[logic::when {A 0 B 0}] eq "!A&!B"}
}

# CORNERS AND MODELS

t::case corner_tt {
    set corner [project::corner $t::root tt_025C_1v80]
    expr {[dict get $corner process] eq "tt" && [dict get $corner vdd] == 1.8
          && [dict get $corner temp] == 25}
}
t::case corner_ss {
    set corner [project::corner $t::root ss_100C_1v60]
    expr {[dict get $corner process] eq "ss" && [dict get $corner vdd] == 1.6
          && [dict get $corner temp] == 100}
}
t::fails corner_unknown {no corner ff_n40C_1v95 in *} {
    project::corner $t::root ff_n40C_1v95
}
t::fails corner_name_prefix {no corner tt_025C_1v8 in *} {
    project::corner $t::root tt_025C_1v8
}

# FUNCTIONS

t::case functions_tie_cell {
    expr {[project::tie $t::root ux_conb_1] && [project::outputs $t::root ux_conb_1] eq {{HI 1} {LO 0}}}
}
t::case functions_inverter_not_tie {
    expr {![project::tie $t::root ux_clkinv_2] && [project::function $t::root ux_clkinv_2] eq {Y !A}}
}
t::case functions_buffer_not_tie {
    expr {![project::tie $t::root ux_clkbuf_4] && [project::function $t::root sky130_fd_sc_hd__clkbuf_4] eq {X A}}
}
t::fails functions_two_outputs_not_one "ux_conb_1 has 2 outputs in char/functions.tsv" {
    project::function $t::root ux_conb_1
}
t::fails functions_unknown_cell "no function for ux_absent_1 in char/functions.tsv" {
    project::outputs $t::root ux_absent_1
}

t::case models_tt {
    set lines [kit::model_section [project::model_lib] tt]
    set fet [lsearch -inline -glob $lines "*/continuous/parameters_fet_tt.spice"]
    expr {$fet ne "" && [file exists [lindex $fet 1]]
          && [lsearch -glob $lines "*parameters_fet_ss.spice"] < 0}
}
t::case models_tt_stops_at_endl {
    set lines [kit::model_section [project::model_lib] tt]
    expr {".param MC_MM_SWITCH=0" in $lines && ".param MC_MM_SWITCH=1" ni $lines}
}
t::fails models_unknown {no section tt_m in *} {
    kit::model_section [project::model_lib] tt_m
}

# LEAKAGE PRINTS

t::case prints_good {
    set values [char::read_prints [char_test::case_file prints_good.out] 3]
    char_test::all_near $values {-1.98083e-11 -2.66032e-11 -3.519e-10} 1e-20
}
t::case prints_fewer_than_logged {
    set values [char::read_prints [char_test::case_file prints_good.out] 2]
    char_test::all_near $values {-1.98083e-11 -2.66032e-11} 1e-20
}
t::fails prints_one_past_logged {no leakage result for copy 3 in *} {
    char::read_prints [char_test::case_file prints_good.out] 4
}
t::fails prints_missing_copy {no leakage result for copy 1 in *} {
    char::read_prints [char_test::case_file prints_gap.out] 3
}
t::fails prints_cut_value {garbled leakage result "i(vdd2)" for copy 1 in *} {
    char::read_prints [char_test::case_file prints_cut_value.out] 3
}
t::fails prints_nan_value {garbled leakage result "nan" for copy 1 in *} {
    char::read_prints [char_test::case_file prints_nan_value.out] 3
}

# LEAKAGE AT A TENTH OF GMIN

# 0.59375 against 0.625 is exactly 5% in binary floating point
t::case leakage_settled_at_limit {
    expr {[char::leakage_settled 0.625 0.59375] && [char::leakage_settled 0.59375 0.625]}
}
t::case leakage_moved_past_limit {
    expr {![char::leakage_settled 0.625 0.5937] && ![char::leakage_settled 0.5937 0.625]}
}
t::case leakage_zeros_tell_nothing {
    expr {![char::leakage_settled 0.0 0.0]}
}
t::case leakage_good {
    set values [char::read_leakage [char_test::case_file leakage_good.out] 3]
    char_test::all_near $values {-6.01508e-12 -4.16334e-15 -1.03528e-14} 1e-22
}
t::fails leakage_rises_below_gmin {leakage of copy 1 moves from -4e-15 to -4.24e-15 A at a tenth of gmin in *} {
    char::read_leakage [char_test::case_file leakage_moved_up.out] 3
}
t::fails leakage_falls_below_gmin {leakage of copy 2 moves from -1.035e-14 to -9.7e-15 A at a tenth of gmin in *} {
    char::read_leakage [char_test::case_file leakage_moved_down.out] 3
}
t::fails leakage_no_check {no single gmin check in *} {
    char::read_leakage [char_test::case_file leakage_no_check.out] 3
}
t::fails leakage_short_second {no leakage result for copy 2 in *} {
    char::read_leakage [char_test::case_file leakage_short_second.out] 3
}
t::fails leakage_zero_state {leakage of copy 1 moves from 0 to 0 A at a tenth of gmin in *} {
    char::read_leakage [char_test::case_file leakage_zero.out] 3
}
t::case tie_leakage_within_bound {
    expr {[char::read_tie_leakage [char_test::case_file tie_leakage_good.out] 1] == -1e-15}
}
t::case tie_leakage_at_bound {
    expr {[char::read_tie_leakage [char_test::case_file tie_leakage_at_bound.out] 1] == -1e-15}
}
t::fails tie_leakage_past_bound_at_gmin {tie cell draws -1.2e-15 A, more than the bound of 1e-15 A, in *} {
    char::read_tie_leakage [char_test::case_file tie_leakage_over_first.out] 1
}
t::fails tie_leakage_past_bound_below_gmin {tie cell draws 1.2e-15 A, more than the bound of 1e-15 A, in *} {
    char::read_tie_leakage [char_test::case_file tie_leakage_over_second.out] 1
}
t::fails tie_leakage_no_check {no single gmin check in *} {
    char::read_tie_leakage [char_test::case_file leakage_no_check.out] 3
}
t::fails tie_leakage_garbled {garbled leakage result*} {
    char::read_tie_leakage [char_test::case_file tie_leakage_nan.out] 1
}
t::case leakage_deck_checks_lower_gmin {
    set lines [char::leakage_control {i(Vdd0) i(Vdd1)}]
    expr {$lines eq [list "op" "print i(Vdd0) i(Vdd1)" "echo gmin check at 1e-18" \
        "option gmin=1e-18" "op" "print i(Vdd0) i(Vdd1)"]}
}

# signoff simulates with the spice options of signoff/library.toml, which
# must carry the characteriser's gmin
proc char_test::options_gmin {text} {
    if {![regexp {(?n)^options = "[^"]*\mgmin=([0-9.eE+-]+)} $text -> value]} {
        error "no gmin in the spice options"
    }
    return $value
}
t::case gmin_same_in_signoff {
    expr {[char_test::options_gmin [kit::slurp [file join $t::root signoff library.toml]]] == $spice::gmin}
}
t::fails gmin_missing_from_options {no gmin in the spice options} {
    char_test::options_gmin {options = "reltol=1e-4"}
}
