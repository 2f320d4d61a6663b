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
    Ok(MagicFigures { total_cap, cells_cap, sinks, network })
}
