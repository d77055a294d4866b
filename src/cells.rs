use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::Deserialize;

use crate::model::Sense;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Method {
    pub options: String,
    pub step_fraction: f64,
    pub slew_points: usize,
    pub slew_min_ns: f64,
    pub slew_max_ns: f64,
    pub load_points: usize,
    pub load_min_pf: f64,
    pub max_transition_ns: f64,
    pub capacitance_slew_ns: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellEntry {
    pub outputs: BTreeMap<String, String>,
    pub drive_kohm: f64,
    /// rough delay of the inner stages of a cell whose output stage is not the slow part
    #[serde(default)]
    pub inner_delay_ps: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellsFile {
    pub method: Method,
    pub cell: BTreeMap<String, CellEntry>,
}

impl CellsFile {
    pub fn read(path: &Path) -> Result<Self> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read cell file {}", path.display()))?;
        let file: CellsFile = toml::from_str(&text).with_context(|| format!("cell file {}", path.display()))?;
        let method = &file.method;
        if !(method.step_fraction > 0.0 && method.step_fraction < 0.1) {
            bail!("{}: step_fraction must lie between 0 and 0.1", path.display());
        }
        if method.slew_points < 2 || method.load_points < 2 || !(method.slew_min_ns > 0.0 && method.slew_max_ns > method.slew_min_ns) {
            bail!("{}: the grid needs two or more points on each axis and rising slews", path.display());
        }
        for (name, entry) in &file.cell {
            if !(entry.drive_kohm > 0.0) {
                bail!("{}: {name} needs a drive_kohm above zero", path.display());
            }
            if !(entry.inner_delay_ps >= 0.0 && entry.inner_delay_ps.is_finite()) {
                bail!("{}: {name} has an inner_delay_ps below zero", path.display());
            }
            for (pin, function) in &entry.outputs {
                Expression::parse(function).with_context(|| format!("{name} pin {pin}"))?;
            }
        }
        Ok(file)
    }
}

/// A Liberty function: ! and ' for NOT, & * or a space for AND, | + for OR, ^ for XOR.
#[derive(Debug, Clone, PartialEq)]
pub enum Expression {
    Pin(String),
    Constant(bool),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Name(String),
    Not,
    Postfix,
    And,
    Or,
    Xor,
    Open,
    Close,
}

fn tokens(text: &str) -> Result<Vec<Token>> {
    let mut found = Vec::new();
    let characters: Vec<char> = text.chars().collect();
    let mut at = 0;
    while at < characters.len() {
        let character = characters[at];
        at += 1;
        let token = match character {
            ' ' | '\t' => continue,
            '!' => Token::Not,
            '\'' => Token::Postfix,
            '&' | '*' => Token::And,
            '|' | '+' => Token::Or,
            '^' => Token::Xor,
            '(' => Token::Open,
            ')' => Token::Close,
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let start = at - 1;
                while at < characters.len() && (characters[at].is_ascii_alphanumeric() || characters[at] == '_') {
                    at += 1;
                }
                Token::Name(characters[start..at].iter().collect())
            }
            other => bail!("cannot read '{other}' in function {text}"),
        };
        found.push(token);
    }
    Ok(found)
}

impl Expression {
    pub fn parse(text: &str) -> Result<Expression> {
        let tokens = tokens(text)?;
        let mut at = 0;
        let expression = or(&tokens, &mut at).with_context(|| format!("function {text}"))?;
        if at != tokens.len() {
            bail!("function {text}: cannot read past token {}", at + 1);
        }
        Ok(expression)
    }

    pub fn pins(&self) -> Vec<String> {
        let mut found = Vec::new();
        self.collect(&mut found);
        found.sort();
        found.dedup();
        found
    }

    fn collect(&self, found: &mut Vec<String>) {
        match self {
            Expression::Pin(name) => found.push(name.clone()),
            Expression::Constant(_) => {}
            Expression::Not(inner) => inner.collect(found),
            Expression::And(a, b) | Expression::Or(a, b) | Expression::Xor(a, b) => {
                a.collect(found);
                b.collect(found);
            }
        }
    }

    pub fn eval(&self, levels: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expression::Pin(name) => *levels.get(name).with_context(|| format!("no level for pin {name}"))?,
            Expression::Constant(value) => *value,
            Expression::Not(inner) => !inner.eval(levels)?,
            Expression::And(a, b) => a.eval(levels)? && b.eval(levels)?,
            Expression::Or(a, b) => a.eval(levels)? || b.eval(levels)?,
            Expression::Xor(a, b) => a.eval(levels)? ^ b.eval(levels)?,
        })
    }
}

fn or(tokens: &[Token], at: &mut usize) -> Result<Expression> {
    let mut left = xor(tokens, at)?;
    while tokens.get(*at) == Some(&Token::Or) {
        *at += 1;
        left = Expression::Or(Box::new(left), Box::new(xor(tokens, at)?));
    }
    Ok(left)
}

