use std::collections::BTreeMap;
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

    /// The type list and plane by which the extract section names the layer
    fn extract_names(self) -> (&'static str, &'static str) {
        match self {
            Metal::Li => ("allli", "locali"),
            Metal::Met1 => ("allm1", "metal1"),
            Metal::Met2 => ("allm2", "metal2"),
            Metal::Met3 => ("allm3", "metal3"),
            Metal::Met4 => ("allm4", "metal4"),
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

    /// Every name of the contact type in the kit's types section
    fn type_names(self) -> &'static [&'static str] {
        match self {
            Contact::Mcon => &["mcon", "viali", "vial", "m1c", "v0"],
            Contact::Via1 => &["via1", "m2contact", "m2cut", "m2c", "via", "v", "v1"],
            Contact::Via2 => &["via2", "m3contact", "m3cut", "m3c", "v2"],
            Contact::Via3 => &["via3", "m4contact", "m4cut", "m4c", "v3"],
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

/// Layers whose extraction rules the hand checks need
pub const EXTRACT_LAYERS: [Metal; 3] = [Metal::Met1, Metal::Met2, Metal::Met3];

/// Contacts on the way from a cell pin up to met3
pub const EXTRACT_CONTACTS: [Contact; 3] = [Contact::Mcon, Contact::Via1, Contact::Via2];

/// Resistance and capacitance coefficients of one routing layer, as the
/// extract section gives them under `units microns`
#[derive(Debug, Clone, PartialEq)]
pub struct LayerExtract {
    /// Ohm per square
    pub sheet_ohm: f64,
    /// aF/um² to substrate
    pub area_af: f64,
    /// aF per um of edge to substrate
    pub fringe_af: f64,
    /// aF per um of facing edge, divided by (spacing + offset) in um
    pub sidewall_af: f64,
    pub sidewall_offset_um: f64,
    /// aF/um² to each routing layer below that the file names
    pub overlap_af: Vec<(Metal, f64)>,
    /// aF per um of edge onto each routing layer below
    pub side_overlap_af: Vec<(Metal, f64)>,
}

/// Resistance of one contact type and the cut array that Magic assumes in a drawn contact
#[derive(Debug, Clone, PartialEq)]
pub struct ContactExtract {
    pub ohm_per_cut: f64,
    pub cut_um: f64,
    pub spacing_um: f64,
    pub border_um: f64,
}

impl ContactExtract {
    /// Cuts along one side of a drawn contact.
    ///
    /// Magic's resistance extraction fits (side - cut - 2 border) / (cut + spacing)
    /// more cuts after the first, from the squares rule of the GDS output style,
    /// and counts one cut in a contact drawn smaller than that. The contact line
    /// gives milliohm a cut. Magic writes that over the cut count, in ohm, into
    /// the resistor network, and ext2spice copies the value into the deck.
    pub fn cuts_along(&self, side_um: f64) -> u32 {
        let side = (side_um * 1000.0).round();
        let least = ((self.cut_um + 2.0 * self.border_um) * 1000.0).round();
        let pitch = ((self.cut_um + self.spacing_um) * 1000.0).round();
        if side < least {
            return 1;
        }
        ((side - least) / pitch).floor() as u32 + 1
    }

    /// Resistance of one drawn contact area
    pub fn ohm(&self, width_um: f64, height_um: f64) -> f64 {
        self.ohm_per_cut / f64::from(self.cuts_along(width_um) * self.cuts_along(height_um))
    }
}

/// The nominal extraction rules of the kit's Magic technology file
#[derive(Debug, Clone, PartialEq)]
pub struct ExtractRules {
    /// Style and variant, as `ngspice()`
    pub style: String,
    pub cscale: f64,
    pub lambda: f64,
    /// Sidewall coupling reaches this far, um
    pub side_halo_um: f64,
    pub layers: BTreeMap<Metal, LayerExtract>,
    pub contacts: Vec<(Contact, ContactExtract)>,
}

impl ExtractRules {
    pub fn layer(&self, metal: Metal) -> Result<&LayerExtract> {
        self.layers
            .get(&metal)
            .ok_or_else(|| err!("no extraction rules read for {}", metal.name()))
    }

    pub fn contact(&self, contact: Contact) -> Result<&ContactExtract> {
        self.contacts
            .iter()
            .find(|(c, _)| *c == contact)
            .map(|(_, rules)| rules)
            .ok_or_else(|| err!("no extraction rules read for contact {}", contact.magic_type()))
    }
}

pub fn read_extract(path: &Path) -> Result<ExtractRules> {
    let text = fs::read_to_string(path).map_err(|e| err!("cannot read {}: {e}", path.display()))?;
    parse_extract(&text).map_err(|e| err!("{}: {e}", path.display()))
}

/// Reads the first style of the extract section in its first (default) variant,
/// with contact cut sizes from the first cifoutput style.
pub fn parse_extract(text: &str) -> Result<ExtractRules> {
    let lines = joined_lines(&section(text, "extract")?);
    let (style, selected) = first_style(&lines)?;
    let active = active_lines(&lines, &selected);

    // Units
    if !active.iter().any(|f| f.len() == 2 && f[0] == "units" && f[1] == "microns") {
        bail!("extract style {style} does not set 'units microns'; per-lambda coefficients are not read");
    }
    let cscale = single(&active, "cscale", &style)?;
    let lambda = single(&active, "lambda", &style)?;
    let side_halo_um = single(&active, "sidehalo", &style)?;
    refuse_plain_capacitance(&active)?;

    // Layers
    let mut layers = BTreeMap::new();
    for metal in EXTRACT_LAYERS {
        let (types, plane) = metal.extract_names();
        let on_layer = |f: &[String], at: usize| names_layer(f, at, types, plane);
        let sheet_mohm = one_value(&active, "resist", metal.name(), |f| {
            f.len() >= 3 && resist_names(&f[1], types, plane)
        }, 2)?;
        let area_af = one_value(&active, "defaultareacap", metal.name(), |f| f.len() == 4 && on_layer(f, 1), 3)?;
        let fringe_af = one_value(&active, "defaultperimeter", metal.name(), |f| f.len() == 4 && on_layer(f, 1), 3)?;
        let sidewall = matching(&active, "defaultsidewall", |f| (f.len() == 4 || f.len() == 5) && on_layer(f, 1));
        let sidewall = exactly_one(sidewall, "defaultsidewall", metal.name())?;
        let sidewall_af = number(&sidewall[3], "defaultsidewall", metal.name())?;
        // Magic takes a missing offset as zero
        let sidewall_offset_um = match sidewall.get(4) {
            Some(text) => number(text, "defaultsidewall offset", metal.name())?,
            None => 0.0,
        };

        let mut overlap_af = Vec::new();
        let mut side_overlap_af = Vec::new();
        for lower in [Metal::Li, Metal::Met1, Metal::Met2].into_iter().filter(|&m| m < metal) {
            let (lower_types, lower_plane) = lower.extract_names();
            let pair = |f: &[String]| f.len() == 6 && on_layer(f, 1) && names_layer(f, 3, lower_types, lower_plane);
            let what = format!("{} over {}", metal.name(), lower.name());
            overlap_af.push((lower, one_value(&active, "defaultoverlap", &what, pair, 5)?));
            side_overlap_af.push((lower, one_value(&active, "defaultsideoverlap", &what, pair, 5)?));
        }

        layers.insert(
            metal,
            LayerExtract {
                sheet_ohm: sheet_mohm / 1000.0,
                area_af,
                fringe_af,
                sidewall_af,
                sidewall_offset_um,
                overlap_af,
                side_overlap_af,
            },
        );
    }

    // Contacts
    let cif = cut_sizes(text)?;
    let mut contacts = Vec::new();
    for contact in EXTRACT_CONTACTS {
        let ohm_mohm = one_value(&active, "contact", contact.magic_type(), |f| {
            f.len() == 3 && f[1].split(',').any(|t| contact.type_names().contains(&t))
        }, 2)?;
        let Some(&(border_nm, cut_nm, spacing_nm)) = contact.type_names().iter().find_map(|name| cif.get(*name)) else {
            bail!("the cifoutput style gives no squares rule for contact {}", contact.magic_type());
        };
        contacts.push((
            contact,
            ContactExtract {
                ohm_per_cut: ohm_mohm / 1000.0,
                cut_um: cut_nm / 1000.0,
                spacing_um: spacing_nm / 1000.0,
                border_um: border_nm / 1000.0,
            },
        ));
    }

    Ok(ExtractRules { style, cscale, lambda, side_halo_um, layers, contacts })
}

/// Name of the first style and its first variant, `ngspice` and `()` giving `ngspice()`
fn first_style(lines: &[String]) -> Result<(String, String)> {
    let Some(fields) = lines.iter().map(|l| tokens(l)).find(|f| f.first().is_some_and(|k| k == "style")) else {
        bail!("the extract section has no style");
    };
    let Some(name) = fields.get(1) else { bail!("a style line without a name") };
    let variant = match fields.get(2).map(String::as_str) {
        None => String::new(),
        Some("variants") => {
            let Some(list) = fields.get(3) else { bail!("style {name} lists no variants") };
            let first = list.split(',').next().unwrap_or("");
            let Some(inner) = first.strip_prefix('(').and_then(|v| v.strip_suffix(')')) else {
                bail!("cannot read variant '{first}' of style {name}");
            };
            inner.to_string()
        }
        Some(other) => bail!("unexpected '{other}' after style {name}"),
    };
    Ok((format!("{name}({variant})"), variant))
}

/// Lines after the first `style` line up to the next one, split into fields
fn first_style_lines(lines: &[String]) -> impl Iterator<Item = Vec<String>> + '_ {
    lines
        .iter()
        .map(|line| tokens(line))
        .skip_while(|fields| fields.first().is_none_or(|k| k != "style"))
        .enumerate()
        .take_while(|(i, fields)| *i == 0 || fields.first().is_none_or(|k| k != "style"))
        .skip(1)
        .map(|(_, fields)| fields)
}

/// Lines of the first style that hold in the selected variant, split into fields
fn active_lines(lines: &[String], variant: &str) -> Vec<Vec<String>> {
    let mut out = Vec::new();
    let mut active = true;
    let tag = format!("({variant})");
    for fields in first_style_lines(lines) {
        match fields.first().map(String::as_str) {
            Some("variants") => {
                let list = fields.get(1).map(String::as_str).unwrap_or("");
                active = list == "*" || list.split(',').any(|v| v == tag);
            }
            Some(_) if active => out.push(fields),
            _ => {}
        }
    }
    out
}

fn single(active: &[Vec<String>], key: &str, style: &str) -> Result<f64> {
    let found: Vec<&Vec<String>> = active.iter().filter(|f| f[0] == key).collect();
    let line = exactly_one(found, key, style)?;
    match line.get(1) {
        Some(text) if line.len() == 2 => number(text, key, style),
        _ => bail!("cannot read '{}' in style {style}", line.join(" ")),
    }
}

/// The plain forms name types by edge and are not read; refusing them keeps a
/// coefficient from being missed when a file uses them for a routing layer.
fn refuse_plain_capacitance(active: &[Vec<String>]) -> Result<()> {
    for fields in active {
        if !matches!(fields[0].as_str(), "areacap" | "perimc" | "sidewall" | "overlap" | "sideoverlap") {
            continue;
        }
        for metal in EXTRACT_LAYERS {
            let (types, _) = metal.extract_names();
            if fields[1..].iter().any(|list| list.split(',').any(|t| t.trim_start_matches('*') == types)) {
                bail!("'{}' gives {} in a form this reader does not take", fields.join(" "), metal.name());
            }
        }
    }
    Ok(())
}

fn matching<'a>(active: &'a [Vec<String>], key: &str, select: impl Fn(&[String]) -> bool) -> Vec<&'a Vec<String>> {
    active.iter().filter(|f| f[0] == key && select(f)).collect()
}

