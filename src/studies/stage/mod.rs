// Stage and driver-pin benches against transistor-level ngspice

pub mod misses;
pub mod reference;
pub mod report;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use rayon::prelude::*;
use serde::Deserialize;

use crate::ceff::{self, ArcTables, Driver};
use crate::cells::{Arc, Cell, Edge, DELAY_KINDS};
use crate::characterize::stimulus::row_edge;
use crate::layout::Case;
use crate::liberty::{pin_attribute, receiver_capacitance};
use crate::model::Corner;
use crate::net::bench::{write_sources, Deck, Played};
use crate::net::reduce::reduce;
use crate::net::solver;
use crate::net::tree::{pin_load, Tree};
use crate::net::{Levels, SinkTiming};
use crate::spice::{load_template, Job, Runner};
use crate::units::{FF, NS, PS};
use crate::{bail, err, Result};

use reference::{DriverCell, Measured, Placed, Receiver, ReferenceDeck, Sources};

pub const CASES: &str = "tests/cases/stage.toml";
pub const REFS: &str = "build/refs/stage";

/// The cell whose netlist signoff hands the bench
pub const BENCH_CELL: &str = "sky130_fd_sc_hd__clkinv_2";

/// A delay or slew may be off by 5 % of the ngspice value, or 2 ps where
/// that is more
pub const RELATIVE: f64 = 0.05;
pub const FLOOR: f64 = 2.0 * PS;

/// Transistors in one reference deck. ngspice's subcircuit and parameter
/// expansion grows with the square of the transistor count: 6.1 s for 16
/// dfrtp_4 (544 transistors), 27 s for 32 and 118 s for 64, against about
/// 5 s to load the models. So an arc's instances are packed into decks of
/// this many, and an instance of cg_trunk_16 (16 dfrtp_4 receivers) stands
/// alone.
const DEVICES_PER_DECK: usize = 600;

// Case file

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct StageFile {
    sample_slew_ps: f64,
    full_slews_ps: Vec<f64>,
    arcs: Vec<ArcName>,
    sample: SampleFile,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ArcName {
    pub cell: String,
    pub related: String,
    pub pin: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct SampleFile {
    nets: Vec<String>,
    stages: Vec<NamedStage>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct NamedStage {
    cell: String,
    related: String,
    pin: String,
    net: String,
}

/// What a run covers: the driver arcs, the slews it aims at, and the pairs
/// of arc and net, each marked where the arc must be able to drive the net
#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub arcs: Vec<ArcName>,
    pub targets: Vec<f64>,
    pub pairs: Vec<(usize, String, bool)>,
}

/// The sample, or with `full` every arc on every wire case at the full
/// set's slews
pub fn read_plan(text: &str, full: bool, cases: &[Case]) -> Result<Plan> {
    let file: StageFile = toml::from_str(text).map_err(|e| err!("{e}"))?;
    if file.arcs.is_empty() {
        bail!("no driver arc");
    }
    let known = |net: &str| -> Result<()> {
        if cases.iter().any(|c| c.name == net) { Ok(()) } else { Err(err!("no wire case {net}")) }
    };
    let mut pairs = Vec::new();
    let targets = if full {
        for a in 0..file.arcs.len() {
            pairs.extend(cases.iter().map(|c| (a, c.name.clone(), false)));
        }
        file.full_slews_ps.iter().map(|s| s * PS).collect::<Vec<_>>()
    } else {
        for named in &file.sample.stages {
            known(&named.net)?;
            let wanted = ArcName { cell: named.cell.clone(), related: named.related.clone(), pin: named.pin.clone() };
            let a = file
                .arcs
                .iter()
                .position(|arc| *arc == wanted)
                .ok_or_else(|| err!("the sample names {} {} to {}, which is not among the arcs", named.cell, named.related, named.pin))?;
            pairs.push((a, named.net.clone(), true));
        }
        for net in &file.sample.nets {
            known(net)?;
            for a in 0..file.arcs.len() {
                if !pairs.iter().any(|(b, n, _)| *b == a && n == net) {
                    pairs.push((a, net.clone(), false));
                }
            }
        }
        vec![file.sample_slew_ps * PS]
    };
    if targets.is_empty() || targets.iter().any(|t| !(t.is_finite() && *t > 0.0)) {
        bail!("the input slews {targets:?} s are not all positive");
    }
    Ok(Plan { arcs: file.arcs, targets, pairs })
}

/// The geometric middle of the axis interval that holds `target`, or of the
/// first or last interval where the target lies outside the axis. It never
/// lies on a grid line, so the fit never saw it.
pub fn between_lines(axis: &[f64], target: f64) -> Result<f64> {
    if axis.len() < 2 || axis.windows(2).any(|w| !(w[0] > 0.0 && w[1] > w[0])) {
        bail!("the slew axis {axis:?} is not rising and positive");
    }
    let k = axis.windows(2).position(|w| target < w[1]).unwrap_or(axis.len() - 2);
    Ok((axis[k] * axis[k + 1]).sqrt())
}

// Arcs and nets

/// A driver arc with its tables from the written Liberty
pub struct DriverArc {
    pub name: String,
    pub cell: Cell,
    pub arc: Arc,
    pub ports: Vec<String>,
    pub tables: ArcTables,
    pub edges: Vec<Edge>,
    pub max_transition: f64,
    pub devices: usize,
}

fn short(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)
}

impl DriverArc {
    pub fn new(cell: Cell, related: &str, pin: &str, ports: Vec<String>, devices: usize, liberty: &str) -> Result<DriverArc> {
        let name = format!("{} {related} to {pin}", short(&cell.name));
        let arc = cell
            .arcs
            .iter()
            .find(|a| a.related == related && a.pin == pin && DELAY_KINDS.contains(&a.kind.as_str()))
            .cloned()
            .ok_or_else(|| err!("{name}: the cell file has no such delay arc"))?;
        let mut edges = Vec::new();
        for row in &arc.rows {
            let edge = row_edge(&arc, row).map_err(|e| err!("{name}: {e}"))?;
            if !edges.contains(&edge) {
                edges.push(edge);
            }
        }
        let tables = ArcTables::read(liberty, &cell.name, pin, related, &arc.kind, &edges).map_err(|e| err!("{name}: {e}"))?;
        let max_transition = pin_attribute(liberty, &cell.name, pin, "max_transition").map_err(|e| err!("{name}: {e}"))? * NS;
        for port in cell.pins.iter().map(|p| &p.name) {
            if !ports.contains(port) {
                bail!("{name}: the netlist has no port {port}");
            }
        }
        Ok(DriverArc { name, cell, arc, ports, tables, edges, max_transition, devices })
    }
}

/// A test net with its trees: without pin loads for the reference, with
/// the receivers' Liberty pin loads for our model
pub struct StageNet {
    pub case: Case,
    pub bare: Tree,
    pub rise: Tree,
    pub fall: Tree,
    pub receiver: Receiver,
    pub receiver_devices: usize,
}

impl StageNet {
    pub fn new(case: &Case, network: &crate::net::rc::Network, receiver: Receiver, receiver_devices: usize, liberty: &str) -> Result<StageNet> {
        let name = &case.name;
        let sinks = network.sinks.len();
        let tree = |edge: Option<Edge>| -> Result<Tree> {
            let load = match edge {
                Some(edge) => pin_load(liberty, &case.receiver.cell, &case.receiver.pin, edge)?,
                None => 0.0,
            };
            Tree::from_network(network, name, &vec![load; sinks])
        };
        Ok(StageNet { case: case.clone(), bare: tree(None)?, rise: tree(Some(Edge::Rise))?, fall: tree(Some(Edge::Fall))?, receiver, receiver_devices })
    }

    pub fn loaded(&self, edge: Edge) -> &Tree {
        match edge {
            Edge::Rise => &self.rise,
            Edge::Fall => &self.fall,
        }
    }
}

// Our model

/// Our model of one stage, and the lumped table at the total capacitance
#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    pub driver: Driver,
    pub sinks: Vec<SinkTiming>,
    pub lumped_delay: f64,
    pub lumped_slew: f64,
}

