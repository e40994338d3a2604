//! GDS byte reproducibility, closed polygons, grid, and the .mag writer on the generated cells.

use std::collections::BTreeMap;
use std::path::PathBuf;

use gc_cells::{arrangements, subcell_paths, Gen};
use gc_geom::{gds, mag, Library, Tech};

fn tech() -> Tech {
    Tech::load(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../tech/rules.toml")).unwrap()
}

fn cells_dir() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../cells")
}

fn cell_lib(t: &Tech, short: &str) -> Library {
    let g = Gen::new(t, &cells_dir()).unwrap();
    let c = g.cell(short).unwrap();
    let mut lib = Library::new(c.name.clone());
    lib.add(c);
    lib
}

#[test]
fn gds_is_byte_identical_across_builds() {
    let t = tech();
    let shorts: Vec<String> = Gen::new(&t, &cells_dir()).unwrap().cells.keys().cloned().collect();
    for short in &shorts {
        let a = gds::gds_bytes(&cell_lib(&t, short), &t).unwrap();
        // a second, independent build (new Tech, new generator)
        let t2 = tech();
        let b = gds::gds_bytes(&cell_lib(&t2, short), &t2).unwrap();
        assert_eq!(a, b, "{}: two builds differ", short);
        let g = Gen::new(&t, &cells_dir()).unwrap();
        let (x, y) = arrangements(&g, short).unwrap();
        let (x2, y2) = arrangements(&Gen::new(&t2, &cells_dir()).unwrap(), short).unwrap();
        assert_eq!(gds::gds_bytes(&x, &t).unwrap(), gds::gds_bytes(&x2, &t2).unwrap());
        assert_eq!(gds::gds_bytes(&y, &t).unwrap(), gds::gds_bytes(&y2, &t2).unwrap());
    }
}

#[test]
fn gds_dates_units_and_closed_polygons() {
    let t = tech();
    let lib = cell_lib(&t, "nand2_1");
    let g = gds::to_gds(&lib, &t).unwrap();
    assert_eq!(g.units.0, 1e-3);
    assert!((g.units.1 - 1e-9).abs() < 1e-21);
    assert_eq!(g.dates.modified, gds::fixed_date());
    for s in &g.structs {
        assert_eq!(s.dates.modified, gds::fixed_date());
        for e in &s.elems {
            if let gds21::GdsElement::GdsBoundary(b) = e {
                assert!(b.xy.len() >= 4);
                assert_eq!(b.xy.first(), b.xy.last(), "open polygon on {}/{}", b.layer, b.datatype);
                for p in &b.xy {
                    assert_eq!(p.x % 5, 0, "off-grid x on {}/{}", b.layer, b.datatype);
                    assert_eq!(p.y % 5, 0, "off-grid y on {}/{}", b.layer, b.datatype);
                }
            }
        }
    }
    // round trip through the gds21 reader
    let bytes = gds::gds_bytes(&lib, &t).unwrap();
    let back = gds21::GdsLibrary::from_bytes(&bytes).unwrap();
    assert_eq!(back.structs.len(), 1);
    assert_eq!(back.structs[0].name, "guardcell__nand2_1");
}

#[test]
fn pins_and_properties_in_mag() {
    let t = tech();
    for (short, pins) in [
        ("inv_1", vec!["A", "VGND", "VNB", "VPB", "VPWR", "Y"]),
        ("nand2_1", vec!["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]),
        ("nor2_1", vec!["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]),
        ("aoi21_1", vec!["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]),
        ("fill_1", vec!["VGND", "VNB", "VPB", "VPWR"]),
        ("tap_2", vec!["VGND", "VPWR"]),
    ] {
        let lib = cell_lib(&t, short);
        let c = &lib.cells[0];
        let m = mag::mag_text(&lib, c, &t, &BTreeMap::new()).unwrap();
        assert!(m.starts_with("magic\ntech sky130A\nmagscale 1 2\n"));
        let (w, h) = (c.boundary.unwrap().x1 / 5, c.boundary.unwrap().y1 / 5);
        assert!(m.contains(&format!("string FIXED_BBOX 0 0 {} {}", w, h)), "{}", short);
        assert!(m.contains("string LEFsite guardcell_site"));
        assert!(m.contains("string LEFsymmetry X Y"));
        let class = match short {
            "tap_2" => "CORE WELLTAP",
            "fill_1" => "CORE SPACER",
            _ => "CORE",
        };
        assert!(m.contains(&format!("string LEFclass {}\n", class)), "{}", short);
        // ports numbered in the schematic order: inputs, VGND VNB VPB VPWR, outputs
        for (i, p) in pins.iter().enumerate() {
            let at = m.find(&format!(" {}\nport {} nsew", p, i + 1));
            assert!(at.is_some(), "{}: pin {} not port {}", short, p, i + 1);
        }
        // no HV marker or implant types: Magic regenerates them
        for bad in ["hvi", "hvntm", "nsdm", "psdm", "npc"] {
            assert!(!m.contains(&format!("<< {} >>", bad)));
        }
    }
}

#[test]
fn arrays_reference_cells_by_relative_path() {
    let t = tech();
    let g = Gen::new(&t, &cells_dir()).unwrap();
    let (taps, arr) = arrangements(&g, "inv_1").unwrap();
    let m = mag::mag_text(&taps, taps.get("guardcell__inv_1_taps").unwrap(), &t, &subcell_paths(&taps)).unwrap();
    assert!(m.contains("use guardcell__inv_1 r0_1 ../../cells/inv_1"));
    let top = arr.get("guardcell__inv_1_array").unwrap();
    assert_eq!(top.instances.len(), 15);
    // left-right mirrored and flipped placements are present
    assert!(top.instances.iter().any(|i| i.t.sx == -1));
    assert!(top.instances.iter().any(|i| i.t.sy == -1));
}

#[test]
fn every_label_text_is_on_the_grid() {
    let t = tech();
    let grid = t.nm(t.meta.grid_um) as i32;
    let shorts: Vec<String> = Gen::new(&t, &cells_dir()).unwrap().cells.keys().cloned().collect();
    for short in &shorts {
        let g = gds::to_gds(&cell_lib(&t, short), &t).unwrap();
        for e in &g.structs[0].elems {
            if let gds21::GdsElement::GdsTextElem(x) = e {
                assert!(x.xy.x % grid == 0 && x.xy.y % grid == 0, "{short}: label {} at {:?} is off the grid", x.string, x.xy);
            }
        }
    }
}
