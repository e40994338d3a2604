//! Characterisation of one cell in one ngspice session: every corner of the Liberty set, every arc,
//! slew and load point, pin capacitance and every leakage state.
//!
//! Definitions (the Liberty header repeats them):
//! - input ramp: linear, its lower-to-upper slew threshold time equals the index_1 value;
//! - delay: input threshold crossing to output threshold crossing (spec thresholds, % of VDD);
//! - transition: time between the slew thresholds of the output edge;
//! - internal energy of an output edge: energy drawn from VPWR (VPB tied to it) from the input
//!   edge until the next input edge, minus C_load * VDD^2 / 2 (what a power tool books for the
//!   load on every output edge). Input source energy is not included (it is the driver's).
//!   The input holds each state for a fixed time W = full ramp + WINDOW_BASE_NS +
//!   WINDOW_NS_PER_PF * C_load, and the output must be within full_rail_fraction of its rail at
//!   the end of each hold (else an error). W is part of the definition: the inner node of a series
//!   stack (nor2_1's x, aoi21_1's n1) keeps drifting through a sub-threshold device long after the
//!   output has settled (about 0.1 V per decade of time), drawing charge from VPB, so the energy
//!   of an edge grows with the hold time and two benches agree only with the same W.
//! - side inputs: an arc with several sensitising states of the other inputs is characterised,
//!   per output edge, in the state with the largest delay of that edge at the middle table point
//!   (every candidate simulated there); that edge's delay, transition and energy tables and the
//!   input capacitance of the input edge that causes it come from that state.
//! - pin capacitance: charge drawn from the input source over the rising (falling) input edge,
//!   divided by VDD, with the arc sensitised (output switching: Miller charge included), at the
//!   point CAP_POINT of the tables;
//! - leakage: operating point with the spec's gmin, power = -sum(V * I) over VPWR and the inputs,
//!   evaluated by Kirchhoff's current law from the currents at 0 V (VGND/VNB return and the low
//!   inputs): VDD * I(VGND) + sum((VDD - V_in) * I_in). The branch current of a 3.3 V source comes
//!   out of ngspice's solve with an absolute error near 1e-16 A, 10 % of a stacked state's leakage
//!   at 25 C, while currents at 0 V nodes agree to 0.6 % between solvers and source topologies.
//! - outputs: each output's arcs come from its own function (cell.toml `function`, one per output); a non-unate
//!   output has one arc per input and sensitising state (its `when`), and only the arc's output is loaded.
//! - a cell with pass inputs (pass.rs) is driven through copies of the spec's driving cell: index_1 is then
//!   the transition at the pin, energy includes what enters through the pins, and a pass input's pin
//!   capacitance is measured with every output at its max_capacitance of the corner (docs/cpl.md).

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

use serde::{Deserialize, Serialize};

use crate::logic::{self, Arc, Expr};
use crate::models;
use crate::ngspice::Session;
use crate::pass::{self, DriveInfo, Driver, EdgeSearch};
use crate::spec::{CellInfo, Corner, Res, Spec};
use crate::steps::StepPolicy;

/// The table point (index_1 position, index_2 position) at which pin capacitance is measured.
pub const CAP_POINT: (usize, usize) = (3, 3);
/// The hold time of each input state (the internal-energy window, see the module doc):
/// W = full ramp + WINDOW_BASE_NS + WINDOW_NS_PER_PF * load. The Liberty header states it and the
/// independent bench (tests/bench/bench.py) uses the same two numbers.
pub const WINDOW_BASE_NS: f64 = 2.0;
pub const WINDOW_NS_PER_PF: f64 = 150.0;

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct ArcResult {
    pub pin: String,
    pub output: String,
    pub sense: String,
    /// the side inputs' state of an arc split per sensitising state (a non-unate output): its Liberty `when`;
    /// "" for an arc that holds in every sensitising state
    #[serde(default)]
    pub when: String,
    /// side inputs' state in which the output rise (fall) tables were measured, as a Liberty
    /// expression ("" for one input): the worst of the sensitising states for that edge
    pub side_when_rise: String,
    pub side_when_fall: String,
    /// every sensitising state's delays at the middle table point (empty when there is one state)
    #[serde(default)]
    pub side_trials: Vec<SideTrial>,
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
    pub rise_power: Vec<Vec<f64>>,
    pub fall_power: Vec<Vec<f64>>,
    /// a cell with pass inputs: the driver ramps the search found per row (pass.rs)
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub drive: Option<DriveInfo>,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct SideTrial {
    pub when: String,
    pub cell_rise: f64,
    pub cell_fall: f64,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct PinCap {
    pub pin: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct Leak {
    pub when: String,
    pub value_nw: f64,
}

#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct CornerResult {
    pub netlist: String,
    /// a cell with pass inputs: the driving cell's netlist in front of its inputs
    #[serde(default, skip_serializing_if = "String::is_empty")]
    pub driver_netlist: String,
    pub pins: Vec<PinCap>,
    pub arcs: Vec<ArcResult>,
    pub leakage: Vec<Leak>,
    /// wall time of this corner (its model and netlist load included), s
    pub seconds: f64,
    /// wall time spent inside ngspice's `tran` and `op` commands, s
    #[serde(default)]
    pub solve_seconds: f64,
    /// wall time of loading the models and the netlist (0 when the corner reuses the previous load), s
    #[serde(default)]
    pub load_seconds: f64,
    pub transient_runs: usize,
    /// time points of every transient of this corner (ngspice's accepted steps; the cost per transient)
    #[serde(default)]
    pub time_points: usize,
    /// a cell with pass inputs: the load on each output (its max_capacitance at this corner, pF) with which the pass
    /// inputs' pin capacitance was measured
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub pin_cap_loads: BTreeMap<String, f64>,
}

/// One cell's characterisation: its intent (cells/<cell>/cell.toml) and the results per corner.
#[derive(Serialize, Deserialize, Clone, Debug)]
pub struct CellResult {
    #[serde(flatten)]
    pub cell: CellInfo,
    pub netlist_kind: String,
    /// inputs whose net is a source or drain of a device (pass.rs): characterised through drivers
    #[serde(default)]
    pub pass_inputs: Vec<String>,
    /// the driving cell in front of the inputs when there are pass inputs
    #[serde(default, skip_serializing_if = "String::is_empty")]
    pub driver: String,
    pub corners: BTreeMap<String, CornerResult>,
    /// total characterisation wall time (ngspice start, model trimming and loads, every corner), s
    pub seconds: f64,
    /// sum of the wall time spent inside ngspice's `tran` and `op` commands, s
    #[serde(default)]
    pub solve_seconds: f64,
    /// sum of the model and netlist load times, s
    #[serde(default)]
    pub load_seconds: f64,
    /// "trimmed" (models.rs) or "full" (the kit's whole library)
    #[serde(default)]
    pub models: String,
    /// the time-step policy file and its scale (1 = the policy; < 1 the convergence check's finer reference)
    #[serde(default)]
    pub steps: String,
    #[serde(default = "one")]
    pub step_scale: f64,
    /// the table points simulated when only a sample was asked for ([i, j]); empty = every point. A sampled result
    /// is a convergence reference, never merged into a Liberty.
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub sample: Vec<[usize; 2]>,
}

fn one() -> f64 {
    1.0
}

impl std::ops::Deref for CellResult {
    type Target = CellInfo;
    fn deref(&self) -> &CellInfo {
        &self.cell
    }
}

/// The `.subckt NAME ports...` line of a netlist file (continuation lines joined).
pub fn subckt_ports(path: &Path, name: &str) -> Res<Vec<String>> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    let mut lines: Vec<String> = Vec::new();
    for l in text.lines() {
        let t = l.trim_end();
        if let Some(rest) = t.trim_start().strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest);
                continue;
            }
        }
        lines.push(t.to_string());
    }
    for l in &lines {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1].eq_ignore_ascii_case(name) {
            return Ok(w[2..].iter().filter(|p| !p.contains('=')).map(|s| s.to_string()).collect());
        }
    }
    Err(format!("{}: no .subckt {name}", path.display()))
}

