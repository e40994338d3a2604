//! GDS writer (gds21). Units 1e-3 um / 1e-9 m; fixed dates so that two builds are byte-identical;
//! polygons closed (last point = first); pins as a shape on the layer's pin datatype plus a text
//! on its label datatype (the substrate pin of `pwell`: 122/16 and 64/59, as the kit writes them).

use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct,
    GdsStructRef, GdsTextElem, GdsUnits,
};

use crate::geom::{Library, Shape};
use crate::rules::Tech;

/// The date written into every GDS header (the build never depends on the clock).
pub fn fixed_date() -> GdsDateTime {
    GdsDateTime { year: 125, month: 1, day: 1, hour: 0, minute: 0, second: 0 }
}

fn boundary(layer: (i16, i16), s: &Shape) -> GdsElement {
    let xy = s.closed_points().iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect();
    GdsElement::GdsBoundary(GdsBoundary { layer: layer.0, datatype: layer.1, xy, ..Default::default() })
}

/// Build the gds21 library. Every cell of `lib` becomes a struct, children first.
pub fn to_gds(lib: &Library, tech: &Tech) -> Result<GdsLibrary, String> {
    let mut g = GdsLibrary::new(lib.name.clone());
    g.units = GdsUnits::new(tech.meta.dbu_um, tech.meta.dbu_um * 1e-6);
    let d = GdsDateTimes { modified: fixed_date(), accessed: fixed_date() };
    g.dates = d.clone();
    for c in lib.ordered() {
        let mut st = GdsStruct::new(c.name.clone());
        st.dates = d.clone();
        for s in &c.shapes {
            let l = tech.layers.get(&s.layer).ok_or_else(|| format!("cell {}: unknown layer `{}`", c.name, s.layer))?;
            // layers without a drawing datatype (pwell) exist only in Magic
            if let Some(num) = l.gds {
                st.elems.push(boundary(num, s));
            }
        }
        if let Some(b) = c.boundary {
            let l = tech.layer("prBoundary");
            st.elems.push(boundary(l.gds.unwrap(), &Shape { layer: "prBoundary".into(), geom: crate::geom::Geometry::Rect(b) }));
        }
        for lb in &c.labels {
            let l = tech.layers.get(&lb.layer).ok_or_else(|| format!("cell {}: label {} on unknown layer `{}`", c.name, lb.text, lb.layer))?;
            if lb.port.is_some() {
                let pin = l.pin.ok_or_else(|| format!("cell {}: layer `{}` has no pin datatype", c.name, lb.layer))?;
                st.elems.push(boundary(pin, &Shape { layer: lb.layer.clone(), geom: crate::geom::Geometry::Rect(lb.rect) }));
            }
            let txt = l.label.ok_or_else(|| format!("cell {}: layer `{}` has no label datatype", c.name, lb.layer))?;
            st.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: lb.text.clone(),
                layer: txt.0,
                texttype: txt.1,
                xy: {
                    let (x, y) = lb.text_point(tech.nm(tech.meta.grid_um));
                    GdsPoint::new(x as i32, y as i32)
                },
                ..Default::default()
            }));
        }
        for i in &c.instances {
            let strans = match (i.t.sx, i.t.sy) {
                (1, 1) => None,
                (1, -1) => Some(GdsStrans { reflected: true, ..Default::default() }),
                (-1, 1) => Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() }),
                (-1, -1) => Some(GdsStrans { angle: Some(180.0), ..Default::default() }),
                _ => return Err(format!("cell {}: bad transform on {}", c.name, i.name)),
            };
            st.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: i.cell.clone(),
                xy: GdsPoint::new(i.t.dx as i32, i.t.dy as i32),
                strans,
                ..Default::default()
            }));
        }
        g.structs.push(st);
    }
    Ok(g)
}

/// Serialise to bytes.
pub fn gds_bytes(lib: &Library, tech: &Tech) -> Result<Vec<u8>, String> {
    let g = to_gds(lib, tech)?;
    let mut buf: Vec<u8> = vec![];
    g.write(&mut buf).map_err(|e| format!("GDS write of {}: {:?}", lib.name, e))?;
    Ok(buf)
}

/// Write a GDS file.
pub fn write_gds(lib: &Library, tech: &Tech, path: &std::path::Path) -> Result<(), String> {
    let b = gds_bytes(lib, tech)?;
    std::fs::write(path, b).map_err(|e| format!("{}: {}", path.display(), e))
}
