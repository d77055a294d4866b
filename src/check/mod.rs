pub mod disable;