/// The netlist characterised at a corner: the extracted one for the corner's RC (nom as fallback,
/// said on stdout), or the hand schematic with `schematic`.
pub fn netlist_for(repo: &Path, cell: &CellInfo, corner: &Corner, kind: &str) -> Res<PathBuf> {
    match kind {
        "schematic" => Ok(cell.schematic.clone()),
        "extracted" => {
            let p = repo.join("build/ext").join(&corner.rc).join(format!("{}.spice", cell.name));
            if p.is_file() {
                return Ok(p);
            }
            let nom = repo.join("build/ext/nom").join(format!("{}.spice", cell.name));
            if nom.is_file() {
                println!(
                    "gc-char: {} {}: no build/ext/{} netlist, using build/ext/nom",
                    cell.name, corner.name, corner.rc
                );
                return Ok(nom);
            }
            Err(format!(
                "{} {}: no extracted netlist {} (run the extraction step first, or use --netlist schematic)",
                cell.name,
                corner.name,
                p.display()
            ))
        }
        other if Path::new(other).is_file() => Ok(PathBuf::from(other)),
        other => Err(format!("--netlist {other}: expected extracted, schematic or a netlist file")),
    }
}

/// Which model file the deck loads: the section of the kit's library trimmed to the cells' two
/// devices (models.rs; the default), or the kit's whole library (`--models full`, for comparison).
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Models {
    Trimmed,
    Full,
}

/// The deck's model line for one process; the trimmed file is written into `run` (build/run/char/<cell>/).
fn models_line(spec: &Spec, process: &str, mode: Models, run: &Path) -> Res<String> {
    let lib = models::kit_lib()?;
    Ok(match mode {
        Models::Full => format!(".lib \"{}\" {process}", lib.display()),
        Models::Trimmed => {
            let devs = vec![spec.str("library.nfet")?, spec.str("library.pfet")?];
            format!(".include \"{}\"", models::write_trimmed(&lib, process, &devs, run)?.display())
        }
    })
}

pub(crate) fn node_in(p: &str) -> String {
    format!("in_{}", p.to_ascii_lowercase())
}
fn node_out(p: &str) -> String {
    format!("out_{}", p.to_ascii_lowercase())
}
pub(crate) fn src_in(p: &str) -> String {
    format!("v_{}", p.to_ascii_lowercase())
}

/// The deck: models for one process, the cell, VPWR, one PWL source per input, one load per output. With
/// `drive` (a cell with pass inputs: the driving cell and its netlist) each input's PWL source drives the input of
/// a copy of the driving cell, which drives the pin through a 0 V meter (pass.rs).
fn deck(spec: &Spec, cell: &CellInfo, netlist: &Path, corner: &Corner, models: &str, drive: Option<(&Driver, &Path)>, steps: &StepPolicy) -> Res<Vec<String>> {
    let ports = subckt_ports(netlist, &cell.name)?;
    let mut conn = Vec::new();
    for p in &ports {
        let n = if let Some(i) = cell.inputs.iter().find(|i| i.eq_ignore_ascii_case(p)) {
            node_in(i)
        } else if let Some(o) = cell.outputs.iter().find(|o| o.eq_ignore_ascii_case(p)) {
            node_out(o)
        } else if p.eq_ignore_ascii_case("VPWR") || p.eq_ignore_ascii_case("VPB") {
            "vpwr".to_string()
        } else if p.eq_ignore_ascii_case("VGND") || p.eq_ignore_ascii_case("VNB") {
            "vgnd".to_string()
        } else {
            return Err(format!("{}: port {p} of {} is not a pin of cells/{}/cell.toml", netlist.display(), cell.name, cell.short));
        };
        conn.push(n);
    }
    for pin in cell.inputs.iter().chain(cell.outputs.iter()) {
        if !ports.iter().any(|p| p.eq_ignore_ascii_case(pin)) {
            return Err(format!("{}: .subckt {} has no port {pin}", netlist.display(), cell.name));
        }
    }
    let gmin = spec.f64("characterisation.leakage_gmin")?;
    let mut d = vec![
        format!("* gc-char {} process {}{}", cell.name, corner.process, if drive.is_some() { " driven" } else { "" }),
        format!(".option gmin={gmin:e}"),
        steps.option_line(),
        models.to_string(),
        format!(".include \"{}\"", netlist.display()),
        format!(".temp {}", corner.temperature_c),
        format!("vpwr vpwr 0 dc {}", corner.vdd_v),
        // ground through a 0 V source: leakage is read from its current (module doc)
        "vgnd vgnd 0 dc 0".to_string(),
    ];
    match drive {
        None => {
            for i in &cell.inputs {
                d.push(format!("{} {} 0 pwl(0 0 1e-9 0)", src_in(i), node_in(i)));
            }
        }
        Some((drv, dnet)) => {
            if dnet != netlist {
                d.push(format!(".include \"{}\"", dnet.display()));
            }
            d.extend(pass::driver_lines(cell, drv, dnet, corner.vdd_v)?);
        }
    }
    d.push(format!("xdut {} {}", conn.join(" "), cell.name));
    for o in &cell.outputs {
        d.push(format!("cl_{} {} 0 1e-15", o.to_ascii_lowercase(), node_out(o)));
    }
    d.push(".end".into());
    Ok(d)
}

fn pwl_static(v: f64, tend: f64) -> String {
    format!("[ 0 {v:e} {tend:e} {v:e} ]")
}

/// First crossing of `level` in the given direction at or after t0, linearly interpolated.
fn crossing(t: &[f64], y: &[f64], level: f64, rising: bool, t0: f64) -> Option<f64> {
    for k in 1..t.len() {
        if t[k] < t0 {
            continue;
        }
        let (a, b) = (y[k - 1], y[k]);
        let hit = if rising { a < level && b >= level } else { a > level && b <= level };
        if hit {
            let f = (level - a) / (b - a);
            let tc = t[k - 1] + f * (t[k] - t[k - 1]);
            if tc >= t0 {
                return Some(tc);
            }
        }
    }
    None
}

/// Value at time tq (linear interpolation).
pub(crate) fn at(t: &[f64], y: &[f64], tq: f64) -> f64 {
    if tq <= t[0] {
        return y[0];
    }
    for k in 1..t.len() {
        if t[k] >= tq {
            let f = (tq - t[k - 1]) / (t[k] - t[k - 1]);
            return y[k - 1] + f * (y[k] - y[k - 1]);
        }
    }
    *y.last().unwrap()
}

/// Integral of y over [ta, tb] (trapezoid, with interpolated ends).
pub(crate) fn integ(t: &[f64], y: &[f64], ta: f64, tb: f64) -> f64 {
    let mut s = 0.0;
    let mut tp = ta;
    let mut yp = at(t, y, ta);
    for k in 0..t.len() {
        if t[k] <= ta {
            continue;
        }
        if t[k] >= tb {
            break;
        }
        s += 0.5 * (yp + y[k]) * (t[k] - tp);
        tp = t[k];
        yp = y[k];
    }
    let yb = at(t, y, tb);
    s + 0.5 * (yp + yb) * (tb - tp)
}

/// The spec's Liberty thresholds as fractions of VDD (one reader: the sizing bench uses it too).
#[derive(Clone, Debug)]
pub(crate) struct Th {
    pub(crate) in_rise: f64,
    pub(crate) in_fall: f64,
    pub(crate) out_rise: f64,
    pub(crate) out_fall: f64,
    pub(crate) lo_rise: f64,
    pub(crate) hi_rise: f64,
    pub(crate) lo_fall: f64,
    pub(crate) hi_fall: f64,
}

impl Th {
    pub(crate) fn load(spec: &Spec) -> Res<Th> {
        let g = |k: &str| -> Res<f64> { Ok(spec.f64(&format!("liberty.thresholds.{k}"))? / 100.0) };
        Ok(Th {
            in_rise: g("input_threshold_pct_rise")?,
            in_fall: g("input_threshold_pct_fall")?,
            out_rise: g("output_threshold_pct_rise")?,
            out_fall: g("output_threshold_pct_fall")?,
            lo_rise: g("slew_lower_threshold_pct_rise")?,
            hi_rise: g("slew_upper_threshold_pct_rise")?,
            lo_fall: g("slew_lower_threshold_pct_fall")?,
            hi_fall: g("slew_upper_threshold_pct_fall")?,
        })
    }
}

