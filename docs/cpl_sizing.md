# guardcell__cplxor2_1: sizing from RC equations, refined by simulation

Written by `gc-char size cplxor2_1` (crates/gc-char/src/sizing.rs, rcexpr.rs) from cells/cplxor2_1/sizing.toml and the schematic cells/cplxor2_1/guardcell__cplxor2_1.spice; do not edit. `gc-char size cplxor2_1 --check` regenerates every section but the search (marked) and compares it with this file; `--apply` writes the refined widths into the schematic.

## Bench

- Every input A, B through its own driver inverter (nfet W 0.75 / pfet W 1.5 um, L 0.5 um, its own supply); the driver's input is a linear ramp, 0.1 ns between 20 and 80 % of VDD; 10 fF on every output (tests/cases/twins.toml, [bench]).
- Delay: the driver's input 50 % to the output 50 %; transition: the output's 20-80 % (the spec's thresholds). The last crossing in the window counts (a glitch that crosses back counts against the cell).
- Edges: the 12 between the input states (A B); one bench copy per pair of states, there and back, each state held 4 ns (the search simulates the single-input edges only). A change of both inputs switches no output: its row gives the largest excursion from the held level instead.
- Netlists: the schematic with w and l only (no junction area: the schematic-mode figures) and the kit's sky130_fd_sc_hvl__xor2_1 CDL read the same way; the spec's trimmed models at tt_025C_3v30 and ss_125C_3v00; transient step 2 ps; one ngspice thread per run.

## Fitted resistance and capacitance per um of width

R: a device 1 um wide, gate held on, its far terminal stepped between the rails in 5 ps, the near terminal loaded with 10 and 20 fF; R = (t50 at the larger load - t50 at the smaller) / (load difference) x width, so R x C is a 50 % delay directly (no ln 2) and the device's own capacitance drops out. "fall" = the near node falls (an nfet to ground, a pfet passing a 0), "rise" = it rises. C gate: charge into the gate over a rail-to-rail swing with channel ends and body at the rail, / VDD. C diffusion: charge into the drain of an off device over a rail-to-rail swing, / VDD (no ad/as in the schematic: overlap and fringe only).

| corner | device | L (um) | R fall (kohm um) | R rise (kohm um) | C gate (fF/um) | C diffusion (fF/um) | t50 fall / rise at the loads (ps) |
|---|---|---:|---:|---:|---:|---:|---|
| tt_025C_3v30 | sky130_fd_pr__nfet_g5v0d10v5 | 0.5 | 3.00 | 11.74 | 1.599 | 0.314 | 34.6, 64.6 / 126.4, 243.8 |
| tt_025C_3v30 | sky130_fd_pr__pfet_g5v0d10v5 | 0.5 | 38.46 | 5.37 | 1.350 | 0.317 | 417.7, 802.3 / 61.8, 115.5 |
| ss_125C_3v00 | sky130_fd_pr__nfet_g5v0d10v5 | 0.5 | 4.99 | 19.38 | 1.564 | 0.308 | 56.1, 106.0 / 209.5, 403.3 |
| ss_125C_3v00 | sky130_fd_pr__pfet_g5v0d10v5 | 0.5 | 54.05 | 9.06 | 1.335 | 0.319 | 587.5, 1128.0 / 101.8, 192.4 |

## Targets (the kit cell in the same bench)

Delay target = 0.95 x the kit's worst delay, transition target = 1.25 x its worst transition (cells/cplxor2_1/sizing.toml [targets]).

| corner | sky130_fd_sc_hvl__xor2_1 worst delay (edge) | worst transition (edge) | delay target | transition target |
|---|---|---|---:|---:|
| tt_025C_3v30 | 0.378 (00->10 X rise) | 0.266 (11->01 X rise) | 0.359 | 0.332 |
| ss_125C_3v00 | 0.521 (00->10 X rise) | 0.378 (11->01 X rise) | 0.495 | 0.473 |

## The equations and the schematic

From cells/cplxor2_1/sizing.toml ([equations], one per output and input state A B; R<device> is the on-resistance of the schematic's X<device>, C<node> the node's capacitance; a resistance is taken for the edge of the node it charges). Internal nodes: nx = !B. Checked against the schematic by logic: in the equation's state every device it names must conduct (column "named but off"), and the column "conducting on the output, not named" lists the devices with a channel terminal on the output that conduct in that state but are not in the equation.

| output | state | equation | named but off | conducting on the output, not named |
|---|---|---|---|---|
| X | 00 | `RM8*Cnx + (RM1 || RM2 || RM5)*CX` | - | - |
| X | 01 | `RM2*CX` | - | - |
| X | 10 | `(RM8 || (RM1 + RM3))*Cnx + (RM1 || (RM8 + RM3) || RM5)*CX` | - | - |
| X | 11 | `RM4*Cnx + (RM4 + RM3)*CX` | - | - |
| Y | 00 | `RM8*Cnx + (RM8 + RM7)*CY` | - | - |
| Y | 01 | `(RM4 || (RM9 + RM7))*Cnx + (RM9 || (RM4 + RM7) || RM6)*CY` | - | - |
| Y | 10 | `RM10*CY` | - | - |
| Y | 11 | `RM4*Cnx + (RM9 || RM10 || RM6)*CY` | - | - |

Every device the equations name conducts in its state: the equations agree with the schematic's reading.

## Widths from the equations

Chosen to minimise the worst equation delay relative to each corner's delay target (every equation, every corner) within the limits (cells/cplxor2_1/sizing.toml [limits]), on the 0.005 um grid: a compass search (steps from 0.32 um halving to the grid) on a smooth maximum (16-norm) then on the true maximum, from three starts (all devices at their minimum, middle and maximum width); the best end point.

| device | model | d g s | range (um) | equations |
|---|---|---|---|---:|
| M1 | sky130_fd_pr__pfet_g5v0d10v5 | X B A | 0.42..1.695 | 0.42 |
| M2 | sky130_fd_pr__pfet_g5v0d10v5 | X A B | 0.42..1.695 | 0.61 |
| M3 | sky130_fd_pr__nfet_g5v0d10v5 | X A nx | 0.42..0.75 | 0.75 |
| M4 | sky130_fd_pr__nfet_g5v0d10v5 | nx B VGND | 0.42..0.75 | 0.75 |
| M5 | sky130_fd_pr__nfet_g5v0d10v5 | X nx A | 0.42..0.75 | 0.42 |
| M6 | sky130_fd_pr__pfet_g5v0d10v5 | Y nx A | 0.42..1.695 | 0.42 |
| M7 | sky130_fd_pr__pfet_g5v0d10v5 | Y A nx | 0.42..1.695 | 1.165 |
| M8 | sky130_fd_pr__pfet_g5v0d10v5 | nx B VPWR | 0.42..1.695 | 1.645 |
| M9 | sky130_fd_pr__nfet_g5v0d10v5 | Y B A | 0.42..0.75 | 0.665 |
| M10 | sky130_fd_pr__nfet_g5v0d10v5 | Y A B | 0.42..0.75 | 0.675 |

Equation delays at these widths (ns):

| output | state | tt_025C_3v30 | ss_125C_3v00 |
|---|---|---:|---:|
| X | 00 | 0.073 | 0.118 |
| X | 01 | 0.094 | 0.159 |
| X | 10 | 0.072 | 0.120 |
| X | 11 | 0.096 | 0.159 |
| Y | 00 | 0.094 | 0.159 |
| Y | 01 | 0.052 | 0.084 |
| Y | 10 | 0.049 | 0.081 |
| Y | 11 | 0.067 | 0.112 |

## Equations against simulation at the equation widths

Per edge: the equation of the destination state, the simulated delay, their ratio and the output transition (ns); the last column gives each switching pin's share of the path (driver input 50 % to the pin's 50 %) and the pin's 20-80 % transition, which the equations (an ideal step at the pin) leave out.

