// OpenSTA on the stage sets: our SPEF and SDF read back, and the peer timing

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::cells::{Arc, Edge, State};
use crate::characterize::stimulus::row_edge;
use crate::model::Corner;
use crate::net::rc::Network;
use crate::net::Levels;
use crate::sdf::{Pair, Timed};
use crate::spef::{Conn, Design, Header, Instance, PinRef, WireNet};
use crate::studies::path::sta_problems;
use crate::units::{FF, PS};
use crate::{bail, err, Result};

use super::stage::reference::Measured;
use super::stage::{DriverArc, Stage, StageNet};

/// The OpenSTA script of every session
pub const SCRIPT: &str = "tcl/stages.tcl";

/// An SDF arrival must equal our far-end delay to this
pub const SDF_TOLERANCE: f64 = 0.1 * PS;

/// OpenSTA's wire delay from our SPEF against our solver's: the larger of
/// this share and the floor. dmp_ceff_elmore's wire delays lay from -18.5 %
/// to +2.0 % of ours over the full stage set, where they were over 5 ps
/// (doc/writers.rst), and a wire whose resistance or capacitance is written
/// a thousand times too small lands at four times the bound.
pub const WIRE_RELATIVE: f64 = 0.25;
pub const WIRE_FLOOR: f64 = 1.0 * PS;

// The design of a stage set

/// One driver arc on one net, as instances of the design
#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub arc: usize,
    pub net: usize,
    pub port: String,
    pub driver: String,
    pub wire: String,
    /// the network's sinks, and the receiver instance at each
    pub sinks: Vec<String>,
    pub receivers: Vec<String>,
    /// the stages of this arc and net, one an output edge
    pub stages: Vec<usize>,
}

/// The three files' design, our figures for the SDF, the input slews and
/// each wire's capacitance
pub struct StageDesign {
    pub design: Design,
    pub timed: Vec<Timed>,
    pub placements: Vec<Placement>,
    /// port, input edge and slew
    pub slews: Vec<(String, Edge, f64)>,
    /// wire and its capacitance without pins
    pub wire_caps: Vec<(String, f64)>,
}

fn short(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)
}

/// The edge of the related pin in the row that gives the output `edge`
pub fn related_edge(arc: &Arc, edge: Edge) -> Result<Edge> {
    for row in &arc.rows {
        if row_edge(arc, row)? != edge {
            continue;
        }
        return match row.get(&arc.related) {
            Some(State::Edges(edges)) if edges.len() == 1 => Ok(edges[0]),
            other => Err(err!("{} {} to {}: the related pin is {other:?} in the row", arc.related, arc.kind, arc.pin)),
        };
    }
    bail!("{} {} to {}: no row gives a {edge:?} output", arc.related, arc.kind, arc.pin)
}

/// The driver's side pins, each tied: to the level of the first row that
/// holds one, or low where every row leaves it free. Rows differ only on a
/// flop's or latch's data pin, and OpenSTA carries no constant through
/// storage, so such a tie blocks none of the clock arcs. A pin left open
/// would not do: an open clock pin starts an unclocked clock-to-Q path that
/// outruns a clear arc.
pub fn driver_sides(arc: &Arc, inputs: &[String]) -> Vec<(String, Conn)> {
    inputs
        .iter()
        .filter(|p| **p != arc.related)
        .map(|pin| {
            let level = arc.rows.iter().find_map(|row| match row.get(pin) {
                Some(State::Level(level)) => Some(*level),
                _ => None,
            });
            (pin.clone(), Conn::Tied(level.unwrap_or(false)))
        })
        .collect()
}

/// The clock edge that SDF names on the IOPATH of an edge-triggered arc
fn clock_edge(arc: &Arc) -> Option<Edge> {
    match arc.kind.as_str() {
        "rising_edge" => Some(Edge::Rise),
        "falling_edge" => Some(Edge::Fall),
        _ => None,
    }
}

fn pair_of(values: &[(Edge, f64)]) -> Pair {
    let find = |edge: Edge| values.iter().find(|(e, _)| *e == edge).map(|(_, v)| *v);
    Pair { rise: find(Edge::Rise), fall: find(Edge::Fall) }
}

/// Lays out the stages `members` as one design: an input port, the driver
/// and a receiver at every sink for each arc and net
pub fn stage_design(name: &str, arcs: &[DriverArc], nets: &[StageNet], networks: &[Network], stages: &[Stage], members: &[usize]) -> Result<StageDesign> {
    let mut placements: Vec<Placement> = Vec::new();
    for &s in members {
        let stage = &stages[s];
        match placements.iter_mut().find(|p| p.arc == stage.arc && p.net == stage.net) {
            Some(placement) => {
                if placement.stages.iter().any(|&t| stages[t].edge == stage.edge) {
                    bail!("{}: a second stage of one edge on one arc and net", stage.name);
                }
                placement.stages.push(s);
            }
            None => {
                let arc = &arcs[stage.arc];
                let net = &nets[stage.net];
                let prefix = format!("{}_{}_{}_{}", short(&arc.cell.name), arc.arc.related, arc.arc.pin, net.case.name);
                let network = &networks[stage.net];
                placements.push(Placement {
                    arc: stage.arc,
                    net: stage.net,
                    port: format!("{prefix}_in"),
                    driver: format!("{prefix}_driver"),
                    sinks: network.sinks.iter().map(|(sink, _)| sink.clone()).collect(),
                    receivers: network.sinks.iter().map(|(sink, _)| format!("{prefix}_{sink}")).collect(),
                    wire: prefix,
                    stages: vec![s],
                });
            }
        }
    }

    let mut design = Design { name: name.to_string(), inputs: Vec::new(), instances: Vec::new(), wires: Vec::new() };
    let mut timed = Vec::new();
    let mut slews: Vec<(String, Edge, f64)> = Vec::new();
    let mut wire_caps = Vec::new();
    for placement in &placements {
        let arc = &arcs[placement.arc];
        let net = &nets[placement.net];
        let network = &networks[placement.net];
        if network.sinks.len() != net.bare.sinks.len() {
            bail!("{}: the network has {} sinks and the tree {}", net.case.name, network.sinks.len(), net.bare.sinks.len());
        }

        // Instances
        let inputs: Vec<String> = arc.cell.inputs().map(|p| p.name.clone()).collect();
        let mut pins = vec![(arc.arc.related.clone(), Conn::Net(placement.port.clone())), (arc.arc.pin.clone(), Conn::Net(placement.wire.clone()))];
        pins.extend(driver_sides(&arc.arc, &inputs));
        design.inputs.push(placement.port.clone());
        design.instances.push(Instance { name: placement.driver.clone(), cell: arc.cell.name.clone(), pins });
        for receiver in &placement.receivers {
            let mut pins = vec![(net.receiver.pin.clone(), Conn::Net(placement.wire.clone()))];
            pins.extend(net.receiver.sides.iter().map(|(pin, level)| (pin.clone(), Conn::Tied(*level))));
            design.instances.push(Instance { name: receiver.clone(), cell: net.receiver.cell.clone(), pins });
        }
        design.wires.push(WireNet {
            name: placement.wire.clone(),
            network: network.clone(),
            driver: PinRef { instance: placement.driver.clone(), pin: arc.arc.pin.clone() },
            sinks: placement.receivers.iter().map(|r| PinRef { instance: r.clone(), pin: net.receiver.pin.clone() }).collect(),
        });
        wire_caps.push((placement.wire.clone(), network.graph.total_cap()));

        // Our figures: the IOPATH is the table at Ceff, each INTERCONNECT
        // the far-end delay less it
        let mut iopath = Vec::new();
        let mut interconnect: Vec<Vec<(Edge, f64)>> = vec![Vec::new(); network.sinks.len()];
        for &s in &placement.stages {
            let stage = &stages[s];
            let pin_delay = stage.prediction.driver.pin_delay;
            iopath.push((stage.edge, pin_delay));
            for (k, (sink, _)) in network.sinks.iter().enumerate() {
                let timing = stage.prediction.sinks.iter().find(|t| &t.sink == sink).ok_or_else(|| err!("{}: our model gives no sink {sink}", stage.name))?;
                interconnect[k].push((stage.edge, timing.delay - pin_delay));
            }
            let input = related_edge(&arc.arc, stage.edge).map_err(|e| err!("{}: {e}", stage.name))?;
            match slews.iter().find(|(port, edge, _)| *port == placement.port && *edge == input) {
                Some((_, _, slew)) if (slew - stage.slew).abs() > 1e-6 * PS => {
                    bail!("{}: the input {input:?} slew is {:.3} ps here and {:.3} ps for the other edge", stage.name, stage.slew / PS, slew / PS)
                }
                Some(_) => {}
                None => slews.push((placement.port.clone(), input, stage.slew)),
            }
        }
        timed.push(Timed {
            wire: placement.wire.clone(),
            related: arc.arc.related.clone(),
            clock_edge: clock_edge(&arc.arc),
            iopath: pair_of(&iopath),
            interconnect: interconnect.iter().map(|values| pair_of(values)).collect(),
        });
    }
    Ok(StageDesign { design, timed, placements, slews, wire_caps })
}

