//! guardcell cell generators: tap_2, fill_1, inv_1, nand2_1 on the row template of
//! tech/rules.toml, and the test arrangements (cell between taps, abutment array).
//!
//! Every length comes from the rule table (rules and row template); the only numbers held here
//! are the device sizes, which are design choices:
//!
//! | cell    | nfet (g5v0d10v5)                          | pfet (g5v0d10v5)            | sites |
//! |---------|-------------------------------------------|-----------------------------|-------|
//! | inv_1   | 1 x W 0.75 L 0.5                          | 1 x W 1.5 L 0.5             | 3     |
//! | nand2_1 | 2 in series W 0.75 L 0.5, B nearest Y     | 2 in parallel W 1.5 L 0.5   | 5     |
//!
//! nand2_1 stack: VGND - [gate A] - n0 - [gate B] - Y, so the nfet gated by B has its drain on Y.

use std::collections::BTreeMap;

use gc_geom::{Cell, Library, PinDir, PinUse, Rect, Tech, Transform};

pub const PREFIX: &str = "guardcell__";
/// nfet width (um) of every cell of this issue.
pub const WN_UM: f64 = 0.75;
/// pfet width (um).
pub const WP_UM: f64 = 1.5;
/// Cells in build order.
pub const CELLS: &[&str] = &["tap_2", "fill_1", "inv_1", "nand2_1"];

/// Device list of a cell, for the report and for helper B's schematics.
pub fn device_table() -> Vec<(&'static str, &'static str)> {
    vec![
        ("inv_1", "XMN0 Y A VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5; XMP0 Y A VPWR VPB pfet_g5v0d10v5 w=1.5 l=0.5"),
        ("nand2_1", "XMN0 n0 A VGND VNB nfet w=0.75 l=0.5; XMN1 Y B n0 VNB nfet w=0.75 l=0.5; XMP0 Y A VPWR VPB pfet w=1.5 l=0.5; XMP1 Y B VPWR VPB pfet w=1.5 l=0.5"),
    ]
}

