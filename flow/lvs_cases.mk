# Cases of gate cell_lvs for every release cell (tests/lvs_cases.py, tests/cases/lvs/cases.tsv): the
# unchanged CDL, two ports of its .subckt line exchanged, one device's w and l at 1 +- (1e-4 +- 1e-5),
# each through flow/check_lvs.sh alone against the cell's one extraction.
#   make -f flow/lvs_cases.mk [-jN] lvs-cases [CELLDIR=build/cells] [EXTDIR=build/extract]
#   -> build/lvs_cases/CELL/CASE/ (the copy, its LVS report), build/lvs_cases/CELL/results.tsv,
#      build/gates/results/lvscases.tsv
# One job per cell (its ten cases in a row, about 2 s); under CI's graph the jobs take the graph's
# slots (make's jobserver), alone -jN. Every cell's cases run again on every call.
# NOGATE: lvs-cases fails when tests/lvs_cases.py summary does (a case decided other than expected,
# a case not made or not decided, a cell not run); the limit is in flow/check_lvs.sh
LVSC_FLOW := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
LVSC_ROOT := $(patsubst %/flow,%,$(abspath $(LVSC_FLOW)))
CELLDIR   ?= build/cells
LVSC_OUT  := build/lvs_cases
# LVS reads the cell's one extraction (EXTDIR/NAME/NAME_lvs.spice, flow/extract.mk)
include $(LVSC_FLOW)/extract.mk
LVSC_CELLS := $(shell python3 -c 'import sys; sys.path.insert(0, "$(LVSC_ROOT)/timing"); import benchlib; print(" ".join(benchlib.release_cells()))')

.PHONY: lvs-cases $(LVSC_CELLS:%=lvscases-%)

lvs-cases: kit-lvs-cases $(LVSC_CELLS:%=lvscases-%)
	@[ -n "$(LVSC_CELLS)" ] || { echo "lvs-cases: no release cells"; exit 1; }
	@python3 $(LVSC_ROOT)/tests/lvs_cases.py summary $(CELLDIR) $(EXTDIR) $(LVSC_OUT)

# (phony targets get no pattern rule: one rule per cell)
define LVSC_RULE
lvscases-$(1): kit-lvs-cases $(EXTDIR)/$(1)/$(1)_lvs.spice
	@python3 $(LVSC_ROOT)/tests/lvs_cases.py cell $(1) $(CELLDIR) $(EXTDIR) $(LVSC_OUT)
endef
$(foreach c,$(LVSC_CELLS),$(eval $(call LVSC_RULE,$(c))))
