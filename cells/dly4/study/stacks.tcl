set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
source [file join $root char char.tcl]

namespace eval stacks {
    variable cell ux_dly4_1
    variable reference sky130_fd_sc_hd__dlygate4sd3_1
    variable ports {A VGND VNB VPB VPWR X}
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable wires {0.4 0.8}                ;# fF on every internal node
    variable drawn b3                       ;# arrangement whose devices are dropped
    variable drop_wire 0.4
    variable dir [file join $::root build study_dly4]

    # Gate pitches and the edge allowance, um
    variable pitch {c 0.42 u 0.36 b 0.94}
    variable edge 0.47

    # Diffusion beside a gate: an end contact and half a shared contact as in
    # the extracted cells, and half the stack node that the 0.36 um pitch
    # leaves. Each is a length in um and the W edges its perimeter counts.
    variable diffusion {e {0.26 2} s {0.135 1} u {0.105 1}}
}

# ARRANGEMENTS

# Each arrangement gives its gate columns, the pitches between them and its
# devices as {name drain gate source type W drain_diffusion source_diffusion}.
# In a stack the device at the supply ends in A.
proc stacks::arrangements {} {
    set list {}

    lappend list previous {
        text "previous cell: inv, 1p/2n with MS shared, inv, inv"
        columns {A n1 n1 n2 n3}
        pitches {c c b b}
        devices {
            {MP1 n1 A VPWR p 1.0 e s}
            {MN1 n1 A VGND n 0.42 e s}
            {MP2 n2 n1 VPWR p 0.42 e s}
            {MN2 n2 n1 vg n 0.42 e s}
            {MS vg n1 VGND n 0.42 s s}
            {MP3 n3 n2 VPWR p 1.0 e s}
            {MN3 n3 n2 VGND n 0.65 e e}
            {MPX X n3 VPWR p 1.0 e s}
            {MNX X n3 vg n 0.65 e e}
        }
    }

    foreach {name text first_p first_n stack_n out_p out_n} {
        a  "inv, 2-high, 2-high, inv at minimum W"  1.0  0.42 0.42 1.0  0.65
        b1 "a with input inverter 0.42/0.42"        0.42 0.42 0.42 1.0  0.65
        b2 "b1 with stack nfets 0.36"               0.42 0.42 0.36 1.0  0.65
        b3 "b1 with stack nfets 0.65"               0.42 0.42 0.65 1.0  0.65
        b4 "b3 with output inverter 0.84/0.55"      0.42 0.42 0.65 0.84 0.55
    } {
        set devices [list \
            [list MP1 n1 A VPWR p $first_p e s] \
            [list MN1 n1 A VGND n $first_n e s]]
        foreach stage {2 3} in {n1 n2} {
            set out n$stage
            lappend devices \
                [list MP${stage}A p$stage $in VPWR p 0.42 u s] \
                [list MP${stage}B $out $in p$stage p 0.42 e u] \
                [list MN${stage}A m$stage $in VGND n $stack_n u s] \
                [list MN${stage}B $out $in m$stage n $stack_n e u]
        }
        lappend devices [list MPX X n3 VPWR p $out_p e s] [list MNX X n3 VGND n $out_n e s]
        lappend list $name [dict create text $text columns {A n1 n1 n2 n2 n3} \
            pitches {c u b u c} devices $devices]
    }

    # The previous layout's five columns. The pfet under MS makes the second
    # pull-up two high, and the output reaches the shared nodes on metal1.
    foreach {name text shared_p} {
        c1 "inv, 2-high with MS shared by the output pull-down, inv, inv" 0
        c2 "c1 with MPS shared by the output pull-up as well"             1
    } {
        set devices {
            {MP1 n1 A VPWR p 1.0 e s}
            {MN1 n1 A VGND n 0.42 e s}
            {MPS pv n1 VPWR p 0.42 s s}
            {MP2 n2 n1 pv p 0.42 e s}
            {MS vg n1 VGND n 0.42 s s}
            {MN2 n2 n1 vg n 0.42 e s}
            {MP3 n3 n2 VPWR p 0.42 e s}
            {MN3 n3 n2 VGND n 0.42 e e}
            {MNX X n3 vg n 0.65 e e}
        }
        if {$shared_p} {
            lappend devices {MPX X n3 pv p 1.0 e e}
        } else {
            lappend devices {MPX X n3 VPWR p 1.0 e s}
        }
        lappend list $name [dict create text $text columns {A n1 n1 n2 n3} \
            pitches {c c b b} devices $devices]
    }
    return $list
}

proc stacks::width {pitches} {
    variable pitch
    variable edge
    set total [expr {2 * $edge}]
    foreach kind $pitches {
        set total [expr {$total + [dict get $pitch $kind]}]
    }
    return $total
}

