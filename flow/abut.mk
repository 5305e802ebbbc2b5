# Abutment matrix: every cell of ours against every cell of ours and against the kit
# cells of flow/abut/kit_neighbours.list, in every position of flow/abut/positions.tsv, merged in
# KLayout from each cell's own GDS, split into ABUT_SHARDS GDS files that are checked in parallel
# by sky130A_mr.drc (flow/check_drc_klayout.sh), Magic's full DRC (flow/check_drc_magic.sh) and
# the implant rules that deck leaves out (flow/klayout/implants.py).
#   make -f flow/abut.mk -j3 abut [CELLDIR=build/cells] [ABUTDIR=build/abut/units]
#       the unit matrix (CI): every placement cut into units along its cells' shared edges, each
#       distinct unit checked once in whole islands chosen to hold them all (flow/abut/units.py,
#       flow/abut/unit_report.py; reach per layer: flow/abut/reach.tsv)
#   make -f flow/abut.mk -j3 abut-full [ABUTFULLDIR=build/abut/matrix]
#       every island of every placement (flow/abut/matrix.py, flow/abut/report.py); make release
#   make -f flow/abut.mk -j3 abut-compare   both on CELLDIR, then flow/abut/compare.py
#   make -f flow/abut.mk abut-test      damaged copies must fail, the undamaged cells pass (tests/damage/abut_test.sh)
#   ABUT_KINDS=k1,k2: only those kinds of positions.tsv (the test's cases that need no others)
# Each check job always completes; the report then maps every marker to its placements (counts
# per position kind, failing placements, DIR/failures.tsv and DIR/failing.tsv) and fails unless
# every shard is clean in all three checks.
A_MK := $(abspath $(lastword $(MAKEFILE_LIST)))
include $(dir $(lastword $(MAKEFILE_LIST)))kit.mk

