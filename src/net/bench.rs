// Solver bench: our transient solver against ngspice on the same RC trees

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

use rayon::prelude::*;

use crate::cells::Edge;
use crate::kit::KitHeader;
use crate::net::reduce::{HandCheck, HandFigure};
use crate::net::solver::{check_receivers, solve_loaded, with_receivers, Receiver};
use crate::net::tree::Tree;
use crate::net::{Levels, SinkTiming, Source};
use crate::spice::{parse_output, run_deck, JobOutput, Runner};
use crate::units::{FF, PS};
use crate::{bail, err, Result};

/// A Thevenin driver of the bench. Every ramp starts at `T0`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Driver {
    pub name: &'static str,
    pub rd: f64,
    pub dt: f64,
}

pub const T0: f64 = 20.0 * PS;

pub const DRIVERS: [Driver; 5] = [
    Driver { name: "rd300_dt10p", rd: 300.0, dt: 10.0 * PS },
    Driver { name: "rd300_dt300p", rd: 300.0, dt: 300.0 * PS },
    Driver { name: "rd3k_dt10p", rd: 3e3, dt: 10.0 * PS },
    Driver { name: "rd3k_dt300p", rd: 3e3, dt: 300.0 * PS },
    Driver { name: "rd3k_step", rd: 3e3, dt: 0.0 },
];

/// A delay or slew may be off by 1 % of the ngspice value, or 0.5 ps where
/// that is more
pub const RELATIVE: f64 = 0.01;
pub const FLOOR: f64 = 0.5 * PS;

/// Where ngspice outputs are kept, one file per deck text
pub const REFS: &str = "build/refs/solver";

/// Past the latest crossing that the Elmore bound allows, so the crossing
/// lies inside the run with time points after it
const RUN_MARGIN: f64 = 1.25;

const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

impl Driver {
    pub fn source(&self, edge: Edge, vdd: f64) -> Source {
        Source { t0: T0, dt: self.dt, rd: self.rd, edge, vdd }
    }
}

/// ngspice's word for the edge, also used in labels
fn sense(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

/// One ngspice deck holding many nets side by side, with what is needed
/// to read its output back
#[derive(Debug, Clone)]
pub struct Deck {
    pub name: String,
    pub text: String,
    pub run: f64,
    cases: Vec<DeckCase>,
}

#[derive(Debug, Clone)]
struct DeckCase {
    net: String,
    point: String,
    levels: Levels,
    sinks: Vec<String>,
    /// source time at deck time 0
    origin: f64,
    /// source time from which delays count
    zero: f64,
}

fn check_tree(tree: &Tree, receivers: &[Receiver]) -> Result<()> {
    let name = &tree.name;
    tree.check()?;
    check_receivers(tree, receivers)?;
    if !(with_receivers(tree, receivers, f64::max).total_cap() > 0.0) {
        bail!("{name}: the net has no capacitance to time");
    }
    if tree.sinks.is_empty() {
        bail!("{name}: the net has no sink");
    }
    Ok(())
}

/// Resistance from the source through `rd` to each node
fn path_resistance(tree: &Tree, rd: f64) -> Vec<f64> {
    let mut path = vec![rd; tree.len()];
    for i in 1..tree.len() {
        path[i] = path[tree.parent[i]] + tree.resistance[i];
    }
    path
}

/// Writes one deck with every case as its own copy of the net, each behind
/// its own source and `rd`. Nodes are named by case and index (`c3_17`),
/// because Magic's names hold `:` and `.` and ngspice folds case.
pub fn write_deck(driver: &Driver, cases: &[(&Tree, Edge)], header: &KitHeader) -> Result<Deck> {
    let plain: Vec<(&Tree, Edge, &[Receiver])> = cases.iter().map(|&(tree, edge)| (tree, edge, &[][..])).collect();
    write_loaded_deck(driver, &plain, header)
}

/// `write_deck` with receivers whose capacitance changes at the input
/// threshold. Each is written as its charge: a capacitor of `before` on the
/// node, and past the threshold a B source that puts the node's distance
/// beyond it on a capacitor of the difference, whose current an F source
/// draws from the node. Both are plain capacitors, which ngspice integrates
/// by their charge, so the change loses none. We don't use a capacitor of
/// `C = 'expression'`, because ngspice's input reader turns it into a
/// current of the expression times dv/dt, so the step in which the value
/// changes takes one value over its whole length.
pub fn write_loaded_deck(driver: &Driver, cases: &[(&Tree, Edge, &[Receiver])], header: &KitHeader) -> Result<Deck> {
    let rises = cases.iter().any(|&(_, edge, _)| edge == Edge::Rise);
    let falls = cases.iter().any(|&(_, edge, _)| edge == Edge::Fall);
    let name = match (rises, falls) {
        (true, false) => format!("solver {} rise", driver.name),
        (false, true) => format!("solver {} fall", driver.name),
        _ => format!("solver {}", driver.name),
    };
    let mut played = Vec::with_capacity(cases.len());
    for &(tree, edge, receivers) in cases {
        let source = driver.source(edge, header.nom_voltage);
        let levels = Levels::new(header, edge).map_err(|e| err!("{}: {e}", tree.name))?;
        played.push(Played { tree, source, zero: source.input_crossing(&levels), receivers });
    }
    write_sources(&name, &format!("ustrip solver bench: {name}"), &played, header)
}

/// One net of a deck behind its own source, with its receivers. Delays
/// count from `zero`, a time in the source's frame.
#[derive(Debug, Clone, Copy)]
pub struct Played<'a> {
    pub tree: &'a Tree,
    pub source: Source,
    pub zero: f64,
    pub receivers: &'a [Receiver],
}

