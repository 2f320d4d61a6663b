use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::tech::{Contact, MagicTech, Metal};
use crate::{bail, err, Result};

/// Magic's internal unit in the kit's layouts (magscale 1 2 on a 10 nm lambda)
pub const MAG_UNIT_NM: i64 = 5;

const LIBRARY: &str = "sky130_fd_sc_hd";

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Endpoint {
    pub cell: String,
    pub pin: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct StraightSet {
    layers: Vec<String>,
    width_factors: Vec<i64>,
    lengths_um: Vec<f64>,
    driver: Endpoint,
    receiver: Endpoint,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct TreeSpec {
    name: String,
    trunk_layer: String,
    branch_layer: String,
    trunk_um: f64,
    branch_um: f64,
    sinks: usize,
    shielded: bool,
    driver: Endpoint,
    receiver: Endpoint,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct WireFile {
    straight: StraightSet,
    tree: Vec<TreeSpec>,
}

/// One test net: a trunk from the driver pin, and either one sink at its
/// end (a straight wire) or sinks hung below it on branches (a tree)
#[derive(Debug, Clone, PartialEq)]
pub struct Case {
    pub name: String,
    pub layer: Metal,
    pub width_factor: i64,
    pub length_um: f64,
    pub shielded: bool,
    pub sinks: usize,
    pub branch: Option<(Metal, f64)>,
    pub driver: Endpoint,
    pub receiver: Endpoint,
}

impl Case {
    pub fn kind(&self) -> &'static str {
        match (self.branch.is_some(), self.shielded) {
            (true, true) => "shielded-tree",
            (true, false) => "open-tree",
            (false, true) => "shielded",
            (false, false) => "open",
        }
    }

    pub fn layers(&self) -> String {
        match self.branch {
            Some((branch, _)) => format!("{}+{}", self.layer.name(), branch.name()),
            None => self.layer.name().to_string(),
        }
    }
}

pub fn read_cases(path: &Path) -> Result<Vec<Case>> {
    let text = fs::read_to_string(path).map_err(|e| err!("cannot read {}: {e}", path.display()))?;
    parse_cases(&text).map_err(|e| err!("{}: {e}", path.display()))
}

pub fn parse_cases(text: &str) -> Result<Vec<Case>> {
    let file: WireFile = toml::from_str(text).map_err(|e| err!("{e}"))?;
    let mut cases = Vec::new();

    // Straight wires
    let set = &file.straight;
    for layer in &set.layers {
        let metal = Metal::from_name(layer)?;
        for &factor in &set.width_factors {
            if factor < 1 {
                bail!("width factor {factor} is below 1");
            }
            for &length in &set.lengths_um {
                for shielded in [false, true] {
                    let width = if factor == 1 { "min".to_string() } else { format!("{factor}x") };
                    let shield = if shielded { "shielded" } else { "open" };
                    cases.push(Case {
                        name: format!("{}_{width}_{}_{shield}", short(metal), length_name(length)?),
                        layer: metal,
                        width_factor: factor,
                        length_um: length,
                        shielded,
                        sinks: 1,
                        branch: None,
                        driver: set.driver.clone(),
                        receiver: set.receiver.clone(),
                    });
                }
            }
        }
    }

    // Trees
    for tree in &file.tree {
        if tree.sinks < 2 {
            bail!("tree {} has {} sinks; a tree needs at least 2", tree.name, tree.sinks);
        }
        if !(tree.branch_um > 0.0) {
            bail!("tree {} has a branch of {} um", tree.name, tree.branch_um);
        }
        length_name(tree.trunk_um)?;
        cases.push(Case {
            name: tree.name.clone(),
            layer: Metal::from_name(&tree.trunk_layer)?,
            width_factor: 1,
            length_um: tree.trunk_um,
            shielded: tree.shielded,
            sinks: tree.sinks,
            branch: Some((Metal::from_name(&tree.branch_layer)?, tree.branch_um)),
            driver: tree.driver.clone(),
            receiver: tree.receiver.clone(),
        });
    }

    for (i, case) in cases.iter().enumerate() {
        if case.name.is_empty() || !case.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("case name '{}' must be letters, digits and underscores", case.name);
        }
        if cases[..i].iter().any(|c| c.name == case.name) {
            bail!("case {} is listed twice", case.name);
        }
    }
    Ok(cases)
}

fn short(metal: Metal) -> &'static str {
    match metal {
        Metal::Li => "li",
        Metal::Met1 => "m1",
        Metal::Met2 => "m2",
        Metal::Met3 => "m3",
        Metal::Met4 => "m4",
    }
}

