# MASTER SWAP IN THE ROUTED BLOCK

namespace eval swap {
    variable script [file join $t::root block swap run.sh]
    variable results [file join $t::root build block ux results sky130hd clkctrl_ux base]
    variable objects [file join $t::root build block ux objects sky130hd clkctrl_ux base]
    variable dir [t::rundir swap]
    variable from ux_dfrtn_1
    variable to ux_dfrtp_1
    variable stages {b_stage_a1.u b_stage_a2.u b_stage_b1.u b_stage_b2.u}
    variable outcome ""            ;# {status output seconds} of the swap of the routed block
}

proc swap::gds_files {} {
    set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    set files [list [file join $flow platforms sky130hd gds sky130_fd_sc_hd.gds]]
    return [concat $files [lsort [glob -nocomplain [file join $t::root build gds ux_*.gds]]]]
}

proc swap::lefs {} {
    variable objects
    set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    return [concat [list [file join $objects klayout_tech.lef] \
        [file join $flow platforms sky130hd lef sky130_fd_sc_hd_merged.lef]] \
        [lsort [glob [file join $t::root cells * ux_*.lef]]]]
}

proc swap::run {out from to pins {results ""}} {
    variable script
    variable objects
    if {$results eq ""} {
        set results $swap::results
    }
    set ::env(SWAP_LEFS) [lefs]
    set start [clock milliseconds]
    set status [catch {exec sh $script $results $objects $out $from $to $pins {*}[gds_files] 2>@1} output]
    return [list $status $output [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# DEF READING

# Components as name -> {master x y orient}, and pins as "inst pin" -> net
proc swap::read_def {path} {
    if {![file readable $path]} {
        error "no DEF $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set components {}
    foreach {- name master x y orient} [regexp -all -inline -line \
            {^\s*- (\S+) (\S+) \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+) ;} $text] {
        dict set components $name [list $master $x $y $orient]
    }
    set start [string first "\nNETS " $text]
    set end [string first "\nEND NETS" $text]
    if {$start < 0 || $end < 0} {
        error "garbled DEF $path: no NETS section"
    }
    set pins {}
    foreach statement [split [string range $text $start $end] ";"] {
        if {![regexp {^\s*-\s+(\S+)} $statement -> net]} continue
        foreach {- inst pin} [regexp -all -inline {\(\s*(\S+)\s+(\S+)\s*\)} $statement] {
            dict set pins [list $inst $pin] $net
        }
    }
    if {[dict size $components] == 0} {
        error "garbled DEF $path: no placed components"
    }
    return [list $components $pins]
}

# Faults of a swapped DEF against the routed one: each stage must have the
# new master in the old place, with CLK on the net that CLK_N had
proc swap::faults {before after} {
    variable stages
    variable to
    lassign [read_def $before] old_components old_pins
    lassign [read_def $after] new_components new_pins
    set faults {}
    foreach stage $stages {
        if {![dict exists $new_components $stage]} {
            lappend faults "$stage is missing"
            continue
        }
        lassign [dict get $old_components $stage] - x y orient
        lassign [dict get $new_components $stage] master nx ny norient
        if {$master ne $to} {
            lappend faults "$stage is $master"
        }
        if {[list $x $y $orient] ne [list $nx $ny $norient]} {
            lappend faults "$stage moved from $x $y $orient to $nx $ny $norient"
        }
        if {![dict exists $old_pins [list $stage CLK_N]]} {
            lappend faults "$stage had no CLK_N net"
        } elseif {![dict exists $new_pins [list $stage CLK]]} {
            lappend faults "$stage CLK is not connected"
        } elseif {[dict get $new_pins [list $stage CLK]] ne [dict get $old_pins [list $stage CLK_N]]} {
            lappend faults "$stage CLK is on [dict get $new_pins [list $stage CLK]], not [dict get $old_pins [list $stage CLK_N]]"
        }
        foreach pin {D RESET_B Q} {
            set old [expr {[dict exists $old_pins [list $stage $pin]] ? [dict get $old_pins [list $stage $pin]] : ""}]
            set new [expr {[dict exists $new_pins [list $stage $pin]] ? [dict get $new_pins [list $stage $pin]] : ""}]
            if {$old ne $new} {
                lappend faults "$stage $pin moved from \"$old\" to \"$new\""
            }
        }
    }
    return $faults
}

proc swap::outcome {} {
    variable outcome
    variable dir
    variable from
    variable to
    if {$outcome eq ""} {
        set outcome [run [file join $dir swapped] $from $to CLK_N=CLK]
        puts "      swap of the routed block: [lindex $outcome 2] s"
    }
    lassign $outcome status output
    if {$status} {
        error "the swap failed: [string range $output end-600 end]"
    }
    return [file join $dir swapped]
}

# THE ROUTED BLOCK

t::case swap.stages_take_the_rising_flop {
    set out [swap::outcome]
    set faults [swap::faults [file join $swap::results 6_final.def] [file join $out 6_final.def]]
    if {[llength $faults] > 0} {
        error [join $faults "; "]
    }
    expr 1
}
# Every instance of the routed GDS, the four stages taken as the new master,
# must stand in the streamed one with the same transformation
t::case swap.gds_streamed {
    set out [swap::outcome]
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set script {
import sys
import collections
import klayout.db as db

def placements(path, rename):
    layout = db.Layout()
    layout.read(path)
    found = collections.Counter()
    for inst in layout.top_cell().each_inst():
        name = rename.get(inst.cell.name, inst.cell.name)
        found[(name, str(inst.dcplx_trans))] += 1
    return found

before = placements(sys.argv[1], {sys.argv[3]: sys.argv[4]})
after = placements(sys.argv[2], {})
print(sum((before - after).values()), sum((after - before).values()))
}
    set result [exec $python - [file join $swap::results 6_final.gds] [file join $out 6_final.gds] $swap::from $swap::to << $script]
    lassign $result missing extra
    if {$missing != 0 || $extra != 0} {
        error "$missing instances of the routed GDS are not in the streamed one, and $extra are new there"
    }
    expr 1
}

# FAULTS OF THE SWAP AND ITS CHECK

t::case swap.moved_stage_found {
    set out [swap::outcome]
    set moved [file join $swap::dir moved.def]
    set fh [open [file join $out 6_final.def]]
    set text [read $fh]
    close $fh
    regsub {(- b_stage_b1\.u \S+ \+ PLACED \( )(\d+)} $text {\1999} text
    set fh [open $moved w]
    puts -nonewline $fh $text
    close $fh
    set faults [swap::faults [file join $swap::results 6_final.def] $moved]
    expr {[llength $faults] == 1 && [string match "b_stage_b1.u moved from *" [lindex $faults 0]]}
}
t::case swap.unswapped_stage_found {
    set faults [swap::faults [file join $swap::results 6_final.def] [file join $swap::results 6_final.def]]
    expr {[llength $faults] == 8 && [string match "b_stage_a1.u is ux_dfrtn_1" [lindex $faults 0]]
        && [string match "b_stage_a1.u CLK is not connected" [lindex $faults 1]]}
}
t::fails swap.def_missing {no DEF *} {
    swap::read_def [file join $swap::dir absent.def]
}
t::fails swap.def_without_nets {garbled DEF *: no NETS section} {
    set path [file join $swap::dir no_nets.def]
    set fh [open $path w]
    puts $fh "COMPONENTS 1 ;\n    - u1 ux_dfrtp_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS"
    close $fh
    swap::read_def $path
}
t::case swap.unknown_master_fails {
    lassign [swap::run [file join $swap::dir unknown] $swap::from ux_nokit_1 CLK_N=CLK] status output
    expr {$status && [string match "*no master ux_nokit_1*" $output]}
}
t::case swap.absent_master_fails {
    lassign [swap::run [file join $swap::dir absent] sky130_fd_sc_hd__dfrtn_1 $swap::to CLK_N=CLK] status output
    expr {$status && [string match "*no instance of sky130_fd_sc_hd__dfrtn_1*" $output]}
}
t::case swap.garbled_pins_fail {
    lassign [swap::run [file join $swap::dir garbled] $swap::from $swap::to CLK_N-CLK] status output
    expr {$status && [string match "*garbled pin pair*" $output]}
}
t::case swap.missing_database_fails {
    lassign [swap::run [file join $swap::dir missing] $swap::from $swap::to CLK_N=CLK [file join $swap::dir nothing]] status output
    expr {$status != 0}
}

# ONE FOOTPRINT

# The LEF of each flop with its clock pin's name made neutral
proc swap::abstract {path clock} {
    if {![file readable $path]} {
        error "no LEF $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    regsub -all [file rootname [file tail $path]] $text CELL text
    regsub -all "(PIN|END) $clock\\M" $text {\1 CLOCK} text
    return $text
}

t::case swap.flops_share_pins_and_metal {
    set rising [swap::abstract [file join $t::root cells dfrtp ux_dfrtp_1.lef] CLK]
    set falling [swap::abstract [file join $t::root cells dfrtn ux_dfrtn_1.lef] CLK_N]
    expr {$rising eq $falling}
}
t::case swap.footprint_difference_found {
    set rising [swap::abstract [file join $t::root cells dfrtp ux_dfrtp_1.lef] CLK]
    set falling [swap::abstract [file join $t::root cells dfrtn ux_dfrtn_1.lef] CLK_N]
    regsub {RECT 0\.085 } $falling {RECT 0.090 } falling
    expr {$rising ne $falling}
}
t::fails swap.lef_missing {no LEF *} {
    swap::abstract [file join $swap::dir absent.lef] CLK
}
