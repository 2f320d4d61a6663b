use std::collections::{BTreeMap, BTreeSet, VecDeque};

use nalgebra::{DMatrix, DVector};

use crate::layout::{Placement, MAG_UNIT_NM};
use crate::{bail, err, Result};

/// Resistors and grounded capacitances of one net, nodes by name
#[derive(Debug, Clone, Default)]
pub struct Graph {
    pub names: Vec<String>,
    index: BTreeMap<String, usize>,
    /// Ohm, between two node indices
    pub resistors: Vec<(usize, usize, f64)>,
    /// Farad to ground, one a node
    pub caps: Vec<f64>,
}

impl Graph {
    pub fn node(&mut self, name: &str) -> usize {
        if let Some(&i) = self.index.get(name) {
            return i;
        }
        let i = self.names.len();
        self.names.push(name.to_string());
        self.index.insert(name.to_string(), i);
        self.caps.push(0.0);
        i
    }

    pub fn find(&self, name: &str) -> Option<usize> {
        self.index.get(name).copied()
    }

    pub fn add_resistor(&mut self, a: &str, b: &str, ohm: f64) -> Result<()> {
        if !(ohm.is_finite() && ohm >= 0.0) {
            bail!("resistor {a} to {b} of {ohm} ohm");
        }
        let (a, b) = (self.node(a), self.node(b));
        self.resistors.push((a, b, ohm));
        Ok(())
    }

    pub fn add_cap(&mut self, node: &str, farad: f64) -> Result<()> {
        if !(farad.is_finite() && farad >= 0.0) {
            bail!("capacitance of {farad} F at {node}");
        }
        let i = self.node(node);
        self.caps[i] += farad;
        Ok(())
    }

    pub fn total_cap(&self) -> f64 {
        self.caps.iter().sum()
    }

    /// Neighbours of every node through resistors
    pub fn adjacency(&self) -> Vec<Vec<(usize, usize)>> {
        let mut adjacent = vec![Vec::new(); self.names.len()];
        for (k, &(a, b, _)) in self.resistors.iter().enumerate() {
            adjacent[a].push((b, k));
            adjacent[b].push((a, k));
        }
        adjacent
    }

    /// Nodes joined to `start` through resistors
    pub fn reachable(&self, start: usize) -> Vec<bool> {
        let adjacent = self.adjacency();
        let mut seen = vec![false; self.names.len()];
        let mut queue = VecDeque::from([start]);
        seen[start] = true;
        while let Some(n) = queue.pop_front() {
            for &(m, _) in &adjacent[n] {
                if !seen[m] {
                    seen[m] = true;
                    queue.push_back(m);
                }
            }
        }
        seen
    }

    /// Resistance between two nodes, loops included, by a solve of the
    /// conductance matrix with `from` grounded and one ampere into `to`
    pub fn effective_resistance(&self, from: usize, to: usize) -> Result<f64> {
        if from == to {
            return Ok(0.0);
        }
        let seen = self.reachable(from);
        if !seen[to] {
            bail!("no resistive path from {} to {}", self.names[from], self.names[to]);
        }

        // Unknowns are the reached nodes other than the grounded one
        let mut slot = vec![usize::MAX; self.names.len()];
        let mut count = 0;
        for (n, &reached) in seen.iter().enumerate() {
            if reached && n != from {
                slot[n] = count;
                count += 1;
            }
        }
        let mut g = DMatrix::<f64>::zeros(count, count);
        for &(a, b, ohm) in &self.resistors {
            if !seen[a] || a == b {
                continue;
            }
            if ohm == 0.0 {
                bail!("zero-ohm resistor between {} and {}; merge the nodes first", self.names[a], self.names[b]);
            }
            let conductance = 1.0 / ohm;
            for (p, q) in [(a, b), (b, a)] {
                if slot[p] != usize::MAX {
                    g[(slot[p], slot[p])] += conductance;
                    if slot[q] != usize::MAX {
                        g[(slot[p], slot[q])] -= conductance;
                    }
                }
            }
        }
        let mut current = DVector::<f64>::zeros(count);
        current[slot[to]] = 1.0;
        let Some(v) = g.lu().solve(&current) else {
            bail!("singular conductance matrix from {} to {}", self.names[from], self.names[to]);
        };
        let r = v[slot[to]];
        if !(r.is_finite() && r > 0.0) {
            bail!("resistance from {} to {} came out as {r}", self.names[from], self.names[to]);
        }
        Ok(r)
    }
}