fn length_name(length_um: f64) -> Result<String> {
    if !(length_um > 0.0) || (length_um * 1000.0).fract() != 0.0 || (length_um * 1000.0) as i64 % MAG_UNIT_NM != 0 {
        bail!("length {length_um} um is not a positive multiple of {MAG_UNIT_NM} nm");
    }
    Ok(format!("{length_um}").replace('.', "p"))
}

/// A kit cell as the layout writer needs it: its box and its pin landings
#[derive(Debug, Clone, PartialEq)]
pub struct KitCell {
    pub name: String,
    /// width and height, nm
    pub size: (i64, i64),
    /// pin name to the centres of its li1 landing squares, nm
    pub pins: BTreeMap<String, Vec<(i64, i64)>>,
}

pub fn kit_cell_path(pdk_root: &Path, cell: &str) -> PathBuf {
    pdk_root.join("sky130A/libs.ref").join(LIBRARY).join("mag").join(format!("{cell}.mag"))
}

pub fn read_kit_cell(pdk_root: &Path, cell: &str) -> Result<KitCell> {
    let path = kit_cell_path(pdk_root, cell);
    let text = fs::read_to_string(&path).map_err(|e| err!("cannot read {}: {e}", path.display()))?;
    parse_kit_cell(cell, &text).map_err(|e| err!("{}: {e}", path.display()))
}

pub fn parse_kit_cell(cell: &str, text: &str) -> Result<KitCell> {
    let mut size = None;
    let mut pins: BTreeMap<String, Vec<(i64, i64)>> = BTreeMap::new();
    for line in text.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() == 6 && fields[0] == "string" && fields[1] == "FIXED_BBOX" {
            let v: Vec<i64> = fields[2..].iter().map(|f| f.parse().map_err(|_| err!("bad FIXED_BBOX '{line}'"))).collect::<Result<_>>()?;
            size = Some(((v[2] - v[0]) * MAG_UNIT_NM, (v[3] - v[1]) * MAG_UNIT_NM));
        }
        if fields.len() >= 13 && fields[0] == "flabel" && fields[1] == "locali" {
            let v: Vec<i64> = fields[3..7].iter().map(|f| f.parse().map_err(|_| err!("bad label '{line}'"))).collect::<Result<_>>()?;
            let centre = ((v[0] + v[2]) * MAG_UNIT_NM / 2, (v[1] + v[3]) * MAG_UNIT_NM / 2);
            pins.entry(fields[fields.len() - 1].to_string()).or_default().push(centre);
        }
    }
    let Some(size) = size else { bail!("{cell} has no FIXED_BBOX") };
    Ok(KitCell { name: cell.to_string(), size, pins })
}

impl KitCell {
    /// The landing of a pin nearest the cell's middle height; of equals the
    /// rightmost for a driver (the wire leaves to the right) and the leftmost
    /// for a receiver
    pub fn landing(&self, pin: &str, rightmost: bool) -> Result<(i64, i64)> {
        let Some(squares) = self.pins.get(pin) else {
            bail!("{} has no li1 landing of pin {pin}", self.name);
        };
        let middle = self.size.1 / 2;
        let mut best = squares[0];
        for &square in &squares[1..] {
            let (d, b) = ((square.1 - middle).abs(), (best.1 - middle).abs());
            if d < b || (d == b && (square.0 > best.0) == rightmost && square.0 != best.0) {
                best = square;
            }
        }
        Ok(best)
    }
}

/// Drawing rules of the kit, read from its Magic technology file, in nm
#[derive(Debug, Clone)]
pub struct Rules {
    width: BTreeMap<Metal, i64>,
    spacing: BTreeMap<Metal, i64>,
    contact: BTreeMap<Metal, i64>,
    /// pad side on a metal around the contacts that meet it
    pad: BTreeMap<Metal, i64>,
}

