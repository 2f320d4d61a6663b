use std::collections::BTreeSet;

use crate::{bail, Result};

/// One net as both extractors see it, capacitance in farad
#[derive(Debug, Clone, PartialEq)]
pub struct NetFigures {
    pub net: String,
    pub layer: String,
    pub kind: String,
    pub length_um: f64,
    pub magic_cap: f64,
    pub peer_cap: f64,
    pub sinks: Vec<SinkFigures>,
}

/// Resistance from the driver pin to one sink pin
#[derive(Debug, Clone, PartialEq)]
pub struct SinkFigures {
    pub sink: String,
    pub magic_ohm: f64,
    pub peer_ohm: f64,
}

/// Largest error allowed, percent of the kpex figure
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bounds {
    pub r_pct: f64,
    pub c_pct: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct NetComparison {
    pub figures: NetFigures,
    pub c_pct: f64,
    /// One a sink, in the order of `figures.sinks`
    pub sink_pct: Vec<f64>,
    pub worst_sink: usize,
    pub r_miss: bool,
    pub c_miss: bool,
}

impl NetComparison {
    pub fn r_pct(&self) -> f64 {
        self.sink_pct[self.worst_sink]
    }

    pub fn worst(&self) -> &SinkFigures {
        &self.figures.sinks[self.worst_sink]
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub bounds: Bounds,
    pub nets: Vec<NetComparison>,
    pub worst_r: usize,
    pub worst_c: usize,
}

impl Comparison {
    pub fn worst_r(&self) -> &NetComparison {
        &self.nets[self.worst_r]
    }

    pub fn worst_c(&self) -> &NetComparison {
        &self.nets[self.worst_c]
    }

    pub fn r_misses(&self) -> Vec<&NetComparison> {
        self.nets.iter().filter(|n| n.r_miss).collect()
    }

    pub fn c_misses(&self) -> Vec<&NetComparison> {
        self.nets.iter().filter(|n| n.c_miss).collect()
    }

    /// Every sink of every net, for the R histogram
    pub fn sink_errors(&self) -> Vec<f64> {
        self.nets.iter().flat_map(|n| n.sink_pct.iter().copied()).collect()
    }

    pub fn cap_errors(&self) -> Vec<f64> {
        self.nets.iter().map(|n| n.c_pct).collect()
    }

    /// The `count` nets of largest R error, largest first; ties keep the input order
    pub fn worst_by_r(&self, count: usize) -> Vec<&NetComparison> {
        worst_first(&self.nets, count, NetComparison::r_pct)
    }

    pub fn worst_by_c(&self, count: usize) -> Vec<&NetComparison> {
        worst_first(&self.nets, count, |n| n.c_pct)
    }
}

fn worst_first(nets: &[NetComparison], count: usize, error: impl Fn(&NetComparison) -> f64) -> Vec<&NetComparison> {
    let mut sorted: Vec<&NetComparison> = nets.iter().collect();
    sorted.sort_by(|a, b| error(b).abs().total_cmp(&error(a).abs()));
    sorted.truncate(count);
    sorted
}

/// Percent error of Magic, kpex being the reference
pub fn error_pct(magic: f64, peer: f64) -> f64 {
    100.0 * (magic - peer) / peer
}

/// Index of the first value of largest magnitude
pub fn largest_abs(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (i, v) in values.iter().enumerate() {
        if best.is_none_or(|b| v.abs() > values[b].abs()) {
            best = Some(i);
        }
    }
    best
}

fn check_figure(net: &str, what: &str, value: f64) -> Result<()> {
    if !(value.is_finite() && value > 0.0) {
        bail!("net {net}: {what} is {value}, not a positive finite figure");
    }
    Ok(())
}

fn check_name(net: &str, what: &str, name: &str) -> Result<()> {
    if name.is_empty() || name.contains(char::is_whitespace) {
        bail!("net '{net}': {what} '{name}' is empty or holds white space");
    }
    Ok(())
}

fn check_bounds(bounds: &Bounds) -> Result<()> {
    for (what, value) in [("R", bounds.r_pct), ("C", bounds.c_pct)] {
        if !(value.is_finite() && value > 0.0) {
            bail!("the {what} bound of {value} % is not a positive finite figure");
        }
    }
    Ok(())
}

fn compare_net(figures: &NetFigures, bounds: &Bounds) -> Result<NetComparison> {
    let net = figures.net.as_str();

    // names become pending keys of the form NAME:CHECK
    check_name(net, "net name", net)?;
    if net.contains(':') {
        bail!("net '{net}': a net name may not hold a colon, because it becomes part of a pending key");
    }
    check_name(net, "layer", &figures.layer)?;
    check_name(net, "kind", &figures.kind)?;
    check_figure(net, "the length", figures.length_um)?;

    check_figure(net, "the Magic capacitance", figures.magic_cap)?;
    check_figure(net, "the kpex capacitance", figures.peer_cap)?;
    if figures.sinks.is_empty() {
        bail!("net {net} has no sinks, so its resistance cannot be compared");
    }
    let mut names = BTreeSet::new();
    for sink in &figures.sinks {
        check_name(net, "sink", &sink.sink)?;
        if !names.insert(sink.sink.as_str()) {
            bail!("net {net}: sink {} is listed twice", sink.sink);
        }
        check_figure(net, &format!("the Magic resistance to {}", sink.sink), sink.magic_ohm)?;
        check_figure(net, &format!("the kpex resistance to {}", sink.sink), sink.peer_ohm)?;
    }

    let c_pct = error_pct(figures.magic_cap, figures.peer_cap);
    let sink_pct: Vec<f64> = figures.sinks.iter().map(|s| error_pct(s.magic_ohm, s.peer_ohm)).collect();
    let worst_sink = largest_abs(&sink_pct).expect("sinks checked above");
    Ok(NetComparison {
        figures: figures.clone(),
        c_pct,
        r_miss: sink_pct[worst_sink].abs() > bounds.r_pct,
        c_miss: c_pct.abs() > bounds.c_pct,
        sink_pct,
        worst_sink,
    })
}

pub fn compare(nets: &[NetFigures], bounds: &Bounds) -> Result<Comparison> {
    check_bounds(bounds)?;
    if nets.is_empty() {
        bail!("no nets to compare");
    }

    let mut seen = BTreeSet::new();
    let mut compared = Vec::with_capacity(nets.len());
    for figures in nets {
        if !seen.insert(figures.net.as_str()) {
            bail!("net {} is listed twice", figures.net);
        }
        compared.push(compare_net(figures, bounds)?);
    }

    let r: Vec<f64> = compared.iter().map(NetComparison::r_pct).collect();
    let c: Vec<f64> = compared.iter().map(|n| n.c_pct).collect();
    Ok(Comparison {
        bounds: *bounds,
        worst_r: largest_abs(&r).expect("nets checked above"),
        worst_c: largest_abs(&c).expect("nets checked above"),
        nets: compared,
    })
}

/// Shortest decimal form of a percentage that still lands on the right side
/// of the bound. A net at 5.004 % would otherwise read "5.0 %, past 5 %".
pub fn percent_text(value: f64, bound: f64) -> String {
    let past = value.abs() > bound;
    for decimals in 1..=6 {
        let text = format!("{:.*}", decimals, value.abs());
        let shown: f64 = text.parse().expect("formatted number");
        if (shown > bound) == past {
            return text;
        }
    }
    format!("{}", value.abs())
}

fn direction(value: f64) -> &'static str {
    if value < 0.0 { "under" } else { "over" }
}

/// Four significant digits, no exponent
pub fn figure_text(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let decimals = (3 - value.abs().log10().floor() as i32).max(0) as usize;
    format!("{:.*}", decimals, value)
}

/// Pending rows of the nets that miss a bound, R row before C row of each net
pub fn pending_rows(comparison: &Comparison) -> Vec<String> {
    let bounds = comparison.bounds;
    let mut rows = Vec::new();
    for net in &comparison.nets {
        let name = &net.figures.net;
        if net.r_miss {
            let sink = net.worst();
            rows.push(format!(
                "extraction-r:{name}  R to {} is {} % {} kpex ({} ohm against {} ohm), past the specification's {} %",
                sink.sink,
                percent_text(net.r_pct(), bounds.r_pct),
                direction(net.r_pct()),
                figure_text(sink.magic_ohm),
                figure_text(sink.peer_ohm),
                bounds.r_pct,
            ));
        }
        if net.c_miss {
            rows.push(format!(
                "extraction-c:{name}  C is {} % {} kpex ({} fF against {} fF), past the specification's {} %",
                percent_text(net.c_pct, bounds.c_pct),
                direction(net.c_pct),
                figure_text(net.figures.magic_cap * 1e15),
                figure_text(net.figures.peer_cap * 1e15),
                bounds.c_pct,
            ));
        }
    }
    rows
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub const SPEC: Bounds = Bounds { r_pct: 5.0, c_pct: 15.0 };

    pub fn net(name: &str, magic_cap: f64, peer_cap: f64, sinks: &[(&str, f64, f64)]) -> NetFigures {
        NetFigures {
            net: name.to_string(),
            layer: "met1".to_string(),
            kind: "open".to_string(),
            length_um: 100.0,
            magic_cap,
            peer_cap,
            sinks: sinks
                .iter()
                .map(|&(sink, magic_ohm, peer_ohm)| SinkFigures { sink: sink.to_string(), magic_ohm, peer_ohm })
                .collect(),
        }
    }

    fn one(figures: NetFigures) -> Result<NetComparison> {
        compare(&[figures], &SPEC).map(|c| c.nets[0].clone())
    }

    #[test]
    fn error_is_against_kpex() {
        let n = one(net("a", 11e-15, 10e-15, &[("r0", 90.0, 100.0)])).unwrap();
        assert!((n.c_pct - 10.0).abs() < 1e-9);
        assert!((n.r_pct() + 10.0).abs() < 1e-9);
    }

    #[test]
    fn r_bound_is_strict() {
        let past = one(net("a", 1e-15, 1e-15, &[("r0", 105.0001, 100.0)])).unwrap();
        assert!(past.r_miss && !past.c_miss);
        let under = one(net("a", 1e-15, 1e-15, &[("r0", 104.9999, 100.0)])).unwrap();
        assert!(!under.r_miss);
        let on = one(net("a", 1e-15, 1e-15, &[("r0", 105.0, 100.0)])).unwrap();
        assert!(!on.r_miss);
        let below = one(net("a", 1e-15, 1e-15, &[("r0", 94.9999, 100.0)])).unwrap();
        assert!(below.r_miss);
        let above = one(net("a", 1e-15, 1e-15, &[("r0", 95.0001, 100.0)])).unwrap();
        assert!(!above.r_miss);
    }

    #[test]
    fn c_bound_is_strict() {
        let past = one(net("a", 115.0001e-15, 100e-15, &[("r0", 1.0, 1.0)])).unwrap();
        assert!(past.c_miss && !past.r_miss);
        let under = one(net("a", 114.9999e-15, 100e-15, &[("r0", 1.0, 1.0)])).unwrap();
        assert!(!under.c_miss);
        let below = one(net("a", 84.9999e-15, 100e-15, &[("r0", 1.0, 1.0)])).unwrap();
        assert!(below.c_miss);
        let above = one(net("a", 85.0001e-15, 100e-15, &[("r0", 1.0, 1.0)])).unwrap();
        assert!(!above.c_miss);
    }

    #[test]
    fn worst_sink_in_both_orders() {
        let n = one(net("t", 1e-15, 1e-15, &[("r0", 102.0, 100.0), ("r1", 103.0, 100.0)])).unwrap();
        assert_eq!(n.worst().sink, "r1");
        let n = one(net("t", 1e-15, 1e-15, &[("r1", 103.0, 100.0), ("r0", 102.0, 100.0)])).unwrap();
        assert_eq!(n.worst().sink, "r1");
    }

    #[test]
    fn worst_sink_may_be_negative() {
        let n = one(net("t", 1e-15, 1e-15, &[("r0", 104.0, 100.0), ("r1", 93.0, 100.0)])).unwrap();
        assert_eq!(n.worst().sink, "r1");
        assert!(n.r_miss);
        let n = one(net("t", 1e-15, 1e-15, &[("r1", 93.0, 100.0), ("r0", 104.0, 100.0)])).unwrap();
        assert_eq!(n.worst().sink, "r1");
    }

    #[test]
    fn worst_net_in_both_orders() {
        let small = net("small", 102e-15, 100e-15, &[("r0", 101.0, 100.0)]);
        let large = net("large", 104e-15, 100e-15, &[("r0", 103.0, 100.0)]);
        for nets in [[small.clone(), large.clone()], [large, small]] {
            let c = compare(&nets, &SPEC).unwrap();
            assert_eq!(c.worst_r().figures.net, "large");
            assert_eq!(c.worst_c().figures.net, "large");
        }
    }

    #[test]
    fn worst_net_may_be_negative() {
        let positive = net("positive", 110e-15, 100e-15, &[("r0", 103.0, 100.0)]);
        let negative = net("negative", 80e-15, 100e-15, &[("r0", 96.0, 100.0)]);
        let mixed = net("mixed", 101e-15, 100e-15, &[("r0", 100.5, 100.0), ("r1", 95.5, 100.0)]);
        for nets in [[positive.clone(), negative.clone(), mixed.clone()], [mixed, negative, positive]] {
            let c = compare(&nets, &SPEC).unwrap();
            assert_eq!(c.worst_r().figures.net, "mixed");
            assert!((c.worst_r().r_pct() + 4.5).abs() < 1e-9);
            assert_eq!(c.worst_c().figures.net, "negative");
            assert!((c.worst_c().c_pct + 20.0).abs() < 1e-9);
        }
    }

    #[test]
    fn ranking_in_both_orders() {
        let a = net("a", 101e-15, 100e-15, &[("r0", 101.0, 100.0)]);
        let b = net("b", 97e-15, 100e-15, &[("r0", 97.0, 100.0)]);
        let c = net("c", 102e-15, 100e-15, &[("r0", 102.0, 100.0)]);
        for nets in [[a.clone(), b.clone(), c.clone()], [c, b, a]] {
            let comparison = compare(&nets, &SPEC).unwrap();
            let names: Vec<&str> = comparison.worst_by_r(2).iter().map(|n| n.figures.net.as_str()).collect();
            assert_eq!(names, ["b", "c"]);
            let names: Vec<&str> = comparison.worst_by_c(5).iter().map(|n| n.figures.net.as_str()).collect();
            assert_eq!(names, ["b", "c", "a"]);
        }
    }

    #[test]
    fn bad_figures_fail_naming_the_net() {
        for bad in [0.0, -1e-15, f64::NAN, f64::INFINITY] {
            for figures in [
                net("m2_min_20_open", bad, 1e-15, &[("r0", 1.0, 1.0)]),
                net("m2_min_20_open", 1e-15, bad, &[("r0", 1.0, 1.0)]),
                net("m2_min_20_open", 1e-15, 1e-15, &[("r0", bad, 1.0)]),
                net("m2_min_20_open", 1e-15, 1e-15, &[("r0", 1.0, 1.0), ("r1", 1.0, bad)]),
            ] {
                let message = one(figures).unwrap_err().0;
                assert!(message.contains("m2_min_20_open"), "{message}");
            }
        }
    }

    #[test]
    fn garbled_nets_fail() {
        assert!(compare(&[], &SPEC).is_err());
        assert!(one(net("a", 1e-15, 1e-15, &[])).is_err());
        assert!(one(net("", 1e-15, 1e-15, &[("r0", 1.0, 1.0)])).is_err());
        assert!(one(net("a b", 1e-15, 1e-15, &[("r0", 1.0, 1.0)])).is_err());
        assert!(one(net("a:b", 1e-15, 1e-15, &[("r0", 1.0, 1.0)])).is_err());
        assert!(one(net("a", 1e-15, 1e-15, &[("", 1.0, 1.0)])).is_err());
        assert!(one(net("a", 1e-15, 1e-15, &[("r0", 1.0, 1.0), ("r0", 1.0, 1.0)])).is_err());
        let mut figures = net("a", 1e-15, 1e-15, &[("r0", 1.0, 1.0)]);
        figures.length_um = 0.0;
        assert!(one(figures).is_err());
        let mut figures = net("a", 1e-15, 1e-15, &[("r0", 1.0, 1.0)]);
        figures.layer = String::new();
        assert!(one(figures).is_err());
        let twice = net("a", 1e-15, 1e-15, &[("r0", 1.0, 1.0)]);
        assert!(compare(&[twice.clone(), twice], &SPEC).is_err());
    }

    #[test]
    fn bad_bounds_fail() {
        let nets = [net("a", 1e-15, 1e-15, &[("r0", 1.0, 1.0)])];
        for bounds in [
            Bounds { r_pct: 0.0, c_pct: 15.0 },
            Bounds { r_pct: 5.0, c_pct: -15.0 },
            Bounds { r_pct: f64::NAN, c_pct: 15.0 },
        ] {
            assert!(compare(&nets, &bounds).is_err());
        }
    }

    #[test]
    fn pending_rows_name_the_misses() {
        let nets = [
            net("m1_min_2000_open", 10e-15, 10e-15, &[("r0", 412.3, 388.6)]),
            net("m2_min_20_open", 8e-15, 10e-15, &[("r0", 100.0, 100.0)]),
            net("m3_min_20_open", 10e-15, 10e-15, &[("r0", 100.0, 100.0)]),
        ];
        let rows = pending_rows(&compare(&nets, &SPEC).unwrap());
        assert_eq!(
            rows,
            [
                "extraction-r:m1_min_2000_open  R to r0 is 6.1 % over kpex (412.3 ohm against 388.6 ohm), past the specification's 5 %",
                "extraction-c:m2_min_20_open  C is 20.0 % under kpex (8.000 fF against 10.00 fF), past the specification's 15 %",
            ]
        );
        let parsed = crate::pending::parse(&rows.join("\n")).unwrap();
        assert_eq!(parsed[0].key, "extraction-r:m1_min_2000_open");
        assert_eq!(parsed[1].key, "extraction-c:m2_min_20_open");
        assert!(crate::pending::check(&rows.join("\n")).is_ok());
    }

    #[test]
    fn percent_text_keeps_the_side_of_the_bound() {
        assert_eq!(percent_text(6.14, 5.0), "6.1");
        assert_eq!(percent_text(-6.14, 5.0), "6.1");
        assert_eq!(percent_text(5.004, 5.0), "5.004");
        assert_eq!(percent_text(4.96, 5.0), "5.0");
        assert_eq!(percent_text(5.0, 5.0), "5.0");
    }

    #[test]
    fn figure_text_has_four_digits() {
        assert_eq!(figure_text(412.3), "412.3");
        assert_eq!(figure_text(3.14159), "3.142");
        assert_eq!(figure_text(12345.6), "12346");
        assert_eq!(figure_text(0.0123456), "0.01235");
    }
}