/// One net of Magic's resistance extraction (`.res.ext`): its nodes with
/// their places, the resistors between them, and which nodes are device
/// terminals. `share` is the capacitance that extresist writes for each node,
/// kept only as its proportion (see `fold`).
#[derive(Debug, Clone, Default)]
pub struct ResNet {
    pub graph: Graph,
    /// nm
    pub places: Vec<(i64, i64)>,
    pub share: Vec<f64>,
    pub terminals: BTreeSet<usize>,
}

/// Reads the nodes and resistors of a net from a `.res.ext` file. `names`
/// are all the net's names (see `ext_net_names`).
pub fn read_res_ext(text: &str, net: &str, names: &BTreeSet<String>) -> Result<ResNet> {
    let mut res = ResNet::default();
    let belongs = |name: &str| {
        names.iter().any(|n| name == n || name.strip_prefix(n.as_str()).is_some_and(|rest| rest.starts_with('.')))
    };
    let mut resistors = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let fields = quoted_fields(line);
        let Some(kind) = fields.first() else { continue };
        let garbled = || err!("{net}: line {} of the resistance extraction can't be read: '{line}'", number + 1);
        match kind.as_str() {
            "rnode" => {
                if fields.len() != 7 {
                    return Err(garbled());
                }
                if !belongs(&fields[1]) {
                    continue;
                }
                let share: f64 = fields[3].parse().map_err(|_| garbled())?;
                let x: i64 = fields[4].parse().map_err(|_| garbled())?;
                let y: i64 = fields[5].parse().map_err(|_| garbled())?;
                if res.graph.find(&fields[1]).is_some() {
                    bail!("{net}: node {} is written twice", fields[1]);
                }
                let i = res.graph.node(&fields[1]);
                res.places.push((x * MAG_UNIT_NM, y * MAG_UNIT_NM));
                res.share.push(share);
                debug_assert_eq!(i + 1, res.places.len());
            }
            "resist" => {
                if fields.len() != 4 {
                    return Err(garbled());
                }
                let ohm: f64 = fields[3].parse().map_err(|_| garbled())?;
                match (belongs(&fields[1]), belongs(&fields[2])) {
                    (true, true) => resistors.push((fields[1].clone(), fields[2].clone(), ohm)),
                    (false, false) => {}
                    _ => bail!("{net}: resistor {} to {} leaves the net", fields[1], fields[2]),
                }
            }
            "device" => {
                for field in &fields[1..] {
                    if belongs(field) {
                        let i = res.graph.find(field).ok_or_else(|| err!("{net}: device terminal {field} is not a node written before it"))?;
                        res.terminals.insert(i);
                    }
                }
            }
            "scale" | "" => {}
            _ => {}
        }
    }
    if res.graph.names.is_empty() {
        bail!("{net}: the resistance extraction holds no node of the net");
    }
    for (a, b, ohm) in resistors {
        for name in [&a, &b] {
            if res.graph.find(name).is_none() {
                bail!("{net}: resistor to {name}, which is no node of the net");
            }
        }
        res.graph.add_resistor(&a, &b, ohm)?;
    }
    if res.graph.resistors.is_empty() {
        bail!("{net}: the resistance extraction holds no resistor of the net");
    }
    if res.terminals.is_empty() {
        bail!("{net}: no device terminal on the net");
    }
    Ok(res)
}

/// A net's name and the names that `equiv` lines of the C extraction give it
pub fn ext_net_names(text: &str, net: &str) -> BTreeSet<String> {
    let mut names = BTreeSet::from([net.to_string()]);
    loop {
        let before = names.len();
        for line in text.lines() {
            let fields = quoted_fields(line);
            if fields.len() == 3 && fields[0] == "equiv" && (names.contains(&fields[1]) || names.contains(&fields[2])) {
                names.insert(fields[1].clone());
                names.insert(fields[2].clone());
            }
        }
        if names.len() == before {
            return names;
        }
    }
}

