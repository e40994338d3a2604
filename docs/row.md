# Row template and tap policy

The numbers live in `tech/rules.toml` (sections `[row.*]` and `[tap]`); the generators
(`crates/gc-cells`), the SITE LEF and OpenROAD set-up read them from there. This page says what
they mean and why they are what they are. Coordinates are those of an unflipped row: y = 0 is the
centre of the VGND rail, y = site height the centre of the VPWR rail.

## Site and tracks

- SITE `guardcell_site`, `row.site.width` x `row.site.height` = 0.48 x 4.07 um, CLASS CORE,
  SYMMETRY Y (the cells themselves are SYMMETRY X Y). These equal `[library]` of the sign-off
  spec (`site`, `site_width_um`, `row_height_um`); `tests/test_layout.py` compares them.
- Tracks `[row.tracks.*]` (direction, pitch, offset), the same numbers as the kit's 3.3 V library
  uses on a 0.48 x 4.07 site: li1 vertical 0.48 / 0.24; met1 horizontal 0.37 / 0.185, which gives
  11 met1 tracks in a row (spec `met1_tracks`, `met1_pitch_um`); met2 vertical 0.48 / 0.24 (one
  per site, on the site centre); met3 horizontal 0.74 / 0.37; met4 vertical 0.96 / 0.48; met5
  horizontal 3.33 / 1.665.

## Rails

- `[row.rails]`: met1 rails 0.48 wide centred on y = 0 (VGND) and y = 4.07 (VPWR), the full cell
  width, so abutted cells form one rail and rows flipped to share a rail share it. The rails cover
  met1 tracks 0 and 10 (`met1_tracks`); signal routing uses tracks 1 to 9.
- Under each met1 rail an li1 rail 0.17 wide on the same centre, joined to it by an mcon on every
  site centre (the met2 track x). Source contacts and tap contacts reach the li1 rail.

## Pins

- `[row.pins]`: signal pins are met1 rectangles 0.32 x 0.26 um centred on a met1 track
  (`tracks` = 1..9) and on a met2 track x (a site centre), so that a via1 (0.15 cut, met1 enclosure
  0.085 on the long sides and 0.055 on the short ones: via.4a, via.5a) lands inside each pin. The
  pin's mcon sits at its centre. Every logic cell puts its signal pins on the lowest track whose
  mcon clears the poly contacts, met1 track 5 (y = 2.035), one per site centre (see Static cells).
  Label texts sit at the pin's centre rounded down onto the 5 nm grid.
- Power pins: VPWR and VGND on the met1 rails, VPB on the nwell, VNB on the substrate (Magic
  `pwell`; GDS pin 122/16 and text 64/59 as the kit writes them). Tap cells have VPWR and VGND only.

## Wells, thick-oxide marker, implants

- N-well (`[row.nwell]`): from y = 1.715 to the top edge, the full cell width, with no extension past
  the cell sides or the top (`side_ext` = `top_ext` = 0). Abutted cells and tap cells form one
  well; rows flipped to share VPWR merge their wells; rows flipped to share VGND keep
  2 x 1.715 = 3.43 um between their wells, more than hvnwell.8 (2.0 um between HV wells). The edge
  keeps the n-diffusion 0.43 um away (hvdifftap.18/24) and encloses the p-diffusion by 0.33 um
  (hvdifftap.17). A lone logic cell is not DRC-clean on its own (its p-diffusion is 0.205 um from
  the side); it is clean between tap cells, and rows end in tap cells.
- HVI (`[row.hvi]`): the whole cell, meeting the neighbours at every cell edge (no extension).
  Magic does not draw HVI: it regenerates it (and HVNTM, NSDM, PSDM, NPC) from the mv* types.
