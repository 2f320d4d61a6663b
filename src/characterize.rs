use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::PathBuf;

use crate::cells::{expand_free, slowest, when_of, Arc, Cell, Direction, Edge, State, DELAY_KINDS};
use crate::liberty::KitHeader;
use crate::spice::{fill, load_template, Job, JobOutput, Runner};
use crate::table::Table2;
use crate::units::{log_space, spice_number, FF, NS, PS};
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

/// gmin of every deck. At ngspice's default of 1e-12 the gmin conductances
/// carry most of a small cell's leakage (6.5 of the 6.6 pW of clkinv_2 with A
/// low), so we use 1e-15 and give the sign-off the same option.
pub const GMIN: f64 = 1e-15;

/// Time of the input edge of an arc with no initial phase; the supply
/// current before it is the leakage of the starting state.
const EDGE_TIME: f64 = 50.0 * PS;

/// Spacing and edge time of the pulses of an initial phase.
const INIT_STEP: f64 = 1.0 * NS;
const INIT_RAMP: f64 = 50.0 * PS;

/// Largest supply current before the edge that we still take as leakage.
/// More means the initial phase has not settled, and the energy would be off.
const QUIET_CURRENT: f64 = 1e-6;

/// Largest distance from a rail, as a share of VDD, at which an output that
/// the initial phase sets is taken to hold its level.
const LEVEL_MARGIN: f64 = 0.1;

/// Points in one ngspice run: a round is split into a fixed number of runs,
/// whatever the machine's core count, so that every machine simulates the
/// same decks and rebuilds the same tables. Each run shares its 4.5 s model
/// load among at least a few points.
const RUNS_PER_ROUND: usize = 8;
const MIN_POINTS_PER_JOB: usize = 4;
const MAX_POINTS_PER_JOB: usize = 40;

pub struct Corner {
    pub name: String,
    pub section: String,
    pub vdd: f64,
    pub temp: f64,
    pub header: KitHeader,
    pub models: PathBuf,
}

pub struct Setup<'a> {
    pub corner: &'a Corner,
    pub netlists: PathBuf,
    pub decks: PathBuf,
    pub runner: &'a Runner,
}

/// Delay, slew and energy of one point, for the edges that the arc has.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Figures {
    pub rise: Option<EdgeFigures>,
    pub fall: Option<EdgeFigures>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeFigures {
    pub delay: f64,
    pub slew: f64,
    pub energy: f64,
}

impl Figures {
    fn edge(&self, edge: Edge) -> Option<&EdgeFigures> {
        match edge {
            Edge::Rise => self.rise.as_ref(),
            Edge::Fall => self.fall.as_ref(),
        }
    }
}

#[derive(Debug, Clone)]
pub struct EdgeTables {
    pub delay: Table2,
    pub slew: Table2,
    pub energy: Table2,
}

#[derive(Debug, Clone)]
pub struct ArcModel {
    pub arc: Arc,
    pub rise: Option<EdgeTables>,
    pub fall: Option<EdgeTables>,
    pub refinement: Refinement,
}

#[derive(Debug, Clone, Default)]
pub struct Refinement {
    pub rounds: usize,
    pub grid_points: usize,
    pub centre_points: usize,
    /// Centres still missing when an axis was full: (slew, load, figure, error ratio)
    pub remaining: Vec<(f64, f64, String, f64)>,
}

#[derive(Debug, Clone)]
pub struct CellModel {
    pub cell: Cell,
    pub area: f64,
    pub ports: Vec<String>,
    /// rise and fall capacitance of each input pin
    pub pin_caps: BTreeMap<String, (f64, f64)>,
    /// `when` string and leakage power of each static state
    pub leakage: Vec<(String, f64)>,
    pub arcs: Vec<ArcModel>,
    pub max_transition: f64,
}

impl CellModel {
    pub fn cell_leakage(&self) -> f64 {
        self.leakage.iter().map(|(_, p)| p).sum::<f64>() / self.leakage.len() as f64
    }
}

/// Whether an interpolated value misses a simulated one by more than the
/// refinement tolerance.
pub fn misses(interpolated: f64, simulated: f64) -> bool {
    (interpolated - simulated).abs() > (REFINE_FRACTION * simulated.abs()).max(REFINE_FLOOR)
}

fn ratio(interpolated: f64, simulated: f64) -> f64 {
    (interpolated - simulated).abs() / (REFINE_FRACTION * simulated.abs()).max(REFINE_FLOOR)
}

/// The 0 to 100 % time of the input ramp for a table slew.
pub fn ramp_time(slew: f64, header: &KitHeader, edge: Edge) -> f64 {
    let t = &header.thresholds;
    let (lower, upper) = match edge {
        Edge::Rise => (t.slew_lower_rise, t.slew_upper_rise),
        Edge::Fall => (t.slew_lower_fall, t.slew_upper_fall),
    };
    slew / ((upper - lower) / 100.0) * header.slew_derate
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

fn grid_table<G>(slews: &[f64], loads: &[f64], sims: &Sims, pick: G) -> Result<Table2>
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

// Decks

pub fn port_nodes(ports: &[String], prefix: &str, supply: &str) -> String {
    ports
        .iter()
        .map(|port| match port.as_str() {
            "VPWR" | "VPB" => supply.to_string(),
            "VGND" | "VNB" => "0".to_string(),
            pin => format!("{prefix}_{pin}"),
        })
        .collect::<Vec<_>>()
        .join(" ")
}

/// Stimulus times of an arc: the pulses of the initial phase one
/// `INIT_STEP` apart, a step in which every pin moves to its level for the
/// row, and one more step before the edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timeline {
    pub settle: Option<f64>,
    pub edge: f64,
}

