// Five stages through a221oi_1 A1 and B2, every path net with fanout.
module inv_a1_b2 (in, u2_a2, u2_b1, u2_b2, u2_c1, u4_a1, u4_a2, u4_b1, u4_c1, tie_low, tie_high, out);
  input in, u2_a2, u2_b1, u2_b2, u2_c1, u4_a1, u4_a2, u4_b1, u4_c1, tie_low, tie_high;
  output out;
  wire n1, n2, n3, n4;

  // PATH
  sky130_fd_sc_hd__clkinv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__a221oi_1 u2 (.A1(n1), .A2(u2_a2), .B1(u2_b1), .B2(u2_b2), .C1(u2_c1), .Y(n2));
  sky130_fd_sc_hd__clkinv_8 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__a221oi_1 u4 (.A1(u4_a1), .A2(u4_a2), .B1(u4_b1), .B2(n3), .C1(u4_c1), .Y(n4));
  sky130_fd_sc_hd__clkinv_8 u5 (.A(n4), .Y(out));

  // FANOUT
  sky130_fd_sc_hd__a221oi_1 f0_1 (.A1(in), .A2(tie_high), .B1(tie_low), .B2(tie_low), .C1(tie_low), .Y());
  sky130_fd_sc_hd__a221oi_1 f1_1 (.A1(tie_low), .A2(tie_low), .B1(n1), .B2(tie_high), .C1(tie_low), .Y());
  sky130_fd_sc_hd__a221oi_1 f1_2 (.A1(tie_low), .A2(tie_high), .B1(tie_low), .B2(tie_low), .C1(n1), .Y());
  sky130_fd_sc_hd__a221oi_1 f2_1 (.A1(tie_high), .A2(n2), .B1(tie_low), .B2(tie_high), .C1(tie_low), .Y());
  sky130_fd_sc_hd__clkinv_8 f3_1 (.A(n3), .Y());
  sky130_fd_sc_hd__a221oi_1 f3_2 (.A1(n3), .A2(tie_high), .B1(tie_high), .B2(tie_low), .C1(tie_low), .Y());
  sky130_fd_sc_hd__a221oi_1 f3_3 (.A1(tie_low), .A2(tie_high), .B1(tie_high), .B2(n3), .C1(tie_low), .Y());
  sky130_fd_sc_hd__a221oi_1 f4_1 (.A1(tie_low), .A2(tie_low), .B1(tie_low), .B2(tie_low), .C1(n4), .Y());
  sky130_fd_sc_hd__a221oi_1 f5_1 (.A1(tie_high), .A2(tie_low), .B1(out), .B2(tie_high), .C1(tie_low), .Y());
endmodule
