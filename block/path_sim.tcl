# Usage: tclsh block/path_sim.tcl CORNER PATHS SPEF DIR
# The second calculation of OpenSTA's arrivals at clk_out: each path that
# block/skew.tcl wrote to PATHS (SKEW_PATHS) is simulated in ngspice as a
# chain of transistor-level cells, loaded with the same SPEF's wire
# capacitance on each path net, lumped to ground, and with every other cell
# on those nets as a load. The path's other inputs take the case analysis's
# levels; an input at X (for example the divider's output at the bypassed
# mux) is held low. The source gets OpenSTA's input transition and clk_out
# its load. Prints one line a path:
#   path_sim: SOURCE EDGE sta ARRIVAL_NS spice DELAY_NS
# Cells: a ux cell's netlist is its extraction in build/extracted (the
# netlist it was characterised from); a kit cell's is its extraction there
# when there is one and the kit's SPICE library otherwise. Any missing
# cell, net or crossing fails.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {spice kit project measure} {
    source [file join $root char $part.tcl]
}
source [file join $here pulse measure.tcl]

namespace eval path_sim {
    variable start 1.0         ;# ns, the source edge begins
    variable tail 5.0          ;# ns simulated after the edge
    variable step 0.005        ;# ns, largest time step
    variable supplies {VPWR vdd VPB vdd VGND 0 VNB 0}
}

# The dump as {conditions {load transition} paths {path ...}}, each path a
# dict of source edge arrival sense (the source's edge) points cells pins
proc path_sim::read_paths {path} {
    set conditions ""
    set paths {}
    set current ""
    set number 0
    foreach line [split [kit::slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line}]} {
            error "garbled line $number in $path"
        }
        set words $line
        switch -- [lindex $words 0] {
            conditions {
                if {[llength $words] != 3} { error "garbled line $number in $path" }
                lassign $words - load transition
                foreach value [list $load $transition] {
                    if {![string is double -strict $value] || $value <= 0} {
                        error "garbled line $number in $path"
                    }
                }
                set conditions [list $load $transition]
            }
            path {
                if {[llength $words] != 5 || [lindex $words 2] ni {rise fall} || [lindex $words 4] ni {^ v}
                        || ![string is double -strict [lindex $words 3]] || [lindex $words 3] <= 0} {
                    error "garbled line $number in $path"
                }
                if {$current ne ""} { lappend paths $current }
                lassign $words - source edge arrival sense
                set current [dict create source $source edge $edge arrival $arrival sense $sense \
                    points {} cells {} pins {}]
            }
            point - cell - pin {
                if {$current eq ""} { error "line $number in $path comes before any path" }
                set want [dict get {point 3 cell 4 pin 6} [lindex $words 0]]
                if {[llength $words] != $want} { error "garbled line $number in $path" }
                switch -- [lindex $words 0] {
                    point { dict lappend current points [lrange $words 1 end] }
                    cell { dict lappend current cells [lrange $words 1 end] }
                    pin {
                        set name [lindex $words 1]
                        set pins [dict get $current pins]
                        dict lappend pins $name [lrange $words 2 end]
                        dict set current pins $pins
                    }
                }
            }
            default { error "garbled line $number in $path" }
        }
    }
    if {$current ne ""} { lappend paths $current }
    if {$conditions eq ""} { error "no conditions line in $path" }
    if {[llength $paths] == 0} { error "no path in $path" }
    return [dict create conditions $conditions paths $paths]
}

# Total capacitance of each net of a SPEF, in F, names unescaped
proc path_sim::read_spef {path} {
    set units {PF 1e-12 FF 1e-15}
    set unit ""
    set names {}
    set caps {}
    foreach line [split [kit::slurp $path] \n] {
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)} $line -> scale name]} {
            if {![dict exists $units [string toupper $name]] || ![string is double -strict $scale]} {
                error "unknown capacitance unit \"$scale $name\" in $path"
            }
            set unit [expr {$scale * [dict get $units [string toupper $name]]}]
        } elseif {[regexp {^(\*\d+)\s+(\S+)$} $line -> key name]} {
            dict set names $key [string map {\\ {}} $name]
        } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)} $line -> key total]} {
            if {$unit eq ""} { error "no *C_UNIT before the nets in $path" }
            if {![string is double -strict $total] || $total < 0} {
                error "garbled total \"$total\" in $path"
            }
            set name [expr {[dict exists $names $key] ? [dict get $names $key] : [string map {\\ {}} $key]}]
            dict set caps $name [expr {$total * $unit}]
        }
    }
    if {[dict size $caps] == 0} { error "no *D_NET in $path" }
    return $caps
}

# The text of .subckt CELL from a netlist, and its ports
proc path_sim::subckt {netlist cell} {
    set text [kit::slurp $netlist]
    regsub -all {\n\+} $text " " text
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
        }
        if {$inside} {
            lappend lines $line
            if {$head eq ".ends"} {
                return [list [join $lines \n] $ports]
            }
        }
    }
    error "no .subckt $cell in $netlist"
}

