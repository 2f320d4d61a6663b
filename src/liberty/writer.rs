use std::collections::BTreeSet;
use std::fmt::Write as _;

use crate::model::{CellModel, Corner, EdgeTables};
use crate::table::Table2;
use crate::units::{NS, NW, PF, PJ};
use crate::{bail, Result};

fn join(values: impl Iterator<Item = f64>) -> String {
    values.map(|v| format!("{v:.10}")).collect::<Vec<_>>().join(", ")
}

fn template_name(kind: &str, table: &Table2) -> String {
    format!("{kind}_{}x{}", table.index_1.len(), table.index_2.len())
}

fn write_table(out: &mut String, group: &str, kind: &str, table: &Table2, value_scale: f64) {
    let pad = "                ";
    writeln!(out, "            {group} (\"{}\") {{", template_name(kind, table)).unwrap();
    writeln!(out, "{pad}index_1 (\"{}\");", join(table.index_1.iter().map(|s| s / NS))).unwrap();
    writeln!(out, "{pad}index_2 (\"{}\");", join(table.index_2.iter().map(|c| c / PF))).unwrap();
    let rows: Vec<String> = table
        .values
        .iter()
        .map(|row| format!("\"{}\"", join(row.iter().map(|v| v / value_scale))))
        .collect();
    let separator = format!(", \\\n{pad}        ");
    writeln!(out, "{pad}values ({});", rows.join(&separator)).unwrap();
    writeln!(out, "            }}").unwrap();
}

fn liberty_function(function: &str) -> String {
    let trimmed = function.trim();
    if trimmed.starts_with('(') && trimmed.ends_with(')') {
        trimmed.to_string()
    } else {
        format!("({trimmed})")
    }
}

/// The kit's units, which our header copies, must be the ones our numbers
/// are scaled to.
fn check_units(h: &crate::kit::KitHeader) -> Result<()> {
    for (name, found, wanted) in [
        ("time_unit", h.time_unit.as_str(), "1ns"),
        ("voltage_unit", h.voltage_unit.as_str(), "1V"),
        ("current_unit", h.current_unit.as_str(), "1mA"),
        ("leakage_power_unit", h.leakage_power_unit.as_str(), "1nW"),
        ("pulling_resistance_unit", h.pulling_resistance_unit.as_str(), "1kohm"),
    ] {
        if found != wanted {
            bail!("the kit's {name} is {found}, and the writer scales to {wanted}");
        }
    }
    let (scale, unit) = &h.capacitive_load_unit;
    if *scale != 1.0 || !unit.eq_ignore_ascii_case("pf") {
        bail!("the kit's capacitive_load_unit is ({scale}, {unit}), and the writer scales to (1, pf)");
    }
    Ok(())
}

