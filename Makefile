# guardcell: top Makefile. `make library` builds every view (set-up included); `make test` runs the tests.
# Each area has its own fragment in flow/*.mk; this file only holds the shared names.

# every recipe runs through flow/shell/bash, which records its wall and CPU seconds under build/reports/time/make/
# (the stage table, tests/stage_table.py); GC_TARGET is the recipe's target
SHELL      := $(abspath flow/shell/bash)
export GC_TARGET = $@
.ONESHELL:
.DELETE_ON_ERROR:

TOP        := $(abspath .)
BUILD      := $(TOP)/build
export GC_TOP := $(TOP)
export GC_TIME_DIR := $(BUILD)/reports/time/make
SPEC       ?= $(abspath $(TOP)/../shared/spec/signoff.toml)
export GUARDCELL_SPEC := $(SPEC)
PYTHON     ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
# every cell is a folder cells/<cell>/ with cell.toml (never listed by name); logic cells say kind = "logic"
CELLS      := $(patsubst cells/%/cell.toml,%,$(wildcard cells/*/cell.toml))
LOGIC      := $(patsubst cells/%/cell.toml,%,$(shell grep -l '^kind *= *"logic"' $(wildcard cells/*/cell.toml)))
# flip-flops say kind = "sequential"; DRAWN = the cells gc-cells draws from a [layout] plan (logic and sequential): the
# steps that need only the layout (DRC arrangements, LVS, extraction, LEF, views) run on them
SEQUENTIAL := $(patsubst cells/%/cell.toml,%,$(shell grep -l '^kind *= *"sequential"' $(wildcard cells/*/cell.toml)))
DRAWN       = $(sort $(LOGIC) $(SEQUENTIAL))
# `make ... STAGE=N` (flow/stages.py, CI in the mission's order): only the cells and blocks of stages 1..N
STAGE      ?=
ifneq ($(STAGE),)
  STAGE_CELLS := $(shell $(PYTHON) flow/stages.py cells --upto $(STAGE))
  ifneq ($(.SHELLSTATUS),0)
    $(error flow/stages.py cells --upto $(STAGE) failed: $(STAGE_CELLS))
  endif
  CELLS    := $(filter $(STAGE_CELLS),$(CELLS))
  LOGIC    := $(filter $(STAGE_CELLS),$(LOGIC))
  SEQUENTIAL := $(filter $(STAGE_CELLS),$(SEQUENTIAL))
endif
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

# the tests in the mission's order (flow/stages.py): stage 1 starts with the Rust tests (rust-test), then per stage
# its build and its tests, the pytest workers one per core (pytest-xdist, each test module on one worker); a failing
# stage stops the later ones
test: setup
	rm -rf $(BUILD)/reports/time/pytest
	$(PYTHON) flow/stages.py run --jobs $(NPROC) --pytest-args -n $(NPROC) --dist loadfile

# the tests of every crate of the workspace; the release profile, the one setup builds: only the test targets compile
CARGO_JOBS ?= $(NPROC)
.PHONY: rust-test
rust-test: setup
	source flow/env.sh && cargo test --workspace --release --locked --no-fail-fast -q -j$(CARGO_JOBS)

# docs/ci_budget.md from the time records of a run (CI_BUDGET_TIME: its build/reports/time; CI_BUDGET_RUN: how the
# doc names that run)
CI_BUDGET_TIME ?= $(BUILD)/reports/time
CI_BUDGET_RUN  ?= the records in $(CI_BUDGET_TIME)
.PHONY: ci-budget
ci-budget:
	$(PYTHON) flow/ci_budget.py write --time-dir $(CI_BUDGET_TIME) --run "$(CI_BUDGET_RUN)"

clean:
	rm -rf $(BUILD) target
