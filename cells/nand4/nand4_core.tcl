# Poly, contacts and li of the four-input NAND, shared by ux_nand4_1 and
# ux_and4_2. Coordinates are those of ux_nand4_1 (gates A B C D left to
# right, VGND contact left, output right); with mirror set the block is
# flipped about x = 1.15 so that the output sits at the left.

namespace eval nand4 {
    variable width 2.30
    variable gates {0.47 0.89 1.33 1.80}          ;# A B C D
    variable length 0.15
    variable mirror 0
}

proc nand4::x {value} {
    variable mirror
    variable width
    if {$mirror} {
        return [expr {round(($width - $value) * 1000) / 1000.0}]
    }
    return $value
}

proc nand4::rect {type x0 y0 x1 y1} {
    set a [x $x0]
    set b [x $x1]
    wires::rect $type [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1
}

# Gate centres left to right when mirrored (D C B A)
proc nand4::gate_x_mirrored {} {
    variable gates
    variable width
    return [lreverse [lmap value $gates {expr {round(($width - $value) * 1000) / 1000.0}}]]
}

proc nand4::draw {flip} {
    variable mirror
    variable gates
    variable length
    set mirror $flip

    # GATE POLY
    foreach value $gates {
        rect poly [expr {$value - $length / 2}] 0.885 [expr {$value + $length / 2}] 1.485
    }

    # INPUT CONTACTS
    # The D pad reaches past its gate to open a 0.51 um gap for the output.
    foreach {pad cut} {
        {0.125 0.545} {0.125 0.395}
        {0.755 1.025} {0.755 1.025}
        {1.245 1.515} {1.245 1.515}
        {1.725 2.195} {1.925 2.195}
    } {
        rect poly [lindex $pad 0] 0.995 [lindex $pad 1] 1.325
        set a [x [lindex $cut 0]]
        set b [x [lindex $cut 1]]
        wires::contact_array pc [expr {min($a, $b)}] 0.995 [expr {max($a, $b)}] 1.325
    }

    # SUPPLY CONTACTS
    foreach {x0 x1} {0.095 0.425  0.935 1.285  1.845 2.175} {
        rect locali $x0 1.835 $x1 2.72
    }
    rect locali 0.095 0 0.425 0.825

    # OUTPUT
    rect locali 0.595 1.495 0.765 2.465
    rect locali 1.455 1.495 1.675 2.465
    rect locali 0.595 1.495 1.805 1.665
    rect locali 1.635 0.825 1.805 1.665
    rect locali 1.525 0.295 2.175 0.825

    # INPUTS
    rect locali 0.605 1.105 0.975 1.275
    rect locali 1.185 0.425 1.355 1.165
    rect locali 1.065 0.425 1.355 0.595
}

# Track column of a pin, mirrored with the block
proc nand4::column {column} {
    variable mirror
    if {$mirror} {
        return [expr {4 - $column}]
    }
    return $column
}
