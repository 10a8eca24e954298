# Timed paths

The timed-path check times short chains of library cells twice: with OpenSTA reading our library, and with ngspice running the same chain at transistor level from the kit's netlists. The error of a path is (STA − ngspice) / ngspice of its input-to-output delay. `hulltab paths --lib LIB --paths tests/cases/paths/paths.toml` runs the check, and `make paths` runs it on the CI library.

## Paths

Every path is a structural Verilog module with one route of cells from its input port to its output port. The first nine paths load every path net with one to three cell inputs besides the next stage. The tenth, buf_c1_nand8, loads the output of its last stage with eight nand2_1 A inputs and nothing else, so that a weak driver's slow edge reaches many receivers. The eleventh and twelfth, buf_ebuf_bus2h_nand and buf_ebuf_bus2l_nand, drive a bus: the Z net of their ebufn_2 stage also holds the Z pins of two ebufn_2 turned off (TE_B high), whose A inputs share a port that the one path's levels hold high and the other's low (one module, `buf_ebuf_bus2_nand.v`), and the last net carries one more nand2_1 A input. The inputs of the fanout cells are tied by the `levels` of the description, and every side input of a path stage has an input port of its own.

| path | stages (cell input) | input transition | final load |
|---|---|---|---|
| inv_a1_b2 | clkinv_8 A, a221oi_1 A1, clkinv_8 A, a221oi_1 B2, clkinv_8 A | 0.05 ns | 10 fF |
| a2_c1_b1 | a221oi_1 A2, clkinv_8 A, a221oi_1 C1, a221oi_1 B1 | 1.0 ns | 30 fF |
| c1_a2_b2_a1 | a221oi_1 C1, a221oi_1 A2, clkinv_8 A, clkinv_8 A, a221oi_1 B2, a221oi_1 A1 | 0.1 ns | 20 fF |
| buf_a1n_nand_b2 | buf_1 A, o2bb2ai_4 A1_N, nand2_1 B, clkinv_8 A, o2bb2ai_4 B2 | 0.02 ns | 15 fF |
| nand_b1_buf_a2n | nand2_1 A, o2bb2ai_4 B1, buf_1 A, o2bb2ai_4 A2_N | 0.5 ns | 25 fF |
| inv_s_suma_nand_cout | clkinv_8 A, mux2i_2 S (negative), fa_1 A to SUM (positive), nand2_1 B, fa_1 CIN to COUT | 0.05 ns | 20 fF |
| buf_sumb_a1_a2n_s | buf_1 A, fa_1 B to SUM (negative), mux2i_2 A1, o2bb2ai_4 A2_N, mux2i_2 S (positive) | 0.3 ns | 10 fF |
| b1_sumcin_a0_couta | a221oi_1 B1, fa_1 CIN to SUM (positive), mux2i_2 A0, fa_1 A to COUT, clkinv_8 A | 0.8 ns | 30 fF |
| inv_ebuf_b1_nand_buf | clkinv_8 A, ebufn_2 A to Z (TE_B low), a221oi_1 B1, nand2_1 A, buf_1 A | 0.2 ns | 15 fF |
| buf_c1_nand8 | buf_1 A, a221oi_1 C1 | 0.05 ns | eight nand2_1 A inputs (B high), no capacitor |
| buf_ebuf_bus2h_nand | buf_1 A, ebufn_2 A to Z (TE_B low) onto a bus with two ebufn_2 off and A high, nand2_1 A | 0.02 ns | one nand2_1 A input (B high), no capacitor |
| buf_ebuf_bus2l_nand | the same with the two ebufn_2 off and A low | 0.02 ns | one nand2_1 A input (B high), no capacitor |

Each path is checked for a rising and a falling input, so the twelve paths give twenty-four path edges.

The last two paths carry the three cells that joined the library later (buf_1, nand2_1 and o2bb2ai_4), and their fanout cells include all five cells. buf_1 A and o2bb2ai_4 A1_N and A2_N are positive-unate, so those stages pass the edge of their input on. o2bb2ai_4 reaches Y from A1_N and A2_N through an internal gate, and from B1 and B2 directly.

The last three paths carry mux2i_2 and fa_1. Between them they take mux2i_2 S in both senses and both data inputs, fa_1 to SUM in both senses from each of its three inputs, and fa_1 to COUT from A and CIN. Each of the seven cells is a stage of at least one of them, and their fanout cells include all seven.

The ninth path, inv_ebuf_b1_nand_buf, takes ebufn_2 from A to Z with the driver enabled. Its Z net holds the a221oi_1 B1 of the next stage, a buf_1 A and an o2bb2ai_4 B1. Two more ebufn_2 cells with TE_B tied low are fanout, one on the clkinv_8 output that drives the stage and one on the nand2_1 output.

## Side states

