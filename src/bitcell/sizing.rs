use crate::error::ParamError;
use crate::geom::{um_text, Nm};
use crate::tech;

use super::device_table::{CornerFigures, DeviceTable};

#[derive(Clone, Debug, PartialEq)]
pub struct SizingInputs {
    pub vdd_mv: f64,
    pub write_trip_min_mv: f64,
    /// the modelled trip must reach the limit times this
    pub write_margin: f64,
    /// for a fall of `rbl_dv_mv`
    pub rbl_fall_max_ns: f64,
    pub rbl_dv_mv: f64,
    /// the modelled fall must stay under the limit divided by this
    pub rbl_margin: f64,
    /// read bitline of a 16-row column
    pub rbl_cap_ff: f64,
    pub l_nm: Nm,
}

impl SizingInputs {
    /// The 1.25x margin on the modelled write trip is small, because the model reads low and each
    /// step of pass gate costs area. The 30 fF of read bitline is about twice an estimate of 16
    /// cells' drains, met2, the sense inverter and the precharge, until an extracted column gives
    /// the figure.
    pub fn design() -> SizingInputs {
        SizingInputs {
            vdd_mv: 1800.0,
            write_trip_min_mv: 300.0,
            write_margin: 1.25,
            rbl_fall_max_ns: 3.0,
            rbl_dv_mv: 200.0,
            rbl_margin: 10.0,
            rbl_cap_ff: 30.0,
            l_nm: tech::POLY_1A.nm,
        }
    }
}

