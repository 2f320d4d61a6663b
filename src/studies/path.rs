use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::cells::{expand_free, Cell, Direction, Edge, State};
use crate::characterize::stimulus::{waveform, Timeline};
use crate::characterize::{ramp_time, side_levels, GMIN};
use crate::model::Corner;
use crate::spice::{fill, load_template, Job, JobOutput, Runner};
use crate::units::{spice_number, NS, PF, PS};
use crate::{bail, err, Result};

use super::mapping::Netlist;

/// Bound on the data arrival of a whole timed path against ngspice.
pub const PATH_BOUND: f64 = 0.10;

/// Largest distance from a rail, as a share of VDD, at which a path node is
/// taken to sit at the level before its edge.
const LEVEL_MARGIN: f64 = 0.1;

// OpenSTA report

#[derive(Debug, Clone, PartialEq)]
pub struct PathPoint {
    pub instance: String,
    pub pin: String,
    pub cell: String,
    pub edge: Edge,
    pub cap: Option<f64>,
    pub slew: f64,
    pub arrival: f64,
}

impl PathPoint {
    pub fn name(&self) -> String {
        format!("{}/{}", self.instance, self.pin)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct TimedPath {
    pub startpoint: String,
    pub endpoint: String,
    pub clock_slew: f64,
    pub points: Vec<PathPoint>,
    pub arrival: f64,
}

fn edge_mark(edge: Edge) -> char {
    if edge == Edge::Rise { '^' } else { 'v' }
}

fn numbers(words: &[&str], line: &str) -> Result<Vec<f64>> {
    words
        .iter()
        .map(|w| w.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| err!("OpenSTA report: '{w}' is not a number in: {line}")))
        .collect()
}

/// Reads the data arrival part of a `report_checks -format full` report with
/// the slew, cap and input pin fields, in ns and pF.
pub fn read_report(text: &str) -> Result<TimedPath> {
    let lines: Vec<&str> = text.lines().collect();
    let unit = |name: &str, wanted: &str| -> Result<()> {
        let found = lines
            .iter()
            .find_map(|l| l.trim().strip_prefix(name).map(str::trim))
            .ok_or_else(|| err!("OpenSTA report: no {name} unit"))?;
        if found != wanted {
            bail!("OpenSTA report: {name} unit is {found}, not {wanted}");
        }
        Ok(())
    };
    unit("time ", "1ns")?;
    unit("capacitance ", "1pF")?;
    if lines.iter().any(|l| l.contains("No paths found")) {
        bail!("OpenSTA found no register-to-register path");
    }
    let field = |name: &str| -> Result<String> {
        lines
            .iter()
            .find_map(|l| l.trim().strip_prefix(name))
            .and_then(|rest| rest.split_whitespace().next())
            .map(str::to_string)
            .ok_or_else(|| err!("OpenSTA report: no {name} line"))
    };
    let startpoint = field("Startpoint:")?;
    let endpoint = field("Endpoint:")?;
    let header = lines
        .iter()
        .position(|l| l.split_whitespace().collect::<Vec<_>>() == ["Cap", "Slew", "Delay", "Time", "Description"])
        .ok_or_else(|| err!("OpenSTA report: no Cap, Slew, Delay, Time, Description header"))?;

    let mut clock_slew = None;
    let mut points = Vec::new();
    let mut arrival = None;
    for line in &lines[header + 1..] {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.chars().all(|c| c == '-') {
            continue;
        }
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        if trimmed.ends_with("data arrival time") {
            arrival = Some(numbers(&words[..1], line)?[0] * NS);
            break;
        }
        if trimmed.ends_with("clock network delay (ideal)") {
            continue;
        }
        if let Some(at) = words.iter().position(|w| *w == "clock") {
            if words[at..].last() != Some(&"edge)") || words[at..].get(2) != Some(&"(rise") {
                bail!("OpenSTA report: the path must start at a rising clock edge: {trimmed}");
            }
            let values = numbers(&words[..at], line)?;
            if values.len() != 3 {
                bail!("OpenSTA report: unparsed clock line: {trimmed}");
            }
            clock_slew = Some(values[0] * NS);
            continue;
        }
        let count = words.len();
        if count < 6 || !words[count - 1].starts_with('(') || !words[count - 1].ends_with(')') {
            bail!("OpenSTA report: unparsed line: {trimmed}");
        }
        let edge = match words[count - 3] {
            "^" => Edge::Rise,
            "v" => Edge::Fall,
            _ => bail!("OpenSTA report: no edge in: {trimmed}"),
        };
        let (instance, pin) = words[count - 2].rsplit_once('/').ok_or_else(|| err!("OpenSTA report: '{}' is not an instance pin", words[count - 2]))?;
        let values = numbers(&words[..count - 3], line)?;
        let (cap, slew, time) = match values.as_slice() {
            [slew, _delay, time] => (None, *slew, *time),
            [cap, slew, _delay, time] => (Some(cap * PF), *slew, *time),
            _ => bail!("OpenSTA report: unparsed line: {trimmed}"),
        };
        points.push(PathPoint {
            instance: instance.to_string(),
            pin: pin.to_string(),
            cell: words[count - 1].trim_matches(['(', ')']).to_string(),
            edge,
            cap,
            slew: slew * NS,
            arrival: time * NS,
        });
    }

    let arrival = arrival.ok_or_else(|| err!("OpenSTA report: no data arrival time"))?;
    let clock_slew = clock_slew.ok_or_else(|| err!("OpenSTA report: no clock edge line"))?;
    let last = points.last().ok_or_else(|| err!("OpenSTA report: the path has no pins"))?;
    if (last.arrival - arrival).abs() > 1e-3 * PS {
        bail!("OpenSTA report: data arrival {arrival:e} s is not the time at {}", last.name());
    }
    if points[0].instance != startpoint || last.instance != endpoint {
        bail!("OpenSTA report: the path runs from {} to {}, not from {startpoint} to {endpoint}", points[0].name(), last.name());
    }
    Ok(TimedPath { startpoint, endpoint, clock_slew, points, arrival })
}

/// Fails on any warning or error line from OpenSTA.
pub fn sta_problems(output: &str) -> Result<()> {
    let problems: Vec<&str> = output
        .lines()
        .map(str::trim)
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            lower.starts_with("warning") || lower.starts_with("error")
        })
        .collect();
    if problems.is_empty() { Ok(()) } else { bail!("OpenSTA reported:\n{}", problems.join("\n")) }
}

