# guardcell__tap_2

Written by `flow/datasheet.py` (`make datasheets`) from `cells/tap_2/cell.toml`, `lib/guardcell.lef`, `lib/guardcell__tt_025C_3v30.lib`, `lib/guardcell__ss_125C_3v00.lib`, `lib/guardcell__tt_125C_3v30.lib`, `lib/guardcell__ff_n40C_3v60.lib`; picture from `build/cells/tap_2/guardcell__tap_2.gds`. Do not edit.

**tap cell: no signal pins**; kind `tap`; 2 sites of `guardcell_site`; 0.960 x 4.070 um (LEF SIZE); 3.91 um2 (Liberty area)

![layout of guardcell__tap_2](tap_2.png)

## Pins

| pin | direction | use | LEF layer | function |
|---|---|---|---|---|
| VPWR | inout | power | nwell, met1 |  |
| VGND | inout | ground | pwell, met1 |  |

No signal pins: no timing, energy or pin capacitance.

## Leakage (nW)

| | `tt_025C_3v30` | `ss_125C_3v00` | `tt_125C_3v30` | `ff_n40C_3v60` |
|---|---|---|---|---|
| cell_leakage_power | 0 | 0 | 0 | 0 |
