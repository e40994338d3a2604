//! Verilog (functional models with specify delays from the tt Liberty) and CDL (the schematics): writers, the top
//! layer beside liberty.rs.

use std::fmt::Write;
use std::path::Path;

use crate::liberty::sdf_cond;
use crate::logic::{self, Expr};
use crate::netlist::{body_lines, card, subckt_ports};
use crate::printed::num;
use crate::results::{ArcResult, CellResult};
use crate::spec::{CellInfo, Corner, Res, Spec};

/// The corner whose Liberty gives the Verilog delays: the Liberty corner of the "tt" process at the
/// lowest temperature (tt_025C_3v30 in the current spec).
pub fn verilog_corner(spec: &Spec) -> Res<Corner> {
    let mut c: Vec<Corner> = spec.lib_corners()?.into_iter().filter(|c| c.process == "tt").collect();
    c.sort_by(|a, b| a.temperature_c.partial_cmp(&b.temperature_c).unwrap());
    c.into_iter().next().ok_or_else(|| "spec: no tt corner for the Verilog delays".into())
}

fn nearest(idx: &[f64], x: f64) -> usize {
    let mut best = 0;
    for (k, v) in idx.iter().enumerate() {
        if (v - x).abs() < (idx[best] - x).abs() {
            best = k;
        }
    }
    best
}

/// Bilinear interpolation in a table (clamped to the index range).
pub fn bilinear(i1: &[f64], i2: &[f64], t: &[Vec<f64>], x: f64, y: f64) -> f64 {
    let seg = |idx: &[f64], v: f64| -> (usize, f64) {
        let mut k = 0;
        while k + 2 < idx.len() && v > idx[k + 1] {
            k += 1;
        }
        let f = ((v - idx[k]) / (idx[k + 1] - idx[k])).clamp(0.0, 1.0);
        (k, f)
    };
    let (a, fa) = seg(i1, x);
    let (b, fb) = seg(i2, y);
    let v00 = t[a][b];
    let v01 = t[a][b + 1];
    let v10 = t[a + 1][b];
    let v11 = t[a + 1][b + 1];
    v00 * (1.0 - fa) * (1.0 - fb) + v01 * (1.0 - fa) * fb + v10 * fa * (1.0 - fb) + v11 * fa * fb
}

/// The ONE place where the Verilog specify point is chosen: index_2 nearest the spec's block output
/// load ([block.sdc] output_load_pf); index_1 nearest the transition that the spec's driving cell
/// ([block.sdc] driving_cell/driving_pin) settles to when a chain of them drives that load (the
/// fixed point of its mean rise/fall transition table, from the Verilog corner's results).
pub fn specify_point(spec: &Spec, cells: &[CellResult], corner: &Corner) -> Res<(usize, usize, f64)> {
    let slews = spec.f64_list("liberty.tables.input_transition_ns")?;
    let loads = spec.f64_list("liberty.tables.output_load_pf_drive1")?;
    let load = spec.f64("block.sdc.output_load_pf")?;
    let drv = spec.str("block.sdc.driving_cell")?;
    let pin = spec.str("block.sdc.driving_pin")?;
    let j = nearest(&loads, load);
    let c = cells
        .iter()
        .find(|c| c.name == drv)
        .ok_or_else(|| format!("spec block.sdc.driving_cell {drv} is not among the characterised cells"))?;
    let r = c.corners.get(&corner.name).ok_or_else(|| format!("{drv}: no results at {}", corner.name))?;
    let a: &ArcResult = r
        .arcs
        .iter()
        .find(|a| a.output == pin)
        .ok_or_else(|| format!("{drv}: no arc to pin {pin}"))?;
    let mut s = slews[0];
    for _ in 0..50 {
        s = 0.5
            * (bilinear(&slews, &loads, &a.rise_transition, s, load)
                + bilinear(&slews, &loads, &a.fall_transition, s, load));
    }
    Ok((nearest(&slews, s), j, s))
}

/// The power pins of a cell in the kit's order (VPWR VGND VPB VNB); a logic cell needs VPWR and VGND (its
/// power-aware model reads them).
fn power_pins(c: &CellInfo) -> Res<Vec<&'static str>> {
    const ORDER: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];
    let file = format!("cells/{}/cell.toml", c.short);
    for p in &c.power_pins {
        if !ORDER.contains(&p.as_str()) {
            return Err(format!("{file}: power_pins: unknown pin '{p}' (known: {})", ORDER.join(" ")));
        }
    }
    let pgs: Vec<&'static str> = ORDER.iter().copied().filter(|p| c.power_pins.iter().any(|x| x == p)).collect();
    if c.kind == "logic" {
        for need in ["VPWR", "VGND"] {
            if !pgs.contains(&need) {
                return Err(format!("{file}: power_pins: a logic cell needs {need}"));
            }
        }
    }
    Ok(pgs)
}

