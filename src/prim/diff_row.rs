//! DiffRow: one diffusion strip with its gates, the brick every transistor of the library sits in.
//!
//! The strip runs along x with its bottom edge on y = 0; each gate is a vertical poly line with
//! its own width (the local diffusion height) and length. Where neighbouring widths differ the
//! diffusion jogs inside the junction between them. A contacted junction gets a column of licons
//! under a li1 strip; an uncontacted one is a series node (its net is internal to the cell).
//! Each gate's poly contact sits on a pad above (`Side::Top`) or below (`Side::Bottom`) the
//! strip; neighbouring gates alternate so that their pads keep poly.2 from each other.

use crate::error::ParamError;
use crate::geom::{floor_grid, on_grid, um_text, Nm, Rect};
use crate::layout::Layout;
use crate::netlist::{Mos, MosKind};
use crate::tech::{self, Layer};

/// Which side of the strip a gate's poly contact pad sits on; `None` draws the bare gate line
/// with an end cap on both sides, for a cell that joins or contacts the poly itself.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
    None,
}

/// One gate: its channel width and length and the net on its poly.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Gate {
    pub w_nm: Nm,
    pub l_nm: Nm,
    pub net: String,
    pub side: Side,
    /// The device's name; empty gives `<prefix><index>`.
    pub device: String,
}

impl Gate {
    pub fn new(w_nm: Nm, l_nm: Nm, net: &str, side: Side) -> Self {
        Gate { w_nm, l_nm, net: net.to_string(), side, device: String::new() }
    }
    /// A gate whose transistor carries its own name (PG1, PD1, ...).
    pub fn named(device: &str, w_nm: Nm, l_nm: Nm, net: &str, side: Side) -> Self {
        Gate { w_nm, l_nm, net: net.to_string(), side, device: device.to_string() }
    }
}

/// One junction (source or drain region) and whether it gets contacts.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Junction {
    pub net: String,
    pub contacted: bool,
    /// A width the junction keeps at least, for a cell that places poly contacts beside it;
    /// 0 leaves the rule minimum.
    pub min_nm: Nm,
}

impl Junction {
    pub fn contacted(net: &str) -> Self {
        Junction { net: net.to_string(), contacted: true, min_nm: 0 }
    }
    /// A series node: no licon, so the net exists only inside the diffusion.
    pub fn bare(net: &str) -> Self {
        Junction { net: net.to_string(), contacted: false, min_nm: 0 }
    }
    /// A contacted junction at least `min_nm` wide (its licons stay licon.11 from the left gate).
    pub fn contacted_wide(net: &str, min_nm: Nm) -> Self {
        Junction { net: net.to_string(), contacted: true, min_nm }
    }
}

/// Distance from a diff licon to the diffusion's outer end: licon.11 to the gate, the licon,
/// and licon.5c beyond it.
const END_CONTACTED: Nm = tech::LICON_11.nm + tech::LICON_1.nm + tech::LICON_5C.nm;
/// An uncontacted end: poly.7.
const END_BARE: Nm = tech::POLY_7.nm;
/// A contacted junction between two gates: licon.11 on both sides of one licon.
const INNER_CONTACTED: Nm = 2 * tech::LICON_11.nm + tech::LICON_1.nm;
/// An uncontacted junction between two gates of equal width: poly.2 between the gates.
const INNER_BARE: Nm = tech::POLY_2.nm;
/// A junction where the width changes: the wider gate keeps poly.7 of full-height diffusion,
/// and the narrower gate's end cap keeps poly.4 from the taller diffusion.
const INNER_JOG: Nm = tech::POLY_7.nm + tech::POLY_4.nm;
/// Licon to the junction's li1 strip end: li.5 (0.08) with 5 nm to spare, so li.6 holds.
const LI_END: Nm = 85;
/// Poly pad around a poly licon: licon.8 across the gate, licon.8a along it.
const PAD_W: Nm = tech::LICON_1.nm + 2 * tech::LICON_8.nm;
const PAD_ENC_Y: Nm = tech::LICON_8A.nm;
/// A gate's li1 strip over its poly licon runs across the gate, li.5 beyond the licon (+5 nm).
const GATE_LI_W: Nm = tech::LICON_1.nm + 2 * 85;
/// Poly licon offset from the tallest diffusion edge: the junction li1 may reach 45 nm past the
/// diffusion (licon.5a inside, li.5 + 5 nm beyond), then li.3 to the gate's li1.
const PAD_OFFSET: Nm = (LI_END - tech::LICON_5A.nm) + tech::LI_3.nm;
/// Beside an uncontacted junction the neighbour's end cap (poly.8) is only poly.2 - 0.06 away
/// across, so the pad rises above it by poly.2.
const PAD_OFFSET_RAISED: Nm = tech::POLY_8.nm + tech::POLY_2.nm + tech::LICON_8A.nm;

