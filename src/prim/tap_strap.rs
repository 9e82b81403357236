//! TapStrap: a continuous substrate or well tap with licons, li1, mcons and a met1 rail over it.
//!
//! A ptap ties the p-substrate (psdm over tap); an ntap ties an n-well (nsdm over tap, inside an
//! n-well drawn with difftap.10). `Both` draws a ptap strap and, above it, an ntap strap in its
//! well, as a row edge that carries both supplies. Drawn along x from x = 0 with the (first)
//! strap's lower edge on y = 0; `Orientation::Vertical` turns the drawing about y = x.

use crate::error::ParamError;
use crate::geom::{floor_grid, on_grid, um_text, Nm, Rect};
use crate::layout::Layout;
use crate::tech::{self, Layer};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    Ptap,
    Ntap,
    Both,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Orientation {
    Horizontal,
    Vertical,
}

/// Across the strap: one licon with licon.5c-sized margins; the met1 rail holds m1.5 there.
pub const ACROSS_NM: Nm = tech::LICON_1.nm + 2 * tech::M1_5.nm;
/// One contact pitch for licons and mcons alike: ct.2 is the larger spacing.
const PITCH_NM: Nm = tech::CT_1.nm + tech::CT_2.nm;
/// The shortest strap: one licon with licon.7 at both ends.
pub const MIN_LENGTH_NM: Nm = tech::LICON_1.nm + 2 * tech::LICON_7.nm;
/// Gap from the ptap strap to the ntap strap in `Both`: difftap.11 to the well, difftap.10 inside.
const BOTH_GAP_NM: Nm = tech::DIFFTAP_11.nm + tech::DIFFTAP_10.nm;

#[derive(Clone, Debug)]
pub struct TapStrap {
    kind: TapKind,
    length_nm: Nm,
    orient: Orientation,
    /// The net of the ptap strap (or of the ntap strap for `Ntap`).
    net: String,
    /// The ntap strap's net in `Both`.
    net_n: String,
}

impl TapStrap {
    /// A strap of `length_nm`; `net` ties the ptap (or the ntap for `Ntap`), `net_n` the ntap of
    /// `Both` (ignored otherwise).
    pub fn new(kind: TapKind, length_nm: Nm, orient: Orientation, net: &str, net_n: &str) -> Result<TapStrap, ParamError> {
        on_grid("length_nm", length_nm)?;
        if length_nm < MIN_LENGTH_NM {
            return Err(ParamError::new(
                "length_nm",
                format!("{} um", um_text(length_nm)),
                format!("{} (one licon and 0.12 um of tap at each end: at least {} um)", tech::LICON_7.text(), um_text(MIN_LENGTH_NM)),
            ));
        }
        for (p, n) in [("net", net), ("net_n", net_n)] {
            if (p == "net" || kind == TapKind::Both) && (n.is_empty() || n.chars().any(|c| c.is_whitespace())) {
                return Err(ParamError::new(p, format!("{n:?}"), "a net name is one word"));
            }
        }
        Ok(TapStrap { kind, length_nm, orient, net: net.to_string(), net_n: net_n.to_string() })
    }

    pub fn length_nm(&self) -> Nm {
        self.length_nm
    }

    /// The extent across the strap, from the lowest to the highest drawn edge of tap (not well).
    pub fn across_nm(&self) -> Nm {
        match self.kind {
            TapKind::Both => 2 * ACROSS_NM + BOTH_GAP_NM,
            _ => ACROSS_NM,
        }
    }

    /// The met1 rail of each strap, in drawing order (ptap first), with its net.
    pub fn rails(&self) -> Vec<(Rect, String)> {
        let mut out = vec![];
        match self.kind {
            TapKind::Ptap | TapKind::Ntap => out.push((Rect::new(0, 0, self.length_nm, ACROSS_NM), self.net.clone())),
            TapKind::Both => {
                out.push((Rect::new(0, 0, self.length_nm, ACROSS_NM), self.net.clone()));
                let y0 = ACROSS_NM + BOTH_GAP_NM;
                out.push((Rect::new(0, y0, self.length_nm, y0 + ACROSS_NM), self.net_n.clone()));
            }
        }
        out.into_iter().map(|(r, n)| (self.turn(r), n)).collect()
    }

