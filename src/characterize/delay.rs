use std::collections::BTreeMap;
use std::fmt::Write as _;

use crate::cells::{expand_free, slowest, when_of, Arc, Cell, Direction, Edge, State, DELAY_KINDS};
use crate::kit::KitHeader;
use crate::model::{ArcModel, EdgeFigures, EdgeTables, Figures};
use crate::spice::{fill, load_template, Job, JobOutput};
use crate::units::{log_space, spice_number, FF, NS, PS};
use crate::{bail, err, Result};

use super::grid::{grid_table, refine, BASE_POINTS, FIRST_LOAD, FIRST_SLEW, LAST_SLEW, MAX_OUTPUT_SLEW};
use super::stimulus::{arc_instances, base_fields, port_nodes, ramp_time, row_edge, waveform, Timeline};
use super::Setup;

/// Quiet before the edge: the supply current of the late window may exceed
/// the starting state's leakage by this multiple plus the floor, and may
/// have fallen from the earlier window by at most this fraction of itself
/// plus the floor. The floor covers the slow tail of a flop's internal
/// nodes, which lasts microseconds: in the first full run dfrtp_4 drew
/// 8.4 nA 5 ns after a clock edge, and tests/cases/supply_tail.sp shows
/// 0.12 nA 5 ns after a data edge, against 10 to 30 pA of leakage. A current at the floor biases an energy by 18 aJ a nanosecond
/// of window. The unsettled phase of the reading review drew 0.24 uA.
pub const QUIET_MULTIPLE: f64 = 20.0;
pub const QUIET_FALL: f64 = 0.5;
pub const QUIET_FLOOR: f64 = 10e-9;

/// Largest distance from a rail, as a share of VDD, at which an output that
/// the initial phase sets is taken to hold its level.
pub(crate) const LEVEL_MARGIN: f64 = 0.1;

/// Points in one ngspice run: a round is split into a fixed number of runs,
/// whatever the machine's core count, so that every machine simulates the
/// same decks and rebuilds the same tables. Each run shares its 4.5 s model
/// load among at least a few points.
const RUNS_PER_ROUND: usize = 8;
const MIN_POINTS_PER_JOB: usize = 4;
const MAX_POINTS_PER_JOB: usize = 40;

fn delay_circuit(cell: &Cell, ports: &[String], arc: &Arc, vdd: f64, timeline: &Timeline) -> Result<String> {
    let mut text = if timeline.settle.is_some() { grid_source(timeline.edge) } else { String::new() };
    for (r, v, states) in arc_instances(arc) {
        let tag = format!("r{r}v{v}");
        let supply = format!("p_{tag}");
        writeln!(text, "vdd_{tag} {supply} 0 {}", spice_number(vdd)).unwrap();
        for pin in cell.inputs() {
            let line = waveform(
                &format!("v_{tag}_{}", pin.name),
                &format!("{tag}_{}", pin.name),
                arc.init[r].get(&pin.name),
                &states[&pin.name],
                timeline,
                vdd,
                "ramp",
            )?;
            writeln!(text, "{line}").unwrap();
        }
        writeln!(text, "x_{tag} {} {}", port_nodes(ports, &tag, &supply), cell.name).unwrap();
        writeln!(text, "c_{tag} {tag}_{} 0 'cload'", arc.pin).unwrap();
    }
    Ok(text)
}

fn delay_measures(cell: &Cell, arc: &Arc, header: &KitHeader, vdd: f64, timeline: &Timeline) -> Result<String> {
    let t = &header.thresholds;
    let td = spice_number(timeline.edge);
    let mut text = String::new();
    for (r, v, states) in arc_instances(arc) {
        let tag = format!("r{r}v{v}");
        let input_edge = states[&arc.related]
            .single_edge()
            .ok_or_else(|| err!("related pin {} must switch once in a delay arc", arc.related))?;
        let output_edge = row_edge(arc, &states)?;
        let word = |edge: Edge| if edge == Edge::Rise { "rise" } else { "fall" };
        let input_level = vdd * if input_edge == Edge::Rise { t.input_rise } else { t.input_fall } / 100.0;
        let (output_level, lower, upper) = match output_edge {
            Edge::Rise => (t.output_rise, t.slew_lower_rise, t.slew_upper_rise),
            Edge::Fall => (t.output_fall, t.slew_lower_fall, t.slew_upper_fall),
        };
        let out = format!("v({tag}_{})", arc.pin);
        let (first, second) = match output_edge {
            Edge::Rise => (lower, upper),
            Edge::Fall => (upper, lower),
        };
        let o = word(output_edge);
        writeln!(
            text,
            "  meas tran m_delay_{tag} trig v({tag}_{}) val={} {}=1 td={td} targ {out} val={} {o}=1 td={td}",
            arc.related,
            spice_number(input_level),
            word(input_edge),
            spice_number(vdd * output_level / 100.0)
        )
        .unwrap();
        writeln!(
            text,
            "  meas tran m_slew_{tag} trig {out} val={} {o}=1 td={td} targ {out} val={} {o}=1 td={td}",
            spice_number(vdd * first / 100.0),
            spice_number(vdd * second / 100.0)
        )
        .unwrap();
        for name in ["delay", "slew"] {
            writeln!(text, "  echo \"{name}_{tag} = $&m_{name}_{tag}\"").unwrap();
        }
        text.push_str(&supply_measures(cell, &arc.init[r], &tag, timeline));
    }
    Ok(text)
}

