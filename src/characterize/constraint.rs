use std::collections::BTreeMap;
use std::fmt::Write as _;

use crate::cells::{Arc, Cell, Direction, Edge, State};
use crate::kit::Thresholds;
use crate::model::{ConstraintModel, ConstraintTable};
use crate::spice::{fill, load_template, Job, JobOutput};
use crate::table::{Table1, Table2};
use crate::units::{log_space, spice_number, FF, NS, PS};
use crate::{bail, err, Result};

use super::grid::{BASE_POINTS, FIRST_SLEW, LAST_SLEW};
use super::stimulus::{base_fields, port_nodes, ramp_time, waveform_at, Event, Timeline, CHECK_SETTLE};
use super::Setup;

// Search
pub const WINDOW: f64 = 2.0 * NS;
pub const DOUBLINGS: usize = 3;
pub const HALVINGS: usize = 14;

/// A setup, recovery or hold offset passes while clock to output stays
/// within this share of its value with the data edge `REFERENCE_OFFSET` away.
pub const PUSHOUT: f64 = 0.10;
pub const REFERENCE_OFFSET: f64 = 5.0 * NS;

/// Share of VDD by which a settled output may stray from its rail.
pub const GLITCH: f64 = 0.10;

/// Load on every output of a check: about one receiver's pin.
pub const CHECK_LOAD: f64 = 2.0 * FF;

/// Largest step of a search run, and the time every run goes on after its
/// last edge. A 10 ps step moved dfrtp_4 setup runs by under 0.5 ps of
/// clock to output against a 1 ps step.
const CHECK_STEP: f64 = 10.0 * PS;
const AFTER: f64 = 2.0 * NS;

/// How a kind of check places its two edges and judges an offset.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Rule {
    /// setup and recovery: the offset is how long the constrained edge comes
    /// before the related one; the output must settle, and clock to output
    /// stays within the pushout
    Before,
    /// hold: the offset is how long the constrained edge comes after the
    /// related one; the output must settle and stay, within the pushout
    After,
    /// removal: as hold, and the output keeps its level throughout
    Keep,
    /// pulse width: the offset is the width; the output must settle and stay
    Pulse,
}

impl Rule {
    pub fn of(kind: &str) -> Result<Rule> {
        Ok(match kind {
            "setup_rising" | "setup_falling" | "recovery_rising" | "recovery_falling" => Rule::Before,
            "hold_rising" | "hold_falling" => Rule::After,
            "removal_rising" | "removal_falling" => Rule::Keep,
            "min_pulse_width" => Rule::Pulse,
            other => bail!("{other} is not a check we characterise"),
        })
    }

    fn pushout(self) -> bool {
        matches!(self, Rule::Before | Rule::After)
    }

    fn stays(self) -> bool {
        !matches!(self, Rule::Before)
    }
}

/// Slews of a check table: the first, fifth and last of the base grid.
pub fn check_slews() -> [f64; 3] {
    let base = log_space(FIRST_SLEW, LAST_SLEW, BASE_POINTS);
    [base[0], base[4], base[BASE_POINTS - 1]]
}

fn word(edge: Edge) -> &'static str {
    if edge == Edge::Rise { "rise" } else { "fall" }
}

/// Share of a ramp, from its start, at which it crosses the input threshold.
fn crossing_share(edge: Edge, thresholds: &Thresholds) -> f64 {
    match edge {
        Edge::Rise => thresholds.input_rise / 100.0,
        Edge::Fall => 1.0 - thresholds.input_fall / 100.0,
    }
}

