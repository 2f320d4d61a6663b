use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use plotters::prelude::*;

use super::compare::{figure_text, Comparison, NetComparison};
use crate::{bail, err, Result};

pub const REPORT_FILE: &str = "extraction.md";
pub const R_HISTOGRAM_FILE: &str = "extraction_r.svg";
pub const C_HISTOGRAM_FILE: &str = "extraction_c.svg";

/// Rows in each table of worst nets
pub const WORST_ROWS: usize = 10;

const MAX_BINS: i64 = 80;
const BAR_COLOUR: RGBColor = RGBColor(70, 110, 170);
const BOUND_COLOUR: RGBColor = RGBColor(200, 30, 30);

/// Counts in bins of fixed width, bin `i` of `counts` starting at
/// `(i - half_bins) * width`
#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub width: f64,
    pub half_bins: i64,
    pub counts: Vec<usize>,
}

impl Histogram {
    pub fn low(&self) -> f64 {
        -(self.half_bins as f64) * self.width
    }

    pub fn high(&self) -> f64 {
        self.half_bins as f64 * self.width
    }

    /// Lower edge, upper edge and count of every bin
    pub fn bins(&self) -> impl Iterator<Item = (f64, f64, usize)> + '_ {
        self.counts.iter().enumerate().map(|(i, &count)| {
            let edge = i as i64 - self.half_bins;
            (edge as f64 * self.width, (edge + 1) as f64 * self.width, count)
        })
    }
}

/// Bin of a value, counted from zero. A value on an edge goes to the bin
/// nearer zero, so an error of exactly the bound stays inside the bound
/// lines, as it is not a miss either.
fn bin_index(value: f64, width: f64) -> i64 {
    let q = value / width;
    if q > 0.0 { q.ceil() as i64 - 1 } else { q.floor() as i64 }
}

fn half_bins_for(values: &[f64], width: f64, per_bound: i64) -> i64 {
    let widest = values.iter().map(|v| (v / width).abs().ceil() as i64).max().unwrap_or(0);
    widest.max(per_bound + 1)
}

/// Bins a bound wide, halves or quarters of it, whichever gives the finest
/// bins within MAX_BINS. The bound is divided by a power of two only, so it
/// stays exactly on a bin edge. The range is symmetric and reaches past the
/// largest value, however far out, because no value may be left off.
pub fn histogram(values: &[f64], bound: f64) -> Result<Histogram> {
    if !(bound.is_finite() && bound > 0.0) {
        bail!("histogram bound of {bound} is not a positive finite figure");
    }
    if values.is_empty() {
        bail!("no values to draw");
    }
    if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
        bail!("histogram value {bad} is not finite");
    }

    let mut choice = None;
    for per_bound in [4, 2, 1] {
        let width = bound / per_bound as f64;
        let half_bins = half_bins_for(values, width, per_bound);
        choice = Some((width, half_bins));
        if 2 * half_bins <= MAX_BINS {
            break;
        }
    }
    let (width, half_bins) = choice.expect("one width at least");

    let mut counts = vec![0; 2 * half_bins as usize];
    for &value in values {
        let index = bin_index(value, width) + half_bins;
        if !(0..2 * half_bins).contains(&index) {
            bail!("value {value} falls outside the histogram of {half_bins} bins of {width} each side");
        }
        counts[index as usize] += 1;
    }
    Ok(Histogram { width, half_bins, counts })
}

/// Words on one chart
pub struct Labels<'a> {
    pub title: &'a str,
    pub x: &'a str,
    pub y: &'a str,
}

