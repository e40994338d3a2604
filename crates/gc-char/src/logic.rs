//! Liberty boolean functions ("!(A&B)", "A' + B", "A B"): parse, evaluate, arcs and unateness.

use crate::spec::Res;

#[derive(Debug, Clone)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Id(String),
    Not,
    Post,
    And,
    Or,
    Xor,
    L,
    R,
}

fn lex(s: &str) -> Res<Vec<Tok>> {
    let mut out = Vec::new();
    let cs: Vec<char> = s.chars().collect();
    let mut i = 0;
    while i < cs.len() {
        let c = cs[i];
        match c {
            ' ' | '\t' => {}
            '!' => out.push(Tok::Not),
            '\'' => out.push(Tok::Post),
            '&' | '*' => out.push(Tok::And),
            '|' | '+' => out.push(Tok::Or),
            '^' => out.push(Tok::Xor),
            '(' => out.push(Tok::L),
            ')' => out.push(Tok::R),
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let st = i;
                while i + 1 < cs.len() && (cs[i + 1].is_ascii_alphanumeric() || cs[i + 1] == '_') {
                    i += 1;
                }
                out.push(Tok::Id(cs[st..=i].iter().collect()));
            }
            _ => return Err(format!("function {s:?}: unexpected character {c:?}")),
        }
        i += 1;
    }
    Ok(out)
}

struct P<'a> {
    t: Vec<Tok>,
    i: usize,
    src: &'a str,
}

impl<'a> P<'a> {
    fn peek(&self) -> Option<&Tok> {
        self.t.get(self.i)
    }
    fn or(&mut self) -> Res<Expr> {
        let mut a = self.xor()?;
        while self.peek() == Some(&Tok::Or) {
            self.i += 1;
            a = Expr::Or(Box::new(a), Box::new(self.xor()?));
        }
        Ok(a)
    }
    fn xor(&mut self) -> Res<Expr> {
        let mut a = self.and()?;
        while self.peek() == Some(&Tok::Xor) {
            self.i += 1;
            a = Expr::Xor(Box::new(a), Box::new(self.and()?));
        }
        Ok(a)
    }
    fn and(&mut self) -> Res<Expr> {
        let mut a = self.unary()?;
        loop {
            match self.peek() {
                Some(Tok::And) => {
                    self.i += 1;
                    a = Expr::And(Box::new(a), Box::new(self.unary()?));
                }
                // juxtaposition is AND in Liberty
                Some(Tok::Id(_)) | Some(Tok::L) | Some(Tok::Not) => {
                    a = Expr::And(Box::new(a), Box::new(self.unary()?));
                }
                _ => return Ok(a),
            }
        }
    }
    fn unary(&mut self) -> Res<Expr> {
        let mut e = match self.peek().cloned() {
            Some(Tok::Not) => {
                self.i += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some(Tok::L) => {
                self.i += 1;
                let e = self.or()?;
                if self.peek() != Some(&Tok::R) {
                    return Err(format!("function {:?}: missing ')'", self.src));
                }
                self.i += 1;
                e
            }
            Some(Tok::Id(s)) => {
                self.i += 1;
                match s.as_str() {
                    "0" => Expr::Const(false),
                    "1" => Expr::Const(true),
                    _ => Expr::Var(s),
                }
            }
            other => return Err(format!("function {:?}: unexpected {other:?}", self.src)),
        };
        while self.peek() == Some(&Tok::Post) {
            self.i += 1;
            e = Expr::Not(Box::new(e));
        }
        Ok(e)
    }
}

pub fn parse(s: &str) -> Res<Expr> {
    let mut p = P { t: lex(s)?, i: 0, src: s };
    let e = p.or()?;
    if p.i != p.t.len() {
        return Err(format!("function {s:?}: trailing input"));
    }
    Ok(e)
}

impl Expr {
    /// The variables the expression names, each once, in order of appearance.
    pub fn vars(&self) -> Vec<String> {
        fn walk(e: &Expr, out: &mut Vec<String>) {
            match e {
                Expr::Const(_) => {}
                Expr::Var(v) => {
                    if !out.contains(v) {
                        out.push(v.clone())
                    }
                }
                Expr::Not(a) => walk(a, out),
                Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                    walk(a, out);
                    walk(b, out)
                }
            }
        }
        let mut out = Vec::new();
        walk(self, &mut out);
        out
    }

