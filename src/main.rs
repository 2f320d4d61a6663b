use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use clap::{Parser, Subcommand};

use ustrip::cells::Cell;
use ustrip::characterize::{self, Part, Setup};
use ustrip::kit::{kit_liberty_path, read_kit_header};
use ustrip::liberty;
use ustrip::model::ConstraintTable;
use ustrip::liberty::rebuild::{complete_leaving_out, leakage_from_liberty, model_leaving_out};
use ustrip::sample::{Sample, Source};
use ustrip::model::{CellModel, Corner};
use ustrip::spice::Runner;
use ustrip::units::{FF, PS};
use ustrip::studies::{gating, mapping, path};
use ustrip::{err, extract, Result};

/// The six cells of the first release, then the two that ABC and the clock
/// tree need.
const DESIGN_CELLS: &[&str] = &[
    "sky130_fd_sc_hd__clkinv_2",
    "sky130_fd_sc_hd__dfrtp_4",
    "sky130_fd_sc_hd__sdfxtp_1",
    "sky130_fd_sc_hd__edfxtp_1",
    "sky130_fd_sc_hd__dlxtp_1",
    "sky130_fd_sc_hd__dlclkp_2",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__clkbuf_4",
];

const KIT: &str = "sky130hd";

/// CPU seconds that the characterisation of one cell should stay under.
const CPU_TARGET: f64 = 180.0;

const DESIGN_DIR: &str = "build/design";

/// Ideal clock transition and input transition of the timed design. 100 ps
/// is not a base grid slew, so OpenSTA interpolates.
const PATH_CLOCK_SLEW: f64 = 100.0 * PS;
const PATH_INPUT_SLEW: f64 = 100.0 * PS;

#[derive(Parser)]
#[command(name = "ustrip", about = "Interconnect and cell timing models for sky130")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Extract the kit's cell layouts with Magic, capacitance only
    ExtractCells {
        /// cells to extract (default: every cell of the design)
        cells: Vec<String>,
    },
    /// Draw the test wires, extract them with Magic and kpex, and compare
    Wires {
        /// only these cases (default: every case of tests/cases/wires.toml)
        #[arg(long = "case")]
        cases: Vec<String>,
        /// folder of the report and its histograms
        #[arg(long, default_value = "build/wires/report")]
        report: PathBuf,
        /// the kpex program
        #[arg(long, default_value = ustrip::wires::kpex::VENV_KPEX)]
        kpex: PathBuf,
        /// the pending list that must name every miss
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
    /// Characterise cells into build/lib/CORNER/ustrip_CORNER.lib
    Characterize {
        #[arg(long)]
        corner: String,
        /// cells to characterise (default: every file in cells/)
        #[arg(long = "cell")]
        cells: Vec<String>,
        /// characterise only this sample and take every other table from the committed library it names
        #[arg(long, conflicts_with = "cells")]
        sample: Option<PathBuf>,
    },
    /// Second simulations of pin capacitance, energy and leakage, which the sign-off compares only roughly
    HandCheck {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// cells to check
        #[arg(long = "cell", required_unless_present = "net")]
        cells: Vec<String>,
        /// the reduction and solver closed forms, the switched receiver against ngspice, and the pi of every 500 and 2000 um straight wire of the last `ustrip wires`
        #[arg(long)]
        net: bool,
        /// checks to run: capacitance, energy, leakage, constraints (default: all)
        #[arg(long = "check")]
        checks: Vec<String>,
    },
    /// Map a test design onto a Liberty with Yosys, into build/design/, and hold its cells to the TOML file beside the design
    MapDesign {
        #[arg(long, default_value = "build/lib/tt/ustrip_tt.lib")]
        liberty: PathBuf,
        #[arg(long, default_value = "tests/cases/designs/lfsr7.v")]
        design: PathBuf,
        #[arg(long, default_value = "lfsr7")]
        top: String,
    },
    /// Time the mapped design with OpenSTA and hold its worst register-to-register path to ngspice
    PathCheck {
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value = "build/lib/tt/ustrip_tt.lib")]
        liberty: PathBuf,
        #[arg(long, default_value = "lfsr7")]
        top: String,
        #[arg(long, default_value = "clk")]
        clock: String,
    },
    /// Report the clock-gating checks that OpenSTA infers on each dlclkp_2 of the mapped design
    GatingCheck {
        #[arg(long, default_value = "build/lib/tt/ustrip_tt.lib")]
        liberty: PathBuf,
        #[arg(long, default_value = "gated_bank")]
        top: String,
        #[arg(long, default_value = "clk")]
        clock: String,
    },
    /// Run the review's GCLK runt and latch setup cases and judge them against the written limits
    ReviewCases {
        #[arg(long)]
        corner: String,
        #[arg(long, default_value = "build/lib/tt/ustrip_tt.lib")]
        liberty: PathBuf,
    },
    /// Time the net solver on RC ladders of 10 to 10,000 nodes
    SolverSpeed,
    /// Hold the net solver to ngspice on every test net of the last `ustrip wires`, and print `solver = FIGURE`
    SolverBench {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// the written Liberty whose pin capacitances load the sinks
        #[arg(long, default_value = "build/lib/tt/ustrip_tt.lib")]
        liberty: PathBuf,
        /// write reduction.md and its histogram here
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Hold our stage model to ngspice with the transistor driver, the full RC and the receiver cells, and print `stage = FIGURE` and `driver_pin = FIGURE`
    StageBench {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// every driver arc on every net it can drive, at two input slews (default: the CI sample of tests/cases/stage.toml)
        #[arg(long)]
        full: bool,
        /// write stage.md and its histograms here
        #[arg(long)]
        report: Option<PathBuf>,
        /// the written Liberty whose tables and pin capacitances the model uses
        #[arg(long, default_value = "build/lib/tt/ustrip_tt.lib")]
        liberty: PathBuf,
        /// fail when a figure is over 1
        #[arg(long)]
        gate: bool,
    },
    /// Write the SPEF, SDF and Verilog of the stage set, read them back in two OpenSTA sessions, and print `sdf_arrival = FIGURE` and `spef_wire = FIGURE`
    ReadBack {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// every driver arc on every net it can drive, at two input slews (default: the CI sample)
        #[arg(long)]
        full: bool,
        /// our written Liberty
        #[arg(long, default_value = "build/lib/tt/ustrip_tt.lib")]
        liberty: PathBuf,
        /// write read_back.md here
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Time the stage set in OpenSTA with the kit's Liberty, lumped and with our SPEF, and with ours, against the stage bench's ngspice references
    PeerTiming {
        #[arg(long, default_value = "tt")]
        corner: String,
        /// every driver arc on every net it can drive, at two input slews (default: the CI sample)
        #[arg(long)]
        full: bool,
        /// our written Liberty
        #[arg(long, default_value = "build/lib/tt/ustrip_tt.lib")]
        liberty: PathBuf,
        /// write peer_timing.md here
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Fail when an accuracy gate stands in the pending list
    CheckPending {
        #[arg(default_value = "signoff/pending")]
        path: PathBuf,
    },
}

fn wires_command(only: &[String], report: &Path, kpex: &Path, pending: &Path) -> Result<()> {
    let mut cases = ustrip::layout::read_cases(Path::new(ustrip::wires::CASES))?;
    let complete = only.is_empty();
    if !complete {
        for name in only {
            if !cases.iter().any(|c| &c.name == name) {
                return Err(err!("no wire case {name} in {}", ustrip::wires::CASES));
            }
        }
        cases.retain(|c| only.contains(&c.name));
    }
    let workers = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let setup = ustrip::wires::Setup {
        pdk_root: pdk_root()?,
        magic: PathBuf::from(extract::DEFAULT_MAGIC),
        script: PathBuf::from(ustrip::wires::MAGIC_SCRIPT),
        work: PathBuf::from("build/wires"),
        workers,
    };
    let pending_text = std::fs::read_to_string(pending).map_err(|e| err!("can't read {}: {e}", pending.display()))?;
    let (commit, date) = run_stamp();
    let mut run_name = format!(
        "ustrip wires on {} cases of {}, {workers} workers, commit {commit}, {date}",
        cases.len(),
        ustrip::wires::CASES
    );
    if !complete {
        run_name.push_str(&format!(" (only {})", only.join(", ")));
    }
    let options = ustrip::wires::RunOptions { kpex, pending: &pending_text, complete, report, run_name: &run_name };
    ustrip::wires::run(&cases, &setup, &options).map(|_| ())
}

/// The commit a run is made at, and when, for the reports it writes
fn run_stamp() -> (String, String) {
    let output = |program: &str, args: &[&str]| {
        std::process::Command::new(program)
            .args(args)
            .output()
            .ok()
            .filter(|o| o.status.success())
            .map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string())
    };
    let commit = match (output("git", &["rev-parse", "--short", "HEAD"]), output("git", &["status", "--porcelain"])) {
        (Some(hash), Some(status)) if status.is_empty() => hash,
        (Some(hash), Some(_)) => format!("{hash} with uncommitted changes"),
        _ => "no git checkout".to_string(),
    };
    let date = output("date", &["-u", "+%Y-%m-%d %H:%M UTC"]).unwrap_or_else(|| "date unknown".to_string());
    (commit, date)
}

fn pdk_root() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").map_err(|_| err!("PDK_ROOT is not set"))?;
    Ok(PathBuf::from(root))
}