fn xor(tokens: &[Token], at: &mut usize) -> Result<Expression> {
    let mut left = and(tokens, at)?;
    while tokens.get(*at) == Some(&Token::Xor) {
        *at += 1;
        left = Expression::Xor(Box::new(left), Box::new(and(tokens, at)?));
    }
    Ok(left)
}

fn and(tokens: &[Token], at: &mut usize) -> Result<Expression> {
    let mut left = unary(tokens, at)?;
    loop {
        match tokens.get(*at) {
            Some(Token::And) => {
                *at += 1;
                left = Expression::And(Box::new(left), Box::new(unary(tokens, at)?));
            }
            // a space between two terms is an AND
            Some(Token::Name(_)) | Some(Token::Not) | Some(Token::Open) => {
                left = Expression::And(Box::new(left), Box::new(unary(tokens, at)?));
            }
            _ => return Ok(left),
        }
    }
}

fn unary(tokens: &[Token], at: &mut usize) -> Result<Expression> {
    let mut expression = match tokens.get(*at) {
        Some(Token::Not) => {
            *at += 1;
            Expression::Not(Box::new(unary(tokens, at)?))
        }
        Some(Token::Open) => {
            *at += 1;
            let inner = or(tokens, at)?;
            if tokens.get(*at) != Some(&Token::Close) {
                bail!("missing )");
            }
            *at += 1;
            inner
        }
        Some(Token::Name(name)) => {
            *at += 1;
            match name.as_str() {
                "0" => Expression::Constant(false),
                "1" => Expression::Constant(true),
                _ if name.chars().next().is_some_and(|c| c.is_ascii_digit()) => bail!("{name} is no pin"),
                _ => Expression::Pin(name.clone()),
            }
        }
        other => bail!("unexpected {:?}", other),
    };
    while tokens.get(*at) == Some(&Token::Postfix) {
        *at += 1;
        expression = Expression::Not(Box::new(expression));
    }
    Ok(expression)
}

/// Side-input levels under which the output follows the input, with the sense of each.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcStates {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    pub states: Vec<BTreeMap<String, bool>>,
}

/// Every arc of an output, one per input and sense, from the function's truth table.
pub fn derive_arcs(output: &str, function: &str, inputs: &[String]) -> Result<Vec<ArcStates>> {
    let expression = Expression::parse(function)?;
    for pin in expression.pins() {
        if !inputs.contains(&pin) {
            bail!("function of {output} names {pin}, which is no input of the cell");
        }
    }
    let mut arcs = Vec::new();
    for input in inputs {
        let sides: Vec<&String> = inputs.iter().filter(|other| *other != input).collect();
        let mut by_sense: BTreeMap<Sense, Vec<BTreeMap<String, bool>>> = BTreeMap::new();
        for code in 0..(1usize << sides.len()) {
            let mut levels: BTreeMap<String, bool> =
                sides.iter().enumerate().map(|(bit, pin)| ((*pin).clone(), code >> (sides.len() - 1 - bit) & 1 == 1)).collect();
            levels.insert(input.clone(), false);
            let low = expression.eval(&levels)?;
            levels.insert(input.clone(), true);
            let high = expression.eval(&levels)?;
            if low == high {
                continue;
            }
            levels.remove(input);
            let sense = if high { Sense::PositiveUnate } else { Sense::NegativeUnate };
            by_sense.entry(sense).or_default().push(levels);
        }
        for (sense, states) in by_sense {
            arcs.push(ArcStates { input: input.clone(), output: output.to_string(), sense, states });
        }
    }
    Ok(arcs)
}

