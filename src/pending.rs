use crate::{bail, Result};

/// Checks whose figures are accuracy gates: they may never be pending.
const ACCURACY_CHECKS: &[&str] = &["arcs", "reference"];

/// Spec rows of the accuracy benches.
const ACCURACY_SPECS: &[&str] = &["solver", "stage", "driver_pin", "ring", "path", "clock_gate_path"];

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
}

/// Reads the pending list: one `KEY reason` row a line, `#` comments.
pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let Some((key, reason)) = line.split_once(char::is_whitespace) else {
            bail!("line {}: '{line}' has no reason", number + 1);
        };
        let reason = reason.trim();
        if reason.is_empty() {
            bail!("line {}: '{key}' has no reason", number + 1);
        }
        if key.split(':').count() < 2 || key.split(':').any(str::is_empty) {
            bail!("line {}: '{key}' is not a key of the form NAME:CHECK or NAME:CHECK:ITEM", number + 1);
        }
        if rows.iter().any(|r: &Row| r.key == key) {
            bail!("line {}: '{key}' is listed twice", number + 1);
        }
        rows.push(Row { key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

/// Keys of the check tables that the list says are left out of the library.
pub fn left_out_tables(rows: &[Row]) -> std::collections::BTreeSet<String> {
    rows.iter().filter(|row| row.key.starts_with(crate::characterize::constraint::LEFT_OUT_PREFIX)).map(|row| row.key.clone()).collect()
}

/// Whether a row would hold an accuracy gate open. A wildcard that could
/// cover one counts as well.
pub fn is_accuracy_row(key: &str) -> bool {
    let parts: Vec<&str> = key.split(':').collect();
    if parts[0] != "ustrip" && parts[0] != "*" {
        return false;
    }
    let check = parts.get(1).copied().unwrap_or("");
    if check.contains('*') || ACCURACY_CHECKS.contains(&check) {
        return true;
    }
    if check == "spec" {
        let item = parts.get(2).copied().unwrap_or("*");
        let row = item.split('/').next().unwrap_or(item);
        return row.contains('*') || ACCURACY_SPECS.contains(&row);
    }
    false
}

/// A spec row that signoff itself can't run, whose figure gates CI through
/// our own step instead. Its reason starts with `tool:`, and it can name one
/// row only: a wildcard or a check of signoff's own stays an accuracy gate.
fn is_tool_row(row: &Row) -> bool {
    let parts: Vec<&str> = row.key.split(':').collect();
    row.reason.starts_with("tool:") && parts.len() == 3 && parts[1] == "spec" && !parts[2].contains('*')
}

pub fn check(text: &str) -> Result<usize> {
    let rows = parse(text)?;
    let held: Vec<&str> = rows.iter().filter(|r| is_accuracy_row(&r.key) && !is_tool_row(r)).map(|r| r.key.as_str()).collect();
    if !held.is_empty() {
        bail!("accuracy gates stand in the pending list: {}", held.join(", "));
    }
    Ok(rows.len())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn project_rows_and_presence_rows_pass() {
        let text = "# open items\nustrip:liberty:sky130_fd_sc_hd__dfrtp_4/tt/present  not characterised yet\nunbuilt:ceff  the Ceff iteration is not written\n";
        assert_eq!(check(text).unwrap(), 2);
    }

    #[test]
    fn accuracy_rows_fail() {
        for key in [
            "ustrip:arcs",
            "ustrip:arcs:sky130_fd_sc_hd__clkinv_2/tt/run",
            "ustrip:reference",
            "ustrip:spec:stage",
            "ustrip:spec:driver_pin/tt",
            "ustrip:spec:*",
            "ustrip:*",
            "*:arcs",
        ] {
            assert!(check(&format!("{key}  reason\n")).is_err(), "{key}");
        }
    }

    #[test]
    fn rows_next_to_accuracy_rows_pass() {
        for key in ["ustrip:spec:extraction", "ustrip:liberty", "ustrip:faults", "stage:bench  own key"] {
            let key = key.split_whitespace().next().unwrap();
            assert!(check(&format!("{key}  reason\n")).is_ok(), "{key}");
        }
    }

    #[test]
    fn a_spec_row_that_signoff_cannot_run_may_stand_with_a_tool_reason() {
        assert!(check("ustrip:spec:solver  tool: signoff printed that the bench never read the netlist\n").is_ok());
        assert!(check("ustrip:spec:solver  the solver misses by 3 %\n").is_err());
        assert!(check("ustrip:spec:solver  a tool: reason not at the start\n").is_err());
        assert!(check("ustrip:spec:*  tool: every row\n").is_err());
        assert!(check("ustrip:arcs  tool: arcs\n").is_err());
        assert!(check("ustrip:reference  tool: reference\n").is_err());
        assert!(check("ustrip:*  tool: everything\n").is_err());
    }

    #[test]
    fn left_out_tables_are_the_rows_under_their_prefix() {
        let rows = parse("miss:check-table:nokit_dff/setup_rising/D/fall  left out\nmiss:check-point:d-hold  misses\nmiss:check-tables:x  another key\n").unwrap();
        let tables: Vec<String> = left_out_tables(&rows).into_iter().collect();
        assert_eq!(tables, ["miss:check-table:nokit_dff/setup_rising/D/fall"]);
        assert!(left_out_tables(&[]).is_empty());
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(check("ustrip:liberty\n").is_err());
        assert!(check("ustrip:liberty   \n").is_err());
        assert!(check("nocolon reason\n").is_err());
        assert!(check("ustrip::x reason\n").is_err());
        assert!(check("unbuilt:ceff one\nunbuilt:ceff two\n").is_err());
    }
}
