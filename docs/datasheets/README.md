# guardcell datasheets

One page per cell folder (cells/*/cell.toml). Written by `flow/datasheet.py` (`make datasheets`) from the committed views in lib/ (LEF, Liberty at `tt_025C_3v30`, `ss_125C_3v00`, `tt_125C_3v30`, `ff_n40C_3v60`) and the cells' GDS (pictures). Do not edit; `python3 flow/datasheet.py check` compares them with a regeneration.

| cell | kind | function | sites | area (um2) |
|---|---|---|---|---|
| [guardcell__aoi21_1](aoi21_1.md) | logic | `Y = !((A1&A2)\|B1)` | 7 | 13.7 |
| [guardcell__cplxor2_1](cplxor2_1.md) | logic | `X = A^B, Y = !(A^B)` | 10 | 19.5 |
| [guardcell__dfrtp_1](dfrtp_1.md) | sequential | `Q = IQ; IQ <= D on CLK rising, IQ = 0 while !RESET_B` | 24 | 46.9 |
| [guardcell__fill_1](fill_1.md) | fill |  | 1 | 1.95 |
| [guardcell__inv_1](inv_1.md) | logic | `Y = !A` | 3 | 5.86 |
| [guardcell__nand2_1](nand2_1.md) | logic | `Y = !(A&B)` | 5 | 9.77 |
| [guardcell__nor2_1](nor2_1.md) | logic | `Y = !(A\|B)` | 5 | 9.77 |
| [guardcell__tap_2](tap_2.md) | tap |  | 2 | 3.91 |
