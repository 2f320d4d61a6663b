use std::collections::BTreeMap;
use std::fmt::Write as _;

use crate::cells::{expand_free, when_of, Cell, Direction, Edge, State};
use crate::kit::Thresholds;
use crate::model::ReceiverCaps;
use crate::spice::{fill, load_template, Job, JobOutput};
use crate::units::{log_space, spice_number, NS, PS};
use crate::{bail, err, Result};

use super::grid::{BASE_POINTS, FIRST_LOAD, FIRST_SLEW, LAST_SLEW};
use super::stimulus::{base_fields, port_nodes, ramp_time, waveform, Timeline, CHECK_SETTLE, EDGE_TIME};
use super::Setup;

// Pin capacitance

/// Side levels for an input pin: the first row of the first arc related to
/// it, else the first leakage state.
pub fn side_levels(cell: &Cell, pin: &str) -> BTreeMap<String, State> {
    let row = cell
        .arcs
        .iter()
        .filter(|a| a.related == pin)
        .flat_map(|a| a.rows.first())
        .next()
        .cloned()
        .unwrap_or_else(|| cell.leakage[0].levels.clone());
    expand_free(&row).remove(0)
}

/// The falling edge comes after the pin has risen and the cell has settled,
/// so that both edges start from the state that the pin's low level and the
/// side levels give, as the hand check's single pulse does. A stored state
/// left to the operating point could differ between the two edges (RESET_B
/// of dfrtp_4 would clear Q on one and not the other).
pub fn pin_capacitance_job(setup: &Setup, cell: &Cell, ports: &[String], pin: &str, settle: f64) -> Result<Job> {
    let corner = setup.corner;
    let slew = log_space(FIRST_SLEW, LAST_SLEW, BASE_POINTS)[1];
    let ramp = ramp_time(slew, &corner.header, Edge::Rise);
    let sides = side_levels(cell, pin);
    let raised = BTreeMap::from([(pin.to_string(), State::Edges(vec![Edge::Rise]))]);
    let mut circuit = String::new();
    let mut windows = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let tag = if edge == Edge::Rise { "rise" } else { "fall" };
        let timeline = if edge == Edge::Rise { Timeline::plain() } else { Timeline::after(std::slice::from_ref(&raised), settle) };
        let supply = format!("p_{tag}");
        writeln!(circuit, "vdd_{tag} {supply} 0 {}", spice_number(corner.vdd)).unwrap();
        for input in cell.inputs() {
            let state = if input.name == pin {
                State::Edges(vec![edge])
            } else {
                match &sides[&input.name] {
                    State::Level(level) => State::Level(*level),
                    _ => State::Level(false),
                }
            };
            let init = if edge == Edge::Fall { raised.get(&input.name) } else { None };
            let line = waveform(&format!("v_{tag}_{}", input.name), &format!("{tag}_{}", input.name), init, &state, &timeline, corner.vdd, &spice_number(ramp))?;
            writeln!(circuit, "{line}").unwrap();
        }
        writeln!(circuit, "x_{tag} {} {}", port_nodes(ports, tag, &supply), cell.name).unwrap();
        for output in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
            writeln!(circuit, "c_{tag}_{} {tag}_{} 0 {}", output.name, output.name, spice_number(FIRST_LOAD)).unwrap();
        }
        windows.push((edge, timeline.edge));
    }
    let mut fields = base_fields(setup, cell);
    let mut stop = 0.0_f64;
    for (edge, at) in windows {
        let to = at + ramp + settle;
        stop = stop.max(to);
        let rise = edge == Edge::Rise;
        let cross = at + ramp * share_before_threshold(&corner.header.thresholds, edge)?;
        fields.insert(if rise { "rise_from" } else { "fall_from" }, spice_number(at - 0.5 * EDGE_TIME));
        fields.insert(if rise { "rise_to" } else { "fall_to" }, spice_number(to));
        fields.insert(if rise { "rise_ramp_from" } else { "fall_ramp_from" }, spice_number(at));
        fields.insert(if rise { "rise_ramp_to" } else { "fall_ramp_to" }, spice_number(at + ramp));
        fields.insert(if rise { "rise_cross" } else { "fall_cross" }, spice_number(cross));
    }
    fields.insert("pin", pin.to_string());
    fields.insert("circuit", circuit);
    fields.insert("step", spice_number((ramp / 40.0).clamp(0.05 * PS, 5.0 * PS)));
    fields.insert("stop", spice_number(stop));
    fields.insert("point", format!("{pin}_capacitance"));
    let template = load_template(&setup.decks, "capacitance.sp")?;
    Ok(Job { name: format!("{} pin {pin} capacitance", cell.name), deck: fill(&template, &fields)?, points: vec![format!("{pin}_capacitance")] })
}

