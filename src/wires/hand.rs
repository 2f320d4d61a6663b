use crate::net::rc::Network;
use crate::net::reduce::{self, HandCheck as PiCheck, HandFigure};
use crate::net::tree::Tree;
use crate::tech::{ExtractRules, Metal};
use crate::Result;

/// Pass band of a resistance check, as a fraction of the hand value.
///
/// The closed form leaves out the wider metal of the contact pads and the
/// current spreading at the contacts. On our met1 to met3 runs from 20 um to
/// 500 um these moved R by 0.5 % at most (met2 at 20 um).
pub const R_BOUND: f64 = 0.02;

/// Pass band of a capacitance check, as a fraction of the hand value.
///
/// The closed form leaves out the contact pads and via stacks at the wire
/// ends, and the wire's coupling to the cells' own shapes under its ends. On
/// our runs these added 0.1 to 0.7 % to 500 um wires and 0.6 to 3.2 % to
/// 100 um wires, so the check is meant for wires of 100 um and longer (20 um
/// wires came out 3 to 16 % high, met3 with its via stacks the most). The
/// bound stays below the spread of the file's corner variants (met1 fringe
/// 34.41 and 49.59 against 40.57 aF/um).
pub const C_BOUND: f64 = 0.05;

/// Magic still gives the substrate 0.6366 atan(0.02 Ca s) of a shielded
/// edge's fringe, with Ca in aF/um² and s in um. These two constants come
/// from Magic's coupling extraction, not from the technology file. Our met1
/// runs at 0.14 and 0.5 um spacing agree with them to 0.1 % of the total C.
/// Magic writes 0.6366 rather than 2/pi, so we do too.
#[allow(clippy::approx_constant)]
const FRINGE_SHARE: f64 = 0.6366;
const FRINGE_DECAY: f64 = 0.02;

const AF: f64 = 1e-18;

/// A straight wire, with grounded shields along its whole length when `shield_spacing_um` is set
#[derive(Debug, Clone, PartialEq)]
pub struct WireGeometry {
    pub layer: Metal,
    pub length_um: f64,
    pub width_um: f64,
    pub shield_spacing_um: Option<f64>,
    pub shield_width_um: f64,
}

/// One comparison of an extracted value with its hand value
#[derive(Debug, Clone, PartialEq)]
pub struct HandCheck {
    pub what: String,
    pub extracted: f64,
    pub hand: f64,
    pub ratio: f64,
    pub pass: bool,
    pub note: String,
}

impl WireGeometry {
    fn describe(&self) -> String {
        let shield = match self.shield_spacing_um {
            Some(spacing) => format!("shielded at {spacing} um"),
            None => "open".to_string(),
        };
        format!("{} {} um x {} um {shield}", self.layer.name(), self.length_um, self.width_um)
    }

    fn validate(&self) -> Result<()> {
        let positive = |v: f64| v.is_finite() && v > 0.0;
        if !positive(self.length_um) || !positive(self.width_um) {
            crate::bail!("wire of {} um by {} um", self.length_um, self.width_um);
        }
        if let Some(spacing) = self.shield_spacing_um
            && (!positive(spacing) || !positive(self.shield_width_um))
        {
            crate::bail!("shield of {} um at {spacing} um", self.shield_width_um);
        }
        Ok(())
    }
}

/// R = Rs L / W + contacts
pub fn wire_r(rules: &ExtractRules, layer: Metal, length_um: f64, width_um: f64, contacts_ohm: f64) -> Result<f64> {
    Ok(rules.layer(layer)?.sheet_ohm * length_um / width_um + contacts_ohm)
}

/// C = Ca W L + Cf 2 (L + W)
pub fn wire_c_open(rules: &ExtractRules, layer: Metal, length_um: f64, width_um: f64) -> Result<f64> {
    let coefficients = rules.layer(layer)?;
    Ok((coefficients.area_af * width_um * length_um + coefficients.fringe_af * 2.0 * (length_um + width_um)) * AF)
}

/// C = Ca W L + Cf 2 W + 2 L (Cf 0.6366 atan(0.02 Ca s) + Cs / (s + s0)), open past the side halo
pub fn wire_c_shielded(rules: &ExtractRules, layer: Metal, length_um: f64, width_um: f64, spacing_um: f64) -> Result<f64> {
    shielded(rules, layer, length_um, width_um, spacing_um, 1.0)
}

/// Capacitance a um of a long wire, its ends left out, with shields at
/// `spacing_um` on both sides where given
pub fn c_per_um(rules: &ExtractRules, layer: Metal, width_um: f64, spacing_um: Option<f64>) -> Result<f64> {
    let at = |length: f64| match spacing_um {
        Some(spacing) => shielded(rules, layer, length, width_um, spacing, 1.0),
        None => wire_c_open(rules, layer, length, width_um),
    };
    Ok(at(1.0)? - at(0.0)?)
}

