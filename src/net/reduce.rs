use std::fmt::Write as _;

use crate::net::tree::Tree;
use crate::{bail, err, Result};

/// Driving-point admittance at the root, Y(s) = y1 s + y2 s^2 + y3 s^3 + ...
/// A tree gives y1 > 0 (its total capacitance), y2 < 0 and y3 > 0.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Moments {
    pub y1: f64,
    pub y2: f64,
    pub y3: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Reduction {
    Pi { near: f64, resistance: f64, far: f64 },
    Lumped { cap: f64, reason: String },
}

/// Under a thousandth of the smallest resistor the pi shields less than any
/// wire of the net, and a star of N equal branches (R/N) needs N = 1000 to get there.
pub const PI_FLOOR: f64 = 1e-3;

/// Elmore delay from the root to every node
pub fn elmore(tree: &Tree) -> Vec<f64> {
    let count = tree.len();
    let mut downstream = tree.cap.clone();
    for i in (1..count).rev() {
        downstream[tree.parent[i]] += downstream[i];
    }

    let mut delay = vec![0.0; count];
    for i in 1..count {
        delay[i] = delay[tree.parent[i]] + tree.resistance[i] * downstream[i];
    }
    delay
}

pub fn moments(tree: &Tree) -> Moments {
    let count = tree.len();
    let mut y1 = tree.cap.clone();
    let mut y2 = vec![0.0; count];
    let mut y3 = vec![0.0; count];
    for i in (1..count).rev() {
        // y / (1 + R y) to third order; every term keeps its sign, so nothing cancels
        let r = tree.resistance[i];
        let (a1, a2, a3) = (y1[i], y2[i], y3[i]);
        let parent = tree.parent[i];
        y1[parent] += a1;
        y2[parent] += a2 - r * a1 * a1;
        y3[parent] += a3 - 2.0 * r * a1 * a2 + r * r * a1 * a1 * a1;
    }
    Moments { y1: y1[0], y2: y2[0], y3: y3[0] }
}

/// O'Brien and Savarino's pi of three moments, as (near, resistance, far)
pub fn pi_of(moments: &Moments) -> Result<(f64, f64, f64)> {
    let Moments { y1, y2, y3 } = *moments;
    let finite = y1.is_finite() && y2.is_finite() && y3.is_finite();
    if !(finite && y1 > 0.0 && y2 < 0.0 && y3 > 0.0) {
        bail!("moments y1 {y1:e}, y2 {y2:e}, y3 {y3:e} have no pi, because a tree gives y1 > 0, y2 < 0 and y3 > 0");
    }

    // Ratios keep small moments from underflowing when squared
    let ratio = y3 / y2;
    let far = y2 / ratio;
    let resistance = -ratio * ratio / y2;
    let near = y1 - far;
    if !far.is_finite() || !resistance.is_finite() {
        bail!("moments y1 {y1:e}, y2 {y2:e}, y3 {y3:e} give a pi of far {far:e} F and {resistance:e} ohm");
    }

    // A tree has y1 y3 >= y2^2, so near is never negative. It lands a few ulps
    // below zero when all of y1 sits behind one resistor, and we clear that.
    if near < -1e-9 * y1 {
        bail!("moments y1 {y1:e}, y2 {y2:e}, y3 {y3:e} give a near capacitance of {near:e} F, which no RC tree has");
    }
    Ok((near.max(0.0), resistance, far))
}

