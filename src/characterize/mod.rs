use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::cells::{Arc, Cell, DELAY_KINDS};
use crate::model::{CellModel, Corner};
use crate::spice::{cpu_seconds, Runner};
use crate::{bail, err, Result};

pub mod grid;
pub mod stimulus;
pub mod delay;
pub mod statics;
pub mod constraint;
pub mod power;

pub use delay::characterize_arc;
pub use grid::{BASE_POINTS, FIRST_LOAD, FIRST_SLEW, LAST_SLEW};
pub use statics::{capacitance_from, leakage_from, leakage_jobs, pin_capacitance_job, side_levels, CAPACITANCE_SETTLE};
pub use stimulus::{base_fields, port_nodes, ramp_time};

/// gmin of every deck. At ngspice's default of 1e-12 the gmin conductances
/// carry most of a small cell's leakage (6.5 of the 6.6 pW of clkinv_2 with A
/// low), so we use 1e-15 and give the sign-off the same option.
pub const GMIN: f64 = 1e-15;

pub struct Setup<'a> {
    pub corner: &'a Corner,
    pub netlists: PathBuf,
    pub decks: PathBuf,
    pub runner: &'a Runner,
}

// Cell

/// Cell area from the kit's LEF, in square microns.
pub fn lef_area(lef_text: &str, cell: &str) -> Result<f64> {
    let mut inside = false;
    for line in lef_text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => inside = *name == cell,
            ["SIZE", width, "BY", height, ..] if inside => {
                let width: f64 = width.parse().map_err(|_| err!("{cell}: LEF SIZE width '{width}'"))?;
                let height: f64 = height.parse().map_err(|_| err!("{cell}: LEF SIZE height '{height}'"))?;
                return Ok(width * height);
            }
            _ => {}
        }
    }
    bail!("{cell}: no SIZE in the kit's LEF")
}

/// Ports of the cell's extracted netlist, in the kit's order, which must
/// hold every pin of the cell file.
pub fn netlist_ports(setup: &Setup, cell: &Cell) -> Result<Vec<String>> {
    let path = setup.netlists.join(format!("{}.spice", cell.name));
    let netlist = std::fs::read_to_string(&path).map_err(|e| err!("{}: can't read {}: {e}", cell.name, path.display()))?;
    let ports = crate::extract::subckt_ports(&netlist, &cell.name)?;
    for pin in &cell.pins {
        if !ports.contains(&pin.name) {
            bail!("{}: pin {} is not a port of {}", cell.name, pin.name, path.display());
        }
    }
    Ok(ports)
}

/// Some arcs of a cell, judged against the leakage of its states from a
/// library written before, as the CI sample takes them.
pub struct Part {
    pub arcs: Vec<Arc>,
    pub leakage: Vec<(String, f64)>,
}

/// Every table of a cell, or with a part only the part's arcs. A part
/// leaves pin capacitance, receiver capacitance and pin power empty and
/// takes its leakage.
pub fn characterize_cell(setup: &Setup, cell: &Cell, lef_text: &str, part: Option<&Part>) -> Result<CellModel> {
    let ports = netlist_ports(setup, cell)?;
    let area = lef_area(lef_text, &cell.name)?;
    let mut steps = Vec::new();
    let mut clock = cpu_seconds();
    let mut lap = |name: String, steps: &mut Vec<(String, f64)>| {
        let now = cpu_seconds();
        steps.push((name, now - clock));
        clock = now;
    };

    // leakage and pin capacitance share one round of runs
    let mut pin_caps = BTreeMap::new();
    let mut transition_caps = BTreeMap::new();
    let mut receiver_caps = BTreeMap::new();
    let leakage = match part {
        Some(part) => part.leakage.clone(),
        None => {
            let mut jobs = leakage_jobs(setup, cell, &ports)?;
            let leakage_count = jobs.len();
            let inputs: Vec<String> = cell.inputs().map(|p| p.name.clone()).collect();
            for pin in &inputs {
                jobs.push(pin_capacitance_job(setup, cell, &ports, pin, CAPACITANCE_SETTLE)?);
            }
            let mut outputs = setup.runner.run(&jobs).into_iter();
            let leakage_outputs = outputs.by_ref().take(leakage_count).collect::<Result<Vec<_>>>()?;
            let leakage = leakage_from(cell, &leakage_outputs, setup.corner.vdd)?;
            for (pin, output) in inputs.iter().zip(outputs) {
                let output = output?;
                pin_caps.insert(pin.clone(), capacitance_from(&output, pin, setup.corner.vdd)?);
                transition_caps.insert(pin.clone(), statics::transition_capacitance_from(&output, pin, setup.corner.vdd)?);
                let receiver = statics::receiver_capacitance_from(&output, pin, setup.corner.vdd, &setup.corner.header.thresholds);
                receiver_caps.insert(pin.clone(), receiver.map_err(|e| err!("{}: {e}", cell.name))?);
            }
            lap("leakage and pin capacitance".into(), &mut steps);
            leakage
        }
    };

    let leakage_by_state: BTreeMap<String, f64> = leakage.iter().cloned().collect();
    let mut arcs = Vec::new();
    let mut checks = Vec::new();
    for arc in cell.arcs.iter().filter(|arc| part.is_none_or(|p| p.arcs.contains(arc))) {
        if DELAY_KINDS.contains(&arc.kind.as_str()) {
            arcs.push(characterize_arc(setup, cell, &ports, arc, &leakage_by_state, None)?);
            lap(format!("{} {} to {}", arc.kind, arc.related, arc.pin), &mut steps);
        } else {
            checks.push(arc);
        }
    }

    // every check table of the cell is refined in the same rounds
    let (constraints, check_grids) = if checks.is_empty() {
        (Vec::new(), Vec::new())
    } else {
        let refined = constraint::characterize_checks(setup, cell, &ports, &checks)?;
        lap(format!("{} timing checks", checks.len()), &mut steps);
        refined
    };
    let mut pin_power = Vec::new();
    for rows in cell.power.iter().filter(|_| part.is_none()) {
        pin_power.push(power::characterize_pin_power(setup, cell, &ports, rows, &leakage_by_state)?);
        lap(format!("energy of {} with the outputs holding", rows.pin), &mut steps);
    }
    Ok(CellModel { cell: cell.clone(), area, ports, pin_caps, transition_caps, receiver_caps, leakage, arcs, constraints, check_grids, pin_power, max_transition: LAST_SLEW, steps })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lef_area_of_a_macro() {
        let lef = "MACRO other\n  SIZE 9.0 BY 9.0 ;\nEND other\nMACRO inv\n  CLASS CORE ;\n  SIZE 1.840 BY 2.720 ;\nEND inv\n";
        assert!((lef_area(lef, "inv").unwrap() - 5.0048).abs() < 1e-12);
        assert!(lef_area(lef, "nand").is_err());
        assert!(lef_area(&lef.replace("1.840", "1,84"), "inv").is_err());
    }
}