fn exactly_one<'a>(found: Vec<&'a Vec<String>>, key: &str, what: &str) -> Result<&'a Vec<String>> {
    match found.as_slice() {
        [one] => Ok(one),
        [] => bail!("no '{key}' for {what}"),
        _ => bail!("'{key}' for {what} is given {} times", found.len()),
    }
}

fn one_value(
    active: &[Vec<String>],
    key: &str,
    what: &str,
    select: impl Fn(&[String]) -> bool,
    at: usize,
) -> Result<f64> {
    let line = exactly_one(matching(active, key, select), key, what)?;
    number(&line[at], key, what)
}

fn number(text: &str, key: &str, what: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(v) if v.is_finite() && v >= 0.0 => Ok(v),
        _ => bail!("cannot read '{text}' as the {key} value of {what}"),
    }
}

/// Whether fields `at` and `at + 1` are the layer's type list and plane
fn names_layer(fields: &[String], at: usize, types: &str, plane: &str) -> bool {
    fields.get(at).is_some_and(|t| t == types) && fields.get(at + 1).is_some_and(|p| p == plane)
}

/// `(allm1)/metal1`
fn resist_names(field: &str, types: &str, plane: &str) -> bool {
    let Some((list, on)) = field.split_once('/') else { return false };
    list.trim_start_matches('(').trim_end_matches(')') == types && on == plane
}

