# block/pulse/cost.tcl: the pulse bench's cost and the faults' times that CI prints

source [file join $t::root block pulse cost.tcl]

namespace eval cost_test {}

proc cost_test::write {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# A signoff run folder with a bench output at each corner and one fault
proc cost_test::out {name {bench ""} {report ""}} {
    set out [t::rundir cost_$name]
    if {$bench eq ""} {
        set bench "pulses = 308\nmin_ratio = 0.9712\nsimulated_ns = 2972.4\nseconds_per_ns = 0.365\nwall_s = 400\n"
    }
    if {$report eq ""} {
        set report {{"checks": {"spec": {"status": "fail", "seconds": 802.5}, "goals": {"status": "n/a"}}}}
    }
    write [file join $out spec pulse tt_025C_1v80 command.log] $bench
    write [file join $out spec pulse ss_100C_1v60 command.log] $bench
    write [file join $out faults switch_rising_enables run report.json] $report
    return $out
}

t::case cost.bench_lines_each_corner {
    set lines [cost::bench_lines [cost_test::out good]]
    expr {[llength $lines] == 2
        && [lindex $lines 1] eq "pulse bench tt_025C_1v80: min_ratio 0.9712, 0.365 s per simulated ns over 2972.4 ns, 400 s wall"}
}
t::case cost.fault_seconds_summed {
    set report {{"checks": {"spec": {"seconds": 800}, "lvs": {"seconds": 2.5}}}}
    set lines [cost::fault_lines [cost_test::out summed "" $report]]
    expr {$lines eq [list "fault switch_rising_enables: 802 s"]}
}
t::fails cost.no_bench_run "no pulse bench run*" {
    set out [cost_test::out nobench]
    file delete -force [file join $out spec]
    cost::bench_lines $out
}
t::fails cost.bench_output_missing "no bench output*" {
    set out [cost_test::out nolog]
    file delete [file join $out spec pulse ss_100C_1v60 command.log]
    cost::bench_lines $out
}
t::fails cost.bench_output_without_cost "*printed no seconds_per_ns" {
    cost::bench_lines [cost_test::out nocost "min_ratio = 0.97\nsimulated_ns = 2972.4\nwall_s = 400\n"]
}
t::fails cost.bench_output_garbled "*printed no seconds_per_ns" {
    cost::bench_lines [cost_test::out garbledbench "min_ratio = 0.97\nseconds_per_ns = fast\nsimulated_ns = 2972.4\nwall_s = 400\n"]
}
t::fails cost.no_fault_run "no fault run*" {
    set out [cost_test::out nofault]
    file delete -force [file join $out faults]
    cost::fault_lines $out
}
t::fails cost.fault_report_missing "no fault report*" {
    set out [cost_test::out noreport]
    file delete [file join $out faults switch_rising_enables run report.json]
    cost::fault_lines $out
}
t::fails cost.fault_report_garbled "garbled fault report*" {
    set cut [string range {{"checks": {"spec": {"seconds": 1}}}} 0 15]
    cost::fault_lines [cost_test::out garbled "" $cut]
}
t::fails cost.fault_report_untimed "*times no check" {
    cost::fault_lines [cost_test::out untimed "" {{"checks": {"spec": {"status": "pass"}}}}]
}
t::fails cost.fault_seconds_not_a_number "*gives spec*" {
    cost::fault_lines [cost_test::out nan "" {{"checks": {"spec": {"seconds": "soon"}}}}]
}
