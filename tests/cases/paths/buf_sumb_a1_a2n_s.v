// Five stages through buf_1 A, fa_1 B to SUM (negative), mux2i_2 A1, o2bb2ai_4 A2_N and mux2i_2 S (positive), every path net with fanout.
module buf_sumb_a1_a2n_s (in, u2_a, u2_cin, u3_a0, u3_s, u4_a1_n, u4_b1, u4_b2, u5_a0, u5_a1, tie_low, tie_high, out);
  input in, u2_a, u2_cin, u3_a0, u3_s, u4_a1_n, u4_b1, u4_b2, u5_a0, u5_a1, tie_low, tie_high;
  output out;
  wire n1, n2, n3, n4;

  // PATH
  sky130_fd_sc_hd__buf_1 u1 (.A(in), .X(n1));
  sky130_fd_sc_hd__fa_1 u2 (.A(u2_a), .B(n1), .CIN(u2_cin), .COUT(), .SUM(n2));
  sky130_fd_sc_hd__mux2i_2 u3 (.A0(u3_a0), .A1(n2), .S(u3_s), .Y(n3));
  sky130_fd_sc_hd__o2bb2ai_4 u4 (.A1_N(u4_a1_n), .A2_N(n3), .B1(u4_b1), .B2(u4_b2), .Y(n4));
  sky130_fd_sc_hd__mux2i_2 u5 (.A0(u5_a0), .A1(u5_a1), .S(n4), .Y(out));

  // FANOUT
  sky130_fd_sc_hd__clkinv_8 f0_1 (.A(in), .Y());
  sky130_fd_sc_hd__mux2i_2 f1_1 (.A0(tie_low), .A1(n1), .S(tie_low), .Y());
  sky130_fd_sc_hd__nand2_1 f1_2 (.A(n1), .B(tie_high), .Y());
  sky130_fd_sc_hd__fa_1 f2_1 (.A(tie_high), .B(tie_low), .CIN(n2), .COUT(), .SUM());
  sky130_fd_sc_hd__a221oi_1 f2_2 (.A1(tie_low), .A2(tie_low), .B1(n2), .B2(tie_high), .C1(tie_low), .Y());
  sky130_fd_sc_hd__buf_1 f3_1 (.A(n3), .X());
  sky130_fd_sc_hd__fa_1 f3_2 (.A(n3), .B(tie_high), .CIN(tie_low), .COUT(), .SUM());
  sky130_fd_sc_hd__clkinv_8 f4_1 (.A(n4), .Y());
  sky130_fd_sc_hd__o2bb2ai_4 f5_1 (.A1_N(tie_high), .A2_N(tie_low), .B1(out), .B2(tie_high), .Y());
  sky130_fd_sc_hd__mux2i_2 f5_2 (.A0(tie_high), .A1(out), .S(tie_high), .Y());
endmodule