proc path_sim::netlist_of {cell} {
    global root
    set extracted [file join $root build extracted $cell.spice]
    if {[file exists $extracted]} {
        return $extracted
    }
    if {[string match ux_* $cell]} {
        error "no extracted netlist $extracted"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

proc path_sim::node {net} {
    return n_[regsub -all {[^A-Za-z0-9]} $net _]
}

# The deck's lines for one path, and the names of its source and output
proc path_sim::deck {path caps conditions vdd} {
    variable tail
    variable step
    variable supplies
    lassign $conditions load transition
    dict with path {}
    set source_net [lindex $points 0 0]
    set output_net [lindex $points end 0]

    # Nets of the path: the nets of its points
    set path_nets [list $source_net $output_net]
    foreach cell $cells {
        lassign $cell name ref role
        if {$role ne "stage"} continue
        foreach pin [dict get $pins $name] {
            lassign $pin lib_pin direction net value
            if {"$name/$lib_pin" in [lmap point $points {lindex $point 0}]} {
                lappend path_nets $net
            }
        }
    }
    set path_nets [lsort -unique $path_nets]

    set lines {}
    set texts {}
    set floating 0
    foreach cell $cells {
        lassign $cell name ref role
        if {![dict exists $texts $ref]} {
            dict set texts $ref [subckt [netlist_of $ref] $ref]
        }
        lassign [dict get $texts $ref] - ports
        set connected {}
        foreach pin [dict get $pins $name] {
            lassign $pin lib_pin direction net value
            if {$net in $path_nets} {
                dict set connected $lib_pin [node $net]
            } elseif {$direction eq "input"} {
                dict set connected $lib_pin [expr {$value eq "1" ? "vdd" : "0"}]
            } elseif {$direction eq "output"} {
                dict set connected $lib_pin open[incr floating]
            }
        }
        set words [list X[regsub -all {[^A-Za-z0-9]} $name _]]
        foreach port $ports {
            if {[dict exists $supplies $port]} {
                lappend words [dict get $supplies $port]
            } elseif {[dict exists $connected $port]} {
                lappend words [dict get $connected $port]
            } else {
                error "pin $port of $name ($ref) is not in the paths file"
            }
        }
        lappend lines [join [concat $words $ref]]
    }
    foreach net $path_nets {
        if {![dict exists $caps $net]} {
            error "no net $net in the SPEF"
        }
        lappend lines [format "C%s %s 0 %.6g" [node $net] [node $net] [dict get $caps $net]]
    }
    lappend lines [format "Cload %s 0 %.6g" [node $output_net] [expr {$load * 1e-12}]]
    set full [expr {$transition / 0.6}]
    if {$sense eq "^"} {
        set from 0
        set to $vdd
    } else {
        set from $vdd
        set to 0
    }
    set edge_start $path_sim::start
    lappend lines "Vdd vdd 0 $vdd" \
        [format "Vsource %s 0 PWL(0 %g %gn %g %gn %g)" [node $source_net] $from $edge_start $from \
            [expr {$edge_start + $full}] $to] \
        [format ".tran %gn %gn 0 %gn" [expr {$step / 5}] [expr {$edge_start + $tail}] $step]
    set subckts [lmap {ref item} $texts {lindex $item 0}]
    return [list $subckts $lines [node $source_net] [node $output_net]]
}

# Delay from the source's 50% crossing to the output's next crossing in the
# path's sense at clk_out, in s
proc path_sim::delay {table source output vdd edge} {
    set times [measure::column $table time]
    set ins [pulse::crossings $times [measure::column $table v($source)] $vdd 0 1]
    set outs [pulse::crossings $times [measure::column $table v($output)] $vdd 0 1]
    if {[llength $ins] != 1} {
        error "the source crosses 50% [llength $ins] times"
    }
    set sense [expr {$edge eq "rise"}]
    set from [lindex $ins 0 0]
    foreach crossing $outs {
        lassign $crossing time rising
        if {$time > $from} {
            if {$rising != $sense} {
                error "the output's first crossing is a [expr {$rising ? "rise" : "fall"}], not a $edge"
            }
            return [expr {$time - $from}]
        }
    }
    error "the output does not $edge after the source"
}

proc path_sim::main {corner_name paths_file spef dir} {
    global root
    set corner [project::corner $root $corner_name]
    set vdd [dict get $corner vdd]
    set models [kit::model_section [project::model_lib] [dict get $corner process]]
    set dump [read_paths $paths_file]
    set caps [read_spef $spef]
    file mkdir $dir
    foreach path [dict get $dump paths] {
        set name [dict get $path source]_[dict get $path edge]
        set folder [file join $dir $name]
        file delete -force $folder
        file mkdir $folder
        spice::write_init $folder
        lassign [deck $path $caps [dict get $dump conditions] $vdd] subckts lines source output
        set cells [file join $folder cells.spice]
        set fh [open $cells w]
        puts $fh [join $subckts \n]
        close $fh
        set header [spice::header "path $name at $corner_name" $models cells.spice [dict get $corner temp]]
        set deck [file join $folder deck.sp]
        spice::write $deck [concat $header $lines [list ".control" "set wr_singlescale" "set wr_vecnames" \
            "option numdgt=9" "run" "wrdata wave.txt v($source) v($output)" "quit" ".endc"]]
        spice::run $deck
        set table [measure::read_table [file join $folder wave.txt]]
        set delay [delay $table $source $output $vdd [dict get $path edge]]
        puts [format "path_sim: %s %s sta %.4f spice %.4f" [dict get $path source] [dict get $path edge] \
            [dict get $path arrival] [expr {$delay * 1e9}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh block/path_sim.tcl CORNER PATHS SPEF DIR"
        exit 2
    }
    if {[catch {path_sim::main {*}$argv} err]} {
        puts stderr "path_sim: $err"
        exit 1
    }
}