    pub fn eval(&self, names: &[String], vals: &[bool]) -> Res<bool> {
        Ok(match self {
            Expr::Const(b) => *b,
            Expr::Var(v) => {
                let k = names
                    .iter()
                    .position(|n| n == v)
                    .ok_or_else(|| format!("function uses {v}, which is not an input"))?;
                vals[k]
            }
            Expr::Not(a) => !a.eval(names, vals)?,
            Expr::And(a, b) => a.eval(names, vals)? && b.eval(names, vals)?,
            Expr::Or(a, b) => a.eval(names, vals)? || b.eval(names, vals)?,
            Expr::Xor(a, b) => a.eval(names, vals)? ^ b.eval(names, vals)?,
        })
    }
}

/// Input state number `s` (bit k = input k, first input is the most significant bit).
pub fn state_vals(n: usize, s: usize) -> Vec<bool> {
    (0..n).map(|k| (s >> (n - 1 - k)) & 1 == 1).collect()
}

/// Liberty `when` string for an input state: "A&!B".
pub fn when_string(names: &[String], vals: &[bool]) -> String {
    names
        .iter()
        .zip(vals)
        .map(|(n, v)| if *v { n.clone() } else { format!("!{n}") })
        .collect::<Vec<_>>()
        .join("&")
}

#[derive(Debug, Clone, PartialEq)]
pub enum Sense {
    Positive,
    Negative,
    Non,
}

impl Sense {
    pub fn liberty(&self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::Non => "non_unate",
        }
    }
}

/// One timing arc: the related input, its sense, and the input states that sensitise it: `sides`
/// holds every state of the inputs (the arc's own pin's entry is don't-care) under which the pin
/// toggles the output, in state order. The characteriser picks the worst of them per output edge
/// (charz.rs).
#[derive(Debug, Clone)]
pub struct Arc {
    pub pin: String,
    pub pin_index: usize,
    pub sense: Sense,
    pub sides: Vec<Vec<bool>>,
    /// one sensitising state of a non-unate arc (timing_arcs): the arc holds only in `sides[0]`, its `when`
    pub conditional: bool,
}

pub fn arcs(f: &Expr, inputs: &[String]) -> Res<Vec<Arc>> {
    let n = inputs.len();
    let mut out = Vec::new();
    for (k, pin) in inputs.iter().enumerate() {
        let mut pos = false;
        let mut neg = false;
        let mut sides: Vec<Vec<bool>> = Vec::new();
        for s in 0..(1usize << n) {
            let mut v = state_vals(n, s);
            if v[k] {
                continue;
            }
            let f0 = f.eval(inputs, &v)?;
            v[k] = true;
            let f1 = f.eval(inputs, &v)?;
            if f0 != f1 {
                if f1 {
                    pos = true
                } else {
                    neg = true
                }
                sides.push(v.clone());
            }
        }
        if sides.is_empty() {
            continue;
        }
        let sense = match (pos, neg) {
            (true, false) => Sense::Positive,
            (false, true) => Sense::Negative,
            _ => Sense::Non,
        };
        out.push(Arc { pin: pin.clone(), pin_index: k, sense, sides, conditional: false });
    }
    Ok(out)
}

