//! Sequential cells (cell.toml kind = "sequential" with its [ff] table): the runs of one corner in the open ngspice
//! session, on the circuit charz.rs loaded (ideal input sources, one load on the output). charz.rs calls `measure` and
//! `leakage`; this file orders the runs and measures them. Definitions (the Liberty header repeats them; the one
//! constraint criterion is judge_wave's):
//!
//! - every input is an ideal linear ramp whose lower-to-upper slew threshold time is the index value; an edge placed
//!   at t has its input-threshold (50 %) crossing at t, so the time between two edges is exact by construction;
//! - the flop starts every transient from the operating point with the clear asserted (Q = 0, the only state the
//!   inputs alone determine) and is brought to the state before each measured edge by a preceding sequence of edges
//!   in the same transient, each followed by a hold;
//! - CLK->Q (rising_edge) and clear->Q: one transient per (index_1, index_2) point takes the flop through release,
//!   D up, CLK up (Q rises), CLK down, D down, CLK up (Q falls), CLK down, D up, CLK up (Q rises again), the clear
//!   (Q falls) and its release, every input edge at index_1 and every state held W = full ramp + WINDOW_BASE_NS + WINDOW_NS_PER_PF *
//!   load, as for logic cells; delay and transition as for logic cells; Q's internal energy of the clock edge that
//!   switches it = energy from VPWR over that edge's hold minus C_load * VDD^2 / 2. The clear arc is measured in each side state
//!   of the clock and data levels (D falls while the clock is high, then the clock falls, as the state asks) at the
//!   middle point, and the table comes from the state with the largest delay there (side_trials of the arc);
//! - at the column CAP_POINT.1 the sequence adds a clock pulse with D = IQ in each state (the clock pin's internal
//!   energy with Q steady, per state) and gives the data pin's energy (D edges with the clock low);
//! - pin capacitance: charge drawn from the pin's source over each of its edges / VDD, the largest over its edges in
//!   the runs at CAP_POINT (clock and clear edges that switch Q included);
//! - constraints and minimum pulse widths, the one criterion (judge_wave): the closest the two edges may come (times
//!   between 50 % crossings, related edge to constrained edge; positive = constrained before related for setup and
//!   recovery, after it for hold and removal) while the output still does what it does with ample margin: Q reaches
//!   the value it reaches with ample margin, its 50 % crossing at most LATE x the ample-margin CLK->Q (clear->Q) later,
//!   and stays within RAIL x VDD of it to the window's end; where Q does not switch with ample margin (removal) it never
//!   leaves its rail by more than RAIL x VDD. Searched by search.rs (bisection between bounds both simulated, a fixed
//!   count of transients, 1 ps). The load is the middle of output_load_pf_drive1 x drive; the ample margin is the hold
//!   W of the point (the reference and passing bound: one run per table row, as the ample-margin delay does not depend
//!   on the far edge's transition), the failing bound minus that (a pulse width: 1 ps). The measured edges follow the
//!   preceding sequence by W and the output is watched to W after the later one; a pulse narrower than its ramps is a
//!   triangle whose 50 % crossings keep the width. Searches start from guesses (search.rs): the previous corner's table
//!   moved to this corner's neighbours already found (the first corner: the rise table for the fall table, else the
//!   neighbours);
//! - leakage per state: with the clear asserted the operating point is the state; with it released each state is
//!   reached by one transient of edges, and every node of the cell at the end of the state's hold is given as
//!   .nodeset to a copy of the circuit, whose operating point is then that state (checked: Q at its rail); the power
//!   by Kirchhoff from the currents at 0 V (sim.rs leakage).

use std::path::Path;

use crate::deck::{node_in, node_out, src_in};
use crate::logic::when_string;
use crate::netlist::{card, ports_of, spice_lines, subckt_start};
use crate::results::{ArcResult, ConstraintTable, Leak, PinCap, PinPower, PulseWidth, SeqResult, SideTrial, SideValue};
use crate::search::{self, LIMIT, RESOLUTION};
use crate::worst;
use crate::sim::{leakage, Ctx, CAP_POINT, WINDOW_BASE_NS, WINDOW_NS_PER_PF};
use crate::spec::{drive_of, CellInfo, Corner, Res, Spec};
use crate::wave::{at, crossing, integ, output_edge, Th};

/// The criterion: the output's 50 % crossing at most this fraction of the ample-margin delay later than with ample margin.
pub const LATE: f64 = 0.1;
/// The criterion: "within 10 % of VDD" of a rail.
pub const RAIL: f64 = 0.1;
/// The first guess of a table's first point or a pin's first pulse width: (t, half-width) in s. Later points start
/// from their neighbours (next_guess) with GUESS_STEP.
const FIRST_GUESS: (f64, f64) = (0.0, 64e-12);
const FIRST_PULSE_GUESS: (f64, f64) = (0.3e-9, 64e-12);
const GUESS_STEP: f64 = 4e-12;

/// The flop's pins by role (from [ff]) as indices into the cell's inputs.
#[derive(Clone, Debug)]
pub(crate) struct Roles {
    pub(crate) clk: usize,
    pub(crate) d: usize,
    pub(crate) clr: usize,
    pub(crate) clr_low: bool,
    pub(crate) out: String,
    pub(crate) state: String,
}

impl Roles {
    pub(crate) fn of(cell: &CellInfo) -> Res<Roles> {
        let ff = cell.ff.as_ref().ok_or_else(|| format!("cells/{}/cell.toml: key ff: a sequential cell needs the table [ff]", cell.short))?;
        let idx = |p: &str, key: &str| -> Res<usize> {
            cell.inputs.iter().position(|i| i == p).ok_or_else(|| format!("cells/{}/cell.toml: key ff.{key} = {p:?} is not an input", cell.short))
        };
        if cell.outputs.len() != 1 {
            return Err(format!("cells/{}/cell.toml: key outputs: a sequential cell has one output", cell.short));
        }
        Ok(Roles {
            clk: idx(&ff.clocked_on, "clocked_on")?,
            d: idx(&ff.next_state, "next_state")?,
            clr: idx(ff.clear_pin(), "clear")?,
            clr_low: ff.clear_active_low(),
            out: cell.outputs[0].clone(),
            state: ff.state[0].clone(),
        })
    }

    /// The clear input's level when the clear is asserted (true) or released (false).
    fn clr_level(&self, asserted: bool) -> bool {
        asserted ^ self.clr_low
    }
}

/// Input waveforms of one transient: each input's level at t = 0 and its edges (50 % time, full ramp; s), each
/// toggling the level.
#[derive(Clone, Debug)]
struct Stim {
    init: Vec<bool>,
    edges: Vec<Vec<(f64, f64)>>,
}

impl Stim {
    fn new(init: Vec<bool>) -> Stim {
        let n = init.len();
        Stim { init, edges: vec![Vec::new(); n] }
    }
    fn level(&self, pin: usize) -> bool {
        self.init[pin] ^ (self.edges[pin].len() % 2 == 1)
    }
    /// The fastest full ramp of the stimulus (the transient's first step follows it); Err for a stimulus without edges.
    fn fastest(&self) -> Res<f64> {
        worst::least_by(self.edges.iter().flatten().map(|e| e.1), |r| *r, "the stimulus's fastest ramp")
    }
}

/// The PWL points of one input: linear ramps of `full` s whose input-threshold crossing is at each edge's time; two
/// edges closer than their ramps (a narrow pulse) meet where their lines cross, so the crossings keep their times.
fn pwl_points(init: bool, edges: &[(f64, f64)], vdd: f64, th: &Th, tend: f64) -> Res<Vec<(f64, f64)>> {
    let lv = |b: bool| if b { vdd } else { 0.0 };
    let mut pts = vec![(0.0, lv(init))];
    let mut level = init;
    // the previous edge's line: (start, start level, slope)
    let mut prev: Option<(f64, f64, f64)> = None;
    for &(t50, full) in edges {
        let rising = !level;
        let frac = if rising { th.in_rise } else { 1.0 - th.in_fall };
        let start = t50 - frac * full;
        let (v0, v1) = (lv(level), lv(!level));
        let slope = (v1 - v0) / full;
        let end = start + full;
        let last = pts.last().map(|p| p.0).unwrap_or(0.0);
        if start <= 0.0 || full.is_nan() || full <= 0.0 {
            return Err(format!("an input edge at {t50:e} s with ramp {full:e} s starts before the transient"));
        }
        if start >= last {
            if start > last {
                pts.push((start, v0));
            }
            pts.push((end, v1));
        } else {
            let (ps, pv, pslope) = prev.ok_or("an input edge overlaps the start")?;
            let tx = (v0 - pv + ps * pslope - start * slope) / (pslope - slope);
            let before = if pts.len() >= 2 { pts[pts.len() - 2].0 } else { 0.0 };
            if !(tx > before && tx < end) {
                return Err(format!("input edges at {t50:e} s overlap more than one ramp"));
            }
            let vx = pv + (tx - ps) * pslope;
            pts.pop();
            pts.push((tx, vx));
            pts.push((end, v1));
        }
        prev = Some((start, v0, slope));
        level = !level;
    }
    let last = pts.last().map(|p| p.0).unwrap_or(0.0);
    if tend > last {
        pts.push((tend, lv(level)));
    }
    Ok(pts)
}

fn pwl(init: bool, edges: &[(f64, f64)], vdd: f64, th: &Th, tend: f64) -> Res<String> {
    let p = pwl_points(init, edges, vdd, th, tend)?;
    Ok(format!("[ {} ]", p.iter().map(|(t, v)| format!("{t:e} {v:e}")).collect::<Vec<_>>().join(" ")))
}