/// The net's moments and its pi, or its total capacitance where no pi is
/// defined. A garbled tree or a moment that no tree can give fails.
pub fn reduce(tree: &Tree) -> Result<(Moments, Reduction)> {
    tree.check()?;
    let name = &tree.name;
    let moments = moments(tree);
    let Moments { y1, y2, y3 } = moments;
    if !(y1.is_finite() && y2.is_finite() && y3.is_finite()) {
        bail!("{name}: the moments y1 {y1:e}, y2 {y2:e}, y3 {y3:e} are not finite");
    }
    if y1 <= 0.0 {
        bail!("{name}: the net has a total capacitance of {y1:e} F");
    }
    let lumped = |reason: String| Ok((moments, Reduction::Lumped { cap: y1, reason }));

    // Purely capacitive
    if tree.len() == 1 {
        return lumped("one node".into());
    }
    if y2 == 0.0 && y3 == 0.0 {
        return lumped("no capacitance lies behind a resistor".into());
    }

    let (near, resistance, far) = pi_of(&moments).map_err(|e| err!("{name}: {e}"))?;
    if far <= f64::EPSILON * y1 {
        return lumped(format!("far capacitance {far:.3e} F is under the rounding of the total {y1:.3e} F"));
    }
    if let Some(smallest) = tree.smallest_resistor()
        && resistance < PI_FLOOR * smallest
    {
        return lumped(format!("pi resistance {} is under PI_FLOOR ({PI_FLOOR}) of the smallest resistor {}", ohms(resistance), ohms(smallest)));
    }
    Ok((moments, Reduction::Pi { near, resistance, far }))
}

fn ohms(value: f64) -> String {
    let (scale, unit) = match value {
        v if v < 1e-3 => (1e-6, "uohm"),
        v if v < 1.0 => (1e-3, "mohm"),
        v if v < 1e3 => (1.0, "ohm"),
        v if v < 1e6 => (1e3, "kohm"),
        _ => (1e6, "Mohm"),
    };
    format!("{:.3} {unit}", value / scale)
}

// Uniform line

/// Moments of a uniform line of resistance `rl` and capacitance `c` behind a
/// lumped series `rv`
pub fn line_moments(rv: f64, rl: f64, c: f64) -> Moments {
    Moments { y1: c, y2: -c * c * (rv + rl / 3.0), y3: c * c * c * (2.0 * rl * rl / 15.0 + 2.0 * rv * rl / 3.0 + rv * rv) }
}

/// A line of `sections` equal pi sections behind `rv`, driven at node 0 and
/// ending in one sink. An `rv` of 0 puts the line's first node at the root.
fn ladder(name: &str, rv: f64, rl: f64, c: f64, sections: usize) -> Tree {
    let mut tree = Tree { name: name.into(), names: vec!["driver".into()], parent: vec![0], resistance: vec![0.0], cap: vec![0.0], sinks: vec![] };
    if rv > 0.0 {
        tree.names.push("line0".into());
        tree.parent.push(0);
        tree.resistance.push(rv);
        tree.cap.push(0.0);
    }

    let share = c / sections as f64;
    let first = tree.len() - 1;
    tree.cap[first] = share / 2.0;
    for k in 1..=sections {
        tree.parent.push(tree.len() - 1);
        tree.names.push(format!("line{k}"));
        tree.resistance.push(rl / sections as f64);
        tree.cap.push(if k == sections { share / 2.0 } else { share });
    }
    tree.sinks.push(("far".into(), tree.len() - 1));
    tree
}

// Hand checks

/// Closed forms agree with the code to rounding, and this bound still sees a
/// factor of 2 or a swap.
pub const HAND_CHECK_EXACT: f64 = 1e-9;

/// Allowed gap between a ladder of 200 sections and the uniform line. The
/// ladder's own error is near 1e-5.
pub const HAND_CHECK_LADDER: f64 = 0.005;

pub const LADDER_SECTIONS: usize = 200;

/// One figure of a hand check. Its error is a share of `scale`, which is the
/// hand value itself, or the total capacitance for a pi's capacitors.
#[derive(Debug, Clone, PartialEq)]
pub struct HandFigure {
    pub name: String,
    pub unit: &'static str,
    pub computed: f64,
    pub hand: f64,
    pub scale: f64,
    pub bound: f64,
    pub passed: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct HandCheck {
    pub title: String,
    pub figures: Vec<HandFigure>,
    pub passed: bool,
}

impl HandFigure {
    pub fn new(name: &str, unit: &'static str, computed: f64, hand: f64, scale: f64, bound: f64) -> HandFigure {
        let passed = ((computed - hand) / scale).abs() <= bound;
        HandFigure { name: name.into(), unit, computed, hand, scale, bound, passed }
    }

