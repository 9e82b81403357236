//! `cc_bit8t`: the decoupled-read 8T cell (the reference's 8T: a 6T core written through WWL and
//! WBL/WBLB, and a two-transistor read stack on RWL/RBL), drawn from three DiffRows.
//!
//! Floorplan, bottom to top:
//! - a ptap strap under the VSS rail (met1);
//! - the n-strip WBL|PG1|Q|PD1|VSS|PD2|QB|PG2|WBLB;
//! - the gap: PG1 and PG2 poly contacts set outward (WWL on met1), QB's contact on the PD1/PU1
//!   line with a li1 bar to the QB column, RA's contact (RWL on met1);
//! - the n-well with the p-strip Q|PU1|VDD|PU2|QB (PU1 over PD1, PU2 over PD2 on shared poly),
//!   and beside it, outside the well, the read stack VSS|RD|m|RA|RBL;
//! - Q's contact on the PD2/PU2 line above the p-strip, with a li1 bar from the Q column; the
//!   same poly turns right to become RD's gate; the ntap strap under the VDD rail.
//! Q and QB cross over on li1 and poly: the Q bar runs over the PD1/PU1 line, the QB bar over
//! the PD2/PU2 line. WBL, WBLB and RBL run vertically on met2.
//!
//! Ports in order: WWL RWL WBL WBLB RBL VDD VSS. Q and QB are labelled on met1 inside the cell.

use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::{floor_grid, um_text, Nm, Place, Rect};
use crate::layout::Layout;
use crate::netlist::{MosKind, Subckt};
use crate::prim::{DiffRow, Gate, Junction, Orientation, Side, TapKind, TapStrap};
use crate::tech::{self, Layer};

use super::sizing::Sizes;

pub const PORTS: [&str; 7] = ["WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VSS"];

/// The longest gate the cell's poly pads are drawn around (a pad is 0.27 um wide).
const MAX_L_NM: Nm = tech::LICON_1.nm + 2 * tech::LICON_8.nm;

#[derive(Clone, Debug)]
pub struct Bit8t {
    name: String,
    /// The sizes; None sizes the cell at build time from the committed device table.
    sizes: Option<Sizes>,
}

/// A poly licon with its pad (licon.8 across, licon.8a along y) and npc (licon.9).
fn poly_contact(lay: &mut Layout, licon: Rect, net: &str) -> Rect {
    let pad = licon.grow_xy(tech::LICON_8.nm, tech::LICON_8A.nm);
    lay.add_net(Layer::Poly, pad, net);
    lay.add_net(Layer::Licon, licon, net);
    lay.add(Layer::Npc, licon.grow(tech::LICON_9.nm));
    pad
}

/// li1 over a licon, 0.085 beyond it above and below (li.5 with 5 nm to spare).
fn li_bump(lay: &mut Layout, licon: Rect, net: &str) -> Rect {
    let li = licon.grow_xy(0, 85);
    lay.add_net(Layer::Li, li, net);
    li
}

/// A junction's contact brought to met2: mcon on its li1, a met1 pad holding the mcon and a via,
/// a met2 pad over the via. Returns the via's centre x.
fn junction_to_met2(lay: &mut Layout, licon: Rect, net: &str) -> Nm {
    lay.add_net(Layer::Mcon, licon, net);
    let c = licon.centre();
    let via = Rect::centred(c.x, c.y, tech::VIA_1A.nm, tech::VIA_1A.nm);
    lay.add_net(Layer::Via, via, net);
    // via.4a across, via.5a along; the pad also holds the mcon (m1.4, m1.5).
    let pad = via.grow_xy(tech::VIA_4A.nm, tech::VIA_5A.nm);
    lay.add_net(Layer::Met1, pad, net);
    lay.add_net(Layer::Met2, via.grow_xy(tech::M2_4.nm, tech::M2_5.nm), net);
    c.x
}

