use std::collections::BTreeSet;
use std::fmt::Write as _;

use crate::cells::{Cell, Direction, Storage, CONSTRAINT_KINDS, DELAY_KINDS};
use crate::model::{CellModel, ConstraintModel, ConstraintTable, Corner, EdgeTables};
use crate::table::{Table1, Table2};
use crate::units::{NS, NW, PF, PJ};
use crate::{bail, err, Result};

fn join(values: impl Iterator<Item = f64>) -> String {
    values.map(|v| format!("{v:.10}")).collect::<Vec<_>>().join(", ")
}

fn template_name(kind: &str, table: &Table2) -> String {
    format!("{kind}_{}x{}", table.index_1.len(), table.index_2.len())
}

/// A table group whose axes and values are already in the Liberty's units.
fn write_lists(out: &mut String, group: &str, template: &str, axes: &[Vec<f64>], rows: &[Vec<f64>]) {
    let pad = "                ";
    writeln!(out, "            {group} (\"{template}\") {{").unwrap();
    for (number, axis) in axes.iter().enumerate() {
        writeln!(out, "{pad}index_{} (\"{}\");", number + 1, join(axis.iter().copied())).unwrap();
    }
    let rows: Vec<String> = rows.iter().map(|row| format!("\"{}\"", join(row.iter().copied()))).collect();
    let separator = format!(", \\\n{pad}        ");
    writeln!(out, "{pad}values ({});", rows.join(&separator)).unwrap();
    writeln!(out, "            }}").unwrap();
}

fn scaled(values: &[f64], scale: f64) -> Vec<f64> {
    values.iter().map(|v| v / scale).collect()
}

fn write_table(out: &mut String, group: &str, kind: &str, table: &Table2, value_scale: f64) {
    let axes = [scaled(&table.index_1, NS), scaled(&table.index_2, PF)];
    let rows: Vec<Vec<f64>> = table.values.iter().map(|row| scaled(row, value_scale)).collect();
    write_lists(out, group, &template_name(kind, table), &axes, &rows);
}

fn constraint_template(table: &ConstraintTable) -> String {
    match table {
        ConstraintTable::Two(t) => format!("constraint_{}x{}", t.index_1.len(), t.index_2.len()),
        ConstraintTable::One(t) => format!("pulse_{}", t.index_1.len()),
    }
}

fn write_constraint(out: &mut String, group: &str, table: &ConstraintTable) {
    match table {
        ConstraintTable::Two(t) => {
            let axes = [scaled(&t.index_1, NS), scaled(&t.index_2, NS)];
            let rows: Vec<Vec<f64>> = t.values.iter().map(|row| scaled(row, NS)).collect();
            write_lists(out, group, &constraint_template(table), &axes, &rows);
        }
        ConstraintTable::One(t) => {
            write_lists(out, group, &constraint_template(table), &[scaled(&t.index_1, NS)], &[scaled(&t.values, NS)]);
        }
    }
}

fn write_pin_energy(out: &mut String, group: &str, table: &Table1) {
    let template = format!("energy_{}", table.index_1.len());
    write_lists(out, group, &template, &[scaled(&table.index_1, NS)], &[scaled(&table.values, PJ)]);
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
    let mut constraint_sizes = BTreeSet::new();
    let mut pulse_sizes = BTreeSet::new();
    let mut energy_sizes = BTreeSet::new();
    for cell in cells {
        for arc in &cell.arcs {
            for tables in [&arc.rise, &arc.fall].into_iter().flatten() {
                sizes.insert((tables.delay.index_1.len(), tables.delay.index_2.len()));
            }
        }
        for check in &cell.constraints {
            for table in [&check.rise, &check.fall].into_iter().flatten() {
                match table {
                    ConstraintTable::Two(t) => constraint_sizes.insert((t.index_1.len(), t.index_2.len())),
                    ConstraintTable::One(t) => pulse_sizes.insert(t.index_1.len()),
                };
            }
        }
        for power in &cell.pin_power {
            for table in [&power.rise, &power.fall] {
                energy_sizes.insert(table.index_1.len());
            }
        }
    }
    let load = "total_output_net_capacitance";
    for (n1, n2) in sizes {
        write_template(&mut out, "lu_table_template", &format!("delay_{n1}x{n2}"), &[("input_net_transition", n1), (load, n2)]);
        write_template(&mut out, "power_lut_template", &format!("energy_{n1}x{n2}"), &[("input_transition_time", n1), (load, n2)]);
    }
    for (n1, n2) in constraint_sizes {
        let axes = [("related_pin_transition", n1), ("constrained_pin_transition", n2)];
        write_template(&mut out, "lu_table_template", &format!("constraint_{n1}x{n2}"), &axes);
    }
    for n in pulse_sizes {
        write_template(&mut out, "lu_table_template", &format!("pulse_{n}"), &[("related_pin_transition", n)]);
    }
    for n in energy_sizes {
        write_template(&mut out, "power_lut_template", &format!("energy_{n}"), &[("input_transition_time", n)]);
    }

    for cell in cells {
        write_cell(&mut out, cell).map_err(|e| err!("{}: {e}", cell.cell.name))?;
    }
    writeln!(out, "}}").unwrap();
    Ok(out)
}

