# Usage: tclsh block/second_timing.tcl COMPARE_DIR SIGNOFF_DIR
# Sets OpenSTA's arrival at clk_out from clk_a in the ux block (the paths
# reports of `make compare`) beside the delay that the pulse bench measures
# on the extracted block at the same corner, for rise and fall. Each must
# agree within the tolerance, and a missing figure fails.

set here [file dirname [file normalize [info script]]]
source [file join $here compare.tcl]
source [file join $here pulse cost.tcl]

namespace eval second {
    variable tolerance 0.08        ;# tight enough that a swapped edge at tt fails
}

# {corner edge sta bench ratio} for both edges of one corner
proc second::rows {compare_dir signoff_dir corner} {
    lassign [compare::read_paths [file join $compare_dir paths_ux_$corner.txt]] - arrivals
    lassign [dict get $arrivals clk_a] sta_rise sta_fall
    set figures [cost::figures [file join $signoff_dir spec pulse $corner command.log]]
    set rows {}
    foreach edge {rise fall} sta [list $sta_rise $sta_fall] {
        if {![dict exists $figures a_${edge}_ns]} {
            error "the pulse bench at $corner printed no a_${edge}_ns"
        }
        set bench [dict get $figures a_${edge}_ns]
        if {$bench <= 0 || $sta <= 0} {
            error "a $edge delay at $corner is not positive: OpenSTA $sta ns, bench $bench ns"
        }
        lappend rows [list $corner $edge $sta $bench [expr {$bench / $sta}]]
    }
    return $rows
}

# Rows whose ratio lies past the tolerance, as text
proc second::misses {rows} {
    variable tolerance
    set misses {}
    foreach row $rows {
        lassign $row corner edge sta bench ratio
        if {abs($ratio - 1.0) > $tolerance} {
            lappend misses [format "clk_a %s at %s: OpenSTA %.3f ns, bench %.3f ns" $edge $corner $sta $bench]
        }
    }
    return $misses
}

# Names listed in a misses file (tests/misses), one a line before a tab
proc second::listed {path} {
    set names {}
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend names [lindex [split $line \t] 0]
    }
    return $names
}

# {name verdict text} of each row, named second_timing.CORNER.EDGE: ok,
# miss (listed and past the tolerance) or fail (past it unlisted, or listed
# and within it)
proc second::verdicts {rows listed} {
    variable tolerance
    set verdicts {}
    foreach row $rows {
        lassign $row corner edge sta bench ratio
        set name second_timing.$corner.$edge
        set past [expr {abs($ratio - 1.0) > $tolerance}]
        set text [format "clk_a to clk_out %s at %s: OpenSTA %.3f ns, pulse bench %.3f ns (%+.1f%%)" \
            $edge $corner $sta $bench [expr {100.0 * ($ratio - 1.0)}]]
        set listed_here [expr {$name in $listed}]
        if {$past && $listed_here} {
            set verdict miss
        } elseif {$past || $listed_here} {
            set verdict fail
        } else {
            set verdict ok
        }
        lappend verdicts [list $name $verdict $text]
    }
    return $verdicts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh block/second_timing.tcl COMPARE_DIR SIGNOFF_DIR"
        exit 2
    }
    if {[catch {
        set rows {}
        foreach corner $compare::corners {
            lappend rows {*}[second::rows {*}$argv $corner]
        }
        set verdicts [second::verdicts $rows [second::listed [file join [file dirname $here] tests misses]]]
    } err]} {
        puts stderr "second timing: $err"
        exit 1
    }
    set failed 0
    foreach item $verdicts {
        lassign $item name verdict text
        switch -- $verdict {
            ok { puts "== $text" }
            miss { puts "== MISS $text, listed in tests/misses" }
            fail {
                incr failed
                puts "== FAIL $text, against a tolerance of [expr {100 * $second::tolerance}]%, listed in tests/misses: [expr {$name in [second::listed [file join [file dirname $here] tests misses]] ? "yes" : "no"}]"
            }
        }
    }
    exit [expr {$failed > 0}]
}