impl Timeline {
    /// An edge with no initial phase.
    pub fn plain() -> Timeline {
        Timeline { settle: None, edge: EDGE_TIME }
    }

    pub fn of(arc: &Arc) -> Timeline {
        if arc.init.iter().all(BTreeMap::is_empty) {
            return Timeline::plain();
        }
        let init_edges = arc
            .init
            .iter()
            .flat_map(BTreeMap::values)
            .map(|state| if let State::Edges(edges) = state { edges.len() } else { 0 })
            .max()
            .unwrap_or(0);
        let settle = (init_edges + 1) as f64 * INIT_STEP;
        Timeline { settle: Some(settle), edge: settle + INIT_STEP }
    }

    /// Window in which the supply current is the leakage of the starting state.
    fn quiet(&self) -> (f64, f64) {
        match self.settle {
            None => (0.0, 0.8 * self.edge),
            Some(_) => (self.edge - 0.5 * INIT_STEP, self.edge - 0.05 * INIT_STEP),
        }
    }
}

fn level_of(high: bool, vdd: f64) -> String {
    if high { spice_number(vdd) } else { "0".to_string() }
}

/// Source of one input pin: its initial phase, if any, then its row state
/// with the edge at the timeline's edge time and `ramp` (a deck expression)
/// long.
fn waveform(name: &str, node: &str, init: Option<&State>, row: &State, timeline: &Timeline, vdd: f64, ramp: &str) -> Result<String> {
    let row_start = row.initial_level().ok_or_else(|| err!("a free pin reached the deck unexpanded"))?;
    let mut points: Vec<(String, bool)> = Vec::new();
    let mut level = match init {
        Some(state) => state.initial_level().ok_or_else(|| err!("pin {node} is free in the initial phase"))?,
        None => row_start,
    };
    points.push(("0".into(), level));

    // initial phase
    if let Some(settle) = timeline.settle {
        if let Some(State::Edges(edges)) = init {
            for (k, edge) in edges.iter().enumerate() {
                let at = (k + 1) as f64 * INIT_STEP;
                points.push((spice_number(at), level));
                level = *edge == Edge::Rise;
                points.push((spice_number(at + INIT_RAMP), level));
            }
        }
        if level != row_start {
            points.push((spice_number(settle), level));
            level = row_start;
            points.push((spice_number(settle + INIT_RAMP), level));
        }
    }

    // the row
    match row {
        State::Level(_) => {}
        State::Edges(edges) if edges.len() == 1 => {
            let t0 = spice_number(timeline.edge);
            points.push((t0.clone(), level));
            points.push((format!("'{t0}+{ramp}'"), edges[0] == Edge::Rise));
        }
        State::Edges(_) => bail!("pulse sequences in a row are not characterised yet"),
        State::Free => bail!("a free pin reached the deck unexpanded"),
    }

    if points.iter().all(|(_, l)| *l == points[0].1) {
        return Ok(format!("{name} {node} 0 {}", level_of(points[0].1, vdd)));
    }
    let list: Vec<String> = points.iter().map(|(t, l)| format!("{t} {}", level_of(*l, vdd))).collect();
    Ok(format!("{name} {node} 0 pwl({})", list.join(" ")))
}

pub fn base_fields<'a>(setup: &Setup, cell: &Cell) -> BTreeMap<&'a str, String> {
    let corner = setup.corner;
    let mut fields = BTreeMap::new();
    fields.insert("cell", cell.name.clone());
    fields.insert("models", corner.models.display().to_string());
    fields.insert("section", corner.section.clone());
    fields.insert("netlist", setup.netlists.join(format!("{}.spice", cell.name)).display().to_string());
    fields.insert("temp", format!("{}", corner.temp));
    fields.insert("gmin", spice_number(GMIN));
    fields
}

/// One instance per row variant: (row number, variant number, states).
fn arc_instances(arc: &Arc) -> Vec<(usize, usize, BTreeMap<String, State>)> {
    arc.rows
        .iter()
        .enumerate()
        .flat_map(|(r, row)| expand_free(row).into_iter().enumerate().map(move |(v, states)| (r, v, states)))
        .collect()
}

/// Output edge of a row: the state of the arc's pin.
fn row_edge(arc: &Arc, states: &BTreeMap<String, State>) -> Result<Edge> {
    states
        .get(&arc.pin)
        .and_then(State::single_edge)
        .ok_or_else(|| err!("row has no single output edge"))
}

fn delay_circuit(cell: &Cell, ports: &[String], arc: &Arc, vdd: f64) -> Result<String> {
    let timeline = Timeline::of(arc);
    let mut text = String::new();
    for (r, v, states) in arc_instances(arc) {
        let tag = format!("r{r}v{v}");
        let supply = format!("p_{tag}");
        writeln!(text, "vdd_{tag} {supply} 0 {}", spice_number(vdd)).unwrap();
        for pin in cell.inputs() {
            let line = waveform(
                &format!("v_{tag}_{}", pin.name),
                &format!("{tag}_{}", pin.name),
                arc.init[r].get(&pin.name),
                &states[&pin.name],
                &timeline,
                vdd,
                "ramp",
            )?;
            writeln!(text, "{line}").unwrap();
        }
        writeln!(text, "x_{tag} {} {}", port_nodes(ports, &tag, &supply), cell.name).unwrap();
        writeln!(text, "c_{tag} {tag}_{} 0 'cload'", arc.pin).unwrap();
    }
    Ok(text)
}

