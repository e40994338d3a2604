//! The static CMOS generator: draws a cell from its plan (crate::desc) on the row template.
//!
//! Columns: the gates are poly stripes shared by the n and the p row; between two gates a slot
//! 0.28 um wide (two licon.11 spaces and a contact), 0.325 where the neighbours' device widths differ
//! (poly.7 + poly.4: the wider diffusion steps down before the narrower gate), 0.265 at the row ends,
//! 2 x 0.265 + the HV diffusion space where a row breaks its diffusion. The columns are centred in the
//! cell. n devices stand on the n-diffusion bottom, p devices hang from the p-diffusion top.
//!
//! A plan with `[layout.route]` is wired by crate::route from here on; the rest of this file is the
//! generator's own li1 routing for plans without one.
//!
//! Routing is in li1 only, in three places that never meet another net's contacts by construction:
//! - the n lane: a 0.17 li band at the top of the n contact columns, joining one net's n contacts
//!   (and its spine) across gates and uncontacted diffusion; a VGND column under it loses its top
//!   contacts, since it only needs to reach the rail below;
//! - the p lane: the same at the bottom of the p contact columns (VPWR columns lose bottom contacts);
//! - a spine: a vertical li strip on one of the net's contact columns through the gap between the
//!   rows, joining its n side to its p side and carrying the output pin.
//! The generator tries every spine column of every net, cheapest first (fewest contacts removed,
//! shortest lanes), then places the pins on met1 track 5 at site centres, and keeps the first
//! arrangement whose li1 shapes of different nets keep li.3 apart. The DRC steps check the result.

use std::collections::BTreeMap;

use gc_geom::{Cell, PinDir, Rect};

use crate::desc::{CellDesc, Plan, Slot, GROUND, POWER};
use crate::{ceil_grid, Gen, Geo};

#[derive(Clone, Copy, PartialEq, Eq, Debug)]
pub(crate) enum Side {
    N,
    P,
}

/// A contact column on one row.
#[derive(Clone, Debug)]
pub(crate) struct Col {
    pub side: Side,
    /// the slot it sits in
    pub slot: usize,
    pub x0: i64,
    pub net: String,
    pub cuts: Vec<(i64, i64)>,
}

/// One net's route: its lanes and its spine column.
#[derive(Clone, Debug)]
struct Route {
    net: String,
    n_lane: Option<(i64, i64)>,
    p_lane: Option<(i64, i64)>,
    spine_x: Option<i64>,
    cost: i64,
}

pub(crate) struct Frame<'g> {
    pub g: &'g Geo,
    pub cut: i64,
    pub li_w: i64,
    pub li_space: i64,
    /// top of a full n contact column's li, bottom of a full p contact column's li
    pub nli_top: i64,
    pub pli_bot: i64,
}

impl<'g> Frame<'g> {
    fn n_lane_band(&self) -> (i64, i64) {
        (self.nli_top - self.li_w, self.nli_top)
    }
    fn p_lane_band(&self) -> (i64, i64) {
        (self.pli_bot, self.pli_bot + self.li_w)
    }
    pub(crate) fn col_li(&self, c: &Col) -> Option<Rect> {
        let g = self.g;
        let (a, b) = (c.cuts.first()?.0, c.cuts.last()?.1);
        let mut r = Rect::new(c.x0, a - g.li_encl2, c.x0 + self.cut, b + g.li_encl2);
        if c.net == GROUND {
            r.y0 = 0;
        }
        if c.net == POWER {
            r.y1 = g.h;
        }
        Some(r)
    }
}

/// Euclidean spacing between two rects (0 when they touch or overlap), squared.
fn gap2(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    dx * dx + dy * dy
}

/// First pair of li shapes of different nets closer than `space`.
fn li_conflict<'a>(shapes: &'a [(String, Rect)], space: i64) -> Option<(&'a (String, Rect), &'a (String, Rect))> {
    for i in 0..shapes.len() {
        for j in (i + 1)..shapes.len() {
            if shapes[i].0 != shapes[j].0 && gap2(&shapes[i].1, &shapes[j].1) < space * space {
                return Some((&shapes[i], &shapes[j]));
            }
        }
    }
    None
}

fn product(lists: &[Vec<Route>]) -> Vec<Vec<Route>> {
    let mut out: Vec<Vec<Route>> = vec![vec![]];
    for l in lists {
        let mut next = Vec::new();
        for prefix in &out {
            for r in l {
                let mut p = prefix.clone();
                p.push(r.clone());
                next.push(p);
            }
        }
        out = next;
    }
    out
}

