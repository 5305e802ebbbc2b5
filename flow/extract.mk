# Extraction with parasitics (Magic extresist + C) of every generated cell and of the kit's
# reference cells (same Magic commands), for simulation and characterisation. The one extraction of
# each cell: LVS (flow/checks.mk), characterisation and re-simulation (flow/lib.mk), the independent
# benches (flow/verify.mk, flow/verify_figures.mk), simcheck and datasheets (flow/timing.mk) and the
# strike bench (flow/strike.mk) all read EXTDIR/NAME/. Our cells go through flow/lib/extract_det.sh,
# so that the netlist is the same bytes on every run (the committed Liberty is regenerated from it).
# NOGATE: fails only when Magic does not extract a cell (a tool failure; LVS and the benches check the netlists)
#   make -f flow/extract.mk extract CELLDIR=build/cells
#   build/extract/NAME/NAME_rc.spice           our cells (and NAME_lvs.spice, devices only, for LVS)
#   build/extract/kit/NAME/NAME_rc.spice       sky130_fd_sc_hd reference cells (read from $PDK_ROOT): those of
#                                              flow/kit_reference.list and, included by flow/timing.mk with
#                                              a cell list, the kit cells of its nearest drives
EXT_FLOW := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
include $(EXT_FLOW)/kit.mk
CELLDIR ?= build/cells
EXTDIR  ?= build/extract
KITMAG  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
KITREF  := $(shell grep -v '^\#' flow/kit_reference.list)
# and the kit cells of the nearest drives of a cell list (KIT_NEAREST, set by flow/timing.mk for CELLS)
KITREF  += $(filter-out $(KITREF),$(KIT_NEAREST))
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
EXT_CELLS := $(sort $(basename $(notdir $(wildcard $(CELLDIR)/*.mag))))

.PHONY: extract
extract: kit-extract $(foreach c,$(EXT_CELLS),$(EXTDIR)/$(c)/$(c)_rc.spice) $(foreach c,$(KITREF),$(EXTDIR)/kit/$(c)/$(c)_rc.spice)

define KIT_RULE
$(EXTDIR)/kit/$(1)/$(1)_rc.spice: flow/magic/extract.tcl
	@mkdir -p $(EXTDIR)/kit/$(1)
	@CELL=$(1) CELLDIR=$(KITMAG) OUT=$(EXTDIR)/kit/$(1) $(MAGIC) flow/magic/extract.tcl >$(EXTDIR)/kit/$(1)/extract.log 2>&1; \
	 grep -q '^EXTRACT: PASS' $(EXTDIR)/kit/$(1)/extract.log || { echo "extract $(1): FAIL (see $(EXTDIR)/kit/$(1)/extract.log)"; exit 1; }
endef
$(foreach c,$(KITREF),$(eval $(call KIT_RULE,$(c))))

define EXTRACT_RULE
$(EXTDIR)/$(1)/$(1)_rc.spice: $(CELLDIR)/$(1).mag $(EXT_FLOW)/magic/extract.tcl $(EXT_FLOW)/lib/extract_det.sh
	@$(EXT_FLOW)/lib/extract_det.sh $(1) $(CELLDIR) $(EXTDIR)/$(1) >/dev/null || \
	 { echo "extract $(1): FAIL (see $(EXTDIR)/$(1)/extract.log)"; exit 1; }
$(EXTDIR)/$(1)/$(1)_lvs.spice: $(EXTDIR)/$(1)/$(1)_rc.spice
endef
$(foreach c,$(EXT_CELLS),$(eval $(call EXTRACT_RULE,$(c))))
