# ux_clkinv_2: Y = !A, 4 sites.

template::start ux_clkinv_2 4

# DEVICES
# Three pfet gates over two nfet gates. The nfet row stops after the middle
# gate, and the right gate's poly ends above it.
set gates {0.48 0.90 1.32}
devices::row ux_clkinv_2 p 1.0 0.15 1.985 $gates \
    [list {1.575 2.425} {1.575 2.385} {1.835 2.425} {1.575 2.385}]
devices::row ux_clkinv_2 n 0.42 0.15 0.445 [lrange $gates 0 1] \
    [list {0.28 0.61} {0.28 0.61} {0.28 0.61}]

# GATE POLY
foreach x [lrange $gates 0 1] {
    wires::rect poly [expr {$x - 0.075}] 0.785 [expr {$x + 0.075}] 1.485
}
wires::rect poly 1.245 0.995 1.395 1.485
wires::rect poly 0.125 0.995 1.395 1.325
wires::contact_array pc 0.125 0.995 0.395 1.325

# SUPPLIES
# The middle VPWR strap is 0.33 um wide, so its cuts take their li enclosure
# along x. The Y strap below leaves no room for it along y.
wires::rect locali 0.185 0 0.355 0.655
wires::rect locali 1.025 0 1.195 0.655
wires::rect locali 0.185 1.495 0.355 2.72
wires::rect locali 0.945 1.835 1.275 2.72

# OUTPUT
wires::rect locali 0.605 0.28 0.775 2.465
wires::rect locali 1.445 1.495 1.615 2.465
wires::rect locali 0.605 1.495 1.615 1.665

# PINS
template::pin A 0 3 input
template::pin Y 1 2 output

template::finish {A VGND VNB VPB VPWR Y} [file join $build gds] [file join $build lef]
