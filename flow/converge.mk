# Convergence of the time-step policy (tech/char.toml, flow/converge.py): every logic cell re-simulated at the tables'
# corners and centre at [converge] finer times finer steps (gc-char cell --sample --step-scale), and at the policy's
# own steps on the same sample (to prove the reference that much finer by its time points), each in its own run
# folder; judged against the cell's characterisation -> build/reports/converge/<cell>.json. The rule marks the step
# done on pass and on a judged miss (exit 1, the report names it); 2 = could not judge.

CONV_DIR   := $(BUILD)/converge
CONV_SCALE := $(shell $(PYTHON) -c 'import sys, tomllib; print(1.0 / float(tomllib.load(open(sys.argv[1], "rb"))["converge"]["finer"]))' tech/char.toml 2>/dev/null)
CONV_DONE  := $(foreach c,$(LOGIC),$(BUILD)/run/converge/$(c).done)

define conv_rules
$(CONV_DIR)/finer/$(PREFIX)$(1).json: $(GC_CHAR) tech/char.toml cells/$(1)/cell.toml cells/$(1)/$(PREFIX)$(1).spice \
                                      $(call char_netlist,$(1)) $(SPEC)
	@test -n "$(CONV_SCALE)" || { echo "tech/char.toml: [converge] finer is missing or not a number" >&2; exit 2; }
	source flow/env.sh && $(GC_CHAR) cell $(1) --netlist $(CHAR_NETLIST) --sample --step-scale $(CONV_SCALE) \
	  --run $(BUILD)/run/converge/finer/$(1) --out $(CONV_DIR)/finer
$(CONV_DIR)/policy/$(PREFIX)$(1).json: $(GC_CHAR) tech/char.toml cells/$(1)/cell.toml cells/$(1)/$(PREFIX)$(1).spice \
                                       $(call char_netlist,$(1)) $(SPEC)
	source flow/env.sh && $(GC_CHAR) cell $(1) --netlist $(CHAR_NETLIST) --sample \
	  --run $(BUILD)/run/converge/policy/$(1) --out $(CONV_DIR)/policy
$(BUILD)/run/converge/$(1).done: $(CONV_DIR)/finer/$(PREFIX)$(1).json $(CONV_DIR)/policy/$(PREFIX)$(1).json \
                                 $(CHAR_DIR)/$(PREFIX)$(1).json flow/converge.py tech/char.toml
	@mkdir -p $$(dir $$@)
	@$(PYTHON) flow/converge.py check --cell $(1) --fine $(CONV_DIR)/finer/$(PREFIX)$(1).json \
	  --coarse-sample $(CONV_DIR)/policy/$(PREFIX)$(1).json --report $(BUILD)/reports/converge/$(1).json; \
	  rc=$$$$?; if [ $$$$rc -ge 2 ]; then exit $$$$rc; fi; touch $$@
endef
$(foreach c,$(LOGIC),$(eval $(call conv_rules,$(c))))

.PHONY: converge
converge: $(CONV_DONE)
	$(PYTHON) flow/signoff.py gate converge $(LOGIC)

library: $(CONV_DONE)