/// What one transient at one (slew, load) point gives, per output edge.
#[derive(Clone)]
struct EdgeMeas {
    delay: f64,
    transition: f64,
    energy: f64,
    input_charge: f64,
    /// the pin's own 20-80 % transition (driven runs; 0 with an ideal source)
    pin_tr: f64,
}

struct Ctx<'a> {
    ng: &'a mut Session,
    th: Th,
    full_rail: f64,
    runs: usize,
    steps: StepPolicy,
    /// time points of every transient so far
    points: usize,
    /// the last (driver ramp, pin transition) the ramp search found for a rising and a falling pin: the first
    /// guess of the next arc's search
    hint: (Points, Points),
}

/// (rising-input edge, falling-input edge) of one transient.
type Run = (EdgeMeas, EdgeMeas);

/// The output loads of a driven run: `Arc` on the arc's output only (the tables), `Each` on every output (pF by
/// output: the pass inputs' pin capacitance at every output's max_capacitance).
enum Load<'a> {
    Arc(f64),
    Each(&'a BTreeMap<String, f64>),
}

/// One arc's driven tables in one side state: runs[row][load], the search's findings, and per row the driver input
/// ramps (pin rise, pin fall; s) and the time-step basis (s) the row was run with.
struct Driven {
    runs: Vec<Vec<Option<Run>>>,
    info: DriveInfo,
    ramps: Vec<(f64, f64)>,
    basis: Vec<f64>,
}

/// A pass input's arc whose pin capacitance is measured once the corner's max_capacitance per output is known:
/// (output index, arc index) in `outs`, and per side state used by its tables the CAP_POINT row's ramps and basis.
struct CapJob {
    out: usize,
    arc: usize,
    states: Vec<(Vec<bool>, (f64, f64), f64)>,
}
/// (driver input ramp, pin transition) points of the ramp search, s.
type Points = Vec<(f64, f64)>;

impl<'a> Ctx<'a> {
    /// The load on each output: `load_pf` on the arc's output, none on the others (a cell with one output
    /// sends only its own load, as it always did).
    fn loads(&mut self, cell: &CellInfo, out: &str, load_pf: f64) -> Res<()> {
        for o in &cell.outputs {
            let c = if o == out { load_pf } else if cell.outputs.len() > 1 { 0.0 } else { continue };
            self.ng.cmd(&format!("alter cl_{} = {:e}", o.to_ascii_lowercase(), c * 1e-12))?;
        }
        Ok(())
    }

    /// The loads of a driven run; returns (the arc output's load, the largest load), pF.
    fn set_load(&mut self, cell: &CellInfo, out: &str, load: &Load) -> Res<(f64, f64)> {
        match load {
            Load::Arc(c) => {
                self.loads(cell, out, *c)?;
                Ok((*c, *c))
            }
            Load::Each(m) => {
                let mut big = 0.0f64;
                for o in &cell.outputs {
                    let c = *m.get(o).ok_or_else(|| format!("no load for output {o}"))?;
                    self.ng.cmd(&format!("alter cl_{} = {:e}", o.to_ascii_lowercase(), c * 1e-12))?;
                    big = big.max(c);
                }
                Ok((m[out], big))
            }
        }
    }

    /// One transient with the other inputs at `side`: input `arc.pin` rises at t1 and falls at t2;
    /// returns (rising-input edge, falling-input edge).
    #[allow(clippy::too_many_arguments)]
    fn point(&mut self, cell: &CellInfo, out: &str, f: &Expr, arc: &Arc, side: &[bool], vdd: f64, slew: f64, load_pf: f64) -> Res<Run> {
        let th = &self.th;
        let full_r = slew / (th.hi_rise - th.lo_rise);
        let full_f = slew / (th.hi_fall - th.lo_fall);
        let full = full_r.max(full_f);
        // output levels for input low / high (side inputs at the sensitising state)
        let (y_lo_in, y_hi_in) = pass::levels(f, &cell.inputs, arc.pin_index, side)?;
        let window = full + (WINDOW_BASE_NS + WINDOW_NS_PER_PF * load_pf) * 1e-9;
        self.loads(cell, out, load_pf)?;
        let th = &self.th;
        {
            let t1 = 0.1e-9;
            let t2 = t1 + window;
            let tend = t2 + window;
            for (k, i) in cell.inputs.iter().enumerate() {
                let pwl = if k == arc.pin_index {
                    format!(
                        "[ 0 0 {t1:e} 0 {:e} {vdd:e} {t2:e} {vdd:e} {:e} 0 {tend:e} 0 ]",
                        t1 + full_r,
                        t2 + full_f
                    )
                } else {
                    pwl_static(if side[k] { vdd } else { 0.0 }, tend)
                };
                self.ng.cmd(&format!("alter @{}[pwl] = {pwl}", src_in(i)))?;
            }
            self.ng.cmd("destroy all")?;
            let tran = self.steps.tran(full, window, tend);
            self.ng.cmd(&tran)?;
            self.runs += 1;
            let t = self.ng.vec("time")?;
            self.points += t.len();
            if (t.last().copied().unwrap_or(0.0) - tend).abs() > 1e-3 * tend {
                return Err(format!("transient stopped at {:e} s of {tend:e} s", t.last().copied().unwrap_or(0.0)));
            }
            let vin = self.ng.vec(&node_in(&arc.pin))?;
            let vout = self.ng.vec(&node_out(out))?;
            let ivdd = self.ng.vec("vpwr#branch")?;
            let iin = self.ng.vec(&format!("{}#branch", src_in(&arc.pin)))?;
            settled(&t, &vout, out, vdd, self.full_rail, window, [(t1, y_lo_in), (t2, y_hi_in), (tend, y_lo_in)])?;
            let pw: Vec<f64> = ivdd.iter().map(|i| -i * vdd).collect();
            let iq: Vec<f64> = iin.iter().map(|i| -i).collect();
            let edge = |in_rising: bool, ta: f64, tb: f64| -> Res<EdgeMeas> {
                let (delay, transition) = output_edge(th, &t, &vin, &vout, &arc.pin, out, vdd, in_rising, y_hi_in, ta, tb)?;
                let e = integ(&t, &pw, ta, tb) - 0.5 * load_pf * 1e-12 * vdd * vdd;
                let q = integ(&t, &iq, ta, tb);
                Ok(EdgeMeas { delay, transition, energy: e, input_charge: q, pin_tr: 0.0 })
            };
            let r = edge(true, t1, t2)?;
            let fl = edge(false, t2, tend)?;
            Ok((r, fl))
        }
    }

