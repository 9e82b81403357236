//! The sizing routine of the 8T cell, after the reference's "Principle of SRAM cell transistor
//! sizing" and "Design Notes": pull-down and pull-up at the minimum width; the pass gate strong
//! enough against the pull-up that the write trip holds with margin at the worst corner; the read
//! stack the smallest that discharges the column's read bitline in time at the worst corner.
//!
//! Models (first order, stated so that simulation can hold them to account):
//! - Write: WBL is pulled low with WWL high; PG1, saturated at a gate drive of VDD - V_wbl, must
//!   carry what PU1 delivers at the trip, taken as half PU1's Idsat (at the trip both its gate
//!   drive and its source-drain voltage have fallen to about half the supply). With a square law
//!   for PG1 through its threshold Vt (from the table's Idsat and Idhalf):
//!   V_trip = (VDD - Vt) (1 - sqrt(PR / 2)), PR = (Idsat_p W_pu) / (Idsat_n W_pg), the pull-up
//!   ratio. At the design sizes and fs the model gives 385 mV where a DC sweep of WBL on the
//!   schematic 6T gives 438 mV (tests/write_trip_model.rs).
//! - Read: RD and RA in series, both gates at VDD, carry half the Idsat of one of them:
//!   I_read = Idsat_n W_rs / 2; the bitline falls dV in C dV / I_read.

use crate::error::ParamError;
use crate::geom::{um_text, Nm};
use crate::tech;

use super::device_table::{CornerFigures, DeviceTable};

/// What the routine designs to: the specification's limits, the margins it keeps, the column.
#[derive(Clone, Debug, PartialEq)]
pub struct SizingInputs {
    pub vdd_mv: f64,
    /// The write_trip row's limit (300 mV).
    pub write_trip_min_mv: f64,
    /// The modelled trip must reach the limit times this.
    pub write_margin: f64,
    /// The rbl_fall row's limit (3 ns for a 200 mV fall).
    pub rbl_fall_max_ns: f64,
    pub rbl_dv_mv: f64,
    /// The modelled fall must stay under the limit divided by this.
    pub rbl_margin: f64,
    /// The read bitline's capacitance on the 16-row column.
    pub rbl_cap_ff: f64,
    pub l_nm: Nm,
}

impl SizingInputs {
    /// The design point: the specification's limits; a 1.25x margin on the modelled write trip
    /// (the model reads low at the worst corner: 385 mV for the schematic's 438 mV at fs, so
    /// the margin over the limit in simulation is larger, while every extra 0.1 um of pass gate
    /// jogs the n-strip and costs area, the tightest binding row); a 10x margin on the modelled
    /// fall; 30 fF of read bitline, about twice an estimate of 16 cells' drains and met2 plus the
    /// sense inverter and precharge, until the extracted column gives the figure.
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

/// The eight devices' sizes (PD, PU, PG in pairs; RD and RA the read stack).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Sizes {
    pub pd_w_nm: Nm,
    pub pu_w_nm: Nm,
    pub pg_w_nm: Nm,
    pub rd_w_nm: Nm,
    pub ra_w_nm: Nm,
    pub l_nm: Nm,
}

/// The sizes and the margins they were designed to.
#[derive(Clone, Debug, PartialEq)]
pub struct SizingReport {
    pub sizes: Sizes,
    /// The corner with the largest pull-up ratio at the chosen sizes.
    pub write_corner: String,
    pub pull_up_ratio: f64,
    pub write_trip_model_mv: f64,
    /// The corner with the least nfet current.
    pub read_corner: String,
    pub read_current_model_ua: f64,
    pub rbl_fall_model_ns: f64,
}

