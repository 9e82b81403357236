use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::Nm;

use super::logic::{Frame, LogicRow, Stage};

pub const PORTS: [&str; 5] = ["A", "B", "Y", "VDD", "VSS"];

/// cc_bit8t's frame leaves 1.2 um for the n and p rows of one finger. 0.54 um of nfet and 0.66 um
/// of pfet give the two series nfets and one pfet about the same saturation current at tt
/// (440 and 181 uA/um, char/device_table.toml).
pub const N_W_NM: Nm = 540;
pub const P_W_NM: Nm = 660;

/// B drives the series nfet next to Y, the late input; A the one next to VSS.
#[derive(Clone, Debug)]
pub struct Nand2 {
    name: String,
    row: LogicRow,
}

impl Nand2 {
    pub fn new(name: &str, fingers: usize, n_w_nm: Nm, p_w_nm: Nm) -> Result<Nand2, ParamError> {
        let row = LogicRow::new(Frame::bit8t()?, vec![Stage::nand2("A", "B", "Y", fingers, n_w_nm, p_w_nm)])?;
        Ok(Nand2 { name: name.to_string(), row })
    }

    pub fn designed(name: &str) -> Result<Nand2, ParamError> {
        Nand2::new(name, 1, N_W_NM, P_W_NM)
    }

    /// in a frame of another height or a fixed width, for cells that stack rows
    pub fn framed(name: &str, frame: Frame, fingers: usize, n_w_nm: Nm, p_w_nm: Nm) -> Result<Nand2, ParamError> {
        let row = LogicRow::new(frame, vec![Stage::nand2("A", "B", "Y", fingers, n_w_nm, p_w_nm)])?;
        Ok(Nand2 { name: name.to_string(), row })
    }

    pub fn row(&self) -> &LogicRow {
        &self.row
    }
}

impl Component for Nand2 {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/periph/nand2.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        self.row.view(&self.name, &PORTS)
    }
}
