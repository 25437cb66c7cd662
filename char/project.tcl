namespace eval project {}

# [[corner]] blocks of the locked limits file: name, process, vdd, temp
proc project::corner {root name} {
    set path [file join $root signoff uxen.limits.toml]
    set fh [open $path]
    set text [read $fh]
    close $fh
    set corners {}
    set inside 0
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} { lappend corners $current }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key [string trim $value]
        }
    }
    if {$inside} { lappend corners $current }
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            foreach key {process vdd temp} {
                if {![dict exists $corner $key]} {
                    error "corner $name has no $key in $path"
                }
            }
            return $corner
        }
    }
    error "no corner $name in $path"
}

proc project::table {path} {
    set fh [open $path]
    set rows {}
    foreach line [split [read $fh] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lappend rows [split $line \t]
    }
    close $fh
    return $rows
}

proc project::function {root cell} {
    set outputs [outputs $root $cell]
    if {[llength $outputs] != 1} {
        error "$cell has [llength $outputs] outputs in char/functions.tsv"
    }
    return [lindex $outputs 0]
}

# Every {output function} row of a cell
proc project::outputs {root cell} {
    set outputs {}
    foreach row [table [file join $root char functions.tsv]] {
        if {[lindex $row 0] eq $cell} {
            lappend outputs [lrange $row 1 2]
        }
    }
    if {[llength $outputs] == 0} {
        error "no function for $cell in char/functions.tsv"
    }
    return $outputs
}

# A tie cell: every output a constant, 1 or 0
proc project::tie {root cell} {
    foreach row [outputs $root $cell] {
        if {[lindex $row 1] ni {0 1}} {
            return 0
        }
    }
    return 1
}

# The kit cell whose axes a cell takes: its hd counterpart, or itself
proc project::reference {root cell} {
    foreach row [table [file join $root cells counterparts.tsv]] {
        if {[lindex $row 0] eq $cell} {
            return [lindex $row 2]
        }
    }
    if {[string match sky130_fd_sc_hd__* $cell]} {
        return $cell
    }
    error "no hd counterpart for $cell in cells/counterparts.tsv"
}

proc project::kit_lib {corner} {
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
}

proc project::model_lib {} {
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

# Flop of char/sequential.tsv as a dict, or "" for a combinational cell. The
# clock, data and clear are single pins, so a row states its pins and levels.
proc project::sequential {root cell} {
    foreach row [table [file join $root char sequential.tsv]] {
        if {[lindex $row 0] ne $cell} continue
        lassign $row - output clocked_on next_state clear
        set flop [dict create output $output clocked_on $clocked_on next_state $next_state clear $clear]
        if {![regexp {^(!?)([A-Za-z_]\w*)$} $clocked_on -> bang clock]} {
            error "clocked_on \"$clocked_on\" of $cell is not one pin"
        }
        dict set flop clock $clock
        dict set flop edge [expr {$bang eq "" ? "rising" : "falling"}]
        if {![regexp {^[A-Za-z_]\w*$} $next_state]} {
            error "next_state \"$next_state\" of $cell is not one pin"
        }
        dict set flop data $next_state
        if {![regexp {^(!?)([A-Za-z_]\w*)$} $clear -> bang pin]} {
            error "clear \"$clear\" of $cell is not one pin"
        }
        dict set flop reset $pin
        dict set flop active [expr {$bang eq "" ? 1 : 0}]
        return $flop
    }
    return ""
}
