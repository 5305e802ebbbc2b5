# A real block placed and routed with every release-1 cell; scripts in block/.
#   make -f flow/block.mk block      P&R, merged GDS, Magic + KLayout DRC, netgen LVS, OpenSTA
#   make -f flow/block.mk block-clean
# Needs the cells (make) and, for STA, our Liberty lib/mazebufgen__{tt,ss,ff}*.lib (make lib, make corners).
# Everything goes to $(BLOCKDIR) (build/block, never committed). Each check writes
# $(BLOCKDIR)/NAME.status (PASS/FAIL line) and always completes; `block` prints a
# summary and fails on any FAIL or missing status.
include $(dir $(lastword $(MAKEFILE_LIST)))kit.mk
CELLDIR   ?= build/cells
BLOCKDIR  ?= build/block
LIBDIR    ?= lib
# FLOW_HOME: the ORFS flow folder, from the environment (the image sets it); its sky130hd RCX rules
RCX_RULES ?= $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
THREADS   ?= $(shell nproc)
KIT       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LIB   := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_LEFS  := $(KIT)/techlef/sky130_fd_sc_hd__nom.tlef $(KIT)/lef/sky130_fd_sc_hd.lef
SDC       ?= block/block.sdc
MAGIC     := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
T         := block/timed.sh
TOP       := mbg_block
B         := $(BLOCKDIR)/$(TOP)

