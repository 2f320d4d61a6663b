pub mod compare;
pub mod hand;
pub mod kpex;
pub mod magic;
pub mod report;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::layout::{self, Case, Drawing, KitCell, Rules};
use crate::{rc, tech};
use crate::{err, Result};

pub const CASES: &str = "tests/cases/wires.toml";
pub const MAGIC_SCRIPT: &str = "magic/extract_wire.tcl";

/// Tools and folders of a wire run
pub struct Setup {
    pub pdk_root: PathBuf,
    pub magic: PathBuf,
    pub script: PathBuf,
    pub work: PathBuf,
    pub workers: usize,
}

/// A case drawn and extracted by Magic, with the wire and with its cells alone
pub struct Extracted {
    pub case: Case,
    pub drawing: Drawing,
    pub magic: magic::MagicRun,
    pub cells: magic::MagicRun,
}

/// Draws every case and extracts it with Magic, one run folder a case and
/// one Magic a worker. A failed case keeps its error and its name.
pub fn extract_cases(cases: &[Case], setup: &Setup) -> Result<Vec<(String, Result<Extracted>)>> {
    let technology = tech::read(&tech::tech_path(&setup.pdk_root))?;
    let rules = Rules::from_tech(&technology)?;
    let mut cells: BTreeMap<String, KitCell> = BTreeMap::new();
    for case in cases {
        for cell in [&case.driver.cell, &case.receiver.cell] {
            if !cells.contains_key(cell) {
                cells.insert(cell.clone(), layout::read_kit_cell(&setup.pdk_root, cell)?);
            }
        }
    }
    let magic = magic::MagicSetup { magic: &setup.magic, pdk_root: &setup.pdk_root, script: &setup.script };
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(setup.workers.max(1))
        .build()
        .map_err(|e| err!("cannot start {} workers: {e}", setup.workers))?;
    let results = pool.install(|| {
        cases
            .par_iter()
            .map(|case| {
                let result = extract_one(case, &rules, &cells, &magic, &setup.work.join(&case.name));
                (case.name.clone(), result)
            })
            .collect()
    });
    Ok(results)
}

fn extract_one(case: &Case, rules: &Rules, cells: &BTreeMap<String, KitCell>, magic: &magic::MagicSetup, folder: &Path) -> Result<Extracted> {
    let drawing = layout::draw(case, rules, cells)?;
    let labels = layout::label_script(&drawing, rules)?;
    let run = magic::run(magic, &case.name, &folder.join("magic"), &layout::mag_text(&drawing)?, &labels, true)?;
    let alone = Drawing { shapes: BTreeMap::new(), cells: drawing.cells.clone() };
    let cells_run = magic::run(magic, &case.name, &folder.join("cells"), &layout::mag_text(&alone)?, &labels, false)?;
    Ok(Extracted { case: case.clone(), drawing, magic: run, cells: cells_run })
}

/// The Magic side of a net
pub struct MagicFigures {
    /// the signal net in the full extraction, farad
    pub total_cap: f64,
    /// the pin nets of the cells extracted alone, farad
    pub cells_cap: f64,
    /// sink instance and resistance from the driver's landing, unfolded
    pub sinks: Vec<(String, f64)>,
    pub network: rc::Network,
    /// the wire's capacitance that extresist's node shares alone would give
    pub share_estimate: f64,
}

impl MagicFigures {
    /// What the wire adds to the cells' own capacitance
    pub fn wire_cap(&self) -> f64 {
        self.total_cap - self.cells_cap
    }
}