/// Draws the histogram as SVG with the bound as two vertical lines at plus
/// and minus the bound
pub fn draw_histogram(path: &Path, values: &[f64], bound: f64, labels: &Labels) -> Result<Histogram> {
    let histogram = histogram(values, bound)?;
    let failed = |e: &dyn std::fmt::Display| err!("{}: {e}", path.display());
    let top = *histogram.counts.iter().max().expect("bins") as u32 + 1;

    let root = SVGBackend::new(path, (900, 520)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| failed(&e))?;
    let mut chart = ChartBuilder::on(&root)
        .caption(labels.title, ("sans-serif", 22))
        .margin(16)
        .x_label_area_size(50)
        .y_label_area_size(60)
        .build_cartesian_2d(histogram.low()..histogram.high(), 0u32..top)
        .map_err(|e| failed(&e))?;
    chart
        .configure_mesh()
        .disable_x_mesh()
        .x_desc(labels.x)
        .y_desc(labels.y)
        .draw()
        .map_err(|e| failed(&e))?;

    let bars = histogram
        .bins()
        .filter(|&(_, _, count)| count > 0)
        .map(|(low, high, count)| {
            let gap = 0.04 * histogram.width;
            Rectangle::new([(low + gap, 0), (high - gap, count as u32)], BAR_COLOUR.filled())
        });
    chart.draw_series(bars).map_err(|e| failed(&e))?;

    let lines = [-bound, bound].map(|x| PathElement::new(vec![(x, 0), (x, top)], BOUND_COLOUR.stroke_width(2)));
    chart.draw_series(lines).map_err(|e| failed(&e))?;

    root.present().map_err(|e| failed(&e))?;
    Ok(histogram)
}

/// Files of one report
#[derive(Debug, Clone, PartialEq)]
pub struct Written {
    pub report: PathBuf,
    pub r_histogram: PathBuf,
    pub c_histogram: PathBuf,
}

fn pct(value: f64) -> String {
    format!("{value:+.2}")
}

fn r_row(net: &NetComparison) -> String {
    let sink = net.worst();
    format!(
        "| {} | {} | {} | {} | {} | {} | {} | {} |",
        net.figures.net,
        net.figures.layer,
        net.figures.kind,
        net.figures.length_um,
        sink.sink,
        figure_text(sink.magic_ohm),
        figure_text(sink.peer_ohm),
        pct(net.r_pct()),
    )
}

fn c_row(net: &NetComparison) -> String {
    format!(
        "| {} | {} | {} | {} | {} | {} | {} |",
        net.figures.net,
        net.figures.layer,
        net.figures.kind,
        net.figures.length_um,
        figure_text(net.figures.magic_cap * 1e15),
        figure_text(net.figures.peer_cap * 1e15),
        pct(net.c_pct),
    )
}

fn nets_word(count: usize) -> &'static str {
    if count == 1 { "net" } else { "nets" }
}

