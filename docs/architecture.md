# guardcell architecture and contracts

This file fixes the names, paths and interfaces that the parts of the build share. Each part may
grow inside its own folder; a change to anything written here changes this file in the same commit.

## Repo layout

| path | what | how it is made |
|---|---|---|
| tech/rules.toml | the rule table: layers, kit rules with names and values, row template, tap policy | source |
| tech/char.toml | the characteriser's time-step policy ([steps]: ngspice's error control and the largest step, crates/gc-char/src/steps.rs) and its convergence check ([converge]: 4x finer, the limits; flow/converge.py, flow/converge.mk) | source |
| tech/notacopy.toml | the not-a-copy check's layers (names of tech/rules.toml) and `min_xor_rel`, the XOR fraction of the shared box below which a cell of ours counts as a kit cell's copy, with its reason (flow/klayout/notacopy.py) | source |
| flow/worst.py, crates/gc-geom/src/worst.rs | the one way a worst, least or greatest value that is judged, reported or written is taken (Python; the Rust crates: gc-geom and gc-cells directly, gc-char through crates/gc-char/src/worst.rs, which only gives the error as gc-char's String): no values, None or NaN is an error naming what, the first of equal values is kept; each is tested on unequal inputs in both orders (tests/test_worst.py, `cargo test --workspace`), and each call site whose sense matters has its own both-orders test | source |
| flow/shell/bash | make's SHELL: runs each recipe with bash and records its wall and CPU seconds (build/reports/time/make/) | source |
| flow/stages.py, tests/cases/mission.toml, tests/test_mission.py | CI in the mission's order: the mission's list (cells and blocks with their group and kind; the spec's corners, the planted faults, the rows of the XOR comparison), each item with how it counts as built, held to tests/unmet.toml by tests/test_mission.py; the stages (stage 1 starts with `make rust-test`, every crate's Rust tests); `make test` runs `flow/stages.py run` (per stage `make library STAGE=N`, then `pytest --stage N`) | source |
| tests/stage_table.py | the stage table from build/reports/time and build/char (CI prints it) | source |
| flow/ci_budget.py, tests/cases/ci_budget.toml | the projected CI time of the mission's whole list on 2 cores (CI prints it; `make ci-budget` writes docs/ci_budget.md) and the assumptions for kinds with no built cell | source |
| docs/ci_budget.md | the CI budget of one measured run (`make ci-budget`) | generated, committed |
| docs/row.md | the row template and tap policy in words (values are in tech/rules.toml) | source |
| docs/sequential.md | the sequential cells: topology, the one constraint criterion, their views and checks | source |
| crates/gc-geom | rule-table loader, geometry core (rects, polygons, cells, instances), GDS (gds21) and Magic .mag writers | Rust |
| crates/gc-cells | the tap and fill generators, the static CMOS generator that draws every logic and sequential cell from its description (`desc.rs` reads and checks it, `stdcell.rs` draws it, `route.rs` draws and checks a planned routing), test arrangements; binary `gc-cells` | Rust |
| crates/gc-char | characteriser (libngspice), Liberty / Verilog / CDL writers; binary `gc-char`; a cell with pass inputs (an input net at a device source/drain of its schematic) is characterised through copies of the spec's driving cell (`pass.rs`, docs/cpl.md). Layers, each using only its own and those below: netlist reading (`netlist.rs`), measurement (`charz.rs` orders the runs, `sim.rs` makes one, `deck.rs`, `wave.rs`, `pass.rs`, `maxcap.rs`, `results.rs`, `ngspice.rs`, `models.rs`; a sequential cell's runs in `seqchar.rs` with the constraint search (the one criterion, stated in its module doc and the Liberty header) in `search.rs`; `gc-char size` in `sizing.rs` beside it), writers on top (`liberty.rs`, `views.rs`); `layers.rs` tests it | Rust |
| cells/<cell>/cell.toml | intent: kind, function, pins, width in sites; for a logic or sequential cell its drawing plan `[layout]` (n and p rows; optionally `cuts` and a routing plan `[layout.route]`) | source |
| cells/<cell>/<cell>.spice | schematic (never derived from layout) | source |
| cells/<cell>/sizing.toml | a pass-transistor cell's RC delay equations (one per output and input state), internal nodes' logic, width limits, targets as ratios to a kit cell; `gc-char size <cell>` fits R and C per um, sizes from the equations, refines by simulation (`--apply` writes the widths into the schematic; `make sizing`, `make sizing-check`) | source |
| docs/cpl_sizing.md | the sizing report of cplxor2_1: fits, equations against simulation per edge, the refinement and why it moved (the path its sizing.toml names) | generated, committed |
| flow/resize.py, tests/cases/resize.toml | widths refined on the EXTRACTED netlist: per trial gc-cells draws the cell with the trial's widths, Magic extracts it, flow/twins.py's bench measures it; a fixed-count coordinate search (`python3 flow/resize.py search <cell>`, trials in build/resize/<cell>/) | source |
| docs/cpl_resize.md | every trial of cplxor2_1's extracted refinement and the best, which the schematic holds (`python3 flow/resize.py doc cplxor2_1`; tests/test_resize.py) | generated, committed |
| flow/magic, flow/klayout, flow/netgen, flow/openroad, flow/yosys | tool scripts in the tools' own languages | source |
| flow/*.mk | Make fragments included by the top Makefile, one per area | source |
| blocks/<block>/ | a routed block: config.toml ([block] top, rtl, combinational (false: clock_port names the clock input), optional required_cells; floorplan, pins, route, PDN), its RTL and README; every folder is built and tested (docs/blocks.md): eq4, eq16 | source |
| flow/openroad/hold.tcl, tests/cases/block_hold.toml, tests/cases/hold_fixture.lib, hold_pipe.v | the blocks' hold STA at the hold corners (registers found by the Liberty's ff/latch groups) and its planted case: two registers of a fixture Liberty (not a library cell) whose hold slack follows from the fixture's tables and the spec | source |
| docs/blocks.md | how blocks are built and judged, and how to add one | source |
| flow/blockspice.py, flow/openroad/blockspice_sta.tcl, tests/cases/block_spice.toml | STA against ngspice on Magic's flat extraction of a routed block: worst path per output and end edge, sensitising vector, gates and bench settings | source |
| flow/yosys/equiv_sim.py, flow/yosys/equiv_formal.py, tests/cases/equiv.toml | a netlist against its RTL: Icarus simulation (every vector up to 16 input bits, else a fixed-seed count; a sequential RTL as one fixed-seed sequence) and a proof (Yosys miter, ABC iprove; sequential: initial values = reset values, clk2fflogic, ABC pdr, the claim in the report) | source |
| flow/yosys/synth.tcl | a block's synthesis: dfflibmap onto the Liberty's flip-flop cells (stops naming a flip-flop kind the library cannot give), the XOR techmap, abc -liberty; reads synth_cfg.tcl (`blockflow.py synth`: syn(liberty), syn(dont_use), syn(logic_cells), syn(seq_cells), syn(techmap)) | source |
| tests/fixtures/guardcell__tt_025C_3v30_ff.lib, dfrtp_1.cell.toml, guardcell_seq_model.v | test fixtures until the characterised flip-flop is in lib/: the tt Liberty plus a made-up guardcell__dfrtp_1 group, a copy of its intent, and gc-char's Verilog model of the two (the Rust test sequential_fixture_model keeps it equal to the writer's output) | fixtures |
| flow/datasheet.py, flow/datasheet.mk | the one-page datasheets from the committed views and the GDS | source |
| docs/datasheets/ | one page per cell (`<cell>.md`, `<cell>.png`) and an index; `make datasheets` writes build/datasheets/, `make datasheets-update` copies them here | generated, committed |
| lib/ | committed views: guardcell.lef (cells), guardcell_site.lef (SITE), guardcell__<corner>.lib, guardcell.v, guardcell.cdl | generated, committed |
| docs/twins.md | our logic cells beside the kit's 3.3 V twins (both extracted, one bench): widths, worst delay, energy, leakage; the flip-flops beside theirs in the flop bench (sites, devices, CLK->Q, setup, hold, recovery, removal, minimum pulse widths); `make twins` rewrites it | generated, committed |
| tests/cases/chains.toml | chains of cells timed by OpenSTA (Liberty) and ngspice (extracted netlists) per edge: the chains (CPL ones included), corners, tolerance, bench conditions (flow/chains.py) | source |
| tests/cases/twins.toml | twin map (which kit cell, or pair of kit cells, is whose twin; which targets, with factor limits), the twin bench's conditions, the flop bench's conditions ([flop]: edge, margins, the criterion's 1.1 x and 10 %, resolution, searches), the kit's reference figures ([reference]) | source |
| tests/damage/extsim_damage.py, tests/cases/extsim_damage/<cell>/<case>.patch | must-fail cases of a sequential cell's extracted-function check: patches (deliberate test bugs, a `# expect: <window label>` header line) applied with `patch` to a copy of the schematic must fail it; the unpatched copy passes; a garbled and a missing netlist stop it (`make extsim-damage`) | source |
| tests/patches/<bug>.patch, tests/test_planted_bugs.py, tests/cases/planted_full_rail.toml | planted bugs in the project's own code (deliberate test bugs, their first lines say so and what they break): the Liberty writer with cell_rise and cell_fall swapped, the extracted-function check of a logic cell with the full-rail limit read as 10 %. The test applies each with `patch -p1` to a copy of the tree under build/run/planted/ and runs the unchanged check on the copy before and after: the independent bench passes the unpatched copy's Liberty and fails the patched one on those two tables; the planted netlist (the smallest logic cell's extraction with a resistor from each output to VGND) fails the unpatched extsim step and passes the patched one | source |
| docs/xor_compare.md | our XOR/XNOR cells beside the kit's 3.3 V xor2_1 + xnor2_1, sky130_fd_sc_hd at 1.8 V and Table I of Performance Analysis of XOR and XNOR Gates Using Different Logic Styles (section III; a comparison, never a gate); `make xor-compare` (flow/xor_compare.py) rewrites it | generated, committed |
| tests/cases/xor_compare.toml | the comparison's hd conditions and that paper's Table I (section III) as printed | source |
| tests/ | pytest suite (`tests/test_*.py`), tests/cases (the project's own inputs), tests/fixtures (files from elsewhere), tests/damage (the must-fail copies), tests/unmet.toml | source |
| tests/damage/ | the must-fail cases' damaged copies, made in tests and checked by the unchanged gates (a copy reaches a gate through the gate's own input and report paths, such as `signoff.py --layout`, `--netlist`, `--lef`, `--reports`, `lvs_kl.py --gds`; no script or binary under flow/ or crates/ has a switch that damages its input or scales its verdict): damage_drc.py (DRC: a spacing, a gate length, an nwell edge past the rule, a row past the tap pitch; `make drc-damage`, tests/test_layout_damage.py), damage_lvs.py (GDS copies for LVS and the extracted function: a contact removed, a gate opened, a stack cut, two labels swapped; tests/test_lvs_damage.py, test_cpl_damage.py, test_seq_damage.py), rail_damage.py (netlist copies without the feedback devices or with their gating node cut, tests/cases/rail_damage.toml; `make rail-damage`, tests/test_rail.py), extsim_damage.py (the patches of tests/cases/extsim_damage/ on copies of a sequential cell's schematic; `make extsim-damage`, tests/test_extsim_seq.py), lef_damage.py (a LEF copy with a pin moved off its metal; tests/test_lef_check.py, test_seq_damage.py), kit_renamed.py (a kit cell's GDS with a prBoundary from its LEF, renamed to a guardcell name, optionally mirrored, padded or with one shape moved; tests/test_notacopy.py). damage_lvs.py also makes netlist copies: one device's W or L times a factor (`size`), two ports swapped on the `.subckt` line (`ports`); tests/test_lvs_sizes.py, test_lvs_sizes_kl.py, test_lvs_ports.py | source |
| tests/test_fail_closed.py, tests/view_regen.py | each cell-level gate given a removed or garbled input (a GDS without its top cell, a report line it cannot read, a LEF MACRO without PIN, two empty layouts, Netgen output without its Final result, ...) must stop or fail naming what is missing; view_regen.py is the one compare of a regenerated view (LEF, SITE LEF, .v, .cdl) with the committed one | source |
| build/ | every generated file and run folder (git-ignored) | make |

## Cells

Names: `guardcell__<folder>`: `guardcell__tap_2` (tap cell, N = width in sites), `guardcell__fill_1`,
`guardcell__inv_1`, `guardcell__nand2_1`, `guardcell__nor2_1`, `guardcell__aoi21_1`, `guardcell__cplxor2_1` (two
outputs X = A^B, Y = !(A^B); `function` a table with one function per output), `guardcell__dfrtp_1` (the D
flip-flop with active-low reset, `kind = "sequential"`, its state in an `[ff]` table as Liberty's ff group writes
it). Every build step, test and report finds the cells by folder (cells/<cell>/cell.toml; logic cells have
`kind = "logic"`, flip-flops `kind = "sequential"`), never by a list of names. The cells gc-cells draws from a
plan, logic and sequential, are the drawn cells (Makefile `DRAWN`, tests/conftest.py `DRAWN`): the steps that need
only the layout (the DRC arrangements, LVS and lvstaps, lvscdl and lvs_klayout, ext, LEF and lefcheck, views and
viewsarr, notacopy) run on them; extsim, characterisation, the bench, twins and datasheets run on logic cells
(Makefile `LOGIC`; `CHAR_CELLS` leaves sequential cells out of gc-char, which reads kinds tap, fill and logic). A
new static cell is a folder with cell.toml (intent and `[layout]`) and its schematic; no Rust.

Drawing plan (`[layout]` of cell.toml): `n` and `p` list, left to right, the diffusion terminals (net names of the
schematic) and the gates between them (input names), e.g. nand2_1 `n = "VGND A n0 B Y"`, `p = "VPWR A Y B VPWR"`;
`|` between two terminals breaks the diffusion. Both rows have the same gates in the same order (shared poly
columns); device widths (one per device) and the length come from the schematic. The generator checks that
every gate position is one schematic device (gate and terminals) and every device is drawn once; a net seen at
one terminal only and not a port is shared, uncontacted diffusion. Without a routing plan the gates are inputs,
one gate column each, inputs are no diffusion terminals, each row has one device width, and the generator routes
in li1 itself (docs/row.md, "Static cells"). Optional keys of `[layout]`:
- `cuts = { "n s0" = 1 }`: at most that many contact cuts on the terminal of slot k (`s0` = left row end) of the
  n or p row, those nearest the row's rail kept;
- `[layout.route]`: net = list of segments, `li1 <col> <level> <level>`, `met1 t<k> <col> <col>`,
  `met1 <col> t<k> t<k>`, on the columns `s<k>` (slot contact columns; where a row breaks its diffusion at slot
  k, `s<k>l` and `s<k>r` are the contact columns of the left and right pieces and `s<k>` the other row's
  centred contact) and `g<k>` (gate poly contacts) and the levels `n`, `p`, `gate`, `t<k>` (met1 tracks); with it
  any net may drive gates (an internal node too), a net
  may drive several gate columns, inputs may be diffusion terminals (pass devices) and device widths may differ
  along a row; every gate gets a poly contact and the plan joins it (docs/row.md, "Planned routing").
It stops with `<file>: <entry>: <what>` for an unknown net, a gate with no device, a device with no gate, rows
whose gates differ, a device wider or narrower than the row allows, columns wider than `width_sites`, a cell it
cannot route, or a routing plan that names an unknown place, joins another net's terminal, breaks a spacing,
area or contact rule, or leaves a terminal unjoined (tests/cases/desc_*.toml, one case per kind).

Schematic subcircuit pin order (as the kit's cells): inputs in alphabetical order, then
`VGND VNB VPB VPWR`, then outputs. Example: `.subckt guardcell__nand2_1 A B VGND VNB VPB VPWR Y`.
Devices are instantiated as subcircuits: `XMN0 Y A n0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5`
(W and L in um). The library CDL (lib/guardcell.cdl, written by gc-char from the schematics) writes the same
devices as M-cards with the bare model names of KLayout's sky130hd LVS deck: `MMN0 Y A n0 VNB nfet_g5v0d10v5
w=0.75 l=0.5`. The Verilog models (lib/guardcell.v) have the power pins as inputs under `USE_POWER_PINS`, and
an output is x unless VPWR is 1 and VGND is 0. A sequential cell's model (gc-char views.rs) is built from its
intent's `[ff]` table (read from cells/<cell>/cell.toml; Liberty ff-group syntax: clocked_on a pin or its negation,
next_state, clear a pin or its negation; no preset) around one UDP `<library>__udp_dff_p_r` (Q, D, CLK, R, NOTIFIER,
PG); its specify values are read back from the cell's group in the Liberty text gc-char writes for the Verilog
corner (the ff group must say what the intent says), so the model states what the Liberty says. The tap cell ties its n-tap to VPWR and its p-tap to VGND and has pins VPWR, VGND only.
fill_1 has VPWR, VGND, VPB, VNB and no devices.

Internal nodes (`rail_nodes` of cell.toml, optional): `rail_nodes = { nx = "!B" }` names internal nets of the
schematic and the Liberty function of their settled value; the extracted-function check holds them to full rail
beside the outputs (found by name in the extracted netlist when the layout labels them, else by the devices at
their terminals). A net that is no pin and gates a device (a feedback node, cplxor2_1's nx) must be declared.

## Build outputs (all under build/)

| path | what |
|---|---|
| build/cells/<cell>/<name>.gds, .mag | the Rust views of one cell (name = guardcell__<cell>) |
| build/arrays/<cell>/taps.{gds,mag} | the cell between two tap cells (top cell `<name>_taps`) |
| build/arrays/<cell>/array.{gds,mag} | abutment array: cell beside itself and its mirror, two rows flipped to share a rail, taps at both ends (top cell `<name>_array`); rows: tap, cell, cell, mirrored cell, tap (a tap and the second cell again before the mirrored one where three cells would exceed the tap pitch), with a flipped row above (sharing VPWR) and one below (sharing VGND); for tap_2: tap, fill, tap, mirrored tap, mirrored fill, tap |
| build/arrays/<cell>/stagger.{gds,mag} | staggered arrangement (top `<name>_stagger`): four rows flipped to share VGND and VPWR whose tap cells do not line up; the cell (fill_1 for tap_2) beside taps on both sides in rows r0/r2, partner rows rm1/r1 with taps at every site offset from them and every drawn cell of the library (logic and sequential) beside the partner taps at every offset; checked by the four DRC steps like taps/array |
| build/damage/<case>/ | damaged copies for the must-fail gates (made by tests/damage/) |
| build/reports/extsim/<cell>.json | the extracted-function gate (`signoff.py extsim [--netlist X]`): every input through the spec's driving cell, every input state (DC) and the end of every ordered transition between states (transient), every output and `rail_nodes` node within full_rail_fraction of its rail; figure {worst_deviation_frac, per_corner: {corner: {signal: worst deviation / VDD}}}. A sequential cell (kind = "sequential", its `[ff]` table: state, clocked_on, next_state, clear as Liberty's ff group): the input sequence of flow/fullrail.py `ff_sequence` (one input changing per window: capture 0 and 1, a clock edge during reset, reset while clocked and while idle, release with the clock low and high and the capture after it, the state held with the clock stopped high and low for 1 ms each), each output at the end of every window within full_rail_fraction of the rail that the table's state gives (ff_next), and the operating point of every input state with the clear true; figure also {windows, hold_windows, checks} |
| build/damage/extsim_<cell>_<case>/, build/reports/damage/extsim_<cell>_<case>.json, build/reports/damage/extsim/ | a sequential cell's must-fail cases (tests/damage/extsim_damage.py): {cell, case, pass (= came out as required), want, exit, detail}; the check's own reports of the copies in build/reports/damage/extsim/ |
| build/damage/rail_<cell>_<source>_<case>/, build/reports/damage/rail_*.json | the full-rail gate's must-fail cases (tests/damage/rail_damage.py, tests/cases/rail_damage.toml; `make rail-damage`): feedback devices removed, the node gating them cut, from the schematic and from the extracted netlist |
| build/run/<step>/<cell>/ | one run folder per worker and step |
| build/reports/<step>/<cell>.json | machine-readable result of each gate: {"cell","step","pass":bool,"figure":...,"detail":...} |
| build/reports/drc_magic/<cell>.json and its run's report | flow/magic/drc.tcl writes `total <n>` (the error boxes), one `<boxes>\t<rule>` line per rule, `count <m>` (Magic's own count) and `end`; flow/klayout/drc_run.py stops (exit 2) on a line it cannot read, a missing total, count or end line, or rule lines that do not add up. Every cell of the loaded hierarchy must come from a whole .mag file (flow/magic/common.tcl `gc_load`): a missing top or subcell stops, never loads as an empty cell |
| build/reports/lvs/<cell>.json, lvscdl, lvs_klayout | besides the connectivity and the kit setup's W and L tolerance (read from the Netgen setup at run time; KLayout's deck sets none for the g5v0d10v5 devices), LVS holds the port order: the `.subckt` line of the schematic, of lib/guardcell.cdl and of Magic's extraction in the cell's order (`signoff.port_order`: the inputs as the intent lists them, VGND VNB VPB VPWR, the outputs); a swap fails as "Port order differs", naming the ports |
| build/reports/notacopy/<cell>.json | flow/klayout/notacopy.py (`make notacopy`): the kit's cells sized from their LEF (SIZE, ORIGIN); each cell of ours against the kit cells of its size, its function (its twin in tests/cases/twins.toml and the kit cell of its name, slid at every site offset when widths differ) and, where it holds a device, every kit cell of its height; {pass, kit_cells, counterparts, figure {kit_cells_compared, overlays, same_size_kit_cells, least_xor_um2, least_xor_rel, min_xor_rel}, least {kit, how, orientation, offset_um, box_um2}, detail}; a cell compared with no kit cell fails |
| build/ext/<corner-rc>/<name>.spice | Magic-extracted netlist with parasitic caps, for characterisation (one Magic extraction, written under every rc name of the spec's corners) |
| build/run/twin/kit/<kit cell>/ | the kit twin's GDS extracted with Magic by flow/twins.py through flow/magic/ext.tcl (rc), as ours; `twins.py run` is its one writer and the only simulator of the extracted kit cells (a `source` stamp names the GDS and ext.tcl it came from): flow/xor_compare.py, `twins.py measure --kit` and `twins.py sizing` read it and the twin reports (`kit_extraction`, `reported_kit`), refusing a missing or stale one |
| build/reports/twin/<cell>.json | our logic cell beside its kit twin (flow/twins.py): status measured / missing / no twin, targets [{id, what, ours, kit, met}] (with factor, of, limit where twins.toml sets a limit), both sides' figures (a pair: kits {kit cell: figures}; a cell with pass inputs: bench = sequence); pass = every named target met. A sequential cell: kind = "sequential", flop (twins.toml's [flop]), flop_conditions {transition_ns, pulse_transition_ns, load_pf}, kit and ours (or ours_schematic until drawn: never judged) {sites, devices, netlist(s), timing: {corner: {clk_q_rise_ns, clk_q_fall_ns, setup_*, setup_clk_q_*, hold_*, recovery_ns, removal_ns, mpw_high_ns, mpw_low_ns, mpw_reset_low_ns, transients, searches: {search: {value_ns, failing_ns, reference_delay_ns, trials}}}}}; targets twin.<cell>.sites, twin.<cell>.{clk_q,setup_clk_q}_{rise,fall}.<corner> |
| build/run/twin/models/<process>.spice | the flop bench's model file: the corner's section of the kit's combined library cut to the two thick-oxide FETs (flow/twins.py `trimmed_models`, its own reader; tests/test_twins.py compares it with the full library) |
| build/run/twin/compare/xor_compare.json | the comparison's figures (flow/xor_compare.py), from which docs/xor_compare.md is written |
| build/lef/<name>.lef | Magic-written LEF per cell (lib/guardcell.lef is their concatenation, committed) |
| build/lef/guardcell.lef, guardcell_site.lef | the regenerated library LEF and SITE LEF (`make lef-update` copies them to lib/) |
| build/run/<step>/<cell>.done | stamp: the sign-off step ran for the cell (its report says pass or fail) |
| build/run/size/<cell>/ | `gc-char size`: trimmed models and the last bench deck per corner and netlist |
| build/lib/ | regenerated Liberty, Verilog, CDL (compared with lib/ by the tests) |
| build/char/<name>.json | gc-char's per-cell results (every Liberty corner), merged into build/lib by `gc-char merge`; with the total characterisation time (`seconds`), ngspice's solve time (`solve_seconds`: wall time inside `tran`/`op`) and the model load time (`load_seconds`), per cell and per corner; per corner also `loads` (the models-and-netlists loads its set-up made: 1 where the process or netlists change, else 0), `transient_runs`, `time_points` and `cpu_seconds`; the policy file and scale (`steps`, `step_scale`); a sequential cell (kind "sequential", its [ff] table in the intent copied as `ff`) adds per corner `seq`: `constraints` [{pin, related_pin, timing_type, rise_constraint, fall_constraint (3x3, ns, [related][constrained transition]), reference_ns (the ample-margin delays), runs, time_points}], `pulse_widths` [{pin, level, value_ns (the largest of its trials), trials [{when, value_ns}], runs, time_points}], `clock_power` / `data_power` [{pin, when, rise_power, fall_power} over index_1, pJ], `constraint_load_pf`, `constraint_index`, `pulse_transition_ns`, `late_fraction`, `rail_fraction`, `resolution_ns`, `search_limit`, `search_runs`, `clear_clock_level`, `leakage_method`; its `arcs` are the rising_edge and clear arcs (`timing_type`) |
| build/converge/finer/<name>.json, build/converge/policy/<name>.json | gc-char's runs of the tables' corners and centre (`--sample`) at 4x finer steps and at the policy's own; `gc-char merge` refuses them |
| build/reports/converge/<cell>.json | the convergence check (flow/converge.py): per corner, arc and table the worst deviation over its allowed difference, the finer run's time points over the policy's; run folders build/run/converge/{finer,policy}/<cell>/ |
| build/reports/time/ | the stage table's records: make/<target>.json (one per recipe: wall, CPU, exit code), pytest/<worker>-<pid>.json (per test module), stages.json (each CI stage's make and pytest seconds), cores |
| build/run/char/<cell>/models_<process>.spice | the trimmed model file gc-char loads (crates/gc-char/src/models.rs): the corner's section of the kit's combined sky130.lib.spice reduced to its parameter files, models_global and the nfet/pfet g5v0d10v5 subcircuits; `gc-char models --process P --out DIR` writes the same file |
| build/reports/lvscdl/<cell>.json | Netgen: a drawn cell's Magic extraction against lib/guardcell.cdl, read as the block LVS reads it (flow/netgen/lvs_block.tcl after flow/netgen/kit_fets.spice) |
| build/reports/lvs_klayout/<cell>.json | KLayout: a drawn cell's GDS against lib/guardcell.cdl and build/lib/guardcell.cdl with $FLOW_HOME/platforms/sky130hd/lvs/sky130hd.lylvs (run-time copy, unchanged; flow/klayout/lvs_kl.py) |
| build/reports/resim/<cell>_<corner>.json | the independent bench (tests/bench, `make bench`, flow/bench.mk; one make job per logic cell and Liberty corner, tests/bench/resim.py): the committed lib/guardcell__<corner>.lib re-simulated at the table's four corners and centre (tests/bench/session.py SPOT_POINTS) for every arc and side state, every input's capacitance and every leakage state; {"cell", "name", "corner", "pass", "figure" (worst \|Liberty - bench\| / tolerance), "fails", "detail", "liberty", "liberty_sha256" (the Liberty simulated), "netlist", "points", "tolerance", "seconds" (the bench's wall time), "transients", "results" (the measurements: arcs [{pin, output, when, points [{at, cell_rise, ...}]}], caps [{pin, at, rise, fall}], leak [{state, when, nW}], sides, ...)}, or {"pass": false, "error"} when the bench could not run; the tests (tests/test_liberty_bench.py, tests/test_liberty_cases.py) and the char report read these and never simulate them again (a missing, unreadable or stale report fails, named) |
| build/reports/resim/<cell>_<corner>.json of a sequential cell | the sequential bench (tests/bench/seq.py, one make job per cell with kind = "sequential" and Liberty corner, flow/bench.mk): its own decks and bisection searches (the one constraint criterion of the sequential cells' shared definitions); {"kind": "sequential", "cell", "name", "corner", "pass", "figure", "fails", "detail", "liberty", "liberty_sha256", "netlist", "points" {"nldm", "constraint"}, "tolerance" {rel, abs_ns, constraint_abs_ns}, "seconds", "transients", "results" (null when the Liberty lacks the cell: the report fails, naming it): {arcs [{related, type rising_edge / clear, at, cell_rise, ...}], constraints [{pin, related, type, table, at, value, fail_bound, reference_ns, transients}], mpw [{pin, attr, value, state, states}], pin_power [{pin, when, at, index, rise_power, fall_power}] (the clock pin per Q-steady state, the data pin), caps {pin: [rise, fall]}, cap_at, leak [{state {CLK, D, RESET_B, IQ}, nW}], clear_side, index, constraint_index, transients, retries, seconds}}; judged by tests/bench/checks.py seq_check in tests/test_liberty_seq.py (tolerances: the spec's resim_rel / resim_abs_ns, tests/cases/seq_bench.toml constraint_abs_ns; must-fail cases there) |
| build/run/bench/<cell>_<corner>/, build/run/resim/<cell>_<corner>.done | the bench job's run folder (decks and ngspice output; emptied when the job starts) and its stamp (the job ran; its report says pass or fail) |
| build/reports/chains/<chain>_<corner>.json, table.md | one chain at one corner (flow/chains.py, `make chains`): status measured / missing (a cell without Liberty cell or extracted netlist, named), per edge (side state, input rise/fall, output) OpenSTA's and ngspice's path delay and their ratio, pass = every edge within tolerance; table.md: every edge of every report |
| build/run/chains/<chain>_<corner>/ | the chain's Verilog, SDC, OpenSTA figures (flow/openroad/chains_sta.tcl) and one ngspice deck and waveform per side state |
| build/blocks/<block>/ | a block's run (`make block`, `make block-<block>`, flow/block.mk), files named after its top module |
| build/reports/block/<block>_<check>.json | a block's gates: equiv_syn, equiv_routed, equiv_formal_syn, equiv_formal_routed, route, sta_<corner> (setup, per timing corner), hold_<corner> (per hold corner: spec use "timing-hold"; {"pass", "hold_judged", "figure" (worst hold slack of the clocked paths, or "no clocked path: hold not judged"), "sequential_instances", "figures" (flow/openroad/hold.tcl's build/blocks/<block>/hold_<corner>.json), "detail"}), sta (figure {"setup": {corner: slack}, "hold": {corner: figure}, "worst_setup": {corner, slack_ns}, "worst_hold"}), drc_magic, drc_mr, drc_lydrc, drc_table, lvs. The sta_/hold_ figures hold the per-endpoint slacks (`setup_endpoint_slacks_ns`, `clocked_endpoint_slacks_ns`; the worst is taken from them with flow/worst.py and must equal OpenSTA's) and `annotation` {nets, annotated, unannotated_nets, partially_annotated_nets, drivers_without_wire, report_unread} (flow/openroad/annotation.tcl): every net with a wire must be annotated by the SPEF, an OpenSTA error or warning fails the gate, and the SDC is read back by a reader that refuses a line the generator never writes. `make block` and `make block-<block>` end with `blockflow.py gate` over every gate report: a failed report without its row `block.<block>.<check>` in tests/unmet.toml, or a missing one, fails the target after every block's gates have run |
| build/reports/blockspice/<block>_<corner>.json | STA against SPICE per worst path and end edge (flow/blockspice.py); run folders build/run/blockspice/ |
| build/datasheets/ | the regenerated datasheets (compared with docs/datasheets/) |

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
(cell or block x check, result and figure; a column per block, named from its reports) that CI shows, then the must-fail cases and the chains (build/reports/chains/,
worst STA/ngspice per chain and corner).
