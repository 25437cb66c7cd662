# Usage: tclsh block/compare.tcl DIR PROVENANCE
# Reads the reports that `make compare` leaves in DIR (area_ux.txt and
# area_hd.txt from block/area.tcl, paths_VARIANT_CORNER.txt from
# block/skew.tcl) and the two routed netlists, and prints the comparison of
# the ux and hd blocks as Markdown. Any missing, garbled or disagreeing
# report fails.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tests widths.tcl]

namespace eval compare {
    variable variants {ux hd}
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable sources {clk_a clk_b}
    variable tolerance 0.01        ;# um2 between the two area sums
    variable rounding 0.0006       ;# ns: the paths reports give three decimals
}

proc compare::slurp {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc compare::number {text what path} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "garbled $what \"$text\" in $path"
    }
    return $text
}

# AREA

# {area masters} of an area report, masters as name -> {count width height};
# the stated area must be the sum of the master lines
proc compare::read_area {path} {
    set masters [dict create]
    set stated ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^master: (\S+) (\S+) (\S+) (\S+)$} $line -> name count width height]} {
            if {![string is integer -strict $count] || $count < 1} {
                error "garbled count \"$count\" of $name in $path"
            }
            dict set masters $name [list $count [number $width width $path] [number $height height $path]]
        } elseif {[regexp {^area: (\S+) cells (\S+) um2$} $line -> cells area]} {
            set stated [number $area area $path]
        } elseif {[regexp {^(master|area):} $line]} {
            error "garbled line \"$line\" in $path"
        }
    }
    if {$stated eq ""} {
        error "no area line in $path"
    }
    if {[dict size $masters] == 0} {
        error "no master lines in $path"
    }
    set sum [masters_area $masters]
    if {abs($sum - $stated) > $compare::tolerance} {
        error [format "%s states %.4f um2 but its masters add up to %.4f" $path $stated $sum]
    }
    return [list $stated $masters]
}

proc compare::masters_area {masters} {
    set sum 0.0
    dict for {name info} $masters {
        lassign $info count width height
        set sum [expr {$sum + $count * $width * $height}]
    }
    return $sum
}

# Instance count of each master in a flattened Verilog netlist
proc compare::netlist_counts {path} {
    set counts [dict create]
    set text [slurp $path]
    if {![regexp {\mmodule\s+\w+} $text]} {
        error "no module in $path"
    }
    foreach {-> master} [regexp -all -inline -line {^\s*(\w+)\s+[\\\w.$\[\]]+\s*\(} $text] {
        if {$master in {module input output inout wire assign}} continue
        dict incr counts $master
    }
    return $counts
}

# SIZE and CLASS of every macro in LEF files, as name -> {width height class}
proc compare::lef_macros {paths} {
    set macros [dict create]
    foreach path $paths {
        set macro ""
        foreach line [split [slurp $path] \n] {
            set words [regexp -all -inline {[^\s;]+} $line]
            switch -- [lindex $words 0] {
                MACRO {
                    set macro [lindex $words 1]
                    dict set macros $macro [list "" "" ""]
                }
                CLASS {
                    if {$macro ne "" && [lindex [dict get $macros $macro] 2] eq ""} {
                        dict set macros $macro [lreplace [dict get $macros $macro] 2 2 [lrange $words 1 end]]
                    }
                }
                SIZE {
                    if {$macro ne ""} {
                        lassign $words - width by height
                        if {$by ne "BY"} {
                            error "garbled SIZE of $macro in $path"
                        }
                        dict set macros $macro [lreplace [dict get $macros $macro] 0 1 \
                            [number $width width $path] [number $height height $path]]
                    }
                }
                END {
                    if {[lindex $words 1] eq $macro} {
                        set macro ""
                    }
                }
            }
        }
    }
    return $macros
}

# Placed cell area from a netlist and LEF sizes, fill and taps left out:
# the second calculation of the database's figure
proc compare::netlist_area {netlist lefs} {
    set macros [lef_macros $lefs]
    set area 0.0
    dict for {master count} [netlist_counts $netlist] {
        if {![dict exists $macros $master]} {
            error "no LEF macro for $master of $netlist"
        }
        lassign [dict get $macros $master] width height class
        if {$width eq ""} {
            error "no SIZE for $master in the LEF files"
        }
        if {$class in {{CORE SPACER} {CORE WELLTAP}}} continue
        set area [expr {$area + $count * $width * $height}]
    }
    return $area
}

# PATHS

# {source edge arrival} of the latest arrival at clk_out in a skew report,
# and the arrivals of every source as source -> {rise fall}
proc compare::read_paths {path} {
    variable sources
    set arrivals [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^skew: (clk_\w+) rise (\S+) ns fall (\S+) ns} $line -> source rise fall]} {
            dict set arrivals $source [list [number $rise arrival $path] [number $fall arrival $path]]
        } elseif {[regexp {^skew: (clk_\w+) } $line]} {
            error "garbled line \"$line\" in $path"
        }
    }
    foreach source $sources {
        if {![dict exists $arrivals $source]} {
            error "no arrival from $source in $path"
        }
    }
    return [list [latest $arrivals] $arrivals]
}