    /// One driven transient (a cell with pass inputs, pass.rs): `arc.pin` rises at t1 and falls at t2 through
    /// its driver, whose input ramps take ramp.0 (pin rise) and ramp.1 (pin fall), full 0-100 % times in s; the
    /// other inputs' drivers hold `side`. Each pin state is held W with its own driver ramp as the full ramp; the
    /// time step follows `basis` (a 20-80 % transition, s) as the ideal-source runs follow their input's. The
    /// energy adds every input's V_pin * I_pin (into the cell) to VPWR's; the input charge is the pin's meter
    /// current.
    #[allow(clippy::too_many_arguments)]
    fn driven(&mut self, cell: &CellInfo, drv: &Driver, out: &str, f: &Expr, arc: &Arc, side: &[bool], vdd: f64, basis: f64, ramp: (f64, f64), load: &Load) -> Res<Run> {
        let (y_lo_in, y_hi_in) = pass::levels(f, &cell.inputs, arc.pin_index, side)?;
        let (load_pf, big) = self.set_load(cell, out, load)?;
        let th = &self.th;
        // each pin state is held W = its driver input ramp + WINDOW_BASE_NS + WINDOW_NS_PER_PF * load (the largest
        // output load when every output is loaded)
        let hold = (WINDOW_BASE_NS + WINDOW_NS_PER_PF * big) * 1e-9;
        let (w_rise, w_fall) = (ramp.0 + hold, ramp.1 + hold);
        let span = (th.hi_rise - th.lo_rise).min(th.hi_fall - th.lo_fall);
        let th = &self.th;
        let t1 = 0.1e-9;
        let t2 = t1 + w_rise;
        let tend = t2 + w_fall;
        let window = w_rise.max(w_fall);
        let lv = |b: bool| if b { vdd } else { 0.0 };
        for (k, i) in cell.inputs.iter().enumerate() {
            let pwl = if k == arc.pin_index {
                let (a, b) = (lv(drv.input_for(false)), lv(drv.input_for(true)));
                format!("[ 0 {a:e} {t1:e} {a:e} {:e} {b:e} {t2:e} {b:e} {:e} {a:e} {tend:e} {a:e} ]", t1 + ramp.0, t2 + ramp.1)
            } else {
                pwl_static(lv(drv.input_for(side[k])), tend)
            };
            self.ng.cmd(&format!("alter @{}[pwl] = {pwl}", src_in(i)))?;
        }
        self.ng.cmd("destroy all")?;
        let tran = self.steps.tran(basis / span, window, tend);
        self.ng.cmd(&tran)?;
        self.runs += 1;
        let t = self.ng.vec("time")?;
        self.points += t.len();
        if (t.last().copied().unwrap_or(0.0) - tend).abs() > 1e-3 * tend {
            return Err(format!("transient stopped at {:e} s of {tend:e} s", t.last().copied().unwrap_or(0.0)));
        }
        let vin = self.ng.vec(&node_in(&arc.pin))?;
        let vout = self.ng.vec(&node_out(out))?;
        let ivdd = self.ng.vec("vpwr#branch")?;
        let iin = self.ng.vec(&format!("{}#branch", pass::src_meter(&arc.pin)))?;
        // energy: from VPWR plus into the cell through every input pin
        let mut pw: Vec<f64> = ivdd.iter().map(|i| -i * vdd).collect();
        for i in &cell.inputs {
            let v = self.ng.vec(&node_in(i))?;
            let c = self.ng.vec(&format!("{}#branch", pass::src_meter(i)))?;
            for k in 0..pw.len() {
                pw[k] += v[k] * c[k];
            }
        }
        // the pin's own edges: a driver that cannot take the pin across the slew thresholds stops here
        let pin_tr = |rising: bool, ta: f64| -> Res<f64> {
            let (lo, hi) = if rising { (th.lo_rise, th.hi_rise) } else { (th.lo_fall, th.hi_fall) };
            let (first, second) = if rising { (lo, hi) } else { (hi, lo) };
            let what = if rising { "rise" } else { "fall" };
            let a = crossing(&t, &vin, vdd * first, rising, ta);
            let b = a.and_then(|a| crossing(&t, &vin, vdd * second, rising, a));
            match (a, b) {
                (Some(a), Some(b)) => Ok(b - a),
                _ => Err(format!(
                    "driver {} does not take pin {} across {} % of VDD on its {what} (driver input ramp {:e} s): the driver cannot reach a pin transition",
                    drv.info.name,
                    arc.pin,
                    100.0 * if a.is_none() { first } else { second },
                    if rising { ramp.0 } else { ramp.1 }
                )),
            }
        };
        let tr_rise = pin_tr(true, t1)?;
        let tr_fall = pin_tr(false, t2)?;
        settled(&t, &vout, out, vdd, self.full_rail, window, [(t1, y_lo_in), (t2, y_hi_in), (tend, y_lo_in)])?;
        let edge = |in_rising: bool, ta: f64, tb: f64, tr: f64| -> Res<EdgeMeas> {
            let (delay, transition) = output_edge(th, &t, &vin, &vout, &arc.pin, out, vdd, in_rising, y_hi_in, ta, tb)?;
            let e = integ(&t, &pw, ta, tb) - 0.5 * load_pf * 1e-12 * vdd * vdd;
            let q = integ(&t, &iin, ta, tb);
            Ok(EdgeMeas { delay, transition, energy: e, input_charge: q, pin_tr: tr })
        };
        Ok((edge(true, t1, t2, tr_rise)?, edge(false, t2, tend, tr_fall)?))
    }

    /// A cell with pass inputs, one arc in one side state: the driver ramp of each row in `rows` (search at
    /// load index CAP_POINT.1, pass.rs), then a transient at every load in `cols` of those rows (the search's
    /// last run serves its load when it used the final ramps). runs[row][load].
    #[allow(clippy::too_many_arguments)]
    fn driven_tables(
        &mut self,
        cell: &CellInfo,
        drv: &Driver,
        out: &str,
        f: &Expr,
        arc: &Arc,
        side: &[bool],
        vdd: f64,
        slews: &[f64],
        loads: &[f64],
        rows: &[usize],
        cols: &[usize],
    ) -> Res<Driven> {
        let mut runs: Vec<Vec<Option<Run>>> = (0..slews.len()).map(|_| (0..loads.len()).map(|_| None).collect()).collect();
        let mut info = DriveInfo::default();
        let mid = CAP_POINT.1;
        let cm = loads[mid];
        // the driver's floor: the fastest ramp on both edges
        let fl = self
            .driven(cell, drv, out, f, arc, side, vdd, slews[0] * 1e-9, (pass::RAMP_MIN, pass::RAMP_MIN), &Load::Arc(cm))
            .map_err(|e| format!("driver floor run (input ramp {:e} s) at load {cm} pF: {e}", pass::RAMP_MIN))?;
        info.floor_rise = fl.0.pin_tr * 1e9;
        info.floor_fall = fl.1.pin_tr * 1e9;
        info.search_runs = 1;
        let floor_min = fl.0.pin_tr.min(fl.1.pin_tr);
        // first guesses: this arc's previous row, else the last point any arc found at this corner
        let (mut own_r, mut own_f): (Points, Points) = (Vec::new(), Vec::new());
        let mut ramps = vec![(0.0, 0.0); slews.len()];
        let mut basis = vec![0.0; slews.len()];
        for &i in rows {
            let s = slews[i] * 1e-9;
            basis[i] = s.max(floor_min);
            let pick = |own: &Points, other: &Points| if own.is_empty() { other.clone() } else { own.clone() };
            let mut er = EdgeSearch::new(s, fl.0.pin_tr, &pick(&own_r, &self.hint.0));
            let mut ef = EdgeSearch::new(s, fl.1.pin_tr, &pick(&own_f, &self.hint.1));
            let mut last: Option<((f64, f64), Run)> = None;
            let mut n = 0;
            while !(er.done && ef.done) {
                if n == pass::SEARCH_RUNS {
                    return Err(format!(
                        "row slew {} ns: the driver {} cannot reach a pin transition of {} ns within {} % at load {cm} pF in {n} runs \
                         (last: pin rise {:.4} ns with driver input ramp {:.4} ns, pin fall {:.4} ns with {:.4} ns)",
                        slews[i],
                        drv.info.name,
                        slews[i],
                        100.0 * pass::SEARCH_TOL,
                        last.as_ref().map(|l| l.1 .0.pin_tr * 1e9).unwrap_or(f64::NAN),
                        last.as_ref().map(|l| l.0 .0 * 1e9).unwrap_or(f64::NAN),
                        last.as_ref().map(|l| l.1 .1.pin_tr * 1e9).unwrap_or(f64::NAN),
                        last.as_ref().map(|l| l.0 .1 * 1e9).unwrap_or(f64::NAN),
                    ));
                }
                let r = (er.cur, ef.cur);
                let m = self.driven(cell, drv, out, f, arc, side, vdd, basis[i], r, &Load::Arc(cm)).map_err(|e| {
                    format!("row slew {} ns ramp search run {} (driver input ramps {:e} / {:e} s) at load {cm} pF: {e}", slews[i], n + 1, r.0, r.1)
                })?;
                er.update(r.0, m.0.pin_tr);
                ef.update(r.1, m.1.pin_tr);
                n += 1;
                last = Some((r, m));
            }
            info.search_runs += n;
            ramps[i] = (er.cur, ef.cur);
            info.ramp_rise.push(er.cur * 1e9);
            info.ramp_fall.push(ef.cur * 1e9);
            info.pin_rise.push(er.got * 1e9);
            info.pin_fall.push(ef.got * 1e9);
            // this arc's last two converged points guide its next row (and the next arc's first one)
            for (h, e) in [(&mut own_r, &er), (&mut own_f, &ef)] {
                if e.cur > pass::RAMP_MIN {
                    h.push((e.cur, e.got));
                    if h.len() > 2 {
                        h.remove(0);
                    }
                }
            }
            if !own_r.is_empty() {
                self.hint.0 = own_r.clone();
            }
            if !own_f.is_empty() {
                self.hint.1 = own_f.clone();
            }
            if let Some((r, m)) = last {
                if r == ramps[i] {
                    runs[i][mid] = Some(m);
                }
            }
        }
        for (n, &i) in rows.iter().enumerate() {
            // a row with the same ramps and time step as the row before (both edges at the driver's floor) is the
            // same simulation: its runs are that row's
            if n > 0 && ramps[i] == ramps[rows[n - 1]] && basis[i] == basis[rows[n - 1]] {
                for &j in cols {
                    runs[i][j] = runs[rows[n - 1]][j].clone();
                }
                continue;
            }
            for &j in cols {
                if runs[i][j].is_none() {
                    let m = self.driven(cell, drv, out, f, arc, side, vdd, basis[i], ramps[i], &Load::Arc(loads[j])).map_err(|e| {
                        format!(
                            "point slew {} ns load {} pF (driver input ramps {:e} / {:e} s): {e}",
                            slews[i], loads[j], ramps[i].0, ramps[i].1
                        )
                    })?;
                    runs[i][j] = Some(m);
                }
            }
        }
        Ok(Driven { runs, info, ramps, basis })
    }
}

