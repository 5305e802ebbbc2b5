# Strike bench: `mazebufgen set` on the Magic-extracted cells. Included by the top Makefile.
#   make set-test            CI test: coarse sweep of classic_inv_1 and pst_inv_1, replica-cut copy, and
#                            the strike bench's gates just past / just inside their limits (recorded
#                            in build/gates/results/set_test.tsv)
#   make -j8 set-all         every cell of flow/strike/cells.list at tt -> build/set/NAME_tt_*.csv, .txt
#   make -j8 set-corners     the cells of flow/strike/corners.list also at ss and ff, then
#                            reports/set/corners_xD.png and the corner tables (flow/strike/corners.py)
#   make set-plots           PNGs (Fig. 5, 8, 9, noise) from build/set -> reports/set (committed), the
#                            tables of reports/set.md on stdout and reports/set/qcrit_tt.csv (read by
#                            the datasheets) (flow/strike/summary.py)
# Any cell list (any drive of a listed topology; part of `make lib CELLS=...`), into a folder of its own:
#   make -f flow/strike.mk -j3 set-all set-summary SET_CELLS="pst_inv_3 fold_inv_6" SETDIR=DIR \
#        EXTDIR=DIR MAGDIR=DIR BIN=build/mazebufgen SETCORNER=tt [SET_ARGS="--taus 2:30:7 ..."]
#                            runs DIR/NAME_tt_*.csv (a missing netlist is extracted by `set` from
#                            MAGDIR/NAME.mag), then DIR/qcrit_tt.csv for exactly those cells, DIR/set_tt.md
#                            (the tables) and the plots DIR/fig5_NAME_tt.png ... (set-summary)
#   SET_ARGS: options of `mazebufgen set` after the cell's own (flow/strike/sweep.tsv), e.g. a coarse grid.
# NOGATE: its recipes fail only when the strike bench or a plot cannot run, or on a bad cell list; the gates are in tests/set_test.sh and src/cli/set.cpp
include $(dir $(lastword $(MAKEFILE_LIST)))kit.mk
PY        ?= python3
BIN       ?= build/mazebufgen
SETDIR    ?= build/set
SETCORNER ?= tt
EXTDIR    ?= build/extract
MAGDIR    ?= $(or $(CELLDIR),build/cells)
SET_ARGS  ?=
SET_CELLS := $(filter-out \#%,$(shell sed 's/\#.*//' flow/strike/cells.list))
ifneq ($(origin SET_CELLS),file)
# a list of the user's: every name a drive of a listed topology with an input (not the tie), none twice
# (one line, exit 2, nothing run)
SET_BAD := $(shell $(PY) timing/cells.py strike "flow/strike.mk SET_CELLS" $(SET_CELLS) 2>&1)
$(if $(SET_BAD),$(error $(SET_BAD)))
endif
# called through the top Makefile, its `extract` (every cell and the kit's) runs first; called with -f,
# the netlist of EXTDIR when there is one, else `set` extracts the cell from MAGDIR itself
SET_EXTRACT := $(if $(filter Makefile,$(notdir $(firstword $(MAKEFILE_LIST)))),extract)
SET_NET      = $(or $(wildcard $(EXTDIR)/$(1)/$(1)_rc.spice),$(if $(SET_EXTRACT),,$(MAGDIR)/$(1).mag))

.PHONY: set-test set-all set-plots set-corners set-summary
set-test: kit-set-test deps bin extract
	tests/set_test.sh build/mazebufgen

# one ngspice session per cell; cells run in parallel under make -j (ngspice is set to one thread), each
# session in a folder of its own, SETDIR/work/NAME_CORNER (deck, log, noise waveforms).
# The run's progress lines (stderr: "set NAME_tt: n/N runs, s") show as they come and stay in NAME_tt.err.
SET_CMD = $(strip $(BIN) set --cell $(1) --corner $(SETCORNER) $(shell awk '!/^\#/ && $$1 == "$(1)" && ($$2 == "*" || $$2 == "$(SETCORNER)") { $$1 = $$2 = ""; print }' flow/strike/sweep.tsv) $(SET_ARGS) --extract $(EXTDIR) --mag-dir $(MAGDIR) --out $(SETDIR))
# SET_ARGS as a file that changes only when they do: other options run the cells again
SET_ARGS_FILE := $(SETDIR)/set_args_$(SETCORNER).txt
$(SET_ARGS_FILE): FORCE
	@mkdir -p $(@D) && echo '$(SET_ARGS)' >$@.new && { cmp -s $@.new $@ && rm $@.new || mv $@.new $@; }
.PHONY: FORCE
define SET_RULE
$(SETDIR)/$(1)_$(SETCORNER)_info.csv: $(call SET_NET,$(1)) flow/strike/bench.tsv flow/strike/sweep.tsv $(BIN) $(SET_ARGS_FILE) | $(SET_EXTRACT)
	@mkdir -p $(SETDIR)
	@echo '$(call SET_CMD,$(1))'
	@{ $(call SET_CMD,$(1)) 2>&1 >$(SETDIR)/$(1)_$(SETCORNER).txt; echo $$$$? >$(SETDIR)/$(1)_$(SETCORNER).rc; } | tee $(SETDIR)/$(1)_$(SETCORNER).err >&2; \
	 rc=$$$$(cat $(SETDIR)/$(1)_$(SETCORNER).rc); rm -f $(SETDIR)/$(1)_$(SETCORNER).rc; \
	 [ "$$$$rc" = 0 ] || { echo "set $(1) $(SETCORNER): FAIL (exit $$$$rc; $(SETDIR)/$(1)_$(SETCORNER).err)" >&2; exit 1; }
endef
$(foreach c,$(SET_CELLS),$(eval $(call SET_RULE,$(c))))

set-all: kit-set-all $(foreach c,$(SET_CELLS),$(SETDIR)/$(c)_$(SETCORNER)_info.csv)

set-plots: deps
	rm -f reports/set/fig5_*.png reports/set/fig8_*.png reports/set/fig9_*.png reports/set/noise_*.png
	python3 flow/strike/plot.py $(SETDIR) reports/set $(SETCORNER)
	python3 flow/strike/summary.py $(SETDIR) $(SETCORNER) --csv reports/set/qcrit_$(SETCORNER).csv

# the csv (read by flow/timing.mk datasheets QCRIT=...), tables and plots of exactly SET_CELLS, in SETDIR
set-summary: kit-set-summary $(foreach c,$(SET_CELLS),$(SETDIR)/$(c)_$(SETCORNER)_info.csv)
	@$(PY) flow/strike/summary.py $(SETDIR) $(SETCORNER) --cells "$(SET_CELLS)" --set-args "$(SET_ARGS)" \
	    --csv $(SETDIR)/qcrit_$(SETCORNER).csv --md $(SETDIR)/set_$(SETCORNER).md
	@$(PY) flow/strike/plot.py $(SETDIR) $(SETDIR) $(SETCORNER) --cells "$(SET_CELLS)"

# the same cells at the other corners (ss, ff of tech/sky130A/corners.tsv); not in CI (about 25 min on 8 cores)
CORNER_CELLS := $(filter-out \#%,$(shell sed 's/\#.*//' flow/strike/corners.list))
set-corners: kit-set-corners deps
	$(MAKE) --no-print-directory set-all SETCORNER=ss SET_CELLS="$(CORNER_CELLS)"
	$(MAKE) --no-print-directory set-all SETCORNER=ff SET_CELLS="$(CORNER_CELLS)"
	python3 flow/strike/corners.py $(SETDIR) reports/set tt,ss,ff
