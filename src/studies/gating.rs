use crate::units::NS;
use crate::{bail, err, Result};

use super::mapping::Netlist;
use super::path::{run_sta, TimingSetup};

/// The clock gate and its pins as the Liberty names them.
pub const GATE_CELL: &str = "sky130_fd_sc_hd__dlclkp_2";
pub const GATE_ENABLE: &str = "GATE";
pub const GATE_CLOCK: &str = "CLK";

/// Largest difference, in ns, between a slack and the times it is made of,
/// for a report printed with five digits.
const ROUNDING: f64 = 2e-5;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Check {
    Setup,
    Hold,
}

impl std::fmt::Display for Check {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(if *self == Check::Setup { "setup" } else { "hold" })
    }
}

/// One clock-gating check of OpenSTA at the enable of a gate, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct GatingCheck {
    pub instance: String,
    pub check: Check,
    pub startpoint: String,
    pub clock: String,
    /// library setup or hold time
    pub margin: f64,
    pub arrival: f64,
    pub required: f64,
    pub slack: f64,
}

// OpenSTA report

/// One row of the path table: its numbers, edge mark and description.
struct Row<'a> {
    numbers: Vec<f64>,
    edge: Option<char>,
    description: &'a str,
}

fn row(line: &str) -> Result<Row<'_>> {
    let mut rest = line.trim();
    let mut numbers = Vec::new();
    while let Some(word) = rest.split_whitespace().next() {
        let Ok(value) = word.parse::<f64>() else { break };
        if !value.is_finite() {
            bail!("OpenSTA report: '{word}' is not a number in: {}", line.trim());
        }
        numbers.push(value);
        rest = rest[word.len()..].trim_start();
    }
    let mut edge = None;
    if let Some(mark) = rest.strip_prefix("^ ").map(|r| ('^', r)).or_else(|| rest.strip_prefix("v ").map(|r| ('v', r))) {
        edge = Some(mark.0);
        rest = mark.1.trim_start();
    }
    if numbers.is_empty() || numbers.len() > 2 || rest.is_empty() {
        bail!("OpenSTA report: unparsed line: {}", line.trim());
    }
    Ok(Row { numbers, edge, description: rest })
}

/// Rows of a path other than cell pins and the check itself.
fn timing_step(description: &str) -> bool {
    let clock_edge = description
        .strip_prefix("clock ")
        .is_some_and(|rest| rest.ends_with(" (rise edge)") || rest.ends_with(" (fall edge)"));
    let port = description.split_once(' ').is_some_and(|(name, kind)| !name.is_empty() && (kind == "(in)" || kind == "(out)"));
    clock_edge
        || port
        || ["clock network delay (ideal)", "clock network delay (propagated)", "clock reconvergence pessimism", "input external delay"].contains(&description)
}

/// `instance/pin (cell)` of a path row.
fn pin_of(description: &str) -> Option<(&str, &str, &str)> {
    let (name, cell) = description.split_once(' ')?;
    let cell = cell.strip_prefix('(')?.strip_suffix(')')?;
    let (instance, pin) = name.rsplit_once('/')?;
    Some((instance, pin, cell))
}

