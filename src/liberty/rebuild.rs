// Cell models read back from a Liberty that we wrote

use std::collections::{BTreeMap, BTreeSet};

use crate::cells::{when_of, Arc, Cell, Edge, DELAY_KINDS};
use crate::model::{ArcModel, CellModel, ConstraintModel, ConstraintTable, EdgeTables, PinPower, ReceiverCaps, Refinement};
use crate::units::{NS, NW, PF};
use crate::{bail, err, Result};

use super::{cell_area, constraint_table, delay_table, energy_table, leakage_values, pin_attribute, pin_energy_table, receiver_capacitance};

/// The whole model of a cell, read back from a Liberty that we wrote. Its
/// arcs carry no refinement figures, because the Liberty holds none.
pub fn model_from_liberty(text: &str, cell: &Cell, ports: &[String]) -> Result<CellModel> {
    model_leaving_out(text, cell, ports, &BTreeSet::new())
}

/// As `model_from_liberty`, where the check tables whose pending keys
/// `left_out` holds were left out of the Liberty and are not read.
pub fn model_leaving_out(text: &str, cell: &Cell, ports: &[String], left_out: &BTreeSet<String>) -> Result<CellModel> {
    let empty = CellModel {
        cell: cell.clone(),
        area: cell_area(text, &cell.name)?,
        ports: ports.to_vec(),
        pin_caps: BTreeMap::new(),
        transition_caps: BTreeMap::new(),
        receiver_caps: BTreeMap::new(),
        leakage: Vec::new(),
        arcs: Vec::new(),
        constraints: Vec::new(),
        pin_power: Vec::new(),
        max_transition: max_transition(text, cell)?,
        steps: Vec::new(),
        check_grids: Vec::new(),
    };
    complete_leaving_out(empty, text, left_out)
}

/// A model of part of a cell, completed from a Liberty. Every arc, check,
/// pin power, leakage state, pin capacitance and receiver capacitance that
/// the cell file has and the model lacks is read from the text, and the
/// result keeps the cell file's order, so that it writes as a full run
/// would.
pub fn complete_from_liberty(fresh: CellModel, text: &str) -> Result<CellModel> {
    complete_leaving_out(fresh, text, &BTreeSet::new())
}

/// As `complete_from_liberty`, where the check tables whose pending keys
/// `left_out` holds were left out of the Liberty and are not read. A check
/// left with neither table is dropped.
pub fn complete_leaving_out(fresh: CellModel, text: &str, left_out: &BTreeSet<String>) -> Result<CellModel> {
    let cell = &fresh.cell;
    check_identities(cell)?;
    for arc in fresh.arcs.iter().map(|a| &a.arc).chain(fresh.constraints.iter().map(|c| &c.arc)) {
        if !cell.arcs.iter().any(|a| a.same_place(arc)) {
            bail!("{}: {}, which the model holds, is not in the cell file", cell.name, arc_name(arc));
        }
    }

    // arcs and checks
    let mut arcs = Vec::new();
    let mut constraints = Vec::new();
    for arc in &cell.arcs {
        if DELAY_KINDS.contains(&arc.kind.as_str()) {
            match fresh.arcs.iter().find(|a| a.arc.same_place(arc)) {
                Some(model) => arcs.push(model.clone()),
                None => arcs.push(read_arc(text, cell, arc)?),
            }
        } else {
            match fresh.constraints.iter().find(|c| c.arc.same_place(arc)) {
                Some(model) => constraints.push(model.clone()),
                None => constraints.push(read_check(text, cell, arc, left_out)?),
            }
        }
    }

    // pin power
    let mut pin_power = Vec::new();
    for rows in &cell.power {
        match fresh.pin_power.iter().find(|p| p.pin == rows.pin) {
            Some(power) => pin_power.push(power.clone()),
            None => pin_power.push(PinPower {
                pin: rows.pin.clone(),
                rise: pin_energy_table(text, &cell.name, &rows.pin, "rise_power")?,
                fall: pin_energy_table(text, &cell.name, &rows.pin, "fall_power")?,
            }),
        }
    }

    // leakage states
    let leakage = merge_leakage(cell, &fresh.leakage, text)?;

    // pin capacitance
    let mut pin_caps = BTreeMap::new();
    for pin in cell.inputs() {
        let caps = match fresh.pin_caps.get(&pin.name) {
            Some(&caps) => caps,
            None => {
                let read = |attribute: &str| pin_attribute(text, &cell.name, &pin.name, attribute).map(|c| c * PF);
                (read("rise_capacitance")?, read("fall_capacitance")?)
            }
        };
        pin_caps.insert(pin.name.clone(), caps);
    }

    // receiver capacitance, which a committed library must hold
    let mut receiver_caps = BTreeMap::new();
    for pin in cell.inputs() {
        let caps = match fresh.receiver_caps.get(&pin.name) {
            Some(&caps) => caps,
            None => ReceiverCaps {
                rise: receiver_capacitance(text, &cell.name, &pin.name, Edge::Rise)?,
                fall: receiver_capacitance(text, &cell.name, &pin.name, Edge::Fall)?,
            },
        };
        receiver_caps.insert(pin.name.clone(), caps);
    }

    constraints.retain(|c| c.rise.is_some() || c.fall.is_some());
    Ok(CellModel { arcs, constraints, pin_power, leakage, pin_caps, receiver_caps, ..fresh })
}