/// Reduction, Ceff and our solver on the full tree, every delay from the
/// driver's input crossing
pub fn predict(name: &str, tables: &ArcTables, tree: &Tree, edge: Edge, slew: f64, levels: &Levels, vdd: f64) -> Result<Prediction> {
    let (_, reduction) = reduce(tree).map_err(|e| err!("{name}: {e}"))?;
    let driver = ceff::effective_capacitance(name, tables, edge, slew, &reduction, levels)?;
    let sinks = ceff::far_end(name, &driver, tree, levels, vdd)?;
    let edge_tables = tables.edge(edge).map_err(|e| err!("{name}: {e}"))?;
    let total = tree.total_cap();
    let lumped_delay = edge_tables.delay.lookup(slew, total).map_err(|e| err!("{name}: {e}"))?;
    let lumped_slew = edge_tables.slew.lookup(slew, total).map_err(|e| err!("{name}: {e}"))?;
    Ok(Prediction { driver, sinks, lumped_delay, lumped_slew })
}

/// One stage of the run: a driver arc's edge on a net at one input slew
#[derive(Debug, Clone)]
pub struct Stage {
    pub name: String,
    pub arc: usize,
    pub net: usize,
    pub edge: Edge,
    pub slew: f64,
    pub target: usize,
    pub prediction: Prediction,
}

fn sense(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

/// The stages of an arc on a net, or why the arc can't drive the net
#[derive(Debug, Clone)]
pub enum Drive {
    Stages(Vec<Stage>),
    Refused(String),
}

/// The stages of an arc on a net at one slew target. The arc is refused
/// where the total capacitance lies past the last load index of an edge,
/// or our model's far-end slew past `max_transition`.
pub fn stages_of(arc: &DriverArc, a: usize, net: &StageNet, n: usize, target: usize, aim: f64, corner: &Corner) -> Result<Drive> {
    let mut stages = Vec::new();
    for &edge in &arc.edges {
        let tree = net.loaded(edge);
        let total = tree.total_cap();
        let last = arc.tables.last_load(edge).map_err(|e| err!("{}: {e}", arc.name))?;
        if total > last {
            return Ok(Drive::Refused(format!("{} C_total {:.2} fF is past the last load index {:.2} fF", sense(edge), total / FF, last / FF)));
        }
        let slew = between_lines(&arc.tables.edge(edge)?.delay.index_1, aim).map_err(|e| err!("{}: {e}", arc.name))?;
        let name = format!("{} {} on {} at {:.1} ps", arc.name, sense(edge), net.case.name, slew / PS);
        let levels = Levels::new(&corner.header, edge)?;
        let prediction = predict(&name, &arc.tables, tree, edge, slew, &levels, corner.vdd)?;
        let far = prediction.sinks.iter().map(|s| s.slew).fold(0.0, f64::max);
        if far > arc.max_transition {
            return Ok(Drive::Refused(format!("{} far-end slew {:.1} ps is past max_transition {:.1} ps", sense(edge), far / PS, arc.max_transition / PS)));
        }
        stages.push(Stage { name, arc: a, net: n, edge, slew, target, prediction });
    }
    Ok(Drive::Stages(stages))
}

// Judging

/// A predicted value's error over the allowed one, positive where the
/// prediction is late or slow
pub fn error_figure(predicted: f64, reference: f64) -> f64 {
    (predicted - reference) / (RELATIVE * reference.abs()).max(FLOOR)
}

/// Signed figures of one model on one stage, each the largest in size:
/// the driver pin's delay, and the far-end delay and slew over the sinks
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Errors {
    pub pin: f64,
    pub delay: f64,
    pub slew: f64,
}

impl Errors {
    /// Every figure within the bound
    pub fn within(&self) -> bool {
        [self.pin, self.delay, self.slew].iter().all(|f| f.abs() <= 1.0)
    }
}

/// The largest figure in size, with its sign. A value that can't be judged
/// fails with its label.
fn largest(figures: &[(String, f64)]) -> Result<f64> {
    let mut worst: Option<f64> = None;
    for (label, figure) in figures {
        if !figure.is_finite() {
            bail!("{label} can't be judged ({figure})");
        }
        if worst.is_none_or(|w| figure.abs() > w.abs()) {
            worst = Some(*figure);
        }
    }
    worst.ok_or_else(|| err!("nothing to judge"))
}

/// Errors of a model against the reference, which must time the same
/// sinks in the same order
pub fn judge(name: &str, pin: f64, sinks: &[SinkTiming], reference: &Measured) -> Result<Errors> {
    let names = |timings: &[SinkTiming]| timings.iter().map(|t| t.sink.clone()).collect::<Vec<_>>();
    if names(sinks) != names(&reference.sinks) {
        bail!("{name}: the model gives sinks {:?}, ngspice {:?}", names(sinks), names(&reference.sinks));
    }
    let mut delays = Vec::new();
    let mut slews = Vec::new();
    for (predicted, measured) in sinks.iter().zip(&reference.sinks) {
        let at = |what: &str| format!("{name}: sink {} {what}", predicted.sink);
        delays.push((at("delay"), error_figure(predicted.delay, measured.delay)));
        slews.push((at("slew"), error_figure(predicted.slew, measured.slew)));
    }
    Ok(Errors {
        pin: largest(&[(format!("{name}: driver pin delay"), error_figure(pin, reference.pin_delay))])?,
        delay: largest(&delays)?,
        slew: largest(&slews)?,
    })
}

/// A stage with its reference and the errors of our model, the played-back
/// model and the lumped table
#[derive(Debug, Clone)]
pub struct Judged {
    pub stage: usize,
    pub reference: Measured,
    pub played_pin: f64,
    pub played: Vec<SinkTiming>,
    pub ours: Errors,
    pub played_errors: Errors,
    pub lumped: Errors,
}

/// The worst figure of a run and where it is
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub stage: String,
    pub what: &'static str,
    pub figure: f64,
}

