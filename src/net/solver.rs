// Transient solution of an RC tree driven by a Thevenin ramp

use std::borrow::Cow;
use std::fmt;
use std::time::Instant;

use crate::cells::Edge;
use crate::kit::KitHeader;
use crate::net::reduce::elmore;
use crate::net::tree::Tree;
use crate::net::{Levels, SinkTiming, Source};
use crate::units::{FF, PS};
use crate::{bail, err, Result};

/// How far any crossing may move between the last two step sizes
pub const STEP_TOLERANCE: f64 = 0.05 * PS;
pub const MAX_HALVINGS: usize = 12;

/// Most steps of one run. A sink behind a milliohm resistor sets a first
/// step of attoseconds, and its run would fill the memory with the driver
/// waveform before it ended.
pub const MAX_STEPS: usize = 10_000_000;

/// The shortest time scale of the stage over this is the first step
const FIRST_STEP_DIVISOR: f64 = 50.0;

/// Largest gap between the single-RC hand check and its closed form
pub const HAND_BOUND: f64 = 0.01 * PS;

#[derive(Debug, Clone, PartialEq)]
pub struct Solution {
    pub sinks: Vec<SinkTiming>,
    /// (time, volts) at the driver pin from t0 on, at the final step size
    pub driver: Vec<(f64, f64)>,
    pub step: f64,
    pub halvings: usize,
}

/// A receiver's input pin on a tree node, taking `before` farad until the
/// node passes the input threshold of the edge and `after` farad from
/// there on. The tree's own `cap` then holds the wire alone at that node.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Receiver {
    pub node: usize,
    pub before: f64,
    pub after: f64,
}

/// Delay and slew at every sink, with the step halved until the crossings
/// settle
pub fn solve(tree: &Tree, source: &Source, levels: &Levels) -> Result<Solution> {
    solve_loaded(tree, source, levels, &[])
}

/// `solve` with receivers whose capacitance changes at their threshold
pub fn solve_loaded(tree: &Tree, source: &Source, levels: &Levels, receivers: &[Receiver]) -> Result<Solution> {
    solve_counted(tree, source, levels, receivers).map(|(solution, _)| solution)
}

/// The solution and the steps taken over every step size
fn solve_counted(tree: &Tree, source: &Source, levels: &Levels, receivers: &[Receiver]) -> Result<(Solution, usize)> {
    check_inputs(tree, source, levels)?;
    check_receivers(tree, receivers)?;

    // The first step follows the lighter load and the horizon the heavier
    let light = with_receivers(tree, receivers, f64::min);
    let heavy = with_receivers(tree, receivers, f64::max);
    let Some(first) = first_step(&light, source, &elmore(&light)) else {
        bail!("{}: dt, Rd times C and the Elmore delays are all 0, so there is no time scale to step by", tree.name);
    };
    let horizon = settling_horizon(&heavy, source, levels, &elmore(&heavy));

    let mut steps = 0;
    let mut previous: Option<Run> = None;
    let mut shift = f64::INFINITY;
    for halvings in 0..=MAX_HALVINGS {
        let run = transient(tree, source, levels, receivers, first / (1u64 << halvings) as f64, horizon)?;
        steps += run.steps;
        if let Some(previous) = &previous {
            shift = largest_shift(&previous.crossings, &run.crossings);
            if shift < STEP_TOLERANCE {
                return Ok((run.solution(tree, source, levels, halvings), steps));
            }
        }
        previous = Some(run);
    }
    Err(err!(
        "{}: the crossings still moved by {:.4} ps between the last two step sizes after {MAX_HALVINGS} halvings (step {:.3e} s)",
        tree.name,
        shift / PS,
        first / (1u64 << MAX_HALVINGS) as f64
    ))
}

fn check_inputs(tree: &Tree, source: &Source, levels: &Levels) -> Result<()> {
    let name = &tree.name;
    source.check().map_err(|e| err!("{name}: {e}"))?;
    if levels.edge != source.edge {
        bail!("{name}: {:?} thresholds for a {:?} source", levels.edge, source.edge);
    }
    let inside = |v: f64| v > 0.0 && v < 1.0;
    let sound = [levels.input, levels.output, levels.slew_lower, levels.slew_upper].into_iter().all(inside)
        && levels.slew_lower < levels.slew_upper
        && levels.derate > 0.0
        && levels.derate <= 1.0;
    if !sound {
        bail!("{name}: thresholds {levels:?} can't time an edge");
    }

    tree.check()?;
    if tree.sinks.is_empty() {
        bail!("{name}: the net has no sink");
    }
    Ok(())
}

pub(crate) fn check_receivers(tree: &Tree, receivers: &[Receiver]) -> Result<()> {
    let name = &tree.name;
    let count = tree.len();
    let mut taken = vec![false; count];
    for receiver in receivers {
        if receiver.node >= count {
            bail!("{name}: a receiver on node {} lies outside the net's {count} nodes", receiver.node);
        }
        let node = &tree.names[receiver.node];
        for (side, farad) in [("before", receiver.before), ("after", receiver.after)] {
            if !(farad.is_finite() && farad >= 0.0) {
                bail!("{name}: the receiver on node {node} takes {farad:e} F {side} its threshold");
            }
        }
        if std::mem::replace(&mut taken[receiver.node], true) {
            bail!("{name}: two receivers on node {node}");
        }
    }
    Ok(())
}

/// The tree with each receiver as a plain capacitor of `pick(before, after)`
pub(crate) fn with_receivers<'a>(tree: &'a Tree, receivers: &[Receiver], pick: fn(f64, f64) -> f64) -> Cow<'a, Tree> {
    if receivers.is_empty() {
        return Cow::Borrowed(tree);
    }
    let mut loaded = tree.clone();
    for receiver in receivers {
        loaded.cap[receiver.node] += pick(receiver.before, receiver.after);
    }
    Cow::Owned(loaded)
}

/// A fiftieth of the smallest positive one of dt, Rd C and the Elmore delay
/// to the nearest sink
fn first_step(tree: &Tree, source: &Source, delays: &[f64]) -> Option<f64> {
    let nearest = tree.sinks.iter().map(|&(_, node)| delays[node]).reduce(f64::min);
    [Some(source.dt), Some(source.rd * tree.total_cap()), nearest]
        .into_iter()
        .flatten()
        .filter(|&scale| scale > 0.0)
        .reduce(f64::min)
        .map(|scale| scale / FIRST_STEP_DIVISOR)
}