/// One transient's vectors: time, the output, VPWR's power, and per input its voltage and the current into the cell.
struct Waves {
    t: Vec<f64>,
    q: Vec<f64>,
    pw: Vec<f64>,
    vin: Vec<Vec<f64>>,
    iin: Vec<Vec<f64>>,
}

/// What the output must do after the edges a constraint run places (the criterion).
#[derive(Clone, Copy, Debug, PartialEq)]
enum Expect {
    /// switch to this level (CLK->Q resp. clear->Q at most (1 + LATE) x the ample-margin delay) and stay
    Switch(bool),
    /// stay at this level (within RAIL of VDD) throughout
    Stay(bool),
}

/// The constraint and pulse-width runs: the value `t` of each is the quantity searched (search.rs).
#[derive(Clone, Copy, Debug, PartialEq)]
enum Case {
    /// D goes to v t before the clock edge (Q from !v)
    Setup(bool),
    /// D is v through the clock edge and goes to !v t after it (Q from !v)
    Hold(bool),
    /// Q cleared, D = 1, clear released t before the clock edge
    Recovery,
    /// Q cleared, D = 1, clear released t after the clock edge
    Removal,
    /// a clock pulse high for t captures v (Q from !v)
    ClkHigh(bool),
    /// a clock low phase of t between two rising edges loads v (Q from !v)
    ClkLow(bool),
    /// a clear pulse of t with Q = 1 and the clock high (true) or low
    ClearPulse(bool),
}

impl Case {
    fn pulse(self) -> bool {
        matches!(self, Case::ClkHigh(_) | Case::ClkLow(_) | Case::ClearPulse(_))
    }
}

/// One constraint run: the stimulus, the edge the delay is taken from, the observation window and what Q must do.
struct Scn {
    st: Stim,
    t_rel: f64,
    t_obs: f64,
    tend: f64,
    window: f64,
    expect: Expect,
}

/// The one criterion on one run's output: Ok((pass, delay)). Q must start at its starting rail at `t_obs` (else
/// an error: the preceding sequence did not set the state). Switch(v): the first crossing of the output threshold
/// towards v after t_obs, its delay from `t_rel` at most (1 + late) x `d_ref` (no limit without a reference: the
/// ample-margin run itself), and from the first time Q is within `rail` x VDD of v to `tend` it stays there.
/// Stay(v): Q within `rail` x VDD of v from t_obs to tend.
#[allow(clippy::too_many_arguments)]
fn judge_wave(t: &[f64], q: &[f64], vdd: f64, th: &Th, expect: Expect, t_rel: f64, t_obs: f64, tend: f64, d_ref: Option<f64>) -> Res<(bool, f64)> {
    let lv = |b: bool| if b { vdd } else { 0.0 };
    let band = RAIL * vdd;
    let start = match expect {
        Expect::Switch(v) => !v,
        Expect::Stay(v) => v,
    };
    let q0 = at(t, q, t_obs);
    if (q0 - lv(start)).abs() > band {
        return Err(format!(
            "the output is {q0:.3} V at {t_obs:e} s, not within {} % of VDD of {} V: the preceding sequence did not set the state",
            100.0 * RAIL,
            lv(start)
        ));
    }
    let inside = |k: usize, v: bool| (q[k] - lv(v)).abs() <= band;
    match expect {
        Expect::Stay(v) => Ok(((0..t.len()).filter(|&k| t[k] >= t_obs && t[k] <= tend).all(|k| inside(k, v)), 0.0)),
        Expect::Switch(v) => {
            let lvl = vdd * if v { th.out_rise } else { th.out_fall };
            let Some(c) = crossing(t, q, lvl, v, t_obs) else { return Ok((false, f64::NAN)) };
            let delay = c - t_rel;
            let mut reached = false;
            for k in (0..t.len()).filter(|&k| t[k] >= c && t[k] <= tend) {
                if !reached {
                    reached = inside(k, v);
                } else if !inside(k, v) {
                    return Ok((false, delay));
                }
            }
            let late_ok = d_ref.is_none_or(|r| delay <= (1.0 + LATE) * r);
            Ok((reached && late_ok, delay))
        }
    }
}

/// The side state of the clear arc: the clock's and the data input's levels when the clear is asserted (Q = 1).
#[derive(Debug, Clone, Copy, PartialEq)]
pub(crate) struct ClearSide {
    pub clk_high: bool,
    pub d_high: bool,
}

impl ClearSide {
    const ALL: [ClearSide; 4] = [
        ClearSide { clk_high: false, d_high: false },
        ClearSide { clk_high: false, d_high: true },
        ClearSide { clk_high: true, d_high: false },
        ClearSide { clk_high: true, d_high: true },
    ];
    /// The state as a Liberty `when` of the clock and data pins.
    fn when(&self, clk: &str, d: &str) -> String {
        format!("{}{clk}&{}{d}", if self.clk_high { "" } else { "!" }, if self.d_high { "" } else { "!" })
    }
}

/// One output edge of a CLK->Q / clear run: delay, transition, internal energy (s, s, J).
#[derive(Clone, Copy, Default)]
struct EdgeM {
    delay: f64,
    tr: f64,
    energy: f64,
}

/// What one CLK->Q / clear run gives.
struct NldmRun {
    rise: EdgeM,
    fall: EdgeM,
    clear: EdgeM,
    /// [state: 0 = D and IQ low, 1 = both high][0 = clock rise, 1 = clock fall] energy, J (NaN: not in this run)
    steady: [[f64; 2]; 2],
    /// the data pin's energy of its rising and falling edge with the clock low, J
    d_energy: [f64; 2],
    /// every input edge: (pin, rising, charge into the pin over its hold, C)
    charges: Vec<(usize, bool, f64)>,
}

/// What an event of the CLK->Q sequence measures.
#[derive(Clone, Copy, PartialEq, Debug)]
enum Mark {
    Plain,
    ClkQ,
    Clear,
    Steady(usize),
    DEdge,
}

/// One corner of a sequential cell.
pub(crate) struct SeqAt<'a> {
    cell: &'a CellInfo,
    corner: &'a Corner,
    roles: Roles,
    vdd: f64,
    slews: Vec<f64>,
    loads: Vec<f64>,
    /// the constraint tables' index (first, middle, last of the slews), ns
    cidx: Vec<f64>,
    cload: f64,
    full_rail: f64,
    th: Th,
    pub(crate) search_runs: usize,
    /// this corner's CLK->Q rise delay at the middle point over the previous corner's (ctx.seq_hint), once known
    scale: Option<f64>,
}