/// The offset is taken between the input-threshold crossings of the two
/// edges, as Liberty reads it, so each ramp starts that share of itself
/// before its crossing. A pulse width is taken between the crossings of its
/// two edges, which the deck's start-to-start width equals only where the
/// rise and fall thresholds are equal.
fn check_circuit(cell: &Cell, ports: &[String], arc: &Arc, row: usize, vdd: f64, thresholds: &Thresholds) -> Result<String> {
    let rule = Rule::of(&arc.kind)?;
    let states = &arc.rows[row];
    let timeline = Timeline::after(std::slice::from_ref(&arc.init[row]), CHECK_SETTLE);
    let t0 = spice_number(timeline.edge);
    let mut text = String::new();
    let share = |pin: &str| match &states[pin] {
        State::Edges(edges) => Ok(crossing_share(edges[0], thresholds)),
        _ => Err(err!("{pin} does not switch")),
    };
    if rule == Rule::Pulse && thresholds.input_rise != thresholds.input_fall {
        bail!("a pulse width needs equal rise and fall input thresholds");
    }
    let (related, constrained) = (share(&arc.related)?, share(&arc.pin)?);
    let anchor = format!("{t0}+max(rr*{related},rc*{constrained})");
    let (related_at, constrained_at) = match rule {
        Rule::Before => (format!("{anchor}+max(off,0)-rr*{related}"), format!("{anchor}+max(-off,0)-rc*{constrained}")),
        Rule::After | Rule::Keep => (format!("{anchor}+max(-off,0)-rr*{related}"), format!("{anchor}+max(off,0)-rc*{constrained}")),
        Rule::Pulse => (t0.clone(), t0.clone()),
    };
    writeln!(text, "vdd p_check 0 {}", spice_number(vdd)).unwrap();
    for pin in cell.inputs() {
        let event = if pin.name == arc.related {
            Event { at: related_at.clone(), ramp: "rr".into(), width: (rule == Rule::Pulse).then(|| "off".to_string()) }
        } else {
            Event { at: constrained_at.clone(), ramp: "rc".into(), width: None }
        };
        let line = waveform_at(&format!("v_{}", pin.name), &format!("n_{}", pin.name), arc.init[row].get(&pin.name), &states[&pin.name], &timeline, vdd, &event)?;
        writeln!(text, "{line}").unwrap();
    }
    writeln!(text, "x_check {} {}", port_nodes(ports, "n", "p_check"), cell.name).unwrap();
    for output in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
        writeln!(text, "c_{0} n_{0} 0 {1}", output.name, spice_number(CHECK_LOAD)).unwrap();
    }
    Ok(text)
}

/// The pin whose edge starts the delay that a pushout is judged on: the
/// related pin, except in a latch's setup, where the closing enable edge
/// does not move the output and the data edge does.
pub fn pushout_trigger<'a>(cell: &Cell, arc: &'a Arc) -> &'a str {
    let latch = cell.storage.as_ref().is_some_and(|s| s.kind == "latch");
    if latch && arc.kind.starts_with("setup") { &arc.pin } else { &arc.related }
}

