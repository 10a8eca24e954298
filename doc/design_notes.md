# Design notes

These notes record where the built flow departs from, or adds to, the plan of the project. Each item names the reason and the run or test that shows it.

## One circuit per cell

The pin capacitance is measured on the arc testbench (`decks/arc.sp`) rather than on a testbench of its own, so that a worker loads the models and the cell once and serves every point of the cell. The pin is driven by its full-swing ramp at the kit's middle slew index, the output carries the kit's smallest load, and the other inputs sit in the first side state of the pin's first arc. The charge delivered by the pin's source over each edge, divided by the supply, gives `rise_capacitance` and `fall_capacitance`, and `capacitance` is their mean.

The figure is checked by a second method at one point: small-signal AC runs at 19 DC levels across the swing give C(v), whose mean over the swing is the quasi-static capacitance. On clkinv_8 A the charge method at a 1.5 ns slew gave 17.985 fF (rise) and 17.970 fF (fall) against 17.853 fF by AC (`tests/capacitance_methods.rs`, which requires agreement within 5 %). Note that a full-swing charge between two settled states is the same for both edges, so rise and fall differ only by leakage over the window. A swap of the two edges therefore cannot be seen in this figure, and the check guards its scale.

## Integration settings

The arc testbench runs Gear integration with `reltol=1e-5` and `trtol=0.15`. The step rule of one eighth of the faster edge was not enough on its own. At ngspice's default tolerances, a221oi_1 C1 to Y fall at 1.326 ns and 1.53 fF gave 22.3 ps (17.6 ps at half the step), while a converged run (Gear, `reltol=1e-5`, `trtol=0.1`) gave 16.3 ps. With `reltol=1e-4` and `trtol=0.15` that point gave 16.5 ps at both steps, but clkinv_8's fall slew at 1.5 ns and 0.5 fF still moved from 104.99 ps to 104.05 ps at half the step (0.18 of the bound). With `reltol=1e-5` it gives 104.00 ps and 103.96 ps. On clkinv_8 at the CI grid with four workers the run took 75 CPU seconds against 66 with `reltol=1e-4`, about 20 of each being model loads.

## Windows

Each point's window after an input edge is the ramp plus twice the expected delay, six times the expected output transition and 20 ps. The expected figures are looked up in the kit's tables of the same timing group, so they only size the window and never enter a result. A point whose output has not settled is run again with twice the window, up to three times, and then fails with its name.

## Grids scored at equal size

The full and fast grids are also scored at the kit's table size before growth, on the same dense and fresh points as the kit grid, and the report gives them beside the grown grids with their sizes. This keeps the comparison of the three grids at equal size.

## Build output

Cargo's output is kept under `build/target`, so that the copies that `signoff` makes for planted faults carry the compiled dependencies and rebuild only the crate.

## CI grid

The CI profile uses a 20 by 20 dense grid before the kit's indices are merged (25 by 25 after) and 8 fresh points an arc. At 10 by 10 clkinv_8 missed the bound at a fresh point between two dense slews (1.115 of the bound at 1.29 ns and 10.4 fF).

## Mapping check

The map check is `sta/map.tcl`, run in Yosys's Tcl mode (`yosys -c`) rather than as a plain Yosys script, so that it takes its library, design and top from the environment and serves both the kit's round-trip copy and the library that `make test` writes. Beyond the map itself it requires that only library cells remain, that every cell type is known to the library, and that Yosys proves the mapped netlist equivalent to the source with the cell functions read from the same library (`equiv_make`, `equiv_simple`, `equiv_status -assert`). A wrong cell function in the library is therefore not caught, because mapping and proof both read it.

While the written library cannot be mapped, its check runs through `hulltab listed`, which accepts the failure only when the row `release1:map_design` stands on `signoff/pending` and Yosys fails with the message that the row expects (ABC's "cell classes cannot be used"). A failure for any other reason, such as a missing library, fails `make test`, and a pass with the row still standing fails it too.

## Scaling

`hulltab lib scale` multiplies the values of one quantity and leaves index values, limits, constraint tables and wire-load figures as they are, since an index records where a table was measured and a limit is a design rule. The lists of tables and attributes of each quantity are given in the README.
