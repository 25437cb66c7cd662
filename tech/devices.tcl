namespace eval devices {
    variable serial 0

    # generator, gate type, diffusion type, diffusion contact type
    variable kinds {
        n {sky130::sky130_fd_pr__nfet_01v8     scnfet    ndiff ndc}
        p {sky130::sky130_fd_pr__pfet_01v8_hvt scpfethvt pdiff pdc}
    }
}

# GENERATOR PARAMETERS

# The generator's own rule set is merged under these. Its default gate to
# contact distance gives a 0.44 um contacted pitch, and its wmin raises a
# 0.36 um standard-cell nfet to 0.42, so both come from the rules here.
proc devices::parameters {kind w l} {
    variable kinds
    set gate [lindex [dict get $kinds $kind] 1]
    set cut [rules::get licon.1]
    set to_gate [rules::get licon.11 "standard cell"]
    return [list w $w l $l nf 1 m 1 guard 0 gate_type $gate wmin $w \
        gate_to_diffcont [expr {$to_gate + $cut / 2.0}] \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0]
}

# Diffusion past the gate edge at a contacted end
proc devices::end_extension {} {
    return [expr {[rules::get licon.11 "standard cell"] + [rules::get licon.1] + [rules::get licon.5a]}]
}

# ONE DEVICE IN A SCRATCH CELL

# Sides are "bare" (contact and li removed, diffusion painted back) or a
# window {ylo yhi} relative to the gate centre that the contact and its li
# are cut to. A reach clips everything beyond that distance from the gate
# centre, so that neighbours in a row meet edge to edge.
proc devices::fet {kind w l args} {
    variable kinds
    variable serial
    array set option {-left {} -right {} -reach_left {} -reach_right {}}
    array set option $args
    if {![dict exists $kinds $kind]} {
        error "unknown device kind \"$kind\", expected one of: [dict keys $kinds]"
    }
    lassign [dict get $kinds $kind] generator gate diffusion contact

    set name uxdev[incr serial]
    load $name
    box values 0 0 0 0
    magic::gencell $generator device {*}[parameters $kind $w $l]
    flatten -doinplace device

    # Wells come from the template
    set far [rules::to_internal 10]
    box values -${far}i -${far}i ${far}i ${far}i
    erase nwell
    erase pwell

    set gate_box [extent $gate]
    lassign $gate_box gx0 gy0 gx1 gy1
    lassign [extent $diffusion] dx0 dy0 dx1 dy1
    set cx [expr {($gx0 + $gx1) / 2}]
    set cy [expr {($gy0 + $gy1) / 2}]

    foreach side {left right} {
        if {$side eq "left"} {
            set x0 -$far
            set x1 $gx0
        } else {
            set x0 $gx1
            set x1 $far
        }
        set mode $option(-$side)
        if {$mode eq "bare"} {
            box values ${x0}i -${far}i ${x1}i ${far}i
            erase $contact
            erase locali
            box values [expr {max($x0, $dx0)}]i ${gy0}i [expr {min($x1, $dx1)}]i ${gy1}i
            paint $diffusion
        } elseif {$mode ne ""} {
            lassign $mode low high
            set low [expr {$cy + [rules::to_internal $low]}]
            set high [expr {$cy + [rules::to_internal $high]}]
            foreach band [list [list -$far $low] [list $high $far]] {
                lassign $band y0 y1
                box values ${x0}i ${y0}i ${x1}i ${y1}i
                erase $contact
                erase locali
                set py0 [expr {max($y0, $dy0)}]
                set py1 [expr {min($y1, $dy1)}]
                if {$py1 > $py0} {
                    box values [expr {max($x0, $dx0)}]i ${py0}i [expr {min($x1, $dx1)}]i ${py1}i
                    paint $diffusion
                }
            }
        }
    }

    # Free ends stop licon.5a past the contact, where the generator leaves
    # licon.5c. A neighbour's side is filled out to the reach, because a wide
    # pitch leaves a gap in the generated diffusion.
    set end [expr {[rules::to_internal $l] / 2 + [rules::to_internal [end_extension]]}]
    foreach side {left right} {
        if {$option(-reach_$side) eq ""} {
            set option(-reach_$side) [rules::from_internal $end]
            continue
        }
        set reach [rules::to_internal $option(-reach_$side)]
        if {$side eq "left" && $cx - $reach < $dx0} {
            box values [expr {$cx - $reach}]i ${gy0}i ${dx0}i ${gy1}i
            paint $diffusion
        } elseif {$side eq "right" && $cx + $reach > $dx1} {
            box values ${dx1}i ${gy0}i [expr {$cx + $reach}]i ${gy1}i
            paint $diffusion
        }
    }

    if {$option(-reach_left) ne ""} {
        set edge [expr {$cx - [rules::to_internal $option(-reach_left)]}]
        box values -${far}i -${far}i ${edge}i ${far}i
        erase
    }
    if {$option(-reach_right) ne ""} {
        set edge [expr {$cx + [rules::to_internal $option(-reach_right)]}]
        box values ${edge}i -${far}i ${far}i ${far}i
        erase
    }

    return [list $name $cx $cy]
}

