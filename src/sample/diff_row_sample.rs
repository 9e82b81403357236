use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::Nm;
use crate::layout::Layout;
use crate::netlist::{MosKind, Subckt};
use crate::prim::{DiffRow, Gate, Junction, Side};
use crate::tech::Layer;

use super::{body_strap, li_to_met1, strap_below};

/// A DiffRow beside its body tap, with every contacted junction, gate and the body on a met1 pin.
#[derive(Clone, Debug)]
pub struct DiffRowSample {
    name: String,
    kind: MosKind,
    /// (w_nm, l_nm) per gate
    gates: Vec<(Nm, Nm)>,
    contacted: Vec<bool>,
}

impl DiffRowSample {
    pub fn new(name: &str, kind: MosKind, gates: &[(Nm, Nm)], contacted: &[bool]) -> Self {
        DiffRowSample { name: name.to_string(), kind, gates: gates.to_vec(), contacted: contacted.to_vec() }
    }

    fn body(&self) -> &'static str {
        match self.kind {
            MosKind::Nfet => "VSS",
            MosKind::Pfet => "VDD",
        }
    }

    /// junction nets, then gate nets
    fn nets(&self) -> (Vec<String>, Vec<String>) {
        if self.gates.len() == 1 {
            return (vec!["S".into(), "D".into()], vec!["G".into()]);
        }
        let junction_nets =
            (0..self.contacted.len()).map(|i| if self.contacted[i] { format!("J{i}") } else { format!("n{i}") }).collect();
        let gate_nets = (0..self.gates.len()).map(|i| format!("G{i}")).collect();
        (junction_nets, gate_nets)
    }

    pub fn row(&self) -> Result<DiffRow, ParamError> {
        let (junction_nets, gate_nets) = self.nets();
        let gates = self
            .gates
            .iter()
            .enumerate()
            .map(|(i, (w, l))| Gate::new(*w, *l, &gate_nets[i], if i % 2 == 0 { Side::Top } else { Side::Bottom }))
            .collect();
        let junctions = junction_nets
            .iter()
            .zip(&self.contacted)
            .map(|(n, c)| if *c { Junction::contacted(n) } else { Junction::bare(n) })
            .collect();
        DiffRow::new(self.kind, gates, junctions, self.body(), "M")
    }
}

impl DiffRowSample {
    /// the row with a met1 pin on every contacted junction and gate, and the ports they carry
    pub(crate) fn pinned(&self) -> Result<(DiffRow, Layout, Vec<String>), ParamError> {
        let row = self.row()?;
        let (junction_nets, gate_nets) = self.nets();
        let mut layout = Layout::new();
        layout.place(&row.layout(), Default::default(), &|n| n.to_string());
        let mut ports: Vec<String> = vec![];
        for (j, net) in junction_nets.iter().enumerate() {
            if let Some(li) = row.junction_li(j) {
                let pad = li_to_met1(&mut layout, &li, net);
                layout.pin(net, Layer::Met1, pad);
                ports.push(net.clone());
            }
        }
        for (i, net) in gate_nets.iter().enumerate() {
            let pad = li_to_met1(&mut layout, &row.gate_li(i), net);
            layout.pin(net, Layer::Met1, pad);
            ports.push(net.clone());
        }
        Ok((row, layout, ports))
    }
}

impl Component for DiffRowSample {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/sample/diff_row_sample.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let (row, mut layout, mut ports) = self.pinned()?;

        // body strap
        let strap = body_strap(&row, row.length_nm().max(crate::prim::tap_strap::MIN_LENGTH_NM), self.body())?;
        let with_pads = layout.clone();
        for (rail, net) in strap_below(&mut layout, &with_pads, &strap, 0) {
            layout.pin(&net, Layer::Met1, rail);
        }
        ports.push(self.body().to_string());

        let port_refs: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
        let mut netlist = Subckt::new(self.name.clone(), &port_refs);
        netlist.devices = row.devices();
        Ok(View { netlist, layout: layout.finish() })
    }
}