/// The output within full_rail of its rail at each (time, level) check: at the end of every hold.
fn settled(t: &[f64], vout: &[f64], out: &str, vdd: f64, full_rail: f64, window: f64, checks: [(f64, bool); 3]) -> Res<()> {
    let tol = full_rail * vdd;
    let rail = |b: bool| if b { vdd } else { 0.0 };
    let bad = checks.iter().find(|(tq, want)| (at(t, vout, *tq) - rail(*want)).abs() > tol);
    if let Some((tq, want)) = bad {
        // a longer hold would change the energy's definition (module doc): stop instead
        return Err(format!(
            "measure did not trigger: output {out} is {:.4} V at {tq:e} s, not within {} % of its rail {} V \
             at the end of the hold time {window:e} s (the internal-energy window of the Liberty header)",
            at(t, vout, *tq),
            full_rail * 100.0,
            rail(*want)
        ));
    }
    Ok(())
}

/// Delay (input threshold to output threshold) and output transition of the output edge that the input edge
/// starting at `ta` causes; the edge must end before `tb`.
#[allow(clippy::too_many_arguments)]
fn output_edge(th: &Th, t: &[f64], vin: &[f64], vout: &[f64], pin: &str, out: &str, vdd: f64, in_rising: bool, y_hi_in: bool, ta: f64, tb: f64) -> Res<(f64, f64)> {
    let out_rising = if in_rising { y_hi_in } else { !y_hi_in };
    let tin = crossing(t, vin, vdd * if in_rising { th.in_rise } else { th.in_fall }, in_rising, ta)
        .ok_or_else(|| format!("measure did not trigger: input {} {} crossing", pin, if in_rising { "rise" } else { "fall" }))?;
    let lvl = vdd * if out_rising { th.out_rise } else { th.out_fall };
    let tout = crossing(t, vout, lvl, out_rising, ta)
        .ok_or_else(|| format!("measure did not trigger: output {out} {} crossing", if out_rising { "rise" } else { "fall" }))?;
    let (lo, hi) = if out_rising { (th.lo_rise, th.hi_rise) } else { (th.lo_fall, th.hi_fall) };
    let (first, second) = if out_rising { (lo, hi) } else { (hi, lo) };
    let ta_s = crossing(t, vout, vdd * first, out_rising, ta).ok_or_else(|| "measure did not trigger: output slew start".to_string())?;
    let tb_s = crossing(t, vout, vdd * second, out_rising, ta_s).ok_or_else(|| "measure did not trigger: output slew end".to_string())?;
    if tout > tb || tb_s > tb {
        return Err("output edge outside its window".into());
    }
    Ok((tout - tin, tb_s - ta_s))
}

/// The run at table point (i, j) of a driven side state.
fn get(rs: &[Vec<Option<Run>>], i: usize, j: usize) -> Res<&Run> {
    rs[i][j].as_ref().ok_or_else(|| format!("no run at table point ({i}, {j})"))
}

fn table(n1: usize, n2: usize) -> Vec<Vec<f64>> {
    vec![vec![0.0; n2]; n1]
}

