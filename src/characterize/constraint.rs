use std::collections::BTreeMap;
use std::fmt::Write as _;

use crate::cells::{Arc, Cell, Direction, Edge, State};
use crate::kit::Thresholds;
use crate::model::{ConstraintModel, ConstraintTable};
use crate::spice::{fill, load_template, Job, JobOutput};
use crate::table::{Table1, Table2};
use crate::units::{log_space, spice_number, FF, NS, PS};
use crate::{bail, err, Result};

use super::grid::{ARC_BOUND_FLOOR, ARC_BOUND_FRACTION, BASE_POINTS, FIRST_SLEW, LAST_SLEW};
use super::stimulus::{base_fields, port_nodes, ramp_time, waveform_at, Event, Timeline, CHECK_SETTLE};
use super::Setup;

// Search
pub const WINDOW: f64 = 2.0 * NS;
pub const DOUBLINGS: usize = 3;
pub const HALVINGS: usize = 14;

/// A setup, recovery or hold offset passes while clock to output stays
/// within this share of its value with the data edge `REFERENCE_OFFSET` away.
pub const PUSHOUT: f64 = 0.10;
pub const REFERENCE_OFFSET: f64 = 5.0 * NS;

/// Share of VDD by which a settled output may stray from its rail.
pub const GLITCH: f64 = 0.10;

/// Load on every output of a check: about one receiver's pin.
pub const CHECK_LOAD: f64 = 2.0 * FF;

/// Largest step of a search run, and the time every run goes on after its
/// last edge. A 10 ps step moved dfrtp_4 setup runs by under 0.5 ps of
/// clock to output against a 1 ps step.
const CHECK_STEP: f64 = 10.0 * PS;
const AFTER: f64 = 2.0 * NS;

/// How a kind of check places its two edges and judges an offset.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Rule {
    /// setup and recovery: the offset is how long the constrained edge comes
    /// before the related one; the output must settle, and clock to output
    /// stays within the pushout
    Before,
    /// hold: the offset is how long the constrained edge comes after the
    /// related one; the output must settle and stay, within the pushout
    After,
    /// removal: as hold, and the output keeps its level throughout
    Keep,
    /// pulse width: the offset is the width; the output must settle and stay
    Pulse,
}

impl Rule {
    pub fn of(kind: &str) -> Result<Rule> {
        Ok(match kind {
            "setup_rising" | "setup_falling" | "recovery_rising" | "recovery_falling" => Rule::Before,
            "hold_rising" | "hold_falling" => Rule::After,
            "removal_rising" | "removal_falling" => Rule::Keep,
            "min_pulse_width" => Rule::Pulse,
            other => bail!("{other} is not a check we characterise"),
        })
    }

    fn pushout(self) -> bool {
        matches!(self, Rule::Before | Rule::After)
    }

    fn stays(self) -> bool {
        !matches!(self, Rule::Before)
    }
}

fn word(edge: Edge) -> &'static str {
    if edge == Edge::Rise { "rise" } else { "fall" }
}

/// Share of a ramp, from its start, at which it crosses the input threshold.
fn crossing_share(edge: Edge, thresholds: &Thresholds) -> f64 {
    match edge {
        Edge::Rise => thresholds.input_rise / 100.0,
        Edge::Fall => 1.0 - thresholds.input_fall / 100.0,
    }
}

/// The offset is taken between the input-threshold crossings of the two
/// edges, as Liberty reads it, so each ramp starts that share of itself
/// before its crossing. A pulse width is taken between the crossings of its
/// two edges, which the deck's start-to-start width equals only where the
/// rise and fall thresholds are equal.
fn check_circuit(cell: &Cell, ports: &[String], arc: &Arc, row: usize, vdd: f64, thresholds: &Thresholds) -> Result<String> {
    let rule = Rule::of(&arc.kind)?;
    let states = &arc.rows[row];
    let timeline = Timeline::after(std::slice::from_ref(&arc.init[row]), CHECK_SETTLE);
    let t0 = spice_number(timeline.edge);
    let mut text = String::new();
    let share = |pin: &str| match &states[pin] {
        State::Edges(edges) => Ok(crossing_share(edges[0], thresholds)),
        _ => Err(err!("{pin} does not switch")),
    };
    if rule == Rule::Pulse && thresholds.input_rise != thresholds.input_fall {
        bail!("a pulse width needs equal rise and fall input thresholds");
    }
    let (related, constrained) = (share(&arc.related)?, share(&arc.pin)?);
    let anchor = format!("{t0}+max(rr*{related},rc*{constrained})");
    let (related_at, constrained_at) = match rule {
        Rule::Before => (format!("{anchor}+max(off,0)-rr*{related}"), format!("{anchor}+max(-off,0)-rc*{constrained}")),
        Rule::After | Rule::Keep => (format!("{anchor}+max(-off,0)-rr*{related}"), format!("{anchor}+max(off,0)-rc*{constrained}")),
        Rule::Pulse => (t0.clone(), t0.clone()),
    };
    writeln!(text, "vdd p_check 0 {}", spice_number(vdd)).unwrap();
    for pin in cell.inputs() {
        let event = if pin.name == arc.related {
            Event { at: related_at.clone(), ramp: "rr".into(), width: (rule == Rule::Pulse).then(|| "off".to_string()) }
        } else {
            Event { at: constrained_at.clone(), ramp: "rc".into(), width: None }
        };
        let line = waveform_at(&format!("v_{}", pin.name), &format!("n_{}", pin.name), arc.init[row].get(&pin.name), &states[&pin.name], &timeline, vdd, &event)?;
        writeln!(text, "{line}").unwrap();
    }
    writeln!(text, "x_check {} {}", port_nodes(ports, "n", "p_check"), cell.name).unwrap();
    for output in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
        writeln!(text, "c_{0} n_{0} 0 {1}", output.name, spice_number(CHECK_LOAD)).unwrap();
    }
    Ok(text)
}

/// The pin whose edge starts the delay that a pushout is judged on: the
/// related pin, except in a latch's setup, where the closing enable edge
/// does not move the output and the data edge does.
pub fn pushout_trigger<'a>(cell: &Cell, arc: &'a Arc) -> &'a str {
    let latch = cell.storage.as_ref().is_some_and(|s| s.kind == "latch");
    if latch && arc.kind.starts_with("setup") { &arc.pin } else { &arc.related }
}

/// Deck lines that clear `pass` when the output leaves its band after
/// entering it (or at all, where the row holds it), and that measure the
/// delay to the output against the reference where the output switches.
fn judge_lines(cell: &Cell, arc: &Arc, row: usize, rule: Rule, vdd: f64, thresholds: &Thresholds, t0: f64) -> Result<(String, String)> {
    let (start, target) = arc.output_levels(row)?;
    let output = arc.output.as_deref().unwrap_or_default();
    let node = format!("n_{output}");
    let band = GLITCH * vdd;
    let td = spice_number(t0 - 1.0 * PS);
    let mut stay = String::new();
    if rule.stays() || start == target {
        writeln!(stay, "    if pass = 1").unwrap();
        if start == target {
            writeln!(stay, "      let m_enter = {td}").unwrap();
        } else {
            let edge = if target { Edge::Rise } else { Edge::Fall };
            let level = if target { vdd - band } else { band };
            writeln!(stay, "      meas tran m_enter when v({node})={} {}=1 td={td}", spice_number(level), word(edge)).unwrap();
        }
        let (worst, limit, compare) = if target { ("min", vdd - band, "<") } else { ("max", band, ">") };
        writeln!(stay, "      meas tran m_worst {worst} v({node}) from=$&m_enter to=$&tq").unwrap();
        writeln!(stay, "      if m_worst {compare} {}", spice_number(limit)).unwrap();
        writeln!(stay, "        let pass = 0").unwrap();
        writeln!(stay, "      end").unwrap();
        write!(stay, "    end").unwrap();
    }
    let mut pushout = String::new();
    if rule.pushout() && start != target {
        let trigger = pushout_trigger(cell, arc);
        let trigger_edge = match &arc.rows[row][trigger] {
            State::Edges(edges) => edges[0],
            _ => bail!("pin {trigger} does not switch"),
        };
        let out_edge = if target { Edge::Rise } else { Edge::Fall };
        let input_threshold = if trigger_edge == Edge::Rise { thresholds.input_rise } else { thresholds.input_fall };
        let output_threshold = if out_edge == Edge::Rise { thresholds.output_rise } else { thresholds.output_fall };
        writeln!(pushout, "    if pass = 1").unwrap();
        writeln!(
            pushout,
            "      meas tran m_delay trig v(n_{trigger}) val={} {}=1 td={td} targ v({node}) val={} {}=1 td={td}",
            spice_number(vdd * input_threshold / 100.0),
            word(trigger_edge),
            spice_number(vdd * output_threshold / 100.0),
            word(out_edge)
        )
        .unwrap();
        writeln!(pushout, "      let dly = m_delay").unwrap();
        writeln!(pushout, "      if stage > -1 and dly > {} * dref", 1.0 + PUSHOUT).unwrap();
        writeln!(pushout, "        let pass = 0").unwrap();
        writeln!(pushout, "      end").unwrap();
        // a hold keeps clock to output within the band on both sides
        if rule == Rule::After {
            writeln!(pushout, "      if stage > -1 and dly < {} * dref", 1.0 - PUSHOUT).unwrap();
            writeln!(pushout, "        let pass = 0").unwrap();
            writeln!(pushout, "      end").unwrap();
        }
        write!(pushout, "    end").unwrap();
    }
    Ok((stay, pushout))
}

