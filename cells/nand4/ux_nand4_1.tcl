# ux_nand4_1: Y = !(A & B & C & D), 5 sites. The nfet stack has A nearest VGND.

source [file join [file dirname [info script]] nand4_core.tcl]

template::start ux_nand4_1 5

# DEVICES
set supply {1.835 2.425}
set output {1.575 2.385}
devices::row ux_nand4_1 p 1.0 0.15 1.985 $nand4::gates \
    [list $supply $output $supply $output $supply]
devices::row ux_nand4_1 n 0.65 0.15 0.56 $nand4::gates \
    [list {0.295 0.825} bare bare bare {0.295 0.825}]

nand4::draw 0

# PINS
template::pin A 0 3 input
template::pin B 1 3 input
template::pin C 2 1 input
template::pin D 4 3 input
template::pin Y 3 1 output

template::finish {A B C D VGND VNB VPB VPWR Y} [file join $build gds] [file join $build lef]