impl SizingReport {
    /// `name = number` lines, as benches print figures.
    pub fn lines(&self) -> Vec<String> {
        let s = &self.sizes;
        vec![
            format!("sizing.pd_w_um = {}", um_text(s.pd_w_nm)),
            format!("sizing.pu_w_um = {}", um_text(s.pu_w_nm)),
            format!("sizing.pg_w_um = {}", um_text(s.pg_w_nm)),
            format!("sizing.rd_w_um = {}", um_text(s.rd_w_nm)),
            format!("sizing.ra_w_um = {}", um_text(s.ra_w_nm)),
            format!("sizing.l_um = {}", um_text(s.l_nm)),
            format!("sizing.write_corner = {}", self.write_corner),
            format!("sizing.pull_up_ratio = {:.4}", self.pull_up_ratio),
            format!("sizing.write_trip_model_mv = {:.1}", self.write_trip_model_mv),
            format!("sizing.read_corner = {}", self.read_corner),
            format!("sizing.read_current_model_ua = {:.2}", self.read_current_model_ua),
            format!("sizing.rbl_fall_model_ns = {:.4}", self.rbl_fall_model_ns),
        ]
    }
}

/// The widest pass gate or read stack the routine tries before it reports the target unmet.
const MAX_W_NM: Nm = 10_000;
const STEP_NM: Nm = 10;

fn pull_up_ratio(c: &CornerFigures, pu_w: Nm, pg_w: Nm) -> f64 {
    (c.pfet_idsat_ua_per_um * pu_w as f64) / (c.nfet_idsat_ua_per_um * pg_w as f64)
}

/// The modelled write trip in mV for a pull-up ratio and the pass gate's threshold (V).
pub fn write_trip_model_mv(vdd_mv: f64, vt_v: f64, pr: f64) -> f64 {
    (vdd_mv - 1000.0 * vt_v) * (1.0 - (pr / 2.0).sqrt())
}

/// The modelled read current in uA of a two-high stack of width `w_nm`.
pub fn read_current_model_ua(c: &CornerFigures, w_nm: Nm) -> f64 {
    c.nfet_idsat_ua_per_um * (w_nm as f64 / 1000.0) / 2.0
}

