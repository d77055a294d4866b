use std::collections::BTreeMap;

/// A two-dimensional NLDM table: index_1 is the input slew, index_2 the total output capacitance.
/// Times in seconds and capacitances in farads; the Liberty writer converts to the library's units.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// values[slew][load]
    pub values: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
        }
    }
}

/// One timing group of an output pin.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub related_pin: String,
    pub sense: Sense,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub function: String,
    pub max_capacitance: f64,
    pub arcs: Vec<Arc>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
}

/// One trap-density point at one process condition.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
    /// device type to (dn_ot, dn_it, dn_sw) in cm^-2
    pub densities: BTreeMap<String, (f64, f64, f64)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub corner: Corner,
    pub cells: Vec<Cell>,
}
