// klayout-pex (kpex) as the peer extractor of the test wires

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

use crate::net::rc::Graph;
use crate::{Result, bail, err};

/// kpex as `scripts/setup` installs it, from the repository root
pub const VENV_KPEX: &str = "build/kpex-venv/bin/kpex";

#[derive(Debug, Clone)]
pub struct KpexRun {
    pub netlist: PathBuf,
    /// gzipped report database, which holds the layer and place of every
    /// node of the resistor networks
    pub report: PathBuf,
    pub seconds: f64,
}

/// Total capacitance of one net and the resistance from the driver pin to
/// each sink pin, without folding
#[derive(Debug, Clone, PartialEq)]
pub struct PeerNet {
    /// Farad
    pub total_cap: f64,
    /// Sink instance and ohm, in the order asked for
    pub sinks: Vec<(String, f64)>,
}

/// An instance and the point of its pin landing, where our via stack
/// stands, nm
#[derive(Debug, Clone, PartialEq)]
pub struct Landing {
    pub instance: String,
    pub at: (i64, i64),
}

/// Extracts `cell` of `gds` with the 2.5D engine in RC mode into `folder`,
/// which is emptied first. The log of the run is `folder/kpex.log`.
pub fn run(kpex: &Path, gds: &Path, cell: &str, folder: &Path) -> Result<KpexRun> {
    let case = format!("kpex {cell} ({})", gds.display());
    if !gds.is_file() {
        bail!("{case}: no layout at {}", gds.display());
    }
    let gds = absolute(&case, gds)?;
    let folder = absolute(&case, folder)?;

    // Fresh run folder
    // A folder left from an earlier run would hold its netlist and LVS cache.
    if folder.exists() {
        fs::remove_dir_all(&folder).map_err(|e| err!("{case}: cannot empty {}: {e}", folder.display()))?;
    }
    fs::create_dir_all(&folder).map_err(|e| err!("{case}: cannot create {}: {e}", folder.display()))?;
    let out = folder.join("out");

    // Run kpex
    // --threads sets FasterCap's OpenMP threads only. The LVS step of kpex
    // 0.4.2 runs KLayout with 22 threads whatever is asked, so a caller that
    // wants one core must pin the process (taskset). At its default log level
    // kpex prints the whole extracted netlist as a table, which took a fifth
    // of a 20 s run, so it logs warnings and errors only.
    let program = if kpex.components().count() > 1 { absolute(&case, kpex)? } else { kpex.to_path_buf() };
    let started = Instant::now();
    let output = Command::new(&program)
        .args(["extract", "--pdk", "sky130A", "--gds"])
        .arg(&gds)
        .args(["--cell", cell, "--2.5D", "--mode", "RC", "--threads", "1", "--cache-lvs", "false", "--log_level", "warning", "--out_dir"])
        .arg(&out)
        .current_dir(&folder)
        .stdin(Stdio::null())
        .output()
        .map_err(|e| err!("{case}: cannot run {}: {e}", program.display()))?;
    let seconds = started.elapsed().as_secs_f64();
    let log_path = folder.join("kpex.log");
    let mut log = output.stdout;
    log.extend_from_slice(&output.stderr);
    fs::write(&log_path, &log).map_err(|e| err!("{case}: cannot write {}: {e}", log_path.display()))?;
    if !output.status.success() {
        bail!("{case}: kpex failed ({}), see {}", output.status, log_path.display());
    }

    // Netlist and report
    // kpex names its run folder after the layout file and the cell, so we look
    // for the one netlist of the cell rather than rebuild that name.
    let name = format!("{cell}_k25d_pex_netlist.spice");
    let mut found = Vec::new();
    if let Ok(entries) = fs::read_dir(&out) {
        for entry in entries.flatten() {
            let path = entry.path().join(&name);
            if path.is_file() {
                found.push(path);
            }
        }
    }
    let netlist = match found.as_slice() {
        [one] => one.clone(),
        [] => bail!("{case}: kpex wrote no {name} under {}, see {}", out.display(), log_path.display()),
        _ => bail!("{case}: kpex wrote {} files {name} under {}", found.len(), out.display()),
    };
    let text = fs::read_to_string(&netlist).map_err(|e| err!("{case}: cannot read {}: {e}", netlist.display()))?;
    if !text.lines().any(|line| line.starts_with(['R', 'r', 'C', 'c'])) {
        bail!("{case}: the netlist {} holds no resistor or capacitor", netlist.display());
    }
    let report = netlist.with_file_name(format!("{cell}_k25d_pex_report.rdb.gz"));
    if !report.is_file() {
        bail!("{case}: kpex wrote no report {}, see {}", report.display(), log_path.display());
    }
    Ok(KpexRun { netlist, report, seconds })
}

/// The text of a gzipped report database
pub fn read_report(path: &Path) -> Result<String> {
    let output = Command::new("gzip")
        .arg("-dc")
        .arg(path)
        .stdin(Stdio::null())
        .output()
        .map_err(|e| err!("cannot run gzip on {}: {e}", path.display()))?;
    if !output.status.success() {
        bail!("gzip failed on {} ({}): {}", path.display(), output.status, String::from_utf8_lossy(&output.stderr).trim());
    }
    String::from_utf8(output.stdout).map_err(|_| err!("{} is no UTF-8 text", path.display()))
}

