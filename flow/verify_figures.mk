# Second, independent bench for the reported figures: verify/figures.py has its own deck
# writer and waveform reader (nothing of timing/, char/ or src/strike/) and compares its results with
# reports/speed.tsv, reports/datasheets/NAME.md and reports/set/qcrit_tt.csv (verify/figures_tol.tsv).
#   make -f flow/verify_figures.mk -j2 verify-figures        CI: every cell at tt, the ss and ff cells of
#                                                           verify/figures_cells.tsv, Qcrit and propagated Qcrit
#                                                           of the x1 inverters
#   make -f flow/verify_figures.mk -j2 verify-figures-test   CI: damaged copies of the reports must fail, and
#                                                           every gate of compare at its limit
#                                                           (tests/cases/figures/limits.tsv), just past must
#                                                           fail, just inside pass; recorded for
#                                                           tests/gates/complete.py (FIGURES_J cases at once);
#                                                           the Qcrit bench's time-point limit at its edge
#                                                           (tests/figures_limit_test.sh)
#   make -f flow/verify_figures.mk -j8 verify-figures-full   every cell at tt, ss and ff (the agreement table; not CI)
#   make -f flow/verify_figures.mk -j2 verify-figures-list CELLS="pst_inv_3 pst_buf_6" | CELL_LIST=FILE \
#        [OUT=build/user] [VFDIR=OUT/verify/figures]
#                                                           a user's list after `make lib CELLS=...` (flow/cells.mk)
#                                                           into OUT: every cell at tt, ss and ff, Qcrit and propagated
#                                                           Qcrit of every cell but a tie, on OUT's netlists
#                                                           (OUT/ext, kit cells in OUT/ext/kit) against
#                                                           OUT/speed.tsv, OUT/datasheets and OUT/set/qcrit_tt.csv
#                                                           (CI: tests/anycell_test.sh, pst_inv_3)
# Each cell beside the kit cell of the nearest drive the kit has, the larger on a tie (figures.py kits; the
# same drive for every release cell). One ngspice session (one thread) per cell and corner.
include $(dir $(lastword $(MAKEFILE_LIST)))kit.mk
.DEFAULT_GOAL := verify-figures

VFSRC   := verify/figures.py tech/sky130A/corners.tsv timing/conditions.tsv timing/kitref.tsv tech/sky130A/kit_sites.tsv
VFQSRC  := verify/figures.py verify/figures_qcrit.tsv tech/sky130A/corners.tsv
# the second-last word of a name (classic_inv_4 -> inv)
KINDOF   = $(word $(words $(subst _, ,$(1))),x $(subst _, ,$(1)))
VF_LIST := $(if $(filter-out undefinedundefined,$(origin CELLS)$(origin CELL_LIST)),1)
# figures.py kits: "CELL:KIT ..." and rc=0, or one line naming what is wrong with the list
VF_CHECK = $(if $(filter rc=0,$(lastword $(VF_RES))),,$(error $(filter-out rc=%,$(VF_RES))))

.PHONY: verify-figures verify-figures-test verify-figures-full verify-figures-list

ifeq ($(VF_LIST),)
# ---------- the release: verify/figures_cells.tsv, the netlists of flow/extract.mk, reports/ ----------
include flow/extract.mk
VFDIR   ?= build/verify/figures
VFCELLS := $(shell awk -F'\t' '!/^\#/ && $$1 != "cell" && NF {print $$1}' verify/figures_cells.tsv)
VFSS    := $(shell awk -F'\t' '!/^\#/ && $$2 == "1" {print $$1}' verify/figures_cells.tsv)
VFQ     := $(shell awk -F'\t' '!/^\#/ && $$3 == "1" {print $$1}' verify/figures_cells.tsv)
VFFF    := $(shell awk -F'\t' '!/^\#/ && $$4 == "1" {print $$1}' verify/figures_cells.tsv)
VF_RES  := $(shell python3 verify/figures.py kits $(VFCELLS) 2>&1; echo rc=$$?)
$(call VF_CHECK)
# the largest drives first, so that the last job of make -jN is a short one (every cell of the list,
# whatever its drive: the drive is the last word of the name)
VFORDER := $(shell printf '%s\n' $(VFCELLS) | awk -F_ '{print $$NF, $$0}' | sort -s -k1,1nr | cut -d' ' -f2)
$(if $(filter-out $(VFORDER),$(VFCELLS))$(filter-out $(words $(VFCELLS)),$(words $(VFORDER))),$(error verify-figures: the run order lost or added cells: $(VFCELLS) against $(VFORDER)))
VF_TT   := $(foreach c,$(VFORDER),$(VFDIR)/$(c)_tt.tsv)
VF_SS   := $(foreach c,$(VFSS),$(VFDIR)/$(c)_ss.tsv)
VF_FF   := $(foreach c,$(VFFF),$(VFDIR)/$(c)_ff.tsv)
VF_Q    := $(foreach c,$(VFQ),$(VFDIR)/$(c)_qcrit.tsv)

verify-figures: kit-verify-figures $(VF_TT) $(VF_SS) $(VF_FF) $(VF_Q)
	@python3 verify/figures.py compare --meas $(VFDIR) -v

