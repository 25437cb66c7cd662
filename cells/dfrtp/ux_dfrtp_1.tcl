source [file join [file dirname [info script]] dfrtp_core.tcl]

dfrtp::draw ux_dfrtp_1 19 CLK rising

template::finish {CLK D RESET_B VGND VNB VPB VPWR Q} [file join $build gds] [file join $build lef]
