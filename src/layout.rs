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

/// A drawn case: the shapes of its net and of its shields by Magic type,
/// its cells and where its pins are
#[derive(Debug, Clone, Default)]
pub struct Drawing {
    pub shapes: BTreeMap<String, Vec<[i64; 4]>>,
    pub shields: BTreeMap<String, Vec<[i64; 4]>>,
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

    /// Contacts and pads from `from` up to `to` at one point. The pad on `from`
    /// is drawn too unless `from` is li1, where the stack stands on a cell's landing.
    fn stack(&mut self, rules: &Rules, at: (i64, i64), from: Metal, to: Metal) {
        if from != Metal::Li && from < to {
            self.square(from.magic_type(), at, rules.pad(from));
        }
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
    let mut stacks = vec![xd];
    match case.branch {
        None => {
            let pin = (xd + length, yd);
            drawing.cells.push(Placement { instance: "r0".into(), cell: receiver.name.clone(), origin: (pin.0 - px, pin.1 - py), size: receiver.size, pin });
            drawing.stack(rules, pin, Metal::Li, layer);
            stacks.push(pin.0);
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
                stacks.push(x);
                drawing.rect(branch_layer.magic_type(), x - branch_width / 2, yd, x + branch_width / 2, pin.1);
                drawing.stack(rules, pin, Metal::Li, branch_layer);
            }
        }
    }

    // Shields
    let pad_half = rules.pad(layer) / 2;
    let spacing = rules.spacing(layer);
    let shield = rules.width(layer);
    let clear = pad_half.max(width / 2) + spacing;
    let start = xd - pad_half - spacing - shield;
    let end = xd + length + clear;
    if case.shielded {
        let mut guard = Drawing::default();
        for (x1, x2, inner, outer) in shield_rects(start, end, &stacks, width / 2, pad_half, spacing, shield) {
            guard.rect(layer.magic_type(), x1, yd + inner, x2, yd + outer);
            guard.rect(layer.magic_type(), x1, yd - outer, x2, yd - inner);
        }

        // Tie bar down to the VGND rail, which is centred on the driver's bottom edge
        if start < 0 || start + shield > driver.size.0 {
            bail!("{}: the shield tie at x = {start} nm falls outside the driver cell", case.name);
        }
        let tie = (start + shield / 2, 0);
        guard.rect(layer.magic_type(), start, -rules.pad(Metal::Met1) / 2, start + shield, yd + clear + shield);
        guard.stack(rules, tie, Metal::Met1, layer);

        // A tie pad wider than the bar leaves a notch under the lower shield
        // (0.125 um on met3 at twice minimum width), so it is filled.
        if layer > Metal::Met1 {
            let top = rules.pad(layer) / 2;
            let bottom = yd - clear - shield;
            if rules.pad(layer) > shield && bottom > top && bottom - top < spacing {
                guard.rect(layer.magic_type(), tie.0 - top, -top, tie.0 + top, bottom);
            }
        }

        for metal in [Metal::Met1, Metal::Met2, Metal::Met3] {
            let kind = metal.magic_type();
            let (Some(net), Some(shields)) = (drawing.shapes.get(kind), guard.shapes.get(kind)) else { continue };
            clearance(net, shields, rules.spacing(metal)).map_err(|e| err!("{}: {} {e}", case.name, metal.name()))?;
        }
        drawing.shields = guard.shapes;
    }

