pub mod writer;
pub mod rebuild;

use crate::cells::{Direction, Edge};
use crate::model::ConstraintTable;
use crate::table::{Table1, Table2};
use crate::units::{NS, PF, PJ};
use crate::{bail, err, Result};

/// A simple attribute of a pin in a Liberty text, such as `rise_capacitance`.
/// It reads only as far as it needs: the cell group, then the pin group.
pub fn pin_attribute(text: &str, cell: &str, pin: &str, attribute: &str) -> Result<f64> {
    let pin_body = pin_group(text, cell, pin)?;
    let mut depth = 0;
    for line in pin_body.lines() {
        let trimmed = line.trim();
        if depth == 0 {
            if let Some((name, value)) = trimmed.split_once(':') {
                if name.trim() == attribute {
                    let value = value.trim().trim_end_matches(';').trim();
                    return value.parse().map_err(|_| err!("{cell} pin {pin}: {attribute} '{value}' is not a number"));
                }
            }
        }
        depth += trimmed.matches('{').count() as i32 - trimmed.matches('}').count() as i32;
    }
    bail!("{cell} pin {pin}: no {attribute}")
}

/// The two receiver capacitances of an input pin for one edge, before and
/// after the input's delay threshold, in farads.
pub fn receiver_capacitance(text: &str, cell: &str, pin: &str, edge: Edge) -> Result<(f64, f64)> {
    let name = format!("{cell} pin {pin} receiver_capacitance");
    let groups = unnamed_groups(pin_group(text, cell, pin)?, "receiver_capacitance");
    let group = match groups.as_slice() {
        [group] => *group,
        [] => bail!("{name}: no such group"),
        _ => bail!("{name}: {} groups, where one is written", groups.len()),
    };
    let word = if edge == Edge::Rise { "rise" } else { "fall" };
    let piece = |number: usize| -> Result<f64> {
        let attribute = format!("receiver_capacitance{number}_{word}");
        let body = group_body(group, &attribute, "*").ok_or_else(|| err!("{name}: no {attribute}"))?;
        if body.contains("index_") {
            bail!("{name} {attribute}: a table, where one value is written");
        }
        let value = table_list(body, "values").map_err(|e| err!("{name} {attribute}: {e}"))?;
        match value.as_slice() {
            [value] if *value > 0.0 && value.is_finite() => Ok(value * PF),
            _ => bail!("{name} {attribute}: values {value:?} is not one positive number"),
        }
    };
    Ok((piece(1)?, piece(2)?))
}

pub fn cell_group<'a>(text: &'a str, cell: &str) -> Result<&'a str> {
    group_body(text, "cell", cell).ok_or_else(|| err!("no cell {cell} in the Liberty"))
}

pub fn pin_group<'a>(text: &'a str, cell: &str, pin: &str) -> Result<&'a str> {
    group_body(cell_group(text, cell)?, "pin", pin).ok_or_else(|| err!("{cell}: no pin {pin} in the Liberty"))
}

/// An input or output pin's direction. Any other direction fails.
pub fn pin_direction(text: &str, cell: &str, pin: &str) -> Result<Direction> {
    match attribute_text(pin_group(text, cell, pin)?, "direction").as_deref() {
        Some("input") => Ok(Direction::Input),
        Some("output") => Ok(Direction::Output),
        Some(other) => bail!("{cell} pin {pin}: direction {other}, where input or output is written"),
        None => bail!("{cell} pin {pin}: no direction"),
    }
}

/// Text between the braces of `kind ("name") {`, not including them. The
/// name `*` takes any name.
fn group_body<'a>(text: &'a str, kind: &str, name: &str) -> Option<&'a str> {
    let mut search = 0;
    while let Some(found) = text[search..].find(kind) {
        let start = search + found;
        search = start + kind.len();
        let rest = text[search..].trim_start();
        let Some(rest) = rest.strip_prefix('(') else { continue };
        let Some(close) = rest.find(')') else { continue };
        if name != "*" && rest[..close].trim().trim_matches('"') != name {
            continue;
        }
        let after = &rest[close + 1..];
        let open = after.find('{')?;
        if !after[..open].trim().is_empty() {
            continue;
        }
        let body_start = text.len() - after.len() + open + 1;
        let mut depth = 1;
        for (offset, c) in text[body_start..].char_indices() {
            match c {
                '{' => depth += 1,
                '}' => {
                    depth -= 1;
                    if depth == 0 {
                        return Some(&text[body_start..body_start + offset]);
                    }
                }
                _ => {}
            }
        }
        return None;
    }
    None
}

