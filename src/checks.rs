use std::fmt::Write as _;

use std::collections::BTreeMap;

use crate::cells::{expand_free, when_of, Cell, Direction, Edge, State, DELAY_KINDS};
use crate::characterize::stimulus::{waveform, Timeline, CHECK_SETTLE};
use crate::characterize::{base_fields, netlist_ports, port_nodes, ramp_time, side_levels, Setup, BASE_POINTS, FIRST_LOAD, FIRST_SLEW, LAST_SLEW};
use crate::model::ReceiverCaps;
use crate::spice::{fill, load_template, Job};
use crate::units::{log_space, spice_number, FF, NS, NW, PF, PJ, PS};
use crate::{bail, err, Result};

/// Prints the reports of the passing comparisons, and fails with the others.
pub(crate) fn report_or_fail(title: &str, results: Vec<Result<String>>) -> Result<()> {
    let mut failed = Vec::new();
    for result in results {
        match result {
            Ok(report) => print!("{report}"),
            Err(e) => failed.push(e.0),
        }
    }
    if failed.is_empty() { Ok(()) } else { bail!("{title} hand check failed:\n{}", failed.join("\n")) }
}

/// Relative gap between a written and a checked figure, within `bound`.
fn within(name: &str, written: f64, checked: f64, bound: f64, unit: &str, report: &mut String) -> bool {
    let error = (written - checked) / checked.abs();
    writeln!(report, "{name}: Liberty {written:.6} {unit}, hand check {checked:.6} {unit}, {:+.2} %", error * 100.0).unwrap();
    error.abs() <= bound
}

// Pin capacitance

/// Allowed gap between the written pin capacitance and the hand check.
pub const HAND_CHECK_CAPACITANCE: f64 = 0.03;

/// Compares the written rise and fall capacitance with the hand check.
/// Where the two edges differ by more than twice the bound, written values
/// swapped between them fail. Where they differ by less, a swap would change
/// nothing, and the report says so.
pub fn compare_capacitance(pin: &str, written: (f64, f64), checked: (f64, f64)) -> Result<String> {
    let mut report = String::new();
    let mut failed = Vec::new();
    for (name, w, c) in [("rise", written.0, checked.0), ("fall", written.1, checked.1)] {
        if !within(&format!("{pin} {name}_capacitance"), w / FF, c / FF, HAND_CHECK_CAPACITANCE, "fF", &mut report) {
            failed.push(format!("{name} misses by more than {} %", HAND_CHECK_CAPACITANCE * 100.0));
        }
    }
    let spread = (checked.0 - checked.1).abs() / checked.0.min(checked.1);
    if spread <= 2.0 * HAND_CHECK_CAPACITANCE {
        writeln!(report, "{pin}: rise and fall differ by {:.2} %, so a swap between them would not show and would change nothing", spread * 100.0).unwrap();
    }
    if failed.is_empty() { Ok(report) } else { bail!("{report}pin {pin}: {}", failed.join(", ")) }
}

/// Compares the written receiver capacitances of both edges with the hand
/// check, on the bound of the pin capacitance. Exact figures swapped
/// between the edges fail wherever C1 or C2 differs between them by more
/// than the bound. Where neither does, the report says that a swap would
/// not show.
pub fn compare_receiver(pin: &str, written: ReceiverCaps, checked: ReceiverCaps) -> Result<String> {
    let mut report = String::new();
    let mut failed = Vec::new();
    for (word, written, checked) in [("rise", written.rise, checked.rise), ("fall", written.fall, checked.fall)] {
        for (number, w, c) in [(1, written.0, checked.0), (2, written.1, checked.1)] {
            let name = format!("receiver_capacitance{number}_{word}");
            if !within(&format!("{pin} {name}"), w / FF, c / FF, HAND_CHECK_CAPACITANCE, "fF", &mut report) {
                failed.push(format!("{name} misses by more than {} %", HAND_CHECK_CAPACITANCE * 100.0));
            }
        }
    }
    let spread = |a: f64, b: f64| (a - b).abs() / a.min(b);
    let (first, second) = (spread(checked.rise.0, checked.fall.0), spread(checked.rise.1, checked.fall.1));
    if first.max(second) <= HAND_CHECK_CAPACITANCE {
        writeln!(
            report,
            "{pin}: rise and fall differ by {:.2} % before the threshold and {:.2} % after it, so a swap of the edges would not show",
            first * 100.0,
            second * 100.0
        )
        .unwrap();
    }
    if failed.is_empty() { Ok(report) } else { bail!("{report}pin {pin}: {}", failed.join(", ")) }
}

