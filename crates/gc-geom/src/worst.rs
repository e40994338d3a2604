//! The one way the crates take a worst, least or greatest value that is judged, reported, written or that sets the
//! drawn geometry: gc-geom and gc-cells (the binding rule of a row bound, a row's widest device, the widest cell of an
//! arrangement, the tap cell's larger latch-up offset) and gc-char through its adapter crates/gc-char/src/worst.rs
//! (the Liberty's side state per output edge, pin capacitance, max_capacitance, the driver floor, the sizing's
//! figures, the Verilog corner and point).
//!
//!   greatest_by(items, key, what) / least_by(items, key, what)   the item whose key is greatest / least
//!   greatest(values, what) / least(values, what)                 the greatest / least value
//!   greatest_at(values, what)                                    the greatest value's index
//!   least_by_margin(items, key, margin, what)                    the least, a later one taken only when lower by
//!                                                                more than margin (a search's end points)
//!   greater(a, b) / lesser(a, b)                                 of two totally ordered values (no NaN, never
//!                                                                empty: these cannot fail)
//!
//! Fails closed: no values, or a key that is not comparable with itself (a float NaN), is a [`WorstError`] naming
//! `what`. The first of equal values is kept (a fixed order).

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub struct WorstError(pub String);

impl fmt::Display for WorstError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for WorstError {}

impl From<WorstError> for String {
    fn from(e: WorstError) -> String {
        e.0
    }
}

/// The one loop: a later item replaces the one held when `better(its key, the held key)`.
fn take_if<T, K: PartialOrd>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> K, better: impl Fn(&K, &K) -> bool,
                             what: &str) -> Result<T, WorstError> {
    let mut best: Option<(K, T)> = None;
    for (n, it) in items.into_iter().enumerate() {
        let k = key(&it);
        if k.partial_cmp(&k).is_none() {
            return Err(WorstError(format!("{what}: value {n} is NaN (no worst of a value that was not measured)")));
        }
        let better = match &best {
            None => true,
            Some((b, _)) => better(&k, b),
        };
        if better {
            best = Some((k, it));
        }
    }
    best.map(|(_, it)| it).ok_or_else(|| WorstError(format!("{what}: no values to take the worst of")))
}

pub fn greatest_by<T, K: PartialOrd>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> K, what: &str) -> Result<T, WorstError> {
    take_if(items, key, |k, b| k > b, what)
}

pub fn least_by<T, K: PartialOrd>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> K, what: &str) -> Result<T, WorstError> {
    take_if(items, key, |k, b| k < b, what)
}

/// The least, the first kept unless a later one is lower by more than `margin` (a search's end points whose costs
/// differ by rounding keep the first).
pub fn least_by_margin<T>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> f64, margin: f64, what: &str) -> Result<T, WorstError> {
    if margin.is_nan() || margin < 0.0 {
        return Err(WorstError(format!("{what}: the tie band {margin} is not a non-negative number")));
    }
    take_if(items, key, |k, b| *k < *b - margin, what)
}

/// The index of the greatest value, the first of equal ones.
pub fn greatest_at<K: PartialOrd + Copy>(values: &[K], what: &str) -> Result<usize, WorstError> {
    greatest_by(0..values.len(), |i| values[*i], what)
}

pub fn greatest<K: PartialOrd + Copy>(values: &[K], what: &str) -> Result<K, WorstError> {
    greatest_by(values.iter().copied(), |x| *x, what)
}

pub fn least<K: PartialOrd + Copy>(values: &[K], what: &str) -> Result<K, WorstError> {
    least_by(values.iter().copied(), |x| *x, what)
}

/// The greater of two totally ordered values, the first on a tie.
pub fn greater<K: Ord>(a: K, b: K) -> K {
    if b > a { b } else { a }
}

/// The lesser of two totally ordered values, the first on a tie.
pub fn lesser<K: Ord>(a: K, b: K) -> K {
    if b < a { b } else { a }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn greatest_and_least_in_both_orders() {
        assert_eq!(greatest(&[3i64, 7], "t").unwrap(), 7);
        assert_eq!(greatest(&[7i64, 3], "t").unwrap(), 7);
        assert_eq!(least(&[3i64, 7], "t").unwrap(), 3);
        assert_eq!(least(&[7i64, 3], "t").unwrap(), 3);
        assert_eq!(greatest(&[0.2, 0.5], "t").unwrap(), 0.5);
        assert_eq!(greatest(&[0.5, 0.2], "t").unwrap(), 0.5);
        assert_eq!(least(&[-0.1, -0.3], "t").unwrap(), -0.3);
        assert_eq!(least(&[-0.3, -0.1], "t").unwrap(), -0.3);
        assert_eq!((greater(3, 7), greater(7, 3), lesser(3, 7), lesser(7, 3)), (7, 7, 3, 3));
        assert_eq!((greater(-3, -7), greater(-7, -3), lesser(-3, -7), lesser(-7, -3)), (-3, -3, -7, -7));
    }

    #[test]
    fn the_first_of_equal_values_is_kept() {
        let v = [(4, "a"), (4, "b"), (1, "c"), (1, "d")];
        assert_eq!(greatest_by(v, |x| x.0, "t").unwrap().1, "a");
        assert_eq!(least_by(v, |x| x.0, "t").unwrap().1, "c");
        assert_eq!(greater(Tie(4, "a"), Tie(4, "b")).1, "a");
        assert_eq!(lesser(Tie(4, "a"), Tie(4, "b")).1, "a");
    }

    /// Ordered by the number only.
    #[derive(Debug, PartialEq, Eq)]
    struct Tie(i64, &'static str);
    impl PartialOrd for Tie {
        fn partial_cmp(&self, o: &Self) -> Option<std::cmp::Ordering> {
            Some(self.cmp(o))
        }
    }
    impl Ord for Tie {
        fn cmp(&self, o: &Self) -> std::cmp::Ordering {
            self.0.cmp(&o.0)
        }
    }

    #[test]
    fn the_greatest_index_in_both_orders() {
        assert_eq!(greatest_at(&[0.2, 0.5, 0.1], "t").unwrap(), 1);
        assert_eq!(greatest_at(&[0.5, 0.2, 0.1], "t").unwrap(), 0);
        assert_eq!(greatest_at(&[0.4, 0.4], "t").unwrap(), 0, "the first of equal ones");
        assert!(greatest_at::<f64>(&[], "x").is_err());
        assert!(greatest_at(&[1.0, f64::NAN], "x").is_err());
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
    }

    #[test]
    fn infinities_are_values() {
        assert_eq!(greatest(&[1.0, f64::INFINITY], "t").unwrap(), f64::INFINITY);
        assert_eq!(least(&[f64::NEG_INFINITY, 1.0], "t").unwrap(), f64::NEG_INFINITY);
    }

    #[test]
    fn no_values_or_nan_fail_naming_what() {
        let e = greatest::<i64>(&[], "the widest cell").unwrap_err();
        assert!(e.0.contains("the widest cell") && e.0.contains("no values"), "{e}");
        assert!(least::<f64>(&[], "x").is_err());
        for v in [vec![f64::NAN, 1.0], vec![1.0, f64::NAN]] {
            assert!(greatest(&v, "row width").unwrap_err().0.contains("NaN"));
            assert!(least(&v, "x").is_err());
        }
    }
}