impl Bit8t {
    pub fn new(name: &str, sizes: Sizes) -> Result<Bit8t, ParamError> {
        for (p, w) in [
            ("pd_w_nm", sizes.pd_w_nm),
            ("pu_w_nm", sizes.pu_w_nm),
            ("pg_w_nm", sizes.pg_w_nm),
            ("rd_w_nm", sizes.rd_w_nm),
            ("ra_w_nm", sizes.ra_w_nm),
        ] {
            crate::geom::on_grid(p, w)?;
            if w < tech::DIFFTAP_2.nm {
                return Err(ParamError::new(p, format!("{} um", um_text(w)), tech::DIFFTAP_2.text()));
            }
        }
        crate::geom::on_grid("l_nm", sizes.l_nm)?;
        if sizes.l_nm < tech::POLY_1A.nm {
            return Err(ParamError::new("l_nm", format!("{} um", um_text(sizes.l_nm)), tech::POLY_1A.text()));
        }
        if sizes.l_nm > MAX_L_NM {
            return Err(ParamError::new(
                "l_nm",
                format!("{} um", um_text(sizes.l_nm)),
                format!("the cell's poly pads are drawn round gates of at most {} um", um_text(MAX_L_NM)),
            ));
        }
        Ok(Bit8t { name: name.to_string(), sizes: Some(sizes) })
    }

    /// The cell at the sizes the sizing routine chooses from the committed device table and the
    /// design inputs (`SizingInputs::design`).
    pub fn designed(name: &str) -> Bit8t {
        Bit8t { name: name.to_string(), sizes: None }
    }

    /// The sizes the cell is drawn at.
    pub fn sizes(&self) -> Result<Sizes, ParamError> {
        match &self.sizes {
            Some(s) => Ok(s.clone()),
            None => {
                let table = super::DeviceTable::committed()?;
                let s = super::size_cell(&table, &super::SizingInputs::design())?.sizes;
                // The routine's sizes pass the same checks as given ones.
                Ok(Bit8t::new(&self.name, s)?.sizes.expect("given"))
            }
        }
    }

    fn rows(&self) -> Result<(DiffRow, DiffRow, DiffRow), ParamError> {
        let s = &self.sizes()?;
        let l = s.l_nm;
        // The VSS and VDD junctions are wide enough for QB's poly contact between the gate lines:
        // from the PD1 line's right edge, back over the line (l) and licon.11 to Q's licon, then
        // li.3, the licon, licon.8 and poly.2 to the PD2/PU2 line.
        let mid_nm = tech::LI_3.nm + tech::LICON_1.nm + tech::LICON_8.nm + tech::POLY_2.nm - tech::LICON_11.nm - l;
        let n = DiffRow::new(
            MosKind::Nfet,
            vec![
                Gate::named("PG1", s.pg_w_nm, l, "WWL", Side::None),
                Gate::named("PD1", s.pd_w_nm, l, "QB", Side::None),
                Gate::named("PD2", s.pd_w_nm, l, "Q", Side::None),
                Gate::named("PG2", s.pg_w_nm, l, "WWL", Side::None),
            ],
            vec![
                Junction::contacted("WBL"),
                Junction::contacted("Q"),
                Junction::contacted_wide("VSS", mid_nm),
                Junction::contacted("QB"),
                Junction::contacted("WBLB"),
            ],
            "VSS",
            "M",
        )?;
        let p = DiffRow::new(
            MosKind::Pfet,
            vec![Gate::named("PU1", s.pu_w_nm, l, "QB", Side::None), Gate::named("PU2", s.pu_w_nm, l, "Q", Side::None)],
            vec![Junction::contacted("Q"), Junction::contacted_wide("VDD", mid_nm), Junction::contacted("QB")],
            "VDD",
            "M",
        )?;
        let r = DiffRow::new(
            MosKind::Nfet,
            vec![Gate::named("RD", s.rd_w_nm, l, "Q", Side::None), Gate::named("RA", s.ra_w_nm, l, "RWL", Side::None)],
            vec![Junction::contacted("VSS"), Junction::bare("m"), Junction::contacted("RBL")],
            "VSS",
            "M",
        )?;
        Ok((n, p, r))
    }
}

impl Component for Bit8t {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/bitcell/bit8t.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let (n, p, r) = self.rows()?;
        let mut lay = Layout::new();
        let same = |s: &str| s.to_string();