/// Capacitance of a square pad of side `side_um` to the substrate
pub fn pad_c(rules: &ExtractRules, layer: Metal, side_um: f64) -> Result<f64> {
    wire_c_open(rules, layer, side_um, side_um)
}

fn shielded(rules: &ExtractRules, layer: Metal, length_um: f64, width_um: f64, spacing_um: f64, sidewall_scale: f64) -> Result<f64> {
    if spacing_um >= rules.side_halo_um {
        return wire_c_open(rules, layer, length_um, width_um);
    }
    let coefficients = rules.layer(layer)?;
    let fringe_share = FRINGE_SHARE * (FRINGE_DECAY * coefficients.area_af * spacing_um).atan();
    let sidewall = sidewall_scale * coefficients.sidewall_af / (spacing_um + coefficients.sidewall_offset_um);
    let per_side = coefficients.fringe_af * fringe_share + sidewall;
    Ok((coefficients.area_af * width_um * length_um + coefficients.fringe_af * 2.0 * width_um + 2.0 * length_um * per_side) * AF)
}

/// Bound of the distributed network's pi against the pi of the drawn
/// structure, a share of the wire's C for the capacitors and of the hand R_pi
/// for the resistance
pub const PI_BOUND: f64 = 0.03;

/// The pi of a straight wire's distributed network, without pin loads,
/// against a uniform line behind its driver-end stack: `Rl` from the sheet
/// resistance and squares, `Rv` the hand resistance of the stack, `C` the
/// network's own total
pub fn check_pi(rules: &ExtractRules, geometry: &WireGeometry, stack_ohm: f64, network: &Network, name: &str) -> Result<PiCheck> {
    geometry.validate()?;
    if !(stack_ohm.is_finite() && stack_ohm >= 0.0) {
        crate::bail!("{name}: stack resistance of {stack_ohm} ohm");
    }
    let loads = vec![0.0; network.sinks.len()];
    let tree = Tree::from_network(network, name, &loads)?;
    let (near, resistance, far) = reduce::pi_of(&reduce::moments(&tree)).map_err(|e| crate::err!("{name}: {e}"))?;
    let c = tree.total_cap();
    let rl = wire_r(rules, geometry.layer, geometry.length_um, geometry.width_um, 0.0)?;
    let (hand_near, hand_resistance, hand_far) = reduce::pi_of(&reduce::line_moments(stack_ohm, rl, c))?;
    let figures = vec![
        HandFigure::new("C_near", "F", near, hand_near, c, PI_BOUND),
        HandFigure::new("C_far", "F", far, hand_far, c, PI_BOUND),
        HandFigure::new("R_pi", "ohm", resistance, hand_resistance, hand_resistance, PI_BOUND),
    ];
    Ok(PiCheck::new(&format!("{name} pi"), figures))
}

/// Extracted R of a straight wire, pin to pin, against the sheet resistance
/// and the contacts on its path (`contacts_ohm`).
///
/// The pins are the contact nodes, with the cells' li1 folded into them. The
/// li1 from the cells' pin labels adds about 7 ohm on our runs, which is more
/// than the bound on a short met3 wire. Magic 8.3.629 folds a contact's
/// resistance into the wire's resistor when no label splits the node there,
/// so the contacts are in the extracted value even with no resistor of their own.
pub fn check_r(rules: &ExtractRules, geometry: &WireGeometry, contacts_ohm: f64, extracted_ohm: f64) -> HandCheck {
    let what = format!("R {}", geometry.describe());
    let hand = geometry.validate().and_then(|()| {
        if !(contacts_ohm.is_finite() && contacts_ohm >= 0.0) {
            crate::bail!("contact resistance of {contacts_ohm} ohm");
        }
        wire_r(rules, geometry.layer, geometry.length_um, geometry.width_um, contacts_ohm)
    });
    judge(what, extracted_ohm, hand, R_BOUND, "ohm", None)
}

/// Extracted total C of a straight wire against the area, fringe and
/// sidewall coefficients. The extracted value holds the wire alone, that is
/// the net's C less that of the same cells extracted without the wire.
pub fn check_c(rules: &ExtractRules, geometry: &WireGeometry, extracted_farad: f64) -> HandCheck {
    let what = format!("C {}", geometry.describe());
    let (length, width) = (geometry.length_um, geometry.width_um);
    let hand = geometry.validate().and_then(|()| match geometry.shield_spacing_um {
        Some(spacing) => Ok((
            shielded(rules, geometry.layer, length, width, spacing, 1.0)?,
            Some(shielded(rules, geometry.layer, length, width, spacing, 0.5)?),
        )),
        None => Ok((wire_c_open(rules, geometry.layer, length, width)?, None)),
    });
    match hand {
        Ok((full, half)) => judge(what, extracted_farad, Ok(full), C_BOUND, "F", half),
        Err(e) => judge(what, extracted_farad, Err(e), C_BOUND, "F", None),
    }
}

