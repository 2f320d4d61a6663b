// Transistor-level reference decks of the stage bench

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::cells::{slowest, Arc, Cell, Edge, State};
use crate::characterize::delay::QUIET_STEP;
use crate::characterize::side_levels;
use crate::characterize::stimulus::{arc_instances, port_nodes, ramp_time, row_edge, waveform, Timeline, SETTLE_PER_FARAD};
use crate::characterize::GMIN;
use crate::kit::KitHeader;
use crate::model::Corner;
use crate::net::bench::fnv1a;
use crate::net::reduce::elmore;
use crate::net::tree::Tree;
use crate::net::{Levels, SinkTiming};
use crate::spice::{fill, parse_output, JobOutput};
use crate::units::{spice_number, NS, PS};
use crate::{bail, err, Result};

/// Settling after an initial phase, on top of ten time constants of a
/// 10 kohm output into the net (the characterisation's allowance for its
/// loads). The extra nanosecond covers the receivers' own charge and the
/// wire's resistance, which the 10 kohm leaves out.
const SETTLE_FLOOR: f64 = 1.0 * NS;

/// Largest distance from the starting rail, as a share of VDD, of the
/// driver pin and every sink at the edge. A net that is further away has
/// not settled, and its delay would be short.
pub const SETTLED_SHARE: f64 = 0.01;

/// Run after the edge: the input ramp, a nanosecond, 30 kohm times the net's
/// capacitance (the allowance of the characterisation's delay runs), and
/// five times the wire's own Elmore delay, by which a step through the wire
/// alone has passed 80 % of its swing at every node (Markov's inequality,
/// as in the solver bench).
const RUN_FLOOR: f64 = 1.0 * NS;
const RUN_OHM: f64 = 30e3;
const RUN_ELMORES: f64 = 5.0;

/// Time points after the edge: a breakpoint grid whose first spacing is a
/// twenty-fifth of the fastest input ramp (1 to 10 ps, as the
/// characterisation's delay runs take it), each spacing 1.5 % longer than
/// the one before, until it reaches the largest step. On a deck of
/// nand2_1 driving three nets with 26 receiver cells, a 7 ps start gave
/// every crossing within 0.19 ps of a run with a 0.5 ps largest step, in
/// 725 time points, where 600 points 7 ps apart took 2795 for 0.09 ps.
const GRID_GROWTH: f64 = 1.015;

/// A file that a deck reads. The deck names it by its path and the cache
/// key holds its content, so a copy of the project in another folder
/// reuses a reference.
#[derive(Debug, Clone, PartialEq)]
pub enum Include {
    Lib { path: PathBuf, section: String },
    File(PathBuf),
}

impl Include {
    fn line(&self) -> String {
        match self {
            Include::Lib { path, section } => format!(".lib \"{}\" {section}", path.display()),
            Include::File(path) => format!(".include \"{}\"", path.display()),
        }
    }

    fn keyed(&self) -> Result<String> {
        let (path, head) = match self {
            Include::Lib { path, section } => (path, format!(".lib {section}")),
            Include::File(path) => (path, ".include".to_string()),
        };
        Ok(format!("{head}\n{}", expanded(path)?))
    }
}

/// Most nested `.include` levels that `expanded` follows
const INCLUDE_DEPTH: usize = 8;

/// A netlist with every `.include` replaced by the file it names, a relative
/// path taken from the including file's folder. The sign-off hands the bench
/// cell over as a file that includes our netlist, so its ports and its
/// content are only in the included file.
pub fn expanded(path: &Path) -> Result<String> {
    expand(path, 0)
}

