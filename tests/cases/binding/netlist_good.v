module top (a, b, c, d, y, x);
  input a;
  input b;
  input c;
  input d;
  output y;
  output x;
  wire n;
  ux_nand4_1 \b_gate.u  (.A(a), .B(b), .C(c), .D(d), .Y(n));
  sky130_fd_sc_hd__clkbuf_4 \b_drive.u  (.A(n), .X(y));
  sky130_fd_sc_hd__and2_1 _1_ (.A(a), .B(b), .X(x));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
endmodule
