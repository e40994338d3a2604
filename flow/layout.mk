# Layout: the cells from the Rust generators and their DRC sign-off.
#   make cells        build/cells/<cell>/guardcell__<cell>.{gds,mag}, build/arrays/<cell>/{taps,array,stagger}.{gds,mag}
#   make drc          the four DRC steps on every cell (per-cell stamps build/run/<step>/<cell>.done, reports
#                     build/reports/<step>/<cell>.json); fails if any report fails. `make -j2 drc` runs cells in parallel.
#   make drc-damage   the must-fail damaged copies, made by tests/damage/damage_drc.py and checked by the unchanged
#                     steps (build/damage/<case>/, build/reports/damage/<case>.json)
# A failing gate still writes its report and marks its stamp done (exit 1); a step that cannot run (exit 2) stops.

GC_CELLS_BIN := $(CARGO_BIN)/gc-cells
LAYOUT_SRC   := $(wildcard crates/gc-geom/src/*.rs crates/gc-cells/src/*.rs) crates/gc-geom/Cargo.toml \
                crates/gc-cells/Cargo.toml Cargo.lock
LAYOUT_STAMP := $(BUILD)/cells/.done
DRC_STEPS    := drc_magic drc_mr drc_lydrc drc_table
DRC_RUN      := $(PYTHON) flow/klayout/drc_run.py
DRC_COMMON   := flow/klayout/drc_run.py $(LAYOUT_STAMP)
DRC_DONE     := $(foreach s,$(DRC_STEPS),$(foreach c,$(CELLS),$(BUILD)/run/$(s)/$(c).done))

.PHONY: cells drc drc-damage

$(GC_CELLS_BIN): $(LAYOUT_SRC)
	source flow/env.sh && cargo build --release --locked -q -p gc-cells
	@touch $@

# the stamp takes the time the run started, so that it is never newer than the views the run writes (a view newer
# than the stamp is up to date; with the stamp newer, make would take every view, and all that reads it, as remade)
$(LAYOUT_STAMP): $(GC_CELLS_BIN) tech/rules.toml $(CELL_SRC)
	mkdir -p $(dir $@) && touch $@.start
	$(GC_CELLS_BIN) --tech tech/rules.toml --cells-dir cells --out $(BUILD)
	@mv $@.start $@

# every view file is made by the generator run
define layout_cell_rules
$(BUILD)/cells/$(1)/$(PREFIX)$(1).gds $(BUILD)/cells/$(1)/$(PREFIX)$(1).mag \
$(BUILD)/arrays/$(1)/taps.gds $(BUILD)/arrays/$(1)/taps.mag \
$(BUILD)/arrays/$(1)/array.gds $(BUILD)/arrays/$(1)/array.mag \
$(BUILD)/arrays/$(1)/stagger.gds $(BUILD)/arrays/$(1)/stagger.mag: $(LAYOUT_STAMP) ;
endef
$(foreach c,$(CELLS),$(eval $(call layout_cell_rules,$(c))))

cells: $(LAYOUT_STAMP)

define drc_step_rules
$(BUILD)/run/$(1)/%.done: $(DRC_COMMON) $(2)
	@mkdir -p $$(dir $$@)
	@$(DRC_RUN) $(1) $$* --build $(BUILD); rc=$$$$?; if [ $$$$rc -ge 2 ]; then exit $$$$rc; fi; touch $$@
endef
$(eval $(call drc_step_rules,drc_magic,flow/magic/drc.tcl flow/magic/common.tcl))
$(eval $(call drc_step_rules,drc_mr,))
$(eval $(call drc_step_rules,drc_lydrc,))
$(eval $(call drc_step_rules,drc_table,flow/klayout/rule_table_drc.py tech/rules.toml))

drc: $(DRC_DONE)
	@$(PYTHON) -c 'import json,sys; bad=[p for p in sys.argv[1:] if not json.load(open(p))["pass"]]; \
	  print("drc: %d reports, %d failed %s" % (len(sys.argv)-1, len(bad), " ".join(bad))); sys.exit(1 if bad else 0)' \
	  $(foreach s,$(DRC_STEPS),$(foreach c,$(CELLS),$(BUILD)/reports/$(s)/$(c).json))

drc-damage: $(LAYOUT_STAMP) tests/damage/damage_drc.py flow/klayout/drc_run.py
	$(PYTHON) tests/damage/damage_drc.py --build $(BUILD)

# `make library` runs every step (the tests judge the reports); `make drc` fails on a failed report
library: $(DRC_DONE)