/// Border, cut and spacing in nm of every contact type that the first
/// cifoutput style writes as squares
fn cut_sizes(text: &str) -> Result<BTreeMap<String, (f64, f64, f64)>> {
    let lines = joined_lines(&section(text, "cifoutput")?);
    let mut nm_per_unit = None;
    let mut layer_types: Vec<String> = Vec::new();
    let mut out = BTreeMap::new();
    for fields in first_style_lines(&lines) {
        match fields.first().map(String::as_str) {
            Some("scalefactor") => {
                nm_per_unit = match fields.get(2).map(String::as_str) {
                    Some("nanometers") => Some(1.0),
                    None => Some(10.0),
                    Some(other) => bail!("cifoutput scalefactor in '{other}' is not read"),
                };
            }
            Some("layer") => layer_types = fields.get(2).map(|t| t.split(',').map(str::to_string).collect()).unwrap_or_default(),
            Some("squares") | Some("squares-grid") => {
                let Some(scale) = nm_per_unit else { bail!("cifoutput squares before its scalefactor") };
                let values: Vec<f64> = fields[1..4.min(fields.len())].iter().filter_map(|v| v.parse().ok()).collect();
                let [border, cut, spacing] = values[..] else {
                    bail!("cannot read cifoutput '{}'", fields.join(" "));
                };
                for name in &layer_types {
                    out.entry(name.clone()).or_insert((border * scale, cut * scale, spacing * scale));
                }
            }
            _ => {}
        }
    }
    Ok(out)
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

    fn kit_tech() -> std::path::PathBuf {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        let path = tech_path(Path::new(&root));
        assert!(path.is_file(), "no kit technology file at {}", path.display());
        path
    }

    #[test]
    fn the_kit_file_gives_the_values_of_its_rules() {
        let path = kit_tech();
        let tech = read(&path).unwrap();
        assert_eq!(tech.width_nm(Metal::Met2).unwrap(), 140);
        assert_eq!(tech.contact_width_nm(Contact::Via1).unwrap(), 260);
        assert_eq!(tech.contact_width_nm(Contact::Via2).unwrap(), 280);
        assert_eq!(tech.surround_nm(Contact::Via2, Metal::Met2).unwrap(), 45);
        assert_eq!(tech.surround_nm(Contact::Via2, Metal::Met3).unwrap(), 25);
    }

    const EXTRACT: &str = "cifoutput
style gdsii
 scalefactor 10  nanometers
 layer MCON mcon
 \tsquares-grid 0 160 200
 layer VIA1 via1
 \tsquares-grid 50 140 160
 layer VIA2 via2
 \tsquares-grid 40 210 190
style drc
 scalefactor 10
 layer VIA1 via1
 \tsquares 0 100 100
end

extract
 style ngspice variants (),(slow)
 cscale 1
 variants ()
 lambda 1E6
 variants (slow)
 lambda 1.0
 variants *
 units\tmicrons
 sidehalo 6

variants ()
 resist (allm1)/metal1 120
 resist (allm2)/metal2 110
 resist (allm3)/metal3 \\
\t40
 contact mcon 9000
 contact m2c 4000
 contact m3c 3000
variants (slow)
 resist (allm1)/metal1 150
 resist (allm2)/metal2 150
 resist (allm3)/metal3 60
 contact mcon 19000
 contact m2c 14000
 contact m3c 13000
variants *

variants ()
 defaultsidewall    allm1 metal1 40\t0.2
 defaultareacap     allm1 metal1 25.5
 defaultperimeter   allm1 metal1 41.5
 defaultoverlap     allm1 metal1 nwell,pwell well  25.5
 defaultoverlap     allm1 metal1 allli locali 110.5
 defaultsideoverlap allm1 metal1 allli locali 55.5
 defaultsidewall    allm2 metal2 45 0.25
 defaultareacap     allm2 metal2 16.5
 defaultperimeter   allm2 metal2 36.5
 defaultoverlap     allm2 metal2 allli locali 35.5
 defaultsideoverlap allm2 metal2 allli locali 45.5
 defaultoverlap     allm2 metal2 allm1 metal1 130.5
 defaultsideoverlap allm2 metal2 allm1 metal1 65.5
 defaultsidewall    allm3 metal3 70 0.35
 defaultareacap     allm3 metal3 11.5
 defaultperimeter   allm3 metal3 39.5
 defaultoverlap     allm3 metal3 allli locali 20.5
 defaultsideoverlap allm3 metal3 allli locali 45.25
 defaultoverlap     allm3 metal3 allm1 metal1 33.5
 defaultsideoverlap allm3 metal3 allm1 metal1 53.5
 defaultoverlap     allm3 metal3 allm2 metal2 85.5
 defaultsideoverlap allm3 metal3 allm2 metal2 68.5
variants (slow)
 defaultsidewall    allm1 metal1 30\t0.1
 defaultareacap     allm1 metal1 19.5
variants *
end
";

    #[test]
    fn reads_the_default_variant_of_the_first_style() {
        let rules = parse_extract(EXTRACT).unwrap();
        assert_eq!(rules.style, "ngspice()");
        assert_eq!((rules.cscale, rules.lambda, rules.side_halo_um), (1.0, 1e6, 6.0));
        let met1 = rules.layer(Metal::Met1).unwrap();
        assert_eq!((met1.sheet_ohm, met1.area_af, met1.fringe_af), (0.12, 25.5, 41.5));
        assert_eq!((met1.sidewall_af, met1.sidewall_offset_um), (40.0, 0.2));
        assert_eq!(met1.overlap_af, vec![(Metal::Li, 110.5)]);
        assert_eq!(met1.side_overlap_af, vec![(Metal::Li, 55.5)]);
        let met3 = rules.layer(Metal::Met3).unwrap();
        assert_eq!(met3.sheet_ohm, 0.04);
        assert_eq!(met3.overlap_af, vec![(Metal::Li, 20.5), (Metal::Met1, 33.5), (Metal::Met2, 85.5)]);
        assert_eq!(met3.side_overlap_af, vec![(Metal::Li, 45.25), (Metal::Met1, 53.5), (Metal::Met2, 68.5)]);

        let via1 = rules.contact(Contact::Via1).unwrap();
        assert_eq!((via1.ohm_per_cut, via1.cut_um, via1.spacing_um, via1.border_um), (4.0, 0.14, 0.16, 0.05));
        assert_eq!(rules.contact(Contact::Mcon).unwrap().ohm_per_cut, 9.0);
        assert_eq!(rules.contact(Contact::Via2).unwrap().cut_um, 0.21);
        assert!(rules.layer(Metal::Li).is_err());
        assert!(rules.contact(Contact::Via3).is_err());
    }

    #[test]
    fn cuts_of_a_drawn_contact_at_each_step() {
        // least side 0.24 um, pitch 0.30 um
        let via1 = parse_extract(EXTRACT).unwrap().contact(Contact::Via1).unwrap().clone();
        for (side, cuts) in [(0.2, 1), (0.24, 1), (0.539, 1), (0.54, 2), (0.839, 2), (0.84, 3)] {
            assert_eq!(via1.cuts_along(side), cuts, "{side}");
        }
        assert_eq!(via1.ohm(0.54, 0.24), 2.0);
        assert_eq!(via1.ohm(0.84, 0.54), 4.0 / 6.0);
    }

    #[test]
    fn a_missing_coefficient_fails() {
        let cases = [
            (" defaultsidewall    allm2 metal2 45 0.25\n", "no 'defaultsidewall' for met2"),
            (" defaultareacap     allm3 metal3 11.5\n", "no 'defaultareacap' for met3"),
            (" defaultperimeter   allm1 metal1 41.5\n", "no 'defaultperimeter' for met1"),
            (" defaultoverlap     allm3 metal3 allm2 metal2 85.5\n", "no 'defaultoverlap' for met3 over met2"),
            (" defaultsideoverlap allm2 metal2 allm1 metal1 65.5\n", "no 'defaultsideoverlap' for met2 over met1"),
            (" resist (allm2)/metal2 110\n", "no 'resist' for met2"),
            (" contact m2c 4000\n", "no 'contact' for via1"),
            (" units\tmicrons\n", "does not set 'units microns'"),
            (" sidehalo 6\n", "no 'sidehalo'"),
            (" \tsquares-grid 40 210 190\n", "no squares rule for contact via2"),
        ];
        for (line, message) in cases {
            assert!(EXTRACT.contains(line), "{line}");
            let error = parse_extract(&EXTRACT.replacen(line, "", 1)).unwrap_err().0;
            assert!(error.contains(message), "{line}: {error}");
        }
        assert!(parse_extract("tech\nend\n").unwrap_err().0.contains("no section 'extract'"));
    }

    #[test]
    fn a_garbled_or_doubled_coefficient_fails() {
        let garbled = EXTRACT.replace("allm2 metal2 16.5", "allm2 metal2 16,5");
        assert!(parse_extract(&garbled).unwrap_err().0.contains("cannot read '16,5'"));
        let negative = EXTRACT.replace("contact m3c 3000", "contact m3c -3000");
        assert!(parse_extract(&negative).unwrap_err().0.contains("-3000"));
        let doubled = EXTRACT.replace(" defaultareacap     allm1 metal1 25.5\n", " defaultareacap allm1 metal1 25.5\n defaultareacap allm1 metal1 26.5\n");
        assert!(parse_extract(&doubled).unwrap_err().0.contains("given 2 times"));
        let plain = EXTRACT.replace("variants *\nend", "variants *\n areacap allm2 16.5\nend");
        assert!(parse_extract(&plain).unwrap_err().0.contains("does not take"));
        let short = EXTRACT.replace("squares-grid 50 140 160", "squares-grid 50 140");
        assert!(parse_extract(&short).unwrap_err().0.contains("cannot read cifoutput"));
    }

    #[test]
    fn the_kit_file_gives_its_extraction_rules() {
        let path = kit_tech();
        let rules = read_extract(&path).unwrap();
        assert_eq!(rules.style, "ngspice()");
        assert_eq!((rules.cscale, rules.lambda, rules.side_halo_um), (1.0, 1e6, 8.0));
        let met1 = rules.layer(Metal::Met1).unwrap();
        assert_eq!((met1.sheet_ohm, met1.area_af, met1.fringe_af), (0.125, 25.78, 40.57));
        assert_eq!((met1.sidewall_af, met1.sidewall_offset_um), (44.0, 0.25));
        let met3 = rules.layer(Metal::Met3).unwrap();
        assert_eq!((met3.sheet_ohm, met3.sidewall_af, met3.sidewall_offset_um), (0.047, 74.0, 0.4));
        assert_eq!(met3.overlap_af[2], (Metal::Met2, 86.19));
        assert_eq!(rules.contact(Contact::Mcon).unwrap().ohm(0.17, 0.17), 9.3);
        assert_eq!(rules.contact(Contact::Via1).unwrap().ohm(0.26, 0.26), 4.5);
        assert_eq!(rules.contact(Contact::Via1).unwrap().ohm(0.58, 0.58), 4.5 / 4.0);
        assert_eq!(rules.contact(Contact::Via2).unwrap().ohm(0.28, 0.28), 3.41);
    }
}