fn write_template(out: &mut String, group: &str, name: &str, axes: &[(&str, usize)]) {
    writeln!(out, "    {group} (\"{name}\") {{").unwrap();
    for (number, (variable, _)) in axes.iter().enumerate() {
        writeln!(out, "        variable_{} : \"{variable}\";", number + 1).unwrap();
    }
    for (number, (_, size)) in axes.iter().enumerate() {
        let placeholder = (1..=*size).map(|k| k.to_string()).collect::<Vec<_>>().join(", ");
        writeln!(out, "        index_{} (\"{placeholder}\");", number + 1).unwrap();
    }
    writeln!(out, "    }}").unwrap();
}

/// Every role a storage can name apart from the clock gate's out pin, in
/// the order the Liberty groups list them.
fn storage_fields(storage: &Storage) -> [(&'static str, &Option<String>); 9] {
    [
        ("clocked_on", &storage.clocked_on),
        ("next_state", &storage.next_state),
        ("enable", &storage.enable),
        ("data_in", &storage.data_in),
        ("clear", &storage.clear),
        ("preset", &storage.preset),
        ("gating", &storage.gating),
        ("clock_pin", &storage.clock_pin),
        ("enable_pin", &storage.enable_pin),
    ]
}

fn check_storage(cell: &Cell, storage: &Storage) -> Result<()> {
    let used: &[&str] = match storage.kind.as_str() {
        "ff" => &["clocked_on", "next_state", "clear", "preset"],
        "latch" => &["enable", "data_in", "clear", "preset"],
        "clock_gate" => &["gating", "clock_pin", "enable_pin"],
        other => bail!("storage kind '{other}' is not ff, latch or clock_gate"),
    };
    for (name, value) in storage_fields(storage) {
        if value.is_some() && !used.contains(&name) {
            bail!("{} storage takes no {name}", storage.kind);
        }
    }
    if storage.out_pin.is_some() && storage.kind != "clock_gate" {
        bail!("{} storage takes no out_pin", storage.kind);
    }
    for name in &storage.state {
        if cell.pin(name).is_some() {
            bail!("state name {name} is also a pin");
        }
    }
    if storage.kind != "clock_gate" {
        return Ok(());
    }

    if storage.state.len() > 1 {
        bail!("a clock gate has one internal node, and {} names are given", storage.state.len());
    }
    gate_model(storage)?;
    let role = |pin: &Option<String>, direction: Direction, name: &str| -> Result<()> {
        let pin = pin.as_deref().ok_or_else(|| err!("a clock gate needs its {name}"))?;
        match cell.pin(pin) {
            Some(found) if found.direction == direction => Ok(()),
            Some(_) => bail!("clock-gate {name} {pin} has the wrong direction"),
            None => bail!("clock-gate {name} {pin} is not a pin"),
        }
    };
    role(&storage.clock_pin, Direction::Input, "clock_pin")?;
    role(&storage.enable_pin, Direction::Input, "enable_pin")?;
    role(&storage.out_pin, Direction::Output, "out_pin")?;
    let out_pin = cell.pin(storage.out_pin.as_deref().unwrap()).unwrap();
    if out_pin.function.is_some() {
        bail!("clock-gate out pin {} must have no function, because the writer derives it from the gating", out_pin.name);
    }
    if cell.pin(&gate_node(storage)).is_some() {
        bail!("internal node {} is also a pin", gate_node(storage));
    }
    Ok(())
}

fn gate_node(storage: &Storage) -> String {
    storage.state.first().cloned().unwrap_or_else(|| "IQ".to_string())
}

/// Statetable rows and out-pin function of a latch-based clock gate, with
/// the latch inputs ordered clock then enable.
fn gate_model(storage: &Storage) -> Result<([&'static str; 3], String)> {
    let clock = storage.clock_pin.as_deref().unwrap_or_default();
    let node = gate_node(storage);
    match storage.gating.as_deref() {
        Some("latch_posedge") => Ok((["L L : - : L", "L H : - : H", "H - : - : N"], format!("({clock}&{node})"))),
        Some("latch_negedge") => Ok((["H L : - : L", "H H : - : H", "L - : - : N"], format!("({clock}|!{node})"))),
        Some(other) => bail!("gating '{other}' is not latch_posedge or latch_negedge"),
        None => bail!("a clock gate needs its gating"),
    }
}

/// Every arc, check and pin-power table must land in a group that the
/// Liberty has for it.
fn check_placement(model: &CellModel) -> Result<()> {
    let cell = &model.cell;
    let direction = |name: &str| cell.pin(name).map(|p| p.direction).ok_or_else(|| err!("no pin {name}"));
    for arc in model.arcs.iter().map(|a| &a.arc) {
        let label = format!("{} arc {} to {}", arc.kind, arc.related, arc.pin);
        if !DELAY_KINDS.contains(&arc.kind.as_str()) {
            bail!("{label} is not a delay arc, so it has no place among the delay tables");
        }
        direction(&arc.related).map_err(|e| err!("{label}: {e}"))?;
        if direction(&arc.pin).map_err(|e| err!("{label}: {e}"))? != Direction::Output {
            bail!("{label} ends on input {}, and a delay arc must end on an output", arc.pin);
        }
    }

    for check in &model.constraints {
        let arc = &check.arc;
        let label = format!("{} check of {} from {}", arc.kind, arc.pin, arc.related);
        if !CONSTRAINT_KINDS.contains(&arc.kind.as_str()) {
            bail!("{label}: {} is not a check we write", arc.kind);
        }
        direction(&arc.related).map_err(|e| err!("{label}: {e}"))?;
        if direction(&arc.pin).map_err(|e| err!("{label}: {e}"))? != Direction::Input {
            bail!("{label} lies on output {}, and a check must lie on an input", arc.pin);
        }
        let pulse = arc.kind == "min_pulse_width";
        if pulse != (arc.pin == arc.related) {
            bail!("{label}: only a pulse width is checked against its own pin");
        }
        if check.rise.is_none() && check.fall.is_none() {
            bail!("{label} has neither a rise nor a fall table");
        }
        for table in [&check.rise, &check.fall].into_iter().flatten() {
            match (pulse, table) {
                (true, ConstraintTable::One(_)) | (false, ConstraintTable::Two(_)) => {}
                (true, _) => bail!("{label}: a pulse width table has one axis, related_pin_transition"),
                (false, _) => bail!("{label}: the table needs both related and constrained pin transitions"),
            }
        }
    }

    for power in &model.pin_power {
        if direction(&power.pin).map_err(|e| err!("pin power: {e}"))? != Direction::Input {
            bail!("pin power of {} is for inputs only", power.pin);
        }
    }
    Ok(())
}

fn write_cell(out: &mut String, model: &CellModel) -> Result<()> {
    let cell = &model.cell;
    check_placement(model)?;
    if let Some(storage) = &cell.storage {
        check_storage(cell, storage).map_err(|e| err!("storage: {e}"))?;
    }
    let gate = cell.storage.as_ref().filter(|s| s.kind == "clock_gate");

    writeln!(out, "    cell (\"{}\") {{", cell.name).unwrap();
    writeln!(out, "        area : {:.6};", model.area).unwrap();
    if let Some(gating) = gate.and_then(|s| s.gating.as_ref()) {
        writeln!(out, "        clock_gating_integrated_cell : \"{gating}\";").unwrap();
    }
    writeln!(out, "        cell_leakage_power : {:.10};", written_mean_leakage(model)).unwrap();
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

    if let Some(storage) = cell.storage.as_ref().filter(|s| s.kind != "clock_gate") {
        write_storage(out, storage);
    }

    let gate_role = |pin: &str| {
        let storage = gate?;
        [(&storage.clock_pin, "clock_gate_clock_pin"), (&storage.enable_pin, "clock_gate_enable_pin"), (&storage.out_pin, "clock_gate_out_pin")]
            .into_iter()
            .find(|(name, _)| name.as_deref() == Some(pin))
            .map(|(_, role)| role)
    };
    for pin in &cell.pins {
        writeln!(out, "        pin (\"{}\") {{", pin.name).unwrap();
        writeln!(out, "            related_power_pin : \"VPWR\";").unwrap();
        writeln!(out, "            related_ground_pin : \"VGND\";").unwrap();
        writeln!(out, "            max_transition : {:.10};", model.max_transition / NS).unwrap();
        if pin.direction == Direction::Input {
            let &(rise, fall) = model.pin_caps.get(&pin.name).ok_or_else(|| err!("input {} has no capacitance", pin.name))?;
            writeln!(out, "            direction : \"input\";").unwrap();
            if pin.clock {
                writeln!(out, "            clock : \"true\";").unwrap();
            }
            if let Some(role) = gate_role(&pin.name) {
                writeln!(out, "            {role} : \"true\";").unwrap();
            }
            writeln!(out, "            capacitance : {:.10};", rise.max(fall) / PF).unwrap();
            writeln!(out, "            rise_capacitance : {:.10};", rise / PF).unwrap();
            writeln!(out, "            fall_capacitance : {:.10};", fall / PF).unwrap();
            let receiver = model.receiver_caps.get(&pin.name).ok_or_else(|| err!("input {} has no receiver capacitance", pin.name))?;
            writeln!(out, "            receiver_capacitance () {{").unwrap();
            for (word, (first, second)) in [("rise", receiver.rise), ("fall", receiver.fall)] {
                for (number, value) in [(1, first), (2, second)] {
                    writeln!(out, "                receiver_capacitance{number}_{word} (\"scalar\") {{ values (\"{:.10}\"); }}", value / PF).unwrap();
                }
            }
            writeln!(out, "            }}").unwrap();
            write_input_groups(out, model, &pin.name);
        } else {
            writeln!(out, "            direction : \"output\";").unwrap();
            if let Some(role) = gate_role(&pin.name) {
                writeln!(out, "            {role} : \"true\";").unwrap();
                let (_, function) = gate_model(gate.unwrap())?;
                writeln!(out, "            state_function : \"{function}\";").unwrap();
            }
            // Yosys dfflibmap finds the output of a flop or latch by its
            // function as written, so "(IQ)" would hide the cell from it.
            if let Some(function) = &pin.function {
                let stored = cell.storage.as_ref().is_some_and(|s| s.state.iter().any(|name| name == function.trim()));
                let text = if stored { function.trim().to_string() } else { liberty_function(function) };
                writeln!(out, "            function : \"{text}\";").unwrap();
            }
            write_output_groups(out, model, &pin.name);
        }
        writeln!(out, "        }}").unwrap();
    }

    if let Some(storage) = gate {
        let node = gate_node(storage);
        let (rows, _) = gate_model(storage)?;
        let inputs = format!("{} {}", storage.clock_pin.as_deref().unwrap(), storage.enable_pin.as_deref().unwrap());
        writeln!(out, "        pin (\"{node}\") {{").unwrap();
        writeln!(out, "            direction : \"internal\";").unwrap();
        writeln!(out, "            internal_node : \"{node}\";").unwrap();
        writeln!(out, "        }}").unwrap();
        writeln!(out, "        statetable (\"{inputs}\", \"{node}\") {{").unwrap();
        writeln!(out, "            table : \"{}\";", rows.join(", \\\n                     ")).unwrap();
        writeln!(out, "        }}").unwrap();
    }
    writeln!(out, "    }}").unwrap();
    Ok(())
}

/// Mean leakage in nW of the state values as they are written. A mean of
/// the unrounded values can round the other way from the same cell read
/// back, and the CI sample needs a committed cell to write the same again.
fn written_mean_leakage(model: &CellModel) -> f64 {
    let written: Vec<f64> = model.leakage.iter().map(|(_, power)| format!("{:.10}", power / NW).parse::<f64>().unwrap()).collect();
    written.iter().sum::<f64>() / written.len() as f64
}

fn write_storage(out: &mut String, storage: &Storage) {
    let names: Vec<String> = storage.state.iter().map(|s| format!("\"{s}\"")).collect();
    writeln!(out, "        {} ({}) {{", storage.kind, names.join(", ")).unwrap();
    for (name, value) in storage_fields(storage) {
        if let Some(value) = value {
            writeln!(out, "            {name} : \"{}\";", value.trim()).unwrap();
        }
    }
    writeln!(out, "        }}").unwrap();
}

fn write_output_groups(out: &mut String, model: &CellModel, pin: &str) {
    let arcs: Vec<_> = model.arcs.iter().filter(|a| a.arc.pin == pin).collect();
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

/// The pin's own switching energy, then the checks that lie on it.
fn write_input_groups(out: &mut String, model: &CellModel, pin: &str) {
    for power in model.pin_power.iter().filter(|p| p.pin == pin) {
        writeln!(out, "            internal_power () {{").unwrap();
        let mut body = String::new();
        // the state the rows were run in, so that a reader does not take it for every state
        let when = model.cell.power.iter().find(|rows| rows.pin == pin).map(|rows| rows.when(&model.cell)).unwrap_or_default();
        if !when.is_empty() {
            writeln!(body, "    when : \"{when}\";").unwrap();
        }
        write_pin_energy(&mut body, "rise_power", &power.rise);
        write_pin_energy(&mut body, "fall_power", &power.fall);
        out.push_str(&indent(&body));
        writeln!(out, "            }}").unwrap();
    }

    for check in model.constraints.iter().filter(|c| c.arc.pin == pin) {
        write_check(out, check);
    }
}

fn write_check(out: &mut String, check: &ConstraintModel) {
    let arc = &check.arc;
    writeln!(out, "            timing () {{").unwrap();
    writeln!(out, "                related_pin : \"{}\";", arc.related).unwrap();
    if let Some(output) = arc.output.as_ref().filter(|_| arc.kind == "min_pulse_width") {
        writeln!(out, "                related_output_pin : \"{output}\";").unwrap();
    }
    writeln!(out, "                timing_type : \"{}\";", arc.kind).unwrap();
    if let Some(when) = &arc.when {
        writeln!(out, "                when : \"{when}\";").unwrap();
        writeln!(out, "                sdf_cond : \"{when}\";").unwrap();
    }
    let mut body = String::new();
    if let Some(table) = &check.rise {
        write_constraint(&mut body, "rise_constraint", table);
    }
    if let Some(table) = &check.fall {
        write_constraint(&mut body, "fall_constraint", table);
    }
    out.push_str(&indent(&body));
    writeln!(out, "            }}").unwrap();
}

fn indent(text: &str) -> String {
    text.lines().map(|l| format!("    {l}\n")).collect()
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::cells::Cell;
    use crate::model::{ArcModel, PinPower, ReceiverCaps, Refinement};
    use crate::units::{FF, FJ, PS};

    fn corner() -> Corner {
        crate::model::test_corner()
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
            transition_caps: BTreeMap::new(),
            receiver_caps: BTreeMap::from([("A".to_string(), ReceiverCaps { rise: (4.6 * FF, 6.4 * FF), fall: (4.4 * FF, 6.6 * FF) })]),
            steps: Vec::new(),
            check_grids: Vec::new(),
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

        let start = text.find("receiver_capacitance () {").unwrap();
        let receiver = &text[start..start + text[start..].find("            }\n").unwrap()];
        for line in [
            "receiver_capacitance1_rise (\"scalar\") { values (\"0.0046000000\"); }",
            "receiver_capacitance2_rise (\"scalar\") { values (\"0.0064000000\"); }",
            "receiver_capacitance1_fall (\"scalar\") { values (\"0.0044000000\"); }",
            "receiver_capacitance2_fall (\"scalar\") { values (\"0.0066000000\"); }",
        ] {
            assert!(receiver.contains(line), "{line} in {receiver}");
        }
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

    const FLOP: &str = include_str!("../../cells/sky130_fd_sc_hd__dfrtp_4.toml");
    const LATCH: &str = include_str!("../../tests/cases/writer_dlxtp_1.toml");
    const GATE: &str = include_str!("../../tests/cases/writer_dlclkp_2.toml");

    fn line(values: [f64; 3], unit: f64) -> Table1 {
        Table1::new(vec![10.0 * PS, 200.0 * PS, 1.5 * NS], values.iter().map(|v| v * unit).collect()).unwrap()
    }

    fn grid(values: [[f64; 2]; 3]) -> Table2 {
        let values = values.iter().map(|row| row.iter().map(|v| v * PS).collect()).collect();
        Table2::new(vec![10.0 * PS, 200.0 * PS, 1.5 * NS], vec![20.0 * PS, 1.0 * NS], values).unwrap()
    }

    /// A model of a sequential cell with made-up tables: every delay arc,
    /// every check (rise and fall unequal) and every pin-power row.
    fn model(text: &str) -> CellModel {
        let cell = Cell::parse(text).unwrap();
        let edge = || EdgeTables {
            delay: table([[110.0 * PS, 150.0 * PS], [130.0 * PS, 170.0 * PS]]),
            slew: table([[21.0 * PS, 42.0 * PS], [23.0 * PS, 44.0 * PS]]),
            energy: table([[1.0 * FJ, 2.0 * FJ], [3.0 * FJ, 4.0 * FJ]]),
        };
        let mut arcs = Vec::new();
        let mut constraints = Vec::new();
        for arc in &cell.arcs {
            if DELAY_KINDS.contains(&arc.kind.as_str()) {
                arcs.push(ArcModel { arc: arc.clone(), rise: Some(edge()), fall: Some(edge()), refinement: Refinement::default() });
            } else if arc.kind == "min_pulse_width" {
                let rise = ConstraintTable::One(line([190.0, 230.0, 410.0], PS));
                let fall = ConstraintTable::One(line([170.0, 215.0, 380.0], PS));
                constraints.push(ConstraintModel { arc: arc.clone(), rise: Some(rise), fall: Some(fall) });
            } else {
                let rise = ConstraintTable::Two(grid([[37.0, 52.0], [21.0, 40.0], [-12.0, 8.0]]));
                let fall = ConstraintTable::Two(grid([[61.0, 80.0], [44.0, 66.0], [5.0, 30.0]]));
                constraints.push(ConstraintModel { arc: arc.clone(), rise: Some(rise), fall: Some(fall) });
            }
        }
        let pin_power = cell
            .power
            .iter()
            .map(|rows| PinPower { pin: rows.pin.clone(), rise: line([2.5, 2.7, 3.4], FJ), fall: line([3.1, 3.3, 3.9], FJ) })
            .collect();
        let mut ports: Vec<String> = cell.pins.iter().map(|p| p.name.clone()).collect();
        ports.extend(["VGND", "VNB", "VPB", "VPWR"].map(String::from));
        CellModel {
            area: 25.02,
            ports,
            pin_caps: cell.inputs().map(|p| (p.name.clone(), (1.8 * FF, 1.7 * FF))).collect(),
            transition_caps: BTreeMap::new(),
            receiver_caps: cell.inputs().map(|p| (p.name.clone(), ReceiverCaps { rise: (1.6 * FF, 2.0 * FF), fall: (1.5 * FF, 2.1 * FF) })).collect(),
            steps: Vec::new(),
            check_grids: Vec::new(),
            leakage: cell.leakage.iter().map(|s| (crate::cells::when_of(&s.levels), 3.0 * NW)).collect(),
            arcs,
            constraints,
            pin_power,
            max_transition: 1.5 * NS,
            cell,
        }
    }

    fn library(models: &[CellModel]) -> String {
        write_library(&corner(), models, "ustrip characterize --corner tt", "test").unwrap()
    }

    fn pin_body<'a>(text: &'a str, cell: &str, pin: &str) -> &'a str {
        let cell_body = super::super::group_body(text, "cell", cell).unwrap();
        super::super::group_body(cell_body, "pin", pin).unwrap()
    }

    /// The text of `group ("...") {...}` that follows `after` in `text`.
    fn group_after<'a>(text: &'a str, after: &str, group: &str) -> &'a str {
        let start = text.find(after).unwrap_or_else(|| panic!("no {after}"));
        super::super::group_body(&text[start..], group, "*").unwrap_or_else(|| panic!("no {group} after {after}"))
    }

    #[test]
    fn checks_sit_on_the_constrained_pin_in_ns() {
        let text = library(&[model(FLOP)]);
        let d = pin_body(&text, "sky130_fd_sc_hd__dfrtp_4", "D");
        let setup = group_after(d, "timing_type : \"setup_rising\"", "rise_constraint");
        assert!(setup.contains("index_1 (\"0.0100000000, 0.2000000000, 1.5000000000\")"), "{setup}");
        assert!(setup.contains("index_2 (\"0.0200000000, 1.0000000000\")"), "{setup}");
        assert!(setup.contains("\"-0.0120000000, 0.0080000000\""), "{setup}");
        let setup_fall = group_after(d, "timing_type : \"setup_rising\"", "fall_constraint");
        assert!(setup_fall.contains("\"0.0610000000, 0.0800000000\""), "{setup_fall}");
        assert!(d.contains("related_pin : \"CLK\";\n                timing_type : \"hold_rising\""));
        assert!(d.contains("rise_constraint (\"constraint_3x2\")"));

        let clock = pin_body(&text, "sky130_fd_sc_hd__dfrtp_4", "CLK");
        let pulse = group_after(clock, "timing_type : \"min_pulse_width\"", "rise_constraint");
        assert!(pulse.contains("values (\"0.1900000000, 0.2300000000, 0.4100000000\")"), "{pulse}");
        assert!(!pulse.contains("index_2"));
        assert!(clock.contains("related_pin : \"CLK\";\n                related_output_pin : \"Q\";"));
        let reset = pin_body(&text, "sky130_fd_sc_hd__dfrtp_4", "RESET_B");
        for kind in ["recovery_rising", "removal_rising", "min_pulse_width"] {
            assert!(reset.contains(&format!("timing_type : \"{kind}\"")), "{kind}");
        }
        assert!(!pin_body(&text, "sky130_fd_sc_hd__dfrtp_4", "Q").contains("_constraint"));

        for template in [
            "lu_table_template (\"constraint_3x2\") {\n        variable_1 : \"related_pin_transition\";\n        variable_2 : \"constrained_pin_transition\";\n        index_1 (\"1, 2, 3\");\n        index_2 (\"1, 2\");",
            "lu_table_template (\"pulse_3\") {\n        variable_1 : \"related_pin_transition\";\n        index_1 (\"1, 2, 3\");\n    }",
            "power_lut_template (\"energy_3\") {\n        variable_1 : \"input_transition_time\";\n        index_1 (\"1, 2, 3\");\n    }",
        ] {
            assert!(text.contains(template), "{template}");
        }
    }

    #[test]
    fn pin_power_sits_on_its_input_in_pj() {
        let text = library(&[model(FLOP)]);
        let clock = pin_body(&text, "sky130_fd_sc_hd__dfrtp_4", "CLK");
        let power = group_after(clock, "", "internal_power");
        assert!(!power.contains("related_pin"));
        let rise = group_after(power, "", "rise_power");
        assert!(rise.contains("index_1 (\"0.0100000000, 0.2000000000, 1.5000000000\")"), "{rise}");
        assert!(rise.contains("values (\"0.0025000000, 0.0027000000, 0.0034000000\")"), "{rise}");
        let fall = group_after(power, "", "fall_power");
        assert!(fall.contains("values (\"0.0031000000, 0.0033000000, 0.0039000000\")"), "{fall}");
        assert!(power.contains("rise_power (\"energy_3\")"));
        for pin in ["D", "RESET_B"] {
            assert!(pin_body(&text, "sky130_fd_sc_hd__dfrtp_4", pin).contains("rise_power (\"energy_3\")"), "{pin}");
        }

        // the state of the rows: D toggles with CLK low and RESET_B high
        // whatever Q holds, and CLK's rows share only RESET_B
        assert!(power.contains("when : \"RESET_B\";"), "{power}");
        let data = group_after(pin_body(&text, "sky130_fd_sc_hd__dfrtp_4", "D"), "", "internal_power");
        assert!(data.contains("when : \"!CLK&RESET_B\";"), "{data}");
    }

    #[test]
    fn a_pin_whose_rows_share_no_level_gets_no_when() {
        let text = FLOP.replace(
            r#"rows = [ { D = "R", CLK = "0", RESET_B = "1", Q = "0" },
         { D = "F", CLK = "0", RESET_B = "1", Q = "1" } ]"#,
            r#"rows = [ { D = "R", CLK = "0", RESET_B = "1", Q = "0" },
         { D = "F", CLK = "1", RESET_B = "0", Q = "1" } ]"#,
        );
        assert_ne!(text, FLOP);
        let library = library(&[model(&text)]);
        let data = group_after(pin_body(&library, "sky130_fd_sc_hd__dfrtp_4", "D"), "", "internal_power");
        assert!(!data.contains("when"), "{data}");
    }

    fn assert_same(read: &[f64], written: &[f64]) {
        assert_eq!(read.len(), written.len());
        for (a, b) in read.iter().zip(written) {
            assert!((a - b).abs() <= 1e-12 * b.abs().max(1e-12), "{a:e} read for {b:e}");
        }
    }

    #[test]
    fn written_checks_read_back_equal() {
        let model = model(FLOP);
        let text = library(std::slice::from_ref(&model));
        for check in &model.constraints {
            for (group, table) in [("rise_constraint", &check.rise), ("fall_constraint", &check.fall)] {
                let arc = &check.arc;
                let read = crate::liberty::constraint_table(&text, &model.cell.name, &arc.pin, &arc.related, &arc.kind, group).unwrap();
                match (read, table.as_ref().unwrap()) {
                    (ConstraintTable::Two(read), ConstraintTable::Two(written)) => {
                        assert_same(&read.index_1, &written.index_1);
                        assert_same(&read.index_2, &written.index_2);
                        assert_same(&read.values.concat(), &written.values.concat());
                    }
                    (ConstraintTable::One(read), ConstraintTable::One(written)) => {
                        assert_same(&read.index_1, &written.index_1);
                        assert_same(&read.values, &written.values);
                    }
                    _ => panic!("{} {group} read back with another shape", arc.kind),
                }
            }
        }
    }

    #[test]
    fn written_receiver_capacitances_read_back_equal() {
        let mut model = model(FLOP);
        model.receiver_caps.insert("CLK".into(), ReceiverCaps { rise: (1.62 * FF, 2.48 * FF), fall: (1.57 * FF, 2.55 * FF) });
        let text = library(std::slice::from_ref(&model));
        for pin in model.cell.inputs() {
            let written = model.receiver_caps[&pin.name];
            for edge in [crate::cells::Edge::Rise, crate::cells::Edge::Fall] {
                let (first, second) = crate::liberty::receiver_capacitance(&text, &model.cell.name, &pin.name, edge).unwrap();
                assert_same(&[first, second], &[written.edge(edge).0, written.edge(edge).1]);
            }
        }
    }

    #[test]
    fn storage_groups_and_gate_roles() {
        let text = library(&[model(FLOP), model(LATCH), model(GATE)]);
        let flop = super::super::group_body(&text, "cell", "sky130_fd_sc_hd__dfrtp_4").unwrap();
        assert!(flop.contains("ff (\"IQ\", \"IQ_N\") {\n            clocked_on : \"CLK\";\n            next_state : \"D\";\n            clear : \"!RESET_B\";\n        }"));
        let latch = super::super::group_body(&text, "cell", "sky130_fd_sc_hd__dlxtp_1").unwrap();
        assert!(latch.contains("latch (\"IQ\", \"IQ_N\") {\n            enable : \"GATE\";\n            data_in : \"D\";\n        }"));

        let gate = super::super::group_body(&text, "cell", "sky130_fd_sc_hd__dlclkp_2").unwrap();
        assert!(gate.contains("clock_gating_integrated_cell : \"latch_posedge\";"));
        assert!(pin_body(&text, "sky130_fd_sc_hd__dlclkp_2", "CLK").contains("clock_gate_clock_pin : \"true\";"));
        assert!(pin_body(&text, "sky130_fd_sc_hd__dlclkp_2", "GATE").contains("clock_gate_enable_pin : \"true\";"));
        let out = pin_body(&text, "sky130_fd_sc_hd__dlclkp_2", "GCLK");
        assert!(out.contains("clock_gate_out_pin : \"true\";\n            state_function : \"(CLK&IQ)\";"));
        assert!(gate.contains("statetable (\"CLK GATE\", \"IQ\") {\n            table : \"L L : - : L, \\\n                     L H : - : H, \\\n                     H - : - : N\";"));
        assert!(pin_body(&text, "sky130_fd_sc_hd__dlclkp_2", "IQ").contains("internal_node : \"IQ\";"));

        let negative = GATE.replace("latch_posedge", "latch_negedge").replace("[storage]", "[storage]\nstate = [\"M0\"]");
        let text = library(&[model(&negative)]);
        assert!(text.contains("state_function : \"(CLK|!M0)\";"));
        assert!(text.contains("statetable (\"CLK GATE\", \"M0\") {\n            table : \"H L : - : L, \\\n                     H H : - : H, \\\n                     L - : - : N\";"));
    }

    fn fails(model: &CellModel, says: &str) {
        let error = write_library(&corner(), std::slice::from_ref(model), "c", "n").unwrap_err().0;
        assert!(error.contains(says), "{says}: {error}");
    }

    #[test]
    fn arcs_the_writer_cannot_place_fail() {
        let flop = model(FLOP);

        let mut bad = flop.clone();
        bad.arcs[0].arc.pin = "D".into();
        fails(&bad, "rising_edge arc CLK to D ends on input D");
        let mut bad = flop.clone();
        bad.arcs[0].arc.kind = "setup_rising".into();
        fails(&bad, "not a delay arc");
        let mut bad = flop.clone();
        bad.arcs[0].arc.kind = "three_state_enable".into();
        fails(&bad, "not a delay arc");
        let mut bad = flop.clone();
        bad.arcs[1].arc.related = "SET_B".into();
        fails(&bad, "no pin SET_B");

        let mut bad = flop.clone();
        bad.constraints[0].arc.pin = "Q".into();
        fails(&bad, "lies on output Q");
        let mut bad = flop.clone();
        bad.constraints[0].arc.kind = "setup_sideways".into();
        fails(&bad, "setup_sideways is not a check we write");
        let mut bad = flop.clone();
        bad.constraints[0].arc.kind = "rising_edge".into();
        fails(&bad, "rising_edge is not a check we write");
        let mut bad = flop.clone();
        bad.constraints[0].rise = None;
        bad.constraints[0].fall = None;
        fails(&bad, "neither a rise nor a fall table");
        let mut bad = flop.clone();
        bad.constraints[0].fall = bad.constraints[4].fall.clone();
        fails(&bad, "needs both related and constrained");
        let pulse = flop.constraints.iter().position(|c| c.arc.kind == "min_pulse_width").unwrap();
        let mut bad = flop.clone();
        bad.constraints[pulse].rise = flop.constraints[0].rise.clone();
        fails(&bad, "pulse width table has one axis");
        let mut bad = flop.clone();
        bad.constraints[pulse].arc.pin = "D".into();
        fails(&bad, "only a pulse width");
        let mut bad = flop.clone();
        bad.constraints[0].arc.related = "D".into();
        fails(&bad, "only a pulse width");

        let mut bad = flop.clone();
        bad.pin_power[0].pin = "Q".into();
        fails(&bad, "pin power of Q is for inputs only");
        let mut bad = flop.clone();
        bad.pin_caps.remove("D");
        fails(&bad, "input D has no capacitance");
        let mut bad = flop.clone();
        bad.receiver_caps.remove("RESET_B");
        fails(&bad, "input RESET_B has no receiver capacitance");
    }

    #[test]
    fn storage_the_writer_cannot_describe_fails() {
        let mut bad = model(FLOP);
        bad.cell.storage.as_mut().unwrap().enable = Some("CLK".into());
        fails(&bad, "ff storage takes no enable");
        let mut bad = model(FLOP);
        bad.cell.storage.as_mut().unwrap().state = vec!["D".into(), "IQ_N".into()];
        fails(&bad, "state name D is also a pin");
        let mut bad = model(GATE);
        bad.cell.storage.as_mut().unwrap().gating = Some("latch_posedge_precontrol".into());
        fails(&bad, "gating 'latch_posedge_precontrol'");
        let mut bad = model(GATE);
        bad.cell.storage.as_mut().unwrap().out_pin = Some("GATE".into());
        fails(&bad, "out_pin GATE has the wrong direction");
        let mut bad = model(GATE);
        bad.cell.pins[2].function = Some("CLK&GATE".into());
        fails(&bad, "must have no function");
        let mut bad = model(GATE);
        bad.cell.storage.as_mut().unwrap().state = vec!["GATE".into()];
        fails(&bad, "is also a pin");
    }

    /// Runs a tool in `dir` and returns what it printed. A missing tool, a
    /// failed run or any warning or error line fails the test.
    fn run_clean(dir: &std::path::Path, program: &str, args: &[&str]) -> String {
        let output = std::process::Command::new(program)
            .args(args)
            .current_dir(dir)
            .env("TMPDIR", "/tmp")
            .output()
            .unwrap_or_else(|e| panic!("can't run {program}: {e}"));
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        assert!(output.status.success(), "{program} failed:\n{text}");
        for line in text.lines() {
            let lower = line.to_lowercase();
            assert!(!lower.contains("warning") && !lower.contains("error"), "{program}: {line}");
        }
        text
    }

    /// Writes the cell alone into a library, has OpenSTA report it and Yosys
    /// read it, and returns OpenSTA's report and the directory.
    fn read_by_tools(text: &str, label: &str) -> (String, std::path::PathBuf) {
        let model = model(text);
        let name = model.cell.name.clone();
        let dir = std::env::temp_dir().join(format!("ustrip_writer_{}_{label}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("cell.lib"), library(&[model])).unwrap();
        std::fs::write(dir.join("read.tcl"), format!("read_liberty cell.lib\nreport_lib_cell ustrip_tt/{name}\n")).unwrap();

        let report = run_clean(&dir, "sta", &["-no_init", "-no_splash", "-exit", "read.tcl"]);
        assert!(report.contains(&format!("Cell {name}")), "{report}");
        run_clean(&dir, "yosys", &["-q", "-p", &format!("read_liberty -lib cell.lib; select -assert-mod-count 1 ={name}")]);
        (report, dir)
    }

    fn arcs_listed(report: &str, wanted: &[&str]) {
        let arcs = report.split("Timing arcs").nth(1).unwrap_or_else(|| panic!("no timing arcs in\n{report}"));
        for kind in wanted {
            assert!(arcs.lines().any(|line| line.trim() == *kind), "no {kind} arc in\n{report}");
        }
    }

    #[test]
    fn flop_reads_cleanly_in_opensta_and_yosys() {
        let (report, dir) = read_by_tools(FLOP, "flop");
        assert!(report.contains(" Q output function=IQ"), "{report}");
        arcs_listed(&report, &["Reg Clk to Q", "Reg Set/Clr", "setup", "hold", "recovery", "removal", "width"]);

        let design = "module top (input clk, input d, input rst_n, output reg q);\n  always @(posedge clk or negedge rst_n)\n    if (!rst_n) q <= 1'b0;\n    else q <= d;\nendmodule\n";
        std::fs::write(dir.join("top.v"), design).unwrap();
        let log = run_clean(&dir, "yosys", &["-p", "read_verilog top.v; proc; techmap; opt; dfflibmap -liberty cell.lib"]);
        assert!(log.contains("mapped 1 $_DFF_PN0_ cells to \\sky130_fd_sc_hd__dfrtp_4 cells"), "{log}");
        std::fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn latch_reads_cleanly_in_opensta_and_yosys() {
        let (report, dir) = read_by_tools(LATCH, "latch");
        arcs_listed(&report, &["Latch D to Q", "Latch En to Q", "setup", "hold", "width"]);

        // The latch is placed as Yosys's own cell in RTLIL, because a latch
        // inferred from a Verilog process comes with a warning of its own.
        let design = "module \\top\n  wire input 1 \\en\n  wire input 2 \\d\n  wire output 3 \\q\n  cell $_DLATCH_P_ \\hold\n    connect \\E \\en\n    connect \\D \\d\n    connect \\Q \\q\n  end\nend\n";
        std::fs::write(dir.join("top.il"), design).unwrap();
        let log = run_clean(&dir, "yosys", &["-p", "read_rtlil top.il; dfflibmap -liberty cell.lib"]);
        assert!(log.contains("mapped 1 $_DLATCH_P_ cells to \\sky130_fd_sc_hd__dlxtp_1 cells"), "{log}");
        std::fs::remove_dir_all(dir).unwrap();
    }

    #[test]
    fn clock_gate_reads_cleanly_in_opensta_and_yosys() {
        let (report, dir) = read_by_tools(GATE, "gate");
        assert!(report.contains(" IQ internal"), "{report}");
        arcs_listed(&report, &["combinational", "setup", "hold", "width"]);

        let design = "module top (input clk, input en, input [3:0] d, output reg [3:0] q);\n  always @(posedge clk)\n    if (en) q <= d;\nendmodule\n";
        std::fs::write(dir.join("top.v"), design).unwrap();
        let log = run_clean(&dir, "yosys", &["-p", "read_verilog top.v; proc; opt; clockgate -liberty cell.lib -min_net_size 1"]);
        assert!(log.contains("Selected rising edge ICG \\sky130_fd_sc_hd__dlclkp_2"), "{log}");
        std::fs::remove_dir_all(dir).unwrap();
    }
}
