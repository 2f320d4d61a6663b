use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

use crate::extract::{log_excerpt, SCRIPT_ERROR};
use crate::{bail, err, Result};

/// What one Magic run of a case left in its folder
#[derive(Debug, Clone)]
pub struct MagicRun {
    pub folder: PathBuf,
    pub ext: PathBuf,
    pub res_ext: Option<PathBuf>,
    pub gds: Option<PathBuf>,
    pub seconds: f64,
}

pub struct MagicSetup<'a> {
    pub magic: &'a Path,
    pub pdk_root: &'a Path,
    pub script: &'a Path,
}

/// Writes the case's layout and label script into a fresh folder and
/// extracts it there, with resistance or with capacitance only. With `drc`
/// the flattened layout is checked first in the same Magic, and any error
/// fails the case.
pub fn run(setup: &MagicSetup, case: &str, folder: &Path, mag: &str, labels: &str, resistance: bool, drc: bool) -> Result<MagicRun> {
    let at = |path: &Path| {
        let path = path.to_path_buf();
        move |e: std::io::Error| err!("{case}: {}: {e}", path.display())
    };
    let rcfile = setup.pdk_root.join("sky130A/libs.tech/magic/sky130A.magicrc");
    for (what, path) in [("Magic rc file", &rcfile), ("Magic script", &setup.script.to_path_buf())] {
        if !path.is_file() {
            bail!("{case}: no {what} at {}", path.display());
        }
    }
    if folder.exists() {
        fs::remove_dir_all(folder).map_err(at(folder))?;
    }
    fs::create_dir_all(folder).map_err(at(folder))?;
    let folder = std::path::absolute(folder).map_err(at(folder))?;
    let script = std::path::absolute(setup.script).map_err(at(setup.script))?;
    fs::write(folder.join(format!("{case}.mag")), mag).map_err(at(&folder))?;
    fs::write(folder.join(format!("{case}_labels.tcl")), labels).map_err(at(&folder))?;

    // Run Magic
    let started = Instant::now();
    let output = Command::new(setup.magic)
        .arg("-dnull")
        .arg("-noconsole")
        .arg("-rcfile")
        .arg(&rcfile)
        .arg(&script)
        .current_dir(&folder)
        .env("PDK_ROOT", setup.pdk_root)
        .env("USTRIP_CASE", case)
        .env("USTRIP_WORK", &folder)
        .env("USTRIP_RESISTANCE", if resistance { "1" } else { "0" })
        .env("USTRIP_DRC", if drc { "1" } else { "0" })
        .stdin(Stdio::null())
        .output()
        .map_err(|e| err!("{case}: cannot run Magic ({}): {e}", setup.magic.display()))?;
    let seconds = started.elapsed().as_secs_f64();
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let log_path = folder.join("magic.log");
    fs::write(&log_path, &log).map_err(at(&log_path))?;

    // A crash is a failed net, never a skipped one
    if !output.status.success() {
        bail!("{case}: Magic failed ({}), see {}\n{}", output.status, log_path.display(), log_excerpt(&log));
    }
    if log.contains(SCRIPT_ERROR) {
        bail!("{case}: Magic reported an error, see {}\n{}", log_path.display(), log_excerpt(&log));
    }
    if drc {
        check_drc(&folder.join(format!("{case}.drc"))).map_err(|e| err!("{case}: {e}"))?;
    }
    let ext = folder.join(format!("{case}.ext"));
    let res_ext = folder.join(format!("{case}.res.ext"));
    let gds = folder.join(format!("{case}.gds"));
    for path in [Some(&ext), resistance.then_some(&res_ext), resistance.then_some(&gds)].into_iter().flatten() {
        let size = fs::metadata(path).map_err(at(path))?.len();
        if size == 0 {
            bail!("{case}: Magic wrote an empty {}", path.display());
        }
    }
    Ok(MagicRun {
        folder: folder.clone(),
        ext,
        res_ext: resistance.then_some(res_ext),
        gds: resistance.then_some(gds),
        seconds,
    })
}

/// The DRC style that the kit's magicrc leaves loaded, and the one the wire
/// layouts are held to
pub const DRC_STYLE: &str = "drc(fast)";

/// Magic's DRC of a case as the extraction script writes it
#[derive(Debug, Clone, PartialEq)]
pub struct DrcReport {
    pub style: String,
    /// error tiles, as `drc count total` counts them
    pub tiles: usize,
    /// rule text and its error areas from `drc listall why`, nm
    pub errors: Vec<(String, Vec<[i64; 4]>)>,
}

pub fn parse_drc(text: &str) -> Result<DrcReport> {
    let mut style = None;
    let mut tiles = None;
    let mut errors: Vec<(String, Vec<[i64; 4]>)> = Vec::new();
    let mut ended = false;
    for line in text.lines() {
        if ended {
            bail!("DRC report goes on after its end: '{line}'");
        }
        if let Some(rest) = line.strip_prefix("style ") {
            style = Some(rest.trim().to_string());
        } else if let Some(rest) = line.strip_prefix("count ") {
            tiles = Some(rest.trim().parse::<usize>().map_err(|_| err!("DRC count '{}' is not a number", rest.trim()))?);
        } else if let Some(rest) = line.strip_prefix("error\t") {
            let Some((rule, area)) = rest.split_once('\t') else { bail!("DRC error line without an area: '{line}'") };
            let values: Vec<f64> = area.split_whitespace().map(|v| v.parse::<f64>().map_err(|_| err!("bad DRC area '{area}'"))).collect::<Result<_>>()?;
            let [x1, y1, x2, y2] = values[..] else { bail!("DRC area '{area}' does not hold four numbers") };
            let nm = |um: f64| (um * 1000.0).round() as i64;
            let area = [nm(x1), nm(y1), nm(x2), nm(y2)];
            match errors.iter_mut().find(|(r, _)| r == rule) {
                Some((_, areas)) => areas.push(area),
                None => errors.push((rule.to_string(), vec![area])),
            }
        } else if line == "end" {
            ended = true;
        } else {
            bail!("unknown line in the DRC report: '{line}'");
        }
    }
    if !ended {
        bail!("DRC report ends early");
    }
    let Some(style) = style else { bail!("DRC report names no style") };
    let Some(tiles) = tiles else { bail!("DRC report gives no count") };
    Ok(DrcReport { style, tiles, errors })
}

