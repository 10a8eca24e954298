# Design notes

These notes record where the built flow departs from, or adds to, the plan of the project. Each item names the reason and the run or test that shows it.

## Pin capacitance by delay match

The written `rise_capacitance` and `fall_capacitance` of an input are delay-matched, and each edge's figure is the smaller of two matches. `capacitance` is the mean of the two edges.

- **Slow-edge figure.** The testbench `decks/match.sp` gives every input of the cell its own driver (clkinv_8) and adds a probe driver that drives a lone capacitor `cmatch`. The driver of the pin switches at its middle kit slew (0.1225 ns). Beside the pin, its output carries the load that gives the pin, by the driver's kit transition table, the slowest slew of the pin's own kit index that the driver reaches on both edges within its `max_capacitance` (1.38 pF). For every pin of the release that slew is 0.6507 ns, because 1.5 ns lies past clkinv_8's reach at its middle slew (1.48 ns rising and 1.42 ns falling at 1.38 pF, by its kit tables). The cell's timed output carries the smallest load of the kit index of the pin's first arc, and the other inputs are held in that arc's first side state. The probe driver sees the same edge with the same load beside `cmatch`. A secant search over `cmatch`, from the kit's pin capacitance and 1.25 times it, stops when the probe driver's 50 % delay is within 5 fs of the real pin's, after at most 12 secant steps.
- **Limit.** buf_1, a weak buffer whose delay into a lone pin is short, switches at its smallest kit slew (0.01 ns) with the pin alone on its output and the cell's timed output at the middle load of its kit index. The limit is the capacitor that makes buf_1 slower than into the real pin by the bound (5 % or 2 ps), found by the same secant search.

A receiver's figure grows with the slowness of its edge, because the receiving cell's output moves while its input is still under way (the Miller term), and a slow edge draws that charge before the driver's 50 % point. Under a slow edge a lighter load on the receiver's own output adds to it, and under a fast edge it takes from it. A figure matched at a middle edge therefore left slow uses fast in OpenSTA: behind buf_1 and a221oi_1 C1, a net of eight nand2_1 A inputs (`buf_c1_nand8` of the timed paths) was 13.9 % fast with nand2_1 A at its middle-slew figure of 1.890 fF. In a hand deck (batch ngspice, the same stage into capacitors) those inputs loaded a221oi_1 like 2.33 fF each. No one figure holds every use within the bound: buf_1 alone with nand2_1 A holds at most 2.129 fF within 5 % (`make capacitance` at 0.0231 ns on a library with that figure set), and at 2.33 fF it would be 4.6 ps slow on 53.7 ps. The slow-edge figure covers the slow uses that the match driver can make, and the limit keeps the fastest lone use at the middle receiver load within the bound. The written figure is therefore the slow edge's, or as large as that lone use allows where the slow edge needs more. In max analysis an optimistic load is the unsafe side.

The figures below come from the release run of this change (`make lib`), in fF. The limit sets the rising figure of nine of the 21 input pins and no falling figure.

| pin | middle-slew match (earlier rule) | slow-edge figure | limit | written |
|---|---|---|---|---|
| nand2_1 A rise | 1.890 | 2.078 | 2.105 | 2.078 |
| a221oi_1 C1 rise | 1.872 | 2.122 | 2.046 | 2.046 |
| clkinv_8 A rise | 18.371 | 20.240 | 20.168 | 20.168 |
| clkinv_8 A fall | 13.055 | 13.283 | 14.300 | 13.283 |