pub fn hand_check_pin_capacitance(setup: &Setup, cell: &Cell, liberty_text: &str) -> Result<()> {
    let corner = setup.corner;
    let ports = netlist_ports(setup, cell)?;
    let template = load_template(&setup.decks, "capacitance_check.sp")?;
    let slew = log_space(FIRST_SLEW, LAST_SLEW, BASE_POINTS)[1];
    let ramp = ramp_time(slew, &corner.header, Edge::Rise);
    let width = 4.0 * NS;
    let delay = 0.2 * NS;
    let thresholds = &corner.header.thresholds;
    let threshold_rise = corner.vdd * thresholds.input_rise / 100.0;
    let threshold_fall = corner.vdd * thresholds.input_fall / 100.0;
    if !(threshold_rise > 0.0 && threshold_rise < corner.vdd && threshold_fall > 0.0 && threshold_fall < corner.vdd) {
        bail!("{}: input thresholds of {threshold_rise} V and {threshold_fall} V do not lie inside the swing", cell.name);
    }

    let mut jobs = Vec::new();
    let inputs: Vec<String> = cell.inputs().map(|p| p.name.clone()).collect();
    for pin in &inputs {
        let sides = side_levels(cell, pin);
        let mut side_lines = String::new();
        for input in cell.inputs().filter(|p| &p.name != pin) {
            let level = matches!(sides.get(&input.name), Some(State::Level(true)));
            writeln!(side_lines, "v_{0} n_{0} 0 {1}", input.name, if level { spice_number(corner.vdd) } else { "0".into() }).unwrap();
        }
        let nodes = port_nodes(&ports, "n", "supply");
        let loads = cell
            .pins
            .iter()
            .filter(|p| p.direction == Direction::Output)
            .map(|p| format!("c_{0} n_{0} 0 {1}", p.name, spice_number(FIRST_LOAD)))
            .collect::<Vec<_>>()
            .join("\n");
        let half = delay + ramp + width;
        let stop = 2.0 * half;
        let mut fields = base_fields(setup, cell);
        fields.insert("pin", pin.clone());
        fields.insert("vdd", spice_number(corner.vdd));
        fields.insert("delay", spice_number(delay));
        fields.insert("ramp", spice_number(ramp));
        fields.insert("width", spice_number(width));
        fields.insert("period", spice_number(4.0 * half));
        fields.insert("sides", side_lines);
        fields.insert("ports", nodes);
        fields.insert("loads", loads);
        fields.insert("step", spice_number((ramp / 40.0).clamp(0.05 * PS, 5.0 * PS)));
        fields.insert("stop", spice_number(stop));
        fields.insert("half", spice_number(half));
        fields.insert("threshold_rise", spice_number(threshold_rise));
        fields.insert("threshold_fall", spice_number(threshold_fall));
        jobs.push(Job { name: format!("{} pin {pin} hand check", cell.name), deck: fill(&template, &fields)?, points: vec!["check".into()] });
    }

    let mut results = Vec::new();
    for (pin, output) in inputs.iter().zip(setup.runner.run(&jobs)) {
        let output = output?;
        // the ammeter reads current into the pin
        let checked = (output.get("check", "up")? / corner.vdd, -output.get("check", "down")? / corner.vdd);
        let written = (
            crate::liberty::pin_attribute(liberty_text, &cell.name, pin, "rise_capacitance")? * PF,
            crate::liberty::pin_attribute(liberty_text, &cell.name, pin, "fall_capacitance")? * PF,
        );
        results.push(compare_capacitance(pin, written, checked));

        let checked = ReceiverCaps {
            rise: (output.get("check", "up_before")? / threshold_rise, output.get("check", "up_after")? / (corner.vdd - threshold_rise)),
            fall: (-output.get("check", "down_before")? / (corner.vdd - threshold_fall), -output.get("check", "down_after")? / threshold_fall),
        };
        let written = ReceiverCaps {
            rise: crate::liberty::receiver_capacitance(liberty_text, &cell.name, pin, Edge::Rise)?,
            fall: crate::liberty::receiver_capacitance(liberty_text, &cell.name, pin, Edge::Fall)?,
        };
        results.push(compare_receiver(pin, written, checked));
    }
    report_or_fail(&format!("{} pin capacitance", cell.name), results)
}

