use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::Nm;
use crate::layout::Layout;
use crate::netlist::{MosKind, Subckt};
use crate::prim::guard_ring::PTAP_NET;
use crate::prim::{DiffRow, Gate, GuardRing, Junction, RingKind, Side};
use crate::tech::Layer;

use super::li_to_met1;

/// A guard ring round a row of nfets whose body the ptap ring ties. The device pins stay inside
/// the ring on met1, so that the ring stays closed on every layer.
#[derive(Clone, Debug)]
pub struct GuardRingSample {
    name: String,
    kind: RingKind,
    width_nm: Nm,
    /// (w_nm, l_nm) per gate
    gates: Vec<(Nm, Nm)>,
}

impl GuardRingSample {
    pub fn new(name: &str, kind: RingKind, width_nm: Nm, gates: &[(Nm, Nm)]) -> Self {
        GuardRingSample { name: name.to_string(), kind, width_nm, gates: gates.to_vec() }
    }

    /// junction nets, then gate nets
    fn nets(&self) -> (Vec<String>, Vec<String>) {
        if self.gates.len() == 1 {
            return (vec!["S".into(), "D".into()], vec!["G".into()]);
        }
        let junction_nets = (0..=self.gates.len()).map(|i| format!("J{i}")).collect();
        let gate_nets = (0..self.gates.len()).map(|i| format!("G{i}")).collect();
        (junction_nets, gate_nets)
    }

    fn row(&self) -> Result<DiffRow, ParamError> {
        let (junction_nets, gate_nets) = self.nets();
        let gates = self
            .gates
            .iter()
            .enumerate()
            .map(|(i, (w, l))| Gate::new(*w, *l, &gate_nets[i], if i % 2 == 0 { Side::Top } else { Side::Bottom }))
            .collect();
        let junctions = junction_nets.iter().map(|n| Junction::contacted(n)).collect();
        DiffRow::new(MosKind::Nfet, gates, junctions, PTAP_NET, "M")
    }

    /// the row with its device pins, and the ports they carry
    fn inside(&self) -> Result<(DiffRow, Layout, Vec<String>), ParamError> {
        let row = self.row()?;
        let (junction_nets, gate_nets) = self.nets();
        let mut layout = Layout::new();
        layout.place(&row.layout(), Default::default(), &|n| n.to_string());
        let mut ports: Vec<String> = vec![];
        for (j, net) in junction_nets.iter().enumerate() {
            let li = row.junction_li(j).expect("every junction is contacted");
            let pad = li_to_met1(&mut layout, &li, net);
            layout.pin(net, Layer::Met1, pad);
            ports.push(net.clone());
        }
        for (i, net) in gate_nets.iter().enumerate() {
            let pad = li_to_met1(&mut layout, &row.gate_li(i), net);
            layout.pin(net, Layer::Met1, pad);
            ports.push(net.clone());
        }
        Ok((row, layout, ports))
    }

    fn ring_round(&self, inside: &Layout) -> Result<GuardRing, ParamError> {
        GuardRing::new(inside.bbox().expect("a row draws shapes"), self.kind, self.width_nm)
    }

    /// in the cell's coordinates before `Layout::finish` moves them to the origin
    pub fn guard(&self) -> Result<GuardRing, ParamError> {
        self.ring_round(&self.inside()?.1)
    }
}

impl Component for GuardRingSample {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/sample/guard_ring_sample.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let (row, mut layout, mut ports) = self.inside()?;

        // ring round all of it
        let guard = self.ring_round(&layout)?;
        layout.place(&guard.layout(), Default::default(), &|n| n.to_string());
        for ring in guard.rings() {
            let [bottom, ..] = ring.met1();
            layout.pin(ring.net, Layer::Met1, bottom);
            ports.push(ring.net.to_string());
        }

        let port_refs: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
        let mut netlist = Subckt::new(self.name.clone(), &port_refs);
        netlist.devices = row.devices();
        Ok(View { netlist, layout: layout.finish() })
    }
}
