//! `gc-char size <cell>`: device widths of a pass-transistor cell from RC delay equations, then refined by
//! simulation.
//!
//! Inputs (all data, nothing per cell in this code):
//! - cells/<cell>/sizing.toml: the equations (one per output and input state, rcexpr.rs syntax), the logic of the
//!   internal nodes they use, the width limits per device kind, the targets as ratios to a kit cell, the fit and
//!   search settings, the bench file and the report path;
//! - the schematic (device names, nets, models, widths) and cells/<cell>/cell.toml (inputs, outputs, functions);
//! - the bench's conditions ([bench] of the file sizing.toml names: driver inverter, input ramp, load, window,
//!   step, corners, parallel jobs) and the spec (corners, thresholds, full-rail fraction, device models);
//! - the kit cell's CDL (../shared/kit-hvl/cdl, or $GUARDCELL_KIT_HVL), simulated in the same bench for the targets.
//!
//! Steps: (1) fit, per corner and device model, the effective switching resistance per um of width and the gate
//! and diffusion capacitance per um; (2) simulate the kit cell: targets = ratio x its worst delay / transition;
//! (3) choose widths that minimise the worst equation delay (relative to the delay target) within the limits;
//! (4) simulate them in the bench (every input has its own driver; the 12 edges between the input states); (5)
//! refine by a fixed-count coordinate search on simulation; (6) write the report; `--apply` writes the refined
//! widths into the schematic. `--check` regenerates every section except the search and compares it with the
//! committed report. Each corner's simulations run in a worker process (`--job`, one ngspice session each, one
//! thread), at most the bench's `jobs` at a time.
//!
//! Definitions (the report repeats them):
//! - R per um (kohm um): a device of width fit.w_um, gate held on, its far terminal stepped between the rails in
//!   fit.step_ps; the near terminal carries a capacitor; R = d(t50)/d(C) over the two fit loads (the slope removes
//!   the device's own capacitance), times the width. t50 from the far terminal's 50 % crossing to the near one's.
//!   So R * C is directly a 50 % delay (no ln 2). Fitted per edge of the near node: a pass device is weak one way.
//! - Gate C per um: charge into the gate over a swing between the rails (channel ends and body at the rail), / VDD.
//! - Diffusion C per um: charge into the drain of an off device over a swing between the rails, / VDD (as the
//!   schematic states it: no ad/as, so overlap and fringe only; extraction adds the junctions).
//! - Node C: sum over devices of gate C (gate on the node) and diffusion C (each channel terminal on it), plus the
//!   bench load on an output.

use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};
use std::time::Instant;

use serde::{Deserialize, Serialize};

use crate::logic;
use crate::models;
use crate::netlist::{ports_of, spice_lines, subckt_start};
use crate::ngspice::Session;
use crate::rcexpr::{self, Expr, Kind};
use crate::spec::{self, Corner, Res, Spec};
use crate::wave;
use crate::worst;

// ------------------------------------------------------------------------------------------------------------
// inputs

fn err(file: &Path, key: &str, msg: impl std::fmt::Display) -> String {
    format!("{}: {key}: {msg}", file.display())
}

fn num(v: &toml::Value) -> Option<f64> {
    match v {
        toml::Value::Float(f) => Some(*f),
        toml::Value::Integer(i) => Some(*i as f64),
        _ => None,
    }
}

/// The cell's intent (cells/<cell>/cell.toml, read by spec.rs's CellInfo: the one reader): name, inputs, outputs,
/// one parsed function per output.
pub struct Intent {
    pub short: String,
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub functions: Vec<(String, logic::Expr)>,
}

fn load_intent(repo: &Path, short: &str) -> Res<Intent> {
    let c = spec::CellInfo::load(repo, short)?;
    if c.kind != "logic" {
        return Err(format!("{}: kind = {:?}: only a logic cell is sized", repo.join("cells").join(short).join("cell.toml").display(), c.kind));
    }
    let mut functions = Vec::new();
    for o in &c.outputs {
        // CellInfo::load already parsed every function (a bad one is `<file>: function: ...`)
        functions.push((o.clone(), logic::parse(c.function_of(o)?)?));
    }
    Ok(Intent { short: c.short, name: c.name, inputs: c.inputs, outputs: c.outputs, functions })
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Device {
    /// instance name in the schematic (XM1)
    pub inst: String,
    /// the name equations use (XM1 -> M1)
    pub name: String,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub model: String,
    pub w: f64,
    pub l: f64,
}

impl Device {
    fn nfet(&self, spec_nfet: &str) -> bool {
        self.model == spec_nfet
    }
}

#[derive(Debug)]
pub struct Schematic {
    pub path: PathBuf,
    pub subckt: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

/// The devices of `.subckt <subckt>` in a netlist: X cards (`XM1 d g s b model w=.. l=..`) or M cards with the
/// bare model names of a CDL (`MM1 d g s b nfet_g5v0d10v5 w=.. l=..`, mapped onto the spec's models).
pub fn load_netlist(path: &Path, text: &str, subckt: &str, models: &[String]) -> Res<Schematic> {
    let lines = spice_lines(text);
    let a = subckt_start(&lines, subckt).ok_or_else(|| format!("{}: no .subckt {subckt}", path.display()))?;
    let ports = ports_of(&lines[a]);
    let mut devices = Vec::new();
    for l in &lines[a + 1..] {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.is_empty() || l.starts_with('*') {
            continue;
        }
        if w[0].eq_ignore_ascii_case(".ends") {
            break;
        }
        let first = w[0].chars().next().unwrap().to_ascii_uppercase();
        if first != 'X' && first != 'M' {
            return Err(format!("{}: {}: only transistors (X or M cards) are read, not `{l}`", path.display(), w[0]));
        }
        if w.len() < 6 {
            return Err(format!("{}: {}: expected `name d g s b model w=.. l=..`", path.display(), w[0]));
        }
        let model = models
            .iter()
            .find(|m| m.eq_ignore_ascii_case(w[5]) || m.to_ascii_lowercase().ends_with(&format!("__{}", w[5].to_ascii_lowercase())))
            .ok_or_else(|| format!("{}: {}: model {} is not one of the spec's devices ({})", path.display(), w[0], w[5], models.join(", ")))?;
        let kv: HashMap<String, &str> =
            w[6..].iter().filter_map(|t| t.split_once('=')).map(|(k, v)| (k.to_ascii_lowercase(), v)).collect();
        let val = |k: &str| -> Res<f64> {
            kv.get(k)
                .ok_or_else(|| format!("{}: {}: no {k}=", path.display(), w[0]))?
                .parse::<f64>()
                .map_err(|_| format!("{}: {}: {k}= is not a number in um", path.display(), w[0]))
        };
        let inst = w[0].to_string();
        let name = if first == 'X' && inst.len() > 1 { inst[1..].to_string() } else { inst.clone() };
        devices.push(Device {
            name,
            inst,
            d: w[1].into(),
            g: w[2].into(),
            s: w[3].into(),
            b: w[4].into(),
            model: model.clone(),
            w: val("w")?,
            l: val("l")?,
        });
    }
    if devices.is_empty() {
        return Err(format!("{}: .subckt {subckt} has no devices", path.display()));
    }
    Ok(Schematic { path: path.to_path_buf(), subckt: subckt.to_string(), ports, devices })
}

impl Schematic {
    pub fn widths(&self) -> Vec<f64> {
        self.devices.iter().map(|d| d.w).collect()
    }

    /// The subcircuit with the given widths, as X cards of the kit's device subcircuits (w and l only).
    fn subckt_lines(&self, widths: &[f64]) -> Vec<String> {
        let mut v = vec![format!(".subckt {} {}", self.subckt, self.ports.join(" "))];
        for (d, w) in self.devices.iter().zip(widths) {
            let inst = if d.inst.to_ascii_uppercase().starts_with('X') { d.inst.clone() } else { format!("X{}", d.inst) };
            v.push(format!("{inst} {} {} {} {} {} w={} l={}", d.d, d.g, d.s, d.b, d.model, fmt_w(*w), fmt_w(d.l)));
        }
        v.push(format!(".ends {}", self.subckt));
        v
    }

    fn device(&self, name: &str) -> Option<usize> {
        self.devices.iter().position(|d| d.name.eq_ignore_ascii_case(name) || d.inst.eq_ignore_ascii_case(name))
    }

    fn has_net(&self, n: &str) -> bool {
        self.devices.iter().any(|d| [&d.d, &d.g, &d.s, &d.b].iter().any(|x| x.eq_ignore_ascii_case(n)))
    }
}

/// A width as the schematic writes it: up to 3 decimals, no trailing zeros beyond one.
pub fn fmt_w(w: f64) -> String {
    let s = format!("{:.3}", w);
    let s = s.trim_end_matches('0');
    if s.ends_with('.') {
        format!("{s}0")
    } else {
        s.to_string()
    }
}

pub struct Equation {
    pub output: String,
    pub state: Vec<bool>,
    pub label: String,
    pub text: String,
    pub expr: Expr,
}

/// cells/<cell>/sizing.toml
pub struct SizingFile {
    pub path: PathBuf,
    pub bench: PathBuf,
    pub kit: String,
    pub report: PathBuf,
    pub grid: f64,
    /// internal nodes: (name, Liberty expression of the inputs)
    pub nodes: Vec<(String, String, logic::Expr)>,
    pub equations: Vec<Equation>,
    /// model -> (min, max) width in um
    pub limits: BTreeMap<String, (f64, f64)>,
    pub delay_ratio: f64,
    pub transition_ratio: f64,
    pub fit_w: f64,
    pub fit_loads: (f64, f64),
    pub fit_step_ps: f64,
    pub cap_ramp_ps: f64,
    pub search_steps: Vec<f64>,
    pub search_passes: usize,
    pub search_p: f64,
}

fn known_keys(path: &Path, t: &toml::Table, prefix: &str, keys: &[&str]) -> Res<()> {
    for k in t.keys() {
        if !keys.contains(&k.as_str()) {
            return Err(err(path, &format!("{prefix}{k}"), format!("unknown key (known: {})", keys.join(", "))));
        }
    }
    Ok(())
}

fn table<'a>(path: &Path, t: &'a toml::Table, k: &str) -> Res<&'a toml::Table> {
    t.get(k).and_then(|v| v.as_table()).ok_or_else(|| err(path, k, "missing or not a table"))
}

fn pos_num(path: &Path, t: &toml::Table, sect: &str, k: &str) -> Res<f64> {
    let key = format!("{sect}.{k}");
    let v = t.get(k).and_then(num).ok_or_else(|| err(path, &key, "missing or not a number"))?;
    if !(v > 0.0) || !v.is_finite() {
        return Err(err(path, &key, format!("{v} must be a positive number")));
    }
    Ok(v)
}

fn num_list(path: &Path, t: &toml::Table, sect: &str, k: &str) -> Res<Vec<f64>> {
    let key = format!("{sect}.{k}");
    let a = t.get(k).and_then(|v| v.as_array()).ok_or_else(|| err(path, &key, "missing or not an array"))?;
    let v: Vec<f64> = a.iter().map(|x| num(x).ok_or_else(|| err(path, &key, "holds a non-number"))).collect::<Res<_>>()?;
    if v.iter().any(|x| !(*x > 0.0)) {
        return Err(err(path, &key, "every value must be positive"));
    }
    Ok(v)
}

impl SizingFile {
    pub fn load(repo: &Path, path: &Path, intent: &Intent, sch: &Schematic, spec: &Spec) -> Res<SizingFile> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
        let t: toml::Table = text.parse().map_err(|e| format!("{}: not valid TOML: {e}", path.display()))?;
        known_keys(path, &t, "", &["bench", "kit", "report", "grid_um", "nodes", "equations", "limits", "targets", "fit", "search"])?;
        let s = |k: &str| t.get(k).and_then(|v| v.as_str()).map(String::from).ok_or_else(|| err(path, k, "missing or not a string"));
        let bench = repo.join(s("bench")?);
        if !bench.is_file() {
            return Err(err(path, "bench", format!("no file {}", bench.display())));
        }
        let kit = s("kit")?;
        let report = repo.join(s("report")?);
        let grid = t.get("grid_um").and_then(num).ok_or_else(|| err(path, "grid_um", "missing or not a number"))?;
        if !(grid > 0.0) {
            return Err(err(path, "grid_um", "must be positive"));
        }

        // internal nodes: nets of the schematic that are not ports, with their logic in terms of the inputs
        let mut nodes = Vec::new();
        for (n, v) in table(path, &t, "nodes")? {
            let key = format!("nodes.{n}");
            let f = v.as_str().ok_or_else(|| err(path, &key, "not a string (a Liberty expression of the inputs)"))?;
            if !sch.has_net(n) {
                return Err(err(path, &key, format!("no net {n} in {}", sch.path.display())));
            }
            if sch.ports.iter().any(|p| p.eq_ignore_ascii_case(n)) {
                return Err(err(path, &key, format!("{n} is a port of {}: its logic comes from cell.toml", sch.subckt)));
            }
            let e = logic::parse(f).map_err(|e| err(path, &key, e))?;
            e.eval(&intent.inputs, &vec![false; intent.inputs.len()]).map_err(|e| err(path, &key, e))?;
            nodes.push((n.clone(), f.to_string(), e));
        }

