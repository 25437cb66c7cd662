# ux_nand4_1: Y = !(A & B & C & D), 5 sites. The nfet stack has A nearest VGND.

template::start ux_nand4_1 5

# DEVICES
set gates {0.47 0.89 1.33 1.80}                   ;# A B C D
set l 0.15
set supply_window {1.835 2.425}
set output_window {1.575 2.385}
devices::row ux_nand4_1 p 1.0 $l 1.985 $gates \
    [list $supply_window $output_window $supply_window $output_window $supply_window]
devices::row ux_nand4_1 n 0.65 $l 0.56 $gates \
    [list {0.295 0.825} bare bare bare {0.295 0.825}]

# GATE POLY
foreach x $gates {
    wires::rect poly [expr {$x - $l / 2}] 0.885 [expr {$x + $l / 2}] 1.485
}

# INPUT CONTACTS
# The D pad reaches right past its gate to open a 0.51 um gap for the output.
set pad_y {0.995 1.325}
foreach {pad cut} {
    {0.125 0.545} {0.125 0.395}
    {0.755 1.025} {0.755 1.025}
    {1.245 1.515} {1.245 1.515}
    {1.725 2.195} {1.925 2.195}
} {
    wires::rect poly [lindex $pad 0] {*}[lindex $pad_y 0] [lindex $pad 1] [lindex $pad_y 1]
    wires::contact_array pc [lindex $cut 0] [lindex $pad_y 0] [lindex $cut 1] [lindex $pad_y 1]
}

# SUPPLY CONTACTS
foreach {x0 x1} {0.095 0.425  0.935 1.285  1.845 2.175} {
    wires::rect locali $x0 1.835 $x1 2.72
}
wires::rect locali 0.095 0 0.425 0.825

# OUTPUT
wires::rect locali 0.595 1.495 0.765 2.465
wires::rect locali 1.455 1.495 1.675 2.465
wires::rect locali 0.595 1.495 1.805 1.665
wires::rect locali 1.635 0.825 1.805 1.665
wires::rect locali 1.525 0.295 2.175 0.825

# INPUTS
wires::rect locali 0.605 1.105 0.975 1.275
wires::rect locali 1.185 0.425 1.355 1.165
wires::rect locali 1.065 0.425 1.355 0.595

# PINS
template::pin A 0 3 input
template::pin B 1 3 input
template::pin C 2 1 input
template::pin D 4 3 input
template::pin Y 3 1 output

template::finish {A B C D VGND VNB VPB VPWR Y} [file join $build gds] [file join $build lef]