fn point_label(related: f64, constrained: f64) -> String {
    format!("r{:.4}ps_c{:.4}ps", related / PS, constrained / PS)
}

/// Where the search of one point starts. A search from a guess starts 512
/// times narrower than the base window and may grow as far as a base
/// search, and every search halves its bracket down to the same resolution.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub centre: f64,
    pub half: f64,
    pub doublings: usize,
}

const NARROWING: usize = 9;

/// Width of the last bracket: the base window halved `HALVINGS` times, 0.24 ps.
pub const RESOLUTION: f64 = 2.0 * WINDOW / (1u64 << HALVINGS) as f64;

impl Window {
    pub fn base() -> Window {
        Window { centre: 0.0, half: WINDOW, doublings: DOUBLINGS }
    }

    pub fn around(guess: f64) -> Window {
        Window { centre: guess, half: WINDOW / (1u64 << NARROWING) as f64, doublings: DOUBLINGS + NARROWING }
    }
}

/// One point of a check table to search: the related slew, the constrained
/// slew (the related one again for a pulse width) and its window.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Search {
    pub related: f64,
    pub constrained: f64,
    pub window: Window,
}

impl Search {
    pub fn label(&self) -> String {
        point_label(self.related, self.constrained)
    }
}

/// One ngspice job that searches `searches` on one row of a check.
pub fn search_job(setup: &Setup, cell: &Cell, ports: &[String], arc: &Arc, row: usize, searches: &[Search]) -> Result<Job> {
    let corner = setup.corner;
    let vdd = corner.vdd;
    let rule = Rule::of(&arc.kind)?;
    let template = load_template(&setup.decks, "constraint.sp")?;
    let thresholds = &corner.header.thresholds;
    let related_edge = match &arc.rows[row][&arc.related] {
        State::Edges(edges) => edges[0],
        _ => bail!("related pin {} does not switch", arc.related),
    };
    let Some(first) = searches.first() else { bail!("a search job needs at least one point") };
    if rule == Rule::Pulse && searches.iter().any(|s| s.constrained != s.related) {
        bail!("a pulse width has one slew");
    }
    let (start, target) = arc.output_levels(row)?;
    let timeline = Timeline::after(std::slice::from_ref(&arc.init[row]), CHECK_SETTLE);
    let (stay, pushout) = judge_lines(cell, arc, row, rule, vdd, thresholds, timeline.edge)?;
    let circuit = check_circuit(cell, ports, arc, row, vdd, thresholds)?;

    let list = |pick: &dyn Fn(&Search) -> String| searches.iter().map(pick).collect::<Vec<_>>().join(" ");
    let labels: Vec<String> = searches.iter().map(Search::label).collect();
    let mut fields = base_fields(setup, cell);
    fields.insert("arc", format!("{} of {} to {}, row {}", arc.kind, arc.pin, arc.related, row + 1));
    fields.insert("circuit", circuit);
    fields.insert("related_ramps", list(&|s| spice_number(ramp_time(s.related, &corner.header, related_edge))));
    fields.insert("constrained_ramps", list(&|s| spice_number(ramp_time(s.constrained, &corner.header, Edge::Rise))));
    fields.insert("centres", list(&|s| spice_number(s.window.centre)));
    fields.insert("halves", list(&|s| spice_number(s.window.half)));
    fields.insert("wanted_doublings", list(&|s| s.window.doublings.to_string()));
    fields.insert("labels", labels.join(" "));
    fields.insert("indices", (1..=labels.len()).map(|k| k.to_string()).collect::<Vec<_>>().join(" "));

    // a pulse is never narrower than nothing; other offsets take either sign
    let floor = if rule == Rule::Pulse { 0.0 } else { -1.0 };
    let first_stage = if rule.pushout() { -1 } else { 0 };
    fields.insert("floor", spice_number(floor));
    fields.insert("resolution", spice_number(RESOLUTION * (1.0 + 1e-6)));
    fields.insert("first_stage", first_stage.to_string());
    fields.insert("first_offset", if first_stage < 0 { spice_number(REFERENCE_OFFSET) } else { "lo".to_string() });
    fields.insert("t0", spice_number(timeline.edge));
    fields.insert("after", spice_number(AFTER));
    fields.insert("step", spice_number(CHECK_STEP));
    fields.insert("out", format!("n_{}", arc.output.as_deref().unwrap_or_default()));
    fields.insert("start_probe", spice_number(timeline.edge - 10.0 * PS));
    fields.insert("start_level", spice_number(if start { vdd } else { 0.0 }));
    fields.insert("target", spice_number(if target { vdd } else { 0.0 }));
    fields.insert("band", spice_number(GLITCH * vdd));
    fields.insert("stay", stay);
    fields.insert("pushout", pushout);
    let name = format!("{} {} of {} to {} row {} from {}", cell.name, arc.kind, arc.pin, arc.related, row + 1, first.label());
    Ok(Job { name, deck: fill(&template, &fields)?, points: labels })
}

/// The limit of one searched point: the passing end of the last bracket,
/// which must be no wider than the resolution, after no more doublings of
/// the window than it allows.
pub fn point_limit(output: &JobOutput, label: &str, window: &Window) -> Result<f64> {
    let doublings = output.get(label, "doublings")?;
    if !(0.0..=window.doublings as f64).contains(&doublings) || doublings.fract() != 0.0 {
        bail!("point {label}: {doublings} doublings");
    }
    let limit = output.get(label, "limit")?;
    let failing = output.get(label, "failing")?;
    if !(limit > failing) {
        bail!("point {label}: the passing offset {limit:e} s is not above the failing one {failing:e} s");
    }
    // ngspice prints both ends with six significant digits
    let printing = 1e-5 * limit.abs().max(failing.abs());
    if limit - failing > RESOLUTION * (1.0 + 1e-3) + printing {
        bail!("point {label}: the last bracket is {:.3} ps wide, more than the resolution of {:.3} ps", (limit - failing) / PS, RESOLUTION / PS);
    }
    Ok(limit)
}

/// The larger limit of two rows that fill the same table, in either order.
pub fn worse(first: Option<f64>, second: f64) -> f64 {
    first.map_or(second, |f| f.max(second))
}

// Refinement of check tables

/// Finest level of a check axis. At level 1 an axis may take the 9 base
/// slews of the delay grid and the geometric means of neighbouring ones, 17
/// in all; each level further takes the means of neighbours of the one
/// before, so level 2 has 33 and level 3 has 65. Every slew of a level is a
/// slew of the next, bit for bit.
pub const FINEST_LEVEL: u32 = 3;

/// Slews a check axis may take at a level.
pub fn axis_slews_at(level: u32) -> Vec<f64> {
    log_space(FIRST_SLEW, LAST_SLEW, ((BASE_POINTS - 1) << level) + 1)
}

/// Slews a check axis may take at the first level, 17 in all. A table
/// starts with the first, middle and last, which are the first, fifth and
/// last base slews.
pub fn axis_slews() -> Vec<f64> {
    axis_slews_at(1)
}

/// Slews of a check table before refinement.
pub fn check_slews() -> [f64; 3] {
    let slews = axis_slews();
    [slews[0], slews[slews.len() / 2], slews[slews.len() - 1]]
}

/// A point of a check table: related slew, and constrained slew for a check
/// between two pins.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CheckPoint {
    pub related: f64,
    pub constrained: Option<f64>,
}

impl CheckPoint {
    fn key(&self) -> (u64, u64) {
        (self.related.to_bits(), self.constrained.map_or(0, f64::to_bits))
    }

    pub fn describe(&self) -> String {
        match self.constrained {
            Some(constrained) => format!("{:.2} ps by {:.2} ps", self.related / PS, constrained / PS),
            None => format!("{:.2} ps", self.related / PS),
        }
    }
}

/// A point between grid points whose searched limit the table was judged
/// against: the interpolated and searched limits.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Judged {
    pub point: CheckPoint,
    pub interpolated: f64,
    pub searched: f64,
}

impl Judged {
    /// Error as a share of the specification's bound, signed: above zero the
    /// table is pessimistic (asks for more than the cell needs).
    pub fn bound_ratio(&self) -> f64 {
        (self.interpolated - self.searched) / (ARC_BOUND_FRACTION * self.searched.abs()).max(ARC_BOUND_FLOOR)
    }
}

