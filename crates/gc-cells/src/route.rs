//! Planned routing: a cell whose plan has `[layout.route]` is wired exactly as the plan says, on a grid of named
//! places, by this generic code (no per-cell code):
//!
//! - columns: `s<k>` is the contact column of slot k (0 = the left row end), `g<k>` the poly contact column of
//!   gate k (1 = the leftmost gate); every gate gets a poly contact in the one poly contact row between the
//!   diffusion rows, centred on its gate; where a row breaks its diffusion at slot k, `s<k>l` and `s<k>r` are the
//!   contact columns of the left and right pieces (the same x on both rows) and `s<k>` the centred contact of the
//!   row that does not break there;
//! - levels on a column: `n` / `p` the slot's n / p diffusion contact, `gate` the gate's poly contact, `t<k>`
//!   met1 track k of the row (row.pins.tracks);
//! - segments, per net: `li1 <col> <level> <level>` a vertical li1 strip, `met1 t<k> <col> <col>` met1 along a
//!   track, `met1 <col> t<k> t<k>` met1 up a column. An mcon joins li1 and met1 of the net wherever both cover
//!   a (column, track) place and one of them ends there; a diffusion contact loses the cuts under such an mcon.
//!
//! Before drawing, the plan is checked against the rule table: li1, met1 and mcon of different nets keep their
//! spacing (measured square, as Magic does at corners), each net's li1 and met1 pieces keep the minimum area, no
//! mcon sits on a poly contact, and every terminal of a net (its contacts, its gates, its pin) is joined. A plan
//! that fails stops with `<file>: layout.route.<net>: <what>`. Signal pins are met1 pads on a met1 segment of
//! their net, at a site centre (a met2 track), where they keep met1 spacing to every other net.

use std::collections::BTreeMap;

use gc_geom::{worst, Cell, PinDir, PinUse, Rect};

use crate::desc::{CellDesc, ColRef, Level, Plan, Seg, Slot, GROUND, POWER};
use crate::stdcell::{Col, Frame, Side};
use crate::{ceil_grid, Gen};

#[derive(Clone, Copy, PartialEq, Eq, Debug)]
enum Lay {
    Li,
    M1,
    Mcon,
}

/// A shape with its net and where it comes from (for messages).
#[derive(Clone, Debug)]
struct Sh {
    lay: Lay,
    net: String,
    r: Rect,
    what: String,
}

/// Gap between two rects measured square (the larger of the x and y gaps; 0 when they touch or overlap).
fn gap_sq(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    worst::greater(dx, dy)
}

/// Do two rects share more than a point (overlap, or touch along an edge)?
fn joined(a: &Rect, b: &Rect) -> bool {
    let ox = a.x1.min(b.x1) - a.x0.max(b.x0);
    let oy = a.y1.min(b.y1) - a.y0.max(b.y0);
    ox >= 0 && oy >= 0 && (ox > 0 || oy > 0)
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x1.min(b.x1) > a.x0.max(b.x0) && a.y1.min(b.y1) > a.y0.max(b.y0)
}

/// Area of the union of rects (nm^2), by coordinate compression.
fn union_area(rs: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rs.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rs.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let mut a = 0;
    for i in 0..xs.len().saturating_sub(1) {
        for j in 0..ys.len().saturating_sub(1) {
            let (cx, cy) = (xs[i] + xs[i + 1], ys[j] + ys[j + 1]);
            if rs.iter().any(|r| r.contains_pt2(cx, cy)) {
                a += (xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]);
            }
        }
    }
    a
}

fn find(p: &mut [usize], i: usize) -> usize {
    let mut i = i;
    while p[i] != i {
        p[i] = p[p[i]];
        i = p[i];
    }
    i
}

