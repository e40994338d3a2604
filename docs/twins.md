# Our cells beside the kit's 3.3 V twins

Written by `flow/twins.py` (`make twins`); do not edit. Both sides are Magic extractions with parasitic
capacitance (ours: build/ext/<rc>/, the kit's GDS through the same `flow/magic/ext.tcl`), simulated in one
bench with the ngspice CLI. Targets in tests/cases/twins.toml ([twin.<cell>] targets and limits); a target
not met has a row in tests/unmet.toml (tests/test_twins.py checks both ways).

Bench: an inverter of the kit's devices (N 0.75 / P 1.5, L 0.5 um) drives the pin under test; its input is a
linear ramp of 0.1 ns 20-80 %; the other pins are ideal DC at every state that lets the pin toggle the
output; 10.0 fF on the output. Delay: driver input 50 % to DUT output 50 %; worst path = largest over pins,
side states and both edges. Energy: charge from the DUT's VPWR over one input cycle (both edges) times
VDD, largest over pins and states. Leakage: DUT alone, inputs ideal DC, gmin 1e-18, -sum(V*I) over VPWR, VPB
and the inputs, tt models.

Sequence bench, for a cell with pass inputs (an input net at a device source or drain: cplxor2_1 A B) and its kit
twins alike: every input has its own driver (the same inverter on its own supply; a steady input sits
at DC behind its driver); the inputs walk through every ordered pair of distinct input states once
(cplxor2_1: 00 01 00 10 00 11 01 10 01 11 10 11 00), 4.0 ns each, 10.0 fF on every output. Delay: the switching
driver's input 50 % to the output's last 50 % crossing, every output that switches; a double change
that switches no output gives no delay. Transition: the output's last 20-80 % crossings. Energy: one
cycle of input states (Gray cycle, the larger of its two directions) from the DUT's VPWR and the
drivers' supplies together; the n-well (VPB) and a bare driver set (the drivers' own share) are
reported beside it.

## The kit's figures: this bench vs its reference figures (tests/cases/twins.toml [reference])

| kit cell | figure | this bench | reference | diff |
|---|---|---|---|---|
| sky130_fd_sc_hvl__nor2_1 | delay.tt_025C_3v30 | 0.303 | 0.305 | -0.6 % |
| sky130_fd_sc_hvl__nor2_1 | delay.ss_125C_3v00 | 0.426 | 0.430 | -0.9 % |
| sky130_fd_sc_hvl__nor2_1 | energy.tt_025C_3v30 | 0.168 | 0.167 | +0.3 % |
| sky130_fd_sc_hvl__nor2_1 | slow_edge.tt_025C_3v30 | rise | rise |  |
| sky130_fd_sc_hvl__nor2_1 | slow_edge.ss_125C_3v00 | rise | rise |  |
| sky130_fd_sc_hvl__a21oi_1 | delay.tt_025C_3v30 | 0.344 | 0.344 | +0.0 % |
| sky130_fd_sc_hvl__a21oi_1 | delay.ss_125C_3v00 | 0.486 | 0.485 | +0.1 % |
| sky130_fd_sc_hvl__a21oi_1 | energy.tt_025C_3v30 | 0.196 | 0.194 | +0.9 % |
| sky130_fd_sc_hvl__xor2_1 | delay.tt_025C_3v30 | 0.443 | 0.443 | +0.1 % |
| sky130_fd_sc_hvl__xor2_1 | transition.tt_025C_3v30 | 0.292 | 0.290 | +0.8 % |

## Targets

