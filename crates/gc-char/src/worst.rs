//! The one way gc-char takes a worst, least or greatest value that is judged, reported or written (the Liberty's
//! side state per output edge, a pin's capacitance over its arcs, max_capacitance, the driver floor, a constraint's
//! or pulse width's worst candidate, the sizing's worst delay, transition and merit, the Verilog corner and point).
//!
//!   greatest_by(items, key, what) / least_by(items, key, what)   the item whose key is greatest / least
//!   greatest(values, what) / least(values, what)                 the greatest / least value
//!   greatest_at(values, what)                                   the greatest value's index
//!   least_by_margin(items, key, margin, what)                   the least, a later one taken only when lower by
//!                                                                more than margin (a search's end points)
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
    worst_by_margin(items, key, sense, 0.0, what)
}

/// As worst_by, with a tie band: a later item replaces the one held only when it is worse by more than `margin` (a
/// search's end points whose costs differ by rounding keep the first).
pub fn worst_by_margin<T>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> f64, sense: Sense, margin: f64, what: &str) -> Res<T> {
    if margin.is_nan() || margin < 0.0 {
        return Err(format!("{what}: the tie band {margin} is not a non-negative number"));
    }
    let mut best: Option<(f64, T)> = None;
    for (n, it) in items.into_iter().enumerate() {
        let k = key(&it);
        if k.is_nan() {
            return Err(format!("{what}: value {n} is NaN (no worst of a value that was not measured)"));
        }
        let take = match &best {
            None => true,
            Some((b, _)) => match sense {
                Sense::Max => k > *b + margin,
                Sense::Min => k < *b - margin,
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

/// The least, the first kept unless a later one is lower by more than `margin`.
pub fn least_by_margin<T>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> f64, margin: f64, what: &str) -> Res<T> {
    worst_by_margin(items, key, Sense::Min, margin, what)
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
    fn the_margin_keeps_the_first_within_it_in_both_orders() {
        let v = [(1.0, "a"), (1.0 - 1e-13, "b"), (0.5, "c")];
        assert_eq!(least_by_margin(v, |x| x.0, 1e-12, "t").unwrap().1, "c");
        assert_eq!(least_by_margin([v[2], v[1], v[0]], |x| x.0, 1e-12, "t").unwrap().1, "c");
        assert_eq!(least_by_margin([v[0], v[1]], |x| x.0, 1e-12, "t").unwrap().1, "a", "within the band: the first");
        assert_eq!(least_by_margin([v[1], v[0]], |x| x.0, 1e-12, "t").unwrap().1, "b", "within the band: the first");
        assert_eq!(least_by_margin([v[0], v[1]], |x| x.0, 0.0, "t").unwrap().1, "b", "no band: the least");
        assert!(least_by_margin([v[0]], |x| x.0, -1.0, "t").is_err());
        assert!(least_by_margin(Vec::<(f64, &str)>::new(), |x| x.0, 1e-12, "t").is_err());
        assert!(least_by_margin([(f64::NAN, "n")], |x| x.0, 1e-12, "t").is_err());
        assert_eq!(worst_by_margin([(1.0, "a"), (2.0, "b")], |x| x.0, Sense::Max, 0.5, "t").unwrap().1, "b");
        assert_eq!(worst_by_margin([(2.0, "b"), (1.0, "a")], |x| x.0, Sense::Max, 0.5, "t").unwrap().1, "b");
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
