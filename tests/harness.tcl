# Shared by every unit test file: cases, expected failures, Magic runs.

namespace eval t {
    variable passed 0
    variable failed 0
    variable missed 0
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable misses {}
    variable current ""
}

# Listed misses: cases known to fail, one name a line, with the reason after a tab.
proc t::load_misses {} {
    variable root
    variable misses
    set path [file join $root tests misses]
    if {![file exists $path]} return
    set fh [open $path]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex [split $line \t] 0]
    }
    close $fh
}

proc t::report {name ok detail} {
    variable passed
    variable failed
    variable missed
    variable misses
    set listed [expr {$name in $misses}]
    if {$ok && !$listed} {
        incr passed
        puts "ok    $name"
    } elseif {$ok && $listed} {
        incr failed
        puts "FAIL  $name: listed in tests/misses but passes now"
    } elseif {$listed} {
        incr missed
        puts "MISS  $name: $detail"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# The body must return true.
proc t::case {name body} {
    if {[catch {uplevel 1 $body} result opts]} {
        report $name 0 "error: $result"
    } elseif {![string is boolean -strict $result] || !$result} {
        report $name 0 "returned $result"
    } else {
        report $name 1 ""
    }
}

# The body must raise an error whose message matches the glob pattern.
proc t::fails {name pattern body} {
    if {[catch {uplevel 1 $body} result]} {
        if {[string match $pattern $result]} {
            report $name 1 ""
        } else {
            report $name 0 "failed with '$result', expected '$pattern'"
        }
    } else {
        report $name 0 "did not fail (returned '$result')"
    }
}

proc t::near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

proc t::rundir {name} {
    variable root
    set dir [file join $root build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Batch Magic with the kit's rc file; the script's last line must print MAGIC-DONE.
proc t::magic {dir script} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set path [file join $dir run.tcl]
    set fh [open $path w]
    puts $fh $script
    puts $fh "puts MAGIC-DONE"
    puts $fh "quit -noprompt"
    close $fh
    set log [file join $dir magic.out]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $path < /dev/null > $log 2>@1} err]
    set fh [open $log]
    set out [read $fh]
    close $fh
    if {[string first MAGIC-DONE $out] < 0} {
        error "magic did not finish in $dir: [string range $out end-800 end]"
    }
    return $out
}

proc t::summary {} {
    variable passed
    variable failed
    variable missed
    if {$missed > 0} {
        puts "$missed listed misses (tests/misses)"
    }
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

t::load_misses
