# Routed blocks

A block is a folder `blocks/<block>/` with a `config.toml` and the RTL it names. `make library` builds every
such folder (the rules of `flow/block.mk`, one set per block), `make test` checks every one of them (the tests of
`tests/test_block*.py`, `tests/test_block_spice.py` and `tests/test_equiv.py` are parametrised by block), and the
sign-off table has a column per block, named from its reports. Nothing in the scripts or tests names a block.

| block | what | cells |
|---|---|---|
| `blocks/eq4` | `eq = (a == b)`, 4 bits: the spine's block | whatever synthesis picks |
| `blocks/eq16` | `eq = (a == b)`, 16 bits: the first deliverable's block | `required_cells`: every logic cell of the first deliverable (inv_1, nand2_1, nor2_1, aoi21_1, cplxor2_1) |

## Adding a block

1. Make a folder `blocks/<block>/` (the folder name is the block's name in reports and in the sign-off table).
2. Put the RTL in it and write `config.toml`: copy `blocks/eq4/config.toml` and set `[block] top` (the top module)
   and `rtl` (the files to read, relative to the folder; nothing else in the folder is read, so a testbench may
   sit beside the RTL). Optional: `required_cells` (folder names of cells the mapped and routed netlists must hold)
   and the floorplan, pin, route and PDN choices.
3. `make block-<block>` runs it alone; `make library` and `make test` pick it up by themselves.

`flow/openroad/blockflow.py info --block <block>` reads the folder first, and make does so for every folder before
it runs anything: a `config.toml` without `[block] top` or `rtl`, an `rtl` entry that is not a file, a top module
that no listed file defines, or one defined in two of them stops with the config file, the key and the files named
(`tests/test_block_gates.py`, a case each).

Combinational blocks (`[block] combinational = true`) get an SDC on the virtual clock `vclk` (spec `[block.sdc]`).
A sequential block says `combinational = false` and names its clock input, `clock_port = "clk"`: its SDC puts the
real clock on that port (the spec's period and uncertainties) and the input delay and driving cell on the other
inputs. Synthesis still maps combinational logic only (flow/yosys/synth.tcl); the hold STA below is ready for
registers (tests/test_block_hold.py runs it on a planted register pipe).

## The flow (flow/block.mk)

Everything of a block lands in `build/blocks/<block>/`, its files named after the top module; every gate writes
`build/reports/block/<block>_<check>.json`.

| step | tool and script | result |
|---|---|---|
| synthesis | Yosys, `flow/yosys/synth.tcl` with `synth_cfg.tcl` and `synth_map.v` (`blockflow.py synth`) | `<top>.syn.v` (logic and sequential cells only), `synth_stat.txt` |
| netlist = RTL | Icarus, `flow/yosys/equiv_sim.py`; Yosys + ABC, `flow/yosys/equiv_formal.py` | `equiv_syn`, `equiv_routed`, `equiv_formal_syn`, `equiv_formal_routed` |
| place and route | OpenROAD, `flow/openroad/pnr.tcl` (Liberty, SDC, wire RC; timing-driven routing) | `<top>.def`, `.odb`, `.routed.v`, `.routed_pg.v`, `.routed_sim.v`; `route` |
| extraction | OpenRCX, `flow/openroad/rcx.tcl` | `<top>.<rc>.spef`, one per rc corner a timing or hold corner names |
| timing | OpenSTA, `flow/openroad/sta.tcl` with `<top>.sdc` (setup); `flow/openroad/hold.tcl` (hold) | `sta_<corner>` per timing corner, `hold_<corner>` per hold corner, `sta` (worst setup slack per timing corner, hold verdict per hold corner) |
| merged GDS | KLayout, `$FLOW_HOME/util/def2stream.py` with a run-time `.lyt` (`flow/openroad/stream.py`) | `<top>.gds` |
| DRC | Magic drc(full), kit mr deck, FEOL copy of sky130A.lydrc, rule-table check | `drc_*` |
| LVS | Magic extraction read after `flow/netgen/kit_fets.spice`, Netgen (`flow/netgen/lvs_block.tcl`) vs `<top>.routed_pg.v` + `lib/guardcell.cdl` | `lvs` |
| STA against SPICE | OpenSTA and ngspice on Magic's flat extraction of `<top>.gds`, `flow/blockspice.py` | `build/reports/blockspice/<block>_<corner>.json` |

### Synthesis

`blockflow.py synth` writes `synth_cfg.tcl`: the Liberty of the spec's synthesis corner (the timing corner of the
tt process at the lowest temperature, the corner of the Verilog delays: `guardcell__tt_025C_3v30.lib`), the cells
marked `-dont_use` (every cell whose `kind` in `cells/<cell>/cell.toml` is neither `logic` nor `sequential`: tap and
fill), and the logic cells (`syn(logic_cells)`) and sequential cells (`syn(seq_cells)`) the netlist may hold. Yosys's ABC refuses a Liberty with fewer than three logic cell classes ("Library with
only 2 cell classes cannot be used", no file named), so `blockflow.py synth` counts the classes first (cells of one
output function, not dont_use, grouped by truth table) and stops with the Liberty's path when there are fewer.