/// Measures of supply charge after the edge, of the quiet windows before
/// it, and of the outputs that the initial phase must have set.
pub(crate) fn supply_measures(cell: &Cell, init: &BTreeMap<String, State>, tag: &str, timeline: &Timeline) -> String {
    let ((quiet_from, quiet_to), (early_from, early_to)) = timeline.quiet();
    let td = spice_number(timeline.edge);
    let mut text = String::new();
    writeln!(text, "  meas tran m_charge_{tag} integ i(vdd_{tag}) from={td} to=$stops[$k]").unwrap();
    for (name, from, to) in [("static", quiet_from, quiet_to), ("early", early_from, early_to)] {
        writeln!(text, "  meas tran m_{name}_{tag} avg i(vdd_{tag}) from={} to={}", spice_number(from), spice_number(to)).unwrap();
    }
    for name in ["charge", "static", "early"] {
        writeln!(text, "  echo \"{name}_{tag} = $&m_{name}_{tag}\"").unwrap();
    }
    for (pin, state) in init {
        if let (Some(p), State::Level(_)) = (cell.pin(pin), state) {
            if p.direction == Direction::Output {
                writeln!(text, "  meas tran m_init_{tag}_{pin} find v({tag}_{pin}) at={}", spice_number(quiet_to)).unwrap();
                writeln!(text, "  echo \"init_{tag}_{pin} = $&m_init_{tag}_{pin}\"").unwrap();
            }
        }
    }
    text
}

/// Supply energy of an event less the leakage over its window, after the
/// checks that the initial phase set its outputs and that the supply was
/// quiet before the edge. The load's CV2 is the caller's to take off.
pub(crate) fn event_energy(cell: &Cell, init: &BTreeMap<String, State>, row: &BTreeMap<String, State>, output: &JobOutput, label: &str, tag: &str, window: f64, vdd: f64, leakage: &BTreeMap<String, f64>) -> Result<f64> {
    let charge = output.get(label, &format!("charge_{tag}"))?;
    let static_current = output.get(label, &format!("static_{tag}"))?;
    let early_current = output.get(label, &format!("early_{tag}"))?;
    for (pin, state) in init {
        let (Some(p), State::Level(expected)) = (cell.pin(pin), state) else { continue };
        if p.direction != Direction::Output {
            continue;
        }
        let level = output.get(label, &format!("init_{tag}_{pin}"))?;
        let target = if *expected { vdd } else { 0.0 };
        if (level - target).abs() > LEVEL_MARGIN * vdd {
            bail!("the initial phase left {pin} at {level:.3} V");
        }
    }
    let state = starting_state(cell, init, row);
    let power = leakage.get(&state).ok_or_else(|| err!("no leakage state {state}"))?;
    check_quiet(static_current, early_current, power / vdd)?;
    Ok(-vdd * (charge - static_current * window))
}

/// Largest step of a run with an initial phase, away from the grid that the
/// step below sets after the edge, and the number of grid points, which
/// cover the output edge at every point of a grid. On dfrtp_4 CLK to Q at
/// 5 ps input slew, a 1 ps grid under a 50 ps largest step gave the delay,
/// slew and charge of a 0.05 ps largest step within 0.08 %, in about a
/// hundredth of the time (tests/cases/step_size.sp, at 0.5 and 50 fF). A run with no initial phase is
/// short, and takes the grid step as its largest step instead, because
/// breakpoints would slow it down.
pub(crate) const QUIET_STEP: f64 = 50.0 * PS;
const GRID_POINTS: usize = 600;

/// A source on a node of its own whose corners, every `gstep` from the
/// edge on, are breakpoints of the transient.
pub(crate) fn grid_source(edge: f64) -> String {
    let edge = spice_number(edge);
    let mut text = String::from("vgrid grid 0 pwl(");
    for k in 0..GRID_POINTS {
        if k % 8 == 0 {
            text.push_str("\n+ ");
        }
        write!(text, "'{edge}+{k}*gstep' {} ", k % 2).unwrap();
    }
    text.push_str(")\nrgrid grid 0 1meg\n");
    text
}

