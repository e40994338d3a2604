# eq4: the guardcell spine's routed block

`eq = (a == b)` for two 4-bit inputs (`eq4.v`), built with guardcell cells only, placed and routed on
`guardcell_site` rows, extracted, timed and signed off like a real block. `make block` runs it all; results
land in `build/blocks/eq4/`, gate reports in `build/reports/block/eq4_<check>.json`, and
`tests/test_block*.py` judge them.

| step | tool and script | result |
|---|---|---|
| synthesis | Yosys `abc -liberty`, `flow/yosys/synth.tcl` with `synth_cfg.tcl` (`flow/openroad/blockflow.py synth`) | `eq4.syn.v` (logic cells only), `synth_stat.txt` |
| netlist = RTL | Icarus, `flow/yosys/equiv_sim.py` (all 256 input vectors, cell models `lib/guardcell.v`) | `eq4_equiv_syn`, `eq4_equiv_routed` |
| place and route | OpenROAD, `flow/openroad/pnr.tcl` | `eq4.def`, `eq4.odb`, `eq4.routed.v`, `eq4.routed_pg.v`; `eq4_route` |
| extraction | OpenRCX, `flow/openroad/rcx.tcl` | `eq4.<rc>.spef`, one per rc corner a timing corner names |
| timing | OpenSTA, `flow/openroad/sta.tcl` with `eq4.sdc` | `eq4_sta_<corner>` per timing corner, `eq4_sta` (worst slack per corner) |
| merged GDS | KLayout, `$FLOW_HOME/util/def2stream.py` with a run-time `.lyt` (`flow/openroad/stream.py`) | `eq4.gds` |
| DRC | Magic drc(full), kit mr deck, FEOL copy of sky130A.lydrc, rule-table check | `eq4_drc_*` |
| LVS | Magic extraction (`flow/magic/ext.tcl`) read after `flow/netgen/kit_fets.spice`, Netgen (`flow/netgen/lvs_block.tcl`) vs `eq4.routed_pg.v` + `lib/guardcell.cdl` | `eq4_lvs` |

## Synthesis: `abc -liberty`, tap and fill dont_use

`blockflow.py synth` writes `synth_cfg.tcl`: the Liberty of the spec's synthesis corner (the timing corner of
the tt process at the lowest temperature, the corner of the Verilog delays: `guardcell__tt_025C_3v30.lib` from
`BLOCK_LIB`), the cells marked `-dont_use` (every cell whose `kind` in `cells/<cell>/cell.toml` is not `logic`:
tap_2 and fill_1) and the logic cells the netlist may hold (kind `logic`). Nothing in the scripts names a cell.
Yosys's ABC refuses a Liberty with fewer than three logic cell classes ("Library with only 2 cell classes cannot
be used", no file named), so `blockflow.py synth` counts the classes first (cells of one output function, not
dont_use, grouped by truth table) and stops with the Liberty's path when there are fewer than three.

`flow/yosys/synth.tcl` is combinational only (no `dfflibmap`): `synth -flatten`, then `abc -liberty` with
Yosys's default script except for the mapper. The default mapper `&nf` crashes ("ABC failed with status B", a
segmentation fault) on a library without a buffer cell, so `amap` maps instead; on eq4 it also gives the
fewest cells (14, against 23 from `map`, and 21 from `&nf` with a buffer cell added to a copy of the Liberty).
`amap` takes no delay target: eq4's paths are a small part of the clock period (spec `[block.sdc]`), and STA
after routing judges the timing. The script then asserts that no Yosys-internal cell
(`$_...`, a flip-flop included) and no cell other than the logic cells is left. Yosys caches the Liberty as
SCL under `TMPDIR`, keyed on the file's path, and takes a cache file written in the same second as the Liberty
for current, so each run gets a fresh `TMPDIR` (`synth_tmp/`). The mapped netlist is checked against the RTL by
simulating all 256 input vectors, and so is the routed netlist (`write_verilog -remove_cells` of the tap and
fill cells).

## Where the numbers come from

- **Row template** (`tech/rules.toml`): the site name and size (`[row.site]`), the tracks of every layer
  (`[row.tracks.*]`, given to `make_tracks`; nothing comes from the hd platform), the rail layer and width
  (`[row.rails]`, the met1 `-followpins` stripes), and the tap policy (`[tap]`). The tap cell is used both
  as the tap and as the endcap, so every row starts and ends with a tap. OpenROAD's `tapcell -distance d`
  places the taps of the inner rows at a pitch of 2d, alternating between rows, and the taps of the first
  and last rows at a pitch of d, so the flow passes `d = max_pitch_um / 2`.
  `blockflow.py route` re-reads the DEF and checks that every row has a tap at both ends, that no two
  neighbouring taps are further apart than `max_pitch_um` (centre to centre), and that fill leaves no gap.
- **Sign-off values** (`../shared/spec/signoff.toml`): `eq4.sdc` is generated from `[block.sdc]`
  (virtual clock `vclk`, period, setup and hold uncertainty, input and output delays, driving cell and
  pin, load, max transition, max capacitance, max fanout) and `[block.derate]` (`set_timing_derate`
  -late / -early on cell and net delays). The timing corners are the spec corners whose `use` lists
  "timing". Each one reads `lib/guardcell__<corner>.lib` and the SPEF of its `rc` corner, which is
  extracted with the rule file that `[rc]` names under `$PDK_ROOT/sky130A/libs.tech/openlane`.
- **Block choices** (`config.toml`): core utilisation and aspect ratio, core margin, the I/O pin layers
  (met3 horizontal, met2 vertical), the routing layers (met1 to met3), the router seed, and the power
  straps. There are two met2 straps: VGND over the left column of row-end tap cells and VPWR over the
  right one. A strap over a met1 signal pin would block that pin's via, and detailed placement then
  refuses those sites. Tap cells have no signal pins, so nothing is lost. The straps are the block's
  power pins.

## Gates

Routing: zero violations (`detailed_route_num_drvs`, and the router's last iteration). STA: the
slack gate is `check_slack` in `flow/openroad/blockflow.py` (pass iff the worst setup slack is a finite
number >= 0; an unconstrained design fails), plus zero max-transition, max-capacitance and max-fanout
violations at every timing corner. `tests/cases/block_slack.toml` holds cases that must fail (just
past the limit) and cases that must pass (on the limit, just inside). DRC: zero from each checker.
LVS: Netgen's final result says the circuits match uniquely, with no property errors.