// Sessions

/// What one OpenSTA session reads
#[derive(Debug, Clone)]
pub struct Session {
    pub name: String,
    pub liberty: PathBuf,
    pub spef: Option<PathBuf>,
    pub sdf: Option<PathBuf>,
    pub calculator: &'static str,
    /// each wire's capacitance set on its net as a lumped load
    pub lumped: bool,
}

/// Arrival and slew of a pin for each edge, in seconds, where OpenSTA
/// times that edge
#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    pub pin: String,
    pub arrival: [Option<f64>; 2],
    pub slew: [Option<f64>; 2],
}

impl Reading {
    pub fn arrival(&self, edge: Edge) -> Result<f64> {
        self.arrival[edge_index(edge)].ok_or_else(|| err!("OpenSTA gives no {} arrival at {}", word(edge), self.pin))
    }

    pub fn slew(&self, edge: Edge) -> Result<f64> {
        self.slew[edge_index(edge)].ok_or_else(|| err!("OpenSTA gives no {} slew at {}", word(edge), self.pin))
    }
}

fn edge_index(edge: Edge) -> usize {
    match edge {
        Edge::Rise => 0,
        Edge::Fall => 1,
    }
}

fn word(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

/// Every pin that a session reports: each driver's output and each sink
pub fn pins(placements: &[Placement], arcs: &[DriverArc], nets: &[StageNet]) -> Vec<String> {
    let mut list = Vec::new();
    for placement in placements {
        list.push(driver_pin(placement, arcs));
        list.extend(placement.receivers.iter().map(|r| format!("{r}/{}", nets[placement.net].receiver.pin)));
    }
    list
}

/// The session's constraints in OpenSTA's command units (ps and fF): the
/// input slews, and with `lumped` each wire's capacitance on its net
pub fn constraints(design: &StageDesign, lumped: bool) -> String {
    let mut text = String::from("# written by ustrip for one OpenSTA session\n");
    for (port, edge, slew) in &design.slews {
        writeln!(text, "set_input_transition -{} {:.4} [get_ports {{{port}}}]", word(*edge), slew / PS).unwrap();
    }
    if lumped {
        for (wire, cap) in &design.wire_caps {
            writeln!(text, "set_load {:.6} [get_nets {{{wire}}}]", cap / FF).unwrap();
        }
    }
    text
}

/// Reads the `pin NAME AR AF SR SF` lines of the script, in ps. OpenSTA
/// prints an edge that reaches no pin as -INF, which is kept as no figure;
/// a pin that is asked for must be there once, and every other word must
/// be a finite number.
pub fn read_readings(output: &str, wanted: &[String]) -> Result<BTreeMap<String, Reading>> {
    let mut readings = BTreeMap::new();
    for line in output.lines().filter(|l| l.starts_with("pin ")) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let [_, pin, values @ ..] = fields.as_slice() else { bail!("OpenSTA: can't read '{line}'") };
        if values.len() != 4 {
            bail!("OpenSTA: '{line}' does not hold two arrivals and two slews");
        }
        let mut numbers = [None; 4];
        for (number, text) in numbers.iter_mut().zip(values) {
            *number = match *text {
                "-INF" | "INF" => None,
                text => Some(text.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| err!("OpenSTA: '{text}' is no figure in '{line}'"))? * PS),
            };
        }
        let reading = Reading { pin: pin.to_string(), arrival: [numbers[0], numbers[1]], slew: [numbers[2], numbers[3]] };
        if readings.insert(pin.to_string(), reading).is_some() {
            bail!("OpenSTA reports {pin} twice");
        }
    }
    for pin in wanted {
        if !readings.contains_key(pin) {
            bail!("OpenSTA gives no figure for {pin}");
        }
    }
    if readings.len() != wanted.len() {
        bail!("OpenSTA reports {} pins where {} were asked for", readings.len(), wanted.len());
    }
    Ok(readings)
}

/// The files of one stage design
pub struct Files {
    pub folder: PathBuf,
    pub verilog: PathBuf,
    pub spef: PathBuf,
    pub sdf: PathBuf,
    pub pins: PathBuf,
}

/// Writes the Verilog, SPEF and SDF of a design, and the list of pins the
/// sessions report, into `folder`
pub fn write_files(folder: &Path, header: &Header, design: &StageDesign, pins: &[String], liberty: &str) -> Result<Files> {
    std::fs::create_dir_all(folder).map_err(|e| err!("{}: {e}", folder.display()))?;
    let files = Files {
        folder: folder.to_path_buf(),
        verilog: folder.join("stages.v"),
        spef: folder.join("stages.spef"),
        sdf: folder.join("stages.sdf"),
        pins: folder.join("pins.txt"),
    };
    let write = |path: &Path, text: String| std::fs::write(path, text).map_err(|e| err!("{}: {e}", path.display()));
    write(&files.verilog, crate::sdf::verilog(&design.design, liberty)?)?;
    write(&files.spef, crate::spef::write(header, &design.design, liberty)?)?;
    write(&files.sdf, crate::sdf::write(header, &design.design, &design.timed, liberty)?)?;
    write(&files.pins, pins.iter().map(|p| format!("{p}\n")).collect())?;
    Ok(files)
}