fn load_corner(name: &str) -> Result<Corner> {
    let kit_lib = kit_liberty_path(&pdk_root()?, KIT, name)?;
    corner_from_header(name, &kit_lib)
}

/// A corner whose thresholds and conditions come from the header of a
/// Liberty: the kit's to characterise, our own to check a timed path.
fn corner_from_header(name: &str, liberty: &Path) -> Result<Corner> {
    let text = std::fs::read_to_string(liberty).map_err(|e| err!("can't read {}: {e}", liberty.display()))?;
    let header = read_kit_header(&text).map_err(|e| err!("{}: {e}", liberty.display()))?;
    let models = pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !models.is_file() {
        return Err(err!("device models {} are missing", models.display()));
    }
    Ok(Corner {
        name: name.to_string(),
        section: name.to_string(),
        vdd: header.nom_voltage,
        temp: header.nom_temperature,
        header,
        models,
    })
}

/// The committed library that a sample merges with, which must be of the
/// corner being characterised.
fn committed_library(path: &Path, corner_name: &str) -> Result<String> {
    let text = std::fs::read_to_string(path).map_err(|e| err!("can't read the committed library {}: {e}", path.display()))?;
    if !text.contains(&format!("library (\"ustrip_{corner_name}\")")) {
        return Err(err!("{} is not the library ustrip_{corner_name}", path.display()));
    }
    Ok(text)
}

fn absolute(path: &str) -> Result<PathBuf> {
    std::fs::canonicalize(path).map_err(|e| err!("{path}: {e}"))
}