/// Reads the net that carries `label` from a kpex SPICE netlist and the
/// report of the same run, and returns its total capacitance and the
/// resistance from the driver's landing to each sink's landing
pub fn read_net(netlist_text: &str, report_text: &str, label: &str, driver: &Landing, sinks: &[Landing]) -> Result<PeerNet> {
    let netlist = Netlist::parse(netlist_text)?;
    let net = netlist.net_of_label(label)?;

    if sinks.is_empty() {
        bail!("net {net}: no sink instance given");
    }
    let mut instances = vec![driver.instance.as_str()];
    for sink in sinks {
        if instances.contains(&sink.instance.as_str()) {
            bail!("net {net}: instance {} is asked for twice", sink.instance);
        }
        instances.push(&sink.instance);
    }
    netlist.check_roles(&net, &driver.instance, sinks)?;

    let places = report_places(report_text, &net)?;
    let merged = netlist.merged(&net);
    let graph = netlist.graph(&net, &merged)?;
    let pins = netlist.landings(&net, &places, driver, sinks)?;

    let find = |landing: &Landing| {
        let node = &pins[&landing.instance];
        let kept = merged.get(node).unwrap_or(node);
        graph.find(kept).ok_or_else(|| err!("net {net}: pin {node} of {} is off the resistor network", landing.instance))
    };
    let from = find(driver)?;
    let mut resistances = Vec::new();
    for sink in sinks {
        let to = find(sink)?;
        let ohm = graph
            .effective_resistance(from, to)
            .map_err(|e| err!("net {net}: {} to {}: {e}", driver.instance, sink.instance))?;
        resistances.push((sink.instance.clone(), ohm));
    }
    let total_cap = graph.total_cap();
    if !(total_cap > 0.0) {
        bail!("net {net}: no capacitance");
    }
    Ok(PeerNet { total_cap, sinks: resistances })
}

// Netlist

struct Element {
    name: String,
    a: String,
    b: String,
    value: f64,
}

struct Device {
    name: String,
    model: String,
    nodes: Vec<String>,
}

#[derive(Default)]
struct Netlist {
    resistors: Vec<Element>,
    capacitors: Vec<Element>,
    devices: Vec<Device>,
}

