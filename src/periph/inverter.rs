use crate::bitcell::DeviceTable;
use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::{um_text, Nm};
use crate::layout::Layout;
use crate::netlist::{MosKind, Subckt};
use crate::tech::{self, Layer};

use super::pair::{self, Device};

/// The first-order switching threshold stays above VDD/2 only when the pfet outdrives the nfet,
/// so the sense inverter needs the pfet's modelled tt current at least this many times the
/// nfet's.
pub const SENSE_MIN_RATIO: f64 = 1.5;

#[derive(Clone, Debug)]
pub struct Inverter {
    name: String,
    input: &'static str,
    output: &'static str,
    n: (Nm, Nm),
    p: (Nm, Nm),
}

/// Idsat x W / L against the table's 0.15 um length, pfet over nfet at tt
pub fn strength_ratio(table: &DeviceTable, n: (Nm, Nm), p: (Nm, Nm)) -> Result<f64, ParamError> {
    let tt = table
        .corners
        .iter()
        .find(|c| c.corner == "tt")
        .ok_or_else(|| ParamError::new("device_table", "no tt", "the sense threshold is judged at tt"))?;
    let strength = |per_um: f64, (w, l): (Nm, Nm)| per_um * w as f64 / l as f64 * tech::POLY_1A.nm as f64 / 1000.0;
    Ok(strength(tt.pfet_idsat_ua_per_um, p) / strength(tt.nfet_idsat_ua_per_um, n))
}

impl Inverter {
    /// input A, output Y
    pub fn new(name: &str, n_w_nm: Nm, n_l_nm: Nm, p_w_nm: Nm, p_l_nm: Nm) -> Result<Inverter, ParamError> {
        pair::check_size("n", n_w_nm, n_l_nm)?;
        pair::check_size("p", p_w_nm, p_l_nm)?;
        Ok(Inverter { name: name.to_string(), input: "A", output: "Y", n: (n_w_nm, n_l_nm), p: (p_w_nm, p_l_nm) })
    }

    /// input RBL, output DOUT, with a pfet strong enough for a high threshold
    pub fn sense(name: &str, n_w_nm: Nm, n_l_nm: Nm, p_w_nm: Nm, p_l_nm: Nm, table: &DeviceTable) -> Result<Inverter, ParamError> {
        let mut inverter = Inverter::new(name, n_w_nm, n_l_nm, p_w_nm, p_l_nm)?;
        let ratio = strength_ratio(table, inverter.n, inverter.p)?;
        if ratio < SENSE_MIN_RATIO {
            return Err(ParamError::new(
                "p_w_nm",
                format!("{} um (pfet over nfet {ratio:.2} at tt)", um_text(p_w_nm)),
                format!("a sense pfet outdrives its nfet by at least {SENSE_MIN_RATIO} at tt"),
            ));
        }
        inverter.input = "RBL";
        inverter.output = "DOUT";
        Ok(inverter)
    }

    pub fn ports(&self) -> [&'static str; 4] {
        [self.input, self.output, "VDD", "VSS"]
    }
}

impl Component for Inverter {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/periph/inverter.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let device = |name, kind, (w_nm, l_nm): (Nm, Nm), supply: &str| Device {
            name,
            kind,
            w_nm,
            l_nm,
            gate: self.input.to_string(),
            supply: supply.to_string(),
            drain: self.output.to_string(),
        };
        let n = device("MN", MosKind::Nfet, self.n, "VSS");
        let p = device("MP", MosKind::Pfet, self.p, "VDD");
        let (mut layout, devices, pins) = pair::draw(&n, &p, true)?;
        pin_all(&mut layout, self.output, &pins);
        let mut netlist = Subckt::new(self.name.clone(), &self.ports());
        netlist.devices = devices;
        Ok(View { netlist, layout: layout.finish() })
    }
}

pub(crate) fn pin_all(layout: &mut Layout, drain: &str, pins: &pair::Pins) {
    layout.pin(drain, Layer::Met1, pins.drain);
    for (net, rect) in &pins.gates {
        layout.pin(net, Layer::Met1, *rect);
    }
    for (net, rect) in &pins.rails {
        layout.pin(net, Layer::Met1, *rect);
    }
}
