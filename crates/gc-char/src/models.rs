//! A trimmed SPICE model file for one process section of the kit's combined library.
//!
//! The kit's `sky130.lib.spice` section (`.lib tt` ... `.endl tt`) pulls in every device of the
//! process (about 45 000 lines; ngspice takes about 4.7 s to read it). The cells use two devices
//! only, so gc-char writes, at run time into its run folder, a file that holds:
//! - the section's own `.param` / `.option` lines, in order;
//! - an `.include` of every file the section includes that holds only `.param` / `.option`
//!   statements (the corner's parameters_fet/res/cap and models_global), in the section's order;
//! - the `.subckt` ... `.ends` blocks of the wanted devices (the spec's nfet and pfet), copied
//!   from the included file that defines them, at that file's place in the order.
//! Every other include (other devices, corner files with `.include`s of their own) is dropped and
//! named in the file's header. A section, an included file or a device that is missing is a kit
//! error (`nokit`) naming the file.

use std::path::{Path, PathBuf};

use crate::spec::Res;

/// The kit's combined model library: $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice.
pub fn kit_lib() -> Res<PathBuf> {
    let root = std::env::var("PDK_ROOT").unwrap_or_default();
    let pdk = std::env::var("PDK").unwrap_or_else(|_| "sky130A".into());
    let p = PathBuf::from(&root).join(&pdk).join("libs.tech/combined/sky130.lib.spice");
    if root.is_empty() || !p.is_file() {
        return Err(format!("nokit: no SPICE models at {} (PDK_ROOT='{}')", p.display(), root));
    }
    Ok(p)
}

/// Logical SPICE lines (continuations joined), each with the raw lines it came from.
fn logical_lines(text: &str) -> Vec<(String, Vec<&str>)> {
    let mut out: Vec<(String, Vec<&str>)> = Vec::new();
    for raw in text.lines() {
        let t = raw.trim();
        if let Some(rest) = t.strip_prefix('+') {
            if let Some((l, raws)) = out.last_mut() {
                l.push(' ');
                l.push_str(rest);
                raws.push(raw);
                continue;
            }
        }
        out.push((t.to_string(), vec![raw]));
    }
    out
}

fn is_comment(l: &str) -> bool {
    l.is_empty() || l.starts_with('*') || l.starts_with('$')
}

fn keyword(l: &str) -> String {
    l.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
}

/// The path of an `.include` line (quoted or bare), resolved against `dir`.
fn include_path(l: &str, dir: &Path) -> Option<PathBuf> {
    let rest = l.split_once(char::is_whitespace)?.1.trim();
    let p = rest.trim_matches(|c| c == '"' || c == '\'');
    if p.is_empty() {
        return None;
    }
    Some(dir.join(p))
}

fn is_param_or_option(kw: &str) -> bool {
    matches!(kw, ".param" | ".option" | ".options")
}

/// What the trimmer kept and dropped (written into the file's header and printed).
#[derive(Debug, Default)]
pub struct Trimmed {
    pub text: String,
    pub kept: Vec<PathBuf>,
    pub dropped: Vec<PathBuf>,
    /// (device, file it came from, first line, last line)
    pub devices: Vec<(String, PathBuf, usize, usize)>,
}

