// The stage bench's report and histograms

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::cells::Edge;
use crate::net::SinkTiming;
use crate::units::{FF, PS};
use crate::wires::report::{draw_histogram, Labels};
use crate::{bail, err, Result};

use super::{error_figure, Errors, Judged, LoadErrors, Outcome, Stage, LOADS};

pub const REPORT_FILE: &str = "stage.md";
pub const FAR_END_FILE: &str = "stage_far_end.svg";
pub const DRIVER_PIN_FILE: &str = "stage_driver_pin.svg";
pub const PLAYED_FILE: &str = "stage_played_back.svg";
pub const LUMPED_FILE: &str = "stage_lumped.svg";

/// The driver arc and net whose rise and fall resistances the report gives
pub const RD_ARC: &str = "dfrtp_4 CLK to Q";
pub const RD_NET: &str = "m2_min_2000_shielded";

fn sense(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

/// Every signed delay and slew figure at the sinks
fn sink_figures(predicted: &[SinkTiming], reference: &[SinkTiming]) -> Vec<f64> {
    predicted
        .iter()
        .zip(reference)
        .flat_map(|(p, r)| [error_figure(p.delay, r.delay), error_figure(p.slew, r.slew)])
        .collect()
}

fn lumped_sinks(stage: &Stage) -> Vec<SinkTiming> {
    let prediction = &stage.prediction;
    prediction
        .sinks
        .iter()
        .map(|s| SinkTiming { sink: s.sink.clone(), delay: prediction.lumped_delay, slew: prediction.lumped_slew })
        .collect()
}

fn errors_text(errors: &Errors) -> String {
    format!("{:+.3} | {:+.3} | {:+.3}", errors.pin, errors.delay, errors.slew)
}

/// Writes `stage.md` and its histograms into `folder`. `run` names the
/// command and commit that made the figures, and `loads` compares the
/// receiver loads on the trees.
pub fn write_report(outcome: &Outcome, loads: &[LoadErrors], run: &str, full: bool, folder: &Path) -> Result<PathBuf> {
    if run.trim().is_empty() {
        bail!("the stage report needs the run that made it");
    }
    std::fs::create_dir_all(folder).map_err(|e| err!("{}: {e}", folder.display()))?;
    let stages = &outcome.stages;

    // Histograms
    let mut ours = Vec::new();
    let mut pins = Vec::new();
    let mut played = Vec::new();
    let mut lumped = Vec::new();
    for judged in &outcome.judged {
        let stage = &stages[judged.stage];
        let reference = &judged.reference.sinks;
        ours.extend(sink_figures(&stage.prediction.sinks, reference));
        pins.push(judged.ours.pin);
        played.extend(sink_figures(&judged.played, reference));
        played.push(judged.played_errors.pin);
        lumped.extend(sink_figures(&lumped_sinks(stage), reference));
        lumped.push(judged.lumped.pin);
    }
    let bound = "error over the larger of 5 % and 2 ps";
    let charts = [
        (FAR_END_FILE, &ours, "Our model, far-end delay and slew at every sink"),
        (DRIVER_PIN_FILE, &pins, "Our model, driver-pin delay (table at Ceff)"),
        (PLAYED_FILE, &played, "Played-back model, driver pin and every sink"),
        (LUMPED_FILE, &lumped, "Lumped table at C_total, driver pin and every sink"),
    ];
    for (file, values, title) in charts {
        draw_histogram(&folder.join(file), values, 1.0, &Labels { title, x: bound, y: "figures" })?;
    }

    let mut text = format!(
        "# Stage and driver-pin benches\n\n\
         This report was written by {run}.\n\n\
         A stage is a driver arc's output edge driving a test net, at an input slew in the middle of a grid interval \
         of the arc's tables. Our model reduces the net with the receivers' Liberty pin loads, iterates Ceff against \
         the Thevenin ramp, takes the driver-pin delay from the table at Ceff, and drives the full network with the \
         fitted ramp in our solver. The reference is ngspice with the driver's extracted netlist and its initial \
         phase, the full RC network, and the extracted receiver cell at every sink with its other inputs held. Where \
         a row has free side pins, the variant slowest at the driver pin is the reference. The played-back model is \
         the same ramp behind `Rd` driving the same tree in ngspice, with no device model, so its error is the driver \
         model's alone. The lumped table is the delay and slew of the table at the total capacitance, given at the \
         driver pin and at every sink, as a lumped-load STA gives them.\n\n\
         Every figure is (model - ngspice) over the larger of 5 % of ngspice's value and 2 ps, so a positive figure is \
         late or slow and 1.0 is the bound. Delays are taken from the driver's input crossing.\n\n\
         | figure | value | where |\n|---|---|---|\n\
         | stage | {:.3} | {}, {} (listed misses left out) |\n\
         | driver_pin | {:.3} | {}, {} (listed misses left out) |\n\
         | stages | {} | {} arcs, {} nets, input slews aimed at {} |\n\
         | reference decks | {} simulated, {} read from `build/refs/stage` | |\n\n\
         ![far end]({FAR_END_FILE})\n![driver pin]({DRIVER_PIN_FILE})\n![played back]({PLAYED_FILE})\n![lumped]({LUMPED_FILE})\n\n",
        outcome.stage.figure,
        outcome.stage.stage,
        outcome.stage.what,
        outcome.driver_pin.figure,
        outcome.driver_pin.stage,
        outcome.driver_pin.what,
        outcome.judged.len(),
        outcome.arcs.len(),
        outcome.nets.len(),
        outcome.targets.iter().map(|t| format!("{:.0} ps", t / PS)).collect::<Vec<_>>().join(" and "),
        outcome.decks_run,
        outcome.decks_reused,
    );

    // Driver resistances of the rd_swap stage
    let rd: Vec<&Stage> = stages.iter().filter(|s| outcome.arcs[s.arc].name == RD_ARC && outcome.nets[s.net].case.name == RD_NET).collect();
    if !rd.is_empty() {
        text.push_str(&format!("The driver resistances of {RD_ARC} on `{RD_NET}`:\n\n| edge | input slew ps | Rd ohm |\n|---|---|---|\n"));
        for stage in rd {
            writeln!(text, "| {} | {:.1} | {:.0} |", sense(stage.edge), stage.slew / PS, stage.prediction.driver.ramp.rd).unwrap();
        }
        text.push('\n');
    }

    // Every stage
    text.push_str(
        "## Stages\n\n\
         `t0` is counted from the driver's input crossing. A flagged stage is one where no ramp fits, so `dt` is 0. \
         Each model gives three figures: the driver-pin delay, and the worst far-end delay and slew over the sinks.\n\n\
         | arc | edge | net | slew ps | Rd ohm | t0 ps | dt ps | flag | Ceff / C_total | ours pin | ours delay | ours slew | played pin | played delay | played slew | lumped pin | lumped delay | lumped slew |\n\
         |---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for judged in &outcome.judged {
        let stage = &stages[judged.stage];
        text.push_str(&stage_row(&outcome.arcs[stage.arc].name, &outcome.nets[stage.net].case.name, stage, judged));
    }

    text.push_str(&worst_table(outcome));
    text.push_str(&loads_section(outcome, loads));

    if !outcome.skipped.is_empty() {
        text.push_str("\n## Nets an arc can't drive\n\n");
        for line in &outcome.skipped {
            writeln!(text, "- {line}").unwrap();
        }
    }

    text.push_str(&misses(outcome, full));
    let path = folder.join(REPORT_FILE);
    std::fs::write(&path, text).map_err(|e| err!("{}: {e}", path.display()))?;
    Ok(path)
}

/// One line of the table of stages
pub fn stage_row(arc: &str, net: &str, stage: &Stage, judged: &Judged) -> String {
    let driver = &stage.prediction.driver;
    let ramp = &driver.ramp;
    format!(
        "| {arc} | {} | {net} | {:.1} | {:.0} | {:.1} | {:.1} | {} | {:.3} of {:.2} fF | {} | {} | {} |\n",
        sense(stage.edge),
        stage.slew / PS,
        ramp.rd,
        ramp.t0 / PS,
        ramp.dt / PS,
        if ramp.flagged { "flagged" } else { "" },
        driver.ceff / driver.total,
        driver.total / FF,
        errors_text(&judged.ours),
        errors_text(&judged.played_errors),
        errors_text(&judged.lumped),
    )
}

/// Our model's far-end figures on the trees with each receiver load
fn loads_section(outcome: &Outcome, loads: &[LoadErrors]) -> String {
    let mut text = String::from(
        "\n## Receiver loads\n\n\
         Every stage on a tree is solved again with the ramp that our model fits, and the sinks loaded in four ways: \
         the Liberty pin capacitance of the edge (the model above), C1 alone, C2 alone, and C1 until the sink passes \
         the input's delay threshold with C2 after it. C1 is the charge into the pin up to the threshold over the \
         swing up to it, and C2 the charge from there until the cell settles over the rest of the swing, both from \
         the Liberty's `receiver_capacitance`. Each figure is the worst far-end error of the stage.\n\n\
         | load | worst delay | worst slew | mean size, delay | mean size, slew |\n|---|---|---|---|---|\n",
    );
    let count = loads.len().max(1) as f64;
    let worst = |values: &[f64]| values.iter().fold(0.0_f64, |w, &v| if v.abs() > w.abs() { v } else { w });
    let mean = |values: &[f64]| values.iter().map(|v| v.abs()).sum::<f64>() / count;
    for (k, name) in LOADS.iter().enumerate() {
        let delays: Vec<f64> = loads.iter().map(|l| l.errors[k].delay).collect();
        let slews: Vec<f64> = loads.iter().map(|l| l.errors[k].slew).collect();
        writeln!(text, "| {name} | {:+.3} | {:+.3} | {:.3} | {:.3} |", worst(&delays), worst(&slews), mean(&delays), mean(&slews)).unwrap();
    }

    text.push_str("\n| receiver | edge | pin capacitance fF | C1 fF | C2 fF |\n|---|---|---|---|---|\n");
    let mut seen: Vec<(String, Edge)> = Vec::new();
    for load in loads {
        let stage = &outcome.stages[load.stage];
        let case = &outcome.nets[stage.net].case;
        let receiver = format!("{} {}", case.receiver.cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(&case.receiver.cell), case.receiver.pin);
        if seen.contains(&(receiver.clone(), stage.edge)) {
            continue;
        }
        writeln!(text, "| {receiver} | {} | {:.3} | {:.3} | {:.3} |", sense(stage.edge), load.pin_load / FF, load.c1 / FF, load.c2 / FF).unwrap();
        seen.push((receiver, stage.edge));
    }

    text.push_str("\n| stage |");
    for name in LOADS {
        write!(text, " {name} delay | {name} slew |").unwrap();
    }
    text.push_str("\n|---|");
    text.push_str(&"---|---|".repeat(LOADS.len()));
    text.push('\n');
    for load in loads {
        write!(text, "| {} |", outcome.stages[load.stage].name).unwrap();
        for errors in &load.errors {
            write!(text, " {:+.3} | {:+.3} |", errors.delay, errors.slew).unwrap();
        }
        text.push('\n');
    }
    text
}

/// Rows in the table of the worst stages
pub const WORST_ROWS: usize = 12;

/// Our model's largest figure of one stage, with the values it compares:
/// (figure, what, ngspice, ours, played back, lumped)
fn largest_of(stage: &Stage, judged: &Judged) -> (f64, String, f64, f64, f64, f64) {
    let prediction = &stage.prediction;
    let mut best = (
        error_figure(prediction.driver.pin_delay, judged.reference.pin_delay),
        "driver-pin delay".to_string(),
        judged.reference.pin_delay,
        prediction.driver.pin_delay,
        judged.played_pin,
        prediction.lumped_delay,
    );
    for (k, measured) in judged.reference.sinks.iter().enumerate() {
        let (ours, played) = (&prediction.sinks[k], &judged.played[k]);
        for (what, reference, predicted, back, lumped) in [
            ("delay", measured.delay, ours.delay, played.delay, prediction.lumped_delay),
            ("slew", measured.slew, ours.slew, played.slew, prediction.lumped_slew),
        ] {
            let figure = error_figure(predicted, reference);
            if figure.abs() > best.0.abs() {
                best = (figure, format!("{} {what}", measured.sink), reference, predicted, back, lumped);
            }
        }
    }
    best
}

/// The stages where our model is furthest from ngspice, in picoseconds
fn worst_table(outcome: &Outcome) -> String {
    let mut rows: Vec<(f64, String)> = outcome
        .judged
        .iter()
        .map(|judged| {
            let stage = &outcome.stages[judged.stage];
            let (figure, what, reference, ours, played, lumped) = largest_of(stage, judged);
            let row = format!(
                "| {} | {what} | {:.2} | {:.2} | {:.2} | {:.2} | {figure:+.3} |\n",
                stage.name,
                reference / PS,
                ours / PS,
                played / PS,
                lumped / PS
            );
            (figure.abs(), row)
        })
        .collect();
    rows.sort_by(|a, b| b.0.total_cmp(&a.0));
    let mut text = format!(
        "\n## Worst stages\n\nThe {} stages where our model is furthest from ngspice, each at its largest figure, in ps.\n\n\
         | stage | where | ngspice | ours | played back | lumped | figure |\n|---|---|---|---|---|---|---|\n",
        WORST_ROWS.min(rows.len())
    );
    for (_, row) in rows.iter().take(WORST_ROWS) {
        text.push_str(row);
    }
    text
}

/// The stages of our model over the bound, and the arcs they belong to
fn misses(outcome: &Outcome, full: bool) -> String {
    let missed: Vec<(&Judged, bool)> =
        outcome.judged.iter().zip(&outcome.listed).filter(|(j, _)| !j.ours.within()).map(|(j, l)| (j, *l)).collect();
    let mut text = String::from("\n## Misses\n\n");
    if missed.is_empty() {
        writeln!(text, "Our model is within the bound at every stage of the {}.", if full { "full set" } else { "sample" }).unwrap();
        return text;
    }
    text.push_str(
        "A stage that `signoff/pending` lists under its key is left out of the two figures above, and a listed stage \
         of the run that meets the bound is counted in `listed_passing`, which the sign-off holds at 0. A stage over the bound and not listed makes its figure fail.\n\n\
         | stage | pending key | listed | driver pin | far-end delay | far-end slew |\n|---|---|---|---|---|---|\n",
    );
    let mut arcs: Vec<&str> = Vec::new();
    for (judged, listed) in missed {
        let stage = &outcome.stages[judged.stage];
        let key = super::stage_key(&outcome.arcs, &outcome.nets, &outcome.targets, stage);
        writeln!(text, "| {} | `{}{key}` | {} | {} |", stage.name, super::misses::PREFIX, if listed { "yes" } else { "no" }, errors_text(&judged.ours)).unwrap();
        let arc = outcome.arcs[stage.arc].name.as_str();
        if !arcs.contains(&arc) {
            arcs.push(arc);
        }
    }
    writeln!(text, "\nThe model misses on these arcs: {}.", arcs.join(", ")).unwrap();
    text
}