/// A strip of transistors of one kind.
#[derive(Clone, Debug)]
pub struct DiffRow {
    kind: MosKind,
    gates: Vec<Gate>,
    junctions: Vec<Junction>,
    body: String,
    prefix: String,
    /// x of each gate's left edge.
    gate_x: Vec<Nm>,
    /// x range of each junction's diffusion.
    junction_x: Vec<(Nm, Nm)>,
}

fn check_net(param: &str, net: &str) -> Result<(), ParamError> {
    if net.is_empty() || net.chars().any(|c| c.is_whitespace()) {
        return Err(ParamError::new(param, format!("{net:?}"), "a net name is one word"));
    }
    Ok(())
}

impl DiffRow {
    /// A row of `gates.len()` transistors of `kind`, with `gates.len() + 1` junctions, the body
    /// tied to `body`, and devices named `<prefix>0`, `<prefix>1`, ...
    pub fn new(kind: MosKind, gates: Vec<Gate>, junctions: Vec<Junction>, body: &str, prefix: &str) -> Result<DiffRow, ParamError> {
        if gates.is_empty() {
            return Err(ParamError::new("gates", "0", "a row holds at least one gate"));
        }
        if junctions.len() != gates.len() + 1 {
            return Err(ParamError::new(
                "junctions",
                junctions.len().to_string(),
                format!("a row of {} gates has {} junctions", gates.len(), gates.len() + 1),
            ));
        }
        for (i, g) in gates.iter().enumerate() {
            let p = format!("gate[{i}].w_nm");
            on_grid(&p, g.w_nm)?;
            if g.w_nm < tech::DIFFTAP_2.nm {
                return Err(ParamError::new(p, format!("{} um", um_text(g.w_nm)), tech::DIFFTAP_2.text()));
            }
            let p = format!("gate[{i}].l_nm");
            on_grid(&p, g.l_nm)?;
            if g.l_nm < tech::POLY_1A.nm {
                return Err(ParamError::new(p, format!("{} um", um_text(g.l_nm)), tech::POLY_1A.text()));
            }
            check_net(&format!("gate[{i}].net"), &g.net)?;
        }
        for (i, j) in junctions.iter().enumerate() {
            check_net(&format!("junction[{i}].net"), &j.net)?;
            on_grid(&format!("junction[{i}].min_nm"), j.min_nm)?;
        }
        check_net("body", body)?;
        if prefix.is_empty() {
            return Err(ParamError::new("prefix", "\"\"", "devices need a name prefix"));
        }
        // Gate pads on one side must keep poly.2 from each other.
        for i in 1..gates.len() {
            if gates[i].side == gates[i - 1].side && gates[i].side != Side::None {
                return Err(ParamError::new(
                    format!("gate[{i}].side"),
                    format!("{:?}", gates[i].side),
                    format!("{}: neighbouring gates put their contact pads on opposite sides", tech::POLY_2.name),
                ));
            }
        }
        let n = gates.len();
        let mut gate_x = Vec::with_capacity(n);
        let mut junction_x = Vec::with_capacity(n + 1);
        let mut x = 0;
        for j in 0..=n {
            let w = if j == 0 || j == n {
                if junctions[j].contacted { END_CONTACTED } else { END_BARE }
            } else if gates[j - 1].w_nm != gates[j].w_nm {
                INNER_JOG.max(if junctions[j].contacted { INNER_CONTACTED } else { INNER_BARE })
            } else if junctions[j].contacted {
                INNER_CONTACTED
            } else {
                INNER_BARE
            };
            let w = w.max(junctions[j].min_nm);
            junction_x.push((x, x + w));
            x += w;
            if j < n {
                gate_x.push(x);
                x += gates[j].l_nm;
            }
        }
        Ok(DiffRow { kind, gates, junctions, body: body.to_string(), prefix: prefix.to_string(), gate_x, junction_x })
    }

