# SECOND CALCULATION OF THE PATH TIMES

source [file join $t::root block second_timing.tcl]

namespace eval second_test {}

proc second_test::write {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Report folders with OpenSTA's clk_a arrivals of 1.000 ns rise and 1.100 ns
# fall and the given bench output at both corners
proc second_test::folders {name bench} {
    set dir [t::rundir second_$name]
    foreach corner $compare::corners {
        write [file join $dir compare paths_ux_$corner.txt] \
            "skew: clk_a rise 1.000 ns fall 1.100 ns difference -0.100 ns\nskew: clk_b rise 0.800 ns fall 0.850 ns difference -0.050 ns\n"
        write [file join $dir signoff spec pulse $corner command.log] $bench
    }
    return [list [file join $dir compare] [file join $dir signoff]]
}

# Texts of the bench rows past the tolerance at tt
proc second_test::misses {name bench} {
    lassign [folders $name $bench] compare signoff
    set misses {}
    foreach row [second::bench_rows $compare $signoff tt_025C_1v80] {
        if {[second::past $row]} {
            lappend misses [lindex $row 1]
        }
    }
    return $misses
}

t::case second.agree_within_tolerance {
    expr {[second_test::misses agree "min_ratio = 0.97\na_rise_ns = 1.0790\na_fall_ns = 1.0130\n"] eq ""}
}
t::case second.bench_rise_past_tolerance {
    set misses [second_test::misses rise_high "a_rise_ns = 1.0810\na_fall_ns = 1.1000\n"]
    expr {[llength $misses] == 1 && [string match "clk_a to clk_out rise at tt_025C_1v80*" [lindex $misses 0]]}
}
t::case second.bench_fall_under_tolerance {
    set misses [second_test::misses fall_low "a_rise_ns = 1.0000\na_fall_ns = 1.0110\n"]
    expr {[llength $misses] == 1 && [string match "clk_a to clk_out fall at tt_025C_1v80*" [lindex $misses 0]]}
}
t::case second.swapped_edges_caught {
    expr {[llength [second_test::misses swapped "a_rise_ns = 1.1000\na_fall_ns = 1.0000\n"]] == 2}
}
t::fails second.bench_without_fall "the pulse bench at tt_025C_1v80 printed no a_fall_ns" {
    second_test::misses nofall "a_rise_ns = 1.0000\n"
}
t::fails second.bench_zero "a rise delay at tt_025C_1v80 is not positive*" {
    second_test::misses zero "a_rise_ns = 0\na_fall_ns = 1.1\n"
}
t::fails second.no_paths_report "no report *" {
    lassign [second_test::folders nopaths "a_rise_ns = 1.0\na_fall_ns = 1.1\n"] compare signoff
    file delete [file join $compare paths_ux_tt_025C_1v80.txt]
    second::bench_rows $compare $signoff tt_025C_1v80
}
t::fails second.no_bench_output "no bench output *" {
    lassign [second_test::folders nobench "a_rise_ns = 1.0\na_fall_ns = 1.1\n"] compare signoff
    file delete [file join $signoff spec pulse tt_025C_1v80 command.log]
    second::bench_rows $compare $signoff tt_025C_1v80
}

# PATH SIMULATIONS

# The folders above with a path simulation report at tt
proc second_test::path_rows {name text} {
    lassign [folders $name "a_rise_ns = 1.0\na_fall_ns = 1.1\n"] compare signoff
    write [file join $compare path_sim_ux_tt_025C_1v80.txt] $text
    return [second::path_rows $compare tt_025C_1v80]
}
proc second_test::path_text {a_rise a_fall} {
    return "path_sim: clk_a rise sta 1.0000 spice $a_rise\npath_sim: clk_a fall sta 1.1000 spice $a_fall\npath_sim: clk_b rise sta 0.8000 spice 0.8000\npath_sim: clk_b fall sta 0.8500 spice 0.8500\n"
}
t::case second.path_rows_named {
    set rows [second_test::path_rows named [second_test::path_text 1.0 1.1]]
    expr {[lmap row $rows {lindex $row 0}] eq {second_timing.path.tt_025C_1v80.clk_a.rise second_timing.path.tt_025C_1v80.clk_a.fall second_timing.path.tt_025C_1v80.clk_b.rise second_timing.path.tt_025C_1v80.clk_b.fall}}
}
t::case second.path_just_within {
    set rows [second_test::path_rows within [second_test::path_text 1.0799 1.0121]]
    expr {[lmap row $rows {second::past $row}] eq {0 0 0 0}}
}
t::case second.path_just_past_both_senses {
    set rows [second_test::path_rows past [second_test::path_text 1.0801 1.0119]]
    expr {[lmap row $rows {second::past $row}] eq {1 1 0 0}}
}
t::case second.path_swapped_edges_caught {
    set rows [second_test::path_rows swapped [second_test::path_text 1.1 1.0]]
    expr {[lmap row $rows {second::past $row}] eq {1 1 0 0}}
}
t::fails second.path_other_arrival "*gives OpenSTA's clk_a rise as 1.2000 ns, the paths report as 1.000 ns" {
    second_test::path_rows other [string map {"rise sta 1.0000" "rise sta 1.2000"} [second_test::path_text 1.0 1.1]]
}
t::fails second.path_report_missing "no report *path_sim_ux_ss_100C_1v60.txt" {
    lassign [second_test::folders nopathsim "a_rise_ns = 1.0\na_fall_ns = 1.1\n"] compare signoff
    second::path_rows $compare ss_100C_1v60
}

# LISTED MISSES

t::case second.verdict_listed_miss {
    set rows {{second_timing.tt_025C_1v80.rise a 0.641 0.840} {second_timing.tt_025C_1v80.fall b 0.720 0.740}}
    set verdicts [second::verdicts $rows {second_timing.tt_025C_1v80.rise}]
    expr {[lmap item $verdicts {lindex $item 1}] eq {miss ok}}
}
t::case second.verdict_unlisted_miss_fails {
    set rows {{second_timing.ss_100C_1v60.fall a 1.118 1.300}}
    expr {[lindex [second::verdicts $rows {}] 0 1] eq "fail"}
}
t::case second.verdict_listed_pass_fails {
    set rows {{second_timing.ss_100C_1v60.rise a 1.042 1.050}}
    expr {[lindex [second::verdicts $rows {second_timing.ss_100C_1v60.rise}] 0 1] eq "fail"}
}
t::fails second.listed_file_missing "cannot read *" {
    second::listed [file join [t::rundir second_nolist] misses]
}