/// Cell area from the kit's LEF, in square microns.
pub fn lef_area(lef: &Path, cell: &str) -> Result<f64> {
    let text = std::fs::read_to_string(lef).with_context(|| format!("cannot read {}", lef.display()))?;
    let start = text
        .find(&format!("MACRO {cell}\n"))
        .with_context(|| format!("{} has no MACRO {cell}", lef.display()))?;
    let rest = &text[start..];
    let end = rest.find(&format!("END {cell}")).unwrap_or(rest.len());
    for line in rest[..end].lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let ["SIZE", width, "BY", height, ..] = words.as_slice() {
            let width: f64 = width.parse().with_context(|| format!("{cell}: cannot read SIZE {width}"))?;
            let height: f64 = height.parse().with_context(|| format!("{cell}: cannot read SIZE {height}"))?;
            return Ok(width * height);
        }
    }
    bail!("MACRO {cell} in {} has no SIZE", lef.display())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    fn state(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
    }

    #[test]
    fn cell_file_limits() {
        let folder = std::env::temp_dir().join(format!("dose-trace-cells-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("cells.toml");
        let method = "[method]\noptions = \"\"\nstep_fraction = 0.00625\nslew_points = 7\nslew_min_ns = 0.005\nslew_max_ns = 1.5\nload_points = 7\nload_min_pf = 0.0005\nmax_transition_ns = 1.5\ncapacitance_slew_ns = 0.05\n";
        let read = |cell: &str| {
            std::fs::write(&path, format!("{method}\n[cell.x]\noutputs = {{ Y = \"!A\" }}\n{cell}")).unwrap();
            CellsFile::read(&path).map_err(|error| format!("{error:#}"))
        };
        assert_eq!(read("drive_kohm = 8\n").unwrap().cell["x"].inner_delay_ps, 0.0);
        assert_eq!(read("drive_kohm = 8\ninner_delay_ps = 0\n").unwrap().cell["x"].inner_delay_ps, 0.0);
        assert!(read("drive_kohm = 8\ninner_delay_ps = -0.001\n").unwrap_err().contains("inner_delay_ps below zero"));
        assert!(read("drive_kohm = 0\n").unwrap_err().contains("drive_kohm above zero"));
        assert!(read("drive_kohm = 8\ninner = 1\n").is_err());
        assert!(read("drive_kohm = \"8\"\n").is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn functions_by_truth_table() {
        let kit = Expression::parse("(!A1&!B1) | (!A2&!B1)").unwrap();
        let ours = Expression::parse("!((A1&A2) | B1)").unwrap();
        for code in 0..8 {
            let levels = state(&[("A1", code & 4 != 0), ("A2", code & 2 != 0), ("B1", code & 1 != 0)]);
            assert_eq!(kit.eval(&levels).unwrap(), ours.eval(&levels).unwrap());
        }
        let spaced = Expression::parse("A1 A2' + B1").unwrap();
        assert!(spaced.eval(&state(&[("A1", true), ("A2", false), ("B1", false)])).unwrap());
        assert!(!spaced.eval(&state(&[("A1", true), ("A2", true), ("B1", false)])).unwrap());
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["(A & B", "A & & B", "A # B", "", "A )", "2A"] {
            assert!(Expression::parse(text).is_err(), "{text}");
        }
    }

    #[test]
    fn a21oi_arcs_by_hand() {
        let arcs = derive_arcs("Y", "!((A1&A2) | B1)", &names(&["A1", "A2", "B1"])).unwrap();
        assert_eq!(arcs.len(), 3);
        assert!(arcs.iter().all(|arc| arc.sense == Sense::NegativeUnate));
        let a1 = &arcs[0];
        assert_eq!(a1.input, "A1");
        assert_eq!(a1.states, vec![state(&[("A2", true), ("B1", false)])]);
        let b1 = &arcs[2];
        assert_eq!(
            b1.states,
            vec![state(&[("A1", false), ("A2", false)]), state(&[("A1", false), ("A2", true)]), state(&[("A1", true), ("A2", false)])]
        );
    }

    #[test]
    fn buffer_and_inverter_senses() {
        let buffer = derive_arcs("X", "A", &names(&["A"])).unwrap();
        assert_eq!(buffer[0].sense, Sense::PositiveUnate);
        assert_eq!(buffer[0].states, vec![BTreeMap::new()]);
        let inverter = derive_arcs("Y", "!A", &names(&["A"])).unwrap();
        assert_eq!(inverter[0].sense, Sense::NegativeUnate);
    }

    #[test]
    fn both_senses_of_a_select_and_a_sum() {
        let mux = derive_arcs("Y", "!((A0&!S) | (A1&S))", &names(&["A0", "A1", "S"])).unwrap();
        let select: Vec<_> = mux.iter().filter(|arc| arc.input == "S").collect();
        assert_eq!(select.len(), 2);
        assert_eq!(select[0].sense, Sense::PositiveUnate);
        assert_eq!(select[0].states, vec![state(&[("A0", true), ("A1", false)])]);
        assert_eq!(select[1].sense, Sense::NegativeUnate);
        assert_eq!(select[1].states, vec![state(&[("A0", false), ("A1", true)])]);
        let sum = derive_arcs("SUM", "A ^ B ^ CIN", &names(&["A", "B", "CIN"])).unwrap();
        assert_eq!(sum.len(), 6);
        let carry = derive_arcs("COUT", "(A&B) | (A&CIN) | (B&CIN)", &names(&["A", "B", "CIN"])).unwrap();
        assert!(carry.iter().all(|arc| arc.sense == Sense::PositiveUnate && arc.states.len() == 2));
    }

    #[test]
    fn function_naming_a_stranger_fails() {
        assert!(derive_arcs("Y", "!(A & C)", &names(&["A", "B"])).is_err());
    }

    #[test]
    fn area_from_the_kit_lef() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT");
        let lef = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        let area = lef_area(&lef, "sky130_fd_sc_hd__a21oi_1").unwrap();
        assert!((area - 1.84 * 2.72).abs() < 1e-9, "{area}");
        assert!(lef_area(&lef, "nokit__inv_1").is_err());
    }
}