impl Netlist {
    fn parse(text: &str) -> Result<Netlist> {
        // Logical lines, continuations joined
        let mut lines: Vec<(usize, String)> = Vec::new();
        for (index, raw) in text.lines().enumerate() {
            let line = raw.trim();
            if let Some(rest) = line.strip_prefix('+') {
                let Some((_, last)) = lines.last_mut() else {
                    bail!("line {}: continuation with nothing to continue", index + 1);
                };
                last.push(' ');
                last.push_str(rest.trim());
            } else {
                lines.push((index + 1, line.to_string()));
            }
        }

        let mut netlist = Netlist::default();
        for (number, line) in &lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            match first.chars().next().map(|c| c.to_ascii_uppercase()) {
                Some('*' | '.') => {}
                Some(kind @ ('R' | 'C')) => {
                    // kpex names the model of its resistors (R) and not that of its capacitors
                    let value = match words.as_slice() {
                        [_, _, _, value] => spice_number(value),
                        [_, _, _, value, model] if kind == 'R' && model.eq_ignore_ascii_case("R") => spice_number(value),
                        _ => None,
                    };
                    let Some(value) = value.filter(|v| *v >= 0.0) else {
                        let what = if kind == 'R' { "resistor" } else { "capacitor" };
                        bail!("line {number}: unreadable {what}: {line}");
                    };
                    let element = Element {
                        name: words[0].to_string(),
                        a: words[1].to_string(),
                        b: words[2].to_string(),
                        value,
                    };
                    if kind == 'R' {
                        netlist.resistors.push(element);
                    } else {
                        netlist.capacitors.push(element);
                    }
                }
                Some('M' | 'X') => {
                    let positional: Vec<&str> = words[1..].iter().take_while(|w| !w.contains('=')).copied().collect();
                    let Some((model, nodes)) = positional.split_last() else {
                        bail!("line {number}: device without a model: {line}");
                    };
                    if nodes.len() < 2 {
                        bail!("line {number}: device with fewer than two terminals: {line}");
                    }
                    netlist.devices.push(Device {
                        name: words[0].to_string(),
                        model: model.to_string(),
                        nodes: nodes.iter().map(|n| n.to_string()).collect(),
                    });
                }
                _ => bail!("line {number}: unknown element: {line}"),
            }
        }
        if netlist.resistors.is_empty() && netlist.capacitors.is_empty() {
            bail!("the netlist holds no resistor or capacitor");
        }
        Ok(netlist)
    }

    fn all_nodes(&self) -> impl Iterator<Item = &String> {
        let elements = self.resistors.iter().chain(&self.capacitors).flat_map(|e| [&e.a, &e.b]);
        elements.chain(self.devices.iter().flat_map(|d| &d.nodes))
    }

    // The one net whose merged name holds the label
    fn net_of_label(&self, label: &str) -> Result<String> {
        let nets: BTreeSet<&str> = self
            .all_nodes()
            .map(|node| net_of(node))
            .filter(|net| net.split('|').any(|part| part == label))
            .collect();
        match nets.len() {
            1 => Ok(nets.into_iter().next().unwrap_or_default().to_string()),
            0 => bail!("no net carries the label {label}"),
            _ => bail!("the label {label} is on {} nets: {}", nets.len(), nets.into_iter().collect::<Vec<_>>().join(", ")),
        }
    }

    fn net_resistors<'a>(&'a self, net: &'a str) -> impl Iterator<Item = &'a Element> {
        self.resistors.iter().filter(move |r| net_of(&r.a) == net || net_of(&r.b) == net)
    }

    // Nodes joined by zero-ohm resistors, each to the one kept for the group
    fn merged(&self, net: &str) -> BTreeMap<String, String> {
        let mut nodes = BTreeSet::new();
        for resistor in self.net_resistors(net).filter(|r| r.value == 0.0) {
            nodes.insert(resistor.a.as_str());
            nodes.insert(resistor.b.as_str());
        }
        let mut groups = Pieces::new(&nodes);
        for resistor in self.net_resistors(net).filter(|r| r.value == 0.0) {
            groups.join(&resistor.a, &resistor.b);
        }
        nodes.iter().map(|&node| (node.to_string(), groups.root(node).to_string())).collect()
    }

    fn graph(&self, net: &str, merged: &BTreeMap<String, String>) -> Result<Graph> {
        let kept = |node: &String| merged.get(node).unwrap_or(node).clone();
        let mut graph = Graph::default();
        for resistor in self.net_resistors(net) {
            if net_of(&resistor.a) != net || net_of(&resistor.b) != net {
                bail!("{} joins the net {net} to another net ({} to {})", resistor.name, resistor.a, resistor.b);
            }
            if resistor.value > 0.0 {
                graph
                    .add_resistor(&kept(&resistor.a), &kept(&resistor.b), resistor.value)
                    .map_err(|e| err!("{}: {e}", resistor.name))?;
            }
        }
        for capacitor in &self.capacitors {
            let node = match (net_of(&capacitor.a) == net, net_of(&capacitor.b) == net) {
                (true, false) => &capacitor.a,
                (false, true) => &capacitor.b,
                // Dropped: a capacitor with both ends on the net holds no charge
                // while the net switches as a whole, so it is no load on the driver.
                (true, true) => continue,
                (false, false) => continue,
            };
            graph.add_cap(&kept(node), capacitor.value).map_err(|e| err!("{}: {e}", capacitor.name))?;
        }
        if graph.resistors.is_empty() {
            bail!("net {net} has no resistor");
        }
        Ok(graph)
    }

    // The driver must drive the net and every sink must have a gate on it
    fn check_roles(&self, net: &str, driver: &str, sinks: &[Landing]) -> Result<()> {
        let mut drives: BTreeSet<String> = BTreeSet::new();
        let mut gates: BTreeSet<String> = BTreeSet::new();
        for device in &self.devices {
            if !device.nodes.iter().any(|node| net_of(node) == net) {
                continue;
            }
            if !device.model.contains("fet") || device.nodes.len() != 4 {
                bail!("net {net}: device {} ({}) is no MOS transistor", device.name, device.model);
            }
            let Some(instance) = instance_of(device, net) else { continue };
            for (terminal, node) in device.nodes.iter().enumerate() {
                if net_of(node) != net {
                    continue;
                }
                match terminal {
                    0 | 2 => drives.insert(instance.clone()),
                    1 => gates.insert(instance.clone()),
                    _ => false,
                };
            }
        }
        if !drives.contains(driver) {
            bail!("net {net}: the driver {driver} has no transistor with a source or drain on the net");
        }
        for sink in sinks {
            if !gates.contains(&sink.instance) {
                bail!("net {net}: the sink {} has no transistor with its gate on the net", sink.instance);
            }
        }
        Ok(())
    }

    // The li1 node under our mcon at each landing: the one li1 node with a
    // contact up to met1 whose place in the report holds the landing point
    fn landings(&self, net: &str, places: &BTreeMap<String, Place>, driver: &Landing, sinks: &[Landing]) -> Result<BTreeMap<String, String>> {
        let place = |node: &str| places.get(node).ok_or_else(|| err!("net {net}: node {node} is not in kpex's report"));
        let mut contacts: BTreeSet<&str> = BTreeSet::new();
        for resistor in self.net_resistors(net) {
            let (a, b) = (place(&resistor.a)?, place(&resistor.b)?);
            if a.layer == "li1" && is_upper(&b.layer) {
                contacts.insert(&resistor.a);
            }
            if b.layer == "li1" && is_upper(&a.layer) {
                contacts.insert(&resistor.b);
            }
        }

        let mut pins: BTreeMap<String, String> = BTreeMap::new();
        for landing in std::iter::once(driver).chain(sinks) {
            let (x, y) = landing.at;
            let nodes: Vec<&str> = contacts.iter().copied().filter(|node| places[*node].holds(landing.at)).collect();
            let node = match nodes.as_slice() {
                [one] => one.to_string(),
                [] => bail!("net {net}: no li1 node with a contact up at the landing of {} ({x}, {y} nm)", landing.instance),
                _ => bail!("net {net}: {} li1 nodes with a contact up at the landing of {}: {}", nodes.len(), landing.instance, nodes.join(", ")),
            };
            if let Some((other, _)) = pins.iter().find(|(_, pin)| **pin == node) {
                bail!("net {net}: {} and {other} land on the same node {node}", landing.instance);
            }
            pins.insert(landing.instance.clone(), node);
        }
        Ok(pins)
    }
}