/// The timing arcs of one output: a unate arc as `arcs` gives it (the characteriser takes its worst sensitising
/// state per output edge); a non-unate arc (XOR) split into one arc per sensitising state, each with the sense
/// of that state and `conditional` set (its Liberty `when`).
pub fn timing_arcs(f: &Expr, inputs: &[String]) -> Res<Vec<Arc>> {
    let mut out = Vec::new();
    for a in arcs(f, inputs)? {
        if a.sense != Sense::Non {
            out.push(a);
            continue;
        }
        for side in &a.sides {
            let mut v = side.clone();
            v[a.pin_index] = false;
            let f0 = f.eval(inputs, &v)?;
            v[a.pin_index] = true;
            let f1 = f.eval(inputs, &v)?;
            let sense = if f1 && !f0 { Sense::Positive } else { Sense::Negative };
            out.push(Arc { pin: a.pin.clone(), pin_index: a.pin_index, sense, sides: vec![side.clone()], conditional: true });
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    fn names(v: &[&str]) -> Vec<String> {
        v.iter().map(|s| s.to_string()).collect()
    }
    #[test]
    fn nand_and_inv() {
        let n = names(&["A", "B"]);
        let f = parse("!(A&B)").unwrap();
        assert!(f.eval(&n, &[false, true]).unwrap());
        assert!(!f.eval(&n, &[true, true]).unwrap());
        let a = arcs(&f, &n).unwrap();
        assert_eq!(a.len(), 2);
        assert_eq!(a[0].sense, Sense::Negative);
        assert_eq!(a[0].sides, vec![vec![true, true]]);
        let i = parse("A'").unwrap();
        assert_eq!(arcs(&i, &names(&["A"])).unwrap()[0].sense, Sense::Negative);
        let x = parse("A^B").unwrap();
        assert_eq!(arcs(&x, &n).unwrap()[1].sense, Sense::Non);
        let j = parse("A B + !A").unwrap();
        assert!(j.eval(&n, &[false, false]).unwrap());
        assert!(parse("A&(B").is_err());
    }
    #[test]
    fn every_sensitising_state() {
        let n = names(&["A1", "A2", "B1"]);
        let f = parse("!((A1&A2)|B1)").unwrap();
        let a = arcs(&f, &n).unwrap();
        // A1 and A2: one state each; B1: A1A2 = 00, 01, 10
        assert_eq!(a[0].sides.len(), 1);
        assert_eq!(a[1].sides.len(), 1);
        let b1: Vec<(bool, bool)> = a[2].sides.iter().map(|v| (v[0], v[1])).collect();
        assert_eq!(b1, vec![(false, false), (false, true), (true, false)]);
        assert!(a.iter().all(|x| x.sense == Sense::Negative));
    }

    #[test]
    fn xor_arcs_split_per_side_state() {
        let n = names(&["A", "B"]);
        let x = parse("A^B").unwrap();
        let a = timing_arcs(&x, &n).unwrap();
        // A when !B positive, A when B negative, then B likewise
        let got: Vec<(String, bool, Sense)> = a.iter().map(|x| (x.pin.clone(), x.sides[0][1 - x.pin_index], x.sense.clone())).collect();
        assert_eq!(
            got,
            vec![
                ("A".into(), false, Sense::Positive),
                ("A".into(), true, Sense::Negative),
                ("B".into(), false, Sense::Positive),
                ("B".into(), true, Sense::Negative)
            ]
        );
        assert!(a.iter().all(|x| x.conditional && x.sides.len() == 1));
        let y = timing_arcs(&parse("!(A^B)").unwrap(), &n).unwrap();
        assert_eq!(y[0].sense, Sense::Negative);
        // a unate output keeps one arc per input
        let nand = timing_arcs(&parse("!(A&B)").unwrap(), &n).unwrap();
        assert_eq!(nand.len(), 2);
        assert!(nand.iter().all(|x| !x.conditional));
        assert_eq!(parse("A & (B | !C)").unwrap().vars(), vec!["A", "B", "C"]);
    }

    #[test]
    fn when_strings() {
        let n = names(&["A", "B"]);
        assert_eq!(when_string(&n, &state_vals(2, 1)), "!A&B");
    }
}
