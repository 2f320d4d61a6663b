use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use serde::Deserialize;

use crate::{bail, err, Result};

/// Names of the cell groups of a Liberty text.
pub fn liberty_cells(text: &str) -> Result<Vec<String>> {
    let text = strip_block_comments(text);
    let mut cells = Vec::new();
    let mut rest = text.as_str();
    while let Some(found) = rest.find("cell") {
        let before = rest[..found].chars().next_back();
        let after = rest[found + 4..].trim_start();
        rest = &rest[found + 4..];
        if before.is_some_and(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        let Some(inside) = after.strip_prefix('(') else { continue };
        let close = inside.find(')').ok_or_else(|| err!("Liberty: a cell group name is not closed"))?;
        let name = inside[..close].trim().trim_matches('"');
        if !inside[close + 1..].trim_start().starts_with('{') {
            continue;
        }
        if name.is_empty() {
            bail!("Liberty: a cell group has no name");
        }
        cells.push(name.to_string());
    }
    if cells.is_empty() {
        bail!("the Liberty has no cell groups");
    }
    Ok(cells)
}

fn strip_block_comments(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    let mut rest = text;
    while let Some(start) = rest.find("/*") {
        out.push_str(&rest[..start]);
        match rest[start + 2..].find("*/") {
            Some(end) => rest = &rest[start + 2 + end + 2..],
            None => return out,
        }
    }
    out.push_str(rest);
    out
}

// Netlist

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    /// pin name to net, one bit each
    pub pins: BTreeMap<String, String>,
}

/// A flat gate-level module as Yosys writes it with `-noexpr`. Bits that an
/// `assign` joins are one net, named by one of its bits.
#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub module: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Netlist {
    pub fn instance(&self, name: &str) -> Result<&Instance> {
        self.instances.iter().find(|i| i.name == name).ok_or_else(|| err!("the netlist has no instance {name}"))
    }

    /// Every (instance, pin) on a net.
    pub fn pins_on<'a>(&'a self, net: &'a str) -> impl Iterator<Item = (&'a Instance, &'a str)> + 'a {
        self.instances
            .iter()
            .flat_map(move |i| i.pins.iter().filter(move |(_, n)| n.as_str() == net).map(move |(p, _)| (i, p.as_str())))
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Number(String),
    Symbol(char),
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut out = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c.is_whitespace() {
            i += 1;
        } else if c == '/' && chars.get(i + 1) == Some(&'/') {
            while i < chars.len() && chars[i] != '\n' {
                i += 1;
            }
        } else if c == '/' && chars.get(i + 1) == Some(&'*') {
            let rest: String = chars[i + 2..].iter().collect();
            let end = rest.find("*/").ok_or_else(|| err!("netlist: a comment is not closed"))?;
            i += 2 + rest[..end].chars().count() + 2;
        } else if c == '\\' {
            // escaped identifier, ended by white space
            let start = i + 1;
            while i < chars.len() && !chars[i].is_whitespace() {
                i += 1;
            }
            out.push(Token::Word(chars[start..i].iter().collect()));
        } else if c.is_ascii_alphabetic() || c == '_' || c == '$' {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_' || chars[i] == '$') {
                i += 1;
            }
            out.push(Token::Word(chars[start..i].iter().collect()));
        } else if c.is_ascii_digit() || c == '\'' {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '\'' || chars[i] == '_') {
                i += 1;
            }
            out.push(Token::Number(chars[start..i].iter().collect()));
        } else if "()[]{},;.=:#".contains(c) {
            out.push(Token::Symbol(c));
            i += 1;
        } else {
            bail!("netlist: unexpected character '{c}'");
        }
    }
    Ok(out)
}

struct Reader {
    tokens: Vec<Token>,
    at: usize,
}

impl Reader {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at)
    }

    fn next(&mut self) -> Result<Token> {
        let token = self.tokens.get(self.at).cloned().ok_or_else(|| err!("netlist ends inside a statement"))?;
        self.at += 1;
        Ok(token)
    }

    fn word(&mut self) -> Result<String> {
        match self.next()? {
            Token::Word(w) => Ok(w),
            other => bail!("netlist: expected a name, found {other:?}"),
        }
    }

    fn number(&mut self) -> Result<i64> {
        match self.next()? {
            Token::Number(n) => n.parse().map_err(|_| err!("netlist: '{n}' is not an index")),
            other => bail!("netlist: expected an index, found {other:?}"),
        }
    }

    fn symbol(&mut self, wanted: char) -> Result<()> {
        match self.next()? {
            Token::Symbol(c) if c == wanted => Ok(()),
            other => bail!("netlist: expected '{wanted}', found {other:?}"),
        }
    }

    fn is_symbol(&self, wanted: char) -> bool {
        self.peek() == Some(&Token::Symbol(wanted))
    }

    fn range(&mut self) -> Result<(i64, i64)> {
        self.symbol('[')?;
        let first = self.number()?;
        let last = if self.is_symbol(':') {
            self.symbol(':')?;
            self.number()?
        } else {
            first
        };
        self.symbol(']')?;
        Ok((first, last))
    }
}

