use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::{Nm, Place, Rect};
use crate::layout::Layout;
use crate::netlist::{MosKind, Subckt};
use crate::prim::{DiffRow, DummyEdge, Gate, Junction, Side};
use crate::tech::{self, Layer};

use super::{body_strap, li_to_met1, strap_below};

/// A DummyEdge beside one minimum transistor of its kind, over their body tap. The transistor is
/// there because LVS judges no cell without a device and drops shorted dummies.
#[derive(Clone, Debug)]
pub struct DummyEdgeSample {
    name: String,
    kind: MosKind,
    count: usize,
    width_nm: Nm,
    length_nm: Nm,
}

impl DummyEdgeSample {
    pub fn new(name: &str, kind: MosKind, count: usize, width_nm: Nm, length_nm: Nm) -> Self {
        DummyEdgeSample { name: name.to_string(), kind, count, width_nm, length_nm }
    }
}

impl Component for DummyEdgeSample {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/sample/dummy_edge_sample.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let dummy = DummyEdge::new(self.kind, self.count, self.width_nm, self.length_nm)?;
        let rail = dummy.rail();
        let device = DiffRow::new(
            self.kind,
            vec![Gate::new(tech::DIFFTAP_2.nm, tech::POLY_1A.nm, "G", Side::Top)],
            vec![Junction::contacted("S"), Junction::contacted("D")],
            rail,
            "M",
        )?;
        let same = |n: &str| n.to_string();

        // dummies, then the device difftap.3 to their right
        let mut layout = Layout::new();
        layout.place(&dummy.layout(), Place::default(), &same);
        let device_at = Place::at(dummy.length_nm() + tech::DIFFTAP_3.nm, 0);
        layout.place(&device.layout(), device_at, &same);
        for (j, net) in ["S", "D"].iter().enumerate() {
            let li = device_at.rect(&device.junction_li(j).expect("both junctions are contacted"));
            let pad = li_to_met1(&mut layout, &li, net);
            layout.pin(net, Layer::Met1, pad);
        }
        let pad = li_to_met1(&mut layout, &device_at.rect(&device.gate_li(0)), "G");
        layout.pin("G", Layer::Met1, pad);

        // The two rows' implants stand 0.02 um apart across difftap.3, under nsdm.1, so one
        // shape spans both.
        let implant = match self.kind {
            MosKind::Nfet => Layer::Nsdm,
            MosKind::Pfet => Layer::Psdm,
        };
        let right = device_at.dx + device.length_nm();
        let top = dummy.row().max_w_nm().max(device.max_w_nm());
        layout.add(implant, Rect::new(0, 0, right, top).grow(tech::NSD_5A.nm));

        // body strap
        let strap = body_strap(&device, right, rail)?;
        let above = layout.clone();
        let strap_rails = strap_below(&mut layout, &above, &strap, 0);
        for (strap_rail, net) in &strap_rails {
            layout.pin(net, Layer::Met1, *strap_rail);
        }

        // dummy rail down to the strap
        let strap_rail = strap_rails[0].0;
        let lowest = *dummy.rails().last().expect("at least one rail");
        layout.add_net(Layer::Met1, Rect::new(lowest.x0, strap_rail.y1, lowest.x1, lowest.y1), rail);

        let mut netlist = Subckt::new(self.name.clone(), &["S", "D", "G", rail]);
        netlist.devices = [device.devices(), dummy.devices()].concat();
        Ok(View { netlist, layout: layout.finish() })
    }
}