/// The largest step of a delay run, as the deck's `tran` takes it.
pub(crate) fn largest_step(timeline: &Timeline) -> String {
    if timeline.settle.is_some() { spice_number(QUIET_STEP) } else { "$steps[$k]".to_string() }
}

/// Stop time and grid step of a delay point. The settling allowance is
/// generous: a point whose output has not crossed by then fails its measure.
/// It allows 30 kohm of output resistance, because dlxtp_1 did not reach
/// 80 % of its swing into the 600 fF load probe within 12 kohm times the load.
/// The grid step is a twenty-fifth of the slower of input ramp and output
/// edge, at least 1 ps: on dfrtp_4 CLK to Q at 5 ps input slew, a 2 ps step
/// gave delay and slew within 0.06 % of a 0.05 ps step at 0.5 and 50 fF.
pub(crate) fn delay_timing(edge: f64, ramp: f64, load: f64) -> (f64, f64) {
    let stop = edge + ramp + 1.0 * NS + 30e3 * load;
    let output_guess = 2e3 * (load + 2.0 * FF);
    let step = (ramp.max(output_guess) / 25.0).clamp(1.0 * PS, 10.0 * PS);
    (stop, step)
}

/// Pins and levels just before the row's edge: the inputs' starting levels
/// and the outputs that the initial phase sets, as a Liberty `when`.
pub(crate) fn starting_state(cell: &Cell, init: &BTreeMap<String, State>, row: &BTreeMap<String, State>) -> String {
    let mut levels = BTreeMap::new();
    for pin in &cell.pins {
        let level = match pin.direction {
            Direction::Input => row.get(&pin.name).and_then(State::initial_level),
            Direction::Output => match init.get(&pin.name) {
                Some(State::Level(level)) => Some(*level),
                _ => None,
            },
        };
        if let Some(level) = level {
            levels.insert(pin.name.clone(), State::Level(level));
        }
    }
    when_of(&levels)
}

/// Whether the supply has settled before the edge, from the mean supply
/// current of the late and the early window (ngspice's sign, negative
/// while the supply delivers) and the leakage current of the state.
pub fn check_quiet(late: f64, early: f64, leakage: f64) -> Result<()> {
    let (late, early) = (-late, -early);
    if !(late.is_finite() && early.is_finite() && leakage.is_finite()) {
        bail!("quiet window currents {late:e} and {early:e} A, leakage {leakage:e} A");
    }
    if late > QUIET_MULTIPLE * leakage + QUIET_FLOOR {
        bail!("supply draws {late:e} A before the edge against {leakage:e} A of leakage, so the cell has not settled");
    }
    if early - late > QUIET_FALL * late.abs() + QUIET_FLOOR {
        bail!("supply current still falls before the edge ({early:e} A, then {late:e} A), so the cell has not settled");
    }
    Ok(())
}

pub(crate) fn point_label(slew: f64, load: f64) -> String {
    format!("s{:.4}ps_l{:.5}ff", slew / PS, load / FF)
}

/// Jobs of a delay arc, each with the edge time that its largest load sets.
fn delay_jobs(setup: &Setup, cell: &Cell, ports: &[String], arc: &Arc, points: &[(f64, f64)]) -> Result<Vec<(Job, f64)>> {
    let corner = setup.corner;
    let template = load_template(&setup.decks, "delay.sp")?;
    let per_job = points.len().div_ceil(RUNS_PER_ROUND).clamp(MIN_POINTS_PER_JOB, MAX_POINTS_PER_JOB);

    let mut jobs = Vec::new();
    for (number, chunk) in points.chunks(per_job).enumerate() {
        let timeline = Timeline::loaded(arc, chunk.iter().map(|p| p.1).fold(0.0, f64::max));
        let edge = timeline.edge;
        let circuit = delay_circuit(cell, ports, arc, corner.vdd, &timeline)?;
        let measures = delay_measures(cell, arc, &corner.header, corner.vdd, &timeline)?;
        let mut ramps = Vec::new();
        let mut loads = Vec::new();
        let mut stops = Vec::new();
        let mut steps = Vec::new();
        let mut labels = Vec::new();
        for &(slew, load) in chunk {
            // Rise and fall thresholds are equal in the kit's header; a
            // difference would need a ramp per edge.
            let ramp = ramp_time(slew, &corner.header, Edge::Rise);
            if (ramp - ramp_time(slew, &corner.header, Edge::Fall)).abs() > 1e-18 {
                bail!("rise and fall slew thresholds differ, which the delay deck doesn't handle");
            }
            let (stop, step) = delay_timing(edge, ramp, load);
            ramps.push(spice_number(ramp));
            loads.push(spice_number(load));
            stops.push(spice_number(stop));
            steps.push(spice_number(step));
            labels.push(point_label(slew, load));
        }
        let mut fields = base_fields(setup, cell);
        fields.insert("arc", format!("{} to {} ({})", arc.related, arc.pin, arc.kind));
        fields.insert("circuit", circuit);
        fields.insert("measures", measures);
        fields.insert("ramps", ramps.join(" "));
        fields.insert("loads", loads.join(" "));
        fields.insert("stops", stops.join(" "));
        fields.insert("steps", steps.join(" "));
        fields.insert("labels", labels.join(" "));
        fields.insert("largest", largest_step(&timeline));
        fields.insert("indices", (1..=chunk.len()).map(|k| k.to_string()).collect::<Vec<_>>().join(" "));
        let job = Job {
            name: format!("{} {} to {} part {}", cell.name, arc.related, arc.pin, number + 1),
            deck: fill(&template, &fields)?,
            points: labels,
        };
        jobs.push((job, edge));
    }
    Ok(jobs)
}

