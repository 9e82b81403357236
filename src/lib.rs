//! crustcell: a decoupled-read 8T SRAM cell, its arrays and its periphery on SKY130, drawn from
//! typed primitives under the kit's periphery rules. Each type describes its cell once; the
//! netlist (SPICE), layout (GDS) and abstract (LEF) are written from that one description.

pub mod array;
pub mod bitcell;
pub mod cells;
pub mod component;
pub mod error;
pub mod geom;
pub mod layout;
pub mod netlist;
pub mod prim;
pub mod sample;
pub mod tech;
pub mod write;

pub use component::{Component, View};
pub use error::ParamError;