fn cell_files(names: &[String]) -> Result<Vec<PathBuf>> {
    if !names.is_empty() {
        return Ok(names.iter().map(|n| Path::new("cells").join(format!("{n}.toml"))).collect());
    }
    let mut files: Vec<PathBuf> = std::fs::read_dir("cells")
        .map_err(|e| err!("can't read cells/: {e}"))?
        .filter_map(|entry| entry.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .collect();
    files.sort();
    Ok(files)
}

fn extract_cells(cells: &[String]) -> Result<()> {
    let pdk_root = pdk_root()?;
    let names: Vec<String> = if cells.is_empty() { DESIGN_CELLS.iter().map(|s| s.to_string()).collect() } else { cells.to_vec() };
    let mut failed = Vec::new();
    for cell in &names {
        match extract::extract_cell(
            cell,
            &pdk_root,
            Path::new("magic/extract_cell.tcl"),
            Path::new("build/extracted"),
            Path::new("build/runs/magic"),
            Path::new(extract::DEFAULT_MAGIC),
        ) {
            Ok(path) => eprintln!("extracted {}", path.display()),
            Err(e) => {
                eprintln!("error: {e}");
                failed.push(cell.clone());
            }
        }
    }
    if failed.is_empty() { Ok(()) } else { Err(err!("extraction failed for {}", failed.join(", "))) }
}

fn characterize_command(corner_name: &str, cell_names: &[String], sample_path: Option<&Path>) -> Result<()> {
    let started = Instant::now();
    let (commit, date) = run_stamp();
    let corner = load_corner(corner_name)?;
    let runner = Runner::new(Path::new("build/runs/characterize"));
    let setup = Setup { corner: &corner, netlists: absolute("build/extracted")?, decks: PathBuf::from("decks"), runner: &runner };
    let lef_path = pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    let lef = std::fs::read_to_string(&lef_path).map_err(|e| err!("can't read {}: {e}", lef_path.display()))?;

    // sample and committed library
    let sample = sample_path.map(Sample::load).transpose()?;
    // every library the sample reads, the committed one first, and the cells each holds
    let mut libraries: Vec<(PathBuf, String)> = Vec::new();
    if let Some(sample) = &sample {
        for path in sample.libraries() {
            libraries.push((path.to_path_buf(), committed_library(path, corner_name)?));
        }
    }
    let cells = cell_files(cell_names)?.iter().map(|file| Cell::load(file)).collect::<Result<Vec<Cell>>>()?;
    let sources = match &sample {
        Some(sample) => {
            let mut held = Vec::new();
            for (path, text) in &libraries {
                held.push((path.clone(), mapping::liberty_cells(text).map_err(|e| err!("{}: {e}", path.display()))?));
            }
            sample.sources(&cells, &held)?
        }
        None => vec![Source::Fresh; cells.len()],
    };
    // the text that a cell's tables that are not fresh are read from
    let library_of = |cell: &Cell| -> Result<&str> {
        let sample = sample.as_ref().ok_or_else(|| err!("{}: no sample names a library to read it from", cell.name))?;
        let path = sample.library_of(&cell.name);
        libraries.iter().find(|(p, _)| p == path).map(|(_, text)| text.as_str()).ok_or_else(|| err!("{}: {} was not read", cell.name, path.display()))
    };

    // check tables left out of the committed library, which it does not hold
    let pending = std::fs::read_to_string("signoff/pending").map_err(|e| err!("can't read signoff/pending: {e}"))?;
    let rows = ustrip::pending::parse(&pending)?;
    let listed_tables = ustrip::pending::left_out_tables(&rows);
    let listed: Vec<String> = rows.into_iter().map(|row| row.key).collect();

    let mut models: Vec<CellModel> = Vec::new();
    let mut failed = Vec::new();
    let mut cell_rows = Vec::new();
    let mut arc_rows = Vec::new();
    let mut miss_rows = Vec::new();
    let mut check_rows = Vec::new();
    let mut left_out = Vec::new();
    let mut step_rows = Vec::new();
    let mut over = Vec::new();
    let mut capacitance_rows = Vec::new();
    for (cell, source) in cells.iter().zip(&sources) {
        if *source == Source::Committed {
            match characterize::netlist_ports(&setup, cell).and_then(|ports| model_leaving_out(library_of(cell)?, cell, &ports, &listed_tables)) {
                Ok(model) => models.push(model),
                Err(e) => {
                    eprintln!("error: {e}");
                    failed.push(cell.name.clone());
                }
            }
            continue;
        }
        let cpu_before = ustrip::spice::cpu_seconds();
        let wall_before = Instant::now();
        let fresh = match source {
            Source::Part(arcs) => library_of(cell).and_then(|text| leakage_from_liberty(text, cell)).and_then(|leakage| {
                let part = Part { arcs: arcs.clone(), leakage };
                characterize::characterize_cell(&setup, cell, &lef, Some(&part))
            }),
            _ => characterize::characterize_cell(&setup, cell, &lef, None),
        };
        match fresh {
            Ok(model) => {
                let cpu = ustrip::spice::cpu_seconds() - cpu_before;
                if cpu > CPU_TARGET {
                    over.push(format!("{} ({cpu:.0} s)", cell.name));
                }
                let delay_points: usize = model.arcs.iter().map(|a| a.refinement.grid_points + a.refinement.centre_points).sum();
                let check_points: usize = model
                    .constraints
                    .iter()
                    .flat_map(|c| [&c.rise, &c.fall])
                    .flatten()
                    .map(|table| match table {
                        ConstraintTable::One(t) => t.values.len(),
                        ConstraintTable::Two(t) => t.values.iter().map(Vec::len).sum(),
                    })
                    .sum();
                cell_rows.push(format!(
                    "| {} | {cpu:.0} | {:.0} | {delay_points} | {check_points} |",
                    cell.name,
                    wall_before.elapsed().as_secs_f64()
                ));
                for (step, seconds) in &model.steps {
                    step_rows.push(format!("| {} | {step} | {seconds:.0} |", cell.name));
                }
                for (pin, (rise, fall)) in &model.pin_caps {
                    if let (Some((ramp_rise, ramp_fall)), Some(receiver)) = (model.transition_caps.get(pin), model.receiver_caps.get(pin)) {
                        let figures = [*rise, *fall, *ramp_rise, *ramp_fall, receiver.rise.0, receiver.rise.1, receiver.fall.0, receiver.fall.1];
                        let cells: Vec<String> = figures.iter().map(|c| format!("{:.3}", c / FF)).collect();
                        capacitance_rows.push(format!("| {} | {pin} | {} |", cell.name, cells.join(" | ")));
                    }
                }
                for grid in model.check_grids.iter().filter(|g| g.left_out) {
                    left_out.push(ustrip::characterize::constraint::left_out_key(&cell.name, &grid.arc, grid.edge));
                }
                for grid in &model.check_grids {
                    let worst = match &grid.worst {
                        Some(worst) => format!(
                            "{:+.2} at {} ({:.2} ps against {:.2} ps)",
                            worst.bound_ratio(),
                            worst.point.describe(),
                            worst.interpolated / PS,
                            worst.searched / PS
                        ),
                        None => "none judged".to_string(),
                    };
                    let worst = if grid.left_out { format!("{worst}, left out") } else { worst };
                    let level = if grid.level > 1 { format!(", level {}", grid.level) } else { String::new() };
                    check_rows.push(format!(
                        "| {} {} | {} by {}{level} | {} | {} | {} | {worst} |",
                        cell.name,
                        grid.table_name(),
                        grid.axes.0,
                        grid.axes.1,
                        grid.searched,
                        grid.rounds,
                        grid.judged
                    ));
                }
                for arc in &model.arcs {
                    let r = &arc.refinement;
                    let axes = arc.rise.as_ref().or(arc.fall.as_ref()).map(|t| (t.delay.index_1.len(), t.delay.index_2.len())).unwrap_or((0, 0));
                    let name = format!("{} {} to {}", cell.name, arc.arc.related, arc.arc.pin);
                    arc_rows.push(format!(
                        "| {name} | {} by {} | {} | {} | {} | {} |",
                        axes.0,
                        axes.1,
                        r.grid_points,
                        r.centre_points,
                        r.rounds,
                        r.remaining.len()
                    ));
                    for (slew, load, figure, ratio) in &r.remaining {
                        eprintln!(
                            "note: {name}: centre at {:.2} ps, {:.3} fF still misses on {figure} ({ratio:.2} of the refinement tolerance)",
                            slew / PS,
                            load / FF
                        );
                        miss_rows.push(format!("| {name} | {:.2} | {:.3} | {figure} | {ratio:.2} |", slew / PS, load / FF));
                    }
                }
                let merged = if matches!(source, Source::Part(_)) { library_of(cell).and_then(|text| complete_leaving_out(model, text, &listed_tables)) } else { Ok(model) };
                match merged {
                    Ok(mut model) => {
                        // a check whose tables were both left out is not written
                        model.constraints.retain(|c| c.rise.is_some() || c.fall.is_some());
                        models.push(model)
                    }
                    Err(e) => {
                        eprintln!("error: {e}");
                        failed.push(cell.name.clone());
                    }
                }
            }
            Err(e) => {
                eprintln!("error: {e}");
                failed.push(cell.name.clone());
            }
        }
    }

    let mut command = format!("ustrip characterize --corner {corner_name}");
    for name in cell_names {
        command.push_str(&format!(" --cell {name}"));
    }
    let mut note = format!("Device models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section {}, cell netlists from build/extracted/.", corner.section);
    let mut sample_note = String::new();
    if let (Some(path), Some(sample)) = (sample_path, &sample) {
        command.push_str(&format!(" --sample {}", path.display()));
        let fresh: Vec<String> = sample
            .cells
            .iter()
            .filter_map(|cell| match &cell.arcs {
                None => Some(format!("every table of {}", cell.name)),
                Some(arcs) if arcs.is_empty() => None,
                Some(arcs) => Some(format!("{} of {}", arcs.iter().map(|a| a.to_string()).collect::<Vec<_>>().join(", "), cell.name)),
            })
            .collect();
        let fresh = if fresh.is_empty() { "none".to_string() } else { fresh.join("; ") };
        let own: Vec<String> = sample.cells.iter().filter_map(|cell| cell.from.as_ref().map(|from| format!("those of {} from {}", cell.name, from.display()))).collect();
        let own = if own.is_empty() { String::new() } else { format!(", except {}", own.join(" and ")) };
        note.push_str(&format!(" Fresh tables are {fresh}. Every other table is read from {}{own}.", sample.committed.display()));
        sample_note = format!(
            "\nOnly the sample's tables ({fresh}) were characterised. Every other table was read from `{}`{own}, \
             which {} no refinement figures, so their arcs are not listed above.\n",
            sample.committed.display(),
            if own.is_empty() { "holds" } else { "hold" }
        );
    }
    let text = liberty::writer::write_library(&corner, &models, &command, &note)?;
    let out_dir = PathBuf::from("build/lib").join(corner_name);
    std::fs::create_dir_all(&out_dir)?;
    let out = out_dir.join(format!("ustrip_{corner_name}.lib"));
    std::fs::write(&out, text)?;
    eprintln!("wrote {} with {} cells", out.display(), models.len());

    let over_target = if over.is_empty() {
        format!("Every cell took under the target of {CPU_TARGET:.0} CPU s.\n\n")
    } else {
        format!("The target is {CPU_TARGET:.0} CPU s a cell, which {} missed.\n\n", over.join(", "))
    };
    let mut report = format!(
        "# Characterisation at {corner_name}\n\nThis report was written by `{command}`, started at commit {commit} on {date}, which ran on {} workers \
         and took {:.0} s of wall time. CPU time counts ngspice and the program together.\n\n\
         Delay points are the grid and centre points of every delay arc, and check points the entries of \
         every check table, each its own search.\n\n\
         | cell | CPU s | wall s | delay points | check points |\n|---|---|---|---|---|\n{}\n\n{}\
         A grid is slews by loads after refinement. Centre points are the runs at the middle of each grid \
         cell, which decide the refinement and are not in the tables.\n\n\
         | arc | grid | grid points | centre points | rounds | centres still missing |\n|---|---|---|---|---|---|\n{}\n",
        runner.workers,
        started.elapsed().as_secs_f64(),
        cell_rows.join("\n"),
        over_target,
        arc_rows.join("\n")
    );
    if !check_rows.is_empty() {
        report.push_str(&format!(
            "\nA check table is related by constrained slew after refinement (a pulse width has one axis). \
             A grid whose axes went on to the second or third level, where an axis may take 33 or 65 slews \
             rather than 17, says so. Searched points are every search of the table, grid and between, and \
             judged points those between grid points that the final table was held to: the points half way \
             between neighbouring slews, and for neighbours more than 9 times apart the slew nearest their \
             arithmetic mean as well, on the middle slew of the other axis and on the edges of missed centres, \
             and the centres of the grid cells at every pair of such points. The worst is the judged point furthest from its \
             searched limit, as a share of the specification's bound (5 % or 2 ps), positive where the table \
             asks for more than the cell needs.\n\n\
             | table | grid | searched points | rounds | judged points | worst |\n|---|---|---|---|---|---|\n{}\n",
            check_rows.join("\n")
        ));
    }
    if !step_rows.is_empty() {
        report.push_str(&format!(
            "\nCPU time of each step, ngspice included. The timing checks of a cell are one step, because their tables are refined together.\n\n\
             | cell | step | CPU s |\n|---|---|---|\n{}\n",
            step_rows.join("\n")
        ));
    }
    if !capacitance_rows.is_empty() {
        report.push_str(&format!(
            "\nPin capacitance as written (charge over the whole swing until the cell settles) beside the \
             charge over the input ramp alone, and the receiver capacitances as written: C1 is the charge \
             up to the input's delay threshold over the swing up to it, and C2 the charge from there until \
             the cell settles over the rest of the swing. Every figure is taken at the second index slew, in fF.\n\n\
             | cell | pin | rise | fall | rise over the ramp | fall over the ramp | rise C1 | rise C2 | fall C1 | fall C2 |\n\
             |---|---|---|---|---|---|---|---|---|---|\n{}\n",
            capacitance_rows.join("\n")
        ));
    }
    if !miss_rows.is_empty() {
        report.push_str(&format!(
            "\nThese centres still miss the refinement tolerance (2.5 % or 1 ps) with both axes at their limit. \
             The last column is the miss as a multiple of the tolerance.\n\n\
             | arc | slew ps | load fF | figure | miss |\n|---|---|---|---|---|\n{}\n",
            miss_rows.join("\n")
        ));
    }
    report.push_str(&sample_note);
    if !left_out.is_empty() {
        report.push_str(&format!(
            "\nThese check tables miss the specification's bound at a point between grid points that no axis can take, \
             and are left out of the library: {}.\n",
            left_out.join(", ")
        ));
    }
    if !failed.is_empty() {
        report.push_str(&format!("\nFailed and left out of the library: {}.\n", failed.join(", ")));
    }
    std::fs::create_dir_all("build/reports")?;
    std::fs::write(format!("build/reports/characterize_{corner_name}.md"), report)?;

    // a table left out must stand in the pending list
    for key in &left_out {
        eprintln!("left out of the library: {key}{}", if listed.contains(key) { ", listed in signoff/pending" } else { "" });
    }
    let unlisted: Vec<&String> = left_out.iter().filter(|key| !listed.contains(key)).collect();
    if !unlisted.is_empty() {
        failed.push(format!("check tables left out and not listed in signoff/pending ({})", unlisted.iter().map(|k| k.as_str()).collect::<Vec<_>>().join(", ")));
    }

    if failed.is_empty() { Ok(()) } else { Err(err!("characterisation failed for {}", failed.join(", "))) }
}

const HAND_CHECKS: &[&str] = &["capacitance", "energy", "leakage", "constraints"];

fn hand_check(corner_name: &str, cell_name: &str, checks: &[String]) -> Result<()> {
    if let Some(unknown) = checks.iter().find(|c| !HAND_CHECKS.contains(&c.as_str())) {
        return Err(err!("no hand check '{unknown}' (known: {})", HAND_CHECKS.join(", ")));
    }
    let wanted = |name: &str| checks.is_empty() || checks.iter().any(|c| c == name);
    let corner = load_corner(corner_name)?;
    let runner = Runner::new(Path::new("build/runs/hand-check"));
    let setup = Setup { corner: &corner, netlists: absolute("build/extracted")?, decks: PathBuf::from("decks"), runner: &runner };
    let cell = Cell::load(&Path::new("cells").join(format!("{cell_name}.toml")))?;
    let lib_path = PathBuf::from("build/lib").join(corner_name).join(format!("ustrip_{corner_name}.lib"));
    let lib = std::fs::read_to_string(&lib_path).map_err(|e| err!("can't read {}: {e}", lib_path.display()))?;
    let mut failed = Vec::new();
    let runs: [(&str, fn(&Setup, &Cell, &str) -> Result<()>); 4] = [
        ("capacitance", ustrip::checks::hand_check_pin_capacitance),
        ("energy", ustrip::checks::hand_check_energy),
        ("leakage", ustrip::checks::hand_check_leakage),
        ("constraints", hand_check_constraints),
    ];
    let has_checks = cell.arcs.iter().any(|arc| ustrip::cells::CONSTRAINT_KINDS.contains(&arc.kind.as_str()));
    for (name, run) in runs {
        if !wanted(name) {
            continue;
        }
        // asked for every hand check, a cell with no timing checks runs the other three
        if name == "constraints" && checks.is_empty() && !has_checks {
            println!("{cell_name} has no timing checks, so the constraint hand check has nothing to run");
            continue;
        }
        if let Err(e) = run(&setup, &cell, &lib) {
            eprintln!("error: {e}");
            failed.push(name);
        }
    }
    if failed.is_empty() { Ok(()) } else { Err(err!("{cell_name}: hand checks failed: {}", failed.join(", "))) }
}

/// Inputs of the check-point rows of the constraint hand check
const CHECK_POINTS: &str = "tests/cases/check_points.toml";

/// The constraint hand check, with the check-point rows and the pending list
/// that holds their misses
fn hand_check_constraints(setup: &Setup, cell: &Cell, lib: &str) -> Result<()> {
    let read = |path: &str| std::fs::read_to_string(path).map_err(|e| err!("can't read {path}: {e}"));
    let cases = read(CHECK_POINTS)
        .and_then(|cases| {
            let pending = read("signoff/pending")?;
            ustrip::constraint_checks::CheckPoints::read(&cases, &pending, |name| read(&format!("cells/{name}.toml")))
        })
        .map_err(|e| err!("{}: the check points can't be read: {e}", cell.name))?;
    ustrip::constraint_checks::hand_check_constraints(setup, cell, lib, &cases)
}

/// Straight test wires whose pi is held to the drawn structure
const PI_LENGTHS_UM: [f64; 2] = [500.0, 2000.0];

fn hand_check_net(corner_name: &str) -> Result<()> {
    use ustrip::net::reduce;
    use ustrip::wires::{self, hand};

    let mut failed = Vec::new();
    let corner = load_corner(corner_name)?;
    for check in ustrip::net::solver::single_rc_check(&corner.header)? {
        println!("{check}");
        if !check.pass {
            failed.push(format!("solver single RC {:?}", check.edge));
        }
    }
    let mut checks = vec![reduce::hand_check_elmore()?, reduce::hand_check_single_rc()?, reduce::hand_check_line()?];
    let liberty_path = Path::new("build/lib").join(corner_name).join(format!("ustrip_{corner_name}.lib"));
    let liberty_text = std::fs::read_to_string(&liberty_path).map_err(|e| err!("{}: {e}", liberty_path.display()))?;
    checks.extend(ustrip::ceff::hand_checks(&liberty_text, &corner.header)?);
    let runner = Runner::new(Path::new("build/runs/hand-check-net"));
    checks.push(ustrip::net::bench::switched_load_check(&corner.header, &runner)?);
    let (_, date) = run_stamp();
    let folder = Path::new("build/hand-check-net/writers");
    checks.push(ustrip::studies::peer::hand_check(Path::new("sta"), (&liberty_path, &liberty_text), &writer_header_named("hand", &date), folder)?);

    // Distributed networks of the wire run
    let pdk = pdk_root()?;
    let technology = ustrip::tech::read(&ustrip::tech::tech_path(&pdk))?;
    let rules = ustrip::layout::Rules::from_tech(&technology)?;
    let extract = ustrip::tech::read_extract(&ustrip::tech::tech_path(&pdk))?;
    let cases = ustrip::layout::read_cases(Path::new(wires::CASES))?;
    let chosen: Vec<_> = cases.iter().filter(|c| c.branch.is_none() && PI_LENGTHS_UM.contains(&c.length_um)).collect();
    if chosen.is_empty() {
        return Err(err!("no straight wire of {PI_LENGTHS_UM:?} um in {}", wires::CASES));
    }
    for case in chosen {
        let path = Path::new("build/wires").join(&case.name).join(wires::NETWORK_FILE);
        let text = std::fs::read_to_string(&path).map_err(|e| err!("{}: {e} (ustrip wires writes it)", path.display()))?;
        let (name, network) = ustrip::net::rc::read_network(&text).map_err(|e| err!("{}: {e}", path.display()))?;
        if name != case.name {
            return Err(err!("{} holds the network of {name}", path.display()));
        }
        let stack = wires::stack_ohm(&rules, &extract, ustrip::tech::Metal::Li, case.layer)?;
        checks.push(hand::check_pi(&extract, &wires::hand_geometry(case, &rules), stack, &network, &case.name)?);
    }

    for check in &checks {
        print!("{}", check.report());
        if !check.passed {
            failed.push(check.title.clone());
        }
    }
    if failed.is_empty() { Ok(()) } else { Err(err!("net hand checks failed: {}", failed.join(", "))) }
}

fn map_design_command(liberty: &Path, design: &Path, top: &str) -> Result<()> {
    let setup = mapping::MapSetup::new(liberty, design, top, Path::new(DESIGN_DIR));
    let uses = mapping::map_design(&setup)?;
    eprintln!("mapped {} onto {} into {}", design.display(), liberty.display(), setup.netlist.display());
    for used in &uses {
        match used.origin {
            mapping::Origin::Mapped => println!("{} = {} mapped", used.cell, used.instances.len()),
            mapping::Origin::Instantiated => println!("{} = {} instantiated ({})", used.cell, used.instances.len(), used.instances.join(", ")),
        }
    }
    eprintln!("CPU time {:.1} s", ustrip::spice::cpu_seconds());
    Ok(())
}

/// The mapped netlist of a design, which must hold only cells of the
/// Liberty, and the setup that runs `tcl/{script}.tcl` on it in OpenSTA.
fn mapped_design(liberty: &Path, top: &str, clock: &str, script: &str) -> Result<(mapping::Netlist, path::TimingSetup)> {
    let netlist_path = Path::new(DESIGN_DIR).join(format!("{top}.v"));
    let text = std::fs::read_to_string(&netlist_path).map_err(|e| err!("can't read {}: {e}", netlist_path.display()))?;
    let netlist = mapping::read_netlist(&text).map_err(|e| err!("{}: {e}", netlist_path.display()))?;
    let library = mapping::liberty_cells(&std::fs::read_to_string(liberty)?).map_err(|e| err!("{}: {e}", liberty.display()))?;
    mapping::mapped_cells(&netlist, &library).map_err(|e| err!("{}: {e}", netlist_path.display()))?;
    let setup = path::TimingSetup {
        sta: PathBuf::from(std::env::var("USTRIP_STA").unwrap_or_else(|_| "sta".into())),
        script: PathBuf::from(format!("tcl/{script}.tcl")),
        liberty: liberty.to_path_buf(),
        netlist: netlist_path,
        top: top.to_string(),
        clock: clock.to_string(),
        clock_slew: PATH_CLOCK_SLEW,
        input_slew: PATH_INPUT_SLEW,
        log: Path::new(DESIGN_DIR).join(format!("{top}_{script}.log")),
    };
    Ok((netlist, setup))
}

fn path_check_command(corner_name: &str, liberty: &Path, top: &str, clock: &str) -> Result<()> {
    let corner = corner_from_header(corner_name, liberty)?;
    let (netlist, timing) = mapped_design(liberty, top, clock, "path")?;
    let (timed, report) = path::time_design(&timing)?;
    print!("{report}");
    let sta_cpu = ustrip::spice::cpu_seconds();

    let runner = Runner::new(Path::new("build/runs/path-check"));
    let setup = path::PathSetup { corner: &corner, netlists: absolute("build/extracted")?, decks: PathBuf::from("decks"), runner: &runner };
    let cells = path::load_cells(Path::new("cells"), &netlist)?;
    let result = path::path_check(&setup, &timed, &netlist, &cells);
    eprintln!("CPU time {:.1} s, of which OpenSTA and the reading before it {sta_cpu:.1} s", ustrip::spice::cpu_seconds());
    let result = result?;
    print!("{}", result.table);
    println!("arrival_error = {:.4}", result.error);
    Ok(())
}

fn gating_check_command(liberty: &Path, top: &str, clock: &str) -> Result<()> {
    let (netlist, setup) = mapped_design(liberty, top, clock, "gating")?;
    let (checks, report) = gating::gating_checks(&setup, &gating::gate_instances(&netlist))?;
    print!("{report}");
    for check in &checks {
        println!("{}.{}_margin_ps = {:.2}", check.instance, check.check, check.margin / PS);
        println!("{}.{}_slack_ps = {:.2}", check.instance, check.check, check.slack / PS);
    }
    Ok(())
}

fn review_cases_command(corner_name: &str, liberty: &Path) -> Result<()> {
    let corner = corner_from_header(corner_name, liberty)?;
    let text = std::fs::read_to_string(liberty).map_err(|e| err!("can't read {}: {e}", liberty.display()))?;
    let runner = Runner::new(Path::new("build/runs/review-cases"));
    let setup = Setup { corner: &corner, netlists: absolute("build/extracted")?, decks: PathBuf::from("decks"), runner: &runner };
    let pending = std::fs::read_to_string("signoff/pending").map_err(|e| err!("can't read signoff/pending: {e}"))?;
    ustrip::review_cases::review_cases(&setup, Path::new("cells"), Path::new("tests/cases/review"), &text, &pending)
        .map_err(|e| err!("{}: {e}", liberty.display()))
}

fn solver_speed_command() -> Result<()> {
    println!("{:>7} {:>8} {:>9} {:>9} {:>16}", "nodes", "steps", "halvings", "seconds", "ns per node-step");
    for row in ustrip::net::solver::speed_table()? {
        let per_node_step = row.seconds / (row.nodes * row.steps) as f64 * 1e9;
        println!("{:>7} {:>8} {:>9} {:>9.4} {:>16.2}", row.nodes, row.steps, row.halvings, row.seconds, per_node_step);
    }
    Ok(())
}

/// The solver row's figure goes alone to standard output, as `solver = X`,
/// because signoff judges every `name = number` line there; the rest goes to
/// standard error.
fn solver_bench_command(corner_name: &str, liberty: &Path, report: Option<&Path>) -> Result<()> {
    use ustrip::studies::reduction;

    let started = Instant::now();
    let corner = load_corner(corner_name)?;
    let liberty_text = std::fs::read_to_string(liberty).map_err(|e| err!("can't read {}: {e}", liberty.display()))?;
    let cases = ustrip::layout::read_cases(Path::new(ustrip::wires::CASES))?;
    let nets = reduction::load_nets(&cases, Path::new("build/wires"), &liberty_text)?;
    let runner = Runner::new(Path::new("build/runs/solver-bench"));
    let result = reduction::run_bench(&nets, &corner.header, &runner)?;
    let worst = &result.worst;
    eprintln!(
        "solver bench: {} figures of {} nets; worst {} {} {:?} {} {} {:.3} ps against ngspice {:.3} ps; ngspice {:.1} s in {} decks ({} reused), solver {:.1} s, {:.1} s in all",
        2 * result.comparisons.len(),
        nets.len(),
        worst.net,
        worst.sink,
        worst.edge,
        worst.driver,
        worst.quantity.name(),
        worst.predicted / PS,
        worst.reference / PS,
        result.ngspice_seconds,
        result.decks_run,
        result.decks_reused,
        result.predict_seconds,
        started.elapsed().as_secs_f64()
    );
    if let Some(folder) = report {
        let (commit, date) = run_stamp();
        let run = format!(
            "`ustrip solver-bench --report {}` on {} workers, commit {commit}, {date}, with the networks of `ustrip wires` and the pin loads of `{}`",
            folder.display(),
            runner.workers,
            liberty.display()
        );
        let speed = ustrip::net::solver::speed_table()?;
        let path = reduction::write_report(&nets, &result, &speed, &run, folder)?;
        eprintln!("report {}", path.display());
    }
    println!("solver = {:.6}", result.figure);
    if result.figure > 1.0 {
        return Err(err!("the solver misses ngspice by {:.3} times the specification's bound", result.figure));
    }
    Ok(())
}

/// The stage bench's setup. Under signoff, $SIGNOFF_HEADER holds the
/// corner's models and $SIGNOFF_NETLIST the bench cell's netlist.
fn stage_setup<'a>(corner: &'a Corner, liberty_text: &'a str, runner: &'a Runner) -> Result<ustrip::studies::stage::Setup<'a>> {
    use ustrip::studies::stage::{self, reference::{Include, Sources}};

    let from_signoff = |name: &str| std::env::var_os(name).filter(|v| !v.is_empty()).map(PathBuf::from);
    let models = match from_signoff("SIGNOFF_HEADER") {
        Some(header) => Include::File(header),
        None => Include::Lib { path: corner.models.clone(), section: corner.section.clone() },
    };
    let extracted = absolute("build/extracted")?;
    let mut netlists = std::collections::BTreeMap::new();
    for cell in DESIGN_CELLS {
        netlists.insert(cell.to_string(), extracted.join(format!("{cell}.spice")));
    }
    if let Some(netlist) = from_signoff("SIGNOFF_NETLIST") {
        netlists.insert(stage::BENCH_CELL.to_string(), netlist);
    }
    Ok(stage::Setup {
        corner,
        liberty: liberty_text,
        cells: PathBuf::from("cells"),
        wires: PathBuf::from("build/wires"),
        decks: PathBuf::from("decks"),
        refs: PathBuf::from(stage::REFS),
        sources: Sources { models, netlists },
        runner,
        listed: stage::misses::listed(&std::fs::read_to_string("signoff/pending").map_err(|e| err!("can't read signoff/pending: {e}"))?)?,
    })
}

