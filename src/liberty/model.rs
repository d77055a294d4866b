use std::collections::BTreeMap;

/// slew by load, in seconds and farads
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// values[slew][load]
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// one value and no index, Liberty's "scalar" template
    pub fn scalar(value: f64) -> Table {
        Table { slews: Vec::new(), loads: Vec::new(), values: vec![vec![value]] }
    }

    pub fn is_scalar(&self) -> bool {
        self.slews.is_empty() && self.loads.is_empty()
    }

    /// one index, as a min_pulse_width table of clock slews: values[slew][0]
    pub fn one_axis(slews: Vec<f64>, values: Vec<f64>) -> Table {
        Table { slews, loads: Vec::new(), values: values.into_iter().map(|value| vec![value]).collect() }
    }

    pub fn is_one_axis(&self) -> bool {
        !self.slews.is_empty() && self.loads.is_empty()
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
    /// a clock edge to a flop's output, which may rise or fall
    NonUnate,
}

impl TimingSense {
    pub fn liberty(self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
            TimingSense::NonUnate => "non_unate",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum TimingType {
    Combinational,
    ThreeStateEnable,
    ThreeStateDisable,
    RisingEdge,
    SetupRising,
    HoldRising,
    MinPulseWidth,
}

impl TimingType {
    pub const ALL: [TimingType; 7] = [
        TimingType::Combinational,
        TimingType::ThreeStateEnable,
        TimingType::ThreeStateDisable,
        TimingType::RisingEdge,
        TimingType::SetupRising,
        TimingType::HoldRising,
        TimingType::MinPulseWidth,
    ];

    pub fn liberty(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::ThreeStateEnable => "three_state_enable",
            TimingType::ThreeStateDisable => "three_state_disable",
            TimingType::RisingEdge => "rising_edge",
            TimingType::SetupRising => "setup_rising",
            TimingType::HoldRising => "hold_rising",
            TimingType::MinPulseWidth => "min_pulse_width",
        }
    }

    pub fn from_liberty(name: &str) -> Option<TimingType> {
        TimingType::ALL.into_iter().find(|kind| kind.liberty() == name)
    }
}

/// timing group
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_sense: TimingSense,
    pub timing_type: TimingType,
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
    /// condition under which the pin floats
    pub three_state: Option<String>,
    /// [rise, fall] in farads, of a three-state pin with its driver off
    pub capacitance: Option<[f64; 2]>,
    pub max_capacitance: f64,
    pub timing: Vec<Timing>,
}

/// Liberty's ff group
#[derive(Debug, Clone, PartialEq)]
pub struct Flop {
    pub state: String,
    pub inverted: String,
    pub clocked_on: String,
    pub next_state: String,
}

/// A setup_rising, hold_rising or min_pulse_width group, written in the constrained pin's group.
/// Setup and hold tables have index_1 related_pin_transition and index_2
/// constrained_pin_transition; a min_pulse_width table has index_1 alone (Table::one_axis), with
/// rise_constraint the high pulse and fall_constraint the low one.
#[derive(Debug, Clone, PartialEq)]
pub struct Constraint {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: TimingType,
    pub rise_constraint: Table,
    pub fall_constraint: Table,
}

/// what a flip-flop adds to a cell
#[derive(Debug, Clone, PartialEq)]
pub struct Sequential {
    pub ff: Flop,
    /// inputs with clock : true
    pub clocks: Vec<String>,
    /// input to its nextstate_type (data, scan_in, scan_enable)
    pub nextstate_type: BTreeMap<String, String>,
    pub constraints: Vec<Constraint>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub sequential: Option<Sequential>,
}

/// trap-density point
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
    /// (dn_ot, dn_it, dn_sw) in cm^-2
    pub densities: BTreeMap<String, (f64, f64, f64)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub corner: Corner,
    pub cells: Vec<Cell>,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn timing_type_names_read_back() {
        for kind in TimingType::ALL {
            assert_eq!(TimingType::from_liberty(kind.liberty()), Some(kind));
        }
        assert_eq!(TimingType::from_liberty("setup_falling"), None);
        assert_eq!(TimingType::from_liberty(""), None);
    }
}