pub struct TimingSetup {
    pub sta: PathBuf,
    pub script: PathBuf,
    pub liberty: PathBuf,
    pub netlist: PathBuf,
    pub top: String,
    pub clock: String,
    pub clock_slew: f64,
    pub input_slew: f64,
    pub log: PathBuf,
}

/// Runs an OpenSTA script on the mapped netlist with the setup, and any
/// further variables, in its environment, keeps its output in the log, and
/// returns what it printed. A warning or error line fails.
pub fn run_sta(setup: &TimingSetup, extra: &[(&str, &str)]) -> Result<String> {
    for (what, path) in [("Liberty", &setup.liberty), ("netlist", &setup.netlist), ("OpenSTA script", &setup.script)] {
        if !path.is_file() {
            bail!("the {what} {} does not exist", path.display());
        }
    }
    let output = Command::new(&setup.sta)
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&setup.script)
        .env("USTRIP_LIBERTY", &setup.liberty)
        .env("USTRIP_NETLIST", &setup.netlist)
        .env("USTRIP_TOP", &setup.top)
        .env("USTRIP_CLOCK", &setup.clock)
        .env("USTRIP_CLOCK_SLEW", format!("{}", setup.clock_slew / NS))
        .env("USTRIP_INPUT_SLEW", format!("{}", setup.input_slew / NS))
        .envs(extra.iter().copied())
        .stdin(Stdio::null())
        .output()
        .map_err(|e| err!("can't start {}: {e}", setup.sta.display()))?;
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr);
    if let Some(folder) = setup.log.parent() {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(&setup.log, format!("{stdout}{stderr}"))?;
    if !output.status.success() {
        let last = stdout.lines().chain(stderr.lines()).filter(|l| !l.trim().is_empty()).last().unwrap_or("");
        bail!("OpenSTA exited with {}: {last}", output.status);
    }
    sta_problems(&stdout)?;
    sta_problems(&stderr)?;
    Ok(stdout)
}

/// Runs OpenSTA on the mapped netlist and reads its worst
/// register-to-register path.
pub fn time_design(setup: &TimingSetup) -> Result<(TimedPath, String)> {
    let stdout = run_sta(setup, &[])?;
    let path = read_report(&stdout)?;
    if (path.clock_slew - setup.clock_slew).abs() > 1e-3 * PS {
        bail!("OpenSTA used a clock slew of {:e} s, not the {:e} s we set", path.clock_slew, setup.clock_slew);
    }
    Ok((path, stdout))
}

// Edges along the path

#[derive(Debug, Clone, PartialEq)]
pub struct Launch {
    pub instance: String,
    pub cell: String,
    pub clock: String,
    pub output: String,
    pub output_edge: Edge,
    /// arc and row of the cell file that give this edge and its initial phase
    pub arc: usize,
    pub row: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub output: String,
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub sides: BTreeMap<String, bool>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub launch: Launch,
    pub stages: Vec<Stage>,
    pub capture: String,
    pub capture_pin: String,
    pub capture_edge: Edge,
}

fn cell_of<'a>(cells: &'a BTreeMap<String, Cell>, name: &str) -> Result<&'a Cell> {
    cells.get(name).ok_or_else(|| err!("no cell file for {name}"))
}

fn direction(cell: &Cell, pin: &str) -> Result<Direction> {
    cell.pin(pin).map(|p| p.direction).ok_or_else(|| err!("{} has no pin {pin}", cell.name))
}