The tables are unconditioned, so a path stage with side inputs is timed by STA with the worst delay over its side states, while the path holds one state. We choose that state by measurement. A first STA pass holds every stage in its first side state and gives each stage's input slew and load. Each stage with more than one side state is then probed on the arc testbench in every state at that slew and load, and the state of largest delay to the stage's output edge is kept. A second STA pass times the path with the kept states, and its report is the one compared.

The output edge that the second pass must show follows from the sense of the kept state, so a positive-unate stage is checked for the edge of its input. Of the new cells, buf_1 has no side input and nand2_1 has one side state (the other input high), so only the o2bb2ai_4 stages are probed, in three states each.

## Three-state stages

A stage whose output pin has a `three_state` attribute keeps only the side states in which that expression is false, so that the output is driven. ebufn_2 A to Z (`three_state : "(TE_B)"`) is left with the single state TE_B=0 and is not probed. TE_B is a side input on a port of its own like any other, and its level comes from the expression, never from the pin name. The description is refused when the expression names the stage's own input, names a pin that the cell does not have, or turns the output off in every side state that lets the input switch it. A path through TE_B itself is refused as well, because its only groups (`three_state_enable` and `three_state_disable`) turn the output on or off, which a path with constant side inputs never does.

OpenSTA adds Z's own capacitance to the net that it looks up, the edge's `rise_capacitance` or `fall_capacitance` where the pin has them and `capacitance` otherwise. The load that the path report gives on Z is therefore the total net capacitance, which is also what the index of the ebufn_2 tables holds, and the range check compares the two directly. The transistor-level run holds the real Z pin, so nothing is added to the deck.

A net may carry several three-state outputs when a stage of the path drives it and every other driver on it is held off: all of that driver's inputs lie on fixed ports whose levels make its `three_state` expression true. The description is refused when those levels leave such a driver on or do not settle its expression, when no driver of the net is a stage, and when any driver on it is not three-state (tests in `paths::route`). OpenSTA adds each held driver's Z figure of the edge to the net, as it adds the stage's own. A held driver keeps its data arcs in OpenSTA, and its arcs from TE_B are cut like any arc from a constant pin: with every arc of the held drivers cut, OpenSTA 3.1.0 gave the bus's load pins a slew of 0, and with their data arcs kept the load pins took the stage's slew (hand runs of `sta/paths.tcl` on a bus of three ebufn_2, 2026-12-22).

## Binate stages

mux2i_2 S to Y and fa_1 A, B and CIN to SUM are binate. The kit writes each of these arcs as two timing groups on the same related pin without `when`, one `positive_unate` and one `negative_unate`, and each group holds only the side states of its own sense. A path holding its side inputs constant takes one of the two, so its description must say which, in the table `senses` keyed by instance:

```toml
senses = { u2 = "negative_unate", u3 = "positive_unate" }
```

A stage whose arc has groups of both senses must be named there, and the description is refused when it names a unate stage, an instance that is not a stage of the path, or a sense other than these two. The stage then takes the side states of its group, the probe asks for the group by its label (`S-Y:negative_unate`), and the state kept is the slowest of those that give the stage's input edge and the output edge of its sense. A probe figure of another edge pair is passed over even when it is slower, and the run fails when no figure has the expected pair. Both STA passes check that every stage gives the output edge of its sense. A stage on a `non_unate` group is refused, because it has no single output edge.

## STA

`sta/paths.tcl` reads the library and the netlist, sets the input transition on the path input and the final load on the path output, and sets every side and fanout port to its level by `set_case_analysis`. Every arc from a pin on a constant port is cut with `set_disable_timing`, because OpenSTA would otherwise merge the slew of those arcs into the cell output, except the data arcs of a three-state driver held off on a bus (Three-state stages). For the same reason the group of the other sense on a binate stage is cut by its timing edge (`SENSES`). The case analysis already gives the delay of the right group, but the output slew is the larger of the two groups' slews. On mux2i_2 S with A0 = 0 and A1 = 1, a rising 0.1 ns input and 10 fF, the kit's Liberty gave a falling slew of 73.73 ps with both groups and 70.78 ps, the negative group's own, with the positive group cut (OpenSTA 3.1.0, run by hand on the working tree after commit 47694db). The cut from a constant TE_B covers both of its three-state groups on Z, whose slews OpenSTA would otherwise merge into Z's as well, even with TE_B held by the case analysis. In a copy of the kit's ebufn_2 whose `three_state_enable` transitions were made four times slower, Z rose with a slew of 603.70 ps without the cut and 151.21 ps with it, the A to Z group's own, at 0.1 ns and 10 fF (OpenSTA 3.1.0 through `sta/paths.tcl` of commit f112001, run by hand on 2026-12-21). No wire load model is set, so each net carries its pin capacitances alone. The full path report gives every pin's arrival, slew and load, and a stage whose slew or load lies outside its table range fails the run.

## Transistor-level run

