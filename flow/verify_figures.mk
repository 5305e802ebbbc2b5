# Second, independent bench for the reported figures (issue 23): verify/figures.py has its own deck
# writer and waveform reader (nothing of timing/, char/ or src/strike/) and compares its results with
# reports/speed.tsv, reports/datasheets/NAME.md and reports/set/qcrit_tt.csv (verify/figures_tol.tsv).
#   make -f flow/verify_figures.mk -j2 verify-figures        CI: every cell at tt, the ss cells of
#                                                           verify/figures_cells.tsv, Qcrit and propagated Qcrit
#                                                           of the x1 inverters
#   make -f flow/verify_figures.mk -j2 verify-figures-test   CI: damaged copies of the reports must fail, and
#                                                           every gate of compare at its limit (issue 24:
#                                                           tests/cases/figures/limits.tsv), just past must
#                                                           fail, just inside pass; recorded for
#                                                           tests/gates/complete.py (FIGURES_J cases at once)
#   make -f flow/verify_figures.mk -j8 verify-figures-full   every cell at tt and ss (the agreement table; not CI)
# One ngspice session (one thread) per cell and corner; outputs under build/verify/figures/ only.
include $(dir $(lastword $(MAKEFILE_LIST)))kit.mk
include flow/extract.mk
.DEFAULT_GOAL := verify-figures

VFDIR   ?= build/verify/figures
VFCELLS := $(shell awk -F'\t' '!/^\#/ && $$1 != "cell" && NF {print $$1}' verify/figures_cells.tsv)
VFSS    := $(shell awk -F'\t' '!/^\#/ && $$2 == "1" {print $$1}' verify/figures_cells.tsv)
VFQ     := $(shell awk -F'\t' '!/^\#/ && $$3 == "1" {print $$1}' verify/figures_cells.tsv)
VFSRC   := verify/figures.py tech/sky130A/corners.tsv timing/conditions.tsv timing/kitref.tsv
KITNET   = $(EXTDIR)/kit/$(1)/$(1)_rc.spice
# the kit cell of the same drive (timing/kitref.tsv: kind = the name's second-last word, {D} = its last)
KITOF    = $(subst {D},$(lastword $(subst _, ,$(1))),$(shell awk -F'\t' '$$1 == "$(word $(words $(subst _, ,$(1))),x $(subst _, ,$(1)))" {print $$2}' timing/kitref.tsv))

.PHONY: verify-figures verify-figures-test verify-figures-full
# the largest cells first, so that the last job of make -jN is a short one
VFORDER := $(foreach d,16 8 4 2 1,$(filter %_$(d),$(VFCELLS)))
VF_TT := $(foreach c,$(VFORDER),$(VFDIR)/$(c)_tt.tsv)
VF_SS := $(foreach c,$(VFSS),$(VFDIR)/$(c)_ss.tsv)
VF_Q  := $(foreach c,$(VFQ),$(VFDIR)/$(c)_qcrit.tsv)

verify-figures: kit-verify-figures $(VF_TT) $(VF_SS) $(VF_Q)
	@python3 verify/figures.py compare --meas $(VFDIR) -v

verify-figures-full: kit-verify-figures-full $(VF_TT) $(foreach c,$(VFORDER),$(VFDIR)/$(c)_ss.tsv) $(VF_Q)
	@python3 verify/figures.py compare --meas $(VFDIR) -v

FIGURES_J ?= 2
verify-figures-test: kit-verify-figures-test $(VF_TT) $(VF_SS) $(VF_Q)
	@FIGURES_J=$(FIGURES_J) tests/verify_figures_test.sh $(VFDIR)

define VF_RULE
$(VFDIR)/$(1)_$(2).tsv: $(EXTDIR)/$(1)/$(1)_rc.spice $(call KITNET,$(call KITOF,$(1))) $(VFSRC)
	@python3 verify/figures.py measure $(1) $(2) --ext $(EXTDIR) --out $(VFDIR)
endef
$(foreach c,$(VFCELLS),$(foreach k,tt ss,$(eval $(call VF_RULE,$(c),$(k)))))

define VFQ_RULE
$(VFDIR)/$(1)_qcrit.tsv: $(EXTDIR)/$(1)/$(1)_rc.spice verify/figures.py verify/figures_qcrit.tsv tech/sky130A/corners.tsv
	@python3 verify/figures.py qcrit $(1) --ext $(EXTDIR) --out $(VFDIR)
endef
$(foreach c,$(VFQ),$(eval $(call VFQ_RULE,$(c))))
