use std::collections::BTreeMap;
use std::fmt::Write as _;

use crate::cells::{Cell, Direction, Edge, PinPowerRows, State};
use crate::model::PinPower;
use crate::spice::{fill, load_template, Job, JobOutput};
use crate::table::Table1;
use crate::units::{log_space, spice_number};
use crate::{bail, err, Result};

use super::constraint::CHECK_LOAD;
use super::delay::{delay_timing, event_energy, grid_source, largest_step, point_label, supply_measures};
use super::grid::{BASE_POINTS, FIRST_SLEW, LAST_SLEW};
use super::stimulus::{base_fields, port_nodes, ramp_time, waveform, Timeline};
use super::Setup;

fn power_circuit(cell: &Cell, ports: &[String], power: &PinPowerRows, vdd: f64) -> Result<(String, String)> {
    let timeline = Timeline::after(&power.init, super::stimulus::QUIET_SETTLE);
    let mut circuit = if timeline.settle.is_some() { grid_source(timeline.edge) } else { String::new() };
    let mut measures = String::new();
    for (r, row) in power.rows.iter().enumerate() {
        let tag = format!("r{r}");
        let supply = format!("p_{tag}");
        writeln!(circuit, "vdd_{tag} {supply} 0 {}", spice_number(vdd)).unwrap();
        for pin in cell.inputs() {
            let line = waveform(&format!("v_{tag}_{}", pin.name), &format!("{tag}_{}", pin.name), power.init[r].get(&pin.name), &row[&pin.name], &timeline, vdd, "ramp")?;
            writeln!(circuit, "{line}").unwrap();
        }
        writeln!(circuit, "x_{tag} {} {}", port_nodes(ports, &tag, &supply), cell.name).unwrap();
        for output in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
            writeln!(circuit, "c_{tag}_{0} {tag}_{0} 0 'cload'", output.name).unwrap();
        }
        measures.push_str(&supply_measures(cell, &power.init[r], &tag, &timeline));
    }
    Ok((circuit, measures))
}

/// Energy of an input pin's own edges at which the outputs hold, over the
/// base slews. Rows of the same edge are averaged, because Liberty keeps one
/// table for each edge of a pin.
pub fn characterize_pin_power(setup: &Setup, cell: &Cell, ports: &[String], power: &PinPowerRows, leakage: &BTreeMap<String, f64>) -> Result<PinPower> {
    let corner = setup.corner;
    let vdd = corner.vdd;
    let named = |e: crate::Error| err!("{} pin {} power: {e}", cell.name, power.pin);
    let (circuit, measures) = power_circuit(cell, ports, power, vdd).map_err(named)?;
    let timeline = Timeline::after(&power.init, super::stimulus::QUIET_SETTLE);
    let slews = log_space(FIRST_SLEW, LAST_SLEW, BASE_POINTS);
    let mut fields = base_fields(setup, cell);
    let mut windows = Vec::new();
    let (mut ramps, mut loads, mut stops, mut steps, mut labels) = (Vec::new(), Vec::new(), Vec::new(), Vec::new(), Vec::new());
    for &slew in &slews {
        let ramp = ramp_time(slew, &corner.header, Edge::Rise);
        let (stop, step) = delay_timing(timeline.edge, ramp, CHECK_LOAD);
        ramps.push(spice_number(ramp));
        loads.push(spice_number(CHECK_LOAD));
        stops.push(spice_number(stop));
        steps.push(spice_number(step));
        labels.push(point_label(slew, CHECK_LOAD));
        windows.push(stop - timeline.edge);
    }
    fields.insert("arc", format!("pin {} with its outputs holding", power.pin));
    fields.insert("circuit", circuit);
    fields.insert("measures", measures);
    fields.insert("ramps", ramps.join(" "));
    fields.insert("loads", loads.join(" "));
    fields.insert("stops", stops.join(" "));
    fields.insert("steps", steps.join(" "));
    fields.insert("labels", labels.join(" "));
    fields.insert("largest", largest_step(&timeline));
    fields.insert("indices", (1..=slews.len()).map(|k| k.to_string()).collect::<Vec<_>>().join(" "));
    let template = load_template(&setup.decks, "delay.sp")?;
    let job = Job { name: format!("{} pin {} power", cell.name, power.pin), deck: fill(&template, &fields)?, points: labels.clone() };
    let output = setup.runner.run(std::slice::from_ref(&job)).remove(0).map_err(named)?;
    pin_power_from(cell, power, &output, &labels, &slews, &windows, vdd, leakage).map_err(named)
}

/// The mean energy of each edge's rows at every slew.
#[allow(clippy::too_many_arguments)]
pub fn pin_power_from(cell: &Cell, power: &PinPowerRows, output: &JobOutput, labels: &[String], slews: &[f64], windows: &[f64], vdd: f64, leakage: &BTreeMap<String, f64>) -> Result<PinPower> {
    let mut rise = Vec::new();
    let mut fall = Vec::new();
    for ((label, &window), _) in labels.iter().zip(windows).zip(slews) {
        let mut sums = [(0.0, 0usize); 2];
        for (r, row) in power.rows.iter().enumerate() {
            let edge = match &row[&power.pin] {
                State::Edges(edges) => edges[0],
                _ => bail!("row {} does not move {}", r + 1, power.pin),
            };
            let energy = event_energy(cell, &power.init[r], row, output, label, &format!("r{r}"), window, vdd, leakage)
                .map_err(|e| err!("point {label} row {}: {e}", r + 1))?;
            let sum = &mut sums[(edge == Edge::Fall) as usize];
            sum.0 += energy;
            sum.1 += 1;
        }
        for ((total, count), (table, way)) in sums.into_iter().zip([(&mut rise, "up"), (&mut fall, "down")]) {
            if count == 0 {
                bail!("no row moves {} {way}", power.pin);
            }
            table.push(total / count as f64);
        }
    }
    Ok(PinPower { pin: power.pin.clone(), rise: Table1::new(slews.to_vec(), rise)?, fall: Table1::new(slews.to_vec(), fall)? })
}