/// A two-axis table of a pin's `internal_power` group for one related pin,
/// in the Liberty's own units.
pub fn power_table(text: &str, cell: &str, pin: &str, related: &str, group: &str) -> Result<Table2> {
    let power = unnamed_groups(pin_group(text, cell, pin)?, "internal_power")
        .into_iter()
        .find(|power| attribute_text(power, "related_pin").as_deref() == Some(related))
        .ok_or_else(|| err!("{cell} pin {pin}: no internal_power from {related}"))?;
    let body = group_body(power, group, "*").ok_or_else(|| err!("{cell} pin {pin}: no {group} from {related}"))?;
    read_table(body).map_err(|e| err!("{cell} pin {pin} {group}: {e}"))
}

/// `when` and value of each `leakage_power` group of a cell.
pub fn leakage_values(text: &str, cell: &str) -> Result<Vec<(String, f64)>> {
    let mut values = Vec::new();
    for group in unnamed_groups(cell_group(text, cell)?, "leakage_power") {
        let mut when = None;
        let mut value = None;
        for statement in group.split(';') {
            if let Some((name, text)) = statement.split_once(':') {
                match name.trim() {
                    "when" => when = Some(text.trim().trim_matches('"').to_string()),
                    "value" => {
                        value = Some(text.trim().parse::<f64>().map_err(|_| err!("{cell}: leakage value '{}'", text.trim()))?)
                    }
                    _ => {}
                }
            }
        }
        match (when, value) {
            (Some(when), Some(value)) => values.push((when, value)),
            _ => bail!("{cell}: a leakage_power group lacks its when or value"),
        }
    }
    if values.is_empty() {
        bail!("{cell}: no leakage_power groups");
    }
    Ok(values)
}

/// Bodies of every `kind () {` group in a text, in order.
fn unnamed_groups<'a>(text: &'a str, kind: &str) -> Vec<&'a str> {
    let mut groups = Vec::new();
    let mut rest = text;
    while let Some(body) = group_body(rest, kind, "") {
        let end = body.as_ptr() as usize - rest.as_ptr() as usize + body.len();
        groups.push(body);
        rest = &rest[end..];
    }
    groups
}

/// Numbers of a table statement such as `values ("1, 2", "3, 4");`, a list
/// a quoted string.
fn table_lists(body: &str, name: &str) -> Result<Vec<Vec<f64>>> {
    let start = body.find(&format!("{name} (")).or_else(|| body.find(&format!("{name}("))).ok_or_else(|| err!("no {name}"))?;
    let open = start + body[start..].find('(').unwrap();
    let close = open + body[open..].find(");").ok_or_else(|| err!("{name} is not closed"))?;
    body[open + 1..close]
        .split('"')
        .skip(1)
        .step_by(2)
        .map(|row| {
            row.split(',')
                .map(|v| v.trim().parse::<f64>().map_err(|_| err!("{name} holds '{}'", v.trim())))
                .collect()
        })
        .collect()
}

fn table_list(body: &str, name: &str) -> Result<Vec<f64>> {
    let mut rows = table_lists(body, name)?;
    if rows.len() != 1 {
        bail!("{name} is not one list");
    }
    Ok(rows.remove(0))
}

fn read_table(body: &str) -> Result<Table2> {
    Table2::new(table_list(body, "index_1")?, table_list(body, "index_2")?, table_lists(body, "values")?)
}

/// A one-axis table, its index and values scaled to SI.
fn read_line(body: &str, index_unit: f64, value_unit: f64) -> Result<Table1> {
    let scale = |values: Vec<f64>, unit: f64| values.into_iter().map(|v| v * unit).collect();
    Table1::new(scale(table_list(body, "index_1")?, index_unit), scale(table_list(body, "values")?, value_unit))
}

