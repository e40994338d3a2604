//! The sign-off spec (../shared/spec/signoff.toml, or $GUARDCELL_SPEC) and the cells' intent files.
//! Every number the characteriser uses comes from here; nothing is retyped.

use std::path::{Path, PathBuf};

pub type Res<T> = Result<T, String>;

pub struct Spec {
    pub path: PathBuf,
    pub root: toml::Table,
}

#[derive(Clone, Debug)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub temperature_c: f64,
    pub vdd_v: f64,
    pub rc: String,
    pub uses: Vec<String>,
}

fn as_f64(v: &toml::Value) -> Option<f64> {
    match v {
        toml::Value::Float(f) => Some(*f),
        toml::Value::Integer(i) => Some(*i as f64),
        _ => None,
    }
}

impl Spec {
    /// Load the spec: $GUARDCELL_SPEC, else <repo>/../shared/spec/signoff.toml.
    pub fn load(repo: &Path) -> Res<Spec> {
        let path = match std::env::var("GUARDCELL_SPEC") {
            Ok(p) if !p.is_empty() => PathBuf::from(p),
            _ => repo.join("../shared/spec/signoff.toml"),
        };
        let text = std::fs::read_to_string(&path)
            .map_err(|e| format!("spec {}: cannot read: {e}", path.display()))?;
        let root: toml::Table =
            text.parse().map_err(|e| format!("spec {}: not valid TOML: {e}", path.display()))?;
        Ok(Spec { path, root })
    }

    /// A spec from TOML text (tests).
    #[cfg(test)]
    pub fn from_text(text: &str) -> Res<Spec> {
        Ok(Spec { path: PathBuf::from("<text>"), root: text.parse().map_err(|e| format!("{e}"))? })
    }

    pub fn get(&self, key: &str) -> Res<&toml::Value> {
        let mut parts = key.split('.');
        let first = parts.next().unwrap();
        let mut cur = self
            .root
            .get(first)
            .ok_or_else(|| format!("spec {}: missing key {key}", self.path.display()))?;
        for p in parts {
            cur = cur
                .get(p)
                .ok_or_else(|| format!("spec {}: missing key {key}", self.path.display()))?;
        }
        Ok(cur)
    }

    pub fn f64(&self, key: &str) -> Res<f64> {
        as_f64(self.get(key)?)
            .ok_or_else(|| format!("spec {}: key {key} is not a number", self.path.display()))
    }

    pub fn str(&self, key: &str) -> Res<String> {
        self.get(key)?
            .as_str()
            .map(|s| s.to_string())
            .ok_or_else(|| format!("spec {}: key {key} is not a string", self.path.display()))
    }

    pub fn f64_list(&self, key: &str) -> Res<Vec<f64>> {
        let arr = self
            .get(key)?
            .as_array()
            .ok_or_else(|| format!("spec {}: key {key} is not an array", self.path.display()))?;
        arr.iter()
            .map(|v| {
                as_f64(v).ok_or_else(|| {
                    format!("spec {}: key {key} holds a non-number", self.path.display())
                })
            })
            .collect()
    }

    pub fn str_list(&self, key: &str) -> Res<Vec<String>> {
        let arr = self
            .get(key)?
            .as_array()
            .ok_or_else(|| format!("spec {}: key {key} is not an array", self.path.display()))?;
        arr.iter()
            .map(|v| {
                v.as_str().map(|s| s.to_string()).ok_or_else(|| {
                    format!("spec {}: key {key} holds a non-string", self.path.display())
                })
            })
            .collect()
    }

