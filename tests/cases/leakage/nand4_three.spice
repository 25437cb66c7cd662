* ux_nand4_1, extracted by Magic
.subckt ux_nand4_1 A B C D VGND VNB VPB VPWR Y
X0 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.16 pd=1.32 as=0.145 ps=1.29 w=1 l=0.15
X2 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.145 pd=1.29 as=0.135 ps=1.27 w=1 l=0.15
X5 VPWR D Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.16 ps=1.32 w=1 l=0.15
X1 nc C nb VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.97 as=0.09425 ps=0.94 w=0.65 l=0.15
X3 nb B na VNB sky130_fd_pr__nfet_01v8 ad=0.09425 pd=0.94 as=0.08775 ps=0.92 w=0.65 l=0.15
X4 Y D nc VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.104 ps=0.97 w=0.65 l=0.15
X7 na A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A B 7.849e-17
Cw40 VPWR Y 3.325e-16
.ends ux_nand4_1
