// Names and design of the writers, and the SPEF of the design's wires

use std::collections::{BTreeMap, BTreeSet};

use nom::IResult;
use nom::branch::alt;
use nom::bytes::complete::{tag, take_while1};
use nom::character::complete::{char, digit1, space1};
use nom::combinator::{all_consuming, map, map_res, opt, recognize, rest, value};
use nom::number::complete::recognize_float;
use nom::sequence::{pair, preceded, tuple};

use crate::cells::Direction;
use crate::liberty;
use crate::net::rc::Network;
use crate::units::{FF, PF};
use crate::{Error, Result, bail, err};

/// Words that can't be a simple Verilog identifier in our netlists
const KEYWORDS: [&str; 6] = ["module", "input", "output", "wire", "endmodule", "assign"];

/// The name with its backslash escapes dropped, so `clk\[0\]` reads `clk[0]`
pub fn canonical(name: &str) -> Result<String> {
    if name.is_empty() {
        bail!("an empty name");
    }
    let mut plain = String::with_capacity(name.len());
    let mut chars = name.chars();
    while let Some(next) = chars.next() {
        let c = match next {
            '\\' => chars.next().ok_or_else(|| err!("name '{name}' ends in a lone backslash"))?,
            c => c,
        };
        if !c.is_ascii() || c.is_ascii_whitespace() || c.is_ascii_control() {
            bail!("name '{name}' holds {c:?}, where only printable ASCII can be written");
        }
        plain.push(c);
    }
    Ok(plain)
}

/// The name as an IEEE 1481 identifier, which SDF takes as well: every
/// character but a letter, a digit or `_` behind a backslash
pub fn escape(name: &str) -> Result<String> {
    let mut escaped = String::new();
    for c in canonical(name)?.chars() {
        if !(c.is_ascii_alphanumeric() || c == '_') {
            escaped.push('\\');
        }
        escaped.push(c);
    }
    Ok(escaped)
}

/// The name as a Verilog identifier: as it is where it is a simple one,
/// otherwise escaped, which takes a backslash before and a space after
pub fn verilog_name(name: &str) -> Result<String> {
    let plain = canonical(name)?;
    let mut chars = plain.chars();
    let simple = chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$');
    if simple && !KEYWORDS.contains(&plain.as_str()) {
        Ok(plain)
    } else {
        Ok(format!("\\{plain} "))
    }
}

/// Names of one design, each kept under its canonical form with the
/// spelling it was added in
#[derive(Debug, Clone, Default)]
pub struct Names {
    spelled: BTreeMap<String, String>,
}