    fn turn(&self, r: Rect) -> Rect {
        match self.orient {
            Orientation::Horizontal => r,
            Orientation::Vertical => r.transpose(),
        }
    }

    /// One strap along x with its lower edge at `y0`.
    fn strap(&self, lay: &mut Layout, y0: Nm, n_type: bool, net: &str) {
        let len = self.length_nm;
        let tap = Rect::new(0, y0, len, y0 + ACROSS_NM);
        lay.add_net(Layer::Tap, self.turn(tap), net);
        let implant = if n_type { Layer::Nsdm } else { Layer::Psdm };
        lay.add(implant, self.turn(tap.grow(tech::NSD_5A.nm)));
        if n_type {
            lay.add(Layer::Nwell, self.turn(tap.grow(tech::DIFFTAP_10.nm).at_least(tech::NWELL_1.nm, tech::NWELL_1.nm)));
        }
        let c = tech::LICON_1.nm;
        let count = (len - 2 * tech::LICON_7.nm - c) / PITCH_NM + 1;
        let span = c + (count - 1) * PITCH_NM;
        let x0 = floor_grid((len - span) / 2);
        let cy0 = y0 + tech::M1_5.nm;
        for k in 0..count {
            let cut = Rect::new(x0 + k * PITCH_NM, cy0, x0 + k * PITCH_NM + c, cy0 + c);
            lay.add_net(Layer::Licon, self.turn(cut), net);
            lay.add_net(Layer::Mcon, self.turn(cut), net);
        }
        lay.add_net(Layer::Li, self.turn(Rect::new(x0 - 85, cy0, x0 + span + 85, cy0 + c)), net);
        lay.add_net(Layer::Met1, self.turn(tap), net);
    }

    pub fn layout(&self) -> Layout {
        let mut lay = Layout::new();
        match self.kind {
            TapKind::Ptap => self.strap(&mut lay, 0, false, &self.net.clone()),
            TapKind::Ntap => self.strap(&mut lay, 0, true, &self.net.clone()),
            TapKind::Both => {
                self.strap(&mut lay, 0, false, &self.net.clone());
                self.strap(&mut lay, ACROSS_NM + BOTH_GAP_NM, true, &self.net_n.clone());
            }
        }
        lay
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn length_limit_is_licon_7() {
        let e = TapStrap::new(TapKind::Ptap, MIN_LENGTH_NM - 5, Orientation::Horizontal, "VSS", "").unwrap_err();
        assert_eq!(e.param, "length_nm");
        assert!(e.rule.starts_with("licon.7"), "{e}");
        assert!(TapStrap::new(TapKind::Ptap, MIN_LENGTH_NM, Orientation::Horizontal, "VSS", "").is_ok());
    }

    #[test]
    fn vertical_is_the_horizontal_turned() {
        let h = TapStrap::new(TapKind::Ntap, 2000, Orientation::Horizontal, "VDD", "").unwrap().layout();
        let v = TapStrap::new(TapKind::Ntap, 2000, Orientation::Vertical, "VDD", "").unwrap().layout();
        for (a, b) in h.shapes.iter().zip(v.shapes.iter()) {
            assert_eq!(a.rect.transpose(), b.rect);
        }
    }

    #[test]
    fn contacts_fill_the_strap_at_one_pitch() {
        let t = TapStrap::new(TapKind::Ptap, 5000, Orientation::Horizontal, "VSS", "").unwrap().layout();
        let n = t.on(Layer::Licon).count();
        assert_eq!(n, (5000 - 240 - 170) / 360 + 1);
        assert_eq!(t.on(Layer::Mcon).count(), n);
    }
}