impl Rules {
    pub fn from_tech(tech: &MagicTech) -> Result<Rules> {
        let mut rules = Rules { width: BTreeMap::new(), spacing: BTreeMap::new(), contact: BTreeMap::new(), pad: BTreeMap::new() };
        for metal in [Metal::Met1, Metal::Met2, Metal::Met3] {
            rules.width.insert(metal, tech.width_nm(metal)? as i64);
            rules.spacing.insert(metal, tech.spacing_nm(metal)? as i64);
        }
        for contact in [Contact::Mcon, Contact::Via1, Contact::Via2] {
            let side = tech.contact_width_nm(contact)? as i64;
            rules.contact.insert(contact.below(), side);
            let above = contact.below().above().expect("contact has a metal above");
            for metal in [contact.below(), above] {
                if metal == Metal::Li {
                    continue;
                }
                let pad = side + 2 * tech.surround_nm(contact, metal)? as i64;
                let entry = rules.pad.entry(metal).or_insert(0);
                *entry = (*entry).max(pad);
            }
        }
        for value in rules.width.values().chain(rules.spacing.values()).chain(rules.contact.values()).chain(rules.pad.values()) {
            if value % (2 * MAG_UNIT_NM) != 0 {
                bail!("a rule of {value} nm is off the {} nm grid of half sizes", MAG_UNIT_NM);
            }
        }
        Ok(rules)
    }

    pub fn width(&self, metal: Metal) -> i64 {
        self.width[&metal]
    }

    pub fn spacing(&self, metal: Metal) -> i64 {
        self.spacing[&metal]
    }

    pub fn pad(&self, metal: Metal) -> i64 {
        self.pad[&metal]
    }

    /// Contact from `metal` to the metal above, drawn size
    pub fn contact(&self, metal: Metal) -> i64 {
        self.contact[&metal]
    }
}

/// A placed cell instance
#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub instance: String,
    pub cell: String,
    pub origin: (i64, i64),
    pub size: (i64, i64),
    /// the landing the net's via stack stands on, nm
    pub pin: (i64, i64),
}

impl Placement {
    pub fn contains(&self, point: (i64, i64)) -> bool {
        point.0 >= self.origin.0 && point.0 <= self.origin.0 + self.size.0 && point.1 >= self.origin.1 && point.1 <= self.origin.1 + self.size.1
    }
}

/// A drawn case: its shapes by Magic type, its cells and where its pins are
#[derive(Debug, Clone, Default)]
pub struct Drawing {
    pub shapes: BTreeMap<String, Vec<[i64; 4]>>,
    pub cells: Vec<Placement>,
}

impl Drawing {
    fn rect(&mut self, kind: &str, x1: i64, y1: i64, x2: i64, y2: i64) {
        self.shapes.entry(kind.to_string()).or_default().push([x1.min(x2), y1.min(y2), x1.max(x2), y1.max(y2)]);
    }

    fn square(&mut self, kind: &str, centre: (i64, i64), side: i64) {
        let h = side / 2;
        self.rect(kind, centre.0 - h, centre.1 - h, centre.0 + h, centre.1 + h);
    }

    /// Contacts and pads from `from` up to `to` at one point
    fn stack(&mut self, rules: &Rules, at: (i64, i64), from: Metal, to: Metal) {
        let mut metal = from;
        while metal < to {
            let contact = metal.contact_up().expect("a contact above");
            self.square(contact.magic_type(), at, rules.contact(metal));
            metal = metal.above().expect("a metal above");
            self.square(metal.magic_type(), at, rules.pad(metal));
        }
    }

    pub fn driver(&self) -> &Placement {
        &self.cells[0]
    }

    pub fn receivers(&self) -> &[Placement] {
        &self.cells[1..]
    }
}

