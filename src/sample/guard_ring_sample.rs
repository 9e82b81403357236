use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::Nm;
use crate::layout::Layout;
use crate::netlist::{MosKind, Subckt};
use crate::prim::{DiffRow, GuardRing, RingKind};
use crate::tech::Layer;

use super::DiffRowSample;

/// A guard ring round a row of nfets whose body the ptap ring ties. The device pins stay inside
/// the ring on met1, so that the ring stays closed on every layer.
#[derive(Clone, Debug)]
pub struct GuardRingSample {
    name: String,
    kind: RingKind,
    width_nm: Nm,
    row: DiffRowSample,
}

impl GuardRingSample {
    /// `gates` as (w_nm, l_nm), every junction contacted
    pub fn new(name: &str, kind: RingKind, width_nm: Nm, gates: &[(Nm, Nm)]) -> Self {
        let row = DiffRowSample::new(name, MosKind::Nfet, gates, &vec![true; gates.len() + 1]);
        GuardRingSample { name: name.to_string(), kind, width_nm, row }
    }

    fn inside(&self) -> Result<(DiffRow, Layout, Vec<String>), ParamError> {
        self.row.pinned()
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
