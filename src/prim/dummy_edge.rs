use crate::error::ParamError;
use crate::geom::{floor_grid, on_grid, um_text, Nm, Rect};
use crate::layout::Layout;
use crate::netlist::{Mos, MosKind};
use crate::prim::diff_row::{DiffRow, Gate, Junction, Side, GATE_LI_W, PAD_ENC_Y, PAD_OFFSET, PAD_W};
use crate::tech::{self, Layer};

/// Every gate, junction and the body is on the off rail, VSS under nfets and VDD under pfets. The
/// poly contacts and junctions meet on li1 bars above and below the strip, each under a met1 rail.
/// The gates keep DiffRow's contacted pitch, that of the cell's n-strip, because at an array's edge the dummies carry on the cell's poly lines.
///
/// `along` draws the dummies on a given row's lines instead, every poly contact on one side in one
/// tier and one li1 bar over them and the junctions, with no metal, for a cell that ties the bar
/// to its rail.
#[derive(Clone, Debug)]
pub struct DummyEdge {
    kind: MosKind,
    count: usize,
    row: DiffRow,
    pads: Pads,
}

#[derive(Clone, Debug)]
enum Pads {
    Alternate,
    /// the side and each poly licon's centre x
    OneSide(Side, Vec<Nm>),
}

impl DummyEdge {
    pub fn new(kind: MosKind, count: usize, width_nm: Nm, length_nm: Nm) -> Result<DummyEdge, ParamError> {
        if count == 0 {
            return Err(ParamError::new("count", "0", "a dummy edge holds at least one gate"));
        }
        on_grid("width_nm", width_nm)?;
        if width_nm < tech::DIFFTAP_2.nm {
            return Err(ParamError::new("width_nm", format!("{} um", um_text(width_nm)), tech::DIFFTAP_2.text()));
        }
        on_grid("length_nm", length_nm)?;
        if length_nm < tech::POLY_1A.nm {
            return Err(ParamError::new("length_nm", format!("{} um", um_text(length_nm)), tech::POLY_1A.text()));
        }

        let rail = rail_of(kind);
        let gates = (0..count)
            .map(|i| Gate::new(width_nm, length_nm, rail, if i % 2 == 0 { Side::Top } else { Side::Bottom }))
            .collect();
        let junctions = (0..=count).map(|_| Junction::contacted(rail)).collect();
        let row = DiffRow::new(kind, gates, junctions, rail, "DUMMY")?;
        Ok(DummyEdge { kind, count, row, pads: Pads::Alternate })
    }

    /// Dummies with `row`'s kind, gate widths and lengths and junction widths, so that their gates
    /// stand on its lines. A contacted junction of `row` is on the rail; a bare one stays bare,
    /// a node `n<j>` between two off gates. The poly contacts go to `side` in one tier, each up
    /// to half the pad's spare width off its line so that neighbouring pads keep poly.2; a row
    /// whose gates stand too close for that is refused.
    pub fn along(row: &DiffRow, side: Side) -> Result<DummyEdge, ParamError> {
        if side == Side::None {
            return Err(ParamError::new("side", "None", "the dummies' poly contacts go above (Top) or below (Bottom) the strip"));
        }
        let kind = row.kind();
        let rail = rail_of(kind);
        let count = row.gate_count();
        let gates = (0..count).map(|i| Gate::new(row.gate_w(i), row.gate_l(i), rail, Side::None)).collect();
        let junctions = (0..=count)
            .map(|j| {
                let (x0, x1) = row.junction_span(j);
                if row.junction_contacted(j) {
                    Junction::contacted_wide(rail, x1 - x0)
                } else {
                    Junction { net: format!("n{j}"), contacted: false, min_nm: x1 - x0 }
                }
            })
            .collect();
        let dummies = DiffRow::new(kind, gates, junctions, rail, "DUMMY")?;
        for i in 0..count {
            assert_eq!(dummies.gate_x(i), row.gate_x(i), "widths taken from the row give its positions");
        }

        // pad centres, leftmost first
        let mut centres: Vec<Nm> = vec![];
        for i in 0..count {
            let (x0, x1) = dummies.gate_x(i);
            let centre = dummies.gate_centre_x(i);
            let spare = floor_grid((PAD_W - (x1 - x0)).max(0) / 2);
            let mut at = centre - spare;
            if i > 0 {
                let left_pad = centres[i - 1] + PAD_W / 2;
                let left_line = dummies.gate_x(i - 1).1;
                at = at.max(left_pad.max(left_line) + tech::POLY_2.nm + PAD_W / 2);
            }
            let fits_right = i + 1 == count || at + PAD_W / 2 + tech::POLY_2.nm <= dummies.gate_x(i + 1).0;
            if at > centre + spare || !fits_right {
                return Err(ParamError::new(
                    "row",
                    format!("gate {i}"),
                    format!("{}: the gates stand too close for their poly contacts in one tier", tech::POLY_2.text()),
                ));
            }
            centres.push(at);
        }
        Ok(DummyEdge { kind, count, row: dummies, pads: Pads::OneSide(side, centres) })
    }