With these figures the timed path `buf_c1_nand8` is 8.09 % fast on its falling input (557.2 ps against 606.2 ps), because its eight inputs load a221oi_1 like 2.33 fF each, above the written 2.078 fF. No figure holds the uses beyond those two, and they miss the specification's 10 % path bound (case R3-5 of `doc/design_review.rst`). Behind buf_1 and a221oi_1 C1, sixteen nand2_1 A inputs are −13.0 % and twenty −13.5 % on the falling input, and a 0.01 ns nand2_1 edge into one a221oi_1 C1 (A1=1 A2=0 B1=1 B2=0) with its output open is +14.2 % on the falling input (into one nand2_1 A, +10.6 %; buf_1 into one a221oi_1 C1, +10.2 % on the rising input). Other pins miss in the same two ways: buf_1 alone at 0.05 ns into 28 mux2i_2 A0 inputs (A1 and S low, outputs open), the most that keep its rising edge within the kit's 1.5 ns, is −19.9 % on the rising input, and a 0.01 ns clkinv_8 edge into one clkinv_8 A with its output open is +13.4 % on the falling input. In copies of the release library with only nand2_1 A's rising figure changed, the lone use needs at most 2.05 fF (2.06 fF gives +10.1 %) and sixteen inputs need at least 2.17 fF (2.16 fF gives −10.2 %). These errors, and those of the buses of three and five off ebufn_2 that the README gives, come from one run of `hulltab paths --corner tt` on 2026-12-22 (OpenSTA 3.1.0 reading `lib/hulltab_tt.lib` of commit fc0660f, against ngspice), and the nand2_1 A figures from one run on each copy, over path descriptions of these uses that are not committed. The gate times the paths of `tests/cases/paths/` alone.

The charge over the full swing is still measured on the arc testbench (`decks/arc.sp`, the pin driven by its ramp at the kit's middle slew, the output at the kit's smallest load) and reported beside the written figures. A full-swing charge between two settled states is the same for both edges, while a falling clkinv_8 input loads its driver as 0.74 of that charge. The charge figure is checked by small-signal AC runs at 19 DC levels across the swing, whose mean C(v) is the quasi-static capacitance, within 5 % at one point of two cells (clkinv_8 A and a221oi_1 A1, in `tests/capacitance_methods.rs` and `tests/capacitance_side_inputs.rs`).

The written figures are checked by a second simulation, `make capacitance`, in CI: buf_1 at the next kit slew after the limit's (0.0231 ns), with nothing else on its output and the cell's output at the middle kit load, drives the real pin and a capacitor of the written figure, and the two delays must agree within 5 % or 2 ps. On a figure that the limit set, this check runs the limit's driver one kit slew later, so it passes close to its bound (0.98 of it on clkinv_8 A rise in the release run) and is no longer a second driver. It still shows a figure that the writer swaps, doubles or halves. `tests/capacitance_match.rs` shows that a swap of the two clkinv_8 figures, a factor of 2 and a factor of 0.5 fail, and that a factor of 2 on every a221oi_1 input fails. A swap of the a221oi_1 figures still passes, because the two figures of an input differ by 20 to 25 %, which moves buf_1's delay by at most 4.6 %, inside the bound. That case stays in `tests/capacitance_match.rs` as an ignored test and a known miss. `signoff`'s own comparison of pin capacitance with charge over the swing (a factor of 1.35) is declared as differing in `signoff/hulltab.toml`, because the falling clkinv_8 figure lies outside it.

## Three-state outputs

A cell with a three-state output (ebufn_2) takes its own testbench, `decks/tristate.sp`, which adds to the arc testbench a switch on each such output that ties it to a source of its own. Every other cell keeps `decks/arc.sp`, so its circuit and cache keys stay as they were. The groups of Z are planned from the pin's `function` and `three_state` strings:

| group | related pin edge | side states | table filled |
|---|---|---|---|
| A to Z, `combinational` | both | TE_B low, the driver on | by Z's edge |
| TE_B to Z, `three_state_enable` | TE_B falling | A low and A high | A high gives `cell_rise` and `rise_transition`, A low the fall tables |
| TE_B to Z, `three_state_disable` | TE_B rising | A low and A high | A low (0 to Z) gives `cell_rise`, A high (1 to Z) `cell_fall` |