fn delay_measures(cell: &Cell, arc: &Arc, header: &KitHeader, vdd: f64) -> Result<String> {
    let t = &header.thresholds;
    let timeline = Timeline::of(arc);
    let td = spice_number(timeline.edge);
    let (quiet_from, quiet_to) = timeline.quiet();
    let mut text = String::new();
    for (r, v, states) in arc_instances(arc) {
        let tag = format!("r{r}v{v}");
        let input_edge = states[&arc.related]
            .single_edge()
            .ok_or_else(|| err!("related pin {} must switch once in a delay arc", arc.related))?;
        let output_edge = row_edge(arc, &states)?;
        let word = |edge: Edge| if edge == Edge::Rise { "rise" } else { "fall" };
        let input_level = vdd * if input_edge == Edge::Rise { t.input_rise } else { t.input_fall } / 100.0;
        let (output_level, lower, upper) = match output_edge {
            Edge::Rise => (t.output_rise, t.slew_lower_rise, t.slew_upper_rise),
            Edge::Fall => (t.output_fall, t.slew_lower_fall, t.slew_upper_fall),
        };
        let out = format!("v({tag}_{})", arc.pin);
        let (first, second) = match output_edge {
            Edge::Rise => (lower, upper),
            Edge::Fall => (upper, lower),
        };
        let o = word(output_edge);
        writeln!(
            text,
            "  meas tran m_delay_{tag} trig v({tag}_{}) val={} {}=1 td={td} targ {out} val={} {o}=1 td={td}",
            arc.related,
            spice_number(input_level),
            word(input_edge),
            spice_number(vdd * output_level / 100.0)
        )
        .unwrap();
        writeln!(
            text,
            "  meas tran m_slew_{tag} trig {out} val={} {o}=1 td={td} targ {out} val={} {o}=1 td={td}",
            spice_number(vdd * first / 100.0),
            spice_number(vdd * second / 100.0)
        )
        .unwrap();
        writeln!(text, "  meas tran m_charge_{tag} integ i(vdd_{tag}) from={td} to=$stops[$k]").unwrap();
        writeln!(
            text,
            "  meas tran m_static_{tag} avg i(vdd_{tag}) from={} to={}",
            spice_number(quiet_from),
            spice_number(quiet_to)
        )
        .unwrap();
        for name in ["delay", "slew", "charge", "static"] {
            writeln!(text, "  echo \"{name}_{tag} = $&m_{name}_{tag}\"").unwrap();
        }

        // outputs that the initial phase must have set
        for (pin, state) in &arc.init[r] {
            if let (Some(p), State::Level(_)) = (cell.pin(pin), state) {
                if p.direction == Direction::Output {
                    writeln!(text, "  meas tran m_init_{tag}_{pin} find v({tag}_{pin}) at={}", spice_number(quiet_to)).unwrap();
                    writeln!(text, "  echo \"init_{tag}_{pin} = $&m_init_{tag}_{pin}\"").unwrap();
                }
            }
        }
    }
    Ok(text)
}

/// Stop time and largest step of a delay point. The settling allowance is
/// generous: a point whose output has not crossed by then fails its measure.
/// A step of a hundredth of the slower of input ramp and output edge kept
/// delay and slew within 0.12 % of a run with five times finer steps and
/// reltol=1e-5 (six points over the corners of the clkinv_2 grid).
fn delay_timing(edge: f64, ramp: f64, load: f64) -> (f64, f64) {
    let stop = edge + ramp + 1.0 * NS + 12e3 * load;
    let output_guess = 2e3 * (load + 2.0 * FF);
    let step = (ramp.max(output_guess) / 100.0).clamp(0.05 * PS, 10.0 * PS);
    (stop, step)
}

fn point_label(slew: f64, load: f64) -> String {
    format!("s{:.4}ps_l{:.5}ff", slew / PS, load / FF)
}

fn delay_jobs(setup: &Setup, cell: &Cell, ports: &[String], arc: &Arc, points: &[(f64, f64)]) -> Result<Vec<Job>> {
    let corner = setup.corner;
    let template = load_template(&setup.decks, "delay.sp")?;
    let circuit = delay_circuit(cell, ports, arc, corner.vdd)?;
    let measures = delay_measures(cell, arc, &corner.header, corner.vdd)?;
    let per_job = points.len().div_ceil(RUNS_PER_ROUND).clamp(MIN_POINTS_PER_JOB, MAX_POINTS_PER_JOB);
    let edge = Timeline::of(arc).edge;

    let mut jobs = Vec::new();
    for (number, chunk) in points.chunks(per_job).enumerate() {
        let mut ramps = Vec::new();
        let mut loads = Vec::new();
        let mut stops = Vec::new();
        let mut steps = Vec::new();
        let mut labels = Vec::new();
        for &(slew, load) in chunk {
            // Rise and fall thresholds are equal in the kit's header; a
            // difference would need a ramp per edge.
            let ramp = ramp_time(slew, &corner.header, Edge::Rise);
            if (ramp - ramp_time(slew, &corner.header, Edge::Fall)).abs() > 1e-18 {
                bail!("rise and fall slew thresholds differ, which the delay deck doesn't handle");
            }
            let (stop, step) = delay_timing(edge, ramp, load);
            ramps.push(spice_number(ramp));
            loads.push(spice_number(load));
            stops.push(spice_number(stop));
            steps.push(spice_number(step));
            labels.push(point_label(slew, load));
        }
        let mut fields = base_fields(setup, cell);
        fields.insert("arc", format!("{} to {} ({})", arc.related, arc.pin, arc.kind));
        fields.insert("circuit", circuit.clone());
        fields.insert("measures", measures.clone());
        fields.insert("ramps", ramps.join(" "));
        fields.insert("loads", loads.join(" "));
        fields.insert("stops", stops.join(" "));
        fields.insert("steps", steps.join(" "));
        fields.insert("labels", labels.join(" "));
        fields.insert("indices", (1..=chunk.len()).map(|k| k.to_string()).collect::<Vec<_>>().join(" "));
        jobs.push(Job {
            name: format!("{} {} to {} part {}", cell.name, arc.related, arc.pin, number + 1),
            deck: fill(&template, &fields)?,
            points: labels,
        });
    }
    Ok(jobs)
}

