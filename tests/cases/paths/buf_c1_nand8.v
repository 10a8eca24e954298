// Two stages, buf_1 A and a221oi_1 C1, whose output net carries eight nand2_1 A inputs, so that a
// weak driver's slow edge reaches many receivers.
module buf_c1_nand8 (in, u2_a1, u2_a2, u2_b1, u2_b2, tie_high, out);
  input in, u2_a1, u2_a2, u2_b1, u2_b2, tie_high;
  output out;
  wire n1;

  // PATH
  sky130_fd_sc_hd__buf_1 u1 (.A(in), .X(n1));
  sky130_fd_sc_hd__a221oi_1 u2 (.A1(u2_a1), .A2(u2_a2), .B1(u2_b1), .B2(u2_b2), .C1(n1), .Y(out));

  // FANOUT
  sky130_fd_sc_hd__nand2_1 f2_1 (.A(out), .B(tie_high), .Y());
  sky130_fd_sc_hd__nand2_1 f2_2 (.A(out), .B(tie_high), .Y());
  sky130_fd_sc_hd__nand2_1 f2_3 (.A(out), .B(tie_high), .Y());
  sky130_fd_sc_hd__nand2_1 f2_4 (.A(out), .B(tie_high), .Y());
  sky130_fd_sc_hd__nand2_1 f2_5 (.A(out), .B(tie_high), .Y());
  sky130_fd_sc_hd__nand2_1 f2_6 (.A(out), .B(tie_high), .Y());
  sky130_fd_sc_hd__nand2_1 f2_7 (.A(out), .B(tie_high), .Y());
  sky130_fd_sc_hd__nand2_1 f2_8 (.A(out), .B(tie_high), .Y());
endmodule
