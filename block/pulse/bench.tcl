# Usage: tclsh block/pulse/bench.tcl, as signoff's command bench on ux_clkctrl,
# with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.
# The bench's schedule is cut into three segments that each start from
# reset and run as separate ngspice processes side by side, one thread each:
# toggles 0 to 7, toggles 8 to 15, and the flip-backs with the reset in
# mid-switch. A fourth run beside them, with smaller time steps, measures
# the clk_a to clk_out delays. `tclsh block/pulse/bench.tcl run DECK` runs
# one of them.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
foreach part {measure spice} {
    source [file join $root char $part.tcl]
}
source [file join $here measure.tcl]

namespace eval bench {
    variable script [file normalize [info script]]
    variable half_a 5.0            ;# ns
    variable half_b 6.85
    variable edge 0.1              ;# ns, 0 to 100% of each source edge
    variable first_b 4.0           ;# ns, first rise of clk_b
    variable reset_end 150.0       ;# ns
    variable start 250.6           ;# ns, a clk_b rise, 47 ns after clk_out starts on A
    variable per_segment 8         ;# toggles in each of the first two segments
    variable flip_slot 137.0       ;# ns
    variable flip_after {10.0 20.0 30.0 45.0}   ;# ns from a toggle to its flip-back
    variable reset_after 30.0      ;# ns from a toggle to the reset in mid-switch
    variable reset_hold 150.0
    variable tail 150.0
    variable load 10e-15           ;# F on clk_out
    # The delay run: released from reset at delay_release, with clk_out on
    # clk_a 54 to 83 ns later in the runs so far, and the delays taken over
    # delay_window, which holds four rises and four falls of clk_a. It runs
    # with the characteriser's trtol of 1, because the pulse segments'
    # settings let the step grow to about 0.1 ns through an edge
    # (doc/block.md).
    variable delay_release 10.0    ;# ns
    variable delay_window {100.0 140.0}   ;# ns
    variable delay_stop 141.0      ;# ns
    variable delay_options "trtol=1"
}

# The longest a switch takes to settle, in ns. Either way sel takes two clk_a
# falls to be synchronised and one more to move the held select; the side
# left drops its two stages on two falls of its clock, and the side taken
# raises its two on two of its own. Taken both ways, that is five clk_a
# periods and two clk_b periods.
proc bench::settle {} {
    variable half_a
    variable half_b
    return [expr {5 * 2 * $half_a + 2 * 2 * $half_b}]
}

# One toggle's slot: the settling time rounded up to whole clk_b periods, so
# that each toggle waits only until the switch has settled and the phase
# offsets stay a sixteenth of clk_b apart
proc bench::slot {} {
    variable half_b
    set period [expr {2 * $half_b}]
    return [expr {ceil([settle] / $period) * $period}]
}

# The segments, each as {sel reset stop}: sel and rst_n as PWL points
# {time level}, times in ns, and the stop time. Toggle k of the 16 lies a
# sixteenth of clk_b later in its slot than toggle k - 1, whichever segment
# holds it, and each segment starts with sel low, on A.
proc bench::schedule {} {
    variable half_b
    variable start
    variable per_segment
    variable flip_slot
    variable flip_after
    variable reset_after
    variable reset_hold
    variable tail
    variable reset_end
    set period [expr {2 * $half_b}]
    set slot [slot]
    set released [list {0 0} [list $reset_end 1]]
    set segments {}

    # 16 toggles, alternating, per_segment to a segment; each segment ends a
    # slot and a clk_b period after its last toggle's slot begins
    for {set first 0} {$first < 16} {incr first $per_segment} {
        set sel {{0 0}}
        set level 0
        for {set i 0} {$i < $per_segment} {incr i} {
            set k [expr {$first + $i}]
            set level [expr {!$level}]
            lappend sel [list [expr {$start + $i * $slot + $k * $period / 16.0}] $level]
        }
        lappend segments [list $sel $released [expr {$start + $per_segment * $slot + $period}]]
    }

    # Flip-backs before the switch completes
    set sel {{0 0}}
    set time $start
    foreach after $flip_after {
        lappend sel [list $time 1] [list [expr {$time + $after}] 0]
        set time [expr {$time + $flip_slot}]
    }

    # Reset in mid-switch
    lappend sel [list $time 1]
    set reset $released
    set fall [expr {$time + $reset_after}]
    lappend reset [list $fall 0] [list [expr {$fall + $reset_hold}] 1]
    lappend segments [list $sel $reset [expr {$fall + $reset_hold + $tail}]]
    return $segments
}

