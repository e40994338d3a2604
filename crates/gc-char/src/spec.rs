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
        if !["tap", "fill", "logic"].contains(&kind.as_str()) {
            return Err(format!("{}: key kind = {kind:?}: expected tap, fill or logic", path.display()));
        }
        let width_sites = t
            .get("width_sites")
            .and_then(|v| v.as_integer())
            .ok_or_else(|| format!("{}: key width_sites missing or not an integer", path.display()))?
            as u32;
        let outputs = l("outputs")?;
        let inputs = l("inputs")?;
        let functions = if kind == "logic" {
            output_functions(t.get("function"), &outputs, &inputs).map_err(|e| format!("{}: function: {e}", path.display()))?
        } else {
            Vec::new()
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
    /// The function of output `out` (a logic cell).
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

    #[test]
    fn drive_from_name() {
        assert_eq!(drive_of("guardcell__inv_1"), 1.0);
        assert_eq!(drive_of("guardcell__nand2_4"), 4.0);
    }
}