/// Figures of one point from a delay run, the slowest variant of each row
/// kept and, where rows share an output edge, the slowest row.
fn point_figures(cell: &Cell, arc: &Arc, output: &JobOutput, label: &str, load: f64, window: f64, vdd: f64) -> Result<Figures> {
    let mut figures = Figures::default();
    for (r, row) in arc.rows.iter().enumerate() {
        let edge = row_edge(arc, row)?;
        let mut delays = Vec::new();
        let mut slews = Vec::new();
        let mut energies = Vec::new();
        for v in 0..expand_free(row).len() {
            let tag = format!("r{r}v{v}");
            let named = |e: crate::Error| err!("row {} variant {}: {e}", r + 1, v + 1);
            let delay = output.get(label, &format!("delay_{tag}")).map_err(named)?;
            let slew = output.get(label, &format!("slew_{tag}")).map_err(named)?;
            let charge = output.get(label, &format!("charge_{tag}")).map_err(named)?;
            let static_current = output.get(label, &format!("static_{tag}")).map_err(named)?;
            // a slow input into a light load gives a negative delay, which is real
            if slew <= 0.0 {
                bail!("point {label} row {} variant {}: slew {slew:e} s", r + 1, v + 1);
            }
            if static_current.abs() > QUIET_CURRENT {
                bail!("point {label} row {} variant {}: supply draws {static_current:e} A before the edge, so the cell has not settled", r + 1, v + 1);
            }
            for (pin, state) in &arc.init[r] {
                let (Some(p), State::Level(expected)) = (cell.pin(pin), state) else { continue };
                if p.direction != Direction::Output {
                    continue;
                }
                let level = output.get(label, &format!("init_{tag}_{pin}")).map_err(named)?;
                let target = if *expected { vdd } else { 0.0 };
                if (level - target).abs() > LEVEL_MARGIN * vdd {
                    bail!("point {label} row {} variant {}: the initial phase left {pin} at {level:.3} V", r + 1, v + 1);
                }
            }

            // supply energy less leakage over the window, less the load's CV2
            let mut energy = -vdd * (charge - static_current * window);
            if edge == Edge::Rise {
                energy -= load * vdd * vdd;
            }
            delays.push(Some(delay));
            slews.push(Some(slew));
            energies.push(energy);
        }
        let (worst, delay) = slowest(&delays).map_err(|e| err!("point {label} row {}: {e}", r + 1))?;
        let (_, slew) = slowest(&slews).map_err(|e| err!("point {label} row {}: {e}", r + 1))?;
        let figure = EdgeFigures { delay, slew, energy: energies[worst] };
        let entry = match edge {
            Edge::Rise => &mut figures.rise,
            Edge::Fall => &mut figures.fall,
        };
        if entry.is_none_or(|old| figure.delay > old.delay) {
            *entry = Some(figure);
        }
    }
    Ok(figures)
}

/// Simulates points of an arc and returns their figures in the same order.
fn simulate_arc(setup: &Setup, cell: &Cell, ports: &[String], arc: &Arc, points: &[(f64, f64)]) -> Result<Vec<Figures>> {
    let corner = setup.corner;
    let jobs = delay_jobs(setup, cell, ports, arc, points)?;
    let outputs = setup.runner.run(&jobs);
    let mut by_label = BTreeMap::new();
    for (job, output) in jobs.iter().zip(outputs) {
        let output = output?;
        for label in &job.points {
            by_label.insert(label.clone(), output.points.get(label).cloned().unwrap_or_default());
        }
    }
    let edge = Timeline::of(arc).edge;
    let mut figures = Vec::with_capacity(points.len());
    for &(slew, load) in points {
        let label = point_label(slew, load);
        let output = JobOutput { points: BTreeMap::from([(label.clone(), by_label.remove(&label).unwrap_or_default())]) };
        let ramp = ramp_time(slew, &corner.header, Edge::Rise);
        let (stop, _) = delay_timing(edge, ramp, load);
        let f = point_figures(cell, arc, &output, &label, load, stop - edge, corner.vdd)
            .map_err(|e| err!("{} {} to {}: {e}", cell.name, arc.related, arc.pin))?;
        figures.push(f);
    }
    Ok(figures)
}

