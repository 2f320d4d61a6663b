use std::collections::VecDeque;

use crate::net::rc::{Graph, Network};
use crate::tech::Metal;
use crate::{bail, err, Result};

/// Longest section of wire, nm
pub const SECTION_NM: f64 = 10_000.0;

/// Fewest sections on the longest path from the driver to a sink
pub const LEAST_SECTIONS: usize = 20;

/// A Magic resistor whose drawn path gives a hand value off by more than this
/// factor either way was mapped onto the wrong shapes
pub const MAPPING_FACTOR: f64 = 1.5;

/// A straight run of drawn wire along one axis, nm
#[derive(Debug, Clone, PartialEq)]
pub struct Segment {
    pub from: (i64, i64),
    pub to: (i64, i64),
    pub layer: Metal,
    pub ohm_per_nm: f64,
    pub farad_per_nm: f64,
}

/// A contact or via stack at one point, from `bottom` up to `top`. The
/// Magic node at a stack sits on `node_layer`: li1 at a pin landing, where
/// our label is, and the upper metal at a junction of trunk and branch.
#[derive(Debug, Clone, PartialEq)]
pub struct Stack {
    pub at: (i64, i64),
    pub bottom: Metal,
    pub top: Metal,
    pub node_layer: Metal,
    pub ohm: f64,
    pub farad: f64,
}

/// The drawn signal net: its centre lines, its stacks and its pins (the
/// driver first), from the layout writer's geometry
#[derive(Debug, Clone, Default)]
pub struct Drawn {
    pub segments: Vec<Segment>,
    pub stacks: Vec<Stack>,
    pub pins: Vec<(i64, i64)>,
    /// how far a Magic node may lie from a centre line or a corner, nm
    pub snap_nm: i64,
}

/// A distributed network and what the split did
#[derive(Debug, Clone)]
pub struct Distributed {
    pub network: Network,
    pub section_nm: f64,
    /// Magic's resistance over the hand value of the drawn path, least and greatest
    pub ratio_range: (f64, f64),
}

/// Vertices and edges of the drawn centre lines, each edge split at every
/// corner that touches it
struct Lines {
    vertices: Vec<(i64, i64)>,
    /// vertex a, vertex b, segment
    edges: Vec<(usize, usize, usize)>,
    adjacent: Vec<Vec<(usize, usize)>>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Place {
    Vertex(usize),
    /// edge and distance from its first vertex, nm
    Edge(usize, f64),
}

/// One piece of a resistor's drawn path
#[derive(Debug, Clone, PartialEq)]
enum Piece {
    Stack(usize),
    Wire { segment: usize, nm: f64 },
}

fn length(a: (i64, i64), b: (i64, i64)) -> f64 {
    ((a.0 - b.0).abs() + (a.1 - b.1).abs()) as f64
}

fn on_segment(point: (i64, i64), from: (i64, i64), to: (i64, i64)) -> bool {
    let (x0, x1) = (from.0.min(to.0), from.0.max(to.0));
    let (y0, y1) = (from.1.min(to.1), from.1.max(to.1));
    point.0 >= x0 && point.0 <= x1 && point.1 >= y0 && point.1 <= y1
}

impl Lines {
    fn new(drawn: &Drawn, name: &str) -> Result<Lines> {
        let mut vertices: Vec<(i64, i64)> = Vec::new();
        let vertex = |p: (i64, i64), vertices: &mut Vec<(i64, i64)>| match vertices.iter().position(|&v| v == p) {
            Some(i) => i,
            None => {
                vertices.push(p);
                vertices.len() - 1
            }
        };
        for segment in &drawn.segments {
            if segment.from.0 != segment.to.0 && segment.from.1 != segment.to.1 {
                bail!("{name}: a drawn segment from {:?} to {:?} is not straight", segment.from, segment.to);
            }
            if segment.from == segment.to {
                bail!("{name}: a drawn segment at {:?} has no length", segment.from);
            }
            vertex(segment.from, &mut vertices);
            vertex(segment.to, &mut vertices);
        }

        // Split each segment at the corners that lie on it
        let mut edges = Vec::new();
        for (s, segment) in drawn.segments.iter().enumerate() {
            let mut inside: Vec<(i64, i64)> = vertices.iter().copied().filter(|&v| on_segment(v, segment.from, segment.to)).collect();
            inside.sort_by(|a, b| length(*a, segment.from).total_cmp(&length(*b, segment.from)));
            for pair in inside.windows(2) {
                edges.push((vertex(pair[0], &mut vertices), vertex(pair[1], &mut vertices), s));
            }
        }
        let mut adjacent = vec![Vec::new(); vertices.len()];
        for (e, &(a, b, _)) in edges.iter().enumerate() {
            adjacent[a].push((b, e));
            adjacent[b].push((a, e));
        }
        if edges.len() + 1 != vertices.len() {
            bail!("{name}: the drawn centre lines are not a tree ({} edges on {} corners)", edges.len(), vertices.len());
        }
        Ok(Lines { vertices, edges, adjacent })
    }