/// Time after the end of the ramp by which every sink must have passed
/// its last threshold
fn settling_horizon(tree: &Tree, source: &Source, levels: &Levels, delays: &[f64]) -> f64 {
    // The step response of an RC tree node is a distribution whose mean is
    // its Elmore delay (driver included), so by Markov's inequality it
    // reaches a share f within T / (1 - f). We allow twice that for the
    // discretisation.
    let slowest = source.rd * tree.total_cap() + tree.sinks.iter().map(|&(_, node)| delays[node]).fold(0.0, f64::max);
    let highest = match source.edge {
        Edge::Rise => levels.output.max(levels.slew_upper),
        Edge::Fall => 1.0 - levels.output.min(levels.slew_lower),
    };
    2.0 * slowest / (1.0 - highest)
}

/// The largest movement of any crossing between two runs
fn largest_shift(previous: &[f64], current: &[f64]) -> f64 {
    previous.iter().zip(current).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max)
}

/// Time of a level between two samples, on the straight line through them
fn interpolate(level: f64, (t_a, v_a): (f64, f64), (t_b, v_b): (f64, f64)) -> f64 {
    t_a + (level - v_a) / (v_b - v_a) * (t_b - t_a)
}

/// Time points of one run. The ramp is cut into whole steps, so that t0 and
/// t0 + dt both fall on a step boundary.
struct Grid {
    t0: f64,
    dt: f64,
    ramp_steps: usize,
    step: f64,
}

impl Grid {
    fn new(source: &Source, step: f64) -> Grid {
        if source.dt > 0.0 {
            // Rounding can leave dt / step a hair above a whole number, which
            // must not cost a whole extra step.
            let ramp_steps = (source.dt / step * (1.0 - 1e-12)).ceil().max(1.0) as usize;
            Grid { t0: source.t0, dt: source.dt, ramp_steps, step: source.dt / ramp_steps as f64 }
        } else {
            Grid { t0: source.t0, dt: 0.0, ramp_steps: 0, step }
        }
    }

    fn time(&self, k: usize) -> f64 {
        if k < self.ramp_steps {
            self.t0 + self.dt * (k as f64 / self.ramp_steps as f64)
        } else {
            self.t0 + self.dt + (k - self.ramp_steps) as f64 * self.step
        }
    }
}

/// `G + C / tau` of the tree, eliminated from the leaves to the root. Each
/// node keeps its shunt (own C / tau plus what its eliminated children
/// present), which stays positive, so tiny resistors cancel nothing.
struct Factor {
    inverse_pivot: Vec<f64>,
    /// conductance to the parent over the pivot
    ratio: Vec<f64>,
}

impl Factor {
    fn new(tree: &Tree, cap: &[f64], conductance: &[f64], rd: f64, tau: f64) -> Factor {
        let count = tree.len();
        let mut shunt: Vec<f64> = cap.iter().map(|c| c / tau).collect();
        shunt[0] += 1.0 / rd;
        let mut inverse_pivot = vec![0.0; count];
        let mut ratio = vec![0.0; count];
        for i in (1..count).rev() {
            let pivot = shunt[i] + conductance[i];
            inverse_pivot[i] = 1.0 / pivot;
            ratio[i] = conductance[i] / pivot;
            shunt[tree.parent[i]] += shunt[i] * ratio[i];
        }
        inverse_pivot[0] = 1.0 / shunt[0];
        Factor { inverse_pivot, ratio }
    }

    /// Overwrites `work` with x of `(G + C / tau) x = work`
    fn solve(&self, tree: &Tree, work: &mut [f64]) {
        for i in (1..work.len()).rev() {
            work[tree.parent[i]] += self.ratio[i] * work[i];
        }

        work[0] *= self.inverse_pivot[0];
        for i in 1..work.len() {
            work[i] = work[i] * self.inverse_pivot[i] + self.ratio[i] * work[tree.parent[i]];
        }
    }
}

/// The current left over at each node, `i - G v`, with `i` the source's
/// current into the root through Rd
fn residual(tree: &Tree, conductance: &[f64], rd: f64, source_volts: f64, voltages: &[f64], work: &mut [f64]) {
    work.fill(0.0);
    work[0] = (source_volts - voltages[0]) / rd;
    for i in 1..voltages.len() {
        let parent = tree.parent[i];
        let current = (voltages[parent] - voltages[i]) * conductance[i];
        work[i] += current;
        work[parent] -= current;
    }
}

/// One run at one step size
struct Run {
    /// per sink: output crossing, then the two slew crossings in the order
    /// the edge passes them
    crossings: Vec<f64>,
    driver: Vec<(f64, f64)>,
    step: f64,
    steps: usize,
}

impl Run {
    fn solution(self, tree: &Tree, source: &Source, levels: &Levels, halvings: usize) -> Solution {
        let origin = source.input_crossing(levels);
        let sinks = tree
            .sinks
            .iter()
            .zip(self.crossings.chunks(3))
            .map(|((sink, _), times)| SinkTiming { sink: sink.clone(), delay: times[0] - origin, slew: (times[2] - times[1]) * levels.derate })
            .collect();
        Solution { sinks, driver: self.driver, step: self.step, halvings }
    }
}

/// The receivers of one run and the threshold they switch at. A receiver's
/// charge is `before` or `after` times its node's distance from the
/// threshold, so it is continuous there.
struct Loads<'a> {
    receivers: &'a [Receiver],
    threshold: f64,
    rising: bool,
}

impl Loads<'_> {
    fn sides(&self, voltages: &[f64]) -> Vec<bool> {
        self.receivers.iter().map(|r| self.passed(voltages[r.node])).collect()
    }

    fn passed(&self, volts: f64) -> bool {
        if self.rising { volts >= self.threshold } else { volts <= self.threshold }
    }

    fn slope(receiver: &Receiver, passed: bool) -> f64 {
        if passed { receiver.after } else { receiver.before }
    }

    fn caps(&self, tree: &Tree, sides: &[bool]) -> Vec<f64> {
        let mut cap = tree.cap.clone();
        for (receiver, &passed) in self.receivers.iter().zip(sides) {
            cap[receiver.node] += Loads::slope(receiver, passed);
        }
        cap
    }
}

/// A factor of `G + C / tau` and the receivers' sides it was built for
struct Cached {
    sides: Vec<bool>,
    factor: Factor,
}

/// Steps of one size through one tree, with a factor kept for each rule
struct Stepper<'a> {
    tree: &'a Tree,
    conductance: Vec<f64>,
    loads: Loads<'a>,
    rd: f64,
    step: f64,
    /// linear solves allowed in one step
    tries: usize,
    trapezoid: Option<Cached>,
    euler: Option<Cached>,
}