| cell | twin | figure | ours | kit | met |
|---|---|---|---|---|---|
| aoi21_1 | sky130_fd_sc_hvl__a21oi_1 | width (sites) | 7 | 7 | yes |
| aoi21_1 | sky130_fd_sc_hvl__a21oi_1 | worst delay (ns) tt_025C_3v30 A2 rise / A2 rise | 0.315 | 0.344 | yes |
| aoi21_1 | sky130_fd_sc_hvl__a21oi_1 | energy (pJ) tt_025C_3v30 | 0.195 | 0.196 | yes |
| aoi21_1 | sky130_fd_sc_hvl__a21oi_1 | worst delay (ns) ss_125C_3v00 A2 rise / A2 rise | 0.442 | 0.486 | yes |
| aoi21_1 | sky130_fd_sc_hvl__a21oi_1 | energy (pJ) ss_125C_3v00 | 0.164 | 0.165 | yes |
| cplxor2_1 | xor2_1 + xnor2_1 | width (sites) (<= 1 x xor2_1 = 11) | 10 | 11 | yes |
| cplxor2_1 | xor2_1 + xnor2_1 | worst delay (ns) tt_025C_3v30 X rise A 11->01 / X rise B 00->01 (<= 0.95 x xor2_1 = 0.421) | 0.478 | 0.443 | NO |
| cplxor2_1 | xor2_1 + xnor2_1 | worst transition 20-80 % (ns) tt_025C_3v30 Y rise 10->11 / X rise 11->01 (<= 1.25 x xor2_1 = 0.366) | 0.405 | 0.292 | NO |
| cplxor2_1 | xor2_1 + xnor2_1 | energy per input cycle, VPWR + drivers (pJ) tt_025C_3v30 (<= 1 x the pair = 1.314) | 0.898 | 1.314 | yes |
| cplxor2_1 | xor2_1 + xnor2_1 | worst delay (ns) ss_125C_3v00 Y fall A 00->10 / X rise B 00->01 (<= 0.95 x xor2_1 = 0.586) | 0.679 | 0.617 | NO |
| cplxor2_1 | xor2_1 + xnor2_1 | worst transition 20-80 % (ns) ss_125C_3v00 Y rise 10->11 / X rise 11->01 (<= 1.25 x xor2_1 = 0.525) | 0.585 | 0.420 | NO |
| cplxor2_1 | xor2_1 + xnor2_1 | energy per input cycle, VPWR + drivers (pJ) ss_125C_3v00 (<= 1 x the pair = 1.089) | 0.744 | 1.089 | yes |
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

### cplxor2_1 in the sequence bench, per netlist

