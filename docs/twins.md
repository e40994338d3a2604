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
| aoi21_1 | sky130_fd_sc_hvl__a21oi_1 | missing | no extracted netlist build/ext/max/guardcell__aoi21_1.spice, build/ext/nom/guardcell__aoi21_1.spice (the cell is not drawn or not extracted: `make library`) | | no |
| inv_1 | sky130_fd_sc_hvl__inv_1 | width (sites) | 3 | 3 | (not a target) |
| inv_1 | sky130_fd_sc_hvl__inv_1 | worst delay (ns) tt_025C_3v30 A fall / A fall | 0.194 | 0.195 | (not a target) |
| inv_1 | sky130_fd_sc_hvl__inv_1 | energy (pJ) tt_025C_3v30 | 0.141 | 0.142 | (not a target) |
| inv_1 | sky130_fd_sc_hvl__inv_1 | worst delay (ns) ss_125C_3v00 A fall / A fall | 0.263 | 0.265 | (not a target) |
| inv_1 | sky130_fd_sc_hvl__inv_1 | energy (pJ) ss_125C_3v00 | 0.118 | 0.119 | (not a target) |
| nand2_1 | sky130_fd_sc_hvl__nand2_1 | width (sites) | 5 | 5 | (not a target) |
| nand2_1 | sky130_fd_sc_hvl__nand2_1 | worst delay (ns) tt_025C_3v30 A fall / B fall | 0.253 | 0.255 | (not a target) |
| nand2_1 | sky130_fd_sc_hvl__nand2_1 | energy (pJ) tt_025C_3v30 | 0.158 | 0.160 | (not a target) |
| nand2_1 | sky130_fd_sc_hvl__nand2_1 | worst delay (ns) ss_125C_3v00 A fall / B fall | 0.367 | 0.369 | (not a target) |
| nand2_1 | sky130_fd_sc_hvl__nand2_1 | energy (pJ) ss_125C_3v00 | 0.132 | 0.133 | (not a target) |
| nor2_1 | sky130_fd_sc_hvl__nor2_1 | missing | no extracted netlist build/ext/max/guardcell__nor2_1.spice, build/ext/nom/guardcell__nor2_1.spice (the cell is not drawn or not extracted: `make library`) | | no |

## Leakage per input state (nW)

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
