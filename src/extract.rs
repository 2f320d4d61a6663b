use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::{Error, Result, bail, err};

pub const LIBRARY: &str = "sky130_fd_sc_hd";
pub const DEFAULT_MAGIC: &str = "magic";

// Prefix of the messages printed by magic/extract_cell.tcl
pub(crate) const SCRIPT_ERROR: &str = "ustrip extract error";

const HEADER: &str = "* Written by ustrip extract-cells from the sky130_fd_sc_hd layout with Magic, capacitance only";

/// Extracts `cell` from the kit's layout with Magic and writes `out_dir/CELL.spice`
/// with the ports in the kit's SPICE order.
///
/// The script is given the cell name in `USTRIP_CELL`, its own work folder
/// (`work_root/CELL`, holding a copy of the .mag) in `USTRIP_WORK` and the path
/// of Magic's netlist in `USTRIP_OUT`. `magic` is the program to run, normally
/// [`DEFAULT_MAGIC`].
pub fn extract_cell(
    cell: &str,
    pdk_root: &Path,
    script: &Path,
    out_dir: &Path,
    work_root: &Path,
    magic: &Path,
) -> Result<PathBuf> {
    check_cell_name(cell)?;

    // Kit files
    let pdk_root = absolute(cell, pdk_root)?;
    let library = pdk_root.join("sky130A/libs.ref").join(LIBRARY);
    let layout = library.join("mag").join(format!("{cell}.mag"));
    let kit_netlist = library.join("spice").join(format!("{LIBRARY}.spice"));
    let rcfile = pdk_root.join("sky130A/libs.tech/magic/sky130A.magicrc");
    let script = absolute(cell, script)?;
    for (what, path) in [
        ("layout", &layout),
        ("SPICE library", &kit_netlist),
        ("Magic rc file", &rcfile),
        ("Magic script", &script),
    ] {
        if !path.is_file() {
            bail!("{cell}: no {what} at {}", path.display());
        }
    }

    // Fresh work folder
    // Magic writes the .ext next to the layout it loaded, so it gets a copy of
    // the .mag in a folder of our own and never the PDK's original.
    let work = absolute(cell, &work_root.join(cell))?;
    if work.exists() {
        fs::remove_dir_all(&work).map_err(at(cell, &work))?;
    }
    fs::create_dir_all(&work).map_err(at(cell, &work))?;
    let copy = work.join(format!("{cell}.mag"));
    fs::copy(&layout, &copy).map_err(at(cell, &copy))?;
    let raw = work.join(format!("{cell}.spice"));

    // Run Magic
    // A bare program name is left to the PATH search. A path is made absolute
    // because Magic runs inside the work folder.
    let program = if magic.components().count() > 1 {
        absolute(cell, magic)?
    } else {
        magic.to_path_buf()
    };
    let output = Command::new(&program)
        .arg("-dnull")
        .arg("-noconsole")
        .arg("-rcfile")
        .arg(&rcfile)
        .arg(&script)
        .current_dir(&work)
        .env("PDK_ROOT", &pdk_root)
        .env("USTRIP_CELL", cell)
        .env("USTRIP_WORK", &work)
        .env("USTRIP_OUT", &raw)
        .stdin(Stdio::null())
        .output()
        .map_err(|e| err!("{cell}: cannot run Magic ({}): {e}", program.display()))?;
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    let log_path = work.join("magic.log");
    fs::write(&log_path, &log).map_err(at(cell, &log_path))?;
    if !output.status.success() {
        bail!(
            "{cell}: Magic failed ({}), see {}\n{}",
            output.status,
            log_path.display(),
            log_excerpt(&log)
        );
    }
    if log.contains(SCRIPT_ERROR) {
        bail!(
            "{cell}: Magic reported an error, see {}\n{}",
            log_path.display(),
            log_excerpt(&log)
        );
    }
    if !raw.is_file() {
        bail!("{cell}: Magic wrote no netlist {}", raw.display());
    }

    // Check and reorder
    let extracted = fs::read_to_string(&raw).map_err(at(cell, &raw))?;
    let kit_text = fs::read_to_string(&kit_netlist).map_err(at(cell, &kit_netlist))?;
    let kit_ports = subckt_ports(&kit_text, cell)?;
    let text = finish_netlist(cell, &extracted, &kit_ports)?;

    fs::create_dir_all(out_dir).map_err(at(cell, out_dir))?;
    let path = out_dir.join(format!("{cell}.spice"));
    fs::write(&path, text).map_err(at(cell, &path))?;
    Ok(path)
}

/// Port list of `.subckt CELL` in a netlist, with `+` continuation lines joined.
pub fn subckt_ports(netlist_text: &str, cell: &str) -> Result<Vec<String>> {
    let lines: Vec<&str> = netlist_text.lines().collect();
    let Some((start, end)) = find_subckt(&lines, cell) else {
        bail!("{cell}: no .subckt {cell} in the netlist");
    };
    Ok(header_ports(&lines[start..end]))
}