fn read_path(lines: &[&str]) -> Result<GatingCheck> {
    let field = |name: &str| -> Result<&str> {
        lines.iter().find_map(|l| l.trim().strip_prefix(name)).map(str::trim).ok_or_else(|| err!("OpenSTA report: a path has no {name} line"))
    };
    let startpoint = field("Startpoint:")?.split_whitespace().next().unwrap_or_default().to_string();
    let endpoint = field("Endpoint:")?;
    let (instance, reason) = endpoint.split_once(' ').ok_or_else(|| err!("OpenSTA report: unparsed endpoint: {endpoint}"))?;
    let clock = reason
        .strip_prefix("(rising clock gating-check end-point clocked by ")
        .and_then(|r| r.strip_suffix(')'))
        .ok_or_else(|| err!("OpenSTA report: the path to {instance} is not a rising-edge clock-gating check: {endpoint}"))?;
    let check = match field("Path Type:")? {
        "max" => Check::Setup,
        "min" => Check::Hold,
        other => bail!("OpenSTA report: path type '{other}' is neither max nor min"),
    };
    let header = lines
        .iter()
        .position(|l| l.split_whitespace().collect::<Vec<_>>() == ["Delay", "Time", "Description"])
        .ok_or_else(|| err!("OpenSTA report: no Delay, Time, Description header"))?;
    for line in &lines[..header] {
        let trimmed = line.trim();
        if !trimmed.is_empty() && !["Startpoint:", "Endpoint:", "Path Group:", "Path Type:"].iter().any(|f| trimmed.starts_with(f)) {
            bail!("OpenSTA report: unparsed line: {trimmed}");
        }
    }

    let mut margin = None;
    let mut arrival = None;
    let mut required = None;
    let mut slack = None;
    let mut last_pin = None;
    let mut enable = None;
    let mut clock_pin = None;
    for line in &lines[header + 1..] {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.chars().all(|c| c == '-') {
            continue;
        }
        let row = row(line)?;
        let value = *row.numbers.last().unwrap();
        let wanted_margin = if check == Check::Setup { "library setup time" } else { "library hold time" };
        match row.description {
            "data arrival time" if arrival.is_none() => {
                arrival = Some(value);
                enable = last_pin.take();
            }
            "data required time" if required.is_none() => {
                required = Some(value);
                clock_pin = last_pin.take();
            }
            "data arrival time" | "data required time" => {}
            "slack (MET)" | "slack (VIOLATED)" => slack = Some(value),
            "library setup time" | "library hold time" if row.description != wanted_margin => {
                bail!("OpenSTA report: a {} path to {instance} holds a {}", if check == Check::Setup { "max" } else { "min" }, row.description)
            }
            "library setup time" | "library hold time" => margin = Some(row.numbers[0]),
            description => {
                if let Some((pin_instance, pin, cell)) = pin_of(description) {
                    last_pin = Some((pin_instance, pin, cell, row.edge));
                } else if !timing_step(description) {
                    bail!("OpenSTA report: unparsed line: {trimmed}");
                }
            }
        }
    }

    let missing = |what: &str| err!("OpenSTA report: the {check} check at {instance} has no {what}");
    let arrival = arrival.ok_or_else(|| missing("data arrival time"))?;
    let required = required.ok_or_else(|| missing("data required time"))?;
    let slack = slack.ok_or_else(|| missing("slack"))?;
    let margin = margin.ok_or_else(|| missing("library setup or hold time"))?;
    if enable.map(|(i, p, c, _)| (i, p, c)) != Some((instance, GATE_ENABLE, GATE_CELL)) {
        bail!("OpenSTA report: the {check} check at {instance} does not end on {instance}/{GATE_ENABLE} of a {GATE_CELL}");
    }
    if clock_pin != Some((instance, GATE_CLOCK, GATE_CELL, Some('^'))) {
        bail!("OpenSTA report: the {check} check at {instance} is not taken at a rising {instance}/{GATE_CLOCK}");
    }
    let expected_slack = if check == Check::Setup { required - arrival } else { arrival - required };
    if (slack - expected_slack).abs() > ROUNDING {
        bail!("OpenSTA report: the {check} slack {slack} at {instance} is not the difference of {required} required and {arrival} arriving");
    }
    Ok(GatingCheck {
        instance: instance.to_string(),
        check,
        startpoint,
        clock: clock.to_string(),
        margin: margin * NS,
        arrival: arrival * NS,
        required: required * NS,
        slack: slack * NS,
    })
}

/// Reads the clock-gating checks of `report_checks -format full`, in ns.
/// Every path of the report must be one.
pub fn read_report(text: &str) -> Result<Vec<GatingCheck>> {
    let lines: Vec<&str> = text.lines().collect();
    let time_unit = lines.iter().find_map(|l| l.trim().strip_prefix("time ")).map(str::trim);
    if time_unit != Some("1ns") {
        bail!("OpenSTA report: time unit is {}, not 1ns", time_unit.unwrap_or("missing"));
    }
    if lines.iter().any(|l| l.contains("No paths found")) {
        bail!("OpenSTA found no clock-gating check");
    }
    let starts: Vec<usize> = lines.iter().enumerate().filter(|(_, l)| l.starts_with("Startpoint:")).map(|(k, _)| k).collect();
    let Some(&first) = starts.first() else { bail!("OpenSTA report holds no clock-gating check") };

    // only units before the first path
    const UNITS: [&str; 7] = ["time", "capacitance", "resistance", "voltage", "current", "power", "distance"];
    for line in &lines[..first] {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words.is_empty() && !(words.len() == 2 && UNITS.contains(&words[0])) {
            bail!("OpenSTA report: unparsed line: {}", line.trim());
        }
    }

    let ends = starts.iter().skip(1).copied().chain([lines.len()]);
    starts.iter().zip(ends).map(|(&start, end)| read_path(&lines[start..end])).collect()
}

/// The instances of the clock gate in a netlist.
pub fn gate_instances(netlist: &Netlist) -> Vec<String> {
    netlist.instances.iter().filter(|i| i.cell == GATE_CELL).map(|i| i.name.clone()).collect()
}