`decks/path.sp` holds the kit subcircuits of the path, the ports at their levels, a straight input ramp of the path's transition (full swing = slew / 0.6 with the library's 20 to 80 % thresholds) and the final load, with the integration options of the arc testbench. Each path edge is one transient from the DC operating point of its first input level. The window covers the ramp, 1.5 times the STA arrival and four times the slowest STA slew. The maximum step is a quarter of the fastest of the input ramp and every stage slew.

The path decks run in one pool of workers, and a worker is replaced by a fresh process before it loads another deck, because libngspice takes longer for each further load of the kit models in one process. With the workers kept, the ten decks took about 190 s on two workers.

Every path edge is simulated again at half the maximum step. A move of the path delay beyond 0.5 % fails the run. The delay is taken between the library's input and output thresholds (50 % here).

## Gate

`signoff` holds the figure `paths.worst_error_pct`, the largest error magnitude over the twenty-four path edges. The spec row `timed_paths` requires at most 10 %, and the stretch row `timed_paths_goal` asks for 2.5 %.

## Error budget

`hulltab paths ... --budget` splits every stage error into its causes by a chain of single-stage runs. Each run differs from the one before in one thing, so the terms of a stage add up exactly to its error STA − ngspice, and the terms of the stages add up to the path error. The gate runs without it.

A further transient of each path edge keeps the waveform of every path net. From it we take each net's 50 % crossing and its 20 to 80 % slew by the library's thresholds and derate. The ngspice stage delay runs from the crossing of the stage input to that of its output, and the STA stage delay is the difference of the two arrivals in the report.

| run | stage input | stage load | testbench |
|---|---|---|---|
| path | path waveform | real receivers | path transient |
| copy | PWL copy of the path waveform | the stage with everything after it, as in the path | stage deck |
| capacitor | PWL copy | written pin capacitance | stage deck |
| ramp | ramp at ngspice's slew | written pin capacitance | stage deck |
| bench | ramp at ngspice's slew | written pin capacitance | arc testbench |
| carried | ramp at STA's slew less the state excess of the stage before | written pin capacitance | arc testbench |
| state | ramp at STA's slew, every side state of the output edge | written pin capacitance | arc testbench |
| STA | STA's slew | STA's load | table |

The written pin capacitance is the sum of `rise_capacitance` or `fall_capacitance` over the cell inputs on the stage output net, by the edge of that net, and the final load is added on the last stage. The stage and its copies hold the path's side state, and the ramps have the full swing slew / 0.6.

| term | difference of runs |
|---|---|
| load | capacitor − copy |
| waveform | ramp − capacitor |
| slew carried in | carried − bench |
| side state | (own state − carried) + (worst state − own state) |
| interpolation and table | STA − worst state |
| residual | (copy − path) + (bench − ramp) |

The state excess of a stage is the largest output slew over its side states less that of the path's own state, both on the arc testbench at STA's slew. It is what a worst-of-states transition table adds to the slew that the next stage sees. The side-state term therefore holds that excess carried into the next stage, and any delay by which another state is slower than the path's own at STA's point.

The same runs give a budget of each stage's output slew against STA's, with the same six terms. It shows where the slew that the next stage carries in comes from.

Details of the runs:

- The copy follows the path waveform within 20 µV and ends where the waveform has settled to that tolerance.
- One stage deck (`decks/stage.sp`) holds every stage of a path edge, each in a subcircuit of its own with its side sources, its copy source, its ramp and its capacitors. One transient measures all of them. It keeps the path transient's time base, stop time and maximum step.
- The bench, carried and state runs are points of the arc testbench that wrote the tables, with its own window, and with a step of one eighth of the faster edge, near the path transient's own. STA − worst state is therefore the table's interpolation error at the stage's point, plus any difference between the characterisation that wrote the table (under its own step rule) and a run today.
- A path transient and its trace must agree on the path delay within 0.05 ps, or the budget fails.
- Every run goes through the ngspice cache. Each group of circuits runs in a pool of its own, and the pool replaces a worker before it loads another circuit, because libngspice takes longer for each further load of the kit models in one process (6 s, then 16, 28 and 61 s in one worker).
- The stage decks are written beside the path decks as `build/paths/tt/PATH_EDGE_stages.sp` with a `meas` line for every testbench, and `ngspice -b` runs them.

The residual holds the copy's fidelity and the different time steps of the path transient, the stage deck and the arc testbench. On the case paths it stays within 0.37 ps a stage. The largest is on a2_c1_b1 fall u1 (1033.5 ps), whose path moves by 0.018 % (0.30 ps) at half the step.

## Results

### Three paths

Before the load-model change the pins carried one capacitance for both edges, the charge over the full swing. On the CI library of that kind (`make ci-lib` at commit fc992a1), `hulltab paths` at the commit that brought the path check (35b3c7b) gave these errors.