/// PD, PU and PG in pairs, RD and RA the read stack
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Sizes {
    pub pd_w_nm: Nm,
    pub pu_w_nm: Nm,
    pub pg_w_nm: Nm,
    pub rd_w_nm: Nm,
    pub ra_w_nm: Nm,
    pub l_nm: Nm,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SizingReport {
    pub sizes: Sizes,
    /// the corner with the lowest modelled trip
    pub write_corner: String,
    pub pull_up_ratio: f64,
    pub write_trip_model_mv: f64,
    /// the corner with the weakest nfet
    pub read_corner: String,
    pub read_current_model_ua: f64,
    pub rbl_fall_model_ns: f64,
}

impl SizingReport {
    pub fn lines(&self) -> Vec<String> {
        let sizes = &self.sizes;
        vec![
            format!("sizing.pd_w_um = {}", um_text(sizes.pd_w_nm)),
            format!("sizing.pu_w_um = {}", um_text(sizes.pu_w_nm)),
            format!("sizing.pg_w_um = {}", um_text(sizes.pg_w_nm)),
            format!("sizing.rd_w_um = {}", um_text(sizes.rd_w_nm)),
            format!("sizing.ra_w_um = {}", um_text(sizes.ra_w_nm)),
            format!("sizing.l_um = {}", um_text(sizes.l_nm)),
            format!("sizing.write_corner = {}", self.write_corner),
            format!("sizing.pull_up_ratio = {:.4}", self.pull_up_ratio),
            format!("sizing.write_trip_model_mv = {:.1}", self.write_trip_model_mv),
            format!("sizing.read_corner = {}", self.read_corner),
            format!("sizing.read_current_model_ua = {:.2}", self.read_current_model_ua),
            format!("sizing.rbl_fall_model_ns = {:.4}", self.rbl_fall_model_ns),
        ]
    }
}

/// widest pass gate or read stack tried before the target is reported unmet
const MAX_W_NM: Nm = 10_000;
const STEP_NM: Nm = 10;

fn pull_up_ratio(corner: &CornerFigures, pu_w: Nm, pg_w: Nm) -> f64 {
    (corner.pfet_idsat_ua_per_um * pu_w as f64) / (corner.nfet_idsat_ua_per_um * pg_w as f64)
}

/// A first-order model: with WBL pulled low, PG1 in saturation (square law through `vt_v`) must
/// carry half of PU1's Idsat at the trip, which gives (VDD - Vt) (1 - sqrt(ratio / 2)). It reads
/// about 10 % under a DC sweep of the schematic 6T at fs.
pub fn write_trip_model_mv(vdd_mv: f64, vt_v: f64, ratio: f64) -> f64 {
    (vdd_mv - 1000.0 * vt_v) * (1.0 - (ratio / 2.0).sqrt())
}

/// Half of one device's Idsat, for RD and RA in series with both gates at VDD.
pub fn read_current_model_ua(corner: &CornerFigures, w_nm: Nm) -> f64 {
    corner.nfet_idsat_ua_per_um * (w_nm as f64 / 1000.0) / 2.0
}

pub fn size_cell(table: &DeviceTable, inputs: &SizingInputs) -> Result<SizingReport, ParamError> {
    if table.corners.is_empty() {
        return Err(ParamError::new("device_table", "no corner", "the routine needs at least one corner"));
    }
    let w_min = tech::DIFFTAP_2.nm;
    let (pd_w, pu_w) = (w_min, w_min);
    let vdd_v = inputs.vdd_mv / 1000.0;
    let mut thresholds = vec![];
    for corner in &table.corners {
        let vt = corner.nfet_vt_sq_v(vdd_v).ok_or_else(|| {
            ParamError::new(
                "device_table",
                format!("[{}] nfet Idsat {} Idhalf {} uA/um", corner.corner, corner.nfet_idsat_ua_per_um, corner.nfet_idhalf_ua_per_um),
                "the two currents give no square-law threshold between 0 and VDD/2",
            )
        })?;
        thresholds.push(vt);
    }

    // pass gate
    let worst_write = |pg_w: Nm| -> (&CornerFigures, f64, f64) {
        table
            .corners
            .iter()
            .zip(&thresholds)
            .map(|(c, vt)| {
                let ratio = pull_up_ratio(c, pu_w, pg_w);
                (c, ratio, write_trip_model_mv(inputs.vdd_mv, *vt, ratio))
            })
            .fold(None, |acc: Option<(&CornerFigures, f64, f64)>, x| match acc {
                Some(a) if a.2 <= x.2 => Some(a),
                _ => Some(x),
            })
            .expect("at least one corner")
    };
    let trip_target = inputs.write_trip_min_mv * inputs.write_margin;
    let mut pg_w = w_min;
    while worst_write(pg_w).2 < trip_target {
        pg_w += STEP_NM;
        if pg_w > MAX_W_NM {
            return Err(ParamError::new(
                "write_trip_min_mv",
                format!("{} mV x {}", inputs.write_trip_min_mv, inputs.write_margin),
                format!("no pass gate up to {} um gives that modelled trip", um_text(MAX_W_NM)),
            ));
        }
    }
    let (write_corner, ratio, trip) = worst_write(pg_w);

    // read stack
    let read_corner = table
        .corners
        .iter()
        .fold(None, |acc: Option<&CornerFigures>, c| match acc {
            Some(a) if a.nfet_idsat_ua_per_um <= c.nfet_idsat_ua_per_um => Some(a),
            _ => Some(c),
        })
        .expect("at least one corner");
    let fall_target_ns = inputs.rbl_fall_max_ns / inputs.rbl_margin;
    let fall_ns =
        |w: Nm| inputs.rbl_cap_ff * 1e-15 * (inputs.rbl_dv_mv * 1e-3) / (read_current_model_ua(read_corner, w) * 1e-6) * 1e9;
    let mut stack_w = w_min;
    while fall_ns(stack_w) > fall_target_ns {
        stack_w += STEP_NM;
        if stack_w > MAX_W_NM {
            return Err(ParamError::new(
                "rbl_fall_max_ns",
                format!("{} ns / {}", inputs.rbl_fall_max_ns, inputs.rbl_margin),
                format!("no read stack up to {} um discharges {} fF in that time", um_text(MAX_W_NM), inputs.rbl_cap_ff),
            ));
        }
    }

    Ok(SizingReport {
        sizes: Sizes { pd_w_nm: pd_w, pu_w_nm: pu_w, pg_w_nm: pg_w, rd_w_nm: stack_w, ra_w_nm: stack_w, l_nm: inputs.l_nm },
        write_corner: write_corner.corner.clone(),
        pull_up_ratio: ratio,
        write_trip_model_mv: trip,
        read_corner: read_corner.corner.clone(),
        read_current_model_ua: read_current_model_ua(read_corner, stack_w),
        rbl_fall_model_ns: fall_ns(stack_w),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    // nfet threshold 0.5 V at VDD 1.8 V, since sqrt(Idhalf / Idsat) = (0.9 - 0.5) / (1.8 - 0.5) = 4 / 13
    fn corner(name: &str, nfet_idsat: f64, pfet_idsat: f64) -> CornerFigures {
        CornerFigures {
            corner: name.into(),
            nfet_idsat_ua_per_um: nfet_idsat,
            nfet_idhalf_ua_per_um: nfet_idsat * (4.0f64 / 13.0).powi(2),
            nfet_ioff_pa_per_um: 1.0,
            pfet_idsat_ua_per_um: pfet_idsat,
            pfet_idhalf_ua_per_um: pfet_idsat / 10.0,
            pfet_ioff_pa_per_um: 1.0,
        }
    }

    // 450 mV modelled target
    fn inputs() -> SizingInputs {
        SizingInputs { write_margin: 1.5, ..SizingInputs::design() }
    }

    fn table(corners: Vec<CornerFigures>) -> DeviceTable {
        DeviceTable { vdd_v: 1.8, w_um: 0.42, l_um: 0.15, corners }
    }

    #[test]
    fn the_test_corner_has_a_half_volt_threshold() {
        assert!((corner("tt", 600.0, 250.0).nfet_vt_sq_v(1.8).unwrap() - 0.5).abs() < 1e-9);
    }

    #[test]
    fn write_model_by_hand() {
        // (1800 - 500) x (1 - sqrt(0.25)) = 650 mV
        assert!((write_trip_model_mv(1800.0, 0.5, 0.5) - 650.0).abs() < 1e-9);
        assert!((write_trip_model_mv(1800.0, 0.5, 0.0) - 1300.0).abs() < 1e-9);
    }

    #[test]
    fn pull_down_and_pull_up_stay_at_the_minimum_width() {
        let report = size_cell(&table(vec![corner("tt", 600.0, 250.0)]), &inputs()).unwrap();
        assert_eq!(report.sizes.pd_w_nm, 420);
        assert_eq!(report.sizes.pu_w_nm, 420);
    }

    #[test]
    fn the_pass_gate_is_stronger_than_the_pull_up_at_every_corner() {
        let corners = table(vec![corner("tt", 600.0, 250.0), corner("fs", 450.0, 330.0)]);
        let report = size_cell(&corners, &inputs()).unwrap();
        for c in &corners.corners {
            assert!(c.nfet_idsat_ua_per_um * report.sizes.pg_w_nm as f64 > c.pfet_idsat_ua_per_um * report.sizes.pu_w_nm as f64);
        }
        assert!(report.write_trip_model_mv >= 450.0);
    }

    #[test]
    fn a_strong_pull_up_corner_widens_the_pass_gate_just_enough() {
        // 450 mV needs sqrt(ratio / 2) <= 1 - 450 / 1300, ratio <= 0.8556, and at equal Idsat per
        // um ratio = 420 / W_pg, so W_pg >= 490.9 nm, 500 nm on the 10 nm steps from 420
        let corners = table(vec![corner("fs", 300.0, 300.0)]);
        let report = size_cell(&corners, &inputs()).unwrap();
        assert_eq!(report.sizes.pg_w_nm, 500);
        assert!(report.write_trip_model_mv >= 450.0);
        assert!(write_trip_model_mv(1800.0, 0.5, pull_up_ratio(&corners.corners[0], 420, 490)) < 450.0);
    }

    #[test]
    fn the_worst_write_corner_is_found_in_either_order() {
        let typical = corner("tt", 600.0, 250.0);
        let fast_p = corner("fs", 300.0, 330.0);
        let forward = size_cell(&table(vec![typical.clone(), fast_p.clone()]), &inputs()).unwrap();
        let reversed = size_cell(&table(vec![fast_p, typical]), &inputs()).unwrap();
        assert_eq!(forward.write_corner, "fs");
        assert_eq!(reversed.write_corner, "fs");
        assert_eq!(forward.sizes, reversed.sizes);
    }

    #[test]
    fn the_worst_read_corner_is_found_in_either_order() {
        let slow = corner("ss", 350.0, 150.0);
        let fast = corner("ff", 800.0, 300.0);
        let forward = size_cell(&table(vec![slow.clone(), fast.clone()]), &inputs()).unwrap();
        let reversed = size_cell(&table(vec![fast, slow]), &inputs()).unwrap();
        assert_eq!(forward.read_corner, "ss");
        assert_eq!(reversed.read_corner, "ss");
    }

    #[test]
    fn the_read_stack_meets_its_target_at_the_worst_corner() {
        let corners = table(vec![corner("ss", 350.0, 150.0)]);
        let design = inputs();
        let report = size_cell(&corners, &design).unwrap();
        assert_eq!(report.sizes.rd_w_nm, 420);
        assert!(report.rbl_fall_model_ns <= design.rbl_fall_max_ns / design.rbl_margin);
        // 0.6 pF x 0.2 V / 0.3 ns = 400 uA = 350 x W / 2, so W >= 2.2857 um, 2.29 um on the 10 nm steps
        let big = SizingInputs { rbl_cap_ff: 600.0, ..inputs() };
        let report = size_cell(&corners, &big).unwrap();
        assert_eq!(report.sizes.rd_w_nm, 2290);
        assert!(report.rbl_fall_model_ns <= 0.3);
    }

    #[test]
    fn a_target_that_cannot_be_met_is_an_error() {
        let corners = table(vec![corner("fs", 300.0, 240.0)]);
        let error = size_cell(&corners, &SizingInputs { write_trip_min_mv: 900.0, ..inputs() }).unwrap_err();
        assert_eq!(error.param, "write_trip_min_mv");
        let error = size_cell(&corners, &SizingInputs { rbl_cap_ff: 1e6, ..inputs() }).unwrap_err();
        assert_eq!(error.param, "rbl_fall_max_ns");
    }

    #[test]
    fn a_table_with_no_threshold_is_an_error() {
        let mut flat = corner("tt", 600.0, 250.0);
        flat.nfet_idhalf_ua_per_um = 600.0;
        assert_eq!(size_cell(&table(vec![flat]), &inputs()).unwrap_err().param, "device_table");
    }

    #[test]
    fn just_past_the_write_target() {
        // a ratio of 0.8556 sits at 450 mV, so a pfet a hair under it meets the target at the
        // minimum pass gate and a hair over needs the next step
        let ratio_at = |target: f64| 2.0 * (1.0 - target / 1300.0f64).powi(2);
        let p_meet = 1000.0 * ratio_at(450.0) * 0.9999;
        let report = size_cell(&table(vec![corner("fs", 1000.0, p_meet)]), &inputs()).unwrap();
        assert_eq!(report.sizes.pg_w_nm, 420);
        let p_miss = 1000.0 * ratio_at(450.0) * 1.0001;
        let report = size_cell(&table(vec![corner("fs", 1000.0, p_miss)]), &inputs()).unwrap();
        assert_eq!(report.sizes.pg_w_nm, 430);
    }
}
