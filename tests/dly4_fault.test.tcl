# DLY4 FAULT SIZE

source [file join $t::root char kit.tcl]
source [file join $t::root char project.tcl]

namespace eval dly4_fault {
    variable cell ux_dly4_1
    variable patch [file join $t::root tests faults dly4_short_stack.patch]
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable limit 10.0            ;# least change in percent at any grid point
    variable dir [t::rundir dly4_fault]
    variable root [file join $dir root]
    variable copies {
        tech char cells/counterparts.tsv signoff/uxen.limits.toml
        cells/dly4/ux_dly4_1.tcl cells/dly4/ux_dly4_1.cdl
        cells/dly4/ux_dly4_1.lef cells/dly4/ux_dly4_1.v
    }
    variable prepared ""           ;# "done", or the error of the first attempt
    variable patched {}            ;# corner -> arc result of the patched copy
}

# READING RESULTS

proc dly4_fault::slurp {path what} {
    if {![file readable $path]} {
        error "no $what ($path)"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {[catch {dict size $text}]} {
        error "garbled $what ($path): not a dict"
    }
    return $text
}

proc dly4_fault::check_values {values count what} {
    if {[llength $values] != $count} {
        error "garbled $what: [llength $values] values, expected $count"
    }
    foreach value $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "garbled $what: value \"$value\""
        }
    }
}

# Axes and delay tables of the arc from A in a collected result.tcl
proc dly4_fault::reference {path} {
    variable tables
    set result [slurp $path "unpatched result"]
    foreach key {slews loads arcs} {
        if {![dict exists $result $key]} {
            error "garbled unpatched result ($path): no $key"
        }
    }
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    check_values $slews [llength $slews] "slew axis"
    check_values $loads [llength $loads] "load axis"
    set found ""
    foreach arc [dict get $result arcs] {
        if {[dict exists $arc related] && [dict get $arc related] eq "A"} {
            set found $arc
        }
    }
    if {$found eq ""} {
        error "garbled unpatched result ($path): no arc from A"
    }
    set reference [dict create slews $slews loads $loads]
    foreach table $tables {
        if {![dict exists $found $table]} {
            error "garbled unpatched result ($path): no $table"
        }
        dict set reference $table [dict get $found $table]
    }
    return $reference
}

# COMPARISON

# One row per grid point: slew, load, unpatched and patched delay (ns) and
# the change in percent, slew-major as the tables are
proc dly4_fault::changes {reference patched table} {
    set slews [dict get $reference slews]
    set loads [dict get $reference loads]
    set count [expr {[llength $slews] * [llength $loads]}]
    if {![dict exists $patched $table]} {
        error "garbled patched result: no $table"
    }
    set before [dict get $reference $table]
    set after [dict get $patched $table]
    check_values $before $count "unpatched $table"
    check_values $after $count "patched $table"
    set rows {}
    set index 0
    foreach slew $slews {
        foreach load $loads {
            set old [lindex $before $index]
            set new [lindex $after $index]
            lappend rows [list $slew $load $old $new [expr {100.0 * ($new - $old) / $old}]]
            incr index
        }
    }
    return $rows
}

proc dly4_fault::least {rows} {
    set least ""
    foreach row $rows {
        if {$least eq "" || abs([lindex $row 4]) < abs([lindex $least 4])} {
            set least $row
        }
    }
    return $least
}

# Points that move by less than the limit, as "slew ns / load pF: change"
proc dly4_fault::short_points {rows} {
    variable limit
    set short {}
    foreach row $rows {
        lassign $row slew load - - change
        if {abs($change) < $limit} {
            lappend short [format "%g ns / %g pF: %+.2f%%" $slew $load $change]
        }
    }
    return $short
}

# Count of the points under the limit, and their least and greatest change
proc dly4_fault::summary {rows} {
    variable limit
    set changes {}
    foreach row $rows {
        set change [lindex $row 4]
        if {abs($change) < $limit} {
            lappend changes $change
        }
    }
    if {[llength $changes] == 0} {
        return [format "no point moves by less than %g%%" $limit]
    }
    set changes [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $changes]
    return [format "%d of %d points move by less than %g%% (from %+.2f%% to %+.2f%%)" \
        [llength $changes] [llength $rows] $limit [lindex $changes 0] [lindex $changes end]]
}

proc dly4_fault::print {corner table reference rows} {
    set loads [dict get $reference loads]
    puts "  $corner $table change in % (rows: slew ns, columns: load pF)"
    puts "  [format %8s {}] [join [lmap load $loads {format %8.5f $load}]]"
    set width [llength $loads]
    for {set start 0} {$start < [llength $rows]} {incr start $width} {
        set line [lrange $rows $start [expr {$start + $width - 1}]]
        puts "  [format %8.4f [lindex $line 0 0]] [join [lmap row $line {format %8.1f [lindex $row 4]}]]"
    }
    lassign [least $rows] slew load - - change
    puts [format "  least: %+.1f%% at %g ns / %g pF" $change $slew $load]
}