tt_025C_3v30:

| edge | X eq | X sim | X sim/eq | X 20-80 % | Y eq | Y sim | Y sim/eq | Y 20-80 % | pins: driver share, 20-80 % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| 00->01 | 0.094 | 0.451 rise | 4.80 | 0.429 | 0.052 | 0.224 fall | 4.35 | 0.174 | B 0.090 / 0.087 |
| 00->10 | 0.072 | 0.244 rise | 3.41 | 0.461 | 0.049 | 0.302 fall | 6.22 | 0.187 | A 0.113 / 0.119 |
| 00->11 | - | holds 0 (glitch 0.84 V) | - | - | - | holds 1 (glitch 0.28 V) | - | - | A 0.104 / 0.096, B 0.083 / 0.067 |
| 01->00 | 0.073 | 0.252 fall | 3.47 | 0.247 | 0.094 | 0.389 rise | 4.12 | 0.285 | B 0.090 / 0.089 |
| 01->10 | - | holds 1 (glitch 0.22 V) | - | - | - | holds 0 (glitch 0.48 V) | - | - | A 0.105 / 0.052, B 0.094 / 0.076 |
| 01->11 | 0.096 | 0.294 fall | 3.06 | 0.174 | 0.067 | 0.225 rise | 3.35 | 0.458 | A 0.121 / 0.126 |
| 10->00 | 0.073 | 0.218 fall | 3.01 | 0.241 | 0.094 | 0.338 rise | 3.58 | 0.287 | A 0.078 / 0.079 |
| 10->01 | - | holds 1 (glitch 0.74 V) | - | - | - | holds 0 (glitch 0.36 V) | - | - | A 0.083 / 0.072, B 0.117 / 0.080 |
| 10->11 | 0.096 | 0.342 fall | 3.56 | 0.169 | 0.067 | 0.261 rise | 3.88 | 0.489 | B 0.140 / 0.142 |
| 11->00 | - | holds 0 (glitch 0.25 V) | - | - | - | holds 1 (glitch 0.68 V) | - | - | A 0.070 / 0.064, B 0.065 / 0.055 |
| 11->01 | 0.094 | 0.464 rise | 4.93 | 0.416 | 0.052 | 0.190 fall | 3.69 | 0.181 | A 0.080 / 0.089 |
| 11->10 | 0.072 | 0.261 rise | 3.63 | 0.418 | 0.049 | 0.234 fall | 4.82 | 0.190 | B 0.072 / 0.091 |

