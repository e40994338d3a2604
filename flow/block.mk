# The routed block blocks/eq4: Yosys -> OpenROAD (floorplan, taps, PDN, placement, fill, routing) -> OpenRCX
# -> OpenSTA -> merged GDS -> block DRC (Magic, kit mr deck, FEOL copy of sky130A.lydrc, rule-table check) and
# Magic/Netgen LVS. Everything lands in build/blocks/eq4/; each gate writes build/reports/block/eq4_<check>.json.
# A failing gate still writes its report and marks its step done (exit 1); a step that cannot run (exit 2) stops.
# `make block` runs it all; `make block-gate` fails when any block report failed.
#
# Inputs may be pointed elsewhere (development stand-ins): BLOCK_LIB (Liberty, Verilog models, CDL, LEFs),
# GUARDCELL_RULES (rule table), BLOCK_CELL_GDS (the cells' GDS).

BLOCK        ?= eq4
BLK          := $(BUILD)/blocks/$(BLOCK)
BLK_REP      := $(BUILD)/reports/block
BLOCK_LIB    ?= $(TOP)/lib
GUARDCELL_RULES ?= $(TOP)/tech/rules.toml
export GUARDCELL_RULES
BLOCK_CELL_GDS ?= $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(PREFIX)$(c).gds)
# FLOW_HOME (OpenROAD-flow-scripts' flow/ folder: def2stream.py and the sky130hd .lyt) comes from the environment.
BLK_LYT_SRC  := $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyt
BLK_DEF2GDS  := $(FLOW_HOME)/util/def2stream.py
BLOCKFLOW    := $(PYTHON) $(TOP)/flow/openroad/blockflow.py
OPENROAD     := OMP_WAIT_POLICY=PASSIVE openroad -exit -threads 2 -no_init
TECH_LEF_SRC := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
BLK_RTL      := $(wildcard blocks/$(BLOCK)/*.v)
BLK_LEFS     := $(BLK)/sky130_fd_sc_hd__nom.tlef $(BLOCK_LIB)/guardcell_site.lef $(BLOCK_LIB)/guardcell.lef
BLK_DEPS     := blocks/$(BLOCK)/config.toml flow/openroad/blockflow.py $(GUARDCELL_RULES) $(SPEC)

# "corner rc rule-file" for every timing corner of the spec (read, never retyped)
BLK_CORNER_LINES := $(shell GUARDCELL_SPEC=$(SPEC) $(PYTHON) flow/openroad/blockflow.py corners 2>/dev/null | tr ' ' ':')
BLK_CORNERS  := $(foreach l,$(BLK_CORNER_LINES),$(word 1,$(subst :, ,$(l))))
BLK_RCS      := $(sort $(foreach l,$(BLK_CORNER_LINES),$(word 2,$(subst :, ,$(l)))))
blk_rc_of     = $(word 2,$(subst :, ,$(filter $(1):%,$(BLK_CORNER_LINES))))
blk_rules_of  = $(firstword $(foreach l,$(BLK_CORNER_LINES),$(if $(filter $(1),$(word 2,$(subst :, ,$(l)))),$(word 3,$(subst :, ,$(l))))))

# pass (0) and gate failed (1) both mark a step done; 2 = could not run
define blk_run
	@mkdir -p $(dir $@); $(1); rc=$$?; if [ $$rc -ge 2 ]; then exit $$rc; fi; touch $@
endef

.PHONY: block block-gate block-synth block-pnr block-sta block-gds block-drc block-lvs

# ------------------------------------------------------------------------------------------------ synthesis
# abc -liberty maps to the Liberty of the spec's synthesis corner (blockflow.py synth_corner); the cells that are
# not logic cells (cells/*/cell.toml kind) are dont_use. blockflow stops (exit 2) when that Liberty offers abc
# fewer than three logic cell classes, naming the file.
BLK_TIMING_LIBS := $(foreach c,$(BLK_CORNERS),$(BLOCK_LIB)/$(PREFIX)$(c).lib)

