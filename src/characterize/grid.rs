use std::collections::BTreeMap;

use crate::cells::Edge;
use crate::model::{Figures, Refinement};
use crate::table::Table2;
use crate::units::{FF, NS, PS};
use crate::{bail, err, Result};

// Index grid
pub const BASE_POINTS: usize = 9;
pub const FIRST_SLEW: f64 = 5.0 * PS;
pub const LAST_SLEW: f64 = 3.0 * NS;
pub const FIRST_LOAD: f64 = 0.5 * FF;
pub const MAX_OUTPUT_SLEW: f64 = 3.0 * NS;
pub const MAX_AXIS_POINTS: usize = 14;
pub const REFINE_FRACTION: f64 = 0.025;
pub const REFINE_FLOOR: f64 = 1.0 * PS;

/// The specification's bound on a written value against a direct run: 5 %
/// or 2 ps, whichever is larger.
pub const ARC_BOUND_FRACTION: f64 = 0.05;
pub const ARC_BOUND_FLOOR: f64 = 2.0 * PS;

/// Whether an interpolated value misses a simulated one by more than the
/// refinement tolerance.
pub fn misses(interpolated: f64, simulated: f64) -> bool {
    (interpolated - simulated).abs() > (REFINE_FRACTION * simulated.abs()).max(REFINE_FLOOR)
}

fn ratio(interpolated: f64, simulated: f64) -> f64 {
    (interpolated - simulated).abs() / (REFINE_FRACTION * simulated.abs()).max(REFINE_FLOOR)
}

// Grid and refinement

/// Simulated figures by (slew, load), keyed on the exact axis values.
type Sims = BTreeMap<(u64, u64), Figures>;

fn key(slew: f64, load: f64) -> (u64, u64) {
    (slew.to_bits(), load.to_bits())
}

/// Runs the base grid, then the centre of every grid cell, and adds the row
/// and column through each centre whose interpolated delay or slew misses.
pub fn refine<F>(mut slews: Vec<f64>, mut loads: Vec<f64>, mut simulate: F) -> Result<(Vec<f64>, Vec<f64>, Sims, Refinement)>
where
    F: FnMut(&[(f64, f64)]) -> Result<Vec<Figures>>,
{
    let mut sims = Sims::new();
    let mut report = Refinement::default();
    loop {
        report.rounds += 1;

        let mut wanted: Vec<(f64, f64)> = Vec::new();
        for &s in &slews {
            for &l in &loads {
                if !sims.contains_key(&key(s, l)) {
                    wanted.push((s, l));
                }
            }
        }
        let mut centres = Vec::new();
        for pair_s in slews.windows(2) {
            for pair_l in loads.windows(2) {
                let centre = ((pair_s[0] + pair_s[1]) / 2.0, (pair_l[0] + pair_l[1]) / 2.0);
                if !sims.contains_key(&key(centre.0, centre.1)) {
                    wanted.push(centre);
                }
                centres.push(centre);
            }
        }
        if !wanted.is_empty() {
            let figures = simulate(&wanted)?;
            if figures.len() != wanted.len() {
                bail!("simulation returned {} points for {}", figures.len(), wanted.len());
            }
            for (&(s, l), f) in wanted.iter().zip(figures) {
                sims.insert(key(s, l), f);
            }
        }

        let mut missed: Vec<(f64, f64, String, f64)> = Vec::new();
        for &(s, l) in &centres {
            let simulated = sims[&key(s, l)];
            for edge in [Edge::Rise, Edge::Fall] {
                let Some(at_centre) = simulated.edge(edge) else { continue };
                for (figure, pick) in [("delay", 0usize), ("slew", 1usize)] {
                    let table = grid_table(&slews, &loads, &sims, |f| {
                        f.edge(edge).map(|e| if pick == 0 { e.delay } else { e.slew })
                    })?;
                    let interpolated = table.lookup(s, l)?;
                    let value = if pick == 0 { at_centre.delay } else { at_centre.slew };
                    if misses(interpolated, value) {
                        let name = format!("{} {figure}", if edge == Edge::Rise { "rise" } else { "fall" });
                        missed.push((s, l, name, ratio(interpolated, value)));
                    }
                }
            }
        }
        missed.sort_by(|a, b| b.3.total_cmp(&a.3));

        let mut added = false;
        for &(s, l, _, _) in &missed {
            if slews.len() < MAX_AXIS_POINTS && !slews.contains(&s) {
                slews.push(s);
                slews.sort_by(f64::total_cmp);
                added = true;
            }
            if loads.len() < MAX_AXIS_POINTS && !loads.contains(&l) {
                loads.push(l);
                loads.sort_by(f64::total_cmp);
                added = true;
            }
        }
        if !added {
            report.remaining = missed;
            break;
        }
    }
    report.grid_points = slews.len() * loads.len();
    report.centre_points = sims.len() - report.grid_points;
    Ok((slews, loads, sims, report))
}

