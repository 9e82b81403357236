pub mod tiler;

pub use tiler::{Array, ArrayOptions};