    fn edge_length(&self, e: usize) -> f64 {
        length(self.vertices[self.edges[e].0], self.vertices[self.edges[e].1])
    }

    /// The place on the centre lines nearest a Magic node, a corner where it
    /// lies within the snap distance of one
    fn place(&self, point: (i64, i64), snap: i64, what: &str) -> Result<Place> {
        if let Some(v) = self.vertices.iter().position(|&v| (v.0 - point.0).abs() <= snap && (v.1 - point.1).abs() <= snap) {
            return Ok(Place::Vertex(v));
        }
        let mut best: Option<(i64, usize, (i64, i64))> = None;
        for (e, &(a, b, _)) in self.edges.iter().enumerate() {
            let (from, to) = (self.vertices[a], self.vertices[b]);
            let nearest = (point.0.clamp(from.0.min(to.0), from.0.max(to.0)), point.1.clamp(from.1.min(to.1), from.1.max(to.1)));
            let distance = (nearest.0 - point.0).abs().max((nearest.1 - point.1).abs());
            if best.is_none_or(|(d, _, _)| distance < d) {
                best = Some((distance, e, nearest));
            }
        }
        match best {
            Some((distance, e, nearest)) if distance <= snap => Ok(Place::Edge(e, length(nearest, self.vertices[self.edges[e].0]))),
            _ => Err(err!("{what} at ({}, {}) nm lies on no drawn wire", point.0, point.1)),
        }
    }

