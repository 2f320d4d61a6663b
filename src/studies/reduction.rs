use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::cells::Edge;
use crate::kit::KitHeader;
use crate::layout::Case;
use crate::net::bench::{self, BenchNet, BenchResult, Quantity};
use crate::net::rc::read_network;
use crate::net::reduce::{self, Moments, Reduction};
use crate::net::solver::{self, SpeedRow};
use crate::net::tree::{pin_load, Tree};
use crate::spice::Runner;
use crate::units::{FF, PS};
use crate::wires::report::{draw_histogram, Labels};
use crate::wires::NETWORK_FILE;
use crate::{bail, err, Result};

pub const REPORT_FILE: &str = "reduction.md";
pub const HISTOGRAM_FILE: &str = "solver_errors.svg";

/// A test net with its trees for both edges
pub struct Net {
    pub case: Case,
    pub bench: BenchNet,
}

/// Reads the distributed network of every case from the wire run's folders
/// and loads each sink with its receiver's pin capacitance for the edge
pub fn load_nets(cases: &[Case], wires: &Path, liberty: &str) -> Result<Vec<Net>> {
    let mut nets = Vec::new();
    for case in cases {
        let path = wires.join(&case.name).join(NETWORK_FILE);
        let text = std::fs::read_to_string(&path).map_err(|e| err!("{}: {e} (ustrip wires writes it)", path.display()))?;
        let (name, network) = read_network(&text).map_err(|e| err!("{}: {e}", path.display()))?;
        if name != case.name {
            bail!("{} holds the network of {name}", path.display());
        }
        let tree = |edge: Edge| -> Result<Tree> {
            let load = pin_load(liberty, &case.receiver.cell, &case.receiver.pin, edge)?;
            Tree::from_network(&network, &name, &vec![load; network.sinks.len()])
        };
        nets.push(Net { case: case.clone(), bench: BenchNet { name: name.clone(), tree_rise: tree(Edge::Rise)?, tree_fall: tree(Edge::Fall)? } });
    }
    Ok(nets)
}

/// Holds our solver to ngspice on every net, edge and bench driver
pub fn run_bench(nets: &[Net], header: &KitHeader, runner: &Runner) -> Result<BenchResult> {
    let cases: Vec<BenchNet> = nets.iter().map(|n| n.bench.clone()).collect();
    bench::run_bench(&cases, header, runner, |tree, source, levels| solver::solve(tree, source, levels).map(|s| s.sinks))
}

/// The reduction of one net with its rising-edge pin loads
struct NetReduction {
    moments: Moments,
    reduction: Reduction,
    elmore: Vec<(String, f64)>,
}

fn reduce_net(tree: &Tree) -> Result<NetReduction> {
    let (moments, reduction) = reduce::reduce(tree)?;
    let delays = reduce::elmore(tree);
    let elmore = tree.sinks.iter().map(|(sink, node)| (sink.clone(), delays[*node])).collect();
    Ok(NetReduction { moments, reduction, elmore })
}

/// Worst figure of one net over its sinks, edges and drivers, for delay and
/// for slew
fn net_worst(result: &BenchResult, net: &str) -> Result<(f64, f64)> {
    let mut worst = (f64::NAN, f64::NAN);
    for comparison in result.comparisons.iter().filter(|c| c.net == net) {
        for (quantity, slot) in [(Quantity::Delay, &mut worst.0), (Quantity::Slew, &mut worst.1)] {
            let (predicted, reference) = comparison.values(quantity);
            let figure = bench::error_figure(predicted, reference);
            if !(*slot >= figure) {
                *slot = figure;
            }
        }
    }
    if worst.0.is_nan() || worst.1.is_nan() {
        bail!("the solver bench holds no figure of {net}");
    }
    Ok(worst)
}

fn elmore_text(elmore: &[(String, f64)]) -> String {
    match elmore {
        [(_, delay)] => format!("{:.3}", delay / PS),
        _ => {
            let low = elmore.iter().map(|e| e.1).fold(f64::INFINITY, f64::min);
            let high = elmore.iter().map(|e| e.1).fold(f64::NEG_INFINITY, f64::max);
            format!("{:.3} to {:.3}", low / PS, high / PS)
        }
    }
}

fn reduction_text(reduction: &Reduction) -> String {
    match reduction {
        Reduction::Pi { near, resistance, far } => format!("{:.3} fF, {:.3} ohm, {:.3} fF", near / FF, resistance, far / FF),
        Reduction::Lumped { cap, reason } => format!("lumped {:.3} fF ({reason})", cap / FF),
    }
}