- **Enable.** With TE_B high Z floats, so its operating point is undefined. The switch holds Z at the rail opposite to the one it is driven to through the operating point and opens 5 ps before the TE_B ramp starts. The delay and the transition are then measured like any other arc.
- **Disable.** The switch stays closed with its source at the rail opposite to the driven one (VDD while A is low), so the driver's on current flows through the source: 352 µA with A low at tt in a hand deck, where the driver at its own rail carries pA. The delay runs from TE_B's input threshold to the time when the source's current falls to 10 % of its value when the ramp starts. The table is read from the sign of that current (a source that supplies the current holds an output driven low, so the point fills `cell_rise`), and a state that asks for the other table fails. The delay does not depend on the load, because the source holds Z, so a disable point keeps the idle load and the points of one slew are one simulation.
- **Transitions of a disable group.** A disable group drives no output edge, and OpenSTA takes an output's slew as the largest over its groups. With the kit's ebufn_2 and its disable transitions set to 1.0 in a copy, OpenSTA gave Z a 1.0 ns slew after a buffered A edge and a fanout ebufn_2 a delay of 400.6 ps instead of 110.7 ps (run by hand in `sta` on 2026-12-21). We therefore write `rise_transition` and `fall_transition` of a disable group as the scalar 0, as the kit does, and the rebuild refuses any other value. OpenSTA reads them with no warning. These two tables are not reduced or scored; the delay tables of the group are, like any other. In min analysis the scalar 0 is Z's smallest slew, so OpenSTA takes it there on every path through Z (case R5-3 of `doc/design_review.rst`), while the timed paths and the stand-in are max analysis.
- **Step.** The three-state testbench keeps a largest step of one eighth of the faster edge (the ramp for a disable point) until its arcs are in the step study (RV10-6).

### Z capacitance and load