/// Total capacitance of a net in Magic's C extraction (`.ext`): its node's
/// capacitance and every coupling capacitance to another net, in farad
pub fn ext_net_cap(text: &str, net: &str) -> Result<f64> {
    let names = ext_net_names(text, net);
    let mut scale = None;
    for line in text.lines() {
        let fields = quoted_fields(line);
        match fields.first().map(String::as_str) {
            Some("scale") if fields.len() == 4 => {
                scale = Some(fields[2].parse::<f64>().map_err(|_| err!("{net}: bad scale line '{line}'"))?);
            }
            _ => {}
        }
    }
    let Some(cscale) = scale else { bail!("{net}: the C extraction has no scale line") };
    let mut node = None;
    let mut coupling = 0.0;
    for (number, line) in text.lines().enumerate() {
        let fields = quoted_fields(line);
        let garbled = || err!("{net}: line {} of the C extraction can't be read: '{line}'", number + 1);
        match fields.first().map(String::as_str) {
            Some("node") if fields.get(1).is_some_and(|n| names.contains(n)) => {
                let value: f64 = fields.get(3).ok_or_else(garbled)?.parse().map_err(|_| garbled())?;
                if node.is_some() {
                    bail!("{net}: the net's node is written twice");
                }
                node = Some(value);
            }
            Some("cap") => {
                if fields.len() != 4 {
                    return Err(garbled());
                }
                let (a, b) = (names.contains(&fields[1]), names.contains(&fields[2]));
                if a != b {
                    coupling += fields[3].parse::<f64>().map_err(|_| garbled())?;
                }
            }
            _ => {}
        }
    }
    let Some(node) = node else { bail!("{net}: the C extraction has no node of the net") };
    let total = (node + coupling) * cscale * 1e-18;
    if !(total.is_finite() && total > 0.0) {
        bail!("{net}: total capacitance {total} F");
    }
    Ok(total)
}

/// Fields of a Magic extraction line, quotes removed
fn quoted_fields(line: &str) -> Vec<String> {
    line.split_whitespace().map(|f| f.trim_matches('"').to_string()).collect()
}

/// Pin nodes of the placed cells in an unfolded network, and the nodes that
/// fold into each: a cell's device terminals and everything reached from them
/// without passing the node on the cell's pin landing, the square of
/// `landing` nm around the pin under our mcon, edges included. extresist puts
/// that node at the contact's centre, or at our label on its left edge where
/// it merges the two.
#[derive(Debug, Clone)]
pub struct Pins {
    pub pin: Vec<usize>,
    pub inside: Vec<BTreeSet<usize>>,
}

pub fn find_pins(net: &ResNet, cells: &[Placement], landing: i64, name: &str) -> Result<Pins> {
    let adjacent = net.graph.adjacency();
    let mut pins = Pins { pin: Vec::new(), inside: Vec::new() };
    for cell in cells {
        let half = landing / 2;
        let at_pin = |n: usize| (net.places[n].0 - cell.pin.0).abs() <= half && (net.places[n].1 - cell.pin.1).abs() <= half;
        let start: Vec<usize> = net.terminals.iter().copied().filter(|&t| cell.contains(net.places[t])).collect();
        if start.is_empty() {
            bail!("{name}: no device terminal of {} ({}) on the net", cell.instance, cell.cell);
        }
        let mut seen = BTreeSet::new();
        let mut queue = VecDeque::new();
        for s in start {
            if seen.insert(s) {
                queue.push_back(s);
            }
        }
        while let Some(n) = queue.pop_front() {
            if at_pin(n) {
                continue;
            }
            for &(m, _) in &adjacent[n] {
                if seen.insert(m) {
                    queue.push_back(m);
                }
            }
        }
        let landing: Vec<usize> = seen.iter().copied().filter(|&n| at_pin(n)).collect();
        match landing.as_slice() {
            [one] => pins.pin.push(*one),
            [] => bail!("{name}: no node at the pin landing of {} ({}, {} nm), so its cell can't be folded", cell.instance, cell.pin.0, cell.pin.1),
            many => bail!("{name}: {} nodes at the pin landing of {}", many.len(), cell.instance),
        }
        pins.inside.push(seen);
    }
    for i in 0..cells.len() {
        for j in i + 1..cells.len() {
            if !pins.inside[i].is_disjoint(&pins.inside[j]) {
                bail!("{name}: the cells {} and {} reach each other without passing a pin landing", cells[i].instance, cells[j].instance);
            }
        }
    }
    Ok(pins)
}