/// Runs one session of the script on a design's files. A warning or error
/// line, a failed run or a pin without figures fails.
pub fn run_session(sta: &Path, files: &Files, design: &StageDesign, session: &Session, wanted: &[String]) -> Result<BTreeMap<String, Reading>> {
    let slug: String = session.name.chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect();
    let constraints_path = files.folder.join(format!("{slug}.tcl"));
    std::fs::write(&constraints_path, constraints(design, session.lumped)).map_err(|e| err!("{}: {e}", constraints_path.display()))?;
    let path_text = |path: &Option<PathBuf>| path.as_ref().map(|p| p.display().to_string()).unwrap_or_default();
    let output = Command::new(sta)
        .args(["-no_init", "-no_splash", "-exit", SCRIPT])
        .env("USTRIP_LIBERTY", &session.liberty)
        .env("USTRIP_VERILOG", &files.verilog)
        .env("USTRIP_TOP", &design.design.name)
        .env("USTRIP_SPEF", path_text(&session.spef))
        .env("USTRIP_SDF", path_text(&session.sdf))
        .env("USTRIP_CALCULATOR", session.calculator)
        .env("USTRIP_CONSTRAINTS", &constraints_path)
        .env("USTRIP_PINS", &files.pins)
        .stdin(Stdio::null())
        .output()
        .map_err(|e| err!("can't start {}: {e}", sta.display()))?;
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    let log = files.folder.join(format!("{slug}.log"));
    std::fs::write(&log, format!("{stdout}{stderr}")).map_err(|e| err!("{}: {e}", log.display()))?;
    let session_error = |e: crate::error::Error| err!("OpenSTA session {} ({}): {e}", session.name, log.display());
    if !output.status.success() {
        let last = stdout.lines().chain(stderr.lines()).rfind(|l| !l.trim().is_empty()).unwrap_or("").to_string();
        return Err(session_error(err!("exited with {}: {last}", output.status)));
    }
    sta_problems(&stdout).and_then(|_| sta_problems(&stderr)).map_err(session_error)?;
    read_readings(&stdout, wanted).map_err(session_error)
}

// Read-back

/// A pin of a stage compared with our figure
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub stage: usize,
    pub pin: String,
    pub ours: f64,
    pub sta: f64,
}

fn driver_pin(placement: &Placement, arcs: &[DriverArc]) -> String {
    format!("{}/{}", placement.driver, arcs[placement.arc].arc.pin)
}

/// The receiver pin at the network sink `sink`
fn sink_pin(placement: &Placement, nets: &[StageNet], sink: &str) -> Result<String> {
    let k = placement.sinks.iter().position(|s| s == sink).ok_or_else(|| err!("{}: no sink {sink}", placement.wire))?;
    Ok(format!("{}/{}", placement.receivers[k], nets[placement.net].receiver.pin))
}

fn reading<'a>(readings: &'a BTreeMap<String, Reading>, pin: &str) -> Result<&'a Reading> {
    readings.get(pin).ok_or_else(|| err!("OpenSTA gives no figure for {pin}"))
}

/// SDF session: the arrival at the driver pin and at every sink against
/// our driver-pin and far-end delays
pub fn sdf_arrivals(design: &StageDesign, arcs: &[DriverArc], nets: &[StageNet], stages: &[Stage], readings: &BTreeMap<String, Reading>) -> Result<Vec<Compared>> {
    let mut compared = Vec::new();
    for placement in &design.placements {
        for &s in &placement.stages {
            let stage = &stages[s];
            let pin = driver_pin(placement, arcs);
            compared.push(Compared { stage: s, sta: reading(readings, &pin)?.arrival(stage.edge)?, ours: stage.prediction.driver.pin_delay, pin });
            for timing in &stage.prediction.sinks {
                let pin = sink_pin(placement, nets, &timing.sink)?;
                compared.push(Compared { stage: s, sta: reading(readings, &pin)?.arrival(stage.edge)?, ours: timing.delay, pin });
            }
        }
    }
    Ok(compared)
}

/// Our solver's crossing at the driver pin, from the driver's input
/// crossing: the full tree solved with the driver node timed as a sink
pub fn solver_pin_delay(stage: &Stage, net: &StageNet, corner: &Corner) -> Result<f64> {
    let mut tree = net.loaded(stage.edge).clone();
    tree.sinks.insert(0, ("driver pin".to_string(), 0));
    let levels = Levels::new(&corner.header, stage.edge)?;
    let timings = crate::ceff::far_end(&stage.name, &stage.prediction.driver, &tree, &levels, corner.vdd)?;
    timings.first().map(|t| t.delay).ok_or_else(|| err!("{}: the solver timed no driver pin", stage.name))
}

/// SPEF session: OpenSTA's wire delay to every sink (sink arrival less
/// driver-pin arrival) against our solver's (far-end crossing less its
/// driver-pin crossing)
pub fn spef_wire_delays(design: &StageDesign, set: &StageSet, corner: &Corner, readings: &BTreeMap<String, Reading>) -> Result<Vec<Compared>> {
    let mut compared = Vec::new();
    for placement in &design.placements {
        let at_pin = reading(readings, &driver_pin(placement, set.arcs))?;
        for &s in &placement.stages {
            let stage = &set.stages[s];
            let pin_delay = solver_pin_delay(stage, &set.nets[stage.net], corner)?;
            for timing in &stage.prediction.sinks {
                let pin = sink_pin(placement, set.nets, &timing.sink)?;
                let sta = reading(readings, &pin)?.arrival(stage.edge)? - at_pin.arrival(stage.edge)?;
                compared.push(Compared { stage: s, ours: timing.delay - pin_delay, sta, pin });
            }
        }
    }
    Ok(compared)
}

/// An SDF arrival's difference from ours over the tolerance
pub fn sdf_figure(compared: &Compared) -> f64 {
    (compared.sta - compared.ours) / SDF_TOLERANCE
}

/// A SPEF wire delay's difference from ours over the larger of the share and
/// the floor
pub fn wire_figure(compared: &Compared) -> f64 {
    (compared.sta - compared.ours) / (WIRE_RELATIVE * compared.ours.abs()).max(WIRE_FLOOR)
}

/// The comparison whose figure is largest in size, with the figure. A figure
/// that is not finite fails with its pin.
pub fn worst_compared(compared: &[Compared], figure: impl Fn(&Compared) -> f64) -> Result<(&Compared, f64)> {
    let mut worst: Option<(&Compared, f64)> = None;
    for entry in compared {
        let value = figure(entry);
        if !value.is_finite() {
            bail!("{}: the figure is {value}", entry.pin);
        }
        if worst.is_none_or(|(_, w)| value.abs() > w.abs()) {
            worst = Some((entry, value));
        }
    }
    worst.ok_or_else(|| err!("nothing was compared"))
}

// Peer timing

/// The OpenSTA configurations of the peer timing, by name: the Liberty
/// (ours or the kit's), the SPEF or a lumped load, and the calculator
pub const PEERS: [(&str, bool, bool, &str); 5] = [
    ("kit, lumped", true, false, "dmp_ceff_elmore"),
    ("kit, SPEF, dmp_ceff_elmore", true, true, "dmp_ceff_elmore"),
    ("kit, SPEF, arnoldi", true, true, "arnoldi"),
    ("ours, SPEF, dmp_ceff_elmore", false, true, "dmp_ceff_elmore"),
    ("ours, SPEF, arnoldi", false, true, "arnoldi"),
];

/// One model's timing of a stage: the driver-pin delay and each sink's
/// delay and slew
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub pin: f64,
    /// sink name, delay and slew
    pub sinks: Vec<(String, f64, f64)>,
}

/// Signed errors of a model on a stage, each a share of the ngspice value:
/// the driver pin, and the far-end delay and slew largest in size over the
/// sinks
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Shares {
    pub pin: f64,
    pub delay: f64,
    pub slew: f64,
}

