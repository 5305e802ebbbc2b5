# SPICE benches on the extracted cells; scripts and data in timing/.
#   make -f flow/timing.mk -j2 simcheck     functional + swing check, every cell at tt and ss (CI; CELLS=... a list)
#   make -f flow/timing.mk simcheck-test    CI: simcheck's gates on damaged copies and at their limits (tests/simcheck_test.sh)
#   make -f flow/timing.mk -j8 datasheets   every corner: reports/datasheets/NAME.md, reports/speed.md, reports/speed.tsv,
#                                        lib/specify.tsv (strike figures from reports/set/qcrit_tt.csv:
#                                        make set-all set-plots); SIMDIR, SHEETS, SPEED, SPEED_TSV,
#                                        SPECIFY and QCRIT put them elsewhere
#   make -f flow/timing.mk -j3 datasheets CELLS="pst_inv_3 fold_inv_6" CELLDIR=D EXTDIR=D SIMDIR=D \
#        SHEETS=D SPEED=F SPEED_TSV=F SPECIFY=F QCRIT=F
#                                        the same for any drives of the listed topologies (default: the
#                                        release), each beside the kit cell of the nearest drive the kit
#                                        has (timing/kitref.tsv), extracted into EXTDIR/kit/; QCRIT: their
#                                        strike results (flow/strike.mk set-summary)
#   make -f flow/timing.mk sizing           finger width/count sweep -> reports/sizing.md (long; not in CI)
# Needs the cells (make) first; extraction comes from flow/extract.mk.
include $(dir $(lastword $(MAKEFILE_LIST)))kit.mk
PY       := python3
CELLS    := $(shell $(PY) -c 'import sys; sys.path.insert(0, "timing"); import benchlib; print(" ".join(benchlib.release_cells()))')
ifneq ($(origin CELLS),file)
# a list of the user's: every name a drive of a listed topology, none twice (one line, exit 2, nothing
# run); the kit cells of their nearest drives are extracted beside the list's (flow/extract.mk)
CELLS_BAD := $(shell $(PY) timing/cells.py check "flow/timing.mk CELLS" $(CELLS) 2>&1)
$(if $(CELLS_BAD),$(error $(CELLS_BAD)))
KIT_PAIRS   := $(shell $(PY) timing/cells.py kit $(CELLS))
KIT_NEAREST := $(sort $(foreach p,$(KIT_PAIRS),$(lastword $(subst :, ,$(p)))))
CELLS_ARG := --cells "$(CELLS)"
endif
include flow/extract.mk

SIMDIR   ?= build/sim
SHEETS   ?= reports/datasheets
SPEED    ?= reports/speed.md
SPEED_TSV ?= reports/speed.tsv
SPECIFY  ?= lib/specify.tsv
QCRIT    ?= reports/set/qcrit_tt.csv
# the corners whose bench column is 1 in the project's corner table
CORNERS  := $(shell awk -F'\t' '!/^\#/ && NF && $$1 != "corner" && $$6 == 1 {print $$1}' tech/sky130A/corners.tsv)
# the datasheets run every corner of the table (the clock buffers' balance is held at each)
CHAR_CORNERS := $(shell awk -F'\t' '!/^\#/ && NF && $$1 != "corner" {print $$1}' tech/sky130A/corners.tsv)
BENCHSRC := timing/benchlib.py tech/sky130A/corners.tsv timing/conditions.tsv timing/kitref.tsv
NET       = $(EXTDIR)/$(1)/$(1)_rc.spice
KITNETS  := $(foreach c,$(KITREF),$(EXTDIR)/kit/$(c)/$(c)_rc.spice)
# the kit netlist a cell's characterisation needs: a list's cell its own kit cell; the release every
# reference cell (as before)
CHARKIT   = $(if $(CELLS_ARG),$(foreach c,$(lastword $(subst :, ,$(filter $(1):%,$(KIT_PAIRS)))),$(EXTDIR)/kit/$(c)/$(c)_rc.spice),$(KITNETS))

.PHONY: simcheck simcheck-test datasheets sizing sim-clean

# --- 1. functional and swing check (one ngspice session per cell per corner) ---
# A failing cell writes FAIL into its .res; the summary fails the target (a missing .res fails too).
# NOGATE: the rules run the benches; the decisions are timing/simcheck.py's (its GATE markers).
CHECK_RES := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(SIMDIR)/check/$(c)_$(k).res))
simcheck: kit-simcheck $(CHECK_RES)
	@$(PY) timing/simcheck_summary.py $(CELLS_ARG) --res $(SIMDIR)/check --out $(SIMDIR)/simcheck.md

# CI: simcheck's gates on planted faults (damaged copies of classic_inv_2, tests/damage/simcheck_damage.py)
# and at their limits (copies of these very logs, tests/cases/simset/sim_cases.py): tests/simcheck_test.sh
simcheck-test: kit-simcheck-test simcheck
	@tests/simcheck_test.sh $(SIMDIR) $(CELLDIR) $(EXTDIR)

define CHECK_RULE
# GATE: simcheck_make_status: the rule fails when simcheck.py fails (its exit status is never dropped)
$(SIMDIR)/check/$(1)_$(2).res: $(call NET,$(1)) $(CELLDIR)/$(1).v $(CELLDIR)/$(1).sym timing/simcheck.py timing/tpl/check.spice timing/tpl/tie_check.spice $(BENCHSRC)
	@$(PY) timing/simcheck.py $(1) $(2) --cells $(CELLDIR) --ext $(EXTDIR) --out $(SIMDIR)/check
endef
$(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(eval $(call CHECK_RULE,$(c),$(k)))))

# --- 3/4. datasheets beside the kit with FO4, speed table, specify delays (one session of the
# timing engine, char/timing.py, per cell per corner) ---
CHAR_JSON := $(foreach c,$(CELLS),$(foreach k,$(CHAR_CORNERS),$(SIMDIR)/char/$(c)_$(k).json))
datasheets: kit-datasheets $(CHAR_JSON)
	@$(PY) timing/datasheets.py $(CELLS_ARG) --char $(SIMDIR)/char --sheets $(SHEETS) \
	    --speed $(SPEED) --speed-tsv $(SPEED_TSV) --specify $(SPECIFY) --set $(QCRIT)

define CHAR_RULE
$(SIMDIR)/char/$(1)_$(2).json: $(call NET,$(1)) $(call CHARKIT,$(1)) $(CELLDIR)/$(1).v $(CELLDIR)/$(1).sym timing/characterise.py char/timing.py $(BENCHSRC)
	@$(PY) timing/characterise.py $(1) $(2) --cells $(CELLDIR) --ext $(EXTDIR) --out $(SIMDIR)/char
endef
$(foreach c,$(CELLS),$(foreach k,$(CHAR_CORNERS),$(eval $(call CHAR_RULE,$(c),$(k)))))

# --- 2. sizing sweep (about 1.5 h on 8 cores for the whole grid; not in CI). Writes reports/sizing.md
# and build/sizing/results.{json,tsv}; SIZING_ARGS=--missing runs only grid points not yet simulated.
# The chosen sizes go into the param lines of topologies/*.topo, then make check and make lib.
SIZING_ARGS ?=
sizing: kit-sizing $(KITNETS)
	@$(PY) timing/sizing.py --jobs $(shell nproc) --out build/sizing --report reports/sizing.md $(SIZING_ARGS)

sim-clean:
	rm -rf $(SIMDIR)
