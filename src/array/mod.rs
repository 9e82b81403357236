//! Arrays of the bit cell.

pub mod tiler;

pub use tiler::Array;
