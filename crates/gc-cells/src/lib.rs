//! guardcell cell generators on the row template of tech/rules.toml: the tap and fill cells, every
//! static CMOS cell from its description (cells/<cell>/cell.toml [layout] and its schematic:
//! [`desc`], drawn by [`stdcell`]), and the test arrangements (cell between taps, abutment array,
//! staggered rows).
//!
//! Every length comes from the rule table (rules and row template); device sizes come from each
//! cell's schematic. Cells are found by folder (cells/<cell>/cell.toml), never by name.

use std::collections::BTreeMap;
use std::path::Path;

use gc_geom::{worst, Cell, Library, PinDir, PinUse, Rect, Tech, Transform};

pub mod desc;
pub mod route;
pub mod stdcell;

pub use desc::{CellDesc, Kind, PREFIX};

pub(crate) fn ceil_grid(v: i64, g: i64) -> i64 {
    (v + g - 1).div_euclid(g) * g
}

/// The numbers every generator shares, derived from the rule table (nm).
#[derive(Debug, Clone)]
pub struct Geo {
    pub site_w: i64,
    pub h: i64,
    pub grid: i64,
    pub rail_w: i64,
    pub li_rail_w: i64,
    pub cut: i64,
    pub mcon: i64,
    pub nw_y: i64,
    pub imp_y: i64,
    pub tap_psdm_top: i64,
    pub tap_nsdm_bot: i64,
    pub hvntm_top: i64,
    pub hvntm_bot: i64,
    pub hvntm_ext: i64,
    pub tap_nsdm_strip: i64,
    pub tap_psdm_strip: i64,
    pub nw_side: i64,
    pub nw_top: i64,
    pub hvi_side: i64,
    pub hvi_top: i64,
    pub hvi_bot: i64,
    pub l: i64,
    pub wn: i64,
    pub wp: i64,
    pub nd_bot: i64,
    pub nd_top: i64,
    pub pd_bot: i64,
    pub pd_top: i64,
    pub sd: i64,
    pub mid: i64,
    pub endcap: i64,
    pub nlic_y0: i64,
    pub nlic_y1: i64,
    pub plic_y0: i64,
    pub plic_y1: i64,
    pub polylic_y0: i64,
    pub pad_y0: i64,
    pub pad_y1: i64,
    pub pin_y: i64,
    pub pin_w: i64,
    pub pin_h: i64,
    pub npc_encl: i64,
    pub licon_space: i64,
    pub li_encl2: i64,
    pub li_space: i64,
    pub diff_encl: i64,
    pub licon_gate: i64,
}


impl Geo {
    /// The row's numbers with the widest devices the row template allows (what the tap cell's
    /// latch-up bound must cover).
    pub fn new(t: &Tech) -> Result<Geo, String> {
        let nd_bot = Self::nd_bottom(t)?;
        let wn = t.nm(t.row.nwell_y) - t.r("nwell_space_ndiff_hv") - nd_bot;
        let pd_bot = t.nm(t.row.nwell_y) + t.r("nwell_encl_pdiff_hv");
        let (_, h) = t.site_nm();
        let wp = (h + t.nm(t.row.nwell_top_ext) - t.r("nwell_encl_pdiff_hv")).min(h - t.r("poly_endcap") - (t.r("poly_space") + 1) / 2) - pd_bot;
        Self::with_widths(t, wn, wp)
    }

    /// n-diffusion bottom: besides the HVI enclosure, half the HV diffusion spacing and half the
    /// poly spacing across a VGND-shared row, half of hvntm.2 + 2 * hvntm.3: two rows flipped to
    /// share VGND then keep their n-diffusions hvntm.2 + 2 * hvntm.3 apart, so that the HVNTM
    /// Magic regenerates (n-diffusion grown by hvntm.3, bridged and closed at hvntm.2, p-taps
    /// grown by hvntm.6a cut out) never merges across the rail. Merged blobs of diagonal
    /// neighbours were bridged over the tap cell's p-tap block, whose cut left a neck < hvntm.1.
    /// The bounds the rules set on the n-diffusion's bottom (nm above the row's bottom).
    fn nd_bounds(t: &Tech) -> [i64; 4] {
        let hvi_bot = t.nm(t.row.hvi_bottom_ext);
        [
            t.r("hvi_encl_difftap") - hvi_bot,
            t.r("diff_space_hv") / 2,
            t.r("poly_endcap") + (t.r("poly_space") + 1) / 2,
            (t.r("hvntm_space") + 2 * t.r("hvntm_encl_ndiff") + 1) / 2,
        ]
    }