| path | rise | fall |
|---|---|---|
| inv_a1_b2 | −6.70 % | +10.64 % |
| a2_c1_b1 | +3.26 % | −3.64 % |
| c1_a2_b2_a1 | −2.38 % | +1.05 % |

The worst, 10.64 %, missed the gate. With delay-matched `rise_capacitance` and `fall_capacitance` the figures below come from `hulltab paths --lib build/lib/tt/hulltab_tt.lib --paths tests/cases/paths/paths.toml --jobs 4 --budget` on the CI library of `make ci-lib` at commit 955b700, which merged the budget and matches each pin at the middle slew of its own index. Every share is a percentage of the ngspice path delay, and the shares of a path edge add up to its error.

| path | edge | STA | ngspice | error | load | waveform | slew carried in | side state | table | residual |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_a1_b2 | rise | 1409.9 ps | 1524.3 ps | −7.50 % | −5.61 | −0.44 | −1.09 | 0.00 | −0.37 | 0.00 |
| inv_a1_b2 | fall | 398.9 ps | 432.7 ps | −7.81 % | +0.10 | −0.98 | −6.50 | +0.20 | −0.63 | 0.00 |
| a2_c1_b1 | rise | 1341.2 ps | 1366.6 ps | −1.86 % | −0.33 | +0.34 | −1.39 | +0.13 | −0.61 | −0.01 |
| a2_c1_b1 | fall | 1562.7 ps | 1656.9 ps | −5.68 % | −2.91 | −1.19 | −1.38 | 0.00 | −0.18 | −0.03 |
| c1_a2_b2_a1 | rise | 1554.2 ps | 1631.4 ps | −4.73 % | −2.24 | −1.01 | −1.05 | 0.00 | −0.43 | 0.00 |
| c1_a2_b2_a1 | fall | 1016.4 ps | 1076.2 ps | −5.55 % | −1.38 | −1.48 | −2.55 | +0.14 | −0.28 | −0.01 |

STA is fast on every path edge, and the worst error is 7.81 %. The same command on the committed release library (`lib/hulltab_tt.lib`) gave −1.82 to −7.84 %, and on two earlier matches of the pin (a clkinv_8 driver with no load beside the pin, then with its middle kit load beside it) the worst errors were 9.44 and 8.62 %. The budget found no fault in the runner or the script. STA's load equals the written pin capacitance of the receivers to 0.1 aF on all 30 stages, STA's input slew equals the path ramp, and every run gives the output edge that STA has.

The load term is largest where a221oi_1 drives a clkinv_8 input. Those eight stages hold nearly all of it, in the delay where the clkinv_8 input rises and in the output slew where it falls.

| path, edge | stage | clkinv_8 A | delay error | of it load | output slew error | of it load |
|---|---|---|---|---|---|---|
| inv_a1_b2, rise | u2 A1-Y | rises | −38.5 ps | −36.5 ps | −33.5 ps | −33.5 ps |
| inv_a1_b2, rise | u4 B2-Y | rises | −67.7 ps | −48.4 ps | −36.3 ps | −36.1 ps |
| a2_c1_b1, fall | u1 A2-Y | rises | −44.0 ps | −42.4 ps | −38.0 ps | −41.7 ps |
| c1_a2_b2_a1, rise | u2 A2-Y | rises | −40.2 ps | −34.6 ps | −37.3 ps | −37.2 ps |
| inv_a1_b2, fall | u2 A1-Y | falls | −3.0 ps | −0.7 ps | −32.0 ps | −34.7 ps |
| inv_a1_b2, fall | u4 B2-Y | falls | −6.6 ps | −0.4 ps | −55.6 ps | −55.0 ps |
| a2_c1_b1, rise | u1 A2-Y | falls | −8.2 ps | −1.7 ps | −62.6 ps | −68.4 ps |
| c1_a2_b2_a1, fall | u2 A2-Y | falls | −10.8 ps | −0.8 ps | −35.5 ps | −31.8 ps |

The written clkinv_8 A figures (18.37 fF rising, 13.06 fF falling) are matched with the pin at 0.1225 ns, the middle of its own slew index (Design notes, Pin capacitance by delay match). Behind a221oi_1, whose edges on that pin take 170 to 840 ps from 20 to 80 %, the rising pin loads the driver more than 18.37 fF does. The falling figure still gives the 50 % delay within 2 ps of the load term, but STA's slew comes out 32 to 63 ps fast, and the next stage carries that in. This is most of the slew term of inv_a1_b2 fall (−6.50 %).

### Five paths

The figures below come from `hulltab paths --corner tt --jobs 2 --lib lib/hulltab_tt.lib --paths tests/cases/paths/paths.toml` on cores 0 and 1, run by the binary of the working tree that became commit 17070e9, on the release library committed there with clkinv_8, a221oi_1, buf_1, nand2_1 and o2bb2ai_4. The tables and pins of clkinv_8 and a221oi_1 are those of the earlier release library, and the three older paths give −1.82 to −7.84 % as before.

