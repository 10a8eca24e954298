# hulltab

hulltab reads and writes Liberty, and builds NLDM tables whose index grids are chosen by measurement. For every timing arc of a cell it simulates a dense grid of input slew by output load in ngspice (through libngspice's shared API), reduces the dense surface to a Liberty-sized table with the dynamic programmes of "A Fast And Accurate Technique To Optimize Characterization Tables For Logic Synthesis" (Croix and Wong, DAC 1997), measures the error of the reduced table at points that the reduction never kept, and writes the arcs that meet the bound into a Liberty library for OpenSTA and Yosys. The tables are characterised from the kit's SPICE netlists, which are schematics without layout parasitics, so they describe those netlists and not the laid-out cells.

## Set-up

Two commands cover normal use:

| command | what it does |
|---|---|
| `make lib` | characterises the release cells (`CELLS`) at the tt corner with the release grid and writes each cell to `lib/tt/CELL.lib`, their merge to `lib/hulltab_tt.lib` and the report to `reports/release-tt.md`, then runs the method sample (`SAMPLE`) at the CI grid into `lib/ci/tt/`, then runs `make test` on what it has just written |
| `make test` | runs every unit and integration test, checks the round trip of the kit's tt library with OpenSTA and Yosys, runs the whole method on the sample at the CI grid with its held-out gate, rebuilds every committed cell at its committed indices into the library that is judged, checks the pending list, the written pin capacitance, the three-state arcs against OpenSTA and a second deck (`make standin`, `make pull`) and the map of that library, and runs `signoff run signoff/hulltab.toml`, which also holds the committed files to the ones just built and times the paths of `tests/cases/paths/` |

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
| `hulltab characterize --cells LIST` | simulates, reduces, checks and writes `build/cells/CORNER/CELL.lib` with its cell report in `build/report/CORNER/` |
| `hulltab rebuild --from lib/tt --out DIR` | simulates every committed cell of the folder again at exactly the indices of its file, in every side state, with no reduction, and writes it to DIR; a kit arc that the file lacks must stand on `signoff/pending` as `left_out:CELL/ARC` |
| `hulltab pending` | the held-out gate on the cell reports, the check that every left-out arc or cell stands on `signoff/pending`, and the check that no accuracy gate (`reference`, `arcs`, the `timed_paths` row) stands there or is eased in `signoff/hulltab.toml` |
| `hulltab capacitance --lib LIB --cells LIST` | drives every input pin, and every three-state output with its driver off, of the written library through buf_1 at another slew than the figures were matched and limited at, with nothing else on its output, into the real pin and into a capacitor of the written `rise_capacitance` or `fall_capacitance`, and fails when the two delays differ by more than 5 % or 2 ps |
| `hulltab standin --lib LIB --cells LIST` | for every data and enable arc of a three-state output, both edges, at a grid point and a point between grid points, compares OpenSTA's `report_dcalc` (`sta/dcalc.tcl`) with an independent batch ngspice deck (`decks/standin.sp`) at the external load that OpenSTA's convention gives, the index less the output's own capacitance, and fails beyond 5 % or 2 ps; it stands in for the `tool:` rows of `signoff/pending` |
| `hulltab pull --lib LIB --cells LIST` | compares each disable delay of the written library at one point with a second deck (`decks/pull.sp`) that pulls the released output through a resistor and takes the fixture's own R·C out by two loads and Z's own capacitance in the deck's off state (matched in ngspice, as the characterisation matches it), and fails beyond 20 ps |
| `hulltab paths --lib LIB --paths FILE` | times each path of FILE with OpenSTA and in ngspice from the kit's netlists, both input edges, and prints each error and `worst_error_pct`, which `signoff` holds at 10 % |
| `hulltab report -o FILE --run NAME` | a short Markdown report of the held-out errors of every arc and grid |
| `hulltab probe --cells CELL --arc PIN-OUT --slew S --load L` | simulates one point of an arc in every side state and prints its delays and slews, never from the cache |
| `hulltab study steps --cells LIST` | runs each candidate step rule and tolerance set at every kit point of every arc, in every side state, against a converged run, and prints each one's worst error in units of the bound and its time points and CPU seconds a transient |
| `hulltab study prune --cells LIST --dense N` | runs every side state on the whole dense grid, prunes on its kit points at each margin, and prints the states kept and the largest distance of the pruned worst surface from the full one |
| `hulltab study long-gate --cell CELL` | doubles each transistor's length in turn in a copy of the netlist, probes every timing group at the kit grid's corners and middle point, and prints per transistor the largest relative change of a worst-state delay or transition, naming the largest |
| `hulltab deck --cell CELL --arc PIN-OUT --slew S --load L` | writes one batch deck for each side state and input edge of that point into `build/decks/CELL/`; `ngspice -b` on a deck prints the flow's delay and transition in seconds |

`hulltab COMMAND --help` gives each flag with its default and its limits. A flag that the command does not take, a flag without its value and a value past its limit are refused before any work, with exit status 2.

`characterize`, `rebuild`, `capacitance` and `paths` report progress on stderr, one set of transients at a time (a cell, or a file of paths): transients done of those queued so far, how many came from the cache, and the time since the command started. In a log a line is printed when a set starts, after each further tenth of its transients (at least 10 of them), and when it ends. On a terminal one line is redrawn. A cell's total grows when pruning queues its later stages, so its percentage can fall between stages. Nothing that a command prints on stdout changes.

The ngspice results are cached in `build/cache/ngspice.sqlite`, keyed by the SHA-256 of exactly what ngspice runs. SQLite's quick check runs when the cache is opened, and a cache that fails it is refused with SQLite's message. Each entry carries a SHA-256 of its key and stored text, and an entry that does not match it is named on stderr and simulated again, never read as a figure. An empty or absent file becomes a new cache, and a cache of the earlier schema, which had no checksums, is converted when it is opened. Both are said on stderr.

## Liberty files

These commands work on any Liberty file, the kit's own included. Each reads and checks all its input before it writes, and writes through a temporary file in the output's folder. That file is read back, parsed and compared with the library that was meant to be written, and it is renamed into place only when the two agree, so a refused run leaves the old output whole. An existing output keeps its permission bits. A parse error names the file, line and column. Comments are not kept.

The parser refuses, with the line and column:

- a byte that is not UTF-8;
- groups nested deeper than 64 levels, the library being the first;
- a number whose magnitude lies outside 2.2250738585072014e-308 to 1.7976931348623157e308, other than a written zero, so that no value underflows to zero or to a subnormal;
- a `values` table whose row count or row length does not match its axes, taken from the table's own `index_1`, `index_2` and `index_3` or else from its template (one row for one axis, a row of `index_2` values for each `index_1` value for two, and `index_1` times `index_2` rows of `index_3` values for three). The check covers the tables that OpenSTA 3.1.0 reads, and refuses where its messages 1259, 1260 and 1261 warn.

The attribute that `lib set` names must be a Liberty identifier (ASCII letters, digits, `_` and `.`, not starting with a digit or a point). The factor of `lib scale` must be positive and in the number range above, and a scaled value that would leave that range is refused with its group.

On SIGINT, SIGTERM or SIGHUP a command removes its temporary files and exits with status 130, and the old output stays as it was. A temporary file `.OUT.PID.tmp` that a killed run left (after SIGKILL or a power loss) is named on stderr by the next run that writes there, and removed when no process of that PID runs.

| command | action |
|---|---|
| `hulltab lib roundtrip IN [-o OUT]` | parses, writes, parses the text again and compares every group, attribute and table value; prints the counts and stops at the first difference with its path; OUT receives the written text |
| `hulltab lib set IN PATH ATTRIBUTE VALUE -o OUT` | sets one simple attribute of the group at PATH (such as `cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing()[0]`, the first timing group of pin Y, or `.` for the library), or adds it; a quoted attribute stays quoted and a numeric one takes only a number |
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

`make test` checks the round trip on the kit's tt library: `hulltab lib roundtrip` must find no difference, OpenSTA must read the written copy with no warning or error (`sta/read_liberty.tcl`), and Yosys must map `tests/cases/map/small.v` onto it with ABC and prove the mapped netlist equivalent to the source with the cell functions read from that library (`sta/map.tcl`). The written copy stays in `build/roundtrip/`. The same map check runs in CI on the library that `signoff` judges (`make map`), and fails CI when ABC cannot map or the proof does not hold. ABC needs a buffer or an inverter and a two-input gate, so the written library maps only because nand2_1 is in it. `tests/sta_scripts.rs` shows that the committed library less nand2_1 fails the map, and that a design whose source differs from the mapped one, or which instantiates a kit cell outside the written library (nor2_1), fails the check.

On the kit's tt library (12.8 MB) the round trip compares 25,874 groups, 72,374 attributes and 540,663 table values.

### Benchmark

`make bench-liberty` times whole processes with hyperfine on the kit's tt library: hulltab parsing it (`hulltab lib subset` to one cell, so the written part is small), hulltab parsing and writing it (`hulltab lib set` of the comment, which also reads the written file back and compares it), hulltab's round trip (parse, write, parse again and compare), and OpenSTA's `read_liberty` of the same file. It is a benchmark and not a test, so `make test` does not run it.

| command | median | against OpenSTA |
|---|---|---|
| hulltab parse | 0.568 s | 0.66 |
| hulltab parse and write | 1.483 s | 1.72 |
| hulltab round trip | 1.333 s | 1.55 |
| OpenSTA `read_liberty` | 0.861 s | 1.00 |

These figures come from `make bench-liberty BENCH_RUNS=15` on the working tree of commit 8afd840 on 2026-12-21, 15 runs of each after one warm-up, pinned to one core (`taskset -c 5`) of an 8-core Xeon at 2.0 GHz while a CI run used cores 0 and 1. The standard deviations were 4 to 8 percent of the mean. hulltab parses the kit's tt library in 0.66 of the time that OpenSTA's `read_liberty` takes. Parse and write now costs more than the round trip, because the written file is read back from disk and compared before it is renamed into place. At commit aa4fc79, before that check, parse and write took 0.97 of OpenSTA's time.

## Testbench

Every point of an arc is simulated once for each side state and each input edge. A transient carries one edge of the related pin and starts from ngspice's DC operating point at that pin's first level, so no internal node still moves from an earlier edge. The output that is timed carries the point's load. Every other output carries the smallest load index of its own kit tables, which the cell report gives as `idle_loads`. A point whose output has not settled within 1 % of the supply is run again with twice the window, up to three times, and then fails with its name.

A binate input is written by the kit as two timing groups on the same related pin with no `when`, one `positive_unate` and one `negative_unate` (mux2i_2 S to Y, and fa_1 A, B and CIN to SUM). Each group takes the side states in which the output follows the input with its own sense, and its tables are the worst over those states alone (mux2i_2 S to Y is negative with A0=0 and A1=1 and positive with A0=1 and A1=0). Reports, probes, decks and `left_out:` rows name such a group by its label, such as `S-Y:positive_unate`, and a bare `S-Y` is refused there as ambiguous. A cell that has only one of the two groups of a binate input is refused before any simulation, because the states of the other sense would go untimed.

A three-state output (ebufn_2 Z) is timed on its own testbench, `decks/tristate.sp`, which ties the output to a source through a switch. An enable point holds Z at the rail opposite to its driven one through the operating point and releases it before the enable moves. A disable point holds Z at that rail throughout, so the driver's on current flows through the source, and its delay ends when that current falls to 10 %. A disable group's transition tables are the scalar 0. Z's capacitance is matched with its driver off in each off state, the mean of the states is written for each edge, and Z's index is the total net capacitance, so a point's external load is the index less the written figure of its edge. `doc/design_notes.md` (Three-state outputs) gives the reasons and figures.

A transient's largest step is the slower of the input ramp's full swing and the expected output transition, under Gear integration with `reltol=1e-5` and `trtol=0.15`. `hulltab characterize` simulates every side state of an arc on the kit's own index grid and at the fresh points, and carries a state onto the rest of the dense grid only where it is the worst state, ties included, on one of the four surfaces at one kit point at least (a margin of 0 of the bound). The dropped states are then simulated at every written index, and an arc where one of them lies more than 0.05 of the bound above the kept worst there or at a fresh point is run again with every state. The rebuild at committed indices runs every side state. The report of each run gives the margin, the states kept per arc and the transients saved. `doc/studies.md` gives the measurements that chose the step rule and the margin, and `make study-steps` and `make study-prune` run them again.

The transients run in a pool of worker processes, one ngspice each, and a worker loads one circuit at a time. A worker that has held a circuit is replaced by a fresh process before it loads another, because libngspice takes longer for each further load of the kit models in one process (6 s, then 16, 28 and 61 s). `hulltab rebuild` of the five committed cells on two workers, from an empty cache, took 670 s (15.1 CPU min) with the workers kept and 176 s (4.7 CPU min) with them replaced, and wrote equal files. The two runs ran side by side, pinned to cores 2 and 3 and to cores 4 and 5. The capacitance check of the same cells went from 177 to 30 s.

## Timed paths

The paths in `tests/cases/paths/` are structural Verilog of written cells, two to six stages each, whose nets are loaded by further cell inputs (eight nand2_1 inputs on the last net of `buf_c1_nand8`). `hulltab paths` times each path from both edges of its input with OpenSTA (`sta/paths.tcl`, no wire load, `set_case_analysis` on every side input and `set_disable_timing` on the arcs of pins held constant) and runs the same path in ngspice from the kit's netlists (`decks/path.sp`), each edge from its DC operating point and again at half the step. The side inputs of each stage are held in the state of largest delay at that stage's slew and load, found by `hulltab probe`, which is the state that an unconditioned table took there. A stage on a binate arc must name the group it takes in the path's `senses` table by instance, such as `senses = { u2 = "negative_unate" }`, and is then held only in that group's side states. The bench `paths` of `signoff/hulltab.toml` runs the command, and the spec row `timed_paths` fails CI when the largest absolute path error exceeds 10 %. A stretch row prints the 2.5 % goal. The gate covers these paths alone. Three kinds of use miss the specification's 10 % and stand as unmet, because OpenSTA takes one capacitance per pin edge while the real load follows the receiver's edge and an off driver's state: a slow edge into many inputs (buf_1 and a221oi_1 C1 into sixteen nand2_1 A inputs −13.0 %, twenty −13.5 %; buf_1 alone into 28 mux2i_2 A0 inputs −19.9 %), a 0.01 ns edge into one input (nand2_1 into one a221oi_1 C1 +14.2 %, into one nand2_1 A +10.6 %; clkinv_8 into one clkinv_8 A +13.4 %), and a bus of three or more ebufn_2 turned off in one state (+11.1 and −11.1 % with three, +16.3 and −16.0 % with five). `doc/design_notes.md` gives the cases and the run that measured them (Pin capacitance by delay match) and the bus (Z capacitance and load). `doc/timed_paths.md` gives the errors and their causes.

The written pin capacitance is delay-matched by edge under the slowest edge that the match driver gives the pin, limited so that buf_1 alone with the pin, its cell at the middle kit load, stays within the bound (see `doc/design_notes.md`), because a capacitor of the charge over the swing gave the paths errors of up to 10.6 %.

## Release library and CI

The release library is committed one file a cell and corner (`lib/tt/CELL.lib`) and merged (`lib/hulltab_tt.lib`). CI cannot run the method on every cell within its time, so it runs the whole method (dense grid, both programmes, kit grid, held-out gate) on a fixed sample of cells, `SAMPLE` in the Makefile, which must cover every arc kind that the library holds. Today it holds clkinv_8, a221oi_1, buf_1, mux2i_2 and ebufn_2: an inverter, a cell of 21 side states, a buffer for the positive-unate arcs (o2bb2ai_4's A1_N and A2_N arcs are positive-unate too, through an internal inverter, but o2bb2ai_4 takes 12,034 transients at the CI grid against buf_1's 1,276), a binate arc split into a group of each sense (mux2i_2 S to Y), and the three-state enable and disable groups with a data arc whose index holds the output's own capacitance (ebufn_2). nand2_1 and o2bb2ai_4 bring no other arc kind, so they are rebuilt and judged but not run by the method in CI. fa_1 has binate arcs too, and it is the one cell with two outputs, which concerns the testbench (the load of the output that is not timed) and not the method, so the rebuild covers it. Every one of fa_1's 18 side states is the worst somewhere on the kit grid, so none is pruned, and at the CI grid fa_1 would cost about 22,800 transients (18 states at 1,266 each, arithmetic), three times mux2i_2's 7,626. CI then simulates every committed cell again at exactly its committed indices, in every side state and both edges (`make rebuild`), and merges the rebuilt cells into `build/rebuilt/hulltab_tt.lib`, which is the library that `signoff` judges and the capacitance check, the map check and the timed paths read. The sample's CI-grid cells are merged into `build/lib/tt/sample_tt.lib`, which OpenSTA must read with no warning.

`signoff`'s rebuilt check holds each committed file to the one that CI has just built, within 1 % or 0.5 ps, with every name and string equal and no file missing or extra on either side:

| committed | built in CI by |
|---|---|
| `lib/tt/CELL.lib` | `hulltab rebuild` into `build/rebuilt/tt/` |
| `lib/hulltab_tt.lib` | `hulltab lib merge` of the rebuilt cells |
| `lib/ci/tt/CELL.lib` | `hulltab characterize` of the sample at the CI grid, into `build/cells/tt/` |

A change that moves a figure therefore fails CI until `make lib` regenerates the committed files in the same commit. A planted fault that reads the delay threshold of a rising input as 0.45 (`delay_threshold_045`) must fail the rebuilt check by value, and the fault builds of `signoff/hulltab.toml` rebuild only their cell at its committed indices (`make fault-cell`).

## Profiles

| profile | dense grid | fresh points an arc | largest table | used by |
|---|---|---|---|---|
| release | 50 by 50 before the kit's indices are merged | 64 | 12 by 12 | `make lib` |
| CI | 20 by 20 before the kit's indices are merged (25 by 25 after) | 8 | 12 by 12 | `make test` |

The CI grid was sized from measured costs. A 10 by 10 grid left clkinv_8 out, because a fresh point at 1.29 ns and 10.4 fF, between two dense slews, missed the bound by 1.115 times, and the 20 by 20 grid passes every arc of both cells. Before buf_1 joined the sample, `hulltab characterize --dense 20 --fresh 8` on buf_1, nand2_1 and o2bb2ai_4 wrote every arc, the worst held-out errors being 0.483 (buf_1 A to X, 7 by 7), 0.749 (nand2_1 B to Y, 8 by 8) and 0.746 (o2bb2ai_4 B2 to Y, 8 by 8). The grid must be sized again before a further cell joins the sample (see the projection below). mux2i_2 joined at this grid: `hulltab characterize --dense 20 --fresh 8` (the run of its budget row below) wrote every arc, the worst held-out errors being 0.761 (A0 to Y), 0.755 (A1 to Y), 0.629 (S to Y, negative) and 0.256 (S to Y, positive), all with the full grid at 7 by 7.

### Budget

Each cell's cost was measured at commit 2d73fd5 by one command on two workers pinned to cores 2 and 3 (`taskset -c 2,3`, `--jobs 2`), each from an empty cache, while a CI run used cores 0 and 1. CPU time is user plus system time of the command and its workers, model loads included. The sample runs are `hulltab characterize --dense 20 --fresh 8`, which prune side states. The rebuilds are `hulltab rebuild` on the committed release files, in every side state. The figures before pruning and the new step rule were 1.49 and 21.0 CPU minutes for the two samples, with 26,636 transients for a221oi_1.

| cell | side states | kept on the dense grid | sample: transients | sample: CPU min | rebuild: transients | rebuild: CPU min |
|---|---|---|---|---|---|---|
| clkinv_8 | 1 | 1 | 1,276 | 1.42 | 172 | 0.57 |
| a221oi_1 | 21 | 7 | 12,084 | 5.61 | 2,378 | 1.75 |
| buf_1 | 1 | 1 | 1,276 | 0.71 | 108 | 0.45 |
| nand2_1 | 2 | 2 | not in the sample | | 276 | 0.59 |
| o2bb2ai_4 | 12 | 9 | not in the sample (12,034 transients at the CI grid) | | 1,306 | 2.65 |
| mux2i_2 | 6 | 6 | 7,626 | 9.40 | 618 | 1.35 |
| fa_1 | 18 | 18 | not in the sample (about 22,800 transients at the CI grid) | | 1,795 | 4.76 |
| ebufn_2 | 5 | 5 | 3,523 | 3.92 | 297 | 1.17 |

The rows of buf_1, nand2_1 and o2bb2ai_4 were measured the same way on the working tree that added them, on cores 4 and 5 or 6 and 7 while other runs used cores 0 to 3. The rows of mux2i_2 and fa_1 were measured the same way on 2026-12-21 on the working tree that added them, pinned to cores 0 and 1 while a release characterisation used the other six. The mux2i_2 sample shared its two cores with a run of the timed paths, so its CPU figure may be high. A transient of mux2i_2 or fa_1 costs two to four times one of a221oi_1. The ebufn_2 row was measured the same way on 2026-12-21 on the working tree that added it, pinned to cores 2 and 3 while a CI run used cores 0 and 1. Its disable points are one simulation for each slew, because the source that holds Z leaves no load to act, and its Z match adds 28 transients.

A side state carried onto the dense grid costs 1,266 transients at the CI grid (25 by 25 points and 8 fresh points, two edges). A dropped one costs the kit grid, the fresh points and the check at the written indices, at most about 276. Each pin's capacitance adds about 10. The projection below is arithmetic on those counts and on the measured a221oi_1 costs (0.028 CPU s a transient in the sample run and 0.044 in the rebuild, whose model loads weigh more). It was made before mux2i_2 and fa_1 were built, and it takes the sample as clkinv_8, a221oi_1, fa_1 and ebufn_2 (45 side states) and each of the six cells then not built as rebuilt at 8 by 8 points an arc (66 side states over the eight cells). The rows with pruning assume that a third of the states is kept, as on a221oi_1. On mux2i_2 and fa_1 no state was pruned in the release run, because every state is the worst somewhere on the kit grid. Heavier cells such as o2bb2ai_4 cost more a transient, so the CPU figures are a floor.

| projection | sample: transients | sample: CPU min | rebuild: transients | rebuild: CPU min |
|---|---|---|---|---|
| two cells today (measured above) | 13,360 | 7.0 | 2,550 | 2.3 |
| eight first-release cells at tt, no state pruned | about 57,100 | about 27 | about 8,300 | about 6.1 |
| the same with a third of the states kept | about 27,600 | about 13 | about 8,300 | about 6.1 |
| the same at three corners | about 82,800 | about 38 | about 24,900 | about 18 |

At tt the eight cells' sample would therefore take about 6.5 minutes of the 2 cores with pruning as on a221oi_1, and about 13 with none. The sample took mux2i_2 rather than fa_1 (see Release library and CI). ebufn_2 joined it at the same CI grid, where `hulltab characterize --dense 20 --fresh 8` (the run of its budget row) wrote every group with the full grid at 7 by 7, the worst held-out errors being 0.302 (A to Z), 0.441 (enable) and 0.552 (disable). At three corners the sample cannot run at every corner in CI.

| run | figure |
|---|---|
| `.ci/run` on a clean clone of the tree of commit 79d3691 (ebufn_2 Z at the mean of its off states, twelve timed paths with a bus of ebufn_2), `taskset -c 0,1`, empty HOME, 2026-12-22, with cores 2 to 7 nearly idle | 2,258 s in all (37 min 38 s): 2.2 min to build, 8.4 min for the sample (ebufn_2 1.5 min), 5.2 min for the rebuild, and in `signoff run` 165 s for the timed paths, which gave 8.555 %, and 392 s for the six planted faults, all caught; kit median 15.731 %; SIGNOFF OPEN |
| `.ci/run` on a clean clone of commit ad48bf7 (ebufn_2 in the release, the sample and the rebuild, the stand-in and the pull check, nine timed paths, signoff's commands on two workers), `taskset -c 0,1`, empty HOME, 2026-12-21, with cores 2 to 7 nearly idle | 3,596 s in all (59 min 56 s): 3.8 min to build, 12.3 min for the tests and the round trip, 14.6 min for the sample (ebufn_2 3.5 min), 8.7 min for the rebuild, 3.5 min for the capacitance, stand-in, pull, map and report, and in `signoff run` 273 s for the timed paths, which gave 9.204 %, and 729 s for the six planted faults, all caught; SIGNOFF OPEN. The test groups were then balanced by these times |
| `.ci/run` on a clean clone of commit 14a84d0 (Liberty input checks, clap, the cache's checksums and progress lines), `taskset -c 0,1`, empty HOME, 2026-12-21, with cores 2 to 7 idle | 3,163 s in all (52 min 43 s): 4.5 min to build, 11.9 min for the sample (22,262 transients simulated), 7.9 min for the rebuild (6,213 transients simulated, 440 from the cache), and in `signoff run` 448 s for the timed paths, which gave 9.204 %, and 667 s for the six planted faults, all caught; SIGNOFF OPEN |
| `.ci/run` on a clean clone of commit 4e5b846 (seven cells, mux2i_2 in the sample, eight timed paths, six planted faults), `taskset -c 0,1`, empty HOME, 2026-12-21, with cores 2 to 7 idle | 2,834 s in all (47 min 14 s): 3.7 min to build, 6.7 min for the tests and the round trip, 11.7 min for the sample (22,262 transients, 5 min of it mux2i_2), 6.8 min for the rebuild (6,213 transients simulated, 440 from the cache), 1.5 min for the capacitance, map and report, and 16.5 min of `signoff run` (457 s for the timed paths, which gave 9.204 %, and 530 s for the six planted faults, all caught); SIGNOFF OPEN |
| `.ci/run` on a clean clone of commit d548163 (workers replaced between circuits), `taskset -c 0,1`, empty HOME, 2026-12-20, with cores 2 to 7 idle | 1,167 s in all (19 min 27 s): 1.9 min to build, 4.2 min for the tests and the round trip, 4.4 min for the sample (14,636 transients), 2.6 min for the rebuild (3,900 transients simulated, 340 from the cache), 0.5 min for the capacitance, map and report, and 5.9 min of `signoff run` (148 s for the timed paths, which gave 9.204 %, and 204 s for the four planted faults, all caught); SIGNOFF OPEN |
| `.ci/run` on a clean clone of commit 17070e9 (five cells, buf_1 in the sample, workers kept between circuits), `taskset -c 0,1`, empty HOME, 2026-12-20, with cores 2 to 7 nearly idle | 1,645 s in all (27 min 25 s): 2.5 min to build, 4.5 min for the tests and the round trip, 7.3 min for the sample (14,636 transients), 7.0 min for the rebuild (3,900 transients simulated, 340 from the cache), 0.6 min for the capacitance, map and report, and 5.5 min of `signoff run` (124 s for the timed paths, which gave 9.204 %, and 204 s for the four planted faults, all caught); SIGNOFF OPEN |
| `.ci/run` on a clean clone of commit cc0fe55, `taskset -c 0,1`, empty HOME, 2026-12-20, while the measurements of this section ran on cores 2 to 7 | 1,604 s in all (26 min 44 s): 2.1 min to build, 4.2 min for the tests and the round trip, 5.6 min for the sample (13,360 transients), 1.2 min for the rebuild (2,236 transients simulated, 314 from the cache), 0.7 min for the capacitance, map and report, and 12.9 min of `signoff run` (306 s for the timed paths, which gave 7.84 %, and 468 s for the four planted faults, all caught); SIGNOFF OPEN |
| `.ci/run` on a clean clone of commit f30f491, before pruning and the new step rule | 1,631 s in all (27 min 11 s); the sample simulated 27,912 transients |
| `hulltab characterize` with the release grid on six workers pinned to cores 2 to 7 for the five cells of commit 17070e9, with clkinv_8 and a221oi_1 read from the cache | 1,006 s, 73,366 transients simulated (6,064 for buf_1, 12,128 for nand2_1, 55,174 for o2bb2ai_4), with the workers kept between circuits |
| `hulltab characterize` with the release grid on six workers pinned to cores 2 to 7 at commit 2d73fd5, from an empty cache | 410 s, 54,108 transients (6,188 for clkinv_8, 47,920 for a221oi_1), 29.7 CPU min; its files equal the committed ones. Before pruning and the new step rule it took 1,409 s and 135,976 transients |
| `make lib JOBS=6` under `taskset -c 2-7` at commit cc0fe55, with most of the release read from the cache of the pruning study | 504 s in all, ending in SIGNOFF OPEN |

A transient of one edge costs a little more than half of one that carried both edges, so a point costs about 1.16 times what it did with both edges in one transient. These figures come from a221oi_1 at the kit grid (`hulltab characterize --dense 2 --fresh 1`, 49 points and 21 side states) on two workers pinned to cores 0 and 1, while five other workers ran the release library on other cores, from an empty cache each time, model loads included.

| testbench | transients | time | worker seconds a transient |
|---|---|---|---|
| both edges in one transient (commit 66808fb) | 1,055 | 138.5 s | 0.263 |
| one edge a transient (commit 0076220) | 2,110 | 160.2 s | 0.152 |

The release library's worst held-out errors are 0.698 for clkinv_8 A to Y (full grid, 9 by 9) and 0.591, 0.462, 0.627, 0.489 and 0.696 for a221oi_1 A1, A2, B1, B2 and C1 to Y (full grid, 7 by 7 except C1 at 8 by 8), as `reports/release-tt.md` gives them. mux2i_2's are 0.671 and 0.679 for A0 and A1 to Y and 0.538 and 0.238 for the negative and positive groups of S to Y, and fa_1's lie between 0.197 and 0.346 over its three carry arcs and six sum groups, all with the full grid at 7 by 7. On fa_1 the kit's own grid reaches 1.103 (CIN to COUT). ebufn_2's are 0.287 for A to Z, 0.411 for the enable group and 0.567 for the disable group, all with the full grid at 7 by 7, where the kit's own grid reaches 1.066 on the disable group.

## Packages

The crates are `nom`, `sha2`, `rusqlite` (with its bundled SQLite), `toml`, `serde` and `serde_json`. Every package named in the requirements is served.