    /// The n-diffusion's bottom: the largest of the bounds the rules set on it (the binding rule), on grid.
    fn nd_bottom(t: &Tech) -> Result<i64, String> {
        let grid = t.nm(t.meta.grid_um);
        Ok(ceil_grid(worst::greatest(&Self::nd_bounds(t), "the n-diffusion bottom's binding rule")?, grid))
    }

    /// The row's numbers for one cell's device widths (nm): n-row and p-row widths.
    pub fn with_widths(t: &Tech, wn: i64, wp: i64) -> Result<Geo, String> {
        let (site_w, h) = t.site_nm();
        let grid = t.nm(t.meta.grid_um);
        let row = &t.row;
        let li_rail_w = t.nm(row.rails.li_width);
        let cut = t.r("licon_size");
        let mcon = t.r("mcon_size");
        let l = t.r("gate_length_hv");
        let endcap = t.r("poly_endcap");
        let hvi_bot = t.nm(row.hvi_bottom_ext);
        let hvntm_encl = t.r("hvntm_encl_ndiff");
        let nd_bot = Self::nd_bottom(t)?;
        let nd_top = nd_bot + wn;
        let nw_y = t.nm(row.nwell_y);
        let ck = |ok: bool, what: &str| -> Result<(), String> {
            if ok { Ok(()) } else { Err(format!("{}: row template violates {}", t.file.display(), what)) }
        };
        ck(nd_top + t.r("nwell_space_ndiff_hv") <= nw_y, "nwell_space_ndiff_hv (row.nwell.y too low for the nfet)")?;
        let pd_bot = nw_y + t.r("nwell_encl_pdiff_hv");
        let pd_top = pd_bot + wp;
        ck(pd_top + endcap + (t.r("poly_space") + 1) / 2 <= h, "poly_space across the VPWR rail (p-row devices too wide)")?;
        ck(pd_top + t.r("nwell_encl_pdiff_hv") <= h + t.nm(row.nwell_top_ext), "nwell_encl_pdiff_hv at the top of a row (p-row devices too wide)")?;
        ck(wn >= t.r("gate_width") && wp >= t.r("gate_width"), "gate_width (device narrower than the rule)")?;
        let sd = t.r("diff_ext_gate").max(t.r("licon_space_gate") + cut + t.r("diff_encl_licon"));
        let mid = t.r("diff_ext_gate").max(2 * t.r("licon_space_gate") + cut);
        let li_space = t.r("li_space");
        let li_encl2 = t.r("li_encl_licon2");
        let diff_encl2 = t.r("diff_encl_licon2");
        let li_rail_top = li_rail_w / 2;
        let nlic_y0 = (nd_bot + diff_encl2).max(li_rail_top + li_space + li_encl2);
        let nlic_y1 = nd_top - diff_encl2;
        let polylic_y0 = nd_top + t.r("polylicon_space_diff").max(t.r("npc_encl_polylicon") + t.r("npc_space_gate"));
        ck(polylic_y0 + cut + t.r("polylicon_space_pdiff") <= pd_bot, "polylicon_space_pdiff")?;
        ck(polylic_y0 + cut + t.r("npc_encl_polylicon") + t.r("npc_space_gate") <= pd_bot, "npc_space_gate (pfet)")?;
        // signal pins: the lowest pin track whose mcon clears the poly contact
        let signal_track = (row.pins.tracks.0..=row.pins.tracks.1)
            .find(|&k| t.met1_track_y(k) - mcon / 2 >= polylic_y0 + cut)
            .ok_or_else(|| format!("{}: no pin track above the poly contacts (row.pins.tracks)", t.file.display()))?;
        let pin_y = t.met1_track_y(signal_track);
        let pad_y0 = polylic_y0 - li_encl2;
        let pad_y1 = (pin_y + mcon / 2).max(polylic_y0 + cut + li_encl2);
        ck(pin_y - mcon / 2 >= polylic_y0 + cut, "pin mcon must not stack on the poly licon")?;
        let plic_y0 = (pd_bot + diff_encl2).max(pad_y1 + li_space + li_encl2);
        let plic_y1 = pd_top - diff_encl2;
        ck(plic_y1 - plic_y0 >= cut, "no room for a pfet contact")?;
        ck(nlic_y1 - nlic_y0 >= cut, "no room for an nfet contact")?;
        // pins must clear the rails and the neighbouring tracks
        let pin_h = t.nm(row.pins.height);
        let rail_w = t.nm(row.rails.width);
        ck(pin_y - pin_h / 2 - rail_w / 2 >= t.r("met1_space"), "met1_space pin to VGND rail")?;
        // drawn HVNTM: the n-channel band, hvntm.3 around the n-diffusion; rows sharing VGND keep
        // their bands hvntm.2 apart (2 * hvntm_bot), away from the p-diffusion (hvntm.5 = hvntm.3)
        let hvntm_top = t.nm(row.hvntm_top);
        let hvntm_bot = nd_bot - hvntm_encl;
        ck(hvntm_top >= nd_top + hvntm_encl, "hvntm_encl_ndiff (row.hvntm.top below the n-diffusion + hvntm.3)")?;
        ck(hvntm_top + hvntm_encl <= pd_bot, "row.hvntm.top too close to the p-diffusion (hvntm.5)")?;
        ck(2 * hvntm_bot >= t.r("hvntm_space"), "hvntm_space across a VGND-shared row")?;
        // tap implants: strips along both rails as wide as the implant width rule, the same implant
        // as every logic cell has at that rail, so that implant holes of tap cells in rows sharing a
        // rail never meet at a corner, whatever their offset
        let tap_nsdm_strip = t.r("nsdm_width");
        let tap_psdm_strip = t.r("psdm_width");
        let imp_y = t.nm(row.implant_y);
        let (tps_top, tns_bot) = (t.nm(row.tap_psdm_top), t.nm(row.tap_nsdm_bottom));
        ck(tps_top - tap_nsdm_strip >= t.r("psdm_width") && tps_top + t.r("psdm_space") <= imp_y, "row.implant.tap_psdm_top (tap psdm band)")?;
        ck(h - tap_psdm_strip - tns_bot >= t.r("nsdm_width") && imp_y + t.r("nsdm_space") <= tns_bot, "row.implant.tap_nsdm_bottom (tap nsdm band)")?;
        ck(nd_top + t.r("nsdm_encl_difftap") <= imp_y && imp_y + t.r("psdm_encl_difftap") <= pd_bot, "row.implant.y")?;
        Ok(Geo {
            site_w,
            h,
            grid,
            rail_w,
            li_rail_w,
            cut,
            mcon,
            nw_y,
            imp_y,
            tap_psdm_top: t.nm(row.tap_psdm_top),
            tap_nsdm_bot: t.nm(row.tap_nsdm_bottom),
            hvntm_top,
            hvntm_bot,
            hvntm_ext: t.nm(row.hvntm_side_ext),
            tap_nsdm_strip,
            tap_psdm_strip,
            nw_side: t.nm(row.nwell_side_ext),
            nw_top: t.nm(row.nwell_top_ext),
            hvi_side: t.nm(row.hvi_side_ext),
            hvi_top: t.nm(row.hvi_top_ext),
            hvi_bot,
            l,
            wn,
            wp,
            nd_bot,
            nd_top,
            pd_bot,
            pd_top,
            sd,
            mid,
            endcap,
            nlic_y0,
            nlic_y1,
            plic_y0,
            plic_y1,
            polylic_y0,
            pad_y0,
            pad_y1,
            pin_y,
            pin_w: t.nm(row.pins.width),
            pin_h,
            npc_encl: t.r("npc_encl_polylicon"),
            licon_space: t.r("licon_space"),
            li_encl2,
            li_space,
            diff_encl: t.r("diff_encl_licon"),
            licon_gate: t.r("licon_space_gate"),
        })
    }