/// Reads Magic's extractions of a case into its totals and its folded network.
/// The wire's capacitance is the full extraction less that of the cells
/// alone, because Magic 8.3.629's extresist leaves the net's substrate
/// capacitance on one node and spreads only coupling, by area alone, over
/// li1 and metal alike.
pub fn magic_figures(extracted: &Extracted) -> Result<MagicFigures> {
    let name = &extracted.case.name;
    let read = |path: &Path| std::fs::read_to_string(path).map_err(|e| err!("{name}: {}: {e}", path.display()));
    let ext = read(&extracted.magic.ext)?;
    let res_path = extracted.magic.res_ext.as_ref().ok_or_else(|| err!("{name}: no resistance extraction"))?;
    let res_text = read(res_path)?;
    let net = layout::pin_label("d0");
    let names = rc::ext_net_names(&ext, &net);
    let total_cap = rc::ext_net_cap(&ext, &net).map_err(|e| err!("{name}: {e}"))?;

    // Cells alone
    let alone = read(&extracted.cells.ext)?;
    let mut cells_cap = 0.0;
    for placement in &extracted.drawing.cells {
        let label = layout::pin_label(&placement.instance);
        let shared = rc::ext_net_names(&alone, &label);
        if shared.len() != 1 {
            return Err(err!("{name}: with the wire gone, pin {label} still shares its net with {:?}", shared));
        }
        cells_cap += rc::ext_net_cap(&alone, &label).map_err(|e| err!("{name}, cells alone: {e}"))?;
    }
    if !(cells_cap < total_cap) {
        return Err(err!("{name}: the cells alone hold {cells_cap} F, no less than the whole net's {total_cap} F"));
    }

    // Network
    let res = rc::read_res_ext(&res_text, &net, &names).map_err(|e| err!("{name}: {e}"))?;
    let pins = rc::find_pins(&res, &extracted.drawing.cells, name)?;
    let mut sinks = Vec::new();
    for (cell, &pin) in extracted.drawing.receivers().iter().zip(&pins.pin[1..]) {
        sinks.push((cell.instance.clone(), res.graph.effective_resistance(pins.pin[0], pin).map_err(|e| err!("{name}: {e}"))?));
    }
    let network = rc::fold(&res, &extracted.drawing.cells, name, total_cap - cells_cap)?;
    let kept: f64 = (0..res.share.len())
        .filter(|n| pins.pin.contains(n) || !pins.inside.iter().any(|inside| inside.contains(n)))
        .map(|n| res.share[n])
        .sum();
    let share_estimate = total_cap * kept / res.share.iter().sum::<f64>();
    Ok(MagicFigures { total_cap, cells_cap, sinks, network, share_estimate })
}

/// Relative difference at which two figures that must agree by construction
/// are taken as different
pub const FOLD_TOLERANCE: f64 = 1e-9;

/// The fold held to the unfolded extraction and to the cells alone
#[derive(Debug, Clone)]
pub struct FoldCheck {
    pub net: String,
    /// capacitance of the folded network against the full extraction less the cells alone
    pub folded_cap: f64,
    pub full_less_cells: f64,
    /// pin to pin in the folded network against landing to landing unfolded, one a sink
    pub resistance: Vec<(String, f64, f64)>,
    pub share_estimate: f64,
}

impl FoldCheck {
    pub fn new(net: &str, figures: &MagicFigures) -> Result<FoldCheck> {
        let graph = &figures.network.graph;
        let mut resistance = Vec::new();
        for ((sink, unfolded), (folded_sink, node)) in figures.sinks.iter().zip(&figures.network.sinks) {
            if sink != folded_sink {
                return Err(err!("{net}: sinks out of order ({sink} against {folded_sink})"));
            }
            resistance.push((sink.clone(), graph.effective_resistance(figures.network.driver, *node)?, *unfolded));
        }
        Ok(FoldCheck {
            net: net.to_string(),
            folded_cap: graph.total_cap(),
            full_less_cells: figures.wire_cap(),
            resistance,
            share_estimate: figures.share_estimate,
        })
    }

    pub fn failures(&self) -> Vec<String> {
        let differs = |a: f64, b: f64| !((a - b).abs() <= FOLD_TOLERANCE * b.abs());
        let mut out = Vec::new();
        if differs(self.folded_cap, self.full_less_cells) {
            out.push(format!(
                "{}: the folded wire holds {:.4} fF, the full extraction less the cells alone {:.4} fF",
                self.net,
                self.folded_cap * 1e15,
                self.full_less_cells * 1e15
            ));
        }
        for (sink, folded, unfolded) in &self.resistance {
            if differs(*folded, *unfolded) {
                out.push(format!("{}: pin to pin {sink} is {folded:.4} ohm folded and {unfolded:.4} ohm between the landings unfolded", self.net));
            }
        }
        out
    }
}

/// Bounds of the specification on every net, Magic against kpex
pub const BOUNDS: compare::Bounds = compare::Bounds { r_pct: 5.0, c_pct: 15.0 };

/// Pending rows of this comparison start with these
const PENDING_KEYS: [&str; 2] = ["extraction-r:", "extraction-c:"];