# Bounding box of one type in the current cell, in internal units
proc devices::extent {type} {
    set far [rules::to_internal 10]
    select clear
    box values -${far}i -${far}i ${far}i ${far}i
    select area $type
    set bbox [select bbox]
    select clear
    if {[lindex $bbox 2] - [lindex $bbox 0] <= 1} {
        error "no $type in [cellname list self]"
    }
    return $bbox
}

# Copy a scratch device into the edit cell with its gate centre at x y (um)
proc devices::place {device target x y} {
    lassign $device name cx cy
    load $target
    set px [rules::to_internal $x]
    set py [rules::to_internal $y]
    box values ${px}i ${py}i ${px}i ${py}i
    getcell $name child ${cx}i ${cy}i parent ${px}i ${py}i
    identify placed_$name
    flatten -doinplace placed_$name
    select clear
    if {[cellname list children $target] ne ""} {
        error "$name did not flatten into $target"
    }
}

# ROWS AND STACKS

# Gates at the x centres given, one diffusion row at gate centre y. Each of
# the n+1 diffusion regions is "bare" or a contact window {ylo yhi} in cell
# coordinates. Neighbours are clipped halfway between their gates, so inner
# contacts of a row are built from two halves.
proc devices::row {target kind w l y gates regions} {
    set count [llength $gates]
    if {[llength $regions] != $count + 1} {
        error "a row of $count gates needs [expr {$count + 1}] regions"
    }
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $gates $i]
        set options {}
        foreach side {left right} region [lrange $regions $i [expr {$i + 1}]] {
            if {$region eq "bare"} {
                lappend options -$side bare
            } else {
                lassign $region low high
                lappend options -$side [list \
                    [expr {$low - $y}] [expr {$high - $y}]]
            }
        }
        if {$i > 0} {
            lappend options -reach_left [expr {($x - [lindex $gates $i-1]) / 2.0}]
        }
        if {$i < $count - 1} {
            lappend options -reach_right [expr {([lindex $gates $i+1] - $x) / 2.0}]
        }
        place [fet $kind $w $l {*}$options] $target $x $y
    }
}

# ROW DEVICE WITH BARE SIDES

# The nfet diffusion starts at the bottom of the n row and the pfet
# diffusion ends at the top of the p row, so devices of different width
# line up. An empty reach keeps the generator's free end. The reaches place
# each step between diffusion widths 0.25 um from the wider gate (poly.7)
# and 0.075 um from the narrower one (poly.4). Contacts are drawn separately.
proc devices::bare {target kind w xc reach_left reach_right} {
    if {$kind eq "n"} {
        set y [expr {0.235 + $w / 2.0}]
    } else {
        set y [expr {2.485 - $w / 2.0}]
    }
    set options {-left bare -right bare}
    if {$reach_left ne ""} {
        lappend options -reach_left $reach_left
    }
    if {$reach_right ne ""} {
        lappend options -reach_right $reach_right
    }
    place [fet $kind $w 0.15 {*}$options] $target $xc $y
}
