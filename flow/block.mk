# Every routed block: each folder blocks/<block>/ with a config.toml (found by folder, never by name) goes
# Yosys -> OpenROAD (floorplan, taps, PDN, timing-driven placement and routing) -> OpenRCX -> OpenSTA (setup at the
# timing corners, hold at the hold corners) -> merged GDS
# -> block DRC (Magic, kit mr deck, FEOL copy of sky130A.lydrc, rule-table check) and Magic/Netgen LVS.
# Everything of a block lands in build/blocks/<block>/ (files named after its top module); each gate writes
# build/reports/block/<block>_<check>.json. A failing gate still writes its report and marks its step done (exit 1);
# a step that cannot run (exit 2) stops.
# `make block` runs every block, `make block-<block>` one; each ends with blockflow.py gate over the block's reports,
# which fails the target when a report is missing or failed without its row in tests/unmet.toml (`make block-gate`
# is `make block`).
#
# Inputs may be pointed elsewhere (development stand-ins): BLOCK_LIB (Liberty, Verilog models, CDL, LEFs),
# GUARDCELL_RULES (rule table), BLOCK_CELL_GDS (the cells' GDS), BLOCKS_DIR (the folder of block folders).

BLOCKS_DIR   ?= $(TOP)/blocks
export GUARDCELL_BLOCKS := $(BLOCKS_DIR)
BLOCKS       := $(patsubst $(BLOCKS_DIR)/%/config.toml,%,$(wildcard $(BLOCKS_DIR)/*/config.toml))
ifneq ($(STAGE),)
  BLOCKS     := $(filter $(shell $(PYTHON) flow/stages.py blocks --upto $(STAGE)),$(BLOCKS))
endif
BLK_REP      := $(BUILD)/reports/block
# where flow/blockspice.py writes its reports (read here by the blocks' verdict only)
BLK_BS_REP   := $(BUILD)/reports/blockspice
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
BLK_DRC_CHECKS := drc_magic drc_mr drc_lydrc drc_table

# "corner rc rule-file" for every timing corner of the spec (read, never retyped)
BLK_CORNER_LINES := $(shell GUARDCELL_SPEC=$(SPEC) $(PYTHON) flow/openroad/blockflow.py corners 2>/dev/null | tr ' ' ':')
BLK_CORNERS  := $(foreach l,$(BLK_CORNER_LINES),$(word 1,$(subst :, ,$(l))))
# the same for every hold corner (use "timing-hold"): hold STA on its Liberty and the SPEF of its rc
BLK_HOLD_LINES := $(shell GUARDCELL_SPEC=$(SPEC) $(PYTHON) flow/openroad/blockflow.py corners --hold 2>/dev/null | tr ' ' ':')
BLK_HOLD_CORNERS := $(foreach l,$(BLK_HOLD_LINES),$(word 1,$(subst :, ,$(l))))
BLK_ALL_LINES := $(BLK_CORNER_LINES) $(BLK_HOLD_LINES)
BLK_RCS      := $(sort $(foreach l,$(BLK_ALL_LINES),$(word 2,$(subst :, ,$(l)))))
blk_rc_of     = $(word 2,$(subst :, ,$(firstword $(filter $(1):%,$(BLK_ALL_LINES)))))
blk_rules_of  = $(firstword $(foreach l,$(BLK_ALL_LINES),$(if $(filter $(1),$(word 2,$(subst :, ,$(l)))),$(word 3,$(subst :, ,$(l))))))
BLK_TIMING_LIBS := $(foreach c,$(BLK_CORNERS),$(BLOCK_LIB)/$(PREFIX)$(c).lib)
# "corner liberty corner liberty ...": what OpenROAD reads for timing-driven placement and routing
BLK_LIB_DICT := $(foreach c,$(BLK_CORNERS),$(c) $(BLOCK_LIB)/$(PREFIX)$(c).lib)

# STA against SPICE on the extracted block (flow/blockspice.py): the bench's corners (tests/cases/block_spice.toml)
# with their rc, and the driving cell whose extracted netlist drives every input
BLK_BS_LINES   := $(shell GUARDCELL_SPEC=$(SPEC) $(PYTHON) flow/blockspice.py corners 2>/dev/null | tr ' ' ':')
BLK_BS_CORNERS := $(foreach l,$(BLK_BS_LINES),$(word 1,$(subst :, ,$(l))))
BLK_BS_RCS     := $(sort $(foreach l,$(BLK_BS_LINES),$(word 2,$(subst :, ,$(l)))))
BLK_BS_DRIVER  := $(shell GUARDCELL_SPEC=$(SPEC) $(PYTHON) flow/blockspice.py driver 2>/dev/null)

# pass (0) and gate failed (1) both mark a step done; 2 = could not run
define blk_run
	@mkdir -p $(dir $@); $(1); rc=$$?; if [ $$rc -ge 2 ]; then exit $$rc; fi; touch $@
endef

# ------------------------------------------------------------------------------------------------ each block's top and RTL
# blockflow.py info checks config.toml's [block] top and rtl against the files (a listed file missing, the top
# defined in none or in two of them) and stops naming them: a broken block folder stops make before anything runs.
define blk_read
blk_info_$(1) := $$(shell $(BLOCKFLOW) info --block $(1) 2>&1)
ifneq ($$(.SHELLSTATUS),0)
  $$(error $$(blk_info_$(1)))
endif
BLK_TOP_$(1) := $$(word 1,$$(blk_info_$(1)))
BLK_RTL_$(1) := $$(wordlist 2,999,$$(blk_info_$(1)))
endef
ifneq ($(MAKECMDGOALS),clean)
$(foreach b,$(BLOCKS),$(eval $(call blk_read,$(b))))
endif

.PHONY: block block-gate $(foreach b,$(BLOCKS),block-$(b))

# ------------------------------------------------------------------------------------------------ one block's rules
# $(1) block (folder), $(2) its build folder, $(3) its top module
define blk_rules
BLK_DEPS_$(1) := $(BLOCKS_DIR)/$(1)/config.toml flow/openroad/blockflow.py $(GUARDCELL_RULES) $(SPEC)

# --- synthesis: dfflibmap maps flip-flops onto the Liberty's flip-flop cells, abc -liberty the logic onto its logic
# cells, both from the Liberty of the spec's synthesis corner (blockflow.py synth_corner); the cells that are neither
# logic nor sequential cells (cells/*/cell.toml kind) are dont_use; a techmap that blockflow.py writes from the
# Liberty maps Yosys's XOR and XNOR gates onto a two-output XOR cell (abc cannot use a cell with two outputs). blockflow stops
# (exit 2) when that Liberty offers abc fewer than three logic cell classes, naming the file.
$(2)/synth_cfg.tcl: $$(BLK_DEPS_$(1)) $(wildcard cells/*/cell.toml) $(BLK_TIMING_LIBS)
	@mkdir -p $(2)
	$(BLOCKFLOW) synth --lib-dir $(BLOCK_LIB) --out $$@ --map $(2)/synth_map.v

# A fresh TMPDIR: Yosys caches the Liberty's SCL there keyed on its path, and takes a cache file written in the
# same second as the Liberty for current (a stale cell set). It must stay short: yosys-abc hangs with a long
# TMPDIR (45 characters) where TERM is unset, as under CI.
$(2)/$(3).syn.v: $(BLK_RTL_$(1)) flow/yosys/synth.tcl $(2)/synth_cfg.tcl $(BLOCK_LIB)/guardcell.v
	@mkdir -p $(2)
	tmp=$$$$(mktemp -d /tmp/gcys.XXXXXX); \
	BLOCK_TOP=$(3) BLOCK_RTL="$(BLK_RTL_$(1))" SYNTH_CFG=$(2)/synth_cfg.tcl CELL_V=$(BLOCK_LIB)/guardcell.v \
	  OUT_V=$$@ OUT_STAT=$(2)/synth_stat.txt TMPDIR=$$$$tmp yosys -q -c flow/yosys/synth.tcl \
	  -l $(2)/synth.log; rc=$$$$?; rm -rf $$$$tmp; exit $$$$rc

# The netlist equals the RTL: simulation (every vector up to 16 input bits, else a fixed-seed count of random ones:
# tests/cases/equiv.toml) and a proof (Yosys miter, ABC iprove), for the mapped and for the routed netlist.
$(2)/equiv_syn.done: $(2)/$(3).syn.v $(BLOCK_LIB)/guardcell.v flow/yosys/equiv_sim.py tests/cases/equiv.toml
	$$(call blk_run,$(PYTHON) flow/yosys/equiv_sim.py --top $(3) --rtl $(BLK_RTL_$(1)) --netlist $$< \
	  --models $(BLOCK_LIB)/guardcell.v --run $(2)/equiv_syn --report $(BLK_REP)/$(1)_equiv_syn.json)

$(2)/equiv_formal_syn.done: $(2)/$(3).syn.v $(BLOCK_LIB)/guardcell.v flow/yosys/equiv_formal.py
	$$(call blk_run,$(PYTHON) flow/yosys/equiv_formal.py --top $(3) --rtl $(BLK_RTL_$(1)) --netlist $$< \
	  --models $(BLOCK_LIB)/guardcell.v --run $(2)/equiv_formal_syn --report $(BLK_REP)/$(1)_equiv_formal_syn.json)

# --- place and route (timing-driven: the Liberty of every timing corner and the block SDC)
$(2)/cfg.tcl: $$(BLK_DEPS_$(1))
	@mkdir -p $(2)
	$(BLOCKFLOW) tcl --block $(1) --out $$@

$(2)/$(3).sdc: $$(BLK_DEPS_$(1))
	@mkdir -p $(2)
	$(BLOCKFLOW) sdc --block $(1) --out $$@

$(2)/sky130_fd_sc_hd__nom.tlef: $(TECH_LEF_SRC)
	@mkdir -p $(2)
	cp $$< $$@

$(2)/pnr.done: $(2)/$(3).syn.v $(2)/cfg.tcl $(2)/$(3).sdc $(2)/sky130_fd_sc_hd__nom.tlef $(BLOCK_LIB)/guardcell_site.lef \
               $(BLOCK_LIB)/guardcell.lef $(BLK_TIMING_LIBS) flow/openroad/pnr.tcl
	( cd $(2) && BLOCK_CFG=cfg.tcl TECH_LEF=sky130_fd_sc_hd__nom.tlef SITE_LEF=$(BLOCK_LIB)/guardcell_site.lef \
	  CELL_LEF=$(BLOCK_LIB)/guardcell.lef NETLIST=$(3).syn.v SDC=$(3).sdc LIBERTY="$(BLK_LIB_DICT)" OUT_DIR=. \
	  $(OPENROAD) $(TOP)/flow/openroad/pnr.tcl > pnr.log 2>&1 ) || { tail -30 $(2)/pnr.log; exit 2; }
	touch $$@

$(2)/route.done: $(2)/pnr.done
	$$(call blk_run,$(BLOCKFLOW) route --block $(1) --def $(2)/$(3).def --lef $(BLOCK_LIB)/guardcell.lef \
	  --drt $(2)/drt.json --report $(BLK_REP)/$(1)_route.json)

$(2)/equiv_routed.done: $(2)/pnr.done $(BLOCK_LIB)/guardcell.v flow/yosys/equiv_sim.py tests/cases/equiv.toml
	$$(call blk_run,$(PYTHON) flow/yosys/equiv_sim.py --top $(3) --rtl $(BLK_RTL_$(1)) \
	  --netlist $(2)/$(3).routed_sim.v --models $(BLOCK_LIB)/guardcell.v --run $(2)/equiv_routed \
	  --report $(BLK_REP)/$(1)_equiv_routed.json)

$(2)/equiv_formal_routed.done: $(2)/pnr.done $(BLOCK_LIB)/guardcell.v flow/yosys/equiv_formal.py
	$$(call blk_run,$(PYTHON) flow/yosys/equiv_formal.py --top $(3) --rtl $(BLK_RTL_$(1)) \
	  --netlist $(2)/$(3).routed_sim.v --models $(BLOCK_LIB)/guardcell.v --run $(2)/equiv_formal_routed \
	  --report $(BLK_REP)/$(1)_equiv_formal_routed.json)

# --- STA at every timing corner (setup) and every hold corner (hold)
$(2)/sta.done: $(foreach c,$(BLK_CORNERS),$(2)/sta_$(c).done) $(foreach c,$(BLK_HOLD_CORNERS),$(2)/hold_$(c).done)
	$$(call blk_run,$(BLOCKFLOW) stasum --block $(1) --reports-dir $(BLK_REP))

# --- merged GDS
$(2)/stream.lyt: $(2)/sky130_fd_sc_hd__nom.tlef $(BLOCK_LIB)/guardcell_site.lef $(BLOCK_LIB)/guardcell.lef \
                 flow/openroad/stream.py $(wildcard $(BLK_LYT_SRC))
	$(PYTHON) flow/openroad/stream.py lyt --template $(BLK_LYT_SRC) \
	  --lef $(2)/sky130_fd_sc_hd__nom.tlef $(BLOCK_LIB)/guardcell_site.lef $(BLOCK_LIB)/guardcell.lef --out $$@

$(2)/$(3).gds: $(2)/pnr.done $(2)/stream.lyt $(BLOCK_CELL_GDS) flow/openroad/stream.py
	@test -f "$(BLK_DEF2GDS)" || { echo "nokit: no def2stream.py under FLOW_HOME='$(FLOW_HOME)'" >&2; exit 2; }
	( cd $(2) && klayout -zz -rd design_name=$(3) -rd in_def=$(3).def -rd in_files="$(BLOCK_CELL_GDS)" \
	  -rd seal_file= -rd out_file=$(3).stream.gds -rd tech_file=stream.lyt -rd layer_map= \
	  -r $(BLK_DEF2GDS) > stream.log 2>&1 ) || { tail -20 $(2)/stream.log; exit 2; }
	$(PYTHON) flow/openroad/stream.py pins --gds $(2)/$(3).stream.gds --out $$@ --lyt $(2)/stream.lyt \
	  --layers $$$$($(BLOCKFLOW) layers --block $(1) --tech-lef $(2)/sky130_fd_sc_hd__nom.tlef)

# --- DRC: the cells' four checkers (flow/klayout/drc_run.py, flow/magic/drc.tcl), each in its own run folder
$(2)/drc_%.done: $(2)/$(3).gds flow/klayout/drc_run.py flow/magic/drc.tcl flow/magic/common.tcl flow/klayout/rule_table_drc.py \
                 $(GUARDCELL_RULES)
	$$(call blk_run,$(BLOCKFLOW) drc --block $(1) --top $(3) --step drc_$$* --gds $$< \
	  --run $(2)/drc_$$* --report $(BLK_REP)/$(1)_drc_$$*.json)

# --- LVS: Magic extraction read after flow/netgen/kit_fets.spice, Netgen against the routed netlist + CDL
$(2)/lvs.done: $(2)/$(3).gds $(2)/pnr.done $(BLOCK_LIB)/guardcell.cdl flow/netgen/lvs_block.tcl \
               flow/netgen/kit_fets.spice flow/magic/ext.tcl flow/magic/common.tcl
	$$(call blk_run,$(BLOCKFLOW) lvs --block $(1) --top $(3) --gds $(2)/$(3).gds \
	  --verilog $(2)/$(3).routed_pg.v --cdl $(BLOCK_LIB)/guardcell.cdl --run $(2)/lvs \
	  --report $(BLK_REP)/$(1)_lvs.json)

# --- STA against ngspice on Magic's flat extraction of the merged GDS, per worst path, end edge and bench corner
# (build/reports/blockspice/<block>_<corner>.json; its must-fail copies in build/reports/damage/)
$(2)/blockspice.done: $(2)/$(3).gds $(2)/pnr.done $(2)/$(3).sdc $(foreach r,$(BLK_BS_RCS),$(2)/$(3).$(r).spef) \
    $(foreach c,$(BLK_BS_CORNERS),$(BLOCK_LIB)/$(PREFIX)$(c).lib) $(BUILD)/run/ext/$(BLK_BS_DRIVER).done \
    $(CARGO_BIN)/gc-char flow/blockspice.py flow/openroad/blockspice_sta.tcl flow/magic/ext.tcl flow/magic/common.tcl flow/chains.py \
    flow/signoff.py flow/fullrail.py flow/worst.py flow/openroad/blockflow.py tests/cases/block_spice.toml $(SPEC)
	$$(call blk_run,$(PYTHON) flow/blockspice.py run --block $(1) --lib-dir $(BLOCK_LIB))

BLK_DONE_$(1) := $(2)/equiv_syn.done $(2)/equiv_formal_syn.done $(2)/route.done $(2)/equiv_routed.done \
                 $(2)/equiv_formal_routed.done $(2)/sta.done $(2)/lvs.done \
                 $(foreach s,$(BLK_DRC_CHECKS),$(2)/$(s).done) $(2)/blockspice.done
BLK_REPORTS_$(1) := $(foreach r,equiv_syn equiv_formal_syn route equiv_routed equiv_formal_routed \
                      $(foreach c,$(BLK_CORNERS),sta_$(c)) $(foreach c,$(BLK_HOLD_CORNERS),hold_$(c)) sta lvs \
                      $(BLK_DRC_CHECKS),$(BLK_REP)/$(1)_$(r).json)
# every report of the block: its gates' and blockspice's per bench corner
BLK_ALL_REPORTS_$(1) := $$(BLK_REPORTS_$(1)) $(foreach c,$(BLK_BS_CORNERS),$(BLK_BS_REP)/$(1)_$(c).json)
block-$(1): $$(BLK_DONE_$(1))
	$(BLOCKFLOW) gate --title "block $(1)" $$(BLK_ALL_REPORTS_$(1)) && echo "block $(1): done (reports in $(BLK_REP))"
endef

# OpenRCX: one SPEF per rc corner that a timing or hold corner names (spec [corners.*].rc, rule file from spec [rc])
# $(1) block, $(2) build folder, $(3) top, $(4) rc
define blk_rcx_rule
$(2)/$(3).$(4).spef: $(2)/pnr.done flow/openroad/rcx.tcl
	( cd $(2) && ODB=$(3).odb RC=$(4) RCX_RULES=$(call blk_rules_of,$(4)) SPEF=$(3).$(4).spef \
	  $(OPENROAD) $(TOP)/flow/openroad/rcx.tcl > rcx_$(4).log 2>&1 ) || { tail -20 $(2)/rcx_$(4).log; exit 2; }
endef

# OpenSTA at one timing corner: $(1) block, $(2) build folder, $(3) top, $(4) corner. OpenSTA's exit status and log
# go to blockflow.py sta with the figures: an OpenSTA error (a garbled SDC, a missing SPEF) or warning fails the gate
# (report written, step done), never stops make; last run's figures are removed first so they are never read again.
define blk_sta_rule
$(2)/sta_$(4).done: $(2)/$(3).$(call blk_rc_of,$(4)).spef $(2)/$(3).sdc $(BLOCK_LIB)/$(PREFIX)$(4).lib \
                    flow/openroad/sta.tcl flow/openroad/annotation.tcl flow/openroad/blockflow.py $(2)/pnr.done
	( cd $(2) && rm -f sta_$(4).json sta_$(4).rpt sta_$(4).rpt.annotation sta_$(4).exit && \
	  LIBERTY=$(BLOCK_LIB)/$(PREFIX)$(4).lib NETLIST=$(3).routed.v TOP=$(3) \
	  SPEF=$(3).$(call blk_rc_of,$(4)).spef SDC=$(3).sdc CORNER=$(4) RC=$(call blk_rc_of,$(4)) \
	  FIGURES=sta_$(4).json REPORT=sta_$(4).rpt sta -no_init -exit $(TOP)/flow/openroad/sta.tcl > sta_$(4).log 2>&1; \
	  echo $$$$? > sta_$(4).exit ) || exit 2
	$$(call blk_run,$(BLOCKFLOW) sta --block $(1) --corner $(4) --figures $(2)/sta_$(4).json --log $(2)/sta_$(4).log \
	  --sta-exit "$$$$(cat $(2)/sta_$(4).exit)" --report $(BLK_REP)/$(1)_sta_$(4).json)
endef

# OpenSTA hold at one hold corner (flow/openroad/hold.tcl): the corner's Liberty, the SPEF of its rc, the block SDC
# (hold uncertainty, -early derate); blockflow.py hold judges the run (exit status and log as for sta) and the clocked
# paths' hold slack, or reports "no clocked path: hold not judged" when the netlist holds no instance of a sequential
# Liberty cell. $(1) block, $(2) build folder, $(3) top, $(4) corner
define blk_hold_rule
$(2)/hold_$(4).done: $(2)/$(3).$(call blk_rc_of,$(4)).spef $(2)/$(3).sdc $(BLOCK_LIB)/$(PREFIX)$(4).lib \
                     flow/openroad/hold.tcl flow/openroad/annotation.tcl flow/openroad/blockflow.py $(2)/pnr.done
	( cd $(2) && rm -f hold_$(4).json hold_$(4).rpt hold_$(4).rpt.annotation hold_$(4).exit && \
	  LIBERTY=$(BLOCK_LIB)/$(PREFIX)$(4).lib NETLIST=$(3).routed.v TOP=$(3) \
	  SPEF=$(3).$(call blk_rc_of,$(4)).spef SDC=$(3).sdc CORNER=$(4) RC=$(call blk_rc_of,$(4)) \
	  FIGURES=hold_$(4).json REPORT=hold_$(4).rpt sta -no_init -exit $(TOP)/flow/openroad/hold.tcl > hold_$(4).log 2>&1; \
	  echo $$$$? > hold_$(4).exit ) || exit 2
	$$(call blk_run,$(BLOCKFLOW) hold --block $(1) --corner $(4) --figures $(2)/hold_$(4).json --log $(2)/hold_$(4).log \
	  --sta-exit "$$$$(cat $(2)/hold_$(4).exit)" --netlist $(2)/$(3).routed.v \
	  --liberty $(BLOCK_LIB)/$(PREFIX)$(4).lib --report $(BLK_REP)/$(1)_hold_$(4).json)
endef

$(foreach b,$(BLOCKS),\
  $(eval $(call blk_rules,$(b),$(BUILD)/blocks/$(b),$(BLK_TOP_$(b))))\
  $(foreach r,$(BLK_RCS),$(eval $(call blk_rcx_rule,$(b),$(BUILD)/blocks/$(b),$(BLK_TOP_$(b)),$(r))))\
  $(foreach c,$(BLK_CORNERS),$(eval $(call blk_sta_rule,$(b),$(BUILD)/blocks/$(b),$(BLK_TOP_$(b)),$(c))))\
  $(foreach c,$(BLK_HOLD_CORNERS),$(eval $(call blk_hold_rule,$(b),$(BUILD)/blocks/$(b),$(BLK_TOP_$(b)),$(c)))))

# Every block's gates run first (a failed gate marks its step done), then one verdict over every block's reports: one
# block's failed gate never stops another block's gates, and `make block` (so `make library`, so CI) fails when a gate
# failed without its row in tests/unmet.toml (blockflow.py gate: tests/signoff_table.py listed, the table's rule).
block: $(foreach b,$(BLOCKS),$(BLK_DONE_$(b)))
	$(BLOCKFLOW) gate --title "block" $(foreach b,$(BLOCKS),$(BLK_ALL_REPORTS_$(b))) && echo "block: $(BLOCKS) done"

block-gate: block

# `make library` runs the blocks once lib/ holds the cells' views (the tests judge the blocks' reports).
ifneq ($(wildcard $(BLOCK_LIB)/guardcell.lef),)
library: block
endif