/// Trim section `process` of `lib` to its parameters, its global models and the `devices` subcircuits.
pub fn trim(lib: &Path, process: &str, devices: &[String]) -> Res<Trimmed> {
    let text = std::fs::read_to_string(lib).map_err(|e| format!("nokit: {}: cannot read: {e}", lib.display()))?;
    let dir = lib.parent().unwrap_or(Path::new("."));
    let lines = logical_lines(&text);
    // the section: `.lib <process>` (one word: a `.lib FILE SECTION` line is a call, not a section) up to `.endl`
    let start = lines.iter().position(|(l, _)| {
        let w: Vec<&str> = l.split_whitespace().collect();
        w.len() == 2 && w[0].eq_ignore_ascii_case(".lib") && w[1].eq_ignore_ascii_case(process)
    });
    let start = start.ok_or_else(|| format!("nokit: {}: no section `.lib {process}`", lib.display()))?;
    let end = lines[start + 1..]
        .iter()
        .position(|(l, _)| keyword(l) == ".endl")
        .map(|k| start + 1 + k)
        .ok_or_else(|| format!("nokit: {}: section `.lib {process}` has no `.endl`", lib.display()))?;
    let mut t = Trimmed::default();
    let mut body: Vec<String> = Vec::new();
    let mut found: Vec<Option<(PathBuf, usize, usize)>> = vec![None; devices.len()];
    for (l, raws) in &lines[start + 1..end] {
        if is_comment(l) {
            continue;
        }
        let kw = keyword(l);
        if is_param_or_option(&kw) {
            body.extend(raws.iter().map(|r| r.to_string()));
            continue;
        }
        if kw != ".include" && kw != ".inc" {
            return Err(format!(
                "nokit: {}: section `.lib {process}` holds `{}`, which the trimmer does not know (only .param, .option, .include)",
                lib.display(),
                l.chars().take(60).collect::<String>()
            ));
        }
        let path = include_path(l, dir).ok_or_else(|| format!("nokit: {}: `{l}` names no file", lib.display()))?;
        let inc = std::fs::read_to_string(&path)
            .map_err(|e| format!("nokit: cannot read {}, included by section `.lib {process}` of {}: {e}", path.display(), lib.display()))?;
        let inc_lines = logical_lines(&inc);
        let params_only = inc_lines.iter().all(|(x, _)| is_comment(x) || is_param_or_option(&keyword(x)));
        if params_only {
            body.push(format!(".include \"{}\"", path.display()));
            t.kept.push(path);
            continue;
        }
        // the wanted subcircuits of this file, copied whole (raw lines, so line numbers are the file's)
        let raw: Vec<&str> = inc.lines().collect();
        let mut any = false;
        // its top-level .param/.option lines too (none in sky130A's models_fet.spice): a subcircuit may read them
        let mut top: Vec<String> = Vec::new();
        let mut depth = 0i32;
        for (x, xr) in &inc_lines {
            match keyword(x).as_str() {
                ".subckt" => depth += 1,
                ".ends" => depth -= 1,
                k if depth == 0 && is_param_or_option(k) => top.extend(xr.iter().map(|r| r.to_string())),
                _ => {}
            }
        }
        let at = body.len();
        for (k, dev) in devices.iter().enumerate() {
            if found[k].is_some() {
                continue;
            }
            let Some(a) = raw.iter().position(|r| {
                let w: Vec<&str> = r.split_whitespace().collect();
                w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1].eq_ignore_ascii_case(dev)
            }) else {
                continue;
            };
            let b = raw[a + 1..]
                .iter()
                .position(|r| keyword(r.trim()) == ".ends" || keyword(r.trim()) == ".subckt")
                .map(|k| a + 1 + k)
                .filter(|&b| keyword(raw[b].trim()) == ".ends")
                .ok_or_else(|| format!("nokit: {}: .subckt {dev} (line {}) has no .ends before the next .subckt", path.display(), a + 1))?;
            body.push(format!("* {dev}: {} lines {}-{}", path.display(), a + 1, b + 1));
            body.extend(raw[a..=b].iter().map(|r| r.to_string()));
            found[k] = Some((path.clone(), a + 1, b + 1));
            any = true;
        }
        if any {
            if !top.is_empty() {
                body.splice(at..at, std::iter::once(format!("* top-level parameters of {}", path.display())).chain(top));
            }
        } else {
            t.dropped.push(path);
        }
    }
    let missing: Vec<&str> = devices.iter().zip(&found).filter(|(_, f)| f.is_none()).map(|(d, _)| d.as_str()).collect();
    if !missing.is_empty() {
        return Err(format!(
            "nokit: {}: no .subckt {} in the files that section `.lib {process}` includes",
            lib.display(),
            missing.join(", ")
        ));
    }
    for (d, f) in devices.iter().zip(found) {
        let (p, a, b) = f.unwrap();
        t.devices.push((d.clone(), p, a, b));
    }
    let mut o = vec![
        format!("* Trimmed by gc-char from section `.lib {process}` of {}", lib.display()),
        "* (run-time copy, regenerated on every run): the section's .param/.option lines, its parameter-only".to_string(),
        format!("* includes and the subcircuits {} only.", devices.join(", ")),
    ];
    for p in &t.kept {
        o.push(format!("* kept: {}", p.display()));
    }
    for p in &t.dropped {
        o.push(format!("* dropped: {}", p.display()));
    }
    o.extend(body);
    t.text = o.join("\n") + "\n";
    Ok(t)
}