/// Leakage of every state of the cell file from a Liberty, in watts and in
/// the cell file's order.
pub fn leakage_from_liberty(text: &str, cell: &Cell) -> Result<Vec<(String, f64)>> {
    merge_leakage(cell, &[], text)
}

/// Leakage of each state of the cell file, fresh where the model has it.
/// The Liberty is read only when a state is missing.
fn merge_leakage(cell: &Cell, fresh: &[(String, f64)], text: &str) -> Result<Vec<(String, f64)>> {
    let mut read: Option<Vec<(String, f64)>> = None;
    let mut leakage = Vec::new();
    for state in &cell.leakage {
        let when = when_of(&state.levels);
        let power = match fresh.iter().find(|(w, _)| *w == when) {
            Some(&(_, power)) => power,
            None => {
                if read.is_none() {
                    read = Some(leakage_values(text, &cell.name)?);
                }
                let found = read.iter().flatten().find(|(w, _)| *w == when);
                found.map(|(_, value)| value * NW).ok_or_else(|| err!("{}: no leakage_power when \"{when}\" in the Liberty", cell.name))?
            }
        };
        leakage.push((when, power));
    }
    Ok(leakage)
}

/// The max_transition that the writer puts on every pin, which must agree.
fn max_transition(text: &str, cell: &Cell) -> Result<f64> {
    let mut found: Option<f64> = None;
    for pin in &cell.pins {
        let value = pin_attribute(text, &cell.name, &pin.name, "max_transition")?;
        if found.is_some_and(|f| f != value) {
            bail!("{} pin {}: max_transition {value} differs from the other pins", cell.name, pin.name);
        }
        found = Some(value);
    }
    found.map(|v| v * NS).ok_or_else(|| err!("{}: no pins", cell.name))
}

/// A Liberty tells arcs apart only by kind, related pin and pin, so two
/// arcs of the cell file that share them could not be read back.
fn check_identities(cell: &Cell) -> Result<()> {
    for (number, arc) in cell.arcs.iter().enumerate() {
        if cell.arcs[..number].iter().any(|a| a.same_place(arc)) {
            bail!("{}: {} is listed twice, and a Liberty can't tell the two apart", cell.name, arc_name(arc));
        }
    }
    for (number, rows) in cell.power.iter().enumerate() {
        if cell.power[..number].iter().any(|r| r.pin == rows.pin) {
            bail!("{}: pin power of {} is listed twice", cell.name, rows.pin);
        }
    }
    Ok(())
}

