// Five stages through a221oi_1 B1, fa_1 CIN to SUM (positive), mux2i_2 A0, fa_1 A to COUT and clkinv_8 A, every path net with fanout.
module b1_sumcin_a0_couta (in, u1_a1, u1_a2, u1_b2, u1_c1, u2_a, u2_b, u3_a1, u3_s, u4_b, u4_cin, tie_low, tie_high, out);
  input in, u1_a1, u1_a2, u1_b2, u1_c1, u2_a, u2_b, u3_a1, u3_s, u4_b, u4_cin, tie_low, tie_high;
  output out;
  wire n1, n2, n3, n4;

  // PATH
  sky130_fd_sc_hd__a221oi_1 u1 (.A1(u1_a1), .A2(u1_a2), .B1(in), .B2(u1_b2), .C1(u1_c1), .Y(n1));
  sky130_fd_sc_hd__fa_1 u2 (.A(u2_a), .B(u2_b), .CIN(n1), .COUT(), .SUM(n2));
  sky130_fd_sc_hd__mux2i_2 u3 (.A0(n2), .A1(u3_a1), .S(u3_s), .Y(n3));
  sky130_fd_sc_hd__fa_1 u4 (.A(n3), .B(u4_b), .CIN(u4_cin), .COUT(n4), .SUM());
  sky130_fd_sc_hd__clkinv_8 u5 (.A(n4), .Y(out));

  // FANOUT
  sky130_fd_sc_hd__fa_1 f0_1 (.A(in), .B(tie_high), .CIN(tie_high), .COUT(), .SUM());
  sky130_fd_sc_hd__nand2_1 f1_1 (.A(n1), .B(tie_low), .Y());
  sky130_fd_sc_hd__mux2i_2 f1_2 (.A0(n1), .A1(tie_high), .S(tie_low), .Y());
  sky130_fd_sc_hd__o2bb2ai_4 f2_1 (.A1_N(tie_low), .A2_N(tie_low), .B1(tie_high), .B2(n2), .Y());
  sky130_fd_sc_hd__buf_1 f3_1 (.A(n3), .X());
  sky130_fd_sc_hd__nand2_1 f3_2 (.A(tie_low), .B(n3), .Y());
  sky130_fd_sc_hd__mux2i_2 f4_1 (.A0(tie_low), .A1(tie_high), .S(n4), .Y());
  sky130_fd_sc_hd__a221oi_1 f4_2 (.A1(tie_high), .A2(tie_high), .B1(tie_low), .B2(tie_low), .C1(n4), .Y());
  sky130_fd_sc_hd__fa_1 f5_1 (.A(tie_low), .B(out), .CIN(tie_low), .COUT(), .SUM());
  sky130_fd_sc_hd__clkinv_8 f5_2 (.A(out), .Y());
endmodule
