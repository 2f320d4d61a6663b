// Review cases of the clock-gate runt and the latch setup, judged against our written limits

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::Path;

use crate::cells::{Cell, Edge};
use crate::characterize::constraint::{GLITCH, PUSHOUT, REFERENCE_OFFSET};
use crate::characterize::{base_fields, netlist_ports, ramp_time, Setup};
use crate::kit::KitHeader;
use crate::liberty::constraint_table;
use crate::model::ConstraintTable;
use crate::pending::Row;
use crate::spice::{fill, load_template, Job, JobOutput, PointResults};
use crate::units::{spice_number, FF, NS, PS};
use crate::{bail, err, Result};

/// Swept offsets that each side of a written limit must hold.
pub const MIN_SIDE: usize = 3;

/// Offsets closer than this are one offset. It is far below the finest
/// step of the sweeps (1 fs) and far above the rounding of a table lookup.
const SAME_OFFSET: f64 = 1e-18;

/// ngspice passes a list value on, and prints it, with six significant
/// digits, so a sweep value must have no more.
fn six_digits(value: f64) -> f64 {
    format!("{value:.5e}").parse().unwrap_or(f64::NAN)
}

fn same_offset(printed: f64, planned: f64) -> bool {
    (printed - planned).abs() <= 1e-9 * planned.abs() + SAME_OFFSET
}

// Circuit of the study decks
const RAMP: f64 = 100.0 * PS;
const LOAD: f64 = 5.0 * FF;
const STEP: f64 = 1.0 * PS;
const CLOCK_RISE: f64 = 1.0 * NS;
const CLOCK_FALL: f64 = 3.0 * NS;
const CLOCK_STOP: f64 = 3.2 * NS;
const D_EDGE: f64 = 500.0 * PS;
const Q_JUDGED_AFTER: f64 = 5.0 * NS;

/// Keys of the cases in the pending list, where a known miss stands
pub const GATE_SETUP_KEY: &str = "miss:review-gclk-setup";
pub const GATE_HOLD_KEY: &str = "miss:review-gclk-hold";
pub const LATCH_SETUP_KEY: &str = "miss:review-latch-setup";

const GATE_DECK: &str = "gclk_runt.sp";
const LATCH_DECK: &str = "latch_setup.sp";

/// A check whose written limit a case is judged against.
#[derive(Debug, Clone, Copy)]
pub struct Check {
    pub cell: &'static str,
    pub pin: &'static str,
    pub related: &'static str,
    pub timing_type: &'static str,
    pub group: &'static str,
    pub related_edge: Edge,
    pub constrained_edge: Edge,
}

pub const GATE_SETUP: Check = Check {
    cell: "sky130_fd_sc_hd__dlclkp_2",
    pin: "GATE",
    related: "CLK",
    timing_type: "setup_rising",
    group: "fall_constraint",
    related_edge: Edge::Rise,
    constrained_edge: Edge::Fall,
};

pub const GATE_HOLD: Check = Check {
    cell: "sky130_fd_sc_hd__dlclkp_2",
    pin: "GATE",
    related: "CLK",
    timing_type: "hold_rising",
    group: "rise_constraint",
    related_edge: Edge::Rise,
    constrained_edge: Edge::Rise,
};

pub const LATCH_SETUP: Check = Check {
    cell: "sky130_fd_sc_hd__dlxtp_1",
    pin: "D",
    related: "GATE",
    timing_type: "setup_falling",
    group: "rise_constraint",
    related_edge: Edge::Fall,
    constrained_edge: Edge::Rise,
};

impl Check {
    pub fn label(&self) -> String {
        format!("{} {} {} {}", self.cell, self.pin, self.timing_type, self.group)
    }

    /// The written limit where both pins ramp for `ramp` from 0 to 100 %.
    /// Tables run over related_pin_transition, then constrained_pin_transition.
    pub fn limit(&self, liberty_text: &str, header: &KitHeader, ramp: f64) -> Result<f64> {
        let table = match constraint_table(liberty_text, self.cell, self.pin, self.related, self.timing_type, self.group)? {
            ConstraintTable::Two(table) => table,
            ConstraintTable::One(_) => bail!("{}: one axis, where a check between two pins has two", self.label()),
        };
        let related = table_slew(ramp, header, self.related_edge);
        let constrained = table_slew(ramp, header, self.constrained_edge);
        table.lookup(related, constrained).map_err(|e| err!("{}: {e}", self.label()))
    }
}

/// The table slew of a ramp `ramp` long from 0 to 100 %, which `ramp_time`
/// turns back into the ramp.
pub fn table_slew(ramp: f64, header: &KitHeader, edge: Edge) -> f64 {
    ramp / ramp_time(1.0, header, edge)
}

// Study decks

/// A SPICE number with an optional scale letter, such as `141.71p` or `5n`.
pub fn spice_value(word: &str) -> Result<f64> {
    let lower = word.to_ascii_lowercase();
    let (number, scale) = match lower.chars().last() {
        Some('f') => (&lower[..lower.len() - 1], 1e-15),
        Some('p') => (&lower[..lower.len() - 1], 1e-12),
        Some('n') => (&lower[..lower.len() - 1], 1e-9),
        Some('u') => (&lower[..lower.len() - 1], 1e-6),
        Some('m') => (&lower[..lower.len() - 1], 1e-3),
        _ => (lower.as_str(), 1.0),
    };
    match number.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value * scale),
        _ => bail!("'{word}' is not a SPICE number"),
    }
}

/// The list of a deck's `set NAME = ( ... )` line, in seconds. The list
/// must be on one line, hold distinct values and appear once.
pub fn deck_sweep(text: &str, name: &str) -> Result<Vec<f64>> {
    let mut found = Vec::new();
    for line in text.lines() {
        let Some(rest) = line.trim().strip_prefix("set ") else { continue };
        let Some((left, right)) = rest.split_once('=') else { continue };
        if left.trim() == name {
            found.push(right.trim());
        }
    }
    let list = match found.as_slice() {
        [one] => *one,
        [] => bail!("no 'set {name}' line"),
        _ => bail!("'set {name}' appears {} times", found.len()),
    };
    let inner = list
        .strip_prefix('(')
        .and_then(|l| l.strip_suffix(')'))
        .ok_or_else(|| err!("'set {name}' is not a list in parentheses on one line"))?;
    let values = inner.split_whitespace().map(spice_value).collect::<Result<Vec<f64>>>().map_err(|e| err!("set {name}: {e}"))?;
    if values.is_empty() {
        bail!("'set {name}' is empty");
    }
    if let Some(value) = values.iter().find(|v| !same_offset(six_digits(**v), **v)) {
        bail!("'set {name}' holds {value:e}, which has more than six significant digits");
    }
    let mut seen = BTreeSet::new();
    for value in &values {
        if !seen.insert(value.to_bits()) {
            bail!("'set {name}' holds {:.6} ps twice", value / PS);
        }
    }
    Ok(values)
}