/// Draws a case. The driver sits at the origin, the trunk runs right from its
/// pin, and shields are tied through a bar before the driver pin and a via
/// stack to the driver's VGND rail.
pub fn draw(case: &Case, rules: &Rules, cells: &BTreeMap<String, KitCell>) -> Result<Drawing> {
    let driver = cells.get(&case.driver.cell).ok_or_else(|| err!("{}: no layout of {}", case.name, case.driver.cell))?;
    let receiver = cells.get(&case.receiver.cell).ok_or_else(|| err!("{}: no layout of {}", case.name, case.receiver.cell))?;
    let mut drawing = Drawing::default();
    let layer = case.layer;
    let width = rules.width(layer) * case.width_factor;
    let length = (case.length_um * 1000.0).round() as i64;

    // Driver and trunk
    let (xd, yd) = driver.landing(&case.driver.pin, true)?;
    drawing.cells.push(Placement { instance: "d0".into(), cell: driver.name.clone(), origin: (0, 0), size: driver.size, pin: (xd, yd) });
    drawing.stack(rules, (xd, yd), Metal::Li, layer);
    drawing.rect(layer.magic_type(), xd, yd - width / 2, xd + length, yd + width / 2);

    // Receivers
    let (px, py) = receiver.landing(&case.receiver.pin, false)?;
    match case.branch {
        None => {
            let pin = (xd + length, yd);
            drawing.cells.push(Placement { instance: "r0".into(), cell: receiver.name.clone(), origin: (pin.0 - px, pin.1 - py), size: receiver.size, pin });
            drawing.stack(rules, pin, Metal::Li, layer);
        }
        Some((branch_layer, branch_um)) => {
            if branch_layer >= layer {
                bail!("{}: the branch layer {} must lie below the trunk layer {}", case.name, branch_layer.name(), layer.name());
            }
            let branch = (branch_um * 1000.0).round() as i64;
            let branch_width = rules.width(branch_layer);
            for i in 1..=case.sinks as i64 {
                let x = xd + length * i / case.sinks as i64;
                let pin = (x, yd - branch);
                drawing.cells.push(Placement {
                    instance: format!("r{}", i - 1),
                    cell: receiver.name.clone(),
                    origin: (pin.0 - px, pin.1 - py),
                    size: receiver.size,
                    pin,
                });
                drawing.stack(rules, (x, yd), branch_layer, layer);
                drawing.rect(branch_layer.magic_type(), x - branch_width / 2, yd, x + branch_width / 2, pin.1);
                drawing.stack(rules, pin, Metal::Li, branch_layer);
            }
        }
    }

    // Shields
    let pad_half = rules.pad(layer) / 2;
    let spacing = rules.spacing(layer);
    let shield = rules.width(layer);
    let start = xd - pad_half - spacing - shield;
    let end = xd + length + pad_half.max(width / 2) + spacing;
    let low = (yd - width / 2 - spacing - shield, yd - width / 2 - spacing);
    let high = (yd + width / 2 + spacing, yd + width / 2 + spacing + shield);
    if case.shielded {
        drawing.rect(layer.magic_type(), start, low.0, end, low.1);
        drawing.rect(layer.magic_type(), start, high.0, end, high.1);

        // Tie bar down to the VGND rail, which is centred on the driver's bottom edge
        if start < 0 || start + shield > driver.size.0 {
            bail!("{}: the shield tie at x = {start} nm falls outside the driver cell", case.name);
        }
        let tie = (start + shield / 2, 0);
        drawing.rect(layer.magic_type(), start, -rules.pad(Metal::Met1) / 2, start + shield, high.1);
        drawing.stack(rules, tie, Metal::Met1, layer);
    }

    // Receivers must clear each other, the driver and the shields
    let mut boxes: Vec<(String, [i64; 4])> = drawing
        .cells
        .iter()
        .map(|p| (p.instance.clone(), [p.origin.0, p.origin.1, p.origin.0 + p.size.0, p.origin.1 + p.size.1]))
        .collect();
    if case.branch.is_some() {
        let bottom = if case.shielded { low.0 } else { yd - width / 2 } - spacing;
        boxes.push(("trunk".into(), [start, bottom, end, high.1]));
    }
    for i in 0..boxes.len() {
        for j in i + 1..boxes.len() {
            let (a, b) = (&boxes[i].1, &boxes[j].1);
            let overlap = a[0] < b[2] && b[0] < a[2] && a[1] < b[3] && b[1] < a[3];
            if overlap && !(boxes[i].0 == "d0" && boxes[j].0 == "trunk") {
                bail!("{}: {} overlaps {}", case.name, boxes[i].0, boxes[j].0);
            }
        }
    }
    Ok(drawing)
}

/// The case as a Magic layout, in Magic's internal units
pub fn mag_text(drawing: &Drawing) -> Result<String> {
    let mut text = String::from("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");
    for (kind, rects) in &drawing.shapes {
        writeln!(text, "<< {kind} >>").unwrap();
        for r in rects {
            let [x1, y1, x2, y2] = units(r)?;
            writeln!(text, "rect {x1} {y1} {x2} {y2}").unwrap();
        }
    }
    for placement in &drawing.cells {
        let [x, y, w, h] = units(&[placement.origin.0, placement.origin.1, placement.size.0, placement.size.1])?;
        writeln!(text, "use {} {}\ntimestamp 0\ntransform 1 0 {x} 0 1 {y}\nbox 0 0 {w} {h}", placement.cell, placement.instance).unwrap();
    }
    text.push_str("<< end >>\n");
    Ok(text)
}

