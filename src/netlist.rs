use crate::error::ParamError;
use crate::geom::{um_text, Nm};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum MosKind {
    Nfet,
    Pfet,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet => "sky130_fd_pr__nfet_01v8",
            MosKind::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }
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

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Mos {
    pub name: String,
    pub kind: MosKind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub w_nm: Nm,
    pub l_nm: Nm,
}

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

    pub fn nets(&self) -> Vec<String> {
        let mut out: Vec<String> = vec![];
        for device in &self.devices {
            for net in [&device.drain, &device.gate, &device.source, &device.body] {
                if !out.contains(net) {
                    out.push(net.clone());
                }
            }
        }
        out
    }

    /// W and L in micrometres without a unit suffix, as the kit's models take them
    pub fn to_spice(&self, header: &[String]) -> String {
        let mut text = String::new();
        for line in header {
            text.push_str("* ");
            text.push_str(line);
            text.push('\n');
        }
        text.push_str(&format!(".subckt {} {}\n", self.name, self.ports.join(" ")));
        for device in &self.devices {
            text.push_str(&format!(
                "X{} {} {} {} {} {} w={} l={}\n",
                device.name,
                device.drain,
                device.gate,
                device.source,
                device.body,
                device.kind.model(),
                um_text(device.w_nm),
                um_text(device.l_nm)
            ));
        }
        text.push_str(&format!(".ends {}\n", self.name));
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spice_writes_devices_in_um_with_kit_models() {
        let mut subckt = Subckt::new("cc_t", &["D", "G", "S", "B"]);
        subckt.devices.push(Mos {
            name: "M0".into(),
            kind: MosKind::Nfet,
            drain: "D".into(),
            gate: "G".into(),
            source: "S".into(),
            body: "B".into(),
            w_nm: 420,
            l_nm: 150,
        });
        let text = subckt.to_spice(&["generated".into()]);
        assert!(text.contains(".subckt cc_t D G S B\n"));
        assert!(text.contains("XM0 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"));
        assert!(text.ends_with(".ends cc_t\n"));
    }

    #[test]
    fn unknown_device_name_is_refused() {
        let error = MosKind::from_model("nokit_nfet").unwrap_err();
        assert_eq!(error.param, "device");
        assert!(MosKind::from_model("nfet_01v8").is_ok());
    }
}