/// The stage figure: the largest far-end delay or slew figure of our model
/// in size. A figure that is not finite fails with its stage.
pub fn worst_far_end(entries: &[(&str, Errors)]) -> Result<Worst> {
    pick(entries.iter().flat_map(|(stage, e)| [(*stage, "far-end delay", e.delay), (*stage, "far-end slew", e.slew)]))
}

/// The driver-pin figure: the largest driver-pin delay figure in size
pub fn worst_pin(entries: &[(&str, Errors)]) -> Result<Worst> {
    pick(entries.iter().map(|(stage, e)| (*stage, "driver-pin delay", e.pin)))
}

fn pick<'a>(figures: impl Iterator<Item = (&'a str, &'static str, f64)>) -> Result<Worst> {
    let mut worst: Option<Worst> = None;
    for (stage, what, figure) in figures {
        if !figure.is_finite() {
            bail!("{stage}: the {what} figure is {figure}");
        }
        if worst.as_ref().is_none_or(|w| figure.abs() > w.figure) {
            worst = Some(Worst { stage: stage.to_string(), what, figure: figure.abs() });
        }
    }
    worst.ok_or_else(|| err!("the stage bench judged no stage"))
}

// Run

pub struct Setup<'a> {
    pub corner: &'a Corner,
    pub liberty: &'a str,
    pub cells: PathBuf,
    pub wires: PathBuf,
    pub decks: PathBuf,
    pub refs: PathBuf,
    pub sources: Sources,
    pub runner: &'a Runner,
    /// stage keys that the pending list holds as misses of our model
    pub listed: std::collections::BTreeSet<String>,
}

pub struct Outcome {
    pub arcs: Vec<DriverArc>,
    pub nets: Vec<StageNet>,
    pub targets: Vec<f64>,
    pub stages: Vec<Stage>,
    pub judged: Vec<Judged>,
    /// whether each judged stage is a listed miss, left out of the figures
    pub listed: Vec<bool>,
    /// listed misses of the run that meet the bound
    pub listed_passing: Vec<String>,
    pub skipped: Vec<String>,
    pub stage: Worst,
    pub driver_pin: Worst,
    pub decks_run: usize,
    pub decks_reused: usize,
}

/// Ports of a cell's netlist, and its transistors
fn netlist_of(sources: &Sources, cell: &str) -> Result<(Vec<String>, usize)> {
    let path = sources.netlists.get(cell).ok_or_else(|| err!("no netlist of {cell}"))?;
    let text = reference::expanded(path).map_err(|e| err!("{cell}: {e}"))?;
    let ports = crate::extract::subckt_ports(&text, cell).map_err(|e| err!("{}: {e}", path.display()))?;
    let devices = text.lines().filter(|line| line.starts_with(['X', 'x', 'M', 'm'])).count();
    Ok((ports, devices))
}

fn load_cell(folder: &Path, name: &str) -> Result<Cell> {
    Cell::load(&folder.join(format!("{name}.toml")))
}

/// The arcs and nets of a plan, and its stages, each arc on each net that
/// it can drive. `skipped` names the pairs refused.
pub struct Planned {
    pub arcs: Vec<DriverArc>,
    pub nets: Vec<StageNet>,
    pub stages: Vec<Stage>,
    pub skipped: Vec<String>,
}

pub fn plan_stages(setup: &Setup, plan: &Plan, cases: &[Case]) -> Result<Planned> {
    let mut arcs = Vec::new();
    for name in &plan.arcs {
        let cell = load_cell(&setup.cells, &name.cell)?;
        let (ports, devices) = netlist_of(&setup.sources, &name.cell)?;
        arcs.push(DriverArc::new(cell, &name.related, &name.pin, ports, devices, setup.liberty)?);
    }
    let mut nets: Vec<StageNet> = Vec::new();
    let mut receivers: BTreeMap<(String, String), (Receiver, usize)> = BTreeMap::new();
    for (_, net, _) in &plan.pairs {
        if nets.iter().any(|n| &n.case.name == net) {
            continue;
        }
        let case = cases.iter().find(|c| &c.name == net).ok_or_else(|| err!("no wire case {net}"))?;
        let key = (case.receiver.cell.clone(), case.receiver.pin.clone());
        if !receivers.contains_key(&key) {
            let cell = load_cell(&setup.cells, &key.0)?;
            let (ports, devices) = netlist_of(&setup.sources, &key.0)?;
            receivers.insert(key.clone(), (Receiver::new(&cell, &key.1, &ports)?, devices));
        }
        let network = crate::studies::reduction::read_net(case, &setup.wires)?;
        let (receiver, devices) = receivers[&key].clone();
        nets.push(StageNet::new(case, &network, receiver, devices, setup.liberty)?);
    }

    let jobs: Vec<(usize, usize, bool, usize)> = plan
        .pairs
        .iter()
        .flat_map(|(a, net, must)| {
            let n = nets.iter().position(|x| &x.case.name == net).expect("every net loaded above");
            (0..plan.targets.len()).map(move |t| (*a, n, *must, t))
        })
        .collect();
    let pool = rayon::ThreadPoolBuilder::new().num_threads(setup.runner.workers).build().map_err(|e| err!("no worker pool: {e}"))?;
    let found: Vec<Result<Drive>> = pool.install(|| {
        jobs.par_iter().map(|&(a, n, _, t)| stages_of(&arcs[a], a, &nets[n], n, t, plan.targets[t], setup.corner)).collect()
    });
    let mut stages = Vec::new();
    let mut skipped = Vec::new();
    for (&(a, n, must, t), result) in jobs.iter().zip(found) {
        match result? {
            Drive::Stages(list) => stages.extend(list),
            Drive::Refused(reason) => {
                let what = format!("{} on {} aiming at {:.0} ps: {reason}", arcs[a].name, nets[n].case.name, plan.targets[t] / PS);
                if must {
                    bail!("{what}, and the sample needs this stage");
                }
                skipped.push(what);
            }
        }
    }
    if stages.is_empty() {
        bail!("no arc of the plan can drive any of its nets");
    }
    Ok(Planned { arcs, nets, stages, skipped })
}

