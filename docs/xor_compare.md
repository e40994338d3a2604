# The CPL XOR/XNOR beside the kit's cells and the seed paper

Written by `flow/xor_compare.py` (`make xor-compare`); do not edit. A comparison, never a pass mark: the
sizing targets are judged in docs/twins.md (tests/cases/twins.toml, tests/test_twins.py).

One bench for every row: flow/twins.py's sequence bench. Every input has its own driver (3.3 V rows: an
inverter of the kit's g5v0d10v5 devices, N 0.75 / P 1.5, L 0.5 um; 1.8 V rows: the hd library's own sky130_fd_sc_hd__inv_1),
its input a linear ramp of 0.1 ns 20-80 %; the inputs walk through the twelve transitions between the four
input states (single and double changes); 10.0 fF on every output. Delay: driver input 50 % to output 50 %,
worst over the transitions and outputs (a double change switches no output). Transition: 20-80 % at the
output. Energy: one cycle of input states (00 01 11 10 00 or its reverse, the larger), counted from the
cell's VPWR and the drivers' supplies together (the drivers' charge into the pass inputs included; VPB, the
n-well, is not). A pair of kit cells is two DUTs each with its own drivers, its energy their sum (two
driver sets; the row "on one driver set" drives both from one). Leakage: the DUT alone, inputs at DC,
gmin 1e-18, -sum(V*I) over VPWR, VPB and the inputs. 3.3 V rows: the kit's 3.3 V cells from
../shared/kit-hvl (GDS extracted with Magic as ours; CDL at schematic level); 1.8 V rows: sky130_fd_sc_hd
netlists and models under $PDK_ROOT, corner tt_025C_1v80.

## Delay, transition, energy, area

| row | level | VDD | transistors | sites | area (um2) | worst delay tt_025C_3v30 (ns) | XOR / XNOR output (ns) | worst transition tt_025C_3v30 (ns) | energy tt_025C_3v30 (pJ) | worst delay ss_125C_3v00 (ns) | XOR / XNOR output (ns) | worst transition ss_125C_3v00 (ns) | energy ss_125C_3v00 (pJ) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ours cplxor2_1 | schematic | 3.3 V | 10 | 10 | 19.54 | 0.398 | 0.398 / 0.384 | 0.335 | 0.728 | 0.559 | 0.559 / 0.558 | 0.490 | 0.599 |
| ours cplxor2_1 | extracted | 3.3 V | 10 | 10 | 19.54 | 0.478 | 0.478 / 0.477 | 0.405 | 0.898 | 0.679 | 0.677 / 0.679 | 0.585 | 0.744 |
| kit sky130_fd_sc_hvl__xor2_1 | extracted | 3.3 V | 10 | 11 | 21.49 | 0.443 | 0.443 / - | 0.292 | 0.655 | 0.617 | 0.617 / - | 0.420 | 0.542 |
| kit sky130_fd_sc_hvl__xnor2_1 | extracted | 3.3 V | 10 | 11 | 21.49 | 0.397 | - / 0.397 | 0.321 | 0.659 | 0.583 | - / 0.583 | 0.462 | 0.547 |
| kit pair xor2_1 + xnor2_1 | extracted | 3.3 V | 20 | 22 | 42.98 | 0.443 | 0.443 / 0.397 | 0.321 | 1.314 | 0.617 | 0.617 / 0.583 | 0.462 | 1.089 |
| kit sky130_fd_sc_hvl__xor2_1 | schematic | 3.3 V | 10 | 11 | 21.49 | 0.378 | 0.378 / - | 0.266 | 0.545 | 0.522 | 0.522 / - | 0.378 | 0.448 |
| kit sky130_fd_sc_hvl__xnor2_1 | schematic | 3.3 V | 10 | 11 | 21.49 | 0.331 | - / 0.331 | 0.273 | 0.542 | 0.463 | - / 0.463 | 0.388 | 0.445 |
| kit pair xor2_1 + xnor2_1 | schematic | 3.3 V | 20 | 22 | 42.98 | 0.378 | 0.378 / 0.331 | 0.273 | 1.087 | 0.522 | 0.522 / 0.463 | 0.388 | 0.893 |
| hd sky130_fd_sc_hd__xor2_1 | kit netlist | 1.8 V | 10 | - | 8.76 | 0.303 (tt_025C_1v80) | 0.303 / - | 0.246 | 0.121 | - | | | |
| hd sky130_fd_sc_hd__xnor2_1 | kit netlist | 1.8 V | 10 | - | 8.76 | 0.269 (tt_025C_1v80) | - / 0.269 | 0.248 | 0.120 | - | | | |
| hd pair xor2_1 + xnor2_1 | kit netlist | 1.8 V | 20 | - | 17.52 | 0.303 (tt_025C_1v80) | 0.303 / 0.269 | 0.248 | 0.241 | - | | | |
| kit pair xor2_1 + xnor2_1 on one driver set | extracted | 3.3 V | | | | 0.522 | | 0.328 | 1.277 | 0.729 | | 0.474 | 1.057 |

