//! Devices, subcircuits and the SPICE writer.

use crate::error::ParamError;
use crate::geom::{um_text, Nm};

/// The two devices the library draws. No other kit device is used.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum MosKind {
    Nfet,
    Pfet,
}

impl MosKind {
    /// The kit's model name.
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet => "sky130_fd_pr__nfet_01v8",
            MosKind::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }
    /// A device name as the kit spells it; any other name is refused.
    pub fn from_model(name: &str) -> Result<MosKind, ParamError> {
        match name {
            "sky130_fd_pr__nfet_01v8" | "nfet_01v8" => Ok(MosKind::Nfet),
            "sky130_fd_pr__pfet_01v8" | "pfet_01v8" => Ok(MosKind::Pfet),
            _ => Err(ParamError::new(
                "device",
                name,
                "only nfet_01v8 and pfet_01v8 are drawn by this library",
            )),
        }
    }
}

/// One transistor: drain, gate, source, body; width and length in nm.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Mos {
    pub name: String,
    pub kind: MosKind,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub w_nm: Nm,
    pub l_nm: Nm,
}

/// A flat subcircuit: ports in a fixed order and the transistors that were placed in the layout.
#[derive(Clone, Debug, PartialEq, Eq, Default)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Mos>,
}

impl Subckt {
    pub fn new(name: impl Into<String>, ports: &[&str]) -> Self {
        Subckt { name: name.into(), ports: ports.iter().map(|p| p.to_string()).collect(), devices: vec![] }
    }

    /// Every net a device touches, in first-use order.
    pub fn nets(&self) -> Vec<String> {
        let mut out: Vec<String> = vec![];
        for m in &self.devices {
            for n in [&m.d, &m.g, &m.s, &m.b] {
                if !out.contains(n) {
                    out.push(n.clone());
                }
            }
        }
        out
    }

    /// The SPICE text: a header of comment lines, then `.subckt`, one line a device, `.ends`.
    /// Widths and lengths are written in micrometres without a unit, as the kit's models take them.
    pub fn to_spice(&self, header: &[String]) -> String {
        let mut s = String::new();
        for h in header {
            s.push_str("* ");
            s.push_str(h);
            s.push('\n');
        }
        s.push_str(&format!(".subckt {} {}\n", self.name, self.ports.join(" ")));
        for m in &self.devices {
            s.push_str(&format!(
                "X{} {} {} {} {} {} w={} l={}\n",
                m.name,
                m.d,
                m.g,
                m.s,
                m.b,
                m.kind.model(),
                um_text(m.w_nm),
                um_text(m.l_nm)
            ));
        }
        s.push_str(&format!(".ends {}\n", self.name));
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spice_writes_devices_in_um_with_kit_models() {
        let mut c = Subckt::new("cc_t", &["D", "G", "S", "B"]);
        c.devices.push(Mos {
            name: "M0".into(),
            kind: MosKind::Nfet,
            d: "D".into(),
            g: "G".into(),
            s: "S".into(),
            b: "B".into(),
            w_nm: 420,
            l_nm: 150,
        });
        let t = c.to_spice(&["generated".into()]);
        assert!(t.contains(".subckt cc_t D G S B\n"));
        assert!(t.contains("XM0 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"));
        assert!(t.ends_with(".ends cc_t\n"));
    }

    #[test]
    fn unknown_device_name_is_refused() {
        let e = MosKind::from_model("nokit_nfet").unwrap_err();
        assert_eq!(e.param, "device");
        assert!(MosKind::from_model("nfet_01v8").is_ok());
    }
}