/// The two figures go alone to standard output, because signoff judges
/// every `name = number` line there. Under signoff, $SIGNOFF_HEADER holds
/// the corner's models and $SIGNOFF_NETLIST the bench cell's netlist, and
/// the decks read both.
fn stage_bench_command(corner_name: &str, full: bool, report: Option<&Path>, liberty: &Path, gate: bool) -> Result<()> {
    use ustrip::studies::stage;

    let started = Instant::now();
    let corner = load_corner(corner_name)?;
    let (liberty_text, cases, plan) = stage_plan(full, liberty)?;
    let runner = Runner::new(Path::new("build/runs/stage-bench"));
    let setup = stage_setup(&corner, &liberty_text, &runner)?;
    let outcome = stage::run(&setup, &plan, &cases)?;
    eprintln!(
        "stage bench: {} stages; worst far end {:.3} ({} {}), worst driver pin {:.3} ({}); {} reference decks simulated, {} reused; {:.1} s",
        outcome.judged.len(),
        outcome.stage.figure,
        outcome.stage.stage,
        outcome.stage.what,
        outcome.driver_pin.figure,
        outcome.driver_pin.stage,
        outcome.decks_run,
        outcome.decks_reused,
        started.elapsed().as_secs_f64()
    );
    if let Some(folder) = report {
        let (commit, date) = run_stamp();
        let run = format!(
            "`ustrip stage-bench{} --liberty {} --report {}` on {} workers, commit {commit}, {date}, with the networks of `ustrip wires`",
            if full { " --full" } else { "" },
            liberty.display(),
            folder.display(),
            runner.workers
        );
        let loads = stage::receiver_study(&outcome, &liberty_text, &corner)?;
        let path = stage::report::write_report(&outcome, &loads, &run, full, folder)?;
        eprintln!("report {}", path.display());
    }
    println!("stage = {:.6}", outcome.stage.figure);
    println!("driver_pin = {:.6}", outcome.driver_pin.figure);
    println!("listed_passing = {}", outcome.listed_passing.len());
    if gate {
        let mut over: Vec<String> = [("stage", &outcome.stage), ("driver_pin", &outcome.driver_pin)]
            .iter()
            .filter(|(_, worst)| worst.figure > 1.0)
            .map(|(name, worst)| format!("{name} is {:.3} times the bound at {} ({})", worst.figure, worst.stage, worst.what))
            .collect();
        if !outcome.listed_passing.is_empty() {
            over.push(format!("{} listed misses meet the bound", outcome.listed_passing.len()));
        }
        if !over.is_empty() {
            return Err(err!("{}", over.join("; ")));
        }
    }
    Ok(())
}