    /// Every corner of the spec, in the spec's order.
    pub fn corners(&self) -> Res<Vec<Corner>> {
        let t = self
            .get("corners")?
            .as_table()
            .ok_or_else(|| format!("spec {}: [corners] is not a table", self.path.display()))?;
        let mut out = Vec::new();
        for name in t.keys() {
            let k = |f: &str| format!("corners.{name}.{f}");
            out.push(Corner {
                name: name.clone(),
                process: self.str(&k("process"))?,
                temperature_c: self.f64(&k("temperature_c"))?,
                vdd_v: self.f64(&k("vdd_v"))?,
                rc: self.str(&k("rc"))?,
                uses: self.str_list(&k("use"))?,
            });
        }
        Ok(out)
    }

    /// The corners a Liberty is written for: those used for "timing", "leakage" or "timing-hold".
    pub fn lib_corners(&self) -> Res<Vec<Corner>> {
        Ok(self
            .corners()?
            .into_iter()
            .filter(|c| c.uses.iter().any(|u| u == "timing" || u == "leakage" || u == "timing-hold"))
            .collect())
    }
}

/// A cell's intent (cells/<cell>/cell.toml).
#[derive(serde::Serialize, serde::Deserialize, Clone, Debug)]
pub struct CellInfo {
    pub short: String,
    pub name: String,
    pub kind: String,
    pub width_sites: u32,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// one Liberty function per output, in the order of `outputs` (empty for tap and fill cells);
    /// cell.toml gives a string for a one-output cell or a table { output = "function" }
    #[serde(default)]
    pub functions: Vec<String>,
    pub power_pins: Vec<String>,
    pub schematic: PathBuf,
    /// a sequential cell's state table (cell.toml [ff], the Liberty ff group); None for every other kind
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub ff: Option<FfInfo>,
}

/// A flip-flop's state table as Liberty's ff group writes it (cells/<cell>/cell.toml [ff]): the two state names, the clock whose rising edge captures, the input captured, the clear
/// condition. What the characteriser supports: clocked_on an input (rising edge), next_state an input, clear one
/// input or its negation ("!RESET_B": active low); no preset.
#[derive(serde::Serialize, serde::Deserialize, Clone, Debug, PartialEq)]
pub struct FfInfo {
    pub state: Vec<String>,
    pub clocked_on: String,
    pub next_state: String,
    pub clear: String,
}

impl FfInfo {
    /// [ff] of a cell.toml: every key present and a string (state a list of two), each naming inputs as the
    /// characteriser supports them; errors name the file and the key.
    pub fn parse(t: Option<&toml::Value>, inputs: &[String], path: &Path) -> Res<FfInfo> {
        let f = path.display();
        let t = t.and_then(|v| v.as_table()).ok_or_else(|| format!("{f}: key ff: a sequential cell needs the table [ff] (state, clocked_on, next_state, clear)"))?;
        for k in t.keys() {
            if !["state", "clocked_on", "next_state", "clear"].contains(&k.as_str()) {
                return Err(format!("{f}: key ff.{k}: not supported (known: state, clocked_on, next_state, clear)"));
            }
        }
        let s = |k: &str| -> Res<String> {
            t.get(k).and_then(|v| v.as_str()).map(|s| s.trim().to_string()).ok_or_else(|| format!("{f}: key ff.{k} missing or not a string"))
        };
        let state: Vec<String> = t
            .get("state")
            .and_then(|v| v.as_array())
            .map(|a| a.iter().filter_map(|v| v.as_str().map(|s| s.to_string())).collect())
            .unwrap_or_default();
        if state.len() != 2 || state[0] == state[1] || state.iter().any(|x| x.is_empty() || inputs.contains(x)) {
            return Err(format!("{f}: key ff.state must be a list of two distinct names that are not inputs, e.g. [\"IQ\", \"IQN\"]"));
        }
        let pin = |k: &str, v: &str| -> Res<()> {
            if inputs.iter().any(|i| i == v) {
                Ok(())
            } else {
                Err(format!("{f}: key ff.{k} = {v:?}: expected one input of {inputs:?} (the characteriser supports a rising-edge clock and one data input)"))
            }
        };
        let clocked_on = s("clocked_on")?;
        pin("clocked_on", &clocked_on)?;
        let next_state = s("next_state")?;
        pin("next_state", &next_state)?;
        let clear = s("clear")?;
        pin("clear", clear.strip_prefix('!').unwrap_or(&clear).trim())?;
        let ff = FfInfo { state, clocked_on, next_state, clear };
        let pins = [&ff.clocked_on, &ff.next_state, &ff.clear_pin().to_string()].map(|x| x.to_string());
        if pins[0] == pins[1] || pins[0] == pins[2] || pins[1] == pins[2] {
            return Err(format!("{f}: key ff: clocked_on, next_state and clear must name three different inputs"));
        }
        if inputs.iter().any(|i| !pins.contains(i)) {
            return Err(format!("{f}: key ff: every input must be the clock, the data or the clear input ({inputs:?})"));
        }
        Ok(ff)
    }