- Implants (`[row.implant]`): logic and fill cells carry nsdm from the bottom edge to y = 1.715 and
  psdm from y = 1.715 to the top, both the full cell width, so abutted logic cells leave no notch.
  Tap cells carry, from the bottom: an nsdm strip 0.38 um tall (nsdm.1 width) along the VGND edge,
  psdm from there to `tap_psdm_top` = 1.335 (round the p-tap), no implant up to `tap_nsdm_bottom` =
  2.095, nsdm from there up to 0.38 um below the top (round the n-tap) and a psdm strip 0.38 um
  tall along the VPWR edge. A tap beside a logic cell never touches the same implant of its
  neighbour at a corner (the gaps, 0.38 um, meet nsdm/psdm spacing), and every cell, tap or not,
  has nsdm along its VGND edge and psdm along its VPWR edge: the implant holes of tap cells in two
  rows sharing a rail never meet at a corner, whatever the offset between the rows' tap cells
  (with the tap's implants reaching the rails, offset taps left nsdm/psdm touching corner to
  corner: nsdm.1/psdm.1 errors in the mr and lydrc decks).
- HVNTM (`[row.hvntm]`): every non-tap cell draws HVNTM as a band from y = 0.35 (n-diffusion
  bottom - hvntm.3) to `top` = 1.47 (n-diffusion top + hvntm.3), 0.11 um past both sides, so that
  fill_1 alone is 0.48 + 2 x 0.11 = 0.70 um wide (hvntm.1) and abutted cells merge. Rows flipped
  to share VGND keep their bands 2 x 0.35 = 0.70 um apart (hvntm.2), so the bands of two rows never
  touch and the gaps at tap cells (0.74 um) never meet at a corner. Tap cells carry none; their
  p-tap keeps 0.185 um from the neighbours' HVNTM (hvntm_space_ptap), so it starts 0.295 um from
  the tap cell's sides.
- Magic ignores the drawn HVNTM and regenerates it (cifoutput HVNTM of sky130A.tech, the same
  sequence as the `hvntm_generate` layer its drc(full) checks against hvntm.1/hvntm.2): every
  n-diffusion region grown by 0.185, `bridge 700 700` (material added where two shapes face each
  other diagonally closer than 0.7 um), closed by grow/shrink 0.345, and finally `and-not
  hvntm_block` (every p-tap grown by 0.185). Up to this revision the n-diffusion sat 0.235 um from
  the VGND rail, so the grown n-diffusions of two rows sharing VGND were 0.1 um apart and merged.
  Where a tap cell's neighbour in its own row and a logic cell of the other row faced each other
  diagonally across the rail (tap cells not lined up between the rows, the usual case after
  placement), the bridge and the closing filled the region next to the tap cell up to 0.7 um above
  the rail and into the tap's p-tap block; the final cut of the block then left a neck 0.22-0.43 um
  wide between the block and the empty corner under the neighbour: hvntm.1 in Magic only (3 of 18
  floorplans of blocks/eq4; the stagger arrangement: 62 errors for inv_1, 46 for nand2_1). Now the
  n-diffusion starts 0.535 um from the rail (half of hvntm.2 + 2 x hvntm.3, the spacing Magic
  itself asks of MV n-diodes), so grown n-diffusions of rows sharing VGND stay 0.7 um apart: no
  bridge, no closing across the rail. In one row every n-diffusion spans the same height, so no
  diagonal pair exists, and across a tap cell the grown n-diffusions of its neighbours are at least
  1.0 um apart (more than the 0.69 um the closing fills): nothing Magic generates reaches the p-tap
  block, and its cut removes nothing, for any placement.

## Tap policy (`[tap]`)