/// The stage plan of a run, its cases and our Liberty's text
fn stage_plan(full: bool, liberty: &Path) -> Result<(String, Vec<ustrip::layout::Case>, ustrip::studies::stage::Plan)> {
    use ustrip::studies::stage;

    let liberty_text = std::fs::read_to_string(liberty).map_err(|e| err!("can't read {}: {e}", liberty.display()))?;
    let cases = ustrip::layout::read_cases(Path::new(ustrip::wires::CASES))?;
    let plan_text = std::fs::read_to_string(stage::CASES).map_err(|e| err!("can't read {}: {e}", stage::CASES))?;
    let plan = stage::read_plan(&plan_text, full, &cases).map_err(|e| err!("{}: {e}", stage::CASES))?;
    Ok((liberty_text, cases, plan))
}

fn stage_networks(nets: &[ustrip::studies::stage::StageNet]) -> Result<Vec<ustrip::net::rc::Network>> {
    nets.iter().map(|net| ustrip::studies::reduction::read_net(&net.case, Path::new("build/wires"))).collect()
}

fn writer_header_named(design: &str, date: &str) -> ustrip::spef::Header {
    ustrip::spef::Header { design: design.to_string(), program: "ustrip".to_string(), version: env!("CARGO_PKG_VERSION").to_string(), date: date.to_string() }
}

