use std::collections::BTreeMap;
use std::fmt::Write as _;

use crate::cells::{expand_free, Cell, Direction, Edge, State};
use crate::spice::{fill, load_template, Job, JobOutput};
use crate::units::{log_space, spice_number, NS, PS};
use crate::{bail, Result};

use super::grid::{BASE_POINTS, FIRST_LOAD, FIRST_SLEW, LAST_SLEW};
use super::stimulus::{base_fields, level_of, port_nodes, ramp_time, waveform, Timeline, EDGE_TIME};
use super::Setup;

// Pin capacitance

/// Side levels for an input pin: those of the first row that switches it,
/// else the first leakage state.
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

pub fn pin_capacitance_job(setup: &Setup, cell: &Cell, ports: &[String], pin: &str, settle: f64) -> Result<Job> {
    let corner = setup.corner;
    let slew = log_space(FIRST_SLEW, LAST_SLEW, BASE_POINTS)[1];
    let ramp = ramp_time(slew, &corner.header, Edge::Rise);
    let sides = side_levels(cell, pin);
    let mut circuit = String::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let tag = if edge == Edge::Rise { "rise" } else { "fall" };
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
            let line = waveform(
                &format!("v_{tag}_{}", input.name),
                &format!("{tag}_{}", input.name),
                None,
                &state,
                &Timeline::plain(),
                corner.vdd,
                &spice_number(ramp),
            )?;
            writeln!(circuit, "{line}").unwrap();
        }
        writeln!(circuit, "x_{tag} {} {}", port_nodes(ports, tag, &supply), cell.name).unwrap();
        for output in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
            writeln!(circuit, "c_{tag}_{} {tag}_{} 0 {}", output.name, output.name, spice_number(FIRST_LOAD)).unwrap();
        }
    }
    let to = EDGE_TIME + ramp + settle;
    let mut fields = base_fields(setup, cell);
    fields.insert("pin", pin.to_string());
    fields.insert("circuit", circuit);
    fields.insert("step", spice_number((ramp / 40.0).clamp(0.05 * PS, 5.0 * PS)));
    fields.insert("stop", spice_number(to));
    fields.insert("point", format!("{pin}_capacitance"));
    for name in ["rise", "fall"] {
        fields.insert(if name == "rise" { "rise_from" } else { "fall_from" }, spice_number(0.5 * EDGE_TIME));
        fields.insert(if name == "rise" { "rise_to" } else { "fall_to" }, spice_number(to));
    }
    let template = load_template(&setup.decks, "capacitance.sp")?;
    Ok(Job { name: format!("{} pin {pin} capacitance", cell.name), deck: fill(&template, &fields)?, points: vec![format!("{pin}_capacitance")] })
}

/// Rise and fall capacitance from the charges a capacitance run printed.
/// The source delivers charge on the rising edge and takes it back on the
/// falling one, so a sign the other way means the edges are crossed.
pub fn capacitance_from(output: &JobOutput, pin: &str, vdd: f64) -> Result<(f64, f64)> {
    let point = format!("{pin}_capacitance");
    let rise = -output.get(&point, "charge_rise")? / vdd;
    let fall = output.get(&point, "charge_fall")? / vdd;
    if !(rise > 0.0 && fall > 0.0) {
        bail!("pin {pin}: charge has the wrong sign (rise {rise:e} F, fall {fall:e} F)");
    }
    Ok((rise, fall))
}

/// Settling time after the ramp over which the pin charge is integrated.
pub const CAPACITANCE_SETTLE: f64 = 1.0 * NS;

// Leakage

pub fn leakage_job(setup: &Setup, cell: &Cell, ports: &[String]) -> Result<Job> {
    let corner = setup.corner;
    let mut circuit = String::new();
    let mut measures = String::new();
    for (number, state) in cell.leakage.iter().enumerate() {
        let tag = format!("s{number}");
        let supply = format!("p_{tag}");
        writeln!(circuit, "vdd_{tag} {supply} 0 {}", spice_number(corner.vdd)).unwrap();
        for input in cell.inputs() {
            let level = match state.levels.get(&input.name) {
                Some(State::Level(level)) => *level,
                Some(_) => bail!("{}: leakage state {} needs an initial phase, which is not characterised yet", cell.name, number + 1),
                None => bail!("{}: leakage state {} gives no level for {}", cell.name, number + 1, input.name),
            };
            writeln!(circuit, "v_{tag}_{0} {tag}_{0} 0 {1}", input.name, level_of(level, corner.vdd)).unwrap();
        }
        writeln!(circuit, "x_{tag} {} {}", port_nodes(ports, &tag, &supply), cell.name).unwrap();
        writeln!(measures, "let power_{tag} = -i(vdd_{tag}) * {}", spice_number(corner.vdd)).unwrap();
        writeln!(measures, "echo \"leakage_{tag} = $&power_{tag}\"").unwrap();
    }
    let mut fields = base_fields(setup, cell);
    fields.insert("circuit", circuit);
    fields.insert("measures", measures);
    fields.insert("point", "leakage".to_string());
    let template = load_template(&setup.decks, "leakage.sp")?;
    Ok(Job { name: format!("{} leakage", cell.name), deck: fill(&template, &fields)?, points: vec!["leakage".to_string()] })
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
        let output = delay_output(&[("charge_rise", -9e-15), ("charge_fall", 8e-15)]);
        let output = JobOutput { points: BTreeMap::from([("A_capacitance".to_string(), output.points["p"].clone())]) };
        let (rise, fall) = capacitance_from(&output, "A", 1.8).unwrap();
        assert!((rise - 5e-15).abs() < 1e-20 && (fall - 8e-15 / 1.8).abs() < 1e-20);
        let crossed = delay_output(&[("charge_rise", 9e-15), ("charge_fall", -8e-15)]);
        let crossed = JobOutput { points: BTreeMap::from([("A_capacitance".to_string(), crossed.points["p"].clone())]) };
        assert!(capacitance_from(&crossed, "A", 1.8).is_err());
    }
}
