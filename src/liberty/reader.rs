use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};

use super::model::{Cell, Condition, Constraint, ECSM_THRESHOLDS, Flop, InputPin, OutputPin, Sequential, Table, Timing, TimingSense, TimingType, Waveforms, check_waveform};
use super::writer::{ECSM_TEMPLATE, NEXTSTATE_TYPES, Template, check_sense};

const NANOSECONDS: f64 = 1e9;
const PICOFARADS: f64 = 1e12;

/// one group as written
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    /// simple and complex, in order
    pub attributes: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
    pub line: usize,
}

impl Group {
    pub fn attribute(&self, name: &str) -> Option<&[String]> {
        self.attributes.iter().find(|(key, _)| key == name).map(|(_, values)| values.as_slice())
    }

    fn simple(&self, name: &str) -> Result<&str> {
        match self.attribute(name) {
            Some([value]) => Ok(value),
            Some(values) => bail!("{} {} at line {}: {name} has {} values", self.kind, self.title(), self.line, values.len()),
            None => bail!("{} {} at line {} has no {name}", self.kind, self.title(), self.line),
        }
    }

    fn number(&self, name: &str) -> Result<f64> {
        let text = self.simple(name)?;
        let value: f64 = text.parse().with_context(|| format!("{} {} at line {}: cannot read {name} {text}", self.kind, self.title(), self.line))?;
        ensure!(value.is_finite(), "{} {}: {name} is {value}", self.kind, self.title());
        Ok(value)
    }

    fn title(&self) -> String {
        self.names.join(", ")
    }

    fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> {
        self.groups.iter().filter(move |group| group.kind == kind)
    }
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>> {
    let characters: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    let mut line = 1;
    let mut at = 0;
    while at < characters.len() {
        let character = characters[at];
        match character {
            '\n' => {
                line += 1;
                at += 1;
            }
            // a backslash before the line end, or the end of a cut file, continues the statement
            '\\' if characters.get(at + 1) == Some(&'\n') => {
                line += 1;
                at += 2;
            }
            '\\' if at + 1 == characters.len() => at += 1,
            c if c.is_whitespace() => at += 1,
            '/' if characters.get(at + 1) == Some(&'*') => {
                let start = line;
                at += 2;
                loop {
                    match characters.get(at) {
                        None => bail!("the comment opened at line {start} is never closed"),
                        Some('*') if characters.get(at + 1) == Some(&'/') => break,
                        Some('\n') => line += 1,
                        _ => {}
                    }
                    at += 1;
                }
                at += 2;
            }
            '"' => {
                let start = line;
                let mut value = String::new();
                at += 1;
                loop {
                    match characters.get(at) {
                        None => bail!("the string opened at line {start} is never closed"),
                        Some('"') => break,
                        Some('\\') if characters.get(at + 1) == Some(&'\n') => {
                            line += 1;
                            at += 1;
                        }
                        Some('\n') => bail!("the string opened at line {start} runs past its line"),
                        Some(c) => value.push(*c),
                    }
                    at += 1;
                }
                at += 1;
                found.push((Token::Text(value), start));
            }
            '(' | ')' | '{' | '}' | ':' | ';' | ',' => {
                found.push((Token::Mark(character), line));
                at += 1;
            }
            c if c.is_ascii_alphanumeric() || matches!(c, '_' | '.' | '-' | '+') => {
                let start = at;
                while at < characters.len() && (characters[at].is_ascii_alphanumeric() || matches!(characters[at], '_' | '.' | '-' | '+')) {
                    at += 1;
                }
                found.push((Token::Word(characters[start..at].iter().collect()), line));
            }
            other => bail!("line {line}: cannot read '{other}'"),
        }
    }
    Ok(found)
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    at: usize,
    last_line: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens.get(self.at).map_or(self.last_line, |(_, line)| *line)
    }

    fn next(&mut self) -> Result<Token> {
        let token = self.tokens.get(self.at).map(|(token, _)| token.clone()).with_context(|| format!("the file ends early, at line {}", self.last_line))?;
        self.at += 1;
        Ok(token)
    }

    fn expect(&mut self, mark: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Token::Mark(found) if found == mark => Ok(()),
            other => bail!("line {line}: expected '{mark}', found {other:?}"),
        }
    }

    fn value(&mut self) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Token::Word(word) | Token::Text(word) => Ok(word),
            other => bail!("line {line}: expected a value, found {other:?}"),
        }
    }

    /// group body, or the top level when not nested
    fn body(&mut self, group: &mut Group, nested: bool) -> Result<()> {
        loop {
            let line = self.line();
            if !nested && self.at == self.tokens.len() {
                return Ok(());
            }
            let name = match self.next()? {
                Token::Mark('}') if nested => return Ok(()),
                Token::Mark('}') => bail!("line {line}: '}}' closes no group"),
                Token::Word(word) => word,
                other => bail!("line {line}: expected a statement, found {other:?}"),
            };
            match self.next()? {
                Token::Mark(':') => {
                    let value = self.value()?;
                    self.expect(';')?;
                    group.attributes.push((name, vec![value]));
                }
                Token::Mark('(') => {
                    let mut values = Vec::new();
                    if self.tokens.get(self.at).map(|(token, _)| token) == Some(&Token::Mark(')')) {
                        self.at += 1;
                    } else {
                        loop {
                            values.push(self.value()?);
                            match self.next()? {
                                Token::Mark(',') => continue,
                                Token::Mark(')') => break,
                                other => bail!("line {line}: expected ',' or ')' in {name}, found {other:?}"),
                            }
                        }
                    }
                    match self.next()? {
                        Token::Mark(';') => group.attributes.push((name, values)),
                        Token::Mark('{') => {
                            let mut child = Group { kind: name, names: values, attributes: vec![], groups: vec![], line };
                            self.body(&mut child, true)?;
                            group.groups.push(child);
                        }
                        other => bail!("line {line}: expected ';' or '{{' after {name} (...), found {other:?}"),
                    }
                }
                other => bail!("line {line}: expected ':' or '(' after {name}, found {other:?}"),
            }
        }
    }
}

/// the library group
pub fn parse(text: &str) -> Result<Group> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0, last_line: text.lines().count().max(1) };
    let mut top = Group { kind: String::new(), names: vec![], attributes: vec![], groups: vec![], line: 0 };
    parser.body(&mut top, false)?;
    ensure!(top.attributes.is_empty(), "a statement stands outside the library group");
    match top.groups.as_slice() {
        [library] if library.kind == "library" => Ok(library.clone()),
        _ => bail!("the file must hold exactly one library group"),
    }
}

