use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::{bail, err, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn letter(self) -> char {
        match self {
            Edge::Rise => 'R',
            Edge::Fall => 'F',
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

/// A pin's state in one row of an arc.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum State {
    Level(bool),
    /// One edge or a pulse sequence such as `RF`, edges alternating.
    Edges(Vec<Edge>),
    /// A side pin left free: every level is simulated and the slowest kept.
    Free,
}

impl State {
    pub fn parse(text: &str) -> Result<State> {
        match text {
            "0" => return Ok(State::Level(false)),
            "1" => return Ok(State::Level(true)),
            "x" | "X" => return Ok(State::Free),
            _ => {}
        }
        let mut edges = Vec::new();
        for letter in text.chars() {
            let edge = match letter {
                'R' => Edge::Rise,
                'F' => Edge::Fall,
                _ => bail!("state '{text}' is not 0, 1, x or a sequence of R and F"),
            };
            if edges.last() == Some(&edge) {
                bail!("state '{text}' repeats an edge, so the pin can't take it");
            }
            edges.push(edge);
        }
        if edges.is_empty() {
            bail!("empty state");
        }
        Ok(State::Edges(edges))
    }

    /// Level before the first edge.
    pub fn initial_level(&self) -> Option<bool> {
        match self {
            State::Level(level) => Some(*level),
            State::Edges(edges) => Some(edges[0] == Edge::Fall),
            State::Free => None,
        }
    }

    pub fn single_edge(&self) -> Option<Edge> {
        match self {
            State::Edges(edges) if edges.len() == 1 => Some(edges[0]),
            _ => None,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub function: Option<String>,
    pub clock: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    /// Liberty timing_type
    pub kind: String,
    pub related: String,
    pub pin: String,
    pub sense: Option<String>,
    pub when: Option<String>,
    /// Initial phase of each row, which sets the stored state by clock or
    /// reset pulses before the edge. Outputs in it give the level it must set.
    pub init: Vec<BTreeMap<String, State>>,
    pub rows: Vec<BTreeMap<String, State>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub pins: Vec<Pin>,
    pub arcs: Vec<Arc>,
    /// Static states for leakage, each with its own initial phase.
    pub leakage: Vec<BTreeMap<String, State>>,
}

// File format
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellFile {
    name: String,
    #[serde(rename = "pin")]
    pins: Vec<PinFile>,
    #[serde(default, rename = "arc")]
    arcs: Vec<ArcFile>,
    #[serde(default)]
    leakage: Vec<BTreeMap<String, String>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PinFile {
    name: String,
    direction: String,
    function: Option<String>,
    #[serde(default)]
    clock: bool,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ArcFile {
    kind: String,
    related: String,
    pin: String,
    sense: Option<String>,
    when: Option<String>,
    #[serde(default)]
    init: InitFile,
    rows: Vec<BTreeMap<String, String>>,
}

/// One initial phase for every row, or a list with one for each row.
#[derive(Deserialize)]
#[serde(untagged)]
enum InitFile {
    Shared(BTreeMap<String, String>),
    PerRow(Vec<BTreeMap<String, String>>),
}

impl Default for InitFile {
    fn default() -> Self {
        InitFile::Shared(BTreeMap::new())
    }
}

pub const DELAY_KINDS: &[&str] = &["combinational", "rising_edge", "falling_edge", "clear", "preset"];
const CONSTRAINT_KINDS: &[&str] = &[
    "setup_rising",
    "setup_falling",
    "hold_rising",
    "hold_falling",
    "recovery_rising",
    "removal_rising",
    "min_pulse_width",
];
const SENSES: &[&str] = &["positive_unate", "negative_unate", "non_unate"];

impl Cell {
    pub fn load(path: &Path) -> Result<Cell> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| err!("can't read cell file {}: {e}", path.display()))?;
        Cell::parse(&text).map_err(|e| err!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Cell> {
        let file: CellFile = toml::from_str(text).map_err(|e| err!("{e}"))?;
        let mut pins = Vec::new();
        for pin in file.pins {
            let direction = match pin.direction.as_str() {
                "input" => Direction::Input,
                "output" => Direction::Output,
                other => bail!("pin {}: direction '{other}' is not input or output", pin.name),
            };
            if pins.iter().any(|p: &Pin| p.name == pin.name) {
                bail!("pin {} is listed twice", pin.name);
            }
            if direction == Direction::Output && pin.function.is_none() && !pin.clock {
                bail!("output pin {} has no function", pin.name);
            }
            pins.push(Pin { name: pin.name, direction, function: pin.function, clock: pin.clock });
        }
        let mut cell = Cell { name: file.name, pins, arcs: Vec::new(), leakage: Vec::new() };

        for (number, arc) in file.arcs.into_iter().enumerate() {
            let label = format!("arc {} ({} to {})", number + 1, arc.related, arc.pin);
            let parsed = cell.parse_arc(arc).map_err(|e| err!("{}: {label}: {e}", cell.name))?;
            cell.arcs.push(parsed);
        }

        for (number, state) in file.leakage.iter().enumerate() {
            let states = cell
                .parse_states(state)
                .map_err(|e| err!("{}: leakage state {}: {e}", cell.name, number + 1))?;
            cell.leakage.push(states);
        }
        if cell.leakage.is_empty() {
            cell.leakage = cell.all_input_levels();
        }
        Ok(cell)
    }

    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }

    pub fn inputs(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|p| p.direction == Direction::Input)
    }

    fn parse_states(&self, row: &BTreeMap<String, String>) -> Result<BTreeMap<String, State>> {
        let mut states = BTreeMap::new();
        for (pin, text) in row {
            if self.pin(pin).is_none() {
                bail!("no pin {pin}");
            }
            let state = State::parse(text).map_err(|e| err!("pin {pin}: {e}"))?;
            states.insert(pin.clone(), state);
        }
        Ok(states)
    }

    fn parse_arc(&self, arc: ArcFile) -> Result<Arc> {
        let delay = DELAY_KINDS.contains(&arc.kind.as_str());
        if !delay && !CONSTRAINT_KINDS.contains(&arc.kind.as_str()) {
            bail!("kind '{}' is not a timing_type we write", arc.kind);
        }
        for name in [&arc.related, &arc.pin] {
            if self.pin(name).is_none() {
                bail!("no pin {name}");
            }
        }
        if let Some(sense) = &arc.sense {
            if !SENSES.contains(&sense.as_str()) {
                bail!("sense '{sense}' is not a Liberty timing_sense");
            }
        }
        if arc.rows.is_empty() {
            bail!("no rows");
        }
        let init_files = match &arc.init {
            InitFile::Shared(map) => vec![map.clone(); arc.rows.len()],
            InitFile::PerRow(list) if list.len() == arc.rows.len() => list.clone(),
            InitFile::PerRow(list) => bail!("{} initial phases for {} rows", list.len(), arc.rows.len()),
        };
        let mut init = Vec::new();
        for (number, phase) in init_files.iter().enumerate() {
            let states = self.parse_states(phase).map_err(|e| err!("initial phase of row {}: {e}", number + 1))?;
            for (pin, state) in &states {
                let output = self.pin(pin).is_some_and(|p| p.direction == Direction::Output);
                if output && !matches!(state, State::Level(_)) {
                    bail!("initial phase of row {}: output {pin} can only be given the level it must reach", number + 1);
                }
                if *state == State::Free {
                    bail!("initial phase of row {}: pin {pin} can't be free", number + 1);
                }
            }
            init.push(states);
        }

        let mut rows = Vec::new();
        for (number, row) in arc.rows.iter().enumerate() {
            let states = self.parse_states(row).map_err(|e| err!("row {}: {e}", number + 1))?;
            self.check_row(&arc, delay, &states).map_err(|e| err!("row {}: {e}", number + 1))?;
            rows.push(states);
        }
        Ok(Arc {
            kind: arc.kind,
            related: arc.related,
            pin: arc.pin,
            sense: arc.sense,
            when: arc.when,
            init,
            rows,
        })
    }

    fn check_row(&self, arc: &ArcFile, delay: bool, states: &BTreeMap<String, State>) -> Result<()> {
        for pin in self.inputs() {
            if !states.contains_key(&pin.name) {
                bail!("input {} has no state", pin.name);
            }
        }
        match states.get(&arc.related) {
            Some(State::Edges(_)) => {}
            _ => bail!("related pin {} does not switch", arc.related),
        }
        if delay {
            if states.get(&arc.pin).and_then(State::single_edge).is_none() {
                bail!("output {} must rise or fall once", arc.pin);
            }
            for (pin, state) in states {
                let switching = matches!(state, State::Edges(_));
                if switching && pin != &arc.related && pin != &arc.pin {
                    bail!("side pin {pin} switches in a delay arc");
                }
            }
        }
        Ok(())
    }

    /// Every combination of input levels, for a cell with no stored state.
    fn all_input_levels(&self) -> Vec<BTreeMap<String, State>> {
        let inputs: Vec<&Pin> = self.inputs().collect();
        (0..1usize << inputs.len())
            .map(|code| {
                inputs
                    .iter()
                    .enumerate()
                    .map(|(bit, pin)| (pin.name.clone(), State::Level(code >> bit & 1 == 1)))
                    .collect()
            })
            .collect()
    }
}

/// Replaces each free side pin by both levels: one row becomes 2^n rows.
pub fn expand_free(row: &BTreeMap<String, State>) -> Vec<BTreeMap<String, State>> {
    let mut rows = vec![row.clone()];
    for (pin, state) in row {
        if *state != State::Free {
            continue;
        }
        rows = rows
            .into_iter()
            .flat_map(|r| {
                [false, true].map(|level| {
                    let mut variant = r.clone();
                    variant.insert(pin.clone(), State::Level(level));
                    variant
                })
            })
            .collect();
    }
    rows
}

/// Index and value of the slowest variant. Any missing value is an error,
/// because a worst case taken over part of the states is no worst case.
pub fn slowest(values: &[Option<f64>]) -> Result<(usize, f64)> {
    let mut best: Option<(usize, f64)> = None;
    for (index, value) in values.iter().enumerate() {
        let value = value.ok_or_else(|| err!("side state {} has no result", index + 1))?;
        if !value.is_finite() {
            bail!("side state {} gave {value}", index + 1);
        }
        if best.is_none_or(|(_, b)| value > b) {
            best = Some((index, value));
        }
    }
    best.ok_or_else(|| err!("no side states"))
}

/// Liberty `when` string for a static state, such as `A&!B`.
pub fn when_of(states: &BTreeMap<String, State>) -> String {
    states
        .iter()
        .filter_map(|(pin, state)| match state {
            State::Level(true) => Some(pin.clone()),
            State::Level(false) => Some(format!("!{pin}")),
            _ => None,
        })
        .collect::<Vec<_>>()
        .join("&")
}

/// A two-input cell with a free side pin, shared by the tests of this crate.
#[cfg(test)]
pub(crate) const TEST_NAND: &str = r#"
name = "cell_under_test"
[[pin]]
name = "A"
direction = "input"
[[pin]]
name = "B"
direction = "input"
[[pin]]
name = "Y"
direction = "output"
function = "!(A&B)"

[[arc]]
kind = "combinational"
related = "A"
pin = "Y"
sense = "negative_unate"
rows = [ { A = "R", B = "x", Y = "F" } ]
"#;

#[cfg(test)]
mod tests {
    use super::*;

    const NAND: &str = TEST_NAND;

    #[test]
    fn parses_a_row_with_a_free_side_pin() {
        let cell = Cell::parse(NAND).unwrap();
        assert_eq!(cell.arcs.len(), 1);
        assert_eq!(cell.arcs[0].rows[0]["B"], State::Free);
        assert_eq!(cell.leakage.len(), 4);
        assert_eq!(when_of(&cell.leakage[1]), "A&!B");
    }

    #[test]
    fn garbled_rows_fail() {
        for (bad, says) in [
            (r#"B = "x", Y = "F", A = "Q""#, "pin A"),
            (r#"A = "RR", B = "1", Y = "F""#, "repeats"),
            (r#"A = "R", B = "1", Y = "F", Z = "0""#, "no pin Z"),
            (r#"A = "1", B = "1", Y = "F""#, "does not switch"),
            (r#"A = "R", Y = "F""#, "input B"),
            (r#"A = "R", B = "F", Y = "F""#, "side pin B"),
            (r#"A = "R", B = "1", Y = "0""#, "rise or fall once"),
        ] {
            let text = NAND.replace(r#"A = "R", B = "x", Y = "F""#, bad);
            let error = Cell::parse(&text).unwrap_err().0;
            assert!(error.contains(says), "{bad}: {error}");
            assert!(error.contains("row 1"), "{bad}: {error}");
        }
    }

    #[test]
    fn unknown_keys_and_kinds_fail() {
        assert!(Cell::parse(&NAND.replace("sense =", "sens =")).is_err());
        assert!(Cell::parse(&NAND.replace("\"combinational\"", "\"combinatorial\"")).is_err());
        assert!(Cell::parse(&NAND.replace("\"negative_unate\"", "\"negative\"")).is_err());
    }

    #[test]
    fn free_pins_expand_to_every_level() {
        let cell = Cell::parse(NAND).unwrap();
        let rows = expand_free(&cell.arcs[0].rows[0]);
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[0]["B"], State::Level(false));
        assert_eq!(rows[1]["B"], State::Level(true));
        assert_eq!(rows[1]["A"], State::Edges(vec![Edge::Rise]));
    }

    #[test]
    fn slowest_side_state_is_kept_in_either_order() {
        assert_eq!(slowest(&[Some(20e-12), Some(31e-12)]).unwrap(), (1, 31e-12));
        assert_eq!(slowest(&[Some(31e-12), Some(20e-12)]).unwrap(), (0, 31e-12));
        assert!(slowest(&[Some(31e-12), None]).is_err());
        assert!(slowest(&[None, Some(31e-12)]).is_err());
        assert!(slowest(&[Some(f64::NAN)]).is_err());
        assert!(slowest(&[]).is_err());
    }

    #[test]
    fn initial_phases_shared_or_per_row() {
        let shared = NAND.replace("sense = \"negative_unate\"", "sense = \"negative_unate\"\ninit = { B = \"RF\" }");
        let cell = Cell::parse(&shared).unwrap();
        assert_eq!(cell.arcs[0].init, vec![BTreeMap::from([("B".to_string(), State::Edges(vec![Edge::Rise, Edge::Fall]))])]);

        let per_row = NAND.replace("sense = \"negative_unate\"", "sense = \"negative_unate\"\ninit = [ { B = \"1\", Y = \"1\" } ]");
        let cell = Cell::parse(&per_row).unwrap();
        assert_eq!(cell.arcs[0].init[0]["Y"], State::Level(true));

        for bad in ["[ { B = \"1\" }, { B = \"0\" } ]", "{ Y = \"R\" }", "{ B = \"x\" }", "{ C = \"1\" }", "{ B = \"2\" }"] {
            let text = NAND.replace("sense = \"negative_unate\"", &format!("sense = \"negative_unate\"\ninit = {bad}"));
            assert!(Cell::parse(&text).is_err(), "{bad}");
        }
    }

    #[test]
    fn pulse_states() {
        assert_eq!(State::parse("RF").unwrap(), State::Edges(vec![Edge::Rise, Edge::Fall]));
        assert_eq!(State::parse("FR").unwrap().initial_level(), Some(true));
        assert!(State::parse("").is_err());
        assert!(State::parse("R F").is_err());
    }
}