- Taps live only in the tap cell `tap_2` (2 sites, 0.96 um): a p-tap tied to VGND at the bottom and
  an n-tap tied to VPWR in the well at the top. Its VGND port includes the p-well and its VPWR port
  the N-well (pin shapes and labels on 122/16 + 64/59 and 64/16 + 64/5, as Magic's LEF lists them). Two sites are needed: the n-diffusions of the
  logic cells on both sides are 0.205 um from their cell edges, and hvdifftap.25 wants 1.07 um
  between n-diffusions across a p-tap (0.41 + 0.96 = 1.37 um).
- Tap cells at both ends of every row (`row_ends = true`).
- Largest distance between the centres of neighbouring tap cells: `max_pitch_um` = 11.52 um (24
  sites). From the latch-up rule of the Magic deck: LU.2/LU.3 allow 15 um from a tap contact
  inside the chip-level LOWTAPDENSITY marker (what `drc(full)` checks) and 6 um near the chip
  edge; a small block is all "near the edge", so the policy uses `lu_distance_um` = 6 um. The
  farthest diffusion point is half-way between two taps and offset vertically from the tap
  contacts by at most 0.55 um (n-diffusion top at 1.285 against the p-tap contact top at 0.825:
  0.46 um; p-diffusion bottom at 2.045 against the lowest n-tap contact at 2.595); `lu_dy_um` = 1.35 um bounds that offset with margin (the generator
  checks the bound), so pitch <= 2 x sqrt(6^2 - 1.35^2) = 11.69 um, rounded down to whole sites.
  The loader checks this inequality; the rule-table DRC checks the 6 um latch-up distance on the
  layouts.

## Device zone (derived by the generators from the rules)

- n-diffusion from y = 0.535 (max of hvdifftap.22 0.18, half of hvdifftap.15a, poly endcap +
  half poly spacing across a VGND-shared row, and half of hvntm.2 + 2 x hvntm.3 = 1.07 um, which
  keeps Magic's regenerated HVNTM of two rows sharing VGND apart: see HVNTM above) to 1.285
  (W = 0.75); the N-well edge 0.43 above it (1.715); p-diffusion from 2.045 (nwell edge + 0.33) to
  3.545 (W = 1.5); gates L = 0.5 (poly.13) with 0.13 endcaps.
- Source/drain contact columns 0.265 wide (licon.11 0.055 + licon 0.17 + licon.5a 0.04, at least
  poly.7 0.25); between two gates 0.28 (2 x 0.055 + 0.17), also where no contact is placed.
- Poly contacts 0.19 above the n-diffusion (licon.14; also npc.4 with licon.15), li1 pad up to the
  pin's mcon on track 5; p-contacts start 0.25 above that pad (li.3 + li.5).
- Tap cell: p-tap from y = 0.535 to 1.21 (psdm.5a inside the psdm band), x from 0.295 to 0.665;
  n-tap from 2.22 to 3.565 (nsdm.5a inside the nsdm band, 0.33 inside the well at a row end).
- Device widths come from each cell's schematic, one per device: n up to 0.75 (the N-well edge 0.43 above
  the n-diffusion), p up to 1.695 (p-diffusion from 2.045 to 0.33 below the top edge, where the N-well
  of a top row ends), neither below gate_width (difftap.2, 0.42); a wider or narrower device stops the
  generator naming the row, the gate column and the schematic. n devices stand on the n-diffusion bottom
  (0.535), p devices hang from the p-diffusion top, so narrower devices open the gap between the rows. A
  cell without a routing plan has one width per row and its p-diffusion top is that of its p devices
  (inv_1: 3.545). A cell with a routing plan (Static cells, Planned routing) may mix widths along a row and
  stands on the row template of the widest devices, whatever its own widths: p devices hang from 3.74, the
  poly contacts sit 0.19 above a 0.75 n device, the contact bands are those of the widest devices. Its
  plan names tracks, so it survives a change of sizing; only the diffusion and the contacts follow the
  devices. inv_1, nand2_1 and nor2_1 N 0.75 / P 1.5; aoi21_1 N 0.75 / P 1.69 (its
  pull-up is a series stack); nor2_1's pull-up is one too, but at P 1.69 it draws more energy per
  cycle than the kit's nor2_1 (docs/twins.md, the sweep in its schematic's header); all L = 0.5.

## Static cells (`crates/gc-cells/src/stdcell.rs`)

- Columns: gates are poly stripes over both rows; between two gates a slot 0.28 wide (licon.11 +
  licon + licon.11), also where no contact sits; 0.325 where the two gates' devices differ in width on
  either row (the wider device's diffusion runs poly.7, 0.25, past its gate at its full width, then steps
  down to the narrower width poly.4, 0.075, before the narrower gate, whose field poly runs on beside it;
  the diffusion of such a row is one stepped polygon); 0.265 at the row ends; 2 x 0.265 + 0.30 where a row
  breaks its diffusion. The columns are centred in the cell with at least 0.15 (half of hvdifftap.15a)
  to each side: 3 gates need 2.89 um, 7 sites (aoi21_1).
- Contacts: every terminal of a port, a power net or a net seen at several terminals gets a column of
  licons (n: 0.595 to 1.225; p: from 2.37 up), inside the band that both neighbouring devices' diffusion
  covers (the narrower one's, 0.06 from its edges: licon.5c); `cuts` in the plan caps a terminal's cuts,
  keeping those nearest the row's rail (cplxor2_1: one cut on M4's source, whose removal must fail LVS); VGND columns run in li1 down to the rail, VPWR columns up.
