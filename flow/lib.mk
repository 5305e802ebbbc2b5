# The merged library: LEF, Liberty, GDS and Verilog of every cell in CELLDIR.
#   make -f flow/lib.mk lib          build/lib/* and the committed lib/mazebufgen.lef,
#                                    lib/mazebufgen__tt_025C_1v80.lib (copied from build/lib)
#   make -f flow/lib.mk corners      also the ss_100C_1v60 and ff_n40C_1v95 Liberty (committed in lib/,
#                                    characterised again: long, not in CI)
#   make -f flow/lib.mk lib-ci       the CI checks: lib-equal, lib-sta, lib-resim, lib-lef, lib-corners
#     lib-equal   committed tt Liberty and LEF equal the regenerated ones (cmp)
#     lib-sta     OpenSTA reads each committed Liberty without warnings; a netlist of our cells times
#     lib-resim   one arc per cell re-simulated at each corner: each table value within 10 % of the
#                 simulated one (measurements kept in build/lib/resim-CORNER/measured.json; the
#                 gate cases of tests/lib_test.sh compare damaged copies with them)
#     lib-corners the ss/ff Liberty list the tt Liberty's cells, areas and pins (flow/lib/check_corners.py)
#     lib-lef     OpenROAD reads the kit tlef + our LEF and places a netlist of our cells
# A cell list of the user's (make lib CELLS=...) runs the same rules into its own folder: flow/cells.mk
# (CELLDIR, EXTDIR, CHARDIR, BLIB and VLOGDIR there; never LIBDIR's committed copies).
# Characterisation: one timing-engine session (char/timing.py) per cell and corner (char/characterise.py), results
# in $(CHARDIR)/CORNER/NAME.json, merged by char/liberty.py; each session's deck and log in its own run
# folder (ngspice's working folder), $(CHARDIR)/CORNER/work/NAME_CORNER (re-simulation:
# $(BLIB)/resim-CORNER/work/), so that sessions run at once never share one. Needs the cells (make). The
# netlists are the cells' one extraction (flow/extract.mk), made by flow/lib/extract_det.sh so that
# Magic's output is the same bytes on every run (see the script); plain runs list parasitics in a
# varying order, which changes the last digits of the tables.
# Run with -j: the cells are independent.
include $(dir $(lastword $(MAKEFILE_LIST)))kit.mk
CELLDIR ?= build/cells
EXTDIR  ?= build/extract
CHARDIR ?= build/char
BLIB    ?= build/lib
LIBDIR  ?= lib
# the cells' Verilog models merged into $(BLIB)/mazebufgen.v (flow/cells.mk: regenerated with the
# characterised specify delays of its list)
VLOGDIR ?= $(CELLDIR)
.DEFAULT_GOAL := lib

