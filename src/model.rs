use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::cells::{Arc, Cell, Edge};
use crate::kit::KitHeader;
use crate::table::{Table1, Table2};

pub struct Corner {
    pub name: String,
    pub section: String,
    pub vdd: f64,
    pub temp: f64,
    pub header: KitHeader,
    pub models: PathBuf,
}

/// Delay, slew and energy of one point, for the edges that the arc has.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Figures {
    pub rise: Option<EdgeFigures>,
    pub fall: Option<EdgeFigures>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeFigures {
    pub delay: f64,
    pub slew: f64,
    pub energy: f64,
}

impl Figures {
    pub fn edge(&self, edge: Edge) -> Option<&EdgeFigures> {
        match edge {
            Edge::Rise => self.rise.as_ref(),
            Edge::Fall => self.fall.as_ref(),
        }
    }
}

#[derive(Debug, Clone)]
pub struct EdgeTables {
    pub delay: Table2,
    pub slew: Table2,
    pub energy: Table2,
}

#[derive(Debug, Clone)]
pub struct ArcModel {
    pub arc: Arc,
    pub rise: Option<EdgeTables>,
    pub fall: Option<EdgeTables>,
    pub refinement: Refinement,
}

#[derive(Debug, Clone, Default)]
pub struct Refinement {
    pub rounds: usize,
    pub grid_points: usize,
    pub centre_points: usize,
    /// Centres still missing when an axis was full: (slew, load, figure, error ratio)
    pub remaining: Vec<(f64, f64, String, f64)>,
}

/// A constraint table: related_pin_transition by constrained_pin_transition
/// for setup, hold, recovery and removal, related_pin_transition alone for
/// a pulse width. Values are signed seconds.
#[derive(Debug, Clone, PartialEq)]
pub enum ConstraintTable {
    One(Table1),
    Two(Table2),
}

/// A check of one arc. `rise` is the rise_constraint (the constrained pin
/// rising, or a high pulse), `fall` the fall_constraint.
#[derive(Debug, Clone)]
pub struct ConstraintModel {
    pub arc: Arc,
    pub rise: Option<ConstraintTable>,
    pub fall: Option<ConstraintTable>,
}

/// Energy of an input pin's own edges at which the outputs hold, over the
/// pin's input transition, in joules.
#[derive(Debug, Clone)]
pub struct PinPower {
    pub pin: String,
    pub rise: Table1,
    pub fall: Table1,
}

/// Capacitance of an input pin before and after the input's delay
/// threshold, for each edge of the pin, in farads: (C1, C2) as Liberty's
/// `receiver_capacitance1_*` and `receiver_capacitance2_*` name them.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ReceiverCaps {
    pub rise: (f64, f64),
    pub fall: (f64, f64),
}

impl ReceiverCaps {
    pub fn edge(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => self.rise,
            Edge::Fall => self.fall,
        }
    }
}

#[derive(Debug, Clone)]
pub struct CellModel {
    pub cell: Cell,
    pub area: f64,
    pub ports: Vec<String>,
    /// rise and fall capacitance of each input pin
    pub pin_caps: BTreeMap<String, (f64, f64)>,
    /// the same over the input ramp alone, reported beside the written one
    pub transition_caps: BTreeMap<String, (f64, f64)>,
    /// the two-piece load of each input pin
    pub receiver_caps: BTreeMap<String, ReceiverCaps>,
    /// `when` string and leakage power of each static state
    pub leakage: Vec<(String, f64)>,
    pub arcs: Vec<ArcModel>,
    pub constraints: Vec<ConstraintModel>,
    pub pin_power: Vec<PinPower>,
    pub max_transition: f64,
    /// CPU seconds of each step of the characterisation, for the report
    pub steps: Vec<(String, f64)>,
    /// how each check table characterised in this run was refined
    pub check_grids: Vec<crate::characterize::constraint::CheckReport>,
}

/// A tt corner with the kit's usual header, for tests that write a library.
#[cfg(test)]
pub(crate) fn test_corner() -> Corner {
    Corner {
        name: "tt".into(),
        section: "tt".into(),
        vdd: 1.8,
        temp: 25.0,
        header: crate::kit::test_header("tt_025C_1v80"),
        models: PathBuf::from("models.spice"),
    }
}
