# mazebufgen: top-level flow. Everything is built under build/ (never committed).
#   make            build the generator and all release-1 cells (build/cells)
#   make test       unit and command-line tests (what CI runs)
#   make check      Magic/KLayout DRC and netgen LVS of every cell (flow/checks.mk)
NPROC  ?= $(shell nproc)
BIN    := build/mazebufgen
CELLDIR ?= build/cells

.PHONY: all bin cells test check extract report-physical clean
all: cells

build/Makefile: CMakeLists.txt
	@mkdir -p build
	cd build && cmake .. -DCMAKE_BUILD_TYPE=Release >/dev/null

bin: build/Makefile
	$(MAKE) -C build -j$(NPROC) --no-print-directory

SOURCES := $(shell find src cells tech -type f)
$(CELLDIR)/.stamp: $(SOURCES) | bin
	@rm -rf $(CELLDIR).new && mkdir -p $(CELLDIR).new
	$(BIN) gen --all --out $(CELLDIR).new
	@rm -rf $(CELLDIR) && mv $(CELLDIR).new $(CELLDIR) && touch $@

cells: bin $(CELLDIR)/.stamp

test: bin
	cd build && ctest --output-on-failure -j$(NPROC)

clean:
	rm -rf build

# DRC (Magic full, KLayout sky130A_mr) on each cell between taps and in a 2x2 array, and LVS
check: cells
	$(MAKE) --no-print-directory -f flow/checks.mk check CELLDIR=$(CELLDIR)

# parasitic extraction of every cell and of the kit's reference cells (flow/extract.mk)
extract: cells
	$(MAKE) --no-print-directory -f flow/extract.mk extract CELLDIR=$(CELLDIR)

# reports/physical.md (widths, areas beside the kit, DRC/LVS per cell) after `make check`
report-physical: check
	python3 flow/physical_report.py $(CELLDIR) build/check reports/physical.md