#[cfg(test)]
mod capacitance_tests {
    use super::*;

    #[test]
    fn capacitance_just_inside_and_just_past_the_bound() {
        let checked = (5.5 * FF, 4.8 * FF);
        assert!(compare_capacitance("A", (5.5 * FF * 1.0299, 4.8 * FF * 0.9701), checked).is_ok());
        assert!(compare_capacitance("A", (5.5 * FF * 1.0301, 4.8 * FF), checked).is_err());
        assert!(compare_capacitance("A", (5.5 * FF, 4.8 * FF * 0.9699), checked).is_err());
    }

    #[test]
    fn swapped_edges_and_a_factor_of_two_fail() {
        let checked = (5.5 * FF, 4.8 * FF);
        assert!(compare_capacitance("A", (4.8 * FF, 5.5 * FF), checked).is_err());
        assert!(compare_capacitance("A", (11.0 * FF, 9.6 * FF), checked).is_err());
        assert!(compare_capacitance("A", (f64::NAN, 4.8 * FF), checked).is_err());
    }

    #[test]
    fn equal_edges_pass_and_say_a_swap_would_not_show() {
        let checked = (5.0 * FF, 4.9 * FF);
        let report = compare_capacitance("A", (4.9 * FF, 5.0 * FF), checked).unwrap();
        assert!(report.contains("would not show"), "{report}");
    }

    #[test]
    fn a_negative_hand_check_fails() {
        assert!(compare_capacitance("A", (5.5 * FF, 4.8 * FF), (-5.5 * FF, -4.8 * FF)).is_err());
    }

    fn receiver(rise: (f64, f64), fall: (f64, f64)) -> ReceiverCaps {
        ReceiverCaps { rise: (rise.0 * FF, rise.1 * FF), fall: (fall.0 * FF, fall.1 * FF) }
    }

    fn swapped(caps: ReceiverCaps) -> ReceiverCaps {
        ReceiverCaps { rise: caps.fall, fall: caps.rise }
    }

    #[test]
    fn receiver_capacitance_just_inside_and_just_past_the_bound() {
        let checked = receiver((1.55, 2.50), (1.49, 2.60));
        assert!(compare_receiver("CLK", receiver((1.55 * 1.0299, 2.50 * 0.9701), (1.49 * 0.9701, 2.60 * 1.0299)), checked).is_ok());
        for written in [
            receiver((1.55 * 1.0301, 2.50), (1.49, 2.60)),
            receiver((1.55, 2.50 * 0.9699), (1.49, 2.60)),
            receiver((1.55, 2.50), (1.49 * 1.0301, 2.60)),
            receiver((1.55, 2.50), (1.49, 2.60 * 0.9699)),
        ] {
            assert!(compare_receiver("CLK", written, checked).is_err(), "{written:?}");
        }
    }