# The latest of every source's rise and fall; the first listed wins a tie
proc compare::latest {arrivals} {
    set worst ""
    dict for {source pair} $arrivals {
        foreach edge {rise fall} value $pair {
            if {$worst eq "" || $value > [lindex $worst 2]} {
                set worst [list $source $edge $value]
            }
        }
    }
    if {$worst eq ""} {
        error "no arrivals"
    }
    return $worst
}

# {source edge sta spice} of each line of a path_sim report
# (block/path_sim.tcl), for both sources and both edges
proc compare::read_path_sim {path} {
    variable sources
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^path_sim: (clk_\w+) (rise|fall) sta (\S+) spice (\S+)$} $line -> source edge sta spice]} {
            if {[number $sta arrival $path] <= 0 || [number $spice delay $path] <= 0} {
                error "a delay in \"$line\" of $path is not positive"
            }
            lappend rows [list $source $edge $sta $spice]
        } elseif {[string match path_sim:* $line]} {
            error "garbled line \"$line\" in $path"
        }
    }
    foreach source $sources {
        foreach edge {rise fall} {
            if {[llength [lsearch -all -inline -glob $rows [list $source $edge *]]] != 1} {
                error "no single $source $edge line in $path"
            }
        }
    }
    return $rows
}

# EARLIER BLOCKS

# Rows {label area sites provenance} of the earlier ux placed cell areas,
# one a line with tabs between; the sites must be the area in hd sites
proc compare::read_before {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {[llength $fields] != 4} {
            error "garbled line \"$line\" in $path"
        }
        lassign $fields label area sites provenance
        number $area area $path
        if {![string is integer -strict $sites] || $sites != round($area / (0.46 * 2.72))} {
            error "$sites sites do not match $area um2 in $path"
        }
        lappend rows [list $label $area $sites $provenance]
    }
    if {[llength $rows] == 0} {
        error "no earlier block in $path"
    }
    return $rows
}

# WIDTHS

# Our cells wider than their hd counterparts, as text lines
proc compare::wider {counterparts cell_root hd_lef} {
    set lines {}
    foreach row [widths::table $counterparts $cell_root $hd_lef] {
        lassign $row cell ours hd theirs status
        if {$status eq "wider"} {
            lappend lines "$cell is $ours sites, $hd is $theirs"
        }
    }
    return $lines
}

# REPORT

