# Per-cell sign-off: LVS (the cell; for drawn cells, logic and sequential, also the cell between two taps),
# extraction with parasitics, extracted-function check (logic and sequential cells), LEF, LEF check, view equivalence
# (the cell; for drawn cells also its two arrangements), and for drawn cells the library CDL (lib/guardcell.cdl)
# checked by both LVS tools: Netgen against the Magic extraction as a block's LVS reads it (lvscdl), KLayout with
# OpenROAD-flow-scripts' sky130hd deck (lvs_klayout).
# Each step and cell runs in build/run/<step>/<cell>/ and writes build/reports/<step>/<cell>.json; the stamp
# build/run/<step>/<cell>.done records that the step ran (a failing gate still writes its report; the tests and the
# `lvs`, `ext`, ... targets below fail on it). `make -j2 lvs` runs the cells in parallel.

SIGNOFF    := $(PYTHON) flow/signoff.py
CELL_DIR    = $(BUILD)/cells/$(1)/$(PREFIX)$(1)
SO_COMMON  := flow/signoff.py flow/fullrail.py flow/magic/common.tcl $(SPEC)
SO_STEPS   := lvs ext extsim lef lefcheck views
LVS_CELLS  := $(CELLS)
EXT_CELLS  := $(DRAWN)
# the extracted-function check: logic cells (their functions) and sequential cells (SEQUENTIAL, kind = "sequential":
# the input sequence of their [ff] table)
EXTSIM_CELLS := $(LOGIC) $(SEQUENTIAL)
LEF_CELLS  := $(CELLS)
VIEW_CELLS := $(CELLS)
# the extracted-function check drives every input through the spec's driving cell ([block.sdc] driving_cell): its
# extraction comes first
EXT_DRIVER := $(patsubst $(PREFIX)%,%,$(shell $(PYTHON) -c 'import sys, tomllib; \
                print(tomllib.load(open(sys.argv[1], "rb"))["block"]["sdc"]["driving_cell"])' $(SPEC) 2>/dev/null))

# run a step; exit 0 (pass) and 1 (gate failed, report written) both mark the step done; 2 = could not run
define so_run
	@mkdir -p $(dir $@)
	@$(SIGNOFF) $(1) $(2); rc=$$?; if [ $$rc -ge 2 ]; then exit $$rc; fi; touch $@
endef

# per-cell rules (explicit: the cell name appears twice in the layout path)
define so_cell_rules
$(BUILD)/run/lvs/$(1).done: $(call CELL_DIR,$(1)).mag $(call CELL_DIR,$(1)).gds cells/$(1)/cell.toml \
                            cells/$(1)/$(PREFIX)$(1).spice flow/magic/ext.tcl $(SO_COMMON)
	$$(call so_run,lvs,$(1))
$(BUILD)/run/lvstaps/$(1).done: $(BUILD)/arrays/$(1)/taps.mag $(call CELL_DIR,$(1)).mag cells/$(1)/cell.toml \
                                cells/$(1)/$(PREFIX)$(1).spice flow/magic/ext.tcl $(SO_COMMON)
	$$(call so_run,lvstaps,$(1))
$(BUILD)/run/lvscdl/$(1).done: $(call CELL_DIR,$(1)).mag lib/guardcell.cdl cells/$(1)/cell.toml flow/magic/ext.tcl \
                               flow/netgen/lvs_block.tcl flow/netgen/kit_fets.spice $(SO_COMMON)
	$$(call so_run,lvscdl,$(1))
$(BUILD)/run/ext/$(1).done: $(call CELL_DIR,$(1)).mag cells/$(1)/cell.toml flow/magic/ext.tcl $(SO_COMMON)
	$$(call so_run,ext,$(1))
$(BUILD)/run/extsim/$(1).done: $(BUILD)/run/ext/$(1).done $(EXT_DRIVER:%=$(BUILD)/run/ext/%.done) cells/$(1)/cell.toml \
                               cells/$(1)/$(PREFIX)$(1).spice $(SO_COMMON)
	$$(call so_run,extsim,$(1))
