//! Cell descriptions: cells/<cell>/cell.toml (intent and, for a static CMOS cell, its drawing plan)
//! and the schematic written as source beside it. The plan says only what a designer decides: the order
//! of the gate columns and which net each diffusion terminal belongs to, on the n and the p row.
//! Device widths come from the schematic; everything the plan implies is checked against it, so a
//! drawn cell is LVS-equal to its schematic by construction (Netgen still checks).
//!
//! ```toml
//! [layout]
//! n = "VGND A Y B VGND"      # terminal gate terminal gate terminal ..., "|" breaks the diffusion
//! p = "VPWR A x B Y"         # the same gates in the same order (they share the poly columns)
//! ```
//!
//! A terminal whose net is a port, or appears at more than one terminal, gets a contact column; a
//! net seen once and internal (the node inside a series stack) is shared diffusion, uncontacted.
//!
//! Optional: `cuts = { "n s0" = 1 }` caps the contact cuts of one terminal (row, slot), and
//! `[layout.route]` (net = ["li1 s1 n p", "met1 t2 s1 g3", ...]) wires the cell as written (crate::route):
//! with it, gates may be on any net and several columns, inputs may be diffusion terminals and device
//! widths may differ along a row.

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

pub const PREFIX: &str = "guardcell__";
pub const GROUND: &str = "VGND";
pub const POWER: &str = "VPWR";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Logic,
    /// a flip-flop or latch: drawn like a logic cell from its plan (with a routing plan)
    Sequential,
    Fill,
    Tap,
}

impl Kind {
    /// Drawn from a [layout] plan by the static generator (logic and sequential cells).
    pub fn drawn(self) -> bool {
        matches!(self, Kind::Logic | Kind::Sequential)
    }
}

/// One device of the schematic (an X card of a g5v0d10v5 subcircuit).
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub n_type: bool,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub w_um: f64,
    pub l_um: f64,
}

/// What lies between two gates (or at a row end) on one row.
#[derive(Debug, Clone, PartialEq)]
pub enum Slot {
    /// one diffusion terminal shared by the gates on both sides
    Single(String),
    /// the diffusion is broken: the left gate's terminal, a gap, the right gate's terminal
    Break(String, String),
}

impl Slot {
    pub fn nets(&self) -> Vec<&str> {
        match self {
            Slot::Single(a) => vec![a.as_str()],
            Slot::Break(a, b) => vec![a.as_str(), b.as_str()],
        }
    }
}

/// One row of the plan: slots[0], gates[0], slots[1], ..., gates[G-1], slots[G].
#[derive(Debug, Clone)]
pub struct Row {
    pub slots: Vec<Slot>,
    /// device width under each gate column (um), from the schematic
    pub w_um: Vec<f64>,
}

impl Row {
    /// The widest device of the row (um); Err for a row with no device.
    pub fn w_max(&self) -> Result<f64, String> {
        Ok(gc_geom::worst::greatest(&self.w_um, "the row's widest device")?)
    }
    /// Do all devices of the row have one width?
    pub fn one_width(&self) -> bool {
        self.w_um.iter().all(|w| (w - self.w_um[0]).abs() < 1e-9)
    }
}

/// A place in the cell's column grid that a route names: `s<k>` the contact column of slot k (0 = left row end),
/// `g<k>` the poly contact column of gate k (1 = leftmost gate). Where a row breaks its diffusion at slot k,
/// `s<k>l` and `s<k>r` are the contact columns of the left and the right piece, and `s<k>` the contact of the
/// row that does not break there (if one does not).
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum ColRef {
    Slot(usize),
    Gate(usize),
    SlotL(usize),
    SlotR(usize),
}

impl std::fmt::Display for ColRef {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            ColRef::Slot(k) => write!(f, "s{k}"),
            ColRef::Gate(k) => write!(f, "g{k}"),
            ColRef::SlotL(k) => write!(f, "s{k}l"),
            ColRef::SlotR(k) => write!(f, "s{k}r"),
        }
    }
}

/// A height on a column: the n or p contact of a slot, the poly contact of a gate, or met1 track k.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Level {
    N,
    P,
    Gate,
    Track(i64),
}

impl std::fmt::Display for Level {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Level::N => write!(f, "n"),
            Level::P => write!(f, "p"),
            Level::Gate => write!(f, "gate"),
            Level::Track(k) => write!(f, "t{k}"),
        }
    }
}

