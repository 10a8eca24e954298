# Studies of the method

The first two studies set what a transient costs and how many transients an arc needs, and the third picks the transistor of a planted fault. The first two were run on 2026-12-20 with a build of the working tree whose study code and testbench are those of commit cc0fe55, on the 8-core machine, with six workers of one ngspice thread each.

## Step rule

Each transient's largest internal step (and its print step) is the slower of the input ramp's full swing (slew / 0.6) and the expected output transition, which is looked up in the kit's tables of the same timing group. The arc testbench runs Gear integration with `reltol=1e-5` and `trtol=0.15`. Under these tolerances ngspice's own error control sets the step through every edge, and the cap only keeps the step within the slower edge.

`hulltab study steps` (`make study-steps`) runs each candidate at every point of the 7 by 7 kit grid of every arc, in every side state and both input edges, and runs a converged reference at the same points (Gear, `reltol=1e-6`, `trtol=0.05`, one thirty-second of the faster edge). A candidate's error is the largest distance of any delay or slew from the reference, in units of the bound (5 % or 2 ps). The rule is the candidate with the fewest accepted time points a transient whose every figure stays within 0.1 of the bound, both at the four corners of each kit grid and at every kit point. The cells of the first run were those that the method could plan at the time. ebufn_2 waits for three-state arcs, and the study must be run again when it joins.

The run below is `hulltab study steps` on clkinv_8, a221oi_1, buf_1, nand2_1 and o2bb2ai_4 (3,626 transients a candidate, 47,138 with the reference, 3,909 CPU s in all). Each candidate is named by the time that sets its cap (faster edge, slower edge or the whole window) and its divisor.

| candidate | transients | worst at corners | worst on kit grid | points median | points mean | points largest | CPU s median | CPU s mean |
|---|---|---|---|---|---|---|---|---|
| faster/8,reltol=1e-5,trtol=0.15 | 3626 | 0.088 | 0.089 | 335 | 636 | 6443 | 0.0358 | 0.0712 |
| faster/4,reltol=1e-5,trtol=0.15 | 3626 | 0.093 | 0.093 | 268 | 407 | 3293 | 0.0331 | 0.0569 |
| faster/2,reltol=1e-5,trtol=0.15 | 3626 | 0.081 | 0.082 | 236 | 298 | 1722 | 0.0218 | 0.0496 |
| slower/8,reltol=1e-5,trtol=0.15 | 3626 | 0.088 | 0.088 | 232 | 237 | 362 | 0.0280 | 0.0412 |
| slower/4,reltol=1e-5,trtol=0.15 | 3626 | 0.088 | 0.088 | 214 | 219 | 346 | 0.0240 | 0.0364 |
| slower/2,reltol=1e-5,trtol=0.15 | 3626 | 0.088 | 0.088 | 207 | 212 | 340 | 0.0254 | 0.0371 |
| slower/1,reltol=1e-5,trtol=0.15 | 3626 | 0.088 | 0.088 | 204 | 209 | 338 | 0.0243 | 0.0397 |
| window/50,reltol=1e-5,trtol=0.15 | 3626 | 0.084 | 0.084 | 226 | 232 | 356 | 0.0246 | 0.0474 |
| window/10,reltol=1e-5,trtol=0.15 | 3626 | 0.088 | 0.088 | 205 | 210 | 338 | 0.0210 | 0.0494 |
| slower/4,reltol=1e-5,trtol=0.3 | 3626 | 0.174 | 0.174 | 180 | 184 | 286 | 0.0153 | 0.0309 |
| slower/4,reltol=3e-5,trtol=0.15 | 3626 | 0.190 | 0.190 | 163 | 166 | 256 | 0.0133 | 0.0290 |
| window/50,reltol=1e-5,trtol=1 | 3626 | 0.276 | 0.276 | 148 | 152 | 219 | 0.0133 | 0.0263 |

The chosen rule is slower/1 with the testbench's tolerances, the candidate with the fewest accepted time points a transient within 0.1 of the bound. Its worst figure is buf_1's rise slew at 1.5 ns and 0.5 fF, 0.088 of the bound from the reference, and the old rule's worst was a221oi_1 C1 to Y fall delay at 1.5 ns and 1.09 fF (0.089).