fn span((first, last): (i64, i64)) -> Vec<i64> {
    if first >= last { (last..=first).rev().collect() } else { (first..=last).collect() }
}

fn constant_bits(text: &str) -> Result<Vec<String>> {
    let (width, value) = text.split_once('\'').ok_or_else(|| err!("netlist: '{text}' is not a sized constant"))?;
    let width: usize = width.parse().map_err(|_| err!("netlist: constant '{text}' has no width"))?;
    let (base, digits) = value.split_at(1);
    let radix = match base {
        "b" => 2,
        "h" => 16,
        "d" => 10,
        _ => bail!("netlist: constant '{text}' has an unknown base"),
    };
    let number = u128::from_str_radix(&digits.replace('_', ""), radix).map_err(|_| err!("netlist: constant '{text}' holds x, z or garbage"))?;
    Ok((0..width).rev().map(|k| if number >> k & 1 == 1 { "1'b1".to_string() } else { "1'b0".to_string() }).collect())
}

/// Bits of an expression, most significant first.
fn bits(reader: &mut Reader, widths: &BTreeMap<String, Option<(i64, i64)>>) -> Result<Vec<String>> {
    match reader.next()? {
        Token::Symbol('{') => {
            let mut out = bits(reader, widths)?;
            while reader.is_symbol(',') {
                reader.symbol(',')?;
                out.extend(bits(reader, widths)?);
            }
            reader.symbol('}')?;
            Ok(out)
        }
        Token::Number(n) => constant_bits(&n),
        Token::Word(name) => {
            let declared = *widths.get(&name).ok_or_else(|| err!("netlist: {name} is not declared"))?;
            let Some(whole) = declared else {
                if reader.is_symbol('[') {
                    bail!("netlist: {name} is one bit and has no index");
                }
                return Ok(vec![name]);
            };
            let part = if reader.is_symbol('[') { reader.range()? } else { whole };
            let allowed = span(whole);
            span(part)
                .into_iter()
                .map(|k| if allowed.contains(&k) { Ok(format!("{name}[{k}]")) } else { Err(err!("netlist: {name}[{k}] is out of range")) })
                .collect()
        }
        other => bail!("netlist: expected a net, found {other:?}"),
    }
}

/// Union-find over bit names, each class named by its least name among
/// those not made up by Yosys (a leading '_'), else its least name.
#[derive(Default)]
struct Aliases {
    parent: BTreeMap<String, String>,
}

impl Aliases {
    fn root(&mut self, name: &str) -> String {
        let mut current = name.to_string();
        while let Some(up) = self.parent.get(&current) {
            if up == &current {
                break;
            }
            current = up.clone();
        }
        current
    }

    fn join(&mut self, a: &str, b: &str) {
        let (ra, rb) = (self.root(a), self.root(b));
        if ra == rb {
            return;
        }
        let key = |n: &str| (n.starts_with('_'), n.to_string());
        let (keep, drop) = if key(&ra) <= key(&rb) { (ra, rb) } else { (rb, ra) };
        self.parent.insert(drop, keep.clone());
        self.parent.entry(keep.clone()).or_insert(keep);
    }
}