/// Markdown text of the report. The run and the hand checks must both be
/// given, because a report without them cannot be traced or checked.
pub fn render(comparison: &Comparison, run: &str, hand_checks: &str) -> Result<String> {
    if run.trim().is_empty() {
        bail!("the report names no run");
    }
    if hand_checks.trim().is_empty() {
        bail!("the report has no hand checks");
    }
    let bounds = comparison.bounds;
    let nets = comparison.nets.len();
    let sinks = comparison.sink_errors().len();
    let r_misses = comparison.r_misses();
    let c_misses = comparison.c_misses();
    let mut text = String::new();

    // design and run
    let _ = writeln!(text, "# Extraction, Magic against kpex\n");
    let _ = writeln!(
        text,
        "Every test net is extracted by Magic and by kpex (2.5D, RC) from the same GDS. For each net we compare \
         the total capacitance of the signal net and the resistance from the driver pin to each sink pin. \
         The error is (Magic - kpex) / kpex, so kpex is the reference, and the R error of a net is that of its \
         worst sink. The specification allows {} % on R and {} % on C for every net.\n",
        bounds.r_pct, bounds.c_pct
    );
    let _ = writeln!(text, "The figures below come from this run:\n\n```text\n{}\n```\n", run.trim());

    // summary
    let _ = writeln!(text, "## Results\n");
    let _ = writeln!(
        text,
        "{nets} {} with {sinks} sinks were compared. {} {} the R bound and {} {} the C bound. \
         Every net past a bound is kept in the histograms and listed by name in the pending list.\n",
        nets_word(nets),
        r_misses.len(),
        if r_misses.len() == 1 { "net misses" } else { "nets miss" },
        c_misses.len(),
        if c_misses.len() == 1 { "net misses" } else { "nets miss" },
    );
    let worst_r = comparison.worst_r();
    let worst_c = comparison.worst_c();
    let _ = writeln!(text, "| Figure | Bound (%) | Worst net | Worst error (%) | Nets past the bound |");
    let _ = writeln!(text, "| --- | --- | --- | --- | --- |");
    let _ = writeln!(
        text,
        "| R | {} | {} (sink {}) | {} | {} |",
        bounds.r_pct,
        worst_r.figures.net,
        worst_r.worst().sink,
        pct(worst_r.r_pct()),
        r_misses.len()
    );
    let _ = writeln!(
        text,
        "| C | {} | {} | {} | {} |\n",
        bounds.c_pct,
        worst_c.figures.net,
        pct(worst_c.c_pct),
        c_misses.len()
    );
    let _ = writeln!(text, "The R histogram counts one entry a sink and the C histogram one a net. The red lines mark the bounds.\n");
    let _ = writeln!(text, "![R error of every sink]({R_HISTOGRAM_FILE})\n");
    let _ = writeln!(text, "![C error of every net]({C_HISTOGRAM_FILE})\n");

    // worst nets
    let _ = writeln!(text, "## Worst nets by R\n");
    let _ = writeln!(text, "| Net | Layer | Kind | Length (um) | Sink | Magic (ohm) | kpex (ohm) | Error (%) |");
    let _ = writeln!(text, "| --- | --- | --- | --- | --- | --- | --- | --- |");
    for net in comparison.worst_by_r(WORST_ROWS) {
        let _ = writeln!(text, "{}", r_row(net));
    }
    let _ = writeln!(text, "\n## Worst nets by C\n");
    let _ = writeln!(text, "| Net | Layer | Kind | Length (um) | Magic (fF) | kpex (fF) | Error (%) |");
    let _ = writeln!(text, "| --- | --- | --- | --- | --- | --- | --- |");
    for net in comparison.worst_by_c(WORST_ROWS) {
        let _ = writeln!(text, "{}", c_row(net));
    }

    // misses
    let _ = writeln!(text, "\n## Nets past a bound\n");
    if r_misses.is_empty() && c_misses.is_empty() {
        let _ = writeln!(text, "Every net is within both bounds.");
    } else {
        let _ = writeln!(text, "| Net | Figure | Magic | kpex | Error (%) |");
        let _ = writeln!(text, "| --- | --- | --- | --- | --- |");
        for net in &comparison.nets {
            if net.r_miss {
                let sink = net.worst();
                let _ = writeln!(
                    text,
                    "| {} | R to {} | {} ohm | {} ohm | {} |",
                    net.figures.net,
                    sink.sink,
                    figure_text(sink.magic_ohm),
                    figure_text(sink.peer_ohm),
                    pct(net.r_pct())
                );
            }
            if net.c_miss {
                let _ = writeln!(
                    text,
                    "| {} | C | {} fF | {} fF | {} |",
                    net.figures.net,
                    figure_text(net.figures.magic_cap * 1e15),
                    figure_text(net.figures.peer_cap * 1e15),
                    pct(net.c_pct)
                );
            }
        }
    }

    // hand checks
    let _ = writeln!(text, "\n## Hand checks\n");
    let _ = writeln!(text, "{}", hand_checks.trim());
    Ok(text)
}

