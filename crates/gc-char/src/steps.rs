//! The time-step policy of the characteriser's transients (tech/char.toml [steps]): ngspice's own truncation-error
//! control with tightened tolerances and a largest step that is a fraction of the hold time W. A fixed small step
//! over the whole of W (the old policy) spent most time points on the quiet tail of each hold.
//! `scale` < 1 gives the convergence check's finer reference: the largest and first steps times `scale`, and the
//! truncation-error factor trtol times `scale`^[converge] tolerance_power. reltol (it also sets Newton's convergence)
//! and chgtol (a floor in coulombs) stay: tightened they stop ngspice with "timestep too small" on the driven runs.

use std::path::{Path, PathBuf};

use crate::spec::Res;

#[derive(Clone, Debug)]
pub struct StepPolicy {
    pub path: PathBuf,
    pub tmax_per_window: f64,
    pub reltol: f64,
    pub chgtol: f64,
    pub trtol: f64,
    pub first_step_per_ramp: f64,
    pub first_step_min: f64,
    pub first_step_max: f64,
    /// the most time points one transient may take (ngspice.rs halts it past them)
    pub max_points: usize,
    pub scale: f64,
    /// the truncation-error control's exponent of `scale` (1 when scale is 1)
    pub tol_power: f64,
}

impl StepPolicy {
    /// tech/char.toml of the repo, or `path`.
    pub fn load(repo: &Path, path: Option<&Path>, scale: f64) -> Res<StepPolicy> {
        let path = path.map(Path::to_path_buf).unwrap_or_else(|| repo.join("tech/char.toml"));
        let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: cannot read the step policy: {e}", path.display()))?;
        let root: toml::Table = text.parse().map_err(|e| format!("{}: not valid TOML: {e}", path.display()))?;
        let steps = root
            .get("steps")
            .and_then(|v| v.as_table())
            .ok_or_else(|| format!("{}: no table [steps]", path.display()))?;
        let f = |k: &str| -> Res<f64> {
            let v = steps.get(k).ok_or_else(|| format!("{}: [steps] has no key {k}", path.display()))?;
            let x = match v {
                toml::Value::Float(x) => *x,
                toml::Value::Integer(i) => *i as f64,
                _ => return Err(format!("{}: [steps] {k} is not a number", path.display())),
            };
            if !(x.is_finite() && x > 0.0) {
                return Err(format!("{}: [steps] {k} = {x} must be a positive number", path.display()));
            }
            Ok(x)
        };
        if !(scale.is_finite() && scale > 0.0) {
            return Err(format!("step scale {scale} must be a positive number"));
        }
        let tol_power = if scale == 1.0 {
            1.0
        } else {
            let c = root.get("converge").and_then(|v| v.as_table()).ok_or_else(|| format!("{}: no table [converge]", path.display()))?;
            match c.get("tolerance_power") {
                Some(toml::Value::Float(x)) if x.is_finite() && *x > 0.0 => *x,
                Some(toml::Value::Integer(i)) if *i > 0 => *i as f64,
                Some(_) => return Err(format!("{}: [converge] tolerance_power must be a positive number", path.display())),
                None => return Err(format!("{}: [converge] has no key tolerance_power", path.display())),
            }
        };
        let p = StepPolicy {
            tmax_per_window: f("tmax_per_window")?,
            reltol: f("reltol")?,
            chgtol: f("chgtol")?,
            trtol: f("trtol")?,
            first_step_per_ramp: f("first_step_per_ramp")?,
            first_step_min: f("first_step_min")?,
            first_step_max: f("first_step_max")?,
            max_points: {
                let m = f("max_points")?;
                if m.fract() != 0.0 {
                    return Err(format!("{}: [steps] max_points = {m} must be a whole number", path.display()));
                }
                m as usize
            },
            path,
            scale,
            tol_power,
        };
        if p.first_step_min > p.first_step_max {
            return Err(format!("{}: [steps] first_step_min is above first_step_max", p.path.display()));
        }
        Ok(p)
    }

    /// The deck's `.option` line of the error control (it holds for the leakage operating points too).
    pub fn option_line(&self) -> String {
        let c = self.scale.powf(self.tol_power);
        format!(".option reltol={:e} chgtol={:e} trtol={:e}", self.reltol, self.chgtol, self.trtol * c)
    }

