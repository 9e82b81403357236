use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::{floor_grid, um_text, Nm, Place, Rect};
use crate::layout::Layout;
use crate::netlist::{MosKind, Subckt};
use crate::prim::{DiffRow, Gate, Junction, Orientation, Side, TapKind, TapStrap};
use crate::tech::{self, Layer};

use super::sizing::Sizes;

pub const PORTS: [&str; 7] = ["WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VSS"];

/// longest gate, as wide as the poly pad (0.27 um)
const MAX_L_NM: Nm = tech::LICON_1.nm + 2 * tech::LICON_8.nm;

#[derive(Clone, Debug)]
pub struct Bit8t {
    name: String,
    /// None sizes the cell at build time from the committed device table
    sizes: Option<Sizes>,
}

fn poly_contact(layout: &mut Layout, licon: Rect, net: &str) -> Rect {
    let pad = licon.grow_xy(tech::LICON_8.nm, tech::LICON_8A.nm);
    layout.add_net(Layer::Poly, pad, net);
    layout.add_net(Layer::Licon, licon, net);
    layout.add(Layer::Npc, licon.grow(tech::LICON_9.nm));
    pad
}

/// li.5 with 5 nm to spare above and below
fn li_bump(layout: &mut Layout, licon: Rect, net: &str) -> Rect {
    let li = licon.grow_xy(0, 85);
    layout.add_net(Layer::Li, li, net);
    li
}

/// Returns the via's centre x.
fn junction_to_met2(layout: &mut Layout, licon: Rect, net: &str) -> Nm {
    layout.add_net(Layer::Mcon, licon, net);
    let centre = licon.centre();
    let via = Rect::centred(centre.x, centre.y, tech::VIA_1A.nm, tech::VIA_1A.nm);
    layout.add_net(Layer::Via, via, net);
    // The via pad also encloses the mcon by m1.4 and m1.5.
    let pad = via.grow_xy(tech::VIA_4A.nm, tech::VIA_5A.nm);
    layout.add_net(Layer::Met1, pad, net);
    layout.add_net(Layer::Met2, via.grow_xy(tech::M2_4.nm, tech::M2_5.nm), net);
    centre.x
}

