pub mod compare;
pub mod hand;
pub mod kpex;
pub mod magic;
pub mod report;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::layout::{self, Case, Drawing, KitCell, Placement, Rules};
use crate::net::distribute::{self, Drawn, Segment, Stack};
use crate::net::rc;
use crate::tech::{self, Metal};
use crate::{err, Result};

pub const CASES: &str = "tests/cases/wires.toml";
pub const MAGIC_SCRIPT: &str = "magic/extract_wire.tcl";

/// The distributed network of each case, in its run folder
pub const NETWORK_FILE: &str = "network.rc";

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
pub fn extract_cases(cases: &[Case], setup: &Setup, rules: &Rules) -> Result<Vec<(String, Result<Extracted>)>> {
    let mut cells: BTreeMap<String, KitCell> = BTreeMap::new();
    for case in cases {
        for cell in [&case.driver.cell, &case.receiver.cell] {
            if !cells.contains_key(cell) {
                cells.insert(cell.clone(), layout::read_kit_cell(&setup.pdk_root, cell)?);
            }
        }
    }
    let magic = magic::MagicSetup { magic: &setup.magic, pdk_root: &setup.pdk_root, script: &setup.script };
    let sinks: Vec<f64> = cases.iter().map(|c| c.sinks as f64).collect();
    Ok(largest_first(&sinks, setup.workers, |i| {
        let case = &cases[i];
        (case.name.clone(), extract_one(case, rules, &cells, &magic, &setup.work.join(&case.name)))
    }))
}