ss_125C_3v00:

| edge | X eq | X sim | X sim/eq | X 20-80 % | Y eq | Y sim | Y sim/eq | Y 20-80 % | pins: driver share, 20-80 % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| 00->01 | 0.159 | 0.634 rise | 4.00 | 0.634 | 0.084 | 0.313 fall | 3.74 | 0.275 | B 0.109 / 0.112 |
| 00->10 | 0.120 | 0.350 rise | 2.92 | 0.702 | 0.081 | 0.423 fall | 5.24 | 0.294 | A 0.134 / 0.154 |
| 00->11 | - | holds 0 (glitch 0.72 V) | - | - | - | holds 1 (glitch 0.27 V) | - | - | A 0.120 / 0.126, B 0.099 / 0.085 |
| 01->00 | 0.118 | 0.368 fall | 3.13 | 0.400 | 0.159 | 0.541 rise | 3.40 | 0.410 | B 0.114 / 0.124 |
| 01->10 | - | holds 1 (glitch 0.15 V) | - | - | - | holds 0 (glitch 0.43 V) | - | - | A 0.129 / 0.075, B 0.121 / 0.100 |
| 01->11 | 0.159 | 0.412 fall | 2.59 | 0.273 | 0.112 | 0.323 rise | 2.89 | 0.702 | A 0.145 / 0.167 |
| 10->00 | 0.118 | 0.323 fall | 2.74 | 0.392 | 0.159 | 0.469 rise | 2.95 | 0.413 | A 0.099 / 0.104 |
| 10->01 | - | holds 1 (glitch 0.55 V) | - | - | - | holds 0 (glitch 0.29 V) | - | - | A 0.106 / 0.089, B 0.145 / 0.109 |
| 10->11 | 0.159 | 0.482 fall | 3.03 | 0.268 | 0.112 | 0.373 rise | 3.34 | 0.745 | B 0.171 / 0.194 |
| 11->00 | - | holds 0 (glitch 0.25 V) | - | - | - | holds 1 (glitch 0.59 V) | - | - | A 0.089 / 0.082, B 0.085 / 0.069 |
| 11->01 | 0.159 | 0.664 rise | 4.18 | 0.615 | 0.084 | 0.273 fall | 3.26 | 0.287 | A 0.100 / 0.120 |
| 11->10 | 0.120 | 0.380 rise | 3.17 | 0.649 | 0.081 | 0.343 fall | 4.25 | 0.299 | B 0.094 / 0.126 |

| corner | worst delay (edge) | target | met | worst transition (edge) | target | met |
|---|---|---:|---|---|---:|---|
| tt_025C_3v30 | 0.464 (11->01 X rise) | 0.359 | **no** (1.293 x) | 0.489 (10->11 Y rise) | 0.332 | **no** (1.475 x) |
| ss_125C_3v00 | 0.664 (11->01 X rise) | 0.495 | **no** (1.341 x) | 0.745 (10->11 Y rise) | 0.473 | **no** (1.575 x) |

<!-- search: not regenerated by --check -->

