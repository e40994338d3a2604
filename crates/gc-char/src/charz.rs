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
//!
//! This file orders the runs of a cell (corners, arcs, side states, pin capacitance, leakage); sim.rs makes and
//! measures one run, deck.rs writes the decks, netlist.rs reads the netlists, results.rs holds what is returned.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::deck::{deck, Circuits};
use crate::logic::{self, Arc, Expr};
use crate::maxcap::output_max_capacitance;
use crate::models;
use crate::netlist::{body_lines, netlist_for};
use crate::ngspice::Session;
use crate::pass::{self, Driver};
use crate::results::{ArcResult, CellResult, CornerResult, Leak, PinCap, SideTrial};
use crate::steps::StepPolicy;
use crate::seqchar::SeqAt;
use crate::sim::{get, leakage, Ctx, EdgeMeas, Load, Run, CAP_POINT};
use crate::spec::{drive_of, CellInfo, Corner, Res, Spec};
use crate::wave::Th;
use crate::worst;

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

/// A side state a pass input's pin capacitance is measured in: the state, and its CAP_POINT row's driver input
/// ramps and time-step basis (s).
type CapState = (Vec<bool>, (f64, f64), f64);

/// A pass input's arc whose pin capacitance is measured once the corner's max_capacitance per output is known:
/// (output index, arc index) in `outs`, and every side state its tables come from.
struct CapJob {
    out: usize,
    arc: usize,
    states: Vec<CapState>,
}

/// An arc's pin capacitance: from its own table runs, or (a pass input) the states to measure it in once every
/// output's max_capacitance of the corner is known.
enum ArcCap {
    Now(PinCap),
    Later(Vec<CapState>),
}

/// What the session has loaded: the key of the last load (process, netlist, driver netlist), the loads so far (with
/// pass inputs each load's two circuits carry a marker source named by it: Circuits) and the run folder.
struct Loader {
    loaded: Option<(String, PathBuf, PathBuf)>,
    n_loads: usize,
    run: PathBuf,
}

/// A corner made ready for its runs: its netlists, the circuits to select, the load time (0 when reused).
struct Setup {
    netlist: PathBuf,
    dnet: PathBuf,
    circs: Circuits,
    load_s: f64,
}

/// What every corner of one cell shares: the tables' indices, each output's function and arcs, the driving cell.
struct Plan<'a> {
    spec: &'a Spec,
    repo: &'a Path,
    cell: &'a CellInfo,
    netlist_kind: &'a str,
    models: Models,
    /// the driving cell's netlist instead of the one of the cell's netlist kind (tests)
    driver_netlist: Option<&'a Path>,
    slews: Vec<f64>,
    loads1: Vec<f64>,
    /// loads1 times the cell's drive
    loads: Vec<f64>,
    /// per output: its function and timing arcs (a non-unate arc split per sensitising state, logic.rs)
    outs: Vec<(String, Expr, Vec<Arc>)>,
    pass_inputs: Vec<String>,
    driver: Option<Driver>,
    steps: &'a StepPolicy,
    /// only these table points (the convergence check's reference); empty = every point
    sample: &'a [(usize, usize)],
}

/// One arc at one corner: what its runs take and what its error messages name.
struct ArcAt<'x> {
    cell: &'x CellInfo,
    corner: &'x Corner,
    out: &'x str,
    f: &'x Expr,
    arc: &'x Arc,
    /// the Liberty `when` of an arc split per sensitising state, else ""
    when: String,
    /// "A->Y", or "A->Y when !B"
    name: String,
    vdd: f64,
}