fn ceil_grid(v: i64, g: i64) -> i64 {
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
    pub fn new(t: &Tech) -> Result<Geo, String> {
        let (site_w, h) = t.site_nm();
        let grid = t.nm(t.meta.grid_um);
        let row = &t.row;
        let li_rail_w = t.nm(row.rails.li_width);
        let cut = t.r("licon_size");
        let mcon = t.r("mcon_size");
        let l = t.r("gate_length_hv");
        let wn = t.nm(WN_UM);
        let wp = t.nm(WP_UM);
        let endcap = t.r("poly_endcap");
        let hvi_bot = t.nm(row.hvi_bottom_ext);
        // n-diffusion bottom: besides the HVI enclosure, half the HV diffusion spacing and half the
        // poly spacing across a VGND-shared row, half of hvntm.2 + 2 * hvntm.3: two rows flipped to
        // share VGND then keep their n-diffusions hvntm.2 + 2 * hvntm.3 apart, so that the HVNTM
        // Magic regenerates (n-diffusion grown by hvntm.3, bridged and closed at hvntm.2, p-taps
        // grown by hvntm.6a cut out) never merges across the rail. Merged blobs of diagonal
        // neighbours were bridged over the tap cell's p-tap block, whose cut left a neck < hvntm.1.
        let hvntm_encl = t.r("hvntm_encl_ndiff");
        let nd_bot = ceil_grid(
            *[
                t.r("hvi_encl_difftap") - hvi_bot,
                t.r("diff_space_hv") / 2,
                endcap + (t.r("poly_space") + 1) / 2,
                (t.r("hvntm_space") + 2 * hvntm_encl + 1) / 2,
            ]
            .iter()
            .max()
            .unwrap(),
            grid,
        );
        let nd_top = nd_bot + wn;
        let nw_y = t.nm(row.nwell_y);
        let ck = |ok: bool, what: &str| -> Result<(), String> {
            if ok { Ok(()) } else { Err(format!("{}: row template violates {}", t.file.display(), what)) }
        };
        ck(nd_top + t.r("nwell_space_ndiff_hv") <= nw_y, "nwell_space_ndiff_hv (row.nwell.y too low for the nfet)")?;
        let pd_bot = nw_y + t.r("nwell_encl_pdiff_hv");
        let pd_top = pd_bot + wp;
        ck(pd_top + endcap + (t.r("poly_space") + 1) / 2 <= h, "poly_space across the VPWR rail")?;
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

#[derive(Clone, Copy, PartialEq, Eq, Debug)]
enum Kind {
    Logic,
    Fill,
    Tap,
}

pub struct Gen<'a> {
    pub t: &'a Tech,
    pub g: Geo,
}

impl<'a> Gen<'a> {
    pub fn new(t: &'a Tech) -> Result<Gen<'a>, String> {
        Ok(Gen { t, g: Geo::new(t)? })
    }

    /// Rails, wells, implants, boundary, power labels and properties common to every cell.
    fn frame(&self, name: &str, sites: i64, kind: Kind) -> Cell {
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
            Kind::Logic | Kind::Fill => {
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
            Kind::Logic => "CORE",
            Kind::Fill => "CORE SPACER",
            Kind::Tap => "CORE WELLTAP",
        };
        c.prop("LEFclass", lef_class);
        c.prop("LEFsite", &t.row.site.name);
        c.prop("LEFsymmetry", "X Y");
        c
    }

    /// Power pins in the kit's order: VGND VNB VPB VPWR after the inputs.
    fn power_pins(&self, c: &mut Cell, first: u32, with_bulk: bool) -> u32 {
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

    fn signal_pin(&self, c: &mut Cell, name: &str, x: i64, idx: u32, dir: PinDir) {
        let g = &self.g;
        let pl = &self.t.row.pins.layer;
        let r = Rect::centred(x, g.pin_y, g.pin_w, g.pin_h);
        c.rect(pl, r);
        c.rect("mcon", Rect::centred(x, g.pin_y, g.mcon, g.mcon));
        c.pin(name, pl, r, idx, dir, PinUse::Signal);
    }

    /// A vertical contact column on diffusion: cuts at x0..x0+cut between y0 and y1max, and the
    /// li1 strip over them (li.5 enclosure above and below). Returns the li strip.
    fn contact_column(&self, c: &mut Cell, x0: i64, y0: i64, y1max: i64) -> Rect {
        let g = &self.g;
        let cuts = g.cuts(y0, y1max);
        assert!(!cuts.is_empty(), "{}: no room for a contact at x={}", c.name, x0);
        for (a, b) in &cuts {
            c.rect("licon1", Rect::new(x0, *a, x0 + g.cut, *b));
        }
        Rect::new(x0, cuts[0].0 - g.li_encl2, x0 + g.cut, cuts.last().unwrap().1 + g.li_encl2)
    }

    /// Poly contact for a gate input at x (the pin's met2-track x): licon, npc, li pad up to the
    /// pin mcon, met1 pin.
    fn gate_input(&self, c: &mut Cell, name: &str, x: i64, idx: u32) {
        let g = &self.g;
        let lic = Rect::new(x - g.cut / 2, g.polylic_y0, x - g.cut / 2 + g.cut, g.polylic_y0 + g.cut);
        c.rect("licon1", lic);
        c.rect("npc", lic.grow(g.npc_encl));
        c.rect("li1", Rect::new(lic.x0, g.pad_y0, lic.x1, g.pad_y1));
        self.signal_pin(c, name, x, idx, PinDir::Input);
    }

    pub fn tap(&self) -> Cell {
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
        assert!(dy_p <= lu_dy && dy_n <= lu_dy, "tap.lu_dy_um {} < diffusion-to-contact offset {} / {}", lu_dy, dy_p, dy_n);
        self.power_pins(&mut c, 1, false);
        c
    }

    pub fn fill(&self) -> Cell {
        let mut c = self.frame("fill_1", 1, Kind::Fill);
        self.power_pins(&mut c, 1, true);
        c
    }

    pub fn inv(&self) -> Cell {
        let g = &self.g;
        let t = self.t;
        let sites = 3;
        let w = sites * g.site_w;
        let mut c = self.frame("inv_1", sites, Kind::Logic);
        let dw = g.sd + g.l + g.sd;
        let x0 = ceil_grid((w - dw) / 2, g.grid);
        let gx0 = x0 + g.sd;
        c.rect("diff", Rect::new(x0, g.nd_bot, x0 + dw, g.nd_top));
        c.rect("diff", Rect::new(x0, g.pd_bot, x0 + dw, g.pd_top));
        c.rect("poly", Rect::new(gx0, g.nd_bot - g.endcap, gx0 + g.l, g.pd_top + g.endcap));
        // source (left) and drain (right) contact columns
        let sx = x0 + g.diff_encl;
        let dx = x0 + dw - g.diff_encl - g.cut;
        let s_n = self.contact_column(&mut c, sx, g.nlic_y0, g.nlic_y1);
        let s_p = self.contact_column(&mut c, sx, g.plic_y0, g.plic_y1);
        let d_n = self.contact_column(&mut c, dx, g.nlic_y0, g.nlic_y1);
        let d_p = self.contact_column(&mut c, dx, g.plic_y0, g.plic_y1);
        c.rect("li1", Rect::new(s_n.x0, 0, s_n.x1, s_n.y1)); // to VGND
        c.rect("li1", Rect::new(s_p.x0, s_p.y0, s_p.x1, g.h)); // to VPWR
        // output Y: one li strip from the nfet drain to the pfet drain, widened to the pin x
        let yx = t.pin_track_x(2);
        c.rect("li1", Rect::new(d_n.x0, d_n.y0, (yx + g.mcon / 2).max(d_n.x1), d_p.y1));
        // input A on the gate
        let ax = t.pin_track_x(1);
        assert!(ax - g.cut / 2 >= gx0 + t.r("poly_encl_licon") && ax + g.cut / 2 <= gx0 + g.l - t.r("poly_encl_licon"));
        self.gate_input(&mut c, "A", ax, 1);
        let n = self.power_pins(&mut c, 2, true);
        self.signal_pin(&mut c, "Y", yx, n, PinDir::Output);
        c
    }

    pub fn nand2(&self) -> Cell {
        let g = &self.g;
        let t = self.t;
        let sites = 5;
        let w = sites * g.site_w;
        let mut c = self.frame("nand2_1", sites, Kind::Logic);
        let dw = g.sd + g.l + g.mid + g.l + g.sd;
        let x0 = ceil_grid((w - dw) / 2, g.grid);
        let ga = x0 + g.sd; // gate A x0
        let gb = ga + g.l + g.mid; // gate B x0
        c.rect("diff", Rect::new(x0, g.nd_bot, x0 + dw, g.nd_top));
        c.rect("diff", Rect::new(x0, g.pd_bot, x0 + dw, g.pd_top));
        for gx in [ga, gb] {
            c.rect("poly", Rect::new(gx, g.nd_bot - g.endcap, gx + g.l, g.pd_top + g.endcap));
        }
        let lx = x0 + g.diff_encl; // left contact column
        let mx = ga + g.l + g.licon_gate; // middle (pfet only)
        let rx = x0 + dw - g.diff_encl - g.cut; // right contact column
        // nfet: VGND on the left, Y on the right (B nearest Y), no contact on the inner node n0
        let l_n = self.contact_column(&mut c, lx, g.nlic_y0, g.nlic_y1);
        let r_n = self.contact_column(&mut c, rx, g.nlic_y0, g.nlic_y1);
        c.rect("li1", Rect::new(l_n.x0, 0, l_n.x1, l_n.y1));
        c.rect("li1", r_n);
        // pfet: VPWR left and right, Y in the middle
        let l_p = self.contact_column(&mut c, lx, g.plic_y0, g.plic_y1);
        let m_p = self.contact_column(&mut c, mx, g.plic_y0, g.plic_y1);
        let r_p = self.contact_column(&mut c, rx, g.plic_y0, g.plic_y1);
        c.rect("li1", Rect::new(l_p.x0, l_p.y0, l_p.x1, g.h));
        c.rect("li1", Rect::new(r_p.x0, r_p.y0, r_p.x1, g.h));
        // Y: middle pfet strip down past the inner node, then across to the nfet drain strip
        let yx = t.pin_track_x(2);
        assert_eq!(m_p.cx(), yx, "nand2_1: middle pfet contact must sit on the Y pin track");
        let jy1 = r_n.y1;
        let jy0 = jy1 - t.r("li_width");
        c.rect("li1", Rect::new(m_p.x0, jy0, m_p.x1, m_p.y1));
        c.rect("li1", Rect::new(m_p.x0, jy0, r_n.x1, jy1));
        let ax = t.pin_track_x(1);
        let bx = t.pin_track_x(3);
        let pe = t.r("poly_encl_licon");
        assert!(ax - g.cut / 2 >= ga + pe && ax + g.cut / 2 <= ga + g.l - pe, "nand2_1: A contact off gate A");
        assert!(bx - g.cut / 2 >= gb + pe && bx + g.cut / 2 <= gb + g.l - pe, "nand2_1: B contact off gate B");
        assert!(g.pad_y0 - jy1 >= g.li_space, "nand2_1: Y li too close to the B pad");
        self.gate_input(&mut c, "A", ax, 1);
        self.gate_input(&mut c, "B", bx, 2);
        let n = self.power_pins(&mut c, 3, true);
        self.signal_pin(&mut c, "Y", yx, n, PinDir::Output);
        c
    }

    pub fn cell(&self, short: &str) -> Result<Cell, String> {
        match short {
            s if s == self.t.tap.cell => Ok(self.tap()),
            "fill_1" => Ok(self.fill()),
            "inv_1" => Ok(self.inv()),
            "nand2_1" => Ok(self.nand2()),
            _ => Err(format!("unknown cell `{}` (known: {})", short, CELLS.join(", "))),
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

/// The cell between two tap cells (top `<name>_taps`) and the abutment array (top
/// `<name>_array`): the cell beside itself and beside its left-right mirror, tap cells at both
/// ends, in three rows: row 0, row 1 flipped on top of it (sharing VPWR) and row -1 flipped
/// below it (sharing VGND). For the tap cell: taps and fill.
pub fn arrangements(gen: &Gen, short: &str) -> Result<(Library, Library), String> {
    let tap = gen.tap();
    let fill = gen.fill();
    let cell = gen.cell(short)?;
    let name = cell.name.clone();
    let h = gen.g.h;
    let is_tap = short == gen.t.tap.cell;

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
        vec![(&tap, false), (&cell, false), (&cell, false), (&cell, true), (&tap, false)]
    };
    place_row(&mut top, &slots, "r0", false, 0);
    place_row(&mut top, &slots, "r1", true, 2 * h);
    place_row(&mut top, &slots, "rm1", true, 0);
    arr_lib.add(top);
    arr_lib.add(tap.clone());
    if is_tap || short == "fill_1" {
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
/// sites (for tap_2 and fill_1 the cell beside the taps is fill_1). Rows rm1 (below r0, sharing its
/// VGND) and r1 (above r0, sharing its VPWR and r2's VGND) are partner rows: tap cells every p1
/// sites (p1 coprime to p0, room for the widest logic cell), and after each tap one logic cell of
/// the library (inv_1, nand2_1, plain and mirrored, right after the tap or right before the next
/// one), fill_1 in between. As p1 and p0 are coprime, the partner rows' taps land at every site
/// offset from the taps of r0/r2, each logic kind at each offset (4 * p0 partner units), so every
/// cell sits beside a tap and diagonally across both rails from a tap and from the other cells,
/// in every relative position. Fixed pattern, no randomness. Every row starts and ends with a tap.
pub fn stagger(gen: &Gen, short: &str) -> Result<Library, String> {
    let tap = gen.tap();
    let fill = gen.fill();
    let inv = gen.inv();
    let nand = gen.nand2();
    let cell = gen.cell(short)?;
    let name = cell.name.clone();
    let h = gen.g.h;
    let is_logic = short != gen.t.tap.cell && short != "fill_1";
    let x: &Cell = if is_logic { &cell } else { &fill };
    let tap_s = sites_of(gen, &tap);
    let p0 = tap_s + sites_of(gen, x);
    let widest = sites_of(gen, &inv).max(sites_of(gen, &nand));
    let mut p1 = (p0 + 1).max(tap_s + widest);
    while gcd(p1, p0) != 1 {
        p1 += 1;
    }
    // partner kinds: (cell, mirrored, right after the tap (else right before the next tap))
    let kinds: [(&Cell, bool, bool); 4] = [(&inv, false, true), (&nand, true, false), (&inv, true, false), (&nand, false, true)];
    let units = 4 * p0; // partner units: every (offset mod p0, kind) pair once (p0 odd or coprime to 4)
    let len = units * p1; // sites before the closing tap; r0 holds len / p0 = 4 * p1 units
    let main_row = |first_mirror: bool| -> Vec<Slot> {
        let mut v: Vec<Slot> = vec![];
        for k in 0..(len / p0) {
            v.push((&tap, false));
            v.push((x, (k % 2 == 0) == first_mirror));
        }
        v.push((&tap, false));
        v
    };
    let partner_row = |rot: usize| -> Vec<Slot> {
        let mut v: Vec<Slot> = vec![];
        for j in 0..units as usize {
            let (c, m, after) = kinds[(j + rot) % 4];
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
    if p0 % 2 == 0 {
        return Err(format!("stagger {}: p0 = {} sites must be odd to cover every (offset, kind) pair", short, p0));
    }
    let mut lib = Library::new(format!("{}_stagger", name));
    let mut top = Cell::new(format!("{}_stagger", name));
    place_row(&mut top, &partner_row(0), "rm1", true, 0);
    place_row(&mut top, &main_row(false), "r0", false, 0);
    place_row(&mut top, &partner_row(2), "r1", true, 2 * h);
    place_row(&mut top, &main_row(true), "r2", false, 2 * h);
    lib.add(top);
    lib.add(tap.clone());
    lib.add(fill.clone());
    lib.add(inv.clone());
    lib.add(nand.clone());
    Ok(lib)
}