/// Connected pieces of a set of shapes (same layer joined when they touch; an mcon joins the li1 and met1 it overlaps).
fn components(shapes: &[&Sh]) -> Vec<usize> {
    let n = shapes.len();
    let mut p: Vec<usize> = (0..n).collect();
    for i in 0..n {
        for j in (i + 1)..n {
            let (a, b) = (shapes[i], shapes[j]);
            let link = if a.lay == b.lay { a.lay != Lay::Mcon && joined(&a.r, &b.r) } else { (a.lay == Lay::Mcon || b.lay == Lay::Mcon) && overlaps(&a.r, &b.r) };
            if link {
                let (x, y) = (find(&mut p, i), find(&mut p, j));
                p[x] = y;
            }
        }
    }
    (0..n).map(|i| find(&mut p, i)).collect()
}

fn um(v: i64) -> String {
    format!("{:.3}", v as f64 / 1000.0)
}

/// A place of the grid: its x range (the li1 column, one cut wide).
struct Places<'a> {
    /// the centred contact column of each slot (both rows there, or the one that does not break)
    slot_x: Vec<Option<i64>>,
    /// the left and right contact columns of a slot where a row breaks its diffusion
    side_x: Vec<Option<(i64, i64)>>,
    gate_x: Vec<i64>,
    cols: &'a [Col],
    pad: (i64, i64),
}

impl Places<'_> {
    fn x0(&self, c: ColRef) -> Result<i64, String> {
        match c {
            ColRef::Slot(k) => self.slot_x[k].ok_or_else(|| {
                if self.side_x[k].is_some() {
                    format!("slot s{k} has no centred contact column (a row breaks its diffusion there: s{k}l, s{k}r)")
                } else {
                    format!("slot s{k} has no contact column (uncontacted)")
                }
            }),
            ColRef::SlotL(k) | ColRef::SlotR(k) => {
                let (l, r) = self.side_x[k].ok_or_else(|| format!("no row breaks its diffusion at slot s{k}, so it has no {c}"))?;
                Ok(if matches!(c, ColRef::SlotL(_)) { l } else { r })
            }
            ColRef::Gate(k) => Ok(self.gate_x[k - 1]),
        }
    }
    fn contact(&self, c: ColRef, side: Side) -> Option<&Col> {
        let k = match c {
            ColRef::Slot(k) | ColRef::SlotL(k) | ColRef::SlotR(k) => k,
            ColRef::Gate(_) => return None,
        };
        let x = self.x0(c).ok()?;
        self.cols.iter().find(|col| col.slot == k && col.side == side && col.x0 == x)
    }
}

/// The route's name of a contact's column (s<k>, or s<k>l / s<k>r at a diffusion break).
fn col_name(side_x: &[Option<(i64, i64)>], cc: &Col) -> String {
    let k = cc.slot;
    match side_x[k] {
        Some((l, _)) if cc.x0 == l => format!("s{k}l"),
        Some((_, r)) if cc.x0 == r => format!("s{k}r"),
        _ => format!("s{k}"),
    }
}

