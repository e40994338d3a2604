//! The one way gc-char takes a worst, least or greatest value that is judged, reported or written (the Liberty's
//! side state per output edge, a pin's capacitance over its arcs, max_capacitance, the driver floor, a constraint's
//! or pulse width's worst candidate, the sizing's worst delay, transition and merit, the Verilog corner and point).
//!
//!   greatest_by(items, key, what) / least_by(items, key, what)   the item whose key is greatest / least
//!   greatest(values, what) / least(values, what)                 the greatest / least value
//!   greatest_at(values, what)                                   the greatest value's index
//!
//! Fails closed: no values or a NaN key is an Err naming `what`; there is no worst of nothing, and a value that could
//! not be measured is never taken as the best or the worst. The first of equal values is kept (a fixed order).

use crate::spec::Res;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Sense {
    /// the greatest (a delay, a transition, a capacitance, a cost)
    Max,
    /// the least (a limit, a slack, a distance)
    Min,
}

/// The item whose key is the worst in `sense`, the first of equal ones.
pub fn worst_by<T>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> f64, sense: Sense, what: &str) -> Res<T> {
    let mut best: Option<(f64, T)> = None;
    for (n, it) in items.into_iter().enumerate() {
        let k = key(&it);
        if k.is_nan() {
            return Err(format!("{what}: value {n} is NaN (no worst of a value that was not measured)"));
        }
        let take = match &best {
            None => true,
            Some((b, _)) => match sense {
                Sense::Max => k > *b,
                Sense::Min => k < *b,
            },
        };
        if take {
            best = Some((k, it));
        }
    }
    best.map(|(_, it)| it).ok_or_else(|| format!("{what}: no values to take the worst of"))
}

pub fn greatest_by<T>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> f64, what: &str) -> Res<T> {
    worst_by(items, key, Sense::Max, what)
}

pub fn least_by<T>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> f64, what: &str) -> Res<T> {
    worst_by(items, key, Sense::Min, what)
}

pub fn greatest(values: &[f64], what: &str) -> Res<f64> {
    greatest_by(values.iter().copied(), |x| *x, what)
}

pub fn least(values: &[f64], what: &str) -> Res<f64> {
    least_by(values.iter().copied(), |x| *x, what)
}

pub fn greatest_at(values: &[f64], what: &str) -> Res<usize> {
    greatest_by(0..values.len(), |k| values[*k], what)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn greatest_and_least_in_both_orders() {
        for (v, hi, lo) in [(vec![0.2, 0.5], 0.5, 0.2), (vec![0.5, 0.2], 0.5, 0.2), (vec![-0.3, -0.1], -0.1, -0.3), (vec![-0.1, -0.3], -0.1, -0.3)] {
            assert_eq!(greatest(&v, "t").unwrap(), hi, "{v:?}");
            assert_eq!(least(&v, "t").unwrap(), lo, "{v:?}");
        }
        assert_eq!(greatest_at(&[0.2, 0.5, 0.1], "t").unwrap(), 1);
        assert_eq!(greatest_at(&[0.5, 0.2, 0.1], "t").unwrap(), 0);
        assert_eq!(worst_by([1.0, 3.0, 2.0], |x| *x, Sense::Max, "t").unwrap(), 3.0);
        assert_eq!(worst_by([1.0, 3.0, 2.0], |x| *x, Sense::Min, "t").unwrap(), 1.0);
    }

    #[test]
    fn the_first_of_equal_values_is_kept() {
        let v = [(0.4, "a"), (0.4, "b"), (0.1, "c"), (0.1, "d")];
        assert_eq!(greatest_by(v, |x| x.0, "t").unwrap().1, "a");
        assert_eq!(least_by(v, |x| x.0, "t").unwrap().1, "c");
        assert_eq!(greatest_at(&[0.4, 0.4], "t").unwrap(), 0);
    }

    #[test]
    fn infinities_are_values() {
        assert_eq!(greatest(&[1.0, f64::INFINITY], "t").unwrap(), f64::INFINITY);
        assert_eq!(least(&[f64::NEG_INFINITY, 1.0], "t").unwrap(), f64::NEG_INFINITY);
    }

    #[test]
    fn no_values_or_nan_fail_naming_what() {
        let e = greatest(&[], "pin A capacitance").unwrap_err();
        assert!(e.contains("pin A capacitance") && e.contains("no values"), "{e}");
        assert!(least(&[], "x").is_err());
        assert!(greatest_at(&[], "x").is_err());
        for v in [vec![f64::NAN, 1.0], vec![1.0, f64::NAN], vec![f64::NAN]] {
            let e = greatest(&v, "side state").unwrap_err();
            assert!(e.contains("side state") && e.contains("NaN"), "{e}");
            assert!(least(&v, "x").is_err());
            assert!(greatest_at(&v, "x").is_err());
        }
    }
}
