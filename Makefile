# mazebufgen: top-level flow. Everything is built under build/ (never committed).
#   make            build the generator and all release-1 cells (build/cells)
#   make test       unit and command-line tests (what CI runs)
#   make check      Magic/KLayout DRC and netgen LVS of every cell (flow/checks.mk)
include flow/env.mk
NPROC  ?= $(shell nproc)
BIN    := build/mazebufgen
CELLDIR ?= build/cells
# the fragments' cells are independent: run them on every core unless the caller gave -j
PAR     = $(if $(filter -j%,$(MAKEFLAGS)),,-j$(NPROC))

.PHONY: all deps bin cells models test check extract report-physical lib corners block clean unmet release anydrive gates
all: deps cells models

# what the image lacks: missing Debian packages (apt-get), requirements.txt into the project's own
# venv build/venv (first on PATH: flow/env.mk); the image's tools, the kit and the flow are checked
deps:
	@flow/deps/deps.sh

build/Makefile: CMakeLists.txt
	@mkdir -p build
	cd build && cmake .. -DCMAKE_BUILD_TYPE=Release >/dev/null

bin: build/Makefile
	$(MAKE) -C build $(PAR) --no-print-directory

# gen reads the committed datasheets and two bench tables for NAME.md
SOURCES := $(shell find src topologies tech reports/datasheets -type f) timing/kitref.tsv flow/strike/paper_table2.tsv
$(CELLDIR)/.stamp: $(SOURCES) | bin
	@rm -rf $(CELLDIR).new && mkdir -p $(CELLDIR).new
	$(BIN) gen --all --out $(CELLDIR).new
	@rm -rf $(CELLDIR) && mv $(CELLDIR).new $(CELLDIR) && touch $@

cells: bin $(CELLDIR)/.stamp

# the model library every SPICE bench loads: the kit's combined library with the benches' devices only
# (tech/sky130A/sim_devices.list), which loads in well under a second instead of about 5 s
models: build/models/sky130.lib.spice
build/models/sky130.lib.spice: flow/models/subset.py tech/sky130A/sim_devices.list
	@flow/needkit.sh models && python3 flow/models/subset.py build/models

test: bin
	cd build && ctest --output-on-failure -j$(NPROC)

clean:
	rm -rf build

# DRC (Magic full, KLayout sky130A_mr) on each cell between taps and in a 2x2 array, and LVS
check: cells
	$(MAKE) $(PAR) --no-print-directory -f flow/checks.mk check CELLDIR=$(CELLDIR)

# drives outside the release (topologies/anydrive.list), generated and checked like the release cells
ANYDIR := build/cells-any
anydrive: bin
	@$(MAKE) --no-print-directory -f flow/checks.mk anydrive-cells ANYLIST=topologies/anydrive.list ANYDIR=$(ANYDIR) BIN=$(BIN)
	$(MAKE) $(PAR) --no-print-directory -f flow/checks.mk check CELLDIR=$(ANYDIR) CHECKDIR=build/check-any EXTDIR=build/extract-any

# parasitic extraction of every cell and of the kit's reference cells (flow/extract.mk)
extract: cells
	$(MAKE) $(PAR) --no-print-directory -f flow/extract.mk extract CELLDIR=$(CELLDIR)

# reports/physical.md (widths, areas beside the kit, DRC/LVS per cell) after `make check`
report-physical: check
	python3 flow/physical_report.py $(CELLDIR) build/check reports/physical.md

# the merged library: lib/mazebufgen.lef and lib/mazebufgen__tt_025C_1v80.lib (committed), GDS and
# Verilog in build/lib (flow/lib.mk); corners writes lib/ ss_100C_1v60 and ff_n40C_1v95 Liberty (outside CI)
# make lib CELLS="pst_inv_3 pst_buf_6" | CELL_LIST=FILE [OUT=build/user]: the user's cells through every
# view into OUT (flow/cells.mk); without them, the release as before
ifneq ($(filter-out undefined,$(origin CELLS) $(origin CELL_LIST)),)
USER_PREREQ := deps bin models
include flow/cells.mk
lib: user-lib
else
lib: cells
	$(MAKE) $(PAR) --no-print-directory -f flow/lib.mk lib CELLDIR=$(CELLDIR)
endif
corners: cells
	$(MAKE) $(PAR) --no-print-directory -f flow/lib.mk corners CELLDIR=$(CELLDIR)

# a real block placed and routed with every cell, DRC/LVS/STA of the merged GDS (flow/block.mk)
block: lib
	$(MAKE) $(PAR) --no-print-directory -f flow/block.mk block CELLDIR=$(CELLDIR)

# the one list of unmet figures (reports/unmet.tsv): the figures measured from files (targets against
# reports/speed.tsv and the generated cells) must agree with it; `make release VERSION=x.y` tags
# only when the list is empty (flow/release/release.sh) and the full abutment matrix (every ordered
# pair in every position; CI runs the unit matrix) passes on the cells: the list first (it takes a
# second), then the matrix, then the tag
unmet: cells
	python3 flow/unmet/unmet.py check --cells $(CELLDIR)
release:
	@flow/release/release.sh "$(VERSION)" check
	@$(MAKE) --no-print-directory cells
	@$(MAKE) --no-print-directory -f flow/abut.mk abut-full
	@flow/release/release.sh "$(VERSION)"

# every pass/fail gate of CI is in tests/gates/gates.tsv with its cases just past and inside its
# limit, and each case ran as expected in this run (CI's last stage: after every runner)
gates:
	python3 tests/gates/complete_test.py
	python3 tests/gates/complete.py

# strike bench: set-test (CI), set-all, set-plots
include flow/strike.mk

# how CI's stages grow with the cell list (a benchmark, not in CI): flow/ci/cost.mk
include flow/ci/cost.mk
ci-cost: deps bin models