| path | edge | STA | ngspice | error |
|---|---|---|---|---|
| inv_a1_b2 | rise | 1413.3 ps | 1524.3 ps | −7.28 % |
| inv_a1_b2 | fall | 398.7 ps | 432.7 ps | −7.84 % |
| a2_c1_b1 | rise | 1341.8 ps | 1366.6 ps | −1.82 % |
| a2_c1_b1 | fall | 1563.6 ps | 1656.9 ps | −5.63 % |
| c1_a2_b2_a1 | rise | 1556.0 ps | 1631.4 ps | −4.62 % |
| c1_a2_b2_a1 | fall | 1016.8 ps | 1076.2 ps | −5.52 % |
| buf_a1n_nand_b2 | rise | 730.9 ps | 805.0 ps | −9.20 % |
| buf_a1n_nand_b2 | fall | 720.1 ps | 784.7 ps | −8.23 % |
| nand_b1_buf_a2n | rise | 941.6 ps | 1021.6 ps | −7.83 % |
| nand_b1_buf_a2n | fall | 855.7 ps | 916.8 ps | −6.66 % |

`worst_error_pct` is 9.204, on buf_a1n_nand_b2 rise, so the gate passes with 0.8 % to spare. `signoff run` in CI on a clean clone of commit 17070e9, on the rebuilt library, gave the same 9.204 %. Halving the step moved no path edge by more than 0.018 %.

The same binary and library with `--budget --jobs 4` (cores 0 to 3) split the new paths as follows, in percent of the ngspice path delay.

| path | edge | error | load | waveform | slew carried in | side state | table | residual |
|---|---|---|---|---|---|---|---|---|
| buf_a1n_nand_b2 | rise | −9.20 % | −4.38 | −1.66 | −2.81 | 0.00 | −0.35 | 0.00 |
| buf_a1n_nand_b2 | fall | −8.23 % | −1.49 | −3.01 | −3.48 | 0.00 | −0.25 | 0.00 |
| nand_b1_buf_a2n | rise | −7.83 % | −2.50 | −1.90 | −2.68 | +0.01 | −0.76 | 0.00 |
| nand_b1_buf_a2n | fall | −6.66 % | −1.76 | −2.18 | −2.35 | +0.01 | −0.38 | 0.00 |

The load term again lies on the nets that hold a clkinv_8 A behind a weak driver, here buf_1 and nand2_1. Those eight stages hold nearly all of it, with the same pattern as behind a221oi_1. Where the clkinv_8 input rises, the error lies in the delay and the output slew, and where it falls, in the output slew alone. On every other stage of the new paths the load term of the delay lies between −1.05 and +0.48 ps. Each of these nets also holds one or two o2bb2ai_4 or nand2_1 inputs, and the budget does not split a load term between the receivers of a net.

| path, edge | stage | clkinv_8 A | delay error | of it load | output slew error | of it load |
|---|---|---|---|---|---|---|
| buf_a1n_nand_b2, rise | u1 A-X | rises | −36.1 ps | −35.8 ps | −44.8 ps | −45.0 ps |
| buf_a1n_nand_b2, fall | u3 B-Y | rises | −16.8 ps | −10.9 ps | −21.6 ps | −20.9 ps |
| nand_b1_buf_a2n, fall | u1 A-Y | rises | −19.5 ps | −17.7 ps | −13.5 ps | −20.9 ps |
| nand_b1_buf_a2n, rise | u3 A-X | rises | −25.3 ps | −22.9 ps | −23.1 ps | −23.3 ps |
| buf_a1n_nand_b2, fall | u1 A-X | falls | −0.4 ps | −0.8 ps | −53.9 ps | −54.0 ps |
| buf_a1n_nand_b2, rise | u3 B-Y | falls | −6.4 ps | −0.5 ps | −59.7 ps | −58.5 ps |
| nand_b1_buf_a2n, rise | u1 A-Y | falls | −5.4 ps | −1.7 ps | −67.7 ps | −66.3 ps |
| nand_b1_buf_a2n, fall | u3 A-X | falls | +0.9 ps | +1.6 ps | −45.5 ps | −45.3 ps |

The slew that these stages hand on is most of the slew term. On the worst path edge, u4 (clkinv_8) loses 14.6 ps to the 59.7 ps fast slew of u3. The waveform term is largest on the o2bb2ai_4 stages behind the slow edges of buf_1 and nand2_1, at −7.9 to −17.4 ps a stage.

The state that the runner kept is the slowest at the second pass's point on all eight o2bb2ai_4 stages, so the side-state term has no delay part at the stage itself. Three o2bb2ai_4 stages keep a state whose output slew lies below the worst state's. On the two B1 stages of nand_b1_buf_a2n (0.43 and 0.13 ps) this adds 0.09 and 0.06 ps to u3, and u5 of buf_a1n_nand_b2 fall (0.36 ps) is the last stage. The probes at the first-pass points (`hulltab probe`, delays in ps) show the choice and its margin.