/// to seconds or farads
fn series(text: &str, scale: f64, place: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|word| {
            let value: f64 = word.trim().parse().with_context(|| format!("{place}: cannot read {word:?}"))?;
            ensure!(value.is_finite(), "{place}: {value} is no number");
            Ok(value / scale)
        })
        .collect()
}

fn table(group: &Group, place: &str, template: Template) -> Result<Table> {
    let place = format!("{place} {} at line {}", group.kind, group.line);
    if group.names == ["scalar"] {
        ensure!(template == Template::Delay, "{place}: a constraint table cannot be scalar");
        ensure!(group.attribute("index_1").is_none() && group.attribute("index_2").is_none(), "{place}: a scalar table has an index");
        let values = match group.attribute("values") {
            Some([value]) => series(value, NANOSECONDS, &place)?,
            _ => bail!("{place} needs exactly one values string"),
        };
        ensure!(values.len() == 1, "{place}: a scalar table holds {} values", values.len());
        return Ok(Table::scalar(values[0]));
    }
    let one = |name: &str| -> Result<&String> {
        match group.attribute(name) {
            Some([value]) => Ok(value),
            _ => bail!("{place} needs exactly one {name} string"),
        }
    };
    let slews = series(one("index_1")?, NANOSECONDS, &format!("{place} index_1"))?;
    if template == Template::Pulse {
        ensure!(group.attribute("index_2").is_none(), "{place}: a min_pulse_width table has index_1 alone");
        let values = series(one("values")?, NANOSECONDS, &format!("{place} values"))?;
        ensure!(values.len() == slews.len(), "{place}: {} values for {} slews", values.len(), slews.len());
        return Ok(Table::one_axis(slews, values));
    }
    // a constraint's index_2 is the constrained pin's slew
    let scale = if template == Template::Delay { PICOFARADS } else { NANOSECONDS };
    let loads = series(one("index_2")?, scale, &format!("{place} index_2"))?;
    let rows = group.attribute("values").with_context(|| format!("{place} has no values"))?;
    ensure!(rows.len() == slews.len(), "{place}: {} rows of values for {} slews", rows.len(), slews.len());
    let mut values = Vec::new();
    for (number, row) in rows.iter().enumerate() {
        let row = series(row, NANOSECONDS, &format!("{place} row {number}"))?;
        ensure!(row.len() == loads.len(), "{place}: row {number} has {} values for {} loads", row.len(), loads.len());
        values.push(row);
    }
    Ok(Table { slews, loads, values })
}

fn only<'a>(group: &'a Group, kind: &str, place: &str) -> Result<&'a Group> {
    let mut found = group.groups.iter().filter(|child| child.kind == kind);
    let first = found.next().with_context(|| format!("{place} at line {} has no {kind}", group.line))?;
    ensure!(found.next().is_none(), "{place} at line {} has two {kind} tables", group.line);
    Ok(first)
}

fn timing(group: &Group, place: &str, with_waveforms: bool) -> Result<Timing> {
    let related_pin = group.simple("related_pin")?.to_string();
    let place = format!("{place} arc from {related_pin}");
    let timing_sense = match group.simple("timing_sense")? {
        "positive_unate" => TimingSense::PositiveUnate,
        "negative_unate" => TimingSense::NegativeUnate,
        "non_unate" => TimingSense::NonUnate,
        other => bail!("{place} at line {}: unknown timing_sense {other}", group.line),
    };
    let name = group.simple("timing_type")?;
    let timing_type = TimingType::from_liberty(name).with_context(|| format!("{place} at line {}: unknown timing_type {name}", group.line))?;
    check_sense(&format!("{place} at line {}", group.line), timing_type, timing_sense)?;
    let condition = match (group.attribute("when"), group.attribute("sdf_cond")) {
        (None, None) => None,
        (Some(_), Some(_)) => Some(Condition { when: group.simple("when")?.to_string(), sdf_cond: group.simple("sdf_cond")?.to_string() }),
        (Some(_), None) => bail!("{place} at line {}: a when condition without its sdf_cond", group.line),
        (None, Some(_)) => bail!("{place} at line {}: an sdf_cond without its when condition", group.line),
    };
    let place = match &condition {
        Some(condition) => format!("{place} when {}", condition.when),
        None => place,
    };
    let find = |kind: &str| table(only(group, kind, &place)?, &place, Template::Delay);
    let rise_transition = find("rise_transition")?;
    let fall_transition = find("fall_transition")?;
    // every delay arc but a disable one carries a waveform set in each transition table
    let released = timing_type == TimingType::ThreeStateDisable;
    let sets = |kind: &str, transition: &Table| -> Result<Option<Waveforms>> {
        if !with_waveforms {
            return Ok(None);
        }
        let found = only(group, kind, &place)?;
        let mut sets = found.children("ecsm_waveform_set");
        match (sets.next(), sets.next(), released) {
            (None, _, true) => Ok(None),
            (Some(set), None, false) => waveforms(set, transition, &format!("{place} {kind}")).map(Some),
            (Some(set), _, true) => bail!("{place} {kind}: a three_state_disable arc carries an ecsm_waveform_set at line {}", set.line),
            (Some(_), Some(second), false) => bail!("{place} {kind}: a second ecsm_waveform_set at line {}", second.line),
            (None, _, false) => bail!("{place} {kind} at line {} has no ecsm_waveform_set", found.line),
        }
    };
    Ok(Timing {
        related_pin,
        timing_sense,
        timing_type,
        condition,
        cell_rise: find("cell_rise")?,
        cell_fall: find("cell_fall")?,
        rise_waveforms: sets("rise_transition", &rise_transition)?,
        fall_waveforms: sets("fall_transition", &fall_transition)?,
        rise_transition,
        fall_transition,
    })
}

/// a transition table's ecsm_waveform_set: one row of crossing times a table point
fn waveforms(group: &Group, transition: &Table, place: &str) -> Result<Waveforms> {
    let place = format!("{place} ecsm_waveform_set at line {}", group.line);
    ensure!(group.names == [ECSM_TEMPLATE], "{place} names {:?}, not the header's {ECSM_TEMPLATE}", group.names);
    ensure!(!transition.is_scalar(), "{place} lies in a scalar table");
    let rows = group.attribute("values").with_context(|| format!("{place} has no values"))?;
    let (slews, loads) = (transition.slews.len(), transition.loads.len());
    ensure!(rows.len() == slews * loads, "{place}: {} rows for a {slews} by {loads} table", rows.len());
    let mut times = vec![Vec::new(); slews];
    for (number, row) in rows.iter().enumerate() {
        let read = series(row, NANOSECONDS, &format!("{place} row {number}"))?;
        check_waveform(&format!("{place} row {number}"), &read)?;
        times[number / loads].push(read);
    }
    Ok(Waveforms { slews: transition.slews.clone(), loads: transition.loads.clone(), times })
}

