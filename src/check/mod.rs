pub mod capacitance;
pub mod disable;
pub mod stand_in;