fn vexpr(e: &Expr) -> String {
    match e {
        Expr::Const(b) => if *b { "1'b1".into() } else { "1'b0".into() },
        Expr::Var(v) => v.clone(),
        Expr::Not(a) => format!("~({})", vexpr(a)),
        Expr::And(a, b) => format!("({} & {})", vexpr(a), vexpr(b)),
        Expr::Or(a, b) => format!("({} | {})", vexpr(a), vexpr(b)),
        Expr::Xor(a, b) => format!("({} ^ {})", vexpr(a), vexpr(b)),
    }
}

pub fn write_verilog(spec: &Spec, cells: &[CellResult]) -> Res<String> {
    let corner = verilog_corner(spec)?;
    let (i, j, s) = specify_point(spec, cells, &corner)?;
    let slews = spec.f64_list("liberty.tables.input_transition_ns")?;
    let loads = spec.f64_list("liberty.tables.output_load_pf_drive1")?;
    let mut o = String::new();
    writeln!(o, "// guardcell: functional models of the cells, written by gc-char; do not edit.").unwrap();
    writeln!(o, "// specify delays: (rise, fall) = cell_rise, cell_fall of the {} Liberty", corner.name).unwrap();
    writeln!(o, "// (lib/{}__{}.lib) at index_1[{i}] = {} ns, index_2[{j}] = {} pF x drive.", spec.str("library.name")?, corner.name, num(slews[i]), num(loads[j])).unwrap();
    writeln!(o, "// Chosen in gc-char views::specify_point: load nearest [block.sdc] output_load_pf; transition").unwrap();
    writeln!(o, "// nearest the one a chain of [block.sdc] driving_cell settles to at that load ({} ns).", num(s)).unwrap();
    writeln!(o, "`timescale 1ns / 1ps").unwrap();
    for c in cells {
        if c.kind == "sequential" {
            write_sequential_model(&mut o, spec, c, &corner)?;
            continue;
        }
        let pins: Vec<String> = c.outputs.iter().chain(c.inputs.iter()).cloned().collect();
        let pgs = power_pins(&c.cell)?;
        writeln!(o).unwrap();
        writeln!(o, "`celldefine").unwrap();
        if pins.is_empty() {
            writeln!(o, "module {} (", c.name).unwrap();
            writeln!(o, "`ifdef USE_POWER_PINS").unwrap();
            writeln!(o, "    {}", pgs.join(", ")).unwrap();
            writeln!(o, "`endif").unwrap();
            writeln!(o, ");").unwrap();
        } else {
            writeln!(o, "module {} (", c.name).unwrap();
            writeln!(o, "    {}", pins.join(", ")).unwrap();
            writeln!(o, "`ifdef USE_POWER_PINS").unwrap();
            writeln!(o, "    , {}", pgs.join(", ")).unwrap();
            writeln!(o, "`endif").unwrap();
            writeln!(o, ");").unwrap();
        }
        for p in &c.outputs {
            writeln!(o, "    output {p};").unwrap();
        }
        for p in &c.inputs {
            writeln!(o, "    input {p};").unwrap();
        }
        // Power pins are inputs (as in the kit's models). Only VPWR and VGND reach a logic cell's output, so
        // the others (and every pin of a cell without logic) are unused on purpose: said so to Verilator.
        let used: &[&str] = if c.kind == "logic" { &["VPWR", "VGND"] } else { &[] };
        writeln!(o, "`ifdef USE_POWER_PINS").unwrap();
        for p in pgs.iter().filter(|p| used.contains(p)) {
            writeln!(o, "    input {p};").unwrap();
        }
        let unused: Vec<&&str> = pgs.iter().filter(|p| !used.contains(p)).collect();
        if !unused.is_empty() {
            writeln!(o, "    // verilator lint_off UNUSEDSIGNAL").unwrap();
            for p in unused {
                writeln!(o, "    input {p};").unwrap();
            }
            writeln!(o, "    // verilator lint_on UNUSEDSIGNAL").unwrap();
        }
        writeln!(o, "`endif").unwrap();
        if c.kind == "logic" {
            let mut fs = Vec::new();
            for out in &c.outputs {
                fs.push((out, logic::parse(c.function_of(out)?)?));
            }
            // power-aware: the output is x unless VPWR is 1 and VGND is 0 (a z or x supply included), as the
            // kit's udp_pwrgood_pp$PG does; the plain build keeps the bare function
            writeln!(o, "`ifdef USE_POWER_PINS").unwrap();
            for (out, f) in &fs {
                writeln!(o, "    assign {out} = (VPWR === 1'b1 && VGND === 1'b0) ? {} : 1'bx;", vexpr(f)).unwrap();
            }
            writeln!(o, "`else").unwrap();
            for (out, f) in &fs {
                writeln!(o, "    assign {out} = {};", vexpr(f)).unwrap();
            }
            writeln!(o, "`endif").unwrap();
            let r = c.corners.get(&corner.name).ok_or_else(|| format!("{}: no results at {}", c.name, corner.name))?;
            // Verilator does not time specify paths (event simulators do): said so, so that -Wall stays clean
            writeln!(o, "    // verilator lint_off SPECIFYIGN").unwrap();
            writeln!(o, "    specify").unwrap();
            for a in &r.arcs {
                // no polarity operator (-=>): yosys reads specify blocks without it; the sense is in the Liberty.
                // An arc of one sensitising state is a state-dependent path on the Liberty's sdf_cond.
                let cond = if a.when.is_empty() { String::new() } else { format!("if ({}) ", sdf_cond(&a.when)) };
                writeln!(
                    o,
                    "        {cond}({} => {}) = ({}, {}); // {}",
                    a.pin,
                    a.output,
                    num(a.cell_rise[i][j]),
                    num(a.cell_fall[i][j]),
                    a.sense
                )
                .unwrap();
            }
            writeln!(o, "    endspecify").unwrap();
            writeln!(o, "    // verilator lint_on SPECIFYIGN").unwrap();
        }
        writeln!(o, "endmodule").unwrap();
        writeln!(o, "`endcelldefine").unwrap();
    }
    Ok(o)
}