    /// The clear input's name ("RESET_B" of "!RESET_B").
    pub fn clear_pin(&self) -> &str {
        self.clear.strip_prefix('!').unwrap_or(&self.clear).trim()
    }

    /// Is the flop cleared while its clear input is low ("!RESET_B")?
    pub fn clear_active_low(&self) -> bool {
        self.clear.starts_with('!')
    }
}

impl CellInfo {
    pub fn load(repo: &Path, short: &str) -> Res<CellInfo> {
        let dir = repo.join("cells").join(short);
        let path = dir.join("cell.toml");
        let text = std::fs::read_to_string(&path)
            .map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
        let t: toml::Table =
            text.parse().map_err(|e| format!("{}: not valid TOML: {e}", path.display()))?;
        let s = |k: &str| -> Res<String> {
            t.get(k)
                .and_then(|v| v.as_str())
                .map(|s| s.to_string())
                .ok_or_else(|| format!("{}: key {k} missing or not a string", path.display()))
        };
        let l = |k: &str| -> Res<Vec<String>> {
            let a = t
                .get(k)
                .and_then(|v| v.as_array())
                .ok_or_else(|| format!("{}: key {k} missing or not an array", path.display()))?;
            a.iter()
                .map(|v| {
                    v.as_str()
                        .map(|s| s.to_string())
                        .ok_or_else(|| format!("{}: key {k} holds a non-string", path.display()))
                })
                .collect()
        };
        let name = s("name")?;
        let kind = s("kind")?;
        if !["tap", "fill", "logic", "sequential"].contains(&kind.as_str()) {
            return Err(format!("{}: key kind = {kind:?}: expected tap, fill, logic or sequential", path.display()));
        }
        let width_sites = t
            .get("width_sites")
            .and_then(|v| v.as_integer())
            .ok_or_else(|| format!("{}: key width_sites missing or not an integer", path.display()))?
            as u32;
        let outputs = l("outputs")?;
        let inputs = l("inputs")?;
        let ff = if kind == "sequential" { Some(FfInfo::parse(t.get("ff"), &inputs, &path)?) } else { None };
        let functions = match &ff {
            _ if kind == "logic" => output_functions(t.get("function"), &outputs, &inputs).map_err(|e| format!("{}: function: {e}", path.display()))?,
            Some(ff) => {
                // a sequential output is its state (Liberty's function "IQ"): the only form the characteriser measures
                let fs = output_functions(t.get("function"), &outputs, &ff.state).map_err(|e| format!("{}: function: {e}", path.display()))?;
                if outputs.len() != 1 || fs[0].trim() != ff.state[0] {
                    return Err(format!(
                        "{}: function: a sequential cell has one output whose function is the state {:?} (the characteriser supports no other)",
                        path.display(),
                        ff.state[0]
                    ));
                }
                fs
            }
            None => Vec::new(),
        };
        Ok(CellInfo {
            short: short.to_string(),
            schematic: dir.join(format!("{name}.spice")),
            name,
            kind,
            width_sites,
            inputs,
            outputs,
            functions,
            power_pins: l("power_pins")?,
            ff,
        })
    }
}

