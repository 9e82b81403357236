use crate::error::ParamError;
use crate::geom::{floor_grid, on_grid, um_text, Nm, Rect};
use crate::layout::Layout;
use crate::tech::{self, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    Ptap,
    /// the ptap ring, and outside it an ntap ring in its own n-well
    PtapNtap,
}

pub const PTAP_NET: &str = "VSS";
pub const NTAP_NET: &str = "VDD";

/// A licon keeps licon.7 of tap on all four sides, so that one fits in each corner square as well
/// as along a side.
pub const MIN_WIDTH_NM: Nm = tech::LICON_1.nm + 2 * tech::LICON_7.nm;
/// one diffusion of difftap.1 with its implant
pub const MIN_INNER_NM: Nm = tech::DIFFTAP_1.nm + 2 * tech::NSD_5A.nm;
/// A psdm shape inside may reach the box's edge, so the ring's psdm keeps nsdm.1 from the box.
/// That also covers difftap.3 to diffusion, difftap.11 to an n-well, m1.2 and li.3 inside.
pub const PTAP_GAP_NM: Nm = tech::NSDM_1.nm + tech::NSD_5A.nm;
/// ct.2 is wider than licon.2, so one pitch serves licons and mcons
pub const PITCH_NM: Nm = tech::CT_1.nm + tech::CT_2.nm;
/// li.5 (0.08) with 5 nm to spare, past the corner licons
const LI_END: Nm = 85;

const _: () = assert!(PTAP_GAP_NM >= tech::DIFFTAP_3.nm && PTAP_GAP_NM >= tech::DIFFTAP_11.nm);
const _: () = assert!(PTAP_GAP_NM >= tech::M1_2.nm && PTAP_GAP_NM >= tech::LI_3.nm);

/// bottom, top, left, right, with the top and bottom sides spanning the corners
fn sides(outer: Rect, hole: Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, hole.y0),
        Rect::new(outer.x0, hole.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, hole.y0, hole.x0, hole.y1),
        Rect::new(hole.x1, hole.y0, outer.x1, hole.y1),
    ]
}

/// Licon centres from one corner to the next, both included. The ones between sit at the contact
/// pitch, centred, so that each end gap is at least one pitch.
fn centres(start: Nm, end: Nm) -> Vec<Nm> {
    let steps = (end - start) / PITCH_NM;
    let mut out = vec![start];
    if steps >= 2 {
        let between = steps - 1;
        let first = start + floor_grid((end - start - (between - 1) * PITCH_NM) / 2);
        out.extend((0..between).map(|k| first + k * PITCH_NM));
    }
    out.push(end);
    out
}

/// One closed tap ring. Its met1 ring has the tap's outline.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Ring {
    pub net: &'static str,
    pub n_type: bool,
    pub outer: Rect,
    pub width_nm: Nm,
}

impl Ring {
    pub fn hole(&self) -> Rect {
        self.outer.grow(-self.width_nm)
    }

    pub fn tap(&self) -> [Rect; 4] {
        sides(self.outer, self.hole())
    }

    pub fn met1(&self) -> [Rect; 4] {
        self.tap()
    }

    /// the loop through the licon centres, its corners on the corner licons
    pub fn track(&self) -> Rect {
        let offset = floor_grid((self.width_nm - tech::LICON_1.nm) / 2) + tech::LICON_1.nm / 2;
        self.outer.grow(-offset)
    }

    /// corner licons once, on the bottom and top sides
    pub fn licons(&self) -> Vec<Rect> {
        let track = self.track();
        let size = tech::LICON_1.nm;
        let cut = |x: Nm, y: Nm| Rect::centred(x, y, size, size);
        let across = centres(track.x0, track.x1);
        let up = centres(track.y0, track.y1);
        let mut out = vec![];
        for y in [track.y0, track.y1] {
            out.extend(across.iter().map(|x| cut(*x, y)));
        }
        for x in [track.x0, track.x1] {
            out.extend(up[1..up.len() - 1].iter().map(|y| cut(x, *y)));
        }
        out
    }