/// Figures of one point from a delay run, the slowest variant of each row
/// kept and, where rows share an output edge, the slowest row.
#[allow(clippy::too_many_arguments)]
fn point_figures(cell: &Cell, arc: &Arc, output: &JobOutput, label: &str, load: f64, window: f64, vdd: f64, derate: f64, leakage: &BTreeMap<String, f64>) -> Result<Figures> {
    let mut figures = Figures::default();
    for (r, row) in arc.rows.iter().enumerate() {
        let edge = row_edge(arc, row)?;
        let mut delays = Vec::new();
        let mut slews = Vec::new();
        let mut energies = Vec::new();
        for v in 0..expand_free(row).len() {
            let tag = format!("r{r}v{v}");
            let named = |e: crate::Error| err!("point {label} row {} variant {}: {e}", r + 1, v + 1);
            let delay = output.get(label, &format!("delay_{tag}")).map_err(named)?;
            let slew = output.get(label, &format!("slew_{tag}")).map_err(named)?;
            // a slow input into a light load gives a negative delay, which is real
            if slew <= 0.0 {
                return Err(named(err!("slew {slew:e} s")));
            }
            let variant = &expand_free(row)[v];
            let mut energy = event_energy(cell, &arc.init[r], variant, output, label, &tag, window, vdd, leakage).map_err(named)?;
            if edge == Edge::Rise {
                energy -= load * vdd * vdd;
            }
            delays.push(Some(delay));
            slews.push(Some(slew / derate));
            energies.push(energy);
        }
        let (worst, delay) = slowest(&delays).map_err(|e| err!("point {label} row {}: {e}", r + 1))?;
        let (_, slew) = slowest(&slews).map_err(|e| err!("point {label} row {}: {e}", r + 1))?;
        let figure = EdgeFigures { delay, slew, energy: energies[worst] };
        let entry = match edge {
            Edge::Rise => &mut figures.rise,
            Edge::Fall => &mut figures.fall,
        };
        if entry.is_none_or(|old| figure.delay > old.delay) {
            *entry = Some(figure);
        }
    }
    Ok(figures)
}

/// Simulates points of an arc and returns their figures in the same order.
fn simulate_arc(setup: &Setup, cell: &Cell, ports: &[String], arc: &Arc, leakage: &BTreeMap<String, f64>, points: &[(f64, f64)]) -> Result<Vec<Figures>> {
    let corner = setup.corner;
    let jobs = delay_jobs(setup, cell, ports, arc, points)?;
    let outputs = setup.runner.run(&jobs.iter().map(|(job, _)| job.clone()).collect::<Vec<_>>());
    let mut by_label = BTreeMap::new();
    for ((job, edge), output) in jobs.iter().zip(outputs) {
        let output = output?;
        for label in &job.points {
            by_label.insert(label.clone(), (output.points.get(label).cloned().unwrap_or_default(), *edge));
        }
    }
    let mut figures = Vec::with_capacity(points.len());
    for &(slew, load) in points {
        let label = point_label(slew, load);
        let (results, edge) = by_label.remove(&label).ok_or_else(|| err!("point {label} was not run"))?;
        let output = JobOutput { points: BTreeMap::from([(label.clone(), results)]) };
        let ramp = ramp_time(slew, &corner.header, Edge::Rise);
        let (stop, _) = delay_timing(edge, ramp, load);
        let f = point_figures(cell, arc, &output, &label, load, stop - edge, corner.vdd, corner.header.slew_derate, leakage)
            .map_err(|e| err!("{} {} to {}: {e}", cell.name, arc.related, arc.pin))?;
        figures.push(f);
    }
    Ok(figures)
}