/// Stages of one arc and slew target, by index, in the order they came
fn arc_groups(stages: &[Stage]) -> Vec<(usize, usize, Vec<usize>)> {
    let mut groups: Vec<(usize, usize, Vec<usize>)> = Vec::new();
    for (s, stage) in stages.iter().enumerate() {
        match groups.iter_mut().find(|(a, t, _)| *a == stage.arc && *t == stage.target) {
            Some((_, _, members)) => members.push(s),
            None => groups.push((stage.arc, stage.target, vec![s])),
        }
    }
    groups
}

/// The instances of one arc on `nets`, each a net and a row variant,
/// packed in order into decks of at most `DEVICES_PER_DECK` transistors
fn pack(arc: &DriverArc, nets: &[&StageNet], indices: &[usize]) -> Vec<Vec<(usize, usize, usize)>> {
    let mut decks: Vec<Vec<(usize, usize, usize)>> = Vec::new();
    let mut filled = 0;
    for (net, &n) in nets.iter().zip(indices) {
        let devices = arc.devices + net.bare.sinks.len() * net.receiver_devices;
        for (row, variant) in reference::variants(&arc.arc) {
            match decks.last_mut() {
                Some(deck) if filled + devices <= DEVICES_PER_DECK => {
                    deck.push((n, row, variant));
                    filled += devices;
                }
                _ => {
                    decks.push(vec![(n, row, variant)]);
                    filled = devices;
                }
            }
        }
    }
    decks
}

/// The played-back model of a group: each stage's ramp behind `Rd` into
/// the tree our solver uses, with the driver pin timed as a sink
fn played_deck(name: &str, stages: &[&Stage], nets: &[StageNet], corner: &Corner) -> Result<Deck> {
    let trees: Vec<Tree> = stages
        .iter()
        .enumerate()
        .map(|(k, stage)| {
            let mut tree = nets[stage.net].loaded(stage.edge).clone();
            tree.name = format!("s{k}_{}", tree.name);
            tree.sinks.insert(0, (PIN_SINK.to_string(), 0));
            tree
        })
        .collect();
    let cases: Vec<Played> = stages
        .iter()
        .zip(&trees)
        .map(|(stage, tree)| {
            let (source, zero) = stage.prediction.driver.ramp.source(corner.vdd);
            Played { tree, source, zero, receivers: &[] }
        })
        .collect();
    write_sources(name, &format!("ustrip stage bench, played-back model: {name}"), &cases, &corner.header)
}

/// The name the played-back deck times the driver pin under
const PIN_SINK: &str = "driver pin";