/// Writes the report and its histogram into `folder`
pub fn write_report(nets: &[Net], result: &BenchResult, speed: &[SpeedRow], run: &str, folder: &Path) -> Result<PathBuf> {
    if run.trim().is_empty() {
        bail!("the reduction report needs the run that made it");
    }
    std::fs::create_dir_all(folder).map_err(|e| err!("{}: {e}", folder.display()))?;

    // Histogram of every signed error over its allowed error
    let mut errors = Vec::new();
    for comparison in &result.comparisons {
        for quantity in [Quantity::Delay, Quantity::Slew] {
            let (predicted, reference) = comparison.values(quantity);
            let allowed = (bench::RELATIVE * reference.abs()).max(bench::FLOOR);
            errors.push((predicted - reference) / allowed);
        }
    }
    let labels = Labels {
        title: "Solver against ngspice, every sink, edge and driver",
        x: "delay or slew error over the larger of 1 % and 0.5 ps",
        y: "figures",
    };
    draw_histogram(&folder.join(HISTOGRAM_FILE), &errors, 1.0, &labels)?;

    let worst = &result.worst;
    let mut text = format!(
        "# Reduction and transient solver\n\n\
         This report was written by {run}.\n\n\
         Every test net is the distributed network of `ustrip wires` with each sink loaded by its receiver's \
         `rise_capacitance` or `fall_capacitance` from the written Liberty. Our solver drives it with each of \
         the five bench drivers on both edges, and ngspice runs the same R and C with a PWL source behind the \
         same resistor (`reltol=1e-6`, a maximum step of a thousandth of the run). The figure is the worst \
         delay or slew error over the larger of 1 % and 0.5 ps.\n\n\
         | figure | value |\n|---|---|\n\
         | solver | {:.3} ({} {} {} {} {}: {:.3} ps against {:.3} ps) |\n\
         | comparisons | {} figures of {} nets |\n\
         | ngspice | {:.1} s in {} decks run, {} decks read from `build/refs/solver` |\n\
         | our solver | {:.1} s |\n\n\
         ![solver errors]({HISTOGRAM_FILE})\n\n",
        result.figure,
        worst.net,
        worst.sink,
        if worst.edge == Edge::Rise { "rise" } else { "fall" },
        worst.driver,
        worst.quantity.name(),
        worst.predicted / PS,
        worst.reference / PS,
        2 * result.comparisons.len(),
        nets.len(),
        result.ngspice_seconds,
        result.decks_run,
        result.decks_reused,
        result.predict_seconds,
    );
    if result.decks_run > 0 && result.ngspice_seconds > 0.0 {
        writeln!(
            text,
            "Over the decks that ngspice ran, our solver took {:.4} of ngspice's time, both counted on one thread a job.\n",
            result.predict_seconds / result.ngspice_seconds
        )
        .unwrap();
    } else {
        text.push_str("Every reference was read from `build/refs/solver`, so this run gives no ratio of our time to ngspice's.\n\n");
    }

    // Nets
    text.push_str(
        "The reduction is taken with the rising-edge pin loads. Elmore delays run from the driver pin to each sink \
         (the smallest and largest where there are several), and the pi is C_near, R and C_far.\n\n\
         | net | nodes | y1 fF | y2 fF ps | y3 fF ps^2 | pi or lump | Elmore ps | worst delay figure | worst slew figure |\n\
         |---|---|---|---|---|---|---|---|---|\n",
    );
    for net in nets {
        let tree = &net.bench.tree_rise;
        let reduced = reduce_net(tree)?;
        let (delay, slew) = net_worst(result, &net.bench.name)?;
        let m = reduced.moments;
        writeln!(
            text,
            "| {} | {} | {:.3} | {:.4e} | {:.4e} | {} | {} | {:.3} | {:.3} |",
            net.bench.name,
            tree.len(),
            m.y1 / FF,
            m.y2 / (FF * PS),
            m.y3 / (FF * PS * PS),
            reduction_text(&reduced.reduction),
            elmore_text(&reduced.elmore),
            delay,
            slew
        )
        .unwrap();
    }

    // Speed
    text.push_str(
        "\n## Speed\n\n`ustrip solver-speed` solves RC ladders of equal totals (2 kohm, 200 fF and a 2 fF load behind \
         1 kohm, a 50 ps ramp) on one thread. Steps count every step size tried.\n\n\
         | nodes | steps | halvings | seconds | ns a node and step |\n|---|---|---|---|---|\n",
    );
    for row in speed {
        writeln!(
            text,
            "| {} | {} | {} | {:.4} | {:.1} |",
            row.nodes,
            row.steps,
            row.halvings,
            row.seconds,
            1e9 * row.seconds / (row.nodes as f64 * row.steps as f64)
        )
        .unwrap();
    }
    let path = folder.join(REPORT_FILE);
    std::fs::write(&path, text).map_err(|e| err!("{}: {e}", path.display()))?;
    Ok(path)
}