fn expand(path: &Path, depth: usize) -> Result<String> {
    if depth > INCLUDE_DEPTH {
        bail!("{}: includes nest deeper than {INCLUDE_DEPTH}", path.display());
    }
    let text = std::fs::read_to_string(path).map_err(|e| err!("can't read {}: {e}", path.display()))?;
    let mut out = String::with_capacity(text.len());
    for line in text.lines() {
        let trimmed = line.trim_start();
        if trimmed.get(..8).is_some_and(|head| head.eq_ignore_ascii_case(".include")) {
            let named = trimmed[8..].trim().trim_matches(|c| c == '"' || c == '\'');
            if named.is_empty() {
                bail!("{}: an .include names no file", path.display());
            }
            let target = path.parent().unwrap_or(Path::new(".")).join(named);
            out.push_str(&expand(&target, depth + 1)?);
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    Ok(out)
}

/// The device models and the netlist of every cell that the decks hold
#[derive(Debug, Clone)]
pub struct Sources {
    pub models: Include,
    pub netlists: BTreeMap<String, PathBuf>,
}

/// A receiver cell at every sink of a net, its other inputs held at the
/// levels that let the pin see its real load
#[derive(Debug, Clone, PartialEq)]
pub struct Receiver {
    pub cell: String,
    pub pin: String,
    pub ports: Vec<String>,
    pub sides: BTreeMap<String, bool>,
}

impl Receiver {
    pub fn new(cell: &Cell, pin: &str, ports: &[String]) -> Result<Receiver> {
        if !cell.inputs().any(|p| p.name == pin) {
            bail!("{} has no input pin {pin}", cell.name);
        }
        let levels = side_levels(cell, pin);
        let mut sides = BTreeMap::new();
        for input in cell.inputs().filter(|p| p.name != pin) {
            let level = levels.get(&input.name).and_then(State::initial_level).unwrap_or(false);
            sides.insert(input.name.clone(), level);
        }
        Ok(Receiver { cell: cell.name.clone(), pin: pin.to_string(), ports: ports.to_vec(), sides })
    }

    /// The instance line with the pin on `node`
    fn line(&self, name: &str, node: &str, outputs: &str, supply: &str) -> Result<String> {
        if !self.ports.contains(&self.pin) {
            bail!("{}: the netlist has no port {}", self.cell, self.pin);
        }
        let mut nodes = Vec::with_capacity(self.ports.len());
        for port in &self.ports {
            let node = match port.as_str() {
                "VPWR" | "VPB" => supply.to_string(),
                "VGND" | "VNB" => "0".to_string(),
                pin if pin == self.pin => node.to_string(),
                pin => match self.sides.get(pin) {
                    Some(true) => supply.to_string(),
                    Some(false) => "0".to_string(),
                    None => format!("{outputs}_{pin}"),
                },
            };
            nodes.push(node);
        }
        Ok(format!("{name} {} {}", nodes.join(" "), self.cell))
    }
}

/// A driver arc as the deck needs it
pub struct DriverCell<'a> {
    pub cell: &'a Cell,
    pub arc: &'a Arc,
    pub ports: &'a [String],
}

/// A net of the deck: the tree without pin loads, and its receivers
pub struct Placed<'a> {
    pub tree: &'a Tree,
    pub receiver: &'a Receiver,
}

/// One instance: a row variant of the arc driving its own copy of a net
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub point: String,
    pub net: usize,
    pub row: usize,
    pub variant: usize,
    pub edge: Edge,
    sinks: Vec<String>,
    /// volts at the driver pin and the sinks before the edge
    rail: f64,
    derate: f64,
}

#[derive(Debug, Clone)]
pub struct ReferenceDeck {
    pub name: String,
    pub text: String,
    /// the text with every include taken by content
    pub key: String,
    pub instances: Vec<Instance>,
    pub edge_time: f64,
    pub stop: f64,
    vdd: f64,
}

/// What the reference gives for one instance, delays from the driver's
/// input crossing
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub net: usize,
    pub edge: Edge,
    pub row: usize,
    pub variant: usize,
    pub pin_delay: f64,
    pub sinks: Vec<SinkTiming>,
}