    #[test]
    fn swapped_receiver_edges_fail_where_they_differ_by_more_than_the_bound() {
        // C1 differs by 3.5 % and C2 by 1 %, rise larger and then fall larger
        for checked in [receiver((2.07, 2.50), (2.00, 2.525)), receiver((2.00, 2.525), (2.07, 2.50))] {
            assert!(compare_receiver("CLK", checked, checked).is_ok());
            let error = compare_receiver("CLK", swapped(checked), checked).unwrap_err().0;
            assert!(error.contains("pin CLK: receiver_capacitance1_"), "{error}");
            assert!(!error.contains("would not show"), "{error}");
        }
        // the same with C2 alone differing
        let checked = receiver((2.00, 2.50), (2.01, 2.60));
        assert!(compare_receiver("CLK", swapped(checked), checked).unwrap_err().0.contains("receiver_capacitance2_"));

        // C1 and C2 swapped within an edge, and a factor of 2
        assert!(compare_receiver("CLK", receiver((2.50, 2.07), (2.525, 2.00)), receiver((2.07, 2.50), (2.00, 2.525))).is_err());
        assert!(compare_receiver("CLK", receiver((4.14, 5.00), (4.00, 5.05)), receiver((2.07, 2.50), (2.00, 2.525))).is_err());
    }

    #[test]
    fn receiver_edges_within_the_bound_pass_swapped_and_say_so() {
        let checked = receiver((2.00, 2.50), (2.058, 2.45));
        let report = compare_receiver("CLK", swapped(checked), checked).unwrap();
        assert!(report.contains("CLK: rise and fall differ by 2.90 % before the threshold and 2.04 % after it, so a swap of the edges would not show"), "{report}");
        // just past the bound before the threshold, then after it
        for apart in [receiver((2.00, 2.50), (2.062, 2.45)), receiver((2.00, 2.45), (2.058, 2.526))] {
            assert!(!compare_receiver("CLK", apart, apart).unwrap().contains("would not show"), "{apart:?}");
            assert!(compare_receiver("CLK", swapped(apart), apart).is_err(), "{apart:?}");
        }
    }

    #[test]
    fn a_garbled_or_negative_receiver_check_fails() {
        let written = receiver((2.07, 2.50), (2.00, 2.525));
        assert!(compare_receiver("CLK", written, receiver((f64::NAN, 2.50), (2.00, 2.525))).is_err());
        assert!(compare_receiver("CLK", written, receiver((2.07, 2.50), (-2.00, -2.525))).is_err());
        assert!(compare_receiver("CLK", receiver((2.07, f64::INFINITY), (2.00, 2.525)), written).is_err());
    }
}

// Internal energy

/// Our own bound on internal energy against the long-window hand check.
pub const HAND_CHECK_ENERGY: f64 = 0.10;

/// Compares the written rise and fall energies of one grid point with the
/// hand check of each edge. An edge the arc lacks must be absent from both.
pub fn compare_energy(label: &str, written: [Option<f64>; 2], checked: [Option<f64>; 2]) -> Result<String> {
    let mut report = String::new();
    let mut passed = true;
    for ((name, w), c) in ["rise_power", "fall_power"].into_iter().zip(written).zip(checked) {
        match (w, c) {
            (Some(w), Some(c)) => passed &= within(&format!("{label} {name}"), w / PJ, c / PJ, HAND_CHECK_ENERGY, "pJ", &mut report),
            (None, None) => {}
            _ => {
                writeln!(report, "{label} {name}: written {w:?}, checked {c:?}").unwrap();
                passed = false;
            }
        }
    }
    if passed { Ok(report) } else { bail!("{report}{label}: internal energy misses by more than {} %", HAND_CHECK_ENERGY * 100.0) }
}

