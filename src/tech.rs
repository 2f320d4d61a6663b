use std::fs;
use std::path::Path;

use crate::{bail, err, Result};

/// Routing layers that the test wires use, with the kit cells' local interconnect below them
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Metal {
    Li,
    Met1,
    Met2,
    Met3,
    Met4,
}

impl Metal {
    pub fn from_name(name: &str) -> Result<Metal> {
        Ok(match name {
            "li1" => Metal::Li,
            "met1" => Metal::Met1,
            "met2" => Metal::Met2,
            "met3" => Metal::Met3,
            "met4" => Metal::Met4,
            _ => bail!("unknown routing layer '{name}' (li1, met1 to met4)"),
        })
    }

    pub fn name(self) -> &'static str {
        match self {
            Metal::Li => "li1",
            Metal::Met1 => "met1",
            Metal::Met2 => "met2",
            Metal::Met3 => "met3",
            Metal::Met4 => "met4",
        }
    }

    /// Magic's paint type for the layer
    pub fn magic_type(self) -> &'static str {
        match self {
            Metal::Li => "locali",
            Metal::Met1 => "metal1",
            Metal::Met2 => "metal2",
            Metal::Met3 => "metal3",
            Metal::Met4 => "metal4",
        }
    }

    /// Names by which the kit's DRC rules list the drawn layer
    fn drc_names(self) -> &'static [&'static str] {
        match self {
            Metal::Li => &["*li", "allli", "li"],
            Metal::Met1 => &["*m1", "allm1", "*met1", "m1"],
            Metal::Met2 => &["*m2", "allm2", "*met2", "m2"],
            Metal::Met3 => &["*m3", "allm3", "*met3", "m3"],
            Metal::Met4 => &["*m4", "allm4", "*met4", "m4"],
        }
    }

    /// The contact from this layer to the one above
    pub fn contact_up(self) -> Option<Contact> {
        match self {
            Metal::Li => Some(Contact::Mcon),
            Metal::Met1 => Some(Contact::Via1),
            Metal::Met2 => Some(Contact::Via2),
            Metal::Met3 => Some(Contact::Via3),
            Metal::Met4 => None,
        }
    }

    pub fn above(self) -> Option<Metal> {
        match self {
            Metal::Li => Some(Metal::Met1),
            Metal::Met1 => Some(Metal::Met2),
            Metal::Met2 => Some(Metal::Met3),
            Metal::Met3 => Some(Metal::Met4),
            Metal::Met4 => None,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Contact {
    Mcon,
    Via1,
    Via2,
    Via3,
}

impl Contact {
    /// Magic's paint type for the contact
    pub fn magic_type(self) -> &'static str {
        match self {
            Contact::Mcon => "viali",
            Contact::Via1 => "via1",
            Contact::Via2 => "via2",
            Contact::Via3 => "via3",
        }
    }

    fn drc_names(self) -> &'static [&'static str] {
        match self {
            Contact::Mcon => &["mcon"],
            Contact::Via1 => &["v1", "via1"],
            Contact::Via2 => &["v2", "via2"],
            Contact::Via3 => &["v3", "via3"],
        }
    }

    pub fn below(self) -> Metal {
        match self {
            Contact::Mcon => Metal::Li,
            Contact::Via1 => Metal::Met1,
            Contact::Via2 => Metal::Met2,
            Contact::Via3 => Metal::Met3,
        }
    }
}

/// One rule of the DRC section, continuation lines joined
#[derive(Debug, Clone, PartialEq)]
pub struct DrcRule {
    pub kind: String,
    pub fields: Vec<String>,
}

/// The parts of the kit's Magic technology file that USTRIP reads
#[derive(Debug, Clone)]
pub struct MagicTech {
    pub drc: Vec<DrcRule>,
}

pub fn tech_path(pdk_root: &Path) -> std::path::PathBuf {
    pdk_root.join("sky130A/libs.tech/magic/sky130A.tech")
}

pub fn read(path: &Path) -> Result<MagicTech> {
    let text = fs::read_to_string(path).map_err(|e| err!("cannot read {}: {e}", path.display()))?;
    parse(&text).map_err(|e| err!("{}: {e}", path.display()))
}