fn sense(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

fn input_level(header: &KitHeader, edge: Edge) -> f64 {
    let t = &header.thresholds;
    let percent = match edge {
        Edge::Rise => t.input_rise,
        Edge::Fall => t.input_fall,
    };
    percent / 100.0
}

/// Writes a deck of one driver arc. Each of `wanted` is an instance: the
/// index of its net in `nets`, and the row and variant of the arc that
/// drives it. `slews` gives the input slew of each output edge.
#[allow(clippy::too_many_arguments)]
pub fn write(name: &str, driver: &DriverCell, nets: &[Placed], wanted: &[(usize, usize, usize)], slews: &[(Edge, f64)], sources: &Sources, corner: &Corner, template: &str) -> Result<ReferenceDeck> {
    let (cell, arc) = (driver.cell, driver.arc);
    if wanted.is_empty() {
        bail!("{name}: the deck has no instance");
    }
    let header = &corner.header;
    let vdd = corner.vdd;
    let supply = "vpwr";
    let rows = arc_instances(arc);
    let mut used = Vec::new();
    for &(n, row, variant) in wanted {
        let net = nets.get(n).ok_or_else(|| err!("{name}: no net {n}"))?;
        let states = &rows.iter().find(|(r, v, _)| *r == row && *v == variant).ok_or_else(|| err!("{name}: the arc has no row {row} variant {variant}"))?.2;
        net.tree.check()?;
        if net.tree.sinks.is_empty() {
            bail!("{}: the net has no sink", net.tree.name);
        }
        used.push((n, net, row, variant, states));
    }

    // Timeline: the settle lets the largest net charge before the edge
    let largest = used.iter().map(|u| u.1.tree.total_cap()).fold(0.0, f64::max);
    let timeline = Timeline::after(&arc.init, SETTLE_FLOOR + SETTLE_PER_FARAD * largest);
    let edge_time = timeline.edge;
    let wire = used
        .iter()
        .map(|u| {
            let delays = elmore(u.1.tree);
            u.1.tree.sinks.iter().map(|&(_, s)| delays[s]).fold(0.0, f64::max)
        })
        .fold(0.0, f64::max);

    let slew_of = |edge: Edge| -> Result<f64> {
        slews.iter().find(|(e, _)| *e == edge).map(|(_, s)| *s).ok_or_else(|| err!("{name}: no input slew for the {} edge", sense(edge)))
    };

    let mut circuit = String::new();
    let mut saves = Vec::new();
    let mut measures = String::new();
    let mut instances = Vec::new();
    let mut ramps = Vec::new();
    writeln!(circuit, "v_supply {supply} 0 {}", spice_number(vdd)).unwrap();
    for (k, &(n, net, row, variant, states)) in used.iter().enumerate() {
        let tree = net.tree;
        let tag = format!("d{k}");
        let edge = row_edge(arc, states).map_err(|e| err!("{name}: row {}: {e}", row + 1))?;
        let input_edge = states
            .get(&arc.related)
            .and_then(State::single_edge)
            .ok_or_else(|| err!("{name}: row {}: the related pin {} must switch once", row + 1, arc.related))?;
        let ramp = ramp_time(slew_of(edge)?, header, input_edge);
        ramps.push(ramp);
        let point = format!("{}_r{row}v{variant}", tree.name);
        let levels = Levels::new(header, edge)?;
        let node = |i: usize| if i == 0 { format!("{tag}_{}", arc.pin) } else { format!("n{k}_{i}") };

        // Driver and its inputs
        writeln!(circuit, "* {point}").unwrap();
        for pin in cell.inputs() {
            let state = states.get(&pin.name).ok_or_else(|| err!("{name}: row {} gives pin {} no state", row + 1, pin.name))?;
            let line = waveform(&format!("v{k}_{}", pin.name), &format!("{tag}_{}", pin.name), arc.init[row].get(&pin.name), state, &timeline, vdd, &spice_number(ramp))?;
            writeln!(circuit, "{line}").unwrap();
        }
        writeln!(circuit, "x{k} {} {}", port_nodes(driver.ports, &tag, supply), cell.name).unwrap();

        // The net and its receivers
        for i in 1..tree.len() {
            writeln!(circuit, "r{k}_{i} {} {} {:e}", node(tree.parent[i]), node(i), tree.resistance[i]).unwrap();
        }
        for i in 0..tree.len() {
            if tree.cap[i] > 0.0 {
                writeln!(circuit, "c{k}_{i} {} 0 {:e}", node(i), tree.cap[i]).unwrap();
            }
        }
        for (j, &(_, s)) in tree.sinks.iter().enumerate() {
            writeln!(circuit, "{}", net.receiver.line(&format!("x{k}_{j}"), &node(s), &format!("o{k}_{j}"), supply)?).unwrap();
        }

        // Crossings
        let at = spice_number(edge_time);
        let (first, second) = levels.slew_voltages(vdd);
        let related = format!("v({tag}_{})", arc.related);
        let pin = format!("v({})", node(0));
        saves.push(related.clone());
        saves.push(pin.clone());
        writeln!(measures, "echo \"point = {point}\"").unwrap();
        let mut measure = |label: &str, what: String| {
            writeln!(measures, "meas tran m_{k}_{label} {what}").unwrap();
            writeln!(measures, "echo \"{label} = $&m_{k}_{label}\"").unwrap();
        };
        // Delays and slews are taken by trig and targ, so that ngspice
        // prints the difference: its echo gives six digits, which of an
        // absolute time 30 ns into the run would be 0.1 ps.
        let trigger = format!("trig {related} val={:e} {}=1 td={at}", input_level(header, input_edge) * vdd, sense(input_edge));
        let target = |voltage: &str, level: f64| format!("targ {voltage} val={level:e} {}=1 td={at}", sense(edge));
        measure("pin", format!("{trigger} {}", target(&pin, levels.output * vdd)));
        measure("start_pin", format!("find {pin} at={at}"));
        for (j, &(_, s)) in tree.sinks.iter().enumerate() {
            let voltage = format!("v({})", node(s));
            saves.push(voltage.clone());
            measure(&format!("s{j}_delay"), format!("{trigger} {}", target(&voltage, levels.output * vdd)));
            measure(&format!("s{j}_slew"), format!("trig {voltage} val={first:e} {}=1 td={at} {}", sense(edge), target(&voltage, second)));
            measure(&format!("start_s{j}"), format!("find {voltage} at={at}"));
        }

        instances.push(Instance {
            point,
            net: n,
            row,
            variant,
            edge,
            sinks: tree.sinks.iter().map(|(sink, _)| sink.clone()).collect(),
            rail: if edge == Edge::Rise { 0.0 } else { vdd },
            derate: levels.derate,
        });
    }
    let longest = ramps.iter().copied().fold(0.0, f64::max);
    let shortest = ramps.iter().copied().fold(f64::INFINITY, f64::min);
    let stop = edge_time + longest + RUN_FLOOR + RUN_OHM * largest + RUN_ELMORES * wire;
    let first = (shortest / 25.0).clamp(1.0 * PS, 10.0 * PS);
    circuit = format!("{}{circuit}", grid(edge_time, first, stop));

    // Includes: the models, then each cell's netlist once
    let mut cells: Vec<&str> = vec![cell.name.as_str()];
    for u in &used {
        if !cells.contains(&u.1.receiver.cell.as_str()) {
            cells.push(&u.1.receiver.cell);
        }
    }
    let mut netlists = Vec::new();
    for name in &cells {
        let path = sources.netlists.get(*name).ok_or_else(|| err!("no netlist of {name}"))?;
        netlists.push(Include::File(path.clone()));
    }

    let mut fields = BTreeMap::new();
    fields.insert("arc", format!("{name}, {} instances", instances.len()));
    fields.insert("temp", format!("{}", corner.temp));
    fields.insert("gmin", spice_number(GMIN));
    fields.insert("circuit", circuit);
    fields.insert("saves", format!("save {}", dedup(saves).join(" ")));
    fields.insert("step", spice_number(first));
    fields.insert("stop", spice_number(stop));
    fields.insert("largest", spice_number(QUIET_STEP));
    fields.insert("measures", measures);
    fields.insert("models", sources.models.line());
    fields.insert("netlists", netlists.iter().map(Include::line).collect::<Vec<_>>().join("\n"));
    let text = fill(template, &fields)?;
    fields.insert("models", sources.models.keyed()?);
    fields.insert("netlists", netlists.iter().map(Include::keyed).collect::<Result<Vec<_>>>()?.join("\n"));
    let key = fill(template, &fields)?;
    Ok(ReferenceDeck { name: name.to_string(), text, key, instances, edge_time, stop, vdd })
}

fn dedup(list: Vec<String>) -> Vec<String> {
    let mut seen = std::collections::BTreeSet::new();
    list.into_iter().filter(|item| seen.insert(item.clone())).collect()
}

impl ReferenceDeck {
    pub fn points(&self) -> Vec<String> {
        self.instances.iter().map(|i| i.point.clone()).collect()
    }

    /// Every instance's figures, in the deck's order. A missing or garbled
    /// value, a net that had not settled before the edge, or slew crossings
    /// out of order fail with the instance's name.
    pub fn read(&self, output: &JobOutput) -> Result<Vec<Measured>> {
        self.instances
            .iter()
            .map(|instance| self.read_instance(instance, output).map_err(|e| err!("{}: {}: {e}", self.name, instance.point)))
            .collect()
    }

    fn read_instance(&self, instance: &Instance, output: &JobOutput) -> Result<Measured> {
        let get = |name: &str| output.get(&instance.point, name);
        let settled = |name: &str, place: &str| -> Result<()> {
            let volts = get(name)?;
            if (volts - instance.rail).abs() > SETTLED_SHARE * self.vdd {
                bail!("{place} is at {volts:.4} V at the edge, not within {:.0} % of VDD of {} V, so the net had not settled", 100.0 * SETTLED_SHARE, instance.rail);
            }
            Ok(())
        };
        settled("start_pin", "the driver pin")?;
        let pin_delay = get("pin")?;
        let mut sinks = Vec::with_capacity(instance.sinks.len());
        for (j, sink) in instance.sinks.iter().enumerate() {
            settled(&format!("start_s{j}"), &format!("sink {sink}"))?;
            let slew = get(&format!("s{j}_slew"))?;
            if !(slew > 0.0) {
                bail!("sink {sink} passes its slew thresholds {slew} s apart, out of order");
            }
            sinks.push(SinkTiming { sink: sink.clone(), delay: get(&format!("s{j}_delay"))?, slew: slew / instance.derate });
        }
        Ok(Measured { net: instance.net, edge: instance.edge, row: instance.row, variant: instance.variant, pin_delay, sinks })
    }

    pub fn cache_path(&self, refs: &Path) -> PathBuf {
        refs.join(format!("{:016x}.out", fnv1a(&self.key)))
    }

    /// The kept output of this deck, or None where there is none or it no
    /// longer reads
    pub fn cached(&self, refs: &Path) -> Option<Vec<Measured>> {
        let text = std::fs::read_to_string(self.cache_path(refs)).ok()?;
        let output = parse_output(&text, &self.points()).ok()?;
        self.read(&output).ok()
    }

    pub fn keep(&self, refs: &Path, output: &JobOutput) -> Result<()> {
        std::fs::create_dir_all(refs).map_err(|e| err!("can't make {}: {e}", refs.display()))?;
        let path = self.cache_path(refs);
        let partial = path.with_extension("part");
        std::fs::write(&partial, render(output)).map_err(|e| err!("can't write {}: {e}", partial.display()))?;
        std::fs::rename(&partial, &path).map_err(|e| err!("can't write {}: {e}", path.display()))
    }
}

/// The reference of a net and output edge: of the instances that give that
/// edge, whichever are in `measured`, the one slowest at the driver pin, as
/// the characterisation takes the slowest side state
pub fn slowest_at_pin(measured: &[&Measured], net: usize, edge: Edge) -> Result<Measured> {
    let chosen: Vec<&&Measured> = measured.iter().filter(|m| m.net == net && m.edge == edge).collect();
    let delays: Vec<Option<f64>> = chosen.iter().map(|m| Some(m.pin_delay)).collect();
    let (index, _) = slowest(&delays).map_err(|e| err!("the {} edge: {e}", sense(edge)))?;
    Ok((*chosen[index]).clone())
}

/// The row variants of an arc, each an instance of the deck
pub fn variants(arc: &Arc) -> Vec<(usize, usize)> {
    arc_instances(arc).into_iter().map(|(row, variant, _)| (row, variant)).collect()
}

/// Breakpoints of a source on a node of its own, from the edge on
fn grid(edge: f64, first: f64, stop: f64) -> String {
    let mut text = String::from("vgrid grid 0 pwl(");
    let (mut time, mut spacing, mut level) = (edge, first, 0);
    while time < stop {
        write!(text, "\n+ {} {level}", spice_number(time)).unwrap();
        if spacing >= QUIET_STEP {
            break;
        }
        time += spacing;
        spacing = (spacing * GRID_GROWTH).min(QUIET_STEP);
        level = 1 - level;
    }
    text.push_str(")\nrgrid grid 0 1meg\n");
    text
}

/// Parsed output as the lines that `parse_output` reads back exactly
pub fn render(output: &JobOutput) -> String {
    let mut text = String::new();
    for (point, values) in &output.points {
        writeln!(text, "point = {point}").unwrap();
        for (name, value) in values {
            writeln!(text, "{name} = {value:e}").unwrap();
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::test_header;
    use crate::units::FF;

    const INVERTER: &str = include_str!("../../../cells/sky130_fd_sc_hd__clkinv_2.toml");
    const FLOP: &str = include_str!("../../../cells/sky130_fd_sc_hd__dfrtp_4.toml");
    const INVERTER_PORTS: [&str; 6] = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"];
    const FLOP_PORTS: [&str; 8] = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"];

    fn strings(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    fn scratch(name: &str) -> PathBuf {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs").join(name);
        let _ = std::fs::remove_dir_all(&path);
        std::fs::create_dir_all(&path).unwrap();
        path
    }

    fn corner(models: &Path) -> Corner {
        Corner { name: "tt".into(), section: "tt".into(), vdd: 1.8, temp: 25.0, header: test_header("tt"), models: models.to_path_buf() }
    }

    /// Files standing in for the models and netlists, in `folder`
    fn sources(folder: &Path, flop_text: &str) -> Sources {
        std::fs::write(folder.join("models.lib"), "* models\n").unwrap();
        std::fs::write(folder.join("inv.spice"), "* inverter\n").unwrap();
        std::fs::write(folder.join("flop.spice"), flop_text).unwrap();
        Sources {
            models: Include::Lib { path: folder.join("models.lib"), section: "tt".into() },
            netlists: BTreeMap::from([
                ("sky130_fd_sc_hd__clkinv_2".to_string(), folder.join("inv.spice")),
                ("sky130_fd_sc_hd__dfrtp_4".to_string(), folder.join("flop.spice")),
            ]),
        }
    }

    fn template() -> String {
        std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("decks/stage.sp")).unwrap()
    }

    /// dfrtp_4 RESET_B to Q, whose row has CLK and D free, on two nets
    /// with clkinv_2 receivers
    fn flop_deck(folder: &Path, flop_text: &str) -> ReferenceDeck {
        let flop = Cell::parse(FLOP).unwrap();
        let inverter = Cell::parse(INVERTER).unwrap();
        let arc = flop.arcs.iter().find(|a| a.kind == "clear").unwrap();
        let ports = strings(&FLOP_PORTS);
        let receiver = Receiver::new(&inverter, "A", &strings(&INVERTER_PORTS)).unwrap();
        let near = Tree::single_rc("near", 100.0, 10.0 * FF);
        let far = Tree::single_rc("far", 1e3, 200.0 * FF);
        let nets = [Placed { tree: &near, receiver: &receiver }, Placed { tree: &far, receiver: &receiver }];
        let wanted: Vec<(usize, usize, usize)> = (0..2).flat_map(|n| variants(arc).into_iter().map(move |(r, v)| (n, r, v))).collect();
        let driver = DriverCell { cell: &flop, arc, ports: &ports };
        let sources = sources(folder, flop_text);
        write("dfrtp_4 RESET_B to Q", &driver, &nets, &wanted, &[(Edge::Fall, 50.0 * PS)], &sources, &corner(&folder.join("models.lib")), &template()).unwrap()
    }

    #[test]
    fn every_variant_of_every_net_is_an_instance() {
        let folder = scratch("stage-deck");
        let deck = flop_deck(&folder, "* flop\n");
        let points = deck.points();
        assert_eq!(points.len(), 8);
        assert_eq!(points[0], "near_r0v0");
        assert_eq!(points[7], "far_r0v3");
        let text = &deck.text;
        assert!(text.starts_with("* ustrip stage reference: dfrtp_4 RESET_B to Q, 8 instances\n"), "{text}");
        assert!(text.contains(&format!(".lib \"{}\" tt\n", folder.join("models.lib").display())));
        assert!(text.contains(&format!(".include \"{}\"\n", folder.join("flop.spice").display())));
        assert_eq!(text.matches(".include").count(), 2, "each netlist once");

        // The driver's output is the net's root, and each receiver holds
        // the sink node on its pin
        assert!(text.contains("x0 d0_CLK d0_D d0_RESET_B 0 0 vpwr vpwr d0_Q sky130_fd_sc_hd__dfrtp_4\n"), "{text}");
        assert!(text.contains("r0_1 d0_Q n0_1 1e2\n"));
        assert!(text.contains("x7_0 n7_1 0 0 vpwr vpwr o7_0_Y sky130_fd_sc_hd__clkinv_2\n"), "{text}");

        // CLK and D take both levels across the variants
        assert!(text.contains("v0_CLK d0_CLK 0 pwl(") && text.contains("v1_D d1_D 0 "));

        // The settle covers the larger net, and every delay runs from the
        // input's threshold after the edge
        assert!(deck.edge_time > 1.0 * NS + SETTLE_PER_FARAD * 200.0 * FF);
        let at = spice_number(deck.edge_time);
        let delay = format!("meas tran m_7_s0_delay trig v(d7_RESET_B) val=9e-1 fall=1 td={at} targ v(n7_1) val=9e-1 fall=1 td={at}\n");
        assert!(text.contains(&delay), "{text}");
        assert!(text.contains(&format!("meas tran m_7_s0_slew trig v(n7_1) val=1.4400000000000002e0 fall=1 td={at} targ v(n7_1) val=3.6000000000000004e-1 fall=1 td={at}\n")), "{text}");
        assert!(text.contains("vgrid grid 0 pwl(") && text.contains(&format!("tran {} {} 0 5.000000e-11\n", spice_number(50.0 * PS / 0.6 / 25.0), spice_number(deck.stop))), "{text}");
    }

    #[test]
    fn the_key_holds_the_netlists_by_content() {
        let first = flop_deck(&scratch("stage-key-a"), "* flop\n");
        let copy = flop_deck(&scratch("stage-key-b"), "* flop\n");
        assert_ne!(first.text, copy.text);
        assert_eq!(first.key, copy.key);
        assert!(first.key.contains(".lib tt\n* models\n") && !first.key.contains("stage-key-a"));
        let changed = flop_deck(&scratch("stage-key-c"), "* flop, patched\n");
        assert_ne!(first.key, changed.key);

        // a missing netlist fails by name
        let folder = scratch("stage-key-d");
        let mut missing = sources(&folder, "* flop\n");
        missing.netlists.insert("sky130_fd_sc_hd__clkinv_2".into(), folder.join("gone.spice"));
        assert!(missing.netlists["sky130_fd_sc_hd__clkinv_2"].file_name().is_some());
        assert!(Include::File(folder.join("gone.spice")).keyed().unwrap_err().0.contains("gone.spice"));
    }

    /// Output of every instance of `deck`, each sink late by `late` seconds
    fn output(deck: &ReferenceDeck, pins: &[f64]) -> JobOutput {
        let mut points = BTreeMap::new();
        for (instance, pin) in deck.instances.iter().zip(pins) {
            let values = BTreeMap::from([
                ("pin".to_string(), *pin),
                ("start_pin".to_string(), 1.8),
                ("s0_delay".to_string(), pin + 10e-12),
                ("s0_slew".to_string(), 40e-12),
                ("start_s0".to_string(), 1.79),
            ]);
            points.insert(instance.point.clone(), values);
        }
        JobOutput { points }
    }

    #[test]
    fn the_slowest_variant_at_the_pin_is_the_reference_in_either_order() {
        let deck = flop_deck(&scratch("stage-read"), "* flop\n");
        let pins = [100e-12, 130e-12, 120e-12, 110e-12, 200e-12, 190e-12, 210e-12, 205e-12];
        let measured = deck.read(&output(&deck, &pins)).unwrap();
        let all: Vec<&Measured> = measured.iter().collect();
        let near = slowest_at_pin(&all, 0, Edge::Fall).unwrap();
        assert_eq!((near.variant, near.pin_delay), (1, 130e-12));
        assert!((near.sinks[0].delay - 140e-12).abs() < 1e-18 && near.sinks[0].slew == 40e-12);
        let reversed: Vec<&Measured> = measured.iter().rev().collect();
        assert_eq!(slowest_at_pin(&reversed, 0, Edge::Fall).unwrap().variant, 1);
        assert_eq!(slowest_at_pin(&all, 1, Edge::Fall).unwrap().variant, 2);
        assert!(slowest_at_pin(&all, 1, Edge::Rise).is_err());
    }

    #[test]
    fn a_missing_or_garbled_value_or_an_unsettled_net_fails_the_instance_by_name() {
        let deck = flop_deck(&scratch("stage-fail"), "* flop\n");
        let good = output(&deck, &[1e-10; 8]);
        assert!(deck.read(&good).is_ok());

        let mut missing = good.clone();
        missing.points.get_mut("far_r0v2").unwrap().remove("s0_slew");
        let error = deck.read(&missing).unwrap_err().0;
        assert!(error.starts_with("dfrtp_4 RESET_B to Q: far_r0v2: ") && error.contains("s0_slew"), "{error}");

        let text = render(&good);
        let at = text.find("s0_delay = ").unwrap() + "s0_delay = ".len();
        let garbled = format!("{}x{}", &text[..at], &text[at + 1..]);
        assert!(parse_output(&garbled, &deck.points()).unwrap_err().0.contains("point far_r0v0: s0_delay"));

        let mut unsettled = good.clone();
        unsettled.points.get_mut("near_r0v1").unwrap().insert("start_s0".into(), 1.8 - 1.01 * SETTLED_SHARE * 1.8);
        let error = deck.read(&unsettled).unwrap_err().0;
        assert!(error.contains("near_r0v1") && error.contains("had not settled"), "{error}");
        let mut inside = good.clone();
        inside.points.get_mut("near_r0v1").unwrap().insert("start_s0".into(), 1.8 - 0.99 * SETTLED_SHARE * 1.8);
        assert!(deck.read(&inside).is_ok());

        let mut backwards = good;
        backwards.points.get_mut("far_r0v3").unwrap().insert("s0_slew".into(), -1e-12);
        assert!(deck.read(&backwards).unwrap_err().0.contains("far_r0v3"));
    }

    #[test]
    fn kept_output_reads_back_exactly_and_a_garbled_one_is_run_again() {
        let folder = scratch("stage-keep");
        let deck = flop_deck(&folder, "* flop\n");
        let good = output(&deck, &[1.0 / 3.0 * 1e-10; 8]);
        assert!(deck.cached(&folder.join("refs")).is_none());
        deck.keep(&folder.join("refs"), &good).unwrap();
        assert_eq!(deck.cached(&folder.join("refs")).unwrap(), deck.read(&good).unwrap());
        std::fs::write(deck.cache_path(&folder.join("refs")), render(&good).replace("pin = ", "pin = x")).unwrap();
        assert!(deck.cached(&folder.join("refs")).is_none());
    }

    #[test]
    fn the_grid_grows_from_its_first_spacing_to_the_largest_step() {
        let text = grid(1e-9, 2.0 * PS, 1e-6);
        let times: Vec<f64> = text.lines().filter_map(|l| l.strip_prefix("+ ")).map(|l| l.split(' ').next().unwrap().parse().unwrap()).collect();
        assert!((times[0] - 1e-9).abs() < 1e-18 && (times[1] - times[0] - 2.0 * PS).abs() < 1e-17);
        let last = times[times.len() - 1] - times[times.len() - 2];
        assert!(last < QUIET_STEP && last * GRID_GROWTH >= QUIET_STEP * 0.999, "{last:e}");
        assert!(text.ends_with(")\nrgrid grid 0 1meg\n"));
        // a run that stops early stops the grid
        assert_eq!(grid(1e-9, 2.0 * PS, 1.003e-9).matches("\n+ ").count(), 2);
    }

    #[test]
    fn a_receiver_holds_its_other_inputs_at_the_side_levels() {
        let flop = Cell::parse(FLOP).unwrap();
        let receiver = Receiver::new(&flop, "CLK", &strings(&FLOP_PORTS)).unwrap();
        assert_eq!(receiver.sides, BTreeMap::from([("D".to_string(), true), ("RESET_B".to_string(), true)]));
        assert_eq!(receiver.line("x3_2", "n3_9", "o3_2", "vpwr").unwrap(), "x3_2 n3_9 vpwr vpwr 0 0 vpwr vpwr o3_2_Q sky130_fd_sc_hd__dfrtp_4");
        assert!(Receiver::new(&flop, "Q", &strings(&FLOP_PORTS)).is_err());
        let short = Receiver { ports: strings(&["D", "Q"]), ..receiver };
        assert!(short.line("x", "n", "o", "vpwr").is_err());
    }

    /// Extracts clkinv_2 and runs both rows driving one RC into a clkinv_2
    /// receiver, with the kit's models
    #[test]
    fn an_inverter_deck_runs_in_ngspice_and_reads_back() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"));
        let folder = scratch("stage-inverter");
        let cell_name = "sky130_fd_sc_hd__clkinv_2";
        let netlist = crate::extract::extract_cell(cell_name, &pdk_root, &root.join("magic/extract_cell.tcl"), &folder.join("extracted"), &folder.join("magic"), Path::new(crate::extract::DEFAULT_MAGIC)).unwrap();
        let ports = crate::extract::subckt_ports(&std::fs::read_to_string(&netlist).unwrap(), cell_name).unwrap();
        let inverter = Cell::parse(INVERTER).unwrap();
        let arc = &inverter.arcs[0];
        let receiver = Receiver::new(&inverter, "A", &ports).unwrap();
        let net = Tree::single_rc("wire", 500.0, 50.0 * FF);
        let nets = [Placed { tree: &net, receiver: &receiver }];
        let models = pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice");
        let sources = Sources {
            models: Include::Lib { path: models.clone(), section: "tt".into() },
            netlists: BTreeMap::from([(cell_name.to_string(), netlist)]),
        };
        let driver = DriverCell { cell: &inverter, arc, ports: &ports };
        let slews = [(Edge::Rise, 50.0 * PS), (Edge::Fall, 50.0 * PS)];
        let deck = write("clkinv_2 A to Y", &driver, &nets, &[(0, 0, 0), (0, 1, 0)], &slews, &sources, &corner(&models), &template()).unwrap();

        let mut runner = crate::spice::Runner::new(&folder.join("runs"));
        runner.quiet = true;
        let job = crate::spice::Job { name: deck.name.clone(), deck: deck.text.clone(), points: deck.points() };
        let output = runner.run(&[job]).remove(0).unwrap();
        let measured = deck.read(&output).unwrap();
        for m in &measured {
            let sink = &m.sinks[0];
            assert!(m.pin_delay > 5.0 * PS && m.pin_delay < 200.0 * PS, "{m:?}");
            assert!(sink.delay > m.pin_delay && sink.delay < m.pin_delay + 100.0 * PS, "{m:?}");
            assert!(sink.slew > 10.0 * PS && sink.slew < 500.0 * PS, "{m:?}");
        }
        assert_eq!((measured[0].edge, measured[1].edge), (Edge::Fall, Edge::Rise));
        deck.keep(&folder.join("refs"), &output).unwrap();
        assert_eq!(deck.cached(&folder.join("refs")).unwrap(), measured);
    }

    #[test]
    fn an_included_netlist_is_read_through() {
        let folder = std::env::temp_dir().join(format!("ustrip-include-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("inner")).unwrap();
        std::fs::write(folder.join("inner/cell.spice"), ".subckt inv A Y\nM1 Y A 0 0 n\n.ends\n").unwrap();
        std::fs::write(folder.join("top.spice"), "* cells\n.include \"inner/cell.spice\"\n").unwrap();
        let text = expanded(&folder.join("top.spice")).unwrap();
        assert!(text.contains(".subckt inv A Y") && !text.contains(".include"), "{text}");
        std::fs::write(folder.join("loop.spice"), ".include \"loop.spice\"\n").unwrap();
        assert!(expanded(&folder.join("loop.spice")).is_err());
        std::fs::write(folder.join("gone.spice"), ".INCLUDE missing.spice\n").unwrap();
        assert!(expanded(&folder.join("gone.spice")).unwrap_err().0.contains("missing.spice"));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
