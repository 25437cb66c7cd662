source [file join [file dirname [info script]] .. dfrtp dfrtp_core.tcl]

dfrtp::draw ux_dfrtn_1 19 CLK_N falling

template::finish {CLK_N D RESET_B VGND VNB VPB VPWR Q} [file join $build gds] [file join $build lef]
