//! The constraint search of a sequential cell (seqchar.rs states the one constraint criterion): the closest two edges may come
//! while the output still does what it does with ample margin. Every constraint is searched as the smallest passing
//! value t of a quantity that passes when large (setup, hold, recovery and removal times, pulse widths): bisection on
//! t between a passing and a failing bound, both simulated first; a search that cannot bracket is an error and no value
//! is written; at most `limit` transients; it stops when the bracket is `resolution` wide and gives its passing bound.
//!
//! The passing bound is the ample margin; when the caller has simulated it (the reference run of the criterion) it is
//! not simulated again, else it is simulated once the bracket needs it (it must pass). With a guess (g, d) from neighbouring table points the first probes are g + d and g - d, then
//! outwards in doubling steps until the bracket closes (each probe a simulated bound), else the far failing bound:
//! the same bisection, started from a narrower bracket.
//! Pure: `judge` runs one transient and says pass or fail (seqchar.rs), so the search is tested without ngspice.

use crate::spec::Res;

/// The search's resolution, s: 1 ps.
pub const RESOLUTION: f64 = 1e-12;
/// The most transients one search may take, its ample-margin run included.
pub const LIMIT: usize = 28;

/// The result of one search: the passing bound and the transients it took.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Found {
    pub value: f64,
    pub runs: usize,
}