/// the header's one set of thresholds, as the writer writes it
fn check_thresholds(library: &Group) -> Result<()> {
    let found: Vec<&Group> = library.children("lu_table_template").filter(|template| template.names == [ECSM_TEMPLATE]).collect();
    let [template] = found.as_slice() else {
        bail!("the library has {} lu_table_template groups named {ECSM_TEMPLATE}, and needs one", found.len());
    };
    let place = format!("lu_table_template {ECSM_TEMPLATE} at line {}", template.line);
    ensure!(template.simple("variable_1")? == "normalized_voltage", "{place}: variable_1 is not normalized_voltage");
    ensure!(template.attribute("variable_2").is_none() && template.attribute("index_2").is_none(), "{place} has a second axis");
    let shares = match template.attribute("index_1") {
        Some([text]) => series(text, 1.0, &place)?,
        _ => bail!("{place} needs exactly one index_1 string"),
    };
    ensure!(shares == ECSM_THRESHOLDS, "{place}: index_1 is {shares:?}, not {ECSM_THRESHOLDS:?}");
    Ok(())
}

/// a number and a unit, which must come to 1 pf
fn check_capacitance_unit(library: &Group) -> Result<()> {
    let place = "the library's capacitive_load_unit";
    let values = library.attribute("capacitive_load_unit").context("the library has no capacitive_load_unit")?;
    let [number, unit] = values else {
        bail!("{place} is {values:?}, and needs a number and a unit");
    };
    let value: f64 = number.parse().with_context(|| format!("{place}: cannot read the number {number:?}"))?;
    ensure!(value.is_finite() && value > 0.0, "{place}: {number} is no scale");
    ensure!(matches!(unit.as_str(), "pf" | "ff"), "{place}: the unit {unit:?} is neither pf nor ff");
    ensure!(value == 1.0 && unit == "pf", "{place} is {number} {unit}, and only 1 pf is read");
    Ok(())
}

fn constraint(group: &Group, pin: &str, place: &str) -> Result<Constraint> {
    let related_pin = group.simple("related_pin")?.to_string();
    let name = group.simple("timing_type")?;
    let place = format!("{place} {name} from {related_pin}");
    let timing_type = TimingType::from_liberty(name).with_context(|| format!("{place} at line {}: unknown timing_type {name}", group.line))?;
    let template = Template::of_constraint(timing_type).with_context(|| {
        format!("{place} at line {}: an input pin holds only setup_rising, hold_rising and min_pulse_width groups", group.line)
    })?;
    let find = |kind: &str| table(only(group, kind, &place)?, &place, template);
    Ok(Constraint {
        pin: pin.to_string(),
        related_pin,
        timing_type,
        rise_constraint: find("rise_constraint")?,
        fall_constraint: find("fall_constraint")?,
    })
}

fn flop(group: &Group, cell: &str) -> Result<Flop> {
    let [state, inverted] = group.names.as_slice() else {
        bail!("cell {cell}: the ff group at line {} has {} names, and needs the state and its inverse", group.line, group.names.len());
    };
    Ok(Flop {
        state: state.clone(),
        inverted: inverted.clone(),
        clocked_on: group.simple("clocked_on")?.to_string(),
        next_state: group.simple("next_state")?.to_string(),
    })
}

fn cell(group: &Group, with_waveforms: bool) -> Result<Cell> {
    let name = group.names.first().with_context(|| format!("the cell at line {} has no name", group.line))?.clone();
    let mut cell = Cell { name: name.clone(), area: group.number("area")?, inputs: vec![], outputs: vec![], sequential: None };
    let mut clocks = Vec::new();
    let mut nextstate_type = BTreeMap::new();
    let mut constraints = Vec::new();

    // pins
    for pin in group.children("pin") {
        let pin_name = pin.names.first().with_context(|| format!("a pin of {name} has no name"))?.clone();
        let place = format!("cell {name} pin {pin_name}");
        match pin.simple("direction")? {
            "input" => {
                if pin.attribute("clock").is_some() {
                    match pin.simple("clock")? {
                        "true" => clocks.push(pin_name.clone()),
                        "false" => {}
                        other => bail!("{place} at line {}: clock is {other}, neither true nor false", pin.line),
                    }
                }
                if pin.attribute("nextstate_type").is_some() {
                    let kind = pin.simple("nextstate_type")?;
                    ensure!(NEXTSTATE_TYPES.contains(&kind), "{place} at line {}: nextstate_type {kind} is none of {}", pin.line, NEXTSTATE_TYPES.join(", "));
                    nextstate_type.insert(pin_name.clone(), kind.to_string());
                }
                for timing in pin.children("timing") {
                    constraints.push(constraint(timing, &pin_name, &place)?);
                }
                cell.inputs.push(InputPin {
                    name: pin_name,
                    rise_capacitance: pin.number("rise_capacitance")? / PICOFARADS,
                    fall_capacitance: pin.number("fall_capacitance")? / PICOFARADS,
                });
            }
            "output" => cell.outputs.push(OutputPin {
                name: pin_name,
                function: pin.simple("function")?.to_string(),
                three_state: pin.attribute("three_state").map(|_| pin.simple("three_state").map(str::to_string)).transpose()?,
                capacitance: match (pin.attribute("capacitance"), pin.attribute("rise_capacitance"), pin.attribute("fall_capacitance")) {
                    (None, _, _) => None,
                    // the PDK's three-state outputs give capacitance alone, which Liberty takes for
                    // either edge; the writer's own files always carry both
                    (Some(_), None, None) if !with_waveforms => Some([pin.number("capacitance")? / PICOFARADS; 2]),
                    (Some(_), _, _) => Some([pin.number("rise_capacitance")? / PICOFARADS, pin.number("fall_capacitance")? / PICOFARADS]),
                },
                max_capacitance: pin.number("max_capacitance")? / PICOFARADS,
                timing: pin.children("timing").map(|group| timing(group, &place, with_waveforms)).collect::<Result<_>>()?,
            }),
            other => bail!("{place}: direction {other} is not read here"),
        }
    }

    // ff group
    let mut flops = group.children("ff");
    match (flops.next(), flops.next()) {
        (Some(ff), None) => {
            let ff = flop(ff, &name)?;
            ensure!(clocks.contains(&ff.clocked_on), "cell {name}: the ff is clocked_on {}, which is no pin with clock : true", ff.clocked_on);
            cell.sequential = Some(Sequential { ff, clocks, nextstate_type, constraints });
        }
        (Some(_), Some(second)) => bail!("cell {name}: a second ff group at line {}", second.line),
        (None, _) => ensure!(
            clocks.is_empty() && nextstate_type.is_empty() && constraints.is_empty(),
            "cell {name} at line {} has clock pins, nextstate_type or constraint groups, and no ff group",
            group.line
        ),
    }
    Ok(cell)
}