impl Stepper<'_> {
    /// Advances the voltages by one step, by the trapezoidal rule or by
    /// backward Euler, towards `source` volts behind Rd (the mean over the
    /// step for the trapezoidal rule). The rule is applied to the charge, so
    /// a receiver that passes its threshold inside the step takes exactly
    /// `before` up to it and `after` beyond it. The sides at the end of the
    /// step are found by Newton's method on the piecewise-linear charge,
    /// and the tree is factored again only when a side changes.
    fn advance(&mut self, source: f64, euler: bool, voltages: &mut [f64], work: &mut [f64]) -> Result<()> {
        let tree = self.tree;
        let loads = &self.loads;
        let (tau, scale, cached) = if euler { (self.step, 1.0, &mut self.euler) } else { (self.step / 2.0, 2.0, &mut self.trapezoid) };
        let start = loads.sides(voltages);
        let mut sides = start.clone();
        for _ in 0..self.tries {
            if cached.as_ref().is_none_or(|c| c.sides != sides) {
                let factor = Factor::new(tree, &loads.caps(tree, &sides), &self.conductance, self.rd, tau);
                *cached = Some(Cached { sides: sides.clone(), factor });
            }
            residual(tree, &self.conductance, self.rd, source, voltages, work);
            for (j, receiver) in loads.receivers.iter().enumerate() {
                let (from, to) = (Loads::slope(receiver, start[j]), Loads::slope(receiver, sides[j]));
                if from != to {
                    work[receiver.node] -= (to - from) * (voltages[receiver.node] - loads.threshold) / self.step;
                }
            }
            cached.as_ref().expect("factored above").factor.solve(tree, work);

            let landed: Vec<bool> = loads.receivers.iter().map(|r| loads.passed(voltages[r.node] + scale * work[r.node])).collect();
            if landed == sides {
                for (v, change) in voltages.iter_mut().zip(work.iter()) {
                    *v += scale * change;
                }
                return Ok(());
            }
            sides = landed;
        }
        Err(err!("{}: the receivers' sides of their threshold did not settle in {} solves of one step", tree.name, self.tries))
    }
}

/// Trapezoidal run from t0 until every sink has passed its thresholds and
/// the ramp is over. A step source takes its first step by backward Euler.
fn transient(tree: &Tree, source: &Source, levels: &Levels, receivers: &[Receiver], step: f64, horizon: f64) -> Result<Run> {
    let grid = Grid::new(source, step);
    let wanted = grid.ramp_steps as f64 + (horizon / grid.step).ceil() + 1.0;
    if !(wanted <= MAX_STEPS as f64) {
        bail!("{}: a step of {:.3e} s over {:.3e} s would take {wanted:.3e} steps, more than {MAX_STEPS}", tree.name, grid.step, horizon);
    }
    let limit = wanted as usize;
    let rising = source.edge == Edge::Rise;
    let (first_slew, second_slew) = levels.slew_voltages(source.vdd);
    let thresholds = [levels.output * source.vdd, first_slew, second_slew];
    let loads = Loads { receivers, threshold: levels.input * source.vdd, rising };

    let initial = source.voltage(grid.t0);
    let mut voltages = vec![initial; tree.len()];
    let mut work = vec![0.0; tree.len()];
    let conductance = tree.resistance.iter().enumerate().map(|(i, r)| if i == 0 { 0.0 } else { 1.0 / r }).collect();
    // Where every receiver's capacitance changes the same way, the charge is
    // convex (or concave) in each node voltage, so Newton's method changes
    // each side at most once after its first solve. A mix of the two has
    // not failed to settle in any net we tried, and fails by name if it does.
    let tries = receivers.len() + 2;
    let mut stepper = Stepper { tree, conductance, loads, rd: source.rd, step: grid.step, tries, trapezoid: None, euler: None };

    let mut crossings = vec![f64::NAN; 3 * tree.sinks.len()];
    let mut open = crossings.len();
    let mut before: Vec<f64> = tree.sinks.iter().map(|&(_, node)| voltages[node]).collect();
    let mut driver = vec![(grid.t0, initial)];
    let mut time = grid.t0;

    for k in 1..=limit {
        let next = grid.time(k);
        // Solve for the change of the voltages, not the voltages. Rounding
        // whole voltages adds up over the hundreds of thousands of steps of
        // a finely halved run and moves the crossings by tenths of a ps.
        if source.dt == 0.0 && k == 1 {
            stepper.advance(source.voltage(next), true, &mut voltages, &mut work)?;
        } else {
            stepper.advance(0.5 * (source.voltage(time) + source.voltage(next)), false, &mut voltages, &mut work)?;
        }
        driver.push((next, voltages[0]));

        for (s, &(_, node)) in tree.sinks.iter().enumerate() {
            let now = voltages[node];
            for (j, &level) in thresholds.iter().enumerate() {
                let slot = &mut crossings[3 * s + j];
                let passed = if rising { now >= level } else { now <= level };
                if slot.is_nan() && passed {
                    *slot = interpolate(level, (time, before[s]), (next, now));
                    open -= 1;
                }
            }
            before[s] = now;
        }
        time = next;

        if open == 0 && k >= grid.ramp_steps {
            return Ok(Run { crossings, driver, step: grid.step, steps: k });
        }
    }

    let position = crossings.iter().position(|c| c.is_nan()).unwrap_or(0);
    Err(err!(
        "{}: sink {} never crossed {:.4} V within {limit} steps of {:.3e} s",
        tree.name,
        tree.sinks[position / 3].0,
        thresholds[position % 3],
        grid.step
    ))
}

/// Rising response of an RC of time constant `tau` to a ramp of `dt`, as a
/// share of the swing, `elapsed` after the ramp starts
fn ramp_rc_share(elapsed: f64, dt: f64, tau: f64) -> f64 {
    if elapsed <= 0.0 {
        return 0.0;
    }
    if dt == 0.0 {
        return -(-elapsed / tau).exp_m1();
    }
    let ramp = |s: f64| (s + tau * (-s / tau).exp_m1()) / dt;
    if elapsed <= dt {
        ramp(elapsed)
    } else {
        1.0 - (1.0 - ramp(dt)) * (-(elapsed - dt) / tau).exp()
    }
}