impl Names {
    /// Adds a name and gives back its canonical form
    pub fn add(&mut self, name: &str) -> Result<String> {
        let plain = canonical(name)?;
        match self.spelled.get(&plain) {
            Some(earlier) if earlier == name => bail!("name {name} is given twice"),
            Some(earlier) => bail!("names {earlier} and {name} collide, as both read {plain}"),
            None => {
                self.spelled.insert(plain.clone(), name.to_string());
                Ok(plain)
            }
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Conn {
    Net(String),
    Tied(bool),
    Open,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub pins: Vec<(String, Conn)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinRef {
    pub instance: String,
    pub pin: String,
}

/// A wire: its network, the pin on the network's driver node, and one pin
/// a sink in the order of the network's sinks
#[derive(Debug, Clone)]
pub struct WireNet {
    pub name: String,
    pub network: Network,
    pub driver: PinRef,
    pub sinks: Vec<PinRef>,
}

/// Instances and wires of the three files. Every input port is a net of
/// the same name.
#[derive(Debug, Clone)]
pub struct Design {
    pub name: String,
    pub inputs: Vec<String>,
    pub instances: Vec<Instance>,
    pub wires: Vec<WireNet>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub design: String,
    pub program: String,
    pub version: String,
    pub date: String,
}

impl Header {
    /// Every field goes between quotes, and the design is the one written
    pub fn check(&self, design: &Design) -> Result<()> {
        for (field, text) in [("design", &self.design), ("program", &self.program), ("version", &self.version), ("date", &self.date)] {
            if text.chars().any(|c| c == '"' || c == '\\' || c.is_control()) {
                bail!("header {field} '{text}' holds a quote, a backslash or a control character");
            }
        }
        if self.design != design.name {
            bail!("header names design {}, the design is {}", self.design, design.name);
        }
        Ok(())
    }
}

impl Design {
    /// The instance of a name in any of its spellings
    pub fn instance(&self, name: &str) -> Result<&Instance> {
        let plain = canonical(name)?;
        for instance in &self.instances {
            if canonical(&instance.name)? == plain {
                return Ok(instance);
            }
        }
        bail!("no instance {name} in design {}", self.name)
    }

    /// Names, cells, pins and connections against the Liberty text, and each
    /// wire's network against its pins
    pub fn check(&self, liberty: &str) -> Result<()> {
        canonical(&self.name).map_err(|e| err!("design: {e}"))?;
        if self.wires.is_empty() {
            bail!("design {}: no wire", self.name);
        }

        // One name space for ports, nets and instances; a net maps to
        // whether it is a wire
        let mut names = Names::default();
        let mut nets = BTreeMap::new();
        for input in &self.inputs {
            nets.insert(names.add(input).map_err(|e| err!("input {input}: {e}"))?, false);
        }
        for wire in &self.wires {
            nets.insert(names.add(&wire.name).map_err(|e| err!("wire {}: {e}", wire.name))?, true);
        }
        let mut instances = BTreeMap::new();
        for instance in &self.instances {
            instances.insert(names.add(&instance.name).map_err(|e| err!("instance {}: {e}", instance.name))?, instance);
        }

        // Driver and sinks of each wire
        let mut listed = BTreeSet::new();
        for wire in &self.wires {
            let name = &wire.name;
            if wire.sinks.is_empty() {
                bail!("wire {name}: no sink");
            }
            if wire.sinks.len() != wire.network.sinks.len() {
                bail!("wire {name}: {} sinks, where its network has {}", wire.sinks.len(), wire.network.sinks.len());
            }
            check_network(wire)?;
            let plain = canonical(name)?;
            let ends = std::iter::once((&wire.driver, Direction::Output)).chain(wire.sinks.iter().map(|sink| (sink, Direction::Input)));
            for (pin, wanted) in ends {
                let role = if wanted == Direction::Output { "driver" } else { "sink" };
                let at = format!("wire {name}: {role} {}:{}", pin.instance, pin.pin);
                let instance = canonical(&pin.instance)
                    .ok()
                    .and_then(|instance| instances.get(&instance))
                    .ok_or_else(|| err!("{at}: no such instance"))?;
                let direction = liberty::pin_direction(liberty, &instance.cell, &pin.pin).map_err(|e| err!("{at}: {e}"))?;
                if direction != wanted {
                    bail!("{at} is an {} of {}", direction_word(direction), instance.cell);
                }
                let on_wire = instance.pins.iter().any(|(p, conn)| p == &pin.pin && matches!(conn, Conn::Net(net) if canonical(net).ok().as_ref() == Some(&plain)));
                if !on_wire {
                    bail!("{at}: the instance does not connect the pin to the wire");
                }
                if !listed.insert((canonical(&pin.instance)?, pin.pin.clone())) {
                    bail!("{at}: the pin is listed twice");
                }
            }
        }

        // Cells and pins of each instance
        for instance in &self.instances {
            let fail = |e: Error| err!("instance {}: {e}", instance.name);
            liberty::cell_group(liberty, &instance.cell).map_err(fail)?;
            let plain = canonical(&instance.name)?;
            let mut pins = BTreeSet::new();
            for (pin, conn) in &instance.pins {
                if !pins.insert(pin) {
                    bail!("instance {}: pin {pin} is connected twice", instance.name);
                }
                let direction = liberty::pin_direction(liberty, &instance.cell, pin).map_err(fail)?;
                let Conn::Net(net) = conn else { continue };
                match nets.get(&canonical(net).map_err(fail)?) {
                    None => bail!("instance {}: pin {pin} is on {net}, which is neither an input nor a wire", instance.name),
                    Some(false) if direction == Direction::Output => bail!("instance {}: output {pin} drives the input {net}", instance.name),
                    Some(true) if !listed.contains(&(plain.clone(), pin.clone())) => {
                        bail!("instance {}: pin {pin} is on wire {net}, which does not list it", instance.name)
                    }
                    _ => {}
                }
            }
        }
        Ok(())
    }
}

fn direction_word(direction: Direction) -> &'static str {
    match direction {
        Direction::Input => "input",
        Direction::Output => "output",
    }
}

/// Node indices, values and the places of the driver and sinks
fn check_network(wire: &WireNet) -> Result<()> {
    let name = &wire.name;
    let network = &wire.network;
    let graph = &network.graph;
    let count = graph.names.len();
    if graph.caps.len() != count {
        bail!("wire {name}: {} capacitances for {count} nodes", graph.caps.len());
    }
    if network.driver >= count || network.sinks.iter().any(|&(_, node)| node >= count) {
        bail!("wire {name}: the driver or a sink is no node of the network");
    }
    let mut taken = BTreeSet::new();
    for &(_, node) in &network.sinks {
        if node == network.driver {
            bail!("wire {name}: node {} is both the driver and a sink", graph.names[node]);
        }
        if !taken.insert(node) {
            bail!("wire {name}: two sinks on node {}", graph.names[node]);
        }
    }
    for (node, &farad) in graph.names.iter().zip(&graph.caps) {
        if !(farad.is_finite() && farad >= 0.0) {
            bail!("wire {name}: capacitance {farad} F at node {node}");
        }
    }
    for &(a, b, ohm) in &graph.resistors {
        if a >= count || b >= count {
            bail!("wire {name}: a resistor to no node of the network");
        }
        if !(ohm.is_finite() && ohm >= 0.0) {
            bail!("wire {name}: resistor {} to {} of {ohm} ohm", graph.names[a], graph.names[b]);
        }
    }
    Ok(())
}

/// A plain decimal to nine significant digits, trailing zeros dropped
fn decimal(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let places = (8 - value.abs().log10().floor() as i64).max(0) as usize;
    let text = format!("{value:.places$}");
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

/// The SPEF of every wire of the design, in fF and ohm
pub fn write(header: &Header, design: &Design, liberty: &str) -> Result<String> {
    design.check(liberty)?;
    header.check(design)?;

    let mut text = String::from("*SPEF \"IEEE 1481-1998\"\n");
    text.push_str(&format!("*DESIGN \"{}\"\n*DATE \"{}\"\n*VENDOR \"USTRIP\"\n", header.design, header.date));
    text.push_str(&format!("*PROGRAM \"{}\"\n*VERSION \"{}\"\n", header.program, header.version));
    text.push_str("*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n");
    text.push_str("*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n");

    // Name map of nets, then instances
    let mut numbers = BTreeMap::new();
    text.push_str("\n*NAME_MAP\n");
    let wires = design.wires.iter().map(|wire| &wire.name);
    let instances = design.instances.iter().map(|instance| &instance.name);
    for name in design.inputs.iter().chain(wires).chain(instances) {
        let number = numbers.len() + 1;
        numbers.insert(canonical(name)?, number);
        text.push_str(&format!("*{number} {}\n", escape(name)?));
    }
    text.push_str("\n*PORTS\n");
    for input in &design.inputs {
        text.push_str(&format!("*{} I\n", numbers[&canonical(input)?]));
    }

    for wire in &design.wires {
        text.push_str(&d_net(design, wire, &numbers, liberty)?);
    }
    Ok(text)
}

fn d_net(design: &Design, wire: &WireNet, numbers: &BTreeMap<String, usize>, liberty: &str) -> Result<String> {
    let name = &wire.name;
    let network = &wire.network;
    let graph = &network.graph;
    let net = numbers[&canonical(name)?];
    let pin_node = |pin: &PinRef| -> Result<String> { Ok(format!("*{}:{}", numbers[&canonical(&pin.instance)?], escape(&pin.pin)?)) };

    // Driver and sinks go by their pins, other nodes by the net
    let mut nodes = Vec::with_capacity(graph.names.len());
    let mut inner = 0;
    for node in 0..graph.names.len() {
        if node == network.driver {
            nodes.push(pin_node(&wire.driver)?);
        } else if let Some(sink) = network.sinks.iter().position(|&(_, n)| n == node) {
            nodes.push(pin_node(&wire.sinks[sink])?);
        } else {
            inner += 1;
            nodes.push(format!("*{net}:{inner}"));
        }
    }

    let mut text = format!("\n*D_NET *{net} {}\n*CONN\n", decimal(graph.total_cap() / FF));
    let driver = design.instance(&wire.driver.instance)?;
    text.push_str(&format!("*I {} O *D {}\n", pin_node(&wire.driver)?, driver.cell));
    for sink in &wire.sinks {
        let cell = &design.instance(&sink.instance)?.cell;
        let load = liberty::pin_attribute(liberty, cell, &sink.pin, "capacitance").map_err(|e| err!("wire {name}: {e}"))? * PF;
        if !(load.is_finite() && load >= 0.0) {
            bail!("wire {name}: {cell} pin {} has capacitance {load} F", sink.pin);
        }
        text.push_str(&format!("*I {} I *L {} *D {cell}\n", pin_node(sink)?, decimal(load / FF)));
    }

    text.push_str("*CAP\n");
    let caps = nodes.iter().zip(&graph.caps).filter(|&(_, &farad)| farad != 0.0);
    for (count, (node, farad)) in caps.enumerate() {
        text.push_str(&format!("{} {node} {}\n", count + 1, decimal(farad / FF)));
    }
    text.push_str("*RES\n");
    for (count, &(a, b, ohm)) in graph.resistors.iter().enumerate() {
        text.push_str(&format!("{} {} {} {}\n", count + 1, nodes[a], nodes[b], decimal(ohm)));
    }
    text.push_str("*END\n");
    Ok(text)
}

/// One `*D_NET` as `read` gives it back, names canonical and values in
/// farad and ohm
#[derive(Debug, Clone, PartialEq)]
pub struct ReadNet {
    pub name: String,
    pub total: f64,
    pub conns: Vec<ReadConn>,
    pub caps: Vec<(String, f64)>,
    pub resistors: Vec<(String, String, f64)>,
}

/// A `*CONN` pin, `instance:PIN`, and the `*L` of a sink
#[derive(Debug, Clone, PartialEq)]
pub struct ReadConn {
    pub pin: String,
    pub direction: Direction,
    pub load: Option<f64>,
    pub cell: String,
}

#[derive(Debug, Clone, Copy)]
enum Line<'a> {
    Keyword(&'a str),
    Header(&'a str, &'a str),
    Entry(usize, &'a str),
    Net(usize, f64),
    Conn((usize, &'a str), Direction, Option<f64>, &'a str),
    Cap((usize, &'a str), f64),
    Res((usize, &'a str), (usize, &'a str), f64),
}

fn number(i: &str) -> IResult<&str, f64> {
    map_res(recognize_float, str::parse)(i)
}

fn count(i: &str) -> IResult<&str, usize> {
    map_res(digit1, str::parse)(i)
}

fn reference(i: &str) -> IResult<&str, usize> {
    preceded(char('*'), count)(i)
}

fn token(i: &str) -> IResult<&str, &str> {
    take_while1(|c: char| !c.is_ascii_whitespace())(i)
}

fn node(i: &str) -> IResult<&str, (usize, &str)> {
    tuple((reference, preceded(char(':'), token)))(i)
}

fn keyword(i: &str) -> IResult<&str, &str> {
    recognize(pair(char('*'), take_while1(|c: char| c.is_ascii_uppercase() || c == '_')))(i)
}

fn line(i: &str) -> IResult<&str, Line<'_>> {
    let direction = alt((value(Direction::Output, char('O')), value(Direction::Input, char('I'))));
    let load = opt(preceded(tuple((space1, tag("*L"), space1)), number));
    alt((
        map(tuple((tag("*D_NET"), space1, reference, space1, number)), |(_, _, net, _, total)| Line::Net(net, total)),
        map(
            tuple((tag("*I"), space1, node, space1, direction, load, space1, tag("*D"), space1, token)),
            |(_, _, pin, _, direction, load, _, _, _, cell)| Line::Conn(pin, direction, load, cell),
        ),
        map(tuple((count, space1, node, space1, node, space1, number)), |(_, _, a, _, b, _, ohm)| Line::Res(a, b, ohm)),
        map(tuple((count, space1, node, space1, number)), |(_, _, node, _, farad)| Line::Cap(node, farad)),
        map(tuple((reference, space1, token)), |(number, _, name)| Line::Entry(number, name)),
        map(tuple((keyword, space1, rest)), |(word, _, rest)| Line::Header(word, rest)),
        map(keyword, Line::Keyword),
    ))(i)
}

/// Where the reader stands
#[derive(Debug, Clone, Copy, PartialEq)]
enum Part {
    Header,
    NameMap,
    Ports,
    Net,
    Conn,
    Cap,
    Res,
    Ended,
}

/// Header lines that must be written exactly so
const FIXED: [(&str, &str); 7] = [
    ("*DIVIDER", "/"),
    ("*DELIMITER", ":"),
    ("*BUS_DELIMITER", "[ ]"),
    ("*T_UNIT", "1 PS"),
    ("*C_UNIT", "1 FF"),
    ("*R_UNIT", "1 OHM"),
    ("*L_UNIT", "1 HENRY"),
];

const QUOTED: [&str; 7] = ["*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW"];

/// Reads back a SPEF that `write` wrote
pub fn read(text: &str) -> Result<Vec<ReadNet>> {
    let mut part = Part::Header;
    let mut fixed = BTreeSet::new();
    let mut mapped = BTreeMap::new();
    let mut nets: Vec<ReadNet> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() {
            continue;
        }
        let (_, parsed) = all_consuming(line)(trimmed).map_err(|_| err!("SPEF line {number} can't be read: '{trimmed}'"))?;
        let misplaced = || err!("SPEF line {number} is out of place: '{trimmed}'");
        let name_of = |(reference, suffix): (usize, &str)| -> Result<String> {
            let net = mapped.get(&reference).ok_or_else(|| err!("SPEF line {number}: *{reference} is not in the name map"))?;
            let suffix = canonical(suffix).map_err(|e| err!("SPEF line {number}: {e}"))?;
            Ok(format!("{net}:{suffix}"))
        };

        match (part, parsed) {
            (Part::Header, Line::Header(word, rest)) => {
                if let Some((_, wanted)) = FIXED.iter().find(|(fixed, _)| *fixed == word) {
                    if rest.split_whitespace().collect::<Vec<_>>().join(" ") != *wanted {
                        bail!("SPEF line {number}: {word} {rest}, where {word} {wanted} is read");
                    }
                    fixed.insert(word);
                } else if !QUOTED.contains(&word) || rest.len() < 2 || !rest.starts_with('"') || !rest.ends_with('"') {
                    bail!("SPEF line {number} is no header line that we write: '{trimmed}'");
                }
            }
            (Part::Header, Line::Keyword("*NAME_MAP")) => {
                if let Some((missing, _)) = FIXED.iter().find(|(word, _)| !fixed.contains(word)) {
                    bail!("SPEF: no {missing} line before the name map");
                }
                part = Part::NameMap;
            }
            (Part::NameMap, Line::Entry(reference, name)) => {
                let name = canonical(name).map_err(|e| err!("SPEF line {number}: {e}"))?;
                if mapped.insert(reference, name).is_some() {
                    bail!("SPEF line {number}: *{reference} is mapped twice");
                }
            }
            (Part::NameMap, Line::Keyword("*PORTS")) => part = Part::Ports,
            (Part::Ports, Line::Entry(reference, "I")) if mapped.contains_key(&reference) => {}
            (Part::NameMap | Part::Ports | Part::Ended, Line::Net(reference, total)) => {
                let name = mapped.get(&reference).ok_or_else(|| err!("SPEF line {number}: *{reference} is not in the name map"))?;
                nets.push(ReadNet { name: name.clone(), total: total * FF, conns: Vec::new(), caps: Vec::new(), resistors: Vec::new() });
                part = Part::Net;
            }
            (Part::Net, Line::Keyword("*CONN")) => part = Part::Conn,
            (Part::Conn, Line::Conn(pin, direction, load, cell)) => {
                let conn = ReadConn { pin: name_of(pin)?, direction, load: load.map(|farad| farad * FF), cell: cell.to_string() };
                nets.last_mut().ok_or_else(misplaced)?.conns.push(conn);
            }
            (Part::Conn, Line::Keyword("*CAP")) => part = Part::Cap,
            (Part::Cap, Line::Cap(node, farad)) => {
                let cap = (name_of(node)?, farad * FF);
                nets.last_mut().ok_or_else(misplaced)?.caps.push(cap);
            }
            (Part::Cap, Line::Keyword("*RES")) => part = Part::Res,
            (Part::Res, Line::Res(a, b, ohm)) => {
                let resistor = (name_of(a)?, name_of(b)?, ohm);
                nets.last_mut().ok_or_else(misplaced)?.resistors.push(resistor);
            }
            (Part::Res, Line::Keyword("*END")) => part = Part::Ended,
            _ => return Err(misplaced()),
        }
    }
    if nets.is_empty() {
        bail!("SPEF: no *D_NET");
    }
    if part != Part::Ended {
        bail!("SPEF: the text ends before the *END of a *D_NET");
    }
    Ok(nets)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::net::rc::Graph;

    pub(crate) const LIBERTY: &str = include_str!("../lib/tt/ustrip_tt.lib");
    pub(crate) const INVERTER: &str = "sky130_fd_sc_hd__clkinv_2";
    const CAPS: [f64; 3] = [1.2345678e-15, 3.4567891e-15, 0.56789123e-15];
    const OHMS: [f64; 2] = [12.345678, 87.654321];

    /// Port `in` into inverter d, which drives inverter r through `wire`,
    /// a network of three nodes
    pub(crate) fn design(wire: &str) -> Design {
        let mut graph = Graph::default();
        for (node, farad) in ["near", "middle", "far"].into_iter().zip(CAPS) {
            graph.add_cap(node, farad).unwrap();
        }
        graph.add_resistor("near", "middle", OHMS[0]).unwrap();
        graph.add_resistor("middle", "far", OHMS[1]).unwrap();
        let network = Network { driver: 0, sinks: vec![("r".into(), 2)], graph };
        let pin = |instance: &str, pin: &str| PinRef { instance: instance.into(), pin: pin.into() };
        let inverter = |name: &str, input: Conn, output: Conn| Instance {
            name: name.into(),
            cell: INVERTER.into(),
            pins: vec![("A".into(), input), ("Y".into(), output)],
        };
        Design {
            name: "top".into(),
            inputs: vec!["in".into()],
            instances: vec![inverter("d", Conn::Net("in".into()), Conn::Net(wire.into())), inverter("r", Conn::Net(wire.into()), Conn::Open)],
            wires: vec![WireNet { name: wire.into(), network, driver: pin("d", "Y"), sinks: vec![pin("r", "A")] }],
        }
    }

    pub(crate) fn header() -> Header {
        Header { design: "top".into(), program: "ustrip".into(), version: "0.1.0".into(), date: "unit test".into() }
    }

    /// The error of a design, which must fail and name `wanted`
    fn fails(design: &Design, wanted: &str) {
        let error = write(&header(), design, LIBERTY).unwrap_err().0;
        assert!(error.contains(wanted), "{wanted}: {error}");
    }

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-6 * b.abs()
    }

    #[test]
    fn names_escape_for_each_file() {
        assert_eq!(canonical("clk\\[0\\]").unwrap(), "clk[0]");
        assert_eq!(escape("clk\\[0\\]").unwrap(), "clk\\[0\\]");
        assert_eq!(escape("a.b").unwrap(), "a\\.b");
        assert_eq!(escape("n_1").unwrap(), "n_1");
        assert_eq!(verilog_name("a.b").unwrap(), "\\a.b ");
        assert_eq!(verilog_name("n_1$").unwrap(), "n_1$");
        assert_eq!(verilog_name("1n").unwrap(), "\\1n ");
        assert_eq!(verilog_name("wire").unwrap(), "\\wire ");
        for bad in ["a b", "x\\", "\u{b5}m", "a\tb"] {
            let error = escape(bad).unwrap_err().0;
            assert!(error.contains(&format!("'{bad}'")), "{error}");
        }
        assert!(verilog_name("").unwrap_err().0.contains("empty name"));
    }

    #[test]
    fn colliding_or_repeated_names_fail() {
        let mut names = Names::default();
        names.add("clk[0]").unwrap();
        let error = names.add("clk\\[0\\]").unwrap_err().0;
        assert!(error.contains("clk[0] and clk\\[0\\] collide"), "{error}");
        assert!(names.add("clk[0]").unwrap_err().0.contains("given twice"));

        let mut design = design("clk[0]");
        design.inputs.push("clk\\[0\\]".into());
        fails(&design, "names clk\\[0\\] and clk[0] collide");
        fails(&self::design("a b"), "wire a b: name 'a b'");
    }

    #[test]
    fn an_escaped_net_reads_back_by_its_name() {
        let text = write(&header(), &design("a.b"), LIBERTY).unwrap();
        assert!(text.contains("\n*2 a\\.b\n"), "{text}");
        assert_eq!(read(&text).unwrap()[0].name, "a.b");
    }

    #[test]
    fn three_nodes_read_back() {
        let text = write(&header(), &design("w"), LIBERTY).unwrap();
        let nets = read(&text).unwrap();
        assert_eq!(nets.len(), 1);
        let net = &nets[0];
        assert_eq!(net.name, "w");
        assert!(near(net.total, CAPS.iter().sum()), "{}", net.total);

        let pin = liberty::pin_attribute(LIBERTY, INVERTER, "A", "capacitance").unwrap() * PF;
        assert_eq!(net.conns.len(), 2);
        assert_eq!((net.conns[0].pin.as_str(), net.conns[0].direction, net.conns[0].load), ("d:Y", Direction::Output, None));
        assert_eq!((net.conns[1].pin.as_str(), net.conns[1].direction), ("r:A", Direction::Input));
        assert!(near(net.conns[1].load.unwrap(), pin));
        assert!(net.conns.iter().all(|conn| conn.cell == INVERTER));

        let nodes: Vec<&str> = net.caps.iter().map(|(node, _)| node.as_str()).collect();
        assert_eq!(nodes, ["d:Y", "w:1", "r:A"]);
        assert!(net.caps.iter().zip(CAPS).all(|((_, read), written)| near(*read, written)), "{:?}", net.caps);
        let ends: Vec<(&str, &str)> = net.resistors.iter().map(|(a, b, _)| (a.as_str(), b.as_str())).collect();
        assert_eq!(ends, [("d:Y", "w:1"), ("w:1", "r:A")]);
        assert!(net.resistors.iter().zip(OHMS).all(|((_, _, read), written)| near(*read, written)), "{:?}", net.resistors);
    }

    #[test]
    fn decimals_keep_nine_digits() {
        for value in [1.23456789e-6, 0.000123456789, 7.0, 987654321.0, 1234567890123.0] {
            let text = decimal(value);
            assert!(!text.contains('e') && near(text.parse().unwrap(), value), "{value}: {text}");
        }
        assert_eq!(decimal(0.0), "0");
        assert_eq!(decimal(2.5), "2.5");
    }

    #[test]
    fn bad_values_and_nodes_fail_by_net() {
        let with = |change: fn(&mut Design)| {
            let mut design = design("w");
            change(&mut design);
            design
        };
        fails(&with(|d| d.wires[0].network.graph.caps[1] = -1e-15), "wire w: capacitance -0.000000000000001 F at node middle");
        fails(&with(|d| d.wires[0].network.graph.caps[1] = f64::INFINITY), "wire w: capacitance inf F");
        fails(&with(|d| d.wires[0].network.graph.resistors[1].2 = f64::NAN), "wire w: resistor middle to far of NaN ohm");
        fails(&with(|d| d.wires[0].network.sinks[0].1 = 0), "wire w: node near is both the driver and a sink");
        fails(
            &with(|d| {
                let mut second = d.instances[1].clone();
                second.name = "r2".into();
                d.instances.push(second);
                d.wires[0].sinks.push(PinRef { instance: "r2".into(), pin: "A".into() });
                d.wires[0].network.sinks.push(("r2".into(), 2));
            }),
            "wire w: two sinks on node far",
        );
    }

    #[test]
    fn wrong_pins_and_connections_fail_by_net_or_instance() {
        let with = |change: fn(&mut Design)| {
            let mut design = design("w");
            change(&mut design);
            design
        };
        fails(
            &with(|d| {
                d.wires[0].sinks.clear();
                d.wires[0].network.sinks.clear();
            }),
            "wire w: no sink",
        );
        fails(&with(|d| d.wires[0].network.sinks.clear()), "wire w: 1 sinks, where its network has 0");
        fails(
            &with(|d| {
                d.instances[1].pins[0].0 = "Z".into();
                d.wires[0].sinks[0].pin = "Z".into();
            }),
            "wire w: sink r:Z: sky130_fd_sc_hd__clkinv_2: no pin Z in the Liberty",
        );
        fails(&with(|d| d.instances[1].pins[0].0 = "Z".into()), "wire w: sink r:A: the instance does not connect the pin to the wire");
        fails(&with(|d| d.wires[0].driver.pin = "A".into()), "wire w: driver d:A is an input of sky130_fd_sc_hd__clkinv_2");
        fails(&with(|d| d.wires[0].sinks[0].instance = "q".into()), "wire w: sink q:A: no such instance");
        fails(&with(|d| d.instances[1].pins[1].1 = Conn::Net("w".into())), "instance r: pin Y is on wire w, which does not list it");
        fails(&with(|d| d.instances[1].pins[1].1 = Conn::Net("in".into())), "instance r: output Y drives the input in");
        fails(&with(|d| d.instances[1].pins[1].1 = Conn::Net("x".into())), "instance r: pin Y is on x, which is neither");
        fails(&with(|d| d.instances[1].cell = "nokit_inv".into()), "wire w: sink r:A: no cell nokit_inv in the Liberty");
        fails(&with(|d| d.wires.clear()), "design top: no wire");
    }

    #[test]
    fn garbled_spef_fails_with_its_line() {
        let text = write(&header(), &design("w"), LIBERTY).unwrap();
        let fails = |from: &str, to: &str, wanted: &str| {
            assert!(text.contains(from), "{from}");
            let error = read(&text.replacen(from, to, 1)).unwrap_err().0;
            assert!(error.contains(wanted), "{wanted}: {error}");
        };
        fails("*C_UNIT 1 FF", "*C_UNIT 1 PF", "SPEF line 12: *C_UNIT 1 PF, where *C_UNIT 1 FF is read");
        fails("*R_UNIT 1 OHM\n", "", "no *R_UNIT line before the name map");
        fails("*DIVIDER /", "*DIVIDER .", "line 8");
        fails("2 *2:1 3.4567891", "2 *2:1 3.45x", "SPEF line 31 can't be read: '2 *2:1 3.45x'");
        fails("*VENDOR \"USTRIP\"", "*VENDOR_NAME \"USTRIP\"", "SPEF line 4 is no header line that we write");
        fails("*PORTS", "*FOO bar", "SPEF line 22 is out of place");
        fails("*END\n", "", "ends before the *END");
        fails("*CAP\n", "", "SPEF line 29 is out of place");
        fails("1 *3:Y *2:1", "1 *9:Y *2:1", "SPEF line 34: *9 is not in the name map");
        fails("*1 in\n", "*1 in\n*1 out\n", "SPEF line 18: *1 is mapped twice");
    }
}
