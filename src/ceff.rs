use crate::cells::Edge;
use crate::liberty;
use crate::net::reduce::Reduction;
use crate::net::solver;
use crate::net::tree::Tree;
use crate::kit::KitHeader;
use crate::net::reduce::{HandCheck, HandFigure};
use crate::net::{Levels, SinkTiming, Source};
use crate::table::Table2;
use crate::{bail, err, Result};

/// The loop stops once Ceff moves by less than this share of itself.
pub const SETTLED: f64 = 1e-4;
pub const MAX_ITERATIONS: usize = 50;

/// Bisection and bracketing counts. Bisection halves the interval each
/// time, so 200 steps reach the last bit of any double.
const BISECTIONS: usize = 200;
const DOUBLINGS: usize = 200;

/// A near capacitance below this share of the total is taken as none,
/// because the pi's fast pole would then only add rounding.
const NO_NEAR: f64 = 1e-9;

/// Delay and slew tables of one output edge, in seconds and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeTables {
    pub delay: Table2,
    pub slew: Table2,
}

/// Both output edges of a driver arc, each present only where the arc has it
#[derive(Debug, Clone, PartialEq)]
pub struct ArcTables {
    pub rise: Option<EdgeTables>,
    pub fall: Option<EdgeTables>,
}

impl ArcTables {
    /// Reads the tables of `edges` from a written Liberty. A missing or
    /// garbled table fails.
    pub fn read(text: &str, cell: &str, pin: &str, related: &str, timing_type: &str, edges: &[Edge]) -> Result<ArcTables> {
        let mut tables = ArcTables { rise: None, fall: None };
        for &edge in edges {
            let (delay, slew) = match edge {
                Edge::Rise => ("cell_rise", "rise_transition"),
                Edge::Fall => ("cell_fall", "fall_transition"),
            };
            let read = EdgeTables {
                delay: liberty::delay_table(text, cell, pin, related, timing_type, delay)?,
                slew: liberty::delay_table(text, cell, pin, related, timing_type, slew)?,
            };
            match edge {
                Edge::Rise => tables.rise = Some(read),
                Edge::Fall => tables.fall = Some(read),
            }
        }
        Ok(tables)
    }

    pub fn edge(&self, edge: Edge) -> Result<&EdgeTables> {
        match edge {
            Edge::Rise => self.rise.as_ref(),
            Edge::Fall => self.fall.as_ref(),
        }
        .ok_or_else(|| err!("the arc has no {} tables", edge_word(edge)))
    }

    /// Largest load that the edge's delay and slew tables both cover
    pub fn last_load(&self, edge: Edge) -> Result<f64> {
        let tables = self.edge(edge)?;
        let last = |t: &Table2| t.index_2[t.index_2.len() - 1];
        Ok(last(&tables.delay).min(last(&tables.slew)))
    }
}

fn edge_word(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

/// Thresholds of an output edge as progress from the starting rail (0) to
/// the final one (1), so that both edges share one set of formulas.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Progress {
    pub delay: f64,
    pub lower: f64,
    pub upper: f64,
    pub derate: f64,
}

impl Progress {
    pub fn of(levels: &Levels) -> Progress {
        match levels.edge {
            Edge::Rise => Progress { delay: levels.output, lower: levels.slew_lower, upper: levels.slew_upper, derate: levels.derate },
            Edge::Fall => Progress { delay: 1.0 - levels.output, lower: 1.0 - levels.slew_upper, upper: 1.0 - levels.slew_lower, derate: levels.derate },
        }
    }

    /// Slew of a single-pole exponential per second of its time constant
    fn exponential_slew(&self) -> f64 {
        ((1.0 - self.lower) / (1.0 - self.upper)).ln()
    }
}

/// The step response of one node, `1 + sum a exp(lambda t)` in progress,
/// with every `lambda` negative.
#[derive(Debug, Clone, PartialEq)]
struct Response {
    terms: Vec<(f64, f64)>,
}

impl Response {
    /// Progress at `t` after the start of a ramp `dt` long (a step for 0)
    fn ramp(&self, dt: f64, t: f64) -> f64 {
        if t <= 0.0 {
            return 0.0;
        }
        if dt > 0.0 && t <= dt {
            return self.rising_part(dt, t);
        }
        let mut sum = 1.0;
        for &(a, lambda) in &self.terms {
            sum += if dt == 0.0 {
                a * (lambda * t).exp()
            } else {
                a * ((lambda * t).exp() - (lambda * (t - dt)).exp()) / (lambda * dt)
            };
        }
        sum
    }

