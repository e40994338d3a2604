//! Pass inputs: inputs whose net is a source or drain of a device in the cell's schematic (a CPL cell's A and
//! B pass charge to the outputs). Such a cell is characterised through copies of the spec's driving cell in
//! front of every input (docs/cpl.md, "How the pass inputs are characterised"; the Liberty header says it too):
//!
//! - every input is driven by its own copy of [block.sdc] driving_cell (its driving_pin on the cell's pin), with
//!   the same kind of netlist as the cell (extracted for the corner's rc, or the schematic), supplied from its own
//!   source at the corner's VDD so that its supply energy is never the cell's; a 0 V source between the driver
//!   and the pin measures the pin current; a side input is a DC level at its driver's input;
//! - index_1 is the 20-80 % transition at the cell's pin: per arc and row, the driver's linear input ramp is
//!   searched (power-law secant, bisection inside the bracket, at most SEARCH_RUNS transients, SEARCH_TOL) so that the
//!   pin transition at load index CAP_POINT.1 equals index_1, and that ramp serves every load of the row; where
//!   the fastest ramp RAMP_MIN already gives more (the driver's floor), the row is measured with RAMP_MIN;
//! - delay from the pin's 50 % crossing; energy = VPWR energy + sum over inputs of the integral of
//!   V_pin * I_pin (into the cell) over the hold window, minus C_load * VDD^2 / 2;
//! - pin capacitance: charge into the pin over its edge / VDD at row CAP_POINT.0 with every output loaded at its
//!   own max_capacitance of the corner (the largest legal load, from the transition tables first), the largest
//!   over the pin's arcs and side states (charz.rs);
//! - leakage: as for every cell, ideal DC inputs (a second circuit without drivers).
//!
//! Each transient gives a rising and a falling pin edge; both edges' ramps are searched in the same runs.

use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::logic::{self, Expr};
use crate::netlist::{body_lines, card, netlist_for};
use crate::spec::{CellInfo, Corner, Res, Spec};

/// The fastest driver input ramp (full 0-100 % time), s: the driver's floor is the pin transition it gives.
pub const RAMP_MIN: f64 = 1e-12;
/// The pin transition searched for is reached within this fraction of index_1. 0.1 %: an internal energy of a slow
/// row is a few fJ left of ~50 fJ from the supplies and pins, and it moves by some 1e-4 pJ per 0.2 % of pin
/// transition (1 % left two such entries 6-12 % from the independent bench).
pub const SEARCH_TOL: f64 = 0.001;
/// At most this many transients per row of one arc (both edges searched in the same runs).
pub const SEARCH_RUNS: usize = 12;

/// Inputs of `cell` whose net is a source or drain of a device of its schematic (never from the cell's name).
pub fn pass_inputs(cell: &CellInfo) -> Res<Vec<String>> {
    let mut out = Vec::new();
    for line in body_lines(&cell.schematic, &cell.name)? {
        // X<name> d g s b <model> params...
        let Some(c) = card(&line) else { continue };
        let nets = &c.nets;
        if nets.len() != 4 {
            return Err(format!(
                "{}: device line '{line}': a MOSFET has 4 terminals (d g s b), found {}",
                cell.schematic.display(),
                nets.len()
            ));
        }
        for i in &cell.inputs {
            if (nets[0].eq_ignore_ascii_case(i) || nets[2].eq_ignore_ascii_case(i)) && !out.contains(i) {
                out.push(i.clone());
            }
        }
    }
    // in the cell's input order
    Ok(cell.inputs.iter().filter(|i| out.contains(i)).cloned().collect())
}

/// The spec's driving cell ([block.sdc] driving_cell / driving_pin) as the characteriser uses it.
#[derive(Clone, Debug)]
pub struct Driver {
    pub info: CellInfo,
    pub input: String,
    pub pin: String,
    /// the driving pin is the complement of the driver's input
    pub inverting: bool,
}

