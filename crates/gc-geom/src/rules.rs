//! Rule-table loader: tech/rules.toml -> [`Tech`].
//!
//! The table is parsed field by field from a `toml::Table` so that every error names the file and the
//! full key (`rules.poly_space.value`, `layers.diff.gds`, ...): a syntax error or duplicate key,
//! a value of the wrong type, an unknown key, a rule or row entry that is missing, or a layer
//! name that is not in `[layers]`/`[derived]`.

use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use toml::{Table, Value};

/// Rules the generators rely on: the loader stops if one of them is missing.
pub const REQUIRED_RULES: &[&str] = &[
    "nwell_width", "nwell_space", "hvnwell_space", "diff_width_hv", "tap_width", "diff_space_hv",
    "difftap_space", "ndiff_ptap_space_hv", "pdiff_ptap_space_hv", "nwell_encl_pdiff_hv",
    "nwell_space_ndiff_hv", "nwell_encl_ntap_hv", "nwell_space_ptap_hv", "hvi_encl_difftap",
    "ndiff_across_ptap_hv", "hvi_width", "hvntm_width", "hvntm_space", "hvntm_space_ptap",
    "poly_width", "poly_space", "gate_length_hv", "gate_width", "poly_endcap", "diff_ext_gate",
    "gate_space_tap", "licon_size", "licon_space", "diff_encl_licon", "diff_encl_licon2",
    "tap_encl_licon2", "poly_encl_licon", "poly_encl_licon2", "licon_space_gate",
    "polylicon_space_diff", "polylicon_space_pdiff", "npc_encl_polylicon", "npc_space_difflicon",
    "npc_width", "npc_space", "npc_space_gate", "nsdm_width", "nsdm_space", "psdm_width",
    "psdm_space", "nsdm_encl_difftap", "psdm_encl_difftap", "li_width", "li_space",
    "li_encl_licon2", "li_area", "mcon_size", "mcon_space", "met1_width", "met1_space",
    "met1_encl_mcon", "met1_encl_mcon2", "met1_area", "via1_size", "via1_space", "met1_encl_via1",
    "met1_encl_via1_2", "latchup_ptap", "latchup_ntap",
];

/// Layers the generators draw on: the loader stops if one of them is missing.
pub const REQUIRED_LAYERS: &[&str] = &[
    "nwell", "pwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via1", "met2", "hvi",
    "hvntm", "nsdm", "psdm", "npc", "prBoundary",
];

const RULE_KINDS: &[&str] = &[
    "width", "space", "separation", "enclosure", "enclosure2", "extension", "exact", "area",
    "gate_length", "gate_width", "inside", "latchup", "space_across",
];
const CHECKERS: &[&str] = &["magic", "mr", "lydrc", "table"];

#[derive(Debug, Clone)]
pub struct TechError {
    pub file: PathBuf,
    pub key: String,
    pub msg: String,
}

impl fmt::Display for TechError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: key `{}`: {}", self.file.display(), self.key, self.msg)
    }
}
impl std::error::Error for TechError {}

#[derive(Debug, Clone)]
pub struct Meta {
    pub kit: String,
    pub dbu_um: f64,
    pub grid_um: f64,
    pub magic_scale: i64,
}