    pub fn kind(&self) -> MosKind {
        self.kind
    }

    /// The diffusion's length along x.
    pub fn length_nm(&self) -> Nm {
        self.junction_x.last().expect("at least two junctions").1
    }

    /// The tallest gate width: the diffusion's top edge.
    pub fn max_w_nm(&self) -> Nm {
        self.gates.iter().map(|g| g.w_nm).max().expect("at least one gate")
    }

    /// x centre of gate `i` (on the grid).
    pub fn gate_centre_x(&self, i: usize) -> Nm {
        self.gate_x[i] + floor_grid(self.gates[i].l_nm / 2)
    }

    /// The devices, gate i between junction i (source) and junction i + 1 (drain).
    pub fn devices(&self) -> Vec<Mos> {
        self.gates
            .iter()
            .enumerate()
            .map(|(i, g)| Mos {
                name: if g.device.is_empty() { format!("{}{}", self.prefix, i) } else { g.device.clone() },
                kind: self.kind,
                d: self.junctions[i + 1].net.clone(),
                g: g.net.clone(),
                s: self.junctions[i].net.clone(),
                b: self.body.clone(),
                w_nm: g.w_nm,
                l_nm: g.l_nm,
            })
            .collect()
    }

    /// The diffusion height under junction `j` at its narrower side.
    fn junction_min_w(&self, j: usize) -> Nm {
        let n = self.gates.len();
        if j == 0 {
            self.gates[0].w_nm
        } else if j == n {
            self.gates[n - 1].w_nm
        } else {
            self.gates[j - 1].w_nm.min(self.gates[j].w_nm)
        }
    }

    /// The licons of contacted junction `j`, or an empty list for a bare one.
    pub fn junction_licons(&self, j: usize) -> Vec<Rect> {
        if !self.junctions[j].contacted {
            return vec![];
        }
        let (jx0, jx1) = self.junction_x[j];
        let lx0 = if j == 0 { jx1 - tech::LICON_11.nm - tech::LICON_1.nm } else { jx0 + tech::LICON_11.nm };
        let c = tech::LICON_1.nm;
        let pitch = c + tech::LICON_2.nm;
        let wmin = self.junction_min_w(j);
        let count = (wmin - 2 * tech::LICON_5A.nm - c) / pitch + 1;
        let span = c + (count - 1) * pitch;
        let y0 = floor_grid((wmin - span) / 2);
        (0..count).map(|k| Rect::new(lx0, y0 + k * pitch, lx0 + c, y0 + k * pitch + c)).collect()
    }

    /// The li1 strip over contacted junction `j`.
    pub fn junction_li(&self, j: usize) -> Option<Rect> {
        let l = self.junction_licons(j);
        let (first, last) = (l.first()?, l.last()?);
        Some(Rect::new(first.x0, first.y0 - LI_END, last.x1, last.y1 + LI_END))
    }

    /// Whether gate `i` stands beside an uncontacted junction shared with another gate.
    fn raised(&self, i: usize) -> bool {
        let n = self.gates.len();
        (i > 0 && !self.junctions[i].contacted) || (i + 1 < n && !self.junctions[i + 1].contacted)
    }

    /// The gate's poly line: x range and the diffusion it crosses.
    pub fn gate_x(&self, i: usize) -> (Nm, Nm) {
        (self.gate_x[i], self.gate_x[i] + self.gates[i].l_nm)
    }

    /// The gate's width.
    pub fn gate_w(&self, i: usize) -> Nm {
        self.gates[i].w_nm
    }

    /// The poly licon of gate `i` (a gate with `Side::None` has none: this panics).
    pub fn gate_licon(&self, i: usize) -> Rect {
        let mut off = if self.raised(i) { PAD_OFFSET_RAISED } else { PAD_OFFSET };
        if self.kind == MosKind::Pfet {
            // The poly licon keeps npc's psdm keep-out from p+ diffusion.
            off = off.max(tech::LICON_9_PSDM_5A.nm);
        }
        let cx = self.gate_centre_x(i);
        let c = tech::LICON_1.nm;
        match self.gates[i].side {
            Side::Top => {
                let y0 = self.max_w_nm() + off;
                Rect::new(cx - c / 2, y0, cx - c / 2 + c, y0 + c)
            }
            Side::Bottom => Rect::new(cx - c / 2, -off - c, cx - c / 2 + c, -off),
            Side::None => panic!("gate {i} of this row has no poly contact"),
        }
    }

