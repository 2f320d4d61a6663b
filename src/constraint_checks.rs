use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;

use serde::Deserialize;

use crate::characterize::constraint::{left_out_key, CHECK_LOAD, GLITCH, PUSHOUT, REFERENCE_OFFSET};
use crate::cells::{expand_free, Arc, Cell, Edge, State, CONSTRAINT_KINDS};
use crate::characterize::grid::{ARC_BOUND_FLOOR, ARC_BOUND_FRACTION};
use crate::characterize::{base_fields, netlist_ports, port_nodes, ramp_time, Setup};
use crate::checks::report_or_fail;
use crate::kit::KitHeader;
use crate::liberty::constraint_table;
use crate::model::ConstraintTable;
use crate::spice::{fill, load_template, Job, JobOutput};
use crate::units::{spice_number, NS, PS};
use crate::{bail, err, Result};

// Judgement
const MARGIN_FLOOR: f64 = 5.0 * PS;
const MARGIN_FRACTION: f64 = 0.05;

// Stimulus timing
const INIT_SPACING: f64 = 1.5 * NS;
const INIT_RAMP: f64 = 100.0 * PS;
const LEAD: f64 = 1.0 * NS;
const TAIL: f64 = 3.0 * NS;
const STEP: f64 = 10.0 * PS;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Setup,
    Hold,
    Recovery,
    Removal,
    PulseWidth,
}

impl Kind {
    pub fn of(timing_type: &str) -> Result<Kind> {
        Ok(match timing_type {
            "setup_rising" | "setup_falling" => Kind::Setup,
            "hold_rising" | "hold_falling" => Kind::Hold,
            "recovery_rising" | "recovery_falling" => Kind::Recovery,
            "removal_rising" | "removal_falling" => Kind::Removal,
            "min_pulse_width" => Kind::PulseWidth,
            other => bail!("'{other}' is not a timing check"),
        })
    }

    fn has_reference(self) -> bool {
        matches!(self, Kind::Setup | Kind::Hold | Kind::Recovery)
    }

    /// Whether a larger offset moves the constrained edge earlier.
    fn constrained_leads(self) -> bool {
        matches!(self, Kind::Setup | Kind::Recovery)
    }
}

/// How far inside and outside the written value the two runs go.
pub fn margin(value: f64) -> f64 {
    (MARGIN_FRACTION * value.abs()).max(MARGIN_FLOOR)
}

/// Levels of the judging output before and after the event.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Expected {
    pub vdd: f64,
    pub from: bool,
    pub to: bool,
}

impl Expected {
    fn rail(&self, high: bool) -> f64 {
        if high { self.vdd } else { 0.0 }
    }

    fn band(&self) -> f64 {
        GLITCH * self.vdd
    }

    /// Whether the row keeps the output at one level, as a removal does.
    pub fn held(&self) -> bool {
        self.from == self.to
    }
}

/// What the judging output did in one run.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Response {
    /// voltage when the first edge of the event starts
    pub start: f64,
    pub end: f64,
    /// whether it came inside the band around its final level
    pub settled: bool,
    /// largest distance from the final level once inside that band
    pub excursion: f64,
    /// from the launching edge to the last output crossing toward the final level
    pub delay: Option<f64>,
}

impl Response {
    pub fn read(output: &JobOutput, point: &str, with_delay: bool) -> Result<Response> {
        let flag = |name: &str| -> Result<bool> {
            let value = output.get(point, name)?;
            if value != 0.0 && value != 1.0 {
                bail!("point {point}: {name} = {value} is not 0 or 1");
            }
            Ok(value == 1.0)
        };
        let delay = if with_delay && flag("crossed")? { Some(output.get(point, "delay")?) } else { None };
        Ok(Response {
            start: output.get(point, "start")?,
            end: output.get(point, "end")?,
            settled: flag("settled")?,
            excursion: output.get(point, "excursion")?,
            delay,
        })
    }

    fn check(&self, expected: &Expected, name: &str) -> Result<()> {
        for value in [self.start, self.end, self.excursion, self.delay.unwrap_or(0.0)] {
            if !value.is_finite() {
                bail!("the {name} run gave {value}");
            }
        }
        if (self.start - expected.rail(expected.from)).abs() > expected.band() {
            bail!("the {name} run starts with the output at {:.3} V, so its initial phase did not set it", self.start);
        }
        Ok(())
    }
}

/// Whether a run passes. A run whose figures are missing or make no sense,
/// or whose reference did not settle, is an error rather than a failure,
/// because a check that expects a failure must not count it as one.
pub fn judge(kind: Kind, expected: &Expected, run: &Response, reference: Option<&Response>) -> Result<bool> {
    run.check(expected, "trial")?;
    let band = expected.band();
    let settles = (run.end - expected.rail(expected.to)).abs() <= band;
    let stays = run.settled && run.excursion <= band;

    // A row that keeps its output level has no pushout. For a clock gate
    // this is the runt rule: a GCLK pulse past the band fails even when it
    // has settled back by the end of the run.
    if expected.held() {
        return Ok(stays);
    }
    Ok(match kind {
        Kind::Setup | Kind::Recovery => {
            let limit = (1.0 + PUSHOUT) * reference_delay(expected, reference)?;
            settles && run.delay.is_some_and(|d| d <= limit)
        }
        Kind::Hold => {
            let normal = reference_delay(expected, reference)?;
            stays && run.delay.is_some_and(|d| (d - normal).abs() <= PUSHOUT * normal)
        }
        Kind::Removal | Kind::PulseWidth => stays,
    })
}

fn reference_delay(expected: &Expected, reference: Option<&Response>) -> Result<f64> {
    let reference = reference.ok_or_else(|| err!("no reference run"))?;
    reference.check(expected, "reference")?;
    let settled = (reference.end - expected.rail(expected.to)).abs() <= expected.band();
    match reference.delay {
        Some(delay) if settled && delay > 0.0 => Ok(delay),
        _ => bail!("the reference run did not settle, so there is no delay to compare with"),
    }
}

/// One line of the report. The check passes when the run inside the written
/// value passes and the run outside fails.
pub fn verdict(label: &str, value: f64, inside: bool, outside: bool) -> Result<String> {
    if !value.is_finite() {
        bail!("{label}: the written value is {value}");
    }
    let distance = margin(value);
    let word = |passes: bool| if passes { "passes" } else { "fails" };
    let line = format!(
        "{label}: {:.2} ps, inside ({:.2} ps) {}, outside ({:.2} ps) {}",
        value / PS,
        (value + distance) / PS,
        word(inside),
        (value - distance) / PS,
        word(outside)
    );
    if inside && !outside { Ok(format!("{line}\n")) } else { bail!("{line}") }
}

/// A note where the rise and fall values are too close for a swap of the
/// two tables to show.
pub fn swap_note(label: &str, rise: f64, fall: f64) -> Option<String> {
    let apart = (rise - fall).abs();
    let needed = 2.0 * margin(rise).max(margin(fall));
    (apart < needed).then(|| {
        format!("{label}: rise and fall are {:.2} ps apart, less than {:.2} ps, so a swap between them would not show\n", apart / PS, needed / PS)
    })
}

// Stimulus

/// Grid point of a check: the related pin's slew, and the constrained pin's
/// for a check between two pins.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub related: f64,
    pub constrained: Option<f64>,
}

impl Point {
    pub fn describe(&self) -> String {
        match self.constrained {
            Some(constrained) => format!("{:.2} ps by {:.2} ps", self.related / PS, constrained / PS),
            None => format!("{:.2} ps", self.related / PS),
        }
    }
}

/// A ramp placed so that it crosses the input threshold at `cross`.
#[derive(Debug, Clone, Copy)]
struct Ramp {
    start: f64,
    end: f64,
    edge: Edge,
}

impl Ramp {
    fn crossing_at(cross: f64, slew: f64, edge: Edge, header: &KitHeader) -> Ramp {
        let length = ramp_time(slew, header, edge);
        let before = match edge {
            Edge::Rise => header.thresholds.input_rise / 100.0,
            Edge::Fall => 1.0 - header.thresholds.input_fall / 100.0,
        };
        let start = cross - before * length;
        Ramp { start, end: start + length, edge }
    }

    fn shifted(self, by: f64) -> Ramp {
        Ramp { start: self.start + by, end: self.end + by, edge: self.edge }
    }
}

/// Corners of one or two event ramps of a pin, as fractions of VDD. Two
/// ramps that overlap make a pulse that turns at their intersection.
fn event_points(ramps: &[Ramp]) -> Result<Vec<(f64, f64)>> {
    let level = |edge: Edge, after: bool| if (edge == Edge::Rise) == after { 1.0 } else { 0.0 };
    match ramps {
        [one] => Ok(vec![(one.start, level(one.edge, false)), (one.end, level(one.edge, true))]),
        [first, second] if second.start >= first.end => Ok(vec![
            (first.start, level(first.edge, false)),
            (first.end, level(first.edge, true)),
            (second.start, level(second.edge, false)),
            (second.end, level(second.edge, true)),
        ]),
        [first, second] => {
            let (up, down) = (first.end - first.start, second.end - second.start);
            let turn = (1.0 + first.start / up + second.start / down) / (1.0 / up + 1.0 / down);
            if turn <= first.start || turn >= second.end {
                bail!("the pulse is too short to simulate");
            }
            let swing = (turn - first.start) / up;
            let from = level(first.edge, false);
            let peak = from + (level(first.edge, true) - from) * swing;
            Ok(vec![(first.start, from), (turn, peak), (second.end, from)])
        }
        _ => bail!("a pin moves once or pulses once in an event"),
    }
}

