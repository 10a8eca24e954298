# Design notes

These notes record where the built flow departs from, or adds to, the plan of the project. Each item names the reason and the run or test that shows it.

## One circuit per cell

The pin capacitance is measured on the arc testbench (`decks/arc.sp`) rather than on a testbench of its own, so that a worker loads the models and the cell once and serves every point of the cell. The pin is driven by its full-swing ramp at the kit's middle slew index, the output carries the kit's smallest load, and the other inputs sit in the first side state of the pin's first arc. Each edge is its own transient, started from the DC operating point of the pin's first level. The charge delivered by the pin's source over the edge, divided by the supply, gives `rise_capacitance` or `fall_capacitance`, and `capacitance` is their mean.

The figure is checked by a second method at one point of two cells: small-signal AC runs at 19 DC levels across the swing give C(v), whose mean over the swing is the quasi-static capacitance. Both tests require agreement within 5 %.

| pin | charge, rise | charge, fall | AC | test |
|---|---|---|---|---|
| clkinv_8 A | 17.979 fF | 17.977 fF | 17.853 fF | `tests/capacitance_methods.rs` |
| a221oi_1 A1, with A2=1 and B1, B2, C1 low | 2.023 fF | 2.035 fF | 2.096 fF | `tests/capacitance_side_inputs.rs` |

The charge runs used a 1.5 ns slew, and the figures come from those two tests at commit 631131c. Note that a full-swing charge between two settled states is the same for both edges, so rise and fall differ only by leakage over the window. A swap of the two edges therefore cannot be seen in this figure, and the check guards its scale.

## One transient an edge

Every input edge is its own transient, and ngspice's DC operating point at the first input level is its start. An earlier testbench ran both edges in one transient and started the second after a hold sized from the kit's tables, with settling judged on the output alone. An internal node of a series stack was then still moving. On a221oi_1 A1 to Y `cell_rise` at 0.01 ns and 0.5 fF, with A2=1, B1=1 and B2, C1 low, that testbench gave 122.9 ps, while the operating-point start gives 131.6 ps (1.32 of the bound apart). `tests/testbench_state.rs` runs this point, and the same arc at 0.238 ns, against a hand deck (`tests/cases/spice/a221oi_1_a1_rise.sp`, a PWL input and `.meas` lines in batch ngspice) and requires agreement within 0.1 of the bound. The flow gave 131.60 ps and 212.34 ps, and the hand deck 131.61 ps and 212.36 ps. The measurement version of the cache key is 2 since this change, so no earlier result is read back.

## Outputs that are not timed

Every output of a cell carries a load in every transient, and that load is part of the point's `alter` commands and so of its cache key. The output that is timed carries the point's load. Every other output carries the smallest load index of its own kit tables, and the cell report lists these loads as `idle_loads`. Before this rule, an output that a point left alone kept the load of the worker's previous point. The review case was fa_1 A to SUM at 0.01 ns and 0.5 fF (318.1 ps with COUT at 1 fF, 301.2 ps with COUT at 155.65 fF). A unit test in `characterize::bench` checks that a point timing fa_1's COUT sets SUM to its stated load. The fa_1 run of the review case stays in `tests/testbench_state.rs` as an ignored, listed miss, because fa_1's SUM arcs are binate and are not planned until that work is built.

## Hand decks

`hulltab deck --cell CELL --arc PIN-OUT --slew S --load L` writes one batch deck for each side state and input edge into `build/decks/CELL/`. A deck holds the loaded circuit, then a `.control` block with the flow's own `alter` and `tran` commands and `meas` lines at the header's thresholds, so `ngspice -b DECK` prints the delay and transition in seconds. The deck uses the first window. A point that the flow had to re-run with a longer window is therefore cut shorter in the deck. `tests/hand_deck.rs` writes the two decks of clkinv_8 A to Y at 0.1 ns and 0.02 pF and requires their figures to agree with the flow within 0.1 of the bound.

## Integration settings

The arc testbench runs Gear integration with `reltol=1e-5` and `trtol=0.15`. The step rule of one eighth of the faster edge was not enough on its own. At ngspice's default tolerances, a221oi_1 C1 to Y fall at 1.326 ns and 1.53 fF gave 22.3 ps (17.6 ps at half the step), while a converged run (Gear, `reltol=1e-5`, `trtol=0.1`) gave 16.3 ps. With `reltol=1e-4` and `trtol=0.15` that point gave 16.5 ps at both steps, but clkinv_8's fall slew at 1.5 ns and 0.5 fF still moved from 104.99 ps to 104.05 ps at half the step (0.18 of the bound). With `reltol=1e-5` it gives 104.00 ps and 103.96 ps. On clkinv_8 at the CI grid with four workers the run took 75 CPU seconds against 66 with `reltol=1e-4`, about 20 of each being model loads.

## Windows

Each point's window after an input edge is the ramp plus twice the expected delay, six times the expected output transition and 20 ps. The expected figures are looked up in the kit's tables of the same timing group, so they only size the window and never enter a result. A point whose output has not settled is run again with twice the window, up to three times, and then fails with its name.

## Grids scored at equal size

The full and fast grids are also scored at the kit's table size before growth, on the same dense and fresh points as the kit grid, and the report gives them beside the grown grids with their sizes. This keeps the comparison of the three grids at equal size. The reduced grids have one size for both axes, so a kit table that is not square starts them at its larger side, and the kit grid is reported with its true sizes. A `--largest` below a kit table's larger side is refused before any simulation.

## Grids that keep every dense point

A grid that keeps every dense point has no held-out dense point. The report says so, and the gate of that grid rests on the fresh points alone. A grid with neither held-out dense points nor fresh points cannot be checked and fails.

## Build output

Cargo's output is kept under `build/target`, so that the copies that `signoff` makes for planted faults carry the compiled dependencies and rebuild only the crate.

## CI grid

The CI profile uses a 20 by 20 dense grid before the kit's indices are merged (25 by 25 after) and 8 fresh points an arc. At 10 by 10 clkinv_8 missed the bound at a fresh point between two dense slews (1.115 of the bound at 1.29 ns and 10.4 fF).

## Mapping check

The map check is `sta/map.tcl`, run in Yosys's Tcl mode (`yosys -c`) rather than as a plain Yosys script, so that it takes its library, design and top from the environment and serves both the kit's round-trip copy and the library that `make test` writes. Beyond the map itself it requires that only library cells remain, that every cell type is known to the library, and that Yosys proves the mapped netlist equivalent to the source with the cell functions read from the same library (`equiv_make`, `equiv_simple`, `equiv_status -assert`). A wrong cell function in the library is therefore not caught, because mapping and proof both read it.

While the written library cannot be mapped, its check runs through `hulltab listed`, which accepts the failure only when the row `release1:map_design` stands on `signoff/pending` and Yosys fails with the message that the row expects (ABC's "cell classes cannot be used"). A failure for any other reason, such as a missing library, fails `make test`, and a pass with the row still standing fails it too.

## Scaling

`hulltab lib scale` multiplies the values of one quantity and leaves index values, limits, constraint tables and wire-load figures as they are, since an index records where a table was measured and a limit is a design rule. The lists of tables and attributes of each quantity are given in the README.