/// Characterise one logic cell at the given corners in one ngspice session.
/// `driver_netlist`: the driving cell's netlist instead of the one of the cell's netlist kind (tests).
/// `sample`: only these table points (the convergence check's reference); empty = every point.
#[allow(clippy::too_many_arguments)]
pub fn characterise(
    spec: &Spec,
    repo: &Path,
    cell: &CellInfo,
    corners: &[Corner],
    netlist_kind: &str,
    models: Models,
    driver_netlist: Option<&Path>,
    steps: &StepPolicy,
    sample: &[(usize, usize)],
    run_dir: Option<&Path>,
) -> Res<CellResult> {
    let t_all = Instant::now();
    let mut res = CellResult {
        cell: cell.clone(),
        netlist_kind: netlist_kind.to_string(),
        pass_inputs: Vec::new(),
        driver: String::new(),
        corners: BTreeMap::new(),
        seconds: 0.0,
        solve_seconds: 0.0,
        load_seconds: 0.0,
        models: match models {
            Models::Trimmed => "trimmed".into(),
            Models::Full => "full".into(),
        },
        steps: rel(repo, &steps.path),
        step_scale: steps.scale,
        sample: sample.iter().map(|&(i, j)| [i, j]).collect(),
    };
    if cell.kind != "logic" {
        // tap and fill: a Liberty leakage of 0 and no arcs hold only because the cell has no devices
        let devs = crate::views::body_lines(&cell.schematic, &cell.name)?;
        if !devs.is_empty() {
            return Err(format!(
                "{}: a {} cell with devices ({}) cannot be written with zero leakage; make it a logic cell",
                cell.name,
                cell.kind,
                devs.join("; ")
            ));
        }
        for c in corners {
            res.corners.insert(c.name.clone(), CornerResult::default());
        }
        return Ok(res);
    }
    let slews = spec.f64_list("liberty.tables.input_transition_ns")?;
    let loads1 = spec.f64_list("liberty.tables.output_load_pf_drive1")?;
    let drive = drive_of(&cell.name);
    let loads: Vec<f64> = loads1.iter().map(|l| l * drive).collect();
    let full_rail = spec.f64("characterisation.full_rail_fraction")?;
    let threads = spec.f64("characterisation.ngspice_threads")?;
    // per output: its function and timing arcs (a non-unate arc split per sensitising state, logic.rs)
    let mut outs: Vec<(String, Expr, Vec<Arc>)> = Vec::new();
    for o in &cell.outputs {
        let f = logic::parse(cell.function_of(o)?)?;
        let arcs = logic::timing_arcs(&f, &cell.inputs)?;
        outs.push((o.clone(), f, arcs));
    }
    for i in &cell.inputs {
        if !outs.iter().any(|(_, _, arcs)| arcs.iter().any(|a| &a.pin == i)) {
            return Err(format!("{}: input {i} has no timing arc in {:?}", cell.name, cell.functions));
        }
    }
    // pass inputs (from the schematic): every input through a copy of the spec's driving cell (pass.rs)
    res.pass_inputs = pass::pass_inputs(cell)?;
    let driver = if res.pass_inputs.is_empty() { None } else { Some(Driver::load(spec, repo)?) };
    if let Some(d) = &driver {
        res.driver = d.info.name.clone();
    }
    let mut ng = Session::new()?;
    ng.cmd(&format!("set num_threads={}", threads as i64))?;
    let mut ctx = Ctx { ng: &mut ng, th: Th::load(spec)?, full_rail, runs: 0, steps: steps.clone(), points: 0, hint: (Vec::new(), Vec::new()) };
    // group corners by process and netlist: models are loaded once per process
    let mut order: Vec<Corner> = corners.to_vec();
    order.sort_by(|a, b| (a.process.clone(), a.name.clone()).cmp(&(b.process.clone(), b.name.clone())));
    let mut loaded: Option<(String, PathBuf, PathBuf)> = None;
    // loads so far: with pass inputs each load's two circuits carry a marker source named by it (Circuits)
    let mut n_loads = 0usize;
    // one run folder per worker: a convergence reference runs beside the cell's characterisation
    let run = match run_dir {
        Some(d) => d.to_path_buf(),
        None => repo.join(if sample.is_empty() && steps.scale == 1.0 { "build/run/char" } else { "build/run/converge" }).join(&cell.short),
    };
    for corner in &order {
        let tc = Instant::now();
        let runs0 = ctx.runs;
        let points0 = ctx.points;
        let solve0 = ctx.ng.solve_seconds;
        let mut load_s = 0.0;
        let netlist = netlist_for(repo, cell, corner, netlist_kind)?;
        let ctxerr = |what: &str, e: String| format!("gc-char: cell {} corner {} {what}: {e}", cell.name, corner.name);
        let dnet = match &driver {
            Some(d) => d.netlist(repo, corner, netlist_kind, driver_netlist).map_err(|e| ctxerr("driver", e))?,
            None => PathBuf::new(),
        };
        let key = (corner.process.clone(), netlist.clone(), dnet.clone());
        if loaded.as_ref() != Some(&key) {
            let tl = Instant::now();
            let ml = models_line(spec, &corner.process, models, &run).map_err(|e| ctxerr("models", e))?;
            if loaded.is_some() {
                ctx.ng.cmd("destroy all").map_err(|e| ctxerr("reset", e))?;
            }
            // with pass inputs two circuits: the driven one for the transients, then the ideal-source one for
            // leakage (the newest is circuit 1 of ngspice's list: Circuits below)
            n_loads += 1;
            if let Some(d) = &driver {
                let mut dd = deck(spec, cell, &netlist, corner, &ml, Some((d, &dnet)), steps).map_err(|e| ctxerr("deck", e))?;
                dd.insert(dd.len() - 1, Circuits::marker(true, n_loads));
                ctx.ng.circ(&dd).map_err(|e| ctxerr("loading models and netlists (driven)", e))?;
            }
            let mut d = deck(spec, cell, &netlist, corner, &ml, None, steps).map_err(|e| ctxerr("deck", e))?;
            if driver.is_some() {
                d.insert(d.len() - 1, Circuits::marker(false, n_loads));
            }
            ctx.ng.circ(&d).map_err(|e| ctxerr("loading models and netlist", e))?;
            load_s = tl.elapsed().as_secs_f64();
            println!("gc-char: {} models {} ({}) and netlist loaded in {load_s:.2} s", cell.name, corner.process, res.models);
            loaded = Some(key);
        }
        let circs = Circuits { driven: driver.is_some(), load: n_loads };
        for driven in if driver.is_some() { vec![true, false] } else { vec![false] } {
            circs.select(ctx.ng, driven).map_err(|e| ctxerr("circuit", e))?;
            ctx.ng.cmd(&format!("option temp={}", corner.temperature_c)).map_err(|e| ctxerr("temperature", e))?;
            ctx.ng.cmd(&format!("alter vpwr dc = {}", corner.vdd_v)).map_err(|e| ctxerr("supply", e))?;
            if driven {
                for i in &cell.inputs {
                    ctx.ng.cmd(&format!("alter {} dc = {}", pass::src_dsup(i), corner.vdd_v)).map_err(|e| ctxerr("driver supply", e))?;
                }
            }
        }
        circs.select(ctx.ng, driver.is_some()).map_err(|e| ctxerr("circuit", e))?;
        let vdd = corner.vdd_v;
        ctx.hint = (Vec::new(), Vec::new());
        let mut cr = CornerResult {
            netlist: rel(repo, &netlist),
            driver_netlist: if driver.is_some() { rel(repo, &dnet) } else { String::new() },
            ..Default::default()
        };
        // the point at which the sensitising states of an arc are compared (module doc)
        let mid = (slews.len() / 2, loads.len() / 2);
        let want = |i: usize, j: usize| sample.is_empty() || sample.contains(&(i, j));
        let mut cap_jobs: Vec<CapJob> = Vec::new();
        for (oi, (out, f, arcs)) in outs.iter().enumerate() {
            let out = out.as_str();
            for (ai, arc) in arcs.iter().enumerate() {
                let when = if arc.conditional { side_when(&cell.inputs, arc.pin_index, &arc.sides[0]) } else { String::new() };
                let arc_name = format!("{}->{out}{}", arc.pin, if when.is_empty() { String::new() } else { format!(" when {when}") });
                let pt_err = |side: &[bool], s: f64, c: f64, e: String| {
                    let st = side_when(&cell.inputs, arc.pin_index, side);
                    format!(
                        "gc-char: cell {} corner {} arc {arc_name}{} point slew {} ns load {} pF: {e}",
                        cell.name,
                        corner.name,
                        if st.is_empty() || arc.conditional { String::new() } else { format!(" side state {st}") },
                        s,
                        c
                    )
                };
                // does a rising input give a rising output in this side state? (per state: a
                // non-unate arc has both)
                let rises = |side: &[bool]| -> Res<bool> {
                    let mut v = side.to_vec();
                    v[arc.pin_index] = true;
                    f.eval(&cell.inputs, &v)
                };
                let mut ar = ArcResult {
                    pin: arc.pin.clone(),
                    output: out.to_string(),
                    sense: arc.sense.liberty().to_string(),
                    when: when.clone(),
                    side_when_rise: String::new(),
                    side_when_fall: String::new(),
                    side_trials: Vec::new(),
                    cell_rise: table(slews.len(), loads.len()),
                    cell_fall: table(slews.len(), loads.len()),
                    rise_transition: table(slews.len(), loads.len()),
                    fall_transition: table(slews.len(), loads.len()),
                    rise_power: table(slews.len(), loads.len()),
                    fall_power: table(slews.len(), loads.len()),
                    drive: None,
                };
                let cap = if let Some(drv) = &driver {
                    // driven (pass inputs): one side state per run set; pin capacitance of a pass input once every
                    // output's max_capacitance is known (below), at CAP_POINT for an input that is only a gate
                    let d_err = |side: &[bool], e: String| {
                        let st = side_when(&cell.inputs, arc.pin_index, side);
                        format!(
                            "gc-char: cell {} corner {} arc {arc_name}{} pin {} (driven by {}): {e}",
                            cell.name,
                            corner.name,
                            if st.is_empty() || arc.conditional { String::new() } else { format!(" side state {st}") },
                            arc.pin,
                            drv.info.name
                        )
                    };
                    // every row and load that holds a wanted point (a sample runs the rows x loads that cover it)
                    let all_rows: Vec<usize> = (0..slews.len()).filter(|&i| (0..loads.len()).any(|j| want(i, j))).collect();
                    let all_cols: Vec<usize> = (0..loads.len()).filter(|&j| (0..slews.len()).any(|i| want(i, j))).collect();
                    let (mut pick_r, mut pick_f) = (0usize, 0usize);
                    if arc.sides.len() > 1 {
                        let (mut worst_r, mut worst_f) = (f64::NEG_INFINITY, f64::NEG_INFINITY);
                        for (k, side) in arc.sides.iter().enumerate() {
                            let dt = ctx
                                .driven_tables(cell, drv, out, f, arc, side, vdd, &slews, &loads, &[mid.0], &[mid.1])
                                .map_err(|e| d_err(side, e))?;
                            let (er, ef) = dt.runs[mid.0][mid.1].as_ref().ok_or("no run at the middle point")?;
                            let (o_rise, o_fall) = if rises(side)? { (er, ef) } else { (ef, er) };
                            ar.side_trials.push(SideTrial {
                                when: side_when(&cell.inputs, arc.pin_index, side),
                                cell_rise: o_rise.delay * 1e9,
                                cell_fall: o_fall.delay * 1e9,
                            });
                            if o_rise.delay > worst_r {
                                (worst_r, pick_r) = (o_rise.delay, k);
                            }
                            if o_fall.delay > worst_f {
                                (worst_f, pick_f) = (o_fall.delay, k);
                            }
                        }
                    }
                    let (side_r, side_f) = (&arc.sides[pick_r], &arc.sides[pick_f]);
                    let (up_r, up_f) = (rises(side_r)?, rises(side_f)?);
                    let dt_r = ctx
                        .driven_tables(cell, drv, out, f, arc, side_r, vdd, &slews, &loads, &all_rows, &all_cols)
                        .map_err(|e| d_err(side_r, e))?;
                    let dt_f = if pick_f == pick_r {
                        None
                    } else {
                        Some(
                            ctx.driven_tables(cell, drv, out, f, arc, side_f, vdd, &slews, &loads, &all_rows, &all_cols)
                                .map_err(|e| d_err(side_f, e))?,
                        )
                    };
                    let (runs_r, runs_f) = (&dt_r.runs, &dt_f.as_ref().unwrap_or(&dt_r).runs);
                    for i in 0..slews.len() {
                        for j in 0..loads.len() {
                            if !want(i, j) {
                                continue;
                            }
                            let (run_r, run_f) = (get(runs_r, i, j)?, get(runs_f, i, j)?);
                            let o_rise = if up_r { &run_r.0 } else { &run_r.1 };
                            let o_fall = if up_f { &run_f.1 } else { &run_f.0 };
                            ar.cell_rise[i][j] = o_rise.delay * 1e9;
                            ar.rise_transition[i][j] = o_rise.transition * 1e9;
                            ar.rise_power[i][j] = o_rise.energy * 1e12;
                            ar.cell_fall[i][j] = o_fall.delay * 1e9;
                            ar.fall_transition[i][j] = o_fall.transition * 1e9;
                            ar.fall_power[i][j] = o_fall.energy * 1e12;
                        }
                    }
                    ar.side_when_rise = side_when(&cell.inputs, arc.pin_index, side_r);
                    ar.side_when_fall = side_when(&cell.inputs, arc.pin_index, side_f);
                    ar.drive = Some(dt_r.info.clone());
                    if res.pass_inputs.contains(&arc.pin) {
                        // measured after every arc of the corner, at each output's max_capacitance: the row
                        // CAP_POINT.0's ramps of every side state whose tables the arc holds
                        let ci = CAP_POINT.0;
                        let mut states = vec![(side_r.clone(), dt_r.ramps[ci], dt_r.basis[ci])];
                        if let Some(d) = &dt_f {
                            states.push((side_f.clone(), d.ramps[ci], d.basis[ci]));
                        }
                        cap_jobs.push(CapJob { out: oi, arc: ai, states });
                        None
                    } else {
                        let (run_r, run_f) = (get(runs_r, CAP_POINT.0, CAP_POINT.1)?, get(runs_f, CAP_POINT.0, CAP_POINT.1)?);
                        let (in_rise, in_fall) = if up_r { (&run_r.0, &run_f.1) } else { (&run_f.0, &run_r.1) };
                        Some(PinCap {
                            pin: arc.pin.clone(),
                            rise_capacitance: in_rise.input_charge / vdd * 1e12,
                            fall_capacitance: -in_fall.input_charge / vdd * 1e12,
                        })
                    }
                } else {
                    // worst state per output edge: largest delay at the middle point (first one on a tie)
                    let (mut pick_r, mut pick_f) = (0usize, 0usize);
                    if arc.sides.len() > 1 {
                        let (s, c) = (slews[mid.0], loads[mid.1]);
                        let (mut worst_r, mut worst_f) = (f64::NEG_INFINITY, f64::NEG_INFINITY);
                        for (k, side) in arc.sides.iter().enumerate() {
                            let (er, ef) = ctx.point(cell, out, f, arc, side, vdd, s * 1e-9, c).map_err(|e| pt_err(side, s, c, e))?;
                            let (o_rise, o_fall) = if rises(side)? { (&er, &ef) } else { (&ef, &er) };
                            ar.side_trials.push(SideTrial {
                                when: side_when(&cell.inputs, arc.pin_index, side),
                                cell_rise: o_rise.delay * 1e9,
                                cell_fall: o_fall.delay * 1e9,
                            });
                            if o_rise.delay > worst_r {
                                (worst_r, pick_r) = (o_rise.delay, k);
                            }
                            if o_fall.delay > worst_f {
                                (worst_f, pick_f) = (o_fall.delay, k);
                            }
                        }
                    }
                    let (side_r, side_f) = (&arc.sides[pick_r], &arc.sides[pick_f]);
                    let (up_r, up_f) = (rises(side_r)?, rises(side_f)?);
                    ar.side_when_rise = side_when(&cell.inputs, arc.pin_index, side_r);
                    ar.side_when_fall = side_when(&cell.inputs, arc.pin_index, side_f);
                    let mut cap: Option<PinCap> = None;
                    for (i, &s) in slews.iter().enumerate() {
                        for (j, &c) in loads.iter().enumerate() {
                            if !want(i, j) {
                                continue;
                            }
                            let run_r = ctx.point(cell, out, f, arc, side_r, vdd, s * 1e-9, c).map_err(|e| pt_err(side_r, s, c, e))?;
                            let run_f = if pick_f == pick_r {
                                None
                            } else {
                                Some(ctx.point(cell, out, f, arc, side_f, vdd, s * 1e-9, c).map_err(|e| pt_err(side_f, s, c, e))?)
                            };
                            let run_f = run_f.as_ref().unwrap_or(&run_r);
                            // (rising-input edge, falling-input edge) of each run -> the output edges
                            let o_rise = if up_r { &run_r.0 } else { &run_r.1 };
                            let o_fall = if up_f { &run_f.1 } else { &run_f.0 };
                            ar.cell_rise[i][j] = o_rise.delay * 1e9;
                            ar.rise_transition[i][j] = o_rise.transition * 1e9;
                            ar.rise_power[i][j] = o_rise.energy * 1e12;
                            ar.cell_fall[i][j] = o_fall.delay * 1e9;
                            ar.fall_transition[i][j] = o_fall.transition * 1e9;
                            ar.fall_power[i][j] = o_fall.energy * 1e12;
                            if (i, j) == CAP_POINT {
                                // each input edge from the run whose output edge it causes
                                let (in_rise, in_fall) = if up_r { (&run_r.0, &run_f.1) } else { (&run_f.0, &run_r.1) };
                                cap = Some(PinCap {
                                    pin: arc.pin.clone(),
                                    rise_capacitance: in_rise.input_charge / vdd * 1e12,
                                    fall_capacitance: -in_fall.input_charge / vdd * 1e12,
                                });
                            }
                        }
                    }
                    Some(cap.ok_or_else(|| format!("{}: CAP_POINT {CAP_POINT:?} is outside the tables", cell.name))?)
                };
                if let Some(cap) = cap {
                    merge_cap(&mut cr.pins, cap);
                }
                cr.arcs.push(ar);
            }
        }
        // a sample (the convergence reference) holds timing tables only: the pass inputs' pin capacitance needs every
        // transition entry (max_capacitance), and leakage has no time step
        if !sample.is_empty() {
            cap_jobs.clear();
        }
        if let (Some(drv), false) = (&driver, cap_jobs.is_empty()) {
            // pass inputs' pin capacitance: every output loaded at its own max_capacitance of this corner (from the
            // transition tables just measured, as the Liberty writes it), the CAP_POINT row's driver ramps; the
            // charge into the pin over each input edge, the largest over the pin's arcs and side states
            let mut caps = BTreeMap::new();
            for o in &cell.outputs {
                let c = crate::liberty::output_max_capacitance(spec, &cell.name, o, &cr.arcs, &slews, &loads1)
                    .map_err(|e| ctxerr(&format!("pin {o}: max_capacitance"), e))?;
                caps.insert(o.clone(), c);
            }
            let caps_s = caps.iter().map(|(o, c)| format!("{o} {c} pF")).collect::<Vec<_>>().join(", ");
            for job in &cap_jobs {
                let (out, f, arcs) = &outs[job.out];
                let arc = &arcs[job.arc];
                for (side, ramp, basis) in &job.states {
                    let st = side_when(&cell.inputs, arc.pin_index, side);
                    let run = ctx.driven(cell, drv, out, f, arc, side, vdd, *basis, *ramp, &Load::Each(&caps)).map_err(|e| {
                        format!(
                            "gc-char: cell {} corner {} arc {}->{out} side state {st} pin {} (driven by {}): pin capacitance run \
                             (driver input ramps {:e} / {:e} s, every output at its max_capacitance: {caps_s}): {e}",
                            cell.name, corner.name, arc.pin, arc.pin, drv.info.name, ramp.0, ramp.1
                        )
                    })?;
                    merge_cap(
                        &mut cr.pins,
                        PinCap {
                            pin: arc.pin.clone(),
                            rise_capacitance: run.0.input_charge / vdd * 1e12,
                            fall_capacitance: -run.1.input_charge / vdd * 1e12,
                        },
                    );
                }
            }
            cr.pin_cap_loads = caps;
        }
        // leakage: every input state, ideal DC inputs (no driver)
        circs.select(ctx.ng, false).map_err(|e| ctxerr("circuit", e))?;
        let n = if sample.is_empty() { cell.inputs.len() } else { 0 };
        for s in 0..(if sample.is_empty() { 1usize << n } else { 0 }) {
            let vals = logic::state_vals(n, s);
            let when = logic::when_string(&cell.inputs, &vals);
            let p = leakage(ctx.ng, cell, vdd, &vals).map_err(|e| ctxerr(&format!("leakage state {when}"), e))?;
            cr.leakage.push(Leak { when, value_nw: p * 1e9 });
        }
        cr.seconds = tc.elapsed().as_secs_f64();
        cr.solve_seconds = ctx.ng.solve_seconds - solve0;
        cr.load_seconds = load_s;
        cr.transient_runs = ctx.runs - runs0;
        cr.time_points = ctx.points - points0;
        println!(
            "gc-char: {} {} {:.1} s (solve {:.1} s, load {:.2} s, {} transients, {} time points, netlist {})",
            cell.name, corner.name, cr.seconds, cr.solve_seconds, cr.load_seconds, cr.transient_runs, cr.time_points, cr.netlist
        );
        res.corners.insert(corner.name.clone(), cr);
    }
    for w in &ctx.ng.warnings {
        eprintln!("gc-char: {}: ngspice warning: {w}", cell.name);
    }
    res.seconds = t_all.elapsed().as_secs_f64();
    res.solve_seconds = ctx.ng.solve_seconds;
    res.load_seconds = res.corners.values().map(|c| c.load_seconds).sum();
    Ok(res)
}

