* ux_dly4_1: X = A through an inverter, two two-high stacked inverting stages and the output inverter

.SUBCKT ux_dly4_1 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2A p2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2B n2 n1 p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2B n2 n1 m2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2A m2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3A p3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3B n3 n2 p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3B n3 n2 m3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3A m3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNX X n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS ux_dly4_1
