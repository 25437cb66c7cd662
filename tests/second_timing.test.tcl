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

proc second_test::misses {name bench} {
    lassign [folders $name $bench] compare signoff
    return [second::misses [second::rows $compare $signoff tt_025C_1v80]]
}

t::case second.agree_within_tolerance {
    expr {[second_test::misses agree "min_ratio = 0.97\na_rise_ns = 1.0790\na_fall_ns = 1.0130\n"] eq ""}
}
t::case second.bench_rise_past_tolerance {
    set misses [second_test::misses rise_high "a_rise_ns = 1.0810\na_fall_ns = 1.1000\n"]
    expr {[llength $misses] == 1 && [string match "clk_a rise at tt_025C_1v80*" [lindex $misses 0]]}
}
t::case second.bench_fall_under_tolerance {
    set misses [second_test::misses fall_low "a_rise_ns = 1.0000\na_fall_ns = 1.0110\n"]
    expr {[llength $misses] == 1 && [string match "clk_a fall at tt_025C_1v80*" [lindex $misses 0]]}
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
    second::rows $compare $signoff tt_025C_1v80
}
t::fails second.no_bench_output "no bench output *" {
    lassign [second_test::folders nobench "a_rise_ns = 1.0\na_fall_ns = 1.1\n"] compare signoff
    file delete [file join $signoff spec pulse tt_025C_1v80 command.log]
    second::rows $compare $signoff tt_025C_1v80
}

# LISTED MISSES

t::case second.verdict_listed_miss {
    set rows {{tt_025C_1v80 rise 0.641 0.840 1.31} {tt_025C_1v80 fall 0.720 0.740 1.028}}
    set verdicts [second::verdicts $rows {second_timing.tt_025C_1v80.rise}]
    expr {[lmap item $verdicts {lindex $item 1}] eq {miss ok}}
}
t::case second.verdict_unlisted_miss_fails {
    set rows {{ss_100C_1v60 fall 1.118 1.300 1.163}}
    expr {[lindex [second::verdicts $rows {}] 0 1] eq "fail"}
}
t::case second.verdict_listed_pass_fails {
    set rows {{ss_100C_1v60 rise 1.042 1.050 1.008}}
    expr {[lindex [second::verdicts $rows {second_timing.ss_100C_1v60.rise}] 0 1] eq "fail"}
}
t::fails second.listed_file_missing "cannot read *" {
    second::listed [file join [t::rundir second_nolist] misses]
}