pub fn read_netlist(text: &str) -> Result<Netlist> {
    let mut reader = Reader { tokens: tokens(text)?, at: 0 };
    let mut module = None;
    let mut ports = Vec::new();
    let mut widths: BTreeMap<String, Option<(i64, i64)>> = BTreeMap::new();
    let mut raw_instances = Vec::new();
    let mut aliases = Aliases::default();
    let mut ended = false;

    while let Some(token) = reader.peek().cloned() {
        let Token::Word(word) = token else { bail!("netlist: statement starts with {token:?}") };
        if ended {
            bail!("netlist: more than one module ({word} after endmodule)");
        }
        match word.as_str() {
            "module" => {
                reader.next()?;
                module = Some(reader.word()?);
                if reader.is_symbol('(') {
                    reader.symbol('(')?;
                    while !reader.is_symbol(')') {
                        ports.push(reader.word()?);
                        if reader.is_symbol(',') {
                            reader.symbol(',')?;
                        }
                    }
                    reader.symbol(')')?;
                }
                reader.symbol(';')?;
            }
            "input" | "output" | "inout" | "wire" => {
                reader.next()?;
                let range = if reader.is_symbol('[') { Some(reader.range()?) } else { None };
                loop {
                    let name = reader.word()?;
                    if let Some(old) = widths.insert(name.clone(), range) {
                        if old != range {
                            bail!("netlist: {name} is declared with two widths");
                        }
                    }
                    if reader.is_symbol(',') {
                        reader.symbol(',')?;
                    } else {
                        break;
                    }
                }
                reader.symbol(';')?;
            }
            "assign" => {
                reader.next()?;
                let left = bits(&mut reader, &widths)?;
                reader.symbol('=')?;
                let right = bits(&mut reader, &widths)?;
                reader.symbol(';')?;
                if left.len() != right.len() {
                    bail!("netlist: an assign joins {} bits to {}", left.len(), right.len());
                }
                for (a, b) in left.iter().zip(&right) {
                    aliases.join(a, b);
                }
            }
            "endmodule" => {
                reader.next()?;
                ended = true;
            }
            "always" | "initial" | "reg" | "function" | "task" | "generate" | "parameter" | "localparam" => {
                bail!("netlist: '{word}' has no place in a mapped netlist")
            }
            _ => {
                let cell = reader.word()?;
                let name = reader.word()?;
                reader.symbol('(')?;
                let mut pins = BTreeMap::new();
                while !reader.is_symbol(')') {
                    reader.symbol('.').map_err(|_| err!("netlist: instance {name} connects a pin by position"))?;
                    let pin = reader.word()?;
                    reader.symbol('(')?;
                    let net = if reader.is_symbol(')') { Vec::new() } else { bits(&mut reader, &widths)? };
                    reader.symbol(')')?;
                    if net.len() > 1 {
                        bail!("netlist: instance {name} pin {pin} takes {} bits", net.len());
                    }
                    if let Some(bit) = net.into_iter().next() {
                        if pins.insert(pin.clone(), bit).is_some() {
                            bail!("netlist: instance {name} connects pin {pin} twice");
                        }
                    }
                    if reader.is_symbol(',') {
                        reader.symbol(',')?;
                    }
                }
                reader.symbol(')')?;
                reader.symbol(';')?;
                raw_instances.push(Instance { name, cell, pins });
            }
        }
    }

    let module = module.ok_or_else(|| err!("netlist: no module"))?;
    if !ended {
        bail!("netlist: module {module} has no endmodule");
    }
    let mut instances = Vec::with_capacity(raw_instances.len());
    for mut instance in raw_instances {
        for net in instance.pins.values_mut() {
            *net = aliases.root(net);
        }
        if instances.iter().any(|i: &Instance| i.name == instance.name) {
            bail!("netlist: instance {} appears twice", instance.name);
        }
        instances.push(instance);
    }
    Ok(Netlist { module, ports, instances })
}

/// How many instances of each cell, every one of which must be a cell of
/// the library.
pub fn mapped_cells(netlist: &Netlist, library: &[String]) -> Result<BTreeMap<String, usize>> {
    if netlist.instances.is_empty() {
        bail!("the netlist of {} has no cells", netlist.module);
    }
    let mut counts = BTreeMap::new();
    let mut foreign = Vec::new();
    for instance in &netlist.instances {
        if library.contains(&instance.cell) {
            *counts.entry(instance.cell.clone()).or_insert(0) += 1;
        } else {
            foreign.push(format!("{} ({})", instance.name, instance.cell));
        }
    }
    if !foreign.is_empty() {
        bail!("the netlist holds cells that the Liberty lacks: {}", foreign.join(", "));
    }
    Ok(counts)
}

// Where each cell came from

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Origin {
    /// placed by Yosys
    Mapped,
    /// placed by name in the RTL
    Instantiated,
}

impl std::fmt::Display for Origin {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(match self {
            Origin::Mapped => "mapped",
            Origin::Instantiated => "instantiated",
        })
    }
}

/// The instances of one cell with one origin.
#[derive(Debug, Clone, PartialEq)]
pub struct CellUse {
    pub cell: String,
    pub origin: Origin,
    pub instances: Vec<String>,
}

/// Names of the cells that the RTL instantiated, from Yosys's
/// `select -list` of the flattened top, one `top/name` a line.
pub fn read_instantiated(text: &str, top: &str) -> Result<Vec<String>> {
    let mut names = Vec::new();
    for line in text.lines().map(str::trim).filter(|l| !l.is_empty()) {
        let name = line
            .strip_prefix(top)
            .and_then(|rest| rest.strip_prefix('/'))
            .filter(|name| !name.is_empty() && !name.contains(char::is_whitespace))
            .ok_or_else(|| err!("instantiated cells: unparsed line '{line}'"))?;
        if names.iter().any(|n| n == name) {
            bail!("instantiated cells: {name} is listed twice");
        }
        names.push(name.to_string());
    }
    Ok(names)
}

