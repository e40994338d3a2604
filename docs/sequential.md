# Sequential cells

`guardcell__dfrtp_1` (cells/dfrtp_1): a rising-edge D flip-flop with asynchronous active-low reset, the kit's pin
names (D, CLK, RESET_B -> Q). Its intent (cell.toml) carries the Liberty `ff` group as a table `[ff]` (state,
clocked_on, next_state, clear); every step finds sequential cells by `kind = "sequential"`, never by name.

## The cell

- Topology, device by device, and where the reset acts: the header of `cells/dfrtp_1/guardcell__dfrtp_1.spice`
  (master-slave, transmission gates in the data path, a clocked inverter holding the master and a clocked NAND
  holding the slave, RESET_B in a NAND of each latch plus an unclocked pull-up of the slave node; two local clock
  phases cn and cp, so that slow clock edges at the pin never open both latches). 24 devices.
- Drawing: docs/row.md, "Sequential cells" (twelve shared gate columns, two diffusion breaks, one met1 track per
  net). 24 sites; the tap policy leaves 22-site gaps between tap cells, so the flop is wider than a block can place
  today: rows `layout.dfrtp_1.width_tap_policy` and `layout.dfrtp_1.latchup` of tests/unmet.toml say why no plan of
  these devices is narrower.
- Figures at every corner: [datasheets/dfrtp_1.md](datasheets/dfrtp_1.md) (`make datasheets`); beside the kit's
  3.3 V dfrtp_1, both extracted, one bench: [twins.md](twins.md) (`make twins`).

## The one constraint criterion

Setup, hold, recovery, removal and the minimum pulse widths are found by one rule, which the Liberty header
repeats: the closest the two edges may come (between 50 % crossings; positive = the constrained edge before the
clock edge for setup and recovery, after it for hold and removal) while the output still does what it does with
ample margin. Q reaches the same value, its 50 % crossing at most 10 % of the ample-margin CLK->Q (RESET_B->Q for
the reset pulse) later, and it stays within 10 % of VDD of that value to the end of the window; where Q does not
switch (removal) it never leaves its rail by more. The load on Q is 0.01 pF. Each value comes from a bisection
between a passing and a failing bound that are both simulated first (a search that cannot bracket stops with an
error and writes nothing), with a fixed count of transients, to 1 ps; the value written is the passing bound. The
minimum pulse widths have 0.4 ns edges.

## Views

- Liberty (gc-char, `crates/gc-char/src/seqchar.rs`, `search.rs`): the `ff` group, CLK->Q (`rising_edge`) and
  RESET_B->Q (`clear`) NLDM tables, `setup_rising` / `hold_rising` of D and `recovery_rising` / `removal_rising` of
  RESET_B on 3 x 3 tables (the first, middle and last of the spec's transitions), `min_pulse_width_high/low`,
  internal power of CLK (Q steady), of D and of Q (switching, related to CLK), leakage per state of the inputs and
  the state (12 states), at every Liberty corner (ff_n40C_3v60 included).
- Verilog (lib/guardcell.v): a UDP with a notifier, `$setuphold`, `$recrem`, `$width`, path delays from the
  tt_025C_3v30 Liberty. No simulator on this machine runs the timing checks (row `verilog.seq.timing_checks`).
- Synthesis: `flow/yosys/synth.tcl` maps flip-flops with `dfflibmap` onto the Liberty's flip-flop cells before abc
  (docs/blocks.md).

## Checks

- Layout: every sign-off step of the logic cells (DRC between taps, array, stagger; LVS, CDL LVS, KLayout LVS,
  extraction, Magic LEF, not-a-copy), tests/test_seq_damage.py for the fixed faults.
- Extracted function (`flow/signoff.py extsim`): a sequence computed from `[ff]` (capture 0 and 1, reset while
  clocked and idle, release, capture after it, 1 ms holds with the clock stopped) at the spec's
  post-extraction-function corners, every input through the driving cell, Q full rail; must-fail patches in
  tests/cases/extsim_damage/.
- Independent bench (`tests/bench/seq.py`, `make bench`): its own decks and its own bisection re-find every
  constraint and pulse width, CLK->Q and RESET_B->Q, pin capacitance, internal power and leakage at the tables'
  corners and centre, one job per corner; must-fail Liberty copies in tests/cases/seq_bench.toml.
- Blocks: STA at the spec's hold corner; hold slack judged once a block has a clocked path (docs/blocks.md).