        // equations: one per output and input state
        let eqs = table(path, &t, "equations")?;
        for o in eqs.keys() {
            if !intent.outputs.contains(o) {
                return Err(err(path, &format!("equations.{o}"), format!("not an output of the cell ({})", intent.outputs.join(", "))));
            }
        }
        let n = intent.inputs.len();
        let mut equations = Vec::new();
        for o in &intent.outputs {
            let key = format!("equations.{o}");
            let et = eqs.get(o).and_then(|v| v.as_table()).ok_or_else(|| err(path, &key, "missing or not a table"))?;
            for st in et.keys() {
                if st.len() != n || !st.chars().all(|c| c == '0' || c == '1') {
                    return Err(err(path, &format!("{key}.{st}"), format!("a state is {n} digits 0/1, one per input ({})", intent.inputs.join(" "))));
                }
            }
            for s in 0..(1usize << n) {
                let vals = logic::state_vals(n, s);
                let label: String = vals.iter().map(|b| if *b { '1' } else { '0' }).collect();
                let k = format!("{key}.{label}");
                let text = et.get(&label).and_then(|v| v.as_str()).ok_or_else(|| err(path, &k, "missing or not a string"))?;
                let expr = rcexpr::parse(text).map_err(|e| err(path, &k, e))?;
                match rcexpr::kind(&expr).map_err(|e| err(path, &k, e))? {
                    Kind::T => {}
                    other => return Err(err(path, &k, format!("'{text}' is {other:?}, not a delay (R*C)"))),
                }
                let (mut rs, mut cs) = (Vec::new(), Vec::new());
                rcexpr::names(&expr, &mut rs, &mut cs);
                for r in &rs {
                    if sch.device(r).is_none() {
                        return Err(err(path, &k, format!("R{r}: no device {r} (or X{r}) in {}", sch.path.display())));
                    }
                }
                for c in &cs {
                    let known = intent.outputs.iter().any(|x| x.eq_ignore_ascii_case(c)) || nodes.iter().any(|(x, _, _)| x.eq_ignore_ascii_case(c));
                    if !known {
                        return Err(err(path, &k, format!("C{c}: node {c} is neither an output nor in [nodes] (its edge must be known)")));
                    }
                }
                equations.push(Equation { output: o.clone(), state: vals, label, text: text.to_string(), expr });
            }
        }

        // width limits per device kind: nfet_w_um / pfet_w_um name the spec's library.nfet / library.pfet
        let lt = table(path, &t, "limits")?;
        known_keys(path, lt, "limits.", &["nfet_w_um", "pfet_w_um"])?;
        let mut limits = BTreeMap::new();
        for (k, sk) in [("nfet_w_um", "library.nfet"), ("pfet_w_um", "library.pfet")] {
            let v = num_list(path, lt, "limits", k)?;
            if v.len() != 2 || v[0] >= v[1] {
                return Err(err(path, &format!("limits.{k}"), "expected [min, max] with min < max (um)"));
            }
            limits.insert(spec.str(sk)?, (v[0], v[1]));
        }
        for d in &sch.devices {
            if !limits.contains_key(&d.model) {
                return Err(err(path, "limits", format!("no limit for {} ({})", d.model, d.inst)));
            }
        }

        let tg = table(path, &t, "targets")?;
        known_keys(path, tg, "targets.", &["delay_ratio", "transition_ratio"])?;
        let ft = table(path, &t, "fit")?;
        known_keys(path, ft, "fit.", &["w_um", "loads_ff", "step_ps", "cap_ramp_ps"])?;
        let loads = num_list(path, ft, "fit", "loads_ff")?;
        if loads.len() != 2 || loads[0] == loads[1] {
            return Err(err(path, "fit.loads_ff", "expected two different loads [C1, C2] in fF"));
        }
        let se = table(path, &t, "search")?;
        known_keys(path, se, "search.", &["steps_um", "passes", "soft_max_p"])?;
        let steps = num_list(path, se, "search", "steps_um")?;
        if steps.is_empty() || steps.windows(2).any(|w| w[1] >= w[0]) {
            return Err(err(path, "search.steps_um", "expected at least one step, decreasing"));
        }
        let passes = se.get("passes").and_then(|v| v.as_integer()).filter(|p| *p >= 1).ok_or_else(|| err(path, "search.passes", "missing or not a positive integer"))?;
        Ok(SizingFile {
            path: path.to_path_buf(),
            bench,
            kit,
            report,
            grid,
            nodes,
            equations,
            limits,
            delay_ratio: pos_num(path, tg, "targets", "delay_ratio")?,
            transition_ratio: pos_num(path, tg, "targets", "transition_ratio")?,

            fit_w: pos_num(path, ft, "fit", "w_um")?,
            fit_loads: (loads[0], loads[1]),
            fit_step_ps: pos_num(path, ft, "fit", "step_ps")?,
            cap_ramp_ps: pos_num(path, ft, "fit", "cap_ramp_ps")?,
            search_steps: steps,
            search_passes: passes as usize,
            search_p: pos_num(path, se, "search", "soft_max_p")?,
        })
    }
}

/// The bench's conditions: [bench] of the file sizing.toml names (the twin bench's, tests/cases/twins.toml).
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Bench {
    pub corners: Vec<String>,
    pub driver_wn_um: f64,
    pub driver_wp_um: f64,
    pub driver_l_um: f64,
    pub ramp_ns: f64,
    pub ramp_lo_pct: f64,
    pub ramp_hi_pct: f64,
    pub load_ff: f64,
    pub window_ns: f64,
    pub tstep_ps: f64,
    pub jobs: usize,
}

fn load_bench(path: &Path) -> Res<Bench> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    let t: toml::Table = text.parse().map_err(|e| format!("{}: not valid TOML: {e}", path.display()))?;
    let b = table(path, &t, "bench")?;
    let f = |k: &str| b.get(k).and_then(num).ok_or_else(|| err(path, &format!("bench.{k}"), "missing or not a number"));
    let corners = b
        .get("corners")
        .and_then(|v| v.as_array())
        .ok_or_else(|| err(path, "bench.corners", "missing or not an array"))?
        .iter()
        .map(|v| v.as_str().map(String::from).ok_or_else(|| err(path, "bench.corners", "holds a non-string")))
        .collect::<Res<Vec<_>>>()?;
    Ok(Bench {
        corners,
        driver_wn_um: f("driver_wn_um")?,
        driver_wp_um: f("driver_wp_um")?,
        driver_l_um: f("driver_l_um")?,
        ramp_ns: f("ramp_ns")?,
        ramp_lo_pct: f("ramp_lo_pct")?,
        ramp_hi_pct: f("ramp_hi_pct")?,
        load_ff: f("load_ff")?,
        window_ns: f("window_ns")?,
        tstep_ps: f("tstep_ps")?,
        jobs: f("jobs")?.max(1.0) as usize,
    })
}

/// The spec's thresholds (fractions of VDD) and full-rail fraction.
#[derive(Clone, Debug)]
/// The spec's thresholds (wave.rs's reader) and the full-rail fraction; the bench takes one input threshold.
struct Thresholds {
    th: wave::Th,
    full_rail: f64,
}

fn thresholds(spec: &Spec) -> Res<Thresholds> {
    let th = wave::Th::load(spec)?;
    if th.in_rise != th.in_fall {
        return Err(format!("spec {}: the bench needs one input threshold (rise {} != fall {})", spec.path.display(), th.in_rise, th.in_fall));
    }
    Ok(Thresholds { th, full_rail: spec.f64("characterisation.full_rail_fraction")? })
}

/// Everything a run needs, loaded the same way in the coordinator and in every worker.
pub struct Ctx {
    pub repo: PathBuf,
    pub spec: Spec,
    pub intent: Intent,
    pub sch: Schematic,
    pub kit: Schematic,
    pub sz: SizingFile,
    pub bench: Bench,
    pub corners: Vec<Corner>,
    nfet: String,
    th: Thresholds,
    run: PathBuf,
}

fn kit_hvl(repo: &Path) -> PathBuf {
    match std::env::var("GUARDCELL_KIT_HVL") {
        Ok(p) if !p.is_empty() => PathBuf::from(p),
        _ => repo.join("../shared/kit-hvl"),
    }
}

impl Ctx {
    pub fn load(short: &str, sizing: Option<PathBuf>) -> Res<Ctx> {
        let repo = spec::repo_root()?;
        let spec = Spec::load(&repo)?;
        let intent = load_intent(&repo, short)?;
        let models = vec![spec.str("library.nfet")?, spec.str("library.pfet")?];
        let sp = repo.join("cells").join(short).join(format!("{}.spice", intent.name));
        let text = std::fs::read_to_string(&sp).map_err(|e| format!("{}: cannot read: {e}", sp.display()))?;
        let sch = load_netlist(&sp, &text, &intent.name, &models)?;
        for p in intent.inputs.iter().chain(&intent.outputs) {
            if !sch.ports.iter().any(|x| x.eq_ignore_ascii_case(p)) {
                return Err(format!("{}: .subckt {} has no port {p}", sp.display(), intent.name));
            }
        }
        let szp = sizing.unwrap_or_else(|| repo.join("cells").join(short).join("sizing.toml"));
        let sz = SizingFile::load(&repo, &szp, &intent, &sch, &spec)?;
        let bench = load_bench(&sz.bench)?;
        let all = spec.corners()?;
        let mut corners = Vec::new();
        for c in &bench.corners {
            corners.push(
                all.iter()
                    .find(|x| &x.name == c)
                    .cloned()
                    .ok_or_else(|| err(&sz.bench, "bench.corners", format!("{c} is not a corner of the spec {}", spec.path.display())))?,
            );
        }
        let kp = kit_hvl(&repo).join("cdl").join(format!("{}.cdl", sz.kit));
        let ktext = std::fs::read_to_string(&kp).map_err(|e| format!("nokit: {}: cannot read the kit cell's CDL ({e}); set GUARDCELL_KIT_HVL", kp.display()))?;
        let kit = load_netlist(&kp, &ktext, &sz.kit, &models)?;
        let th = thresholds(&spec)?;
        let run = repo.join("build/run/size").join(short);
        Ok(Ctx { nfet: models[0].clone(), repo, spec, intent, sch, kit, sz, bench, corners, th, run })
    }

    fn corner(&self, name: &str) -> Res<&Corner> {
        self.corners.iter().find(|c| c.name == name).ok_or_else(|| format!("no bench corner {name}"))
    }

    fn models_file(&self, process: &str) -> PathBuf {
        self.run.join(format!("models_{process}.spice"))
    }

    /// Write the trimmed model file of every bench corner's process (workers include it).
    fn write_models(&self) -> Res<()> {
        let lib = models::kit_lib()?;
        let devs = vec![self.spec.str("library.nfet")?, self.spec.str("library.pfet")?];
        for c in &self.corners {
            models::write_trimmed(&lib, &c.process, &devs, &self.run)?;
        }
        Ok(())
    }

    fn is_nfet(&self, model: &str) -> bool {
        model == self.nfet
    }

    fn snap(&self, model: &str, w: f64) -> f64 {
        let (lo, hi) = self.sz.limits[model];
        let g = self.sz.grid;
        let lo = (lo / g - 1e-9).ceil() * g;
        let hi = (hi / g + 1e-9).floor() * g;
        ((w / g).round() * g).clamp(lo, hi)
    }
}

// ------------------------------------------------------------------------------------------------------------
// jobs: one corner's fit or bench run, in this process or a worker

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub enum Net {
    Ours,
    Kit,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub enum Job {
    Fit { corner: String },
    Bench { corner: String, net: Net, widths: Vec<f64>, all_edges: bool, window_ns: f64 },
}

/// Fitted per um of width, per device model.
#[derive(Clone, Debug, Serialize, Deserialize, Default)]
pub struct ModelFit {
    /// kohm um, near node falling / rising
    pub r_fall: f64,
    pub r_rise: f64,
    /// 50 % delays of the fit device at the two loads (ps), near node falling / rising
    pub t_fall: (f64, f64),
    pub t_rise: (f64, f64),
    /// fF per um
    pub c_gate: f64,
    pub c_diff: f64,
    pub l: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize, Default)]