// Rebuild Magic's netlist around a .subckt line in the kit's port order
fn finish_netlist(cell: &str, extracted: &str, kit_ports: &[String]) -> Result<String> {
    let lines: Vec<&str> = extracted.lines().collect();
    let Some((start, end)) = find_subckt(&lines, cell) else {
        bail!("{cell}: extracted netlist has no .subckt {cell}");
    };
    let ports = header_ports(&lines[start..end]);
    let body = &lines[end..];

    // Devices
    let Some(ends) = body.iter().position(|line| first_word_is(line, ".ends")) else {
        bail!("{cell}: extracted .subckt {cell} has no .ends");
    };
    let transistors = body[..ends]
        .iter()
        .filter(|line| line.starts_with(['X', 'x', 'M', 'm']))
        .count();
    if transistors == 0 {
        bail!("{cell}: extracted netlist is empty (no transistors)");
    }

    // Ports
    let found: BTreeSet<&str> = ports.iter().map(String::as_str).collect();
    let wanted: BTreeSet<&str> = kit_ports.iter().map(String::as_str).collect();
    if found != wanted {
        let missing: Vec<&str> = wanted.difference(&found).copied().collect();
        let extra: Vec<&str> = found.difference(&wanted).copied().collect();
        bail!(
            "{cell}: extracted ports differ from the kit (missing: {}; extra: {})",
            words_or_none(&missing),
            words_or_none(&extra)
        );
    }
    if found.len() != ports.len() {
        bail!(
            "{cell}: extracted .subckt repeats a port ({})",
            ports.join(" ")
        );
    }

    // Assemble
    // Magic's own header comment is replaced by ours. Anything else it wrote
    // ahead of the .subckt (options, for instance) is kept.
    let mut text = String::new();
    text.push_str(HEADER);
    text.push('\n');
    for line in &lines[..start] {
        let trimmed = line.trim();
        if !trimmed.is_empty() && !trimmed.starts_with('*') {
            text.push_str(line);
            text.push('\n');
        }
    }
    text.push_str(&format!(".subckt {cell} {}\n", kit_ports.join(" ")));
    for line in body {
        text.push_str(line);
        text.push('\n');
    }
    Ok(text)
}

// Index of the .subckt line and of the first line after its continuations
fn find_subckt(lines: &[&str], cell: &str) -> Option<(usize, usize)> {
    let start = lines.iter().position(|line| {
        let mut words = line.split_whitespace();
        words
            .next()
            .is_some_and(|word| word.eq_ignore_ascii_case(".subckt"))
            && words.next() == Some(cell)
    })?;
    let more = lines[start + 1..]
        .iter()
        .take_while(|line| line.trim_start().starts_with('+'))
        .count();
    Some((start, start + 1 + more))
}

// Ports of a .subckt header, stopping at any parameters
fn header_ports(header: &[&str]) -> Vec<String> {
    let mut words = Vec::new();
    for (index, line) in header.iter().enumerate() {
        let line = line.trim_start();
        let line = if index == 0 { line } else { &line[1..] };
        words.extend(line.split_whitespace());
    }
    words
        .into_iter()
        .skip(2)
        .take_while(|word| !word.contains('=') && !word.eq_ignore_ascii_case("params:"))
        .map(String::from)
        .collect()
}

fn first_word_is(line: &str, keyword: &str) -> bool {
    line.split_whitespace()
        .next()
        .is_some_and(|word| word.eq_ignore_ascii_case(keyword))
}

fn words_or_none(words: &[&str]) -> String {
    if words.is_empty() {
        "none".to_string()
    } else {
        words.join(" ")
    }
}

// The name becomes a folder that is wiped before every run
fn check_cell_name(cell: &str) -> Result<()> {
    if cell.is_empty() || !cell.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("bad cell name {cell:?}");
    }
    Ok(())
}

fn absolute(cell: &str, path: &Path) -> Result<PathBuf> {
    std::path::absolute(path).map_err(|e| err!("{cell}: {}: {e}", path.display()))
}

fn at<'a>(cell: &'a str, path: &'a Path) -> impl Fn(std::io::Error) -> Error + 'a {
    move |e| err!("{cell}: {}: {e}", path.display())
}

