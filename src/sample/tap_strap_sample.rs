use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::Nm;
use crate::layout::Layout;
use crate::netlist::{MosKind, Subckt};
use crate::prim::{DiffRow, Gate, Junction, Orientation, Side, TapKind, TapStrap};
use crate::tech::{self, Layer};

use super::{li_to_met1, strap_below};

/// A strap under the smallest device whose body it ties, since LVS judges no cell without a device.
#[derive(Clone, Debug)]
pub struct TapStrapSample {
    name: String,
    kind: TapKind,
    length_nm: Nm,
}

impl TapStrapSample {
    pub fn new(name: &str, kind: TapKind, length_nm: Nm) -> Self {
        TapStrapSample { name: name.to_string(), kind, length_nm }
    }
}

impl Component for TapStrapSample {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/sample/tap_strap_sample.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let (mos, body) = match self.kind {
            TapKind::Ptap => (MosKind::Nfet, "VSS"),
            TapKind::Ntap => (MosKind::Pfet, "VDD"),
            TapKind::Both => {
                return Err(ParamError::new("kind", "Both", "a strap sample ties one device's body: Ptap or Ntap"))
            }
        };
        let strap = TapStrap::new(self.kind, self.length_nm, Orientation::Horizontal, body, "")?;
        let row = DiffRow::new(
            mos,
            vec![Gate::new(tech::DIFFTAP_2.nm, tech::POLY_1A.nm, "G", Side::Top)],
            vec![Junction::contacted("S"), Junction::contacted("D")],
            body,
            "M",
        )?;

        // device over the strap's middle
        let mut layout = Layout::new();
        let x0 = crate::geom::floor_grid((self.length_nm - row.length_nm()) / 2);
        let row_at = crate::geom::Place::at(x0, 0);
        layout.place(&row.layout(), row_at, &|n| n.to_string());
        for (j, net) in ["S", "D"].iter().enumerate() {
            let li = row_at.rect(&row.junction_li(j).expect("both junctions are contacted"));
            let pad = li_to_met1(&mut layout, &li, net);
            layout.pin(net, Layer::Met1, pad);
        }
        let pad = li_to_met1(&mut layout, &row_at.rect(&row.gate_li(0)), "G");
        layout.pin("G", Layer::Met1, pad);

        // strap below
        let above = layout.clone();
        for (rail, net) in strap_below(&mut layout, &above, &strap, 0) {
            layout.pin(&net, Layer::Met1, rail);
        }

        let mut netlist = Subckt::new(self.name.clone(), &["S", "D", "G", body]);
        netlist.devices = row.devices();
        Ok(View { netlist, layout: layout.finish() })
    }
}