    /// A strip over each row of licons. The bottom and top strips reach LI_END past the corner
    /// licons, so that each corner licon keeps li.5 across.
    pub fn li(&self) -> [Rect; 4] {
        let track = self.track();
        let half = tech::LICON_1.nm / 2;
        let reach = half + LI_END;
        [
            Rect::new(track.x0 - reach, track.y0 - half, track.x1 + reach, track.y0 + half),
            Rect::new(track.x0 - reach, track.y1 - half, track.x1 + reach, track.y1 + half),
            Rect::new(track.x0 - half, track.y0 - half, track.x0 + half, track.y1 + half),
            Rect::new(track.x1 - half, track.y0 - half, track.x1 + half, track.y1 + half),
        ]
    }

    /// The longest stretch of the track with no licon, licon edge to licon edge, corners included.
    pub fn longest_bare_nm(&self) -> Nm {
        let track = self.track();
        let (dx, dy) = (track.width(), track.height());
        let mut along: Vec<Nm> = self
            .licons()
            .iter()
            .map(|licon| {
                let centre = licon.centre();
                if centre.y == track.y0 {
                    centre.x - track.x0
                } else if centre.x == track.x1 {
                    dx + centre.y - track.y0
                } else if centre.y == track.y1 {
                    dx + dy + track.x1 - centre.x
                } else {
                    2 * dx + dy + track.y1 - centre.y
                }
            })
            .collect();
        along.sort_unstable();
        along.dedup();
        let perimeter = 2 * (dx + dy);
        let wrap = along[0] + perimeter - along[along.len() - 1];
        let longest = along.windows(2).map(|pair| pair[1] - pair[0]).max().unwrap_or(0).max(wrap);
        longest - tech::LICON_1.nm
    }
}

/// A ptap ring round `inner`, the free area for whatever the ring guards, and for `PtapNtap` an
/// ntap ring in an n-well round that. Anything drawn inside `inner`, implants and wells
/// included, keeps every spacing rule to the rings.
#[derive(Clone, Debug)]
pub struct GuardRing {
    inner: Rect,
    kind: RingKind,
    width_nm: Nm,
}

impl GuardRing {
    pub fn new(inner: Rect, kind: RingKind, width_nm: Nm) -> Result<GuardRing, ParamError> {
        for (param, value) in [("inner.x0", inner.x0), ("inner.y0", inner.y0), ("inner.x1", inner.x1), ("inner.y1", inner.y1)] {
            on_grid(param, value)?;
        }
        on_grid("width_nm", width_nm)?;
        if width_nm < MIN_WIDTH_NM {
            return Err(ParamError::new(
                "width_nm",
                format!("{} um", um_text(width_nm)),
                format!(
                    "{} (licon.1 with licon.7 of tap on every side, so that the corners are contacted too: at least {} um)",
                    tech::LICON_7.text(),
                    um_text(MIN_WIDTH_NM)
                ),
            ));
        }
        for (param, size) in [("inner.width", inner.x1 - inner.x0), ("inner.height", inner.y1 - inner.y0)] {
            if size < MIN_INNER_NM {
                return Err(ParamError::new(
                    param,
                    format!("{} um", um_text(size)),
                    format!(
                        "{} and {} (the box holds at least one diffusion with its implant: at least {} um)",
                        tech::DIFFTAP_1.name,
                        tech::NSD_5A.name,
                        um_text(MIN_INNER_NM)
                    ),
                ));
            }
        }
        Ok(GuardRing { inner, kind, width_nm })
    }

    pub fn inner(&self) -> Rect {
        self.inner
    }

    pub fn kind(&self) -> RingKind {
        self.kind
    }

    pub fn width_nm(&self) -> Nm {
        self.width_nm
    }

