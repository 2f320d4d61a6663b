// The CI characterisation sample and what each cell takes from it

use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::cells::{Arc, Cell};
use crate::{bail, err, Result};

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SampleFile {
    committed: PathBuf,
    #[serde(rename = "cell")]
    cells: Vec<CellFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellFile {
    name: String,
    #[serde(default)]
    every_table: bool,
    arcs: Option<Vec<ArcName>>,
}

/// An arc as a Liberty tells it apart: timing_type, related pin and the pin
/// whose group holds it.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArcName {
    pub kind: String,
    pub related: String,
    pub pin: String,
}

impl ArcName {
    fn names(&self, arc: &Arc) -> bool {
        arc.kind == self.kind && arc.related == self.related && arc.pin == self.pin
    }
}

impl std::fmt::Display for ArcName {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{} {} to {}", self.kind, self.related, self.pin)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct SampleCell {
    pub name: String,
    /// the arcs characterised afresh, or None for every table of the cell
    pub arcs: Option<Vec<ArcName>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub committed: PathBuf,
    pub cells: Vec<SampleCell>,
}

/// Where the tables of one cell of the merged library come from.
#[derive(Debug, Clone, PartialEq)]
pub enum Source {
    Fresh,
    /// these arcs fresh, the rest of the cell from the committed library
    Part(Vec<Arc>),
    Committed,
}

