//! The simulations of one corner in the open ngspice session: a transient at one table point with ideal input
//! sources (`point`), a driven transient (`driven`, a cell with pass inputs), a driven arc's tables with the driver
//! ramp search (`driven_tables`), and a leakage operating point. charz.rs decides which runs to make and in what
//! order; this file makes one run and measures it.

use std::collections::BTreeMap;

use crate::deck::{node_in, node_out, pwl_static, src_in};
use crate::logic::{Arc, Expr};
use crate::ngspice::Session;
use crate::pass::{self, DriveInfo, Driver, EdgeSearch};
use crate::spec::{CellInfo, Res};
use crate::steps::StepPolicy;
use crate::wave::{crossing, integ, output_edge, settled, Th};
use crate::worst;

/// The table point (index_1 position, index_2 position) at which pin capacitance is measured.
pub const CAP_POINT: (usize, usize) = (3, 3);
/// The hold time of each input state (the internal-energy window, charz.rs module doc):
/// W = full ramp + WINDOW_BASE_NS + WINDOW_NS_PER_PF * load. The Liberty header states it and the
/// independent bench (tests/bench/bench.py) uses the same two numbers.
pub const WINDOW_BASE_NS: f64 = 2.0;
pub const WINDOW_NS_PER_PF: f64 = 150.0;

/// What one transient at one (slew, load) point gives, per output edge.
#[derive(Clone)]
pub(crate) struct EdgeMeas {
    pub(crate) delay: f64,
    pub(crate) transition: f64,
    pub(crate) energy: f64,
    pub(crate) input_charge: f64,
    /// the pin's own 20-80 % transition (driven runs; 0 with an ideal source)
    pub(crate) pin_tr: f64,
}

/// The open session and what every run of a cell shares: thresholds, the settling check, counts for the report.
pub(crate) struct Ctx<'a> {
    pub(crate) ng: &'a mut Session,
    pub(crate) th: Th,
    pub(crate) full_rail: f64,
    pub(crate) runs: usize,
    /// the time-step policy of every transient (tech/char.toml)
    pub(crate) steps: StepPolicy,
    /// time points of every transient so far
    pub(crate) points: usize,
    /// the last (driver ramp, pin transition) the ramp search found for a rising and a falling pin: the first
    /// guess of the next arc's search
    pub(crate) hint: (Points, Points),
    /// a sequential cell: the previous corner's results and its CLK->Q rise delay at the tables' middle point (s), the
    /// first guesses of this corner's constraint searches (seqchar.rs)
    pub(crate) seq_hint: Option<(crate::results::SeqResult, f64)>,
}

/// (rising-input edge, falling-input edge) of one transient.
pub(crate) type Run = (EdgeMeas, EdgeMeas);

/// The output loads of a driven run: `Arc` on the arc's output only (the tables), `Each` on every output (pF by
/// output: the pass inputs' pin capacitance at every output's max_capacitance).
pub(crate) enum Load<'a> {
    Arc(f64),
    Each(&'a BTreeMap<String, f64>),
}

/// One arc's driven tables in one side state: runs[row][load], the search's findings, and per row the driver input
/// ramps (pin rise, pin fall; s) and the time-step basis (s) the row was run with.
pub(crate) struct Driven {
    pub(crate) runs: Vec<Vec<Option<Run>>>,
    pub(crate) info: DriveInfo,
    pub(crate) ramps: Vec<(f64, f64)>,
    pub(crate) basis: Vec<f64>,
}

