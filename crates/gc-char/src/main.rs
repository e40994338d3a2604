//! gc-char: characterise guardcell cells with libngspice and write Liberty, Verilog and CDL.
//!
//!   gc-char cell <cell> [--netlist extracted|schematic|FILE] [--corner NAME]... [--out DIR]
//!                                                                     one cell, every Liberty corner (or those named)
//!   gc-char merge [--in DIR] [--out DIR] <cell>...                      Liberty per corner, .v, .cdl
//!   gc-char models --process NAME [--out DIR]                           the trimmed model file (models.rs)
//!   gc-char size <cell> [--sizing FILE] [--apply|--check|--fit-only]    widths from RC equations (sizing.rs)
//!
//! `cell --models full` loads the kit's whole model library instead of the trimmed file (to compare).
//! `cell --steps FILE` reads the time-step policy from FILE instead of tech/char.toml; `cell --step-scale F` runs it at
//! F times its steps (the convergence check's finer reference, F < 1); `cell --sample` simulates only the tables'
//! corners and centre (timing tables; no pin capacitance of pass inputs, no leakage), a result `merge` refuses.
//! `cell --run DIR`: the run folder (trimmed models) instead of build/run/char/<cell> (build/run/converge/<cell> for a
//! sampled or rescaled run): one run folder per worker.
//! `cell --driver FILE`: a cell with pass inputs is driven through FILE's driving cell instead of the one of its
//! netlist kind (the failure tests).
//!
//! Exit status: 0 ok, 1 error (a message names cell, corner, arc and point), 2 usage.

// Layers: a module uses its own layer and those below it (layers.rs checks every file):
//   base: spec, logic, printed, worst
//   netlist reading: netlist
//   measurement: ngspice, models, steps, wave, pass, deck, sim, results, maxcap, charz, search, seqchar
//   `gc-char size` beside the measurement: sizing, rcexpr
//   writers: liberty, views
mod charz;
mod deck;
#[cfg(test)]
mod layers;
mod liberty;
mod logic;
mod maxcap;
mod models;
mod netlist;
mod ngspice;
mod pass;
mod printed;
mod rcexpr;
mod results;
mod search;
mod seqchar;
mod sim;
mod sizing;
mod spec;
mod steps;
mod views;
mod wave;
mod worst;

use std::path::PathBuf;
use std::process::ExitCode;

use spec::{CellInfo, Res, Spec};

fn usage() -> ExitCode {
    eprintln!(
        "usage: gc-char cell <cell> [--netlist extracted|schematic|FILE] [--corner NAME]... [--out DIR] [--report] [--models trimmed|full] [--driver FILE]\n       \
         gc-char merge [--in DIR] [--out DIR] <cell>...\n       gc-char models --process NAME [--out DIR]"
    );
    ExitCode::from(2)
}

/// Total characterisation time over ngspice's own solve time: the target is at most this.
const TARGET_TOTAL_OVER_SOLVE: f64 = 1.2;

/// `gc-char cell ... --report`: write build/reports/char/<cell>.json (the sign-off table's row), pass or fail.
/// The figure is "total/solve s": total characterisation wall time and the wall time inside ngspice's
/// `tran`/`op` commands; `times` holds them as numbers with the load time and the ratio.
fn cell_report(args: &[String], r: &Res<results::CellResult>) {
    if !args.iter().any(|a| a == "--report") {
        return;
    }
    let Ok(repo) = spec::repo_root() else { return };
    let Some(cell) = args.iter().find(|a| !a.starts_with('-')) else { return };
    let short = cell.strip_prefix("guardcell__").unwrap_or(cell);
    let dir = repo.join("build/reports/char");
    let _ = std::fs::create_dir_all(&dir);
    let rep = match r {
        Ok(c) if c.kind == "logic" || c.kind == "sequential" => {
            let ratio = if c.solve_seconds > 0.0 { c.seconds / c.solve_seconds } else { f64::INFINITY };
            serde_json::json!({
                "cell": short, "step": "char", "pass": true,
                "figure": format!("{:.1}/{:.1} s", c.seconds, c.solve_seconds),
                "times": {"total_s": c.seconds, "solve_s": c.solve_seconds, "load_s": c.load_seconds,
                          "total_over_solve": ratio, "target_total_over_solve": TARGET_TOTAL_OVER_SOLVE, "models": c.models},
                "detail": format!(
                    "characterisation time total/solve (all Liberty corners, one ngspice session; solve = wall time inside \
                     ngspice's tran and op commands); total/solve = {ratio:.3}, target <= {TARGET_TOTAL_OVER_SOLVE}; model loads {:.2} s ({} models)",
                    c.load_seconds, c.models
                ),
            })
        }
        Ok(c) => serde_json::json!({"cell": short, "step": "char", "pass": true, "figure": format!("{:.1} s", c.seconds),
                                    "detail": "no devices: nothing to simulate"}),
        Err(e) => serde_json::json!({"cell": short, "step": "char", "pass": false, "figure": null, "detail": e}),
    };
    let _ = std::fs::write(dir.join(format!("{short}.json")), serde_json::to_string_pretty(&rep).unwrap_or_default() + "\n");
}

