//! RC delay expressions (the sizing equations of a pass-transistor cell, e.g. the CPL XOR's eqs. 1-4):
//!
//!   expr := par ('+' par)*        series resistances, summed capacitances or summed delays
//!   par  := prod ('||' prod)*     parallel resistances: 1 / (1/a + 1/b + ...)
//!   prod := atom ('*' atom)*      a resistance times a capacitance is a delay
//!   atom := R<device> | C<node> | number | '(' expr ')'
//!
//! `RM8` is the on-resistance of device M8 (schematic instance XM8 or M8), `Cnx` the capacitance of node nx.
//! Every expression is checked for kind (R, C, delay T, number N): R+R, C+C, T+T; R||R; R*C = T, N*x = x.
//! Anything else (R+C, C||C, R*R, an equation that is not a delay) is an error naming the offending part.
//! A resistance is evaluated for the direction of the node it charges: in `R * C<node>` the R side is
//! evaluated with that node's edge (rising or falling), so a pass device can be weaker one way than the other.

#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Res(String),
    Cap(String),
    Num(f64),
    Series(Vec<Expr>),
    Par(Vec<Expr>),
    Prod(Vec<Expr>),
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    R,
    C,
    T,
    N,
}

impl Kind {
    fn name(self) -> &'static str {
        match self {
            Kind::R => "a resistance",
            Kind::C => "a capacitance",
            Kind::T => "a delay (R*C)",
            Kind::N => "a number",
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Tok {
    Ident(String),
    Num(f64),
    Plus,
    Par,
    Star,
    Open,
    Close,
}

fn lex(s: &str) -> Result<Vec<Tok>, String> {
    let c: Vec<char> = s.chars().collect();
    let mut out = Vec::new();
    let mut k = 0;
    while k < c.len() {
        let ch = c[k];
        match ch {
            ' ' | '\t' => k += 1,
            '+' => {
                out.push(Tok::Plus);
                k += 1
            }
            '*' => {
                out.push(Tok::Star);
                k += 1
            }
            '(' => {
                out.push(Tok::Open);
                k += 1
            }
            ')' => {
                out.push(Tok::Close);
                k += 1
            }
            '|' => {
                if c.get(k + 1) != Some(&'|') {
                    return Err(format!("a single '|' at column {} (parallel is '||')", k + 1));
                }
                out.push(Tok::Par);
                k += 2
            }
            d if d.is_ascii_digit() || d == '.' => {
                let a = k;
                while k < c.len() && (c[k].is_ascii_digit() || c[k] == '.' || c[k] == 'e' || c[k] == 'E') {
                    k += 1;
                }
                let t: String = c[a..k].iter().collect();
                out.push(Tok::Num(t.parse().map_err(|_| format!("bad number '{t}' at column {}", a + 1))?));
            }
            a if a.is_ascii_alphabetic() || a == '_' => {
                let b = k;
                while k < c.len() && (c[k].is_ascii_alphanumeric() || c[k] == '_') {
                    k += 1;
                }
                out.push(Tok::Ident(c[b..k].iter().collect()));
            }
            o => return Err(format!("unexpected '{o}' at column {}", k + 1)),
        }
    }
    Ok(out)
}

struct P {
    t: Vec<Tok>,
    k: usize,
}

impl P {
    fn peek(&self) -> Option<&Tok> {
        self.t.get(self.k)
    }
    fn list(&mut self, sep: Tok, sub: fn(&mut P) -> Result<Expr, String>, mk: fn(Vec<Expr>) -> Expr) -> Result<Expr, String> {
        let mut v = vec![sub(self)?];
        while self.peek() == Some(&sep) {
            self.k += 1;
            v.push(sub(self)?);
        }
        Ok(if v.len() == 1 { v.pop().unwrap() } else { mk(v) })
    }
    fn expr(&mut self) -> Result<Expr, String> {
        self.list(Tok::Plus, P::par, Expr::Series)
    }
    fn par(&mut self) -> Result<Expr, String> {
        self.list(Tok::Par, P::prod, Expr::Par)
    }
    fn prod(&mut self) -> Result<Expr, String> {
        self.list(Tok::Star, P::atom, Expr::Prod)
    }
    fn atom(&mut self) -> Result<Expr, String> {
        let t = self.peek().cloned();
        self.k += 1;
        match t {
            Some(Tok::Num(x)) => Ok(Expr::Num(x)),
            Some(Tok::Ident(id)) => {
                let (head, name) = id.split_at(1);
                if name.is_empty() {
                    return Err(format!("'{id}': a name needs R or C and a device or node name (RM1, Cnx)"));
                }
                match head {
                    "R" => Ok(Expr::Res(name.to_string())),
                    "C" => Ok(Expr::Cap(name.to_string())),
                    _ => Err(format!("'{id}': a name starts with R (device resistance) or C (node capacitance)")),
                }
            }
            Some(Tok::Open) => {
                let e = self.expr()?;
                if self.peek() != Some(&Tok::Close) {
                    return Err("missing ')'".into());
                }
                self.k += 1;
                Ok(e)
            }
            Some(t) => Err(format!("unexpected {t:?} where a name, number or '(' belongs")),
            None => Err("the expression ends early".into()),
        }
    }
}

pub fn parse(s: &str) -> Result<Expr, String> {
    let mut p = P { t: lex(s)?, k: 0 };
    if p.t.is_empty() {
        return Err("empty expression".into());
    }
    let e = p.expr()?;
    if p.k != p.t.len() {
        return Err(format!("unexpected {:?} after a complete expression", p.t[p.k]));
    }
    Ok(e)
}

impl std::fmt::Display for Expr {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let join = |f: &mut std::fmt::Formatter<'_>, v: &[Expr], sep: &str| -> std::fmt::Result {
            for (k, e) in v.iter().enumerate() {
                if k > 0 {
                    write!(f, "{sep}")?;
                }
                match e {
                    Expr::Series(_) | Expr::Par(_) => write!(f, "({e})")?,
                    _ => write!(f, "{e}")?,
                }
            }
            Ok(())
        };
        match self {
            Expr::Res(n) => write!(f, "R{n}"),
            Expr::Cap(n) => write!(f, "C{n}"),
            Expr::Num(x) => write!(f, "{x}"),
            Expr::Series(v) => {
                for (k, e) in v.iter().enumerate() {
                    if k > 0 {
                        write!(f, " + ")?;
                    }
                    write!(f, "{e}")?;
                }
                Ok(())
            }
            Expr::Par(v) => join(f, v, " || "),
            Expr::Prod(v) => join(f, v, "*"),
        }
    }
}