# Nets that are neither ports nor stage outputs: the stack nodes
proc stacks::stack_nets {devices} {
    variable ports
    set nets {}
    foreach device $devices {
        foreach net [list [lindex $device 1] [lindex $device 3]] {
            if {$net ni $ports && $net ni {n1 n2 n3} && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Drops a device and joins its drain and source, keeping the stage output
# or supply name, so the device next to the supply shorts its stack node
# to that supply
proc stacks::drop {devices name} {
    set kept {}
    set found ""
    foreach device $devices {
        if {[lindex $device 0] eq $name} {
            set found $device
        } else {
            lappend kept $device
        }
    }
    if {$found eq ""} {
        error "no device $name to drop"
    }
    lassign $found - drain - source
    set inner [stack_nets [list $found]]
    if {[llength $inner] != 1} {
        error "$name is not a stacked device"
    }
    set outer [expr {$inner eq $drain ? $source : $drain}]
    set joined {}
    foreach device $kept {
        foreach index {1 3} {
            if {[lindex $device $index] eq $inner} {
                lset device $index $outer
            }
        }
        lappend joined $device
    }
    return $joined
}

# Stacked devices that can be dropped. Where a stack node is shared by
# more than two devices, only the device at the supply can go.
proc stacks::droppable {devices} {
    set names {}
    foreach device $devices {
        set inner [stack_nets [list $device]]
        if {[llength $inner] != 1} continue
        set count 0
        foreach other $devices {
            if {$inner in [list [lindex $other 1] [lindex $other 3]]} {
                incr count
            }
        }
        if {$count == 2 || [lindex $device 3] in {VPWR VGND}} {
            lappend names [lindex $device 0]
        }
    }
    return $names
}

# NETLISTS

proc stacks::subckt {devices wire} {
    variable cell
    variable ports
    variable diffusion
    set lines [list ".subckt $cell [join $ports]"]
    foreach device $devices {
        lassign $device name drain gate source type width dkind skind
        if {$type eq "p"} {
            set model sky130_fd_pr__pfet_01v8_hvt
            set bulk VPB
        } elseif {$width < 0.42} {
            set model sky130_fd_pr__special_nfet_01v8
            set bulk VNB
        } else {
            set model sky130_fd_pr__nfet_01v8
            set bulk VNB
        }
        lassign [dict get $diffusion $dkind] dlen dedges
        lassign [dict get $diffusion $skind] slen sedges
        lappend lines [format "X%s %s %s %s %s %s w=%g l=0.15 ad=%.4g pd=%.4g as=%.4g ps=%.4g" \
            $name $drain $gate $source $bulk $model $width \
            [expr {$dlen * $width}] [expr {2 * $dlen + $dedges * $width}] \
            [expr {$slen * $width}] [expr {2 * $slen + $sedges * $width}]]
    }
    foreach net [concat {n1 n2 n3} [stack_nets $devices]] {
        if {[lsearch -index 1 $devices $net] >= 0 || [lsearch -index 3 $devices $net] >= 0} {
            lappend lines "Cw_$net $net VGND ${wire}f"
        }
    }
    lappend lines ".ends $cell"
    return $lines
}

proc stacks::write_lines {path lines} {
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}

# BENCH

# One run in its own folder on the char arc bench, with delays and slews in
# ps and the energy per cycle in fJ. The half period allows 40 ns/pF of load,
# twice what char allows, because a weak stage ahead of the output leaves a
# slow tail at the heaviest ss load.
proc stacks::simulate {name corner_name netlist cell loads {slew_index 3}} {
    variable dir
    variable reference
    set corner [project::corner $::root $corner_name]
    set vdd [dict get $corner vdd]
    lassign [kit::axes [project::kit_lib $corner_name] $reference] slews
    set slew [lindex $slews $slew_index]
    set hold [expr {$slew * 1e-9 / 0.6 + 4e-9 + 40e-9 * [tcl::mathfunc::max {*}$loads]}]
    set folder [file join $dir $corner_name $name]
    file mkdir $folder
    spice::write_init $folder
    set models [kit::model_section [project::model_lib] [dict get $corner process]]
    set header [spice::header "$cell $name at $corner_name" $models $netlist [dict get $corner temp]]
    set deck [file join $folder deck.sp]
    char::arc_deck $deck $header $cell [spice::ports $netlist $cell] A {} $vdd [list $slew] $loads X $hold
    spice::run $deck
    set wave [file join $folder wave.txt]
    set arcs [char::measure_arc [measure::read_table $wave] [list $slew] $loads $vdd positive_unate $hold]
    file delete $wave

    # Internal energies leave out the load's C V^2
    set results {}
    foreach load $loads rise [dict get $arcs cell_rise] fall [dict get $arcs cell_fall] \
        rise_slew [dict get $arcs rise_transition] fall_slew [dict get $arcs fall_transition] \
        rise_power [dict get $arcs rise_power] fall_power [dict get $arcs fall_power] {
        lappend results [dict create load $load rise [expr {$rise * 1e3}] fall [expr {$fall * 1e3}] \
            rise_slew [expr {$rise_slew * 1e3}] fall_slew [expr {$fall_slew * 1e3}] \
            energy [expr {($rise_power + $fall_power + $load * $vdd * $vdd) * 1e3}]]
    }
    return $results
}

proc stacks::cell_netlist {name corner_name devices wire} {
    variable dir
    set folder [file join $dir $corner_name $name]
    file mkdir $folder
    set path [file join $folder cell.sp]
    write_lines $path [subckt $devices $wire]
    return $path
}

# RUNS

proc stacks::loads {corner_name} {
    variable reference
    lassign [kit::axes [project::kit_lib $corner_name] $reference] - loads
    return $loads
}

proc stacks::run_all {} {
    variable corners
    variable wires
    variable cell
    variable reference
    variable drawn
    variable drop_wire
    variable dir
    set results {}

    foreach corner $corners {
        set middle [lindex [loads $corner] 3]
        set netlist [file join $::root build extracted $reference.spice]
        dict set results reference $corner [lindex [simulate reference $corner $netlist $reference [list $middle]] 0]
        foreach {name arrangement} [arrangements] {
            foreach wire $wires {
                set run ${name}_w$wire
                set netlist [cell_netlist $run $corner [dict get $arrangement devices] $wire]
                dict set results arrangement $name $corner $wire \
                    [lindex [simulate $run $corner $netlist $cell [list $middle]] 0]
            }
        }
    }

    # Dropped devices
    set devices [dict get [dict get [arrangements] $drawn] devices]
    foreach corner $corners {
        set axis [loads $corner]
        set points [list [lindex $axis 0] [lindex $axis 3] [lindex $axis end]]
        set heavy [lindex $axis end]
        foreach name [concat none [droppable $devices]] {
            set run ${drawn}_drop_$name
            set netlist [cell_netlist $run $corner \
                [expr {$name eq "none" ? $devices : [drop $devices $name]}] $drop_wire]
            set middle [simulate $run $corner $netlist $cell $points]
            set slowest [simulate ${run}_slowest $corner $netlist $cell [list $heavy] end]
            dict set results drop $name $corner [concat $middle $slowest]
        }
    }

    set fh [open [file join $dir results.tcl] w]
    puts $fh $results
    close $fh
    return $results
}

# REPORT

proc stacks::report {results} {
    variable corners
    variable wires
    variable drawn
    variable drop_wire
    set lines {}
    lappend lines "| Arrangement | Schematic | Columns | Width (um) | Corner | Rise, 0.4 fF (ps) | Fall, 0.4 fF (ps) | Rise, 0.8 fF (ps) | Fall, 0.8 fF (ps) | Rise slew, 0.4 fF (ps) | Fall slew, 0.4 fF (ps) | Energy per cycle, 0.4 fF (fJ) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach {name arrangement} [arrangements] {
        foreach corner $corners {
            set row [list $name [dict get $arrangement text] [llength [dict get $arrangement columns]] \
                [format %.2f [width [dict get $arrangement pitches]]] $corner]
            foreach wire $wires {
                set point [dict get $results arrangement $name $corner $wire]
                lappend row [format %.1f [dict get $point rise]] [format %.1f [dict get $point fall]]
            }
            set point [dict get $results arrangement $name $corner [lindex $wires 0]]
            lappend row [format %.1f [dict get $point rise_slew]] [format %.1f [dict get $point fall_slew]] \
                [format %.2f [dict get $point energy]]
            lappend lines "| [join $row { | }] |"
        }
    }
    foreach corner $corners {
        set point [dict get $results reference $corner]
        lappend lines [format "| dlygate4sd3_1 | extracted | - | 3.68 | %s | %.1f | %.1f | | | %.1f | %.1f | %.2f |" \
            $corner [dict get $point rise] [dict get $point fall] \
            [dict get $point rise_slew] [dict get $point fall_slew] [dict get $point energy]]
    }
    lappend lines ""

    set axis {}
    foreach corner $corners {
        lappend axis [join [lmap point [lrange [dict get $results drop none $corner] 0 end-1] \
            {format %.3g [expr {1000 * [dict get $point load]}]}] " / "]
    }
    lappend lines "Dropped devices of $drawn, $drop_wire fF wiring, loads [join $axis { and }] fF at the middle slew, then the heaviest load at the slowest slew"
    lappend lines "| Dropped | Corner | Rise (ps) | Rise change (%) | Fall (ps) | Fall change (%) |"
    lappend lines "|---|---|---|---|---|---|"
    foreach {name by_corner} [dict get $results drop] {
        foreach corner $corners {
            set row [list $name $corner]
            foreach edge {rise fall} {
                set delays {}
                set changes {}
                foreach point [dict get $by_corner $corner] base [dict get $results drop none $corner] {
                    set old [dict get $base $edge]
                    set new [dict get $point $edge]
                    lappend delays [format %.1f $new]
                    lappend changes [format %+.1f [expr {100 * ($new - $old) / $old}]]
                }
                lappend row [join $delays " / "] [join $changes " / "]
            }
            lappend lines "| [join $row { | }] |"
        }
    }
    return [join $lines \n]
}

file mkdir $stacks::dir
if {[lindex $argv 0] eq "report"} {
    set fh [open [file join $stacks::dir results.tcl]]
    set results [read $fh]
    close $fh
} else {
    set results [stacks::run_all]
}
set text [stacks::report $results]
stacks::write_lines [file join $stacks::dir report.md] [list $text]
puts $text
