use std::sync::Arc;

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

/// One use of another subcircuit, its nets given in the child's port order.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub cell: Arc<Subckt>,
    pub nets: Vec<String>,
}

#[derive(Clone, Debug, PartialEq, Eq, Default)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Mos>,
    pub instances: Vec<Instance>,
}

impl Subckt {
    pub fn new(name: impl Into<String>, ports: &[&str]) -> Self {
        Subckt { name: name.into(), ports: ports.iter().map(|p| p.to_string()).collect(), devices: vec![], instances: vec![] }
    }

    /// Every device down the hierarchy. An instance's devices and inner nets take its name and
    /// an underscore before their own, so `r0c0` of a cell with `PG1` on `Q` gives `r0c0_PG1` on
    /// `r0c0_Q`.
    pub fn flat_devices(&self) -> Vec<Mos> {
        let mut out = self.devices.clone();
        for instance in &self.instances {
            let child = &instance.cell;
            let rename = |net: &str| match child.ports.iter().position(|p| p == net) {
                Some(i) => instance.nets[i].clone(),
                None => format!("{}_{net}", instance.name),
            };
            for mut device in child.flat_devices() {
                device.name = format!("{}_{}", instance.name, device.name);
                for net in [&mut device.drain, &mut device.gate, &mut device.source, &mut device.body] {
                    *net = rename(net);
                }
                out.push(device);
            }
        }
        out
    }

    /// the subcircuits that instances use, each once, children before their users
    fn definitions(&self, out: &mut Vec<Arc<Subckt>>) {
        for instance in &self.instances {
            if out.iter().any(|s| s.name == instance.cell.name) {
                continue;
            }
            instance.cell.definitions(out);
            out.push(instance.cell.clone());
        }
    }

    fn body_text(&self, text: &mut String) {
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
        for instance in &self.instances {
            text.push_str(&format!("X{} {} {}\n", instance.name, instance.nets.join(" "), instance.cell.name));
        }
        text.push_str(&format!(".ends {}\n", self.name));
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

    /// W and L in micrometres without a unit suffix, as the kit's models take them. The
    /// subcircuits that instances use come first, so that the file stands alone.
    pub fn to_spice(&self, header: &[String]) -> String {
        let mut text = String::new();
        for line in header {
            text.push_str("* ");
            text.push_str(line);
            text.push('\n');
        }
        let mut definitions = vec![];
        self.definitions(&mut definitions);
        for definition in &definitions {
            definition.body_text(&mut text);
        }
        self.body_text(&mut text);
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

    fn inverter() -> Subckt {
        let mut cell = Subckt::new("cc_t_inv", &["A", "Y", "VDD", "VSS"]);
        cell.devices.push(Mos {
            name: "MN".into(),
            kind: MosKind::Nfet,
            drain: "Y".into(),
            gate: "A".into(),
            source: "VSS".into(),
            body: "VSS".into(),
            w_nm: 420,
            l_nm: 150,
        });
        cell.devices.push(Mos {
            name: "MP".into(),
            kind: MosKind::Pfet,
            drain: "Y".into(),
            gate: "A".into(),
            source: "mid".into(),
            body: "VDD".into(),
            w_nm: 420,
            l_nm: 150,
        });
        cell
    }

    fn chain() -> Subckt {
        let inverter = Arc::new(inverter());
        let mut top = Subckt::new("cc_t_chain", &["IN", "OUT", "VDD", "VSS"]);
        for (name, nets) in [("i0", ["IN", "n", "VDD", "VSS"]), ("i1", ["n", "OUT", "VDD", "VSS"])] {
            top.instances.push(Instance { name: name.into(), cell: inverter.clone(), nets: nets.iter().map(|n| n.to_string()).collect() });
        }
        top
    }

    #[test]
    fn instances_follow_the_child_definition_written_once() {
        let text = chain().to_spice(&["generated".into()]);
        assert_eq!(text.matches(".subckt cc_t_inv ").count(), 1, "{text}");
        let child = text.find(".ends cc_t_inv\n").unwrap();
        let top = text.find(".subckt cc_t_chain ").unwrap();
        assert!(child < top, "{text}");
        assert!(text.contains("Xi0 IN n VDD VSS cc_t_inv\n"), "{text}");
        assert!(text.contains("Xi1 n OUT VDD VSS cc_t_inv\n"), "{text}");
        assert!(!text.contains("m="), "{text}");
        assert!(text.starts_with("* generated\n"));
        assert!(text.ends_with(".ends cc_t_chain\n"));
    }

    #[test]
    fn a_cell_without_instances_writes_as_before() {
        let text = inverter().to_spice(&[]);
        assert!(text.starts_with(".subckt cc_t_inv A Y VDD VSS\n"), "{text}");
        assert_eq!(text.matches(".subckt").count(), 1);
    }

    #[test]
    fn flat_devices_rename_by_instance() {
        let devices = chain().flat_devices();
        let names: Vec<&str> = devices.iter().map(|d| d.name.as_str()).collect();
        assert_eq!(names, ["i0_MN", "i0_MP", "i1_MN", "i1_MP"]);
        assert_eq!((devices[0].gate.as_str(), devices[0].drain.as_str()), ("IN", "n"));
        assert_eq!((devices[2].gate.as_str(), devices[2].drain.as_str()), ("n", "OUT"));
        assert_eq!(devices[1].source, "i0_mid");
        assert_eq!(devices[3].source, "i1_mid");
    }
}