/// The functions of a logic cell's outputs, in output order, from cell.toml's `function`: a string for a
/// one-output cell, or a table with one string per output (`function = { X = "A^B", Y = "!(A^B)" }`). Each must
/// parse and name only inputs. The error says what is wrong (the caller adds `<file>: function:`).
pub fn output_functions(v: Option<&toml::Value>, outputs: &[String], inputs: &[String]) -> Res<Vec<String>> {
    if outputs.is_empty() {
        return Err("a logic cell needs at least one output".into());
    }
    let fs: Vec<String> = match v {
        None => return Err(format!("missing (a logic cell needs one function per output {outputs:?})")),
        Some(toml::Value::String(s)) => {
            if outputs.len() != 1 {
                return Err(format!(
                    "a string, but the cell has outputs {outputs:?}: give one function per output, \
                     function = {{ {} = \"...\" }}",
                    outputs.join(" = \"...\", ")
                ));
            }
            vec![s.clone()]
        }
        Some(toml::Value::Table(t)) => {
            for k in t.keys() {
                if !outputs.contains(k) {
                    return Err(format!("entry {k} is not an output (outputs {outputs:?})"));
                }
            }
            let mut fs = Vec::new();
            for o in outputs {
                match t.get(o) {
                    Some(toml::Value::String(s)) => fs.push(s.clone()),
                    Some(other) => return Err(format!("entry {o} is {}, not a string", other.type_str())),
                    None => return Err(format!("no entry for output {o} (one function per output {outputs:?})")),
                }
            }
            fs
        }
        Some(other) => return Err(format!("is {}, expected a string or a table of one string per output", other.type_str())),
    };
    for (o, f) in outputs.iter().zip(&fs) {
        let e = crate::logic::parse(f).map_err(|e| format!("output {o}: {e}"))?;
        if let Some(v) = e.vars().into_iter().find(|v| !inputs.contains(v)) {
            return Err(format!("output {o}: {f:?} names {v}, which is not an input {inputs:?}"));
        }
    }
    Ok(fs)
}

impl CellInfo {
    /// The function of output `out` (a logic or sequential cell).
    pub fn function_of(&self, out: &str) -> Res<&str> {
        self.outputs
            .iter()
            .position(|o| o == out)
            .and_then(|k| self.functions.get(k))
            .map(|s| s.as_str())
            .ok_or_else(|| format!("{}: no function for output {out}", self.name))
    }
}

/// Drive number from the cell name's suffix (_1, _2, _4): the table loads and the capacitance ceiling scale with it.
pub fn drive_of(name: &str) -> f64 {
    name.rsplit('_').next().and_then(|s| s.parse::<f64>().ok()).unwrap_or(1.0)
}

