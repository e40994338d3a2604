# Library-wide checks that are not per sign-off tool: the not-a-copy XOR against the kit's cells.

# The kit's cells: GDS and LEF side by side (the check sizes each MACRO from its LEF and takes its GDS in that box).
# Folders and files are passed as they are: a missing one is the check's nokit (exit 3), never an empty list.
KIT_HVL   ?= $(abspath $(TOP)/../shared/kit-hvl)
KIT_GDS   := $(KIT_HVL)/gds \
             $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
             $(PDK_ROOT)/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds
KIT_LEF   := $(KIT_HVL)/lef \
             $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef \
             $(PDK_ROOT)/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef
CELL_GDS  := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(PREFIX)$(c).gds)
NOTACOPY_DEPS := flow/klayout/notacopy.py flow/worst.py tech/notacopy.toml tech/rules.toml tests/cases/twins.toml \
                 $(wildcard $(KIT_HVL)/gds/*.gds $(KIT_HVL)/lef/*.lef $(KIT_HVL)/lef/*.tlef)

# exit 0 (pass) and 1 (a cell failed, its report written: the tests judge it) mark the check done; 2 (could not
# run) and 3 (nokit) stop make. With .ONESHELL the recipe is one script: the exit is tested, not left to the last line.
# the stamp names the set of cells it checked, so that a build of more cells (a later CI stage) checks again
NOTACOPY_DONE := $(BUILD)/reports/notacopy/.done-$(firstword $(shell echo $(CELLS) | md5sum))

.PHONY: notacopy
notacopy: $(NOTACOPY_DONE)
$(NOTACOPY_DONE): $(CELL_GDS) $(NOTACOPY_DEPS)
	$(PYTHON) flow/klayout/notacopy.py --ours $(CELL_GDS) --kit-gds $(KIT_GDS) --kit-lef $(KIT_LEF) \
	  --twins tests/cases/twins.toml --reports $(BUILD)/reports/notacopy; rc=$$?
	if [ $$rc -ge 2 ]; then exit $$rc; fi; touch $@

library: notacopy