fn read_study(studies: &Path, deck: &str, name: &str) -> Result<Vec<f64>> {
    let path = studies.join(deck);
    let text = std::fs::read_to_string(&path).map_err(|e| err!("can't read {}: {e}", path.display()))?;
    deck_sweep(&text, name).map_err(|e| err!("{}: {e}", path.display()))
}

// Reading the runs

/// One point's results, which must be exactly the names given.
fn point<'a>(output: &'a JobOutput, label: &str, names: &[&str]) -> Result<&'a PointResults> {
    let results = output.points.get(label).ok_or_else(|| err!("point {label} printed no results"))?;
    let printed: BTreeSet<&str> = results.keys().map(String::as_str).collect();
    let wanted: BTreeSet<&str> = names.iter().copied().collect();
    if printed != wanted {
        let missing: Vec<&str> = wanted.difference(&printed).copied().collect();
        let extra: Vec<&str> = printed.difference(&wanted).copied().collect();
        bail!("point {label}: missing [{}], not expected [{}]", missing.join(", "), extra.join(", "));
    }
    Ok(results)
}

/// Points of a run, which must be exactly the planned ones.
fn planned_points(output: &JobOutput, labels: &[String]) -> Result<()> {
    if let Some(stray) = output.points.keys().find(|k| !labels.contains(k)) {
        bail!("point {stray} was not planned");
    }
    Ok(())
}

fn printed_offset(results: &PointResults, name: &str, planned: f64, label: &str) -> Result<f64> {
    let printed = results[name];
    if !same_offset(printed, planned) {
        bail!("point {label}: {name} {printed:e} was printed for a planned {planned:e}");
    }
    Ok(planned)
}

/// GCLK over the CLK high phase, with the gate disabled, at one offset.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RuntRun {
    pub offset: f64,
    pub peak: f64,
    pub end: f64,
}

/// The setup side and the hold side of every planned offset.
pub fn read_runt(output: &JobOutput, offsets: &[f64]) -> Result<(Vec<RuntRun>, Vec<RuntRun>)> {
    let labels = labels("o", offsets.len());
    planned_points(output, &labels)?;
    let mut setup = Vec::new();
    let mut hold = Vec::new();
    for (label, planned) in labels.iter().zip(offsets) {
        let results = point(output, label, &["offset", "setup_peak", "setup_end", "hold_peak", "hold_end"])?;
        let offset = printed_offset(results, "offset", *planned, label)?;
        setup.push(RuntRun { offset, peak: results["setup_peak"], end: results["setup_end"] });
        hold.push(RuntRun { offset, peak: results["hold_peak"], end: results["hold_end"] });
    }
    Ok((setup, hold))
}

/// Q after D rises `setup` before GATE falls.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LatchRun {
    pub setup: f64,
    /// D to Q, where Q reached the output threshold
    pub delay: Option<f64>,
    pub peak: f64,
    pub end: f64,
}

pub fn read_latch(output: &JobOutput, setups: &[f64]) -> Result<Vec<LatchRun>> {
    let labels = labels("s", setups.len());
    planned_points(output, &labels)?;
    let mut runs = Vec::new();
    for (label, planned) in labels.iter().zip(setups) {
        let crossed = output.get(label, "crossed")?;
        let names: &[&str] = if crossed == 1.0 {
            &["setup", "peak", "end", "crossed", "delay"]
        } else if crossed == 0.0 {
            &["setup", "peak", "end", "crossed"]
        } else {
            bail!("point {label}: crossed = {crossed} is not 0 or 1");
        };
        let results = point(output, label, names)?;
        let setup = printed_offset(results, "setup", *planned, label)?;
        runs.push(LatchRun { setup, delay: results.get("delay").copied(), peak: results["peak"], end: results["end"] });
    }
    Ok(runs)
}

fn labels(prefix: &str, count: usize) -> Vec<String> {
    (1..=count).map(|k| format!("{prefix}{k}")).collect()
}

// Judgement

/// Runs sorted by offset and split at the written limit into those it
/// rejects and those it accepts (at or above it), each side holding at
/// least `MIN_SIDE`.
fn split_at_limit<T: Copy>(label: &str, limit: f64, runs: &[T], offset: impl Fn(&T) -> f64) -> Result<(Vec<T>, Vec<T>)> {
    if !limit.is_finite() {
        bail!("{label}: the written limit is {limit}");
    }
    let mut sorted = runs.to_vec();
    if sorted.iter().any(|r| !offset(r).is_finite()) {
        bail!("{label}: a swept offset is not a number");
    }
    sorted.sort_by(|a, b| offset(a).total_cmp(&offset(b)));
    if sorted.windows(2).any(|w| offset(&w[0]) == offset(&w[1])) {
        bail!("{label}: an offset is swept twice");
    }
    let (rejected, accepted): (Vec<T>, Vec<T>) = sorted.into_iter().partition(|r| offset(r) < limit - SAME_OFFSET);
    if rejected.len() < MIN_SIDE || accepted.len() < MIN_SIDE {
        bail!(
            "{label}: the sweep holds {} offsets below the written limit of {:.3} ps and {} at or above it, where each side needs {MIN_SIDE}",
            rejected.len(),
            limit / PS,
            accepted.len()
        );
    }
    Ok((rejected, accepted))
}

/// The smallest swept offset from which every larger one keeps the rule.
fn rule_edge<T>(sorted: &[T], keeps: impl Fn(&T) -> bool, offset: impl Fn(&T) -> f64) -> Option<f64> {
    let first = sorted.iter().rposition(|r| !keeps(r)).map_or(0, |k| k + 1);
    sorted.get(first).map(offset)
}