/// One segment of a planned route.
#[derive(Debug, Clone, PartialEq)]
pub enum Seg {
    /// `li1 <col> <level> <level>`: a vertical li1 strip on a column
    Li(ColRef, Level, Level),
    /// `met1 t<k> <col> <col>`: met1 along track k between two columns
    Met1H(i64, ColRef, ColRef),
    /// `met1 <col> t<k> t<k>`: met1 up a column between two tracks
    Met1V(ColRef, i64, i64),
}

/// One route entry as written (for error messages) and its segment.
#[derive(Debug, Clone)]
pub struct RouteSeg {
    pub text: String,
    pub seg: Seg,
}

#[derive(Debug, Clone)]
pub struct Plan {
    /// net driving each gate column, left to right
    pub gates: Vec<String>,
    pub n: Row,
    pub p: Row,
    pub l_um: f64,
    /// nets that get a contact wherever they appear (ports, power, nets at several terminals)
    pub contacted: BTreeSet<String>,
    /// the explicit routing plan `[layout.route]` (net -> segments); None: the generator routes in li1 itself
    pub route: Option<BTreeMap<String, Vec<RouteSeg>>>,
    /// `cuts`: at most this many contact cuts in one terminal's column, (n row?, slot) -> count
    pub cuts: BTreeMap<(bool, usize), usize>,
}

#[derive(Debug, Clone)]
pub struct CellDesc {
    /// folder name (inv_1)
    pub short: String,
    /// cell name (guardcell__inv_1)
    pub name: String,
    pub kind: Kind,
    pub width_sites: i64,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub power_pins: Vec<String>,
    pub file: PathBuf,
    pub schematic: PathBuf,
    pub plan: Option<Plan>,
}

fn err(file: &Path, key: &str, msg: impl AsRef<str>) -> String {
    format!("{}: {}: {}", file.display(), key, msg.as_ref())
}

fn str_list(t: &toml::Table, file: &Path, key: &str) -> Result<Vec<String>, String> {
    let v = t.get(key).ok_or_else(|| err(file, key, "missing"))?;
    let a = v.as_array().ok_or_else(|| err(file, key, "expected a list of strings"))?;
    a.iter().map(|x| x.as_str().map(String::from).ok_or_else(|| err(file, key, "expected a list of strings"))).collect()
}

/// Every cell folder under `dir` (a folder holding cell.toml), sorted by folder name.
pub fn cell_folders(dir: &Path) -> Result<Vec<String>, String> {
    let rd = std::fs::read_dir(dir).map_err(|e| format!("{}: cannot list the cells folder: {e}", dir.display()))?;
    let mut v: Vec<String> = rd
        .filter_map(|e| e.ok())
        .filter(|e| e.path().join("cell.toml").is_file())
        .map(|e| e.file_name().to_string_lossy().into_owned())
        .collect();
    v.sort();
    if v.is_empty() {
        return Err(format!("{}: no cell folders (cells/<cell>/cell.toml)", dir.display()));
    }
    Ok(v)
}

/// The schematic's .subckt ports and X devices (continuation lines joined).
pub fn read_schematic(path: &Path, name: &str) -> Result<(Vec<String>, Vec<Device>), String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    let mut lines: Vec<String> = Vec::new();
    for l in text.lines() {
        let t = l.trim();
        if t.starts_with('*') || t.is_empty() {
            continue;
        }
        if let Some(rest) = t.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.push(' ');
                last.push_str(rest);
                continue;
            }
        }
        lines.push(t.to_string());
    }
    let mut ports = None;
    let mut devs = Vec::new();
    let mut inside = false;
    for l in &lines {
        let w: Vec<&str> = l.split_whitespace().collect();
        let head = w[0].to_ascii_lowercase();
        if head == ".subckt" && w.get(1).map(|s| s.eq_ignore_ascii_case(name)) == Some(true) {
            ports = Some(w[2..].iter().map(|s| s.to_string()).collect::<Vec<_>>());
            inside = true;
        } else if head == ".ends" {
            inside = false;
        } else if inside && head.starts_with('x') {
            if w.len() < 6 {
                return Err(format!("{}: device line `{l}` has fewer than 4 terminals and a model", path.display()));
            }
            let model = w[5];
            let n_type = if model.contains("nfet_g5v0d10v5") {
                true
            } else if model.contains("pfet_g5v0d10v5") {
                false
            } else {
                return Err(format!("{}: device {} is a `{model}`, not a g5v0d10v5 fet", path.display(), w[0]));
            };
            let mut wl = (None, None);
            for p in &w[6..] {
                let (k, v) = p.split_once('=').unwrap_or((p, ""));
                let v: Option<f64> = v.parse().ok();
                match k.to_ascii_lowercase().as_str() {
                    "w" => wl.0 = v,
                    "l" => wl.1 = v,
                    _ => {}
                }
            }
            let (Some(w_um), Some(l_um)) = wl else {
                return Err(format!("{}: device {} needs w= and l= in um", path.display(), w[0]));
            };
            let bulk = if n_type { "VNB" } else { "VPB" };
            if w[4] != bulk {
                return Err(format!("{}: device {}: bulk is {}, expected {bulk}", path.display(), w[0], w[4]));
            }
            devs.push(Device {
                name: w[0].to_string(),
                n_type,
                drain: w[1].to_string(),
                gate: w[2].to_string(),
                source: w[3].to_string(),
                w_um,
                l_um,
            });
        }
    }
    let ports = ports.ok_or_else(|| format!("{}: no .subckt {name}", path.display()))?;
    Ok((ports, devs))
}

