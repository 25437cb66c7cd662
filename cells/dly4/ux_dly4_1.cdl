* ux_dly4_1: X = A, four inverting stages whose second-stage and output pull-downs share the stacked nfet MS

.SUBCKT ux_dly4_1 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 n2 n1 vg VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMS vg n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 n3 n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN3 n3 n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNX X n3 vg VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS ux_dly4_1
