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
/// row, and a settling time before the edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timeline {
    pub settle: Option<f64>,
    pub edge: f64,
}

/// Settling time after the initial phase of a delay arc. The supply current
/// of dfrtp_4 was still 0.4 uA half a nanosecond after its data moved, and
/// 0.08 nA 10 ns later (tests/cases/supply_tail.sp), so the energy of a row is not
/// biased by the phase before it.
pub const QUIET_SETTLE: f64 = 10.0 * NS;

/// Further settling for each farad of load, so that an output that the
/// initial phase moved has charged its load before the edge: ten time
/// constants of a 10 kohm output, which takes the charging current to
/// about 10 nA. sdfxtp_1 still drew 24 uA, and dlxtp_1 1.1 uA, 10 ns
/// after their initial phase into the 600 fF load probe.
pub const SETTLE_PER_FARAD: f64 = 100e3;

/// Settling time after the initial phase of a check, which measures no energy.
pub const CHECK_SETTLE: f64 = 1.0 * NS;

impl Timeline {
    /// An edge with no initial phase.
    pub fn plain() -> Timeline {
        Timeline { settle: None, edge: EDGE_TIME }
    }

    /// The timeline of a delay arc, whose energy needs a long settle.
    pub fn of(arc: &Arc) -> Timeline {
        Timeline::loaded(arc, 0.0)
    }

    /// The timeline of a delay arc whose largest load is `load`.
    pub fn loaded(arc: &Arc, load: f64) -> Timeline {
        Timeline::after(&arc.init, QUIET_SETTLE + SETTLE_PER_FARAD * load)
    }

    /// The edge comes `settle` after the step in which the pins take their
    /// row levels.
    pub fn after(phases: &[BTreeMap<String, State>], settle: f64) -> Timeline {
        if phases.iter().all(BTreeMap::is_empty) {
            return Timeline::plain();
        }
        let init_edges = phases
            .iter()
            .flat_map(BTreeMap::values)
            .map(|state| if let State::Edges(edges) = state { edges.len() } else { 0 })
            .max()
            .unwrap_or(0);
        let step = (init_edges + 1) as f64 * INIT_STEP;
        Timeline { settle: Some(step), edge: step + settle }
    }

    /// Windows of supply current before the edge: the late one, whose mean
    /// is taken as the leakage of the starting state, and one a nanosecond
    /// earlier, which shows whether the current still falls.
    pub(crate) fn quiet(&self) -> ((f64, f64), (f64, f64)) {
        match self.settle {
            None => ((0.0, 0.8 * self.edge), (0.0, 0.8 * self.edge)),
            Some(_) => (
                (self.edge - 0.5 * NS, self.edge - 0.05 * NS),
                (self.edge - 1.5 * NS, self.edge - 1.05 * NS),
            ),
        }
    }
}

pub(crate) fn level_of(high: bool, vdd: f64) -> String {
    if high { spice_number(vdd) } else { "0".to_string() }
}

/// The row's event on one pin: when its first edge starts and how long it
/// ramps (deck expressions), and for a pulse the width between the
/// midpoints of its two edges.
#[derive(Debug, Clone)]
pub(crate) struct Event {
    pub at: String,
    pub ramp: String,
    pub width: Option<String>,
}

/// Source of one input pin: its initial phase, if any, then its row state
/// with the edge at the timeline's edge time and `ramp` (a deck expression)
/// long.
pub(crate) fn waveform(name: &str, node: &str, init: Option<&State>, row: &State, timeline: &Timeline, vdd: f64, ramp: &str) -> Result<String> {
    let event = Event { at: spice_number(timeline.edge), ramp: ramp.to_string(), width: None };
    waveform_at(name, node, init, row, timeline, vdd, &event)
}

/// As `waveform`, with the row's event given as expressions. A pulse
/// narrower than its ramp is cut to a triangle that keeps its width
/// between midpoints, so a search can narrow it to nothing.
pub(crate) fn waveform_at(name: &str, node: &str, init: Option<&State>, row: &State, timeline: &Timeline, vdd: f64, event: &Event) -> Result<String> {
    let row_start = row.initial_level().ok_or_else(|| err!("a free pin reached the deck unexpanded"))?;
    let mut points: Vec<(String, String)> = Vec::new();
    let mut level = match init {
        Some(state) => state.initial_level().ok_or_else(|| err!("pin {node} is free in the initial phase"))?,
        None => row_start,
    };
    points.push(("0".into(), level_of(level, vdd)));

    // initial phase
    if let Some(settle) = timeline.settle {
        if let Some(State::Edges(edges)) = init {
            for (k, edge) in edges.iter().enumerate() {
                let at = (k + 1) as f64 * INIT_STEP;
                points.push((spice_number(at), level_of(level, vdd)));
                level = *edge == Edge::Rise;
                points.push((spice_number(at + INIT_RAMP), level_of(level, vdd)));
            }
        }
        if level != row_start {
            points.push((spice_number(settle), level_of(level, vdd)));
            level = row_start;
            points.push((spice_number(settle + INIT_RAMP), level_of(level, vdd)));
        }
    }

    // the row
    let (at, ramp) = (&event.at, &event.ramp);
    match row {
        State::Level(_) => {}
        State::Edges(edges) if edges.len() == 1 => {
            points.push((format!("'{at}'"), level_of(level, vdd)));
            points.push((format!("'{at}+{ramp}'"), level_of(edges[0] == Edge::Rise, vdd)));
        }
        State::Edges(edges) if edges.len() == 2 => {
            let width = event.width.as_deref().ok_or_else(|| err!("pin {node} pulses, and the pulse has no width"))?;
            let high = spice_number(vdd);
            let reach = format!("min(1,({ramp}+{width})/(2*{ramp}))");
            let turn = if edges[0] == Edge::Rise { format!("'{high}*{reach}'") } else { format!("'{high}*(1-{reach})'") };
            points.push((format!("'{at}'"), level_of(level, vdd)));
            points.push((format!("'{at}+min({ramp},({ramp}+{width})/2)'"), turn.clone()));
            points.push((format!("'{at}+max({width},({ramp}+{width})/2)+10f'"), turn));
            points.push((format!("'{at}+{width}+{ramp}+20f'"), level_of(level, vdd)));
        }
        State::Edges(_) => bail!("pin {node}: only single edges and pulses of two edges are characterised"),
        State::Free => bail!("a free pin reached the deck unexpanded"),
    }

    if points.iter().all(|(_, v)| *v == points[0].1) {
        return Ok(format!("{name} {node} 0 {}", points[0].1));
    }
    let list: Vec<String> = points.iter().map(|(t, v)| format!("{t} {v}")).collect();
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
