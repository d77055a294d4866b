pub mod compare;
pub mod model;
pub mod reader;
#[cfg(test)]
pub(crate) mod sample;
mod writer;

pub use reader::read_library_cells;
pub use writer::{render, write_library};
