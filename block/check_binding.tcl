# Usage: tclsh block/check_binding.tcl NETLIST RTL BINDING ?COUNTERPARTS CELL_ROOT?
# Checks a routed netlist against the binding: every wrapper instance of the
# RTL (b_*) must still be there with the cell that the binding file gives it,
# and, when COUNTERPARTS is given, no instance may use the hd counterpart of
# a ux cell that is drawn (has a committed LEF under CELL_ROOT).

namespace eval binding {}

proc binding::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Verilog text without comments
proc binding::strip {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text "" text
    return $text
}

# Wrapper instances of the RTL: instance -> wrapper
proc binding::wrapper_instances {rtl} {
    set result {}
    foreach {-> wrapper instance} [regexp -all -inline {\m(cc_\w+)\s+(b_\w+)\s*\(} [strip [slurp $rtl]]] {
        dict set result $instance $wrapper
    }
    if {[dict size $result] == 0} {
        error "no wrapper instance (cc_* b_*) in $rtl"
    }
    return $result
}

# Cell of each wrapper module: wrapper -> cell
proc binding::wrapper_cells {binding} {
    set text [strip [slurp $binding]]
    set result {}
    foreach chunk [split [string map {endmodule \x01} $text] \x01] {
        if {![regexp {\mmodule\s+(cc_\w+)} $chunk -> wrapper]} continue
        set body [string range $chunk [string first $wrapper $chunk] end]
        set cells [regexp -all -inline {\m(\w+)\s+u\s*\(} $body]
        if {[llength $cells] != 2} {
            error "wrapper $wrapper in $binding must hold exactly one cell named u"
        }
        dict set result $wrapper [lindex $cells 1]
    }
    if {[dict size $result] == 0} {
        error "no wrapper module (cc_*) in $binding"
    }
    return $result
}

# Instances of a flat gate-level netlist: instance -> master. Escaped names
# lose their backslash, so "\b_req.u " reads as b_req.u.
proc binding::netlist_instances {netlist} {
    set text [strip [slurp $netlist]]
    if {![regexp {\mmodule\s+\w+} $text]} {
        error "no module in $netlist"
    }
    set result {}
    set keywords {module endmodule input output inout wire reg assign supply0 supply1}
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {![regexp {^([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w.\[\]]*)\s*\((.*)\)$} $statement -> master name ports]} {
            continue
        }
        if {$master in $keywords} continue
        if {[string first "." $ports] < 0 && [string trim $ports] ne ""} {
            error "instance $name of $master in $netlist has no named ports"
        }
        dict set result [string trimleft $name "\\"] $master
    }
    if {[dict size $result] == 0} {
        error "no instance in $netlist"
    }
    return $result
}

# hd counterparts of the drawn ux cells
proc binding::forbidden {counterparts cell_root} {
    set result {}
    foreach line [split [slurp $counterparts] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {[llength $fields] != 3} {
            error "garbled counterpart row: $line"
        }
        lassign $fields cell function hd
        if {[file exists [file join $cell_root $function $cell.lef]]} {
            dict set result $hd $cell
        }
    }
    return $result
}

# Returns the list of faults; empty when the netlist keeps the binding
proc binding::check {netlist rtl binding {counterparts ""} {cell_root ""}} {
    set wrappers [wrapper_instances $rtl]
    set cells [wrapper_cells $binding]
    set instances [netlist_instances $netlist]
    set faults {}
    dict for {instance wrapper} $wrappers {
        if {![dict exists $cells $wrapper]} {
            error "the binding has no wrapper $wrapper (used by $instance)"
        }
        set expected [dict get $cells $wrapper]
        set name $instance.u
        if {![dict exists $instances $name]} {
            lappend faults "$name ($expected) is missing"
        } elseif {[dict get $instances $name] ne $expected} {
            lappend faults "$name is [dict get $instances $name], bound as $expected"
        }
    }
    if {$counterparts ne ""} {
        set banned [forbidden $counterparts $cell_root]
        dict for {name master} $instances {
            if {[dict exists $banned $master]} {
                lappend faults "$name uses $master, the hd counterpart of [dict get $banned $master]"
            }
        }
    }
    return $faults
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 3 && $argc != 5} {
        puts stderr "usage: tclsh block/check_binding.tcl NETLIST RTL BINDING ?COUNTERPARTS CELL_ROOT?"
        exit 2
    }
    if {[catch {binding::check {*}$argv} faults]} {
        puts stderr "binding: $faults"
        exit 2
    }
    set count [dict size [binding::wrapper_instances [lindex $argv 1]]]
    foreach fault $faults {
        puts "binding: $fault"
    }
    if {[llength $faults] > 0} {
        puts "binding: [llength $faults] faults in [lindex $argv 0]"
        exit 1
    }
    puts "binding: all $count bound instances keep their cells"
}