/// Checks one grid point in the middle of each delay arc's energy tables.
/// Rows run with their initial phases. Where a row has free side pins,
/// every variant runs and the one with the slowest delay is compared, as
/// the characterisation keeps it. An arc with one edge (a clear) is
/// compared on that edge alone.
pub fn hand_check_energy(setup: &Setup, cell: &Cell, liberty_text: &str) -> Result<()> {
    let corner = setup.corner;
    let vdd = corner.vdd;
    let ports = netlist_ports(setup, cell)?;
    let template = load_template(&setup.decks, "energy_check.sp")?;
    let thresholds = &corner.header.thresholds;
    let mut results = Vec::new();
    for arc in cell.arcs.iter().filter(|a| DELAY_KINDS.contains(&a.kind.as_str())) {
        let label = format!("{} {} to {}", cell.name, arc.related, arc.pin);
        let mut written = [None, None];
        let mut point = None;
        for (slot, group) in ["rise_power", "fall_power"].into_iter().enumerate() {
            let wanted = arc.rows.iter().any(|row| row.get(&arc.pin).and_then(State::single_edge) == Some(if slot == 0 { Edge::Rise } else { Edge::Fall }));
            if !wanted {
                continue;
            }
            let table = crate::liberty::power_table(liberty_text, &cell.name, &arc.pin, &arc.related, group)?;
            let (i, j) = (table.index_1.len() / 2, table.index_2.len() / 2);
            let here = (table.index_1[i] * NS, table.index_2[j] * PF);
            if point.is_some_and(|p| p != here) {
                bail!("{label}: rise_power and fall_power have different indices");
            }
            point = Some(here);
            written[slot] = Some(table.values[i][j] * PJ);
        }
        let (slew, load) = point.ok_or_else(|| err!("{label}: no energy table"))?;

        let timeline = Timeline::loaded(arc, load);
        let ramp = ramp_time(slew, &corner.header, Edge::Rise);
        let edge_time = timeline.edge;
        let stop = edge_time + ramp + 10.0 * NS + 40e3 * load;
        let ((quiet_from, quiet_to), _) = timeline.quiet();
        let mut jobs = Vec::new();
        let mut events = Vec::new();
        for (r, row) in arc.rows.iter().enumerate() {
            let output_edge = row.get(&arc.pin).and_then(State::single_edge).ok_or_else(|| err!("{label}: row without an output edge"))?;
            let input_edge = row.get(&arc.related).and_then(State::single_edge).ok_or_else(|| err!("{label}: row without an input edge"))?;
            for variant in expand_free(row) {
                let mut sources = String::new();
                for input in cell.inputs() {
                    let line = waveform(&format!("v_{}", input.name), &format!("n_{}", input.name), arc.init[r].get(&input.name), &variant[&input.name], &timeline, vdd, &spice_number(ramp))?;
                    writeln!(sources, "{line}").unwrap();
                }
                let input_level = if input_edge == Edge::Rise { thresholds.input_rise } else { thresholds.input_fall };
                let output_level = if output_edge == Edge::Rise { thresholds.output_rise } else { thresholds.output_fall };
                let word = |edge: Edge| if edge == Edge::Rise { "rise" } else { "fall" };
                let mut fields = base_fields(setup, cell);
                fields.insert("arc", format!("{} to {}", arc.related, arc.pin));
                fields.insert("vdd", spice_number(vdd));
                fields.insert("sources", sources);
                fields.insert("ports", port_nodes(&ports, "n", "rail"));
                fields.insert("pin", arc.pin.clone());
                fields.insert("related", arc.related.clone());
                fields.insert("load", spice_number(load));
                fields.insert("step", spice_number((ramp.max(2e3 * load) / 100.0).clamp(0.05 * PS, 10.0 * PS)));
                fields.insert("stop", spice_number(stop));
                fields.insert("quiet_from", spice_number(quiet_from));
                fields.insert("quiet_to", spice_number(quiet_to));
                fields.insert("edge", spice_number(edge_time));
                fields.insert("input_level", spice_number(vdd * input_level / 100.0));
                fields.insert("input_edge", word(input_edge).to_string());
                fields.insert("output_level", spice_number(vdd * output_level / 100.0));
                fields.insert("output_edge", word(output_edge).to_string());
                jobs.push(Job { name: format!("{label} row {} {} energy hand check", r + 1, when_of(&variant)), deck: fill(&template, &fields)?, points: vec!["check".into()] });
                events.push((r, output_edge));
            }
        }

        // the slowest variant of each row, then the slowest row of each edge
        let mut rows: BTreeMap<usize, (f64, f64, Edge)> = BTreeMap::new();
        for ((r, edge), output) in events.into_iter().zip(setup.runner.run(&jobs)) {
            let output = output?;
            let charge = output.get("check", "charge")?;
            let quiet = output.get("check", "quiet")?;
            let delay = output.get("check", "delay")?;
            let mut energy = vdd * (charge - quiet * (stop - edge_time));
            if edge == Edge::Rise {
                energy -= load * vdd * vdd;
            }
            if rows.get(&r).is_none_or(|(d, _, _)| delay > *d) {
                rows.insert(r, (delay, energy, edge));
            }
        }
        let mut checked = [None, None];
        let mut slowest = [f64::NEG_INFINITY; 2];
        for (delay, energy, edge) in rows.into_values() {
            let slot = (edge == Edge::Fall) as usize;
            if delay > slowest[slot] {
                slowest[slot] = delay;
                checked[slot] = Some(energy);
            }
        }
        let point = format!("{label} at {:.2} ps, {:.3} fF", slew / PS, load / FF);
        results.push(compare_energy(&point, written, checked));
    }
    report_or_fail(&format!("{} internal energy", cell.name), results)
}

