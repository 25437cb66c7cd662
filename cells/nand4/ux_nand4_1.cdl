* ux_nand4_1: Y = !(A & B & C & D), A nearest VGND in the stack

.SUBCKT ux_nand4_1 A B C D VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPC Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPD Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA na A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB nb B na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC nc C nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMND Y D nc VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS ux_nand4_1