/// (driver input ramp, pin transition) points of the ramp search, s.
pub(crate) type Points = Vec<(f64, f64)>;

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
                let mut each = Vec::new();
                for o in &cell.outputs {
                    let c = *m.get(o).ok_or_else(|| format!("no load for output {o}"))?;
                    self.ng.cmd(&format!("alter cl_{} = {:e}", o.to_ascii_lowercase(), c * 1e-12))?;
                    each.push(c);
                }
                Ok((m[out], worst::greatest(&each, "the largest output load (the hold window)")?))
            }
        }
    }

    /// One transient of the step policy (its first step from the full `ramp`, its largest from the hold `window`) to
    /// `tend`, counted; its time points, or an error when it stopped short of `tend`.
    pub(crate) fn transient(&mut self, ramp: f64, window: f64, tend: f64) -> Res<Vec<f64>> {
        self.ng.cmd("destroy all")?;
        let tran = self.steps.tran(ramp, window, tend);
        self.ng.tran(&tran, self.steps.max_points)?;
        self.runs += 1;
        let t = self.ng.vec("time")?;
        self.points += t.len();
        if (t.last().copied().unwrap_or(0.0) - tend).abs() > 1e-3 * tend {
            return Err(format!("transient stopped at {:e} s of {tend:e} s", t.last().copied().unwrap_or(0.0)));
        }
        Ok(t)
    }

    /// One transient with the other inputs at `side`: input `arc.pin` rises at t1 and falls at t2;
    /// returns (rising-input edge, falling-input edge).
    #[allow(clippy::too_many_arguments)]
    pub(crate) fn point(&mut self, cell: &CellInfo, out: &str, f: &Expr, arc: &Arc, side: &[bool], vdd: f64, slew: f64, load_pf: f64) -> Res<Run> {
        let th = &self.th;
        let full_r = slew / (th.hi_rise - th.lo_rise);
        let full_f = slew / (th.hi_fall - th.lo_fall);
        let full = worst::greatest(&[full_r, full_f], "the input's full ramp (the hold window)")?;
        // output levels for input low / high (side inputs at the sensitising state)
        let (y_lo_in, y_hi_in) = pass::levels(f, &cell.inputs, arc.pin_index, side)?;
        let window = full + (WINDOW_BASE_NS + WINDOW_NS_PER_PF * load_pf) * 1e-9;
        self.loads(cell, out, load_pf)?;
        // a copy: the transient below borrows the context
        let th = &self.th.clone();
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
            let t = self.transient(full, window, tend)?;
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
    pub(crate) fn driven(&mut self, cell: &CellInfo, drv: &Driver, out: &str, f: &Expr, arc: &Arc, side: &[bool], vdd: f64, basis: f64, ramp: (f64, f64), load: &Load) -> Res<Run> {
        let (y_lo_in, y_hi_in) = pass::levels(f, &cell.inputs, arc.pin_index, side)?;
        let (load_pf, big) = self.set_load(cell, out, load)?;
        let th = &self.th;
        // each pin state is held W = its driver input ramp + WINDOW_BASE_NS + WINDOW_NS_PER_PF * load (the largest
        // output load when every output is loaded)
        let hold = (WINDOW_BASE_NS + WINDOW_NS_PER_PF * big) * 1e-9;
        let (w_rise, w_fall) = (ramp.0 + hold, ramp.1 + hold);
        let span = (th.hi_rise - th.lo_rise).min(th.hi_fall - th.lo_fall);
        let th = &self.th.clone();
        let t1 = 0.1e-9;
        let t2 = t1 + w_rise;
        let tend = t2 + w_fall;
        let window = worst::greatest(&[w_rise, w_fall], "the pin's hold window")?;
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
        let t = self.transient(basis / span, window, tend)?;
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
    pub(crate) fn driven_tables(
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
        let floor_min = worst::least(&[fl.0.pin_tr, fl.1.pin_tr], "the driver floor (the faster edge)")?;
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

/// The run at table point (i, j) of a driven side state.
pub(crate) fn get(rs: &[Vec<Option<Run>>], i: usize, j: usize) -> Res<&Run> {
    rs[i][j].as_ref().ok_or_else(|| format!("no run at table point ({i}, {j})"))
}

/// Leakage power (W) in one input state with ideal DC inputs: a driver's own leakage must not count.
pub(crate) fn leakage(ng: &mut Session, cell: &CellInfo, vdd: f64, vals: &[bool]) -> Res<f64> {
    for (k, i) in cell.inputs.iter().enumerate() {
        ng.cmd(&format!("alter @{}[pwl] = {}", src_in(i), pwl_static(if vals[k] { vdd } else { 0.0 }, 1e-9)))?;
    }
    ng.cmd("destroy all")?;
    ng.cmd("op")?;
    // -sum(V * I) over VPWR and the inputs, by KCL from the currents at 0 V (charz.rs module doc):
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
