# PULSE MEASUREMENT

source [file join $t::root block pulse measure.tcl]
source [file join $t::root char measure.tcl]

namespace eval pulse_test {
    variable vdd 1.8
    variable dir [t::rundir pulse]
    variable bench_loaded 0
    variable bench_error ""
}

# A waveform from {time_ns level} corners joined by straight lines, in s and V
proc pulse_test::wave {corners} {
    variable vdd
    set times {}
    set values {}
    foreach corner $corners {
        lassign $corner time level
        lappend times [expr {$time * 1e-9}]
        lappend values [expr {$level * $vdd}]
    }
    return [list $times $values]
}

# Widths in ns, rounded to the ps, and levels of the pulses after from_ns
proc pulse_test::widths {corners from_ns} {
    variable vdd
    lassign [wave $corners] times values
    set result {}
    foreach item [pulse::pulses $times $values $vdd [expr {$from_ns * 1e-9}]] {
        lassign $item - - level width
        lappend result [list $level [format %.3f [expr {$width * 1e9}]]]
    }
    return $result
}

# Edges of 0.2 ns: crossings fall 0.1 ns into each edge
namespace eval pulse_test {
    variable square {
        {0 0} {2 0} {2.2 1} {7 1} {7.2 0} {11 0} {11.2 1} {16 1} {16.2 0} {20 0} {20.2 1} {25 1}
    }
}

t::case pulse.square_widths {
    expr {[pulse_test::widths $pulse_test::square 0] eq {{1 5.000} {0 4.000} {1 5.000} {0 4.000}}}
}
t::case pulse.shortest_high_first {
    lassign [pulse_test::wave {{0 0} {1 0} {1.2 1} {1.8 1} {2 0} {6.8 0} {7 1} {11.8 1} {12 0} {16.8 0} {17 1} {20 1}}] times values
    lassign [pulse::shortest [pulse::pulses $times $values 1.8 0]] width at level
    expr {[format %.3f [expr {$width * 1e9}]] eq "0.800" && $level == 1 && [format %.1f [expr {$at * 1e9}]] eq "1.1"}
}
t::case pulse.shortest_high_last {
    lassign [pulse_test::wave {{0 0} {1 0} {1.2 1} {6 1} {6.2 0} {11 0} {11.2 1} {11.9 1} {12.1 0} {18 0}}] times values
    lassign [pulse::shortest [pulse::pulses $times $values 1.8 0]] width at level
    expr {[format %.3f [expr {$width * 1e9}]] eq "0.900" && $level == 1 && [format %.1f [expr {$at * 1e9}]] eq "11.1"}
}
t::case pulse.equal_widths_keep_first {
    lassign [pulse::shortest {{1e-9 2e-9 1 1e-9} {2e-9 3e-9 0 1e-9}}] width at level
    expr {$at == 1e-9 && $level == 1}
}

# RUNTS

# Sampled edges take several points to cross the band after 50%, and a
# sample exactly at 50% is a crossing
t::case pulse.sampled_edges_no_runt {
    set corners {{0 0} {2 0} {2.05 0.3} {2.1 0.5} {2.15 0.8} {2.2 1} {7 1} {7.05 0.7} {7.1 0.5} {7.15 0.2} {7.2 0} {12 0} {12.05 0.3} {12.1 0.5} {12.15 0.8} {12.2 1} {13 1}}
    expr {[pulse_test::widths $corners 0] eq {{1 5.000} {0 5.000}}}
}

t::case pulse.runt_high_is_zero {
    set corners {{0 0} {2 0} {2.2 1} {7 1} {7.2 0} {9 0} {9.2 0.3} {9.4 0} {12 0} {12.2 1} {17 1}}
    expr {[pulse_test::widths $corners 0] eq {{1 5.000} {1 0.000} {0 5.000}}}
}
t::case pulse.runt_low_is_zero {
    set corners {{0 0} {2 0} {2.2 1} {4 1} {4.2 0.6} {4.4 1} {7 1} {7.2 0} {12 0} {12.2 1} {13 1}}
    expr {[pulse_test::widths $corners 0] eq {{0 0.000} {1 5.000} {0 5.000}}}
}
t::case pulse.wiggle_inside_runt_band {
    set corners {{0 0} {2 0} {2.2 1} {7 1} {7.2 0} {9 0} {9.2 0.09} {9.4 0} {12 0} {12.2 1} {17 1}}
    expr {[pulse_test::widths $corners 0] eq {{1 5.000} {0 5.000}}}
}
t::case pulse.runt_just_past_band {
    set corners {{0 0} {2 0} {2.2 1} {7 1} {7.2 0} {9 0} {9.2 0.11} {9.4 0} {12 0} {12.2 1} {17 1}}
    expr {[lindex [pulse_test::widths $corners 0] 1] eq {1 0.000}}
}
t::case pulse.runt_near_half_still_zero {
    set corners {{0 0} {2 0} {2.2 1} {7 1} {7.2 0} {9 0} {9.2 0.49} {9.4 0} {12 0} {12.2 1} {17 1}}
    expr {[lindex [pulse_test::widths $corners 0] 1] eq {1 0.000}}
}

