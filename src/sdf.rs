// SDF and Verilog of the design that the SPEF describes

use std::collections::BTreeSet;

use crate::cells::Edge;
use crate::liberty;
use crate::spef::{Conn, Design, Header, canonical, escape, verilog_name};
use crate::units::PS;
use crate::{Result, bail, err};

/// Delays in seconds at the output or sink edge; a missing edge is written `()`
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pair {
    pub rise: Option<f64>,
    pub fall: Option<f64>,
}

/// One driver arc on a wire: the driver's IOPATH from `related`, and one
/// INTERCONNECT a sink in the wire's sink order
#[derive(Debug, Clone, PartialEq)]
pub struct Timed {
    pub wire: String,
    pub related: String,
    pub clock_edge: Option<Edge>,
    pub iopath: Pair,
    pub interconnect: Vec<Pair>,
}

/// One `(r:r:r)` a present edge, in ps
fn delays(pair: &Pair, at: &str) -> Result<String> {
    if pair.rise.is_none() && pair.fall.is_none() {
        bail!("{at}: neither a rise nor a fall delay");
    }
    let one = |delay: Option<f64>| -> Result<String> {
        match delay {
            None => Ok("()".into()),
            Some(seconds) if seconds.is_finite() && seconds >= 0.0 => {
                let ps = format!("{:.3}", seconds / PS);
                Ok(format!("({ps}:{ps}:{ps})"))
            }
            Some(seconds) => bail!("{at}: delay {seconds} s"),
        }
    };
    Ok(format!("{} {}", one(pair.rise)?, one(pair.fall)?))
}

/// The SDF of the timed wires: an IOPATH cell a wire, then the design's
/// cell with every INTERCONNECT
pub fn write(header: &Header, design: &Design, timed: &[Timed], liberty: &str) -> Result<String> {
    design.check(liberty)?;
    header.check(design)?;
    if timed.is_empty() {
        bail!("design {}: no timed wire", design.name);
    }

    let mut text = format!("(DELAYFILE\n  (SDFVERSION \"3.0\")\n  (DESIGN \"{}\")\n  (DATE \"{}\")\n", header.design, header.date);
    text.push_str(&format!("  (VENDOR \"USTRIP\")\n  (PROGRAM \"{}\")\n  (VERSION \"{}\")\n", header.program, header.version));
    text.push_str("  (DIVIDER /)\n  (TIMESCALE 1ps)\n");

    let mut interconnects = String::new();
    let mut done = BTreeSet::new();
    for arc in timed {
        let name = &arc.wire;
        let plain = canonical(name).map_err(|e| err!("wire {name}: {e}"))?;
        let found = design.wires.iter().find(|wire| canonical(&wire.name).is_ok_and(|wire| wire == plain));
        let Some(wire) = found else { bail!("wire {name}: not in design {}", design.name) };
        if !done.insert(plain) {
            bail!("wire {name}: timed twice");
        }
        if arc.interconnect.len() != wire.sinks.len() {
            bail!("wire {name}: {} interconnect delays for {} sinks", arc.interconnect.len(), wire.sinks.len());
        }

        // Driver arc
        let driver = design.instance(&wire.driver.instance)?;
        liberty::pin_group(liberty, &driver.cell, &arc.related).map_err(|e| err!("wire {name}: related pin: {e}"))?;
        let related = escape(&arc.related)?;
        let from = match arc.clock_edge {
            None => related,
            Some(Edge::Rise) => format!("(posedge {related})"),
            Some(Edge::Fall) => format!("(negedge {related})"),
        };
        let iopath = delays(&arc.iopath, &format!("wire {name} IOPATH"))?;
        text.push_str(&format!("  (CELL\n    (CELLTYPE \"{}\")\n    (INSTANCE {})\n", driver.cell, escape(&driver.name)?));
        text.push_str(&format!("    (DELAY\n      (ABSOLUTE\n        (IOPATH {from} {} {iopath})\n      )\n    )\n  )\n", escape(&wire.driver.pin)?));

        // Wire to each sink
        let source = format!("{}/{}", escape(&wire.driver.instance)?, escape(&wire.driver.pin)?);
        for (sink, pair) in wire.sinks.iter().zip(&arc.interconnect) {
            let values = delays(pair, &format!("wire {name} sink {}:{}", sink.instance, sink.pin))?;
            let target = format!("{}/{}", escape(&sink.instance)?, escape(&sink.pin)?);
            interconnects.push_str(&format!("        (INTERCONNECT {source} {target} {values})\n"));
        }
    }
    text.push_str(&format!("  (CELL\n    (CELLTYPE \"{}\")\n    (INSTANCE)\n    (DELAY\n      (ABSOLUTE\n", design.name));
    text.push_str(&interconnects);
    text.push_str("      )\n    )\n  )\n)\n");
    Ok(text)
}

