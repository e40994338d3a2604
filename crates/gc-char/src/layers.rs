//! The crate's layers (main.rs lists them): netlist reading below the measurement, the Liberty / Verilog / CDL
//! writers on top, `gc-char size` beside the measurement. A module names only modules of the layers it may use;
//! the test reads every source file, so a writer used from below (or a new file in no layer) fails it.

use std::path::Path;

#[derive(Clone, Copy, Debug, PartialEq)]
enum Layer {
    Base,
    Netlist,
    Measure,
    Size,
    Writer,
    Top,
}

const MODULES: &[(&str, Layer)] = &[
    ("spec", Layer::Base),
    ("logic", Layer::Base),
    ("printed", Layer::Base),
    ("worst", Layer::Base),
    ("netlist", Layer::Netlist),
    ("ngspice", Layer::Measure),
    ("models", Layer::Measure),
    ("steps", Layer::Measure),
    ("wave", Layer::Measure),
    ("pass", Layer::Measure),
    ("deck", Layer::Measure),
    ("sim", Layer::Measure),
    ("results", Layer::Measure),
    ("maxcap", Layer::Measure),
    ("charz", Layer::Measure),
    ("search", Layer::Measure),
    ("seqchar", Layer::Measure),
    ("sizing", Layer::Size),
    ("rcexpr", Layer::Size),
    ("liberty", Layer::Writer),
    ("views", Layer::Writer),
    ("main", Layer::Top),
    ("layers", Layer::Top),
];

impl Layer {
    fn may_use(self, other: Layer) -> bool {
        use Layer::*;
        match self {
            Base => other == Base,
            Netlist => matches!(other, Base | Netlist),
            Measure => matches!(other, Base | Netlist | Measure),
            Size => matches!(other, Base | Netlist | Measure | Size),
            Writer => matches!(other, Base | Netlist | Measure | Writer),
            Top => true,
        }
    }
}

fn layer_of(module: &str) -> Option<Layer> {
    MODULES.iter().find(|(m, _)| *m == module).map(|(_, l)| *l)
}

fn ident(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_'
}

/// The crate modules a line of code names: `crate::m`, a path `m::...`, and the names of `crate::{a, b::c}`.
fn named(line: &str) -> Vec<&'static str> {
    let mut out = Vec::new();
    for (m, _) in MODULES {
        let path = format!("{m}::");
        let hit = line.match_indices(&path).any(|(k, _)| !line[..k].chars().next_back().is_some_and(ident))
            || line.match_indices(&format!("crate::{m}")).any(|(k, s)| !line[k + s.len()..].chars().next().is_some_and(ident));
        if hit {
            out.push(*m);
        }
    }
    let mut rest = line;
    while let Some(k) = rest.find("crate::{") {
        let group = &rest[k + "crate::{".len()..];
        let group = &group[..group.find('}').unwrap_or(group.len())];
        for item in group.split(',') {
            let name: String = item.trim().chars().take_while(|c| ident(*c)).collect();
            if let Some((m, _)) = MODULES.iter().find(|(m, _)| *m == name) {
                out.push(*m);
            }
        }
        rest = &rest[k + 1..];
    }
    out.sort_unstable();
    out.dedup();
    out
}

/// Every use of a module that `module`'s layer may not use, as "file:line: ..."; comment lines are skipped.
fn violations(module: &str, text: &str) -> Vec<String> {
    let Some(own) = layer_of(module) else {
        return vec![format!("{module}.rs: in no layer (add it to MODULES in layers.rs and to the list in main.rs)")];
    };
    let mut out = Vec::new();
    for (n, line) in text.lines().enumerate() {
        if line.trim_start().starts_with("//") {
            continue;
        }
        for m in named(line) {
            let theirs = layer_of(m).unwrap();
            if m != module && !own.may_use(theirs) {
                out.push(format!("{module}.rs:{}: the {own:?} layer uses {m} ({theirs:?} layer): {}", n + 1, line.trim()));
            }
        }
    }
    out
}

#[test]
fn no_module_uses_a_layer_above_it() {
    let src = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let mut bad = Vec::new();
    let mut seen = 0;
    for e in std::fs::read_dir(&src).unwrap() {
        let p = e.unwrap().path();
        if p.extension().and_then(|x| x.to_str()) != Some("rs") {
            continue;
        }
        let module = p.file_stem().unwrap().to_str().unwrap().to_string();
        bad.extend(violations(&module, &std::fs::read_to_string(&p).unwrap()));
        seen += 1;
    }
    assert_eq!(seen, MODULES.len(), "every module is in a layer and every layer entry is a file");
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}

#[test]
fn a_writer_used_from_below_is_reported() {
    let bad = |m: &str, t: &str| !violations(m, t).is_empty();
    assert!(bad("charz", "use crate::views::body_lines;\n"));
    assert!(bad("pass", "    for line in crate::views::body_lines(&p, n)? {\n"));
    assert!(bad("charz", "        let c = crate::liberty::output_max_capacitance(spec, n, o, a, s, l)?;\n"));
    assert!(bad("sim", "use crate::liberty;\nfn f() { liberty::num(1.0); }\n"));
    assert!(bad("sizing", "use crate::{logic, views::write_cdl};\n"));
    assert!(bad("netlist", "use crate::pass::Driver;\n"), "netlist reading sits below the measurement");
    assert!(bad("charz", "use crate::sizing::Ctx;\n"), "the characteriser does not use `gc-char size`");
    assert!(bad("newmod", "fn f() {}\n"), "a file in no layer");
    let v = violations("charz", "use crate::spec::Res;\nuse crate::views;\n");
    assert!(v.len() == 1 && v[0].starts_with("charz.rs:2:"), "{v:?}");
    // allowed: downwards, comments, names that only end like a module
    assert!(!bad("liberty", "use crate::results::CellResult;\nuse crate::maxcap::output_max_capacitance;\n"));
    assert!(!bad("charz", "// views::write_cdl reads the same schematic\n/// see liberty.rs\n"));
    assert!(!bad("charz", "let x = myviews::f(); let y = crate::viewsx;\n"));
}
