Design review
=============

The first table holds the findings recorded with the requirements for the first plan (Design review of the first plan), in the project's own words. The second holds the cases of a later reading of the plan and the specification, each checked here by the shortest run that shows it or by reasoning where the part is not built. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. "Not built yet" means that the part does not exist in the project yet, and the row of ``signoff/pending`` that stands for that part carries the rule.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - The full programme scored each cut-off strip as one rectangle out to the table edge, so its stored cost was not the error of the table it wrote, and its grids were worse than the fast mode on kit tables.
     - high
     - Strips are cut at the indices stored on the downstream path, and every dense point is counted in exactly one rectangle, so a path's cost is its table's error.
     - ``reduce::full`` tests: stored cost equals the recomputed table error on random surfaces for both objectives; the gap to exhaustive search is printed. ``reduce::fast`` tests: the fast mode equals exhaustive search of its own objective.
   * - DR2
     - With the max objective a traceback off by one often kept the same worst rectangle, so the check passed, and it fell back to the fast grid.
     - high
     - Costs are (worst, sum) pairs. The traced table is recomputed and compared with the stored cost and the stored path. A mismatch stops ``hulltab characterize`` and is never absorbed.
     - The planted fault ``traceback_off_by_one`` (a command fault in ``signoff/hulltab.toml``); the hand-built tie test in ``reduce::full``.
   * - DR3
     - OpenSTA adds a three-state output's own pin capacitance to the load it looks up, so simulating the index as the external load counts it twice on ebufn_2 Z.
     - high
     - External load is the index minus our own driver-off Z capacitance of the point's edge, and Z's index is moved onto our figure (its first value is the kit's first external load plus our larger edge), because our falling figure lies above the kit's first index. The ebufn_2 items of ``signoff``'s arcs check, which places the index itself as the load, stand as ``tool:`` rows with both figures.
     - ``characterize::bench`` test ``three_state_points_hold_place_and_release_z`` (external load by edge, a load at the own figure refused) and ``characterize::plan`` test of the moved index; ``hulltab standin`` (``make standin``) in CI, OpenSTA ``report_dcalc`` against an independent ngspice deck at a grid point and between points for every data and enable arc and edge of ebufn_2; ``report`` test ``a_tool_row_stands_only_on_a_three_state_load_item``.
   * - DR4
     - The cache key was the rendered template, so per-point ``alter`` values, reached model files, init settings and limits were outside it.
     - high
     - The key is the loaded circuit, the point's resolved ``alter`` and ``tran`` commands, the measurement, every reached model file, the init settings, the ngspice version, the count limits and the measurement version. Count-limit and worker-exit failures are not cached.
     - ``spice::cache`` tests: a changed load, included model file or limit misses the cache; a count-limit failure is not stored.
   * - DR5
     - At a 20 ps print step nand2_1's fall slew at 10 ps and 0.5 fF was off by 0.97 of the bound before any interpolation.
     - high
     - Each point has its own stop time and a maximum step of one eighth of the faster of the input and expected output edges. The step rule alone was not enough: at ngspice's default tolerances a221oi_1 C1 to Y fall at 1.326 ns and 1.53 fF gave 22.3 ps, and 17.6 ps at half the step, against 16.3 ps converged. The arc deck therefore runs Gear integration with ``reltol=1e-5`` and ``trtol=0.15``, because ``reltol=1e-4`` still moved clkinv_8's fall slew at 1.5 ns and 0.5 fF by 0.18 of the bound at half the step.
     - ``tests/step_halving.rs``: the smallest grid corner and the slowest slew at the smallest load of each built cell at half the step, every figure within 0.1 of the bound.
   * - DR6
     - The load-unit fault as a multiplication by 1000 makes every point stop on its count limit, so nothing fails by value.
     - high
     - The patch reads the load in pF as fF (a division), and its build rebuilds one cell at its committed indices (buf_1, the cheapest).
     - The planted fault ``load_unit_1000`` in ``signoff/hulltab.toml``.
   * - DR7
     - The CI budget left out ``signoff run``, the nested runs of each fault, crate rebuilds in fault copies and a cargo build from an empty HOME.
     - high
     - The build output lives under ``build/`` so fault copies carry compiled dependencies, patches that change no deck hit the cache, and CI is timed under ``taskset -c 0,1`` with an empty HOME.
     - The CI time in the README, with the run that made it.
   * - DR8
     - The disable-arc check shared its deck with the method, and the resistive pull measured the fixture's R·C.
     - medium
     - Disable delay by the driver current falling to 10 percent with Z held at the opposite rail, checked by an independent second deck that pulls Z through a resistor and takes the fixture's R·C out by two loads.
     - ``hulltab pull`` (``make pull``) in CI at 1 ns and 30 fF, within 20 ps; ``tests/pull.rs`` shows that swapped, doubled and halved disable tables fail. ``tests/three_state.rs`` and the ``measure`` and ``logic::states`` tests show that ``cell_rise`` comes from the case driven low, read from the sign of the source's current.
   * - DR9
     - Growth stopped at the first size with a worst error of 1.0, while ``signoff`` re-simulates between points, and growth used the fresh points.
     - medium
     - Growth targets 0.8 on the dense points not kept; the gate stays at 1.0 on both sets; fresh points are never used by growth.
     - ``reduce::grow`` tests; the held-out gate (``hulltab pending``) in CI; ``signoff run``.
   * - DR10
     - The rectangle-score precompute was missing from the budget.
     - low
     - Budget row added; the precompute is off the CI path.
     - The ignored benchmark test in ``reduce::score`` at 55 by 55.
   * - DR11
     - Slew was multiplied by the derate, a negative delay got the 2 ps floor, and the crossing search started at the input's midpoint.
     - low
     - Divide by the derate, use the magnitude, search from the start of the input ramp.
     - ``measure`` tests with a derate of 0.5, a negative delay and a crossing before the input midpoint; ``reduce::score`` test of the magnitude.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R2-1
     - Growth let the full and fast grids reach up to 12 by 12 while the kit grid stays at 7 by 7, so a histogram of grown grids against the kit grid credits the programme with what the extra entries did, and the full and fast grids may stop at different sizes.
     - medium
     - The full and fast grids are also scored at the kit's table size before growth, on the same dense and fresh points as the kit grid, and reported beside the grown grids with their sizes.
     - The columns "full at kit size" and "fast at kit size" of the report of ``hulltab report``. The histograms are not built yet, and their row of ``signoff/pending`` carries the rule.
   * - R2-2
     - Disable delay timed from the driver current with Z held at its own rail measures leakage. An ngspice operating point of ebufn_2 at tt with A low and TE_B low gave 6.6 pA through a source holding Z at ground and 351 µA with Z held at VDD; with A high it gave 3.9 pA at VDD and 122 µA at ground. A held output also has no slew.
     - high
     - Z is held at the opposite rail by a switched source through the whole disable transient, and the delay ends when that source's current falls to 10 % of its value at the edge. A disable group's transition tables are the scalar 0, because OpenSTA merges them into the output's slew (design notes, Three-state outputs).
     - ``measure`` tests of the release measurement (an on current just past 1 µA, a current left at 0.9 % and 1.1 % at the stop time, a current that comes back); ``characterize::rebuild`` test ``disable_transitions_must_be_the_scalar_zero``; ``hulltab pull`` in CI.
   * - R2-3
     - While ebufn_2 items stand on the pending list as ``tool:`` rows, a wrong three-state deck would ship with CI green, because the only stand-in is one ``report_dcalc`` comparison at a port load.
     - high
     - ``hulltab standin`` compares OpenSTA with an independent ngspice deck for every data and enable arc and edge of every three-state output, delay and slew, at a grid point and between grid points, and CI fails beyond 5 % or 2 ps. ``hulltab pending`` accepts a ``tool:`` row only on an exactly named arcs item of such an arc with both figures in its reason.
     - ``make standin`` in CI (worst 0.334 of the allowance on the release tables of this change); ``tests/standin.rs`` shows that doubled delay tables and doubled Z figures fail; the ``report`` test of tool rows.

Review of the design notes
--------------------------

The departures from the plan that ``doc/design_notes.md`` records were given, with the specification and the plan, to a reviewer with no part in them. Its cases follow. Those marked simulated were run by the reviewer in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R3-1
     - The 20 by 20 CI grid (25 by 25 after merging) over the 66 side states of the first-release cells is about 41,800 transients, about 107 CPU minutes at the measured costs of a221oi_1, fa_1, o2bb2ai_4 and mux2i_2, so CI would not end within 60 minutes on 2 cores once those cells are built (simulated transient costs, arithmetic).
     - high
     - For the two cells built now the CI time is measured and recorded in the README. The grid is sized again, per cell or per axis (the clkinv_8 miss at 10 by 10 lay between two dense slews), before each further cell joins CI, and its time is measured under ``taskset -c 0,1`` with an empty HOME.
     - The CI time in the README; not built yet for the other cells.
   * - R3-2
     - The step-halving test at the smallest corner passes even at ngspice's default tolerances, while a221oi_1 C1 to Y fall at 1.326 ns and 1.53 fF is then 2.9 times the bound off a tight reference (simulated).
     - medium
     - The test also runs at the slowest slew and the smallest load, and compares every figure with a converged run (Gear, ``reltol=1e-6``, ``trtol=0.05``, a quarter of the step), within 0.1 of the bound.
     - ``tests/step_halving.rs``.
   * - R3-3
     - The driver-off capacitance of ebufn_2 Z depends on A (2.58 fF with A low, 3.12 fF with A high against the kit's 2.754 fF), and it sets the external load at the smallest Z index (0.67 fF or 0.14 fF), while the notes give no rule for it (simulated).
     - medium
     - Both A states are matched with TE_B high, the mean of each edge is written, and ``hulltab capacitance`` runs Z in each state and holds the written figure to the mean of their delays.
     - ``tests/capacitance_match.rs`` test ``three_state_output_figures_pass_and_a_factor_of_two_fails``; ``make capacitance`` in CI.
   * - R3-4
     - The capacitance check cannot see rise and fall swapped, because a settled full-swing charge is the same for both edges, and its 15 % tolerance was loose against a 0.7 % agreement (simulated and reasoned).
     - low
     - The tolerance is 5 %, and the notes state that the check guards the scale of the figure, not the edge split.
     - ``tests/capacitance_methods.rs``.
   * - R3-5
     - Slow edges into sixteen, twenty nand2_1 A or 28 mux2i_2 A0: −13.0, −13.5, −19.9 %; a 0.01 ns nand2_1 edge into one a221oi_1 C1: +14.2 %.
     - high
     - Not fixed: OpenSTA takes one figure per pin edge. Unmet.
     - none

Repairs after the first cells
-----------------------------

A reading of the code after the first two cells passed their gates found faults that the gates could not see, because the held-out check shares its testbench with the method. Each case below was shown by a run before its repair.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R4-1
     - One transient carried both input edges, and the second started after a hold sized from the kit's tables, with settling judged on the output only. On a221oi_1 A1 to Y ``cell_rise`` at 0.01 ns and 0.5 fF, with A2=1, B1=1 and B2, C1 low, ``hulltab probe`` gave 122.9 ps, while a start from the DC operating point with A1 high gives 131.6 ps (1.32 of the bound apart), because an internal node of the series stack was still moving.
     - high
     - Every input edge is its own transient, started from the DC operating point of its first level. The measurement version of the cache key is 2.
     - ``tests/testbench_state.rs``: the flow against a hand deck in batch ngspice at 0.01 ns and 0.238 ns, within 0.1 of the bound (131.60 ps against 131.61 ps, 212.34 ps against 212.36 ps). The flow gave 122.919 ps at 0.01 ns before the repair.
   * - R4-2
     - Only the timed output's load was altered, so another output kept the load of the worker's previous point, and that load was outside the cache key. fa_1 A to SUM at 0.01 ns and 0.5 fF gave 318.1 ps with COUT at 1 fF and 301.2 ps with COUT at 155.65 fF.
     - high
     - Every output is loaded in every transient. An output that is not timed carries the smallest load index of its own kit tables, and the cell report and the Markdown report give that load.
     - The unit test ``every_output_is_loaded_in_every_point`` in ``characterize::bench`` (a point that times fa_1 COUT sets SUM to its stated load). The run of the review case, ``every_output_carries_its_stated_load`` in ``tests/testbench_state.rs``, runs both groups of fa_1 A to SUM alone and after a point that timed COUT at 155.65 fF in the same worker, and requires equal figures (it was ignored until binate arcs were split by sense).
   * - R4-3
     - A point during which ngspice asked to exit was answered as ``Rejected``, stored in the cache and read back as a failure on the next run.
     - medium
     - The worker exits without answering such a point, so the pool retries it on a fresh worker and then reports a worker exit, which is never cached.
     - ``tests/spice_cache.rs``: a point whose ``alter`` is ``quit``, run twice, is a worker exit both times, has no cache entry and is never a cache hit. It failed before the repair with a ``Rejected`` result.

Review of the plan's revision
-----------------------------

The revised plan was given with the specification to a reviewer with no part in it. Its cases follow in our words, with the reviewer's figures. Those whose part comes with later work are marked not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RV1
     - If only the cells outside the CI sample are rebuilt and held to their committed files, a change that moves only an arc kind found in the sample (such as ebufn_2's disable threshold), or a change to reduction or growth, leaves the committed release tables stale while every check passes.
     - high
     - Every committed cell, the sample included, is rebuilt at its committed indices (``hulltab rebuild``, ``make rebuild``). The sample's output at the CI grid is committed in ``lib/ci/tt/`` and held to the fresh CI run, and ``make lib`` writes both sets of committed files and then runs ``make test``.
     - The three ``[[rebuilt]]`` pairs of ``signoff/hulltab.toml`` in CI. The planted fault ``delay_threshold_045`` reads the rising input's delay threshold as 0.45 and rebuilds clkinv_8, and ``signoff``'s rebuilt check must fail by value (``cell_fall`` 0.01161991 against 0.01245324 ns in the CI run of commit f30f491).
   * - RV2
     - With ``signoff``'s capacitance comparison declared as differing, the stand-in compared the delay-matched figures with one charge figure for both edges, so a swap of rise and fall would pass (on clkinv_8 A the fall figure is about 0.72 of the charge figure). On ebufn_2 Z the deck subtracts the same written figure that OpenSTA adds, so even a factor of 2 cancels.
     - high
     - Built for input pins. ``make capacitance`` (``hulltab capacitance``) drives every input of the written library through buf_1 (the match uses clkinv_8) at 0.0231 ns, another slew than the match's 0.1225 ns, with nothing else on its output, into the real pin and into a capacitor of the written ``rise_capacitance`` or ``fall_capacitance``, both in ngspice, and fails beyond 5 % or 2 ps of delay. On clkinv_8 A a swap is 55.5 and 22.1 ps off and fails, and a factor of 2 on every a221oi_1 input is 8.7 to 19.6 ps off and fails. A swap on a221oi_1, whose two figures differ by about 16 %, moves buf_1's delay by about 4.4 %, inside the bound, which stays as an ignored test in ``tests/capacitance_match.rs`` and a known miss (the locked pending list takes no new row). With clkinv_8 as the check's driver neither a swap nor a factor of 2 on a221oi_1 had moved its delay by 2 ps. ebufn_2 Z is checked the same way with its driver off, against the mean of its two off states, and a factor of 2 or of 0.5 on its figures fails (``tests/capacitance_match.rs``). In the stand-in the external load is set by the point and not by the written figure, so a doubled Z figure makes OpenSTA look a heavier load up and fails there too.
     - ``tests/capacitance_match.rs`` (the flow's clkinv_8 figures pass, swapped, doubled and halved ones fail, a missing figure fails, doubled a221oi_1 figures fail) and its ignored a221oi_1 swap. The planted fault ``capacitance_edges_swapped`` swaps the two figures in the writer, and the ``timed_paths`` row of ``signoff`` must fail by value (23.9 % against 8.6 % in a ``signoff run`` at commit a30d1b2).
   * - RV3
     - The disable delay still held Z at its own rail, where the driver carries only leakage (6.6 pA against 351 µA on ebufn_2 at tt), so every disable point finds no crossing or times a coupling spike.
     - medium
     - Z is held at the opposite rail, and a disable group's transition tables are the scalar 0 (design notes, Three-state outputs).
     - ``hulltab pull`` in CI, a one-point comparison with an independent second deck (release tables +2.1 ps and -14.2 ps from it, within 20 ps).
   * - RV4
     - A hold for rebuilt tables stated as 1 % alone holds a 0.6 ps entry near the zero crossing of a negative delay to 6 fs.
     - medium
     - The hold is 1 % or 0.5 ps, as ``signoff`` applies it.
     - ``[[rebuilt]]`` in CI. In a trial of the check on a copy of the committed a221oi_1 file, one ``cell_rise`` entry moved by 0.8 % passed and one moved by 1.5 % failed by value, a changed comment passed and a changed ``related_pin`` failed.
   * - RV5
     - The budget counted one run for each point and side state, while each edge now has its own transient, and the cost of a one-edge run had not been measured. A fault build of a cell outside the sample would run from an empty cache.
     - low
     - Transient counts are doubled, and the cost of a one-edge transient is measured before the CI grid is kept. A fault build rebuilds only its cell at the committed indices (``make fault-cell``).
     - The README's one-edge table: a221oi_1 at the kit grid took 0.263 worker seconds a transient with both edges in one transient (commit 66808fb) and 0.152 with one edge a transient (commit 0076220). The README's budget table gives each cell's cost at the step rule and pruning of the change of RV10 and the CI run of commit cc0fe55 on two cores (1,604 s).

Review of the CI sample and the rebuild
---------------------------------------

The change that runs the method on a fixed sample of cells and rebuilds every committed cell at its own indices was given, with the specification and the plan, to a reviewer with no part in it. Its cases follow in our words. The reviewer ran no simulation, and its figures are arithmetic on the kit's tt tables used as a stand-in surface.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RV9-1
     - The judged library took the sample cells from the CI-grid run, and today the sample holds every built cell, so no shipped table was judged between its points. A commit that drops one slew index and its row from clkinv_8's committed file passes every ``[[rebuilt]]`` pair, while the kit's tables put ``cell_fall`` at 0.282 ns and 26.3 fF at 1.96 of the bound from the dropped row.
     - high
     - The library that ``signoff`` judges is the merge of every committed cell as rebuilt at its committed indices (``build/rebuilt/hulltab_tt.lib``), so the arcs, reference and liberty checks, the capacitance check and the timed paths run on the indices that ship. The sample's CI-grid tables are held by the held-out gate, by ``[[rebuilt]]`` against ``lib/ci/tt/``, and read by OpenSTA in ``make ci-lib``.
     - ``signoff run`` in CI on the rebuilt library. The planted fault ``load_unit_div_1000`` rebuilds buf_1 into that library and must fail ``arcs`` by value (in the CI run of commit d548163, 39.96 ps in the table against 82.18 ps in ngspice at 10 ps and 8.063 fF; with clkinv_8 in the CI run of commit f30f491, 23.8 ps against 46.77 ps at 142.8 ps and 10.8 fF).
   * - RV9-2
     - An arc of a sample cell that the release leaves out but the CI grid writes would ship missing with no pending row, because both sides of its ``[[rebuilt]]`` pair lack it and the judged library held the CI-grid arc.
     - high
     - The judged library is the release (RV9-1), and ``hulltab rebuild`` fails when a kit arc has no committed table and no ``left_out:CELL/ARC`` row.
     - ``characterize::rebuild`` tests: a committed a221oi_1 file without its C1 group is rebuilt without that arc, and the rebuild fails unless the row for C1-Y stands.
   * - RV9-3
     - With fa_1 and ebufn_2 in the sample, its side states grow from 22 to 45, which at today's cost per point is 45 to 65 minutes of CI for the sample alone, and a rebuild of the eight cells is 6,468 to 19,008 transients, almost none of them cache hits.
     - medium
     - The CI grid is sized again from the measured cost a point and side state before those cells join the sample, and the next change prunes side states and sets the step rule by measurement. The README's budget table gives the measured cost of each cell's sample run and rebuild and the projection for the eight cells.
     - The README's budget table with the run that measured it. fa_1 keeps all 18 of its side states on the dense grid of the release run, so at the CI grid it would cost about 22,800 transients, and it is rebuilt and judged but not in the sample. mux2i_2 joined the sample for the binate arcs split by sense (7,626 transients at the CI grid). ebufn_2 is not built yet.
   * - RV9-4
     - A swap patch in a writer that the merge also uses is applied a second time by the merge, which undoes it on the faulty cell and plants it on the others.
     - medium
     - No fault here, because the patch of ``capacitance_edges_swapped`` is in the assembly of a cell's pins from measured figures (``characterize::library``), and ``hulltab lib merge`` copies parsed groups through the plain writer, which no patch touches. The fa_1 carry swap is placed in the same function, on the tables of the CIN to COUT group.
     - ``capacitance_edges_swapped`` in ``signoff run``: the timed-path row must fail by value on the merged library (23.142 % against 7.842 % clean in the CI run of commit f30f491). ``fa_1_carry_swap`` in ``signoff run``: ``arcs`` on fa_1 must fail by value on the merged library.
   * - RV9-5
     - Taking the worst of every side state and both edges at each point does not give the tables of ebufn_2's three-state arcs, whose ``cell_rise`` and ``cell_fall`` come from different states, and a rising TE_B in the enable arc finds no crossing.
     - medium
     - The rebuild runs the characteriser's own point list, testbench and table assembly (``run_cell`` and ``point_values``) at the committed indices, so whatever rule a timing type takes in the method it takes in the rebuild. A disable group's transitions are the scalar 0, and the rebuild takes the group's grid from its delay tables and refuses any other transition.
     - ``characterize::rebuild`` test ``disable_transitions_must_be_the_scalar_zero``; ``[[rebuilt]]`` on the committed ebufn_2 file in CI.


Review of side-state pruning and the step rule
----------------------------------------------

The change that prunes side states on the kit grid and replaces the step rule of one eighth of the faster edge was given, with the specification and the plan, to a reviewer with no part in it. Its cases follow in our words. The reviewer ran no simulation. The case of RV10-1 is a constructed surface, not a measured one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RV10-1
     - At margin 0 a third state that is below the worst at every kit point can still be the worst between them, where the worst of two others bends. With three linear delays of o2bb2ai_4's kind at one load, the dropped state is the worst from 0.334 to 0.559 ns and the pruned table is 3.29 ps (0.51 of the bound) low at 0.4286 ns. Eight fresh points miss that band with a chance of 0.42, and a hit that adds 0.51 may still pass the gate.
     - high
     - After the reduction every dropped state is simulated at every written index. When a dropped state lies more than 0.05 of the bound above the kept worst there or at a fresh point, the arc is run again on the dense grid with every state and reduced again, and the report gives each arc's check. The pruning study was also run on a221oi_1 at the release grid, and it gave 0.000 there as well. o2bb2ai_4 has not been studied, because it is not built yet, so its pruning study is due when it joins the release.
     - ``characterize::prune`` tests: a dropped state 0.04 of the bound above the kept worst at a written index passes the check, 0.06 fails it, and so does one at a fresh point, and a missing point fails. A state that overtakes between kit points on a synthetic surface fails the held-out gate. The report of every run gives the check per arc (0.000 for every a221oi_1 arc in the release run of this change).
   * - RV10-2
     - In the case of RV10-1 a committed index near the bend holds the pruned value, and the rebuild, which runs every state, finds a value 2.6 % higher, past the 1 % or 0.5 ps of ``[[rebuilt]]``. ``make lib`` would write the pruned value again, so the failure could not be cleared and would name the rebuild rather than the prune.
     - medium
     - The check of RV10-1 runs at every written index, so a committed table is within 0.05 of the bound (0.25 % or 0.1 ps) of the worst over every state there, inside the hold of ``[[rebuilt]]``.
     - ``[[rebuilt]]`` in CI on every committed cell.
   * - RV10-3
     - Margin 0 decides which state to keep on differences below the testbench's own error (0.082 of the bound from a converged run), and a margin of 0.1 would save only 2,304 transients of a221oi_1's sample. With the step rule alone CI would take about 1,266 s.
     - medium
     - No change to the margin. The study shows 0.000 at margin 0 on both grids, where a margin of 0.1 keeps every state of B1, B2 and C1 because the 2 ps floor makes small figures equal. A wrong choice on a near tie is bounded by the check of RV10-1. Pruning saves 16,128 of 26,250 dense transients of the a221oi_1 sample, and its worth grows with the cells still to come. The budget is measured in CI.
     - The pruning study in ``doc/studies.md``; the README's budget table.
   * - RV10-4
     - Under the chosen rule the step cap is not active (slower/8 to slower/1 and window/10 give the same error), so a run at half the step is nearly the same simulation and cannot fail, and the three corners of the CI test miss the worst point of the study.
     - medium
     - The converged reference is the guard, and the half-step run stays because the plan asks for it. ``tests/step_halving.rs`` adds a221oi_1 at 0.2823 ns and 0.5 fF, a221oi_1's worst kit point under the slower-edge rules, and buf_1, whose slowest corner is the worst point of the chosen rule.
     - ``tests/step_halving.rs`` in CI.
   * - RV10-5
     - The plan records a 1.9 ps slew error on nand2_1 at 10 ps slew with a 20 ps print step. The new rule allows a print step of at least 16.7 ps there, and the study held only clkinv_8 and a221oi_1.
     - medium
     - The study was run again on every first-release cell that the method can plan today (clkinv_8, a221oi_1, buf_1, nand2_1 and o2bb2ai_4), and it chose the same rule. nand2_1 and buf_1 join the CI test. Once binate arcs were split by sense, the chosen rule and the old one were run on mux2i_2 and fa_1 against the converged reference, and the chosen rule stayed within 0.1 of the bound (0.080). ebufn_2 cannot be planned yet, and the study must be run again when it joins.
     - The step study in ``doc/studies.md``; ``tests/step_halving.rs``.
   * - RV10-6
     - The disable delay of ebufn_2 ends at 10 % of a driver current that falls by decades in a short time and that the truncation-error control does not watch, so a step set by the slower edge could misplace it.
     - low
     - The three-state testbench keeps the rule of one eighth of the faster edge (the ramp for a disable point) until ebufn_2's arcs are in the step study, which has not been run on them.
     - ``characterize::bench``; the step study of ebufn_2 is not run yet.


Review of the three-state outputs
---------------------------------

The section of ``doc/design_notes.md`` on three-state outputs was given, with the specification and the plan, to a reviewer with no part in it, who read no code. Its cases follow in our words, with the reviewer's figures (batch ngspice on the kit's netlist at tt, and OpenSTA on the kit's Liberty, in its own scratch decks).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R5-1
     - A largest step of one eighth of the ramp lets a disable point take long steps while the driver's current falls. In the reviewer's deck at 1.5 ns the 0 to Z delay was 101.0 ps at that step against 55.0 ps converged (simulated).
     - high
     - None needed in the testbench: at its tolerances (Gear, ``reltol=1e-5``, ``trtol=0.15``) ngspice's own error control sets the step. The flow gave 55.14 ps at 1.5 ns against 55.10 ps at a sixteenth of the step, and -127.52 against -127.51 ps for 1 to Z, within 0.012 of the bound at 0.65 and 1.5 ns. The reviewer's deck did not state its tolerances.
     - ``tests/three_state.rs`` test ``disable_delay_holds_at_a_sixteenth_of_the_step``, which failed on no state.
   * - R5-2
     - Two off ebufn_2 (A high) made a bus 18.8 % slow under the larger state. Three in one state miss 10 % under any figure (ratio 1.25). Reviewer, simulated: bus slews stay off.
     - high
     - Mean of states.
     - ``buf_ebuf_bus2h_nand``, ``buf_ebuf_bus2l_nand``.
   * - R5-3
     - The scalar 0 in a disable group's transitions is the smallest slew of Z, so OpenSTA's min analysis takes a Z slew of 0 on every path through Z, the A to Z path included: with the kit's ebufn_2 (which writes the same scalars) a buf_1 after Z read 58.4 ps in min against 71.4 and 72.5 ps in ngspice (simulated in OpenSTA and ngspice).
     - medium
     - Not fixed. A figure in these tables that is neither smallest nor largest would need the data arc's transition at the TE_B slew, which is not a measurement of the disable group. The design notes state the choice and its cost in max analysis, and this case gives its cost in min analysis. The timed paths are max analysis.
     - Named in the closing note of the work; no test yet.
   * - R5-4
     - The ``tool:`` rows waive ``signoff``'s only independent simulation of the data and enable arcs, and a stand-in that reran the characteriser's testbench would pass a fault in it (reasoned). Open ``tool:`` rows also keep ``signoff run --release`` from passing.
     - medium
     - The stand-in's ngspice deck (``decks/standin.sp``) is not the characteriser's testbench: it holds an enable point's output by ``.ic`` rather than a switch, measures by ``.meas`` in batch ngspice, and takes its external load from the point, not from the table. A release waits for these rows, as for every other.
     - ``make standin`` in CI; ``tests/standin.rs``. No planted fault in ``decks/tristate.sp`` yet.
   * - R5-5
     - Our disable delays are shorter than the kit's and not monotone in slew (0 to Z 56.3 ps against the kit's 83.5 ps at 0.12 ns, 55.0 against 157 ps at 1.5 ns, with a peak of 76.4 ps at 0.65 ns), so a comparison with the kit's tables differs by up to 100 ps (simulated).
     - low
     - The definition is stated in the design notes and the README. The kit's own definition is not published.
     - ``hulltab pull`` compares our definition with a second deck; the kit median of ``signoff`` is judged in CI.
   * - R5-6
     - The Z capacitance check passes the written rising figure with little margin at a fast edge (59.85 ps against 62.64 ps at 0.01 ns, a limit of 2.99 ps), and a swap of Z's two figures moves the falling check by only 0.55 ps (simulated).
     - low
     - None. The check runs at 0.0231 ns, where the written rising figure is 2.72 ps off on a limit of 3.21 ps, and the swap fails on the rising edge. The planted swap fault is caught by the timed paths.
     - ``make capacitance``; ``tests/capacitance_match.rs``.