/// The structural Verilog of the design. Only the pins that an instance
/// lists are written.
pub fn verilog(design: &Design, liberty: &str) -> Result<String> {
    design.check(liberty)?;
    let ports = design.inputs.iter().map(|input| verilog_name(input)).collect::<Result<Vec<_>>>()?;
    let mut text = format!("module {} ({});\n", verilog_name(&design.name)?, ports.join(", "));
    for port in &ports {
        text.push_str(&format!("  input {port};\n"));
    }
    for wire in &design.wires {
        text.push_str(&format!("  wire {};\n", verilog_name(&wire.name)?));
    }
    for instance in &design.instances {
        let mut pins = Vec::new();
        for (pin, conn) in &instance.pins {
            let net = match conn {
                Conn::Net(net) => verilog_name(net)?,
                Conn::Tied(false) => "1'b0".into(),
                Conn::Tied(true) => "1'b1".into(),
                Conn::Open => String::new(),
            };
            pins.push(format!(".{}({net})", verilog_name(pin)?));
        }
        text.push_str(&format!("  {} {} ({});\n", verilog_name(&instance.cell)?, verilog_name(&instance.name)?, pins.join(", ")));
    }
    text.push_str("endmodule\n");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spef::tests::{LIBERTY, design, header};
    use crate::spef::{self, Instance, PinRef};

    fn timed(wire: &str) -> Timed {
        let pair = |rise: f64, fall: f64| Pair { rise: Some(rise * PS), fall: Some(fall * PS) };
        Timed { wire: wire.into(), related: "A".into(), clock_edge: None, iopath: pair(31.25, 24.5), interconnect: vec![pair(1.5, 1.75)] }
    }

    fn fails(timed: &Timed, wanted: &str) {
        let error = write(&header(), &design("w"), std::slice::from_ref(timed), LIBERTY).unwrap_err().0;
        assert!(error.contains(wanted), "{wanted}: {error}");
    }

    #[test]
    fn an_inverter_stage_is_written_in_ps() {
        let text = write(&header(), &design("w"), &[timed("w")], LIBERTY).unwrap();
        assert!(text.contains("(INSTANCE d)\n"), "{text}");
        assert!(text.contains("(IOPATH A Y (31.250:31.250:31.250) (24.500:24.500:24.500))"), "{text}");
        assert!(text.contains("(CELLTYPE \"top\")\n    (INSTANCE)\n"), "{text}");
        assert!(text.contains("(INTERCONNECT d/Y r/A (1.500:1.500:1.500) (1.750:1.750:1.750))"), "{text}");
    }

    #[test]
    fn a_clock_edge_and_a_missing_edge_are_written() {
        // d becomes a reset flop clocked from the port, its D and reset tied
        let mut flop = design("w");
        flop.instances[0] = Instance {
            name: "d".into(),
            cell: "sky130_fd_sc_hd__dfrtp_4".into(),
            pins: vec![
                ("CLK".into(), Conn::Net("in".into())),
                ("D".into(), Conn::Tied(false)),
                ("RESET_B".into(), Conn::Tied(true)),
                ("Q".into(), Conn::Net("w".into())),
            ],
        };
        flop.wires[0].driver = PinRef { instance: "d".into(), pin: "Q".into() };
        let mut arc = timed("w");
        arc.related = "CLK".into();
        arc.clock_edge = Some(Edge::Rise);
        arc.iopath.fall = None;
        let text = write(&header(), &flop, &[arc], LIBERTY).unwrap();
        assert!(text.contains("(IOPATH (posedge CLK) Q (31.250:31.250:31.250) ())"), "{text}");

        let netlist = verilog(&flop, LIBERTY).unwrap();
        assert!(netlist.contains("sky130_fd_sc_hd__dfrtp_4 d (.CLK(in), .D(1'b0), .RESET_B(1'b1), .Q(w));"), "{netlist}");
        assert!(netlist.contains("sky130_fd_sc_hd__clkinv_2 r (.A(w), .Y());"), "{netlist}");
    }

    #[test]
    fn escaped_names_are_written_for_each_tool() {
        let netlist = verilog(&design("a.b"), LIBERTY).unwrap();
        assert!(netlist.starts_with("module top (in);\n  input in;\n  wire \\a.b ;\n"), "{netlist}");
        assert!(netlist.contains(".Y(\\a.b ));"), "{netlist}");
        let mut receiver = design("w");
        receiver.instances[1].name = "r[0]".into();
        receiver.wires[0].sinks[0].instance = "r\\[0\\]".into();
        let text = write(&header(), &receiver, &[timed("w")], LIBERTY).unwrap();
        assert!(text.contains("(INTERCONNECT d/Y r\\[0\\]/A "), "{text}");
    }

    #[test]
    fn bad_delays_and_unknown_wires_fail_by_wire() {
        let with = |change: fn(&mut Timed)| {
            let mut arc = timed("w");
            change(&mut arc);
            arc
        };
        fails(&with(|t| t.iopath.rise = Some(-1e-12)), "wire w IOPATH: delay -0.000000000001 s");
        fails(&with(|t| t.interconnect[0].fall = Some(f64::NAN)), "wire w sink r:A: delay NaN s");
        fails(&with(|t| t.interconnect[0] = Pair { rise: None, fall: None }), "wire w sink r:A: neither a rise nor a fall delay");
        fails(&with(|t| t.wire = "v".into()), "wire v: not in design top");
        fails(&with(|t| t.interconnect.push(t.interconnect[0])), "wire w: 2 interconnect delays for 1 sinks");
        fails(&with(|t| t.related = "Z".into()), "wire w: related pin: sky130_fd_sc_hd__clkinv_2: no pin Z in the Liberty");
        let error = write(&header(), &design("w"), &[timed("w"), timed("w")], LIBERTY).unwrap_err().0;
        assert!(error.contains("wire w: timed twice"), "{error}");
        assert!(write(&header(), &design("w"), &[], LIBERTY).unwrap_err().0.contains("design top: no timed wire"));
    }

    /// The three files of the inverter stage, read by OpenSTA against our
    /// Liberty. Any warning or error line fails, and so does a missing `sta`.
    /// The wire's name holds every character that OpenSTA reads differently
    /// in SPEF and Verilog.
    #[test]
    fn opensta_reads_the_three_files() {
        let design = design("a.b/c[1]");
        let dir = std::env::temp_dir().join(format!("ustrip_writers_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let liberty = concat!(env!("CARGO_MANIFEST_DIR"), "/lib/tt/ustrip_tt.lib");
        std::fs::write(dir.join("top.v"), verilog(&design, LIBERTY).unwrap()).unwrap();
        std::fs::write(dir.join("top.spef"), spef::write(&header(), &design, LIBERTY).unwrap()).unwrap();
        std::fs::write(dir.join("top.sdf"), write(&header(), &design, &[timed("a.b/c[1]")], LIBERTY).unwrap()).unwrap();
        let script = format!(
            "read_liberty {liberty}\nread_verilog top.v\nlink_design top\nread_spef top.spef\nread_sdf top.sdf\n\
             report_parasitic_annotation -report_unannotated\nreport_annotated_delay -report_annotated\nreport_net -digits 6 {{a.b/c[1]}}\n"
        );
        std::fs::write(dir.join("script.tcl"), script).unwrap();

        let output = std::process::Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit", "script.tcl"])
            .current_dir(&dir)
            .output()
            .unwrap_or_else(|e| panic!("can't run sta: {e}"));
        let report = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        std::fs::remove_dir_all(&dir).unwrap();
        assert!(output.status.success(), "{report}");
        assert!(!report.lines().any(|line| line.starts_with("Warning") || line.starts_with("Error")), "{report}");

        // The port and r's open output are the only drivers left without parasitics
        let unannotated = report.split("unannotated drivers.\n").nth(1).unwrap_or_else(|| panic!("{report}"));
        let drivers: Vec<&str> = unannotated.lines().take_while(|line| line.starts_with(' ')).map(str::trim).collect();
        assert_eq!(drivers, ["in", "r/Y"], "{report}");
        assert!(report.contains("Found 0 partially unannotated drivers."), "{report}");
        assert!(report.contains(" internal net       d/Y -> r/A"), "{report}");
        assert!(report.contains(" delay              d/A -> d/Y"), "{report}");

        let total = design.wires[0].network.graph.total_cap();
        let wire = report.lines().find_map(|line| line.trim().strip_prefix("Wire capacitance: ")).unwrap_or_else(|| panic!("{report}"));
        let picofarad: f64 = wire.split('-').next().unwrap().parse().unwrap();
        assert!((picofarad * 1e-12 - total).abs() < 1e-18, "{wire} pF against {total} F");
    }
}
