use std::collections::BTreeSet;
use std::fmt::Write;
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};

use super::model::{Cell, Condition, Constraint, Corner, ECSM_THRESHOLDS, Library, OutputPin, Sequential, Table, Timing, TimingSense, TimingType, Waveforms, check_waveform};

const NANOSECONDS: f64 = 1e9;
const PICOFARADS: f64 = 1e12;
const SIGNIFICANT_DIGITS: i32 = 7;
const MAX_TRANSITION: &str = "1.5";
pub(super) const NEXTSTATE_TYPES: [&str; 3] = ["data", "scan_in", "scan_enable"];
/// the header's one set of ECSM thresholds, which every ecsm_waveform_set names
pub const ECSM_TEMPLATE: &str = "ecsm_thresholds";

pub fn write_library(library: &Library, path: &Path) -> Result<()> {
    let text = render(library)?;
    crate::write_whole(path, &text)
}

pub fn render(library: &Library) -> Result<String> {
    let corner = &library.corner;
    check_identifier("corner", &corner.name)?;
    ensure!(
        !library.cells.is_empty(),
        "corner {} has no cells to write",
        corner.name
    );
    check_number(&format!("corner {} vdd", corner.name), corner.vdd)?;
    ensure!(
        corner.temperature.is_finite(),
        "corner {} temperature is {}",
        corner.name,
        corner.temperature
    );

    let mut grids = Grids::default();
    let mut cells = String::new();
    let mut cell_names = BTreeSet::new();
    for cell in &library.cells {
        check_identifier("cell", &cell.name)?;
        ensure!(
            cell_names.insert(cell.name.as_str()),
            "cell {} appears twice",
            cell.name
        );
        render_cell(cell, &mut grids, &mut cells)?;
    }

    let mut text = String::new();
    render_header(corner, &mut text)?;
    // each share of the swing once, which every waveform set of the cells names
    writeln!(text, "  lu_table_template (\"{ECSM_TEMPLATE}\") {{")?;
    writeln!(text, "    variable_1 : \"normalized_voltage\";")?;
    writeln!(text, "    index_1 (\"{}\");", ECSM_THRESHOLDS.map(decimal).join(", "))?;
    writeln!(text, "  }}")?;
    for template in [Template::Delay, Template::Constraint, Template::Pulse] {
        for grid in grids.list.iter().filter(|grid| grid.template == template) {
            writeln!(text, "  lu_table_template (\"{}\") {{", grids.name(grid))?;
            for (number, variable) in template.variables().iter().enumerate() {
                writeln!(text, "    variable_{} : \"{variable}\";", number + 1)?;
            }
            writeln!(text, "    index_1 (\"{}\");", grid.slews.join(", "))?;
            if !grid.loads.is_empty() {
                writeln!(text, "    index_2 (\"{}\");", grid.loads.join(", "))?;
            }
            writeln!(text, "  }}")?;
        }
    }
    text.push_str(&cells);
    text.push_str("}\n");
    Ok(text)
}