/// Writes one library. `command` is the command line named in the header.
pub fn write_library(corner: &Corner, cells: &[CellModel], command: &str, run_note: &str) -> Result<String> {
    let h = &corner.header;
    check_units(h)?;
    let t = &h.thresholds;
    let name = format!("ustrip_{}", corner.name);
    let mut out = String::new();
    writeln!(out, "/* Written by `{command}`. {run_note} */").unwrap();
    writeln!(out, "library (\"{name}\") {{").unwrap();
    for line in [
        "technology (\"cmos\");".to_string(),
        "delay_model : \"table_lookup\";".to_string(),
        format!("time_unit : \"{}\";", h.time_unit),
        format!("voltage_unit : \"{}\";", h.voltage_unit),
        format!("current_unit : \"{}\";", h.current_unit),
        format!("leakage_power_unit : \"{}\";", h.leakage_power_unit),
        format!("pulling_resistance_unit : \"{}\";", h.pulling_resistance_unit),
        format!("capacitive_load_unit ({}, \"{}\");", h.capacitive_load_unit.0, h.capacitive_load_unit.1),
        format!("input_threshold_pct_rise : {};", t.input_rise),
        format!("input_threshold_pct_fall : {};", t.input_fall),
        format!("output_threshold_pct_rise : {};", t.output_rise),
        format!("output_threshold_pct_fall : {};", t.output_fall),
        format!("slew_lower_threshold_pct_rise : {};", t.slew_lower_rise),
        format!("slew_lower_threshold_pct_fall : {};", t.slew_lower_fall),
        format!("slew_upper_threshold_pct_rise : {};", t.slew_upper_rise),
        format!("slew_upper_threshold_pct_fall : {};", t.slew_upper_fall),
        format!("slew_derate_from_library : {};", h.slew_derate),
        format!("nom_process : {};", h.nom_process),
        format!("nom_voltage : {};", h.nom_voltage),
        format!("nom_temperature : {};", h.nom_temperature),
        format!("default_operating_conditions : \"{}\";", h.operating_conditions),
        "default_max_transition : 1.5;".to_string(),
        "default_input_pin_cap : 0;".to_string(),
        "default_output_pin_cap : 0;".to_string(),
        "default_inout_pin_cap : 0;".to_string(),
        "default_leakage_power_density : 0;".to_string(),
        "default_cell_leakage_power : 0;".to_string(),
        "default_fanout_load : 1;".to_string(),
        format!("voltage_map (\"VPWR\", {});", corner.vdd),
        format!("voltage_map (\"VPB\", {});", corner.vdd),
        "voltage_map (\"VGND\", 0);".to_string(),
        "voltage_map (\"VNB\", 0);".to_string(),
    ] {
        writeln!(out, "    {line}").unwrap();
    }
    writeln!(out, "    operating_conditions (\"{}\") {{", h.operating_conditions).unwrap();
    writeln!(out, "        process : {};", h.nom_process).unwrap();
    writeln!(out, "        voltage : {};", corner.vdd).unwrap();
    writeln!(out, "        temperature : {};", corner.temp).unwrap();
    writeln!(out, "        tree_type : \"balanced_tree\";").unwrap();
    writeln!(out, "    }}").unwrap();

    // templates, one a table size
    let mut sizes = BTreeSet::new();
    for cell in cells {
        for arc in &cell.arcs {
            for tables in [&arc.rise, &arc.fall].into_iter().flatten() {
                sizes.insert((tables.delay.index_1.len(), tables.delay.index_2.len()));
            }
        }
    }
    for (n1, n2) in sizes {
        let placeholder = |n: usize| (1..=n).map(|k| format!("{k}")).collect::<Vec<_>>().join(", ");
        for (kind, group, var1) in [
            ("delay", "lu_table_template", "input_net_transition"),
            ("energy", "power_lut_template", "input_transition_time"),
        ] {
            writeln!(out, "    {group} (\"{kind}_{n1}x{n2}\") {{").unwrap();
            writeln!(out, "        variable_1 : \"{var1}\";").unwrap();
            writeln!(out, "        variable_2 : \"total_output_net_capacitance\";").unwrap();
            writeln!(out, "        index_1 (\"{}\");", placeholder(n1)).unwrap();
            writeln!(out, "        index_2 (\"{}\");", placeholder(n2)).unwrap();
            writeln!(out, "    }}").unwrap();
        }
    }

    for cell in cells {
        write_cell(&mut out, cell);
    }
    writeln!(out, "}}").unwrap();
    Ok(out)
}