# WINDOW

t::case pulse.cut_pulse_before_window {
    expr {[pulse_test::widths $pulse_test::square 3] eq {{0 4.000} {1 5.000} {0 4.000}}}
}
t::case pulse.window_on_a_crossing {
    expr {[pulse_test::widths $pulse_test::square 2.1] eq {{1 5.000} {0 4.000} {1 5.000} {0 4.000}}}
}
t::case pulse.window_just_past_a_crossing {
    expr {[pulse_test::widths $pulse_test::square 2.101] eq {{0 4.000} {1 5.000} {0 4.000}}}
}
t::case pulse.runt_before_window_ignored {
    set corners {{0 0} {1 0} {1.2 0.3} {1.4 0} {2 0} {2.2 1} {7 1} {7.2 0} {12 0} {12.2 1} {13 1}}
    expr {[pulse_test::widths $corners 1.5] eq {{1 5.000} {0 5.000}}}
}
t::case pulse.open_end_not_a_pulse {
    expr {[llength [pulse_test::widths {{0 0} {2 0} {2.2 1} {40 1}} 0]] == 0}
}

# BAD INPUT

t::fails pulse.no_pulse {no pulse to measure} {
    pulse::shortest {}
}
t::fails pulse.letter_value {garbled waveform point *} {
    pulse::pulses {0 1e-9 2e-9} {0 0.9x 1.8} 1.8 0
}
t::fails pulse.nan_value {garbled waveform point *} {
    pulse::pulses {0 1e-9 2e-9} {0 nan 1.8} 1.8 0
}
t::fails pulse.time_backwards {garbled waveform: time * does not follow *} {
    pulse::pulses {0 2e-9 1e-9} {0 1.8 0} 1.8 0
}
t::fails pulse.short_values {garbled waveform: 3 times and 2 values} {
    pulse::pulses {0 1e-9 2e-9} {0 1.8} 1.8 0
}
t::fails pulse.missing_waveform {*} {
    measure::read_table [file join $pulse_test::dir absent.txt]
}

# BENCH SCHEDULE

set pulse_test::bench_loaded [expr {![catch {source [file join $t::root block pulse bench.tcl]} pulse_test::bench_error]}]

proc pulse_test::schedule {} {
    variable bench_loaded
    if {!$bench_loaded} {
        error "block/pulse/bench.tcl did not load: $pulse_test::bench_error"
    }
    return [bench::schedule]
}

# The 16 toggles of the first two segments, in order
proc pulse_test::toggles {} {
    set toggles {}
    foreach segment [lrange [schedule] 0 1] {
        lappend toggles {*}[lrange [lindex $segment 0] 1 end]
    }
    return $toggles
}

t::case pulse.schedule_three_segments {
    expr {[llength [pulse_test::schedule]] == 3}
}
t::case pulse.schedule_sixteen_phases {
    set toggles [pulse_test::toggles]
    set period [expr {2 * $::bench::half_b}]
    set phases {}
    set levels {}
    foreach point $toggles {
        lassign $point time level
        set offset [expr {fmod($time - $::bench::first_b, $period)}]
        lappend phases [expr {round($offset / $period * 16) % 16}]
        lappend levels $level
    }
    expr {$phases eq {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} && $levels eq {1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0}}
}
t::case pulse.schedule_segments_start_on_a_after_release {
    set ok 1
    foreach segment [pulse_test::schedule] {
        lassign $segment sel reset
        set first [lindex $sel 1 0]
        if {[lindex $sel 0] ne {0 0} || [lindex $reset 1 0] != $::bench::reset_end
                || $first < $::bench::start} {
            set ok 0
        }
    }
    set ok
}
t::case pulse.schedule_flip_backs {
    set sel [lindex [pulse_test::schedule] 2 0]
    set backs {}
    foreach {up down} [lrange $sel 1 8] {
        lappend backs [format %.1f [expr {[lindex $down 0] - [lindex $up 0]}]]
    }
    expr {$backs eq {10.0 20.0 30.0 45.0}}
}
t::case pulse.schedule_reset_in_mid_switch {
    lassign [lindex [pulse_test::schedule] end] sel reset stop
    set toggle [lindex $sel end 0]
    lassign [lindex $reset 2] fall level
    expr {[lindex $sel end 1] == 1 && $level == 0 && $fall - $toggle == $::bench::reset_after
        && $stop > [lindex $reset 3 0]}
}

