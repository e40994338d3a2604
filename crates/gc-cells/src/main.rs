//! gc-cells: write the GDS and .mag views of the guardcell cells and their test arrangements.
//!
//! gc-cells --tech tech/rules.toml --cells-dir cells --out build [--cells inv_1,nand2_1]
//!   every cell folder of --cells-dir (cells/<cell>/cell.toml) unless --cells names some
//!   build/cells/<cell>/guardcell__<cell>.{gds,mag}
//!   build/arrays/<cell>/{taps,array,stagger}.{gds,mag}   (top cells guardcell__<cell>_taps / _array / _stagger)

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use gc_cells::{arrangements, stagger, subcell_paths, Gen};
use gc_geom::{gds, mag, Library, Tech};

fn usage() -> String {
    "usage: gc-cells --tech <rules.toml> --cells-dir <cells> --out <build dir> [--cells a,b,...]".to_string()
}

fn write(path: &Path, data: &[u8]) -> Result<(), String> {
    if let Some(d) = path.parent() {
        std::fs::create_dir_all(d).map_err(|e| format!("{}: {}", d.display(), e))?;
    }
    std::fs::write(path, data).map_err(|e| format!("{}: {}", path.display(), e))
}

fn write_views(lib: &Library, top: &str, tech: &Tech, dir: &Path, stem: &str, paths: &BTreeMap<String, String>) -> Result<(), String> {
    let b = gds::gds_bytes(lib, tech)?;
    write(&dir.join(format!("{}.gds", stem)), &b)?;
    let cell = lib.get(top).ok_or_else(|| format!("no top cell {}", top))?;
    let m = mag::mag_text(lib, cell, tech, paths)?;
    write(&dir.join(format!("{}.mag", stem)), m.as_bytes())
}

fn run() -> Result<(), String> {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let mut tech_path: Option<PathBuf> = None;
    let mut out: Option<PathBuf> = None;
    let mut cells: Vec<String> = Vec::new();
    let mut cells_dir = PathBuf::from("cells");
    let mut i = 0;
    while i < args.len() {
        match args[i].as_str() {
            "--tech" => {
                tech_path = Some(PathBuf::from(args.get(i + 1).ok_or_else(usage)?));
                i += 2;
            }
            "--out" => {
                out = Some(PathBuf::from(args.get(i + 1).ok_or_else(usage)?));
                i += 2;
            }
            "--cells-dir" => {
                cells_dir = PathBuf::from(args.get(i + 1).ok_or_else(usage)?);
                i += 2;
            }
            "--cells" => {
                cells = args.get(i + 1).ok_or_else(usage)?.split(',').map(|s| s.to_string()).collect();
                i += 2;
            }
            "-h" | "--help" => {
                println!("{}", usage());
                return Ok(());
            }
            a => return Err(format!("unknown argument `{}`\n{}", a, usage())),
        }
    }
    let tech_path = tech_path.ok_or_else(usage)?;
    let out = out.ok_or_else(usage)?;
    let tech = Tech::load(&tech_path).map_err(|e| e.to_string())?;
    let gen = Gen::new(&tech, &cells_dir)?;
    if cells.is_empty() {
        cells = gen.cells.keys().cloned().collect();
    }
    // draw everything first: a bad description stops the run before any view is written
    let mut views: Vec<(Library, PathBuf, String, BTreeMap<String, String>)> = Vec::new();
    for short in &cells {
        let cell = gen.cell(short)?;
        let mut lib = Library::new(cell.name.clone());
        let name = cell.name.clone();
        lib.add(cell);
        views.push((lib, out.join("cells").join(short), name, BTreeMap::new()));
    }
    for short in &cells {
        let (taps, arr) = arrangements(&gen, short)?;
        let st = stagger(&gen, short)?;
        let dir = out.join("arrays").join(short);
        for (lib, stem) in [(taps, "taps"), (arr, "array"), (st, "stagger")] {
            let paths = subcell_paths(&lib);
            views.push((lib, dir.clone(), stem.to_string(), paths));
        }
    }
    for (lib, dir, stem, paths) in &views {
        write_views(lib, &lib.name.clone(), &tech, dir, stem, paths)?;
    }
    Ok(())
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("gc-cells: error: {}", e);
            ExitCode::from(2)
        }
    }
}