pub(crate) fn grid_table<G>(slews: &[f64], loads: &[f64], sims: &Sims, pick: G) -> Result<Table2>
where
    G: Fn(&Figures) -> Option<f64>,
{
    let mut values = Vec::with_capacity(slews.len());
    for &s in slews {
        let mut row = Vec::with_capacity(loads.len());
        for &l in loads {
            let figures = sims.get(&key(s, l)).ok_or_else(|| err!("grid point {s:e} s, {l:e} F was not simulated"))?;
            row.push(pick(figures).ok_or_else(|| err!("grid point {s:e} s, {l:e} F has no value"))?);
        }
        values.push(row);
    }
    Table2::new(slews.to_vec(), loads.to_vec(), values)
}
#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::EdgeFigures;

    fn flat(value: f64) -> Figures {
        let e = EdgeFigures { delay: value, slew: value, energy: 0.0 };
        Figures { rise: Some(e), fall: Some(e) }
    }

    /// Refinement of a 2 by 2 grid whose grid points all give 100 ps (or 10 ps),
    /// with the centre given `centre`.
    fn refine_with(grid_value: f64, centre: f64) -> (Vec<f64>, Vec<f64>) {
        let (slews, loads, _, _) = refine(vec![1.0, 3.0], vec![10.0, 30.0], |points| {
            Ok(points.iter().map(|&(s, l)| if (s, l) == (2.0, 20.0) { flat(centre) } else { flat(grid_value) }).collect())
        })
        .unwrap();
        (slews, loads)
    }

    #[test]
    fn centre_just_past_the_fraction_adds_its_row_and_column() {
        let (slews, loads) = refine_with(100.0 * PS, 102.6 * PS);
        assert_eq!(slews, vec![1.0, 2.0, 3.0]);
        assert_eq!(loads, vec![10.0, 20.0, 30.0]);
    }

    #[test]
    fn centre_just_under_the_fraction_adds_nothing() {
        let (slews, loads) = refine_with(100.0 * PS, 102.5 * PS);
        assert_eq!(slews, vec![1.0, 3.0]);
        assert_eq!(loads, vec![10.0, 30.0]);
    }

    #[test]
    fn centre_just_past_the_floor_adds_its_row_and_column() {
        let (slews, _) = refine_with(10.0 * PS, 11.01 * PS);
        assert_eq!(slews, vec![1.0, 2.0, 3.0]);
        let (slews, _) = refine_with(10.0 * PS, 8.99 * PS);
        assert_eq!(slews, vec![1.0, 2.0, 3.0]);
    }

    #[test]
    fn centre_just_under_the_floor_adds_nothing() {
        let (slews, _) = refine_with(10.0 * PS, 10.99 * PS);
        assert_eq!(slews, vec![1.0, 3.0]);
        let (slews, _) = refine_with(10.0 * PS, 9.01 * PS);
        assert_eq!(slews, vec![1.0, 3.0]);
    }

    #[test]
    fn axes_stop_at_fourteen_points() {
        // every centre misses, so only the axis limit ends the loop
        let (slews, loads, _, report) = refine(vec![1.0, 1000.0], vec![1.0, 1000.0], |points| {
            Ok(points.iter().map(|&(s, l)| flat((s * l).sqrt() * PS * (1.0 + (s * l).sin()))).collect())
        })
        .unwrap();
        assert_eq!(slews.len(), MAX_AXIS_POINTS);
        assert_eq!(loads.len(), MAX_AXIS_POINTS);
        assert!(!report.remaining.is_empty());
    }

    #[test]
    fn a_failed_simulation_fails_the_refinement() {
        let result = refine(vec![1.0, 3.0], vec![10.0, 30.0], |_| Err(err!("point s1_l2: measure failed")));
        assert!(result.unwrap_err().0.contains("s1_l2"));
    }

}