# Five clk_a periods and two clk_b periods, 50 + 27.4 ns, rounded up to six
# clk_b periods of 13.7 ns
t::case pulse.schedule_slot_waits_for_settling {
    pulse_test::schedule
    set slot [bench::slot]
    expr {abs([bench::settle] - 77.4) < 1e-9 && abs($slot - 82.2) < 1e-9}
}
t::case pulse.schedule_toggles_one_slot_apart {
    set gaps {}
    set period [expr {2 * $::bench::half_b}]
    foreach segment [lrange [pulse_test::schedule] 0 1] {
        set sel [lindex $segment 0]
        foreach a [lrange $sel 1 end-1] b [lrange $sel 2 end] {
            lappend gaps [format %.4f [expr {[lindex $b 0] - [lindex $a 0] - $period / 16.0}]]
        }
    }
    expr {[llength $gaps] == 14 && [lsort -unique $gaps] eq [format %.4f [bench::slot]]}
}
t::case pulse.schedule_segment_settles_after_last_toggle {
    set ok 1
    foreach segment [lrange [pulse_test::schedule] 0 1] {
        lassign $segment sel reset stop
        if {$stop - [lindex $sel end 0] < [bench::settle]} {
            set ok 0
        }
    }
    set ok
}

# SHORTEST OVER SEGMENTS

t::case pulse.shortest_of_later_segment {
    pulse_test::schedule
    lassign [bench::shortest_of {{{0 5e-9 1 5e-9}} {{0 4e-9 0 4e-9}}}] width at level segment
    expr {$width == 4e-9 && $segment == 1 && $level == 0}
}
t::case pulse.shortest_of_earlier_segment {
    pulse_test::schedule
    lassign [bench::shortest_of {{{0 4e-9 0 4e-9}} {{0 5e-9 1 5e-9}}}] width at level segment
    expr {$width == 4e-9 && $segment == 0}
}
t::case pulse.shortest_of_runt_in_middle {
    pulse_test::schedule
    lassign [bench::shortest_of {{{0 5e-9 1 5e-9}} {{1e-9 1e-9 1 0}} {{0 6e-9 0 6e-9}}}] width at level segment
    expr {$width == 0 && $segment == 1}
}
t::fails pulse.shortest_of_empty_segment_fails "no pulse to measure" {
    pulse_test::schedule
    bench::shortest_of {{{0 5e-9 1 5e-9}} {}}
}
t::fails pulse.shortest_of_no_segment_fails "no segment" {
    pulse_test::schedule
    bench::shortest_of {}
}

# SEGMENTS SIDE BY SIDE

proc pulse_test::tiny_deck {name lines} {
    set dir [file join [t::rundir pulse_$name]]
    spice::write_init $dir
    set deck [file join $dir pulse.sp]
    spice::write $deck [list "* $name" {*}$lines]
    return $deck
}
set pulse_test::good {"V1 a 0 1" "R1 a 0 1k" ".tran 1n 2n" ".print tran v(a)"}
set pulse_test::bad {"V1 a 0 1" "X1 a 0 no_such_cell" ".tran 1n 2n" ".print tran v(a)"}

t::case pulse.run_all_times_each_segment {
    pulse_test::schedule
    set decks [list [pulse_test::tiny_deck good0 $pulse_test::good] [pulse_test::tiny_deck good1 $pulse_test::good]]
    set seconds [bench::run_all $decks]
    expr {[llength $seconds] == 2 && [string is double -strict [lindex $seconds 1]]}
}
t::fails pulse.run_all_fails_on_second_segment "*bad1*" {
    pulse_test::schedule
    bench::run_all [list [pulse_test::tiny_deck good2 $pulse_test::good] [pulse_test::tiny_deck bad1 $pulse_test::bad]]
}
t::fails pulse.run_all_fails_on_first_segment "*bad0*" {
    pulse_test::schedule
    bench::run_all [list [pulse_test::tiny_deck bad0 $pulse_test::bad] [pulse_test::tiny_deck good3 $pulse_test::good]]
}
t::fails pulse.run_all_fails_on_missing_deck "*absent*" {
    pulse_test::schedule
    bench::run_all [list [file join [t::rundir pulse_absent] absent.sp]]
}