## Refinement by simulation

Cost: the 16-norm (a smooth maximum) of every corner's worst delay / delay target and worst transition / transition target, i.e. the sizing that best meets both targets; the figure of merit is their plain maximum (<= 1: every target met). Coordinate search from the equation widths: steps 0.16, 0.08, 0.04 um, at most 3 passes per step over the devices in schematic order, each device tried at +step and -step (both simulated at every corner, single-input edges), the better taken if it lowers the cost; no random choice. 137 width sets simulated (0 rejected: a bench failure); run time of the whole command 203 s.

Cost 1.6134 at the equation widths, 1.1602 refined; largest ratio 1.575 -> 1.097 (worst delay ratio 1.341 -> 1.097).

| # | device | W (um) | step | cost | tt_025C_3v30 worst delay | worst transition | ss_125C_3v00 worst delay | worst transition |
|---|---|---|---:|---|---|---|---|---|
| 1 | M2 | 0.61 -> 0.77 | 0.16 | 1.6134 -> 1.6094 | 0.464 -> 0.419 (11->01 X rise) | 0.489 -> 0.490 (10->11 Y rise) | 0.664 -> 0.596 (11->01 X rise) | 0.745 -> 0.746 (10->11 Y rise) |
| 2 | M3 | 0.75 -> 0.59 | 0.16 | 1.6094 -> 1.5878 | 0.419 -> 0.411 (11->01 X rise) | 0.490 -> 0.484 (10->11 Y rise) | 0.596 -> 0.583 (11->01 X rise) | 0.746 -> 0.737 (10->11 Y rise) |
| 3 | M6 | 0.42 -> 0.58 | 0.16 | 1.5878 -> 1.5248 | 0.411 -> 0.416 (11->01 X rise) | 0.484 -> 0.463 (00->10 X rise) | 0.583 -> 0.591 (11->01 X rise) | 0.737 -> 0.707 (00->10 X rise) |
| 4 | M7 | 1.165 -> 1.005 | 0.16 | 1.5248 -> 1.5162 | 0.416 -> 0.416 (11->01 X rise) | 0.463 -> 0.460 (00->10 X rise) | 0.591 -> 0.590 (11->01 X rise) | 0.707 -> 0.703 (00->10 X rise) |
| 5 | M8 | 1.645 -> 1.695 | 0.16 | 1.5162 -> 1.5159 | 0.416 -> 0.416 (11->01 X rise) | 0.460 -> 0.459 (00->10 X rise) | 0.590 -> 0.590 (11->01 X rise) | 0.703 -> 0.703 (00->10 X rise) |
| 6 | M9 | 0.665 -> 0.505 | 0.16 | 1.5159 -> 1.5134 | 0.416 -> 0.408 (11->01 X rise) | 0.459 -> 0.459 (00->10 X rise) | 0.590 -> 0.577 (11->01 X rise) | 0.703 -> 0.702 (00->10 X rise) |
| 7 | M10 | 0.675 -> 0.515 | 0.16 | 1.5134 -> 1.4952 | 0.408 -> 0.406 (11->01 X rise) | 0.459 -> 0.453 (00->10 X rise) | 0.577 -> 0.575 (11->01 X rise) | 0.702 -> 0.694 (00->10 X rise) |
| 8 | M1 | 0.42 -> 0.58 | 0.16 | 1.4952 -> 1.3834 | 0.406 -> 0.408 (11->01 X rise) | 0.453 -> 0.424 (10->11 Y rise) | 0.575 -> 0.577 (11->01 X rise) | 0.694 -> 0.635 (10->11 Y rise) |
| 9 | M3 | 0.59 -> 0.43 | 0.16 | 1.3834 -> 1.3477 | 0.408 -> 0.404 (00->01 X rise) | 0.424 -> 0.413 (10->11 Y rise) | 0.577 -> 0.564 (11->01 X rise) | 0.635 -> 0.617 (10->11 Y rise) |
| 10 | M6 | 0.58 -> 0.74 | 0.16 | 1.3477 -> 1.3033 | 0.404 -> 0.405 (11->01 X rise) | 0.413 -> 0.394 (00->10 X rise) | 0.564 -> 0.572 (11->01 X rise) | 0.617 -> 0.593 (00->10 X rise) |
| 11 | M9 | 0.505 -> 0.42 | 0.16 | 1.3033 -> 1.3008 | 0.405 -> 0.401 (00->01 X rise) | 0.394 -> 0.394 (00->10 X rise) | 0.572 -> 0.569 (10->11 X fall) | 0.593 -> 0.593 (00->10 X rise) |
| 12 | M10 | 0.515 -> 0.42 | 0.16 | 1.3008 -> 1.2817 | 0.401 -> 0.400 (00->01 X rise) | 0.394 -> 0.387 (00->10 X rise) | 0.569 -> 0.562 (11->01 X rise) | 0.593 -> 0.582 (00->10 X rise) |
| 13 | M1 | 0.58 -> 0.74 | 0.16 | 1.2817 -> 1.2464 | 0.400 -> 0.402 (00->01 X rise) | 0.387 -> 0.375 (00->01 X rise) | 0.562 -> 0.570 (10->11 X fall) | 0.582 -> 0.551 (00->01 X rise) |
| 14 | M2 | 0.77 -> 0.93 | 0.16 | 1.2464 -> 1.2460 | 0.402 -> 0.404 (01->00 Y rise) | 0.375 -> 0.372 (10->11 Y rise) | 0.570 -> 0.572 (10->11 X fall) | 0.551 -> 0.548 (10->11 Y rise) |
| 15 | M6 | 0.74 -> 0.9 | 0.16 | 1.2460 -> 1.2284 | 0.404 -> 0.405 (01->00 Y rise) | 0.372 -> 0.349 (00->10 X rise) | 0.572 -> 0.582 (10->11 X fall) | 0.548 -> 0.518 (00->10 X rise) |
| 16 | M1 | 0.74 -> 0.82 | 0.08 | 1.2284 -> 1.2271 | 0.405 -> 0.406 (01->00 Y rise) | 0.349 -> 0.343 (10->11 Y rise) | 0.582 -> 0.587 (10->11 X fall) | 0.518 -> 0.500 (10->11 Y rise) |
| 17 | M3 | 0.43 -> 0.51 | 0.08 | 1.2271 -> 1.2122 | 0.406 -> 0.406 (01->00 Y rise) | 0.343 -> 0.349 (10->11 Y rise) | 0.587 -> 0.568 (01->00 Y rise) | 0.500 -> 0.510 (10->11 Y rise) |
| 18 | M6 | 0.9 -> 0.98 | 0.08 | 1.2122 -> 1.2056 | 0.406 -> 0.407 (01->00 Y rise) | 0.349 -> 0.339 (00->01 X rise) | 0.568 -> 0.569 (01->00 Y rise) | 0.510 -> 0.493 (00->01 X rise) |
| 19 | M7 | 1.005 -> 1.085 | 0.08 | 1.2056 -> 1.1885 | 0.407 -> 0.398 (01->00 Y rise) | 0.339 -> 0.339 (00->01 X rise) | 0.569 -> 0.560 (10->11 X fall) | 0.493 -> 0.493 (00->10 X rise) |
| 20 | M7 | 1.085 -> 1.165 | 0.08 | 1.1885 -> 1.1828 | 0.398 -> 0.390 (01->00 Y rise) | 0.339 -> 0.340 (10->11 Y rise) | 0.560 -> 0.561 (10->11 X fall) | 0.493 -> 0.495 (00->10 X rise) |
| 21 | M3 | 0.51 -> 0.59 | 0.08 | 1.1828 -> 1.1744 | 0.390 -> 0.391 (01->00 Y rise) | 0.340 -> 0.346 (10->11 Y rise) | 0.561 -> 0.546 (11->01 X rise) | 0.495 -> 0.502 (10->11 Y rise) |
| 22 | M6 | 0.98 -> 1.06 | 0.08 | 1.1744 -> 1.1737 | 0.391 -> 0.392 (11->01 X rise) | 0.346 -> 0.340 (00->01 X rise) | 0.546 -> 0.550 (11->01 X rise) | 0.502 -> 0.495 (00->10 X rise) |
| 23 | M2 | 0.93 -> 0.97 | 0.04 | 1.1737 -> 1.1705 | 0.392 -> 0.392 (01->00 Y rise) | 0.340 -> 0.337 (10->11 Y rise) | 0.550 -> 0.547 (01->00 Y rise) | 0.495 -> 0.496 (00->10 X rise) |
| 24 | M7 | 1.165 -> 1.205 | 0.04 | 1.1705 -> 1.1642 | 0.392 -> 0.389 (01->00 Y rise) | 0.337 -> 0.337 (00->10 X rise) | 0.547 -> 0.543 (10->11 X fall) | 0.496 -> 0.496 (00->10 X rise) |
| 25 | M1 | 0.82 -> 0.86 | 0.04 | 1.1642 -> 1.1627 | 0.389 -> 0.389 (01->00 Y rise) | 0.337 -> 0.337 (10->11 Y rise) | 0.543 -> 0.545 (10->11 X fall) | 0.496 -> 0.487 (10->11 Y rise) |
| 26 | M6 | 1.06 -> 1.1 | 0.04 | 1.1627 -> 1.1622 | 0.389 -> 0.390 (01->00 Y rise) | 0.337 -> 0.333 (10->11 Y rise) | 0.545 -> 0.547 (10->11 X fall) | 0.487 -> 0.484 (00->10 X rise) |
| 27 | M7 | 1.205 -> 1.245 | 0.04 | 1.1622 -> 1.1619 | 0.390 -> 0.389 (11->01 X rise) | 0.333 -> 0.334 (10->11 Y rise) | 0.547 -> 0.547 (10->11 X fall) | 0.484 -> 0.485 (00->10 X rise) |
| 28 | M8 | 1.695 -> 1.655 | 0.04 | 1.1619 -> 1.1603 | 0.389 -> 0.389 (11->01 X rise) | 0.334 -> 0.333 (00->01 X rise) | 0.547 -> 0.545 (10->11 X fall) | 0.485 -> 0.485 (00->10 X rise) |
| 29 | M6 | 1.1 -> 1.06 | 0.04 | 1.1603 -> 1.1602 | 0.389 -> 0.388 (01->00 Y rise) | 0.333 -> 0.337 (10->11 Y rise) | 0.545 -> 0.543 (10->11 X fall) | 0.485 -> 0.487 (10->11 Y rise) |