        // ---- x anchors, all from the n-strip at x = 0
        let (pg1_x0, pg1_x1) = n.gate_x(0);
        let (ll_x0, ll_x1) = n.gate_x(1); // PD1/PU1 line: net QB
        let (rl_x0, rl_x1) = n.gate_x(2); // PD2/PU2 line: net Q
        let (pg2_x0, pg2_x1) = n.gate_x(3);
        let q_licon = n.junction_licons(1)[0];
        let qb_licon = n.junction_licons(3)[0];
        let px = ll_x0 - p.gate_x(0).0;
        assert_eq!(px + p.gate_x(1).0, rl_x0, "PU2 stands over PD2");
        let p_diff_x1 = px + p.length_nm();
        let well_x0 = px - tech::DIFFTAP_8.nm;
        let well_x1 = p_diff_x1 + tech::DIFFTAP_8.nm;
        // The read stack stands difftap.9 clear of the n-well, and its VSS li1 column (licon.5c
        // plus its licon in from the stack's left end) keeps li.3 from WBLB's li1.
        let wblb_licon = n.junction_licons(4)[0];
        let rx = (well_x1 + tech::DIFFTAP_9.nm).max(wblb_licon.x1 + tech::LI_3.nm - tech::LICON_5C.nm);
        let cell_x1 = rx + r.length_nm();

        // ---- y anchors
        let nt = n.max_w_nm();
        // Gap pads: li.3 above the junction li1 (which reaches 0.045 over the diffusion).
        let gap_licon_y0 = nt + 215;
        let gap_licon = |x0: Nm| Rect::new(x0, gap_licon_y0, x0 + tech::LICON_1.nm, gap_licon_y0 + tech::LICON_1.nm);
        // Horizontal met1 (rails and word lines) runs to the cell's outline, the implants'
        // nsd.5a beyond the diffusion, so that abutting cells join.
        let (edge_x0, edge_x1) = (-tech::NSD_5A.nm, cell_x1 + tech::NSD_5A.nm);
        let wwl = Rect::new(edge_x0, gap_licon_y0 - tech::M1_4.nm, edge_x1, gap_licon_y0 + tech::LICON_1.nm + tech::M1_4.nm);
        let rwl = Rect::new(edge_x0, wwl.y1 + tech::M1_2.nm, edge_x1, wwl.y1 + tech::M1_2.nm + wwl.height());
        let ra_licon_y0 = rwl.y0 + tech::M1_4.nm;
        // The p-strip keeps licon.9 + psdm.5a from the gap's poly licons.
        // It also stands high enough that the met1 over its Q, QB and VDD mcons (which sit li.3
        // under Q's poly licon, licon.9 + psdm.5a over the p-strip) keeps m1.2 from RWL.
        let label_m1_below = tech::LICON_9_PSDM_5A.nm - tech::LI_3.nm - tech::CT_1.nm - tech::M1_4.nm;
        let pb = (gap_licon_y0 + tech::LICON_1.nm + tech::LICON_9_PSDM_5A.nm)
            .max(nt + tech::DIFFTAP_9.nm + tech::DIFFTAP_8.nm)
            .max(rwl.y1 + tech::M1_2.nm - label_m1_below - p.max_w_nm());
        // The read stack sits over RA's contact by li.3 from its bump to the junction li1.
        let rb = ra_licon_y0 + tech::LICON_1.nm + 215;
        let pt = pb + p.max_w_nm();
        let rt = rb + r.max_w_nm();

        // ---- the three rows
        lay.place(&n.layout(), Place::at(0, 0), &same);
        lay.place(&p.layout(), Place::at(px, pb), &same);
        lay.place(&r.layout(), Place::at(rx, rb), &same);
        // One n-well for the p-strip and the ntap, drawn below; the rows' own wells go.
        lay.shapes.retain(|s| s.layer != Layer::Nwell);

        // ---- poly: the shared PD/PU lines, bridged across the gap
        lay.add_net(Layer::Poly, Rect::new(ll_x0, nt, ll_x1, pb), "QB");
        lay.add_net(Layer::Poly, Rect::new(rl_x0, nt, rl_x1, pb), "Q");

