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
    /// The output of a delay arc, or the constrained pin of a check
    pub pin: String,
    /// The output that judges a check
    pub output: Option<String>,
    pub sense: Option<String>,
    pub when: Option<String>,
    /// Initial phase of each row, which sets the stored state by clock or
    /// reset pulses before the edge. Outputs in it give the level it must set.
    pub init: Vec<BTreeMap<String, State>>,
    pub rows: Vec<BTreeMap<String, State>>,
}

/// A static state for leakage. Outputs in `levels` give the stored state,
/// which `init` must set.
#[derive(Debug, Clone, PartialEq)]
pub struct Static {
    pub levels: BTreeMap<String, State>,
    pub init: BTreeMap<String, State>,
}

/// Edges of one input pin at which the outputs hold, for the pin's own
/// `internal_power`. Rows of the same edge are averaged.
#[derive(Debug, Clone, PartialEq)]
pub struct PinPowerRows {
    pub pin: String,
    pub init: Vec<BTreeMap<String, State>>,
    pub rows: Vec<BTreeMap<String, State>>,
}

/// The storage of a sequential cell, in Liberty's own terms.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Storage {
    /// `ff`, `latch` or `clock_gate`
    pub kind: String,
    /// the two internal state names, such as IQ and IQ_N
    #[serde(default)]
    pub state: Vec<String>,
    pub clocked_on: Option<String>,
    pub next_state: Option<String>,
    pub enable: Option<String>,
    pub data_in: Option<String>,
    pub clear: Option<String>,
    pub preset: Option<String>,
    /// clock_gating_integrated_cell, such as latch_posedge
    pub gating: Option<String>,
    pub clock_pin: Option<String>,
    pub enable_pin: Option<String>,
    pub out_pin: Option<String>,
}

impl Arc {
    /// Levels of a check's judging output: where the initial phase leaves
    /// it, and where the row must take it.
    pub fn output_levels(&self, row: usize) -> Result<(bool, bool)> {
        let output = self.output.as_deref().ok_or_else(|| err!("{} has no judging output", self.kind))?;
        let target = match &self.rows[row][output] {
            State::Level(level) => *level,
            State::Edges(edges) if edges.len() == 1 => edges[0] == Edge::Rise,
            other => bail!("output {output} has the state {other:?}"),
        };
        let start = match (self.init[row].get(output), &self.rows[row][output]) {
            (Some(State::Level(level)), _) => *level,
            (_, State::Level(level)) => *level,
            (_, State::Edges(edges)) => edges[0] == Edge::Fall,
            _ => bail!("output {output} has no starting level"),
        };
        Ok((start, target))
    }

    /// The edge of the arc's pin in a row, which picks its table: the output
    /// edge of a delay arc, the constrained pin's edge of a check, or the
    /// first edge of a pulse (rise_constraint for a high pulse).
    pub fn table_edge(&self, row: &BTreeMap<String, State>) -> Result<Edge> {
        match row.get(&self.pin) {
            Some(State::Edges(edges)) => Ok(edges[0]),
            _ => bail!("{} does not switch in a {} row", self.pin, self.kind),
        }
    }