/// The value of `values` largest in size, with its sign. A value that is
/// not finite fails with its label, and an empty list fails.
pub fn largest_share(label: &str, values: &[f64]) -> Result<f64> {
    let mut worst: Option<f64> = None;
    for &value in values {
        if !value.is_finite() {
            bail!("{label}: an error of {value}");
        }
        if worst.is_none_or(|w| value.abs() > w.abs()) {
            worst = Some(value);
        }
    }
    worst.ok_or_else(|| err!("{label}: nothing to judge"))
}

/// A model's timing of a stage against the ngspice reference, which times
/// the same sinks in the same order
pub fn shares(label: &str, timing: &Timing, reference: &Measured) -> Result<Shares> {
    let timed: Vec<&str> = timing.sinks.iter().map(|(sink, _, _)| sink.as_str()).collect();
    let measured: Vec<&str> = reference.sinks.iter().map(|s| s.sink.as_str()).collect();
    if timed != measured {
        bail!("{label}: sinks {timed:?} timed against {measured:?} in ngspice");
    }
    let share = |model: f64, spice: f64| (model - spice) / spice;
    let delays: Vec<f64> = timing.sinks.iter().zip(&reference.sinks).map(|((_, delay, _), r)| share(*delay, r.delay)).collect();
    let slews: Vec<f64> = timing.sinks.iter().zip(&reference.sinks).map(|((_, _, slew), r)| share(*slew, r.slew)).collect();
    Ok(Shares {
        pin: largest_share(&format!("{label}: driver pin"), &[share(timing.pin, reference.pin_delay)])?,
        delay: largest_share(&format!("{label}: far-end delay"), &delays)?,
        slew: largest_share(&format!("{label}: far-end slew"), &slews)?,
    })
}

/// A session's timing of a stage, its sinks in the order of our model's
pub fn session_timing(placement: &Placement, stage: &Stage, arcs: &[DriverArc], nets: &[StageNet], readings: &BTreeMap<String, Reading>) -> Result<Timing> {
    let pin = reading(readings, &driver_pin(placement, arcs))?.arrival(stage.edge)?;
    let mut sinks = Vec::new();
    for timing in &stage.prediction.sinks {
        let at = reading(readings, &sink_pin(placement, nets, &timing.sink)?)?;
        sinks.push((timing.sink.clone(), at.arrival(stage.edge)?, at.slew(stage.edge)?));
    }
    Ok(Timing { pin, sinks })
}

/// Our own timing of a stage
pub fn our_timing(stage: &Stage) -> Timing {
    Timing { pin: stage.prediction.driver.pin_delay, sinks: stage.prediction.sinks.iter().map(|s| (s.sink.clone(), s.delay, s.slew)).collect() }
}

// Runs

/// What the sessions need besides a design
pub struct Tools<'a> {
    pub sta: &'a Path,
    pub folder: &'a Path,
    pub header: &'a Header,
    pub corner: &'a Corner,
    /// our Liberty, its path and text
    pub ours: (&'a Path, &'a str),
}

/// The stages of a run with the networks of their nets
pub struct StageSet<'a> {
    pub arcs: &'a [DriverArc],
    pub nets: &'a [StageNet],
    pub networks: &'a [Network],
    pub stages: &'a [Stage],
    pub targets: &'a [f64],
}

impl StageSet<'_> {
    /// One design a slew target, with the stages it holds
    fn designs(&self) -> Result<Vec<(String, StageDesign)>> {
        let mut designs = Vec::new();
        for (t, target) in self.targets.iter().enumerate() {
            let members: Vec<usize> = (0..self.stages.len()).filter(|&s| self.stages[s].target == t).collect();
            if members.is_empty() {
                continue;
            }
            let label = format!("{:.0}ps", target / PS);
            designs.push((label, stage_design("stages", self.arcs, self.nets, self.networks, self.stages, &members)?));
        }
        if designs.is_empty() {
            bail!("no stage to lay out");
        }
        Ok(designs)
    }
}

/// The pending row that lists the stages whose wire OpenSTA can't time
pub const LATCH_ROW: &str = "opensta:latch-d-to-q";

/// OpenSTA 3.1.0 finds a latch output's slew and wire delays only from the
/// enable arc (GraphDelayCalc passes over latch D-to-Q edges), so behind a
/// transparent latch's D to Q it gives a slew and wire delays of 0. Such a
/// stage's SPEF figures are printed and not judged, and `LATCH_ROW` must
/// stand in the pending list.
pub fn untimed_by_opensta(arc: &DriverArc) -> bool {
    arc.cell.storage.as_ref().is_some_and(|s| s.kind == "latch" && s.data_in.as_deref() == Some(arc.arc.related.as_str()))
}

/// Both read-back sessions over every stage
pub struct ReadBack {
    pub sdf: Vec<Compared>,
    pub spef: Vec<Compared>,
    /// SPEF wire delays of stages that `untimed_by_opensta` names
    pub untimed: Vec<Compared>,
    pub sdf_figure: f64,
    pub spef_figure: f64,
}

/// Writes each design's files and reads them back in two OpenSTA sessions:
/// our Liberty with the SDF, and our Liberty with the SPEF
pub fn read_back(tools: &Tools, set: &StageSet) -> Result<ReadBack> {
    let mut sdf = Vec::new();
    let mut spef = Vec::new();
    for (label, design) in set.designs()? {
        let wanted = pins(&design.placements, set.arcs, set.nets);
        let files = write_files(&tools.folder.join(&label), tools.header, &design, &wanted, tools.ours.1)?;
        let session = |name: &str, spef: bool, sdf: bool| Session {
            name: format!("{name} at {label}"),
            liberty: tools.ours.0.to_path_buf(),
            spef: spef.then(|| files.spef.clone()),
            sdf: sdf.then(|| files.sdf.clone()),
            calculator: "dmp_ceff_elmore",
            lumped: false,
        };
        let readings = run_session(tools.sta, &files, &design, &session("SDF", false, true), &wanted)?;
        sdf.extend(sdf_arrivals(&design, set.arcs, set.nets, set.stages, &readings)?);
        let readings = run_session(tools.sta, &files, &design, &session("SPEF", true, false), &wanted)?;
        spef.extend(spef_wire_delays(&design, set, tools.corner, &readings)?);
    }
    let (untimed, spef): (Vec<Compared>, Vec<Compared>) = spef.into_iter().partition(|c| untimed_by_opensta(&set.arcs[set.stages[c.stage].arc]));
    let sdf_figure = worst_compared(&sdf, sdf_figure)?.1.abs();
    let spef_figure = worst_compared(&spef, wire_figure)?.1.abs();
    Ok(ReadBack { sdf, spef, untimed, sdf_figure, spef_figure })
}

/// The models of the peer report, ours first, then each of `PEERS`
pub fn model_names() -> Vec<&'static str> {
    std::iter::once("USTRIP").chain(PEERS.iter().map(|p| p.0)).collect()
}

/// A stage of the peer timing: each model's timing and errors, and whether
/// the net's lumped load lies past the last load index of the kit's table
#[derive(Debug, Clone)]
pub struct PeerStage {
    pub stage: usize,
    pub reference: Measured,
    pub timings: Vec<Timing>,
    pub shares: Vec<Shares>,
    pub kit_load: f64,
    pub kit_last: f64,
}

impl PeerStage {
    pub fn extrapolated(&self) -> bool {
        self.kit_load > self.kit_last
    }
}