impl<'a> SeqAt<'a> {
    pub(crate) fn new(spec: &Spec, cell: &'a CellInfo, corner: &'a Corner, th: Th) -> Res<SeqAt<'a>> {
        let roles = Roles::of(cell)?;
        let slews = spec.f64_list("liberty.tables.input_transition_ns")?;
        let loads1 = spec.f64_list("liberty.tables.output_load_pf_drive1")?;
        if slews.len() < 3 || loads1.is_empty() || slews.len() <= CAP_POINT.0 || loads1.len() <= CAP_POINT.1 {
            return Err(format!("spec {}: liberty.tables: a sequential cell needs at least 3 transitions and the CAP_POINT {CAP_POINT:?}", spec.path.display()));
        }
        let d = drive_of(&cell.name);
        let loads: Vec<f64> = loads1.iter().map(|l| l * d).collect();
        let cidx = vec![slews[0], slews[slews.len() / 2], slews[slews.len() - 1]];
        Ok(SeqAt {
            cell,
            corner,
            roles,
            vdd: corner.vdd_v,
            cidx,
            cload: loads1[loads1.len() / 2] * d,
            slews,
            loads,
            full_rail: spec.f64("characterisation.full_rail_fraction")?,
            th,
            search_runs: 0,
            scale: None,
        })
    }

    fn name(&self, pin: usize) -> &str {
        &self.cell.inputs[pin]
    }

    fn err(&self, what: &str, e: String) -> String {
        format!("gc-char: cell {} corner {} {what}: {e}", self.cell.name, self.corner.name)
    }

    /// The full 0-100 % ramp of an edge whose slew-threshold time is `slew_ns`.
    fn full(&self, slew_ns: f64, rising: bool) -> f64 {
        let span = if rising { self.th.hi_rise - self.th.lo_rise } else { self.th.hi_fall - self.th.lo_fall };
        slew_ns * 1e-9 / span
    }

    /// The slower of the rising and falling full ramps at `slew_ns` (the hold W is taken from it).
    fn full_max(&self, slew_ns: f64) -> Res<f64> {
        worst::greatest(&[self.full(slew_ns, true), self.full(slew_ns, false)], "the slower full ramp")
    }

    /// The hold of each state: full ramp + WINDOW_BASE_NS + WINDOW_NS_PER_PF * load (s).
    fn hold(&self, full: f64, load_pf: f64) -> f64 {
        full + (WINDOW_BASE_NS + WINDOW_NS_PER_PF * load_pf) * 1e-9
    }

    /// Edge of `pin` at `t50` with slew `s` ns, in the direction that toggles its present level.
    fn edge(&self, st: &mut Stim, pin: usize, t50: f64, s: f64) {
        let rising = !st.level(pin);
        st.edges[pin].push((t50, self.full(s, rising)));
    }

    fn simulate(&self, ctx: &mut Ctx, st: &Stim, load_pf: f64, window: f64, tend: f64, currents: bool) -> Res<Waves> {
        ctx.ng.cmd(&format!("alter cl_{} = {:e}", self.roles.out.to_ascii_lowercase(), load_pf * 1e-12))?;
        for (k, i) in self.cell.inputs.iter().enumerate() {
            let p = pwl(st.init[k], &st.edges[k], self.vdd, &self.th, tend)?;
            ctx.ng.cmd(&format!("alter @{}[pwl] = {p}", src_in(i)))?;
        }
        let t = ctx.transient(st.fastest()?, window, tend)?;
        let q = ctx.ng.vec(&node_out(&self.roles.out))?;
        let (mut pw, mut vin, mut iin) = (Vec::new(), Vec::new(), Vec::new());
        if currents {
            pw = ctx.ng.vec("vpwr#branch")?.iter().map(|i| -i * self.vdd).collect();
            for i in &self.cell.inputs {
                vin.push(ctx.ng.vec(&node_in(i))?);
                iin.push(ctx.ng.vec(&format!("{}#branch", src_in(i)))?.iter().map(|x| -x).collect());
            }
        }
        Ok(Waves { t, q, pw, vin, iin })
    }

    /// Everything of one corner but leakage: CLK->Q and clear tables, pin capacitance and power, constraints and
    /// pulse widths. Returns (the two arcs, pin capacitances, the sequential results).
    pub(crate) fn measure(&mut self, ctx: &mut Ctx) -> Res<(Vec<ArcResult>, Vec<PinCap>, SeqResult)> {
        let (arcs, pins, clock_power, data_power, level) = self.nldm(ctx)?;
        let mid_rise = arcs[0].cell_rise[self.slews.len() / 2][self.loads.len() / 2] * 1e-9;
        self.scale = ctx.seq_hint.as_ref().map(|(_, prev)| mid_rise / prev).filter(|k| k.is_finite() && *k > 0.0);
        let mut constraints = Vec::new();
        let r = &self.roles;
        let (d, clk, clr) = (self.name(r.d).to_string(), self.name(r.clk).to_string(), self.name(r.clr).to_string());
        // rise_constraint = the constrained pin rising. Setup: D goes to v; hold: D leaves v (to !v).
        constraints.push(self.group(ctx, &d, &clk, "setup_rising", Some(Case::Setup(true)), Some(Case::Setup(false)))?);
        constraints.push(self.group(ctx, &d, &clk, "hold_rising", Some(Case::Hold(false)), Some(Case::Hold(true)))?);
        // the release of an active-low clear is its rising edge
        let clr_low = self.roles.clr_low;
        let rel = |c: Case| if clr_low { (Some(c), None) } else { (None, Some(c)) };
        let (a, b) = rel(Case::Recovery);
        constraints.push(self.group(ctx, &clr, &clk, "recovery_rising", a, b)?);
        let (a, b) = rel(Case::Removal);
        constraints.push(self.group(ctx, &clr, &clk, "removal_rising", a, b)?);
        let s = self.cidx[1];
        let clr_state = |high: bool| if high { clk.clone() } else { format!("!{clk}") };
        let pulse_widths = vec![
            self.pulse(ctx, &clk, "high", &[(Case::ClkHigh(true), d.clone()), (Case::ClkHigh(false), format!("!{d}"))], s)?,
            self.pulse(ctx, &clk, "low", &[(Case::ClkLow(true), d.clone()), (Case::ClkLow(false), format!("!{d}"))], s)?,
            self.pulse(
                ctx,
                &clr,
                if clr_low { "low" } else { "high" },
                &[(Case::ClearPulse(false), clr_state(false)), (Case::ClearPulse(true), clr_state(true))],
                s,
            )?,
        ];
        let seq = SeqResult {
            constraint_load_pf: self.cload,
            constraint_index: self.cidx.clone(),
            pulse_transition_ns: s,
            late_fraction: LATE,
            rail_fraction: RAIL,
            resolution_ns: RESOLUTION * 1e9,
            search_limit: LIMIT,
            constraints,
            pulse_widths,
            clock_power,
            data_power,
            clear_clock_level: level,
            search_runs: self.search_runs,
            leakage_method: String::new(),
        };
        ctx.seq_hint = Some((seq.clone(), mid_rise));
        Ok((arcs, pins, seq))
    }

    /// The events of the CLK->Q / clear sequence (module doc): initial levels and (pin, mark, Q after the event).
    fn nldm_events(&self, steady: bool, side: ClearSide) -> (Vec<bool>, Vec<(usize, Mark, bool)>) {
        let r = &self.roles;
        let mut init = vec![false; self.cell.inputs.len()];
        init[r.clr] = r.clr_level(true);
        let mut ev = vec![
            (r.clr, Mark::Plain, false),
            (r.d, Mark::DEdge, false),
            (r.clk, Mark::ClkQ, true),
            (r.clk, Mark::Steady(1), true),
            (r.d, Mark::DEdge, true),
            (r.clk, Mark::ClkQ, false),
            (r.clk, Mark::Steady(0), false),
        ];
        if steady {
            ev.push((r.clk, Mark::Steady(0), false));
            ev.push((r.clk, Mark::Plain, false));
        }
        ev.push((r.d, Mark::Plain, false));
        ev.push((r.clk, Mark::Plain, true));
        if steady {
            ev.push((r.clk, Mark::Plain, true));
            ev.push((r.clk, Mark::Steady(1), true));
        }
        // the clear's side state: D falls while the clock is high (no capture), then the clock falls if asked
        if !side.d_high {
            ev.push((r.d, Mark::Plain, true));
        }
        if !side.clk_high {
            ev.push((r.clk, Mark::Plain, true));
        }
        ev.push((r.clr, Mark::Clear, false));
        // and its release in the same side state: the clear pin's capacitance is the largest over its edges
        ev.push((r.clr, Mark::Plain, false));
        (init, ev)
    }

    /// One CLK->Q / clear transient at slew `s` (ns) and load `c` (pF).
    fn nldm_run(&self, ctx: &mut Ctx, s: f64, c: f64, steady: bool, side: ClearSide) -> Res<NldmRun> {
        let (init, evs) = self.nldm_events(steady, side);
        let w = self.hold(self.full_max(s)?, c);
        let t0 = 0.1e-9;
        let mut st = Stim::new(init);
        let mut dirs = Vec::new();
        for (k, (pin, _, _)) in evs.iter().enumerate() {
            let rising = !st.level(*pin);
            let full = self.full(s, rising);
            let frac = if rising { self.th.in_rise } else { 1.0 - self.th.in_fall };
            st.edges[*pin].push((t0 + k as f64 * w + frac * full, full));
            dirs.push(rising);
        }
        let tend = t0 + evs.len() as f64 * w;
        let wv = self.simulate(ctx, &st, c, w, tend, true)?;
        let mut run = NldmRun {
            rise: EdgeM::default(),
            fall: EdgeM::default(),
            clear: EdgeM::default(),
            steady: [[f64::NAN; 2]; 2],
            d_energy: [f64::NAN; 2],
            charges: Vec::new(),
        };
        let (mut got_rise, mut got_fall, mut got_clear) = (false, false, false);
        let load_e = 0.5 * c * 1e-12 * self.vdd * self.vdd;
        for (k, &(pin, mark, q_after)) in evs.iter().enumerate() {
            let (ta, tb) = (t0 + k as f64 * w, t0 + (k + 1) as f64 * w);
            let rising = dirs[k];
            let what = format!("event {} ({} {})", k + 1, self.name(pin), if rising { "rise" } else { "fall" });
            let qb = at(&wv.t, &wv.q, tb);
            let rail = if q_after { self.vdd } else { 0.0 };
            if (qb - rail).abs() > self.full_rail * self.vdd {
                return Err(format!(
                    "measure did not trigger: after {what} output {} is {qb:.4} V at {tb:e} s, not within {} % of {rail} V at the end of the hold",
                    self.roles.out,
                    100.0 * self.full_rail
                ));
            }
            let energy = integ(&wv.t, &wv.pw, ta, tb);
            run.charges.push((pin, rising, integ(&wv.t, &wv.iin[pin], ta, tb)));
            let edge = |y_hi_in: bool| -> Res<EdgeM> {
                let (delay, tr) = output_edge(&self.th, &wv.t, &wv.vin[pin], &wv.q, self.name(pin), &self.roles.out, self.vdd, rising, y_hi_in, ta, tb)
                    .map_err(|e| format!("{what}: {e}"))?;
                Ok(EdgeM { delay, tr, energy: energy - load_e })
            };
            match mark {
                Mark::ClkQ if q_after && !got_rise => {
                    run.rise = edge(true)?;
                    got_rise = true;
                }
                Mark::ClkQ if !q_after && !got_fall => {
                    run.fall = edge(false)?;
                    got_fall = true;
                }
                Mark::Clear if !got_clear => {
                    // Q falls: for a rising clear input (active high) that is an inverting edge
                    run.clear = edge(!rising)?;
                    got_clear = true;
                }
                Mark::Steady(sx) => {
                    let e = &mut run.steady[sx][if rising { 0 } else { 1 }];
                    if e.is_nan() {
                        *e = energy;
                    }
                }
                Mark::DEdge => run.d_energy[if rising { 0 } else { 1 }] = energy,
                _ => {}
            }
        }
        if !(got_rise && got_fall && got_clear) {
            return Err("the sequence holds no CLK->Q rise, fall or clear edge".into());
        }
        Ok(run)
    }

    /// The CLK->Q and clear tables, the clear's clock level, pin capacitance and the pins' internal energy.
    #[allow(clippy::type_complexity)]
    fn nldm(&mut self, ctx: &mut Ctx) -> Res<(Vec<ArcResult>, Vec<PinCap>, Vec<PinPower>, Vec<PinPower>, String)> {
        let (n1, n2) = (self.slews.len(), self.loads.len());
        let mid = (n1 / 2, n2 / 2);
        let r = self.roles.clone();
        let (clk, clr, d) = (self.name(r.clk).to_string(), self.name(r.clr).to_string(), self.name(r.d).to_string());
        let pt_err = |s: f64, c: f64, e: String| self.err(&format!("arc {clk}->{} point slew {s} ns load {c} pF", r.out), e);
        // the clear arc's side state (clock and data levels): the largest delay at the middle point
        let steady_mid = mid.1 == CAP_POINT.1;
        let (sm, cm) = (self.slews[mid.0], self.loads[mid.1]);
        let mut cands: Vec<(ClearSide, NldmRun)> = Vec::new();
        for side in ClearSide::ALL {
            let when = side.when(&clk, &d);
            let run = self.nldm_run(ctx, sm, cm, steady_mid, side).map_err(|e| pt_err(sm, cm, format!("clear when {when}: {e}")))?;
            cands.push((side, run));
        }
        let k = slowest_clear(&cands.iter().map(|(_, r)| r.clear.delay).collect::<Vec<_>>()).map_err(|e| self.err("clear arc", e))?;
        let trials = cands
            .iter()
            .map(|(side, run)| SideTrial { when: side.when(&clk, &d), cell_rise: 0.0, cell_fall: run.clear.delay * 1e9 })
            .collect::<Vec<_>>();
        let pick = cands[k].0;
        let level = pick.when(&clk, &d);
        let mut cap_runs: Vec<NldmRun> = Vec::new();
        let picked = cands.remove(k).1;
        let mut mid_run = Some(picked);
        // the middle point's other candidates count for the pin capacitance when it is CAP_POINT
        if mid == CAP_POINT {
            cap_runs.extend(cands.into_iter().map(|(_, r)| r));
        }
        let z = || vec![vec![0.0; n2]; n1];
        let mut a = ArcResult {
            pin: clk.clone(),
            output: r.out.clone(),
            sense: "non_unate".into(),
            when: String::new(),
            side_when_rise: String::new(),
            side_when_fall: String::new(),
            side_trials: Vec::new(),
            cell_rise: z(),
            cell_fall: z(),
            rise_transition: z(),
            fall_transition: z(),
            rise_power: z(),
            fall_power: z(),
            drive: None,
            timing_type: "rising_edge".into(),
        };
        let mut b = ArcResult {
            pin: clr.clone(),
            sense: if r.clr_low { "positive_unate" } else { "negative_unate" }.into(),
            side_when_fall: level.clone(),
            side_trials: trials,
            timing_type: "clear".into(),
            ..a.clone()
        };
        let mut steady = [[vec![f64::NAN; n1], vec![f64::NAN; n1]], [vec![f64::NAN; n1], vec![f64::NAN; n1]]];
        let mut d_e = [vec![f64::NAN; n1], vec![f64::NAN; n1]];
        for (i, &s) in self.slews.clone().iter().enumerate() {
            for (j, &c) in self.loads.clone().iter().enumerate() {
                let run = if (i, j) == mid {
                    mid_run.take().ok_or("the middle point's run is gone")?
                } else {
                    self.nldm_run(ctx, s, c, j == CAP_POINT.1, pick).map_err(|e| pt_err(s, c, e))?
                };
                a.cell_rise[i][j] = run.rise.delay * 1e9;
                a.rise_transition[i][j] = run.rise.tr * 1e9;
                a.rise_power[i][j] = run.rise.energy * 1e12;
                a.cell_fall[i][j] = run.fall.delay * 1e9;
                a.fall_transition[i][j] = run.fall.tr * 1e9;
                a.fall_power[i][j] = run.fall.energy * 1e12;
                b.cell_fall[i][j] = run.clear.delay * 1e9;
                b.fall_transition[i][j] = run.clear.tr * 1e9;
                b.fall_power[i][j] = run.clear.energy * 1e12;
                if j == CAP_POINT.1 {
                    for (sx, st) in steady.iter_mut().enumerate() {
                        for (e, col) in st.iter_mut().enumerate() {
                            col[i] = run.steady[sx][e] * 1e12;
                        }
                    }
                    for (e, col) in d_e.iter_mut().enumerate() {
                        col[i] = run.d_energy[e] * 1e12;
                    }
                }
                if (i, j) == CAP_POINT {
                    cap_runs.push(run);
                }
            }
        }
        // both candidate runs of the middle point count for the pin capacitance when it is CAP_POINT
        let pins = self.cell.inputs.iter().enumerate().map(|(k, p)| pin_cap(p, k, &cap_runs, self.vdd)).collect::<Res<Vec<_>>>()?;
        let rb = if r.clr_low { clr.clone() } else { format!("!{clr}") };
        let q = &r.state;
        let clock_power = vec![
            PinPower { pin: clk.clone(), when: format!("!{d}&!{q}&{rb}"), rise_power: steady[0][0].clone(), fall_power: steady[0][1].clone() },
            PinPower { pin: clk.clone(), when: format!("{d}&{q}&{rb}"), rise_power: steady[1][0].clone(), fall_power: steady[1][1].clone() },
        ];
        for p in &clock_power {
            if p.rise_power.iter().chain(&p.fall_power).any(|x| !x.is_finite()) {
                return Err(self.err("clock pin power", format!("state {}: an edge was not measured", p.when)));
            }
        }
        let data_power = vec![PinPower { pin: d.clone(), when: String::new(), rise_power: d_e[0].clone(), fall_power: d_e[1].clone() }];
        Ok((vec![a, b], pins, clock_power, data_power, level))
    }

    /// The transients of one constraint run at `t`.
    fn scenario(&self, case: Case, t: f64, s_rel: f64, s_con: f64) -> Res<Scn> {
        let r = &self.roles;
        let fmax = worst::greatest(&[self.full_max(s_rel)?, self.full_max(s_con)?], "the slower of the related and constrained ramps")?;
        let w = self.hold(fmax, self.cload);
        let mut init = vec![false; self.cell.inputs.len()];
        init[r.clr] = r.clr_level(true);
        // D's level at the start: the value the preceding sequence captures first
        init[r.d] = match case {
            Case::Setup(v) | Case::Hold(v) | Case::ClkHigh(v) | Case::ClkLow(v) => !v,
            Case::Recovery | Case::Removal | Case::ClearPulse(_) => true,
        };
        let mut st = Stim::new(init);
        // the preceding sequence: edges W apart from the first 50 % crossing at 0.1 ns + the longest ramp
        let mut cur = 0.1e-9 + fmax;
        let mut pre = |st: &mut Stim, pin: usize, s: f64| {
            self.edge(st, pin, cur, s);
            cur += w;
        };
        // the measured edges: the earlier one a hold W after the preceding sequence, the output watched to a hold W after
        // the later one
        let (obs, expect, t_rel, tend);
        match case {
            Case::Setup(v) => {
                pre(&mut st, r.clr, s_con);
                if !v {
                    pre(&mut st, r.clk, s_rel);
                    pre(&mut st, r.clk, s_rel);
                }
                let tc = cur + t.max(0.0);
                self.edge(&mut st, r.d, tc - t, s_con);
                self.edge(&mut st, r.clk, tc, s_rel);
                (obs, expect, t_rel, tend) = (tc.min(tc - t), Expect::Switch(v), tc, tc.max(tc - t) + w);
            }
            Case::Hold(v) => {
                pre(&mut st, r.clr, s_con);
                if !v {
                    pre(&mut st, r.clk, s_rel);
                    pre(&mut st, r.clk, s_rel);
                }
                pre(&mut st, r.d, s_con);
                let tc = cur + (-t).max(0.0);
                self.edge(&mut st, r.clk, tc, s_rel);
                self.edge(&mut st, r.d, tc + t, s_con);
                (obs, expect, t_rel, tend) = (tc.min(tc + t), Expect::Switch(v), tc, tc.max(tc + t) + w);
            }
            Case::Recovery | Case::Removal => {
                // the release t before (recovery) or after (removal) the clock edge
                let dt = if case == Case::Recovery { -t } else { t };
                let tc = cur + (-dt).max(0.0);
                let e = if case == Case::Recovery { Expect::Switch(true) } else { Expect::Stay(false) };
                self.edge(&mut st, r.clr, tc + dt, s_con);
                self.edge(&mut st, r.clk, tc, s_rel);
                (obs, expect, t_rel, tend) = (tc.min(tc + dt), e, tc, tc.max(tc + dt) + w);
            }
            Case::ClkHigh(v) => {
                pre(&mut st, r.clr, s_con);
                if !v {
                    pre(&mut st, r.clk, s_rel);
                    pre(&mut st, r.clk, s_rel);
                }
                pre(&mut st, r.d, s_con);
                let tc = cur;
                self.edge(&mut st, r.clk, tc, s_rel);
                self.edge(&mut st, r.clk, tc + t, s_rel);
                (obs, expect, t_rel, tend) = (tc, Expect::Switch(v), tc, tc + t + w);
            }
            Case::ClkLow(v) => {
                pre(&mut st, r.clr, s_con);
                pre(&mut st, r.clk, s_rel);
                pre(&mut st, r.d, s_con);
                let tl = cur;
                self.edge(&mut st, r.clk, tl, s_rel);
                self.edge(&mut st, r.clk, tl + t, s_rel);
                (obs, expect, t_rel, tend) = (tl, Expect::Switch(v), tl + t, tl + t + w);
            }
            Case::ClearPulse(high) => {
                pre(&mut st, r.clr, s_con);
                pre(&mut st, r.clk, s_rel);
                if !high {
                    pre(&mut st, r.clk, s_rel);
                }
                let tr = cur;
                self.edge(&mut st, r.clr, tr, s_con);
                self.edge(&mut st, r.clr, tr + t, s_con);
                (obs, expect, t_rel, tend) = (tr, Expect::Switch(false), tr, tr + t + w);
            }
        }
        Ok(Scn { st, t_rel, t_obs: obs - fmax, tend, window: w, expect })
    }

    /// The ample-margin run of a constraint or pulse width (the criterion's reference, and a passing bound): the
    /// output's delay from the related edge, None where Q does not switch (removal). Err when it fails the criterion.
    fn reference(&self, ctx: &mut Ctx, case: Case, s_rel: f64, s_con: f64) -> Res<Option<f64>> {
        let ample = self.ample(case, s_rel, s_con)?;
        let sc = self.scenario(case, ample, s_rel, s_con)?;
        let wv = self.simulate(ctx, &sc.st, self.cload, sc.window, sc.tend, false).map_err(|e| format!("ample-margin run: {e}"))?;
        let (ok, d) = judge_wave(&wv.t, &wv.q, self.vdd, &self.th, sc.expect, sc.t_rel, sc.t_obs, sc.tend, None).map_err(|e| format!("ample-margin run: {e}"))?;
        if !ok {
            return Err(format!("with ample margin ({:.4} ns) the output does not do what the criterion asks ({:?})", ample * 1e9, sc.expect));
        }
        Ok(if matches!(sc.expect, Expect::Stay(_)) { None } else { Some(d) })
    }

    /// The ample margin of a case at its transitions: the hold W of the point (s).
    fn ample(&self, case: Case, s_rel: f64, s_con: f64) -> Res<f64> {
        Ok(self.scenario(case, 0.0, s_rel, s_con)?.window)
    }

    /// The search of one point (search.rs) against the reference delay `d_ref`; `pass_known`: the ample margin of this
    /// very point was the reference run. Returns (the passing bound, transients).
    #[allow(clippy::too_many_arguments)]
    fn search_point(&mut self, ctx: &mut Ctx, case: Case, s_rel: f64, s_con: f64, d_ref: Option<f64>, pass_known: bool, guess: Option<(f64, f64)>) -> Res<(f64, usize)> {
        let ample = self.ample(case, s_rel, s_con)?;
        let fail = if case.pulse() { RESOLUTION } else { -ample };
        let found = search::search(ample, pass_known, fail, guess, RESOLUTION, LIMIT, |t| {
            let sc = self.scenario(case, t, s_rel, s_con)?;
            let wv = self.simulate(ctx, &sc.st, self.cload, sc.window, sc.tend, false).map_err(|e| format!("run at {:.4} ns: {e}", t * 1e9))?;
            let (ok, _) = judge_wave(&wv.t, &wv.q, self.vdd, &self.th, sc.expect, sc.t_rel, sc.t_obs, sc.tend, d_ref).map_err(|e| format!("run at {:.4} ns: {e}", t * 1e9))?;
            Ok(ok)
        })?;
        self.search_runs += found.runs;
        Ok((found.value, found.runs))
    }

    /// The previous corner's value scaled by the ratio of the CLK->Q delays at the middle point, as a guess.
    fn scaled(&self, prev: f64) -> Option<(f64, f64)> {
        let k = self.scale?;
        Some((prev * k, GUESS_STEP))
    }

    /// A constraint's table (index_1 related transition, index_2 constrained transition), ns: per row the reference
    /// (the ample-margin run at the row's first constrained transition; the ample-margin delay does not depend on the
    /// far edge's transition), then every point's search. `shape`: a table of the same form (ns) the first guesses
    /// follow (guess_at), and whether it is the previous corner's (its first point then scaled by the CLK->Q ratio).
    #[allow(clippy::type_complexity)]
    fn table(&mut self, ctx: &mut Ctx, case: Case, what: &str, shape: Option<(Vec<Vec<f64>>, bool)>) -> Res<(Vec<Vec<f64>>, Vec<Vec<f64>>, usize)> {
        let n = self.cidx.len();
        let mut v = vec![vec![f64::NAN; n]; n];
        let mut refs = vec![vec![0.0; n]; n];
        let mut runs = 0;
        // the shape in s, the previous corner's scaled by the ratio of the CLK->Q delays
        let k = match shape.as_ref().map(|s| s.1) {
            Some(true) => self.scale.unwrap_or(1.0),
            _ => 1.0,
        };
        let sh: Option<Vec<Vec<f64>>> = shape.as_ref().filter(|(t, _)| t.len() == n && t.iter().all(|r| r.len() == n)).map(|(t, _)| t.iter().map(|r| r.iter().map(|x| x * 1e-9 * k).collect()).collect());
        let first = sh.as_ref().map(|t| t[0][0]);
        for i in 0..n {
            let sr = self.cidx[i];
            let d_ref = self
                .reference(ctx, case, sr, self.cidx[0])
                .map_err(|e| self.err(&format!("constraint {what} point related transition {sr} ns constrained transition {} ns", self.cidx[0]), e))?;
            runs += 1;
            self.search_runs += 1;
            for k in 0..n {
                let sc = self.cidx[k];
                let g = guess_at(&v, i, k, sh.as_ref(), first).map(|g| (g, GUESS_STEP)).or(Some(FIRST_GUESS));
                let (x, nr) = self
                    .search_point(ctx, case, sr, sc, d_ref, k == 0, g)
                    .map_err(|e| self.err(&format!("constraint {what} point related transition {sr} ns constrained transition {sc} ns"), e))?;
                v[i][k] = x;
                refs[i][k] = d_ref.unwrap_or(0.0) * 1e9;
                runs += nr;
            }
        }
        let ns = v.iter().map(|r| r.iter().map(|x| x * 1e9).collect()).collect();
        Ok((ns, refs, runs))
    }

    /// One timing group of a constrained pin: its rise and fall tables (None where the Liberty has none). The guesses
    /// follow the previous corner's table, else (the first corner) the fall table follows the rise table.
    fn group(&mut self, ctx: &mut Ctx, pin: &str, related: &str, tt: &str, rise: Option<Case>, fall: Option<Case>) -> Res<ConstraintTable> {
        let mut g = ConstraintTable { pin: pin.into(), related_pin: related.into(), timing_type: tt.into(), ..Default::default() };
        let p0 = ctx.points;
        let prev = ctx.seq_hint.as_ref().and_then(|(h, _)| h.constraints.iter().find(|c| c.timing_type == tt && c.pin == pin).cloned());
        let from_prev = |t: Option<Vec<Vec<f64>>>| t.map(|t| (t, true));
        if let Some(c) = rise {
            let shape = from_prev(prev.as_ref().and_then(|p| p.rise_constraint.clone()));
            let (v, refs, n) = self.table(ctx, c, &format!("{tt} rise_constraint of {pin}"), shape)?;
            g.rise_constraint = Some(v);
            g.reference_ns.push(refs);
            g.runs += n;
        }
        if let Some(c) = fall {
            let shape = from_prev(prev.as_ref().and_then(|p| p.fall_constraint.clone())).or_else(|| g.rise_constraint.clone().map(|t| (t, false)));
            let (v, refs, n) = self.table(ctx, c, &format!("{tt} fall_constraint of {pin}"), shape)?;
            g.fall_constraint = Some(v);
            g.reference_ns.push(refs);
            g.runs += n;
        }
        g.time_points = ctx.points - p0;
        Ok(g)
    }

    /// A minimum pulse width: the largest over the candidates (each its own reference and search), ns.
    fn pulse(&mut self, ctx: &mut Ctx, pin: &str, level: &str, cands: &[(Case, String)], s: f64) -> Res<PulseWidth> {
        let mut trials = Vec::new();
        let (p0, r0) = (ctx.points, self.search_runs);
        let prev = ctx.seq_hint.as_ref().and_then(|(h, _)| h.pulse_widths.iter().find(|p| p.pin == pin && p.level == level).cloned());
        let mut guess = FIRST_PULSE_GUESS;
        for (k, (case, when)) in cands.iter().enumerate() {
            let what = format!("min_pulse_width_{level} of {pin} when {when} (both edges {s} ns)");
            let d_ref = self.reference(ctx, *case, s, s).map_err(|e| self.err(&what, e))?;
            self.search_runs += 1;
            let g = prev.as_ref().and_then(|p| p.trials.get(k)).and_then(|t| self.scaled(t.value_ns * 1e-9)).unwrap_or(guess);
            let (x, _) = self.search_point(ctx, *case, s, s, d_ref, true, Some(g)).map_err(|e| self.err(&what, e))?;
            trials.push(SideValue { when: when.clone(), value_ns: x * 1e9 });
            guess = (x, GUESS_STEP);
        }
        let value_ns = widest_pulse(&trials).map_err(|e| self.err(&format!("min_pulse_width_{level} of {pin}"), e))?;
        Ok(PulseWidth { pin: pin.into(), level: level.into(), value_ns, trials, runs: self.search_runs - r0, time_points: ctx.points - p0 })
    }

    /// Leakage in every state (module doc: 12 for a D flop with clear): `base` is the deck charz.rs loaded, `netlist` the cell's netlist.
    /// The session holds copies of the circuit afterwards: the caller loads its deck again before the next corner.
    pub(crate) fn leakage(&self, ctx: &mut Ctx, base: &[String], netlist: &Path) -> Res<(Vec<Leak>, String)> {
        let r = self.roles.clone();
        let n = self.cell.inputs.len();
        let mut names = self.cell.inputs.clone();
        names.push(r.state.clone());
        let mut out = Vec::new();
        let q_at = |ctx: &mut Ctx| -> Res<f64> { Ok(ctx.ng.vec(&node_out(&r.out))?[0]) };
        let when = |vals: &[bool], iq: bool| {
            let mut v = vals.to_vec();
            v.push(iq);
            when_string(&names, &v)
        };
        let check = |q: f64, iq: bool, w: &str| -> Res<()> {
            let rail = if iq { self.vdd } else { 0.0 };
            if (q - rail).abs() > self.full_rail * self.vdd {
                return Err(self.err(&format!("leakage state {w}"), format!("the operating point has {} at {q:.4} V, not at {rail} V", r.out)));
            }
            Ok(())
        };
        // clear asserted: the inputs determine the state (IQ = 0)
        for s in 0..(1usize << n) {
            let vals = crate::logic::state_vals(n, s);
            if vals[r.clr] != r.clr_level(true) {
                continue;
            }
            let w = when(&vals, false);
            let p = leakage(ctx.ng, self.cell, self.vdd, &vals).map_err(|e| self.err(&format!("leakage state {w}"), e))?;
            check(q_at(ctx)?, false, &w)?;
            out.push(Leak { when: w, value_nw: p * 1e9 });
        }
        // clear released: one transient visits every (CLK, D, IQ); its node voltages at the end of each hold seed the
        // operating point of a copy of the circuit
        let nets = cell_nets(netlist, &self.cell.name)?;
        let s = self.cidx[1];
        let fm = self.full_max(s)?;
        let w = self.hold(fm, self.cload);
        let mut init = vec![false; n];
        init[r.clr] = r.clr_level(true);
        let mut st = Stim::new(init);
        let seq = [r.clr, r.d, r.clk, r.d, r.clk, r.d, r.d, r.clk, r.d];
        for (k, &p) in seq.iter().enumerate() {
            self.edge(&mut st, p, 0.1e-9 + fm + k as f64 * w, s);
        }
        let tend = 0.1e-9 + fm + seq.len() as f64 * w;
        let wv = self.simulate(ctx, &st, self.cload, w, tend, false).map_err(|e| self.err("leakage state sequence", e))?;
        let mut vecs = Vec::new();
        for nn in &nets {
            let name = format!("xdut.{}", nn.to_ascii_lowercase());
            vecs.push((name.clone(), ctx.ng.vec(&name).map_err(|e| self.err("leakage state sequence", format!("node {nn} of {}: {e}", netlist.display())))?));
        }
        vecs.push((node_out(&r.out), wv.q.clone()));
        // the level of every pin and Q after each edge of the sequence (an edge toggles its pin)
        let mut lv: Vec<bool> = st.init.clone();
        let mut iq = false;
        let mut seen: Vec<(Vec<bool>, bool)> = Vec::new();
        for (k, &p) in seq.iter().enumerate() {
            lv[p] = !lv[p];
            if p == r.clk && lv[p] {
                iq = lv[r.d];
            }
            if seen.contains(&(lv.clone(), iq)) {
                continue;
            }
            seen.push((lv.clone(), iq));
            // the end of the state's hold: just before the next edge's ramp starts
            let tq = 0.1e-9 + (k as f64 + 1.0) * w;
            let wn = when(&lv, iq);
            check(at(&wv.t, &wv.q, tq), iq, &format!("{wn} (the sequence)"))?;
            let mut deck: Vec<String> = base.to_vec();
            let ns: Vec<String> = vecs.iter().map(|(nm, v)| format!("v({nm})={:e}", at(&wv.t, v, tq))).collect();
            deck.insert(deck.len() - 1, format!(".nodeset {}", ns.join(" ")));
            ctx.ng.circ(&deck).map_err(|e| self.err(&format!("leakage state {wn}"), e))?;
            let p = leakage(ctx.ng, self.cell, self.vdd, &lv).map_err(|e| self.err(&format!("leakage state {wn}"), e))?;
            check(q_at(ctx)?, iq, &wn)?;
            ctx.ng.cmd("remcirc").map_err(|e| self.err("leakage", e))?;
            out.push(Leak { when: wn, value_nw: p * 1e9 });
        }
        let want = (1usize << n) / 2 + (1usize << n);
        if out.len() != want {
            return Err(self.err("leakage", format!("{} states measured, {want} expected", out.len())));
        }
        let method = format!(
            "with {} asserted, the operating point of the inputs; with it released, one transient ({} ns edges) visits every state and \
             the voltage of every node of the cell at the end of the state's hold is given as .nodeset to a copy of the circuit whose \
             operating point is the state ({} checked at its rail)",
            self.name(r.clr),
            s,
            r.out
        );
        Ok((out, method))
    }
}