/// Writes a deck of nets each behind its own source. The title line is
/// `title` and the number of nets.
pub fn write_sources(name: &str, title: &str, cases: &[Played], header: &KitHeader) -> Result<Deck> {
    if cases.is_empty() {
        bail!("{name}: the deck has no net");
    }
    let vdd = header.nom_voltage;
    let any_step = cases.iter().any(|case| case.source.dt == 0.0);

    let mut circuit = String::new();
    let mut initial = String::new();
    let mut saves = String::new();
    let mut measures = String::new();
    let mut points = BTreeSet::new();
    let mut deck_cases = Vec::with_capacity(cases.len());
    let mut run: f64 = 0.0;
    for (k, case) in cases.iter().enumerate() {
        let (tree, source, receivers) = (case.tree, case.source, case.receivers);
        let edge = source.edge;
        check_tree(tree, receivers)?;
        source.check().map_err(|e| err!("{}: {e}", tree.name))?;
        if !(source.vdd == vdd) {
            bail!("{}: a source of {} V in a deck of {vdd} V", tree.name, source.vdd);
        }
        let levels = Levels::new(header, edge).map_err(|e| err!("{}: {e}", tree.name))?;
        let step = source.dt == 0.0;
        let origin = if step { source.t0 } else { 0.0 };
        let node = |i: usize| format!("c{k}_{i}");

        let safe: String = tree.name.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect();
        let mut point = format!("{safe}_{}", sense(edge));
        if points.contains(&point) {
            point = format!("{point}_{k}");
        }
        if !points.insert(point.clone()) {
            bail!("{name}: two nets take the label {point}");
        }

        // Source and driver resistance. A step (dt of 0) is a DC source at
        // the final rail, with every node put at the first rail by .ic and the
        // transient run with uic. ngspice then skips the operating point, and
        // the net sees the whole swing at deck time 0 (source time t0) with no
        // rise time. ngspice 45 takes a PWL with two corners at one time, but
        // warns of non-increasing time points and leaves the value at that
        // corner to its breakpoint handling, so we don't use it. Alone on one
        // RC the step crossings came within 0.01 ps of the closed form. In a
        // deck with a slower net they came within 0.08 ps, because the time
        // points are spread for the longer run. A ramp in a deck that holds a
        // step starts from the same .ic, which its PWL holds until t0.
        let start = source.voltage(0.0);
        let end = source.voltage(f64::INFINITY);
        writeln!(circuit, "* {point}").unwrap();
        if step {
            writeln!(circuit, "v{k} c{k}_s 0 dc {end:e}").unwrap();
        } else {
            writeln!(circuit, "v{k} c{k}_s 0 pwl(0 {start:e} {:e} {start:e} {:e} {end:e})", source.t0, source.t0 + source.dt).unwrap();
        }
        writeln!(circuit, "r{k}_d c{k}_s {} {:e}", node(0), source.rd).unwrap();

        // The net
        for i in 1..tree.len() {
            writeln!(circuit, "r{k}_{i} {} {} {:e}", node(tree.parent[i]), node(i), tree.resistance[i]).unwrap();
        }
        for i in 0..tree.len() {
            if tree.cap[i] > 0.0 {
                writeln!(circuit, "c{k}_{i} {} 0 {:e}", node(i), tree.cap[i]).unwrap();
            }
        }

        // Receivers. The B source's node stays at 0 V until the threshold,
        // so a step deck's .ic needs no line for it.
        let threshold = levels.input * vdd;
        for receiver in receivers {
            let (i, before, after) = (receiver.node, receiver.before, receiver.after);
            writeln!(circuit, "* receiver: {before:e} F until {threshold:e} V, then {after:e} F").unwrap();
            if before > 0.0 {
                writeln!(circuit, "cr{k}_{i} {} 0 {before:e}", node(i)).unwrap();
            }
            if after != before {
                let beyond = if edge == Edge::Rise { "max" } else { "min" };
                let sign = if after > before { 1 } else { -1 };
                writeln!(circuit, "bk{k}_{i} k{k}_{i} 0 v={beyond}(v({})-{threshold:e},0)", node(i)).unwrap();
                writeln!(circuit, "ck{k}_{i} k{k}_{i} m{k}_{i} {:e}", (after - before).abs()).unwrap();
                writeln!(circuit, "vm{k}_{i} m{k}_{i} 0 0").unwrap();
                writeln!(circuit, "fk{k}_{i} {} 0 vm{k}_{i} {sign}", node(i)).unwrap();
            }
        }
        if any_step {
            for i in 0..tree.len() {
                writeln!(initial, ".ic v({})={start:e}", node(i)).unwrap();
            }
        }

        // Crossings of every sink
        let output = levels.output * vdd;
        let (first, second) = levels.slew_voltages(vdd);
        let nodes: Vec<String> = tree.sinks.iter().map(|&(_, s)| format!("v({})", node(s))).collect();
        writeln!(saves, "save {}", nodes.join(" ")).unwrap();
        writeln!(measures, "echo \"point = {point}\"").unwrap();
        for (j, voltage) in nodes.iter().enumerate() {
            for (what, level) in [("out", output), ("first", first), ("second", second)] {
                writeln!(measures, "meas tran m_{k}_{j}_{what} when {voltage}={level:e} {}=1", sense(edge)).unwrap();
                writeln!(measures, "echo \"s{j}_{what} = $&m_{k}_{j}_{what}\"").unwrap();
            }
        }

        // The impulse response of an RC tree is a density whose mean is the
        // Elmore delay, so by Markov's inequality a node passes a share p of
        // the swing within Elmore / (1 - p) of the ramp's end. Rd plus the
        // path resistance, times the total C, bounds every sink's Elmore delay.
        let path = path_resistance(tree, source.rd);
        let total = with_receivers(tree, receivers, f64::max).total_cap();
        let elmore = tree.sinks.iter().map(|&(_, s)| path[s]).fold(0.0, f64::max) * total;
        let reach = [levels.output, levels.slew_lower, levels.slew_upper]
            .iter()
            .map(|&share| if edge == Edge::Rise { share } else { 1.0 - share })
            .fold(0.0, f64::max);
        run = run.max(source.t0 + source.dt - origin + RUN_MARGIN * elmore / (1.0 - reach));

        deck_cases.push(DeckCase {
            net: tree.name.clone(),
            point,
            levels,
            sinks: tree.sinks.iter().map(|(sink, _)| sink.clone()).collect(),
            origin,
            zero: case.zero,
        });
    }

    let largest = run / 1000.0;
    let mut text = String::new();
    writeln!(text, "* {title}, {} nets side by side", cases.len()).unwrap();
    writeln!(text, ".options reltol=1e-6").unwrap();
    text.push_str(&circuit);
    text.push_str(&initial);
    writeln!(text, ".control").unwrap();
    text.push_str(&saves);
    writeln!(text, "tran {largest:e} {run:e} 0 {largest:e}{}", if any_step { " uic" } else { "" }).unwrap();
    text.push_str(&measures);
    writeln!(text, ".endc").unwrap();
    writeln!(text, ".end").unwrap();
    Ok(Deck { name: name.to_string(), text, run, cases: deck_cases })
}

impl Deck {
    /// Every case's sink timings, in the order the cases were given, from
    /// ngspice's standard output. A failed, missing or garbled crossing
    /// fails with its net's name.
    pub fn read(&self, stdout: &str) -> Result<Vec<Vec<SinkTiming>>> {
        let output = parse_output(stdout, &self.points()).map_err(|e| {
            let under = |case: &&DeckCase| [":", " "].iter().any(|after| e.0.starts_with(&format!("point {}{after}", case.point)));
            match self.cases.iter().find(under) {
                Some(case) => err!("{}: {}: {e}", self.name, case.net),
                None => err!("{}: {e}", self.name),
            }
        })?;
        self.read_output(&output)
    }

    /// Every case's sink timings from output that a runner has parsed
    pub fn read_output(&self, output: &JobOutput) -> Result<Vec<Vec<SinkTiming>>> {
        self.cases
            .iter()
            .map(|case| case.read(output).map_err(|e| err!("{}: {}: {e}", self.name, case.net)))
            .collect()
    }

    /// The labels that the deck prints its cases under
    pub fn points(&self) -> Vec<String> {
        self.cases.iter().map(|case| case.point.clone()).collect()
    }
}

