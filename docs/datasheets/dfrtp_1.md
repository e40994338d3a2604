# guardcell__dfrtp_1

Written by `flow/datasheet.py` (`make datasheets`) from `cells/dfrtp_1/cell.toml`, `lib/guardcell.lef`, `lib/guardcell__tt_025C_3v30.lib`, `lib/guardcell__ss_125C_3v00.lib`, `lib/guardcell__tt_125C_3v30.lib`, `lib/guardcell__ff_n40C_3v60.lib`; picture from `build/cells/dfrtp_1/guardcell__dfrtp_1.gds`. Do not edit.

**Q = IQ; IQ <= D on CLK rising, IQ = 0 while !RESET_B**; kind `sequential`; 24 sites of `guardcell_site`; 11.520 x 4.070 um (LEF SIZE); 46.9 um2 (Liberty area)

![layout of guardcell__dfrtp_1](dfrtp_1.png)

## Pins

| pin | direction | use | LEF layer | function |
|---|---|---|---|---|
| CLK | input | signal | met1 |  |
| D | input | signal | met1 |  |
| RESET_B | input | signal | met1 |  |
| Q | output | signal | met1 |  |
| VPWR | inout | power | met1 |  |
| VGND | inout | ground | met1 |  |
| VPB | inout | power | nwell |  |
| VNB | inout | ground | pwell |  |

## Timing and energy at the middle table point

Each entry: `tt_025C_3v30` / `ss_125C_3v00` / `tt_125C_3v30` / `ff_n40C_3v60`. The Liberty's delay from input 50 % to output 50 %, transition 20-80 %; energy = internal_power (the Liberty header says what it counts).

| arc | point | delay (ns) | transition (ns) | energy (pJ) |
|---|---|---|---|---|
| CLK rise -> Q rise | (0.4, 0.01) | 0.621 / 0.883 / 0.717 / 0.462 | 0.196 / 0.287 / 0.238 / 0.143 | 0.258 / 0.210 / 0.269 / 0.322 |
| CLK rise -> Q fall | (0.4, 0.01) | 0.599 / 0.855 / 0.694 / 0.449 | 0.177 / 0.265 / 0.219 / 0.131 | 0.147 / 0.118 / 0.156 / 0.190 |
| RESET_B fall -> Q (clear) fall | (0.4, 0.01) | 0.411 / 0.541 / 0.448 / 0.327 | 0.150 / 0.219 / 0.185 / 0.116 | - |

## Constraints (ns)

At the middle of each table (related pin transition, constrained pin transition); the Liberty header states the criterion. Each entry: `tt_025C_3v30` / `ss_125C_3v00` / `tt_125C_3v30` / `ff_n40C_3v60`.

| pin | constraint | related | point | rise_constraint | fall_constraint |
|---|---|---|---|---|---|
| D | setup | CLK | (0.4, 0.4) | -0.0271 / -0.0429 / -0.0324 / -0.0185 | 0.115 / 0.123 / 0.110 / 0.108 |
| D | hold | CLK | (0.4, 0.4) | 0.172 / 0.227 / 0.208 / 0.147 | -0.0267 / 0.00182 / 0.0126 / -0.0320 |
| RESET_B | recovery | CLK | (0.4, 0.4) | -0.125 / -0.173 / -0.129 / -0.0865 | - |
| RESET_B | removal | CLK | (0.4, 0.4) | 0.233 / 0.347 / 0.271 / 0.164 | - |

Minimum pulse widths (ns; each entry `tt_025C_3v30` / `ss_125C_3v00` / `tt_125C_3v30` / `ff_n40C_3v60`):

| pin | attribute | value |
|---|---|---|
| CLK | min_pulse_width_high | 0.367 / 0.514 / 0.426 / 0.281 |
| CLK | min_pulse_width_low | 0.411 / 0.500 / 0.432 / 0.347 |
| RESET_B | min_pulse_width_low | 0.399 / 0.495 / 0.410 / 0.332 |

## Pin capacitance and output limit (pF)

| pin | figure | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|---|
| CLK | capacitance | 0.00511 | 0.00504 | 0.00517 | 0.00521 |
| CLK | rise_capacitance | 0.00508 | 0.00501 | 0.00514 | 0.00517 |
| CLK | fall_capacitance | 0.00514 | 0.00507 | 0.00520 | 0.00524 |
| D | capacitance | 0.0110 | 0.0111 | 0.0112 | 0.0110 |
| D | rise_capacitance | 0.0110 | 0.0111 | 0.0112 | 0.0109 |
| D | fall_capacitance | 0.0111 | 0.0112 | 0.0113 | 0.0110 |
| RESET_B | capacitance | 0.00732 | 0.00723 | 0.00741 | 0.00745 |
| RESET_B | rise_capacitance | 0.00736 | 0.00727 | 0.00744 | 0.00748 |
| RESET_B | fall_capacitance | 0.00728 | 0.00719 | 0.00737 | 0.00741 |
| Q | max_capacitance | 0.100 | 0.100 | 0.100 | 0.100 |

## Leakage (nW)

| CLK | D | RESET_B | IQ | Q | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0.0149 | 0.634 | 1.79 | 0.000419 |
| 0 | 0 | 1 | 0 | 0 | 0.0332 | 1.13 | 3.43 | 0.00112 |
| 0 | 0 | 1 | 1 | 1 | 0.0452 | 1.68 | 5.02 | 0.00132 |
| 0 | 1 | 0 | 0 | 0 | 0.0369 | 1.29 | 3.85 | 0.00123 |
| 0 | 1 | 1 | 0 | 0 | 0.0370 | 1.32 | 3.96 | 0.00124 |
| 0 | 1 | 1 | 1 | 1 | 0.0252 | 1.02 | 2.96 | 0.000737 |
| 1 | 0 | 0 | 0 | 0 | 0.0143 | 0.619 | 1.75 | 0.000400 |
| 1 | 0 | 1 | 0 | 0 | 0.0229 | 0.906 | 2.64 | 0.000667 |
| 1 | 0 | 1 | 1 | 1 | 0.0451 | 1.61 | 4.87 | 0.00144 |
| 1 | 1 | 0 | 0 | 0 | 0.0261 | 1.06 | 3.06 | 0.000746 |
| 1 | 1 | 1 | 0 | 0 | 0.0348 | 1.34 | 3.95 | 0.00101 |
| 1 | 1 | 1 | 1 | 1 | 0.0333 | 1.20 | 3.59 | 0.00109 |
| cell_leakage_power |  |  |  |  | 0.0307 | 1.15 | 3.40 | 0.000953 |