# PATCHED COPY

proc dly4_fault::run {command} {
    variable root
    if {[catch {exec sh -c "cd [list $root] && $command" 2>@1} output]} {
        error "\"$command\" failed: [string range $output end-800 end]"
    }
    return $output
}

# Copies the cell's sources, applies the patch, builds the cell and
# extracts it with signoff extract, once for every case
proc dly4_fault::prepare {} {
    variable prepared
    variable root
    variable copies
    variable patch
    variable cell
    if {$prepared eq "done"} {
        return
    }
    if {$prepared ne ""} {
        error $prepared
    }
    if {[catch {
        foreach item $copies {
            set target [file join $root $item]
            file mkdir [file dirname $target]
            file copy [file join $t::root $item] $target
        }
        run "patch -p1 < [list $patch]"
        file mkdir [file join $root build log]
        set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        set log [file join $root build log $cell.log]
        catch {run "cd build && UX_SOURCE=../cells/dly4/$cell.tcl UX_BUILD=. magic -dnull -noconsole -rcfile [list $rc] ../tech/build.tcl < /dev/null > [list $log] 2>&1"}
        set fh [open $log]
        set text [read $fh]
        close $fh
        if {[string first "BUILD DONE" $text] < 0} {
            error "the patched $cell did not build: [string range $text end-800 end]"
        }
        set fh [open [file join $root signoff dly4_fault.toml] w]
        puts $fh [join [list \
            {include = "signoff/uxen.limits.toml"} "" {[library]} \
            "cells = \[\"$cell\"\]" \
            {layout = "build/gds/{cell}.gds"} \
            {schematic = "cells/*/{cell}.cdl"} \
            {lef = ["cells/*/{cell}.lef", "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"]} \
            {verilog = "cells/*/{cell}.v"} \
            {tap = "sky130_fd_sc_hd__tapvpwrvgnd_1"}] \n]
        close $fh
        run "signoff extract signoff/dly4_fault.toml $cell"
        if {![file exists [file join $root build extracted $cell.spice]]} {
            error "signoff extract wrote no netlist of the patched $cell"
        }
    } err]} {
        set prepared $err
        error $err
    }
    set prepared done
}

# One characterisation of the patched copy per corner, both corners at once
proc dly4_fault::patched {corner} {
    variable patched
    variable corners
    variable root
    variable cell
    if {[dict size $patched] == 0} {
        prepare
        set script [file join $root char char.tcl]
        set pipes {}
        foreach name $corners {
            dict set pipes $name [open |[list tclsh $script run $name $cell arc_A_0 2>@1] r]
        }
        dict for {name pipe} $pipes {
            set output [read $pipe]
            if {[catch {close $pipe}]} {
                dict set patched $name [list error "characterisation of the patched $cell at $name failed: [string range $output end-800 end]"]
                continue
            }
            set path [file join $root build char $name $cell arc_A_0 result.tcl]
            if {[catch {slurp $path "patched result"} result]} {
                dict set patched $name [list error $result]
            } else {
                dict set patched $name [list ok $result]
            }
        }
    }
    lassign [dict get $patched $corner] status value
    if {$status ne "ok"} {
        error $value
    }
    return $value
}

proc dly4_fault::reference_at {corner} {
    variable cell
    return [reference [file join $t::root build char $corner $cell result.tcl]]
}

# COMPARISON ON HAND-MADE TABLES

namespace eval dly4_fault {
    variable grid {slews {0.01 1.5} loads {0.0005 0.15}}
}

proc dly4_fault::hand {table values} {
    variable grid
    return [dict merge $grid [dict create $table $values]]
}

