//! max_capacitance of an output pin from the arcs' transition tables: a measurement the characteriser needs (the
//! pass inputs' pin capacitance is measured with every output at it) and the Liberty prints.

use crate::printed::{floor6, num};
use crate::results::ArcResult;
use crate::spec::{drive_of, Res, Spec};
use crate::worst;

/// max_capacitance of one output pin at one corner: the spec's ceiling, lowered to the load at which the
/// pin's slowest transition reaches `max_tr`. Over every arc to the pin, both rise_transition and
/// fall_transition, every table row whose input transition is at most `max_tr`: the first load index
/// whose value reaches `max_tr`, the crossing interpolated linearly in load between it and the index
/// before (from the values as printed); the smallest crossing, rounded down to the printed digits. So no
/// table entry within max_capacitance (at input transition <= max_tr) exceeds max_tr.
/// Err when a row reaches `max_tr` at its smallest load (the table holds no load the pin can drive).
pub fn max_capacitance(arcs: &[&ArcResult], slews: &[f64], loads: &[f64], max_tr: f64, ceiling: f64) -> Result<f64, String> {
    let printed = |x: f64| num(x).parse::<f64>().unwrap_or(x);
    let mut crossings = vec![ceiling];
    for a in arcs {
        for (nm, t) in [("rise_transition", &a.rise_transition), ("fall_transition", &a.fall_transition)] {
            for (i, row) in t.iter().enumerate() {
                if slews[i] > max_tr {
                    continue;
                }
                let v: Vec<f64> = row.iter().map(|x| printed(*x)).collect();
                let Some(j) = v.iter().position(|x| *x >= max_tr) else { continue };
                if j == 0 {
                    return Err(format!(
                        "arc {}: {nm} is {} ns at input transition {} ns and the smallest load {} pF, already at max_transition {} ns",
                        a.pin, v[0], slews[i], loads[0], max_tr
                    ));
                }
                let c = loads[j - 1] + (max_tr - v[j - 1]) / (v[j] - v[j - 1]) * (loads[j] - loads[j - 1]);
                crossings.push(c);
            }
        }
    }
    let lim = worst::least(&crossings, "max_capacitance: the smallest crossing of max_transition")?;
    Ok(if lim < ceiling { floor6(lim) } else { ceiling })
}

/// max_capacitance of output `out` of cell `name` at a corner from its arcs' transition tables: the spec's ceiling and
/// max_transition, the loads of the cell's drive. The Liberty writes it and the pass-input pin capacitance loads every
/// output with it (charz.rs).
pub fn output_max_capacitance(spec: &Spec, name: &str, out: &str, arcs: &[ArcResult], slews: &[f64], loads1: &[f64]) -> Res<f64> {
    let d = drive_of(name);
    let ceiling = spec.f64("liberty.limits.max_capacitance_pf_drive1")? * d;
    let loads: Vec<f64> = loads1.iter().map(|l| l * d).collect();
    let maxtr = spec.f64("liberty.limits.default_max_transition_ns")?;
    let arcs: Vec<&ArcResult> = arcs.iter().filter(|a| a.output == out).collect();
    max_capacitance(&arcs, slews, &loads, maxtr, ceiling)
}

#[cfg(test)]
mod tests {
    use super::max_capacitance;
    use crate::printed::num;
    use crate::results::ArcResult;

    fn arc(rise: Vec<Vec<f64>>, fall: Vec<Vec<f64>>) -> ArcResult {
        let z = vec![vec![0.0; 3]; 2];
        ArcResult {
            pin: "A".into(),
            output: "Y".into(),
            sense: "negative_unate".into(),
            side_when_rise: String::new(),
            side_when_fall: String::new(),
            side_trials: vec![],
            when: String::new(),
            drive: None,
            timing_type: String::new(),
            cell_rise: z.clone(),
            cell_fall: z.clone(),
            rise_transition: rise,
            fall_transition: fall,
            rise_power: z.clone(),
            fall_power: z,
        }
    }

    #[test]
    fn max_capacitance_is_the_first_crossing_or_the_ceiling() {
        let slews = [0.1, 1.0];
        let loads = [0.0, 0.1, 0.2];
        // fall reaches 1.0 ns halfway between 0.1 and 0.2 pF in the slow row; rise never does
        let a = arc(vec![vec![0.1, 0.3, 0.5], vec![0.2, 0.4, 0.6]], vec![vec![0.1, 0.5, 0.9], vec![0.2, 0.8, 1.2]]);
        let c = max_capacitance(&[&a], &slews, &loads, 1.0, 0.3).unwrap();
        assert!((c - 0.15).abs() < 1e-12, "{c}");
        assert_eq!(max_capacitance(&[&a], &slews, &loads, 1.0, 0.12).unwrap(), 0.12, "never above the ceiling");
        assert_eq!(max_capacitance(&[&a], &slews, &loads, 2.0, 0.3).unwrap(), 0.3, "no crossing: the ceiling");
        // rows with an input transition above max_tr do not count
        // (the 1.0 ns row would cross 0.95 ns at 0.1375 pF; the 0.1 ns row never does)
        assert_eq!(max_capacitance(&[&a], &slews, &loads, 0.95, 0.3).unwrap(), 0.3);
        // rounded down to 6 digits, never up
        let b = arc(vec![vec![0.1, 0.3, 0.5]; 2], vec![vec![0.1, 0.3, 0.6]; 2]);
        let c = max_capacitance(&[&b], &slews, &loads, 0.4, 0.3).unwrap();
        assert_eq!(c, 0.133333, "{c}");
        assert_eq!(num(max_capacitance(&[&a], &slews, &loads, 0.3, 0.3).unwrap()), "0.05");
        let e = max_capacitance(&[&a], &[0.01, 0.02], &loads, 0.05, 0.3).unwrap_err();
        assert!(e.contains("smallest load"), "{e}");
    }

    #[test]
    fn max_capacitance_is_the_smallest_crossing_over_arcs_in_both_orders() {
        let slews = [0.1, 1.0];
        let loads = [0.0, 0.1, 0.2];
        // arc a crosses 1.0 ns at 0.15 pF (fall, slow row), arc b at 0.125 pF (rise, slow row)
        let a = arc(vec![vec![0.1, 0.3, 0.5]; 2], vec![vec![0.1, 0.5, 0.9], vec![0.2, 0.8, 1.2]]);
        let b = arc(vec![vec![0.1, 0.3, 0.5], vec![0.2, 0.6, 2.2]], vec![vec![0.1, 0.3, 0.5]; 2]);
        for arcs in [[&a, &b], [&b, &a]] {
            let c = max_capacitance(&arcs, &slews, &loads, 1.0, 0.3).unwrap();
            assert!((c - 0.125).abs() < 1e-12, "{c}");
        }
        // NaN in a table: no limit is taken from it
        let n = arc(vec![vec![0.1, 0.3, 0.5], vec![0.2, f64::NAN, 1.2]], vec![vec![0.1, 0.3, 0.5]; 2]);
        assert!(max_capacitance(&[&a, &n], &slews, &loads, 1.0, 0.3).unwrap_err().contains("NaN"));
    }
}
