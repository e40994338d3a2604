//! Liberty writer: one library per corner from the per-cell results (a writer: the top layer, nothing below reads it).

use std::fmt::Write;

use crate::maxcap::output_max_capacitance;
use crate::pass::{RAMP_MIN, SEARCH_RUNS, SEARCH_TOL};
use crate::printed::num;
use crate::results::{ArcResult, CellResult};
use crate::sim::{CAP_POINT, WINDOW_BASE_NS, WINDOW_NS_PER_PF};
use crate::spec::{drive_of, Corner, Res, Spec};
use crate::worst;

fn list(v: &[f64]) -> String {
    v.iter().map(|x| num(*x)).collect::<Vec<_>>().join(", ")
}

fn values(t: &[Vec<f64>], ind: &str) -> String {
    let rows: Vec<String> = t.iter().map(|r| format!("\"{}\"", list(r))).collect();
    format!("values ({});", rows.join(&format!(", \\\n{ind}        ")))
}

/// The Liberty `when` of a split arc as an SDF condition and a Verilog specify condition: "!A1&A2" -> "!A1 && A2".
pub fn sdf_cond(when: &str) -> String {
    when.split('&').map(|s| s.trim()).collect::<Vec<_>>().join(" && ")
}

pub fn area_um2(spec: &Spec, width_sites: u32) -> Res<f64> {
    Ok(width_sites as f64 * spec.f64("library.site_width_um")? * spec.f64("library.row_height_um")?)
}

