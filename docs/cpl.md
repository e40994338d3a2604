# guardcell__cplxor2_1: the CPL XOR/XNOR cell

## How the pass inputs are characterised

`guardcell__cplxor2_1` (X = A^B, Y = !(A^B)) passes its inputs: A and B are sources and drains of the pass
devices (M1, M2, M9, M10), the feedback devices (M5, M6), and the gates of the others. Whoever drives A or B
charges and discharges the outputs through those devices, so the cell cannot be characterised as a gate-input cell
(an ideal voltage source on each pin would hide that charge, and the driver's speed would never enter the tables).
`gc-char` (crates/gc-char, `pass.rs`, `charz.rs` and `sim.rs`) does the following; the independent bench (tests/bench)
implements the same contract from its own decks, and every Liberty that holds such a cell repeats it in its
header.

**Which inputs.** A pass input is an input pin whose net is a source or drain of a device in the cell's schematic
(cells/<cell>/<name>.spice). It is found from the schematic, never from the cell's name. A cell without one is
characterised exactly as before (its Liberty, Verilog and CDL do not change).

**Drivers.** Every input of such a cell, the switching one and the steady side inputs alike, is driven through its
own copy of the spec's driving cell ([block.sdc] `driving_cell` / `driving_pin` of the sign-off spec, today
`guardcell__inv_1`), with the same kind of netlist as the cell: the extracted one for the corner's rc
(`build/ext/<rc>/guardcell__inv_1.spice`), or the schematic with `CHAR_NETLIST=schematic`. Each copy has its own
supply source at the corner's VDD, so its supply energy is never booked to the cell; a 0 V source between the
driver and the pin measures the pin current. A side input is a DC level at its driver's input.

**index_1 is the transition at the pin.** The 20-80 % transition of index_1 is measured at the cell's pin. For
each arc and each index_1 value the driver's input ramp (linear, rail to rail) is searched so that the pin
transition at the middle load (index_2 position `CAP_POINT.1` = 3) equals index_1 within 0.1 % (`SEARCH_TOL`): a power law
through the last two known points (the rows before, then this row's runs) proposes the next ramp, kept inside the
bracket of ramps found too fast and too slow (geometric bisection when it falls outside), at most 12 transients per
row. The rising and the falling pin edge are searched in the same transients. The ramp found serves every load of
that row. Where even the fastest ramp (1 ps) gives a slower pin transition than index_1 (the driver's floor), the
row is measured with the 1 ps ramp: those entries belong to a slower pin transition than their index, so STA errs
slow. The Liberty header states the floor per pin and edge (the largest over the pin's arcs).

**Delay, transition, sense.** Delay: pin 50 % crossing to output 50 % crossing. Transition: output 20-80 %. Only
the arc's output carries the index_2 load; the other output carries none. An output whose function is non-unate in
an input (X and Y in A and in B) gets one timing group per input and sensitising state of the side inputs, with the
timing_sense of that state, a `when` and an `sdf_cond` (`A -> X when !B` positive_unate, `when B` negative_unate),
and an internal_power group with the same `when`. The Verilog model writes them as state-dependent specify paths,
`if (!B) (A => X) = (rise, fall);`.

**Energy.** The internal energy of an arc's output edge is the energy from VPWR (VPB tied to it) plus the energy
delivered into the cell through every input pin (the integral of V_pin * I_pin, current into the cell, all inputs),
over the hold window, minus C_load * VDD^2 / 2. Each pin state is held W = its driver input ramp (full) + 2 ns +
150 ns/pF * C_load (`WINDOW_BASE_NS`, `WINDOW_NS_PER_PF`, as for every cell, with the driver's ramp as the full
ramp), starting where the driver's input ramp starts; the output must be within 1 % of its rail at the end of every
hold. An output edge in which charge flows back out through a pin (X falling into a falling A) has a negative
pin term, so fall_power tables go negative with the load. An input edge toggles both X and Y: each of their
tables holds the whole cell's energy of that edge.

**Pin capacitance.** The charge drawn from the driver into the pin over the input edge (rise and fall separately),
divided by VDD, at the `CAP_POINT` slew index (index_1 = 0.4 ns, with the driver input ramp that row's search found),
with EVERY output of the cell loaded at its own `max_capacitance` of that corner (the largest load the Liberty lets
it drive; computed first, from the transition tables as the Liberty writes it), the largest over the pin's arcs and
side states. So STA errs slow for every legal load: a pass input passes the charge of the outputs it drives, and
the driver in front of it is charged for the most the cell can legally carry. These runs come after every arc's
tables of the corner (one transient per arc and side state, a few per corner); the Liberty header gives the loads
per corner, and the merge stops if they differ from the `max_capacitance` it writes. An input of such a cell that
is only a gate takes it at `CAP_POINT` as before.

(Until the chains step (`make chains`, tests/cases/chains.toml) the loads were the largest load index, 0.1 pF, on the
arc's output. In the Liberty (`make lib-update`) and the `make chains` reports of that time, A and B read
0.107-0.112 pF against outputs whose `max_capacitance` is a few fF (5.2 to 8.6 fF in today's
lib/guardcell__<corner>.lib), and OpenSTA charged every driver of a CPL input for 0.1 pF the cell can never legally
drive, 2 to 9 times slower than ngspice on every chain; neither figure is regenerated since.)

**Leakage.** Per input state as for every cell (-sum(V*I) over VPWR and the input sources, by Kirchhoff's law from
the 0 V return currents), with ideal DC inputs and no drivers: the input pins' currents are part of it. One
leakage_power per state (four for A, B).

**One session.** The cell is characterised in one ngspice session for every Liberty corner: per process the models and
netlists are loaded once, as two circuits (the driven one for the transients, the one with ideal sources for
leakage); every point is an `alter` of the sources and loads. The report (`build/reports/char/cplxor2_1.json`) gives
the time per cell; `gc-char merge` prints it per corner: about 390 to 420 transients and 77 to 98 s per corner on one
core (extracted netlists; the pin-capacitance runs at the outputs' max_capacitance are 8 of them), 249 to 258 s for
the three Liberty corners. Most of it goes into the rows whose pin transition is slow, because the driver's gain
makes its input ramp 15 to 20 times the pin transition it gives (about 27 ns for 1.6 ns: the ramps the search found,
`drive` in gc-char's results under build/char/, `make char`) and every transient holds that ramp twice, and into the
floor rows, whose fast pin edges set a fine time step over the long holds at the large loads. The time step of a
driven run follows its pin transition as an ideal-source run follows its input ramp (full ramp / 50, at most 10 ps);
a row whose ramps and time step equal the row before (both edges at the floor) reuses its runs.

**Failures.** An ngspice failure, or a driver that cannot take the pin across its slew thresholds or reach an
index_1 transition within the search's runs, stops the cell with a message naming the cell, corner, arc, pin and
what happened (tests/test_char_errors.py, tests/cases/char_driver_stuck.spice).