/// Source of one input pin: its initial phase, its move to the row's level,
/// and its event ramps.
fn source(node: &str, init: Option<&State>, row: &State, settle: f64, ramps: &[Ramp], vdd: f64) -> Result<String> {
    let row_level = row.initial_level().ok_or_else(|| err!("pin {node} is free in a row"))?;
    let mut level = match init {
        Some(state) => state.initial_level().ok_or_else(|| err!("pin {node} is free in the initial phase"))?,
        None => row_level,
    };
    let mut points = vec![(0.0, if level { 1.0 } else { 0.0 })];

    // initial phase
    if let Some(State::Edges(edges)) = init {
        for (k, edge) in edges.iter().enumerate() {
            let at = (k + 1) as f64 * INIT_SPACING;
            points.push((at, if level { 1.0 } else { 0.0 }));
            level = *edge == Edge::Rise;
            points.push((at + INIT_RAMP, if level { 1.0 } else { 0.0 }));
        }
    }
    if level != row_level {
        points.push((settle, if level { 1.0 } else { 0.0 }));
        points.push((settle + INIT_RAMP, if row_level { 1.0 } else { 0.0 }));
    }

    // event
    if !ramps.is_empty() {
        points.extend(event_points(ramps)?);
    }

    if points.windows(2).any(|pair| pair[1].0 <= pair[0].0) {
        bail!("pin {node}: the stimulus times are out of order");
    }
    if points.iter().all(|p| p.1 == points[0].1) {
        return Ok(format!("v_{node} {node} 0 {}", spice_number(points[0].1 * vdd)));
    }
    let list: Vec<String> = points.iter().map(|(t, v)| format!("{} {}", spice_number(*t), spice_number(v * vdd))).collect();
    Ok(format!("v_{node} {node} 0 pwl({})", list.join(" ")))
}

/// One simulated copy of the cell.
struct Instance {
    name: String,
    states: BTreeMap<String, State>,
    init: BTreeMap<String, State>,
    /// event ramps of each input pin, relative to the related edge
    ramps: BTreeMap<String, Vec<Ramp>>,
    /// crossing of the edge that the output delay is taken from
    launch: f64,
}

impl Instance {
    fn first_start(&self) -> f64 {
        self.ramps.values().flatten().map(|r| r.start).fold(f64::INFINITY, f64::min)
    }

    fn last_end(&self) -> f64 {
        self.ramps.values().flatten().map(|r| r.end).fold(f64::NEG_INFINITY, f64::max)
    }
}

/// The runs of one row variant: its reference, if the kind has one, and one
/// trial for each offset.
struct Variant {
    label: String,
    expected: Expected,
    reference: Option<String>,
    trials: Vec<String>,
}

/// The outcome of one offset over every row variant, with the figures that
/// decided it.
#[derive(Debug, Clone, PartialEq)]
pub struct Trial {
    pub passes: bool,
    pub figures: Vec<String>,
}

/// One check kind and edge of an arc at one point, simulated at a list of
/// offsets in one job.
pub struct CheckRun {
    pub job: Job,
    pub kind: Kind,
    variants: Vec<Variant>,
}

impl CheckRun {
    /// Whether each offset passes in every row variant. The written limit is
    /// the worst over the variants, so a single failing variant fails the offset.
    pub fn judge(&self, output: &JobOutput) -> Result<Vec<Trial>> {
        let count = self.variants.first().map_or(0, |v| v.trials.len());
        let mut trials = vec![Trial { passes: true, figures: Vec::new() }; count];
        for variant in &self.variants {
            let with_delay = !variant.expected.held();
            let reference = match &variant.reference {
                Some(point) => Some(Response::read(output, point, with_delay)?),
                None => None,
            };
            for (trial, point) in trials.iter_mut().zip(&variant.trials) {
                let run = Response::read(output, point, with_delay)?;
                let passes = judge(self.kind, &variant.expected, &run, reference.as_ref()).map_err(|e| err!("point {point}: {e}"))?;
                trial.passes &= passes;
                trial.figures.push(format!("{} {}", variant.label, figures(&variant.expected, &run, reference.as_ref())));
            }
        }
        Ok(trials)
    }
}

/// The figures of one run, for the report.
fn figures(expected: &Expected, run: &Response, reference: Option<&Response>) -> String {
    let level = if expected.to { "VDD" } else { "ground" };
    if expected.held() {
        return if run.settled { format!("strays up to {:.3} V from {level}", run.excursion) } else { format!("never comes within the band of {level}") };
    }
    let mut text = format!("ends {:.3} V from {level}", (run.end - expected.rail(expected.to)).abs());
    match (run.delay, reference.and_then(|r| r.delay)) {
        (Some(delay), Some(normal)) => write!(text, ", delay {:.2} ps against {:.2} ps", delay / PS, normal / PS).unwrap(),
        (Some(delay), None) => write!(text, ", crosses {:.2} ps after the first edge", delay / PS).unwrap(),
        (None, _) => text.push_str(", no crossing"),
    }
    if run.settled && run.excursion > expected.band() {
        write!(text, ", then strays {:.3} V", run.excursion).unwrap();
    }
    text
}

type States = BTreeMap<String, State>;

/// Rows of an arc, with their initial phases, whose constrained pin starts
/// with `edge`: a rising pin or a high pulse for `Edge::Rise`.
fn rows_of(arc: &Arc, edge: Edge) -> Vec<(usize, &States, &States)> {
    arc.rows
        .iter()
        .zip(&arc.init)
        .enumerate()
        .filter(|(_, (row, _))| matches!(row.get(&arc.pin), Some(State::Edges(edges)) if edges[0] == edge))
        .map(|(number, (row, init))| (number + 1, row, init))
        .collect()
}

/// Whether the output delay of a check is taken from the constrained pin's
/// edge. A latch's setup is taken to its closing edge, which never moves Q,
/// so D to Q is timed from D.
fn launched_by_constrained(cell: &Cell, kind: Kind) -> bool {
    kind == Kind::Setup && cell.storage.as_ref().is_some_and(|storage| storage.kind == "latch")
}

