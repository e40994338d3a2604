//! Magic .mag writer (`tech sky130A`, `magscale 1 2`: coordinates in 5 nm units).
//!
//! A leaf cell is split into the grid of all distinct x and y edge coordinates; each grid box is
//! classified by the set of drawn layers covering it into one Magic type per plane (thick-oxide
//! types only: mvnfet, mvpfet, mvndiff, mvpdiff, mvndiffc, mvpdiffc, mvpsubdiff, mvnsubdiff,
//! mvpsubdiffcont, mvnsubdiffcont, poly, polycont; nwell/pwell; locali, viali; metal1, via1;
//! metal2), then boxes of one type are merged into rectangles. Contacts are drawn at the cut
//! size (licon, mcon 0.17); via1 is drawn as the cut grown by the squares-grid border (0.055).
//! hvi, hvntm, nsdm, psdm and npc are not Magic types: Magic regenerates them on GDS output.

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;

use crate::geom::{Cell, Geometry, Library, PinDir, PinUse, Rect, Shape};
use crate::rules::Tech;

/// Fixed timestamp written into every .mag (reproducible files).
pub const TIMESTAMP: i64 = 1735689600;

/// Border Magic's cifoutput adds around a via1 cut (`squares-grid 55 150 170`), in nm.
const VIA1_BORDER_NM: i64 = 55;

const PLANE_ORDER: &[&str] = &[
    "nwell", "pwell", "mvnfet", "mvpfet", "mvndiff", "mvpdiff", "mvpsubdiff", "mvnsubdiff",
    "mvndiffc", "mvpdiffc", "mvpsubdiffcont", "mvnsubdiffcont", "poly", "polycont", "locali",
    "viali", "metal1", "via1", "metal2",
];

fn classify(s: &BTreeSet<&str>, cell: &str, at: (f64, f64)) -> Result<Vec<&'static str>, String> {
    let has = |l: &str| s.contains(l);
    let mut out = vec![];
    // well plane
    if has("nwell") {
        out.push("nwell");
    } else if has("pwell") {
        out.push("pwell");
    }
    // active plane
    let p_type = if has("psdm") && !has("nsdm") {
        Some(true)
    } else if has("nsdm") && !has("psdm") {
        Some(false)
    } else {
        None
    };
    let lic = has("licon1");
    if has("diff") || has("tap") {
        if !has("hvi") {
            return Err(format!("cell {}: diffusion outside hvi at ({:.3}, {:.3}) um: only thick-oxide devices are supported", cell, at.0, at.1));
        }
        let p = p_type.ok_or_else(|| format!("cell {}: diffusion at ({:.3}, {:.3}) um has no single implant (nsdm xor psdm)", cell, at.0, at.1))?;
        if has("diff") {
            if has("poly") {
                if lic {
                    return Err(format!("cell {}: licon on a gate at ({:.3}, {:.3}) um", cell, at.0, at.1));
                }
                out.push(if p { "mvpfet" } else { "mvnfet" });
            } else if lic {
                out.push(if p { "mvpdiffc" } else { "mvndiffc" });
            } else {
                out.push(if p { "mvpdiff" } else { "mvndiff" });
            }
        } else if lic {
            out.push(if p { "mvpsubdiffcont" } else { "mvnsubdiffcont" });
        } else {
            out.push(if p { "mvpsubdiff" } else { "mvnsubdiff" });
        }
    } else if has("poly") {
        out.push(if lic { "polycont" } else { "poly" });
    } else if lic {
        return Err(format!("cell {}: licon on neither diff, tap nor poly at ({:.3}, {:.3}) um", cell, at.0, at.1));
    }
    // locali plane: licon contacts already occupy it
    if has("mcon") {
        if lic {
            return Err(format!("cell {}: mcon stacked on licon at ({:.3}, {:.3}) um (not supported)", cell, at.0, at.1));
        }
        if !has("li1") || !has("met1") {
            return Err(format!("cell {}: mcon without li1 and met1 at ({:.3}, {:.3}) um", cell, at.0, at.1));
        }
        out.push("viali");
    } else if has("li1") && !lic {
        out.push("locali");
    } else if lic && !has("li1") {
        return Err(format!("cell {}: licon without li1 at ({:.3}, {:.3}) um", cell, at.0, at.1));
    }
    // metal1 plane
    if has("via1") {
        if has("mcon") {
            return Err(format!("cell {}: via1 stacked on mcon at ({:.3}, {:.3}) um (not supported)", cell, at.0, at.1));
        }
        if !has("met1") || !has("met2") {
            return Err(format!("cell {}: via1 without met1 and met2 at ({:.3}, {:.3}) um", cell, at.0, at.1));
        }
        out.push("via1");
    } else if has("met1") && !has("mcon") {
        out.push("metal1");
    }
    if has("met2") && !has("via1") {
        out.push("metal2");
    }
    Ok(out)
}