# PWL source text from {time level} points, with the source edge time
proc bench::pwl {name node points vdd} {
    variable edge
    set words {}
    set previous 0
    foreach point $points {
        lassign $point time level
        if {$time == 0} {
            lappend words [format "0 %g" [expr {$level * $vdd}]]
        } else {
            lappend words [format "%.4fn %g" $time [expr {$previous * $vdd}]]
            lappend words [format "%.4fn %g" [expr {$time + $edge}] [expr {$level * $vdd}]]
        }
        set previous $level
    }
    return "V$name $node 0 PWL([join $words])"
}

# The deck asks for the KLU solver, which this ngspice has but does not take
# by default (it reports SPARSE 1.3 otherwise). On the first 500 ns at tt the
# two solvers gave the same pulses within 0.12 ps and KLU took two thirds of
# the time (doc/block.md). The step stays at most 0.2 ns: a larger one moved
# pulse widths by up to 76 ps.
proc bench::deck {path vdd segment {options ""}} {
    variable half_a
    variable half_b
    variable edge
    variable first_b
    variable load
    lassign $segment sel reset stop
    set lines [list "* pulse bench of ux_clkctrl" \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        "Vdd vdd 0 $vdd" \
        [format "Vclk_a clk_a 0 PULSE(0 %g 2.5n %gn %gn %gn %gn)" $vdd $edge $edge [expr {$half_a - $edge}] [expr {2 * $half_a}]] \
        [format "Vclk_b clk_b 0 PULSE(0 %g %gn %gn %gn %gn %gn)" $vdd $first_b $edge $edge [expr {$half_b - $edge}] [expr {2 * $half_b}]] \
        "Vdiv0 div0 0 0" "Vdiv1 div1 0 0" \
        [pwl sel sel $sel $vdd] [pwl rst rst_n $reset $vdd] \
        "Xdut clk_a clk_b clk_out div0 div1 rst_n sel 0 vdd ux_clkctrl" \
        [format "Cload clk_out 0 %g" $load] \
        ".save v(clk_out) v(clk_a)" [string trim ".options klu $options"] \
        [format ".tran 0.2n %gn" $stop] \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" "run" \
        "wrdata wave.txt v(clk_out) v(clk_a)" "quit" ".endc"]
    spice::write $path $lines
    return $stop
}

# The delay run's segment: on A throughout, released from reset early
proc bench::delay_segment {} {
    variable delay_release
    variable delay_stop
    return [list {{0 0}} [list {0 0} [list $delay_release 1]] $delay_stop]
}

# The shortest pulse of all segments as {width at level segment}, the
# segment counted from 0; the earlier segment wins a tie
proc bench::shortest_of {each} {
    set shortest ""
    set n 0
    foreach pulses $each {
        lassign [pulse::shortest $pulses] width at level
        if {$shortest eq "" || $width < [lindex $shortest 0]} {
            set shortest [list $width $at $level $n]
        }
        incr n
    }
    if {$shortest eq ""} {
        error "no segment"
    }
    return $shortest
}

# Runs the decks side by side, each as `tclsh bench.tcl run DECK`, and
# returns each one's ngspice seconds; any failure fails the whole
proc bench::run_all {decks} {
    variable script
    set pipes {}
    foreach deck $decks {
        lappend pipes [open |[list [info nameofexecutable] $script run $deck 2>@1] r]
    }
    set seconds {}
    set failures {}
    foreach pipe $pipes deck $decks {
        set text [read $pipe]
        if {[catch {close $pipe} err]} {
            lappend failures "$deck: [string trim $text]"
        } elseif {![regexp {seconds = ([0-9.]+)} $text -> time]} {
            lappend failures "$deck: no time in \"[string trim $text]\""
        } else {
            lappend seconds $time
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $seconds
}

proc bench::main {} {
    variable half_a
    variable half_b
    variable reset_end
    variable delay_window
    variable delay_options
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    set decks {}
    set stops {}
    set n 0
    foreach segment [schedule] {
        set dir [file join $::env(SIGNOFF_DIR) segment$n]
        file mkdir $dir
        spice::write_init $dir
        set deck [file join $dir pulse.sp]
        lappend stops [deck $deck $vdd $segment]
        lappend decks $deck
        incr n
    }
    set dir [file join $::env(SIGNOFF_DIR) delays]
    file mkdir $dir
    spice::write_init $dir
    set delay_deck [file join $dir delays.sp]
    deck $delay_deck $vdd [delay_segment] $delay_options
    set started [clock milliseconds]
    set seconds [run_all [concat $decks [list $delay_deck]]]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set delay_seconds [lindex $seconds end]
    set seconds [lrange $seconds 0 end-1]

    # In each segment the first full clock after reset starts at its first
    # rise past the release
    set each {}
    foreach deck $decks {
        set table [measure::read_table [file join [file dirname $deck] wave.txt]]
        set times [measure::column $table time]
        set values [measure::column $table v(clk_out)]
        lappend each [pulse::pulses $times $values $vdd [expr {$reset_end * 1e-9}]]
    }
    set table [measure::read_table [file join $dir wave.txt]]
    lassign $delay_window from to
    set a_delays [pulse::delays [measure::column $table time] [measure::column $table v(clk_a)] \
        [measure::column $table v(clk_out)] $vdd [expr {$from * 1e-9}] [expr {$to * 1e-9}]]
    set pulses [concat {*}$each]
    set shortest [shortest_of $each]
    lassign $shortest width at level segment
    set limit [expr {min($half_a, $half_b) * 1e-9}]
    set simulated [tcl::mathop::+ {*}$stops]
    puts [format "pulses = %d" [llength $pulses]]
    puts [format "shortest_ns = %.4f" [expr {$width * 1e9}]]
    puts [format "shortest_at_ns = %.3f" [expr {$at * 1e9}]]
    puts [format "shortest_segment = %d" $segment]
    puts [format "min_ratio = %.4f" [expr {$width / $limit}]]
    puts [format "a_rise_ns = %.4f" [expr {[lindex $a_delays 0] * 1e9}]]
    puts [format "a_fall_ns = %.4f" [expr {[lindex $a_delays 1] * 1e9}]]
    puts [format "simulated_ns = %.1f" $simulated]
    puts [format "seconds_per_ns = %.3f" [expr {[tcl::mathop::+ {*}$seconds] / $simulated}]]
    puts [format "delay_seconds = %.1f" $delay_seconds]
    puts [format "wall_s = %.0f" $wall]
}

# One segment's run, as a child of bench::run_all
proc bench::run_one {deck} {
    set started [clock milliseconds]
    spice::run $deck
    puts [format "seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "run" && [llength $argv] == 2} {
        set command [list bench::run_one [lindex $argv 1]]
    } elseif {[llength $argv] == 0} {
        set command bench::main
    } else {
        puts stderr "usage: tclsh block/pulse/bench.tcl \[run DECK\]"
        exit 2
    }
    if {[catch $command err]} {
        puts stderr "pulse: $err"
        exit 1
    }
}