fn check_end(label: &str, offset: f64, peak: f64, end: f64) -> Result<()> {
    if end > peak {
        bail!("{label}: at {:.3} ps the end value {end:.6} V lies above the peak {peak:.6} V", offset / PS);
    }
    Ok(())
}

/// The figures of a case, and each swept offset that the written limit
/// accepts where the rule breaks.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    pub report: String,
    pub breaks: Vec<String>,
}

impl Verdict {
    pub fn result(self) -> Result<String> {
        if self.breaks.is_empty() { Ok(self.report) } else { bail!("{}{}", self.report, self.breaks.join("\n")) }
    }
}

/// GCLK must stay below 10 % of VDD through CLK high at every offset that
/// the written limit accepts.
pub fn judge_runt(label: &str, limit: f64, runs: &[RuntRun], vdd: f64) -> Result<String> {
    assess_runt(label, limit, runs, vdd)?.result()
}

pub fn assess_runt(label: &str, limit: f64, runs: &[RuntRun], vdd: f64) -> Result<Verdict> {
    for run in runs {
        check_end(label, run.offset, run.peak, run.end)?;
    }
    let (rejected, accepted) = split_at_limit(label, limit, runs, |r| r.offset)?;
    let bound = GLITCH * vdd;
    let keeps = |r: &RuntRun| r.peak < bound;
    let share = |v: f64| 100.0 * v / vdd;

    let mut report = String::new();
    let worst = accepted.iter().copied().max_by(|a, b| a.peak.total_cmp(&b.peak)).expect("split keeps both sides");
    let nearest = *rejected.last().expect("split keeps both sides");
    writeln!(report, "{label}: written limit {:.3} ps", limit / PS).unwrap();
    writeln!(
        report,
        "{label}: {} swept offsets at or above it, largest GCLK peak {:.4} V ({:.2} % of VDD) at {:.3} ps",
        accepted.len(),
        worst.peak,
        share(worst.peak),
        worst.offset / PS
    )
    .unwrap();
    writeln!(
        report,
        "{label}: {} swept offsets below it, the nearest at {:.3} ps with a GCLK peak of {:.4} V ({:.2} % of VDD)",
        rejected.len(),
        nearest.offset / PS,
        nearest.peak,
        share(nearest.peak)
    )
    .unwrap();
    let all: Vec<RuntRun> = rejected.iter().chain(&accepted).copied().collect();
    match rule_edge(&all, keeps, |r| r.offset) {
        Some(edge) => writeln!(report, "{label}: GCLK stays below {:.0} % of VDD from {:.3} ps up in the sweep", GLITCH * 100.0, edge / PS).unwrap(),
        None => writeln!(report, "{label}: GCLK reaches {:.0} % of VDD at the largest swept offset", GLITCH * 100.0).unwrap(),
    }

    let breaks: Vec<String> = accepted
        .iter()
        .filter(|r| !keeps(r))
        .map(|r| {
            format!(
                "{label}: {:.3} ps is at or above the written limit of {:.3} ps, and GCLK peaks at {:.4} V ({:.2} % of VDD), not below {:.0} %",
                r.offset / PS,
                limit / PS,
                r.peak,
                share(r.peak),
                GLITCH * 100.0
            )
        })
        .collect();
    Ok(Verdict { report, breaks })
}

/// At every setup that the written limit accepts, D to Q must stay within
/// the pushout of its value with D `REFERENCE_OFFSET` ahead, and Q must end
/// above 90 % of VDD.
pub fn judge_latch(label: &str, limit: f64, reference: &LatchRun, runs: &[LatchRun], vdd: f64) -> Result<String> {
    assess_latch(label, limit, reference, runs, vdd)?.result()
}

pub fn assess_latch(label: &str, limit: f64, reference: &LatchRun, runs: &[LatchRun], vdd: f64) -> Result<Verdict> {
    for run in runs.iter().chain([reference]) {
        check_end(label, run.setup, run.peak, run.end)?;
    }
    let settled = |r: &LatchRun| r.end > (1.0 - GLITCH) * vdd;
    let normal = match reference.delay {
        Some(delay) if delay > 0.0 && delay.is_finite() && settled(reference) => delay,
        _ => bail!(
            "{label}: the reference run with D {:.0} ps ahead gave D to Q {:?} and Q ending at {:.4} V, so there is nothing to compare with",
            reference.setup / PS,
            reference.delay,
            reference.end
        ),
    };
    let (rejected, accepted) = split_at_limit(label, limit, runs, |r| r.setup)?;
    let keeps = |r: &LatchRun| settled(r) && r.delay.is_some_and(|d| (d - normal).abs() <= PUSHOUT * normal);
    let delay_text = |r: &LatchRun| match r.delay {
        Some(d) => format!("D to Q {:.2} ps ({:.3} of the reference)", d / PS, d / normal),
        None => "Q never reached the output threshold".to_string(),
    };

    let mut report = String::new();
    writeln!(report, "{label}: written limit {:.3} ps, reference D to Q {:.2} ps with D {:.0} ps ahead", limit / PS, normal / PS, reference.setup / PS).unwrap();
    let departure = |r: &LatchRun| r.delay.map_or(f64::INFINITY, |d| (d - normal).abs());
    let worst = accepted.iter().copied().max_by(|a, b| departure(a).total_cmp(&departure(b))).expect("split keeps both sides");
    let lowest = accepted.iter().copied().min_by(|a, b| a.end.total_cmp(&b.end)).expect("split keeps both sides");
    writeln!(
        report,
        "{label}: {} swept setups at or above it, the furthest {} at {:.3} ps, the lowest end {:.4} V at {:.3} ps",
        accepted.len(),
        delay_text(&worst),
        worst.setup / PS,
        lowest.end,
        lowest.setup / PS
    )
    .unwrap();
    let nearest = *rejected.last().expect("split keeps both sides");
    writeln!(
        report,
        "{label}: {} swept setups below it, the nearest at {:.3} ps with {} and Q ending at {:.4} V",
        rejected.len(),
        nearest.setup / PS,
        delay_text(&nearest),
        nearest.end
    )
    .unwrap();
    let all: Vec<LatchRun> = rejected.iter().chain(&accepted).copied().collect();
    match rule_edge(&all, keeps, |r| r.setup) {
        Some(edge) => writeln!(report, "{label}: D to Q stays within {:.0} % and Q settles from {:.3} ps up in the sweep", PUSHOUT * 100.0, edge / PS).unwrap(),
        None => writeln!(report, "{label}: the largest swept setup breaks the rule").unwrap(),
    }

    let breaks: Vec<String> = accepted
        .iter()
        .filter(|r| !keeps(r))
        .map(|r| {
            format!(
                "{label}: {:.3} ps is at or above the written limit of {:.3} ps, and gives {} with Q ending at {:.4} V, where the rule wants D to Q within {:.0} % and an end above {:.4} V",
                r.setup / PS,
                limit / PS,
                delay_text(r),
                r.end,
                PUSHOUT * 100.0,
                (1.0 - GLITCH) * vdd
            )
        })
        .collect();
    Ok(Verdict { report, breaks })
}