    /// The li1 strip over gate `i`'s poly licon.
    pub fn gate_li(&self, i: usize) -> Rect {
        let l = self.gate_licon(i);
        Rect::new(l.x0 - (GATE_LI_W - l.width()) / 2, l.y0, l.x1 + (GATE_LI_W - l.width()) / 2, l.y1)
    }

    /// The layout of the row: diffusion, implant, n-well for a pfet, poly with pads and npc,
    /// licons and li1. Metal is the cell's.
    pub fn layout(&self) -> Layout {
        let mut lay = Layout::new();
        let n = self.gates.len();
        // Diffusion, as segments of constant height merged where neighbours match.
        let mut segs: Vec<(Nm, Nm, Nm, Option<String>)> = vec![];
        for j in 0..=n {
            let (jx0, jx1) = self.junction_x[j];
            let net = Some(self.junctions[j].net.clone());
            if j == 0 {
                segs.push((jx0, jx1, self.gates[0].w_nm, net));
            } else if j == n {
                segs.push((jx0, jx1, self.gates[n - 1].w_nm, net));
            } else {
                let (wl, wr) = (self.gates[j - 1].w_nm, self.gates[j].w_nm);
                // The jog sits poly.7 from the wider gate.
                let mid = if wl > wr { jx0 + tech::POLY_7.nm } else if wr > wl { jx1 - tech::POLY_7.nm } else { jx1 };
                segs.push((jx0, mid, wl, net.clone()));
                if mid < jx1 {
                    segs.push((mid, jx1, wr, net));
                }
            }
            if j < n {
                segs.push((self.gate_x[j], self.gate_x[j] + self.gates[j].l_nm, self.gates[j].w_nm, None));
            }
        }
        let mut merged: Vec<(Nm, Nm, Nm)> = vec![];
        for (x0, x1, h, _) in &segs {
            match merged.last_mut() {
                Some(last) if last.2 == *h && last.1 == *x0 => last.1 = *x1,
                _ => merged.push((*x0, *x1, *h)),
            }
        }
        for (x0, x1, h) in &merged {
            lay.add(Layer::Diff, Rect::new(*x0, 0, *x1, *h));
        }
        let diff_box = Rect::new(0, 0, self.length_nm(), self.max_w_nm());
        match self.kind {
            MosKind::Nfet => lay.add(Layer::Nsdm, diff_box.grow(tech::NSD_5A.nm)),
            MosKind::Pfet => {
                lay.add(Layer::Psdm, diff_box.grow(tech::NSD_5A.nm));
                lay.add(Layer::Nwell, diff_box.grow(tech::DIFFTAP_8.nm).at_least(tech::NWELL_1.nm, tech::NWELL_1.nm));
            }
        }
        // Junction contacts.
        for j in 0..=n {
            for l in self.junction_licons(j) {
                lay.add_net(Layer::Licon, l, &self.junctions[j].net);
            }
            if let Some(li) = self.junction_li(j) {
                lay.add_net(Layer::Li, li, &self.junctions[j].net);
            }
        }
        // Gates, pads, poly licons, npc and li1.
        for (i, g) in self.gates.iter().enumerate() {
            let (gx0, gx1) = (self.gate_x[i], self.gate_x[i] + g.l_nm);
            if g.side == Side::None {
                lay.add_net(Layer::Poly, Rect::new(gx0, -tech::POLY_8.nm, gx1, g.w_nm + tech::POLY_8.nm), &g.net);
                continue;
            }
            let licon = self.gate_licon(i);
            let cx = self.gate_centre_x(i);
            let pad_x0 = (cx - PAD_W / 2).min(gx0);
            let pad_x1 = (cx - PAD_W / 2 + PAD_W).max(gx1);
            let pad = Rect::new(pad_x0, licon.y0 - PAD_ENC_Y, pad_x1, licon.y1 + PAD_ENC_Y);
            let line = match g.side {
                Side::Top => Rect::new(gx0, -tech::POLY_8.nm, gx1, pad.y0),
                Side::Bottom => Rect::new(gx0, pad.y1, gx1, g.w_nm + tech::POLY_8.nm),
                Side::None => unreachable!(),
            };
            lay.add_net(Layer::Poly, line, &g.net);
            lay.add_net(Layer::Poly, pad, &g.net);
            lay.add_net(Layer::Licon, licon, &g.net);
            lay.add(Layer::Npc, licon.grow(tech::LICON_9.nm));
            lay.add_net(Layer::Li, self.gate_li(i), &g.net);
        }
        lay
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(ws: &[Nm], ls: &[Nm], contacts: &[bool]) -> Result<DiffRow, ParamError> {
        let gates = ws
            .iter()
            .zip(ls)
            .enumerate()
            .map(|(i, (w, l))| Gate::new(*w, *l, &format!("g{i}"), if i % 2 == 0 { Side::Top } else { Side::Bottom }))
            .collect();
        let junctions = contacts
            .iter()
            .enumerate()
            .map(|(i, c)| if *c { Junction::contacted(&format!("j{i}")) } else { Junction::bare(&format!("j{i}")) })
            .collect();
        DiffRow::new(MosKind::Nfet, gates, junctions, "VSS", "M")
    }

    #[test]
    fn width_limit_is_difftap_2() {
        let e = row(&[415], &[150], &[true, true]).unwrap_err();
        assert_eq!(e.param, "gate[0].w_nm");
        assert!(e.rule.starts_with("difftap.2"), "{e}");
        assert!(row(&[420], &[150], &[true, true]).is_ok());
    }

    #[test]
    fn length_limit_is_poly_1a() {
        let e = row(&[420], &[145], &[true, true]).unwrap_err();
        assert_eq!(e.param, "gate[0].l_nm");
        assert!(e.rule.starts_with("poly.1a"), "{e}");
        assert!(row(&[420], &[150], &[true, true]).is_ok());
    }

    #[test]
    fn off_grid_width_is_refused_not_rounded() {
        // 0.4225 um is 422.5 nm: no integer nm value can even hold it; 0.4220 is off the 5 nm grid.
        let e = row(&[422], &[150], &[true, true]).unwrap_err();
        assert!(e.rule.starts_with("x.1b"), "{e}");
    }

    #[test]
    fn zero_gates_and_wrong_junction_count_are_refused() {
        assert_eq!(row(&[], &[], &[true]).unwrap_err().param, "gates");
        assert_eq!(row(&[420], &[150], &[true]).unwrap_err().param, "junctions");
    }

    #[test]
    fn contacted_pitch_is_0_43_and_bare_pitch_0_36() {
        let r = row(&[420, 420, 420], &[150, 150, 150], &[true, true, false, true]).unwrap();
        assert_eq!(r.gate_x[1] - r.gate_x[0], 430);
        assert_eq!(r.gate_x[2] - r.gate_x[1], 360);
    }

    #[test]
    fn a_jog_keeps_poly_7_and_poly_4() {
        let r = row(&[840, 420], &[150, 150], &[true, true, true]).unwrap();
        assert_eq!(r.gate_x[1] - (r.gate_x[0] + 150), 325);
        let lay = r.layout();
        let diffs: Vec<_> = lay.on(Layer::Diff).collect();
        assert_eq!(diffs.len(), 2, "{diffs:?}");
    }

    #[test]
    fn every_drawn_rectangle_is_on_grid() {
        let r = row(&[2000, 420, 1005], &[150, 155, 500], &[true, false, true, false]).unwrap();
        for s in r.layout().shapes {
            for v in [s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1] {
                assert_eq!(v % 5, 0, "{s:?}");
            }
        }
    }

    #[test]
    fn same_side_neighbouring_pads_are_refused() {
        let gates = vec![Gate::new(420, 150, "a", Side::Top), Gate::new(420, 150, "b", Side::Top)];
        let j = vec![Junction::contacted("x"), Junction::contacted("y"), Junction::contacted("z")];
        let e = DiffRow::new(MosKind::Nfet, gates, j, "VSS", "M").unwrap_err();
        assert_eq!(e.param, "gate[1].side");
    }
}
