# One-page datasheets (docs/datasheets/): flow/datasheet.py writes every cell's page, picture and the index from the
# committed views (lib/*.lib, lib/guardcell.lef, cells/*/cell.toml) and the built GDS (the pictures) into
# build/datasheets/; `make datasheets-update` copies them into the committed docs/datasheets/ (as lib-update does for
# lib/), so a build never hides a stale page. tests/test_datasheets.py requires the committed pages to equal a
# regeneration.

DATASHEET_DEPS := flow/datasheet.py flow/libcorners.py flow/signoff.py tests/bench/liberty.py tech/rules.toml $(SPEC) \
                  $(wildcard lib/*.lib) lib/guardcell.lef lib/guardcell_site.lef $(wildcard cells/*/cell.toml) \
                  $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(PREFIX)$(c).gds)

.PHONY: datasheets datasheets-update datasheets-check
datasheets: $(BUILD)/run/datasheets.done
$(BUILD)/run/datasheets.done: $(DATASHEET_DEPS)
	@mkdir -p $(dir $@)
	rm -rf $(BUILD)/datasheets
	$(PYTHON) flow/datasheet.py write --out $(BUILD)/datasheets
	touch $@

datasheets-update: datasheets
	rm -rf docs/datasheets && cp -r $(BUILD)/datasheets docs/datasheets

# compare the committed pages with a regeneration (no file in docs/ is touched)
datasheets-check: $(DATASHEET_DEPS)
	$(PYTHON) flow/datasheet.py check

library: datasheets