| netlist | corner | worst delay (ns) | at | worst transition (ns) | energy VPWR + drivers (pJ) | of it VPWR | drivers | bare drivers | VPB (pJ) | largest glitch (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| ours | tt_025C_3v30 | 0.478 | X rise A 11->01 | 0.405 | 0.898 | 0.288 | 0.611 | 0.036 | 0.00018 | 1.08 |
| ours | ss_125C_3v00 | 0.679 | Y fall A 00->10 | 0.585 | 0.744 | 0.237 | 0.507 | 0.025 | 2.5e-05 | 0.94 |
| kit xor2_1 | tt_025C_3v30 | 0.443 | X rise B 00->01 | 0.292 | 0.655 | 0.429 | 0.226 | 0.036 | 7.3e-05 | 0.60 |
| kit xor2_1 | ss_125C_3v00 | 0.617 | X rise B 00->01 | 0.420 | 0.542 | 0.357 | 0.184 | 0.025 | 7.9e-06 | 0.59 |
| kit xnor2_1 | tt_025C_3v30 | 0.397 | Y fall B 11->10 | 0.321 | 0.659 | 0.438 | 0.221 | 0.036 | 0.00014 | 0.90 |
| kit xnor2_1 | ss_125C_3v00 | 0.583 | Y fall B 11->10 | 0.462 | 0.547 | 0.366 | 0.181 | 0.025 | 7e-06 | 0.79 |

The pair's energy is the sum of its cells, each measured with its own drivers: it counts the drivers' own share (bare drivers) once per kit cell, ours once.

## Flip-flops

Flop bench (sequential cells and their kit twins, both extracted): ideal linear ramps on CLK, D and RESET_B, 0.08 ns 20-80 % (the spec's input_transition_ns value nearest 0.07 ns), 0.01 pF on Q (the middle of output_load_pf_drive1), 10 ps step. CLK->Q: CLK 50 % to Q 50 %, D settled 1.5 ns before the edge. Constraints by the one criterion of the shared definitions: the closest the constrained edge may come to the related one (50 % to 50 %; positive = before the clock for setup and recovery, after it for hold and removal) while Q still reaches what it reaches at 1.5 ns margin, its 50 % crossing no more than 1.1 x the ample-margin delay after the related edge (hold and the pulse widths: and staying within 0.1 x VDD of it to the trial's end; removal: Q never more than 0.1 x VDD from 0). Rise/fall = the constrained pin (D, RESET_B) rising/falling. Pulse widths: both edges 0.4 ns (the middle of the constraint template), 50 % to 50 %; the larger over Q rising and falling (CLK), over CLK low and high (RESET_B). Bisection between the reference and a failing bound (both simulated), to 1 ps; the figure is the passing bound. Models: each corner's section of the kit's library cut to the two thick-oxide FETs.

dfrtp_1 vs sky130_fd_sc_hvl__dfrtp_1:

| figure | ours | kit | target | met |
|---|---|---|---|---|
| width (sites) | 24 | 32 | <= kit | yes |
| devices | 24 | 32 |  |  |
| CLK->Q, Q rising (ns) tt_025C_3v30 | 0.546 | 0.635 | <= kit | yes |
| CLK->Q, Q falling (ns) tt_025C_3v30 | 0.527 | 0.684 | <= kit | yes |
| setup, D rising (ns) tt_025C_3v30 | -0.042 | 0.250 |  |  |
| setup, D falling (ns) tt_025C_3v30 | 0.047 | 0.241 |  |  |
| setup + CLK->Q, D / Q rising (ns) tt_025C_3v30 | 0.504 | 0.885 | <= kit | yes |
| setup + CLK->Q, D / Q falling (ns) tt_025C_3v30 | 0.574 | 0.925 | <= kit | yes |
| hold, D rising (ns) tt_025C_3v30 | 0.123 | -0.145 |  |  |
| hold, D falling (ns) tt_025C_3v30 | 0.021 | -0.069 |  |  |
| recovery, RESET_B rising (ns) tt_025C_3v30 | -0.119 | 0.276 |  |  |
| removal, RESET_B rising (ns) tt_025C_3v30 | 0.216 | -0.214 |  |  |
| min pulse width CLK high (ns) tt_025C_3v30 | 0.367 | 0.429 |  |  |
| min pulse width CLK low (ns) tt_025C_3v30 | 0.410 | 0.598 |  |  |
| min pulse width RESET_B low (ns) tt_025C_3v30 | 0.399 | 0.593 |  |  |
| CLK->Q, Q rising (ns) ss_125C_3v00 | 0.792 | 0.942 | <= kit | yes |
| CLK->Q, Q falling (ns) ss_125C_3v00 | 0.767 | 1.014 | <= kit | yes |
| setup, D rising (ns) ss_125C_3v00 | -0.038 | 0.437 |  |  |
| setup, D falling (ns) ss_125C_3v00 | 0.084 | 0.378 |  |  |
| setup + CLK->Q, D / Q rising (ns) ss_125C_3v00 | 0.754 | 1.379 | <= kit | yes |
| setup + CLK->Q, D / Q falling (ns) ss_125C_3v00 | 0.851 | 1.392 | <= kit | yes |
| hold, D rising (ns) ss_125C_3v00 | 0.172 | -0.239 |  |  |
| hold, D falling (ns) ss_125C_3v00 | 0.033 | -0.096 |  |  |
| recovery, RESET_B rising (ns) ss_125C_3v00 | -0.150 | 0.487 |  |  |
| removal, RESET_B rising (ns) ss_125C_3v00 | 0.318 | -0.375 |  |  |
| min pulse width CLK high (ns) ss_125C_3v00 | 0.514 | 0.605 |  |  |
| min pulse width CLK low (ns) ss_125C_3v00 | 0.500 | 0.806 |  |  |
| min pulse width RESET_B low (ns) ss_125C_3v00 | 0.494 | 0.732 |  |  |

Transients per corner: tt_025C_3v30 ours 162, kit 162, ss_125C_3v00 ours 162, kit 162

The kit's own Liberty (tt_025C_3v30; CLK->Q at 0.072 ns, 0.01016 pF, constraints at its table point 0.072 / 0.072 ns; its criterion is its own) beside this bench's figures of the kit:

| figure | this bench | kit Liberty |
|---|---|---|
| CLK->Q, Q rising (ns) | 0.635 | 0.606 |
| CLK->Q, Q falling (ns) | 0.684 | 0.653 |
| setup, D rising (ns) | 0.250 | 0.206 |
| setup, D falling (ns) | 0.241 | 0.234 |
| hold, D rising (ns) | -0.145 | -0.131 |
| hold, D falling (ns) | -0.069 | -0.087 |
| recovery, RESET_B rising (ns) | 0.276 | 0.230 |
| removal, RESET_B rising (ns) | -0.214 | -0.195 |
| min pulse width CLK high (ns) | 0.429 | 0.315 |
| min pulse width CLK low (ns) | 0.598 | 0.442 |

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

cplxor2_1 vs sky130_fd_sc_hvl__xor2_1 + sky130_fd_sc_hvl__xnor2_1 (state = A B):

| state | ours tt_025C_3v30 | kit xor2_1 tt_025C_3v30 | kit xnor2_1 tt_025C_3v30 | kit sum tt_025C_3v30 | ours tt_125C_3v30 | kit xor2_1 tt_125C_3v30 | kit xnor2_1 tt_125C_3v30 | kit sum tt_125C_3v30 |
|---|---|---|---|---|---|---|---|---|
| 00 | 0.047 | 0.0237 | 0.0205 | 0.0442 | 4.5 | 2.56 | 2.32 | 4.88 |
| 01 | 0.0352 | 0.0214 | 0.00961 | 0.031 | 3.29 | 2.34 | 1.14 | 3.48 |
| 10 | 0.0237 | 0.0237 | 0.0119 | 0.0355 | 2.41 | 2.55 | 1.35 | 3.89 |
| 11 | 0.0119 | 2.94e-05 | 0.0119 | 0.0119 | 1.2 | 0.0676 | 1.35 | 1.42 |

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
