template::start ux_clkmux2_1 8

# DEVICES
# Left island: output inverter and select inverter. Right island: the
# AOI22 mux, S A1 A0 Sb from left to right.
set left {0.51 0.93}
set right {1.87 2.29 2.77 3.19}
devices::row ux_clkmux2_1 n 0.65 0.15 0.56 $left \
    [list {0.295 0.825} {0.295 0.545} {0.295 0.825}]
devices::row ux_clkmux2_1 p 1.0 0.15 1.985 $left \
    [list {1.835 2.425} {1.835 2.425} {1.835 2.425}]
devices::row ux_clkmux2_1 n 0.55 0.15 0.51 $right \
    [list {0.295 0.465} bare {0.295 0.725} bare {0.295 0.725}]
devices::row ux_clkmux2_1 p 1.0 0.15 1.985 $right \
    [list {2.215 2.385} {1.895 2.065} {2.215 2.385} {2.255 2.425} {2.215 2.385}]

# GATE POLY
wires::rect poly 0.435 1.015 0.585 1.355
wires::rect poly 0.855 1.015 1.005 1.355
foreach x $right {
    wires::rect poly [expr {$x - 0.075}] 0.915 [expr {$x + 0.075}] 1.355
}

# SELECT BRIDGE
wires::rect poly 0.855 1.085 1.945 1.235
wires::rect poly 1.475 0.995 1.945 1.325

# GATE CONTACTS
foreach {x0 x1} {0.375 0.645  1.475 1.745  2.155 2.425  2.635 2.905  3.195 3.465} {
    wires::rect poly $x0 0.995 $x1 1.325
    wires::contact_array pc $x0 0.995 $x1 1.325
}

# SUPPLIES
wires::rect locali 0.635 0 0.805 0.585
wires::rect locali 1.575 0 1.745 0.545
wires::rect locali 3.315 0 3.485 0.725
wires::rect locali 0.635 1.795 0.805 2.72
wires::rect locali 2.895 2.175 3.065 2.72

# OUTPUT
# X steps out to 0.085 um from the edge to pass the xb gate contact.
wires::rect locali 0.135 0.295 0.465 0.825
wires::rect locali 0.135 1.835 0.465 2.425
wires::rect locali 0.085 0.295 0.255 2.425

# SELECT INVERSE
wires::rect locali 0.975 0.295 1.305 0.825
wires::rect locali 1.055 0.295 1.225 2.465
wires::rect locali 1.055 1.495 3.415 1.665
wires::rect locali 3.245 1.325 3.415 1.665

# AOI22 PULL-UP MIDPOINT
wires::rect locali 1.575 2.135 1.745 2.465
wires::rect locali 1.575 2.245 2.645 2.415
wires::rect locali 2.415 1.835 2.645 2.465
wires::rect locali 2.415 1.835 3.485 2.005
wires::rect locali 3.315 1.835 3.485 2.465

# AOI22 OUTPUT
# Sb crosses xb between the islands, so xb joins its gate on metal1.
wires::rect locali 1.915 1.895 2.245 2.075
foreach {x0 y0 x1 y1} {0.425 1.075 0.595 1.245  1.995 1.895 2.165 2.065  2.445 0.470 2.615 0.640} {
    wires::rect mcon $x0 $y0 $x1 $y1
}
wires::rect metal1 0.395 1.015 0.625 1.305
wires::rect metal1 1.935 1.865 2.225 2.095
wires::rect metal1 2.415 0.410 2.645 0.700
wires::rect metal1 0.440 1.015 0.580 2.050
wires::rect metal1 0.440 1.910 2.600 2.050
wires::rect metal1 2.460 0.410 2.600 2.050

# INPUTS
wires::rect locali 1.985 1.105 2.375 1.275
wires::rect locali 2.685 0.995 3.075 1.165
wires::rect locali 2.905 0.765 3.075 1.165

# PINS
template::pin X 0 1 output
template::pin S 3 3 input
template::pin A1 4 3 input
template::pin A0 6 2 input

template::finish {A0 A1 S VGND VNB VPB VPWR X} [file join $build gds] [file join $build lef]