/// A placed signal pin: its site-centre x and the li1 (and poly contact) joining it to its net.
#[derive(Clone, Debug)]
struct PinPlace {
    name: String,
    x: i64,
    li: Rect,
    polylicon: Option<Rect>,
}

impl<'a> Gen<'a> {
    /// Draw a logic cell from its description.
    pub fn static_cell(&self, d: &CellDesc) -> Result<Cell, String> {
        let plan: &Plan = d.plan.as_ref().ok_or_else(|| format!("{}: no [layout] plan", d.file.display()))?;
        let t = self.t;
        let ctx = |m: String| format!("{}: [layout]: {m}", d.file.display());
        // the row's geometry for its widest devices: n devices stand on the n-diffusion bottom, p devices hang
        // from the p-diffusion top, so narrower ones open the gap between the rows
        // the widest devices the row template allows (self.g is the row for them)
        for (row, key, max) in [(&plan.n, "layout.n", self.g.wn), (&plan.p, "layout.p", self.g.wp)] {
            for (i, w) in row.w_um.iter().enumerate() {
                let why = if t.nm(*w) > max {
                    format!("wider than the row allows ({:.3} um)", max as f64 / 1000.0)
                } else if t.nm(*w) < t.r("gate_width") {
                    format!("narrower than gate_width ({} um)", t.rule("gate_width").value)
                } else {
                    continue;
                };
                return Err(format!("{}: {key}: gate {} has a device of w={w} um in {}, {why}", d.file.display(), i + 1, d.schematic.display()));
            }
        }
        // a routing plan names tracks: its cell stands on the row template of the widest devices (poly contact row,
        // p-diffusion top, contact bands), so that a plan outlives a change of sizing; the diffusion and the
        // contacts follow the devices
        let g = if plan.route.is_some() { self.g.clone() } else { Geo::with_widths(t, t.nm(plan.n.w_max().map_err(|e| ctx(e))?), t.nm(plan.p.w_max().map_err(|e| ctx(e))?)).map_err(|e| ctx(e))? };
        let wn: Vec<i64> = plan.n.w_um.iter().map(|w| t.nm(*w)).collect();
        let wp: Vec<i64> = plan.p.w_um.iter().map(|w| t.nm(*w)).collect();
        let l = t.nm(plan.l_um);
        if l < t.r("gate_length_hv") {
            return Err(ctx(format!("l = {} um is below gate_length_hv", plan.l_um)));
        }
        let cut = g.cut;
        let pe = t.r("poly_encl_licon");
        if l - 2 * pe < cut {
            return Err(ctx("the gate is too short for a poly contact".into()));
        }
        let dspace = t.r("diff_space_hv");
        let ng = plan.gates.len();
        // slot widths (both rows): row ends, between gates, or a diffusion break on either row
        let breaks = |k: usize| matches!(plan.n.slots[k], Slot::Break(..)) || matches!(plan.p.slots[k], Slot::Break(..));
        // between two devices of different widths the wider one's diffusion reaches poly.7 past its gate and
        // steps down poly.4 before the narrower one's gate (whose poly runs on beside it)
        let ext = t.r("diff_ext_gate");
        let step = ext + t.r("poly_space_diff");
        let differ = |k: usize| wn[k - 1] != wn[k] || wp[k - 1] != wp[k];
        let slot_w: Vec<i64> = (0..=ng)
            .map(|k| {
                if k == 0 || k == ng {
                    g.sd
                } else if breaks(k) {
                    2 * g.sd + dspace
                } else if differ(k) {
                    g.mid.max(step)
                } else {
                    g.mid
                }
            })
            .collect();
        let dw: i64 = slot_w.iter().sum::<i64>() + ng as i64 * l;
        let w = d.width_sites * g.site_w;
        let margin = ceil_grid((dspace + 1) / 2, g.grid);
        let x0 = ceil_grid((w - dw) / 2, g.grid);
        if x0 < margin {
            return Err(format!(
                "{}: width_sites: the columns need {:.3} um plus {:.3} um at each side, more than {} sites ({:.3} um)",
                d.file.display(),
                dw as f64 / 1000.0,
                margin as f64 / 1000.0,
                d.width_sites,
                w as f64 / 1000.0
            ));
        }
        let mut slot_x = vec![0i64; ng + 1];
        let mut gate_x = vec![0i64; ng];
        let mut x = x0;
        for k in 0..=ng {
            slot_x[k] = x;
            x += slot_w[k];
            if k < ng {
                gate_x[k] = x;
                x += l;
            }
        }
        let x_end = x;

        let mut c = self.frame(&d.short, d.width_sites, crate::Kind::Logic);
        // diffusion (split at breaks) and gates: n devices from the n-diffusion bottom up, p devices from the
        // p-diffusion top down; a piece whose devices share one width is one rectangle
        for (row, ws, base, up) in [(&plan.n, &wn, g.nd_bot, true), (&plan.p, &wp, g.pd_top, false)] {
            let mut start = (x0, 0usize);
            let mut pieces = vec![];
            for k in 1..ng {
                if let Slot::Break(..) = row.slots[k] {
                    pieces.push((start.0, start.1, k - 1, slot_x[k] + g.sd));
                    start = (slot_x[k] + g.sd + dspace, k);
                }
            }
            pieces.push((start.0, start.1, ng - 1, x_end));
            for (xs, ga, gb, xe) in pieces {
                let span = |h: i64| if up { (base, base + h) } else { (base - h, base) };
                if ws[ga..=gb].iter().all(|w| *w == ws[ga]) {
                    let (y0, y1) = span(ws[ga]);
                    c.rect("diff", Rect::new(xs, y0, xe, y1));
                    continue;
                }
                // (x0, x1, width) along the piece, left to right
                let mut iv: Vec<(i64, i64, i64)> = vec![(xs, gate_x[ga], ws[ga])];
                for k in ga..=gb {
                    iv.push((gate_x[k], gate_x[k] + l, ws[k]));
                    let x1 = if k == gb { xe } else { gate_x[k + 1] };
                    let xa = gate_x[k] + l;
                    if k == gb || ws[k] == ws[k + 1] {
                        iv.push((xa, x1, ws[k]));
                    } else if ws[k] > ws[k + 1] {
                        iv.push((xa, xa + ext, ws[k]));
                        iv.push((xa + ext, x1, ws[k + 1]));
                    } else {
                        iv.push((xa, x1 - ext, ws[k]));
                        iv.push((x1 - ext, x1, ws[k + 1]));
                    }
                }
                let mut merged: Vec<(i64, i64, i64)> = vec![];
                for v in iv {
                    match merged.last_mut() {
                        Some(m) if m.2 == v.2 && m.1 == v.0 => m.1 = v.1,
                        _ => merged.push(v),
                    }
                }
                // outline: along the base, then back over the steps
                let edge = |h: i64| if up { base + h } else { base - h };
                let mut pts = vec![(xs, base), (xe, base)];
                for &(a, b, h) in merged.iter().rev() {
                    pts.push((b, edge(h)));
                    pts.push((a, edge(h)));
                }
                c.polygon("diff", pts);
            }
        }
        for &gx in &gate_x {
            c.rect("poly", Rect::new(gx, g.nd_bot - g.endcap, gx + l, g.pd_top + g.endcap));
        }
        // contact columns: cuts in the band both neighbouring devices' diffusion covers
        let mut cols: Vec<Col> = Vec::new();
        let encl2 = t.r("diff_encl_licon2");
        for (side, row, ws) in [(Side::N, &plan.n, &wn), (Side::P, &plan.p, &wp)] {
            let cuts_for = |w: i64| match side {
                Side::N => g.cuts(g.nlic_y0, g.nlic_y1.min(g.nd_bot + w - encl2)),
                Side::P => g.cuts(g.plic_y0.max(g.pd_top - w + encl2), g.plic_y1),
            };
            for k in 0..=ng {
                let wl = if k > 0 { ws[k - 1] } else { ws[0] };
                let wr = if k < ng { ws[k] } else { ws[ng - 1] };
                let places: Vec<(i64, &String, i64)> = match &row.slots[k] {
                    Slot::Single(n) if k == 0 => vec![(slot_x[k] + g.diff_encl, n, wr)],
                    Slot::Single(n) if k == ng => vec![(slot_x[k] + slot_w[k] - g.diff_encl - cut, n, wl)],
                    Slot::Single(n) => vec![(slot_x[k] + ceil_grid((slot_w[k] - cut) / 2, g.grid), n, wl.min(wr))],
                    Slot::Break(a, b) => {
                        vec![(slot_x[k] + g.sd - g.diff_encl - cut, a, wl), (slot_x[k] + g.sd + dspace + g.diff_encl, b, wr)]
                    }
                };
                for (cx, net, w) in places {
                    if plan.contacted.contains(net) {
                        let mut cuts = cuts_for(w);
                        if cuts.is_empty() {
                            return Err(ctx(format!("no room for a diffusion contact in slot {k} of the {} row", if side == Side::N { "n" } else { "p" })));
                        }
                        // a cut limit keeps the cuts nearest the row's rail
                        if let Some(&m) = plan.cuts.get(&(side == Side::N, k)) {
                            if side == Side::N {
                                cuts.truncate(m);
                            } else {
                                cuts.drain(..cuts.len().saturating_sub(m));
                            }
                        }
                        cols.push(Col { side, slot: k, x0: cx, net: net.clone(), cuts });
                    }
                }
            }
        }
        let fr = Frame {
            g: &g,
            cut,
            li_w: t.r("li_width"),
            li_space: g.li_space,
            nli_top: g.cuts(g.nlic_y0, g.nlic_y1).last().unwrap().1 + g.li_encl2,
            pli_bot: g.plic_y0 - g.li_encl2,
        };
        if plan.route.is_some() {
            // the contact columns of the two pieces at a diffusion break (where `places` above puts them)
            let side_x: Vec<Option<(i64, i64)>> = (0..=ng)
                .map(|k| breaks(k).then(|| (slot_x[k] + g.sd - g.diff_encl - cut, slot_x[k] + g.sd + dspace + g.diff_encl)))
                .collect();
            self.planned(&mut c, d, plan, &fr, cols, &gate_x, side_x, l)?;
            return Ok(c);
        }
        // candidate routes per signal net
        let mut nets: Vec<String> = cols.iter().map(|c| c.net.clone()).filter(|n| n != GROUND && n != POWER).collect();
        nets.extend(d.outputs.iter().cloned());
        nets.sort();
        nets.dedup();
        let mut cand: Vec<Vec<Route>> = Vec::new();
        for net in &nets {
            let n_x: Vec<i64> = cols.iter().filter(|c| &c.net == net && c.side == Side::N).map(|c| c.x0).collect();
            let p_x: Vec<i64> = cols.iter().filter(|c| &c.net == net && c.side == Side::P).map(|c| c.x0).collect();
            if n_x.is_empty() && p_x.is_empty() {
                return Err(ctx(format!("output `{net}` has no contact on either row")));
            }
            let needs_spine = (!n_x.is_empty() && !p_x.is_empty()) || d.outputs.contains(net);
            let spines: Vec<Option<i64>> = if needs_spine {
                let mut v: Vec<i64> = n_x.iter().chain(p_x.iter()).copied().collect();
                v.sort();
                v.dedup();
                v.into_iter().map(Some).collect()
            } else {
                vec![None]
            };
            let mut routes = Vec::new();
            for s in spines {
                let lane = |xs: &Vec<i64>| -> Option<(i64, i64)> {
                    if xs.is_empty() {
                        return None;
                    }
                    let mut v = xs.clone();
                    v.extend(s);
                    let (a, b) = (*v.iter().min().unwrap(), *v.iter().max().unwrap());
                    if a == b {
                        None
                    } else {
                        Some((a, b + cut))
                    }
                };
                let (nl, pl) = (lane(&n_x), lane(&p_x));
                // contacts a lane takes from the power columns it passes
                let taken = |ln: Option<(i64, i64)>, side: Side, pw: &str| -> i64 {
                    ln.map_or(0, |(a, b)| {
                        cols.iter()
                            .filter(|c| c.side == side && c.net == pw && c.x0 + cut + fr.li_space > a && c.x0 < b + fr.li_space)
                            .count() as i64
                    })
                };
                let len = nl.map_or(0, |(a, b)| b - a) + pl.map_or(0, |(a, b)| b - a);
                let cost = 100_000 * (taken(nl, Side::N, GROUND) + taken(pl, Side::P, POWER)) + len;
                routes.push(Route { net: net.clone(), n_lane: nl, p_lane: pl, spine_x: s, cost });
            }
            routes.sort_by_key(|r| r.cost);
            cand.push(routes);
        }
        let mut combos = product(&cand);
        combos.sort_by_key(|rs| rs.iter().map(|r| r.cost).sum::<i64>());
        let mut last_err = String::from("no arrangement tried");
        for rs in &combos {
            match self.try_routes(d, plan, &fr, &cols, rs, &gate_x, l) {
                Ok((li, pins, cols2)) => {
                    self.draw_static(&mut c, d, &g, &cols2, &li, &pins);
                    return Ok(c);
                }
                Err(e) => last_err = e,
            }
        }
        Err(ctx(format!("cannot route the cell in li1: {last_err}")))
    }

