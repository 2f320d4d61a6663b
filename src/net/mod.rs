pub mod bench;
pub mod distribute;
pub mod rc;
pub mod reduce;
pub mod solver;
pub mod tree;

use crate::cells::Edge;
use crate::kit::KitHeader;
use crate::{bail, Result};

/// The Thevenin driver of a stage: a ramp between the rails that starts at
/// `t0` and lasts `dt`, behind `rd`. A `dt` of 0 is a step at `t0`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Source {
    pub t0: f64,
    pub dt: f64,
    pub rd: f64,
    pub edge: Edge,
    pub vdd: f64,
}

impl Source {
    pub fn check(&self) -> Result<()> {
        let finite = [self.t0, self.dt, self.rd, self.vdd].iter().all(|v| v.is_finite());
        if !finite || self.t0 < 0.0 || self.dt < 0.0 || !(self.rd > 0.0) || !(self.vdd > 0.0) {
            bail!("a source of t0 {} s, dt {} s, Rd {} ohm and VDD {} V can't drive a net", self.t0, self.dt, self.rd, self.vdd);
        }
        Ok(())
    }

    /// Open-circuit voltage at time `t`
    pub fn voltage(&self, t: f64) -> f64 {
        let share = if t <= self.t0 {
            0.0
        } else if self.dt == 0.0 || t >= self.t0 + self.dt {
            1.0
        } else {
            (t - self.t0) / self.dt
        };
        match self.edge {
            Edge::Rise => self.vdd * share,
            Edge::Fall => self.vdd * (1.0 - share),
        }
    }

    /// When the ramp passes the input threshold, the time origin of every
    /// delay of the stage
    pub fn input_crossing(&self, levels: &Levels) -> f64 {
        match self.edge {
            Edge::Rise => self.t0 + self.dt * levels.input,
            Edge::Fall => self.t0 + self.dt * (1.0 - levels.input),
        }
    }
}

/// Thresholds of one edge as shares of VDD, and the slew derate, from the
/// header of the kit's Liberty as the tables use them
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub edge: Edge,
    pub input: f64,
    pub output: f64,
    pub slew_lower: f64,
    pub slew_upper: f64,
    pub derate: f64,
}

impl Levels {
    pub fn new(header: &KitHeader, edge: Edge) -> Result<Levels> {
        let t = &header.thresholds;
        let (input, output, lower, upper) = match edge {
            Edge::Rise => (t.input_rise, t.output_rise, t.slew_lower_rise, t.slew_upper_rise),
            Edge::Fall => (t.input_fall, t.output_fall, t.slew_lower_fall, t.slew_upper_fall),
        };
        let levels = Levels { edge, input: input / 100.0, output: output / 100.0, slew_lower: lower / 100.0, slew_upper: upper / 100.0, derate: header.slew_derate };
        let inside = |v: f64| v > 0.0 && v < 1.0;
        if !(inside(levels.input) && inside(levels.output) && inside(levels.slew_lower) && inside(levels.slew_upper))
            || !(levels.slew_lower < levels.slew_upper)
            || !(levels.derate > 0.0 && levels.derate <= 1.0)
        {
            bail!("the header's thresholds ({input}, {output}, {lower}, {upper} %, derate {}) can't time a {edge:?} edge", header.slew_derate);
        }
        Ok(levels)
    }

    /// The voltages that the slew is taken between, in the order the edge
    /// passes them
    pub fn slew_voltages(&self, vdd: f64) -> (f64, f64) {
        match self.edge {
            Edge::Rise => (self.slew_lower * vdd, self.slew_upper * vdd),
            Edge::Fall => (self.slew_upper * vdd, self.slew_lower * vdd),
        }
    }
}

/// Delay from the source's input crossing and slew at one sink
#[derive(Debug, Clone, PartialEq)]
pub struct SinkTiming {
    pub sink: String,
    pub delay: f64,
    pub slew: f64,
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::test_header;

    #[test]
    fn a_falling_ramp_passes_the_thresholds_from_the_top() {
        let mut header = test_header("tt");
        header.thresholds.input_fall = 40.0;
        header.thresholds.slew_lower_fall = 10.0;
        header.thresholds.slew_upper_fall = 90.0;
        let fall = Levels::new(&header, Edge::Fall).unwrap();
        let rise = Levels::new(&header, Edge::Rise).unwrap();
        let source = Source { t0: 1e-12, dt: 100e-12, rd: 1e3, edge: Edge::Fall, vdd: 1.8 };
        assert!((source.input_crossing(&fall) - 61e-12).abs() < 1e-18);
        assert!((source.voltage(61e-12) - 0.4 * 1.8).abs() < 1e-12);
        let rising = Source { edge: Edge::Rise, ..source };
        assert!((rising.input_crossing(&rise) - 51e-12).abs() < 1e-18);
        assert_eq!(fall.slew_voltages(1.8), (0.9 * 1.8, 0.1 * 1.8));
        assert_eq!(rise.slew_voltages(1.0), (0.2, 0.8));
    }

    #[test]
    fn a_step_source_switches_at_t0() {
        let step = Source { t0: 5e-12, dt: 0.0, rd: 1e3, edge: Edge::Rise, vdd: 1.8 };
        assert_eq!(step.voltage(5e-12), 0.0);
        assert_eq!(step.voltage(5.000001e-12), 1.8);
        assert!(step.check().is_ok());
        assert!(Source { dt: -1e-12, ..step }.check().is_err());
        assert!(Source { rd: 0.0, ..step }.check().is_err());
        assert!(Source { t0: f64::NAN, ..step }.check().is_err());
    }

    #[test]
    fn thresholds_out_of_order_fail() {
        let mut header = test_header("tt");
        header.thresholds.slew_lower_rise = 80.0;
        header.thresholds.slew_upper_rise = 20.0;
        assert!(Levels::new(&header, Edge::Rise).is_err());
        assert!(Levels::new(&header, Edge::Fall).is_ok());
        header.slew_derate = 0.0;
        assert!(Levels::new(&header, Edge::Fall).is_err());
    }
}
