# CI's stages as one make graph (.ci/run): every row of flow/ci/stages.tsv but the first (`make`,
# README's first command, which .ci/run runs before this) is a target build/ci/NAME.ok made by
# flow/ci/stage.py once the stages of its `after` column have passed. Stages that do not read each
# other's outputs run side by side under -j; the makes inside them share the graph's job slots.
#   make -f flow/ci.mk -j$(nproc) ci        (after `make`; .ci/run removes build/ci first)
#   python3 flow/ci/summary.py              the per-stage table (status, seconds, CPU, unit, count)
include $(dir $(lastword $(MAKEFILE_LIST)))env.mk
CI_OUT    := build/ci
CI_TABLE  := flow/ci/stages.tsv
CI_ROWS   := $(shell awk -F'\t' '!/^\#/ && NF && $$2 != "first" {print $$1 "|" $$2}' $(CI_TABLE))
CI_STAGES := $(foreach r,$(CI_ROWS),$(firstword $(subst |, ,$(r))))

.PHONY: ci
ci: $(CI_STAGES:%=$(CI_OUT)/%.ok)

# NOGATE: each stage's status is its command's (flow/ci/stage.py); the gates are in those commands
define CI_RULE
$(CI_OUT)/$(1).ok: $(foreach d,$(subst $(comma), ,$(filter-out -,$(2))),$(CI_OUT)/$(d).ok)
	+@python3 flow/ci/stage.py $(1)
	@touch $$@
endef
comma := ,
$(foreach r,$(CI_ROWS),$(eval $(call CI_RULE,$(firstword $(subst |, ,$(r))),$(lastword $(subst |, ,$(r))))))