/// Builds the job that simulates `offsets` for the rows of one edge of an arc.
pub fn check_run(setup: &Setup, cell: &Cell, ports: &[String], arc: &Arc, edge: Edge, point: Point, offsets: &[f64]) -> Result<CheckRun> {
    let kind = Kind::of(&arc.kind)?;
    let corner = setup.corner;
    let header = &corner.header;
    let output = arc.output.as_deref().ok_or_else(|| err!("{} has no judging output", arc.kind))?;
    let rows = rows_of(arc, edge);
    if rows.is_empty() {
        bail!("no row of {} has {} starting with {:?}", arc.kind, arc.pin, edge);
    }
    if kind == Kind::PulseWidth && point.constrained.is_some() {
        bail!("a pulse width has one slew");
    }
    let constrained_slew = match kind {
        Kind::PulseWidth => point.related,
        _ => point.constrained.ok_or_else(|| err!("a {} check needs the constrained pin's slew", arc.kind))?,
    };

    let from_constrained = launched_by_constrained(cell, kind);
    let mut instances = Vec::new();
    let mut variants = Vec::new();
    for (number, row, init) in rows {
        let expanded = expand_free(row);
        for (count, states) in expanded.iter().enumerate() {
            let label = if expanded.len() > 1 { format!("row {number}.{}", count + 1) } else { format!("row {number}") };
            let (from, to) = match &states[output] {
                State::Level(level) => (*level, *level),
                State::Edges(edges) if edges.len() == 1 => (edges[0] == Edge::Fall, edges[0] == Edge::Rise),
                other => bail!("output {output} is {other:?} in a row"),
            };
            if let Some(State::Level(level)) = init.get(output).filter(|s| **s != State::Level(from)) {
                bail!("the initial phase sets {output} to {}, but the row starts it at {}", *level as u8, from as u8);
            }
            let expected = Expected { vdd: corner.vdd, from, to };

            let ramps_at = |offset: f64| -> Result<(BTreeMap<String, Vec<Ramp>>, f64)> {
                let mut ramps = BTreeMap::new();
                let mut launch = 0.0;
                let State::Edges(edges) = &states[&arc.pin] else { bail!("pin {} does not switch", arc.pin) };
                if kind == Kind::PulseWidth {
                    if edges.len() != 2 {
                        bail!("pin {} must pulse once", arc.pin);
                    }
                    if offset <= 0.0 {
                        bail!("a pulse of {:.2} ps can't be simulated", offset / PS);
                    }
                    let first = Ramp::crossing_at(0.0, point.related, edges[0], header);
                    let second = Ramp::crossing_at(offset, point.related, edges[1], header);
                    ramps.insert(arc.pin.clone(), vec![first, second]);
                } else {
                    let related = states[&arc.related].single_edge().ok_or_else(|| err!("pin {} must move once", arc.related))?;
                    if edges.len() != 1 {
                        bail!("pin {} must move once", arc.pin);
                    }
                    let at = if kind.constrained_leads() { -offset } else { offset };
                    ramps.insert(arc.related.clone(), vec![Ramp::crossing_at(0.0, point.related, related, header)]);
                    ramps.insert(arc.pin.clone(), vec![Ramp::crossing_at(at, constrained_slew, edges[0], header)]);
                    if from_constrained {
                        launch = at;
                    }
                }
                Ok((ramps, launch))
            };
            let instance = |name: String, offset: f64| -> Result<Instance> {
                let (ramps, launch) = ramps_at(offset)?;
                Ok(Instance { name, states: states.clone(), init: init.clone(), ramps, launch })
            };

            let mut variant = Variant { label, expected, reference: None, trials: Vec::new() };
            if kind.has_reference() && !expected.held() {
                let name = format!("i{}", instances.len());
                instances.push(instance(name.clone(), REFERENCE_OFFSET)?);
                variant.reference = Some(name);
            }
            for &offset in offsets {
                let name = format!("i{}", instances.len());
                instances.push(instance(name.clone(), offset)?);
                variant.trials.push(name);
            }
            variants.push(variant);
        }
    }

    // timeline shared by every instance
    let init_edges = instances
        .iter()
        .flat_map(|i| i.init.values())
        .map(|s| if let State::Edges(edges) = s { edges.len() } else { 0 })
        .max()
        .unwrap_or(0);
    let settle = (init_edges + 1) as f64 * INIT_SPACING;
    let earliest = instances.iter().map(Instance::first_start).fold(0.0, f64::min);
    let latest = instances.iter().map(Instance::last_end).fold(0.0, f64::max);
    let event = settle + INIT_RAMP + LEAD - earliest;
    let stop = event + latest + TAIL;

    // circuit and measures
    let thresholds = &header.thresholds;
    let mut circuit = String::new();
    let mut measures = String::new();
    for instance in &instances {
        let name = &instance.name;
        writeln!(circuit, "* {name}").unwrap();
        for pin in cell.inputs() {
            let row = instance.states.get(&pin.name).ok_or_else(|| err!("pin {} has no state in a row", pin.name))?;
            let ramps: Vec<Ramp> = instance.ramps.get(&pin.name).map(|list| list.iter().map(|r| r.shifted(event)).collect()).unwrap_or_default();
            if ramps.is_empty() && !matches!(row, State::Level(_)) {
                bail!("side pin {} switches in a {} row", pin.name, arc.kind);
            }
            let line = source(&format!("{name}_{}", pin.name), instance.init.get(&pin.name), row, settle, &ramps, corner.vdd)?;
            writeln!(circuit, "{line}").unwrap();
        }
        writeln!(circuit, "x_{name} {} {}", port_nodes(ports, name, "supply"), cell.name).unwrap();
        writeln!(circuit, "c_{name} {name}_{output} 0 {}", spice_number(CHECK_LOAD)).unwrap();

        let variant = variants.iter().find(|v| v.reference.as_ref() == Some(name) || v.trials.contains(name)).expect("instance of a variant");
        let expected = variant.expected;
        let node = format!("v({name}_{output})");
        // The stay window opens where the first ramp of the event starts and
        // runs to the end. For a clock gate CLK stays high to the end, so the
        // window holds the whole high phase.
        let window = spice_number(event + instance.first_start());
        writeln!(measures, "echo \"point = {name}\"").unwrap();
        writeln!(measures, "meas tran m_start_{name} find {node} at={window}").unwrap();
        writeln!(measures, "echo \"start = $&m_start_{name}\"").unwrap();
        writeln!(measures, "let distance_{name} = abs({node} - {})", spice_number(expected.rail(expected.to))).unwrap();
        writeln!(measures, "let inside_{name} = (distance_{name} le {}) * (time ge {window})", spice_number(expected.band())).unwrap();
        writeln!(measures, "let settled_{name} = vecmax(inside_{name})").unwrap();
        writeln!(measures, "let since_{name} = vecmin(time * inside_{name} + {} * (1 - inside_{name}))", spice_number(2.0 * stop)).unwrap();
        writeln!(measures, "let excursion_{name} = vecmax(distance_{name} * (time ge since_{name}))").unwrap();
        writeln!(measures, "let end_{name} = {node}[last]").unwrap();
        writeln!(measures, "echo \"settled = $&settled_{name}\"").unwrap();
        writeln!(measures, "echo \"excursion = $&excursion_{name}\"").unwrap();
        writeln!(measures, "echo \"end = $&end_{name}\"").unwrap();
        if !expected.held() {
            let (percent, direction, past) = if expected.to { (thresholds.output_rise, "rise", ">") } else { (thresholds.output_fall, "fall", "<") };
            let threshold = spice_number(percent / 100.0 * corner.vdd);
            writeln!(measures, "if end_{name} {past} {threshold}").unwrap();
            writeln!(measures, "  meas tran m_cross_{name} when {node}={threshold} {direction}=last").unwrap();
            writeln!(measures, "  let delay_{name} = m_cross_{name} - {}", spice_number(event + instance.launch)).unwrap();
            writeln!(measures, "  echo \"crossed = 1\"").unwrap();
            writeln!(measures, "  echo \"delay = $&delay_{name}\"").unwrap();
            writeln!(measures, "else").unwrap();
            writeln!(measures, "  echo \"crossed = 0\"").unwrap();
            writeln!(measures, "end").unwrap();
        }
    }

    let edge_name = if edge == Edge::Rise { "rise_constraint" } else { "fall_constraint" };
    let check = format!("{} {} from {} {edge_name} at {}", arc.kind, arc.pin, arc.related, point.describe());
    let mut fields = base_fields(setup, cell);
    fields.insert("check", check.clone());
    fields.insert("vdd", spice_number(corner.vdd));
    fields.insert("circuit", circuit);
    fields.insert("measures", measures);
    fields.insert("step", spice_number(STEP));
    fields.insert("stop", spice_number(stop));
    let template = load_template(&setup.decks, "constraint_check.sp")?;
    let job = Job {
        name: format!("{} {check} hand check", cell.name),
        deck: fill(&template, &fields)?,
        points: instances.iter().map(|i| i.name.clone()).collect(),
    };
    Ok(CheckRun { job, kind, variants })
}

// Check points between grid slews

/// Pending-list prefix of a case row whose written value misses the bound
pub const POINT_PREFIX: &str = "miss:check-point:";

/// The specification's bound on a written check value.
pub fn bound(value: f64) -> f64 {
    (ARC_BOUND_FRACTION * value.abs()).max(ARC_BOUND_FLOOR)
}

/// One row of the case file: a check arc whose written value is simulated
/// at the row's slews. A row with its own initial phase and row carries an
/// arc in which they are added to the cell file's rows of that edge, so the
/// runs are judged on the worst of them, as the written value is.
#[derive(Debug, Clone, PartialEq)]
pub struct CheckPoint {
    pub name: String,
    pub cell: String,
    pub arc: Arc,
    pub edge: Edge,
    pub point: Point,
}

impl CheckPoint {
    pub fn key(&self) -> String {
        format!("{POINT_PREFIX}{}", self.name)
    }
}