/// A case on a table left out of the library is not judged, and may not
/// stand in the pending list as a miss.
fn not_judged(check: &Check, key: &str, table: String, pending: &[Row]) -> Result<String> {
    if pending.iter().any(|row| row.key == key) {
        bail!("{}: its table is left out ({table}), so nothing is judged and {key} must be removed", check.label());
    }
    Ok(format!("{}: not judged, as its table is left out ({table})\n", check.label()))
}

/// A case whose key stands in the pending list is a listed miss: it is
/// printed and does not fail, but it fails once it passes, so that the row
/// is taken out. A case that could not be judged fails either way.
pub fn listed_outcome(key: &str, verdict: Result<Verdict>, pending: &[Row]) -> Result<String> {
    let listed = pending.iter().any(|row| row.key == key);
    let verdict = verdict.map_err(|e| err!("{key}: {e}"))?;
    match (verdict.breaks.is_empty(), listed) {
        (true, false) => Ok(verdict.report),
        (true, true) => bail!("{}{key}: passes, so its row in the pending list must be removed", verdict.report),
        (false, true) => Ok(format!("{}{}\n{key}: listed miss, as the pending list says\n", verdict.report, verdict.breaks.join("\n"))),
        (false, false) => bail!("{}{}", verdict.report, verdict.breaks.join("\n")),
    }
}

// Decks

/// Instance nodes in the netlist's port order: the rails, then each pin's
/// node as given.
fn instance_nodes(ports: &[String], nodes: &[(&str, &str)]) -> Result<String> {
    ports
        .iter()
        .map(|port| match port.as_str() {
            "VPWR" | "VPB" => Ok("supply".to_string()),
            "VGND" | "VNB" => Ok("0".to_string()),
            pin => nodes.iter().find(|(name, _)| *name == pin).map(|(_, node)| node.to_string()).ok_or_else(|| err!("port {pin} has no node")),
        })
        .collect::<Result<Vec<String>>>()
        .map(|nodes| nodes.join(" "))
}

/// Share of a ramp, from its start, at which it crosses the input threshold.
fn crossing_shares(header: &KitHeader) -> (String, String) {
    let t = &header.thresholds;
    (spice_number(t.input_rise / 100.0), spice_number(1.0 - t.input_fall / 100.0))
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v:.5e}")).collect::<Vec<_>>().join(" ")
}

fn indices(count: usize) -> String {
    (1..=count).map(|k| k.to_string()).collect::<Vec<_>>().join(" ")
}

fn runt_job(setup: &Setup, cell: &Cell, offsets: &[f64]) -> Result<Job> {
    let corner = setup.corner;
    let ports = netlist_ports(setup, cell)?;
    let template = load_template(&setup.decks, "review_gclk_runt.sp")?;
    let (rise_share, fall_share) = crossing_shares(&corner.header);
    let clock_rise_start = CLOCK_RISE - corner.header.thresholds.input_rise / 100.0 * RAMP;
    let clock_fall_start = CLOCK_FALL - (1.0 - corner.header.thresholds.input_fall / 100.0) * RAMP;
    let labels = labels("o", offsets.len());

    let mut fields = base_fields(setup, cell);
    fields.insert("vdd", spice_number(corner.vdd));
    fields.insert("ramp", spice_number(RAMP));
    fields.insert("rise", spice_number(CLOCK_RISE));
    fields.insert("fall", spice_number(CLOCK_FALL));
    fields.insert("rise_share", rise_share);
    fields.insert("fall_share", fall_share);
    fields.insert("hold_ports", instance_nodes(&ports, &[("CLK", "clk"), ("GATE", "hold_gate"), ("GCLK", "hold_gclk")])?);
    fields.insert("setup_ports", instance_nodes(&ports, &[("CLK", "clk"), ("GATE", "setup_gate"), ("GCLK", "setup_gclk")])?);
    fields.insert("load", spice_number(LOAD));
    fields.insert("offsets", list(offsets));
    fields.insert("labels", labels.join(" "));
    fields.insert("indices", indices(offsets.len()));
    fields.insert("step", spice_number(STEP));
    fields.insert("stop", spice_number(CLOCK_STOP));
    fields.insert("from", spice_number(clock_rise_start));
    fields.insert("to", spice_number(clock_fall_start));
    Ok(Job { name: format!("{} GCLK runt review case", cell.name), deck: fill(&template, &fields)?, points: labels })
}

fn latch_job(setup: &Setup, cell: &Cell, setups: &[f64]) -> Result<Job> {
    let corner = setup.corner;
    let ports = netlist_ports(setup, cell)?;
    let template = load_template(&setup.decks, "review_latch_setup.sp")?;
    let (rise_share, fall_share) = crossing_shares(&corner.header);
    let t = &corner.header.thresholds;
    let stops: Vec<f64> = setups.iter().map(|s| D_EDGE + s + Q_JUDGED_AFTER).collect();
    let labels = labels("s", setups.len());

    let mut fields = base_fields(setup, cell);
    fields.insert("vdd", spice_number(corner.vdd));
    fields.insert("ramp", spice_number(RAMP));
    fields.insert("edge", spice_number(D_EDGE));
    fields.insert("rise_share", rise_share);
    fields.insert("fall_share", fall_share);
    fields.insert("ports", instance_nodes(&ports, &[("D", "d"), ("GATE", "gate"), ("Q", "q")])?);
    fields.insert("load", spice_number(LOAD));
    fields.insert("setups", list(setups));
    fields.insert("stops", list(&stops));
    fields.insert("labels", labels.join(" "));
    fields.insert("indices", indices(setups.len()));
    fields.insert("step", spice_number(STEP));
    fields.insert("input_level", spice_number(corner.vdd * t.input_rise / 100.0));
    fields.insert("output_level", spice_number(corner.vdd * t.output_rise / 100.0));
    Ok(Job { name: format!("{} latch setup review case", cell.name), deck: fill(&template, &fields)?, points: labels })
}

