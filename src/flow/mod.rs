pub mod bench;
pub mod build;
pub mod pending;
pub mod pool;
pub mod project;
pub mod record;
pub mod report;
pub mod synth;
