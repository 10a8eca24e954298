CORNER ?= tt
CELLS ?= $(addprefix sky130_fd_sc_hd__,clkinv_8 a221oi_1 buf_1 nand2_1 o2bb2ai_4 mux2i_2 fa_1 ebufn_2)
# Run by the whole method in CI: an inverter, a cell with many side states, a buffer for the
# positive-unate arcs, mux2i_2 for a binate arc split into a group of each sense, and ebufn_2
# for the three-state enable and disable arcs.
SAMPLE ?= $(addprefix sky130_fd_sc_hd__,clkinv_8 a221oi_1 buf_1 mux2i_2 ebufn_2)
THREE_STATE = sky130_fd_sc_hd__ebufn_2
RELEASE_GRID ?= --dense 50 --fresh 64
CI_GRID_DENSE = --dense 20
CI_GRID ?= $(CI_GRID_DENSE) --fresh 8
# hulltab takes at most 64 workers. signoff sets OMP_NUM_THREADS=1 for the commands that it
# runs, and nproc obeys it, so it is unset here to count the cores that the run may use.
JOBS ?= $(shell n=$$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc); echo $$(( n < 64 ? n : 64 )))
HULLTAB = build/target/release/hulltab
METHOD = build/cells/$(CORNER)
SAMPLE_LIB = build/lib/$(CORNER)/sample_$(CORNER).lib
REBUILT = build/rebuilt/$(CORNER)
CI_LIB = build/rebuilt/hulltab_$(CORNER).lib
COMMITTED = $(basename $(notdir $(wildcard lib/$(CORNER)/*.lib)))
comma := ,
empty :=
space := $(empty) $(empty)
commas = $(subst $(space),$(comma),$(strip $(1)))
CHARACTERIZE = $(HULLTAB) characterize --corner $(CORNER) --jobs $(JOBS)
KIT_TT = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
ROUNDTRIP = build/roundtrip/sky130_fd_sc_hd__tt_025C_1v80.lib
MAP_DESIGN = DESIGN=tests/cases/map/small.v TOP=small
BENCH_RUNS ?= 9

.PHONY: all binary netlists lib ci-lib rebuild unit-tests unit-tests-first unit-tests-rest roundtrip map gate capacitance standin pull paths report signoff test bench-liberty study-steps study-prune study-long-gate check-traceback fault-cell clean

all: lib

binary:
	cargo build --release --locked

netlists: binary
	$(HULLTAB) netlist --corner $(CORNER) --cells $(call commas,$(CELLS))

# RELEASE LIBRARY
# The release grid on every cell, committed per cell and merged, then the sample's CI-grid
# files, then every test on what was just committed.
lib: netlists
	rm -rf $(METHOD) build/report/$(CORNER)
	$(CHARACTERIZE) --cells $(call commas,$(CELLS)) $(RELEASE_GRID)
	$(HULLTAB) pending --corner $(CORNER) --pending signoff/pending
	$(HULLTAB) report --corner $(CORNER) --run release-$(CORNER) -o reports/release-$(CORNER).md
	mkdir -p lib/$(CORNER) lib/ci/$(CORNER)
	rm -f lib/$(CORNER)/*.lib lib/ci/$(CORNER)/*.lib
	cp $(METHOD)/*.lib lib/$(CORNER)/
	$(HULLTAB) lib merge lib/$(CORNER)/*.lib -o lib/hulltab_$(CORNER).lib
	$(MAKE) ci-lib
	cp $(METHOD)/*.lib lib/ci/$(CORNER)/
	$(MAKE) test

# CI LIBRARY AND CHECKS
# The whole method on the sample, at the CI grid, read by OpenSTA.
ci-lib: netlists
	rm -rf $(METHOD) build/report/$(CORNER)
	$(CHARACTERIZE) --cells $(call commas,$(SAMPLE)) $(CI_GRID)
	$(HULLTAB) lib merge $(METHOD)/*.lib -o $(SAMPLE_LIB)
	LIBERTY=$(SAMPLE_LIB) sta -no_init -no_splash -exit sta/read_liberty.tcl

# Every committed cell simulated again at its committed indices, with no reduction, and
# merged into the library that signoff judges.
rebuild: netlists
	rm -rf $(REBUILT)
	$(HULLTAB) rebuild --corner $(CORNER) --jobs $(JOBS) --from lib/$(CORNER) --out $(REBUILT)
	$(HULLTAB) lib merge $(REBUILT)/*.lib -o $(CI_LIB)

# The test binaries run in two groups side by side, because most of them run ngspice on
# fewer workers than there are cores. The second group takes every file of tests/ that the
# first does not name, the unit tests and the documentation tests. The groups are balanced by
# the binaries' times in the CI run of commit ad48bf7 (standin 382 s, capacitance_match 162 s,
# step_halving 141 s, pull 110 s, testbench_state 109 s, timed_paths 54 s).
TESTS_FIRST = standin capacitance_match timed_paths
TESTS_REST = $(filter-out $(TESTS_FIRST),$(basename $(notdir $(wildcard tests/*.rs))))

unit-tests:
	cargo test --release --locked --no-run
	$(MAKE) -j2 unit-tests-first unit-tests-rest

unit-tests-first:
	cargo test --release --locked $(addprefix --test ,$(TESTS_FIRST))

unit-tests-rest:
	cargo test --release --locked --lib --bins $(addprefix --test ,$(TESTS_REST))
	cargo test --release --locked --doc

# The kit's tt library as hulltab writes it, read by OpenSTA and mapped onto by ABC.
roundtrip: binary
	$(HULLTAB) lib roundtrip $(KIT_TT) -o $(ROUNDTRIP)
	LIBERTY=$(ROUNDTRIP) sta -no_init -no_splash -exit sta/read_liberty.tcl
	LIBERTY=$(ROUNDTRIP) $(MAP_DESIGN) yosys -q -c sta/map.tcl

# The small design mapped by ABC onto the judged library alone, and proven equivalent to its source.
map: binary
	LIBERTY=$(CI_LIB) $(MAP_DESIGN) yosys -q -c sta/map.tcl

gate:
	$(HULLTAB) pending --corner $(CORNER) --pending signoff/pending

# Each written rise_capacitance and fall_capacitance against the real pin, at another driver slew.
capacitance:
	$(HULLTAB) capacitance --corner $(CORNER) --jobs $(JOBS) --cells $(call commas,$(COMMITTED)) --lib $(CI_LIB)

# OpenSTA against a second ngspice deck on every data and enable arc of a three-state output, at
# the external load of a grid point and of a point between, for the tool rows of the pending list.
standin: netlists
	$(HULLTAB) standin --corner $(CORNER) --jobs $(JOBS) --lib $(CI_LIB) --cells $(THREE_STATE)

# The disable delays of the judged library against a second deck that pulls the released output.
pull: netlists
	$(HULLTAB) pull --corner $(CORNER) --jobs $(JOBS) --lib $(CI_LIB) --cells $(THREE_STATE)

# Run by signoff as the bench of the timed-path row; prints worst_error_pct.
paths:
	$(HULLTAB) paths --corner $(CORNER) --jobs $(JOBS) --lib $(CI_LIB) --paths tests/cases/paths/paths.toml

report:
	$(HULLTAB) report --corner $(CORNER) --run ci-$(CORNER) -o build/report/ci-$(CORNER).md

signoff:
	signoff run signoff/hulltab.toml

test: unit-tests roundtrip ci-lib gate rebuild capacitance standin pull map report signoff

# PLANTED FAULTS
# Re-characterises one cell from the cache; a traceback fault stops it with a value mismatch.
check-traceback: netlists
	$(HULLTAB) characterize --corner $(CORNER) --jobs 1 --cells sky130_fd_sc_hd__clkinv_8 $(CI_GRID)

# Rebuilds one cell at its committed indices into the judged library.
fault-cell: binary
	$(HULLTAB) rebuild --corner $(CORNER) --jobs $(JOBS) --from lib/$(CORNER) --out $(REBUILT) --cells $(FAULT_CELL)
	$(HULLTAB) lib merge $(REBUILT)/*.lib -o $(CI_LIB)

# BENCHMARK
# Whole processes on the kit's tt library: hulltab parse (lib subset to one cell), parse and
# write (lib set of the comment), round trip, and OpenSTA read_liberty. Not part of make test.
bench-liberty: binary
	mkdir -p build/bench
	echo 'read_liberty $(KIT_TT)' > build/bench/read_kit.tcl
	hyperfine --warmup 1 --runs $(BENCH_RUNS) --export-json build/bench/liberty.json \
	    -n 'hulltab parse' '$(HULLTAB) lib subset $(KIT_TT) --cells sky130_fd_sc_hd__inv_1 -o build/bench/inv_1.lib' \
	    -n 'hulltab parse and write' '$(HULLTAB) lib set $(KIT_TT) . comment bench -o build/bench/written.lib' \
	    -n 'hulltab round trip' '$(HULLTAB) lib roundtrip $(KIT_TT)' \
	    -n 'OpenSTA read_liberty' 'sta -no_init -no_splash -exit build/bench/read_kit.tcl'
	python3 -c 'import json; r = json.load(open("build/bench/liberty.json"))["results"]; \
	    [print("%s: median %.3f s over %d runs, %.2f of OpenSTA" % (x["command"], x["median"], len(x["times"]), x["median"] / r[-1]["median"])) for x in r]'

# STUDIES
# The step rule against a converged run on the kit grid of every built cell (ebufn_2 needs
# three-state arcs first), and side-state pruning at each margin at the CI grid. Not part of
# make test.
STEP_STUDY_CELLS = $(addprefix sky130_fd_sc_hd__,clkinv_8 a221oi_1 buf_1 nand2_1 o2bb2ai_4 mux2i_2 fa_1)
PRUNE_STUDY_CELLS ?= sky130_fd_sc_hd__a221oi_1

study-steps: netlists
	mkdir -p build/study
	$(HULLTAB) study steps --corner $(CORNER) --jobs $(JOBS) --cells $(call commas,$(STEP_STUDY_CELLS)) -o build/study/steps-$(CORNER).md

study-prune: netlists
	mkdir -p build/study
	$(HULLTAB) study prune --corner $(CORNER) --jobs $(JOBS) --cells $(call commas,$(PRUNE_STUDY_CELLS)) $(CI_GRID_DENSE) -o build/study/prune-$(CORNER).md

# Each transistor of mux2i_2 at twice its length in turn, against the kit's netlist, which
# picks the transistor of the planted long-gate fault.
study-long-gate: netlists
	mkdir -p build/study
	$(HULLTAB) study long-gate --corner $(CORNER) --jobs $(JOBS) --cell sky130_fd_sc_hd__mux2i_2 -o build/study/long-gate-$(CORNER).md

clean:
	rm -rf build
