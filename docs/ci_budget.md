# CI budget

Written by `make ci-budget` (flow/ci_budget.py) from the time records of bash .ci/run on a clean clone of main at dbe5797, empty HOME, CI=true, pinned to 2 cores (taskset -c 6,7): 1004 passed, exit 0, ci: wall time 1612 s. The model is in the script's docstring; the assumptions for kinds with no built cell are in tests/cases/ci_budget.toml.

## Measured

- make recipes: 2334 CPU s (187 records), pytest: 814 CPU s
- wall 1537 s on 2 cores: 2.05 cores busy on average
- Liberty corners measured: ss_125C_3v00, tt_025C_3v30, tt_125C_3v30; the spec has 4 corners

| cell | kind | its make recipes, CPU s | at every spec corner | its tests, CPU s |
|---|---|---|---|---|
| aoi21_1 | static | 190.6 | 218.4 | 25.3 |
| cplxor2_1 | pass-input | 732.9 | 948.8 | 334.3 |
| fill_1 | no-logic | 39.2 | 39.2 | 0.2 |
| inv_1 | static | 87.4 | 95.2 | 9.5 |
| nand2_1 | static | 104.5 | 116.5 | 8.9 |
| nor2_1 | static | 110.7 | 122.6 | 8.0 |
| tap_2 | no-logic | 38.4 | 38.4 | 0.2 |

Shared: make recipes that name no cell 1030 CPU s (2902 with the whole list: independent bench (char report), twins grow with the logic cells, 5 now, 29 then); tests that name no cell 427 CPU s.

## Cost per cell by kind (CPU s, every spec corner, its tests included)

| kind | CPU s | from |
|---|---|---|
| no-logic | 39 | mean of fill_1, tap_2 |
| pass-input | 1283 | mean of cplxor2_1 |
| sequential | 5132 | 4.0 x cplxor2_1 (1283 s): a flip-flop's characterisation holds, per corner, two NLDM arcs (CLK->Q, RESET_B->Q: about 150 transients, as aoi21_1) and six 2-D constraint tables (setup, hold, recovery, removal; 7 x 7 points at about 12 bisection transients each: about 3500 transients), against about 420 for cplxor2_1; its layout, LVS and bench steps cost as a logic cell's. Taken as 4 times cplxor2_1's whole cost until the flip-flop's own records replace this line. |
| static | 151 | mean of aoi21_1, inv_1, nand2_1, nor2_1 |

## The mission's list not built yet

| cell | kind |
|---|---|
| dfrtp_1 | sequential |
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

Blocks not built: wake (each the mean measured block's cost, 104 CPU s).

## Projection

- today's work at every spec corner: 3423 CPU s
- the cells not built: +11067 CPU s; the blocks: +104 CPU s
- the whole library: 16466 CPU s, on 2 cores (or as many as the run kept busy, if fewer): **8233 s (137.2 min)**