/// The load at which the slower output edge reaches `MAX_OUTPUT_SLEW` at the
/// first index slew, from a straight line through two large loads.
fn slew_limited_load(setup: &Setup, cell: &Cell, ports: &[String], arc: &Arc, leakage: &BTreeMap<String, f64>) -> Result<f64> {
    let probes = [200.0 * FF, 600.0 * FF];
    let figures = simulate_arc(setup, cell, ports, arc, leakage, &probes.map(|l| (FIRST_SLEW, l)))?;
    let worst = |f: &Figures| {
        [f.rise, f.fall].iter().flatten().map(|e| e.slew).fold(0.0_f64, f64::max)
    };
    let (s1, s2) = (worst(&figures[0]), worst(&figures[1]));
    if !(s2 > s1) {
        bail!("{} {} to {}: output slew does not grow with load ({s1:e} s, {s2:e} s)", cell.name, arc.related, arc.pin);
    }
    let load = probes[0] + (MAX_OUTPUT_SLEW - s1) * (probes[1] - probes[0]) / (s2 - s1);
    Ok(round_significant(load, 3))
}

fn round_significant(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits - 1 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

/// Tables of a delay arc. `leakage` gives the leakage power of each static
/// state by its `when`, against which the supply is judged quiet.
pub fn characterize_arc(setup: &Setup, cell: &Cell, ports: &[String], arc: &Arc, leakage: &BTreeMap<String, f64>, study_ceff: Option<f64>) -> Result<ArcModel> {
    if !DELAY_KINDS.contains(&arc.kind.as_str()) {
        bail!("{} {} to {}: {} arcs are not characterised yet", cell.name, arc.related, arc.pin, arc.kind);
    }
    let last_load = slew_limited_load(setup, cell, ports, arc, leakage)?.max(1.2 * study_ceff.unwrap_or(0.0));
    let slews = log_space(FIRST_SLEW, LAST_SLEW, BASE_POINTS);
    let loads = log_space(FIRST_LOAD, last_load, BASE_POINTS);
    let (slews, loads, sims, refinement) =
        refine(slews, loads, |points| simulate_arc(setup, cell, ports, arc, leakage, points))?;

    let mut model = ArcModel { arc: arc.clone(), rise: None, fall: None, refinement };
    for edge in [Edge::Rise, Edge::Fall] {
        let present = sims.values().next().and_then(|f| f.edge(edge)).is_some();
        if !present {
            continue;
        }
        let pick = |which: usize| {
            grid_table(&slews, &loads, &sims, |f| {
                f.edge(edge).map(|e| [e.delay, e.slew, e.energy][which])
            })
        };
        let tables = EdgeTables { delay: pick(0)?, slew: pick(1)?, energy: pick(2)? };
        match edge {
            Edge::Rise => model.rise = Some(tables),
            Edge::Fall => model.fall = Some(tables),
        }
    }
    Ok(model)
}
#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn free_side_pin_gets_an_instance_at_each_level() {
        let cell = Cell::parse(crate::cells::TEST_NAND).unwrap();
        let ports: Vec<String> = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|s| s.to_string()).collect();
        let circuit = delay_circuit(&cell, &ports, &cell.arcs[0], 1.8, &Timeline::of(&cell.arcs[0])).unwrap();
        assert!(circuit.contains("v_r0v0_B r0v0_B 0 0\n"), "{circuit}");
        assert!(circuit.contains("v_r0v1_B r0v1_B 0 1.800000e0\n"), "{circuit}");
        assert!(circuit.contains("x_r0v1 r0v1_A r0v1_B 0 0 p_r0v1 p_r0v1 r0v1_Y cell_under_test"), "{circuit}");
    }

    /// Figures of one point; each static current is given its early window too.
    fn delay_output(values: &[(&str, f64)]) -> JobOutput {
        let mut results: BTreeMap<String, f64> = values.iter().map(|(k, v)| (k.to_string(), *v)).collect();
        for (key, value) in values {
            if let Some(tag) = key.strip_prefix("static_") {
                results.insert(format!("early_{tag}"), *value);
            }
        }
        JobOutput { points: BTreeMap::from([("p".to_string(), results)]) }
    }

    fn leakage(states: &[&str]) -> BTreeMap<String, f64> {
        states.iter().map(|s| (s.to_string(), 1e-9)).collect()
    }

    #[test]
    fn quiet_just_inside_and_just_past_each_limit() {
        let leak = 10e-12;
        let most = QUIET_MULTIPLE * leak + QUIET_FLOOR;
        assert!(check_quiet(-most * 0.999, -most * 0.999, leak).is_ok());
        assert!(check_quiet(-most * 1.001, -most * 1.001, leak).unwrap_err().0.contains("not settled"));
        let late = 3e-9;
        let fall = QUIET_FALL * late + QUIET_FLOOR;
        assert!(check_quiet(-late, -(late + fall * 0.999), leak).is_ok());
        assert!(check_quiet(-late, -(late + fall * 1.001), leak).unwrap_err().0.contains("still falls"));
        // a current that rises into the edge is no sign of an unsettled phase
        assert!(check_quiet(-late, 0.0, leak).is_ok());
        assert!(check_quiet(f64::NAN, -late, leak).is_err());
        assert!(check_quiet(-late, -late, f64::NAN).is_err());
        // the dfrtp_4 case of the reading review: 0.24 uA before the edge
        assert!(check_quiet(-0.24e-6, -0.3e-6, 1.5e-9 / 1.8).is_err());
    }

    #[test]
    fn the_starting_state_names_inputs_and_set_outputs() {
        let cell = Cell::parse(include_str!("../../cells/sky130_fd_sc_hd__dfrtp_4.toml")).unwrap();
        let arc = &cell.arcs[0];
        assert_eq!(starting_state(&cell, &arc.init[0], &arc.rows[0]), "!CLK&D&!Q&RESET_B");
        assert_eq!(starting_state(&cell, &arc.init[1], &arc.rows[1]), "!CLK&!D&Q&RESET_B");
        let inverter = Cell::parse(include_str!("../../cells/sky130_fd_sc_hd__clkinv_2.toml")).unwrap();
        assert_eq!(starting_state(&inverter, &BTreeMap::new(), &inverter.arcs[0].rows[1]), "A");
    }

    #[test]
    fn the_slower_side_level_is_kept_in_either_order() {
        let cell = Cell::parse(crate::cells::TEST_NAND).unwrap();
        let arc = &cell.arcs[0];
        for (first, second, expected) in [(20.0, 30.0, 30.0), (30.0, 20.0, 30.0)] {
            let output = delay_output(&[
                ("delay_r0v0", first * PS),
                ("slew_r0v0", 10.0 * PS),
                ("charge_r0v0", -1e-15),
                ("static_r0v0", 0.0),
                ("delay_r0v1", second * PS),
                ("slew_r0v1", 12.0 * PS),
                ("charge_r0v1", -2e-15),
                ("static_r0v1", 0.0),
            ]);
            let figures = point_figures(&cell, arc, &output, "p", 1.0 * FF, 1.0 * NS, 1.8, 1.0, &leakage(&["!A&!B", "!A&B"])).unwrap();
            let fall = figures.fall.unwrap();
            assert_eq!(fall.delay, expected * PS);
            // energy comes from the slower variant
            let expected_charge = if first > second { -1e-15 } else { -2e-15 };
            assert!((fall.energy - (-1.8 * expected_charge)).abs() < 1e-20);
        }
        let missing = delay_output(&[("delay_r0v0", 20.0 * PS), ("slew_r0v0", 10.0 * PS), ("charge_r0v0", 0.0), ("static_r0v0", 0.0)]);
        assert!(point_figures(&cell, arc, &missing, "p", 1.0 * FF, 1.0 * NS, 1.8, 1.0, &leakage(&["!A&!B", "!A&B"])).is_err());
    }

    #[test]
    fn rising_energy_excludes_the_load_charge() {
        let cell = Cell::parse(include_str!("../../cells/sky130_fd_sc_hd__clkinv_2.toml")).unwrap();
        let arc = &cell.arcs[0];
        let output = delay_output(&[
            ("delay_r0v0", 20.0 * PS),
            ("slew_r0v0", 10.0 * PS),
            ("charge_r0v0", -1e-15),
            ("static_r0v0", -1e-9),
            ("delay_r1v0", 20.0 * PS),
            ("slew_r1v0", 10.0 * PS),
            ("charge_r1v0", -20e-15),
            ("static_r1v0", -1e-9),
        ]);
        let load = 10.0 * FF;
        let window = 1.0 * NS;
        let figures = point_figures(&cell, arc, &output, "p", load, window, 1.8, 1.0, &leakage(&["!A", "A"])).unwrap();
        let rise = figures.rise.unwrap().energy;
        let fall = figures.fall.unwrap().energy;
        assert!((fall - 1.8 * (1e-15 - 1e-18)).abs() < 1e-21, "{fall:e}");
        assert!((rise - (1.8 * (20e-15 - 1e-18) - load * 1.8 * 1.8)).abs() < 1e-21, "{rise:e}");

        // a state with no leakage figure can't be judged quiet
        assert!(point_figures(&cell, arc, &output, "p", load, window, 1.8, 1.0, &leakage(&["A"])).unwrap_err().0.contains("no leakage state !A"));
    }

    #[test]
    fn the_written_slew_has_the_derate_divided_out() {
        let cell = Cell::parse(include_str!("../../cells/sky130_fd_sc_hd__clkinv_2.toml")).unwrap();
        let arc = &cell.arcs[0];
        let output = delay_output(&[
            ("delay_r0v0", 20.0 * PS),
            ("slew_r0v0", 30.0 * PS),
            ("charge_r0v0", -1e-15),
            ("static_r0v0", -1e-12),
            ("delay_r1v0", 20.0 * PS),
            ("slew_r1v0", 40.0 * PS),
            ("charge_r1v0", -2e-15),
            ("static_r1v0", -1e-12),
        ]);
        let figures = point_figures(&cell, arc, &output, "p", 1.0 * FF, 1.0 * NS, 1.8, 0.5, &leakage(&["!A", "A"])).unwrap();
        assert!((figures.fall.unwrap().slew - 60.0 * PS).abs() < 1e-18);
        assert!((figures.rise.unwrap().slew - 80.0 * PS).abs() < 1e-18);
    }

}

