use crate::bitcell::device_table::CornerFigures;
use crate::bitcell::sizing::read_current_model_ua;
use crate::bitcell::DeviceTable;
use crate::error::ParamError;
use crate::geom::{um_text, Nm};
use crate::tech;

use super::pair::MAX_L_NM;

const STEP_NM: Nm = 50;

#[derive(Clone, Debug, PartialEq)]
pub struct KeeperInputs {
    pub vdd_mv: f64,
    /// cells on one read bitline
    pub rows: usize,
    pub keeper_w_nm: Nm,
    /// RA's width, the off device of an unselected cell
    pub ra_w_nm: Nm,
    /// RD and RA, in series
    pub read_w_nm: Nm,
    /// RBL droop at which the keeper's linear current is judged
    pub droop_mv: f64,
    pub hold_margin: f64,
    pub read_margin: f64,
}

impl KeeperInputs {
    /// The hold margin is large because the keeper current is a linear-region estimate and the
    /// leakage leaves out the RBL drain junctions. The read margin stands 10 % over the
    /// keeper_read row's 4, since the extracted column loses more read current than keeper
    /// current (3.98 measured at ss where the rule at 4 gave 4.04).
    pub fn design() -> KeeperInputs {
        KeeperInputs {
            vdd_mv: 1800.0,
            rows: 16,
            keeper_w_nm: tech::DIFFTAP_2.nm,
            ra_w_nm: tech::DIFFTAP_2.nm,
            read_w_nm: tech::DIFFTAP_2.nm,
            droop_mv: 100.0,
            hold_margin: 1000.0,
            read_margin: 4.4,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct KeeperReport {
    pub l_nm: Nm,
    /// the corner where leakage over keeper current is greatest
    pub hold_corner: String,
    pub hold_keeper_ua: f64,
    pub hold_leak_pa: f64,
    pub hold_ratio: f64,
    /// the corner where the read stack least outdrives the keeper
    pub read_corner: String,
    pub read_current_ua: f64,
    pub read_keeper_ua: f64,
    pub read_ratio: f64,
}

impl KeeperReport {
    pub fn lines(&self) -> Vec<String> {
        vec![
            format!("keeper.l_um = {}", um_text(self.l_nm)),
            format!("keeper.hold_corner = {}", self.hold_corner),
            format!("keeper.hold_keeper_ua = {:.4}", self.hold_keeper_ua),
            format!("keeper.hold_leak_pa = {:.3}", self.hold_leak_pa),
            format!("keeper.hold_ratio = {:.0}", self.hold_ratio),
            format!("keeper.read_corner = {}", self.read_corner),
            format!("keeper.read_current_ua = {:.2}", self.read_current_ua),
            format!("keeper.read_keeper_ua = {:.2}", self.read_keeper_ua),
            format!("keeper.read_ratio = {:.2}", self.read_ratio),
        ]
    }
}

/// Idsat x W / L against the table's 0.15 um length, |Vgs| = |Vds| = VDD
pub fn keeper_current_ua(corner: &CornerFigures, w_nm: Nm, l_nm: Nm) -> f64 {
    corner.pfet_idsat_ua_per_um * w_nm as f64 / 1000.0 * tech::POLY_1A.nm as f64 / l_nm as f64
}

fn hold(corner: &CornerFigures, inputs: &KeeperInputs, l_nm: Nm) -> (f64, f64) {
    let keeper_ua = keeper_current_ua(corner, inputs.keeper_w_nm, l_nm) * inputs.droop_mv / inputs.vdd_mv;
    let leak_pa = (inputs.rows - 1) as f64 * corner.nfet_ioff_pa_per_um * inputs.ra_w_nm as f64 / 1000.0;
    (keeper_ua, leak_pa)
}

/// The shortest keeper (in 50 nm steps) whose modelled current stays the read margin under the
/// read stack's at every corner; that keeper must then hold RBL against the other cells' leakage
/// at every corner by the hold margin.
pub fn keeper_length(table: &DeviceTable, inputs: &KeeperInputs) -> Result<KeeperReport, ParamError> {
    if inputs.rows < 2 {
        return Err(ParamError::new("rows", inputs.rows.to_string(), "a bitline with a keeper holds at least two cells"));
    }
    if table.corners.is_empty() {
        return Err(ParamError::new("device_table", "no corner", "the keeper rule needs at least one corner"));
    }
    // Both currents scale alike with the keeper's length, so one corner is the weakest read
    // at every length: the one where the read stack least outdrives the keeper.
    let strength = |corner: &CornerFigures| read_current_model_ua(corner, inputs.read_w_nm) / corner.pfet_idsat_ua_per_um;
    let read = table
        .corners
        .iter()
        .fold(None, |weakest: Option<&CornerFigures>, c| match weakest {
            Some(w) if strength(w) <= strength(c) => Some(w),
            _ => Some(c),
        })
        .expect("at least one corner");
    let read_current_ua = read_current_model_ua(read, inputs.read_w_nm);

    // read limit
    let mut l_nm = tech::POLY_1A.nm;
    while read_current_ua < inputs.read_margin * keeper_current_ua(read, inputs.keeper_w_nm, l_nm) {
        l_nm += STEP_NM;
        if l_nm > MAX_L_NM {
            return Err(ParamError::new(
                "read_margin",
                inputs.read_margin.to_string(),
                format!("no keeper up to {} um lets the read at {} through", um_text(MAX_L_NM), read.corner),
            ));
        }
    }
    let read_keeper_ua = keeper_current_ua(read, inputs.keeper_w_nm, l_nm);

    // hold limit at the leakiest corner
    let mut worst: Option<(&CornerFigures, f64, f64, f64)> = None;
    for corner in &table.corners {
        let (keeper_ua, leak_pa) = hold(corner, inputs, l_nm);
        let ratio = keeper_ua * 1e6 / leak_pa;
        if worst.map_or(true, |w| ratio < w.3) {
            worst = Some((corner, keeper_ua, leak_pa, ratio));
        }
    }
    let (corner, hold_keeper_ua, hold_leak_pa, hold_ratio) = worst.expect("at least one corner");
    if hold_ratio < inputs.hold_margin {
        return Err(ParamError::new(
            "hold_margin",
            format!("{hold_ratio:.0} at {} with a {} um keeper", corner.corner, um_text(l_nm)),
            format!("the keeper holds RBL against {} cells' leakage by at least {}", inputs.rows - 1, inputs.hold_margin),
        ));
    }
    Ok(KeeperReport {
        l_nm,
        hold_corner: corner.corner.clone(),
        hold_keeper_ua,
        hold_leak_pa,
        hold_ratio,
        read_corner: read.corner.clone(),
        read_current_ua,
        read_keeper_ua,
        read_ratio: read_current_ua / read_keeper_ua,
    })
}
