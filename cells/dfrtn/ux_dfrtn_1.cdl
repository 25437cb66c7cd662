* ux_dfrtn_1: Q = D at the falling edge of CLK_N, cleared while RESET_B is low

.SUBCKT ux_dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q
*.PININFO CLK_N:I D:I RESET_B:I VGND:I VNB:I VPB:I VPWR:I Q:O
* clock inverters, with ck = !CLK_N so that the master is open while CLK_N is high
XMPC0 ck CLK_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNC0 ck CLK_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1 ckb ck VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNC1 ckb ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master input, open while ck is low
XMPD pd D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPDC m ck pd VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNDC m ckb nd VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMND nd D VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* master keeper, m = !(mq & RESET_B) while ck is high
XMPFC m ckb pf VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPFR pf RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPFM pf mq VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNFC m ck nf1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNFR nf1 RESET_B nf2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNFM nf2 mq VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master output
XMPM mq m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNM mq m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave pass gate, open while ck is high
XMPT s ckb mq VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNT s ck mq VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* slave keeper, s = !t while ck is low
XMPKC s ck pk VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPK pk t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNKC s ckb nk VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNK nk t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave NAND, t = !(s & RESET_B)
XMPSS t s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPSR t RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNSR t RESET_B ns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNSS ns s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output
XMPQ Q t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNQ Q t VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS ux_dfrtn_1