/// Follows the report's edges through the cell files: the launch flop's
/// clock-to-output row, then for each cell the row that moves its path input
/// the reported way. That row must move the output as the report says, and
/// its other inputs are the side levels we hold.
pub fn plan_path(path: &TimedPath, cells: &BTreeMap<String, Cell>) -> Result<Plan> {
    let points = &path.points;
    if points.len() < 3 {
        bail!("the path has {} pins, fewer than clock, output and data", points.len());
    }

    // launch
    let clock = &points[0];
    let flop = cell_of(cells, &clock.cell)?;
    if !flop.pin(&clock.pin).is_some_and(|p| p.clock) || clock.edge != Edge::Rise {
        bail!("the path starts at {} {}, not at a rising clock pin", clock.name(), edge_mark(clock.edge));
    }
    let output = &points[1];
    if output.instance != clock.instance || direction(flop, &output.pin)? != Direction::Output {
        bail!("{} does not follow {} as its output", output.name(), clock.name());
    }
    let (arc, row) = flop
        .arcs
        .iter()
        .enumerate()
        .filter(|(_, a)| a.kind == "rising_edge" && a.related == clock.pin && a.pin == output.pin)
        .find_map(|(k, a)| {
            a.rows.iter().position(|r| r.get(&output.pin).and_then(State::single_edge) == Some(output.edge)).map(|r| (k, r))
        })
        .ok_or_else(|| err!("{} has no row of {} to {} that gives {} {}", flop.name, clock.pin, output.pin, output.pin, edge_mark(output.edge)))?;
    let launch = Launch {
        instance: clock.instance.clone(),
        cell: flop.name.clone(),
        clock: clock.pin.clone(),
        output: output.pin.clone(),
        output_edge: output.edge,
        arc,
        row,
    };

    // cells between the flops
    let mut stages = Vec::new();
    let mut edge = output.edge;
    let mut k = 2;
    while k < points.len() {
        let input = &points[k];
        if input.edge != edge {
            bail!("the report has {} {} on a net that moves {}", input.name(), edge_mark(input.edge), edge_mark(edge));
        }
        let cell = cell_of(cells, &input.cell)?;
        if direction(cell, &input.pin)? != Direction::Input {
            bail!("{} is not an input", input.name());
        }
        if k == points.len() - 1 {
            return Ok(Plan { launch, stages, capture: input.instance.clone(), capture_pin: input.pin.clone(), capture_edge: edge });
        }
        let output = &points[k + 1];
        if output.instance != input.instance || direction(cell, &output.pin)? != Direction::Output {
            bail!("{} does not follow {} as its output", output.name(), input.name());
        }
        let arc = cell
            .arcs
            .iter()
            .find(|a| a.kind == "combinational" && a.related == input.pin && a.pin == output.pin)
            .ok_or_else(|| err!("{} has no arc from {} to {}", cell.name, input.pin, output.pin))?;
        let row = arc
            .rows
            .iter()
            .find(|r| r.get(&input.pin).and_then(State::single_edge) == Some(input.edge))
            .ok_or_else(|| err!("{} has no row with {} {}", cell.name, input.pin, edge_mark(input.edge)))?;
        let row = expand_free(row).remove(0);
        let simulated = row.get(&output.pin).and_then(State::single_edge);
        if simulated != Some(output.edge) {
            bail!(
                "the report has {} {} after {} {}, and {} moves {} the other way",
                output.name(),
                edge_mark(output.edge),
                input.name(),
                edge_mark(input.edge),
                cell.name,
                output.pin
            );
        }
        let mut sides = BTreeMap::new();
        for pin in cell.inputs().filter(|p| p.name != input.pin) {
            match row.get(&pin.name) {
                Some(State::Level(level)) => sides.insert(pin.name.clone(), *level),
                other => bail!("{} row with {} {} gives side pin {} as {other:?}", cell.name, input.pin, edge_mark(input.edge), pin.name),
            };
        }
        stages.push(Stage {
            instance: input.instance.clone(),
            cell: cell.name.clone(),
            input: input.pin.clone(),
            output: output.pin.clone(),
            input_edge: input.edge,
            output_edge: output.edge,
            sides,
        });
        edge = output.edge;
        k += 2;
    }
    bail!("the path ends at an output, not at a data pin")
}

// Deck

pub struct PathSetup<'a> {
    pub corner: &'a Corner,
    pub netlists: PathBuf,
    pub decks: PathBuf,
    pub runner: &'a Runner,
}

/// One net of the path in the deck (node `s0`, `s1`, ...) and the edge it
/// must make.
#[derive(Debug, Clone, PartialEq)]
pub struct PathNode {
    pub label: String,
    pub edge: Edge,
    pub sta_arrival: f64,
}

fn subckt_ports(setup: &PathSetup, cell: &str) -> Result<Vec<String>> {
    let path = setup.netlists.join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&path).map_err(|e| err!("{cell}: can't read {}: {e}", path.display()))?;
    crate::extract::subckt_ports(&text, cell)
}

