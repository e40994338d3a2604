# Our logic cells beside the kit's 3.3 V twins (the sizing targets of tests/cases/twins.toml), and the sequential
# cells beside theirs in the flop bench (CLK->Q, setup and the other constraints; its kit Liberty figures from
# kit-hvl's tables). flow/twins.py extracts each twin's GDS with Magic through the same flow/magic/ext.tcl as ours
# (build/run/twin/kit/<cell>/), runs its own ngspice bench on both (build/run/twin/), writes
# build/reports/twin/<cell>.json and regenerates the committed docs/twins.md. It is the one step that extracts and
# simulates the kit's cells: the XOR comparison below and the tests read its extractions and reports.
# tests/test_twins.py judges the reports against tests/unmet.toml. `make twins-sizing`: the schematic sizing hint.

KIT_HVL    ?= $(abspath $(TOP)/../shared/kit-hvl)
export GUARDCELL_KIT_HVL := $(KIT_HVL)
# our extracted netlists and Magic LEFs (the width in sites) of every logic cell; a cell not drawn is reported missing
TWIN_DEPS  := flow/twins.py flow/signoff.py flow/fullrail.py flow/magic/ext.tcl flow/magic/common.tcl tests/cases/twins.toml $(SPEC) \
              $(wildcard cells/*/cell.toml cells/*/*.spice) $(wildcard $(KIT_HVL)/gds/*.gds) \
              $(foreach c,$(LOGIC),$(BUILD)/run/ext/$(c).done $(BUILD)/run/lef/$(c).done)
# the sequential cells in the flop bench: a step of their own (their CI stage comes after the logic cells'), with
# their extractions and LEFs and kit-hvl's tables of the kit's own Liberty figures; none without a sequential cell
TWIN_FLOP_DONE := $(if $(SEQUENTIAL),$(BUILD)/run/twin_flop.done)
TWIN_FLOP_DEPS := $(filter-out $(BUILD)/run/ext/% $(BUILD)/run/lef/%,$(TWIN_DEPS)) \
                  $(foreach c,$(SEQUENTIAL),$(BUILD)/run/ext/$(c).done $(BUILD)/run/lef/$(c).done) \
                  $(wildcard $(KIT_HVL)/hvl_tt.csv $(KIT_HVL)/hvl_flop_constraints.csv)

.PHONY: twins twins-sizing
twins: $(BUILD)/run/twin.done $(TWIN_FLOP_DONE)
$(BUILD)/run/twin.done: $(TWIN_DEPS)
	@mkdir -p $(dir $@)
	$(PYTHON) flow/twins.py run $(LOGIC)
	touch $@
$(BUILD)/run/twin_flop.done: $(TWIN_FLOP_DEPS)
	@mkdir -p $(dir $@)
	$(PYTHON) flow/twins.py run $(SEQUENTIAL)
	touch $@

twins-sizing: $(BUILD)/run/twin.done
	$(PYTHON) flow/twins.py sizing

library: twins

# The XOR/XNOR comparison report (docs/xor_compare.md): our XOR/XNOR cells beside the kit's 3.3 V pair (extracted and
# CDL), sky130_fd_sc_hd at 1.8 V and Table I of Performance Analysis of XOR and XNOR Gates Using Different Logic
# Styles (section III) -> docs/xor_compare.md (committed; a comparison, never a gate). Our extracted netlists are used
# where they exist; until a cell is drawn its schematic stands in.
COMPARE_DEPS := flow/xor_compare.py tests/cases/xor_compare.toml $(TWIN_DEPS) $(wildcard $(KIT_HVL)/cdl/*.cdl)

.PHONY: xor-compare
xor-compare: $(BUILD)/run/xor_compare.done
# after the twins: it reads their kit extractions (build/run/twin/kit/) and, for a cell the twins measured in the
# same sequence bench, the extracted figures of ours and of the kit pair from build/reports/twin/<cell>.json
$(BUILD)/run/xor_compare.done: $(COMPARE_DEPS) $(BUILD)/run/twin.done
	@mkdir -p $(dir $@)
	$(PYTHON) flow/xor_compare.py run
	touch $@

library: xor-compare