    pub fn error(&self) -> f64 {
        (self.computed - self.hand) / self.scale
    }
}

impl HandCheck {
    pub fn new(title: &str, figures: Vec<HandFigure>) -> HandCheck {
        let passed = !figures.is_empty() && figures.iter().all(|f| f.passed);
        HandCheck { title: title.to_string(), figures, passed }
    }

    /// One line a figure, then the verdict
    pub fn report(&self) -> String {
        let mut report = String::new();
        for f in &self.figures {
            let unit = f.unit;
            writeln!(
                report,
                "{} {}: computed {:.6e} {unit}, by hand {:.6e} {unit}, error {:+.2e} of {:.3e} {unit} (bound {:e}){}",
                self.title,
                f.name,
                f.computed,
                f.hand,
                f.error(),
                f.scale,
                f.bound,
                if f.passed { "" } else { ", outside the bound" }
            )
            .unwrap();
        }
        writeln!(report, "{}: {}", self.title, if self.passed { "passes" } else { "fails" }).unwrap();
        report
    }
}

fn three_segments(r: [f64; 3], c: [f64; 3]) -> Tree {
    Tree {
        name: "ladder".into(),
        names: ["driver", "n1", "n2", "n3"].map(String::from).to_vec(),
        parent: vec![0, 0, 1, 2],
        resistance: vec![0.0, r[0], r[1], r[2]],
        cap: vec![2e-15, c[0], c[1], c[2]],
        sinks: vec![("n3".into(), 3)],
    }
}

/// Elmore delay of a three-segment ladder R1 C1 R2 C2 R3 C3 against the hand sum
pub fn hand_check_elmore() -> Result<HandCheck> {
    let [r1, r2, r3] = [100.0, 250.0, 40.0];
    let [c1, c2, c3] = [10e-15, 4e-15, 25e-15];
    let delay = elmore(&three_segments([r1, r2, r3], [c1, c2, c3]));

    let t1 = r1 * (c1 + c2 + c3);
    let t2 = t1 + r2 * (c2 + c3);
    let t3 = t2 + r3 * c3;
    let figures = [("n1", t1), ("n2", t2), ("n3", t3)]
        .iter()
        .enumerate()
        .map(|(k, &(node, hand))| HandFigure::new(node, "s", delay[k + 1], hand, hand, HAND_CHECK_EXACT))
        .collect();
    Ok(HandCheck::new("Elmore ladder", figures))
}

/// Moments and pi of one R and one C: y1 = C, y2 = -R C^2, y3 = R^2 C^3,
/// so far = C, near = 0 and the pi's R is R
pub fn hand_check_single_rc() -> Result<HandCheck> {
    let (r, c) = (1.5e3, 20e-15);
    let tree = Tree::single_rc("single RC", r, c);
    let (moments, reduction) = reduce(&tree)?;
    let Reduction::Pi { near, resistance, far } = reduction else {
        bail!("single RC: reduced to {reduction:?} instead of a pi");
    };

    let bound = HAND_CHECK_EXACT;
    let y2 = -r * c * c;
    let y3 = r * r * c * c * c;
    let figures = vec![
        HandFigure::new("y1", "F", moments.y1, c, c, bound),
        HandFigure::new("y2", "F s", moments.y2, y2, y2.abs(), bound),
        HandFigure::new("y3", "F s^2", moments.y3, y3, y3, bound),
        HandFigure::new("near", "F", near, 0.0, c, bound),
        HandFigure::new("far", "F", far, c, c, bound),
        HandFigure::new("resistance", "ohm", resistance, r, r, bound),
    ];
    Ok(HandCheck::new("one R one C", figures))
}

/// Pi of a uniform line against C/6, 5C/6 and 12 Rl/25, from the closed form
/// and from a ladder of 200 equal sections
pub fn hand_check_line() -> Result<HandCheck> {
    let (rl, c) = (1.8e3, 400e-15);
    let (near, resistance, far) = pi_of(&line_moments(0.0, rl, c))?;
    let (_, reduction) = reduce(&ladder("uniform line", 0.0, rl, c, LADDER_SECTIONS))?;
    let Reduction::Pi { near: ladder_near, resistance: ladder_resistance, far: ladder_far } = reduction else {
        bail!("uniform line: the ladder reduced to {reduction:?} instead of a pi");
    };

    let hand = (c / 6.0, 12.0 * rl / 25.0, 5.0 * c / 6.0);
    let exact = HAND_CHECK_EXACT;
    let loose = HAND_CHECK_LADDER;
    let figures = vec![
        HandFigure::new("closed form near", "F", near, hand.0, c, exact),
        HandFigure::new("closed form resistance", "ohm", resistance, hand.1, hand.1, exact),
        HandFigure::new("closed form far", "F", far, hand.2, c, exact),
        HandFigure::new("ladder near", "F", ladder_near, hand.0, c, loose),
        HandFigure::new("ladder resistance", "ohm", ladder_resistance, hand.1, hand.1, loose),
        HandFigure::new("ladder far", "F", ladder_far, hand.2, c, loose),
    ];
    Ok(HandCheck::new("uniform line", figures))
}

#[cfg(test)]
mod tests {
    use super::*;

