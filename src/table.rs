use crate::{bail, Result};

/// An NLDM table: `values[i][j]` belongs to `index_1[i]` and `index_2[j]`.
#[derive(Debug, Clone, PartialEq)]
pub struct Table2 {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table2 {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Result<Self> {
        check_axis("index_1", &index_1)?;
        check_axis("index_2", &index_2)?;
        if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
            bail!(
                "table values are not {} by {}",
                index_1.len(),
                index_2.len()
            );
        }
        if values.iter().flatten().any(|v| !v.is_finite()) {
            bail!("table holds a value that is not a number");
        }
        Ok(Table2 { index_1, index_2, values })
    }

    /// Bilinear interpolation inside the grid. A point outside it is an
    /// error, never an extrapolation.
    pub fn lookup(&self, x1: f64, x2: f64) -> Result<f64> {
        let (i, u) = locate("index_1", &self.index_1, x1)?;
        let (j, v) = locate("index_2", &self.index_2, x2)?;
        let corner = |a: usize, b: usize| self.values[a][b];
        Ok((1.0 - u) * (1.0 - v) * corner(i, j)
            + u * (1.0 - v) * corner(i + 1, j)
            + (1.0 - u) * v * corner(i, j + 1)
            + u * v * corner(i + 1, j + 1))
    }
}

/// A one-axis table, such as a pulse width over related_pin_transition.
#[derive(Debug, Clone, PartialEq)]
pub struct Table1 {
    pub index_1: Vec<f64>,
    pub values: Vec<f64>,
}

impl Table1 {
    pub fn new(index_1: Vec<f64>, values: Vec<f64>) -> Result<Self> {
        check_axis("index_1", &index_1)?;
        if values.len() != index_1.len() {
            bail!("table holds {} values for {} index points", values.len(), index_1.len());
        }
        if values.iter().any(|v| !v.is_finite()) {
            bail!("table holds a value that is not a number");
        }
        Ok(Table1 { index_1, values })
    }

    /// Linear interpolation inside the axis, and an error outside it.
    pub fn lookup(&self, x1: f64) -> Result<f64> {
        let (i, u) = locate("index_1", &self.index_1, x1)?;
        Ok((1.0 - u) * self.values[i] + u * self.values[i + 1])
    }
}

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if axis.len() < 2 {
        bail!("{name} needs at least two points");
    }
    if axis.windows(2).any(|w| !(w[1] > w[0])) {
        bail!("{name} is not strictly increasing");
    }
    Ok(())
}

/// The interval that holds `x` and the fraction of the way across it.
fn locate(name: &str, axis: &[f64], x: f64) -> Result<(usize, f64)> {
    let first = axis[0];
    let last = axis[axis.len() - 1];
    if !(x >= first && x <= last) {
        bail!("lookup at {x:e} lies outside {name} ({first:e} to {last:e})");
    }
    let k = axis.windows(2).position(|w| x <= w[1]).unwrap_or(axis.len() - 2);
    Ok((k, (x - axis[k]) / (axis[k + 1] - axis[k])))
}

#[cfg(test)]
mod tests {
    use super::*;

    // Corners all differ, and the second axis is uneven, so a swapped axis
    // or a wrong weight shows.
    fn sample() -> Table2 {
        Table2::new(
            vec![1.0, 2.0, 4.0],
            vec![10.0, 30.0, 40.0],
            vec![
                vec![1.0, 2.0, 7.0],
                vec![3.0, 5.0, 11.0],
                vec![4.0, 13.0, 17.0],
            ],
        )
        .unwrap()
    }

    #[test]
    fn on_grid_points() {
        let t = sample();
        assert_eq!(t.lookup(1.0, 10.0).unwrap(), 1.0);
        assert_eq!(t.lookup(4.0, 40.0).unwrap(), 17.0);
        assert_eq!(t.lookup(2.0, 30.0).unwrap(), 5.0);
    }

    #[test]
    fn off_grid_in_both_axes() {
        // x1 = 1.5 is halfway, x2 = 15 a quarter of the way across
        let t = sample();
        let expected = 0.5 * 0.75 * 1.0 + 0.5 * 0.75 * 3.0 + 0.5 * 0.25 * 2.0 + 0.5 * 0.25 * 5.0;
        assert!((t.lookup(1.5, 15.0).unwrap() - expected).abs() < 1e-12);
    }

    #[test]
    fn off_grid_in_last_interval() {
        // x1 = 3 is halfway in the last interval, x2 = 38 is 0.8 of the way
        let t = sample();
        let expected = 0.5 * 0.2 * 5.0 + 0.5 * 0.2 * 13.0 + 0.5 * 0.8 * 11.0 + 0.5 * 0.8 * 17.0;
        assert!((t.lookup(3.0, 38.0).unwrap() - expected).abs() < 1e-12);
    }

    #[test]
    fn just_past_the_last_index_fails() {
        let t = sample();
        assert!(t.lookup(4.0 * (1.0 + 1e-9), 20.0).is_err());
        assert!(t.lookup(2.0, 40.0 * (1.0 + 1e-9)).is_err());
        assert!(t.lookup(1.0 * (1.0 - 1e-9), 20.0).is_err());
        assert!(t.lookup(f64::NAN, 20.0).is_err());
    }

    fn line() -> Table1 {
        Table1::new(vec![5.0, 20.0, 100.0], vec![-3.0, 9.0, 41.0]).unwrap()
    }

    #[test]
    fn one_axis_on_and_off_the_grid() {
        let t = line();
        assert_eq!(t.lookup(5.0).unwrap(), -3.0);
        assert_eq!(t.lookup(100.0).unwrap(), 41.0);
        // a fifth of the way across the first interval, and 0.75 of the last
        assert!((t.lookup(8.0).unwrap() - (-3.0 + 0.2 * 12.0)).abs() < 1e-12);
        assert!((t.lookup(80.0).unwrap() - (9.0 + 0.75 * 32.0)).abs() < 1e-12);
    }

    #[test]
    fn one_axis_outside_or_garbled_fails() {
        let t = line();
        assert!(t.lookup(100.0 * (1.0 + 1e-9)).is_err());
        assert!(t.lookup(4.999).is_err());
        assert!(t.lookup(f64::NAN).is_err());
        assert!(Table1::new(vec![1.0, 2.0], vec![1.0]).is_err());
        assert!(Table1::new(vec![2.0, 1.0], vec![1.0, 2.0]).is_err());
        assert!(Table1::new(vec![1.0, 2.0], vec![1.0, f64::INFINITY]).is_err());
    }

    #[test]
    fn malformed_tables_fail() {
        assert!(Table2::new(vec![1.0, 1.0], vec![1.0, 2.0], vec![vec![0.0; 2]; 2]).is_err());
        assert!(Table2::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![0.0; 2]]).is_err());
        assert!(Table2::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![vec![0.0, f64::NAN]; 2]).is_err());
    }
}
