# Abutment matrix (issue 22): every cell of ours against every cell of ours and against the kit
# cells of flow/abut/kit_neighbours.list, in every position of flow/abut/positions.tsv, merged in
# KLayout from each cell's own GDS (flow/abut/matrix.py), split into ABUT_SHARDS GDS files that
# are checked in parallel by sky130A_mr.drc (flow/check_drc_klayout.sh), Magic's full DRC
# (flow/check_drc_magic.sh) and the implant rules that deck leaves out (flow/klayout/implants.py).
#   make -f flow/abut.mk -j3 abut [CELLDIR=build/cells] [ABUTDIR=build/abut/matrix]
#   make -f flow/abut.mk abut-test      damaged copies must fail, the undamaged cells pass (tests/damage/abut_test.sh)
#   ABUT_KINDS=k1,k2: only those kinds of positions.tsv (the test's cases that need no others)
# Each check job always completes; `abut` then maps every marker to its placement
# (flow/abut/report.py: counts per position kind, failing placements, ABUTDIR/failures.tsv)
# and fails unless every shard is clean in all three checks.
include $(dir $(lastword $(MAKEFILE_LIST)))kit.mk

CELLDIR     ?= build/cells
ABUTDIR     ?= build/abut/matrix
ABUT_SHARDS ?= 8
ABUT_KINDS  ?=
A_FLOW  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
A_ROOT  := $(patsubst %/flow,%,$(A_FLOW))
A_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
A_CELLS := $(sort $(basename $(notdir $(wildcard $(CELLDIR)/*.mag))))
A_GDS   := $(A_CELLS:%=$(ABUTDIR)/gds/%.gds)
A_TOPS  := $(addprefix abut_,$(shell seq 0 $$(($(ABUT_SHARDS) - 1))))
A_OUTS  := $(foreach t,$(A_TOPS),$(ABUTDIR)/$(t).klayout.txt $(ABUTDIR)/$(t).magic.txt $(ABUTDIR)/$(t).implants.txt)
A_DATA  := $(A_FLOW)/abut/matrix.py $(A_FLOW)/abut/positions.tsv $(A_FLOW)/abut/kit_neighbours.list \
           $(A_ROOT)/tech/sky130A/template.tsv

# NOGATE: the recipes below fail only on a missing output (a tool that did not run); the gates are
# flow/abut/report.py (abut_lvtn_edge, abut_lvtn9, abut_magic) and flow/klayout/implants.py
.PHONY: abut abut-test abut-clean FORCE
.SECONDARY:

$(ABUTDIR)/gds/%.gds: $(CELLDIR)/%.mag $(A_FLOW)/magic/gds.tcl | kit-abut
	@mkdir -p $(ABUTDIR)/gds
	@CELL=$* CELLDIR=$(CELLDIR) OUT=$(ABUTDIR)/gds $(A_MAGIC) $(A_FLOW)/magic/gds.tcl </dev/null \
	   >$(ABUTDIR)/gds/$*.log 2>&1; grep -q '^GDS: PASS' $(ABUTDIR)/gds/$*.log || \
	   { tail -n 1 $(ABUTDIR)/gds/$*.log; rm -f $@; exit 1; }

# the shard count and kinds, rewritten only when they change (islands.tsv depends on them)
$(ABUTDIR)/shards: FORCE
	@mkdir -p $(ABUTDIR); echo $(ABUT_SHARDS) $(ABUT_KINDS) >$@.tmp; cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@
FORCE:

# matrix.py writes every shard's GDS with islands.tsv
$(ABUTDIR)/islands.tsv: $(A_GDS) $(A_DATA) $(ABUTDIR)/shards | kit-abut
	@[ -n "$(A_CELLS)" ] || { echo "abut: no *.mag in $(CELLDIR)"; exit 1; }
	@rm -f $(ABUTDIR)/abut_*.gds $(ABUTDIR)/islands.tsv
	python3 $(A_FLOW)/abut/matrix.py $(if $(ABUT_KINDS),--kinds $(ABUT_KINDS)) $(ABUTDIR) $(ABUT_SHARDS) $(A_GDS)
$(ABUTDIR)/abut_%.gds: $(ABUTDIR)/islands.tsv
	@[ -f $@ ] || { echo "abut: matrix.py wrote no $@"; exit 1; }

$(ABUTDIR)/abut_%.klayout.txt: $(ABUTDIR)/abut_%.gds $(A_FLOW)/check_drc_klayout.sh
	@$(A_FLOW)/check_drc_klayout.sh $< abut_$* $(ABUTDIR)/kl >$@.tmp 2>&1; mv $@.tmp $@; tail -n 1 $@
# BOXES=1: drc.tcl also lists where each error lies (report.py maps it to its placement)
$(ABUTDIR)/abut_%.magic.txt: $(ABUTDIR)/abut_%.gds $(A_FLOW)/check_drc_magic.sh $(A_FLOW)/magic/drc.tcl
	@BOXES=1 $(A_FLOW)/check_drc_magic.sh $< abut_$* >$@.tmp 2>&1; \
	 grep '^MAGIC_BOX' $(ABUTDIR)/abut_$*.magic_drc.log >>$@.tmp; \
	 mv $@.tmp $@; grep '^MAGIC_DRC abut_' $@ || tail -n 1 $@
$(ABUTDIR)/abut_%.implants.txt: $(ABUTDIR)/abut_%.gds $(A_FLOW)/klayout/implants.py $(A_ROOT)/tech/sky130A/rules.tsv
	@mkdir -p $(ABUTDIR)/imp
	@python3 $(A_FLOW)/klayout/implants.py $< abut_$* $(ABUTDIR)/imp/abut_$*.lyrdb >$@.tmp 2>&1; mv $@.tmp $@; tail -n 1 $@

abut: kit-abut $(A_OUTS)
	@python3 $(A_FLOW)/abut/report.py $(ABUTDIR)

abut-test: kit-abut-test
	@$(A_ROOT)/tests/damage/abut_test.sh $(CELLDIR) build/abut/test

abut-clean:
	rm -rf $(ABUTDIR) build/abut/test
