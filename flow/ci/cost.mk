# How CI's stages grow with the cell list (a benchmark, not a test; not in CI). Included by the top
# Makefile; alone: make -f flow/ci/cost.mk ci-cost (after `make`: it runs build/mazebufgen, and the benches
# read build/models).
#   make -jN ci-cost                     list A (release 1, 24 cells) against list B (release 1 and the
#                                        drives of flow/ci/cost_cells.list, 48 cells) and list C (those
#                                        drives alone, B less A); N: nproc unless given
#   make -j3 ci-cost COST_A="a b c" COST_B="a b c d e f"     other lists (e.g. a small trial)
# Every measured stage of flow/ci/cost_stages.tsv runs on A, B, then C, one at a time with the N job
# slots (its makes share them: make's jobserver), each from a new build/cost/{A,B,C}; flow/ci/cost.py
# prints a line as each starts and ends, then the table (also build/cost/cost.tsv and cost.md). Exit 1
# when a stage failed on either list (printed as failed).
COST_MK     := $(lastword $(MAKEFILE_LIST))
include $(dir $(COST_MK))../env.mk
COST_PY     := python3 $(dir $(COST_MK))cost.py
COST_STAGES := $(shell awk -F'\t' '!/^\#/ && NF && $$4 != "fixed" {print $$1}' $(dir $(COST_MK))cost_stages.tsv)
COST_A      ?=
COST_B      ?=

.PHONY: ci-cost cost-init cost-table $(foreach s,$(COST_STAGES),cost-A-$(s) cost-B-$(s) cost-C-$(s))

# the stages in one chain of their own make, given every core unless the caller gave -j
ci-cost:
	+@$(MAKE) --no-print-directory -f $(COST_MK) cost-table $(if $(filter -j%,$(MAKEFLAGS)),,-j$(shell nproc))

cost-init:
	@$(COST_PY) init --a "$(COST_A)" --b "$(COST_B)"

# each step after the one before, so that one stage runs at a time (a failed stage is recorded, the
# chain goes on)
COST_PREV := cost-init
define COST_STEP
cost-$(1)-$(2): $(COST_PREV)
	+@$(COST_PY) run $(1) $(2)
COST_PREV := cost-$(1)-$(2)
endef
$(foreach s,$(COST_STAGES),$(foreach x,A B C,$(eval $(call COST_STEP,$(x),$(s)))))

cost-table: $(COST_PREV)
	@$(COST_PY) table
