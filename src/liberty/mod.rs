pub mod model;
mod writer;

pub use writer::{render, write_library};
