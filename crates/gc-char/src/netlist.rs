//! Netlist reading, the bottom layer of the characteriser: SPICE logical lines, a subcircuit's ports and device
//! lines, a device card's fields, and which netlist a corner characterises. The measurement modules, the writers
//! and `gc-char size` read netlists only through here.

use std::path::{Path, PathBuf};

use crate::spec::{CellInfo, Corner, Res};

/// SPICE logical lines (continuations joined), each trimmed.
pub fn spice_lines(text: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for raw in text.lines() {
        let t = raw.trim();
        if let Some(rest) = t.strip_prefix('+') {
            if let Some(l) = out.last_mut() {
                l.push(' ');
                l.push_str(rest.trim());
                continue;
            }
        }
        out.push(t.to_string());
    }
    out
}

/// The index of the `.subckt NAME ...` line among logical lines.
pub fn subckt_start(lines: &[String], name: &str) -> Option<usize> {
    lines.iter().position(|l| {
        let w: Vec<&str> = l.split_whitespace().collect();
        w.len() >= 2 && w[0].eq_ignore_ascii_case(".subckt") && w[1].eq_ignore_ascii_case(name)
    })
}

/// The ports of a `.subckt NAME ports...` line (parameters `k=v` left out).
pub fn ports_of(line: &str) -> Vec<String> {
    line.split_whitespace().skip(2).filter(|p| !p.contains('=')).map(String::from).collect()
}

/// The `.subckt NAME ports...` line of a netlist file (continuation lines joined).
pub fn subckt_ports(path: &Path, name: &str) -> Res<Vec<String>> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    let lines = spice_lines(&text);
    match subckt_start(&lines, name) {
        Some(a) => Ok(ports_of(&lines[a])),
        None => Err(format!("{}: no .subckt {name}", path.display())),
    }
}

/// The lines inside `.subckt NAME` ... `.ends` of a netlist file, comments and blank lines left out, words
/// joined by one space. Physical lines: a `+` continuation stays a line of its own.
pub fn body_lines(path: &Path, name: &str) -> Res<Vec<String>> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut inside = false;
    let mut out = Vec::new();
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if w.is_empty() || w[0].starts_with('*') {
            continue;
        }
        if w[0].eq_ignore_ascii_case(".subckt") {
            inside = w.get(1).map(|n| n.eq_ignore_ascii_case(name)).unwrap_or(false);
            continue;
        }
        if w[0].eq_ignore_ascii_case(".ends") {
            if inside {
                return Ok(out);
            }
            continue;
        }
        if inside {
            out.push(w.join(" "));
        }
    }
    Err(format!("{}: .subckt {name} has no .ends", path.display()))
}

/// A device line's fields after its name: `X<name> nets... model k=v...`; the model is the word before the first
/// parameter.
pub struct Card<'a> {
    pub nets: Vec<&'a str>,
    pub model: &'a str,
    pub params: Vec<&'a str>,
}

/// The fields of one device line; None when it has no model name (fewer than two words before a parameter).
pub fn card(line: &str) -> Option<Card<'_>> {
    let w: Vec<&str> = line.split_whitespace().collect();
    let k = w.iter().position(|t| t.contains('=')).unwrap_or(w.len());
    if k < 2 {
        return None;
    }
    Some(Card { nets: w[1..k - 1].to_vec(), model: w[k - 1], params: w[k..].to_vec() })
}

/// The netlist characterised at a corner: the extracted one for the corner's RC (nom as fallback,
/// said on stdout), or the cell's schematic with `schematic`.
pub fn netlist_for(repo: &Path, cell: &CellInfo, corner: &Corner, kind: &str) -> Res<PathBuf> {
    match kind {
        "schematic" => Ok(cell.schematic.clone()),
        "extracted" => {
            let p = repo.join("build/ext").join(&corner.rc).join(format!("{}.spice", cell.name));
            if p.is_file() {
                return Ok(p);
            }
            let nom = repo.join("build/ext/nom").join(format!("{}.spice", cell.name));
            if nom.is_file() {
                println!(
                    "gc-char: {} {}: no build/ext/{} netlist, using build/ext/nom",
                    cell.name, corner.name, corner.rc
                );
                return Ok(nom);
            }
            Err(format!(
                "{} {}: no extracted netlist {} (run the extraction step first, or use --netlist schematic)",
                cell.name,
                corner.name,
                p.display()
            ))
        }
        other if Path::new(other).is_file() => Ok(PathBuf::from(other)),
        other => Err(format!("--netlist {other}: expected extracted, schematic or a netlist file")),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_with_continuations_and_cards() {
        let lines = spice_lines("* c\n.subckt other X\n.ends\n  .SUBCKT c A\n+ B  VGND\n+VPWR Y w=1\n.ends\n");
        let a = subckt_start(&lines, "C").unwrap();
        assert_eq!(ports_of(&lines[a]), ["A", "B", "VGND", "VPWR", "Y"]);
        assert!(subckt_start(&lines, "d").is_none());
        let c = card("XMN0 Y A n0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5").unwrap();
        assert_eq!(c.model, "sky130_fd_pr__nfet_g5v0d10v5");
        assert_eq!(c.nets, ["Y", "A", "n0", "VNB"]);
        assert_eq!(c.params, ["w=0.75", "l=0.5"]);
        assert!(card("R1 a=1").is_none());
    }
}