Per device: the equation and refined widths, the equations that name it, and what its accepted moves bought: the target ratio (corner, delay or transition) that its moves lowered most in total, with the edge that set it after the last such move.

| device | equations | refined | change | on the inputs | moves | named in | its moves bought |
|---|---:|---:|---:|---|---:|---|---|
| M1 | 0.42 | 0.86 | +0.440 | channel A, gate B | 4 | X.00 X.10 | ss_125C_3v00 transition (10->11 Y rise): 1.467 -> 1.030 x target over its moves |
| M2 | 0.61 | 0.97 | +0.360 | gate A, channel B | 3 | X.00 X.01 | ss_125C_3v00 delay (01->00 Y rise): 1.341 -> 1.104 x target over its moves |
| M3 | 0.75 | 0.59 | -0.160 | gate A | 4 | X.10 X.11 | ss_125C_3v00 delay (11->01 X rise): 1.203 -> 1.102 x target over its moves |
| M4 | 0.75 | 0.75 | +0.000 | gate B | 0 | X.11 Y.01 Y.11 | - |
| M5 | 0.42 | 0.42 | +0.000 | channel A | 0 | X.00 X.10 | - |
| M6 | 0.42 | 1.06 | +0.640 | channel A | 7 | Y.01 Y.11 | tt_025C_3v30 transition (10->11 Y rise): 1.457 -> 1.016 x target over its moves |
| M7 | 1.165 | 1.245 | +0.080 | gate A | 5 | Y.00 Y.01 | tt_025C_3v30 delay (11->01 X rise): 1.160 -> 1.083 x target over its moves |
| M8 | 1.645 | 1.655 | +0.010 | gate B | 2 | X.00 X.10 Y.00 | ss_125C_3v00 delay (10->11 X fall): 1.192 -> 1.101 x target over its moves |
| M9 | 0.665 | 0.42 | -0.245 | channel A, gate B | 2 | Y.01 Y.11 | tt_025C_3v30 delay (00->01 X rise): 1.158 -> 1.117 x target over its moves |
| M10 | 0.675 | 0.42 | -0.255 | gate A, channel B | 2 | Y.10 Y.11 | ss_125C_3v00 transition (00->10 X rise): 1.485 -> 1.231 x target over its moves |

