CORNER ?= tt
CELLS ?= sky130_fd_sc_hd__clkinv_8,sky130_fd_sc_hd__a221oi_1
RELEASE_GRID ?= --dense 50 --fresh 64
CI_GRID ?= --dense 20 --fresh 8
JOBS ?= $(shell nproc)
HULLTAB = build/target/release/hulltab
CHARACTERIZE = $(HULLTAB) characterize --corner $(CORNER) --jobs $(JOBS)

.PHONY: all binary netlists lib ci-lib unit-tests gate report signoff test check-traceback fault-cell clean

all: lib

binary:
	cargo build --release --locked

netlists: binary
	$(HULLTAB) netlist --corner $(CORNER) --cells $(CELLS)

# RELEASE LIBRARY
lib: netlists
	$(CHARACTERIZE) --cells $(CELLS) $(RELEASE_GRID)
	$(HULLTAB) pending --corner $(CORNER) --pending signoff/pending
	$(HULLTAB) report --corner $(CORNER) --run release-$(CORNER) -o reports/release-$(CORNER).md

# CI LIBRARY AND CHECKS
ci-lib: netlists
	$(CHARACTERIZE) --cells $(CELLS) $(CI_GRID)

unit-tests:
	cargo test --release --locked

gate:
	$(HULLTAB) pending --corner $(CORNER) --pending signoff/pending

report:
	$(HULLTAB) report --corner $(CORNER) --run ci-$(CORNER) -o build/report/ci-$(CORNER).md

signoff:
	signoff run signoff/hulltab.toml

test: unit-tests ci-lib gate report signoff

# PLANTED FAULTS
# Re-characterises one cell from the cache; a traceback fault stops it with a value mismatch.
check-traceback: netlists
	$(HULLTAB) characterize --corner $(CORNER) --jobs 1 --cells sky130_fd_sc_hd__clkinv_8 $(CI_GRID)

# Re-characterises one cell and merges it with the cells already built.
fault-cell: binary
	$(CHARACTERIZE) --cells $(FAULT_CELL) $(CI_GRID)

clean:
	rm -rf build