    /// Corners on the tree path from `a` to `b`, both included, each with the
    /// edge by which the walk reaches it
    fn corners(&self, a: usize, b: usize) -> Vec<(usize, Option<usize>)> {
        let mut back = vec![None; self.vertices.len()];
        let mut seen = vec![false; self.vertices.len()];
        let mut queue = VecDeque::from([a]);
        seen[a] = true;
        while let Some(v) = queue.pop_front() {
            for &(w, e) in &self.adjacent[v] {
                if !seen[w] {
                    seen[w] = true;
                    back[w] = Some((v, e));
                    queue.push_back(w);
                }
            }
        }
        let mut path = vec![(b, None)];
        let mut v = b;
        while let Some((previous, e)) = back[v] {
            path.last_mut().expect("path holds b").1 = Some(e);
            path.push((previous, None));
            v = previous;
        }
        path.reverse();
        path
    }
}

/// The drawn path of one resistor, stacks included where it passes from
/// one layer to another or starts from a node on another layer
fn pieces(lines: &Lines, drawn: &Drawn, a: Place, b: Place) -> Vec<Piece> {
    let segment_of = |e: usize| lines.edges[e].2;
    let layer_of = |e: usize| drawn.segments[segment_of(e)].layer;
    let stack_at = |v: usize| drawn.stacks.iter().position(|s| s.at == lines.vertices[v]);

    // Both on one edge
    if let (Place::Edge(ea, da), Place::Edge(eb, db)) = (a, b)
        && ea == eb
    {
        return vec![Piece::Wire { segment: segment_of(ea), nm: (da - db).abs() }];
    }

    // Ways out of each end to a corner, with the wire on the way
    let exits = |place: Place| -> Vec<(usize, f64, Option<usize>)> {
        match place {
            Place::Vertex(v) => vec![(v, 0.0, None)],
            Place::Edge(e, d) => {
                let (from, to, _) = lines.edges[e];
                vec![(from, d, Some(e)), (to, lines.edge_length(e) - d, Some(e))]
            }
        }
    };
    let mut best: Option<(f64, Vec<Piece>)> = None;
    for (va, wire_a, edge_a) in exits(a) {
        for (vb, wire_b, edge_b) in exits(b) {
            let corners = lines.corners(va, vb);
            let mut out = Vec::new();
            let mut total = wire_a + wire_b;
            if let Some(e) = edge_a
                && wire_a > 0.0
            {
                out.push(Piece::Wire { segment: segment_of(e), nm: wire_a });
            }
            let mut layer_in = edge_a.map(layer_of);
            for (k, &(v, into)) in corners.iter().enumerate() {
                if let Some(e) = into {
                    total += lines.edge_length(e);
                    layer_in = Some(layer_of(e));
                }
                let layer_out = match corners.get(k + 1) {
                    Some(&(_, Some(e))) => Some(layer_of(e)),
                    _ => edge_b.map(layer_of),
                };
                if let Some(stack) = stack_at(v) {
                    let node = drawn.stacks[stack].node_layer;
                    let passes = match (layer_in, layer_out) {
                        (Some(i), Some(o)) => i != o,
                        (None, Some(o)) => o != node,
                        (Some(i), None) => i != node,
                        (None, None) => false,
                    };
                    if passes {
                        out.push(Piece::Stack(stack));
                    }
                }
                if let Some(&(_, Some(e))) = corners.get(k + 1) {
                    out.push(Piece::Wire { segment: segment_of(e), nm: lines.edge_length(e) });
                }
            }
            if let Some(e) = edge_b
                && wire_b > 0.0
            {
                out.push(Piece::Wire { segment: segment_of(e), nm: wire_b });
            }
            if best.as_ref().is_none_or(|(t, _)| total < *t) {
                best = Some((total, out));
            }
        }
    }
    best.map(|(_, out)| out).unwrap_or_default()
}

/// Splits every resistor of a folded network along its drawn path and
/// places `wire_cap` by drawn geometry. Each resistor's path is read from its
/// nodes' places (`places`, one a node of `network`, nm): wire pieces become
/// sections of at most `SECTION_NM` (shorter where the longest path from the
/// driver would have fewer than `LEAST_SECTIONS`), and stacks resistors of
/// their own. Every piece takes its share of the resistor by the hand value,
/// so the resistance between any two of Magic's nodes is unchanged, and every
/// node its share of `wire_cap` by the per-length capacitance of its wire
/// and the pads of its stacks.
pub fn distribute(network: &Network, places: &[(i64, i64)], drawn: &Drawn, wire_cap: f64, name: &str) -> Result<Distributed> {
    let graph = &network.graph;
    if places.len() != graph.names.len() {
        bail!("{name}: {} places for {} nodes", places.len(), graph.names.len());
    }
    if !(wire_cap.is_finite() && wire_cap > 0.0) {
        bail!("{name}: the wire's capacitance is {wire_cap} F");
    }
    for segment in &drawn.segments {
        if !(segment.ohm_per_nm.is_finite() && segment.ohm_per_nm > 0.0 && segment.farad_per_nm.is_finite() && segment.farad_per_nm > 0.0) {
            bail!("{name}: a drawn segment on {} has {} ohm and {} F a nm", segment.layer.name(), segment.ohm_per_nm, segment.farad_per_nm);
        }
    }
    for stack in &drawn.stacks {
        if !(stack.ohm.is_finite() && stack.ohm > 0.0 && stack.farad.is_finite() && stack.farad >= 0.0) {
            bail!("{name}: the stack at {:?} has {} ohm and {} F", stack.at, stack.ohm, stack.farad);
        }
    }
    let lines = Lines::new(drawn, name)?;

    // Section length from the longest drawn path
    let place_of = |point: (i64, i64), what: &str| lines.place(point, drawn.snap_nm, &format!("{name}: {what}"));
    let Some(&driver_pin) = drawn.pins.first() else { bail!("{name}: the drawn net has no pin") };
    let Place::Vertex(driver_vertex) = place_of(driver_pin, "the driver pin")? else {
        bail!("{name}: the driver pin is no end of a drawn wire");
    };
    let mut longest: f64 = 0.0;
    for &pin in &drawn.pins[1..] {
        let Place::Vertex(v) = place_of(pin, "a sink pin")? else { bail!("{name}: a sink pin is no end of a drawn wire") };
        let path: f64 = lines.corners(driver_vertex, v).iter().filter_map(|&(_, e)| e).map(|e| lines.edge_length(e)).sum();
        longest = longest.max(path);
    }
    if !(longest > 0.0) {
        bail!("{name}: no drawn path from the driver to a sink");
    }
    let section_nm = SECTION_NM.min(longest / LEAST_SECTIONS as f64);

    // New graph: Magic's nodes first, in their order
    let mut out = Graph::default();
    for node in &graph.names {
        out.node(node);
    }
    let mut weight = vec![0.0; graph.names.len()];
    let mut ratio_range = (f64::INFINITY, f64::NEG_INFINITY);
    for (k, &(a, b, ohm)) in graph.resistors.iter().enumerate() {
        let what = |n: usize| format!("node {}", graph.names[n]);
        let path = pieces(&lines, drawn, place_of(places[a], &what(a))?, place_of(places[b], &what(b))?);
        if path.is_empty() {
            out.resistors.push((a, b, ohm));
            continue;
        }
        let hand: f64 = path
            .iter()
            .map(|piece| match piece {
                Piece::Stack(s) => drawn.stacks[*s].ohm,
                Piece::Wire { segment, nm } => drawn.segments[*segment].ohm_per_nm * nm,
            })
            .sum();
        let ratio = ohm / hand;
        if !(ratio.is_finite() && ratio <= MAPPING_FACTOR && ratio >= 1.0 / MAPPING_FACTOR) {
            bail!(
                "{name}: the resistor of {ohm:.4} ohm from {} to {} has a drawn path of {hand:.4} ohm by hand, so it was mapped onto the wrong shapes",
                graph.names[a],
                graph.names[b]
            );
        }
        ratio_range = (ratio_range.0.min(ratio), ratio_range.1.max(ratio));

        // Walk the path, a new node after every section and stack
        let mut previous = a;
        let mut count = 0;
        let total_sections: usize = path
            .iter()
            .map(|piece| match piece {
                Piece::Stack(_) => 1,
                Piece::Wire { nm, .. } => (nm / section_nm).ceil().max(1.0) as usize,
            })
            .sum();
        for piece in &path {
            let (parts, ohm_each, farad_each) = match piece {
                Piece::Stack(s) => (1, drawn.stacks[*s].ohm, drawn.stacks[*s].farad),
                Piece::Wire { segment, nm } => {
                    let parts = (nm / section_nm).ceil().max(1.0) as usize;
                    let segment = &drawn.segments[*segment];
                    (parts, segment.ohm_per_nm * nm / parts as f64, segment.farad_per_nm * nm / parts as f64)
                }
            };
            for _ in 0..parts {
                count += 1;
                let next = if count == total_sections {
                    b
                } else {
                    let node = out.node(&format!("{name}~r{k}~{count}"));
                    weight.push(0.0);
                    node
                };
                out.resistors.push((previous, next, ohm_each * ratio));
                weight[previous] += farad_each / 2.0;
                weight[next] += farad_each / 2.0;
                previous = next;
            }
        }
    }

    // Capacitance scaled to Magic's total
    let total: f64 = weight.iter().sum();
    if !(total.is_finite() && total > 0.0) {
        bail!("{name}: the drawn net gives no capacitance to share ({total} F)");
    }
    out.caps = weight.iter().map(|w| wire_cap * w / total).collect();
    let network = Network { graph: out, driver: network.driver, sinks: network.sinks.clone() };
    Ok(Distributed { network, section_nm, ratio_range })
}

#[cfg(test)]
mod tests {
    use super::*;

