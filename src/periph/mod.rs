pub mod column;
pub mod inverter;
pub mod keeper;
pub mod logic;
pub mod nand2;
pub mod pair;
pub mod precharge;
pub mod wl_driver;

pub use column::Column;
pub use inverter::Inverter;
pub use keeper::{keeper_length, KeeperInputs, KeeperReport};
pub use logic::{Frame, Logic, LogicRow, Stage, StagePins};
pub use nand2::Nand2;
pub use precharge::Precharge;
pub use wl_driver::{StageSize, WlDriver};