/// Runs the plan: our model, the reference decks (from `refs` where a kept
/// output still reads) and the played-back decks, and judges every stage
pub fn run(setup: &Setup, plan: &Plan, cases: &[Case]) -> Result<Outcome> {
    let corner = setup.corner;
    let Planned { arcs, nets, stages, skipped } = plan_stages(setup, plan, cases)?;
    for line in &skipped {
        eprintln!("not driven: {line}");
    }
    eprintln!("stage bench: {} stages of {} arcs on {} nets", stages.len(), arcs.len(), nets.len());

    // Decks: the reference of each arc and slew target in parts, and one
    // played-back deck of its stages
    let template = load_template(&setup.decks, "stage.sp")?;
    let placed: Vec<Placed> = nets.iter().map(|net| Placed { tree: &net.bare, receiver: &net.receiver }).collect();
    let groups = arc_groups(&stages);
    let mut references: Vec<(usize, ReferenceDeck)> = Vec::new();
    let mut played = Vec::with_capacity(groups.len());
    for (g, (a, _, members)) in groups.iter().enumerate() {
        let arc = &arcs[*a];
        let mut slews = Vec::new();
        for &edge in &arc.edges {
            let s = members.iter().find(|&&s| stages[s].edge == edge).ok_or_else(|| err!("{}: no {} stage", arc.name, sense(edge)))?;
            slews.push((edge, stages[*s].slew));
        }
        let name = format!("{} at {}", arc.name, slew_text(&slews));
        let mut indices: Vec<usize> = Vec::new();
        for &s in members {
            if !indices.contains(&stages[s].net) {
                indices.push(stages[s].net);
            }
        }
        let group_nets: Vec<&StageNet> = indices.iter().map(|&n| &nets[n]).collect();
        let parts = pack(arc, &group_nets, &indices);
        let driver = DriverCell { cell: &arc.cell, arc: &arc.arc, ports: &arc.ports };
        for (p, wanted) in parts.iter().enumerate() {
            let part = if parts.len() > 1 { format!("{name} part {} of {}", p + 1, parts.len()) } else { name.clone() };
            references.push((g, reference::write(&part, &driver, &placed, wanted, &slews, &setup.sources, corner, &template)?));
        }
        let group_stages: Vec<&Stage> = members.iter().map(|&s| &stages[s]).collect();
        played.push(played_deck(&name, &group_stages, &nets, corner)?);
    }

    // Simulations: the references that are not kept, and every played-back deck
    let mut measured: Vec<Option<Vec<Measured>>> = references.iter().map(|(_, deck)| deck.cached(&setup.refs)).collect();
    let missing: Vec<usize> = (0..references.len()).filter(|&d| measured[d].is_none()).collect();
    let mut jobs: Vec<Job> = missing
        .iter()
        .map(|&d| {
            let deck = &references[d].1;
            Job { name: format!("reference {}", deck.name), deck: deck.text.clone(), points: deck.points() }
        })
        .collect();
    jobs.extend(played.iter().map(|deck| Job { name: format!("played back {}", deck.name), deck: deck.text.clone(), points: deck.points() }));
    eprintln!("{} reference decks kept in {}, {} to simulate, {} played-back decks", references.len() - missing.len(), setup.refs.display(), missing.len(), played.len());
    let mut outputs = setup.runner.run(&jobs).into_iter();
    let mut failures = Vec::new();
    for &d in &missing {
        let deck = &references[d].1;
        let output = outputs.next().expect("one output a job");
        match output.and_then(|o| deck.read(&o).and_then(|m| deck.keep(&setup.refs, &o).map(|_| m))) {
            Ok(m) => measured[d] = Some(m),
            Err(e) => failures.push(e.0),
        }
    }
    let mut played_timings: BTreeMap<usize, (f64, Vec<SinkTiming>)> = BTreeMap::new();
    for ((_, _, members), deck) in groups.iter().zip(&played) {
        let output = outputs.next().expect("one output a job");
        match output.and_then(|o| deck.read_output(&o)) {
            Ok(timings) => {
                for (&s, mut list) in members.iter().zip(timings) {
                    let pin = list.remove(0);
                    played_timings.insert(s, (pin.delay, list));
                }
            }
            Err(e) => failures.push(e.0),
        }
    }
    if !failures.is_empty() {
        bail!("{}", failures.join("\n"));
    }

    // Judging
    let mut judged = Vec::with_capacity(stages.len());
    for (g, (_, _, members)) in groups.iter().enumerate() {
        let list: Vec<&Measured> = references
            .iter()
            .zip(&measured)
            .filter(|((group, _), _)| *group == g)
            .flat_map(|(_, m)| m.as_ref().expect("every reference read above"))
            .collect();
        for &s in members {
            let stage = &stages[s];
            let reference = reference::slowest_at_pin(&list, stage.net, stage.edge).map_err(|e| err!("{}: {e}", stage.name))?;
            let prediction = &stage.prediction;
            let (played_pin, played_sinks) = played_timings.remove(&s).ok_or_else(|| err!("{}: the played-back deck gave nothing", stage.name))?;
            let lumped_sinks: Vec<SinkTiming> = prediction
                .sinks
                .iter()
                .map(|sink| SinkTiming { sink: sink.sink.clone(), delay: prediction.lumped_delay, slew: prediction.lumped_slew })
                .collect();
            judged.push(Judged {
                stage: s,
                ours: judge(&stage.name, prediction.driver.pin_delay, &prediction.sinks, &reference)?,
                played_errors: judge(&format!("{} played back", stage.name), played_pin, &played_sinks, &reference)?,
                lumped: judge(&format!("{} lumped", stage.name), prediction.lumped_delay, &lumped_sinks, &reference)?,
                reference,
                played_pin,
                played: played_sinks,
            });
        }
    }
    judged.sort_by_key(|j| j.stage);

    // Listed misses are printed and left out of the two figures
    let keys: Vec<String> = judged.iter().map(|j| stage_key(&arcs, &nets, &plan.targets, &stages[j.stage])).collect();
    let passes: Vec<bool> = judged.iter().map(|j| j.ours.within()).collect();
    let known = |key: &str| {
        let parts: Vec<&str> = key.split('/').collect();
        plan.arcs.iter().any(|a| short(&a.cell) == parts[0] && a.related == parts[1] && a.pin == parts[2]) && cases.iter().any(|c| c.name == parts[4])
    };
    let (listed, listed_passing) = misses::split(&keys, &passes, &setup.listed, known)?;
    for key in &listed_passing {
        eprintln!("listed miss {}{key} meets the bound in this run, so its row must go", misses::PREFIX);
    }
    for (j, key) in judged.iter().zip(&keys).filter(|(_, k)| setup.listed.contains(*k)) {
        eprintln!("listed miss {}{key}: driver pin {:+.3}, far-end delay {:+.3}, far-end slew {:+.3}", misses::PREFIX, j.ours.pin, j.ours.delay, j.ours.slew);
    }
    let entries: Vec<(&str, Errors)> = judged
        .iter()
        .zip(&listed)
        .filter(|(_, listed)| !**listed)
        .map(|(j, _)| (stages[j.stage].name.as_str(), j.ours))
        .collect();
    let stage = worst_far_end(&entries)?;
    let driver_pin = worst_pin(&entries)?;
    Ok(Outcome {
        arcs,
        nets,
        targets: plan.targets.clone(),
        stages,
        judged,
        listed,
        listed_passing,
        skipped,
        stage,
        driver_pin,
        decks_run: missing.len(),
        decks_reused: references.len() - missing.len(),
    })
}

/// The pending-list key of a stage
pub fn stage_key(arcs: &[DriverArc], nets: &[StageNet], targets: &[f64], stage: &Stage) -> String {
    let arc = &arcs[stage.arc];
    misses::key(short(&arc.cell.name), &arc.arc.related, &arc.arc.pin, stage.edge, &nets[stage.net].case.name, targets[stage.target])
}

// Receiver loads

/// The loads of a receiver pin that the report compares: the Liberty pin
/// capacitance of the edge (our model), C1 alone, C2 alone, and C1 until
/// the input's delay threshold with C2 after it
pub const LOADS: [&str; 4] = ["pin capacitance", "C1 alone", "C2 alone", "C1 then C2"];

/// The far-end errors of every load on one stage, in the order of `LOADS`,
/// and the receiver's C1 and C2 for the edge
#[derive(Debug, Clone, PartialEq)]
pub struct LoadErrors {
    pub stage: usize,
    pub pin_load: f64,
    pub c1: f64,
    pub c2: f64,
    pub errors: [Errors; 4],
}

/// Our solver on `tree` with `receivers`, driven by the stage's fitted
/// ramp, every delay from the driver's input crossing
fn solved(name: &str, driver: &Driver, tree: &Tree, receivers: &[solver::Receiver], levels: &Levels, vdd: f64) -> Result<Vec<SinkTiming>> {
    let (source, origin) = driver.ramp.source(vdd);
    let solution = solver::solve_loaded(tree, &source, levels, receivers).map_err(|e| err!("{name}: {e}"))?;
    let shift = source.input_crossing(levels) - origin;
    Ok(solution.sinks.into_iter().map(|sink| SinkTiming { delay: sink.delay + shift, ..sink }).collect())
}

