// Five stages through buf_1 A, o2bb2ai_4 A1_N, nand2_1 B and o2bb2ai_4 B2, every path net with fanout.
module buf_a1n_nand_b2 (in, u2_a2_n, u2_b1, u2_b2, u3_a, u5_a1_n, u5_a2_n, u5_b1, tie_low, tie_high, out);
  input in, u2_a2_n, u2_b1, u2_b2, u3_a, u5_a1_n, u5_a2_n, u5_b1, tie_low, tie_high;
  output out;
  wire n1, n2, n3, n4;

  // PATH
  sky130_fd_sc_hd__buf_1 u1 (.A(in), .X(n1));
  sky130_fd_sc_hd__o2bb2ai_4 u2 (.A1_N(n1), .A2_N(u2_a2_n), .B1(u2_b1), .B2(u2_b2), .Y(n2));
  sky130_fd_sc_hd__nand2_1 u3 (.A(u3_a), .B(n2), .Y(n3));
  sky130_fd_sc_hd__clkinv_8 u4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__o2bb2ai_4 u5 (.A1_N(u5_a1_n), .A2_N(u5_a2_n), .B1(u5_b1), .B2(n4), .Y(out));

  // FANOUT
  sky130_fd_sc_hd__nand2_1 f0_1 (.A(in), .B(tie_high), .Y());
  sky130_fd_sc_hd__o2bb2ai_4 f1_1 (.A1_N(tie_high), .A2_N(n1), .B1(tie_high), .B2(tie_low), .Y());
  sky130_fd_sc_hd__clkinv_8 f1_2 (.A(n1), .Y());
  sky130_fd_sc_hd__buf_1 f2_1 (.A(n2), .X());
  sky130_fd_sc_hd__a221oi_1 f2_2 (.A1(n2), .A2(tie_high), .B1(tie_low), .B2(tie_low), .C1(tie_low), .Y());
  sky130_fd_sc_hd__nand2_1 f2_3 (.A(tie_low), .B(n2), .Y());
  sky130_fd_sc_hd__o2bb2ai_4 f3_1 (.A1_N(tie_low), .A2_N(tie_low), .B1(n3), .B2(tie_low), .Y());
  sky130_fd_sc_hd__nand2_1 f4_1 (.A(n4), .B(tie_high), .Y());
  sky130_fd_sc_hd__o2bb2ai_4 f4_2 (.A1_N(n4), .A2_N(tie_high), .B1(tie_high), .B2(tie_high), .Y());
  sky130_fd_sc_hd__buf_1 f5_1 (.A(out), .X());
endmodule
