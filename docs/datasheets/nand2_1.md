# guardcell__nand2_1

Written by `flow/datasheet.py` (`make datasheets`) from `cells/nand2_1/cell.toml`, `lib/guardcell.lef`, `lib/guardcell__tt_025C_3v30.lib`, `lib/guardcell__ss_125C_3v00.lib`, `lib/guardcell__tt_125C_3v30.lib`, `lib/guardcell__ff_n40C_3v60.lib`; picture from `build/cells/nand2_1/guardcell__nand2_1.gds`. Do not edit.

**Y = !(A&B)**; kind `logic`; 5 sites of `guardcell_site`; 2.400 x 4.070 um (LEF SIZE); 9.77 um2 (Liberty area)

![layout of guardcell__nand2_1](nand2_1.png)

## Pins

| pin | direction | use | LEF layer | function |
|---|---|---|---|---|
| A | input | signal | met1 |  |
| B | input | signal | met1 |  |
| Y | output | signal | met1 | `!(A&B)` |
| VPWR | inout | power | met1 |  |
| VGND | inout | ground | met1 |  |
| VPB | inout | power | nwell |  |
| VNB | inout | ground | pwell |  |

## Timing and energy at the middle table point

Point: input transition 0.4 ns (index_1[3] of 7), load 0.01 pF (index_2[3] of 7).
Each entry: `tt_025C_3v30` / `ss_125C_3v00` / `tt_125C_3v30` / `ff_n40C_3v60`. The Liberty's delay from input 50 % to output 50 %, transition 20-80 %; energy = internal_power (the Liberty header says what it counts; it may be negative).

| arc | delay (ns) | transition (ns) | energy (pJ) |
|---|---|---|---|
| A fall -> Y rise | 0.247 / 0.298 / 0.254 / 0.206 | 0.200 / 0.246 / 0.225 / 0.168 | 0.117 / 0.0941 / 0.120 / 0.151 |
| A rise -> Y fall | 0.214 / 0.318 / 0.256 / 0.159 | 0.214 / 0.304 / 0.262 / 0.172 | -0.0599 / -0.0512 / -0.0587 / -0.0636 |
| B fall -> Y rise | 0.233 / 0.283 / 0.239 / 0.193 | 0.192 / 0.233 / 0.214 / 0.161 | 0.106 / 0.0853 / 0.109 / 0.137 |
| B rise -> Y fall | 0.242 / 0.339 / 0.285 / 0.185 | 0.227 / 0.310 / 0.271 / 0.185 | -0.0591 / -0.0507 / -0.0580 / -0.0629 |

## Pin capacitance and output limit (pF)

| pin | figure | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|---|
| A | capacitance | 0.00437 | 0.00430 | 0.00443 | 0.00447 |
| A | rise_capacitance | 0.00438 | 0.00431 | 0.00444 | 0.00448 |
| A | fall_capacitance | 0.00436 | 0.00429 | 0.00443 | 0.00446 |
| B | capacitance | 0.00451 | 0.00444 | 0.00457 | 0.00461 |
| Y | max_capacitance | 0.100 | 0.0655 | 0.0799 | 0.100 |

## Leakage (nW)

| A | B | Y | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|---|---|
| 0 | 0 | 1 | 0.00157 | 0.105 | 0.243 | 0.0000309 |
| 0 | 1 | 1 | 0.00957 | 0.365 | 1.05 | 0.000278 |
| 1 | 0 | 1 | 0.0118 | 0.429 | 1.27 | 0.000346 |
| 1 | 1 | 0 | 0.0000407 | 0.0209 | 0.0788 | 0.000000190 |
| cell_leakage_power |  |  | 0.00575 | 0.230 | 0.661 | 0.000164 |