    /// The n-well keeps nwell.2a from the box, so that a well inside needs no check against it.
    fn well_gap(&self) -> Nm {
        (PTAP_GAP_NM + self.width_nm + tech::DIFFTAP_11.nm).max(tech::NWELL_2A.nm)
    }

    /// the n-well ring's hole and outline, for `PtapNtap`
    pub fn well(&self) -> Option<(Rect, Rect)> {
        if self.kind == RingKind::Ptap {
            return None;
        }
        let hole = self.inner.grow(self.well_gap());
        let ntap_outer = hole.grow(tech::DIFFTAP_10.nm + self.width_nm);
        let outer = ntap_outer.grow(tech::DIFFTAP_10.nm);
        let extra = (tech::NWELL_1.nm - (outer.x1 - hole.x1)).max(0);
        Some((hole, outer.grow(extra)))
    }

    /// ptap first
    pub fn rings(&self) -> Vec<Ring> {
        let ptap = Ring { net: PTAP_NET, n_type: false, outer: self.inner.grow(PTAP_GAP_NM + self.width_nm), width_nm: self.width_nm };
        let mut out = vec![ptap];
        if let Some((hole, _)) = self.well() {
            let outer = hole.grow(tech::DIFFTAP_10.nm + self.width_nm);
            out.push(Ring { net: NTAP_NET, n_type: true, outer, width_nm: self.width_nm });
        }
        out
    }

    /// the outline of everything drawn, implants and well included
    pub fn outer(&self) -> Rect {
        match self.well() {
            Some((_, outer)) => outer,
            None => self.rings()[0].outer.grow(tech::NSD_5A.nm),
        }
    }