#[cfg(test)]
mod timeline_tests {
    use std::path::{Path, PathBuf};

    use super::*;
    use crate::kit::{kit_liberty_path, read_kit_header};
    use crate::model::Corner;
    use crate::spice::Runner;
    use super::super::stimulus::{waveform_at, Event, QUIET_SETTLE};

    const FLOP: &str = include_str!("../../tests/cases/dfrtp_4_clk_to_q.toml");

    #[test]
    fn initial_pulses_come_before_the_settle_step_and_the_edge() {
        let cell = Cell::parse(FLOP).unwrap();
        let arc = &cell.arcs[0];
        let timeline = Timeline::of(arc);
        assert_eq!(timeline, Timeline { settle: Some(3.0 * NS), edge: 3.0 * NS + QUIET_SETTLE });
        // a large load moves the edge by ten 10 kohm time constants
        let loaded = Timeline::loaded(arc, 600.0 * FF);
        assert!((loaded.edge - timeline.edge - 60.0 * NS).abs() < 1e-15, "{loaded:?}");

        // row 2: CLK pulses in the initial phase, then rises at the edge
        let clock = waveform("v", "n", arc.init[1].get("CLK"), &arc.rows[1]["CLK"], &timeline, 1.8, "ramp").unwrap();
        assert_eq!(
            clock,
            "v n 0 pwl(0 0 1.000000e-9 0 1.050000e-9 1.800000e0 2.000000e-9 1.800000e0 2.050000e-9 0 '1.300000e-8' 0 '1.300000e-8+ramp' 1.800000e0)"
        );
        // row 2: D is 1 in the initial phase and moves to 0 in the settle step
        let data = waveform("v", "n", arc.init[1].get("D"), &arc.rows[1]["D"], &timeline, 1.8, "ramp").unwrap();
        assert_eq!(data, "v n 0 pwl(0 1.800000e0 3.000000e-9 1.800000e0 3.050000e-9 0)");
        // row 1: D stays 1 throughout
        let data = waveform("v", "n", arc.init[0].get("D"), &arc.rows[0]["D"], &timeline, 1.8, "ramp").unwrap();
        assert_eq!(data, "v n 0 1.800000e0");
    }