/// Parse one row string into slots and gates: "VGND A n0 B Y", with "|" between two terminals.
fn parse_row(file: &Path, key: &str, s: &str) -> Result<(Vec<Slot>, Vec<String>), String> {
    let toks: Vec<&str> = s.split_whitespace().collect();
    let mut slots = Vec::new();
    let mut gates = Vec::new();
    let mut i = 0;
    let term = |i: usize| -> Result<String, String> {
        match toks.get(i) {
            Some(&"|") | None => Err(err(file, key, format!("expected a terminal net at position {} of `{s}`", i + 1))),
            Some(t) => Ok(t.to_string()),
        }
    };
    let first = term(0)?;
    slots.push(Slot::Single(first));
    i += 1;
    while i < toks.len() {
        if toks[i] == "|" {
            // a break: the previous slot's terminal ends its diffusion, the next terminal starts one
            let right = term(i + 1)?;
            let last = slots.pop().unwrap();
            let Slot::Single(left) = last else {
                return Err(err(file, key, format!("two breaks in one slot in `{s}`")));
            };
            if gates.is_empty() {
                return Err(err(file, key, format!("a break before the first gate in `{s}`")));
            }
            slots.push(Slot::Break(left, right));
            i += 2;
            continue;
        }
        gates.push(toks[i].to_string());
        slots.push(Slot::Single(term(i + 1)?));
        i += 2;
    }
    if gates.is_empty() {
        return Err(err(file, key, format!("`{s}` has no gate (terminal gate terminal ...)")));
    }
    if let Some(Slot::Break(..)) = slots.last() {
        return Err(err(file, key, format!("`{s}` ends with a break")));
    }
    Ok((slots, gates))
}

impl CellDesc {
    pub fn load(cells_dir: &Path, short: &str) -> Result<CellDesc, String> {
        let file = cells_dir.join(short).join("cell.toml");
        let text = std::fs::read_to_string(&file).map_err(|e| format!("{}: cannot read: {e}", file.display()))?;
        let t: toml::Table = toml::from_str(&text).map_err(|e| format!("{}: {e}", file.display()))?;
        let name = t.get("name").and_then(|v| v.as_str()).ok_or_else(|| err(&file, "name", "missing or not a string"))?;
        if name != format!("{PREFIX}{short}") {
            return Err(err(&file, "name", format!("`{name}` must be {PREFIX}{short} (the folder name)")));
        }
        let kind = match t.get("kind").and_then(|v| v.as_str()) {
            Some("logic") => Kind::Logic,
            Some("sequential") => Kind::Sequential,
            Some("fill") => Kind::Fill,
            Some("tap") => Kind::Tap,
            other => return Err(err(&file, "kind", format!("{other:?}: expected logic, sequential, fill or tap"))),
        };
        let width_sites = t
            .get("width_sites")
            .and_then(|v| v.as_integer())
            .filter(|w| *w > 0)
            .ok_or_else(|| err(&file, "width_sites", "missing or not a positive integer"))?;
        let schematic = cells_dir.join(short).join(format!("{name}.spice"));
        let mut d = CellDesc {
            short: short.to_string(),
            name: name.to_string(),
            kind,
            width_sites,
            inputs: str_list(&t, &file, "inputs")?,
            outputs: str_list(&t, &file, "outputs")?,
            power_pins: str_list(&t, &file, "power_pins")?,
            file: file.clone(),
            schematic,
            plan: None,
        };
        if kind.drawn() {
            let lay = t
                .get("layout")
                .and_then(|v| v.as_table())
                .ok_or_else(|| err(&file, "layout", "a logic or sequential cell needs a [layout] table with n and p rows"))?;
            d.plan = Some(d.plan_from(lay)?);
        }
        Ok(d)
    }