pub fn parse(text: &str) -> Result<MagicTech> {
    let drc = section(text, "drc")?;
    let mut rules = Vec::new();
    for line in joined_lines(&drc) {
        let fields = tokens(&line);
        let Some((kind, rest)) = fields.split_first() else { continue };
        if matches!(kind.as_str(), "width" | "spacing" | "surround") {
            rules.push(DrcRule { kind: kind.clone(), fields: rest.to_vec() });
        }
    }
    if rules.is_empty() {
        bail!("the drc section holds no width, spacing or surround rule");
    }
    Ok(MagicTech { drc: rules })
}

impl MagicTech {
    /// Minimum width in nm of a routing layer
    pub fn width_nm(&self, metal: Metal) -> Result<u32> {
        self.first("width", |f| lists(f, 0, metal.drc_names()))
            .ok_or_else(|| err!("no width rule for {}", metal.name()))
    }

    /// Minimum spacing in nm between two shapes of a routing layer
    pub fn spacing_nm(&self, metal: Metal) -> Result<u32> {
        self.first("spacing", |f| lists(f, 0, metal.drc_names()) && lists(f, 1, metal.drc_names()))
            .ok_or_else(|| err!("no spacing rule for {}", metal.name()))
    }

    /// Minimum drawn width in nm of a contact, metal enclosure included as Magic draws it
    pub fn contact_width_nm(&self, contact: Contact) -> Result<u32> {
        self.first("width", |f| contact_list(f, 0, contact))
            .ok_or_else(|| err!("no width rule for contact {}", contact.magic_type()))
    }

    /// Largest surround in nm that any rule asks of a metal around a contact
    pub fn surround_nm(&self, contact: Contact, metal: Metal) -> Result<u32> {
        self.drc
            .iter()
            .filter(|r| r.kind == "surround" && contact_list(&r.fields, 0, contact) && lists(&r.fields, 1, metal.drc_names()))
            .filter_map(|r| value(&r.fields))
            .max()
            .ok_or_else(|| err!("no surround rule of {} around contact {}", metal.name(), contact.magic_type()))
    }

    fn first(&self, kind: &str, select: impl Fn(&[String]) -> bool) -> Option<u32> {
        self.drc.iter().filter(|r| r.kind == kind && select(&r.fields)).find_map(|r| value(&r.fields))
    }
}

/// Lines of one top-level section, from its name to its `end`
pub fn section(text: &str, name: &str) -> Result<Vec<String>> {
    let mut inside = false;
    let mut lines = Vec::new();
    for line in text.lines() {
        let trimmed = line.trim();
        if !inside {
            if trimmed == name && !line.starts_with(char::is_whitespace) {
                inside = true;
            }
            continue;
        }
        if trimmed == "end" && !line.starts_with(char::is_whitespace) {
            return Ok(lines);
        }
        lines.push(line.to_string());
    }
    if inside {
        bail!("section '{name}' has no end");
    }
    bail!("no section '{name}'")
}

/// Lines with comments removed and backslash continuations joined
pub fn joined_lines(lines: &[String]) -> Vec<String> {
    let mut out = Vec::new();
    let mut pending = String::new();
    for line in lines {
        let line = line.split('#').next().unwrap_or("");
        let trimmed = line.trim_end();
        if let Some(head) = trimmed.strip_suffix('\\') {
            pending.push_str(head);
            pending.push(' ');
            continue;
        }
        pending.push_str(trimmed);
        if !pending.trim().is_empty() {
            out.push(pending.trim().to_string());
        }
        pending.clear();
    }
    if !pending.trim().is_empty() {
        out.push(pending.trim().to_string());
    }
    out
}

/// Whitespace tokens, with a double-quoted message kept as one token
fn tokens(line: &str) -> Vec<String> {
    let mut out = Vec::new();
    let mut rest = line.trim();
    while !rest.is_empty() {
        if let Some(quoted) = rest.strip_prefix('"') {
            let end = quoted.find('"').unwrap_or(quoted.len());
            out.push(quoted[..end].to_string());
            rest = quoted.get(end + 1..).unwrap_or("").trim_start();
        } else {
            let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
            out.push(rest[..end].to_string());
            rest = rest[end..].trim_start();
        }
    }
    out
}