fn render_header(corner: &Corner, text: &mut String) -> Result<()> {
    let vdd = decimal(corner.vdd);
    let temperature = decimal(corner.temperature);

    // densities
    writeln!(text, "library (\"dose_trace__{}\") {{", corner.name)?;
    writeln!(
        text,
        "  /* trap densities in cm^-2 of corner {} (process {})",
        corner.name, corner.process
    )?;
    for (device, (dn_ot, dn_it, dn_sw)) in &corner.densities {
        check_identifier("device type", device)?;
        for (label, density) in [("dn_ot", dn_ot), ("dn_it", dn_it), ("dn_sw", dn_sw)] {
            ensure!(
                density.is_finite(),
                "corner {} device type {device} {label} is {density}",
                corner.name
            );
        }
        writeln!(
            text,
            "       {device}: dn_ot {}, dn_it {}, dn_sw {}",
            scientific(*dn_ot),
            scientific(*dn_it),
            scientific(*dn_sw)
        )?;
    }
    writeln!(text, "  */")?;
    for device in corner.densities.keys() {
        for label in ["dn_ot", "dn_it", "dn_sw"] {
            writeln!(text, "  define ({label}_{device}, library, float);")?;
        }
    }

    // units and thresholds
    let fixed = [
        "technology (\"cmos\");",
        "delay_model : \"table_lookup\";",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "current_unit : \"1mA\";",
        "leakage_power_unit : \"1nW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "capacitive_load_unit (1, \"pf\");",
        "default_max_transition : 1.5;",
        "default_input_pin_cap : 0;",
        "default_output_pin_cap : 0;",
        "default_inout_pin_cap : 0;",
        "default_fanout_load : 1;",
        "input_threshold_pct_rise : 50;",
        "input_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_upper_threshold_pct_rise : 80;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_derate_from_library : 1;",
    ];
    for line in fixed {
        writeln!(text, "  {line}")?;
    }

    // supplies and operating point
    for (supply, voltage) in [
        ("VPWR", vdd.as_str()),
        ("VGND", "0"),
        ("VPB", vdd.as_str()),
        ("VNB", "0"),
    ] {
        writeln!(text, "  voltage_map (\"{supply}\", {voltage});")?;
    }
    writeln!(text, "  nom_process : 1;")?;
    writeln!(text, "  nom_voltage : {vdd};")?;
    writeln!(text, "  nom_temperature : {temperature};")?;
    writeln!(text, "  operating_conditions (\"{}\") {{", corner.name)?;
    writeln!(text, "    process : 1;")?;
    writeln!(text, "    voltage : {vdd};")?;
    writeln!(text, "    temperature : {temperature};")?;
    writeln!(text, "    tree_type : \"balanced_tree\";")?;
    writeln!(text, "  }}")?;
    writeln!(text, "  default_operating_conditions : \"{}\";", corner.name)?;

    // density attributes
    for (device, (dn_ot, dn_it, dn_sw)) in &corner.densities {
        writeln!(text, "  dn_ot_{device} : {};", scientific(*dn_ot))?;
        writeln!(text, "  dn_it_{device} : {};", scientific(*dn_it))?;
        writeln!(text, "  dn_sw_{device} : {};", scientific(*dn_sw))?;
    }
    Ok(())
}

fn render_cell(cell: &Cell, grids: &mut Grids, text: &mut String) -> Result<()> {
    let mut pin_names = BTreeSet::new();
    for name in cell
        .inputs
        .iter()
        .map(|pin| &pin.name)
        .chain(cell.outputs.iter().map(|pin| &pin.name))
    {
        check_identifier(&format!("pin of cell {}", cell.name), name)?;
        ensure!(
            pin_names.insert(name.as_str()),
            "cell {} has two pins named {name}",
            cell.name
        );
    }
    check_number(&format!("cell {} area", cell.name), cell.area)?;
    if let Some(sequential) = &cell.sequential {
        check_sequential(cell, sequential, &pin_names)?;
    }

    writeln!(text, "  cell (\"{}\") {{", cell.name)?;
    writeln!(text, "    area : {};", decimal(cell.area))?;
    if let Some(sequential) = &cell.sequential {
        let ff = &sequential.ff;
        writeln!(text, "    ff (\"{}\",\"{}\") {{", ff.state, ff.inverted)?;
        writeln!(text, "      clocked_on : \"{}\";", ff.clocked_on)?;
        writeln!(text, "      next_state : \"{}\";", ff.next_state)?;
        writeln!(text, "    }}")?;
    }
    let supplies = [
        ("VGND", "primary_ground", "related_bias_pin : \"VNB\""),
        ("VNB", "pwell", "physical_connection : \"device_layer\""),
        ("VPB", "nwell", "physical_connection : \"device_layer\""),
        ("VPWR", "primary_power", "related_bias_pin : \"VPB\""),
    ];
    for (supply, kind, relation) in supplies {
        writeln!(text, "    pg_pin (\"{supply}\") {{")?;
        writeln!(text, "      pg_type : \"{kind}\";")?;
        writeln!(text, "      {relation};")?;
        writeln!(text, "      voltage_name : \"{supply}\";")?;
        writeln!(text, "    }}")?;
    }

    for pin in &cell.inputs {
        let place = format!("cell {} pin {}", cell.name, pin.name);
        let rise = check_number(&format!("{place} rise_capacitance"), pin.rise_capacitance)? * PICOFARADS;
        let fall = check_number(&format!("{place} fall_capacitance"), pin.fall_capacitance)? * PICOFARADS;
        writeln!(text, "    pin (\"{}\") {{", pin.name)?;
        writeln!(text, "      direction : \"input\";")?;
        if let Some(sequential) = &cell.sequential {
            if sequential.clocks.contains(&pin.name) {
                writeln!(text, "      clock : \"true\";")?;
            }
            if let Some(kind) = sequential.nextstate_type.get(&pin.name) {
                writeln!(text, "      nextstate_type : \"{kind}\";")?;
            }
        }
        writeln!(text, "      capacitance : {};", mean_written(rise, fall))?;
        writeln!(text, "      rise_capacitance : {};", decimal(rise))?;
        writeln!(text, "      fall_capacitance : {};", decimal(fall))?;
        writeln!(text, "      max_transition : {MAX_TRANSITION};")?;
        writeln!(text, "      related_power_pin : \"VPWR\";")?;
        writeln!(text, "      related_ground_pin : \"VGND\";")?;
        if let Some(sequential) = &cell.sequential {
            for constraint in sequential.constraints.iter().filter(|constraint| constraint.pin == pin.name) {
                render_constraint(cell, constraint, grids, text)?;
            }
        }
        writeln!(text, "    }}")?;
    }

    for pin in &cell.outputs {
        render_output(cell, pin, grids, text)?;
    }
    writeln!(text, "  }}")?;
    Ok(())
}

fn check_sequential(cell: &Cell, sequential: &Sequential, pin_names: &BTreeSet<&str>) -> Result<()> {
    let place = format!("cell {}", cell.name);
    let is_input = |name: &str| cell.inputs.iter().any(|input| input.name == name);

    // ff group
    let ff = &sequential.ff;
    for name in [&ff.state, &ff.inverted] {
        check_identifier(&format!("ff state of {place}"), name)?;
        ensure!(!pin_names.contains(name.as_str()), "{place}: the ff state {name} is also a pin");
    }
    ensure!(ff.state != ff.inverted, "{place}: both states of the ff are named {}", ff.state);
    ensure!(
        !ff.next_state.trim().is_empty() && !ff.next_state.contains(['"', '\\', '\n']),
        "{place} has an unusable next_state \"{}\"",
        ff.next_state
    );
    ensure!(
        sequential.clocks.contains(&ff.clocked_on),
        "{place}: the ff is clocked_on {}, which is not one of its clock inputs",
        ff.clocked_on
    );

    // pin roles
    let mut clocks = BTreeSet::new();
    for clock in &sequential.clocks {
        ensure!(is_input(clock), "{place}: clock {clock} is not an input of the cell");
        ensure!(clocks.insert(clock.as_str()), "{place}: clock {clock} is listed twice");
    }
    for (pin, kind) in &sequential.nextstate_type {
        ensure!(is_input(pin), "{place}: {pin} has a nextstate_type but is not an input of the cell");
        ensure!(
            NEXTSTATE_TYPES.contains(&kind.as_str()),
            "{place} pin {pin}: nextstate_type \"{kind}\" is none of {}",
            NEXTSTATE_TYPES.join(", ")
        );
    }
    let mut groups = BTreeSet::new();
    for constraint in &sequential.constraints {
        ensure!(
            is_input(&constraint.pin),
            "{place}: a {} group is placed on {}, which is not an input of the cell",
            constraint.timing_type.liberty(),
            constraint.pin
        );
        ensure!(
            groups.insert((&constraint.pin, &constraint.related_pin, constraint.timing_type)),
            "{place} pin {}: two {} groups from {}",
            constraint.pin,
            constraint.timing_type.liberty(),
            constraint.related_pin
        );
    }
    Ok(())
}

fn render_constraint(cell: &Cell, constraint: &Constraint, grids: &mut Grids, text: &mut String) -> Result<()> {
    let place = format!(
        "cell {} pin {} {} from {}",
        cell.name,
        constraint.pin,
        constraint.timing_type.liberty(),
        constraint.related_pin
    );
    let template = Template::of_constraint(constraint.timing_type)
        .with_context(|| format!("{place}: only setup_rising, hold_rising and min_pulse_width groups are constraints"))?;
    ensure!(
        cell.inputs.iter().any(|input| input.name == constraint.related_pin),
        "{place}: {} is not an input of the cell",
        constraint.related_pin
    );
    // the kit relates a clock's pulse width to the clock pin itself
    ensure!(
        template != Template::Pulse || constraint.related_pin == constraint.pin,
        "{place}: a min_pulse_width group must be related to its own pin"
    );

    writeln!(text, "      timing () {{")?;
    writeln!(text, "        related_pin : \"{}\";", constraint.related_pin)?;
    writeln!(text, "        timing_type : \"{}\";", constraint.timing_type.liberty())?;
    writeln!(text, "        violation_delay_degrade_pct : 10;")?;
    for (kind, table) in [("rise_constraint", &constraint.rise_constraint), ("fall_constraint", &constraint.fall_constraint)] {
        let place = format!("{place} {kind}");
        match template {
            Template::Pulse => ensure!(table.is_one_axis(), "{place}: a min_pulse_width table has index_1 alone"),
            _ => ensure!(
                !table.slews.is_empty() && !table.loads.is_empty(),
                "{place}: a {} table needs index_1 and index_2",
                constraint.timing_type.liberty()
            ),
        }
        let table = RenderedTable::new(&place, table, template, true)?;
        render_table(kind, &table, None, grids, text)?;
    }
    writeln!(text, "      }}")?;
    Ok(())
}

fn render_output(cell: &Cell, pin: &OutputPin, grids: &mut Grids, text: &mut String) -> Result<()> {
    let place = format!("cell {} pin {}", cell.name, pin.name);
    ensure!(
        !pin.function.trim().is_empty() && !pin.function.contains(['"', '\\', '\n']),
        "{place} has an unusable function \"{}\"",
        pin.function
    );
    let max_capacitance = check_number(&format!("{place} max_capacitance"), pin.max_capacitance)? * PICOFARADS;

    writeln!(text, "    pin (\"{}\") {{", pin.name)?;
    writeln!(text, "      direction : \"output\";")?;
    writeln!(text, "      function : \"{}\";", pin.function)?;
    if let Some(condition) = &pin.three_state {
        ensure!(
            !condition.trim().is_empty() && !condition.contains(['"', '\\', '\n']),
            "{place} has an unusable three_state \"{condition}\""
        );
        writeln!(text, "      three_state : \"{condition}\";")?;
    }
    // a pin's own capacitance is part of each total_output_net_capacitance of its tables
    let own = match pin.capacitance {
        Some([rise, fall]) => {
            let rise = check_number(&format!("{place} rise_capacitance"), rise)?;
            let fall = check_number(&format!("{place} fall_capacitance"), fall)?;
            ensure!(rise > 0.0 && fall > 0.0, "{place} has a capacitance of zero");
            writeln!(text, "      capacitance : {};", mean_written(rise * PICOFARADS, fall * PICOFARADS))?;
            writeln!(text, "      rise_capacitance : {};", decimal(rise * PICOFARADS))?;
            writeln!(text, "      fall_capacitance : {};", decimal(fall * PICOFARADS))?;
            rise.max(fall)
        }
        None => 0.0,
    };
    ensure!(
        max_capacitance > own * PICOFARADS,
        "{place}: max_capacitance {} pF lies at or below the pin's own capacitance",
        decimal(max_capacitance)
    );
    for timing in &pin.timing {
        for (kind, table) in [("cell_rise", &timing.cell_rise), ("cell_fall", &timing.cell_fall), ("rise_transition", &timing.rise_transition), ("fall_transition", &timing.fall_transition)] {
            if let Some(first) = table.loads.first() {
                ensure!(
                    *first > own,
                    "{place} arc from {} {kind}: the first index_2 {} pF lies at or below the pin's own capacitance {} pF",
                    timing.related_pin,
                    decimal(first * PICOFARADS),
                    decimal(own * PICOFARADS)
                );
            }
        }
    }
    check_state_groups(&place, pin)?;
    writeln!(text, "      max_capacitance : {};", decimal(max_capacitance))?;
    writeln!(text, "      max_transition : {MAX_TRANSITION};")?;
    writeln!(text, "      related_power_pin : \"VPWR\";")?;
    writeln!(text, "      related_ground_pin : \"VGND\";")?;
    for timing in &pin.timing {
        render_timing(cell, &place, timing, grids, text)?;
    }
    writeln!(text, "    }}")?;
    Ok(())
}

fn render_timing(cell: &Cell, place: &str, timing: &Timing, grids: &mut Grids, text: &mut String) -> Result<()> {
    let when = timing.condition.as_ref().map(|condition| format!(" when {}", condition.when)).unwrap_or_default();
    let place = format!("{place} arc from {}{when}", timing.related_pin);
    ensure!(
        cell.inputs.iter().any(|input| input.name == timing.related_pin),
        "{place}: {} is not an input of the cell",
        timing.related_pin
    );
    check_sense(&place, timing.timing_type, timing.timing_sense)?;
    if timing.timing_type == TimingType::RisingEdge {
        ensure!(
            cell.sequential.as_ref().is_some_and(|sequential| sequential.clocks.contains(&timing.related_pin)),
            "{place}: a rising_edge arc must start at a clock input of the cell's ff"
        );
    }

    if let Some(condition) = &timing.condition {
        check_condition(cell, &place, timing, condition)?;
    }

    writeln!(text, "      timing () {{")?;
    writeln!(text, "        related_pin : \"{}\";", timing.related_pin)?;
    writeln!(text, "        timing_sense : \"{}\";", timing.timing_sense.liberty())?;
    writeln!(text, "        timing_type : \"{}\";", timing.timing_type.liberty())?;
    if let Some(condition) = &timing.condition {
        writeln!(text, "        when : \"{}\";", condition.when)?;
        writeln!(text, "        sdf_cond : \"{}\";", condition.sdf_cond)?;
    }
    // a released output has no edge of its own, so a disable arc carries no waveform
    let released = timing.timing_type == TimingType::ThreeStateDisable;
    for (kind, waveforms) in [("rise", &timing.rise_waveforms), ("fall", &timing.fall_waveforms)] {
        ensure!(
            waveforms.is_some() != released,
            "{place}: a {} arc {} ECSM waveforms of the {kind} output",
            timing.timing_type.liberty(),
            if released { "carries no" } else { "needs" }
        );
    }
    let tables = [
        ("cell_rise", &timing.cell_rise, None),
        ("cell_fall", &timing.cell_fall, None),
        ("rise_transition", &timing.rise_transition, timing.rise_waveforms.as_ref()),
        ("fall_transition", &timing.fall_transition, timing.fall_waveforms.as_ref()),
    ];
    for (kind, table, waveforms) in tables {
        // a released output has no edge of its own, so a disable arc's transitions are scalar
        if table.is_scalar() {
            ensure!(
                timing.timing_type == TimingType::ThreeStateDisable && kind.ends_with("_transition"),
                "{place} {kind} is scalar, which only a three_state_disable transition may be"
            );
            let value = check_number(&format!("{place} {kind}"), table.values[0][0])?;
            writeln!(text, "        {kind} (\"scalar\") {{")?;
            writeln!(text, "          values (\"{}\");", decimal(value * NANOSECONDS))?;
            writeln!(text, "        }}")?;
            continue;
        }
        // a delay may be negative where a slow input crosses 50% after a light output
        let rendered = RenderedTable::new(&format!("{place} {kind}"), table, Template::Delay, kind.starts_with("cell_"))?;
        let set = waveforms.map(|waveforms| render_waveforms(&format!("{place} {kind}"), table, waveforms)).transpose()?;
        render_table(kind, &rendered, set.as_deref(), grids, text)?;
    }
    writeln!(text, "      }}")?;
    Ok(())
}

/// A state group's condition names only inputs of the cell other than its related pin, and only
/// a combinational arc is split by side state.
fn check_condition(cell: &Cell, place: &str, timing: &Timing, condition: &Condition) -> Result<()> {
    ensure!(
        timing.timing_type == TimingType::Combinational,
        "{place}: a {} group carries a when condition, and only combinational arcs are split by side state",
        timing.timing_type.liberty()
    );
    for (attribute, text) in [("when", &condition.when), ("sdf_cond", &condition.sdf_cond)] {
        ensure!(!text.trim().is_empty() && !text.contains(['"', '\\', '\n']), "{place} has an unusable {attribute} \"{text}\"");
    }
    let names = condition.when.split(|character: char| !(character.is_ascii_alphanumeric() || character == '_')).filter(|word| !word.is_empty());
    for name in names {
        ensure!(
            name != timing.related_pin && cell.inputs.iter().any(|input| input.name == name),
            "{place}: when \"{}\" names {name}, which is no side input of the arc",
            condition.when
        );
    }
    Ok(())
}

/// Every state group of a pin stands beside the unconditional group of its arc, once.
fn check_state_groups(place: &str, pin: &OutputPin) -> Result<()> {
    let label = |timing: &Timing| (timing.related_pin.clone(), timing.timing_sense, timing.timing_type);
    let mut seen = BTreeSet::new();
    for timing in &pin.timing {
        let when = timing.condition.as_ref().map(|condition| condition.when.clone());
        ensure!(
            seen.insert((label(timing), when.clone())),
            "{place}: two {} {} groups from {}{}",
            timing.timing_sense.liberty(),
            timing.timing_type.liberty(),
            timing.related_pin,
            when.map(|when| format!(" when \"{when}\"")).unwrap_or_default()
        );
    }
    for timing in pin.timing.iter().filter(|timing| timing.condition.is_some()) {
        ensure!(
            pin.timing.iter().any(|other| other.condition.is_none() && label(other) == label(timing)),
            "{place}: the {} groups from {} with when conditions have no unconditional group beside them",
            timing.timing_sense.liberty(),
            timing.related_pin
        );
    }
    Ok(())
}

/// The ecsm_waveform_set of a transition table: one row a table point, index_1 outer as in the
/// values, each row the times in ns from the input's 50% point at the header's thresholds.
fn render_waveforms(place: &str, table: &Table, waveforms: &Waveforms) -> Result<String> {
    let place = format!("{place} ecsm_waveform_set");
    ensure!(
        waveforms.slews == table.slews && waveforms.loads == table.loads,
        "{place}: the waveforms lie on another grid than their transition table"
    );
    waveforms.check(&place)?;
    let mut rows = Vec::new();
    for (i, row) in waveforms.times.iter().enumerate() {
        for (j, times) in row.iter().enumerate() {
            let printed: Vec<String> = times.iter().map(|time| decimal(time * NANOSECONDS)).collect();
            // two crossings closer than the printed precision would read back out of order
            let shown = printed.iter().map(|text| text.parse::<f64>()).collect::<Result<Vec<f64>, _>>()?;
            check_waveform(&format!("{place} row [{i}][{j}] as printed"), &shown)?;
            rows.push(format!("\"{}\"", printed.join(", ")));
        }
    }
    let mut text = String::new();
    writeln!(text, "          ecsm_waveform_set (\"{ECSM_TEMPLATE}\") {{")?;
    writeln!(text, "            values ({});", rows.join(", \\\n              "))?;
    writeln!(text, "          }}")?;
    Ok(text)
}

/// the sense an output arc of each timing type may have
pub(super) fn check_sense(place: &str, timing_type: TimingType, sense: TimingSense) -> Result<()> {
    match timing_type {
        TimingType::Combinational | TimingType::ThreeStateEnable | TimingType::ThreeStateDisable => ensure!(
            sense != TimingSense::NonUnate,
            "{place}: a {} arc cannot be non_unate",
            timing_type.liberty()
        ),
        TimingType::RisingEdge => ensure!(sense == TimingSense::NonUnate, "{place}: a rising_edge arc must be non_unate"),
        TimingType::SetupRising | TimingType::HoldRising | TimingType::MinPulseWidth => bail!(
            "{place}: {} is a constraint, which belongs in the group of its constrained input",
            timing_type.liberty()
        ),
    }
    Ok(())
}

fn render_table(kind: &str, table: &RenderedTable, inside: Option<&str>, grids: &mut Grids, text: &mut String) -> Result<()> {
    let template = grids.name_of(&table.grid);
    writeln!(text, "        {kind} (\"{template}\") {{")?;
    writeln!(text, "          index_1 (\"{}\");", table.grid.slews.join(", "))?;
    if !table.grid.loads.is_empty() {
        writeln!(text, "          index_2 (\"{}\");", table.grid.loads.join(", "))?;
    }
    let rows: Vec<String> = table.rows.iter().map(|row| format!("\"{}\"", row.join(", "))).collect();
    writeln!(text, "          values ({});", rows.join(", \\\n            "))?;
    text.push_str(inside.unwrap_or_default());
    writeln!(text, "        }}")?;
    Ok(())
}

/// what a table's axes are, which names its lu_table_template
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub(super) enum Template {
    /// input slew by output load
    Delay,
    /// clock slew by data slew, of a setup or hold group
    Constraint,
    /// clock slew alone, of a min_pulse_width group
    Pulse,
}

impl Template {
    pub(super) fn of_constraint(timing_type: TimingType) -> Option<Template> {
        match timing_type {
            TimingType::SetupRising | TimingType::HoldRising => Some(Template::Constraint),
            TimingType::MinPulseWidth => Some(Template::Pulse),
            _ => None,
        }
    }

    fn variables(self) -> &'static [&'static str] {
        match self {
            Template::Delay => &["input_net_transition", "total_output_net_capacitance"],
            Template::Constraint => &["related_pin_transition", "constrained_pin_transition"],
            Template::Pulse => &["related_pin_transition"],
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
struct Grid {
    template: Template,
    slews: Vec<String>,
    loads: Vec<String>,
}

impl Grid {
    fn name(&self, number: usize) -> String {
        match self.template {
            Template::Delay => format!("del_{}x{}_{number}", self.slews.len(), self.loads.len()),
            Template::Constraint => format!("vio_{}x{}_{number}", self.slews.len(), self.loads.len()),
            Template::Pulse => format!("pulse_{}_{number}", self.slews.len()),
        }
    }
}

#[derive(Default)]
struct Grids {
    list: Vec<Grid>,
}

impl Grids {
    fn name_of(&mut self, grid: &Grid) -> String {
        if !self.list.contains(grid) {
            self.list.push(grid.clone());
        }
        self.name(grid)
    }

    /// numbered from 1 among the templates of its kind
    fn name(&self, grid: &Grid) -> String {
        let number = self
            .list
            .iter()
            .filter(|known| known.template == grid.template)
            .position(|known| known == grid)
            .expect("a named grid is listed");
        grid.name(number + 1)
    }
}

struct RenderedTable {
    grid: Grid,
    rows: Vec<Vec<String>>,
}

impl RenderedTable {
    fn new(place: &str, table: &Table, template: Template, signed: bool) -> Result<Self> {
        let slews = render_index(&format!("{place} index_1"), &table.slews, NANOSECONDS)?;
        let loads = match template {
            Template::Delay => render_index(&format!("{place} index_2"), &table.loads, PICOFARADS)?,
            Template::Constraint => render_index(&format!("{place} index_2"), &table.loads, NANOSECONDS)?,
            Template::Pulse => Vec::new(),
        };
        ensure!(
            table.values.len() == slews.len(),
            "{place}: {} rows of values for {} slews",
            table.values.len(),
            slews.len()
        );
        let mut rows = Vec::new();
        for (row_number, row) in table.values.iter().enumerate() {
            if template == Template::Pulse {
                ensure!(row.len() == 1, "{place}: row {row_number} has {} values, and a one-axis table holds one per slew", row.len());
            } else {
                ensure!(
                    row.len() == loads.len(),
                    "{place}: row {row_number} has {} values for {} loads",
                    row.len(),
                    loads.len()
                );
            }
            let mut cells = Vec::new();
            for (column, value) in row.iter().enumerate() {
                let place = format!("{place} value [{row_number}][{column}]");
                let value = if signed { check_finite(&place, *value)? } else { check_number(&place, *value)? };
                cells.push(decimal(value * NANOSECONDS));
            }
            rows.push(cells);
        }
        // a one-axis table is written as one string
        if template == Template::Pulse {
            rows = vec![rows.concat()];
        }
        Ok(RenderedTable {
            grid: Grid { template, slews, loads },
            rows,
        })
    }
}

// the printed numbers are compared, because two points closer than the printed
// precision would otherwise reach the reader as a repeated index
fn render_index(place: &str, points: &[f64], scale: f64) -> Result<Vec<String>> {
    ensure!(!points.is_empty(), "{place} is empty");
    let mut printed: Vec<String> = Vec::new();
    let mut previous: Option<f64> = None;
    for (position, point) in points.iter().enumerate() {
        let text = decimal(check_number(&format!("{place} point {position}"), *point)? * scale);
        let shown: f64 = text.parse()?;
        if let Some(previous) = previous
            && shown <= previous
        {
            bail!(
                "{place} is not strictly increasing at point {position} ({} after {})",
                text,
                printed[position - 1]
            );
        }
        previous = Some(shown);
        printed.push(text);
    }
    Ok(printed)
}

fn check_finite(place: &str, value: f64) -> Result<f64> {
    ensure!(value.is_finite(), "{place} is {value}");
    Ok(value)
}

fn check_number(place: &str, value: f64) -> Result<f64> {
    ensure!(value.is_finite(), "{place} is {value}");
    ensure!(value >= 0.0, "{place} is negative ({value:e})");
    Ok(value)
}

fn check_identifier(kind: &str, name: &str) -> Result<()> {
    ensure!(!name.is_empty(), "a {kind} has no name");
    ensure!(
        name.chars()
            .all(|character| character.is_ascii_alphanumeric() || character == '_'),
        "{kind} name \"{name}\" has characters other than letters, digits and underscores"
    );
    Ok(())
}

/// The mean of the rise and fall values as written, so a file read back and written again is
/// the same to the last digit.
fn mean_written(rise: f64, fall: f64) -> String {
    let written = |value: f64| decimal(value).parse::<f64>().expect("a written number reads back");
    decimal((written(rise) + written(fall)) / 2.0)
}

/// seven significant digits, plain near unity
fn decimal(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let magnitude = value.abs().log10().floor() as i32;
    if !(-6..=6).contains(&magnitude) {
        return scientific(value);
    }
    let places = (SIGNIFICANT_DIGITS - 1 - magnitude).max(0) as usize;
    trim_zeros(format!("{value:.places$}"))
}

fn scientific(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let places = (SIGNIFICANT_DIGITS - 1) as usize;
    let text = format!("{value:.places$e}");
    let (mantissa, exponent) = text.split_once('e').expect("exponent form");
    let exponent: i32 = exponent.parse().expect("exponent digits");
    let sign = if exponent < 0 { '-' } else { '+' };
    format!("{}e{sign}{:02}", trim_zeros(mantissa.to_string()), exponent.abs())
}

fn trim_zeros(text: String) -> String {
    if !text.contains('.') {
        return text;
    }
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::liberty::model::{Condition, Constraint, InputPin, TimingSense, TimingType};
    use crate::liberty::sample;

    fn table(offset: f64) -> Table {
        Table {
            slews: vec![1e-11, 1e-10, 1.5e-9],
            loads: vec![5e-16, 1e-14],
            values: (0..3)
                .map(|row| {
                    (0..2)
                        .map(|column| offset + (row * 2 + column) as f64 * 1e-11)
                        .collect()
                })
                .collect(),
        }
    }

    fn inverter() -> Library {
        let timing = Timing {
            related_pin: "A".into(),
            timing_sense: TimingSense::NegativeUnate,
            timing_type: TimingType::Combinational,
            cell_rise: table(1e-10),
            cell_fall: table(2e-10),
            rise_transition: table(3e-10),
            fall_transition: table(4e-10),
            condition: None,
            rise_waveforms: None,
            fall_waveforms: None,
        }
        .with_straight_waveforms();
        Library {
            corner: Corner {
                name: "tt_tid3".into(),
                process: "tt".into(),
                vdd: 1.8,
                temperature: 25.0,
                densities: BTreeMap::from([("nfet_01v8".to_string(), (1e12, 4e11, 1e11))]),
            },
            cells: vec![Cell {
        sequential: None,
                name: "sky130_fd_sc_hd__inv_1".into(),
                area: 3.7536,
                inputs: vec![InputPin {
                    name: "A".into(),
                    rise_capacitance: 2.39e-15,
                    fall_capacitance: 2.214e-15,
                }],
                outputs: vec![OutputPin {
                    name: "Y".into(),
                    function: "!A".into(),
                    three_state: None,
                    capacitance: None,
                    max_capacitance: 1.81284e-13,
                    timing: vec![timing],
                }],
            }],
        }
    }

    fn cell_rise(library: &mut Library) -> &mut Table {
        &mut library.cells[0].outputs[0].timing[0].cell_rise
    }

    fn error(library: &Library) -> String {
        format!("{:#}", render(library).expect_err("render should fail"))
    }

    #[test]
    fn numbers_by_hand() {
        assert_eq!(decimal(1.234e-10 * NANOSECONDS), "0.1234");
        assert_eq!(decimal(2.5e-15 * PICOFARADS), "0.0025");
        assert_eq!(decimal(1.8), "1.8");
        assert_eq!(decimal(25.0), "25");
        assert_eq!(decimal(0.0), "0");
        assert_eq!(decimal(1.0012345678), "1.001235");
        assert_eq!(decimal(3.2e-9), "3.2e-09");
        assert_eq!(scientific(1e12), "1e+12");
        assert_eq!(scientific(4.5e11), "4.5e+11");
        assert_eq!(scientific(0.0), "0");
    }

    #[test]
    fn tenth_of_a_percent_survives() {
        for value in [1.0e-3, 0.0123456, 0.999, 1.5, 47.0] {
            let nudged: f64 = decimal(value * 1.001).parse().unwrap();
            let plain: f64 = decimal(value).parse().unwrap();
            assert!(((nudged / plain) - 1.001).abs() < 1e-5, "{value}");
        }
    }

    #[test]
    fn written_text_reads_back_to_itself() {
        // pin capacitances from a fixed sequence, some of whose means round apart from the mean of
        // their rounded halves
        let mut seed: u64 = 11;
        let mut next = || {
            seed = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
            1.0 + (seed >> 11) as f64 / (1u64 << 53) as f64
        };
        let mut apart = 0;
        for _ in 0..200 {
            let (rise, fall) = (next() * 2.1e-15, next() * 2.1e-15);
            apart += usize::from(decimal((rise + fall) / 2.0 * PICOFARADS) != mean_written(rise * PICOFARADS, fall * PICOFARADS));
            let mut library = inverter();
            library.cells[0].inputs[0].rise_capacitance = rise;
            library.cells[0].inputs[0].fall_capacitance = fall;
            library.cells[0].outputs[0].capacitance = Some([fall / 10.0, rise / 10.0]);
            let text = render(&library).unwrap();
            let again = Library { corner: library.corner.clone(), cells: crate::liberty::reader::read_cells(&text).unwrap() };
            let rewritten = render(&again).unwrap();
            let differ = text.lines().zip(rewritten.lines()).find(|(first, second)| first != second);
            assert!(differ.is_none() && rewritten.len() == text.len(), "rise {rise:e}, fall {fall:e}: {differ:?}");
        }
        assert!(apart > 0, "no pair tried the rounding");

        // an own output that lost its rise and fall values is refused, not read from capacitance
        let mut library = inverter();
        library.cells[0].outputs[0].capacitance = Some([2e-16, 3e-16]);
        let text = render(&library).unwrap();
        let cut: String = text.lines().filter(|line| !line.contains("0.0002;") && !line.contains("0.0003;")).map(|line| format!("{line}\n")).collect();
        assert_eq!(text.lines().count(), cut.lines().count() + 2);
        assert!(crate::liberty::reader::read_cells(&cut).is_err());
    }

    #[test]
    fn inverter_text() {
        let text = render(&inverter()).unwrap();
        assert!(text.starts_with("library (\"dose_trace__tt_tid3\") {\n"));
        assert!(text.contains("nfet_01v8: dn_ot 1e+12, dn_it 4e+11, dn_sw 1e+11"));
        assert!(text.contains("dn_ot_nfet_01v8 : 1e+12;"));
        assert!(text.contains("dn_it_nfet_01v8 : 4e+11;"));
        assert!(text.contains("dn_sw_nfet_01v8 : 1e+11;"));
        assert!(!text.to_lowercase().contains("rad"));
        assert!(text.contains("lu_table_template (\"del_3x2_1\")"));
        assert!(!text.contains("del_3x2_2"));
        assert!(text.contains("index_1 (\"0.01, 0.1, 1.5\");"));
        assert!(text.contains("index_2 (\"0.0005, 0.01\");"));
        assert!(text.contains("capacitance : 0.002302;"));
        assert!(text.contains("max_capacitance : 0.181284;"));
        assert!(text.contains("cell_rise (\"del_3x2_1\") {"));
        assert!(
            text.contains("values (\"0.1, 0.11\", \\\n            \"0.12, 0.13\", \\\n            \"0.14, 0.15\");")
        );
        assert!(text.contains("timing_sense : \"negative_unate\";"));
        assert!(text.contains("timing_type : \"combinational\";"));
        assert!(text.ends_with("  }\n}\n"));
    }

    #[test]
    fn timing_type_by_its_liberty_name() {
        let mut library = inverter();
        library.cells[0].outputs[0].timing[0].timing_type = TimingType::ThreeStateEnable;
        let text = render(&library).unwrap();
        assert!(text.contains("timing_type : \"three_state_enable\";"));
        assert!(!text.contains("combinational"));
    }

    #[test]
    fn new_grid_gets_new_template() {
        let mut library = inverter();
        cell_rise(&mut library).loads[1] = 2e-14;
        let text = render(&library).unwrap();
        assert!(text.contains("lu_table_template (\"del_3x2_2\")"));
        assert!(text.contains("cell_rise (\"del_3x2_1\")"));
        assert!(text.contains("cell_fall (\"del_3x2_2\")"));
    }

    #[test]
    fn value_limits() {
        let mut library = inverter();
        cell_rise(&mut library).values[1][1] = 0.0;
        assert!(render(&library).is_ok());
        cell_rise(&mut library).values[1][1] = -1e-18;
        assert!(render(&library).is_ok());
        library.cells[0].outputs[0].timing[0].rise_transition.values[1][1] = -1e-18;
        assert!(
            error(&library).contains("rise_transition value [1][1] is negative"),
            "{}",
            error(&library)
        );
        library.cells[0].outputs[0].timing[0].rise_transition.values[1][1] = 0.0;
        cell_rise(&mut library).values[1][1] = f64::NAN;
        assert!(error(&library).contains("value [1][1] is NaN"));
        cell_rise(&mut library).values[1][1] = f64::INFINITY;
        assert!(error(&library).contains("value [1][1] is inf"));
    }

    #[test]
    fn waveform_sets_in_each_transition_table() {
        let library = inverter();
        let text = render(&library).unwrap();
        // after each transition table's values, times in ns from the input's 50% point
        let timing = &library.cells[0].outputs[0].timing[0];
        let first = &timing.rise_waveforms.as_ref().unwrap().times[0][0];
        let row: Vec<String> = first.iter().map(|time| decimal(time * NANOSECONDS)).collect();
        let set = format!("          ecsm_waveform_set (\"ecsm_thresholds\") {{\n            values (\"{}\", \\\n", row.join(", "));
        assert!(text.contains(&set), "{text}");
        // the straight fixture's 50% time is the delay: 0.1 ns at the first point
        assert_eq!(row[4], "0.1");
        assert_eq!(text.matches("ecsm_waveform_set").count(), 2);
        let rise = text.find("rise_transition (").unwrap();
        assert!(text[rise..].find("ecsm_waveform_set").unwrap() < text[rise..].find("fall_transition (").unwrap());
        assert_eq!(text.matches("lu_table_template (\"ecsm_thresholds\")").count(), 1);
    }

    #[test]
    fn waveform_sets_that_cannot_be_written() {
        let fails = |library: &Library, says: &str| {
            let message = error(library);
            assert!(message.contains(says), "{message}");
        };
        fn arc(library: &mut Library) -> &mut Timing {
            &mut library.cells[0].outputs[0].timing[0]
        }
        let mut lost = inverter();
        arc(&mut lost).fall_waveforms = None;
        fails(&lost, "needs ECSM waveforms of the fall output");
        let mut disable = inverter();
        arc(&mut disable).timing_type = TimingType::ThreeStateDisable;
        fails(&disable, "carries no ECSM waveforms");
        let mut other_grid = inverter();
        arc(&mut other_grid).rise_waveforms.as_mut().unwrap().loads[1] = 2e-14;
        fails(&other_grid, "another grid");
        let mut short = inverter();
        arc(&mut short).rise_waveforms.as_mut().unwrap().times[2][1].pop();
        fails(&short, "8 crossing times");
        let mut swapped = inverter();
        arc(&mut swapped).fall_waveforms.as_mut().unwrap().times[1][0].swap(0, 1);
        fails(&swapped, "not after it crosses 0.1");
        // two crossings 1e-20 s apart print as one time
        let mut close = inverter();
        let times = &mut arc(&mut close).rise_waveforms.as_mut().unwrap().times[0][1];
        times[3] = times[2] + 1e-20;
        fails(&close, "as printed");
    }

    #[test]
    fn index_limits() {
        let mut library = inverter();
        cell_rise(&mut library).slews[0] = 0.0;
        assert!(render(&library).is_ok());
        cell_rise(&mut library).slews[0] = -1e-18;
        assert!(error(&library).contains("index_1 point 0 is negative"));
        cell_rise(&mut library).slews[0] = f64::NAN;
        assert!(error(&library).contains("index_1 point 0 is NaN"));
    }

    #[test]
    fn index_order() {
        let mut library = inverter();
        cell_rise(&mut library).loads = vec![1e-14, 5e-16];
        assert!(error(&library).contains("index_2 is not strictly increasing at point 1"));
        cell_rise(&mut library).loads = vec![5e-16, 5e-16];
        assert!(error(&library).contains("index_2 is not strictly increasing"));

        // one step in the seventh digit is kept, half a step is lost in printing
        cell_rise(&mut library).loads = vec![1.234567e-14, 1.234568e-14];
        assert!(render(&library).is_ok());
        cell_rise(&mut library).loads = vec![1.234567e-14, 1.2345674e-14];
        assert!(error(&library).contains("(0.01234567 after 0.01234567)"));
    }

    #[test]
    fn shape_limits() {
        let mut library = inverter();
        cell_rise(&mut library).values.pop();
        assert!(error(&library).contains("2 rows of values for 3 slews"));

        let mut library = inverter();
        cell_rise(&mut library).values[2].push(1e-10);
        assert!(error(&library).contains("row 2 has 3 values for 2 loads"));

        let mut library = inverter();
        cell_rise(&mut library).values[0].pop();
        assert!(error(&library).contains("row 0 has 1 values for 2 loads"));

        let mut library = inverter();
        let only = cell_rise(&mut library);
        only.slews.clear();
        only.values.clear();
        assert!(error(&library).contains("index_1 is empty"));
    }

    #[test]
    fn names_and_cells() {
        let mut library = inverter();
        library.cells.clear();
        assert!(error(&library).contains("has no cells"));

        let mut library = inverter();
        library.cells[0].inputs[0].name.clear();
        assert!(error(&library).contains("a pin of cell sky130_fd_sc_hd__inv_1 has no name"));

        let mut library = inverter();
        library.cells[0].outputs[0].name.clear();
        assert!(error(&library).contains("has no name"));

        let mut library = inverter();
        library.cells[0].outputs[0].timing[0].related_pin = "B".into();
        assert!(error(&library).contains("B is not an input of the cell"));

        let mut library = inverter();
        library.cells.push(library.cells[0].clone());
        assert!(error(&library).contains("appears twice"));

        let mut library = inverter();
        library.corner.name = "tt tid3".into();
        assert!(error(&library).contains("corner name"));
    }

    #[test]
    fn capacitance_limits() {
        let mut library = inverter();
        library.cells[0].inputs[0].fall_capacitance = 0.0;
        assert!(render(&library).is_ok());
        library.cells[0].inputs[0].fall_capacitance = -1e-21;
        assert!(error(&library).contains("pin A fall_capacitance is negative"));
    }

    fn parts(cell: &mut Cell) -> &mut Sequential {
        cell.sequential.as_mut().unwrap()
    }

    fn setup_on_d(cell: &mut Cell) -> &mut Constraint {
        &mut parts(cell).constraints[1]
    }

    fn pulse_width(cell: &mut Cell) -> &mut Constraint {
        &mut parts(cell).constraints[0]
    }

    #[test]
    fn flop_text() {
        let text = render(&sample::flop()).unwrap();
        let ff = "    area : 24.5;\n    ff (\"IQ\",\"IQ_N\") {\n      clocked_on : \"CLK\";\n      next_state : \"(D&!SCE) | (SCD&SCE)\";\n    }\n    pg_pin (\"VGND\") {\n";
        assert!(text.contains(ff), "{text}");
        assert!(text.contains("    pin (\"CLK\") {\n      direction : \"input\";\n      clock : \"true\";\n      capacitance"));
        assert_eq!(text.matches("clock : ").count(), 1);
        for (pin, kind) in [("D", "data"), ("SCD", "scan_in"), ("SCE", "scan_enable")] {
            assert!(text.contains(&format!("    pin (\"{pin}\") {{\n      direction : \"input\";\n      nextstate_type : \"{kind}\";\n      capacitance")));
        }

        // templates, delay first
        let vio = "  lu_table_template (\"vio_3x3_1\") {\n    variable_1 : \"related_pin_transition\";\n    variable_2 : \"constrained_pin_transition\";\n    index_1 (\"0.01, 0.42, 1.5\");\n    index_2 (\"0.012, 0.33, 1.4\");\n  }\n";
        let pulse = "  lu_table_template (\"pulse_3_1\") {\n    variable_1 : \"related_pin_transition\";\n    index_1 (\"0.01, 0.6, 1.5\");\n  }\n  cell (";
        assert!(text.contains(vio) && text.contains(pulse), "{text}");
        assert!(text.find("del_3x3_1").unwrap() < text.find("vio_3x3_1").unwrap());
        // and the ECSM thresholds before them all
        let thresholds = "  lu_table_template (\"ecsm_thresholds\") {\n    variable_1 : \"normalized_voltage\";\n    index_1 (\"0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9\");\n  }\n  lu_table_template (\"del_3x3_1\")";
        assert!(text.contains(thresholds), "{text}");
        assert_eq!(text.matches("lu_table_template").count(), 4);

        // constraints after the pin's own attributes, setup before hold
        assert!(text.contains("timing_sense : \"non_unate\";\n        timing_type : \"rising_edge\";"));
        let group = |kind: &str| format!("related_pin : \"CLK\";\n        timing_type : \"{kind}\";\n        violation_delay_degrade_pct : 10;\n");
        assert_eq!(text.matches(&group("setup_rising")).count(), 3);
        assert_eq!(text.matches(&group("hold_rising")).count(), 3);
        assert!(text.contains(&format!("related_ground_pin : \"VGND\";\n      timing () {{\n        {}", group("min_pulse_width"))));
        let pin = &text[text.find("pin (\"D\")").unwrap()..text.find("pin (\"Q\")").unwrap()];
        assert!(pin.find("related_ground_pin").unwrap() < pin.find("setup_rising").unwrap());
        assert!(pin.find("setup_rising").unwrap() < pin.find("hold_rising").unwrap());
        assert!(text.contains("        rise_constraint (\"pulse_3_1\") {\n          index_1 (\"0.01, 0.6, 1.5\");\n          values (\"3.004001, 3.014011, 3.024021\");\n        }\n"));
        assert!(text.contains("        fall_constraint (\"vio_3x3_1\") {\n          index_1 (\"0.01, 0.42, 1.5\");\n          index_2 (\"0.012, 0.33, 1.4\");\n          values (\"-1.302301, -1.303302, -1.304303\", \\\n"));
    }

    #[test]
    fn combinational_cell_has_no_flop_parts() {
        let text = render(&inverter()).unwrap();
        for word in ["ff (", "clock", "nextstate_type", "constraint", "vio_", "pulse_", "violation"] {
            assert!(!text.contains(word), "{word}");
        }
    }

    #[test]
    fn constraint_grids_get_their_own_templates() {
        let mut library = sample::flop();
        parts(&mut library.cells[0]).constraints[2].rise_constraint.loads[2] = 1.5e-9;
        pulse_width(&mut library.cells[0]).fall_constraint.slews[1] = 7e-10;
        let text = render(&library).unwrap();
        assert!(text.contains("lu_table_template (\"vio_3x3_2\") {"));
        assert!(text.contains("lu_table_template (\"pulse_3_2\") {"));
        assert!(text.contains("cell_rise (\"del_3x3_1\")"));
        assert!(!text.contains("del_3x3_2"));
        assert!(text.contains("timing_type : \"hold_rising\";\n        violation_delay_degrade_pct : 10;\n        rise_constraint (\"vio_3x3_2\")"));
        assert!(text.contains("fall_constraint (\"pulse_3_2\")"));
    }

    #[test]
    fn constraint_limits() {
        let mut library = sample::flop();
        let cell = &mut library.cells[0];
        setup_on_d(cell).rise_constraint.values[0][0] = -2e-9;
        setup_on_d(cell).rise_constraint.loads[0] = 0.0;
        pulse_width(cell).fall_constraint.values[2][0] = 0.0;
        let text = render(&library).unwrap();
        assert!(text.contains("values (\"-2, 1.003002, 1.004003\""), "{text}");
        assert!(text.contains("index_2 (\"0, 0.33, 1.4\");"));

        let fails = |change: &dyn Fn(&mut Cell), says: &str| {
            let mut library = sample::flop();
            change(&mut library.cells[0]);
            let message = error(&library);
            assert!(message.contains(says), "{says}: {message}");
        };
        fails(&|cell| setup_on_d(cell).rise_constraint.loads[0] = -1e-18, "setup_rising from CLK rise_constraint index_2 point 0 is negative");
        fails(&|cell| setup_on_d(cell).fall_constraint.values[1][2] = f64::INFINITY, "D setup_rising from CLK fall_constraint value [1][2] is inf");
        fails(&|cell| pulse_width(cell).rise_constraint.values[0][0] = f64::NAN, "value [0][0] is NaN");
        fails(&|cell| setup_on_d(cell).rise_constraint.values[1].truncate(2), "row 1 has 2 values for 3 loads");
        fails(&|cell| pulse_width(cell).rise_constraint.values[2].push(1e-9), "row 2 has 2 values, and a one-axis table holds one per slew");
        fails(&|cell| pulse_width(cell).rise_constraint.values.truncate(2), "2 rows of values for 3 slews");
        fails(&|cell| pulse_width(cell).fall_constraint.slews.swap(0, 1), "index_1 is not strictly increasing");
    }

    #[test]
    fn flop_parts_that_cannot_be_written() {
        let fails = |change: &dyn Fn(&mut Cell), says: &str| {
            let mut library = sample::flop();
            change(&mut library.cells[0]);
            let message = error(&library);
            assert!(message.contains(says), "{says}: {message}");
        };

        // ff group
        fails(&|cell| parts(cell).ff.inverted = "IQ N".into(), "ff state of cell sky130_fd_sc_hd__sdfxtp_1 name \"IQ N\"");
        fails(&|cell| parts(cell).ff.state = "Q".into(), "the ff state Q is also a pin");
        fails(&|cell| parts(cell).ff.inverted = "IQ".into(), "both states of the ff are named IQ");
        fails(&|cell| parts(cell).ff.next_state = "(D&!SCE) | \"SCD\"".into(), "unusable next_state");
        fails(&|cell| parts(cell).ff.next_state = "(D&!SCE) |\n(SCD&SCE)".into(), "unusable next_state");
        fails(&|cell| parts(cell).ff.next_state = " ".into(), "unusable next_state");
        fails(&|cell| parts(cell).ff.clocked_on = "D".into(), "clocked_on D, which is not one of its clock inputs");

        // pin roles
        fails(&|cell| parts(cell).clocks.push("RESET_B".into()), "clock RESET_B is not an input of the cell");
        fails(&|cell| parts(cell).clocks.push("CLK".into()), "clock CLK is listed twice");
        fails(&|cell| parts(cell).clocks.clear(), "not one of its clock inputs");
        fails(&|cell| {
            parts(cell).nextstate_type.insert("D".into(), "clock".into());
        }, "nextstate_type \"clock\" is none of data, scan_in, scan_enable");
        fails(&|cell| {
            parts(cell).nextstate_type.insert("Q".into(), "data".into());
        }, "Q has a nextstate_type but is not an input");

        // constraint groups
        fails(&|cell| setup_on_d(cell).pin = "Q".into(), "a setup_rising group is placed on Q, which is not an input");
        fails(&|cell| setup_on_d(cell).related_pin = "CLK_N".into(), "D setup_rising from CLK_N: CLK_N is not an input of the cell");
        fails(&|cell| pulse_width(cell).related_pin = "D".into(), "a min_pulse_width group must be related to its own pin");
        fails(&|cell| {
            let twin = setup_on_d(cell).clone();
            parts(cell).constraints.push(twin);
        }, "pin D: two setup_rising groups from CLK");
        for kind in [TimingType::Combinational, TimingType::ThreeStateEnable, TimingType::RisingEdge] {
            fails(&|cell| setup_on_d(cell).timing_type = kind, "only setup_rising, hold_rising and min_pulse_width groups are constraints");
        }
        fails(&|cell| setup_on_d(cell).rise_constraint = Table::one_axis(sample::CLOCK_SLEWS.to_vec(), vec![1e-10, 2e-10, 3e-10]), "a setup_rising table needs index_1 and index_2");
        fails(&|cell| parts(cell).constraints[2].fall_constraint = Table::scalar(-1e-10), "D hold_rising from CLK fall_constraint: a hold_rising table needs index_1 and index_2");
        fails(&|cell| pulse_width(cell).fall_constraint = setup_on_d(cell).rise_constraint.clone(), "a min_pulse_width table has index_1 alone");
        fails(&|cell| pulse_width(cell).rise_constraint = Table::scalar(1e-9), "a min_pulse_width table has index_1 alone");
    }

    #[test]
    fn senses_by_timing_type() {
        // combinational and three-state arcs have a sense
        for kind in [TimingType::Combinational, TimingType::ThreeStateEnable, TimingType::ThreeStateDisable] {
            let mut library = inverter();
            let arc = &mut library.cells[0].outputs[0].timing[0];
            arc.timing_type = kind;
            arc.timing_sense = TimingSense::NonUnate;
            assert!(error(&library).contains(&format!("a {} arc cannot be non_unate", kind.liberty())), "{}", error(&library));
        }

        let fails = |change: &dyn Fn(&mut Timing), says: &str| {
            let mut library = sample::flop();
            change(&mut library.cells[0].outputs[0].timing[0]);
            let message = error(&library);
            assert!(message.contains(says), "{says}: {message}");
        };
        fails(&|arc| arc.timing_sense = TimingSense::PositiveUnate, "a rising_edge arc must be non_unate");
        fails(&|arc| arc.timing_sense = TimingSense::NegativeUnate, "a rising_edge arc must be non_unate");
        fails(&|arc| arc.related_pin = "D".into(), "arc from D: a rising_edge arc must start at a clock input");
        fails(&|arc| arc.timing_type = TimingType::SetupRising, "setup_rising is a constraint, which belongs in the group of its constrained input");
        fails(&|arc| arc.timing_type = TimingType::MinPulseWidth, "min_pulse_width is a constraint");

        // a clock edge needs a flop
        let mut library = inverter();
        let arc = &mut library.cells[0].outputs[0].timing[0];
        arc.timing_type = TimingType::RisingEdge;
        arc.timing_sense = TimingSense::NonUnate;
        assert!(error(&library).contains("must start at a clock input"));
    }

    #[test]
    fn state_groups_write_and_read_back() {
        let library = sample::split();
        let text = render(&library).unwrap();
        assert!(text.contains("timing_type : \"combinational\";\n        when : \"!A1&A2\";\n        sdf_cond : \"A1 == 1'b0 && A2 == 1'b1\";\n"), "{text}");
        assert_eq!(text.matches("when : ").count(), 3);
        let cells = crate::liberty::reader::read_cells(&text).unwrap();
        let timing = &cells[0].outputs[0].timing;
        assert_eq!(timing.len(), 6);
        assert!(timing[2].condition.is_none());
        assert_eq!(timing[4].condition.as_ref().unwrap().when, "!A1&A2");
        assert_eq!(render(&Library { corner: library.corner.clone(), cells }).unwrap(), text);
    }

    #[test]
    fn conditions_that_cannot_be_written() {
        let fails = |library: &Library, says: &str| {
            let message = error(library);
            assert!(message.contains(says), "{message}");
        };
        let condition = |when: &str| Some(Condition { when: when.into(), sdf_cond: "A1 == 1'b0".into() });
        // on the related pin, on a pin the cell lacks, with a quote
        let mut related = sample::split();
        related.cells[0].outputs[0].timing[3].condition = condition("!A1&B1");
        fails(&related, "names B1, which is no side input");
        let mut stranger = sample::split();
        stranger.cells[0].outputs[0].timing[3].condition = condition("!A1&C1");
        fails(&stranger, "names C1");
        let mut quoted = sample::split();
        quoted.cells[0].outputs[0].timing[3].condition = condition("!A1\"");
        fails(&quoted, "unusable when");
        // a state group without its unconditional twin, and one twice
        let mut alone = sample::split();
        alone.cells[0].outputs[0].timing.remove(2);
        fails(&alone, "no unconditional group beside them");
        let mut twice = sample::split();
        let copy = twice.cells[0].outputs[0].timing[3].clone();
        twice.cells[0].outputs[0].timing.push(copy);
        fails(&twice, "two negative_unate combinational groups from B1 when \"!A1&!A2\"");
        // a flop's clock arc, beside its unconditional twin
        let mut flop = sample::flop();
        let mut conditioned = flop.cells[0].outputs[0].timing[0].clone();
        conditioned.condition = condition("!D");
        flop.cells[0].outputs[0].timing.push(conditioned);
        fails(&flop, "a rising_edge group carries a when condition");
    }
}