### Why the widths moved

- The input drivers. The equations start from an ideal step at the cell's pins. In the bench each pin is a driver inverter's output, and it carries the gates of the devices on it and, through the devices with a channel terminal on an input (M1 M2 M5 M6 M9 M10), the charge of the outputs and of the internal node itself. Gate / channel width on each input, equations -> refined: A 3.20 / 1.93 -> 3.23 / 2.76 um; B 3.48 / 1.29 -> 3.68 / 1.39 um.
  At tt_025C_3v30: the driver's share of the path (driver input 50 % to pin 50 %) is up to 0.140 ns of the 0.464 ns worst delay at the equation widths, 0.130 ns of 0.388 ns refined; the pins' 20-80 % transitions up to 0.142 -> 0.139 ns.
  At ss_125C_3v00: the driver's share of the path (driver input 50 % to pin 50 %) is up to 0.171 ns of the 0.664 ns worst delay at the equation widths, 0.156 ns of 0.543 ns refined; the pins' 20-80 % transitions up to 0.194 -> 0.185 ns.
- The input ramp and the fight of the outgoing path. The fit's R has its gate fully on and a step at its far terminal; in the cell the devices that open the new path and close the old one have a pin as their gate (M2 M3 M7 M10 on A; M1 M4 M8 M9 on B) and move along that pin's ramp (the last column of the tables), and the internal node follows one gate later. The equations count every path that conducts in the new state as a parallel helper from the start; in the transition the path of the old state (restorer pair or feedback device) stays on until its gate has moved, and the new path must overpower it. The cell's own part of the delay (pin 50 % to output 50 %) over the equation is largest at tt_025C_3v30 11->01 X (4.09), tt_025C_3v30 00->10 Y (3.89), tt_025C_3v30 00->01 X (3.84), ss_125C_3v00 00->10 Y (3.58) (equation widths).
- Diffusion capacitance. The schematic has no junction area (w and l only), so the bench and the fit see overlap and fringe capacitance only; the extracted netlist adds the junctions and the wiring, which the twin bench on extracted netlists judges.
- The moves above show which figure each step bought: a move is taken only if it lowers the cost, and the table gives each corner's worst delay and transition (with the edge that sets them) before and after.

