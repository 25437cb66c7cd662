* ux_clkmux2_1: X = S ? A1 : A0, AOI22 mux with a select inverter and an output inverter

.SUBCKT ux_clkmux2_1 A0 A1 S VGND VNB VPB VPWR X
*.PININFO A0:I A1:I S:I VGND:I VNB:I VPB:I VPWR:I X:O
XMPS sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNS sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA0 pm A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPSB pm sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPA1 xb A1 pm VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMPSS xb S pm VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNA0 xb A0 n0 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMNSB n0 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMNA1 xb A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMNSS n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMPX X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNX X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS ux_clkmux2_1