/// Deck lines that clear `pass` when the output leaves its band after
/// entering it (or at all, where the row holds it), and that measure the
/// delay to the output against the reference where the output switches.
fn judge_lines(cell: &Cell, arc: &Arc, row: usize, rule: Rule, vdd: f64, thresholds: &Thresholds, t0: f64) -> Result<(String, String)> {
    let (start, target) = arc.output_levels(row)?;
    let output = arc.output.as_deref().unwrap_or_default();
    let node = format!("n_{output}");
    let band = GLITCH * vdd;
    let td = spice_number(t0 - 1.0 * PS);
    let mut stay = String::new();
    if rule.stays() || start == target {
        writeln!(stay, "    if pass = 1").unwrap();
        if start == target {
            writeln!(stay, "      let m_enter = {td}").unwrap();
        } else {
            let edge = if target { Edge::Rise } else { Edge::Fall };
            let level = if target { vdd - band } else { band };
            writeln!(stay, "      meas tran m_enter when v({node})={} {}=1 td={td}", spice_number(level), word(edge)).unwrap();
        }
        let (worst, limit, compare) = if target { ("min", vdd - band, "<") } else { ("max", band, ">") };
        writeln!(stay, "      meas tran m_worst {worst} v({node}) from=$&m_enter to=$&tq").unwrap();
        writeln!(stay, "      if m_worst {compare} {}", spice_number(limit)).unwrap();
        writeln!(stay, "        let pass = 0").unwrap();
        writeln!(stay, "      end").unwrap();
        write!(stay, "    end").unwrap();
    }
    let mut pushout = String::new();
    if rule.pushout() && start != target {
        let trigger = pushout_trigger(cell, arc);
        let trigger_edge = match &arc.rows[row][trigger] {
            State::Edges(edges) => edges[0],
            _ => bail!("pin {trigger} does not switch"),
        };
        let out_edge = if target { Edge::Rise } else { Edge::Fall };
        let input_threshold = if trigger_edge == Edge::Rise { thresholds.input_rise } else { thresholds.input_fall };
        let output_threshold = if out_edge == Edge::Rise { thresholds.output_rise } else { thresholds.output_fall };
        writeln!(pushout, "    if pass = 1").unwrap();
        writeln!(
            pushout,
            "      meas tran m_delay trig v(n_{trigger}) val={} {}=1 td={td} targ v({node}) val={} {}=1 td={td}",
            spice_number(vdd * input_threshold / 100.0),
            word(trigger_edge),
            spice_number(vdd * output_threshold / 100.0),
            word(out_edge)
        )
        .unwrap();
        writeln!(pushout, "      let dly = m_delay").unwrap();
        writeln!(pushout, "      if stage > -1 and dly > {} * dref", 1.0 + PUSHOUT).unwrap();
        writeln!(pushout, "        let pass = 0").unwrap();
        writeln!(pushout, "      end").unwrap();
        // a hold keeps clock to output within the band on both sides
        if rule == Rule::After {
            writeln!(pushout, "      if stage > -1 and dly < {} * dref", 1.0 - PUSHOUT).unwrap();
            writeln!(pushout, "        let pass = 0").unwrap();
            writeln!(pushout, "      end").unwrap();
        }
        write!(pushout, "    end").unwrap();
    }
    Ok((stay, pushout))
}

fn point_label(related: f64, constrained: f64) -> String {
    format!("r{:.4}ps_c{:.4}ps", related / PS, constrained / PS)
}

