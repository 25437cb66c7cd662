template::start ux_dly4_1 8

# DEVICES
# Gate columns from left to right: A, the stack nfet S, n1, n2 and n3. S
# and the second-stage nfet share the vg diffusion, and the output nfet at
# the right edge reaches vg on metal1.
set gates {0.47 0.89 1.31}
devices::row ux_dly4_1 n 0.42 0.15 0.445 $gates \
    [list {0.275 0.62} {0.275 0.615} {0.275 0.625} {0.275 0.615}]
devices::row ux_dly4_1 n 0.65 0.15 0.56 {2.25} [list {0.225 0.555} {0.565 0.895}]
devices::row ux_dly4_1 n 0.65 0.15 0.56 {3.19} [list {0.295 0.625} {0.565 0.895}]

# The second-stage pfet is 0.42 um wide and shares the input pfet's
# supply diffusion, so the two are placed one at a time and meet halfway.
devices::place [devices::fet p 1.0 0.15 -left {-0.49 0.44} -right {0.19 0.44} \
    -reach_right 0.42] ux_dly4_1 0.47 1.985
devices::place [devices::fet p 0.42 0.15 -left bare -right {-0.17 0.17} \
    -reach_left 0.42] ux_dly4_1 1.31 2.275
devices::row ux_dly4_1 p 1.0 0.15 1.985 {2.25} [list {1.795 2.465} {1.645 2.315}]
devices::row ux_dly4_1 p 1.0 0.15 1.985 {3.19} [list {1.795 2.465} {1.645 2.315}]

# GATE POLY
wires::rect poly 0.395 0.785 0.545 1.485
wires::rect poly 0.815 0.785 0.965 1.325
wires::rect poly 1.235 0.785 1.385 2.065
foreach x {2.25 3.19} {
    wires::rect poly [expr {$x - 0.075}] 0.885 [expr {$x + 0.075}] 1.485
}

# GATE CONTACTS
# S and the second-stage gates share one contact on a bridge above vg
wires::rect poly 0.815 0.995 1.385 1.325
foreach {x0 x1} {0.335 0.605  0.965 1.235  1.985 2.255  2.925 3.195} {
    wires::rect poly $x0 0.995 $x1 1.325
    wires::contact_array pc $x0 0.995 $x1 1.325
}

# SUPPLIES
wires::rect locali 0.595 0 0.765 0.615
wires::rect locali 1.955 0 2.125 0.59
wires::rect locali 0.595 2.135 0.765 2.72
wires::rect locali 1.955 1.775 2.125 2.72
wires::rect locali 2.895 1.775 3.065 2.72

# INPUT
wires::rect locali 0.385 0.995 0.555 1.325
wires::rect locali 0.385 1.105 0.775 1.275

# N1
# The input gate contact leaves no room for n1 to cross the middle in li,
# so its two drains join on metal1 at the left edge.
wires::rect locali 0.175 0.275 0.345 0.62
wires::rect locali 0.095 1.495 0.425 2.425
wires::rect locali 0.175 1.495 1.185 1.665
wires::rect locali 1.015 1.075 1.185 1.665
foreach y {0.44 1.6} {
    wires::rect mcon 0.175 $y 0.345 [expr {$y + 0.17}]
}
wires::rect metal1 0.145 0.38 0.375 1.83

# N2
wires::rect locali 1.435 0.275 1.605 2.445
wires::rect locali 1.435 1.075 2.205 1.245

# N3
wires::rect locali 2.375 0.53 2.545 2.315
wires::rect locali 2.375 1.075 3.145 1.245

# VG
foreach x {1.015 2.895} {
    wires::rect locali $x 0.275 [expr {$x + 0.17}] 0.625
    wires::rect mcon $x 0.44 [expr {$x + 0.17}] 0.61
}
wires::rect metal1 0.955 0.41 3.125 0.64

# OUTPUT
wires::rect locali 3.315 0.53 3.485 2.315

# PINS
template::pin A 1 3 input
template::pin X 7 3 output

template::finish {A VGND VNB VPB VPWR X} [file join $build gds] [file join $build lef]
