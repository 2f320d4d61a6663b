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
    // 0.6.12 runs KLayout with 22 threads whatever is asked, so a caller that
    // wants one core must pin the process (taskset). At its default log level
    // kpex prints the whole extracted netlist as a table, which took a fifth
    // of a 20 s run, so it logs warnings and errors only.
    let program = if kpex.components().count() > 1 { absolute(&case, kpex)? } else { kpex.to_path_buf() };
    let started = Instant::now();
    let output = Command::new(&program)
        .args(["extract", "--pdk", "sky130A", "--gds"])
        .arg(&gds)
        .args(["--cell", cell, "--2.5D", "--mode", "RC", "--threads", "1", "--cache-lvs", "false", "--log-level", "warning", "--out-dir"])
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

    // Netlist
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
    Ok(KpexRun { netlist, seconds })
}

/// Reads the net that carries `label` from a kpex SPICE netlist and returns
/// its total capacitance and the resistance from the pin at `driver` to the
/// pin at each of `sinks` (instance names, such as d0 and r0)
pub fn read_net(netlist_text: &str, label: &str, driver: &str, sinks: &[String]) -> Result<PeerNet> {
    let netlist = Netlist::parse(netlist_text)?;
    let net = netlist.net_of_label(label)?;
    let graph = netlist.graph(&net)?;

    if sinks.is_empty() {
        bail!("net {net}: no sink instance given");
    }
    let mut instances = vec![driver];
    for sink in sinks {
        if instances.contains(&sink.as_str()) {
            bail!("net {net}: instance {sink} is asked for twice");
        }
        instances.push(sink);
    }
    let pins = netlist.pins(&net, driver, sinks)?;

    let find = |instance: &str| {
        let node = &pins[instance];
        graph.find(node).ok_or_else(|| err!("net {net}: pin {node} of {instance} is off the resistor network"))
    };
    let from = find(driver)?;
    let mut resistances = Vec::new();
    for sink in sinks {
        let to = find(sink)?;
        let ohm = graph
            .effective_resistance(from, to)
            .map_err(|e| err!("net {net}: {driver} to {sink}: {e}"))?;
        resistances.push((sink.clone(), ohm));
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
                    let value = match words.as_slice() {
                        [_, _, _, value] => spice_number(value),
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
                Some('X') => {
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

    fn graph(&self, net: &str) -> Result<Graph> {
        let mut graph = Graph::default();
        for resistor in &self.resistors {
            match (net_of(&resistor.a) == net, net_of(&resistor.b) == net) {
                (true, true) => graph
                    .add_resistor(&resistor.a, &resistor.b, resistor.value)
                    .map_err(|e| err!("{}: {e}", resistor.name))?,
                (false, false) => {}
                _ => bail!("{} joins the net {net} to another net ({} to {})", resistor.name, resistor.a, resistor.b),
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
            graph.add_cap(node, capacitor.value).map_err(|e| err!("{}: {e}", capacitor.name))?;
        }
        if graph.resistors.is_empty() {
            bail!("net {net} has no resistor");
        }
        Ok(graph)
    }

    // The li1 node under our mcon at each instance, found from the device
    // terminals of the instance through li1, poly and diffusion
    fn pins(&self, net: &str, driver: &str, sinks: &[String]) -> Result<BTreeMap<String, String>> {
        // Device terminals on the net, by instance
        let mut owner: BTreeMap<&str, BTreeSet<String>> = BTreeMap::new();
        let mut drives: BTreeSet<String> = BTreeSet::new();
        let mut gates: BTreeSet<String> = BTreeSet::new();
        for device in &self.devices {
            if !device.nodes.iter().any(|node| net_of(node) == net) {
                continue;
            }
            if !device.model.contains("fet") || device.nodes.len() != 4 {
                bail!("net {net}: device {} ({}) is no MOS transistor", device.name, device.model);
            }
            let instance = instance_of(device, net);
            for (terminal, node) in device.nodes.iter().enumerate() {
                if net_of(node) != net {
                    continue;
                }
                let set = owner.entry(node.as_str()).or_default();
                if let Some(instance) = &instance {
                    set.insert(instance.clone());
                    match terminal {
                        0 | 2 => drives.insert(instance.clone()),
                        1 => gates.insert(instance.clone()),
                        _ => false,
                    };
                }
            }
        }

        // Roles
        if !drives.contains(driver) {
            bail!("net {net}: the driver {driver} has no transistor with a source or drain on the net");
        }
        for sink in sinks {
            if !gates.contains(sink) {
                bail!("net {net}: the sink {sink} has no transistor with its gate on the net");
            }
        }

        // Nodes of the net and their side of the mcons
        let mut nodes: BTreeSet<&str> = BTreeSet::new();
        for resistor in &self.resistors {
            if net_of(&resistor.a) == net {
                nodes.insert(&resistor.a);
                nodes.insert(&resistor.b);
            }
        }
        let mut upper: BTreeMap<&str, bool> = BTreeMap::new();
        for &node in &nodes {
            let side = match layer_of(node) {
                Some(layer) => is_upper(layer),
                None if owner.contains_key(node) => false,
                None => bail!("net {net}: node {node} has no layer in its name and is no device terminal"),
            };
            upper.insert(node, side);
        }

        // Pieces below and above the mcons
        let mut lower_pieces = Pieces::new(&nodes);
        let mut upper_pieces = Pieces::new(&nodes);
        let mut contacts: Vec<(&str, &str)> = Vec::new();
        for resistor in &self.resistors {
            if net_of(&resistor.a) != net {
                continue;
            }
            let (a, b) = (resistor.a.as_str(), resistor.b.as_str());
            match (upper[a], upper[b]) {
                (false, false) => lower_pieces.join(a, b),
                (true, true) => upper_pieces.join(a, b),
                (false, true) => contacts.push((a, b)),
                (true, false) => contacts.push((b, a)),
            }
        }
        for &(low, high) in &contacts {
            if layer_of(low) != Some("li1") {
                bail!("net {net}: {low} is joined to {high} above it, but is not on li1");
            }
        }

        // Instances of each piece below
        // A transistor whose other nets name no single instance (for example
        // one on VGND rails joined by a shield and an unnamed internal net)
        // belongs to no instance, and its piece is placed by the others in it.
        let mut lower_owner: BTreeMap<&str, BTreeSet<String>> = BTreeMap::new();
        for (&node, instances) in &owner {
            let root = lower_pieces.root(node);
            lower_owner.entry(root).or_default().extend(instances.iter().cloned());
        }
        for (root, set) in &lower_owner {
            if set.len() > 1 {
                let list: Vec<&str> = set.iter().map(String::as_str).collect();
                bail!("net {net}: {} share the li1, poly or diffusion at {root}", list.join(" and "));
            }
        }
        let lower_instance = |node: &str| -> Option<String> {
            lower_owner.get(lower_pieces.root(node)).and_then(|set| set.iter().next().cloned())
        };

        // Metal inside a cell or routing
        // Metal whose mcons reach one instance only is the cell's own (pins
        // such as RESET_B of dfrtp_4 have met1 inside the cell). Metal that
        // reaches two or more instances is our routing.
        let mut reached: BTreeMap<&str, BTreeSet<String>> = BTreeMap::new();
        for &(low, high) in &contacts {
            let set = reached.entry(upper_pieces.root(high)).or_default();
            if let Some(instance) = lower_instance(low) {
                set.insert(instance);
            }
        }
        let is_routing = |high: &str| reached.get(upper_pieces.root(high)).is_some_and(|set| set.len() > 1);

        // Region of each instance, cell metal included
        let mut region_owner: BTreeMap<&str, String> = BTreeMap::new();
        for (&root, set) in &lower_owner {
            if let Some(instance) = set.iter().next() {
                region_owner.insert(root, instance.clone());
            }
        }
        for &(low, high) in &contacts {
            if is_routing(high) {
                continue;
            }
            let Some(instance) = reached.get(upper_pieces.root(high)).and_then(|set| set.iter().next()) else {
                continue;
            };
            region_owner.entry(lower_pieces.root(low)).or_insert_with(|| instance.clone());
        }

        // Mcons into the routing
        let mut found: BTreeMap<String, BTreeSet<&str>> = BTreeMap::new();
        let mut stray: BTreeSet<String> = BTreeSet::new();
        for &(low, high) in &contacts {
            if !is_routing(high) {
                continue;
            }
            match region_owner.get(lower_pieces.root(low)) {
                Some(instance) if instance == driver || sinks.contains(instance) => {
                    found.entry(instance.clone()).or_default().insert(low);
                }
                Some(instance) => {
                    stray.insert(format!("{low} (at {instance})"));
                }
                None => {
                    stray.insert(format!("{low} (at no instance)"));
                }
            }
        }
        if !stray.is_empty() {
            let list: Vec<String> = stray.into_iter().collect();
            bail!("net {net}: mcons into the routing at instances not asked for: {}", list.join(", "));
        }

        let mut pins = BTreeMap::new();
        for instance in std::iter::once(driver).chain(sinks.iter().map(String::as_str)) {
            let nodes: Vec<&str> = found.get(instance).map(|set| set.iter().copied().collect()).unwrap_or_default();
            match nodes.as_slice() {
                [one] => {
                    pins.insert(instance.to_string(), one.to_string());
                }
                [] => bail!("net {net}: no mcon into the routing at {instance}"),
                _ => bail!("net {net}: {instance} has {} li1 nodes with an mcon into the routing: {}", nodes.len(), nodes.join(", ")),
            }
        }
        Ok(pins)
    }
}

// Union-find over the nodes of one net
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

/// The net of a node: kpex names the nodes of a net NET.$K.LAYER (internal),
/// NET.PK.LAYER (device terminal) or NET.VK.LAYER (label), and one node NET.
fn net_of(node: &str) -> &str {
    split_node(node).map_or(node, |(net, _)| net)
}

fn layer_of(node: &str) -> Option<&str> {
    split_node(node).map(|(_, layer)| layer)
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

    const THREE: &str = include_str!("../../tests/cases/wires/kpex_three_resistors.spice");
    const TREE: &str = include_str!("../../tests/cases/wires/kpex_two_sinks.spice");
    const TWO_MCONS: &str = include_str!("../../tests/cases/wires/kpex_two_mcons.spice");
    const CELL_METAL: &str = include_str!("../../tests/cases/wires/kpex_cell_metal.spice");
    const DFRTP: &str = include_str!("../../tests/cases/wires/kpex_dfrtp_4_clk.spice");

    fn sinks(names: &[&str]) -> Vec<String> {
        names.iter().map(|s| s.to_string()).collect()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * b.abs()
    }

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        result.unwrap_err().0
    }

    #[test]
    fn three_resistors_by_hand() {
        let net = read_net(THREE, "drv", "d0", &sinks(&["r0"])).unwrap();
        assert!(close(net.total_cap, 1.875e-15), "{}", net.total_cap);
        assert_eq!(net.sinks.len(), 1);
        assert_eq!(net.sinks[0].0, "r0");
        assert!(close(net.sinks[0].1, 28.6), "{}", net.sinks[0].1);
    }

    #[test]
    fn any_label_of_the_merged_name_finds_the_net() {
        let by_pin = read_net(THREE, "r0.A", "d0", &sinks(&["r0"])).unwrap();
        assert!(close(by_pin.sinks[0].1, 28.6));
    }

    #[test]
    fn tree_sinks_keep_the_order_asked_for() {
        let net = read_net(TREE, "tap", "d0", &sinks(&["r0", "r1"])).unwrap();
        assert!(close(net.total_cap, 3.75e-15), "{}", net.total_cap);
        assert_eq!(net.sinks[0].0, "r0");
        assert!(close(net.sinks[0].1, 47.6), "{}", net.sinks[0].1);
        assert!(close(net.sinks[1].1, 87.6), "{}", net.sinks[1].1);

        let swapped = read_net(TREE, "tap", "d0", &sinks(&["r1", "r0"])).unwrap();
        assert_eq!(swapped.sinks[0].0, "r1");
        assert!(close(swapped.sinks[0].1, 87.6));
        assert!(close(swapped.sinks[1].1, 47.6));
    }

    #[test]
    fn garbled_resistor_line_fails_with_the_line() {
        let text = THREE.replace("Rext_6 d0.Y|drv|r0.A.$1.met1 d0.Y|drv|r0.A.$2.met1 10", "Rext_6 d0.Y|drv|r0.A.$1.met1 10");
        let error = message(read_net(&text, "drv", "d0", &sinks(&["r0"])));
        assert!(error.contains("unreadable resistor") && error.contains("Rext_6"), "{error}");

        let text = THREE.replace("$2.met1 10\n", "$2.met1 1O\n");
        let error = message(read_net(&text, "drv", "d0", &sinks(&["r0"])));
        assert!(error.contains("Rext_6"), "{error}");

        let text = THREE.replace("$2.met1 10\n", "$2.met1 -10\n");
        assert!(message(read_net(&text, "drv", "d0", &sinks(&["r0"]))).contains("Rext_6"));
    }

    #[test]
    fn garbled_capacitor_line_fails_with_the_line() {
        let text = THREE.replace("0.25f", "0.25ff");
        let error = message(read_net(&text, "drv", "d0", &sinks(&["r0"])));
        assert!(error.contains("unreadable capacitor") && error.contains("Cext_3"), "{error}");
    }

    #[test]
    fn unknown_element_fails() {
        let text = THREE.replace("Cext_6 sky130_gnd d0.A 2f", "Lext_1 sky130_gnd d0.A 2n");
        assert!(message(read_net(&text, "drv", "d0", &sinks(&["r0"]))).contains("unknown element"));
    }

    #[test]
    fn missing_label_fails() {
        let error = message(read_net(THREE, "clk", "d0", &sinks(&["r0"])));
        assert!(error.contains("no net carries the label clk"), "{error}");
        // A part of a label is no label
        assert!(read_net(THREE, "dr", "d0", &sinks(&["r0"])).is_err());
    }

    #[test]
    fn label_on_two_nets_fails() {
        let text = THREE.replace("d0.A", "drv|d0.A");
        let error = message(read_net(&text, "drv", "d0", &sinks(&["r0"])));
        assert!(error.contains("is on 2 nets"), "{error}");
    }

    #[test]
    fn empty_netlist_fails() {
        assert!(read_net("", "drv", "d0", &sinks(&["r0"])).is_err());
        assert!(read_net("* nothing\n.end\n", "drv", "d0", &sinks(&["r0"])).is_err());
    }

    #[test]
    fn sink_with_no_path_fails() {
        let text = TREE.replace("Rext_11 d0.Y|tap|r0.A|r1.A.$3.met2 d0.Y|tap|r0.A|r1.A.$6.met2 40\n", "");
        let error = message(read_net(&text, "tap", "d0", &sinks(&["r0", "r1"])));
        assert!(error.contains("r1"), "{error}");
    }

    #[test]
    fn two_pins_under_one_instance_fail() {
        let error = message(read_net(TWO_MCONS, "drv", "d0", &sinks(&["r0"])));
        assert!(error.contains("r0 has 2 li1 nodes"), "{error}");
        assert!(error.contains("$3.li1") && error.contains("$5.li1"), "{error}");
    }

    #[test]
    fn metal_inside_the_receiver_is_not_a_pin() {
        let net = read_net(CELL_METAL, "drv", "d0", &sinks(&["r0"])).unwrap();
        assert!(close(net.sinks[0].1, 28.6), "{}", net.sinks[0].1);
        assert!(close(net.total_cap, 1e-15));
    }

    #[test]
    fn dfrtp_4_clock_with_joined_ground_rails() {
        let net = read_net(DFRTP, "drv", "d0", &sinks(&["r0"])).unwrap();
        assert!(close(net.sinks[0].1, 28.6), "{}", net.sinks[0].1);
        assert!(close(net.total_cap, 0.75e-15), "{}", net.total_cap);
    }

    #[test]
    fn roles_and_names_are_checked() {
        let error = message(read_net(THREE, "drv", "r0", &sinks(&["d0"])));
        assert!(error.contains("driver r0"), "{error}");
        let error = message(read_net(TREE, "tap", "d0", &sinks(&["r0", "r7"])));
        assert!(error.contains("sink r7"), "{error}");
        assert!(message(read_net(TREE, "tap", "d0", &sinks(&["r0", "r0"]))).contains("twice"));
        assert!(read_net(TREE, "tap", "d0", &[]).is_err());
    }

    #[test]
    fn instances_sharing_li1_fail() {
        let text = THREE.replace(".ENDS", "Rext_10 d0.Y|drv|r0.A.$0.li1 d0.Y|drv|r0.A.$3.li1 50\n.ENDS");
        let error = message(read_net(&text, "drv", "d0", &sinks(&["r0"])));
        assert!(error.contains("d0 and r0 share"), "{error}");
    }

    #[test]
    fn other_devices_and_bare_nodes_fail() {
        let text = THREE.replace("r0.VPB sky130_fd_pr__pfet_01v8_hvt", "r0.VPB sky130_fd_pr__res_generic_po");
        assert!(message(read_net(&text, "drv", "d0", &sinks(&["r0"]))).contains("no MOS transistor"));

        let text = THREE.replace("X$3 r0.Y d0.Y|drv|r0.A r0.VPWR", "X$3 r0.Y d0.Y|drv|r0.A.P2.poly r0.VPWR");
        let error = message(read_net(&text, "drv", "d0", &sinks(&["r0"])));
        assert!(error.contains("has no layer in its name"), "{error}");
    }

    #[test]
    fn routed_pin_of_an_instance_not_asked_for_fails() {
        let error = message(read_net(TREE, "tap", "d0", &sinks(&["r0"])));
        assert!(error.contains("$8.li1 (at r1)"), "{error}");
    }

    #[test]
    fn resistor_to_another_net_fails() {
        let text = THREE.replace("Rext_1 d0.A d0.A.P1.poly 150", "Rext_1 d0.A d0.Y|drv|r0.A.$0.li1 150");
        assert!(message(read_net(&text, "drv", "d0", &sinks(&["r0"]))).contains("Rext_1 joins"));
    }

    #[test]
    fn node_names_split_into_net_and_layer() {
        assert_eq!(split_node("d0.Y|drv|r0.A.$11.met1"), Some(("d0.Y|drv|r0.A", "met1")));
        assert_eq!(split_node("\\$7.P0.nsdm"), Some(("\\$7", "nsdm")));
        assert_eq!(split_node("d0.Y|drv|r0.A"), None);
        assert_eq!(split_node("d0.VPWR"), None);
        assert_eq!(split_node("net.$.li1"), None);
        assert_eq!(split_node("net.Q1.li1"), None);
    }

    #[test]
    fn spice_numbers() {
        assert_eq!(spice_number("9.3"), Some(9.3));
        assert!(close(spice_number("0.0120248f").unwrap(), 0.0120248e-15));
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

    // The fake writes what it is given into out/case__case, as kpex would
    fn writing(dir: &Path, netlist: &str) -> PathBuf {
        fs::write(dir.join("given.spice"), netlist).unwrap();
        let given = dir.join("given.spice");
        let body = format!(
            "while [ $# -gt 0 ]; do [ \"$1\" = --out-dir ] && out=$2; shift; done\n\
             mkdir -p \"$out/case__case\" && cp '{}' \"$out/case__case/case_k25d_pex_netlist.spice\"",
            given.display()
        );
        fake_kpex(dir, &body)
    }

    #[test]
    fn run_reads_back_the_netlist() {
        let dir = scratch("good");
        fs::write(dir.join("case.gds"), "").unwrap();
        let kpex = writing(&dir, THREE);
        let extraction = run(&kpex, &dir.join("case.gds"), "case", &dir.join("run")).unwrap();
        assert!(extraction.netlist.ends_with("out/case__case/case_k25d_pex_netlist.spice"));
        assert!(dir.join("run/kpex.log").is_file());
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

        let empty = writing(&dir, "");
        assert!(message(run(&empty, &gds, "case", &folder)).contains("no resistor or capacitor"));
        let _ = fs::remove_dir_all(&dir);
    }
}