pub fn size_cell(table: &DeviceTable, inp: &SizingInputs) -> Result<SizingReport, ParamError> {
    if table.corners.is_empty() {
        return Err(ParamError::new("device_table", "no corner", "the routine needs at least one corner"));
    }
    let w_min = tech::DIFFTAP_2.nm;
    let (pd, pu) = (w_min, w_min);
    let vdd_v = inp.vdd_mv / 1000.0;
    let mut vts = vec![];
    for c in &table.corners {
        let vt = c.nfet_vt_sq_v(vdd_v).ok_or_else(|| {
            ParamError::new(
                "device_table",
                format!("[{}] nfet Idsat {} Idhalf {} uA/um", c.corner, c.nfet_idsat_ua_per_um, c.nfet_idhalf_ua_per_um),
                "the two currents give no square-law threshold between 0 and VDD/2",
            )
        })?;
        vts.push(vt);
    }
    // The worst corner for writing gives the lowest modelled trip.
    let worst_write = |pg: Nm| -> (&CornerFigures, f64, f64) {
        table
            .corners
            .iter()
            .zip(&vts)
            .map(|(c, vt)| {
                let pr = pull_up_ratio(c, pu, pg);
                (c, pr, write_trip_model_mv(inp.vdd_mv, *vt, pr))
            })
            .fold(None, |acc: Option<(&CornerFigures, f64, f64)>, x| match acc {
                Some(a) if a.2 <= x.2 => Some(a),
                _ => Some(x),
            })
            .expect("at least one corner")
    };
    let trip_target = inp.write_trip_min_mv * inp.write_margin;
    let mut pg = w_min;
    while worst_write(pg).2 < trip_target {
        pg += STEP_NM;
        if pg > MAX_W_NM {
            return Err(ParamError::new(
                "write_trip_min_mv",
                format!("{} mV x {}", inp.write_trip_min_mv, inp.write_margin),
                format!("no pass gate up to {} um gives that modelled trip", um_text(MAX_W_NM)),
            ));
        }
    }
    let (wc, pr, trip) = worst_write(pg);
    // The worst corner for reading has the weakest nfet.
    let rc = table
        .corners
        .iter()
        .fold(None, |acc: Option<&CornerFigures>, c| match acc {
            Some(a) if a.nfet_idsat_ua_per_um <= c.nfet_idsat_ua_per_um => Some(a),
            _ => Some(c),
        })
        .expect("at least one corner");
    let fall_target_ns = inp.rbl_fall_max_ns / inp.rbl_margin;
    let fall_ns = |w: Nm| inp.rbl_cap_ff * 1e-15 * (inp.rbl_dv_mv * 1e-3) / (read_current_model_ua(rc, w) * 1e-6) * 1e9;
    let mut rs = w_min;
    while fall_ns(rs) > fall_target_ns {
        rs += STEP_NM;
        if rs > MAX_W_NM {
            return Err(ParamError::new(
                "rbl_fall_max_ns",
                format!("{} ns / {}", inp.rbl_fall_max_ns, inp.rbl_margin),
                format!("no read stack up to {} um discharges {} fF in that time", um_text(MAX_W_NM), inp.rbl_cap_ff),
            ));
        }
    }
    Ok(SizingReport {
        sizes: Sizes { pd_w_nm: pd, pu_w_nm: pu, pg_w_nm: pg, rd_w_nm: rs, ra_w_nm: rs, l_nm: inp.l_nm },
        write_corner: wc.corner.clone(),
        pull_up_ratio: pr,
        write_trip_model_mv: trip,
        read_corner: rc.corner.clone(),
        read_current_model_ua: read_current_model_ua(rc, rs),
        rbl_fall_model_ns: fall_ns(rs),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A corner whose nfet has a square-law threshold of exactly 0.5 V at VDD = 1.8 V:
    /// sqrt(Idhalf / Idsat) = (0.9 - 0.5) / (1.8 - 0.5) = 4 / 13.
    fn corner(name: &str, n: f64, p: f64) -> CornerFigures {
        CornerFigures {
            corner: name.into(),
            nfet_idsat_ua_per_um: n,
            nfet_idhalf_ua_per_um: n * (4.0f64 / 13.0).powi(2),
            nfet_ioff_pa_per_um: 1.0,
            pfet_idsat_ua_per_um: p,
            pfet_idhalf_ua_per_um: p / 10.0,
            pfet_ioff_pa_per_um: 1.0,
        }
    }

    /// The design inputs with a 1.5x write margin: a 450 mV modelled target.
    fn inputs() -> SizingInputs {
        SizingInputs { write_margin: 1.5, ..SizingInputs::design() }
    }

    fn table(c: Vec<CornerFigures>) -> DeviceTable {
        DeviceTable { vdd_v: 1.8, w_um: 0.42, l_um: 0.15, corners: c }
    }

    #[test]
    fn the_test_corner_has_a_half_volt_threshold() {
        assert!((corner("tt", 600.0, 250.0).nfet_vt_sq_v(1.8).unwrap() - 0.5).abs() < 1e-9);
    }

    #[test]
    fn write_model_by_hand() {
        // Vt 0.5 V, PR 0.5: (1800 - 500) x (1 - sqrt(0.25)) = 650 mV.
        assert!((write_trip_model_mv(1800.0, 0.5, 0.5) - 650.0).abs() < 1e-9);
        // PR 0 leaves the whole gate drive: 1300 mV.
        assert!((write_trip_model_mv(1800.0, 0.5, 0.0) - 1300.0).abs() < 1e-9);
    }

    #[test]
    fn pull_down_and_pull_up_stay_at_the_minimum_width() {
        let r = size_cell(&table(vec![corner("tt", 600.0, 250.0)]), &inputs()).unwrap();
        assert_eq!(r.sizes.pd_w_nm, 420);
        assert_eq!(r.sizes.pu_w_nm, 420);
    }

    #[test]
    fn the_pass_gate_is_stronger_than_the_pull_up_at_every_corner() {
        let t = table(vec![corner("tt", 600.0, 250.0), corner("fs", 450.0, 330.0)]);
        let r = size_cell(&t, &inputs()).unwrap();
        for c in &t.corners {
            assert!(c.nfet_idsat_ua_per_um * r.sizes.pg_w_nm as f64 > c.pfet_idsat_ua_per_um * r.sizes.pu_w_nm as f64);
        }
        assert!(r.write_trip_model_mv >= 450.0);
    }

    #[test]
    fn a_strong_pull_up_corner_widens_the_pass_gate_just_enough() {
        // Vt 0.5 V: 450 mV needs sqrt(PR/2) <= 1 - 450/1300, PR <= 0.8556; at equal Idsat per um
        // PR = 420 / W_pg, so W_pg >= 490.9 nm: 500 nm on the 10 nm steps from 420.
        let t = table(vec![corner("fs", 300.0, 300.0)]);
        let r = size_cell(&t, &inputs()).unwrap();
        assert_eq!(r.sizes.pg_w_nm, 500);
        assert!(r.write_trip_model_mv >= 450.0);
        assert!(write_trip_model_mv(1800.0, 0.5, pull_up_ratio(&t.corners[0], 420, 490)) < 450.0);
    }

    #[test]
    fn the_worst_write_corner_is_found_in_either_order() {
        let a = corner("tt", 600.0, 250.0);
        let b = corner("fs", 300.0, 330.0);
        let r1 = size_cell(&table(vec![a.clone(), b.clone()]), &inputs()).unwrap();
        let r2 = size_cell(&table(vec![b, a]), &inputs()).unwrap();
        assert_eq!(r1.write_corner, "fs");
        assert_eq!(r2.write_corner, "fs");
        assert_eq!(r1.sizes, r2.sizes);
    }

    #[test]
    fn the_worst_read_corner_is_found_in_either_order() {
        let a = corner("ss", 350.0, 150.0);
        let b = corner("ff", 800.0, 300.0);
        let r1 = size_cell(&table(vec![a.clone(), b.clone()]), &inputs()).unwrap();
        let r2 = size_cell(&table(vec![b, a]), &inputs()).unwrap();
        assert_eq!(r1.read_corner, "ss");
        assert_eq!(r2.read_corner, "ss");
    }

    #[test]
    fn the_read_stack_meets_its_target_at_the_worst_corner() {
        let t = table(vec![corner("ss", 350.0, 150.0)]);
        let inp = inputs();
        let r = size_cell(&t, &inp).unwrap();
        assert_eq!(r.sizes.rd_w_nm, 420);
        assert!(r.rbl_fall_model_ns <= inp.rbl_fall_max_ns / inp.rbl_margin);
        // A 600 fF column needs a wider stack: 0.6 pF x 0.2 V / 0.3 ns = 400 uA = 350 x W / 2,
        // W >= 2.2857 um: 2.29 um on the 10 nm steps.
        let big = SizingInputs { rbl_cap_ff: 600.0, ..inputs() };
        let r = size_cell(&t, &big).unwrap();
        assert_eq!(r.sizes.rd_w_nm, 2290);
        assert!(r.rbl_fall_model_ns <= 0.3);
    }

    #[test]
    fn a_target_that_cannot_be_met_is_an_error() {
        let t = table(vec![corner("fs", 300.0, 240.0)]);
        let e = size_cell(&t, &SizingInputs { write_trip_min_mv: 900.0, ..inputs() }).unwrap_err();
        assert_eq!(e.param, "write_trip_min_mv");
        let e = size_cell(&t, &SizingInputs { rbl_cap_ff: 1e6, ..inputs() }).unwrap_err();
        assert_eq!(e.param, "rbl_fall_max_ns");
    }

    #[test]
    fn a_table_with_no_threshold_is_an_error() {
        let mut c = corner("tt", 600.0, 250.0);
        c.nfet_idhalf_ua_per_um = 600.0;
        assert_eq!(size_cell(&table(vec![c]), &inputs()).unwrap_err().param, "device_table");
    }

    #[test]
    fn just_past_the_write_target() {
        // Vt 0.5 V; PR 0.8556 sits at 450 mV. Idsat_p such that PR at W_pg = 420 is a hair
        // under that meets it at the minimum; a hair over needs the next step.
        let pr_at = |target: f64| 2.0 * (1.0 - target / 1300.0f64).powi(2);
        let p_meet = 1000.0 * pr_at(450.0) * 0.9999;
        let r = size_cell(&table(vec![corner("fs", 1000.0, p_meet)]), &inputs()).unwrap();
        assert_eq!(r.sizes.pg_w_nm, 420);
        let p_miss = 1000.0 * pr_at(450.0) * 1.0001;
        let r = size_cell(&table(vec![corner("fs", 1000.0, p_miss)]), &inputs()).unwrap();
        assert_eq!(r.sizes.pg_w_nm, 430);
    }
}