/// When the closed form of `ramp_rc_share` reaches `share`, by bisection
fn ramp_rc_crossing(share: f64, dt: f64, tau: f64) -> f64 {
    let (mut low, mut high) = (0.0, dt + tau * (1.0 / (1.0 - share)).ln());
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if ramp_rc_share(middle, dt, tau) < share {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

/// One edge of the single-RC hand check
#[derive(Debug, Clone, PartialEq)]
pub struct RcCheck {
    pub edge: Edge,
    pub delay: f64,
    pub closed_delay: f64,
    pub slew: f64,
    pub closed_slew: f64,
    pub pass: bool,
}

impl RcCheck {
    fn new(edge: Edge, (delay, slew): (f64, f64), (closed_delay, closed_slew): (f64, f64)) -> RcCheck {
        let pass = (delay - closed_delay).abs() <= HAND_BOUND && (slew - closed_slew).abs() <= HAND_BOUND;
        RcCheck { edge, delay, closed_delay, slew, closed_slew, pass }
    }
}

impl fmt::Display for RcCheck {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "solver, single RC {:?}: delay {:.4} ps (closed form {:.4}), slew {:.4} ps (closed form {:.4}), bound {} ps: {}",
            self.edge,
            self.delay / PS,
            self.closed_delay / PS,
            self.slew / PS,
            self.closed_slew / PS,
            HAND_BOUND / PS,
            if self.pass { "pass" } else { "FAIL" }
        )
    }
}

/// The solver on a single RC with a ramp, both edges, against the closed
/// form, with the kit's thresholds and nominal voltage
pub fn single_rc_check(header: &KitHeader) -> Result<Vec<RcCheck>> {
    let tree = Tree::single_rc("single_rc", 1000.0, 50.0 * FF);
    let tau = (1000.0 + 1000.0) * 50.0 * FF;
    let mut checks = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let levels = Levels::new(header, edge)?;
        let source = Source { t0: 20.0 * PS, dt: 80.0 * PS, rd: 1000.0, edge, vdd: header.nom_voltage };
        let solution = solve(&tree, &source, &levels)?;
        let computed = (solution.sinks[0].delay, solution.sinks[0].slew);
        checks.push(RcCheck::new(edge, computed, closed_rc_timing(&source, &levels, tau)));
    }
    Ok(checks)
}

/// Delay and slew of a single RC from its closed form. A falling edge
/// passes a voltage when its rising mirror passes VDD less that voltage.
fn closed_rc_timing(source: &Source, levels: &Levels, tau: f64) -> (f64, f64) {
    let progress = |volts: f64| match source.edge {
        Edge::Rise => volts / source.vdd,
        Edge::Fall => 1.0 - volts / source.vdd,
    };
    let at = |volts: f64| source.t0 + ramp_rc_crossing(progress(volts), source.dt, tau);
    let (first, second) = levels.slew_voltages(source.vdd);
    (at(levels.output * source.vdd) - source.input_crossing(levels), (at(second) - at(first)) * levels.derate)
}

/// An RC ladder of `nodes` nodes (at least one) from the driver pin to one
/// sink at the far end. The wire's totals are the same at every size,
/// 2 kohm and 200 fF, with a 2 fF pin load.
pub fn ladder(nodes: usize) -> Tree {
    let nodes = nodes.max(1);
    let segment = if nodes > 1 { 2000.0 / (nodes - 1) as f64 } else { 0.0 };
    let mut cap = vec![200.0 * FF / nodes as f64; nodes];
    cap[nodes - 1] += 2.0 * FF;
    Tree {
        name: format!("ladder{nodes}"),
        names: (0..nodes).map(|i| format!("n{i}")).collect(),
        parent: (0..nodes).map(|i| i.saturating_sub(1)).collect(),
        resistance: (0..nodes).map(|i| if i == 0 { 0.0 } else { segment }).collect(),
        cap,
        sinks: vec![("load".into(), nodes - 1)],
    }
}

/// One ladder of the speed table
#[derive(Debug, Clone, PartialEq)]
pub struct SpeedRow {
    pub nodes: usize,
    /// steps over every step size tried
    pub steps: usize,
    pub halvings: usize,
    pub seconds: f64,
}

