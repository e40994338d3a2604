# guardcell__aoi21_1

Written by `flow/datasheet.py` (`make datasheets`) from `cells/aoi21_1/cell.toml`, `lib/guardcell.lef`, `lib/guardcell__tt_025C_3v30.lib`, `lib/guardcell__ss_125C_3v00.lib`, `lib/guardcell__tt_125C_3v30.lib`, `lib/guardcell__ff_n40C_3v60.lib`; picture from `build/cells/aoi21_1/guardcell__aoi21_1.gds`. Do not edit.

**Y = !((A1&A2)|B1)**; kind `logic`; 7 sites of `guardcell_site`; 3.360 x 4.070 um (LEF SIZE); 13.7 um2 (Liberty area)

![layout of guardcell__aoi21_1](aoi21_1.png)

## Pins

| pin | direction | use | LEF layer | function |
|---|---|---|---|---|
| A1 | input | signal | met1 |  |
| A2 | input | signal | met1 |  |
| B1 | input | signal | met1 |  |
| Y | output | signal | met1 | `!((A1&A2)\|B1)` |
| VPWR | inout | power | met1 |  |
| VGND | inout | ground | met1 |  |
| VPB | inout | power | nwell |  |
| VNB | inout | ground | pwell |  |

## Timing and energy at the middle table point

Point: input transition 0.4 ns (index_1[3] of 7), load 0.01 pF (index_2[3] of 7).
Each entry: `tt_025C_3v30` / `ss_125C_3v00` / `tt_125C_3v30` / `ff_n40C_3v60`. The Liberty's delay from input 50 % to output 50 %, transition 20-80 %; energy = internal_power (the Liberty header says what it counts; it may be negative).

| arc | delay (ns) | transition (ns) | energy (pJ) |
|---|---|---|---|
| A1 fall -> Y rise | 0.298 / 0.390 / 0.319 / 0.231 | 0.265 / 0.360 / 0.309 / 0.208 | 0.125 / 0.102 / 0.129 / 0.157 |
| A1 rise -> Y fall | 0.291 / 0.406 / 0.342 / 0.225 | 0.257 / 0.365 / 0.319 / 0.211 | -0.0501 / -0.0415 / -0.0485 / -0.0552 |
| A2 fall -> Y rise | 0.318 / 0.415 / 0.340 / 0.248 | 0.283 / 0.386 / 0.332 / 0.220 | 0.137 / 0.112 / 0.141 / 0.172 |
| A2 rise -> Y fall | 0.262 / 0.388 / 0.314 / 0.194 | 0.246 / 0.363 / 0.314 / 0.196 | -0.0509 / -0.0420 / -0.0493 / -0.0560 |
| B1 fall -> Y rise | 0.326 / 0.402 / 0.345 / 0.271 | 0.289 / 0.388 / 0.335 / 0.227 | 0.119 / 0.0958 / 0.122 / 0.152 |
| B1 rise -> Y fall | 0.188 / 0.257 / 0.215 / 0.144 | 0.185 / 0.225 / 0.210 / 0.163 | -0.0581 / -0.0496 / -0.0563 / -0.0624 |

## Pin capacitance and output limit (pF)

| pin | figure | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|---|
| A1 | capacitance | 0.00462 | 0.00455 | 0.00470 | 0.00472 |
| A2 | capacitance | 0.00450 | 0.00444 | 0.00459 | 0.00461 |
| A2 | rise_capacitance | 0.00451 | 0.00444 | 0.00460 | 0.00462 |
| A2 | fall_capacitance | 0.00449 | 0.00443 | 0.00459 | 0.00459 |
| B1 | capacitance | 0.00490 | 0.00483 | 0.00497 | 0.00501 |
| Y | max_capacitance | 0.0793 | 0.0543 | 0.0663 | 0.100 |

## Leakage (nW)

| A1 | A2 | B1 | Y | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 0.0134 | 0.515 | 1.49 | 0.000377 |
| 0 | 0 | 1 | 0 | 0.0000206 | 0.0117 | 0.0421 | 0.0000000710 |
| 0 | 1 | 0 | 1 | 0.0237 | 0.839 | 2.52 | 0.000693 |
| 0 | 1 | 1 | 0 | 0.0000206 | 0.0117 | 0.0421 | 0.0000000710 |
| 1 | 0 | 0 | 1 | 0.0214 | 0.775 | 2.30 | 0.000624 |
| 1 | 0 | 1 | 0 | 0.0000206 | 0.0117 | 0.0421 | 0.0000000710 |
| 1 | 1 | 0 | 0 | 0.0000256 | 0.0189 | 0.0597 | 0.0000000952 |
| 1 | 1 | 1 | 0 | 0.00000447 | 0.00596 | 0.0156 | 0.0000000274 |
| cell_leakage_power |  |  |  | 0.00732 | 0.274 | 0.814 | 0.000212 |
