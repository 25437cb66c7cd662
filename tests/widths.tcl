# Usage: tclsh tests/widths.tcl ?COUNTERPARTS? ?CELL_ROOT? ?HD_LEF?
# Prints each cell's width in sites beside its hd counterpart's, read from
# the LEF SIZE lines, and the cells that are wider. A wider cell is a miss
# and does not change the exit status; an unreadable input does.

namespace eval widths {
    variable site 0.46
}

# SIZE of one macro in a LEF file, as {width height}
proc widths::size {path macro} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set inside [expr {[lindex $words 1] eq $macro}]
        } elseif {$inside && [lindex $words 0] eq "SIZE"} {
            lassign $words - width by height
            if {$by ne "BY" || ![string is double -strict $width] || ![string is double -strict $height]} {
                error "garbled SIZE of $macro in $path: [string trim $line]"
            }
            return [list $width $height]
        }
    }
    error "no SIZE for $macro in $path"
}

proc widths::sites {width} {
    variable site
    set count [expr {$width / $site}]
    if {abs($count - round($count)) > 1e-6} {
        error "width $width um is not a whole number of sites"
    }
    return [expr {int(round($count))}]
}

# One row a cell: {cell sites hd hd_sites status}; status is ok, wider or "not drawn"
proc widths::table {counterparts cell_root hd_lef} {
    if {![file readable $counterparts]} {
        error "cannot read $counterparts"
    }
    set fh [open $counterparts]
    set lines [split [read $fh] \n]
    close $fh
    set rows {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {[llength $fields] != 3} {
            error "garbled counterpart row: $line"
        }
        lassign $fields cell function hd
        set hd_sites [sites [lindex [size $hd_lef $hd] 0]]
        set lef [file join $cell_root $function $cell.lef]
        if {![file exists $lef]} {
            lappend rows [list $cell - $hd $hd_sites "not drawn"]
            continue
        }
        set ours [sites [lindex [size $lef $cell] 0]]
        set status [expr {$ours > $hd_sites ? "wider" : "ok"}]
        lappend rows [list $cell $ours $hd $hd_sites $status]
    }
    if {[llength $rows] == 0} {
        error "no cells in $counterparts"
    }
    return $rows
}

proc widths::main {argv} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    lassign $argv counterparts cell_root hd_lef
    if {$counterparts eq ""} { set counterparts [file join $root cells counterparts.tsv] }
    if {$cell_root eq ""} { set cell_root [file join $root cells] }
    if {$hd_lef eq ""} {
        set hd_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    }
    set rows [table $counterparts $cell_root $hd_lef]
    puts [format "%-14s %6s  %-28s %6s  %s" cell sites "hd counterpart" sites status]
    set misses {}
    foreach row $rows {
        lassign $row cell ours hd theirs status
        puts [format "%-14s %6s  %-28s %6s  %s" $cell $ours $hd $theirs $status]
        if {$status eq "wider"} {
            lappend misses "$cell is $ours sites, $hd is $theirs"
        }
    }
    puts "width misses: [llength $misses]"
    foreach miss $misses {
        puts "  $miss"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {widths::main $argv} err]} {
        puts stderr "widths: $err"
        exit 1
    }
}
