pub mod column;
pub mod inverter;
pub mod keeper;
pub mod pair;
pub mod precharge;

pub use column::Column;
pub use inverter::Inverter;
pub use keeper::{keeper_length, KeeperInputs, KeeperReport};
pub use precharge::Precharge;