/// The path circuit: the launch flop with its initial phase and clock ramp,
/// each path cell with its side pins held, and every other receiver of a path
/// net as a load. Receiver flops share the launch clock, as on the chip.
pub fn path_deck(setup: &PathSetup, path: &TimedPath, plan: &Plan, netlist: &Netlist, cells: &BTreeMap<String, Cell>) -> Result<(String, Vec<PathNode>)> {
    let corner = setup.corner;
    let vdd = corner.vdd;
    let high = spice_number(vdd);
    let flop = cell_of(cells, &plan.launch.cell)?;
    let arc = &flop.arcs[plan.launch.arc];
    let row = expand_free(&arc.rows[plan.launch.row]).remove(0);
    let timeline = Timeline::of(arc);
    let ramp = ramp_time(path.clock_slew, &corner.header, Edge::Rise);

    // path nets and the instance that drives each
    let launch = netlist.instance(&plan.launch.instance)?;
    let mut nets = vec![(launch.pins.get(&plan.launch.output).cloned().ok_or_else(|| err!("{} has no net on {}", launch.name, plan.launch.output))?, launch.name.clone())];
    for stage in &plan.stages {
        let instance = netlist.instance(&stage.instance)?;
        let input = instance.pins.get(&stage.input).ok_or_else(|| err!("{} has no net on {}", instance.name, stage.input))?;
        if *input != nets.last().unwrap().0 {
            bail!("{}/{} is on {input}, not on the path net {}", instance.name, stage.input, nets.last().unwrap().0);
        }
        let output = instance.pins.get(&stage.output).ok_or_else(|| err!("{} has no net on {}", instance.name, stage.output))?;
        nets.push((output.clone(), instance.name.clone()));
    }
    let capture = netlist.instance(&plan.capture)?;
    if capture.pins.get(&plan.capture_pin) != Some(&nets.last().unwrap().0) {
        bail!("{}/{} is not on the last path net {}", capture.name, plan.capture_pin, nets.last().unwrap().0);
    }
    let node_of: BTreeMap<&str, String> = nets.iter().enumerate().map(|(k, (net, _))| (net.as_str(), format!("s{k}"))).collect();

    // one driver a net
    for (net, driver) in &nets {
        for (instance, pin) in netlist.pins_on(net) {
            let cell = cell_of(cells, &instance.cell)?;
            if direction(cell, pin)? == Direction::Output && &instance.name != driver {
                bail!("path net {net} is driven by {} as well as {driver}", instance.name);
            }
        }
    }

    // instances: the launch flop, the path cells and every receiver of a path net
    let mut placed: Vec<&str> = vec![launch.name.as_str()];
    for (net, _) in &nets {
        for (instance, _) in netlist.pins_on(net) {
            if !placed.contains(&instance.name.as_str()) {
                placed.push(&instance.name);
            }
        }
    }
    let mut circuit = String::new();
    let mut includes = Vec::new();
    for (number, name) in placed.iter().enumerate() {
        let instance = netlist.instance(name)?;
        let cell = cell_of(cells, &instance.cell)?;
        let stage = plan.stages.iter().position(|s| s.instance == instance.name);
        let is_launch = instance.name == launch.name;
        let first_load = instance.pins.iter().find(|(_, net)| node_of.contains_key(net.as_str())).map(|(p, _)| p.clone());
        let loaded = |pin: &str| -> Result<Option<String>> {
            let Some(net) = instance.pins.get(pin) else { return Ok(None) };
            Ok(node_of.get(net.as_str()).cloned())
        };

        if is_launch && instance.pins.iter().any(|(p, net)| *p != plan.launch.output && node_of.contains_key(net.as_str())) {
            bail!("the launch flop {} takes a path net on an input", instance.name);
        }
        let mut nodes = BTreeMap::new();
        for pin in &cell.pins {
            let node = if is_launch {
                if pin.name == plan.launch.output {
                    "s0".to_string()
                } else if pin.clock {
                    "clock".to_string()
                } else if pin.direction == Direction::Input {
                    format!("launch_{}", pin.name)
                } else {
                    format!("open{number}_{}", pin.name)
                }
            } else if let Some(k) = stage.filter(|k| plan.stages[*k].output == pin.name) {
                format!("s{}", k + 1)
            } else if let Some(k) = stage.filter(|k| plan.stages[*k].sides.contains_key(&pin.name)) {
                if loaded(&pin.name)?.is_some() {
                    bail!("side pin {}/{} is on a path net, so it can't be held", instance.name, pin.name);
                }
                if plan.stages[k].sides[&pin.name] { "supply".to_string() } else { "0".to_string() }
            } else if let Some(node) = loaded(&pin.name)? {
                if pin.direction == Direction::Output {
                    bail!("{}/{} drives a path net", instance.name, pin.name);
                }
                node
            } else if pin.direction == Direction::Output {
                format!("open{number}_{}", pin.name)
            } else if pin.clock {
                "clock".to_string()
            } else {
                let reference = first_load.as_deref().unwrap_or(&pin.name);
                match side_levels(cell, reference).get(&pin.name) {
                    Some(State::Level(true)) => "supply".to_string(),
                    Some(State::Level(false)) => "0".to_string(),
                    other => bail!("{} has no level for side pin {} of a load ({other:?})", cell.name, pin.name),
                }
            };
            nodes.insert(pin.name.clone(), node);
        }
        let ports = subckt_ports(setup, &cell.name)?;
        let mut line = format!("x{number}");
        for port in &ports {
            let node = match port.as_str() {
                "VPWR" | "VPB" => "supply".to_string(),
                "VGND" | "VNB" => "0".to_string(),
                pin => nodes.get(pin).cloned().ok_or_else(|| err!("{}: port {pin} is not a pin of the cell file", cell.name))?,
            };
            line.push(' ');
            line.push_str(&node);
        }
        writeln!(circuit, "* {} {}", instance.name, cell.name).unwrap();
        writeln!(circuit, "{line} {}", cell.name).unwrap();
        let include = format!(".include \"{}\"", setup.netlists.join(format!("{}.spice", cell.name)).display());
        if !includes.contains(&include) {
            includes.push(include);
        }
    }

    // launch stimulus
    let mut sources = String::new();
    for pin in flop.inputs() {
        let node = if pin.clock { "clock".to_string() } else { format!("launch_{}", pin.name) };
        let state = row.get(&pin.name).ok_or_else(|| err!("{} row has no state for {}", flop.name, pin.name))?;
        writeln!(sources, "{}", waveform(&format!("v_{}", pin.name), &node, arc.init[plan.launch.row].get(&pin.name), state, &timeline, vdd, "ramp")?).unwrap();
    }

    // measures
    let t = &corner.header.thresholds;
    let edge_time = spice_number(timeline.edge);
    let word = |edge: Edge| if edge == Edge::Rise { "rise" } else { "fall" };
    let mut measures = String::new();
    writeln!(measures, "meas tran m_clock when v(clock)={} rise=1 td={edge_time}", spice_number(vdd * t.input_rise / 100.0)).unwrap();
    writeln!(measures, "echo \"clock = $&m_clock\"").unwrap();
    let mut path_nodes = Vec::new();
    let mut edges = vec![plan.launch.output_edge];
    edges.extend(plan.stages.iter().map(|s| s.output_edge));
    let mut labels = vec![format!("{}/{}", plan.launch.instance, plan.launch.output)];
    labels.extend(plan.stages.iter().map(|s| format!("{}/{}", s.instance, s.output)));
    for (k, (edge, label)) in edges.iter().zip(labels).enumerate() {
        let threshold = if *edge == Edge::Rise { t.output_rise } else { t.output_fall };
        writeln!(measures, "meas tran m_level{k} find v(s{k}) at={edge_time}").unwrap();
        writeln!(measures, "meas tran m_cross{k} when v(s{k})={} {}=1 td={edge_time}", spice_number(vdd * threshold / 100.0), word(*edge)).unwrap();
        writeln!(measures, "echo \"level{k} = $&m_level{k}\"").unwrap();
        writeln!(measures, "echo \"cross{k} = $&m_cross{k}\"").unwrap();
        let sta_arrival = path
            .points
            .iter()
            .find(|p| p.name() == label)
            .map(|p| p.arrival)
            .ok_or_else(|| err!("the report has no arrival at {label}"))?;
        path_nodes.push(PathNode { label, edge: *edge, sta_arrival });
    }

    let stop = timeline.edge + ramp + (2.0 * NS).max(4.0 * path.arrival);
    // On lfsr7 at a 100 ps clock slew, a 4 ps step put the arrival at D
    // within 0.1 ps of a 0.25 ps step, in a third of the time.
    let step = (ramp / 40.0).clamp(0.05 * PS, 4.0 * PS);
    let mut fields = BTreeMap::new();
    fields.insert("design", netlist.module.clone());
    fields.insert("start", format!("{}/{}", plan.launch.instance, plan.launch.clock));
    fields.insert("end", format!("{}/{}", plan.capture, plan.capture_pin));
    fields.insert("models", corner.models.display().to_string());
    fields.insert("section", corner.section.clone());
    fields.insert("includes", includes.join("\n"));
    fields.insert("temp", format!("{}", corner.temp));
    fields.insert("gmin", spice_number(GMIN));
    fields.insert("ramp", spice_number(ramp));
    fields.insert("vdd", high);
    fields.insert("sources", sources);
    fields.insert("circuit", circuit);
    fields.insert("step", spice_number(step));
    fields.insert("stop", spice_number(stop));
    fields.insert("measures", measures);
    let template = load_template(&setup.decks, "path.sp")?;
    Ok((fill(&template, &fields)?, path_nodes))
}