    const K: f64 = 1e3;
    const F: f64 = 1e-15;

    fn tree(name: &str, parent: &[usize], resistance: &[f64], cap: &[f64]) -> Tree {
        let count = cap.len();
        Tree {
            name: name.into(),
            names: (0..count).map(|i| format!("n{i}")).collect(),
            parent: parent.to_vec(),
            resistance: resistance.to_vec(),
            cap: cap.to_vec(),
            sinks: vec![(format!("n{}", count - 1), count - 1)],
        }
    }

    fn close(a: f64, b: f64, bound: f64) -> bool {
        ((a - b) / b).abs() <= bound
    }

    fn star(branches: usize) -> Tree {
        let parent = vec![0; branches + 1];
        let mut resistance = vec![12.0; branches + 1];
        resistance[0] = 0.0;
        let mut cap = vec![1.0 * F; branches + 1];
        cap[0] = 5.0 * F;
        tree("star", &parent, &resistance, &cap)
    }

    #[test]
    fn elmore_sums_the_downstream_capacitance_of_a_branched_tree() {
        // root -1k- a -2k- b -0.5k- d, and a -3k- c
        // downstream: d 6, b 9, c 4, a 15 fF
        // a = 1k 15f = 15 ps, b = 15 + 2k 9f = 33 ps, c = 15 + 3k 4f = 27 ps,
        // d = 33 + 0.5k 6f = 36 ps
        let net = tree("branched", &[0, 0, 1, 1, 2], &[0.0, 1.0 * K, 2.0 * K, 3.0 * K, 0.5 * K], &[1.0 * F, 2.0 * F, 3.0 * F, 4.0 * F, 6.0 * F]);
        let delay = elmore(&net);
        let hand = [0.0, 15e-12, 33e-12, 27e-12, 36e-12];
        assert_eq!(delay[0], 0.0);
        for i in 1..5 {
            assert!(close(delay[i], hand[i], 1e-12), "node {i}: {} against {}", delay[i], hand[i]);
        }
    }