impl DeckCase {
    fn read(&self, output: &JobOutput) -> Result<Vec<SinkTiming>> {
        let mut timings = Vec::with_capacity(self.sinks.len());
        for (j, sink) in self.sinks.iter().enumerate() {
            let time = |what: &str| -> Result<f64> { Ok(output.get(&self.point, &format!("s{j}_{what}"))? + self.origin) };
            let out = time("out")?;
            let first = time("first")?;
            let second = time("second")?;
            if !(second > first) {
                bail!("sink {sink} passes its slew thresholds at {first} s and {second} s, out of order");
            }
            timings.push(SinkTiming { sink: sink.clone(), delay: out - self.zero, slew: (second - first) * self.levels.derate });
        }
        Ok(timings)
    }
}

/// Driver of the switched-load hand check
const SWITCHED_DRIVER: Driver = Driver { name: "rd1k_dt50p", rd: 1e3, dt: 50.0 * PS };

/// (before, after) of the receiver, one way round and the other
const SWITCHED_LOADS: [(f64, f64); 2] = [(10e-15, 20e-15), (20e-15, 10e-15)];

/// A line of ten sections, 2 kohm and 100 fF in all, whose far end is the
/// receiver's node
fn switched_line(before: f64, after: f64) -> Tree {
    let sections: usize = 10;
    Tree {
        name: format!("line_{:.0}f_{:.0}f", before / FF, after / FF),
        names: (0..=sections).map(|i| format!("n{i}")).collect(),
        parent: (0..=sections).map(|i| i.saturating_sub(1)).collect(),
        resistance: (0..=sections).map(|i| if i == 0 { 0.0 } else { 2e3 / sections as f64 }).collect(),
        cap: (0..=sections).map(|i| if i == 0 { 0.0 } else { 100.0 * FF / sections as f64 }).collect(),
        sinks: vec![("load".into(), sections)],
    }
}

/// Our solver with a receiver that changes capacitance at its threshold,
/// against ngspice driving the same line with the same charge, both edges
/// and both ways round, on the solver bench's bound
pub fn switched_load_check(header: &KitHeader, runner: &Runner) -> Result<HandCheck> {
    let lines: Vec<(Tree, [Receiver; 1])> =
        SWITCHED_LOADS.iter().map(|&(before, after)| (switched_line(before, after), [Receiver { node: 10, before, after }])).collect();
    let mut cases = Vec::new();
    for (tree, receivers) in &lines {
        for edge in EDGES {
            cases.push((tree, edge, &receivers[..]));
        }
    }
    let deck = write_loaded_deck(&SWITCHED_DRIVER, &cases, header)?;
    let (stdout, _) = simulate(runner, &[&deck]).remove(0)?;
    let references = deck.read(&stdout)?;

    let mut figures = Vec::new();
    for (&(tree, edge, receivers), reference) in cases.iter().zip(&references) {
        let source = SWITCHED_DRIVER.source(edge, header.nom_voltage);
        let ours = solve_loaded(tree, &source, &Levels::new(header, edge)?, receivers)?;
        for (quantity, computed, simulated) in [("delay", ours.sinks[0].delay, reference[0].delay), ("slew", ours.sinks[0].slew, reference[0].slew)] {
            figures.push(switched_figure(&format!("{} {} {quantity}", tree.name, sense(edge)), computed, simulated));
        }
    }
    Ok(HandCheck::new("switched receiver against ngspice", figures))
}

/// One figure of the switched-load check, whose error is a share of the
/// solver bench's bound
fn switched_figure(name: &str, ours: f64, ngspice: f64) -> HandFigure {
    HandFigure::new(name, "s", ours, ngspice, (RELATIVE * ngspice.abs()).max(FLOOR), 1.0)
}

/// 64-bit FNV-1a, which names a deck's cached output. std's hashers may
/// change between Rust releases, which would orphan the cache.
pub fn fnv1a(text: &str) -> u64 {
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in text.bytes() {
        hash ^= u64::from(byte);
        hash = hash.wrapping_mul(0x0000_0100_0000_01b3);
    }
    hash
}

fn cache_path(refs: &Path, deck: &Deck) -> PathBuf {
    refs.join(format!("{:016x}.out", fnv1a(&deck.text)))
}

/// The deck's timings from a kept output, or None where there is none or it
/// doesn't read
fn cached(refs: &Path, deck: &Deck) -> Option<Vec<Vec<SinkTiming>>> {
    let text = std::fs::read_to_string(cache_path(refs, deck)).ok()?;
    deck.read(&text).ok()
}

fn keep(refs: &Path, deck: &Deck, stdout: &str) -> Result<()> {
    std::fs::create_dir_all(refs).map_err(|e| err!("can't make {}: {e}", refs.display()))?;
    let path = cache_path(refs, deck);
    let partial = path.with_extension("part");
    std::fs::write(&partial, stdout).map_err(|e| err!("can't write {}: {e}", partial.display()))?;
    std::fs::rename(&partial, &path).map_err(|e| err!("can't write {}: {e}", path.display()))?;
    Ok(())
}

/// Runs every deck in its own ngspice process with one thread, on the
/// runner's workers, each in its own folder. Gives the standard output and
/// the seconds each run took.
fn simulate(runner: &Runner, decks: &[&Deck]) -> Vec<Result<(String, f64)>> {
    let pool = match rayon::ThreadPoolBuilder::new().num_threads(runner.workers).build() {
        Ok(pool) => pool,
        Err(e) => return decks.iter().map(|_| Err(err!("no worker pool: {e}"))).collect(),
    };
    pool.install(|| {
        decks
            .par_iter()
            .map(|deck| {
                let worker = rayon::current_thread_index().unwrap_or(0);
                let result = simulate_one(runner, deck, worker).map_err(|e| err!("{}: {e}", deck.name));
                if !runner.quiet {
                    match &result {
                        Ok((_, seconds)) => eprintln!("ngspice {} ({} nets, {seconds:.1} s)", deck.name, deck.cases.len()),
                        Err(_) => eprintln!("ngspice {} FAILED", deck.name),
                    }
                }
                result
            })
            .collect()
    })
}

fn simulate_one(runner: &Runner, deck: &Deck, worker: usize) -> Result<(String, f64)> {
    let started = Instant::now();
    let stdout = run_deck(&runner.ngspice, &runner.run_root.join(format!("worker{worker}")), &deck.text)?;
    Ok((stdout, started.elapsed().as_secs_f64()))
}

/// The error of a predicted value as a share of the allowed error, so 1.0
/// is exactly at the bound
pub fn error_figure(predicted: f64, reference: f64) -> f64 {
    (predicted - reference).abs() / (RELATIVE * reference.abs()).max(FLOOR)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Quantity {
    Delay,
    Slew,
}

impl Quantity {
    pub fn name(self) -> &'static str {
        match self {
            Quantity::Delay => "delay",
            Quantity::Slew => "slew",
        }
    }
}

/// One sink of one net, edge and driver, as ngspice and the prediction
/// time it
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub net: String,
    pub edge: Edge,
    pub driver: &'static str,
    pub reference: SinkTiming,
    pub predicted: SinkTiming,
}