abc maps to cells with one output only, so it never uses the CPL XOR/XNOR (`cplxor2_1`, outputs X = A^B and
Y = !(A^B)). `blockflow.py synth` therefore also writes `synth_map.v`, a Yosys techmap from the Liberty: every usable
cell with two inputs and more than one output, one of whose outputs has the truth table of `$_XOR_` or `$_XNOR_`, becomes
the rule for that gate (the smallest such cell; none, no rule). `flow/yosys/synth.tcl` runs `synth -flatten`, then the
techmap, then `abc -liberty` for the rest. On eq16 that gives 15 cplxor2_1 (their Y outputs; `make block-eq16`,
build/blocks/eq16/synth_stat.txt), and abc maps the remaining bit and the AND tree to nand2_1, nor2_1, inv_1 and
aoi21_1: every logic cell of the first deliverable, which `required_cells` makes a test. The CPL outputs' small
max_capacitance (5.2 to 8.6 fF in lib/guardcell__<corner>.lib, `make lib-update`) is checked by STA at every corner;
each Y drives one gate input here.

Flip-flops are mapped before abc: `dfflibmap -liberty` onto the Liberty's cells with an `ff` group
(`guardcell__dfrtp_1`: rising edge, active-low asynchronous clear to 0), and abc maps the logic around them. Yosys
legalises what it can build from that flip-flop and logic (`dfflibmap` runs `dfflegalize`): an enable becomes a
multiplexer in front of it, a synchronous reset logic in front of it, a flip-flop without reset gets its clear tied
off, an asynchronous set inverters around it, a falling clock edge or an active-high reset an inverter; each of these
is proved equal to its RTL in `tests/test_synth_seq.py` (`tests/cases/synth_seq_kinds.v`). Before `dfflibmap` the
script lists the design's flip-flop kinds (`stat`) and the library's (`dfflibmap -info`) and stops with the kind named
when the Liberty has no usable flip-flop cell ("synth.tcl: <top> holds flip-flops (rising-edge flip-flop with
asynchronous active-low reset to 0 ($_DFF_PN0_)) but the Liberty <file> has no flip-flop cell dfflibmap can use"), or
when the design holds a kind Yosys cannot build from the library's (asynchronous set and reset together, asynchronous
load, latches). The case `tests/cases/synth_seq.v` (a wake timer's 4-bit counter with enable and 2-bit state machine)
maps its 6 flip-flops onto `guardcell__dfrtp_1` (tests/test_synth_seq.py); until the characterised flip-flop is in
lib/, its test reads the fixture Liberty `tests/fixtures/guardcell__tt_025C_3v30_ff.lib` (made-up values), the blocks
always lib/.

abc runs Yosys's default script with the mapper `amap` instead of `&nf`, which crashes ("ABC failed with status
B", a segmentation fault) on a library without a buffer cell. `amap` takes no delay target: the paths are a small
part of the clock period (spec `[block.sdc]`), and STA after routing judges the timing. The script then asserts
that no Yosys-internal cell (`$_...`, a flip-flop included) and no cell other than the logic and sequential cells is
left. Yosys
caches the Liberty as SCL under `TMPDIR`, keyed on the file's path, and takes a cache file written in the same
second as the Liberty for current, so each run gets a fresh, short `TMPDIR` (yosys-abc hangs with a long one where
TERM is unset).

### The netlist equals the RTL

Both the mapped and the routed netlist (`write_verilog -remove_cells` of tap and fill) are checked twice against
the RTL:
- simulation (`flow/yosys/equiv_sim.py`, Icarus, the cell models `lib/guardcell.v`): every input vector up to 16
  input bits; above that a fixed-seed count of vectors (`tests/cases/equiv.toml`: all zeros, all ones, then
  vectors from SHA-256 of the seed and the index, so any tool can regenerate them);
- a proof (`flow/yosys/equiv_formal.py`): Yosys builds the miter of the RTL and the netlist read with the cells'
  models, writes it as AIGER, and ABC's `iprove` proves it (effort bounded by counts). The proof refuses to be
  vacuous: a cell without a model, a blackbox model, an undriven model output, ports that differ from the RTL's,
  an undriven or doubly driven net or a combinational loop stop or fail it.
A sequential block is checked the same two ways. The simulation applies the fixed-seed vectors as one sequence
(each vector's clock inputs, the ports that reach a flip-flop's clock, half a step after its other inputs; outputs
compared after each half step from vector 2 on, vectors 0 and 1 taking every asynchronous reset through its active
level). A random sequence rarely reaches deep states (the wake timer case's counter at 15 needs 15 clock edges
without a reset): the proof is the full check. The proof gives every flip-flop with an asynchronous reset its
reset value as initial value (the others 0), turns every flip-flop, clock and reset into logic on one global step
(`clk2fflogic`) and runs ABC's `pdr` (IC3, limits by counts). It proves: for every sequence of input values, one
per step, clock and reset inputs included, from that initial state, the outputs are equal at every step (the
report's `claim`). It does not prove equality from other initial states, nor anything about timing. The flip-flop's
model is read in its `YOSYS` branch (a process; Yosys reads no UDP).
A netlist with one gate changed, two inputs of a gate swapped or an output inverted must fail the proof
(`tests/test_equiv.py`), a sequential netlist with two flip-flops' D inputs exchanged or the flip-flop model's clear
inverted must fail it (`tests/test_synth_seq.py`); a routed netlist with one input moved must fail the simulation
(`tests/test_block_gates.py`).

### Place and route with the timer

`flow/openroad/pnr.tcl` reads the tech LEF, the SITE LEF, the cell LEF, the Liberty of every timing corner of the
spec (`define_corners`, `read_liberty -corner`) and the block SDC, and sets the wire RC of the routing layers of the
block config (`set_wire_rc -layers met1 ... met3`: the kit's tech LEF values for a minimum-width wire). Without the
Liberty OpenROAD warns ORD-2011 (a LEF master without a Liberty cell) and GRT-0300 (timing not available: global
routing gets no critical nets); the test greps the log for both, and global routing now takes the timer's critical
nets.

Global placement is not timing-driven yet, and `tests/unmet.toml` says so (`block.placement.timing_driven`):
OpenROAD's `global_placement -timing_driven` runs a virtual `repair_design`, which stops with RSZ-0022 on a library
without a buffer cell (a test runs it on the first block and expects exactly that), and beside `-skip_io` the mode is
dropped without a word (seen once on eq16: the same placement with and without it; no make target or test repeats that
comparison). `pnr.tcl` asks for it, with the placed I/O pins, as soon as the Liberty has a buffer cell (the spec
already names `guardcell__buf_2` as the coming driving cell); the test then requires the placer's timing-driven
iterations in the log and the row to go.

### Where the numbers come from

- **Row template** (`tech/rules.toml`): the site name and size (`[row.site]`), the tracks of every layer
  (`[row.tracks.*]`, given to `make_tracks`; nothing comes from the hd platform), the rail layer and width
  (`[row.rails]`, the met1 `-followpins` stripes), and the tap policy (`[tap]`). The tap cell is used both
  as the tap and as the endcap, so every row starts and ends with a tap. OpenROAD's `tapcell -distance d`
  places the taps of the inner rows at a pitch of 2d, alternating between rows, and the taps of the first
  and last rows at a pitch of d, so the flow passes `d = max_pitch_um / 2`.
  `blockflow.py route` re-reads the DEF and checks that every row has a tap at both ends, that no two
  neighbouring taps are further apart than `max_pitch_um` (centre to centre), and that fill leaves no gap.
- **Sign-off values** (`../shared/spec/signoff.toml`): `<top>.sdc` is generated from `[block.sdc]`
  (virtual clock `vclk`, period, setup and hold uncertainty, input and output delays, driving cell and
  pin, load, max transition, max capacitance, max fanout) and `[block.derate]` (`set_timing_derate`
  -late / -early on cell and net delays). The timing corners are the spec corners whose `use` lists
  "timing", the hold corners those whose `use` lists "timing-hold". Each one reads `lib/guardcell__<corner>.lib`
  and the SPEF of its `rc` corner, which is extracted with the rule file that `[rc]` names under
  `$PDK_ROOT/sky130A/libs.tech/openlane`.
- **Block choices** (`config.toml`): core utilisation and aspect ratio, core margin, the I/O pin layers
  (met3 horizontal, met2 vertical), the routing layers (met1 to met3), the router seed, and the power
  straps. There are two met2 straps: VGND over the left column of row-end tap cells and VPWR over the
  right one. A strap over a met1 signal pin would block that pin's via, and detailed placement then
  refuses those sites. Tap cells have no signal pins, so nothing is lost. The straps are the block's
  power pins.

### Gates

Routing: zero violations (`detailed_route_num_drvs`, and the router's last iteration). STA: the slack gate is
`check_slack` in `flow/openroad/blockflow.py` (pass iff the worst setup slack is a finite number >= 0; an
unconstrained design fails), plus zero max-transition, max-capacitance and max-fanout violations at every timing
corner. `tests/cases/block_slack.toml` holds cases that must fail (just past the limit) and cases that must pass
(on the limit, just inside). DRC: zero from each checker. LVS: Netgen's final result says the circuits match
uniquely, with no property errors.

The STA gates fail closed: OpenSTA's exit status and every Error or Warning line of its log fail the corner; every net
with a wire (two or more pins, one a driver) must be annotated by the SPEF (`flow/openroad/annotation.tcl` reads
OpenSTA's own unannotated report back and counts; a missing or partial SPEF fails naming the nets); the worst setup
and hold slack are taken again from the per-endpoint slacks with flow/worst.py and must equal OpenSTA's; the SDC is
read back by a reader that refuses any line the generator never writes (`blockflow.parse_sdc`, SdcError with the line
number). The multi-corner summary judges every corner again from its figures; `tests/cases/block_slack.toml` and
`tests/cases/block_hold.toml` plant one corner just past each term's limit while the others pass.

`make block-<block>` and `make block` end with `blockflow.py gate`: every gate report of every block is printed, and a
failed report is a listed miss only with its row `block.<block>.<check>` (or, for the STA against SPICE, its
blockspice row) in tests/unmet.toml, the rule tests/signoff_table.py shows; otherwise, or with a report missing, the
target fails. A gate that judged and failed marks its step done, so one block's failure never stops the other blocks'
gates; CI's `make -k` keeps a step that cannot run in one block from stopping the others.

Hold: at every hold corner of the spec (`use` lists "timing-hold": ff_n40C_3v60, rc min) `flow/openroad/hold.tcl`
reads that corner's Liberty, the SPEF of its rc corner and the same `<top>.sdc` (OpenSTA's min paths take the SDC's
hold uncertainty and its -early derate). A clocked path starts at a register's clock pin or ends at a register's data
pin; the registers are the instances whose Liberty cell has an ff or latch group (`all_registers`), never found by
name, and `blockflow.py hold` counts them again from the routed netlist and the Liberty (`sequential_instances`).
The gate (`check_hold`): with clocked paths, the worst hold slack over them is a finite number >= 0
(`check_hold_slack`); no register and no clocked path: the report says `no clocked path: hold not judged`
(`"hold_judged": false`; eq4 and eq16 today); registers without a clocked path, or OpenSTA's register count unequal
to the netlist's, fail; max transition, capacitance and fanout hold at the hold corner too.
`tests/cases/block_hold.toml` holds the gate's cases; `tests/test_block_hold.py` also runs hold.tcl and the gate on
a planted pipe (`tests/cases/hold_pipe.v`: two registers of the fixture Liberty `tests/cases/hold_fixture.lib`, not a
library cell): its slack equals the sum of the fixture's scalar delays times the early derate less the hold constraint
and the hold uncertainty, and with the constraint moved 1 ps past the limit it fails, 1 ps inside it passes.

### STA against SPICE

`flow/blockspice.py` (its docstring has the whole method) takes OpenSTA's worst path to every output per end edge at
the bench's corners (tt_025C_3v30 and ss_125C_3v00: the spec corners used for timing and for the post-extraction
function), finds side-input levels that sensitise it (a depth-first justification on the routed netlist with the
cells' Liberty functions, bounded by a count), extracts the merged GDS with Magic (flattened, capacitance to substrate
and coupling; no resistance: the SPEF's largest R x C on a path net is below 1 ps, `spef_max_net_rc_ns` of
build/reports/blockspice/<block>_<corner>.json from `make block-<block>`) and simulates the path in ngspice with every
input driven through the SDC's driving cell and the SDC's output load. Both sides start the path where OpenSTA does
(the driving cell's delay at the net's load minus its delay at zero load: an unloaded twin of the driver on the same
source marks the start), and both drive the driving cell with the spec's smallest input transition (a step is no edge
ngspice can match). Gates per path, edge and corner: STA with the spec's derate >= SPICE, and STA without it within
5 % of SPICE (`tests/cases/block_spice.toml`). Must-fail (tests/test_block_spice.py): copies of the rows with the STA
figures set to SPICE x 1.06 and x 0.94 fail the unchanged judge (x 1.04 and x 0.96 pass as controls). A miss is a row
of `tests/unmet.toml`.