Z is matched with its driver off, in each state of the inputs that turns it off (A low and A high with TE_B high), by a driver of its own in the match testbench. Its figure moves with the state, the edge and the edge rate at the pin, because the node between the two series devices of the output stack follows Z through the device that A turns on, down to a threshold from the rail. Matched with the pin at 0.1225 ns, the middle slew of its kit index, the falling figure was 4.082 fF, and buf_1 at 0.0231 ns with Z alone then gave 69.87 ps against 66.34 ps into the real pin, 5.3 % off and past the check. A match with clkinv_8 and Z alone gave 2.45 to 3.40 fF depending on the driver slew. Z receives the edges that another driver of its net makes, so it is matched at the transition of its own data arc at the middle kit slew and load (0.127 ns rising and 0.052 ns falling, from the kit's table). The mean of the two states is written for each edge, and `capacitance` is the larger edge, as the table below gives for the release run of this change.

| off state | rise | fall | charge, rise | charge, fall |
|---|---|---|---|---|
| A low, TE_B high | 3.217 fF | 1.064 fF | 2.517 fF | 2.697 fF |
| A high, TE_B high | 1.106 fF | 3.813 fF | 3.171 fF | 2.921 fF |
| written, the mean | 2.161 fF | 2.438 fF | 2.844 fF | 2.809 fF |

OpenSTA adds one figure of the edge to a bus for every ebufn_2 on it, whichever state its inputs hold it in, and it never sees that state. Two ebufn_2 turned off beside an enabled one load the bus like the table's figures of their state, so a rising bus with both off drivers' A high was 18.8 % slow in OpenSTA while the larger figure was written (226.4 ps against 190.6 ps in ngspice). With the mean, the timed paths `buf_ebuf_bus2h_nand` and `buf_ebuf_bus2l_nand` (both off drivers' A high, and low) are +7.4 % and −8.6 % on a rising bus and −3.6 % and +0.8 % on a falling one, in the release run's timed paths (`doc/timed_paths.md`, Twelve paths). The mean cannot hold a bus of three or more off drivers all in one state. With three, the same path took 204.0 ps in ngspice with every A high and 255.2 ps with every A low on a rising bus, a ratio of 1.25, while OpenSTA times the two netlists alike in one analysis whatever the library holds, and no one delay lies within 10 % of both once the ratio passes 1.1/0.9 = 1.22. With two the ratio is 1.17 (190.6 and 223.8 ps). These runs are `hulltab paths` on a copy of the release library before this change, with Z's figures set and its index moved as the characterisation would, on 2026-12-22; with the mean, three off drivers all high or all low were +11.2 % and −11.1 %, five +16.3 % and −16.0 %, and alternating states within 3 %. In max analysis the mean is optimistic on a bus whose off drivers sit in their larger state (−8.6 % with two), where the larger figure was safe; in min analysis it is optimistic on the other state. A `rise_capacitance_range` and `fall_capacitance_range` of the two states would bound both analyses (the reviewer of this change, simulated with OpenSTA on copies of the kit's library: max analysis within −2.0 to +4.4 % of the slowest state, min analysis within 0 to −10.2 % of the fastest, for up to five off drivers), but max analysis would then time a bus of off drivers in their smaller state as slow as before (+18.8 % with two), and OpenSTA would add the ends of the range to the enabled driver's own net as well. The slew of a bus does not follow a capacitor either: the reviewer found the bus slew with the exact figure of each state 39 to 61 % short on a rising bus with A high and 12 to 24 % long with A low. Case R5-2 of `doc/design_review.rst`.

OpenSTA adds Z's own capacitance of the output's edge to the net before it looks a table up, and the kit's Z index holds it (its index is its external loads plus 2.754 fF). Our index is the total net capacitance too, so a point's external load is the index less the written figure of the edge that it times. A Z index is the kit's external loads (0.5 fF upwards) plus the larger of Z's written rise and fall figures, so that no index lies below the capacitance that Z alone puts on its net, and starts at 2.938 fF. The kit grid of these arcs is that moved index.

`signoff` places a table's index itself as the external load, which adds Z's own figure to every point. Ten ebufn_2 items of its arcs check fail by that alone in the release run of the Z mean (16 while the larger state was written), and each stands on `signoff/pending` as a `tool:` row with `signoff`'s figure and ours (our testbench by `hulltab probe`, with the index plus Z's figure of the edge as the load for `signoff`'s placement and the index itself for ours). A row under which nothing fails is removed. `hulltab pending` accepts a `tool:` row only on an arcs item of such an output, named exactly, that is not of a disable group. `make standin` stands in for those rows, and `make capacitance` runs buf_1 into the real Z in each off state and holds a capacitor of the written figure to the mean of their delays, where a factor of 2 or of 0.5 fails (`tests/capacitance_match.rs`).

## One transient an edge

Every input edge is its own transient, and ngspice's DC operating point at the first input level is its start. An earlier testbench ran both edges in one transient and started the second after a hold sized from the kit's tables, with settling judged on the output alone. An internal node of a series stack was then still moving. On a221oi_1 A1 to Y `cell_rise` at 0.01 ns and 0.5 fF, with A2=1, B1=1 and B2, C1 low, that testbench gave 122.9 ps, while the operating-point start gives 131.6 ps (1.32 of the bound apart). `tests/testbench_state.rs` runs this point, and the same arc at 0.238 ns, against a hand deck (`tests/cases/spice/a221oi_1_a1_rise.sp`, a PWL input and `.meas` lines in batch ngspice) and requires agreement within 0.1 of the bound. The flow gave 131.60 ps and 212.34 ps, and the hand deck 131.61 ps and 212.36 ps. The measurement version of the cache key is 2 since this change, so no earlier result is read back.

## Outputs that are not timed

Every output of a cell carries a load in every transient, and that load is part of the point's `alter` commands and so of its cache key. The output that is timed carries the point's load. Every other output carries the smallest load index of its own kit tables, and the cell report lists these loads as `idle_loads`. Before this rule, an output that a point left alone kept the load of the worker's previous point. The review case was fa_1 A to SUM at 0.01 ns and 0.5 fF (318.1 ps with COUT at 1 fF, 301.2 ps with COUT at 155.65 fF). A unit test in `characterize::bench` checks that a point timing fa_1's COUT sets SUM to its stated load. `tests/testbench_state.rs` runs the review case in ngspice: both groups of fa_1 A to SUM at 0.01 ns and 0.5 fF, alone and after a point that timed COUT at 155.65 fF in the same worker, must give equal figures. They did, in every side state and edge (321.24 ps for B=1 CIN=0 with A rising, for example), on the working tree of the binate-arc work.

## Hand decks

`hulltab deck --cell CELL --arc PIN-OUT --slew S --load L` writes one batch deck for each side state and input edge into `build/decks/CELL/`. A deck holds the loaded circuit, then a `.control` block with the flow's own `alter` and `tran` commands and `meas` lines at the header's thresholds, so `ngspice -b DECK` prints the delay and transition in seconds. The deck uses the first window. A point that the flow had to re-run with a longer window is therefore cut shorter in the deck. `tests/hand_deck.rs` writes the two decks of clkinv_8 A to Y at 0.1 ns and 0.02 pF and requires their figures to agree with the flow within 0.1 of the bound.

## Integration settings

The arc testbench runs Gear integration with `reltol=1e-5` and `trtol=0.15`, and each transient's largest step is the slower of the input ramp's full swing and the expected output transition. These tolerances, not the step cap, set the accuracy. At ngspice's default tolerances, a221oi_1 C1 to Y fall at 1.326 ns and 1.53 fF gave 22.3 ps (17.6 ps at half the step), while a converged run gave 16.3 ps. With `reltol=1e-4` clkinv_8's fall slew at 1.5 ns and 0.5 fF still moved by 0.18 of the bound at half the step. The step study in the notes on the step rule and side-state pruning compares every candidate rule with a converged run on the kit grid of every built cell.

We depart from the plan's rule of one eighth of the faster edge. Under that rule a transient with a slow input ramp and a fast output took up to 6,443 accepted time points, because the cap held over the whole window, while the error from the converged run was no smaller than under the chosen rule. The match and path testbenches keep the rule of one eighth of the faster edge, and they were not part of the study.

## Windows

Each point's window after an input edge is the ramp plus twice the expected delay, six times the expected output transition and 20 ps. The expected figures are looked up in the kit's tables of the same timing group, so they only size the window and never enter a result. A point whose output has not settled is run again with twice the window, up to three times, and then fails with its name.

## Grids scored at equal size

The full and fast grids are also scored at the kit's table size before growth, on the same dense and fresh points as the kit grid, and the report gives them beside the grown grids with their sizes. This keeps the comparison of the three grids at equal size. The reduced grids have one size for both axes, so a kit table that is not square starts them at its larger side, and the kit grid is reported with its true sizes. A `--largest` below a kit table's larger side is refused before any simulation.

## Grids that keep every dense point

A grid that keeps every dense point has no held-out dense point. The report says so, and the gate of that grid rests on the fresh points alone. A grid with neither held-out dense points nor fresh points cannot be checked and fails.

## Written libraries read back

Every Liberty file that hulltab writes is read back from its temporary file, parsed and compared with the tree that was meant to be written, before it is renamed into place. A name or value that the writer prints in a form the parser reads otherwise (a bare value holding a space, an attribute name that is not an identifier) therefore fails the command and leaves the old output. The check costs a second parse, which took parse and write of the kit's tt library from 0.97 to 1.72 of OpenSTA's `read_liberty` time (README, Benchmark). The comparison builds the path label of a group only for an error message, because building it for every group made a 14,000-cell library take 145 s to write instead of 1.0 s.

## Checked cache entries

The plan keys each cached result by a hash of the deck, and says nothing of a file that is damaged after the result was stored. Each entry now also carries a SHA-256 of its key and stored text, and SQLite's quick check runs when the cache is opened. A damaged entry reads as a miss, so the point is simulated again and the entry replaced, and a damaged page stops the command. A cache written before the checksums is converted when it is opened, so an entry damaged before the conversion is not caught. Converting the local cache of 302,245 entries took 9.7 s and its quick check 0.45 s.

## Build output

Cargo's output is kept under `build/target`, so that the copies that `signoff` makes for planted faults carry the compiled dependencies and rebuild only the crate.

## CI grid

The CI profile uses a 20 by 20 dense grid before the kit's indices are merged (25 by 25 after) and 8 fresh points an arc. At 10 by 10 clkinv_8 missed the bound at a fresh point between two dense slews (1.115 of the bound at 1.29 ns and 10.4 fF).

## CI sample and rebuild

CI runs the whole method on a fixed sample of cells (`SAMPLE` in the Makefile) and simulates every committed cell again at exactly the indices of its committed file (`hulltab rebuild`), as the plan asks. We depart from the plan in which library `signoff` judges. The plan merged the sample's fresh CI-grid tables with the rebuilt other cells. Because the sample holds every built cell today, that library held no table that ships, and a commit that dropped an index of a sample cell's committed file would pass every check (RV9-1). `signoff` therefore judges the merge of every committed cell as rebuilt in CI (`build/rebuilt/hulltab_tt.lib`), which is written afresh by that run at the indices that ship. The sample's CI-grid output is judged by the held-out gate at every dense point that its grid did not keep and at its fresh points, held by `[[rebuilt]]` to `lib/ci/tt/`, and read by OpenSTA with no warning.

The rebuild shares the method's point list, testbench, side states and table assembly, and it takes no reduction and no fresh points. A committed table whose four surfaces do not share their indices, a committed timing group with no kit group, or a kit arc with no committed table and no `left_out:` row stops it, and so does any point that fails, because the committed file holds a figure there. A rebuild at the indices of a release run reproduces its tables to the last written digit or one unit of it, because the written indices are rounded to seven significant digits. The committed clkinv_8 release file, rebuilt by this change, gave every entry equal or one unit apart in the seventh digit.

The written header names no grid or run, since the merge of cell files needs equal headers. The report of each run gives its grid.

## Mapping check

The map check is `sta/map.tcl`, run in Yosys's Tcl mode (`yosys -c`) rather than as a plain Yosys script, so that it takes its library, design and top from the environment and serves both the kit's round-trip copy and the library that `make test` writes. Beyond the map itself it requires that only library cells remain, that every cell type is known to the library, and that Yosys proves the mapped netlist equivalent to the source with the cell functions read from the same library (`equiv_make`, `equiv_simple`, `equiv_status -assert`). A wrong cell function in the library is therefore not caught, because mapping and proof both read it.

ABC needs an inverter or a buffer and a two-input gate before it will map. With clkinv_8 and a221oi_1 alone it stopped with "cell classes cannot be used", and with the written library less nand2_1 its mapper fails an assertion ("ABC failed with status 6"), so nand2_1 is what lets the written library map. `tests/sta_scripts.rs` keeps both cases.

## Scaling

`hulltab lib scale` multiplies the values of one quantity and leaves index values, limits, constraint tables and wire-load figures as they are, since an index records where a table was measured and a limit is a design rule. The lists of tables and attributes of each quantity are given in the README.

## Waveforms for the path budget

Only figures leave a worker, with one exception. The error budget of the timed paths (`hulltab paths --budget`) asks for a `Trace` of every path net, the node voltages at every accepted time point, because each stage is then driven by a piecewise-linear copy of its real input. Such a result is held in the ngspice cache like any other, so a repeated budget reads it back. The gate itself never asks for a trace.