/// Whether the type list at `index` names one of `names`
fn lists(fields: &[String], index: usize, names: &[&str]) -> bool {
    fields.get(index).is_some_and(|list| list.split(',').any(|t| names.contains(&t)))
}

fn contact_list(fields: &[String], index: usize, contact: Contact) -> bool {
    fields
        .get(index)
        .is_some_and(|list| list.split(',').any(|t| contact.drc_names().contains(&t.split('/').next().unwrap_or(t))))
}

/// The first numeric field after the type lists
fn value(fields: &[String]) -> Option<u32> {
    fields.iter().skip(1).find_map(|f| f.parse::<u32>().ok())
}

#[cfg(test)]
mod tests {
    use super::*;

    const TECH: &str = "tech\n format 35\n sky130A\nend\n\ndrc\n style drc variants (fast),(full)\n width *m1,rm1 140 \"Metal1 width < %d (met1.1)\"\n spacing allm1,m1fill allm1,*obsm1,m1fill 140 touching_ok \"Metal1 spacing\"\n width mcon/m1 170 \"mcon.width\"\n surround mcon/m1 *met1 30 absence_illegal \\\n\t\"Metal1 overlap of local interconnect contact < %d (met1.4)\"\n surround mcon/m1 *met1 60 directional \\\n\t\"one direction\"\n width allm3,m3fill 300 \"Metal3 width\"\n spacing allm3 allm3,obsm3,m3fill  300 touching_ok \"Metal3 spacing\"\nend\n";

    #[test]
    fn reads_widths_spacings_and_the_largest_surround() {
        let tech = parse(TECH).unwrap();
        assert_eq!(tech.width_nm(Metal::Met1).unwrap(), 140);
        assert_eq!(tech.spacing_nm(Metal::Met1).unwrap(), 140);
        assert_eq!(tech.width_nm(Metal::Met3).unwrap(), 300);
        assert_eq!(tech.spacing_nm(Metal::Met3).unwrap(), 300);
        assert_eq!(tech.contact_width_nm(Contact::Mcon).unwrap(), 170);
        assert_eq!(tech.surround_nm(Contact::Mcon, Metal::Met1).unwrap(), 60);
    }

    #[test]
    fn largest_surround_in_either_order() {
        let swapped = TECH.replace("*met1 30 absence_illegal", "*met1 75 absence_illegal");
        assert_eq!(parse(&swapped).unwrap().surround_nm(Contact::Mcon, Metal::Met1).unwrap(), 75);
    }

    #[test]
    fn a_missing_rule_or_section_fails() {
        let tech = parse(TECH).unwrap();
        assert!(tech.width_nm(Metal::Met2).unwrap_err().0.contains("met2"));
        assert!(tech.surround_nm(Contact::Via1, Metal::Met1).is_err());
        assert!(parse("tech\nend\n").unwrap_err().0.contains("no section 'drc'"));
        assert!(parse("drc\n width *m1 140\n").unwrap_err().0.contains("no end"));
    }

    #[test]
    fn a_garbled_value_is_not_read_as_a_rule() {
        let garbled = TECH.replace("width *m1,rm1 140", "width *m1,rm1 l40");
        assert!(parse(&garbled).unwrap().width_nm(Metal::Met1).is_err());
    }

    #[test]
    fn the_kit_file_gives_the_values_of_its_rules() {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        let path = tech_path(Path::new(&root));
        if !path.is_file() {
            panic!("no kit technology file at {}", path.display());
        }
        let tech = read(&path).unwrap();
        assert_eq!(tech.width_nm(Metal::Met2).unwrap(), 140);
        assert_eq!(tech.contact_width_nm(Contact::Via1).unwrap(), 260);
        assert_eq!(tech.contact_width_nm(Contact::Via2).unwrap(), 280);
        assert_eq!(tech.surround_nm(Contact::Via2, Metal::Met2).unwrap(), 45);
        assert_eq!(tech.surround_nm(Contact::Via2, Metal::Met3).unwrap(), 25);
    }
}
