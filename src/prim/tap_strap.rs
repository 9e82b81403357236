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

pub const ACROSS_NM: Nm = tech::LICON_1.nm + 2 * tech::M1_5.nm;
/// ct.2 is wider than licon.2, so one pitch serves licons and mcons
const PITCH_NM: Nm = tech::CT_1.nm + tech::CT_2.nm;
pub const MIN_LENGTH_NM: Nm = tech::LICON_1.nm + 2 * tech::LICON_7.nm;
/// ptap to ntap in `Both`, difftap.11 to the well and difftap.10 inside it
const BOTH_GAP_NM: Nm = tech::DIFFTAP_11.nm + tech::DIFFTAP_10.nm;

/// Drawn along x from x = 0 with the first strap's lower edge on y = 0, and turned about y = x
/// when `Vertical`. `Both` draws a ptap strap and above it an ntap strap in its well.
#[derive(Clone, Debug)]
pub struct TapStrap {
    kind: TapKind,
    length_nm: Nm,
    orientation: Orientation,
    /// the ptap's net, or the ntap's for `Ntap`
    net: String,
    /// the ntap's net in `Both`, ignored otherwise
    net_n: String,
}

impl TapStrap {
    pub fn new(kind: TapKind, length_nm: Nm, orientation: Orientation, net: &str, net_n: &str) -> Result<TapStrap, ParamError> {
        on_grid("length_nm", length_nm)?;
        if length_nm < MIN_LENGTH_NM {
            return Err(ParamError::new(
                "length_nm",
                format!("{} um", um_text(length_nm)),
                format!("{} (one licon and 0.12 um of tap at each end: at least {} um)", tech::LICON_7.text(), um_text(MIN_LENGTH_NM)),
            ));
        }
        for (param, name) in [("net", net), ("net_n", net_n)] {
            if (param == "net" || kind == TapKind::Both) && (name.is_empty() || name.chars().any(|c| c.is_whitespace())) {
                return Err(ParamError::new(param, format!("{name:?}"), "a net name is one word"));
            }
        }
        Ok(TapStrap { kind, length_nm, orientation, net: net.to_string(), net_n: net_n.to_string() })
    }

    pub fn length_nm(&self) -> Nm {
        self.length_nm
    }

    /// tap edge to tap edge, well not included
    pub fn across_nm(&self) -> Nm {
        match self.kind {
            TapKind::Both => 2 * ACROSS_NM + BOTH_GAP_NM,
            _ => ACROSS_NM,
        }
    }

    /// ptap first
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
        out.into_iter().map(|(rect, net)| (self.turn(rect), net)).collect()
    }

    fn turn(&self, rect: Rect) -> Rect {
        match self.orientation {
            Orientation::Horizontal => rect,
            Orientation::Vertical => rect.transpose(),
        }
    }

    fn strap(&self, layout: &mut Layout, y0: Nm, n_type: bool, net: &str) {
        let length = self.length_nm;
        let tap = Rect::new(0, y0, length, y0 + ACROSS_NM);
        layout.add_net(Layer::Tap, self.turn(tap), net);
        let implant = if n_type { Layer::Nsdm } else { Layer::Psdm };
        layout.add(implant, self.turn(tap.grow(tech::NSD_5A.nm)));
        if n_type {
            layout.add(Layer::Nwell, self.turn(tap.grow(tech::DIFFTAP_10.nm).at_least(tech::NWELL_1.nm, tech::NWELL_1.nm)));
        }

        // contacts
        let size = tech::LICON_1.nm;
        let count = (length - 2 * tech::LICON_7.nm - size) / PITCH_NM + 1;
        let span = size + (count - 1) * PITCH_NM;
        let x0 = floor_grid((length - span) / 2);
        let cut_y0 = y0 + tech::M1_5.nm;
        for k in 0..count {
            let cut = Rect::new(x0 + k * PITCH_NM, cut_y0, x0 + k * PITCH_NM + size, cut_y0 + size);
            layout.add_net(Layer::Licon, self.turn(cut), net);
            layout.add_net(Layer::Mcon, self.turn(cut), net);
        }
        layout.add_net(Layer::Li, self.turn(Rect::new(x0 - 85, cut_y0, x0 + span + 85, cut_y0 + size)), net);
        layout.add_net(Layer::Met1, self.turn(tap), net);
    }

    pub fn layout(&self) -> Layout {
        let mut layout = Layout::new();
        match self.kind {
            TapKind::Ptap => self.strap(&mut layout, 0, false, &self.net.clone()),
            TapKind::Ntap => self.strap(&mut layout, 0, true, &self.net.clone()),
            TapKind::Both => {
                self.strap(&mut layout, 0, false, &self.net.clone());
                self.strap(&mut layout, ACROSS_NM + BOTH_GAP_NM, true, &self.net_n.clone());
            }
        }
        layout
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn length_limit_is_licon_7() {
        let error = TapStrap::new(TapKind::Ptap, MIN_LENGTH_NM - 5, Orientation::Horizontal, "VSS", "").unwrap_err();
        assert_eq!(error.param, "length_nm");
        assert!(error.rule.starts_with("licon.7"), "{error}");
        assert!(TapStrap::new(TapKind::Ptap, MIN_LENGTH_NM, Orientation::Horizontal, "VSS", "").is_ok());
    }

    #[test]
    fn vertical_is_the_horizontal_turned() {
        let horizontal = TapStrap::new(TapKind::Ntap, 2000, Orientation::Horizontal, "VDD", "").unwrap().layout();
        let vertical = TapStrap::new(TapKind::Ntap, 2000, Orientation::Vertical, "VDD", "").unwrap().layout();
        for (a, b) in horizontal.shapes.iter().zip(vertical.shapes.iter()) {
            assert_eq!(a.rect.transpose(), b.rect);
        }
    }

    #[test]
    fn contacts_fill_the_strap_at_one_pitch() {
        let layout = TapStrap::new(TapKind::Ptap, 5000, Orientation::Horizontal, "VSS", "").unwrap().layout();
        let licons = layout.on(Layer::Licon).count();
        // licon.7 at both ends, one licon, then ct.1 + ct.2 a step
        assert_eq!(licons, (5000 - 240 - 170) / 360 + 1);
        assert_eq!(layout.on(Layer::Mcon).count(), licons);
    }
}