    /// Contact cuts (y0, y1) stacked from y0 upward while they fit below y1max.
    pub fn cuts(&self, y0: i64, y1max: i64) -> Vec<(i64, i64)> {
        let mut v = vec![];
        let mut y = y0;
        while y + self.cut <= y1max {
            v.push((y, y + self.cut));
            y += self.cut + self.licon_space;
        }
        v
    }
}

pub struct Gen<'a> {
    pub t: &'a Tech,
    pub g: Geo,
    /// every cell of the library by folder name (cells/<cell>/cell.toml)
    pub cells: BTreeMap<String, CellDesc>,
}

impl<'a> Gen<'a> {
    /// The generator for the cells found under `cells_dir` (one folder per cell).
    pub fn new(t: &'a Tech, cells_dir: &Path) -> Result<Gen<'a>, String> {
        let mut cells = BTreeMap::new();
        for short in desc::cell_folders(cells_dir)? {
            cells.insert(short.clone(), CellDesc::load(cells_dir, &short)?);
        }
        let taps: Vec<&String> = cells.values().filter(|d| d.kind == Kind::Tap).map(|d| &d.short).collect();
        if taps != vec![&t.tap.cell] {
            return Err(format!("{}: the tap cells are {:?}; tech/rules.toml [tap] cell says {}", cells_dir.display(), taps, t.tap.cell));
        }
        if !cells.values().any(|d| d.kind == Kind::Fill) {
            return Err(format!("{}: no fill cell (kind = \"fill\")", cells_dir.display()));
        }
        Ok(Gen { t, g: Geo::new(t)?, cells })
    }

    /// Folder names of the cells of one kind.
    pub fn of_kind(&self, k: Kind) -> Vec<String> {
        self.cells.values().filter(|d| d.kind == k).map(|d| d.short.clone()).collect()
    }

    /// Folder names of the cells drawn from a plan (logic and sequential).
    pub fn drawn(&self) -> Vec<String> {
        self.cells.values().filter(|d| d.kind.drawn()).map(|d| d.short.clone()).collect()
    }

    fn desc(&self, short: &str) -> Result<&CellDesc, String> {
        self.cells
            .get(short)
            .ok_or_else(|| format!("unknown cell `{}` (cells found: {})", short, self.cells.keys().cloned().collect::<Vec<_>>().join(", ")))
    }

    /// Rails, wells, implants, boundary, power labels and properties common to every cell.
    pub(crate) fn frame(&self, name: &str, sites: i64, kind: Kind) -> Cell {
        let g = &self.g;
        let t = self.t;
        let w = sites * g.site_w;
        let mut c = Cell::new(format!("{}{}", PREFIX, name));
        c.boundary = Some(Rect::new(0, 0, w, g.h));
        let rl = &t.row.rails;
        // met1 and li1 rails, mcon at every site centre (met2 track x)
        for y in [0, g.h] {
            c.rect(&rl.layer, Rect::new(0, y - g.rail_w / 2, w, y + g.rail_w / 2));
            c.rect(&rl.li_layer, Rect::new(0, y - g.li_rail_w / 2, w, y + g.li_rail_w / 2));
            for k in 0..sites {
                c.rect(&rl.via_layer, Rect::centred(t.pin_track_x(k), y, g.mcon, g.mcon));
            }
        }
        // wells and the thick-oxide marker
        let nwell = Rect::new(-g.nw_side, g.nw_y, w + g.nw_side, g.h + g.nw_top);
        c.rect("nwell", nwell);
        let pwell = Rect::new(0, 0, w, g.nw_y);
        c.rect("pwell", pwell);
        c.rect("hvi", Rect::new(-g.hvi_side, -g.hvi_bot, w + g.hvi_side, g.h + g.hvi_top));
        match kind {
            Kind::Logic | Kind::Sequential | Kind::Fill => {
                c.rect("nsdm", Rect::new(0, 0, w, g.imp_y));
                c.rect("psdm", Rect::new(0, g.imp_y, w, g.h));
                c.rect("hvntm", Rect::new(-g.hvntm_ext, g.hvntm_bot, w + g.hvntm_ext, g.hvntm_top));
            }
            Kind::Tap => {
                c.rect("nsdm", Rect::new(0, 0, w, g.tap_nsdm_strip));
                c.rect("psdm", Rect::new(0, g.tap_nsdm_strip, w, g.tap_psdm_top));
                c.rect("nsdm", Rect::new(0, g.tap_nsdm_bot, w, g.h - g.tap_psdm_strip));
                c.rect("psdm", Rect::new(0, g.h - g.tap_psdm_strip, w, g.h));
            }
        }
        let lef_class = match kind {
            Kind::Logic | Kind::Sequential => "CORE",
            Kind::Fill => "CORE SPACER",
            Kind::Tap => "CORE WELLTAP",
        };
        c.prop("LEFclass", lef_class);
        c.prop("LEFsite", &t.row.site.name);
        c.prop("LEFsymmetry", "X Y");
        c
    }

    /// Power pins in the kit's order: VGND VNB VPB VPWR after the inputs.
    pub(crate) fn power_pins(&self, c: &mut Cell, first: u32, with_bulk: bool) -> u32 {
        let g = &self.g;
        let w = c.boundary.unwrap().x1;
        let rl = &self.t.row.rails.layer;
        let mut i = first;
        c.pin("VGND", rl, Rect::new(0, -g.rail_w / 2, w, g.rail_w / 2), i, PinDir::Inout, PinUse::Ground);
        i += 1;
        if with_bulk {
            c.pin("VNB", "pwell", Rect::new(0, 0, w, g.nw_y), i, PinDir::Inout, PinUse::Ground);
            i += 1;
            c.pin("VPB", "nwell", Rect::new(0, g.nw_y, w, g.h), i, PinDir::Inout, PinUse::Power);
            i += 1;
        }
        c.pin("VPWR", rl, Rect::new(0, g.h - g.rail_w / 2, w, g.h + g.rail_w / 2), i, PinDir::Inout, PinUse::Power);
        i + 1
    }

    pub(crate) fn signal_pin(&self, c: &mut Cell, name: &str, x: i64, idx: u32, dir: PinDir) {
        let g = &self.g;
        let pl = &self.t.row.pins.layer;
        let r = Rect::centred(x, g.pin_y, g.pin_w, g.pin_h);
        c.rect(pl, r);
        c.rect("mcon", Rect::centred(x, g.pin_y, g.mcon, g.mcon));
        c.pin(name, pl, r, idx, dir, PinUse::Signal);
    }

    pub fn tap(&self) -> Result<Cell, String> {
        let g = &self.g;
        let t = self.t;
        let sites = t.tap.width_sites;
        let w = sites * g.site_w;
        let mut c = self.frame(&t.tap.cell, sites, Kind::Tap);
        // p-tap: clear of the neighbours' hvntm, inside psdm (above the nsdm strip at the VGND edge)
        let px0 = g.hvntm_ext + t.r("hvntm_space_ptap");
        let py0 = g.nd_bot.max(g.tap_nsdm_strip + t.r("psdm_encl_difftap"));
        let ptap = Rect::new(px0, py0, w - px0, g.tap_psdm_top - t.r("psdm_encl_difftap"));
        c.rect("tap", ptap);
        let cx = w / 2;
        let tenc = t.r("tap_encl_licon2");
        let pcuts = g.cuts(ptap.y0 + tenc, ptap.y1 - tenc);
        for (a, b) in &pcuts {
            c.rect("licon1", Rect::new(cx - g.cut / 2, *a, cx - g.cut / 2 + g.cut, *b));
        }
        c.rect("li1", Rect::new(cx - g.cut / 2, 0, cx - g.cut / 2 + g.cut, pcuts.last().unwrap().1 + g.li_encl2));
        // n-tap: inside the nwell by nwell_encl_ntap_hv (also at a row end), inside nsdm
        let nx0 = t.r("nwell_encl_ntap_hv") - g.nw_side;
        let ny1 = (g.h + g.nw_top - t.r("nwell_encl_ntap_hv")).min(g.h - g.tap_psdm_strip - t.r("nsdm_encl_difftap"));
        let ntap = Rect::new(nx0, g.tap_nsdm_bot + t.r("nsdm_encl_difftap"), w - nx0, ny1);
        c.rect("tap", ntap);
        // cuts from the top down
        let ncuts = g.cuts(ntap.y0 + tenc, ntap.y1 - tenc);
        let shift = (ntap.y1 - tenc) - ncuts.last().unwrap().1;
        for (a, b) in &ncuts {
            c.rect("licon1", Rect::new(cx - g.cut / 2, a + shift, cx - g.cut / 2 + g.cut, b + shift));
        }
        c.rect("li1", Rect::new(cx - g.cut / 2, ncuts[0].0 + shift - g.li_encl2, cx - g.cut / 2 + g.cut, g.h));
        // the tap policy's vertical latch-up offset bounds the real one
        let lu_dy = t.nm(t.tap.lu_dy_um);
        let dy_p = g.nd_top - pcuts.last().unwrap().1;
        let dy_n = (ncuts[0].0 + shift) - g.pd_bot;
        lu_offset_within(dy_p, dy_n, lu_dy)?;
        self.power_pins(&mut c, 1, false);
        // the wells the taps tie are part of the rails' ports (Magic's LEF lists them): back them
        // with pin shapes and labels too, as the logic cells' VNB/VPB are
        c.pin("VGND", "pwell", Rect::new(0, 0, w, g.nw_y), 1, PinDir::Inout, PinUse::Ground);
        c.pin("VPWR", "nwell", Rect::new(0, g.nw_y, w, g.h), 2, PinDir::Inout, PinUse::Power);
        Ok(c)
    }

    pub fn fill(&self, d: &CellDesc) -> Result<Cell, String> {
        let mut c = self.frame(&d.short, d.width_sites, Kind::Fill);
        self.power_pins(&mut c, 1, true);
        Ok(c)
    }

    /// The library's fill cell (the first of kind fill), which the arrangements use.
    pub fn fill_cell(&self) -> Result<Cell, String> {
        let f = self.of_kind(Kind::Fill);
        self.cell(&f[0])
    }

    /// One cell of the library, drawn from its description.
    pub fn cell(&self, short: &str) -> Result<Cell, String> {
        let d = self.desc(short)?;
        match d.kind {
            Kind::Tap => self.tap(),
            Kind::Fill => self.fill(d),
            Kind::Logic | Kind::Sequential => self.static_cell(d),
        }
    }
}

/// One placement in a row: cell and whether it is mirrored left-right.
type Slot<'c> = (&'c Cell, bool);

