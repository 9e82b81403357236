use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::Nm;

use super::logic::{Frame, LogicRow, Stage};

pub const PORTS: [&str; 4] = ["IN", "WL", "VDD", "VSS"];

/// the net between the two stages
const MIDDLE: &str = "WL_B";

/// fingers and their widths, each of length 0.15 um
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct StageSize {
    pub fingers: usize,
    pub n_w_nm: Nm,
    pub p_w_nm: Nm,
}

/// A word line of 16 cells is about 32 fF. At sf the pfet gives about 137 uA/um, so 2.2 R C
/// stays under 0.2 ns with 6 um of pfet or more; 9 fingers of 0.75 um give 6.75 um. The p and n
/// rows of 0.75 and 0.45 um fill the 1.2 um that cc_bit8t's frame leaves them. The first stage
/// is about a quarter of the second.
pub const SECOND: StageSize = StageSize { fingers: 9, n_w_nm: 450, p_w_nm: 750 };
pub const FIRST: StageSize = StageSize { fingers: 2, n_w_nm: 450, p_w_nm: 750 };

/// Two inverters in cc_bit8t's frame, IN to WL non-inverting, so that one stands beside each
/// row of the array and mirrors about shared rails as the rows do.
#[derive(Clone, Debug)]
pub struct WlDriver {
    name: String,
    row: LogicRow,
}

impl WlDriver {
    pub fn new(name: &str, first: StageSize, second: StageSize) -> Result<WlDriver, ParamError> {
        let stages = vec![
            Stage::inverter("IN", MIDDLE, first.fingers, first.n_w_nm, first.p_w_nm),
            Stage::inverter(MIDDLE, "WL", second.fingers, second.n_w_nm, second.p_w_nm),
        ];
        let row = LogicRow::new(Frame::bit8t()?, stages)?;
        Ok(WlDriver { name: name.to_string(), row })
    }

    pub fn designed(name: &str) -> Result<WlDriver, ParamError> {
        WlDriver::new(name, FIRST, SECOND)
    }

    pub fn row(&self) -> &LogicRow {
        &self.row
    }
}

impl Component for WlDriver {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/periph/wl_driver.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        self.row.view(&self.name, &PORTS)
    }
}
