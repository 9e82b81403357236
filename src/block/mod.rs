pub mod sram;

pub use sram::Sram;