// The script's own error lines, or else the end of the log
pub(crate) fn log_excerpt(log: &str) -> String {
    let flagged: Vec<&str> = log
        .lines()
        .filter(|line| line.contains(SCRIPT_ERROR))
        .collect();
    if !flagged.is_empty() {
        return flagged.join("\n");
    }
    let lines: Vec<&str> = log.lines().filter(|line| !line.trim().is_empty()).collect();
    lines[lines.len().saturating_sub(8)..].join("\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "sky130_fd_sc_hd__clkinv_2";

    fn scratch(name: &str) -> PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("target/extract-tests")
            .join(name);
        if folder.exists() {
            fs::remove_dir_all(&folder).unwrap();
        }
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn ports(words: &str) -> Vec<String> {
        words.split_whitespace().map(String::from).collect()
    }

    fn capacitance(text: &str, a: &str, b: &str) -> Option<f64> {
        text.lines().find_map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() != 4 || !words[0].starts_with('C') {
                return None;
            }
            if (words[1], words[2]) != (a, b) && (words[1], words[2]) != (b, a) {
                return None;
            }
            words[3].strip_suffix('f')?.parse::<f64>().ok()
        })
    }

    #[test]
    fn missing_magic_names_the_cell() {
        // Stand-in kit, so the test does not need the PDK
        let root = scratch("missing-magic");
        let pdk = root.join("pdk");
        let library = pdk.join("sky130A/libs.ref").join(LIBRARY);
        let magic_folder = pdk.join("sky130A/libs.tech/magic");
        for folder in [
            library.join("mag"),
            library.join("spice"),
            magic_folder.clone(),
        ] {
            fs::create_dir_all(folder).unwrap();
        }
        fs::write(library.join("mag").join(format!("{CELL}.mag")), "magic\n").unwrap();
        fs::write(
            library.join("spice").join(format!("{LIBRARY}.spice")),
            format!(".subckt {CELL} A VGND VNB VPB VPWR Y\n.ends\n"),
        )
        .unwrap();
        fs::write(magic_folder.join("sky130A.magicrc"), "").unwrap();
        let script = root.join("extract_cell.tcl");
        fs::write(&script, "quit -noprompt\n").unwrap();

        let error = extract_cell(
            CELL,
            &pdk,
            &script,
            &root.join("out"),
            &root.join("work"),
            &root.join("no-such-magic"),
        )
        .unwrap_err();
        assert!(error.0.contains(CELL), "{error}");
        assert!(error.0.contains("cannot run Magic"), "{error}");
    }

    #[test]
    fn netlist_without_devices_is_empty() {
        let text = format!(".subckt {CELL} A VGND VNB VPB VPWR Y\nC0 A Y 0.2f\n.ends\n");
        let error = finish_netlist(CELL, &text, &ports("A VGND VNB VPB VPWR Y")).unwrap_err();
        assert!(
            error.0.contains(CELL) && error.0.contains("empty"),
            "{error}"
        );
    }

    #[test]
    fn missing_subckt_is_an_error() {
        let error = finish_netlist(CELL, "* nothing\n", &ports("A Y")).unwrap_err();
        assert!(
            error.0.contains(CELL) && error.0.contains(".subckt"),
            "{error}"
        );
    }

    #[test]
    fn port_mismatch_is_an_error() {
        let text = format!(
            ".subckt {CELL} A VGND VNB VPB VPWR Z\nX0 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"
        );
        let error = finish_netlist(CELL, &text, &ports("A VGND VNB VPB VPWR Y")).unwrap_err();
        assert!(error.0.contains(CELL), "{error}");
        assert!(
            error.0.contains("missing: Y") && error.0.contains("extra: Z"),
            "{error}"
        );
    }

    #[test]
    fn ports_across_continuation_lines() {
        let text = "\
.subckt nokit_other A B
.ends
.subckt nokit_dff CLK D RESET_B
+ VGND VNB VPB
+  VPWR Q
X0 Q D VGND VNB nokit_nfet
.ends
";
        assert_eq!(
            subckt_ports(text, "nokit_dff").unwrap(),
            ports("CLK D RESET_B VGND VNB VPB VPWR Q")
        );
        assert!(subckt_ports(text, "nokit_missing").is_err());
    }

    #[test]
    fn ports_follow_the_kit_order() {
        let text = "\
* NGSPICE file created from nokit_inv.ext - technology: nokit

.subckt nokit_inv Y VPWR A
+ VGND
X0 Y A VGND VGND nokit_nfet w=0.42 l=0.15
X1 Y A VPWR VPWR nokit_pfet w=1 l=0.15
C0 Y A 0.23931f
.ends
";
        let written = finish_netlist("nokit_inv", text, &ports("A VGND VPWR Y")).unwrap();
        let lines: Vec<&str> = written.lines().collect();
        assert_eq!(lines[0], HEADER);
        assert_eq!(lines[1], ".subckt nokit_inv A VGND VPWR Y");
        assert_eq!(&lines[2..], &text.lines().collect::<Vec<_>>()[4..]);
    }

    #[test]
    fn extracts_clkinv_2() {
        let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for this test");
        let root = scratch("clkinv_2");
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("magic/extract_cell.tcl");
        let path = extract_cell(
            CELL,
            Path::new(&pdk_root),
            &script,
            &root.join("out"),
            &root.join("work"),
            Path::new(DEFAULT_MAGIC),
        )
        .unwrap();
        let text = fs::read_to_string(path).unwrap();

        assert_eq!(
            subckt_ports(&text, CELL).unwrap(),
            ports("A VGND VNB VPB VPWR Y")
        );
        assert_eq!(text.lines().filter(|line| line.starts_with('X')).count(), 5);
        let a_vnb = capacitance(&text, "A", "VNB").expect("no capacitor from A to VNB");
        assert!((0.1..1.0).contains(&a_vnb), "A to VNB is {a_vnb} fF");
    }
}