| path, edge | stage | output | kept state | delay | next state | delay |
|---|---|---|---|---|---|---|
| buf_a1n_nand_b2, rise | u2 A1_N-Y | rise | A2_N=1 B1=1 B2=0 | 127.31 | A2_N=1 B1=0 B2=1 | 126.79 |
| buf_a1n_nand_b2, fall | u2 A1_N-Y | fall | A2_N=1 B1=1 B2=0 | 138.30 | A2_N=1 B1=0 B2=1 | 129.74 |
| buf_a1n_nand_b2, rise | u5 B2-Y | fall | A1_N=1 A2_N=0 B1=0 | 52.89 | A1_N=0 A2_N=1 B1=0 | 52.89 |
| buf_a1n_nand_b2, fall | u5 B2-Y | rise | A1_N=0 A2_N=0 B1=0 | 130.77 | A1_N=1 A2_N=0 B1=0 | 130.62 |
| nand_b1_buf_a2n, rise | u2 B1-Y | rise | A1_N=0 A2_N=0 B2=0 | 187.68 | A1_N=1 A2_N=0 B2=0 | 187.50 |
| nand_b1_buf_a2n, fall | u2 B1-Y | fall | A1_N=0 A2_N=1 B2=0 | 98.34 | A1_N=1 A2_N=0 B2=0 | 98.34 |
| nand_b1_buf_a2n, rise | u4 A2_N-Y | rise | A1_N=1 B1=1 B2=0 | 160.63 | A1_N=1 B1=0 B2=1 | 160.19 |
| nand_b1_buf_a2n, fall | u4 A2_N-Y | fall | A1_N=1 B1=1 B2=0 | 148.47 | A1_N=1 B1=0 B2=1 | 140.28 |

The two states with one of A1_N and A2_N high give the same delay to 1 fs, so the runner's choice between them follows the last digits of its own probe and has no weight.

### Eight paths

The three paths through mux2i_2 and fa_1 were run with `taskset -c 0,1 hulltab paths --corner tt --jobs 2 --lib build/paths-work/hulltab_tt.lib --paths tests/cases/paths/paths.toml --build build/paths-work` on 2026-12-21, by the binary of the working tree after commit 47694db with the binate-stage changes. The library was merged by `hulltab lib merge` from the five committed cells of `lib/tt/` and the release run's files of mux2i_2 and fa_1 in `build/cells/tt/`, before those two were committed. The five older paths gave the figures of the five-path run above to the last digit.

| path | edge | STA | ngspice | error |
|---|---|---|---|---|
| inv_s_suma_nand_cout | rise | 933.4 ps | 1019.9 ps | −8.48 % |
| inv_s_suma_nand_cout | fall | 1044.4 ps | 1093.3 ps | −4.47 % |
| buf_sumb_a1_a2n_s | rise | 1076.6 ps | 1099.6 ps | −2.10 % |
| buf_sumb_a1_a2n_s | fall | 944.9 ps | 981.6 ps | −3.75 % |
| b1_sumcin_a0_couta | rise | 1183.2 ps | 1191.8 ps | −0.72 % |
| b1_sumcin_a0_couta | fall | 1371.7 ps | 1382.2 ps | −0.77 % |

`worst_error_pct` stays 9.204, on buf_a1n_nand_b2 rise, and the new paths lie between −0.72 and −8.48 %. Halving the step moved no new path edge by more than 0.002 %.

The same binary and library with `--budget` on the three new paths alone split them as follows, in percent of the ngspice path delay.

| path | edge | error | load | waveform | slew carried in | side state | table | residual |
|---|---|---|---|---|---|---|---|---|
| inv_s_suma_nand_cout | rise | −8.48 % | −0.03 | −4.88 | −3.04 | 0.00 | −0.53 | 0.00 |
| inv_s_suma_nand_cout | fall | −4.47 % | −1.35 | −1.93 | −0.76 | 0.00 | −0.43 | 0.00 |
| buf_sumb_a1_a2n_s | rise | −2.10 % | −0.50 | −0.98 | −0.53 | +0.29 | −0.34 | −0.03 |
| buf_sumb_a1_a2n_s | fall | −3.75 % | +0.72 | −3.05 | −1.43 | +0.16 | +0.01 | −0.16 |
| b1_sumcin_a0_couta | rise | −0.72 % | +0.59 | −0.56 | −0.51 | +0.27 | −0.49 | −0.01 |
| b1_sumcin_a0_couta | fall | −0.77 % | +0.84 | −0.39 | −0.59 | +0.17 | −0.80 | 0.00 |