        // ---- the gap: PG contacts set outward, li.3 from the Q and QB columns
        let pg1_licon = gap_licon(q_licon.x0 - tech::LI_3.nm - tech::LICON_1.nm);
        let pg2_licon = gap_licon(qb_licon.x1 + tech::LI_3.nm);
        for (licon, (gx0, gx1)) in [(pg1_licon, (pg1_x0, pg1_x1)), (pg2_licon, (pg2_x0, pg2_x1))] {
            let pad = poly_contact(&mut lay, licon, "WWL");
            // The line runs the pad's full height: a shorter overlap leaves a diagonal neck
            // under poly.1a between the pad's and the line's inner corners.
            lay.add_net(Layer::Poly, Rect::new(gx0, nt, gx1, pad.y1), "WWL");
            li_bump(&mut lay, licon, "WWL");
            lay.add_net(Layer::Mcon, licon, "WWL");
        }
        lay.pin("WWL", Layer::Met1, wwl);
        // QB's contact on the PD1/PU1 line, li.3 right of the Q column, and its bar to QB.
        let qb_pad_licon = gap_licon(q_licon.x1 + tech::LI_3.nm);
        let qb_pad = poly_contact(&mut lay, qb_pad_licon, "QB");
        assert!(qb_pad.x1 + tech::POLY_2.nm <= rl_x0, "QB's pad keeps poly.2 from the PD2 line");
        li_bump(&mut lay, qb_pad_licon, "QB");
        lay.add_net(Layer::Li, Rect::new(qb_pad_licon.x0, qb_pad_licon.y0, qb_licon.x1, qb_pad_licon.y1), "QB");

        // ---- Q's contact above the p-strip on the PD2/PU2 line, and the Q bar
        let rl_cx = rl_x0 + floor_grid((rl_x1 - rl_x0) / 2);
        let q_pad_licon_y0 = pt + tech::LICON_9_PSDM_5A.nm;
        let q_pad_licon = Rect::new(rl_cx - 85, q_pad_licon_y0, rl_cx + 85, q_pad_licon_y0 + tech::LICON_1.nm);
        let q_pad = poly_contact(&mut lay, q_pad_licon, "Q");
        lay.add_net(Layer::Poly, Rect::new(rl_x0, pt, rl_x1, q_pad.y0 + tech::LICON_8A.nm), "Q");
        let q_bar = Rect::new(q_licon.x0, q_pad_licon.y0, q_pad_licon.x1 + 85, q_pad_licon.y1);
        lay.add_net(Layer::Li, q_bar, "Q");
        // The same poly turns right, poly.4 over the read stack, and becomes RD's gate.
        let (rd_x0, rd_x1) = r.gate_x(0);
        let turn_y0 = (rt + tech::POLY_4.nm).max(q_pad.y0);
        let turn = Rect::new(rl_x0, turn_y0, rx + rd_x1, turn_y0 + tech::POLY_1A.nm);
        lay.add_net(Layer::Poly, turn, "Q");
        lay.add_net(Layer::Poly, Rect::new(rl_x0, q_pad.y0, rl_x1, turn.y1), "Q");
        lay.add_net(Layer::Poly, Rect::new(rx + rd_x0, rt, rx + rd_x1, turn.y1), "Q");

        // ---- the Q and QB columns on li1, and their met1 labels over the p-strip
        let label_mcon_y1 = q_pad_licon.y0 - tech::LI_3.nm;
        let label_mcon_y0 = label_mcon_y1 - tech::CT_1.nm;
        lay.add_net(Layer::Li, Rect::new(q_licon.x0, q_licon.y0 - 85, q_licon.x1, q_bar.y1), "Q");
        lay.add_net(Layer::Li, Rect::new(qb_licon.x0, qb_licon.y0 - 85, qb_licon.x1, label_mcon_y1), "QB");
        for (licon, net) in [(q_licon, "Q"), (qb_licon, "QB")] {
            let at = Rect::new(licon.x0, label_mcon_y0, licon.x1, label_mcon_y1);
            // m1.5 across, m1.4 below, and above long enough for m1.6 (0.29 x 0.29).
            lay.add_net(Layer::Mcon, at, net);
            let m1 = Rect::new(at.x0 - tech::M1_5.nm, at.y0 - tech::M1_4.nm, at.x1 + tech::M1_5.nm, at.y1 + 90);
            lay.add_net(Layer::Met1, m1, net);
            assert!(m1.y0 >= rwl.y1 + tech::M1_2.nm, "the label pads keep m1.2 from RWL");
            lay.label(net, Layer::Met1, m1);
        }