/// The case rows with the names that the pending list holds as misses.
#[derive(Debug, Clone, Default)]
pub struct CheckPoints {
    pub points: Vec<CheckPoint>,
    pub listed: BTreeSet<String>,
    /// pending keys of check tables left out of the library
    pub left_out: BTreeSet<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PointsFile {
    #[serde(default)]
    point: Vec<toml::Value>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PointFile {
    name: String,
    cell: String,
    kind: String,
    pin: String,
    related: String,
    edge: String,
    related_slew_ps: f64,
    constrained_slew_ps: Option<f64>,
    init: Option<BTreeMap<String, String>>,
    row: Option<BTreeMap<String, String>>,
}

fn plain_name(name: &str) -> bool {
    !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || matches!(c, '-' | '_' | '.'))
}

impl CheckPoints {
    /// Reads the case file and the pending list. `cell_text` gives the text
    /// of a cell file by cell name.
    pub fn read(cases: &str, pending_text: &str, cell_text: impl Fn(&str) -> Result<String>) -> Result<CheckPoints> {
        let file: PointsFile = toml::from_str(cases).map_err(|e| err!("check points: {e}"))?;
        let mut points: Vec<CheckPoint> = Vec::new();
        for (number, value) in file.point.into_iter().enumerate() {
            let name = value.get("name").and_then(|v| v.as_str()).map_or_else(|| format!("row {}", number + 1), str::to_string);
            let point = read_point(value, &cell_text).map_err(|e| err!("check point {name}: {e}"))?;
            if points.iter().any(|p| p.name == point.name) {
                bail!("check point {name}: the name is used twice");
            }
            points.push(point);
        }

        let pending = crate::pending::parse(pending_text).map_err(|e| err!("pending list: {e}"))?;
        let mut listed = BTreeSet::new();
        let left_out = crate::pending::left_out_tables(&pending);
        for row in pending {
            let Some(name) = row.key.strip_prefix(POINT_PREFIX) else { continue };
            if !points.iter().any(|p| p.name == name) {
                bail!("pending list: {} names no check point", row.key);
            }
            listed.insert(name.to_string());
        }
        Ok(CheckPoints { points, listed, left_out })
    }
}

fn read_point(value: toml::Value, cell_text: &impl Fn(&str) -> Result<String>) -> Result<CheckPoint> {
    let file: PointFile = value.try_into().map_err(|e: toml::de::Error| err!("{}", e.message()))?;
    if !plain_name(&file.name) {
        bail!("a name is letters, digits, '-', '_' and '.'");
    }
    let kind = Kind::of(&file.kind)?;
    let edge = match file.edge.as_str() {
        "rise" => Edge::Rise,
        "fall" => Edge::Fall,
        other => bail!("edge '{other}' is not rise or fall"),
    };

    // slews
    let slew = |ps: f64, which: &str| -> Result<f64> {
        if !(ps.is_finite() && ps > 0.0) {
            bail!("{which} of {ps} ps is not a positive number");
        }
        Ok(ps * PS)
    };
    let related = slew(file.related_slew_ps, "related_slew_ps")?;
    let constrained = match (kind, file.constrained_slew_ps) {
        (Kind::PulseWidth, None) => None,
        (Kind::PulseWidth, Some(_)) => bail!("a pulse width has no constrained_slew_ps"),
        (_, Some(ps)) => Some(slew(ps, "constrained_slew_ps")?),
        (_, None) => bail!("a {} check needs constrained_slew_ps", file.kind),
    };

    // arc, with the row's own states beside the cell file's
    if !plain_name(&file.cell) {
        bail!("'{}' is not a cell name", file.cell);
    }
    let text = cell_text(&file.cell)?;
    let text = match (&file.init, &file.row) {
        (None, None) => text,
        (init, Some(row)) => add_row(&text, &file, edge, init.clone().unwrap_or_default(), row.clone())?,
        (Some(_), None) => bail!("an init needs a row"),
    };
    let cell = Cell::parse(&text)?;
    if cell.name != file.cell {
        bail!("the cell file of {} names {}", file.cell, cell.name);
    }
    let arc = cell
        .arcs
        .iter()
        .find(|a| a.kind == file.kind && a.pin == file.pin && a.related == file.related)
        .ok_or_else(|| err!("{} has no {} arc of {} from {}", cell.name, file.kind, file.pin, file.related))?;
    if !edges_of(arc).contains(&edge) {
        bail!("no row of {} {} starts {} with a {}", arc.kind, arc.pin, arc.pin, file.edge);
    }
    Ok(CheckPoint { name: file.name, cell: file.cell, arc: arc.clone(), edge, point: Point { related, constrained } })
}

/// The cell file with one row and its initial phase added to the matching
/// arc's rows.
fn add_row(text: &str, file: &PointFile, edge: Edge, init: BTreeMap<String, String>, row: BTreeMap<String, String>) -> Result<String> {
    let starts = |row: &toml::Value| row.get(&file.pin).and_then(|s| s.as_str()).is_some_and(|s| s.starts_with(edge.letter()));
    let to_table = |map: BTreeMap<String, String>| toml::Value::Table(map.into_iter().map(|(k, v)| (k, toml::Value::String(v))).collect());
    let row = to_table(row);
    if !starts(&row) {
        bail!("the row does not start {} with a {}", file.pin, file.edge);
    }

    let mut cell: toml::Table = toml::from_str(text).map_err(|e| err!("{e}"))?;
    let arcs = cell.get_mut("arc").and_then(|a| a.as_array_mut()).ok_or_else(|| err!("the cell file has no arcs"))?;
    let same = |arc: &toml::Value, key: &str, value: &str| arc.get(key).and_then(|v| v.as_str()) == Some(value);
    let mut matching = arcs.iter_mut().filter(|a| same(a, "kind", &file.kind) && same(a, "pin", &file.pin) && same(a, "related", &file.related));
    let arc = matching.next().ok_or_else(|| err!("the cell file has no {} arc of {} from {}", file.kind, file.pin, file.related))?;
    if matching.next().is_some() {
        bail!("the cell file has two {} arcs of {} from {}", file.kind, file.pin, file.related);
    }
    let arc = arc.as_table_mut().ok_or_else(|| err!("an arc is not a table"))?;
    let rows = arc.get("rows").and_then(|r| r.as_array()).cloned().unwrap_or_default();
    let inits = match arc.get("init") {
        None => vec![toml::Value::Table(toml::Table::new()); rows.len()],
        Some(toml::Value::Array(list)) => list.clone(),
        Some(shared) => vec![shared.clone(); rows.len()],
    };
    if inits.len() != rows.len() {
        bail!("the arc has {} initial phases for {} rows", inits.len(), rows.len());
    }
    let (mut rows, mut inits) = (rows, inits);
    rows.push(row);
    inits.push(to_table(init));
    arc.insert("rows".into(), toml::Value::Array(rows));
    arc.insert("init".into(), toml::Value::Array(inits));
    toml::to_string(&cell).map_err(|e| err!("{e}"))
}

/// The written value at a point, interpolated as a timer reads it.
pub fn value_at(table: &ConstraintTable, point: Point) -> Result<f64> {
    match (table, point.constrained) {
        (ConstraintTable::Two(t), Some(constrained)) => t.lookup(point.related, constrained),
        (ConstraintTable::One(t), None) => t.lookup(point.related),
        (ConstraintTable::Two(_), None) => bail!("the table has two axes, and the point one slew"),
        (ConstraintTable::One(_), Some(_)) => bail!("the table has one axis, and the point two slews"),
    }
}

/// The line of a case row and whether it meets the bound: the run inside
/// it passes and the run outside fails.
pub fn point_line(label: &str, value: f64, inside: bool, outside: bool) -> Result<(String, bool)> {
    if !value.is_finite() {
        bail!("{label}: the written value is {value}");
    }
    let distance = bound(value);
    let word = |passes: bool| if passes { "passes" } else { "fails" };
    let mut line = format!(
        "{label}: written {:.2} ps, inside ({:.2} ps) {}, outside ({:.2} ps) {}",
        value / PS,
        (value + distance) / PS,
        word(inside),
        (value - distance) / PS,
        word(outside)
    );
    if !inside {
        line.push_str(", optimistic past the bound");
    }
    if outside {
        line.push_str(", pessimistic past the bound");
    }
    Ok((line, inside && !outside))
}

/// A listed row that misses is printed and does not fail. A listed row
/// that meets the bound fails, so that its row is taken out of the list.
pub fn listed_point(key: &str, line: &str, met: bool, listed: bool) -> Result<String> {
    match (met, listed) {
        (true, false) => Ok(format!("{line}\n")),
        (true, true) => bail!("{line}\n{key}: meets the bound, so its row in the pending list must go"),
        (false, true) => Ok(format!("{line}\n{key}: listed miss, as the pending list says\n")),
        (false, false) => bail!("{line}\n{key}: misses, and the pending list does not hold it"),
    }
}

/// The swap note of a check whose rise and fall tables may have different
/// axes: both are read at the rise table's middle point.
pub fn swap_note_between(label: &str, rise: &ConstraintTable, fall: &ConstraintTable) -> Result<Option<String>> {
    let (point, rise_value) = middle_point(rise);
    let fall_value = value_at(fall, point).map_err(|e| err!("{label}: fall_constraint at the rise table's middle point {}: {e}", point.describe()))?;
    Ok(swap_note(&format!("{label} at {}", point.describe()), rise_value, fall_value))
}

// Hand check

/// The middle grid point of a written table and its value there.
pub fn middle_point(table: &ConstraintTable) -> (Point, f64) {
    match table {
        ConstraintTable::Two(t) => {
            let (i, j) = (t.index_1.len() / 2, t.index_2.len() / 2);
            (Point { related: t.index_1[i], constrained: Some(t.index_2[j]) }, t.values[i][j])
        }
        ConstraintTable::One(t) => {
            let i = t.index_1.len() / 2;
            (Point { related: t.index_1[i], constrained: None }, t.values[i])
        }
    }
}

/// Edges that the rows of an arc give its constrained pin, rise first.
pub fn edges_of(arc: &Arc) -> Vec<Edge> {
    [Edge::Rise, Edge::Fall].into_iter().filter(|edge| !rows_of(arc, *edge).is_empty()).collect()
}

/// Simulates every check of a cell at the middle point of its written table,
/// just inside and just outside the written value, then the case rows of
/// the cell at their own slews.
pub fn hand_check_constraints(setup: &Setup, cell: &Cell, liberty_text: &str, cases: &CheckPoints) -> Result<()> {
    if !cell.arcs.iter().any(|a| CONSTRAINT_KINDS.contains(&a.kind.as_str())) {
        bail!("{} has no timing checks to hand check", cell.name);
    }
    let ports = netlist_ports(setup, cell)?;
    let mut runs = Vec::new();
    let mut results = Vec::new();
    for arc in cell.arcs.iter().filter(|a| CONSTRAINT_KINDS.contains(&a.kind.as_str())) {
        let mut written = BTreeMap::new();
        for edge in edges_of(arc) {
            let group = group_of(edge);
            let label = format!("{} {} {} from {} {group}", cell.name, arc.kind, arc.pin, arc.related);
            let key = left_out_key(&cell.name, arc, edge);
            let listed = cases.left_out.contains(&key);
            let table = match constraint_table(liberty_text, &cell.name, &arc.pin, &arc.related, &arc.kind, group) {
                Ok(_) if listed => {
                    results.push(Err(err!("{label}: the table is written, so {key} must leave the pending list")));
                    continue;
                }
                Ok(table) => table,
                Err(_) if listed => {
                    results.push(Ok(format!("{label}: left out of the library, as {key} lists\n")));
                    continue;
                }
                Err(e) => {
                    results.push(Err(e));
                    continue;
                }
            };
            let (point, value) = middle_point(&table);
            let offsets = [value + margin(value), value - margin(value)];
            match check_run(setup, cell, &ports, arc, edge, point, &offsets) {
                Ok(run) => runs.push((format!("{label} at {}", point.describe()), value, run, None)),
                Err(e) => results.push(Err(err!("{label}: {e}"))),
            }
            written.insert(group, table);
        }
        if let (Some(rise), Some(fall)) = (written.get("rise_constraint"), written.get("fall_constraint")) {
            let label = format!("{} {} {} from {}", cell.name, arc.kind, arc.pin, arc.related);
            match swap_note_between(&label, rise, fall) {
                Ok(Some(note)) => results.push(Ok(note)),
                Ok(None) => {}
                Err(e) => results.push(Err(e)),
            }
        }
    }

    // case rows of this cell
    for case in cases.points.iter().filter(|p| p.cell == cell.name) {
        let arc = &case.arc;
        let group = group_of(case.edge);
        let label = format!("check point {}: {} {} {} from {} {group} at {}", case.name, cell.name, arc.kind, arc.pin, arc.related, case.point.describe());
        let key = left_out_key(&cell.name, arc, case.edge);
        if cases.left_out.contains(&key) {
            if cases.listed.contains(&case.name) {
                results.push(Err(err!("{label}: its table is left out ({key}), so nothing is judged and {} must leave the pending list", case.key())));
            } else {
                results.push(Ok(format!("{label}: not judged, as its table is left out ({key})\n")));
            }
            continue;
        }
        let run = constraint_table(liberty_text, &cell.name, &arc.pin, &arc.related, &arc.kind, group)
            .and_then(|table| value_at(&table, case.point))
            .and_then(|value| {
                if !value.is_finite() {
                    bail!("the written value is {value}");
                }
                let offsets = [value + bound(value), value - bound(value)];
                Ok((value, check_run(setup, cell, &ports, arc, case.edge, case.point, &offsets)?))
            });
        match run {
            Ok((value, run)) => runs.push((label, value, run, Some(case))),
            Err(e) => results.push(Err(err!("{label}: {e}"))),
        }
    }

    let jobs: Vec<Job> = runs.iter().map(|(_, _, run, _)| run.job.clone()).collect();
    for ((label, value, run, case), output) in runs.iter().zip(setup.runner.run(&jobs)) {
        let result = output.and_then(|output| run.judge(&output)).and_then(|trials| match trials.as_slice() {
            [inside, outside] => {
                let mut details = String::new();
                for (name, trial) in [("inside", inside), ("outside", outside)] {
                    for line in &trial.figures {
                        write!(details, "\n    {name}: {line}").unwrap();
                    }
                }
                match case {
                    None => verdict(label, *value, inside.passes, outside.passes).map(|line| format!("{}{details}\n", line.trim_end())).map_err(|e| err!("{e}{details}")),
                    Some(case) => {
                        let (line, met) = point_line(label, *value, inside.passes, outside.passes)?;
                        listed_point(&case.key(), &format!("{line}{details}"), met, cases.listed.contains(&case.name))
                    }
                }
            }
            _ => bail!("{label}: expected two runs"),
        });
        results.push(result.map_err(|e| if e.0.starts_with(label.as_str()) { e } else { err!("{label}: {e}") }));
    }
    report_or_fail(&format!("{} constraints", cell.name), results)
}

fn group_of(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise_constraint",
        Edge::Fall => "fall_constraint",
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::{Table1, Table2};

    const VDD: f64 = 1.8;
    const RISING: Expected = Expected { vdd: VDD, from: false, to: true };
    const FALLING: Expected = Expected { vdd: VDD, from: true, to: false };
    const LOW: Expected = Expected { vdd: VDD, from: false, to: false };
    const HIGH: Expected = Expected { vdd: VDD, from: true, to: true };

    fn kept(level: f64, excursion: f64) -> Response {
        Response { start: level, end: level, settled: true, excursion, delay: None }
    }

    fn rose(delay: f64) -> Response {
        Response { start: 0.002, end: 1.799, settled: true, excursion: 0.01, delay: Some(delay) }
    }

    fn fell(delay: f64) -> Response {
        Response { start: 1.798, end: 0.001, settled: true, excursion: 0.01, delay: Some(delay) }
    }

    #[test]
    fn setup_pushout_just_under_passes_and_just_past_fails() {
        let reference = rose(400.0 * PS);
        for kind in [Kind::Setup, Kind::Recovery] {
            assert!(judge(kind, &RISING, &rose(439.9 * PS), Some(&reference)).unwrap());
            assert!(!judge(kind, &RISING, &rose(440.1 * PS), Some(&reference)).unwrap());
            assert!(judge(kind, &RISING, &rose(380.0 * PS), Some(&reference)).unwrap());
        }
    }

    #[test]
    fn setup_fails_when_the_output_does_not_settle() {
        let reference = fell(350.0 * PS);
        let mut late = fell(360.0 * PS);
        late.end = 0.181;
        assert!(!judge(Kind::Setup, &FALLING, &late, Some(&reference)).unwrap());
        late.end = 0.179;
        assert!(judge(Kind::Setup, &FALLING, &late, Some(&reference)).unwrap());
        let stuck = Response { start: 1.798, end: 1.797, settled: false, excursion: 0.0, delay: None };
        assert!(!judge(Kind::Setup, &FALLING, &stuck, Some(&reference)).unwrap());
    }

    #[test]
    fn hold_delay_within_ten_percent_either_way() {
        let reference = fell(400.0 * PS);
        assert!(judge(Kind::Hold, &FALLING, &fell(439.9 * PS), Some(&reference)).unwrap());
        assert!(!judge(Kind::Hold, &FALLING, &fell(440.1 * PS), Some(&reference)).unwrap());
        assert!(judge(Kind::Hold, &FALLING, &fell(360.1 * PS), Some(&reference)).unwrap());
        assert!(!judge(Kind::Hold, &FALLING, &fell(359.9 * PS), Some(&reference)).unwrap());
    }

    #[test]
    fn glitch_just_under_a_tenth_of_vdd_passes_and_just_past_fails() {
        let reference = fell(400.0 * PS);
        let mut run = fell(400.0 * PS);
        run.excursion = 0.179;
        assert!(judge(Kind::Hold, &FALLING, &run, Some(&reference)).unwrap());
        run.excursion = 0.181;
        assert!(!judge(Kind::Hold, &FALLING, &run, Some(&reference)).unwrap());

        let mut kept = Response { start: 0.001, end: 0.001, settled: true, excursion: 0.179, delay: None };
        assert!(judge(Kind::Removal, &LOW, &kept, None).unwrap());
        kept.excursion = 0.181;
        assert!(!judge(Kind::Removal, &LOW, &kept, None).unwrap());

        let mut pulse = rose(300.0 * PS);
        pulse.excursion = 0.179;
        assert!(judge(Kind::PulseWidth, &RISING, &pulse, None).unwrap());
        pulse.excursion = 0.181;
        assert!(!judge(Kind::PulseWidth, &RISING, &pulse, None).unwrap());
        pulse.excursion = 0.0;
        pulse.settled = false;
        assert!(!judge(Kind::PulseWidth, &RISING, &pulse, None).unwrap());
    }

    #[test]
    fn missing_or_garbled_figures_are_errors_not_failures() {
        let reference = rose(400.0 * PS);
        let mut run = rose(420.0 * PS);
        run.excursion = f64::NAN;
        assert!(judge(Kind::Hold, &RISING, &run, Some(&reference)).is_err());
        assert!(judge(Kind::Setup, &RISING, &rose(f64::INFINITY), Some(&reference)).is_err());
        assert!(judge(Kind::Setup, &RISING, &rose(420.0 * PS), None).is_err());
        let unsettled = Response { delay: None, ..reference };
        assert!(judge(Kind::Setup, &RISING, &rose(420.0 * PS), Some(&unsettled)).is_err());
        // the initial phase left the output at the wrong level
        assert!(judge(Kind::PulseWidth, &FALLING, &rose(300.0 * PS), None).is_err());

        let text = "point = i0\nstart = 0.001\nend = 1.8\nsettled = 1\nexcursion = 0.01\ncrossed = 1\ndelay = 4e-10\n";
        let output = crate::spice::parse_output(text, &["i0".into()]).unwrap();
        assert_eq!(Response::read(&output, "i0", true).unwrap().delay, Some(4e-10));
        let garbled = crate::spice::parse_output(&text.replace("settled = 1", "settled = 0.5"), &["i0".into()]).unwrap();
        assert!(Response::read(&garbled, "i0", true).is_err());
        let missing = crate::spice::parse_output(&text.replace("delay = 4e-10\n", ""), &["i0".into()]).unwrap();
        assert!(Response::read(&missing, "i0", true).is_err());
        let no_end = crate::spice::parse_output(&text.replace("end = 1.8\n", ""), &["i0".into()]).unwrap();
        assert!(Response::read(&no_end, "i0", false).is_err());
    }

    #[test]
    fn margin_is_five_ps_below_one_hundred_ps_and_five_percent_above() {
        assert_eq!(margin(40.0 * PS), 5.0 * PS);
        assert_eq!(margin(-99.0 * PS), 5.0 * PS);
        assert!((margin(100.0 * PS) - 5.0 * PS).abs() < 1e-18);
        assert!((margin(300.0 * PS) - 15.0 * PS).abs() < 1e-18);
        assert!((margin(-850.0 * PS) - 42.5 * PS).abs() < 1e-18);
    }

    #[test]
    fn only_inside_passing_and_outside_failing_passes_the_check() {
        assert!(verdict("setup", 120.0 * PS, true, false).is_ok());
        assert!(verdict("setup", 120.0 * PS, false, false).is_err());
        assert!(verdict("setup", 120.0 * PS, true, true).is_err());
        assert!(verdict("setup", 120.0 * PS, false, true).is_err());
        assert!(verdict("setup", f64::NAN, true, false).is_err());
        let line = verdict("setup", 120.0 * PS, true, false).unwrap();
        assert!(line.contains("inside (126.00 ps) passes") && line.contains("outside (114.00 ps) fails"), "{line}");
    }

    #[test]
    fn close_rise_and_fall_values_get_a_note_in_either_order() {
        assert!(swap_note("hold", 100.0 * PS, 109.0 * PS).is_some());
        assert!(swap_note("hold", 109.0 * PS, 100.0 * PS).is_some());
        assert!(swap_note("hold", 100.0 * PS, 112.0 * PS).is_none());
        assert!(swap_note("hold", 112.0 * PS, 100.0 * PS).is_none());
    }

    #[test]
    fn the_middle_index_of_each_axis_is_read() {
        let axis = vec![5.0 * PS, 122.0 * PS, 3.0 * NS];
        let values = vec![vec![1.0 * PS, 2.0 * PS, 3.0 * PS], vec![4.0 * PS, 5.0 * PS, 6.0 * PS], vec![7.0 * PS, 8.0 * PS, 9.0 * PS]];
        let two = ConstraintTable::Two(Table2::new(axis.clone(), vec![10.0 * PS, 20.0 * PS], values.iter().map(|r| r[..2].to_vec()).collect()).unwrap());
        assert_eq!(middle_point(&two), (Point { related: 122.0 * PS, constrained: Some(20.0 * PS) }, 5.0 * PS));
        let one = ConstraintTable::One(Table1::new(axis, values[2].clone()).unwrap());
        assert_eq!(middle_point(&one), (Point { related: 122.0 * PS, constrained: None }, 8.0 * PS));
    }

    #[test]
    fn only_timing_checks_have_a_kind() {
        assert_eq!(Kind::of("recovery_rising").unwrap(), Kind::Recovery);
        assert_eq!(Kind::of("min_pulse_width").unwrap(), Kind::PulseWidth);
        assert!(Kind::of("rising_edge").is_err());
        assert!(Kind::of("setup").is_err());
    }

    #[test]
    fn overlapping_ramps_turn_at_their_intersection() {
        let up = Ramp { start: 0.0, end: 100.0 * PS, edge: Edge::Rise };
        let down = Ramp { start: 60.0 * PS, end: 160.0 * PS, edge: Edge::Fall };
        let points = event_points(&[up, down]).unwrap();
        assert_eq!(points.len(), 3);
        assert!((points[1].0 - 80.0 * PS).abs() < 1e-18 && (points[1].1 - 0.8).abs() < 1e-12);
        let apart = Ramp { start: 150.0 * PS, end: 250.0 * PS, edge: Edge::Fall };
        assert_eq!(event_points(&[up, apart]).unwrap().len(), 4);
        let low = [Ramp { edge: Edge::Fall, ..up }, Ramp { edge: Edge::Rise, ..down }];
        let points = event_points(&low).unwrap();
        assert_eq!(points[0].1, 1.0);
        assert!((points[1].1 - 0.2).abs() < 1e-12);
    }

    #[test]
    fn runt_just_under_a_tenth_of_vdd_passes_and_just_past_fails() {
        // GCLK held low in the disabling rows of a clock-gate setup and hold
        for kind in [Kind::Setup, Kind::Hold] {
            assert!(judge(kind, &LOW, &kept(0.001, 0.179), None).unwrap());
            assert!(!judge(kind, &LOW, &kept(0.001, 0.181), None).unwrap());
        }
        let back_at_ground = Response { start: 0.001, end: 0.0, settled: true, excursion: 0.9, delay: None };
        assert!(!judge(Kind::Setup, &LOW, &back_at_ground, None).unwrap());
        assert!(!judge(Kind::Hold, &LOW, &back_at_ground, None).unwrap());
    }

    #[test]
    fn latch_pushout_just_under_passes_and_just_past_fails() {
        // D to Q of 250 ps with D 5 ns ahead of the closing edge
        let reference = fell(250.0 * PS);
        assert!(judge(Kind::Setup, &FALLING, &fell(274.9 * PS), Some(&reference)).unwrap());
        assert!(!judge(Kind::Setup, &FALLING, &fell(275.1 * PS), Some(&reference)).unwrap());
        let reference = rose(250.0 * PS);
        assert!(judge(Kind::Setup, &RISING, &rose(274.9 * PS), Some(&reference)).unwrap());
        assert!(!judge(Kind::Setup, &RISING, &rose(275.1 * PS), Some(&reference)).unwrap());
    }

    #[test]
    fn a_held_output_that_moves_fails() {
        for kind in [Kind::Setup, Kind::Hold, Kind::Removal] {
            assert!(judge(kind, &HIGH, &kept(1.799, 0.179), None).unwrap());
            assert!(!judge(kind, &HIGH, &kept(1.799, 0.181), None).unwrap());
            let flipped = Response { start: 1.799, end: 0.002, settled: true, excursion: 1.797, delay: None };
            assert!(!judge(kind, &HIGH, &flipped, None).unwrap());
            let never = Response { start: 0.001, end: 1.799, settled: true, excursion: 1.798, delay: None };
            assert!(!judge(kind, &LOW, &never, None).unwrap());
        }
        // the figures of a held row do not need a reference or a crossing
        assert!(figures(&HIGH, &kept(1.799, 0.181), None).contains("0.181 V from VDD"));
    }

    #[test]
    fn missing_or_garbled_figures_of_a_held_row_are_errors() {
        assert!(judge(Kind::Setup, &LOW, &kept(0.001, f64::NAN), None).is_err());
        assert!(judge(Kind::Hold, &LOW, &Response { end: f64::INFINITY, ..kept(0.001, 0.01) }, None).is_err());
        // the initial phase left GCLK high where the row keeps it low
        assert!(judge(Kind::Setup, &LOW, &kept(1.8, 0.0), None).is_err());

        let text = "point = i0\nstart = 0.001\nend = 0.0\nsettled = 1\nexcursion = 0.2\n";
        let output = crate::spice::parse_output(text, &["i0".into()]).unwrap();
        assert_eq!(Response::read(&output, "i0", false).unwrap().excursion, 0.2);
        let missing = crate::spice::parse_output(&text.replace("excursion = 0.2\n", ""), &["i0".into()]).unwrap();
        assert!(Response::read(&missing, "i0", false).is_err());
        let garbled = crate::spice::parse_output(&text.replace("settled = 1", "settled = -1"), &["i0".into()]).unwrap();
        assert!(Response::read(&garbled, "i0", false).is_err());
        assert!(crate::spice::parse_output(&text.replace("0.2", "0.2V"), &["i0".into()]).is_err());
        assert!(crate::spice::parse_output(&text.replace("point = i0", "point = i1"), &["i0".into()]).is_err());
    }

    // Check points

    #[test]
    fn bound_is_two_ps_up_to_forty_ps_and_five_percent_past_it() {
        for sign in [1.0, -1.0] {
            assert!((bound(sign * 39.9 * PS) - 2.0 * PS).abs() < 1e-18);
            assert!((bound(sign * 40.1 * PS) - 2.005 * PS).abs() < 1e-18);
            assert!((bound(sign * 300.0 * PS) - 15.0 * PS).abs() < 1e-18);
        }
        assert_eq!(bound(0.0), 2.0 * PS);
    }

    #[test]
    fn a_point_line_names_the_side_that_misses() {
        let (line, met) = point_line("p", -13.1 * PS, true, false).unwrap();
        assert!(met && line.contains("written -13.10 ps, inside (-11.10 ps) passes, outside (-15.10 ps) fails"), "{line}");
        let (line, met) = point_line("p", 217.5 * PS, false, false).unwrap();
        assert!(!met && line.contains("inside (228.38 ps) fails") && line.contains("optimistic"), "{line}");
        let (line, met) = point_line("p", 40.8 * PS, true, true).unwrap();
        assert!(!met && line.contains("outside (38.76 ps) passes") && line.contains("pessimistic") && !line.contains("optimistic"), "{line}");
        assert!(point_line("p", f64::INFINITY, true, false).is_err());
    }

    #[test]
    fn listed_misses_pass_and_listed_rows_that_meet_the_bound_fail() {
        let key = "miss:check-point:a";
        assert!(listed_point(key, "line", true, false).is_ok());
        assert!(listed_point(key, "line", true, true).unwrap_err().0.contains("must go"));
        assert!(listed_point(key, "line", false, true).unwrap().contains("listed miss"));
        assert!(listed_point(key, "line", false, false).unwrap_err().0.contains("line"));
    }

    fn cell_file(name: &str) -> Result<String> {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("cells").join(format!("{name}.toml"));
        std::fs::read_to_string(&path).map_err(|e| err!("can't read {}: {e}", path.display()))
    }

    const HOLD_POINT: &str = "[[point]]\nname = \"hold\"\ncell = \"sky130_fd_sc_hd__dfrtp_4\"\nkind = \"hold_rising\"\npin = \"D\"\n\
                              related = \"CLK\"\nedge = \"fall\"\nrelated_slew_ps = 800\nconstrained_slew_ps = 122.5\n";
    const PULSE_POINT: &str = "[[point]]\nname = \"pulse\"\ncell = \"sky130_fd_sc_hd__dfrtp_4\"\nkind = \"min_pulse_width\"\npin = \"CLK\"\n\
                               related = \"CLK\"\nedge = \"fall\"\nrelated_slew_ps = 122.5\n\
                               init = { CLK = \"R\", D = \"1\", RESET_B = \"1\", Q = \"1\" }\n\
                               row = { CLK = \"FR\", D = \"0\", RESET_B = \"1\", Q = \"F\" }\n";

    #[test]
    fn case_rows_are_read_and_a_row_of_their_own_joins_its_edge() {
        let cases = CheckPoints::read(&format!("{HOLD_POINT}{PULSE_POINT}"), "", cell_file).unwrap();
        let hold = &cases.points[0];
        assert_eq!(hold.point, Point { related: 800.0 * PS, constrained: Some(122.5 * PS) });
        assert_eq!(hold.edge, Edge::Fall);
        assert_eq!(hold.key(), "miss:check-point:hold");

        // the row of its own is the last low pulse, and the cell file's rows stay
        let pulse = &cases.points[1];
        assert_eq!(pulse.point, Point { related: 122.5 * PS, constrained: None });
        let file = Cell::parse(&cell_file("sky130_fd_sc_hd__dfrtp_4").unwrap()).unwrap();
        let file_pulse = file.arcs.iter().find(|a| a.kind == "min_pulse_width" && a.pin == "CLK").unwrap();
        let low = rows_of(&pulse.arc, Edge::Fall);
        assert_eq!(low.len(), rows_of(file_pulse, Edge::Fall).len() + 1);
        let own = low.last().unwrap();
        assert_eq!(own.1["D"], State::Level(false));
        assert_eq!(own.1["Q"], State::Edges(vec![Edge::Fall]));
        assert_eq!(own.2["CLK"], State::Edges(vec![Edge::Rise]));
        assert_eq!(rows_of(&pulse.arc, Edge::Rise).len(), rows_of(file_pulse, Edge::Rise).len());
    }

    #[test]
    fn garbled_or_unknown_case_rows_fail_with_their_name() {
        let replaced = |from: &str, to: &str| HOLD_POINT.replacen(from, to, 1);
        for (text, says) in [
            (replaced("pin = \"D\"", "pin = \"RESET_B\""), "no hold_rising arc"),
            (replaced("kind = \"hold_rising\"", "kind = \"hold\""), "not a timing check"),
            (replaced("kind = \"hold_rising\"", "kind = \"removal_falling\""), "no removal_falling arc"),
            (replaced("edge = \"fall\"", "edge = \"down\""), "not rise or fall"),
            (replaced("sky130_fd_sc_hd__dfrtp_4", "nokit_dff"), "can't read"),
            (replaced("constrained_slew_ps = 122.5\n", ""), "needs constrained_slew_ps"),
            (replaced("constrained_slew_ps = 122.5", "constrained_slew_ps = -5"), "not a positive number"),
            (replaced("related_slew_ps = 800\n", ""), "related_slew_ps"),
            (replaced("related_slew_ps = 800", "related_slew_ps = \"800\""), "expected f64"),
            (replaced("edge = \"fall\"", "edge = \"fall\"\nslew = 5"), "slew"),
            (PULSE_POINT.replacen("related_slew_ps = 122.5", "related_slew_ps = 122.5\nconstrained_slew_ps = 122.5", 1), "no constrained_slew_ps"),
            (PULSE_POINT.replacen("row = { CLK = \"FR\"", "row = { CLK = \"RF\"", 1), "does not start CLK with a fall"),
            (PULSE_POINT.replacen("D = \"0\", RESET_B", "D = \"z\", RESET_B", 1), "state 'z'"),
            (PULSE_POINT.replacen("row = { CLK = \"FR\", D = \"0\", RESET_B = \"1\", Q = \"F\" }\n", "", 1), "an init needs a row"),
            (PULSE_POINT.replacen(", Q = \"F\" }", " }", 1), "output Q has no state"),
        ] {
            let name = if text.contains("name = \"pulse\"") { "pulse" } else { "hold" };
            let error = CheckPoints::read(&text, "", cell_file).unwrap_err().0;
            assert!(error.contains(&format!("check point {name}:")) && error.contains(says), "{says}: {error}");
        }
        let unnamed = HOLD_POINT.replacen("name = \"hold\"\n", "", 1);
        assert!(CheckPoints::read(&unnamed, "", cell_file).unwrap_err().0.contains("check point row 1:"));
        let twice = format!("{HOLD_POINT}{HOLD_POINT}");
        assert!(CheckPoints::read(&twice, "", cell_file).unwrap_err().0.contains("used twice"));
        assert!(CheckPoints::read("[[points]]\nname = \"x\"\n", "", cell_file).is_err());
    }

    #[test]
    fn a_pending_row_must_name_a_case_row() {
        let listed = CheckPoints::read(HOLD_POINT, "miss:check-point:hold  misses\nmiss:stage:a/b  other\n", cell_file).unwrap();
        assert!(listed.listed.contains("hold") && listed.listed.len() == 1);
        let error = CheckPoints::read(HOLD_POINT, "miss:check-point:pulse  misses\n", cell_file).unwrap_err().0;
        assert!(error.contains("miss:check-point:pulse names no check point"), "{error}");
        assert!(CheckPoints::read(HOLD_POINT, "miss:check-point:hold\n", cell_file).is_err());
    }

    #[test]
    fn left_out_tables_are_read_from_the_pending_list() {
        let pending = "miss:check-table:sky130_fd_sc_hd__dfrtp_4/recovery_rising/RESET_B/rise  misses\nmiss:check-point:hold  misses\n";
        let read = CheckPoints::read(HOLD_POINT, pending, cell_file).unwrap();
        assert_eq!(read.left_out.len(), 1);
        let cell = Cell::parse(&cell_file("sky130_fd_sc_hd__dfrtp_4").unwrap()).unwrap();
        let recovery = cell.arcs.iter().find(|a| a.kind == "recovery_rising").unwrap();
        assert!(read.left_out.contains(&left_out_key(&cell.name, recovery, Edge::Rise)));
        assert!(!read.left_out.contains(&left_out_key(&cell.name, recovery, Edge::Fall)));
        assert!(read.listed.contains("hold"));
    }

    #[test]
    fn the_case_file_and_the_pending_list_read_together() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let cases = std::fs::read_to_string(root.join("tests/cases/check_points.toml")).unwrap();
        let pending = std::fs::read_to_string(root.join("signoff/pending")).unwrap();
        let read = CheckPoints::read(&cases, &pending, cell_file).unwrap();
        assert!(!read.points.is_empty());
    }