impl Driver {
    pub fn load(spec: &Spec, repo: &Path) -> Res<Driver> {
        let name = spec.str("block.sdc.driving_cell")?;
        let pin = spec.str("block.sdc.driving_pin")?;
        let prefix = format!("{}__", spec.str("library.name")?);
        let short = name.strip_prefix(&prefix).unwrap_or(&name);
        let info = CellInfo::load(repo, short)
            .map_err(|e| format!("spec block.sdc.driving_cell {name}: {e}"))?;
        if info.kind != "logic" || info.inputs.len() != 1 {
            return Err(format!(
                "spec block.sdc.driving_cell {name}: a driver needs one input (cells/{short}/cell.toml has {:?})",
                info.inputs
            ));
        }
        let f = logic::parse(info.function_of(&pin).map_err(|e| format!("spec block.sdc.driving_pin {pin}: {e}"))?)?;
        let at = |v: bool| f.eval(&info.inputs, &[v]);
        let (lo, hi) = (at(false)?, at(true)?);
        if lo == hi {
            return Err(format!("spec block.sdc.driving_cell {name}: pin {pin} does not follow its input"));
        }
        Ok(Driver { input: info.inputs[0].clone(), pin, inverting: lo, info })
    }

    /// The driver input level (true = VDD) that puts `level` on the driven pin.
    pub fn input_for(&self, level: bool) -> bool {
        level ^ self.inverting
    }

    /// The driver's netlist: the same kind as the cell's (extracted for the corner's rc, else the schematic;
    /// a netlist FILE given for the cell is a test netlist: its driver is the schematic), or `over`.
    pub fn netlist(&self, repo: &Path, corner: &Corner, kind: &str, over: Option<&Path>) -> Res<PathBuf> {
        if let Some(p) = over {
            return Ok(p.to_path_buf());
        }
        match kind {
            "extracted" => netlist_for(repo, &self.info, corner, kind)
                .map_err(|e| format!("driving cell: {e}")),
            _ => Ok(self.info.schematic.clone()),
        }
    }
}

/// The driven deck's names per input: driver output, driver input, pin meter, driver supply (deck.rs).
pub fn node_drv(p: &str) -> String {
    format!("drv_{}", p.to_ascii_lowercase())
}
pub fn node_din(p: &str) -> String {
    format!("din_{}", p.to_ascii_lowercase())
}
pub fn src_meter(p: &str) -> String {
    format!("vm_{}", p.to_ascii_lowercase())
}
pub fn src_dsup(p: &str) -> String {
    format!("vdd_{}", p.to_ascii_lowercase())
}
pub fn node_dsup(p: &str) -> String {
    format!("dsup_{}", p.to_ascii_lowercase())
}

/// What the ramp search found for one arc (one sensitising state), per index_1 row: the driver's input ramps
/// (full 0-100 % time, ns) for the pin's rising and falling edges and the pin transitions they give at the
/// middle load (ns); the floor is the pin transition with RAMP_MIN.
#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct DriveInfo {
    pub ramp_rise: Vec<f64>,
    pub ramp_fall: Vec<f64>,
    pub pin_rise: Vec<f64>,
    pub pin_fall: Vec<f64>,
    pub floor_rise: f64,
    pub floor_fall: f64,
    /// transients spent on the search (the floor run included)
    pub search_runs: usize,
}

/// One edge's ramp search for one row: a power law h(r) = sqrt(g^2 - floor^2) ~ r^p through the last two
/// measured points (the rows before, then this row's runs) gives the next ramp, kept inside the bracket
/// [lo, hi] of ramps below and above the target (geometric bisection when it falls outside).
#[derive(Clone, Debug)]
pub struct EdgeSearch {
    pub target: f64,
    pub floor: f64,
    pub cur: f64,
    pub done: bool,
    /// the pin transition measured with `cur` once done
    pub got: f64,
    lo: f64,
    hi: Option<f64>,
    pts: Vec<(f64, f64)>,
}

/// The exponent assumed with one known point (a driver's output transition grows slower than its input ramp).
const P_DEFAULT: f64 = 0.65;

