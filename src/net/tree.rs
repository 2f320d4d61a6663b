use std::collections::VecDeque;

use crate::cells::Edge;
use crate::liberty::pin_attribute;
use crate::net::rc::Network;
use crate::units::PF;
use crate::{bail, Result};

/// A net as a tree rooted at the driver pin. Nodes are numbered from the
/// root outward, so every node's parent has a smaller index: walking the
/// indices down visits the leaves first, walking them up the root first.
#[derive(Debug, Clone)]
pub struct Tree {
    pub name: String,
    pub names: Vec<String>,
    /// parent of each node; the root's entry is 0 and is never read
    pub parent: Vec<usize>,
    /// ohm to the parent, 0 at the root
    pub resistance: Vec<f64>,
    /// farad to ground, pin loads included
    pub cap: Vec<f64>,
    pub sinks: Vec<(String, usize)>,
}

impl Tree {
    /// Takes a folded network and puts `loads[k]` on sink k. A resistive
    /// loop, a node with no path to the driver, a negative, zero or
    /// non-finite element and a net with no node or no sink each fail with
    /// the net's name.
    pub fn from_network(network: &Network, name: &str, loads: &[f64]) -> Result<Tree> {
        let graph = &network.graph;
        let count = graph.names.len();
        if count == 0 {
            bail!("{name}: the net has no node");
        }
        if network.sinks.is_empty() {
            bail!("{name}: the net has no sink");
        }
        if loads.len() != network.sinks.len() {
            bail!("{name}: {} pin loads for {} sinks", loads.len(), network.sinks.len());
        }
        if graph.caps.len() != count || network.driver >= count || network.sinks.iter().any(|&(_, s)| s >= count) {
            bail!("{name}: a node index lies outside the net's {count} nodes");
        }
        for (n, &c) in graph.caps.iter().enumerate() {
            if !(c.is_finite() && c >= 0.0) {
                bail!("{name}: node {} has a capacitance of {c} F", graph.names[n]);
            }
        }
        for (k, &load) in loads.iter().enumerate() {
            if !(load.is_finite() && load >= 0.0) {
                bail!("{name}: sink {} has a pin load of {load} F", network.sinks[k].0);
            }
        }
        for &(a, b, ohm) in &graph.resistors {
            if a >= count || b >= count {
                bail!("{name}: a resistor joins a node outside the net");
            }
            if !(ohm.is_finite() && ohm > 0.0) {
                bail!("{name}: the resistor from {} to {} is {ohm} ohm", graph.names[a], graph.names[b]);
            }
            if a == b {
                bail!("{name}: a resistor of {ohm} ohm joins {} to itself", graph.names[a]);
            }
        }

        // Breadth first from the driver; reaching a node twice is a loop
        let adjacent = graph.adjacency();
        let mut index = vec![usize::MAX; count];
        let mut via = vec![usize::MAX; count];
        let mut order = Vec::with_capacity(count);
        let mut queue = VecDeque::from([network.driver]);
        index[network.driver] = 0;
        order.push(network.driver);
        while let Some(n) = queue.pop_front() {
            for &(m, resistor) in &adjacent[n] {
                if resistor == via[n] {
                    continue;
                }
                if index[m] != usize::MAX {
                    bail!("{name}: a resistive loop closes between {} and {}", graph.names[n], graph.names[m]);
                }
                index[m] = order.len();
                via[m] = resistor;
                order.push(m);
                queue.push_back(m);
            }
        }
        if let Some(lost) = index.iter().position(|&i| i == usize::MAX) {
            bail!("{name}: node {} has no resistive path to the driver", graph.names[lost]);
        }

        let mut tree = Tree {
            name: name.to_string(),
            names: order.iter().map(|&n| graph.names[n].clone()).collect(),
            parent: vec![0; count],
            resistance: vec![0.0; count],
            cap: order.iter().map(|&n| graph.caps[n]).collect(),
            sinks: network.sinks.iter().map(|(sink, n)| (sink.clone(), index[*n])).collect(),
        };
        for (i, &n) in order.iter().enumerate().skip(1) {
            let (a, b, ohm) = graph.resistors[via[n]];
            tree.parent[i] = index[if a == n { b } else { a }];
            tree.resistance[i] = ohm;
        }
        for (k, &(_, s)) in tree.sinks.iter().enumerate() {
            tree.cap[s] += loads[k];
        }
        tree.check()?;
        Ok(tree)
    }