#[derive(Debug, Clone)]
pub struct Layer {
    pub name: String,
    pub gds: Option<(i16, i16)>,
    pub pin: Option<(i16, i16)>,
    pub label: Option<(i16, i16)>,
    pub magic: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Rule {
    pub id: String,
    pub kit: String,
    pub value: f64,
    pub kind: String,
    pub a: String,
    pub b: Option<String>,
    pub checked_by: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Site {
    pub name: String,
    pub width: f64,
    pub height: f64,
    pub class: String,
    pub symmetry: String,
}

#[derive(Debug, Clone)]
pub struct Track {
    pub direction: String,
    pub pitch: f64,
    pub offset: f64,
}

#[derive(Debug, Clone)]
pub struct Rails {
    pub layer: String,
    pub width: f64,
    pub li_layer: String,
    pub li_width: f64,
    pub via_layer: String,
    pub vgnd_y: f64,
    pub vpwr_y: f64,
    pub met1_tracks: (i64, i64),
}

#[derive(Debug, Clone)]
pub struct Pins {
    pub layer: String,
    pub tracks: (i64, i64),
    pub x_track_layer: String,
    pub width: f64,
    pub height: f64,
}

#[derive(Debug, Clone)]
pub struct RowTemplate {
    pub site: Site,
    pub tracks: BTreeMap<String, Track>,
    pub rails: Rails,
    pub pins: Pins,
    pub nwell_y: f64,
    pub nwell_side_ext: f64,
    pub nwell_top_ext: f64,
    pub hvi_side_ext: f64,
    pub hvi_top_ext: f64,
    pub hvi_bottom_ext: f64,
    pub implant_y: f64,
    pub tap_psdm_top: f64,
    pub tap_nsdm_bottom: f64,
    pub hvntm_top: f64,
    pub hvntm_side_ext: f64,
}

#[derive(Debug, Clone)]
pub struct TapPolicy {
    pub cell: String,
    pub width_sites: i64,
    pub lu_distance_um: f64,
    pub lu_dy_um: f64,
    pub max_pitch_um: f64,
    pub row_ends: bool,
}

#[derive(Debug, Clone)]
pub struct Tech {
    pub file: PathBuf,
    pub meta: Meta,
    pub layers: BTreeMap<String, Layer>,
    pub derived: BTreeMap<String, String>,
    pub rules: BTreeMap<String, Rule>,
    pub row: RowTemplate,
    pub tap: TapPolicy,
}

struct Ctx<'a> {
    file: &'a Path,
}

impl<'a> Ctx<'a> {
    fn err(&self, key: &str, msg: impl Into<String>) -> TechError {
        TechError { file: self.file.to_path_buf(), key: key.to_string(), msg: msg.into() }
    }
    fn table<'t>(&self, t: &'t Table, key: &str, path: &str) -> Result<&'t Table, TechError> {
        let p = join(path, key);
        match t.get(key) {
            None => Err(self.err(&p, "missing")),
            Some(Value::Table(x)) => Ok(x),
            Some(v) => Err(self.err(&p, format!("wrong type: expected a table, found {}", v.type_str()))),
        }
    }
    fn f64(&self, t: &Table, key: &str, path: &str) -> Result<f64, TechError> {
        let p = join(path, key);
        match t.get(key) {
            None => Err(self.err(&p, "missing")),
            Some(Value::Float(x)) => Ok(*x),
            Some(v) => Err(self.err(&p, format!("wrong type: expected a float (um), found {}", v.type_str()))),
        }
    }
    fn int(&self, t: &Table, key: &str, path: &str) -> Result<i64, TechError> {
        let p = join(path, key);
        match t.get(key) {
            None => Err(self.err(&p, "missing")),
            Some(Value::Integer(x)) => Ok(*x),
            Some(v) => Err(self.err(&p, format!("wrong type: expected an integer, found {}", v.type_str()))),
        }
    }
    fn bool(&self, t: &Table, key: &str, path: &str) -> Result<bool, TechError> {
        let p = join(path, key);
        match t.get(key) {
            None => Err(self.err(&p, "missing")),
            Some(Value::Boolean(x)) => Ok(*x),
            Some(v) => Err(self.err(&p, format!("wrong type: expected a boolean, found {}", v.type_str()))),
        }
    }
    fn str(&self, t: &Table, key: &str, path: &str) -> Result<String, TechError> {
        let p = join(path, key);
        match t.get(key) {
            None => Err(self.err(&p, "missing")),
            Some(Value::String(x)) => Ok(x.clone()),
            Some(v) => Err(self.err(&p, format!("wrong type: expected a string, found {}", v.type_str()))),
        }
    }
    fn opt_str(&self, t: &Table, key: &str, path: &str) -> Result<Option<String>, TechError> {
        if t.contains_key(key) { Ok(Some(self.str(t, key, path)?)) } else { Ok(None) }
    }
    fn str_list(&self, t: &Table, key: &str, path: &str) -> Result<Vec<String>, TechError> {
        let p = join(path, key);
        match t.get(key) {
            None => Err(self.err(&p, "missing")),
            Some(Value::Array(a)) => a
                .iter()
                .enumerate()
                .map(|(i, v)| match v {
                    Value::String(s) => Ok(s.clone()),
                    v => Err(self.err(&format!("{}[{}]", p, i), format!("wrong type: expected a string, found {}", v.type_str()))),
                })
                .collect(),
            Some(v) => Err(self.err(&p, format!("wrong type: expected an array of strings, found {}", v.type_str()))),
        }
    }
    fn int_pair(&self, t: &Table, key: &str, path: &str) -> Result<(i64, i64), TechError> {
        let p = join(path, key);
        match t.get(key) {
            None => Err(self.err(&p, "missing")),
            Some(Value::Array(a)) if a.len() == 2 => {
                let mut out = [0i64; 2];
                for (i, v) in a.iter().enumerate() {
                    match v {
                        Value::Integer(x) => out[i] = *x,
                        v => return Err(self.err(&format!("{}[{}]", p, i), format!("wrong type: expected an integer, found {}", v.type_str()))),
                    }
                }
                Ok((out[0], out[1]))
            }
            Some(Value::Array(a)) => Err(self.err(&p, format!("expected 2 integers, found {} values", a.len()))),
            Some(v) => Err(self.err(&p, format!("wrong type: expected [integer, integer], found {}", v.type_str()))),
        }
    }
    fn gds_pair(&self, t: &Table, key: &str, path: &str) -> Result<Option<(i16, i16)>, TechError> {
        if !t.contains_key(key) {
            return Ok(None);
        }
        let (a, b) = self.int_pair(t, key, path)?;
        let p = join(path, key);
        if !(0..=32767).contains(&a) || !(0..=32767).contains(&b) {
            return Err(self.err(&p, "GDS layer/datatype out of range 0..32767"));
        }
        Ok(Some((a as i16, b as i16)))
    }
    fn only_keys(&self, t: &Table, allowed: &[&str], path: &str) -> Result<(), TechError> {
        for k in t.keys() {
            if !allowed.contains(&k.as_str()) {
                return Err(self.err(&join(path, k), "unknown key"));
            }
        }
        Ok(())
    }
}