fn arc_name(arc: &Arc) -> String {
    format!("{} {} to {}", arc.kind, arc.related, arc.pin)
}

/// Edges of the arc's pin that its rows fill: the output edge of a delay
/// arc, the constrained edge of a check or the first edge of a pulse.
fn table_edges(cell: &Cell, arc: &Arc) -> Result<Vec<Edge>> {
    let mut edges = Vec::new();
    for row in &arc.rows {
        let edge = arc.table_edge(row).map_err(|e| err!("{}: {}: {e}", cell.name, arc_name(arc)))?;
        if !edges.contains(&edge) {
            edges.push(edge);
        }
    }
    edges.sort_by_key(|e| *e == Edge::Fall);
    Ok(edges)
}

fn read_arc(text: &str, cell: &Cell, arc: &Arc) -> Result<ArcModel> {
    let mut model = ArcModel { arc: arc.clone(), rise: None, fall: None, refinement: Refinement::default() };
    for edge in table_edges(cell, arc)? {
        let (delay, slew, energy) = match edge {
            Edge::Rise => ("cell_rise", "rise_transition", "rise_power"),
            Edge::Fall => ("cell_fall", "fall_transition", "fall_power"),
        };
        let table = |group: &str| delay_table(text, &cell.name, &arc.pin, &arc.related, &arc.kind, group);
        let tables = EdgeTables { delay: table(delay)?, slew: table(slew)?, energy: energy_table(text, &cell.name, &arc.pin, &arc.related, energy)? };
        match edge {
            Edge::Rise => model.rise = Some(tables),
            Edge::Fall => model.fall = Some(tables),
        }
    }
    Ok(model)
}

fn read_check(text: &str, cell: &Cell, arc: &Arc, left_out: &BTreeSet<String>) -> Result<ConstraintModel> {
    let mut model = ConstraintModel { arc: arc.clone(), rise: None, fall: None };
    let pulse = arc.kind == "min_pulse_width";
    for edge in table_edges(cell, arc)? {
        if left_out.contains(&crate::characterize::constraint::left_out_key(&cell.name, arc, edge)) {
            continue;
        }
        let group = if edge == Edge::Rise { "rise_constraint" } else { "fall_constraint" };
        let table = constraint_table(text, &cell.name, &arc.pin, &arc.related, &arc.kind, group)?;
        if pulse != matches!(table, ConstraintTable::One(_)) {
            let axes = if pulse { "one axis" } else { "two axes" };
            bail!("{} pin {} {} from {} {group}: the table must have {axes}", cell.name, arc.pin, arc.kind, arc.related);
        }
        match edge {
            Edge::Rise => model.rise = Some(table),
            Edge::Fall => model.fall = Some(table),
        }
    }
    Ok(model)
}

#[cfg(test)]
mod tests {

    use super::*;
    use crate::liberty::writer::write_library;
    use crate::model::Corner;
    use crate::table::{Table1, Table2};
    use crate::units::{FF, FJ, PS};

    const FLOP: &str = include_str!("../../tests/cases/rebuild_nokit_dff.toml");

    fn corner() -> Corner {
        crate::model::test_corner()
    }

    fn ports() -> Vec<String> {
        ["CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"].map(String::from).to_vec()
    }

    /// A grid whose every value differs, scaled from `base` in `unit`, with
    /// digits past the tenth decimal that the writer rounds away.
    fn grid(base: f64, unit: f64) -> Table2 {
        let slews = vec![7.5 * PS, 80.0 * PS, 1.5 * NS];
        let loads = vec![0.5 * FF, 3.0 * FF, 40.0 * FF];
        let values = (0..3).map(|i| (0..3).map(|j| (base + 0.37 * i as f64 + 0.113 * j as f64 + 1.234567e-9) * unit).collect()).collect();
        Table2::new(slews, loads, values).unwrap()
    }

    fn edge(base: f64) -> EdgeTables {
        EdgeTables { delay: grid(base, 100.0 * PS), slew: grid(base + 0.5, 60.0 * PS), energy: grid(base, FJ) }
    }

