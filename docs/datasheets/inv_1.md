# guardcell__inv_1

Written by `flow/datasheet.py` (`make datasheets`) from `cells/inv_1/cell.toml`, `lib/guardcell.lef`, `lib/guardcell__tt_025C_3v30.lib`, `lib/guardcell__ss_125C_3v00.lib`, `lib/guardcell__tt_125C_3v30.lib`, `lib/guardcell__ff_n40C_3v60.lib`; picture from `build/cells/inv_1/guardcell__inv_1.gds`. Do not edit.

**Y = !A**; kind `logic`; 3 sites of `guardcell_site`; 1.440 x 4.070 um (LEF SIZE); 5.86 um2 (Liberty area)

![layout of guardcell__inv_1](inv_1.png)

## Pins

| pin | direction | use | LEF layer | function |
|---|---|---|---|---|
| A | input | signal | met1 |  |
| Y | output | signal | met1 | `!A` |
| VPWR | inout | power | met1 |  |
| VGND | inout | ground | met1 |  |
| VPB | inout | power | nwell |  |
| VNB | inout | ground | pwell |  |

## Timing and energy at the middle table point

Point: input transition 0.4 ns (index_1[3] of 7), load 0.01 pF (index_2[3] of 7).
Each entry: `tt_025C_3v30` / `ss_125C_3v00` / `tt_125C_3v30` / `ff_n40C_3v60`. The Liberty's delay from input 50 % to output 50 %, transition 20-80 %; energy = internal_power (the Liberty header says what it counts; it may be negative).

| arc | delay (ns) | transition (ns) | energy (pJ) |
|---|---|---|---|
| A fall -> Y rise | 0.229 / 0.275 / 0.235 / 0.193 | 0.186 / 0.228 / 0.208 / 0.154 | 0.102 / 0.0809 / 0.105 / 0.135 |
| A rise -> Y fall | 0.175 / 0.241 / 0.200 / 0.134 | 0.169 / 0.207 / 0.191 / 0.147 | -0.0579 / -0.0504 / -0.0561 / -0.0595 |

## Pin capacitance and output limit (pF)

| pin | figure | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|---|
| A | capacitance | 0.00443 | 0.00436 | 0.00449 | 0.00453 |
| Y | max_capacitance | 0.100 | 0.100 | 0.100 | 0.100 |

## Leakage (nW)

| A | Y | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|---|
| 0 | 1 | 0.0118 | 0.429 | 1.27 | 0.000346 |
| 1 | 0 | 0.0000204 | 0.0112 | 0.0402 | 0.0000000951 |
| cell_leakage_power |  | 0.00592 | 0.220 | 0.654 | 0.000173 |