/// The kit's last load index for an arc's edge, and the lumped load that
/// OpenSTA sees with the kit's Liberty: the wire and the kit's pin
/// capacitance at every sink
fn kit_load(kit: &str, arc: &DriverArc, net: &StageNet, network: &Network, edge: Edge) -> Result<(f64, f64)> {
    let tables = crate::ceff::ArcTables::read(kit, &arc.cell.name, &arc.arc.pin, &arc.arc.related, &arc.arc.kind, &[edge]).map_err(|e| err!("the kit's {}: {e}", arc.name))?;
    let pin = crate::liberty::pin_attribute(kit, &net.receiver.cell, &net.receiver.pin, "capacitance").map_err(|e| err!("the kit's {}: {e}", net.receiver.cell))? * crate::units::PF;
    Ok((network.graph.total_cap() + pin * network.sinks.len() as f64, tables.last_load(edge)?))
}

/// Times every judged stage in the five peer sessions of its design and
/// sets each model's errors against ngspice. A stage behind a latch's D to
/// Q is timed and left out, as OpenSTA gives it no slew or wire delay.
pub fn peer_timing(tools: &Tools, kit: (&Path, &str), set: &StageSet, references: &[(usize, Measured)]) -> Result<Vec<PeerStage>> {
    let mut timed: BTreeMap<usize, Vec<Timing>> = BTreeMap::new();
    for (label, design) in set.designs()? {
        let wanted = pins(&design.placements, set.arcs, set.nets);
        let files = write_files(&tools.folder.join(&label), tools.header, &design, &wanted, tools.ours.1)?;
        for (name, kit_liberty, spef, calculator) in PEERS {
            let session = Session {
                name: format!("{name} at {label}"),
                liberty: if kit_liberty { kit.0.to_path_buf() } else { tools.ours.0.to_path_buf() },
                spef: spef.then(|| files.spef.clone()),
                sdf: None,
                calculator,
                lumped: !spef,
            };
            let readings = run_session(tools.sta, &files, &design, &session, &wanted)?;
            for placement in &design.placements {
                for &s in &placement.stages {
                    let timing = session_timing(placement, &set.stages[s], set.arcs, set.nets, &readings).map_err(|e| err!("{}, {name}: {e}", set.stages[s].name))?;
                    timed.entry(s).or_insert_with(|| vec![our_timing(&set.stages[s])]).push(timing);
                }
            }
        }
    }
    let names = model_names();
    let mut peer = Vec::with_capacity(references.len());
    for (s, reference) in references {
        let stage = &set.stages[*s];
        if untimed_by_opensta(&set.arcs[stage.arc]) {
            continue;
        }
        let timings = timed.remove(s).ok_or_else(|| err!("{}: no session timed it", stage.name))?;
        let shares = timings
            .iter()
            .zip(&names)
            .map(|(timing, model)| shares(&format!("{}, {model}", stage.name), timing, reference))
            .collect::<Result<Vec<_>>>()?;
        let (kit_load, kit_last) = kit_load(kit.1, &set.arcs[stage.arc], &set.nets[stage.net], &set.networks[stage.net], stage.edge)?;
        peer.push(PeerStage { stage: *s, reference: reference.clone(), timings, shares, kit_load, kit_last });
    }
    Ok(peer)
}

// Report

fn median(values: &mut [f64]) -> f64 {
    values.sort_by(f64::total_cmp);
    let n = values.len();
    if n % 2 == 1 { values[n / 2] } else { 0.5 * (values[n / 2 - 1] + values[n / 2]) }
}

fn percent(share: f64) -> String {
    format!("{:+.1} %", 100.0 * share)
}

/// Range, median and count of late stages of one error of one model
struct Spread {
    least: f64,
    most: f64,
    median: f64,
    late: usize,
    count: usize,
}

fn spread(values: &[f64]) -> Option<Spread> {
    if values.is_empty() {
        return None;
    }
    let mut sorted = values.to_vec();
    let median = median(&mut sorted);
    Some(Spread { least: sorted[0], most: sorted[sorted.len() - 1], median, late: values.iter().filter(|v| **v > 0.0).count(), count: values.len() })
}

fn pick_share(shares: &Shares, what: usize) -> f64 {
    [shares.pin, shares.delay, shares.slew][what]
}

const WHAT: [&str; 3] = ["driver-pin delay", "far-end delay", "far-end slew"];

/// Places in `model_names` of the kit's lumped timing and of the kit's
/// tables with our SPEF under dmp_ceff_elmore
const LUMPED: usize = 1;
const KIT_SPEF: usize = 2;

fn direction(spread: &Spread) -> String {
    if spread.late == spread.count {
        "late on every stage".to_string()
    } else if spread.late == 0 {
        "early on every stage".to_string()
    } else {
        format!("late on {} of {} stages", spread.late, spread.count)
    }
}

/// The summary sentence of one model on a group of nets
fn summary_line(peer: &[&PeerStage], model: usize, name: &str) -> String {
    let mut parts = Vec::new();
    for (what, label) in WHAT.iter().enumerate() {
        let values: Vec<f64> = peer.iter().map(|p| pick_share(&p.shares[model], what)).collect();
        if let Some(s) = spread(&values) {
            parts.push(format!("{label} {} to {} (median {}, {})", percent(s.least), percent(s.most), percent(s.median), direction(&s)));
        }
    }
    format!("{name}: {}.", parts.join("; "))
}

