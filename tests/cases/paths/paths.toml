# Side inputs of path stages are chosen by measurement; levels fixes the inputs of fanout cells,
# and senses names the timing group that each stage on a binate arc takes.

[[path]]
name = "inv_a1_b2"
verilog = "inv_a1_b2.v"
top = "inv_a1_b2"
input = "in"
output = "out"
transition_ns = 0.05
load_pf = 0.010
levels = { tie_low = 0, tie_high = 1 }

[[path]]
name = "a2_c1_b1"
verilog = "a2_c1_b1.v"
top = "a2_c1_b1"
input = "in"
output = "out"
transition_ns = 1.0
load_pf = 0.030
levels = { tie_low = 0, tie_high = 1 }

[[path]]
name = "c1_a2_b2_a1"
verilog = "c1_a2_b2_a1.v"
top = "c1_a2_b2_a1"
input = "in"
output = "out"
transition_ns = 0.1
load_pf = 0.020
levels = { tie_low = 0, tie_high = 1 }

[[path]]
name = "buf_a1n_nand_b2"
verilog = "buf_a1n_nand_b2.v"
top = "buf_a1n_nand_b2"
input = "in"
output = "out"
transition_ns = 0.02
load_pf = 0.015
levels = { tie_low = 0, tie_high = 1 }

[[path]]
name = "nand_b1_buf_a2n"
verilog = "nand_b1_buf_a2n.v"
top = "nand_b1_buf_a2n"
input = "in"
output = "out"
transition_ns = 0.5
load_pf = 0.025
levels = { tie_low = 0, tie_high = 1 }

[[path]]
name = "inv_s_suma_nand_cout"
verilog = "inv_s_suma_nand_cout.v"
top = "inv_s_suma_nand_cout"
input = "in"
output = "out"
transition_ns = 0.05
load_pf = 0.020
levels = { tie_low = 0, tie_high = 1 }
senses = { u2 = "negative_unate", u3 = "positive_unate" }

[[path]]
name = "buf_sumb_a1_a2n_s"
verilog = "buf_sumb_a1_a2n_s.v"
top = "buf_sumb_a1_a2n_s"
input = "in"
output = "out"
transition_ns = 0.3
load_pf = 0.010
levels = { tie_low = 0, tie_high = 1 }
senses = { u2 = "negative_unate", u5 = "positive_unate" }

[[path]]
name = "b1_sumcin_a0_couta"
verilog = "b1_sumcin_a0_couta.v"
top = "b1_sumcin_a0_couta"
input = "in"
output = "out"
transition_ns = 0.8
load_pf = 0.030
levels = { tie_low = 0, tie_high = 1 }
senses = { u2 = "positive_unate" }

[[path]]
name = "inv_ebuf_b1_nand_buf"
verilog = "inv_ebuf_b1_nand_buf.v"
top = "inv_ebuf_b1_nand_buf"
input = "in"
output = "out"
transition_ns = 0.2
load_pf = 0.015
levels = { tie_low = 0, tie_high = 1 }

[[path]]
name = "buf_c1_nand8"
verilog = "buf_c1_nand8.v"
top = "buf_c1_nand8"
input = "in"
output = "out"
transition_ns = 0.05
load_pf = 0.0
levels = { tie_high = 1 }

[[path]]
name = "buf_ebuf_bus2h_nand"
verilog = "buf_ebuf_bus2_nand.v"
top = "buf_ebuf_bus2_nand"
input = "in"
output = "out"
transition_ns = 0.02
load_pf = 0.0
levels = { bus_a = 1, tie_high = 1 }

[[path]]
name = "buf_ebuf_bus2l_nand"
verilog = "buf_ebuf_bus2_nand.v"
top = "buf_ebuf_bus2_nand"
input = "in"
output = "out"
transition_ns = 0.02
load_pf = 0.0
levels = { bus_a = 0, tie_high = 1 }
