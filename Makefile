# guardcell: top Makefile. `make library` builds every view (set-up included); `make test` runs the tests.
# Each area has its own fragment in flow/*.mk; this file only holds the shared names.

SHELL      := /bin/bash
.ONESHELL:
.DELETE_ON_ERROR:

TOP        := $(abspath .)
BUILD      := $(TOP)/build
SPEC       ?= $(abspath $(TOP)/../shared/spec/signoff.toml)
export GUARDCELL_SPEC := $(SPEC)
PYTHON     ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
# every cell is a folder cells/<cell>/ with cell.toml (never listed by name); logic cells say kind = "logic"
CELLS      := $(patsubst cells/%/cell.toml,%,$(wildcard cells/*/cell.toml))
LOGIC      := $(patsubst cells/%/cell.toml,%,$(shell grep -l '^kind *= *"logic"' $(wildcard cells/*/cell.toml)))
CELL_SRC   := $(wildcard cells/*/cell.toml cells/*/*.spice)
PREFIX     := guardcell__
CARGO_BIN  := $(TOP)/target/release
NPROC      := $(shell nproc)
PDK        ?= sky130A
export PDK

ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc),)
  ifneq ($(MAKECMDGOALS),clean)
    $(error nokit: no $(PDK) kit under PDK_ROOT='$(PDK_ROOT)' (need $$PDK_ROOT/$(PDK)/libs.tech/magic/$(PDK).magicrc))
  endif
endif

.PHONY: all library setup test clean
all: library

setup: $(BUILD)/.setup
$(BUILD)/.setup: flow/setup.sh
	bash flow/setup.sh
	mkdir -p $(BUILD) && touch $@

include $(wildcard flow/*.mk)

library: setup

test: library
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD) target