/// With pass inputs the session holds two circuits per process: the driven one (loaded first) and the one
/// with ideal input sources (loaded last, so ngspice's circuit 1; the driven one is circuit 2). Each carries a
/// marker source named by its kind and load, so that a wrong pick (an older load's circuit) stops.
struct Circuits {
    driven: bool,
    load: usize,
}

impl Circuits {
    fn name(driven: bool, load: usize) -> String {
        format!("vmark_{}{load}", if driven { "d" } else { "i" })
    }

    /// The marker line of one deck (a 0 V source on a node of its own).
    fn marker(driven: bool, load: usize) -> String {
        let n = Circuits::name(driven, load);
        format!("{n} {n} 0 dc 0")
    }

    fn select(&self, ng: &mut Session, driven: bool) -> Res<()> {
        if !self.driven {
            return Ok(());
        }
        ng.cmd(if driven { "setcirc 2" } else { "setcirc 1" })?;
        ng.cmd(&format!("alter {} dc = 0", Circuits::name(driven, self.load)))
            .map_err(|_| format!("ngspice did not select the {} circuit of load {}", if driven { "driven" } else { "ideal-source" }, self.load))
    }
}

fn leakage(ng: &mut Session, cell: &CellInfo, vdd: f64, vals: &[bool]) -> Res<f64> {
    for (k, i) in cell.inputs.iter().enumerate() {
        ng.cmd(&format!("alter @{}[pwl] = {}", src_in(i), pwl_static(if vals[k] { vdd } else { 0.0 }, 1e-9)))?;
    }
    ng.cmd("destroy all")?;
    ng.cmd("op")?;
    // -sum(V * I) over VPWR and the inputs, by KCL from the currents at 0 V (module doc):
    // -I(vpwr) = I(vgnd) + sum(I_in), so P = VDD * I(vgnd) + sum((VDD - V_in) * I_in)
    let mut p = vdd * ng.vec("vgnd#branch")?[0];
    for (k, i) in cell.inputs.iter().enumerate() {
        let v = if vals[k] { vdd } else { 0.0 };
        p += (vdd - v) * ng.vec(&format!("{}#branch", src_in(i)))?[0];
    }
    if !p.is_finite() {
        return Err("leakage is not a number".into());
    }
    Ok(p)
}

