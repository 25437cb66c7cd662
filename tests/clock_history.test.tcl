source [file join $t::root char char.tcl]
source [file join $t::root char datasheet.tcl]

namespace eval history_test {
    variable cell ux_dfrtn_1
    variable corner ss_100C_1v60
    variable slew 0.01                 ;# ns, clock and data, index 0 of both axes
    variable load 0.5e-15
    variable dwells {0.5e-9 100e-9}    ;# active phase after the storing edge
    variable low -1.5e-9               ;# D this long after the clock: fails
    variable high 2.5e-9               ;# D this long before the clock: passes
    variable steps 12
    variable tolerance 0.05
    variable floor 2e-12
    variable lib [file join $t::root lib uxen__ss_100C_1v60.lib]
    variable dir [t::rundir clock_history]
}

# COMPARISON WITH THE LIBERTY

proc history_test::agrees {measured stated} {
    variable tolerance
    variable floor
    foreach value [list $measured $stated] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "not a number: \"$value\""
        }
    }
    set allowed [expr {max($tolerance * abs($measured), $floor)}]
    if {abs($stated - $measured) > $allowed} {
        error [format "Liberty states %.1f ps where the running clock needs %.1f ps" \
            [expr {$stated * 1e12}] [expr {$measured * 1e12}]]
    }
    return 1
}

# The larger passing end over the histories
proc history_test::worst {results} {
    if {[llength $results] == 0} {
        error "no bisection result"
    }
    return [tcl::mathfunc::max {*}[lmap result $results {lindex $result 1}]]
}

# Setup of D rise in seconds at index 0, as the Liberty states it
proc history_test::stated {lib} {
    variable cell
    variable slew
    set value [datasheet::kit_constraint_value $lib $cell D CLK_N setup_falling rise_constraint \
        [list $slew $slew]]
    if {$value eq "-"} {
        error "$lib has no setup of D rise at $slew ns"
    }
    return [expr {$value * 1e-9}]
}

# RUNNING-CLOCK DECK
# One copy for each history, in a deck written here rather than by the
# characteriser: the clear is released, CLK_N falls and stores 0, stays low
# for the dwell and rises again, and then D rises gap before the CLK_N fall
# under test. Nothing starts from a DC point but the cleared flop at 0 s.

proc history_test::pwl {points} {
    return "PWL([join [lmap value $points {format %.6e $value}]])"
}

proc history_test::deck {folder} {
    variable cell
    variable corner
    variable slew
    variable load
    variable dwells
    variable low
    variable high
    variable steps
    global root
    set setup [project::corner $root $corner]
    set vdd [dict get $setup vdd]
    set netlist [file join $root build extracted $cell.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist"
    }
    set ports [spice::ports $netlist $cell]
    if {$ports ne {CLK_N D RESET_B VGND VNB VPB VPWR Q}} {
        error "$cell has ports {$ports}, not those of the deck"
    }
    set ramp [expr {$slew * 1e-9 / 0.6}]
    set half [expr {$ramp / 2}]
    set lines [spice::header "$cell setup after a running clock" \
        [kit::model_section [project::model_lib] [dict get $setup process]] $netlist [dict get $setup temp]]
    set verdicts {}
    set movers {}
    set copy 0
    foreach dwell $dwells {
        set park [expr {0.5e-9 + $dwell}]
        set test [expr {$park + 1.5e-9 + $high}]
        lappend lines "Vdd$copy vdd$copy 0 $vdd" \
            "Vr$copy r$copy 0 [pwl [list 0 0 [expr {0.2e-9 - $half}] 0 [expr {0.2e-9 + $half}] $vdd]]" \
            "Vc$copy c$copy 0 [pwl [list 0 $vdd [expr {0.5e-9 - $half}] $vdd [expr {0.5e-9 + $half}] 0 \
                [expr {$park - $half}] 0 [expr {$park + $half}] $vdd [expr {$test - $half}] $vdd \
                [expr {$test + $half}] 0]]" \
            "Vd$copy d$copy 0 [pwl [list 0 0 [expr {$test - $high - $half}] 0 [expr {$test - $high + $half}] $vdd]]" \
            "X$copy c$copy d$copy r$copy 0 0 vdd$copy vdd$copy q$copy $cell" \
            "C$copy q$copy 0 $load"
        set stop [expr {$test - $low + 2e-9}]
        lappend verdicts [list "let ok$copy = 0" "let late$copy = 0" \
            [format "meas tran end%d FIND v(q%d) AT=%.6e" $copy $copy $stop] \
            [format "if end%d > %.6g" $copy [expr {0.9 * $vdd}]] \
            [format "meas tran cross%d WHEN v(q%d)=%.6g CROSS=LAST" $copy $copy [expr {0.5 * $vdd}]] \
            [format "let late%d = cross%d - %.6e" $copy $copy $test] "let ok$copy = 1" "end"]
        lappend movers [list [format "let from%d = %.6e - \$gap%d - %.6e" $copy $test $copy $half] \
            [format "let to%d = from%d + %.6e" $copy $copy $ramp] \
            "alter @vd$copy\[pwl\] = \[ 0 0 \$&from$copy 0 \$&to$copy $vdd \]"]
        incr copy
    }
    lappend lines ".option trtol=1 reltol=1e-5" [format ".tran 1e-11 %.6e 0 1e-10" [expr {$stop + 1e-11}]]
    set count [llength $dwells]
    set his [lrepeat $count $high]
    set los [lrepeat $count $low]
    set control [sequential::control $his $his $los $steps \
        [list apply {{verdicts copy} {lindex $verdicts $copy}} $verdicts] \
        [list apply {{movers copy} {lindex $movers $copy}} $movers]]
    file mkdir $folder
    spice::write_init $folder
    spice::write [file join $folder deck.sp] [concat $lines [list ".control"] $control [list "quit" ".endc"]]
    set log [spice::run [file join $folder deck.sp]]
    return [sequential::read_bisection $log $count $steps $los $his]
}

