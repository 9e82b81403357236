use crate::error::ParamError;
use crate::geom::{on_grid, um_text, Nm, Rect};
use crate::layout::Layout;
use crate::netlist::{Mos, MosKind};
use crate::prim::diff_row::{DiffRow, Gate, Junction, Side};
use crate::tech::{self, Layer};

/// Every gate, junction and the body is on the off rail, VSS under nfets and VDD under pfets. The
/// poly contacts and junctions meet on li1 bars above and below the strip, each under a met1 rail.
/// The gates keep DiffRow's contacted pitch, that of the cell's n-strip, because at an array's edge the dummies carry on the cell's poly lines.
#[derive(Clone, Debug)]
pub struct DummyEdge {
    kind: MosKind,
    count: usize,
    row: DiffRow,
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
        Ok(DummyEdge { kind, count, row })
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

    /// the met1 rails over the li1 bars, top first
    pub fn rails(&self) -> Vec<Rect> {
        self.bars().iter().map(|bar| bar.grow_xy(0, tech::M1_4.nm)).collect()
    }

    pub fn layout(&self) -> Layout {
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
}