/// Write the trimmed model file for `process` as `dir/models_<process>.spice`.
pub fn write_trimmed(lib: &Path, process: &str, devices: &[String], dir: &Path) -> Res<PathBuf> {
    let t = trim(lib, process, devices)?;
    std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
    let p = dir.join(format!("models_{process}.spice"));
    // written aside and renamed: another run of the same cell may be reading the file
    let tmp = dir.join(format!(".models_{process}.spice.{}", std::process::id()));
    std::fs::write(&tmp, &t.text).map_err(|e| format!("{}: {e}", tmp.display()))?;
    std::fs::rename(&tmp, &p).map_err(|e| format!("{}: {e}", p.display()))?;
    Ok(p)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit(dir: &Path, section: &str) -> PathBuf {
        std::fs::create_dir_all(dir.join("c")).unwrap();
        std::fs::write(dir.join("c/params.spice"), "* p\n.param a=1\n+ b=2\n").unwrap();
        std::fs::write(
            dir.join("c/fets.spice"),
            "* f\n.subckt other d g s b\n.ends\n.subckt nf d g s b\n.param x = {a}\nM1 d g s b m\n.ends nf\n.subckt pf d g s b\n.ends pf\n",
        )
        .unwrap();
        std::fs::write(dir.join("c/bjt.spice"), ".subckt q c b e\n.ends\n").unwrap();
        let lib = dir.join("lib.spice");
        std::fs::write(
            &lib,
            format!(".lib {section}\n.param s=0\n.include c/params.spice\n.include \"c/fets.spice\"\n.include c/bjt.spice\n.endl {section}\n"),
        )
        .unwrap();
        lib
    }

    fn tmp(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("gc-char-models-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        d
    }

    #[test]
    fn keeps_params_and_wanted_subckts_only() {
        let d = tmp("ok");
        let lib = kit(&d, "tt");
        let t = trim(&lib, "tt", &["nf".into(), "pf".into()]).unwrap();
        assert!(t.text.contains(".param s=0"));
        assert!(t.text.contains(&format!(".include \"{}\"", d.join("c/params.spice").display())));
        assert!(t.text.contains(".subckt nf d g s b\n.param x = {a}\nM1 d g s b m\n.ends nf"));
        assert!(t.text.contains(".subckt pf d g s b\n.ends pf"));
        assert!(!t.text.contains("other") && !t.text.contains(".subckt q"));
        assert_eq!(t.dropped, vec![d.join("c/bjt.spice")]);
        let _ = std::fs::remove_dir_all(&d);
    }

    #[test]
    fn missing_section_or_device_is_nokit() {
        let d = tmp("bad");
        let lib = kit(&d, "tt");
        let e = trim(&lib, "ss", &["nf".into()]).unwrap_err();
        assert!(e.starts_with("nokit") && e.contains("lib.spice") && e.contains(".lib ss"), "{e}");
        let e = trim(&lib, "tt", &["nf".into(), "zz".into()]).unwrap_err();
        assert!(e.starts_with("nokit") && e.contains("zz"), "{e}");
        let _ = std::fs::remove_dir_all(&d);
    }
}
