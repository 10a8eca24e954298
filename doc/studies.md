# Step rule and side-state pruning

These two studies set what a transient costs and how many transients an arc needs. Both were run on 2026-12-20 with a build of the working tree whose study code and testbench are those of commit cc0fe55, on the 8-core machine, with six workers of one ngspice thread each.

## Step rule

Each transient's largest internal step (and its print step) is the slower of the input ramp's full swing (slew / 0.6) and the expected output transition, which is looked up in the kit's tables of the same timing group. The arc testbench runs Gear integration with `reltol=1e-5` and `trtol=0.15`. Under these tolerances ngspice's own error control sets the step through every edge, and the cap only keeps the step within the slower edge.

`hulltab study steps` (`make study-steps`) runs each candidate at every point of the 7 by 7 kit grid of every arc, in every side state and both input edges, and runs a converged reference at the same points (Gear, `reltol=1e-6`, `trtol=0.05`, one thirty-second of the faster edge). A candidate's error is the largest distance of any delay or slew from the reference, in units of the bound (5 % or 2 ps). The rule is the candidate with the fewest accepted time points a transient whose every figure stays within 0.1 of the bound, both at the four corners of each kit grid and at every kit point. The cells are the first-release cells that the method can plan today. mux2i_2 and fa_1 wait for binate arcs split by sense and ebufn_2 for three-state arcs, and the study must be run again when they join.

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