impl Comparison {
    /// (reference, predicted)
    pub fn values(&self, quantity: Quantity) -> (f64, f64) {
        match quantity {
            Quantity::Delay => (self.reference.delay, self.predicted.delay),
            Quantity::Slew => (self.reference.slew, self.predicted.slew),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub net: String,
    pub sink: String,
    pub edge: Edge,
    pub driver: &'static str,
    pub quantity: Quantity,
    pub reference: f64,
    pub predicted: f64,
    pub figure: f64,
}

/// The largest error figure over every comparison, delay and slew. A figure
/// that can't be formed fails with its case.
pub fn worst(comparisons: &[Comparison]) -> Result<Worst> {
    let mut worst: Option<Worst> = None;
    for comparison in comparisons {
        for quantity in [Quantity::Delay, Quantity::Slew] {
            let (reference, predicted) = comparison.values(quantity);
            let figure = error_figure(predicted, reference);
            if !figure.is_finite() {
                bail!(
                    "{} {} {}: sink {}: a {} of {predicted} s against ngspice's {reference} s can't be judged",
                    comparison.net,
                    sense(comparison.edge),
                    comparison.driver,
                    comparison.reference.sink,
                    quantity.name()
                );
            }
            if worst.as_ref().is_none_or(|w| figure > w.figure) {
                worst = Some(Worst {
                    net: comparison.net.clone(),
                    sink: comparison.reference.sink.clone(),
                    edge: comparison.edge,
                    driver: comparison.driver,
                    quantity,
                    reference,
                    predicted,
                    figure,
                });
            }
        }
    }
    worst.ok_or_else(|| err!("the solver bench compared nothing"))
}

/// Pairs a case's predicted sinks with ngspice's, which must be the same
/// sinks in the same order
pub fn compare(net: &str, edge: Edge, driver: &'static str, reference: &[SinkTiming], predicted: &[SinkTiming]) -> Result<Vec<Comparison>> {
    let names = |timings: &[SinkTiming]| timings.iter().map(|t| t.sink.clone()).collect::<Vec<_>>();
    if names(reference) != names(predicted) {
        bail!("{net} {} {driver}: the prediction gives sinks {:?}, ngspice {:?}", sense(edge), names(predicted), names(reference));
    }
    Ok(reference
        .iter()
        .zip(predicted)
        .map(|(r, p)| Comparison { net: net.to_string(), edge, driver, reference: r.clone(), predicted: p.clone() })
        .collect())
}

/// A net of the bench with its tree for each edge; the two differ only in
/// the receivers' pin loads
#[derive(Debug, Clone)]
pub struct BenchNet {
    pub name: String,
    pub tree_rise: Tree,
    pub tree_fall: Tree,
}

impl BenchNet {
    pub fn tree(&self, edge: Edge) -> &Tree {
        match edge {
            Edge::Rise => &self.tree_rise,
            Edge::Fall => &self.tree_fall,
        }
    }
}

/// `ngspice_seconds` and `predict_seconds` add up the time of each single
/// threaded run or call, so the two compare directly. Decks taken from the
/// cache add nothing to `ngspice_seconds`.
#[derive(Debug, Clone)]
pub struct BenchResult {
    pub comparisons: Vec<Comparison>,
    pub worst: Worst,
    pub figure: f64,
    pub ngspice_seconds: f64,
    pub predict_seconds: f64,
    pub decks_run: usize,
    pub decks_reused: usize,
}

/// Runs the bench with the reference outputs kept in `build/refs/solver`
pub fn run_bench(
    cases: &[BenchNet],
    header: &KitHeader,
    runner: &Runner,
    predict: impl Fn(&Tree, &Source, &Levels) -> Result<Vec<SinkTiming>> + Sync,
) -> Result<BenchResult> {
    run_bench_in(Path::new(REFS), cases, header, runner, predict)
}

/// One deck per driver and edge holds every net. A deck whose text was run
/// before is read from `refs` rather than simulated again.
///
/// We split the edges because a deck of both took about three times as long
/// as a deck of one (54 ladders of 300 nodes, 15 to 22 s against 4 to 7 s on
/// one core), and ten decks share two workers more evenly than five.
pub fn run_bench_in(
    refs: &Path,
    cases: &[BenchNet],
    header: &KitHeader,
    runner: &Runner,
    predict: impl Fn(&Tree, &Source, &Levels) -> Result<Vec<SinkTiming>> + Sync,
) -> Result<BenchResult> {
    if cases.is_empty() {
        bail!("the solver bench has no net");
    }
    let mut decks = Vec::with_capacity(DRIVERS.len() * EDGES.len());
    for driver in &DRIVERS {
        for edge in EDGES {
            let list: Vec<(&Tree, Edge)> = cases.iter().map(|case| (case.tree(edge), edge)).collect();
            decks.push((driver, edge, write_deck(driver, &list, header)?));
        }
    }

    // References, from the cache where the kept output still reads
    let mut references: Vec<Option<Vec<Vec<SinkTiming>>>> = decks.iter().map(|(_, _, deck)| cached(refs, deck)).collect();
    let missing: Vec<usize> = (0..decks.len()).filter(|&d| references[d].is_none()).collect();
    let outputs = simulate(runner, &missing.iter().map(|&d| &decks[d].2).collect::<Vec<_>>());
    let mut ngspice_seconds = 0.0;
    let mut failures = Vec::new();
    for (&d, output) in missing.iter().zip(outputs) {
        let deck = &decks[d].2;
        let read = output.and_then(|(stdout, seconds)| {
            ngspice_seconds += seconds;
            let timings = deck.read(&stdout)?;
            keep(refs, deck, &stdout)?;
            Ok(timings)
        });
        match read {
            Ok(timings) => references[d] = Some(timings),
            Err(e) => failures.push(e.0),
        }
    }
    if !failures.is_empty() {
        bail!("{}", failures.join("\n"));
    }

    // Predictions
    let vdd = header.nom_voltage;
    let levels = [Levels::new(header, Edge::Rise)?, Levels::new(header, Edge::Fall)?];
    let jobs: Vec<(usize, usize)> = (0..decks.len()).flat_map(|d| (0..cases.len()).map(move |c| (d, c))).collect();
    let pool = rayon::ThreadPoolBuilder::new().num_threads(runner.workers).build().map_err(|e| err!("no worker pool: {e}"))?;
    let predictions: Vec<Result<(Vec<SinkTiming>, f64)>> = pool.install(|| {
        jobs.par_iter()
            .map(|&(d, c)| {
                let (driver, edge, _) = &decks[d];
                let source = driver.source(*edge, vdd);
                let levels = &levels[if *edge == Edge::Rise { 0 } else { 1 }];
                let started = Instant::now();
                let timings = predict(cases[c].tree(*edge), &source, levels)
                    .map_err(|e| err!("{} {} {}: {e}", cases[c].name, sense(*edge), driver.name))?;
                Ok((timings, started.elapsed().as_secs_f64()))
            })
            .collect()
    });

    // Comparisons
    let mut comparisons = Vec::new();
    let mut predict_seconds = 0.0;
    for (&(d, c), prediction) in jobs.iter().zip(predictions) {
        let (predicted, seconds) = prediction?;
        predict_seconds += seconds;
        let (driver, edge, _) = &decks[d];
        let reference = &references[d].as_ref().expect("every deck read above")[c];
        comparisons.extend(compare(&cases[c].name, *edge, driver.name, reference, &predicted)?);
    }
    let worst = worst(&comparisons)?;
    Ok(BenchResult {
        figure: worst.figure,
        comparisons,
        worst,
        ngspice_seconds,
        predict_seconds,
        decks_run: missing.len(),
        decks_reused: decks.len() - missing.len(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::test_header;
    use crate::units::FF;

    fn one_rc(name: &str, ohm: f64, farad: f64) -> Tree {
        Tree::single_rc(name, ohm, farad)
    }

    /// Share of the swing at the far end of one RC of time constant `tau`
    fn share(source: &Source, tau: f64, t: f64) -> f64 {
        let u = t - source.t0;
        if u <= 0.0 {
            0.0
        } else if source.dt == 0.0 {
            1.0 - (-u / tau).exp()
        } else if u <= source.dt {
            (u - tau * (1.0 - (-u / tau).exp())) / source.dt
        } else {
            1.0 - tau / source.dt * ((-(u - source.dt) / tau).exp() - (-u / tau).exp())
        }
    }

    fn crossing(source: &Source, tau: f64, target: f64) -> f64 {
        let (mut low, mut high) = (source.t0, source.t0 + source.dt + 100.0 * tau);
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if share(source, tau, middle) < target {
                low = middle;
            } else {
                high = middle;
            }
        }
        0.5 * (low + high)
    }

    /// Closed form of one RC behind the source, standing in for the solver
    fn closed_form(tree: &Tree, source: &Source, levels: &Levels) -> Result<Vec<SinkTiming>> {
        if tree.len() != 2 || tree.cap[0] != 0.0 {
            bail!("{}: the closed form takes one RC", tree.name);
        }
        let tau = (source.rd + tree.resistance[1]) * tree.cap[1];
        let at = |level: f64| crossing(source, tau, if source.edge == Edge::Rise { level } else { 1.0 - level });
        let (first, second) = levels.slew_voltages(1.0);
        Ok(vec![SinkTiming {
            sink: tree.sinks[0].0.clone(),
            delay: at(levels.output) - source.input_crossing(levels),
            slew: (at(second) - at(first)) * levels.derate,
        }])
    }

    fn scratch(name: &str) -> PathBuf {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs").join(name);
        let _ = std::fs::remove_dir_all(&path);
        path
    }

    fn runner(folder: &Path, workers: usize) -> Runner {
        let mut runner = Runner::new(&folder.join("runs"));
        runner.workers = workers;
        runner.quiet = true;
        runner
    }

    fn timing(sink: &str, delay: f64, slew: f64) -> SinkTiming {
        SinkTiming { sink: sink.into(), delay, slew }
    }

    fn comparison(net: &str, reference: (f64, f64), predicted: (f64, f64)) -> Comparison {
        Comparison {
            net: net.into(),
            edge: Edge::Rise,
            driver: DRIVERS[0].name,
            reference: timing("load", reference.0, reference.1),
            predicted: timing("load", predicted.0, predicted.1),
        }
    }

    #[test]
    fn fnv1a_gives_the_published_values() {
        assert_eq!(fnv1a(""), 0xcbf2_9ce4_8422_2325);
        assert_eq!(fnv1a("a"), 0xaf63_dc4c_8601_ec8c);
        assert_eq!(fnv1a("foobar"), 0x8594_4171_f739_67e8);
    }

    #[test]
    fn a_ramp_deck_holds_every_net_under_safe_names() {
        let header = test_header("tt");
        let near = one_rc("w1:met1.a", 200.0, 20.0 * FF);
        let far = one_rc("w2/met2", 1e3, 200.0 * FF);
        let driver = &DRIVERS[3];
        let deck = write_deck(driver, &[(&near, Edge::Rise), (&far, Edge::Rise)], &header).unwrap();
        let text = &deck.text;
        assert!(text.starts_with("* ustrip solver bench: solver rd3k_dt300p rise, 2 nets"), "{text}");
        assert!(!text.contains("w1:met1.a") && !text.contains("w2/met2"));
        assert!(text.contains("echo \"point = w1_met1_a_rise\"") && text.contains("echo \"point = w2_met2_rise\""));
        assert!(text.contains(".options reltol=1e-6\n"));
        let ramp = format!("v1 c1_s 0 pwl(0 0e0 {:e} 0e0 {:e} 1.8e0)\n", T0, T0 + driver.dt);
        assert!(text.contains(&ramp), "{text}");
        assert!(text.contains("r1_d c1_s c1_0 3e3\nr1_1 c1_0 c1_1 1e3\n"));
        assert!(text.contains(&format!("c1_1 c1_1 0 {:e}\n", 200.0 * FF)));
        assert!(!text.contains("c1_0 c1_0"), "a node without capacitance gets no capacitor");
        assert!(text.contains(&format!("\ntran {:e} {:e} 0 {:e}\n", deck.run / 1000.0, deck.run, deck.run / 1000.0)));
        assert!(!text.contains("uic") && !text.contains(".ic"));
        assert_eq!(text.matches("meas tran").count(), 6);
        let lower = format!("meas tran m_1_0_first when v(c1_1)={:e} rise=1\necho \"s0_first = $&m_1_0_first\"\n", 0.2 * 1.8);
        assert!(text.contains(&lower), "{text}");

        // The slower net sets the run, past its 80 % crossing
        let tau = (3e3 + 1e3) * 200.0 * FF;
        assert!(deck.run > T0 + driver.dt + tau * 5f64.ln());
        let alone = write_deck(driver, &[(&near, Edge::Rise)], &header).unwrap();
        assert!(alone.run < deck.run);
    }

    #[test]
    fn a_step_deck_starts_every_node_at_the_first_rail() {
        let header = test_header("tt");
        let net = one_rc("w", 200.0, 20.0 * FF);
        let deck = write_deck(&DRIVERS[4], &[(&net, Edge::Fall), (&net, Edge::Rise), (&net, Edge::Rise)], &header).unwrap();
        let text = &deck.text;
        assert!(text.starts_with("* ustrip solver bench: solver rd3k_step, 3 nets"));
        assert!(!text.contains("pwl"));
        assert!(text.contains("v0 c0_s 0 dc 0e0\n") && text.contains("v1 c1_s 0 dc 1.8e0\n"));
        assert!(text.contains(".ic v(c0_0)=1.8e0\n.ic v(c0_1)=1.8e0\n.ic v(c1_0)=0e0\n"));
        assert!(text.contains(" uic\n"));
        assert!(text.contains("when v(c0_1)=9e-1 fall=1"));
        for point in ["w_fall", "w_rise", "w_rise_2"] {
            assert!(text.contains(&format!("echo \"point = {point}\"\n")), "{point}");
        }
    }

    #[test]
    fn a_net_that_cannot_be_simulated_fails_with_its_name() {
        let header = test_header("tt");
        let bare = one_rc("bare", 200.0, 0.0);
        assert!(write_deck(&DRIVERS[0], &[(&bare, Edge::Rise)], &header).unwrap_err().0.starts_with("bare: the net has no capacitance"));
        let open = one_rc("open", f64::NAN, 1.0 * FF);
        assert!(write_deck(&DRIVERS[0], &[(&open, Edge::Rise)], &header).unwrap_err().0.starts_with("open: the resistor"));
        let mut lost = one_rc("lost", 200.0, 1.0 * FF);
        lost.sinks[0].1 = 5;
        assert!(write_deck(&DRIVERS[0], &[(&lost, Edge::Rise)], &header).unwrap_err().0.starts_with("lost: sink load"));
        assert!(write_deck(&DRIVERS[0], &[], &header).is_err());
    }

    #[test]
    fn crossings_read_back_as_delay_and_derated_slew() {
        let mut header = test_header("tt");
        header.slew_derate = 0.5;
        let net = one_rc("net:a", 200.0, 20.0 * FF);
        let ramp = write_deck(&DRIVERS[1], &[(&net, Edge::Rise)], &header).unwrap();
        let stdout = "point = net_a_rise\nm_0_0_out = 2e-10\ns0_out = 2.0e-10\ns0_first = 1.0e-10\ns0_second = 3.0e-10\n";
        let read = ramp.read(stdout).unwrap();
        assert_eq!(read.len(), 1);
        assert_eq!(read[0][0].sink, "load");
        assert!((read[0][0].delay - (200e-12 - (T0 + 150e-12))).abs() < 1e-18);
        assert!((read[0][0].slew - 100e-12).abs() < 1e-18);

        // A step deck's time starts at t0, where the step is
        let step = write_deck(&DRIVERS[4], &[(&net, Edge::Fall)], &header).unwrap();
        let read = step.read("point = net_a_fall\ns0_out = 1e-10\ns0_first = 0.5e-10\ns0_second = 2.5e-10\n").unwrap();
        assert!((read[0][0].delay - 1e-10).abs() < 1e-18);
        assert!((read[0][0].slew - 1e-10).abs() < 1e-18);
    }

    #[test]
    fn a_missing_or_garbled_crossing_fails_the_net_by_name() {
        let header = test_header("tt");
        let net = one_rc("net:a", 200.0, 20.0 * FF);
        let other = one_rc("net:b", 200.0, 30.0 * FF);
        let deck = write_deck(&DRIVERS[1], &[(&other, Edge::Rise), (&net, Edge::Rise)], &header).unwrap();
        let good_b = "point = net_b_rise\ns0_out = 2e-10\ns0_first = 1e-10\ns0_second = 3e-10\n";
        let outputs = [
            "point = net_a_rise\ns0_out = 2e-10\ns0_first = 1e-10\n",
            "point = net_a_rise\ns0_out = 2e-10\ns0_first = NaN\ns0_second = 3e-10\n",
            "point = net_a_rise\ns0_out = 2e-10\ns0_first = 1.0e-1o\ns0_second = 3e-10\n",
            "point = net_a_rise\n meas tran m_1_0_out when v(c1_1)=9e-1 rise=1 failed!\ns0_out = \n",
            "point = net_a_rise\ns0_out = 2e-10\ns0_first = 3e-10\ns0_second = 1e-10\n",
            "",
        ];
        for tail in outputs {
            let error = deck.read(&format!("{good_b}{tail}")).unwrap_err().0;
            assert!(error.starts_with("solver rd300_dt300p rise: net:a: "), "{error}");
        }
        assert!(deck.read(&format!("{good_b}{}", "point = net_a_rise\ns0_out = 2e-10\ns0_first = 1e-10\ns0_second = 3e-10\n")).is_ok());
    }

    #[test]
    fn the_figure_passes_just_inside_the_bound_and_fails_just_past_it() {
        // 1 % of a 100 ps delay
        assert!(error_figure(101.01 * PS, 100.0 * PS) > 1.0);
        assert!(error_figure(98.99 * PS, 100.0 * PS) > 1.0);
        assert!(error_figure(100.99 * PS, 100.0 * PS) <= 1.0);
        // 0.5 ps on a 20 ps delay, where 1 % is less
        assert!(error_figure(20.51 * PS, 20.0 * PS) > 1.0);
        assert!(error_figure(20.49 * PS, 20.0 * PS) <= 1.0);

        let past = worst(&[comparison("past", (20.0 * PS, 30.0 * PS), (20.0 * PS, 30.51 * PS))]).unwrap();
        assert!(past.figure > 1.0);
        assert_eq!(past.quantity, Quantity::Slew);
        let inside = worst(&[comparison("inside", (20.0 * PS, 30.0 * PS), (20.49 * PS, 30.0 * PS))]).unwrap();
        assert!(inside.figure <= 1.0);
        assert_eq!(inside.quantity, Quantity::Delay);
    }

    #[test]
    fn worst_takes_the_larger_error_in_either_order() {
        // figures 0.3 and 0.7 for a, 0.9 and 0.1 for b
        let a = comparison("a", (100.0 * PS, 100.0 * PS), (100.3 * PS, 100.7 * PS));
        let b = comparison("b", (100.0 * PS, 100.0 * PS), (99.1 * PS, 100.1 * PS));
        for list in [[a.clone(), b.clone()], [b.clone(), a.clone()]] {
            let found = worst(&list).unwrap();
            assert_eq!((found.net.as_str(), found.quantity), ("b", Quantity::Delay));
            assert!((found.figure - 0.9).abs() < 1e-9);
            assert_eq!(found.reference, 100.0 * PS);
            assert_eq!(found.driver, DRIVERS[0].name);
        }
        let found = worst(&[a]).unwrap();
        assert_eq!(found.quantity, Quantity::Slew);
        let swapped = comparison("a", (100.0 * PS, 100.0 * PS), (100.7 * PS, 100.3 * PS));
        assert_eq!(worst(&[swapped]).unwrap().quantity, Quantity::Delay);
    }

    #[test]
    fn an_unjudgeable_or_mismatched_prediction_fails_with_its_net() {
        let garbled = comparison("garbled", (100.0 * PS, 100.0 * PS), (f64::NAN, 100.0 * PS));
        let fine = comparison("fine", (100.0 * PS, 100.0 * PS), (100.0 * PS, 100.0 * PS));
        assert!(worst(&[fine.clone(), garbled.clone()]).unwrap_err().0.starts_with("garbled rise rd300_dt10p: sink load: a delay"));
        assert!(worst(&[garbled, fine]).is_err());
        assert!(worst(&[]).is_err());

        let reference = [timing("x", 1e-11, 1e-11), timing("y", 1e-11, 1e-11)];
        let swapped = [timing("y", 1e-11, 1e-11), timing("x", 1e-11, 1e-11)];
        assert!(compare("n1", Edge::Fall, "rd3k_step", &reference, &swapped).unwrap_err().0.starts_with("n1 fall rd3k_step:"));
        assert!(compare("n1", Edge::Fall, "rd3k_step", &reference, &reference[..1]).is_err());
        assert_eq!(compare("n1", Edge::Fall, "rd3k_step", &reference, &reference).unwrap().len(), 2);
    }

    /// When a step behind `r` reaches a share `share` of its swing, into
    /// `c1` until the share `switch` and `c2` beyond it
    fn switched_step_crossing(share: f64, switch: f64, r: f64, c1: f64, c2: f64) -> f64 {
        if share <= switch {
            -r * c1 * (1.0 - share).ln()
        } else {
            -r * c1 * (1.0 - switch).ln() + r * c2 * ((1.0 - switch) / (1.0 - share)).ln()
        }
    }

    #[test]
    fn a_loaded_deck_writes_each_receiver_as_its_charge() {
        let header = test_header("tt");
        let net = one_rc("w", 200.0, 2.0 * FF);
        let up = [Receiver { node: 1, before: 1e-15, after: 3e-15 }];
        let down = [Receiver { node: 1, before: 3e-15, after: 1e-15 }];
        let flat = [Receiver { node: 1, before: 2e-15, after: 2e-15 }];
        let empty = [Receiver { node: 1, before: 0.0, after: 2e-15 }];
        let cases = [(&net, Edge::Rise, &up[..]), (&net, Edge::Fall, &down[..]), (&net, Edge::Rise, &flat[..]), (&net, Edge::Fall, &empty[..])];
        let text = write_loaded_deck(&DRIVERS[1], &cases, &header).unwrap().text;
        let difference = format!("{:e}", 3e-15 - 1e-15);
        let rising = format!("cr0_1 c0_1 0 1e-15\nbk0_1 k0_1 0 v=max(v(c0_1)-9e-1,0)\nck0_1 k0_1 m0_1 {difference}\nvm0_1 m0_1 0 0\nfk0_1 c0_1 0 vm0_1 1\n");
        let falling = format!("cr1_1 c1_1 0 3e-15\nbk1_1 k1_1 0 v=min(v(c1_1)-9e-1,0)\nck1_1 k1_1 m1_1 {difference}\nvm1_1 m1_1 0 0\nfk1_1 c1_1 0 vm1_1 -1\n");
        assert!(text.contains(&rising) && text.contains(&falling), "{text}");
        assert!(text.contains("cr2_1 c2_1 0 2e-15\n* w_fall_3") && !text.contains("bk2_1"), "{text}");
        assert!(!text.contains("cr3_1") && text.contains("fk3_1 c3_1 0 vm3_1 1\n"), "{text}");

        // no receiver leaves the deck as it was
        let plain = [(&net, Edge::Rise, &[][..])];
        assert_eq!(write_loaded_deck(&DRIVERS[1], &plain, &header).unwrap().text, write_deck(&DRIVERS[1], &[(&net, Edge::Rise)], &header).unwrap().text);

        // the heavier side of a receiver sets the run
        let light = write_loaded_deck(&DRIVERS[1], &[(&net, Edge::Rise, &[Receiver { node: 1, before: 1e-15, after: 1e-15 }][..])], &header).unwrap();
        let heavy = write_loaded_deck(&DRIVERS[1], &[(&net, Edge::Rise, &up[..])], &header).unwrap();
        assert!(heavy.run > light.run);
    }

    #[test]
    fn a_deck_with_a_garbled_receiver_fails_with_its_net() {
        let header = test_header("tt");
        let net = one_rc("w", 200.0, 0.0);
        let deck = |receivers: &[Receiver]| write_loaded_deck(&DRIVERS[0], &[(&net, Edge::Rise, receivers)], &header);
        assert!(deck(&[Receiver { node: 2, before: 1e-15, after: 1e-15 }]).unwrap_err().0.starts_with("w: a receiver on node 2 lies outside"));
        assert!(deck(&[Receiver { node: 1, before: -1e-15, after: 1e-15 }]).unwrap_err().0.starts_with("w: the receiver on node load takes"));
        assert!(deck(&[Receiver { node: 1, before: 0.0, after: 0.0 }]).unwrap_err().0.starts_with("w: the net has no capacitance"));
        assert!(deck(&[Receiver { node: 1, before: 0.0, after: 1e-15 }]).is_ok());
    }

    #[test]
    fn a_switched_capacitor_deck_follows_the_closed_form() {
        // One R and a receiver behind a step, switching at 40 % of the swing,
        // so before the delay crossing on a rising edge and after it on a
        // falling one. Every crossing came within 0.7 fs of the closed form.
        let mut header = test_header("tt");
        header.thresholds.input_rise = 40.0;
        header.thresholds.input_fall = 40.0;
        let folder = scratch("solver-bench-switched");
        let runner = runner(&folder, 1);
        let driver = Driver { name: "rd2k_step", rd: 2e3, dt: 0.0 };
        let net = one_rc("one", 1e-3, 0.0);
        let loads = [[Receiver { node: 1, before: 10e-15, after: 30e-15 }], [Receiver { node: 1, before: 30e-15, after: 10e-15 }]];
        let cases: Vec<(&Tree, Edge, &[Receiver])> = loads.iter().flat_map(|load| [(&net, Edge::Rise, &load[..]), (&net, Edge::Fall, &load[..])]).collect();
        let deck = write_loaded_deck(&driver, &cases, &header).unwrap();
        let (stdout, _) = simulate(&runner, &[&deck]).remove(0).unwrap();
        for (timings, &(_, edge, receivers)) in deck.read(&stdout).unwrap().iter().zip(&cases) {
            let (r, c1, c2) = (driver.rd + 1e-3, receivers[0].before, receivers[0].after);
            let progress = |level: f64| if edge == Edge::Rise { level } else { 1.0 - level };
            let at = |level: f64| switched_step_crossing(progress(level), progress(0.4), r, c1, c2);
            let (delay, slew) = (at(0.5), (at(0.8) - at(0.2)).abs());
            let label = format!("{edge:?} {c1:e} then {c2:e}");
            assert!((timings[0].delay - delay).abs() < 0.01 * PS, "{label}: delay {:e} against {delay:e}", timings[0].delay);
            assert!((timings[0].slew - slew).abs() < 0.01 * PS, "{label}: slew {:e} against {slew:e}", timings[0].slew);
        }
    }

    #[test]
    fn the_switched_load_check_passes_on_both_edges() {
        let folder = scratch("solver-bench-switched-check");
        let check = switched_load_check(&test_header("tt"), &runner(&folder, 1)).unwrap();
        assert_eq!(check.figures.len(), 8);
        assert!(check.passed, "{}", check.report());
        assert!(check.figures[0].name.starts_with("line_10f_20f rise"));
        assert!(check.figures.iter().all(|f| f.error().abs() < 0.1), "{}", check.report());
    }

    #[test]
    fn a_switched_figure_passes_inside_the_bench_bound_and_fails_past_it() {
        // 1 % of 177 ps, and 0.5 ps on 20 ps
        assert!(switched_figure("d", 178.76 * PS, 177.0 * PS).passed);
        assert!(!switched_figure("d", 178.78 * PS, 177.0 * PS).passed);
        assert!(!switched_figure("d", 175.22 * PS, 177.0 * PS).passed);
        assert!(switched_figure("s", 20.49 * PS, 20.0 * PS).passed);
        assert!(!switched_figure("s", 20.51 * PS, 20.0 * PS).passed);
        assert!(!switched_figure("s", 20.0 * PS, f64::NAN).passed);
        assert!(!switched_figure("s", f64::NAN, 20.0 * PS).passed);
    }

    #[test]
    fn a_step_deck_with_both_edges_matches_the_closed_form() {
        let header = test_header("tt");
        let folder = scratch("solver-bench-step");
        let runner = runner(&folder, 1);
        let fast = one_rc("fast", 200.0, 1.0 * FF);
        let slow = one_rc("slow", 1e3, 300.0 * FF);
        let driver = &DRIVERS[4];
        let cases = [(&fast, Edge::Rise), (&fast, Edge::Fall), (&slow, Edge::Rise), (&slow, Edge::Fall)];
        let deck = write_deck(driver, &cases, &header).unwrap();
        let (stdout, _) = simulate(&runner, &[&deck]).remove(0).unwrap();
        let read = deck.read(&stdout).unwrap();
        for (timings, &(tree, edge)) in read.iter().zip(&cases) {
            let levels = Levels::new(&header, edge).unwrap();
            let exact = closed_form(tree, &driver.source(edge, header.nom_voltage), &levels).unwrap();
            let delay = (timings[0].delay - exact[0].delay).abs();
            let slew = (timings[0].slew - exact[0].slew).abs();
            assert!(delay < 0.02 * PS && slew < 0.02 * PS, "{} {edge:?}: delay off by {delay:e} s, slew by {slew:e} s", tree.name);
        }
    }

    #[test]
    fn a_step_beside_a_ramp_matches_the_closed_form_from_each_zero() {
        let header = test_header("tt");
        let folder = scratch("solver-bench-mixed");
        let runner = runner(&folder, 1);
        let fast = one_rc("fast", 200.0, 1.0 * FF);
        let slow = one_rc("slow", 1e3, 300.0 * FF);
        let step = Source { t0: 5.0 * PS, dt: 0.0, rd: 3e3, edge: Edge::Fall, vdd: 1.8 };
        let ramp = Source { t0: 20.0 * PS, dt: 100.0 * PS, rd: 1e3, edge: Edge::Rise, vdd: 1.8 };
        let cases = [Played { tree: &fast, source: step, zero: 2.0 * PS, receivers: &[] }, Played { tree: &slow, source: ramp, zero: 60.0 * PS, receivers: &[] }];
        let deck = write_sources("mixed", "ustrip test: mixed", &cases, &header).unwrap();
        assert!(deck.text.starts_with("* ustrip test: mixed, 2 nets side by side\n"));
        assert!(deck.text.contains(".ic v(c1_1)=0e0\n") && deck.text.contains(" uic\n"));
        let (stdout, _) = simulate(&runner, &[&deck]).remove(0).unwrap();
        let read = deck.read(&stdout).unwrap();
        for (timings, case) in read.iter().zip(&cases) {
            let levels = Levels::new(&header, case.source.edge).unwrap();
            let exact = closed_form(case.tree, &case.source, &levels).unwrap();
            let shift = case.source.input_crossing(&levels) - case.zero;
            let delay = (timings[0].delay - (exact[0].delay + shift)).abs();
            let slew = (timings[0].slew - exact[0].slew).abs();
            assert!(delay < 0.1 * PS && slew < 0.1 * PS, "{}: delay off by {delay:e} s, slew by {slew:e} s", case.tree.name);
        }
        assert!(write_sources("none", "ustrip test", &[], &header).is_err());
        let odd = Source { vdd: 1.2, ..ramp };
        assert!(write_sources("odd", "ustrip test", &[Played { tree: &slow, source: odd, zero: 0.0, receivers: &[] }], &header).unwrap_err().0.starts_with("slow: a source of 1.2 V"));
    }

    #[test]
    fn the_bench_holds_one_rc_to_ngspice_and_reuses_the_references() {
        let header = test_header("tt");
        let folder = scratch("solver-bench");
        let refs = folder.join("refs");
        let runner = runner(&folder, 2);
        let cases: Vec<BenchNet> = [("w:short", 200.0, 20.0 * FF, 22.0 * FF), ("w:long", 1e3, 200.0 * FF, 210.0 * FF)]
            .iter()
            .map(|&(name, ohm, rise, fall)| BenchNet { name: name.into(), tree_rise: one_rc(name, ohm, rise), tree_fall: one_rc(name, ohm, fall) })
            .collect();

        let first = run_bench_in(&refs, &cases, &header, &runner, closed_form).unwrap();
        assert_eq!((first.decks_run, first.decks_reused), (10, 0));
        assert_eq!(first.comparisons.len(), 2 * 2 * DRIVERS.len());
        assert!(first.ngspice_seconds > 0.0 && first.predict_seconds > 0.0);
        assert!(first.figure < 0.2, "{:?}", first.worst);
        let fall = first.comparisons.iter().find(|c| c.net == "w:long" && c.edge == Edge::Fall && c.driver == "rd3k_step").unwrap();
        let tau = 4e3 * 210.0 * FF;
        assert!((fall.reference.delay - tau * 2f64.ln()).abs() < 0.1 * PS, "{fall:?}");

        let again = run_bench_in(&refs, &cases, &header, &runner, closed_form).unwrap();
        assert_eq!((again.decks_run, again.decks_reused, again.ngspice_seconds), (0, 10, 0.0));
        assert_eq!(again.figure, first.figure);

        // A kept output that no longer reads is simulated again
        let kept: Vec<PathBuf> = std::fs::read_dir(&refs).unwrap().map(|entry| entry.unwrap().path()).collect();
        assert_eq!(kept.len(), 10);
        std::fs::write(&kept[3], "point = w_short_rise\ns0_out = 1e-1x\n").unwrap();
        let rerun = run_bench_in(&refs, &cases, &header, &runner, closed_form).unwrap();
        assert_eq!((rerun.decks_run, rerun.decks_reused), (1, 9));
        assert_eq!(rerun.figure, first.figure);
    }

    #[test]
    fn a_prediction_that_fails_fails_the_bench_with_its_case() {
        let header = test_header("tt");
        let folder = scratch("solver-bench-failing");
        let runner = runner(&folder, 2);
        let cases = [BenchNet { name: "w".into(), tree_rise: one_rc("w", 200.0, 20.0 * FF), tree_fall: one_rc("w", 200.0, 20.0 * FF) }];
        let refuse = |tree: &Tree, source: &Source, _: &Levels| -> Result<Vec<SinkTiming>> {
            if source.dt == 0.0 {
                bail!("{}: no step", tree.name);
            }
            Ok(vec![timing("load", 1e-11, 1e-11)])
        };
        let error = run_bench_in(&folder.join("refs"), &cases, &header, &runner, refuse).unwrap_err().0;
        assert!(error.starts_with("w rise rd3k_step: w: no step") || error.starts_with("w fall rd3k_step: w: no step"), "{error}");
    }
}