$(BUILD)/run/lef/$(1).done: $(call CELL_DIR,$(1)).mag cells/$(1)/cell.toml flow/magic/lef.tcl $(SO_COMMON)
	$$(call so_run,lef,$(1))
$(BUILD)/run/lefcheck/$(1).done: $(BUILD)/run/lef/$(1).done $(call CELL_DIR,$(1)).gds flow/klayout/lef_check.py \
                                 $(SO_COMMON)
	$$(call so_run,lefcheck,$(1))
$(BUILD)/run/views/$(1).done: $(call CELL_DIR,$(1)).mag $(call CELL_DIR,$(1)).gds cells/$(1)/cell.toml \
                              flow/magic/gds_write.tcl flow/magic/ext.tcl flow/klayout/xor_views.py $(SO_COMMON)
	$$(call so_run,views,$(1))
$(BUILD)/run/viewsarr/$(1).done: $(BUILD)/arrays/$(1)/taps.mag $(BUILD)/arrays/$(1)/taps.gds \
                                 $(BUILD)/arrays/$(1)/array.mag $(BUILD)/arrays/$(1)/array.gds cells/$(1)/cell.toml \
                                 flow/magic/gds_write.tcl flow/magic/ext.tcl flow/klayout/xor_views.py $(SO_COMMON)
	$$(call so_run,viewsarr,$(1))
endef
$(foreach c,$(CELLS),$(eval $(call so_cell_rules,$(c))))

# KLayout LVS (flow/klayout/lvs_kl.py): the cell's GDS against lib/guardcell.cdl and the regenerated
# build/lib/guardcell.cdl with $FLOW_HOME/platforms/sky130hd/lvs/sky130hd.lylvs -> build/reports/lvs_klayout/<cell>.json
LVSKL_CELLS := $(DRAWN)
define lvskl_rule
$(BUILD)/run/lvs_klayout/$(1).done: $(call CELL_DIR,$(1)).gds lib/guardcell.cdl $(CHAR_LIB) cells/$(1)/cell.toml flow/signoff.py \
                                    flow/klayout/lvs_kl.py
	@mkdir -p $$(dir $$@)
	@$(PYTHON) flow/klayout/lvs_kl.py $(1); rc=$$$$?; if [ $$$$rc -ge 2 ]; then exit $$$$rc; fi; touch $$@
endef
$(foreach c,$(LVSKL_CELLS),$(eval $(call lvskl_rule,$(c))))

# The library LEF: Magic's cell LEFs concatenated in the order of CELLS, and the SITE LEF from the row template.
$(BUILD)/lef/guardcell.lef: $(foreach c,$(LEF_CELLS),$(BUILD)/run/lef/$(c).done) tech/rules.toml $(SO_COMMON)
	$(SIGNOFF) lefcat $(LEF_CELLS) --out-dir $(BUILD)/lef

LVS_DONE     := $(foreach c,$(LVS_CELLS),$(BUILD)/run/lvs/$(c).done) \
                $(foreach c,$(EXT_CELLS),$(BUILD)/run/lvstaps/$(c).done) \
                $(foreach c,$(EXT_CELLS),$(BUILD)/run/lvscdl/$(c).done)
EXT_DONE     := $(foreach c,$(EXT_CELLS),$(BUILD)/run/ext/$(c).done)
EXTSIM_DONE  := $(foreach c,$(EXTSIM_CELLS),$(BUILD)/run/extsim/$(c).done)
LEF_DONE     := $(foreach c,$(LEF_CELLS),$(BUILD)/run/lef/$(c).done) $(BUILD)/lef/guardcell.lef
LEFCHECK_DONE:= $(foreach c,$(LEF_CELLS),$(BUILD)/run/lefcheck/$(c).done)
VIEWS_DONE   := $(foreach c,$(VIEW_CELLS),$(BUILD)/run/views/$(c).done) \
                $(foreach c,$(EXT_CELLS),$(BUILD)/run/viewsarr/$(c).done)