/// The load at which the slower output edge reaches `MAX_OUTPUT_SLEW` at the
/// first index slew, from a straight line through two large loads.
fn slew_limited_load(setup: &Setup, cell: &Cell, ports: &[String], arc: &Arc) -> Result<f64> {
    let probes = [200.0 * FF, 600.0 * FF];
    let figures = simulate_arc(setup, cell, ports, arc, &probes.map(|l| (FIRST_SLEW, l)))?;
    let worst = |f: &Figures| {
        [f.rise, f.fall].iter().flatten().map(|e| e.slew).fold(0.0_f64, f64::max)
    };
    let (s1, s2) = (worst(&figures[0]), worst(&figures[1]));
    if !(s2 > s1) {
        bail!("{} {} to {}: output slew does not grow with load ({s1:e} s, {s2:e} s)", cell.name, arc.related, arc.pin);
    }
    let load = probes[0] + (MAX_OUTPUT_SLEW - s1) * (probes[1] - probes[0]) / (s2 - s1);
    Ok(round_significant(load, 3))
}

fn round_significant(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits - 1 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

pub fn characterize_arc(setup: &Setup, cell: &Cell, ports: &[String], arc: &Arc, study_ceff: Option<f64>) -> Result<ArcModel> {
    if !DELAY_KINDS.contains(&arc.kind.as_str()) {
        bail!("{} {} to {}: {} arcs are not characterised yet", cell.name, arc.related, arc.pin, arc.kind);
    }
    let last_load = slew_limited_load(setup, cell, ports, arc)?.max(1.2 * study_ceff.unwrap_or(0.0));
    let slews = log_space(FIRST_SLEW, LAST_SLEW, BASE_POINTS);
    let loads = log_space(FIRST_LOAD, last_load, BASE_POINTS);
    let (slews, loads, sims, refinement) =
        refine(slews, loads, |points| simulate_arc(setup, cell, ports, arc, points))?;

    let mut model = ArcModel { arc: arc.clone(), rise: None, fall: None, refinement };
    for edge in [Edge::Rise, Edge::Fall] {
        let present = sims.values().next().and_then(|f| f.edge(edge)).is_some();
        if !present {
            continue;
        }
        let pick = |which: usize| {
            grid_table(&slews, &loads, &sims, |f| {
                f.edge(edge).map(|e| [e.delay, e.slew, e.energy][which])
            })
        };
        let tables = EdgeTables { delay: pick(0)?, slew: pick(1)?, energy: pick(2)? };
        match edge {
            Edge::Rise => model.rise = Some(tables),
            Edge::Fall => model.fall = Some(tables),
        }
    }
    Ok(model)
}

// Pin capacitance

/// Side levels for an input pin: those of the first row that switches it,
/// else the first leakage state.
pub fn side_levels(cell: &Cell, pin: &str) -> BTreeMap<String, State> {
    let row = cell
        .arcs
        .iter()
        .filter(|a| a.related == pin)
        .flat_map(|a| a.rows.first())
        .next()
        .cloned()
        .unwrap_or_else(|| cell.leakage[0].clone());
    expand_free(&row).remove(0)
}

pub fn pin_capacitance_job(setup: &Setup, cell: &Cell, ports: &[String], pin: &str, settle: f64) -> Result<Job> {
    let corner = setup.corner;
    let slew = log_space(FIRST_SLEW, LAST_SLEW, BASE_POINTS)[1];
    let ramp = ramp_time(slew, &corner.header, Edge::Rise);
    let sides = side_levels(cell, pin);
    let mut circuit = String::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let tag = if edge == Edge::Rise { "rise" } else { "fall" };
        let supply = format!("p_{tag}");
        writeln!(circuit, "vdd_{tag} {supply} 0 {}", spice_number(corner.vdd)).unwrap();
        for input in cell.inputs() {
            let state = if input.name == pin {
                State::Edges(vec![edge])
            } else {
                match &sides[&input.name] {
                    State::Level(level) => State::Level(*level),
                    _ => State::Level(false),
                }
            };
            let line = waveform(
                &format!("v_{tag}_{}", input.name),
                &format!("{tag}_{}", input.name),
                None,
                &state,
                &Timeline::plain(),
                corner.vdd,
                &spice_number(ramp),
            )?;
            writeln!(circuit, "{line}").unwrap();
        }
        writeln!(circuit, "x_{tag} {} {}", port_nodes(ports, tag, &supply), cell.name).unwrap();
        for output in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
            writeln!(circuit, "c_{tag}_{} {tag}_{} 0 {}", output.name, output.name, spice_number(FIRST_LOAD)).unwrap();
        }
    }
    let to = EDGE_TIME + ramp + settle;
    let mut fields = base_fields(setup, cell);
    fields.insert("pin", pin.to_string());
    fields.insert("circuit", circuit);
    fields.insert("step", spice_number((ramp / 40.0).clamp(0.05 * PS, 5.0 * PS)));
    fields.insert("stop", spice_number(to));
    fields.insert("point", format!("{pin}_capacitance"));
    for name in ["rise", "fall"] {
        fields.insert(if name == "rise" { "rise_from" } else { "fall_from" }, spice_number(0.5 * EDGE_TIME));
        fields.insert(if name == "rise" { "rise_to" } else { "fall_to" }, spice_number(to));
    }
    let template = load_template(&setup.decks, "capacitance.sp")?;
    Ok(Job { name: format!("{} pin {pin} capacitance", cell.name), deck: fill(&template, &fields)?, points: vec![format!("{pin}_capacitance")] })
}

