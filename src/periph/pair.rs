use crate::error::ParamError;
use crate::geom::{bbox, on_grid, um_text, Nm, Place, Rect};
use crate::layout::Layout;
use crate::netlist::{Mos, MosKind};
use crate::prim::{DiffRow, Gate, Junction, Orientation, Side, TapKind, TapStrap};
use crate::sample::li_to_met1;
use crate::tech::{self, Layer};

/// one finger, so the cell stays one row high
pub const MAX_W_NM: Nm = 5000;
pub const MAX_L_NM: Nm = 2000;

/// nsdm.1 between the n row's implant and the ntap's, each 0.125 past its diffusion; this also
/// keeps difftap.9 and difftap.8 (0.52 um) between the n diffusion and the p diffusion
const MIXED_GAP_NM: Nm = tech::NSDM_1.nm + 2 * tech::NSD_5A.nm;

#[derive(Clone, Debug)]
pub struct Device {
    pub name: &'static str,
    pub kind: MosKind,
    pub w_nm: Nm,
    pub l_nm: Nm,
    pub gate: String,
    /// the outer junction, tied to the strap
    pub supply: String,
    /// the inner junction, joined to the other device's
    pub drain: String,
}

pub fn check_size(param: &str, w_nm: Nm, l_nm: Nm) -> Result<(), ParamError> {
    let w_param = format!("{param}_w_nm");
    on_grid(&w_param, w_nm)?;
    if w_nm < tech::DIFFTAP_2.nm {
        return Err(ParamError::new(w_param, format!("{} um", um_text(w_nm)), tech::DIFFTAP_2.text()));
    }
    if w_nm > MAX_W_NM {
        return Err(ParamError::new(w_param, format!("{} um", um_text(w_nm)), format!("one finger of at most {} um", um_text(MAX_W_NM))));
    }
    let l_param = format!("{param}_l_nm");
    on_grid(&l_param, l_nm)?;
    if l_nm < tech::POLY_1A.nm {
        return Err(ParamError::new(l_param, format!("{} um", um_text(l_nm)), tech::POLY_1A.text()));
    }
    if l_nm > MAX_L_NM {
        return Err(ParamError::new(l_param, format!("{} um", um_text(l_nm)), format!("a gate of at most {} um", um_text(MAX_L_NM))));
    }
    Ok(())
}

fn body_of(kind: MosKind) -> &'static str {
    match kind {
        MosKind::Nfet => "VSS",
        MosKind::Pfet => "VDD",
    }
}

fn row(device: &Device, left: bool) -> Result<DiffRow, ParamError> {
    let junctions = if left {
        vec![Junction::contacted(&device.supply), Junction::contacted(&device.drain)]
    } else {
        vec![Junction::contacted(&device.drain), Junction::contacted(&device.supply)]
    };
    let gate = Gate::named(device.name, device.w_nm, device.l_nm, &device.gate, Side::Bottom);
    DiffRow::new(device.kind, vec![gate], junctions, body_of(device.kind), "M")
}

/// The pins a pair draws: the joined drains, the gates (one pin when joined) and the straps.
pub struct Pins {
    pub drain: Rect,
    pub gates: Vec<(String, Rect)>,
    pub rails: Vec<(String, Rect)>,
}