// Comparison

/// Relative error of OpenSTA's arrival against ngspice's, within the bound.
pub fn compare_arrival(label: &str, sta: f64, spice: f64) -> Result<f64> {
    if !(spice > 0.0 && spice.is_finite() && sta.is_finite()) {
        bail!("{label}: arrival OpenSTA {sta:e} s, ngspice {spice:e} s");
    }
    let error = (sta - spice) / spice;
    if error.abs() > PATH_BOUND {
        bail!("{label}: OpenSTA {:.2} ps against ngspice {:.2} ps is {:+.2} %, past {} %", sta / PS, spice / PS, error * 100.0, PATH_BOUND * 100.0);
    }
    Ok(error)
}

/// Arrivals at each path node from the deck's output, after checking that
/// each node sat at the level before its edge.
pub fn spice_arrivals(output: &JobOutput, nodes: &[PathNode], vdd: f64) -> Result<Vec<f64>> {
    let clock = output.get("path", "clock")?;
    let mut arrivals = Vec::new();
    for (k, node) in nodes.iter().enumerate() {
        let level = output.get("path", &format!("level{k}"))?;
        let start = if node.edge == Edge::Rise { 0.0 } else { vdd };
        if (level - start).abs() > LEVEL_MARGIN * vdd {
            bail!("{} sits at {level:.3} V before the clock edge, so it can't make the {} edge the report has", node.label, edge_mark(node.edge));
        }
        arrivals.push(output.get("path", &format!("cross{k}"))? - clock);
    }
    Ok(arrivals)
}

pub struct PathResult {
    pub table: String,
    pub error: f64,
}

/// Simulates the timed path and holds OpenSTA's data arrival to ngspice's.
pub fn path_check(setup: &PathSetup, path: &TimedPath, netlist: &Netlist, cells: &BTreeMap<String, Cell>) -> Result<PathResult> {
    let plan = plan_path(path, cells)?;
    let (deck, nodes) = path_deck(setup, path, &plan, netlist, cells)?;
    let job = Job { name: format!("{} path {} to {}", netlist.module, path.startpoint, path.endpoint), deck, points: vec!["path".into()] };
    let output = setup.runner.run(&[job]).remove(0)?;
    let arrivals = spice_arrivals(&output, &nodes, setup.corner.vdd)?;

    let mut table = String::from("| stage | edge | OpenSTA ps | ngspice ps | error % |\n|---|---|---|---|---|\n");
    for (node, spice) in nodes.iter().zip(&arrivals) {
        let error = (node.sta_arrival - spice) / spice;
        writeln!(table, "| {} | {} | {:.2} | {:.2} | {:+.2} |", node.label, edge_mark(node.edge), node.sta_arrival / PS, spice / PS, error * 100.0).unwrap();
    }
    let end = format!("{}/{}", plan.capture, plan.capture_pin);
    let spice_end = *arrivals.last().unwrap();
    let error = (path.arrival - spice_end) / spice_end;
    writeln!(table, "| {end} | {} | {:.2} | {:.2} | {:+.2} |", edge_mark(plan.capture_edge), path.arrival / PS, spice_end / PS, error * 100.0).unwrap();
    match compare_arrival(&format!("data arrival at {end}"), path.arrival, spice_end) {
        Ok(error) => Ok(PathResult { table, error }),
        Err(e) => bail!("{table}{e}"),
    }
}