/// The point between two neighbouring slews of an axis: the slew half way
/// between them among those of the finest level, and whether the axis can
/// take it at its present level (`base`). Where the finest level has none
/// between them, the point is their geometric mean, which no axis can take.
fn between_slews(finest: &[f64], base: &[f64], low: f64, high: f64) -> (f64, bool) {
    let index = |slew: f64| finest.iter().position(|&b| b == slew);
    match (index(low), index(high)) {
        (Some(i), Some(j)) if j >= i + 2 => {
            let slew = finest[(i + j) / 2];
            (slew, base.contains(&slew))
        }
        _ => ((low * high).sqrt(), false),
    }
}

/// Neighbouring slews more than this many times apart are judged near their
/// arithmetic mean as well. A bilinear reading of a smooth bend errs most
/// half way between two slews in linear measure, and at their geometric mean
/// by 4 sqrt(q) / (1 + sqrt(q))^2 of that for neighbours q times apart: 0.86
/// for neighbours 5 times apart, 0.75 at 9 and 0.56 for the first and
/// middle slews of a table before refinement, 24.5 times apart.
pub const MIDDLE_RATIO: f64 = 9.0;

/// The points judged between two neighbouring slews of an axis once a
/// table's middles are judged, each with whether the axis can take it at its
/// present level: the point half way between them in the finest level, and
/// where they are more than `MIDDLE_RATIO` times apart, the present level's
/// slew nearest their arithmetic mean, if it differs from the first.
fn between_points(finest: &[f64], base: &[f64], low: f64, high: f64) -> Vec<(f64, bool)> {
    let mut points = vec![between_slews(finest, base, low, high)];
    if high > MIDDLE_RATIO * low {
        let mean = 0.5 * (low + high);
        let distance = |slew: f64| (slew / mean).ln().abs();
        let nearest = base.iter().copied().filter(|&s| s > low && s < high).min_by(|a, b| distance(*a).total_cmp(&distance(*b)));
        if let Some(slew) = nearest.filter(|&s| s != points[0].0) {
            points.push((slew, true));
        }
    }
    points
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Phase {
    /// points between the slews of one axis on the middle slew of the other,
    /// and on the edges of centres that missed
    Lines,
    /// centres of the grid cells, off the grid in both axes
    Centres,
}

/// The grid of one check table while it is refined. Each round searches the
/// points between neighbouring slews of each axis (`between_points`), on the
/// middle slew of the other axis, and a point whose bilinear value
/// misses its searched limit by more than the specification's bound adds its
/// slew to that axis. When no line misses, the centres of every grid cell are
/// searched, at every pair of its two axes' points between. A centre that
/// misses has the points with its slews on its cell's edges searched as line
/// points, so that only the axis that bends gains a
/// slew, and where none of those misses, it adds both of its slews. A miss
/// that the axes can't take at their level, when nothing else can be added,
/// moves the table to the next level, where it can; at the finest level it
/// stays, and fails the table. When nothing more can be searched or added,
/// the table's middles are judged: from then on every round also takes the slew nearest the
/// arithmetic mean of neighbours more than `MIDDLE_RATIO` times apart, by
/// the same rules, and the table is done when nothing misses again. A table
/// whose middles meet the bound so keeps the grid it had without them.
#[derive(Debug, Clone)]
pub struct CheckGrid {
    /// the level of both axes and the slews they may take at it
    pub level: u32,
    base: Vec<f64>,
    finest: Vec<f64>,
    pub related: Vec<f64>,
    pub constrained: Option<Vec<f64>>,
    limits: BTreeMap<(u64, u64), f64>,
    phase: Phase,
    /// whether wide intervals are judged near their arithmetic mean as well
    pub middles: bool,
    /// line points on the edges of centres that missed
    edges: Vec<CheckPoint>,
    last: Option<ConstraintTable>,
    pub rounds: usize,
    pub searched: usize,
    /// every point between grid points judged at the end, with its figures
    pub judged: Vec<Judged>,
    pub done: bool,
}

impl CheckGrid {
    pub fn new(pulse: bool) -> CheckGrid {
        let slews = check_slews().to_vec();
        CheckGrid {
            level: 1,
            base: axis_slews(),
            finest: axis_slews_at(FINEST_LEVEL),
            related: slews.clone(),
            constrained: (!pulse).then_some(slews),
            limits: BTreeMap::new(),
            phase: Phase::Lines,
            middles: false,
            edges: Vec::new(),
            last: None,
            rounds: 0,
            searched: 0,
            judged: Vec::new(),
            done: false,
        }
    }

    fn grid_points(&self) -> Vec<CheckPoint> {
        match &self.constrained {
            Some(constrained) => self.related.iter().flat_map(|&r| constrained.iter().map(move |&c| CheckPoint { related: r, constrained: Some(c) })).collect(),
            None => self.related.iter().map(|&r| CheckPoint { related: r, constrained: None }).collect(),
        }
    }

    /// Points between grid points judged in the present phase. On the lines
    /// of a two-axis table only the points an axis can take are searched.
    fn between(&self) -> Vec<CheckPoint> {
        let between = |low: f64, high: f64| match self.middles {
            true => between_points(&self.finest, &self.base, low, high),
            false => vec![between_slews(&self.finest, &self.base, low, high)],
        };
        let halves = |axis: &[f64]| -> Vec<(f64, bool)> { axis.windows(2).flat_map(|pair| between(pair[0], pair[1])).collect() };
        let point = |related: f64, constrained: Option<f64>| CheckPoint { related, constrained };
        match (&self.constrained, self.phase) {
            (None, _) => halves(&self.related).into_iter().map(|(r, _)| point(r, None)).collect(),
            (Some(constrained), Phase::Lines) => {
                let middle = check_slews()[1];
                let mut points = Vec::new();
                for &c in [middle].iter().filter(|c| constrained.contains(c)) {
                    points.extend(halves(&self.related).into_iter().filter(|h| h.1).map(|(r, _)| point(r, Some(c))));
                }
                for &r in [middle].iter().filter(|r| self.related.contains(r)) {
                    points.extend(halves(constrained).into_iter().filter(|h| h.1).map(|(c, _)| point(r, Some(c))));
                }
                for edge in &self.edges {
                    let on_grid = self.related.contains(&edge.related) && edge.constrained.is_some_and(|c| constrained.contains(&c));
                    if !on_grid && !points.contains(edge) {
                        points.push(*edge);
                    }
                }
                points
            }
            (Some(constrained), Phase::Centres) => {
                let across = halves(constrained);
                halves(&self.related).into_iter().flat_map(|(r, _)| across.iter().map(move |&(c, _)| point(r, Some(c)))).collect()
            }
        }
    }

    /// Points to search next with the window each starts from: the missing
    /// grid points, and once the table has values, the missing points
    /// between them, each from its interpolated value.
    pub fn wanted(&self) -> Result<Vec<Search>> {
        if self.done {
            return Ok(Vec::new());
        }
        let mut points: Vec<CheckPoint> = self.grid_points().into_iter().filter(|p| !self.limits.contains_key(&p.key())).collect();
        if self.last.is_some() {
            points.extend(self.between().into_iter().filter(|p| !self.limits.contains_key(&p.key())));
        }
        points
            .into_iter()
            .map(|point| {
                let window = match &self.last {
                    Some(table) => Window::around(lookup(table, &point)?),
                    None => Window::base(),
                };
                Ok(Search { related: point.related, constrained: point.constrained.unwrap_or(point.related), window })
            })
            .collect()
    }

    pub fn record(&mut self, search: &Search, limit: f64) {
        let constrained = self.constrained.as_ref().map(|_| search.constrained);
        let point = CheckPoint { related: search.related, constrained };
        if self.limits.insert(point.key(), limit).is_none() {
            self.searched += 1;
        }
    }

    pub fn table(&self) -> Result<ConstraintTable> {
        let value = |point: CheckPoint| self.limits.get(&point.key()).copied().ok_or_else(|| err!("point {} was not searched", point.describe()));
        match &self.constrained {
            Some(constrained) => {
                let mut values = Vec::new();
                for &r in &self.related {
                    values.push(constrained.iter().map(|&c| value(CheckPoint { related: r, constrained: Some(c) })).collect::<Result<Vec<f64>>>()?);
                }
                Ok(ConstraintTable::Two(Table2::new(self.related.clone(), constrained.clone(), values)?))
            }
            None => {
                let values = self.related.iter().map(|&r| value(CheckPoint { related: r, constrained: None })).collect::<Result<Vec<f64>>>()?;
                Ok(ConstraintTable::One(Table1::new(self.related.clone(), values)?))
            }
        }
    }

    /// Ends a round. Once every point of the phase has been searched, the
    /// points between grid points are judged, and the slews of those that
    /// miss are added where the axes can take them.
    pub fn advance(&mut self) -> Result<()> {
        self.rounds += 1;
        let table = self.table()?;
        self.last = Some(table.clone());
        let between = self.between();
        if between.iter().any(|p| !self.limits.contains_key(&p.key())) {
            return Ok(());
        }
        let mut judged = Vec::new();
        for point in between {
            judged.push(Judged { point, interpolated: lookup(&table, &point)?, searched: self.limits[&point.key()] });
        }

        let missed: Vec<Judged> = judged.iter().copied().filter(|j| j.bound_ratio().abs() > 1.0).collect();
        match (self.phase, self.constrained.clone()) {
            // a miss between the slews of one axis adds its slew to that
            // axis, at the next level if the present one can't take it
            (Phase::Lines, constrained) => {
                let mut added = self.take_line_misses(&missed, constrained.as_deref());
                if !added && !missed.is_empty() && self.deepen() {
                    added = self.take_line_misses(&missed, constrained.as_deref());
                }
                if added {
                    return Ok(());
                }
                self.judged = judged;
                if constrained.is_some() {
                    self.phase = Phase::Centres;
                } else {
                    self.finish();
                }
            }

            // A centre that misses has its cell's edges searched next. Where
            // they have been and none missed, the bend is in both axes at
            // once, and the centre adds both of its slews. Where nothing can
            // be searched or added at this level, the next level is taken.
            (Phase::Centres, Some(constrained)) => {
                let (mut edges, mut both) = self.centre_misses(&missed, &constrained)?;
                let mut added = self.take_both(&both);
                if edges.is_empty() && !added && !missed.is_empty() && self.deepen() {
                    (edges, both) = self.centre_misses(&missed, &constrained)?;
                    added = self.take_both(&both);
                }
                self.judged.extend(judged);
                if edges.is_empty() && !added {
                    self.finish();
                } else {
                    self.edges.extend(edges);
                    self.phase = Phase::Lines;
                }
            }
            (Phase::Centres, None) => bail!("a one-axis table has no centres"),
        }
        Ok(())
    }

    /// Ends a refinement in which nothing more misses or can be added: the
    /// first time, the middles are judged next, from the lines on.
    fn finish(&mut self) {
        if self.middles {
            self.done = true;
        } else {
            self.middles = true;
            self.phase = Phase::Lines;
        }
    }

    /// Moves both axes to the next level, unless they are at the finest.
    fn deepen(&mut self) -> bool {
        if self.level >= FINEST_LEVEL {
            return false;
        }
        self.level += 1;
        self.base = axis_slews_at(self.level);
        true
    }

    /// Adds the slews of line points that missed to the axis they lie
    /// between, where it can take them.
    fn take_line_misses(&mut self, missed: &[Judged], constrained: Option<&[f64]>) -> bool {
        let mut added = false;
        for miss in missed {
            let along_related = constrained.is_none_or(|axis| axis.contains(&miss.point.constrained.unwrap_or(0.0)));
            if along_related {
                added |= self.take(miss.point.related, true);
            } else if let Some(c) = miss.point.constrained {
                added |= self.take(c, false);
            }
        }
        added
    }

    /// For centres that missed: the points with their slews on their cells'
    /// edges that the axes can take and that have not been searched, and the
    /// centres whose such edges have all been searched.
    fn centre_misses(&self, missed: &[Judged], constrained: &[f64]) -> Result<(Vec<CheckPoint>, Vec<CheckPoint>)> {
        let mut edges = Vec::new();
        let mut both = Vec::new();
        for miss in missed {
            let (r, c) = (miss.point.related, miss.point.constrained.unwrap_or(0.0));
            let related_side = self.related.iter().rposition(|&x| x < r).map(|i| [self.related[i], self.related[i + 1]]);
            let constrained_side = constrained.iter().rposition(|&x| x < c).map(|j| [constrained[j], constrained[j + 1]]);
            let (Some(rs), Some(cs)) = (related_side, constrained_side) else { bail!("centre {} lies outside the grid", miss.point.describe()) };
            let mut own = Vec::new();
            if self.base.contains(&r) {
                own.extend(cs.map(|c| CheckPoint { related: r, constrained: Some(c) }));
            }
            if self.base.contains(&c) {
                own.extend(rs.map(|r| CheckPoint { related: r, constrained: Some(c) }));
            }
            if own.iter().all(|p| self.limits.contains_key(&p.key())) {
                both.push(miss.point);
            } else {
                edges.extend(own.into_iter().filter(|p| !self.limits.contains_key(&p.key())));
            }
        }
        Ok((edges, both))
    }

    /// Adds both slews of each centre, where the axes can take them.
    fn take_both(&mut self, centres: &[CheckPoint]) -> bool {
        let mut added = false;
        for point in centres {
            added |= self.take(point.related, true);
            added |= self.take(point.constrained.unwrap_or(0.0), false);
        }
        added
    }

    /// Adds a slew to the related or constrained axis if it may take it.
    fn take(&mut self, slew: f64, related: bool) -> bool {
        let base = &self.base;
        let axis = if related { &mut self.related } else { self.constrained.as_mut().expect("a constrained axis") };
        if !base.contains(&slew) || axis.contains(&slew) {
            return false;
        }
        axis.push(slew);
        axis.sort_by(f64::total_cmp);
        true
    }

    /// Judged points that still miss the specification's bound.
    pub fn remaining(&self) -> Vec<Judged> {
        self.judged.iter().copied().filter(|j| j.bound_ratio().abs() > 1.0).collect()
    }

    /// The judged point furthest from its searched limit against the
    /// specification's bound.
    pub fn worst(&self) -> Option<Judged> {
        self.judged.iter().copied().max_by(|a, b| a.bound_ratio().abs().total_cmp(&b.bound_ratio().abs()))
    }
}

fn lookup(table: &ConstraintTable, point: &CheckPoint) -> Result<f64> {
    match (table, point.constrained) {
        (ConstraintTable::Two(t), Some(c)) => t.lookup(point.related, c),
        (ConstraintTable::One(t), None) => t.lookup(point.related),
        _ => bail!("point {} does not fit the table's axes", point.describe()),
    }
}

/// How one check table was refined, for the report.
#[derive(Debug, Clone)]
pub struct CheckReport {
    pub arc: Arc,
    pub edge: Edge,
    pub axes: (usize, usize),
    /// the level the axes ended at
    pub level: u32,
    pub rounds: usize,
    pub searched: usize,
    pub judged: usize,
    pub remaining: Vec<Judged>,
    pub worst: Option<Judged>,
    /// the worst judged point misses the bound, so the table is not written
    pub left_out: bool,
}

impl CheckReport {
    pub fn table_name(&self) -> String {
        let group = if self.edge == Edge::Rise { "rise_constraint" } else { "fall_constraint" };
        format!("{} of {} to {} {group}", self.arc.kind, self.arc.pin, self.arc.related)
    }
}

/// Points of one search job. Loading the kit's models takes about 10 CPU s,
/// as long as a search.
const POINTS_A_JOB: usize = 6;

/// A table under refinement and the rows of its edge that fill it.
struct TableRun<'a> {
    arc: &'a Arc,
    edge: Edge,
    rows: Vec<usize>,
    grid: CheckGrid,
}