/// Every cell of the netlist with its instances, split by origin.
pub fn cell_uses(netlist: &Netlist, library: &[String], instantiated: &[String]) -> Result<Vec<CellUse>> {
    mapped_cells(netlist, library)?;
    if let Some(lost) = instantiated.iter().find(|name| netlist.instance(name).is_err()) {
        bail!("the RTL instantiates {lost}, which the netlist of {} lacks", netlist.module);
    }
    let mut groups: BTreeMap<(String, Origin), Vec<String>> = BTreeMap::new();
    for instance in &netlist.instances {
        let origin = if instantiated.contains(&instance.name) { Origin::Instantiated } else { Origin::Mapped };
        groups.entry((instance.cell.clone(), origin)).or_default().push(instance.name.clone());
    }
    Ok(groups.into_iter().map(|((cell, origin), instances)| CellUse { cell, origin, instances }).collect())
}

// Expected cells

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ExpectedFile {
    top: String,
    #[serde(default)]
    logic: Vec<String>,
    #[serde(rename = "cell")]
    cells: Vec<ExpectedCell>,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ExpectedCell {
    pub name: String,
    pub origin: Origin,
    pub count: usize,
}

/// What the mapped netlist of a design must hold: each listed cell in
/// exactly its count, and the logic cells that ABC may use in any number.
#[derive(Debug, Clone, PartialEq)]
pub struct Expected {
    pub top: String,
    pub logic: Vec<String>,
    pub cells: Vec<ExpectedCell>,
}

impl Expected {
    pub fn load(path: &Path) -> Result<Expected> {
        let text = std::fs::read_to_string(path).map_err(|e| err!("can't read expected cells {}: {e}", path.display()))?;
        Expected::parse(&text).map_err(|e| err!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Expected> {
        let file: ExpectedFile = toml::from_str(text).map_err(|e| err!("{e}"))?;
        if file.cells.is_empty() {
            bail!("no cell is expected");
        }
        for (k, cell) in file.cells.iter().enumerate() {
            if cell.count == 0 {
                bail!("{} is expected {} zero times", cell.name, cell.origin);
            }
            if file.cells[..k].iter().any(|c| c.name == cell.name && c.origin == cell.origin) {
                bail!("{} {} is listed twice", cell.name, cell.origin);
            }
            if cell.origin == Origin::Mapped && file.logic.contains(&cell.name) {
                bail!("{} is both counted and free logic", cell.name);
            }
        }
        Ok(Expected { top: file.top, logic: file.logic, cells: file.cells })
    }

    /// Fails with every difference between the uses and the expectation.
    pub fn check(&self, uses: &[CellUse]) -> Result<()> {
        let count = |name: &str, origin: Origin| uses.iter().find(|u| u.cell == name && u.origin == origin).map_or(0, |u| u.instances.len());
        let mut problems = Vec::new();
        for cell in &self.cells {
            let found = count(&cell.name, cell.origin);
            if found != cell.count {
                problems.push(format!("{} {}: {found} found, {} expected", cell.name, cell.origin, cell.count));
            }
        }
        for used in uses {
            let listed = self.cells.iter().any(|c| c.name == used.cell && c.origin == used.origin);
            let logic = used.origin == Origin::Mapped && self.logic.contains(&used.cell);
            if !listed && !logic {
                problems.push(format!("{} {}: {} found, none expected", used.cell, used.origin, used.instances.len()));
            }
        }
        if problems.is_empty() { Ok(()) } else { bail!("the netlist of {} is not the one expected:\n{}", self.top, problems.join("\n")) }
    }
}

// Yosys

/// Fails on any warning or error in a Yosys log, ABC's included.
pub fn yosys_problems(log: &str) -> Result<()> {
    let problems: Vec<&str> = log
        .lines()
        .map(str::trim)
        .filter(|line| {
            let lower = line.to_ascii_lowercase();
            lower.contains("warning") || lower.contains("error")
        })
        .collect();
    if problems.is_empty() {
        Ok(())
    } else {
        bail!("Yosys reported {} problem lines:\n{}", problems.len(), problems.join("\n"))
    }
}

pub struct MapSetup {
    pub yosys: PathBuf,
    pub script: PathBuf,
    pub liberty: PathBuf,
    pub design: PathBuf,
    /// the cells the netlist must hold, beside the design
    pub expected: PathBuf,
    pub top: String,
    pub netlist: PathBuf,
    pub instantiated: PathBuf,
    pub log: PathBuf,
}

impl MapSetup {
    pub fn new(liberty: &Path, design: &Path, top: &str, out_dir: &Path) -> MapSetup {
        MapSetup {
            yosys: PathBuf::from(std::env::var("USTRIP_YOSYS").unwrap_or_else(|_| "yosys".into())),
            script: PathBuf::from("tcl/map_design.tcl"),
            liberty: liberty.to_path_buf(),
            design: design.to_path_buf(),
            expected: design.with_extension("toml"),
            top: top.to_string(),
            netlist: out_dir.join(format!("{top}.v")),
            instantiated: out_dir.join(format!("{top}_instantiated.txt")),
            log: out_dir.join(format!("{top}_yosys.log")),
        }
    }
}

/// Maps the design with Yosys and returns its cells by origin, which must
/// be the ones expected.
pub fn map_design(setup: &MapSetup) -> Result<Vec<CellUse>> {
    for (what, path) in [("Liberty", &setup.liberty), ("design", &setup.design), ("expected cells", &setup.expected), ("Yosys script", &setup.script)] {
        if !path.is_file() {
            bail!("the {what} {} does not exist", path.display());
        }
    }
    let expected = Expected::load(&setup.expected)?;
    if expected.top != setup.top {
        bail!("{} describes {}, not the top {}", setup.expected.display(), expected.top, setup.top);
    }
    let library = liberty_cells(&std::fs::read_to_string(&setup.liberty)?).map_err(|e| err!("{}: {e}", setup.liberty.display()))?;
    if let Some(folder) = setup.netlist.parent() {
        std::fs::create_dir_all(folder)?;
    }
    for stale in [&setup.netlist, &setup.instantiated, &setup.log] {
        let _ = std::fs::remove_file(stale);
    }

    // abc inside Yosys hangs with a long TMPDIR
    let output = Command::new(&setup.yosys)
        .arg("-q")
        .arg("-l")
        .arg(&setup.log)
        .arg("-c")
        .arg(&setup.script)
        .env("TMPDIR", "/tmp")
        .env("USTRIP_LIBERTY", &setup.liberty)
        .env("USTRIP_DESIGN", &setup.design)
        .env("USTRIP_TOP", &setup.top)
        .env("USTRIP_NETLIST", &setup.netlist)
        .env("USTRIP_INSTANTIATED", &setup.instantiated)
        .stdin(Stdio::null())
        .output()
        .map_err(|e| err!("can't start {}: {e}", setup.yosys.display()))?;
    let log = std::fs::read_to_string(&setup.log).map_err(|e| err!("Yosys wrote no log {}: {e}", setup.log.display()))?;
    if !output.status.success() {
        let stderr = String::from_utf8_lossy(&output.stderr);
        let last = stderr.lines().chain(log.lines()).filter(|l| !l.trim().is_empty()).last().unwrap_or("");
        bail!("Yosys exited with {}: {last}", output.status);
    }
    yosys_problems(&log)?;
    yosys_problems(&String::from_utf8_lossy(&output.stderr))?;

    let text = std::fs::read_to_string(&setup.netlist).map_err(|e| err!("Yosys wrote no netlist {}: {e}", setup.netlist.display()))?;
    let netlist = read_netlist(&text).map_err(|e| err!("{}: {e}", setup.netlist.display()))?;
    if netlist.module != setup.top {
        bail!("{}: module {} is not the top {}", setup.netlist.display(), netlist.module, setup.top);
    }
    let listed = std::fs::read_to_string(&setup.instantiated).map_err(|e| err!("Yosys wrote no list of instantiated cells {}: {e}", setup.instantiated.display()))?;
    let instantiated = read_instantiated(&listed, &setup.top).map_err(|e| err!("{}: {e}", setup.instantiated.display()))?;
    let uses = cell_uses(&netlist, &library, &instantiated).map_err(|e| err!("{}: {e}", setup.netlist.display()))?;
    expected.check(&uses)?;
    Ok(uses)
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "/* Generated by Yosys */

module shift(clk, rst_n, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output [1:0] q;
  wire [1:0] q;
  wire [1:0] _0_;
  wire _1_;
  sky130_fd_sc_hd__clkinv_2 _2_ (
    .A(q[1]),
    .Y(_1_)
  );
  sky130_fd_sc_hd__dfrtp_4 _3_ (
    .CLK(clk),
    .D(_0_[0]),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_4 _4_ (
    .CLK(clk),
    .D(_0_[1]),
    .Q(q[1]),
    .RESET_B(rst_n)
  );
  assign _0_ = { q[0], _1_ };
endmodule
";

    fn library() -> Vec<String> {
        ["sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfrtp_4"].iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn reads_cells_and_joins_assigned_bits() {
        let netlist = read_netlist(NETLIST).unwrap();
        assert_eq!(netlist.module, "shift");
        assert_eq!(netlist.ports, vec!["clk", "rst_n", "q"]);
        assert_eq!(netlist.instance("_4_").unwrap().pins["D"], "q[0]");
        assert_eq!(netlist.instance("_3_").unwrap().pins["D"], netlist.instance("_2_").unwrap().pins["Y"]);
        let on_q1: Vec<(String, String)> = netlist.pins_on("q[1]").map(|(i, p)| (i.name.clone(), p.to_string())).collect();
        assert_eq!(on_q1, vec![("_2_".to_string(), "A".to_string()), ("_4_".to_string(), "Q".to_string())]);
        let counts = mapped_cells(&netlist, &library()).unwrap();
        assert_eq!(counts["sky130_fd_sc_hd__dfrtp_4"], 2);
        assert_eq!(counts["sky130_fd_sc_hd__clkinv_2"], 1);
    }

    #[test]
    fn a_cell_outside_the_library_fails() {
        let netlist = read_netlist(&NETLIST.replace("sky130_fd_sc_hd__clkinv_2 _2_", "nokit_inv _2_")).unwrap();
        let error = mapped_cells(&netlist, &library()).unwrap_err().0;
        assert!(error.contains("nokit_inv"), "{error}");
        let netlist = read_netlist(&NETLIST.replace("sky130_fd_sc_hd__clkinv_2 _2_", "\\$_NOT_ _2_")).unwrap();
        assert!(mapped_cells(&netlist, &library()).is_err());
    }

    #[test]
    fn an_empty_netlist_fails() {
        let netlist = read_netlist("module empty(a);\n  input a;\n  wire a;\nendmodule\n").unwrap();
        assert!(mapped_cells(&netlist, &library()).unwrap_err().0.contains("no cells"));
    }

    #[test]
    fn garbled_netlists_fail() {
        assert!(read_netlist("").is_err());
        assert!(read_netlist(&NETLIST.replace("endmodule", "")).is_err());
        assert!(read_netlist(&NETLIST.replace(".A(q[1]),", ".A(q[1],")).is_err());
        assert!(read_netlist(&NETLIST.replace(".A(q[1])", ".A(q[2])")).is_err());
        assert!(read_netlist(&NETLIST.replace(".A(q[1])", ".A(n9)")).is_err());
        assert!(read_netlist(&NETLIST.replace("assign _0_ = { q[0], _1_ };", "assign _0_ = q[0];")).is_err());
        assert!(read_netlist(&NETLIST.replace("assign _0_ = { q[0], _1_ };", "always @(posedge clk) q <= _0_;")).is_err());
        assert!(read_netlist(&NETLIST.replace("    .A(q[1]),\n", "    q[1],\n")).is_err());
        assert!(read_netlist(&format!("{NETLIST}{NETLIST}")).is_err());
    }

    #[test]
    fn constants_split_into_bits() {
        assert_eq!(constant_bits("3'b101").unwrap(), vec!["1'b1", "1'b0", "1'b1"]);
        assert_eq!(constant_bits("2'h2").unwrap(), vec!["1'b1", "1'b0"]);
        assert!(constant_bits("2'bx0").is_err());
    }

    #[test]
    fn liberty_cell_names_skip_comments_and_timing_groups() {
        let text = "/* by `ustrip characterize --cell (x) {` */\nlibrary (\"l\") {\n  cell (\"inv\") {\n    pin (\"Y\") { timing () { cell_rise (\"t\") { values (\"1\"); } } }\n  }\n  cell (nand) { }\n}\n";
        assert_eq!(liberty_cells(text).unwrap(), vec!["inv", "nand"]);
        assert!(liberty_cells("library (\"l\") { }").is_err());
    }

    #[test]
    fn yosys_and_abc_warnings_fail() {
        let clean = "5. Executing ABC pass.\nABC: + &nf -D 10000\nEnd of script.\n";
        assert!(yosys_problems(clean).is_ok());
        assert!(yosys_problems("ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n").is_err());
        let warned = format!("{clean}Warning: Replacing memory \\mem with list of registers.\n");
        assert!(yosys_problems(&warned).unwrap_err().0.contains("Replacing memory"));
        assert!(yosys_problems("ABC: Warning: Cell nokit_inv skipped.\n").is_err());
        assert!(yosys_problems("Warnings: 2 unique messages, 2 total\n").is_err());
        assert!(yosys_problems("ERROR: Module `\\nokit_inv' referenced in module `\\top' is not part of the design.\n").is_err());
    }

    #[test]
    fn instantiated_cells_are_told_from_mapped_ones() {
        let text = NETLIST.replace("sky130_fd_sc_hd__clkinv_2 _2_ (\n    .A(q[1]),\n    .Y(_1_)\n", "sky130_fd_sc_hd__clkbuf_4 tap (\n    .A(q[1]),\n    .X(_1_)\n");
        let netlist = read_netlist(&text).unwrap();
        let mut with_buffer = library();
        with_buffer.push("sky130_fd_sc_hd__clkbuf_4".into());
        let instantiated = read_instantiated("shift/tap\n", "shift").unwrap();
        let uses = cell_uses(&netlist, &with_buffer, &instantiated).unwrap();
        assert_eq!(uses.len(), 2, "{uses:?}");
        assert_eq!(uses[0], CellUse { cell: "sky130_fd_sc_hd__clkbuf_4".into(), origin: Origin::Instantiated, instances: vec!["tap".into()] });
        assert_eq!(uses[1], CellUse { cell: "sky130_fd_sc_hd__dfrtp_4".into(), origin: Origin::Mapped, instances: vec!["_3_".into(), "_4_".into()] });

        let uses = cell_uses(&netlist, &with_buffer, &[]).unwrap();
        assert!(uses.iter().all(|u| u.origin == Origin::Mapped));
        assert!(cell_uses(&netlist, &with_buffer, &["nokit_tap".into()]).unwrap_err().0.contains("nokit_tap, which the netlist of shift lacks"));
        assert!(cell_uses(&netlist, &library(), &instantiated).unwrap_err().0.contains("tap (sky130_fd_sc_hd__clkbuf_4)"));
    }

    #[test]
    fn garbled_lists_of_instantiated_cells_fail() {
        assert_eq!(read_instantiated("", "shift").unwrap(), Vec::<String>::new());
        assert_eq!(read_instantiated("shift/a\n\nshift/b[0].c\n", "shift").unwrap(), vec!["a", "b[0].c"]);
        for garbled in ["other/tap", "shift/", "shift/a b", "shift/a\nshift/a", "shifttap", "tap", "1 cells"] {
            assert!(read_instantiated(garbled, "shift").is_err(), "{garbled}");
        }
    }

    const EXPECTED: &str = "top = \"shift\"
logic = [\"sky130_fd_sc_hd__clkinv_2\", \"sky130_fd_sc_hd__nand2_1\"]

[[cell]]
name = \"sky130_fd_sc_hd__dfrtp_4\"
origin = \"mapped\"
count = 2

[[cell]]
name = \"sky130_fd_sc_hd__clkbuf_4\"
origin = \"instantiated\"
count = 1
";

    fn uses(flops: usize, taps: usize, inverters: usize) -> Vec<CellUse> {
        let named = |prefix: &str, count: usize| (0..count).map(|k| format!("{prefix}{k}")).collect::<Vec<_>>();
        [
            ("sky130_fd_sc_hd__dfrtp_4", Origin::Mapped, named("r", flops)),
            ("sky130_fd_sc_hd__clkbuf_4", Origin::Instantiated, named("tap", taps)),
            ("sky130_fd_sc_hd__clkinv_2", Origin::Mapped, named("u", inverters)),
        ]
        .into_iter()
        .filter(|(_, _, instances)| !instances.is_empty())
        .map(|(cell, origin, instances)| CellUse { cell: cell.into(), origin, instances })
        .collect()
    }

    #[test]
    fn expected_cells_in_exactly_their_count() {
        let expected = Expected::parse(EXPECTED).unwrap();
        expected.check(&uses(2, 1, 3)).unwrap();
        expected.check(&uses(2, 1, 0)).unwrap();
        assert!(expected.check(&uses(1, 1, 3)).unwrap_err().0.contains("sky130_fd_sc_hd__dfrtp_4 mapped: 1 found, 2 expected"));
        assert!(expected.check(&uses(3, 1, 3)).unwrap_err().0.contains("3 found, 2 expected"));
        assert!(expected.check(&uses(2, 0, 3)).unwrap_err().0.contains("sky130_fd_sc_hd__clkbuf_4 instantiated: 0 found, 1 expected"));
        assert!(expected.check(&uses(2, 2, 3)).unwrap_err().0.contains("2 found, 1 expected"));
    }

    #[test]
    fn a_missing_or_unexpected_cell_fails() {
        let expected = Expected::parse(EXPECTED).unwrap();
        assert!(expected.check(&uses(0, 1, 3)).unwrap_err().0.contains("dfrtp_4 mapped: 0 found"));

        let mut mapped_tap = uses(2, 1, 3);
        mapped_tap[1].origin = Origin::Mapped;
        let error = expected.check(&mapped_tap).unwrap_err().0;
        assert!(error.contains("clkbuf_4 instantiated: 0 found") && error.contains("clkbuf_4 mapped: 1 found, none expected"), "{error}");

        let mut placed_inverter = uses(2, 1, 3);
        placed_inverter[2].origin = Origin::Instantiated;
        assert!(expected.check(&placed_inverter).unwrap_err().0.contains("clkinv_2 instantiated: 3 found, none expected"));

        let mut latch = uses(2, 1, 3);
        latch.push(CellUse { cell: "sky130_fd_sc_hd__dlxtp_1".into(), origin: Origin::Mapped, instances: vec!["l0".into()] });
        assert!(expected.check(&latch).unwrap_err().0.contains("dlxtp_1 mapped: 1 found, none expected"));
    }

    #[test]
    fn garbled_expectations_fail() {
        assert!(Expected::parse(&EXPECTED.replace("origin = \"mapped\"", "origin = \"placed\"")).is_err());
        assert!(Expected::parse(&EXPECTED.replace("count = 2", "count = 0")).unwrap_err().0.contains("zero times"));
        assert!(Expected::parse(&EXPECTED.replace("count = 2", "count = -2")).is_err());
        assert!(Expected::parse(&EXPECTED.replace("count = 2\n", "")).is_err());
        assert!(Expected::parse(&EXPECTED.replace("top = \"shift\"\n", "")).is_err());
        assert!(Expected::parse(&EXPECTED.replace("count = 2", "count = 2\nwidth = 1")).is_err());
        assert!(Expected::parse(&EXPECTED.replace("clkbuf_4\"\norigin = \"instantiated\"", "dfrtp_4\"\norigin = \"mapped\"")).unwrap_err().0.contains("twice"));
        assert!(Expected::parse(&EXPECTED.replace("\"sky130_fd_sc_hd__nand2_1\"]", "\"sky130_fd_sc_hd__dfrtp_4\"]")).unwrap_err().0.contains("both counted and free"));
        assert!(Expected::parse("top = \"shift\"\ncell = []\n").unwrap_err().0.contains("no cell"));
        assert!(Expected::parse("").is_err());
    }

    #[test]
    fn the_designs_describe_their_own_tops() {
        for (text, top) in [(include_str!("../../tests/cases/designs/lfsr7.toml"), "lfsr7"), (include_str!("../../tests/cases/designs/gated_bank.toml"), "gated_bank")] {
            assert_eq!(Expected::parse(text).unwrap().top, top);
        }
    }

    /// A flop that Yosys maps and a buffer that the RTL places by name, on
    /// the committed library.
    #[test]
    fn an_instantiated_cell_is_reported_as_instantiated() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let out = root.join("target/test-runs/map-instantiated");
        let rtl = out.join("rtl");
        std::fs::create_dir_all(&rtl).unwrap();
        let design = rtl.join("toggle_tap.v");
        std::fs::write(
            &design,
            "module toggle_tap (input clk, input rst_n, output reg q, output tap_out);\n\
             \x20 always @(posedge clk or negedge rst_n)\n    if (!rst_n) q <= 1'b0;\n    else q <= ~q;\n\
             \x20 sky130_fd_sc_hd__clkbuf_4 tap (.A(q), .X(tap_out));\nendmodule\n",
        )
        .unwrap();
        let expected = "top = \"toggle_tap\"\nlogic = [\"sky130_fd_sc_hd__clkinv_2\", \"sky130_fd_sc_hd__nand2_1\"]\n\n\
             [[cell]]\nname = \"sky130_fd_sc_hd__dfrtp_4\"\norigin = \"mapped\"\ncount = 1\n\n\
             [[cell]]\nname = \"sky130_fd_sc_hd__clkbuf_4\"\norigin = \"instantiated\"\ncount = 1\n";
        std::fs::write(rtl.join("toggle_tap.toml"), expected).unwrap();
        let mut setup = MapSetup::new(&root.join("lib/tt/ustrip_tt.lib"), &design, "toggle_tap", &out);
        setup.script = root.join("tcl/map_design.tcl");
        let uses = map_design(&setup).unwrap();
        let tap = uses.iter().find(|u| u.cell == "sky130_fd_sc_hd__clkbuf_4").unwrap();
        assert_eq!((tap.origin, tap.instances.clone()), (Origin::Instantiated, vec!["tap".to_string()]));
        assert!(uses.iter().all(|u| u.cell != "sky130_fd_sc_hd__clkbuf_4" || u.origin == Origin::Instantiated));

        // the same run, told to expect a second flop
        std::fs::write(rtl.join("toggle_tap.toml"), expected.replace("count = 1\n\n", "count = 2\n\n")).unwrap();
        assert!(map_design(&setup).unwrap_err().0.contains("dfrtp_4 mapped: 1 found, 2 expected"));
    }

    #[test]
    fn a_missing_yosys_or_file_fails() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let out = root.join("target/test-runs/map-missing");
        std::fs::create_dir_all(&out).unwrap();
        let liberty = out.join("one_cell.lib");
        std::fs::write(&liberty, "library (\"l\") {\n  cell (\"sky130_fd_sc_hd__clkinv_2\") { }\n}\n").unwrap();
        let mut setup = MapSetup::new(&liberty, &root.join("tests/cases/designs/lfsr7.v"), "lfsr7", &out);
        setup.script = root.join("tcl/map_design.tcl");
        setup.yosys = PathBuf::from("/nonexistent/yosys");
        assert!(map_design(&setup).unwrap_err().0.contains("can't start"));
        setup.liberty = root.join("tests/cases/designs/nokit.lib");
        assert!(map_design(&setup).unwrap_err().0.contains("does not exist"));
        setup.liberty = liberty.clone();
        setup.expected = out.join("nokit.toml");
        assert!(map_design(&setup).unwrap_err().0.contains("expected cells"));
        setup.expected = root.join("tests/cases/designs/gated_bank.toml");
        assert!(map_design(&setup).unwrap_err().0.contains("describes gated_bank, not the top lfsr7"));
    }
}