    const STACK_OHM: f64 = 17.0;

    fn segment(from: (i64, i64), to: (i64, i64), layer: Metal) -> Segment {
        Segment { from, to, layer, ohm_per_nm: 0.1 / 1000.0, farad_per_nm: 0.2e-15 / 1000.0 }
    }

    fn pin_stack(at: (i64, i64), top: Metal) -> Stack {
        Stack { at, bottom: Metal::Li, top, node_layer: Metal::Li, ohm: STACK_OHM, farad: 0.5e-15 }
    }

    /// A met3 wire of `length` nm between two pins, as one resistor of `ohm`
    fn straight(length: i64, ohm: f64) -> (Network, Vec<(i64, i64)>, Drawn) {
        let mut graph = Graph::default();
        graph.add_resistor("d0:pin", "r0:pin", ohm).unwrap();
        let network = Network { graph, driver: 0, sinks: vec![("r0".into(), 1)] };
        let drawn = Drawn {
            segments: vec![segment((0, 0), (length, 0), Metal::Met3)],
            stacks: vec![pin_stack((0, 0), Metal::Met3), pin_stack((length, 0), Metal::Met3)],
            pins: vec![(0, 0), (length, 0)],
            snap_nm: 500,
        };
        (network, vec![(-85, 0), (length - 85, 0)], drawn)
    }