    /// A tree built by hand or changed since `from_network` must still have
    /// lists of one length, every parent before its child, resistors that
    /// are positive and finite, capacitances that are finite and not
    /// negative, and its sinks among its nodes
    pub fn check(&self) -> Result<()> {
        let name = &self.name;
        let count = self.len();
        if count == 0 {
            bail!("{name}: the net has no node");
        }
        if self.parent.len() != count || self.resistance.len() != count || self.cap.len() != count {
            bail!("{name}: {count} names, {} parents, {} resistors and {} capacitances", self.parent.len(), self.resistance.len(), self.cap.len());
        }
        for i in 1..count {
            if self.parent[i] >= i {
                bail!("{name}: node {} comes before its parent", self.names[i]);
            }
            let ohm = self.resistance[i];
            if !(ohm.is_finite() && ohm > 0.0) {
                bail!("{name}: the resistor above node {} is {ohm} ohm", self.names[i]);
            }
        }
        if let Some(i) = self.cap.iter().position(|c| !(c.is_finite() && *c >= 0.0)) {
            bail!("{name}: node {} has a capacitance of {} F", self.names[i], self.cap[i]);
        }
        if let Some((sink, _)) = self.sinks.iter().find(|(_, node)| *node >= count) {
            bail!("{name}: sink {sink} lies outside the net's {count} nodes");
        }
        Ok(())
    }

    /// One resistor from the driver pin to a sink `load` holding one
    /// capacitor, the net of the closed-form checks
    pub fn single_rc(name: &str, resistance: f64, cap: f64) -> Tree {
        Tree {
            name: name.into(),
            names: vec!["driver".into(), "load".into()],
            parent: vec![0, 0],
            resistance: vec![0.0, resistance],
            cap: vec![0.0, cap],
            sinks: vec![("load".into(), 1)],
        }
    }

    pub fn len(&self) -> usize {
        self.names.len()
    }

    pub fn is_empty(&self) -> bool {
        self.names.is_empty()
    }

    pub fn total_cap(&self) -> f64 {
        self.cap.iter().sum()
    }

    /// The smallest resistor of the net, or None for a net of one node
    pub fn smallest_resistor(&self) -> Option<f64> {
        self.resistance[1..].iter().copied().reduce(f64::min)
    }
}