pub fn write_liberty(spec: &Spec, corner: &Corner, cells: &[CellResult]) -> Res<String> {
    let mut o = String::new();
    let libname = format!("{}__{}", spec.str("library.name")?, corner.name);
    let u = |k: &str| spec.str(&format!("liberty.units.{k}"));
    let th = |k: &str| spec.f64(&format!("liberty.thresholds.{k}"));
    let cap_unit = spec.get("liberty.units.capacitive_load_unit")?.as_array().cloned().unwrap_or_default();
    let cap_v = cap_unit.first().and_then(|v| v.as_float()).ok_or("spec liberty.units.capacitive_load_unit[0] is not a number")?;
    let cap_u = cap_unit.get(1).and_then(|v| v.as_str()).ok_or("spec liberty.units.capacitive_load_unit[1] is not a string")?;
    let slews = spec.f64_list("liberty.tables.input_transition_ns")?;
    let loads1 = spec.f64_list("liberty.tables.output_load_pf_drive1")?;
    let vdd = corner.vdd_v;
    writeln!(o, "/* {libname}: guardcell standard cells (SKY130, 3.3 V thick-oxide devices) at {}.", corner.name).unwrap();
    writeln!(o, "   Written by gc-char from ngspice runs on the {} netlists; do not edit.", cells.iter().find(|c| simulated(c)).map(|c| c.netlist_kind.as_str()).unwrap_or("-")).unwrap();
    writeln!(o, "   Process corner {} (SPICE models section \"{}\"), {} C, {} V.", corner.name, corner.process, num(corner.temperature_c), num(vdd)).unwrap();
    writeln!(o, "   Delays at the input/output thresholds below; transitions between the slew thresholds;").unwrap();
    writeln!(o, "   index_1 = input transition (linear ramp, lower-to-upper slew threshold time), index_2 = output load.").unwrap();
    writeln!(o, "   internal_power: energy drawn from VPWR and VPB per output edge minus C_load*VDD^2/2, in pJ, from the input").unwrap();
    writeln!(o, "   edge until the next one: each input state is held W = full ramp + {} ns + {} ns/pF * C_load (full ramp =", num(WINDOW_BASE_NS), num(WINDOW_NS_PER_PF)).unwrap();
    writeln!(o, "   index_1 / slew threshold span) and the output is within {} % of its rail at the end of every hold. The inner", num(100.0 * spec.f64("characterisation.full_rail_fraction")?)).unwrap();
    writeln!(o, "   node of a series stack drifts on below threshold after the output settles, so the energy is defined for this W.").unwrap();
    let mid = (slews.len() / 2, loads1.len() / 2);
    // the transients' time-step policy (tech/char.toml), one for every logic cell of the library
    let mut pols: Vec<&str> = cells.iter().filter(|c| simulated(c)).map(|c| c.step_policy.as_str()).collect();
    pols.sort();
    pols.dedup();
    match pols.as_slice() {
        [] => {}
        [p] if !p.is_empty() => {
            writeln!(o, "   Transients: {p} (tech/char.toml);").unwrap();
            writeln!(o, "   `make converge` checks every cell against a 4x finer step at the tables' corners and centre.").unwrap();
        }
        _ => return Err(format!("the cells were characterised with different or unstated time-step policies: {pols:?}")),
    }
    writeln!(o, "   Side inputs: an arc with several sensitising states of the other inputs takes, per output edge, the state with").unwrap();
    writeln!(o, "   the largest delay at the middle index point (index_1[{}], index_2[{}]), every state simulated there; that edge's", mid.0, mid.1).unwrap();
    writeln!(o, "   tables and the capacitance of the input edge causing it come from that state.").unwrap();
    writeln!(o, "   pin capacitance: input charge per input edge / VDD with the arc sensitised, at index point ({}, {}).", slews[CAP_POINT.0], loads1[CAP_POINT.1]).unwrap();
    writeln!(o, "   leakage_power: DC operating point per input state, -sum(V*I) over VPWR, VPB and inputs, evaluated by Kirchhoff's").unwrap();
    writeln!(o, "   current law from the currents at 0 V (VGND/VNB return, low inputs): a 3.3 V source's current is solved to 1e-16 A only.").unwrap();
    writeln!(o, "   max_capacitance (per output pin): the spec's ceiling ({} pF x drive), lowered to the load at which the", num(spec.f64("liberty.limits.max_capacitance_pf_drive1")?)).unwrap();
    writeln!(o, "   pin's slowest rise/fall_transition over its arcs and input transitions <= max_transition reaches").unwrap();
    writeln!(o, "   max_transition: linear interpolation in load between the table's two loads around the crossing,").unwrap();
    // the pass-input paragraph only when a cell has pass inputs: without one the header stays as it was
    let mut ph = pass_header(spec, corner, cells, &slews)?;
    ph.extend(seq_header(corner, cells)?);
    if ph.is_empty() {
        writeln!(o, "   rounded down to the printed digits; no table entry within it exceeds max_transition. */").unwrap();
    } else {
        writeln!(o, "   rounded down to the printed digits; no table entry within it exceeds max_transition.").unwrap();
        for (k, l) in ph.iter().enumerate() {
            writeln!(o, "   {l}{}", if k + 1 == ph.len() { " */" } else { "" }).unwrap();
        }
    }
    writeln!(o, "library (\"{libname}\") {{").unwrap();
    let i = "    ";
    writeln!(o, "{i}technology (\"cmos\");").unwrap();
    writeln!(o, "{i}delay_model : \"table_lookup\";").unwrap();
    writeln!(o, "{i}time_unit : \"{}\";", u("time_unit")?).unwrap();
    writeln!(o, "{i}voltage_unit : \"{}\";", u("voltage_unit")?).unwrap();
    writeln!(o, "{i}current_unit : \"{}\";", u("current_unit")?).unwrap();
    writeln!(o, "{i}pulling_resistance_unit : \"{}\";", u("pulling_resistance_unit")?).unwrap();
    writeln!(o, "{i}leakage_power_unit : \"{}\";", u("leakage_power_unit")?).unwrap();
    writeln!(o, "{i}capacitive_load_unit ({}, \"{}\");", num(cap_v), cap_u).unwrap();
    for k in [
        "input_threshold_pct_rise",
        "input_threshold_pct_fall",
        "output_threshold_pct_rise",
        "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_upper_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_fall",
    ] {
        writeln!(o, "{i}{k} : {};", num(th(k)?)).unwrap();
    }
    writeln!(o, "{i}slew_derate_from_library : {};", num(th("slew_derate_from_library")?)).unwrap();
    writeln!(o, "{i}nom_process : 1;").unwrap();
    writeln!(o, "{i}nom_temperature : {};", num(corner.temperature_c)).unwrap();
    writeln!(o, "{i}nom_voltage : {};", num(vdd)).unwrap();
    writeln!(o, "{i}operating_conditions (\"{}\") {{", corner.name).unwrap();
    writeln!(o, "{i}{i}process : 1; /* {} models */", corner.process).unwrap();
    writeln!(o, "{i}{i}temperature : {};", num(corner.temperature_c)).unwrap();
    writeln!(o, "{i}{i}voltage : {};", num(vdd)).unwrap();
    writeln!(o, "{i}}}").unwrap();
    writeln!(o, "{i}default_operating_conditions : \"{}\";", corner.name).unwrap();
    writeln!(o, "{i}voltage_map (\"VPWR\", {});", num(vdd)).unwrap();
    writeln!(o, "{i}voltage_map (\"VGND\", 0);").unwrap();
    writeln!(o, "{i}voltage_map (\"VPB\", {});", num(vdd)).unwrap();
    writeln!(o, "{i}voltage_map (\"VNB\", 0);").unwrap();
    writeln!(o, "{i}default_max_transition : {};", num(spec.f64("liberty.limits.default_max_transition_ns")?)).unwrap();
    writeln!(o, "{i}default_fanout_load : {};", num(spec.f64("liberty.limits.default_fanout_load")?)).unwrap();
    writeln!(o, "{i}default_cell_leakage_power : 0;").unwrap();
    writeln!(o, "{i}default_inout_pin_cap : 0;").unwrap();
    writeln!(o, "{i}default_input_pin_cap : 0;").unwrap();
    writeln!(o, "{i}default_output_pin_cap : 0;").unwrap();
    writeln!(o, "{i}default_leakage_power_density : 0;").unwrap();
    // one template per drive (index_2 scales with drive)
    let mut drives: Vec<f64> = cells.iter().filter(|c| simulated(c)).map(|c| drive_of(&c.name)).collect();
    drives.sort_by(|a, b| a.partial_cmp(b).unwrap());
    drives.dedup();
    for d in &drives {
        let loads: Vec<f64> = loads1.iter().map(|l| l * d).collect();
        writeln!(o, "{i}lu_table_template (\"delay_template_{}\") {{", num(*d)).unwrap();
        writeln!(o, "{i}{i}variable_1 : \"input_net_transition\";").unwrap();
        writeln!(o, "{i}{i}variable_2 : \"total_output_net_capacitance\";").unwrap();
        writeln!(o, "{i}{i}index_1 (\"{}\");", list(&slews)).unwrap();
        writeln!(o, "{i}{i}index_2 (\"{}\");", list(&loads)).unwrap();
        writeln!(o, "{i}}}").unwrap();
        writeln!(o, "{i}power_lut_template (\"power_template_{}\") {{", num(*d)).unwrap();
        writeln!(o, "{i}{i}variable_1 : \"input_transition_time\";").unwrap();
        writeln!(o, "{i}{i}variable_2 : \"total_output_net_capacitance\";").unwrap();
        writeln!(o, "{i}{i}index_1 (\"{}\");", list(&slews)).unwrap();
        writeln!(o, "{i}{i}index_2 (\"{}\");", list(&loads)).unwrap();
        writeln!(o, "{i}}}").unwrap();
    }
    if cells.iter().any(|c| c.kind == "sequential") {
        let ci = constraint_index(&slews);
        writeln!(o, "{i}lu_table_template (\"{CONSTRAINT_TEMPLATE}\") {{").unwrap();
        writeln!(o, "{i}{i}variable_1 : \"related_pin_transition\";").unwrap();
        writeln!(o, "{i}{i}variable_2 : \"constrained_pin_transition\";").unwrap();
        writeln!(o, "{i}{i}index_1 (\"{}\");", list(&ci)).unwrap();
        writeln!(o, "{i}{i}index_2 (\"{}\");", list(&ci)).unwrap();
        writeln!(o, "{i}}}").unwrap();
        writeln!(o, "{i}power_lut_template (\"{PIN_POWER_TEMPLATE}\") {{").unwrap();
        writeln!(o, "{i}{i}variable_1 : \"input_transition_time\";").unwrap();
        writeln!(o, "{i}{i}index_1 (\"{}\");", list(&slews)).unwrap();
        writeln!(o, "{i}}}").unwrap();
    }
    for c in cells {
        write_cell(&mut o, spec, corner, c, &slews, &loads1)?;
    }
    writeln!(o, "}}").unwrap();
    Ok(o)
}

