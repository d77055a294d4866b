pub mod disable;
pub mod capacitance;