/// Holds the comparison's misses to the pending list: every miss must stand
/// there by its key, and a row of a net of this run that no longer misses
/// must go
pub fn check_pending(comparison: &compare::Comparison, pending: &str, complete: bool) -> Result<Vec<String>> {
    let rows = crate::pending::parse(pending)?;
    let in_run = |key: &str| comparison.nets.iter().any(|n| key.split(':').nth(1) == Some(n.figures.net.as_str()));
    let listed: Vec<&str> = rows
        .iter()
        .map(|r| r.key.as_str())
        .filter(|k| PENDING_KEYS.iter().any(|p| k.starts_with(p)) && in_run(k))
        .collect();
    let missed: Vec<String> = compare::pending_rows(comparison)
        .iter()
        .map(|row| row.split_whitespace().next().unwrap_or("").to_string())
        .collect();
    let mut problems = Vec::new();
    if complete {
        for row in &rows {
            if PENDING_KEYS.iter().any(|p| row.key.starts_with(p)) && !in_run(&row.key) {
                problems.push(format!("{} names no net of the wire cases", row.key));
            }
        }
    }
    for key in &missed {
        if !listed.contains(&key.as_str()) {
            problems.push(format!("{key} misses its bound and is not in the pending list"));
        }
    }
    for key in &listed {
        if !missed.iter().any(|m| m == key) {
            problems.push(format!("{key} stands in the pending list but meets its bound"));
        }
    }
    if !problems.is_empty() {
        return Err(err!("{}", problems.join("\n")));
    }
    Ok(missed)
}

#[cfg(test)]
mod tests {
    use super::*;
    use compare::{NetFigures, SinkFigures};

    fn net(name: &str, magic_ohm: f64, magic_cap: f64) -> NetFigures {
        NetFigures {
            net: name.into(),
            layer: "met1".into(),
            kind: "open".into(),
            length_um: 20.0,
            magic_cap,
            peer_cap: 10e-15,
            sinks: vec![SinkFigures { sink: "r0".into(), magic_ohm, peer_ohm: 100.0 }],
        }
    }

    fn comparison() -> compare::Comparison {
        compare::compare(&[net("a", 105.1, 10e-15), net("b", 104.9, 11.6e-15)], &BOUNDS).unwrap()
    }

    #[test]
    fn a_listed_miss_passes_and_an_unlisted_one_fails() {
        let c = comparison();
        assert_eq!(check_pending(&c, "extraction-r:a  5.1 % over\nextraction-c:b  16 % over\n", true).unwrap().len(), 2);
        let message = check_pending(&c, "extraction-r:a  5.1 % over\n", true).unwrap_err().0;
        assert!(message.contains("extraction-c:b misses"), "{message}");
    }

    #[test]
    fn a_row_of_a_net_that_passes_or_of_no_net_fails() {
        let c = comparison();
        let rows = "extraction-r:a  x\nextraction-c:b  x\nextraction-r:b  x\n";
        assert!(check_pending(&c, rows, true).unwrap_err().0.contains("extraction-r:b stands in the pending list but meets its bound"));
        let rows = "extraction-r:a  x\nextraction-c:b  x\nextraction-r:gone  x\n";
        assert!(check_pending(&c, rows, true).unwrap_err().0.contains("extraction-r:gone names no net"));
        assert!(check_pending(&c, "extraction-r:a  x\nextraction-c:b  x\nextraction-r:gone  x\n", false).is_ok());
        assert!(check_pending(&c, "extraction-r:a\n", true).is_err());
    }

    fn figures(folded_cap: f64, stack_ohm: f64) -> MagicFigures {
        let mut graph = rc::Graph::default();
        graph.add_resistor("d0:pin", "r0:pin", stack_ohm).unwrap();
        graph.add_cap("d0:pin", folded_cap / 2.0).unwrap();
        graph.add_cap("r0:pin", folded_cap / 2.0).unwrap();
        let network = rc::Network { graph, driver: 0, sinks: vec![("r0".into(), 1)] };
        MagicFigures { total_cap: 3e-15, cells_cap: 1e-15, sinks: vec![("r0".into(), 37.5)], network, share_estimate: 2.5e-15 }
    }

    #[test]
    fn the_fold_check_sees_lost_capacitance_and_a_dropped_stack() {
        assert!(FoldCheck::new("t", &figures(2e-15, 37.5)).unwrap().failures().is_empty());
        let lost = FoldCheck::new("t", &figures(2e-15 * (1.0 - 1e-8), 37.5)).unwrap().failures();
        assert!(lost.len() == 1 && lost[0].contains("folded wire holds"), "{lost:?}");
        let dropped = FoldCheck::new("t", &figures(2e-15, 37.5 - 9.3)).unwrap().failures();
        assert!(dropped.len() == 1 && dropped[0].contains("pin to pin r0"), "{dropped:?}");
    }
}