/// Characterise one logic cell at the given corners in one ngspice session.
/// `driver_netlist`: the driving cell's netlist instead of the one of the cell's netlist kind (tests).
/// `sample`: only these table points (the convergence check's reference); empty = every point. `run_dir`: the run
/// folder instead of build/run/char/<cell> (build/run/converge/<cell> for a sampled or rescaled run).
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
        step_policy: steps.describe(),
        step_scale: steps.scale,
        sample: sample.iter().map(|&(i, j)| [i, j]).collect(),
    };
    if cell.kind != "logic" && cell.kind != "sequential" {
        return no_devices(cell, corners, res);
    }
    let seq = cell.kind == "sequential";
    if seq && (!sample.is_empty() || driver_netlist.is_some()) {
        return Err(format!("{}: --sample and --driver serve logic cells only (a sequential cell has no table sample and ideal input sources)", cell.name));
    }
    let slews = spec.f64_list("liberty.tables.input_transition_ns")?;
    let loads1 = spec.f64_list("liberty.tables.output_load_pf_drive1")?;
    let drive = drive_of(&cell.name);
    let loads: Vec<f64> = loads1.iter().map(|l| l * drive).collect();
    let full_rail = spec.f64("characterisation.full_rail_fraction")?;
    let threads = spec.f64("characterisation.ngspice_threads")?;
    // a sequential cell's arcs come from its [ff] table (seqchar.rs)
    let outs = if seq { Vec::new() } else { output_arcs(cell)? };
    // pass inputs (from the schematic): every input through a copy of the spec's driving cell (pass.rs); a sequential
    // cell's inputs are ideal sources (its D reaches a transmission gate: the Liberty header says so)
    res.pass_inputs = if seq { Vec::new() } else { pass::pass_inputs(cell)? };
    let driver = if res.pass_inputs.is_empty() { None } else { Some(Driver::load(spec, repo)?) };
    if let Some(d) = &driver {
        res.driver = d.info.name.clone();
    }
    let plan = Plan {
        spec,
        repo,
        cell,
        netlist_kind,
        models,
        driver_netlist,
        slews,
        loads1,
        loads,
        outs,
        pass_inputs: res.pass_inputs.clone(),
        driver,
        steps,
        sample,
    };
    let mut ng = Session::new()?;
    ng.cmd(&format!("set num_threads={}", threads as i64))?;
    let mut ctx = Ctx { ng: &mut ng, th: Th::load(spec)?, full_rail, runs: 0, steps: steps.clone(), points: 0, hint: (Vec::new(), Vec::new()), seq_hint: None };
    // group corners by process and netlist: models are loaded once per process
    let mut order: Vec<Corner> = corners.to_vec();
    order.sort_by(|a, b| (a.process.clone(), a.name.clone()).cmp(&(b.process.clone(), b.name.clone())));
    // one run folder per worker: a convergence reference runs beside the cell's characterisation
    let run = match run_dir {
        Some(d) => d.to_path_buf(),
        None => repo.join(if sample.is_empty() && steps.scale == 1.0 { "build/run/char" } else { "build/run/converge" }).join(&cell.short),
    };
    let mut loader = Loader { loaded: None, n_loads: 0, run };
    for corner in &order {
        let cr = plan.corner(&mut ctx, &mut loader, corner, &res.models)?;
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

/// Tap and fill: a Liberty leakage of 0 and no arcs hold only because the cell has no devices.
fn no_devices(cell: &CellInfo, corners: &[Corner], mut res: CellResult) -> Res<CellResult> {
    let devs = body_lines(&cell.schematic, &cell.name)?;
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
    Ok(res)
}

/// Each output's function and timing arcs; an input without an arc would get no pin capacitance, so it stops.
fn output_arcs(cell: &CellInfo) -> Res<Vec<(String, Expr, Vec<Arc>)>> {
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
    Ok(outs)
}

impl Plan<'_> {
    fn err(&self, corner: &Corner, what: &str, e: String) -> String {
        format!("gc-char: cell {} corner {} {what}: {e}", self.cell.name, corner.name)
    }

    /// The point at which the sensitising states of an arc are compared (module doc).
    fn mid(&self) -> (usize, usize) {
        (self.slews.len() / 2, self.loads.len() / 2)
    }

    /// Is table point (i, j) simulated: every point, or those of the sample.
    fn want(&self, i: usize, j: usize) -> bool {
        self.sample.is_empty() || self.sample.contains(&(i, j))
    }

    /// One corner: set-up, every arc, then the pass inputs' pin capacitance (it needs every arc's tables), then
    /// leakage; with the corner's times and counts for the report.
    fn corner(&self, ctx: &mut Ctx, loader: &mut Loader, corner: &Corner, models_name: &str) -> Res<CornerResult> {
        let tc = Instant::now();
        let cpu0 = process_cpu_seconds();
        let runs0 = ctx.runs;
        let points0 = ctx.points;
        let solve0 = ctx.ng.solve_seconds;
        let loads0 = loader.n_loads;
        let su = self.set_up(ctx, loader, corner, models_name)?;
        let vdd = corner.vdd_v;
        ctx.hint = (Vec::new(), Vec::new());
        let mut cr = CornerResult {
            netlist: rel(self.repo, &su.netlist),
            driver_netlist: if self.driver.is_some() { rel(self.repo, &su.dnet) } else { String::new() },
            loads: loader.n_loads - loads0,
            ..Default::default()
        };
        if self.cell.kind == "sequential" {
            self.seq_corner(ctx, loader, &su, corner, &mut cr)?;
            return Ok(self.finish(ctx, cr, corner, tc, cpu0, runs0, points0, solve0, su.load_s));
        }
        let mut cap_jobs: Vec<CapJob> = Vec::new();
        for (oi, (out, f, arcs)) in self.outs.iter().enumerate() {
            for (ai, arc) in arcs.iter().enumerate() {
                let a = ArcAt::new(self.cell, corner, out, f, arc, vdd);
                let (ar, cap) = match &self.driver {
                    Some(drv) => self.driven_arc(ctx, &a, drv)?,
                    None => self.static_arc(ctx, &a)?,
                };
                match cap {
                    ArcCap::Now(cap) => merge_cap(&mut cr.pins, cap)?,
                    ArcCap::Later(states) => cap_jobs.push(CapJob { out: oi, arc: ai, states }),
                }
                cr.arcs.push(ar);
            }
        }
        // a sample (the convergence reference) holds timing tables only: the pass inputs' pin capacitance needs every
        // transition entry (max_capacitance), and leakage has no time step
        if self.sample.is_empty() {
            if let (Some(drv), false) = (&self.driver, cap_jobs.is_empty()) {
                self.pass_pin_caps(ctx, drv, corner, &cap_jobs, &mut cr)?;
            }
            self.leakage_states(ctx, &su.circs, corner, &mut cr)?;
        }
        Ok(self.finish(ctx, cr, corner, tc, cpu0, runs0, points0, solve0, su.load_s))
    }

    /// A sequential cell's corner (seqchar.rs): CLK->Q and clear tables, pin capacitance and power, constraints, pulse
    /// widths, then leakage, which leaves copies of the circuit in the session: the next corner loads its deck again.
    fn seq_corner(&self, ctx: &mut Ctx, loader: &mut Loader, su: &Setup, corner: &Corner, cr: &mut CornerResult) -> Res<()> {
        let mut sq = SeqAt::new(self.spec, self.cell, corner, ctx.th.clone()).map_err(|e| self.err(corner, "sequential cell", e))?;
        let (arcs, pins, mut seq) = sq.measure(ctx)?;
        cr.arcs = arcs;
        cr.pins = pins;
        let ml = models_line(self.spec, &corner.process, self.models, &loader.run).map_err(|e| self.err(corner, "models", e))?;
        let base = deck(self.spec, self.cell, &su.netlist, corner, &ml, None, self.steps).map_err(|e| self.err(corner, "deck", e))?;
        loader.loaded = None;
        let (leak, method) = sq.leakage(ctx, &base, &su.netlist)?;
        cr.leakage = leak;
        seq.leakage_method = method;
        cr.seq = Some(seq);
        Ok(())
    }

    /// The corner's times and counts for the report.
    #[allow(clippy::too_many_arguments)]
    fn finish(&self, ctx: &mut Ctx, mut cr: CornerResult, corner: &Corner, tc: Instant, cpu0: Option<f64>, runs0: usize, points0: usize, solve0: f64, load_s: f64) -> CornerResult {
        cr.seconds = tc.elapsed().as_secs_f64();
        cr.cpu_seconds = match (cpu0, process_cpu_seconds()) {
            (Some(a), Some(b)) => Some(b - a),
            _ => None,
        };
        cr.solve_seconds = ctx.ng.solve_seconds - solve0;
        cr.load_seconds = load_s;
        cr.transient_runs = ctx.runs - runs0;
        cr.time_points = ctx.points - points0;
        println!(
            "gc-char: {} {} {:.1} s (solve {:.1} s, load {:.2} s, {} transients, {} time points, cpu {} s, netlist {})",
            self.cell.name,
            corner.name,
            cr.seconds,
            cr.solve_seconds,
            cr.load_seconds,
            cr.transient_runs,
            cr.time_points,
            cr.cpu_seconds.map(|c| format!("{c:.1}")).unwrap_or_else(|| "-".into()),
            cr.netlist
        );
        cr
    }

    /// The corner's netlists in the session (loaded again only when process or netlists change), its temperature
    /// and supplies on every circuit, and the transients' circuit selected.
    fn set_up(&self, ctx: &mut Ctx, loader: &mut Loader, corner: &Corner, models_name: &str) -> Res<Setup> {
        let mut load_s = 0.0;
        let netlist = netlist_for(self.repo, self.cell, corner, self.netlist_kind)?;
        let ctxerr = |what: &str, e: String| self.err(corner, what, e);
        let dnet = match &self.driver {
            Some(d) => d.netlist(self.repo, corner, self.netlist_kind, self.driver_netlist).map_err(|e| ctxerr("driver", e))?,
            None => PathBuf::new(),
        };
        let key = (corner.process.clone(), netlist.clone(), dnet.clone());
        if loader.loaded.as_ref() != Some(&key) {
            load_s = self.load(ctx, loader, corner, &netlist, &dnet, models_name)?;
            loader.loaded = Some(key);
        }
        let circs = Circuits { driven: self.driver.is_some(), load: loader.n_loads };
        for driven in if self.driver.is_some() { vec![true, false] } else { vec![false] } {
            circs.select(ctx.ng, driven).map_err(|e| ctxerr("circuit", e))?;
            ctx.ng.cmd(&format!("option temp={}", corner.temperature_c)).map_err(|e| ctxerr("temperature", e))?;
            ctx.ng.cmd(&format!("alter vpwr dc = {}", corner.vdd_v)).map_err(|e| ctxerr("supply", e))?;
            if driven {
                for i in &self.cell.inputs {
                    ctx.ng.cmd(&format!("alter {} dc = {}", pass::src_dsup(i), corner.vdd_v)).map_err(|e| ctxerr("driver supply", e))?;
                }
            }
        }
        circs.select(ctx.ng, self.driver.is_some()).map_err(|e| ctxerr("circuit", e))?;
        Ok(Setup { netlist, dnet, circs, load_s })
    }

    /// Models and decks into the session; returns the load time. With pass inputs two circuits: the driven one for
    /// the transients, then the ideal-source one for leakage (the newest is circuit 1 of ngspice's list: Circuits).
    fn load(&self, ctx: &mut Ctx, loader: &mut Loader, corner: &Corner, netlist: &Path, dnet: &Path, models_name: &str) -> Res<f64> {
        let ctxerr = |what: &str, e: String| self.err(corner, what, e);
        let tl = Instant::now();
        let ml = models_line(self.spec, &corner.process, self.models, &loader.run).map_err(|e| ctxerr("models", e))?;
        if loader.loaded.is_some() {
            ctx.ng.cmd("destroy all").map_err(|e| ctxerr("reset", e))?;
        }
        loader.n_loads += 1;
        if let Some(d) = &self.driver {
            let mut dd = deck(self.spec, self.cell, netlist, corner, &ml, Some((d, dnet)), self.steps).map_err(|e| ctxerr("deck", e))?;
            dd.insert(dd.len() - 1, Circuits::marker(true, loader.n_loads));
            ctx.ng.circ(&dd).map_err(|e| ctxerr("loading models and netlists (driven)", e))?;
        }
        let mut d = deck(self.spec, self.cell, netlist, corner, &ml, None, self.steps).map_err(|e| ctxerr("deck", e))?;
        if self.driver.is_some() {
            d.insert(d.len() - 1, Circuits::marker(false, loader.n_loads));
        }
        ctx.ng.circ(&d).map_err(|e| ctxerr("loading models and netlist", e))?;
        let load_s = tl.elapsed().as_secs_f64();
        println!("gc-char: {} models {} ({}) and netlist loaded in {load_s:.2} s", self.cell.name, corner.process, models_name);
        Ok(load_s)
    }

    /// An arc with ideal input sources: the side-state pick, then every table point in the picked states. Its pin
    /// capacitance comes from the CAP_POINT runs, so it costs no run of its own.
    fn static_arc(&self, ctx: &mut Ctx, a: &ArcAt) -> Res<(ArcResult, ArcCap)> {
        let (slews, loads) = (&self.slews, &self.loads);
        let mut ar = a.result(slews.len(), loads.len());
        let mid = self.mid();
        let (pick_r, pick_f) = pick_sides(a, &mut ar, |side| {
            let (s, c) = (slews[mid.0], loads[mid.1]);
            ctx.point(a.cell, a.out, a.f, a.arc, side, a.vdd, s * 1e-9, c).map_err(|e| a.pt_err(side, s, c, e))
        })?;
        let (side_r, side_f) = (&a.arc.sides[pick_r], &a.arc.sides[pick_f]);
        let (up_r, up_f) = (a.rises(side_r)?, a.rises(side_f)?);
        ar.side_when_rise = a.state(side_r);
        ar.side_when_fall = a.state(side_f);
        let mut cap: Option<PinCap> = None;
        for (i, &s) in slews.iter().enumerate() {
            for (j, &c) in loads.iter().enumerate() {
                if !self.want(i, j) {
                    continue;
                }
                let run_r = ctx.point(a.cell, a.out, a.f, a.arc, side_r, a.vdd, s * 1e-9, c).map_err(|e| a.pt_err(side_r, s, c, e))?;
                let run_f = if pick_f == pick_r {
                    None
                } else {
                    Some(ctx.point(a.cell, a.out, a.f, a.arc, side_f, a.vdd, s * 1e-9, c).map_err(|e| a.pt_err(side_f, s, c, e))?)
                };
                let run_f = run_f.as_ref().unwrap_or(&run_r);
                fill(&mut ar, i, j, (up_r, up_f), &run_r, run_f);
                if (i, j) == CAP_POINT {
                    cap = Some(cap_of(&a.arc.pin, up_r, &run_r, run_f, a.vdd));
                }
            }
        }
        let cap = cap.ok_or_else(|| format!("{}: CAP_POINT {CAP_POINT:?} is outside the tables", a.cell.name))?;
        Ok((ar, ArcCap::Now(cap)))
    }

    /// An arc of a cell with pass inputs: the side-state pick and the tables through driven_tables (the driver ramp
    /// search per row). A pass input's pin capacitance waits for every output's max_capacitance (pass_pin_caps); an
    /// input that is only a gate takes it at CAP_POINT.
    fn driven_arc(&self, ctx: &mut Ctx, a: &ArcAt, drv: &Driver) -> Res<(ArcResult, ArcCap)> {
        let (slews, loads) = (&self.slews, &self.loads);
        let mut ar = a.result(slews.len(), loads.len());
        let mid = self.mid();
        // every row and load that holds a wanted point (a sample runs the rows x loads that cover it)
        let all_rows: Vec<usize> = (0..slews.len()).filter(|&i| (0..loads.len()).any(|j| self.want(i, j))).collect();
        let all_cols: Vec<usize> = (0..loads.len()).filter(|&j| (0..slews.len()).any(|i| self.want(i, j))).collect();
        let (pick_r, pick_f) = pick_sides(a, &mut ar, |side| {
            let dt = ctx
                .driven_tables(a.cell, drv, a.out, a.f, a.arc, side, a.vdd, slews, loads, &[mid.0], &[mid.1])
                .map_err(|e| a.d_err(side, drv, e))?;
            Ok(dt.runs[mid.0][mid.1].clone().ok_or("no run at the middle point")?)
        })?;
        let (side_r, side_f) = (&a.arc.sides[pick_r], &a.arc.sides[pick_f]);
        let (up_r, up_f) = (a.rises(side_r)?, a.rises(side_f)?);
        let dt_r = ctx
            .driven_tables(a.cell, drv, a.out, a.f, a.arc, side_r, a.vdd, slews, loads, &all_rows, &all_cols)
            .map_err(|e| a.d_err(side_r, drv, e))?;
        let dt_f = if pick_f == pick_r {
            None
        } else {
            Some(
                ctx.driven_tables(a.cell, drv, a.out, a.f, a.arc, side_f, a.vdd, slews, loads, &all_rows, &all_cols)
                    .map_err(|e| a.d_err(side_f, drv, e))?,
            )
        };
        let (runs_r, runs_f) = (&dt_r.runs, &dt_f.as_ref().unwrap_or(&dt_r).runs);
        for i in 0..slews.len() {
            for j in 0..loads.len() {
                if !self.want(i, j) {
                    continue;
                }
                fill(&mut ar, i, j, (up_r, up_f), get(runs_r, i, j)?, get(runs_f, i, j)?);
            }
        }
        ar.side_when_rise = a.state(side_r);
        ar.side_when_fall = a.state(side_f);
        ar.drive = Some(dt_r.info.clone());
        let cap = if self.pass_inputs.contains(&a.arc.pin) {
            // measured after every arc of the corner, at each output's max_capacitance: the row CAP_POINT.0's
            // ramps of every side state whose tables the arc holds
            let ci = CAP_POINT.0;
            let mut states = vec![(side_r.clone(), dt_r.ramps[ci], dt_r.basis[ci])];
            if let Some(d) = &dt_f {
                states.push((side_f.clone(), d.ramps[ci], d.basis[ci]));
            }
            ArcCap::Later(states)
        } else {
            let (run_r, run_f) = (get(runs_r, CAP_POINT.0, CAP_POINT.1)?, get(runs_f, CAP_POINT.0, CAP_POINT.1)?);
            ArcCap::Now(cap_of(&a.arc.pin, up_r, run_r, run_f, a.vdd))
        };
        Ok((ar, cap))
    }

    /// The pass inputs' pin capacitance: every output loaded at its own max_capacitance of this corner (from the
    /// transition tables just measured, as the Liberty writes it), the CAP_POINT row's driver ramps; the charge into
    /// the pin over each input edge, the largest over the pin's arcs and side states. So STA errs slow at every
    /// legal load.
    fn pass_pin_caps(&self, ctx: &mut Ctx, drv: &Driver, corner: &Corner, jobs: &[CapJob], cr: &mut CornerResult) -> Res<()> {
        let (cell, vdd) = (self.cell, corner.vdd_v);
        let mut caps = BTreeMap::new();
        for o in &cell.outputs {
            let c = output_max_capacitance(self.spec, &cell.name, o, &cr.arcs, &self.slews, &self.loads1)
                .map_err(|e| self.err(corner, &format!("pin {o}: max_capacitance"), e))?;
            caps.insert(o.clone(), c);
        }
        let caps_s = caps.iter().map(|(o, c)| format!("{o} {c} pF")).collect::<Vec<_>>().join(", ");
        for job in jobs {
            let (out, f, arcs) = &self.outs[job.out];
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
                merge_cap(&mut cr.pins, pin_cap(&arc.pin, &run.0, &run.1, vdd))?;
            }
        }
        cr.pin_cap_loads = caps;
        Ok(())
    }

    /// Leakage in every input state on the ideal-source circuit: a driver's own leakage is not the cell's.
    fn leakage_states(&self, ctx: &mut Ctx, circs: &Circuits, corner: &Corner, cr: &mut CornerResult) -> Res<()> {
        circs.select(ctx.ng, false).map_err(|e| self.err(corner, "circuit", e))?;
        let n = self.cell.inputs.len();
        for s in 0..(1usize << n) {
            let vals = logic::state_vals(n, s);
            let when = logic::when_string(&self.cell.inputs, &vals);
            let p = leakage(ctx.ng, self.cell, corner.vdd_v, &vals).map_err(|e| self.err(corner, &format!("leakage state {when}"), e))?;
            cr.leakage.push(Leak { when, value_nw: p * 1e9 });
        }
        Ok(())
    }
}

