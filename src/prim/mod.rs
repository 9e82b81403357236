pub mod diff_row;
pub mod dummy_edge;
pub mod guard_ring;
pub mod tap_strap;

pub use diff_row::{DiffRow, Gate, Junction, Side};
pub use dummy_edge::DummyEdge;
pub use guard_ring::{GuardRing, Ring, RingKind};
pub use tap_strap::{Orientation, TapKind, TapStrap};