    fn line(axis: Vec<f64>, values: Vec<f64>) -> ConstraintTable {
        ConstraintTable::One(Table1::new(axis, values).unwrap())
    }

    #[test]
    fn rise_and_fall_on_different_axes_are_compared_at_the_rise_middle_point() {
        // rise at 200 ps reads 100 ps; fall, read there between 100 ps and 400 ps
        let rise = line(vec![5.0 * PS, 200.0 * PS, 3.0 * NS], vec![90.0 * PS, 100.0 * PS, 130.0 * PS]);
        let close = line(vec![5.0 * PS, 100.0 * PS, 400.0 * PS, 3.0 * NS], vec![0.0, 100.0 * PS, 112.0 * PS, 0.0]);
        let apart = line(vec![5.0 * PS, 100.0 * PS, 400.0 * PS, 3.0 * NS], vec![0.0, 100.0 * PS, 145.0 * PS, 0.0]);
        let below = line(vec![5.0 * PS, 100.0 * PS, 400.0 * PS, 3.0 * NS], vec![0.0, 96.0 * PS, 84.0 * PS, 0.0]);
        let far_below = line(vec![5.0 * PS, 100.0 * PS, 400.0 * PS, 3.0 * NS], vec![0.0, 90.0 * PS, 75.0 * PS, 0.0]);

        // fall above rise: 104 ps is close, 115 ps is not
        let note = swap_note_between("hold", &rise, &close).unwrap().unwrap();
        assert!(note.contains("at 200.00 ps") && note.contains("4.00 ps apart"), "{note}");
        assert!(swap_note_between("hold", &rise, &apart).unwrap().is_none());
        // fall below rise: 92 ps is close to 100 ps, 85 ps is not
        assert!(swap_note_between("hold", &rise, &below).unwrap().unwrap().contains("8.00 ps apart"));
        assert!(swap_note_between("hold", &rise, &far_below).unwrap().is_none());

        let two = ConstraintTable::Two(Table2::new(vec![5.0 * PS, 3.0 * NS], vec![5.0 * PS, 3.0 * NS], vec![vec![0.0; 2]; 2]).unwrap());
        assert!(swap_note_between("hold", &rise, &two).is_err());
        let short = line(vec![5.0 * PS, 100.0 * PS], vec![0.0, 0.0]);
        assert!(swap_note_between("hold", &rise, &short).unwrap_err().0.contains("outside"));
    }

