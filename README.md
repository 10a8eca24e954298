# hulltab

hulltab reads and writes Liberty, and builds NLDM tables whose index grids are chosen by measurement. For every timing arc of a cell it simulates a dense grid of input slew by output load in ngspice (through libngspice's shared API), reduces the dense surface to a Liberty-sized table with the dynamic programmes of "A Fast And Accurate Technique To Optimize Characterization Tables For Logic Synthesis" (Croix and Wong, DAC 1997), measures the error of the reduced table at points that the reduction never kept, and writes the arcs that meet the bound into a Liberty library for OpenSTA and Yosys.

## Set-up

Two commands cover normal use:

| command | what it does |
|---|---|
| `make lib` | builds the release library of the first cells at the tt corner with the release grid, in `build/lib/tt/hulltab_tt.lib` |
| `make test` | runs every unit and integration test, checks the round trip of the kit's tt library with OpenSTA and Yosys, characterises the cells afresh with the CI grid, checks the held-out gate, the pending list, the written pin capacitance and the map of the written library, and runs `signoff run signoff/hulltab.toml`, which also times the paths of `tests/cases/paths/` |

`.ci/run` installs what it needs and calls `make test`.

The project needs these tools on the machine:

- Rust (cargo), with `RUSTUP_HOME` pointing at the installed toolchain.
- ngspice 45 with libngspice (`libngspice.so` and `sharedspice.h`).
- The sky130A PDK under `$PDK_ROOT`, with `sky130_fd_sc_hd` and `libs.tech/combined`.
- OpenSTA (`sta`) and Yosys with ABC.
- hyperfine, for `make bench-liberty` only.
- `signoff`, the sign-off command installed on the machine. It judges the written library against fresh ngspice runs and the kit's own tables. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`.

## Commands

| command | action |
|---|---|
| `hulltab netlist --cells LIST` | copies each cell's subcircuit from the kit SPICE into `build/netlists/CELL.spice` |
| `hulltab characterize --cells LIST` | simulates, reduces, checks and writes `build/cells/CORNER/CELL.lib`, then merges every cell of the corner into `build/lib/CORNER/hulltab_CORNER.lib` |
| `hulltab lib merge` | merges the per-cell libraries of a corner again |
| `hulltab pending` | the held-out gate on the cell reports, the check that every left-out arc or cell stands on `signoff/pending`, and the check that no accuracy gate (`reference`, `arcs`, the `timed_paths` row) stands there or is eased in `signoff/hulltab.toml` |
| `hulltab capacitance --lib LIB --cells LIST` | drives every input pin of the written library through clkinv_8 at another slew than the match used, with nothing else on its output, into the real pin and into a capacitor of the written `rise_capacitance` or `fall_capacitance`, and fails when the two delays differ by more than 5 % or 2 ps |
| `hulltab paths --lib LIB --paths FILE` | times each path of FILE with OpenSTA and in ngspice from the kit's netlists, both input edges, and prints each error and `worst_error_pct`, which `signoff` holds at 10 % |
| `hulltab report -o FILE --run NAME` | a short Markdown report of the held-out errors of every arc and grid |
| `hulltab probe --cells CELL --arc PIN-OUT --slew S --load L` | simulates one point of an arc in every side state and prints its delays and slews, never from the cache |
| `hulltab deck --cell CELL --arc PIN-OUT --slew S --load L` | writes one batch deck for each side state and input edge of that point into `build/decks/CELL/`; `ngspice -b` on a deck prints the flow's delay and transition in seconds |
| `hulltab listed KEY --says TEXT -- COMMAND` | runs a check whose miss may stand on `signoff/pending` as KEY; it passes only if the check passes with no such row, or fails with TEXT in its output while the row stands |

## Liberty files

These commands work on any Liberty file, the kit's own included. Each reads and checks all its input before it writes, and writes through a temporary file in the output's folder that is renamed into place, so a refused or interrupted run leaves the old output whole. A parse error names the file, line and column. Comments are not kept.

| command | action |
|---|---|
| `hulltab lib roundtrip IN [-o OUT]` | parses, writes, parses the text again and compares every group, attribute and table value; prints the counts and stops at the first difference with its path; OUT receives the written text |
| `hulltab lib set IN PATH ATTRIBUTE VALUE -o OUT` | sets one simple attribute of the group at PATH (such as `cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing()[1]`, or `.` for the library), or adds it; a quoted attribute stays quoted and a numeric one takes only a number |
| `hulltab lib merge A B ... -o OUT` | joins libraries whose headers agree exactly; a cell that appears twice is refused |
| `hulltab lib subset IN --cells LIST -o OUT` | keeps the header and the listed cells; an unknown cell is refused |
| `hulltab lib scale IN --quantity Q --factor F -o OUT` | multiplies the values of one quantity by F and records both in the library's `comment` |

The quantities of `scale` are these. Index values, limits (`max_transition`, `max_capacitance`, `default_max_transition`), constraint tables and wire-load figures are never scaled.

| quantity | tables (`values` only) | attributes |
|---|---|---|
| `delay` | `cell_rise`, `cell_fall`, `rise_propagation`, `fall_propagation` | `intrinsic_rise`, `intrinsic_fall` |
| `transition` | `rise_transition`, `fall_transition` | |
| `capacitance` | | pin `capacitance`, `rise_capacitance`, `fall_capacitance`, `rise_capacitance_range`, `fall_capacitance_range`; bus and bundle `capacitance`; `default_input_pin_cap`, `default_output_pin_cap`, `default_inout_pin_cap` |
| `power` | `rise_power`, `fall_power`, `power` of `internal_power` | `cell_leakage_power`, `value` of `leakage_power`, `default_cell_leakage_power`, `default_leakage_power_density` |

`make test` checks the round trip on the kit's tt library: `hulltab lib roundtrip` must find no difference, OpenSTA must read the written copy with no warning or error (`sta/read_liberty.tcl`), and Yosys must map `tests/cases/map/small.v` onto it with ABC and prove the mapped netlist equivalent to the source with the cell functions read from that library (`sta/map.tcl`). The written copy stays in `build/roundtrip/`. The same map check runs on the library that `make test` writes, and stands on `signoff/pending` as `release1:map_design` while that library has no buffer and no two-input gate, which ABC needs.

On the kit's tt library (12.8 MB) the round trip compares 25,874 groups, 72,374 attributes and 540,663 table values.

### Benchmark

`make bench-liberty` times whole processes with hyperfine on the kit's tt library: hulltab parsing and writing it (`hulltab lib set` of the comment), hulltab's round trip (parse, write, parse again and compare), and OpenSTA's `read_liberty` of the same file. It is a benchmark and not a test, so `make test` does not run it.

| command | median | against OpenSTA |
|---|---|---|
| hulltab parse and write | 0.866 s | 0.97 |
| hulltab round trip | 1.472 s | 1.66 |
| OpenSTA `read_liberty` | 0.888 s | 1.00 |

These figures come from `make bench-liberty BENCH_RUNS=15` at commit aa4fc79 on 2026-12-20, 15 runs of each after one warm-up, pinned to one core (`taskset -c 5`) of an 8-core Xeon at 2.0 GHz while a CI run used two other cores. The spread was large (standard deviations of 10 to 16 percent of the mean), so the first ratio says only that the two are about equally fast. Inside one process the kit test of `cargo test` gave 0.543 s to parse, 0.256 s to write and 0.549 s to parse again.

## Testbench

Every point of an arc is simulated once for each side state and each input edge. A transient carries one edge of the related pin and starts from ngspice's DC operating point at that pin's first level, so no internal node still moves from an earlier edge. The output that is timed carries the point's load. Every other output carries the smallest load index of its own kit tables, which the cell report gives as `idle_loads`. A point whose output has not settled within 1 % of the supply is run again with twice the window, up to three times, and then fails with its name.

## Timed paths

The paths in `tests/cases/paths/` are structural Verilog of written cells, four to six stages each, with every path net loaded by further cell inputs. `hulltab paths` times each path from both edges of its input with OpenSTA (`sta/paths.tcl`, no wire load, `set_case_analysis` on every side input and `set_disable_timing` on the arcs of pins held constant) and runs the same path in ngspice from the kit's netlists (`decks/path.sp`), each edge from its DC operating point and again at half the step. The side inputs of each stage are held in the state of largest delay at that stage's slew and load, found by `hulltab probe`, which is the state that an unconditioned table took there. The bench `paths` of `signoff/hulltab.toml` runs the command, and the spec row `timed_paths` fails CI when the largest absolute path error exceeds 10 %. A stretch row prints the 2.5 % goal. `doc/timed_paths.md` gives the errors and their causes.

The written pin capacitance is delay-matched by edge (see `doc/design_notes.md`), because a capacitor of the charge over the swing gave the paths errors of up to 10.6 %.

## Profiles

| profile | dense grid | fresh points an arc | largest table | used by |
|---|---|---|---|---|
| release | 50 by 50 before the kit's indices are merged | 64 | 12 by 12 | `make lib` |
| CI | 20 by 20 before the kit's indices are merged (25 by 25 after) | 8 | 12 by 12 | `make test` |

The CI grid was sized from measured costs. A 10 by 10 grid left clkinv_8 out, because a fresh point at 1.29 ns and 10.4 fF, between two dense slews, missed the bound by 1.115 times, and the 20 by 20 grid passes every arc of both cells. At 20 by 20 the two cells take 27,864 one-edge transients (1,268 for clkinv_8, 26,596 for a221oi_1 over its 21 side states). The grid must be sized again before further cells join CI, because at this size the six first-release cells would not end within 60 minutes on 2 cores.

### Budget

A transient of one edge costs a little more than half of one that carried both edges, so a point now costs about 1.16 times what it did. The figures below come from a221oi_1 at the kit grid (`hulltab characterize --dense 2 --fresh 1`, 49 points and 21 side states) on two workers pinned to cores 0 and 1, while five other workers ran the release library on other cores, from an empty cache each time. Both figures include the workers' model loads.

| testbench | transients | time | worker seconds a transient |
|---|---|---|---|
| both edges in one transient (commit 66808fb) | 1,055 | 138.5 s | 0.263 |
| one edge a transient (commit 0076220) | 2,110 | 160.2 s | 0.152 |

| run | figure |
|---|---|
| `.ci/run` on a clean clone of commit 955b700, `taskset -c 0,1`, empty HOME, 2026-12-20 | 1,879 s in all (31 min 19 s), SIGNOFF OPEN with the three planted faults caught; the characterisation simulated 27,912 transients (48 of them capacitance matches), and the timed-path bench took 307 s of the sign-off while the fault copies were built beside it |
| `hulltab characterize` with the release grid on four workers (`taskset -c 4-7`) at commit a30d1b2, from an empty cache | 1,938 s, 135,985 transients (6,191 for clkinv_8, 129,794 for a221oi_1), the pin capacitance matches included |
| the same command at the commit that matches each pin at the middle slew of its own index, from the cache of the run above, then `hulltab report` | 82 s, 48 transients simulated (the new capacitance matches); the library is committed as `lib/hulltab_tt.lib` and its report as `reports/release-tt.md` |

The release library's worst held-out errors are 0.701 for clkinv_8 A to Y (full grid, 9 by 9) and 0.591, 0.464, 0.627, 0.489 and 0.696 for a221oi_1 A1, A2, B1, B2 and C1 to Y (full grid, 7 by 7 except C1 at 8 by 8). `signoff run signoff/hulltab.toml --only arcs` on that library passed 60 of 60 items.

## Packages

The crates are `nom`, `sha2`, `rusqlite` (with its bundled SQLite), `toml`, `serde` and `serde_json`. Every package named in the requirements is served.
