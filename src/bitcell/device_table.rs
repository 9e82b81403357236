//! The device table the sizing routine reads: Idsat (|Vgs| = VDD), Idhalf (|Vgs| = VDD/2, both at
//! |Vds| = VDD) and Ioff per um of nfet_01v8 and pfet_01v8 at
//! W = 0.42 um, L = 0.15 um at each corner, written by `char/crustchar/device_table.py` from
//! ngspice runs into `char/device_table.toml` (committed with its generator).
//!
//! The reader takes exactly that file's shape: `[section]` lines and `key = number` lines, `#`
//! comments. Anything else, a missing key or a non-positive figure is an error, never a default.

use std::collections::BTreeMap;

use crate::error::ParamError;

/// The committed table, as built into the library.
pub const COMMITTED: &str = include_str!("../../char/device_table.toml");

/// The corners the table must hold, in its order.
pub const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

const KEYS: [&str; 6] = [
    "nfet_idsat_ua_per_um",
    "nfet_idhalf_ua_per_um",
    "nfet_ioff_pa_per_um",
    "pfet_idsat_ua_per_um",
    "pfet_idhalf_ua_per_um",
    "pfet_ioff_pa_per_um",
];

/// One corner's figures, per um of width.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerFigures {
    pub corner: String,
    pub nfet_idsat_ua_per_um: f64,
    pub nfet_idhalf_ua_per_um: f64,
    pub nfet_ioff_pa_per_um: f64,
    pub pfet_idsat_ua_per_um: f64,
    pub pfet_idhalf_ua_per_um: f64,
    pub pfet_ioff_pa_per_um: f64,
}