impl EdgeSearch {
    /// `hints`: (ramp, transition) points of this edge from earlier rows, oldest first, for the first guess.
    pub fn new(target: f64, floor: f64, hints: &[(f64, f64)]) -> EdgeSearch {
        let mut s = EdgeSearch { target, floor, cur: RAMP_MIN, done: false, got: floor, lo: RAMP_MIN, hi: None, pts: hints.to_vec() };
        if floor >= target * (1.0 - SEARCH_TOL) {
            // the driver's floor: measured with the fastest ramp
            s.done = true;
        } else {
            s.cur = s.guess();
        }
        s
    }

    fn guess(&self) -> f64 {
        let h = |g: f64| (g * g - self.floor * self.floor).max(0.0).sqrt();
        let ht = h(self.target);
        let ok: Vec<(f64, f64)> = self.pts.iter().filter(|(r, g)| *r > RAMP_MIN && h(*g) > 0.0).map(|(r, g)| (*r, h(*g))).collect();
        let r = match ok.len() {
            0 => ht / 0.3,
            1 => ok[0].0 * (ht / ok[0].1).powf(1.0 / P_DEFAULT),
            n => {
                let ((ra, ha), (rb, hb)) = (ok[n - 2], ok[n - 1]);
                let p = (hb / ha).ln() / (rb / ra).ln();
                let p = if p.is_finite() && (0.2..2.0).contains(&p) { p } else { P_DEFAULT };
                rb * (ht / hb).powf(1.0 / p)
            }
        };
        r.max(2.0 * RAMP_MIN)
    }

    /// Take the pin transition `g` measured with ramp `r` and choose the next ramp.
    pub fn update(&mut self, r: f64, g: f64) {
        if self.done {
            return;
        }
        if (g - self.target).abs() <= SEARCH_TOL * self.target {
            self.done = true;
            self.cur = r;
            self.got = g;
            return;
        }
        if g < self.target {
            self.lo = self.lo.max(r);
        } else if self.hi.map(|h| r < h).unwrap_or(true) {
            self.hi = Some(r);
        }
        self.pts.push((r, g));
        let mut next = self.guess();
        let inside = next > self.lo && self.hi.map(|h| next < h).unwrap_or(true) && next.is_finite();
        if !inside {
            next = match self.hi {
                Some(h) => (self.lo * h).sqrt(),
                None => 2.0 * self.lo.max(r),
            };
        }
        self.cur = next;
    }
}

/// The output levels of `f` with the arc's pin low and high, the side inputs at `side`.
pub fn levels(f: &Expr, inputs: &[String], pin_index: usize, side: &[bool]) -> Res<(bool, bool)> {
    let mut v = side.to_vec();
    v[pin_index] = false;
    let lo = f.eval(inputs, &v)?;
    v[pin_index] = true;
    Ok((lo, f.eval(inputs, &v)?))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A pin transition g(r) = sqrt(f^2 + (k r)^2) like a driver's: the search reaches 1 % in a few steps.
    #[test]
    fn search_converges_on_a_driver_like_curve() {
        let f = 0.05e-9;
        let g = |r: f64| (f * f + (0.45 * r) * (0.45 * r)).sqrt();
        for target in [0.08e-9, 0.2e-9, 0.4e-9, 1.6e-9] {
            let mut s = EdgeSearch::new(target, f, &[]);
            let mut n = 0;
            while !s.done {
                let r = s.cur;
                s.update(r, g(r));
                n += 1;
                assert!(n < SEARCH_RUNS, "no convergence for {target}");
            }
            assert!((g(s.cur) - target).abs() <= SEARCH_TOL * target);
        }
        // below the floor: done at once with the fastest ramp
        let s = EdgeSearch::new(0.03e-9, f, &[]);
        assert!(s.done && s.cur == RAMP_MIN);
    }

    #[test]
    fn search_stays_in_its_bracket_on_a_kinked_curve() {
        // flat then steep: the secant overshoots, the bracket keeps it inside
        let g = |r: f64| if r < 1e-9 { 0.1e-9 + 0.01 * r } else { 0.11e-9 + 2.0 * (r - 1e-9) };
        let mut s = EdgeSearch::new(0.5e-9, g(RAMP_MIN), &[]);
        let mut n = 0;
        while !s.done && n < 40 {
            let r = s.cur;
            s.update(r, g(r));
            n += 1;
        }
        assert!(s.done, "{s:?}");
    }
}