/// One constraint table of a pin's check, `rise_constraint` or
/// `fall_constraint`, in seconds. A table with no index_2 is a pulse width
/// over related_pin_transition.
pub fn constraint_table(text: &str, cell: &str, pin: &str, related: &str, timing_type: &str, group: &str) -> Result<ConstraintTable> {
    let name = format!("{cell} pin {pin} {timing_type} from {related}");
    let timing = timing_group(text, cell, pin, related, timing_type)?;
    let body = group_body(timing, group, "*").ok_or_else(|| err!("{name}: no {group}"))?;
    let table = if body.contains("index_2") {
        read_table(body).and_then(|table| scale_table(table, NS, NS, NS)).map(ConstraintTable::Two)
    } else {
        read_line(body, NS, NS).map(ConstraintTable::One)
    };
    table.map_err(|e| err!("{name} {group}: {e}"))
}

/// Body of the timing group of a pin with the given related_pin and
/// timing_type.
fn timing_group<'a>(text: &'a str, cell: &str, pin: &str, related: &str, timing_type: &str) -> Result<&'a str> {
    unnamed_groups(pin_group(text, cell, pin)?, "timing")
        .into_iter()
        .filter(|body| attribute_text(body, "related_pin").as_deref() == Some(related))
        .find(|body| attribute_text(body, "timing_type").as_deref() == Some(timing_type))
        .ok_or_else(|| err!("{cell} pin {pin} {timing_type} from {related}: no such timing group"))
}

/// A cell's area, in square microns as the program keeps it.
pub fn cell_area(text: &str, cell: &str) -> Result<f64> {
    let value = attribute_text(cell_group(text, cell)?, "area").ok_or_else(|| err!("{cell}: no area"))?;
    match value.parse::<f64>() {
        Ok(area) if area > 0.0 => Ok(area),
        _ => bail!("{cell}: area '{value}' is not a positive number"),
    }
}

/// One table of a delay arc (`cell_rise`, `cell_fall`, `rise_transition` or
/// `fall_transition`) over input transition and load, in seconds and farads.
pub fn delay_table(text: &str, cell: &str, pin: &str, related: &str, timing_type: &str, group: &str) -> Result<Table2> {
    let name = format!("{cell} pin {pin} {timing_type} from {related}");
    let timing = timing_group(text, cell, pin, related, timing_type)?;
    let body = group_body(timing, group, "*").ok_or_else(|| err!("{name}: no {group}"))?;
    let table = read_table(body).map_err(|e| err!("{name} {group}: {e}"))?;
    scale_table(table, NS, PF, NS).map_err(|e| err!("{name} {group}: {e}"))
}

/// The energy table of a delay arc from a pin's `internal_power` group, in
/// seconds, farads and joules.
pub fn energy_table(text: &str, cell: &str, pin: &str, related: &str, group: &str) -> Result<Table2> {
    let table = power_table(text, cell, pin, related, group)?;
    scale_table(table, NS, PF, PJ).map_err(|e| err!("{cell} pin {pin} {group} from {related}: {e}"))
}

/// One table of an input pin's own `internal_power`, the group without a
/// related_pin, over input transition, in seconds and joules.
pub fn pin_energy_table(text: &str, cell: &str, pin: &str, group: &str) -> Result<Table1> {
    let name = format!("{cell} pin {pin} internal_power");
    let power = unnamed_groups(pin_group(text, cell, pin)?, "internal_power")
        .into_iter()
        .find(|power| attribute_text(power, "related_pin").is_none())
        .ok_or_else(|| err!("{name}: no group without a related_pin"))?;
    let body = group_body(power, group, "*").ok_or_else(|| err!("{name}: no {group}"))?;
    if body.contains("index_2") {
        bail!("{name} {group}: a second axis, where the pin's own energy has one");
    }
    read_line(body, NS, PJ).map_err(|e| err!("{name} {group}: {e}"))
}

