use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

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
    pub top: String,
    pub netlist: PathBuf,
    pub log: PathBuf,
}

impl MapSetup {
    pub fn new(liberty: &Path, design: &Path, top: &str, out_dir: &Path) -> MapSetup {
        MapSetup {
            yosys: PathBuf::from(std::env::var("USTRIP_YOSYS").unwrap_or_else(|_| "yosys".into())),
            script: PathBuf::from("tcl/map_design.tcl"),
            liberty: liberty.to_path_buf(),
            design: design.to_path_buf(),
            top: top.to_string(),
            netlist: out_dir.join(format!("{top}.v")),
            log: out_dir.join(format!("{top}_yosys.log")),
        }
    }
}

/// Maps the design with Yosys and returns the count of each cell.
pub fn map_design(setup: &MapSetup) -> Result<BTreeMap<String, usize>> {
    for (what, path) in [("Liberty", &setup.liberty), ("design", &setup.design), ("Yosys script", &setup.script)] {
        if !path.is_file() {
            bail!("the {what} {} does not exist", path.display());
        }
    }
    let library = liberty_cells(&std::fs::read_to_string(&setup.liberty)?).map_err(|e| err!("{}: {e}", setup.liberty.display()))?;
    if let Some(folder) = setup.netlist.parent() {
        std::fs::create_dir_all(folder)?;
    }
    let _ = std::fs::remove_file(&setup.netlist);
    let _ = std::fs::remove_file(&setup.log);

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
    mapped_cells(&netlist, &library)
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
    }
}