    fn resistance(network: &Network, to: usize) -> f64 {
        network.graph.effective_resistance(network.driver, to).unwrap()
    }

    #[test]
    fn a_straight_wire_keeps_its_totals_and_its_stacks() {
        // 500 um of 0.1 ohm a um between two 17 ohm stacks is 84 ohm by hand
        let (network, places, drawn) = straight(500_000, 84.0 * 1.01);
        let out = distribute(&network, &places, &drawn, 40e-15, "t").unwrap();
        let graph = &out.network.graph;
        assert_eq!(out.section_nm, 10_000.0);
        assert_eq!(graph.names.len(), 2 + 50 + 2 - 1);
        assert!((resistance(&out.network, 1) - 84.0 * 1.01).abs() < 1e-9);
        assert!((graph.total_cap() - 40e-15).abs() < 1e-27);
        assert!((out.ratio_range.0 - 1.01).abs() < 1e-12 && (out.ratio_range.1 - 1.01).abs() < 1e-12);

        // Each stack is a resistor of its own at either end
        let at_pin = |pin: usize| graph.resistors.iter().find(|&&(a, b, _)| a == pin || b == pin).unwrap().2;
        assert!((at_pin(0) - STACK_OHM * 1.01).abs() < 1e-9);
        assert!((at_pin(1) - STACK_OHM * 1.01).abs() < 1e-9);

        // The pins take only half of their stack's pads
        let wire = 0.2e-15 * 500.0;
        let scale = 40e-15 / (wire + 1e-15);
        assert!((graph.caps[0] - 0.25e-15 * scale).abs() < 1e-27);
    }

    #[test]
    fn short_nets_take_at_least_twenty_sections() {
        let (network, places, drawn) = straight(20_000, 36.0);
        let out = distribute(&network, &places, &drawn, 2e-15, "t").unwrap();
        assert_eq!(out.section_nm, 1000.0);
        assert_eq!(out.network.graph.resistors.len(), 22);
    }