/// Rise and fall capacitance from the charges a capacitance run printed.
/// The source delivers charge on the rising edge and takes it back on the
/// falling one, so a sign the other way means the edges are crossed.
pub fn capacitance_from(output: &JobOutput, pin: &str, vdd: f64) -> Result<(f64, f64)> {
    charges_over_swing(output, pin, vdd, "charge")
}

/// Rise and fall capacitance from the charge over the input ramp alone,
/// which the report gives beside the written figure.
pub fn transition_capacitance_from(output: &JobOutput, pin: &str, vdd: f64) -> Result<(f64, f64)> {
    charges_over_swing(output, pin, vdd, "ramp_charge")
}

fn charges_over_swing(output: &JobOutput, pin: &str, vdd: f64, name: &str) -> Result<(f64, f64)> {
    let point = format!("{pin}_capacitance");
    let rise = -output.get(&point, &format!("{name}_rise"))? / vdd;
    let fall = output.get(&point, &format!("{name}_fall"))? / vdd;
    if !(rise > 0.0 && fall > 0.0) {
        bail!("pin {pin}: {name} has the wrong sign (rise {rise:e} F, fall {fall:e} F)");
    }
    Ok((rise, fall))
}

/// Share of an edge's swing that lies before the input's delay threshold:
/// the threshold itself on a rise, the rest of the swing on a fall.
pub fn share_before_threshold(thresholds: &Thresholds, edge: Edge) -> Result<f64> {
    let (name, percent) = match edge {
        Edge::Rise => ("input_threshold_pct_rise", thresholds.input_rise),
        Edge::Fall => ("input_threshold_pct_fall", thresholds.input_fall),
    };
    if !(percent > 0.0 && percent < 100.0) {
        bail!("{name} is {percent}, and the receiver capacitance needs a threshold inside the swing");
    }
    Ok(match edge {
        Edge::Rise => percent / 100.0,
        Edge::Fall => 1.0 - percent / 100.0,
    })
}

/// Receiver capacitance of each edge: the charge into the pin from the
/// window start to the input's delay threshold over the swing up to it,
/// and the charge from there to the window end over the rest.
pub fn receiver_capacitance_from(output: &JobOutput, pin: &str, vdd: f64, thresholds: &Thresholds) -> Result<ReceiverCaps> {
    let point = format!("{pin}_capacitance");
    let mut pieces = [(0.0, 0.0); 2];
    for (slot, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
        let word = if edge == Edge::Rise { "rise" } else { "fall" };
        let share = share_before_threshold(thresholds, edge).map_err(|e| err!("pin {pin}: {e}"))?;
        let sign = if edge == Edge::Rise { -1.0 } else { 1.0 };
        let charge = |part: &str| output.get(&point, &format!("{part}_charge_{word}")).map(|q| sign * q).map_err(|e| err!("pin {pin}: {e}"));
        let first = charge("before")? / (share * vdd);
        let second = charge("after")? / ((1.0 - share) * vdd);
        if !(first > 0.0 && first.is_finite() && second > 0.0 && second.is_finite()) {
            bail!("pin {pin}: receiver capacitance on the {word} is {first:e} F before the threshold and {second:e} F after it");
        }
        pieces[slot] = (first, second);
    }
    Ok(ReceiverCaps { rise: pieces[0], fall: pieces[1] })
}

/// Settling time after the ramp over which the pin charge is integrated.
pub const CAPACITANCE_SETTLE: f64 = 1.0 * NS;

// Leakage

/// Length of a leakage run after an initial phase, and the two windows at
/// its end whose mean supply currents must agree within `LEAKAGE_SETTLED`.
/// On dfrtp_4 the current was 4.1 nA at 10 ns, 57 pA at 300 ns, 17 pA at
/// 3 us and 11.0 pA at 30 us (tests/cases/supply_tail.sp), against 10 to
/// 11 pA at an operating point. The scan and enable flops fall slower: at
/// 30 us sdfxtp_1 still drew up to 17 % more than at 60 us, and 8.5 % more
/// than at 2 ms, which it is within 0.5 % of at 300 us
/// (tests/cases/leakage_tail.sp).
pub const LEAKAGE_STOP: f64 = 300e-6;
pub const LEAKAGE_WINDOW: f64 = 50e-6;
pub const LEAKAGE_SETTLED: f64 = 0.02;