fn join(path: &str, key: &str) -> String {
    if path.is_empty() { key.to_string() } else { format!("{}.{}", path, key) }
}

/// Names used in a layer expression such as "ptaplicon | ntaplicon" or "diff & poly".
pub fn expr_names(expr: &str) -> Vec<String> {
    expr.split(|c: char| c == '&' || c == '|' || c == '-' || c.is_whitespace())
        .filter(|s| !s.is_empty())
        .map(|s| s.to_string())
        .collect()
}

/// Extract the key named in a toml parse error message: "duplicate key `k` in table `t`" gives
/// "t.k"; otherwise the text between the first backticks.
fn key_from_toml_msg(msg: &str) -> String {
    let ticks: Vec<&str> = msg.split('`').collect();
    // ticks[1], ticks[3], ... are the quoted parts
    if msg.contains("duplicate key") && msg.contains("in table") && ticks.len() >= 5 {
        let (k, t) = (ticks[1], ticks[3]);
        return if t.is_empty() { k.to_string() } else { format!("{}.{}", t, k) };
    }
    if ticks.len() >= 3 {
        return ticks[1].to_string();
    }
    "(syntax)".to_string()
}

impl Tech {
    /// Load and check a rule table.
    pub fn load(path: impl AsRef<Path>) -> Result<Tech, TechError> {
        let path = path.as_ref();
        let text = std::fs::read_to_string(path).map_err(|e| TechError {
            file: path.to_path_buf(),
            key: "(file)".into(),
            msg: format!("cannot read: {}", e),
        })?;
        Tech::parse(&text, path)
    }

