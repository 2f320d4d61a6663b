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
/// extracts it there, with resistance or with capacitance only
pub fn run(setup: &MagicSetup, case: &str, folder: &Path, mag: &str, labels: &str, resistance: bool) -> Result<MagicRun> {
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
