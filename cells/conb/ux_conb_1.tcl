# ux_conb_1: HI = 1, LO = 0, 3 sites. A cross-coupled tie pair, with no pin on either gate.

template::start ux_conb_1 3

# The pfet gate is one contacted pitch right of the nfet gate, so both
# drains sit in the middle column and each reaches the other device's gate
# pad in li1 without a crossing.
set gate_n 0.48
set gate_p 0.90

# DEVICES
devices::bare ux_conb_1 n 0.42 $gate_n "" ""
devices::bare ux_conb_1 p 0.42 $gate_p "" ""

# DIFFUSION CONTACTS
foreach x {0.27 0.69} {
    wires::diffusion_cuts ndc $x 0.275 0.615
}
foreach x {0.69 1.11} {
    wires::diffusion_cuts pdc $x 2.105 2.445
}

# GATE POLY
# The two pads are pushed apart to keep poly.2 between them, because the
# gates are only 0.42 um apart.
wires::rect poly [expr {$gate_n - 0.075}] 0.6 [expr {$gate_n + 0.075}] 1.325
wires::rect poly [expr {$gate_p - 0.075}] 0.995 [expr {$gate_p + 0.075}] 2.12
foreach {x0 x1} {0.285 0.555  0.765 1.035} {
    wires::rect poly $x0 0.995 $x1 1.325
    wires::contact_array pc $x0 0.995 $x1 1.325
}

# SUPPLIES
wires::rect locali 0.185 0 0.355 0.615
wires::rect locali 1.025 2.105 1.195 2.72

# LO TO THE PFET GATE
wires::rect locali 0.605 0.445 0.985 0.615
wires::rect locali 0.815 0.445 0.985 1.325

# HI TO THE NFET GATE
wires::rect locali 0.605 1.495 0.775 2.445
wires::rect locali 0.335 1.495 0.775 1.665
wires::rect locali 0.335 0.995 0.505 1.665

# PINS
template::pin LO 1 1 output
template::pin HI 1 5 output

template::finish {VGND VNB VPB VPWR HI LO} [file join $build gds] [file join $build lef]
