use std::collections::BTreeSet;

use crate::cells::Edge;
use crate::pending;
use crate::{bail, Result};

/// Pending rows of stages whose model misses the stage or driver-pin bound
pub const PREFIX: &str = "miss:stage:";

fn word(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

/// A stage's key in the pending list, after the prefix: the cell without
/// its library prefix, the related pin, the output pin, the edge, the net
/// and the input slew aimed at in ps (`dfrtp_4/CLK/Q/fall/m2_min_2000_shielded/100`)
pub fn key(cell: &str, related: &str, pin: &str, edge: Edge, net: &str, aim: f64) -> String {
    format!("{cell}/{related}/{pin}/{}/{net}/{}", word(edge), (aim * 1e12).round())
}

/// The stage keys that the pending list holds. A row under the prefix
/// whose key has not its six parts, or an aim that is not a whole number
/// of ps, fails.
pub fn listed(pending_text: &str) -> Result<BTreeSet<String>> {
    let mut keys = BTreeSet::new();
    for row in pending::parse(pending_text)? {
        let Some(key) = row.key.strip_prefix(PREFIX) else { continue };
        let parts: Vec<&str> = key.split('/').collect();
        let edge_ok = parts.len() == 6 && (parts[3] == "rise" || parts[3] == "fall");
        let aim_ok = parts.len() == 6 && parts[5].parse::<u32>().is_ok_and(|ps| ps > 0);
        if parts.len() != 6 || parts.iter().any(|p| p.is_empty()) || !edge_ok || !aim_ok {
            bail!("pending row {}: a stage key is CELL/RELATED/PIN/EDGE/NET/AIM_PS", row.key);
        }
        keys.insert(key.to_string());
    }
    Ok(keys)
}

/// Which stages of a run are listed misses, with `keys` and `passes` in the
/// run's order, and the listed stages of the run that meet the bound, whose
/// rows must go. A listed key that the run doesn't hold must still name a
/// stage that some run could (`known`).
pub fn split(keys: &[String], passes: &[bool], listed: &BTreeSet<String>, known: impl Fn(&str) -> bool) -> Result<(Vec<bool>, Vec<String>)> {
    if keys.len() != passes.len() {
        bail!("{} stage keys for {} verdicts", keys.len(), passes.len());
    }
    let mut passing = Vec::new();
    for key in listed {
        match keys.iter().position(|k| k == key) {
            Some(s) if passes[s] => passing.push(key.clone()),
            Some(_) => {}
            None if !known(key) => bail!("{PREFIX}{key} names no arc, edge and net of the stage bench"),
            None => {}
        }
    }
    Ok((keys.iter().map(|k| listed.contains(k)).collect(), passing))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_key_names_the_stage_and_its_aim() {
        assert_eq!(key("dfrtp_4", "CLK", "Q", Edge::Fall, "m2_min_2000_shielded", 100e-12), "dfrtp_4/CLK/Q/fall/m2_min_2000_shielded/100");
    }

    #[test]
    fn rows_under_the_prefix_are_read_and_garbled_ones_fail() {
        let text = "miss:stage:clkinv_2/A/Y/fall/m1_min_2000_shielded/100  far-end slew 2.8\nmiss:wires-taps  other\n";
        let keys = listed(text).unwrap();
        assert_eq!(keys.len(), 1);
        assert!(keys.contains("clkinv_2/A/Y/fall/m1_min_2000_shielded/100"));
        for bad in [
            "miss:stage:clkinv_2/A/Y/fall/m1_min_2000_shielded  no aim",
            "miss:stage:clkinv_2/A/Y/down/m1_min_2000_shielded/100  no such edge",
            "miss:stage:clkinv_2/A/Y/fall/m1_min_2000_shielded/1e2  not whole",
            "miss:stage:clkinv_2//Y/fall/m1_min_2000_shielded/100  empty part",
        ] {
            assert!(listed(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn a_listed_stage_that_passes_is_counted_and_one_that_names_nothing_fails() {
        let keys = vec!["a/A/Y/fall/n1/100".to_string(), "a/A/Y/rise/n1/100".to_string()];
        let listed: BTreeSet<String> = ["a/A/Y/fall/n1/100".to_string()].into();
        assert_eq!(split(&keys, &[false, true], &listed, |_| true).unwrap(), (vec![true, false], vec![]));
        assert_eq!(split(&keys, &[true, true], &listed, |_| true).unwrap().1, vec!["a/A/Y/fall/n1/100".to_string()]);
        let elsewhere: BTreeSet<String> = ["a/A/Y/fall/n2/100".to_string()].into();
        assert_eq!(split(&keys, &[true, true], &elsewhere, |_| true).unwrap(), (vec![false, false], vec![]));
        assert!(split(&keys, &[true, true], &elsewhere, |_| false).is_err());
        assert!(split(&keys, &[true], &listed, |_| true).is_err());
    }
}