$(BLK)/synth_cfg.tcl: $(BLK_DEPS) $(wildcard cells/*/cell.toml) $(BLK_TIMING_LIBS)
	@mkdir -p $(BLK)
	$(BLOCKFLOW) synth --lib-dir $(BLOCK_LIB) --out $@

# A fresh TMPDIR: Yosys caches the Liberty's SCL there keyed on its path, and takes a cache file written in the
# same second as the Liberty for current (a stale cell set). It must stay short: yosys-abc hangs with a long
# TMPDIR (45 characters) where TERM is unset, as under CI.
$(BLK)/$(BLOCK).syn.v: $(BLK_RTL) flow/yosys/synth.tcl $(BLK)/synth_cfg.tcl $(BLOCK_LIB)/guardcell.v
	@mkdir -p $(BLK)
	tmp=$$(mktemp -d /tmp/gcys.XXXXXX); \
	BLOCK_TOP=$(BLOCK) BLOCK_RTL="$(BLK_RTL)" SYNTH_CFG=$(BLK)/synth_cfg.tcl CELL_V=$(BLOCK_LIB)/guardcell.v \
	  OUT_V=$@ OUT_STAT=$(BLK)/synth_stat.txt TMPDIR=$$tmp yosys -q -c flow/yosys/synth.tcl \
	  -l $(BLK)/synth.log; rc=$$?; rm -rf $$tmp; exit $$rc

$(BLK)/equiv_syn.done: $(BLK)/$(BLOCK).syn.v $(BLOCK_LIB)/guardcell.v flow/yosys/equiv_sim.py
	$(call blk_run,$(PYTHON) flow/yosys/equiv_sim.py --top $(BLOCK) --rtl $(BLK_RTL) --netlist $< \
	  --models $(BLOCK_LIB)/guardcell.v --run $(BLK)/equiv_syn --report $(BLK_REP)/$(BLOCK)_equiv_syn.json)

block-synth: $(BLK)/equiv_syn.done

# ------------------------------------------------------------------------------------------------ place and route
$(BLK)/cfg.tcl: $(BLK_DEPS)
	@mkdir -p $(BLK)
	$(BLOCKFLOW) tcl --block $(BLOCK) --out $@

$(BLK)/$(BLOCK).sdc: $(BLK_DEPS)
	@mkdir -p $(BLK)
	$(BLOCKFLOW) sdc --block $(BLOCK) --out $@

$(BLK)/sky130_fd_sc_hd__nom.tlef: $(TECH_LEF_SRC)
	@mkdir -p $(BLK)
	cp $< $@

$(BLK)/pnr.done: $(BLK)/$(BLOCK).syn.v $(BLK)/cfg.tcl $(BLK_LEFS) flow/openroad/pnr.tcl
	( cd $(BLK) && BLOCK_CFG=cfg.tcl TECH_LEF=sky130_fd_sc_hd__nom.tlef SITE_LEF=$(BLOCK_LIB)/guardcell_site.lef \
	  CELL_LEF=$(BLOCK_LIB)/guardcell.lef NETLIST=$(BLOCK).syn.v OUT_DIR=. \
	  $(OPENROAD) $(TOP)/flow/openroad/pnr.tcl > pnr.log 2>&1 ) || { tail -30 $(BLK)/pnr.log; exit 2; }
	touch $@

$(BLK)/route.done: $(BLK)/pnr.done
	$(call blk_run,$(BLOCKFLOW) route --block $(BLOCK) --def $(BLK)/$(BLOCK).def --lef $(BLOCK_LIB)/guardcell.lef \
	  --drt $(BLK)/drt.json --report $(BLK_REP)/$(BLOCK)_route.json)

$(BLK)/equiv_routed.done: $(BLK)/pnr.done $(BLOCK_LIB)/guardcell.v flow/yosys/equiv_sim.py
	$(call blk_run,$(PYTHON) flow/yosys/equiv_sim.py --top $(BLOCK) --rtl $(BLK_RTL) \
	  --netlist $(BLK)/$(BLOCK).routed_sim.v --models $(BLOCK_LIB)/guardcell.v --run $(BLK)/equiv_routed \
	  --report $(BLK_REP)/$(BLOCK)_equiv_routed.json)

block-pnr: $(BLK)/route.done $(BLK)/equiv_routed.done

# ------------------------------------------------------------------------------------------------ OpenRCX, OpenSTA
# one SPEF per rc corner that a timing corner names (spec [corners.*].rc, rule file from spec [rc])
define blk_rcx_rule
$(BLK)/$(BLOCK).$(1).spef: $(BLK)/pnr.done flow/openroad/rcx.tcl
	( cd $(BLK) && ODB=$(BLOCK).odb RC=$(1) RCX_RULES=$(call blk_rules_of,$(1)) SPEF=$(BLOCK).$(1).spef \
	  $(OPENROAD) $(TOP)/flow/openroad/rcx.tcl > rcx_$(1).log 2>&1 ) || { tail -20 $(BLK)/rcx_$(1).log; exit 2; }
endef
$(foreach r,$(BLK_RCS),$(eval $(call blk_rcx_rule,$(r))))

define blk_sta_rule
$(BLK)/sta_$(1).done: $(BLK)/$(BLOCK).$(call blk_rc_of,$(1)).spef $(BLK)/$(BLOCK).sdc $(BLOCK_LIB)/$(PREFIX)$(1).lib \
                      flow/openroad/sta.tcl $(BLK)/pnr.done
	( cd $(BLK) && LIBERTY=$(BLOCK_LIB)/$(PREFIX)$(1).lib NETLIST=$(BLOCK).routed.v TOP=$(BLOCK) \
	  SPEF=$(BLOCK).$(call blk_rc_of,$(1)).spef SDC=$(BLOCK).sdc CORNER=$(1) RC=$(call blk_rc_of,$(1)) \
	  FIGURES=sta_$(1).json REPORT=sta_$(1).rpt sta -no_init -exit $(TOP)/flow/openroad/sta.tcl > sta_$(1).log 2>&1 ) \
	  || { tail -20 $(BLK)/sta_$(1).log; exit 2; }
	$$(call blk_run,$(BLOCKFLOW) sta --block $(BLOCK) --figures $(BLK)/sta_$(1).json \
	  --report $(BLK_REP)/$(BLOCK)_sta_$(1).json)
endef
$(foreach c,$(BLK_CORNERS),$(eval $(call blk_sta_rule,$(c))))

$(BLK)/sta.done: $(foreach c,$(BLK_CORNERS),$(BLK)/sta_$(c).done)
	$(call blk_run,$(BLOCKFLOW) stasum --block $(BLOCK) --reports-dir $(BLK_REP))

block-sta: $(BLK)/sta.done

# ------------------------------------------------------------------------------------------------ merged GDS
$(BLK)/stream.lyt: $(BLK_LEFS) flow/openroad/stream.py $(wildcard $(BLK_LYT_SRC))
	$(PYTHON) flow/openroad/stream.py lyt --template $(BLK_LYT_SRC) \
	  --lef $(BLK_LEFS) --out $@

$(BLK)/$(BLOCK).gds: $(BLK)/pnr.done $(BLK)/stream.lyt $(BLOCK_CELL_GDS) flow/openroad/stream.py
	@test -f "$(BLK_DEF2GDS)" || { echo "nokit: no def2stream.py under FLOW_HOME='$(FLOW_HOME)'" >&2; exit 2; }
	( cd $(BLK) && klayout -zz -rd design_name=$(BLOCK) -rd in_def=$(BLOCK).def -rd in_files="$(BLOCK_CELL_GDS)" \
	  -rd seal_file= -rd out_file=$(BLOCK).stream.gds -rd tech_file=stream.lyt -rd layer_map= \
	  -r $(BLK_DEF2GDS) > stream.log 2>&1 ) || { tail -20 $(BLK)/stream.log; exit 2; }
	$(PYTHON) flow/openroad/stream.py pins --gds $(BLK)/$(BLOCK).stream.gds --out $@ --lyt $(BLK)/stream.lyt \
	  --layers $$($(BLOCKFLOW) layers --block $(BLOCK) --tech-lef $(BLK)/sky130_fd_sc_hd__nom.tlef)

block-gds: $(BLK)/$(BLOCK).gds

# ------------------------------------------------------------------------------------------------ DRC
# The cells' four checkers (flow/klayout/drc_run.py, flow/magic/drc.tcl), each in its own run folder, on the
# merged GDS: Magic drc(full), the kit mr deck (feol, beol, offgrid), the FEOL copy of sky130A.lydrc and the
# rule-table check.
BLK_DRC_CHECKS := drc_magic drc_mr drc_lydrc drc_table
BLK_DRC_DONE   := $(foreach s,$(BLK_DRC_CHECKS),$(BLK)/$(s).done)

$(BLK)/drc_%.done: $(BLK)/$(BLOCK).gds flow/klayout/drc_run.py flow/magic/drc.tcl flow/klayout/rule_table_drc.py \
                   $(GUARDCELL_RULES)
	$(call blk_run,$(BLOCKFLOW) drc --block $(BLOCK) --top $(BLOCK) --step drc_$* --gds $< \
	  --run $(BLK)/drc_$* --report $(BLK_REP)/$(BLOCK)_drc_$*.json)

block-drc: $(BLK_DRC_DONE)

# ------------------------------------------------------------------------------------------------ LVS
$(BLK)/lvs.done: $(BLK)/$(BLOCK).gds $(BLK)/pnr.done $(BLOCK_LIB)/guardcell.cdl flow/netgen/lvs_block.tcl \
                 flow/netgen/kit_fets.spice \
                 flow/magic/ext.tcl
	$(call blk_run,$(BLOCKFLOW) lvs --block $(BLOCK) --top $(BLOCK) --gds $(BLK)/$(BLOCK).gds \
	  --verilog $(BLK)/$(BLOCK).routed_pg.v --cdl $(BLOCK_LIB)/guardcell.cdl --run $(BLK)/lvs \
	  --report $(BLK_REP)/$(BLOCK)_lvs.json)

block-lvs: $(BLK)/lvs.done

# ------------------------------------------------------------------------------------------------ all
BLK_DONE := $(BLK)/equiv_syn.done $(BLK)/route.done $(BLK)/equiv_routed.done \
            $(BLK)/sta.done $(BLK)/lvs.done $(BLK_DRC_DONE)

block: $(BLK_DONE)
	@echo "block $(BLOCK): done (reports in $(BLK_REP))"

BLK_REPORTS := $(foreach r,equiv_syn route equiv_routed $(foreach c,$(BLK_CORNERS),sta_$(c)) sta lvs $(BLK_DRC_CHECKS),\
                 $(BLK_REP)/$(BLOCK)_$(r).json)
block-gate: block
	$(BLOCKFLOW) gate $(BLK_REPORTS)

# `make library` runs the block once lib/ holds the cells' views (the tests judge the block's reports).
ifneq ($(wildcard $(BLOCK_LIB)/guardcell.lef),)
library: block
endif
