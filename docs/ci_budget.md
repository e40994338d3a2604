# CI budget

Written by `make ci-budget` (flow/ci_budget.py) from the time records of bash .ci/run on a clean clone of main at 491fb4a, empty HOME, CI=true, 8 cores (taskset -c 0-7): 1537 passed, exit 0, ci: wall time 1603 s. The model is in the script's docstring; the assumptions for kinds with no built cell are in tests/cases/ci_budget.toml.

## Measured

- make recipes: 4081 CPU s (220 records), pytest: 647 CPU s
- wall 1602 s on 8 cores: 2.95 cores busy on average
- Liberty corners measured: ff_n40C_3v60, ss_125C_3v00, tt_025C_3v30, tt_125C_3v30; the spec has 4 corners

| cell | kind | its make recipes, CPU s | at every spec corner | its tests, CPU s |
|---|---|---|---|---|
| aoi21_1 | static | 210.2 | 210.2 | 16.7 |
| cplxor2_1 | pass-input | 826.6 | 826.6 | 242.0 |
| dfrtp_1 | sequential | 1533.8 | 1533.8 | 12.5 |
| fill_1 | no-logic | 37.3 | 37.3 | 0.3 |
| inv_1 | static | 96.7 | 96.7 | 64.6 |
| nand2_1 | static | 118.3 | 118.3 | 6.6 |
| nor2_1 | static | 115.9 | 115.9 | 5.9 |
| tap_2 | no-logic | 37.6 | 37.6 | 0.2 |

Shared: make recipes that name no cell 1105 CPU s (2286 with the whole list: independent bench (char report), twins grow with the logic cells, 6 now, 29 then); tests that name no cell 298 CPU s.

## Cost per cell by kind (CPU s, every spec corner, its tests included)

| kind | CPU s | from |
|---|---|---|
| no-logic | 38 | mean of fill_1, tap_2 |
| pass-input | 1069 | mean of cplxor2_1 |
| sequential | 1546 | mean of dfrtp_1 |
| static | 159 | mean of aoi21_1, inv_1, nand2_1, nor2_1 |

## The mission's list not built yet

| cell | kind |
|---|---|
| inv_2 | static |
| inv_4 | static |
| buf_2 | static |
| buf_4 | static |
| nand2_2 | static |
| nand3_1 | static |
| nor2_2 | static |
| nor3_1 | static |
| aoi22_1 | static |
| oai21_1 | static |
| oai22_1 | static |
| xor2_1 | static |
| xnor2_1 | static |
| ptlxor2_1 | pass-input |
| tiehi | no-logic |
| tielo | no-logic |
| fill_2 | no-logic |
| fill_4 | no-logic |
| decap_4 | no-logic |
| aoi211_1 | static |
| oai211_1 | static |
| maj3_1 | static |
| xor3_1 | static |
| inv_1_lc | static |
| nand2_1_lc | static |
| nor2_1_lc | static |
| aoi21_1_lc | static |
| cplxor2_1_lc | pass-input |

Blocks not built: wake (each the mean measured block's cost, 77 CPU s).

## Projection

- today's work at every spec corner: 4728 CPU s
- the cells not built: +5658 CPU s; the blocks: +77 CPU s
- the whole library: 11644 CPU s, on 2 cores (or as many as the run kept busy, if fewer): **5822 s (97.0 min)**
