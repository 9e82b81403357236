use crate::component::{Component, View};
use crate::error::ParamError;

use super::logic::{Frame, LogicRow, Stage};
use super::wl_driver::StageSize;

pub const PORTS: [&str; 4] = ["A", "Y", "VDD", "VSS"];

/// An inverter drawn as a logic row, so that it stacks with other rows about shared rails.
/// `cc_inv` is the two-device pair with its straps above, which does not.
#[derive(Clone, Debug)]
pub struct RowInverter {
    name: String,
    row: LogicRow,
}

impl RowInverter {
    pub fn new(name: &str, frame: Frame, size: StageSize) -> Result<RowInverter, ParamError> {
        let row = LogicRow::new(frame, vec![Stage::inverter("A", "Y", size.fingers, size.n_w_nm, size.p_w_nm)])?;
        Ok(RowInverter { name: name.to_string(), row })
    }

    pub fn row(&self) -> &LogicRow {
        &self.row
    }
}

impl Component for RowInverter {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/periph/row_inverter.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        self.row.view(&self.name, &PORTS)
    }
}