/// Every gate must have exactly one setup and one hold check, and every
/// check must lie on one of them.
pub fn check_gates(checks: &[GatingCheck], gates: &[String]) -> Result<()> {
    if gates.is_empty() {
        bail!("the netlist holds no {GATE_CELL}");
    }
    let mut problems = Vec::new();
    for check in checks.iter().filter(|c| !gates.contains(&c.instance)) {
        problems.push(format!("a {} check lies on {}, which is no {GATE_CELL} of the netlist", check.check, check.instance));
    }
    for gate in gates {
        for kind in [Check::Setup, Check::Hold] {
            let found = checks.iter().filter(|c| &c.instance == gate && c.check == kind).count();
            if found != 1 {
                problems.push(format!("{gate} has {found} clock-gating {kind} checks, not one"));
            }
        }
    }
    if problems.is_empty() { Ok(()) } else { bail!("{}", problems.join("\n")) }
}

/// Runs OpenSTA on the mapped netlist and reads the clock-gating checks at
/// the given gates, with the report as OpenSTA printed it.
pub fn gating_checks(setup: &TimingSetup, gates: &[String]) -> Result<(Vec<GatingCheck>, String)> {
    if gates.is_empty() {
        bail!("the netlist {} holds no {GATE_CELL}", setup.netlist.display());
    }
    let stdout = run_sta(setup, &[("USTRIP_GATE_CELL", GATE_CELL), ("USTRIP_GATE_ENABLE", GATE_ENABLE)])?;
    let checks = read_report(&stdout)?;
    check_gates(&checks, gates)?;
    Ok((checks, stdout))
}

#[cfg(test)]
mod tests {
    use super::*;

    const UNITS: &str = " time 1ns
 capacitance 1pF
 resistance 1ohm
 voltage 1v
 current 1A
 power 1W
 distance 1m
";

    // made-up times
    const SETUP: &str = "Startpoint: load (input port clocked by core_clock)
Endpoint: g1 (rising clock gating-check end-point clocked by core_clock)
Path Group: core_clock
Path Type: max

     Delay       Time   Description
---------------------------------------------------------------
   0.00000    0.00000   clock core_clock (rise edge)
   0.00000    0.00000   clock network delay (ideal)
   0.00000    0.00000 v input external delay
   0.00000    0.00000 v load (in)
   0.02000    0.02000 v g1/GATE (sky130_fd_sc_hd__dlclkp_2)
              0.02000   data arrival time

  10.00000   10.00000   clock core_clock (rise edge)
   0.00000   10.00000   clock network delay (ideal)
   0.00000   10.00000   clock reconvergence pessimism
             10.00000 ^ g1/CLK (sky130_fd_sc_hd__dlclkp_2)
  -0.15000    9.85000   library setup time
              9.85000   data required time
---------------------------------------------------------------
              9.85000   data required time
             -0.02000   data arrival time
---------------------------------------------------------------
              9.83000   slack (MET)


";

    const HOLD: &str = "Startpoint: load (input port clocked by core_clock)
Endpoint: g1 (rising clock gating-check end-point clocked by core_clock)
Path Group: core_clock
Path Type: min

     Delay       Time   Description
---------------------------------------------------------------
   0.00000    0.00000   clock core_clock (rise edge)
   0.00000    0.00000   clock network delay (ideal)
   0.00000    0.00000 v input external delay
   0.00000    0.00000 v load (in)
   0.02000    0.02000 v g1/GATE (sky130_fd_sc_hd__dlclkp_2)
              0.02000   data arrival time

   0.00000    0.00000   clock core_clock (rise edge)
   0.00000    0.00000   clock network delay (ideal)
   0.00000    0.00000   clock reconvergence pessimism
              0.00000 ^ g1/CLK (sky130_fd_sc_hd__dlclkp_2)
   0.06000    0.06000   library hold time
              0.06000   data required time
---------------------------------------------------------------
              0.06000   data required time
             -0.02000   data arrival time
---------------------------------------------------------------
             -0.04000   slack (VIOLATED)


";

    fn report() -> String {
        format!("{UNITS}{SETUP}{HOLD}")
    }

    fn gates() -> Vec<String> {
        vec!["g1".to_string()]
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-18
    }

    #[test]
    fn reads_setup_and_hold_at_the_enable() {
        let checks = read_report(&report()).unwrap();
        assert_eq!(checks.len(), 2);
        let (setup, hold) = (&checks[0], &checks[1]);
        assert_eq!((setup.check, hold.check), (Check::Setup, Check::Hold));
        assert_eq!((setup.instance.as_str(), setup.startpoint.as_str(), setup.clock.as_str()), ("g1", "load", "core_clock"));
        assert!(close(setup.margin, -0.15 * NS) && close(setup.required, 9.85 * NS) && close(setup.slack, 9.83 * NS));
        assert!(close(hold.margin, 0.06 * NS) && close(hold.arrival, 0.02 * NS) && close(hold.slack, -0.04 * NS));
        check_gates(&checks, &gates()).unwrap();
    }

