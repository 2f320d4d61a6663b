pub mod header;
pub mod writer;

pub use header::{kit_liberty_path, read_kit_header, KitHeader, Thresholds};

use crate::{bail, err, Result};

/// A simple attribute of a pin in a Liberty text, such as `rise_capacitance`.
/// It reads only as far as it needs: the cell group, then the pin group.
pub fn pin_attribute(text: &str, cell: &str, pin: &str, attribute: &str) -> Result<f64> {
    let cell_body = group_body(text, "cell", cell).ok_or_else(|| err!("no cell {cell} in the Liberty"))?;
    let pin_body = group_body(cell_body, "pin", pin).ok_or_else(|| err!("{cell}: no pin {pin} in the Liberty"))?;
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

/// Text between the braces of `kind ("name") {`, not including them.
fn group_body<'a>(text: &'a str, kind: &str, name: &str) -> Option<&'a str> {
    let mut search = 0;
    while let Some(found) = text[search..].find(kind) {
        let start = search + found;
        search = start + kind.len();
        let rest = text[search..].trim_start();
        let Some(rest) = rest.strip_prefix('(') else { continue };
        let Some(close) = rest.find(')') else { continue };
        if rest[..close].trim().trim_matches('"') != name {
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

    #[test]
    fn missing_or_garbled_attributes_fail() {
        assert!(pin_attribute(LIB, "inv", "Y", "rise_capacitance").is_err());
        assert!(pin_attribute(LIB, "nand", "A", "rise_capacitance").is_err());
        assert!(pin_attribute(LIB, "inv", "B", "rise_capacitance").is_err());
        assert!(pin_attribute(&LIB.replace("0.0049", "O.0049"), "inv", "A", "fall_capacitance").is_err());
    }
}