    // Made-up cells in ngspice

    use std::path::PathBuf;

    use crate::kit::{kit_liberty_path, read_kit_header};
    use crate::model::Corner;
    use crate::spice::Runner;

    /// A corner with the kit's thresholds and no device models.
    fn law_corner(work: &std::path::Path) -> Corner {
        std::fs::write(work.join("models.lib"), ".lib tt\n.endl tt\n").unwrap();
        let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"));
        let kit = std::fs::read_to_string(kit_liberty_path(&pdk_root, "sky130hd", "tt").unwrap()).unwrap();
        let header = read_kit_header(&kit).unwrap();
        Corner { name: "tt".into(), section: "tt".into(), vdd: VDD, temp: 25.0, header, models: work.join("models.lib") }
    }

    fn law_work(name: &str) -> PathBuf {
        let work = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs").join(name);
        let _ = std::fs::remove_dir_all(&work);
        std::fs::create_dir_all(work.join("netlists")).unwrap();
        work
    }

    /// Runs `offsets` of the first arc of a made-up cell at one point.
    fn law_run(name: &str, cell_text: &str, netlist: &str, edge: Edge, point: Point, offsets: &[f64]) -> Result<(CheckRun, JobOutput)> {
        let cell = Cell::parse(cell_text)?;
        let work = law_work(name);
        std::fs::write(work.join("netlists").join(format!("{}.spice", cell.name)), netlist).unwrap();
        let corner = law_corner(&work);
        let mut runner = Runner::new(&work.join("runs"));
        runner.quiet = true;
        let decks = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("decks");
        let setup = Setup { corner: &corner, netlists: work.join("netlists"), decks, runner: &runner };
        let ports = netlist_ports(&setup, &cell)?;
        let run = check_run(&setup, &cell, &ports, &cell.arcs[0], edge, point, offsets)?;
        let output = runner.run(std::slice::from_ref(&run.job)).remove(0)?;
        Ok((run, output))
    }

