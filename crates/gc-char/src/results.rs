//! The characterisation results of one cell (what `gc-char cell` writes as JSON and `gc-char merge` reads): per
//! corner its arcs' tables, pin capacitances and leakage. The measurement fills them; the writers read them.

use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

use crate::pass::DriveInfo;
use crate::spec::CellInfo;

#[derive(Serialize, Deserialize, Clone, Debug, Default)]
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
    /// the Liberty timing_type of a sequential cell's arc (rising_edge, clear); "" = combinational
    #[serde(default, skip_serializing_if = "String::is_empty")]
    pub timing_type: String,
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
    /// CPU time of this corner (the whole process, ngspice's threads included), s; None where the kernel does not
    /// give it (/proc/self/stat)
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub cpu_seconds: Option<f64>,
    /// wall time spent inside ngspice's `tran` and `op` commands, s
    #[serde(default)]
    pub solve_seconds: f64,
    /// wall time of loading the models and the netlist (0 when the corner reuses the previous load), s
    #[serde(default)]
    pub load_seconds: f64,
    /// how many times this corner's set-up loaded the models and netlists into the session (1 where the process or
    /// the netlists differ from the corner before, else 0: the loaded circuit is reused)
    #[serde(default)]
    pub loads: usize,
    pub transient_runs: usize,
    /// time points of every transient of this corner (ngspice's accepted steps; the cost per transient)
    #[serde(default)]
    pub time_points: usize,
    /// a cell with pass inputs: the load on each output (its max_capacitance at this corner, pF) with which the pass
    /// inputs' pin capacitance was measured
    #[serde(default, skip_serializing_if = "BTreeMap::is_empty")]
    pub pin_cap_loads: BTreeMap<String, f64>,
    /// a sequential cell: constraints, pulse widths and pin power (seqchar.rs); its CLK->Q and clear arcs are in `arcs`
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub seq: Option<SeqResult>,
}

/// What a sequential cell adds at one corner (seqchar.rs: the one constraint criterion and the Liberty groups).
#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct SeqResult {
    /// the load on the output for constraints and pulse widths, pF
    pub constraint_load_pf: f64,
    /// index_1 (related pin) and index_2 (constrained pin) transitions of the constraint tables, ns
    pub constraint_index: Vec<f64>,
    /// both edges of a pulse-width pulse, ns
    pub pulse_transition_ns: f64,
    /// the late margin of the criterion (0.1: the 50 % crossing at most 10 % of the ample-margin delay later) and the
    /// rail band (0.1: within 10 % of VDD)
    pub late_fraction: f64,
    pub rail_fraction: f64,
    /// the search's resolution (ns) and its most transients per search
    pub resolution_ns: f64,
    pub search_limit: usize,
    pub constraints: Vec<ConstraintTable>,
    pub pulse_widths: Vec<PulseWidth>,
    /// the clock pin's internal energy per edge with the output steady, per state (pJ, over index_1)
    pub clock_power: Vec<PinPower>,
    /// the data pin's internal energy per edge (pJ, over index_1), clock low
    pub data_power: Vec<PinPower>,
    /// the side state (clock and data levels, a `when`) in which the clear arc was measured; its delay in each
    /// candidate is in side_trials of the arc
    pub clear_clock_level: String,
    /// transients of every constraint and pulse-width search at this corner
    pub search_runs: usize,
    /// how each leakage state was set (the Liberty header says it)
    pub leakage_method: String,
}

/// One timing group of a constrained pin: setup_rising, hold_rising, recovery_rising, removal_rising.
#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct ConstraintTable {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    /// [related transition][constrained transition], ns; None where the Liberty has no such table (recovery and removal of an active-low clear: rise only)
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub rise_constraint: Option<Vec<Vec<f64>>>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub fall_constraint: Option<Vec<Vec<f64>>>,
    /// the ample-margin delay of every point (ns; 0 where Q does not switch: removal), rise then fall as above
    #[serde(default)]
    pub reference_ns: Vec<Vec<Vec<f64>>>,
    /// transients of this group's searches and their time points
    pub runs: usize,
    #[serde(default)]
    pub time_points: usize,
}

/// A minimum pulse width of one pin and level: the largest over the candidates (the output's edge or the clock
/// level), each candidate's own value kept.
#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct PulseWidth {
    pub pin: String,
    /// "high" or "low"
    pub level: String,
    pub value_ns: f64,
    pub trials: Vec<SideValue>,
    /// transients of its searches and their time points
    #[serde(default)]
    pub runs: usize,
    #[serde(default)]
    pub time_points: usize,
}

#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct SideValue {
    pub when: String,
    pub value_ns: f64,
}

/// An input pin's internal energy per edge over index_1 (the pin's transition), in one state (`when`, "" = any).
#[derive(Serialize, Deserialize, Clone, Debug, Default)]
pub struct PinPower {
    pub pin: String,
    #[serde(default)]
    pub when: String,
    pub rise_power: Vec<f64>,
    pub fall_power: Vec<f64>,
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
    /// the policy in words (the Liberty header states it)
    #[serde(default)]
    pub step_policy: String,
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