/// Rise and fall capacitance from the charges a capacitance run printed.
/// The source delivers charge on the rising edge and takes it back on the
/// falling one, so a sign the other way means the edges are crossed.
pub fn capacitance_from(output: &JobOutput, pin: &str, vdd: f64) -> Result<(f64, f64)> {
    let point = format!("{pin}_capacitance");
    let rise = -output.get(&point, "charge_rise")? / vdd;
    let fall = output.get(&point, "charge_fall")? / vdd;
    if !(rise > 0.0 && fall > 0.0) {
        bail!("pin {pin}: charge has the wrong sign (rise {rise:e} F, fall {fall:e} F)");
    }
    Ok((rise, fall))
}

/// Settling time after the ramp over which the pin charge is integrated.
pub const CAPACITANCE_SETTLE: f64 = 1.0 * NS;

// Leakage

pub fn leakage_job(setup: &Setup, cell: &Cell, ports: &[String]) -> Result<Job> {
    let corner = setup.corner;
    let mut circuit = String::new();
    let mut measures = String::new();
    for (number, state) in cell.leakage.iter().enumerate() {
        let tag = format!("s{number}");
        let supply = format!("p_{tag}");
        writeln!(circuit, "vdd_{tag} {supply} 0 {}", spice_number(corner.vdd)).unwrap();
        for input in cell.inputs() {
            let level = match state.get(&input.name) {
                Some(State::Level(level)) => *level,
                Some(_) => bail!("{}: leakage state {} needs an initial phase, which is not characterised yet", cell.name, number + 1),
                None => bail!("{}: leakage state {} gives no level for {}", cell.name, number + 1, input.name),
            };
            writeln!(circuit, "v_{tag}_{0} {tag}_{0} 0 {1}", input.name, level_of(level, corner.vdd)).unwrap();
        }
        writeln!(circuit, "x_{tag} {} {}", port_nodes(ports, &tag, &supply), cell.name).unwrap();
        writeln!(measures, "let power_{tag} = -i(vdd_{tag}) * {}", spice_number(corner.vdd)).unwrap();
        writeln!(measures, "echo \"leakage_{tag} = $&power_{tag}\"").unwrap();
    }
    let mut fields = base_fields(setup, cell);
    fields.insert("circuit", circuit);
    fields.insert("measures", measures);
    fields.insert("point", "leakage".to_string());
    let template = load_template(&setup.decks, "leakage.sp")?;
    Ok(Job { name: format!("{} leakage", cell.name), deck: fill(&template, &fields)?, points: vec!["leakage".to_string()] })
}

// Cell

/// Cell area from the kit's LEF, in square microns.
pub fn lef_area(lef_text: &str, cell: &str) -> Result<f64> {
    let mut inside = false;
    for line in lef_text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let width: f64 = width.parse().map_err(|_| err!("{cell}: LEF SIZE width '{width}'"))?;
                let height: f64 = height.parse().map_err(|_| err!("{cell}: LEF SIZE height '{height}'"))?;
                return Ok(width * height);
            }
            _ => {}
        }
    }
    bail!("{cell}: no SIZE in the kit's LEF")
}

/// Ports of the cell's extracted netlist, in the kit's order, which must
/// hold every pin of the cell file.
pub fn netlist_ports(setup: &Setup, cell: &Cell) -> Result<Vec<String>> {
    let path = setup.netlists.join(format!("{}.spice", cell.name));
    let netlist = std::fs::read_to_string(&path).map_err(|e| err!("{}: can't read {}: {e}", cell.name, path.display()))?;
    let ports = crate::extract::subckt_ports(&netlist, &cell.name)?;
    for pin in &cell.pins {
        if !ports.contains(&pin.name) {
            bail!("{}: pin {} is not a port of {}", cell.name, pin.name, path.display());
        }
    }
    Ok(ports)
}

pub fn characterize_cell(setup: &Setup, cell: &Cell, lef_text: &str) -> Result<CellModel> {
    let ports = netlist_ports(setup, cell)?;
    let area = lef_area(lef_text, &cell.name)?;

    // leakage and pin capacitance share one round of runs
    let mut jobs = vec![leakage_job(setup, cell, &ports)?];
    let inputs: Vec<String> = cell.inputs().map(|p| p.name.clone()).collect();
    for pin in &inputs {
        jobs.push(pin_capacitance_job(setup, cell, &ports, pin, CAPACITANCE_SETTLE)?);
    }
    let mut outputs = setup.runner.run(&jobs).into_iter();
    let leak_output = outputs.next().expect("leakage job")?;
    let mut leakage = Vec::new();
    for (number, state) in cell.leakage.iter().enumerate() {
        let power = leak_output.get("leakage", &format!("leakage_s{number}"))?;
        if !(power > 0.0) {
            bail!("{}: leakage state {} draws {power:e} W", cell.name, number + 1);
        }
        leakage.push((when_of(state), power));
    }
    let mut pin_caps = BTreeMap::new();
    for (pin, output) in inputs.iter().zip(outputs) {
        pin_caps.insert(pin.clone(), capacitance_from(&output?, pin, setup.corner.vdd)?);
    }

    let mut arcs = Vec::new();
    for arc in &cell.arcs {
        arcs.push(characterize_arc(setup, cell, &ports, arc, None)?);
    }
    Ok(CellModel { cell: cell.clone(), area, ports, pin_caps, leakage, arcs, max_transition: LAST_SLEW })
}

#[cfg(test)]
mod tests {
    use super::*;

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

    #[test]
    fn lef_area_of_a_macro() {
        let lef = "MACRO other\n  SIZE 9.0 BY 9.0 ;\nEND other\nMACRO inv\n  CLASS CORE ;\n  SIZE 1.840 BY 2.720 ;\nEND inv\n";
        assert!((lef_area(lef, "inv").unwrap() - 5.0048).abs() < 1e-12);
        assert!(lef_area(lef, "nand").is_err());
        assert!(lef_area(&lef.replace("1.840", "1,84"), "inv").is_err());
    }