/// The kind of an expression, or an error naming the part that mixes kinds.
pub fn kind(e: &Expr) -> Result<Kind, String> {
    match e {
        Expr::Res(_) => Ok(Kind::R),
        Expr::Cap(_) => Ok(Kind::C),
        Expr::Num(_) => Ok(Kind::N),
        Expr::Series(v) => {
            let k0 = kind(&v[0])?;
            for x in &v[1..] {
                let k = kind(x)?;
                if k != k0 {
                    return Err(format!("'{e}' adds {} to {}", k.name(), k0.name()));
                }
            }
            Ok(k0)
        }
        Expr::Par(v) => {
            for x in v {
                let k = kind(x)?;
                if k != Kind::R {
                    return Err(format!("'{e}': '||' joins resistances only, '{x}' is {}", k.name()));
                }
            }
            Ok(Kind::R)
        }
        Expr::Prod(v) => {
            let (mut r, mut c, mut t) = (0, 0, 0);
            for x in v {
                match kind(x)? {
                    Kind::R => r += 1,
                    Kind::C => c += 1,
                    Kind::T => t += 1,
                    Kind::N => {}
                }
            }
            match (r, c, t) {
                (0, 0, 0) => Ok(Kind::N),
                (1, 0, 0) => Ok(Kind::R),
                (0, 1, 0) => Ok(Kind::C),
                (1, 1, 0) | (0, 0, 1) => Ok(Kind::T),
                _ => Err(format!("'{e}': a product is one resistance times one capacitance (and numbers)")),
            }
        }
    }
}

/// Every device (R) and node (C) name an expression uses, in order of appearance.
pub fn names(e: &Expr, res: &mut Vec<String>, caps: &mut Vec<String>) {
    match e {
        Expr::Res(n) => {
            if !res.contains(n) {
                res.push(n.clone())
            }
        }
        Expr::Cap(n) => {
            if !caps.contains(n) {
                caps.push(n.clone())
            }
        }
        Expr::Num(_) => {}
        Expr::Series(v) | Expr::Par(v) | Expr::Prod(v) => v.iter().for_each(|x| names(x, res, caps)),
    }
}

/// What an expression's names are worth: r(device, rising) in kohm, c(node) in fF, rising(node).
pub trait Values {
    fn r(&self, device: &str, rising: bool) -> f64;
    fn c(&self, node: &str) -> f64;
    fn rising(&self, node: &str) -> bool;
}

/// The edge of the capacitance factor of a product (every node of a C sum must move the same way).
fn edge_of(e: &Expr, v: &dyn Values) -> Result<Option<bool>, String> {
    let mut res = Vec::new();
    let mut caps = Vec::new();
    names(e, &mut res, &mut caps);
    let mut dir = None;
    for n in &caps {
        let d = v.rising(n);
        if dir.is_some_and(|x| x != d) {
            return Err(format!("'{e}': its capacitances belong to nodes that move in opposite directions"));
        }
        dir = Some(d);
    }
    Ok(dir)
}

