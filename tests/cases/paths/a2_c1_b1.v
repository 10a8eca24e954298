// Four stages through a221oi_1 A2, C1 and B1 from a slow input, every path net with fanout.
module a2_c1_b1 (in, u1_a1, u1_b1, u1_b2, u1_c1, u3_a1, u3_a2, u3_b1, u3_b2, u4_a1, u4_a2, u4_b2, u4_c1, tie_low, tie_high,
                 out);
  input in, u1_a1, u1_b1, u1_b2, u1_c1, u3_a1, u3_a2, u3_b1, u3_b2, u4_a1, u4_a2, u4_b2, u4_c1, tie_low, tie_high;
  output out;
  wire n1, n2, n3;

  // PATH
  sky130_fd_sc_hd__a221oi_1 u1 (.A1(u1_a1), .A2(in), .B1(u1_b1), .B2(u1_b2), .C1(u1_c1), .Y(n1));
  sky130_fd_sc_hd__clkinv_8 u2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__a221oi_1 u3 (.A1(u3_a1), .A2(u3_a2), .B1(u3_b1), .B2(u3_b2), .C1(n2), .Y(n3));
  sky130_fd_sc_hd__a221oi_1 u4 (.A1(u4_a1), .A2(u4_a2), .B1(n3), .B2(u4_b2), .C1(u4_c1), .Y(out));

  // FANOUT
  sky130_fd_sc_hd__a221oi_1 f0_1 (.A1(tie_low), .A2(tie_low), .B1(tie_low), .B2(in), .C1(tie_low), .Y());
  sky130_fd_sc_hd__a221oi_1 f1_1 (.A1(n1), .A2(tie_high), .B1(tie_low), .B2(tie_low), .C1(tie_low), .Y());
  sky130_fd_sc_hd__a221oi_1 f1_2 (.A1(tie_low), .A2(tie_low), .B1(tie_high), .B2(n1), .C1(tie_low), .Y());
  sky130_fd_sc_hd__clkinv_8 f2_1 (.A(n2), .Y());
  sky130_fd_sc_hd__a221oi_1 f2_2 (.A1(tie_high), .A2(n2), .B1(tie_low), .B2(tie_low), .C1(tie_low), .Y());
  sky130_fd_sc_hd__a221oi_1 f2_3 (.A1(tie_low), .A2(tie_low), .B1(n2), .B2(tie_high), .C1(tie_low), .Y());
  sky130_fd_sc_hd__a221oi_1 f3_1 (.A1(tie_high), .A2(tie_low), .B1(tie_high), .B2(tie_low), .C1(n3), .Y());
  sky130_fd_sc_hd__a221oi_1 f4_1 (.A1(out), .A2(tie_high), .B1(tie_low), .B2(tie_high), .C1(tie_low), .Y());
endmodule