    pub fn kind(&self) -> MosKind {
        self.kind
    }

    pub fn count(&self) -> usize {
        self.count
    }

    pub fn rail(&self) -> &'static str {
        rail_of(self.kind)
    }

    pub fn row(&self) -> &DiffRow {
        &self.row
    }

    /// the diffusion's length along x
    pub fn length_nm(&self) -> Nm {
        self.row.length_nm()
    }

    pub fn devices(&self) -> Vec<Mos> {
        self.row.devices()
    }

    /// the poly licons of `along`, one a gate, empty otherwise
    pub fn pad_licons(&self) -> Vec<Rect> {
        let Pads::OneSide(side, centres) = &self.pads else {
            return vec![];
        };
        let mut offset = PAD_OFFSET;
        if self.kind == MosKind::Pfet {
            offset = offset.max(tech::LICON_9_PSDM_5A.nm);
        }
        let size = tech::LICON_1.nm;
        let y0 = match side {
            Side::Top => self.row.max_w_nm() + offset,
            _ => -offset - size,
        };
        centres.iter().map(|x| Rect::new(x - size / 2, y0, x - size / 2 + size, y0 + size)).collect()
    }

    /// The li1 bar of `along` over every poly licon and reaching every contacted junction.
    /// Panics for `new`, whose bars are `rails()` less their met1.
    pub fn bar(&self) -> Rect {
        let licons = self.pad_licons();
        let (first, last) = (licons.first().expect("along draws one licon a gate"), licons.last().expect("at least one gate"));
        let reach = (GATE_LI_W - tech::LICON_1.nm) / 2;
        let mut bar = Rect::new(first.x0 - reach, first.y0, last.x1 + reach, last.y1);
        for j in 0..=self.count {
            if let Some(li) = self.row.junction_li(j) {
                bar = Rect { x0: bar.x0.min(li.x0), x1: bar.x1.max(li.x1), ..bar };
            }
        }
        bar
    }

    /// top bar first, then the bottom bar when a second gate puts its pad below
    fn bars(&self) -> Vec<Rect> {
        let first = self.row.junction_li(0).expect("every junction is contacted");
        let last = self.row.junction_li(self.count).expect("every junction is contacted");
        [0, 1]
            .into_iter()
            .filter(|&i| i < self.count)
            .map(|i| {
                let pad = self.row.gate_li(i);
                Rect::new(first.x0.min(pad.x0), pad.y0, last.x1.max(pad.x1), pad.y1)
            })
            .collect()
    }

    /// the met1 rails over the li1 bars, top first; none for `along`
    pub fn rails(&self) -> Vec<Rect> {
        if let Pads::OneSide(..) = self.pads {
            return vec![];
        }
        self.bars().iter().map(|bar| bar.grow_xy(0, tech::M1_4.nm)).collect()
    }

    pub fn layout(&self) -> Layout {
        if let Pads::OneSide(side, _) = &self.pads {
            return self.layout_one_side(*side);
        }
        let rail = self.rail();
        let mut layout = self.row.layout();
        let bars = self.bars();
        for bar in &bars {
            layout.add_net(Layer::Li, *bar, rail);
        }

        // junctions to the bars
        let bars_y0 = bars.iter().map(|b| b.y0).min().expect("at least one bar");
        let bars_y1 = bars.iter().map(|b| b.y1).max().expect("at least one bar");
        for j in 0..=self.count {
            let li = self.row.junction_li(j).expect("every junction is contacted");
            layout.add_net(Layer::Li, Rect::new(li.x0, li.y0.min(bars_y0), li.x1, li.y1.max(bars_y1)), rail);
        }

        // poly contacts to met1
        for i in 0..self.count {
            layout.add_net(Layer::Mcon, self.row.gate_licon(i), rail);
        }
        for met1 in self.rails() {
            layout.add_net(Layer::Met1, met1, rail);
        }
        layout
    }
}

