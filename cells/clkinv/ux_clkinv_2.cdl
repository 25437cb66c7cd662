* ux_clkinv_2: Y = !A, two nfets and three hvt pfets in parallel

.SUBCKT ux_clkinv_2 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS ux_clkinv_2