impl Bit8t {
    pub fn new(name: &str, sizes: Sizes) -> Result<Bit8t, ParamError> {
        for (param, w) in [
            ("pd_w_nm", sizes.pd_w_nm),
            ("pu_w_nm", sizes.pu_w_nm),
            ("pg_w_nm", sizes.pg_w_nm),
            ("rd_w_nm", sizes.rd_w_nm),
            ("ra_w_nm", sizes.ra_w_nm),
        ] {
            crate::geom::on_grid(param, w)?;
            if w < tech::DIFFTAP_2.nm {
                return Err(ParamError::new(param, format!("{} um", um_text(w)), tech::DIFFTAP_2.text()));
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

    pub fn designed(name: &str) -> Bit8t {
        Bit8t { name: name.to_string(), sizes: None }
    }

    pub fn sizes(&self) -> Result<Sizes, ParamError> {
        match &self.sizes {
            Some(sizes) => Ok(sizes.clone()),
            None => {
                let table = super::DeviceTable::committed()?;
                let sizes = super::size_cell(&table, &super::SizingInputs::design())?.sizes;
                // same checks as given sizes
                Ok(Bit8t::new(&self.name, sizes)?.sizes.expect("given"))
            }
        }
    }

    fn rows(&self) -> Result<(DiffRow, DiffRow, DiffRow), ParamError> {
        let sizes = &self.sizes()?;
        let l_nm = sizes.l_nm;
        // Widen the VSS and VDD junctions so that QB's poly contact fits between the gate lines,
        // li.3 right of Q's licon and poly.2 left of the Q line.
        let mid_nm = tech::LI_3.nm + tech::LICON_1.nm + tech::LICON_8.nm + tech::POLY_2.nm - tech::LICON_11.nm - l_nm;

        // n-strip
        let n_strip = DiffRow::new(
            MosKind::Nfet,
            vec![
                Gate::named("PG1", sizes.pg_w_nm, l_nm, "WWL", Side::None),
                Gate::named("PD1", sizes.pd_w_nm, l_nm, "QB", Side::None),
                Gate::named("PD2", sizes.pd_w_nm, l_nm, "Q", Side::None),
                Gate::named("PG2", sizes.pg_w_nm, l_nm, "WWL", Side::None),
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

        // p-strip
        let p_strip = DiffRow::new(
            MosKind::Pfet,
            vec![Gate::named("PU1", sizes.pu_w_nm, l_nm, "QB", Side::None), Gate::named("PU2", sizes.pu_w_nm, l_nm, "Q", Side::None)],
            vec![Junction::contacted("Q"), Junction::contacted_wide("VDD", mid_nm), Junction::contacted("QB")],
            "VDD",
            "M",
        )?;

        // read stack
        let read_stack = DiffRow::new(
            MosKind::Nfet,
            vec![Gate::named("RD", sizes.rd_w_nm, l_nm, "Q", Side::None), Gate::named("RA", sizes.ra_w_nm, l_nm, "RWL", Side::None)],
            vec![Junction::contacted("VSS"), Junction::bare("m"), Junction::contacted("RBL")],
            "VSS",
            "M",
        )?;
        Ok((n_strip, p_strip, read_stack))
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
        Ok(self.draw()?.0)
    }
}

/// The cell's three diffusion strips and where each stands in the cell's own frame (the view's
/// layout, its lower left corner on the origin).
#[derive(Clone, Debug)]
pub struct Strips {
    pub n_strip: (DiffRow, Place),
    pub p_strip: (DiffRow, Place),
    pub read_stack: (DiffRow, Place),
}

impl Bit8t {
    pub fn strips(&self) -> Result<Strips, ParamError> {
        Ok(self.draw()?.1)
    }

    fn draw(&self) -> Result<(View, Strips), ParamError> {
        let (n_strip, p_strip, read_stack) = self.rows()?;
        let mut layout = Layout::new();
        let same = |s: &str| s.to_string();

        // x anchors
        let (pg1_x0, pg1_x1) = n_strip.gate_x(0);
        let (qb_line_x0, qb_line_x1) = n_strip.gate_x(1);
        let (q_line_x0, q_line_x1) = n_strip.gate_x(2);
        let (pg2_x0, pg2_x1) = n_strip.gate_x(3);
        let q_licon = n_strip.junction_licons(1)[0];
        let qb_licon = n_strip.junction_licons(3)[0];
        let p_x = qb_line_x0 - p_strip.gate_x(0).0;
        assert_eq!(p_x + p_strip.gate_x(1).0, q_line_x0, "PU2 stands over PD2");
        let p_diff_x1 = p_x + p_strip.length_nm();
        let well_x0 = p_x - tech::DIFFTAP_8.nm;
        let well_x1 = p_diff_x1 + tech::DIFFTAP_8.nm;
        // read stack position
        let wblb_licon = n_strip.junction_licons(4)[0];
        let read_x = (well_x1 + tech::DIFFTAP_9.nm).max(wblb_licon.x1 + tech::LI_3.nm - tech::LICON_5C.nm);
        let cell_x1 = read_x + read_stack.length_nm();

        // y anchors
        let n_top = n_strip.max_w_nm();
        // 215 keeps li.3 above the junction li1, which reaches 0.045 over the diffusion.
        let gap_licon_y0 = n_top + 215;
        let gap_licon = |x0: Nm| Rect::new(x0, gap_licon_y0, x0 + tech::LICON_1.nm, gap_licon_y0 + tech::LICON_1.nm);
        // Run rails and word lines to the outline, nsd.5a beyond the diffusion, so that abutting
        // cells join.
        let (edge_x0, edge_x1) = (-tech::NSD_5A.nm, cell_x1 + tech::NSD_5A.nm);
        let wwl = Rect::new(edge_x0, gap_licon_y0 - tech::M1_4.nm, edge_x1, gap_licon_y0 + tech::LICON_1.nm + tech::M1_4.nm);
        let rwl = Rect::new(edge_x0, wwl.y1 + tech::M1_2.nm, edge_x1, wwl.y1 + tech::M1_2.nm + wwl.height());
        let ra_licon_y0 = rwl.y0 + tech::M1_4.nm;
        // Raise the p-strip until the met1 over its Q, QB and VDD mcons keeps m1.2 from RWL, since
        // those mcons hang li.3 under Q's poly licon above the strip.
        let label_met1_below = tech::LICON_9_PSDM_5A.nm - tech::LI_3.nm - tech::CT_1.nm - tech::M1_4.nm;
        let p_bottom = (gap_licon_y0 + tech::LICON_1.nm + tech::LICON_9_PSDM_5A.nm)
            .max(n_top + tech::DIFFTAP_9.nm + tech::DIFFTAP_8.nm)
            .max(rwl.y1 + tech::M1_2.nm - label_met1_below - p_strip.max_w_nm());
        // li.3 from RA's bump to the junction li1
        let read_bottom = ra_licon_y0 + tech::LICON_1.nm + 215;
        let p_top = p_bottom + p_strip.max_w_nm();
        let read_top = read_bottom + read_stack.max_w_nm();

        // rows
        layout.place(&n_strip.layout(), Place::at(0, 0), &same);
        layout.place(&p_strip.layout(), Place::at(p_x, p_bottom), &same);
        layout.place(&read_stack.layout(), Place::at(read_x, read_bottom), &same);
        // one n-well, drawn below
        layout.shapes.retain(|s| s.layer != Layer::Nwell);

        // PD/PU lines across the gap
        layout.add_net(Layer::Poly, Rect::new(qb_line_x0, n_top, qb_line_x1, p_bottom), "QB");
        layout.add_net(Layer::Poly, Rect::new(q_line_x0, n_top, q_line_x1, p_bottom), "Q");

        // PG contacts
        let pg1_licon = gap_licon(q_licon.x0 - tech::LI_3.nm - tech::LICON_1.nm);
        let pg2_licon = gap_licon(qb_licon.x1 + tech::LI_3.nm);
        for (licon, (gate_x0, gate_x1), gate_w) in
            [(pg1_licon, (pg1_x0, pg1_x1), n_strip.gate_w(0)), (pg2_licon, (pg2_x0, pg2_x1), n_strip.gate_w(3))]
        {
            let pad = poly_contact(&mut layout, licon, "WWL");
            // Run the line from the pass gate's own top, which lies under n_top when the pull-down
            // is wider, and the pad's full height, because a shorter overlap leaves a diagonal
            // neck under poly.1a between the inner corners.
            layout.add_net(Layer::Poly, Rect::new(gate_x0, gate_w, gate_x1, pad.y1), "WWL");
            li_bump(&mut layout, licon, "WWL");
            layout.add_net(Layer::Mcon, licon, "WWL");
        }
        layout.pin("WWL", Layer::Met1, wwl);

        // QB contact and bar
        let qb_pad_licon = gap_licon(q_licon.x1 + tech::LI_3.nm);
        let qb_pad = poly_contact(&mut layout, qb_pad_licon, "QB");
        assert!(qb_pad.x1 + tech::POLY_2.nm <= q_line_x0, "QB's pad keeps poly.2 from the PD2 line");
        li_bump(&mut layout, qb_pad_licon, "QB");
        layout.add_net(Layer::Li, Rect::new(qb_pad_licon.x0, qb_pad_licon.y0, qb_licon.x1, qb_pad_licon.y1), "QB");

        // Q contact and bar
        let q_line_centre_x = q_line_x0 + floor_grid((q_line_x1 - q_line_x0) / 2);
        let q_pad_licon_y0 = p_top + tech::LICON_9_PSDM_5A.nm;
        let q_pad_licon = Rect::new(q_line_centre_x - 85, q_pad_licon_y0, q_line_centre_x + 85, q_pad_licon_y0 + tech::LICON_1.nm);
        let q_pad = poly_contact(&mut layout, q_pad_licon, "Q");
        layout.add_net(Layer::Poly, Rect::new(q_line_x0, p_top, q_line_x1, q_pad.y0 + tech::LICON_8A.nm), "Q");
        let q_bar = Rect::new(q_licon.x0, q_pad_licon.y0, q_pad_licon.x1 + 85, q_pad_licon.y1);
        layout.add_net(Layer::Li, q_bar, "Q");

        // Q line into RD's gate
        let (rd_x0, rd_x1) = read_stack.gate_x(0);
        let turn_y0 = (read_top + tech::POLY_4.nm).max(q_pad.y0);
        let turn = Rect::new(q_line_x0, turn_y0, read_x + rd_x1, turn_y0 + tech::POLY_1A.nm);
        layout.add_net(Layer::Poly, turn, "Q");
        layout.add_net(Layer::Poly, Rect::new(q_line_x0, q_pad.y0, q_line_x1, turn.y1), "Q");
        layout.add_net(Layer::Poly, Rect::new(read_x + rd_x0, read_top, read_x + rd_x1, turn.y1), "Q");

        // Q and QB columns
        let label_mcon_y1 = q_pad_licon.y0 - tech::LI_3.nm;
        let label_mcon_y0 = label_mcon_y1 - tech::CT_1.nm;
        layout.add_net(Layer::Li, Rect::new(q_licon.x0, q_licon.y0 - 85, q_licon.x1, q_bar.y1), "Q");
        layout.add_net(Layer::Li, Rect::new(qb_licon.x0, qb_licon.y0 - 85, qb_licon.x1, label_mcon_y1), "QB");
        for (licon, net) in [(q_licon, "Q"), (qb_licon, "QB")] {
            let at = Rect::new(licon.x0, label_mcon_y0, licon.x1, label_mcon_y1);
            layout.add_net(Layer::Mcon, at, net);
            // 90 above the mcon gives 0.29 x 0.29 for m1.6
            let met1 = Rect::new(at.x0 - tech::M1_5.nm, at.y0 - tech::M1_4.nm, at.x1 + tech::M1_5.nm, at.y1 + 90);
            layout.add_net(Layer::Met1, met1, net);
            assert!(met1.y0 >= rwl.y1 + tech::M1_2.nm, "the label pads keep m1.2 from RWL");
            layout.label(net, Layer::Met1, met1);
        }

        // VDD junction to mcon
        let vdd_licon = p_strip.junction_licons(1)[0].translate(p_x, p_bottom);
        layout.add_net(Layer::Li, Rect::new(vdd_licon.x0, vdd_licon.y0, vdd_licon.x1, label_mcon_y1), "VDD");
        let vdd_mcon = Rect::new(vdd_licon.x0, label_mcon_y0, vdd_licon.x1, label_mcon_y1);
        layout.add_net(Layer::Mcon, vdd_mcon, "VDD");

        // RA contact
        let (ra_x0, ra_x1) = read_stack.gate_x(1);
        let ra_licon_x0 = read_x + rd_x1 + tech::POLY_2.nm + tech::LICON_8.nm;
        let ra_licon = Rect::new(ra_licon_x0, ra_licon_y0, ra_licon_x0 + tech::LICON_1.nm, ra_licon_y0 + tech::LICON_1.nm);
        let ra_pad = poly_contact(&mut layout, ra_licon, "RWL");
        assert!(ra_pad.x0 <= read_x + ra_x1 && ra_pad.x1 >= read_x + ra_x0, "RA's pad meets its line");
        layout.add_net(Layer::Poly, Rect::new(read_x + ra_x0, ra_pad.y0, read_x + ra_x1, read_bottom), "RWL");
        li_bump(&mut layout, ra_licon, "RWL");
        layout.add_net(Layer::Mcon, ra_licon, "RWL");
        layout.pin("RWL", Layer::Met1, rwl);

        // bitline junctions to met2
        let wbl_x = junction_to_met2(&mut layout, n_strip.junction_licons(0)[0], "WBL");
        let wblb_x = junction_to_met2(&mut layout, n_strip.junction_licons(4)[0], "WBLB");
        let rbl_licon = read_stack.junction_licons(2)[0].translate(read_x, read_bottom);
        layout.add_net(Layer::Li, rbl_licon.grow_xy(0, 85), "RBL");
        let rbl_x = junction_to_met2(&mut layout, rbl_licon, "RBL");

        // VSS strap and rail
        // Stop the strap short of the outline, so that abutting cells' straps keep difftap.3
        // across their two 0.125 implant overhangs.
        let tap_inset = (tech::DIFFTAP_3.nm - 2 * tech::NSD_5A.nm) / 2;
        let ptap = TapStrap::new(TapKind::Ptap, cell_x1 - 2 * tap_inset, Orientation::Horizontal, "VSS", "")?;
        let ptap_y0 = -tech::DIFFTAP_3.nm - ptap.across_nm();
        let mut ptap_layout = ptap.layout();
        ptap_layout.shapes.retain(|s| s.layer != Layer::Met1);
        layout.place(&ptap_layout, Place::at(tap_inset, ptap_y0), &same);
        let ptap_li_top = ptap_y0 + ptap.across_nm() - tech::M1_5.nm;
        let vss_licon = n_strip.junction_licons(2)[0];
        layout.add_net(Layer::Li, Rect::new(vss_licon.x0, ptap_li_top - 85, vss_licon.x1, vss_licon.y1), "VSS");
        let read_vss_licon = read_stack.junction_licons(0)[0].translate(read_x, read_bottom);
        layout.add_net(Layer::Li, Rect::new(read_vss_licon.x0, ptap_li_top - 85, read_vss_licon.x1, read_vss_licon.y1 + 85), "VSS");
        let vss_rail = Rect::new(edge_x0, ptap_y0, edge_x1, ptap_y0 + ptap.across_nm());
        layout.pin("VSS", Layer::Met1, vss_rail);

        // VDD strap and rail
        // 160 reaches the top of RBL's via pad, half of via.1a plus via.5a
        let ntap_y0 = (turn.y1 + tech::POLY_5.nm)
            .max(q_bar.y1 + tech::LI_3.nm - tech::M1_5.nm)
            .max(label_mcon_y1 + 90 + tech::M1_2.nm)
            .max(rbl_licon.centre().y + 160 + tech::M1_2.nm);
        let ntap = TapStrap::new(TapKind::Ntap, p_strip.length_nm(), Orientation::Horizontal, "VDD", "")?;
        let mut ntap_layout = ntap.layout();
        ntap_layout.shapes.retain(|s| s.layer != Layer::Nwell && s.layer != Layer::Met1);
        layout.place(&ntap_layout, Place::at(p_x, ntap_y0), &same);
        let vdd_rail = Rect::new(edge_x0, ntap_y0, edge_x1, ntap_y0 + ntap.across_nm());
        layout.pin("VDD", Layer::Met1, vdd_rail);
        layout.add_net(Layer::Met1, Rect::new(vdd_mcon.x0 - tech::M1_5.nm, vdd_mcon.y0 - tech::M1_4.nm, vdd_mcon.x1 + tech::M1_5.nm, vdd_rail.y1), "VDD");

        // well and implants
        let well = Rect::new(well_x0, p_bottom - tech::DIFFTAP_8.nm, well_x1, ntap_y0 + ntap.across_nm() + tech::DIFFTAP_10.nm);
        layout.add(Layer::Nwell, well);
        // Draw the ntap's and the read stack's nsdm as one shape, because the gap between them
        // would be under nsdm.1.
        let read_nsdm_x0 = read_x - tech::NSD_5A.nm;
        layout.add(Layer::Nsdm, Rect::new(p_x - tech::NSD_5A.nm, ntap_y0 - tech::NSD_5A.nm, cell_x1 + tech::NSD_5A.nm, ntap_y0 + ntap.across_nm() + tech::NSD_5A.nm));
        layout.add(Layer::Nsdm, Rect::new(read_nsdm_x0, read_top, cell_x1 + tech::NSD_5A.nm, ntap_y0));
        // Run the ptap's psdm to the outline, so that abutting cells' implants join.
        layout.add(Layer::Psdm, Rect::new(edge_x0, ptap_y0 - tech::NSD_5A.nm, edge_x1, ptap_y0 + ptap.across_nm() + tech::NSD_5A.nm));

        // met2 from rail to rail
        let (bottom, top) = (ptap_y0, vdd_rail.y1);
        // A VSS and a VDD strap, each with a via on its own rail, join the rows' supplies in an array.
        let vss_strap_x = vss_licon.centre().x;
        let vdd_strap_x = vss_strap_x + tech::VIA_1A.nm + 2 * tech::M2_4.nm + tech::M2_2.nm;
        for (rail, x, net) in [(vss_rail, vss_strap_x, "VSS"), (vdd_rail, vdd_strap_x, "VDD")] {
            let via = Rect::centred(x, rail.centre().y, tech::VIA_1A.nm, tech::VIA_1A.nm);
            layout.add_net(Layer::Via, via, net);
            layout.add_net(Layer::Met2, via.grow_xy(tech::M2_4.nm, tech::M2_5.nm), net);
            layout.add_net(Layer::Met2, Rect::new(x - tech::M2_1.nm / 2, bottom, x + tech::M2_1.nm / 2, top), net);
        }
        for (x, net) in [(wbl_x, "WBL"), (wblb_x, "WBLB"), (rbl_x, "RBL")] {
            layout.pin(net, Layer::Met2, Rect::new(x - tech::M2_1.nm / 2, bottom, x + tech::M2_1.nm / 2, top));
        }

        let mut netlist = Subckt::new(self.name.clone(), &PORTS);
        netlist.devices = [n_strip.devices(), p_strip.devices(), read_stack.devices()].concat();
        let origin = layout.bbox().expect("the cell draws shapes");
        let at = |x: Nm, y: Nm| Place::at(x - origin.x0, y - origin.y0);
        let strips = Strips {
            n_strip: (n_strip, at(0, 0)),
            p_strip: (p_strip, at(p_x, p_bottom)),
            read_stack: (read_stack, at(read_x, read_bottom)),
        };
        Ok((View { netlist, layout: layout.finish() }, strips))
    }
}