| transient | old rule (faster/8) | chosen rule (slower/1) |
|---|---|---|
| accepted time points, median | 335 | 204 |
| accepted time points, largest | 6,443 | 338 |
| CPU seconds, median | 0.0358 | 0.0243 |
| CPU seconds, mean | 0.0712 | 0.0397 |

Every candidate with the chosen tolerances stays between 0.082 and 0.093 of the bound whatever its cap, and slower/8 to slower/1 and window/10 all give 0.088, so the tolerances and not the cap set the error. Looser tolerances (`trtol=0.3` or `reltol=3e-5`) double it. Under the old rule of one eighth of the faster edge a transient with a slow input and a fast output took up to 6,443 accepted time points, because the cap held over the whole window.

The CPU seconds are the worker's process CPU time over the transient alone, without model loads, measured in the same run for every candidate while cargo builds and tests ran on the other two cores. They move by up to a quarter from run to run: an earlier run of the same candidates on the same cells gave a mean of 0.0939 s under the old rule and 0.0365 s under the chosen one. The time points do not move between runs.

### mux2i_2 and fa_1

mux2i_2 and fa_1 joined once binate arcs were split by sense. The chosen rule and the old one were run on both cells against the converged reference with `hulltab study steps --cells sky130_fd_sc_hd__mux2i_2,sky130_fd_sc_hd__fa_1 --rules "slower/1,reltol=1e-5,trtol=0.15;faster/8,reltol=1e-5,trtol=0.15"` on 2026-12-21, with a build of the working tree of that work, on two workers pinned to cores 0 and 1 while a release characterisation used the other six (2,352 transients a candidate, every side state of every timing group, both edges, on the 7 by 7 kit grid).

| candidate | worst at corners | worst on kit grid | points median | points mean | points largest | CPU s median | CPU s mean |
|---|---|---|---|---|---|---|---|
| faster/8 (old) | 0.072 | 0.081 | 442 | 716 | 5918 | 0.1767 | 0.2318 |
| slower/1 (chosen) | 0.076 | 0.080 | 263 | 263 | 407 | 0.1131 | 0.1124 |

The chosen rule stays within 0.1 of the bound on both cells. Its worst point is fa_1 B to COUT at 1.5 ns and 1.30 fF, the rise slew with A=1 and CIN=0. A transient of these two cells took about four times the CPU of a transient of the earlier cells in their run. The two runs differ in load as well as in cells (here two other runs shared the two cores), so the ratio is not a property of the cells alone. The other ten candidates were not run again, since the chosen rule already had the fewest time points among those within 0.1 on the earlier cells.

