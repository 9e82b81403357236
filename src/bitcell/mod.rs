pub mod bit8t;
pub mod device_table;
pub mod sizing;

pub use bit8t::{Bit8t, Strips};
pub use device_table::DeviceTable;
pub use sizing::{size_cell, Sizes, SizingInputs, SizingReport};