    /// Draws no pin, which is left to the cell.
    pub fn layout(&self) -> Layout {
        let mut layout = Layout::new();
        for ring in self.rings() {
            let net = ring.net;
            for tap in ring.tap() {
                layout.add_net(Layer::Tap, tap, net);
            }

            // implant
            let implant = if ring.n_type { Layer::Nsdm } else { Layer::Psdm };
            let implant_outer = ring.outer.grow(tech::NSD_5A.nm);
            let implant_hole = ring.hole().grow(-tech::NSD_5A.nm);
            for side in sides(implant_outer, implant_hole) {
                layout.add(implant, side);
            }

            // contacts
            for licon in ring.licons() {
                layout.add_net(Layer::Licon, licon, net);
                layout.add_net(Layer::Mcon, licon, net);
            }
            for li in ring.li() {
                layout.add_net(Layer::Li, li, net);
            }
            for met1 in ring.met1() {
                layout.add_net(Layer::Met1, met1, net);
            }
        }

        // well
        if let Some((hole, outer)) = self.well() {
            for side in sides(outer, hole) {
                layout.add_net(Layer::Nwell, side, NTAP_NET);
            }
        }
        layout
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn inner(width: Nm, height: Nm) -> Rect {
        Rect::new(0, 0, width, height)
    }

    fn rings_under_test() -> Vec<GuardRing> {
        let mut out = vec![];
        for kind in [RingKind::Ptap, RingKind::PtapNtap] {
            for (box_width, box_height) in [(MIN_INNER_NM, MIN_INNER_NM), (1300, 700), (4005, 2330)] {
                for ring_width in [MIN_WIDTH_NM, 415, 600, 1000] {
                    out.push(GuardRing::new(inner(box_width, box_height), kind, ring_width).unwrap());
                }
            }
        }
        out
    }

    fn covered(rects: &[Rect], x: Nm, y: Nm) -> bool {
        rects.iter().any(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1)
    }

    /// every 5 nm step of the track
    fn track_points(track: Rect) -> Vec<(Nm, Nm)> {
        let mut out = vec![];
        for x in (track.x0..=track.x1).step_by(5) {
            out.push((x, track.y0));
            out.push((x, track.y1));
        }
        for y in (track.y0..=track.y1).step_by(5) {
            out.push((track.x0, y));
            out.push((track.x1, y));
        }
        out
    }

    #[test]
    fn width_limit_is_licon_7() {
        let error = GuardRing::new(inner(1000, 1000), RingKind::Ptap, MIN_WIDTH_NM - 5).unwrap_err();
        assert_eq!(error.param, "width_nm");
        assert_eq!(error.value, "0.405 um");
        assert!(error.rule.starts_with("licon.7"), "{error}");
        assert!(GuardRing::new(inner(1000, 1000), RingKind::Ptap, MIN_WIDTH_NM).is_ok());
        assert!(GuardRing::new(inner(1000, 1000), RingKind::PtapNtap, MIN_WIDTH_NM - 5).is_err());
        assert!(GuardRing::new(inner(1000, 1000), RingKind::PtapNtap, MIN_WIDTH_NM).is_ok());
    }

    #[test]
    fn inner_box_limit_is_difftap_1_with_its_implant() {
        for kind in [RingKind::Ptap, RingKind::PtapNtap] {
            let error = GuardRing::new(inner(MIN_INNER_NM - 5, 1000), kind, 500).unwrap_err();
            assert_eq!(error.param, "inner.width");
            assert_eq!(error.value, "0.395 um");
            assert!(error.rule.starts_with("difftap.1 and nsd.5a"), "{error}");
            let error = GuardRing::new(inner(1000, MIN_INNER_NM - 5), kind, 500).unwrap_err();
            assert_eq!(error.param, "inner.height");
            assert!(GuardRing::new(inner(MIN_INNER_NM, MIN_INNER_NM), kind, 500).is_ok());
        }
    }

    #[test]
    fn a_reversed_inner_box_is_refused() {
        let reversed = Rect { x0: 1000, y0: 0, x1: 0, y1: 1000 };
        assert_eq!(GuardRing::new(reversed, RingKind::Ptap, 500).unwrap_err().param, "inner.width");
    }

    #[test]
    fn off_grid_values_are_refused_not_rounded() {
        let error = GuardRing::new(inner(1000, 1000), RingKind::Ptap, 412).unwrap_err();
        assert_eq!(error.param, "width_nm");
        assert_eq!(error.value, "0.412 um");
        assert!(error.rule.starts_with("x.1b"), "{error}");
        assert!(GuardRing::new(inner(1000, 1000), RingKind::Ptap, 415).is_ok());
        let off = Rect { x0: 3, y0: 0, x1: 1000, y1: 1000 };
        let error = GuardRing::new(off, RingKind::Ptap, 500).unwrap_err();
        assert_eq!(error.param, "inner.x0");
        assert!(error.rule.starts_with("x.1b"), "{error}");
        assert!(GuardRing::new(Rect { x0: 5, ..off }, RingKind::Ptap, 500).is_ok());
        let off = Rect { x0: 0, y0: 0, x1: 1000, y1: 1002 };
        assert_eq!(GuardRing::new(off, RingKind::Ptap, 500).unwrap_err().param, "inner.y1");
    }

    #[test]
    fn tap_and_met1_close_round_the_box_with_licons_on_every_side() {
        for guard in rings_under_test() {
            for ring in guard.rings() {
                let tap = ring.tap();
                let [bottom, top, left, right] = tap;
                // four sides meeting at the corners
                assert_eq!((left.y0, left.y1), (bottom.y1, top.y0), "{ring:?}");
                assert_eq!((right.y0, right.y1), (bottom.y1, top.y0), "{ring:?}");
                assert_eq!((left.x0, right.x1), (bottom.x0, bottom.x1), "{ring:?}");
                assert_eq!((top.x0, top.x1), (bottom.x0, bottom.x1), "{ring:?}");
                for side in tap {
                    assert!(side.width().min(side.height()) >= MIN_WIDTH_NM, "{side:?}");
                }

                // the whole track covered
                let track = ring.track();
                for (x, y) in track_points(track) {
                    assert!(covered(&ring.tap(), x, y), "tap open at ({x}, {y}) in {ring:?}");
                    assert!(covered(&ring.met1(), x, y), "met1 open at ({x}, {y}) in {ring:?}");
                    assert!(covered(&ring.li(), x, y), "li1 open at ({x}, {y}) in {ring:?}");
                }

                // licons on every side and in every corner
                let licons = ring.licons();
                let centres: Vec<_> = licons.iter().map(|l| l.centre()).collect();
                let count = |at: &dyn Fn(Nm, Nm) -> bool| centres.iter().filter(|c| at(c.x, c.y)).count();
                assert!(count(&|x, y| y == track.y0 && x > track.x0 && x < track.x1) > 0, "bottom {ring:?}");
                assert!(count(&|x, y| y == track.y1 && x > track.x0 && x < track.x1) > 0, "top {ring:?}");
                assert!(count(&|x, y| x == track.x0 && y > track.y0 && y < track.y1) > 0, "left {ring:?}");
                assert!(count(&|x, y| x == track.x1 && y > track.y0 && y < track.y1) > 0, "right {ring:?}");
                for (x, y) in [(track.x0, track.y0), (track.x1, track.y0), (track.x0, track.y1), (track.x1, track.y1)] {
                    assert_eq!(count(&|cx, cy| cx == x && cy == y), 1, "corner ({x}, {y}) of {ring:?}");
                }
                assert!(ring.longest_bare_nm() <= PITCH_NM + PITCH_NM / 2 - tech::LICON_1.nm, "{ring:?}");
            }
        }
    }

    #[test]
    fn licons_keep_licon_7_in_the_tap_and_ct_2_between() {
        for guard in rings_under_test() {
            for ring in guard.rings() {
                let licons = ring.licons();
                for licon in &licons {
                    assert!(ring.outer.grow(-tech::LICON_7.nm).contains(licon), "{licon:?} in {ring:?}");
                    assert!(!ring.hole().grow(tech::LICON_7.nm).overlaps(licon), "{licon:?} in {ring:?}");
                    assert!(covered(&ring.li(), licon.x0, licon.y0) && covered(&ring.li(), licon.x1, licon.y1));
                }
                for (i, a) in licons.iter().enumerate() {
                    for b in &licons[i + 1..] {
                        assert!(!a.grow(tech::CT_2.nm).overlaps(b), "{a:?} and {b:?} in {ring:?}");
                    }
                }
            }
        }
    }

    #[test]
    fn rings_keep_the_rules_to_the_box_and_to_each_other() {
        for guard in rings_under_test() {
            let inner_box = guard.inner();
            let rings = guard.rings();
            let ptap = &rings[0];
            assert_eq!(ptap.hole(), inner_box.grow(PTAP_GAP_NM));
            assert!(ptap.hole().grow(-tech::NSD_5A.nm).contains(&inner_box.grow(tech::NSDM_1.nm)));
            if let Some((hole, outer)) = guard.well() {
                let ntap = &rings[1];
                assert!(hole.contains(&inner_box.grow(tech::NWELL_2A.nm)));
                assert!(hole.contains(&ptap.outer.grow(tech::DIFFTAP_11.nm)));
                assert_eq!(ntap.hole(), hole.grow(tech::DIFFTAP_10.nm));
                assert!(outer.contains(&ntap.outer.grow(tech::DIFFTAP_10.nm)));
                assert!(outer.x1 - hole.x1 >= tech::NWELL_1.nm && outer.y1 - hole.y1 >= tech::NWELL_1.nm);
                // psdm inside the nsdm's hole
                assert!(ntap.hole().grow(-tech::NSD_5A.nm).contains(&ptap.outer.grow(tech::NSD_5A.nm)));
            }
            assert_eq!(guard.outer(), guard.layout().bbox().unwrap());
        }
    }

    #[test]
    fn every_drawn_rectangle_is_on_grid() {
        for guard in rings_under_test() {
            for shape in guard.layout().shapes {
                for v in [shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1] {
                    assert_eq!(v % 5, 0, "{shape:?}");
                }
            }
        }
    }
}