    /// The policy in words, for the Liberty header.
    pub fn describe(&self) -> String {
        format!(
            "ngspice's truncation-error control with reltol {:e}, chgtol {:e} C, trtol {}, largest step W / {}, first step the \
             full ramp / {} within [{}, {}] ps",
            self.reltol,
            self.chgtol,
            self.trtol * self.scale.powf(self.tol_power),
            self.tmax_per_window / self.scale,
            self.first_step_per_ramp / self.scale,
            self.first_step_min * 1e12 * self.scale,
            self.first_step_max * 1e12 * self.scale
        )
    }

    /// The `tran` command of one run: `ramp` the full input ramp (s), `window` the longest hold (s), `tend` its end.
    pub fn tran(&self, ramp: f64, window: f64, tend: f64) -> String {
        let first = (ramp / self.first_step_per_ramp).clamp(self.first_step_min, self.first_step_max) * self.scale;
        let tmax = window / self.tmax_per_window * self.scale;
        format!("tran {first:e} {tend:e} 0 {tmax:e}")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn write(dir: &Path, text: &str) -> PathBuf {
        std::fs::create_dir_all(dir).unwrap();
        let p = dir.join("char.toml");
        std::fs::write(&p, text).unwrap();
        p
    }

    const GOOD: &str = "[steps]\ntmax_per_window = 100\nreltol = 5e-5\nchgtol = 5e-19\ntrtol = 1\n\
                        first_step_per_ramp = 50\nfirst_step_min = 0.5e-12\nfirst_step_max = 10e-12\n\
                        max_points = 100000\n\
                        [converge]\ntolerance_power = 2\n";

    /// (first step, tend, tmax) of a `tran` command
    fn nums(t: &str) -> Vec<f64> {
        let w: Vec<f64> = t.split_whitespace().skip(1).map(|x| x.parse().unwrap()).collect();
        vec![w[0], w[1], w[3]]
    }

    fn close(a: &[f64], b: &[f64]) -> bool {
        a.iter().zip(b).all(|(x, y)| (x - y).abs() <= 1e-9 * y.abs())
    }

    #[test]
    fn finer_scales_steps_and_tolerances() {
        let d = std::env::temp_dir().join(format!("gc-steps-{}", std::process::id()));
        let p = write(&d, GOOD);
        let a = StepPolicy::load(&d, Some(&p), 1.0).unwrap();
        let b = StepPolicy::load(&d, Some(&p), 0.25).unwrap();
        assert!(close(&nums(&a.tran(0.25e-9, 4e-9, 8e-9)), &[5e-12, 8e-9, 4e-11]));
        assert!(close(&nums(&b.tran(0.25e-9, 4e-9, 8e-9)), &[1.25e-12, 8e-9, 1e-11]));
        assert_eq!(a.option_line(), ".option reltol=5e-5 chgtol=5e-19 trtol=1e0");
        assert_eq!(b.option_line(), ".option reltol=5e-5 chgtol=5e-19 trtol=6.25e-2");
        // a fast ramp's first step stops at first_step_min, a slow one's at first_step_max
        assert!(close(&nums(&a.tran(1e-12, 4e-9, 8e-9)), &[5e-13, 8e-9, 4e-11]));
        assert!(close(&nums(&a.tran(1e-6, 4e-9, 8e-9)), &[1e-11, 8e-9, 4e-11]));
    }

    #[test]
    fn missing_or_garbled_keys_name_file_and_key() {
        let d = std::env::temp_dir().join(format!("gc-steps-bad-{}", std::process::id()));
        let p = write(&d, &GOOD.replace("reltol = 5e-5\n", ""));
        let e = StepPolicy::load(&d, Some(&p), 1.0).unwrap_err();
        assert!(e.contains("char.toml") && e.contains("reltol"), "{e}");
        let p = write(&d, &GOOD.replace("trtol = 1", "trtol = \"one\""));
        let e = StepPolicy::load(&d, Some(&p), 1.0).unwrap_err();
        assert!(e.contains("trtol") && e.contains("not a number"), "{e}");
        let p = write(&d, &GOOD.replace("tmax_per_window = 100", "tmax_per_window = -1"));
        assert!(StepPolicy::load(&d, Some(&p), 1.0).unwrap_err().contains("tmax_per_window"));
        let p = write(&d, "[step]\n");
        assert!(StepPolicy::load(&d, Some(&p), 1.0).unwrap_err().contains("[steps]"));
        let p = write(&d, &GOOD.replace("tolerance_power = 2", "tolerance_power = 0"));
        assert!(StepPolicy::load(&d, Some(&p), 1.0).is_ok(), "the policy itself needs no [converge]");
        assert!(StepPolicy::load(&d, Some(&p), 0.25).unwrap_err().contains("tolerance_power"));
    }
}