/// The header of a stage design's files, and the folder that `command`
/// writes them to
fn stage_files(command: &str, corner_name: &str) -> (ustrip::spef::Header, PathBuf) {
    let (_, date) = run_stamp();
    (writer_header_named("stages", &date), PathBuf::from(format!("build/{command}/{corner_name}")))
}

fn run_line(command: &str, full: bool, liberty: &Path, report: &Path) -> String {
    let (commit, date) = run_stamp();
    format!("`ustrip {command}{} --liberty {} --report {}`, commit {commit}, {date}", if full { " --full" } else { "" }, liberty.display(), report.display())
}

/// Whether signoff/pending holds a row under `key`
fn pending_holds(key: &str) -> Result<bool> {
    let text = std::fs::read_to_string("signoff/pending").map_err(|e| err!("can't read signoff/pending: {e}"))?;
    Ok(text.lines().any(|line| line.split_whitespace().next() == Some(key)))
}

/// Our figures need no ngspice run, so the stage set is planned but not
/// simulated. Both figures fail above 1.
fn read_back_command(corner_name: &str, full: bool, liberty: &Path, report: Option<&Path>) -> Result<()> {
    use ustrip::studies::{peer, stage};

    let corner = load_corner(corner_name)?;
    let (liberty_text, cases, plan) = stage_plan(full, liberty)?;
    let runner = Runner::new(Path::new("build/runs/read-back"));
    let setup = stage_setup(&corner, &liberty_text, &runner)?;
    let planned = stage::plan_stages(&setup, &plan, &cases)?;
    let networks = stage_networks(&planned.nets)?;
    let (header, folder) = stage_files("read-back", corner_name);
    let tools = peer::Tools { sta: Path::new("sta"), folder: &folder, header: &header, corner: &corner, ours: (liberty, &liberty_text) };
    let set = peer::StageSet { arcs: &planned.arcs, nets: &planned.nets, networks: &networks, stages: &planned.stages, targets: &plan.targets };
    let read = peer::read_back(&tools, &set)?;
    eprintln!(
        "read-back: {} SDF arrivals and {} SPEF wire delays of {} stages compared, {} SPEF wire delays behind a latch's D to Q not judged, files in {}",
        read.sdf.len(),
        read.spef.len(),
        planned.stages.len(),
        read.untimed.len(),
        folder.display()
    );
    if let Some(report) = report {
        let path = peer::write_read_back(&read, &planned.stages, &run_line("read-back", full, liberty, report), report)?;
        eprintln!("report {}", path.display());
    }
    println!("sdf_arrival = {:.6}", read.sdf_figure);
    println!("spef_wire = {:.6}", read.spef_figure);
    let mut over = Vec::new();
    if !read.untimed.is_empty() && !pending_holds(peer::LATCH_ROW)? {
        over.push(format!("{} SPEF wire delays behind a latch's D to Q are not judged, and signoff/pending has no row {}", read.untimed.len(), peer::LATCH_ROW));
    }
    if read.sdf_figure > 1.0 {
        let (worst, figure) = peer::worst_compared(&read.sdf, peer::sdf_figure)?;
        over.push(format!("an SDF arrival is {figure:+.3} times the tolerance at {} ({})", worst.pin, planned.stages[worst.stage].name));
    }
    if read.spef_figure > 1.0 {
        let (worst, figure) = peer::worst_compared(&read.spef, peer::wire_figure)?;
        let past: Vec<&peer::Compared> = read.spef.iter().filter(|c| peer::wire_figure(c).abs() > 1.0).collect();
        let nets: std::collections::BTreeSet<&str> = past.iter().map(|c| planned.nets[planned.stages[c.stage].net].case.name.as_str()).collect();
        over.push(format!(
            "{} of {} SPEF wire delays past the bound, on {}; the worst is {figure:+.3} times the bound at {} ({}): OpenSTA {:.3} ps, ours {:.3} ps",
            past.len(),
            read.spef.len(),
            nets.into_iter().collect::<Vec<_>>().join(", "),
            worst.pin,
            planned.stages[worst.stage].name,
            worst.sta / PS,
            worst.ours / PS
        ));
    }
    if over.is_empty() { Ok(()) } else { Err(err!("{}", over.join("; "))) }
}