impl CornerFigures {
    /// The nfet's square-law threshold: sqrt(Id) against Vgs through the two gate drives,
    /// extrapolated to zero current. None where the two currents give no threshold inside
    /// (0, VDD / 2).
    pub fn nfet_vt_sq_v(&self, vdd_v: f64) -> Option<f64> {
        let (a, b) = (self.nfet_idsat_ua_per_um.sqrt(), self.nfet_idhalf_ua_per_um.sqrt());
        if a <= b {
            return None;
        }
        let vt = (vdd_v / 2.0 * a - vdd_v * b) / (a - b);
        (vt > 0.0 && vt < vdd_v / 2.0).then_some(vt)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct DeviceTable {
    pub vdd_v: f64,
    pub w_um: f64,
    pub l_um: f64,
    pub corners: Vec<CornerFigures>,
}

fn bad(what: impl Into<String>, why: impl Into<String>) -> ParamError {
    ParamError::new("device_table", what, why)
}

impl DeviceTable {
    pub fn committed() -> Result<DeviceTable, ParamError> {
        DeviceTable::parse(COMMITTED)
    }

    pub fn parse(text: &str) -> Result<DeviceTable, ParamError> {
        let mut sections: Vec<(String, BTreeMap<String, f64>)> = vec![];
        for (i, raw) in text.lines().enumerate() {
            let line = raw.split('#').next().unwrap_or("").trim();
            if line.is_empty() {
                continue;
            }
            if let Some(name) = line.strip_prefix('[').and_then(|l| l.strip_suffix(']')) {
                if sections.iter().any(|(n, _)| n == name) {
                    return Err(bad(format!("line {}", i + 1), format!("section [{name}] appears twice")));
                }
                sections.push((name.trim().to_string(), BTreeMap::new()));
                continue;
            }
            let (k, v) = line
                .split_once('=')
                .ok_or_else(|| bad(format!("line {}: {raw:?}", i + 1), "neither a [section] nor key = number"))?;
            let v: f64 = v
                .trim()
                .parse()
                .map_err(|_| bad(format!("line {}: {raw:?}", i + 1), "the value is not a number"))?;
            if !v.is_finite() {
                return Err(bad(format!("line {}: {raw:?}", i + 1), "the value is not finite"));
            }
            let sec = sections
                .last_mut()
                .ok_or_else(|| bad(format!("line {}: {raw:?}", i + 1), "a key before any [section]"))?;
            sec.1.insert(k.trim().to_string(), v);
        }
        let get = |sec: &str, key: &str| -> Result<f64, ParamError> {
            sections
                .iter()
                .find(|(n, _)| n == sec)
                .ok_or_else(|| bad(format!("[{sec}]"), "section missing"))?
                .1
                .get(key)
                .copied()
                .ok_or_else(|| bad(format!("[{sec}] {key}"), "key missing"))
        };
        let mut corners = vec![];
        for c in CORNERS {
            let mut f = [0.0; 6];
            for (j, k) in KEYS.iter().enumerate() {
                f[j] = get(c, k)?;
                if f[j] <= 0.0 {
                    return Err(bad(format!("[{c}] {k} = {}", f[j]), "a current must be positive"));
                }
            }
            corners.push(CornerFigures {
                corner: c.to_string(),
                nfet_idsat_ua_per_um: f[0],
                nfet_idhalf_ua_per_um: f[1],
                nfet_ioff_pa_per_um: f[2],
                pfet_idsat_ua_per_um: f[3],
                pfet_idhalf_ua_per_um: f[4],
                pfet_ioff_pa_per_um: f[5],
            });
        }
        Ok(DeviceTable { vdd_v: get("meta", "vdd_v")?, w_um: get("meta", "w_um")?, l_um: get("meta", "l_um")?, corners })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> String {
        let mut s = String::from("# sample\n[meta]\nw_um = 0.42\nl_um = 0.15\nvdd_v = 1.8\ntemp_c = 27\n");
        for (i, c) in CORNERS.iter().enumerate() {
            s.push_str(&format!(
                "\n[{c}]\nnfet_idsat_ua_per_um = {}\nnfet_idhalf_ua_per_um = 50\nnfet_ioff_pa_per_um = 10\n\
                 pfet_idsat_ua_per_um = {}\npfet_idhalf_ua_per_um = 20\npfet_ioff_pa_per_um = 5\n",
                500 + i,
                200 + i
            ));
        }
        s
    }

    #[test]
    fn square_law_threshold_by_hand() {
        // Idsat 467.904, Idhalf 46.0035 uA/um (tt): sqrt 21.631, 6.7826;
        // Vt = (0.9 x 21.631 - 1.8 x 6.7826) / (21.631 - 6.7826) = 0.4889 V.
        let c = CornerFigures {
            corner: "tt".into(),
            nfet_idsat_ua_per_um: 467.904,
            nfet_idhalf_ua_per_um: 46.0035,
            nfet_ioff_pa_per_um: 1.0,
            pfet_idsat_ua_per_um: 1.0,
            pfet_idhalf_ua_per_um: 0.5,
            pfet_ioff_pa_per_um: 1.0,
        };
        let vt = c.nfet_vt_sq_v(1.8).unwrap();
        assert!((vt - 0.4889).abs() < 5e-4, "{vt}");
        // Idhalf a quarter of Idsat is an ideal square law with Vt = 0.
        let q = CornerFigures { nfet_idhalf_ua_per_um: 467.904 / 4.0 * 0.9999, ..c.clone() };
        assert!(q.nfet_vt_sq_v(1.8).unwrap() < 1e-3);
        let none = CornerFigures { nfet_idhalf_ua_per_um: 467.904 / 4.0 * 1.01, ..c.clone() };
        assert!(none.nfet_vt_sq_v(1.8).is_none(), "a negative threshold is no threshold");
        let flat = CornerFigures { nfet_idhalf_ua_per_um: 467.904, ..c };
        assert!(flat.nfet_vt_sq_v(1.8).is_none());
    }

    #[test]
    fn a_whole_table_reads() {
        let t = DeviceTable::parse(&sample()).unwrap();
        assert_eq!(t.corners.len(), 5);
        assert_eq!(t.corners[1].corner, "ss");
        assert_eq!(t.corners[1].nfet_idsat_ua_per_um, 501.0);
        assert_eq!(t.vdd_v, 1.8);
    }

    #[test]
    fn the_committed_table_reads() {
        DeviceTable::committed().unwrap();
    }

    #[test]
    fn a_garbled_line_fails() {
        let s = sample().replacen("nfet_ioff_pa_per_um = 10\n", "nfet_ioff_pa_per_um 10\n", 1);
        assert!(DeviceTable::parse(&s).is_err());
        let s = sample().replace("= 10\n", "= ten\n");
        assert!(DeviceTable::parse(&s).is_err());
    }

    #[test]
    fn a_missing_corner_or_key_fails() {
        let s = sample().replace("[fs]", "[nokit]");
        assert!(DeviceTable::parse(&s).is_err());
        let s = sample().replacen("pfet_ioff_pa_per_um = 5\n", "", 1);
        assert!(DeviceTable::parse(&s).is_err());
        assert!(DeviceTable::parse("").is_err());
    }

    #[test]
    fn a_zero_negative_or_nan_current_fails() {
        for v in ["0", "-1", "NaN", "inf"] {
            let s = sample().replacen("= 10\n", &format!("= {v}\n"), 1);
            assert!(DeviceTable::parse(&s).is_err(), "{v}");
        }
    }
}