pub struct Fit {
    pub corner: String,
    pub models: BTreeMap<String, ModelFit>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PinEdge {
    pub pin: String,
    /// driver input 50 % to the cell pin's 50 % (ns): the driver's share of the path
    pub delay_ns: f64,
    pub transition_ns: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct OutEdge {
    pub out: String,
    pub switched: bool,
    pub rising: bool,
    /// driver input 50 % to output 50 % (ns); 0 when the output does not switch
    pub delay_ns: f64,
    pub transition_ns: f64,
    /// largest excursion from the held level when the output does not switch (V)
    pub glitch_v: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Edge {
    pub from: String,
    pub to: String,
    pub pins: Vec<PinEdge>,
    pub outs: Vec<OutEdge>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct BenchRes {
    pub corner: String,
    pub edges: Vec<Edge>,
}

impl BenchRes {
    /// (worst delay, its edge text), (worst transition, its edge text) over the switched outputs, ns; the first
    /// edge on a tie. Err when no output switched.
    pub fn worst(&self) -> Res<((f64, String), (f64, String))> {
        let outs: Vec<(&Edge, &OutEdge)> = self.edges.iter().flat_map(|e| e.outs.iter().filter(|o| o.switched).map(move |o| (e, o))).collect();
        let what = |e: &Edge, o: &OutEdge| format!("{}->{} {} {}", e.from, e.to, o.out, if o.rising { "rise" } else { "fall" });
        let (de, d) = worst::greatest_by(outs.iter(), |x| x.1.delay_ns, &format!("{}: the worst delay", self.corner))?;
        let (te, t) = worst::greatest_by(outs.iter(), |x| x.1.transition_ns, &format!("{}: the worst transition", self.corner))?;
        Ok(((d.delay_ns, what(de, d)), (t.transition_ns, what(te, t))))
    }
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub enum JobOut {
    Fit(Fit),
    Bench(BenchRes),
}

fn state_label(v: &[bool]) -> String {
    v.iter().map(|b| if *b { '1' } else { '0' }).collect()
}

// ---- measures on waveforms

fn crossings(t: &[f64], y: &[f64], level: f64, rising: bool, ta: f64, tb: f64) -> Vec<f64> {
    let mut out = Vec::new();
    for k in 1..t.len() {
        if t[k] < ta || t[k - 1] > tb {
            continue;
        }
        let (a, b) = (y[k - 1], y[k]);
        let hit = if rising { a < level && b >= level } else { a > level && b <= level };
        if hit {
            let tc = t[k - 1] + (level - a) / (b - a) * (t[k] - t[k - 1]);
            if tc >= ta && tc <= tb {
                out.push(tc);
            }
        }
    }
    out
}

/// The integral over the whole waveform (charz's trapezoid).
fn whole(t: &[f64], y: &[f64]) -> f64 {
    wave::integ(t, y, t[0], t[t.len() - 1])
}

/// The edge of a waveform between ta and tb: (50 % time, 20-80 % time) taking the last crossings (a glitch that
/// crosses back counts against the cell).
fn edge_times(t: &[f64], y: &[f64], vdd: f64, rising: bool, th: &Thresholds, ta: f64, tb: f64) -> Option<(f64, f64)> {
    let th = &th.th;
    let (mid, lo, hi) = if rising { (th.out_rise, th.lo_rise, th.hi_rise) } else { (th.out_fall, th.lo_fall, th.hi_fall) };
    let t50 = *crossings(t, y, mid * vdd, rising, ta, tb).last()?;
    // rising: the last upper crossing, and the last lower crossing before it; falling: mirrored
    let (first_lvl, second_lvl) = if rising { (lo, hi) } else { (hi, lo) };
    let t2 = *crossings(t, y, second_lvl * vdd, rising, ta, tb).last()?;
    let t1 = *crossings(t, y, first_lvl * vdd, rising, ta, t2).last()?;
    Some((t50, t2 - t1))
}

// ---- the fit

fn fit_deck(ctx: &Ctx, c: &Corner) -> Res<(Vec<String>, f64)> {
    let vdd = c.vdd_v;
    let sz = &ctx.sz;
    let t0 = 0.1e-9;
    let step = sz.fit_step_ps * 1e-12;
    let ramp = sz.cap_ramp_ps * 1e-12;
    let mut d = vec![
        format!("* gc-char size: R and C per um fit at {}", c.name),
        format!(".include \"{}\"", ctx.models_file(&c.process).display()),
        format!(".temp {}", c.temperature_c),
        format!("vdd vdd 0 {vdd}"),
    ];
    let mut loads = Vec::new();
    for (k, m) in ctx.sz.limits.keys().enumerate() {
        let n = ctx.is_nfet(m);
        let l = model_l(ctx, m)?;
        let (on, body) = if n { ("vdd", "0") } else { ("0", "vdd") };
        for (dir, (v0, v1)) in [("f", (vdd, 0.0)), ("r", (0.0, vdd))] {
            for (j, cl) in [sz.fit_loads.0, sz.fit_loads.1].iter().enumerate() {
                let tag = format!("{k}{dir}{j}");
                d.push(format!("vs{tag} s{tag} 0 pwl(0 {v0} {t0:e} {v0} {:e} {v1})", t0 + step));
                d.push(format!("xr{tag} n{tag} {on} s{tag} {body} {m} w={} l={}", sz.fit_w, l));
                d.push(format!("c{tag} n{tag} 0 {cl}f"));
                loads.push(*cl);
            }
        }
        // gate: channel ends and body at the body rail, the gate swung between the rails
        let (g0, g1) = if n { (0.0, vdd) } else { (vdd, 0.0) };
        d.push(format!("vg{k} g{k} 0 pwl(0 {g0} {t0:e} {g0} {:e} {g1})", t0 + ramp));
        d.push(format!("xg{k} {body} g{k} {body} {body} {m} w={} l={}", sz.fit_w, l));
        // diffusion: an off device (gate and source at the off rail), its drain swung between the rails
        let (off, d0, d1) = if n { ("0", 0.0, vdd) } else { ("vdd", vdd, 0.0) };
        d.push(format!("vd{k} d{k} 0 pwl(0 {d0} {t0:e} {d0} {:e} {d1})", t0 + ramp));
        d.push(format!("xd{k} d{k} {off} {off} {body} {m} w={} l={}", sz.fit_w, l));
    }
    d.push(".end".into());
    Ok((d, worst::greatest(&loads, "the fit's largest load")?))
}

fn model_l(ctx: &Ctx, m: &str) -> Res<f64> {
    let ls: Vec<f64> = ctx.sch.devices.iter().filter(|d| d.model == m).map(|d| d.l).collect();
    let l = *ls.first().ok_or_else(|| format!("{}: no {m} device to fit", ctx.sch.path.display()))?;
    if ls.iter().any(|x| (x - l).abs() > 1e-9) {
        return Err(format!("{}: the {m} devices have different lengths; the fit takes one per model", ctx.sch.path.display()));
    }
    Ok(l)
}

fn run_fit(ctx: &Ctx, ng: &mut Session, c: &Corner) -> Res<Fit> {
    let (deck, _) = fit_deck(ctx, c)?;
    ng.circ(&deck)?;
    let vdd = c.vdd_v;
    let t0 = 0.1e-9;
    // long enough for the slowest fit edge (a pass device near its threshold), step fine enough for the ps slopes
    ng.cmd("tran 0.5p 4n 0 0.5p")?;
    let t = ng.vec("time")?;
    let mut fit = Fit { corner: c.name.clone(), models: BTreeMap::new() };
    let sz = &ctx.sz;
    for (k, m) in sz.limits.keys().enumerate() {
        let mut mf = ModelFit { l: model_l(ctx, m)?, ..Default::default() };
        for dir in ["f", "r"] {
            let rising = dir == "r";
            let mut ts = [0.0; 2];
            for j in 0..2 {
                let tag = format!("{k}{dir}{j}");
                let s = ng.vec(&format!("s{tag}"))?;
                let n = ng.vec(&format!("n{tag}"))?;
                let ts_ = crossings(&t, &s, 0.5 * vdd, rising, t0, f64::MAX);
                let tn = crossings(&t, &n, 0.5 * vdd, rising, t0, f64::MAX);
                let (a, b) = (ts_.first(), tn.first());
                let (Some(a), Some(b)) = (a, b) else {
                    return Err(format!("fit {} {m}: the {} node never crosses 50 % (load {} fF)", c.name, if rising { "rising" } else { "falling" }, [sz.fit_loads.0, sz.fit_loads.1][j]));
                };
                ts[j] = (b - a) * 1e12;
            }
            let r = (ts[1] - ts[0]) / (sz.fit_loads.1 - sz.fit_loads.0) * sz.fit_w;
            if rising {
                mf.r_rise = r;
                mf.t_rise = (ts[0], ts[1]);
            } else {
                mf.r_fall = r;
                mf.t_fall = (ts[0], ts[1]);
            }
        }
        let qg = whole(&t, &ng.vec(&format!("vg{k}#branch"))?).abs();
        let qd = whole(&t, &ng.vec(&format!("vd{k}#branch"))?).abs();
        mf.c_gate = qg / vdd * 1e15 / sz.fit_w;
        mf.c_diff = qd / vdd * 1e15 / sz.fit_w;
        fit.models.insert(m.clone(), mf);
    }
    ng.cmd("destroy all")?;
    ng.cmd("remcirc")?;
    Ok(fit)
}

// ---- the bench

/// Input states in order (first input the most significant bit).
fn states(n: usize) -> Vec<Vec<bool>> {
    (0..(1usize << n)).map(|s| logic::state_vals(n, s)).collect()
}

/// The pairs of states one bench copy visits (there and back): every pair, or those one input apart.
fn pairs(n: usize, all: bool) -> Vec<(Vec<bool>, Vec<bool>)> {
    let st = states(n);
    let mut v = Vec::new();
    for i in 0..st.len() {
        for j in i + 1..st.len() {
            let dist = st[i].iter().zip(&st[j]).filter(|(a, b)| a != b).count();
            if all || dist == 1 {
                v.push((st[i].clone(), st[j].clone()));
            }
        }
    }
    v
}

struct BenchDeck {
    lines: Vec<String>,
    outputs: Vec<String>,
    pairs: Vec<(Vec<bool>, Vec<bool>)>,
    t1: f64,
    t2: f64,
    tend: f64,
}

fn bench_deck(ctx: &Ctx, c: &Corner, net: &Net, widths: &[f64], all: bool, window_ns: f64) -> Res<BenchDeck> {
    let b = &ctx.bench;
    let vdd = c.vdd_v;
    let sch = if *net == Net::Ours { &ctx.sch } else { &ctx.kit };
    let widths: Vec<f64> = if *net == Net::Ours { widths.to_vec() } else { ctx.kit.widths() };
    let inputs = &ctx.intent.inputs;
    let power = ["VPWR", "VGND", "VPB", "VNB"];
    let outputs: Vec<String> = if *net == Net::Ours {
        ctx.intent.outputs.clone()
    } else {
        sch.ports
            .iter()
            .filter(|p| !inputs.iter().any(|i| i.eq_ignore_ascii_case(p)) && !power.iter().any(|x| x.eq_ignore_ascii_case(p)))
            .cloned()
            .collect()
    };
    for i in inputs {
        if !sch.ports.iter().any(|p| p.eq_ignore_ascii_case(i)) {
            return Err(format!("{}: .subckt {} has no input {i}", sch.path.display(), sch.subckt));
        }
    }
    let full = b.ramp_ns * 100.0 / (b.ramp_hi_pct - b.ramp_lo_pct);
    let t1 = 0.2;
    let t2 = t1 + window_ns;
    let tend = t2 + window_ns;
    let (nf, pf) = (ctx.spec.str("library.nfet")?, ctx.spec.str("library.pfet")?);
    let mut d = vec![
        format!("* gc-char size: the bench at {} ({}), every input through its own driver", c.name, sch.subckt),
        format!(".include \"{}\"", ctx.models_file(&c.process).display()),
        format!(".temp {}", c.temperature_c),
    ];
    d.extend(sch.subckt_lines(&widths));
    let prs = pairs(inputs.len(), all);
    for (k, (s, t)) in prs.iter().enumerate() {
        for (j, pin) in inputs.iter().enumerate() {
            let p = pin.to_ascii_lowercase();
            // the driver inverts: its input is the complement of the pin's level
            let (v0, v1) = (if s[j] { 0.0 } else { vdd }, if t[j] { 0.0 } else { vdd });
            d.push(format!(
                "va{k}_{p} a{k}_{p} 0 pwl(0 {v0} {t1}n {v0} {:.6}n {v1} {t2}n {v1} {:.6}n {v0})",
                t1 + full,
                t2 + full
            ));
            d.push(format!("vd{k}_{p} vd{k}_{p} 0 {vdd}"));
            d.push(format!("xdn{k}_{p} p{k}_{p} a{k}_{p} 0 0 {nf} w={} l={}", b.driver_wn_um, b.driver_l_um));
            d.push(format!("xdp{k}_{p} p{k}_{p} a{k}_{p} vd{k}_{p} vd{k}_{p} {pf} w={} l={}", b.driver_wp_um, b.driver_l_um));
        }
        d.push(format!("vp{k} vp{k} 0 {vdd}"));
        let mut conn = Vec::new();
        for p in &sch.ports {
            let n = if let Some(i) = inputs.iter().find(|i| i.eq_ignore_ascii_case(p)) {
                format!("p{k}_{}", i.to_ascii_lowercase())
            } else if let Some(o) = outputs.iter().find(|o| o.eq_ignore_ascii_case(p)) {
                format!("o{k}_{}", o.to_ascii_lowercase())
            } else if p.eq_ignore_ascii_case("VPWR") || p.eq_ignore_ascii_case("VPB") {
                format!("vp{k}")
            } else if p.eq_ignore_ascii_case("VGND") || p.eq_ignore_ascii_case("VNB") {
                "0".to_string()
            } else {
                return Err(format!("{}: port {p} of {} is neither a pin of the cell nor a power pin", sch.path.display(), sch.subckt));
            };
            conn.push(n);
        }
        d.push(format!("xdut{k} {} {}", conn.join(" "), sch.subckt));
        for o in &outputs {
            let o = o.to_ascii_lowercase();
            d.push(format!("cl{k}_{o} o{k}_{o} 0 {}f", b.load_ff));
        }
    }
    d.push(".end".into());
    Ok(BenchDeck { lines: d, outputs, pairs: prs, t1: t1 * 1e-9, t2: t2 * 1e-9, tend: tend * 1e-9 })
}

fn run_bench(ctx: &Ctx, ng: &mut Session, c: &Corner, net: &Net, widths: &[f64], all: bool, window_ns: f64) -> Res<BenchRes> {
    let bd = bench_deck(ctx, c, net, widths, all, window_ns)?;
    // the last deck of each corner and netlist stays in the run folder (to rerun with the ngspice CLI)
    let keep = ctx.run.join(format!("bench_{}_{}.sp", c.name, if *net == Net::Ours { "ours" } else { "kit" }));
    let _ = std::fs::write(&keep, bd.lines.join("\n") + "\n");
    ng.circ(&bd.lines)?;
    let r = measure_bench(ctx, ng, c, net, &bd);
    ng.cmd("destroy all")?;
    ng.cmd("remcirc")?;
    r
}

fn measure_bench(ctx: &Ctx, ng: &mut Session, c: &Corner, net: &Net, bd: &BenchDeck) -> Res<BenchRes> {
    let b = &ctx.bench;
    let th = &ctx.th;
    let vdd = c.vdd_v;
    ng.cmd(&format!("tran {}p {:e} 0 {}p", b.tstep_ps, bd.tend, b.tstep_ps))?;
    let t = ng.vec("time")?;
    let inputs = &ctx.intent.inputs;
    let mut edges = Vec::new();
    for (k, (s, tt)) in bd.pairs.iter().enumerate() {
        let a: Vec<Vec<f64>> = inputs.iter().map(|p| ng.vec(&format!("a{k}_{}", p.to_ascii_lowercase()))).collect::<Res<_>>()?;
        let p: Vec<Vec<f64>> = inputs.iter().map(|p| ng.vec(&format!("p{k}_{}", p.to_ascii_lowercase()))).collect::<Res<_>>()?;
        let o: Vec<Vec<f64>> = bd.outputs.iter().map(|x| ng.vec(&format!("o{k}_{}", x.to_ascii_lowercase()))).collect::<Res<_>>()?;
        for (from, to, ta, tb) in [(s, tt, bd.t1, bd.t2), (tt, s, bd.t2, bd.tend)] {
            let label = format!("{}->{}", state_label(from), state_label(to));
            let changing: Vec<usize> = (0..inputs.len()).filter(|j| from[*j] != to[*j]).collect();
            // the trigger: the driver input's crossing of the first changing pin (the driver input moves opposite to the pin)
            let j0 = changing[0];
            let trig = *crossings(&t, &a[j0], th.th.in_rise * vdd, from[j0], ta, tb)
                .first()
                .ok_or_else(|| format!("{} {label}: the driver input of {} does not cross", c.name, inputs[j0]))?;
            let mut pins = Vec::new();
            for &j in &changing {
                let (t50, tr) = edge_times(&t, &p[j], vdd, to[j], th, ta, tb)
                    .ok_or_else(|| format!("{} {label}: pin {} does not make its edge", c.name, inputs[j]))?;
                pins.push(PinEdge { pin: inputs[j].clone(), delay_ns: (t50 - trig) * 1e9, transition_ns: tr * 1e9 });
            }
            let mut outs = Vec::new();
            for (x, name) in bd.outputs.iter().enumerate() {
                let before = wave::at(&t, &o[x], ta);
                let after = wave::at(&t, &o[x], tb);
                let (hb, ha) = (before > 0.5 * vdd, after > 0.5 * vdd);
                let rail = if ha { vdd } else { 0.0 };
                if (after - rail).abs() > th.full_rail * vdd {
                    return Err(format!(
                        "{} {label}: output {name} at {after:.3} V at the end of the window, not within {} % of its rail",
                        c.name,
                        th.full_rail * 100.0
                    ));
                }
                if *net == Net::Ours {
                    let f = &ctx.intent.functions.iter().find(|(n, _)| n == name).unwrap().1;
                    if f.eval(inputs, to)? != ha {
                        return Err(format!("{} {label}: output {name} settles at {after:.3} V, against its function", c.name));
                    }
                }
                if hb == ha {
                    let exc: Vec<f64> = (0..t.len()).filter(|&k| t[k] >= ta && t[k] <= tb).map(|k| (o[x][k] - rail).abs()).collect();
                    let dev = worst::greatest(&exc, &format!("{} {label}: output {name}'s excursion from its held level", c.name))?;
                    outs.push(OutEdge { out: name.clone(), switched: false, rising: ha, delay_ns: 0.0, transition_ns: 0.0, glitch_v: dev });
                    continue;
                }
                let (t50, tr) = edge_times(&t, &o[x], vdd, ha, th, ta, tb)
                    .ok_or_else(|| format!("{} {label}: output {name} does not complete its edge", c.name))?;
                outs.push(OutEdge { out: name.clone(), switched: true, rising: ha, delay_ns: (t50 - trig) * 1e9, transition_ns: tr * 1e9, glitch_v: 0.0 });
            }
            edges.push(Edge { from: state_label(from), to: state_label(to), pins, outs });
        }
    }
    edges.sort_by(|a, b| (a.from.clone(), a.to.clone()).cmp(&(b.from.clone(), b.to.clone())));
    Ok(BenchRes { corner: c.name.clone(), edges })
}

/// Run one job in this process (one ngspice session).
fn run_job(ctx: &Ctx, job: &Job) -> Res<JobOut> {
    let mut ng = Session::new()?;
    match job {
        Job::Fit { corner } => Ok(JobOut::Fit(run_fit(ctx, &mut ng, ctx.corner(corner)?)?)),
        Job::Bench { corner, net, widths, all_edges, window_ns } => {
            let c = ctx.corner(corner)?;
            if *net == Net::Ours && widths.len() != ctx.sch.devices.len() {
                return Err(format!("job: {} widths for {} devices", widths.len(), ctx.sch.devices.len()));
            }
            Ok(JobOut::Bench(run_bench(ctx, &mut ng, c, net, widths, *all_edges, *window_ns)?))
        }
    }
}

/// Run jobs in worker processes (`gc-char size <cell> --job JSON`), at most the bench's `jobs` at a time.
/// A job's error comes back as Err in its slot.
fn run_jobs(ctx: &Ctx, jobs: &[Job]) -> Res<Vec<Res<JobOut>>> {
    let exe = std::env::current_exe().map_err(|e| format!("cannot find gc-char's own path: {e}"))?;
    let mut out: Vec<Res<JobOut>> = Vec::new();
    for chunk in jobs.chunks(ctx.bench.jobs.max(1)) {
        let mut kids = Vec::new();
        for j in chunk {
            let js = serde_json::to_string(j).map_err(|e| e.to_string())?;
            let kid = std::process::Command::new(&exe)
                .args(["size", &ctx.intent.short, "--sizing"])
                .arg(&ctx.sz.path)
                .args(["--job", &js])
                .stdin(std::process::Stdio::null())
                .stdout(std::process::Stdio::piped())
                .stderr(std::process::Stdio::piped())
                .spawn()
                .map_err(|e| format!("cannot start a worker {}: {e}", exe.display()))?;
            kids.push(kid);
        }
        for kid in kids {
            let o = kid.wait_with_output().map_err(|e| format!("worker: {e}"))?;
            let text = String::from_utf8_lossy(&o.stdout);
            let last = text.lines().rev().find(|l| l.starts_with('{')).unwrap_or("");
            let r: Result<JobOut, String> = match serde_json::from_str::<Result<JobOut, String>>(last) {
                Ok(r) => r,
                Err(_) => Err(format!("worker gave no result (exit {:?}): {}", o.status.code(), String::from_utf8_lossy(&o.stderr).trim())),
            };
            out.push(r);
        }
    }
    Ok(out)
}

fn fits(ctx: &Ctx) -> Res<Vec<Fit>> {
    let jobs: Vec<Job> = ctx.corners.iter().map(|c| Job::Fit { corner: c.name.clone() }).collect();
    run_jobs(ctx, &jobs)?
        .into_iter()
        .map(|r| match r? {
            JobOut::Fit(f) => Ok(f),
            _ => Err("worker: expected a fit".to_string()),
        })
        .collect()
}

/// The bench at every corner for several width sets (ours) or the kit: [set][corner].
fn benches(ctx: &Ctx, net: Net, sets: &[Vec<f64>], all: bool, window_ns: f64) -> Res<Vec<Vec<Res<BenchRes>>>> {
    let mut jobs = Vec::new();
    for w in sets {
        for c in &ctx.corners {
            jobs.push(Job::Bench { corner: c.name.clone(), net: net.clone(), widths: w.clone(), all_edges: all, window_ns });
        }
    }
    let mut r = run_jobs(ctx, &jobs)?.into_iter();
    Ok(sets
        .iter()
        .map(|_| {
            ctx.corners
                .iter()
                .map(|_| match r.next().unwrap() {
                    Ok(JobOut::Bench(b)) => Ok(b),
                    Ok(_) => Err("worker: expected a bench result".to_string()),
                    Err(e) => Err(e),
                })
                .collect()
        })
        .collect())
}

// ------------------------------------------------------------------------------------------------------------
// the equations

struct EqVals<'a> {
    r: HashMap<String, (f64, f64)>,
    c: HashMap<String, f64>,
    rising: &'a HashMap<String, bool>,
}

impl rcexpr::Values for EqVals<'_> {
    fn r(&self, d: &str, rising: bool) -> f64 {
        let (f, r) = self.r[&d.to_ascii_lowercase()];
        if rising {
            r
        } else {
            f
        }
    }
    fn c(&self, n: &str) -> f64 {
        self.c[&n.to_ascii_lowercase()]
    }
    fn rising(&self, n: &str) -> bool {
        self.rising[&n.to_ascii_lowercase()]
    }
}

/// Node capacitances (fF) of every net at the given widths: gates, channel terminals, the bench load on outputs.
fn node_caps(ctx: &Ctx, fit: &Fit, widths: &[f64]) -> HashMap<String, f64> {
    let mut c: HashMap<String, f64> = HashMap::new();
    for (d, w) in ctx.sch.devices.iter().zip(widths) {
        let mf = &fit.models[&d.model];
        *c.entry(d.g.to_ascii_lowercase()).or_default() += mf.c_gate * w;
        *c.entry(d.d.to_ascii_lowercase()).or_default() += mf.c_diff * w;
        *c.entry(d.s.to_ascii_lowercase()).or_default() += mf.c_diff * w;
    }
    for o in &ctx.intent.outputs {
        *c.entry(o.to_ascii_lowercase()).or_default() += ctx.bench.load_ff;
    }
    c
}

/// The logic level of every output and internal node in an input state.
fn node_levels(ctx: &Ctx, state: &[bool]) -> Res<HashMap<String, bool>> {
    let mut m = HashMap::new();
    for (o, f) in &ctx.intent.functions {
        m.insert(o.to_ascii_lowercase(), f.eval(&ctx.intent.inputs, state)?);
    }
    for (n, _, f) in &ctx.sz.nodes {
        m.insert(n.to_ascii_lowercase(), f.eval(&ctx.intent.inputs, state)?);
    }
    Ok(m)
}

/// Every equation's delay (ps) at a corner's fit and the given widths, in sizing.toml order.
fn eq_delays(ctx: &Ctx, fit: &Fit, widths: &[f64]) -> Res<Vec<f64>> {
    let c = node_caps(ctx, fit, widths);
    let mut r = HashMap::new();
    for (d, w) in ctx.sch.devices.iter().zip(widths) {
        let mf = &fit.models[&d.model];
        let v = (mf.r_fall / w, mf.r_rise / w);
        r.insert(d.name.to_ascii_lowercase(), v);
        r.insert(d.inst.to_ascii_lowercase(), v);
    }
    let mut out = Vec::new();
    for e in &ctx.sz.equations {
        let lv = node_levels(ctx, &e.state)?;
        let vals = EqVals { r: r.clone(), c: c.clone(), rising: &lv };
        out.push(rcexpr::eval(&e.expr, &vals)?);
    }
    Ok(out)
}

/// The equations' worst delay relative to each corner's delay target (the quantity the equation step minimises).
fn eq_cost(ctx: &Ctx, fits: &[Fit], targets: &[Target], widths: &[f64], p: Option<f64>) -> Res<f64> {
    let mut terms = Vec::new();
    for (f, t) in fits.iter().zip(targets) {
        for d in eq_delays(ctx, f, widths)? {
            terms.push(d * 1e-3 / t.delay_ns);
        }
    }
    Ok(match p {
        // a smooth stand-in for the maximum (a p-norm) so that a coordinate search does not stall on a kink
        Some(p) => terms.iter().map(|x| x.powf(p)).sum::<f64>().powf(1.0 / p),
        None => worst::greatest(&terms, "the equations' worst delay ratio")?,
    })
}

/// A fixed-count compass search: for each step (largest first), passes over the devices trying +-step, until a
/// pass improves nothing (at most `passes`).
fn compass(ctx: &Ctx, start: &[f64], steps: &[f64], passes: usize, f: &mut dyn FnMut(&[f64]) -> Res<f64>) -> Res<(Vec<f64>, f64)> {
    let mut w = start.to_vec();
    let mut best = f(&w)?;
    for &st in steps {
        for _ in 0..passes {
            let mut improved = false;
            for k in 0..w.len() {
                for dir in [1.0, -1.0] {
                    let mut c = w.clone();
                    c[k] = ctx.snap(&ctx.sch.devices[k].model, w[k] + dir * st);
                    if (c[k] - w[k]).abs() < 1e-12 {
                        continue;
                    }
                    let v = f(&c)?;
                    if v < best - 1e-12 {
                        best = v;
                        w = c;
                        improved = true;
                        break;
                    }
                }
            }
            if !improved {
                break;
            }
        }
    }
    Ok((w, best))
}

/// Widths from the equations: the compass search on the smooth cost then on the true worst, from three starts
/// (every device at its minimum, middle and maximum width; never the schematic's, so that the result does not
/// depend on what a previous run wrote there); the best end point wins.
fn eq_widths(ctx: &Ctx, fits: &[Fit], targets: &[Target]) -> Res<Vec<f64>> {
    let devs = &ctx.sch.devices;
    let at = |f: f64| -> Vec<f64> {
        devs.iter()
            .map(|d| {
                let (lo, hi) = ctx.sz.limits[&d.model];
                ctx.snap(&d.model, lo + f * (hi - lo))
            })
            .collect()
    };
    let mut steps = Vec::new();
    let mut s = 0.32;
    while s >= ctx.sz.grid - 1e-12 {
        steps.push(ctx.snap_step(s));
        s /= 2.0;
    }
    let mut ends: Vec<(Vec<f64>, f64)> = Vec::new();
    for start in [at(0.0), at(0.5), at(1.0)] {
        let (w1, _) = compass(ctx, &start, &steps, 200, &mut |w| eq_cost(ctx, fits, targets, w, Some(16.0)))?;
        ends.push(compass(ctx, &w1, &steps, 200, &mut |w| eq_cost(ctx, fits, targets, w, None))?);
    }
    Ok(best_end(ends)?.0)
}

impl Ctx {
    fn snap_step(&self, s: f64) -> f64 {
        ((s / self.sz.grid).round() * self.sz.grid).max(self.sz.grid)
    }
}

// ------------------------------------------------------------------------------------------------------------
// targets, the simulation cost and the search

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Target {
    pub corner: String,
    pub kit_delay_ns: f64,
    pub kit_delay_edge: String,
    pub kit_transition_ns: f64,
    pub kit_transition_edge: String,
    pub delay_ns: f64,
    pub transition_ns: f64,
}

/// The figures the search weighs: per corner, worst delay / delay target and worst transition / transition target.
fn ratios(res: &[BenchRes], targets: &[Target]) -> Res<Vec<f64>> {
    let mut v = Vec::new();
    for (r, t) in res.iter().zip(targets) {
        let ((wd, _), (wt, _)) = r.worst()?;
        v.push(wd / t.delay_ns);
        v.push(wt / t.transition_ns);
    }
    Ok(v)
}

/// The sizing's figure of merit: the largest ratio (the factor by which the worse-missed target is missed; <= 1:
/// every target met), and the largest delay ratio beside it.
fn merit(res: &[BenchRes], targets: &[Target]) -> Res<(f64, f64)> {
    let r = ratios(res, targets)?;
    let delays: Vec<f64> = r.iter().step_by(2).cloned().collect();
    Ok((worst::greatest(&r, "the sizing's largest ratio")?, worst::greatest(&delays, "the sizing's largest delay ratio")?))
}

/// The search's cost: a smooth maximum (p-norm) of the ratios, so that a move that lowers one of two equal worst
/// ratios still counts (a coordinate search on the plain maximum stalls there).
fn sim_cost(ctx: &Ctx, res: &[BenchRes], targets: &[Target]) -> Res<f64> {
    let p = ctx.sz.search_p;
    Ok(ratios(res, targets)?.iter().map(|x| x.powf(p)).sum::<f64>().powf(1.0 / p))
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Move {
    pub device: String,
    pub from: f64,
    pub to: f64,
    pub step: f64,
    pub cost_before: f64,
    pub cost_after: f64,
    /// per corner: (worst delay, edge), (worst transition, edge) before and after
    pub before: Vec<((f64, String), (f64, String))>,
    pub after: Vec<((f64, String), (f64, String))>,
}

pub struct Search {
    pub start: Vec<f64>,
    pub widths: Vec<f64>,
    pub cost_start: f64,
    pub cost: f64,
    pub moves: Vec<Move>,
    pub evaluations: usize,
    pub rejected: Vec<String>,
}

/// The coordinate search on simulation: for each step of sizing.toml (largest first) at most `passes` passes over
/// the devices in schematic order; for each device both +step and -step are simulated (single-input edges) and the better one is taken if it lowers the cost. A candidate whose bench fails (an output not
/// at its rail, a wrong level) is rejected. Deterministic: no random choice anywhere.
/// The best end point of the equation searches: the least cost, an earlier one kept unless a later one is lower by
/// more than 1e-12 (end points whose costs differ by rounding).
fn best_end(ends: Vec<(Vec<f64>, f64)>) -> Res<(Vec<f64>, f64)> {
    worst::least_by_margin(ends, |e| e.1, 1e-12, "the equation searches' best end point")
}

/// The best of the trials that lower the cost: the least cost, the first on a tie.
fn best_trial<T>(trials: Vec<(f64, Vec<f64>, T)>) -> Res<(f64, Vec<f64>, T)> {
    worst::least_by(trials, |t| t.0, "the search's best trial")
}

fn search(ctx: &Ctx, start: &[f64], targets: &[Target]) -> Res<Search> {
    let win = ctx.bench.window_ns;
    let mut cache: HashMap<Vec<i64>, Option<Vec<BenchRes>>> = HashMap::new();
    let key = |w: &[f64]| -> Vec<i64> { w.iter().map(|x| (x / ctx.sz.grid).round() as i64).collect() };
    let mut rejected = Vec::new();
    let mut evals = 0;
    let mut eval = |sets: Vec<Vec<f64>>, cache: &mut HashMap<Vec<i64>, Option<Vec<BenchRes>>>, rejected: &mut Vec<String>| -> Res<()> {
        let todo: Vec<Vec<f64>> = sets.into_iter().filter(|w| !cache.contains_key(&key(w))).collect();
        if todo.is_empty() {
            return Ok(());
        }
        evals += todo.len();
        let res = benches(ctx, Net::Ours, &todo, false, win)?;
        for (w, r) in todo.iter().zip(res) {
            let v: Res<Vec<BenchRes>> = r.into_iter().collect();
            match v {
                Ok(v) => {
                    cache.insert(key(w), Some(v));
                }
                Err(e) => {
                    rejected.push(format!("{}: {e}", widths_text(ctx, w)));
                    cache.insert(key(w), None);
                }
            }
        }
        Ok(())
    };
    eval(vec![start.to_vec()], &mut cache, &mut rejected)?;
    let r0 = cache[&key(start)].clone().ok_or_else(|| format!("the search's start {} does not pass the bench: {}", widths_text(ctx, start), rejected.join("; ")))?;
    let mut w = start.to_vec();
    let mut cur = r0;
    let mut cost = sim_cost(ctx, &cur, targets)?;
    let cost_start = cost;
    let mut moves = Vec::new();
    for &st in &ctx.sz.search_steps {
        for _ in 0..ctx.sz.search_passes {
            let mut improved = false;
            for k in 0..w.len() {
                let mut cands = Vec::new();
                for dir in [1.0, -1.0] {
                    let mut c = w.clone();
                    c[k] = ctx.snap(&ctx.sch.devices[k].model, w[k] + dir * st);
                    if (c[k] - w[k]).abs() > 1e-12 {
                        cands.push(c);
                    }
                }
                eval(cands.clone(), &mut cache, &mut rejected)?;
                // the candidates that lower the cost; the best of them (the first on a tie)
                let mut better: Vec<(f64, Vec<f64>, Vec<BenchRes>)> = Vec::new();
                for c in cands {
                    if let Some(r) = cache[&key(&c)].clone() {
                        let v = sim_cost(ctx, &r, targets)?;
                        if v < cost - 1e-9 {
                            better.push((v, c, r));
                        }
                    }
                }
                let best = if better.is_empty() { None } else { Some(best_trial(better)?) };
                if let Some((v, c, r)) = best {
                    moves.push(Move {
                        device: ctx.sch.devices[k].name.clone(),
                        from: w[k],
                        to: c[k],
                        step: st,
                        cost_before: cost,
                        cost_after: v,
                        before: cur.iter().map(|x| x.worst()).collect::<Res<_>>()?,
                        after: r.iter().map(|x| x.worst()).collect::<Res<_>>()?,
                    });
                    eprintln!("gc-char size: {} {} -> {} cost {:.4} -> {:.4}", ctx.sch.devices[k].name, fmt_w(w[k]), fmt_w(c[k]), cost, v);
                    w = c;
                    cur = r;
                    cost = v;
                    improved = true;
                }
            }
            if !improved {
                break;
            }
        }
    }
    Ok(Search { start: start.to_vec(), widths: w, cost_start, cost, moves, evaluations: evals, rejected })
}

fn widths_text(ctx: &Ctx, w: &[f64]) -> String {
    ctx.sch.devices.iter().zip(w).map(|(d, w)| format!("{}={}", d.name, fmt_w(*w))).collect::<Vec<_>>().join(" ")
}

// ------------------------------------------------------------------------------------------------------------
// the equations against the schematic: which devices conduct in each state

/// For one equation: the devices it names that are off in its state (a misreading), and the conducting devices
/// with a channel terminal on its output that it does not name (paths it leaves out).
fn eq_reading(ctx: &Ctx, e: &Equation) -> Res<(Vec<String>, Vec<String>)> {
    let mut lv = node_levels(ctx, &e.state)?;
    for (i, v) in ctx.intent.inputs.iter().zip(&e.state) {
        lv.insert(i.to_ascii_lowercase(), *v);
    }
    let on = |d: &Device| -> Option<bool> {
        let g = *lv.get(&d.g.to_ascii_lowercase())?;
        Some(if d.nfet(&ctx.nfet) { g } else { !g })
    };
    let (mut rs, mut cs) = (Vec::new(), Vec::new());
    rcexpr::names(&e.expr, &mut rs, &mut cs);
    let mut off = Vec::new();
    for r in &rs {
        let d = &ctx.sch.devices[ctx.sch.device(r).unwrap()];
        if on(d) == Some(false) {
            off.push(d.name.clone());
        }
    }
    let out = e.output.to_ascii_lowercase();
    let mut missing = Vec::new();
    for d in &ctx.sch.devices {
        let touches = d.d.eq_ignore_ascii_case(&out) || d.s.eq_ignore_ascii_case(&out);
        if touches && on(d) == Some(true) && !rs.iter().any(|r| r.eq_ignore_ascii_case(&d.name)) {
            missing.push(d.name.clone());
        }
    }
    Ok((off, missing))
}

// ------------------------------------------------------------------------------------------------------------
// the report

const SEARCH_BEGIN: &str = "<!-- search: not regenerated by --check -->";
const SEARCH_END: &str = "<!-- end of search -->";

fn rel(ctx: &Ctx, p: &Path) -> String {
    p.strip_prefix(&ctx.repo).unwrap_or(p).display().to_string()
}

fn ns(x: f64) -> String {
    format!("{x:.3}")
}

/// The equation delay (ns) of an output for an edge: the equation of the destination state.
fn eq_for(ctx: &Ctx, eqd: &[f64], out: &str, to: &str) -> Option<f64> {
    ctx.sz.equations.iter().zip(eqd).find(|(e, _)| e.output == out && e.label == to).map(|(_, d)| d * 1e-3)
}

/// Per-edge table of one corner: equation and simulated delay, their ratio and the transition per output, and the
/// driver's share (driver input 50 % to the cell pin's 50 %).
fn edge_table(ctx: &Ctx, r: &BenchRes, eqd: &[f64]) -> String {
    let outs = &ctx.intent.outputs;
    let mut h = "| edge |".to_string();
    let mut sep = "|---|".to_string();
    for o in outs {
        h += &format!(" {o} eq | {o} sim | {o} sim/eq | {o} 20-80 % |");
        sep += "---:|---:|---:|---:|";
    }
    h += " pins: driver share, 20-80 % |\n";
    sep += "---|\n";
    let mut s = h + &sep;
    for e in &r.edges {
        s += &format!("| {}->{} |", e.from, e.to);
        for o in outs {
            let x = e.outs.iter().find(|x| &x.out == o).unwrap();
            if x.switched {
                let q = eq_for(ctx, eqd, o, &e.to).unwrap_or(f64::NAN);
                s += &format!(" {} | {} {} | {:.2} | {} |", ns(q), ns(x.delay_ns), if x.rising { "rise" } else { "fall" }, x.delay_ns / q, ns(x.transition_ns));
            } else {
                s += &format!(" - | holds {} (glitch {:.2} V) | - | - |", if x.rising { 1 } else { 0 }, x.glitch_v);
            }
        }
        let p: Vec<String> = e.pins.iter().map(|p| format!("{} {} / {}", p.pin, ns(p.delay_ns), ns(p.transition_ns))).collect();
        s += &format!(" {} |\n", p.join(", "));
    }
    s
}

fn widths_row(ctx: &Ctx, w: &[f64]) -> String {
    ctx.sch.devices.iter().zip(w).map(|(d, w)| format!("{} {}", d.name, fmt_w(*w))).collect::<Vec<_>>().join(", ")
}

/// Width of gates and of channel terminals on each input (um): the load the input's driver sees.
fn input_load(ctx: &Ctx, w: &[f64]) -> Vec<(String, f64, f64)> {
    ctx.intent
        .inputs
        .iter()
        .map(|i| {
            let (mut g, mut ch) = (0.0, 0.0);
            for (d, w) in ctx.sch.devices.iter().zip(w) {
                if d.g.eq_ignore_ascii_case(i) {
                    g += w;
                }
                if d.d.eq_ignore_ascii_case(i) || d.s.eq_ignore_ascii_case(i) {
                    ch += w;
                }
            }
            (i.clone(), g, ch)
        })
        .collect()
}

/// The largest driver share (driver input 50 % to pin 50 %) and pin transition over the single-input edges.
fn driver_share(r: &BenchRes) -> Res<(f64, f64)> {
    let pins: Vec<&PinEdge> = r.edges.iter().filter(|e| e.pins.len() == 1).map(|e| &e.pins[0]).collect();
    let d = worst::greatest_by(pins.iter(), |p| p.delay_ns, &format!("{}: the largest driver share", r.corner))?;
    let t = worst::greatest_by(pins.iter(), |p| p.transition_ns, &format!("{}: the largest pin transition", r.corner))?;
    Ok((d.delay_ns, t.transition_ns))
}

fn summary_rows(ctx: &Ctx, res: &[BenchRes], targets: &[Target]) -> Res<(String, bool)> {
    let mut s = "| corner | worst delay (edge) | target | met | worst transition (edge) | target | met |\n|---|---|---:|---|---|---:|---|\n".to_string();
    let mut all = true;
    for (r, t) in res.iter().zip(targets) {
        let ((d, de), (tr, te)) = r.worst()?;
        let (md, mt) = (d <= t.delay_ns, tr <= t.transition_ns);
        all &= md && mt;
        let yes = |ok: bool, x: f64| format!("{} ({x:.3} x)", if ok { "yes" } else { "**no**" });
        s += &format!(
            "| {} | {} ({de}) | {} | {} | {} ({te}) | {} | {} |\n",
            r.corner,
            ns(d),
            ns(t.delay_ns),
            yes(md, d / t.delay_ns),
            ns(tr),
            ns(t.transition_ns),
            yes(mt, tr / t.transition_ns)
        );
    }
    let _ = ctx;
    Ok((s, all))
}

/// The search and what the report says beside it: the refined widths' full bench, the schematic's widths when the
/// search ran (before --apply) and their bench, the command's run time.
pub struct SearchPart {
    pub se: Search,
    pub ref_res: Vec<BenchRes>,
    pub old_widths: Vec<f64>,
    pub old_res: Vec<BenchRes>,
    pub secs: f64,
}

pub struct Run {
    pub fits: Vec<Fit>,
    pub targets: Vec<Target>,
    pub eqw: Vec<f64>,
    pub eq_res: Vec<BenchRes>,
    pub search: Option<SearchPart>,
    pub sch_res: Vec<BenchRes>,
}

fn report(ctx: &Ctx, run: &Run) -> Res<String> {
    let b = &ctx.bench;
    let sz = &ctx.sz;
    let short = &ctx.intent.short;
    let mut s = String::new();
    s += &format!("# {}: sizing from RC equations, refined by simulation\n\n", ctx.intent.name);
    s += &format!(
        "Written by `gc-char size {short}` (crates/gc-char/src/sizing.rs, rcexpr.rs) from {} and the schematic {}; \
         do not edit. `gc-char size {short} --check` regenerates every section but the search (marked) and compares \
         it with this file; `--apply` writes the refined widths into the schematic.\n\n",
        rel(ctx, &sz.path),
        rel(ctx, &ctx.sch.path)
    );
    s += "## Bench\n\n";
    s += &format!(
        "- Every input {} through its own driver inverter (nfet W {} / pfet W {} um, L {} um, its own supply); the \
         driver's input is a linear ramp, {} ns between {} and {} % of VDD; {} fF on every output ({}, [bench]).\n",
        ctx.intent.inputs.join(", "),
        b.driver_wn_um,
        b.driver_wp_um,
        b.driver_l_um,
        b.ramp_ns,
        b.ramp_lo_pct,
        b.ramp_hi_pct,
        b.load_ff,
        rel(ctx, &sz.bench)
    );
    s += &format!(
        "- Delay: the driver's input {:.0} % to the output {:.0} %; transition: the output's {:.0}-{:.0} % (the spec's \
         thresholds). The last crossing in the window counts (a glitch that crosses back counts against the cell).\n",
        ctx.th.th.in_rise * 100.0,
        ctx.th.th.out_rise * 100.0,
        ctx.th.th.lo_rise * 100.0,
        ctx.th.th.hi_rise * 100.0
    );
    s += &format!(
        "- Edges: the {} between the input states ({}); one bench copy per pair of states, there and back, each state \
         held {} ns (the search simulates the single-input edges only). A change of both inputs switches no output: its \
         row gives the largest excursion from the held level instead.\n",
        (1usize << ctx.intent.inputs.len()) * ((1usize << ctx.intent.inputs.len()) - 1),
        ctx.intent.inputs.join(" "),
        b.window_ns
    );
    s += &format!(
        "- Netlists: the schematic with w and l only (no junction area: the schematic-mode figures) and the kit's \
         {} CDL read the same way; the spec's trimmed models at {}; transient step {} ps; one ngspice thread per run.\n\n",
        sz.kit,
        ctx.corners.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(" and "),
        b.tstep_ps
    );

    // fits
    s += "## Fitted resistance and capacitance per um of width\n\n";
    s += &format!(
        "R: a device {} um wide, gate held on, its far terminal stepped between the rails in {} ps, the near terminal \
         loaded with {} and {} fF; R = (t50 at the larger load - t50 at the smaller) / (load difference) x width, so \
         R x C is a 50 % delay directly (no ln 2) and the device's own capacitance drops out. \"fall\" = the near \
         node falls (an nfet to ground, a pfet passing a 0), \"rise\" = it rises. C gate: charge into the gate over a \
         rail-to-rail swing with channel ends and body at the rail, / VDD. C diffusion: charge into the drain of an \
         off device over a rail-to-rail swing, / VDD (no ad/as in the schematic: overlap and fringe only).\n\n",
        sz.fit_w, sz.fit_step_ps, sz.fit_loads.0, sz.fit_loads.1
    );
    s += "| corner | device | L (um) | R fall (kohm um) | R rise (kohm um) | C gate (fF/um) | C diffusion (fF/um) | t50 fall / rise at the loads (ps) |\n|---|---|---:|---:|---:|---:|---:|---|\n";
    for f in &run.fits {
        for (m, x) in &f.models {
            s += &format!(
                "| {} | {m} | {} | {:.2} | {:.2} | {:.3} | {:.3} | {:.1}, {:.1} / {:.1}, {:.1} |\n",
                f.corner, x.l, x.r_fall, x.r_rise, x.c_gate, x.c_diff, x.t_fall.0, x.t_fall.1, x.t_rise.0, x.t_rise.1
            );
        }
    }

    // targets
    s += "\n## Targets (the kit cell in the same bench)\n\n";
    s += &format!(
        "Delay target = {} x the kit's worst delay, transition target = {} x its worst transition ({} [targets]).\n\n",
        sz.delay_ratio,
        sz.transition_ratio,
        rel(ctx, &sz.path)
    );
    s += &format!("| corner | {} worst delay (edge) | worst transition (edge) | delay target | transition target |\n|---|---|---|---:|---:|\n", sz.kit);
    for t in &run.targets {
        s += &format!(
            "| {} | {} ({}) | {} ({}) | {} | {} |\n",
            t.corner,
            ns(t.kit_delay_ns),
            t.kit_delay_edge,
            ns(t.kit_transition_ns),
            t.kit_transition_edge,
            ns(t.delay_ns),
            ns(t.transition_ns)
        );
    }

    // equations
    s += "\n## The equations and the schematic\n\n";
    s += &format!(
        "From {} ([equations], one per output and input state {}; R<device> is the on-resistance of the schematic's \
         X<device>, C<node> the node's capacitance; a resistance is taken for the edge of the node it charges). \
         Internal nodes: {}. Checked against the schematic by logic: in the equation's state every device it names \
         must conduct (column \"named but off\"), and the column \"conducting on the output, not named\" lists the \
         devices with a channel terminal on the output that conduct in that state but are not in the equation.\n\n",
        rel(ctx, &sz.path),
        ctx.intent.inputs.join(" "),
        sz.nodes.iter().map(|(n, f, _)| format!("{n} = {f}")).collect::<Vec<_>>().join(", ")
    );
    s += "| output | state | equation | named but off | conducting on the output, not named |\n|---|---|---|---|---|\n";
    let mut misread = 0;
    for e in &sz.equations {
        let (off, missing) = eq_reading(ctx, e)?;
        misread += off.len();
        s += &format!(
            "| {} | {} | `{}` | {} | {} |\n",
            e.output,
            e.label,
            e.text,
            if off.is_empty() { "-".into() } else { off.join(" ") },
            if missing.is_empty() { "-".into() } else { missing.join(" ") }
        );
    }
    s += &format!(
        "\n{}\n\n",
        if misread == 0 {
            "Every device the equations name conducts in its state: the equations agree with the schematic's reading."
        } else {
            "**Some equations name devices that are off in their state (see the table): the equations and the schematic disagree.**"
        }
    );

    // equation widths
    s += "## Widths from the equations\n\n";
    s += &format!(
        "Chosen to minimise the worst equation delay relative to each corner's delay target (every equation, every \
         corner) within the limits ({} [limits]), on the {} um grid: a compass search (steps from 0.32 um halving to \
         the grid) on a smooth maximum (16-norm) then on the true maximum, from three starts (all devices at their \
         minimum, middle and maximum width); the best end point.\n\n",
        rel(ctx, &sz.path),
        sz.grid
    );
    s += "| device | model | d g s | range (um) | equations |\n|---|---|---|---|---:|\n";
    for (d, w) in ctx.sch.devices.iter().zip(&run.eqw) {
        let (lo, hi) = sz.limits[&d.model];
        s += &format!("| {} | {} | {} {} {} | {lo}..{hi} | {} |\n", d.name, d.model, d.d, d.g, d.s, fmt_w(*w));
    }
    s += "\nEquation delays at these widths (ns):\n\n| output | state |";
    for f in &run.fits {
        s += &format!(" {} |", f.corner);
    }
    s += "\n|---|---|";
    for _ in &run.fits {
        s += "---:|";
    }
    s += "\n";
    let eqd: Vec<Vec<f64>> = run.fits.iter().map(|f| eq_delays(ctx, f, &run.eqw)).collect::<Res<_>>()?;
    for (k, e) in sz.equations.iter().enumerate() {
        s += &format!("| {} | {} |", e.output, e.label);
        for d in &eqd {
            s += &format!(" {} |", ns(d[k] * 1e-3));
        }
        s += "\n";
    }

    s += "\n## Equations against simulation at the equation widths\n\n";
    s += "Per edge: the equation of the destination state, the simulated delay, their ratio and the output transition \
          (ns); the last column gives each switching pin's share of the path (driver input 50 % to the pin's 50 %) and \
          the pin's 20-80 % transition, which the equations (an ideal step at the pin) leave out.\n\n";
    for (r, d) in run.eq_res.iter().zip(&eqd) {
        s += &format!("{}:\n\n{}\n", r.corner, edge_table(ctx, r, d));
    }
    let (sum, _) = summary_rows(ctx, &run.eq_res, &run.targets)?;
    s += &sum;
    s += "\n";

    // search
    s += SEARCH_BEGIN;
    s += "\n\n## Refinement by simulation\n\n";
    match &run.search {
        None => s += "(not run)\n\n",
        Some(SearchPart { se, ref_res, old_widths, old_res, secs }) => {
            s += &format!(
                "Cost: the {}-norm (a smooth maximum) of every corner's worst delay / delay target and worst transition \
                 / transition target, i.e. the sizing that best meets both targets; the figure of merit is their plain \
                 maximum (<= 1: every target met). Coordinate search from the equation widths: steps {} um, at most {} \
                 passes per step over the devices in schematic order, each device tried at +step and -step (both \
                 simulated at every corner, single-input edges), the better taken if it lowers the cost; no random \
                 choice. {} width sets simulated ({} rejected: a bench failure); run time of the whole command {:.0} s.\n\n",
                sz.search_p,
                sz.search_steps.iter().map(|x| fmt_w(*x)).collect::<Vec<_>>().join(", "),
                sz.search_passes,
                se.evaluations,
                se.rejected.len(),
                secs
            );
            let (m0, d0) = merit(&run.eq_res, &run.targets)?;
            let (m1, d1) = merit(ref_res, &run.targets)?;
            s += &format!(
                "Cost {:.4} at the equation widths, {:.4} refined; largest ratio {:.3} -> {:.3} (worst delay ratio {:.3} -> {:.3}).\n\n",
                se.cost_start, se.cost, m0, m1, d0, d1
            );
            s += "| # | device | W (um) | step | cost |";
            for c in &ctx.corners {
                s += &format!(" {} worst delay | worst transition |", c.name);
            }
            s += "\n|---|---|---|---:|---|";
            for _ in &ctx.corners {
                s += "---|---|";
            }
            s += "\n";
            for (k, m) in se.moves.iter().enumerate() {
                s += &format!("| {} | {} | {} -> {} | {} | {:.4} -> {:.4} |", k + 1, m.device, fmt_w(m.from), fmt_w(m.to), fmt_w(m.step), m.cost_before, m.cost_after);
                for (b0, a0) in m.before.iter().zip(&m.after) {
                    s += &format!(" {} -> {} ({}) | {} -> {} ({}) |", ns(b0.0 .0), ns(a0.0 .0), a0.0 .1, ns(b0.1 .0), ns(a0.1 .0), a0.1 .1);
                }
                s += "\n";
            }
            s += "\nPer device: the equation and refined widths, the equations that name it, and what its accepted moves \
                  bought: the target ratio (corner, delay or transition) that its moves lowered most in total, with the \
                  edge that set it after the last such move.\n\n";
            s += "| device | equations | refined | change | on the inputs | moves | named in | its moves bought |\n|---|---:|---:|---:|---|---:|---|---|\n";
            for ((d, a), b) in ctx.sch.devices.iter().zip(&se.start).zip(&se.widths) {
                let named: Vec<String> = sz
                    .equations
                    .iter()
                    .filter(|e| {
                        let (mut r, mut c) = (Vec::new(), Vec::new());
                        rcexpr::names(&e.expr, &mut r, &mut c);
                        r.iter().any(|x| x.eq_ignore_ascii_case(&d.name))
                    })
                    .map(|e| format!("{}.{}", e.output, e.label))
                    .collect();
                let mv: Vec<&Move> = se.moves.iter().filter(|m| m.device == d.name).collect();
                let mut on = Vec::new();
                for i in &ctx.intent.inputs {
                    if d.g.eq_ignore_ascii_case(i) {
                        on.push(format!("gate {i}"));
                    }
                    if d.d.eq_ignore_ascii_case(i) || d.s.eq_ignore_ascii_case(i) {
                        on.push(format!("channel {i}"));
                    }
                }
                s += &format!(
                    "| {} | {} | {} | {:+.3} | {} | {} | {} | {} |\n",
                    d.name,
                    fmt_w(*a),
                    fmt_w(*b),
                    b - a,
                    if on.is_empty() { "-".into() } else { on.join(", ") },
                    mv.len(),
                    if named.is_empty() { "-".into() } else { named.join(" ") },
                    bought(ctx, &mv, &run.targets)?
                );
            }
            // why: the terms the equations miss, in numbers
            s += "\n### Why the widths moved\n\n";
            let li = input_load(ctx, &se.start);
            let lr = input_load(ctx, &se.widths);
            let pass: Vec<String> = ctx
                .sch
                .devices
                .iter()
                .filter(|d| ctx.intent.inputs.iter().any(|i| d.d.eq_ignore_ascii_case(i) || d.s.eq_ignore_ascii_case(i)))
                .map(|d| d.name.clone())
                .collect();
            s += &format!(
                "- The input drivers. The equations start from an ideal step at the cell's pins. In the bench each pin \
                 is a driver inverter's output, and it carries the gates of the devices on it and, through the devices \
                 with a channel terminal on an input ({}), the charge of the outputs and of the internal node itself. \
                 Gate / channel width on each input, equations -> refined: {}.\n",
                pass.join(" "),
                li.iter()
                    .zip(&lr)
                    .map(|(a, b)| format!("{} {:.2} / {:.2} -> {:.2} / {:.2} um", a.0, a.1, a.2, b.1, b.2))
                    .collect::<Vec<_>>()
                    .join("; ")
            );
            for (a, b) in run.eq_res.iter().zip(ref_res) {
                let (da, ta) = driver_share(a)?;
                let (db, tb) = driver_share(b)?;
                let ((wa, _), _) = a.worst()?;
                let ((wb, _), _) = b.worst()?;
                s += &format!(
                    "  At {}: the driver's share of the path (driver input 50 % to pin 50 %) is up to {} ns of the {} ns \
                     worst delay at the equation widths, {} ns of {} ns refined; the pins' 20-80 % transitions up to \
                     {} -> {} ns.\n",
                    a.corner,
                    ns(da),
                    ns(wa),
                    ns(db),
                    ns(wb),
                    ns(ta),
                    ns(tb)
                );
            }
            // the edges where the equations are furthest off (simulated cell part over the equation)
            let mut worst_ratio: Vec<(f64, String)> = Vec::new();
            for (r, d) in run.eq_res.iter().zip(&eqd) {
                for e in &r.edges {
                    for o in e.outs.iter().filter(|o| o.switched) {
                        if let Some(q) = eq_for(ctx, d, &o.out, &e.to) {
                            let share = worst::greatest_by(e.pins.iter(), |p| p.delay_ns, &format!("{} {}->{}: the driver share", r.corner, e.from, e.to))?.delay_ns;
                            worst_ratio.push(((o.delay_ns - share) / q, format!("{} {}->{} {}", r.corner, e.from, e.to, o.out)));
                        }
                    }
                }
            }
            let worst_ratio = furthest_first(worst_ratio)?;
            let gated: Vec<String> = ctx
                .intent
                .inputs
                .iter()
                .map(|i| {
                    let g: Vec<&str> = ctx.sch.devices.iter().filter(|d| d.g.eq_ignore_ascii_case(i)).map(|d| d.name.as_str()).collect();
                    format!("{} on {i}", g.join(" "))
                })
                .collect();
            s += &format!(
                "- The input ramp and the fight of the outgoing path. The fit's R has its gate fully on and a step at its \
                 far terminal; in the cell the devices that open the new path and close the old one have a pin as their \
                 gate ({}) and move along that pin's ramp (the last column of the tables), and the internal node follows \
                 one gate later. The equations count every path that conducts in the new state as a parallel helper from \
                 the start; in the transition the path of the old state (restorer pair or feedback device) stays on until \
                 its gate has moved, and the new path must overpower it. The cell's own part of the delay (pin 50 % to \
                 output 50 %) over the equation is largest at {} (equation widths).\n",
                gated.join("; "),
                worst_ratio.iter().take(4).map(|(x, w)| format!("{w} ({x:.2})")).collect::<Vec<_>>().join(", ")
            );
            s += "- Diffusion capacitance. The schematic has no junction area (w and l only), so the bench and the fit \
                  see overlap and fringe capacitance only; the extracted netlist adds the junctions and the wiring, which \
                  the twin bench on extracted netlists judges.\n";
            s += "- The moves above show which figure each step bought: a move is taken only if it lowers the cost, and \
                  the table gives each corner's worst delay and transition (with the edge that sets them) before and after.\n\n";
            let (osum, _) = summary_rows(ctx, old_res, &run.targets)?;
            s += &format!("The schematic's widths when the search ran: {}.\n\n{osum}\n", widths_row(ctx, old_widths));
            let (sum, _) = summary_rows(ctx, ref_res, &run.targets)?;
            s += &format!("Refined widths: {}.\n\n{sum}\n", widths_row(ctx, &se.widths));
        }
    }
    s += SEARCH_END;
    s += "\n\n";

    // the schematic as it is
    s += &format!("## The schematic ({})\n\n", rel(ctx, &ctx.sch.path));
    let w = ctx.sch.widths();
    s += &format!("Widths: {}.\n\n", widths_row(ctx, &w));
    for (r, f) in run.sch_res.iter().zip(&run.fits) {
        let d = eq_delays(ctx, f, &w)?;
        s += &format!("{}:\n\n{}\n", r.corner, edge_table(ctx, r, &d));
    }
    let (sum, all) = summary_rows(ctx, &run.sch_res, &run.targets)?;
    s += &sum;
    s += &format!(
        "\n{}\n",
        if all {
            "Both targets are met at every corner in this bench (schematic level; the twin bench judges the extracted netlists)."
        } else {
            "Not every target is met in this bench (marked **no** above; schematic level; the twin bench judges the extracted netlists)."
        }
    );
    Ok(s)
}

/// The edges in order of their ratio, the largest first (the first of equal ones first); Err on a NaN ratio.
fn furthest_first(mut v: Vec<(f64, String)>) -> Res<Vec<(f64, String)>> {
    if let Some(x) = v.iter().find(|x| x.0.is_nan()) {
        return Err(format!("the equations' ratio at {} is NaN", x.1));
    }
    // a ranking for the report (its head is what worst::greatest_by takes); stable, so equal ones keep their order
    v.sort_by(|a, b| b.0.total_cmp(&a.0));
    Ok(v)
}

/// What a device's moves bought: the ratio (corner, delay or transition) with the largest total decrease.
fn bought(ctx: &Ctx, mv: &[&Move], targets: &[Target]) -> Res<String> {
    if mv.is_empty() {
        return Ok("-".into());
    }
    let mut gain: Vec<(f64, String, f64, f64)> = Vec::new();
    for (c, t) in targets.iter().enumerate() {
        for (kind, tv) in [("delay", t.delay_ns), ("transition", t.transition_ns)] {
            let pick = |x: &((f64, String), (f64, String))| if kind == "delay" { x.0.clone() } else { x.1.clone() };
            let mut total = 0.0;
            let mut edge = String::new();
            for m in mv {
                let (b0, a0) = (pick(&m.before[c]), pick(&m.after[c]));
                total += (b0.0 - a0.0) / tv;
                if b0.0 > a0.0 {
                    edge = a0.1.clone();
                }
            }
            let first = pick(&mv[0].before[c]).0 / tv;
            let last = pick(&mv[mv.len() - 1].after[c]).0 / tv;
            gain.push((total, format!("{} {kind} ({edge})", t.corner), first, last));
        }
    }
    let _ = ctx;
    match worst::greatest_by(gain.iter(), |g| g.0, "the ratio a device's moves bought")? {
        (g, what, a, b) if *g > 0.0 => Ok(format!("{what}: {a:.3} -> {b:.3} x target over its moves")),
        _ => Ok("the cost only (no single ratio fell)".into()),
    }
}

fn strip_search(s: &str) -> String {
    match (s.find(SEARCH_BEGIN), s.find(SEARCH_END)) {
        (Some(a), Some(b)) if b > a => format!("{}{}", &s[..a], &s[b + SEARCH_END.len()..]),
        _ => s.to_string(),
    }
}

/// Write new widths into the schematic's device lines and its "* Widths:" header line (the rest unchanged).
fn apply(ctx: &Ctx, widths: &[f64]) -> Res<()> {
    let p = &ctx.sch.path;
    let text = std::fs::read_to_string(p).map_err(|e| format!("{}: cannot read: {e}", p.display()))?;
    let mut done = vec![false; widths.len()];
    let mut header = false;
    let note = format!(
        "* Widths: from the RC equations of {}, refined by simulation (`gc-char size {}`, {}).",
        rel(ctx, &ctx.sz.path),
        ctx.intent.short,
        rel(ctx, &ctx.sz.report)
    );
    let mut out = Vec::new();
    for line in text.lines() {
        if line.starts_with("* Widths:") {
            out.push(note.clone());
            header = true;
            continue;
        }
        let first = line.split_whitespace().next().unwrap_or("");
        if let Some(k) = ctx.sch.devices.iter().position(|d| d.inst.eq_ignore_ascii_case(first)) {
            let toks: Vec<String> = line
                .split_whitespace()
                .map(|t| if t.to_ascii_lowercase().starts_with("w=") { format!("w={}", fmt_w(widths[k])) } else { t.to_string() })
                .collect();
            if !line.split_whitespace().any(|t| t.to_ascii_lowercase().starts_with("w=")) {
                return Err(format!("{}: {}: no w= on the device's line", p.display(), first));
            }
            done[k] = true;
            out.push(toks.join(" "));
            continue;
        }
        out.push(line.to_string());
    }
    if let Some(k) = done.iter().position(|d| !d) {
        return Err(format!("{}: device {} not found", p.display(), ctx.sch.devices[k].inst));
    }
    if !header {
        let at = out.iter().position(|l| l.to_ascii_lowercase().starts_with(".subckt")).unwrap_or(0);
        out.insert(at, note);
    }
    std::fs::write(p, out.join("\n") + "\n").map_err(|e| format!("{}: {e}", p.display()))
}

fn bench_set(v: Vec<Vec<Res<BenchRes>>>, what: &str) -> Res<Vec<Vec<BenchRes>>> {
    v.into_iter()
        .map(|set| set.into_iter().collect::<Res<Vec<_>>>().map_err(|e| format!("{what}: {e}")))
        .collect()
}

/// `gc-char size <cell> [--sizing FILE] [--apply | --check | --fit-only] [--job JSON]`
pub fn run(args: &[String]) -> Res<()> {
    let mut cell = None;
    let mut sizing = None;
    let mut job = None;
    let (mut do_apply, mut check, mut fit_only) = (false, false, false);
    let mut k = 0;
    while k < args.len() {
        match args[k].as_str() {
            "--sizing" => {
                k += 1;
                sizing = Some(PathBuf::from(args.get(k).ok_or("--sizing needs a file")?));
            }
            "--job" => {
                k += 1;
                job = Some(args.get(k).cloned().ok_or("--job needs a JSON job")?);
            }
            "--apply" => do_apply = true,
            "--check" => check = true,
            "--fit-only" => fit_only = true,
            s if cell.is_none() && !s.starts_with('-') => cell = Some(s.strip_prefix("guardcell__").unwrap_or(s).to_string()),
            s => return Err(format!("unexpected argument {s}")),
        }
        k += 1;
    }
    let short = cell.ok_or("no cell given")?;
    if let Some(j) = job {
        // a worker: one job, its result (or error) as one JSON line
        let r: Result<JobOut, String> = (|| {
            let ctx = Ctx::load(&short, sizing)?;
            let job: Job = serde_json::from_str(&j).map_err(|e| format!("--job: {e}"))?;
            run_job(&ctx, &job)
        })();
        println!("{}", serde_json::to_string(&r).map_err(|e| e.to_string())?);
        return Ok(());
    }
    if do_apply && check {
        return Err("--apply and --check exclude each other".into());
    }
    let t0 = Instant::now();
    let mut ctx = Ctx::load(&short, sizing)?;
    ctx.write_models()?;
    let fits = fits(&ctx)?;
    if fit_only {
        println!("{}", serde_json::to_string_pretty(&fits).map_err(|e| e.to_string())?);
        return Ok(());
    }
    let win = ctx.bench.window_ns;
    let kit = bench_set(benches(&ctx, Net::Kit, &[vec![]], true, win)?, &format!("the kit's {}", ctx.sz.kit))?.remove(0);
    let targets: Vec<Target> = kit
        .iter()
        .map(|r| {
            let ((d, de), (t, te)) = r.worst()?;
            Ok(Target {
                corner: r.corner.clone(),
                kit_delay_ns: d,
                kit_delay_edge: de,
                kit_transition_ns: t,
                kit_transition_edge: te,
                delay_ns: ctx.sz.delay_ratio * d,
                transition_ns: ctx.sz.transition_ratio * t,
            })
        })
        .collect::<Res<_>>()?;
    let eqw = eq_widths(&ctx, &fits, &targets)?;
    eprintln!("gc-char size: equation widths {}", widths_text(&ctx, &eqw));
    let schw = ctx.sch.widths();
    let mut sets = bench_set(benches(&ctx, Net::Ours, &[eqw.clone(), schw.clone()], true, win)?, "the bench")?;
    let (eq_res, old_res) = (sets.remove(0), sets.remove(0));
    let mut run = Run { fits, targets, eqw: eqw.clone(), eq_res, search: None, sch_res: old_res.clone() };
    let path = ctx.sz.report.clone();
    if check {
        let text = report(&ctx, &run)?;
        let old = std::fs::read_to_string(&path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
        if strip_search(&old) != strip_search(&text) {
            let at = strip_search(&old);
            let a: Vec<&str> = at.lines().collect();
            let bt = strip_search(&text);
            let b: Vec<&str> = bt.lines().collect();
            let k = a.iter().zip(&b).position(|(x, y)| x != y).unwrap_or(a.len().min(b.len()));
            return Err(format!(
                "{}: differs from a regeneration at line {} (outside the search section):\n  committed:   {}\n  regenerated: {}\n(run `gc-char size {short}`)",
                path.display(),
                k + 1,
                a.get(k).unwrap_or(&"<end>"),
                b.get(k).unwrap_or(&"<end>")
            ));
        }
        println!("gc-char size: {} agrees with the schematic ({:.1} s)", path.display(), t0.elapsed().as_secs_f64());
        return Ok(());
    }
    let se = search(&ctx, &eqw, &run.targets)?;
    let ref_res = bench_set(benches(&ctx, Net::Ours, &[se.widths.clone()], true, win)?, "the refined widths")?.remove(0);
    if do_apply {
        apply(&ctx, &se.widths)?;
        for (d, w) in ctx.sch.devices.iter_mut().zip(&se.widths) {
            d.w = *w;
        }
        run.sch_res = ref_res.clone();
    }
    let secs = t0.elapsed().as_secs_f64();
    run.search = Some(SearchPart { se, ref_res, old_widths: schw, old_res, secs });
    let text = report(&ctx, &run)?;
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    }
    std::fs::write(&path, &text).map_err(|e| format!("{}: {e}", path.display()))?;
    println!("gc-char size: wrote {} in {:.0} s{}", path.display(), t0.elapsed().as_secs_f64(), if do_apply { " and the refined widths into the schematic" } else { "" });
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn out(o: &str, switched: bool, d: f64, t: f64) -> OutEdge {
        OutEdge { out: o.into(), switched, rising: true, delay_ns: d, transition_ns: t, glitch_v: 0.0 }
    }

    fn edge(to: &str, share: f64, outs: Vec<OutEdge>) -> Edge {
        Edge { from: "00".into(), to: to.into(), pins: vec![PinEdge { pin: "A".into(), delay_ns: share, transition_ns: 2.0 * share }], outs }
    }

    fn bench(edges: Vec<Edge>) -> BenchRes {
        BenchRes { corner: "tt".into(), edges }
    }

    fn target(d: f64, t: f64) -> Target {
        Target { corner: "tt".into(), kit_delay_ns: d, kit_delay_edge: String::new(), kit_transition_ns: t, kit_transition_edge: String::new(), delay_ns: d, transition_ns: t }
    }

    #[test]
    fn bench_worst_is_the_largest_switched_edge_in_both_orders() {
        // edge 10: delay 0.5, transition 0.2; edge 01: delay 0.3, transition 0.4; a non-switching output counts never
        let (a, b) = (edge("10", 0.05, vec![out("Y", true, 0.5, 0.2)]), edge("01", 0.07, vec![out("Y", true, 0.3, 0.4), out("Z", false, 9.0, 9.0)]));
        for r in [bench(vec![a.clone(), b.clone()]), bench(vec![b.clone(), a.clone()])] {
            let ((d, de), (t, te)) = r.worst().unwrap();
            assert_eq!((d, t), (0.5, 0.4));
            assert!(de.starts_with("00->10") && te.starts_with("00->01"), "{de} / {te}");
            assert_eq!(driver_share(&r).unwrap(), (0.07, 0.14), "the largest driver share and pin transition");
        }
        assert!(bench(vec![]).worst().is_err(), "no switched edge: no worst");
        assert!(bench(vec![edge("10", 0.05, vec![out("Y", false, 0.0, 0.0)])]).worst().is_err());
        assert!(bench(vec![edge("10", 0.05, vec![out("Y", true, f64::NAN, 0.1)])]).worst().is_err());
        assert!(driver_share(&bench(vec![])).is_err());
    }

    #[test]
    fn merit_is_the_largest_ratio_in_both_orders() {
        // corner 1: delay ratio 0.5 / 1.0, transition ratio 0.4 / 0.2 = 2; corner 2: delay 3.0 / 2.0 = 1.5, transition 0.1
        let r1 = bench(vec![edge("10", 0.0, vec![out("Y", true, 0.5, 0.4)])]);
        let r2 = bench(vec![edge("10", 0.0, vec![out("Y", true, 3.0, 0.1)])]);
        let (t1, t2) = (target(1.0, 0.2), target(2.0, 1.0));
        assert_eq!(merit(&[r1.clone(), r2.clone()], &[t1.clone(), t2.clone()]).unwrap(), (2.0, 1.5));
        assert_eq!(merit(&[r2, r1], &[t2, t1]).unwrap(), (2.0, 1.5));
        assert!(merit(&[], &[]).is_err(), "no corner: no merit");
    }

    #[test]
    fn the_edges_furthest_off_come_first_in_both_orders() {
        let (a, b, c) = ((1.2, "a".to_string()), (3.4, "b".to_string()), (2.0, "c".to_string()));
        for v in [vec![a.clone(), b.clone(), c.clone()], vec![c.clone(), b.clone(), a.clone()]] {
            let r: Vec<String> = furthest_first(v).unwrap().into_iter().map(|x| x.1).collect();
            assert_eq!(r, ["b", "c", "a"]);
        }
        let tie: Vec<String> = furthest_first(vec![(1.0, "x".into()), (1.0, "y".into())]).unwrap().into_iter().map(|x| x.1).collect();
        assert_eq!(tie, ["x", "y"], "the first of equal ones first (a stable sort)");
        assert!(furthest_first(vec![a, (f64::NAN, "n".into())]).is_err());
    }

    #[test]
    fn the_best_end_point_is_the_least_cost_in_both_orders() {
        let (a, b) = ((vec![1.0], 0.9), (vec![2.0], 0.7));
        assert_eq!(best_end(vec![a.clone(), b.clone()]).unwrap().0, [2.0]);
        assert_eq!(best_end(vec![b.clone(), a.clone()]).unwrap().0, [2.0]);
        assert_eq!(best_end(vec![(vec![1.0], 0.7), (vec![3.0], 0.7 - 1e-13)]).unwrap().0, [1.0], "within 1e-12: the first");
        assert!(best_end(vec![]).is_err());
    }

    #[test]
    fn the_best_trial_is_the_least_cost_in_both_orders() {
        let (a, b) = ((0.9, vec![1.0], "a"), (0.7, vec![2.0], "b"));
        assert_eq!(best_trial(vec![a.clone(), b.clone()]).unwrap().2, "b");
        assert_eq!(best_trial(vec![b.clone(), a.clone()]).unwrap().2, "b");
        assert_eq!(best_trial(vec![(0.7, vec![1.0], "x"), (0.7, vec![2.0], "y")]).unwrap().2, "x", "the first on a tie");
        assert!(best_trial::<&str>(vec![]).is_err());
    }

    #[test]
    fn twelve_edges_from_six_pairs() {
        let all = pairs(2, true);
        assert_eq!(all.len(), 6);
        let single = pairs(2, false);
        assert_eq!(single.len(), 4);
        assert!(single.iter().all(|(a, b)| a.iter().zip(b).filter(|(x, y)| x != y).count() == 1));
        assert_eq!(state_label(&states(2)[2]), "10");
    }

    fn th() -> Thresholds {
        Thresholds {
            th: wave::Th { in_rise: 0.5, in_fall: 0.5, out_rise: 0.5, out_fall: 0.5, lo_rise: 0.2, hi_rise: 0.8, lo_fall: 0.2, hi_fall: 0.8 },
            full_rail: 0.01,
        }
    }

    #[test]
    fn edge_times_take_the_last_crossing() {
        // a rise 0 -> 1 V over 1..2 s, a dip back below 50 % at 3 s, a second rise at 4..5 s
        let t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0];
        let y = [0.0, 0.0, 1.0, 0.3, 0.3, 1.0, 1.0];
        let (t50, tr) = edge_times(&t, &y, 1.0, true, &th(), 0.0, 6.0).unwrap();
        assert!((t50 - (4.0 + 0.2 / 0.7)).abs() < 1e-12, "{t50}");
        // 20 % last crossed upwards at 1.2 (the dip stays above it), 80 % last at 4 + 0.5/0.7
        assert!((tr - (4.0 + 0.5 / 0.7 - 1.2)).abs() < 1e-12, "{tr}");
        // a fall mirrors it; no edge in the window: None
        let yf: Vec<f64> = y.iter().map(|v| 1.0 - v).collect();
        let (f50, _) = edge_times(&t, &yf, 1.0, false, &th(), 0.0, 6.0).unwrap();
        assert!((f50 - t50).abs() < 1e-12);
        assert!(edge_times(&t, &y, 1.0, false, &th(), 0.0, 6.0).is_none());
        assert!((whole(&t, &y) - 3.1).abs() < 1e-12);
        assert!((wave::at(&t, &y, 2.5) - 0.65).abs() < 1e-12);
    }

    #[test]
    fn netlists_x_and_m_cards() {
        let models = vec!["sky130_fd_pr__nfet_g5v0d10v5".to_string(), "sky130_fd_pr__pfet_g5v0d10v5".to_string()];
        let text = ".subckt c A B VGND VNB VPB VPWR Y\nXM1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5\n\
                    MMP1 Y A VPWR VPB pfet_g5v0d10v5 m=1 w=1.5 l=0.5\n+ sa=0.265\n.ends\n";
        let n = load_netlist(Path::new("c.spice"), text, "c", &models).unwrap();
        assert_eq!(n.ports, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!((n.devices[0].name.as_str(), n.devices[0].w), ("M1", 0.75));
        assert_eq!((n.devices[1].name.as_str(), n.devices[1].model.as_str(), n.devices[1].w), ("MMP1", models[1].as_str(), 1.5));
        assert_eq!(n.subckt_lines(&[0.5, 1.25])[2], "XMMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=0.5");
        let e = load_netlist(Path::new("c.spice"), &text.replace("pfet_g5v0d10v5 m", "pfet_01v8 m"), "c", &models).unwrap_err();
        assert!(e.contains("c.spice: MMP1: model pfet_01v8"), "{e}");
        assert!(load_netlist(Path::new("c.spice"), text, "d", &models).unwrap_err().contains("no .subckt d"));
    }

    #[test]
    fn widths_and_report_sections() {
        assert_eq!(fmt_w(1.0), "1.0");
        assert_eq!(fmt_w(0.655), "0.655");
        assert_eq!(fmt_w(1.2450000001), "1.245");
        let r = format!("a\n{SEARCH_BEGIN}\nsearch\n{SEARCH_END}\nb\n");
        assert_eq!(strip_search(&r), "a\n\nb\n");
    }
}