/// Evaluate (kohm * fF = ps for a delay). `dir` is the edge that resistances are taken for.
fn ev(e: &Expr, v: &dyn Values, dir: Option<bool>) -> Result<f64, String> {
    Ok(match e {
        Expr::Num(x) => *x,
        Expr::Cap(n) => v.c(n),
        Expr::Res(n) => {
            let d = dir.ok_or_else(|| format!("R{n}: a resistance outside a product with a capacitance has no edge"))?;
            v.r(n, d)
        }
        Expr::Series(x) => x.iter().map(|y| ev(y, v, dir)).sum::<Result<f64, String>>()?,
        Expr::Par(x) => {
            let mut g = 0.0;
            for y in x {
                g += 1.0 / ev(y, v, dir)?;
            }
            1.0 / g
        }
        Expr::Prod(x) => {
            let d = edge_of(e, v)?.or(dir);
            let mut p = 1.0;
            for y in x {
                p *= ev(y, v, d)?;
            }
            p
        }
    })
}

pub fn eval(e: &Expr, v: &dyn Values) -> Result<f64, String> {
    ev(e, v, None)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::HashMap;

    struct V {
        r: HashMap<&'static str, (f64, f64)>,
        c: HashMap<&'static str, (f64, bool)>,
    }
    impl Values for V {
        fn r(&self, d: &str, rising: bool) -> f64 {
            let (f, r) = self.r[d];
            if rising {
                r
            } else {
                f
            }
        }
        fn c(&self, n: &str) -> f64 {
            self.c[n].0
        }
        fn rising(&self, n: &str) -> bool {
            self.c[n].1
        }
    }

    fn v() -> V {
        V {
            r: HashMap::from([("M1", (2.0, 20.0)), ("M2", (6.0, 60.0)), ("M3", (3.0, 30.0)), ("M8", (1.0, 10.0))]),
            c: HashMap::from([("X", (10.0, false)), ("nx", (4.0, true)), ("Y", (5.0, true))]),
        }
    }

    #[test]
    fn precedence_series_parallel_product() {
        // the shape of eq. 3 of Performance Analysis of XOR and XNOR Gates Using Different Logic Styles, II.A:
        // (RM8 || (RM1 + RM3))*Cnx + (RM1 || (RM8 + RM3) || RM2)*CX
        let e = parse("(RM8 || (RM1 + RM3))*Cnx + (RM1 || (RM8 + RM3) || RM2)*CX").unwrap();
        assert_eq!(kind(&e).unwrap(), Kind::T);
        // nx rises: 10 || (20 + 30) = 500/60; X falls: 2 || (1 + 3) || 6 = 1/(1/2 + 1/4 + 1/6)
        let want = (10.0 * 50.0 / 60.0) * 4.0 + 1.0 / (0.5 + 0.25 + 1.0 / 6.0) * 10.0;
        assert!((eval(&e, &v()).unwrap() - want).abs() < 1e-12);
        // '*' binds tighter than '||', '||' tighter than '+'
        let e = parse("RM1 + RM2 || RM3*2*CY").unwrap();
        assert_eq!(e.to_string(), "RM1 + RM2 || RM3*2*CY");
        assert!(matches!(&e, Expr::Series(v) if v.len() == 2));
        assert!(kind(&e).is_err());
    }

    #[test]
    fn direction_follows_the_charged_node() {
        let v = v();
        // the same device, rising for Y and nx, falling for X
        assert_eq!(eval(&parse("RM1*CY").unwrap(), &v).unwrap(), 20.0 * 5.0);
        assert_eq!(eval(&parse("RM1*CX").unwrap(), &v).unwrap(), 2.0 * 10.0);
        assert_eq!(eval(&parse("RM2*(CX + CX)").unwrap(), &v).unwrap(), 6.0 * 20.0);
        assert!(eval(&parse("RM2*(CX + CY)").unwrap(), &v).unwrap_err().contains("opposite"));
    }

    #[test]
    fn kind_errors_name_the_part() {
        for (s, want) in [
            ("RM1 + CX", "adds"),
            ("CX || CY", "resistances only"),
            ("RM1*RM2", "one resistance times one capacitance"),
            ("CX*CY", "one resistance times one capacitance"),
        ] {
            let e = kind(&parse(s).unwrap()).unwrap_err();
            assert!(e.contains(want), "{s}: {e}");
        }
        assert_eq!(kind(&parse("RM1").unwrap()).unwrap(), Kind::R);
        assert_eq!(kind(&parse("2*(CX + Cnx)").unwrap()).unwrap(), Kind::C);
    }

    #[test]
    fn syntax_errors() {
        for (s, want) in [
            ("RM1 | RM2", "single '|'"),
            ("(RM1 + RM2*CX", "missing ')'"),
            ("RM1*CX)", "after a complete"),
            ("XM1*CX", "starts with R"),
            ("R*CX", "needs R or C"),
            ("RM1 + ", "ends early"),
            ("RM1 $ CX", "unexpected '$'"),
            ("", "empty"),
        ] {
            let e = parse(s).unwrap_err();
            assert!(e.contains(want), "{s}: {e}");
        }
    }

    #[test]
    fn names_in_order() {
        let (mut r, mut c) = (vec![], vec![]);
        names(&parse("RM8*Cnx + (RM1 || RM2 || RM8)*CX").unwrap(), &mut r, &mut c);
        assert_eq!(r, ["M8", "M1", "M2"]);
        assert_eq!(c, ["nx", "X"]);
    }
}
