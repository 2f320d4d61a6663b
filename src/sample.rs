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
    from: Option<PathBuf>,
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
    /// the arcs characterised afresh, or None for every table of the cell;
    /// none at all for a cell read whole from its own library
    pub arcs: Option<Vec<ArcName>>,
    /// the library that the cell's other tables are read from, where it is
    /// not the committed one
    pub from: Option<PathBuf>,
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
            let arcs = match (cell.every_table, cell.arcs, &cell.from) {
                (true, None, None) => None,
                (true, _, Some(_)) => bail!("{}: a cell with every table fresh reads nothing from another library", cell.name),
                (false, Some(arcs), _) if !arcs.is_empty() => {
                    for (number, arc) in arcs.iter().enumerate() {
                        if arcs[..number].contains(arc) {
                            bail!("{}: {arc} is listed twice", cell.name);
                        }
                    }
                    Some(arcs)
                }
                (false, Some(_), _) => bail!("{}: the list of arcs is empty", cell.name),
                (false, None, Some(_)) => Some(Vec::new()),
                _ => bail!("{}: give every_table = true, a list of arcs, or a library to read it from", cell.name),
            };
            cells.push(SampleCell { name: cell.name, arcs, from: cell.from });
        }
        if cells.is_empty() {
            bail!("the sample names no cell");
        }
        Ok(Sample { committed: file.committed, cells })
    }

    /// The library that a cell's tables that are not fresh are read from.
    pub fn library_of(&self, cell: &str) -> &Path {
        self.cells.iter().find(|c| c.name == cell).and_then(|c| c.from.as_deref()).unwrap_or(&self.committed)
    }

    /// Every library the sample reads, the committed one first.
    pub fn libraries(&self) -> Vec<&Path> {
        let mut libraries = vec![self.committed.as_path()];
        for from in self.cells.iter().filter_map(|c| c.from.as_deref()) {
            if !libraries.contains(&from) {
                libraries.push(from);
            }
        }
        libraries
    }

    /// What each cell file takes, for cell files in the order given and the
    /// cells that each library holds. Every cell of the committed library
    /// needs its cell file, and every cell that is not wholly fresh needs
    /// its tables in the library it is read from.
    pub fn sources(&self, cells: &[Cell], held: &[(PathBuf, Vec<String>)]) -> Result<Vec<Source>> {
        let held_by = |library: &Path| -> Result<&Vec<String>> {
            held.iter().find(|(path, _)| path == library).map(|(_, names)| names).ok_or_else(|| err!("the cells of {} were not read", library.display()))
        };
        for name in self.cells.iter().map(|c| &c.name) {
            if !cells.iter().any(|c| c.name == *name) {
                bail!("sample cell {name} has no cell file");
            }
        }
        for name in held_by(&self.committed)? {
            if !cells.iter().any(|c| c.name == *name) {
                bail!("{} holds {name}, which has no cell file", self.committed.display());
            }
        }

        let mut sources = Vec::new();
        for cell in cells {
            let library = self.library_of(&cell.name);
            let held = held_by(library)?.contains(&cell.name);
            let library = library.display();
            let source = match self.cells.iter().find(|c| c.name == cell.name) {
                Some(SampleCell { arcs: None, .. }) => Source::Fresh,
                Some(SampleCell { arcs: Some(names), .. }) if names.is_empty() => {
                    if !held {
                        bail!("{library} lacks {}, which the sample reads from it", cell.name);
                    }
                    Source::Committed
                }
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

    /// The committed library of SAMPLE holding these cells.
    fn names(list: &[&str]) -> Vec<(PathBuf, Vec<String>)> {
        vec![(PathBuf::from("lib/tt/ustrip_tt.lib"), list.iter().map(|s| s.to_string()).collect())]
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
    fn a_cell_is_read_from_its_own_library() {
        let whole = SAMPLE.replace("every_table = true", "from = \"build/lib/other/ustrip_tt.lib\"");
        let sample = Sample::parse(&whole).unwrap();
        assert_eq!(sample.library_of("sky130_fd_sc_hd__clkinv_2"), Path::new("build/lib/other/ustrip_tt.lib"));
        assert_eq!(sample.library_of("sky130_fd_sc_hd__dfrtp_4"), Path::new("lib/tt/ustrip_tt.lib"));
        assert_eq!(sample.libraries(), [Path::new("lib/tt/ustrip_tt.lib"), Path::new("build/lib/other/ustrip_tt.lib")]);
        let mut held = names(&["sky130_fd_sc_hd__dfrtp_4"]);
        held.push((PathBuf::from("build/lib/other/ustrip_tt.lib"), vec!["sky130_fd_sc_hd__clkinv_2".to_string()]));
        let sources = sample.sources(&cells(), &held).unwrap();
        assert_eq!(sources[0], Source::Committed);
        assert!(matches!(sources[1], Source::Part(_)));
        // the cell must be in its own library, whatever the committed one holds
        held[1].1.clear();
        held[0].1.push("sky130_fd_sc_hd__clkinv_2".to_string());
        let error = sample.sources(&cells(), &held).unwrap_err().0;
        assert!(error.contains("build/lib/other/ustrip_tt.lib lacks sky130_fd_sc_hd__clkinv_2, which the sample reads from it"), "{error}");
        // a library whose cells were not read fails
        let error = sample.sources(&cells(), &held[..1]).unwrap_err().0;
        assert!(error.contains("the cells of build/lib/other/ustrip_tt.lib were not read"), "{error}");
        // the rest of a part is read from its own library too
        let part = SAMPLE.replace("name = \"sky130_fd_sc_hd__dfrtp_4\"", "name = \"sky130_fd_sc_hd__dfrtp_4\"\nfrom = \"build/lib/other/ustrip_tt.lib\"");
        let sample = Sample::parse(&part).unwrap();
        let held = vec![(PathBuf::from("lib/tt/ustrip_tt.lib"), Vec::new()), (PathBuf::from("build/lib/other/ustrip_tt.lib"), vec!["sky130_fd_sc_hd__dfrtp_4".to_string()])];
        assert!(matches!(sample.sources(&cells(), &held).unwrap()[1], Source::Part(_)));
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
        let error = inverter_only.sources(&cells(), &names(&[])).unwrap_err().0;
        assert!(error.contains("lacks sky130_fd_sc_hd__dfrtp_4, and the sample does not characterise it"), "{error}");
        assert_eq!(inverter_only.sources(&cells()[..1], &names(&[])).unwrap(), vec![Source::Fresh]);

        let error = sample.sources(&cells(), &names(&["sky130_fd_sc_hd__dfrtp_4", "nokit_inv"])).unwrap_err().0;
        assert!(error.contains("holds nokit_inv, which has no cell file"), "{error}");
        let error = sample.sources(&cells()[1..], &names(&["sky130_fd_sc_hd__dfrtp_4"])).unwrap_err().0;
        assert!(error.contains("sample cell sky130_fd_sc_hd__clkinv_2 has no cell file"), "{error}");
    }

    #[test]
    fn malformed_samples_fail() {
        assert!(Sample::parse(&SAMPLE.replace("every_table = true", "")).unwrap_err().0.contains("give every_table = true, a list of arcs, or a library"));
        assert!(Sample::parse(&SAMPLE.replace("every_table = true", "every_table = true\nfrom = \"build/lib/x.lib\"")).unwrap_err().0.contains("reads nothing from another library"));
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