/// The wire from the driver pin to each sink pin, as USTRIP's model and
/// reference take it
#[derive(Debug, Clone)]
pub struct Network {
    pub graph: Graph,
    pub driver: usize,
    pub sinks: Vec<(String, usize)>,
}

impl Network {
    /// Our own text form: a comment line that says where the network came
    /// from, then `net`, `driver`, one `sink` a receiver, one `c` a node and
    /// one `r` a resistor, in farad and ohm
    pub fn to_text(&self, name: &str, origin: &str) -> String {
        let graph = &self.graph;
        let mut text = format!("* {origin}\nnet {name}\ndriver {}\n", graph.names[self.driver]);
        for (sink, node) in &self.sinks {
            text.push_str(&format!("sink {sink} {}\n", graph.names[*node]));
        }
        for (node, cap) in graph.names.iter().zip(&graph.caps) {
            text.push_str(&format!("c {node} {cap:.9e}\n"));
        }
        for &(a, b, ohm) in &graph.resistors {
            text.push_str(&format!("r {} {} {ohm:.9e}\n", graph.names[a], graph.names[b]));
        }
        text
    }
}

/// Reads a network written by `Network::to_text`, with its name
pub fn read_network(text: &str) -> Result<(String, Network)> {
    let mut name = None;
    let mut driver = None;
    let mut sinks = Vec::new();
    let mut graph = Graph::default();
    let mut declared = BTreeSet::new();
    for (number, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let garbled = || err!("line {} of the network can't be read: '{line}'", number + 1);
        let value = |field: &str| field.parse::<f64>().map_err(|_| garbled());
        match fields.as_slice() {
            [] => {}
            [first, ..] if first.starts_with('*') => {}
            ["net", net] if name.is_none() => name = Some(net.to_string()),
            ["driver", node] if driver.is_none() => driver = Some(node.to_string()),
            ["sink", sink, node] => sinks.push((sink.to_string(), node.to_string())),
            ["c", node, cap] => {
                if !declared.insert(node.to_string()) {
                    bail!("line {}: node {node} is given twice", number + 1);
                }
                graph.add_cap(node, value(cap)?)?;
            }
            ["r", a, b, ohm] => {
                for node in [a, b] {
                    if !declared.contains(*node) {
                        bail!("line {}: resistor to {node}, which has no c line before it", number + 1);
                    }
                }
                graph.add_resistor(a, b, value(ohm)?)?;
            }
            _ => return Err(garbled()),
        }
    }
    let Some(name) = name else { bail!("the network has no net line") };
    let Some(driver) = driver else { bail!("{name}: the network has no driver line") };
    let find = |node: &str| graph.find(node).ok_or_else(|| err!("{name}: {node} is no node of the network"));
    let driver = find(&driver)?;
    let sinks = sinks.iter().map(|(sink, node)| Ok((sink.clone(), find(node)?))).collect::<Result<Vec<_>>>()?;
    if sinks.is_empty() {
        bail!("{name}: the network has no sink");
    }
    Ok((name, Network { graph, driver, sinks }))
}