    fn full_model() -> CellModel {
        let cell = Cell::parse(FLOP).unwrap();
        let slews = vec![10.0 * PS, 200.0 * PS, 1.5 * NS];
        let check = |values: [[f64; 2]; 3]| {
            let values = values.iter().map(|row| row.iter().map(|v| v * PS).collect()).collect();
            ConstraintTable::Two(Table2::new(slews.clone(), vec![20.0 * PS, 1.0 * NS], values).unwrap())
        };
        CellModel {
            area: 18.768,
            ports: ports(),
            pin_caps: BTreeMap::from([("CLK".to_string(), (1.71 * FF, 1.83 * FF)), ("D".to_string(), (2.02 * FF, 1.94 * FF))]),
            transition_caps: BTreeMap::new(),
            receiver_caps: BTreeMap::from([
                ("CLK".to_string(), ReceiverCaps { rise: (1.55 * FF, 2.02 * FF), fall: (1.49 * FF, 2.11 * FF) }),
                ("D".to_string(), ReceiverCaps { rise: (1.8 * FF, 2.2 * FF), fall: (1.7 * FF, 2.3 * FF) }),
            ]),
            steps: Vec::new(),
            check_grids: Vec::new(),
            leakage: vec![("!CLK&!D&!Q".into(), 3.125 * NW), ("!CLK&D&Q".into(), 4.7 * NW), ("CLK&D&Q".into(), 6.5 * NW)],
            arcs: vec![ArcModel { arc: cell.arcs[0].clone(), rise: Some(edge(1.0)), fall: Some(edge(1.2)), refinement: Refinement::default() }],
            constraints: vec![
                ConstraintModel {
                    arc: cell.arcs[1].clone(),
                    rise: Some(check([[37.0, 52.5], [21.0, 40.0], [-12.25, 8.0]])),
                    fall: Some(check([[61.0, 80.0], [44.0, 66.0], [5.0, 30.0]])),
                },
                ConstraintModel {
                    arc: cell.arcs[2].clone(),
                    rise: Some(ConstraintTable::One(Table1::new(slews.clone(), vec![190.0 * PS, 230.0 * PS, 410.0 * PS]).unwrap())),
                    fall: None,
                },
            ],
            pin_power: vec![PinPower {
                pin: "D".into(),
                rise: Table1::new(slews.clone(), vec![2.5 * FJ, 2.7 * FJ, 3.4 * FJ]).unwrap(),
                fall: Table1::new(slews.clone(), vec![3.1 * FJ, 3.3 * FJ, 3.9 * FJ]).unwrap(),
            }],
            max_transition: 1.5 * NS,
            cell,
        }
    }

    fn assert_same_text(written: &str, expected: &str) {
        for (number, (a, b)) in written.lines().zip(expected.lines()).enumerate() {
            assert_eq!(a, b, "line {}", number + 1);
        }
        assert_eq!(written.lines().count(), expected.lines().count());
        assert_eq!(written, expected);
    }

    fn write(models: &[CellModel]) -> String {
        write_library(&corner(), models, "ustrip characterize --corner tt", "test").unwrap()
    }

    #[test]
    fn a_listed_check_table_left_out_is_not_read_and_an_unlisted_one_fails() {
        let mut model = full_model();
        model.constraints[0].fall = None;
        let text = write(std::slice::from_ref(&model));
        let key = crate::characterize::constraint::left_out_key("nokit_dff", &model.cell.arcs[1], Edge::Fall);
        assert!(model_from_liberty(&text, &model.cell, &ports()).is_err());
        let read = model_leaving_out(&text, &model.cell, &ports(), &BTreeSet::from([key.clone()])).unwrap();
        assert!(read.constraints[0].rise.is_some() && read.constraints[0].fall.is_none());
        assert_same_text(&write(std::slice::from_ref(&read)), &text);

        // with both tables of the check left out, the check is dropped
        model.constraints[0].rise = None;
        let models = [CellModel { constraints: model.constraints[1..].to_vec(), ..model.clone() }];
        let text = write(&models);
        let rise = crate::characterize::constraint::left_out_key("nokit_dff", &model.cell.arcs[1], Edge::Rise);
        assert!(model_leaving_out(&text, &model.cell, &ports(), &BTreeSet::from([key.clone()])).is_err());
        let read = model_leaving_out(&text, &model.cell, &ports(), &BTreeSet::from([key, rise])).unwrap();
        assert_eq!(read.constraints.len(), 1);
        assert_eq!(read.constraints[0].arc, model.cell.arcs[2]);
    }

