# Library-wide checks that are not per sign-off tool: the not-a-copy XOR against the kit's cells.

KIT_HVL   ?= $(abspath $(TOP)/../shared/kit-hvl)
KIT_GDS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds \
             $(PDK_ROOT)/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds \
             $(wildcard $(KIT_HVL)/gds/*.gds)
CELL_GDS  := $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(PREFIX)$(c).gds)

# the stamp names the set of cells it checked, so that a build of more cells (a later CI stage) checks again
NOTACOPY_DONE := $(BUILD)/reports/notacopy/.done-$(firstword $(shell echo $(CELLS) | md5sum))

.PHONY: notacopy
notacopy: $(NOTACOPY_DONE)
$(NOTACOPY_DONE): $(CELL_GDS) flow/klayout/notacopy.py
	$(PYTHON) flow/klayout/notacopy.py --ours $(CELL_GDS) --kit $(KIT_GDS) --reports $(BUILD)/reports/notacopy
	touch $@

library: notacopy