    /// One arrangement: shorten power columns under lanes, collect every li shape, place the pins.
    #[allow(clippy::too_many_arguments)]
    fn try_routes(
        &self,
        d: &CellDesc,
        plan: &Plan,
        fr: &Frame,
        cols: &[Col],
        rs: &[Route],
        gate_x: &[i64],
        l: i64,
    ) -> Result<(Vec<(String, Rect)>, Vec<PinPlace>, Vec<Col>), String> {
        let g = fr.g;
        let cut = fr.cut;
        let (nb0, nb1) = fr.n_lane_band();
        let (pb0, pb1) = fr.p_lane_band();
        let mut cols: Vec<Col> = cols.to_vec();
        // the li rails first (power nets): checked against, never drawn here (the frame draws them)
        let w = d.width_sites * g.site_w;
        let mut li: Vec<(String, Rect)> = vec![
            (GROUND.into(), Rect::new(0, -g.li_rail_w / 2, w, g.li_rail_w / 2)),
            (POWER.into(), Rect::new(0, g.h - g.li_rail_w / 2, w, g.h + g.li_rail_w / 2)),
        ];
        for r in rs {
            for (lane, side) in [(r.n_lane, Side::N), (r.p_lane, Side::P)] {
                let Some((a, b)) = lane else { continue };
                let band = if side == Side::N { Rect::new(a, nb0, b, nb1) } else { Rect::new(a, pb0, b, pb1) };
                li.push((r.net.clone(), band));
                // power columns under the lane keep only the contacts clear of it
                for c in cols.iter_mut().filter(|c| c.side == side && c.net != r.net) {
                    let near = c.x0 + cut + fr.li_space > a && c.x0 < b + fr.li_space;
                    if !near {
                        continue;
                    }
                    match (side, c.net.as_str()) {
                        (Side::N, GROUND) => c.cuts.retain(|(_, y1)| y1 + g.li_encl2 + fr.li_space <= nb0),
                        (Side::P, POWER) => c.cuts.retain(|(y0, _)| y0 - g.li_encl2 - fr.li_space >= pb1),
                        _ => continue, // another signal net: the spacing check below rejects it
                    }
                    if c.cuts.is_empty() {
                        return Err(format!("the {} lane of {} leaves no contact on the {} column at x={}", if side == Side::N { "n" } else { "p" }, r.net, c.net, c.x0));
                    }
                }
            }
            if let Some(sx) = r.spine_x {
                let has_n = cols.iter().any(|c| c.net == r.net && c.side == Side::N);
                let has_p = cols.iter().any(|c| c.net == r.net && c.side == Side::P);
                let y0 = if has_n { nb0 } else { g.pin_y - g.mcon / 2 };
                let y1 = if has_p { pb1 } else { g.pin_y + g.mcon / 2 };
                li.push((r.net.clone(), Rect::new(sx, y0, sx + cut, y1)));
            }
        }
        for c in &cols {
            if let Some(r) = fr.col_li(c) {
                li.push((c.net.clone(), r));
            }
        }
        if let Some((a, b)) = li_conflict(&li, fr.li_space) {
            return Err(format!("li1 of {} at {:?} too close to li1 of {} at {:?}", a.0, a.1, b.0, b.1));
        }
        // pins: inputs at their gate, outputs on their spine
        struct Want {
            name: String,
            centre: i64,
            gate: Option<i64>,
            spine: Option<i64>,
        }
        let mut wants = Vec::new();
        for i in &d.inputs {
            let ks: Vec<usize> = plan.gates.iter().enumerate().filter(|(_, g)| *g == i).map(|(k, _)| k).collect();
            if ks.len() != 1 {
                return Err(format!("input {i} drives {} gate columns (the generator draws one per input)", ks.len()));
            }
            wants.push(Want { name: i.clone(), centre: gate_x[ks[0]] + l / 2, gate: Some(gate_x[ks[0]]), spine: None });
        }
        for o in &d.outputs {
            let sx = rs.iter().find(|r| &r.net == o).and_then(|r| r.spine_x).ok_or_else(|| format!("output {o} has no spine"))?;
            wants.push(Want { name: o.clone(), centre: sx + cut / 2, gate: None, spine: Some(sx) });
        }
        let sites: Vec<i64> = (0..d.width_sites).map(|k| self.t.pin_track_x(k)).collect();
        let (m0, m1) = (g.pin_y - g.mcon / 2, g.pin_y + g.mcon / 2);
        let pe = self.t.r("poly_encl_licon");
        let options = |wnt: &Want| -> Vec<PinPlace> {
            let mut xs: Vec<i64> = sites.clone();
            xs.sort_by_key(|x| ((x - wnt.centre).abs(), *x));
            let mut v = Vec::new();
            for px in xs {
                if (px - wnt.centre).abs() > 2 * g.site_w {
                    continue;
                }
                let (mx0, mx1) = (px - g.mcon / 2, px + g.mcon / 2);
                if let Some(gx) = wnt.gate {
                    // poly contact as close to the pin as the gate allows, li pad up to the pin's mcon
                    let lx = (mx0).clamp(gx + pe, gx + l - pe - cut);
                    let lic = Rect::new(lx, g.polylic_y0, lx + cut, g.polylic_y0 + cut);
                    let pad = Rect::new(lx.min(mx0), g.pad_y0, (lx + cut).max(mx1), g.pad_y1);
                    v.push(PinPlace { name: wnt.name.clone(), x: px, li: pad, polylicon: Some(lic) });
                } else if let Some(sx) = wnt.spine {
                    let wide = Rect::new(sx.min(mx0), m0, (sx + cut).max(mx1), m1);
                    v.push(PinPlace { name: wnt.name.clone(), x: px, li: wide, polylicon: None });
                }
            }
            v
        };
        let opts: Vec<Vec<PinPlace>> = wants.iter().map(options).collect();
        fn dfs(k: usize, opts: &[Vec<PinPlace>], li: &mut Vec<(String, Rect)>, chosen: &mut Vec<PinPlace>, space: i64) -> bool {
            if k == opts.len() {
                return true;
            }
            for o in &opts[k] {
                if chosen.iter().any(|c| c.x == o.x) {
                    continue;
                }
                if li.iter().any(|(n, r)| n != &o.name && gap2(r, &o.li) < space * space) {
                    continue;
                }
                li.push((o.name.clone(), o.li));
                chosen.push(o.clone());
                if dfs(k + 1, opts, li, chosen, space) {
                    return true;
                }
                chosen.pop();
                li.pop();
            }
            false
        }
        let mut chosen = Vec::new();
        if !dfs(0, &opts, &mut li, &mut chosen, fr.li_space) {
            return Err("no site-centre place on the pin track for every pin".into());
        }
        Ok((li.split_off(2), chosen, cols))
    }

