# ux_and4_2: X = A & B & C & D, 8 sites. The NAND4 of ux_nand4_1, mirrored,
# shares its VGND and VPWR contacts with a two-finger output inverter.

source [file join [file dirname [info script]] .. nand4 nand4_core.tcl]

template::start ux_and4_2 8

# DEVICES
set gates [concat [nand4::gate_x_mirrored] {2.65 3.15}]    ;# D C B A, then the inverter
set supply {1.835 2.425}
set output {1.575 2.385}
devices::row ux_and4_2 p 1.0 0.15 1.985 $gates \
    [list $supply $output $supply $output $supply $output $supply]
devices::row ux_and4_2 n 0.65 0.15 0.56 $gates \
    [list {0.295 0.825} bare bare bare {0.295 0.825} {0.335 0.825} {0.295 0.825}]

nand4::draw 1

# INVERTER GATE
foreach x {2.65 3.15} {
    wires::rect poly [expr {$x - 0.075}] 0.885 [expr {$x + 0.075}] 1.485
}
wires::rect poly 2.385 0.995 3.225 1.325
wires::contact_array pc 2.385 0.995 2.655 1.325
wires::rect locali 2.435 0.995 2.605 1.665
wires::rect locali 0.495 1.495 2.605 1.665

# SUPPLIES
wires::rect locali 1.875 1.835 2.605 2.72
wires::rect locali 1.875 0 2.605 0.825
wires::rect locali 3.275 1.755 3.445 2.72
wires::rect locali 3.275 0 3.445 0.905

# OUTPUT
wires::rect locali 2.775 0.255 3.075 2.465

# PINS
template::pin A [nand4::column 0] 3 input
template::pin B [nand4::column 1] 3 input
template::pin C [nand4::column 2] 1 input
template::pin D [nand4::column 4] 3 input
template::pin X 6 1 output

template::finish {A B C D VGND VNB VPB VPWR X} [file join $build gds] [file join $build lef]