fn write_cell(out: &mut String, model: &CellModel) {
    let cell = &model.cell;
    writeln!(out, "    cell (\"{}\") {{", cell.name).unwrap();
    writeln!(out, "        area : {:.6};", model.area).unwrap();
    writeln!(out, "        cell_leakage_power : {:.10};", model.cell_leakage() / NW).unwrap();
    for (when, power) in &model.leakage {
        writeln!(out, "        leakage_power () {{").unwrap();
        writeln!(out, "            when : \"{when}\";").unwrap();
        writeln!(out, "            value : {:.10};", power / NW).unwrap();
        writeln!(out, "        }}").unwrap();
    }
    for (pg, kind) in [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")] {
        if model.ports.iter().any(|p| p == pg) {
            writeln!(out, "        pg_pin (\"{pg}\") {{").unwrap();
            writeln!(out, "            pg_type : \"{kind}\";").unwrap();
            writeln!(out, "            voltage_name : \"{pg}\";").unwrap();
            writeln!(out, "        }}").unwrap();
        }
    }

    for pin in &cell.pins {
        writeln!(out, "        pin (\"{}\") {{", pin.name).unwrap();
        writeln!(out, "            related_power_pin : \"VPWR\";").unwrap();
        writeln!(out, "            related_ground_pin : \"VGND\";").unwrap();
        writeln!(out, "            max_transition : {:.10};", model.max_transition / NS).unwrap();
        if let Some(&(rise, fall)) = model.pin_caps.get(&pin.name) {
            writeln!(out, "            direction : \"input\";").unwrap();
            if pin.clock {
                writeln!(out, "            clock : \"true\";").unwrap();
            }
            writeln!(out, "            capacitance : {:.10};", rise.max(fall) / PF).unwrap();
            writeln!(out, "            rise_capacitance : {:.10};", rise / PF).unwrap();
            writeln!(out, "            fall_capacitance : {:.10};", fall / PF).unwrap();
        } else {
            writeln!(out, "            direction : \"output\";").unwrap();
            if let Some(function) = &pin.function {
                writeln!(out, "            function : \"{}\";", liberty_function(function)).unwrap();
            }
            let arcs: Vec<_> = model.arcs.iter().filter(|a| a.arc.pin == pin.name).collect();
            let max_load = arcs
                .iter()
                .flat_map(|a| [&a.rise, &a.fall])
                .flatten()
                .map(|t| *t.delay.index_2.last().unwrap())
                .fold(f64::INFINITY, f64::min);
            if max_load.is_finite() {
                writeln!(out, "            max_capacitance : {:.10};", max_load / PF).unwrap();
            }
            for arc in arcs {
                writeln!(out, "            timing () {{").unwrap();
                writeln!(out, "                related_pin : \"{}\";", arc.arc.related).unwrap();
                writeln!(out, "                timing_type : \"{}\";", arc.arc.kind).unwrap();
                if let Some(sense) = &arc.arc.sense {
                    writeln!(out, "                timing_sense : \"{sense}\";").unwrap();
                }
                if let Some(when) = &arc.arc.when {
                    writeln!(out, "                when : \"{when}\";").unwrap();
                    writeln!(out, "                sdf_cond : \"{when}\";").unwrap();
                }
                let mut body = String::new();
                if let Some(EdgeTables { delay, slew, .. }) = &arc.rise {
                    write_table(&mut body, "cell_rise", "delay", delay, NS);
                    write_table(&mut body, "rise_transition", "delay", slew, NS);
                }
                if let Some(EdgeTables { delay, slew, .. }) = &arc.fall {
                    write_table(&mut body, "cell_fall", "delay", delay, NS);
                    write_table(&mut body, "fall_transition", "delay", slew, NS);
                }
                out.push_str(&indent(&body));
                writeln!(out, "            }}").unwrap();

                writeln!(out, "            internal_power () {{").unwrap();
                writeln!(out, "                related_pin : \"{}\";", arc.arc.related).unwrap();
                let mut body = String::new();
                if let Some(tables) = &arc.rise {
                    write_table(&mut body, "rise_power", "energy", &tables.energy, PJ);
                }
                if let Some(tables) = &arc.fall {
                    write_table(&mut body, "fall_power", "energy", &tables.energy, PJ);
                }
                out.push_str(&indent(&body));
                writeln!(out, "            }}").unwrap();
            }
        }
        writeln!(out, "        }}").unwrap();
    }
    writeln!(out, "    }}").unwrap();
}