# DELAY FROM A SOURCE CLOCK

# Level of a {time_ns level} corner list at a time, joined by straight lines
proc pulse_test::level_at {corners time} {
    set previous [lindex $corners 0]
    foreach corner [lrange $corners 1 end] {
        lassign $previous t0 v0
        lassign $corner t1 v1
        if {$time <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $corner
    }
    return [lindex $corners end 1]
}

# An input square wave with 0.2 ns edges from 10 ns, period 10 ns, and the
# output that follows it rise late and fall late, both sampled every 0.05 ns
proc pulse_test::delayed {rise_late fall_late} {
    variable vdd
    set input {{0 0}}
    set output {{0 0}}
    for {set start 10.0} {$start < 50} {set start [expr {$start + 10}]} {
        lappend input [list $start 0] [list [expr {$start + 0.2}] 1] [list [expr {$start + 5}] 1] [list [expr {$start + 5.2}] 0]
        set up [expr {$start + $rise_late}]
        set down [expr {$start + 5 + $fall_late}]
        lappend output [list $up 0] [list [expr {$up + 0.2}] 1] [list $down 1] [list [expr {$down + 0.2}] 0]
    }
    set times {}
    set a {}
    set out {}
    for {set k 0} {$k <= 1200} {incr k} {
        set time [expr {$k * 0.05}]
        lappend times [expr {$time * 1e-9}]
        lappend a [expr {[level_at $input $time] * $vdd}]
        lappend out [expr {[level_at $output $time] * $vdd}]
    }
    return [list $times $a $out]
}

proc pulse_test::delays_ns {rise_late fall_late from_ns to_ns} {
    variable vdd
    lassign [delayed $rise_late $fall_late] times a out
    return [lmap value [pulse::delays $times $a $out $vdd [expr {$from_ns * 1e-9}] [expr {$to_ns * 1e-9}]] {
        format %.3f [expr {$value * 1e9}]
    }]
}

t::case pulse.delays_rise_shorter {
    expr {[pulse_test::delays_ns 1.0 1.2 5 55] eq {1.000 1.200}}
}
t::case pulse.delays_fall_shorter {
    expr {[pulse_test::delays_ns 1.3 0.9 5 55] eq {1.300 0.900}}
}
t::case pulse.delays_window_cuts_last_edge {
    expr {[pulse_test::delays_ns 1.0 1.2 5 45.5] eq {1.000 1.200}}
}
t::fails pulse.delays_no_output_fall "no fall of the output follows an input fall*" {
    pulse_test::delays_ns 1.0 1.2 5 14
}
t::fails pulse.delays_output_not_started "no output crossing follows the input's rise at 10.100 ns before its next edge" {
    lassign [pulse_test::delayed 1.0 1.2] times a out
    set late {}
    foreach time $times value $out {
        lappend late [expr {$time < 30e-9 ? 0.0 : $value}]
    }
    pulse::delays $times $a $late 1.8 5e-9 55e-9
}
t::fails pulse.delays_garbled "garbled waveform point*" {
    lassign [pulse_test::delayed 1.0 1.2] times a out
    pulse::delays $times [lreplace $a 3 3 nan] $out 1.8 0 1
}
t::fails pulse.delays_short_output "garbled waveform*" {
    lassign [pulse_test::delayed 1.0 1.2] times a out
    pulse::delays $times $a [lrange $out 1 end] 1.8 0 1
}

# OpenSTA's paths (block/skew.tcl) are timed with the bench's load and
# source edges: 10 fF and 0.1 ns from 0 to 100%, which is 0.06 ns from 20
# to 80%
t::case pulse.skew_conditions_match_bench {
    set fh [open [file join $t::root block skew.tcl]]
    set text [read $fh]
    close $fh
    if {![regexp {\nset load (\S+)} $text -> load] || ![regexp {\nset transition (\S+)} $text -> transition]} {
        error "no load or transition in block/skew.tcl"
    }
    expr {abs($load * 1e-12 - $::bench::load) < 1e-18 && abs($transition - 0.6 * $::bench::edge) < 1e-9}
}
t::case pulse.delay_segment_on_a {
    lassign [bench::delay_segment] sel reset stop
    lassign $bench::delay_window from to
    expr {$sel eq {{0 0}} && [lindex $reset end 1] == 1 && [lindex $reset end 0] < $from && $to < $stop}
}
