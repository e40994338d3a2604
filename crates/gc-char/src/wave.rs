//! Waveform measurements on a transient's vectors: threshold crossings, interpolation, integrals, the spec's
//! thresholds, and the two checks every characterisation run makes (the output settled at the end of each hold;
//! delay and transition of one output edge). Shared by the characteriser and `gc-char size`.

use crate::spec::{Res, Spec};

/// First crossing of `level` in the given direction at or after t0, linearly interpolated.
pub(crate) fn crossing(t: &[f64], y: &[f64], level: f64, rising: bool, t0: f64) -> Option<f64> {
    for k in 1..t.len() {
        if t[k] < t0 {
            continue;
        }
        let (a, b) = (y[k - 1], y[k]);
        let hit = if rising { a < level && b >= level } else { a > level && b <= level };
        if hit {
            let f = (level - a) / (b - a);
            let tc = t[k - 1] + f * (t[k] - t[k - 1]);
            if tc >= t0 {
                return Some(tc);
            }
        }
    }
    None
}

/// Value at time tq (linear interpolation).
pub(crate) fn at(t: &[f64], y: &[f64], tq: f64) -> f64 {
    if tq <= t[0] {
        return y[0];
    }
    for k in 1..t.len() {
        if t[k] >= tq {
            let f = (tq - t[k - 1]) / (t[k] - t[k - 1]);
            return y[k - 1] + f * (y[k] - y[k - 1]);
        }
    }
    *y.last().unwrap()
}

/// Integral of y over [ta, tb] (trapezoid, with interpolated ends).
pub(crate) fn integ(t: &[f64], y: &[f64], ta: f64, tb: f64) -> f64 {
    let mut s = 0.0;
    let mut tp = ta;
    let mut yp = at(t, y, ta);
    for k in 0..t.len() {
        if t[k] <= ta {
            continue;
        }
        if t[k] >= tb {
            break;
        }
        s += 0.5 * (yp + y[k]) * (t[k] - tp);
        tp = t[k];
        yp = y[k];
    }
    let yb = at(t, y, tb);
    s + 0.5 * (yp + yb) * (tb - tp)
}

/// The spec's Liberty thresholds as fractions of VDD (one reader: the sizing bench uses it too).
#[derive(Clone, Debug)]
pub(crate) struct Th {
    pub(crate) in_rise: f64,
    pub(crate) in_fall: f64,
    pub(crate) out_rise: f64,
    pub(crate) out_fall: f64,
    pub(crate) lo_rise: f64,
    pub(crate) hi_rise: f64,
    pub(crate) lo_fall: f64,
    pub(crate) hi_fall: f64,
}

impl Th {
    pub(crate) fn load(spec: &Spec) -> Res<Th> {
        let g = |k: &str| -> Res<f64> { Ok(spec.f64(&format!("liberty.thresholds.{k}"))? / 100.0) };
        Ok(Th {
            in_rise: g("input_threshold_pct_rise")?,
            in_fall: g("input_threshold_pct_fall")?,
            out_rise: g("output_threshold_pct_rise")?,
            out_fall: g("output_threshold_pct_fall")?,
            lo_rise: g("slew_lower_threshold_pct_rise")?,
            hi_rise: g("slew_upper_threshold_pct_rise")?,
            lo_fall: g("slew_lower_threshold_pct_fall")?,
            hi_fall: g("slew_upper_threshold_pct_fall")?,
        })
    }
}

/// The output within full_rail of its rail at each (time, level) check: at the end of every hold.
pub(crate) fn settled(t: &[f64], vout: &[f64], out: &str, vdd: f64, full_rail: f64, window: f64, checks: [(f64, bool); 3]) -> Res<()> {
    let tol = full_rail * vdd;
    let rail = |b: bool| if b { vdd } else { 0.0 };
    let bad = checks.iter().find(|(tq, want)| (at(t, vout, *tq) - rail(*want)).abs() > tol);
    if let Some((tq, want)) = bad {
        // a longer hold would change the energy's definition (charz.rs, module doc): stop instead
        return Err(format!(
            "measure did not trigger: output {out} is {:.4} V at {tq:e} s, not within {} % of its rail {} V \
             at the end of the hold time {window:e} s (the internal-energy window of the Liberty header)",
            at(t, vout, *tq),
            full_rail * 100.0,
            rail(*want)
        ));
    }
    Ok(())
}

/// Delay (input threshold to output threshold) and output transition of the output edge that the input edge
/// starting at `ta` causes; the edge must end before `tb`.
#[allow(clippy::too_many_arguments)]
pub(crate) fn output_edge(th: &Th, t: &[f64], vin: &[f64], vout: &[f64], pin: &str, out: &str, vdd: f64, in_rising: bool, y_hi_in: bool, ta: f64, tb: f64) -> Res<(f64, f64)> {
    let out_rising = if in_rising { y_hi_in } else { !y_hi_in };
    let tin = crossing(t, vin, vdd * if in_rising { th.in_rise } else { th.in_fall }, in_rising, ta)
        .ok_or_else(|| format!("measure did not trigger: input {} {} crossing", pin, if in_rising { "rise" } else { "fall" }))?;
    let lvl = vdd * if out_rising { th.out_rise } else { th.out_fall };
    let tout = crossing(t, vout, lvl, out_rising, ta)
        .ok_or_else(|| format!("measure did not trigger: output {out} {} crossing", if out_rising { "rise" } else { "fall" }))?;
    let (lo, hi) = if out_rising { (th.lo_rise, th.hi_rise) } else { (th.lo_fall, th.hi_fall) };
    let (first, second) = if out_rising { (lo, hi) } else { (hi, lo) };
    let ta_s = crossing(t, vout, vdd * first, out_rising, ta).ok_or_else(|| "measure did not trigger: output slew start".to_string())?;
    let tb_s = crossing(t, vout, vdd * second, out_rising, ta_s).ok_or_else(|| "measure did not trigger: output slew end".to_string())?;
    if tout > tb || tb_s > tb {
        return Err("output edge outside its window".into());
    }
    Ok((tout - tin, tb_s - ta_s))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn crossing_interpolates_and_respects_direction() {
        let t = [0.0, 1.0, 2.0, 3.0];
        let y = [0.0, 1.0, 0.0, 1.0];
        assert_eq!(crossing(&t, &y, 0.5, true, 0.0), Some(0.5));
        assert_eq!(crossing(&t, &y, 0.5, false, 0.0), Some(1.5));
        assert_eq!(crossing(&t, &y, 0.5, true, 1.0), Some(2.5));
        assert_eq!(crossing(&t, &y, 2.0, true, 0.0), None);
    }

    #[test]
    fn integral_over_a_window() {
        let t = [0.0, 1.0, 2.0, 3.0];
        let y = [1.0, 1.0, 1.0, 1.0];
        assert!((integ(&t, &y, 0.5, 2.5) - 2.0).abs() < 1e-12);
        let r = [0.0, 1.0, 2.0, 3.0];
        assert!((integ(&t, &r, 0.0, 2.0) - 2.0).abs() < 1e-12);
        assert!((at(&t, &r, 1.25) - 1.25).abs() < 1e-12);
    }
}