    #[test]
    fn free_side_pin_gets_an_instance_at_each_level() {
        let cell = Cell::parse(crate::cells::TEST_NAND).unwrap();
        let ports: Vec<String> = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|s| s.to_string()).collect();
        let circuit = delay_circuit(&cell, &ports, &cell.arcs[0], 1.8).unwrap();
        assert!(circuit.contains("v_r0v0_B r0v0_B 0 0\n"), "{circuit}");
        assert!(circuit.contains("v_r0v1_B r0v1_B 0 1.800000e0\n"), "{circuit}");
        assert!(circuit.contains("x_r0v1 r0v1_A r0v1_B 0 0 p_r0v1 p_r0v1 r0v1_Y cell_under_test"), "{circuit}");
    }

    fn delay_output(values: &[(&str, f64)]) -> JobOutput {
        let results = values.iter().map(|(k, v)| (k.to_string(), *v)).collect();
        JobOutput { points: BTreeMap::from([("p".to_string(), results)]) }
    }

    #[test]
    fn the_slower_side_level_is_kept_in_either_order() {
        let cell = Cell::parse(crate::cells::TEST_NAND).unwrap();
        let arc = &cell.arcs[0];
        for (first, second, expected) in [(20.0, 30.0, 30.0), (30.0, 20.0, 30.0)] {
            let output = delay_output(&[
                ("delay_r0v0", first * PS),
                ("slew_r0v0", 10.0 * PS),
                ("charge_r0v0", -1e-15),
                ("static_r0v0", 0.0),
                ("delay_r0v1", second * PS),
                ("slew_r0v1", 12.0 * PS),
                ("charge_r0v1", -2e-15),
                ("static_r0v1", 0.0),
            ]);
            let figures = point_figures(&cell, arc, &output, "p", 1.0 * FF, 1.0 * NS, 1.8).unwrap();
            let fall = figures.fall.unwrap();
            assert_eq!(fall.delay, expected * PS);
            // energy comes from the slower variant
            let expected_charge = if first > second { -1e-15 } else { -2e-15 };
            assert!((fall.energy - (-1.8 * expected_charge)).abs() < 1e-20);
        }
        let missing = delay_output(&[("delay_r0v0", 20.0 * PS), ("slew_r0v0", 10.0 * PS), ("charge_r0v0", 0.0), ("static_r0v0", 0.0)]);
        assert!(point_figures(&cell, arc, &missing, "p", 1.0 * FF, 1.0 * NS, 1.8).is_err());
    }

    #[test]
    fn rising_energy_excludes_the_load_charge() {
        let cell = Cell::parse(include_str!("../cells/sky130_fd_sc_hd__clkinv_2.toml")).unwrap();
        let arc = &cell.arcs[0];
        let output = delay_output(&[
            ("delay_r0v0", 20.0 * PS),
            ("slew_r0v0", 10.0 * PS),
            ("charge_r0v0", -1e-15),
            ("static_r0v0", -1e-9),
            ("delay_r1v0", 20.0 * PS),
            ("slew_r1v0", 10.0 * PS),
            ("charge_r1v0", -20e-15),
            ("static_r1v0", -1e-9),
        ]);
        let load = 10.0 * FF;
        let window = 1.0 * NS;
        let figures = point_figures(&cell, arc, &output, "p", load, window, 1.8).unwrap();
        let rise = figures.rise.unwrap().energy;
        let fall = figures.fall.unwrap().energy;
        assert!((fall - 1.8 * (1e-15 - 1e-18)).abs() < 1e-21, "{fall:e}");
        assert!((rise - (1.8 * (20e-15 - 1e-18) - load * 1.8 * 1.8)).abs() < 1e-21, "{rise:e}");
    }

    #[test]
    fn capacitance_sign_catches_crossed_edges() {
        let output = delay_output(&[("charge_rise", -9e-15), ("charge_fall", 8e-15)]);
        let output = JobOutput { points: BTreeMap::from([("A_capacitance".to_string(), output.points["p"].clone())]) };
        let (rise, fall) = capacitance_from(&output, "A", 1.8).unwrap();
        assert!((rise - 5e-15).abs() < 1e-20 && (fall - 8e-15 / 1.8).abs() < 1e-20);
        let crossed = delay_output(&[("charge_rise", 9e-15), ("charge_fall", -8e-15)]);
        let crossed = JobOutput { points: BTreeMap::from([("A_capacitance".to_string(), crossed.points["p"].clone())]) };
        assert!(capacitance_from(&crossed, "A", 1.8).is_err());
    }
}

#[cfg(test)]
mod timeline_tests {
    use std::path::{Path, PathBuf};

    use super::*;
    use crate::liberty::{kit_liberty_path, read_kit_header};

    const FLOP: &str = include_str!("../tests/cases/dfrtp_4_clk_to_q.toml");