The 1.8 V rows have one corner (tt_025C_1v80): it stands in the first corner's columns.

## Leakage per input state (nW)

State = A B. 3.3 V rows at tt_025C_3v30 and tt_125C_3v30; 1.8 V rows at tt_025C_1v80 and tt_125C_1v80 (bench) and from the hd Liberty (tt_025C_1v80 and tt_100C_1v80: no 125 C table).

| row | level | 00 25 C | 01 25 C | 10 25 C | 11 25 C | 00 125 C | 01 125 C | 10 125 C | 11 125 C |
|---|---|---|---|---|---|---|---|---|---|
| ours cplxor2_1 | schematic | 0.0473 | 0.0355 | 0.024 | 0.0122 | 4.47 | 3.26 | 2.37 | 1.17 |
| ours cplxor2_1 | extracted | 0.047 | 0.0352 | 0.0237 | 0.0119 | 4.5 | 3.29 | 2.41 | 1.2 |
| kit sky130_fd_sc_hvl__xor2_1 | extracted | 0.0237 | 0.0214 | 0.0237 | 2.94e-05 | 2.56 | 2.34 | 2.55 | 0.0676 |
| kit sky130_fd_sc_hvl__xnor2_1 | extracted | 0.0205 | 0.00961 | 0.0119 | 0.0119 | 2.32 | 1.14 | 1.35 | 1.35 |
| kit pair xor2_1 + xnor2_1 | extracted | 0.0442 | 0.031 | 0.0355 | 0.0119 | 4.88 | 3.48 | 3.89 | 1.42 |
| kit sky130_fd_sc_hvl__xor2_1 | schematic | 0.0238 | 0.0216 | 0.0238 | 0.000206 | 2.54 | 2.32 | 2.53 | 0.0625 |
| kit sky130_fd_sc_hvl__xnor2_1 | schematic | 0.0207 | 0.00977 | 0.012 | 0.012 | 2.25 | 1.1 | 1.32 | 1.33 |
| kit pair xor2_1 + xnor2_1 | schematic | 0.0445 | 0.0313 | 0.0359 | 0.0122 | 4.79 | 3.42 | 3.85 | 1.39 |
| hd sky130_fd_sc_hd__xor2_1 | kit netlist | 0.00317 | 0.00315 | 0.000615 | 0.003 | 0.152 | 0.143 | 0.137 | 0.105 |
| hd sky130_fd_sc_hd__xnor2_1 | kit netlist | 0.000433 | 0.00566 | 0.00312 | 0.00567 | 0.075 | 0.16 | 0.154 | 0.169 |
| hd pair xor2_1 + xnor2_1 | kit netlist | 0.0036 | 0.00881 | 0.00373 | 0.00867 | 0.227 | 0.303 | 0.291 | 0.274 |
| hd sky130_fd_sc_hd__xor2_1 | its Liberty (tt_025C_1v80, tt_100C_1v80) | 0.00953 | 0.00339 | 0.00162 | 0.00257 | 2.1 | 1 | 0.449 | 1.17 |
| hd sky130_fd_sc_hd__xnor2_1 | its Liberty (tt_025C_1v80, tt_100C_1v80) | 0.00048 | 0.00256 | 0.00224 | 0.00299 | 0.0426 | 1.08 | 0.941 | 1.21 |

