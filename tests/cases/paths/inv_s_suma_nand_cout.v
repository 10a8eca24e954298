// Five stages through clkinv_8 A, mux2i_2 S (negative), fa_1 A to SUM (positive), nand2_1 B and fa_1 CIN to COUT, every path net with fanout.
module inv_s_suma_nand_cout (in, u2_a0, u2_a1, u3_b, u3_cin, u4_a, u5_a, u5_b, tie_low, tie_high, out);
  input in, u2_a0, u2_a1, u3_b, u3_cin, u4_a, u5_a, u5_b, tie_low, tie_high;
  output out;
  wire n1, n2, n3, n4;

  // PATH
  sky130_fd_sc_hd__clkinv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__mux2i_2 u2 (.A0(u2_a0), .A1(u2_a1), .S(n1), .Y(n2));
  sky130_fd_sc_hd__fa_1 u3 (.A(n2), .B(u3_b), .CIN(u3_cin), .COUT(), .SUM(n3));
  sky130_fd_sc_hd__nand2_1 u4 (.A(u4_a), .B(n3), .Y(n4));
  sky130_fd_sc_hd__fa_1 u5 (.A(u5_a), .B(u5_b), .CIN(n4), .COUT(out), .SUM());

  // FANOUT
  sky130_fd_sc_hd__mux2i_2 f0_1 (.A0(in), .A1(tie_low), .S(tie_high), .Y());
  sky130_fd_sc_hd__a221oi_1 f1_1 (.A1(n1), .A2(tie_high), .B1(tie_low), .B2(tie_high), .C1(tie_low), .Y());
  sky130_fd_sc_hd__fa_1 f1_2 (.A(tie_low), .B(n1), .CIN(tie_high), .COUT(), .SUM());
  sky130_fd_sc_hd__buf_1 f2_1 (.A(n2), .X());
  sky130_fd_sc_hd__mux2i_2 f2_2 (.A0(tie_high), .A1(tie_low), .S(n2), .Y());
  sky130_fd_sc_hd__o2bb2ai_4 f3_1 (.A1_N(n3), .A2_N(tie_high), .B1(tie_high), .B2(tie_low), .Y());
  sky130_fd_sc_hd__clkinv_8 f4_1 (.A(n4), .Y());
  sky130_fd_sc_hd__fa_1 f4_2 (.A(n4), .B(tie_low), .CIN(tie_low), .COUT(), .SUM());
  sky130_fd_sc_hd__nand2_1 f4_3 (.A(tie_high), .B(n4), .Y());
  sky130_fd_sc_hd__nand2_1 f5_1 (.A(out), .B(tie_low), .Y());
endmodule