    #[test]
    fn moments_of_a_two_level_tree_match_the_hand_values() {
        // root 1 fF -1k- a 2 fF, then a -2k- b 3 fF and a -3k- c 4 fF, in kohm and fF
        // b through 2k: 3, -2 9 = -18, 4 27 = 108
        // c through 3k: 4, -3 16 = -48, 9 64 = 576
        // at a: 9, -66, 684
        // a through 1k: 9, -66 - 81 = -147, 684 + 2 9 66 + 729 = 2601
        // root: y1 = 10 fF, y2 = -147 kohm fF^2, y3 = 2601 kohm^2 fF^3
        // far = 147^2 / 2601 = (49/17)^2 fF, near = 10 - far, R = 2601^2 / 147^3 kohm
        let net = tree("two level", &[0, 0, 1, 1], &[0.0, 1.0 * K, 2.0 * K, 3.0 * K], &[1.0 * F, 2.0 * F, 3.0 * F, 4.0 * F]);
        let m = moments(&net);
        assert!(close(m.y1, 10.0 * F, 1e-12));
        assert!(close(m.y2, -147.0 * K * F * F, 1e-12));
        assert!(close(m.y3, 2601.0 * K * K * F * F * F, 1e-12));

        // y2 is also minus the sum of C times the Elmore delay
        let delay = elmore(&net);
        let weighted: f64 = net.cap.iter().zip(&delay).map(|(c, t)| c * t).sum();
        assert!(close(m.y2, -weighted, 1e-12));

        let (_, reduction) = reduce(&net).unwrap();
        let far = (49.0_f64 / 17.0).powi(2) * F;
        let Reduction::Pi { near, resistance, far: got_far } = reduction else { panic!("{reduction:?}") };
        assert!(close(got_far, far, 1e-12));
        assert!(close(near, 10.0 * F - far, 1e-12));
        assert!(close(resistance, 2601.0_f64.powi(2) / 147.0_f64.powi(3) * K, 1e-12));
    }

    #[test]
    fn near_and_far_come_back_in_order_both_ways() {
        for (near_cap, far_cap) in [(2.0 * F, 7.0 * F), (7.0 * F, 2.0 * F)] {
            let net = tree("pi", &[0, 0], &[0.0, 800.0], &[near_cap, far_cap]);
            let (_, reduction) = reduce(&net).unwrap();
            let Reduction::Pi { near, resistance, far } = reduction else { panic!("{reduction:?}") };
            assert!(close(near, near_cap, 1e-12), "near {near} against {near_cap}");
            assert!(close(far, far_cap, 1e-12), "far {far} against {far_cap}");
            assert!(close(resistance, 800.0, 1e-12));
        }
    }

    #[test]
    fn a_one_node_net_is_lumped() {
        let (moments, reduction) = reduce(&tree("one", &[0], &[0.0], &[3.0 * F])).unwrap();
        assert_eq!(moments, Moments { y1: 3.0 * F, y2: 0.0, y3: 0.0 });
        assert_eq!(reduction, Reduction::Lumped { cap: 3.0 * F, reason: "one node".into() });
    }

    #[test]
    fn capacitance_only_at_the_root_is_lumped() {
        let (_, reduction) = reduce(&tree("bare", &[0, 0], &[0.0, 50.0], &[3.0 * F, 0.0])).unwrap();
        assert!(matches!(reduction, Reduction::Lumped { cap, .. } if cap == 3.0 * F), "{reduction:?}");
    }

    #[test]
    fn a_far_capacitance_at_rounding_level_is_lumped_just_past_the_rule() {
        let root = 10.0 * F;
        let below = tree("below", &[0, 0], &[0.0, 100.0], &[root, 0.5 * f64::EPSILON * root]);
        let (_, reduction) = reduce(&below).unwrap();
        let Reduction::Lumped { reason, .. } = reduction else { panic!("{reduction:?}") };
        assert!(reason.starts_with("far capacitance"), "{reason}");

        let above = tree("above", &[0, 0], &[0.0, 100.0], &[root, 2.0 * f64::EPSILON * root]);
        let (_, reduction) = reduce(&above).unwrap();
        assert!(matches!(reduction, Reduction::Pi { resistance, .. } if close(resistance, 100.0, 1e-9)), "{reduction:?}");
    }