Most of the worst new path edge, inv_s_suma_nand_cout rise, lies in its last stage. u5 (fa_1 CIN to COUT, 457.9 ps in ngspice) is 66.9 ps fast, of which 40.4 ps is the waveform term and 25.6 ps the slew carried in. Its input is the falling output of u4 (nand2_1 B), whose net also holds a clkinv_8 A, and STA's slew there is 60.7 ps fast, 56.5 ps of it the load term. This is the pattern of the five-path run, where a falling clkinv_8 input behind a weak driver costs output slew but little delay. The path's load share holds only the load terms of the stage delays, which sum to −0.35 ps here, and the load term of u4's output slew appears at u5 as slew carried in. The slow COUT stage turns both the slew and the shape of that edge into delay.

mux2i_2 S has one side state in each group, so its stages were not probed and held A0=0 A1=1 (u2 of inv_s_suma_nand_cout, negative) and A0=1 A1=0 (u5 of buf_sumb_a1_a2n_s, positive). Each fa_1 SUM stage was probed in the two states of its group and kept these.

| path, edge | stage | group | output | kept state |
|---|---|---|---|---|
| inv_s_suma_nand_cout, rise | u3 | A-SUM:positive_unate | rise | B=1 CIN=1 |
| inv_s_suma_nand_cout, fall | u3 | A-SUM:positive_unate | fall | B=0 CIN=0 |
| buf_sumb_a1_a2n_s, rise | u2 | B-SUM:negative_unate | fall | A=0 CIN=1 |
| buf_sumb_a1_a2n_s, fall | u2 | B-SUM:negative_unate | rise | A=0 CIN=1 |
| b1_sumcin_a0_couta, rise | u2 | CIN-SUM:positive_unate | fall | A=0 B=0 |
| b1_sumcin_a0_couta, fall | u2 | CIN-SUM:positive_unate | rise | A=1 B=1 |

The cut of the other group changes STA's arrival only where that group's transition table lies above the own group's at the stage's point. With the same cases and cuts but `SENSES` left empty, OpenSTA gave the same arrivals on four of the six new path edges, 0.61 ps more on inv_s_suma_nand_cout fall and 4.34 ps more on buf_sumb_a1_a2n_s rise (−1.70 % instead of −2.10 %).

The side-state term reaches +0.29 % on the new paths, above the +0.20 % of the older ones. It comes mostly from states of mux2i_2 A0 and A1 and of fa_1 SUM whose output slew lies 3.5 to 11.7 ps above the kept state's, carried into the next stage. The residual reaches 1.53 ps on buf_sumb_a1_a2n_s fall u2 (fa_1 B to SUM, 419.8 ps), against 0.37 ps on the older paths.

### Nine paths

The path through ebufn_2 was timed in `signoff run` of the CI run of commit ad48bf7, on the rebuilt library with the project's own ebufn_2 tables.

| path | edge | STA | ngspice | error |
|---|---|---|---|---|
| inv_ebuf_b1_nand_buf | rise | 641.4 ps | 667.5 ps | −3.91 % |
| inv_ebuf_b1_nand_buf | fall | 602.8 ps | 621.8 ps | −3.04 % |

`worst_error_pct` stays 9.204, on buf_a1n_nand_b2 rise. Halving the step moved neither edge of the new path. The error budget (`--budget`) does not yet place the load of a three-state output, so it refuses a path through ebufn_2, and the new path has no budget rows.

### Twelve paths

The input capacitance is matched under the slowest edge that clkinv_8 gives the pin and limited at a lone buf_1 (design notes, Pin capacitance by delay match), and ebufn_2 Z's off-state figure is the mean of its two off states (design notes, Z capacitance and load). `hulltab paths --corner tt --jobs 2 --lib lib/hulltab_tt.lib --paths tests/cases/paths/paths.toml` on the release library of the Z change (2026-12-22) gave these errors, STA against ngspice.

| path | rise | fall |
|---|---|---|
| inv_a1_b2 | −1.109 % | −6.217 % |
| a2_c1_b1 | −1.164 % | −1.889 % |
| c1_a2_b2_a1 | −1.307 % | −2.684 % |
| buf_a1n_nand_b2 | −4.528 % | −5.228 % |
| nand_b1_buf_a2n | −4.473 % | −3.990 % |
| inv_s_suma_nand_cout | −6.589 % | −2.279 % |
| buf_sumb_a1_a2n_s | +0.506 % | −2.834 % |
| b1_sumcin_a0_couta | +1.787 % | +1.397 % |
| inv_ebuf_b1_nand_buf | −2.052 % | −0.432 % |
| buf_c1_nand8 | −1.330 % | −8.087 % |
| buf_ebuf_bus2h_nand | +7.372 % | −3.617 % |
| buf_ebuf_bus2l_nand | −8.555 % | +0.756 % |