/// A pin's capacitance: the largest over its arcs (outputs and side states).
fn merge_cap(pins: &mut Vec<PinCap>, cap: PinCap) {
    match pins.iter_mut().find(|p| p.pin == cap.pin) {
        Some(p) => {
            p.rise_capacitance = p.rise_capacitance.max(cap.rise_capacitance);
            p.fall_capacitance = p.fall_capacitance.max(cap.fall_capacitance);
        }
        None => pins.push(cap),
    }
}

/// The other inputs' state as a Liberty expression ("!A1&A2"), "" for a one-input cell.
fn side_when(inputs: &[String], pin_index: usize, side: &[bool]) -> String {
    let mut parts = Vec::new();
    for (k, n) in inputs.iter().enumerate() {
        if k != pin_index {
            parts.push(if side[k] { n.clone() } else { format!("!{n}") });
        }
    }
    parts.join("&")
}

/// Drive number from the cell name's suffix (_1, _2, _4).
pub fn drive_of(name: &str) -> f64 {
    name.rsplit('_').next().and_then(|s| s.parse::<f64>().ok()).unwrap_or(1.0)
}

pub fn rel(repo: &Path, p: &Path) -> String {
    p.strip_prefix(repo).map(|r| r.display().to_string()).unwrap_or_else(|_| p.display().to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn crossing_interpolates_and_respects_direction() {
        let t = [0.0, 1.0, 2.0, 3.0];
        let y = [0.0, 1.0, 0.0, 1.0];
        assert_eq!(crossing(&t, &y, 0.5, true, 0.0), Some(0.5));
        assert_eq!(crossing(&t, &y, 0.5, false, 0.0), Some(1.5));
        assert_eq!(crossing(&t, &y, 0.5, true, 1.0), Some(2.5));
        assert_eq!(crossing(&t, &y, 2.0, true, 0.0), None);
    }

    #[test]
    fn integral_over_a_window() {
        let t = [0.0, 1.0, 2.0, 3.0];
        let y = [1.0, 1.0, 1.0, 1.0];
        assert!((integ(&t, &y, 0.5, 2.5) - 2.0).abs() < 1e-12);
        let r = [0.0, 1.0, 2.0, 3.0];
        assert!((integ(&t, &r, 0.0, 2.0) - 2.0).abs() < 1e-12);
        assert!((at(&t, &r, 1.25) - 1.25).abs() < 1e-12);
    }

    #[test]
    fn drive_from_name() {
        assert_eq!(drive_of("guardcell__inv_1"), 1.0);
        assert_eq!(drive_of("guardcell__nand2_4"), 4.0);
    }
}
