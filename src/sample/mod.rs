//! Sample cells: each primitive signed off alone at two or more sizes, beside the smallest device
//! it serves (design review R1: the analog LVS judges no cell without a device).

mod diff_row_sample;
mod tap_strap_sample;

pub use diff_row_sample::DiffRowSample;
pub use tap_strap_sample::TapStrapSample;

use crate::geom::{Nm, Rect};
use crate::layout::Layout;
use crate::prim::{DiffRow, Orientation, TapKind, TapStrap};
use crate::tech::{self, Layer};

/// An mcon in the middle of a li1 strip and a met1 pad over it, long along the strip so that
/// m1.5 and m1.6 hold. Returns the met1 pad.
pub(crate) fn li_to_met1(lay: &mut Layout, li: &Rect, net: &str) -> Rect {
    let c = li.centre();
    let mcon = Rect::centred(c.x, c.y, tech::CT_1.nm, tech::CT_1.nm);
    lay.add_net(Layer::Mcon, mcon, net);
    // m1.4 across the strip, and along it long enough for m1.6 (0.23 x 0.37 = 0.0851 um2).
    let (across, along) = (tech::CT_1.nm + 2 * tech::M1_4.nm, 370);
    let pad = if li.height() >= li.width() {
        Rect::centred(c.x, c.y, across, along)
    } else {
        Rect::centred(c.x, c.y, along, across)
    };
    lay.add_net(Layer::Met1, pad, net);
    pad
}

/// Places `strap` below everything `row_lay` draws (diffusion, poly, li1, met1, npc), far
/// enough for difftap.3, li.3, m1.2 and the implants to meet edge to edge, and draws one
/// n-well over a pfet row and its ntap. Returns the strap's rails with their nets.
pub(crate) fn strap_below(lay: &mut Layout, row_lay: &Layout, strap: &TapStrap, x0: Nm) -> Vec<(Rect, String)> {
    let low = row_lay
        .bbox_of(&[Layer::Diff, Layer::Poly, Layer::Li, Layer::Met1, Layer::Npc, Layer::Licon])
        .expect("a row draws shapes")
        .y0;
    // The row's implant reaches 0.125 below y = 0 and the strap's 0.125 above its top:
    // difftap.3 (0.27) keeps them apart; shapes below the diffusion get 0.2 um more.
    let top = (-tech::DIFFTAP_3.nm).min(low - 200);
    let dy = top - strap.across_nm();
    let s = strap.layout();
    lay.place(&s, crate::geom::Place::at(x0, dy), &|n| n.to_string());
    let rails: Vec<(Rect, String)> = strap.rails().into_iter().map(|(r, n)| (r.translate(x0, dy), n)).collect();
    // One well over the pfet row and its ntap strap: the union of both wells' boxes.
    let wells: Vec<Rect> = lay.on(Layer::Nwell).copied().collect();
    if let Some(w) = crate::geom::bbox(wells.iter()) {
        lay.add(Layer::Nwell, w);
    }
    rails
}

/// A horizontal strap of the kind that ties `row`'s body.
pub(crate) fn body_strap(row: &DiffRow, length_nm: Nm, body: &str) -> Result<TapStrap, crate::error::ParamError> {
    let kind = match row.kind() {
        crate::netlist::MosKind::Nfet => TapKind::Ptap,
        crate::netlist::MosKind::Pfet => TapKind::Ntap,
    };
    TapStrap::new(kind, length_nm, Orientation::Horizontal, body, "")
}