The schematic's widths when the search ran: M1 0.86, M2 0.97, M3 0.67, M4 0.75, M5 0.42, M6 1.22, M7 1.485, M8 1.615, M9 0.42, M10 0.42.

| corner | worst delay (edge) | target | met | worst transition (edge) | target | met |
|---|---|---:|---|---|---:|---|
| tt_025C_3v30 | 0.398 (11->01 X rise) | 0.359 | **no** (1.110 x) | 0.335 (00->10 X rise) | 0.332 | **no** (1.009 x) |
| ss_125C_3v00 | 0.559 (11->01 X rise) | 0.495 | **no** (1.129 x) | 0.490 (00->10 X rise) | 0.473 | **no** (1.036 x) |

Refined widths: M1 0.86, M2 0.97, M3 0.59, M4 0.75, M5 0.42, M6 1.06, M7 1.245, M8 1.655, M9 0.42, M10 0.42.

| corner | worst delay (edge) | target | met | worst transition (edge) | target | met |
|---|---|---:|---|---|---:|---|
| tt_025C_3v30 | 0.388 (01->00 Y rise) | 0.359 | **no** (1.081 x) | 0.337 (10->11 Y rise) | 0.332 | **no** (1.016 x) |
| ss_125C_3v00 | 0.543 (10->11 X fall) | 0.495 | **no** (1.097 x) | 0.487 (10->11 Y rise) | 0.473 | **no** (1.029 x) |

<!-- end of search -->

## The schematic (cells/cplxor2_1/guardcell__cplxor2_1.spice)

Widths: M1 0.86, M2 0.97, M3 0.67, M4 0.75, M5 0.42, M6 1.22, M7 1.485, M8 1.615, M9 0.42, M10 0.42.

tt_025C_3v30:

| edge | X eq | X sim | X sim/eq | X 20-80 % | Y eq | Y sim | Y sim/eq | Y 20-80 % | pins: driver share, 20-80 % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| 00->01 | 0.060 | 0.369 rise | 6.10 | 0.333 | 0.068 | 0.248 fall | 3.66 | 0.229 | B 0.090 / 0.099 |
| 00->10 | 0.056 | 0.240 rise | 4.31 | 0.335 | 0.080 | 0.384 fall | 4.82 | 0.253 | A 0.119 / 0.144 |
| 00->11 | - | holds 0 (glitch 0.90 V) | - | - | - | holds 1 (glitch 0.28 V) | - | - | A 0.109 / 0.105, B 0.083 / 0.067 |
| 01->00 | 0.071 | 0.247 fall | 3.49 | 0.273 | 0.090 | 0.376 rise | 4.20 | 0.259 | B 0.098 / 0.097 |
| 01->10 | - | holds 1 (glitch 0.35 V) | - | - | - | holds 0 (glitch 0.48 V) | - | - | A 0.108 / 0.059, B 0.100 / 0.078 |
| 01->11 | 0.108 | 0.320 fall | 2.97 | 0.201 | 0.052 | 0.235 rise | 4.49 | 0.306 | A 0.115 / 0.146 |
| 10->00 | 0.071 | 0.214 fall | 3.03 | 0.250 | 0.090 | 0.327 rise | 3.65 | 0.260 | A 0.091 / 0.094 |
| 10->01 | - | holds 1 (glitch 0.76 V) | - | - | - | holds 0 (glitch 0.31 V) | - | - | A 0.094 / 0.072, B 0.120 / 0.084 |
| 10->11 | 0.108 | 0.373 fall | 3.46 | 0.197 | 0.052 | 0.271 rise | 5.19 | 0.330 | B 0.130 / 0.138 |
| 11->00 | - | holds 0 (glitch 0.25 V) | - | - | - | holds 1 (glitch 0.84 V) | - | - | A 0.089 / 0.084, B 0.067 / 0.055 |
| 11->01 | 0.060 | 0.398 rise | 6.59 | 0.324 | 0.068 | 0.209 fall | 3.09 | 0.245 | A 0.100 / 0.106 |
| 11->10 | 0.056 | 0.242 rise | 4.34 | 0.296 | 0.080 | 0.310 fall | 3.90 | 0.258 | B 0.074 / 0.076 |

ss_125C_3v00:

| edge | X eq | X sim | X sim/eq | X 20-80 % | Y eq | Y sim | Y sim/eq | Y 20-80 % | pins: driver share, 20-80 % |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|
| 00->01 | 0.102 | 0.504 rise | 4.94 | 0.482 | 0.107 | 0.350 fall | 3.26 | 0.369 | B 0.109 / 0.129 |
| 00->10 | 0.093 | 0.335 rise | 3.60 | 0.490 | 0.132 | 0.558 fall | 4.22 | 0.408 | A 0.142 / 0.190 |
| 00->11 | - | holds 0 (glitch 0.77 V) | - | - | - | holds 1 (glitch 0.28 V) | - | - | A 0.127 / 0.139, B 0.099 / 0.085 |
| 01->00 | 0.113 | 0.355 fall | 3.13 | 0.437 | 0.151 | 0.523 rise | 3.46 | 0.370 | B 0.127 / 0.139 |
| 01->10 | - | holds 1 (glitch 0.26 V) | - | - | - | holds 0 (glitch 0.43 V) | - | - | A 0.131 / 0.084, B 0.129 / 0.103 |
| 01->11 | 0.179 | 0.456 fall | 2.55 | 0.318 | 0.087 | 0.327 rise | 3.75 | 0.441 | A 0.137 / 0.194 |
| 10->00 | 0.113 | 0.312 fall | 2.75 | 0.406 | 0.151 | 0.452 rise | 2.99 | 0.372 | A 0.116 / 0.130 |
| 10->01 | - | holds 1 (glitch 0.57 V) | - | - | - | holds 0 (glitch 0.24 V) | - | - | A 0.121 / 0.091, B 0.147 / 0.114 |
| 10->11 | 0.179 | 0.533 fall | 2.98 | 0.313 | 0.087 | 0.379 rise | 4.35 | 0.473 | B 0.155 / 0.184 |
| 11->00 | - | holds 0 (glitch 0.25 V) | - | - | - | holds 1 (glitch 0.73 V) | - | - | A 0.114 / 0.118, B 0.088 / 0.070 |
| 11->01 | 0.102 | 0.559 rise | 5.48 | 0.469 | 0.107 | 0.301 fall | 2.81 | 0.395 | A 0.131 / 0.151 |
| 11->10 | 0.093 | 0.344 rise | 3.69 | 0.442 | 0.132 | 0.467 fall | 3.53 | 0.417 | B 0.096 / 0.099 |

| corner | worst delay (edge) | target | met | worst transition (edge) | target | met |
|---|---|---:|---|---|---:|---|
| tt_025C_3v30 | 0.398 (11->01 X rise) | 0.359 | **no** (1.110 x) | 0.335 (00->10 X rise) | 0.332 | **no** (1.009 x) |
| ss_125C_3v00 | 0.559 (11->01 X rise) | 0.495 | **no** (1.129 x) | 0.490 (00->10 X rise) | 0.473 | **no** (1.036 x) |

Not every target is met in this bench (marked **no** above; schematic level; the twin bench judges the extracted netlists).