    #[test]
    fn the_pi_floor_lumps_just_past_it_and_not_before() {
        // A star of N equal branches has a pi resistance of R / N
        let (_, reduction) = reduce(&star(999)).unwrap();
        assert!(matches!(reduction, Reduction::Pi { resistance, .. } if close(resistance, 12.0 / 999.0, 1e-9)), "{reduction:?}");

        let (moments, reduction) = reduce(&star(1001)).unwrap();
        let Reduction::Lumped { cap, reason } = reduction else { panic!("{reduction:?}") };
        assert_eq!(cap, moments.y1);
        assert!(close(cap, 1006.0 * F, 1e-12));
        assert_eq!(reason, "pi resistance 11.988 mohm is under PI_FLOOR (0.001) of the smallest resistor 12.000 ohm");
    }

    #[test]
    fn garbled_trees_fail_with_the_net_name() {
        let good = tree("garbled", &[0, 0, 1], &[0.0, 100.0, 200.0], &[1.0 * F, 2.0 * F, 3.0 * F]);
        assert!(reduce(&good).is_ok());

        let mut nan = good.clone();
        nan.cap[2] = f64::NAN;
        let message = reduce(&nan).unwrap_err().0;
        assert!(message.starts_with("garbled: node n2 has a capacitance of NaN"), "{message}");

        let mut negative = good.clone();
        negative.cap[1] = -F;
        assert!(reduce(&negative).unwrap_err().0.starts_with("garbled: node n1"));

        let mut open = good.clone();
        open.resistance[2] = 0.0;
        assert!(reduce(&open).unwrap_err().0.starts_with("garbled: the resistor above node n2"));

        let mut backwards = good.clone();
        backwards.parent[1] = 2;
        assert!(reduce(&backwards).unwrap_err().0.starts_with("garbled: node n1 comes before"));

        let mut short = good.clone();
        short.cap.pop();
        assert!(reduce(&short).unwrap_err().0.starts_with("garbled: 3 names, 3 parents, 3 resistors and 2 capacitances"));

        let empty = Tree { name: "empty".into(), names: vec![], parent: vec![], resistance: vec![], cap: vec![], sinks: vec![] };
        assert!(reduce(&empty).unwrap_err().0.starts_with("empty: the net has no node"));

        let uncharged = tree("uncharged", &[0], &[0.0], &[0.0]);
        assert!(reduce(&uncharged).unwrap_err().0.starts_with("uncharged: the net has a total capacitance of 0"));
    }

    #[test]
    fn moments_that_overflow_fail_rather_than_lump() {
        let huge = tree("huge", &[0, 0], &[0.0, 1e200], &[1.0 * F, 1e100]);
        let message = reduce(&huge).unwrap_err().0;
        assert!(message.starts_with("huge: the moments"), "{message}");
    }

    #[test]
    fn moments_no_tree_gives_have_no_pi() {
        let good = Moments { y1: 10.0 * F, y2: -147.0 * K * F * F, y3: 2601.0 * K * K * F * F * F };
        assert!(pi_of(&good).is_ok());
        assert!(pi_of(&Moments { y2: -good.y2, ..good }).is_err());
        assert!(pi_of(&Moments { y3: 0.0, ..good }).is_err());
        assert!(pi_of(&Moments { y1: 0.0, ..good }).is_err());
        assert!(pi_of(&Moments { y1: f64::NAN, ..good }).is_err());
        assert!(pi_of(&Moments { y3: f64::INFINITY, ..good }).is_err());

        // far = 8.3 fF above a y1 of 5 fF leaves a negative near
        let message = pi_of(&Moments { y1: 5.0 * F, ..good }).unwrap_err().0;
        assert!(message.contains("no RC tree has"), "{message}");
    }

    #[test]
    fn the_line_closed_form_gives_the_textbook_pi() {
        let (rl, c) = (2.0 * K, 300.0 * F);
        let (near, resistance, far) = pi_of(&line_moments(0.0, rl, c)).unwrap();
        assert!(close(near, c / 6.0, 1e-12));
        assert!(close(far, 5.0 * c / 6.0, 1e-12));
        assert!(close(resistance, 12.0 * rl / 25.0, 1e-12));
    }