    #[test]
    fn a_report_with_no_gating_check_fails() {
        assert!(read_report(&format!("{UNITS}No paths found.\n")).unwrap_err().0.contains("no clock-gating check"));
        assert!(read_report(UNITS).is_err());
        assert!(read_report(SETUP).unwrap_err().0.contains("time unit"));
        let flop = SETUP.replace("(rising clock gating-check end-point clocked by core_clock)", "(rising edge-triggered flip-flop clocked by core_clock)");
        assert!(read_report(&format!("{UNITS}{flop}")).unwrap_err().0.contains("not a rising-edge clock-gating check"));
        let other_pin = SETUP.replace("g1/GATE (", "g1/CLK (");
        assert!(read_report(&format!("{UNITS}{other_pin}")).unwrap_err().0.contains("does not end on g1/GATE"));
        let other_cell = SETUP.replace("g1/GATE (sky130_fd_sc_hd__dlclkp_2)", "g1/GATE (nokit_icg)");
        assert!(read_report(&format!("{UNITS}{other_cell}")).is_err());
        let falling = SETUP.replace("^ g1/CLK", "v g1/CLK");
        assert!(read_report(&format!("{UNITS}{falling}")).unwrap_err().0.contains("not taken at a rising"));
    }

    #[test]
    fn garbled_reports_fail() {
        let cases = [
            SETUP.replace("   0.02000    0.02000 v g1/GATE", "   0.02000    0.0x000 v g1/GATE"),
            SETUP.replace("              9.83000   slack (MET)", "              9.83000"),
            SETUP.replace("  -0.15000    9.85000   library setup time", "  library setup time"),
            SETUP.replace("  -0.15000    9.85000   library setup time", "  -0.15000    9.85000   1.00000   library setup time"),
            SETUP.replace("  -0.15000    9.85000   library setup time\n", ""),
            SETUP.replace("              9.83000   slack (MET)\n", ""),
            SETUP.replace("9.83000   slack", "9.73000   slack"),
            SETUP.replace("library setup time", "library hold time"),
            SETUP.replace("Path Type: max", "Path Type: maximal"),
            SETUP.replace("Path Group: core_clock\n", "Path Group: core_clock\nnokit says hello\n"),
            SETUP.replace("     Delay       Time   Description\n", ""),
            SETUP.replace("   0.00000    0.00000   clock network delay (ideal)", "   nan    0.00000   clock network delay (ideal)"),
            SETUP.replace("   0.00000    0.00000   clock network delay (ideal)", "   0.00000    0.00000   clock network nokit (ideal)"),
        ];
        for (k, case) in cases.iter().enumerate() {
            assert!(read_report(&format!("{UNITS}{case}{HOLD}")).is_err(), "case {k} passed");
        }
        assert!(read_report(&format!("{UNITS}garbage line\n{SETUP}")).is_err());
        assert!(read_report(&report().replace(" time 1ns", " time 1ps")).is_err());
    }

    #[test]
    fn each_gate_needs_one_setup_and_one_hold() {
        let checks = read_report(&report()).unwrap();
        assert!(check_gates(&checks[..1], &gates()).unwrap_err().0.contains("0 clock-gating hold checks"));
        assert!(check_gates(&checks[1..], &gates()).unwrap_err().0.contains("0 clock-gating setup checks"));
        let twice = [checks.clone(), checks[..1].to_vec()].concat();
        assert!(check_gates(&twice, &gates()).unwrap_err().0.contains("2 clock-gating setup checks"));
        let two_gates = vec!["g1".to_string(), "g2".to_string()];
        assert!(check_gates(&checks, &two_gates).unwrap_err().0.contains("g2 has 0"));
        assert!(check_gates(&checks, &["g2".to_string()]).unwrap_err().0.contains("g1, which is no"));
        assert!(check_gates(&checks, &[]).unwrap_err().0.contains("holds no"));
    }

    #[test]
    fn a_missing_opensta_or_netlist_fails() {
        use std::path::PathBuf;

        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let mut setup = TimingSetup {
            sta: PathBuf::from("/nonexistent/sta"),
            script: root.join("tcl/gating.tcl"),
            liberty: root.join("lib/tt/ustrip_tt.lib"),
            netlist: root.join("tests/cases/designs/gated_bank.v"),
            top: "gated_bank".into(),
            clock: "clk".into(),
            clock_slew: 0.1 * NS,
            input_slew: 0.1 * NS,
            log: root.join("target/test-runs/gating-missing/sta.log"),
        };
        assert!(gating_checks(&setup, &gates()).unwrap_err().0.contains("can't start"));
        setup.netlist = root.join("target/test-runs/gating-missing/nokit.v");
        assert!(gating_checks(&setup, &gates()).unwrap_err().0.contains("does not exist"));
    }
}
