* ux_conb_1: HI = 1, LO = 0, a cross-coupled tie pair whose gates no pin drives

.SUBCKT ux_conb_1 VGND VNB VPB VPWR HI LO
*.PININFO VGND:I VNB:I VPB:I VPWR:I HI:O LO:O
XMPHI HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNLO LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS ux_conb_1
