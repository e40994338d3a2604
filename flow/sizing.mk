# Device widths from RC equations, refined by simulation (crates/gc-char/src/sizing.rs): every cell with a
# cells/<cell>/sizing.toml (found by folder). `make sizing` rewrites each cell's report (the path its sizing.toml
# names, e.g. docs/cpl_sizing.md; a few minutes per cell, two ngspice workers); `make sizing SIZING_APPLY=1` also
# writes the refined widths into the cell's schematic; `make sizing-check` checks the committed reports against the
# current schematics (every section but the search; seconds; tests/test_sizing.py runs it too).

SIZED_CELLS := $(patsubst cells/%/sizing.toml,%,$(wildcard cells/*/sizing.toml))
SIZING_APPLY ?=

.PHONY: sizing sizing-check
sizing: $(GC_CHAR)
	source flow/env.sh
	for c in $(SIZED_CELLS); do $(GC_CHAR) size $$c $(if $(SIZING_APPLY),--apply) || exit 1; done

sizing-check: $(GC_CHAR)
	source flow/env.sh
	for c in $(SIZED_CELLS); do $(GC_CHAR) size $$c --check || exit 1; done