/// The guess for table point (i, k) (s): with a `shape` table (already scaled), its value there moved by the plane of
/// the differences between the table and the shape at the points already found ((i, k-1), (i-1, k), (i-1, k-1); one
/// neighbour: its difference); without one, next_guess; at the first point `first`.
fn guess_at(v: &[Vec<f64>], i: usize, k: usize, shape: Option<&Vec<Vec<f64>>>, first: Option<f64>) -> Option<f64> {
    if (i, k) == (0, 0) {
        return first;
    }
    let Some(sh) = shape else { return next_guess(v, i, k) };
    let d = |a: usize, b: usize| v[a][b] - sh[a][b];
    Some(sh[i][k] + next_guess(&(0..=i).map(|a| (0..sh[a].len()).map(|b| if a < i || b < k { d(a, b) } else { f64::NAN }).collect()).collect::<Vec<Vec<f64>>>(), i, k)?)
}

/// The guess for table point (i, k) from the points before it: the plane through three neighbours, else one.
fn next_guess(v: &[Vec<f64>], i: usize, k: usize) -> Option<f64> {
    match (i, k) {
        (0, 0) => None,
        (0, k) => Some(v[0][k - 1]),
        (i, 0) => Some(v[i - 1][0]),
        (i, k) => Some(v[i][k - 1] + v[i - 1][k] - v[i - 1][k - 1]),
    }
}