// Report

// Layer and bounding box of a node, nm
#[derive(Debug, Clone, PartialEq)]
struct Place {
    layer: String,
    low: (i64, i64),
    high: (i64, i64),
}

impl Place {
    fn holds(&self, point: (i64, i64)) -> bool {
        point.0 >= self.low.0 && point.0 <= self.high.0 && point.1 >= self.low.1 && point.1 <= self.high.1
    }
}

// The nodes of the net's resistor network in the report database, by their
// names in the netlist. The report joins the names of a net with commas where
// the netlist joins them with bars, and gives each node as an item titled
// '[KIND] NAME, port net ..., layer LAYER' whose first value is its shape in um.
fn report_places(text: &str, net: &str) -> Result<BTreeMap<String, Place>> {
    let prefix = format!("'[R] Extraction Result'.Networks.'Net {}'.Nodes.'[", net.replace('|', ","));
    let mut places = BTreeMap::new();
    for item in text.split("<item>").skip(1) {
        let Some(category) = between(item, "<category>", "</category>") else { continue };
        let Some(title) = category.strip_prefix(&prefix) else { continue };
        let parsed = title.split_once("] ").and_then(|(_, rest)| {
            let (name, _) = rest.split_once(", ")?;
            let (_, layer) = rest.rsplit_once(", layer ")?;
            Some((name, layer.strip_suffix('\'')?))
        });
        let Some((name, layer)) = parsed.filter(|(name, layer)| !name.is_empty() && !layer.is_empty()) else {
            bail!("net {net}: unreadable node in kpex's report: {category}");
        };
        let Some((low, high)) = between(item, "<value>", "</value>").and_then(bounding_box) else {
            bail!("net {net}: node {name} in kpex's report has no readable shape");
        };
        let node = format!("{net}.{name}");
        if places.insert(node, Place { layer: layer.to_string(), low, high }).is_some() {
            bail!("net {net}: node {name} is twice in kpex's report");
        }
    }
    if places.is_empty() {
        bail!("net {net}: kpex's report holds no node of its resistor network");
    }
    Ok(places)
}

fn between<'a>(text: &'a str, open: &str, close: &str) -> Option<&'a str> {
    let (_, rest) = text.split_once(open)?;
    rest.split_once(close).map(|(inside, _)| inside)
}

// The bounding box of a shape written as 'polygon: (x,y;x,y;...)' or
// 'box: (x,y;x,y)' in um, nm
fn bounding_box(value: &str) -> Option<((i64, i64), (i64, i64))> {
    let points = value.strip_prefix("polygon: (").or_else(|| value.strip_prefix("box: ("))?.strip_suffix(')')?;
    let mut low = (i64::MAX, i64::MAX);
    let mut high = (i64::MIN, i64::MIN);
    for point in points.split(';') {
        let (x, y) = point.split_once(',')?;
        let (x, y) = (nanometres(x)?, nanometres(y)?);
        low = (low.0.min(x), low.1.min(y));
        high = (high.0.max(x), high.1.max(y));
    }
    Some((low, high))
}

fn nanometres(um: &str) -> Option<i64> {
    let value = um.trim().parse::<f64>().ok()?;
    value.is_finite().then(|| (value * 1000.0).round() as i64)
}

// Union-find over node names
struct Pieces<'a> {
    parent: BTreeMap<&'a str, &'a str>,
}