    /// Check the [layout] rows against the schematic and return the drawing plan.
    fn plan_from(&self, lay: &toml::Table) -> Result<Plan, String> {
        let file = &self.file;
        for k in lay.keys() {
            if !["n", "p", "route", "cuts"].contains(&k.as_str()) {
                return Err(err(file, &format!("layout.{k}"), "unknown key (the plan has n, p, route and cuts)"));
            }
        }
        let row_str = |k: &str| -> Result<String, String> {
            lay.get(k)
                .and_then(|v| v.as_str())
                .map(String::from)
                .ok_or_else(|| err(file, &format!("layout.{k}"), "missing or not a string"))
        };
        let (n_slots, n_gates) = parse_row(file, "layout.n", &row_str("n")?)?;
        let (p_slots, p_gates) = parse_row(file, "layout.p", &row_str("p")?)?;
        if n_gates != p_gates {
            return Err(err(
                file,
                "layout",
                format!("the n and p rows share the gate columns, so their gates must be the same: n {:?}, p {:?}", n_gates, p_gates),
            ));
        }
        let (ports, devs) = read_schematic(&self.schematic, &self.name)?;
        let sch = self.schematic.display().to_string();
        // nets of the schematic
        let mut nets: BTreeSet<String> = ports.iter().cloned().collect();
        for d in &devs {
            nets.extend([d.drain.clone(), d.gate.clone(), d.source.clone()]);
        }
        // without a route plan the generator joins each input to its one gate column itself; with one, any net
        // of the schematic may drive gates (an internal node too), and an input may be a diffusion terminal
        let routed = lay.contains_key("route");
        for g in &n_gates {
            if !nets.contains(g) {
                return Err(err(file, "layout", format!("gate `{g}` is not a net of {sch}")));
            }
            if !routed && !self.inputs.contains(g) {
                return Err(err(
                    file,
                    "layout",
                    format!("gate `{g}` is not an input of the cell ({:?}); gates on other nets need a [layout.route]", self.inputs),
                ));
            }
        }
        // terminal nets: known, power on its own row only
        let mut count: BTreeMap<String, usize> = BTreeMap::new();
        for (key, slots, wrong) in [("layout.n", &n_slots, POWER), ("layout.p", &p_slots, GROUND)] {
            for s in slots.iter() {
                for net in s.nets() {
                    if !nets.contains(net) {
                        return Err(err(file, key, format!("net `{net}` is not a net of {sch}")));
                    }
                    if net == wrong || (!routed && self.inputs.iter().any(|i| i == net)) {
                        return Err(err(file, key, format!("`{net}` cannot be a diffusion terminal on this row")));
                    }
                    *count.entry(net.to_string()).or_default() += 1;
                }
            }
        }
        let mut contacted: BTreeSet<String> = count.iter().filter(|(_, c)| **c > 1).map(|(n, _)| n.clone()).collect();
        contacted.extend(ports.iter().cloned());
        // every gate position is one device of the schematic, and every device is drawn once
        let mut used = vec![false; devs.len()];
        let mut widths: [Vec<f64>; 2] = [vec![], vec![]];
        let mut l_um = None::<f64>;
        for (key, slots, n_type) in [("layout.n", &n_slots, true), ("layout.p", &p_slots, false)] {
            for (k, g) in n_gates.iter().enumerate() {
                let left = match &slots[k] {
                    Slot::Single(a) => a,
                    Slot::Break(_, b) => b,
                };
                let right = match &slots[k + 1] {
                    Slot::Single(a) => a,
                    Slot::Break(a, _) => a,
                };
                let hit = devs.iter().enumerate().position(|(i, d)| {
                    !used[i]
                        && d.n_type == n_type
                        && &d.gate == g
                        && ((&d.drain == left && &d.source == right) || (&d.drain == right && &d.source == left))
                });
                let Some(i) = hit else {
                    return Err(err(
                        file,
                        key,
                        format!(
                            "gate {} `{g}` between {left} and {right} has no {} with that gate and terminals in {sch}",
                            k + 1,
                            if n_type { "nfet" } else { "pfet" }
                        ),
                    ));
                };
                used[i] = true;
                let d = &devs[i];
                let ws = &mut widths[if n_type { 0 } else { 1 }];
                // the generator's own li1 routing assumes one diffusion height per row
                if !routed && !ws.is_empty() && (ws[0] - d.w_um).abs() > 1e-9 {
                    return Err(err(
                        file,
                        key,
                        format!(
                            "{sch}: {} has w={} but the row's devices are w={} (one width per row unless the plan has a [layout.route])",
                            d.name, d.w_um, ws[0]
                        ),
                    ));
                }
                ws.push(d.w_um);
                match l_um {
                    None => l_um = Some(d.l_um),
                    Some(l) if (l - d.l_um).abs() > 1e-9 => {
                        return Err(err(file, key, format!("{sch}: {} has l={} but the others l={l} (one length per cell)", d.name, d.l_um)))
                    }
                    _ => {}
                }
            }
        }
        if let Some(i) = used.iter().position(|u| !u) {
            let d = &devs[i];
            return Err(err(
                file,
                if d.n_type { "layout.n" } else { "layout.p" },
                format!("device {} of {sch} (gate {}, {} - {}) has no gate in the row", d.name, d.gate, d.drain, d.source),
            ));
        }
        let ng = n_gates.len();
        let route = match lay.get("route") {
            None => None,
            Some(v) => {
                let t = v.as_table().ok_or_else(|| err(file, "layout.route", "expected a table: net = [\"segment\", ...]"))?;
                let mut m = BTreeMap::new();
                for (net, segs) in t {
                    let key = format!("layout.route.{net}");
                    if !nets.contains(net) {
                        return Err(err(file, &key, format!("`{net}` is not a net of {sch}")));
                    }
                    let a = segs.as_array().ok_or_else(|| err(file, &key, "expected a list of segments"))?;
                    let mut v = Vec::new();
                    for s in a {
                        let s = s.as_str().ok_or_else(|| err(file, &key, "expected a list of segments (strings)"))?;
                        let seg = parse_seg(s, ng).map_err(|e| err(file, &key, format!("`{s}`: {e}")))?;
                        v.push(RouteSeg { text: s.to_string(), seg });
                    }
                    m.insert(net.clone(), v);
                }
                Some(m)
            }
        };
        let mut cuts = BTreeMap::new();
        if let Some(v) = lay.get("cuts") {
            let t = v.as_table().ok_or_else(|| err(file, "layout.cuts", "expected a table: \"n s0\" = 1"))?;
            for (k, c) in t {
                let key = format!("layout.cuts.\"{k}\"");
                let w: Vec<&str> = k.split_whitespace().collect();
                let (row, slots) = match w.first() {
                    Some(&"n") => (true, &n_slots),
                    Some(&"p") => (false, &p_slots),
                    _ => return Err(err(file, &key, "expected `n s<k>` or `p s<k>`")),
                };
                let k = match w.get(1).map(|s| parse_col(s, ng)) {
                    Some(Ok(ColRef::Slot(k))) if w.len() == 2 => k,
                    _ => return Err(err(file, &key, format!("expected `n s<k>` or `p s<k>` with k from 0 to {ng}"))),
                };
                let net = match &slots[k] {
                    Slot::Single(n) => n,
                    Slot::Break(..) => return Err(err(file, &key, "a cut limit on a diffusion break is not supported")),
                };
                if !contacted.contains(net) {
                    return Err(err(file, &key, format!("`{net}` there is shared diffusion without a contact")));
                }
                let c = c.as_integer().filter(|c| *c > 0).ok_or_else(|| err(file, &key, "expected a positive number of cuts"))?;
                cuts.insert((row, k), c as usize);
            }
        }
        Ok(Plan {
            gates: n_gates,
            n: Row { slots: n_slots, w_um: widths[0].clone() },
            p: Row { slots: p_slots, w_um: widths[1].clone() },
            l_um: l_um.unwrap(),
            contacted,
            route,
            cuts,
        })
    }
}

