# Usage: tclsh block/pulse/cost.tcl OUT
# Prints the pulse bench's cost at each corner and each fault's time from
# the folder of a signoff run (build/signoff/uxen), for CI's log and the
# README's CI budget. A missing or unreadable part fails.

package require json

namespace eval cost {}

# The "name = number" lines that a command bench printed, as a dict
proc cost::figures {path} {
    if {![file exists $path]} {
        error "no bench output $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# One line for each corner of the pulse bench
proc cost::bench_lines {out} {
    set dirs [lsort [glob -nocomplain -type d -directory [file join $out spec pulse] *]]
    if {[llength $dirs] == 0} {
        error "no pulse bench run under $out/spec/pulse"
    }
    set lines {}
    foreach dir $dirs {
        set figures [figures [file join $dir command.log]]
        foreach name {min_ratio simulated_ns seconds_per_ns wall_s} {
            if {![dict exists $figures $name]} {
                error "the pulse bench at [file tail $dir] printed no $name"
            }
        }
        lappend lines [format "pulse bench %s: min_ratio %.4f, %.3f s per simulated ns over %.1f ns, %.0f s wall" \
            [file tail $dir] [dict get $figures min_ratio] [dict get $figures seconds_per_ns] \
            [dict get $figures simulated_ns] [dict get $figures wall_s]]
    }
    return $lines
}

# Seconds of every check that a fault's own run made
proc cost::fault_seconds {report} {
    if {![file exists $report]} {
        error "no fault report $report"
    }
    set fh [open $report]
    set text [read $fh]
    close $fh
    if {[catch {json::json2dict $text} data]} {
        error "garbled fault report $report"
    }
    if {![dict exists $data checks]} {
        error "fault report $report has no checks"
    }
    set total 0.0
    set counted 0
    dict for {name check} [dict get $data checks] {
        if {[dict exists $check seconds]} {
            set seconds [dict get $check seconds]
            if {![string is double -strict $seconds]} {
                error "fault report $report gives $name \"$seconds\" seconds"
            }
            set total [expr {$total + $seconds}]
            incr counted
        }
    }
    if {!$counted} {
        error "fault report $report times no check"
    }
    return $total
}

# One line for each fault
proc cost::fault_lines {out} {
    set dirs [lsort [glob -nocomplain -type d -directory [file join $out faults] *]]
    if {[llength $dirs] == 0} {
        error "no fault run under $out/faults"
    }
    set lines {}
    foreach dir $dirs {
        set seconds [fault_seconds [file join $dir run report.json]]
        lappend lines [format "fault %s: %.0f s" [file tail $dir] $seconds]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh block/pulse/cost.tcl OUT"
        exit 2
    }
    if {[catch {
        set lines [concat [cost::bench_lines [lindex $argv 0]] [cost::fault_lines [lindex $argv 0]]]
    } err]} {
        puts stderr "cost: $err"
        exit 1
    }
    foreach line $lines {
        puts "== $line"
    }
}
