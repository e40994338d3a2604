# guardcell__fill_1

Written by `flow/datasheet.py` (`make datasheets`) from `cells/fill_1/cell.toml`, `lib/guardcell.lef`, `lib/guardcell__tt_025C_3v30.lib`, `lib/guardcell__ss_125C_3v00.lib`, `lib/guardcell__tt_125C_3v30.lib`, `lib/guardcell__ff_n40C_3v60.lib`; picture from `build/cells/fill_1/guardcell__fill_1.gds`. Do not edit.

**fill cell: no signal pins**; kind `fill`; 1 site of `guardcell_site`; 0.480 x 4.070 um (LEF SIZE); 1.95 um2 (Liberty area)

![layout of guardcell__fill_1](fill_1.png)

## Pins

| pin | direction | use | LEF layer | function |
|---|---|---|---|---|
| VPWR | inout | power | met1 |  |
| VGND | inout | ground | met1 |  |
| VPB | inout | power | nwell |  |
| VNB | inout | ground | pwell |  |

No signal pins: no timing, energy or pin capacitance.

## Leakage (nW)

| | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|
| cell_leakage_power | 0 | 0 | 0 | 0 |
