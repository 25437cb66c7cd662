* ux_and4_2: X = A & B & C & D, NAND4 with A nearest VGND and a two-finger inverter

.SUBCKT ux_and4_2 A B C D VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I X:O
XMPA y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPB y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPC y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPD y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA na A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB nb B na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNC nc C nb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMND y D nc VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX1 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPX2 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNX1 X y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNX2 X y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS ux_and4_2
