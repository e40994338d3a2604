# guardcell__cplxor2_1: widths refined on the extracted netlist

Written by `python3 flow/resize.py doc cplxor2_1` from the trial log of `python3 flow/resize.py search cplxor2_1` (flow/resize.py, settings tests/cases/resize.toml [resize.cplxor2_1]); do not edit. `gc-char size` (docs/cpl_sizing.md) refines on schematic netlists; the sizing targets (tests/cases/twins.toml) are judged on the extracted layout, so each trial here draws the cell with its widths (gc-cells), extracts it with Magic (`signoff.py ext --layout`, the sign-off's ext.tcl) and measures it in flow/twins.py's sequence bench (`twins.py measure`; docs/twins.md defines it): every figure below comes from twins.py's bench on an extracted netlist.

Limits (the kit's extracted figures times the factors of tests/cases/twins.toml, from the twin report build/reports/twin/cplxor2_1.json): delay ss_125C_3v00 0.586, delay tt_025C_3v30 0.421, energy ss_125C_3v00 1.089, energy tt_025C_3v30 1.314, transition ss_125C_3v00 0.525, transition tt_025C_3v30 0.366. Cost: the 16-norm of every ratio figure / limit (a smooth maximum, never below the largest ratio); the column 'largest' gives the plain maximum, <= 1 when every limit is met.

Search: coordinate steps 0.16, 0.08, 0.04 um over M8 M7 M6 M1 M2 M3 M4 M5 M9 M10 (in that order), each device at +step and -step, the better kept if it lowers the cost; at most 40 trials; widths within cells/cplxor2_1/sizing.toml [limits] on its grid. A trial that did not draw, extract or measure is listed with its error.

| # | trial | widths changed from the start | tt_025C_3v30 delay (at) | tt_025C_3v30 transition (at) | tt_025C_3v30 energy | ss_125C_3v00 delay (at) | ss_125C_3v00 transition (at) | ss_125C_3v00 energy | cost | largest |
|---:|---|---|---|---|---:|---|---|---:|---:|---:|
| 1 | start: the schematic | - | 0.492 (Y rise B 01->00) | 0.413 (Y rise 10->11) | 0.883 | 0.693 (Y rise B 01->00) | 0.600 (Y rise 10->11) | 0.731 | 1.2637 | 1.183 |
| 2 | M8 step 0.16 | M8 1.695 | 0.489 (Y rise B 01->00) | 0.414 (Y rise 10->11) | 0.884 | 0.689 (Y rise B 01->00) | 0.601 (Y rise 10->11) | 0.732 | 1.2597 | 1.175 |
| 3 | M8 step 0.16 | M8 1.495 | 0.505 (Y rise B 01->00) | 0.411 (Y rise 10->11) | 0.880 | 0.713 (Y rise B 01->00) | 0.597 (Y rise 10->11) | 0.728 | 1.2855 | 1.216 |
| 4 | M7 step 0.16 | M7 1.405 M8 1.695 | 0.476 (Y rise B 01->00) | 0.417 (Y rise 10->11) | 0.890 | 0.687 (X fall B 10->11) | 0.605 (Y rise 10->11) | 0.737 | 1.2549 | 1.172 |
| 5 | M7 step 0.16 | M7 1.085 M8 1.695 | 0.506 (Y rise B 01->00) | 0.412 (Y rise 10->11) | 0.879 | 0.715 (Y rise B 01->00) | 0.598 (Y rise 10->11) | 0.728 | 1.2889 | 1.219 |
| 6 | M6 step 0.16 | M6 1.22 M7 1.405 M8 1.695 | 0.478 (X fall B 10->11) | 0.398 (Y rise 10->11) | 0.895 | 0.694 (X fall B 10->11) | 0.579 (X rise 00->10) | 0.741 | 1.2402 | 1.184 |
| 7 | M6 step 0.16 | M6 0.9 M7 1.405 M8 1.695 | 0.475 (Y rise B 01->00) | 0.441 (Y rise 10->11) | 0.883 | 0.679 (X fall B 10->11) | 0.647 (Y rise 10->11) | 0.732 | 1.2998 | 1.234 |
| 8 | M1 step 0.16 | M1 1.02 M6 1.22 M7 1.405 M8 1.695 | 0.484 (X fall B 10->11) | 0.399 (Y rise 10->11) | 0.899 | 0.703 (X fall B 10->11) | 0.576 (Y rise 10->11) | 0.745 | 1.2516 | 1.200 |
| 9 | M1 step 0.16 | M1 0.7 M6 1.22 M7 1.405 M8 1.695 | 0.475 (Y rise B 01->00) | 0.435 (X rise 00->10) | 0.893 | 0.688 (X fall B 10->11) | 0.644 (X rise 00->10) | 0.739 | 1.2952 | 1.228 |
| 10 | M2 step 0.16 | M2 1.13 M6 1.22 M7 1.405 M8 1.695 | 0.482 (Y rise B 01->00) | 0.399 (Y rise 10->11) | 0.900 | 0.697 (X fall B 10->11) | 0.582 (X rise 00->10) | 0.745 | 1.2462 | 1.189 |
| 11 | M2 step 0.16 | M2 0.81 M6 1.22 M7 1.405 M8 1.695 | 0.506 (X rise A 11->01) | 0.418 (X rise 00->01) | 0.889 | 0.722 (X rise A 11->01) | 0.615 (X rise 00->01) | 0.736 | 1.3021 | 1.232 |
| 12 | M3 step 0.16 | M3 0.75 M6 1.22 M7 1.405 M8 1.695 | 0.482 (X rise A 11->01) | 0.412 (Y rise 10->11) | 0.901 | 0.683 (X rise A 11->01) | 0.595 (Y rise 10->11) | 0.746 | 1.2470 | 1.164 |
| 13 | M3 step 0.16 | M3 0.43 M6 1.22 M7 1.405 M8 1.695 | 0.516 (X fall B 10->11) | 0.392 (X rise 00->10) | 0.889 | 0.760 (X fall B 10->11) | 0.576 (X rise 00->10) | 0.736 | 1.3304 | 1.295 |
| 14 | M4 step 0.16 | M4 0.59 M6 1.22 M7 1.405 M8 1.695 | 0.508 (X fall B 10->11) | 0.413 (Y rise 10->11) | 0.891 | 0.746 (X fall B 10->11) | 0.600 (Y rise 10->11) | 0.738 | 1.3179 | 1.272 |
| 15 | M5 step 0.16 | M5 0.58 M6 1.22 M7 1.405 M8 1.695 | 0.485 (Y rise B 01->00) | 0.399 (Y rise 10->11) | 0.901 | 0.695 (X fall B 10->11) | 0.578 (X rise 00->10) | 0.746 | 1.2459 | 1.185 |
| 16 | M9 step 0.16 | M6 1.22 M7 1.405 M8 1.695 M9 0.58 | 0.483 (X rise A 11->01) | 0.400 (Y rise 10->11) | 0.899 | 0.696 (X fall B 10->11) | 0.580 (X rise 00->10) | 0.745 | 1.2459 | 1.187 |
| 17 | M10 step 0.16 | M6 1.22 M7 1.405 M8 1.695 M10 0.58 | 0.489 (X fall B 10->11) | 0.410 (X rise 00->10) | 0.902 | 0.710 (X fall B 10->11) | 0.602 (X rise 00->10) | 0.747 | 1.2731 | 1.211 |
| 18 | M8 step 0.16 | M6 1.22 M7 1.405 M8 1.535 | 0.489 (Y rise B 01->00) | 0.396 (Y rise 10->11) | 0.891 | 0.690 (Y rise B 01->00) | 0.579 (X rise 00->10) | 0.738 | 1.2436 | 1.176 |
| 19 | M7 step 0.16 | M6 1.22 M7 1.565 M8 1.695 | 0.479 (X fall B 10->11) | 0.400 (Y rise 10->11) | 0.900 | 0.695 (X fall B 10->11) | 0.581 (X rise 00->10) | 0.745 | 1.2432 | 1.186 |
| 20 | M7 step 0.16 | M6 1.22 M8 1.695 | 0.489 (Y rise B 01->00) | 0.395 (Y rise 10->11) | 0.889 | 0.692 (X fall B 10->11) | 0.576 (X rise 00->10) | 0.736 | 1.2443 | 1.180 |
| 21 | M6 step 0.16 | M6 1.38 M7 1.405 M8 1.695 | 0.483 (X fall B 10->11) | 0.396 (X rise 00->10) | 0.901 | 0.702 (X fall B 10->11) | 0.581 (X rise 00->10) | 0.746 | 1.2497 | 1.197 |
| 22 | M8 step 0.08 | M6 1.22 M7 1.405 M8 1.615 | 0.482 (Y rise B 01->00) | 0.397 (Y rise 10->11) | 0.893 | 0.691 (X fall B 10->11) | 0.579 (X rise 00->10) | 0.739 | 1.2400 | 1.179 |
| 23 | M7 step 0.08 | M6 1.22 M7 1.485 M8 1.615 | 0.477 (Y rise B 01->00) | 0.398 (Y rise 10->11) | 0.895 | 0.692 (X fall B 10->11) | 0.580 (X rise 00->10) | 0.741 | 1.2374 | 1.179 |
| 24 | M7 step 0.08 | M6 1.22 M7 1.325 M8 1.615 | 0.489 (Y rise B 01->00) | 0.396 (Y rise 10->11) | 0.891 | 0.691 (X fall B 10->11) | 0.578 (X rise 00->10) | 0.737 | 1.2441 | 1.178 |
| 25 | M6 step 0.08 | M6 1.3 M7 1.485 M8 1.615 | 0.479 (X fall B 10->11) | 0.396 (X rise 00->10) | 0.898 | 0.695 (X fall B 10->11) | 0.581 (X rise 00->10) | 0.743 | 1.2411 | 1.186 |
| 26 | M6 step 0.08 | M6 1.14 M7 1.485 M8 1.615 | 0.477 (Y rise B 01->00) | 0.407 (Y rise 10->11) | 0.893 | 0.688 (X fall B 10->11) | 0.589 (Y rise 10->11) | 0.739 | 1.2419 | 1.173 |
| 27 | M1 step 0.08 | M1 0.94 M6 1.22 M7 1.485 M8 1.615 | 0.478 (X fall B 10->11) | 0.398 (Y rise 10->11) | 0.896 | 0.694 (X fall B 10->11) | 0.575 (Y rise 10->11) | 0.742 | 1.2390 | 1.184 |
| 28 | M1 step 0.08 | M1 0.78 M6 1.22 M7 1.485 M8 1.615 | 0.476 (Y rise B 01->00) | 0.414 (X rise 00->10) | 0.895 | 0.689 (X fall B 10->11) | 0.613 (X rise 00->10) | 0.741 | 1.2588 | 1.175 |
| 29 | M2 step 0.08 | M2 1.05 M6 1.22 M7 1.485 M8 1.615 | 0.480 (Y rise B 01->00) | 0.398 (Y rise 10->11) | 0.898 | 0.693 (X fall B 10->11) | 0.582 (X rise 00->10) | 0.744 | 1.2411 | 1.182 |
| 30 | M2 step 0.08 | M2 0.89 M6 1.22 M7 1.485 M8 1.615 | 0.488 (X rise A 11->01) | 0.397 (Y rise 10->11) | 0.892 | 0.694 (X rise A 11->01) | 0.580 (X rise 00->01) | 0.738 | 1.2471 | 1.183 |
| 31 | M3 step 0.08 **best** | M3 0.67 M6 1.22 M7 1.485 M8 1.615 | 0.478 (X rise A 11->01) | 0.405 (Y rise 10->11) | 0.898 | 0.679 (Y fall A 00->10) | 0.585 (Y rise 10->11) | 0.744 | 1.2339 | 1.158 |
| 32 | M3 step 0.08 | M3 0.51 M6 1.22 M7 1.485 M8 1.615 | 0.493 (X fall B 10->11) | 0.394 (X rise 00->10) | 0.892 | 0.719 (X fall B 10->11) | 0.579 (X rise 00->10) | 0.739 | 1.2717 | 1.227 |
| 33 | M4 step 0.08 | M3 0.67 M4 0.67 M6 1.22 M7 1.485 M8 1.615 | 0.480 (X rise A 11->01) | 0.412 (Y rise 10->11) | 0.897 | 0.693 (X fall B 10->11) | 0.596 (Y rise 10->11) | 0.742 | 1.2536 | 1.183 |
| 34 | M5 step 0.08 | M3 0.67 M5 0.5 M6 1.22 M7 1.485 M8 1.615 | 0.482 (Y rise B 01->00) | 0.405 (Y rise 10->11) | 0.901 | 0.688 (Y fall A 00->10) | 0.585 (Y rise 10->11) | 0.746 | 1.2428 | 1.172 |
| 35 | M9 step 0.08 | M3 0.67 M6 1.22 M7 1.485 M8 1.615 M9 0.5 | 0.483 (X rise A 11->01) | 0.406 (Y rise 10->11) | 0.900 | 0.686 (X rise A 11->01) | 0.585 (Y rise 10->11) | 0.746 | 1.2429 | 1.170 |
| 36 | M10 step 0.08 | M3 0.67 M6 1.22 M7 1.485 M8 1.615 M10 0.5 | 0.479 (X rise A 11->01) | 0.408 (Y rise 10->11) | 0.902 | 0.679 (X fall B 10->11) | 0.594 (X rise 00->10) | 0.747 | 1.2398 | 1.158 |
| 37 | M8 step 0.08 | M3 0.67 M6 1.22 M7 1.485 M8 1.695 | 0.478 (X rise A 11->01) | 0.406 (Y rise 10->11) | 0.900 | 0.678 (Y fall A 00->10) | 0.587 (Y rise 10->11) | 0.745 | 1.2346 | 1.156 |
| 38 | M8 step 0.08 | M3 0.67 M6 1.22 M7 1.485 M8 1.535 | 0.484 (Y rise B 01->00) | 0.404 (Y rise 10->11) | 0.897 | 0.682 (Y rise B 01->00) | 0.583 (Y rise 10->11) | 0.742 | 1.2388 | 1.163 |
| 39 | M7 step 0.08 | M3 0.67 M6 1.22 M7 1.565 M8 1.615 | 0.479 (X rise A 11->01) | 0.406 (Y rise 10->11) | 0.901 | 0.684 (Y fall A 00->10) | 0.586 (Y rise 10->11) | 0.746 | 1.2389 | 1.167 |
| 40 | M7 step 0.08 | M3 0.67 M6 1.22 M7 1.405 M8 1.615 | 0.483 (Y rise B 01->00) | 0.404 (Y rise 10->11) | 0.896 | 0.680 (Y rise B 01->00) | 0.583 (Y rise 10->11) | 0.742 | 1.2368 | 1.160 |

The schematic's widths when the search ran (trial 1; the refined widths of docs/cpl_sizing.md), and the best trial (31), which the schematic holds when it is applied (tests/test_resize.py):

Start widths: M1 0.86, M2 0.97, M3 0.59, M4 0.75, M5 0.42, M6 1.06, M7 1.245, M8 1.655, M9 0.42, M10 0.42.

Best widths: M1 0.86, M2 0.97, M3 0.67, M4 0.75, M5 0.42, M6 1.22, M7 1.485, M8 1.615, M9 0.42, M10 0.42.

Figures of the best trial against the limits (extracted, twins.py's bench; tests/test_resize.py checks them against the twin report build/reports/twin/cplxor2_1.json of the committed cell):

| figure | limit | start | best | met (best) |
|---|---:|---:|---:|---|
| delay ss_125C_3v00 | 0.586 | 0.693 (1.183 x) | 0.679 (1.158 x) | **no** |
| delay tt_025C_3v30 | 0.421 | 0.492 (1.168 x) | 0.478 (1.135 x) | **no** |
| energy ss_125C_3v00 | 1.089 | 0.731 (0.672 x) | 0.744 (0.683 x) | yes |
| energy tt_025C_3v30 | 1.314 | 0.883 (0.672 x) | 0.898 (0.684 x) | yes |
| transition ss_125C_3v00 | 0.525 | 0.600 (1.144 x) | 0.585 (1.115 x) | **no** |
| transition tt_025C_3v30 | 0.366 | 0.413 (1.131 x) | 0.405 (1.107 x) | **no** |

Commands: `make -j2 library` (the twin report, the limits), then `python3 flow/resize.py search cplxor2_1` (trials in build/resize/cplxor2_1/, log build/resize/cplxor2_1/trials.jsonl; `python3 flow/resize.py try cplxor2_1 M7=1.5` runs one trial of given widths), `python3 flow/resize.py doc cplxor2_1`.