/// One search job for each row and related slew.
pub fn check_jobs(setup: &Setup, cell: &Cell, ports: &[String], arc: &Arc) -> Result<Vec<(usize, f64, Job)>> {
    let corner = setup.corner;
    let vdd = corner.vdd;
    let rule = Rule::of(&arc.kind)?;
    let template = load_template(&setup.decks, "constraint.sp")?;
    let thresholds = &corner.header.thresholds;
    let slews = check_slews();
    let mut jobs = Vec::new();
    for row in 0..arc.rows.len() {
        let related_edge = match &arc.rows[row][&arc.related] {
            State::Edges(edges) => edges[0],
            _ => bail!("related pin {} does not switch", arc.related),
        };
        let (start, target) = arc.output_levels(row)?;
        let timeline = Timeline::after(std::slice::from_ref(&arc.init[row]), CHECK_SETTLE);
        let (stay, pushout) = judge_lines(cell, arc, row, rule, vdd, thresholds, timeline.edge)?;
        let circuit = check_circuit(cell, ports, arc, row, vdd, thresholds)?;
        let constrained_slews: &[f64] = if rule == Rule::Pulse { &slews[..1] } else { &slews };
        for &related in &slews {
            let mut labels = Vec::new();
            let mut related_ramps = Vec::new();
            let mut constrained_ramps = Vec::new();
            for &constrained in constrained_slews {
                let constrained = if rule == Rule::Pulse { related } else { constrained };
                labels.push(point_label(related, constrained));
                related_ramps.push(spice_number(ramp_time(related, &corner.header, related_edge)));
                constrained_ramps.push(spice_number(ramp_time(constrained, &corner.header, Edge::Rise)));
            }
            let mut fields = base_fields(setup, cell);
            fields.insert("arc", format!("{} of {} to {}, row {}", arc.kind, arc.pin, arc.related, row + 1));
            fields.insert("circuit", circuit.clone());
            fields.insert("related_ramps", related_ramps.join(" "));
            fields.insert("constrained_ramps", constrained_ramps.join(" "));
            fields.insert("labels", labels.join(" "));
            fields.insert("indices", (1..=labels.len()).map(|k| k.to_string()).collect::<Vec<_>>().join(" "));
            let (low, first_stage) = match rule {
                Rule::Pulse => (0.0, 0),
                Rule::Keep => (-WINDOW, 0),
                Rule::Before | Rule::After => (-WINDOW, -1),
            };
            fields.insert("low", spice_number(low));
            fields.insert("high", spice_number(WINDOW));
            fields.insert("first_stage", first_stage.to_string());
            fields.insert("first_offset", spice_number(if first_stage < 0 { REFERENCE_OFFSET } else { low }));
            fields.insert("t0", spice_number(timeline.edge));
            fields.insert("after", spice_number(AFTER));
            fields.insert("step", spice_number(CHECK_STEP));
            fields.insert("out", format!("n_{}", arc.output.as_deref().unwrap_or_default()));
            fields.insert("start_probe", spice_number(timeline.edge - 10.0 * PS));
            fields.insert("start_level", spice_number(if start { vdd } else { 0.0 }));
            fields.insert("target", spice_number(if target { vdd } else { 0.0 }));
            fields.insert("band", spice_number(GLITCH * vdd));
            fields.insert("stay", stay.clone());
            fields.insert("pushout", pushout.clone());
            fields.insert("doublings", DOUBLINGS.to_string());
            fields.insert("halvings", HALVINGS.to_string());
            let name = format!("{} {} of {} to {} row {} at {:.1} ps", cell.name, arc.kind, arc.pin, arc.related, row + 1, related / PS);
            jobs.push((row, related, Job { name, deck: fill(&template, &fields)?, points: labels }));
        }
    }
    Ok(jobs)
}

/// The limit of one searched point: the passing end of the last bracket,
/// which must have been halved exactly `HALVINGS` times.
pub fn point_limit(output: &JobOutput, label: &str) -> Result<f64> {
    let halvings = output.get(label, "halvings")?;
    let doublings = output.get(label, "doublings")?;
    if halvings != HALVINGS as f64 {
        bail!("point {label}: the search stopped after {halvings} halvings, not {HALVINGS}");
    }
    if !(0.0..=DOUBLINGS as f64).contains(&doublings) {
        bail!("point {label}: {doublings} doublings");
    }
    let limit = output.get(label, "limit")?;
    let failing = output.get(label, "failing")?;
    if !(limit > failing) {
        bail!("point {label}: the passing offset {limit:e} s is not above the failing one {failing:e} s");
    }
    Ok(limit)
}

/// The larger limit of two rows that fill the same table, in either order.
pub fn worse(first: Option<f64>, second: f64) -> f64 {
    first.map_or(second, |f| f.max(second))
}