/// A cell with simulated results: logic and sequential (tap and fill have no devices).
fn simulated(c: &CellResult) -> bool {
    c.kind == "logic" || c.kind == "sequential"
}

/// The constraint tables' template and the input pins' one-dimensional power template.
pub const CONSTRAINT_TEMPLATE: &str = "guardcell_constraint_3x3";
pub const PIN_POWER_TEMPLATE: &str = "guardcell_pin_power";

/// The constraint index: the first, middle and last of the spec's input transitions.
pub fn constraint_index(slews: &[f64]) -> Vec<f64> {
    if slews.is_empty() {
        return Vec::new();
    }
    vec![slews[0], slews[slews.len() / 2], slews[slews.len() - 1]]
}

/// The header paragraph on sequential cells (seqchar.rs), only when the library has one: the conditions, the one
/// constraint criterion, the load for constraints, the pulse-width transition and how the leakage states are set.
fn seq_header(corner: &Corner, cells: &[CellResult]) -> Res<Vec<String>> {
    let sc: Vec<&CellResult> = cells.iter().filter(|c| c.kind == "sequential").collect();
    for c in &sc {
        if c.cell.ff.is_none() {
            return Err(format!("cells/{}/cell.toml: key ff: a sequential cell needs the table [ff] (the Liberty ff group)", c.short));
        }
    }
    let Some(first) = sc.first() else { return Ok(Vec::new()) };
    let r = first.corners.get(&corner.name).ok_or_else(|| format!("{}: no results for corner {}", first.name, corner.name))?;
    let q = r.seq.as_ref().ok_or_else(|| format!("{}: corner {} holds no sequential results (seq)", first.name, corner.name))?;
    let names: Vec<&str> = sc.iter().map(|c| c.name.as_str()).collect();
    let text = format!(
        "Sequential cells ({names}): every input an ideal linear ramp (no driver in front, a D pin at a transmission gate \
         included). Every transient starts from the operating point with the clear asserted and reaches the state before \
         each measured edge by a preceding sequence of edges in the same transient. rising_edge (CLK->Q) and clear tables: \
         index_1 = the related pin's transition, index_2 = load, every state held W as above; the clear arc in the side \
         state (clock and data levels) with the largest delay at the middle index point. Q's internal_power related to the clock: the energy of the \
         clock edge that switches Q (over W, minus C_load*VDD^2/2); the clock pin's internal_power with Q steady (when: D \
         equal to the state) and the data pin's (clock low), over the pin's transition ({PIN_POWER_TEMPLATE}); pin \
         capacitance: the largest edge charge / VDD. Constraints ({CONSTRAINT_TEMPLATE}: index_1 = the clock's \
         transition, index_2 = the constrained pin's) and minimum pulse widths, with {load} pF on the output: the closest \
         the two edges may come (between 50 % crossings; positive = constrained edge before the clock edge for setup and \
         recovery, after it for hold and removal) while the output still does what it does with ample margin (the edges W \
         apart, W at that load): Q reaches the same value, its 50 % crossing at most {late} % of the ample-margin CLK->Q \
         (clear->Q) later, and stays within {rail} % of VDD of it to the end of the window; where Q does not switch \
         (removal) it never leaves its rail by more. Bisection between a passing and a failing bound, both simulated first, \
         at most {limit} transients per search, to {res} ps; the value is the passing bound (a search that cannot bracket \
         stops the characterisation). min_pulse_width_high/low: both edges of the pulse at {pulse} ns transition, width \
         between the 50 % crossings (a pulse narrower than its ramps is a triangle: its edges keep their slope and \
         crossings), the largest over the captured value (clock) and over the clock level (clear). Leakage \
         states of the sequential cells: {method}.",
        names = names.join(", "),
        load = num(q.constraint_load_pf),
        late = num(100.0 * q.late_fraction),
        rail = num(100.0 * q.rail_fraction),
        limit = q.search_limit,
        res = num(q.resolution_ns * 1e3),
        pulse = num(q.pulse_transition_ns),
        method = q.leakage_method,
    );
    Ok(wrap(&text, 116))
}

