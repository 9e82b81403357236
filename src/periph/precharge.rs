use crate::bitcell::DeviceTable;
use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::Nm;
use crate::netlist::{MosKind, Subckt};
use crate::tech;

use super::inverter::pin_all;
use super::keeper::{keeper_length, KeeperInputs};
use super::pair::{self, Device};

pub const PORTS: [&str; 4] = ["RBL", "PRE_B", "DOUT", "VDD"];

/// 1 um: about 140 uA at ss, 30 fF through 1.8 V in under half a nanosecond
pub const PRECHARGE_W_NM: Nm = 1000;

#[derive(Clone, Debug)]
pub struct Precharge {
    name: String,
    precharge: (Nm, Nm),
    keeper: (Nm, Nm),
}

impl Precharge {
    pub fn new(name: &str, precharge_w_nm: Nm, precharge_l_nm: Nm, keeper_w_nm: Nm, keeper_l_nm: Nm) -> Result<Precharge, ParamError> {
        pair::check_size("precharge", precharge_w_nm, precharge_l_nm)?;
        pair::check_size("keeper", keeper_w_nm, keeper_l_nm)?;
        Ok(Precharge { name: name.to_string(), precharge: (precharge_w_nm, precharge_l_nm), keeper: (keeper_w_nm, keeper_l_nm) })
    }

    /// the keeper at the length its rule gives from the table
    pub fn sized(name: &str, table: &DeviceTable, inputs: &KeeperInputs) -> Result<Precharge, ParamError> {
        let report = keeper_length(table, inputs)?;
        Precharge::new(name, PRECHARGE_W_NM, tech::POLY_1A.nm, inputs.keeper_w_nm, report.l_nm)
    }

    pub fn designed(name: &str) -> Result<Precharge, ParamError> {
        Precharge::sized(name, &DeviceTable::committed()?, &KeeperInputs::design())
    }

    pub fn keeper(&self) -> (Nm, Nm) {
        self.keeper
    }
}

impl Component for Precharge {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/periph/precharge.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let device = |name, (w_nm, l_nm): (Nm, Nm), gate: &str| Device {
            name,
            kind: MosKind::Pfet,
            w_nm,
            l_nm,
            gate: gate.to_string(),
            supply: "VDD".to_string(),
            drain: "RBL".to_string(),
        };
        let precharge = device("MPRE", self.precharge, "PRE_B");
        let keeper = device("MKEEP", self.keeper, "DOUT");
        let (mut layout, devices, pins) = pair::draw(&precharge, &keeper, false)?;
        pin_all(&mut layout, "RBL", &pins);
        let mut netlist = Subckt::new(self.name.clone(), &PORTS);
        netlist.devices = devices;
        Ok(View { netlist, layout: layout.finish() })
    }
}