/// Merge unit grid boxes (given as (i, j) indices per type) into rectangles.
fn merge_boxes(cells: &BTreeSet<(usize, usize)>, xs: &[i64], ys: &[i64]) -> Vec<Rect> {
    // horizontal runs per row j
    let mut runs: BTreeMap<(usize, usize), Vec<usize>> = BTreeMap::new(); // (i0, i1) -> rows
    let mut by_row: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for &(i, j) in cells {
        by_row.entry(j).or_default().push(i);
    }
    for (j, mut is) in by_row {
        is.sort();
        let mut k = 0;
        while k < is.len() {
            let i0 = is[k];
            let mut i1 = i0;
            while k + 1 < is.len() && is[k + 1] == i1 + 1 {
                k += 1;
                i1 += 1;
            }
            runs.entry((i0, i1)).or_default().push(j);
            k += 1;
        }
    }
    let mut out = vec![];
    for ((i0, i1), mut js) in runs {
        js.sort();
        let mut k = 0;
        while k < js.len() {
            let j0 = js[k];
            let mut j1 = j0;
            while k + 1 < js.len() && js[k + 1] == j1 + 1 {
                k += 1;
                j1 += 1;
            }
            out.push(Rect::new(xs[i0], ys[j0], xs[i1 + 1], ys[j1 + 1]));
            k += 1;
        }
    }
    out.sort();
    out
}

fn mu(v: i64, scale_nm: i64, what: &str) -> Result<i64, String> {
    if v % scale_nm != 0 {
        return Err(format!("{}: coordinate {} nm is off the {} nm Magic grid", what, v, scale_nm));
    }
    Ok(v / scale_nm)
}

/// Magic type rectangles of a leaf cell (type -> rects, nm).
pub fn leaf_types(cell: &Cell) -> Result<BTreeMap<&'static str, Vec<Rect>>, String> {
    // shapes as Magic sees them: via1 grown by the cifoutput border
    let shapes: Vec<Shape> = cell
        .shapes
        .iter()
        .map(|s| {
            if s.layer == "via1" {
                if let Geometry::Rect(r) = s.geom {
                    return Shape { layer: s.layer.clone(), geom: Geometry::Rect(r.grow(VIA1_BORDER_NM)) };
                }
            }
            s.clone()
        })
        .collect();
    let ignore = ["prBoundary"];
    let mut xs = BTreeSet::new();
    let mut ys = BTreeSet::new();
    for s in &shapes {
        let (a, b) = s.edge_coords();
        xs.extend(a);
        ys.extend(b);
    }
    let xs: Vec<i64> = xs.into_iter().collect();
    let ys: Vec<i64> = ys.into_iter().collect();
    let mut per_type: BTreeMap<&'static str, BTreeSet<(usize, usize)>> = BTreeMap::new();
    for i in 0..xs.len().saturating_sub(1) {
        for j in 0..ys.len().saturating_sub(1) {
            let (x2, y2) = (xs[i] + xs[i + 1], ys[j] + ys[j + 1]);
            let mut set: BTreeSet<&str> = BTreeSet::new();
            for s in &shapes {
                if ignore.contains(&s.layer.as_str()) {
                    continue;
                }
                if set.contains(s.layer.as_str()) {
                    continue;
                }
                let bb = s.bbox();
                if !bb.contains_pt2(x2, y2) {
                    continue;
                }
                if s.contains_pt2(x2, y2) {
                    set.insert(s.layer.as_str());
                }
            }
            if set.is_empty() {
                continue;
            }
            let at = (x2 as f64 / 2000.0, y2 as f64 / 2000.0);
            for t in classify(&set, &cell.name, at)? {
                per_type.entry(t).or_default().insert((i, j));
            }
        }
    }
    Ok(per_type.into_iter().map(|(t, b)| (t, merge_boxes(&b, &xs, &ys))).collect())
}