/// `s<k>` (k = 0..=ng), `s<k>l` / `s<k>r` (the sides of a diffusion break, k = 1..ng-1) or `g<k>` (k = 1..=ng).
fn parse_col(s: &str, ng: usize) -> Result<ColRef, String> {
    let bad = || format!("`{s}` is no column: s0 to s{ng} (slots; s<k>l / s<k>r the sides of a break) or g1 to g{ng} (gates)");
    let (kind, num) = s.split_at(1.min(s.len()));
    let (num, side) = match num.strip_suffix('l') {
        Some(n) => (n, Some(true)),
        None => match num.strip_suffix('r') {
            Some(n) => (n, Some(false)),
            None => (num, None),
        },
    };
    let k: usize = num.parse().map_err(|_| bad())?;
    match (kind, side) {
        ("s", None) if k <= ng => Ok(ColRef::Slot(k)),
        ("s", Some(true)) if k >= 1 && k < ng => Ok(ColRef::SlotL(k)),
        ("s", Some(false)) if k >= 1 && k < ng => Ok(ColRef::SlotR(k)),
        ("g", None) if k >= 1 && k <= ng => Ok(ColRef::Gate(k)),
        _ => Err(bad()),
    }
}

/// `t<k>`: met1 track k (the range is checked against the row template when drawn).
fn parse_track(s: &str) -> Result<i64, String> {
    s.strip_prefix('t').and_then(|n| n.parse().ok()).ok_or_else(|| format!("`{s}` is no met1 track (t1, t2, ...)"))
}

