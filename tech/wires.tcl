namespace eval wires {
    # cut: upper layer, cut width and spacing tags, enclosure tags of the
    # lower and the upper layer (all round, one direction).
    # The tech file has no rule for li around mcon, because Magic's mcon type
    # carries its own li (exact_overlap mcon/li), so the cuts may reach the
    # edge of the li shape.
    # Taps take licon.5a all round as well, although the tech file checks
    # only licon.7 on them.
    variable cuts {
        ndc  {locali licon.1 licon.2 {licon.5a licon.5c} {{} li.5}}
        pdc  {locali licon.1 licon.2 {licon.5a licon.5c} {{} li.5}}
        nsc  {locali licon.1 licon.2 {licon.5a licon.7}  {{} li.5}}
        psc  {locali licon.1 licon.2 {licon.5a licon.7}  {{} li.5}}
        pc   {locali licon.1 licon.2 {licon.8 licon.8a}  {{} li.5}}
        mcon {metal1 mcon.1  mcon.2  {{} {}}             {met1.4 met1.5}}
    }

    variable areas {
        li     {locali li.6}
        metal1 {metal1 met1.6}
    }
}

# An empty tag is a zero enclosure.
proc wires::rule {tag} {
    if {$tag eq ""} {
        return 0
    }
    return [rules::to_internal [rules::get $tag]]
}

proc wires::internal {coords} {
    set units {}
    foreach value $coords {
        lappend units [rules::to_internal $value]
    }
    return $units
}

proc wires::microns {units} {
    set coords {}
    foreach value $units {
        lappend coords [rules::from_internal $value]
    }
    return $coords
}

# Coordinates carry the internal-unit suffix, so the snap setting does not matter.
proc wires::paint_internal {type llx lly urx ury} {
    box values ${llx}i ${lly}i ${urx}i ${ury}i
    paint $type
}

# PAINT

proc wires::rect {type llx lly urx ury} {
    if {[tech layers $type] eq ""} {
        error "unknown Magic type \"$type\""
    }
    lassign [internal [list $llx $lly $urx $ury]] x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty rectangle $llx $lly $urx $ury"
    }
    paint_internal $type $x0 $y0 $x1 $y1
    return [list $llx $lly $urx $ury]
}

# CONTACT ARRAY

# Cuts that fit in a span with the enclosure at both ends
proc wires::fit {span enclosure width space} {
    set room [expr {$span - 2 * $enclosure}]
    if {$room < $width} {
        return 0
    }
    return [expr {($room + $space) / ($width + $space)}]
}

