use std::collections::{BTreeMap, VecDeque};

use nalgebra::{DMatrix, DVector};

use crate::{bail, Result};

/// Resistors and grounded capacitances of one net, nodes by name
#[derive(Debug, Clone, Default)]
pub struct Graph {
    pub names: Vec<String>,
    index: BTreeMap<String, usize>,
    /// Ohm, between two node indices
    pub resistors: Vec<(usize, usize, f64)>,
    /// Farad to ground, one a node
    pub caps: Vec<f64>,
}

impl Graph {
    pub fn node(&mut self, name: &str) -> usize {
        if let Some(&i) = self.index.get(name) {
            return i;
        }
        let i = self.names.len();
        self.names.push(name.to_string());
        self.index.insert(name.to_string(), i);
        self.caps.push(0.0);
        i
    }

    pub fn find(&self, name: &str) -> Option<usize> {
        self.index.get(name).copied()
    }

    pub fn add_resistor(&mut self, a: &str, b: &str, ohm: f64) -> Result<()> {
        if !(ohm.is_finite() && ohm >= 0.0) {
            bail!("resistor {a} to {b} of {ohm} ohm");
        }
        let (a, b) = (self.node(a), self.node(b));
        self.resistors.push((a, b, ohm));
        Ok(())
    }

    pub fn add_cap(&mut self, node: &str, farad: f64) -> Result<()> {
        if !(farad.is_finite() && farad >= 0.0) {
            bail!("capacitance of {farad} F at {node}");
        }
        let i = self.node(node);
        self.caps[i] += farad;
        Ok(())
    }

    pub fn total_cap(&self) -> f64 {
        self.caps.iter().sum()
    }

    /// Neighbours of every node through resistors
    pub fn adjacency(&self) -> Vec<Vec<(usize, usize)>> {
        let mut adjacent = vec![Vec::new(); self.names.len()];
        for (k, &(a, b, _)) in self.resistors.iter().enumerate() {
            adjacent[a].push((b, k));
            adjacent[b].push((a, k));
        }
        adjacent
    }

    /// Nodes joined to `start` through resistors
    pub fn reachable(&self, start: usize) -> Vec<bool> {
        let adjacent = self.adjacency();
        let mut seen = vec![false; self.names.len()];
        let mut queue = VecDeque::from([start]);
        seen[start] = true;
        while let Some(n) = queue.pop_front() {
            for &(m, _) in &adjacent[n] {
                if !seen[m] {
                    seen[m] = true;
                    queue.push_back(m);
                }
            }
        }
        seen
    }

    /// Resistance between two nodes, loops included, by a solve of the
    /// conductance matrix with `from` grounded and one ampere into `to`
    pub fn effective_resistance(&self, from: usize, to: usize) -> Result<f64> {
        if from == to {
            return Ok(0.0);
        }
        let seen = self.reachable(from);
        if !seen[to] {
            bail!("no resistive path from {} to {}", self.names[from], self.names[to]);
        }

        // Unknowns are the reached nodes other than the grounded one
        let mut slot = vec![usize::MAX; self.names.len()];
        let mut count = 0;
        for (n, &reached) in seen.iter().enumerate() {
            if reached && n != from {
                slot[n] = count;
                count += 1;
            }
        }
        let mut g = DMatrix::<f64>::zeros(count, count);
        for &(a, b, ohm) in &self.resistors {
            if !seen[a] || a == b {
                continue;
            }
            if ohm == 0.0 {
                bail!("zero-ohm resistor between {} and {}; merge the nodes first", self.names[a], self.names[b]);
            }
            let conductance = 1.0 / ohm;
            for (p, q) in [(a, b), (b, a)] {
                if slot[p] != usize::MAX {
                    g[(slot[p], slot[p])] += conductance;
                    if slot[q] != usize::MAX {
                        g[(slot[p], slot[q])] -= conductance;
                    }
                }
            }
        }
        let mut current = DVector::<f64>::zeros(count);
        current[slot[to]] = 1.0;
        let Some(v) = g.lu().solve(&current) else {
            bail!("singular conductance matrix from {} to {}", self.names[from], self.names[to]);
        };
        let r = v[slot[to]];
        if !(r.is_finite() && r > 0.0) {
            bail!("resistance from {} to {} came out as {r}", self.names[from], self.names[to]);
        }
        Ok(r)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn series_and_parallel_by_hand() {
        let mut g = Graph::default();
        g.add_resistor("a", "b", 10.0).unwrap();
        g.add_resistor("b", "c", 20.0).unwrap();
        g.add_resistor("b", "c", 20.0).unwrap();
        g.add_resistor("c", "d", 5.0).unwrap();
        let (a, d) = (g.find("a").unwrap(), g.find("d").unwrap());
        assert!((g.effective_resistance(a, d).unwrap() - 25.0).abs() < 1e-9);
        assert!((g.effective_resistance(d, a).unwrap() - 25.0).abs() < 1e-9);
    }

    #[test]
    fn no_path_fails_with_the_names() {
        let mut g = Graph::default();
        g.add_resistor("a", "b", 10.0).unwrap();
        g.add_resistor("c", "d", 10.0).unwrap();
        let message = g.effective_resistance(0, g.find("d").unwrap()).unwrap_err().0;
        assert!(message.contains("from a to d"), "{message}");
    }

    #[test]
    fn negative_or_garbled_values_fail() {
        let mut g = Graph::default();
        assert!(g.add_resistor("a", "b", -1.0).is_err());
        assert!(g.add_resistor("a", "b", f64::NAN).is_err());
        assert!(g.add_cap("a", -1e-15).is_err());
    }
}