    // Receivers must clear each other, the driver and the shields
    let mut boxes: Vec<(String, [i64; 4])> = drawing
        .cells
        .iter()
        .map(|p| (p.instance.clone(), [p.origin.0, p.origin.1, p.origin.0 + p.size.0, p.origin.1 + p.size.1]))
        .collect();
    if case.branch.is_some() {
        let bottom = if case.shielded { yd - clear - shield } else { yd - width / 2 } - spacing;
        boxes.push(("trunk".into(), [start, bottom, end, yd + clear + shield]));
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

/// One shield as spans along the wire, each (x1, x2, inner, outer) with its
/// edges as distances from the wire's centre line. The shield keeps the
/// minimum spacing to the wire and steps out around each via stack whose pad
/// is wider than the wire, so that it keeps the spacing to the pad too. A
/// post of the shield's width at each step spans both heights, because the
/// two runs alone would overlap by less than the minimum width.
fn shield_rects(start: i64, end: i64, stacks: &[i64], wire_half: i64, pad_half: i64, spacing: i64, shield: i64) -> Vec<(i64, i64, i64, i64)> {
    let near = (wire_half + spacing, wire_half + spacing + shield);
    if pad_half <= wire_half {
        return vec![(start, end, near.0, near.1)];
    }
    let far = (pad_half + spacing, pad_half + spacing + shield);

    // Steps around the pads, joined where the run between two posts would be shorter than the spacing
    let mut xs = stacks.to_vec();
    xs.sort();
    let mut steps: Vec<(i64, i64)> = Vec::new();
    for x in xs {
        let (a, b) = (x - pad_half - spacing, x + pad_half + spacing);
        match steps.last_mut() {
            Some(last) if a - last.1 < 2 * shield + spacing => last.1 = last.1.max(b),
            _ => steps.push((a, b)),
        }
    }

    let mut rects = Vec::new();
    let mut push = |x1: i64, x2: i64, inner: i64, outer: i64| {
        let (x1, x2) = (x1.max(start), x2.min(end));
        if x1 < x2 {
            rects.push((x1, x2, inner, outer));
        }
    };
    let mut cursor = start;
    for (a, b) in steps {
        push(cursor, a - shield, near.0, near.1);
        push(a - shield, a, near.0, far.1);
        push(a, b, far.0, far.1);
        push(b, b + shield, near.0, far.1);
        cursor = b + shield;
    }
    push(cursor, end, near.0, near.1);
    rects
}

/// Least distance between two rectangles in nm, zero where they touch or overlap
fn gap(a: &[i64; 4], b: &[i64; 4]) -> f64 {
    let dx = (b[0] - a[2]).max(a[0] - b[2]).max(0);
    let dy = (b[1] - a[3]).max(a[1] - b[3]).max(0);
    ((dx * dx + dy * dy) as f64).sqrt()
}

/// Fails where a shield shape comes nearer a shape of the net than the
/// spacing rule, touching included
fn clearance(net: &[[i64; 4]], shields: &[[i64; 4]], spacing: i64) -> Result<()> {
    let mut least: Option<(f64, &[i64; 4])> = None;
    for a in net {
        for b in shields {
            let d = gap(a, b);
            if least.is_none_or(|(l, _)| d < l) {
                least = Some((d, a));
            }
        }
    }
    if let Some((d, at)) = least {
        if d < spacing as f64 {
            bail!(
                "shield comes within {:.3} um of the net's shape centred at ({:.3}, {:.3}) um, under the {:.3} um spacing",
                d / 1000.0,
                (at[0] + at[2]) as f64 / 2000.0,
                (at[1] + at[3]) as f64 / 2000.0,
                spacing as f64 / 1000.0
            );
        }
    }
    Ok(())
}

/// The case as a Magic layout, in Magic's internal units
pub fn mag_text(drawing: &Drawing) -> Result<String> {
    let mut text = String::from("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");
    let mut kinds: BTreeMap<&str, Vec<&[i64; 4]>> = BTreeMap::new();
    for (kind, rects) in drawing.shapes.iter().chain(&drawing.shields) {
        kinds.entry(kind).or_default().extend(rects);
    }
    for (kind, rects) in &kinds {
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

    fn least_gap(d: &Drawing, kind: &str) -> f64 {
        let mut least = f64::INFINITY;
        for a in &d.shapes[kind] {
            for b in &d.shields[kind] {
                least = least.min(gap(a, b));
            }
        }
        least
    }

    #[test]
    fn shields_sit_at_minimum_spacing_and_tie_to_the_rail() {
        let d = draw(&case(Metal::Met1, true), &rules(), &cells()).unwrap();
        let metal = &d.shields["metal1"];
        let low = metal.iter().find(|r| r[3] == 1190 - 70 - 140 && r[1] == r[3] - 140).unwrap();
        let high = metal.iter().find(|r| r[1] == 1190 + 70 + 140 && r[3] == r[1] + 140).unwrap();
        assert_eq!((low[0], low[2]), (1610 + 160 + 140 + 140, 1610 + 20000 - 160 - 140 - 140));
        assert_eq!((high[0], high[2]), (low[0], low[2]));
        let bar = metal.iter().find(|r| r[1] < 0).unwrap();
        assert_eq!(bar[3], 1190 + 160 + 140 + 140);
        assert_eq!(bar[2], 1610 - 160 - 140);
    }

    #[test]
    fn shields_step_out_around_pads_wider_than_the_wire() {
        let d = draw(&case(Metal::Met1, true), &rules(), &cells()).unwrap();
        let metal = &d.shields["metal1"];
        let beside = metal.iter().filter(|r| r[1] == 1190 + 160 + 140 && r[3] - r[1] == 140).count();
        assert_eq!(beside, 2);
        let post = metal.iter().find(|r| r[0] == 1610 + 160 + 140 && r[1] == 1190 + 70 + 140).unwrap();
        assert_eq!((post[2] - post[0], post[3]), (140, 1190 + 160 + 140 + 140));
        for (layer, factor) in [(Metal::Met1, 1), (Metal::Met1, 2), (Metal::Met2, 1), (Metal::Met2, 2), (Metal::Met3, 1), (Metal::Met3, 2)] {
            let mut c = case(layer, true);
            c.width_factor = factor;
            let d = draw(&c, &rules(), &cells()).unwrap();
            let kind = layer.magic_type();
            assert!(least_gap(&d, kind) >= rules().spacing(layer) as f64, "{kind} at {factor}x");
        }
    }

    #[test]
    fn a_wide_wire_keeps_one_straight_shield() {
        let mut c = case(Metal::Met3, true);
        c.width_factor = 2;
        let d = draw(&c, &rules(), &cells()).unwrap();
        let runs = d.shields["metal3"].iter().filter(|r| r[2] - r[0] > 20000).count();
        assert_eq!(runs, 2);
        assert_eq!(least_gap(&d, "metal3"), 300.0);
    }

    #[test]
    fn the_tie_pad_notch_is_filled() {
        let mut c = case(Metal::Met3, true);
        c.width_factor = 2;
        let d = draw(&c, &rules(), &cells()).unwrap();
        let foot = d.shields["metal3"].iter().find(|r| r[1] == -165 && r[3] > 165).unwrap();
        assert_eq!(foot[3], 1190 - 300 - 300 - 300);
        let d = draw(&case(Metal::Met2, true), &rules(), &cells()).unwrap();
        assert!(!d.shields["metal2"].iter().any(|r| r[1] == -185 && r[3] > 185));
    }

    #[test]
    fn steps_closer_than_a_run_join() {
        let steps = |stacks: &[i64]| -> Vec<(i64, i64, i64, i64)> { shield_rects(-440, 1400, stacks, 70, 160, 140, 140) };
        let far = (300, 440);
        assert_eq!(steps(&[0, 1000]), vec![(-440, -300, 210, far.1), (-300, 1300, far.0, far.1), (1300, 1400, 210, far.1)]);
        let apart = steps(&[1100, 0]);
        assert_eq!(apart, steps(&[0, 1100]));
        assert!(apart.contains(&(440, 660, 210, 350)));
        assert_eq!(shield_rects(0, 1000, &[0], 160, 160, 140, 140), vec![(0, 1000, 300, 440)]);
    }

    #[test]
    fn a_shield_inside_the_spacing_of_a_pad_fails() {
        // The shield of a minimum met1 wire as it was drawn before the steps
        let pad = [1450, 1030, 1770, 1350];
        let shield = [1170, 1400, 21920, 1540];
        let message = clearance(&[pad], &[shield], 140).unwrap_err().0;
        assert!(message.contains("within 0.050 um of the net's shape centred at (1.610, 1.190) um"), "{message}");
        assert!(clearance(&[pad], &[[1170, 1350 + 140, 21920, 1630]], 140).is_ok());
        assert!(clearance(&[pad], &[[1170, 1350 + 135, 21920, 1625]], 140).is_err());
        assert!(clearance(&[pad], &[[1770 + 140, 1000, 2100, 1400]], 140).is_ok());
        assert!(clearance(&[pad], &[[1770, 1000, 2100, 1400]], 140).unwrap_err().0.contains("within 0.000 um"));
    }

    #[test]
    fn the_gap_between_corners_is_euclidean() {
        assert_eq!(gap(&[0, 0, 10, 10], &[13, 14, 20, 20]), 5.0);
        assert_eq!(gap(&[13, 14, 20, 20], &[0, 0, 10, 10]), 5.0);
        assert_eq!(gap(&[0, 0, 10, 10], &[5, 5, 20, 20]), 0.0);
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
        assert_eq!(d.shapes["via2"].len(), 4 + 1);
        assert_eq!(d.shields["via2"].len(), 1);

        // A junction's via2 stands on a met2 pad, not on the branch alone
        let junction = (1610 + 25000, 1190);
        assert!(d.shapes["metal2"].contains(&[junction.0 - 185, junction.1 - 185, junction.0 + 185, junction.1 + 185]));
        let steps = d.shields["metal3"].iter().filter(|r| r[0] == junction.0 - 165 - 300 && r[3] - r[1] == 300).count();
        assert_eq!(steps, 2);
        assert!(least_gap(&d, "metal3") >= 300.0);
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