    /// Parse a rule table from text; `path` is used in error messages.
    pub fn parse(text: &str, path: &Path) -> Result<Tech, TechError> {
        let c = Ctx { file: path };
        let root: Table = text.parse::<Table>().map_err(|e| {
            let msg = e.to_string();
            let key = key_from_toml_msg(&msg);
            c.err(&key, msg.replace('\n', " ").trim().to_string())
        })?;
        c.only_keys(&root, &["meta", "layers", "derived", "rules", "row", "tap"], "")?;

        // meta
        let m = c.table(&root, "meta", "")?;
        c.only_keys(m, &["kit", "dbu_um", "grid_um", "magic_scale"], "meta")?;
        let meta = Meta {
            kit: c.str(m, "kit", "meta")?,
            dbu_um: c.f64(m, "dbu_um", "meta")?,
            grid_um: c.f64(m, "grid_um", "meta")?,
            magic_scale: c.int(m, "magic_scale", "meta")?,
        };

        // layers
        let lt = c.table(&root, "layers", "")?;
        let mut layers = BTreeMap::new();
        for (name, v) in lt {
            let p = format!("layers.{}", name);
            let t = match v {
                Value::Table(t) => t,
                v => return Err(c.err(&p, format!("wrong type: expected a table, found {}", v.type_str()))),
            };
            c.only_keys(t, &["gds", "pin", "label", "magic"], &p)?;
            layers.insert(
                name.clone(),
                Layer {
                    name: name.clone(),
                    gds: c.gds_pair(t, "gds", &p)?,
                    pin: c.gds_pair(t, "pin", &p)?,
                    label: c.gds_pair(t, "label", &p)?,
                    magic: c.str_list(t, "magic", &p)?,
                },
            );
        }
        for l in REQUIRED_LAYERS {
            if !layers.contains_key(*l) {
                return Err(c.err(&format!("layers.{}", l), "missing (a layer the generators draw on)"));
            }
        }
        for (name, l) in &layers {
            if l.gds.is_none() && l.pin.is_none() && l.label.is_none() {
                return Err(c.err(&format!("layers.{}", name), "a layer needs gds, pin or label numbers"));
            }
        }

        // derived layers
        let mut derived = BTreeMap::new();
        if let Some(_) = root.get("derived") {
            let dt = c.table(&root, "derived", "")?;
            for (name, v) in dt {
                let p = format!("derived.{}", name);
                let e = match v {
                    Value::String(s) => s.clone(),
                    v => return Err(c.err(&p, format!("wrong type: expected a string expression, found {}", v.type_str()))),
                };
                if layers.contains_key(name) {
                    return Err(c.err(&p, "duplicate name: already a layer"));
                }
                for n in expr_names(&e) {
                    if !layers.contains_key(&n) && !derived.contains_key(&n) {
                        return Err(c.err(&p, format!("unknown layer `{}`", n)));
                    }
                }
                derived.insert(name.clone(), e);
            }
        }
        let known = |n: &str| layers.contains_key(n) || derived.contains_key(n);

        // rules
        let rt = c.table(&root, "rules", "")?;
        let mut rules = BTreeMap::new();
        for (id, v) in rt {
            let p = format!("rules.{}", id);
            let t = match v {
                Value::Table(t) => t,
                v => return Err(c.err(&p, format!("wrong type: expected a table, found {}", v.type_str()))),
            };
            c.only_keys(t, &["kit", "value", "kind", "a", "b", "checked_by"], &p)?;
            let kind = c.str(t, "kind", &p)?;
            if !RULE_KINDS.contains(&kind.as_str()) {
                return Err(c.err(&format!("{}.kind", p), format!("unknown rule kind `{}` (one of {})", kind, RULE_KINDS.join(", "))));
            }
            let a = c.str(t, "a", &p)?;
            for n in expr_names(&a) {
                if !known(&n) {
                    return Err(c.err(&format!("{}.a", p), format!("unknown layer `{}`", n)));
                }
            }
            let b = c.opt_str(t, "b", &p)?;
            if let Some(b) = &b {
                for n in expr_names(b) {
                    if !known(&n) {
                        return Err(c.err(&format!("{}.b", p), format!("unknown layer `{}`", n)));
                    }
                }
            }
            let needs_b = ["separation", "enclosure", "enclosure2", "extension", "inside", "latchup", "space_across"];
            if needs_b.contains(&kind.as_str()) && b.is_none() {
                return Err(c.err(&format!("{}.b", p), format!("missing (kind `{}` needs a second layer)", kind)));
            }
            let value = c.f64(t, "value", &p)?;
            if value < 0.0 {
                return Err(c.err(&format!("{}.value", p), "negative"));
            }
            let checked_by = c.str_list(t, "checked_by", &p)?;
            for (i, ch) in checked_by.iter().enumerate() {
                if !CHECKERS.contains(&ch.as_str()) {
                    return Err(c.err(&format!("{}.checked_by[{}]", p, i), format!("unknown checker `{}`", ch)));
                }
            }
            rules.insert(
                id.clone(),
                Rule { id: id.clone(), kit: c.str(t, "kit", &p)?, value, kind, a, b, checked_by },
            );
        }
        for r in REQUIRED_RULES {
            if !rules.contains_key(*r) {
                return Err(c.err(&format!("rules.{}", r), "missing (a rule the generators rely on)"));
            }
        }

        // row template
        let row_t = c.table(&root, "row", "")?;
        c.only_keys(row_t, &["site", "tracks", "rails", "pins", "nwell", "hvi", "implant", "hvntm"], "row")?;
        let st = c.table(row_t, "site", "row")?;
        c.only_keys(st, &["name", "width", "height", "class", "symmetry"], "row.site")?;
        let site = Site {
            name: c.str(st, "name", "row.site")?,
            width: c.f64(st, "width", "row.site")?,
            height: c.f64(st, "height", "row.site")?,
            class: c.str(st, "class", "row.site")?,
            symmetry: c.str(st, "symmetry", "row.site")?,
        };
        let tt = c.table(row_t, "tracks", "row")?;
        let mut tracks = BTreeMap::new();
        for (ln, v) in tt {
            let p = format!("row.tracks.{}", ln);
            if !layers.contains_key(ln) && !["met3", "met4", "met5"].contains(&ln.as_str()) {
                return Err(c.err(&p, format!("unknown layer `{}`", ln)));
            }
            let t = match v {
                Value::Table(t) => t,
                v => return Err(c.err(&p, format!("wrong type: expected a table, found {}", v.type_str()))),
            };
            c.only_keys(t, &["direction", "pitch", "offset"], &p)?;
            let direction = c.str(t, "direction", &p)?;
            if direction != "horizontal" && direction != "vertical" {
                return Err(c.err(&format!("{}.direction", p), "expected \"horizontal\" or \"vertical\""));
            }
            tracks.insert(
                ln.clone(),
                Track { direction, pitch: c.f64(t, "pitch", &p)?, offset: c.f64(t, "offset", &p)? },
            );
        }
        for l in ["li1", "met1", "met2", "met3", "met4", "met5"] {
            if !tracks.contains_key(l) {
                return Err(c.err(&format!("row.tracks.{}", l), "missing"));
            }
        }
        let rl = c.table(row_t, "rails", "row")?;
        c.only_keys(rl, &["layer", "width", "li_layer", "li_width", "via_layer", "vgnd_y", "vpwr_y", "met1_tracks"], "row.rails")?;
        let rails = Rails {
            layer: c.str(rl, "layer", "row.rails")?,
            width: c.f64(rl, "width", "row.rails")?,
            li_layer: c.str(rl, "li_layer", "row.rails")?,
            li_width: c.f64(rl, "li_width", "row.rails")?,
            via_layer: c.str(rl, "via_layer", "row.rails")?,
            vgnd_y: c.f64(rl, "vgnd_y", "row.rails")?,
            vpwr_y: c.f64(rl, "vpwr_y", "row.rails")?,
            met1_tracks: c.int_pair(rl, "met1_tracks", "row.rails")?,
        };
        for (k, v) in [("layer", &rails.layer), ("li_layer", &rails.li_layer), ("via_layer", &rails.via_layer)] {
            if !layers.contains_key(v) {
                return Err(c.err(&format!("row.rails.{}", k), format!("unknown layer `{}`", v)));
            }
        }
        let pn = c.table(row_t, "pins", "row")?;
        c.only_keys(pn, &["layer", "tracks", "x_track_layer", "width", "height"], "row.pins")?;
        let pins = Pins {
            layer: c.str(pn, "layer", "row.pins")?,
            tracks: c.int_pair(pn, "tracks", "row.pins")?,
            x_track_layer: c.str(pn, "x_track_layer", "row.pins")?,
            width: c.f64(pn, "width", "row.pins")?,
            height: c.f64(pn, "height", "row.pins")?,
        };
        for (k, v) in [("layer", &pins.layer), ("x_track_layer", &pins.x_track_layer)] {
            if !layers.contains_key(v) {
                return Err(c.err(&format!("row.pins.{}", k), format!("unknown layer `{}`", v)));
            }
        }
        let nw = c.table(row_t, "nwell", "row")?;
        c.only_keys(nw, &["y", "side_ext", "top_ext"], "row.nwell")?;
        let hv = c.table(row_t, "hvi", "row")?;
        c.only_keys(hv, &["side_ext", "top_ext", "bottom_ext"], "row.hvi")?;
        let im = c.table(row_t, "implant", "row")?;
        c.only_keys(im, &["y", "tap_psdm_top", "tap_nsdm_bottom"], "row.implant")?;
        let hn = c.table(row_t, "hvntm", "row")?;
        c.only_keys(hn, &["top", "side_ext"], "row.hvntm")?;
        let row = RowTemplate {
            site,
            tracks,
            rails,
            pins,
            nwell_y: c.f64(nw, "y", "row.nwell")?,
            nwell_side_ext: c.f64(nw, "side_ext", "row.nwell")?,
            nwell_top_ext: c.f64(nw, "top_ext", "row.nwell")?,
            hvi_side_ext: c.f64(hv, "side_ext", "row.hvi")?,
            hvi_top_ext: c.f64(hv, "top_ext", "row.hvi")?,
            hvi_bottom_ext: c.f64(hv, "bottom_ext", "row.hvi")?,
            implant_y: c.f64(im, "y", "row.implant")?,
            tap_psdm_top: c.f64(im, "tap_psdm_top", "row.implant")?,
            tap_nsdm_bottom: c.f64(im, "tap_nsdm_bottom", "row.implant")?,
            hvntm_top: c.f64(hn, "top", "row.hvntm")?,
            hvntm_side_ext: c.f64(hn, "side_ext", "row.hvntm")?,
        };

        // tap policy
        let tp = c.table(&root, "tap", "")?;
        c.only_keys(tp, &["cell", "width_sites", "lu_distance_um", "lu_dy_um", "max_pitch_um", "row_ends"], "tap")?;
        let tap = TapPolicy {
            cell: c.str(tp, "cell", "tap")?,
            width_sites: c.int(tp, "width_sites", "tap")?,
            lu_distance_um: c.f64(tp, "lu_distance_um", "tap")?,
            lu_dy_um: c.f64(tp, "lu_dy_um", "tap")?,
            max_pitch_um: c.f64(tp, "max_pitch_um", "tap")?,
            row_ends: c.bool(tp, "row_ends", "tap")?,
        };

        let tech = Tech { file: path.to_path_buf(), meta, layers, derived, rules, row, tap };
        tech.check_consistency(&c)?;
        Ok(tech)
    }