/// A pin's capacitance from the runs at CAP_POINT: the largest charge over its rising and over its falling edges / VDD.
fn pin_cap(pin: &str, k: usize, runs: &[NldmRun], vdd: f64) -> Res<PinCap> {
    let rise: Vec<f64> = runs.iter().flat_map(|r| r.charges.iter().filter(|c| c.0 == k && c.1).map(|c| c.2)).collect();
    let fall: Vec<f64> = runs.iter().flat_map(|r| r.charges.iter().filter(|c| c.0 == k && !c.1).map(|c| -c.2)).collect();
    if rise.is_empty() || fall.is_empty() {
        return Err(format!("pin {pin}: no rising or no falling edge at CAP_POINT {CAP_POINT:?}"));
    }
    let r = worst::greatest(&rise, &format!("pin {pin}: the rising edges' charge"))?;
    let f = worst::greatest(&fall, &format!("pin {pin}: the falling edges' charge"))?;
    Ok(PinCap { pin: pin.into(), rise_capacitance: r / vdd * 1e12, fall_capacitance: f / vdd * 1e12 })
}

/// The clear arc's side state: the candidate with the largest delay at the middle point, the first on a tie.
fn slowest_clear(delays: &[f64]) -> Res<usize> {
    worst::greatest_at(delays, "the clear arc's side state (largest delay)")
}

