# guardcell__nor2_1

Written by `flow/datasheet.py` (`make datasheets`) from `cells/nor2_1/cell.toml`, `lib/guardcell.lef`, `lib/guardcell__tt_025C_3v30.lib`, `lib/guardcell__ss_125C_3v00.lib`, `lib/guardcell__tt_125C_3v30.lib`, `lib/guardcell__ff_n40C_3v60.lib`; picture from `build/cells/nor2_1/guardcell__nor2_1.gds`. Do not edit.

**Y = !(A|B)**; kind `logic`; 5 sites of `guardcell_site`; 2.400 x 4.070 um (LEF SIZE); 9.77 um2 (Liberty area)

![layout of guardcell__nor2_1](nor2_1.png)

## Pins

| pin | direction | use | LEF layer | function |
|---|---|---|---|---|
| A | input | signal | met1 |  |
| B | input | signal | met1 |  |
| Y | output | signal | met1 | `!(A\|B)` |
| VPWR | inout | power | met1 |  |
| VGND | inout | ground | met1 |  |
| VPB | inout | power | nwell |  |
| VNB | inout | ground | pwell |  |

## Timing and energy at the middle table point

Point: input transition 0.4 ns (index_1[3] of 7), load 0.01 pF (index_2[3] of 7).
Each entry: `tt_025C_3v30` / `ss_125C_3v00` / `tt_125C_3v30` / `ff_n40C_3v60`. The Liberty's delay from input 50 % to output 50 %, transition 20-80 %; energy = internal_power (the Liberty header says what it counts; it may be negative).

| arc | delay (ns) | transition (ns) | energy (pJ) |
|---|---|---|---|
| A fall -> Y rise | 0.307 / 0.398 / 0.329 / 0.243 | 0.288 / 0.394 / 0.335 / 0.221 | 0.117 / 0.0942 / 0.120 / 0.149 |
| A rise -> Y fall | 0.203 / 0.275 / 0.230 / 0.156 | 0.186 / 0.226 / 0.214 / 0.165 | -0.0537 / -0.0456 / -0.0522 / -0.0576 |
| B fall -> Y rise | 0.328 / 0.405 / 0.348 / 0.272 | 0.293 / 0.395 / 0.338 / 0.229 | 0.103 / 0.0823 / 0.105 / 0.132 |
| B rise -> Y fall | 0.179 / 0.249 / 0.205 / 0.134 | 0.171 / 0.207 / 0.193 / 0.151 | -0.0570 / -0.0486 / -0.0554 / -0.0616 |

## Pin capacitance and output limit (pF)

| pin | figure | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|---|
| A | capacitance | 0.00430 | 0.00424 | 0.00438 | 0.00440 |
| B | capacitance | 0.00452 | 0.00445 | 0.00458 | 0.00462 |
| Y | max_capacitance | 0.0713 | 0.0492 | 0.0600 | 0.100 |

## Leakage (nW)

| A | B | Y | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|---|---|
| 0 | 0 | 1 | 0.0237 | 0.839 | 2.52 | 0.000693 |
| 0 | 1 | 0 | 0.0000204 | 0.0112 | 0.0402 | 0.0000000951 |
| 1 | 0 | 0 | 0.0000132 | 0.00958 | 0.0301 | 0.0000000599 |
| 1 | 1 | 0 | 0.00000241 | 0.00389 | 0.00900 | 0.0000000465 |
| cell_leakage_power |  |  | 0.00592 | 0.216 | 0.649 | 0.000173 |