/// `reports/peer_timing.md`: a summary for the clock-gate trunk and the
/// 2000 um wires, each model's errors over all stages, and a table a net
pub fn write_report(peer: &[PeerStage], set: &StageSet, run: &str, folder: &Path) -> Result<PathBuf> {
    if peer.is_empty() {
        bail!("no stage to report");
    }
    let names = model_names();
    let mut text = String::from("# Peer timing\n\n");
    writeln!(
        text,
        "Every stage of the stage bench is timed by USTRIP and by OpenSTA in five configurations, and each is held to the same ngspice reference: \
         the extracted driver cell, the full RC network and a receiver cell at every sink. \
         Errors are signed shares of the ngspice value, positive where the model is late or slow. \
         The kit's tables come from the kit's own characterisation and differ from our extracted cells before any wire is added, \
         so the kit rows hold that gap as well as the load model's, while the gap between kit, lumped and kit, SPEF holds the load model's alone. \
         Made by {run}.\n"
    )
    .unwrap();
    text.push_str("| model | Liberty | net | OpenSTA delay calculator |\n|---|---|---|---|\n");
    text.push_str("| USTRIP | ours | full RC network | none: Thevenin ramp at Ceff and our solver |\n");
    for (name, kit, spef, calculator) in PEERS {
        let load = if spef { "our SPEF" } else { "wire capacitance lumped on the net, the Liberty's pin capacitances" };
        writeln!(text, "| {name} | {} | {load} | {calculator} |", if kit { "kit" } else { "ours" }).unwrap();
    }
    let left_out: Vec<&Stage> = set.stages.iter().filter(|stage| untimed_by_opensta(&set.arcs[stage.arc])).collect();
    if !left_out.is_empty() {
        writeln!(
            text,
            "\nThe {} stages of {} are left out: OpenSTA 3.1.0 takes a latch output's slew and wire delays only from the enable arc, \
             so behind D to Q it gives a slew and wire delays of 0 (pending row `{LATCH_ROW}`).",
            left_out.len(),
            left_out.iter().map(|stage| set.arcs[stage.arc].name.clone()).collect::<std::collections::BTreeSet<_>>().into_iter().collect::<Vec<_>>().join(", ")
        )
        .unwrap();
    }
    text.push_str(
        "\nWhere the kit's lumped load (the wire and the kit's pin capacitances) lies past the last load index of the kit's table, OpenSTA extrapolates the table \
         in the lumped configuration, and the nets below say on how many stages. With our SPEF, OpenSTA looks the table up at its own Ceff, \
         which may lie inside the table, so those rows say only where the total load lies past it.\n",
    );

    // Summary
    text.push_str("\n## Summary\n\n");
    let groups: Vec<(String, Vec<&PeerStage>)> = vec![
        ("the clock-gate trunk cg_trunk_16".to_string(), peer.iter().filter(|p| set.nets[set.stages[p.stage].net].case.name == "cg_trunk_16").collect()),
        ("the 2000 um wires".to_string(), peer.iter().filter(|p| set.nets[set.stages[p.stage].net].case.name.contains("_2000_")).collect()),
    ];
    for (group, members) in &groups {
        if members.is_empty() {
            writeln!(text, "No stage of this run lies on {group}.\n").unwrap();
            continue;
        }
        let extrapolated = members.iter().filter(|p| p.extrapolated()).count();
        writeln!(text, "On {group} ({} stages, the kit's table extrapolated on {extrapolated}), against ngspice:\n", members.len()).unwrap();
        for (model, name) in names.iter().enumerate() {
            writeln!(text, "- {}", summary_line(members, model, name)).unwrap();
        }
        let mut parts = Vec::new();
        for (what, label) in WHAT.iter().enumerate().skip(1) {
            let moved: Vec<f64> = members.iter().map(|p| pick_share(&p.shares[LUMPED], what) - pick_share(&p.shares[KIT_SPEF], what)).collect();
            if let Some(s) = spread(&moved) {
                parts.push(format!("{label} by {} to {} of the ngspice value (median {}, {})", percent(s.least), percent(s.most), percent(s.median), direction(&s)));
            }
        }
        writeln!(text, "\nWith the kit's tables held, the lumped load alone (kit, lumped less kit, SPEF, dmp_ceff_elmore, stage by stage) moves the {}.\n", parts.join(", and the ")).unwrap();
    }

    // Over all stages
    text.push_str("## All stages\n\n| model | driver-pin delay | far-end delay | far-end slew |\n|---|---|---|---|\n");
    let everything: Vec<&PeerStage> = peer.iter().collect();
    for (model, name) in names.iter().enumerate() {
        let cells: Vec<String> = (0..3)
            .map(|what| {
                let values: Vec<f64> = everything.iter().map(|p| pick_share(&p.shares[model], what)).collect();
                let s = spread(&values).expect("the report has stages");
                format!("{} to {}, median {}", percent(s.least), percent(s.most), percent(s.median))
            })
            .collect();
        writeln!(text, "| {name} | {} |", cells.join(" | ")).unwrap();
    }

    // A table a net
    text.push_str("\n## Nets\n\nEach error is the one largest in size over the net's stages, with the median beside it.\n");
    let mut order: Vec<usize> = peer.iter().map(|p| set.stages[p.stage].net).collect();
    order.sort_by_key(|&n| set.nets[n].case.name.clone());
    order.dedup();
    for n in order {
        let members: Vec<&PeerStage> = peer.iter().filter(|p| set.stages[p.stage].net == n).collect();
        let net = &set.nets[n];
        let network = &set.networks[n];
        let extrapolated = members.iter().filter(|p| p.extrapolated()).count();
        writeln!(
            text,
            "\n### {}\n\n{:.1} fF of wire, {} sink{} ({} {}), {} stages{}.\n",
            net.case.name,
            network.graph.total_cap() / FF,
            network.sinks.len(),
            if network.sinks.len() == 1 { "" } else { "s" },
            short(&net.receiver.cell),
            net.receiver.pin,
            members.len(),
            if extrapolated > 0 { format!(", the kit's table extrapolated on {extrapolated}") } else { String::new() }
        )
        .unwrap();
        text.push_str("| model | driver-pin delay | far-end delay | far-end slew | note |\n|---|---|---|---|---|\n");
        let range = |values: Vec<f64>| {
            let s = spread(&values).expect("the net has stages");
            format!("{:.1} to {:.1} ps", s.least / PS, s.most / PS)
        };
        writeln!(
            text,
            "| ngspice | {} | {} | {} | |",
            range(members.iter().map(|p| p.reference.pin_delay).collect()),
            range(members.iter().flat_map(|p| p.reference.sinks.iter().map(|s| s.delay)).collect()),
            range(members.iter().flat_map(|p| p.reference.sinks.iter().map(|s| s.slew)).collect())
        )
        .unwrap();
        for (model, name) in names.iter().enumerate() {
            let cells: Vec<String> = (0..3)
                .map(|what| {
                    let values: Vec<f64> = members.iter().map(|p| pick_share(&p.shares[model], what)).collect();
                    let worst = largest_share(name, &values).expect("shares are finite");
                    let s = spread(&values).expect("the net has stages");
                    format!("{} ({})", percent(worst), percent(s.median))
                })
                .collect();
            let note = match model.checked_sub(1).map(|p| PEERS[p]) {
                Some((_, true, false, _)) if extrapolated > 0 => format!("the kit's table extrapolated on {extrapolated} of {} stages", members.len()),
                Some((_, true, true, _)) if extrapolated > 0 => format!("total load past the kit's last index on {extrapolated} of {} stages", members.len()),
                _ => String::new(),
            };
            writeln!(text, "| {name} | {} | {note} |", cells.join(" | ")).unwrap();
        }
    }
    std::fs::create_dir_all(folder).map_err(|e| err!("{}: {e}", folder.display()))?;
    let path = folder.join("peer_timing.md");
    std::fs::write(&path, text).map_err(|e| err!("{}: {e}", path.display()))?;
    Ok(path)
}

