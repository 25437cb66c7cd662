ux_nand4_1 b_gate.u .A(a) .Y(n)
sky130_fd_sc_hd__clkbuf_4 garbage
