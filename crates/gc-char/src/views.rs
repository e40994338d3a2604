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
use crate::worst;

/// The corner whose Liberty gives the Verilog delays: the Liberty corner of the "tt" process at the
/// lowest temperature (tt_025C_3v30 in the current spec).
pub fn verilog_corner(spec: &Spec) -> Res<Corner> {
    coolest_tt(spec.lib_corners()?)
}

/// The "tt" corner at the lowest temperature, the first on a tie.
fn coolest_tt(corners: Vec<Corner>) -> Res<Corner> {
    let c: Vec<Corner> = corners.into_iter().filter(|c| c.process == "tt").collect();
    worst::least_by(c, |c| c.temperature_c, "spec: the tt corner for the Verilog delays (lowest temperature)")
}

/// The index of the entry of `idx` nearest `x` (the first on a tie).
fn nearest(idx: &[f64], x: f64) -> Res<usize> {
    worst::least_by(0..idx.len(), |k| (idx[*k] - x).abs(), &format!("the index entry nearest {x}"))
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
    let j = nearest(&loads, load)?;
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
    Ok((nearest(&slews, s)?, j, s))
}

/// The Liberty text of one sequential cell at the Verilog corner, as the merge writes it (liberty::write_liberty):
/// its model's specify values are read back from that text, so the Verilog states what the Liberty says.
fn seq_liberty(spec: &Spec, corner: &Corner, c: &CellResult) -> Res<(String, String)> {
    let text = crate::liberty::write_liberty(spec, corner, std::slice::from_ref(c))?;
    Ok((text, format!("the {} Liberty of {}", corner.name, c.name)))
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
    if c.kind == "logic" || c.kind == "sequential" {
        for need in ["VPWR", "VGND"] {
            if !pgs.contains(&need) {
                return Err(format!("{file}: power_pins: a {} cell needs {need}", c.kind));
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
    write_verilog_with(spec, cells, &|c: &CellResult| -> Res<(FfIntent, String, String)> {
        let corner = verilog_corner(spec)?;
        let (text, src) = seq_liberty(spec, &corner, c)?;
        Ok((FfIntent::load(&c.cell)?, text, src))
    })
}

/// Where a sequential cell's [ff] intent, its Liberty text at the Verilog corner and that text's name (for messages)
/// come from.
type SeqSource<'a> = &'a dyn Fn(&CellResult) -> Res<(FfIntent, String, String)>;

/// write_verilog with the sequential cells' source given (the tests give fixtures).
fn write_verilog_with(spec: &Spec, cells: &[CellResult], seq_source: SeqSource) -> Res<String> {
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
    let udp = format!("{}__udp_dff_p_r", spec.str("library.name")?);
    let mut udp_written = false;
    for c in cells {
        let pins: Vec<String> = c.outputs.iter().chain(c.inputs.iter()).cloned().collect();
        let pgs = power_pins(&c.cell)?;
        writeln!(o).unwrap();
        if c.kind == "sequential" {
            if !udp_written {
                write_udp(&mut o, &udp);
                writeln!(o).unwrap();
                udp_written = true;
            }
            let (ff, text, src) = seq_source(c)?;
            let t = seq_timing(&text, &src, &c.cell, &ff, s, loads[j] * crate::spec::drive_of(&c.name))?;
            writeln!(o, "`celldefine").unwrap();
            write_seq_module(&mut o, &c.cell, &ff, &t, &udp, &pgs)?;
            writeln!(o, "endmodule").unwrap();
            writeln!(o, "`endcelldefine").unwrap();
            continue;
        }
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

// ------------------------------------------------------------------------------------------------ sequential cells
// A sequential cell's model: the state is a UDP (rising-edge flop, active-high clear to 0, notifier, power-good),
// its inputs formed from the intent's [ff] table (cells/<cell>/cell.toml, Liberty ff-group syntax); the specify block
// holds the path delays and the timing checks with the values of the cell's group in the Verilog corner's Liberty.
// Yosys reads no UDP and no timing check with a notifier: under `YOSYS` (defined by its read_verilog) the same state
// is a process, which synthesis reads as a blackbox and the formal proofs as the cell's function.

/// The intent's [ff] table of a sequential cell (cells/<cell>/cell.toml; Liberty ff-group syntax).
#[derive(Clone, Debug)]
pub struct FfIntent {
    pub state: String,
    pub state_n: String,
    /// the clock pin, rising edge; "!CLK" for a falling edge
    pub clocked_on: String,
    pub next_state: String,
    /// a pin or its negation ("!RESET_B": the state is 0 while RESET_B = 0); None without a clear
    pub clear: Option<String>,
}

/// A pin or its negation: (pin, true when the expression is the pin itself).
fn pin_or_not(e: &Expr) -> Option<(String, bool)> {
    match e {
        Expr::Var(v) => Some((v.clone(), true)),
        Expr::Not(a) => match a.as_ref() {
            Expr::Var(v) => Some((v.clone(), false)),
            _ => None,
        },
        _ => None,
    }
}

impl FfIntent {
    /// The [ff] table of `file` (its parsed TOML), checked against the cell's pins: errors name file and key.
    pub fn from_table(t: &toml::Table, file: &str, inputs: &[String]) -> Res<FfIntent> {
        let ff = t.get("ff").and_then(|v| v.as_table()).ok_or_else(|| format!("{file}: no [ff] table (a sequential cell needs one)"))?;
        for k in ff.keys() {
            if !["state", "clocked_on", "next_state", "clear"].contains(&k.as_str()) {
                return Err(format!("{file}: ff.{k}: not modelled (the Verilog writer knows state, clocked_on, next_state, clear)"));
            }
        }
        let s = |k: &str| -> Res<String> {
            ff.get(k).and_then(|v| v.as_str()).map(|s| s.to_string()).ok_or_else(|| format!("{file}: ff.{k} missing or not a string"))
        };
        let state: Vec<String> = ff
            .get("state")
            .and_then(|v| v.as_array())
            .map(|a| a.iter().filter_map(|v| v.as_str().map(|s| s.to_string())).collect())
            .unwrap_or_default();
        if state.len() != 2 {
            return Err(format!("{file}: ff.state must be two names [state, inverted state]"));
        }
        let pin_expr = |k: &str, v: &str| -> Res<(String, bool)> {
            let e = logic::parse(v).map_err(|e| format!("{file}: ff.{k}: {e}"))?;
            let (p, pos) = pin_or_not(&e).ok_or_else(|| format!("{file}: ff.{k} = {v:?}: must be an input pin or its negation"))?;
            if !inputs.contains(&p) {
                return Err(format!("{file}: ff.{k} = {v:?}: {p} is not an input {inputs:?}"));
            }
            Ok((p, pos))
        };
        let clocked_on = s("clocked_on")?;
        pin_expr("clocked_on", &clocked_on)?;
        let next_state = s("next_state")?;
        let e = logic::parse(&next_state).map_err(|e| format!("{file}: ff.next_state: {e}"))?;
        if let Some(v) = e.vars().into_iter().find(|v| !inputs.contains(v)) {
            return Err(format!("{file}: ff.next_state = {next_state:?}: {v} is not an input {inputs:?}"));
        }
        let clear = match ff.get("clear") {
            None => None,
            Some(_) => {
                let c = s("clear")?;
                pin_expr("clear", &c)?;
                Some(c)
            }
        };
        Ok(FfIntent { state: state[0].clone(), state_n: state[1].clone(), clocked_on, next_state, clear })
    }

    /// The [ff] table of cells/<cell>/cell.toml under the repo root (spec::repo_root, as the merge finds cells).
    pub fn load(c: &CellInfo) -> Res<FfIntent> {
        let rel = format!("cells/{}/cell.toml", c.short);
        let path = crate::spec::repo_root()?.join(&rel);
        let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
        let t: toml::Table = text.parse().map_err(|e| format!("{rel}: not valid TOML: {e}"))?;
        FfIntent::from_table(&t, &rel, &c.inputs)
    }
}

/// A Liberty group as read here: `kind (args) { name : value; name (args); subgroups }`.
#[derive(Debug, Default)]
pub struct LibGroup {
    pub kind: String,
    pub args: Vec<String>,
    pub attrs: Vec<(String, String)>,
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<LibGroup>,
}

impl LibGroup {
    pub fn attr(&self, k: &str) -> Option<&str> {
        self.attrs.iter().find(|(n, _)| n == k).map(|(_, v)| v.as_str())
    }
    fn complex(&self, k: &str) -> Option<&[String]> {
        self.complex.iter().find(|(n, _)| n == k).map(|(_, v)| v.as_slice())
    }
    fn subs<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a LibGroup> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }
    fn sub(&self, kind: &str, arg: &str) -> Option<&LibGroup> {
        self.groups.iter().find(|g| g.kind == kind && g.args.first().map(|s| s.as_str()) == Some(arg))
    }
}

/// Read Liberty text into its top-level groups (comments, quotes and line continuations as Liberty has them).
pub fn read_liberty_text(text: &str, src: &str) -> Res<Vec<LibGroup>> {
    #[derive(Debug, PartialEq)]
    enum T {
        W(String),
        P(char),
    }
    let cs: Vec<char> = text.chars().collect();
    let mut toks = Vec::new();
    let mut i = 0;
    while i < cs.len() {
        let c = cs[i];
        if c.is_whitespace() || (c == '\\' && i + 1 < cs.len() && (cs[i + 1] == '\n' || cs[i + 1] == '\r')) {
            i += 1;
        } else if c == '/' && cs.get(i + 1) == Some(&'*') {
            let rest: String = cs[i + 2..].iter().collect();
            let end = rest.find("*/").ok_or_else(|| format!("{src}: unterminated comment"))?;
            i += 2 + rest[..end].chars().count() + 2;
        } else if c == '"' {
            let mut j = i + 1;
            let mut s = String::new();
            while j < cs.len() && cs[j] != '"' {
                if cs[j] == '\\' && j + 1 < cs.len() && (cs[j + 1] == '\n' || cs[j + 1] == '\r') {
                    j += 2;
                    continue;
                }
                s.push(cs[j]);
                j += 1;
            }
            if j >= cs.len() {
                return Err(format!("{src}: unterminated string"));
            }
            toks.push(T::W(s));
            i = j + 1;
        } else if "(){}:;,".contains(c) {
            toks.push(T::P(c));
            i += 1;
        } else {
            let mut j = i;
            while j < cs.len() && !cs[j].is_whitespace() && !"(){}:;,\"".contains(cs[j]) {
                j += 1;
            }
            toks.push(T::W(cs[i..j].iter().collect()));
            i = j;
        }
    }
    fn body(toks: &[T], k: &mut usize, src: &str, g: &mut LibGroup) -> Res<()> {
        while *k < toks.len() && toks[*k] != T::P('}') {
            let T::W(name) = &toks[*k] else { return Err(format!("{src}: unexpected {:?} in group {} {:?}", toks[*k], g.kind, g.args)) };
            *k += 1;
            match toks.get(*k) {
                Some(T::P(':')) => {
                    *k += 1;
                    let mut v = Vec::new();
                    while *k < toks.len() && toks[*k] != T::P(';') {
                        if let T::W(w) = &toks[*k] {
                            v.push(w.clone());
                        }
                        *k += 1;
                    }
                    *k += 1;
                    g.attrs.push((name.clone(), v.join(" ")));
                }
                Some(T::P('(')) => {
                    *k += 1;
                    let mut args = Vec::new();
                    while *k < toks.len() && toks[*k] != T::P(')') {
                        if let T::W(w) = &toks[*k] {
                            args.push(w.clone());
                        }
                        *k += 1;
                    }
                    *k += 1;
                    match toks.get(*k) {
                        Some(T::P('{')) => {
                            *k += 1;
                            let mut sub = LibGroup { kind: name.clone(), args, ..Default::default() };
                            body(toks, k, src, &mut sub)?;
                            if toks.get(*k) != Some(&T::P('}')) {
                                return Err(format!("{src}: group {name} not closed"));
                            }
                            *k += 1;
                            g.groups.push(sub);
                        }
                        Some(T::P(';')) => {
                            *k += 1;
                            g.complex.push((name.clone(), args));
                        }
                        _ => g.complex.push((name.clone(), args)),
                    }
                }
                other => return Err(format!("{src}: after {name}: expected ':' or '(', found {other:?}")),
            }
        }
        Ok(())
    }
    let mut root = LibGroup::default();
    let mut k = 0;
    body(&toks, &mut k, src, &mut root)?;
    if k != toks.len() {
        return Err(format!("{src}: unbalanced '}}'"));
    }
    Ok(root.groups)
}

fn nums(v: &str, what: &str) -> Res<Vec<f64>> {
    v.split(',').map(|x| x.trim().parse::<f64>().map_err(|_| format!("{what}: {x:?} is not a number"))).collect()
}

/// The Liberty values a sequential cell's model states, each with where it came from.
#[derive(Debug, Default)]
pub struct SeqTiming {
    /// (output, inverted state, rise, fall) of the clock edge (rising_edge / falling_edge)
    pub clk_paths: Vec<(String, bool, f64, f64)>,
    /// (output, inverted state, delay, "cell_fall" or "cell_rise") of the clear (timing_type clear)
    pub clear_paths: Vec<(String, bool, f64, &'static str)>,
    /// (data pin, setup rise, setup fall, hold rise, hold fall), as the Liberty says (negative values kept)
    pub setup_hold: Vec<(String, f64, f64, f64, f64)>,
    /// (recovery, removal) of the clear's release edge
    pub rec_rem: Option<(f64, f64)>,
    pub width_clk_high: f64,
    pub width_clk_low: f64,
    /// the clear's shortest active pulse
    pub width_clear: Option<f64>,
    /// the points, in words, for the model's comment
    pub points: String,
}

/// The value of a table group (`cell_rise ("tmpl") { values (...) }`) nearest (x1, x2) in its index (its own
/// index_1/index_2, else its template's): (value, index_1 value, index_2 value).
fn table_near(lib: &LibGroup, t: &LibGroup, x1: f64, x2: f64, what: &str) -> Res<(f64, f64, f64)> {
    let tmpl = t.args.first().and_then(|n| lib.sub("lu_table_template", n));
    let idx = |k: &str| -> Res<Vec<f64>> {
        let v = t.complex(k).or_else(|| tmpl.and_then(|g| g.complex(k))).ok_or_else(|| format!("{what}: no {k} (in the table or its template {:?})", t.args))?;
        nums(&v.join(","), &format!("{what} {k}"))
    };
    let (i1, i2) = (idx("index_1")?, idx("index_2")?);
    let rows: Vec<Vec<f64>> =
        t.complex("values").ok_or_else(|| format!("{what}: no values"))?.iter().map(|r| nums(r, &format!("{what} values"))).collect::<Res<_>>()?;
    if rows.len() != i1.len() || rows.iter().any(|r| r.len() != i2.len()) {
        return Err(format!("{what}: values are not {} x {} (index_1 x index_2)", i1.len(), i2.len()));
    }
    let (a, b) = (nearest(&i1, x1)?, nearest(&i2, x2)?);
    Ok((rows[a][b], i1[a], i2[b]))
}

/// Read a sequential cell's timing from its group in the Liberty text of the Verilog corner: clock and clear paths at
/// (transition `s`, load `load`), constraints at related and constrained transition `s`, each the table entry nearest.
/// The ff group must say what the intent says.
pub fn seq_timing(lib_text: &str, src: &str, c: &CellInfo, ff: &FfIntent, s: f64, load: f64) -> Res<SeqTiming> {
    let tops = read_liberty_text(lib_text, src)?;
    let lib = tops.iter().find(|g| g.kind == "library").ok_or_else(|| format!("{src}: no library group"))?;
    let cell = lib.sub("cell", &c.name).ok_or_else(|| format!("{src}: no cell {}", c.name))?;
    let at = format!("{src} cell {}", c.name);
    let g = cell.subs("ff").next().ok_or_else(|| format!("{at}: no ff group (the sequential cell's state)"))?;
    let squash = |s: &str| s.chars().filter(|c| !c.is_whitespace()).collect::<String>();
    let want = [("clocked_on", Some(ff.clocked_on.clone())), ("next_state", Some(ff.next_state.clone())), ("clear", ff.clear.clone())];
    if g.args != [ff.state.clone(), ff.state_n.clone()] {
        return Err(format!("{at}: ff {:?}, the intent's [ff] state is [{:?}, {:?}]", g.args, ff.state, ff.state_n));
    }
    for (k, w) in want {
        let got = g.attr(k).map(squash);
        if got != w.as_deref().map(squash) {
            return Err(format!("{at}: ff {k} is {got:?}, the intent's [ff] {k} is {w:?}"));
        }
    }
    let (clk, clk_rising) = pin_or_not(&logic::parse(&ff.clocked_on)?).ok_or("clocked_on")?;
    let edge = if clk_rising { "rising" } else { "falling" };
    let pin = |p: &str| cell.sub("pin", p).ok_or_else(|| format!("{at}: no pin {p}"));
    fn timing<'a>(at: &str, pg: &'a LibGroup, related: &str, ttype: &str) -> Res<&'a LibGroup> {
        pg.subs("timing")
            .find(|t| t.attr("related_pin") == Some(related) && t.attr("timing_type") == Some(ttype))
            .ok_or_else(|| format!("{at} pin {}: no timing group related_pin {related}, timing_type {ttype}", pg.args.join(",")))
    }
    fn table<'a>(at: &str, t: &'a LibGroup, name: &str, what: &str) -> Res<&'a LibGroup> {
        t.groups.iter().find(|g| g.kind == name).ok_or_else(|| format!("{at} {what}: no {name} table"))
    }
    let attr_f = |pg: &LibGroup, k: &str| -> Res<f64> {
        let v = pg.attr(k).ok_or_else(|| format!("{at} pin {}: no {k}", pg.args.join(",")))?;
        v.parse::<f64>().map_err(|_| format!("{at} pin {}: {k} = {v:?} is not a number", pg.args.join(",")))
    };
    let mut r = SeqTiming::default();
    let (mut p_path, mut p_cons) = ((0.0, 0.0), 0.0);
    for out in &c.outputs {
        let po = pin(out)?;
        let f = po.attr("function").map(squash).unwrap_or_default();
        if f != ff.state && f != ff.state_n {
            return Err(format!("{at} pin {out}: function {f:?} is neither {} nor {}", ff.state, ff.state_n));
        }
        let what = format!("pin {out} {edge}_edge");
        let t = timing(&at, po, &clk, &format!("{edge}_edge"))?;
        let (rise, i1, i2) = table_near(lib, table(&at, t, "cell_rise", &what)?, s, load, &format!("{at} {what} cell_rise"))?;
        let (fall, _, _) = table_near(lib, table(&at, t, "cell_fall", &what)?, s, load, &format!("{at} {what} cell_fall"))?;
        p_path = (i1, i2);
        let inv = f == ff.state_n;
        r.clk_paths.push((out.clone(), inv, rise, fall));
        if let Some(cl) = &ff.clear {
            let (cp, _) = pin_or_not(&logic::parse(cl)?).ok_or("clear")?;
            let t = timing(&at, po, &cp, "clear")?;
            // the clear drives the state to 0: the state output falls, the inverted one rises
            let name = if inv { "cell_rise" } else { "cell_fall" };
            let (v, _, _) = table_near(lib, table(&at, t, name, &format!("pin {out} clear"))?, s, load, &format!("{at} pin {out} clear {name}"))?;
            r.clear_paths.push((out.clone(), inv, v, name));
        }
    }
    let next = logic::parse(&ff.next_state)?;
    for d in next.vars() {
        let pd = pin(&d)?;
        let mut v = Vec::new();
        for (ty, tab) in [("setup", "rise_constraint"), ("setup", "fall_constraint"), ("hold", "rise_constraint"), ("hold", "fall_constraint")] {
            let what = format!("pin {d} {ty}_{edge}");
            let t = timing(&at, pd, &clk, &format!("{ty}_{edge}"))?;
            let (x, i1, _) = table_near(lib, table(&at, t, tab, &what)?, s, s, &format!("{at} {what} {tab}"))?;
            p_cons = i1;
            v.push(x);
        }
        r.setup_hold.push((d.clone(), v[0], v[1], v[2], v[3]));
    }
    let pc = pin(&clk)?;
    r.width_clk_high = attr_f(pc, "min_pulse_width_high")?;
    r.width_clk_low = attr_f(pc, "min_pulse_width_low")?;
    if let Some(cl) = &ff.clear {
        let (cp, pos) = pin_or_not(&logic::parse(cl)?).ok_or("clear")?;
        let pr = pin(&cp)?;
        // the release is the clear pin's edge out of its active level: rising for "!RESET_B"
        let tab = if pos { "fall_constraint" } else { "rise_constraint" };
        let mut v = Vec::new();
        for ty in ["recovery", "removal"] {
            let what = format!("pin {cp} {ty}_{edge}");
            let t = timing(&at, pr, &clk, &format!("{ty}_{edge}"))?;
            v.push(table_near(lib, table(&at, t, tab, &what)?, s, s, &format!("{at} {what} {tab}"))?.0);
        }
        r.rec_rem = Some((v[0], v[1]));
        r.width_clear = Some(attr_f(pr, if pos { "min_pulse_width_high" } else { "min_pulse_width_low" })?);
    }
    r.points = format!(
        "paths at {clk} transition {} ns and load {} pF, constraints at related and constrained transition {} ns \
         (each the table entry nearest the specify transition {} ns and the load {} pF)",
        num(p_path.0),
        num(p_path.1),
        num(p_cons),
        num(s),
        num(load)
    );
    Ok(r)
}

/// The UDP of every sequential model: the state of a rising-edge D flip-flop with an active-high clear to 0, a
/// notifier (any change sets the state to x: a timing check saw a violation) and a power-good input (0: the state
/// is lost, x). An uncertain clock or clear edge keeps the state only where the state already equals both outcomes.
fn write_udp(o: &mut String, name: &str) {
    for l in [
        "`ifndef YOSYS".to_string(),
        format!("// {name}: the state of a rising-edge D flip-flop with an active-high clear to 0 (R), a notifier (any change:"),
        "// a timing check saw a violation, the state goes to x) and power-good PG (0: the state is lost, x).".into(),
        "// verilator lint_off BLKSEQ".into(),
        format!("primitive {name} (Q, D, CLK, R, NOTIFIER, PG);"),
        "    output Q;".into(),
        "    reg Q;".into(),
        "    input D, CLK, R, NOTIFIER, PG;".into(),
        "    table".into(),
        "    //  D    CLK   R     NOTIFIER  PG    : Q : Q+".into(),
        "        ?    ?     ?     ?         0     : ? : x;  // no power".into(),
        "        ?    ?     1     ?         1     : ? : 0;  // clear".into(),
        "        0    r     ?     ?         1     : ? : 0;  // capture 0 (a clear or not: 0)".into(),
        "        1    r     0     ?         1     : ? : 1;  // capture 1".into(),
        "        0    (x1)  ?     ?         1     : 0 : 0;  // an uncertain rising edge that changes nothing".into(),
        "        1    (x1)  0     ?         1     : 1 : 1;".into(),
        "        0    (0x)  ?     ?         1     : 0 : 0;".into(),
        "        1    (0x)  0     ?         1     : 1 : 1;".into(),
        "        ?    (?0)  0     ?         1     : ? : -;  // falling clock: hold".into(),
        "        ?    (1x)  0     ?         1     : ? : -;".into(),
        "        *    b     0     ?         1     : ? : -;  // data changes, clock steady: hold".into(),
        "        ?    b     (?0)  ?         1     : ? : -;  // clear released: hold".into(),
        "        ?    b     (?x)  ?         1     : 0 : 0;  // an uncertain clear while the state is 0".into(),
        "        *    b     x     ?         1     : 0 : 0;".into(),
        "        ?    ?     ?     *         1     : ? : x;  // timing violation".into(),
        "        ?    ?     ?     ?         (?1)  : ? : -;  // power back: the state stays as it was (x)".into(),
        "    endtable".into(),
        "endprimitive".into(),
        "// verilator lint_on BLKSEQ".into(),
        "`endif".into(),
    ] {
        writeln!(o, "{l}").unwrap();
    }
}

/// A non-negative timing-check limit: the model has no delayed signals, so a negative Liberty limit (a window that
/// closes before the reference edge) is written as 0, the side that flags more.
fn limit(x: f64) -> String {
    num(x.max(0.0))
}

/// One sequential cell's module (after its `celldefine`, up to `endmodule`): ports, power, state, specify.
pub fn write_seq_module(o: &mut String, c: &CellInfo, ff: &FfIntent, t: &SeqTiming, udp: &str, pgs: &[&str]) -> Res<()> {
    let (clk, clk_rising) = pin_or_not(&logic::parse(&ff.clocked_on)?).ok_or("clocked_on")?;
    let next = logic::parse(&ff.next_state)?;
    let clear = ff.clear.as_deref().map(|c| -> Res<(String, bool)> { pin_or_not(&logic::parse(c)?).ok_or_else(|| "clear".to_string()) }).transpose()?;
    let pins: Vec<String> = c.outputs.iter().chain(c.inputs.iter()).cloned().collect();
    writeln!(o, "// {}: ff ({}, {}) clocked_on {}, next_state {}, clear {} (cells/{}/cell.toml [ff]);", c.name, ff.state, ff.state_n, ff.clocked_on, ff.next_state, ff.clear.as_deref().unwrap_or("none"), c.short).unwrap();
    writeln!(o, "// specify values from its Liberty group: {}.", t.points).unwrap();
    writeln!(o, "module {} (", c.name).unwrap();
    writeln!(o, "    {}", pins.join(", ")).unwrap();
    writeln!(o, "`ifdef USE_POWER_PINS").unwrap();
    writeln!(o, "    , {}", pgs.join(", ")).unwrap();
    writeln!(o, "`endif").unwrap();
    writeln!(o, ");").unwrap();
    for p in &c.outputs {
        writeln!(o, "    output {p};").unwrap();
    }
    for p in &c.inputs {
        writeln!(o, "    input {p};").unwrap();
    }
    writeln!(o, "`ifdef USE_POWER_PINS").unwrap();
    writeln!(o, "    input VPWR;\n    input VGND;").unwrap();
    let unused: Vec<&&str> = pgs.iter().filter(|p| !["VPWR", "VGND"].contains(p)).collect();
    if !unused.is_empty() {
        writeln!(o, "    // verilator lint_off UNUSEDSIGNAL").unwrap();
        for p in unused {
            writeln!(o, "    input {p};").unwrap();
        }
        writeln!(o, "    // verilator lint_on UNUSEDSIGNAL").unwrap();
    }
    writeln!(o, "    wire pwrgood = (VPWR === 1'b1 && VGND === 1'b0);").unwrap();
    writeln!(o, "`elsif YOSYS").unwrap();
    writeln!(o, "    // the process Yosys reads below needs no power-good without power pins").unwrap();
    writeln!(o, "`else").unwrap();
    writeln!(o, "    wire pwrgood = 1'b1;").unwrap();
    writeln!(o, "`endif").unwrap();
    let clk_v = if clk_rising { clk.clone() } else { format!("~({clk})") };
    writeln!(o, "    wire clk_rise = {clk_v};").unwrap();
    writeln!(o, "    wire next_state = {};", vexpr(&next)).unwrap();
    let clear_v = match &clear {
        None => "1'b0".to_string(),
        Some((p, true)) => p.clone(),
        Some((p, false)) => format!("~({p})"),
    };
    writeln!(o, "    wire clear = {clear_v};").unwrap();
    let st = &ff.state;
    writeln!(o, "`ifdef YOSYS").unwrap();
    writeln!(o, "    // Yosys reads no UDP: the same state as a process").unwrap();
    writeln!(o, "    reg {st};").unwrap();
    writeln!(o, "    always @(posedge clk_rise or posedge clear)").unwrap();
    writeln!(o, "        if (clear) {st} <= 1'b0;").unwrap();
    writeln!(o, "        else {st} <= next_state;").unwrap();
    writeln!(o, "`else").unwrap();
    writeln!(o, "    wire {st};").unwrap();
    writeln!(o, "    // toggled by the timing checks on a violation (a simulator that runs them): the state goes to x").unwrap();
    writeln!(o, "    // verilator lint_off UNDRIVEN").unwrap();
    writeln!(o, "    reg notifier;").unwrap();
    writeln!(o, "    // verilator lint_on UNDRIVEN").unwrap();
    writeln!(o, "    {udp} state ({st}, next_state, clk_rise, clear, notifier, pwrgood);").unwrap();
    writeln!(o, "    // the checks of the clock and the data hold only while the clear is inactive").unwrap();
    writeln!(o, "    // verilator lint_off UNUSEDSIGNAL").unwrap();
    writeln!(o, "    wire not_cleared = ~clear;").unwrap();
    writeln!(o, "    // verilator lint_on UNUSEDSIGNAL").unwrap();
    writeln!(o, "`endif").unwrap();
    // power-aware: x unless VPWR is 1 and VGND is 0, as the logic cells; the plain build is the bare state
    let vals: Vec<(&String, String)> = t.clk_paths.iter().map(|(out, inv, _, _)| (out, if *inv { format!("~{st}") } else { st.clone() })).collect();
    writeln!(o, "`ifdef USE_POWER_PINS").unwrap();
    for (out, val) in &vals {
        writeln!(o, "    assign {out} = pwrgood ? {val} : 1'bx;").unwrap();
    }
    writeln!(o, "`else").unwrap();
    for (out, val) in &vals {
        writeln!(o, "    assign {out} = {val};").unwrap();
    }
    writeln!(o, "`endif").unwrap();
    let ce = if clk_rising { "posedge" } else { "negedge" };
    writeln!(o, "    // verilator lint_off SPECIFYIGN").unwrap();
    writeln!(o, "    specify").unwrap();
    let dsrc = vexpr(&next);
    for (out, inv, rise, fall) in &t.clk_paths {
        let pol = if *inv { "-:" } else { "+:" };
        writeln!(o, "        ({ce} {clk} => ({out} {pol} {dsrc})) = ({}, {}); // {}_edge cell_rise, cell_fall", num(*rise), num(*fall), if clk_rising { "rising" } else { "falling" }).unwrap();
    }
    if let Some((cp, pos)) = &clear {
        let assert_edge = if *pos { "posedge" } else { "negedge" };
        for (out, inv, v, name) in &t.clear_paths {
            // the output follows the clear pin when the pin's asserting edge moves it the same way; the clear moves
            // it one way only, so the other entry repeats the value
            let pol = if !*pos ^ *inv { "+:" } else { "-:" };
            writeln!(o, "        ({assert_edge} {cp} => ({out} {pol} {cp})) = ({}, {}); // clear {name} (the only edge)", num(*v), num(*v)).unwrap();
        }
    }
    writeln!(o, "`ifndef YOSYS").unwrap();
    for (d, su_r, su_f, h_r, h_f) in &t.setup_hold {
        writeln!(o, "        $setuphold({ce} {clk} &&& not_cleared, posedge {d}, {}, {}, notifier); // setup, hold rise_constraint {}, {}", limit(*su_r), limit(*h_r), num(*su_r), num(*h_r)).unwrap();
        writeln!(o, "        $setuphold({ce} {clk} &&& not_cleared, negedge {d}, {}, {}, notifier); // setup, hold fall_constraint {}, {}", limit(*su_f), limit(*h_f), num(*su_f), num(*h_f)).unwrap();
    }
    if let (Some((cp, pos)), Some((rec, rem))) = (&clear, t.rec_rem) {
        let release = if *pos { "negedge" } else { "posedge" };
        writeln!(o, "        $recrem({release} {cp}, {ce} {clk}, {}, {}, notifier); // recovery, removal {}, {}", limit(rec), limit(rem), num(rec), num(rem)).unwrap();
    }
    writeln!(o, "        $width(posedge {clk} &&& not_cleared, {}, 0, notifier); // min_pulse_width_high", limit(t.width_clk_high)).unwrap();
    writeln!(o, "        $width(negedge {clk} &&& not_cleared, {}, 0, notifier); // min_pulse_width_low", limit(t.width_clk_low)).unwrap();
    if let (Some((cp, pos)), Some(w)) = (&clear, t.width_clear) {
        let assert_edge = if *pos { "posedge" } else { "negedge" };
        writeln!(o, "        $width({assert_edge} {cp}, {}, 0, notifier); // {cp} min_pulse_width_{}", limit(w), if *pos { "high" } else { "low" }).unwrap();
    }
    writeln!(o, "`endif").unwrap();
    writeln!(o, "    endspecify").unwrap();
    writeln!(o, "    // verilator lint_on SPECIFYIGN").unwrap();
    Ok(())
}

/// CDL: each cell's schematic (written as source, cells/<cell>/) with *.PININFO (I input, O output, B power). Devices
/// are written as CDL M-cards with the bare model name (`MMN0 Y A VGND VNB nfet_g5v0d10v5 w=0.75 l=0.5`): KLayout's
/// sky130hd LVS deck names its extracted MOS classes so and reads no X-card as a device. Netgen reads them as MOSFETs
/// that the kit's setup equates with Magic's sky130_fd_pr__ devices once flow/netgen/kit_fets.spice is read first.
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

    #[test]
    fn the_verilog_corner_is_the_coolest_tt_in_both_orders() {
        let c = |n: &str, p: &str, t: f64| Corner { name: n.into(), process: p.into(), temperature_c: t, vdd_v: 3.3, rc: "nom".into(), uses: vec!["timing".into()] };
        let (cool, hot, ff) = (c("tt_cool", "tt", 25.0), c("tt_hot", "tt", 125.0), c("ff_cold", "ff", -40.0));
        assert_eq!(coolest_tt(vec![cool.clone(), hot.clone(), ff.clone()]).unwrap().name, "tt_cool");
        assert_eq!(coolest_tt(vec![ff.clone(), hot.clone(), cool.clone()]).unwrap().name, "tt_cool");
        assert!(coolest_tt(vec![ff]).unwrap_err().contains("tt corner"));
    }

    #[test]
    fn nearest_is_the_least_distance_in_both_orders() {
        assert_eq!(nearest(&[0.01, 0.05], 0.03 - 1e-6).unwrap(), 0);
        assert_eq!(nearest(&[0.05, 0.01], 0.03 - 1e-6).unwrap(), 1);
        assert_eq!(nearest(&[0.01, 0.02, 0.05], 0.04).unwrap(), 2);
        assert_eq!(nearest(&[0.05, 0.02, 0.01], 0.04).unwrap(), 0);
        assert!(nearest(&[], 0.04).is_err());
        assert!(nearest(&[0.01, f64::NAN], 0.04).is_err());
    }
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
        let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
        assert_eq!(names, ["ff_x", "tt_x"], "the timing-hold corner is a Liberty corner");
        let corners: Vec<_> = corners.into_iter().filter(|c| c.name == "tt_x").collect();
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
        let corners: Vec<_> = spec.lib_corners().unwrap().into_iter().filter(|c| c.name == "tt_x").collect();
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
        let corners: Vec<Corner> = spec.lib_corners().unwrap().into_iter().filter(|c| c.name == "tt_x").collect();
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
        // the Verilog writer reads the flop's values from this Liberty text: the ones of the fixture (0.11 / 0.12 setup,
        // -0.05 / 0.03 hold, 0.2 / 0.3 recovery / removal, the pulse widths' largest candidates)
        let t: toml::Table = "[ff]\nstate = [\"IQ\", \"IQN\"]\nclocked_on = \"CLK\"\nnext_state = \"D\"\nclear = \"!RESET_B\"\n".parse().unwrap();
        let src = |c: &CellResult| -> Res<(FfIntent, String, String)> {
            Ok((FfIntent::from_table(&t, "fx.toml", &c.inputs)?, crate::liberty::write_liberty(&spec, &corners[0], &[inv(), dff()])?, "written.lib".into()))
        };
        let v = write_verilog_with(&spec, &[inv(), dff()], &src).unwrap();
        for want in [
            "module lib__dfrtp_1",
            "// setup, hold rise_constraint 0.11, -0.05",
            "// setup, hold fall_constraint 0.12, 0.03",
            "// recovery, removal 0.2, 0.3",
            "$width(posedge CLK &&& not_cleared, 0.29, 0, notifier);",
            "$width(negedge CLK &&& not_cleared, 0.34, 0, notifier);",
            "$width(negedge RESET_B, 0.43, 0, notifier);",
        ] {
            assert!(v.contains(want), "{want} not in:\n{v}");
        }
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

    // ---------------------------------------------------------------------------------------- sequential cells
    fn fixtures() -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/fixtures")
    }

    fn fixture_lib() -> String {
        std::fs::read_to_string(fixtures().join("guardcell__tt_025C_3v30_ff.lib")).unwrap()
    }

    fn fixture_intent() -> (CellInfo, toml::Table) {
        let t: toml::Table = std::fs::read_to_string(fixtures().join("dfrtp_1.cell.toml")).unwrap().parse().unwrap();
        let l = |k: &str| -> Vec<String> { t[k].as_array().unwrap().iter().map(|v| v.as_str().unwrap().to_string()).collect() };
        // from the inverter's intent with every field the writer reads replaced (so a field added to CellInfo
        // does not touch this test)
        let mut c = inv().cell;
        c.name = t["name"].as_str().unwrap().into();
        c.short = "dfrtp_1".into();
        c.kind = t["kind"].as_str().unwrap().into();
        c.inputs = l("inputs");
        c.outputs = l("outputs");
        c.functions = vec![t["function"].as_str().unwrap().into()];
        c.power_pins = l("power_pins");
        (c, t)
    }

    /// The specify transition and load of the fixture model (the values lib/guardcell.v's header states for the
    /// logic cells: the driving chain's 0.120048 ns, index_2 0.01 pF).
    const FIX_S: f64 = 0.120048;
    const FIX_LOAD: f64 = 0.01;

    /// The whole fixture model file: what write_verilog writes for a sequential cell, from the fixture Liberty and intent.
    fn fixture_model() -> String {
        let (c, t) = fixture_intent();
        let ff = FfIntent::from_table(&t, "tests/fixtures/dfrtp_1.cell.toml", &c.inputs).unwrap();
        let tm = seq_timing(&fixture_lib(), "tests/fixtures/guardcell__tt_025C_3v30_ff.lib", &c, &ff, FIX_S, FIX_LOAD).unwrap();
        let mut o = String::new();
        writeln!(o, "// TEST FIXTURE, written by gc-char's Verilog writer (crates/gc-char/src/views.rs, test").unwrap();
        writeln!(o, "// sequential_fixture_model) from tests/fixtures/guardcell__tt_025C_3v30_ff.lib (made-up values) and").unwrap();
        writeln!(o, "// tests/fixtures/dfrtp_1.cell.toml, at specify transition {FIX_S} ns and load {FIX_LOAD} pF; do not edit:").unwrap();
        writeln!(o, "// GUARDCELL_UPDATE_FIXTURES=1 cargo test -p gc-char sequential_fixture_model rewrites it.").unwrap();
        writeln!(o, "`timescale 1ns / 1ps").unwrap();
        writeln!(o).unwrap();
        write_udp(&mut o, "guardcell__udp_dff_p_r");
        writeln!(o).unwrap();
        writeln!(o, "`celldefine").unwrap();
        write_seq_module(&mut o, &c, &ff, &tm, "guardcell__udp_dff_p_r", &power_pins(&c).unwrap()).unwrap();
        writeln!(o, "endmodule").unwrap();
        writeln!(o, "`endcelldefine").unwrap();
        o
    }

    #[test]
    fn sequential_fixture_model() {
        let want = fixture_model();
        let path = fixtures().join("guardcell_seq_model.v");
        if std::env::var("GUARDCELL_UPDATE_FIXTURES").is_ok_and(|v| v == "1") {
            std::fs::write(&path, &want).unwrap();
        }
        let have = std::fs::read_to_string(&path).unwrap_or_default();
        assert!(have == want, "{} is not what the writer writes now (GUARDCELL_UPDATE_FIXTURES=1 rewrites it):\n{want}", path.display());
    }

    #[test]
    fn sequential_values_from_the_liberty() {
        let (c, t) = fixture_intent();
        let ff = FfIntent::from_table(&t, "f", &c.inputs).unwrap();
        let tm = seq_timing(&fixture_lib(), "fx", &c, &ff, FIX_S, FIX_LOAD).unwrap();
        // CLK->Q at CLK transition 0.08 (nearest 0.12 of the 7 entries) and 0.01 pF: rise 0.5 + 0.1 s + 3 l, fall 0.45 + 0.08 s + 2.5 l
        let (out, inv, r, f) = &tm.clk_paths[0];
        assert_eq!((out.as_str(), *inv), ("Q", false));
        assert!((r - 0.538).abs() < 1e-9 && (f - 0.4814).abs() < 1e-9, "{r} {f}");
        let (_, _, v, name) = &tm.clear_paths[0];
        assert!((v - 0.341).abs() < 1e-9 && *name == "cell_fall", "{v} {name}");
        // constraints at (0.03, 0.03): the entry nearest 0.12 of (0.03, 0.4, 1.6) on both axes
        assert_eq!(tm.setup_hold, vec![("D".to_string(), 0.21, 0.17, -0.06, 0.03)]);
        assert_eq!(tm.rec_rem, Some((0.12, 0.09)));
        assert_eq!((tm.width_clk_high, tm.width_clk_low, tm.width_clear), (0.31, 0.37, Some(0.27)));
        let m = fixture_model();
        for want in [
            "(posedge CLK => (Q +: D)) = (0.538, 0.4814);",
            "(negedge RESET_B => (Q +: RESET_B)) = (0.341, 0.341);",
            "$setuphold(posedge CLK &&& not_cleared, posedge D, 0.21, 0, notifier); // setup, hold rise_constraint 0.21, -0.06",
            "$setuphold(posedge CLK &&& not_cleared, negedge D, 0.17, 0.03, notifier);",
            "$recrem(posedge RESET_B, posedge CLK, 0.12, 0.09, notifier);",
            "$width(posedge CLK &&& not_cleared, 0.31, 0, notifier);",
            "$width(negedge CLK &&& not_cleared, 0.37, 0, notifier);",
            "$width(negedge RESET_B, 0.27, 0, notifier);",
            "    wire clear = ~(RESET_B);\n",
            "guardcell__udp_dff_p_r state (IQ, next_state, clk_rise, clear, notifier, pwrgood);",
            "`ifdef USE_POWER_PINS\n    assign Q = pwrgood ? IQ : 1'bx;\n`else\n    assign Q = IQ;\n`endif",
            "    always @(posedge clk_rise or posedge clear)",
        ] {
            assert!(m.contains(want), "{want} not in:\n{m}");
        }
    }

    #[test]
    fn sequential_point_is_the_nearest_either_side() {
        // the table entry nearest the point, whichever side of the middle index the point lies
        let (c, t) = fixture_intent();
        let ff = FfIntent::from_table(&t, "f", &c.inputs).unwrap();
        let lib = fixture_lib();
        let lo = seq_timing(&lib, "fx", &c, &ff, 0.3, FIX_LOAD).unwrap(); // nearer 0.4 than 0.03: index 1
        let hi = seq_timing(&lib, "fx", &c, &ff, 1.1, FIX_LOAD).unwrap(); // nearer 1.6 than 0.4: index 2
        assert_eq!(lo.setup_hold[0].1, 0.28);
        assert_eq!(hi.setup_hold[0].1, 0.50);
        assert_eq!(lo.rec_rem, Some((0.21, 0.12)));
        assert_eq!(hi.rec_rem, Some((0.47, 0.06)));
        // the load index: 0.03 pF lies nearer 0.02 than 0.05, 0.04 nearer 0.05
        let a = seq_timing(&lib, "fx", &c, &ff, FIX_S, 0.03).unwrap();
        let b = seq_timing(&lib, "fx", &c, &ff, FIX_S, 0.04).unwrap();
        assert!((a.clk_paths[0].2 - (0.5 + 0.008 + 0.06)).abs() < 1e-9, "{:?}", a.clk_paths);
        assert!((b.clk_paths[0].2 - (0.5 + 0.008 + 0.15)).abs() < 1e-9, "{:?}", b.clk_paths);
        // a negative limit is written as 0 and a positive one as itself, in either order of the pair
        assert_eq!((limit(-0.06), limit(0.03)), ("0".to_string(), "0.03".to_string()));
        assert_eq!((limit(0.03), limit(-0.06)), ("0.03".to_string(), "0".to_string()));
    }

    #[test]
    fn sequential_errors_name_the_file_and_key() {
        let (c, t) = fixture_intent();
        let f = "cells/dfrtp_1/cell.toml";
        let with = |k: &str, v: toml::Value| {
            let mut t2 = t.clone();
            t2["ff"].as_table_mut().unwrap().insert(k.into(), v);
            FfIntent::from_table(&t2, f, &c.inputs).unwrap_err()
        };
        let e = with("clear", "!RESET".into());
        assert!(e.contains(f) && e.contains("ff.clear") && e.contains("RESET is not an input"), "{e}");
        let e = with("clear", "!(RESET_B&D)".into());
        assert!(e.contains("ff.clear") && e.contains("an input pin or its negation"), "{e}");
        let e = with("preset", "!SET_B".into());
        assert!(e.contains("ff.preset") && e.contains("not modelled"), "{e}");
        let e = with("next_state", "D&EN".into());
        assert!(e.contains("ff.next_state") && e.contains("EN is not an input"), "{e}");
        let mut t2 = t.clone();
        t2.remove("ff");
        assert!(FfIntent::from_table(&t2, f, &c.inputs).unwrap_err().contains("no [ff] table"));
        let ff = FfIntent::from_table(&t, f, &c.inputs).unwrap();
        let lib = fixture_lib();
        // a Liberty whose ff group says another clear than the intent
        let bad = lib.replace("clear : \"!RESET_B\";", "clear : \"RESET_B\";");
        let e = seq_timing(&bad, "L", &c, &ff, FIX_S, FIX_LOAD).unwrap_err();
        assert!(e.contains("L cell guardcell__dfrtp_1") && e.contains("ff clear"), "{e}");
        // no ff group; no hold group; no min_pulse_width_low on CLK; a garbled table
        let k = lib.find("ff (\"IQ\", \"IQN\") {").unwrap();
        let end = k + lib[k..].find('}').unwrap() + 1;
        let e = seq_timing(&format!("{}{}", &lib[..k], &lib[end..]), "L", &c, &ff, FIX_S, FIX_LOAD).unwrap_err();
        assert!(e.contains("no ff group"), "{e}");
        let e = seq_timing(&lib.replace("hold_rising", "hold_falling"), "L", &c, &ff, FIX_S, FIX_LOAD).unwrap_err();
        assert!(e.contains("pin D") && e.contains("timing_type hold_rising"), "{e}");
        let e = seq_timing(&lib.replace("min_pulse_width_low : 0.37", "min_pulse_width_lo : 0.37"), "L", &c, &ff, FIX_S, FIX_LOAD).unwrap_err();
        assert!(e.contains("pin CLK") && e.contains("min_pulse_width_low"), "{e}");
        let e = seq_timing(&lib.replacen("\"0.21, 0.26, 0.41\"", "\"0.21, 0.26\"", 1), "L", &c, &ff, FIX_S, FIX_LOAD).unwrap_err();
        assert!(e.contains("setup_rising rise_constraint") && e.contains("3 x 3"), "{e}");
        let e = seq_timing(&lib.replacen("\"0.21, 0.26, 0.41\"", "\"0.21, 0.2x6, 0.41\"", 1), "L", &c, &ff, FIX_S, FIX_LOAD).unwrap_err();
        assert!(e.contains("is not a number"), "{e}");
    }


    #[test]
    fn sequential_cell_in_write_verilog_needs_its_intent_and_ff_group() {
        // write_verilog reads a sequential cell's [ff] table from cells/<cell>/cell.toml and its timing from the
        // Liberty group written for it: either missing stops the merge with the file named
        let spec = Spec::from_text(SPEC).unwrap();
        let mut c = inv();
        c.cell.name = "lib__nosuchff_1".into();
        c.cell.short = "nosuchff_1".into();
        c.cell.kind = "sequential".into();
        let e = write_verilog(&spec, &[inv(), c]).unwrap_err();
        assert!(e.contains("cells/nosuchff_1/cell.toml"), "{e}");
    }


    #[test]
    fn sequential_cells_in_the_whole_file() {
        // the whole file with two sequential cells among the logic cells: the UDP once, before the first of them;
        // each flop's module with its values; the logic cells' modules as before
        let spec = Spec::from_text(SPEC).unwrap();
        let (info, t) = fixture_intent();
        let lib = fixture_lib();
        let seq = |name: &str| {
            let mut c = inv();
            c.cell = info.clone();
            c.cell.name = name.into();
            c
        };
        let lib2 = lib.replace("cell (\"guardcell__dfrtp_1\")", "cell (\"guardcell__dfrtp_2\")");
        let src = |c: &CellResult| -> Res<(FfIntent, String, String)> {
            let text = if c.name.ends_with("_2") { lib2.clone() } else { lib.clone() };
            Ok((FfIntent::from_table(&t, "fx.toml", &c.inputs)?, text, "fx.lib".into()))
        };
        let v = write_verilog_with(&spec, &[inv(), seq("guardcell__dfrtp_1"), xor(), seq("guardcell__dfrtp_2")], &src).unwrap();
        assert_eq!(v.matches("primitive lib__udp_dff_p_r (").count(), 1, "{v}");
        assert!(v.find("primitive lib__udp_dff_p_r").unwrap() < v.find("module guardcell__dfrtp_1").unwrap());
        assert!(v.find("module lib__inv_1").unwrap() < v.find("primitive lib__udp_dff_p_r").unwrap());
        assert_eq!(v.matches("lib__udp_dff_p_r state (IQ, next_state, clk_rise, clear, notifier, pwrgood);").count(), 2);
        // the specify transition of this spec's chain is 0.2 ns: CLK transition 0.2 (index_1[2]); load 0.01 pF x drive
        // (0.5 + 0.1 s + 3 l, 0.45 + 0.08 s + 2.5 l): 0.01 pF for the _1 cell, 0.02 pF for the _2 cell
        assert_eq!(v.matches("(posedge CLK => (Q +: D)) = (0.55, 0.491);").count(), 1, "{v}");
        assert_eq!(v.matches("(posedge CLK => (Q +: D)) = (0.58, 0.516);").count(), 1, "{v}");
        assert!(v.find("= (0.55, 0.491)").unwrap() < v.find("module guardcell__dfrtp_2").unwrap());
        assert!(v.contains("(A => Y) = (0.25, 0.13);") && v.contains("if (!B) (A => X) = (0.25, 0.13); // positive_unate"));
        assert_eq!(v.matches("`celldefine").count(), 4);
        assert_eq!(v.matches("endmodule\n`endcelldefine").count(), 4);
    }

}