/// `read_back.md`: every sink of the SPEF session, OpenSTA's wire delay
/// against ours, and the worst SDF arrival
pub fn write_read_back(read: &ReadBack, stages: &[Stage], run: &str, folder: &Path) -> Result<PathBuf> {
    let (sdf_worst, _) = worst_compared(&read.sdf, sdf_figure)?;
    let (wire_worst, _) = worst_compared(&read.spef, wire_figure)?;
    let mut text = String::from("# SPEF and SDF read back by OpenSTA\n\n");
    writeln!(
        text,
        "Made by {run}. Both sessions read our Liberty. \
         The SDF session reads the SDF, and its arrival at every driver pin and sink is held to our figure within {:.1} ps: \
         the worst of {} is {:+.4} ps at {} ({}). \
         The SPEF session reads the SPEF with OpenSTA's default calculator, dmp_ceff_elmore, and its wire delay (sink arrival less driver-pin arrival) is held to ours \
         (our solver's far-end crossing less its driver-pin crossing) within {:.0} % or {:.1} ps, whichever is larger: the worst of {} is {:.3} times that, at {} ({}).\n",
        SDF_TOLERANCE / PS,
        read.sdf.len(),
        (sdf_worst.sta - sdf_worst.ours) / PS,
        sdf_worst.pin,
        stages[sdf_worst.stage].name,
        WIRE_RELATIVE * 100.0,
        WIRE_FLOOR / PS,
        read.spef.len(),
        read.spef_figure,
        wire_worst.pin,
        stages[wire_worst.stage].name
    )
    .unwrap();
    if !read.untimed.is_empty() {
        writeln!(
            text,
            "The {} sinks behind a latch's D to Q are printed with no figure and not judged: OpenSTA 3.1.0 takes a latch output's slew and wire delays \
             only from the enable arc, so it gives them 0 there (pending row `{LATCH_ROW}`).\n",
            read.untimed.len()
        )
        .unwrap();
    }
    text.push_str("| stage | sink | ours (ps) | OpenSTA (ps) | figure |\n|---|---|---|---|---|\n");
    for entry in &read.spef {
        writeln!(text, "| {} | {} | {:.2} | {:.2} | {:+.3} |", stages[entry.stage].name, entry.pin, entry.ours / PS, entry.sta / PS, wire_figure(entry)).unwrap();
    }
    for entry in &read.untimed {
        writeln!(text, "| {} | {} | {:.2} | {:.2} | not judged |", stages[entry.stage].name, entry.pin, entry.ours / PS, entry.sta / PS).unwrap();
    }
    std::fs::create_dir_all(folder).map_err(|e| err!("{}: {e}", folder.display()))?;
    let path = folder.join("read_back.md");
    std::fs::write(&path, text).map_err(|e| err!("{}: {e}", path.display()))?;
    Ok(path)
}

// Hand check

/// The hand check's Elmore delay is OpenSTA's, which keeps single
/// precision, so it is held to 1e-4 of the closed form
const HAND_ELMORE: f64 = 1e-4;

/// OpenSTA's pi against ours, as a share of the total capacitance
const HAND_PI: f64 = 1e-3;

/// SDF arrivals against the sums of the written values, in ps
const HAND_SDF_PS: f64 = 1e-3;

/// A made-up net of three nodes: clkinv_2 drives a middle node through
/// 400 ohm and a receiving clkinv_2 through 600 ohm more
fn hand_design() -> Result<Design> {
    let mut graph = crate::net::rc::Graph::default();
    graph.add_cap("drv:pin", 2.0 * FF)?;
    graph.add_cap("mid", 30.0 * FF)?;
    graph.add_cap("rcv:pin", 3.0 * FF)?;
    graph.add_resistor("drv:pin", "mid", 400.0)?;
    graph.add_resistor("mid", "rcv:pin", 600.0)?;
    let driver = graph.find("drv:pin").expect("added above");
    let sink = graph.find("rcv:pin").expect("added above");
    let cell = "sky130_fd_sc_hd__clkinv_2".to_string();
    Ok(Design {
        name: "hand".to_string(),
        inputs: vec!["in".to_string()],
        instances: vec![
            Instance { name: "drv".to_string(), cell: cell.clone(), pins: vec![("A".to_string(), Conn::Net("in".to_string())), ("Y".to_string(), Conn::Net("w".to_string()))] },
            Instance { name: "rcv".to_string(), cell, pins: vec![("A".to_string(), Conn::Net("w".to_string())), ("Y".to_string(), Conn::Open)] },
        ],
        wires: vec![WireNet {
            name: "w".to_string(),
            network: Network { graph, driver, sinks: vec![("r0".to_string(), sink)] },
            driver: PinRef { instance: "drv".to_string(), pin: "Y".to_string() },
            sinks: vec![PinRef { instance: "rcv".to_string(), pin: "A".to_string() }],
        }],
    })
}