fn indent(text: &str) -> String {
    text.lines().map(|l| format!("    {l}\n")).collect()
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;
    use std::path::PathBuf;

    use super::*;
    use crate::cells::Cell;
    use crate::kit::{KitHeader, Thresholds};
    use crate::model::{ArcModel, Refinement};
    use crate::units::{FF, FJ, PS};

    fn corner() -> Corner {
        Corner {
            name: "tt".into(),
            section: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
            header: KitHeader {
                thresholds: Thresholds {
                    input_rise: 50.0,
                    input_fall: 50.0,
                    output_rise: 50.0,
                    output_fall: 50.0,
                    slew_lower_rise: 20.0,
                    slew_lower_fall: 20.0,
                    slew_upper_rise: 80.0,
                    slew_upper_fall: 80.0,
                },
                slew_derate: 1.0,
                time_unit: "1ns".into(),
                voltage_unit: "1V".into(),
                current_unit: "1mA".into(),
                leakage_power_unit: "1nW".into(),
                pulling_resistance_unit: "1kohm".into(),
                capacitive_load_unit: (1.0, "pf".into()),
                nom_process: 1.0,
                nom_voltage: 1.8,
                nom_temperature: 25.0,
                operating_conditions: "tt_025C_1v80".into(),
            },
            models: PathBuf::from("models.spice"),
        }
    }

    fn table(values: [[f64; 2]; 2]) -> Table2 {
        Table2::new(vec![10.0 * PS, 20.0 * PS], vec![1.0 * FF, 4.0 * FF], values.iter().map(|r| r.to_vec()).collect()).unwrap()
    }

    #[test]
    fn units_and_edges_land_in_the_right_groups() {
        let cell = Cell::parse(include_str!("../../cells/sky130_fd_sc_hd__clkinv_2.toml")).unwrap();
        let arc = cell.arcs[0].clone();
        let rise = EdgeTables {
            delay: table([[11.0 * PS, 12.0 * PS], [13.0 * PS, 14.0 * PS]]),
            slew: table([[21.0 * PS, 22.0 * PS], [23.0 * PS, 24.0 * PS]]),
            energy: table([[1.0 * FJ, 2.0 * FJ], [3.0 * FJ, 4.0 * FJ]]),
        };
        let fall = EdgeTables {
            delay: table([[31.0 * PS, 32.0 * PS], [33.0 * PS, 34.0 * PS]]),
            slew: table([[41.0 * PS, 42.0 * PS], [43.0 * PS, 44.0 * PS]]),
            energy: table([[5.0 * FJ, 6.0 * FJ], [7.0 * FJ, 8.0 * FJ]]),
        };
        let model = CellModel {
            area: 5.0048,
            ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|s| s.to_string()).collect(),
            pin_caps: BTreeMap::from([("A".to_string(), (5.5 * FF, 4.8 * FF))]),
            leakage: vec![("!A".into(), 2.0 * NW), ("A".into(), 4.0 * NW)],
            arcs: vec![ArcModel { arc, rise: Some(rise), fall: Some(fall), refinement: Refinement::default() }],
            constraints: Vec::new(),
            pin_power: Vec::new(),
            max_transition: 3.0 * NS,
            cell,
        };
        let text = write_library(&corner(), &[model], "ustrip characterize --corner tt", "test").unwrap();
        let group = |name: &str| {
            let start = text.find(&format!("{name} (")).unwrap();
            text[start..start + text[start..].find('}').unwrap()].to_string()
        };
        assert!(group("cell_rise").contains("\"0.0110000000, 0.0120000000\""), "{}", group("cell_rise"));
        assert!(group("fall_transition").contains("\"0.0430000000, 0.0440000000\""));
        assert!(group("cell_rise").contains("index_2 (\"0.0010000000, 0.0040000000\")"));
        assert!(group("rise_power").contains("\"0.0010000000, 0.0020000000\""));
        assert!(group("fall_power").contains("\"0.0070000000, 0.0080000000\""));
        assert!(text.contains("cell_leakage_power : 3.0000000000;"));
        assert!(text.contains("max_transition : 3.0000000000;"));
        assert!(text.contains("max_capacitance : 0.0040000000;"));
        assert!(text.contains("function : \"(!A)\";"));
        assert_eq!(crate::liberty::pin_attribute(&text, "sky130_fd_sc_hd__clkinv_2", "A", "rise_capacitance").unwrap(), 0.0055);
        assert_eq!(crate::liberty::pin_attribute(&text, "sky130_fd_sc_hd__clkinv_2", "A", "fall_capacitance").unwrap(), 0.0048);
        assert!(text.starts_with("/* Written by `ustrip characterize --corner tt`."));
    }

    #[test]
    fn units_other_than_those_we_scale_to_fail() {
        let mut other = corner();
        other.header.time_unit = "1ps".into();
        assert!(write_library(&other, &[], "c", "n").unwrap_err().0.contains("time_unit"));
        let mut other = corner();
        other.header.capacitive_load_unit = (1.0, "ff".into());
        assert!(write_library(&other, &[], "c", "n").is_err());
        assert!(write_library(&corner(), &[], "c", "n").is_ok());
    }
}
