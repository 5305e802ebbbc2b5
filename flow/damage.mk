# Originality, LEF-vs-layout and damage checks. Usable on its own:
#   make -f flow/damage.mk -j$(nproc) lefcheck   LEF of every cell vs its layout  -> build/lefcheck/
#   make -f flow/damage.mk lefcheck-test         the LEF gates' cases at the limit -> build/gates/layoutcmp/lefcheck/
#   make -f flow/damage.mk -j$(nproc) kitxor     XOR vs same-width kit cells       -> build/lefcheck/kitxor.txt
#   make -f flow/damage.mk kitxor-selftest       kit copies must fail the XOR      -> build/damage/kitxor/
#   make -f flow/damage.mk damage                damage suite (tests/damage/run.sh) -> build/damage/suite/
#   make -f flow/damage.mk -j$(nproc) ci-damage  all four
# Needs the cells in CELLDIR (top-level `make`). Each per-cell job always completes;
# the summary target fails if any cell failed.
include $(dir $(lastword $(MAKEFILE_LIST)))kit.mk

CELLDIR ?= build/cells
LEFDIR  ?= build/lefcheck
D_ROOT  := $(patsubst %/flow/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
D_FLOW  := $(D_ROOT)/flow
D_CELLS := $(sort $(basename $(notdir $(wildcard $(CELLDIR)/*.mag))))
D_STAMPS := $(D_CELLS:%=$(LEFDIR)/%.stamp)
D_SCRIPTS := $(D_FLOW)/check_lef.sh $(D_FLOW)/magic/gds.tcl $(D_FLOW)/klayout/lefcheck.py

.PHONY: lefcheck lefcheck-test kitxor kitxor-selftest damage ci-damage lefcheck-clean

# check_lef.sh also leaves LEFDIR/NAME/NAME.gds, which kitxor reads
$(LEFDIR)/%.stamp: $(CELLDIR)/%.mag $(CELLDIR)/%.lef $(D_SCRIPTS)
	@mkdir -p $(LEFDIR)
	@if $(D_FLOW)/check_lef.sh $* $(CELLDIR) $(LEFDIR)/$* >$(LEFDIR)/$*.log 2>&1; \
	 then echo PASS; else echo FAIL; fi >$@.tmp; mv $@.tmp $@; \
	 tail -n 1 $(LEFDIR)/$*.log

# NOGATE: lefcheck and kitxor below only sum the per-cell decisions of klayout/lefcheck.py
# (gates lefcheck_pin, lefcheck_label, lefcheck_names) and klayout/kitxor.py (gate kitxor_copy)
lefcheck: kit-lefcheck $(D_STAMPS)
	@[ -n "$(D_CELLS)" ] || { echo "lefcheck: no *.mag in $(CELLDIR)"; exit 1; }
	@n=$$(cat $(D_STAMPS) | grep -c -v '^PASS$$'); \
	 echo "lefcheck: $(words $(D_CELLS)) cells, $$n failing (logs: $(LEFDIR)/<cell>.log)"; \
	 [ $$n -eq 0 ]

$(LEFDIR)/kitxor.txt: $(D_STAMPS) $(D_FLOW)/klayout/kitxor.py
	@[ -n "$(D_CELLS)" ] || { echo "kitxor: no *.mag in $(CELLDIR)"; exit 1; }
	@python3 $(D_FLOW)/klayout/kitxor.py $@.tmp $(foreach c,$(D_CELLS),$(c)=$(LEFDIR)/$(c)/$(c).gds) \
	   >/dev/null; mv $@.tmp $@

kitxor: kit-kitxor $(LEFDIR)/kitxor.txt
	@cat $(LEFDIR)/kitxor.txt; grep -q '^KITXOR: PASS$$' $(LEFDIR)/kitxor.txt

# the cases of the LEF gates (tests/cases/layoutcmp/lefcheck.tsv), from CELLDIR's cells
lefcheck-test: kit-lefcheck-test
	@python3 $(D_ROOT)/tests/damage/lefcheck_test.py $(CELLDIR) build/gates/layoutcmp/lefcheck

kitxor-selftest: kit-kitxor-selftest
	@$(D_ROOT)/tests/damage/kitxor_selftest.sh build/damage/kitxor

damage: kit-damage
	@$(D_ROOT)/tests/damage/run.sh $(CELLDIR) build/damage/suite

ci-damage: lefcheck lefcheck-test kitxor kitxor-selftest damage

lefcheck-clean:
	rm -rf $(LEFDIR) build/damage build/gates/layoutcmp/lefcheck