    #[test]
    fn a_written_cell_reads_back_and_writes_the_same_text() {
        let model = full_model();
        let text = write(std::slice::from_ref(&model));
        let read = model_from_liberty(&text, &model.cell, &ports()).unwrap();
        assert_same_text(&write(std::slice::from_ref(&read)), &text);

        assert!(read.arcs[0].refinement.remaining.is_empty() && read.arcs[0].refinement.grid_points == 0);
        assert!((read.area - 18.768).abs() < 1e-12);
        assert!((read.arcs[0].fall.as_ref().unwrap().slew.values[2][1] - (1.7 + 0.74 + 0.113) * 60.0 * PS).abs() < 1e-19);
        assert!((read.arcs[0].rise.as_ref().unwrap().energy.index_2[2] - 40.0 * FF).abs() < 1e-24);
        assert_eq!(read.pin_caps["CLK"].1, 0.00183 * PF);
        assert_eq!(read.receiver_caps["CLK"].fall, (0.00149 * PF, 0.00211 * PF));
        assert_eq!(read.receiver_caps["D"].rise, (0.0018 * PF, 0.0022 * PF));
        assert_eq!(read.leakage[1].0, "!CLK&D&Q");
        assert!((read.leakage[0].1 - 3.125 * NW).abs() < 1e-22);
        assert!(read.constraints[1].fall.is_none());
        let ConstraintTable::Two(setup) = read.constraints[0].rise.as_ref().unwrap() else { panic!() };
        assert!((setup.values[2][0] + 12.25 * PS).abs() < 1e-21);
        assert!((read.pin_power[0].fall.values[2] - 3.9 * FJ).abs() < 1e-27);
        assert_eq!(read.max_transition, 1.5 * NS);
    }

    /// A model of the flop as a sample run leaves it: the chosen arcs only,
    /// with leakage from the committed text and nothing else.
    fn part(text: &str, arcs: Vec<ArcModel>, constraints: Vec<ConstraintModel>) -> CellModel {
        let cell = Cell::parse(FLOP).unwrap();
        CellModel {
            area: 18.768,
            ports: ports(),
            pin_caps: BTreeMap::new(),
            transition_caps: BTreeMap::new(),
            receiver_caps: BTreeMap::new(),
            steps: Vec::new(),
            check_grids: Vec::new(),
            leakage: leakage_from_liberty(text, &cell).unwrap(),
            arcs,
            constraints,
            pin_power: Vec::new(),
            max_transition: 1.5 * NS,
            cell,
        }
    }

    #[test]
    fn cell_leakage_power_writes_the_same_after_a_read_back() {
        // Each state rounds down on writing, and the mean of the unrounded
        // values would round up.
        let mut model = full_model();
        model.leakage = vec![("!CLK&!D&!Q".into(), 2.000000000049 * NW), ("!CLK&D&Q".into(), 2.000000000049 * NW), ("CLK&D&Q".into(), 2.000000000149 * NW)];
        let text = write(std::slice::from_ref(&model));
        assert!(text.contains("value : 2.0000000001;"));
        let read = model_from_liberty(&text, &model.cell, &ports()).unwrap();
        assert_same_text(&write(&[read]), &text);
    }

