// Everything inside the program is SI; these convert at the file boundaries.

pub const PS: f64 = 1e-12;
pub const NS: f64 = 1e-9;
pub const FF: f64 = 1e-15;
pub const PF: f64 = 1e-12;
pub const NW: f64 = 1e-9;
pub const PJ: f64 = 1e-12;
pub const FJ: f64 = 1e-15;

/// Log-spaced points from `first` to `last`, both included.
pub fn log_space(first: f64, last: f64, count: usize) -> Vec<f64> {
    assert!(count >= 2 && first > 0.0 && last > first);
    let ratio = (last / first).ln() / (count - 1) as f64;
    (0..count)
        .map(|k| {
            if k == count - 1 {
                last
            } else {
                first * (ratio * k as f64).exp()
            }
        })
        .collect()
}

/// A number in SPICE's own notation, to six significant digits.
pub fn spice_number(value: f64) -> String {
    format!("{:.6e}", value)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn log_space_ends_exactly() {
        let points = log_space(5.0 * PS, 3.0 * NS, 9);
        assert_eq!(points.len(), 9);
        assert_eq!(points[0], 5.0 * PS);
        assert_eq!(points[8], 3.0 * NS);
        let ratio = points[1] / points[0];
        assert!((points[5] / points[4] - ratio).abs() < 1e-9);
    }
}