// Leakage

/// Our own bound on leakage against VDD times I(VDD) at the operating point.
pub const HAND_CHECK_LEAKAGE: f64 = 0.10;

/// A stored state can't be chosen at an operating point, so its hand check
/// reads the supply current at the end of a transient after its initial
/// phase, twice as long as the characterisation's run and at one instant
/// instead of a window's mean.
pub const LEAKAGE_CHECK_STOP: f64 = 2.0 * crate::characterize::statics::LEAKAGE_STOP;

pub fn compare_leakage(when: &str, written: f64, checked: f64) -> Result<String> {
    let mut report = String::new();
    if within(&format!("leakage when {when}"), written / NW, checked / NW, HAND_CHECK_LEAKAGE, "nW", &mut report) {
        Ok(report)
    } else {
        bail!("{report}leakage when {when} misses by more than {} %", HAND_CHECK_LEAKAGE * 100.0)
    }
}

pub fn hand_check_leakage(setup: &Setup, cell: &Cell, liberty_text: &str) -> Result<()> {
    let corner = setup.corner;
    let ports = netlist_ports(setup, cell)?;
    let template = load_template(&setup.decks, "leakage_check.sp")?;
    let written = crate::liberty::leakage_values(liberty_text, &cell.name)?;
    let mut jobs = Vec::new();
    let mut whens = Vec::new();
    let phased = load_template(&setup.decks, "leakage_check_phase.sp")?;
    for state in &cell.leakage {
        let when = when_of(&state.levels);
        let timeline = Timeline::after(std::slice::from_ref(&state.init), CHECK_SETTLE);
        let mut sources = String::new();
        for input in cell.inputs() {
            let Some(level) = state.levels.get(&input.name) else {
                bail!("{}: leakage state {when} has no level for {}", cell.name, input.name);
            };
            let line = waveform(&format!("v_{}", input.name), &format!("n_{}", input.name), state.init.get(&input.name), level, &timeline, corner.vdd, "0")?;
            writeln!(sources, "{line}").unwrap();
        }
        let mut fields = base_fields(setup, cell);
        fields.insert("when", when.clone());
        fields.insert("vdd", spice_number(corner.vdd));
        fields.insert("sources", sources);
        fields.insert("ports", port_nodes(&ports, "n", "rail"));
        let deck = if state.init.is_empty() {
            fill(&template, &fields)?
        } else {
            fields.insert("stop", spice_number(LEAKAGE_CHECK_STOP));
            fields.insert("probe", spice_number(LEAKAGE_CHECK_STOP - 1.0 * NS));
            fill(&phased, &fields)?
        };
        jobs.push(Job { name: format!("{} leakage {when} hand check", cell.name), deck, points: vec!["check".into()] });
        whens.push(when);
    }
    let mut results = Vec::new();
    for (when, output) in whens.iter().zip(setup.runner.run(&jobs)) {
        // the hand calculation: VDD times the current the supply delivers
        let checked = corner.vdd * output?.get("check", "current")?;
        let value = written
            .iter()
            .find(|(w, _)| w == when)
            .map(|(_, v)| v * NW)
            .ok_or_else(|| err!("{}: the Liberty has no leakage when {when}", cell.name))?;
        results.push(compare_leakage(when, value, checked));
    }
    report_or_fail(&format!("{} leakage", cell.name), results)
}

