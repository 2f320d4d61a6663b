use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::cells::{Arc, Cell, Edge};
use crate::kit::KitHeader;
use crate::table::Table2;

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

#[derive(Debug, Clone)]
pub struct CellModel {
    pub cell: Cell,
    pub area: f64,
    pub ports: Vec<String>,
    /// rise and fall capacitance of each input pin
    pub pin_caps: BTreeMap<String, (f64, f64)>,
    /// `when` string and leakage power of each static state
    pub leakage: Vec<(String, f64)>,
    pub arcs: Vec<ArcModel>,
    pub max_transition: f64,
}

impl CellModel {
    pub fn cell_leakage(&self) -> f64 {
        self.leakage.iter().map(|(_, p)| p).sum::<f64>() / self.leakage.len() as f64
    }
}