fn place_row(top: &mut Cell, slots: &[Slot], row: &str, flip: bool, dy: i64) {
    let mut x = 0;
    for (k, (c, mirror)) in slots.iter().enumerate() {
        let w = c.boundary.unwrap().width();
        let t = Transform { sx: if *mirror { -1 } else { 1 }, sy: if flip { -1 } else { 1 }, dx: if *mirror { x + w } else { x }, dy };
        top.place(&c.name, &format!("{}_{}", row, k), t);
        x += w;
    }
}

/// A row of `cells` with tap cells at both ends, and, where the cells between two taps would hold the taps
/// farther apart than the tap policy allows (`[tap] max_pitch_um`), a tap cell between two of them after which
/// the last cell before it is repeated, so that every pair of neighbours in `cells` still abuts somewhere.
fn tapped_row<'c>(gen: &Gen, tap: &'c Cell, cells: &[Slot<'c>]) -> Vec<Slot<'c>> {
    let tap_w = tap.boundary.unwrap().width();
    let max_run = gen.t.nm(gen.t.tap.max_pitch_um) - tap_w;
    let mut row: Vec<Slot> = vec![(tap, false)];
    let mut run = 0;
    for (k, s) in cells.iter().enumerate() {
        let w = s.0.boundary.unwrap().width();
        if run > 0 && run + w > max_run {
            row.push((tap, false));
            let prev = cells[k - 1];
            row.push(prev);
            run = prev.0.boundary.unwrap().width();
        }
        row.push(*s);
        run += w;
    }
    row.push((tap, false));
    row
}

/// The cell between two tap cells (top `<name>_taps`) and the abutment array (top
/// `<name>_array`): the cell beside itself and beside its left-right mirror, tap cells at both
/// ends, in three rows: row 0, row 1 flipped on top of it (sharing VPWR) and row -1 flipped
/// below it (sharing VGND). For the tap cell: taps and fill.
pub fn arrangements(gen: &Gen, short: &str) -> Result<(Library, Library), String> {
    let tap = gen.tap()?;
    let fill = gen.fill_cell()?;
    let cell = gen.cell(short)?;
    let name = cell.name.clone();
    let h = gen.g.h;
    let kind = gen.desc(short)?.kind;
    let is_tap = kind == Kind::Tap;

    let mut taps_lib = Library::new(format!("{}_taps", name));
    let mut top = Cell::new(format!("{}_taps", name));
    place_row(&mut top, &[(&tap, false), (&cell, false), (&tap, false)], "r0", false, 0);
    taps_lib.add(top);
    taps_lib.add(tap.clone());
    if !is_tap {
        taps_lib.add(cell.clone());
    }

    let mut arr_lib = Library::new(format!("{}_array", name));
    let mut top = Cell::new(format!("{}_array", name));
    let slots: Vec<Slot> = if is_tap {
        vec![(&tap, false), (&fill, false), (&tap, false), (&tap, true), (&fill, true), (&tap, false)]
    } else {
        tapped_row(gen, &tap, &[(&cell, false), (&cell, false), (&cell, true)])
    };
    place_row(&mut top, &slots, "r0", false, 0);
    place_row(&mut top, &slots, "r1", true, 2 * h);
    place_row(&mut top, &slots, "rm1", true, 0);
    arr_lib.add(top);
    arr_lib.add(tap.clone());
    if is_tap || kind == Kind::Fill {
        arr_lib.add(fill.clone());
    }
    if !is_tap {
        arr_lib.add(cell.clone());
    }
    Ok((taps_lib, arr_lib))
}

/// Relative .mag paths of the leaf cells as seen from build/arrays/<cell>/.
pub fn subcell_paths(lib: &Library) -> BTreeMap<String, String> {
    lib.cells
        .iter()
        .filter(|c| c.boundary.is_some())
        .map(|c| (c.name.clone(), format!("../../cells/{}", c.name.trim_start_matches(PREFIX))))
        .collect()
}

/// The tap cell's latch-up check: the larger of its vertical diffusion-to-contact offsets (p-tap to n-diffusion,
/// n-tap to p-diffusion, nm) is within the tap policy's bound `lu_dy` (nm).
fn lu_offset_within(dy_p: i64, dy_n: i64, lu_dy: i64) -> Result<(), String> {
    let worst = worst::greatest(&[dy_p, dy_n], "the tap's latch-up offset")?;
    if worst > lu_dy {
        return Err(format!("tap.lu_dy_um {lu_dy} nm < diffusion-to-contact offset {worst} nm (p {dy_p}, n {dy_n})"));
    }
    Ok(())
}

/// Greatest common divisor (site counts).
fn gcd(a: i64, b: i64) -> i64 {
    if b == 0 { a } else { gcd(b, a % b) }
}

/// Width of a cell in sites.
fn sites_of(gen: &Gen, c: &Cell) -> i64 {
    c.boundary.unwrap().width() / gen.g.site_w
}

/// The staggered arrangement (top `<name>_stagger`): four rows, flipped to share VGND and VPWR,
/// whose tap cells do not line up. Row r0 (unflipped) and row r2 (unflipped, two rows up) hold the
/// cell beside a tap cell on both sides, unmirrored and mirrored, repeating every p0 = tap + cell
/// sites (for the tap and fill cells the cell beside the taps is the fill cell). Rows rm1 (below
/// r0, sharing its VGND) and r1 (above r0, sharing its VPWR and r2's VGND) are partner rows: tap
/// cells every p1 sites (p1 coprime to p0, room for the widest drawn cell), and after each tap one
/// drawn cell (logic or sequential) of the library, fill in between. Partner unit j holds drawn cell
/// number j / p0 (each drawn cell for p0 units in a row), plain right after its tap for even j,
/// mirrored right before the next tap for odd j. As p1 and p0 are coprime, any p0 consecutive partner
/// units put their taps at every site offset from the taps of r0/r2, so every drawn cell of the library lands at
/// every offset: every cell sits beside a tap and diagonally across both rails from a tap and from
/// the other cells, in every relative position. Fixed pattern, no randomness. Every row starts and
/// ends with a tap.
pub fn stagger(gen: &Gen, short: &str) -> Result<Library, String> {
    let tap = gen.tap()?;
    let fill = gen.fill_cell()?;
    let logic: Vec<Cell> = gen.drawn().iter().map(|s| gen.cell(s)).collect::<Result<_, _>>()?;
    if logic.is_empty() {
        return Err("stagger: the library has no logic or sequential cell".into());
    }
    let cell = gen.cell(short)?;
    let name = cell.name.clone();
    let h = gen.g.h;
    let is_logic = gen.desc(short)?.kind.drawn();
    let x: &Cell = if is_logic { &cell } else { &fill };
    let tap_s = sites_of(gen, &tap);
    let p0 = tap_s + sites_of(gen, x);
    let widest = sites_of(gen, worst::greatest_by(logic.iter(), |c| sites_of(gen, c), "stagger: the widest drawn cell")?);
    let mut p1 = (p0 + 1).max(tap_s + widest);
    while gcd(p1, p0) != 1 {
        p1 += 1;
    }
    let units = logic.len() as i64 * p0; // partner units: every (offset mod p0, logic cell) pair once
    let len = units * p1; // sites before the closing tap; r0 holds len / p0 units
    let main_row = |first_mirror: bool| -> Vec<Slot> {
        let mut v: Vec<Slot> = vec![];
        for k in 0..(len / p0) {
            v.push((&tap, false));
            v.push((x, (k % 2 == 0) == first_mirror));
        }
        v.push((&tap, false));
        v
    };
    // rot shifts the partner units of row r1 against those of rm1 by one logic cell
    let partner_row = |rot: usize| -> Vec<Slot> {
        let mut v: Vec<Slot> = vec![];
        for j in 0..units as usize {
            let c = &logic[(j / p0 as usize + rot) % logic.len()];
            let (m, after) = (j % 2 == 1, j % 2 == 0);
            let nfill = p1 - tap_s - sites_of(gen, c);
            v.push((&tap, false));
            if !after {
                for _ in 0..nfill {
                    v.push((&fill, false));
                }
            }
            v.push((c, m));
            if after {
                for _ in 0..nfill {
                    v.push((&fill, false));
                }
            }
        }
        v.push((&tap, false));
        v
    };
    let mut lib = Library::new(format!("{}_stagger", name));
    let mut top = Cell::new(format!("{}_stagger", name));
    place_row(&mut top, &partner_row(0), "rm1", true, 0);
    place_row(&mut top, &main_row(false), "r0", false, 0);
    place_row(&mut top, &partner_row(1), "r1", true, 2 * h);
    place_row(&mut top, &main_row(true), "r2", false, 2 * h);
    lib.add(top);
    lib.add(tap.clone());
    lib.add(fill.clone());
    for c in logic {
        lib.add(c);
    }
    Ok(lib)
}

#[cfg(test)]
mod tests {
    use super::{lu_offset_within, Geo};
    use gc_geom::Tech;

    #[test]
    fn the_n_diffusion_bottom_meets_every_bound() {
        // the binding rule is the largest bound: every bound holds at nd_bottom (the least would break the others)
        let t = Tech::load(std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tech/rules.toml")).unwrap();
        let nd = Geo::nd_bottom(&t).unwrap();
        let bounds = Geo::nd_bounds(&t);
        assert!(bounds.iter().any(|b| *b != bounds[0]), "the bounds differ, so the sense matters");
        for b in bounds {
            assert!(nd >= b, "nd_bottom {nd} below the bound {b}");
        }
    }

    #[test]
    fn the_tap_latch_up_offset_is_the_larger_in_both_orders() {
        assert!(lu_offset_within(300, 500, 400).is_err());
        assert!(lu_offset_within(500, 300, 400).is_err());
        assert!(lu_offset_within(300, 400, 400).is_ok());
        assert!(lu_offset_within(400, 300, 400).is_ok());
        let e = lu_offset_within(100, 401, 400).unwrap_err();
        assert!(e.contains("401"), "{e}");
    }
}