The match testbench (delay-matched pin capacitance) and the path testbench keep the rule of one eighth of the faster edge. They were not part of the study. `tests/step_halving.rs` holds the chosen rule within 0.1 of the bound of the converged reference and of a run at half the step, at three corners of every arc of clkinv_8, a221oi_1, nand2_1 and buf_1 (buf_1's slowest corner is the worst point of the chosen rule), and on a221oi_1 at 0.2823 ns and 0.5 fF, where C1 to Y gave the worst figure of a221oi_1 under every slower-edge rule in a first run of the study on clkinv_8 and a221oi_1 alone.

## Side-state pruning

`hulltab characterize` simulates every side state of an arc at every point of the kit's index grid and at every fresh point. A state is carried onto the rest of the dense grid only if one of its four figures comes within the margin of the worst state's figure at some kit point. The margin is 0 of the bound, so a state is kept where it is the worst, ties included, on one surface at one kit point. The dense grid holds the kit's indices exactly, so the kit points of the dense grid still hold every state. The rebuild at committed indices runs every state.

`hulltab study prune` (`make study-prune`) runs every state of every arc on the whole dense grid once, prunes on the kit points of that grid at each margin, and gives the largest distance, in units of the bound, between the worst over the kept states and the worst over every state at every dense point and on every surface. It was run on a221oi_1 at the CI grid (25 by 25 points after the kit's indices are merged) and at the release grid (55 by 55), and on o2bb2ai_4 at the CI grid.

Each cell of the table gives the states kept and the largest distance at that margin, on the CI grid:

| cell | arc | states | dense points | margin 0: kept, worst | margin 0.02: kept, worst | margin 0.05: kept, worst | margin 0.1: kept, worst | margin 0.25: kept, worst | margin 0.5: kept, worst | margin 1: kept, worst |
|---|---|---|---|---|---|---|---|---|---|---|
| a221oi_1 | A1-Y | 3 | 625 | 2, 0.000 | 2, 0.000 | 2, 0.000 | 2, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 |
| a221oi_1 | A2-Y | 3 | 625 | 2, 0.000 | 2, 0.000 | 2, 0.000 | 2, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 |
| a221oi_1 | B1-Y | 3 | 625 | 1, 0.000 | 1, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 |
| a221oi_1 | B2-Y | 3 | 625 | 1, 0.000 | 1, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 |
| a221oi_1 | C1-Y | 9 | 625 | 1, 0.000 | 1, 0.000 | 6, 0.000 | 9, 0.000 | 9, 0.000 | 9, 0.000 | 9, 0.000 |
| o2bb2ai_4 | A1_N-Y | 3 | 625 | 2, 0.000 | 2, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 |
| o2bb2ai_4 | A2_N-Y | 3 | 625 | 1, 0.000 | 2, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 |
| o2bb2ai_4 | B1-Y | 3 | 625 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 |
| o2bb2ai_4 | B2-Y | 3 | 625 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 | 3, 0.000 |

The o2bb2ai_4 rows come from `hulltab study prune` at the CI grid on the working tree after commit 17070e9, which replaces workers between circuits (430 CPU s on six workers, with the kept states of an earlier CI-grid run of the cell read from the cache). For B1 and B2 the two states with one of A1_N and A2_N high are mirror images, and at the probes of the timed paths they gave delays equal to 1 fs, so which of two such states a margin keeps follows the last digits. Every state of B1 and B2 is the worst somewhere on the kit grid. The a221oi_1 release grid gave the same kept states at every margin, and 0.000 everywhere. The transients of both runs were simulated by `hulltab study prune` at the chosen step rule (678 CPU s for the CI grid and 2,520 CPU s for the release grid on six workers), and the tables above come from a second run of each that read them from the cache.

At every margin studied the pruned worst surface equals the full one at every dense point of both grids. Where figures are small, the 2 ps floor of the bound puts every state close to the worst, so from a margin of 0.05 B1 and B2 keep every state, from 0.1 C1 does too, and the prune saves almost nothing. Margins 0 and 0.02 keep the same states, and we take 0.

Margin 0 puts no bound on a state that is below the worst at every kit point and overtakes it between them. Two checks stand against it:

- The fresh points run every state, so a wrong prune shows in the held-out gate. A test builds such a state on a synthetic surface (0.8 of the worst at every kit slew, up to 1.3 between) and requires the gate to fail.
- After the reduction the dropped states are simulated at every written index. If a dropped state lies more than 0.05 of the bound above the kept worst there or at a fresh point, the arc is run again on the dense grid with every state and reduced again. The report gives each arc's check. The committed tables are therefore within 0.05 of the bound of the worst over every state at every written index, which the rebuild at committed indices holds them to.

| grid | a221oi_1 dense transients, every state | kept states | transients saved |
|---|---|---|---|
| CI, 25 by 25 | 26,250 | 7 of 21 | 16,128 |
| release, 55 by 55 | 127,050 | 7 of 21 | 83,328 |

The counts are those of the dense grid alone, two edges a state and point. The check at the written indices adds the dropped states at 49 to 81 points an arc.

The margin was not studied on mux2i_2 and fa_1. In their release run (`hulltab characterize --dense 50 --fresh 64` on 2026-12-21) every side state of every timing group was the worst on one surface at one kit point at least, so margin 0 dropped none of them, and no larger margin can drop more. The groups split by sense hold one state (mux2i_2 S to Y) or two (every other group of both cells).

## Transistor of the long-gate fault

The planted fault `mux2i_2_long_gate` doubles the drawn length of one transistor in `build/netlists/sky130_fd_sc_hd__mux2i_2.spice`, the copy that every simulation of the cell reads, and its build then rebuilds mux2i_2 at its committed indices. `signoff` simulates the kit's own netlist, so its arcs check on mux2i_2 must fail by value. We plant the transistor whose doubled length moves a written figure the most.

`hulltab study long-gate --cell CELL` (`make study-long-gate`) writes one copy of the netlist for each transistor, with that transistor at `l=300000u` (0.3 um) and every other byte as the kit has it, in `build/study/long-gate/XN/netlists/`. Each copy and the unpatched netlist are run at the four corners and the middle point of the kit grid of every timing group, in every side state and both input edges. Each figure is the worst side state of its surface, as a written table takes it. A row gives the largest relative change of any delay or transition against the unpatched netlist and its distance in units of the bound (5 % or 2 ps). The last column tells how surely `signoff` sees the change at whatever grid point it picks: it is the table whose smallest distance over the five points is largest.

The run was `taskset -c 0,1 hulltab study long-gate --build build/longgate-study --jobs 2 --cell sky130_fd_sc_hd__mux2i_2` on 2026-12-21, with a build of the working tree after commit 47694db, which splits the S to Y arc by sense (not committed at the time of the run). Two workers ran on cores 0 and 1 while a release characterisation used cores 2 to 7. The study simulated 1,140 transients (60 for each of the 19 netlists) from an empty cache in 4 min 48 s and 451 CPU s, most of which went to the 38 model loads.

| transistor | device | largest change | arc group | figure | slew (ns) | load (pF) | unpatched (ns) | patched (ns) | of the bound | every point of one table |
|---|---|---|---|---|---|---|---|---|---|---|
| X0 | nfet, gate a_27_47# | +16.9 % | A0-Y:negative_unate | cell_fall | 1.5 | 0.0005 | 0.03803 | 0.04447 | 3.22 | 1.48 (S-Y:positive_unate fall_transition) |
| X1 | nfet, gate A1 | +34.0 % | A1-Y:negative_unate | cell_fall | 1.5 | 0.0005 | 0.03801 | 0.05095 | 6.47 | 1.44 (A1-Y:negative_unate cell_fall) |
| X2 | nfet, gate A0 | +34.1 % | A0-Y:negative_unate | cell_fall | 1.5 | 0.0005 | 0.03803 | 0.05099 | 6.48 | 1.45 (A0-Y:negative_unate cell_fall) |
| X3 | nfet, gate a_27_47# | +16.9 % | A0-Y:negative_unate | cell_fall | 1.5 | 0.0005 | 0.03803 | 0.04447 | 3.22 | 1.49 (S-Y:positive_unate fall_transition) |
| X4 | pfet, gate A1 | +33.7 % | A0-Y:negative_unate | cell_fall | 1.5 | 0.0005 | 0.03803 | 0.05086 | 6.42 | 2.84 (A1-Y:negative_unate cell_rise) |
| X5 | pfet, gate A0 | +33.8 % | A1-Y:negative_unate | cell_fall | 1.5 | 0.0005 | 0.03801 | 0.05087 | 6.43 | 2.84 (A0-Y:negative_unate cell_rise) |
| X6 | nfet, gate A0 | +34.1 % | A0-Y:negative_unate | cell_fall | 1.5 | 0.0005 | 0.03803 | 0.05099 | 6.48 | 1.45 (A0-Y:negative_unate cell_fall) |
| X7 | pfet, gate A1 | +33.8 % | A0-Y:negative_unate | cell_fall | 1.5 | 0.0005 | 0.03803 | 0.05089 | 6.43 | 2.84 (A1-Y:negative_unate cell_rise) |
| X8 | nfet, gate S | +17.0 % | A1-Y:negative_unate | cell_fall | 1.5 | 0.0005 | 0.03801 | 0.04448 | 3.23 | 1.47 (S-Y:negative_unate cell_fall) |
| X9 | nfet, gate S | +17.0 % | A1-Y:negative_unate | cell_fall | 1.5 | 0.0005 | 0.03801 | 0.04448 | 3.23 | 1.47 (S-Y:negative_unate cell_fall) |
| X10 | pfet, gate S | +22.5 % | S-Y:negative_unate | cell_rise | 1.5 | 0.0005 | 0.38435 | 0.47075 | 4.50 | 2.70 (S-Y:negative_unate cell_rise) |
| X11 | pfet, gate A0 | +33.8 % | A1-Y:negative_unate | cell_fall | 1.5 | 0.0005 | 0.03801 | 0.05086 | 6.42 | 2.84 (A0-Y:negative_unate cell_rise) |
| X12 | nfet, gate S | +22.4 % | S-Y:positive_unate | cell_rise | 1.5 | 0.0005 | 0.17115 | 0.20948 | 4.48 | 0.29 (S-Y:positive_unate cell_rise) |
| X13 | nfet, gate A1 | +34.0 % | A1-Y:negative_unate | cell_fall | 1.5 | 0.0005 | 0.03801 | 0.05095 | 6.47 | 1.44 (A1-Y:negative_unate cell_fall) |
| X14 | pfet, gate a_27_47# | +18.6 % | S-Y:positive_unate | cell_rise | 1.5 | 0.0005 | 0.17115 | 0.20305 | 3.73 | 2.72 (S-Y:positive_unate rise_transition) |
| X15 | pfet, gate S | +64.9 % | S-Y:positive_unate | cell_fall | 0.01 | 0.0005 | 0.08174 | 0.13479 | 12.98 | 3.12 (S-Y:positive_unate cell_fall) |
| X16 | pfet, gate S | +22.5 % | S-Y:negative_unate | cell_rise | 1.5 | 0.0005 | 0.38435 | 0.47075 | 4.50 | 2.70 (S-Y:negative_unate cell_rise) |
| X17 | pfet, gate a_27_47# | +18.6 % | S-Y:positive_unate | cell_rise | 1.5 | 0.0005 | 0.17115 | 0.20305 | 3.73 | 2.72 (S-Y:positive_unate cell_rise) |

The rows come in pairs of nearly equal figures (X0 and X3, X1 and X13, X2 and X6, X4 and X7, X5 and X11, X8 and X9, X10 and X16, X14 and X17), because each pair is the two parallel fingers of one drawn device. Most pairs move the smallest-load delays at the slowest input by a third, where a fall delay of 38 ps carries the extra channel charge of the longer finger on Y. We did not analyse these further. X12 and X15 form the inverter of S that drives a_27_47#, and they are the only transistors without a parallel finger.

We plant X15, the pull-up of that inverter. In the positive-unate S to Y group (A0=1, A1=0) a falling S must raise a_27_47# through X15 before Y can fall through X2 and X6 and then X0 and X3. The longer X15 therefore moves cell_fall by +64.9 % at 0.01 ns and 0.5 fF (81.74 to 134.79 ps, 13.0 times the bound), and by at least 3.1 times the bound at each of the five points of that table. X12, the pull-down, moves no figure by more than 22.4 %, and every one of its tables has a probed point where the change is below 0.3 of the bound.

The choice was checked against the release run's `build/cells/tt/sky130_fd_sc_hd__mux2i_2.lib` of the same day. The fault script was applied to a copy of the kit's netlist and gave the study's X15 copy byte for byte. `hulltab probe --arc S-Y:positive_unate` on that copy gave these worst-state fall delays at three written indices of the table:

| slew (ns) | load (pF) | written cell_fall (ns) | patched netlist (ns) | change |
|---|---|---|---|---|
| 0.01 | 0.0005 | 0.08174 | 0.13479 | +64.9 % |
| 0.282311 | 0.0073499 | 0.21759 | 0.30235 | +39.0 % |
| 1.5 | 0.108042 | 0.77910 | 1.08702 | +39.5 % |

`hulltab rebuild --cells sky130_fd_sc_hd__mux2i_2` from that file with the patched netlist (618 transients, 75 s on cores 0 and 1) moved the positive-unate S to Y cell_fall by +15.2 % to +64.9 % at its 49 written points, that is 3.0 to 13.0 times the bound. In the same group fall_transition moved by up to 2.0 times the bound and cell_rise by up to 1.7 times (from -8.5 % to +1.7 %). The A0, A1 and negative-unate S groups stayed within 0.1 of the bound of the release file.