/// The library must be ours, of the corner named.
fn check_library(liberty_text: &str, corner: &str) -> Result<()> {
    if !liberty_text.contains(&format!("library (\"ustrip_{corner}\")")) {
        bail!("the Liberty is not the library ustrip_{corner}");
    }
    Ok(())
}

/// Runs both cases and judges them against the written limits. Passing
/// cases print their figures, and failing ones make the error.
pub fn review_cases(setup: &Setup, cells: &Path, studies: &Path, liberty_text: &str, pending_text: &str) -> Result<()> {
    let pending = crate::pending::parse(pending_text).map_err(|e| err!("pending list: {e}"))?;
    let corner = setup.corner;
    check_library(liberty_text, &corner.name)?;
    // a check table left out of the library is not read, and its case not judged
    let left_out = |check: &Check| {
        let edge = if check.group == "rise_constraint" { Edge::Rise } else { Edge::Fall };
        let key = crate::characterize::constraint::table_key(check.cell, check.timing_type, check.pin, edge);
        pending.iter().any(|row| row.key == key).then_some(key)
    };
    let limit_of = |check: &Check| -> Result<Option<f64>> {
        if left_out(check).is_some() { Ok(None) } else { check.limit(liberty_text, &corner.header, RAMP).map(Some) }
    };
    let setup_limit = limit_of(&GATE_SETUP)?;
    let hold_limit = limit_of(&GATE_HOLD)?;
    let latch_limit = limit_of(&LATCH_SETUP)?;

    // sweeps of the study decks
    let offsets = read_study(studies, GATE_DECK, "offsets")?;
    let setups = read_study(studies, LATCH_DECK, "setups")?;
    let references: Vec<usize> = (0..setups.len()).filter(|&k| (setups[k] - REFERENCE_OFFSET).abs() <= SAME_OFFSET).collect();
    if references.len() != 1 {
        bail!("{}: the setups hold {} runs at the reference of {:.0} ps, where one is needed", studies.join(LATCH_DECK).display(), references.len(), REFERENCE_OFFSET / PS);
    }

    let gate = Cell::load(&cells.join(format!("{}.toml", GATE_SETUP.cell)))?;
    let latch = Cell::load(&cells.join(format!("{}.toml", LATCH_SETUP.cell)))?;
    let jobs = [runt_job(setup, &gate, &offsets)?, latch_job(setup, &latch, &setups)?];
    let mut outputs = setup.runner.run(&jobs).into_iter();
    let runt_output = outputs.next().ok_or_else(|| err!("the GCLK runt run gave nothing"))?;
    let latch_output = outputs.next().ok_or_else(|| err!("the latch setup run gave nothing"))?;

    println!(
        "review cases at {}: {:.0} ps ramps, read at table slews of {:.2} ps rising and {:.2} ps falling, {:.0} fF load",
        corner.name,
        RAMP / PS,
        table_slew(RAMP, &corner.header, Edge::Rise) / PS,
        table_slew(RAMP, &corner.header, Edge::Fall) / PS,
        LOAD / FF
    );
    let mut verdicts = Vec::new();
    match runt_output.and_then(|output| read_runt(&output, &offsets)) {
        Ok((setup_side, hold_side)) => {
            for (check, key, limit, side) in [(&GATE_SETUP, GATE_SETUP_KEY, setup_limit, &setup_side), (&GATE_HOLD, GATE_HOLD_KEY, hold_limit, &hold_side)] {
                verdicts.push(match limit {
                    Some(limit) => listed_outcome(key, assess_runt(&check.label(), limit, side, corner.vdd), &pending),
                    None => not_judged(check, key, left_out(check).unwrap_or_default(), &pending),
                });
            }
        }
        Err(e) => verdicts.push(Err(err!("GCLK runt: {e}"))),
    }
    match latch_limit {
        Some(latch_limit) => {
            let latch_verdict = latch_output.and_then(|output| read_latch(&output, &setups)).and_then(|mut runs| {
                let reference = runs.remove(references[0]);
                assess_latch(&LATCH_SETUP.label(), latch_limit, &reference, &runs, corner.vdd)
            });
            verdicts.push(listed_outcome(LATCH_SETUP_KEY, latch_verdict, &pending));
        }
        None => verdicts.push(not_judged(&LATCH_SETUP, LATCH_SETUP_KEY, left_out(&LATCH_SETUP).unwrap_or_default(), &pending)),
    }

    let mut failed = Vec::new();
    for verdict in verdicts {
        match verdict {
            Ok(report) => print!("{report}"),
            Err(e) => failed.push(e.0),
        }
    }
    if failed.is_empty() { Ok(()) } else { bail!("review cases failed:\n{}", failed.join("\n")) }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::test_header;
    use crate::spice::parse_output;

    const VDD: f64 = 1.8;

    fn runt(offset_ps: f64, peak: f64) -> RuntRun {
        RuntRun { offset: offset_ps * PS, peak, end: peak.min(0.001) }
    }

    /// Three offsets the limit rejects, then three it accepts, the last
    /// peak given.
    fn runt_sweep(last_peak: f64) -> Vec<RuntRun> {
        vec![runt(100.0, 1.8), runt(140.0, 1.35), runt(148.0, 0.46), runt(150.0, 0.05), runt(160.0, 0.03), runt(170.0, last_peak)]
    }

    #[test]
    fn a_runt_just_under_ten_percent_inside_the_limit_passes() {
        let mut runs = runt_sweep(0.1799);
        let report = judge_runt("gate setup", 150.0 * PS, &runs, VDD).unwrap();
        assert!(report.contains("largest GCLK peak 0.1799 V") && report.contains("at 170.000 ps"), "{report}");
        assert!(report.contains("the nearest at 148.000 ps"), "{report}");
        runs.reverse();
        assert_eq!(judge_runt("gate setup", 150.0 * PS, &runs, VDD).unwrap(), report);
    }

    #[test]
    fn a_runt_just_past_ten_percent_inside_the_limit_fails_with_both_figures() {
        let mut runs = runt_sweep(0.1801);
        let error = judge_runt("gate setup", 150.0 * PS, &runs, VDD).unwrap_err().0;
        assert!(error.contains("170.000 ps is at or above the written limit of 150.000 ps") && error.contains("0.1801 V"), "{error}");
        runs.reverse();
        assert!(judge_runt("gate setup", 150.0 * PS, &runs, VDD).is_err());
    }

    #[test]
    fn a_listed_miss_is_printed_and_a_listed_pass_fails() {
        let quiet = not_judged(&GATE_SETUP, GATE_SETUP_KEY, "miss:check-table:x".into(), &[]).unwrap();
        assert!(quiet.contains("not judged") && quiet.contains("miss:check-table:x"), "{quiet}");
        let listed = crate::pending::parse("miss:review-gclk-setup  a known miss\n").unwrap();
        assert!(not_judged(&GATE_SETUP, GATE_SETUP_KEY, "miss:check-table:x".into(), &listed).unwrap_err().0.contains("must be removed"));

        let pending = crate::pending::parse("miss:review-gclk-setup  a known miss\n").unwrap();
        let missed = || assess_runt("gate setup", 150.0 * PS, &runt_sweep(0.1801), VDD);
        let kept = || assess_runt("gate setup", 150.0 * PS, &runt_sweep(0.1799), VDD);
        let listed = listed_outcome(GATE_SETUP_KEY, missed(), &pending).unwrap();
        assert!(listed.contains("listed miss") && listed.contains("0.1801 V"), "{listed}");
        assert!(listed_outcome(GATE_HOLD_KEY, missed(), &pending).unwrap_err().0.contains("0.1801 V"));
        assert!(listed_outcome(GATE_SETUP_KEY, kept(), &pending).unwrap_err().0.contains("must be removed"));
        assert!(listed_outcome(GATE_HOLD_KEY, kept(), &pending).is_ok());
        // a case that can't be judged fails, listed or not
        let garbled = assess_runt("gate setup", f64::NAN, &runt_sweep(0.02), VDD);
        assert!(listed_outcome(GATE_SETUP_KEY, garbled, &pending).is_err());
    }

    #[test]
    fn the_largest_runt_is_found_in_either_order() {
        let mut runs = runt_sweep(0.02);
        runs[3].peak = 0.09;
        for _ in 0..2 {
            let report = judge_runt("gate setup", 150.0 * PS, &runs, VDD).unwrap();
            assert!(report.contains("largest GCLK peak 0.0900 V") && report.contains("at 150.000 ps"), "{report}");
            runs.reverse();
        }
    }

    #[test]
    fn an_offset_at_the_limit_is_judged_and_one_below_is_not() {
        let mut runs = runt_sweep(0.02);
        runs[3].peak = 0.5;
        assert!(judge_runt("gate setup", 150.0 * PS, &runs, VDD).is_err());
        assert!(judge_runt("gate setup", 150.001 * PS, &runs, VDD).is_err());
        let mut longer = runs.clone();
        longer.push(runt(180.0, 0.01));
        assert!(judge_runt("gate setup", 150.001 * PS, &longer, VDD).is_ok());
    }

    #[test]
    fn a_sweep_needs_three_offsets_on_each_side() {
        let runs = runt_sweep(0.02);
        // two accepted, then two rejected
        assert!(judge_runt("gate setup", 155.0 * PS, &runs, VDD).unwrap_err().0.contains("each side needs 3"));
        assert!(judge_runt("gate setup", 145.0 * PS, &runs, VDD).unwrap_err().0.contains("each side needs 3"));
        assert!(judge_runt("gate setup", 149.0 * PS, &runs, VDD).is_ok());
        assert!(judge_runt("gate setup", 500.0 * PS, &runs, VDD).is_err());
    }

    #[test]
    fn garbled_runt_sweeps_fail() {
        let runs = runt_sweep(0.02);
        assert!(judge_runt("gate setup", f64::NAN, &runs, VDD).is_err());
        let mut twice = runs.clone();
        twice[5].offset = twice[4].offset;
        assert!(judge_runt("gate setup", 149.0 * PS, &twice, VDD).unwrap_err().0.contains("twice"));
        let mut late = runs.clone();
        late[4].end = late[4].peak + 0.01;
        assert!(judge_runt("gate setup", 149.0 * PS, &late, VDD).unwrap_err().0.contains("above the peak"));
        let mut lost = runs;
        lost[0].offset = f64::NAN;
        assert!(judge_runt("gate setup", 149.0 * PS, &lost, VDD).is_err());
    }

    const NORMAL: f64 = 364.0 * PS;

    fn latch(setup_ps: f64, ratio: Option<f64>, end: f64) -> LatchRun {
        LatchRun { setup: setup_ps * PS, delay: ratio.map(|r| r * NORMAL), peak: end.max(1.8), end }
    }

    fn latch_sweep(last_ratio: f64) -> (LatchRun, Vec<LatchRun>) {
        let reference = latch(5000.0, Some(1.0), 1.8);
        let runs = vec![
            latch(0.0, None, 0.0),
            latch(150.0, Some(3.0), 1.8),
            latch(195.0, Some(1.4), 1.8),
            latch(206.0, Some(1.05), 1.8),
            latch(250.0, Some(0.995), 1.8),
            latch(500.0, Some(last_ratio), 1.8),
        ];
        (reference, runs)
    }

    #[test]
    fn latch_delay_just_under_ten_percent_passes_and_just_past_fails() {
        for ratio in [1.0999, 0.9001] {
            let (reference, mut runs) = latch_sweep(ratio);
            let report = judge_latch("latch setup", 200.0 * PS, &reference, &runs, VDD).unwrap();
            assert!(report.contains("at 500.000 ps"), "{report}");
            runs.reverse();
            assert_eq!(judge_latch("latch setup", 200.0 * PS, &reference, &runs, VDD).unwrap(), report);
        }
        for ratio in [1.1001, 0.8999] {
            let (reference, mut runs) = latch_sweep(ratio);
            let error = judge_latch("latch setup", 200.0 * PS, &reference, &runs, VDD).unwrap_err().0;
            assert!(error.contains("500.000 ps is at or above the written limit of 200.000 ps"), "{error}");
            runs.reverse();
            assert!(judge_latch("latch setup", 200.0 * PS, &reference, &runs, VDD).is_err());
        }
    }

    #[test]
    fn latch_furthest_delay_is_found_in_either_order() {
        let (reference, mut runs) = latch_sweep(1.0);
        runs[3].delay = Some(1.08 * NORMAL);
        runs[4].delay = Some(0.95 * NORMAL);
        for _ in 0..2 {
            let report = judge_latch("latch setup", 200.0 * PS, &reference, &runs, VDD).unwrap();
            assert!(report.contains("(1.080 of the reference) at 206.000 ps"), "{report}");
            runs.reverse();
        }
    }

    #[test]
    fn a_latch_that_does_not_settle_or_cross_inside_the_limit_fails() {
        let (reference, mut runs) = latch_sweep(1.0);
        runs[5].end = 0.9 * VDD * 0.999;
        assert!(judge_latch("latch setup", 200.0 * PS, &reference, &runs, VDD).is_err());
        runs[5].end = 0.9 * VDD * 1.001;
        assert!(judge_latch("latch setup", 200.0 * PS, &reference, &runs, VDD).is_ok());
        runs[5].delay = None;
        assert!(judge_latch("latch setup", 200.0 * PS, &reference, &runs, VDD).unwrap_err().0.contains("never reached"));
    }

    #[test]
    fn a_latch_reference_that_did_not_capture_is_an_error() {
        let (mut reference, runs) = latch_sweep(1.0);
        reference.delay = None;
        assert!(judge_latch("latch setup", 200.0 * PS, &reference, &runs, VDD).unwrap_err().0.contains("nothing to compare"));
        let (mut reference, runs) = latch_sweep(1.0);
        reference.end = 0.2;
        reference.peak = 1.8;
        assert!(judge_latch("latch setup", 200.0 * PS, &reference, &runs, VDD).is_err());
        let (reference, runs) = latch_sweep(1.0);
        assert!(judge_latch("latch setup", 260.0 * PS, &reference, &runs, VDD).unwrap_err().0.contains("each side needs 3"));
    }

    #[test]
    fn table_slew_is_the_inverse_of_the_ramp_time() {
        let header = test_header("tt_025C_1v80");
        assert!((table_slew(100.0 * PS, &header, Edge::Rise) - 60.0 * PS).abs() < 1e-18);
        let mut other = test_header("tt_025C_1v80");
        other.thresholds.slew_lower_fall = 10.0;
        other.thresholds.slew_upper_fall = 90.0;
        other.slew_derate = 0.5;
        let slew = table_slew(100.0 * PS, &other, Edge::Fall);
        assert!((slew - 160.0 * PS).abs() < 1e-18);
        assert!((ramp_time(slew, &other, Edge::Fall) - 100.0 * PS).abs() < 1e-18);
        assert!((table_slew(100.0 * PS, &other, Edge::Rise) - 120.0 * PS).abs() < 1e-18);
    }

    #[test]
    fn reads_spice_numbers_and_refuses_garbage() {
        assert!((spice_value("141.71p").unwrap() - 141.71e-12).abs() < 1e-24);
        assert!((spice_value("-57.925p").unwrap() + 57.925e-12).abs() < 1e-24);
        assert_eq!(spice_value("5N").unwrap(), 5.0 * 1e-9);
        assert_eq!(spice_value("1e-12").unwrap(), 1e-12);
        assert_eq!(spice_value("0p").unwrap(), 0.0);
        for word in ["", "p", "5x", "1.2.3p", "5meg", "five", "nan"] {
            assert!(spice_value(word).is_err(), "{word}");
        }
    }

    #[test]
    fn reads_a_sweep_and_refuses_a_garbled_one() {
        let deck = "* t\n.control\nset num_threads=1\nset offsets = ( -10p 0p 141.71p 5n )\n.endc\n";
        let values = deck_sweep(deck, "offsets").unwrap();
        assert_eq!(values.len(), 4);
        assert!((values[2] - 141.71 * PS).abs() < 1e-24);
        assert!(deck_sweep(deck, "setups").unwrap_err().0.contains("no 'set setups'"));
        assert!(deck_sweep(&format!("{deck}set offsets = ( 1p )\n"), "offsets").is_err());
        assert!(deck_sweep(&deck.replace(" 5n )", " 5n"), "offsets").is_err());
        assert!(deck_sweep(&deck.replace("141.71p", "141.7lp"), "offsets").is_err());
        assert!(deck_sweep(&deck.replace("141.71p", "0p"), "offsets").unwrap_err().0.contains("twice"));
        assert!(deck_sweep(&deck.replace("141.71p", "141.7123p"), "offsets").unwrap_err().0.contains("six significant digits"));
        assert!(deck_sweep("set offsets = ( )\n", "offsets").is_err());
    }

    #[test]
    fn the_study_decks_give_their_sweeps() {
        let studies = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/review");
        let offsets = read_study(&studies, GATE_DECK, "offsets").unwrap();
        assert_eq!(offsets.len(), 53);
        let setups = read_study(&studies, LATCH_DECK, "setups").unwrap();
        assert_eq!(setups.len(), 36);
        assert_eq!(setups.iter().filter(|s| (**s - REFERENCE_OFFSET).abs() <= SAME_OFFSET).count(), 1);
    }

    const RUNT_TEXT: &str = "point = o1\noffset = -1E-10\nhold_peak = 1.8\nhold_end = 1.79\nsetup_peak = 1.8\nsetup_end = 1.8\n\
                             point = o2\noffset = 1.4171E-10\nhold_peak = 0.001\nhold_end = 0.001\nsetup_peak = 1.35\nsetup_end = 0.002\n";

    #[test]
    fn reads_both_sides_of_a_runt_run() {
        let output = parse_output(RUNT_TEXT, &["o1".into(), "o2".into()]).unwrap();
        let (setup, hold) = read_runt(&output, &[-100.0 * PS, 141.71 * PS]).unwrap();
        assert_eq!(setup[1], RuntRun { offset: 141.71 * PS, peak: 1.35, end: 0.002 });
        assert_eq!(hold[0].end, 1.79);
    }

    #[test]
    fn a_missing_extra_or_garbled_runt_line_fails() {
        let planned = [-100.0 * PS, 141.71 * PS];
        let read = |text: &str| parse_output(text, &["o1".into(), "o2".into()]).and_then(|output| read_runt(&output, &planned));
        assert!(read(&RUNT_TEXT.replace("hold_end = 0.001\n", "")).unwrap_err().0.contains("missing [hold_end]"));
        assert!(read(&RUNT_TEXT.replace("setup_end = 0.002\n", "setup_end = 0.002\nhold_cross = 0\n")).unwrap_err().0.contains("hold_cross"));
        assert!(read(&RUNT_TEXT.replace("setup_peak = 1.35", "setup_peak = 1.3S")).is_err());
        assert!(read(&RUNT_TEXT.replace("setup_peak = 1.35", "setup_peak =")).is_err());
        assert!(read(&RUNT_TEXT.replace("1.4171E-10", "1.4172E-10")).unwrap_err().0.contains("planned"));
        assert!(read(&format!("{RUNT_TEXT}point = o3\n")).unwrap_err().0.contains("o3"));
        assert!(read(&RUNT_TEXT.replace("point = o2", "point = o3")).is_err());
    }

    const LATCH_TEXT: &str = "point = s1\nsetup = 5E-09\npeak = 1.8\nend = 1.8\ncrossed = 1\ndelay = 3.644E-10\n\
                              point = s2\nsetup = 0\npeak = 0.01\nend = 0.001\ncrossed = 0\n";

    #[test]
    fn reads_latch_runs_with_and_without_a_crossing() {
        let output = parse_output(LATCH_TEXT, &["s1".into(), "s2".into()]).unwrap();
        let runs = read_latch(&output, &[5.0 * NS, 0.0]).unwrap();
        assert_eq!(runs[0].delay, Some(3.644e-10));
        assert_eq!(runs[1], LatchRun { setup: 0.0, delay: None, peak: 0.01, end: 0.001 });
    }

    #[test]
    fn a_missing_extra_or_garbled_latch_line_fails() {
        let planned = [5.0 * NS, 0.0];
        let read = |text: &str| parse_output(text, &["s1".into(), "s2".into()]).and_then(|output| read_latch(&output, &planned));
        assert!(read(&LATCH_TEXT.replace("delay = 3.644E-10\n", "")).unwrap_err().0.contains("missing [delay]"));
        assert!(read(&LATCH_TEXT.replace("crossed = 0\n", "crossed = 0\ndelay = 1E-10\n")).unwrap_err().0.contains("delay"));
        assert!(read(&LATCH_TEXT.replace("crossed = 0", "crossed = 2")).unwrap_err().0.contains("not 0 or 1"));
        assert!(read(&LATCH_TEXT.replace("end = 0.001\n", "")).is_err());
        assert!(read(&LATCH_TEXT.replace("peak = 0.01", "peak = x")).is_err());
        assert!(read(&LATCH_TEXT.replace("setup = 0\n", "setup = 1E-12\n")).is_err());
    }

    const CHECKS: &str = r#"library ("ustrip_tt") {
    cell ("sky130_fd_sc_hd__dlclkp_2") {
        pin ("GATE") {
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") { index_1 ("0.01, 0.1, 1"); index_2 ("0.01, 0.1, 1"); values ("9, 9, 9", "9, 9, 9", "9, 9, 9"); }
                fall_constraint ("constraint_3x3") { index_1 ("0.01, 0.1, 1"); index_2 ("0.01, 0.1, 1"); values ("0.1, 0.2, 0.4", "0.3, 0.5, 0.8", "0.6, 0.9, 1.5"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("pulse_3") { index_1 ("0.01, 0.1, 1"); values ("0.1, 0.2, 0.3"); }
            }
        }
    }
}"#;

    #[test]
    fn reads_the_limit_at_the_related_then_the_constrained_slew() {
        let header = test_header("tt_025C_1v80");
        // related at 60 ps and constrained at 60 ps: a third of the way across the first interval on each axis
        let third = 50.0 / 90.0;
        let expected = (1.0 - third) * (1.0 - third) * 0.1 + third * (1.0 - third) * 0.3 + (1.0 - third) * third * 0.2 + third * third * 0.5;
        let limit = GATE_SETUP.limit(CHECKS, &header, 100.0 * PS).unwrap();
        assert!((limit - expected * NS).abs() < 1e-18, "{limit:e}");
        // a slower rising edge moves only the related axis
        let mut slow = header.clone();
        slow.thresholds.slew_lower_rise = 10.0;
        slow.thresholds.slew_upper_rise = 90.0;
        let related = 80.0;
        let u = (related - 10.0) / 90.0;
        let expected = (1.0 - u) * (1.0 - third) * 0.1 + u * (1.0 - third) * 0.3 + (1.0 - u) * third * 0.2 + u * third * 0.5;
        assert!((GATE_SETUP.limit(CHECKS, &slow, 100.0 * PS).unwrap() - expected * NS).abs() < 1e-18);
    }

    #[test]
    fn a_missing_one_axis_or_out_of_grid_limit_fails() {
        let header = test_header("tt_025C_1v80");
        assert!(GATE_HOLD.limit(CHECKS, &header, 100.0 * PS).unwrap_err().0.contains("one axis"));
        assert!(LATCH_SETUP.limit(CHECKS, &header, 100.0 * PS).is_err());
        assert!(GATE_SETUP.limit(CHECKS, &header, 2.0 * NS).is_err());
        assert!(GATE_SETUP.limit(&CHECKS.replace("0.9, 1.5", "0.9, l.5"), &header, 100.0 * PS).is_err());
        assert!(check_library(CHECKS, "tt").is_ok());
        assert!(check_library(CHECKS, "ss").is_err());
    }

    #[test]
    fn every_port_needs_a_node() {
        let ports: Vec<String> = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"].iter().map(|p| p.to_string()).collect();
        assert_eq!(instance_nodes(&ports, &[("D", "d"), ("GATE", "gate"), ("Q", "q")]).unwrap(), "d gate 0 0 supply supply q");
        assert!(instance_nodes(&ports, &[("D", "d"), ("GATE", "gate")]).unwrap_err().0.contains("Q"));
    }
}