/// The repo root: $GUARDCELL_ROOT, else the nearest folder upwards holding cells/ and Cargo.toml.
pub fn repo_root() -> Res<PathBuf> {
    if let Ok(p) = std::env::var("GUARDCELL_ROOT") {
        if !p.is_empty() {
            return Ok(PathBuf::from(p));
        }
    }
    let mut d = std::env::current_dir().map_err(|e| format!("cwd: {e}"))?;
    loop {
        if d.join("cells").is_dir() && d.join("Cargo.toml").is_file() {
            return Ok(d);
        }
        if !d.pop() {
            return Err("cannot find the repo root (a folder with cells/ and Cargo.toml); set GUARDCELL_ROOT".into());
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ff_of(body: &str) -> Res<FfInfo> {
        let t: toml::Table = body.parse().unwrap();
        let inputs: Vec<String> = ["CLK", "D", "RESET_B"].iter().map(|s| s.to_string()).collect();
        FfInfo::parse(t.get("ff"), &inputs, Path::new("cells/x/cell.toml"))
    }

    #[test]
    fn ff_tables_and_their_errors() {
        let good = "[ff]\nstate = [\"IQ\", \"IQN\"]\nclocked_on = \"CLK\"\nnext_state = \"D\"\nclear = \"!RESET_B\"\n";
        let f = ff_of(good).unwrap();
        assert_eq!((f.clear_pin(), f.clear_active_low()), ("RESET_B", true));
        let high = ff_of(&good.replace("\"!RESET_B\"", "\"RESET_B\"")).unwrap();
        assert!(!high.clear_active_low());
        for (body, key) in [
            ("name = 1\n", "key ff:"),
            (&good.replace("clocked_on = \"CLK\"\n", "") as &str, "key ff.clocked_on"),
            (&good.replace("\"CLK\"\nnext", "\"CK\"\nnext"), "key ff.clocked_on"),
            (&good.replace("next_state = \"D\"", "next_state = 1"), "key ff.next_state"),
            (&good.replace("\"!RESET_B\"", "\"!R\""), "key ff.clear"),
            (&good.replace("[\"IQ\", \"IQN\"]", "[\"IQ\"]"), "key ff.state"),
            (&good.replace("[\"IQ\", \"IQN\"]", "[\"IQ\", \"D\"]"), "key ff.state"),
            (&format!("{good}preset = \"!SET_B\"\n"), "key ff.preset"),
            (&good.replace("next_state = \"D\"", "next_state = \"CLK\""), "key ff:"),
        ] {
            let e = ff_of(body).unwrap_err();
            assert!(e.contains("cells/x/cell.toml") && e.contains(key), "{body}: {e}");
        }
    }

    #[test]
    fn a_sequential_intent_loads_with_its_state_as_function() {
        let d = std::env::temp_dir().join(format!("gc-seq-intent-{}", std::process::id()));
        let c = d.join("cells/dfx_1");
        std::fs::create_dir_all(&c).unwrap();
        let body = "name = \"lib__dfx_1\"\nkind = \"sequential\"\nwidth_sites = 32\ninputs = [\"CLK\", \"D\", \"RESET_B\"]\n\
                    outputs = [\"Q\"]\nfunction = \"IQ\"\npower_pins = [\"VPWR\", \"VGND\"]\n\
                    [ff]\nstate = [\"IQ\", \"IQN\"]\nclocked_on = \"CLK\"\nnext_state = \"D\"\nclear = \"!RESET_B\"\n";
        std::fs::write(c.join("cell.toml"), body).unwrap();
        let i = CellInfo::load(&d, "dfx_1").unwrap();
        assert_eq!((i.kind.as_str(), i.functions.clone(), i.ff.as_ref().unwrap().clocked_on.as_str()), ("sequential", vec!["IQ".to_string()], "CLK"));
        for (bad, key) in [
            (body.replace("function = \"IQ\"", "function = \"D\""), "function"),
            (body.replace("function = \"IQ\"", "function = \"IQN\""), "function"),
            (body.split("[ff]").next().unwrap().to_string(), "key ff"),
            (body.replace("kind = \"sequential\"", "kind = \"latch\""), "key kind"),
        ] {
            std::fs::write(c.join("cell.toml"), &bad).unwrap();
            let e = CellInfo::load(&d, "dfx_1").unwrap_err();
            assert!(e.contains("cells/dfx_1/cell.toml") && e.contains(key), "{e}");
        }
        // a logic cell keeps no ff table
        std::fs::write(c.join("cell.toml"), body.replace("kind = \"sequential\"", "kind = \"logic\"").replace("\"IQ\"\npower", "\"D\"\npower")).unwrap();
        assert!(CellInfo::load(&d, "dfx_1").unwrap().ff.is_none());
    }

    #[test]
    fn drive_from_name() {
        assert_eq!(drive_of("guardcell__inv_1"), 1.0);
        assert_eq!(drive_of("guardcell__nand2_4"), 4.0);
    }
}
