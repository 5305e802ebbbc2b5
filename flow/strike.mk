# Strike bench (issue 7): `mazebufgen set` on the Magic-extracted cells. Included by the top Makefile.
#   make set-test            CI test: coarse sweep of classic_inv_1 and pst_inv_1, replica-cut copy, and
#                            the strike bench's gates just past / just inside their limits (issue 24;
#                            recorded in build/gates/results/set_test.tsv)
#   make -j8 set-all         every cell of flow/strike/cells.list at tt -> build/set/NAME_tt_*.csv, .txt
#   make -j8 set-corners     the cells of flow/strike/corners.list also at ss and ff, then
#                            reports/set/corners_xD.png and the corner tables (flow/strike/corners.py)
#   make set-plots           PNGs (Fig. 5, 8, 9, noise) from build/set -> reports/set (committed), the
#                            tables of reports/set.md on stdout and reports/set/qcrit_tt.csv (read by
#                            the datasheets) (flow/strike/summary.py)
# NOGATE: its recipes fail only when the strike bench or a plot cannot run; the gates are in tests/set_test.sh and src/cli/set.cpp
include $(dir $(lastword $(MAKEFILE_LIST)))kit.mk
SETDIR    ?= build/set
SETCORNER ?= tt
SET_CELLS := $(filter-out \#%,$(shell sed 's/\#.*//' flow/strike/cells.list))

.PHONY: set-test set-all set-plots set-corners
set-test: kit-set-test deps bin extract
	tests/set_test.sh build/mazebufgen

# one ngspice session per cell; cells run in parallel under make -j (ngspice is set to one thread)
define SET_RULE
$(SETDIR)/$(1)_$(SETCORNER)_info.csv: build/extract/$(1)/$(1)_rc.spice flow/strike/bench.tsv flow/strike/sweep.tsv build/mazebufgen | extract
	@mkdir -p $(SETDIR)
	build/mazebufgen set --cell $(1) --corner $(SETCORNER) $(shell awk '!/^#/ && $$1 == "$(1)" && ($$2 == "*" || $$2 == "$(SETCORNER)") { $$1 = $$2 = ""; print }' flow/strike/sweep.tsv) --out $(SETDIR) >$(SETDIR)/$(1)_$(SETCORNER).txt 2>$(SETDIR)/$(1)_$(SETCORNER).err || { tail -3 $(SETDIR)/$(1)_$(SETCORNER).err; exit 1; }
endef
$(foreach c,$(SET_CELLS),$(eval $(call SET_RULE,$(c))))

set-all: kit-set-all $(foreach c,$(SET_CELLS),$(SETDIR)/$(c)_$(SETCORNER)_info.csv)

set-plots: deps
	rm -f reports/set/fig5_*.png reports/set/fig8_*.png reports/set/fig9_*.png reports/set/noise_*.png
	python3 flow/strike/plot.py $(SETDIR) reports/set $(SETCORNER)
	python3 flow/strike/summary.py $(SETDIR) $(SETCORNER) --csv reports/set/qcrit_$(SETCORNER).csv

# the same cells at the other corners (ss, ff of tech/sky130A/corners.tsv); not in CI (about 25 min on 8 cores)
CORNER_CELLS := $(filter-out \#%,$(shell sed 's/\#.*//' flow/strike/corners.list))
set-corners: kit-set-corners deps
	$(MAKE) --no-print-directory set-all SETCORNER=ss SET_CELLS="$(CORNER_CELLS)"
	$(MAKE) --no-print-directory set-all SETCORNER=ff SET_CELLS="$(CORNER_CELLS)"
	python3 flow/strike/corners.py $(SETDIR) reports/set tt,ss,ff
