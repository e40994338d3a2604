//! Rule-table loader: the committed table loads; each malformed case of tests/cases/rules_*.toml
//! (unknown layer, missing rule, wrong type, duplicate key) stops with an error naming the file
//! and the key.

use std::path::PathBuf;

use gc_geom::Tech;

fn repo() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

#[test]
fn committed_table_loads() {
    let t = Tech::load(repo().join("tech/rules.toml")).expect("tech/rules.toml loads");
    assert_eq!(t.row.site.name, "guardcell_site");
    assert_eq!(t.site_nm(), (480, 4070));
    assert_eq!(t.met1_track_y(0), 185);
    assert_eq!(t.met1_track_y(10), 3885);
    assert_eq!(t.r("gate_length_hv"), 500);
    for r in gc_geom::rules::REQUIRED_RULES {
        assert!(t.rules.contains_key(*r), "{}", r);
    }
}

#[test]
fn unreadable_file_names_the_file() {
    let p = repo().join("tests/cases/no_such_rules.toml");
    let e = Tech::load(&p).unwrap_err();
    assert!(e.to_string().contains("no_such_rules.toml"), "{}", e);
}

struct Case {
    name: String,
    find: String,
    replace: String,
    expect_key: String,
    expect_msg: String,
}

fn cases() -> Vec<Case> {
    let dir = repo().join("tests/cases");
    let mut v = vec![];
    let mut entries: Vec<_> = std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().path()).collect();
    entries.sort();
    for p in entries {
        let name = p.file_name().unwrap().to_string_lossy().to_string();
        if !(name.starts_with("rules_") && name.ends_with(".toml")) {
            continue;
        }
        let t: toml::Table = std::fs::read_to_string(&p).unwrap().parse().unwrap();
        let s = |k: &str| t.get(k).and_then(|v| v.as_str()).unwrap_or_else(|| panic!("{}: no {}", name, k)).to_string();
        v.push(Case { name: name.clone(), find: s("find"), replace: s("replace"), expect_key: s("expect_key"), expect_msg: s("expect_msg") });
    }
    v
}

fn check_case(c: &Case) {
    let base = std::fs::read_to_string(repo().join("tech/rules.toml")).unwrap();
    assert_eq!(base.matches(&c.find).count(), 1, "{}: `find` must occur exactly once in tech/rules.toml", c.name);
    let bad = base.replacen(&c.find, &c.replace, 1);
    // one file per call: tests run in parallel threads
    static SEQ: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let n = SEQ.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("loader-{}-{}", std::process::id(), n));
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(&c.name);
    std::fs::write(&path, bad).unwrap();
    let e = Tech::load(&path).expect_err(&format!("{}: malformed table loaded", c.name));
    let msg = e.to_string();
    assert!(msg.contains(&path.display().to_string()), "{}: error does not name the file: {}", c.name, msg);
    assert_eq!(e.key, c.expect_key, "{}: error names the wrong key: {}", c.name, msg);
    assert!(msg.contains(&c.expect_msg), "{}: unexpected message: {}", c.name, msg);
}

#[test]
fn malformed_tables_stop_with_file_and_key() {
    let cs = cases();
    let kinds = ["unknown_layer", "missing_rule", "wrong_type", "duplicate_key"];
    for k in kinds {
        assert!(cs.iter().any(|c| c.name.contains(k)), "no case for {}", k);
    }
    for c in &cs {
        check_case(c);
    }
}

#[test]
fn unknown_layer() {
    check_case(cases().iter().find(|c| c.name == "rules_unknown_layer.toml").unwrap());
}

#[test]
fn missing_rule() {
    check_case(cases().iter().find(|c| c.name == "rules_missing_rule.toml").unwrap());
}

#[test]
fn wrong_type() {
    check_case(cases().iter().find(|c| c.name == "rules_wrong_type.toml").unwrap());
    check_case(cases().iter().find(|c| c.name == "rules_wrong_type_gds.toml").unwrap());
}

#[test]
fn duplicate_key() {
    check_case(cases().iter().find(|c| c.name == "rules_duplicate_key.toml").unwrap());
    check_case(cases().iter().find(|c| c.name == "rules_duplicate_table.toml").unwrap());
}