/// Runs the searches of one check and builds its rise and fall tables.
pub fn characterize_check(setup: &Setup, cell: &Cell, ports: &[String], arc: &Arc) -> Result<ConstraintModel> {
    let rule = Rule::of(&arc.kind)?;
    let jobs = check_jobs(setup, cell, ports, arc)?;
    let slews = check_slews();
    let outputs = setup.runner.run(&jobs.iter().map(|(_, _, job)| job.clone()).collect::<Vec<_>>());

    // limits by table edge, related slew and constrained slew
    let mut limits: BTreeMap<(bool, usize, usize), f64> = BTreeMap::new();
    for ((row, related, job), output) in jobs.iter().zip(outputs) {
        let output = output.map_err(|e| err!("{} {} of {}: {e}", cell.name, arc.kind, arc.pin))?;
        let edge = arc.table_edge(&arc.rows[*row])?;
        let i = slews.iter().position(|s| s == related).expect("related slew of the grid");
        for (j, label) in job.points.iter().enumerate() {
            let limit = point_limit(&output, label).map_err(|e| err!("{} {} of {} row {}: {e}", cell.name, arc.kind, arc.pin, row + 1))?;
            let key = (edge == Edge::Rise, i, j);
            limits.insert(key, worse(limits.get(&key).copied(), limit));
        }
    }

    let mut model = ConstraintModel { arc: arc.clone(), rise: None, fall: None };
    for rise in [true, false] {
        if !limits.keys().any(|k| k.0 == rise) {
            continue;
        }
        let table = if rule == Rule::Pulse {
            ConstraintTable::One(Table1::new(slews.to_vec(), (0..3).map(|i| limits[&(rise, i, 0)]).collect())?)
        } else {
            let values = (0..3).map(|i| (0..3).map(|j| limits[&(rise, i, j)]).collect()).collect();
            ConstraintTable::Two(Table2::new(slews.to_vec(), slews.to_vec(), values)?)
        };
        if rise {
            model.rise = Some(table);
        } else {
            model.fall = Some(table);
        }
    }
    Ok(model)
}

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::*;
    use crate::kit::{kit_liberty_path, read_kit_header};
    use crate::model::Corner;
    use crate::spice::Runner;

    #[test]
    fn the_larger_limit_is_kept_in_either_order() {
        assert_eq!(worse(Some(-40.0 * PS), -30.0 * PS), -30.0 * PS);
        assert_eq!(worse(Some(-30.0 * PS), -40.0 * PS), -30.0 * PS);
        assert_eq!(worse(None, 12.0 * PS), 12.0 * PS);
    }

    fn searched(values: &[(&str, f64)]) -> JobOutput {
        let results = values.iter().map(|(k, v)| (k.to_string(), *v)).collect();
        JobOutput { points: BTreeMap::from([("p".to_string(), results)]) }
    }

    #[test]
    fn a_limit_needs_exactly_fourteen_halvings_and_a_bracket() {
        let good = [("halvings", 14.0), ("doublings", 1.0), ("limit", 71.3e-12), ("failing", 71.0e-12)];
        assert_eq!(point_limit(&searched(&good), "p").unwrap(), 71.3e-12);
        let mut thirteen = good;
        thirteen[0].1 = 13.0;
        assert!(point_limit(&searched(&thirteen), "p").unwrap_err().0.contains("13 halvings"));
        let mut fifteen = good;
        fifteen[0].1 = 15.0;
        assert!(point_limit(&searched(&fifteen), "p").is_err());
        let mut four = good;
        four[1].1 = 4.0;
        assert!(point_limit(&searched(&four), "p").is_err());
        let mut crossed = good;
        crossed[3].1 = 71.5e-12;
        assert!(point_limit(&searched(&crossed), "p").is_err());
        assert!(point_limit(&searched(&good[..3]), "p").unwrap_err().0.contains("failing"));
    }

    #[test]
    fn rules_and_tables_follow_the_kind_and_edge() {
        assert_eq!(Rule::of("setup_rising").unwrap(), Rule::Before);
        assert_eq!(Rule::of("recovery_rising").unwrap(), Rule::Before);
        assert_eq!(Rule::of("hold_falling").unwrap(), Rule::After);
        assert_eq!(Rule::of("removal_rising").unwrap(), Rule::Keep);
        assert_eq!(Rule::of("min_pulse_width").unwrap(), Rule::Pulse);
        assert!(Rule::of("combinational").is_err());
        let cell = Cell::parse(include_str!("../../cells/sky130_fd_sc_hd__dfrtp_4.toml")).unwrap();
        let hold = &cell.arcs[3];
        assert_eq!(hold.table_edge(&hold.rows[0]).unwrap(), Edge::Rise);
        assert_eq!(hold.table_edge(&hold.rows[1]).unwrap(), Edge::Fall);
        let clock_pulse = &cell.arcs[6];
        assert_eq!(clock_pulse.table_edge(&clock_pulse.rows[1]).unwrap(), Edge::Fall);
    }

    /// A made-up register whose Q follows a law of the deck's offset, so
    /// that the search has a limit known in closed form. Q starts a 100 ps
    /// ramp 300 ps after the clock crosses, later (or with `sign` '-',
    /// earlier) by 60 ps times exp(-(off-at)/20 ps), at most 1. Clock to Q is
    /// then 350 ps far from the limit, and 10 % off where the exponential is
    /// 7/12, at off = at + 20 ps ln(12/7). The ramp is slow against the 10 ps step, so its crossing is
    /// read exactly. Q moves only where `moves` holds.
    fn law_cell(kind: &str, q_edge: &str, at: f64, moves: &str, sign: char) -> (String, String) {
        let (d_edge, clock_at, q_from, q_to) = match (kind, q_edge) {
            ("setup_rising", _) => ("R", "max(off,0)", "0", "1.8"),
            (_, "F") => ("R", "max(-off,0)", "1.8", "0"),
            _ => ("F", "max(-off,0)", "0", "1.8"),
        };
        let cell = format!(
            "name = \"law_flop\"\n[[pin]]\nname = \"CLK\"\ndirection = \"input\"\nclock = true\n[[pin]]\nname = \"D\"\ndirection = \"input\"\n\
             [[pin]]\nname = \"Q\"\ndirection = \"output\"\nfunction = \"IQ\"\n\
             [[arc]]\nkind = \"{kind}\"\nrelated = \"CLK\"\npin = \"D\"\noutput = \"Q\"\nrows = [ {{ CLK = \"R\", D = \"{d_edge}\", Q = \"{q_edge}\" }} ]\n"
        );
        let crossing = format!("(5e-11+max(rr*0.5,rc*0.5)+{clock_at})");
        let delay = format!("(300p{sign}60p*min(1,exp(-(off-({at:e}))/20p)))");
        let netlist = format!(
            ".subckt law_flop CLK D VGND VNB VPB VPWR Q\n\
             bq Q 0 v = '{q_from}+({q_to}-{q_from})*({moves})*min(1,max(0,(time-{crossing}-{delay})/100p))'\n.ends\n"
        );
        (cell, netlist)
    }

    fn law_setup(name: &str, netlist: &str) -> (PathBuf, Corner) {
        let work = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs").join(name);
        let _ = std::fs::remove_dir_all(&work);
        std::fs::create_dir_all(work.join("netlists")).unwrap();
        let subckt = netlist.split_whitespace().nth(1).unwrap();
        std::fs::write(work.join(format!("netlists/{subckt}.spice")), netlist).unwrap();
        std::fs::write(work.join("models.lib"), ".lib tt\n.endl tt\n").unwrap();
        let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"));
        let kit = std::fs::read_to_string(kit_liberty_path(&pdk_root, "sky130hd", "tt").unwrap()).unwrap();
        let header = read_kit_header(&kit).unwrap();
        let corner = Corner { name: "tt".into(), section: "tt".into(), vdd: 1.8, temp: 25.0, header, models: work.join("models.lib") };
        (work, corner)
    }

    /// Limits of the first job of the law cell's only arc, or its error.
    fn search(name: &str, kind: &str, q_edge: &str, at: f64, moves: &str) -> Result<Vec<(String, f64)>> {
        search_with(name, kind, q_edge, at, moves, '+')
    }

    fn search_with(name: &str, kind: &str, q_edge: &str, at: f64, moves: &str, sign: char) -> Result<Vec<(String, f64)>> {
        let (cell_text, netlist) = law_cell(kind, q_edge, at, moves, sign);
        search_cell(name, &cell_text, &netlist, &["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"])
    }

    fn search_cell(name: &str, cell_text: &str, netlist: &str, ports: &[&str]) -> Result<Vec<(String, f64)>> {
        let (work, corner) = law_setup(name, netlist);
        let mut runner = Runner::new(&work.join("runs"));
        runner.quiet = true;
        let decks = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("decks");
        let setup = Setup { corner: &corner, netlists: work.join("netlists"), decks, runner: &runner };
        let cell = Cell::parse(cell_text).unwrap();
        let ports: Vec<String> = ports.iter().map(|s| s.to_string()).collect();
        let (_, _, job) = check_jobs(&setup, &cell, &ports, &cell.arcs[0]).unwrap().remove(0);
        let job = Job { points: job.points[..1].to_vec(), ..job };
        let output = runner.run(std::slice::from_ref(&job)).remove(0)?;
        job.points.iter().map(|label| Ok((label.clone(), point_limit(&output, label)?))).collect()
    }

    fn shift() -> f64 {
        20.0 * PS * (12.0_f64 / 7.0).ln()
    }

    #[test]
    fn setup_search_finds_the_ten_percent_pushout() {
        let limits = search("law-setup", "setup_rising", "R", 50.0 * PS, "off>20p").unwrap();
        let expected = 50.0 * PS + shift();
        assert!((limits[0].1 - expected).abs() < 0.5 * PS, "{limits:?} against {expected:e}");
    }

    #[test]
    fn hold_limits_found_from_either_side() {
        // a negative limit, where the first midpoint passes, and a positive
        // one, where it fails, so the two candidates meet in both orders
        for (name, at) in [("law-hold-negative", -1.2 * NS), ("law-hold-positive", 1.2 * NS)] {
            let limits = search(name, "hold_rising", "F", at, "1").unwrap();
            let expected = at + shift();
            assert!((limits[0].1 - expected).abs() < 0.5 * PS, "{name}: {limits:?} against {expected:e}");
        }
    }

    #[test]
    fn a_hold_that_speeds_clock_to_output_up_fails_too() {
        // Q comes 60 ps times the exponential early instead of late: at the
        // limit clock to output is 10 % under its 350 ps, 315 ps
        let limits = search_with("law-hold-early", "hold_rising", "F", -0.5 * NS, "1", '-').unwrap();
        let expected = -0.5 * NS + shift();
        assert!((limits[0].1 - expected).abs() < 0.5 * PS, "{limits:?} against {expected:e}");
    }

    #[test]
    fn an_unbracketed_point_fails_with_its_name() {
        // no pushout anywhere, so both ends pass through every doubling
        let error = search("law-never", "setup_rising", "R", -1.0, "1").unwrap_err().0;
        assert!(error.contains("not bracketed after 3 doublings") && error.contains("r5.0000ps_c5.0000ps"), "{error}");
        // passes far out and below zero, fails at the high end
        let error = search("law-inverted", "setup_rising", "R", -1.0, "max(off<0,off>4.5n)").unwrap_err().0;
        assert!(error.contains("low end passes"), "{error}");
    }

    /// A made-up latch whose Q follows D 300 ps after D crosses, later by
    /// 60 ps times exp(-(off-at)/20 ps), at most 1, where off is how long D
    /// leads GATE's fall. Measured from D, D to Q is 10 % over its 350 ps at
    /// off = at + 20 ps ln(12/7). Measured from GATE it would be that less
    /// the offset, and the limit would move by hundreds of picoseconds.
    fn law_latch(at: f64) -> (String, String) {
        let cell = "name = \"law_latch\"\n[[pin]]\nname = \"D\"\ndirection = \"input\"\n[[pin]]\nname = \"GATE\"\ndirection = \"input\"\nclock = true\n\
             [[pin]]\nname = \"Q\"\ndirection = \"output\"\nfunction = \"IQ\"\n\
             [storage]\nkind = \"latch\"\nstate = [\"IQ\", \"IQ_N\"]\nenable = \"GATE\"\ndata_in = \"D\"\n\
             [[leakage]]\nstate = { D = \"0\", GATE = \"1\", Q = \"0\" }\n\
             [[arc]]\nkind = \"setup_falling\"\nrelated = \"GATE\"\npin = \"D\"\noutput = \"Q\"\nrows = [ { GATE = \"F\", D = \"R\", Q = \"R\" } ]\n"
            .to_string();
        let crossing = "(5e-11+max(rr*0.5,rc*0.5)+max(-off,0))";
        let delay = format!("(300p+60p*min(1,exp(-(off-({at:e}))/20p)))");
        let netlist = format!(
            ".subckt law_latch D GATE VGND VNB VPB VPWR Q\n\
             bq Q 0 v = '1.8*min(1,max(0,(time-{crossing}-{delay})/100p))'\n.ends\n"
        );
        (cell, netlist)
    }

    #[test]
    fn latch_setup_is_judged_on_d_to_q_from_either_side() {
        for (name, at) in [("law-latch-negative", -1.2 * NS), ("law-latch-positive", 1.2 * NS)] {
            let (cell, netlist) = law_latch(at);
            let limits = search_cell(name, &cell, &netlist, &["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]).unwrap();
            let expected = at + shift();
            assert!((limits[0].1 - expected).abs() < 0.5 * PS, "{name}: {limits:?} against {expected:e}");
        }
    }

    /// A made-up clock gate whose GCLK, with GATE disabled in time, still
    /// makes a runt 100 ps after CLK crosses, with 100 ps edges and a 50 ps
    /// top that the 10 ps step can't miss, and falls back to 0. Its peak is VDD times
    /// exp(-(off-at)/20 ps), at most 1, so it is 10 % of VDD at
    /// off = at + 20 ps ln(10). The search's passing and failing offsets
    /// bracket that point only if a runt that settles still fails.
    fn law_gate(at: f64) -> (String, String) {
        let cell = "name = \"law_gate\"\n[[pin]]\nname = \"CLK\"\ndirection = \"input\"\nclock = true\n[[pin]]\nname = \"GATE\"\ndirection = \"input\"\n\
             [[pin]]\nname = \"GCLK\"\ndirection = \"output\"\nclock = true\n\
             [storage]\nkind = \"clock_gate\"\ngating = \"latch_posedge\"\nclock_pin = \"CLK\"\nenable_pin = \"GATE\"\nout_pin = \"GCLK\"\n\
             [[leakage]]\nstate = { CLK = \"0\", GATE = \"0\", GCLK = \"0\" }\n\
             [[arc]]\nkind = \"setup_rising\"\nrelated = \"CLK\"\npin = \"GATE\"\noutput = \"GCLK\"\nrows = [ { CLK = \"R\", GATE = \"F\", GCLK = \"0\" } ]\n"
            .to_string();
        let crossing = "(5e-11+max(rr*0.5,rc*0.5)+max(off,0))";
        let peak = format!("1.8*min(1,exp(-(off-({at:e}))/20p))");
        let netlist = format!(
            ".subckt law_gate CLK GATE VGND VNB VPB VPWR GCLK\n\
             bg GCLK 0 v = '{peak}*max(0,min(1,min((time-{crossing}-100p)/100p,({crossing}+350p-time)/100p)))'\n.ends\n"
        );
        (cell, netlist)
    }

    #[test]
    fn a_gclk_runt_past_a_tenth_of_vdd_fails_though_it_settles() {
        for (name, at) in [("law-gate-negative", -0.8 * NS), ("law-gate-positive", 0.6 * NS)] {
            let (cell, netlist) = law_gate(at);
            let limits = search_cell(name, &cell, &netlist, &["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]).unwrap();
            let expected = at + 20.0 * PS * 10.0_f64.ln();
            assert!((limits[0].1 - expected).abs() < 0.5 * PS, "{name}: {limits:?} against {expected:e}");
        }
    }
}