# 0.5625 against 0.625 is exactly 10% in binary floating point
t::case dly4_fault.change_at_limit_passes {
    set rows [dly4_fault::changes [dly4_fault::hand cell_fall {0.625 0.625 1.0 2.0}] \
        [dly4_fault::hand cell_fall {0.5625 0.3 0.5 1.0}] cell_fall]
    expr {[llength [dly4_fault::short_points $rows]] == 0}
}
t::case dly4_fault.change_past_limit_fails {
    set rows [dly4_fault::changes [dly4_fault::hand cell_fall {0.625 0.625 1.0 2.0}] \
        [dly4_fault::hand cell_fall {0.3 0.5632 0.5 1.0}] cell_fall]
    expr {[dly4_fault::short_points $rows] eq [list "0.01 ns / 0.15 pF: -9.89%"]}
}
t::case dly4_fault.slower_counts_as_change {
    set rows [dly4_fault::changes [dly4_fault::hand cell_rise {0.625 0.625 1.0 2.0}] \
        [dly4_fault::hand cell_rise {0.6875 0.7 1.2 2.4}] cell_rise]
    expr {[llength [dly4_fault::short_points $rows]] == 0}
}
t::case dly4_fault.least_first {
    set rows [dly4_fault::changes [dly4_fault::hand cell_fall {1.0 1.0 1.0 1.0}] \
        [dly4_fault::hand cell_fall {0.92 0.88 0.8 0.7}] cell_fall]
    set least [dly4_fault::least $rows]
    expr {[lrange $least 0 1] eq {0.01 0.0005} && [dly4_fault::short_points $rows] eq [list "0.01 ns / 0.0005 pF: -8.00%"]}
}
t::case dly4_fault.least_last {
    set rows [dly4_fault::changes [dly4_fault::hand cell_fall {1.0 1.0 1.0 1.0}] \
        [dly4_fault::hand cell_fall {0.7 0.8 0.88 0.92}] cell_fall]
    set least [dly4_fault::least $rows]
    expr {[lrange $least 0 1] eq {1.5 0.15} && [dly4_fault::short_points $rows] eq [list "1.5 ns / 0.15 pF: -8.00%"]}
}
t::case dly4_fault.summary_least_first {
    set rows [dly4_fault::changes [dly4_fault::hand rise_transition {1.0 1.0 1.0 1.0}] \
        [dly4_fault::hand rise_transition {0.99 1.05 0.5 1.0}] rise_transition]
    expr {[dly4_fault::summary $rows] eq "3 of 4 points move by less than 10% (from +0.00% to +5.00%)"}
}
t::case dly4_fault.summary_least_last {
    set rows [dly4_fault::changes [dly4_fault::hand fall_transition {1.0 1.0 1.0 1.0}] \
        [dly4_fault::hand fall_transition {0.5 0.95 1.0 0.99}] fall_transition]
    expr {[dly4_fault::summary $rows] eq "3 of 4 points move by less than 10% (from +0.00% to -5.00%)"}
}
t::case dly4_fault.summary_none_short {
    set rows [dly4_fault::changes [dly4_fault::hand cell_rise {0.625 1.0 1.0 1.0}] \
        [dly4_fault::hand cell_rise {0.5625 0.8 1.2 0.5}] cell_rise]
    expr {[dly4_fault::summary $rows] eq "no point moves by less than 10%"}
}
t::fails dly4_fault.short_table {garbled patched cell_fall: 3 values, expected 4} {
    dly4_fault::changes [dly4_fault::hand cell_fall {0.2 0.4 1.0 2.0}] \
        [dly4_fault::hand cell_fall {0.1 0.2 0.5}] cell_fall
}
t::fails dly4_fault.letter_value {garbled unpatched cell_fall: value "0.4ns"} {
    dly4_fault::changes [dly4_fault::hand cell_fall {0.2 0.4ns 1.0 2.0}] \
        [dly4_fault::hand cell_fall {0.1 0.2 0.5 1.0}] cell_fall
}
t::fails dly4_fault.table_missing {garbled patched result: no cell_rise} {
    dly4_fault::changes [dly4_fault::hand cell_rise {0.2 0.4 1.0 2.0}] \
        [dly4_fault::hand cell_fall {0.1 0.2 0.5 1.0}] cell_rise
}
t::fails dly4_fault.reference_missing {no unpatched result *} {
    dly4_fault::reference [file join $dly4_fault::dir absent result.tcl]
}
t::fails dly4_fault.reference_garbled {garbled unpatched result *: not a dict} {
    set path [file join $dly4_fault::dir garbled.tcl]
    set fh [open $path w]
    puts $fh "cell ux_dly4_1 slews \{0.01"
    close $fh
    dly4_fault::reference $path
}
t::fails dly4_fault.reference_without_arc {garbled unpatched result *: no arc from A} {
    set path [file join $dly4_fault::dir no_arc.tcl]
    set fh [open $path w]
    puts $fh [list slews {0.01 1.5} loads {0.0005 0.15} arcs [list [list related B cell_rise {1 1 1 1}]]]
    close $fh
    dly4_fault::reference $path
}

# THE PATCHED CELL

foreach corner $dly4_fault::corners {
    t::case dly4_fault.$corner.same_axes {
        set reference [dly4_fault::reference_at $corner]
        set kit [kit::axes [project::kit_lib $corner] [project::reference $t::root $dly4_fault::cell]]
        expr {[list [dict get $reference slews] [dict get $reference loads]] eq $kit}
    }
    foreach table $dly4_fault::tables {
        t::case dly4_fault.$corner.$table {
            set reference [dly4_fault::reference_at $corner]
            set rows [dly4_fault::changes $reference [dly4_fault::patched $corner] $table]
            dly4_fault::print $corner $table $reference $rows
            set short [dly4_fault::short_points $rows]
            if {[llength $short] > 0} {
                error "[dly4_fault::summary $rows]: [join $short {; }]"
            }
            expr 1
        }
    }
}