fn run_cell(args: &[String]) -> Res<results::CellResult> {
    let repo = spec::repo_root()?;
    let mut cell = None;
    let mut netlist = "extracted".to_string();
    let mut out = repo.join("build/char");
    let mut only: Vec<String> = Vec::new();
    let mut models = charz::Models::Trimmed;
    let mut driver: Option<PathBuf> = None;
    let mut steps_file: Option<PathBuf> = None;
    let mut step_scale = 1.0;
    let mut sampled = false;
    let mut run_dir: Option<PathBuf> = None;
    let mut k = 0;
    while k < args.len() {
        match args[k].as_str() {
            "--netlist" => {
                k += 1;
                netlist = args.get(k).cloned().ok_or("--netlist needs a value")?;
            }
            "--out" => {
                k += 1;
                out = PathBuf::from(args.get(k).ok_or("--out needs a value")?);
            }
            "--report" => {}
            "--sample" => sampled = true,
            "--run" => {
                k += 1;
                run_dir = Some(PathBuf::from(args.get(k).ok_or("--run needs a folder")?));
            }
            "--steps" => {
                k += 1;
                steps_file = Some(PathBuf::from(args.get(k).ok_or("--steps needs a file")?));
            }
            "--step-scale" => {
                k += 1;
                let v = args.get(k).ok_or("--step-scale needs a number")?;
                step_scale = v.parse::<f64>().map_err(|_| format!("--step-scale {v}: not a number"))?;
            }
            "--driver" => {
                k += 1;
                driver = Some(PathBuf::from(args.get(k).ok_or("--driver needs a netlist file")?));
            }
            "--models" => {
                k += 1;
                models = match args.get(k).map(|s| s.as_str()) {
                    Some("trimmed") => charz::Models::Trimmed,
                    Some("full") => charz::Models::Full,
                    _ => return Err("--models needs trimmed or full".into()),
                };
            }
            "--corner" => {
                k += 1;
                only.push(args.get(k).cloned().ok_or("--corner needs a value")?);
            }
            s if cell.is_none() && !s.starts_with('-') => cell = Some(s.to_string()),
            s => return Err(format!("unexpected argument {s}")),
        }
        k += 1;
    }
    let short = cell.ok_or("no cell given")?;
    let short = short.strip_prefix("guardcell__").unwrap_or(&short).to_string();
    let spec = Spec::load(&repo)?;
    let info = CellInfo::load(&repo, &short)?;
    let mut corners = spec.lib_corners()?;
    if !only.is_empty() {
        for o in &only {
            if !corners.iter().any(|c| &c.name == o) {
                return Err(format!("--corner {o}: not a Liberty corner of the spec"));
            }
        }
        corners.retain(|c| only.contains(&c.name));
    }
    if info.kind == "logic" || info.kind == "sequential" {
        models::kit_lib()?;
    }
    if let Some(d) = &driver {
        if !d.is_file() {
            return Err(format!("--driver {}: no such netlist file", d.display()));
        }
    }
    let steps = steps::StepPolicy::load(&repo, steps_file.as_deref(), step_scale)?;
    // the sample: the tables' four corners and centre
    let sample: Vec<(usize, usize)> = if sampled {
        let (n1, n2) = (spec.f64_list("liberty.tables.input_transition_ns")?.len(), spec.f64_list("liberty.tables.output_load_pf_drive1")?.len());
        if n1 == 0 || n2 == 0 {
            return Err("the spec's tables are empty".into());
        }
        let mut v = vec![(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1), (n1 / 2, n2 / 2)];
        v.dedup();
        v
    } else {
        Vec::new()
    };
    let res = charz::characterise(&spec, &repo, &info, &corners, &netlist, models, driver.as_deref(), &steps, &sample, run_dir.as_deref())?;
    std::fs::create_dir_all(&out).map_err(|e| format!("{}: {e}", out.display()))?;
    let path = out.join(format!("{}.json", info.name));
    let json = serde_json::to_string_pretty(&res).map_err(|e| e.to_string())?;
    std::fs::write(&path, json).map_err(|e| format!("{}: {e}", path.display()))?;
    println!(
        "gc-char: {} characterised in {:.1} s (solve {:.1} s, model loads {:.2} s, {} models) -> {}",
        info.name,
        res.seconds,
        res.solve_seconds,
        res.load_seconds,
        res.models,
        path.display()
    );
    Ok(res)
}