BLOCK_CELLS := $(sort $(basename $(notdir $(wildcard $(CELLDIR)/*.mag))))
CELL_LEFS   := $(BLOCK_CELLS:%=$(CELLDIR)/%.lef)
CELL_CDLS   := $(BLOCK_CELLS:%=$(CELLDIR)/%.cdl)
CELL_GDS    := $(BLOCK_CELLS:%=$(BLOCKDIR)/gds/%.gds)
PNR_SRC     := block/block.v block/block.sdc block/pnr.tcl block/pnr_gates.tcl block/rails.tcl block/floorplan.tcl block/tracks.tcl block/pdn.tcl
CHECKS      := drc_magic drc_klayout implants lvs sta sta_ss sta_ff

.PHONY: block block-clean flow-home
# NOGATE: this file fails only on input errors (no ORFS folder, no cells, a tool that did not run);
# the block's gates are in block/ (pnr_gates.tcl, sta.tcl, lvs_check.sh, summary.py) and the check scripts
flow-home:
	@[ -n "$(FLOW_HOME)" ] && [ -f "$(RCX_RULES)" ] || { echo "block: no RCX rules '$(RCX_RULES)': set FLOW_HOME to the ORFS flow folder"; exit 1; }
block: kit-block flow-home $(CHECKS:%=$(BLOCKDIR)/%.status)
	@python3 block/summary.py $(BLOCKDIR)

# 1. place and route (OpenROAD); the kit Liberty is enough here (nothing is sized)
$(B).def: $(PNR_SRC) $(CELL_LEFS) block/timed.sh
	@[ -n "$(BLOCK_CELLS)" ] || { echo "block: no cells in $(CELLDIR) (run make)"; exit 1; }
	@mkdir -p $(BLOCKDIR); rm -f $@
	@CELLDIR=$(CELLDIR) OUT=$(BLOCKDIR) LIBS="$(KIT_LIB)" RCX_RULES=$(RCX_RULES) THREADS=$(THREADS) \
	  $(T) pnr $(BLOCKDIR) openroad -no_init -exit block/pnr.tcl; rc=$$?; \
	  grep -E '^(STEP|RAILS|CELLS|AREA|DRT violations|DRC markers|ANTENNA|PNR)' $(BLOCKDIR)/pnr.log; \
	  if [ $$rc -ne 0 ] || ! grep -q '^PNR: PASS' $(BLOCKDIR)/pnr.log; then \
	    grep -E 'ERROR|PNR: FAIL' $(BLOCKDIR)/pnr.log | head -5; echo "block: P&R failed, see $(BLOCKDIR)/pnr.log"; rm -f $@; exit 1; fi

# 2. our cells' GDS, streamed by Magic from the .mag (kit cells come from $PDK_ROOT)
$(BLOCKDIR)/gds/%.gds: $(CELLDIR)/%.mag flow/magic/gds.tcl
	@mkdir -p $(BLOCKDIR)/gds
	@CELL=$* CELLDIR=$(CELLDIR) OUT=$(BLOCKDIR)/gds $(MAGIC) flow/magic/gds.tcl </dev/null >$(BLOCKDIR)/gds/$*.log 2>&1 || \
	  { cat $(BLOCKDIR)/gds/$*.log | grep GDS; exit 1; }

# 3. merged GDS (KLayout: DEF + kit GDS + ours)
$(B).gds: $(B).def $(CELL_GDS) block/merge.py block/def_layers.map
	@$(T) merge $(BLOCKDIR) python3 block/merge.py $(TOP) $(B).def block/def_layers.map $@ \
	  $(KIT_LEFS) $(CELL_LEFS) -- $(KIT)/gds/sky130_fd_sc_hd.gds $(CELL_GDS) || \
	  { tail -5 $(BLOCKDIR)/merge.log; rm -f $@; exit 1; }
	@tail -1 $(BLOCKDIR)/merge.log

# 4. checks: each always completes and writes its status line (the script's last line), which
# block/summary.py passes only when it says ": PASS". The DRC and implant gates are the scripts'
# (magic_drc, klayout_drc, implants_*); tests/block_gates.py runs these rules on the block's cases.
$(BLOCKDIR)/drc_magic.status: $(B).gds flow/check_drc_magic.sh flow/magic/drc.tcl
	@$(T) drc_magic $(BLOCKDIR) flow/check_drc_magic.sh $< $(TOP); \
	  tail -1 $(BLOCKDIR)/drc_magic.log | tee $@

$(BLOCKDIR)/drc_klayout.status: $(B).gds flow/check_drc_klayout.sh flow/klayout/rdbcount.py
	@$(T) drc_klayout $(BLOCKDIR) flow/check_drc_klayout.sh $< $(TOP) $(BLOCKDIR); \
	  tail -1 $(BLOCKDIR)/drc_klayout.log | tee $@

# the kit's implant rules that sky130A_mr.drc leaves out (lvtn.3a, lvtn.4b, lvtn.9; values in
# tech/sky130A/rules.tsv, each the kit's rule of that name: spec/area.tsv rule.lvtn.*)
$(BLOCKDIR)/implants.status: $(B).gds flow/klayout/implants.py tech/sky130A/rules.tsv
	@$(T) implants $(BLOCKDIR) python3 flow/klayout/implants.py $< $(TOP) $(BLOCKDIR)/implants.lyrdb; \
	  tail -1 $(BLOCKDIR)/implants.log | tee $@

# LVS: Magic extraction of the merged GDS against the routed Verilog, expanded
# with the kit CDL and our cells' CDL. The kit CDL writes primitives (M with short
# model names, R); netgen pairs them with Magic's X sky130_fd_pr__* devices only
# when they are X calls of the same full-name models, so kit_hd.cdl rewrites them.
$(BLOCKDIR)/lvs/kit_hd.cdl: $(KIT)/cdl/sky130_fd_sc_hd.cdl flow/block.mk
	@mkdir -p $(BLOCKDIR)/lvs
	@awk '/^[Mm]/ { $$1 = "X" substr($$1, 2); if ($$6 !~ /^sky130_fd_pr__/) $$6 = "sky130_fd_pr__" $$6 } \
	      /^[Rr]/ { $$1 = "X" substr($$1, 2) } { print }' $< >$@

# Extraction and netgen are two rules so that tests/block_gates.py re-runs netgen alone (-o the
# extraction) on damaged copies of the routed Verilog and of our CDL; the decision is block/lvs_check.sh.
# A failed extraction leaves no netlist and lvs.status says FAIL (the check still completes).
$(BLOCKDIR)/lvs/$(TOP).spice: $(B).gds block/extract.tcl
	@rm -f $@ $(BLOCKDIR)/lvs/$(TOP)_lvs.out
	@GDS=$(B).gds TOP=$(TOP) OUT=$(BLOCKDIR)/lvs $(T) extract $(BLOCKDIR) $(MAGIC) block/extract.tcl; \
	 grep -q '^EXTRACT: PASS' $(BLOCKDIR)/extract.log || rm -f $@

$(BLOCKDIR)/lvs.status: $(BLOCKDIR)/lvs/$(TOP).spice $(B).def $(BLOCKDIR)/lvs/kit_hd.cdl $(CELL_CDLS) block/lvs.tcl block/lvs_check.sh
	@if [ ! -s $(BLOCKDIR)/lvs/$(TOP).spice ]; then echo "LVS $(TOP): FAIL (extraction, see $(BLOCKDIR)/extract.log)"; \
	 else LAYOUT=$(BLOCKDIR)/lvs/$(TOP).spice VERILOG=$(B).pwr.v TOP=$(TOP) KIT_CDL=$(BLOCKDIR)/lvs/kit_hd.cdl \
	   CELL_CDLS="$(CELL_CDLS)" SETUP=$(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl \
	   REPORT=$(BLOCKDIR)/lvs/$(TOP)_lvs.out $(T) netgen $(BLOCKDIR) block/lvs_check.sh; \
	   tail -1 $(BLOCKDIR)/netgen.log; fi | tee $@

# STA with our Liberty beside the kit's of the same corner, on the tt-extracted SPEF; a missing
# Liberty is a FAIL, never a skip. sta = tt; sta_ss, sta_ff: the committed corner Liberty (make corners).
# The gates are in block/sta.tcl; SDC is a variable for tests/block_gates.py's constraint cases.
define STA_RULE
$(BLOCKDIR)/$(1).status: $(B).def block/sta.tcl $(SDC) $(wildcard $(LIBDIR)/mazebufgen__$(2).lib)
	@if [ ! -f $(LIBDIR)/mazebufgen__$(2).lib ]; then echo "STA $(TOP) $(2): FAIL (missing $(LIBDIR)/mazebufgen__$(2).lib: run make lib corners)"; \
	 else LIBS="$(KIT)/lib/sky130_fd_sc_hd__$(2).lib $(LIBDIR)/mazebufgen__$(2).lib" NETLIST=$(B).v SPEF=$(B).spef SDC=$(SDC) \
	   $(T) $(1) $(BLOCKDIR) sta -no_init -exit block/sta.tcl; \
	   grep -E '^STA_' $(BLOCKDIR)/$(1).log | sed 's/^/$(2) /'; \
	   if grep -q '^STA: PASS' $(BLOCKDIR)/$(1).log; then echo "STA $(TOP) $(2): PASS"; \
	   else echo "STA $(TOP) $(2): FAIL ($$$$(grep -m1 '^STA: FAIL' $(BLOCKDIR)/$(1).log), see $(BLOCKDIR)/$(1).log)"; fi; \
	 fi | tee $(BLOCKDIR)/$(1).tmp; tail -1 $(BLOCKDIR)/$(1).tmp >$$@; rm -f $(BLOCKDIR)/$(1).tmp
endef
$(eval $(call STA_RULE,sta,tt_025C_1v80))
$(eval $(call STA_RULE,sta_ss,ss_100C_1v60))
$(eval $(call STA_RULE,sta_ff,ff_n40C_1v95))

block-clean:
	rm -rf $(BLOCKDIR)

# Pin access of each cell alone (OpenROAD, met1..met5): names the cell and pin
# that the router cannot reach. Not part of `block`; run it after changing the generator.
#   make -f flow/block.mk -j8 pinaccess
PA_STAMPS := $(BLOCK_CELLS:%=$(BLOCKDIR)/pa/%.status)
.PHONY: pinaccess
pinaccess: $(PA_STAMPS)
	@cat $(PA_STAMPS); n=$$(cat $(PA_STAMPS) | grep -c -v ': PASS'); \
	 echo "pinaccess: $(words $(PA_STAMPS)) cells, $$n failing"; [ $$n -eq 0 ]
$(BLOCKDIR)/pa/%.status: $(CELLDIR)/%.lef block/pinaccess.tcl block/tracks.tcl
	@mkdir -p $(BLOCKDIR)/pa
	@CELL=$* CELLDIR=$(CELLDIR) OUT=$(BLOCKDIR)/pa openroad -no_init -exit block/pinaccess.tcl \
	  </dev/null >$(BLOCKDIR)/pa/$*.log 2>&1; \
	 l=$$(grep '^PINACCESS' $(BLOCKDIR)/pa/$*.log | tail -1); e=$$(grep -m1 '^\[ERROR' $(BLOCKDIR)/pa/$*.log); \
	 echo "$${l:-PINACCESS $*: FAIL (no result, see $(BLOCKDIR)/pa/$*.log)}$${e:+ $$e}" >$@

# Cases at the limit of every gate above (tests/gates/cases.tsv): damaged
# copies of the results of a complete block run in $(BLOCKDIR), each through the rule or proc CI
# applies. Run after `block`; results in build/gates/block and build/gates/results/block.tsv.
GATES_J ?= 2
.PHONY: block-gates
block-gates: kit-block-gates
	@python3 tests/block_gates.py --block $(BLOCKDIR) --cells $(CELLDIR) --lib $(LIBDIR) -j $(GATES_J)