/// The Verilog model of a sequential cell (kind "sequential", its [ff] table and results): the one place it is written.
/// It writes nothing so far: guardcell.v holds no module for such a cell, and the merge goes on.
fn write_sequential_model(o: &mut String, spec: &Spec, c: &CellResult, corner: &Corner) -> Res<()> {
    let _ = (o, spec, c, corner);
    Ok(())
}

/// CDL: each cell's hand schematic with *.PININFO (I input, O output, B power). Devices are written as CDL
/// M-cards with the bare model name (`MMN0 Y A VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5`): KLayout's sky130hd LVS
/// deck names its extracted MOS classes so and reads no X-card as a device. Netgen reads them as MOSFETs that
/// the kit's setup equates with Magic's sky130_fd_pr__ devices once flow/netgen/kit_fets.spice is read first.
pub fn write_cdl(infos: &[CellInfo]) -> Res<String> {
    let mut o = String::new();
    writeln!(o, "* guardcell: the cells' schematics (cells/<cell>/, written as source) as CDL, written by gc-char from cells/<cell>/; do not edit.").unwrap();
    writeln!(o, "* Devices are M-cards of the kit's {CDL_MODEL_PREFIX}*_g5v0d10v5 MOSFETs by their bare model names").unwrap();
    writeln!(o, "* (the names KLayout's sky130hd LVS deck extracts), W and L in um.").unwrap();
    for c in infos {
        let ports = subckt_ports(&c.schematic, &c.name)?;
        writeln!(o).unwrap();
        writeln!(o, ".SUBCKT {} {}", c.name, ports.join(" ")).unwrap();
        let info: Vec<String> = ports
            .iter()
            .map(|p| {
                let d = if c.inputs.contains(p) {
                    "I"
                } else if c.outputs.contains(p) {
                    "O"
                } else {
                    "B"
                };
                format!("{p}:{d}")
            })
            .collect();
        writeln!(o, "*.PININFO {}", info.join(" ")).unwrap();
        for l in body_lines(&c.schematic, &c.name)? {
            writeln!(o, "{}", cdl_device(&l, &c.schematic)?).unwrap();
        }
        writeln!(o, ".ENDS").unwrap();
    }
    Ok(o)
}

/// The kit's device prefix that the CDL drops from the model names.
pub const CDL_MODEL_PREFIX: &str = "sky130_fd_pr__";

