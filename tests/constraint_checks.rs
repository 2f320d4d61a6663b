// One-point checks of dfrtp_4's timing checks on the extracted netlist; run with --ignored
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use ustrip::cells::{Cell, Edge, CONSTRAINT_KINDS};
use ustrip::characterize::{netlist_ports, Setup, BASE_POINTS, FIRST_SLEW, LAST_SLEW};
use ustrip::constraint_checks::{check_run, edges_of, hand_check_constraints, Kind, Point};
use ustrip::kit::{kit_liberty_path, read_kit_header};
use ustrip::model::Corner;
use ustrip::spice::Runner;
use ustrip::units::{log_space, NS, PS};

const CELL: &str = "sky130_fd_sc_hd__dfrtp_4";
const SCRATCH: &str = "build/scratch/constraints_tt.lib";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn corner() -> Corner {
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is set"));
    let kit_lib = kit_liberty_path(&pdk_root, "sky130hd", "tt").unwrap();
    let header = read_kit_header(&std::fs::read_to_string(kit_lib).unwrap()).unwrap();
    Corner {
        name: "tt".into(),
        section: "tt".into(),
        vdd: header.nom_voltage,
        temp: header.nom_temperature,
        header,
        models: pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice"),
    }
}

/// Two ngspice processes at a time, because the machine is shared.
fn runner(folder: &str) -> Runner {
    let mut runner = Runner::new(&root().join("build/runs").join(folder));
    runner.workers = 2;
    runner
}

fn cell() -> Cell {
    Cell::load(&root().join("cells").join(format!("{CELL}.toml"))).unwrap()
}

/// Index of the first passing offset, where every smaller offset fails and
/// every larger one passes.
fn boundary(offsets: &[f64], passes: &[bool]) -> Result<usize, String> {
    let first = passes.iter().position(|p| *p).ok_or("no offset passes")?;
    if first == 0 {
        return Err("every offset passes".into());
    }
    if passes[first..].iter().any(|p| !p) {
        return Err(format!("the outcome flips back above {:.1} ps: {passes:?}", offsets[first] / PS));
    }
    Ok(first)
}

fn steps(low: f64, high: f64, count: usize) -> Vec<f64> {
    (0..=count).map(|k| low + (high - low) * k as f64 / count as f64).collect()
}

/// Scans every check of dfrtp_4 at the middle constraint slew in three
/// rounds (100 ps, 10 ps and 1 ps steps) and writes a scratch Liberty with
/// the limits found, the same value at every index of a table.
#[test]
#[ignore]
fn scan_dfrtp_4_into_a_scratch_liberty() {
    std::env::set_current_dir(root()).unwrap();
    let corner = corner();
    let runner = runner("constraint-scan");
    let setup = Setup { corner: &corner, netlists: root().join("build/extracted"), decks: root().join("decks"), runner: &runner };
    let cell = cell();
    let ports = netlist_ports(&setup, &cell).unwrap();
    let slews = log_space(FIRST_SLEW, LAST_SLEW, BASE_POINTS);
    let axis = [slews[0], slews[4], slews[8]];
    let middle = axis[1];

    let mut checks = Vec::new();
    for arc in cell.arcs.iter().filter(|a| CONSTRAINT_KINDS.contains(&a.kind.as_str())) {
        let kind = Kind::of(&arc.kind).unwrap();
        for edge in edges_of(arc) {
            let point = Point { related: middle, constrained: (kind != Kind::PulseWidth).then_some(middle) };
            let first = if kind == Kind::PulseWidth { steps(50.0 * PS, 1.0 * NS, 19) } else { steps(-1.0 * NS, 1.0 * NS, 20) };
            checks.push((arc, edge, point, first));
        }
    }

    let mut limits = Vec::new();
    let mut offsets: Vec<Vec<f64>> = checks.iter().map(|c| c.3.clone()).collect();
    for round in 0..3 {
        let runs: Vec<_> = checks.iter().zip(&offsets).map(|((arc, edge, point, _), list)| check_run(&setup, &cell, &ports, arc, *edge, *point, list).unwrap()).collect();
        let jobs: Vec<_> = runs.iter().map(|r| r.job.clone()).collect();
        let outputs = runner.run(&jobs);
        limits.clear();
        for (((run, list), output), (arc, edge, ..)) in runs.iter().zip(&offsets).zip(outputs).zip(&checks) {
            let passes = run.judge(&output.unwrap()).unwrap();
            let first = boundary(list, &passes).unwrap_or_else(|e| panic!("{} {:?} round {round}: {e}", arc.kind, edge));
            limits.push((list[first - 1], list[first]));
        }
        let count = 10;
        offsets = limits.iter().map(|(low, high)| steps(*low, *high, count)).collect();
    }

    let mut text = String::new();
    let mut summary = String::new();
    writeln!(text, "/* Scratch Liberty from the constraint scan test: one simulated value a table, copied to every index */").unwrap();
    writeln!(text, "library (\"ustrip_scratch\") {{\n  cell (\"{CELL}\") {{").unwrap();
    let list = |values: &[f64]| values.iter().map(|v| format!("{:.6}", v / NS)).collect::<Vec<_>>().join(", ");
    for pin in ["CLK", "D", "RESET_B"] {
        writeln!(text, "    pin (\"{pin}\") {{").unwrap();
        for arc in cell.arcs.iter().filter(|a| a.pin == pin && CONSTRAINT_KINDS.contains(&a.kind.as_str())) {
            writeln!(text, "      timing () {{\n        related_pin : \"{}\";\n        timing_type : \"{}\";", arc.related, arc.kind).unwrap();
            for ((scanned, edge, point, _), (_, limit)) in checks.iter().zip(&limits) {
                if !std::ptr::eq(*scanned, arc) {
                    continue;
                }
                let group = if *edge == Edge::Rise { "rise_constraint" } else { "fall_constraint" };
                writeln!(summary, "{} {} from {} {group} at {}: {:.1} ps", arc.kind, arc.pin, arc.related, point.describe(), limit / PS).unwrap();
                if point.constrained.is_some() {
                    let row = format!("\"{}\"", list(&[*limit; 3]));
                    writeln!(
                        text,
                        "        {group} (\"constraint_3x3\") {{ index_1 (\"{0}\"); index_2 (\"{0}\"); values ({1}, {1}, {1}); }}",
                        list(&axis),
                        row
                    )
                    .unwrap();
                } else {
                    writeln!(text, "        {group} (\"pulse_3\") {{ index_1 (\"{}\"); values (\"{}\"); }}", list(&axis), list(&[*limit; 3])).unwrap();
                }
            }
            writeln!(text, "      }}").unwrap();
        }
        writeln!(text, "    }}").unwrap();
    }
    writeln!(text, "  }}\n}}").unwrap();
    std::fs::create_dir_all(Path::new(SCRATCH).parent().unwrap()).unwrap();
    std::fs::write(SCRATCH, text).unwrap();
    println!("{summary}");
}

/// The hand check on the Liberty named by USTRIP_LIBERTY, or on the scratch
/// Liberty of the scan.
#[test]
#[ignore]
fn one_point_check_of_dfrtp_4() {
    std::env::set_current_dir(root()).unwrap();
    let path = std::env::var("USTRIP_LIBERTY").unwrap_or_else(|_| SCRATCH.into());
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
    let corner = corner();
    let runner = runner("constraint-check");
    let setup = Setup { corner: &corner, netlists: root().join("build/extracted"), decks: root().join("decks"), runner: &runner };
    if let Err(e) = hand_check_constraints(&setup, &cell(), &text) {
        panic!("{e}");
    }
}