pub fn load_cells(folder: &Path, netlist: &Netlist) -> Result<BTreeMap<String, Cell>> {
    let mut cells = BTreeMap::new();
    for instance in &netlist.instances {
        if !cells.contains_key(&instance.cell) {
            let cell = Cell::load(&folder.join(format!("{}.toml", instance.cell)))?;
            cells.insert(instance.cell.clone(), cell);
        }
    }
    Ok(cells)
}

#[cfg(test)]
mod tests {
    use super::*;

    const UNITS: &str = " time 1ns\n capacitance 1pF\n resistance 1ohm\n";

    // made-up figures in OpenSTA's layout: an inverting stage, then a buffer
    const REPORT: &str = "Startpoint: r1 (rising edge-triggered flip-flop clocked by core_clock)
Endpoint: r2 (rising edge-triggered flip-flop clocked by core_clock)
Path Group: core_clock
Path Type: max

       Cap       Slew      Delay       Time   Description
-----------------------------------------------------------------------------------
              0.10000    0.00000    0.00000   clock core_clock (rise edge)
                         0.00000    0.00000   clock network delay (ideal)
              0.10000    0.00000    0.00000 ^ r1/CLK (sky130_fd_sc_hd__dfrtp_4)
   0.00600    0.08000    0.40000    0.40000 ^ r1/Q (sky130_fd_sc_hd__dfrtp_4)
              0.08000    0.00000    0.40000 ^ u1/A (sky130_fd_sc_hd__clkinv_2)
   0.00300    0.04000    0.05000    0.45000 v u1/Y (sky130_fd_sc_hd__clkinv_2)
              0.04000    0.00000    0.45000 v u2/A (sky130_fd_sc_hd__clkbuf_4)
   0.00200    0.03000    0.10000    0.55000 v u2/X (sky130_fd_sc_hd__clkbuf_4)
              0.03000    0.00000    0.55000 v r2/D (sky130_fd_sc_hd__dfrtp_4)
                                    0.55000   data arrival time

              0.10000   10.00000   10.00000   clock core_clock (rise edge)
                                   10.00000 ^ r2/CLK (sky130_fd_sc_hd__dfrtp_4)
";

    fn report() -> String {
        format!("{UNITS}{REPORT}")
    }

    fn cells() -> BTreeMap<String, Cell> {
        [
            include_str!("../../cells/sky130_fd_sc_hd__dfrtp_4.toml"),
            include_str!("../../cells/sky130_fd_sc_hd__clkinv_2.toml"),
            include_str!("../../cells/sky130_fd_sc_hd__clkbuf_4.toml"),
            include_str!("../../cells/sky130_fd_sc_hd__nand2_1.toml"),
        ]
        .iter()
        .map(|text| Cell::parse(text).unwrap())
        .map(|cell| (cell.name.clone(), cell))
        .collect()
    }

    #[test]
    fn reads_the_data_arrival_part() {
        let path = read_report(&report()).unwrap();
        assert_eq!((path.startpoint.as_str(), path.endpoint.as_str()), ("r1", "r2"));
        assert!((path.clock_slew - 100.0 * PS).abs() < 1e-18);
        assert!((path.arrival - 550.0 * PS).abs() < 1e-18);
        assert_eq!(path.points.len(), 7);
        let inverter = &path.points[3];
        assert_eq!((inverter.name().as_str(), inverter.edge), ("u1/Y", Edge::Fall));
        assert!((inverter.cap.unwrap() - 3.0e-15).abs() < 1e-24);
        assert_eq!(path.points[2].cap, None);
    }

    #[test]
    fn missing_or_garbled_reports_fail() {
        let text = report();
        assert!(read_report("").is_err());
        assert!(read_report(REPORT).unwrap_err().0.contains("unit"));
        assert!(read_report(&text.replace(" time 1ns", " time 1ps")).is_err());
        assert!(read_report(&format!("{UNITS}No paths found.\n")).unwrap_err().0.contains("no register-to-register path"));
        assert!(read_report(&text.replace("data arrival time", "data arrival")).is_err());
        assert!(read_report(&text.replace("Cap       Slew", "Slew       Cap")).is_err());
        assert!(read_report(&text.replace("0.45000 v u1/Y", "0.45000 u1/Y")).is_err());
        assert!(read_report(&text.replace("0.03000    0.10000", "0.03000    O.10000")).is_err());
        assert!(read_report(&text.replace("                         0.00000    0.00000   clock network delay (ideal)\n", "   clock network delay (propagated)\n")).is_err());
        assert!(read_report(&text.replace("0.55000   data arrival time", "0.56000   data arrival time")).is_err());
        assert!(read_report(&text.replace("Endpoint: r2", "Endpoint: r3")).is_err());
        assert!(read_report(&text.replace("core_clock (rise edge)\n                         0.00000", "core_clock (fall edge)\n                         0.00000")).is_err());
    }

    #[test]
    fn opensta_warnings_and_errors_fail() {
        assert!(sta_problems(&report()).is_ok());
        let warned = format!("Warning: path.tcl line 14, set_input_transition nokit_port not found.\n{}", report());
        assert!(sta_problems(&warned).unwrap_err().0.contains("nokit_port"));
        assert!(sta_problems("Error: cannot read file nokit.lib.\n").is_err());
    }

