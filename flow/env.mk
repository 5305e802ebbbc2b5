# Included by the top Makefile and, through flow/kit.mk, by every flow fragment: the project's own
# Python (build/venv, made by `make deps`: flow/deps/deps.sh) first on PATH, and the tools' caches
# under build/, so that no run writes into HOME. .ci/run sets the same three for its own commands.
ifndef MBG_ENV
export MBG_ENV := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export PATH := $(MBG_ENV)/build/venv/bin:$(PATH)
export MPLCONFIGDIR := $(MBG_ENV)/build/cache/matplotlib
export XDG_CACHE_HOME := $(MBG_ENV)/build/cache
endif