fn scale_table(table: Table2, first: f64, second: f64, value: f64) -> Result<Table2> {
    let scale = |values: Vec<f64>, unit: f64| values.into_iter().map(|v| v * unit).collect::<Vec<f64>>();
    let values = table.values.into_iter().map(|row| scale(row, value)).collect();
    Table2::new(scale(table.index_1, first), scale(table.index_2, second), values)
}

/// The unquoted text of a simple attribute at the top of a group body.
fn attribute_text(body: &str, attribute: &str) -> Option<String> {
    let mut depth = 0;
    for statement in body.split_inclusive([';', '{', '}']) {
        if depth == 0 {
            if let Some((name, value)) = statement.trim_end_matches(';').split_once(':') {
                if name.trim() == attribute {
                    return Some(value.trim().trim_matches('"').to_string());
                }
            }
        }
        depth += statement.matches('{').count() as i32 - statement.matches('}').count() as i32;
    }
    None
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIB: &str = r#"library ("x") {
    cell ("inv_a") {
        pin ("A") { rise_capacitance : 0.5; }
    }
    cell ("inv") {
        pin ("Y") {
            timing () { rise_capacitance : 9; }
        }
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0052;
            fall_capacitance : 0.0049;
        }
    }
}"#;

    #[test]
    fn reads_the_attribute_of_the_right_pin() {
        assert_eq!(pin_attribute(LIB, "inv", "A", "rise_capacitance").unwrap(), 0.0052);
        assert_eq!(pin_attribute(LIB, "inv", "A", "fall_capacitance").unwrap(), 0.0049);
        assert_eq!(pin_attribute(LIB, "inv_a", "A", "rise_capacitance").unwrap(), 0.5);
    }

    const RECEIVER: &str = r#"cell ("inv") {
        pin ("B") {
            receiver_capacitance () {
                receiver_capacitance1_rise ("scalar") { values ("0.9"); }
            }
        }
        pin ("A") {
            capacitance : 0.0055;
            receiver_capacitance () {
                receiver_capacitance2_fall ("scalar") { values ("0.0066"); }
                receiver_capacitance1_fall ("scalar") { values ("0.0044"); }
                receiver_capacitance2_rise (scalar) { values ("0.0064"); }
                receiver_capacitance1_rise ("scalar") { values ("0.0046"); }
            }
        }
    }"#;

    #[test]
    fn reads_receiver_capacitance_by_edge_in_any_order() {
        let near = |(a, b): (f64, f64), (c, d): (f64, f64)| (a - c).abs() < 1e-24 && (b - d).abs() < 1e-24;
        let rise = receiver_capacitance(RECEIVER, "inv", "A", Edge::Rise).unwrap();
        let fall = receiver_capacitance(RECEIVER, "inv", "A", Edge::Fall).unwrap();
        assert!(near(rise, (0.0046 * PF, 0.0064 * PF)), "{rise:?}");
        assert!(near(fall, (0.0044 * PF, 0.0066 * PF)), "{fall:?}");

        // the edges' names swapped in the text swap the figures read
        let swapped = RECEIVER.replace("_rise", "_flip").replace("_fall", "_rise").replace("_flip", "_fall");
        assert!(near(receiver_capacitance(&swapped, "inv", "A", Edge::Rise).unwrap(), fall));
        assert!(near(receiver_capacitance(&swapped, "inv", "A", Edge::Fall).unwrap(), rise));
        let pieces = RECEIVER.replace("capacitance1_", "capacitance0_").replace("capacitance2_", "capacitance1_").replace("capacitance0_", "capacitance2_");
        assert!(near(receiver_capacitance(&pieces, "inv", "A", Edge::Rise).unwrap(), (rise.1, rise.0)));
    }

    #[test]
    fn missing_or_garbled_receiver_capacitance_fails() {
        let says = |text: &str, pin: &str, edge: Edge, wanted: &str| {
            let error = receiver_capacitance(text, "inv", pin, edge).unwrap_err().0;
            assert!(error.contains(wanted), "{wanted}: {error}");
        };
        says(RECEIVER, "B", Edge::Fall, "inv pin B receiver_capacitance: no receiver_capacitance1_fall");
        says(RECEIVER, "B", Edge::Rise, "no receiver_capacitance2_rise");
        says(RECEIVER, "C", Edge::Rise, "inv: no pin C");
        says(&RECEIVER.replace("receiver_capacitance () {\n                receiver_capacitance2", "receiver_cap () {\n                receiver_capacitance2"), "A", Edge::Rise, "inv pin A receiver_capacitance: no such group");
        says(&RECEIVER.replace("\"0.0064\"", "\"O.0064\""), "A", Edge::Rise, "inv pin A receiver_capacitance receiver_capacitance2_rise: values holds 'O.0064'");
        says(&RECEIVER.replace("\"0.0044\"", "\"0.0044, 0.005\""), "A", Edge::Fall, "is not one positive number");
        says(&RECEIVER.replace("\"0.0044\"", "\"-0.0044\""), "A", Edge::Fall, "is not one positive number");
        says(&RECEIVER.replace("\"0.0044\"", "\"0\""), "A", Edge::Fall, "is not one positive number");
        says(&RECEIVER.replace("\"0.0044\"", "\"nan\""), "A", Edge::Fall, "is not one positive number");
        says(&RECEIVER.replace("{ values (\"0.0046\")", "{ index_1 (\"0.01, 1.5\"); values (\"0.0046, 0.005\")"), "A", Edge::Rise, "a table, where one value is written");
        let twice = RECEIVER.replace("capacitance : 0.0055;", "capacitance : 0.0055;\n            receiver_capacitance () { }");
        says(&twice, "A", Edge::Rise, "2 groups");
        assert!(receiver_capacitance(&RECEIVER.replace("\"0.0044\"", "\"1e-9\""), "inv", "A", Edge::Fall).is_ok());
    }

    const POWER: &str = r#"cell ("inv") {
        leakage_power () { when : "!A"; value : 6.5; }
        leakage_power () { when : "A"; value : 17.8; }
        pin ("Y") {
            internal_power () {
                related_pin : "B";
                rise_power ("energy_2x2") { index_1 ("1, 2"); index_2 ("3, 4"); values ("9, 9", "9, 9"); }
            }
            internal_power () {
                related_pin : "A";
                fall_power ("energy_2x2") { index_1 ("0.1, 0.2"); index_2 ("0.3, 0.4"); values ("-1, -2", \
                    "-3, -4"); }
                rise_power ("energy_2x2") { index_1 ("0.1, 0.2"); index_2 ("0.3, 0.4"); values ("1, 2", "3, 4"); }
            }
        }
    }"#;

    #[test]
    fn reads_power_tables_and_leakage() {
        let rise = power_table(POWER, "inv", "Y", "A", "rise_power").unwrap();
        assert_eq!(rise.values, vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        let fall = power_table(POWER, "inv", "Y", "A", "fall_power").unwrap();
        assert_eq!(fall.values[1][0], -3.0);
        assert_eq!(fall.index_2, vec![0.3, 0.4]);
        assert!(power_table(POWER, "inv", "Y", "C", "rise_power").is_err());
        assert!(power_table(POWER, "inv", "Y", "B", "fall_power").is_err());
        assert!(power_table(&POWER.replace("\"3, 4\"); }", "\"3, x\"); }"), "inv", "Y", "A", "rise_power").is_err());
        let leakage = leakage_values(POWER, "inv").unwrap();
        assert_eq!(leakage, vec![("!A".to_string(), 6.5), ("A".to_string(), 17.8)]);
        assert!(leakage_values(&POWER.replace("value : 6.5", "value : six"), "inv").is_err());
    }

    #[test]
    fn reads_pin_directions() {
        assert_eq!(pin_direction(LIB, "inv", "A").unwrap(), Direction::Input);
        let output = LIB.replace("pin (\"Y\") {", "pin (\"Y\") {\n            direction : \"output\";");
        assert_eq!(pin_direction(&output, "inv", "Y").unwrap(), Direction::Output);
        assert!(pin_direction(LIB, "inv", "Y").unwrap_err().0.contains("inv pin Y: no direction"));
        assert!(pin_direction(&LIB.replace("\"input\"", "\"internal\""), "inv", "A").unwrap_err().0.contains("direction internal"));
        assert!(pin_direction(LIB, "inv", "Z").unwrap_err().0.contains("inv: no pin Z"));
    }

    #[test]
    fn missing_or_garbled_attributes_fail() {
        assert!(pin_attribute(LIB, "inv", "Y", "rise_capacitance").is_err());
        assert!(pin_attribute(LIB, "nand", "A", "rise_capacitance").is_err());
        assert!(pin_attribute(LIB, "inv", "B", "rise_capacitance").is_err());
        assert!(pin_attribute(&LIB.replace("0.0049", "O.0049"), "inv", "A", "fall_capacitance").is_err());
    }

    const CHECKS: &str = r#"cell ("ff") {
        pin ("CLK") {
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                fall_constraint ("pulse_3") { index_1 ("0.01, 0.5, 1.5"); values ("0.21, 0.83, 2.5"); }
                rise_constraint ("pulse_3") { index_1 ("0.01, 0.5, 1.5"); values ("0.19, 0.8, 2.4"); }
            }
        }
        pin ("D") {
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.02, 1.0"); values ("-0.03, -0.18", "0.06, -0.08"); }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.02, 1.0"); values ("0.06, 0.25", "-0.04, 0.1"); }
                fall_constraint ("constraint_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.02, 1.0"); values ("0.1, 0.6", "-0.09, 0.4"); }
            }
        }
    }"#;

    #[test]
    fn reads_constraint_tables_in_seconds() {
        let ConstraintTable::Two(setup) = constraint_table(CHECKS, "ff", "D", "CLK", "setup_rising", "fall_constraint").unwrap() else { panic!() };
        assert_eq!(setup.index_2, vec![0.02 * NS, 1.0 * NS]);
        assert!((setup.values[1][0] - (-0.09 * NS)).abs() < 1e-21);
        let ConstraintTable::Two(hold) = constraint_table(CHECKS, "ff", "D", "CLK", "hold_rising", "rise_constraint").unwrap() else { panic!() };
        assert!((hold.values[0][1] - (-0.18 * NS)).abs() < 1e-21);
        let ConstraintTable::One(high) = constraint_table(CHECKS, "ff", "CLK", "CLK", "min_pulse_width", "rise_constraint").unwrap() else { panic!() };
        assert!((high.values[2] - 2.4 * NS).abs() < 1e-21);
    }

    #[test]
    fn missing_or_garbled_constraint_tables_fail() {
        assert!(constraint_table(CHECKS, "ff", "D", "CLK", "hold_rising", "fall_constraint").is_err());
        assert!(constraint_table(CHECKS, "ff", "D", "CLK", "recovery_rising", "rise_constraint").is_err());
        assert!(constraint_table(CHECKS, "ff", "D", "RESET_B", "setup_rising", "rise_constraint").is_err());
        assert!(constraint_table(CHECKS, "ff", "Q", "CLK", "setup_rising", "rise_constraint").is_err());
        assert!(constraint_table(&CHECKS.replace("\"0.19, 0.8, 2.4\"", "\"0.19, 0.8\""), "ff", "CLK", "CLK", "min_pulse_width", "rise_constraint").is_err());
        assert!(constraint_table(&CHECKS.replace("-0.09, 0.4", "-0.09, O.4"), "ff", "D", "CLK", "setup_rising", "fall_constraint").is_err());
    }

    const ARC: &str = r#"cell ("inv") {
        area : 3.7536;
        pin ("A") {
            internal_power () {
                rise_power ("energy_2") { index_1 ("0.01, 1.5"); values ("0.0021, 0.0034"); }
                fall_power ("energy_2") { index_1 ("0.01, 1.5"); values ("0.0019, 0.0030"); }
            }
        }
        pin ("Y") {
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                cell_rise ("delay_2x2") { index_1 ("1, 2"); index_2 ("3, 4"); values ("9, 9", "9, 9"); }
            }
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("delay_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.04"); values ("0.012, 0.25", \
                    "0.3, 0.61"); }
                fall_transition ("delay_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.04"); values ("0.008, 0.3", "0.9, 1.1"); }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.04"); values ("0.001, 0.002", "0.003, 0.004"); }
            }
        }
    }"#;

    #[test]
    fn reads_area_and_arc_tables_in_si() {
        assert_eq!(cell_area(ARC, "inv").unwrap(), 3.7536);
        let rise = delay_table(ARC, "inv", "Y", "A", "combinational", "cell_rise").unwrap();
        assert!((rise.values[1][0] - 0.3 * NS).abs() < 1e-21);
        assert!((rise.index_1[1] - 1.5 * NS).abs() < 1e-21);
        assert!((rise.index_2[1] - 0.04 * PF).abs() < 1e-27);
        let slew = delay_table(ARC, "inv", "Y", "A", "combinational", "fall_transition").unwrap();
        assert!((slew.values[1][1] - 1.1 * NS).abs() < 1e-21);
        let energy = energy_table(ARC, "inv", "Y", "A", "rise_power").unwrap();
        assert!((energy.values[0][1] - 0.002 * PJ).abs() < 1e-27);
        assert!((energy.index_2[0] - 0.0005 * PF).abs() < 1e-27);
        let own = pin_energy_table(ARC, "inv", "A", "fall_power").unwrap();
        assert!((own.values[1] - 0.003 * PJ).abs() < 1e-27);
        assert!((own.index_1[0] - 0.01 * NS).abs() < 1e-21);
    }

    #[test]
    fn missing_or_garbled_arc_tables_fail() {
        let says = |result: Result<Table2>, text: &str| {
            let error = result.unwrap_err().0;
            assert!(error.contains(text), "{text}: {error}");
        };
        says(delay_table(ARC, "inv", "Y", "A", "combinational", "cell_fall"), "inv pin Y combinational from A: no cell_fall");
        says(delay_table(ARC, "inv", "Y", "C", "combinational", "cell_rise"), "inv pin Y combinational from C: no such timing group");
        says(delay_table(ARC, "inv", "Y", "A", "rising_edge", "cell_rise"), "no such timing group");
        says(delay_table(ARC, "nand", "Y", "A", "combinational", "cell_rise"), "no cell nand");
        says(delay_table(&ARC.replace("\"0.3, 0.61\"", "\"0.3\""), "inv", "Y", "A", "combinational", "cell_rise"), "inv pin Y combinational from A cell_rise");
        says(delay_table(&ARC.replace("0.9, 1.1", "0.9, 1.l"), "inv", "Y", "A", "combinational", "fall_transition"), "values holds '1.l'");
        says(energy_table(ARC, "inv", "Y", "A", "fall_power"), "inv pin Y: no fall_power from A");
        says(energy_table(&ARC.replace("0.003, 0.004", "0.003, -"), "inv", "Y", "A", "rise_power"), "inv pin Y rise_power");

        assert!(pin_energy_table(ARC, "inv", "Y", "rise_power").unwrap_err().0.contains("inv pin Y internal_power: no group without a related_pin"));
        assert!(pin_energy_table(&ARC.replace("\"0.0019, 0.0030\"", "\"0.0019\""), "inv", "A", "fall_power").is_err());
        assert!(pin_energy_table(&ARC.replace("fall_power (\"energy_2\")", "fall_energy (\"energy_2\")"), "inv", "A", "fall_power").unwrap_err().0.contains("no fall_power"));
        let two_axes = ARC.replace("index_1 (\"0.01, 1.5\"); values (\"0.0021", "index_1 (\"0.01, 1.5\"); index_2 (\"1, 2\"); values (\"0.0021");
        assert!(pin_energy_table(&two_axes, "inv", "A", "rise_power").unwrap_err().0.contains("a second axis"));

        assert!(cell_area(&ARC.replace("3.7536", "3,7536"), "inv").unwrap_err().0.contains("inv: area '3,7536'"));
        assert!(cell_area(&ARC.replace("3.7536", "0"), "inv").is_err());
        assert!(cell_area(&ARC.replace("area :", "areal :"), "inv").unwrap_err().0.contains("inv: no area"));
        assert!(cell_area(ARC, "nand").is_err());
    }
}