/// Ends the round of every unfinished table.
fn advance_all(runs: &mut [TableRun], cell: &Cell) -> Result<()> {
    for run in runs.iter_mut().filter(|r| !r.grid.done) {
        run.grid.advance().map_err(|e| err!("{} {} of {}: {e}", cell.name, run.arc.kind, run.arc.pin))?;
    }
    Ok(())
}

/// Runs the searches of every given check of a cell, refining all their
/// tables together so that each round fills the workers, and builds the
/// rise and fall tables. A table whose judged points still miss the
/// specification's bound when its axes are full fails the cell.
pub fn characterize_checks(setup: &Setup, cell: &Cell, ports: &[String], arcs: &[&Arc]) -> Result<(Vec<ConstraintModel>, Vec<CheckReport>)> {
    let mut runs = Vec::new();
    for &arc in arcs {
        let rule = Rule::of(&arc.kind)?;
        for edge in [Edge::Rise, Edge::Fall] {
            let mut rows = Vec::new();
            for (number, row) in arc.rows.iter().enumerate() {
                if arc.table_edge(row)? == edge {
                    rows.push(number);
                }
            }
            if !rows.is_empty() {
                runs.push(TableRun { arc, edge, rows, grid: CheckGrid::new(rule == Rule::Pulse) });
            }
        }
    }

    loop {
        // jobs of every unfinished table, a few points of one row each, so
        // that a round ends soon after its last job starts
        let mut jobs = Vec::new();
        let mut plans: Vec<(usize, Vec<Search>)> = Vec::new();
        for (index, run) in runs.iter().enumerate() {
            let wanted = run.grid.wanted()?;
            for &row in &run.rows {
                for searches in wanted.chunks(POINTS_A_JOB) {
                    jobs.push(search_job(setup, cell, ports, run.arc, row, searches)?);
                    plans.push((index, searches.to_vec()));
                }
            }
        }
        // A table can have nothing left to search and still be unfinished:
        // the centres of a grid whose edges were just searched are judged
        // again without a new run.
        if jobs.is_empty() {
            if runs.iter().all(|r| r.grid.done) {
                break;
            }
            advance_all(&mut runs, cell)?;
            continue;
        }

        let outputs = setup.runner.run(&jobs);
        let mut found: BTreeMap<(usize, u64, u64), (Search, f64)> = BTreeMap::new();
        for ((index, searches), (job, output)) in plans.iter().zip(jobs.iter().zip(outputs)) {
            let output = output.map_err(|e| err!("{}: {e}", job.name))?;
            for search in searches {
                let limit = point_limit(&output, &search.label(), &search.window).map_err(|e| err!("{}: {e}", job.name))?;
                let key = (*index, search.related.to_bits(), search.constrained.to_bits());
                let kept = worse(found.get(&key).map(|(_, l)| *l), limit);
                found.insert(key, (*search, kept));
            }
        }
        for ((index, _, _), (search, limit)) in found {
            runs[index].grid.record(&search, limit);
        }
        advance_all(&mut runs, cell)?;
    }

    // tables and their reports; a table whose worst judged point misses the
    // bound is left out, and its check keeps a place with that edge empty
    let mut models: Vec<ConstraintModel> = Vec::new();
    let mut reports = Vec::new();
    for run in &runs {
        let table = run.grid.table()?;
        let worst = run.grid.worst();
        let report = CheckReport {
            arc: run.arc.clone(),
            edge: run.edge,
            axes: (run.grid.related.len(), run.grid.constrained.as_ref().map_or(1, Vec::len)),
            level: run.grid.level,
            rounds: run.grid.rounds,
            searched: run.grid.searched,
            judged: run.grid.judged.len(),
            remaining: run.grid.remaining(),
            worst,
            left_out: misses_bound(worst),
        };
        eprintln!(
            "note: {} {}: {} by {} after {} rounds, {} points searched, worst between points {}{}",
            cell.name,
            report.table_name(),
            report.axes.0,
            report.axes.1,
            report.rounds,
            report.searched,
            report.worst.map_or("none".to_string(), |w| format!("{:+.2} of the bound at {}", w.bound_ratio(), w.point.describe())),
            if report.left_out { ", so the table is left out" } else { "" }
        );
        let position = match models.iter().position(|m| m.arc == *run.arc) {
            Some(position) => position,
            None => {
                models.push(ConstraintModel { arc: run.arc.clone(), rise: None, fall: None });
                models.len() - 1
            }
        };
        let kept = (!report.left_out).then_some(table);
        match run.edge {
            Edge::Rise => models[position].rise = kept,
            Edge::Fall => models[position].fall = kept,
        }
        reports.push(report);
    }
    Ok((models, reports))
}

