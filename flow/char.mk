# Characterisation (crates/gc-char, libngspice): one worker process per cell (`make -j2 char` runs two cells at
# once), each one ngspice session for every Liberty corner of the spec; then the merge writes
# build/lib/guardcell__<corner>.lib, guardcell.v and guardcell.cdl. `make lib-update` copies them into lib/.
# ngspice loads a model file trimmed at run time to the two devices (build/run/char/<cell>/models_<process>.spice,
# crates/gc-char/src/models.rs). Each cell's report gives total and ngspice solve time (figure "total/solve s").
# CHAR_NETLIST=extracted (default: build/ext/<rc>/, Magic-extracted with parasitics) or schematic (cells/<cell>/). A
# schematic's devices carry no diffusion geometry (ad/as/pd/ps): their drain and source nodes hold no capacitance, on
# which the time-step policy's error control (tech/char.toml) lets ngspice's step collapse, and gc-char stops at the
# policy's limit of time points; the schematic mode serves only netlists that carry that geometry.

CHAR_NETLIST ?= extracted
GC_CHAR      := $(CARGO_BIN)/gc-char
CHAR_DIR     := $(BUILD)/char
CHAR_SRC     := $(wildcard crates/gc-char/src/*.rs) crates/gc-char/Cargo.toml crates/gc-char/build.rs
# every cell is characterised and merged: tap and fill (no devices), logic cells, sequential cells
# (crates/gc-char/src/seqchar.rs; their results judged from build/char by tests/test_char_seq.py)
CHAR_CELLS   := $(CELLS)
CHAR_STAMPS  := $(foreach c,$(CHAR_CELLS),$(CHAR_DIR)/$(PREFIX)$(c).json)
CHAR_LIB     := $(BUILD)/lib/.done

$(GC_CHAR): $(CHAR_SRC) Cargo.lock
	source flow/env.sh && cargo build --release --locked -q -p gc-char
	touch $@

# the extracted netlists come from the `ext` step (flow/signoff.mk) for the drawn cells (logic and sequential)
cell_netlist = $(if $(filter extracted,$(CHAR_NETLIST)),$(BUILD)/run/ext/$(1).done,cells/$(1)/$(PREFIX)$(1).spice)
# a cell with pass inputs is characterised through copies of the spec's driving cell ([block.sdc] driving_cell) with
# the same kind of netlist (crates/gc-char/src/pass.rs): a logic cell's characterisation depends on that one's too
CHAR_DRIVER := $(patsubst $(PREFIX)%,%,$(shell $(PYTHON) -c 'import sys, tomllib; \
                 print(tomllib.load(open(sys.argv[1], "rb"))["block"]["sdc"]["driving_cell"])' $(SPEC) 2>/dev/null))
char_netlist = $(if $(filter $(1),$(DRAWN)),$(call cell_netlist,$(1)) $(if $(filter $(CHAR_DRIVER),$(LOGIC)),$(call cell_netlist,$(CHAR_DRIVER))))

define char_cell_rule
$(CHAR_DIR)/$(PREFIX)$(1).json: $(GC_CHAR) cells/$(1)/cell.toml cells/$(1)/$(PREFIX)$(1).spice $(call char_netlist,$(1)) $(SPEC)
	source flow/env.sh && $(GC_CHAR) cell $(1) --netlist $(CHAR_NETLIST) --out $(CHAR_DIR) --report
endef
$(foreach c,$(CHAR_CELLS),$(eval $(call char_cell_rule,$(c))))

$(CHAR_LIB): $(CHAR_STAMPS)
	$(GC_CHAR) merge --in $(CHAR_DIR) --out $(BUILD)/lib $(CHAR_CELLS)
	touch $@

.PHONY: char lib-update char-report
char: $(CHAR_LIB)

# the report: characterisation time per cell, delays and leakage beside the kit's hvl cells (simulated with the
# independent bench at the report point), and the bench gate per cell and corner read from the bench jobs' reports
# (flow/bench.mk, build/reports/resim/<cell>_<corner>.json); build/reports/char/summary.md
ifeq ($(strip $(BENCH_DONE)),)
  ifneq ($(MAKECMDGOALS),clean)
    $(error char-report: no bench jobs (BENCH_DONE, flow/bench.mk): the report reads their reports)
  endif
endif
CHAR_REPORT := $(BUILD)/reports/char/summary.md
$(CHAR_REPORT): $(CHAR_LIB) $(BENCH_DONE) $(wildcard lib/*.lib) $(wildcard tests/bench/*.py)
	source flow/env.sh && $(PYTHON) tests/bench/report.py --cells $(LOGIC) $(SEQUENTIAL) > /dev/null
char-report: $(CHAR_REPORT)

# the committed views lib/guardcell__<corner>.lib, lib/guardcell.v, lib/guardcell.cdl from build/lib
lib-update: $(CHAR_LIB)
	cp $(BUILD)/lib/*.lib $(BUILD)/lib/guardcell.v $(BUILD)/lib/guardcell.cdl lib/

library: char char-report