/// Words into lines of at most `width` characters (a header paragraph).
fn wrap(text: &str, width: usize) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    let mut line = String::new();
    for w in text.split_whitespace() {
        if !line.is_empty() && line.len() + 1 + w.len() > width {
            out.push(std::mem::take(&mut line));
        }
        if !line.is_empty() {
            line.push(' ');
        }
        line.push_str(w);
    }
    if !line.is_empty() {
        out.push(line);
    }
    out
}

/// The header paragraph on pass inputs (pass.rs), only when a cell of the library has them: the method, and the
/// driver's floor per pin at this corner.
fn pass_header(spec: &Spec, corner: &Corner, cells: &[CellResult], slews: &[f64]) -> Res<Vec<String>> {
    let pc: Vec<&CellResult> = cells.iter().filter(|c| c.kind == "logic" && !c.pass_inputs.is_empty()).collect();
    if pc.is_empty() {
        return Ok(Vec::new());
    }
    let list: Vec<String> = pc.iter().map(|c| format!("{} {}", c.name, c.pass_inputs.join(" "))).collect();
    let drv = spec.str("block.sdc.driving_cell")?;
    let dpin = spec.str("block.sdc.driving_pin")?;
    let mut lines = vec![
        format!("Pass inputs (an input net at a device source or drain of the cell's schematic): {}.", list.join("; ")),
        format!("A cell with pass inputs is characterised through drivers: every input through its own copy of {drv} (pin {dpin},"),
        "the same kind of netlist as the cell), supplied from its own source at VDD (its supply energy is never the cell's); a side".into(),
        "input is a DC level at its driver's input. index_1 is the 20-80 % transition at the cell's pin: per arc and row the".into(),
        format!("driver's linear input ramp is searched (secant in a bracket, at most {SEARCH_RUNS} transients, {} %) for that pin transition", num(100.0 * SEARCH_TOL)),
        format!("at index_2[{}] and serves every load of the row; where even a {} ps ramp gives a slower pin transition (the driver's", CAP_POINT.1, num(RAMP_MIN * 1e12)),
        format!("floor, below) the row is measured with the {} ps ramp: its entries belong to that slower transition, so STA errs slow.", num(RAMP_MIN * 1e12)),
        "Delay from the pin's input-threshold crossing. Only the arc's output carries index_2; the other outputs carry none.".into(),
        "internal_power: energy from VPWR plus the energy into the cell through every input pin (integral of V_pin * I_pin,".into(),
        format!("current into the cell, all inputs) over the hold time W = driver input ramp (full) + {} ns + {} ns/pF * C_load that", num(WINDOW_BASE_NS), num(WINDOW_NS_PER_PF)),
        "starts with the driver's input ramp, minus C_load*VDD^2/2. An input edge that toggles several outputs books the whole".into(),
        "cell's energy of that edge in each of their tables.".into(),
        "Pin capacitance of a pass input: charge drawn from the driver into the pin over its edge / VDD (rise and fall apart)".into(),
        format!("at index_1 = {} (that row's driver ramp) with EVERY output loaded at its own max_capacitance of this corner (the", num(slews[CAP_POINT.0])),
        "largest load the Liberty lets it drive, from the transition tables), the largest over the pin's arcs and side states:".into(),
        "STA errs slow for every legal load. Leakage: ideal DC inputs, no drivers.".into(),
        "Non-unate outputs: one timing and internal_power group per input and sensitising state, with when and sdf_cond.".into(),
        format!("Loads of the pass inputs' pin capacitance at {} (each output's max_capacitance, pF):", corner.name),
    ];
    for c in &pc {
        let r = c.corners.get(&corner.name).ok_or_else(|| format!("{}: no results for corner {}", c.name, corner.name))?;
        let l: Vec<String> = c.outputs.iter().map(|o| format!("{o} {}", r.pin_cap_loads.get(o).map(|x| num(*x)).unwrap_or_else(|| "-".into()))).collect();
        lines.push(format!("  {}: {}.", c.name, l.join(", ")));
    }
    lines.push(format!("Driver floor at {} (pin 20-80 % transition with the {} ps ramp at index_2[{}], largest over the pin's arcs):", corner.name, num(RAMP_MIN * 1e12), CAP_POINT.1));
    for c in pc {
        let r = c.corners.get(&corner.name).ok_or_else(|| format!("{}: no results for corner {}", c.name, corner.name))?;
        let mut parts = Vec::new();
        for p in &c.pass_inputs {
            let (fr, ff) = driver_floor(&r.arcs, p).map_err(|e| format!("{} at {}: {e}", c.name, corner.name))?;
            parts.push(format!("{p} rise {} fall {} ns", num(fr), num(ff)));
        }
        lines.push(format!("  {}: {}.", c.name, parts.join(", ")));
    }
    Ok(lines)
}