CELLDIR     ?= build/cells
ABUTDIR     ?= build/abut/units
ABUTFULLDIR ?= build/abut/matrix
ABUT_SHARDS ?= 8
ABUT_KINDS  ?=
A_FLOW  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
A_ROOT  := $(patsubst %/flow,%,$(A_FLOW))
A_MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
A_CELLS := $(sort $(basename $(notdir $(wildcard $(CELLDIR)/*.mag))))
# abut and abut-full run the rules below in a make of their own: A_DIR its folder, A_GEN units
# (the unit matrix) or matrix (the full one)
A_DIR   ?= $(ABUTDIR)
A_GEN   ?= units
A_REPORT := $(if $(filter units,$(A_GEN)),unit_report,report)
A_GDS   := $(A_CELLS:%=$(A_DIR)/gds/%.gds)
A_TOPS  := $(addprefix abut_,$(shell seq 0 $$(($(ABUT_SHARDS) - 1))))
A_OUTS  := $(foreach t,$(A_TOPS),$(A_DIR)/$(t).klayout.txt $(A_DIR)/$(t).magic.txt $(A_DIR)/$(t).implants.txt)
A_DATA  := $(A_FLOW)/abut/matrix.py $(A_FLOW)/abut/positions.tsv $(A_FLOW)/abut/kit_neighbours.list \
           $(A_ROOT)/tech/sky130A/template.tsv $(if $(filter units,$(A_GEN)),$(A_FLOW)/abut/units.py \
           $(A_FLOW)/abut/reach.tsv $(A_FLOW)/abut/holes.tsv $(A_FLOW)/abut/report.py)

# NOGATE: the recipes below fail only on a missing output (a tool that did not run); the gates are
# flow/abut/unit_report.py and flow/abut/report.py (abut_lvtn_edge, abut_lvtn9, abut_magic, abut_unit_interior),
# flow/abut/units.py (abut_units_reach) and flow/klayout/implants.py
.PHONY: abut abut-full abut-run abut-compare abut-test abut-clean FORCE
.SECONDARY:

$(A_DIR)/gds/%.gds: $(CELLDIR)/%.mag $(A_FLOW)/magic/gds.tcl | kit-abut
	@mkdir -p $(A_DIR)/gds
	@CELL=$* CELLDIR=$(CELLDIR) OUT=$(A_DIR)/gds $(A_MAGIC) $(A_FLOW)/magic/gds.tcl </dev/null \
	   >$(A_DIR)/gds/$*.log 2>&1; grep -q '^GDS: PASS' $(A_DIR)/gds/$*.log || \
	   { tail -n 1 $(A_DIR)/gds/$*.log; rm -f $@; exit 1; }

# the shard count, kinds and generator, rewritten only when they change (islands.tsv depends on them)
$(A_DIR)/shards: FORCE
	@mkdir -p $(A_DIR); echo $(ABUT_SHARDS) $(ABUT_KINDS) $(A_GEN) >$@.tmp; cmp -s $@.tmp $@ && rm $@.tmp || mv $@.tmp $@
FORCE:

# matrix.py writes every shard's GDS with islands.tsv
$(A_DIR)/islands.tsv: $(A_GDS) $(A_DATA) $(A_DIR)/shards | kit-abut
	@[ -n "$(A_CELLS)" ] || { echo "abut: no *.mag in $(CELLDIR)"; exit 1; }
	@rm -f $(A_DIR)/abut_*.gds $(A_DIR)/islands.tsv $(A_DIR)/failures.tsv $(A_DIR)/failing.tsv
	python3 $(A_FLOW)/abut/$(A_GEN).py $(if $(ABUT_KINDS),--kinds $(ABUT_KINDS)) $(A_DIR) $(ABUT_SHARDS) $(A_GDS)
$(A_DIR)/abut_%.gds: $(A_DIR)/islands.tsv
	@[ -f $@ ] || { echo "abut: matrix.py wrote no $@"; exit 1; }

$(A_DIR)/abut_%.klayout.txt: $(A_DIR)/abut_%.gds $(A_FLOW)/check_drc_klayout.sh
	@$(A_FLOW)/check_drc_klayout.sh $< abut_$* $(A_DIR)/kl >$@.tmp 2>&1; mv $@.tmp $@; tail -n 1 $@
# BOXES=1: drc.tcl also lists where each error lies (report.py maps it to its placement)
$(A_DIR)/abut_%.magic.txt: $(A_DIR)/abut_%.gds $(A_FLOW)/check_drc_magic.sh $(A_FLOW)/magic/drc.tcl
	@BOXES=1 $(A_FLOW)/check_drc_magic.sh $< abut_$* >$@.tmp 2>&1; \
	 grep '^MAGIC_BOX' $(A_DIR)/abut_$*.magic_drc.log >>$@.tmp; \
	 mv $@.tmp $@; grep '^MAGIC_DRC abut_' $@ || tail -n 1 $@
$(A_DIR)/abut_%.implants.txt: $(A_DIR)/abut_%.gds $(A_FLOW)/klayout/implants.py $(A_ROOT)/tech/sky130A/rules.tsv
	@mkdir -p $(A_DIR)/imp
	@python3 $(A_FLOW)/klayout/implants.py $< abut_$* $(A_DIR)/imp/abut_$*.lyrdb >$@.tmp 2>&1; mv $@.tmp $@; tail -n 1 $@

abut-run: kit-abut $(A_OUTS)
	@python3 $(A_FLOW)/abut/$(A_REPORT).py $(A_DIR)

# the unit matrix (CI) and the full matrix, each in its own folder
abut: kit-abut
	@$(MAKE) --no-print-directory -f $(A_MK) abut-run A_DIR=$(ABUTDIR) A_GEN=units
abut-full: kit-abut
	@$(MAKE) --no-print-directory -f $(A_MK) abut-run A_DIR=$(ABUTFULLDIR) A_GEN=matrix
# both on CELLDIR (each may fail: damaged cells), then the comparison decides
abut-compare: kit-abut
	@mkdir -p $(dir $(ABUTDIR)) $(dir $(ABUTFULLDIR)); \
	 $(MAKE) --no-print-directory -f $(A_MK) abut >$(ABUTDIR).log 2>&1; tail -n 1 $(ABUTDIR).log; \
	 $(MAKE) --no-print-directory -f $(A_MK) abut-full >$(ABUTFULLDIR).log 2>&1; tail -n 1 $(ABUTFULLDIR).log; \
	 python3 $(A_FLOW)/abut/compare.py $(ABUTFULLDIR) $(ABUTDIR) $(CELLDIR)

abut-test: kit-abut-test
	@$(A_ROOT)/tests/damage/abut_test.sh $(CELLDIR) build/abut/test

abut-clean:
	rm -rf $(ABUTDIR) $(ABUTFULLDIR) build/abut/test