/// A receiver pin's load for the edge that reaches it, from a written
/// Liberty: `rise_capacitance` for a rising sink, `fall_capacitance` for a
/// falling one. Our Liberty's capacitance unit is the pF.
pub fn pin_load(liberty: &str, cell: &str, pin: &str, edge: Edge) -> Result<f64> {
    if !liberty.contains("capacitive_load_unit (1, \"pf\")") && !liberty.contains("capacitive_load_unit (1.0, \"pf\")") {
        bail!("the Liberty does not give its capacitance in pF, so the load of {cell} {pin} can't be read");
    }
    let attribute = match edge {
        Edge::Rise => "rise_capacitance",
        Edge::Fall => "fall_capacitance",
    };
    let value = pin_attribute(liberty, cell, pin, attribute)?;
    if !(value.is_finite() && value > 0.0) {
        bail!("{cell} pin {pin}: {attribute} is {value}");
    }
    Ok(value * PF)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::net::rc::Graph;

    fn network(resistors: &[(&str, &str, f64)], sinks: &[&str]) -> Network {
        let mut graph = Graph::default();
        graph.node("d");
        for &(a, b, ohm) in resistors {
            graph.add_resistor(a, b, ohm).unwrap();
        }
        for (n, cap) in graph.caps.iter_mut().enumerate() {
            *cap = (n + 1) as f64 * 1e-15;
        }
        let sinks = sinks.iter().map(|s| (s.to_string(), graph.find(s).unwrap())).collect();
        Network { graph, driver: 0, sinks }
    }

    #[test]
    fn nodes_follow_their_parents_and_loads_land_on_the_sinks() {
        let net = network(&[("b", "c", 30.0), ("d", "a", 10.0), ("a", "b", 20.0), ("a", "e", 5.0)], &["c", "e"]);
        let tree = Tree::from_network(&net, "t", &[2e-15, 7e-15]).unwrap();
        assert_eq!(tree.names[0], "d");
        for i in 1..tree.len() {
            assert!(tree.parent[i] < i);
        }
        let c = tree.sinks[0].1;
        assert_eq!(tree.names[c], "c");
        assert_eq!(tree.resistance[c], 30.0);
        assert_eq!(tree.names[tree.parent[c]], "b");
        let e = tree.sinks[1].1;
        assert!((tree.cap[e] - (net.graph.caps[net.graph.find("e").unwrap()] + 7e-15)).abs() < 1e-27);
        assert!((tree.total_cap() - (net.graph.total_cap() + 9e-15)).abs() < 1e-27);
        assert_eq!(tree.smallest_resistor(), Some(5.0));
    }

    #[test]
    fn a_loop_fails_with_the_net_name() {
        let net = network(&[("d", "a", 10.0), ("a", "b", 20.0), ("b", "d", 5.0)], &["b"]);
        let message = Tree::from_network(&net, "looped", &[0.0]).unwrap_err().0;
        assert!(message.starts_with("looped: a resistive loop"), "{message}");
        let parallel = network(&[("d", "a", 10.0), ("d", "a", 10.0)], &["a"]);
        assert!(Tree::from_network(&parallel, "twice", &[0.0]).unwrap_err().0.starts_with("twice: a resistive loop"));
    }

    #[test]
    fn a_node_cut_off_from_the_driver_fails_with_the_net_name() {
        let net = network(&[("d", "a", 10.0), ("b", "c", 20.0)], &["a"]);
        let message = Tree::from_network(&net, "cut", &[0.0]).unwrap_err().0;
        assert!(message.starts_with("cut: node b has no resistive path"), "{message}");
    }

    #[test]
    fn a_negative_or_garbled_element_fails_with_the_net_name() {
        let mut net = network(&[("d", "a", 10.0)], &["a"]);
        net.graph.resistors[0].2 = -10.0;
        assert!(Tree::from_network(&net, "negative", &[0.0]).unwrap_err().0.starts_with("negative: the resistor from d to a"));
        net.graph.resistors[0].2 = f64::NAN;
        assert!(Tree::from_network(&net, "nan", &[0.0]).unwrap_err().0.starts_with("nan:"));
        net.graph.resistors[0].2 = 0.0;
        assert!(Tree::from_network(&net, "zero", &[0.0]).unwrap_err().0.starts_with("zero:"));
        let mut net = network(&[("d", "a", 10.0)], &["a"]);
        net.graph.caps[1] = -1e-15;
        assert!(Tree::from_network(&net, "negative_c", &[0.0]).unwrap_err().0.starts_with("negative_c: node a"));
        let net = network(&[("d", "a", 10.0)], &["a"]);
        assert!(Tree::from_network(&net, "load", &[-1e-15]).unwrap_err().0.starts_with("load: sink a"));
        assert!(Tree::from_network(&net, "loads", &[]).unwrap_err().0.starts_with("loads: 0 pin loads"));
    }

    #[test]
    fn an_empty_net_fails_with_its_name() {
        let empty = Network { graph: Graph::default(), driver: 0, sinks: vec![] };
        assert!(Tree::from_network(&empty, "empty", &[]).unwrap_err().0.starts_with("empty: the net has no node"));
        let no_sink = network(&[("d", "a", 10.0)], &[]);
        assert!(Tree::from_network(&no_sink, "bare", &[]).unwrap_err().0.starts_with("bare: the net has no sink"));
    }

    #[test]
    fn a_net_of_one_node_is_a_tree() {
        let mut graph = Graph::default();
        graph.add_cap("d", 3e-15).unwrap();
        let net = Network { graph, driver: 0, sinks: vec![("d".into(), 0)] };
        let tree = Tree::from_network(&net, "one", &[2e-15]).unwrap();
        assert_eq!(tree.len(), 1);
        assert!((tree.total_cap() - 5e-15).abs() < 1e-27);
        assert_eq!(tree.smallest_resistor(), None);
    }

    const LIBERTY: &str = "library (\"x\") {\n    capacitive_load_unit (1, \"pf\");\n    cell (\"inv\") {\n        pin (\"A\") {\n            rise_capacitance : 0.0055;\n            fall_capacitance : 0.0048;\n        }\n    }\n}\n";

    #[test]
    fn pin_loads_follow_the_edge() {
        assert!((pin_load(LIBERTY, "inv", "A", Edge::Rise).unwrap() - 5.5e-15).abs() < 1e-24);
        assert!((pin_load(LIBERTY, "inv", "A", Edge::Fall).unwrap() - 4.8e-15).abs() < 1e-24);
        assert!(pin_load(LIBERTY, "inv", "B", Edge::Rise).is_err());
        assert!(pin_load(&LIBERTY.replace("0.0048", "x"), "inv", "A", Edge::Fall).is_err());
        assert!(pin_load(&LIBERTY.replace("\"pf\"", "\"ff\""), "inv", "A", Edge::Rise).is_err());
    }
}