## sky130_fd_sc_hd beside its Liberty (tt_025C_1v80)

The bench's delay starts at the driver's input, its pin delay at the cell's pin (where the Liberty's
starts). The Liberty is read on every arc at the bench's own pin transition (the hd inv_1's edge, 0.059 ns
20-80 %, the largest over the windows) and 0.01 pF: its worst cell_rise / cell_fall, its worst transition and
its largest internal energy per edge (rise_power / fall_power: without the load's CV^2, which the bench's
energy includes).

| cell | bench delay (ns) | bench pin delay (ns) | Liberty worst delay (ns) | its arc | bench transition (ns) | Liberty transition (ns) | bench energy per cycle (pJ) | Liberty internal energy per edge (pJ) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__xor2_1 | 0.303 | 0.223 | 0.245 | A->X cell_rise | 0.246 | 0.247 | 0.121 | 0.0346 |
| sky130_fd_sc_hd__xnor2_1 | 0.269 | 0.225 | 0.256 | A->Y cell_rise | 0.248 | 0.265 | 0.120 | 0.0211 |

Leakage: per state, the Liberty's is 0.45x-3x at tt_025C_1v80 and 1.7x-57x at tt_100C_1v80 the bench's at the same corner (the bench with
the models under $PDK_ROOT; the Liberty from the kit's own characterisation). The tables above compare
bench with bench: the same method for every row.

## The seed paper's Table I and its ranking beside ours

Performance Analysis of XOR and XNOR Gates Using Different Logic Styles, III. SIMULATION RESULTS, Table I (130 nm, 1.2 V, 1 GHz (Mentor Graphics)), as printed; rank 1 = best of its four.
Its PDP is its power times the larger of the two delays (cut to two decimals). Never a pass mark: other
process, supply, devices, load and definitions.

| circuit | figure | transistors | delay XOR (ps) | delay XNOR (ps) | power (nW) | PDP (aJ) | rank: worst delay | power | PDP |
|---|---|---|---|---|---|---|---|---|---|
| PTL cross coupled | Fig. 3 | 6 | 45.41 | 65.93 | 3.42 | 0.22 | 4 | 1 | 4 |
| CPL cross coupled | Fig. 5 | 10 | 9.18 | 17.58 | 6.4 | 0.11 | 1 | 4 | 3 |
| PTL circuit1 | Fig. 7 | 12 | 17.34 | 17.86 | 5.15 | 0.09 | 2 | 3 | 2 |
| PTL circuit2 | Fig. 8 | 12 | 9.11 | 18.75 | 3.78 | 0.07 | 3 | 2 | 1 |

Ours at tt_025C_3v30 (extracted level; the kit pair at the same level), ranked among the rows measured here:
energy per input cycle stands for the paper's power (its power is energy times rate at one rate), energy x
worst delay for its PDP.

| circuit | our cell | worst delay (ns) | energy per cycle (pJ) | energy x delay (pJ ns) | our rank: delay | energy | E x D | the paper's rank: delay | power | PDP |
|---|---|---|---|---|---|---|---|---|---|---|
| PTL cross coupled | not in the library | - | - | - | - | - | - | 4 | 1 | 4 |
| CPL cross coupled | cplxor2_1 | 0.478 | 0.898 | 0.430 | 2 | 1 | 1 | 1 | 4 | 3 |
| PTL circuit1 | not in the library | - | - | - | - | - | - | 2 | 3 | 2 |
| PTL circuit2 | comes with the release | - | - | - | - | - | - | 3 | 2 | 1 |
| static CMOS 12T (Fig. 1) | comes with the release | - | - | - | - | - | - | - | - | - |
| static CMOS pair (kit) | xor2_1 + xnor2_1 | 0.443 | 1.314 | 0.583 | 1 | 2 | 2 | - | - | - |
