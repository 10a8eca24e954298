// Six stages through a221oi_1 C1, A2, B2 and A1, every path net with fanout.
module c1_a2_b2_a1 (in, u1_a1, u1_a2, u1_b1, u1_b2, u2_a1, u2_b1, u2_b2, u2_c1, u5_a1, u5_a2, u5_b1, u5_c1,
                    u6_a2, u6_b1, u6_b2, u6_c1, tie_low, tie_high, out);
  input in, u1_a1, u1_a2, u1_b1, u1_b2, u2_a1, u2_b1, u2_b2, u2_c1, u5_a1, u5_a2, u5_b1, u5_c1;
  input u6_a2, u6_b1, u6_b2, u6_c1, tie_low, tie_high;
  output out;
  wire n1, n2, n3, n4, n5;

  // PATH
  sky130_fd_sc_hd__a221oi_1 u1 (.A1(u1_a1), .A2(u1_a2), .B1(u1_b1), .B2(u1_b2), .C1(in), .Y(n1));
  sky130_fd_sc_hd__a221oi_1 u2 (.A1(u2_a1), .A2(n1), .B1(u2_b1), .B2(u2_b2), .C1(u2_c1), .Y(n2));
  sky130_fd_sc_hd__clkinv_8 u3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__clkinv_8 u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__a221oi_1 u5 (.A1(u5_a1), .A2(u5_a2), .B1(u5_b1), .B2(n4), .C1(u5_c1), .Y(n5));
  sky130_fd_sc_hd__a221oi_1 u6 (.A1(n5), .A2(u6_a2), .B1(u6_b1), .B2(u6_b2), .C1(u6_c1), .Y(out));

  // FANOUT
  sky130_fd_sc_hd__clkinv_8 f0_1 (.A(in), .Y());
  sky130_fd_sc_hd__a221oi_1 f1_1 (.A1(tie_high), .A2(tie_low), .B1(n1), .B2(tie_high), .C1(tie_low), .Y());
  sky130_fd_sc_hd__a221oi_1 f1_2 (.A1(tie_low), .A2(tie_low), .B1(tie_low), .B2(tie_low), .C1(n1), .Y());
  sky130_fd_sc_hd__a221oi_1 f2_1 (.A1(tie_low), .A2(tie_high), .B1(tie_high), .B2(n2), .C1(tie_low), .Y());
  sky130_fd_sc_hd__clkinv_8 f3_1 (.A(n3), .Y());
  sky130_fd_sc_hd__a221oi_1 f3_2 (.A1(tie_low), .A2(n3), .B1(tie_low), .B2(tie_low), .C1(tie_low), .Y());
  sky130_fd_sc_hd__a221oi_1 f4_1 (.A1(n4), .A2(tie_high), .B1(tie_low), .B2(tie_low), .C1(tie_low), .Y());
  sky130_fd_sc_hd__a221oi_1 f4_2 (.A1(tie_low), .A2(tie_low), .B1(n4), .B2(tie_high), .C1(tie_low), .Y());
  sky130_fd_sc_hd__a221oi_1 f4_3 (.A1(tie_high), .A2(tie_high), .B1(tie_low), .B2(tie_low), .C1(n4), .Y());
  sky130_fd_sc_hd__a221oi_1 f5_1 (.A1(tie_low), .A2(tie_low), .B1(tie_low), .B2(tie_low), .C1(n5), .Y());
  sky130_fd_sc_hd__a221oi_1 f6_1 (.A1(tie_high), .A2(out), .B1(tie_low), .B2(tie_low), .C1(tie_low), .Y());
endmodule