    #[test]
    fn an_arc_without_an_initial_phase_keeps_the_early_edge() {
        let cell = Cell::parse(include_str!("../../cells/sky130_fd_sc_hd__clkinv_2.toml")).unwrap();
        assert_eq!(Timeline::of(&cell.arcs[0]), Timeline::plain());
        assert_eq!(Timeline::loaded(&cell.arcs[0], 600.0 * FF), Timeline::plain());
        let row = &cell.arcs[0].rows[1];
        let line = waveform("v", "n", None, &row["A"], &Timeline::plain(), 1.8, "ramp").unwrap();
        assert_eq!(line, "v n 0 pwl(0 1.800000e0 '5.000000e-11' 1.800000e0 '5.000000e-11+ramp' 0)");
        // a pulse needs its width
        assert!(waveform("v", "n", None, &State::Edges(vec![Edge::Rise, Edge::Fall]), &Timeline::plain(), 1.8, "ramp").is_err());
    }

    #[test]
    fn a_pulse_keeps_its_width_between_midpoints() {
        let event = Event { at: "t0".into(), ramp: "rr".into(), width: Some("w".into()) };
        let high = waveform_at("v", "n", None, &State::Edges(vec![Edge::Rise, Edge::Fall]), &Timeline::plain(), 1.8, &event).unwrap();
        assert_eq!(
            high,
            "v n 0 pwl(0 0 't0' 0 't0+min(rr,(rr+w)/2)' '1.800000e0*min(1,(rr+w)/(2*rr))' 't0+max(w,(rr+w)/2)+10f' '1.800000e0*min(1,(rr+w)/(2*rr))' 't0+w+rr+20f' 0)"
        );
        let low = waveform_at("v", "n", None, &State::Edges(vec![Edge::Fall, Edge::Rise]), &Timeline::plain(), 1.8, &event).unwrap();
        assert!(low.starts_with("v n 0 pwl(0 1.800000e0 't0' 1.800000e0 ") && low.contains("'1.800000e0*(1-min(1,(rr+w)/(2*rr)))'"), "{low}");
        assert!(waveform_at("v", "n", None, &State::Edges(vec![Edge::Rise, Edge::Fall, Edge::Rise]), &Timeline::plain(), 1.8, &event).is_err());
    }

