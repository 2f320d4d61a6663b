use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::cells::Edge;
use crate::kit::KitHeader;
use crate::layout::Case;
use crate::net::bench::{self, BenchNet, BenchResult, Comparison, Quantity};
use crate::net::rc::{read_network, Network};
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

/// The distributed network of a case from the wire run's folder
pub fn read_net(case: &Case, wires: &Path) -> Result<Network> {
    let path = wires.join(&case.name).join(NETWORK_FILE);
    let text = std::fs::read_to_string(&path).map_err(|e| err!("{}: {e} (ustrip wires writes it)", path.display()))?;
    let (name, network) = read_network(&text).map_err(|e| err!("{}: {e}", path.display()))?;
    if name != case.name {
        bail!("{} holds the network of {name}", path.display());
    }
    Ok(network)
}

/// Reads the distributed network of every case from the wire run's folders
/// and loads each sink with its receiver's pin capacitance for the edge
pub fn load_nets(cases: &[Case], wires: &Path, liberty: &str) -> Result<Vec<Net>> {
    let mut nets = Vec::new();
    for case in cases {
        let network = read_net(case, wires)?;
        let name = case.name.clone();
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
            let figure = signed_error(comparison, quantity).abs();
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

/// Predicted less ngspice's value over the allowed error, so a solver that
/// is late or slow gives a positive figure
fn signed_error(comparison: &Comparison, quantity: Quantity) -> f64 {
    let (reference, predicted) = comparison.values(quantity);
    (predicted - reference) / (bench::RELATIVE * reference.abs()).max(bench::FLOOR)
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
    let errors: Vec<f64> = result
        .comparisons
        .iter()
        .flat_map(|c| [signed_error(c, Quantity::Delay), signed_error(c, Quantity::Slew)])
        .collect();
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::net::SinkTiming;

    fn comparison(net: &str, reference: (f64, f64), predicted: (f64, f64)) -> Comparison {
        let timing = |(delay, slew): (f64, f64)| SinkTiming { sink: "r0".into(), delay: delay * PS, slew: slew * PS };
        Comparison { net: net.into(), edge: Edge::Rise, driver: "rd300_dt10p", reference: timing(reference), predicted: timing(predicted) }
    }

    fn result(comparisons: Vec<Comparison>) -> BenchResult {
        let worst = bench::worst(&comparisons).unwrap();
        BenchResult { figure: worst.figure, comparisons, worst, ngspice_seconds: 1.0, predict_seconds: 0.5, decks_run: 1, decks_reused: 0 }
    }

    #[test]
    fn a_late_prediction_is_a_positive_error_over_the_allowed_one() {
        // 100 ps allows 1 ps; 20 ps allows the 0.5 ps floor
        let late = comparison("n", (100.0, 20.0), (101.0, 19.75));
        assert!((signed_error(&late, Quantity::Delay) - 1.0).abs() < 1e-9);
        assert!((signed_error(&late, Quantity::Slew) + 0.5).abs() < 1e-9);
    }

    #[test]
    fn the_worst_of_a_net_is_its_largest_figure_in_either_order() {
        let small = comparison("n", (100.0, 100.0), (100.2, 100.0));
        let large = comparison("n", (100.0, 100.0), (99.3, 100.4));
        let other = comparison("m", (100.0, 100.0), (105.0, 100.0));
        for order in [vec![small.clone(), large.clone(), other.clone()], vec![other, large, small]] {
            let (delay, slew) = net_worst(&result(order), "n").unwrap();
            assert!((delay - 0.7).abs() < 1e-9 && (slew - 0.4).abs() < 1e-9, "{delay} {slew}");
        }
        assert!(net_worst(&result(vec![comparison("m", (1.0, 1.0), (1.0, 1.0))]), "n").is_err());
    }

    #[test]
    fn a_missing_or_foreign_network_fails_by_name() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/test-runs/reduction-nets");
        let _ = std::fs::remove_dir_all(&folder);
        let cases = crate::layout::parse_cases(
            "tree = []\n[straight]\nlayers = [\"met1\"]\nwidth_factors = [1]\nlengths_um = [20]\n\
             driver = { cell = \"inv\", pin = \"Y\" }\nreceiver = { cell = \"inv\", pin = \"A\" }\n",
        )
        .unwrap();
        let liberty = "library (\"x\") {\n capacitive_load_unit (1, \"pf\");\n cell (\"inv\") {\n pin (\"A\") {\n rise_capacitance : 0.005;\n fall_capacitance : 0.004;\n }\n }\n}\n";
        let message = load_nets(&cases[..1], &folder, liberty).err().unwrap().0;
        assert!(message.contains("m1_min_20_open") && message.contains("ustrip wires writes it"), "{message}");

        let text = "* test\nnet other\ndriver a\nsink r0 b\nc a 1e-15\nc b 1e-15\nr a b 10\n";
        std::fs::create_dir_all(folder.join("m1_min_20_open")).unwrap();
        std::fs::write(folder.join("m1_min_20_open").join(NETWORK_FILE), text).unwrap();
        assert!(load_nets(&cases[..1], &folder, liberty).err().unwrap().0.contains("holds the network of other"));

        std::fs::write(folder.join("m1_min_20_open").join(NETWORK_FILE), text.replace("net other", "net m1_min_20_open")).unwrap();
        let nets = load_nets(&cases[..1], &folder, liberty).unwrap();
        let sink = nets[0].bench.tree_rise.sinks[0].1;
        assert!((nets[0].bench.tree_rise.cap[sink] - 6e-15).abs() < 1e-24);
        assert!((nets[0].bench.tree_fall.cap[sink] - 5e-15).abs() < 1e-24);
        assert!(load_nets(&cases[..1], &folder, &liberty.replace("0.004", "x")).is_err());
    }
}
