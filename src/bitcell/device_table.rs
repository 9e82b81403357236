use std::collections::BTreeMap;

use crate::error::ParamError;

/// Built into the binary, so a regenerated table needs a rebuild.
pub const COMMITTED: &str = include_str!("../../char/device_table.toml");

pub const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

const KEYS: [&str; 6] = [
    "nfet_idsat_ua_per_um",
    "nfet_idhalf_ua_per_um",
    "nfet_ioff_pa_per_um",
    "pfet_idsat_ua_per_um",
    "pfet_idhalf_ua_per_um",
    "pfet_ioff_pa_per_um",
];

/// per um of width, Idsat at |Vgs| = VDD and Idhalf at |Vgs| = VDD / 2, both at |Vds| = VDD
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
    /// The straight line of sqrt(Id) against Vgs through the two gate drives, taken to zero
    /// current. None when that lies outside (0, VDD / 2).
    pub fn nfet_vt_sq_v(&self, vdd_v: f64) -> Option<f64> {
        let (root_sat, root_half) = (self.nfet_idsat_ua_per_um.sqrt(), self.nfet_idhalf_ua_per_um.sqrt());
        if root_sat <= root_half {
            return None;
        }
        let vt = (vdd_v / 2.0 * root_sat - vdd_v * root_half) / (root_sat - root_half);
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
            let (key, value) = line
                .split_once('=')
                .ok_or_else(|| bad(format!("line {}: {raw:?}", i + 1), "neither a [section] nor key = number"))?;
            let value: f64 = value
                .trim()
                .parse()
                .map_err(|_| bad(format!("line {}: {raw:?}", i + 1), "the value is not a number"))?;
            if !value.is_finite() {
                return Err(bad(format!("line {}: {raw:?}", i + 1), "the value is not finite"));
            }
            let section = sections
                .last_mut()
                .ok_or_else(|| bad(format!("line {}: {raw:?}", i + 1), "a key before any [section]"))?;
            section.1.insert(key.trim().to_string(), value);
        }
        let get = |section: &str, key: &str| -> Result<f64, ParamError> {
            sections
                .iter()
                .find(|(n, _)| n == section)
                .ok_or_else(|| bad(format!("[{section}]"), "section missing"))?
                .1
                .get(key)
                .copied()
                .ok_or_else(|| bad(format!("[{section}] {key}"), "key missing"))
        };
        let mut corners = vec![];
        for corner in CORNERS {
            let mut figures = [0.0; 6];
            for (j, key) in KEYS.iter().enumerate() {
                figures[j] = get(corner, key)?;
                if figures[j] <= 0.0 {
                    return Err(bad(format!("[{corner}] {key} = {}", figures[j]), "a current must be positive"));
                }
            }
            corners.push(CornerFigures {
                corner: corner.to_string(),
                nfet_idsat_ua_per_um: figures[0],
                nfet_idhalf_ua_per_um: figures[1],
                nfet_ioff_pa_per_um: figures[2],
                pfet_idsat_ua_per_um: figures[3],
                pfet_idhalf_ua_per_um: figures[4],
                pfet_ioff_pa_per_um: figures[5],
            });
        }
        Ok(DeviceTable { vdd_v: get("meta", "vdd_v")?, w_um: get("meta", "w_um")?, l_um: get("meta", "l_um")?, corners })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> String {
        let mut text = String::from("# sample\n[meta]\nw_um = 0.42\nl_um = 0.15\nvdd_v = 1.8\ntemp_c = 27\n");
        for (i, c) in CORNERS.iter().enumerate() {
            text.push_str(&format!(
                "\n[{c}]\nnfet_idsat_ua_per_um = {}\nnfet_idhalf_ua_per_um = 50\nnfet_ioff_pa_per_um = 10\n\
                 pfet_idsat_ua_per_um = {}\npfet_idhalf_ua_per_um = 20\npfet_ioff_pa_per_um = 5\n",
                500 + i,
                200 + i
            ));
        }
        text
    }

    #[test]
    fn square_law_threshold_by_hand() {
        // (0.9 x sqrt(467.904) - 1.8 x sqrt(46.0035)) / (sqrt(467.904) - sqrt(46.0035)) = 0.4889 V
        let base = CornerFigures {
            corner: "tt".into(),
            nfet_idsat_ua_per_um: 467.904,
            nfet_idhalf_ua_per_um: 46.0035,
            nfet_ioff_pa_per_um: 1.0,
            pfet_idsat_ua_per_um: 1.0,
            pfet_idhalf_ua_per_um: 0.5,
            pfet_ioff_pa_per_um: 1.0,
        };
        let vt = base.nfet_vt_sq_v(1.8).unwrap();
        assert!((vt - 0.4889).abs() < 5e-4, "{vt}");
        // a quarter of Idsat is an ideal square law with Vt = 0
        let ideal = CornerFigures { nfet_idhalf_ua_per_um: 467.904 / 4.0 * 0.9999, ..base.clone() };
        assert!(ideal.nfet_vt_sq_v(1.8).unwrap() < 1e-3);
        let none = CornerFigures { nfet_idhalf_ua_per_um: 467.904 / 4.0 * 1.01, ..base.clone() };
        assert!(none.nfet_vt_sq_v(1.8).is_none(), "a negative threshold is no threshold");
        let flat = CornerFigures { nfet_idhalf_ua_per_um: 467.904, ..base };
        assert!(flat.nfet_vt_sq_v(1.8).is_none());
    }

    #[test]
    fn a_whole_table_reads() {
        let table = DeviceTable::parse(&sample()).unwrap();
        assert_eq!(table.corners.len(), 5);
        assert_eq!(table.corners[1].corner, "ss");
        assert_eq!(table.corners[1].nfet_idsat_ua_per_um, 501.0);
        assert_eq!(table.vdd_v, 1.8);
    }

    #[test]
    fn the_committed_table_reads() {
        DeviceTable::committed().unwrap();
    }

    #[test]
    fn a_garbled_line_fails() {
        let text = sample().replacen("nfet_ioff_pa_per_um = 10\n", "nfet_ioff_pa_per_um 10\n", 1);
        assert!(DeviceTable::parse(&text).is_err());
        let text = sample().replace("= 10\n", "= ten\n");
        assert!(DeviceTable::parse(&text).is_err());
    }

    #[test]
    fn a_missing_corner_or_key_fails() {
        let text = sample().replace("[fs]", "[nokit]");
        assert!(DeviceTable::parse(&text).is_err());
        let text = sample().replacen("pfet_ioff_pa_per_um = 5\n", "", 1);
        assert!(DeviceTable::parse(&text).is_err());
        assert!(DeviceTable::parse("").is_err());
    }

    #[test]
    fn a_zero_negative_or_nan_current_fails() {
        for v in ["0", "-1", "NaN", "inf"] {
            let text = sample().replacen("= 10\n", &format!("= {v}\n"), 1);
            assert!(DeviceTable::parse(&text).is_err(), "{v}");
        }
    }
}
