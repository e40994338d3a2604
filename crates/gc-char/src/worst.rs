//! gc-char's worst, least or greatest values (the Liberty's side state per output edge, a pin's capacitance over its
//! arcs, max_capacitance, the driver floor, a constraint's or pulse width's worst candidate, the sizing's worst delay,
//! transition and merit, the Verilog corner and point) are taken by the crates' one implementation,
//! crates/gc-geom/src/worst.rs (tested there in both orders, with ties, infinities, no values and NaN); this adapter
//! only gives its error as gc-char's `Res` (a String naming what).

use crate::spec::Res;
use gc_geom::worst as w;

pub fn greatest_by<T>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> f64, what: &str) -> Res<T> {
    Ok(w::greatest_by(items, key, what)?)
}

pub fn least_by<T>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> f64, what: &str) -> Res<T> {
    Ok(w::least_by(items, key, what)?)
}

pub fn least_by_margin<T>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> f64, margin: f64, what: &str) -> Res<T> {
    Ok(w::least_by_margin(items, key, margin, what)?)
}

pub fn greatest(values: &[f64], what: &str) -> Res<f64> {
    Ok(w::greatest(values, what)?)
}

pub fn least(values: &[f64], what: &str) -> Res<f64> {
    Ok(w::least(values, what)?)
}

pub fn greatest_at(values: &[f64], what: &str) -> Res<usize> {
    Ok(w::greatest_at(values, what)?)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_adapter_keeps_the_sense_and_names_what() {
        for v in [[0.2, 0.5], [0.5, 0.2]] {
            assert_eq!((greatest(&v, "t").unwrap(), least(&v, "t").unwrap()), (0.5, 0.2), "{v:?}");
            assert_eq!(greatest_by(v, |x| *x, "t").unwrap(), 0.5);
            assert_eq!(least_by(v, |x| *x, "t").unwrap(), 0.2);
            assert_eq!(least_by_margin(v, |x| *x, 0.0, "t").unwrap(), 0.2);
        }
        assert_eq!((greatest_at(&[0.2, 0.5], "t").unwrap(), greatest_at(&[0.5, 0.2], "t").unwrap()), (1, 0));
        let e = greatest(&[], "pin A capacitance").unwrap_err();
        assert!(e.contains("pin A capacitance") && e.contains("no values"), "{e}");
        assert!(least(&[1.0, f64::NAN], "side state").unwrap_err().contains("NaN"));
    }
}