    #[test]
    fn edges_follow_an_inverting_then_a_buffering_stage() {
        let path = read_report(&report()).unwrap();
        let plan = plan_path(&path, &cells()).unwrap();
        assert_eq!(plan.launch.output_edge, Edge::Rise);
        let launch_row = &cells()["sky130_fd_sc_hd__dfrtp_4"].arcs[plan.launch.arc].rows[plan.launch.row];
        assert_eq!(launch_row["Q"], State::Edges(vec![Edge::Rise]));
        let edges: Vec<(Edge, Edge)> = plan.stages.iter().map(|s| (s.input_edge, s.output_edge)).collect();
        assert_eq!(edges, vec![(Edge::Rise, Edge::Fall), (Edge::Fall, Edge::Fall)]);
        assert_eq!((plan.capture.as_str(), plan.capture_pin.as_str(), plan.capture_edge), ("r2", "D", Edge::Fall));

        // the other launch edge takes the other row and its own initial phase
        let falling = report().replace("^ r1/Q", "v r1/Q").replace("^ u1/A", "v u1/A").replace("v u1/Y", "^ u1/Y").replace("v u2/", "^ u2/").replace("v r2/D", "^ r2/D");
        let plan = plan_path(&read_report(&falling).unwrap(), &cells()).unwrap();
        let flop = &cells()["sky130_fd_sc_hd__dfrtp_4"];
        assert_eq!(flop.arcs[plan.launch.arc].rows[plan.launch.row]["D"], State::Level(false));
        assert_eq!(plan.stages[1].output_edge, Edge::Rise);
    }

    #[test]
    fn edges_the_cells_cannot_make_fail() {
        let cells = cells();
        let inverter_keeps = report().replace("v u1/Y", "^ u1/Y").replace("v u2/", "^ u2/").replace("v r2/D", "^ r2/D");
        assert!(plan_path(&read_report(&inverter_keeps).unwrap(), &cells).unwrap_err().0.contains("u1/Y"));
        let buffer_flips = report().replace("v u2/X", "^ u2/X").replace("v r2/D", "^ r2/D");
        assert!(plan_path(&read_report(&buffer_flips).unwrap(), &cells).unwrap_err().0.contains("u2/X"));
        let net_flips = report().replace("v u2/A", "^ u2/A");
        assert!(plan_path(&read_report(&net_flips).unwrap(), &cells).is_err());
        let falling_clock = report().replace("^ r1/CLK", "v r1/CLK");
        assert!(plan_path(&read_report(&falling_clock).unwrap(), &cells).is_err());
        let mut without_buffer = cells.clone();
        without_buffer.remove("sky130_fd_sc_hd__clkbuf_4");
        assert!(plan_path(&read_report(&report()).unwrap(), &without_buffer).is_err());
    }

    #[test]
    fn arrival_just_inside_and_just_past_the_bound() {
        let spice = 655.0 * PS;
        assert!(compare_arrival("D", spice * 1.0999, spice).is_ok());
        assert!(compare_arrival("D", spice * 0.9001, spice).is_ok());
        assert!(compare_arrival("D", spice * 1.1001, spice).is_err());
        assert!(compare_arrival("D", spice * 0.8999, spice).is_err());
        assert!(compare_arrival("D", f64::NAN, spice).is_err());
        assert!(compare_arrival("D", spice, -spice).is_err());
        assert!(compare_arrival("D", spice, 0.0).is_err());
    }

    fn spice_output(levels: [f64; 2]) -> JobOutput {
        let values = [("clock", 4.1e-9), ("level0", levels[0]), ("cross0", 4.5e-9), ("level1", levels[1]), ("cross1", 4.6e-9)];
        let results = values.iter().map(|(k, v)| (k.to_string(), *v)).collect();
        JobOutput { points: BTreeMap::from([("path".to_string(), results)]) }
    }

    #[test]
    fn nodes_that_start_at_the_wrong_level_fail() {
        let nodes = vec![
            PathNode { label: "r1/Q".into(), edge: Edge::Rise, sta_arrival: 0.0 },
            PathNode { label: "u1/Y".into(), edge: Edge::Fall, sta_arrival: 0.0 },
        ];
        let arrivals = spice_arrivals(&spice_output([0.01, 1.79]), &nodes, 1.8).unwrap();
        assert!((arrivals[1] - 0.5e-9).abs() < 1e-18);
        assert!(spice_arrivals(&spice_output([1.79, 1.79]), &nodes, 1.8).unwrap_err().0.contains("r1/Q"));
        assert!(spice_arrivals(&spice_output([0.01, 0.01]), &nodes, 1.8).unwrap_err().0.contains("u1/Y"));
    }

