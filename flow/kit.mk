# Included by every flow fragment whose targets need the kit (sky130A under $PDK_ROOT). Such a
# target lists kit-NAME as its first prerequisite: without the kit it prints `nokit: NAME` and fails.
KIT_SH := $(dir $(lastword $(MAKEFILE_LIST)))needkit.sh
include $(dir $(lastword $(MAKEFILE_LIST)))env.mk   # the project's Python and caches
kit-%:
	@$(KIT_SH) $*
