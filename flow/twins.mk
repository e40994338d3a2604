# Our logic cells beside the kit's 3.3 V twins (issue 5 sizing targets). flow/twins.py extracts each twin's GDS with
# Magic through the same flow/magic/ext.tcl as ours (build/run/twin/kit/<cell>/), runs its own ngspice bench on both
# (build/run/twin/), writes build/reports/twin/<cell>.json and regenerates the committed docs/twins.md.
# tests/test_twins.py judges the reports against tests/unmet.toml. `make twins-sizing`: the schematic sizing hint.

KIT_HVL    ?= $(abspath $(TOP)/../shared/kit-hvl)
export GUARDCELL_KIT_HVL := $(KIT_HVL)
# our extracted netlists and Magic LEFs (the width in sites) of every logic cell; a cell not drawn is reported missing
TWIN_DEPS  := flow/twins.py flow/signoff.py flow/fullrail.py flow/magic/ext.tcl tests/cases/twins.toml $(SPEC) \
              $(wildcard cells/*/cell.toml cells/*/*.spice) $(wildcard $(KIT_HVL)/gds/*.gds) \
              $(foreach c,$(LOGIC),$(BUILD)/run/ext/$(c).done $(BUILD)/run/lef/$(c).done)

.PHONY: twins twins-sizing
twins: $(BUILD)/run/twin.done
$(BUILD)/run/twin.done: $(TWIN_DEPS)
	@mkdir -p $(dir $@)
	$(PYTHON) flow/twins.py run
	touch $@

twins-sizing: $(BUILD)/run/twin.done
	$(PYTHON) flow/twins.py sizing

library: twins
