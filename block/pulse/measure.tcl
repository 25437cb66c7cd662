namespace eval pulse {
    variable runt 0.1      ;# share of the swing from a rail that opens an excursion
}

# Pulses of a waveform between 50% crossings after time from, as
# {start end level width}. The stretch before the first crossing and the
# one after the last are not pulses. An excursion that leaves a rail by
# more than the runt share and goes back without reaching 50% is a pulse
# of zero width at the time it turned. An edge arms that only once it has
# reached its rail band.
proc pulse::pulses {times values vdd from} {
    variable runt
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "garbled waveform: [llength $times] times and [llength $values] values"
    }
    set half [expr {$vdd / 2.0}]
    set low_edge [expr {$runt * $vdd}]
    set high_edge [expr {(1.0 - $runt) * $vdd}]
    set pulses {}
    set level ""               ;# 0 or 1 once the first crossing is seen
    set last ""                ;# time of the last 50% crossing
    set away 0                 ;# an excursion from the rail is open
    set settled 0              ;# the level has reached its rail band since the crossing
    set peak_time ""
    set previous_time ""
    set previous ""
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]
                || [regexp -nocase {nan|inf} "$time $value"]} {
            error "garbled waveform point \"$time $value\""
        }
        if {$previous_time ne "" && $time <= $previous_time} {
            error "garbled waveform: time $time does not follow $previous_time"
        }
        if {$time < $from} {
            set previous_time $time
            set previous $value
            continue
        }
        if {$previous ne "" && ($previous >= $half) != ($value >= $half)} {
            set crossing [expr {$previous_time + ($half - $previous) * ($time - $previous_time) / ($value - $previous)}]
            if {$crossing >= $from} {
                if {$last ne ""} {
                    lappend pulses [list $last $crossing $level [expr {$crossing - $last}]]
                }
                set last $crossing
                set level [expr {$value >= $half}]
                set away 0
                set settled 0
            }
        } elseif {$level ne ""} {
            set outside [expr {$level ? $value < $high_edge : $value > $low_edge}]
            if {!$settled} {
                set settled [expr {!$outside}]
            } elseif {$outside && !$away} {
                set away 1
                set peak_time $time
                set peak $value
            } elseif {$outside} {
                if {$level ? $value < $peak : $value > $peak} {
                    set peak $value
                    set peak_time $time
                }
            } elseif {$away} {
                set away 0
                lappend pulses [list $peak_time $peak_time [expr {!$level}] 0.0]
            }
        }
        set previous_time $time
        set previous $value
    }
    return $pulses
}

# The shortest pulse as {width start level}; the first of equal widths
proc pulse::shortest {pulses} {
    if {[llength $pulses] == 0} {
        error "no pulse to measure"
    }
    set best ""
    foreach item $pulses {
        lassign $item start - level width
        if {$best eq "" || $width < [lindex $best 0]} {
            set best [list $width $start $level]
        }
    }
    return $best
}

# 50% crossings of a waveform between from and to, as {time rising}
proc pulse::crossings {times values vdd from to} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "garbled waveform: [llength $times] times and [llength $values] values"
    }
    set half [expr {$vdd / 2.0}]
    set crossings {}
    set previous_time ""
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]
                || [regexp -nocase {nan|inf} "$time $value"]} {
            error "garbled waveform point \"$time $value\""
        }
        if {$previous_time ne "" && ($previous >= $half) != ($value >= $half)} {
            set crossing [expr {$previous_time + ($half - $previous) * ($time - $previous_time) / ($value - $previous)}]
            if {$crossing >= $from && $crossing <= $to} {
                lappend crossings [list $crossing [expr {$value >= $half}]]
            }
        }
        set previous_time $time
        set previous $value
    }
    return $crossings
}

# Mean delay from each 50% crossing of an input to the next crossing of
# the same sense at a non-inverting output, within from and to, as
# {rise fall}. Each sense needs at least one delay, and each output
# crossing must come before the input's next crossing: an output that has
# not started, or lags by more than half a period, fails rather than
# giving a delay of a whole period.
proc pulse::delays {times input output vdd from to} {
    set inputs [crossings $times $input $vdd $from $to]
    set outputs [crossings $times $output $vdd $from $to]
    set sums {0 0.0 1 0.0}
    set counts {0 0 1 0}
    set index 0
    foreach edge $inputs {
        lassign $edge start rising
        set next [lindex $inputs [incr index] 0]
        foreach later $outputs {
            lassign $later time sense
            if {$time > $start && $sense == $rising} {
                if {$next ne "" && $time > $next} {
                    error [format "no output crossing follows the input's %s at %.3f ns before its next edge" \
                        [expr {$rising ? "rise" : "fall"}] [expr {$start * 1e9}]]
                }
                dict set sums $rising [expr {[dict get $sums $rising] + $time - $start}]
                dict incr counts $rising
                break
            }
        }
    }
    set result {}
    foreach sense {1 0} name {rise fall} {
        if {[dict get $counts $sense] == 0} {
            error "no $name of the output follows an input $name between $from and $to"
        }
        lappend result [expr {[dict get $sums $sense] / [dict get $counts $sense]}]
    }
    return $result
}