/// The stage's sinks with each load of `LOADS` past the first, the driver
/// as our model fits it with the pin capacitance, so that only the load at
/// the sinks differs
pub fn receiver_loads(stage: &Stage, net: &StageNet, c1: f64, c2: f64, levels: &Levels, vdd: f64) -> Result<[Vec<SinkTiming>; 3]> {
    let driver = &stage.prediction.driver;
    let single = |load: f64| -> Result<Vec<SinkTiming>> {
        let mut tree = net.bare.clone();
        for &(_, node) in &net.bare.sinks {
            tree.cap[node] += load;
        }
        solved(&stage.name, driver, &tree, &[], levels, vdd)
    };
    let receivers: Vec<solver::Receiver> = net.bare.sinks.iter().map(|&(_, node)| solver::Receiver { node, before: c1, after: c2 }).collect();
    Ok([single(c1)?, single(c2)?, solved(&stage.name, driver, &net.bare, &receivers, levels, vdd)?])
}

/// Every stage on a tree judged with each load of `LOADS`. The receivers'
/// C1 and C2 come from the Liberty's `receiver_capacitance`, which must be
/// there.
pub fn receiver_study(outcome: &Outcome, liberty: &str, corner: &Corner) -> Result<Vec<LoadErrors>> {
    let mut study = Vec::new();
    for judged in &outcome.judged {
        let stage = &outcome.stages[judged.stage];
        let net = &outcome.nets[stage.net];
        if net.case.branch.is_none() {
            continue;
        }
        let (c1, c2) = receiver_capacitance(liberty, &net.case.receiver.cell, &net.case.receiver.pin, stage.edge).map_err(|e| err!("{}: {e}", stage.name))?;
        let levels = Levels::new(&corner.header, stage.edge)?;
        let [first, second, both] = receiver_loads(stage, net, c1, c2, &levels, corner.vdd)?;
        let pin = stage.prediction.driver.pin_delay;
        let reference = &judged.reference;
        let sink = net.bare.sinks[0].1;
        study.push(LoadErrors {
            stage: judged.stage,
            pin_load: net.loaded(stage.edge).cap[sink] - net.bare.cap[sink],
            c1,
            c2,
            errors: [
                judged.ours,
                judge(&format!("{} with C1", stage.name), pin, &first, reference)?,
                judge(&format!("{} with C2", stage.name), pin, &second, reference)?,
                judge(&format!("{} with C1 then C2", stage.name), pin, &both, reference)?,
            ],
        });
    }
    if study.is_empty() {
        bail!("no stage of the run lies on a tree, so the receiver loads can't be compared");
    }
    Ok(study)
}

