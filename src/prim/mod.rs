pub mod diff_row;
pub mod tap_strap;

pub use diff_row::{DiffRow, Gate, Junction, Side};
pub use tap_strap::{Orientation, TapKind, TapStrap};