LVSKL_DONE   := $(foreach c,$(LVSKL_CELLS),$(BUILD)/run/lvs_klayout/$(c).done)
SIGNOFF_DONE := $(LVS_DONE) $(EXT_DONE) $(EXTSIM_DONE) $(LEF_DONE) $(LEFCHECK_DONE) $(VIEWS_DONE) $(LVSKL_DONE)

.PHONY: lvs ext extsim lef lefcheck views lvs-klayout signoff lef-update
# each target fails when a cell's gate failed (the report says why)
lvs: $(LVS_DONE)
	$(PYTHON) flow/signoff.py gate lvs $(LVS_CELLS)
	$(PYTHON) flow/signoff.py gate lvstaps $(EXT_CELLS)
	$(PYTHON) flow/signoff.py gate lvscdl $(EXT_CELLS)
ext: $(EXT_DONE)
	$(PYTHON) flow/signoff.py gate ext $(EXT_CELLS)
extsim: $(EXTSIM_DONE)
	$(PYTHON) flow/signoff.py gate extsim $(EXTSIM_CELLS)
lef: $(LEF_DONE)
	$(PYTHON) flow/signoff.py gate lef $(LEF_CELLS)
lefcheck: $(LEFCHECK_DONE)
	$(PYTHON) flow/signoff.py gate lefcheck $(LEF_CELLS)
views: $(VIEWS_DONE)
	$(PYTHON) flow/signoff.py gate views $(VIEW_CELLS)
	$(PYTHON) flow/signoff.py gate viewsarr $(EXT_CELLS)
lvs-klayout: $(LVSKL_DONE)
	$(PYTHON) flow/signoff.py gate lvs_klayout $(LVSKL_CELLS)
signoff: lvs ext extsim lef lefcheck views lvs-klayout

# must-fail cases of the full-rail gate (tests/damage/rail_damage.py edits copies, tests/cases/rail_damage.toml; cells
# with feedback devices, found by their schematics) -> build/reports/damage/rail_<cell>_<source>_<case>.json; fails
# when a case was not caught
.PHONY: rail-damage
rail-damage: $(EXT_DONE) tests/damage/rail_damage.py tests/cases/rail_damage.toml $(SO_COMMON)
	$(PYTHON) tests/damage/rail_damage.py

# must-fail cases of the sequential extracted-function check (tests/damage/extsim_damage.py): each patch under
# tests/cases/extsim_damage/<cell>/ applied to a copy of the cell's schematic must fail it, the unpatched copy pass,
# a garbled and a missing netlist stop it -> build/reports/damage/extsim_<cell>_<case>.json
EXTDMG_DONE := $(foreach c,$(SEQUENTIAL),$(BUILD)/run/extsim_damage/$(c).done)
define extdmg_rule
$(BUILD)/run/extsim_damage/$(1).done: cells/$(1)/cell.toml cells/$(1)/$(PREFIX)$(1).spice \
                                      tests/damage/extsim_damage.py $(wildcard tests/cases/extsim_damage/$(1)/*.patch) \
                                      $(EXT_DRIVER:%=$(BUILD)/run/ext/%.done) $(SO_COMMON)
	@mkdir -p $$(dir $$@)
	@$(PYTHON) tests/damage/extsim_damage.py $(1); rc=$$$$?; if [ $$$$rc -ge 2 ]; then exit $$$$rc; fi; touch $$@
endef
$(foreach c,$(SEQUENTIAL),$(eval $(call extdmg_rule,$(c))))
.PHONY: extsim-damage
extsim-damage: $(EXTDMG_DONE)
library: $(EXTDMG_DONE)

# lib/guardcell.lef and lib/guardcell_site.lef are committed: refresh them from the regenerated ones
lef-update: $(BUILD)/lef/guardcell.lef
	cp $(BUILD)/lef/guardcell.lef $(BUILD)/lef/guardcell_site.lef lib/

# `make library` runs every step (the tests judge the reports)
library: $(SIGNOFF_DONE)
