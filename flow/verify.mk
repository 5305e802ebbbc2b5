# Independent verification of the committed Liberty files: verify/README.md.
#   make -f flow/verify.mk -j$(nproc) verify-lib        CI: the cells of verify/ci.tsv per corner
#   make -f flow/verify.mk -j$(nproc) verify-lib VERIFY_ALL=1    every cell at every corner
#   make -f flow/verify.mk verify-lib-test               damaged copies must fail (tests/verify_lib_test.sh)
# One ngspice session per cell and corner (verify/bench.py -> build/verify/CORNER/NAME.json; its deck and
# log in a folder of its own, build/verify/CORNER/work/NAME_CORNER, never shared by two -j jobs), then one
# check per corner of every Liberty entry against them (verify/check.py -> build/verify/CORNER.log).
# Netlists: build/extract, the cells' one extraction (flow/extract.mk: flow/lib/extract_det.sh), the
# extraction the committed tables were characterised on. Needs the cells (make). Outputs under build/verify only.
include $(dir $(lastword $(MAKEFILE_LIST)))kit.mk
CELLDIR ?= build/cells
EXTDIR  ?= build/extract
LIBDIR  ?= lib
VDIR    ?= build/verify
PY      := python3
.DEFAULT_GOAL := verify-lib

# largest layouts first: their sessions are the longest, so they must not start last under -j
V_CELLS   := $(basename $(notdir $(shell ls -S $(CELLDIR)/*.mag 2>/dev/null)))
V_CORNERS := $(shell awk '$$1 == "corner" {print $$2}' verify/ci.tsv)
# cells measured at corner K: "all" or VERIFY_ALL means every cell
v_cells = $(if $(VERIFY_ALL),$(V_CELLS),$(foreach w,$(shell awk -v k=$(1) '$$1 == "corner" && $$2 == k {for (i = 3; i <= NF; i++) print $$i}' verify/ci.tsv),$(if $(filter all,$(w)),$(V_CELLS),$(w))))
V_SRC := verify/bench.py verify/libread.py verify/points.tsv tech/sky130A/corners.tsv

.PHONY: verify-lib verify-lib-test verify-meas verify-list verify-clean $(V_CORNERS:%=verify-%)
.DELETE_ON_ERROR:

$(if $(V_CELLS),,$(if $(wildcard $(PDK_ROOT)/sky130A/libs.tech),$(error no *.mag in $(CELLDIR): run make first)))

# every session first, largest cells first across the corners (the -j queue follows this order)
V_JSON := $(foreach c,$(V_CELLS),$(foreach k,$(V_CORNERS),$(if $(filter $(c),$(call v_cells,$(k))),$(VDIR)/$(k)/$(c).json)))
verify-lib: kit-verify-lib $(V_JSON) $(V_CORNERS:%=verify-%)

# the netlists: the cells' one extraction (flow/extract.mk), made there if missing or stale
define V_EXT
$(EXTDIR)/$(1)/$(1)_rc.spice: $(CELLDIR)/$(1).mag
	@$$(MAKE) --no-print-directory -f flow/extract.mk CELLDIR=$(CELLDIR) EXTDIR=$(EXTDIR) $$@
endef
$(foreach c,$(V_CELLS),$(eval $(call V_EXT,$(c))))

# one bench session per corner and cell
define V_MEAS
$(VDIR)/$(1)/$(2).json: $(LIBDIR)/mazebufgen__$(1).lib $(EXTDIR)/$(2)/$(2)_rc.spice $(V_SRC)
	@$(PY) verify/bench.py --lib $(LIBDIR)/mazebufgen__$(1).lib --cell $(2) --corner $(1) \
	   --netlist $(EXTDIR)/$(2)/$(2)_rc.spice --out $$@ --work $(VDIR)/$(1)/work
endef
$(foreach k,$(V_CORNERS),$(foreach c,$(V_CELLS),$(eval $(call V_MEAS,$(k),$(c)))))

# the check reads the committed file as it is, every run (it takes well under a second)
# NOGATE: the rule fails on verify/check.py's status; the gates are marked in check.py and bench.py
define V_CHECK
verify-$(1): $(foreach c,$(call v_cells,$(1)),$(VDIR)/$(1)/$(c).json)
	@$(PY) verify/check.py --lib $(LIBDIR)/mazebufgen__$(1).lib --lef $(LIBDIR)/mazebufgen.lef \
	   --corner $(1) \
	   $(if $(filter-out $(call v_cells,$(1)),$(V_CELLS)),,--all-cells) \
	   --dump $(VDIR)/compare-$(1).tsv --agreement $(VDIR)/agreement-$(1).tsv \
	   $$(filter %.json,$$^) >$(VDIR)/$(1).log; st=$$$$?; cat $(VDIR)/$(1).log; exit $$$$st
endef
$(foreach k,$(V_CORNERS),$(eval $(call V_CHECK,$(k))))

# the measurements alone (the damage test compares its copies with them)
verify-meas: kit-verify-meas $(V_JSON)

# "CORNER CELL" per measured session, for tests/verify_lib_test.sh
verify-list:
	@$(foreach k,$(V_CORNERS),$(foreach c,$(call v_cells,$(k)),echo $(k) $(c);))

verify-lib-test: kit-verify-lib-test
	@VDIR=$(VDIR) LIBDIR=$(LIBDIR) tests/verify_lib_test.sh

verify-clean:
	rm -rf $(VDIR)
