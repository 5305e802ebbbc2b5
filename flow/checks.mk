# Cell checks (include from the top Makefile: `include flow/checks.mk`).
#   make -j$(nproc) check CELLDIR=build/cells [CHECKDIR=build/check] [EXTDIR=build/extract]
# Runs flow/check_cell.sh on every CELLDIR/*.mag in parallel; per cell:
#   CHECKDIR/NAME.log    full check output
#   CHECKDIR/NAME.stamp  PASS or FAIL (rebuilt when .mag/.cdl/flow scripts change)
#   CHECKDIR/NAME/       GDS, test arrays, DRC reports, netlists, CELL_rc.spice
# Each cell job always completes (so one failure does not stop the others);
# `check` then prints a table and fails if any cell failed.
# NOGATE: `check` fails when a cell's check_cell.sh failed (the limits are in its steps' scripts)
# or on no cells; `check-gates` fails when a case of its runner was decided other than expected.
#   make -f flow/checks.mk check-gates CELLDIR=build/cells [CHECK_GATES_J=2]
# Cases at the limit of the cell-check gates (tests/cases/cellcheck/run.py): each made
# from a generated cell and put through the gate scripts -> build/gates/cellcheck/,
# build/gates/results/cellcheck.tsv
FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
CELLDIR  ?= build/cells
CHECKDIR ?= build/check
# LVS reads the cell's one extraction (EXTDIR/NAME/NAME_lvs.spice, flow/extract.mk)
include $(FLOW_DIR)/extract.mk
FLOW_SCRIPTS := $(wildcard $(FLOW_DIR)/*.sh $(FLOW_DIR)/magic/*.tcl $(FLOW_DIR)/klayout/*.py)
CHECK_CELLS  := $(sort $(basename $(notdir $(wildcard $(CELLDIR)/*.mag))))
CHECK_STAMPS := $(CHECK_CELLS:%=$(CHECKDIR)/%.stamp)

CHECK_ROOT := $(patsubst %/flow,%,$(abspath $(FLOW_DIR)))
CHECK_GATES_J ?= 2

.PHONY: check check-clean check-gates

# (a pattern prerequisite takes the stem once: the netlist of each cell is named here)
$(foreach c,$(CHECK_CELLS),$(eval $(CHECKDIR)/$(c).stamp: $(EXTDIR)/$(c)/$(c)_lvs.spice))
$(CHECKDIR)/%.stamp: $(CELLDIR)/%.mag $(FLOW_SCRIPTS) $(wildcard $(CELLDIR)/%.cdl)
	@mkdir -p $(CHECKDIR)
	@if $(FLOW_DIR)/check_cell.sh $* $(CELLDIR) $(CHECKDIR)/$* $(EXTDIR)/$* >$(CHECKDIR)/$*.log 2>&1; \
	 then echo PASS; else echo FAIL; fi >$@.tmp; mv $@.tmp $@; \
	 echo "checked $*: $$(cat $@)"

check: kit-check $(CHECK_STAMPS)
	@[ -n "$(CHECK_CELLS)" ] || { echo "check: no *.mag in $(CELLDIR)"; exit 1; }
	@printf '%-28s %-5s %-5s %-7s %-7s %-7s %-7s %-5s %s\n' cell GDS ARRAY MAG_tap MAG_arr KL_tap KL_arr LVS result; \
	 for c in $(CHECK_CELLS); do \
	   l=$(CHECKDIR)/$$c.log; \
	   r() { v=$$(grep -E "^$$1 " $$l 2>/dev/null | awk '{print $$3}' | tail -n 1); echo $${v:--}; }; \
	   printf '%-28s %-5s %-5s %-7s %-7s %-7s %-7s %-5s %s\n' $$c \
	     $$(r "GDS $$c") $$(r "ARRAYS $$c") $$(r "MAGIC_DRC $${c}_tap") $$(r "MAGIC_DRC $${c}_arr") \
	     $$(r "KLAYOUT_DRC $${c}_tap") $$(r "KLAYOUT_DRC $${c}_arr") $$(r "LVS $$c") \
	     $$(cat $(CHECKDIR)/$$c.stamp 2>/dev/null || echo MISSING); \
	 done; \
	 n=$$(cat $(CHECK_STAMPS) /dev/null | grep -c -v '^PASS$$'); \
	 echo "check: $(words $(CHECK_CELLS)) cells, $$n failing (logs: $(CHECKDIR)/<cell>.log)"; \
	 [ $$n -eq 0 ]

check-gates: kit-check-gates
	@J=$(CHECK_GATES_J) python3 $(CHECK_ROOT)/tests/cases/cellcheck/run.py $(CELLDIR) build/gates/cellcheck

check-clean:
	rm -rf $(CHECKDIR)

# Drives outside the release (make anydrive): one `gen` per row "kind style drive" of ANYLIST into
# ANYDIR, which `check` then checks like the release cells.
#   make -f flow/checks.mk anydrive-cells [ANYLIST=topologies/anydrive.list] [ANYDIR=build/cells-any]
ANYLIST ?= topologies/anydrive.list
ANYDIR  ?= build/cells-any
BIN     ?= build/mazebufgen
.PHONY: anydrive-cells
# GATE: anydrive_list (flag: a missing list, a row that is not three words, a row gen cannot make or a
# list without rows fails, naming the list and the row)
anydrive-cells:
	@[ -f $(ANYLIST) ] || { echo "anydrive: FAIL (missing $(ANYLIST))"; exit 1; }
	@rm -rf $(ANYDIR) && mkdir -p $(ANYDIR)
	@n=0; while read -r k s d x; do n=$$((n + 1)); \
	   case $$k in ''|'#'*) continue;; esac; \
	   [ -n "$$d" ] && [ -z "$$x" ] || \
	     { echo "anydrive: FAIL ($(ANYLIST) line $$n: '$$(echo $$k $$s $$d $$x)' is not: kind style drive)"; exit 1; }; \
	   o=$$($(BIN) gen --kind $$k --style $$s --drives $$d --out $(ANYDIR) 2>&1) || \
	     { echo "anydrive: FAIL ($(ANYLIST) line $$n '$$k $$s $$d': $$(echo "$$o" | tail -n 1))"; exit 1; }; \
	   echo "$$o"; \
	 done <$(ANYLIST)
	@ls $(ANYDIR)/*.mag >/dev/null 2>&1 || { echo "anydrive: FAIL (no row in $(ANYLIST))"; exit 1; }
