# ux_clkbuf_4: X = A, 6 sites. An input inverter shares its VGND and VPWR
# contacts with a four-finger output inverter.

template::start ux_clkbuf_4 6

# Gate columns from left to right: the input inverter, then the four output
# fingers at the 0.42 um contacted pitch. The input gate stands 0.55 um from
# the first finger, so that its contact clears both the ab drain strip at
# the left edge and the ab gate contact.
set column_a 0.47
set fingers {1.02 1.44 1.86 2.28}

# DEVICES
devices::bare ux_clkbuf_4 n 0.42 $column_a "" 0.275
devices::bare ux_clkbuf_4 p 1.0 $column_a "" 0.275
foreach x $fingers left {0.275 0.21 0.21 0.21} right {0.21 0.21 0.21 ""} {
    devices::bare ux_clkbuf_4 n 0.42 $x $left $right
    devices::bare ux_clkbuf_4 p 1.0 $x $left $right
}

# GATE POLY
foreach x [concat $column_a $fingers] {
    wires::rect poly [expr {$x - 0.075}] 0.655 [expr {$x + 0.075}] 1.485
}
wires::rect poly 0.945 0.995 2.355 1.325

# GATE CONTACTS
# The input pad reaches right of its gate to keep 0.17 um of li from the
# ab strip, and the ab pad reaches right of the first finger to keep
# 0.21 um of poly from it.
foreach {x0 x1} {0.465 0.735  0.945 1.215} {
    wires::rect poly $x0 0.995 $x1 1.325
    wires::contact_array pc $x0 0.995 $x1 1.325
}

# AB
wires::diffusion_cuts ndc 0.26 0.275 0.615
wires::diffusion_cuts pdc 0.26 1.535 2.435
wires::rect locali 0.175 0.275 0.345 2.435
wires::rect locali 0.175 1.495 1.165 1.665
wires::rect locali 0.995 0.995 1.165 1.665

# SUPPLIES
# The shared contacts and the middle pfet contact stay clear of the ab and
# X crossings, so they sit at the rail ends of their diffusion.
wires::diffusion_cuts ndc 0.745 0.275 0.615
wires::rect locali 0.66 0 0.83 0.615
wires::diffusion_cuts pdc 0.745 1.835 2.505
wires::rect locali 0.66 1.835 0.83 2.72
wires::rect ndc 1.565 0.315 1.735 0.485
wires::rect locali 1.485 0 1.815 0.485
wires::diffusion_cuts pdc 1.65 2.175 2.505
wires::rect locali 1.565 2.175 1.735 2.72
wires::diffusion_cuts ndc 2.49 0.275 0.615
wires::rect locali 2.405 0 2.575 0.615
wires::diffusion_cuts pdc 2.49 1.535 2.435
wires::rect locali 2.405 1.535 2.575 2.72

# OUTPUT
# The drains between the first two fingers join the far drains around the
# middle supply contacts, above its nfet and through its pfet.
wires::diffusion_cuts ndc 1.23 0.275 0.615
wires::rect locali 1.145 0.275 1.315 0.825
foreach y {1.875 2.215} {
    wires::rect pdc 1.145 $y 1.315 [expr {$y + 0.17}]
}
wires::rect locali 1.065 1.835 1.395 2.465
wires::diffusion_cuts ndc 2.07 0.275 0.615
wires::diffusion_cuts pdc 2.07 1.535 2.435
wires::rect locali 1.985 0.275 2.155 2.435
wires::rect locali 1.145 0.655 2.155 0.825
wires::rect locali 1.145 1.835 2.155 2.005

# PINS
template::pin A 1 3 input
template::pin X 4 3 output

template::finish {A VGND VNB VPB VPWR X} [file join $build gds] [file join $build lef]