impl DummyEdge {
    fn layout_one_side(&self, side: Side) -> Layout {
        let rail = self.rail();
        let mut layout = self.row.layout();
        let licons = self.pad_licons();

        // lines up to their pads
        for (i, licon) in licons.iter().enumerate() {
            let (x0, x1) = self.row.gate_x(i);
            let pad_x0 = (licon.x0 - tech::LICON_8.nm).min(x0);
            let pad_x1 = (licon.x1 + tech::LICON_8.nm).max(x1);
            let pad = Rect::new(pad_x0, licon.y0 - PAD_ENC_Y, pad_x1, licon.y1 + PAD_ENC_Y);
            let line = match side {
                Side::Top => Rect::new(x0, self.row.gate_w(i), x1, pad.y0),
                _ => Rect::new(x0, pad.y1, x1, 0),
            };
            layout.add_net(Layer::Poly, line, rail);
            layout.add_net(Layer::Poly, pad, rail);
            layout.add_net(Layer::Licon, *licon, rail);
        }
        let (first, last) = (licons[0], licons[licons.len() - 1]);
        layout.add(Layer::Npc, Rect::new(first.x0, first.y0, last.x1, last.y1).grow(tech::LICON_9.nm));

        // bar and junctions
        let bar = self.bar();
        layout.add_net(Layer::Li, bar, rail);
        for j in 0..=self.count {
            if let Some(li) = self.row.junction_li(j) {
                layout.add_net(Layer::Li, Rect::new(li.x0, li.y0.min(bar.y0), li.x1, li.y1.max(bar.y1)), rail);
            }
        }
        layout
    }
}