    #[test]
    fn a_cell_with_no_timing_checks_fails_the_hand_check() {
        let work = law_work("nokit-inv");
        let corner = law_corner(&work);
        let runner = Runner::new(&work.join("runs"));
        let setup = Setup { corner: &corner, netlists: work.join("netlists"), decks: PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("decks"), runner: &runner };
        let cell = Cell::parse(
            "name = \"nokit_inv\"\n[[pin]]\nname = \"A\"\ndirection = \"input\"\n[[pin]]\nname = \"Y\"\ndirection = \"output\"\nfunction = \"!A\"\n\
             [[arc]]\nkind = \"combinational\"\nrelated = \"A\"\npin = \"Y\"\nsense = \"negative_unate\"\nrows = [ { A = \"R\", Y = \"F\" } ]\n",
        )
        .unwrap();
        let error = hand_check_constraints(&setup, &cell, "library (nokit) { }", &CheckPoints::default()).unwrap_err().0;
        assert!(error.contains("no timing checks"), "{error}");
    }

    /// A latch open while GATE is high, whose Q follows D 300 ps late
    /// through a 12 ps RC. The pass current fades as GATE falls from 1.2 V
    /// to 0.6 V, so D arriving after that never reaches Q.
    fn law_latch(arc: &str) -> (String, String) {
        let cell = format!(
            "name = \"law_latch\"\n[[pin]]\nname = \"D\"\ndirection = \"input\"\n[[pin]]\nname = \"GATE\"\ndirection = \"input\"\nclock = true\n\
             [[pin]]\nname = \"Q\"\ndirection = \"output\"\nfunction = \"IQ\"\n\
             [storage]\nkind = \"latch\"\nstate = [\"IQ\", \"IQ_N\"]\nenable = \"GATE\"\ndata_in = \"D\"\n\
             {arc}\n[[leakage]]\nstate = {{ D = \"0\", GATE = \"1\", Q = \"0\" }}\n"
        );
        let netlist = ".subckt law_latch D GATE VGND VNB VPB VPWR Q\n\
                       t_late D 0 late 0 z0=100 td=300p\n\
                       r_late late 0 100\n\
                       b_pass 0 Q i='min(1,max(0,(v(GATE)-0.6)/0.6))*(v(late)-v(Q))/1k'\n\
                       c_keep Q 0 10f\n.ends\n";
        (cell, netlist.to_string())
    }