    fn draw_static(&self, c: &mut Cell, d: &CellDesc, g: &Geo, cols: &[Col], li: &[(String, Rect)], pins: &[PinPlace]) {
        for col in cols {
            for (a, b) in &col.cuts {
                c.rect("licon1", Rect::new(col.x0, *a, col.x0 + g.cut, *b));
            }
        }
        for (_, r) in li {
            c.rect("li1", *r);
        }
        // one NPC band over all poly contacts (separate ones could fall closer than npc.2)
        let lics: Vec<Rect> = pins.iter().filter_map(|p| p.polylicon).collect();
        if let Some(first) = lics.first() {
            let band = lics.iter().fold(*first, |a, b| a.union(b));
            c.rect("npc", band.grow(g.npc_encl));
        }
        for r in &lics {
            c.rect("licon1", *r);
        }
        let by_name: BTreeMap<&str, &PinPlace> = pins.iter().map(|p| (p.name.as_str(), p)).collect();
        let mut idx = 1u32;
        for i in &d.inputs {
            self.signal_pin(c, i, by_name[i.as_str()].x, idx, PinDir::Input);
            idx += 1;
        }
        idx = self.power_pins(c, idx, true);
        for o in &d.outputs {
            self.signal_pin(c, o, by_name[o.as_str()].x, idx, PinDir::Output);
            idx += 1;
        }
    }
}