- Routing, li1 only: an n lane (0.17 band at the top of the n contact columns, 1.015-1.185) joins a
  net's n contacts across gates and uncontacted diffusion; a p lane (0.17 band at the bottom of the p
  contact columns, 2.29-2.46) its p contacts; a VGND column under an n lane keeps only the contacts li.3
  below it, a VPWR column under a p lane those above it. A spine (a 0.17 li1 strip on one of the net's
  contact columns, from the n lane band to the p lane band) joins a net's two rows and carries the
  output pin. The generator tries every spine column of every net, fewest contacts removed and shortest
  lanes first, and keeps the first arrangement whose li1 shapes of different nets keep li.3 (0.17) apart.
- Pins: met1 pads on met1 track 5 at site centres, one per site; an input's poly contact sits as close to
  its pin as the gate allows (licon.8 inside the gate) with an li1 pad up to the pin's mcon; an output's
  li1 widens from its spine to its pin's mcon. One NPC band covers all poly contacts (separate ones could
  fall closer than npc.2).

### Planned routing (`[layout.route]`, `crates/gc-cells/src/route.rs`)

A cell that li1 alone cannot wire (gates on internal nets, one net on several gate columns, outputs that
cross) carries an explicit routing plan in named coordinates, drawn and checked by generic code:

- Places: `s<k>` is the contact column of slot k (0 = the left row end), `g<k>` the column of gate k's poly
  contact (1 = the leftmost gate). Where a row breaks its diffusion at slot k, `s<k>l` and `s<k>r` are the contact
  columns of the left and the right piece (the same x on both rows: 0.055 um inside each end of the 0.83 um slot)
  and `s<k>` is the centred contact of the row that does not break there (none when both break). Every gate gets a poly contact, all in one row between the diffusion
  rows (licon.14 above the widest n device; one NPC band over them all), centred on its gate; its li1 pad
  (li.5 above and below) joins its net only through the plan. Levels on a column: `n`, `p` (the slot's
  contact), `gate` (the poly contact), `t<k>` (met1 track k of `row.pins.tracks`, 1 to 9).
- Segments per net: `li1 <col> <level> <level>` (a strip one licon wide up the column), `met1 t<k> <col>
  <col>` (met1 along a track, m1.1 wide, from column centre to column centre), `met1 <col> t<k> t<k>`
  (met1 up a column). An mcon joins the net's li1 and met1 wherever both cover a (column, track) place and
  one of them ends there; its met1 pad keeps m1.5 along the run and m1.4 across it. A diffusion contact
  loses the cuts under an mcon of its own net (at least one must remain). Power nets reach their rails by
  themselves.
- Checks before drawing, each stopping with `<file>: layout.route.<net>: <what>` (tests/cases/desc_route_*):
  a column or level the cell lacks, a level owned by another net, li1 / met1 / mcon of different nets
  closer than li.3 / m1.2 / ct.2 (measured square, as Magic does at corners, against the rails too), an
  mcon on a poly contact, a piece of li1 or met1 below li.6 / m1.6, a terminal (contact, poly contact) not
  joined to the rest of its net, a net with several terminals and no route.
- Pins: a met1 pad of the row's pin size on a horizontal met1 run of its net, at a site centre (a met2
  track x), clear of every other net's met1 by m1.2 and of its own net's met1 that it does not touch (an mcon
  pad beside the run would leave a notch narrower than m1.2), one pin per site; no mcon (the run carries it).
  Magic's LEF then gives the whole met1 of the net as the pin. The generator picks, for each pin in pin
  order, the site nearest the middle of the run that fits.

cplxor2_1 (10 sites; its plan and why in cells/cplxor2_1/cell.toml): nx, A and B each own a slot column
(s1, s3, s5) joining their n and p contacts in li1; X rises in li1 up s2 and s4 with met1 along track 5
between them, passing over A's column; Y leaves s4 on track 2 and s2 on track 8 and climbs in met1 at g5,
right of X's run; A's two gates meet below the rows on track 1 (and s3 on track 3), B's above them on
track 9. Pins: A on track 1, X on 5, Y on 8, B on 9.