verify-figures-full: kit-verify-figures-full $(VF_TT) $(foreach c,$(VFORDER),$(VFDIR)/$(c)_ss.tsv $(VFDIR)/$(c)_ff.tsv) $(VF_Q)
	@python3 verify/figures.py compare --meas $(VFDIR) -v

FIGURES_J ?= 2
verify-figures-test: kit-verify-figures-test $(VF_TT) $(VF_SS) $(VF_FF) $(VF_Q)
	@r=0; tests/figures_limit_test.sh $(EXTDIR) || r=1; FIGURES_J=$(FIGURES_J) tests/verify_figures_test.sh $(VFDIR) || r=1; exit $$r

verify-figures-list:
	@echo "verify-figures-list: give CELLS=\"A B\" or CELL_LIST=FILE (and the OUT of make lib)"; exit 2

# Qcrit in one session per cell
define VFQ_RULE
$(VFDIR)/$(1)_qcrit.tsv: $(EXTDIR)/$(1)/$(1)_rc.spice $(VFQSRC)
	@python3 verify/figures.py qcrit $(1) --ext $(EXTDIR) --out $(VFDIR)
endef
$(foreach c,$(VFQ),$(eval $(call VFQ_RULE,$(c))))

else
# ---------- a user's list: the names checked first (one line, exit 2); OUT's views, nothing extracted ----------
OUT     ?= build/user
EXTDIR  ?= $(OUT)/ext
VFDIR   ?= $(OUT)/verify/figures
VF_QUOTE = '$(subst ','"'"',$(1))'
VF_RES  := $(shell python3 verify/figures.py kits $(if $(filter undefined,$(origin CELLS)),,$(call VF_QUOTE,$(CELLS))) \
             $(if $(filter undefined,$(origin CELL_LIST)),,--list $(call VF_QUOTE,$(CELL_LIST))) 2>&1; echo rc=$$?)
$(call VF_CHECK)
VFCELLS := $(foreach p,$(filter-out rc=%,$(VF_RES)),$(firstword $(subst :, ,$(p))))
# tt, ss and ff: a list's datasheets report every corner (flow/timing.mk)
VFSS    := $(VFCELLS)
VFFF    := $(VFCELLS)
# Qcrit: every cell but a tie (make lib's strike bench runs every one-input cell)
VFQ     := $(foreach c,$(VFCELLS),$(if $(filter tie,$(call KINDOF,$(c))),,$(c)))
VF_TT   := $(foreach c,$(VFCELLS),$(VFDIR)/$(c)_tt.tsv)
VF_SS   := $(foreach c,$(VFSS),$(VFDIR)/$(c)_ss.tsv)
VF_FF   := $(foreach c,$(VFFF),$(VFDIR)/$(c)_ff.tsv)
VF_Q    := $(foreach c,$(VFQ),$(VFDIR)/$(c)_qcrit.tsv)

# the Qcrit sessions (the longest) first; the list's cells table (figures.py table), then the comparison
verify-figures-list: kit-verify-figures-list $(VF_Q) $(VF_TT) $(VF_SS) $(VF_FF)
	@python3 verify/figures.py table --out $(VFDIR)/cells.tsv $(VFCELLS)
	@python3 verify/figures.py compare --meas $(VFDIR) --reports $(OUT) --cells $(VFDIR)/cells.tsv -v

verify-figures verify-figures-test verify-figures-full:
	@echo "$@: checks the release (no CELLS or CELL_LIST); a list: verify-figures-list"; exit 2

# the netlists are make lib's (OUT/ext: deterministic extraction; OUT/ext/kit: the kit cells)
# NOGATE: a missing netlist is missing input, no limit
$(EXTDIR)/%_rc.spice:
	@echo "verify-figures-list: no netlist $@ (run make lib CELLS=... OUT=$(OUT) first)"; exit 1

# Qcrit in two sessions per cell, one per state (figures.py qcrit --state; the same runs, and on pst_inv_3
# the same results, as one session), so that -j2 runs them side by side; then one file, as the release's
define VFQS_RULE
$(VFDIR)/$(1)_qcrit_$(2).tsv: $(EXTDIR)/$(1)/$(1)_rc.spice $(VFQSRC)
	@python3 verify/figures.py qcrit $(1) --state $(2) --ext $(EXTDIR) --out $(VFDIR)
endef
$(foreach c,$(VFQ),$(foreach s,high low,$(eval $(call VFQS_RULE,$(c),$(s)))))
$(VFDIR)/%_qcrit.tsv: $(VFDIR)/%_qcrit_high.tsv $(VFDIR)/%_qcrit_low.tsv
	@awk 'FNR > 1 || NR == 1' $^ >$@.tmp && mv $@.tmp $@
endif

# CELL:KIT, the kit cell of the nearest drive
VF_PAIRS := $(filter-out rc=%,$(VF_RES))
KITOF     = $(lastword $(subst :, ,$(filter $(1):%,$(VF_PAIRS))))

define VF_RULE
$(VFDIR)/$(1)_$(2).tsv: $(EXTDIR)/$(1)/$(1)_rc.spice $(EXTDIR)/kit/$(call KITOF,$(1))/$(call KITOF,$(1))_rc.spice $(VFSRC)
	@python3 verify/figures.py measure $(1) $(2) --ext $(EXTDIR) --out $(VFDIR)
endef
$(foreach c,$(VFCELLS),$(foreach k,tt ss ff,$(eval $(call VF_RULE,$(c),$(k)))))