    #[test]
    fn a_missing_opensta_or_netlist_fails() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let out = root.join("target/test-runs/sta-missing");
        let mut setup = TimingSetup {
            sta: PathBuf::from("/nonexistent/sta"),
            script: root.join("tcl/path.tcl"),
            liberty: root.join("tcl/path.tcl"),
            netlist: root.join("tests/cases/designs/lfsr7.v"),
            top: "lfsr7".into(),
            clock: "clk".into(),
            clock_slew: 100.0 * PS,
            input_slew: 100.0 * PS,
            log: out.join("sta.log"),
        };
        assert!(time_design(&setup).unwrap_err().0.contains("can't start"));
        setup.netlist = out.join("nokit.v");
        assert!(time_design(&setup).unwrap_err().0.contains("does not exist"));
    }

    const NETLIST: &str = "module pair(clk, rst_n, q);
  input clk; wire clk; input rst_n; wire rst_n;
  output [1:0] q; wire [1:0] q;
  wire n1; wire n2; wire n3;
  sky130_fd_sc_hd__dfrtp_4 r1 (.CLK(clk), .D(q[1]), .Q(q[0]), .RESET_B(rst_n));
  sky130_fd_sc_hd__clkinv_2 u3 (.A(q[0]), .Y(n3));
  sky130_fd_sc_hd__nand2_1 u1 (.A(n3), .B(q[0]), .Y(n1));
  sky130_fd_sc_hd__clkbuf_4 u2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__dfrtp_4 r2 (.CLK(clk), .D(n2), .Q(q[1]), .RESET_B(rst_n));
endmodule
";

    const PAIR_REPORT: &str = "Startpoint: r1 (rising edge-triggered flip-flop clocked by core_clock)
Endpoint: r2 (rising edge-triggered flip-flop clocked by core_clock)

       Cap       Slew      Delay       Time   Description
-----------------------------------------------------------------------------------
              0.10000    0.00000    0.00000   clock core_clock (rise edge)
                         0.00000    0.00000   clock network delay (ideal)
              0.10000    0.00000    0.00000 ^ r1/CLK (sky130_fd_sc_hd__dfrtp_4)
   0.00900    0.07000    0.45000    0.45000 v r1/Q (sky130_fd_sc_hd__dfrtp_4)
              0.07000    0.00000    0.45000 v u1/B (sky130_fd_sc_hd__nand2_1)
   0.00300    0.05000    0.08000    0.53000 ^ u1/Y (sky130_fd_sc_hd__nand2_1)
              0.05000    0.00000    0.53000 ^ u2/A (sky130_fd_sc_hd__clkbuf_4)
   0.00200    0.03000    0.11000    0.64000 ^ u2/X (sky130_fd_sc_hd__clkbuf_4)
              0.03000    0.00000    0.64000 ^ r2/D (sky130_fd_sc_hd__dfrtp_4)
                                    0.64000   data arrival time
";

    /// Each test has its own folder, because tests run in parallel.
    fn deck_of(name: &str, netlist_text: &str) -> Result<(String, Vec<PathNode>)> {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let folder = root.join("target/test-runs").join(name);
        std::fs::create_dir_all(&folder).unwrap();
        for (cell, ports) in [
            ("sky130_fd_sc_hd__dfrtp_4", "CLK D RESET_B VGND VNB VPB VPWR Q"),
            ("sky130_fd_sc_hd__clkinv_2", "A VGND VNB VPB VPWR Y"),
            ("sky130_fd_sc_hd__nand2_1", "A B VGND VNB VPB VPWR Y"),
            ("sky130_fd_sc_hd__clkbuf_4", "A VGND VNB VPB VPWR X"),
        ] {
            std::fs::write(folder.join(format!("{cell}.spice")), format!(".subckt {cell} {ports}\n.ends\n")).unwrap();
        }
        let header = crate::kit::test_header("tt");
        let corner = Corner { name: "tt".into(), section: "tt".into(), vdd: 1.8, temp: 25.0, header, models: folder.join("models.spice") };
        let runner = Runner::new(&folder.join("runs"));
        let setup = PathSetup { corner: &corner, netlists: folder.clone(), decks: root.join("decks"), runner: &runner };
        let path = read_report(&format!("{UNITS}{PAIR_REPORT}")).unwrap();
        let plan = plan_path(&path, &cells()).unwrap();
        let netlist = super::super::mapping::read_netlist(netlist_text).unwrap();
        path_deck(&setup, &path, &plan, &netlist, &cells())
    }

    #[test]
    fn the_deck_holds_sides_and_loads_every_receiver() {
        let (deck, nodes) = deck_of("path-deck", NETLIST).unwrap();
        let lines: Vec<&str> = deck.lines().collect();
        let instance = |name: &str| lines[lines.iter().position(|l| l.starts_with(&format!("* {name} "))).unwrap() + 1];
        assert!(instance("r1").starts_with("x0 clock launch_D launch_RESET_B 0 0 supply supply s0 "), "{deck}");
        assert!(instance("u3").contains(" s0 0 0 supply supply open"), "{deck}");
        assert!(instance("u1").ends_with(" supply s0 0 0 supply supply s1 sky130_fd_sc_hd__nand2_1"), "{deck}");
        assert!(instance("u2").contains(" s1 0 0 supply supply s2 "), "{deck}");
        assert!(instance("r2").contains(" clock s2 supply 0 0 supply supply open"), "{deck}");
        let edges: Vec<Edge> = nodes.iter().map(|n| n.edge).collect();
        assert_eq!(edges, vec![Edge::Fall, Edge::Rise, Edge::Rise]);
        assert!(deck.contains("v(s2)=9.000000e-1 rise=1"), "{deck}");
        assert!(deck.contains("v(s0)=9.000000e-1 fall=1"), "{deck}");
    }

    #[test]
    fn a_held_side_pin_on_a_path_net_fails() {
        let error = deck_of("path-held-side", &NETLIST.replace(".A(n3), .B(q[0])", ".A(q[0]), .B(q[0])")).unwrap_err().0;
        assert!(error.contains("side pin u1/A"), "{error}");
        assert!(deck_of("path-loop", &NETLIST.replace(".A(n1), .X(n2)", ".A(n3), .X(n2)")).is_err());
    }
}