    #[test]
    fn a_ladder_of_200_sections_meets_the_line_closed_form() {
        for rv in [0.0, 300.0, 5.0 * K] {
            let (rl, c) = (1.8 * K, 400.0 * F);
            let net = ladder("line", rv, rl, c, LADDER_SECTIONS);
            let (moments, reduction) = reduce(&net).unwrap();
            let closed = line_moments(rv, rl, c);
            assert!(close(moments.y1, closed.y1, 0.005));
            assert!(close(moments.y2, closed.y2, 0.005));
            assert!(close(moments.y3, closed.y3, 0.005));

            let (near, resistance, far) = pi_of(&closed).unwrap();
            let Reduction::Pi { near: ladder_near, resistance: ladder_resistance, far: ladder_far } = reduction else { panic!("{reduction:?}") };
            assert!(((ladder_near - near) / c).abs() <= 0.005, "Rv {rv}: near {ladder_near} against {near}");
            assert!(((ladder_far - far) / c).abs() <= 0.005, "Rv {rv}: far {ladder_far} against {far}");
            assert!(close(ladder_resistance, resistance, 0.005), "Rv {rv}: {ladder_resistance} against {resistance} ohm");
        }
    }

    #[test]
    fn the_distributed_long_wire_has_the_pi_of_a_line() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/m1_min_2000_shielded.rc");
        let (name, network) = crate::net::rc::read_network(&std::fs::read_to_string(path).unwrap()).unwrap();
        let tree = Tree::from_network(&network, &name, &[0.0]).unwrap();
        let (moments, reduction) = reduce(&tree).unwrap();
        let Reduction::Pi { near, far, .. } = reduction else { panic!("{reduction:?}") };
        let c = moments.y1;
        assert!((far / c / (5.0 / 6.0) - 1.0).abs() <= 0.03, "C_far / C = {}", far / c);

        // A swap of the pi's capacitances must show on the near side
        let swapped_near = far;
        assert!((swapped_near - near).abs() > c / 2.0, "near {near} and far {far} of {c}");
    }

    #[test]
    fn the_hand_checks_pass() {
        for check in [hand_check_elmore(), hand_check_single_rc(), hand_check_line()] {
            let check = check.unwrap();
            assert!(check.passed, "{}", check.report());
            assert!(check.report().ends_with(": passes\n"), "{}", check.report());
        }
    }

    #[test]
    fn the_hand_check_bounds_see_a_factor_of_two_and_a_swap() {
        let c = 400.0 * F;
        let hand = (c / 6.0, 5.0 * c / 6.0);
        assert!(HandFigure::new("near", "F", hand.0, hand.0, c, HAND_CHECK_LADDER).passed);
        assert!(!HandFigure::new("near", "F", 2.0 * hand.0, hand.0, c, HAND_CHECK_LADDER).passed);
        assert!(!HandFigure::new("near", "F", hand.1, hand.0, c, HAND_CHECK_LADDER).passed);
        assert!(!HandFigure::new("far", "F", hand.0, hand.1, c, HAND_CHECK_LADDER).passed);

        let delay = 12.15e-12;
        assert!(!HandFigure::new("n3", "s", delay / 2.0, delay, delay, HAND_CHECK_EXACT).passed);
        assert!(!HandFigure::new("n3", "s", f64::NAN, delay, delay, HAND_CHECK_EXACT).passed);

        // near and far of one R and one C swapped
        let single = HandCheck::new("swap", vec![HandFigure::new("near", "F", c, 0.0, c, HAND_CHECK_EXACT), HandFigure::new("far", "F", 0.0, c, c, HAND_CHECK_EXACT)]);
        assert!(!single.passed);
        assert!(single.report().contains("outside the bound"));
        assert!(!HandCheck::new("empty", vec![]).passed);
    }
}
