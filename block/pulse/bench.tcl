# Usage: tclsh block/pulse/bench.tcl, as signoff's command bench on ux_clkctrl,
# with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
foreach part {measure spice} {
    source [file join $root char $part.tcl]
}
source [file join $here measure.tcl]

namespace eval bench {
    variable half_a 5.0            ;# ns
    variable half_b 6.85
    variable edge 0.1              ;# ns, 0 to 100% of each source edge
    variable first_b 4.0           ;# ns, first rise of clk_b
    variable reset_end 150.0       ;# ns
    variable start 305.4           ;# ns, a clk_b rise, after A has started
    variable slot 109.6            ;# ns, eight clk_b periods for one switch
    variable flip_slot 137.0       ;# ns
    variable flip_after {10.0 20.0 30.0 45.0}   ;# ns from a toggle to its flip-back
    variable reset_after 30.0      ;# ns from a toggle to the reset in mid-switch
    variable reset_hold 150.0
    variable tail 150.0
    variable load 10e-15           ;# F on clk_out
}

# sel and rst_n as PWL points {time level}, times in ns, and the stop time
proc bench::schedule {} {
    variable half_b
    variable start
    variable slot
    variable flip_slot
    variable flip_after
    variable reset_after
    variable reset_hold
    variable tail
    variable reset_end
    set period [expr {2 * $half_b}]
    set sel {{0 0}}
    set level 0

    # 16 toggles, a sixteenth of clk_b later in each slot
    for {set k 0} {$k < 16} {incr k} {
        set level [expr {!$level}]
        lappend sel [list [expr {$start + $k * $slot + $k * $period / 16.0}] $level]
    }
    set time [expr {$start + 16 * $slot}]

    # Flip-backs before the switch completes
    foreach after $flip_after {
        lappend sel [list $time 1] [list [expr {$time + $after}] 0]
        set time [expr {$time + $flip_slot}]
    }

    # Reset in mid-switch
    lappend sel [list $time 1]
    set reset [list {0 0} [list $reset_end 1]]
    set fall [expr {$time + $reset_after}]
    lappend reset [list $fall 0] [list [expr {$fall + $reset_hold}] 1]
    set stop [expr {$fall + $reset_hold + $tail}]
    return [list $sel $reset $stop]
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

proc bench::deck {path vdd} {
    variable half_a
    variable half_b
    variable edge
    variable first_b
    variable load
    lassign [schedule] sel reset stop
    set lines [list "* pulse bench of ux_clkctrl" \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        "Vdd vdd 0 $vdd" \
        [format "Vclk_a clk_a 0 PULSE(0 %g 2.5n %gn %gn %gn %gn)" $vdd $edge $edge [expr {$half_a - $edge}] [expr {2 * $half_a}]] \
        [format "Vclk_b clk_b 0 PULSE(0 %g %gn %gn %gn %gn %gn)" $vdd $first_b $edge $edge [expr {$half_b - $edge}] [expr {2 * $half_b}]] \
        "Vdiv0 div0 0 0" "Vdiv1 div1 0 0" \
        [pwl sel sel $sel $vdd] [pwl rst rst_n $reset $vdd] \
        "Xdut clk_a clk_b clk_out div0 div1 rst_n sel 0 vdd ux_clkctrl" \
        [format "Cload clk_out 0 %g" $load] \
        ".save v(clk_out)" \
        [format ".tran 0.2n %gn" $stop] \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" "run" \
        "wrdata wave.txt v(clk_out)" "quit" ".endc"]
    spice::write $path $lines
    return $stop
}

proc bench::main {} {
    variable half_a
    variable half_b
    variable reset_end
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    set deck [file join $::env(SIGNOFF_DIR) pulse.sp]
    set stop [deck $deck $vdd]
    set started [clock milliseconds]
    spice::run $deck
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set table [measure::read_table [file join $::env(SIGNOFF_DIR) wave.txt]]
    set times [measure::column $table time]
    set values [measure::column $table v(clk_out)]

    # The first full clock after reset starts at its first rise past the release
    set pulses [pulse::pulses $times $values $vdd [expr {$reset_end * 1e-9}]]
    lassign [pulse::shortest $pulses] width at level
    set limit [expr {min($half_a, $half_b) * 1e-9}]
    puts [format "pulses = %d" [llength $pulses]]
    puts [format "shortest_ns = %.4f" [expr {$width * 1e9}]]
    puts [format "shortest_at_ns = %.3f" [expr {$at * 1e9}]]
    puts [format "min_ratio = %.4f" [expr {$width / $limit}]]
    puts [format "seconds_per_ns = %.3f" [expr {$seconds / $stop}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} err]} {
        puts stderr "pulse: $err"
        exit 1
    }
}