/// Labels that the extraction script puts on li1 at each pin, after the
/// kit's own labels are gone: one a cell, on the left edge of its mcon, so
/// that extresist keeps a node on li1 at the contact
pub fn label_script(drawing: &Drawing, rules: &Rules) -> Result<String> {
    let mut text = String::new();
    let half = rules.contact(Metal::Li) / 2;
    for placement in &drawing.cells {
        let point = (placement.pin.0 - half, placement.pin.1);
        let [x, y, _, _] = units(&[point.0, point.1, point.0, point.1])?;
        writeln!(text, "box values {x} {y} {x} {y}\nlabel {} FreeSans 100 0 0 0 c locali", pin_label(&placement.instance)).unwrap();
    }
    Ok(text)
}

pub fn pin_label(instance: &str) -> String {
    format!("p_{instance}")
}

fn units(r: &[i64; 4]) -> Result<[i64; 4]> {
    let mut out = [0; 4];
    for (o, v) in out.iter_mut().zip(r) {
        if v % MAG_UNIT_NM != 0 {
            bail!("coordinate {v} nm is off Magic's {MAG_UNIT_NM} nm grid");
        }
        *o = v / MAG_UNIT_NM;
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "magic\ntech sky130A\nmagscale 1 2\nflabel locali s 305 153 339 187 0 FreeSans 400 0 0 0 Y\nport 6 nsew signal output\nflabel locali s 305 221 339 255 0 FreeSans 400 0 0 0 Y\nflabel locali s 213 221 247 255 0 FreeSans 400 0 0 0 A\nflabel locali s 29 221 63 255 0 FreeSans 400 0 0 0 A\nstring FIXED_BBOX 0 0 368 544\n";

    fn rules() -> Rules {
        let tech = "drc\n width *m1,rm1 140 \"x\"\n spacing allm1,m1fill allm1 140 touching_ok \"x\"\n width allm2,m2fill 140 \"x\"\n spacing allm2 allm2 140 touching_ok \"x\"\n width allm3,m3fill 300 \"x\"\n spacing allm3 allm3 300 touching_ok \"x\"\n width mcon/m1 170 \"x\"\n surround mcon/m1 *met1 60 directional \"x\"\n width v1/m1 260 \"x\"\n surround v1/m1 *m1,rm1 30 directional \"x\"\n surround v1/m2 *m2,rm2 30 directional \"x\"\n width v2/m2 280 \"x\"\n surround v2/m2 *m2,rm2 45 directional \"x\"\n surround v2/m3 *m3,rm3 25 absence_illegal \"x\"\nend\n";
        Rules::from_tech(&crate::tech::parse(tech).unwrap()).unwrap()
    }

    fn cells() -> BTreeMap<String, KitCell> {
        BTreeMap::from([("inv".to_string(), parse_kit_cell("inv", CELL).unwrap())])
    }

    fn case(layer: Metal, shielded: bool) -> Case {
        let end = |pin: &str| Endpoint { cell: "inv".into(), pin: pin.into() };
        Case { name: "t".into(), layer, width_factor: 1, length_um: 20.0, shielded, sinks: 1, branch: None, driver: end("Y"), receiver: end("A") }
    }

    #[test]
    fn landing_nearest_the_middle_and_toward_the_wire() {
        let cell = parse_kit_cell("inv", CELL).unwrap();
        assert_eq!(cell.size, (1840, 2720));
        assert_eq!(cell.landing("Y", true).unwrap(), (1610, 1190));
        assert_eq!(cell.landing("A", false).unwrap(), (230, 1190));
        assert_eq!(cell.landing("A", true).unwrap(), (1150, 1190));
        assert!(cell.landing("Q", true).unwrap_err().0.contains("pin Q"));
    }

    #[test]
    fn pads_cover_every_contact_that_meets_a_metal() {
        let r = rules();
        assert_eq!(r.pad(Metal::Met1), 320);
        assert_eq!(r.pad(Metal::Met2), 370);
        assert_eq!(r.pad(Metal::Met3), 330);
        assert_eq!(r.contact(Metal::Li), 170);
    }

    #[test]
    fn straight_wire_places_the_receiver_pin_at_the_far_end() {
        let d = draw(&case(Metal::Met2, false), &rules(), &cells()).unwrap();
        assert_eq!(d.receivers()[0].pin, (1610 + 20000, 1190));
        assert_eq!(d.receivers()[0].origin, (1610 + 20000 - 230, 0));
        let wire = d.shapes["metal2"].iter().find(|r| r[2] - r[0] == 20000).unwrap();
        assert_eq!(wire[3] - wire[1], 140);
        assert_eq!(d.shapes["via1"].len(), 2);
        assert_eq!(d.shapes["viali"].len(), 2);
        assert!(!d.shapes.contains_key("via2"));
    }

    #[test]
    fn shields_sit_at_minimum_spacing_and_tie_to_the_rail() {
        let d = draw(&case(Metal::Met1, true), &rules(), &cells()).unwrap();
        let metal = &d.shapes["metal1"];
        let low = metal.iter().find(|r| r[3] == 1190 - 70 - 140).unwrap();
        let high = metal.iter().find(|r| r[1] == 1190 + 70 + 140).unwrap();
        assert_eq!(low[3] - low[1], 140);
        assert_eq!(high[3] - high[1], 140);
        let bar = metal.iter().find(|r| r[1] < 0).unwrap();
        assert_eq!(bar[3], high[3]);
        assert_eq!(bar[2], 1610 - 160 - 140);
    }

    #[test]
    fn tree_receivers_hang_below_the_trunk() {
        let mut c = case(Metal::Met3, true);
        c.sinks = 4;
        c.length_um = 100.0;
        c.branch = Some((Metal::Met2, 10.0));
        let d = draw(&c, &rules(), &cells()).unwrap();
        assert_eq!(d.receivers().len(), 4);
        assert_eq!(d.receivers()[3].pin, (1610 + 100000, 1190 - 10000));
        assert_eq!(d.shapes["via2"].len(), 4 + 1 + 1);
    }

    #[test]
    fn crowded_trees_and_short_branches_fail() {
        let mut c = case(Metal::Met3, false);
        c.sinks = 16;
        c.length_um = 20.0;
        c.branch = Some((Metal::Met2, 10.0));
        assert!(draw(&c, &rules(), &cells()).unwrap_err().0.contains("overlaps"));
        c.sinks = 2;
        c.branch = Some((Metal::Met2, 1.0));
        assert!(draw(&c, &rules(), &cells()).unwrap_err().0.contains("overlaps trunk"));
    }

    #[test]
    fn the_case_file_gives_48_straight_wires() {
        let text = "[straight]\nlayers = [\"met1\", \"met2\", \"met3\"]\nwidth_factors = [1, 2]\nlengths_um = [20, 100, 500, 2000]\ndriver = { cell = \"inv\", pin = \"Y\" }\nreceiver = { cell = \"inv\", pin = \"A\" }\n\n[[tree]]\nname = \"fan4\"\ntrunk_layer = \"met3\"\nbranch_layer = \"met2\"\ntrunk_um = 100\nbranch_um = 10\nsinks = 4\nshielded = false\ndriver = { cell = \"inv\", pin = \"Y\" }\nreceiver = { cell = \"inv\", pin = \"A\" }\n";
        let cases = parse_cases(text).unwrap();
        assert_eq!(cases.len(), 49);
        assert_eq!(cases[0].name, "m1_min_20_open");
        assert_eq!(cases[47].name, "m3_2x_2000_shielded");
        assert!(parse_cases(&text.replace("\"met3\"]", "\"met9\"]")).is_err());
        assert!(parse_cases(&text.replace("sinks = 4", "sinks = 1")).is_err());
        assert!(parse_cases(&text.replace("lengths_um = [20,", "lengths_um = [20.0001,")).is_err());
        assert!(parse_cases(&text.replace("shielded = false", "shielded = false\ncolour = 1")).is_err());
    }

    #[test]
    fn mag_text_is_in_magic_units() {
        let d = draw(&case(Metal::Met1, false), &rules(), &cells()).unwrap();
        let text = mag_text(&d).unwrap();
        assert!(text.contains("use inv r0\ntimestamp 0\ntransform 1 0 4276 0 1 0\nbox 0 0 368 544"));
        assert!(text.contains("<< viali >>\nrect 305 221 339 255"));
        let labels = label_script(&d, &rules()).unwrap();
        assert!(labels.starts_with("box values 305 238 305 238\nlabel p_d0 FreeSans 100 0 0 0 c locali\nbox values"));
    }
}
