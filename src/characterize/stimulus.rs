use std::collections::BTreeMap;

use crate::cells::{expand_free, Arc, Cell, Edge, State};
use crate::kit::KitHeader;
use crate::units::{spice_number, NS, PS};
use crate::{bail, err, Result};

use super::{Setup, GMIN};

/// Time of the input edge of an arc with no initial phase; the supply
/// current before it is the leakage of the starting state.
pub(crate) const EDGE_TIME: f64 = 50.0 * PS;

/// Spacing and edge time of the pulses of an initial phase.
const INIT_STEP: f64 = 1.0 * NS;
const INIT_RAMP: f64 = 50.0 * PS;

/// The 0 to 100 % time of the input ramp for a table slew.
pub fn ramp_time(slew: f64, header: &KitHeader, edge: Edge) -> f64 {
    let t = &header.thresholds;
    let (lower, upper) = match edge {
        Edge::Rise => (t.slew_lower_rise, t.slew_upper_rise),
        Edge::Fall => (t.slew_lower_fall, t.slew_upper_fall),
    };
    slew / ((upper - lower) / 100.0) * header.slew_derate
}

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
    pub(crate) fn quiet(&self) -> (f64, f64) {
        match self.settle {
            None => (0.0, 0.8 * self.edge),
            Some(_) => (self.edge - 0.5 * INIT_STEP, self.edge - 0.05 * INIT_STEP),
        }
    }
}

pub(crate) fn level_of(high: bool, vdd: f64) -> String {
    if high { spice_number(vdd) } else { "0".to_string() }
}

/// Source of one input pin: its initial phase, if any, then its row state
/// with the edge at the timeline's edge time and `ramp` (a deck expression)
/// long.
pub(crate) fn waveform(name: &str, node: &str, init: Option<&State>, row: &State, timeline: &Timeline, vdd: f64, ramp: &str) -> Result<String> {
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
pub(crate) fn arc_instances(arc: &Arc) -> Vec<(usize, usize, BTreeMap<String, State>)> {
    arc.rows
        .iter()
        .enumerate()
        .flat_map(|(r, row)| expand_free(row).into_iter().enumerate().map(move |(v, states)| (r, v, states)))
        .collect()
}

/// Output edge of a row: the state of the arc's pin.
pub(crate) fn row_edge(arc: &Arc, states: &BTreeMap<String, State>) -> Result<Edge> {
    states
        .get(&arc.pin)
        .and_then(State::single_edge)
        .ok_or_else(|| err!("row has no single output edge"))
}
