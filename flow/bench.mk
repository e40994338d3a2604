# The independent bench (tests/bench: its own decks, ngspice in batch mode): one job per logic cell and Liberty corner
# (the spec's corners used for timing or leakage) re-simulates the committed lib/guardcell__<corner>.lib at the
# table's four corners and centre (tests/bench/session.py SPOT_POINTS): every arc and side state, every input's
# capacitance, every leakage state. Each job runs in build/run/bench/<cell>_<corner>/ and writes
# build/reports/resim/<cell>_<corner>.json (verdict and measurements); the stamp build/run/resim/<cell>_<corner>.done
# records that it ran. The tests and the char report read the reports and never simulate them again.
# `make bench` runs the jobs and fails when a report fails.

BENCH_PY      := $(addprefix tests/bench/,resim.py bench.py passin.py checks.py liberty.py session.py)
BENCH_CORNERS := $(shell GUARDCELL_SPEC=$(SPEC) $(PYTHON) tests/bench/resim.py corners 2>/dev/null)
# a cell with pass inputs is driven through copies of the spec's driving cell ([block.sdc] driving_cell) with the
# same kind of netlist: every job waits for that one's extraction too
BENCH_DRIVER  := $(patsubst $(PREFIX)%,%,$(shell $(PYTHON) -c 'import sys, tomllib; \
                   print(tomllib.load(open(sys.argv[1], "rb"))["block"]["sdc"]["driving_cell"])' $(SPEC) 2>/dev/null))
ifeq ($(strip $(BENCH_CORNERS)),)
  ifneq ($(MAKECMDGOALS),clean)
    $(error bench: no Liberty corner read from the spec $(SPEC))
  endif
endif

bench_done = $(BUILD)/run/resim/$(1)_$(2).done
BENCH_DONE := $(foreach c,$(LOGIC),$(foreach k,$(BENCH_CORNERS),$(call bench_done,$(c),$(k))))

# exit 0 (pass) and 1 (the Liberty failed, report written) both mark the job done; 2 = could not run. One '@', on
# the first line: with .ONESHELL it silences the whole recipe
define bench_rule
$(call bench_done,$(1),$(2)): lib/$(PREFIX)$(2).lib $(BENCH_PY) cells/$(1)/cell.toml cells/$(1)/$(PREFIX)$(1).spice \
                              $(BUILD)/run/ext/$(1).done $(BENCH_DRIVER:%=$(BUILD)/run/ext/%.done) \
                              $(BENCH_DRIVER:%=cells/%/cell.toml) $(SPEC)
	@mkdir -p $$(dir $$@)
	source flow/env.sh && $(PYTHON) tests/bench/resim.py run $(1) $(2); rc=$$$$?
	if [ $$$$rc -ge 2 ]; then exit $$$$rc; fi; touch $$@
endef
$(foreach c,$(LOGIC),$(foreach k,$(BENCH_CORNERS),$(eval $(call bench_rule,$(c),$(k)))))

# Sequential cells (cells/<cell>/cell.toml kind = "sequential", found by folder): one job per cell and Liberty corner
# as well, tests/bench/seq.py through resim.py (its own decks and bisection searches of the constraints; the report
# also holds the job's transients and seconds). Its netlist: the extracted one of the corner's rc (the cell's
# extraction stamp), else the schematic.
BENCH_SEQ     := $(SEQUENTIAL)
BENCH_SEQ_PY  := $(BENCH_PY) tests/bench/seq.py tests/cases/seq_bench.toml
define bench_seq_rule
$(call bench_done,$(1),$(2)): lib/$(PREFIX)$(2).lib $(BENCH_SEQ_PY) cells/$(1)/cell.toml cells/$(1)/$(PREFIX)$(1).spice \
                              $(BUILD)/run/ext/$(1).done $(SPEC)
	@mkdir -p $$(dir $$@)
	source flow/env.sh && $(PYTHON) tests/bench/resim.py run $(1) $(2); rc=$$$$?
	if [ $$$$rc -ge 2 ]; then exit $$$$rc; fi; touch $$@
endef
$(foreach c,$(BENCH_SEQ),$(foreach k,$(BENCH_CORNERS),$(eval $(call bench_seq_rule,$(c),$(k)))))
BENCH_DONE    += $(foreach c,$(BENCH_SEQ),$(foreach k,$(BENCH_CORNERS),$(call bench_done,$(c),$(k))))

.PHONY: bench
bench: $(BENCH_DONE)
	$(PYTHON) tests/bench/resim.py gate $(LOGIC) $(BENCH_SEQ)

library: $(BENCH_DONE)