/// The driver floor of pass input `pin` (rise, fall; ns): the largest over the pin's driven arcs. Err when no arc of the
/// pin was driven (no floor to print).
fn driver_floor(arcs: &[ArcResult], pin: &str) -> Res<(f64, f64)> {
    let d: Vec<_> = arcs.iter().filter(|a| a.pin == pin).filter_map(|a| a.drive.as_ref()).collect();
    let what = |e: &str| format!("pass input {pin}: the driver floor ({e}) over its driven arcs");
    Ok((
        worst::greatest_by(d.iter(), |x| x.floor_rise, &what("rise"))?.floor_rise,
        worst::greatest_by(d.iter(), |x| x.floor_fall, &what("fall"))?.floor_fall,
    ))
}

fn write_cell(o: &mut String, spec: &Spec, corner: &Corner, c: &CellResult, slews: &[f64], loads1: &[f64]) -> Res<()> {
    let i = "    ";
    let ii = "        ";
    let iii = "            ";
    writeln!(o, "{i}cell (\"{}\") {{", c.name).unwrap();
    writeln!(o, "{ii}area : {};", num(area_um2(spec, c.width_sites)?)).unwrap();
    match c.kind.as_str() {
        "tap" => {
            writeln!(o, "{ii}/* tap cell: well and substrate ties only, no devices, so no leakage and no arcs */").unwrap();
            writeln!(o, "{ii}dont_touch : true;").unwrap();
            writeln!(o, "{ii}dont_use : true;").unwrap();
            writeln!(o, "{ii}is_physical_only : true;").unwrap();
        }
        "fill" => {
            writeln!(o, "{ii}/* filler: no devices, so no leakage and no arcs */").unwrap();
            writeln!(o, "{ii}dont_touch : true;").unwrap();
            writeln!(o, "{ii}dont_use : true;").unwrap();
            writeln!(o, "{ii}is_physical_only : true;").unwrap();
        }
        _ => {}
    }
    // pg pins
    let has = |p: &str| c.power_pins.iter().any(|x| x == p);
    if has("VPWR") {
        writeln!(o, "{ii}pg_pin (\"VPWR\") {{").unwrap();
        writeln!(o, "{iii}pg_type : \"primary_power\";").unwrap();
        writeln!(o, "{iii}voltage_name : \"VPWR\";").unwrap();
        if has("VPB") {
            writeln!(o, "{iii}related_bias_pin : \"VPB\";").unwrap();
        }
        writeln!(o, "{ii}}}").unwrap();
    }
    if has("VGND") {
        writeln!(o, "{ii}pg_pin (\"VGND\") {{").unwrap();
        writeln!(o, "{iii}pg_type : \"primary_ground\";").unwrap();
        writeln!(o, "{iii}voltage_name : \"VGND\";").unwrap();
        if has("VNB") {
            writeln!(o, "{iii}related_bias_pin : \"VNB\";").unwrap();
        }
        writeln!(o, "{ii}}}").unwrap();
    }
    if has("VPB") {
        writeln!(o, "{ii}pg_pin (\"VPB\") {{").unwrap();
        writeln!(o, "{iii}pg_type : \"nwell\";").unwrap();
        writeln!(o, "{iii}physical_connection : \"device_layer\";").unwrap();
        writeln!(o, "{iii}voltage_name : \"VPB\";").unwrap();
        writeln!(o, "{ii}}}").unwrap();
    }
    if has("VNB") {
        writeln!(o, "{ii}pg_pin (\"VNB\") {{").unwrap();
        writeln!(o, "{iii}pg_type : \"pwell\";").unwrap();
        writeln!(o, "{iii}physical_connection : \"device_layer\";").unwrap();
        writeln!(o, "{iii}voltage_name : \"VNB\";").unwrap();
        writeln!(o, "{ii}}}").unwrap();
    }
    if c.kind == "sequential" {
        return write_seq_body(o, spec, corner, c, slews, loads1);
    }
    if c.kind != "logic" {
        writeln!(o, "{ii}cell_leakage_power : 0;").unwrap();
        writeln!(o, "{i}}}").unwrap();
        return Ok(());
    }
    let r = c
        .corners
        .get(&corner.name)
        .ok_or_else(|| format!("{}: no results for corner {}", c.name, corner.name))?;
    if r.leakage.is_empty() || r.arcs.is_empty() {
        return Err(format!("{}: corner {} has no arcs or no leakage results", c.name, corner.name));
    }
    writeln!(o, "{ii}/* characterised from {} */", r.netlist).unwrap();
    let mean = r.leakage.iter().map(|l| l.value_nw).sum::<f64>() / r.leakage.len() as f64;
    writeln!(o, "{ii}cell_leakage_power : {};", num(mean)).unwrap();
    for l in &r.leakage {
        writeln!(o, "{ii}leakage_power () {{").unwrap();
        writeln!(o, "{iii}when : \"{}\";", l.when).unwrap();
        writeln!(o, "{iii}value : {};", num(l.value_nw)).unwrap();
        writeln!(o, "{iii}related_pg_pin : \"VPWR\";").unwrap();
        writeln!(o, "{ii}}}").unwrap();
    }
    let d = drive_of(&c.name);
    let maxtr = spec.f64("liberty.limits.default_max_transition_ns")?;
    for p in &c.inputs {
        let pc = r.pins.iter().find(|x| &x.pin == p).ok_or_else(|| format!("{}: no capacitance for pin {p}", c.name))?;
        writeln!(o, "{ii}pin (\"{p}\") {{").unwrap();
        writeln!(o, "{iii}direction : \"input\";").unwrap();
        writeln!(o, "{iii}capacitance : {};", num(0.5 * (pc.rise_capacitance + pc.fall_capacitance))).unwrap();
        writeln!(o, "{iii}rise_capacitance : {};", num(pc.rise_capacitance)).unwrap();
        writeln!(o, "{iii}fall_capacitance : {};", num(pc.fall_capacitance)).unwrap();
        writeln!(o, "{iii}max_transition : {};", num(maxtr)).unwrap();
        writeln!(o, "{iii}related_power_pin : \"VPWR\";").unwrap();
        writeln!(o, "{iii}related_ground_pin : \"VGND\";").unwrap();
        writeln!(o, "{ii}}}").unwrap();
    }
    let tmpl = num(d);
    for out in &c.outputs {
        let maxcap = output_max_capacitance(spec, &c.name, out, &r.arcs, slews, loads1)
            .map_err(|e| format!("{} corner {} pin {out}: max_capacitance: {e}", c.name, corner.name))?;
        // the pass inputs' pin capacitance was measured with this output at its max_capacitance (charz.rs)
        if let Some(l) = r.pin_cap_loads.get(out) {
            // as printed: the JSON between the characterisation and the merge keeps a float to the last digit only
            if num(*l) != num(maxcap) {
                return Err(format!(
                    "{} corner {} pin {out}: the pass inputs' pin capacitance was measured with {} pF on it, but its max_capacitance is {} pF",
                    c.name,
                    corner.name,
                    num(*l),
                    num(maxcap)
                ));
            }
        }
        writeln!(o, "{ii}pin (\"{out}\") {{").unwrap();
        writeln!(o, "{iii}direction : \"output\";").unwrap();
        writeln!(o, "{iii}function : \"{}\";", c.function_of(out)?).unwrap();
        writeln!(o, "{iii}max_capacitance : {};", num(maxcap)).unwrap();
        writeln!(o, "{iii}max_transition : {};", num(maxtr)).unwrap();
        writeln!(o, "{iii}related_power_pin : \"VPWR\";").unwrap();
        writeln!(o, "{iii}related_ground_pin : \"VGND\";").unwrap();
        let i4 = "                ";
        let i5 = "                    ";
        for a in r.arcs.iter().filter(|a| &a.output == out) {
            writeln!(o, "{iii}internal_power () {{").unwrap();
            writeln!(o, "{i4}related_pin : \"{}\";", a.pin).unwrap();
            if !a.when.is_empty() {
                writeln!(o, "{i4}when : \"{}\";", a.when).unwrap();
            }
            writeln!(o, "{i4}related_pg_pin : \"VPWR\";").unwrap();
            for (nm, t) in [("rise_power", &a.rise_power), ("fall_power", &a.fall_power)] {
                writeln!(o, "{i4}{nm} (\"power_template_{tmpl}\") {{").unwrap();
                writeln!(o, "{i5}{}", values(t, i5)).unwrap();
                writeln!(o, "{i4}}}").unwrap();
            }
            writeln!(o, "{iii}}}").unwrap();
        }
        for a in r.arcs.iter().filter(|a| &a.output == out) {
            writeln!(o, "{iii}timing () {{").unwrap();
            writeln!(o, "{i4}related_pin : \"{}\";", a.pin).unwrap();
            if !a.side_trials.is_empty() {
                writeln!(
                    o,
                    "{i4}/* worst of {} sensitising states: rise with {}, fall with {} */",
                    a.side_trials.len(),
                    a.side_when_rise,
                    a.side_when_fall
                )
                .unwrap();
            }
            writeln!(o, "{i4}timing_sense : \"{}\";", a.sense).unwrap();
            writeln!(o, "{i4}timing_type : \"combinational\";").unwrap();
            if !a.when.is_empty() {
                writeln!(o, "{i4}when : \"{}\";", a.when).unwrap();
                writeln!(o, "{i4}sdf_cond : \"{}\";", sdf_cond(&a.when)).unwrap();
            }
            for (nm, t) in [
                ("cell_rise", &a.cell_rise),
                ("rise_transition", &a.rise_transition),
                ("cell_fall", &a.cell_fall),
                ("fall_transition", &a.fall_transition),
            ] {
                writeln!(o, "{i4}{nm} (\"delay_template_{tmpl}\") {{").unwrap();
                writeln!(o, "{i5}{}", values(t, i5)).unwrap();
                writeln!(o, "{i4}}}").unwrap();
            }
            writeln!(o, "{iii}}}").unwrap();
        }
        writeln!(o, "{ii}}}").unwrap();
    }
    writeln!(o, "{i}}}").unwrap();
    Ok(())
}