impl Sample {
    pub fn load(path: &Path) -> Result<Sample> {
        let text = std::fs::read_to_string(path).map_err(|e| err!("can't read sample {}: {e}", path.display()))?;
        Sample::parse(&text).map_err(|e| err!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Sample> {
        let file: SampleFile = toml::from_str(text).map_err(|e| err!("{e}"))?;
        let mut cells: Vec<SampleCell> = Vec::new();
        for cell in file.cells {
            if cells.iter().any(|c| c.name == cell.name) {
                bail!("cell {} is listed twice", cell.name);
            }
            let arcs = match (cell.every_table, cell.arcs) {
                (true, None) => None,
                (false, Some(arcs)) if !arcs.is_empty() => {
                    for (number, arc) in arcs.iter().enumerate() {
                        if arcs[..number].contains(arc) {
                            bail!("{}: {arc} is listed twice", cell.name);
                        }
                    }
                    Some(arcs)
                }
                (false, Some(_)) => bail!("{}: the list of arcs is empty", cell.name),
                _ => bail!("{}: give either every_table = true or a list of arcs", cell.name),
            };
            cells.push(SampleCell { name: cell.name, arcs });
        }
        if cells.is_empty() {
            bail!("the sample names no cell");
        }
        Ok(Sample { committed: file.committed, cells })
    }

    /// What each cell file takes, for cell files in the order given and the
    /// cells that the committed library holds. Every committed cell needs its
    /// cell file, and every cell that is not wholly fresh needs its committed
    /// tables.
    pub fn sources(&self, cells: &[Cell], committed: &[String]) -> Result<Vec<Source>> {
        let library = self.committed.display();
        for name in self.cells.iter().map(|c| &c.name) {
            if !cells.iter().any(|c| c.name == *name) {
                bail!("sample cell {name} has no cell file");
            }
        }
        for name in committed {
            if !cells.iter().any(|c| c.name == *name) {
                bail!("{library} holds {name}, which has no cell file");
            }
        }

        let mut sources = Vec::new();
        for cell in cells {
            let held = committed.contains(&cell.name);
            let source = match self.cells.iter().find(|c| c.name == cell.name) {
                Some(SampleCell { arcs: None, .. }) => Source::Fresh,
                Some(SampleCell { arcs: Some(names), .. }) => {
                    let mut arcs = Vec::new();
                    for name in names {
                        let found: Vec<&Arc> = cell.arcs.iter().filter(|arc| name.names(arc)).collect();
                        if found.is_empty() {
                            bail!("the sample names {name}, which the cell file of {} lacks", cell.name);
                        }
                        arcs.extend(found.into_iter().cloned());
                    }
                    if !held {
                        bail!("{library} lacks {}, whose other tables the sample takes from it", cell.name);
                    }
                    Source::Part(arcs)
                }
                None if held => Source::Committed,
                None => bail!("{library} lacks {}, and the sample does not characterise it", cell.name),
            };
            sources.push(source);
        }
        Ok(sources)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const FLOP: &str = include_str!("../cells/sky130_fd_sc_hd__dfrtp_4.toml");
    const INVERTER: &str = include_str!("../cells/sky130_fd_sc_hd__clkinv_2.toml");

    const SAMPLE: &str = r#"committed = "lib/tt/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__clkinv_2"
every_table = true

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_4"
arcs = [ { kind = "rising_edge", related = "CLK", pin = "Q" },
         { kind = "setup_rising", related = "CLK", pin = "D" } ]
"#;

    fn cells() -> Vec<Cell> {
        vec![Cell::parse(INVERTER).unwrap(), Cell::parse(FLOP).unwrap()]
    }

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn each_cell_takes_its_source() {
        let sample = Sample::parse(SAMPLE).unwrap();
        let cells = cells();
        let sources = sample.sources(&cells, &names(&["sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__dfrtp_4"])).unwrap();
        assert_eq!(sources[0], Source::Fresh);
        let Source::Part(arcs) = &sources[1] else { panic!("{:?}", sources[1]) };
        let kinds: Vec<&str> = arcs.iter().map(|a| a.kind.as_str()).collect();
        assert_eq!(kinds, ["rising_edge", "setup_rising"]);
        assert_eq!(arcs[1], cells[1].arcs[2]);

        let flop_only = SAMPLE.split("[[cell]]").filter(|part| !part.contains("clkinv_2")).collect::<Vec<_>>().join("[[cell]]");
        let sources = Sample::parse(&flop_only).unwrap().sources(&cells, &names(&["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__clkinv_2"])).unwrap();
        assert_eq!(sources[0], Source::Committed);
    }

    #[test]
    fn an_arc_the_cell_file_lacks_fails() {
        let sample = Sample::parse(&SAMPLE.replace("\"setup_rising\"", "\"setup_falling\"")).unwrap();
        let error = sample.sources(&cells(), &names(&["sky130_fd_sc_hd__dfrtp_4"])).unwrap_err().0;
        assert!(error.contains("setup_falling CLK to D, which the cell file of sky130_fd_sc_hd__dfrtp_4 lacks"), "{error}");
        let sample = Sample::parse(&SAMPLE.replace("related = \"CLK\", pin = \"Q\"", "related = \"D\", pin = \"Q\"")).unwrap();
        assert!(sample.sources(&cells(), &names(&["sky130_fd_sc_hd__dfrtp_4"])).unwrap_err().0.contains("rising_edge D to Q"));
    }

    #[test]
    fn a_cell_the_committed_library_lacks_fails() {
        let sample = Sample::parse(SAMPLE).unwrap();
        let error = sample.sources(&cells(), &names(&["sky130_fd_sc_hd__clkinv_2"])).unwrap_err().0;
        assert!(error.contains("lib/tt/ustrip_tt.lib lacks sky130_fd_sc_hd__dfrtp_4"), "{error}");

        let inverter_only = Sample::parse(&SAMPLE[..SAMPLE.rfind("[[cell]]").unwrap()]).unwrap();
        let error = inverter_only.sources(&cells(), &[]).unwrap_err().0;
        assert!(error.contains("lacks sky130_fd_sc_hd__dfrtp_4, and the sample does not characterise it"), "{error}");
        assert_eq!(inverter_only.sources(&cells()[..1], &[]).unwrap(), vec![Source::Fresh]);

        let error = sample.sources(&cells(), &names(&["sky130_fd_sc_hd__dfrtp_4", "nokit_inv"])).unwrap_err().0;
        assert!(error.contains("holds nokit_inv, which has no cell file"), "{error}");
        let error = sample.sources(&cells()[1..], &names(&["sky130_fd_sc_hd__dfrtp_4"])).unwrap_err().0;
        assert!(error.contains("sample cell sky130_fd_sc_hd__clkinv_2 has no cell file"), "{error}");
    }

    #[test]
    fn malformed_samples_fail() {
        assert!(Sample::parse(&SAMPLE.replace("every_table = true", "")).unwrap_err().0.contains("either every_table"));
        assert!(Sample::parse(&SAMPLE.replace("every_table = true", "every_table = true\narcs = []")).is_err());
        let empty = SAMPLE.replace(
            "[ { kind = \"rising_edge\", related = \"CLK\", pin = \"Q\" },\n         { kind = \"setup_rising\", related = \"CLK\", pin = \"D\" } ]",
            "[]",
        );
        assert!(Sample::parse(&empty).unwrap_err().0.contains("list of arcs is empty"));
        let twice = SAMPLE.replace("\"setup_rising\"", "\"rising_edge\"").replace("pin = \"D\"", "pin = \"Q\"");
        assert!(Sample::parse(&twice).unwrap_err().0.contains("rising_edge CLK to Q is listed twice"));
        assert!(Sample::parse(&SAMPLE.replace("dfrtp_4", "clkinv_2")).unwrap_err().0.contains("listed twice"));
        assert!(Sample::parse(&SAMPLE.replace("pin = \"Q\"", "pin = \"Q\", sense = \"x\"")).is_err());
        assert!(Sample::parse("committed = \"lib/tt/ustrip_tt.lib\"\ncell = []\n").unwrap_err().0.contains("no cell"));
        assert!(Sample::parse(&SAMPLE.replace("committed", "library")).is_err());
    }
}