/// A minimum pulse width: the largest over the candidates' values, ns.
fn widest_pulse(trials: &[SideValue]) -> Res<f64> {
    Ok(worst::greatest_by(trials, |t| t.value_ns, "the pulse-width candidates")?.value_ns)
}

/// The nets inside `.subckt name` other than its ports (the nodes the leakage states seed).
fn cell_nets(netlist: &Path, name: &str) -> Res<Vec<String>> {
    let text = std::fs::read_to_string(netlist).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let lines = spice_lines(&text);
    let a = subckt_start(&lines, name).ok_or_else(|| format!("{}: no .subckt {name}", netlist.display()))?;
    let ports: Vec<String> = ports_of(&lines[a]).iter().map(|p| p.to_ascii_lowercase()).collect();
    let mut out: Vec<String> = Vec::new();
    for l in &lines[a + 1..] {
        let first = l.split_whitespace().next().unwrap_or("");
        if first.eq_ignore_ascii_case(".ends") {
            return Ok(out);
        }
        if first.is_empty() || first.starts_with('*') || first.starts_with('.') {
            continue;
        }
        let Some(c) = card(l) else { continue };
        for n in c.nets {
            let low = n.to_ascii_lowercase();
            if low != "0" && !ports.contains(&low) && !out.iter().any(|o| o.eq_ignore_ascii_case(n)) {
                out.push(n.to_string());
            }
        }
    }
    Err(format!("{}: .subckt {name} has no .ends", netlist.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn th() -> Th {
        Th { in_rise: 0.5, in_fall: 0.5, out_rise: 0.5, out_fall: 0.5, lo_rise: 0.2, hi_rise: 0.8, lo_fall: 0.2, hi_fall: 0.8 }
    }

    /// the first crossing of `lvl` in a PWL point list
    fn cross(p: &[(f64, f64)], lvl: f64, rising: bool, from: f64) -> f64 {
        let t: Vec<f64> = p.iter().map(|x| x.0).collect();
        let v: Vec<f64> = p.iter().map(|x| x.1).collect();
        crossing(&t, &v, lvl, rising, from).unwrap()
    }

    #[test]
    fn edges_cross_the_threshold_at_their_times_narrow_pulses_too() {
        let th = th();
        // a wide pulse: 1 ns ramps, 50 % at 2 and 5 ns
        let p = pwl_points(false, &[(2e-9, 1e-9), (5e-9, 1e-9)], 3.0, &th, 9e-9).unwrap();
        let want = [(0.0, 0.0), (1.5e-9, 0.0), (2.5e-9, 3.0), (4.5e-9, 3.0), (5.5e-9, 0.0), (9e-9, 0.0)];
        assert!(p.len() == want.len() && p.iter().zip(want).all(|(a, b)| (a.0 - b.0).abs() < 1e-18 && (a.1 - b.1).abs() < 1e-12), "{p:?}");
        // a pulse of 0.3 ns between 50 % crossings with 1 ns ramps: a triangle, crossings kept
        let p = pwl_points(false, &[(2e-9, 1e-9), (2.3e-9, 1e-9)], 3.0, &th, 9e-9).unwrap();
        assert!((cross(&p, 1.5, true, 0.0) - 2e-9).abs() < 1e-15, "{p:?}");
        assert!((cross(&p, 1.5, false, 2.1e-9) - 2.3e-9).abs() < 1e-15, "{p:?}");
        let peak = p.iter().map(|x| x.1).fold(0.0, f64::max);
        assert!((peak - 1.95).abs() < 1e-9, "peak {peak}");
        // a falling-first pulse of an active-low pin
        let p = pwl_points(true, &[(2e-9, 1e-9), (2.2e-9, 1e-9)], 3.0, &th, 9e-9).unwrap();
        assert!((cross(&p, 1.5, false, 0.0) - 2e-9).abs() < 1e-15 && (cross(&p, 1.5, true, 2.1e-9) - 2.2e-9).abs() < 1e-15);
        // an edge before the transient starts
        assert!(pwl_points(false, &[(0.2e-9, 1e-9)], 3.0, &th, 9e-9).is_err());
    }

    /// a waveform: Q at `from` until t0, linear to `to` by t1, then `to`; with an optional bump back at tb
    fn q(from: f64, to: f64, t0: f64, t1: f64, bump: Option<(f64, f64)>) -> (Vec<f64>, Vec<f64>) {
        let mut t = Vec::new();
        let mut v = Vec::new();
        for k in 0..=1000 {
            let x = k as f64 * 10e-12;
            let mut y = if x <= t0 { from } else if x >= t1 { to } else { from + (to - from) * (x - t0) / (t1 - t0) };
            if let Some((tb, h)) = bump {
                if (x - tb).abs() < 50e-12 {
                    y += h;
                }
            }
            t.push(x);
            v.push(y);
        }
        (t, v)
    }

    #[test]
    fn the_criterion_passes_a_timely_switch_and_fails_a_late_or_lost_one() {
        let th = th();
        // Q rises from 0 to 3 V over 2..3 ns (50 % at 2.5 ns); the related edge at 2 ns: delay 0.5 ns
        let (t, v) = q(0.0, 3.0, 2e-9, 3e-9, None);
        let r = judge_wave(&t, &v, 3.0, &th, Expect::Switch(true), 2e-9, 1e-9, 9e-9, None).unwrap();
        assert!(r.0 && (r.1 - 0.5e-9).abs() < 1e-15);
        // at most 10 % later than the reference: 0.5 ns passes against 0.455 ns (limit 0.5005), fails against 0.45
        assert!(judge_wave(&t, &v, 3.0, &th, Expect::Switch(true), 2e-9, 1e-9, 9e-9, Some(0.455e-9)).unwrap().0);
        assert!(!judge_wave(&t, &v, 3.0, &th, Expect::Switch(true), 2e-9, 1e-9, 9e-9, Some(0.45e-9)).unwrap().0);
        // switching the other way is no switch to 1
        let (t2, v2) = q(3.0, 0.0, 2e-9, 3e-9, None);
        assert!(!judge_wave(&t2, &v2, 3.0, &th, Expect::Switch(false), 2e-9, 1e-9, 9e-9, None).is_err());
        assert!(judge_wave(&t2, &v2, 3.0, &th, Expect::Switch(true), 2e-9, 1e-9, 9e-9, None).is_err(), "Q does not start at 0");
        // switches, then leaves its rail by more than 10 % of VDD (0.4 V dip at 6 ns): fails; a 0.2 V dip passes
        let (t3, v3) = q(0.0, 3.0, 2e-9, 3e-9, Some((6e-9, -0.4)));
        assert!(!judge_wave(&t3, &v3, 3.0, &th, Expect::Switch(true), 2e-9, 1e-9, 9e-9, None).unwrap().0);
        let (t4, v4) = q(0.0, 3.0, 2e-9, 3e-9, Some((6e-9, -0.2)));
        assert!(judge_wave(&t4, &v4, 3.0, &th, Expect::Switch(true), 2e-9, 1e-9, 9e-9, None).unwrap().0);
        // stay at 0: a 0.4 V glitch fails, a 0.2 V one passes, a flat line passes
        let (t5, v5) = q(0.0, 0.0, 2e-9, 3e-9, Some((4e-9, 0.4)));
        assert!(!judge_wave(&t5, &v5, 3.0, &th, Expect::Stay(false), 2e-9, 1e-9, 9e-9, None).unwrap().0);
        let (t6, v6) = q(0.0, 0.0, 2e-9, 3e-9, Some((4e-9, 0.2)));
        assert!(judge_wave(&t6, &v6, 3.0, &th, Expect::Stay(false), 2e-9, 1e-9, 9e-9, None).unwrap().0);
        // never crossing: a failure, not an error
        let (t7, v7) = q(0.0, 0.0, 2e-9, 3e-9, None);
        assert!(!judge_wave(&t7, &v7, 3.0, &th, Expect::Switch(true), 2e-9, 1e-9, 9e-9, None).unwrap().0);
    }

    #[test]
    fn guesses_follow_the_neighbours() {
        let v = vec![vec![0.1, 0.3, f64::NAN], vec![0.2, f64::NAN, f64::NAN]];
        assert_eq!(next_guess(&v, 0, 0), None);
        assert_eq!(next_guess(&v, 0, 2), Some(0.3));
        assert_eq!(next_guess(&v, 1, 0), Some(0.1));
        assert!((next_guess(&v, 1, 1).unwrap() - 0.4).abs() < 1e-12);
        // with a shape: its value moved by the plane of the differences at the found points
        let sh = vec![vec![0.0, 0.25, 0.5], vec![0.05, 0.32, 0.6]];
        assert_eq!(guess_at(&v, 0, 0, Some(&sh), Some(0.07)), Some(0.07));
        assert_eq!(guess_at(&v, 0, 0, None, None), None);
        assert!((guess_at(&v, 0, 2, Some(&sh), None).unwrap() - 0.55).abs() < 1e-12, "0.5 + (0.3 - 0.25)");
        assert!((guess_at(&v, 1, 0, Some(&sh), None).unwrap() - 0.15).abs() < 1e-12, "0.05 + (0.1 - 0)");
        let d = (0.2 - 0.05) + (0.3 - 0.25) - (0.1 - 0.0);
        assert!((guess_at(&v, 1, 1, Some(&sh), None).unwrap() - (0.32 + d)).abs() < 1e-12);
        assert!((guess_at(&v, 1, 1, None, None).unwrap() - 0.4).abs() < 1e-12);
    }

    fn run(charges: Vec<(usize, bool, f64)>) -> NldmRun {
        NldmRun {
            rise: EdgeM::default(),
            fall: EdgeM::default(),
            clear: EdgeM::default(),
            steady: [[0.0; 2]; 2],
            d_energy: [0.0; 2],
            charges,
        }
    }

    #[test]
    fn the_clear_side_state_and_the_pulse_width_are_the_largest_in_both_orders() {
        assert_eq!(slowest_clear(&[0.3e-9, 0.4e-9]).unwrap(), 1);
        assert_eq!(slowest_clear(&[0.4e-9, 0.3e-9]).unwrap(), 0);
        assert!(slowest_clear(&[]).is_err());
        assert!(slowest_clear(&[0.3e-9, f64::NAN]).is_err());
        let sv = |w: &str, v: f64| SideValue { when: w.into(), value_ns: v };
        assert_eq!(widest_pulse(&[sv("a", 0.2), sv("b", 0.5)]).unwrap(), 0.5);
        assert_eq!(widest_pulse(&[sv("b", 0.5), sv("a", 0.2)]).unwrap(), 0.5);
        assert!(widest_pulse(&[]).is_err());
        assert!(widest_pulse(&[sv("a", f64::NAN)]).is_err());
    }

    #[test]
    fn pin_capacitance_is_the_largest_edge_in_either_order() {
        // pin 0: rises with 2 and 5 fC, falls with -3 and -1 fC (charge out of the pin); VDD 1 V
        for order in [false, true] {
            let mut c = vec![(0, true, 2e-15), (0, false, -3e-15), (1, true, 9e-15), (0, true, 5e-15), (0, false, -1e-15)];
            if order {
                c.reverse();
            }
            let p = pin_cap("CLK", 0, &[run(c)], 1.0).unwrap();
            assert!((p.rise_capacitance - 0.005).abs() < 1e-12 && (p.fall_capacitance - 0.003).abs() < 1e-12, "{p:?}");
        }
        // over two runs (the middle point's two clear candidates)
        let p = pin_cap("CLK", 0, &[run(vec![(0, true, 1e-15), (0, false, -1e-15)]), run(vec![(0, true, 4e-15), (0, false, -2e-15)])], 1.0).unwrap();
        assert!((p.rise_capacitance - 0.004).abs() < 1e-12 && (p.fall_capacitance - 0.002).abs() < 1e-12);
        let p = pin_cap("CLK", 0, &[run(vec![(0, true, 4e-15), (0, false, -2e-15)]), run(vec![(0, true, 1e-15), (0, false, -1e-15)])], 1.0).unwrap();
        assert!((p.rise_capacitance - 0.004).abs() < 1e-12 && (p.fall_capacitance - 0.002).abs() < 1e-12);
        assert!(pin_cap("D", 1, &[run(vec![(1, true, 1e-15)])], 1.0).is_err(), "no falling edge");
    }

    const SPEC: &str = "[liberty.tables]\ninput_transition_ns = [0.03, 0.08, 0.2, 0.4, 0.75, 1.2, 1.6]\n\
                        output_load_pf_drive1 = [0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1]\n\
                        [characterisation]\nfull_rail_fraction = 0.01\n";

    fn flop() -> CellInfo {
        CellInfo {
            short: "dfx_1".into(),
            name: "lib__dfx_1".into(),
            kind: "sequential".into(),
            width_sites: 24,
            inputs: vec!["CLK".into(), "D".into(), "RESET_B".into()],
            outputs: vec!["Q".into()],
            functions: vec!["IQ".into()],
            power_pins: vec!["VPWR".into(), "VGND".into()],
            schematic: "x.spice".into(),
            ff: Some(crate::spec::FfInfo { state: vec!["IQ".into(), "IQN".into()], clocked_on: "CLK".into(), next_state: "D".into(), clear: "!RESET_B".into() }),
        }
    }

    fn corner() -> Corner {
        Corner { name: "tt_x".into(), process: "tt".into(), temperature_c: 25.0, vdd_v: 3.3, rc: "nom".into(), uses: vec!["timing".into()] }
    }

    /// A behavioural rising-edge D flop with an active-low clear: Q after each edge of a stimulus (edges in time order).
    fn behave(st: &Stim, r: &Roles) -> Vec<(f64, usize, bool, bool)> {
        let mut ev: Vec<(f64, usize)> = st.edges.iter().enumerate().flat_map(|(p, e)| e.iter().map(move |x| (x.0, p))).collect();
        ev.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
        let mut lv = st.init.clone();
        let mut q = false;
        let mut out = Vec::new();
        for (t, p) in ev {
            lv[p] = !lv[p];
            let cleared = lv[r.clr] == r.clr_level(true);
            if cleared {
                q = false;
            } else if p == r.clk && lv[p] {
                q = lv[r.d];
            }
            out.push((t, p, lv[p], q));
        }
        out
    }

    #[test]
    fn the_clk_q_sequence_takes_the_flop_where_each_event_says() {
        let (spec, cell, c) = (Spec::from_text(SPEC).unwrap(), flop(), corner());
        let th = th();
        let sq = SeqAt::new(&spec, &cell, &c, th.clone()).unwrap();
        for steady in [false, true] {
            for side in ClearSide::ALL {
                let high = side.clk_high;
                let (init, evs) = sq.nldm_events(steady, side);
                let mut st = Stim::new(init);
                for (k, (pin, _, _)) in evs.iter().enumerate() {
                    st.edges[*pin].push((1e-9 * (k + 1) as f64, 0.1e-9));
                }
                let b = behave(&st, &sq.roles);
                for (k, (pin, mark, q_after)) in evs.iter().enumerate() {
                    let (_, p, level, q) = b[k];
                    assert_eq!((p, q), (*pin, *q_after), "steady {steady} high {high}: event {k} {mark:?}");
                    let clk_level = b.iter().take(k + 1).filter(|x| x.1 == sq.roles.clk).last().map(|x| x.2).unwrap_or(false);
                    match mark {
                        Mark::ClkQ => assert!(p == sq.roles.clk && level, "a clock rise switches Q"),
                        Mark::Clear => assert!(p == sq.roles.clr && !level && clk_level == high, "the clear in the chosen clock level"),
                        Mark::Steady(sx) => {
                            let d = b.iter().take(k + 1).filter(|x| x.1 == sq.roles.d).last().map(|x| x.2).unwrap_or(false);
                            assert!(p == sq.roles.clk && d == q && q == (*sx == 1), "a steady clock edge has D = IQ of its state");
                        }
                        Mark::DEdge => assert!(p == sq.roles.d && !clk_level, "D moves with the clock low"),
                        Mark::Plain => {}
                    }
                }
                // a rise and a fall of Q by the clock, and the clear, each measured once
                assert_eq!(evs.iter().filter(|e| e.1 == Mark::ClkQ).count(), 2);
                assert_eq!(evs.iter().filter(|e| e.1 == Mark::Clear).count(), 1);
                assert_eq!(evs.iter().filter(|e| matches!(e.1, Mark::Steady(_))).count(), if steady { 4 } else { 2 });
            }
        }
    }

    #[test]
    fn the_hold_takes_the_slower_ramp_and_the_step_the_fastest_in_both_orders() {
        let (spec, cell, c) = (Spec::from_text(SPEC).unwrap(), flop(), corner());
        // a rise span of 0.6 (20-80 %) and a fall span of 0.3 (35-65 %): the falling full ramp is the slower, then the
        // spans swapped
        for (rise, fall, slower) in [((0.2, 0.8), (0.35, 0.65), 0.4e-9 / 0.3), ((0.35, 0.65), (0.2, 0.8), 0.4e-9 / 0.3)] {
            let t = Th { lo_rise: rise.0, hi_rise: rise.1, lo_fall: fall.0, hi_fall: fall.1, ..th() };
            let sq = SeqAt::new(&spec, &cell, &c, t).unwrap();
            assert!((sq.full_max(0.4).unwrap() - slower).abs() < 1e-18);
        }
        let mut st = Stim::new(vec![false, false]);
        st.edges[0] = vec![(1e-9, 0.5e-9), (2e-9, 0.2e-9)];
        st.edges[1] = vec![(1.5e-9, 0.3e-9)];
        assert_eq!(st.fastest().unwrap(), 0.2e-9);
        st.edges.reverse();
        st.edges[1].reverse();
        assert_eq!(st.fastest().unwrap(), 0.2e-9);
        assert!(Stim::new(vec![false]).fastest().is_err(), "a stimulus without edges has no first step");
    }

    #[test]
    fn constraint_runs_place_the_edges_as_defined() {
        let (spec, cell, c) = (Spec::from_text(SPEC).unwrap(), flop(), corner());
        let sq = SeqAt::new(&spec, &cell, &c, th()).unwrap();
        let r = sq.roles.clone();
        let last = |st: &Stim, p: usize| st.edges[p].last().unwrap().0;
        let first_after = |st: &Stim, p: usize, t: f64| st.edges[p].iter().map(|e| e.0).find(|x| *x >= t - 1e-15).unwrap();
        for t in [0.15e-9, -0.07e-9] {
            for v in [false, true] {
                // setup: D reaches v t before the clock edge; Q must switch to v from !v
                let s = sq.scenario(Case::Setup(v), t, 0.4, 1.6).unwrap();
                assert!((s.t_rel - last(&s.st, r.d) - t).abs() < 1e-18 && s.st.level(r.d) == v && s.expect == Expect::Switch(v));
                let b = behave(&s.st, &r);
                let before = b.iter().filter(|x| x.0 < s.t_rel.min(s.t_rel - t)).last().unwrap().3;
                assert_eq!(before, !v, "Q starts at !v");
                // hold: D is v through the edge and leaves it t after
                let h = sq.scenario(Case::Hold(v), t, 0.4, 1.6).unwrap();
                assert!((last(&h.st, r.d) - h.t_rel - t).abs() < 1e-18 && h.st.level(r.d) == !v && h.expect == Expect::Switch(v));
                let b = behave(&h.st, &r);
                assert_eq!(b.iter().filter(|x| x.0 < h.t_rel.min(h.t_rel + t)).last().unwrap().3, !v);
            }
            // recovery: released t before the clock edge; removal: t after; D = 1, Q cleared before
            let rc = sq.scenario(Case::Recovery, t, 0.4, 0.03).unwrap();
            assert!((rc.t_rel - last(&rc.st, r.clr) - t).abs() < 1e-18 && rc.expect == Expect::Switch(true) && rc.st.init[r.d]);
            let rm = sq.scenario(Case::Removal, t, 0.4, 0.03).unwrap();
            assert!((last(&rm.st, r.clr) - rm.t_rel - t).abs() < 1e-18 && rm.expect == Expect::Stay(false));
            assert_eq!(rm.st.level(r.clr), r.clr_level(false), "released at the end");
        }
        // pulses: width between the 50 % crossings, the judged edge and the output's target
        for v in [false, true] {
            let p = sq.scenario(Case::ClkHigh(v), 0.3e-9, 0.4, 0.4).unwrap();
            assert!((last(&p.st, r.clk) - p.t_rel - 0.3e-9).abs() < 1e-18 && !p.st.level(r.clk) && p.expect == Expect::Switch(v));
            let p = sq.scenario(Case::ClkLow(v), 0.3e-9, 0.4, 0.4).unwrap();
            assert!((p.t_rel - first_after(&p.st, r.clk, p.t_obs) - 0.3e-9).abs() < 1e-18 && p.st.level(r.clk) && p.expect == Expect::Switch(v));
            let b = behave(&p.st, &r);
            assert_eq!(b.last().unwrap().3, v, "the rising edge after the low phase captures v");
        }
        for high in [false, true] {
            let p = sq.scenario(Case::ClearPulse(high), 0.3e-9, 0.4, 0.4).unwrap();
            assert!((last(&p.st, r.clr) - p.t_rel - 0.3e-9).abs() < 1e-18 && p.expect == Expect::Switch(false));
            assert_eq!(p.st.level(r.clk), high, "the clock level during the clear pulse");
            assert!(behave(&p.st, &r).iter().any(|x| x.1 == r.clk && x.3), "Q = 1 before the pulse");
        }
        // the ample margin is the point's hold W: 1.6 ns ramps (2.667 ns) + 2 ns + 150 ns/pF x 0.01 pF
        assert!((sq.ample(Case::Setup(true), 0.4, 1.6).unwrap() - (1.6e-9 / 0.6 + 3.5e-9)).abs() < 1e-15);
    }

    #[test]
    fn internal_nets_of_a_subcircuit() {
        let d = std::env::temp_dir().join(format!("gc-seq-nets-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let p = d.join("x.spice");
        std::fs::write(&p, "* x\n.subckt other A Z\nX1 Z A q VNB m w=1\n.ends\n.subckt x CLK Q VGND\nXM1 m CLK VGND VGND n w=1\n+ l=0.5\nC1 m a_1_2# 1f\nXM2 Q m VGND VGND n w=1\n.ends\n").unwrap();
        assert_eq!(cell_nets(&p, "x").unwrap(), vec!["m".to_string(), "a_1_2#".to_string()]);
        assert!(cell_nets(&p, "y").is_err());
    }
}
