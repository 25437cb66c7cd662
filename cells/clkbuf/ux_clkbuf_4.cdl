* ux_clkbuf_4: X = A, an input inverter driving a four-finger output inverter

.SUBCKT ux_clkbuf_4 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XMPA ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPX1 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPX2 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPX3 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPX4 X ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNX1 X ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX2 X ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX3 X ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNX4 X ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS ux_clkbuf_4