fn parse_level(s: &str, col: ColRef) -> Result<Level, String> {
    let l = match s {
        "n" => Level::N,
        "p" => Level::P,
        "gate" => Level::Gate,
        _ => Level::Track(parse_track(s).map_err(|_| format!("`{s}` is no level (n, p, gate or a track t<k>)"))?),
    };
    match (col, l) {
        (ColRef::Gate(_), Level::N | Level::P) => Err(format!("a gate column has no `{s}` contact (levels: gate, t<k>)")),
        (ColRef::Slot(_) | ColRef::SlotL(_) | ColRef::SlotR(_), Level::Gate) => {
            Err("a slot column has no poly contact (levels: n, p, t<k>)".into())
        }
        _ => Ok(l),
    }
}

/// One route segment: `li1 <col> <level> <level>`, `met1 t<k> <col> <col>` or `met1 <col> t<k> t<k>`.
pub fn parse_seg(s: &str, ng: usize) -> Result<Seg, String> {
    let w: Vec<&str> = s.split_whitespace().collect();
    let usage = "expected `li1 <col> <level> <level>`, `met1 t<k> <col> <col>` or `met1 <col> t<k> t<k>`";
    if w.len() != 4 {
        return Err(usage.into());
    }
    match w[0] {
        "li1" => {
            let c = parse_col(w[1], ng)?;
            let (a, b) = (parse_level(w[2], c)?, parse_level(w[3], c)?);
            if a == b {
                return Err("the two levels are the same".into());
            }
            Ok(Seg::Li(c, a, b))
        }
        "met1" if w[1].starts_with('t') => {
            let (a, b) = (parse_col(w[2], ng)?, parse_col(w[3], ng)?);
            if a == b {
                return Err("the two columns are the same".into());
            }
            Ok(Seg::Met1H(parse_track(w[1])?, a, b))
        }
        "met1" => {
            let c = parse_col(w[1], ng)?;
            let (a, b) = (parse_track(w[2])?, parse_track(w[3])?);
            if a == b {
                return Err("the two tracks are the same".into());
            }
            Ok(Seg::Met1V(c, a, b))
        }
        _ => Err(usage.into()),
    }
}

#[cfg(test)]
mod tests {
    use super::Row;

    #[test]
    fn w_max_is_the_widest_device_in_both_orders() {
        let row = |w: Vec<f64>| Row { slots: Vec::new(), w_um: w };
        assert_eq!(row(vec![0.42, 0.75]).w_max().unwrap(), 0.75);
        assert_eq!(row(vec![0.75, 0.42]).w_max().unwrap(), 0.75);
        assert!(row(vec![]).w_max().is_err(), "a row with no device has no widest");
        assert!(row(vec![0.42, f64::NAN]).w_max().is_err());
    }
}