proc compare::report {dir provenance netlists lefs counterparts cell_root hd_lef {before {}}} {
    variable variants
    variable corners
    set areas [dict create]
    foreach variant $variants {
        lassign [read_area [file join $dir area_$variant.txt]] area masters
        set second [netlist_area [dict get $netlists $variant] [dict get $lefs $variant]]
        if {abs($second - $area) > $compare::tolerance} {
            error [format "the %s database gives %.4f um2 but its netlist and LEF sizes give %.4f" $variant $area $second]
        }
        dict set areas $variant [list $area [tcl::mathop::+ {*}[lmap {name info} $masters {lindex $info 0}]]]
    }

    lassign [dict get $areas ux] ux_area ux_cells
    lassign [dict get $areas hd] hd_area hd_cells
    set verdict [expr {$ux_area < $hd_area ? "met" : "missed"}]
    set lines [list "<!-- Generated by `make compare` (block/compare.tcl) at $provenance. Edit the generator, not this page. -->" ""]
    lappend lines "# ux and hd blocks" ""
    lappend lines "Both variants come from block/rtl/clkctrl.v through the same flow settings and seed, the ux one through block/bind_ux.v and the hd one through block/bind_hd.v (doc/block.md). The placed cell area leaves out fill and tap cells. block/area.tcl reads it from each routed database, and the figure is checked against the sum of the LEF sizes of the instances in each routed netlist." ""
    lappend lines "| Variant | Cells | Placed cell area (um2) | Sites |" "|---|---|---|---|"
    foreach variant $variants {
        lassign [dict get $areas $variant] area cells
        lappend lines [format "| %s | %d | %.2f | %d |" $variant $cells $area [expr {round($area / (0.46 * 2.72))}]]
    }
    lappend lines "" [format "The ux block's placed cell area is %.1f%% of the hd block's, so the target of a smaller ux block is %s." \
        [expr {100.0 * $ux_area / $hd_area}] $verdict] ""
    if {[llength $before]} {
        lappend lines "The ux block's placed cell area before and now (earlier figures from block/area_before.tsv):" ""
        lappend lines "| ux block | Placed cell area (um2) | Sites |" "|---|---|---|"
        foreach row $before {
            lassign $row label area sites source
            lappend lines [format "| %s (%s) | %.2f | %d |" $label $source $area $sites]
        }
        lappend lines [format "| now (%s) | %.2f | %d |" $provenance $ux_area [expr {round($ux_area / (0.46 * 2.72))}]] ""
    }

    lappend lines "The paths are timed by OpenSTA with each variant's extracted parasitics (6_final.spef) and the kit's Liberty, with ours added for ux, by block/skew.tcl: the divider is bypassed and one side is enabled at a time, each source has an edge of 0.06 ns from 20 to 80%, clk_out carries 10 fF (the pulse bench's source edges and load), and the arrival at clk_out is taken from the source's edge. The worst path is the latest of the four arrivals." ""
    lappend lines "| Corner | Variant | clk_a rise (ns) | clk_a fall (ns) | clk_b rise (ns) | clk_b fall (ns) | Worst path |" "|---|---|---|---|---|---|---|"
    set worsts {}
    set sta_arrivals {}
    foreach corner $corners {
        foreach variant $variants {
            lassign [read_paths [file join $dir paths_${variant}_$corner.txt]] worst arrivals
            lassign [dict get $arrivals clk_a] a_rise a_fall
            lassign [dict get $arrivals clk_b] b_rise b_fall
            lassign $worst source edge value
            lappend lines [format "| %s | %s | %.3f | %.3f | %.3f | %.3f | %.3f ns, %s %s |" \
                $corner $variant $a_rise $a_fall $b_rise $b_fall $value $source $edge]
            dict set worsts $corner $variant $value
            if {$variant eq "ux"} {
                dict set sta_arrivals $corner $arrivals
            }
        }
    }
    lappend lines ""

    lappend lines "The second calculation of the ux arrivals: block/path_sim.tcl simulates each of the four paths in ngspice, as its cells' extracted netlists (the netlists they were characterised from) with the same SPEF's capacitance on each path net, every other cell on those nets as a load, the case analysis's levels on the side inputs, and the same source edge and load. After signoff, `make test` checks each against OpenSTA's arrival (block/second_timing.tcl), and also sets the arrivals from clk_a beside the delays that the pulse bench measures on signoff's Magic extraction of the whole block." ""
    lappend lines "| Corner | Path | OpenSTA (ns) | ngspice (ns) | Difference |" "|---|---|---|---|---|"
    foreach corner $corners {
        set path [file join $dir path_sim_ux_$corner.txt]
        foreach row [read_path_sim $path] {
            lassign $row source edge sta spice
            set reported [lindex [dict get $sta_arrivals $corner $source] [expr {$edge eq "rise" ? 0 : 1}]]
            if {abs($reported - $sta) > $compare::rounding} {
                error "$path gives OpenSTA's $source $edge as $sta ns, the paths report as $reported ns"
            }
            lappend lines [format "| %s | %s %s | %.3f | %.3f | %+.1f%% |" $corner $source $edge $reported $spice \
                [expr {100.0 * ($spice / $sta - 1.0)}]]
        }
    }
    lappend lines ""

    set misses [wider $counterparts $cell_root $hd_lef]
    lappend lines "Our cells wider than their hd counterparts (LEF SIZE): [expr {[llength $misses] ? [join $misses "; "] : "none"}]."
    return [list $lines $ux_area $hd_area $verdict $misses $worsts]
}

proc compare::main {argv} {
    global root
    lassign $argv dir provenance
    if {$dir eq "" || $provenance eq ""} {
        error "usage: tclsh block/compare.tcl DIR PROVENANCE"
    }
    set platform [file join $::env(FLOW_HOME) platforms sky130hd lef]
    set kit_lefs [list [file join $platform sky130_fd_sc_hd_merged.lef]]
    set netlists [dict create \
        ux [file join $root build block ux results sky130hd clkctrl_ux base 6_final.v] \
        hd [file join $root build block hd results sky130hd clkctrl_hd base 6_final.v]]
    set lefs [dict create ux [concat $kit_lefs [lsort [glob [file join $root cells * ux_*.lef]]]] hd $kit_lefs]
    set hd_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set before [read_before [file join $root block area_before.tsv]]
    lassign [report $dir $provenance $netlists $lefs [file join $root cells counterparts.tsv] \
        [file join $root cells] $hd_lef $before] lines ux_area hd_area verdict misses
    puts [join $lines \n]
    puts stderr [format "compare: ux placed cell area %.2f um2 against hd %.2f um2: %s" $ux_area $hd_area $verdict]
    puts stderr "compare: ux cells wider than hd: [llength $misses]"
    foreach miss $misses {
        puts stderr "  $miss"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} err]} {
        puts stderr "compare: $err"
        exit 1
    }
}
