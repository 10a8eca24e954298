// Four stages through nand2_1 A, o2bb2ai_4 B1, buf_1 A and o2bb2ai_4 A2_N, every path net with fanout.
module nand_b1_buf_a2n (in, u1_b, u2_a1_n, u2_a2_n, u2_b2, u4_a1_n, u4_b1, u4_b2, tie_low, tie_high, out);
  input in, u1_b, u2_a1_n, u2_a2_n, u2_b2, u4_a1_n, u4_b1, u4_b2, tie_low, tie_high;
  output out;
  wire n1, n2, n3;

  // PATH
  sky130_fd_sc_hd__nand2_1 u1 (.A(in), .B(u1_b), .Y(n1));
  sky130_fd_sc_hd__o2bb2ai_4 u2 (.A1_N(u2_a1_n), .A2_N(u2_a2_n), .B1(n1), .B2(u2_b2), .Y(n2));
  sky130_fd_sc_hd__buf_1 u3 (.A(n2), .X(n3));
  sky130_fd_sc_hd__o2bb2ai_4 u4 (.A1_N(u4_a1_n), .A2_N(n3), .B1(u4_b1), .B2(u4_b2), .Y(out));

  // FANOUT
  sky130_fd_sc_hd__buf_1 f0_1 (.A(in), .X());
  sky130_fd_sc_hd__clkinv_8 f1_1 (.A(n1), .Y());
  sky130_fd_sc_hd__nand2_1 f1_2 (.A(tie_high), .B(n1), .Y());
  sky130_fd_sc_hd__a221oi_1 f2_1 (.A1(tie_high), .A2(n2), .B1(tie_low), .B2(tie_high), .C1(tie_low), .Y());
  sky130_fd_sc_hd__o2bb2ai_4 f2_2 (.A1_N(n2), .A2_N(tie_high), .B1(tie_low), .B2(tie_high), .Y());
  sky130_fd_sc_hd__nand2_1 f3_1 (.A(n3), .B(tie_low), .Y());
  sky130_fd_sc_hd__clkinv_8 f3_2 (.A(n3), .Y());
  sky130_fd_sc_hd__a221oi_1 f4_1 (.A1(tie_low), .A2(tie_low), .B1(tie_low), .B2(tie_low), .C1(out), .Y());
  sky130_fd_sc_hd__nand2_1 f4_2 (.A(tie_high), .B(out), .Y());
endmodule