/// Writes the report and both histograms into `folder`
pub fn write_report(comparison: &Comparison, run: &str, hand_checks: &str, folder: &Path) -> Result<Written> {
    let text = render(comparison, run, hand_checks)?;
    if !folder.is_dir() {
        bail!("report folder {} does not exist", folder.display());
    }
    let written = Written {
        report: folder.join(REPORT_FILE),
        r_histogram: folder.join(R_HISTOGRAM_FILE),
        c_histogram: folder.join(C_HISTOGRAM_FILE),
    };

    let r_labels = Labels {
        title: "R error of every sink, Magic against kpex",
        x: "R error, Magic against kpex (%)",
        y: "Sinks",
    };
    draw_histogram(&written.r_histogram, &comparison.sink_errors(), comparison.bounds.r_pct, &r_labels)?;
    let c_labels = Labels {
        title: "C error of every net, Magic against kpex",
        x: "C error, Magic against kpex (%)",
        y: "Nets",
    };
    draw_histogram(&written.c_histogram, &comparison.cap_errors(), comparison.bounds.c_pct, &c_labels)?;

    std::fs::write(&written.report, text).map_err(|e| err!("{}: {e}", written.report.display()))?;
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::wires::compare::compare;
    use crate::wires::compare::tests::{net, SPEC};

    fn total(histogram: &Histogram) -> usize {
        histogram.counts.iter().sum()
    }

    fn bin_of(histogram: &Histogram, value: f64) -> (f64, f64) {
        let (low, high, _) = histogram
            .bins()
            .find(|&(low, high, _)| if value > 0.0 { low < value && value <= high } else { low <= value && value < high })
            .expect("value inside the range");
        (low, high)
    }

    #[test]
    fn bound_is_a_bin_edge() {
        for bound in [5.0, 15.0, 0.3, 7.0] {
            let histogram = histogram(&[0.1, -2.0, 3.0], bound).unwrap();
            let steps = bound / histogram.width;
            assert_eq!(steps, steps.round(), "bound {bound}");
            assert!(histogram.high() > bound && histogram.low() < -bound);
        }
    }

    #[test]
    fn value_on_the_bound_stays_inside() {
        let histogram = histogram(&[5.0, -5.0], 5.0).unwrap();
        assert_eq!(bin_of(&histogram, 5.0).1, 5.0);
        assert_eq!(bin_of(&histogram, -5.0).0, -5.0);
        let counted: Vec<(f64, f64)> = histogram.bins().filter(|b| b.2 > 0).map(|b| (b.0, b.1)).collect();
        assert_eq!(counted, [(-5.0, -3.75), (3.75, 5.0)]);
    }

    #[test]
    fn value_past_the_bound_is_outside() {
        let histogram = histogram(&[5.0001, -5.0001], 5.0).unwrap();
        let counted: Vec<(f64, f64)> = histogram.bins().filter(|b| b.2 > 0).map(|b| (b.0, b.1)).collect();
        assert_eq!(counted, [(-6.25, -5.0), (5.0, 6.25)]);
    }

    #[test]
    fn range_reaches_the_extremes() {
        for values in [vec![-40.0, 1.0, 90.0], vec![90.0, 1.0, -40.0], vec![-3000.0, 0.0]] {
            let histogram = histogram(&values, 5.0).unwrap();
            assert_eq!(total(&histogram), values.len());
            for &value in &values {
                assert!(histogram.low() <= value && value <= histogram.high(), "{value}");
            }
            assert_eq!(histogram.low(), -histogram.high());
        }
    }

    #[test]
    fn far_values_widen_the_bins() {
        let near = histogram(&[6.0], 5.0).unwrap();
        assert_eq!(near.width, 1.25);
        let far = histogram(&[90.0], 5.0).unwrap();
        assert_eq!(far.width, 2.5);
        let farther = histogram(&[3000.0], 5.0).unwrap();
        assert_eq!(farther.width, 5.0);
        assert_eq!(total(&farther), 1);
    }

    #[test]
    fn bad_histogram_input_fails() {
        assert!(histogram(&[], 5.0).is_err());
        assert!(histogram(&[1.0, f64::NAN], 5.0).is_err());
        assert!(histogram(&[f64::INFINITY], 5.0).is_err());
        assert!(histogram(&[1.0], 0.0).is_err());
        assert!(histogram(&[1.0], f64::NAN).is_err());
    }

    fn made_up() -> Comparison {
        let mut nets = Vec::new();
        for (i, (c_error, r_error)) in [(2.0, 1.0), (-18.0, 0.5), (4.0, -7.5), (0.0, 6.2), (1.0, 0.1)].iter().enumerate() {
            let peer_cap = 20e-15 + i as f64 * 1e-15;
            let peer_ohm = 100.0 + 10.0 * i as f64;
            nets.push(net(
                &format!("m{}_min_{}_open", i % 3 + 1, 20 * (i + 1)),
                peer_cap * (1.0 + c_error / 100.0),
                peer_cap,
                &[("r0", peer_ohm * (1.0 + r_error / 100.0), peer_ohm), ("r1", peer_ohm * 1.01, peer_ohm)],
            ));
        }
        compare(&nets, &SPEC).unwrap()
    }

    fn bound_lines(svg: &str) -> Vec<(String, String)> {
        let colour = format!("stroke=\"#{:02X}{:02X}{:02X}\"", BOUND_COLOUR.0, BOUND_COLOUR.1, BOUND_COLOUR.2);
        svg.lines()
            .filter(|line| line.contains("<polyline") && line.contains(&colour))
            .map(|line| {
                let points = line.split("points=\"").nth(1).unwrap().split('"').next().unwrap();
                let xs: Vec<&str> = points.split_whitespace().map(|p| p.split(',').next().unwrap()).collect();
                assert_eq!(xs.len(), 2, "{line}");
                (xs[0].to_string(), xs[1].to_string())
            })
            .collect()
    }

    #[test]
    fn writes_report_and_histograms() {
        let folder = std::env::temp_dir().join(format!("ustrip_extraction_report_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let comparison = made_up();
        let written = write_report(&comparison, "ustrip wires on the made-up nets", "One hand check.", &folder).unwrap();

        for path in [&written.report, &written.r_histogram, &written.c_histogram] {
            assert!(path.is_file(), "{}", path.display());
        }
        for path in [&written.r_histogram, &written.c_histogram] {
            let svg = std::fs::read_to_string(path).unwrap();
            let lines = bound_lines(&svg);
            assert_eq!(lines.len(), 2, "{}", path.display());
            for (x1, x2) in &lines {
                assert_eq!(x1, x2, "bound line is not vertical");
            }
            assert_ne!(lines[0].0, lines[1].0);
            assert!(svg.contains("Magic against kpex (%)"));
        }
        let r_svg = std::fs::read_to_string(&written.r_histogram).unwrap();
        let bars = format!("fill=\"#{:02X}{:02X}{:02X}\"", BAR_COLOUR.0, BAR_COLOUR.1, BAR_COLOUR.2);
        let drawn = r_svg.matches(&bars).count();
        let filled = histogram(&comparison.sink_errors(), 5.0).unwrap().counts.iter().filter(|&&c| c > 0).count();
        assert_eq!(drawn, filled);

        let report = std::fs::read_to_string(&written.report).unwrap();
        assert!(report.contains(&format!("({R_HISTOGRAM_FILE})")));
        assert!(report.contains(&format!("({C_HISTOGRAM_FILE})")));
        assert!(report.contains("ustrip wires on the made-up nets"));
        assert!(report.contains("## Hand checks\n\nOne hand check."));
        assert!(report.contains("2 nets miss the R bound and 1 net misses the C bound"));
        assert!(report.contains("| m3_min_60_open | R to r0 | "));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn worst_tables_are_capped_and_ordered() {
        let mut nets = Vec::new();
        for i in 0..14 {
            let error = if i % 2 == 0 { i as f64 } else { -(i as f64) };
            nets.push(net(&format!("n{i}"), 10e-15 * (1.0 + error / 100.0), 10e-15, &[("r0", 100.0 + error, 100.0)]));
        }
        let comparison = compare(&nets, &SPEC).unwrap();
        let report = render(&comparison, "run", "checks").unwrap();
        let section = |title: &str| {
            let start = report.find(title).unwrap();
            let rest = &report[start..];
            let end = rest[1..].find("\n## ").map_or(rest.len(), |e| e + 1);
            rest[..end].lines().filter(|l| l.starts_with("| n")).map(|l| l.split(" | ").next().unwrap().to_string()).collect::<Vec<_>>()
        };
        let r_rows = section("## Worst nets by R");
        assert_eq!(r_rows.len(), WORST_ROWS);
        assert_eq!(r_rows[0], "| n13");
        assert_eq!(r_rows[1], "| n12");
        assert_eq!(section("## Worst nets by C").len(), WORST_ROWS);
    }

    #[test]
    fn report_without_run_or_hand_checks_fails() {
        let comparison = made_up();
        assert!(render(&comparison, "", "checks").is_err());
        assert!(render(&comparison, "run", "  \n").is_err());
        let missing = std::env::temp_dir().join(format!("ustrip_no_such_folder_{}", std::process::id()));
        assert!(write_report(&comparison, "run", "checks", &missing).is_err());
    }
}
