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