        // ---- VDD: the p-strip's middle junction on li1 up to an mcon, met1 up to the rail
        let vdd_licon = p.junction_licons(1)[0].translate(px, pb);
        lay.add_net(Layer::Li, Rect::new(vdd_licon.x0, vdd_licon.y0, vdd_licon.x1, label_mcon_y1), "VDD");
        let vdd_mcon = Rect::new(vdd_licon.x0, label_mcon_y0, vdd_licon.x1, label_mcon_y1);
        lay.add_net(Layer::Mcon, vdd_mcon, "VDD");

        // ---- RA's contact below the read stack, set right by poly.2 from RD's line
        let (ra_x0, ra_x1) = r.gate_x(1);
        let ra_licon_x0 = rx + rd_x1 + tech::POLY_2.nm + tech::LICON_8.nm;
        let ra_licon = Rect::new(ra_licon_x0, ra_licon_y0, ra_licon_x0 + tech::LICON_1.nm, ra_licon_y0 + tech::LICON_1.nm);
        let ra_pad = poly_contact(&mut lay, ra_licon, "RWL");
        assert!(ra_pad.x0 <= rx + ra_x1 && ra_pad.x1 >= rx + ra_x0, "RA's pad meets its line");
        lay.add_net(Layer::Poly, Rect::new(rx + ra_x0, ra_pad.y0, rx + ra_x1, rb), "RWL");
        li_bump(&mut lay, ra_licon, "RWL");
        lay.add_net(Layer::Mcon, ra_licon, "RWL");
        lay.pin("RWL", Layer::Met1, rwl);

        // ---- bitlines on met2
        let wbl_x = junction_to_met2(&mut lay, n.junction_licons(0)[0], "WBL");
        let wblb_x = junction_to_met2(&mut lay, n.junction_licons(4)[0], "WBLB");
        let rbl_licon = r.junction_licons(2)[0].translate(rx, rb);
        lay.add_net(Layer::Li, rbl_licon.grow_xy(0, 85), "RBL");
        let rbl_x = junction_to_met2(&mut lay, rbl_licon, "RBL");

        // ---- VSS: the n-strip's middle junction and the read stack's VSS end on li1 down to the
        // ptap strap under the VSS rail
        // The strap stops short of the outline so that the straps of abutting cells keep
        // difftap.3 (0.27) across their two 0.125 implant overhangs.
        let tap_inset = (tech::DIFFTAP_3.nm - 2 * tech::NSD_5A.nm) / 2;
        let ptap = TapStrap::new(TapKind::Ptap, cell_x1 - 2 * tap_inset, Orientation::Horizontal, "VSS", "")?;
        let ptap_y0 = -tech::DIFFTAP_3.nm - ptap.across_nm();
        let mut ptap_lay = ptap.layout();
        ptap_lay.shapes.retain(|s| s.layer != Layer::Met1);
        lay.place(&ptap_lay, Place::at(tap_inset, ptap_y0), &same);
        let ptap_li_top = ptap_y0 + ptap.across_nm() - tech::M1_5.nm;
        let vss_licon = n.junction_licons(2)[0];
        lay.add_net(Layer::Li, Rect::new(vss_licon.x0, ptap_li_top - 85, vss_licon.x1, vss_licon.y1), "VSS");
        let rvss_licon = r.junction_licons(0)[0].translate(rx, rb);
        lay.add_net(Layer::Li, Rect::new(rvss_licon.x0, ptap_li_top - 85, rvss_licon.x1, rvss_licon.y1 + 85), "VSS");
        let vss_rail = Rect::new(edge_x0, ptap_y0, edge_x1, ptap_y0 + ptap.across_nm());
        lay.pin("VSS", Layer::Met1, vss_rail);

