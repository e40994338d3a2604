# guardcell architecture and contracts

This file fixes the names, paths and interfaces that the parts of the build share. Each part may
grow inside its own folder; a change to anything written here changes this file in the same commit.

## Repo layout

| path | what | written by |
|---|---|---|
| tech/rules.toml | the rule table: layers, kit rules with names and values, row template, tap policy | hand |
| docs/row.md | the row template and tap policy in words (values are in tech/rules.toml) | hand |
| crates/gc-geom | rule-table loader, geometry core (rects, polygons, cells, instances), GDS (gds21) and Magic .mag writers | Rust |
| crates/gc-cells | cell generators (tap_N, fill_1, inv_1, nand2_1), test arrangements, damaged copies; binary `gc-cells` | Rust |
| crates/gc-char | characteriser (libngspice), Liberty / Verilog / CDL writers; binary `gc-char` | Rust |
| cells/<cell>/cell.toml | intent: kind, function, pins, width in sites | hand |
| cells/<cell>/<cell>.spice | hand-written schematic (never derived from layout) | hand |
| flow/magic, flow/klayout, flow/netgen, flow/openroad, flow/yosys | tool scripts in the tools' own languages | hand |
| flow/*.mk | Make fragments included by the top Makefile, one per area | hand |
| blocks/eq4 | the 4-bit equality comparator: RTL, block config, SDC template | hand |
| lib/ | committed views: guardcell.lef (cells), guardcell_site.lef (SITE), guardcell__<corner>.lib, guardcell.v, guardcell.cdl | generated, committed |
| tests/ | pytest suite (`tests/test_*.py`), tests/cases (inputs we write), tests/fixtures (files from elsewhere), tests/unmet.toml | hand |
| build/ | every generated file and run folder (git-ignored) | make |

## Cells

Names: `guardcell__tap_2` (tap cell, N = width in sites), `guardcell__fill_1`, `guardcell__inv_1`,
`guardcell__nand2_1`. Cell folder names are the short names: cells/tap_2, cells/fill_1, cells/inv_1,
cells/nand2_1.

Schematic subcircuit pin order (as the kit's cells): inputs in alphabetical order, then
`VGND VNB VPB VPWR`, then outputs. Example: `.subckt guardcell__nand2_1 A B VGND VNB VPB VPWR Y`.
Devices are instantiated as subcircuits: `XMN0 Y A n0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5`
(W and L in um). The library CDL (lib/guardcell.cdl, written by gc-char from the schematics) writes the same
devices as M-cards with the bare model names of KLayout's sky130hd LVS deck: `MMN0 Y A n0 VNB nfet_g5v0d10v5
w=0.75 l=0.5`. The Verilog models (lib/guardcell.v) have the power pins as inputs under `USE_POWER_PINS`, and
an output is x unless VPWR is 1 and VGND is 0. The tap cell ties its n-tap to VPWR and its p-tap to VGND and has pins VPWR, VGND only.
fill_1 has VPWR, VGND, VPB, VNB and no devices.

## Build outputs (all under build/)

| path | what |
|---|---|
| build/cells/<cell>/<name>.gds, .mag | the Rust views of one cell (name = guardcell__<cell>) |
| build/arrays/<cell>/taps.{gds,mag} | the cell between two tap cells (top cell `<name>_taps`) |
| build/arrays/<cell>/array.{gds,mag} | abutment array: cell beside itself and its mirror, two rows flipped to share a rail, taps at both ends (top cell `<name>_array`); rows: tap, cell, cell, mirrored cell, tap, with a flipped row above (sharing VPWR) and one below (sharing VGND); for tap_2: tap, fill, tap, mirrored tap, mirrored fill, tap |
| build/arrays/<cell>/stagger.{gds,mag} | staggered arrangement (top `<name>_stagger`): four rows flipped to share VGND and VPWR whose tap cells do not line up; the cell (fill_1 for tap_2) beside taps on both sides in rows r0/r2, partner rows rm1/r1 with taps at every site offset from them and inv_1/nand2_1 beside each partner tap; checked by the four DRC steps like taps/array |
| build/damage/<case>/ | damaged copies for the must-fail gates |
| build/run/<step>/<cell>/ | one run folder per worker and step |
| build/reports/<step>/<cell>.json | machine-readable result of each gate: {"cell","step","pass":bool,"figure":...,"detail":...} |
| build/ext/<corner-rc>/<name>.spice | Magic-extracted netlist with parasitic caps, for characterisation (one Magic extraction, written under every rc name of the spec's corners) |
| build/lef/<name>.lef | Magic-written LEF per cell (lib/guardcell.lef is their concatenation, committed) |
| build/lef/guardcell.lef, guardcell_site.lef | the regenerated library LEF and SITE LEF (`make lef-update` copies them to lib/) |
| build/run/<step>/<cell>.done | stamp: the sign-off step ran for the cell (its report says pass or fail) |
| build/lib/ | regenerated Liberty, Verilog, CDL (compared with lib/ by the tests) |
| build/reports/lvscdl/<cell>.json | Netgen: a logic cell's Magic extraction against lib/guardcell.cdl, read as the block LVS reads it (flow/netgen/lvs_block.tcl after flow/netgen/kit_fets.spice) |
| build/reports/lvs_klayout/<cell>.json | KLayout: a logic cell's GDS against lib/guardcell.cdl and build/lib/guardcell.cdl with $FLOW_HOME/platforms/sky130hd/lvs/sky130hd.lylvs (run-time copy, unchanged; flow/klayout/lvs_kl.py) |
| build/char/<name>.json | gc-char's per-cell results (every Liberty corner), merged into build/lib by `gc-char merge` |
| build/blocks/eq4/ | the block run (`make block`, flow/block.mk) |
| build/reports/block/eq4_<check>.json | the block's gates: equiv_syn, route, equiv_routed, sta_<corner>, sta, drc_magic, drc_mr, drc_lydrc, drc_table, lvs |

## Sign-off values

Every corner, unit, threshold, table index, limit, SDC value, derate, corner-RC pair and tolerance
comes from `../shared/spec/signoff.toml` (path overridable with `GUARDCELL_SPEC`). Code and tests read
it; none retypes a number from it.

## Tools and the kit

Tools are found on PATH (magic, netgen, klayout, ngspice/libngspice, openroad, sta, yosys). The kit is
`$PDK_ROOT/sky130A`. A missing or empty kit stops every flow with a message containing `nokit`.
KLayout Python scripts run with `$PYTHON_EXE` (it has the klayout module); fallback `python3`.
Kit and flow files a tool needs (magicrc, decks, setup files, tech LEF) are copied at run time into
the run folder under build/, never into the repo.

## Reports

Each gate writes build/reports/<step>/<cell>.json. `tests/signoff_table.py` prints the table
(cell x check, result and figure) that CI shows.