/// One schematic device line as a CDL M-card: `XMN0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=.. l=..` becomes
/// `MMN0 d g s b nfet_g5v0d10v5 w=.. l=..`. Anything but a four-terminal kit MOSFET subcircuit is refused.
pub fn cdl_device(line: &str, path: &Path) -> Res<String> {
    let bad = |why: &str| format!("{}: device line '{line}': {why}", path.display());
    let inst = line.split_whitespace().next().unwrap_or("");
    if !inst.starts_with(['X', 'x']) || inst.len() < 2 {
        return Err(bad("expected an X instance of a kit MOSFET"));
    }
    let c = card(line).ok_or_else(|| bad("no model name"))?;
    let (model, nets) = (c.model, &c.nets);
    let bare = model
        .strip_prefix(CDL_MODEL_PREFIX)
        .filter(|m| m.starts_with("nfet_") || m.starts_with("pfet_"))
        .ok_or_else(|| bad(&format!("model '{model}' is not a kit MOSFET ({CDL_MODEL_PREFIX}nfet_* / pfet_*)")))?;
    if nets.len() != 4 {
        return Err(bad(&format!("a MOSFET has 4 terminals (d g s b), found {}", nets.len())));
    }
    let mut out = vec![format!("M{}", &inst[1..]), nets.join(" "), bare.to_string()];
    out.extend(c.params.iter().map(|t| t.to_string()));
    Ok(out.join(" "))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::results::{ArcResult, CellResult, CornerResult, Leak, PinCap};
    use std::collections::BTreeMap;

    pub const SPEC: &str = r#"
[library]
name = "lib"
site_width_um = 0.5
row_height_um = 4.0
[liberty.units]
time_unit = "1ns"
voltage_unit = "1V"
current_unit = "1mA"
pulling_resistance_unit = "1kohm"
leakage_power_unit = "1nW"
capacitive_load_unit = [1.0, "pf"]
[liberty.thresholds]
input_threshold_pct_rise = 50.0
input_threshold_pct_fall = 50.0
output_threshold_pct_rise = 50.0
output_threshold_pct_fall = 50.0
slew_lower_threshold_pct_rise = 20.0
slew_upper_threshold_pct_rise = 80.0
slew_lower_threshold_pct_fall = 20.0
slew_upper_threshold_pct_fall = 80.0
slew_derate_from_library = 1.0
[liberty.tables]
input_transition_ns = [0.1, 0.2, 0.3, 0.4]
output_load_pf_drive1 = [0.001, 0.01, 0.02, 0.04]
[liberty.limits]
default_max_transition_ns = 0.4
max_capacitance_pf_drive1 = 0.04
default_fanout_load = 1.0
[characterisation]
full_rail_fraction = 0.01
[block.sdc]
output_load_pf = 0.012
driving_cell = "lib__inv_1"
driving_pin = "Y"
[corners.tt_x]
process = "tt"
temperature_c = 25
vdd_v = 3.3
rc = "nom"
use = ["timing"]
[corners.ff_x]
process = "ff"
temperature_c = -40
vdd_v = 3.6
rc = "min"
use = ["timing-hold"]
"#;

    fn t(f: impl Fn(usize, usize) -> f64) -> Vec<Vec<f64>> {
        (0..4).map(|i| (0..4).map(|j| f(i, j)).collect()).collect()
    }

    fn inv() -> CellResult {
        let mut corners = BTreeMap::new();
        corners.insert(
            "tt_x".to_string(),
            CornerResult {
                netlist: "n.spice".into(),
                pins: vec![PinCap { pin: "A".into(), rise_capacitance: 0.002, fall_capacitance: 0.004 }],
                arcs: vec![ArcResult {
                    pin: "A".into(),
                    output: "Y".into(),
                    sense: "negative_unate".into(),
                    side_when_rise: String::new(),
                    side_when_fall: String::new(),
                    side_trials: Vec::new(),
                    when: String::new(),
                    drive: None,
                    timing_type: String::new(),
                    cell_rise: t(|i, j| 0.1 * (i + j) as f64 + 0.05),
                    cell_fall: t(|i, j| 0.05 * (i + j) as f64 + 0.03),
                    // transition = 0.2 everywhere: the chain settles at 0.2 ns -> index_1[1]
                    rise_transition: t(|_, _| 0.2),
                    fall_transition: t(|_, _| 0.2),
                    rise_power: t(|_, _| 0.01),
                    fall_power: t(|_, _| -0.01),
                }],
                leakage: vec![Leak { when: "!A".into(), value_nw: 1.0 }, Leak { when: "A".into(), value_nw: 3.0 }],
                seconds: 1.0,
                transient_runs: 16,
                ..Default::default()
            },
        );
        CellResult {
            cell: CellInfo {
                name: "lib__inv_1".into(),
                short: "inv_1".into(),
                kind: "logic".into(),
                width_sites: 3,
                inputs: vec!["A".into()],
                outputs: vec!["Y".into()],
                functions: vec!["!A".into()],
                power_pins: vec!["VPWR".into(), "VGND".into(), "VPB".into(), "VNB".into()],
                schematic: "inv_1.spice".into(),
                ff: None,
            },
            netlist_kind: "schematic".into(),
            pass_inputs: Vec::new(),
            driver: String::new(),
            corners,
            seconds: 1.0,
            solve_seconds: 0.9,
            load_seconds: 0.05,
            models: "trimmed".into(),
            steps: "tech/char.toml".into(),
            step_scale: 1.0,
            step_policy: "a policy".into(),
            sample: Vec::new(),
        }
    }

    #[test]
    fn liberty_and_verilog_from_results() {
        let spec = Spec::from_text(SPEC).unwrap();
        let corners = spec.lib_corners().unwrap();
        assert_eq!(corners.len(), 1, "the timing-hold corner is not a Liberty corner");
        let lib = crate::liberty::write_liberty(&spec, &corners[0], &[inv()]).unwrap();
        for want in [
            "library (\"lib__tt_x\")",
            "area : 6;",
            "capacitance : 0.003;",
            "cell_leakage_power : 2;",
            "when : \"!A\";",
            "max_capacitance : 0.04;",
            "timing_sense : \"negative_unate\";",
            "index_1 (\"0.1, 0.2, 0.3, 0.4\");",
            "voltage_map (\"VPWR\", 3.3);",
            "pg_type : \"nwell\";",
        ] {
            assert!(lib.contains(want), "{want} not in the Liberty");
        }
        assert_eq!(lib.matches('{').count(), lib.matches('}').count());
        let (i, j, s) = specify_point(&spec, &[inv()], &corners[0]).unwrap();
        assert_eq!((i, j), (1, 1));
        assert!((s - 0.2).abs() < 1e-12);
        let v = write_verilog(&spec, &[inv()]).unwrap();
        assert!(v.contains("(A => Y) = (0.25, 0.13);"), "{v}");
        assert!(v.contains("`else\n    assign Y = ~(A);\n`endif"), "{v}");
        assert!(v.contains("assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? ~(A) : 1'bx;"), "{v}");
        assert!(v.contains("    input VPWR;\n    input VGND;\n    // verilator lint_off UNUSEDSIGNAL\n    input VPB;"), "{v}");
        assert!(!v.contains("inout"), "{v}");
    }

    /// A two-output XOR cell with pass inputs: arcs per sensitising state, as charz.rs writes them.
    fn xor() -> CellResult {
        let mut c = inv();
        c.cell.name = "lib__xor2_1".into();
        c.cell.short = "xor2_1".into();
        c.cell.inputs = vec!["A".into(), "B".into()];
        c.cell.outputs = vec!["X".into(), "Y".into()];
        c.cell.functions = vec!["A^B".into(), "!(A^B)".into()];
        c.pass_inputs = vec!["A".into(), "B".into()];
        c.driver = "lib__inv_1".into();
        let r = c.corners.get_mut("tt_x").unwrap();
        let proto = r.arcs[0].clone();
        r.arcs.clear();
        for (out, pos) in [("X", true), ("Y", false)] {
            for (pin, side) in [("A", "B"), ("B", "A")] {
                for (when, up) in [(format!("!{side}"), pos), (side.to_string(), !pos)] {
                    let mut a = proto.clone();
                    a.pin = pin.into();
                    a.output = out.into();
                    a.when = when;
                    a.sense = if up { "positive_unate" } else { "negative_unate" }.into();
                    a.drive = Some(crate::pass::DriveInfo { floor_rise: 0.07, floor_fall: 0.05, ..Default::default() });
                    r.arcs.push(a);
                }
            }
        }
        r.pins.push(PinCap { pin: "B".into(), rise_capacitance: 0.1, fall_capacitance: 0.1 });
        // the pass inputs' pin capacitance was measured at each output's max_capacitance (the ceiling here)
        r.pin_cap_loads = [("X".to_string(), 0.04), ("Y".to_string(), 0.04)].into_iter().collect();
        r.leakage = (0..4).map(|s| Leak { when: crate::logic::when_string(&c.cell.inputs, &crate::logic::state_vals(2, s)), value_nw: 1.0 }).collect();
        c
    }

    #[test]
    fn two_outputs_and_state_dependent_arcs() {
        let spec = Spec::from_text(SPEC).unwrap();
        let corners = spec.lib_corners().unwrap();
        let lib = crate::liberty::write_liberty(&spec, &corners[0], &[inv(), xor()]).unwrap();
        for want in [
            "function : \"A^B\";",
            "function : \"!(A^B)\";",
            "when : \"!B\";\n                sdf_cond : \"!B\";",
            "related_pin : \"A\";\n                when : \"B\";\n                related_pg_pin",
            "Pass inputs (an input net at a device source or drain of the cell's schematic): lib__xor2_1 A B.",
            "lib__xor2_1: A rise 0.07 fall 0.05 ns, B rise 0.07 fall 0.05 ns. */",
            "with EVERY output loaded at its own max_capacitance of this corner",
            "Loads of the pass inputs' pin capacitance at tt_x (each output's max_capacitance, pF):\n     lib__xor2_1: X 0.04, Y 0.04.",
        ] {
            assert!(lib.contains(want), "{want} not in the Liberty:\n{lib}");
        }
        // pin capacitance measured at another load than the max_capacitance written: the merge stops
        let mut bad = xor();
        bad.corners.get_mut("tt_x").unwrap().pin_cap_loads.insert("Y".into(), 0.1);
        let e = crate::liberty::write_liberty(&spec, &corners[0], &[inv(), bad]).unwrap_err();
        assert!(e.contains("lib__xor2_1 corner tt_x pin Y") && e.contains("measured with 0.1 pF") && e.contains("max_capacitance is 0.04 pF"), "{e}");
        assert_eq!(lib.matches("timing () {").count(), 1 + 8);
        // without a pass-input cell the header keeps its old last line
        let plain = crate::liberty::write_liberty(&spec, &corners[0], &[inv()]).unwrap();
        assert!(plain.contains("no table entry within it exceeds max_transition. */") && !plain.contains("Pass inputs"));
        let v = write_verilog(&spec, &[inv(), xor()]).unwrap();
        for want in [
            "    assign X = (A ^ B);\n    assign Y = ~((A ^ B));\n`endif",
            "assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? ~((A ^ B)) : 1'bx;",
            "if (!B) (A => X) = (0.25, 0.13); // positive_unate",
            "if (A) (B => Y) = (0.25, 0.13); // positive_unate",
            "    X, Y, A, B\n",
        ] {
            assert!(v.contains(want), "{want} not in:\n{v}");
        }
    }

    /// A flip-flop's results as seqchar.rs writes them.
    fn dff() -> CellResult {
        use crate::results::{ConstraintTable, PinPower, PulseWidth, SeqResult, SideTrial, SideValue};
        use crate::spec::FfInfo;
        let mut c = inv();
        c.cell.name = "lib__dfrtp_1".into();
        c.cell.short = "dfrtp_1".into();
        c.cell.kind = "sequential".into();
        c.cell.inputs = vec!["CLK".into(), "D".into(), "RESET_B".into()];
        c.cell.outputs = vec!["Q".into()];
        c.cell.functions = vec!["IQ".into()];
        c.cell.ff = Some(FfInfo { state: vec!["IQ".into(), "IQN".into()], clocked_on: "CLK".into(), next_state: "D".into(), clear: "!RESET_B".into() });
        let r = c.corners.get_mut("tt_x").unwrap();
        let mut e = r.arcs[0].clone();
        e.pin = "CLK".into();
        e.output = "Q".into();
        e.sense = "non_unate".into();
        e.timing_type = "rising_edge".into();
        let mut k = e.clone();
        k.pin = "RESET_B".into();
        k.sense = "positive_unate".into();
        k.timing_type = "clear".into();
        k.side_when_fall = "!CLK".into();
        k.side_trials = vec![SideTrial { when: "!CLK".into(), cell_rise: 0.0, cell_fall: 0.4 }, SideTrial { when: "CLK".into(), cell_rise: 0.0, cell_fall: 0.3 }];
        r.arcs = vec![e, k];
        r.pins = ["CLK", "D", "RESET_B"].iter().map(|p| PinCap { pin: p.to_string(), rise_capacitance: 0.003, fall_capacitance: 0.004 }).collect();
        r.leakage = (0..12).map(|s| Leak { when: format!("state{s}"), value_nw: 0.5 }).collect();
        let t3 = |x: f64| Some(vec![vec![x; 3]; 3]);
        let g = |pin: &str, tt: &str, rise: Option<Vec<Vec<f64>>>, fall: Option<Vec<Vec<f64>>>| ConstraintTable {
            pin: pin.into(),
            related_pin: "CLK".into(),
            timing_type: tt.into(),
            rise_constraint: rise,
            fall_constraint: fall,
            ..Default::default()
        };
        let pp = |pin: &str, when: &str| PinPower { pin: pin.into(), when: when.into(), rise_power: vec![0.01; 4], fall_power: vec![0.02; 4] };
        let pw = |pin: &str, level: &str, a: f64, b: f64| PulseWidth {
            pin: pin.into(),
            level: level.into(),
            value_ns: a.max(b),
            trials: vec![SideValue { when: "x".into(), value_ns: a }, SideValue { when: "y".into(), value_ns: b }],
            ..Default::default()
        };
        r.seq = Some(SeqResult {
            constraint_load_pf: 0.01,
            constraint_index: vec![0.1, 0.3, 0.4],
            pulse_transition_ns: 0.3,
            late_fraction: 0.1,
            rail_fraction: 0.1,
            resolution_ns: 0.001,
            search_limit: 28,
            constraints: vec![
                g("D", "setup_rising", t3(0.11), t3(0.12)),
                g("D", "hold_rising", t3(-0.05), t3(0.03)),
                g("RESET_B", "recovery_rising", t3(0.2), None),
                g("RESET_B", "removal_rising", t3(0.3), None),
            ],
            pulse_widths: vec![pw("CLK", "high", 0.25, 0.29), pw("CLK", "low", 0.34, 0.31), pw("RESET_B", "low", 0.43, 0.38)],
            clock_power: vec![pp("CLK", "!D&!IQ&RESET_B"), pp("CLK", "D&IQ&RESET_B")],
            data_power: vec![pp("D", "")],
            clear_clock_level: "!CLK".into(),
            search_runs: 500,
            leakage_method: "a method".into(),
        });
        c
    }

    #[test]
    fn a_flip_flop_in_the_liberty() {
        let spec = Spec::from_text(SPEC).unwrap();
        let corners = spec.lib_corners().unwrap();
        let lib = crate::liberty::write_liberty(&spec, &corners[0], &[inv(), dff()]).unwrap();
        let cell = &lib[lib.find("cell (\"lib__dfrtp_1\")").unwrap()..];
        for want in [
            "ff (\"IQ\", \"IQN\") {\n            clocked_on : \"CLK\";\n            next_state : \"D\";\n            clear : \"!RESET_B\";\n        }",
            "pin (\"CLK\") {\n            direction : \"input\";\n            clock : true;",
            "min_pulse_width_high : 0.29;",
            "min_pulse_width_low : 0.34;",
            "min_pulse_width_low : 0.43;",
            "when : \"!D&!IQ&RESET_B\";",
            "timing_type : \"setup_rising\";\n                rise_constraint (\"guardcell_constraint_3x3\")",
            "timing_type : \"hold_rising\";",
            "timing_type : \"recovery_rising\";",
            "timing_type : \"removal_rising\";",
            "timing_sense : \"non_unate\";\n                timing_type : \"rising_edge\";",
            "timing_sense : \"positive_unate\";\n                timing_type : \"clear\";\n                cell_fall",
            "function : \"IQ\";",
            "related_pin : \"CLK\";\n                related_pg_pin : \"VPWR\";\n                rise_power (\"power_template_1\")",
        ] {
            assert!(cell.contains(want), "{want} not in:\n{cell}");
        }
        for want in [
            "lu_table_template (\"guardcell_constraint_3x3\") {\n        variable_1 : \"related_pin_transition\";\n        variable_2 : \"constrained_pin_transition\";\n        index_1 (\"0.1, 0.3, 0.4\");",
            "power_lut_template (\"guardcell_pin_power\")",
        ] {
            assert!(lib.contains(want), "{want} not in the Liberty");
        }
        // the header paragraph, its line breaks aside
        let flat = lib.split_whitespace().collect::<Vec<_>>().join(" ");
        for want in [
            "Sequential cells (lib__dfrtp_1)",
            "with 0.01 pF on the output",
            "at most 10 % of the ample-margin CLK->Q",
            "within 10 % of VDD",
            "at most 28 transients per search, to 1 ps",
            "both edges of the pulse at 0.3 ns transition",
            "Leakage states of the sequential cells: a method. */",
        ] {
            assert!(flat.contains(want), "{want} not in the Liberty header");
        }
        assert!(lib.lines().all(|l| l.len() <= 124), "a header line is too long");
        // recovery and removal carry a rise_constraint only; the clear arc no rise tables
        let rec = &cell[cell.find("recovery_rising").unwrap()..cell.find("removal_rising").unwrap()];
        assert!(rec.contains("rise_constraint") && !rec.contains("fall_constraint"), "{rec}");
        let clr = &cell[cell.find("timing_type : \"clear\"").unwrap()..];
        assert!(!clr.contains("cell_rise") && !clr.contains("rise_transition"), "{clr}");
        assert_eq!(lib.matches('{').count(), lib.matches('}').count());
        assert_eq!(cell.matches("leakage_power () {").count(), 12);
        // without a sequential cell none of it
        let plain = crate::liberty::write_liberty(&spec, &corners[0], &[inv()]).unwrap();
        assert!(!plain.contains("guardcell_constraint_3x3") && !plain.contains("Sequential cells"));
        // a sequential cell without [ff]: the error names the file and the key
        let mut bad = dff();
        bad.cell.ff = None;
        let e = crate::liberty::write_liberty(&spec, &corners[0], &[inv(), bad]).unwrap_err();
        assert!(e.contains("cells/dfrtp_1/cell.toml") && e.contains("key ff"), "{e}");
        // results without the sequential part
        let mut bad = dff();
        bad.corners.get_mut("tt_x").unwrap().seq = None;
        let e = crate::liberty::write_liberty(&spec, &corners[0], &[inv(), bad]).unwrap_err();
        assert!(e.contains("lib__dfrtp_1") && e.contains("no sequential results"), "{e}");
        // constraints measured at another index than the spec's
        let mut bad = dff();
        bad.corners.get_mut("tt_x").unwrap().seq.as_mut().unwrap().constraint_index = vec![0.1, 0.2, 0.4];
        assert!(crate::liberty::write_liberty(&spec, &corners[0], &[inv(), bad]).unwrap_err().contains("the spec's index"));
        // the merge's other views go on: the Verilog writer passes a sequential cell to its hook, the CDL takes it
        let v = write_verilog(&spec, &[inv(), dff()]).unwrap();
        assert!(v.contains("module lib__inv_1") && !v.contains("module lib__dfrtp_1"), "{v}");
    }

    #[test]
    fn power_pins_errors_name_the_file_and_key() {
        let mut c = inv().cell;
        c.power_pins = vec!["VPWR".into(), "VDD".into()];
        let e = power_pins(&c).unwrap_err();
        assert!(e.contains("cells/inv_1/cell.toml") && e.contains("power_pins") && e.contains("VDD"), "{e}");
        c.power_pins = vec!["VPWR".into(), "VPB".into(), "VNB".into()];
        let e = power_pins(&c).unwrap_err();
        assert!(e.contains("cells/inv_1/cell.toml: power_pins") && e.contains("VGND"), "{e}");
    }

    #[test]
    fn cdl_devices_are_m_cards_with_bare_models() {
        let p = Path::new("cells/x/x.spice");
        assert_eq!(
            cdl_device("XMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5", p).unwrap(),
            "MMN0 Y A VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5"
        );
        for (bad, why) in [
            ("MN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5", "X instance"),
            ("XR0 a b sky130_fd_pr__res_generic_po w=1 l=1", "not a kit MOSFET"),
            ("XMN0 Y A VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5", "4 terminals"),
            ("XMN0 Y A VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5", "not a kit MOSFET"),
        ] {
            let e = cdl_device(bad, p).unwrap_err();
            assert!(e.contains("cells/x/x.spice") && e.contains(why), "{bad}: {e}");
        }
    }

    #[test]
    fn bilinear_is_exact_on_points_and_linear_between() {
        let i1 = [0.0, 1.0, 2.0];
        let i2 = [0.0, 10.0];
        let tab = vec![vec![0.0, 10.0], vec![1.0, 11.0], vec![2.0, 12.0]];
        assert_eq!(bilinear(&i1, &i2, &tab, 1.0, 10.0), 11.0);
        assert!((bilinear(&i1, &i2, &tab, 1.5, 5.0) - 6.5).abs() < 1e-12);
    }
}
