namespace eval measure {
    variable quiet 1e-9    ;# s over which a settled supply current is averaged
}

# WAVEFORM TABLE

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames:
# one header line of vector names, then rows of numbers. Returns a dict of
# name -> list of values, with "time" for the scale.
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "no simulation output $path"
    }
    set fh [open $path]
    set header [gets $fh]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $fh
        error "garbled header in $path: [string range $header 0 80]"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set row 1
    while {[gets $fh line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} continue
        if {[llength $values] != $count} {
            close $fh
            error "garbled row $row in $path: [llength $values] values, expected $count"
        }
        for {set i 0} {$i < $count} {incr i} {
            set value [lindex $values $i]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                close $fh
                error "garbled value \"$value\" in row $row of $path"
            }
            lset columns $i end+1 $value
        }
    }
    close $fh
    if {[llength [lindex $columns 0]] < 2} {
        error "no data rows in $path"
    }
    set table {}
    foreach name $names column $columns {
        dict set table [string tolower $name] $column
    }
    return $table
}

proc measure::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "no vector $name in the simulation output"
    }
    return [dict get $table $key]
}

# CROSSINGS

# First time after start at which the waveform crosses level in the given
# direction (rise or fall), by linear interpolation between points.
proc measure::cross {times values level direction {start -1e99}} {
    set previous_time ""
    set previous ""
    foreach time $times value $values {
        if {$previous ne "" && $time > $start} {
            if {$direction eq "rise"} {
                set hit [expr {$previous < $level && $value >= $level}]
            } elseif {$direction eq "fall"} {
                set hit [expr {$previous > $level && $value <= $level}]
            } else {
                error "unknown direction $direction"
            }
            if {$hit} {
                set at [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
                if {$at >= $start} {
                    return $at
                }
            }
        }
        set previous_time $time
        set previous $value
    }
    error "no $direction crossing of $level after $start"
}

# Delay from the input's 50% to the output's 50%, and the output's slew
# between the lower and upper thresholds, after start.
proc measure::edge {times input output vdd in_direction out_direction start {lower 0.2} {upper 0.8}} {
    set in_at [cross $times $input [expr {0.5 * $vdd}] $in_direction $start]
    set out_at [cross $times $output [expr {0.5 * $vdd}] $out_direction $in_at]
    if {$out_direction eq "rise"} {
        set first [cross $times $output [expr {$lower * $vdd}] rise $start]
        set last [cross $times $output [expr {$upper * $vdd}] rise $first]
    } else {
        set first [cross $times $output [expr {$upper * $vdd}] fall $start]
        set last [cross $times $output [expr {$lower * $vdd}] fall $first]
    }
    return [list [expr {$out_at - $in_at}] [expr {$last - $first}]]
}

# INTEGRALS

# Trapezoidal integral of values over [from, to], with the ends interpolated
proc measure::integral {times values from to} {
    if {$to <= $from} {
        error "empty window $from .. $to"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from < $first || $to > $last} {
        error "window $from .. $to outside the simulation $first .. $last"
    }
    set total 0.0
    set previous_time ""
    set previous ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set t0 [expr {max($previous_time, $from)}]
            set t1 [expr {min($time, $to)}]
            set slope [expr {($value - $previous) / ($time - $previous_time)}]
            set v0 [expr {$previous + $slope * ($t0 - $previous_time)}]
            set v1 [expr {$previous + $slope * ($t1 - $previous_time)}]
            set total [expr {$total + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        }
        set previous_time $time
        set previous $value
    }
    return $total
}

# Value at time t, interpolated
proc measure::at {times values t} {
    set previous_time ""
    set previous ""
    foreach time $times value $values {
        if {$time >= $t} {
            if {$previous_time eq ""} {
                return $value
            }
            return [expr {$previous + ($value - $previous) * ($t - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    error "time $t is past the end of the simulation"
}

# Energy drawn from a supply over a window, less its leakage. ngspice gives
# the current into the source's positive node, so a supply that delivers
# power has a negative current. Leakage is the mean current over the last
# stretch of the window, where the cell has settled.
proc measure::supply_energy {times current vdd from to} {
    set charge [expr {-[integral $times $current $from $to]}]
    set stretch [expr {min($measure::quiet, ($to - $from) / 2.0)}]
    set leak [expr {-[mean $times $current [expr {$to - $stretch}] $to] * ($to - $from)}]
    return [expr {$vdd * ($charge - $leak)}]
}

# Mean over [from, to]. A settled supply current still rings from sample
# to sample under the trapezoidal method, by microamps at the 20 ps step
# limit, so one sample of it is no measure of leakage; the trapezoidal
# mean cancels the ringing.
proc measure::mean {times values from to} {
    return [expr {[integral $times $values $from $to] / ($to - $from)}]
}

# Internal energy of one output edge. The load's C V^2 is taken off only on
# the edge where the supply charges it, so rise plus fall is what the cell
# itself dissipates over a cycle.
proc measure::internal_energy {supply_energy load vdd charges_load} {
    if {$charges_load} {
        return [expr {$supply_energy - $load * $vdd * $vdd}]
    }
    return $supply_energy
}

# WORST

# Index of the greatest value; ties keep the first
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick the worst of"
    }
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} {
            set best $i
        }
    }
    return $best
}