#[cfg(test)]
mod energy_and_leakage_tests {
    use super::*;

    const FJ: f64 = 1e-15;

    #[test]
    fn energy_just_inside_and_just_past_the_bound() {
        let checked = [Some(16.0 * FJ), Some(-2.5 * FJ)];
        assert!(compare_energy("p", [Some(16.0 * FJ * 1.099), Some(-2.5 * FJ * 0.901)], checked).is_ok());
        assert!(compare_energy("p", [Some(16.0 * FJ * 1.101), Some(-2.5 * FJ)], checked).is_err());
        assert!(compare_energy("p", [Some(16.0 * FJ), Some(-2.5 * FJ * 1.101)], checked).is_err());
    }

    #[test]
    fn swapped_energy_edges_and_garbage_fail() {
        let checked = [Some(16.0 * FJ), Some(-2.5 * FJ)];
        assert!(compare_energy("p", [Some(-2.5 * FJ), Some(16.0 * FJ)], checked).is_err());
        assert!(compare_energy("p", [Some(32.0 * FJ), Some(-5.0 * FJ)], checked).is_err());
        assert!(compare_energy("p", [Some(f64::NAN), Some(-2.5 * FJ)], checked).is_err());
        // one edge only, as a clear has; an edge on one side alone fails
        assert!(compare_energy("p", [None, Some(-2.5 * FJ)], [None, Some(-2.5 * FJ)]).is_ok());
        assert!(compare_energy("p", [Some(16.0 * FJ), Some(-2.5 * FJ)], [None, Some(-2.5 * FJ)]).is_err());
        assert!(compare_energy("p", [None, Some(-2.5 * FJ)], checked).is_err());
    }

    #[test]
    fn leakage_just_inside_and_just_past_the_bound() {
        assert!(compare_leakage("A", 17.8e-12 * 1.099, 17.8e-12).is_ok());
        assert!(compare_leakage("A", 17.8e-12 * 1.101, 17.8e-12).is_err());
        assert!(compare_leakage("A", 17.8e-12 * 0.899, 17.8e-12).is_err());
        assert!(compare_leakage("A", 17.8e-9, 17.8e-12).is_err());
        assert!(compare_leakage("A", f64::NAN, 17.8e-12).is_err());
    }
}

#[cfg(test)]
mod report_tests {
    use super::*;

    #[test]
    fn one_failed_comparison_fails_the_check_and_names_it() {
        let error = report_or_fail("inv leakage", vec![Ok("fine\n".into()), Err(err!("leakage when A misses"))]).unwrap_err();
        assert!(error.0.contains("inv leakage") && error.0.contains("when A"), "{error}");
        assert!(report_or_fail("inv leakage", vec![Ok("fine\n".into())]).is_ok());
    }
}