/// Ratio and verdict. With `half_sidewall` given, an extracted value nearer
/// that hand value than the full one is named and fails.
fn judge(what: String, extracted: f64, hand: Result<f64>, bound: f64, unit: &str, half_sidewall: Option<f64>) -> HandCheck {
    let hand = match hand {
        Ok(hand) if hand.is_finite() && hand > 0.0 => hand,
        Ok(hand) => return failed(what, extracted, hand, format!("hand value of {hand} {unit}")),
        Err(e) => return failed(what, extracted, f64::NAN, format!("no hand value: {e}")),
    };
    if !(extracted.is_finite() && extracted > 0.0) {
        return failed(what, extracted, hand, format!("extracted value of {extracted} {unit}"));
    }

    let ratio = extracted / hand;
    let mut pass = (ratio - 1.0).abs() <= bound;
    let mut note = format!("bound {:.0} %", bound * 100.0);
    if let Some(half) = half_sidewall
        && (extracted - half).abs() < (extracted - hand).abs()
    {
        pass = false;
        note = format!("sidewall at half its coefficient: ratio {:.4} to the hand value with half the sidewall; {note}", extracted / half);
    }
    HandCheck { what, extracted, hand, ratio, pass, note }
}

fn failed(what: String, extracted: f64, hand: f64, note: String) -> HandCheck {
    HandCheck { what, extracted, hand, ratio: f64::NAN, pass: false, note }
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::tech::{Contact, ContactExtract, LayerExtract};

    fn rules() -> ExtractRules {
        let layer = |sheet_ohm, area_af, fringe_af, sidewall_af, sidewall_offset_um| LayerExtract {
            sheet_ohm,
            area_af,
            fringe_af,
            sidewall_af,
            sidewall_offset_um,
            overlap_af: Vec::new(),
            side_overlap_af: Vec::new(),
        };
        let mut layers = BTreeMap::new();
        layers.insert(Metal::Met1, layer(0.1, 20.0, 40.0, 50.0, 0.3));
        layers.insert(Metal::Met3, layer(0.05, 10.0, 40.0, 80.0, 0.5));
        let via = ContactExtract { ohm_per_cut: 5.0, cut_um: 0.15, spacing_um: 0.17, border_um: 0.055 };
        ExtractRules {
            style: "ngspice()".to_string(),
            cscale: 1.0,
            lambda: 1e6,
            side_halo_um: 8.0,
            layers,
            contacts: vec![(Contact::Via1, via)],
        }
    }

    fn wire(shield: Option<f64>) -> WireGeometry {
        WireGeometry { layer: Metal::Met1, length_um: 100.0, width_um: 0.2, shield_spacing_um: shield, shield_width_um: 0.14 }
    }

    #[test]
    fn closed_forms_by_hand() {
        let rules = rules();
        assert!((wire_r(&rules, Metal::Met1, 100.0, 0.2, 3.0).unwrap() - 53.0).abs() < 1e-9);

        // 20 x 0.2 x 100 + 40 x 2 x 100.2 aF
        let open = wire_c_open(&rules, Metal::Met1, 100.0, 0.2).unwrap();
        assert!((open - 8416e-18).abs() < 1e-24, "{open}");

        // 400 + 16 + 200 (40 x 0.6366 atan(0.02 x 20 x 0.2) + 50 / 0.5) aF
        let share = 0.6366 * 0.08f64.atan();
        let expected = (400.0 + 16.0 + 200.0 * (40.0 * share + 100.0)) * 1e-18;
        let shielded = wire_c_shielded(&rules, Metal::Met1, 100.0, 0.2, 0.2).unwrap();
        assert!((shielded - expected).abs() < 1e-24, "{shielded} {expected}");
    }

    #[test]
    fn a_shield_past_the_side_halo_is_not_seen() {
        let rules = rules();
        let open = wire_c_open(&rules, Metal::Met1, 100.0, 0.2).unwrap();
        assert_eq!(wire_c_shielded(&rules, Metal::Met1, 100.0, 0.2, 8.0).unwrap(), open);
        assert_ne!(wire_c_shielded(&rules, Metal::Met1, 100.0, 0.2, 7.99).unwrap(), open);
    }

    #[test]
    fn r_within_and_just_past_its_bound() {
        let rules = rules();
        let hand = wire_r(&rules, Metal::Met1, 100.0, 0.2, 3.0).unwrap();
        let check = check_r(&rules, &wire(None), 3.0, hand);
        assert!(check.pass && (check.ratio - 1.0).abs() < 1e-12, "{check:?}");
        for (factor, pass) in [(1.0199, true), (1.0201, false), (0.9801, true), (0.9799, false)] {
            let check = check_r(&rules, &wire(None), 3.0, hand * factor);
            assert_eq!(check.pass, pass, "{factor}: {check:?}");
        }
    }

    #[test]
    fn a_factor_of_two_in_r_fails() {
        let rules = rules();
        let hand = wire_r(&rules, Metal::Met1, 100.0, 0.2, 3.0).unwrap();
        for factor in [2.0, 0.5] {
            let check = check_r(&rules, &wire(None), 3.0, hand * factor);
            assert!(!check.pass, "{check:?}");
            assert!((check.ratio - factor).abs() < 1e-12);
        }
    }

    #[test]
    fn c_within_and_just_past_its_bound() {
        let rules = rules();
        for geometry in [wire(None), wire(Some(0.14))] {
            let hand = check_c(&rules, &geometry, 1e-15).hand;
            for (factor, pass) in [(1.0499, true), (1.0501, false), (0.9501, true), (0.9499, false)] {
                let check = check_c(&rules, &geometry, hand * factor);
                assert_eq!(check.pass, pass, "{factor}: {check:?}");
            }
        }
    }

    #[test]
    fn a_factor_of_two_in_c_fails() {
        let rules = rules();
        for geometry in [wire(None), wire(Some(0.14))] {
            let hand = check_c(&rules, &geometry, 1e-15).hand;
            for factor in [2.0, 0.5] {
                let check = check_c(&rules, &geometry, hand * factor);
                assert!(!check.pass, "{check:?}");
            }
        }
    }

    #[test]
    fn a_halved_sidewall_is_named() {
        let rules = rules();
        let geometry = wire(Some(0.14));
        let half = shielded(&rules, Metal::Met1, 100.0, 0.2, 0.14, 0.5).unwrap();
        let check = check_c(&rules, &geometry, half);
        assert!(!check.pass && check.note.contains("sidewall at half"), "{check:?}");
        assert!(check.note.contains("ratio 1.0000"), "{}", check.note);

        let full = check_c(&rules, &geometry, 1e-15).hand;
        let check = check_c(&rules, &geometry, full);
        assert!(check.pass && !check.note.contains("half"), "{check:?}");
    }

    #[test]
    fn the_nearer_sidewall_value_wins_in_either_order() {
        let rules = rules();
        let geometry = wire(Some(0.14));
        let full = check_c(&rules, &geometry, 1e-15).hand;
        let half = shielded(&rules, Metal::Met1, 100.0, 0.2, 0.14, 0.5).unwrap();
        let middle = 0.5 * (full + half);
        let step = 0.01 * (full - half);
        assert!(check_c(&rules, &geometry, middle - step).note.contains("sidewall at half"));
        assert!(!check_c(&rules, &geometry, middle + step).note.contains("sidewall at half"));
    }

    #[test]
    fn an_open_wire_never_names_the_sidewall() {
        let rules = rules();
        let check = check_c(&rules, &wire(None), 1e-16);
        assert!(!check.pass && !check.note.contains("sidewall"), "{check:?}");
    }

    #[test]
    fn a_missing_coefficient_fails() {
        let rules = rules();
        let mut geometry = wire(Some(0.14));
        geometry.layer = Metal::Met2;
        for check in [check_r(&rules, &geometry, 0.0, 10.0), check_c(&rules, &geometry, 1e-15)] {
            assert!(!check.pass && check.ratio.is_nan(), "{check:?}");
            assert!(check.note.contains("no extraction rules read for met2"), "{}", check.note);
        }
    }

    #[test]
    fn garbled_inputs_fail() {
        let rules = rules();
        for extracted in [f64::NAN, 0.0, -1e-15, f64::INFINITY] {
            assert!(!check_c(&rules, &wire(None), extracted).pass, "{extracted}");
            assert!(!check_r(&rules, &wire(None), 3.0, extracted * 1e15).pass, "{extracted}");
        }
        let mut flat = wire(Some(0.14));
        flat.length_um = 0.0;
        assert!(check_c(&rules, &flat, 1e-15).note.contains("no hand value"));
        let mut thin = wire(Some(0.14));
        thin.shield_width_um = f64::NAN;
        assert!(!check_c(&rules, &thin, 1e-15).pass);
        assert!(!check_r(&rules, &wire(None), -1.0, 50.0).pass);
        assert!(!check_r(&rules, &wire(None), f64::NAN, 50.0).pass);
    }
}
