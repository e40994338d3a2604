//! Writers on small cells built in the test: polygons are closed in GDS and decomposed into Magic rects;
//! instances carry their mirror in both formats; contact types follow the drawn layers.

use std::collections::BTreeMap;
use std::path::PathBuf;

use gc_geom::{gds, mag, Cell, Library, Rect, Tech, Transform};

fn tech() -> Tech {
    Tech::load(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tech/rules.toml")).unwrap()
}

#[test]
fn l_shaped_polygon() {
    let t = tech();
    let mut c = Cell::new("poly_l");
    // an L of met1: 1.0 x 0.3 foot and 0.3 x 1.0 leg
    c.polygon("met1", vec![(0, 0), (1000, 0), (1000, 300), (300, 300), (300, 1000), (0, 1000)]);
    c.boundary = Some(Rect::new(0, 0, 1000, 1000));
    let mut lib = Library::new("t");
    lib.add(c.clone());
    let g = gds::to_gds(&lib, &t).unwrap();
    let b = match &g.structs[0].elems[0] {
        gds21::GdsElement::GdsBoundary(b) => b.clone(),
        e => panic!("{:?}", e),
    };
    assert_eq!(b.xy.len(), 7);
    assert_eq!(b.xy[0], b.xy[6]);
    let types = mag::leaf_types(&c).unwrap();
    let rects = &types["metal1"];
    let area: i64 = rects.iter().map(|r| r.width() * r.height()).sum();
    assert_eq!(area, 1000 * 300 + 300 * 700);
    let m = mag::mag_text(&lib, &c, &t, &BTreeMap::new()).unwrap();
    assert!(m.contains("<< metal1 >>"));
    assert!(m.contains("string FIXED_BBOX 0 0 200 200"));
}

#[test]
fn contact_types_from_layers() {
    let mut c = Cell::new("contacts");
    c.rect("hvi", Rect::new(0, 0, 2000, 2000));
    c.rect("nsdm", Rect::new(0, 0, 2000, 2000));
    c.rect("diff", Rect::new(100, 100, 1100, 900));
    c.rect("poly", Rect::new(400, 0, 900, 1000));
    c.rect("licon1", Rect::new(140, 300, 310, 470));
    c.rect("li1", Rect::new(140, 220, 310, 550));
    c.rect("li1", Rect::new(1200, 1200, 1800, 1800));
    c.rect("mcon", Rect::new(1400, 1400, 1570, 1570));
    c.rect("met1", Rect::new(1300, 1300, 1700, 1700));
    let types = mag::leaf_types(&c).unwrap();
    assert_eq!(types["mvndiffc"], vec![Rect::new(140, 300, 310, 470)]);
    assert_eq!(types["viali"], vec![Rect::new(1400, 1400, 1570, 1570)]);
    let gate: i64 = types["mvnfet"].iter().map(|r| r.width() * r.height()).sum();
    assert_eq!(gate, 500 * 800);
    assert!(types.contains_key("mvndiff") && types.contains_key("poly") && types.contains_key("locali"));
    // a licon stacked under an mcon is refused (no stacked contact types)
    c.rect("mcon", Rect::new(140, 300, 310, 470));
    c.rect("met1", Rect::new(100, 250, 350, 520));
    assert!(mag::leaf_types(&c).unwrap_err().contains("stacked"));
}

#[test]
fn mirrored_instances() {
    let t = tech();
    let mut leaf = Cell::new("leaf");
    leaf.rect("met1", Rect::new(0, 0, 480, 240));
    leaf.boundary = Some(Rect::new(0, 0, 480, 4070));
    let mut top = Cell::new("top");
    top.place("leaf", "a", Transform::identity());
    top.place("leaf", "b", Transform { sx: -1, sy: 1, dx: 960, dy: 0 });
    top.place("leaf", "c", Transform { sx: 1, sy: -1, dx: 0, dy: 8140 });
    let mut lib = Library::new("t");
    lib.add(top.clone());
    lib.add(leaf);
    let flat = lib.flat_shapes("top");
    let bbs: Vec<Rect> = flat.iter().map(|s| s.bbox()).collect();
    assert!(bbs.contains(&Rect::new(480, 0, 960, 240)));
    assert!(bbs.contains(&Rect::new(0, 7900, 480, 8140)));
    let g = gds::to_gds(&lib, &t).unwrap();
    assert_eq!(g.structs[0].name, "leaf", "children are written first");
    let mut paths = BTreeMap::new();
    paths.insert("leaf".to_string(), ".".to_string());
    let m = mag::mag_text(&lib, &top, &t, &paths).unwrap();
    assert!(m.contains("use leaf b .\ntimestamp"));
    assert!(m.contains("transform -1 0 192 0 1 0"));
    assert!(m.contains("transform 1 0 0 0 -1 1628"));
}