    #[test]
    fn latch_setup_times_q_from_d() {
        let arc = "[[arc]]\nkind = \"setup_falling\"\nrelated = \"GATE\"\npin = \"D\"\noutput = \"Q\"\n\
                   init = { GATE = \"1\", D = \"0\", Q = \"0\" }\nrows = [ { GATE = \"F\", D = \"R\", Q = \"R\" } ]\n";
        let (cell, netlist) = law_latch(arc);
        let point = Point { related: 50.0 * PS, constrained: Some(50.0 * PS) };
        let (run, output) = law_run("law-latch-setup", &cell, &netlist, Edge::Rise, point, &[1.0 * NS, 200.0 * PS]).unwrap();
        let trials = run.judge(&output).unwrap();
        assert!(trials[0].passes && !trials[1].passes, "{trials:?}");

        // timed from GATE, the reference would be 5 ns shorter and negative
        let variant = &run.variants[0];
        let reference = Response::read(&output, variant.reference.as_ref().unwrap(), true).unwrap().delay.unwrap();
        let early = Response::read(&output, &variant.trials[0], true).unwrap().delay.unwrap();
        assert!(reference > 300.0 * PS && reference < 320.0 * PS, "{reference:e}");
        assert!((early - reference).abs() < 0.5 * PS, "{early:e} against {reference:e}");
    }

    #[test]
    fn a_latch_hold_fails_when_q_moves() {
        let arc = "[[arc]]\nkind = \"hold_falling\"\nrelated = \"GATE\"\npin = \"D\"\noutput = \"Q\"\n\
                   init = { GATE = \"1\", D = \"0\", Q = \"0\" }\nrows = [ { GATE = \"F\", D = \"R\", Q = \"0\" } ]\n";
        let (cell, netlist) = law_latch(arc);
        let point = Point { related: 50.0 * PS, constrained: Some(50.0 * PS) };
        let (run, output) = law_run("law-latch-hold", &cell, &netlist, Edge::Rise, point, &[0.0, -600.0 * PS]).unwrap();
        assert!(run.variants[0].reference.is_none());
        let trials = run.judge(&output).unwrap();
        assert!(trials[0].passes && !trials[1].passes, "{trials:?}");
        let moved = Response::read(&output, &run.variants[0].trials[1], false).unwrap();
        assert!(moved.end > VDD - GLITCH * VDD, "{moved:?}");
    }

    /// A clock gate whose GCLK only ever shows a runt: CLK through a
    /// differentiator with its time constant equal to the ramp, scaled so
    /// that the runt peaks at `peak` when CLK's ramp ends, and back at ground
    /// a few time constants later.
    fn law_gate(arc: &str, ramp: f64, peak: f64) -> (String, String) {
        let cell = format!(
            "name = \"law_gate\"\n[[pin]]\nname = \"CLK\"\ndirection = \"input\"\nclock = true\n\
             [[pin]]\nname = \"GATE\"\ndirection = \"input\"\n[[pin]]\nname = \"GCLK\"\ndirection = \"output\"\nclock = true\n{arc}"
        );
        let scale = peak / (VDD * (1.0 - (-1.0_f64).exp()));
        let netlist = format!(
            ".subckt law_gate CLK GATE VGND VNB VPB VPWR GCLK\n\
             c_couple CLK edge 1p\n\
             r_drain edge 0 {}\n\
             b_out GCLK 0 v='{scale:e}*v(edge)'\n.ends\n",
            spice_number(ramp / 1e-12)
        );
        (cell, netlist)
    }

    #[test]
    fn a_gclk_runt_past_a_tenth_of_vdd_fails_even_when_it_settles() {
        let arc = "[[arc]]\nkind = \"setup_rising\"\nrelated = \"CLK\"\npin = \"GATE\"\noutput = \"GCLK\"\n\
                   rows = [ { CLK = \"R\", GATE = \"F\", GCLK = \"0\" } ]\n";
        let point = Point { related: 100.0 * PS, constrained: Some(100.0 * PS) };
        let header = {
            let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"));
            read_kit_header(&std::fs::read_to_string(kit_liberty_path(&pdk_root, "sky130hd", "tt").unwrap()).unwrap()).unwrap()
        };
        let ramp = ramp_time(point.related, &header, Edge::Rise);
        for (name, peak, passes) in [("law-gate-under", 0.95 * GLITCH * VDD, true), ("law-gate-past", 1.05 * GLITCH * VDD, false)] {
            let (cell, netlist) = law_gate(arc, ramp, peak);
            let (run, output) = law_run(name, &cell, &netlist, Edge::Fall, point, &[200.0 * PS, -200.0 * PS]).unwrap();
            assert!(run.variants[0].reference.is_none());
            let trials = run.judge(&output).unwrap();
            assert!(trials.iter().all(|t| t.passes == passes), "{name}: {trials:?}");
            let response = Response::read(&output, &run.variants[0].trials[0], false).unwrap();
            assert!((response.excursion - peak).abs() < 0.01 * peak, "{name}: {response:?} against {peak}");
            assert!(response.end.abs() < 0.01, "{name}: the runt has not settled, {response:?}");
        }
    }
}
