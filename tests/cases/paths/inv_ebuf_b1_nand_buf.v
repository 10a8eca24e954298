// Five stages through clkinv_8 A, ebufn_2 A to Z (enabled), a221oi_1 B1, nand2_1 A and buf_1 A, every path net with fanout.
module inv_ebuf_b1_nand_buf (in, u2_te_b, u3_a1, u3_a2, u3_b2, u3_c1, u4_b, tie_low, tie_high, out);
  input in, u2_te_b, u3_a1, u3_a2, u3_b2, u3_c1, u4_b, tie_low, tie_high;
  output out;
  wire n1, n2, n3, n4;

  // PATH
  sky130_fd_sc_hd__clkinv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__ebufn_2 u2 (.A(n1), .TE_B(u2_te_b), .Z(n2));
  sky130_fd_sc_hd__a221oi_1 u3 (.A1(u3_a1), .A2(u3_a2), .B1(n2), .B2(u3_b2), .C1(u3_c1), .Y(n3));
  sky130_fd_sc_hd__nand2_1 u4 (.A(n3), .B(u4_b), .Y(n4));
  sky130_fd_sc_hd__buf_1 u5 (.A(n4), .X(out));

  // FANOUT
  sky130_fd_sc_hd__nand2_1 f0_1 (.A(in), .B(tie_high), .Y());
  sky130_fd_sc_hd__ebufn_2 f1_1 (.A(n1), .TE_B(tie_low), .Z());
  sky130_fd_sc_hd__mux2i_2 f1_2 (.A0(tie_low), .A1(n1), .S(tie_high), .Y());
  sky130_fd_sc_hd__buf_1 f2_1 (.A(n2), .X());
  sky130_fd_sc_hd__o2bb2ai_4 f2_2 (.A1_N(tie_high), .A2_N(tie_high), .B1(n2), .B2(tie_low), .Y());
  sky130_fd_sc_hd__fa_1 f3_1 (.A(tie_low), .B(n3), .CIN(tie_high), .COUT(), .SUM());
  sky130_fd_sc_hd__a221oi_1 f4_1 (.A1(tie_high), .A2(n4), .B1(tie_low), .B2(tie_low), .C1(tie_low), .Y());
  sky130_fd_sc_hd__ebufn_2 f4_2 (.A(n4), .TE_B(tie_low), .Z());
  sky130_fd_sc_hd__nand2_1 f5_1 (.A(out), .B(tie_low), .Y());
endmodule
