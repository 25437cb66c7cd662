# Usage: tclsh block/second_timing.tcl COMPARE_DIR SIGNOFF_DIR
# Sets OpenSTA's arrivals at clk_out in the ux block (the paths reports of
# `make compare`) beside two other calculations, each of which must agree
# within the tolerance:
#   - the ngspice runs of block/path_sim.tcl on the same paths with the same
#     SPEF (path_sim_ux_CORNER.txt of `make compare`), all four paths, named
#     second_timing.path.CORNER.SOURCE.EDGE;
#   - the clk_a delays that the pulse bench measures on signoff's Magic
#     extraction of the whole block, named second_timing.CORNER.EDGE.
# A missing figure fails; a row past the tolerance fails unless it is listed
# in tests/misses, and a listed row within it fails too.

set here [file dirname [file normalize [info script]]]
source [file join $here compare.tcl]
source [file join $here pulse cost.tcl]

namespace eval second {
    variable tolerance 0.08        ;# tight enough that a swapped edge at tt fails
}

# Rows as {name text sta other}: OpenSTA's clk_a arrivals beside the pulse
# bench's delays at one corner
proc second::bench_rows {compare_dir signoff_dir corner} {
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
        lappend rows [list second_timing.$corner.$edge \
            [format "clk_a to clk_out %s at %s: OpenSTA %.3f ns, pulse bench %.3f ns" $edge $corner $sta $bench] \
            $sta $bench]
    }
    return $rows
}

# Rows of the path simulations at one corner; each must repeat the paths
# report's arrival
proc second::path_rows {compare_dir corner} {
    lassign [compare::read_paths [file join $compare_dir paths_ux_$corner.txt]] - arrivals
    set path [file join $compare_dir path_sim_ux_$corner.txt]
    set rows {}
    foreach row [compare::read_path_sim $path] {
        lassign $row source edge sta spice
        set reported [lindex [dict get $arrivals $source] [expr {$edge eq "rise" ? 0 : 1}]]
        if {abs($reported - $sta) > $compare::rounding} {
            error "$path gives OpenSTA's $source $edge as $sta ns, the paths report as $reported ns"
        }
        lappend rows [list second_timing.path.$corner.$source.$edge \
            [format "%s to clk_out %s at %s: OpenSTA %.3f ns, path simulation %.3f ns" $source $edge $corner $reported $spice] \
            $sta $spice]
    }
    return $rows
}

proc second::past {row} {
    variable tolerance
    lassign $row - - sta other
    return [expr {abs($other / $sta - 1.0) > $tolerance}]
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

# {name verdict text} of each row: ok, miss (listed and past the tolerance)
# or fail (past it unlisted, or listed and within it)
proc second::verdicts {rows listed} {
    variable tolerance
    set verdicts {}
    foreach row $rows {
        lassign $row name text sta other
        set past [past $row]
        set text [format "%s (%+.1f%%)" $text [expr {100.0 * ($other / $sta - 1.0)}]]
        set listed_here [expr {$name in $listed}]
        if {$past && $listed_here} {
            set verdict miss
            append text ", listed in tests/misses"
        } elseif {$past} {
            set verdict fail
            append text [format ", past the tolerance of %g%% and not listed in tests/misses" [expr {100 * $tolerance}]]
        } elseif {$listed_here} {
            set verdict fail
            append text [format ", within the tolerance of %g%% but listed in tests/misses" [expr {100 * $tolerance}]]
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
    lassign $argv compare_dir signoff_dir
    if {[catch {
        set rows {}
        foreach corner $compare::corners {
            lappend rows {*}[second::path_rows $compare_dir $corner]
            lappend rows {*}[second::bench_rows $compare_dir $signoff_dir $corner]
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
            miss { puts "== MISS $text" }
            fail {
                incr failed
                puts "== FAIL $text"
            }
        }
    }
    exit [expr {$failed > 0}]
}