fn slew_text(slews: &[(Edge, f64)]) -> String {
    slews.iter().map(|(edge, slew)| format!("{} {:.1} ps", sense(*edge), slew / PS)).collect::<Vec<_>>().join(", ")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ceff::EdgeTables;
    use crate::kit::test_header;
    use crate::table::Table2;

    fn cases() -> Vec<Case> {
        crate::layout::parse_cases(
            "[straight]\nlayers = [\"met1\", \"met2\"]\nwidth_factors = [1]\nlengths_um = [20, 2000]\n\
             driver = { cell = \"inv\", pin = \"Y\" }\nreceiver = { cell = \"inv\", pin = \"A\" }\n\
             [[tree]]\nname = \"cg_trunk_16\"\ntrunk_layer = \"met3\"\nbranch_layer = \"met2\"\ntrunk_um = 1000\nbranch_um = 10\n\
             sinks = 16\nshielded = true\ndriver = { cell = \"inv\", pin = \"Y\" }\nreceiver = { cell = \"inv\", pin = \"A\" }\n",
        )
        .unwrap()
    }

    #[test]
    fn the_committed_plan_reads() {
        let all = crate::layout::parse_cases(include_str!("../../../tests/cases/wires.toml")).unwrap();
        let plan = read_plan(include_str!("../../../tests/cases/stage.toml"), false, &all).unwrap();
        assert_eq!(plan.arcs.len(), 11);
        assert_eq!(plan.targets, vec![100.0 * PS]);
        assert_eq!(plan.pairs.iter().filter(|p| p.2).count(), 2);
        assert_eq!(plan.pairs.len(), 2 + 11 * 6);
        let full = read_plan(include_str!("../../../tests/cases/stage.toml"), true, &all).unwrap();
        assert_eq!(full.pairs.len(), 11 * all.len());
        assert_eq!(full.targets.len(), 2);
        assert!(full.pairs.iter().all(|p| !p.2));
    }

    #[test]
    fn a_plan_naming_an_unknown_net_or_arc_fails() {
        let text = "sample_slew_ps = 100\nfull_slews_ps = [30]\n\
                    arcs = [{ cell = \"c\", related = \"A\", pin = \"Y\" }]\n\
                    [sample]\nnets = [\"m1_min_20_open\"]\n\
                    stages = [{ cell = \"c\", related = \"A\", pin = \"Y\", net = \"m2_min_2000_shielded\" }]\n";
        let plan = read_plan(text, false, &cases()).unwrap();
        assert_eq!(plan.pairs, vec![(0, "m2_min_2000_shielded".to_string(), true), (0, "m1_min_20_open".to_string(), false)]);
        assert!(read_plan(&text.replace("m1_min_20_open", "m9_none"), false, &cases()).unwrap_err().0.contains("m9_none"));
        assert!(read_plan(&text.replace("net = \"m2", "net = \"m7"), false, &cases()).is_err());
        assert!(read_plan(&text.replace("related = \"A\", pin = \"Y\", net", "related = \"B\", pin = \"Y\", net"), false, &cases()).unwrap_err().0.contains("not among the arcs"));
        assert!(read_plan(&text.replace("sample_slew_ps = 100", "sample_slew_ps = -1"), false, &cases()).is_err());
        assert!(read_plan(&text.replace("full_slews_ps = [30]", "full_slews_ps = []"), true, &cases()).is_err());
    }

    #[test]
    fn an_input_slew_lies_between_grid_lines_even_in_the_last_interval() {
        let axis = [5.0 * PS, 20.0 * PS, 80.0 * PS, 320.0 * PS];
        assert!((between_lines(&axis, 50.0 * PS).unwrap() - 40.0 * PS).abs() < 1e-18);
        // on a grid line, the interval above it
        assert!((between_lines(&axis, 20.0 * PS).unwrap() - 40.0 * PS).abs() < 1e-18);
        assert!((between_lines(&axis, 1.0 * PS).unwrap() - 10.0 * PS).abs() < 1e-18);
        assert!((between_lines(&axis, 1.0).unwrap() - 160.0 * PS).abs() < 1e-18);
        for target in [1e-13, 5e-12, 7e-12, 2e-11, 1e-10, 3.2e-10, 1.0] {
            let slew = between_lines(&axis, target).unwrap();
            assert!(!axis.contains(&slew) && slew > axis[0] && slew < axis[3]);
        }
        assert!(between_lines(&axis[..1], 1e-11).is_err());
        assert!(between_lines(&[2e-11, 1e-11], 1e-11).is_err());
    }

    fn timing(sink: &str, delay: f64, slew: f64) -> SinkTiming {
        SinkTiming { sink: sink.into(), delay: delay * PS, slew: slew * PS }
    }

    fn measured(pin: f64, sinks: &[(f64, f64)]) -> Measured {
        let sinks = sinks.iter().enumerate().map(|(k, &(d, s))| timing(&format!("r{k}"), d, s)).collect();
        Measured { net: 0, edge: Edge::Rise, row: 0, variant: 0, pin_delay: pin * PS, sinks }
    }

    #[test]
    fn the_figure_is_inside_at_five_percent_or_two_picoseconds_and_past_just_beyond() {
        // 5 % of 100 ps
        assert!(error_figure(104.99 * PS, 100.0 * PS) <= 1.0 && error_figure(105.01 * PS, 100.0 * PS) > 1.0);
        assert!(error_figure(95.01 * PS, 100.0 * PS) >= -1.0 && error_figure(94.99 * PS, 100.0 * PS) < -1.0);
        // 2 ps on a 30 ps delay, where 5 % is less
        assert!(error_figure(31.99 * PS, 30.0 * PS) <= 1.0 && error_figure(32.01 * PS, 30.0 * PS) > 1.0);
        // a negative reference delay takes its size
        assert!((error_figure(-104.0 * PS, -100.0 * PS) + 0.8).abs() < 1e-9);
    }

    #[test]
    fn judging_keeps_the_sign_of_the_largest_sink_error() {
        let reference = measured(100.0, &[(200.0, 80.0), (300.0, 90.0)]);
        let errors = judge("s", 103.0 * PS, &[timing("r0", 190.0, 81.0), timing("r1", 306.0, 90.0)], &reference).unwrap();
        assert!((errors.pin - 0.6).abs() < 1e-9);
        assert!((errors.delay + 1.0).abs() < 1e-9, "{errors:?}");
        assert!((errors.slew - 0.25).abs() < 1e-9);

        let swapped = [timing("r1", 306.0, 90.0), timing("r0", 190.0, 81.0)];
        assert!(judge("s", 103.0 * PS, &swapped, &reference).unwrap_err().0.starts_with("s: the model gives sinks"));
        let garbled = [timing("r0", f64::NAN, 81.0), timing("r1", 306.0, 90.0)];
        assert!(judge("s", 103.0 * PS, &garbled, &reference).unwrap_err().0.contains("s: sink r0 delay"));
        assert!(judge("s", f64::INFINITY, &[timing("r0", 190.0, 81.0), timing("r1", 306.0, 90.0)], &reference).unwrap_err().0.contains("driver pin"));
    }

    fn errors(pin: f64, delay: f64, slew: f64) -> Errors {
        Errors { pin, delay, slew }
    }

    #[test]
    fn the_worst_stage_is_the_largest_figure_in_either_order() {
        let a = ("a", errors(0.9, 0.3, -0.7));
        let b = ("b", errors(-0.2, -0.8, 0.1));
        for list in [[a, b], [b, a]] {
            let far = worst_far_end(&list).unwrap();
            assert_eq!((far.stage.as_str(), far.what), ("b", "far-end delay"));
            assert!((far.figure - 0.8).abs() < 1e-12);
            let pin = worst_pin(&list).unwrap();
            assert_eq!(pin.stage, "a");
            assert!((pin.figure - 0.9).abs() < 1e-12);
        }
        assert_eq!(worst_far_end(&[a]).unwrap().what, "far-end slew");
        let broken = ("broken", errors(0.1, f64::NAN, 0.1));
        for list in [[a, broken], [broken, a]] {
            assert!(worst_far_end(&list).unwrap_err().0.starts_with("broken: the far-end delay figure"));
        }
        assert!(worst_pin(&[]).is_err());
    }

    /// Tables whose output slew rises with load faster than a lumped RC
    /// behind the slope's resistance allows, so that no ramp fits
    fn steep_tables() -> ArcTables {
        let slews = vec![10.0 * PS, 100.0 * PS];
        let loads = vec![1.0 * FF, 100.0 * FF];
        let delay = Table2::new(slews.clone(), loads.clone(), vec![vec![10.0 * PS, 90.0 * PS], vec![30.0 * PS, 110.0 * PS]]).unwrap();
        let slew = Table2::new(slews, loads, vec![vec![0.5 * PS, 200.0 * PS], vec![0.5 * PS, 200.0 * PS]]).unwrap();
        ArcTables { rise: Some(EdgeTables { delay, slew }), fall: None }
    }

    #[test]
    fn a_flagged_stage_runs_through_the_solver_and_the_played_back_deck_and_prints_its_figures() {
        let header = test_header("tt");
        let levels = Levels::new(&header, Edge::Rise).unwrap();
        let tree = Tree::single_rc("flat", 50.0, 50.0 * FF);
        let prediction = predict("flat", &steep_tables(), &tree, Edge::Rise, 40.0 * PS, &levels, 1.8).unwrap();
        let ramp = prediction.driver.ramp;
        assert!(ramp.flagged && ramp.dt == 0.0, "{ramp:?}");
        assert!(prediction.sinks.iter().all(|s| s.delay.is_finite() && s.slew > 0.0));

        // The played-back deck takes the flagged ramp as a step
        let (source, zero) = ramp.source(1.8);
        let mut timed = tree.clone();
        timed.sinks.insert(0, (PIN_SINK.to_string(), 0));
        let deck = write_sources("flat", "ustrip stage bench, played-back model: flat", &[Played { tree: &timed, source, zero, receivers: &[] }], &header).unwrap();
        assert!(deck.text.contains(" dc ") && deck.text.contains(" uic"));

        let reference = Measured { net: 0, edge: Edge::Rise, row: 0, variant: 0, pin_delay: prediction.driver.pin_delay * 1.02, sinks: prediction.sinks.clone() };
        let ours = judge("flat", prediction.driver.pin_delay, &prediction.sinks, &reference).unwrap();
        assert!(ours.pin < 0.0 && ours.delay == 0.0);
        let stage = Stage { name: "flat".into(), arc: 0, net: 0, edge: Edge::Rise, slew: 40.0 * PS, target: 0, prediction: prediction.clone() };
        let judged = Judged { stage: 0, reference, played_pin: 0.0, played: vec![], ours, played_errors: ours, lumped: ours };
        let row = report::stage_row("steep A to Y", "flat", &stage, &judged);
        assert!(row.starts_with("| steep A to Y | rise | flat | 40.0 |") && row.contains(" | 0.0 | flagged | "), "{row}");
    }

    fn gentle_tables() -> ArcTables {
        let slews = vec![10.0 * PS, 100.0 * PS];
        let loads = vec![1.0 * FF, 100.0 * FF];
        let delay = Table2::new(slews.clone(), loads.clone(), vec![vec![10.0 * PS, 90.0 * PS], vec![30.0 * PS, 110.0 * PS]]).unwrap();
        let slew = Table2::new(slews, loads, vec![vec![5.0 * PS, 200.0 * PS], vec![8.0 * PS, 210.0 * PS]]).unwrap();
        ArcTables { rise: Some(EdgeTables { delay, slew }), fall: None }
    }

    fn gentle_arc(max_transition: f64) -> DriverArc {
        let cell = Cell::parse(include_str!("../../../cells/sky130_fd_sc_hd__clkinv_2.toml")).unwrap();
        let arc = cell.arcs[0].clone();
        DriverArc { name: "gentle A to Y".into(), cell, arc, ports: vec![], tables: gentle_tables(), edges: vec![Edge::Rise], max_transition, devices: 5 }
    }

    fn net_of(cap: f64) -> StageNet {
        let case = cases().remove(0);
        let tree = Tree::single_rc(&case.name, 100.0, cap);
        let receiver = Receiver { cell: "inv".into(), pin: "A".into(), ports: vec![], sides: BTreeMap::new() };
        StageNet { case, bare: tree.clone(), rise: tree.clone(), fall: tree, receiver, receiver_devices: 5 }
    }

    fn corner() -> Corner {
        Corner { name: "tt".into(), section: "tt".into(), vdd: 1.8, temp: 25.0, header: test_header("tt"), models: PathBuf::new() }
    }

    #[test]
    fn an_arc_drives_a_net_up_to_its_last_load_and_its_max_transition() {
        let corner = corner();
        let arc = gentle_arc(3.0 * NS);
        let drives = |net: &StageNet, arc: &DriverArc| stages_of(arc, 0, net, 0, 0, 50.0 * PS, &corner).unwrap();
        let Drive::Stages(stages) = drives(&net_of(99.99 * FF), &arc) else { panic!("99.99 fF is inside the load axis") };
        assert_eq!(stages.len(), 1);
        assert!((stages[0].slew - (10.0 * PS * 100.0 * PS).sqrt()).abs() < 1e-18, "the middle of the only interval");
        let Drive::Refused(reason) = drives(&net_of(100.01 * FF), &arc) else { panic!("100.01 fF is past the load axis") };
        assert!(reason.contains("past the last load index"), "{reason}");

        let far = stages[0].prediction.sinks[0].slew;
        assert!(matches!(drives(&net_of(99.99 * FF), &gentle_arc(far * 1.001)), Drive::Stages(_)));
        let Drive::Refused(reason) = drives(&net_of(99.99 * FF), &gentle_arc(far * 0.999)) else { panic!("the slew is past max_transition") };
        assert!(reason.contains("past max_transition"), "{reason}");
    }

    #[test]
    fn instances_are_packed_by_transistors_and_a_large_one_stands_alone() {
        let mut arc = gentle_arc(3.0 * NS);
        arc.devices = 34;
        let mut trunk = net_of(10.0 * FF);
        trunk.bare.sinks = (0..16).map(|k| (format!("r{k}"), 1)).collect();
        trunk.receiver_devices = 34;
        let small = net_of(10.0 * FF);
        // 34 + 16 x 34 = 578 for a trunk instance, 39 for a small one, two rows each
        let decks = pack(&arc, &[&small, &trunk, &small], &[4, 7, 9]);
        assert_eq!(decks, vec![vec![(4, 0, 0), (4, 1, 0)], vec![(7, 0, 0)], vec![(7, 1, 0)], vec![(9, 0, 0), (9, 1, 0)]]);
        let eight: Vec<&StageNet> = std::iter::repeat_n(&small, 8).collect();
        let sizes: Vec<usize> = pack(&arc, &eight, &[0; 8]).iter().map(Vec::len).collect();
        assert_eq!(sizes, vec![DEVICES_PER_DECK / 39, 16 - DEVICES_PER_DECK / 39]);
    }

    #[test]
    fn every_receiver_load_gives_the_model_back_when_c1_and_c2_are_its_pin_load() {
        let header = test_header("tt");
        let levels = Levels::new(&header, Edge::Rise).unwrap();
        let pin_load = 5.0 * FF;
        let mut net = net_of(40.0 * FF);
        let sink = net.bare.sinks[0].1;
        net.rise.cap[sink] += pin_load;
        let prediction = predict("n", &gentle_tables(), &net.rise, Edge::Rise, 30.0 * PS, &levels, 1.8).unwrap();
        let stage = Stage { name: "n".into(), arc: 0, net: 0, edge: Edge::Rise, slew: 30.0 * PS, target: 0, prediction };
        for timings in receiver_loads(&stage, &net, pin_load, pin_load, &levels, 1.8).unwrap() {
            let (ours, theirs) = (&stage.prediction.sinks[0], &timings[0]);
            assert!((ours.delay - theirs.delay).abs() < 1e-15 && (ours.slew - theirs.slew).abs() < 1e-15, "{ours:?} {theirs:?}");
        }

        // A single sink reaches its delay threshold before its load changes,
        // so the two-piece delay is C1's, and its slew lies between
        let [first, second, both] = receiver_loads(&stage, &net, 2.0 * FF, 8.0 * FF, &levels, 1.8).unwrap();
        assert!((both[0].delay - first[0].delay).abs() < 0.05 * PS && first[0].delay < second[0].delay, "{first:?} {both:?} {second:?}");
        assert!(first[0].slew < both[0].slew && both[0].slew < second[0].slew, "{first:?} {both:?} {second:?}");
    }
}
