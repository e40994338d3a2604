# Our cells beside the kit's 3.3 V twins

Written by `flow/twins.py` (`make twins`); do not edit. Both sides are Magic extractions with parasitic
capacitance (ours: build/ext/<rc>/, the kit's GDS through the same `flow/magic/ext.tcl`), simulated in one
bench with the ngspice CLI. Targets (issue 5) in tests/cases/twins.toml; a target not met has a row in
tests/unmet.toml (tests/test_twins.py checks both ways).

Bench: an inverter of the kit's devices (N 0.75 / P 1.5, L 0.5 um) drives the pin under test; its input is a
linear ramp of 0.1 ns 20-80 %; the other pins are ideal DC at every state that lets the pin toggle the
output; 10.0 fF on the output. Delay: driver input 50 % to DUT output 50 %; worst path = largest over pins,
side states and both edges. Energy: charge from the DUT's VPWR over one input cycle (both edges) times
VDD, largest over pins and states. Leakage: DUT alone, inputs ideal DC, gmin 1e-18, -sum(V*I) over VPWR, VPB
and the inputs, tt models.

## The kit's figures: this bench vs the issue

| kit cell | figure | this bench | issue | diff |
|---|---|---|---|---|
| sky130_fd_sc_hvl__nor2_1 | delay.tt_025C_3v30 | 0.303 | 0.305 | -0.6 % |
| sky130_fd_sc_hvl__nor2_1 | delay.ss_125C_3v00 | 0.426 | 0.430 | -0.9 % |
| sky130_fd_sc_hvl__nor2_1 | energy.tt_025C_3v30 | 0.168 | 0.167 | +0.3 % |
| sky130_fd_sc_hvl__nor2_1 | slow_edge.tt_025C_3v30 | rise | rise |  |
| sky130_fd_sc_hvl__nor2_1 | slow_edge.ss_125C_3v00 | rise | rise |  |
| sky130_fd_sc_hvl__a21oi_1 | delay.tt_025C_3v30 | 0.344 | 0.344 | +0.0 % |
| sky130_fd_sc_hvl__a21oi_1 | delay.ss_125C_3v00 | 0.486 | 0.485 | +0.1 % |
| sky130_fd_sc_hvl__a21oi_1 | energy.tt_025C_3v30 | 0.196 | 0.194 | +0.9 % |

## Targets

| cell | twin | figure | ours | kit | met |
|---|---|---|---|---|---|
| aoi21_1 | sky130_fd_sc_hvl__a21oi_1 | width (sites) | 7 | 7 | yes |
| aoi21_1 | sky130_fd_sc_hvl__a21oi_1 | worst delay (ns) tt_025C_3v30 A2 rise / A2 rise | 0.315 | 0.344 | yes |
| aoi21_1 | sky130_fd_sc_hvl__a21oi_1 | energy (pJ) tt_025C_3v30 | 0.195 | 0.196 | yes |
| aoi21_1 | sky130_fd_sc_hvl__a21oi_1 | worst delay (ns) ss_125C_3v00 A2 rise / A2 rise | 0.442 | 0.486 | yes |
| aoi21_1 | sky130_fd_sc_hvl__a21oi_1 | energy (pJ) ss_125C_3v00 | 0.164 | 0.165 | yes |
| inv_1 | sky130_fd_sc_hvl__inv_1 | width (sites) | 3 | 3 | (not a target) |
| inv_1 | sky130_fd_sc_hvl__inv_1 | worst delay (ns) tt_025C_3v30 A fall / A fall | 0.194 | 0.195 | (not a target) |
| inv_1 | sky130_fd_sc_hvl__inv_1 | energy (pJ) tt_025C_3v30 | 0.140 | 0.142 | (not a target) |
| inv_1 | sky130_fd_sc_hvl__inv_1 | worst delay (ns) ss_125C_3v00 A fall / A fall | 0.262 | 0.265 | (not a target) |
| inv_1 | sky130_fd_sc_hvl__inv_1 | energy (pJ) ss_125C_3v00 | 0.118 | 0.119 | (not a target) |
| nand2_1 | sky130_fd_sc_hvl__nand2_1 | width (sites) | 5 | 5 | (not a target) |
| nand2_1 | sky130_fd_sc_hvl__nand2_1 | worst delay (ns) tt_025C_3v30 A fall / B fall | 0.253 | 0.255 | (not a target) |
| nand2_1 | sky130_fd_sc_hvl__nand2_1 | energy (pJ) tt_025C_3v30 | 0.158 | 0.160 | (not a target) |
| nand2_1 | sky130_fd_sc_hvl__nand2_1 | worst delay (ns) ss_125C_3v00 A fall / B fall | 0.367 | 0.369 | (not a target) |
| nand2_1 | sky130_fd_sc_hvl__nand2_1 | energy (pJ) ss_125C_3v00 | 0.132 | 0.133 | (not a target) |
| nor2_1 | sky130_fd_sc_hvl__nor2_1 | width (sites) | 5 | 5 | yes |
| nor2_1 | sky130_fd_sc_hvl__nor2_1 | worst delay (ns) tt_025C_3v30 A rise / A rise | 0.302 | 0.303 | yes |
| nor2_1 | sky130_fd_sc_hvl__nor2_1 | energy (pJ) tt_025C_3v30 | 0.167 | 0.168 | yes |
| nor2_1 | sky130_fd_sc_hvl__nor2_1 | worst delay (ns) ss_125C_3v00 A rise / A rise | 0.425 | 0.426 | yes |
| nor2_1 | sky130_fd_sc_hvl__nor2_1 | energy (pJ) ss_125C_3v00 | 0.140 | 0.140 | yes |

## Leakage per input state (nW)

aoi21_1 vs sky130_fd_sc_hvl__a21oi_1 (state = A1 A2 B1):

| state | ours tt_025C_3v30 | kit tt_025C_3v30 | ours tt_125C_3v30 | kit tt_125C_3v30 |
|---|---|---|---|---|
| 000 | 0.0134 | 0.0134 | 1.49 | 1.49 |
| 001 | 2.09e-05 | 2.12e-05 | 0.0421 | 0.0406 |
| 010 | 0.0237 | 0.0237 | 2.52 | 2.52 |
| 011 | 2.1e-05 | 2.1e-05 | 0.0421 | 0.0406 |
| 100 | 0.0214 | 0.0214 | 2.3 | 2.3 |
| 101 | 2.09e-05 | 2.11e-05 | 0.0421 | 0.0406 |
| 110 | 2.62e-05 | 2.69e-05 | 0.0597 | 0.059 |
| 111 | 5.22e-06 | 5.14e-06 | 0.0156 | 0.015 |

inv_1 vs sky130_fd_sc_hvl__inv_1 (state = A):

| state | ours tt_025C_3v30 | kit tt_025C_3v30 | ours tt_125C_3v30 | kit tt_125C_3v30 |
|---|---|---|---|---|
| 0 | 0.0118 | 0.0118 | 1.27 | 1.27 |
| 1 | 2.04e-05 | 2.05e-05 | 0.0402 | 0.0403 |

nand2_1 vs sky130_fd_sc_hvl__nand2_1 (state = A B):

| state | ours tt_025C_3v30 | kit tt_025C_3v30 | ours tt_125C_3v30 | kit tt_125C_3v30 |
|---|---|---|---|---|
| 00 | 0.00157 | 0.00157 | 0.243 | 0.242 |
| 01 | 0.00957 | 0.0118 | 1.05 | 1.27 |
| 10 | 0.0118 | 0.00957 | 1.27 | 1.05 |
| 11 | 4.06e-05 | 4.07e-05 | 0.0788 | 0.0788 |

nor2_1 vs sky130_fd_sc_hvl__nor2_1 (state = A B):

| state | ours tt_025C_3v30 | kit tt_025C_3v30 | ours tt_125C_3v30 | kit tt_125C_3v30 |
|---|---|---|---|---|
| 00 | 0.0237 | 0.0237 | 2.52 | 2.52 |
| 01 | 2.06e-05 | 2.04e-05 | 0.0402 | 0.0403 |
| 10 | 1.34e-05 | 1.35e-05 | 0.0301 | 0.0299 |
| 11 | 2.72e-06 | 2.58e-06 | 0.009 | 0.00892 |
