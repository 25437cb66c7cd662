template::start ux_dly4_1 8

# Gate columns from left to right: the input inverter, the second stage's
# two-high stack (s2a at the supply, s2b at n2), the third stage's
# two-high stack (s3b at n3, s3a at the supply) and the output inverter.
# Each island shares one supply contact between its two stages.
set column_a 0.47
lassign {0.95 1.31} s2a s2b
lassign {2.28 2.64} s3b s3a
set column_x 3.12

# DEVICES
# Where the diffusion narrows at a shared supply contact, the step sits
# 0.25 um from the wider gate and 0.075 um from the narrower one.
devices::bare ux_dly4_1 n 0.42 $column_a "" 0.15
devices::bare ux_dly4_1 p 0.42 $column_a "" 0.24
devices::bare ux_dly4_1 n 0.65 $s2a 0.33 0.18
devices::bare ux_dly4_1 p 0.42 $s2a 0.24 0.18
devices::bare ux_dly4_1 n 0.65 $s2b 0.18 ""
devices::bare ux_dly4_1 p 0.42 $s2b 0.18 ""
devices::bare ux_dly4_1 n 0.65 $s3b "" 0.18
devices::bare ux_dly4_1 p 0.42 $s3b "" 0.18
devices::bare ux_dly4_1 n 0.65 $s3a 0.18 0.24
devices::bare ux_dly4_1 p 0.42 $s3a 0.18 0.15
devices::bare ux_dly4_1 n 0.65 $column_x 0.24 ""
devices::bare ux_dly4_1 p 1.0 $column_x 0.33 ""

# DIFFUSION CONTACTS
foreach x {0.26 0.71} {
    wires::diffusion_cuts ndc $x 0.275 0.615
}
foreach x {1.52 2.07 2.88 3.33} {
    wires::diffusion_cuts ndc $x 0.295 0.825
}
foreach x {0.26 0.71 1.52 2.07 2.88} {
    wires::diffusion_cuts pdc $x 2.105 2.445
}
wires::diffusion_cuts pdc 3.33 1.535 2.435

# GATE POLY
wires::rect poly [expr {$column_a - 0.075}] 0.785 [expr {$column_a + 0.075}] 2.065
foreach x [list $s2a $s2b $s3b $s3a] {
    wires::rect poly [expr {$x - 0.075}] 0.885 [expr {$x + 0.075}] 2.065
}
wires::rect poly [expr {$column_x - 0.075}] 0.885 [expr {$column_x + 0.075}] 1.485

# GATE CONTACTS
# The second stage's pad bridges its two gates. The third stage's pad sits
# in the diffusion break against n2, and its poly runs under n3 to both
# gates. The output gate's pad sits 0.01 um left of centre to clear the X pin.
wires::rect poly 1.595 0.995 [expr {$s3a + 0.075}] 1.325
foreach {x0 x1} {0.335 0.605  0.995 1.265  1.595 1.865  2.975 3.245} {
    wires::rect poly $x0 0.995 $x1 1.325
    wires::contact_array pc $x0 0.995 $x1 1.325
}

# SUPPLIES
foreach x {0.71 2.88} {
    wires::rect locali [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.615
    wires::rect locali [expr {$x - 0.085}] 2.105 [expr {$x + 0.085}] 2.72
}

# INPUT
wires::rect locali 0.385 1.105 0.775 1.275

# N1
# The input gate contact leaves no room for n1 at the left edge, so its two
# drains join on metal1.
wires::rect locali 0.175 1.495 0.345 2.445
wires::rect locali 0.175 1.495 1.215 1.665
wires::rect locali 1.045 1.075 1.215 1.665
foreach y {0.44 1.495} {
    wires::rect mcon 0.175 $y 0.345 [expr {$y + 0.17}]
}
wires::rect metal1 0.145 0.38 0.375 1.725

# N2
wires::rect locali 1.435 0.295 1.605 2.445
wires::rect locali 1.435 0.995 1.815 1.325

# N3
wires::rect locali 1.985 0.295 2.155 2.445
wires::rect locali 1.985 1.075 3.195 1.245

# OUTPUT
wires::rect locali 3.375 0.295 3.545 2.435

# PINS
template::pin A 1 3 input
template::pin X 7 3 output

template::finish {A VGND VNB VPB VPWR X} [file join $build gds] [file join $build lef]
