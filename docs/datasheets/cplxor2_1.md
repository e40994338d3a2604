# guardcell__cplxor2_1

Written by `flow/datasheet.py` (`make datasheets`) from `cells/cplxor2_1/cell.toml`, `lib/guardcell.lef`, `lib/guardcell__tt_025C_3v30.lib`, `lib/guardcell__ss_125C_3v00.lib`, `lib/guardcell__tt_125C_3v30.lib`, `lib/guardcell__ff_n40C_3v60.lib`; picture from `build/cells/cplxor2_1/guardcell__cplxor2_1.gds`. Do not edit.

**X = A^B, Y = !(A^B)**; kind `logic`; 10 sites of `guardcell_site`; 4.800 x 4.070 um (LEF SIZE); 19.5 um2 (Liberty area)

![layout of guardcell__cplxor2_1](cplxor2_1.png)

## Pins

| pin | direction | use | LEF layer | function |
|---|---|---|---|---|
| A | input | signal | met1 |  |
| B | input | signal | met1 |  |
| X | output | signal | met1 | `A^B` |
| Y | output | signal | met1 | `!(A^B)` |
| VPWR | inout | power | met1 |  |
| VGND | inout | ground | met1 |  |
| VPB | inout | power | nwell |  |
| VNB | inout | ground | pwell |  |

## Timing and energy at the middle table point

Point: input transition 0.4 ns (index_1[3] of 7), load 0.01 pF (index_2[3] of 7).
Each entry: `tt_025C_3v30` / `ss_125C_3v00` / `tt_125C_3v30` / `ff_n40C_3v60`. The Liberty's delay from input 50 % to output 50 %, transition 20-80 %; energy = internal_power (the Liberty header says what it counts; it may be negative).

| arc | when | delay (ns) | transition (ns) | energy (pJ) |
|---|---|---|---|---|
| A rise -> X rise | `!B` | 0.132 / 0.213 / 0.157 / 0.0842 | 0.541 / 0.655 / 0.569 / 0.483 | 0.0404 / 0.0371 / 0.0446 / 0.0496 |
| A fall -> X fall | `!B` | 0.157 / 0.240 / 0.180 / 0.102 | 0.450 / 0.558 / 0.490 / 0.403 | -0.0583 / -0.0445 / -0.0539 / -0.0685 |
| A fall -> X rise | `B` | 0.371 / 0.496 / 0.407 / 0.291 | 0.354 / 0.504 / 0.416 / 0.264 | 0.0644 / 0.0536 / 0.0656 / 0.0797 |
| A rise -> X fall | `B` | 0.252 / 0.371 / 0.300 / 0.187 | 0.236 / 0.345 / 0.292 / 0.189 | -0.0215 / -0.0179 / -0.0192 / -0.0219 |
| B rise -> X rise | `!A` | 0.388 / 0.491 / 0.407 / 0.310 | 0.361 / 0.504 / 0.415 / 0.280 | 0.106 / 0.0875 / 0.109 / 0.133 |
| B fall -> X fall | `!A` | 0.200 / 0.288 / 0.217 / 0.147 | 0.510 / 0.641 / 0.555 / 0.447 | -0.0130 / -0.0107 / -0.00810 / -0.00746 |
| B fall -> X rise | `A` | 0.280 / 0.367 / 0.292 / 0.222 | 0.359 / 0.512 / 0.416 / 0.270 | 0.139 / 0.111 / 0.140 / 0.180 |
| B rise -> X fall | `A` | 0.314 / 0.465 / 0.378 / 0.239 | 0.207 / 0.324 / 0.267 / 0.153 | 0.0138 / 0.00873 / 0.0174 / 0.0289 |
| A fall -> Y rise | `!B` | 0.314 / 0.411 / 0.338 / 0.247 | 0.294 / 0.407 / 0.344 / 0.224 | 0.0880 / 0.0728 / 0.0901 / 0.108 |
| A rise -> Y fall | `!B` | 0.320 / 0.477 / 0.385 / 0.242 | 0.287 / 0.440 / 0.360 / 0.222 | -0.0371 / -0.0312 / -0.0365 / -0.0396 |
| A rise -> Y rise | `B` | 0.138 / 0.212 / 0.161 / 0.0908 | 0.491 / 0.568 / 0.505 / 0.453 | 0.0455 / 0.0416 / 0.0508 / 0.0564 |
| A fall -> Y fall | `B` | 0.130 / 0.197 / 0.146 / 0.0844 | 0.471 / 0.577 / 0.512 / 0.422 | -0.0714 / -0.0552 / -0.0675 / -0.0848 |
| B fall -> Y rise | `!A` | 0.387 / 0.514 / 0.423 / 0.302 | 0.277 / 0.396 / 0.328 / 0.204 | 0.132 / 0.107 / 0.136 / 0.169 |
| B rise -> Y fall | `!A` | 0.226 / 0.335 / 0.261 / 0.165 | 0.294 / 0.429 / 0.351 / 0.235 | 0.0131 / 0.0112 / 0.0171 / 0.0247 |
| B rise -> Y rise | `A` | 0.166 / 0.269 / 0.197 / 0.103 | 0.530 / 0.657 / 0.570 / 0.460 | 0.0798 / 0.0674 / 0.0855 / 0.104 |
| B fall -> Y fall | `A` | 0.350 / 0.479 / 0.393 / 0.283 | 0.289 / 0.433 / 0.355 / 0.222 | 0.0107 / 0.00801 / 0.0143 / 0.0265 |

The middle load is above the max_capacitance of X, Y (below) at some corner: the entries are the table's, outside the load STA allows.

## Pin capacitance and output limit (pF)

| pin | figure | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|---|
| A | capacitance | 0.0195 | 0.0190 | 0.0195 | 0.0200 |
| B | capacitance | 0.0207 | 0.0197 | 0.0204 | 0.0217 |
| B | rise_capacitance | 0.0193 | 0.0182 | 0.0191 | 0.0204 |
| B | fall_capacitance | 0.0220 | 0.0211 | 0.0218 | 0.0230 |
| X | max_capacitance | 0.00646 | 0.00523 | 0.00595 | 0.00746 |
| Y | max_capacitance | 0.00814 | 0.00764 | 0.00802 | 0.00865 |

## Leakage (nW)

| A | B | X | Y | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 0.0470 | 1.43 | 4.50 | 0.00170 |
| 0 | 1 | 1 | 0 | 0.0352 | 1.03 | 3.29 | 0.00136 |
| 1 | 0 | 1 | 0 | 0.0237 | 0.781 | 2.41 | 0.000847 |
| 1 | 1 | 0 | 1 | 0.0119 | 0.372 | 1.20 | 0.000501 |
| cell_leakage_power |  |  |  | 0.0294 | 0.903 | 2.85 | 0.00110 |