## Sequential cells

A flip-flop (`kind = "sequential"`) is drawn like a logic cell with a routing plan: the same rows, columns,
contacts and planned routing; its LEF class is CORE. dfrtp_1 (the D flip-flop with active-low reset, 24 devices;
its plan and why in cells/dfrtp_1/cell.toml, the column pairs in its schematic's header):

- Columns: twelve gates, each one gate net for both rows. Every gate net drives as many nfets as pfets (cn 3, cp 2,
  RESET_B 2, CLK, m, mb, Q and s one each), so twelve columns hold the 24 devices. Left to right (gate: nfet /
  pfet): cn MN1/MP1, CLK MN0/MP0, cn MN2/MP7 (TG1's nfet under TG2's pfet), cp MN5/MP2, mb MN6/MP6, cn MN8/MP5,
  RESET_B MN10/MP10, Q MN9/MP9, cp MN7/MP8, RESET_B MN4/MP4, m MN3/MP3, s MN11/MP11. Four series stacks are
  written in another order than the schematic's first draft (same devices and widths) so that their inner nodes
  stay shared diffusion.
- Breaks: the n row is two diffusions and the p row three. The n row needs two paths (cn, cp, D and Q end one
  nfet each: four odd nodes), the p row three (mb and s join three pfets: six odd nodes); the n row's break
  shares slot 2 with one of the p row's, so two slots break, the fewest any plan can have.
- Routing: every net has one met1 track to itself (RESET_B t1, Q t2, m t3, D t4, CLK t5, mb t6, s t7, cn t8,
  cp t9); cp, cn and Q join their n and p contacts in li1 up their own slot columns (s0, s2l, s12), every other
  contact and gate climbs in li1 to its track (mb's n contact at s9 stops at t5 and joins t6 in met1, so the
  plan also draws with the widest pfets). Pins: CLK on t5, D on t4, RESET_B on t1, Q on t2, at site centres.
- Width: 24 sites (11.52 x 4.07 um = 46.89 um2; the kit's dfrtp_1 is 32 sites, 62.5 um2: docs/twins.md,
  `make twins`). Its columns need 10.98 um plus 0.15 um at each side, 23.5 sites (gc-cells with
  `width_sites = 23` stops saying so): twelve gates of 0.5, two row ends of 0.265, two breaks of 0.83, three slots
  of 0.28 and six of 0.325 (neighbouring widths differ). No plan of these devices needs less than 10.71 um (every
  slot 0.28 but the two breaks).
- Tap policy: 24 sites is wider than the 22-site gap between tap cells that `[tap] max_pitch_um` leaves (24 sites
  between tap centres), and no plan of these devices fits 22 sites (10.56 um, less than 10.71 + 2 x 0.15 um).
  Between two tap cells the middle of the flop is 0.395 + 5.76 = 6.155 um from the nearest tap contact: the table
  check's latch-up rules (6 um) fail on the taps, array and stagger arrangements of dfrtp_1, and on the stagger
  of every other cell, where the flop stands in the partner row rm1 with no row below it (`make drc`,
  build/reports/drc_table/<cell>.json); Magic, the mr deck and lydrc pass every arrangement.

## Which checker covers which rule

Checkers: `magic` = Magic drc(full) on the .mag; `mr` = the kit deck sky130A_mr.drc with feol, beol
and offgrid; `lydrc` = a run-time copy of sky130A.lydrc with FEOL = true; `table` = the check
generated from this table (`flow/klayout/rule_table_drc.py`), which covers every rule, so rules no
kit checker covers (hvntm.3, hvntm.6a, the 6 um latch-up distances) are checked too. The list is
the `checked_by` field of each rule; `tests/test_layout.py` keeps this table equal to it.

| rule id | kit rule | value (um) | kind | checked by |
|---|---|---|---|---|
| nwell_width | nwell.1 | 0.84 | width | magic, mr, lydrc, table |
| nwell_space | nwell.2a | 1.27 | space | magic, mr, lydrc, table |
| hvnwell_space | hvnwell.8 (nwell.8) | 2 | separation | magic, lydrc, table |
| hvi_encl_nwell | nwell.9 (mr) | 0 | inside | mr, table |
| diff_width_hv | hvdifftap.14 (diff/tap.14) | 0.29 | width | magic, lydrc, table |
| tap_width | difftap.1 | 0.15 | width | magic, mr, lydrc, table |
| diff_space_hv | hvdifftap.15a (diff/tap.15a) | 0.3 | space | magic, lydrc, table |
| difftap_space | difftap.3 | 0.27 | space | magic, mr, lydrc, table |
| ndiff_ptap_space_hv | diff/tap.15b (magic: MV n-diffusion to MV p-tap) | 0.37 | separation | magic, table |
| pdiff_ptap_space_hv | diff/tap.20 + diff/tap.17,19 (magic: MV diffusion in N-well to P-tap) | 0.76 | separation | magic, table |
| nwell_encl_pdiff_hv | hvdifftap.17 (diff/tap.17) | 0.33 | enclosure | magic, lydrc, table |
| nwell_space_ndiff_hv | hvdifftap.18 / hvdifftap.24 | 0.43 | separation | lydrc, table |
| nwell_encl_ntap_hv | hvdifftap.19 (diff/tap.19) | 0.33 | enclosure | magic, lydrc, table |
| nwell_space_ptap_hv | hvdifftap.20 | 0.43 | separation | lydrc, table |
| hvi_encl_difftap | hvdifftap.22 | 0.18 | enclosure | lydrc, table |
| ndiff_across_ptap_hv | hvdifftap.25 | 1.07 | space_across | lydrc, table |
| hvi_width | hvi.1 | 0.6 | width | lydrc, table |
| hvi_space | hvi.2 | 0.7 | space | lydrc, table |
| hvntm_width | hvntm.1 | 0.7 | width | magic, mr, lydrc, table |
| hvntm_space | hvntm.2 | 0.7 | space | magic, mr, lydrc, table |
| hvntm_encl_ndiff | hvntm.3 | 0.185 | enclosure | table |
| hvntm_space_ptap | hvntm.6a (magic hvntm_block: p-tap grown 0.185) | 0.185 | separation | table |
| poly_width | poly.1a | 0.15 | width | magic, mr, lydrc, table |
| poly_space | poly.2 | 0.21 | space | magic, mr, lydrc, table |
| gate_length_hv | hvpoly.13 (poly.13: MV NMOS/PMOS minimum length) | 0.5 | gate_length | magic, table |
| gate_width | difftap.2 | 0.42 | gate_width | magic, lydrc, table |
| poly_endcap | poly.8 | 0.13 | extension | magic, lydrc, table |
| diff_ext_gate | poly.7 | 0.25 | extension | magic, lydrc, table |
| poly_space_diff | poly.4 | 0.075 | separation | magic, lydrc, table |
| poly_space_tap | poly.5 | 0.055 | separation | magic, lydrc, table |
| gate_space_tap | poly.6 | 0.3 | separation | magic, lydrc, table |
| licon_size | licon.1 | 0.17 | exact | magic, mr, lydrc, table |
| licon_space | licon.2 | 0.17 | space | magic, mr, lydrc, table |
| diff_encl_licon | licon.5a | 0.04 | enclosure | magic, lydrc, table |
| diff_encl_licon2 | licon.5c | 0.06 | enclosure2 | magic, table |
| tap_encl_licon2 | licon.7 | 0.12 | enclosure2 | magic, lydrc, table |
| poly_encl_licon | licon.8 | 0.05 | enclosure | magic, lydrc, table |
| poly_encl_licon2 | licon.8a | 0.08 | enclosure2 | magic, lydrc, table |
| licon_space_gate | licon.11 | 0.055 | separation | magic, lydrc, table |
| polylicon_space_diff | licon.14 | 0.19 | separation | magic, lydrc, table |
| polylicon_space_pdiff | licon.9 + psdm.5a (magic: poly contact to P-diffusion) | 0.235 | separation | magic, table |
| npc_encl_polylicon | licon.15 | 0.1 | enclosure | lydrc, table |
| npc_space_difflicon | licon.13 | 0.09 | separation | mr, lydrc, table |
| npc_width | npc.1 | 0.27 | width | mr, lydrc, table |
| npc_space | npc.2 | 0.27 | space | mr, lydrc, table |
| npc_space_gate | npc.4 | 0.09 | separation | lydrc, table |
| nsdm_width | nsdm.1 (mr nsdm.2) | 0.38 | width | mr, lydrc, table |
| nsdm_space | nsdm.1 | 0.38 | space | mr, lydrc, table |
| psdm_width | psdm.1 (mr psdm.2) | 0.38 | width | mr, lydrc, table |
| psdm_space | psdm.1 | 0.38 | space | mr, lydrc, table |
| nsdm_encl_difftap | n/psdm.5a, n/psdm.5b | 0.125 | enclosure | lydrc, table |
| psdm_encl_difftap | n/psdm.5a, n/psdm.5b | 0.125 | enclosure | lydrc, table |
| sdm_diff_space | n/psdm.7 | 0.13 | separation | lydrc, table |
| sdm_area | n/psdm.10a, n/psdm.10b | 0.265 | area | lydrc, table |
| li_width | li.1 | 0.17 | width | magic, mr, lydrc, table |
| li_space | li.3 | 0.17 | space | magic, mr, lydrc, table |
| li_encl_licon2 | li.5 | 0.08 | enclosure2 | magic, mr, lydrc, table |
| li_area | li.6 | 0.0561 | area | magic, mr, lydrc, table |
| mcon_size | ct.1 | 0.17 | exact | magic, mr, lydrc, table |
| mcon_space | ct.2 | 0.19 | space | magic, mr, lydrc, table |
| li_encl_mcon | ct.4 | 0 | inside | magic, mr, lydrc, table |
| met1_width | m1.1 | 0.14 | width | magic, mr, lydrc, table |
| met1_space | m1.2 | 0.14 | space | magic, mr, lydrc, table |
| met1_encl_mcon | m1.4 | 0.03 | enclosure | magic, mr, lydrc, table |
| met1_encl_mcon2 | m1.5 | 0.06 | enclosure2 | magic, mr, table |
| met1_area | m1.6 | 0.083 | area | magic, mr, lydrc, table |
| via1_size | via.1a | 0.15 | exact | magic, mr, lydrc, table |
| via1_space | via.2 | 0.17 | space | magic, mr, lydrc, table |
| met1_encl_via1 | via.4a | 0.055 | enclosure | magic, mr, lydrc, table |
| met1_encl_via1_2 | via.5a | 0.085 | enclosure2 | magic, mr, lydrc, table |
| met2_width | m2.1 | 0.14 | width | magic, mr, lydrc, table |
| met2_space | m2.2 | 0.14 | space | magic, mr, lydrc, table |
| met2_encl_via1 | m2.4 | 0.055 | enclosure | magic, mr, lydrc, table |
| met2_encl_via1_2 | m2.5 | 0.085 | enclosure2 | magic, mr, lydrc, table |
| latchup_ptap | LU.2 (magic: N-diff distance to P-tap; 6 um near the chip edge, 15 um inside LOWTAPDENSITY) | 6 | latchup | table |
| latchup_ntap | LU.3 (magic: P-diff distance to N-tap; 6 um near the chip edge, 15 um inside LOWTAPDENSITY) | 6 | latchup | table |
| latchup_core | LU.2/LU.3 inside LOWTAPDENSITY (the distance the Magic deck checks) | 15 | latchup | magic, table |

## Test arrangements

For every cell, `gc-cells` writes `build/arrays/<cell>/taps.{gds,mag}` (the cell between two tap
cells, top `guardcell__<cell>_taps`) and `array.{gds,mag}` (top `guardcell__<cell>_array`): one row
of tap, cell, cell, left-right mirrored cell, tap; a second row flipped on top of it sharing VPWR
and a third flipped below it sharing VGND. Where the cells between two taps would put the taps farther
apart than `[tap] max_pitch_um` (three cells wider than 7 sites each), a tap goes in after the second
cell and that cell is repeated after it, so that the row still abuts the cell with itself and with its
mirror (cplxor2_1: tap, cell, cell, tap, cell, mirrored cell, tap). For the tap cell the rows are tap,
fill, tap, mirrored tap, mirrored fill, tap. All four DRC checks run on both arrangements of every
cell, and on the staggered arrangement (docs/architecture.md), which holds every drawn cell (logic and sequential).