namespace eval history_test {
    variable measured ""
    variable failure ""
    if {[catch {deck [file join $dir running]} results]} {
        set failure $results
    } else {
        set measured [worst $results]
        foreach dwell $dwells result $results {
            puts [format "      %s setup of D rise at %s, index 0, clock active for %g ns before: %.1f ps" \
                $cell $corner [expr {$dwell * 1e9}] [expr {[lindex $result 1] * 1e12}]]
        }
    }
}

proc history_test::measured {} {
    variable measured
    variable failure
    if {$failure ne ""} {
        error $failure
    }
    return $measured
}

t::case clock_history.ux_dfrtn_1.setup_rise {
    history_test::agrees [history_test::measured] [history_test::stated $history_test::lib]
}

# CHECKS OF THE COMPARISON

t::case agrees_within_two_ps {history_test::agrees 10e-12 11.9e-12}
t::fails disagrees_past_two_ps {Liberty states 12.1 ps where*} {history_test::agrees 10e-12 12.1e-12}
t::case agrees_within_five_percent {history_test::agrees 100e-12 95.1e-12}
t::fails disagrees_past_five_percent {Liberty states 94.9 ps where*} {history_test::agrees 100e-12 94.9e-12}
t::fails disagrees_above {Liberty states 106.0 ps where*} {history_test::agrees 100e-12 106e-12}
t::fails garbled_value {not a number: "nan"} {history_test::agrees 100e-12 nan}
t::case worst_first {expr {[history_test::worst {{0 3e-11 0} {0 2e-11 0}}] == 3e-11}}
t::case worst_second {expr {[history_test::worst {{0 2e-11 0} {0 3e-11 0}}] == 3e-11}}
t::fails worst_of_nothing {no bisection result} {history_test::worst {}}
t::fails liberty_missing {cannot read *} {history_test::stated [file join $history_test::dir absent.lib]}
t::fails liberty_without_flop {no cell ux_dfrtn_1 in *} {
    set path [file join $history_test::dir empty.lib]
    set fh [open $path w]
    puts $fh "library (\"empty\") \{\n\}"
    close $fh
    history_test::stated $path
}
t::fails liberty_garbled {garbled value "0.0oo756"} {
    set text [kit::slurp $history_test::lib]
    set at [string first {timing_type : "setup_falling";} [string range $text [string first {cell ("ux_dfrtn_1")} $text] end]]
    if {$at < 0} {
        error "no setup_falling group of ux_dfrtn_1 in $history_test::lib"
    }
    set at [expr {$at + [string first {cell ("ux_dfrtn_1")} $text]}]
    set values [string first {values("} $text $at]
    set path [file join $history_test::dir garbled.lib]
    set fh [open $path w]
    puts -nonewline $fh [string replace $text [expr {$values + 8}] [expr {$values + 15}] 0.0oo756]
    close $fh
    history_test::stated $path
}