/// Whether a table's worst judged point misses the specification's bound.
pub fn misses_bound(worst: Option<Judged>) -> bool {
    worst.is_some_and(|w| w.bound_ratio().abs() > 1.0)
}

/// Pending-list prefix of a check table left out of the library
pub const LEFT_OUT_PREFIX: &str = "miss:check-table:";

/// Pending-list key of a check table left out of the library.
pub fn left_out_key(cell: &str, arc: &Arc, edge: Edge) -> String {
    table_key(cell, &arc.kind, &arc.pin, edge)
}

/// The same key from the names a Liberty gives the table.
pub fn table_key(cell: &str, kind: &str, pin: &str, edge: Edge) -> String {
    format!("{LEFT_OUT_PREFIX}{cell}/{kind}/{pin}/{}", word(edge))
}

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::*;
    use crate::kit::{kit_liberty_path, read_kit_header};
    use crate::model::Corner;
    use crate::spice::Runner;

    /// Refines a grid on a law of the slews in picoseconds, as the searches
    /// would give it, and counts the searches.
    fn refined(pulse: bool, law: impl Fn(f64, f64) -> f64) -> CheckGrid {
        let mut grid = CheckGrid::new(pulse);
        while !grid.done {
            let wanted = grid.wanted().unwrap();
            for search in &wanted {
                grid.record(search, law(search.related / PS, search.constrained / PS) * PS);
            }
            grid.advance().unwrap();
            assert!(grid.rounds < 40, "refinement does not end");
        }
        grid
    }

    #[test]
    fn a_bend_along_one_axis_adds_slews_to_that_axis_only() {
        // a hold limit that falls steeply up to about 600 ps of related slew and then flattens
        let grid = refined(false, |related, constrained| -140.0 + 90.0 * (1.0 - (-related / 250.0).exp()) + 0.01 * constrained);
        assert_eq!(grid.constrained.as_ref().unwrap().len(), 3, "{:?}", grid.constrained);
        assert!(grid.related.len() > 3 && grid.related.iter().all(|r| axis_slews().contains(r)), "{:?}", grid.related);
        assert!(grid.remaining().is_empty());
        let worst = grid.worst().unwrap();
        assert!(worst.bound_ratio().abs() <= 1.0, "{worst:?}");

        // the same law over the constrained slew
        let grid = refined(false, |related, constrained| -140.0 + 90.0 * (1.0 - (-constrained / 250.0).exp()) + 0.01 * related);
        assert_eq!(grid.related.len(), 3);
        assert!(grid.constrained.as_ref().unwrap().len() > 3);
    }

    #[test]
    fn judged_points_lie_off_the_grid_in_both_axes_and_in_the_last_interval() {
        let grid = refined(false, |related, constrained| 100.0 + 0.02 * related - 0.01 * constrained);
        let (related, constrained) = (&grid.related, grid.constrained.as_ref().unwrap());
        let centres: Vec<&Judged> = grid.judged.iter().filter(|j| !related.contains(&j.point.related) && !constrained.contains(&j.point.constrained.unwrap())).collect();
        // each axis is judged at two points between its first and middle slews and two between its middle and last
        assert_eq!(centres.len(), 16, "{:?}", grid.judged);
        let last = |axis: &[f64], value: f64| value > axis[axis.len() - 2] && value < axis[axis.len() - 1];
        assert!(centres.iter().any(|j| last(related, j.point.related) && last(constrained, j.point.constrained.unwrap())));
        // a plane is exact: only the base grid, the points between it on the middle lines and the centres are searched
        assert_eq!(grid.searched, 9 + 8 + 16);
        assert!(grid.worst().unwrap().bound_ratio().abs() < 1e-9);
    }

    #[test]
    fn a_centre_that_misses_off_its_edges_adds_both_slews() {
        // a bump inside the cell of slow related and fast constrained slews, nothing on its edges
        let slews = axis_slews();
        let (r0, r1, c0, c1) = (slews[8] / PS, slews[16] / PS, slews[0] / PS, slews[8] / PS);
        let bump = move |r: f64, c: f64| {
            let tent = |x: f64, low: f64, high: f64| ((x - low) / (high - low)).clamp(0.0, 1.0) * ((high - x) / (high - low)).clamp(0.0, 1.0);
            400.0 * tent(r, r0, r1) * tent(c, c0, c1)
        };
        let grid = refined(false, bump);
        assert!(grid.related.contains(&slews[12]) && grid.constrained.as_ref().unwrap().contains(&slews[4]), "{:?} {:?}", grid.related, grid.constrained);
    }

    #[test]
    fn a_centre_that_misses_adds_both_slews() {
        // a saddle is exact along every grid line and wrong only off it
        let grid = refined(false, |related, constrained| 0.0004 * (related - 122.5) * (constrained - 122.5) * ((related * constrained).sqrt() / 600.0).sin());
        assert!(grid.related.len() > 3 && grid.constrained.as_ref().unwrap().len() > 3, "{:?} {:?}", grid.related, grid.constrained);
    }

    #[test]
    fn a_pulse_width_refines_its_one_axis() {
        let grid = refined(true, |related, _| 300.0 + 200.0 * (1.0 - (-related / 300.0).exp()));
        assert!(grid.constrained.is_none());
        assert!(grid.related.len() > 3);
        assert!(grid.remaining().is_empty());
        assert!(grid.judged.iter().all(|j| j.point.constrained.is_none()));
        let table = grid.table().unwrap();
        assert!(matches!(table, ConstraintTable::One(ref t) if t.index_1.len() == grid.related.len()));
    }

    #[test]
    fn a_law_too_sharp_for_the_finest_axis_stays_as_a_remaining_miss() {
        // a step at 700 ps, between two neighbouring slews of the finest level
        let grid = refined(true, |related, _| if related < 700.0 { 200.0 } else { 400.0 });
        let slews = axis_slews_at(FINEST_LEVEL);
        let above = slews.iter().position(|&s| s > 700.0 * PS).unwrap();
        assert_eq!(grid.level, FINEST_LEVEL);
        assert!(grid.related.contains(&slews[above - 1]) && grid.related.contains(&slews[above]), "{:?}", grid.related);
        let remaining = grid.remaining();
        assert_eq!(remaining.len(), 1, "{remaining:?}");
        assert!((remaining[0].point.related - (slews[above - 1] * slews[above]).sqrt()).abs() < 1e-18);
        assert!(misses_bound(grid.worst()));
        let tame = Judged { point: CheckPoint { related: 700.0 * PS, constrained: None }, interpolated: 21.9 * PS, searched: 20.0 * PS };
        assert!(!misses_bound(Some(tame)));
        assert!(misses_bound(Some(Judged { interpolated: 18.0 * PS - 1e-15, ..tame })));
        assert!(misses_bound(Some(Judged { interpolated: 22.0 * PS + 1e-15, ..tame })));
        assert!(!misses_bound(None));
        let arc = &Cell::parse(include_str!("../../cells/sky130_fd_sc_hd__dfrtp_4.toml")).unwrap().arcs[4];
        assert_eq!(left_out_key("sky130_fd_sc_hd__dfrtp_4", arc, Edge::Rise), "miss:check-table:sky130_fd_sc_hd__dfrtp_4/recovery_rising/RESET_B/rise");
    }

    /// A limit with a kink at a slew of the second level only: straight
    /// before it and rising at half a picosecond a picosecond after it.
    fn kinked(related: f64) -> f64 {
        let kink = axis_slews_at(2)[25] / PS;
        100.0 + 0.5 * (related - kink).max(0.0)
    }

    #[test]
    fn a_miss_between_first_level_neighbours_takes_the_second_level() {
        let kink = axis_slews_at(2)[25];
        assert!(!axis_slews().contains(&kink));
        // one axis
        let grid = refined(true, |related, _| kinked(related));
        assert_eq!(grid.level, 2);
        assert!(grid.related.contains(&kink), "{:?}", grid.related);
        assert!(grid.remaining().is_empty(), "{:?}", grid.remaining());
        // two axes, the kink along the related one: only that axis goes past the first level's slews
        let grid = refined(false, |related, constrained| kinked(related) + 0.01 * constrained);
        assert_eq!(grid.level, 2);
        assert!(grid.related.contains(&kink), "{:?}", grid.related);
        let first = axis_slews();
        assert!(grid.constrained.as_ref().unwrap().iter().all(|c| first.contains(c)));
        assert!(grid.remaining().is_empty(), "{:?}", grid.remaining());
        // a law the first level meets stays there
        let grid = refined(false, |related, constrained| 100.0 + 0.01 * related + 0.02 * constrained);
        assert_eq!(grid.level, 1);
    }

    /// A limit that bows by `depth` ps half way across the first interval of
    /// the table before refinement, 5 to 122.5 ps, and is flat elsewhere: a
    /// bilinear reading there errs most near 64 ps, and at the geometric mean,
    /// 24.7 ps, by 0.56 of that.
    fn bowed(slew: f64, depth: f64) -> f64 {
        let (low, high) = (axis_slews()[0] / PS, axis_slews()[8] / PS);
        depth * ((slew - low) * (high - slew)).max(0.0) / (0.5 * (high - low)).powi(2)
    }

    /// The axes of a refined grid when its middles are first judged, and at
    /// its end.
    fn axes_before_and_after_the_middles(pulse: bool, law: impl Fn(f64, f64) -> f64) -> (Vec<Vec<f64>>, CheckGrid) {
        let mut grid = CheckGrid::new(pulse);
        let mut before = None;
        while !grid.done {
            for search in &grid.wanted().unwrap() {
                grid.record(search, law(search.related / PS, search.constrained / PS) * PS);
            }
            grid.advance().unwrap();
            if grid.middles && before.is_none() {
                before = Some(vec![grid.related.clone(), grid.constrained.clone().unwrap_or_default()]);
            }
            assert!(grid.rounds < 40, "refinement does not end");
        }
        (before.unwrap(), grid)
    }

    #[test]
    fn middles_are_judged_last_and_keep_a_grid_that_meets_them() {
        let slews = axis_slews();
        // the first interval kept whole, and the middle inside the bound: the grid stays as it was
        let (before, grid) = axes_before_and_after_the_middles(true, |related, _| 10.0 + bowed(related, 1.9));
        assert_eq!(before, vec![grid.related.clone(), vec![]]);
        assert!(grid.judged.iter().any(|j| j.point.related == slews[6]), "{:?}", grid.judged);
        // the middle out of the bound: the first interval gains it
        let (before, grid) = axes_before_and_after_the_middles(true, |related, _| 10.0 + bowed(related, 2.8));
        assert!(!before[0].contains(&slews[6]) && grid.related.contains(&slews[6]), "{before:?} {:?}", grid.related);
        // a plane: the same grid, with every middle judged
        let (before, grid) = axes_before_and_after_the_middles(false, |related, constrained| 100.0 + 0.02 * related - 0.01 * constrained);
        assert_eq!(before, vec![grid.related.clone(), grid.constrained.clone().unwrap()]);
    }

    #[test]
    fn a_wide_interval_is_judged_near_its_middle_as_well() {
        let slews = axis_slews();
        // 2.8 ps of bow: 1.6 ps at the geometric mean, inside the 2 ps floor, and 2.7 ps at 55.1 ps
        let grid = refined(true, |related, _| 10.0 + bowed(related, 2.8));
        assert!(grid.related.contains(&slews[6]), "{:?}", grid.related);
        assert!(grid.remaining().is_empty(), "{:?}", grid.remaining());
        // the bow along the diagonal of the first cell only, nothing on its edges: a centre at the two middles finds it
        let grid = refined(false, |related, constrained| 10.0 + bowed(related, 2.8) * bowed(constrained, 2.8) / 2.8);
        assert!(grid.related.contains(&slews[6]) && grid.constrained.as_ref().unwrap().contains(&slews[6]), "{:?} {:?}", grid.related, grid.constrained);
        assert!(grid.remaining().is_empty(), "{:?}", grid.remaining());
    }

    #[test]
    fn only_neighbours_more_than_nine_times_apart_are_judged_at_their_middle() {
        let (finest, base) = (axis_slews_at(FINEST_LEVEL), axis_slews());
        let low = 10.0 * PS;
        let at = |high: f64| between_points(&finest, &base, low, high);
        assert_eq!(at(MIDDLE_RATIO * low).len(), 1);
        let past = at(MIDDLE_RATIO * low * (1.0 + 1e-9));
        assert_eq!(past.len(), 2, "{past:?}");
        // the mean of 10 and 90 ps is 50 ps, nearest 55.1 ps of the first level, above it
        assert_eq!(past[1], (base[6], true));
        // the mean of 5 and 109 ps is 57 ps, nearest 55.1 ps, below it
        assert_eq!(between_points(&finest, &base, base[0], 109.0 * PS)[1], (base[6], true));
        // the first and middle slews before refinement: 24.7 ps half way in the finest level, 55.1 ps near the mean
        assert_eq!(between_points(&finest, &base, base[0], base[8]), vec![(base[4], true), (base[6], true)]);
        // the middle and last: 606 and 1349 ps
        assert_eq!(between_points(&finest, &base, base[8], base[16]), vec![(base[12], true), (base[14], true)]);
        assert_eq!(between_points(&finest, &base, base[8], base[12]), vec![(base[10], true)]);
        // at the second level the middle is the second level's slew nearest the mean
        let second = axis_slews_at(2);
        assert_eq!(between_points(&finest, &second, base[0], base[8]), vec![(second[8], true), (second[13], true)]);
    }

    #[test]
    fn bound_ratios_take_the_larger_of_five_percent_and_two_picoseconds() {
        let at = |interpolated: f64, searched: f64| Judged { point: CheckPoint { related: 1.0, constrained: None }, interpolated: interpolated * PS, searched: searched * PS };
        assert!((at(42.0, 40.0).bound_ratio() - 1.0).abs() < 1e-9);
        assert!((at(-63.0, -60.0).bound_ratio() + 1.0).abs() < 1e-9);
        assert!((at(57.0, 60.0).bound_ratio() + 1.0).abs() < 1e-9);
        assert!(at(42.0 + 1e-6, 40.0).bound_ratio() > 1.0);
        assert!(at(1.0, 3.0 + 1e-6).bound_ratio() < -1.0);
        assert!(at(1.0, 3.0 - 1e-6).bound_ratio() > -1.0);
    }

    #[test]
    fn the_worst_judged_point_is_found_in_either_order() {
        let point = CheckPoint { related: 1.0, constrained: None };
        let small = Judged { point, interpolated: 10.0 * PS, searched: 11.0 * PS };
        let large = Judged { point, interpolated: 10.0 * PS, searched: 7.0 * PS };
        for judged in [vec![small, large], vec![large, small]] {
            let mut grid = CheckGrid::new(true);
            grid.judged = judged;
            assert_eq!(grid.worst(), Some(large));
        }
    }

    #[test]
    fn a_slew_between_neighbours_of_the_finest_level_is_judged_and_never_added() {
        let slews = axis_slews();
        let finest = axis_slews_at(FINEST_LEVEL);
        assert_eq!((slews.len(), finest.len()), (17, 65));
        assert_eq!(check_slews(), [slews[0], slews[8], slews[16]]);
        assert!((slews[8] - 122.47e-12).abs() < 0.01e-12);
        // every slew of a level is one of the next, bit for bit
        let second = axis_slews_at(2);
        for (k, slew) in slews.iter().enumerate() {
            assert_eq!(slew.to_bits(), second[2 * k].to_bits(), "slew {k}");
        }
        for (k, slew) in second.iter().enumerate() {
            assert_eq!(slew.to_bits(), finest[2 * k].to_bits(), "second-level slew {k}");
        }
        assert_eq!(between_slews(&finest, &slews, slews[0], slews[8]), (slews[4], true));
        assert_eq!(between_slews(&finest, &slews, slews[14], slews[16]), (slews[15], true));
        // neighbours of the first level: the point is the second level's slew
        assert_eq!(between_slews(&finest, &slews, slews[15], slews[16]), (second[31], false));
        assert_eq!(between_slews(&finest, &second, slews[15], slews[16]), (second[31], true));
        // neighbours of the second level: the third level's slew
        assert_eq!(between_slews(&finest, &second, second[31], second[32]), (finest[63], false));
        assert_eq!(between_slews(&finest, &finest, second[31], second[32]), (finest[63], true));
        let (slew, takes) = between_slews(&finest, &finest, finest[63], finest[64]);
        assert!(!takes && slew > finest[63] && slew < finest[64]);
    }

    #[test]
    fn a_missing_point_fails_the_round() {
        let mut grid = CheckGrid::new(false);
        let wanted = grid.wanted().unwrap();
        assert_eq!(wanted.len(), 9);
        assert!(wanted.iter().all(|s| s.window == Window::base()));
        for search in &wanted[1..] {
            grid.record(search, 50.0 * PS);
        }
        assert!(grid.advance().unwrap_err().0.contains("was not searched"));
        grid.record(&wanted[0], 50.0 * PS);
        grid.advance().unwrap();
        // the points between start from their interpolated value
        let between = grid.wanted().unwrap();
        assert_eq!(between.len(), 4);
        assert!(between.iter().all(|s| s.window == Window::around(50.0 * PS)));
    }

    #[test]
    fn a_guessed_window_grows_as_far_as_the_base_one() {
        let (base, guessed) = (Window::base(), Window::around(1e-10));
        assert_eq!(base.half * (1u64 << base.doublings) as f64, guessed.half * (1u64 << guessed.doublings) as f64);
        assert!((RESOLUTION - 0.244140625e-12).abs() < 1e-21);
        assert!(guessed.half < 4.0e-12 && guessed.half > 2.0 * RESOLUTION);
    }

    #[test]
    fn the_larger_limit_is_kept_in_either_order() {
        assert_eq!(worse(Some(-40.0 * PS), -30.0 * PS), -30.0 * PS);
        assert_eq!(worse(Some(-30.0 * PS), -40.0 * PS), -30.0 * PS);
        assert_eq!(worse(None, 12.0 * PS), 12.0 * PS);
    }

    fn searched(values: &[(&str, f64)]) -> JobOutput {
        let results = values.iter().map(|(k, v)| (k.to_string(), *v)).collect();
        JobOutput { points: BTreeMap::from([("p".to_string(), results)]) }
    }

    #[test]
    fn a_limit_needs_a_bracket_no_wider_than_the_resolution() {
        let base = Window::base();
        let good = [("halvings", 14.0), ("doublings", 1.0), ("limit", 71.2e-12), ("failing", 71.0e-12)];
        assert_eq!(point_limit(&searched(&good), "p", &base).unwrap(), 71.2e-12);
        let mut wide = good;
        wide[2].1 = 71.0e-12 + RESOLUTION * 1.01;
        assert!(point_limit(&searched(&wide), "p", &base).unwrap_err().0.contains("wide"));
        wide[2].1 = 71.0e-12 + RESOLUTION;
        assert!(point_limit(&searched(&wide), "p", &base).is_ok());
        let mut four = good;
        four[1].1 = 4.0;
        assert!(point_limit(&searched(&four), "p", &base).is_err());
        let mut crossed = good;
        crossed[3].1 = 71.5e-12;
        assert!(point_limit(&searched(&crossed), "p", &base).is_err());
        assert!(point_limit(&searched(&good[..3]), "p", &base).unwrap_err().0.contains("failing"));

        // a search from a guess may double 12 times
        let guessed = Window::around(60e-12);
        let mut grown = good;
        grown[1].1 = 12.0;
        assert_eq!(point_limit(&searched(&grown), "p", &guessed).unwrap(), 71.2e-12);
        grown[1].1 = 13.0;
        assert!(point_limit(&searched(&grown), "p", &guessed).is_err());
        grown[1].1 = 1.5;
        assert!(point_limit(&searched(&grown), "p", &guessed).is_err());
    }

    #[test]
    fn rules_and_tables_follow_the_kind_and_edge() {
        assert_eq!(Rule::of("setup_rising").unwrap(), Rule::Before);
        assert_eq!(Rule::of("recovery_rising").unwrap(), Rule::Before);
        assert_eq!(Rule::of("hold_falling").unwrap(), Rule::After);
        assert_eq!(Rule::of("removal_rising").unwrap(), Rule::Keep);
        assert_eq!(Rule::of("min_pulse_width").unwrap(), Rule::Pulse);
        assert!(Rule::of("combinational").is_err());
        let cell = Cell::parse(include_str!("../../cells/sky130_fd_sc_hd__dfrtp_4.toml")).unwrap();
        let hold = &cell.arcs[3];
        assert_eq!(hold.table_edge(&hold.rows[0]).unwrap(), Edge::Rise);
        assert_eq!(hold.table_edge(&hold.rows[1]).unwrap(), Edge::Fall);
        let clock_pulse = &cell.arcs[6];
        assert_eq!(clock_pulse.table_edge(&clock_pulse.rows[1]).unwrap(), Edge::Rise);
        assert_eq!(clock_pulse.table_edge(&clock_pulse.rows[2]).unwrap(), Edge::Fall);
    }

    /// A made-up register whose Q follows a law of the deck's offset, so
    /// that the search has a limit known in closed form. Q starts a 100 ps
    /// ramp 300 ps after the clock crosses, later (or with `sign` '-',
    /// earlier) by 60 ps times exp(-(off-at)/20 ps), at most 1. Clock to Q is
    /// then 350 ps far from the limit, and 10 % off where the exponential is
    /// 7/12, at off = at + 20 ps ln(12/7). The ramp is slow against the 10 ps step, so its crossing is
    /// read exactly. Q moves only where `moves` holds.
    fn law_cell(kind: &str, q_edge: &str, at: f64, moves: &str, sign: char) -> (String, String) {
        let (d_edge, clock_at, q_from, q_to) = match (kind, q_edge) {
            ("setup_rising", _) => ("R", "max(off,0)", "0", "1.8"),
            (_, "F") => ("R", "max(-off,0)", "1.8", "0"),
            _ => ("F", "max(-off,0)", "0", "1.8"),
        };
        let cell = format!(
            "name = \"law_flop\"\n[[pin]]\nname = \"CLK\"\ndirection = \"input\"\nclock = true\n[[pin]]\nname = \"D\"\ndirection = \"input\"\n\
             [[pin]]\nname = \"Q\"\ndirection = \"output\"\nfunction = \"IQ\"\n\
             [[arc]]\nkind = \"{kind}\"\nrelated = \"CLK\"\npin = \"D\"\noutput = \"Q\"\nrows = [ {{ CLK = \"R\", D = \"{d_edge}\", Q = \"{q_edge}\" }} ]\n"
        );
        let crossing = format!("(5e-11+max(rr*0.5,rc*0.5)+{clock_at})");
        let delay = format!("(300p{sign}60p*min(1,exp(-(off-({at:e}))/20p)))");
        let netlist = format!(
            ".subckt law_flop CLK D VGND VNB VPB VPWR Q\n\
             bq Q 0 v = '{q_from}+({q_to}-{q_from})*({moves})*min(1,max(0,(time-{crossing}-{delay})/100p))'\n.ends\n"
        );
        (cell, netlist)
    }

    fn law_setup(name: &str, netlist: &str) -> (PathBuf, Corner) {
        let work = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs").join(name);
        let _ = std::fs::remove_dir_all(&work);
        std::fs::create_dir_all(work.join("netlists")).unwrap();
        let subckt = netlist.split_whitespace().nth(1).unwrap();
        std::fs::write(work.join(format!("netlists/{subckt}.spice")), netlist).unwrap();
        std::fs::write(work.join("models.lib"), ".lib tt\n.endl tt\n").unwrap();
        let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"));
        let kit = std::fs::read_to_string(kit_liberty_path(&pdk_root, "sky130hd", "tt").unwrap()).unwrap();
        let header = read_kit_header(&kit).unwrap();
        let corner = Corner { name: "tt".into(), section: "tt".into(), vdd: 1.8, temp: 25.0, header, models: work.join("models.lib") };
        (work, corner)
    }

    /// Limits of the first job of the law cell's only arc, or its error.
    fn search(name: &str, kind: &str, q_edge: &str, at: f64, moves: &str) -> Result<Vec<(String, f64)>> {
        search_with(name, kind, q_edge, at, moves, '+')
    }

    fn search_with(name: &str, kind: &str, q_edge: &str, at: f64, moves: &str, sign: char) -> Result<Vec<(String, f64)>> {
        let (cell_text, netlist) = law_cell(kind, q_edge, at, moves, sign);
        search_cell(name, &cell_text, &netlist, &["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"])
    }

    fn search_cell(name: &str, cell_text: &str, netlist: &str, ports: &[&str]) -> Result<Vec<(String, f64)>> {
        let (work, corner) = law_setup(name, netlist);
        let mut runner = Runner::new(&work.join("runs"));
        runner.quiet = true;
        let decks = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("decks");
        let setup = Setup { corner: &corner, netlists: work.join("netlists"), decks, runner: &runner };
        let cell = Cell::parse(cell_text).unwrap();
        let ports: Vec<String> = ports.iter().map(|s| s.to_string()).collect();
        let slew = check_slews()[0];
        let search = Search { related: slew, constrained: slew, window: Window::base() };
        let job = search_job(&setup, &cell, &ports, &cell.arcs[0], 0, &[search]).unwrap();
        let output = runner.run(std::slice::from_ref(&job)).remove(0)?;
        Ok(vec![(search.label(), point_limit(&output, &search.label(), &search.window)?)])
    }

    fn shift() -> f64 {
        20.0 * PS * (12.0_f64 / 7.0).ln()
    }

    #[test]
    fn setup_search_finds_the_ten_percent_pushout() {
        let limits = search("law-setup", "setup_rising", "R", 50.0 * PS, "off>20p").unwrap();
        let expected = 50.0 * PS + shift();
        assert!((limits[0].1 - expected).abs() < 0.5 * PS, "{limits:?} against {expected:e}");
    }

    #[test]
    fn hold_limits_found_from_either_side() {
        // a negative limit, where the first midpoint passes, and a positive
        // one, where it fails, so the two candidates meet in both orders
        for (name, at) in [("law-hold-negative", -1.2 * NS), ("law-hold-positive", 1.2 * NS)] {
            let limits = search(name, "hold_rising", "F", at, "1").unwrap();
            let expected = at + shift();
            assert!((limits[0].1 - expected).abs() < 0.5 * PS, "{name}: {limits:?} against {expected:e}");
        }
    }

    #[test]
    fn a_hold_that_speeds_clock_to_output_up_fails_too() {
        // Q comes 60 ps times the exponential early instead of late: at the
        // limit clock to output is 10 % under its 350 ps, 315 ps
        let limits = search_with("law-hold-early", "hold_rising", "F", -0.5 * NS, "1", '-').unwrap();
        let expected = -0.5 * NS + shift();
        assert!((limits[0].1 - expected).abs() < 0.5 * PS, "{limits:?} against {expected:e}");
    }

    #[test]
    fn an_unbracketed_point_fails_with_its_name() {
        // no pushout anywhere, so both ends pass through every doubling
        let error = search("law-never", "setup_rising", "R", -1.0, "1").unwrap_err().0;
        assert!(error.contains("not bracketed after 3 doublings") && error.contains("r5.0000ps_c5.0000ps"), "{error}");
        // passes far out and below zero, fails at the high end
        let error = search("law-inverted", "setup_rising", "R", -1.0, "max(off<0,off>4.5n)").unwrap_err().0;
        assert!(error.contains("low end passes"), "{error}");
    }

    /// A made-up latch whose Q follows D 300 ps after D crosses, later by
    /// 60 ps times exp(-(off-at)/20 ps), at most 1, where off is how long D
    /// leads GATE's fall. Measured from D, D to Q is 10 % over its 350 ps at
    /// off = at + 20 ps ln(12/7). Measured from GATE it would be that less
    /// the offset, and the limit would move by hundreds of picoseconds.
    fn law_latch(at: f64) -> (String, String) {
        let cell = "name = \"law_latch\"\n[[pin]]\nname = \"D\"\ndirection = \"input\"\n[[pin]]\nname = \"GATE\"\ndirection = \"input\"\nclock = true\n\
             [[pin]]\nname = \"Q\"\ndirection = \"output\"\nfunction = \"IQ\"\n\
             [storage]\nkind = \"latch\"\nstate = [\"IQ\", \"IQ_N\"]\nenable = \"GATE\"\ndata_in = \"D\"\n\
             [[leakage]]\nstate = { D = \"0\", GATE = \"1\", Q = \"0\" }\n\
             [[arc]]\nkind = \"setup_falling\"\nrelated = \"GATE\"\npin = \"D\"\noutput = \"Q\"\nrows = [ { GATE = \"F\", D = \"R\", Q = \"R\" } ]\n"
            .to_string();
        let crossing = "(5e-11+max(rr*0.5,rc*0.5)+max(-off,0))";
        let delay = format!("(300p+60p*min(1,exp(-(off-({at:e}))/20p)))");
        let netlist = format!(
            ".subckt law_latch D GATE VGND VNB VPB VPWR Q\n\
             bq Q 0 v = '1.8*min(1,max(0,(time-{crossing}-{delay})/100p))'\n.ends\n"
        );
        (cell, netlist)
    }

    #[test]
    fn latch_setup_is_judged_on_d_to_q_from_either_side() {
        for (name, at) in [("law-latch-negative", -1.2 * NS), ("law-latch-positive", 1.2 * NS)] {
            let (cell, netlist) = law_latch(at);
            let limits = search_cell(name, &cell, &netlist, &["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]).unwrap();
            let expected = at + shift();
            assert!((limits[0].1 - expected).abs() < 0.5 * PS, "{name}: {limits:?} against {expected:e}");
        }
    }

    /// A made-up clock gate whose GCLK, with GATE disabled in time, still
    /// makes a runt 100 ps after CLK crosses, with 100 ps edges and a 50 ps
    /// top that the 10 ps step can't miss, and falls back to 0. Its peak is VDD times
    /// exp(-(off-at)/20 ps), at most 1, so it is 10 % of VDD at
    /// off = at + 20 ps ln(10). The search's passing and failing offsets
    /// bracket that point only if a runt that settles still fails.
    fn law_gate(at: f64) -> (String, String) {
        let cell = "name = \"law_gate\"\n[[pin]]\nname = \"CLK\"\ndirection = \"input\"\nclock = true\n[[pin]]\nname = \"GATE\"\ndirection = \"input\"\n\
             [[pin]]\nname = \"GCLK\"\ndirection = \"output\"\nclock = true\n\
             [storage]\nkind = \"clock_gate\"\ngating = \"latch_posedge\"\nclock_pin = \"CLK\"\nenable_pin = \"GATE\"\nout_pin = \"GCLK\"\n\
             [[leakage]]\nstate = { CLK = \"0\", GATE = \"0\", GCLK = \"0\" }\n\
             [[arc]]\nkind = \"setup_rising\"\nrelated = \"CLK\"\npin = \"GATE\"\noutput = \"GCLK\"\nrows = [ { CLK = \"R\", GATE = \"F\", GCLK = \"0\" } ]\n"
            .to_string();
        let crossing = "(5e-11+max(rr*0.5,rc*0.5)+max(off,0))";
        let peak = format!("1.8*min(1,exp(-(off-({at:e}))/20p))");
        let netlist = format!(
            ".subckt law_gate CLK GATE VGND VNB VPB VPWR GCLK\n\
             bg GCLK 0 v = '{peak}*max(0,min(1,min((time-{crossing}-100p)/100p,({crossing}+350p-time)/100p)))'\n.ends\n"
        );
        (cell, netlist)
    }

    #[test]
    fn a_gclk_runt_past_a_tenth_of_vdd_fails_though_it_settles() {
        for (name, at) in [("law-gate-negative", -0.8 * NS), ("law-gate-positive", 0.6 * NS)] {
            let (cell, netlist) = law_gate(at);
            let limits = search_cell(name, &cell, &netlist, &["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]).unwrap();
            let expected = at + 20.0 * PS * 10.0_f64.ln();
            assert!((limits[0].1 - expected).abs() < 0.5 * PS, "{name}: {limits:?} against {expected:e}");
        }
    }
}