/// Ladders of 10 to 10,000 nodes behind one source, so that the solver's
/// time can be seen to grow with the node count
pub fn speed_table() -> Result<Vec<SpeedRow>> {
    let source = Source { t0: 10.0 * PS, dt: 50.0 * PS, rd: 1000.0, edge: Edge::Rise, vdd: 1.8 };
    let levels = Levels { edge: Edge::Rise, input: 0.5, output: 0.5, slew_lower: 0.2, slew_upper: 0.8, derate: 1.0 };
    let mut rows = Vec::new();
    for nodes in [10, 100, 1000, 10_000] {
        let tree = ladder(nodes);
        let start = Instant::now();
        let (solution, steps) = solve_counted(&tree, &source, &levels, &[])?;
        rows.push(SpeedRow { nodes, steps, halvings: solution.halvings, seconds: start.elapsed().as_secs_f64() });
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::test_header;

    fn levels(edge: Edge) -> Levels {
        Levels { edge, input: 0.5, output: 0.5, slew_lower: 0.2, slew_upper: 0.8, derate: 1.0 }
    }

    fn one_node(cap: f64) -> Tree {
        Tree {
            name: "one".into(),
            names: vec!["d".into()],
            parent: vec![0],
            resistance: vec![0.0],
            cap: vec![cap],
            sinks: vec![("d".into(), 0)],
        }
    }

    /// A root with a branch of `near` ohm to sink a and one of `far` ohm to
    /// sink b, each sink holding 20 fF, listed in the given order
    fn forked(near: f64, far: f64, order: [&str; 2]) -> Tree {
        let node = |sink: &str| if sink == "a" { 1 } else { 2 };
        Tree {
            name: "fork".into(),
            names: vec!["d".into(), "a".into(), "b".into()],
            parent: vec![0, 0, 0],
            resistance: vec![0.0, near, far],
            cap: vec![5.0 * FF, 20.0 * FF, 20.0 * FF],
            sinks: order.iter().map(|s| (s.to_string(), node(s))).collect(),
        }
    }

    #[test]
    fn a_single_rc_matches_its_closed_form_on_both_edges() {
        let checks = single_rc_check(&test_header("tt")).unwrap();
        assert_eq!(checks.len(), 2);
        for check in &checks {
            assert!(check.pass, "{check}");
            assert!((check.delay - check.closed_delay).abs() < 0.01 * PS, "{check}");
            assert!((check.slew - check.closed_slew).abs() < 0.01 * PS, "{check}");
        }
        assert_eq!(checks[0].edge, Edge::Rise);
        assert_eq!(checks[1].edge, Edge::Fall);

        // the driver alone on one node, a ramp shorter and one longer than Rd C
        for dt in [30.0 * PS, 300.0 * PS] {
            for edge in [Edge::Rise, Edge::Fall] {
                let source = Source { t0: 5.0 * PS, dt, rd: 2000.0, edge, vdd: 1.8 };
                let solution = solve(&one_node(40.0 * FF), &source, &levels(edge)).unwrap();
                let (delay, slew) = closed_rc_timing(&source, &levels(edge), 80.0 * PS);
                assert!((solution.sinks[0].delay - delay).abs() < 0.01 * PS, "{edge:?} dt {dt}: {:?} against {delay}", solution.sinks[0]);
                assert!((solution.sinks[0].slew - slew).abs() < 0.01 * PS, "{edge:?} dt {dt}: {:?} against {slew}", solution.sinks[0]);
            }
        }
    }

    #[test]
    fn the_hand_check_sees_a_factor_of_two_and_a_swapped_edge() {
        let closed = (120.0 * PS, 90.0 * PS);
        assert!(RcCheck::new(Edge::Rise, closed, closed).pass);
        assert!(RcCheck::new(Edge::Rise, (closed.0 + 0.009 * PS, closed.1), closed).pass);
        assert!(!RcCheck::new(Edge::Rise, (2.0 * closed.0, closed.1), closed).pass);
        assert!(!RcCheck::new(Edge::Rise, (closed.0, 0.5 * closed.1), closed).pass);
        assert!(!RcCheck::new(Edge::Rise, (closed.0 + 0.011 * PS, closed.1), closed).pass);

        // a falling source timed as if it rose starts on the wrong rail
        let mut header = test_header("tt");
        header.thresholds.output_fall = 40.0;
        let fall = Levels::new(&header, Edge::Fall).unwrap();
        let source = Source { t0: 20.0 * PS, dt: 80.0 * PS, rd: 1000.0, edge: Edge::Fall, vdd: 1.8 };
        let falling = closed_rc_timing(&source, &fall, 100.0 * PS);
        let rising = closed_rc_timing(&Source { edge: Edge::Rise, ..source }, &Levels { edge: Edge::Rise, ..fall }, 100.0 * PS);
        assert!(!RcCheck::new(Edge::Fall, rising, falling).pass);
    }

    #[test]
    fn a_net_too_slow_to_settle_in_twelve_halvings_fails_by_name() {
        // With a first step of Rd C / 50 every time scales with Rd C, so the
        // last shift grows with it and crosses the tolerance between these.
        let source = |tau: f64| Source { t0: 0.0, dt: tau, rd: 1000.0, edge: Edge::Rise, vdd: 1.8 };
        let settles = solve(&one_node(0.013 / 1000.0), &source(0.013), &levels(Edge::Rise)).unwrap();
        assert_eq!(settles.halvings, MAX_HALVINGS);
        let message = solve(&one_node(0.015 / 1000.0), &source(0.015), &levels(Edge::Rise)).unwrap_err().0;
        assert!(message.starts_with("one: the crossings still moved by"), "{message}");
        assert!(message.contains("after 12 halvings"), "{message}");
    }

    #[test]
    fn a_crossing_between_steps_is_interpolated() {
        // the ramp itself, 0.81 V between the samples at 40 and 50 ps
        let ramp = |t: f64| 1.8 * t / (100.0 * PS);
        let (a, b) = (40.0 * PS, 50.0 * PS);
        let found = interpolate(0.81, (a, ramp(a)), (b, ramp(b)));
        assert!((found - 45.0 * PS).abs() < 1e-6 * PS);

        // a step into 100 ps, sampled every 2 ps
        let tau = 100.0 * PS;
        let exact = ramp_rc_crossing(0.5, 0.0, tau);
        let before = (exact / (2.0 * PS)).floor() * 2.0 * PS;
        let after = before + 2.0 * PS;
        let found = interpolate(0.5, (before, ramp_rc_share(before, 0.0, tau)), (after, ramp_rc_share(after, 0.0, tau)));
        assert!((found - exact).abs() < 0.01 * PS, "{found} against {exact}");
        assert!((exact - tau * 2f64.ln()).abs() < 1e-6 * PS);
    }

    #[test]
    fn a_step_source_on_one_node_follows_rd_c() {
        for edge in [Edge::Rise, Edge::Fall] {
            let source = Source { t0: 3.0 * PS, dt: 0.0, rd: 2500.0, edge, vdd: 1.8 };
            let solution = solve(&one_node(20.0 * FF), &source, &levels(edge)).unwrap();
            let tau = 50.0 * PS;
            let timing = &solution.sinks[0];
            assert!((timing.delay - tau * 2f64.ln()).abs() < 0.01 * PS, "{edge:?}: {timing:?}");
            assert!((timing.slew - tau * 4f64.ln()).abs() < 0.01 * PS, "{edge:?}: {timing:?}");
            assert_eq!(solution.driver[0], (source.t0, source.voltage(source.t0)));
        }
    }

    #[test]
    fn a_step_source_on_a_lumped_net_runs_through() {
        let tree = Tree {
            name: "lump".into(),
            names: vec!["d".into(), "a".into(), "b".into(), "c".into()],
            parent: vec![0, 0, 1, 1],
            resistance: vec![0.0, 0.1, 0.1, 0.2],
            cap: vec![2.0 * FF, 2.0 * FF, 2.0 * FF, 2.0 * FF],
            sinks: vec![("b".into(), 2), ("c".into(), 3)],
        };
        let source = Source { t0: 0.0, dt: 0.0, rd: 100.0, edge: Edge::Fall, vdd: 1.8 };
        let solution = solve(&tree, &source, &levels(Edge::Fall)).unwrap();
        let tau = 100.0 * 8.0 * FF;
        for timing in &solution.sinks {
            assert!(timing.delay.is_finite() && timing.slew.is_finite(), "{timing:?}");
            assert!((timing.delay - tau * 2f64.ln()).abs() < 0.01 * tau, "{timing:?}");
            assert!((timing.slew - tau * 4f64.ln()).abs() < 0.01 * tau, "{timing:?}");
        }
    }

    #[test]
    fn rising_and_falling_sources_mirror() {
        let tree = forked(500.0, 3000.0, ["a", "b"]);
        let rise = Source { t0: 10.0 * PS, dt: 60.0 * PS, rd: 800.0, edge: Edge::Rise, vdd: 1.8 };
        let fall = Source { edge: Edge::Fall, ..rise };
        let up = solve(&tree, &rise, &levels(Edge::Rise)).unwrap();
        let down = solve(&tree, &fall, &levels(Edge::Fall)).unwrap();
        assert_eq!(up.driver.len(), down.driver.len());
        for (&(t_up, v_up), &(t_down, v_down)) in up.driver.iter().zip(&down.driver) {
            assert_eq!(t_up, t_down);
            assert!((v_up + v_down - 1.8).abs() < 1e-12, "{t_up}: {v_up} and {v_down}");
        }
        for (a, b) in up.sinks.iter().zip(&down.sinks) {
            assert!((a.delay - b.delay).abs() < 1e-6 * PS && (a.slew - b.slew).abs() < 1e-6 * PS, "{a:?} {b:?}");
        }
    }

    #[test]
    fn sinks_in_either_order_keep_their_own_timing() {
        let source = Source { t0: 0.0, dt: 40.0 * PS, rd: 1000.0, edge: Edge::Rise, vdd: 1.8 };
        let first = solve(&forked(200.0, 4000.0, ["a", "b"]), &source, &levels(Edge::Rise)).unwrap();
        let second = solve(&forked(200.0, 4000.0, ["b", "a"]), &source, &levels(Edge::Rise)).unwrap();
        assert_eq!(first.sinks[0], second.sinks[1]);
        assert_eq!(first.sinks[1], second.sinks[0]);
        assert!(first.sinks[1].delay > first.sinks[0].delay + 50.0 * PS);

        // the run lasts until the later sink has passed its last threshold
        for solution in [&first, &second] {
            let far = solution.sinks.iter().find(|s| s.sink == "b").unwrap();
            let end = solution.driver.last().unwrap().0;
            assert!(end >= source.input_crossing(&levels(Edge::Rise)) + far.delay, "{end}");
        }
    }

    #[test]
    fn the_largest_shift_is_taken_in_either_order() {
        assert!((largest_shift(&[1.0, 5.0], &[1.1, 5.3]) - 0.3).abs() < 1e-12);
        assert!((largest_shift(&[5.0, 1.0], &[5.3, 1.1]) - 0.3).abs() < 1e-12);
        assert!((largest_shift(&[5.3, 1.1], &[5.0, 1.0]) - 0.3).abs() < 1e-12);
    }

    #[test]
    fn the_first_step_follows_the_smallest_time_scale() {
        // sinks at 20 fF behind 200 and 4000 ohm: Elmore 4 and 80 ps, Rd C 45 ps at 1 kohm
        for order in [["a", "b"], ["b", "a"]] {
            let tree = forked(200.0, 4000.0, order);
            let delays = elmore(&tree);
            let step = |dt: f64, rd: f64| first_step(&tree, &Source { t0: 0.0, dt, rd, edge: Edge::Rise, vdd: 1.8 }, &delays).unwrap();
            assert!((step(100.0 * PS, 1000.0) - 4.0 * PS / 50.0).abs() < 1e-9 * PS);
            assert!((step(2.0 * PS, 1000.0) - 2.0 * PS / 50.0).abs() < 1e-9 * PS);
            assert!((step(0.0, 50.0) - 2.25 * PS / 50.0).abs() < 1e-9 * PS);
        }
        let bare = one_node(0.0);
        let source = Source { t0: 0.0, dt: 0.0, rd: 1000.0, edge: Edge::Rise, vdd: 1.8 };
        assert_eq!(first_step(&bare, &source, &elmore(&bare)), None);
    }

    #[test]
    fn elimination_solves_a_branching_tree() {
        let tree = Tree {
            name: "branches".into(),
            names: (0..6).map(|i| format!("n{i}")).collect(),
            parent: vec![0, 0, 1, 1, 0, 4],
            resistance: vec![0.0, 10.0, 1e-3, 250.0, 40.0, 1e4],
            cap: vec![1.0 * FF, 0.0, 3.0 * FF, 2.0 * FF, 7.0 * FF, 0.5 * FF],
            sinks: vec![("n5".into(), 5)],
        };
        let (rd, tau) = (300.0, 0.2 * PS);
        let right = [2e-3, -1e-4, 3e-5, 0.0, 7e-4, -2e-4];
        let conductance: Vec<f64> = tree.resistance.iter().map(|r| if *r > 0.0 { 1.0 / r } else { 0.0 }).collect();
        let mut x = right.to_vec();
        Factor::new(&tree, &tree.cap, &conductance, rd, tau).solve(&tree, &mut x);

        // (G + C / tau) x, edge by edge, against the right-hand side
        let mut product: Vec<f64> = tree.cap.iter().zip(&x).map(|(c, v)| c / tau * v).collect();
        product[0] += x[0] / rd;
        for i in 1..6 {
            let current = (x[i] - x[tree.parent[i]]) / tree.resistance[i];
            product[i] += current;
            product[tree.parent[i]] -= current;
        }
        for (p, r) in product.iter().zip(&right) {
            assert!((p - r).abs() < 1e-12, "{product:?} against {right:?}");
        }
    }

    #[test]
    fn the_ramp_ends_on_a_step_boundary() {
        let source = Source { t0: 7.0 * PS, dt: 33.0 * PS, rd: 1000.0, edge: Edge::Rise, vdd: 1.8 };
        let solution = solve(&forked(300.0, 900.0, ["a", "b"]), &source, &levels(Edge::Rise)).unwrap();
        assert_eq!(solution.driver[0].0, source.t0);
        assert!(solution.driver.iter().any(|&(t, _)| t == source.t0 + source.dt));
        assert!(solution.driver.last().unwrap().0 >= source.t0 + source.dt);
        assert!(solution.step <= 33.0 * PS / 50.0);
    }

    #[test]
    fn a_sink_that_never_crosses_fails_by_name() {
        let tree = forked(200.0, 4000.0, ["a", "b"]);
        let source = Source { t0: 0.0, dt: 10.0 * PS, rd: 1000.0, edge: Edge::Rise, vdd: 1.8 };
        let message = transient(&tree, &source, &levels(Edge::Rise), &[], 0.2 * PS, 100.0 * PS).err().unwrap().0;
        assert!(message.starts_with("fork: sink b never crossed 1.4400 V"), "{message}");
        assert!(transient(&tree, &source, &levels(Edge::Rise), &[], 0.2 * PS, settling_horizon(&tree, &source, &levels(Edge::Rise), &elmore(&tree))).is_ok());
    }

    #[test]
    fn garbled_inputs_fail_by_name() {
        let tree = forked(200.0, 4000.0, ["a", "b"]);
        let source = Source { t0: 0.0, dt: 10.0 * PS, rd: 1000.0, edge: Edge::Rise, vdd: 1.8 };
        let rise = levels(Edge::Rise);
        let fails = |tree: &Tree, source: &Source, levels: &Levels, start: &str| {
            let message = solve(tree, source, levels).unwrap_err().0;
            assert!(message.starts_with(start), "{message}");
        };
        fails(&tree, &source, &levels(Edge::Fall), "fork: Fall thresholds for a Rise source");
        fails(&tree, &Source { rd: 0.0, ..source }, &rise, "fork: a source of");
        fails(&tree, &source, &Levels { slew_lower: 0.8, slew_upper: 0.2, ..rise }, "fork: thresholds");
        fails(&tree, &source, &Levels { output: f64::NAN, ..rise }, "fork: thresholds");
        fails(&tree, &source, &Levels { output: 1.0, ..rise }, "fork: thresholds");

        let mut broken = tree.clone();
        broken.parent[1] = 2;
        fails(&broken, &source, &rise, "fork: node a comes before its parent");
        let mut broken = tree.clone();
        broken.cap[2] = f64::NAN;
        fails(&broken, &source, &rise, "fork: node b has a capacitance");
        let mut broken = tree.clone();
        broken.resistance[2] = 0.0;
        fails(&broken, &source, &rise, "fork: the resistor above node b");
        let mut broken = tree.clone();
        broken.sinks[1].1 = 3;
        fails(&broken, &source, &rise, "fork: sink b lies outside");
        let mut broken = tree.clone();
        broken.sinks.clear();
        fails(&broken, &source, &rise, "fork: the net has no sink");
        let mut broken = tree.clone();
        broken.cap.pop();
        fails(&broken, &source, &rise, "fork: 3 names");

        fails(&one_node(0.0), &Source { dt: 0.0, ..source }, &rise, "one: dt, Rd times C and the Elmore delays are all 0");
    }

    /// Thresholds where the receivers switch before the output crossing on
    /// a rising edge and after it on a falling one
    fn early_input(edge: Edge) -> Levels {
        Levels { input: 0.4, ..levels(edge) }
    }

    /// When a step behind `r` reaches a share `share` of its swing, into
    /// `c1` until the share `switch` and `c2` beyond it
    fn switched_step_crossing(share: f64, switch: f64, r: f64, c1: f64, c2: f64) -> f64 {
        if share <= switch {
            -r * c1 * (1.0 - share).ln()
        } else {
            -r * c1 * (1.0 - switch).ln() + r * c2 * ((1.0 - switch) / (1.0 - share)).ln()
        }
    }

    /// The fork with `wire` farad at each sink node in place of its 20 fF
    fn bare_fork(wire: f64) -> Tree {
        let mut tree = forked(500.0, 3000.0, ["a", "b"]);
        tree.cap[1] = wire;
        tree.cap[2] = wire;
        tree
    }

    #[test]
    fn equal_capacitances_give_exactly_the_plain_capacitor() {
        let wire = bare_fork(4.0 * FF);
        let receivers = [Receiver { node: 1, before: 13.0 * FF, after: 13.0 * FF }, Receiver { node: 2, before: 7.0 * FF, after: 7.0 * FF }];
        let mut plain = wire.clone();
        plain.cap[1] += 13.0 * FF;
        plain.cap[2] += 7.0 * FF;
        for edge in [Edge::Rise, Edge::Fall] {
            for dt in [0.0, 60.0 * PS] {
                let source = Source { t0: 10.0 * PS, dt, rd: 800.0, edge, vdd: 1.8 };
                let loaded = solve_loaded(&wire, &source, &early_input(edge), &receivers).unwrap();
                assert_eq!(loaded, solve(&plain, &source, &early_input(edge)).unwrap(), "{edge:?} dt {dt}");
            }
        }
    }

    #[test]
    fn a_switched_capacitor_behind_one_resistor_follows_its_closed_form() {
        let r = 2000.0;
        for (c1, c2) in [(10.0 * FF, 30.0 * FF), (30.0 * FF, 10.0 * FF)] {
            for edge in [Edge::Rise, Edge::Fall] {
                let levels = early_input(edge);
                let source = Source { t0: 3.0 * PS, dt: 0.0, rd: r, edge, vdd: 1.8 };
                let receiver = Receiver { node: 0, before: c1, after: c2 };
                let timing = &solve_loaded(&one_node(0.0), &source, &levels, &[receiver]).unwrap().sinks[0];

                // shares of the swing, falling levels mirrored
                let progress = |level: f64| if edge == Edge::Rise { level } else { 1.0 - level };
                let at = |level: f64| switched_step_crossing(progress(level), progress(levels.input), r, c1, c2);
                let (first, second) = match edge {
                    Edge::Rise => (levels.slew_lower, levels.slew_upper),
                    Edge::Fall => (levels.slew_upper, levels.slew_lower),
                };
                let delay = at(levels.output);
                let slew = at(second) - at(first);
                let label = format!("{edge:?} {} fF then {} fF", c1 / FF, c2 / FF);
                assert!((timing.delay - delay).abs() < 0.01 * PS, "{label}: delay {:?} against {delay}", timing.delay);
                assert!((timing.slew - slew).abs() < 0.01 * PS, "{label}: slew {:?} against {slew}", timing.slew);
            }
        }

        // the rising edge switches before its output crossing, the falling one after it
        let rise = switched_step_crossing(0.5, 0.4, r, 10.0 * FF, 30.0 * FF);
        let fall = switched_step_crossing(0.5, 0.6, r, 10.0 * FF, 30.0 * FF);
        assert!(rise > r * 10.0 * FF * 2f64.ln() && rise < r * 30.0 * FF * 2f64.ln(), "{rise}");
        assert!((fall - r * 10.0 * FF * 2f64.ln()).abs() < 1e-9 * PS, "{fall}");
    }

    #[test]
    fn a_receiver_that_stays_short_of_its_threshold_keeps_its_first_capacitance() {
        // The run ends at the 80 % crossing, before the node reaches 90 %
        let wire = bare_fork(4.0 * FF);
        for edge in [Edge::Rise, Edge::Fall] {
            let levels = Levels { input: if edge == Edge::Rise { 0.9 } else { 0.1 }, ..levels(edge) };
            let source = Source { t0: 0.0, dt: 40.0 * PS, rd: 1000.0, edge, vdd: 1.8 };
            let mut plain = wire.clone();
            plain.cap[2] += 10.0 * FF;
            let expected = solve(&plain, &source, &levels).unwrap();
            for after in [1.0 * FF, 100.0 * FF] {
                let receiver = Receiver { node: 2, before: 10.0 * FF, after };
                let loaded = solve_loaded(&wire, &source, &levels, &[receiver]).unwrap();
                for (a, b) in loaded.sinks.iter().zip(&expected.sinks) {
                    assert!((a.delay - b.delay).abs() < STEP_TOLERANCE && (a.slew - b.slew).abs() < STEP_TOLERANCE, "{edge:?} {after}: {a:?} {b:?}");
                }
            }
        }
    }

    #[test]
    fn a_loaded_sink_that_never_crosses_fails_by_name() {
        let tree = bare_fork(4.0 * FF);
        let receivers = [Receiver { node: 2, before: 10.0 * FF, after: 20.0 * FF }];
        let source = Source { t0: 0.0, dt: 10.0 * PS, rd: 1000.0, edge: Edge::Rise, vdd: 1.8 };
        let message = transient(&tree, &source, &early_input(Edge::Rise), &receivers, 0.2 * PS, 60.0 * PS).err().unwrap().0;
        assert!(message.starts_with("fork: sink b never crossed 1.4400 V"), "{message}");
        assert!(solve_loaded(&tree, &source, &early_input(Edge::Rise), &receivers).is_ok());
    }

    #[test]
    fn receivers_that_switch_in_one_step_settle() {
        // sixteen equal branches pass their threshold together, each way
        // round, and a mixed pair on two equal branches
        let star = |count: usize| Tree {
            name: "star".into(),
            names: (0..=count).map(|i| format!("n{i}")).collect(),
            parent: vec![0; count + 1],
            resistance: (0..=count).map(|i| if i == 0 { 0.0 } else { 400.0 }).collect(),
            cap: vec![2.0 * FF; count + 1],
            sinks: (1..=count).map(|i| (format!("s{i}"), i)).collect(),
        };
        for edge in [Edge::Rise, Edge::Fall] {
            let source = Source { t0: 0.0, dt: 30.0 * PS, rd: 300.0, edge, vdd: 1.8 };
            for (c1, c2) in [(1.0 * FF, 3.0 * FF), (3.0 * FF, 1.0 * FF)] {
                let receivers: Vec<Receiver> = (1..=16).map(|node| Receiver { node, before: c1, after: c2 }).collect();
                let solution = solve_loaded(&star(16), &source, &early_input(edge), &receivers).unwrap();
                assert!(solution.sinks.iter().all(|s| s.delay == solution.sinks[0].delay), "{edge:?} {c1} {c2}");
            }
            let mixed = [Receiver { node: 1, before: 1.0 * FF, after: 3.0 * FF }, Receiver { node: 2, before: 3.0 * FF, after: 1.0 * FF }];
            let solution = solve_loaded(&star(2), &source, &early_input(edge), &mixed).unwrap();
            assert!(solution.sinks[0].delay != solution.sinks[1].delay, "{edge:?}: {solution:?}");
        }
    }

    #[test]
    fn one_step_keeps_the_charge_of_a_receiver_that_switches_inside_it() {
        // 1.8 V behind 1 kohm into 10 fF until 0.9 V and 30 fF beyond, one
        // step of 20 ps from 0 V, which lands past the threshold
        let tree = one_node(0.0);
        let receivers = [Receiver { node: 0, before: 10.0 * FF, after: 30.0 * FF }];
        let charge = |v: f64| if v < 0.9 { 10.0 * FF * (v - 0.9) } else { 30.0 * FF * (v - 0.9) };
        let stepper = |tries: usize| Stepper {
            tree: &tree,
            conductance: vec![0.0],
            loads: Loads { receivers: &receivers, threshold: 0.9, rising: true },
            rd: 1000.0,
            step: 20.0 * PS,
            tries,
            trapezoid: None,
            euler: None,
        };
        for euler in [true, false] {
            let mut voltages = [0.0];
            let mut work = [0.0];
            let message = stepper(1).advance(1.8, euler, &mut voltages, &mut work).unwrap_err().0;
            assert_eq!(message, "one: the receivers' sides of their threshold did not settle in 1 solves of one step");
            assert_eq!(voltages, [0.0]);

            stepper(2).advance(1.8, euler, &mut voltages, &mut work).unwrap();
            let v = voltages[0];
            assert!(v > 0.9 && v < 1.8, "{v}");
            // backward Euler draws the current at the end of the step, the
            // trapezoidal rule the mean of both ends
            let current = if euler { (1.8 - v) / 1000.0 } else { (1.8 - 0.0 + 1.8 - v) / 2000.0 };
            let delivered = current * 20.0 * PS;
            assert!((charge(v) - charge(0.0) - delivered).abs() < 1e-12 * delivered, "euler {euler}: {v}");
        }
    }

    #[test]
    fn garbled_receivers_fail_by_name() {
        let tree = bare_fork(4.0 * FF);
        let source = Source { t0: 0.0, dt: 10.0 * PS, rd: 1000.0, edge: Edge::Rise, vdd: 1.8 };
        let good = Receiver { node: 1, before: 10.0 * FF, after: 20.0 * FF };
        let fails = |receivers: &[Receiver], start: &str| {
            let message = solve_loaded(&tree, &source, &levels(Edge::Rise), receivers).unwrap_err().0;
            assert!(message.starts_with(start), "{message}");
        };
        fails(&[good, Receiver { node: 3, ..good }], "fork: a receiver on node 3 lies outside the net's 3 nodes");
        fails(&[Receiver { before: -1e-15, ..good }], "fork: the receiver on node a takes -1e-15 F before its threshold");
        fails(&[Receiver { after: f64::NAN, ..good }], "fork: the receiver on node a takes NaN F after");
        fails(&[Receiver { after: f64::INFINITY, ..good }], "fork: the receiver on node a takes inf F after");
        fails(&[good, Receiver { node: 2, ..good }, Receiver { before: 1.0 * FF, ..good }], "fork: two receivers on node a");
        assert!(solve_loaded(&tree, &source, &levels(Edge::Rise), &[good, Receiver { node: 2, ..good }]).is_ok());
    }

    #[test]
    fn ladders_keep_their_totals() {
        for nodes in [1, 2, 10, 1000] {
            let tree = ladder(nodes);
            assert_eq!(tree.len(), nodes);
            assert!((tree.total_cap() - 202.0 * FF).abs() < 1e-9 * FF);
            let wire: f64 = tree.resistance.iter().sum();
            assert!((wire - if nodes > 1 { 2000.0 } else { 0.0 }).abs() < 1e-9);
        }
    }

    #[test]
    fn a_run_of_too_many_steps_fails_by_name() {
        // the nearest sink's Elmore delay is 5e-17 s against a run of about 1e-10 s
        let tree = Tree::single_rc("tiny", 1e-3, 50.0 * FF);
        let source = Source { t0: 0.0, dt: 100.0 * PS, rd: 1e3, edge: Edge::Rise, vdd: 1.8 };
        let e = solve(&tree, &source, &levels(Edge::Rise)).unwrap_err();
        assert!(e.to_string().starts_with("tiny:") && e.to_string().contains("steps"), "{e}");
    }
}
