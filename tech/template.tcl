namespace eval template {
    variable height 2.72
    variable site 0.46
    variable rail_m1 0.48      ;# met1 rail width
    variable rail_li 0.17      ;# li1 rail width
    variable bands {}          ;# name -> {layer datatype x_from x_to y_from y_to beyond}
    variable hints {nsdm NSDM psdm PSDM hvtp HVTP npc NPC}
    variable cell ""
    variable width 0
    variable ports {}          ;# name -> {class use}
}

# TABLE

proc template::read_table {path} {
    variable bands
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set bands {}
    set header 1
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {$header} {
            set header 0
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 8} {
            error "template row has [llength $fields] fields: $line"
        }
        dict set bands [lindex $fields 0] [lrange $fields 1 end]
    }
    foreach name {nwell nsdm psdm hvtp npc boundary} {
        if {![dict exists $bands $name]} {
            error "template table has no $name row"
        }
    }
}

# "W", "W+0.19" or a number, in um
proc template::x_value {text width} {
    if {[regexp {^W([+-][0-9.]+)?$} $text -> offset]} {
        if {$offset eq ""} {
            set offset 0
        }
        return [expr {$width + $offset}]
    }
    if {![string is double -strict $text]} {
        error "garbled template x value \"$text\""
    }
    return $text
}

proc template::band {name} {
    variable bands
    variable width
    lassign [dict get $bands $name] layer datatype x_from x_to y_from y_to
    return [list [x_value $x_from $width] $y_from [x_value $x_to $width] $y_to]
}

# CELL START

proc template::start {name sites} {
    variable cell
    variable width
    variable site
    variable height
    variable rail_m1
    variable rail_li
    variable ports
    set cell $name
    set width [expr {round($sites * $site * 1000) / 1000.0}]
    set ports {}

    load $name
    snap internal

    # Rails, with one mcon a site
    foreach {y net} [list 0 VGND $height VPWR] {
        set half_m1 [expr {$rail_m1 / 2.0}]
        set half_li [expr {$rail_li / 2.0}]
        wires::rect metal1 0 [expr {$y - $half_m1}] $width [expr {$y + $half_m1}]
        wires::rect locali 0 [expr {$y - $half_li}] $width [expr {$y + $half_li}]
        set cut [rules::get mcon.1]
        for {set i 0} {$i < $sites} {incr i} {
            set x [expr {($i + 0.5) * $site}]
            wires::rect mcon [expr {$x - $cut / 2}] [expr {$y - $cut / 2}] \
                [expr {$x + $cut / 2}] [expr {$y + $cut / 2}]
        }
    }

    # Well
    wires::rect nwell {*}[band nwell]
}

# LABELS AND PORTS

# Signal pin: a li1 square centred on a track grid point (x = 0.23 + 0.46 k, y = 0.17 + 0.34 k)
proc template::pin {name column row class} {
    variable ports
    set x [expr {0.23 + 0.46 * $column}]
    set y [expr {0.17 + 0.34 * $row}]
    set half [expr {[rules::get li.1] / 2.0}]
    set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    wires::rect locali {*}$box
    label_at $name locali $box
    dict set ports $name [list $class signal $box]
}

proc template::label_at {name type box} {
    lassign [wires::internal $box] x0 y0 x1 y1
    box values ${x0}i ${y0}i ${x1}i ${y1}i
    label $name FreeSans 0.1um 0 0 0 c $type
}

proc template::supply_labels {} {
    variable ports
    variable height
    variable site
    set half [expr {[rules::get li.1] / 2.0}]
    set x0 [expr {$site / 2 - $half}]
    set x1 [expr {$site / 2 + $half}]
    set bottom [list $x0 -$half $x1 $half]
    set top [list $x0 [expr {$height - $half}] $x1 [expr {$height + $half}]]
    label_at VGND metal1 $bottom
    label_at VPWR metal1 $top

    # Body labels one site over, so that each port label has a box of its own.
    # VNB sits on a scrap of pwell, as the kit's cells carry it.
    set body_bottom [list [expr {$x0 + $site}] -$half [expr {$x1 + $site}] $half]
    set body_top [list [expr {$x0 + $site}] [expr {$height - $half}] [expr {$x1 + $site}] [expr {$height + $half}]]
    label_at VPB nwell $body_top
    wires::rect pwell {*}$body_bottom
    label_at VNB pwell $body_bottom

    dict set ports VGND [list bidirectional ground $bottom]
    dict set ports VNB [list bidirectional ground $body_bottom]
    dict set ports VPB [list bidirectional power $body_top]
    dict set ports VPWR [list bidirectional power $top]
}

# FINISH

# Flattening drops cell properties, so the outline and the mask hints are set
# on the flattened cell, and GDS and LEF are written from it in this run. A
# saved .mag is never read back, because save writes the hints as empty strings.
proc template::finish {order gds_dir lef_dir} {
    variable cell
    variable width
    variable height
    variable hints
    variable ports

    supply_labels

    load $cell
    set draft ${cell}_draft
    cellname rename $cell $draft
    flatten $cell
    load $cell
    cellname delete $draft

    lassign [wires::internal [list 0 0 $width $height]] bx0 by0 bx1 by1
    property FIXED_BBOX "$bx0 $by0 $bx1 $by1"
    foreach {name layer} $hints {
        property MASKHINTS_$layer [join [wires::internal [band $name]] " "]
    }
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"

    # Port order as the kit's netlists give it
    set index 1
    foreach name $order {
        if {![dict exists $ports $name]} {
            error "$cell has no label for port $name"
        }
        lassign [dict get $ports $name] class use box
        lassign [wires::internal $box] x0 y0 x1 y1
        box values ${x0}i ${y0}i ${x1}i ${y1}i
        port $name make $index
        port $name class $class
        port $name use $use
        incr index
    }
    if {[dict size $ports] != [llength $order]} {
        error "$cell labels [dict keys $ports] do not match the port order $order"
    }

    file mkdir $gds_dir $lef_dir
    gds write [file join $gds_dir $cell.gds]
    lef write [file join $lef_dir $cell.lef]
}