LIB_CELLS := $(sort $(basename $(notdir $(wildcard $(CELLDIR)/*.sym))))
TT        := tt_025C_1v80
CORNERS   := ss_100C_1v60 ff_n40C_1v95
CHAR_SRC  := char/characterise.py char/nldm.py char/timing.py char/tables.tsv tech/sky130A/corners.tsv
PY        := python3
MAGIC_LIB := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TLEF      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
STA_NET   := tests/cases/lib/sta_top.v

.PHONY: lib corners lib-ci lib-equal lib-sta lib-resim resim-check lib-lef lib-corners lib-test lib-clean
.DELETE_ON_ERROR:

lib: kit-lib $(LIBDIR)/mazebufgen.lef $(LIBDIR)/mazebufgen__$(TT).lib $(BLIB)/mazebufgen.gds $(BLIB)/mazebufgen.v

corners: kit-corners $(foreach k,$(CORNERS),$(LIBDIR)/mazebufgen__$(k).lib)

lib-ci: kit-lib-ci lib-equal lib-sta lib-resim lib-lef lib-corners

# (without the kit the kit-* prerequisite says nokit first)
$(if $(LIB_CELLS),,$(if $(wildcard $(PDK_ROOT)/sky130A/libs.tech),$(error no *.sym in $(CELLDIR): run make first)))

# NOGATE: GDS streaming (gds_lib.tcl) and the characteriser fail only when a tool did not run or an
# input is missing; the gates are the checks below (GATE markers)
# the netlists: the one extraction of each cell (flow/extract.mk, deterministic: flow/lib/extract_det.sh)
include flow/extract.mk

# one characterisation per corner and cell
define CHAR_RULE
$(CHARDIR)/$(1)/$(2).json: $(EXTDIR)/$(2)/$(2)_rc.spice $(CELLDIR)/$(2).sym $(CHAR_SRC)
	@$(PY) char/characterise.py --cell $(2) --sym $(CELLDIR)/$(2).sym --netlist $$< --corner $(1) --out $$@
endef
$(foreach k,$(TT) $(CORNERS),$(foreach c,$(LIB_CELLS),$(eval $(call CHAR_RULE,$(k),$(c)))))

$(BLIB)/mazebufgen__%.lib: $(foreach c,$(LIB_CELLS),$(CHARDIR)/%/$(c).json) char/liberty.py char/limits.tsv char/nldm.py char/timing.py
	@$(PY) char/liberty.py --corner $* --out $@ $(filter %.json,$^)

$(BLIB)/mazebufgen.lef: $(LIB_CELLS:%=$(CELLDIR)/%.lef) flow/lib/merge_lef.py tech/sky130A/template.tsv
	@$(PY) flow/lib/merge_lef.py $@ $(filter %.lef,$^)

$(BLIB)/mazebufgen.gds: $(LIB_CELLS:%=$(CELLDIR)/%.mag) flow/lib/gds_lib.tcl flow/lib/check_gds.py
	@mkdir -p $(BLIB)
	@CELLDIR=$(CELLDIR) OUT=$@ $(MAGIC_LIB) flow/lib/gds_lib.tcl </dev/null >$(BLIB)/gds.log 2>&1; \
	 grep -q '^GDSLIB: PASS' $(BLIB)/gds.log || { echo "gds: FAIL (see $(BLIB)/gds.log)"; rm -f $@; exit 1; }
	@$(PY) flow/lib/check_gds.py $@ $(LIB_CELLS) || { rm -f $@; exit 1; }

$(BLIB)/mazebufgen.v: $(LIB_CELLS:%=$(VLOGDIR)/%.v)
	@mkdir -p $(BLIB)
	@{ echo "// mazebufgen: functional models of all cells (generated from $(VLOGDIR)/*.v)"; \
	   for f in $^; do echo; cat $$f; done; } >$@.tmp && mv $@.tmp $@

# the committed copies
$(LIBDIR)/%: $(BLIB)/%
	@mkdir -p $(LIBDIR)
	@cmp -s $< $@ || { cp $< $@; echo "updated $@"; }

lib-equal: $(BLIB)/mazebufgen.lef $(BLIB)/mazebufgen__$(TT).lib
	@flow/lib/check_equal.sh $(BLIB) $(LIBDIR) mazebufgen.lef mazebufgen__$(TT).lib

# the checks read the committed files as they are (never a prerequisite: make would copy over them)
lib-sta:
	@st=0; for k in $(TT) $(CORNERS); do \
	   $(PY) flow/lib/check_sta.py $(LIBDIR)/mazebufgen__$$k.lib $(STA_NET) sta_top $(words $(LIB_CELLS)) || st=1; done; exit $$st

# one re-simulation per corner; run in parallel under -j
lib-resim: $(foreach k,$(TT) $(CORNERS),resim-$(k))
resim-%: $(foreach c,$(LIB_CELLS),$(EXTDIR)/$(c)/$(c)_rc.spice)
	@$(PY) char/resim.py --lib $(LIBDIR)/mazebufgen__$*.lib --corner $* --celldir $(CELLDIR) --extdir $(EXTDIR) --work $(BLIB)/resim-$* >$(BLIB)/resim-$*.log; \
	 st=$$?; grep -v -e '^RESIM .* PASS$$' -e '^resim: ' $(BLIB)/resim-$*.log; echo "resim $*: $$(tail -n 1 $(BLIB)/resim-$*.log)"; exit $$st

lib-corners:
	@$(PY) flow/lib/check_corners.py $(LIBDIR)/mazebufgen__$(TT).lib $(foreach k,$(CORNERS),$(LIBDIR)/mazebufgen__$(k).lib)

# the same re-simulation on any Liberty file LIB (the damage suite gives it a damaged copy)
resim-check: $(foreach c,$(LIB_CELLS),$(EXTDIR)/$(c)/$(c)_rc.spice)
	@$(PY) char/resim.py --lib $(LIB) --corner $(TT) --celldir $(CELLDIR) --extdir $(EXTDIR) --work $(BLIB)/resim-check

lib-lef:
	@$(PY) flow/lib/check_lef.py $(TLEF) $(LIBDIR)/mazebufgen.lef $(LIBDIR)/mazebufgen__$(TT).lib $(STA_NET) sta_top

# bad input to the characteriser and the checks (tests/lib_test.sh)
lib-test:
	@tests/lib_test.sh

lib-clean:
	rm -rf $(CHARDIR) $(BLIB)