    #[test]
    fn initial_pulses_come_before_the_settle_step_and_the_edge() {
        let cell = Cell::parse(FLOP).unwrap();
        let arc = &cell.arcs[0];
        let timeline = Timeline::of(arc);
        assert_eq!(timeline, Timeline { settle: Some(3.0 * NS), edge: 4.0 * NS });

        // row 2: CLK pulses in the initial phase, then rises at the edge
        let clock = waveform("v", "n", arc.init[1].get("CLK"), &arc.rows[1]["CLK"], &timeline, 1.8, "ramp").unwrap();
        assert_eq!(
            clock,
            "v n 0 pwl(0 0 1.000000e-9 0 1.050000e-9 1.800000e0 2.000000e-9 1.800000e0 2.050000e-9 0 4.000000e-9 0 '4.000000e-9+ramp' 1.800000e0)"
        );
        // row 2: D is 1 in the initial phase and moves to 0 in the settle step
        let data = waveform("v", "n", arc.init[1].get("D"), &arc.rows[1]["D"], &timeline, 1.8, "ramp").unwrap();
        assert_eq!(data, "v n 0 pwl(0 1.800000e0 3.000000e-9 1.800000e0 3.050000e-9 0)");
        // row 1: D stays 1 throughout
        let data = waveform("v", "n", arc.init[0].get("D"), &arc.rows[0]["D"], &timeline, 1.8, "ramp").unwrap();
        assert_eq!(data, "v n 0 1.800000e0");
    }

    #[test]
    fn an_arc_without_an_initial_phase_keeps_the_early_edge() {
        let cell = Cell::parse(include_str!("../cells/sky130_fd_sc_hd__clkinv_2.toml")).unwrap();
        assert_eq!(Timeline::of(&cell.arcs[0]), Timeline::plain());
        let row = &cell.arcs[0].rows[1];
        let line = waveform("v", "n", None, &row["A"], &Timeline::plain(), 1.8, "ramp").unwrap();
        assert_eq!(line, "v n 0 pwl(0 1.800000e0 5.000000e-11 1.800000e0 '5.000000e-11+ramp' 0)");
        assert!(waveform("v", "n", None, &State::Edges(vec![Edge::Rise, Edge::Fall]), &Timeline::plain(), 1.8, "ramp").is_err());
    }

    fn flop_output(init_level: f64, static_current: f64) -> JobOutput {
        let mut results = BTreeMap::new();
        for r in 0..2 {
            for (name, value) in [("delay", 300e-12), ("slew", 50e-12), ("charge", -20e-15), ("static", static_current), ("init", init_level)] {
                let key = if name == "init" { format!("init_r{r}v0_Q") } else { format!("{name}_r{r}v0") };
                results.insert(key, if name == "init" && r == 1 { 1.8 - value } else { value });
            }
        }
        JobOutput { points: BTreeMap::from([("p".to_string(), results)]) }
    }

    #[test]
    fn an_unsettled_supply_or_a_wrong_initial_level_fails_the_point() {
        let cell = Cell::parse(FLOP).unwrap();
        let arc = &cell.arcs[0];
        let check = |level: f64, current: f64| point_figures(&cell, arc, &flop_output(level, current), "p", 5.0 * FF, 1.0 * NS, 1.8);
        assert!(check(0.17, -0.9e-6).is_ok());
        assert!(check(0.17, -1.1e-6).unwrap_err().0.contains("not settled"));
        assert!(check(0.19, 0.0).unwrap_err().0.contains("left Q"));
    }

    fn scratch(name: &str) -> PathBuf {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs").join(name);
        let _ = std::fs::remove_dir_all(&path);
        std::fs::create_dir_all(&path).unwrap();
        path
    }

    /// Extracts dfrtp_4 and simulates one point of CLK to Q with the
    /// initial phases above, and once with a wrong expected level.
    #[test]
    fn initial_phases_set_the_flip_flop_before_its_clock() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"));
        let work = scratch("initial-phase");
        crate::extract::extract_cell(
            "sky130_fd_sc_hd__dfrtp_4",
            &pdk_root,
            &root.join("magic/extract_cell.tcl"),
            &work.join("extracted"),
            &work.join("magic"),
            Path::new(crate::extract::DEFAULT_MAGIC),
        )
        .unwrap();
        let kit = std::fs::read_to_string(kit_liberty_path(&pdk_root, "sky130hd", "tt").unwrap()).unwrap();
        let header = read_kit_header(&kit).unwrap();
        let corner = Corner {
            name: "tt".into(),
            section: "tt".into(),
            vdd: header.nom_voltage,
            temp: header.nom_temperature,
            header,
            models: pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice"),
        };
        let mut runner = Runner::new(&work.join("runs"));
        runner.quiet = true;
        let setup = Setup { corner: &corner, netlists: work.join("extracted"), decks: root.join("decks"), runner: &runner };
        let ports = crate::extract::subckt_ports(
            &std::fs::read_to_string(work.join("extracted/sky130_fd_sc_hd__dfrtp_4.spice")).unwrap(),
            "sky130_fd_sc_hd__dfrtp_4",
        )
        .unwrap();

        let cell = Cell::parse(FLOP).unwrap();
        let figures = simulate_arc(&setup, &cell, &ports, &cell.arcs[0], &[(50.0 * PS, 5.0 * FF)]).unwrap();
        let (rise, fall) = (figures[0].rise.unwrap(), figures[0].fall.unwrap());
        for delay in [rise.delay, fall.delay] {
            assert!(delay > 100.0 * PS && delay < 1.0 * NS, "CLK to Q {delay:e} s");
        }

        let wrong = Cell::parse(&FLOP.replace("D = \"1\", Q = \"0\"", "D = \"1\", Q = \"1\"")).unwrap();
        let error = simulate_arc(&setup, &wrong, &ports, &wrong.arcs[0], &[(50.0 * PS, 5.0 * FF)]).unwrap_err();
        assert!(error.0.contains("left Q"), "{error}");
    }
}