    /// Whether two arcs are the same as a Liberty tells them apart: by kind,
    /// related pin and pin.
    pub fn same_place(&self, other: &Arc) -> bool {
        self.kind == other.kind && self.related == other.related && self.pin == other.pin
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub pins: Vec<Pin>,
    pub storage: Option<Storage>,
    pub arcs: Vec<Arc>,
    pub power: Vec<PinPowerRows>,
    pub leakage: Vec<Static>,
}

// File format
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellFile {
    name: String,
    #[serde(rename = "pin")]
    pins: Vec<PinFile>,
    storage: Option<Storage>,
    #[serde(default, rename = "arc")]
    arcs: Vec<ArcFile>,
    #[serde(default)]
    power: Vec<PowerFile>,
    #[serde(default)]
    leakage: Vec<StaticFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PowerFile {
    pin: String,
    #[serde(default)]
    init: InitFile,
    rows: Vec<BTreeMap<String, String>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct StaticFile {
    state: BTreeMap<String, String>,
    #[serde(default)]
    init: BTreeMap<String, String>,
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
    output: Option<String>,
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
pub const CONSTRAINT_KINDS: &[&str] = &[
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
        let mut cell = Cell { name: file.name, pins, storage: None, arcs: Vec::new(), power: Vec::new(), leakage: Vec::new() };
        if let Some(storage) = file.storage {
            cell.check_storage(&storage).map_err(|e| err!("{}: storage: {e}", cell.name))?;
            cell.storage = Some(storage);
        }

        for (number, arc) in file.arcs.into_iter().enumerate() {
            let label = format!("arc {} ({} to {})", number + 1, arc.related, arc.pin);
            let parsed = cell.parse_arc(arc).map_err(|e| err!("{}: {label}: {e}", cell.name))?;
            cell.arcs.push(parsed);
        }

        for (number, power) in file.power.into_iter().enumerate() {
            let parsed = cell.parse_power(power).map_err(|e| err!("{}: power {}: {e}", cell.name, number + 1))?;
            cell.power.push(parsed);
        }

        for (number, state) in file.leakage.iter().enumerate() {
            let parsed = cell.parse_static(state).map_err(|e| err!("{}: leakage state {}: {e}", cell.name, number + 1))?;
            if cell.leakage.iter().any(|s| when_of(&s.levels) == when_of(&parsed.levels)) {
                bail!("{}: leakage state {} repeats {}", cell.name, number + 1, when_of(&parsed.levels));
            }
            cell.leakage.push(parsed);
        }
        if cell.leakage.is_empty() {
            if cell.storage.is_some() {
                bail!("{}: a cell with storage must list its leakage states and their initial phases", cell.name);
            }
            cell.leakage = cell.all_input_levels().into_iter().map(|levels| Static { levels, init: BTreeMap::new() }).collect();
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

    fn check_storage(&self, storage: &Storage) -> Result<()> {
        let needed: &[(&str, &Option<String>)] = match storage.kind.as_str() {
            "ff" => &[("clocked_on", &storage.clocked_on), ("next_state", &storage.next_state)],
            "latch" => &[("enable", &storage.enable), ("data_in", &storage.data_in)],
            "clock_gate" => &[
                ("gating", &storage.gating),
                ("clock_pin", &storage.clock_pin),
                ("enable_pin", &storage.enable_pin),
                ("out_pin", &storage.out_pin),
            ],
            other => bail!("kind '{other}' is not ff, latch or clock_gate"),
        };
        for (name, value) in needed {
            if value.is_none() {
                bail!("a {} needs {name}", storage.kind);
            }
        }
        if storage.kind != "clock_gate" && storage.state.len() != 2 {
            bail!("a {} needs two state names, such as [\"IQ\", \"IQ_N\"]", storage.kind);
        }
        for pin in [&storage.clock_pin, &storage.enable_pin, &storage.out_pin].into_iter().flatten() {
            if self.pin(pin).is_none() {
                bail!("no pin {pin}");
            }
        }
        Ok(())
    }

    fn parse_phases(&self, init: &InitFile, rows: usize) -> Result<Vec<BTreeMap<String, State>>> {
        let init_files = match init {
            InitFile::Shared(map) => vec![map.clone(); rows],
            InitFile::PerRow(list) if list.len() == rows => list.clone(),
            InitFile::PerRow(list) => bail!("{} initial phases for {} rows", list.len(), rows),
        };
        let mut phases = Vec::new();
        for (number, phase) in init_files.iter().enumerate() {
            let states = self.parse_phase(phase).map_err(|e| err!("initial phase of row {}: {e}", number + 1))?;
            phases.push(states);
        }
        Ok(phases)
    }

    fn parse_phase(&self, phase: &BTreeMap<String, String>) -> Result<BTreeMap<String, State>> {
        let states = self.parse_states(phase)?;
        for (pin, state) in &states {
            let output = self.pin(pin).is_some_and(|p| p.direction == Direction::Output);
            if output && !matches!(state, State::Level(_)) {
                bail!("output {pin} can only be given the level it must reach");
            }
            if *state == State::Free {
                bail!("pin {pin} can't be free");
            }
        }
        Ok(states)
    }

    fn parse_power(&self, power: PowerFile) -> Result<PinPowerRows> {
        if !self.pin(&power.pin).is_some_and(|p| p.direction == Direction::Input) {
            bail!("{} is not an input pin", power.pin);
        }
        if power.rows.is_empty() {
            bail!("no rows");
        }
        let init = self.parse_phases(&power.init, power.rows.len())?;
        let mut rows = Vec::new();
        for (number, row) in power.rows.iter().enumerate() {
            let states = self.parse_states(row).map_err(|e| err!("row {}: {e}", number + 1))?;
            let named = |text: String| err!("row {}: {text}", number + 1);
            for pin in &self.pins {
                let state = states.get(&pin.name);
                if pin.name == power.pin {
                    if state.and_then(State::single_edge).is_none() {
                        return Err(named(format!("{} must rise or fall once", pin.name)));
                    }
                } else if !matches!(state, Some(State::Level(_))) {
                    let role = if pin.direction == Direction::Output { "output" } else { "input" };
                    return Err(named(format!("{role} {} must hold a level", pin.name)));
                }
            }
            rows.push(states);
        }
        Ok(PinPowerRows { pin: power.pin, init, rows })
    }

    fn parse_static(&self, file: &StaticFile) -> Result<Static> {
        let levels = self.parse_states(&file.state)?;
        for pin in self.inputs() {
            if !matches!(levels.get(&pin.name), Some(State::Level(_))) {
                bail!("input {} has no level", pin.name);
            }
        }
        if levels.values().any(|s| !matches!(s, State::Level(_))) {
            bail!("a static state holds levels only");
        }
        let init = self.parse_phase(&file.init).map_err(|e| err!("initial phase: {e}"))?;
        Ok(Static { levels, init })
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
        if delay && arc.output.is_some() {
            bail!("a delay arc has no judging output; its pin is the output");
        }
        if !delay {
            let output = arc.output.as_deref().ok_or_else(|| err!("a {} check needs the output that judges it", arc.kind))?;
            if !self.pin(output).is_some_and(|p| p.direction == Direction::Output) {
                bail!("{output} is not an output pin");
            }
        }
        let init = self.parse_phases(&arc.init, arc.rows.len())?;

        let mut rows = Vec::new();
        for (number, row) in arc.rows.iter().enumerate() {
            let states = self.parse_states(row).map_err(|e| err!("row {}: {e}", number + 1))?;
            self.check_row(&arc, delay, &states).map_err(|e| err!("row {}: {e}", number + 1))?;
            rows.push(states);
        }
        let arc = Arc {
            kind: arc.kind,
            related: arc.related,
            pin: arc.pin,
            output: arc.output,
            sense: arc.sense,
            when: arc.when,
            init,
            rows,
        };
        if arc.kind.starts_with("setup") || arc.kind.starts_with("hold") {
            for row in 0..arc.rows.len() {
                self.check_capture(&arc, row).map_err(|e| err!("row {}: {e}", row + 1))?;
            }
        }
        Ok(arc)
    }

    /// A setup or hold row must be one in which the constrained pin decides
    /// what is stored, or the search could not see it; and the row's output
    /// must be what the storage function stores.
    fn check_capture(&self, arc: &Arc, row: usize) -> Result<()> {
        let Some(storage) = &self.storage else { return Ok(()) };
        let output = arc.output.as_deref().unwrap_or_default();
        let (start, target) = arc.output_levels(row)?;
        let states = &arc.rows[row];

        // levels at the related edge: a setup's pin has already moved, a hold's not yet
        let setup = arc.kind.starts_with("setup");
        let mut levels = BTreeMap::new();
        for (pin, state) in states {
            if pin == &arc.related || pin == output {
                continue;
            }
            let level = match state {
                State::Level(level) => *level,
                State::Edges(edges) if pin == &arc.pin => (edges[0] == Edge::Rise) == setup,
                _ => bail!("pin {pin} has no level at the edge"),
            };
            levels.insert(pin.clone(), level);
        }
        let (expression, inverted) = match storage.kind.as_str() {
            "ff" | "latch" => {
                let function = self.pin(output).and_then(|p| p.function.as_deref()).unwrap_or_default();
                let inverted = match storage.state.iter().position(|s| s == function) {
                    Some(0) => false,
                    Some(_) => true,
                    None => bail!("output {output} is not a stored state"),
                };
                if let Some(names) = storage.state.get(0..2) {
                    let stored = start != inverted;
                    levels.insert(names[0].clone(), stored);
                    levels.insert(names[1].clone(), !stored);
                }
                let expression = if storage.kind == "ff" { &storage.next_state } else { &storage.data_in };
                (expression.clone().unwrap_or_default(), inverted)
            }
            _ => (storage.enable_pin.clone().unwrap_or_default(), false),
        };
        let stored = evaluate(&expression, &levels)?;
        levels.insert(arc.pin.clone(), !levels[&arc.pin]);
        if evaluate(&expression, &levels)? == stored {
            bail!("{} does not change {output} here: \"{expression}\" is {} at either level", arc.pin, u8::from(stored));
        }
        if target != (stored != inverted) {
            bail!("output {output} ends at {} but \"{expression}\" stores {}", u8::from(target), u8::from(stored));
        }
        if let (State::Level(level), Some(State::Level(initial))) = (&states[output], arc.init[row].get(output)) {
            if level != initial {
                bail!("output {output} keeps {} but its initial phase sets {}", u8::from(*level), u8::from(*initial));
            }
        }
        Ok(())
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
        if !delay {
            return check_constraint_row(arc, states);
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

/// A setup, hold, recovery or removal row moves the related and the
/// constrained pin once each, and names the judging output's edge (or, for
/// removal, the level it keeps). A pulse-width row pulses the related pin,
/// which is also the constrained one, and names the output's edge.
fn check_constraint_row(arc: &ArcFile, states: &BTreeMap<String, State>) -> Result<()> {
    let output = arc.output.as_deref().unwrap_or_default();
    let output_state = states.get(output).ok_or_else(|| err!("output {output} has no state"))?;
    let related = &states[&arc.related];
    if arc.kind == "min_pulse_width" {
        if arc.pin != arc.related {
            bail!("a pulse width is constrained on its own related pin");
        }
        if !matches!(related, State::Edges(edges) if edges.len() == 2) {
            bail!("pin {} must pulse, as RF or FR", arc.related);
        }
        if output_state.single_edge().is_none() {
            bail!("output {output} must rise or fall once after the pulse");
        }
    } else {
        if arc.pin == arc.related {
            bail!("a {} check needs a constrained pin other than {}", arc.kind, arc.related);
        }
        let wanted = if arc.kind.ends_with("_rising") { Edge::Rise } else { Edge::Fall };
        if related.single_edge() != Some(wanted) {
            bail!("related pin {} must {} once for {}", arc.related, if wanted == Edge::Rise { "rise" } else { "fall" }, arc.kind);
        }
        if states.get(&arc.pin).and_then(State::single_edge).is_none() {
            bail!("constrained pin {} must rise or fall once", arc.pin);
        }
        // a setup or hold row may also hold its output, as when an enable
        // closes in time and the stored level must survive the edge
        let keeps = arc.kind.starts_with("removal");
        let may_keep = arc.kind.starts_with("setup") || arc.kind.starts_with("hold");
        match output_state {
            State::Level(_) if keeps || may_keep => {}
            State::Edges(edges) if !keeps && edges.len() == 1 => {}
            _ if keeps => bail!("output {output} must keep a level, as removal judges"),
            _ if may_keep => bail!("output {output} must rise or fall once, or keep a level"),
            _ => bail!("output {output} must rise or fall once"),
        }
    }
    for (pin, state) in states {
        if pin != &arc.related && pin != &arc.pin && pin != output && matches!(state, State::Edges(_)) {
            bail!("side pin {pin} switches in a {} row", arc.kind);
        }
    }
    Ok(())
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

/// Value of a Liberty function of pin and state levels, with `!`, `&`,
/// `|`, `^`, parentheses and the constants 0 and 1.
pub fn evaluate(expression: &str, levels: &BTreeMap<String, bool>) -> Result<bool> {
    let tokens = tokenize(expression)?;
    let mut parser = Parser { tokens: &tokens, at: 0, levels };
    let value = parser.or()?;
    if parser.at != tokens.len() {
        bail!("\"{expression}\": unexpected '{}'", tokens[parser.at]);
    }
    Ok(value)
}

fn tokenize(expression: &str) -> Result<Vec<String>> {
    let mut tokens = Vec::new();
    let mut chars = expression.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
        } else if "!&|^()".contains(c) {
            tokens.push(c.to_string());
            chars.next();
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let mut name = String::new();
            while let Some(&c) = chars.peek().filter(|c| c.is_ascii_alphanumeric() || **c == '_') {
                name.push(c);
                chars.next();
            }
            tokens.push(name);
        } else {
            bail!("\"{expression}\": '{c}' is not an operator we read");
        }
    }
    if tokens.is_empty() {
        bail!("empty function");
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [String],
    at: usize,
    levels: &'a BTreeMap<String, bool>,
}

impl Parser<'_> {
    fn next_is(&mut self, token: &str) -> bool {
        let found = self.tokens.get(self.at).is_some_and(|t| t == token);
        if found {
            self.at += 1;
        }
        found
    }

    fn or(&mut self) -> Result<bool> {
        let mut value = self.xor()?;
        while self.next_is("|") {
            value |= self.xor()?;
        }
        Ok(value)
    }

    fn xor(&mut self) -> Result<bool> {
        let mut value = self.and()?;
        while self.next_is("^") {
            value ^= self.and()?;
        }
        Ok(value)
    }

    fn and(&mut self) -> Result<bool> {
        let mut value = self.unary()?;
        while self.next_is("&") {
            value &= self.unary()?;
        }
        Ok(value)
    }

    fn unary(&mut self) -> Result<bool> {
        if self.next_is("!") {
            return Ok(!self.unary()?);
        }
        if self.next_is("(") {
            let value = self.or()?;
            if !self.next_is(")") {
                bail!("unclosed parenthesis");
            }
            return Ok(value);
        }
        let token = self.tokens.get(self.at).ok_or_else(|| err!("function ends early"))?;
        self.at += 1;
        match token.as_str() {
            "0" => Ok(false),
            "1" => Ok(true),
            name => self.levels.get(name).copied().ok_or_else(|| err!("no level for {name}")),
        }
    }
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
        assert_eq!(when_of(&cell.leakage[1].levels), "A&!B");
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

#[cfg(test)]
mod sequential_tests {
    use super::*;

    const FLOP: &str = include_str!("../cells/sky130_fd_sc_hd__dfrtp_4.toml");

    #[test]
    fn the_flip_flop_reads_with_its_checks_power_and_states() {
        let cell = Cell::parse(FLOP).unwrap();
        let storage = cell.storage.as_ref().unwrap();
        assert_eq!((storage.kind.as_str(), storage.clear.as_deref()), ("ff", Some("!RESET_B")));
        let kinds: Vec<&str> = cell.arcs.iter().map(|a| a.kind.as_str()).collect();
        assert_eq!(
            kinds,
            ["rising_edge", "clear", "setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width", "min_pulse_width"]
        );
        assert_eq!(cell.arcs[2].output.as_deref(), Some("Q"));
        assert_eq!(cell.power.iter().map(|p| p.pin.as_str()).collect::<Vec<_>>(), ["CLK", "D", "RESET_B"]);
        assert_eq!(cell.leakage.len(), 12);
        assert_eq!(when_of(&cell.leakage[3].levels), "CLK&D&!Q&RESET_B");
    }

    fn replaced(from: &str, to: &str) -> String {
        assert!(FLOP.contains(from), "{from}");
        FLOP.replacen(from, to, 1)
    }

    #[test]
    fn garbled_checks_fail() {
        let setup_row = r#"{ CLK = "R", D = "R", RESET_B = "1", Q = "R" },"#;
        for (bad, says) in [
            (replaced("kind = \"setup_rising\"\nrelated = \"CLK\"\npin = \"D\"\noutput = \"Q\"", "kind = \"setup_rising\"\nrelated = \"CLK\"\npin = \"D\""), "output that judges"),
            (replaced(setup_row, r#"{ CLK = "F", D = "R", RESET_B = "1", Q = "R" },"#), "must rise once"),
            (replaced(setup_row, r#"{ CLK = "R", D = "1", RESET_B = "1", Q = "R" },"#), "constrained pin D"),
            (replaced(setup_row, r#"{ CLK = "R", D = "R", RESET_B = "1", Q = "1" },"#), "initial phase sets 0"),
            (replaced(setup_row, r#"{ CLK = "R", D = "R", RESET_B = "1", Q = "F" },"#), "stores 1"),
            (replaced(setup_row, r#"{ CLK = "R", D = "R", RESET_B = "1", Q = "RF" },"#), "or keep a level"),
            (replaced(setup_row, r#"{ CLK = "R", D = "R", RESET_B = "R", Q = "R" },"#), "side pin RESET_B"),
            (replaced(r#"rows = [ { CLK = "R", RESET_B = "R", D = "1", Q = "0" } ]"#, r#"rows = [ { CLK = "R", RESET_B = "R", D = "1", Q = "F" } ]"#), "keep a level"),
            (replaced(r#"{ CLK = "RF", D = "1", RESET_B = "1", Q = "R" },"#, r#"{ CLK = "R", D = "1", RESET_B = "1", Q = "R" },"#), "must pulse"),
            (replaced("output = \"Q\"\ninit = { CLK = \"RF\"", "output = \"D\"\ninit = { CLK = \"RF\""), "not an output"),
        ] {
            let error = Cell::parse(&bad).unwrap_err().0;
            assert!(error.contains(says), "{says}: {error}");
        }
    }

    #[test]
    fn garbled_storage_power_and_states_fail() {
        for (bad, says) in [
            (replaced("clocked_on = \"CLK\"\n", ""), "needs clocked_on"),
            (replaced("kind = \"ff\"", "kind = \"flop\""), "not ff, latch"),
            (replaced("state = [\"IQ\", \"IQ_N\"]", "state = [\"IQ\"]"), "two state names"),
            (replaced(r#"{ CLK = "R", D = "0", RESET_B = "1", Q = "0" },"#, r#"{ CLK = "R", D = "0", RESET_B = "1", Q = "F" },"#), "output Q must hold"),
            (replaced(r#"{ D = "R", CLK = "0", RESET_B = "1", Q = "0" },"#, r#"{ D = "R", CLK = "R", RESET_B = "1", Q = "0" },"#), "input CLK must hold"),
            (replaced("pin = \"RESET_B\"\ninit = { RESET_B = \"FR\", D = \"0\", Q = \"0\" }", "pin = \"Q\"\ninit = { RESET_B = \"FR\", D = \"0\", Q = \"0\" }"), "not an input"),
            (replaced(r#"state = { RESET_B = "1", CLK = "0", D = "1", Q = "0" }"#, r#"state = { RESET_B = "1", CLK = "0", D = "0", Q = "0" }"#), "repeats"),
            (replaced(r#"state = { RESET_B = "0", CLK = "0", D = "0", Q = "0" }"#, r#"state = { RESET_B = "0", CLK = "0", Q = "0" }"#), "input D has no level"),
            (replaced(r#"state = { RESET_B = "0", CLK = "0", D = "0", Q = "0" }"#, r#"state = { RESET_B = "0", CLK = "R", D = "0", Q = "0" }"#), "no level"),
        ] {
            let error = Cell::parse(&bad).unwrap_err().0;
            assert!(error.contains(says), "{says}: {error}");
        }
        let no_states: String = FLOP.split("# Every stored state").next().unwrap().to_string();
        assert!(Cell::parse(&no_states).unwrap_err().0.contains("must list its leakage states"));
    }
}

#[cfg(test)]
mod capture_tests {
    use super::*;

    const SCAN: &str = include_str!("../cells/sky130_fd_sc_hd__sdfxtp_1.toml");

    fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    #[test]
    fn functions_evaluate_with_precedence_and_parentheses() {
        let mux = "(D&!SCE) | (SCD&SCE)";
        assert!(evaluate(mux, &levels(&[("D", true), ("SCD", false), ("SCE", false)])).unwrap());
        assert!(!evaluate(mux, &levels(&[("D", true), ("SCD", false), ("SCE", true)])).unwrap());
        assert!(evaluate("A|B&C", &levels(&[("A", true), ("B", false), ("C", false)])).unwrap());
        assert!(!evaluate("(A|B)&C", &levels(&[("A", true), ("B", false), ("C", false)])).unwrap());
        assert!(evaluate("A^B^1", &levels(&[("A", true), ("B", true)])).unwrap());
        assert!(evaluate("!!1", &levels(&[])).unwrap());
        for bad in ["", "(A", "A)", "A B", "A+B", "!", "Z"] {
            assert!(evaluate(bad, &levels(&[("A", true), ("B", true)])).is_err(), "{bad}");
        }
    }

    #[test]
    fn every_cell_file_reads() {
        for entry in std::fs::read_dir(concat!(env!("CARGO_MANIFEST_DIR"), "/cells")).unwrap() {
            let path = entry.unwrap().path();
            Cell::load(&path).unwrap();
        }
    }

    #[test]
    fn a_scan_enable_row_with_d_equal_to_scd_is_refused() {
        let row = r#"{ CLK = "R", SCE = "R", D = "0", SCD = "1", Q = "R" },"#;
        assert!(SCAN.contains(row));
        let equal = SCAN.replacen(row, r#"{ CLK = "R", SCE = "R", D = "1", SCD = "1", Q = "R" },"#, 1);
        let error = Cell::parse(&equal).unwrap_err().0;
        assert!(error.contains("SCE does not change Q") && error.contains("row 1"), "{error}");
        // the row the function contradicts is refused too
        let wrong = SCAN.replacen(row, r#"{ CLK = "R", SCE = "R", D = "1", SCD = "0", Q = "R" },"#, 1);
        assert!(Cell::parse(&wrong).unwrap_err().0.contains("stores 0"));
    }

    #[test]
    fn held_outputs_follow_the_enable_and_the_gate() {
        let enable = Cell::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/cells/sky130_fd_sc_hd__edfxtp_1.toml"))).unwrap();
        let setup = enable.arcs.iter().find(|a| a.kind == "setup_rising" && a.pin == "DE").unwrap();
        assert_eq!(setup.output_levels(2).unwrap(), (false, false));
        let gate = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/cells/sky130_fd_sc_hd__dlclkp_2.toml")).unwrap();
        let disabled = r#"{ CLK = "R", GATE = "F", GCLK = "0" } ]"#;
        assert!(gate.contains(disabled));
        let pulsing = gate.replacen(disabled, r#"{ CLK = "R", GATE = "F", GCLK = "R" } ]"#, 1);
        assert!(Cell::parse(&pulsing).unwrap_err().0.contains("stores 0"));
    }
}