impl<'a> Pieces<'a> {
    fn new(nodes: &BTreeSet<&'a str>) -> Pieces<'a> {
        Pieces { parent: nodes.iter().map(|&n| (n, n)).collect() }
    }

    fn root(&self, node: &'a str) -> &'a str {
        let mut node = node;
        while let Some(&up) = self.parent.get(node) {
            if up == node {
                break;
            }
            node = up;
        }
        node
    }

    fn join(&mut self, a: &'a str, b: &'a str) {
        let (a, b) = (self.root(a), self.root(b));
        if a != b {
            self.parent.insert(a, b);
        }
    }
}

// Names

/// The net of a node: kpex names the nodes of a net NET.$K.LAYER (internal)
/// or NET.PK.LAYER (device terminal), where LAYER is a layer's index, and
/// joins its devices and capacitors to NET itself.
fn net_of(node: &str) -> &str {
    split_node(node).map_or(node, |(net, _)| net)
}

fn split_node(node: &str) -> Option<(&str, &str)> {
    let mut parts = node.rsplitn(3, '.');
    let layer = parts.next()?;
    let index = parts.next()?;
    let net = parts.next()?;
    let digits = index.strip_prefix(['$', 'P', 'V'])?;
    let layer_ok = !layer.is_empty() && layer.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if net.is_empty() || digits.is_empty() || !digits.chars().all(|c| c.is_ascii_digit()) || !layer_ok {
        return None;
    }
    Some((net, layer))
}

// Contacts and metal from mcon up
fn is_upper(layer: &str) -> bool {
    layer == "mcon" || layer.starts_with("met") || layer.starts_with("via")
}

// The instance a transistor belongs to: the one prefix (d0 of d0.VPWR) that
// every other net of it names, where it names any
fn instance_of(device: &Device, net: &str) -> Option<String> {
    let mut common: Option<BTreeSet<&str>> = None;
    for node in &device.nodes {
        let other = net_of(node);
        if other == net {
            continue;
        }
        let prefixes: BTreeSet<&str> = other
            .split('|')
            .filter_map(|part| part.split_once('.').map(|(prefix, _)| prefix))
            .filter(|prefix| !prefix.is_empty())
            .collect();
        if prefixes.is_empty() {
            continue;
        }
        common = Some(match common {
            None => prefixes,
            Some(before) => before.intersection(&prefixes).copied().collect(),
        });
    }
    let common = common?;
    match common.len() {
        1 => common.into_iter().next().map(str::to_string),
        _ => None,
    }
}

/// A SPICE number with an optional scale (`0.0120248f`, `9.3`, `1.2meg`)
fn spice_number(word: &str) -> Option<f64> {
    let lower = word.to_ascii_lowercase();
    let scales = [
        ("meg", 1e6),
        ("t", 1e12),
        ("g", 1e9),
        ("k", 1e3),
        ("m", 1e-3),
        ("u", 1e-6),
        ("n", 1e-9),
        ("p", 1e-12),
        ("f", 1e-15),
        ("a", 1e-18),
    ];
    let (number, scale) = scales
        .iter()
        .find_map(|&(suffix, scale)| lower.strip_suffix(suffix).map(|n| (n, scale)))
        .unwrap_or((lower.as_str(), 1.0));
    let value = number.parse::<f64>().ok()? * scale;
    value.is_finite().then_some(value)
}

fn absolute(case: &str, path: &Path) -> Result<PathBuf> {
    std::path::absolute(path).map_err(|e| err!("{case}: {}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const STRAIGHT: &str = include_str!("../../tests/cases/wires/kpex_straight.spice");
    const STRAIGHT_REPORT: &str = include_str!("../../tests/cases/wires/kpex_straight.rdb");
    const TREE: &str = include_str!("../../tests/cases/wires/kpex_tree.spice");
    const TREE_REPORT: &str = include_str!("../../tests/cases/wires/kpex_tree.rdb");

    fn at(instance: &str, x: i64, y: i64) -> Landing {
        Landing { instance: instance.to_string(), at: (x, y) }
    }

    fn driver() -> Landing {
        at("d0", 1610, 1190)
    }

    fn r0() -> Landing {
        at("r0", 21610, 1190)
    }

    fn tree_sinks() -> Vec<Landing> {
        vec![at("r0", 11610, -3810), at("r1", 21610, -3810)]
    }

    fn straight(netlist: &str, report: &str) -> Result<PeerNet> {
        read_net(netlist, report, "drv", &driver(), &[r0()])
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs()
    }

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        result.unwrap_err().0
    }

    #[test]
    fn straight_wire_by_hand() {
        // $6.22 holds the driver's landing point too, but has no contact up
        let net = straight(STRAIGHT, STRAIGHT_REPORT).unwrap();
        assert!(close(net.total_cap, 1.875e-15), "{}", net.total_cap);
        assert_eq!(net.sinks.len(), 1);
        assert_eq!(net.sinks[0].0, "r0");
        assert!(close(net.sinks[0].1, 28.6), "{}", net.sinks[0].1);
    }

    #[test]
    fn any_label_of_the_merged_name_finds_the_net() {
        let by_pin = read_net(STRAIGHT, STRAIGHT_REPORT, "r0.A", &driver(), &[r0()]).unwrap();
        assert!(close(by_pin.sinks[0].1, 28.6));
    }

    #[test]
    fn tree_sinks_keep_the_order_asked_for() {
        let net = read_net(TREE, TREE_REPORT, "tap", &driver(), &tree_sinks()).unwrap();
        assert!(close(net.total_cap, 3.75e-15), "{}", net.total_cap);
        assert_eq!(net.sinks[0].0, "r0");
        assert!(close(net.sinks[0].1, 47.6), "{}", net.sinks[0].1);
        assert!(close(net.sinks[1].1, 87.6), "{}", net.sinks[1].1);

        let swapped: Vec<Landing> = tree_sinks().into_iter().rev().collect();
        let net = read_net(TREE, TREE_REPORT, "tap", &driver(), &swapped).unwrap();
        assert_eq!(net.sinks[0].0, "r1");
        assert!(close(net.sinks[0].1, 87.6));
        assert!(close(net.sinks[1].1, 47.6));
    }

    #[test]
    fn garbled_resistor_line_fails_with_the_line() {
        let text = STRAIGHT.replace("Rext_4 d0.Y|drv|r0.A.$2.19 d0.Y|drv|r0.A.$3.19 10 R", "Rext_4 d0.Y|drv|r0.A.$2.19 10 R");
        let error = message(straight(&text, STRAIGHT_REPORT));
        assert!(error.contains("unreadable resistor") && error.contains("Rext_4"), "{error}");

        for garbled in ["$3.19 1O R", "$3.19 -10 R", "$3.19 10 Q", "$3.19 10 R R"] {
            let text = STRAIGHT.replace("$3.19 10 R", garbled);
            let error = message(straight(&text, STRAIGHT_REPORT));
            assert!(error.contains("Rext_4"), "{garbled}: {error}");
        }
    }

    #[test]
    fn garbled_capacitor_line_fails_with_the_line() {
        let text = STRAIGHT.replace("0.25f", "0.25ff");
        let error = message(straight(&text, STRAIGHT_REPORT));
        assert!(error.contains("unreadable capacitor") && error.contains("Cext_2"), "{error}");

        let text = STRAIGHT.replace("0.25f", "0.25f R");
        assert!(message(straight(&text, STRAIGHT_REPORT)).contains("Cext_2"));
    }

    #[test]
    fn unknown_element_fails() {
        let text = STRAIGHT.replace("Cext_4 VSUBS d0.A 2f", "Lext_1 VSUBS d0.A 2n");
        assert!(message(straight(&text, STRAIGHT_REPORT)).contains("unknown element"));
    }

    #[test]
    fn missing_label_fails() {
        let error = message(read_net(STRAIGHT, STRAIGHT_REPORT, "clk", &driver(), &[r0()]));
        assert!(error.contains("no net carries the label clk"), "{error}");
        // A part of a label is no label
        assert!(read_net(STRAIGHT, STRAIGHT_REPORT, "dr", &driver(), &[r0()]).is_err());
    }

    #[test]
    fn label_on_two_nets_fails() {
        let text = STRAIGHT.replace("d0.A ", "drv|d0.A ");
        let error = message(straight(&text, STRAIGHT_REPORT));
        assert!(error.contains("is on 2 nets"), "{error}");
    }

    #[test]
    fn empty_netlist_fails() {
        assert!(straight("", STRAIGHT_REPORT).is_err());
        assert!(straight("* nothing\n.end\n", STRAIGHT_REPORT).is_err());
    }

    #[test]
    fn sink_with_no_path_fails() {
        let text = TREE.replace("Rext_7 d0.Y|tap|r0.A|r1.A.$3.21 d0.Y|tap|r0.A|r1.A.$7.21 40 R\n", "");
        let error = message(read_net(&text, TREE_REPORT, "tap", &driver(), &tree_sinks()));
        assert!(error.contains("r1"), "{error}");
    }

    #[test]
    fn zero_ohm_joints_are_merged() {
        // Without the joint the receiver is cut off
        let text = STRAIGHT.replace("Rext_3 d0.Y|drv|r0.A.$1.19 d0.Y|drv|r0.A.$2.19 0 R\n", "");
        assert!(message(straight(&text, STRAIGHT_REPORT)).contains("no resistive path"));

        let text = STRAIGHT.replace("$2.19 0 R", "$2.19 5 R");
        assert!(close(straight(&text, STRAIGHT_REPORT).unwrap().sinks[0].1, 33.6));
    }

    #[test]
    fn landing_without_a_contact_fails() {
        let error = message(read_net(STRAIGHT, STRAIGHT_REPORT, "drv", &driver(), &[at("r0", 21400, 1190)]));
        assert!(error.contains("no li1 node with a contact up at the landing of r0 (21400, 1190 nm)"), "{error}");
    }

    #[test]
    fn landing_on_the_edge_of_a_contact_counts() {
        let net = read_net(STRAIGHT, STRAIGHT_REPORT, "drv", &driver(), &[at("r0", 21525, 1275)]).unwrap();
        assert!(close(net.sinks[0].1, 28.6));
        assert!(read_net(STRAIGHT, STRAIGHT_REPORT, "drv", &driver(), &[at("r0", 21524, 1275)]).is_err());
    }

    #[test]
    fn the_landing_is_chosen_by_its_place() {
        // $8.22 has a contact up to r0's own met1, 30 ohm of li1 away from r0's landing
        let net = read_net(STRAIGHT, STRAIGHT_REPORT, "drv", &driver(), &[at("r0", 21200, 2200)]).unwrap();
        assert!(close(net.sinks[0].1, 58.6), "{}", net.sinks[0].1);
    }

    #[test]
    fn two_contacts_at_one_landing_fail() {
        // $6.22 gets a contact up, so two li1 nodes with one hold the driver's landing
        let text = STRAIGHT.replace(".ENDS", "Rext_10 d0.Y|drv|r0.A.$6.22 d0.Y|drv|r0.A.$2.19 9.3 R\n.ENDS");
        let error = message(straight(&text, STRAIGHT_REPORT));
        assert!(error.contains("2 li1 nodes with a contact up at the landing of d0"), "{error}");
        assert!(error.contains("$0.22") && error.contains("$6.22"), "{error}");
    }

    #[test]
    fn two_instances_on_one_node_fail() {
        let sinks = [at("r0", 11610, -3810), at("r1", 11600, -3800)];
        let error = message(read_net(TREE, TREE_REPORT, "tap", &driver(), &sinks));
        assert!(error.contains("r1 and r0 land on the same node"), "{error}");
    }

    #[test]
    fn node_missing_from_the_report_fails() {
        let report = STRAIGHT_REPORT.replace("Nodes.'[Wire Junction] $5.18", "Nodes.'[Wire Junction] $9.18");
        let error = message(straight(STRAIGHT, &report));
        assert!(error.contains("d0.Y|drv|r0.A.$5.18 is not in kpex's report"), "{error}");
    }

    #[test]
    fn report_without_the_net_fails() {
        let report = STRAIGHT_REPORT.replace("'Net d0.Y,drv,r0.A'", "'Net d0.Y,r0.A'");
        let error = message(straight(STRAIGHT, &report));
        assert!(error.contains("holds no node"), "{error}");
        assert!(message(straight(STRAIGHT, "")).contains("holds no node"));
    }

    #[test]
    fn garbled_report_fails() {
        let report = STRAIGHT_REPORT.replace("polygon: (21.2,1.0;", "polygon: (21.2;1.0;");
        let error = message(straight(STRAIGHT, &report));
        assert!(error.contains("$5.18") && error.contains("no readable shape"), "{error}");

        let report = STRAIGHT_REPORT.replace(", layer poly'</category>\n   <cell>straight</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <comment/>\n   <image/>\n   <values>\n    <value>polygon: (21.2", "'</category>\n   <values>\n    <value>polygon: (21.2");
        assert_ne!(report, STRAIGHT_REPORT);
        let error = message(straight(STRAIGHT, &report));
        assert!(error.contains("unreadable node"), "{error}");

        let item = "Nodes.'[Wire Junction] $5.18";
        let report = STRAIGHT_REPORT.replace("Nodes.'[Wire Junction] $4.22", item);
        assert!(message(straight(STRAIGHT, &report)).contains("$5.18 is twice"));
    }

    #[test]
    fn roles_and_names_are_checked() {
        let error = message(read_net(STRAIGHT, STRAIGHT_REPORT, "drv", &r0(), &[driver()]));
        assert!(error.contains("driver r0"), "{error}");
        let mut sinks = tree_sinks();
        sinks[1].instance = "r7".to_string();
        let error = message(read_net(TREE, TREE_REPORT, "tap", &driver(), &sinks));
        assert!(error.contains("sink r7"), "{error}");
        let twice = [r0(), r0()];
        assert!(message(read_net(STRAIGHT, STRAIGHT_REPORT, "drv", &driver(), &twice)).contains("twice"));
        assert!(read_net(STRAIGHT, STRAIGHT_REPORT, "drv", &driver(), &[]).is_err());
    }

    #[test]
    fn other_devices_fail() {
        let text = STRAIGHT.replace("r0.VPB sky130_fd_pr__pfet_01v8_hvt", "r0.VPB sky130_fd_pr__res_generic_po");
        assert!(message(straight(&text, STRAIGHT_REPORT)).contains("no MOS transistor"));
    }

    #[test]
    fn resistor_to_another_net_fails() {
        let text = STRAIGHT.replace("Rext_1 d0.A.$0.18 d0.A.$1.22", "Rext_1 d0.A.$0.18 d0.Y|drv|r0.A.$0.22");
        assert!(message(straight(&text, STRAIGHT_REPORT)).contains("Rext_1 joins"));
    }

    #[test]
    fn node_names_split_into_net_and_layer() {
        assert_eq!(split_node("d0.Y|drv|r0.A.$11.19"), Some(("d0.Y|drv|r0.A", "19")));
        assert_eq!(split_node("d0.Y|drv|r0.A.P0.16"), Some(("d0.Y|drv|r0.A", "16")));
        assert_eq!(split_node("\\$7.P0.nsdm"), Some(("\\$7", "nsdm")));
        assert_eq!(split_node("d0.Y|drv|r0.A"), None);
        assert_eq!(split_node("d0.VPWR"), None);
        assert_eq!(split_node("net.$.22"), None);
        assert_eq!(split_node("net.Q1.22"), None);
    }

    #[test]
    fn shapes_in_um_become_boxes_in_nm() {
        assert_eq!(bounding_box("polygon: (1.525,1.105;1.525,1.275;1.695,1.275;1.695,1.105)"), Some(((1525, 1105), (1695, 1275))));
        assert_eq!(bounding_box("box: (-3.5,2;1,-0.25)"), Some(((-3500, -250), (1000, 2000))));
        assert_eq!(bounding_box("edge: (1,1;2,2)"), None);
        assert_eq!(bounding_box("polygon: (1,1;2)"), None);
        assert_eq!(bounding_box("polygon: (1,nan)"), None);
    }

    #[test]
    fn spice_numbers() {
        assert_eq!(spice_number("9.3"), Some(9.3));
        assert!(close(spice_number("0.0120248f").unwrap(), 0.0120248e-15));
        assert!(close(spice_number("81.157a").unwrap(), 81.157e-18));
        assert!(close(spice_number("1.5MEG").unwrap(), 1.5e6));
        assert!(close(spice_number("2m").unwrap(), 2e-3));
        assert!(close(spice_number("1e-15").unwrap(), 1e-15));
        assert_eq!(spice_number("f"), None);
        assert_eq!(spice_number("1.2.3"), None);
        assert_eq!(spice_number("nan"), None);
        assert_eq!(spice_number("inf"), None);
    }

    // Runs of fake kpex programs

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("ustrip_kpex_{}_{name}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn fake_kpex(dir: &Path, body: &str) -> PathBuf {
        use std::os::unix::fs::PermissionsExt;
        let path = dir.join("kpex");
        fs::write(&path, format!("#!/bin/sh\n{body}\n")).unwrap();
        fs::set_permissions(&path, fs::Permissions::from_mode(0o755)).unwrap();
        path
    }

    // The fake writes what it is given into out/case__case, as kpex would,
    // the report gzipped where there is one
    fn writing(dir: &Path, netlist: &str, report: Option<&str>) -> PathBuf {
        fs::write(dir.join("given.spice"), netlist).unwrap();
        let given = dir.join("given.spice");
        let mut body = format!(
            "while [ $# -gt 0 ]; do [ \"$1\" = --out_dir ] && out=$2; shift; done\n\
             mkdir -p \"$out/case__case\" && cp '{}' \"$out/case__case/case_k25d_pex_netlist.spice\"",
            given.display()
        );
        if let Some(report) = report {
            fs::write(dir.join("given.rdb"), report).unwrap();
            body.push_str(&format!(" && gzip -c '{}' > \"$out/case__case/case_k25d_pex_report.rdb.gz\"", dir.join("given.rdb").display()));
        }
        fake_kpex(dir, &body)
    }

    #[test]
    fn run_reads_back_the_netlist_and_the_report() {
        let dir = scratch("good");
        fs::write(dir.join("case.gds"), "").unwrap();
        let kpex = writing(&dir, STRAIGHT, Some(STRAIGHT_REPORT));
        let extraction = run(&kpex, &dir.join("case.gds"), "case", &dir.join("run")).unwrap();
        assert!(extraction.netlist.ends_with("out/case__case/case_k25d_pex_netlist.spice"));
        assert!(extraction.report.ends_with("out/case__case/case_k25d_pex_report.rdb.gz"));
        assert!(dir.join("run/kpex.log").is_file());
        assert_eq!(read_report(&extraction.report).unwrap(), STRAIGHT_REPORT);
        let _ = fs::remove_dir_all(&dir);
    }

    #[test]
    fn failed_runs_name_the_case() {
        let dir = scratch("bad");
        let gds = dir.join("case.gds");
        fs::write(&gds, "").unwrap();
        let folder = dir.join("run");

        let missing = message(run(&dir.join("missing-kpex"), &gds, "case", &folder));
        assert!(missing.contains("kpex case") && missing.contains("cannot run"), "{missing}");

        let no_layout = message(run(Path::new("true"), &dir.join("none.gds"), "case", &folder));
        assert!(no_layout.contains("no layout"), "{no_layout}");

        let failing = fake_kpex(&dir, "echo broken >&2; exit 3");
        let error = message(run(&failing, &gds, "case", &folder));
        assert!(error.contains("kpex case") && error.contains("failed"), "{error}");
        assert!(fs::read_to_string(folder.join("kpex.log")).unwrap().contains("broken"));

        let silent = fake_kpex(&dir, "exit 0");
        assert!(message(run(&silent, &gds, "case", &folder)).contains("wrote no case_k25d_pex_netlist.spice"));

        let empty = writing(&dir, "", Some(STRAIGHT_REPORT));
        assert!(message(run(&empty, &gds, "case", &folder)).contains("no resistor or capacitor"));

        let no_report = writing(&dir, STRAIGHT, None);
        assert!(message(run(&no_report, &gds, "case", &folder)).contains("wrote no report"));
        let _ = fs::remove_dir_all(&dir);
    }

    #[test]
    fn report_that_is_not_gzipped_fails() {
        let dir = scratch("plain");
        let path = dir.join("report.rdb.gz");
        fs::write(&path, STRAIGHT_REPORT).unwrap();
        assert!(message(read_report(&path)).contains("gzip failed"));
        assert!(message(read_report(&dir.join("none.rdb.gz"))).contains("gzip failed"));
        let _ = fs::remove_dir_all(&dir);
    }
}