/// The smallest passing t in [fail_bound, pass_bound] to `resolution`; `judge(t)` simulates t. `pass_known`: the caller
/// has simulated `pass_bound` and it passed. `guess`: (g, d) to start from, or None (the whole bracket).
#[allow(clippy::too_many_arguments)]
pub fn search(
    pass_bound: f64,
    pass_known: bool,
    fail_bound: f64,
    guess: Option<(f64, f64)>,
    resolution: f64,
    limit: usize,
    mut judge: impl FnMut(f64) -> Res<bool>,
) -> Res<Found> {
    if !(fail_bound < pass_bound && resolution > 0.0) {
        return Err(format!("no bracket: the failing bound {fail_bound:e} s is not below the passing bound {pass_bound:e} s"));
    }
    let mut runs = 0usize;
    let mut pass = |t: f64, runs: &mut usize| -> Res<bool> {
        if *runs >= limit {
            return Err(format!("the search took its limit of {limit} transients without closing to {resolution:e} s"));
        }
        *runs += 1;
        judge(t)
    };
    let mut hi = pass_bound;
    let mut hi_known = pass_known;
    let mut lo: Option<f64> = None;
    if let Some((g, d)) = guess.filter(|(g, d)| *d > 0.0 && g + d < pass_bound && g - d > fail_bound) {
        let x = g + d;
        if pass(x, &mut runs)? {
            hi = x;
            hi_known = true;
            // downwards from g - d in doubling steps to a failing probe or the failing bound
            let (mut y, mut step) = (g - d, 4.0 * d);
            while y > fail_bound {
                if pass(y, &mut runs)? {
                    hi = y;
                    y -= step;
                    step *= 2.0;
                } else {
                    lo = Some(y);
                    break;
                }
            }
        } else {
            lo = Some(x);
            // upwards in doubling steps to a passing probe (the passing bound is one)
            let (mut y, mut step) = (x + 2.0 * d, 4.0 * d);
            while y < pass_bound {
                if pass(y, &mut runs)? {
                    hi = y;
                    hi_known = true;
                    break;
                }
                lo = Some(y);
                y += step;
                step *= 2.0;
            }
        }
    }
    if !hi_known && !pass(hi, &mut runs)? {
        return Err(format!("cannot bracket: the passing bound {hi:e} s (the ample margin) fails"));
    }
    let mut lo = match lo {
        Some(l) => l,
        None => {
            if pass(fail_bound, &mut runs)? {
                return Err(format!(
                    "cannot bracket: the failing bound {fail_bound:e} s passes as well as {hi:e} s (no edge placement fails)"
                ));
            }
            fail_bound
        }
    };
    while hi - lo > resolution {
        let m = 0.5 * (lo + hi);
        if pass(m, &mut runs)? {
            hi = m;
        } else {
            lo = m;
        }
    }
    Ok(Found { value: hi, runs })
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    /// A step at `thr`: t passes when t >= thr; counts the judged points.
    fn step(thr: f64, n: &mut usize) -> impl FnMut(f64) -> Res<bool> + '_ {
        move |t| {
            *n += 1;
            Ok(t >= thr)
        }
    }

    #[test]
    fn bisection_finds_the_passing_bound_within_the_resolution() {
        for thr in [0.3127e-9, -0.0433e-9, 1.5e-9] {
            for guess in [None, Some((thr + 3.0 * PS, 10.0 * PS)), Some((thr - 0.2e-9, 10.0 * PS)), Some((thr + 0.5e-9, 10.0 * PS))] {
                for known in [true, false] {
                    let mut n = 0;
                    let f = search(2e-9, known, -2e-9, guess, PS, LIMIT, step(thr, &mut n)).unwrap();
                    assert!(f.value >= thr && f.value - thr <= PS, "{thr:e} {guess:?}: {:e}", f.value);
                    assert_eq!(f.runs, n, "every judged point counts");
                    assert!(f.runs <= LIMIT);
                }
            }
        }
        // without a guess: the failing bound, then ceil(log2(width / resolution)) bisections
        let mut n = 0;
        let f = search(2e-9, true, -2e-9, None, PS, LIMIT, step(0.1e-9, &mut n)).unwrap();
        assert_eq!(f.runs, 1 + 12, "the failing bound, then 4 ns to 1 ps: 12 halvings");
        let mut n = 0;
        assert_eq!(search(2e-9, false, -2e-9, None, PS, LIMIT, step(0.1e-9, &mut n)).unwrap().runs, 2 + 12, "both bounds");
        // a good guess takes fewer, and needs neither far bound
        let mut m = 0;
        let g = search(2e-9, false, -2e-9, Some((0.1e-9 + 2.0 * PS, 10.0 * PS)), PS, LIMIT, step(0.1e-9, &mut m)).unwrap();
        assert!(g.runs <= 2 + 5, "{}", g.runs);
    }

    #[test]
    fn a_search_that_cannot_bracket_is_an_error() {
        // every point passes: the failing bound passes too
        for known in [true, false] {
            let e = search(2e-9, known, -2e-9, None, PS, LIMIT, |_| Ok(true)).unwrap_err();
            assert!(e.contains("cannot bracket") && e.contains("failing bound"), "{e}");
            let e = search(2e-9, known, -2e-9, Some((0.0, 10.0 * PS)), PS, LIMIT, |_| Ok(true)).unwrap_err();
            assert!(e.contains("cannot bracket"), "{e}");
        }
        // every point fails: the passing bound, simulated when not known, fails
        for guess in [None, Some((0.0, 10.0 * PS))] {
            let e = search(2e-9, false, -2e-9, guess, PS, LIMIT, |_| Ok(false)).unwrap_err();
            assert!(e.contains("cannot bracket") && e.contains("passing bound"), "{e}");
        }
        // bounds in the wrong order
        assert!(search(-2e-9, true, 2e-9, None, PS, LIMIT, |_| Ok(true)).unwrap_err().contains("no bracket"));
        // a judge error (a transient that failed) stops the search
        let e = search(2e-9, true, -2e-9, None, PS, LIMIT, |_| Err("ngspice stopped".to_string())).unwrap_err();
        assert_eq!(e, "ngspice stopped");
    }

    #[test]
    fn the_transient_count_is_limited() {
        let mut n = 0;
        let e = search(2e-9, true, -2e-9, None, PS, 8, step(0.1e-9, &mut n)).unwrap_err();
        assert!(e.contains("limit of 8 transients"), "{e}");
        assert_eq!(n, 8);
        // just enough: 1 + 12
        let mut n = 0;
        assert!(search(2e-9, true, -2e-9, None, PS, 13, step(0.1e-9, &mut n)).is_ok());
        let mut n = 0;
        assert!(search(2e-9, true, -2e-9, None, PS, 12, step(0.1e-9, &mut n)).is_err());
    }

}