    #[test]
    fn fresh_tables_replace_committed_ones_and_the_rest_is_kept() {
        let committed_model = full_model();
        let committed = write(std::slice::from_ref(&committed_model));
        let cell = &committed_model.cell;
        let arc = ArcModel { arc: cell.arcs[0].clone(), rise: Some(edge(2.0)), fall: Some(edge(2.5)), refinement: Refinement { rounds: 2, ..Refinement::default() } };
        let merged = complete_from_liberty(part(&committed, vec![arc.clone()], Vec::new()), &committed).unwrap();

        assert_eq!(merged.arcs[0].rise.as_ref().unwrap().delay, arc.rise.as_ref().unwrap().delay);
        assert_eq!(merged.arcs[0].refinement.rounds, 2);
        assert_eq!(merged.constraints.len(), 2);
        assert_eq!(merged.pin_power.len(), 1);
        assert_eq!(merged.receiver_caps["CLK"].rise, (0.00155 * PF, 0.00202 * PF));
        let mut expected = committed_model.clone();
        expected.arcs[0] = arc.clone();
        let text = write(std::slice::from_ref(&merged));
        assert_same_text(&text, &write(&[expected]));
        assert_ne!(text, committed);

        // a fresh check among committed arcs keeps the cell file's order
        let mut check = committed_model.constraints[1].clone();
        check.rise = Some(ConstraintTable::One(Table1::new(vec![10.0 * PS, 200.0 * PS, 1.5 * NS], vec![150.0 * PS, 160.0 * PS, 170.0 * PS]).unwrap()));
        let merged = complete_from_liberty(part(&committed, Vec::new(), vec![check.clone()]), &committed).unwrap();
        assert_eq!(merged.constraints[0].arc.kind, "setup_rising");
        assert_eq!(merged.constraints[1].rise, check.rise);
        let mut expected = committed_model.clone();
        expected.constraints[1] = check;
        assert_same_text(&write(&[merged]), &write(&[expected]));
    }

    #[test]
    fn a_committed_text_without_the_cell_or_a_table_fails_with_its_name() {
        let model = full_model();
        let committed = write(std::slice::from_ref(&model));
        let fails = |text: &str, says: &str| {
            let error = model_from_liberty(text, &model.cell, &ports()).unwrap_err().0;
            assert!(error.contains(says), "{says}: {error}");
            let mut fresh = part(&committed, Vec::new(), Vec::new());
            fresh.leakage.clear();
            let error = complete_from_liberty(fresh, text).unwrap_err().0;
            assert!(error.contains(says), "{says}: {error}");
        };

        let other = committed.replace("cell (\"nokit_dff\")", "cell (\"nokit_dff_2\")");
        let error = model_from_liberty(&other, &model.cell, &ports()).unwrap_err().0;
        assert!(error.contains("no cell nokit_dff in the Liberty"), "{error}");

        let without = |from: &str, to: &str| {
            let start = committed.find(from).unwrap();
            let end = start + committed[start..].find(to).unwrap();
            format!("{}{}", &committed[..start], &committed[end..])
        };
        fails(&without("            timing () {\n                related_pin : \"CLK\";\n                timing_type : \"setup_rising\"", "        }\n        pin (\"Q\")"), "nokit_dff pin D setup_rising from CLK: no such timing group");
        fails(&committed.replacen("cell_fall", "cell_fell", 1), "nokit_dff pin Q rising_edge from CLK: no cell_fall");
        fails(&committed.replacen("fall_power (\"energy_3x3\")", "fall_energy (\"energy_3x3\")", 1), "nokit_dff pin Q: no fall_power from CLK");
        fails(&committed.replacen("rise_power (\"energy_3\")", "rise_powr (\"energy_3\")", 1), "nokit_dff pin D internal_power: no rise_power");
        fails(&committed.replacen("rise_constraint (\"pulse_3\")", "fall_constraint (\"pulse_3\")", 1), "nokit_dff pin CLK min_pulse_width from CLK: no rise_constraint");
        fails(&committed.replace("\"!CLK&D&Q\"", "\"CLK&D&Q\""), "nokit_dff: no leakage_power when \"!CLK&D&Q\"");
        fails(&committed.replacen("fall_capacitance", "fall_cap", 1), "nokit_dff pin CLK: no fall_capacitance");
        let group = committed.rfind("            receiver_capacitance () {").unwrap();
        let end = group + committed[group..].find("            }\n").unwrap() + "            }\n".len();
        let bare = format!("{}{}", &committed[..group], &committed[end..]);
        fails(&bare, "nokit_dff pin D receiver_capacitance: no such group");
        fails(&committed.replacen("receiver_capacitance2_fall", "receiver_capacitance2_fell", 1), "nokit_dff pin CLK receiver_capacitance: no receiver_capacitance2_fall");

        let error = model_from_liberty(&committed.replace("area : 18.768000", "area : -1"), &model.cell, &ports()).unwrap_err().0;
        assert!(error.contains("nokit_dff: area '-1'"), "{error}");
        let error = model_from_liberty(&committed.replacen("max_transition : 1.5000000000", "max_transition : 1.2500000000", 1), &model.cell, &ports()).unwrap_err().0;
        assert!(error.contains("max_transition 1.5 differs"), "{error}");
    }