impl DrcReport {
    /// Passes a clean check in the expected style. A count and a list that
    /// disagree leave the result undecided, which fails too.
    pub fn check(&self) -> Result<()> {
        if self.style != DRC_STYLE {
            bail!("DRC ran in style {}, not {DRC_STYLE}", self.style);
        }
        match (self.tiles, self.errors.is_empty()) {
            (0, true) => Ok(()),
            (0, false) | (_, true) => bail!("DRC counts {} error tiles but lists {} rules", self.tiles, self.errors.len()),
            _ => {
                let um = |nm: i64| nm as f64 / 1000.0;
                let rules: Vec<String> = self
                    .errors
                    .iter()
                    .map(|(rule, areas)| {
                        let a = areas[0];
                        format!("{rule} in {} areas, the first from ({:.3}, {:.3}) to ({:.3}, {:.3}) um", areas.len(), um(a[0]), um(a[1]), um(a[2]), um(a[3]))
                    })
                    .collect();
                bail!("{} DRC error tiles in {}: {}", self.tiles, self.style, rules.join("; "))
            }
        }
    }
}

pub fn check_drc(path: &Path) -> Result<()> {
    let text = fs::read_to_string(path).map_err(|e| err!("no DRC report {}: {e}", path.display()))?;
    parse_drc(&text).map_err(|e| err!("{}: {e}", path.display()))?.check()
}

#[cfg(test)]
mod tests {
    use super::*;

    const CLEAN: &str = "style drc(fast)\ncount 0\nend\n";
    const SPACING: &str = "style drc(fast)\ncount 8\nerror\tMetal1 spacing < 0.14 (met1.2)\t1.45 1.275 1.77 1.35\nerror\tMetal1 spacing < 0.14 (met1.2)\t1.31 1.4 1.91 1.49\nerror\tMetal2 spacing < 0.14 (met2.2)\t2 2 2.5 2.025\nend\n";

    #[test]
    fn a_clean_report_passes() {
        let report = parse_drc(CLEAN).unwrap();
        assert_eq!(report, DrcReport { style: "drc(fast)".into(), tiles: 0, errors: vec![] });
        assert!(report.check().is_ok());
    }

    #[test]
    fn errors_fail_by_rule_with_a_place() {
        let report = parse_drc(SPACING).unwrap();
        assert_eq!(report.errors[0].1, vec![[1450, 1275, 1770, 1350], [1310, 1400, 1910, 1490]]);
        let message = report.check().unwrap_err().0;
        assert!(message.starts_with("8 DRC error tiles in drc(fast): Metal1 spacing < 0.14 (met1.2) in 2 areas, the first from (1.450, 1.275) to (1.770, 1.350) um; Metal2 spacing"), "{message}");
    }

    #[test]
    fn a_count_and_a_list_that_disagree_fail() {
        let listed = SPACING.replace("count 8", "count 0");
        assert!(parse_drc(&listed).unwrap().check().unwrap_err().0.contains("counts 0 error tiles but lists 2 rules"));
        let counted = CLEAN.replace("count 0", "count 1");
        assert!(parse_drc(&counted).unwrap().check().unwrap_err().0.contains("counts 1 error tiles but lists 0 rules"));
    }

    #[test]
    fn another_style_fails() {
        let full = CLEAN.replace("drc(fast)", "drc(full)");
        assert!(parse_drc(&full).unwrap().check().unwrap_err().0.contains("style drc(full)"));
    }

    #[test]
    fn a_garbled_or_missing_report_fails() {
        assert!(parse_drc(&CLEAN.replace("count 0", "count ")).unwrap_err().0.contains("not a number"));
        assert!(parse_drc(&CLEAN.replace("count 0\n", "")).unwrap_err().0.contains("no count"));
        assert!(parse_drc(&CLEAN.replace("style drc(fast)\n", "")).unwrap_err().0.contains("no style"));
        assert!(parse_drc("style drc(fast)\ncount 0\n").unwrap_err().0.contains("ends early"));
        assert!(parse_drc(&SPACING.replace("1.77 1.35", "1.77")).unwrap_err().0.contains("four numbers"));
        assert!(parse_drc(&SPACING.replace("1.77 1.35", "1.77 x")).unwrap_err().0.contains("bad DRC area"));
        assert!(parse_drc(&CLEAN.replace("end", "No errors found.\nend")).unwrap_err().0.contains("unknown line"));
        assert!(parse_drc(&format!("{CLEAN}count 3\n")).unwrap_err().0.contains("after its end"));
        assert!(check_drc(Path::new("tests/cases/no_such_case.drc")).unwrap_err().0.contains("no DRC report"));
    }
}