`worst_error_pct` is 8.555, on buf_ebuf_bus2l_nand rise (STA 204.7 ps, ngspice 223.8 ps), where the two off ebufn_2 with A low load the rising bus like 3.217 fF each against the written mean of 2.161 fF. On the library before the Z change, which wrote the larger state (3.217 fF rising, 3.813 fF falling), buf_ebuf_bus2h_nand was +18.764 % rising (226.4 ps against 190.6 ps) and +2.493 % falling, and buf_ebuf_bus2l_nand +1.147 % and +7.141 %. buf_c1_nand8 fall stays 8.087 % fast, where the eight nand2_1 A inputs load a221oi_1 like 2.33 fF each against the written 2.078 fF; with the figures matched at the middle slew of each pin's index it was 13.861 % fast. Halving the step moved no path edge by more than 0.017 %. The budget tables above were made with the figures matched at the middle slew.

## Side-state cost

The figures of this section come from the three-path run at commit 955b700 above. The worst-of-states delay costs nothing on the case paths. The probe's state is still the slowest at the second pass's point on all 30 stages, so the side-state term has no delay part at the stage itself.

The worst-of-states slew does cost. On four stages a state other than the path's gives a slower output slew, and STA carries it into the next stage.

| path, edge | stage | state excess of the output slew | delay added at the next stage | share of the path |
|---|---|---|---|---|
| inv_a1_b2, fall | u2 A1-Y | 2.72 ps | u3, 0.85 ps | +0.20 % |
| a2_c1_b1, rise | u1 A2-Y | 7.72 ps | u2, 1.80 ps | +0.13 % |
| c1_a2_b2_a1, fall | u2 A2-Y | 4.11 ps | u3, 1.46 ps | +0.14 % |
| c1_a2_b2_a1, fall | u6 A1-Y | 3.66 ps | last stage | 0 |

The cost is pessimistic and at most 0.20 % of a path. It counts the next stage's delay only. The part that the larger slew passes on through that stage's output slew appears as the slew term further on, and it is smaller again (u3's output slew in inv_a1_b2 fall moves by 0.51 ps).

## What the 2.5 % goal still needs

- The load model comes first. With the figures matched at the middle slew it was −5.6 to +0.1 % of a path directly, and most of the slew term (−1.0 to −6.5 %) was the slew that it carried on, mostly at clkinv_8 A behind a weak driver. Matching under the slowest reached edge moved the worst of the first nine paths from 9.206 to 6.589 %. One capacitance an edge still holds neither the delay of every slow self-loaded edge (buf_c1_nand8 fall stays 8.087 % fast) nor the slew of a falling clkinv_8 input, and the lone limit keeps it from growing further. A receiver model whose capacitance follows the input slew, such as Liberty's CCS receiver capacitance, is the candidate.
- The waveform is the next term, as expected. Measured directly it is −0.44 to −1.48 % (+0.34 % on a2_c1_b1 rise), and part of the slew term is its own, carried on.
- Interpolation costs −0.18 to −0.63 % of a path (up to −0.80 % on the paths through mux2i_2 and fa_1).
- The waveform term grows on the slow fa_1 stages. On inv_s_suma_nand_cout rise it is −4.88 % of the path, most of it at fa_1 CIN to COUT behind a nand2_1 edge that also drives a clkinv_8 input.
- Without the load and slew terms, the direct terms (waveform, side state, table and residual) sum to −0.15 to −1.62 % on the case paths. The part of the slew term that the waveform causes comes on top, so a load model without error would leave somewhat more than that, and the goal would still be close.

## Run time

The budget adds one trace transient and one stage-deck transient per path edge, and 123 arc testbench runs on the case paths (135 transients in all). From an empty cache the whole `--budget` run took 377 s with two workers, against 73 s without the budget (commit 35b3c7b with the budget changes). With the path runs in the cache and the budget runs new, it took 177 s on four workers. The gate runs without the budget. On the five paths from an empty cache it takes 65 s on two workers (cores 2 and 3, with the pool replacing workers between circuits, on the working tree after commit aa1d24d). With the workers kept, the five paths took 208 s and the three older ones 82 s. The budget of the two new paths, with their path runs in the cache, ran 62 transients and took 129 s on four workers.

In the CI run of commit 4e5b846 the eight paths took 457 s of `signoff run` on two cores from an empty cache and gave the figures above to the last digit but for 0.001 to 0.005 ps. The eight paths took 440 s from an empty cache on two workers (cores 0 and 1, while a release characterisation ran on cores 2 to 7), with 32 path transients and 284 probe transients. The five older paths alone took 142 s under the same load, so the three paths through mux2i_2 and fa_1 add about 300 s to the gate. With the path transients in the cache the eight paths took 48 s, nearly all of it probes, which never come from the cache. The budget of the three new paths, with their path runs in the cache, ran 100 transients and 80 probe transients and took 867 s on two workers.