/// Largest step of a leakage run, where nothing moves but the slow tail.
/// A 1 us step gave the current of a 100 ns step within 0.05 % at 300 us.
pub const LEAKAGE_STEP: f64 = 1e-6;

/// Leakage runs: one operating point for the states that need no initial
/// phase, and one long transient for those that do. Each state is printed
/// as `leakage_sN` under the point `leakage`.
pub fn leakage_jobs(setup: &Setup, cell: &Cell, ports: &[String]) -> Result<Vec<Job>> {
    let corner = setup.corner;
    let vdd = corner.vdd;
    let mut plain = (String::new(), String::new());
    let mut phased = (String::new(), String::new());
    for (number, state) in cell.leakage.iter().enumerate() {
        let tag = format!("s{number}");
        let supply = format!("p_{tag}");
        let (circuit, measures) = if state.init.is_empty() { &mut plain } else { &mut phased };
        writeln!(circuit, "vdd_{tag} {supply} 0 {}", spice_number(vdd)).unwrap();
        let timeline = Timeline::after(std::slice::from_ref(&state.init), CHECK_SETTLE);
        for input in cell.inputs() {
            let level = state.levels.get(&input.name).ok_or_else(|| err!("{}: leakage state {} gives no level for {}", cell.name, number + 1, input.name))?;
            let line = waveform(&format!("v_{tag}_{}", input.name), &format!("{tag}_{}", input.name), state.init.get(&input.name), level, &timeline, vdd, "0")?;
            writeln!(circuit, "{line}").unwrap();
        }
        writeln!(circuit, "x_{tag} {} {}", port_nodes(ports, &tag, &supply), cell.name).unwrap();

        if state.init.is_empty() {
            writeln!(measures, "let power_{tag} = -i(vdd_{tag}) * {}", spice_number(vdd)).unwrap();
            writeln!(measures, "echo \"leakage_{tag} = $&power_{tag}\"").unwrap();
        } else {
            let late = LEAKAGE_STOP - LEAKAGE_WINDOW;
            let early = late - LEAKAGE_WINDOW;
            writeln!(measures, "meas tran m_late_{tag} avg i(vdd_{tag}) from={} to={}", spice_number(late), spice_number(LEAKAGE_STOP)).unwrap();
            writeln!(measures, "meas tran m_early_{tag} avg i(vdd_{tag}) from={} to={}", spice_number(early), spice_number(late)).unwrap();
            writeln!(measures, "echo \"leakage_{tag} = $&m_late_{tag}\"").unwrap();
            writeln!(measures, "echo \"early_{tag} = $&m_early_{tag}\"").unwrap();
        }
        for pin in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
            if let Some(State::Level(_)) = state.levels.get(&pin.name) {
                let probe = if state.init.is_empty() { format!("let m_level_{tag}_{0} = v({tag}_{0})", pin.name) } else { format!("meas tran m_level_{tag}_{0} find v({tag}_{0}) at={1}", pin.name, spice_number(LEAKAGE_STOP - 1.0 * NS)) };
                writeln!(measures, "{probe}").unwrap();
                writeln!(measures, "echo \"level_{tag}_{0} = $&m_level_{tag}_{0}\"", pin.name).unwrap();
            }
        }
    }

    let mut jobs = Vec::new();
    for (circuit, measures, template, name) in [
        (&plain.0, &plain.1, "leakage.sp", "leakage"),
        (&phased.0, &phased.1, "leakage_phase.sp", "leakage of stored states"),
    ] {
        if circuit.is_empty() {
            continue;
        }
        let mut fields = base_fields(setup, cell);
        fields.insert("circuit", circuit.clone());
        fields.insert("measures", measures.clone());
        fields.insert("point", "leakage".to_string());
        if template == "leakage_phase.sp" {
            fields.insert("step", spice_number(1.0 * NS));
            fields.insert("stop", spice_number(LEAKAGE_STOP));
            fields.insert("largest", spice_number(LEAKAGE_STEP));
        }
        let template = load_template(&setup.decks, template)?;
        jobs.push(Job { name: format!("{} {name}", cell.name), deck: fill(&template, &fields)?, points: vec!["leakage".to_string()] });
    }
    Ok(jobs)
}