/// Folds each placed cell into its pin node. Only the cell's own shapes go:
/// every resistor outside the cells stays, the landing node under our via
/// stack becomes the pin node, and the wire's capacitance `wire_cap` is spread
/// over the kept nodes in proportion to the capacitance that extresist gives
/// each. The first cell is the driver; `pins` come from `find_pins`. The
/// place of each node of the folded network comes back beside it, a cell's
/// pin node at its drawn pin.
pub fn fold(net: &ResNet, cells: &[Placement], pins: &Pins, name: &str, wire_cap: f64) -> Result<(Network, Vec<(i64, i64)>)> {
    if !(wire_cap.is_finite() && wire_cap > 0.0) {
        bail!("{name}: the wire's capacitance is {wire_cap} F");
    }
    if pins.pin.len() != cells.len() {
        bail!("{name}: {} pins found for {} cells", pins.pin.len(), cells.len());
    }
    let mut owner = vec![usize::MAX; net.graph.names.len()];
    for (c, inside) in pins.inside.iter().enumerate() {
        for &n in inside {
            owner[n] = c;
        }
    }

    // Kept nodes and their shares
    let kept: Vec<usize> = (0..net.graph.names.len()).filter(|&n| owner[n] == usize::MAX || pins.pin.contains(&n)).collect();
    let total: f64 = kept.iter().map(|&n| net.share[n]).sum();
    if !(total.is_finite() && total > 0.0) || net.share.iter().any(|s| !(s.is_finite() && *s >= 0.0)) {
        bail!("{name}: the node capacitances of the resistance extraction can't be used as proportions (kept sum {total})");
    }
    let spread = |n: usize| wire_cap * net.share[n] / total;

    let mut graph = Graph::default();
    let mut places = Vec::new();
    let mut map = vec![0; net.graph.names.len()];
    for (c, cell) in cells.iter().enumerate() {
        let pin = graph.node(&format!("{}:pin", cell.instance));
        graph.caps[pin] = spread(pins.pin[c]);
        places.push(cell.pin);
        for &n in &pins.inside[c] {
            map[n] = pin;
        }
    }
    for (n, name) in net.graph.names.iter().enumerate() {
        if owner[n] == usize::MAX {
            map[n] = graph.node(name);
            graph.caps[map[n]] = spread(n);
            places.push(net.places[n]);
        }
    }
    for &(a, b, ohm) in &net.graph.resistors {
        if owner[a] != usize::MAX && owner[a] == owner[b] {
            continue;
        }
        graph.resistors.push((map[a], map[b], ohm));
    }

    // Nodes of no cell that no resistor reaches would be capacitance lost
    let driver = map[pins.pin[0]];
    let reached = graph.reachable(driver);
    if let Some(lost) = reached.iter().position(|r| !r) {
        bail!("{name}: node {} has no resistive path to the driver pin", graph.names[lost]);
    }
    if graph.resistors.len() + 1 != graph.names.len() {
        bail!(
            "{name}: the folded network has a resistive loop ({} resistors on {} nodes)",
            graph.resistors.len(),
            graph.names.len()
        );
    }
    let sinks = cells[1..].iter().zip(&pins.pin[1..]).map(|(cell, &p)| (cell.instance.clone(), map[p])).collect();
    Ok((Network { graph, driver, sinks }, places))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn series_and_parallel_by_hand() {
        let mut g = Graph::default();
        g.add_resistor("a", "b", 10.0).unwrap();
        g.add_resistor("b", "c", 20.0).unwrap();
        g.add_resistor("b", "c", 20.0).unwrap();
        g.add_resistor("c", "d", 5.0).unwrap();
        let (a, d) = (g.find("a").unwrap(), g.find("d").unwrap());
        assert!((g.effective_resistance(a, d).unwrap() - 25.0).abs() < 1e-9);
        assert!((g.effective_resistance(d, a).unwrap() - 25.0).abs() < 1e-9);
    }

    #[test]
    fn no_path_fails_with_the_names() {
        let mut g = Graph::default();
        g.add_resistor("a", "b", 10.0).unwrap();
        g.add_resistor("c", "d", 10.0).unwrap();
        let message = g.effective_resistance(0, g.find("d").unwrap()).unwrap_err().0;
        assert!(message.contains("from a to d"), "{message}");
    }

    #[test]
    fn negative_or_garbled_values_fail() {
        let mut g = Graph::default();
        assert!(g.add_resistor("a", "b", -1.0).is_err());
        assert!(g.add_resistor("a", "b", f64::NAN).is_err());
        assert!(g.add_cap("a", -1e-15).is_err());
    }

    const NET: &str = r#"scale 1000 1 500000
rnode "p_d0.t0" 0 10 40 80 0
rnode "p_d0.n0" 0 20 60 200 0
rnode "p_d0" 0 100 322 238 0
rnode "p_d0.n3" 0 40 322 238 0
rnode "p_d0.n1" 0 100 4322 238 0
rnode "p_d0.n2" 0 30 4340 232 0
rnode "p_d0.t1" 0 5 4375 397 0
rnode "a_1_2.n0" 0 7 10 10 0
resist "p_d0.t0" "p_d0.n0" 200
resist "p_d0.n0" "p_d0" 30
resist "p_d0" "p_d0.n3" 9.3
resist "p_d0.n3" "p_d0.n1" 28.2
resist "p_d0.n1" "p_d0.n2" 5
resist "p_d0.n2" "p_d0.t1" 180
resist "a_1_2.n0" "a_1_2" 3
device msubckt sky130_fd_pr__nfet_01v8 40 80 41 81  "sub" "a_1_2" 60 0 "p_d0.t0" 84 1,1 "vgnd" 84 1,1
device msubckt sky130_fd_pr__nfet_01v8 4375 397 4376 398  "sub" "p_d0.t1" 60 0 "a_9_9" 84 1,1 "vgnd" 84 1,1
"#;

    const LANDING: i64 = 170;

    fn cells() -> Vec<Placement> {
        vec![
            Placement { instance: "d0".into(), cell: "inv".into(), origin: (0, 0), size: (1840, 2720), pin: (1610, 1190) },
            Placement { instance: "r0".into(), cell: "inv".into(), origin: (21380, 0), size: (1840, 2720), pin: (21610, 1190) },
        ]
    }

    fn net(text: &str) -> Result<ResNet> {
        read_res_ext(text, "p_d0", &BTreeSet::from(["p_d0".to_string()]))
    }

    #[test]
    fn a_via_stack_over_the_cell_keeps_its_r_and_c() {
        let res = net(NET).unwrap();
        let (folded, places) = fold(&res, &cells(), &find_pins(&res, &cells(), LANDING, "t").unwrap(), "t", 24e-15).unwrap();
        assert_eq!(places.len(), folded.graph.names.len());
        assert_eq!(folded.graph.names.len(), 3);
        let stack = folded.graph.find("p_d0.n3").unwrap();
        assert!((folded.graph.caps[stack] - 24e-15 * 40.0 / 240.0).abs() < 1e-24);
        let (_, sink) = folded.sinks[0];
        let r = folded.graph.effective_resistance(folded.driver, sink).unwrap();
        assert!((r - 37.5).abs() < 1e-9, "{r}");
        assert!((folded.graph.total_cap() - 24e-15).abs() < 1e-24);
    }

    #[test]
    fn a_shape_of_the_kit_cell_is_folded() {
        let res = net(NET).unwrap();
        let pins = find_pins(&res, &cells(), LANDING, "t").unwrap();
        let interior = res.graph.find("p_d0.n0").unwrap();
        assert!(pins.inside[0].contains(&interior));
        assert_eq!(res.graph.names[pins.pin[0]], "p_d0");
        assert_eq!(res.graph.names[pins.pin[1]], "p_d0.n1");
        let (folded, places) = fold(&res, &cells(), &find_pins(&res, &cells(), LANDING, "t").unwrap(), "t", 24e-15).unwrap();
        assert_eq!(places.len(), folded.graph.names.len());
        assert!(folded.graph.find("p_d0.n0").is_none());
        assert!(folded.graph.resistors.iter().all(|&(_, _, ohm)| ohm != 30.0 && ohm != 5.0));
        assert!((res.graph.effective_resistance(pins.pin[0], pins.pin[1]).unwrap() - 37.5).abs() < 1e-9);
    }

    #[test]
    fn a_garbled_line_fails_with_the_net_name() {
        let message = net(&NET.replace("0 100 4322 238", "0 1O0 4322 238")).unwrap_err().0;
        assert!(message.contains("p_d0") && message.contains("line 6"), "{message}");
        assert!(net(&NET.replace("resist \"p_d0.n1\" \"p_d0.n2\" 5", "resist \"p_d0.n1\" \"p_d0.n2\"")).is_err());
    }

    #[test]
    fn a_resistive_loop_fails() {
        let looped = NET.replace("resist \"p_d0.n1\" \"p_d0.n2\" 5", "resist \"p_d0.n1\" \"p_d0.n2\" 5\nresist \"p_d0.n3\" \"p_d0.n1\" 50");
        let res = net(&looped).unwrap();
        let message = fold(&res, &cells(), &find_pins(&res, &cells(), LANDING, "t").unwrap(), "t", 1e-15).unwrap_err().0;
        assert!(message.contains("t: the folded network has a resistive loop"), "{message}");
    }

    #[test]
    fn a_sink_with_no_path_fails() {
        let cut = NET.replace("resist \"p_d0.n3\" \"p_d0.n1\" 28.2\n", "");
        let res = net(&cut).unwrap();
        let message = fold(&res, &cells(), &find_pins(&res, &cells(), LANDING, "t").unwrap(), "t", 1e-15).unwrap_err().0;
        assert!(message.contains("t: node") && message.contains("no resistive path"), "{message}");
        let pins = find_pins(&res, &cells(), LANDING, "t").unwrap();
        assert!(res.graph.effective_resistance(pins.pin[0], pins.pin[1]).is_err());
    }

    #[test]
    fn an_empty_net_fails() {
        let message = net("scale 1000 1 500000\nrnode \"a_1_2.n0\" 0 7 10 10 0\n").unwrap_err().0;
        assert!(message.contains("p_d0: the resistance extraction holds no node of the net"), "{message}");
        assert!(net(&NET.replace("device", "nodevice")).unwrap_err().0.contains("no device terminal"));
    }

    #[test]
    fn a_cell_whose_pin_has_no_landing_node_fails() {
        let mut moved = cells();
        moved[1].pin = (21500, 1190);
        let message = find_pins(&net(NET).unwrap(), &moved, LANDING, "t").unwrap_err().0;
        assert!(message.contains("no node at the pin landing of r0"), "{message}");
    }

    #[test]
    fn a_network_reads_back_as_written() {
        let res = net(NET).unwrap();
        let (folded, _) = fold(&res, &cells(), &find_pins(&res, &cells(), LANDING, "t").unwrap(), "t", 24e-15).unwrap();
        let text = folded.to_text("t", "written by a test");
        let (name, back) = read_network(&text).unwrap();
        assert_eq!(name, "t");
        assert_eq!(back.graph.names, folded.graph.names);
        assert_eq!(back.graph.resistors.len(), folded.graph.resistors.len());
        for (a, b) in back.graph.caps.iter().zip(&folded.graph.caps) {
            assert!((a - b).abs() <= 1e-9 * b.abs());
        }
        assert_eq!(back.sinks, folded.sinks);
        assert_eq!(back.driver, folded.driver);
    }

    #[test]
    fn a_garbled_or_incomplete_network_fails() {
        let text = "* test\nnet t\ndriver a\nsink r0 b\nc a 1e-15\nc b 2e-15\nr a b 10\n";
        assert!(read_network(text).is_ok());
        assert!(read_network(&text.replace("r a b 10", "r a b ten")).unwrap_err().0.contains("line 7"));
        assert!(read_network(&text.replace("r a b 10", "r a x 10")).is_err());
        assert!(read_network(&text.replace("r a b 10", "r a b -10")).is_err());
        assert!(read_network(&text.replace("sink r0 b\n", "")).unwrap_err().0.contains("no sink"));
        assert!(read_network(&text.replace("driver a\n", "")).unwrap_err().0.contains("no driver"));
        assert!(read_network(&text.replace("sink r0 b", "sink r0 q")).is_err());
        assert!(read_network(&text.replace("c b 2e-15", "c a 2e-15")).is_err());
        assert!(read_network(&text.replace("net t\n", "")).is_err());
        assert!(read_network(&format!("{text}unknown line\n")).is_err());
    }

    #[test]
    fn net_capacitance_adds_the_node_and_coupling_to_other_nets_only() {
        let ext = "scale 1000 1 500000\nnode \"p_d0\" 10 1500 1 1 m1 0 0\nequiv \"p_d0\" \"p_r0\"\ncap \"p_d0\" \"vgnd\" 200\ncap \"a\" \"p_r0\" 300\ncap \"p_r0\" \"p_d0\" 999\ncap \"a\" \"b\" 5\n";
        assert!((ext_net_cap(ext, "p_d0").unwrap() - 2000e-18).abs() < 1e-24);
        assert!(ext_net_cap(&ext.replace("node \"p_d0\"", "node \"other\""), "p_d0").is_err());
        assert!(ext_net_cap(&ext.replace("cap \"a\" \"b\" 5", "cap \"a\" \"b\""), "p_d0").is_err());
        assert!(ext_net_cap(&ext.replace("scale 1000 1 500000\n", ""), "p_d0").is_err());
    }
}