/// The stage set is run as the stage bench runs it, its ngspice references
/// kept in build/refs/stage, and each stage timed by OpenSTA
fn peer_timing_command(corner_name: &str, full: bool, liberty: &Path, report: Option<&Path>) -> Result<()> {
    use ustrip::studies::{peer, stage};

    let corner = load_corner(corner_name)?;
    let (liberty_text, cases, plan) = stage_plan(full, liberty)?;
    let runner = Runner::new(Path::new("build/runs/peer-timing"));
    let setup = stage_setup(&corner, &liberty_text, &runner)?;
    let outcome = stage::run(&setup, &plan, &cases)?;
    let networks = stage_networks(&outcome.nets)?;
    let (header, folder) = stage_files("peer-timing", corner_name);
    let kit = kit_liberty_path(&pdk_root()?, KIT, corner_name)?;
    let kit_text = std::fs::read_to_string(&kit).map_err(|e| err!("can't read {}: {e}", kit.display()))?;
    let tools = peer::Tools { sta: Path::new("sta"), folder: &folder, header: &header, corner: &corner, ours: (liberty, &liberty_text) };
    let set = peer::StageSet { arcs: &outcome.arcs, nets: &outcome.nets, networks: &networks, stages: &outcome.stages, targets: &plan.targets };
    let references: Vec<(usize, stage::reference::Measured)> = outcome.judged.iter().map(|j| (j.stage, j.reference.clone())).collect();
    if outcome.stages.iter().any(|stage| peer::untimed_by_opensta(&outcome.arcs[stage.arc])) && !pending_holds(peer::LATCH_ROW)? {
        return Err(err!("stages behind a latch's D to Q are left out of the peer timing, and signoff/pending has no row {}", peer::LATCH_ROW));
    }
    let timed = peer::peer_timing(&tools, (&kit, &kit_text), &set, &references)?;
    eprintln!("peer timing: {} stages timed by {} models, files in {}", timed.len(), peer::model_names().len(), folder.display());
    let report = report.map(Path::to_path_buf).unwrap_or_else(|| folder.clone());
    let path = peer::write_report(&timed, &set, &run_line("peer-timing", full, liberty, &report), &report)?;
    eprintln!("report {}", path.display());
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::ExtractCells { cells } => extract_cells(&cells),
        Command::Wires { cases, report, kpex, pending } => wires_command(&cases, &report, &kpex, &pending),
        Command::Characterize { corner, cells, sample } => characterize_command(&corner, &cells, sample.as_deref()),
        Command::HandCheck { corner, cells, net, checks } => {
            let mut failed: Vec<String> = cells.iter().filter_map(|cell| hand_check(&corner, cell, &checks).err().map(|e| e.0)).collect();
            if net && let Err(e) = hand_check_net(&corner) {
                failed.push(e.0);
            }
            if failed.is_empty() { Ok(()) } else { Err(err!("{}", failed.join("\n"))) }
        }
        Command::MapDesign { liberty, design, top } => map_design_command(&liberty, &design, &top),
        Command::PathCheck { corner, liberty, top, clock } => path_check_command(&corner, &liberty, &top, &clock),
        Command::GatingCheck { liberty, top, clock } => gating_check_command(&liberty, &top, &clock),
        Command::ReviewCases { corner, liberty } => review_cases_command(&corner, &liberty),
        Command::SolverSpeed => solver_speed_command(),
        Command::SolverBench { corner, liberty, report } => solver_bench_command(&corner, &liberty, report.as_deref()),
        Command::StageBench { corner, full, report, liberty, gate } => stage_bench_command(&corner, full, report.as_deref(), &liberty, gate),
        Command::ReadBack { corner, full, liberty, report } => read_back_command(&corner, full, &liberty, report.as_deref()),
        Command::PeerTiming { corner, full, liberty, report } => peer_timing_command(&corner, full, &liberty, report.as_deref()),
        Command::CheckPending { path } => std::fs::read_to_string(&path)
            .map_err(|e| err!("can't read {}: {e}", path.display()))
            .and_then(|text| ustrip::pending::check(&text))
            .map(|rows| eprintln!("{}: {rows} rows, no accuracy gate among them", path.display())),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("error: {e}");
            ExitCode::FAILURE
        }
    }
}