/// Leakage power of every state from the leakage runs, in the order of the
/// cell file. A state whose output is not at the level it names, or whose
/// supply current still moves at the end of its run, fails.
pub fn leakage_from(cell: &Cell, outputs: &[JobOutput], vdd: f64) -> Result<Vec<(String, f64)>> {
    let mut leakage = Vec::new();
    for (number, state) in cell.leakage.iter().enumerate() {
        let tag = format!("s{number}");
        let when = when_of(&state.levels);
        let named = |e: crate::Error| err!("{}: leakage state {when}: {e}", cell.name);
        let found = |name: &str| outputs.iter().find_map(|o| o.get("leakage", name).ok()).ok_or_else(|| err!("no result {name}"));
        let power = if state.init.is_empty() {
            found(&format!("leakage_{tag}")).map_err(named)?
        } else {
            let late = -found(&format!("leakage_{tag}")).map_err(named)?;
            let early = -found(&format!("early_{tag}")).map_err(named)?;
            if (early - late).abs() > LEAKAGE_SETTLED * late.abs() {
                return Err(named(err!("supply current moved from {early:e} to {late:e} A over the last windows")));
            }
            late * vdd
        };
        if !(power > 0.0) {
            return Err(named(err!("draws {power:e} W")));
        }
        for pin in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
            if let Some(State::Level(expected)) = state.levels.get(&pin.name) {
                let level = found(&format!("level_{tag}_{}", pin.name)).map_err(named)?;
                let target = if *expected { vdd } else { 0.0 };
                if (level - target).abs() > 0.1 * vdd {
                    return Err(named(err!("{} is at {level:.3} V", pin.name)));
                }
            }
        }
        leakage.push((when, power));
    }
    Ok(leakage)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::JobOutput;

    fn delay_output(values: &[(&str, f64)]) -> JobOutput {
        let results = values.iter().map(|(k, v)| (k.to_string(), *v)).collect();
        JobOutput { points: BTreeMap::from([("p".to_string(), results)]) }
    }

    #[test]
    fn capacitance_sign_catches_crossed_edges() {
        let output = delay_output(&[("charge_rise", -9e-15), ("charge_fall", 8e-15), ("ramp_charge_rise", -4.5e-15), ("ramp_charge_fall", 2e-15)]);
        let output = JobOutput { points: BTreeMap::from([("A_capacitance".to_string(), output.points["p"].clone())]) };
        let (rise, fall) = capacitance_from(&output, "A", 1.8).unwrap();
        assert!((rise - 5e-15).abs() < 1e-20 && (fall - 8e-15 / 1.8).abs() < 1e-20);
        let (rise, fall) = transition_capacitance_from(&output, "A", 1.8).unwrap();
        assert!((rise - 2.5e-15).abs() < 1e-20 && (fall - 2e-15 / 1.8).abs() < 1e-20);
        let crossed = delay_output(&[("charge_rise", 9e-15), ("charge_fall", -8e-15)]);
        let crossed = JobOutput { points: BTreeMap::from([("A_capacitance".to_string(), crossed.points["p"].clone())]) };
        assert!(capacitance_from(&crossed, "A", 1.8).is_err());
    }

    /// Thresholds of 30 % on the rise and 40 % on the fall, so that the
    /// swing before the threshold is 0.54 V on the rise and 1.08 V on the fall.
    fn uneven() -> Thresholds {
        let mut thresholds = crate::kit::test_header("tt_025C_1v80").thresholds;
        thresholds.input_rise = 30.0;
        thresholds.input_fall = 40.0;
        thresholds
    }

    fn receiver_output(charges: [f64; 4]) -> JobOutput {
        let names = ["before_charge_rise", "after_charge_rise", "before_charge_fall", "after_charge_fall"];
        let results = names.iter().zip(charges).map(|(name, q)| (name.to_string(), q)).collect();
        JobOutput { points: BTreeMap::from([("CLK_capacitance".to_string(), results)]) }
    }

    #[test]
    fn receiver_capacitance_splits_each_edge_at_its_threshold() {
        let output = receiver_output([-0.81e-15, -3.15e-15, 1.62e-15, 1.512e-15]);
        let caps = receiver_capacitance_from(&output, "CLK", 1.8, &uneven()).unwrap();
        let near = |a: f64, b: f64| (a - b).abs() < 1e-27;
        assert!(near(caps.rise.0, 1.5e-15) && near(caps.rise.1, 2.5e-15), "{caps:?}");
        assert!(near(caps.fall.0, 1.5e-15) && near(caps.fall.1, 2.1e-15), "{caps:?}");

        // a consistency test, never a check: the pieces weighted by their
        // swings give back the whole-swing figure of the same run
        let mut output = output;
        let results = output.points.get_mut("CLK_capacitance").unwrap();
        results.insert("charge_rise".into(), -0.81e-15 - 3.15e-15);
        results.insert("charge_fall".into(), 1.62e-15 + 1.512e-15);
        let (rise, fall) = capacitance_from(&output, "CLK", 1.8).unwrap();
        assert!(near(caps.rise.0 * 0.54 + caps.rise.1 * 1.26, rise * 1.8));
        assert!(near(caps.fall.0 * 1.08 + caps.fall.1 * 0.72, fall * 1.8));
    }

    #[test]
    fn receiver_capacitance_of_the_wrong_sign_or_missing_fails_by_pin() {
        let fails = |output: &JobOutput, thresholds: &Thresholds, says: &str| {
            let error = receiver_capacitance_from(output, "CLK", 1.8, thresholds).unwrap_err().0;
            assert!(error.contains("pin CLK") && error.contains(says), "{says}: {error}");
        };
        let tiny = 1e-30;
        assert!(receiver_capacitance_from(&receiver_output([-tiny, -3e-15, 1e-15, tiny]), "CLK", 1.8, &uneven()).is_ok());
        fails(&receiver_output([tiny, -3e-15, 1e-15, 1e-15]), &uneven(), "on the rise");
        fails(&receiver_output([-1e-15, -3e-15, 1e-15, -tiny]), &uneven(), "on the fall");
        fails(&receiver_output([-1e-15, 0.0, 1e-15, 1e-15]), &uneven(), "on the rise");
        fails(&receiver_output([-1e-15, -3e-15, f64::NAN, 1e-15]), &uneven(), "on the fall");
        fails(&receiver_output([-1e-15, -f64::INFINITY, 1e-15, 1e-15]), &uneven(), "on the rise");

        let mut output = receiver_output([-1e-15, -3e-15, 1e-15, 1e-15]);
        output.points.get_mut("CLK_capacitance").unwrap().remove("after_charge_fall");
        fails(&output, &uneven(), "after_charge_fall");

        let mut edge = uneven();
        edge.input_fall = 100.0;
        fails(&receiver_output([-1e-15, -3e-15, 1e-15, 1e-15]), &edge, "input_threshold_pct_fall is 100");
        edge.input_fall = 99.9;
        assert!(receiver_capacitance_from(&receiver_output([-1e-15, -3e-15, 1e-15, 1e-15]), "CLK", 1.8, &edge).is_ok());
        edge.input_rise = 0.0;
        assert!(share_before_threshold(&edge, Edge::Rise).unwrap_err().0.contains("input_threshold_pct_rise is 0"));
    }

    /// `from` and `to` of one measure of a deck.
    fn window(deck: &str, measure: &str) -> (f64, f64) {
        let line = deck.lines().find(|l| l.starts_with(&format!("meas tran {measure} "))).unwrap_or_else(|| panic!("no {measure}"));
        let value = |key: &str| line.split_whitespace().find_map(|w| w.strip_prefix(key)).unwrap().parse::<f64>().unwrap();
        (value("from="), value("to="))
    }

    #[test]
    fn each_edge_splits_where_its_own_ramp_passes_its_threshold() {
        let mut corner = crate::model::test_corner();
        corner.header.thresholds = uneven();
        let runner = crate::spice::Runner::new(std::path::Path::new("target/test-runs/unused"));
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let setup = Setup { corner: &corner, netlists: root.join("build/extracted"), decks: root.join("decks"), runner: &runner };
        let cell = Cell::parse(include_str!("../../cells/sky130_fd_sc_hd__dfrtp_4.toml")).unwrap();
        let ports: Vec<String> = ["CLK", "D", "Q", "RESET_B", "VGND", "VNB", "VPB", "VPWR"].map(String::from).to_vec();
        let deck = pin_capacitance_job(&setup, &cell, &ports, "CLK", CAPACITANCE_SETTLE).unwrap().deck;

        for (word, share) in [("rise", 0.3), ("fall", 0.6)] {
            let (start, end) = window(&deck, &format!("m_ramp_{word}"));
            let (from, cross) = window(&deck, &format!("m_before_{word}"));
            let (after, to) = window(&deck, &format!("m_after_{word}"));
            assert!((cross - (start + share * (end - start))).abs() < 1e-6 * cross, "{word}: {cross:e} in {start:e} to {end:e}");
            assert_eq!(after, cross);
            assert_eq!((from, to), window(&deck, &format!("m_{word}")));
        }
    }
}