    fn check_consistency(&self, c: &Ctx) -> Result<(), TechError> {
        let g = self.nm(self.meta.grid_um);
        if g <= 0 {
            return Err(c.err("meta.grid_um", "must be positive"));
        }
        // every length on the grid
        let on_grid = |v: f64| ((v * 1000.0).round() as i64) % g == 0 && ((v * 1000.0) - (v * 1000.0).round()).abs() < 1e-6;
        for (id, r) in &self.rules {
            if r.kind != "area" && !on_grid(r.value) {
                return Err(c.err(&format!("rules.{}.value", id), format!("{} is not on the {} um grid", r.value, self.meta.grid_um)));
            }
        }
        let row = &self.row;
        let checks: Vec<(&str, f64)> = vec![
            ("row.site.width", row.site.width), ("row.site.height", row.site.height),
            ("row.rails.width", row.rails.width), ("row.rails.li_width", row.rails.li_width),
            ("row.pins.width", row.pins.width), ("row.pins.height", row.pins.height),
            ("row.nwell.y", row.nwell_y), ("row.implant.y", row.implant_y),
            ("row.implant.tap_psdm_top", row.tap_psdm_top), ("row.implant.tap_nsdm_bottom", row.tap_nsdm_bottom),
            ("row.hvntm.top", row.hvntm_top), ("row.hvntm.side_ext", row.hvntm_side_ext),
        ];
        for (k, v) in checks {
            if !on_grid(v) {
                return Err(c.err(k, format!("{} is not on the {} um grid", v, self.meta.grid_um)));
            }
        }
        if (row.rails.vpwr_y - row.site.height).abs() > 1e-9 || row.rails.vgnd_y.abs() > 1e-9 {
            return Err(c.err("row.rails.vpwr_y", "rails must sit on y = 0 (VGND) and y = site height (VPWR)"));
        }
        // tap policy from the latch-up rule
        let lu = self.tap.lu_distance_um;
        let limit = 2.0 * (lu * lu - self.tap.lu_dy_um * self.tap.lu_dy_um).sqrt();
        if self.tap.max_pitch_um > limit + 1e-9 {
            return Err(c.err("tap.max_pitch_um", format!("{} exceeds 2*sqrt(lu^2 - dy^2) = {:.3} um", self.tap.max_pitch_um, limit)));
        }
        let sites = self.tap.max_pitch_um / row.site.width;
        if (sites - sites.round()).abs() > 1e-6 {
            return Err(c.err("tap.max_pitch_um", "not a whole number of sites"));
        }
        if (self.rule("latchup_ptap").value - lu).abs() > 1e-9 {
            return Err(c.err("tap.lu_distance_um", "differs from rules.latchup_ptap.value"));
        }
        // the row template must satisfy the HV well spacing between rows sharing VGND
        if 2.0 * row.nwell_y + 1e-9 < self.rule("hvnwell_space").value {
            return Err(c.err("row.nwell.y", "rows sharing VGND would violate hvnwell_space"));
        }
        Ok(())
    }