fn dir_str(d: PinDir) -> &'static str {
    match d {
        PinDir::Input => "input",
        PinDir::Output => "output",
        PinDir::Inout => "bidirectional",
    }
}
fn use_str(u: PinUse) -> &'static str {
    match u {
        PinUse::Signal => "signal",
        PinUse::Power => "power",
        PinUse::Ground => "ground",
    }
}

/// Text of the .mag file for `cell`. `subcell_paths` gives, for each instantiated cell name,
/// the directory (relative to the written file) that holds its .mag.
pub fn mag_text(lib: &Library, cell: &Cell, tech: &Tech, subcell_paths: &BTreeMap<String, String>) -> Result<String, String> {
    let scale = 1000 / tech.meta.magic_scale; // nm per Magic unit (5)
    let mut s = String::new();
    writeln!(s, "magic").unwrap();
    writeln!(s, "tech {}", tech.meta.kit).unwrap();
    writeln!(s, "magscale 1 2").unwrap();
    writeln!(s, "timestamp {}", TIMESTAMP).unwrap();
    let types = leaf_types(cell)?;
    for t in PLANE_ORDER {
        if let Some(rs) = types.get(t) {
            writeln!(s, "<< {} >>", t).unwrap();
            for r in rs {
                writeln!(
                    s,
                    "rect {} {} {} {}",
                    mu(r.x0, scale, &cell.name)?,
                    mu(r.y0, scale, &cell.name)?,
                    mu(r.x1, scale, &cell.name)?,
                    mu(r.y1, scale, &cell.name)?
                )
                .unwrap();
            }
        }
    }
    for i in &cell.instances {
        let child = lib.get(&i.cell).ok_or_else(|| format!("cell {}: missing subcell {}", cell.name, i.cell))?;
        let path = subcell_paths.get(&i.cell).ok_or_else(|| format!("cell {}: no path for subcell {}", cell.name, i.cell))?;
        let bb = child.boundary.ok_or_else(|| format!("cell {}: subcell {} has no boundary", cell.name, i.cell))?;
        writeln!(s, "use {} {} {}", i.cell, i.name, path).unwrap();
        writeln!(s, "timestamp {}", TIMESTAMP).unwrap();
        writeln!(s, "transform {} 0 {} 0 {} {}", i.t.sx, mu(i.t.dx, scale, &cell.name)?, i.t.sy, mu(i.t.dy, scale, &cell.name)?).unwrap();
        writeln!(s, "box {} {} {} {}", mu(bb.x0, scale, &i.cell)?, mu(bb.y0, scale, &i.cell)?, mu(bb.x1, scale, &i.cell)?, mu(bb.y1, scale, &i.cell)?).unwrap();
    }
    if !cell.labels.is_empty() {
        writeln!(s, "<< labels >>").unwrap();
        for lb in &cell.labels {
            let l = tech.layers.get(&lb.layer).ok_or_else(|| format!("cell {}: label {} on unknown layer {}", cell.name, lb.text, lb.layer))?;
            let mt = l.magic.first().ok_or_else(|| format!("cell {}: label layer {} has no Magic type", cell.name, lb.layer))?;
            let r = lb.rect;
            writeln!(
                s,
                "flabel {} s {} {} {} {} 0 FreeSans 200 0 0 0 {}",
                mt,
                mu(r.x0, scale, &cell.name)?,
                mu(r.y0, scale, &cell.name)?,
                mu(r.x1, scale, &cell.name)?,
                mu(r.y1, scale, &cell.name)?,
                lb.text
            )
            .unwrap();
            if let Some(p) = &lb.port {
                writeln!(s, "port {} nsew {} {}", p.index, use_str(p.use_), dir_str(p.dir)).unwrap();
            }
        }
    }
    if cell.boundary.is_some() || !cell.props.is_empty() {
        writeln!(s, "<< properties >>").unwrap();
        if let Some(b) = cell.boundary {
            writeln!(
                s,
                "string FIXED_BBOX {} {} {} {}",
                mu(b.x0, scale, &cell.name)?,
                mu(b.y0, scale, &cell.name)?,
                mu(b.x1, scale, &cell.name)?,
                mu(b.y1, scale, &cell.name)?
            )
            .unwrap();
        }
        for (k, v) in &cell.props {
            writeln!(s, "string {} {}", k, v).unwrap();
        }
    }
    writeln!(s, "<< end >>").unwrap();
    Ok(s)
}