    fn flop_output(init_level: f64, static_current: f64, early_current: f64) -> JobOutput {
        let mut results = BTreeMap::new();
        for r in 0..2 {
            for (name, value) in [("delay", 300e-12), ("slew", 50e-12), ("charge", -20e-15), ("static", static_current), ("early", early_current), ("init", init_level)] {
                let key = if name == "init" { format!("init_r{r}v0_Q") } else { format!("{name}_r{r}v0") };
                results.insert(key, if name == "init" && r == 1 { 1.8 - value } else { value });
            }
        }
        JobOutput { points: BTreeMap::from([("p".to_string(), results)]) }
    }

    #[test]
    fn an_unsettled_supply_or_a_wrong_initial_level_fails_the_point() {
        let cell = Cell::parse(FLOP).unwrap();
        let arc = &cell.arcs[0];
        let leakage = BTreeMap::from([("!CLK&D&!Q&RESET_B".to_string(), 20e-12), ("!CLK&!D&Q&RESET_B".to_string(), 20e-12)]);
        let check = |level: f64, late: f64, early: f64| {
            point_figures(&cell, arc, &flop_output(level, late, early), "p", 5.0 * FF, 1.0 * NS, 1.8, 1.0, &leakage)
        };
        assert!(check(0.17, -2.3e-9, -2.7e-9).is_ok());
        assert!(check(0.17, -11e-9, -11e-9).unwrap_err().0.contains("not settled"));
        // a supply still falling across the quiet window
        assert!(check(0.17, -2.3e-9, -14e-9).unwrap_err().0.contains("still falls"));
        assert!(check(0.19, -2.3e-9, -2.3e-9).unwrap_err().0.contains("left Q"));
    }

    fn scratch(name: &str) -> PathBuf {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs").join(name);
        let _ = std::fs::remove_dir_all(&path);
        std::fs::create_dir_all(&path).unwrap();
        path
    }

    /// Extracts dfrtp_4 and simulates one point of CLK to Q with the
    /// initial phases above, and once with a wrong expected level.
    #[test]
    fn initial_phases_set_the_flip_flop_before_its_clock() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"));
        let work = scratch("initial-phase");
        crate::extract::extract_cell(
            "sky130_fd_sc_hd__dfrtp_4",
            &pdk_root,
            &root.join("magic/extract_cell.tcl"),
            &work.join("extracted"),
            &work.join("magic"),
            Path::new(crate::extract::DEFAULT_MAGIC),
        )
        .unwrap();
        let kit = std::fs::read_to_string(kit_liberty_path(&pdk_root, "sky130hd", "tt").unwrap()).unwrap();
        let header = read_kit_header(&kit).unwrap();
        let corner = Corner {
            name: "tt".into(),
            section: "tt".into(),
            vdd: header.nom_voltage,
            temp: header.nom_temperature,
            header,
            models: pdk_root.join("sky130A/libs.tech/combined/sky130.lib.spice"),
        };
        let mut runner = Runner::new(&work.join("runs"));
        runner.quiet = true;
        let setup = Setup { corner: &corner, netlists: work.join("extracted"), decks: root.join("decks"), runner: &runner };
        let ports = crate::extract::subckt_ports(
            &std::fs::read_to_string(work.join("extracted/sky130_fd_sc_hd__dfrtp_4.spice")).unwrap(),
            "sky130_fd_sc_hd__dfrtp_4",
        )
        .unwrap();

        let cell = Cell::parse(FLOP).unwrap();
        let leakage_runs = crate::characterize::leakage_jobs(&setup, &cell, &ports).unwrap();
        let outputs = runner.run(&leakage_runs).into_iter().collect::<Result<Vec<_>>>().unwrap();
        let leakage: BTreeMap<String, f64> = crate::characterize::leakage_from(&cell, &outputs, corner.vdd).unwrap().into_iter().collect();
        let figures = simulate_arc(&setup, &cell, &ports, &cell.arcs[0], &leakage, &[(50.0 * PS, 5.0 * FF)]).unwrap();
        let (rise, fall) = (figures[0].rise.unwrap(), figures[0].fall.unwrap());
        for delay in [rise.delay, fall.delay] {
            assert!(delay > 100.0 * PS && delay < 1.0 * NS, "CLK to Q {delay:e} s");
        }

        let wrong = Cell::parse(&FLOP.replace("D = \"1\", Q = \"0\"", "D = \"1\", Q = \"1\"")).unwrap();
        let error = simulate_arc(&setup, &wrong, &ports, &wrong.arcs[0], &leakage, &[(50.0 * PS, 5.0 * FF)]).unwrap_err();
        assert!(error.0.contains("left Q"), "{error}");
    }
}