/// A sequential cell after its pg pins: leakage per state, the ff group, the input pins with their
/// capacitance, pulse widths, internal power and constraint timing groups, the output with its rising_edge and clear
/// arcs and internal power. A sequential cell without [ff] or without its sequential results is an error.
fn write_seq_body(o: &mut String, spec: &Spec, corner: &Corner, c: &CellResult, slews: &[f64], loads1: &[f64]) -> Res<()> {
    let (i, ii, iii, i4, i5) = ("    ", "        ", "            ", "                ", "                    ");
    let ff = c.cell.ff.as_ref().ok_or_else(|| format!("cells/{}/cell.toml: key ff: a sequential cell needs the table [ff] (the Liberty ff group)", c.short))?;
    let r = c.corners.get(&corner.name).ok_or_else(|| format!("{}: no results for corner {}", c.name, corner.name))?;
    let q = r.seq.as_ref().ok_or_else(|| format!("{}: corner {} holds no sequential results (seq)", c.name, corner.name))?;
    if r.leakage.is_empty() || r.arcs.is_empty() {
        return Err(format!("{}: corner {} has no arcs or no leakage results", c.name, corner.name));
    }
    let ci = constraint_index(slews);
    if q.constraint_index.len() != ci.len() || q.constraint_index.iter().zip(&ci).any(|(a, b)| (a - b).abs() > 1e-12) {
        return Err(format!("{}: corner {}: constraints measured at {:?} ns, the spec's index is {ci:?}", c.name, corner.name, q.constraint_index));
    }
    let maxtr = spec.f64("liberty.limits.default_max_transition_ns")?;
    let tmpl = num(drive_of(&c.name));
    writeln!(o, "{ii}/* characterised from {} */", r.netlist).unwrap();
    let mean = r.leakage.iter().map(|l| l.value_nw).sum::<f64>() / r.leakage.len() as f64;
    writeln!(o, "{ii}cell_leakage_power : {};", num(mean)).unwrap();
    for l in &r.leakage {
        writeln!(o, "{ii}leakage_power () {{").unwrap();
        writeln!(o, "{iii}when : \"{}\";", l.when).unwrap();
        writeln!(o, "{iii}value : {};", num(l.value_nw)).unwrap();
        writeln!(o, "{iii}related_pg_pin : \"VPWR\";").unwrap();
        writeln!(o, "{ii}}}").unwrap();
    }
    writeln!(o, "{ii}ff (\"{}\", \"{}\") {{", ff.state[0], ff.state[1]).unwrap();
    writeln!(o, "{iii}clocked_on : \"{}\";", ff.clocked_on).unwrap();
    writeln!(o, "{iii}next_state : \"{}\";", ff.next_state).unwrap();
    writeln!(o, "{iii}clear : \"{}\";", ff.clear).unwrap();
    writeln!(o, "{ii}}}").unwrap();
    let power = |o: &mut String, p: &crate::results::PinPower| {
        writeln!(o, "{iii}internal_power () {{").unwrap();
        if !p.when.is_empty() {
            writeln!(o, "{i4}when : \"{}\";", p.when).unwrap();
        }
        writeln!(o, "{i4}related_pg_pin : \"VPWR\";").unwrap();
        for (nm, v) in [("rise_power", &p.rise_power), ("fall_power", &p.fall_power)] {
            writeln!(o, "{i4}{nm} (\"{PIN_POWER_TEMPLATE}\") {{").unwrap();
            writeln!(o, "{i5}values (\"{}\");", list(v)).unwrap();
            writeln!(o, "{i4}}}").unwrap();
        }
        writeln!(o, "{iii}}}").unwrap();
    };
    for p in &c.inputs {
        let pc = r.pins.iter().find(|x| &x.pin == p).ok_or_else(|| format!("{}: no capacitance for pin {p}", c.name))?;
        writeln!(o, "{ii}pin (\"{p}\") {{").unwrap();
        writeln!(o, "{iii}direction : \"input\";").unwrap();
        if *p == ff.clocked_on {
            writeln!(o, "{iii}clock : true;").unwrap();
        }
        writeln!(o, "{iii}capacitance : {};", num(0.5 * (pc.rise_capacitance + pc.fall_capacitance))).unwrap();
        writeln!(o, "{iii}rise_capacitance : {};", num(pc.rise_capacitance)).unwrap();
        writeln!(o, "{iii}fall_capacitance : {};", num(pc.fall_capacitance)).unwrap();
        writeln!(o, "{iii}max_transition : {};", num(maxtr)).unwrap();
        writeln!(o, "{iii}related_power_pin : \"VPWR\";").unwrap();
        writeln!(o, "{iii}related_ground_pin : \"VGND\";").unwrap();
        for w in q.pulse_widths.iter().filter(|w| &w.pin == p) {
            let whens: Vec<String> = w.trials.iter().map(|t| format!("{} {}", t.when, num(t.value_ns))).collect();
            writeln!(o, "{iii}/* largest of: {} */", whens.join(", ")).unwrap();
            writeln!(o, "{iii}min_pulse_width_{} : {};", w.level, num(w.value_ns)).unwrap();
        }
        for pp in q.clock_power.iter().chain(&q.data_power).filter(|x| &x.pin == p) {
            power(o, pp);
        }
        for g in q.constraints.iter().filter(|g| &g.pin == p) {
            writeln!(o, "{iii}timing () {{").unwrap();
            writeln!(o, "{i4}related_pin : \"{}\";", g.related_pin).unwrap();
            writeln!(o, "{i4}timing_type : \"{}\";", g.timing_type).unwrap();
            for (nm, t) in [("rise_constraint", &g.rise_constraint), ("fall_constraint", &g.fall_constraint)] {
                if let Some(t) = t {
                    writeln!(o, "{i4}{nm} (\"{CONSTRAINT_TEMPLATE}\") {{").unwrap();
                    writeln!(o, "{i5}{}", values(t, i5)).unwrap();
                    writeln!(o, "{i4}}}").unwrap();
                }
            }
            writeln!(o, "{iii}}}").unwrap();
        }
        writeln!(o, "{ii}}}").unwrap();
    }
    for out in &c.outputs {
        let maxcap = output_max_capacitance(spec, &c.name, out, &r.arcs, slews, loads1)
            .map_err(|e| format!("{} corner {} pin {out}: max_capacitance: {e}", c.name, corner.name))?;
        writeln!(o, "{ii}pin (\"{out}\") {{").unwrap();
        writeln!(o, "{iii}direction : \"output\";").unwrap();
        writeln!(o, "{iii}function : \"{}\";", c.function_of(out)?).unwrap();
        writeln!(o, "{iii}max_capacitance : {};", num(maxcap)).unwrap();
        writeln!(o, "{iii}max_transition : {};", num(maxtr)).unwrap();
        writeln!(o, "{iii}related_power_pin : \"VPWR\";").unwrap();
        writeln!(o, "{iii}related_ground_pin : \"VGND\";").unwrap();
        let edge = r
            .arcs
            .iter()
            .find(|a| &a.output == out && a.timing_type == "rising_edge")
            .ok_or_else(|| format!("{}: corner {}: no rising_edge arc to {out}", c.name, corner.name))?;
        let clear = r
            .arcs
            .iter()
            .find(|a| &a.output == out && a.timing_type == "clear")
            .ok_or_else(|| format!("{}: corner {}: no clear arc to {out}", c.name, corner.name))?;
        writeln!(o, "{iii}internal_power () {{").unwrap();
        writeln!(o, "{i4}related_pin : \"{}\";", edge.pin).unwrap();
        writeln!(o, "{i4}related_pg_pin : \"VPWR\";").unwrap();
        for (nm, t) in [("rise_power", &edge.rise_power), ("fall_power", &edge.fall_power)] {
            writeln!(o, "{i4}{nm} (\"power_template_{tmpl}\") {{").unwrap();
            writeln!(o, "{i5}{}", values(t, i5)).unwrap();
            writeln!(o, "{i4}}}").unwrap();
        }
        writeln!(o, "{iii}}}").unwrap();
        writeln!(o, "{iii}timing () {{").unwrap();
        writeln!(o, "{i4}related_pin : \"{}\";", edge.pin).unwrap();
        writeln!(o, "{i4}timing_sense : \"{}\";", edge.sense).unwrap();
        writeln!(o, "{i4}timing_type : \"rising_edge\";").unwrap();
        for (nm, t) in [("cell_rise", &edge.cell_rise), ("rise_transition", &edge.rise_transition), ("cell_fall", &edge.cell_fall), ("fall_transition", &edge.fall_transition)] {
            writeln!(o, "{i4}{nm} (\"delay_template_{tmpl}\") {{").unwrap();
            writeln!(o, "{i5}{}", values(t, i5)).unwrap();
            writeln!(o, "{i4}}}").unwrap();
        }
        writeln!(o, "{iii}}}").unwrap();
        writeln!(o, "{iii}timing () {{").unwrap();
        writeln!(o, "{i4}related_pin : \"{}\";", clear.pin).unwrap();
        if !clear.side_trials.is_empty() {
            let t: Vec<String> = clear.side_trials.iter().map(|s| format!("{} {}", s.when, num(s.cell_fall))).collect();
            writeln!(o, "{i4}/* measured with {} (the largest delay at the middle point: {}) */", clear.side_when_fall, t.join(", ")).unwrap();
        }
        writeln!(o, "{i4}timing_sense : \"{}\";", clear.sense).unwrap();
        writeln!(o, "{i4}timing_type : \"clear\";").unwrap();
        for (nm, t) in [("cell_fall", &clear.cell_fall), ("fall_transition", &clear.fall_transition)] {
            writeln!(o, "{i4}{nm} (\"delay_template_{tmpl}\") {{").unwrap();
            writeln!(o, "{i5}{}", values(t, i5)).unwrap();
            writeln!(o, "{i4}}}").unwrap();
        }
        writeln!(o, "{iii}}}").unwrap();
        writeln!(o, "{ii}}}").unwrap();
    }
    writeln!(o, "{i}}}").unwrap();
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::{driver_floor, sdf_cond};
    use crate::pass::DriveInfo;
    use crate::results::ArcResult;

    fn arc(pin: &str, floor: Option<(f64, f64)>) -> ArcResult {
        ArcResult {
            pin: pin.into(),
            drive: floor.map(|(r, f)| DriveInfo { floor_rise: r, floor_fall: f, ..Default::default() }),
            ..Default::default()
        }
    }

    #[test]
    fn the_driver_floor_is_the_largest_over_the_pins_arcs_in_both_orders() {
        let (a, b) = (arc("A", Some((0.07, 0.02))), arc("A", Some((0.03, 0.05))));
        let other = arc("B", Some((0.9, 0.9)));
        for arcs in [vec![a.clone(), other.clone(), b.clone()], vec![b.clone(), other.clone(), a.clone()]] {
            assert_eq!(driver_floor(&arcs, "A").unwrap(), (0.07, 0.05));
        }
        // a pin with no driven arc has no floor to print
        let e = driver_floor(&[arc("A", None), other], "A").unwrap_err();
        assert!(e.contains("pass input A") && e.contains("no values"), "{e}");
        assert!(driver_floor(&[arc("A", Some((f64::NAN, 0.1)))], "A").is_err());
    }

    #[test]
    fn sdf_conditions() {
        assert_eq!(sdf_cond("!B"), "!B");
        assert_eq!(sdf_cond("!A1&A2"), "!A1 && A2");
    }
}