    #[test]
    fn a_path_that_turns_down_a_branch_passes_the_junction_stack() {
        // Trunk on met3 to a junction at 25 um, branch of met2 down 10 um to a pin
        let mut graph = Graph::default();
        graph.add_resistor("d0:pin", "j", 17.0 + 2.5).unwrap();
        graph.add_resistor("j", "r0:pin", 4.0 + 1.0 + 17.0).unwrap();
        let network = Network { graph, driver: 0, sinks: vec![("r0".into(), 2)] };
        let junction = Stack { at: (25_000, 0), bottom: Metal::Met2, top: Metal::Met3, node_layer: Metal::Met3, ohm: 4.0, farad: 0.1e-15 };
        let drawn = Drawn {
            segments: vec![segment((0, 0), (25_000, 0), Metal::Met3), segment((25_000, 0), (25_000, -10_000), Metal::Met2)],
            stacks: vec![pin_stack((0, 0), Metal::Met3), junction, pin_stack((25_000, -10_000), Metal::Met2)],
            pins: vec![(0, 0), (25_000, -10_000)],
            snap_nm: 500,
        };
        let places = vec![(0, 0), (25_010, 5), (24_915, -10_000)];
        let out = distribute(&network, &places, &drawn, 10e-15, "tree").unwrap();
        assert!((out.ratio_range.0 - 1.0).abs() < 1e-12 && (out.ratio_range.1 - 1.0).abs() < 1e-12, "{:?}", out.ratio_range);
        assert!((resistance(&out.network, 2) - 41.5).abs() < 1e-9);
        assert!((out.network.graph.total_cap() - 10e-15).abs() < 1e-27);
        let has = |ohm: f64| out.network.graph.resistors.iter().any(|&(_, _, r)| (r - ohm).abs() < 1e-9);
        assert!(has(4.0) && has(17.0));
    }

    #[test]
    fn a_resistor_far_from_its_drawn_path_fails_just_past_the_factor() {
        let (network, places, drawn) = straight(500_000, 84.0 * MAPPING_FACTOR * 0.999);
        assert!(distribute(&network, &places, &drawn, 40e-15, "t").is_ok());
        let (network, places, drawn) = straight(500_000, 84.0 * MAPPING_FACTOR * 1.001);
        assert!(distribute(&network, &places, &drawn, 40e-15, "t").unwrap_err().0.contains("mapped onto the wrong shapes"));
        let (network, places, drawn) = straight(500_000, 84.0 / MAPPING_FACTOR * 1.001);
        assert!(distribute(&network, &places, &drawn, 40e-15, "t").is_ok());
        let (network, places, drawn) = straight(500_000, 84.0 / MAPPING_FACTOR * 0.999);
        assert!(distribute(&network, &places, &drawn, 40e-15, "t").is_err());
    }

    #[test]
    fn a_node_off_the_drawn_wire_or_garbled_inputs_fail() {
        let (network, mut places, drawn) = straight(20_000, 36.0);
        places[1] = (10_000, 2_000);
        assert!(distribute(&network, &places, &drawn, 2e-15, "off").unwrap_err().0.contains("off: node r0:pin at (10000, 2000) nm lies on no drawn wire"));
        let (network, places, mut drawn) = straight(20_000, 36.0);
        assert!(distribute(&network, &places[..1], &drawn, 2e-15, "t").is_err());
        assert!(distribute(&network, &places, &drawn, f64::NAN, "t").is_err());
        drawn.segments[0].farad_per_nm = 0.0;
        assert!(distribute(&network, &places, &drawn, 2e-15, "t").is_err());
        let (network, places, mut drawn) = straight(20_000, 36.0);
        drawn.segments.push(segment((0, 0), (5_000, 5_000), Metal::Met3));
        assert!(distribute(&network, &places, &drawn, 2e-15, "t").unwrap_err().0.contains("not straight"));
    }
}