proc wires::contact_array {cut llx lly urx ury} {
    variable cuts
    if {![dict exists $cuts $cut]} {
        error "unknown contact type \"$cut\", expected one of: [dict keys $cuts]"
    }
    lassign [dict get $cuts $cut] upper width_tag space_tag lower_tags upper_tags

    lassign [internal [list $llx $lly $urx $ury]] x0 y0 x1 y1
    set region_width [expr {$x1 - $x0}]
    set region_height [expr {$y1 - $y0}]

    set width [rule $width_tag]
    set space [rule $space_tag]
    lassign [lmap tag $lower_tags {rule $tag}] lower_all lower_one
    lassign [lmap tag $upper_tags {rule $tag}] upper_all upper_one
    set lower_one [expr {max($lower_all, $lower_one)}]
    set upper_one [expr {max($upper_all, $upper_one)}]

    # One-direction enclosure along x, then along y
    set across_x [list \
        [fit $region_width $lower_one $width $space] \
        [fit $region_height $lower_all $width $space]]
    set across_y [list \
        [fit $region_width $lower_all $width $space] \
        [fit $region_height $lower_one $width $space]]
    set count_x [expr {[lindex $across_x 0] * [lindex $across_x 1]}]
    set count_y [expr {[lindex $across_y 0] * [lindex $across_y 1]}]

    # On a tie the larger enclosure goes along the long side of the region
    if {$count_x > $count_y || ($count_x == $count_y && $region_width > $region_height)} {
        lassign $across_x columns rows
        set long_axis x
    } else {
        lassign $across_y columns rows
        set long_axis y
    }
    set count [expr {$columns * $rows}]
    if {$count == 0} {
        error "no $cut cut fits in $llx $lly $urx $ury"
    }

    # Cut array centred in the region
    set array_width [expr {$columns * $width + ($columns - 1) * $space}]
    set array_height [expr {$rows * $width + ($rows - 1) * $space}]
    set ax0 [expr {$x0 + ($region_width - $array_width) / 2}]
    set ay0 [expr {$y0 + ($region_height - $array_height) / 2}]
    set ax1 [expr {$ax0 + $array_width}]
    set ay1 [expr {$ay0 + $array_height}]

    # Upper layer extends along the longer side of the array
    if {$array_width > $array_height} {
        set long_axis x
    } elseif {$array_height > $array_width} {
        set long_axis y
    }
    if {$long_axis eq "x"} {
        set grow_x $upper_one
        set grow_y $upper_all
    } else {
        set grow_x $upper_all
        set grow_y $upper_one
    }
    set top [list \
        [expr {$ax0 - $grow_x}] [expr {$ay0 - $grow_y}] \
        [expr {$ax1 + $grow_x}] [expr {$ay1 + $grow_y}]]

    # Upper layer first, then the contact type over it
    paint_internal $upper {*}$top
    paint_internal $cut $ax0 $ay0 $ax1 $ay1

    return [list [microns $top] $count]
}

# MINIMUM AREA

proc wires::min_area {layer llx lly urx ury direction} {
    variable areas
    if {![dict exists $areas $layer]} {
        error "unknown layer \"$layer\", expected one of: [dict keys $areas]"
    }
    if {$direction ni {n s e w ns ew}} {
        error "unknown direction \"$direction\", expected n, s, e, w, ns or ew"
    }
    lassign [dict get $areas $layer] type tag

    lassign [internal [list $llx $lly $urx $ury]] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    if {$width <= 0 || $height <= 0} {
        error "empty rectangle $llx $lly $urx $ury"
    }

    set unit [rules::from_internal 1]
    set minimum [expr {int(ceil([rules::get $tag] / ($unit * $unit) - 1e-6))}]

    if {$width * $height < $minimum} {
        if {$direction in {n s ns}} {
            set extra [expr {($minimum + $width - 1) / $width - $height}]
        } else {
            set extra [expr {($minimum + $height - 1) / $height - $width}]
        }
        set half [expr {($extra + 1) / 2}]
        switch $direction {
            n  {incr y1 $extra}
            s  {incr y0 -$extra}
            e  {incr x1 $extra}
            w  {incr x0 -$extra}
            ns {incr y0 -$half; incr y1 $half}
            ew {incr x0 -$half; incr x1 $half}
        }
    }

    paint_internal $type $x0 $y0 $x1 $y1
    return [microns [list $x0 $y0 $x1 $y1]]
}

# DIFFUSION CONTACT COLUMN

# Cuts at the contact pitch, 0.08 um inside the ends of a li strip as wide
# as a cut, centred on xc
proc wires::diffusion_cuts {type xc ylo yhi} {
    set cut [rules::get licon.1]
    set pitch [expr {$cut + [rules::get licon.2]}]
    set half [expr {$cut / 2.0}]
    set inner [expr {$yhi - $ylo - 0.16}]
    set count [expr {max(1, int(floor(($inner - $cut) / $pitch + 1e-6)) + 1)}]
    set first [expr {($ylo + $yhi) / 2.0 - (($count - 1) * $pitch + $cut) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set y0 [expr {round(($first + $i * $pitch) * 1000) / 1000.0}]
        rect $type [expr {$xc - $half}] $y0 [expr {$xc + $half}] [expr {$y0 + $cut}]
    }
    rect locali [expr {$xc - $half}] $ylo [expr {$xc + $half}] $yhi
}
