mod diff_row_sample;
mod dummy_edge_sample;
mod guard_ring_sample;
mod logic_row_sample;
mod tap_strap_sample;
mod wl_driver_sample;
mod write_driver_sample;

pub use diff_row_sample::DiffRowSample;
pub use dummy_edge_sample::DummyEdgeSample;
pub use guard_ring_sample::GuardRingSample;
pub use logic_row_sample::LogicRowSample;
pub use tap_strap_sample::TapStrapSample;
pub use wl_driver_sample::WlDriverSample;
pub use write_driver_sample::WriteDriverSample;

use crate::geom::{Nm, Rect};
use crate::layout::Layout;
use crate::prim::{DiffRow, Orientation, TapKind, TapStrap};
use crate::tech::{self, Layer};

/// An mcon in the middle of the strip and a met1 pad over it. Returns the pad.
pub(crate) fn li_to_met1(layout: &mut Layout, li: &Rect, net: &str) -> Rect {
    let centre = li.centre();
    let mcon = Rect::centred(centre.x, centre.y, tech::CT_1.nm, tech::CT_1.nm);
    layout.add_net(Layer::Mcon, mcon, net);
    // m1.4 across the strip, and along it long enough for m1.6 (0.23 x 0.37 = 0.0851 um2)
    let (across, along) = (tech::CT_1.nm + 2 * tech::M1_4.nm, 370);
    let pad = if li.height() >= li.width() {
        Rect::centred(centre.x, centre.y, across, along)
    } else {
        Rect::centred(centre.x, centre.y, along, across)
    };
    layout.add_net(Layer::Met1, pad, net);
    pad
}

/// Places `strap` under everything `row_layout` draws, and one n-well over a pfet row and its
/// ntap. Returns the strap's rails with their nets.
pub(crate) fn strap_below(layout: &mut Layout, row_layout: &Layout, strap: &TapStrap, x0: Nm) -> Vec<(Rect, String)> {
    let low = row_layout
        .bbox_of(&[Layer::Diff, Layer::Poly, Layer::Li, Layer::Met1, Layer::Npc, Layer::Licon])
        .expect("a row draws shapes")
        .y0;
    // difftap.3 (0.27) keeps the row's and the strap's 0.125 implant overhangs apart, and shapes
    // below the diffusion get 0.2 um more.
    let top = (-tech::DIFFTAP_3.nm).min(low - 200);
    let dy = top - strap.across_nm();
    let strap_layout = strap.layout();
    layout.place(&strap_layout, crate::geom::Place::at(x0, dy), &|n| n.to_string());
    let rails: Vec<(Rect, String)> = strap.rails().into_iter().map(|(rail, net)| (rail.translate(x0, dy), net)).collect();

    // one n-well for both
    let wells: Vec<Rect> = layout.on(Layer::Nwell).copied().collect();
    if let Some(well) = crate::geom::bbox(wells.iter()) {
        layout.add(Layer::Nwell, well);
    }
    rails
}

pub(crate) fn body_strap(row: &DiffRow, length_nm: Nm, body: &str) -> Result<TapStrap, crate::error::ParamError> {
    let kind = match row.kind() {
        crate::netlist::MosKind::Nfet => TapKind::Ptap,
        crate::netlist::MosKind::Pfet => TapKind::Ntap,
    };
    TapStrap::new(kind, length_nm, Orientation::Horizontal, body, "")
}
