//! The library's printed numbers: 6 significant digits, as the Liberty and Verilog write them. A limit computed from
//! printed values (max_capacitance, maxcap.rs) uses the same digits, so the views never print above it.

/// A number with 6 significant digits, plain decimal (no exponent) when 1e-6 <= |x| < 1e6.
pub fn num(x: f64) -> String {
    if x == 0.0 {
        return "0".into();
    }
    let a = x.abs();
    if !(1e-6..1e6).contains(&a) {
        return format!("{x:.5e}");
    }
    let mag = a.log10().floor() as i32;
    let dec = (5 - mag).max(0) as usize;
    let s = format!("{x:.dec$}");
    if s.contains('.') {
        let s = s.trim_end_matches('0').trim_end_matches('.').to_string();
        if s == "-0" { "0".into() } else { s }
    } else {
        s
    }
}

/// `x` rounded down to 6 significant digits (what `num` prints), so a limit never prints above its value.
pub fn floor6(x: f64) -> f64 {
    if x <= 0.0 || !x.is_finite() {
        return x;
    }
    let m = 10f64.powi(5 - x.log10().floor() as i32);
    let y = x * m;
    // a value already on 6 digits stays (0.0125 * 1e7 is 124999.99999...)
    let r = y.round();
    (if (y - r).abs() < 1e-6 { r } else { y.floor() }) / m
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers() {
        assert_eq!(num(0.15225481), "0.152255");
        assert_eq!(num(3.3), "3.3");
        assert_eq!(num(25.0), "25");
        assert_eq!(num(0.0044), "0.0044");
        assert_eq!(num(-0.0631234567), "-0.0631235");
        assert_eq!(num(1.2e-9), "1.20000e-9");
        assert_eq!(num(0.0), "0");
    }
}