fn extract_one(case: &Case, rules: &Rules, cells: &BTreeMap<String, KitCell>, magic: &magic::MagicSetup, folder: &Path) -> Result<Extracted> {
    let drawing = layout::draw(case, rules, cells)?;
    let labels = layout::label_script(&drawing, rules)?;
    let run = magic::run(magic, &case.name, &folder.join("magic"), &layout::mag_text(&drawing)?, &labels, true, true)?;
    let alone = Drawing { cells: drawing.cells.clone(), ..Drawing::default() };
    let cells_run = magic::run(magic, &case.name, &folder.join("cells"), &layout::mag_text(&alone)?, &labels, false, false)?;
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
    pub section_nm: f64,
    /// Magic's resistance over the hand value of its drawn path, least and greatest
    pub ratio_range: (f64, f64),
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
pub fn magic_figures(extracted: &Extracted, rules: &Rules, extract: &tech::ExtractRules) -> Result<MagicFigures> {
    let landing = rules.contact(tech::Metal::Li);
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
    let pins = rc::find_pins(&res, &extracted.drawing.cells, landing, name)?;
    let mut sinks = Vec::new();
    for (cell, &pin) in extracted.drawing.receivers().iter().zip(&pins.pin[1..]) {
        sinks.push((cell.instance.clone(), res.graph.effective_resistance(pins.pin[0], pin).map_err(|e| err!("{name}: {e}"))?));
    }
    let (folded, places) = rc::fold(&res, &extracted.drawing.cells, &pins, name, total_cap - cells_cap)?;
    let drawn = drawn_net(&extracted.case, &extracted.drawing, rules, extract)?;
    let distributed = distribute::distribute(&folded, &places, &drawn, total_cap - cells_cap, name)?;
    let (network, section_nm, ratio_range) = (distributed.network, distributed.section_nm, distributed.ratio_range);
    let kept: f64 = (0..res.share.len())
        .filter(|n| pins.pin.contains(n) || !pins.inside.iter().any(|inside| inside.contains(n)))
        .map(|n| res.share[n])
        .sum();
    let share_estimate = total_cap * kept / res.share.iter().sum::<f64>();
    Ok(MagicFigures { total_cap, cells_cap, sinks, network, share_estimate, section_nm, ratio_range })
}

/// Resistance of a stack of contacts from `bottom` up to `top`, each drawn at
/// its minimum size
pub fn stack_ohm(rules: &Rules, extract: &tech::ExtractRules, bottom: Metal, top: Metal) -> Result<f64> {
    let mut ohm = 0.0;
    let mut metal = bottom;
    while metal < top {
        let contact = metal.contact_up().ok_or_else(|| err!("no contact above {}", metal.name()))?;
        let side = um(rules.contact(metal));
        ohm += extract.contact(contact)?.ohm(side, side);
        metal = metal.above().ok_or_else(|| err!("no layer above {}", metal.name()))?;
    }
    Ok(ohm)
}

/// Centre lines, stacks and pins of a case's signal net as the layout writer
/// draws it, with the kit's sheet resistance and per-length capacitance
pub fn drawn_net(case: &Case, drawing: &Drawing, rules: &Rules, extract: &tech::ExtractRules) -> Result<Drawn> {
    let pins: Vec<(i64, i64)> = drawing.cells.iter().map(|p| p.pin).collect();
    let (xd, yd) = pins[0];
    let length = (case.length_um * 1000.0).round() as i64;
    let segment = |from, to, layer: Metal, width: i64, shielded: bool| -> Result<Segment> {
        let spacing = shielded.then(|| um(rules.spacing(layer)));
        Ok(Segment {
            from,
            to,
            layer,
            ohm_per_nm: extract.layer(layer)?.sheet_ohm / width as f64,
            farad_per_nm: hand::c_per_um(extract, layer, um(width), spacing)? / 1000.0,
        })
    };
    let stack = |at, bottom: Metal, top: Metal, node_layer| -> Result<Stack> {
        let mut farad = 0.0;
        let mut metal = bottom;
        while metal < top {
            metal = metal.above().ok_or_else(|| err!("no layer above {}", metal.name()))?;
            farad += hand::pad_c(extract, metal, um(rules.pad(metal)))?;
        }
        Ok(Stack { at, bottom, top, node_layer, ohm: stack_ohm(rules, extract, bottom, top)?, farad })
    };

    let layer = case.layer;
    let mut drawn = Drawn { segments: Vec::new(), stacks: Vec::new(), pins: pins.clone(), snap_nm: SNAP_NM };
    drawn.segments.push(segment((xd, yd), (xd + length, yd), layer, rules.width(layer) * case.width_factor, case.shielded)?);
    drawn.stacks.push(stack((xd, yd), Metal::Li, layer, Metal::Li)?);
    match case.branch {
        None => drawn.stacks.push(stack(pins[1], Metal::Li, layer, Metal::Li)?),
        Some((branch, _)) => {
            for &pin in &pins[1..] {
                let top = (pin.0, yd);
                drawn.segments.push(segment(top, pin, branch, rules.width(branch), false)?);
                drawn.stacks.push(stack(top, branch, layer, layer)?);
                drawn.stacks.push(stack(pin, Metal::Li, branch, Metal::Li)?);
            }
        }
    }
    Ok(drawn)
}

/// How far a node of Magic's network may lie from the drawn centre line: a
/// pin node sits at our label on the mcon's edge, and a junction node within
/// the junction's pads
const SNAP_NM: i64 = 500;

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

/// Runs `job(i)` for every index on `workers` threads, taking the jobs in
/// order of falling cost so that the longest start first, and returns the
/// results in index order
pub fn largest_first<R: Send>(costs: &[f64], workers: usize, job: impl Fn(usize) -> R + Sync) -> Vec<R> {
    let mut order: Vec<usize> = (0..costs.len()).collect();
    order.sort_by(|&a, &b| costs[b].total_cmp(&costs[a]).then(a.cmp(&b)));
    let next = std::sync::atomic::AtomicUsize::new(0);
    let results: std::sync::Mutex<Vec<Option<R>>> = std::sync::Mutex::new((0..costs.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(costs.len().max(1)) {
            scope.spawn(|| loop {
                let k = next.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
                let Some(&i) = order.get(k) else { break };
                let result = job(i);
                results.lock().expect("no worker panicked")[i] = Some(result);
            });
        }
    });
    results.into_inner().expect("no worker panicked").into_iter().map(|r| r.expect("every job ran")).collect()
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
    let rows_missed = compare::pending_rows(comparison);
    let missed: Vec<String> = rows_missed.iter().map(|row| row.split_whitespace().next().unwrap_or("").to_string()).collect();
    let mut problems = Vec::new();
    if complete {
        for row in &rows {
            if PENDING_KEYS.iter().any(|p| row.key.starts_with(p)) && !in_run(&row.key) {
                problems.push(format!("{} names no net of the wire cases", row.key));
            }
        }
    }
    for (key, row) in missed.iter().zip(&rows_missed) {
        if !listed.contains(&key.as_str()) {
            problems.push(format!("{key} misses its bound and is not in the pending list; its row would be:\n{row}"));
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

/// What a wire run is asked for
pub struct RunOptions<'a> {
    pub kpex: &'a Path,
    pub pending: &'a str,
    /// every case of the case file, so that a pending row of no case is an error
    pub complete: bool,
    pub report: &'a Path,
    pub run_name: &'a str,
}

/// Cases on which the hand checks are made: one straight wire a layer, open
/// and shielded, long enough that the cells' share is small
pub fn hand_cases(cases: &[Case]) -> Vec<&Case> {
    cases
        .iter()
        .filter(|c| c.branch.is_none() && c.width_factor == 1 && c.length_um == HAND_LENGTH_UM)
        .collect()
}

const HAND_LENGTH_UM: f64 = 500.0;

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

pub fn hand_geometry(case: &Case, rules: &Rules) -> hand::WireGeometry {
    hand::WireGeometry {
        layer: case.layer,
        length_um: case.length_um,
        width_um: um(rules.width(case.layer) * case.width_factor),
        shield_spacing_um: case.shielded.then(|| um(rules.spacing(case.layer))),
        shield_width_um: um(rules.width(case.layer)),
    }
}

/// Hand checks of R and C on one extracted straight wire
pub fn hand_check(case: &Case, figures: &MagicFigures, rules: &Rules, extract: &tech::ExtractRules) -> Result<Vec<hand::HandCheck>> {
    let geometry = hand_geometry(case, rules);

    // Both via stacks, each from li1 up to the wire's layer
    let contacts = 2.0 * stack_ohm(rules, extract, Metal::Li, case.layer).map_err(|e| err!("{}: {e}", case.name))?;
    let resistance = figures.sinks.first().ok_or_else(|| err!("{}: no sink", case.name))?.1;
    Ok(vec![
        hand::check_r(extract, &geometry, contacts, resistance),
        hand::check_c(extract, &geometry, figures.wire_cap()),
    ])
}

/// Extracts every case with Magic and kpex, compares them, writes the report
/// and holds the misses to the pending list. Every failed net, fold check,
/// hand check and unlisted miss is collected and makes the run fail at the end.
pub fn run(cases: &[Case], setup: &Setup, options: &RunOptions) -> Result<compare::Comparison> {
    let started = std::time::Instant::now();
    let mut failures = Vec::new();

    // Magic
    let technology = tech::read(&tech::tech_path(&setup.pdk_root))?;
    let rules = Rules::from_tech(&technology)?;
    let extract = tech::read_extract(&tech::tech_path(&setup.pdk_root))?;
    let extracted = extract_cases(cases, setup, &rules)?;
    let magic_seconds = started.elapsed().as_secs_f64();
    let mut magic = Vec::new();
    for (name, result) in extracted {
        match result.and_then(|run| magic_figures(&run, &rules, &extract).map(|figures| (run, figures))) {
            Ok(pair) => magic.push(pair),
            Err(e) => failures.push(format!("{name}: {e}")),
        }
    }
    println!("Magic: {} of {} cases clean in {} and extracted in {magic_seconds:.1} s", magic.len(), cases.len(), magic::DRC_STYLE);

    // Fold, held to the cells alone and the landings
    for (run, figures) in &magic {
        let name = &run.case.name;
        let check = FoldCheck::new(name, figures)?;
        failures.extend(check.failures());
        let graph = &figures.network.graph;
        println!(
            "network {name}: {} nodes, {} resistors, sections of {:.2} um, Magic's resistors {:.4} to {:.4} times their drawn paths by hand",
            graph.names.len(),
            graph.resistors.len(),
            figures.section_nm / 1000.0,
            figures.ratio_range.0,
            figures.ratio_range.1
        );
        let path = setup.work.join(name).join(NETWORK_FILE);
        let origin = format!("{name}: distributed RC network written by ustrip wires from Magic's extraction ({})", options.run_name);
        if let Err(e) = std::fs::write(&path, figures.network.to_text(name, &origin)) {
            failures.push(format!("{name}: {}: {e}", path.display()));
        }
        if run.case.length_um <= 20.0 && run.case.branch.is_none() {
            println!(
                "fold {}: wire {:.3} fF (full {:.3} fF less cells alone {:.3} fF); extresist's node shares alone would give {:.3} fF ({:+.1} %)",
                run.case.name,
                check.folded_cap * 1e15,
                figures.total_cap * 1e15,
                figures.cells_cap * 1e15,
                check.share_estimate * 1e15,
                100.0 * (check.share_estimate / check.full_less_cells - 1.0)
            );
        }
    }

    // kpex, the largest layouts first
    let kpex_started = std::time::Instant::now();
    let cell_area = |run: &Extracted| run.drawing.cells.iter().map(|p| p.size.0 as f64 * p.size.1 as f64).sum::<f64>();
    let costs: Vec<f64> = magic.iter().map(|(run, _)| cell_area(run)).collect();
    let peers: Vec<Result<kpex::PeerNet>> = largest_first(&costs, setup.workers, |i| {
        let run = &magic[i].0;
        let name = &run.case.name;
        let gds = run.magic.gds.as_ref().ok_or_else(|| err!("{name}: Magic wrote no GDS"))?;
        let extraction = kpex::run(options.kpex, gds, name, &setup.work.join(name).join("kpex"))?;
        let text = std::fs::read_to_string(&extraction.netlist).map_err(|e| err!("{name}: {}: {e}", extraction.netlist.display()))?;
        let report = kpex::read_report(&extraction.report).map_err(|e| err!("{name}: kpex: {e}"))?;
        let landing = |p: &Placement| kpex::Landing { instance: p.instance.clone(), at: p.pin };
        let sinks: Vec<kpex::Landing> = run.drawing.receivers().iter().map(landing).collect();
        let label = format!("{}.{}", run.drawing.driver().instance, run.case.driver.pin);
        let net = kpex::read_net(&text, &report, &label, &landing(run.drawing.driver()), &sinks).map_err(|e| err!("{name}: kpex: {e}"))?;
        println!("kpex {name}: {:.1} s", extraction.seconds);
        Ok(net)
    });
    println!("kpex: {} cases in {:.1} s", magic.len(), kpex_started.elapsed().as_secs_f64());

    // Compare
    let mut nets = Vec::new();
    for ((run, figures), peer) in magic.iter().zip(peers) {
        let peer = match peer {
            Ok(peer) => peer,
            Err(e) => {
                failures.push(e.0);
                continue;
            }
        };
        let mut sinks = Vec::new();
        for ((sink, ohm), (peer_sink, peer_ohm)) in figures.sinks.iter().zip(&peer.sinks) {
            if sink != peer_sink {
                return Err(err!("{}: sink {sink} of Magic against {peer_sink} of kpex", run.case.name));
            }
            sinks.push(compare::SinkFigures { sink: sink.clone(), magic_ohm: *ohm, peer_ohm: *peer_ohm });
        }
        nets.push(compare::NetFigures {
            net: run.case.name.clone(),
            layer: run.case.layers(),
            kind: run.case.kind().to_string(),
            length_um: run.case.length_um,
            magic_cap: figures.total_cap,
            peer_cap: peer.total_cap,
            sinks,
        });
    }
    let comparison = match compare::compare(&nets, &BOUNDS) {
        Ok(comparison) => comparison,
        Err(e) => {
            failures.push(e.0);
            return Err(err!("{} failures:\n{}", failures.len(), failures.join("\n")));
        }
    };
    for net in &comparison.nets {
        println!(
            "compare {}: C {:.3} fF against {:.3} fF ({:+.2} %), R to {} {:.3} ohm against {:.3} ohm ({:+.2} %)",
            net.figures.net,
            net.figures.magic_cap * 1e15,
            net.figures.peer_cap * 1e15,
            net.c_pct,
            net.worst().sink,
            net.worst().magic_ohm,
            net.worst().peer_ohm,
            net.r_pct()
        );
    }
    let worst_r = comparison.worst_r();
    let worst_c = comparison.worst_c();
    println!(
        "worst R: {} to {} {:+.2} % ({:.3} ohm against {:.3} ohm); {} of {} nets past {} %",
        worst_r.figures.net,
        worst_r.worst().sink,
        worst_r.r_pct(),
        worst_r.worst().magic_ohm,
        worst_r.worst().peer_ohm,
        comparison.r_misses().len(),
        comparison.nets.len(),
        BOUNDS.r_pct
    );
    println!(
        "worst C: {} {:+.2} % ({:.3} fF against {:.3} fF); {} of {} nets past {} %",
        worst_c.figures.net,
        worst_c.c_pct,
        worst_c.figures.magic_cap * 1e15,
        worst_c.figures.peer_cap * 1e15,
        comparison.c_misses().len(),
        comparison.nets.len(),
        BOUNDS.c_pct
    );

    // Hand checks
    let mut hand_text = String::new();
    let chosen = hand_cases(cases);
    if chosen.len() != 6 {
        failures.push(format!("hand checks: {} straight wires of {HAND_LENGTH_UM} um at minimum width, against 6 (three layers, open and shielded)", chosen.len()));
    }
    for case in chosen {
        let Some((_, figures)) = magic.iter().find(|(run, _)| run.case.name == case.name) else {
            failures.push(format!("hand checks: {} was not extracted", case.name));
            continue;
        };
        let mut checks: Vec<(&str, hand::HandCheck)> = hand_check(case, figures, &rules, &extract)?.into_iter().map(|c| ("Magic", c)).collect();

        // The peer on the same closed form, shown and not judged here: its
        // misses stand against Magic in the comparison
        if let Some(net) = nets.iter().find(|n| n.net == case.name) {
            checks.push(("kpex", hand::check_c(&extract, &hand_geometry(case, &rules), net.peer_cap - figures.cells_cap)));
        }
        for (source, check) in checks {
            let (scale, unit) = if check.what.starts_with('C') { (1e15, "fF") } else { (1.0, "ohm") };
            let line = format!(
                "{}: {source} {} is {:.3} {unit} against {:.3} {unit} by hand, ratio {:.4}{}{}",
                case.name,
                check.what,
                check.extracted * scale,
                check.hand * scale,
                check.ratio,
                if check.pass { "" } else if source == "Magic" { ", FAILED" } else { ", outside the bound" },
                if check.note.is_empty() { String::new() } else { format!(" ({})", check.note) }
            );
            println!("hand {line}");
            hand_text.push_str(&format!("- {line}\n"));
            if !check.pass && source == "Magic" {
                failures.push(format!("hand check {line}"));
            }
        }
    }

    // Report and pending list
    if hand_text.is_empty() {
        hand_text.push_str("No hand check was made in this run.\n");
    }
    std::fs::create_dir_all(options.report).map_err(|e| err!("{}: {e}", options.report.display()))?;
    let written = report::write_report(&comparison, options.run_name, &hand_text, options.report)?;
    println!("report {}", written.report.display());
    match check_pending(&comparison, options.pending, options.complete) {
        Ok(listed) => {
            for key in listed {
                println!("listed miss: {key}");
            }
        }
        Err(e) => failures.push(e.0),
    }
    println!("wires: {:.1} s in all", started.elapsed().as_secs_f64());
    if !failures.is_empty() {
        return Err(err!("{} failures:\n{}", failures.len(), failures.join("\n")));
    }
    Ok(comparison)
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
    fn the_case_file_has_54_nets_and_six_hand_cases() {
        let cases = layout::read_cases(&Path::new(env!("CARGO_MANIFEST_DIR")).join(CASES)).unwrap();
        assert_eq!(cases.len(), 54);
        assert_eq!(cases.iter().filter(|c| c.branch.is_some()).count(), 6);
        let hand: Vec<&str> = hand_cases(&cases).iter().map(|c| c.name.as_str()).collect();
        assert_eq!(hand, ["m1_min_500_open", "m1_min_500_shielded", "m2_min_500_open", "m2_min_500_shielded", "m3_min_500_open", "m3_min_500_shielded"]);
        let trunk = cases.iter().find(|c| c.name == "cg_trunk_16").unwrap();
        assert_eq!((trunk.sinks, trunk.length_um, trunk.shielded), (16, 1000.0, true));
        assert_eq!(trunk.receiver.cell, "sky130_fd_sc_hd__dfrtp_4");
    }

    #[test]
    fn largest_jobs_start_first_and_results_keep_their_order() {
        let started = std::sync::Mutex::new(Vec::new());
        let out = largest_first(&[1.0, 5.0, 3.0, 5.0], 1, |i| {
            started.lock().unwrap().push(i);
            i * 10
        });
        assert_eq!(out, vec![0, 10, 20, 30]);
        assert_eq!(*started.lock().unwrap(), vec![1, 3, 2, 0]);
        assert_eq!(largest_first(&[2.0, 1.0], 4, |i| i).len(), 2);
        assert!(largest_first(&[], 2, |i: usize| i).is_empty());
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
        MagicFigures {
            total_cap: 3e-15,
            cells_cap: 1e-15,
            sinks: vec![("r0".into(), 37.5)],
            network,
            share_estimate: 2.5e-15,
            section_nm: 1000.0,
            ratio_range: (1.0, 1.0),
        }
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