        // ---- VDD: the ntap strap over the p-strip, under the VDD rail across the cell
        let ntap_y0 = (turn.y1 + tech::POLY_5.nm)
            .max(q_bar.y1 + tech::LI_3.nm - tech::M1_5.nm)
            .max(label_mcon_y1 + 90 + tech::M1_2.nm)
            .max(rbl_licon.centre().y + 160 + tech::M1_2.nm);
        let ntap = TapStrap::new(TapKind::Ntap, p.length_nm(), Orientation::Horizontal, "VDD", "")?;
        let mut ntap_lay = ntap.layout();
        ntap_lay.shapes.retain(|s| s.layer != Layer::Nwell && s.layer != Layer::Met1);
        lay.place(&ntap_lay, Place::at(px, ntap_y0), &same);
        let vdd_rail = Rect::new(edge_x0, ntap_y0, edge_x1, ntap_y0 + ntap.across_nm());
        lay.pin("VDD", Layer::Met1, vdd_rail);
        // The VDD stub: met1 from the mcon (m1.5 across) up into the rail.
        lay.add_net(Layer::Met1, Rect::new(vdd_mcon.x0 - tech::M1_5.nm, vdd_mcon.y0 - tech::M1_4.nm, vdd_mcon.x1 + tech::M1_5.nm, vdd_rail.y1), "VDD");
        let well = Rect::new(well_x0, pb - tech::DIFFTAP_8.nm, well_x1, ntap_y0 + ntap.across_nm() + tech::DIFFTAP_10.nm);
        lay.add(Layer::Nwell, well);
        // The ntap's nsdm and the read stack's nsdm meet as one shape (nsdm.1 between them).
        let r_nsdm_x0 = rx - tech::NSD_5A.nm;
        lay.add(Layer::Nsdm, Rect::new(px - tech::NSD_5A.nm, ntap_y0 - tech::NSD_5A.nm, cell_x1 + tech::NSD_5A.nm, ntap_y0 + ntap.across_nm() + tech::NSD_5A.nm));
        lay.add(Layer::Nsdm, Rect::new(r_nsdm_x0, rt, cell_x1 + tech::NSD_5A.nm, ntap_y0));

        // The ptap's psdm runs to the outline, so abutting cells' implants join (psdm.1).
        lay.add(Layer::Psdm, Rect::new(edge_x0, ptap_y0 - tech::NSD_5A.nm, edge_x1, ptap_y0 + ptap.across_nm() + tech::NSD_5A.nm));

        // ---- met2 from rail to rail: the bitlines, and a VSS and a VDD strap with a via on
        // their own rail, so that in an array every row's rails are joined by metal.
        let (bot, top) = (ptap_y0, vdd_rail.y1);
        let vss_strap_x = vss_licon.centre().x;
        // One via pad (via.1a with m2.4 each side) and m2.2 to the right of the VSS strap.
        let vdd_strap_x = vss_strap_x + tech::VIA_1A.nm + 2 * tech::M2_4.nm + tech::M2_2.nm;
        for (rail, x, net) in [(vss_rail, vss_strap_x, "VSS"), (vdd_rail, vdd_strap_x, "VDD")] {
            let via = Rect::centred(x, rail.centre().y, tech::VIA_1A.nm, tech::VIA_1A.nm);
            lay.add_net(Layer::Via, via, net);
            lay.add_net(Layer::Met2, via.grow_xy(tech::M2_4.nm, tech::M2_5.nm), net);
            lay.add_net(Layer::Met2, Rect::new(x - tech::M2_1.nm / 2, bot, x + tech::M2_1.nm / 2, top), net);
        }
        for (x, net) in [(wbl_x, "WBL"), (wblb_x, "WBLB"), (rbl_x, "RBL")] {
            lay.pin(net, Layer::Met2, Rect::new(x - tech::M2_1.nm / 2, bot, x + tech::M2_1.nm / 2, top));
        }

        let mut netlist = Subckt::new(self.name.clone(), &PORTS);
        netlist.devices = [n.devices(), p.devices(), r.devices()].concat();
        Ok(View { netlist, layout: lay.finish() })
    }
}