/// The made-up net's SPEF and SDF read back by OpenSTA: the Elmore delay
/// against the closed form, the pi against our reduction of the same net
/// with the pin load, and the SDF arrivals against the written values
pub fn hand_check(sta: &Path, liberty: (&Path, &str), header: &Header, folder: &Path) -> Result<crate::net::reduce::HandCheck> {
    use crate::net::reduce::{moments, pi_of, HandCheck, HandFigure};
    use crate::net::tree::{pin_load, Tree};

    let (iopath, interconnect) = (Pair { rise: Some(123.456 * PS), fall: Some(98.765 * PS) }, Pair { rise: Some(12.345 * PS), fall: Some(23.456 * PS) });
    let timed = vec![Timed { wire: "w".to_string(), related: "A".to_string(), clock_edge: None, iopath, interconnect: vec![interconnect] }];
    let slews = vec![("in".to_string(), Edge::Rise, 100.0 * PS), ("in".to_string(), Edge::Fall, 100.0 * PS)];
    let stage = StageDesign { design: hand_design()?, timed, placements: Vec::new(), slews, wire_caps: Vec::new() };
    let wanted = ["drv/Y".to_string(), "rcv/A".to_string()];
    let files = write_files(folder, header, &stage, &wanted, liberty.1)?;

    // SPEF: OpenSTA's reduction of the net
    let pairs = folder.join("pairs.txt");
    std::fs::write(&pairs, "drv/Y rcv/A\n").map_err(|e| err!("{}: {e}", pairs.display()))?;
    let output = Command::new(sta)
        .args(["-no_init", "-no_splash", "-exit", "tcl/parasitics.tcl"])
        .env("USTRIP_LIBERTY", liberty.0)
        .env("USTRIP_VERILOG", &files.verilog)
        .env("USTRIP_TOP", &stage.design.name)
        .env("USTRIP_SPEF", &files.spef)
        .env("USTRIP_PINS", &pairs)
        .stdin(Stdio::null())
        .output()
        .map_err(|e| err!("can't start {}: {e}", sta.display()))?;
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    std::fs::write(folder.join("parasitics.log"), format!("{stdout}{stderr}"))?;
    if !output.status.success() {
        bail!("writer hand check: OpenSTA exited with {}", output.status);
    }
    sta_problems(&stdout).and_then(|_| sta_problems(&stderr)).map_err(|e| err!("writer hand check: {e}"))?;
    let numbers = |prefix: &str, count: usize| -> Result<Vec<f64>> {
        let line = stdout.lines().find(|l| l.starts_with(prefix)).ok_or_else(|| err!("writer hand check: OpenSTA printed no '{prefix}' line"))?;
        let values: Vec<f64> = line[prefix.len()..].split_whitespace().map(|w| w.parse::<f64>()).collect::<std::result::Result<_, _>>().map_err(|_| err!("writer hand check: can't read '{line}'"))?;
        if values.len() != count || values.iter().any(|v| !v.is_finite()) {
            bail!("writer hand check: '{line}' does not hold {count} finite numbers");
        }
        Ok(values)
    };
    let elmore = numbers("elmore drv/Y rcv/A ", 1)?[0];
    let pi = numbers("pi drv/Y ", 3)?;

    // By hand, with the rise pin load on the sink node. OpenSTA prints its
    // pi as near capacitance, resistance and far capacitance.
    let load = pin_load(liberty.1, "sky130_fd_sc_hd__clkinv_2", "A", Edge::Rise)?;
    let hand_elmore = 400.0 * (30.0 * FF + 3.0 * FF + load) + 600.0 * (3.0 * FF + load);
    let tree = Tree {
        name: "hand".to_string(),
        names: ["drv:pin", "mid", "rcv:pin"].map(String::from).to_vec(),
        parent: vec![0, 0, 1],
        resistance: vec![0.0, 400.0, 600.0],
        cap: vec![2.0 * FF, 30.0 * FF, 3.0 * FF + load],
        sinks: vec![("r0".to_string(), 2)],
    };
    let (near, resistance, far) = pi_of(&moments(&tree))?;
    let total = tree.total_cap();
    let mut figures = vec![
        HandFigure::new("Elmore delay to the sink", "s", elmore, hand_elmore, hand_elmore, HAND_ELMORE),
        HandFigure::new("pi near capacitance", "F", pi[0], near, total, HAND_PI),
        HandFigure::new("pi resistance", "ohm", pi[1], resistance, resistance, HAND_PI),
        HandFigure::new("pi far capacitance", "F", pi[2], far, total, HAND_PI),
    ];

    // SDF: arrivals are the written values and their sums
    let session = Session { name: "hand SDF".to_string(), liberty: liberty.0.to_path_buf(), spef: None, sdf: Some(files.sdf.clone()), calculator: "dmp_ceff_elmore", lumped: false };
    let readings = run_session(sta, &files, &stage, &session, &wanted)?;
    let (written_pin, written_wire) = (&stage.timed[0].iopath, &stage.timed[0].interconnect[0]);
    for (edge, pin, wire) in [(Edge::Rise, written_pin.rise, written_wire.rise), (Edge::Fall, written_pin.fall, written_wire.fall)] {
        let (pin, wire) = (pin.expect("written above"), wire.expect("written above"));
        figures.push(HandFigure::new(&format!("SDF arrival at the driver pin, {}", word(edge)), "s", readings["drv/Y"].arrival(edge)?, pin, PS, HAND_SDF_PS));
        figures.push(HandFigure::new(&format!("SDF arrival at the sink, {}", word(edge)), "s", readings["rcv/A"].arrival(edge)?, pin + wire, PS, HAND_SDF_PS));
    }
    Ok(HandCheck::new("writers, made-up net of three nodes", figures))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::net::SinkTiming;

    fn compared(ours: f64, sta: f64) -> Compared {
        Compared { stage: 0, pin: format!("sink at {:.0} ps", ours / PS), ours, sta }
    }

    #[test]
    fn the_summary_names_the_models_it_subtracts() {
        assert_eq!(model_names()[LUMPED], "kit, lumped");
        assert_eq!(model_names()[KIT_SPEF], "kit, SPEF, dmp_ceff_elmore");
    }

    #[test]
    fn the_sdf_tolerance_is_a_tenth_of_a_ps() {
        assert!(sdf_figure(&compared(100.0 * PS, 100.099 * PS)).abs() <= 1.0);
        assert!(sdf_figure(&compared(100.0 * PS, 100.101 * PS)).abs() > 1.0);
        assert!(sdf_figure(&compared(100.0 * PS, 99.899 * PS)).abs() > 1.0);
    }

    #[test]
    fn the_wire_bound_is_a_share_with_a_floor() {
        assert!(wire_figure(&compared(40.0 * PS, 49.9 * PS)).abs() <= 1.0);
        assert!(wire_figure(&compared(40.0 * PS, 50.1 * PS)) > 1.0);
        assert!(wire_figure(&compared(2.0 * PS, 2.99 * PS)).abs() <= 1.0);
        assert!(wire_figure(&compared(2.0 * PS, 3.01 * PS)) > 1.0);
        // a wire written a thousand times too short
        assert!(wire_figure(&compared(40.0 * PS, 0.04 * PS)) < -1.0);
    }

    #[test]
    fn the_worst_comparison_is_found_in_either_order() {
        let list = [compared(10.0 * PS, 10.05 * PS), compared(20.0 * PS, 19.8 * PS)];
        for order in [list.to_vec(), list.iter().rev().cloned().collect()] {
            let (worst, figure) = worst_compared(&order, sdf_figure).unwrap();
            assert_eq!(worst.pin, "sink at 20 ps");
            assert!((figure + 2.0).abs() < 1e-9);
        }
        assert!(worst_compared(&[], sdf_figure).is_err());
        assert!(worst_compared(&[compared(1.0 * PS, f64::NAN)], sdf_figure).unwrap_err().0.contains("sink at 1 ps"));
    }

    #[test]
    fn the_largest_share_keeps_its_sign_in_either_order() {
        assert_eq!(largest_share("x", &[0.10, -0.20]).unwrap(), -0.20);
        assert_eq!(largest_share("x", &[-0.20, 0.10]).unwrap(), -0.20);
        assert_eq!(largest_share("x", &[0.30, -0.20]).unwrap(), 0.30);
        assert!(largest_share("x", &[]).is_err());
        assert!(largest_share("net m1", &[0.1, f64::NAN]).unwrap_err().0.contains("net m1"));
    }

    fn measured(pin: f64, sinks: &[(f64, f64)]) -> Measured {
        Measured {
            net: 0,
            edge: Edge::Rise,
            row: 0,
            variant: 0,
            pin_delay: pin,
            sinks: sinks.iter().enumerate().map(|(k, (delay, slew))| SinkTiming { sink: format!("r{k}"), delay: *delay, slew: *slew }).collect(),
        }
    }

    #[test]
    fn shares_are_signed_against_ngspice() {
        let reference = measured(100.0, &[(200.0, 50.0), (300.0, 60.0)]);
        let timing = Timing { pin: 110.0, sinks: vec![("r0".into(), 190.0, 55.0), ("r1".into(), 330.0, 60.0)] };
        let found = shares("stage", &timing, &reference).unwrap();
        assert!((found.pin - 0.10).abs() < 1e-12);
        assert!((found.delay - 0.10).abs() < 1e-12);
        assert!((found.slew - 0.10).abs() < 1e-12);
        let short = Timing { pin: 110.0, sinks: vec![("r0".into(), 190.0, 55.0)] };
        assert!(shares("stage", &short, &reference).is_err());
        let swapped = Timing { pin: 110.0, sinks: vec![("r1".into(), 330.0, 60.0), ("r0".into(), 190.0, 55.0)] };
        assert!(shares("stage", &swapped, &reference).unwrap_err().0.contains("r1"));
    }

    #[test]
    fn readings_need_every_pin_with_four_numbers() {
        let wanted = vec!["d/Y".to_string(), "r/A".to_string()];
        let text = "pin d/Y 10 11 20 21\npin r/A 12 13 22 23\n";
        let readings = read_readings(text, &wanted).unwrap();
        assert_eq!(readings["r/A"].arrival(Edge::Fall).unwrap(), 13.0 * PS);
        assert_eq!(readings["d/Y"].slew(Edge::Rise).unwrap(), 20.0 * PS);
        assert!(read_readings("pin d/Y 10 11 20 21\n", &wanted).unwrap_err().0.contains("r/A"));
        let untimed = read_readings("pin d/Y 10 11 20 21\npin r/A -INF 13 22 23\n", &wanted).unwrap();
        assert!(untimed["r/A"].arrival(Edge::Rise).unwrap_err().0.contains("rise arrival at r/A"));
        assert!(read_readings("pin d/Y 10 11 20 21\npin r/A nan 13 22 23\n", &wanted).unwrap_err().0.contains("nan"));
        assert!(read_readings("pin d/Y 10 11 20 21\npin r/A 12 13 22 x\n", &wanted).is_err());
        assert!(read_readings("pin d/Y 10 11 20\npin r/A 12 13 22 23\n", &wanted).is_err());
        assert!(read_readings(&format!("{text}pin d/Y 10 11 20 21\n"), &wanted).unwrap_err().0.contains("twice"));
    }
}