impl<'x> ArcAt<'x> {
    fn new(cell: &'x CellInfo, corner: &'x Corner, out: &'x str, f: &'x Expr, arc: &'x Arc, vdd: f64) -> ArcAt<'x> {
        let when = if arc.conditional { side_when(&cell.inputs, arc.pin_index, &arc.sides[0]) } else { String::new() };
        let name = format!("{}->{out}{}", arc.pin, if when.is_empty() { String::new() } else { format!(" when {when}") });
        ArcAt { cell, corner, out, f, arc, when, name, vdd }
    }

    /// The side inputs' state as a Liberty expression.
    fn state(&self, side: &[bool]) -> String {
        side_when(&self.cell.inputs, self.arc.pin_index, side)
    }

    /// Does a rising input give a rising output in this side state? (per state: a non-unate arc has both)
    fn rises(&self, side: &[bool]) -> Res<bool> {
        let mut v = side.to_vec();
        v[self.arc.pin_index] = true;
        self.f.eval(&self.cell.inputs, &v)
    }

    /// " side state S" for a message, unless the arc's name already fixes the state or there is no side input.
    fn side_note(&self, side: &[bool]) -> String {
        let st = self.state(side);
        if st.is_empty() || self.arc.conditional { String::new() } else { format!(" side state {st}") }
    }

    fn pt_err(&self, side: &[bool], s: f64, c: f64, e: String) -> String {
        format!(
            "gc-char: cell {} corner {} arc {}{} point slew {} ns load {} pF: {e}",
            self.cell.name,
            self.corner.name,
            self.name,
            self.side_note(side),
            s,
            c
        )
    }

    fn d_err(&self, side: &[bool], drv: &Driver, e: String) -> String {
        format!(
            "gc-char: cell {} corner {} arc {}{} pin {} (driven by {}): {e}",
            self.cell.name,
            self.corner.name,
            self.name,
            self.side_note(side),
            self.arc.pin,
            drv.info.name
        )
    }

    /// The arc's result with empty tables.
    fn result(&self, n1: usize, n2: usize) -> ArcResult {
        ArcResult {
            pin: self.arc.pin.clone(),
            output: self.out.to_string(),
            sense: self.arc.sense.liberty().to_string(),
            when: self.when.clone(),
            side_when_rise: String::new(),
            side_when_fall: String::new(),
            side_trials: Vec::new(),
            cell_rise: table(n1, n2),
            cell_fall: table(n1, n2),
            rise_transition: table(n1, n2),
            fall_transition: table(n1, n2),
            rise_power: table(n1, n2),
            fall_power: table(n1, n2),
            drive: None,
            timing_type: String::new(),
        }
    }
}

/// The side state per output edge (module doc): the largest delay at the middle point, the first on a tie; STA
/// gets one table per edge, so the slowest state is the safe one. `run_mid` runs one state there. Every state's
/// delays go into `side_trials` for the Liberty comment. (0, 0) when the arc has one state (no run).
fn pick_sides(a: &ArcAt, ar: &mut ArcResult, mut run_mid: impl FnMut(&[bool]) -> Res<Run>) -> Res<(usize, usize)> {
    if a.arc.sides.len() <= 1 {
        return Ok((0, 0));
    }
    let mut delays = Vec::new();
    for side in &a.arc.sides {
        let (er, ef) = run_mid(side)?;
        let (o_rise, o_fall) = if a.rises(side)? { (&er, &ef) } else { (&ef, &er) };
        ar.side_trials.push(SideTrial { when: a.state(side), cell_rise: o_rise.delay * 1e9, cell_fall: o_fall.delay * 1e9 });
        delays.push((o_rise.delay, o_fall.delay));
    }
    slowest_sides(&delays).map_err(|e| format!("gc-char: cell {} corner {} arc {}: {e}", a.cell.name, a.corner.name, a.name))
}

/// Per output edge the state with the largest delay (rise, fall) of `delays` (one pair per state), the first on a
/// tie: the slow state is the safe one for STA.
fn slowest_sides(delays: &[(f64, f64)]) -> Res<(usize, usize)> {
    let r = worst::greatest_by(0..delays.len(), |k| delays[*k].0, "the side state of the output rise")?;
    let f = worst::greatest_by(0..delays.len(), |k| delays[*k].1, "the side state of the output fall")?;
    Ok((r, f))
}

/// Table point (i, j): the output rise from the run of the state picked for it (`run_r`), the fall from `run_f`;
/// `up` says per picked state whether a rising input gives a rising output.
fn fill(ar: &mut ArcResult, i: usize, j: usize, up: (bool, bool), run_r: &Run, run_f: &Run) {
    // (rising-input edge, falling-input edge) of each run -> the output edges
    let o_rise = if up.0 { &run_r.0 } else { &run_r.1 };
    let o_fall = if up.1 { &run_f.1 } else { &run_f.0 };
    ar.cell_rise[i][j] = o_rise.delay * 1e9;
    ar.rise_transition[i][j] = o_rise.transition * 1e9;
    ar.rise_power[i][j] = o_rise.energy * 1e12;
    ar.cell_fall[i][j] = o_fall.delay * 1e9;
    ar.fall_transition[i][j] = o_fall.transition * 1e9;
    ar.fall_power[i][j] = o_fall.energy * 1e12;
}

/// A gate input's pin capacitance at CAP_POINT: each input edge from the run whose output edge it causes.
fn cap_of(pin: &str, up_r: bool, run_r: &Run, run_f: &Run, vdd: f64) -> PinCap {
    let (in_rise, in_fall) = if up_r { (&run_r.0, &run_f.1) } else { (&run_f.0, &run_r.1) };
    pin_cap(pin, in_rise, in_fall, vdd)
}

/// Charge of the rising and the falling input edge over VDD, pF (the falling edge's charge is negative).
fn pin_cap(pin: &str, in_rise: &EdgeMeas, in_fall: &EdgeMeas, vdd: f64) -> PinCap {
    PinCap {
        pin: pin.to_string(),
        rise_capacitance: in_rise.input_charge / vdd * 1e12,
        fall_capacitance: -in_fall.input_charge / vdd * 1e12,
    }
}

/// A pin's capacitance: the largest over its arcs (outputs and side states), rise and fall apart.
fn merge_cap(pins: &mut Vec<PinCap>, cap: PinCap) -> Res<()> {
    match pins.iter_mut().find(|p| p.pin == cap.pin) {
        Some(p) => {
            let what = |e: &str| format!("pin {} {e}_capacitance over its arcs", cap.pin);
            p.rise_capacitance = worst::greatest(&[p.rise_capacitance, cap.rise_capacitance], &what("rise"))?;
            p.fall_capacitance = worst::greatest(&[p.fall_capacitance, cap.fall_capacitance], &what("fall"))?;
        }
        None => {
            if cap.rise_capacitance.is_nan() || cap.fall_capacitance.is_nan() {
                return Err(format!("pin {} capacitance is NaN", cap.pin));
            }
            pins.push(cap)
        }
    }
    Ok(())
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

fn table(n1: usize, n2: usize) -> Vec<Vec<f64>> {
    vec![vec![0.0; n2]; n1]
}

fn rel(repo: &Path, p: &Path) -> String {
    p.strip_prefix(repo).map(|r| r.display().to_string()).unwrap_or_else(|_| p.display().to_string())
}

/// CPU seconds of this process so far, ngspice's background threads included (they run every transient and have
/// ended by now): utime + stime of /proc/self/stat in clock ticks, over the tick rate `getconf CLK_TCK` gives. The
/// stage table's CPU per corner; None where either is not to be had.
fn process_cpu_seconds() -> Option<f64> {
    static TCK: std::sync::OnceLock<Option<f64>> = std::sync::OnceLock::new();
    let tck = (*TCK.get_or_init(|| {
        let o = std::process::Command::new("getconf").arg("CLK_TCK").output().ok()?;
        String::from_utf8(o.stdout).ok()?.trim().parse::<f64>().ok().filter(|t| *t > 0.0)
    }))?;
    let stat = std::fs::read_to_string("/proc/self/stat").ok()?;
    // the fields after the command name in parentheses: state is the 3rd field, utime the 14th, stime the 15th
    let rest: Vec<&str> = stat.rsplit_once(')')?.1.split_whitespace().collect();
    let (u, s) = (rest.get(11)?.parse::<f64>().ok()?, rest.get(12)?.parse::<f64>().ok()?);
    Some((u + s) / tck)
}


#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_slowest_side_state_per_edge_in_both_orders() {
        // state 0 slower on rise, state 1 slower on fall; then the states swapped
        assert_eq!(slowest_sides(&[(2e-10, 1e-10), (1e-10, 3e-10)]).unwrap(), (0, 1));
        assert_eq!(slowest_sides(&[(1e-10, 3e-10), (2e-10, 1e-10)]).unwrap(), (1, 0));
        assert_eq!(slowest_sides(&[(1e-10, 1e-10), (1e-10, 1e-10)]).unwrap(), (0, 0), "the first on a tie");
        assert!(slowest_sides(&[]).is_err());
        let e = slowest_sides(&[(1e-10, 1e-10), (f64::NAN, 1e-10)]).unwrap_err();
        assert!(e.contains("rise") && e.contains("NaN"), "{e}");
    }

    fn cap(pin: &str, r: f64, f: f64) -> PinCap {
        PinCap { pin: pin.into(), rise_capacitance: r, fall_capacitance: f }
    }

    #[test]
    fn merge_cap_keeps_the_largest_in_both_orders() {
        for (a, b) in [(cap("A", 0.002, 0.005), cap("A", 0.004, 0.003)), (cap("A", 0.004, 0.003), cap("A", 0.002, 0.005))] {
            let mut pins = vec![cap("B", 0.001, 0.001)];
            merge_cap(&mut pins, a).unwrap();
            merge_cap(&mut pins, b).unwrap();
            assert_eq!(pins.len(), 2);
            assert_eq!((pins[1].rise_capacitance, pins[1].fall_capacitance), (0.004, 0.005));
            assert_eq!((pins[0].rise_capacitance, pins[0].fall_capacitance), (0.001, 0.001), "another pin untouched");
        }
        let mut pins = vec![cap("A", 0.002, 0.002)];
        assert!(merge_cap(&mut pins, cap("A", f64::NAN, 0.001)).is_err());
        assert!(merge_cap(&mut Vec::new(), cap("A", 0.001, f64::NAN)).is_err());
    }
}
