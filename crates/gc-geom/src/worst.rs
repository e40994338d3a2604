//! The one way gc-geom and gc-cells take a worst, least or greatest value that is judged or that sets the drawn
//! geometry (the binding rule of a row bound, a row's widest device, the widest cell of an arrangement, the tap
//! cell's larger latch-up offset).
//!
//!   greatest_by(items, key, what) / least_by(items, key, what)   the item whose key is greatest / least
//!   greatest(values, what) / least(values, what)                 the greatest / least value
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

fn take<T, K: PartialOrd>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> K, max: bool, what: &str) -> Result<T, WorstError> {
    let mut best: Option<(K, T)> = None;
    for (n, it) in items.into_iter().enumerate() {
        let k = key(&it);
        if k.partial_cmp(&k).is_none() {
            return Err(WorstError(format!("{what}: value {n} is NaN")));
        }
        let better = match &best {
            None => true,
            Some((b, _)) => if max { k > *b } else { k < *b },
        };
        if better {
            best = Some((k, it));
        }
    }
    best.map(|(_, it)| it).ok_or_else(|| WorstError(format!("{what}: no values to take the worst of")))
}

pub fn greatest_by<T, K: PartialOrd>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> K, what: &str) -> Result<T, WorstError> {
    take(items, key, true, what)
}

pub fn least_by<T, K: PartialOrd>(items: impl IntoIterator<Item = T>, key: impl Fn(&T) -> K, what: &str) -> Result<T, WorstError> {
    take(items, key, false, what)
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