    /// While the ramp rises: the integral of the step response, over dt
    fn rising_part(&self, dt: f64, t: f64) -> f64 {
        let mut integral = t;
        for &(a, lambda) in &self.terms {
            integral += a * (lambda * t).exp_m1() / lambda;
        }
        integral / dt
    }

    /// Slowest time constant, which sets the scale of a search
    fn longest(&self) -> f64 {
        self.terms.iter().map(|&(_, lambda)| -1.0 / lambda).fold(0.0, f64::max)
    }
}

/// When a ramp response first reaches `level`, by bracketing and bisection
fn crossing(response: &Response, dt: f64, level: f64) -> Result<f64> {
    let mut high = dt.max(response.longest());
    let mut doublings = 0;
    while response.ramp(dt, high) < level {
        high *= 2.0;
        doublings += 1;
        if doublings > DOUBLINGS || !high.is_finite() {
            bail!("the response never reaches {level}");
        }
    }
    let mut low = 0.0;
    for _ in 0..BISECTIONS {
        let middle = 0.5 * (low + high);
        if response.ramp(dt, middle) < level {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

/// A lumped capacitance behind `rd`
fn lumped(rd: f64, cap: f64) -> Response {
    Response { terms: vec![(-1.0, -1.0 / (rd * cap))] }
}

/// Near and far node of a pi behind `rd`. With no near capacitance the
/// near node is a divider on the far one, and with no resistance the pi is
/// one capacitance.
fn pi_responses(rd: f64, near: f64, resistance: f64, far: f64) -> (Response, Response) {
    let total = near + far;
    if resistance == 0.0 || far == 0.0 {
        let both = lumped(rd, total);
        return (both.clone(), both);
    }
    if near <= NO_NEAR * total {
        let lambda = -1.0 / ((rd + resistance) * far);
        let share = rd / (rd + resistance);
        return (Response { terms: vec![(-share, lambda)] }, Response { terms: vec![(-1.0, lambda)] });
    }

    // x' = A x + b, and the deviation from the final rail decays as the
    // sum of the two modes, each a projection of the start (-1, -1)
    let a11 = -(1.0 / rd + 1.0 / resistance) / near;
    let a12 = 1.0 / (resistance * near);
    let a21 = 1.0 / (resistance * far);
    let a22 = -1.0 / (resistance * far);
    let trace = a11 + a22;
    let determinant = a11 * a22 - a12 * a21;
    let root = (trace * trace - 4.0 * determinant).sqrt();
    let (l1, l2) = (0.5 * (trace - root), 0.5 * (trace + root));
    let project = |l_this: f64, l_other: f64| {
        let scale = 1.0 / (l_this - l_other);
        let near_term = -((a11 - l_other) + a12) * scale;
        let far_term = -(a21 + (a22 - l_other)) * scale;
        (near_term, far_term)
    };
    let (n1, f1) = project(l1, l2);
    let (n2, f2) = project(l2, l1);
    (Response { terms: vec![(n1, l1), (n2, l2)] }, Response { terms: vec![(f1, l1), (f2, l2)] })
}

/// The Thevenin driver of one edge. `t0` is counted from the driver's input
/// crossing and may be negative. `flagged` marks a stage where no ramp fits
/// and `dt` was set to 0.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ramp {
    pub edge: Edge,
    pub rd: f64,
    pub t0: f64,
    pub dt: f64,
    pub flagged: bool,
}

impl Ramp {
    /// A solver source whose start is moved to `t0 >= 0`, and the time of
    /// the driver's input crossing in its frame.
    pub fn source(&self, vdd: f64) -> (Source, f64) {
        let origin = (-self.t0).max(0.0);
        (Source { t0: self.t0 + origin, dt: self.dt, rd: self.rd, edge: self.edge, vdd }, origin)
    }
}

/// Delay and slew of an edge's tables at one point, the slew as measured
/// between the thresholds (the table's times the derate)
fn table_point(tables: &EdgeTables, input_slew: f64, load: f64, progress: &Progress) -> Result<(f64, f64)> {
    Ok((tables.delay.lookup(input_slew, load)?, tables.slew.lookup(input_slew, load)? * progress.derate))
}

/// The driver resistance from the slope of output slew over load in the
/// load interval that holds `load`, at the input slew: a single pole's slew
/// grows by `Rd` times the exponential's slew factor for every farad.
pub fn driver_resistance(tables: &EdgeTables, input_slew: f64, load: f64, progress: &Progress) -> Result<f64> {
    let loads = &tables.slew.index_2;
    let k = loads.windows(2).position(|w| load <= w[1]).unwrap_or(loads.len() - 2);
    let (low, high) = (loads[k], loads[k + 1]);
    let slope = (tables.slew.lookup(input_slew, high)? - tables.slew.lookup(input_slew, low)?) / (high - low);
    let rd = slope * progress.derate / progress.exponential_slew();
    if !(rd > 0.0 && rd.is_finite()) {
        bail!("output slew does not grow with load between {low:e} and {high:e} F, so no driver resistance");
    }
    Ok(rd)
}

/// Slew of a ramp `dt` long into `response`
fn ramp_slew(response: &Response, dt: f64, progress: &Progress) -> Result<f64> {
    Ok(crossing(response, dt, progress.upper)? - crossing(response, dt, progress.lower)?)
}

/// Fits `t0` and `dt` behind `rd` so that the ramp into a lumped `load`
/// gives the table's delay and slew there.
pub fn fit_ramp(tables: &EdgeTables, edge: Edge, input_slew: f64, load: f64, progress: &Progress) -> Result<Ramp> {
    let (delay, slew) = table_point(tables, input_slew, load, progress)?;
    let rd = driver_resistance(tables, input_slew, load, progress)?;
    fit_behind(rd, edge, delay, slew, load, progress)
}

/// The ramp behind a given `rd`. Where the exponential alone is already
/// slower than the table's slew, no ramp fits, so the step is taken and the
/// ramp flagged.
pub fn fit_behind(rd: f64, edge: Edge, delay: f64, slew: f64, load: f64, progress: &Progress) -> Result<Ramp> {
    if !(load > 0.0 && slew > 0.0 && delay.is_finite()) {
        bail!("no ramp fits a delay of {delay:e} s and a slew of {slew:e} s into {load:e} F");
    }
    let response = lumped(rd, load);
    let step_slew = ramp_slew(&response, 0.0, progress)?;
    let (dt, flagged) = if slew <= step_slew {
        (0.0, slew < step_slew)
    } else {
        let mut high = slew / (progress.upper - progress.lower);
        let mut doublings = 0;
        while ramp_slew(&response, high, progress)? < slew {
            high *= 2.0;
            doublings += 1;
            if doublings > DOUBLINGS {
                bail!("no ramp reaches a slew of {slew:e} s");
            }
        }
        let mut low = 0.0;
        for _ in 0..BISECTIONS {
            let middle = 0.5 * (low + high);
            if ramp_slew(&response, middle, progress)? < slew {
                low = middle;
            } else {
                high = middle;
            }
        }
        (0.5 * (low + high), false)
    };
    let t0 = delay - crossing(&response, dt, progress.delay)?;
    Ok(Ramp { edge, rd, t0, dt, flagged })
}

/// The capacitance that takes, by the driver pin's delay crossing, the same
/// charge as the pi driven by `ramp`.
pub fn charge_matched(ramp: &Ramp, reduction: &Reduction, progress: &Progress) -> Result<f64> {
    let (near, resistance, far) = match *reduction {
        Reduction::Lumped { cap, .. } => return Ok(cap),
        Reduction::Pi { near, resistance, far } => (near, resistance, far),
    };
    let (near_node, far_node) = pi_responses(ramp.rd, near, resistance, far);
    let at = crossing(&near_node, ramp.dt, progress.delay)?;
    let charge = near * near_node.ramp(ramp.dt, at) + far * far_node.ramp(ramp.dt, at);
    Ok(charge / progress.delay)
}

/// Whether the loop has stopped: `next` within `SETTLED` of `previous`
pub fn settled(previous: f64, next: f64) -> bool {
    (next - previous).abs() < SETTLED * previous
}

/// Iterates `update` from `start` until it settles, at most
/// `MAX_ITERATIONS` times. Returns the value and the iterations taken.
pub fn iterate(name: &str, start: f64, mut update: impl FnMut(f64) -> Result<f64>) -> Result<(f64, usize)> {
    let mut value = start;
    for iteration in 1..=MAX_ITERATIONS {
        let next = update(value)?;
        if !(next > 0.0 && next.is_finite()) {
            bail!("{name}: Ceff became {next:e} F at iteration {iteration}");
        }
        if settled(value, next) {
            return Ok((next, iteration));
        }
        value = next;
    }
    bail!("{name}: Ceff had not settled after {MAX_ITERATIONS} iterations (last {value:e} F)")
}

/// The result of the Ceff loop for one stage. `pin_delay` and `pin_slew`
/// are the table's at `ceff`, the delay counted from the driver's input
/// crossing.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Driver {
    pub ramp: Ramp,
    pub ceff: f64,
    pub total: f64,
    pub iterations: usize,
    pub pin_delay: f64,
    pub pin_slew: f64,
}

fn total_of(reduction: &Reduction) -> f64 {
    match *reduction {
        Reduction::Lumped { cap, .. } => cap,
        Reduction::Pi { near, far, .. } => near + far,
    }
}

/// Ceff of one stage, from the total capacitance on. `levels` are those of
/// the output edge.
pub fn effective_capacitance(name: &str, arc: &ArcTables, edge: Edge, input_slew: f64, reduction: &Reduction, levels: &Levels) -> Result<Driver> {
    if levels.edge != edge {
        bail!("{name}: {} levels for a {} edge", edge_word(levels.edge), edge_word(edge));
    }
    let tables = arc.edge(edge).map_err(|e| err!("{name}: {e}"))?;
    let progress = Progress::of(levels);
    let fit = |ceff: f64| -> Result<Ramp> {
        let (delay, slew) = table_point(tables, input_slew, ceff, &progress)?;
        let rd = driver_resistance(tables, input_slew, ceff, &progress)?;
        fit_behind(rd, edge, delay, slew, ceff, &progress)
    };

    let total = total_of(reduction);
    let (ceff, iterations) = iterate(name, total, |ceff| charge_matched(&fit(ceff)?, reduction, &progress))
        .map_err(|e| if e.to_string().starts_with(name) { e } else { err!("{name}: {e}") })?;
    let ramp = fit(ceff).map_err(|e| err!("{name}: {e}"))?;
    let (pin_delay, pin_slew) = table_point(tables, input_slew, ceff, &progress).map_err(|e| err!("{name}: {e}"))?;
    Ok(Driver { ramp, ceff, total, iterations, pin_delay, pin_slew: pin_slew / progress.derate })
}

/// Our solver driving the full tree with the stage's ramp. Delays are
/// counted from the driver's input crossing.
pub fn far_end(name: &str, driver: &Driver, tree: &Tree, levels: &Levels, vdd: f64) -> Result<Vec<SinkTiming>> {
    let (source, origin) = driver.ramp.source(vdd);
    let solution = solver::solve(tree, &source, levels).map_err(|e| err!("{name}: {e}"))?;
    let shift = source.input_crossing(levels) - origin;
    Ok(solution
        .sinks
        .into_iter()
        .map(|sink| SinkTiming { delay: sink.delay + shift, ..sink })
        .collect())
}

// Hand checks

/// Bound of the Ceff checks, as a share of the capacitance, and of the
/// ramp check, as a share of the table's delay and slew
pub const CEFF_BOUND: f64 = 0.005;
pub const RAMP_BOUND: f64 = 0.001;

/// The arc, input slew and pi of the hand checks: clkinv_2 behind a
/// pi close to a 2000 um met1 wire's, off the table's grid
const CHECK_CELL: &str = "sky130_fd_sc_hd__clkinv_2";
const CHECK_SLEW: f64 = 0.1e-9;
const CHECK_PI: (f64, f64, f64) = (80e-15, 1.5e3, 390e-15);
const CHECK_LOAD: f64 = 47e-15;

/// A net of one node, the driver pin, holding `cap`
fn lumped_tree(name: &str, cap: f64) -> Tree {
    Tree { name: name.into(), names: vec!["driver".into()], parent: vec![0], resistance: vec![0.0], cap: vec![cap], sinks: vec![("driver".into(), 0)] }
}

/// The pi as a net: the near C on the driver pin and the far C one
/// resistor away
fn pi_tree(near: f64, resistance: f64, far: f64) -> Tree {
    Tree {
        name: "pi".into(),
        names: vec!["driver".into(), "far".into()],
        parent: vec![0, 0],
        resistance: vec![0.0, resistance],
        cap: vec![near, far],
        sinks: vec![("far".into(), 1)],
    }
}

/// Charge that the source delivers through `rd` up to the driver pin's
/// delay crossing, from our solver's driver-pin waveform, over the swing
/// to the threshold
fn solver_ceff(ramp: &Ramp, tree: &Tree, levels: &Levels, vdd: f64) -> Result<f64> {
    let (source, _) = ramp.source(vdd);
    let solution = solver::solve(tree, &source, levels)?;
    let progress = Progress::of(levels);
    let share = |volts: f64| match levels.edge {
        Edge::Rise => volts / vdd,
        Edge::Fall => 1.0 - volts / vdd,
    };
    let current = |t: f64, volts: f64| (share(source.voltage(t)) - share(volts)) * vdd / source.rd;
    let mut charge = 0.0;
    for pair in solution.driver.windows(2) {
        let ((t1, v1), (t2, v2)) = (pair[0], pair[1]);
        let (p1, p2) = (share(v1), share(v2));
        if p2 >= progress.delay {
            let at = t1 + (t2 - t1) * (progress.delay - p1) / (p2 - p1);
            let v_at = v1 + (v2 - v1) * (at - t1) / (t2 - t1);
            charge += 0.5 * (current(t1, v1) + current(at, v_at)) * (at - t1);
            return Ok(charge / (progress.delay * vdd));
        }
        charge += 0.5 * (current(t1, v1) + current(t2, v2)) * (t2 - t1);
    }
    bail!("the driver pin never reaches its delay threshold")
}

/// The ramp fitted from `fit` into a lumped load, run through our solver,
/// against the delay and slew of `judge` there
pub fn ramp_check(title: &str, fit: &EdgeTables, judge: &EdgeTables, levels: &Levels, vdd: f64) -> Result<HandCheck> {
    let progress = Progress::of(levels);
    let ramp = fit_ramp(fit, levels.edge, CHECK_SLEW, CHECK_LOAD, &progress)?;
    let timing = far_end(title, &Driver { ramp, ceff: CHECK_LOAD, total: CHECK_LOAD, iterations: 0, pin_delay: 0.0, pin_slew: 0.0 }, &lumped_tree(title, CHECK_LOAD), levels, vdd)?;
    let delay = judge.delay.lookup(CHECK_SLEW, CHECK_LOAD)?;
    let slew = judge.slew.lookup(CHECK_SLEW, CHECK_LOAD)?;
    Ok(HandCheck::new(
        title,
        vec![
            HandFigure::new("delay", "s", timing[0].delay, delay, delay, RAMP_BOUND),
            HandFigure::new("slew", "s", timing[0].slew, slew, slew, RAMP_BOUND),
        ],
    ))
}

/// Ceff of a pure capacitance, of a pi with no resistance and of a pi with
/// a finite one against the charge that our solver delivers, and the
/// fitted ramp against the tables, each for both edges of clkinv_2
pub fn hand_checks(liberty_text: &str, header: &KitHeader) -> Result<Vec<HandCheck>> {
    let vdd = header.nom_voltage;
    let arc = ArcTables::read(liberty_text, CHECK_CELL, "Y", "A", "combinational", &[Edge::Rise, Edge::Fall])?;
    let (near, resistance, far) = CHECK_PI;
    let mut checks = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let word = edge_word(edge);
        let levels = Levels::new(header, edge)?;
        let tables = arc.edge(edge)?;

        let lumped = Reduction::Lumped { cap: far, reason: "hand check".into() };
        let pure = effective_capacitance("pure capacitance", &arc, edge, CHECK_SLEW, &lumped, &levels)?;
        let no_resistance = Reduction::Pi { near, resistance: 0.0, far };
        let plain = effective_capacitance("pi with no resistance", &arc, edge, CHECK_SLEW, &no_resistance, &levels)?;
        let pi = Reduction::Pi { near, resistance, far };
        let shielded = effective_capacitance("pi", &arc, edge, CHECK_SLEW, &pi, &levels)?;
        let simulated = solver_ceff(&shielded.ramp, &pi_tree(near, resistance, far), &levels, vdd)?;
        checks.push(HandCheck::new(
            &format!("Ceff {word}"),
            vec![
                HandFigure::new("pure capacitance", "F", pure.ceff, far, far, CEFF_BOUND),
                HandFigure::new("pi with no resistance", "F", plain.ceff, near + far, near + far, CEFF_BOUND),
                HandFigure::new("pi against the solver's charge", "F", shielded.ceff, simulated, simulated, CEFF_BOUND),
            ],
        ));
        checks.push(ramp_check(&format!("fitted ramp {word}"), tables, tables, &levels, vdd)?);
    }
    Ok(checks)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::test_header;
    use crate::units::{FF, PS};

    fn progress(edge: Edge) -> Progress {
        Progress::of(&Levels::new(&test_header("tt"), edge).unwrap())
    }

    // a driver of 1 kohm behind a 20 ps intrinsic delay, with corners
    // that all differ and an uneven load axis
    fn tables() -> EdgeTables {
        let slews = vec![10.0 * PS, 100.0 * PS, 400.0 * PS];
        let loads = vec![1.0 * FF, 10.0 * FF, 50.0 * FF, 200.0 * FF];
        let delay = slews
            .iter()
            .map(|s| loads.iter().map(|c| 20.0 * PS + 0.3 * s + 0.69e3 * c).collect())
            .collect();
        let slew = slews
            .iter()
            .map(|s| loads.iter().map(|c| 15.0 * PS + 0.2 * s + 1.386e3 * c).collect())
            .collect();
        EdgeTables {
            delay: Table2::new(slews.clone(), loads.clone(), delay).unwrap(),
            slew: Table2::new(slews, loads, slew).unwrap(),
        }
    }

    fn arc() -> ArcTables {
        ArcTables { rise: Some(tables()), fall: Some(tables()) }
    }

    #[test]
    fn lumped_response_against_the_closed_form() {
        let r = lumped(1e3, 10.0 * FF);
        let tau = 10.0 * PS;
        assert!((r.ramp(0.0, tau) - (1.0 - (-1.0f64).exp())).abs() < 1e-12);
        // during and after a ramp of 2 tau
        let dt = 2.0 * tau;
        let during = (tau - tau * (1.0 - (-1.0f64).exp())) / dt;
        assert!((r.ramp(dt, tau) - during).abs() < 1e-12);
        let after = 1.0 - 0.5 * ((-1.0f64).exp() - (-3.0f64).exp());
        assert!((r.ramp(dt, 3.0 * tau) - after).abs() < 1e-12);
    }

    #[test]
    fn pi_with_no_resistance_is_one_capacitance() {
        let (near, far) = pi_responses(1e3, 30.0 * FF, 0.0, 70.0 * FF);
        let one = lumped(1e3, 100.0 * FF);
        for t in [5.0 * PS, 50.0 * PS, 400.0 * PS] {
            assert_eq!(near.ramp(20.0 * PS, t), one.ramp(20.0 * PS, t));
            assert_eq!(far.ramp(20.0 * PS, t), one.ramp(20.0 * PS, t));
        }
    }

    #[test]
    fn pi_modes_start_at_rest_and_end_at_the_rail() {
        let (near, far) = pi_responses(1e3, 30.0 * FF, 500.0, 70.0 * FF);
        assert!(near.ramp(0.0, 1e-18).abs() < 1e-4);
        assert!(far.ramp(0.0, 1e-18).abs() < 1e-6);
        assert!((near.ramp(0.0, 10e-9) - 1.0).abs() < 1e-9);
        // the near node leads the far one
        assert!(near.ramp(0.0, 20.0 * PS) > far.ramp(0.0, 20.0 * PS));
    }

    #[test]
    fn pi_with_no_near_capacitance_divides() {
        let (near, far) = pi_responses(1e3, 0.0, 1e3, 50.0 * FF);
        // at the step the near node jumps to R / (Rd + R)
        assert!((near.ramp(0.0, 1e-18) - 0.5).abs() < 1e-6);
        assert!((far.ramp(0.0, 100.0 * PS) - (1.0 - (-1.0f64).exp())).abs() < 1e-12);
    }

    #[test]
    fn driver_resistance_from_the_slew_slope() {
        // slew grows 1.386 ps a fF, and ln(0.8 / 0.2) is 1.386
        let rd = driver_resistance(&tables(), 50.0 * PS, 20.0 * FF, &progress(Edge::Rise)).unwrap();
        assert!((rd - 1e3).abs() < 0.5, "{rd}");
    }

    #[test]
    fn fitted_ramp_gives_the_table_at_its_load() {
        let t = tables();
        for edge in [Edge::Rise, Edge::Fall] {
            let p = progress(edge);
            // off the grid in both axes, and in the last interval of each
            for (slew, load) in [(50.0 * PS, 20.0 * FF), (300.0 * PS, 150.0 * FF)] {
                let ramp = fit_ramp(&t, edge, slew, load, &p).unwrap();
                assert!(!ramp.flagged && ramp.dt > 0.0);
                let response = lumped(ramp.rd, load);
                let delay = ramp.t0 + crossing(&response, ramp.dt, p.delay).unwrap();
                let fitted = ramp_slew(&response, ramp.dt, &p).unwrap();
                let (d, s) = table_point(&t, slew, load, &p).unwrap();
                assert!((delay - d).abs() < 1e-6 * d, "{delay} {d}");
                assert!((fitted - s).abs() < 1e-6 * s, "{fitted} {s}");
            }
        }
    }

    #[test]
    fn no_ramp_fits_a_slew_below_the_exponential() {
        // 1.386 ps a fF of slope, but only 5 ps of slew at 20 fF
        let ramp = fit_behind(1e3, Edge::Fall, 30.0 * PS, 5.0 * PS, 20.0 * FF, &progress(Edge::Fall)).unwrap();
        assert_eq!(ramp.dt, 0.0);
        assert!(ramp.flagged);
        let exponential = fit_behind(1e3, Edge::Fall, 30.0 * PS, 28.0 * PS, 20.0 * FF, &progress(Edge::Fall)).unwrap();
        assert!(exponential.dt > 0.0 && !exponential.flagged);
    }

    #[test]
    fn garbled_fits_fail() {
        let p = progress(Edge::Rise);
        assert!(fit_behind(1e3, Edge::Rise, f64::NAN, 20.0 * PS, 20.0 * FF, &p).is_err());
        assert!(fit_behind(1e3, Edge::Rise, 20.0 * PS, 0.0, 20.0 * FF, &p).is_err());
        let mut flat = tables();
        flat.slew.values = vec![vec![10.0 * PS; 4]; 3];
        assert!(driver_resistance(&flat, 50.0 * PS, 20.0 * FF, &p).is_err());
        // outside the grid
        assert!(fit_ramp(&tables(), Edge::Rise, 50.0 * PS, 201.0 * FF, &p).is_err());
    }

    #[test]
    fn stop_rule_just_under_and_past_the_limit() {
        assert!(settled(1.0, 1.0 + 0.99 * SETTLED));
        assert!(settled(1.0, 1.0 - 0.99 * SETTLED));
        assert!(!settled(1.0, 1.0 + 1.01 * SETTLED));
        assert!(!settled(1.0, 1.0 - 1.01 * SETTLED));
    }

    #[test]
    fn a_loop_that_does_not_settle_fails_by_name() {
        let e = iterate("stage x", 1.0, |c| Ok(c * 0.99)).unwrap_err();
        assert!(e.to_string().contains("stage x") && e.to_string().contains("50"), "{e}");
        let (value, count) = iterate("stage y", 1.0, |c| Ok(0.5 * (c + 0.5))).unwrap();
        assert!((value - 0.5).abs() < 2.0 * SETTLED && count > 1 && count < MAX_ITERATIONS);
        assert!(iterate("stage z", 1.0, |_| Ok(f64::NAN)).is_err());
    }

    #[test]
    fn ceff_of_a_lumped_net_is_its_capacitance() {
        let levels = Levels::new(&test_header("tt"), Edge::Rise).unwrap();
        let lumped = Reduction::Lumped { cap: 30.0 * FF, reason: String::new() };
        let driver = effective_capacitance("lumped", &arc(), Edge::Rise, 50.0 * PS, &lumped, &levels).unwrap();
        assert_eq!(driver.ceff, 30.0 * FF);
        let pi = Reduction::Pi { near: 10.0 * FF, resistance: 0.0, far: 20.0 * FF };
        let driver = effective_capacitance("no resistance", &arc(), Edge::Rise, 50.0 * PS, &pi, &levels).unwrap();
        assert!((driver.ceff - 30.0 * FF).abs() < 1e-9 * FF);
    }

    #[test]
    fn ceff_shields_the_far_capacitance() {
        let levels = Levels::new(&test_header("tt"), Edge::Fall).unwrap();
        let pi = Reduction::Pi { near: 20.0 * FF, resistance: 2e3, far: 100.0 * FF };
        let driver = effective_capacitance("shielded", &arc(), Edge::Fall, 50.0 * PS, &pi, &levels).unwrap();
        assert!(driver.ceff > 20.0 * FF && driver.ceff < 120.0 * FF, "{}", driver.ceff);
        let (d, _) = table_point(&tables(), 50.0 * PS, driver.ceff, &progress(Edge::Fall)).unwrap();
        assert_eq!(driver.pin_delay, d);
        // swapping near and far moves Ceff up, because more C sits before R
        let swapped = Reduction::Pi { near: 100.0 * FF, resistance: 2e3, far: 20.0 * FF };
        let other = effective_capacitance("swapped", &arc(), Edge::Fall, 50.0 * PS, &swapped, &levels).unwrap();
        assert!(other.ceff > driver.ceff);
    }

    #[test]
    fn wrong_edge_levels_or_a_missing_edge_fail() {
        let levels = Levels::new(&test_header("tt"), Edge::Fall).unwrap();
        let pi = Reduction::Pi { near: 20.0 * FF, resistance: 2e3, far: 100.0 * FF };
        assert!(effective_capacitance("a", &arc(), Edge::Rise, 50.0 * PS, &pi, &levels).is_err());
        let rise_only = ArcTables { rise: Some(tables()), fall: None };
        assert!(effective_capacitance("b", &rise_only, Edge::Fall, 50.0 * PS, &pi, &levels).is_err());
    }

    #[test]
    fn a_negative_start_moves_the_source_frame() {
        let ramp = Ramp { edge: Edge::Rise, rd: 1e3, t0: -30.0 * PS, dt: 100.0 * PS, flagged: false };
        let (source, origin) = ramp.source(1.8);
        assert_eq!(source.t0, 0.0);
        assert_eq!(origin, 30.0 * PS);
        let later = Ramp { t0: 40.0 * PS, ..ramp };
        let (source, origin) = later.source(1.8);
        assert_eq!((source.t0, origin), (40.0 * PS, 0.0));
    }

    fn pi_edge_tables() -> EdgeTables {
        tables()
    }

    #[test]
    fn ceff_agrees_with_the_solver_charge() {
        for edge in [Edge::Rise, Edge::Fall] {
            let levels = Levels::new(&test_header("tt"), edge).unwrap();
            let (near, resistance, far) = (10.0 * FF, 2e3, 60.0 * FF);
            let pi = Reduction::Pi { near, resistance, far };
            let driver = effective_capacitance("pi", &arc(), edge, 50.0 * PS, &pi, &levels).unwrap();
            let simulated = solver_ceff(&driver.ramp, &pi_tree(near, resistance, far), &levels, 1.8).unwrap();
            assert!(((driver.ceff - simulated) / simulated).abs() < CEFF_BOUND, "{edge:?} {} {simulated}", driver.ceff);
            // with near and far swapped the closed form no longer agrees
            let swapped = Reduction::Pi { near: far, resistance, far: near };
            let wrong = charge_matched(&driver.ramp, &swapped, &Progress::of(&levels)).unwrap();
            assert!(((wrong - simulated) / simulated).abs() > 10.0 * CEFF_BOUND);
        }
    }

    #[test]
    fn ramp_check_fails_on_a_swapped_edge() {
        let levels = Levels::new(&test_header("tt"), Edge::Rise).unwrap();
        let rise = pi_edge_tables();
        let mut fall = pi_edge_tables();
        for (row, slews) in fall.delay.values.iter_mut().zip(fall.slew.values.iter_mut()) {
            for (d, s) in row.iter_mut().zip(slews.iter_mut()) {
                *d *= 0.8;
                *s *= 0.7;
            }
        }
        assert!(ramp_check("rise", &rise, &rise, &levels, 1.8).unwrap().passed);
        assert!(!ramp_check("rise from fall", &fall, &rise, &levels, 1.8).unwrap().passed);
    }
}