fn rail_of(kind: MosKind) -> &'static str {
    match kind {
        MosKind::Nfet => "VSS",
        MosKind::Pfet => "VDD",
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn width_limit_is_difftap_2() {
        let error = DummyEdge::new(MosKind::Nfet, 2, 415, 150).unwrap_err();
        assert_eq!(error.param, "width_nm");
        assert_eq!(error.value, "0.415 um");
        assert!(error.rule.starts_with("difftap.2"), "{error}");
        assert!(DummyEdge::new(MosKind::Nfet, 2, 420, 150).is_ok());
    }

    #[test]
    fn length_limit_is_poly_1a() {
        let error = DummyEdge::new(MosKind::Pfet, 2, 420, 145).unwrap_err();
        assert_eq!(error.param, "length_nm");
        assert_eq!(error.value, "0.145 um");
        assert!(error.rule.starts_with("poly.1a"), "{error}");
        assert!(DummyEdge::new(MosKind::Pfet, 2, 420, 150).is_ok());
    }

    #[test]
    fn count_limit_is_one_gate() {
        let error = DummyEdge::new(MosKind::Nfet, 0, 420, 150).unwrap_err();
        assert_eq!(error.param, "count");
        assert_eq!(error.value, "0");
        assert!(DummyEdge::new(MosKind::Nfet, 1, 420, 150).is_ok());
    }

    #[test]
    fn off_grid_width_is_refused_not_rounded() {
        let error = DummyEdge::new(MosKind::Nfet, 2, 422, 150).unwrap_err();
        assert_eq!(error.param, "width_nm");
        assert!(error.rule.starts_with("x.1b"), "{error}");
    }

    #[test]
    fn gates_sit_at_the_contacted_pitch() {
        let dummy = DummyEdge::new(MosKind::Nfet, 4, 420, 150).unwrap();
        for i in 1..4 {
            assert_eq!(dummy.row().gate_centre_x(i) - dummy.row().gate_centre_x(i - 1), 430);
        }
    }

    #[test]
    fn every_terminal_and_shape_is_on_the_rail() {
        for (kind, rail) in [(MosKind::Nfet, "VSS"), (MosKind::Pfet, "VDD")] {
            let dummy = DummyEdge::new(kind, 3, 1000, 150).unwrap();
            let devices = dummy.devices();
            assert_eq!(devices.len(), 3);
            for device in &devices {
                for net in [&device.drain, &device.gate, &device.source, &device.body] {
                    assert_eq!(net, rail, "{device:?}");
                }
            }
            let layout = dummy.layout();
            assert!(layout.shapes.iter().all(|s| s.net.as_deref().is_none_or(|n| n == rail)));
        }
    }

    #[test]
    fn every_poly_contact_reaches_met1() {
        let dummy = DummyEdge::new(MosKind::Pfet, 4, 1000, 150).unwrap();
        let layout = dummy.layout();
        let rails = dummy.rails();
        assert_eq!(rails.len(), 2);
        for i in 0..4 {
            let licon = dummy.row().gate_licon(i);
            assert!(layout.on(Layer::Mcon).any(|m| *m == licon), "gate {i}");
            assert!(rails.iter().any(|r| r.contains(&licon)), "gate {i}");
        }
    }

    #[test]
    fn one_gate_has_one_rail() {
        let dummy = DummyEdge::new(MosKind::Nfet, 1, 420, 150).unwrap();
        assert_eq!(dummy.rails().len(), 1);
    }

    fn strip(kind: MosKind, contacted: &[bool], wide: Nm) -> DiffRow {
        let gates = (0..contacted.len() - 1).map(|i| Gate::new(420, 150, &format!("g{i}"), Side::None)).collect();
        let middle = contacted.len() / 2;
        let junctions = contacted
            .iter()
            .enumerate()
            .map(|(j, c)| match (c, j == middle) {
                (true, true) => Junction::contacted_wide(&format!("j{j}"), wide),
                (true, false) => Junction::contacted(&format!("j{j}")),
                (false, _) => Junction::bare(&format!("j{j}")),
            })
            .collect();
        DiffRow::new(kind, gates, junctions, "B", "M").unwrap()
    }

    /// the bit cell's n-strip, p-strip and read stack
    fn cell_strips() -> Vec<DiffRow> {
        vec![
            strip(MosKind::Nfet, &[true; 5], 395),
            strip(MosKind::Pfet, &[true; 3], 395),
            strip(MosKind::Nfet, &[true, false, true], 0),
        ]
    }

    fn gap(a: &Rect, b: &Rect) -> Nm {
        (b.x0 - a.x1).max(a.x0 - b.x1).max(b.y0 - a.y1).max(a.y0 - b.y1)
    }

    #[test]
    fn along_puts_the_gates_on_the_rows_lines() {
        for row in cell_strips() {
            for side in [Side::Top, Side::Bottom] {
                let dummy = DummyEdge::along(&row, side).unwrap();
                assert_eq!(dummy.count(), row.gate_count());
                for i in 0..row.gate_count() {
                    assert_eq!(dummy.row().gate_x(i), row.gate_x(i));
                    assert_eq!(dummy.row().gate_w(i), row.gate_w(i));
                }
                assert_eq!(dummy.length_nm(), row.length_nm());
            }
        }
    }

    #[test]
    fn along_pads_keep_poly_2_and_cover_their_line() {
        for row in cell_strips() {
            for side in [Side::Top, Side::Bottom] {
                let dummy = DummyEdge::along(&row, side).unwrap();
                let licons = dummy.pad_licons();
                assert_eq!(licons.len(), row.gate_count());
                let pads: Vec<Rect> = licons.iter().map(|l| l.grow_xy(tech::LICON_8.nm, PAD_ENC_Y)).collect();
                for (i, pad) in pads.iter().enumerate() {
                    let (x0, x1) = row.gate_x(i);
                    assert!(pad.x0 <= x0 && pad.x1 >= x1, "pad {i} leaves its line");
                    if i + 1 < pads.len() {
                        assert!(gap(pad, &pads[i + 1]) >= tech::POLY_2.nm, "pads {i} and {}", i + 1);
                        assert!(row.gate_x(i + 1).0 - pad.x1 >= tech::POLY_2.nm, "pad {i} and line {}", i + 1);
                    }
                    if i > 0 {
                        assert!(pad.x0 - row.gate_x(i - 1).1 >= tech::POLY_2.nm, "pad {i} and line {}", i - 1);
                    }
                    let clear = match side {
                        Side::Top => licons[i].y0 - row.max_w_nm(),
                        _ => -licons[i].y1,
                    };
                    assert!(clear >= tech::LICON_14.nm, "licon {i} to the diffusion");
                }
            }
        }
    }

    #[test]
    fn along_refuses_three_gates_at_the_bare_pitch_and_takes_two() {
        assert!(DummyEdge::along(&strip(MosKind::Nfet, &[true, false, true], 0), Side::Top).is_ok());
        let error = DummyEdge::along(&strip(MosKind::Nfet, &[true, false, false, true], 0), Side::Top).unwrap_err();
        assert_eq!(error.param, "row");
        assert!(error.rule.starts_with("poly.2"), "{error}");
    }

    #[test]
    fn along_refuses_no_side() {
        let error = DummyEdge::along(&cell_strips()[0], Side::None).unwrap_err();
        assert_eq!(error.param, "side");
    }

    #[test]
    fn along_keeps_a_bare_junction_between_two_off_gates() {
        let dummy = DummyEdge::along(&cell_strips()[2], Side::Bottom).unwrap();
        let devices = dummy.devices();
        assert_eq!(devices.len(), 2);
        for device in &devices {
            assert_eq!((device.gate.as_str(), device.body.as_str()), ("VSS", "VSS"), "{device:?}");
        }
        assert_eq!((devices[0].source.as_str(), devices[0].drain.as_str()), ("VSS", "n1"));
        assert_eq!((devices[1].source.as_str(), devices[1].drain.as_str()), ("n1", "VSS"));
        assert!(dummy.rails().is_empty());
        assert_eq!(dummy.layout().on(Layer::Met1).count(), 0);
    }

    #[test]
    fn along_ties_every_licon_and_junction_to_the_bar() {
        for row in cell_strips() {
            let dummy = DummyEdge::along(&row, Side::Top).unwrap();
            let bar = dummy.bar();
            for licon in dummy.pad_licons() {
                assert!(bar.contains(&licon) && licon.x0 - bar.x0 >= tech::LI_5.nm && bar.x1 - licon.x1 >= tech::LI_5.nm);
            }
            let li: Vec<Rect> = dummy.layout().on(Layer::Li).copied().collect();
            for j in 0..=row.gate_count() {
                if let Some(junction) = dummy.row().junction_li(j) {
                    assert!(li.iter().any(|r| r.contains(&junction) && r.overlaps(&bar)), "junction {j}");
                }
            }
        }
    }
}