fn check_units(library: &Group) -> Result<()> {
    let time = library.simple("time_unit")?;
    ensure!(time == "1ns", "the library's time_unit is {time}, and only 1ns is read");
    check_capacitance_unit(library)
}

/// cells the writer wrote
pub fn read_cells(text: &str) -> Result<Vec<Cell>> {
    let library = parse(text)?;
    check_units(&library)?;
    check_thresholds(&library)?;
    library.children("cell").map(|group| cell(group, true)).collect()
}

pub fn cell_names(library: &Group) -> Result<Vec<String>> {
    let mut names = Vec::new();
    for group in library.children("cell") {
        let name = group.names.first().with_context(|| format!("the cell at line {} has no name", group.line))?;
        ensure!(!names.contains(name), "a second cell {name} at line {}", group.line);
        names.push(name.clone());
    }
    Ok(names)
}

/// the named cells of any library in 1ns and 1 pf
///
/// Waveform sets are read only where the header declares the writer's thresholds, because the PDK's
/// own library carries none. The other cells are never converted, so a group the reader cannot model
/// fails only in a named cell.
pub fn read_named_cells(library: &Group, names: &[String]) -> Result<Vec<Cell>> {
    check_units(library)?;
    let with_waveforms = library.children("lu_table_template").any(|template| template.names == [ECSM_TEMPLATE]);
    if with_waveforms {
        check_thresholds(library)?;
    }
    names
        .iter()
        .map(|name| {
            let group = library.children("cell").find(|group| group.names.first() == Some(name)).with_context(|| format!("the library holds no cell {name}"))?;
            cell(group, with_waveforms)
        })
        .collect()
}

pub fn parse_file(path: &Path) -> Result<Group> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse(&text).with_context(|| format!("Liberty file {}", path.display()))
}

