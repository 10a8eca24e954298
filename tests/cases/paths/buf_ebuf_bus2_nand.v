// Three stages, buf_1 A, ebufn_2 A to Z (enabled) and nand2_1 A. Z drives a bus that also holds
// the Z pins of two ebufn_2 turned off, whose A inputs share the port bus_a that the path's
// levels hold high or low, and the last net carries one more nand2_1 A input.
module buf_ebuf_bus2_nand (in, u2_te_b, u3_b, bus_a, tie_high, out);
  input in, u2_te_b, u3_b, bus_a, tie_high;
  output out;
  wire n1, n2;

  // PATH
  sky130_fd_sc_hd__buf_1 u1 (.A(in), .X(n1));
  sky130_fd_sc_hd__ebufn_2 u2 (.A(n1), .TE_B(u2_te_b), .Z(n2));
  sky130_fd_sc_hd__nand2_1 u3 (.A(n2), .B(u3_b), .Y(out));

  // BUS, the other drivers held off
  sky130_fd_sc_hd__ebufn_2 b2_1 (.A(bus_a), .TE_B(tie_high), .Z(n2));
  sky130_fd_sc_hd__ebufn_2 b2_2 (.A(bus_a), .TE_B(tie_high), .Z(n2));

  // FANOUT
  sky130_fd_sc_hd__nand2_1 f3_1 (.A(out), .B(tie_high), .Y());
endmodule