    #[test]
    fn a_garbled_committed_table_fails() {
        let model = full_model();
        let committed = write(std::slice::from_ref(&model));
        let fails = |text: &str, says: &str| {
            let error = model_from_liberty(text, &model.cell, &ports()).unwrap_err().0;
            assert!(error.contains(says), "{says}: {error}");
        };
        let delay = committed.find("cell_rise").unwrap();
        let value = delay + committed[delay..].find("0.1000000001").unwrap();
        let garbled = format!("{}0.1OOOOOOOO1{}", &committed[..value], &committed[value + 12..]);
        fails(&garbled, "nokit_dff pin Q rising_edge from CLK cell_rise: values holds '0.1OOOOOOOO1'");

        let row = committed.find("values (\"0.0370000000, 0.0525000000\"").unwrap();
        let short = format!("{}values (\"0.0370000000\"{}", &committed[..row], &committed[row + "values (\"0.0370000000, 0.0525000000\"".len()..]);
        fails(&short, "nokit_dff pin D setup_rising from CLK rise_constraint");
        fails(&committed.replacen("\"0.0100000000, 0.2000000000, 1.5000000000\");\n                    values (\"0.1900000000", "\"0.01, 0.2\");\n                    values (\"0.1900000000", 1), "nokit_dff pin CLK min_pulse_width from CLK rise_constraint");
        fails(&committed.replacen("values (\"0.0025000000, 0.0027000000, 0.0034000000\"", "values (\"0.0025000000, 0.0027000000, nan\"", 1), "nokit_dff pin D internal_power rise_power");

        // a setup table read with one axis, as when its index_2 is lost
        let setup = committed.find("rise_constraint (\"constraint_3x2\")").unwrap();
        let axis = setup + committed[setup..].find("index_2").unwrap();
        let line_end = axis + committed[axis..].find('\n').unwrap();
        let one_axis = format!("{}{}", &committed[..axis], &committed[line_end + 1..]);
        assert!(model_from_liberty(&one_axis, &model.cell, &ports()).is_err());
    }

    #[test]
    fn arcs_a_liberty_cannot_tell_apart_fail() {
        let model = full_model();
        let committed = write(std::slice::from_ref(&model));

        let mut fresh = part(&committed, Vec::new(), Vec::new());
        let mut stray = model.arcs[0].clone();
        stray.arc.related = "D".into();
        fresh.arcs.push(stray);
        let error = complete_from_liberty(fresh, &committed).unwrap_err().0;
        assert!(error.contains("rising_edge D to Q, which the model holds, is not in the cell file"), "{error}");

        let mut cell = model.cell.clone();
        cell.arcs.push(cell.arcs[1].clone());
        let error = model_from_liberty(&committed, &cell, &ports()).unwrap_err().0;
        assert!(error.contains("setup_rising CLK to D is listed twice"), "{error}");
    }
}