/// `gc-char models --process NAME [--out DIR]`: write DIR/models_<NAME>.spice as the characteriser does.
fn run_models(args: &[String]) -> Res<()> {
    let repo = spec::repo_root()?;
    let mut process = None;
    let mut out = repo.join("build/run/char/models");
    let mut k = 0;
    while k < args.len() {
        match args[k].as_str() {
            "--process" => {
                k += 1;
                process = Some(args.get(k).cloned().ok_or("--process needs a value")?);
            }
            "--out" => {
                k += 1;
                out = PathBuf::from(args.get(k).ok_or("--out needs a value")?);
            }
            s => return Err(format!("unexpected argument {s}")),
        }
        k += 1;
    }
    let process = process.ok_or("--process is required")?;
    let spec = Spec::load(&repo)?;
    let devs = vec![spec.str("library.nfet")?, spec.str("library.pfet")?];
    let p = models::write_trimmed(&models::kit_lib()?, &process, &devs, &out)?;
    println!("gc-char: wrote {}", p.display());
    Ok(())
}

fn run_merge(args: &[String]) -> Res<()> {
    let repo = spec::repo_root()?;
    let mut indir = repo.join("build/char");
    let mut outdir = repo.join("build/lib");
    let mut cells = Vec::new();
    let mut k = 0;
    while k < args.len() {
        match args[k].as_str() {
            "--in" => {
                k += 1;
                indir = PathBuf::from(args.get(k).ok_or("--in needs a value")?);
            }
            "--out" => {
                k += 1;
                outdir = PathBuf::from(args.get(k).ok_or("--out needs a value")?);
            }
            s if !s.starts_with('-') => cells.push(s.strip_prefix("guardcell__").unwrap_or(s).to_string()),
            s => return Err(format!("unexpected argument {s}")),
        }
        k += 1;
    }
    if cells.is_empty() {
        return Err("no cells given".into());
    }
    let spec = Spec::load(&repo)?;
    let mut infos = Vec::new();
    let mut results = Vec::new();
    for c in &cells {
        let info = CellInfo::load(&repo, c)?;
        let p = indir.join(format!("{}.json", info.name));
        let text = std::fs::read_to_string(&p).map_err(|e| format!("{}: {e} (run gc-char cell {c} first)", p.display()))?;
        let r: results::CellResult = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", p.display()))?;
        if !r.sample.is_empty() || r.step_scale != 1.0 {
            return Err(format!("{}: a sampled or rescaled run (convergence reference), not a characterisation", p.display()));
        }
        results.push(r);
        infos.push(info);
    }
    std::fs::create_dir_all(&outdir).map_err(|e| format!("{}: {e}", outdir.display()))?;
    let write = |name: String, text: String| -> Res<()> {
        let p = outdir.join(&name);
        std::fs::write(&p, text).map_err(|e| format!("{}: {e}", p.display()))?;
        println!("gc-char: wrote {}", p.display());
        Ok(())
    };
    let lib = spec.str("library.name")?;
    for corner in spec.lib_corners()? {
        write(format!("{lib}__{}.lib", corner.name), liberty::write_liberty(&spec, &corner, &results)?)?;
    }
    write(format!("{lib}.v"), views::write_verilog(&spec, &results)?)?;
    write(format!("{lib}.cdl"), views::write_cdl(&infos)?)?;
    for r in &results {
        if r.kind == "logic" || r.kind == "sequential" {
            let per: Vec<String> = r.corners.iter().map(|(c, x)| format!("{c} {:.1} s", x.seconds)).collect();
            println!("gc-char: time {} {:.1} s, solve {:.1} s ({})", r.name, r.seconds, r.solve_seconds, per.join(", "));
        }
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().collect();
    let r = match args.get(1).map(|s| s.as_str()) {
        Some("cell") => {
            let r = run_cell(&args[2..]);
            cell_report(&args[2..], &r);
            r.map(|_| ())
        }
        Some("models") => run_models(&args[2..]),
        Some("merge") => run_merge(&args[2..]),
        Some("size") => sizing::run(&args[2..]),
        _ => return usage(),
    };
    match r {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("{}", if e.starts_with("gc-char") { e } else { format!("gc-char: {e}") });
            ExitCode::from(1)
        }
    }
}