/// Two single-finger devices side by side with their drains facing, joined in li1, their gate
/// contacts below and each supply junction tied up to a strap above. `join_gates` joins the two
/// gate contacts in li1 for an inverter.
pub fn draw(left: &Device, right: &Device, join_gates: bool) -> Result<(Layout, Vec<Mos>, Pins), ParamError> {
    let rows = [row(left, true)?, row(right, false)?];
    let same_kind = left.kind == right.kind;
    let gap = if same_kind { tech::DIFFTAP_3.nm } else { MIXED_GAP_NM };
    let x = [0, rows[0].length_nm() + gap];
    let mut layout = Layout::new();
    for (row, x) in rows.iter().zip(x) {
        layout.place(&row.layout(), Place::at(x, 0), &|n| n.to_string());
    }
    let max_w = rows.iter().map(|r| r.max_w_nm()).max().expect("two rows");
    let extent = |i: usize| (x[i], x[i] + rows[i].length_nm());

    // implants and well
    layout.shapes.retain(|s| s.layer != Layer::Nwell);
    if same_kind {
        layout.shapes.retain(|s| s.layer != Layer::Nsdm && s.layer != Layer::Psdm);
        let implant = if left.kind == MosKind::Pfet { Layer::Psdm } else { Layer::Nsdm };
        layout.add(implant, Rect::new(0, 0, extent(1).1, max_w).grow(tech::NSD_5A.nm));
    }

    // straps above
    let strap_y0 = max_w + tech::DIFFTAP_3.nm;
    let spans: Vec<(MosKind, Nm, Nm)> =
        if same_kind { vec![(left.kind, 0, extent(1).1)] } else { vec![(left.kind, 0, extent(0).1), (right.kind, extent(1).0, extent(1).1)] };
    let mut rails = vec![];
    let mut strap_lis = vec![];
    for (kind, x0, x1) in &spans {
        let tap_kind = if *kind == MosKind::Pfet { TapKind::Ntap } else { TapKind::Ptap };
        let net = body_of(*kind);
        let strap = TapStrap::new(tap_kind, x1 - x0, Orientation::Horizontal, net, "")?;
        let mut strap_layout = strap.layout();
        strap_layout.shapes.retain(|s| s.layer != Layer::Nwell);
        let at = Place::at(*x0, strap_y0);
        strap_lis.push((net, strap_layout.on(Layer::Li).map(|r| at.rect(r)).next().expect("a strap draws li1")));
        layout.place(&strap_layout, at, &|n| n.to_string());
        for (rail, net) in strap.rails() {
            rails.push((net, rail.translate(*x0, strap_y0)));
        }
    }
    for (i, (x0, x1)) in [extent(0), extent(1)].into_iter().enumerate() {
        if rows[i].kind() == MosKind::Pfet {
            let well = Rect::new(x0, 0, x1, strap_y0 + TapStrap::new(TapKind::Ntap, x1 - x0, Orientation::Horizontal, "VDD", "")?.across_nm());
            layout.add(Layer::Nwell, well.grow(tech::DIFFTAP_8.nm));
        }
    }
    let wells: Vec<Rect> = layout.on(Layer::Nwell).copied().collect();
    layout.shapes.retain(|s| s.layer != Layer::Nwell);
    if let Some(well) = bbox(wells.iter()) {
        layout.add(Layer::Nwell, well);
    }

    // supplies up to the straps
    for (i, device) in [left, right].into_iter().enumerate() {
        let supply_j = if i == 0 { 0 } else { 1 };
        let licons = rows[i].junction_licons(supply_j);
        let top = licons.last().expect("contacted").translate(x[i], 0);
        let (net, strap_li) = strap_lis.iter().find(|(n, _)| *n == body_of(device.kind)).expect("a strap per body");
        assert_eq!(device.supply, *net, "a supply junction ties to its own strap");
        layout.add_net(Layer::Li, Rect::new(top.x0, top.y0, top.x1, strap_li.y1), net);
        let reach = Rect::new(top.x0.min(strap_li.x0), strap_li.y0, top.x1.max(strap_li.x1), strap_li.y1);
        layout.add_net(Layer::Li, reach, net);
    }

    // drains joined
    let inner = [rows[0].junction_li(1).expect("contacted").translate(x[0], 0), rows[1].junction_li(0).expect("contacted").translate(x[1], 0)];
    let narrow = if rows[0].max_w_nm() <= rows[1].max_w_nm() { inner[0] } else { inner[1] };
    let bar = Rect::new(inner[0].x0, narrow.y0, inner[1].x1, narrow.y1);
    layout.add_net(Layer::Li, bar, &left.drain);
    let drain = li_to_met1(&mut layout, &bar, &left.drain);

    // gates
    let gate_lis = [rows[0].gate_li(0).translate(x[0], 0), rows[1].gate_li(0).translate(x[1], 0)];
    let mut gates = vec![];
    if join_gates {
        let block = Rect::new(gate_lis[0].x0, gate_lis[0].y0.min(gate_lis[1].y0), gate_lis[1].x1, gate_lis[0].y1.max(gate_lis[1].y1));
        layout.add_net(Layer::Li, block, &left.gate);
        gates.push((left.gate.clone(), li_to_met1(&mut layout, &block, &left.gate)));
    } else {
        for (li, device) in gate_lis.iter().zip([left, right]) {
            gates.push((device.gate.clone(), li_to_met1(&mut layout, li, &device.gate)));
        }
    }

    let devices = [rows[0].devices(), rows[1].devices()].concat();
    Ok((layout, devices, Pins { drain, gates, rails }))
}
