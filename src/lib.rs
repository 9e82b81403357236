pub mod array;
pub mod block;
pub mod bitcell;
pub mod cells;
pub mod component;
pub mod error;
pub mod geom;
pub mod layout;
pub mod netlist;
pub mod periph;
pub mod prim;
pub mod sample;
pub mod tech;
pub mod write;

pub use component::{Component, View};
pub use error::ParamError;