impl<'a> Gen<'a> {
    /// Draw the routing of a planned cell (contact columns, poly contacts, li1, mcon, met1, pins) into `c`.
    #[allow(clippy::too_many_arguments)]
    pub(crate) fn planned(
        &self,
        c: &mut Cell,
        d: &CellDesc,
        plan: &Plan,
        fr: &Frame,
        mut cols: Vec<Col>,
        gate_x: &[i64],
        side_x: Vec<Option<(i64, i64)>>,
        l: i64,
    ) -> Result<(), String> {
        let t = self.t;
        let g = fr.g;
        let cut = fr.cut;
        let route = plan.route.as_ref().unwrap();
        let file = d.file.display().to_string();
        let at = |key: &str, m: String| format!("{file}: {key}: {m}");
        let ng = plan.gates.len();
        let (tr0, tr1) = t.row.pins.tracks;
        let m1w = t.r("met1_width");
        let (e1, e2) = (t.r("met1_encl_mcon"), t.r("met1_encl_mcon2"));
        let mcon = g.mcon;
        // slot columns: one centred x per slot (n and p share it; where one row breaks, the other row's contact), and
        // the two sides of a break
        let slot_x: Vec<Option<i64>> = (0..=ng)
            .map(|k| {
                let single = |s: &Slot| matches!(s, Slot::Single(_));
                let centred: Vec<Side> = [(Side::N, &plan.n.slots[k]), (Side::P, &plan.p.slots[k])]
                    .into_iter()
                    .filter(|(_, s)| single(s))
                    .map(|(side, _)| side)
                    .collect();
                cols.iter().find(|c| c.slot == k && centred.contains(&c.side)).map(|c| c.x0)
            })
            .collect();
        // every gate's poly contact: centred on the gate, inside it by licon.8
        let pe = t.r("poly_encl_licon");
        let lic_x: Vec<i64> = gate_x.iter().map(|gx| ceil_grid(gx + (l - cut) / 2, g.grid).clamp(gx + pe, gx + l - pe - cut)).collect();
        let pad = (g.polylic_y0 - g.li_encl2, g.polylic_y0 + cut + g.li_encl2);
        let names = side_x.clone();
        let pl = Places { slot_x, side_x, gate_x: lic_x.clone(), cols: &cols, pad };
        let track_y = |k: i64| -> Result<i64, String> {
            if k < tr0 || k > tr1 {
                return Err(format!("track t{k} is not a signal track of the row (t{tr0} to t{tr1}, row.pins.tracks)"));
            }
            Ok(t.met1_track_y(k))
        };
        let level = |col: ColRef, lv: Level, net: &str| -> Result<(i64, i64), String> {
            match lv {
                Level::N | Level::P => {
                    let side = if lv == Level::N { Side::N } else { Side::P };
                    let cc = pl.contact(col, side).ok_or_else(|| {
                        let row = if side == Side::N { &plan.n } else { &plan.p };
                        match col {
                            ColRef::Slot(k) if matches!(row.slots[k], Slot::Break(..)) => {
                                format!("the {lv} row breaks its diffusion at s{k}: its contacts there are s{k}l and s{k}r")
                            }
                            _ => format!("{col} has no {lv} contact"),
                        }
                    })?;
                    if cc.net != net {
                        return Err(format!("the {lv} contact of {col} is on net {}", cc.net));
                    }
                    let r = fr.col_li(cc).unwrap();
                    Ok((r.y0, r.y1))
                }
                Level::Gate => {
                    let ColRef::Gate(k) = col else { unreachable!() };
                    if plan.gates[k - 1] != net {
                        return Err(format!("gate {k} is driven by {}", plan.gates[k - 1]));
                    }
                    Ok(pl.pad)
                }
                Level::Track(k) => {
                    let y = track_y(k)?;
                    Ok((y - mcon / 2, y + mcon / 2))
                }
            }
        };

        // the fixed shapes: rails, contact columns, poly contacts
        let w = d.width_sites * g.site_w;
        let mut shapes: Vec<Sh> = vec![];
        for (net, y) in [(GROUND, 0), (POWER, g.h)] {
            shapes.push(Sh { lay: Lay::Li, net: net.into(), r: Rect::new(0, y - g.li_rail_w / 2, w, y + g.li_rail_w / 2), what: format!("the {net} rail") });
            shapes.push(Sh { lay: Lay::M1, net: net.into(), r: Rect::new(0, y - g.rail_w / 2, w, y + g.rail_w / 2), what: format!("the {net} rail") });
            for k in 0..d.width_sites {
                shapes.push(Sh { lay: Lay::Mcon, net: net.into(), r: Rect::centred(t.pin_track_x(k), y, mcon, mcon), what: format!("the {net} rail") });
            }
        }
        let n_fixed_rails = shapes.len();
        let mut terminals: BTreeMap<String, Vec<(String, usize)>> = BTreeMap::new();
        for cc in &cols {
            let what = format!("the {} contact of {}", if cc.side == Side::N { "n" } else { "p" }, col_name(&names, cc));
            terminals.entry(cc.net.clone()).or_default().push((what.clone(), shapes.len()));
            shapes.push(Sh { lay: Lay::Li, net: cc.net.clone(), r: fr.col_li(cc).unwrap(), what });
        }
        for (k, net) in plan.gates.iter().enumerate() {
            let what = format!("the poly contact of g{}", k + 1);
            terminals.entry(net.clone()).or_default().push((what.clone(), shapes.len()));
            shapes.push(Sh { lay: Lay::Li, net: net.clone(), r: Rect::new(lic_x[k], pad.0, lic_x[k] + cut, pad.1), what });
        }
        let polylics: Vec<Rect> = lic_x.iter().map(|x| Rect::new(*x, g.polylic_y0, x + cut, g.polylic_y0 + cut)).collect();

        // the route's li1 and met1
        struct Place {
            net: String,
            col: ColRef,
            track: i64,
            key: String,
        }
        let mut ends: Vec<Place> = vec![];
        // (net, track, x range of centres) of horizontal met1, for mcons and pins
        let mut m1h: Vec<(String, i64, i64, i64, String)> = vec![];
        let mut m1v: Vec<(String, ColRef, i64, i64)> = vec![];
        let mut li_route: Vec<(String, ColRef, Rect)> = vec![];
        for (net, segs) in route {
            let key = format!("layout.route.{net}");
            if net == GROUND || net == POWER {
                return Err(at(&key, "the power nets reach their rails by themselves".into()));
            }
            for s in segs {
                let e = |m: String| at(&key, format!("`{}`: {m}", s.text));
                match s.seg {
                    Seg::Li(col, a, b) => {
                        let x = pl.x0(col).map_err(e)?;
                        let (ra, rb) = (level(col, a, net).map_err(e)?, level(col, b, net).map_err(e)?);
                        let r = Rect::new(x, ra.0.min(rb.0), x + cut, ra.1.max(rb.1));
                        for lv in [a, b] {
                            if let Level::Track(k) = lv {
                                ends.push(Place { net: net.clone(), col, track: k, key: s.text.clone() });
                            }
                        }
                        li_route.push((net.clone(), col, r));
                        shapes.push(Sh { lay: Lay::Li, net: net.clone(), r, what: format!("`{}`", s.text) });
                    }
                    Seg::Met1H(k, a, b) => {
                        let y = track_y(k).map_err(e)?;
                        let (xa, xb) = (pl.x0(a).map_err(e)? + cut / 2, pl.x0(b).map_err(e)? + cut / 2);
                        let r = Rect::new(xa.min(xb) - m1w / 2, y - m1w / 2, xa.max(xb) + m1w / 2, y + m1w / 2);
                        m1h.push((net.clone(), k, xa.min(xb), xa.max(xb), s.text.clone()));
                        for col in [a, b] {
                            ends.push(Place { net: net.clone(), col, track: k, key: s.text.clone() });
                        }
                        shapes.push(Sh { lay: Lay::M1, net: net.clone(), r, what: format!("`{}`", s.text) });
                    }
                    Seg::Met1V(col, ka, kb) => {
                        let (ya, yb) = (track_y(ka).map_err(e)?, track_y(kb).map_err(e)?);
                        let x = pl.x0(col).map_err(e)? + cut / 2;
                        let r = Rect::new(x - m1w / 2, ya.min(yb) - m1w / 2, x + m1w / 2, ya.max(yb) + m1w / 2);
                        m1v.push((net.clone(), col, ka.min(kb), ka.max(kb)));
                        for k in [ka, kb] {
                            ends.push(Place { net: net.clone(), col, track: k, key: s.text.clone() });
                        }
                        shapes.push(Sh { lay: Lay::M1, net: net.clone(), r, what: format!("`{}`", s.text) });
                    }
                }
            }
        }
        // mcons: where the net's li1 and met1 both cover a place one of them ends on
        let mut mcons: Vec<(String, Rect, bool, String)> = vec![];
        for p in &ends {
            let x = pl.x0(p.col).unwrap();
            let y = t.met1_track_y(p.track);
            let m = Rect::new(x, y - mcon / 2, x + cut, y + mcon / 2);
            if mcons.iter().any(|(n, r, _, _)| n == &p.net && *r == m) {
                continue;
            }
            let xc = x + cut / 2;
            let horiz = m1h.iter().any(|(n, k, a, b, _)| n == &p.net && *k == p.track && *a <= xc && xc <= *b);
            let vert = m1v.iter().any(|(n, col, a, b)| n == &p.net && *col == p.col && *a <= p.track && p.track <= *b);
            let li = shapes.iter().any(|s| s.lay == Lay::Li && s.net == p.net && s.r.x0 <= m.x0 && s.r.x1 >= m.x1 && s.r.y0 <= m.y0 && s.r.y1 >= m.y1);
            if (horiz || vert) && li {
                mcons.push((p.net.clone(), m, horiz, p.key.clone()));
            }
        }
        for (net, m, horiz, key) in &mcons {
            let k = format!("layout.route.{net}");
            if let Some(i) = polylics.iter().position(|r| overlaps(r, m)) {
                return Err(at(&k, format!("`{key}`: the mcon at ({}, {}) um sits on the poly contact of g{}: use another track", um(m.x0), um(m.y0), i + 1)));
            }
            // m1.5 along the met1 the mcon joins, m1.4 across it
            let pad = if *horiz { Rect::new(m.x0 - e2, m.y0 - e1, m.x1 + e2, m.y1 + e1) } else { Rect::new(m.x0 - e1, m.y0 - e2, m.x1 + e1, m.y1 + e2) };
            shapes.push(Sh { lay: Lay::Mcon, net: net.clone(), r: *m, what: format!("`{key}` (its mcon)") });
            shapes.push(Sh { lay: Lay::M1, net: net.clone(), r: pad, what: format!("`{key}` (its mcon's met1)") });
        }
        // a contact loses the cuts under an mcon of its net
        for cc in cols.iter_mut() {
            let before = cc.cuts.len();
            cc.cuts.retain(|(a, b)| !mcons.iter().any(|(n, m, _, _)| n == &cc.net && overlaps(m, &Rect::new(cc.x0, *a, cc.x0 + cut, *b))));
            if cc.cuts.is_empty() && before > 0 {
                return Err(at(&format!("layout.route.{}", cc.net), format!("the mcons on {} leave its {} contact no cut", col_name(&names, cc), if cc.side == Side::N { "n" } else { "p" })));
            }
        }

        // spacing between different nets, each layer
        let check = |shapes: &[Sh]| -> Result<(), String> {
            for (lay, rule) in [(Lay::Li, "li_space"), (Lay::M1, "met1_space"), (Lay::Mcon, "mcon_space")] {
                let space = t.r(rule);
                for i in 0..shapes.len() {
                    for j in (i + 1)..shapes.len() {
                        let (a, b) = (&shapes[i], &shapes[j]);
                        if a.lay != lay || b.lay != lay || a.net == b.net || (i < n_fixed_rails && j < n_fixed_rails) {
                            continue;
                        }
                        let gap = gap_sq(&a.r, &b.r);
                        if gap < space {
                            let routed = |s: &Sh| s.what.starts_with('`');
                            let (own, other) = if routed(a) { (a, b) } else { (b, a) };
                            let key = if routed(own) { format!("layout.route.{}", own.net) } else { "layout.route".into() };
                            let desc = |s: &Sh| if routed(s) { format!("{} of layout.route.{}", s.what, s.net) } else { format!("{} ({})", s.what, s.net) };
                            let layer = match lay {
                                Lay::Li => "li1",
                                Lay::M1 => "met1",
                                Lay::Mcon => "mcon",
                            };
                            return Err(at(
                                &key,
                                format!("{} comes {} um from {} on {layer}; {rule} is {} um", if routed(own) { own.what.clone() } else { desc(own) }, um(gap), desc(other), t.rule(rule).value),
                            ));
                        }
                    }
                }
            }
            Ok(())
        };
        check(&shapes)?;

        // every terminal of a net joined, each piece large enough
        let nets: Vec<String> = terminals.keys().cloned().collect();
        let pin_nets: Vec<&String> = d.inputs.iter().chain(d.outputs.iter()).collect();
        for net in nets.iter().filter(|n| *n != GROUND && *n != POWER) {
            let key = format!("layout.route.{net}");
            let mine: Vec<&Sh> = shapes.iter().filter(|s| &s.net == net).collect();
            let comp = components(&mine);
            let idx: BTreeMap<usize, usize> = shapes.iter().enumerate().filter(|(_, s)| &s.net == net).map(|(i, _)| i).enumerate().map(|(a, b)| (b, a)).collect();
            let terms = &terminals[net];
            if terms.len() > 1 && !route.contains_key(net) {
                return Err(at("layout.route", format!("net {net} has {} terminals ({}) but no route", terms.len(), terms.iter().map(|t| t.0.clone()).collect::<Vec<_>>().join(", "))));
            }
            let first = &terms[0];
            for tm in &terms[1..] {
                if comp[idx[&tm.1]] != comp[idx[&first.1]] {
                    return Err(at(&key, format!("the route leaves {} apart from {}", tm.0, first.0)));
                }
            }
            if pin_nets.contains(&net) && comp.iter().enumerate().all(|(i, c)| *c != comp[idx[&first.1]] || mine[i].lay != Lay::M1) {
                return Err(at(&key, format!("{net} is a pin: its route needs met1 joined to its terminals")));
            }
            for (lay, rule) in [(Lay::Li, "li_area"), (Lay::M1, "met1_area")] {
                let mut roots: Vec<usize> = comp.clone();
                roots.sort();
                roots.dedup();
                for r in roots {
                    let rs: Vec<Rect> = mine.iter().enumerate().filter(|(i, s)| comp[*i] == r && s.lay == lay).map(|(_, s)| s.r).collect();
                    // pieces of one layer inside a component can still be apart: split them by layer
                    let parts: Vec<&Sh> = mine.iter().enumerate().filter(|(i, s)| comp[*i] == r && s.lay == lay).map(|(_, s)| *s).collect();
                    let pc = components(&parts);
                    let mut pr: Vec<usize> = pc.clone();
                    pr.sort();
                    pr.dedup();
                    for q in pr {
                        let piece: Vec<Rect> = rs.iter().enumerate().filter(|(i, _)| pc[*i] == q).map(|(_, r)| *r).collect();
                        let a = union_area(&piece);
                        let min = (t.rule(rule).value * 1e6).round() as i64;
                        if a < min {
                            return Err(at(&key, format!("a {} piece of {net} at ({}, {}) um has {:.4} um2, below {rule} {}", if lay == Lay::Li { "li1" } else { "met1" }, um(piece[0].x0), um(piece[0].y0), a as f64 / 1e6, t.rule(rule).value)));
                        }
                    }
                }
            }
        }

        // pins: a site centre on a met1 segment of the net, met1 spacing to every other net kept
        let (pw, ph) = (g.pin_w, g.pin_h);
        let space = t.r("met1_space");
        let sites: Vec<i64> = (0..d.width_sites).map(|k| t.pin_track_x(k)).collect();
        let mut opts: Vec<Vec<(i64, Rect)>> = vec![];
        for net in &pin_nets {
            let mut v = vec![];
            for (n, k, a, b, _) in m1h.iter().filter(|h| &&h.0 == net) {
                let y = t.met1_track_y(*k);
                let mid = (a + b) / 2;
                let mut xs: Vec<i64> = sites.iter().copied().filter(|x| a <= x && x <= b).collect();
                xs.sort_by_key(|x| ((x - mid).abs(), *x));
                for x in xs {
                    let r = Rect::centred(x, y, pw, ph);
                    if shapes.iter().any(|s| s.lay == Lay::M1 && &s.net != n && gap_sq(&s.r, &r) < space) {
                        continue;
                    }
                    // nor a notch narrower than m1.2 against its own net's met1 (an mcon pad beside the run)
                    if shapes.iter().any(|s| s.lay == Lay::M1 && &s.net == n && !joined(&s.r, &r) && gap_sq(&s.r, &r) < space) {
                        continue;
                    }
                    v.push((x, r));
                }
            }
            if v.is_empty() {
                return Err(at(&format!("layout.route.{net}"), format!("no site centre on {net}'s met1 holds its pin ({} x {} um) clear of other nets' met1", um(pw), um(ph))));
            }
            opts.push(v);
        }
        fn dfs(k: usize, opts: &[Vec<(i64, Rect)>], chosen: &mut Vec<(i64, Rect)>, space: i64) -> bool {
            if k == opts.len() {
                return true;
            }
            for o in &opts[k] {
                if chosen.iter().any(|c| c.0 == o.0 || gap_sq(&c.1, &o.1) < space) {
                    continue;
                }
                chosen.push(*o);
                if dfs(k + 1, opts, chosen, space) {
                    return true;
                }
                chosen.pop();
            }
            false
        }
        let mut chosen = vec![];
        if !dfs(0, &opts, &mut chosen, space) {
            return Err(at("layout.route", "no site centres hold every pin on its met1, one pin per site".into()));
        }

        // draw
        for cc in &cols {
            for (a, b) in &cc.cuts {
                c.rect("licon1", Rect::new(cc.x0, *a, cc.x0 + cut, *b));
            }
        }
        for s in shapes.iter().skip(n_fixed_rails).filter(|s| s.lay == Lay::Li) {
            c.rect("li1", s.r);
        }
        let band = polylics.iter().fold(polylics[0], |a, b| a.union(b));
        c.rect("npc", band.grow(g.npc_encl));
        for r in &polylics {
            c.rect("licon1", *r);
        }
        for s in shapes.iter().skip(n_fixed_rails) {
            match s.lay {
                Lay::Mcon => c.rect("mcon", s.r),
                Lay::M1 => c.rect("met1", s.r),
                Lay::Li => {}
            }
        }
        let mut idx = 1u32;
        let pl_layer = &t.row.pins.layer;
        let put = |c: &mut Cell, name: &str, r: Rect, idx: u32, dir: PinDir| {
            c.rect(pl_layer, r);
            c.pin(name, pl_layer, r, idx, dir, PinUse::Signal);
        };
        let mut k = 0;
        for i in &d.inputs {
            put(c, i, chosen[k].1, idx, PinDir::Input);
            idx += 1;
            k += 1;
        }
        idx = self.power_pins(c, idx, true);
        for o in &d.outputs {
            put(c, o, chosen[k].1, idx, PinDir::Output);
            idx += 1;
            k += 1;
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::gap_sq;
    use gc_geom::Rect;

    #[test]
    fn the_square_gap_is_the_larger_axis_gap_in_both_orders() {
        // 300 apart in x, 100 in y; then the axes swapped
        let (a, b) = (Rect::new(0, 0, 100, 100), Rect::new(400, 200, 500, 300));
        assert_eq!((gap_sq(&a, &b), gap_sq(&b, &a)), (300, 300));
        let (c, d) = (Rect::new(0, 0, 100, 100), Rect::new(200, 400, 300, 500));
        assert_eq!((gap_sq(&c, &d), gap_sq(&d, &c)), (300, 300));
        assert_eq!(gap_sq(&a, &Rect::new(50, 50, 150, 150)), 0, "overlapping");
    }
}