pub fn read_library_cells(path: &Path) -> Result<Vec<Cell>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    read_cells(&text).with_context(|| format!("Liberty file {}", path.display()))
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::liberty::model::{Corner, Library};
    use crate::liberty::{render, sample};

    // every value differs, so a table read into the wrong place shows
    fn table(serial: usize) -> Table {
        Table {
            slews: vec![5e-12, 1.2345678e-10, 1.5e-9],
            loads: vec![5e-16, 3.1e-15, 1.4e-13],
            values: (0..3).map(|row| (0..3).map(|column| (serial * 100 + row * 10 + column) as f64 * 1.001e-12 - 2e-12).collect()).collect(),
        }
    }

    fn library() -> Library {
        let timing = |pin: &str, sense, serial| Timing {
            related_pin: pin.into(),
            timing_sense: sense,
            timing_type: TimingType::Combinational,
            cell_rise: table(serial),
            cell_fall: table(serial + 1),
            rise_transition: table(serial + 2),
            fall_transition: table(serial + 3),
            condition: None,
            rise_waveforms: None,
            fall_waveforms: None,
        }
        .with_straight_waveforms();
        Library {
            corner: Corner { name: "tt".into(), process: "tt".into(), vdd: 1.8, temperature: 25.0, densities: BTreeMap::from([("nfet_01v8".into(), (0.0, 0.0, 0.0))]) },
            cells: vec![Cell {
        sequential: None,
                name: "sky130_fd_sc_hd__mux2i_2".into(),
                area: 13.7632,
                inputs: vec![
                    InputPin { name: "A0".into(), rise_capacitance: 4.321e-15, fall_capacitance: 4.123e-15 },
                    InputPin { name: "S".into(), rise_capacitance: 6.1e-15, fall_capacitance: 5.9e-15 },
                ],
                outputs: vec![OutputPin {
                    name: "Y".into(),
                    function: "(!A0&!S) | (!A1&S)".into(),
                    three_state: None,
                    capacitance: None,
                    max_capacitance: 1.342198e-13,
                    timing: vec![timing("A0", TimingSense::NegativeUnate, 0), timing("S", TimingSense::PositiveUnate, 4), timing("S", TimingSense::NegativeUnate, 8)],
                }],
            }],
        }
    }

    #[test]
    fn written_cells_read_back() {
        let written = library();
        let text = render(&written).unwrap();
        let cells = read_cells(&text).unwrap();
        assert_eq!(cells.len(), 1);
        let (read, original) = (&cells[0], &written.cells[0]);
        assert_eq!(read.outputs[0].timing.len(), 3);
        assert_eq!(read.outputs[0].timing[2].timing_sense, TimingSense::NegativeUnate);
        let close = |a: f64, b: f64| (a - b).abs() <= 1e-6 * b.abs().max(1e-15);
        let (a, b) = (&read.outputs[0].timing[1].fall_transition, &original.outputs[0].timing[1].fall_transition);
        assert!(a.values.iter().flatten().zip(b.values.iter().flatten()).all(|(x, y)| close(*x, *y)), "{a:?}");
        assert!(close(read.inputs[1].fall_capacitance, 5.9e-15) && close(read.outputs[0].max_capacitance, 1.342198e-13));

        // printing what was read gives the same text again
        let again = Library { corner: written.corner.clone(), cells };
        assert_eq!(render(&again).unwrap(), text);
    }

    fn three_state() -> Library {
        let mut written = library();
        let cell = &mut written.cells[0];
        cell.name = "sky130_fd_sc_hd__ebufn_4".into();
        cell.inputs = vec![
            InputPin { name: "A".into(), rise_capacitance: 2.6e-15, fall_capacitance: 2.5e-15 },
            InputPin { name: "TE_B".into(), rise_capacitance: 7.0e-15, fall_capacitance: 7.2e-15 },
        ];
        let pin = &mut cell.outputs[0];
        pin.name = "Z".into();
        pin.function = "A".into();
        pin.three_state = Some("TE_B".into());
        pin.capacitance = Some([4.2e-16, 3.9e-16]);
        pin.timing.truncate(3);
        for (timing, (related, kind)) in pin.timing.iter_mut().zip([
            ("A", TimingType::Combinational),
            ("TE_B", TimingType::ThreeStateEnable),
            ("TE_B", TimingType::ThreeStateDisable),
        ]) {
            timing.related_pin = related.into();
            timing.timing_type = kind;
        }
        pin.timing[2].rise_transition = Table::scalar(0.0);
        pin.timing[2].fall_transition = Table::scalar(0.0);
        pin.timing[2].rise_waveforms = None;
        pin.timing[2].fall_waveforms = None;
        written
    }

    #[test]
    fn three_state_pins_read_back() {
        let written = three_state();
        let text = render(&written).unwrap();
        assert!(text.contains("three_state : \"TE_B\";") && text.contains("rise_transition (\"scalar\") {"), "{text}");
        let cells = read_cells(&text).unwrap();
        let pin = &cells[0].outputs[0];
        assert_eq!(pin.three_state.as_deref(), Some("TE_B"));
        let own = pin.capacitance.unwrap();
        assert!((own[0] - 4.2e-16).abs() < 1e-22 && (own[1] - 3.9e-16).abs() < 1e-22, "{own:?}");
        assert_eq!(pin.timing[2].timing_type, TimingType::ThreeStateDisable);
        assert!(pin.timing[2].fall_transition.is_scalar() && !pin.timing[2].cell_fall.is_scalar());
        assert_eq!(render(&Library { corner: written.corner.clone(), cells }).unwrap(), text);

        // garbled
        let fails = |changed: String, says: &str| {
            let message = format!("{:#}", read_cells(&changed).unwrap_err());
            assert!(message.contains(says), "{message}");
        };
        fails(text.replacen("values (\"0\");", "values (\"0, 1\");", 1), "holds 2 values");
        fails(text.replacen("values (\"0\");", "values (\"x\");", 1), "cannot read");
        fails(text.replacen("rise_capacitance : 0.00042;", "", 1), "no rise_capacitance");
        fails(text.replacen("three_state : \"TE_B\";", "three_state (\"TE_B\", \"A\");", 1), "three_state has 2 values");
        // a disable arc carries no waveform, and its scalar tables hold no set
        let set = text.find("          ecsm_waveform_set").unwrap();
        let end = set + text[set..].find("          }\n").unwrap() + "          }\n".len();
        let scalar = text.find("rise_transition (\"scalar\") {\n          values (\"0\");\n").unwrap() + "rise_transition (\"scalar\") {\n          values (\"0\");\n".len();
        fails(format!("{}{}{}", &text[..scalar], &text[set..end], &text[scalar..]), "three_state_disable arc carries an ecsm_waveform_set");
        assert_eq!(text.matches("ecsm_waveform_set").count(), 4);
    }

    #[test]
    fn three_state_pins_that_cannot_be_written() {
        let fails = |library: Library, says: &str| {
            let message = format!("{:#}", render(&library).unwrap_err());
            assert!(message.contains(says), "{message}");
        };
        // every index_2 lies above the pin's own capacitance
        let mut low = three_state();
        low.cells[0].outputs[0].capacitance = Some([5e-16, 3.9e-16]);
        fails(low, "lies at or below the pin's own capacitance");
        let mut scalar = three_state();
        scalar.cells[0].outputs[0].timing[1].rise_transition = Table::scalar(0.0);
        fails(scalar, "only a three_state_disable transition may be");
        let mut delay = three_state();
        delay.cells[0].outputs[0].timing[2].cell_rise = Table::scalar(1e-11);
        fails(delay, "only a three_state_disable transition may be");
        let mut quoted = three_state();
        quoted.cells[0].outputs[0].three_state = Some("TE_B\"".into());
        fails(quoted, "unusable three_state");
        let mut zero = three_state();
        zero.cells[0].outputs[0].capacitance = Some([0.0, 3.9e-16]);
        fails(zero, "capacitance of zero");
    }

    #[test]
    fn garbled_files_fail() {
        let text = render(&library()).unwrap();
        let fails = |changed: String, says: &str| {
            let message = format!("{:#}", read_cells(&changed).unwrap_err());
            assert!(message.contains(says), "{message}");
        };
        fails(text.replacen("timing_type : \"combinational\"", "timing_type : \"combinatorial\"", 1), "unknown timing_type combinatorial");
        fails(text.replace("index_2 (\"0.0005, 0.0031, 0.14\");", ""), "needs exactly one index_2");
        // the templates are not read, so every index_2 is cut
        fails(text.replace("0.0005, 0.0031, 0.14", "0.0005, 0.0031"), "has 3 values for 2 loads");
        fails(text.replacen("time_unit : \"1ns\"", "time_unit : \"1ps\"", 1), "only 1ns is read");
        fails(text.replacen("direction : \"output\"", "direction : \"inout\"", 1), "direction inout");
        fails(text.replacen("area : 13.7632;", "area : 13.7x;", 1), "cannot read area");
        let cut = text.trim_end().trim_end_matches('}').to_string();
        fails(cut.clone(), &format!("the file ends early, at line {}", cut.lines().count()));
        fails(text.replacen("/*", "/ *", 1), "cannot read '/'");
        fails(format!("{text}library (\"second\") {{\n}}\n"), "exactly one library group");
        fails(format!("{text}}}\n"), &format!("line {}: '}}' closes no group", text.lines().count() + 1));
        fails(String::new(), "exactly one library group");
        assert!(read_library_cells(Path::new("tests/cases/no_such.lib")).is_err());
    }

    #[test]
    fn capacitance_unit_reads_as_number_and_unit() {
        let text = render(&library()).unwrap();
        let written = "  capacitive_load_unit (1, \"pf\");\n";
        assert!(text.contains(written));
        let with = |values: &str| text.replacen(written, &format!("  capacitive_load_unit ({values});\n"), 1);
        let fails = |changed: String, says: &str| {
            assert_ne!(changed, text, "{says}: nothing was changed");
            let message = format!("{:#}", read_cells(&changed).unwrap_err());
            assert!(message.contains(says), "{says}: {message}");
        };

        // the PDK writes the number with ten decimals
        assert_eq!(read_cells(&with("1.0000000000, \"pf\"")).unwrap(), read_cells(&text).unwrap());
        assert_eq!(read_cells(&with("1e0, pf")).unwrap(), read_cells(&text).unwrap());

        // another scale is refused, named as written
        fails(with("1, \"ff\""), "the library's capacitive_load_unit is 1 ff, and only 1 pf is read");
        fails(with("0.5, \"pf\""), "capacitive_load_unit is 0.5 pf, and only 1 pf is read");
        fails(with("1000.0000000000, \"ff\""), "capacitive_load_unit is 1000.0000000000 ff,");

        // garbled
        fails(with("1.0x, \"pf\""), "cannot read the number \"1.0x\"");
        fails(with("1, \"nf\""), "the unit \"nf\" is neither pf nor ff");
        fails(with("1, \"pF\""), "the unit \"pF\" is neither pf nor ff");
        fails(with("\"pf\""), "capacitive_load_unit is [\"pf\"], and needs a number and a unit");
        fails(with("1, \"pf\", 1"), "needs a number and a unit");
        fails(with("0, \"pf\""), "0 is no scale");
        fails(with("-1, \"pf\""), "-1 is no scale");
        fails(with("inf, \"pf\""), "inf is no scale");
        fails(text.replacen(written, "  capacitive_load_unit : 1pf;\n", 1), "needs a number and a unit");
        fails(text.replacen(written, "", 1), "the library has no capacitive_load_unit");
    }

    #[test]
    fn cut_files_name_their_last_line() {
        let text = render(&library()).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert!(lines.len() > 100);
        let fails = |changed: String, says: &str| {
            let message = format!("{:#}", read_cells(&changed).unwrap_err());
            assert!(message.contains(says), "{says}: {message}");
        };

        // before the library's closing line, after a continued row of values and after a group opens
        let continued = lines.iter().position(|line| line.ends_with(", \\")).unwrap() + 1;
        let opened = lines.iter().position(|line| line.starts_with("  cell (")).unwrap() + 1;
        for kept in [lines.len() - 1, continued, opened] {
            // with and without the last line break
            let cut = format!("{}\n", lines[..kept].join("\n"));
            fails(cut, &format!("the file ends early, at line {kept}"));
            fails(lines[..kept].join("\n"), &format!("the file ends early, at line {kept}"));
        }

        // trailing blank lines belong to the file
        fails(format!("{}\n\n\n", lines[..40].join("\n")), "the file ends early, at line 42");

        // cut inside a statement
        let statement = lines.iter().position(|line| line.contains("max_capacitance")).unwrap();
        let half = &lines[statement][..lines[statement].find(':').unwrap() + 1];
        fails(format!("{}\n{half}", lines[..statement].join("\n")), &format!("the file ends early, at line {}", statement + 1));
    }

    // the text without its waveform sets and their template, as another library gives it
    fn without_waveforms(text: &str) -> String {
        let mut kept = text.replacen("  lu_table_template (\"ecsm_thresholds\") {\n    variable_1 : \"normalized_voltage\";\n", "  lu_table_template (\"unused\") {\n    variable_1 : \"normalized_voltage\";\n", 1);
        assert_ne!(kept, text);
        while let Some(set) = kept.find("          ecsm_waveform_set") {
            let end = set + kept[set..].find("          }\n").unwrap() + "          }\n".len();
            kept.replace_range(set..end, "");
        }
        kept
    }

    #[test]
    fn named_cells_of_another_library() {
        let mut written = library();
        let mut second = three_state().cells.remove(0);
        second.outputs[0].capacitance = Some([4.2e-16, 4.2e-16]);
        written.cells.push(second);
        let text = render(&written).unwrap();
        let names = vec!["sky130_fd_sc_hd__ebufn_4".to_string(), "sky130_fd_sc_hd__mux2i_2".to_string()];
        let own = parse(&text).unwrap();
        assert_eq!(cell_names(&own).unwrap(), ["sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__ebufn_4"]);

        // a file of the writer gives its waveforms, in the order asked for
        let cells = read_named_cells(&own, &names).unwrap();
        assert_eq!(cells, [written.cells[1].clone(), written.cells[0].clone()].map(|cell| read_cells(&render(&Library { corner: written.corner.clone(), cells: vec![cell] }).unwrap()).unwrap().remove(0)));
        assert!(cells[1].outputs[0].timing[0].rise_waveforms.is_some());

        // the PDK's style: no waveforms, and an output capacitance alone
        let other = without_waveforms(&text).replacen("      rise_capacitance : 0.00042;\n      fall_capacitance : 0.00042;\n", "", 1);
        assert!(!other.contains("ecsm_waveform_set") && read_cells(&other).is_err());
        let read = read_named_cells(&parse(&other).unwrap(), &names).unwrap();
        assert!(read.iter().flat_map(|cell| &cell.outputs[0].timing).all(|arc| arc.rise_waveforms.is_none() && arc.fall_waveforms.is_none()));
        let own_capacitance = read[0].outputs[0].capacitance.unwrap();
        assert!(own_capacitance.iter().all(|value| (value - 4.2e-16).abs() < 1e-22), "{own_capacitance:?}");
        assert_eq!(read[1].outputs[0].timing[1].cell_fall, cells[1].outputs[0].timing[1].cell_fall);

        // an output capacitance with one edge alone is garbled
        let half = text.replacen("      fall_capacitance : 0.00042;\n", "", 1);
        assert!(format!("{:#}", read_named_cells(&parse(&half).unwrap(), &names).unwrap_err()).contains("no fall_capacitance"));

        // only the named cells are read
        let broken = other.replacen("timing_type : \"combinational\"", "timing_type : \"clear\"", 1);
        assert!(read_named_cells(&parse(&broken).unwrap(), &names[..1]).is_ok());
        let message = format!("{:#}", read_named_cells(&parse(&broken).unwrap(), &names).unwrap_err());
        let line = broken[..broken.find("timing_type : \"clear\"").unwrap()].matches('\n').count() - 2;
        assert!(message.contains(&format!("sky130_fd_sc_hd__mux2i_2 pin Y arc from A0 at line {line}: unknown timing_type clear")), "{message}");
        let message = format!("{:#}", read_named_cells(&own, &["sky130_fd_sc_hd__nokit_1".to_string()]).unwrap_err());
        assert!(message.contains("the library holds no cell sky130_fd_sc_hd__nokit_1"), "{message}");

        // units and a declared template still hold
        let message = format!("{:#}", read_named_cells(&parse(&other.replacen("(1, \"pf\")", "(1, \"ff\")", 1)).unwrap(), &names).unwrap_err());
        assert!(message.contains("is 1 ff"), "{message}");
        let garbled = text.replacen("0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9", "0.1, 0.2, 0.3", 1);
        assert!(format!("{:#}", read_named_cells(&parse(&garbled).unwrap(), &names).unwrap_err()).contains("index_1 is"));

        // a cell twice
        let start = text.find("  cell (\"sky130_fd_sc_hd__ebufn_4\")").unwrap();
        let twice = format!("{}{}", &text[..text.len() - 2], &text[start..]);
        assert!(format!("{:#}", cell_names(&parse(&twice).unwrap()).unwrap_err()).contains("a second cell sky130_fd_sc_hd__ebufn_4 at line"));
    }

    // the first waveform row of the text, as written
    fn first_row(text: &str) -> &str {
        let set = text.find("ecsm_waveform_set (\"ecsm_thresholds\") {").unwrap();
        let start = set + text[set..].find("values (\"").unwrap() + "values (\"".len();
        &text[start..start + text[start..].find('"').unwrap()]
    }

    #[test]
    fn waveform_sets_read_back() {
        let written = library();
        let text = render(&written).unwrap();
        assert_eq!(text.matches("ecsm_waveform_set (\"ecsm_thresholds\")").count(), 6);
        let cells = read_cells(&text).unwrap();
        for (read, original) in cells[0].outputs[0].timing.iter().zip(&written.cells[0].outputs[0].timing) {
            for (a, b) in [(&read.rise_waveforms, &original.rise_waveforms), (&read.fall_waveforms, &original.fall_waveforms)] {
                let (a, b) = (a.as_ref().unwrap(), b.as_ref().unwrap());
                // on the grid of the transition table as read
                assert_eq!((&a.slews, &a.loads), (&read.rise_transition.slews, &read.rise_transition.loads));
                assert_eq!((a.times.len(), a.times[0].len()), (b.times.len(), b.times[0].len()));
                for (x, y) in a.times.iter().flatten().flatten().zip(b.times.iter().flatten().flatten()) {
                    assert!((x - y).abs() <= 1e-6 * y.abs().max(1e-15), "{x} {y}");
                }
            }
        }
    }

    #[test]
    fn garbled_waveform_sets_fail() {
        let text = render(&library()).unwrap();
        let fails = |changed: String, says: &str| {
            assert_ne!(changed, text);
            let message = format!("{:#}", read_cells(&changed).unwrap_err());
            assert!(message.contains(says), "{message}");
        };
        let row = first_row(&text).to_string();
        let times: Vec<&str> = row.split(", ").collect();
        assert_eq!(times.len(), 9);
        // a threshold missing, a garbled time, two times out of order
        fails(text.replacen(&row, &times[..8].join(", "), 1), "8 crossing times for 9 thresholds");
        fails(text.replacen(&row, &times[1..].join(", "), 1), "8 crossing times");
        fails(text.replacen(&row, &[&times[..4], &["0.0x"], &times[5..]].concat().join(", "), 1), "cannot read");
        let mut swapped = times.clone();
        swapped.swap(5, 6);
        fails(text.replacen(&row, &swapped.join(", "), 1), "not after it crosses 0.6");
        // a set lost, one more, another template's name
        let set = text.find("          ecsm_waveform_set").unwrap();
        let end = set + text[set..].find("          }\n").unwrap() + "          }\n".len();
        fails(format!("{}{}", &text[..set], &text[end..]), "has no ecsm_waveform_set");
        fails(format!("{}{}{}", &text[..end], &text[set..end], &text[end..]), "a second ecsm_waveform_set");
        fails(text.replacen("ecsm_waveform_set (\"ecsm_thresholds\")", "ecsm_waveform_set (\"del_3x3_1\")", 1), "not the header's ecsm_thresholds");
        // a row less
        let second = &text[text.find(&row).unwrap() + row.len() + 1..];
        let next = second.find('"').unwrap();
        let after = next + 1 + second[next + 1..].find('"').unwrap() + 1;
        let cut = format!("{}{}", &text[..text.len() - second.len()], &second[after..]);
        fails(cut, "8 rows for a 3 by 3 table");
        // the header's thresholds
        fails(text.replacen("0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9", "0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8", 1), "index_1 is");
        fails(text.replacen("lu_table_template (\"ecsm_thresholds\")", "lu_table_template (\"ecsm_other\")", 1), "needs one");
        fails(text.replacen("variable_1 : \"normalized_voltage\";", "variable_1 : \"input_net_transition\";", 1), "not normalized_voltage");
    }

    fn same_table(read: &Table, written: &Table, place: &str) {
        assert_eq!((read.slews.len(), read.loads.len()), (written.slews.len(), written.loads.len()), "{place}");
        assert_eq!(read.values.iter().map(Vec::len).collect::<Vec<_>>(), written.values.iter().map(Vec::len).collect::<Vec<_>>(), "{place}");
        let numbers = |table: &Table| table.slews.iter().chain(&table.loads).chain(table.values.iter().flatten()).copied().collect::<Vec<f64>>();
        for (a, b) in numbers(read).into_iter().zip(numbers(written)) {
            assert!((a - b).abs() <= 1e-6 * b.abs(), "{place}: {a:e} against {b:e}");
        }
    }

    #[test]
    fn flop_reads_back() {
        let written = sample::flop();
        let text = render(&written).unwrap();
        let cells = read_cells(&text).unwrap();
        let (read, original) = (&cells[0], &written.cells[0]);
        let (parts, expected) = (read.sequential.as_ref().unwrap(), original.sequential.as_ref().unwrap());
        assert_eq!((&parts.ff, &parts.clocks, &parts.nextstate_type), (&expected.ff, &expected.clocks, &expected.nextstate_type));
        assert_eq!(parts.constraints.len(), expected.constraints.len());
        for (a, b) in parts.constraints.iter().zip(&expected.constraints) {
            assert_eq!((&a.pin, &a.related_pin, a.timing_type), (&b.pin, &b.related_pin, b.timing_type));
            let place = format!("{} {}", a.pin, a.timing_type.liberty());
            same_table(&a.rise_constraint, &b.rise_constraint, &format!("{place} rise_constraint"));
            same_table(&a.fall_constraint, &b.fall_constraint, &format!("{place} fall_constraint"));
        }
        let (arc, twin) = (&read.outputs[0].timing[0], &original.outputs[0].timing[0]);
        assert_eq!((&arc.related_pin, arc.timing_sense, arc.timing_type), (&twin.related_pin, TimingSense::NonUnate, TimingType::RisingEdge));
        for (a, b, kind) in [(&arc.cell_rise, &twin.cell_rise, "cell_rise"), (&arc.cell_fall, &twin.cell_fall, "cell_fall"), (&arc.rise_transition, &twin.rise_transition, "rise_transition"), (&arc.fall_transition, &twin.fall_transition, "fall_transition")] {
            same_table(a, b, kind);
        }

        // clock slews by data slews in seconds, and hold values stay negative
        let hold = &parts.constraints[2];
        assert_eq!((hold.pin.as_str(), hold.timing_type), ("D", TimingType::HoldRising));
        assert!((hold.rise_constraint.slews[1] - 4.2e-10).abs() < 1e-18 && (hold.rise_constraint.loads[1] - 3.3e-10).abs() < 1e-18, "{hold:?}");
        assert!(hold.rise_constraint.values.iter().chain(&hold.fall_constraint.values).flatten().all(|value| *value < 0.0));
        assert!(parts.constraints[0].rise_constraint.is_one_axis() && (parts.constraints[0].fall_constraint.values[2][0] - 3.124121e-9).abs() < 1e-18);

        assert_eq!(render(&Library { corner: written.corner.clone(), cells }).unwrap(), text);

        // a written false is no clock
        let marked = text.replacen("nextstate_type : \"data\";", "clock : \"false\";\n      nextstate_type : \"data\";", 1);
        assert_eq!(read_cells(&marked).unwrap()[0].sequential.as_ref().unwrap().clocks, ["CLK"]);
    }

    #[test]
    fn garbled_flops_fail() {
        let text = render(&sample::flop()).unwrap();
        let fails = |changed: String, says: &str| {
            assert_ne!(changed, text, "{says}: nothing was changed");
            let message = format!("{:#}", read_cells(&changed).unwrap_err());
            assert!(message.contains(says), "{says}: {message}");
        };
        let line = |pattern: &str| text[..text.find(pattern).unwrap()].matches('\n').count() + 1;

        // ff group
        fails(text.replacen("ff (\"IQ\",\"IQ_N\")", "ff (\"IQ\")", 1), &format!("the ff group at line {} has 1 names", line("ff (")));
        fails(text.replacen("ff (\"IQ\",\"IQ_N\")", "ff (\"IQ\",\"IQ_N\",\"IQ_X\")", 1), "has 3 names");
        fails(text.replacen("      clocked_on : \"CLK\";\n", "", 1), &format!("ff IQ, IQ_N at line {} has no clocked_on", line("ff (")));
        fails(text.replacen("      next_state : \"(D&!SCE) | (SCD&SCE)\";\n", "", 1), "has no next_state");
        fails(text.replacen("clocked_on : \"CLK\"", "clocked_on : \"D\"", 1), "clocked_on D, which is no pin with clock : true");
        let ff = "    ff (\"IQ\",\"IQ_N\") {\n      clocked_on : \"CLK\";\n      next_state : \"(D&!SCE) | (SCD&SCE)\";\n    }\n";
        fails(text.replacen(ff, &format!("{ff}{ff}"), 1), "a second ff group");
        fails(text.replacen(ff, "", 1), "has clock pins, nextstate_type or constraint groups, and no ff group");

        // pin roles
        fails(text.replacen("clock : \"true\"", "clock : \"maybe\"", 1), &format!("pin CLK at line {}: clock is maybe, neither true nor false", line("pin (\"CLK\")")));
        fails(text.replacen("nextstate_type : \"data\"", "nextstate_type : \"bogus\"", 1), "pin D at line");
        fails(text.replacen("nextstate_type : \"data\"", "nextstate_type : \"bogus\"", 1), "nextstate_type bogus is none of data, scan_in, scan_enable");

        // constraint groups
        let setup = line("timing_type : \"setup_rising\"") - 2;
        fails(text.replacen("          index_2 (\"0.012, 0.33, 1.4\");\n", "", 1), &format!("pin D setup_rising from CLK rise_constraint at line {} needs exactly one index_2", setup + 4));
        fails(text.replacen("timing_type : \"setup_rising\"", "timing_type : \"combinational\"", 1), &format!("pin D combinational from CLK at line {setup}: an input pin holds only"));
        fails(text.replacen("timing_type : \"setup_rising\"", "timing_type : \"setup_falling\"", 1), "unknown timing_type setup_falling");
        fails(text.replacen("          index_1 (\"0.01, 0.6, 1.5\");\n", "          index_1 (\"0.01, 0.6, 1.5\");\n          index_2 (\"0.012, 0.33, 1.4\");\n", 1), "min_pulse_width from CLK rise_constraint at line");
        fails(text.replacen("          index_1 (\"0.01, 0.6, 1.5\");\n", "          index_1 (\"0.01, 0.6, 1.5\");\n          index_2 (\"0.012, 0.33, 1.4\");\n", 1), "a min_pulse_width table has index_1 alone");
        fails(text.replacen("3.004001, 3.014011, 3.024021", "3.004001, 3.014011", 1), "2 values for 3 slews");
        fails(text.replacen("values (\"3.004001, 3.014011, 3.024021\");", "values (\"3.004001\", \"3.014011\", \"3.024021\");", 1), "needs exactly one values string");
        fails(text.replacen("\"1.012011, 1.013012, 1.014013\"", "\"1.012011, 1.013012\"", 1), "D setup_rising from CLK rise_constraint at line");
        fails(text.replacen("\"1.012011, 1.013012, 1.014013\"", "\"1.012011, 1.013012\"", 1), "row 1 has 2 values for 3 loads");
        fails(text.replacen("\"-1.212211, -1.213212, -1.214213\"", "\"-1.212211, -1.213212, -1.214213, -1.2\"", 1), "D hold_rising from CLK rise_constraint");
        fails(text.replacen("\"-1.212211, -1.213212, -1.214213\"", "\"-1.212211, -1.213212, -1.214213, -1.2\"", 1), "row 1 has 4 values for 3 loads");
        fails(text.replacen("rise_constraint (\"vio_3x3_1\")", "rise_constraint (\"scalar\")", 1), "a constraint table cannot be scalar");
        fails(text.replacen("        fall_constraint (\"vio_3x3_1\") {", "        rise_constraint (\"vio_3x3_1\") {", 1), "has two rise_constraint tables");
        fails(text.replacen("        related_pin : \"CLK\";\n        timing_type : \"hold_rising\";", "        timing_type : \"hold_rising\";", 1), "has no related_pin");

        // arc senses
        fails(text.replacen("timing_type : \"rising_edge\"", "timing_type : \"combinational\"", 1), "a combinational arc cannot be non_unate");
        fails(text.replacen("timing_sense : \"non_unate\"", "timing_sense : \"positive_unate\"", 1), "a rising_edge arc must be non_unate");
        fails(text.replacen("timing_type : \"rising_edge\"", "timing_type : \"hold_rising\"", 1), "hold_rising is a constraint");
    }

    #[test]
    fn a_when_without_its_sdf_cond_fails() {
        let text = render(&sample::split()).unwrap();
        let no_sdf = text.replacen("        sdf_cond : \"A1 == 1'b0 && A2 == 1'b1\";\n", "", 1);
        assert!(format!("{:#}", read_cells(&no_sdf).unwrap_err()).contains("a when condition without its sdf_cond"));
        let no_when = text.replacen("        when : \"!A1&A2\";\n", "", 1);
        assert!(format!("{:#}", read_cells(&no_when).unwrap_err()).contains("an sdf_cond without its when condition"));
    }
}