    /// A rule by id (the id must be one of REQUIRED_RULES or present in the table).
    pub fn rule(&self, id: &str) -> &Rule {
        self.rules.get(id).unwrap_or_else(|| panic!("{}: rule `{}` not in the table", self.file.display(), id))
    }

    /// A rule value in database units (nm).
    pub fn r(&self, id: &str) -> i64 {
        self.nm(self.rule(id).value)
    }

    /// um -> nm (database units).
    pub fn nm(&self, um: f64) -> i64 {
        (um / self.meta.dbu_um).round() as i64
    }

    pub fn layer(&self, name: &str) -> &Layer {
        self.layers.get(name).unwrap_or_else(|| panic!("{}: layer `{}` not in the table", self.file.display(), name))
    }

    /// Site width and height in nm.
    pub fn site_nm(&self) -> (i64, i64) {
        (self.nm(self.row.site.width), self.nm(self.row.site.height))
    }

    /// Centre y (nm) of met1 track `i` (row coordinates, VGND at 0).
    pub fn met1_track_y(&self, i: i64) -> i64 {
        let t = &self.row.tracks["met1"];
        self.nm(t.offset) + i * self.nm(t.pitch)
    }

    /// Centre x (nm) of the pin x-track `i` (the met2 track).
    pub fn pin_track_x(&self, i: i64) -> i64 {
        let t = &self.row.tracks[&self.row.pins.x_track_layer];
        self.nm(t.offset) + i * self.nm(t.pitch)
    }
}
