use crate::error::ParamError;
use crate::geom::{floor_grid, on_grid, um_text, Nm, Rect};
use crate::layout::Layout;
use crate::netlist::{Mos, MosKind};
use crate::tech::{self, Layer};

/// `None` draws the bare gate line with an end cap on both sides, for a cell that contacts the
/// poly itself.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
    None,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Gate {
    pub w_nm: Nm,
    pub l_nm: Nm,
    pub net: String,
    pub side: Side,
    /// empty gives `<prefix><index>`
    pub device: String,
}

impl Gate {
    pub fn new(w_nm: Nm, l_nm: Nm, net: &str, side: Side) -> Self {
        Gate { w_nm, l_nm, net: net.to_string(), side, device: String::new() }
    }
    pub fn named(device: &str, w_nm: Nm, l_nm: Nm, net: &str, side: Side) -> Self {
        Gate { w_nm, l_nm, net: net.to_string(), side, device: device.to_string() }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Junction {
    pub net: String,
    pub contacted: bool,
    /// 0 leaves the rule minimum
    pub min_nm: Nm,
}

impl Junction {
    pub fn contacted(net: &str) -> Self {
        Junction { net: net.to_string(), contacted: true, min_nm: 0 }
    }
    /// no licon, so the net exists only in the diffusion
    pub fn bare(net: &str) -> Self {
        Junction { net: net.to_string(), contacted: false, min_nm: 0 }
    }
    /// its licons stay licon.11 from the left gate
    pub fn contacted_wide(net: &str, min_nm: Nm) -> Self {
        Junction { net: net.to_string(), contacted: true, min_nm }
    }
}

// junction widths along x
const END_CONTACTED: Nm = tech::LICON_11.nm + tech::LICON_1.nm + tech::LICON_5C.nm;
const END_BARE: Nm = tech::POLY_7.nm;
const INNER_CONTACTED: Nm = 2 * tech::LICON_11.nm + tech::LICON_1.nm;
const INNER_BARE: Nm = tech::POLY_2.nm;
/// The wider gate keeps poly.7 of full-height diffusion, and the narrower gate's end cap keeps
/// poly.4 from the taller diffusion.
const INNER_JOG: Nm = tech::POLY_7.nm + tech::POLY_4.nm;

// contacts and pads
/// li.5 (0.08) with 5 nm to spare, so that li.6 holds
pub(crate) const LI_END: Nm = 85;
pub(crate) const PAD_W: Nm = tech::LICON_1.nm + 2 * tech::LICON_8.nm;
pub(crate) const PAD_ENC_Y: Nm = tech::LICON_8A.nm;
pub(crate) const GATE_LI_W: Nm = tech::LICON_1.nm + 2 * LI_END;
/// The junction li1 may reach 45 nm past the diffusion (licon.5a inside, li.5 + 5 nm beyond),
/// so the poly licon sits that far plus li.3 from the tallest diffusion edge.
pub(crate) const PAD_OFFSET: Nm = (LI_END - tech::LICON_5A.nm) + tech::LI_3.nm;
/// Beside an uncontacted junction the neighbour's end cap (poly.8) is only poly.2 - 0.06 away
/// across, so the pad rises above it by poly.2.
const PAD_OFFSET_RAISED: Nm = tech::POLY_8.nm + tech::POLY_2.nm + tech::LICON_8A.nm;

/// Drawn along x with the diffusion's bottom edge on y = 0. Where neighbouring widths differ, the
/// diffusion jogs inside the junction between them.
#[derive(Clone, Debug)]
pub struct DiffRow {
    kind: MosKind,
    gates: Vec<Gate>,
    junctions: Vec<Junction>,
    body: String,
    prefix: String,
    /// left edge of each gate
    gate_x: Vec<Nm>,
    junction_x: Vec<(Nm, Nm)>,
}

fn check_net(param: &str, net: &str) -> Result<(), ParamError> {
    if net.is_empty() || net.chars().any(|c| c.is_whitespace()) {
        return Err(ParamError::new(param, format!("{net:?}"), "a net name is one word"));
    }
    Ok(())
}

impl DiffRow {
    /// Devices are named `<prefix>0`, `<prefix>1`, ... unless the gate names its own.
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
        for (i, gate) in gates.iter().enumerate() {
            let param = format!("gate[{i}].w_nm");
            on_grid(&param, gate.w_nm)?;
            if gate.w_nm < tech::DIFFTAP_2.nm {
                return Err(ParamError::new(param, format!("{} um", um_text(gate.w_nm)), tech::DIFFTAP_2.text()));
            }
            let param = format!("gate[{i}].l_nm");
            on_grid(&param, gate.l_nm)?;
            if gate.l_nm < tech::POLY_1A.nm {
                return Err(ParamError::new(param, format!("{} um", um_text(gate.l_nm)), tech::POLY_1A.text()));
            }
            check_net(&format!("gate[{i}].net"), &gate.net)?;
        }
        for (i, junction) in junctions.iter().enumerate() {
            check_net(&format!("junction[{i}].net"), &junction.net)?;
            on_grid(&format!("junction[{i}].min_nm"), junction.min_nm)?;
        }
        check_net("body", body)?;
        if prefix.is_empty() {
            return Err(ParamError::new("prefix", "\"\"", "devices need a name prefix"));
        }

        // pads alternate sides, poly.2
        for i in 1..gates.len() {
            if gates[i].side == gates[i - 1].side && gates[i].side != Side::None {
                return Err(ParamError::new(
                    format!("gate[{i}].side"),
                    format!("{:?}", gates[i].side),
                    format!("{}: neighbouring gates put their contact pads on opposite sides", tech::POLY_2.name),
                ));
            }
        }

        // gate and junction positions
        let gate_count = gates.len();
        let mut gate_x = Vec::with_capacity(gate_count);
        let mut junction_x = Vec::with_capacity(gate_count + 1);
        let mut x = 0;
        for j in 0..=gate_count {
            let width = if j == 0 || j == gate_count {
                if junctions[j].contacted { END_CONTACTED } else { END_BARE }
            } else if gates[j - 1].w_nm != gates[j].w_nm {
                INNER_JOG.max(if junctions[j].contacted { INNER_CONTACTED } else { INNER_BARE })
            } else if junctions[j].contacted {
                INNER_CONTACTED
            } else {
                INNER_BARE
            };
            let width = width.max(junctions[j].min_nm);
            junction_x.push((x, x + width));
            x += width;
            if j < gate_count {
                gate_x.push(x);
                x += gates[j].l_nm;
            }
        }
        Ok(DiffRow { kind, gates, junctions, body: body.to_string(), prefix: prefix.to_string(), gate_x, junction_x })
    }

    pub fn kind(&self) -> MosKind {
        self.kind
    }

    pub fn length_nm(&self) -> Nm {
        self.junction_x.last().expect("at least two junctions").1
    }

    /// the diffusion's top edge
    pub fn max_w_nm(&self) -> Nm {
        self.gates.iter().map(|g| g.w_nm).max().expect("at least one gate")
    }

    pub fn gate_centre_x(&self, i: usize) -> Nm {
        self.gate_x[i] + floor_grid(self.gates[i].l_nm / 2)
    }

    /// gate i between junction i (source) and junction i + 1 (drain)
    pub fn devices(&self) -> Vec<Mos> {
        self.gates
            .iter()
            .enumerate()
            .map(|(i, g)| Mos {
                name: if g.device.is_empty() { format!("{}{}", self.prefix, i) } else { g.device.clone() },
                kind: self.kind,
                drain: self.junctions[i + 1].net.clone(),
                gate: g.net.clone(),
                source: self.junctions[i].net.clone(),
                body: self.body.clone(),
                w_nm: g.w_nm,
                l_nm: g.l_nm,
            })
            .collect()
    }

    /// at its narrower side
    fn junction_min_w(&self, j: usize) -> Nm {
        let last = self.gates.len();
        if j == 0 {
            self.gates[0].w_nm
        } else if j == last {
            self.gates[last - 1].w_nm
        } else {
            self.gates[j - 1].w_nm.min(self.gates[j].w_nm)
        }
    }

    pub fn junction_licons(&self, j: usize) -> Vec<Rect> {
        if !self.junctions[j].contacted {
            return vec![];
        }
        let (junction_x0, junction_x1) = self.junction_x[j];
        let licon_x0 = if j == 0 { junction_x1 - tech::LICON_11.nm - tech::LICON_1.nm } else { junction_x0 + tech::LICON_11.nm };
        let size = tech::LICON_1.nm;
        let pitch = size + tech::LICON_2.nm;
        let min_w = self.junction_min_w(j);
        let count = (min_w - 2 * tech::LICON_5A.nm - size) / pitch + 1;
        let span = size + (count - 1) * pitch;
        let y0 = floor_grid((min_w - span) / 2);
        (0..count).map(|k| Rect::new(licon_x0, y0 + k * pitch, licon_x0 + size, y0 + k * pitch + size)).collect()
    }

    pub fn junction_li(&self, j: usize) -> Option<Rect> {
        let licons = self.junction_licons(j);
        let (first, last) = (licons.first()?, licons.last()?);
        Some(Rect::new(first.x0, first.y0 - LI_END, last.x1, last.y1 + LI_END))
    }

    fn beside_bare_junction(&self, i: usize) -> bool {
        let gate_count = self.gates.len();
        (i > 0 && !self.junctions[i].contacted) || (i + 1 < gate_count && !self.junctions[i + 1].contacted)
    }

    pub fn gate_x(&self, i: usize) -> (Nm, Nm) {
        (self.gate_x[i], self.gate_x[i] + self.gates[i].l_nm)
    }

    pub fn gate_w(&self, i: usize) -> Nm {
        self.gates[i].w_nm
    }

    pub fn gate_l(&self, i: usize) -> Nm {
        self.gates[i].l_nm
    }

    pub fn gate_count(&self) -> usize {
        self.gates.len()
    }

    /// the junction's extent along x
    pub fn junction_span(&self, j: usize) -> (Nm, Nm) {
        self.junction_x[j]
    }

    pub fn junction_contacted(&self, j: usize) -> bool {
        self.junctions[j].contacted
    }

    /// Panics for a gate with `Side::None`, which has no poly licon.
    pub fn gate_licon(&self, i: usize) -> Rect {
        let mut offset = if self.beside_bare_junction(i) { PAD_OFFSET_RAISED } else { PAD_OFFSET };
        if self.kind == MosKind::Pfet {
            offset = offset.max(tech::LICON_9_PSDM_5A.nm);
        }
        let centre_x = self.gate_centre_x(i);
        let size = tech::LICON_1.nm;
        match self.gates[i].side {
            Side::Top => {
                let y0 = self.max_w_nm() + offset;
                Rect::new(centre_x - size / 2, y0, centre_x - size / 2 + size, y0 + size)
            }
            Side::Bottom => Rect::new(centre_x - size / 2, -offset - size, centre_x - size / 2 + size, -offset),
            Side::None => panic!("gate {i} of this row has no poly contact"),
        }
    }

    pub fn gate_li(&self, i: usize) -> Rect {
        let licon = self.gate_licon(i);
        let overhang = (GATE_LI_W - licon.width()) / 2;
        Rect::new(licon.x0 - overhang, licon.y0, licon.x1 + overhang, licon.y1)
    }

    /// Draws no metal, which is left to the cell.
    pub fn layout(&self) -> Layout {
        let mut layout = Layout::new();
        let gate_count = self.gates.len();

        // diffusion, merged where heights match
        let mut segments: Vec<(Nm, Nm, Nm, Option<String>)> = vec![];
        for j in 0..=gate_count {
            let (junction_x0, junction_x1) = self.junction_x[j];
            let net = Some(self.junctions[j].net.clone());
            if j == 0 {
                segments.push((junction_x0, junction_x1, self.gates[0].w_nm, net));
            } else if j == gate_count {
                segments.push((junction_x0, junction_x1, self.gates[gate_count - 1].w_nm, net));
            } else {
                let (w_left, w_right) = (self.gates[j - 1].w_nm, self.gates[j].w_nm);
                let jog_x = if w_left > w_right {
                    junction_x0 + tech::POLY_7.nm
                } else if w_right > w_left {
                    junction_x1 - tech::POLY_7.nm
                } else {
                    junction_x1
                };
                segments.push((junction_x0, jog_x, w_left, net.clone()));
                if jog_x < junction_x1 {
                    segments.push((jog_x, junction_x1, w_right, net));
                }
            }
            if j < gate_count {
                segments.push((self.gate_x[j], self.gate_x[j] + self.gates[j].l_nm, self.gates[j].w_nm, None));
            }
        }
        let mut merged: Vec<(Nm, Nm, Nm)> = vec![];
        for (x0, x1, height, _) in &segments {
            match merged.last_mut() {
                Some(last) if last.2 == *height && last.1 == *x0 => last.1 = *x1,
                _ => merged.push((*x0, *x1, *height)),
            }
        }
        for (x0, x1, height) in &merged {
            layout.add(Layer::Diff, Rect::new(*x0, 0, *x1, *height));
        }

        // implant and well
        let diff_box = Rect::new(0, 0, self.length_nm(), self.max_w_nm());
        match self.kind {
            MosKind::Nfet => layout.add(Layer::Nsdm, diff_box.grow(tech::NSD_5A.nm)),
            MosKind::Pfet => {
                layout.add(Layer::Psdm, diff_box.grow(tech::NSD_5A.nm));
                layout.add(Layer::Nwell, diff_box.grow(tech::DIFFTAP_8.nm).at_least(tech::NWELL_1.nm, tech::NWELL_1.nm));
            }
        }

        // junction contacts
        for j in 0..=gate_count {
            for licon in self.junction_licons(j) {
                layout.add_net(Layer::Licon, licon, &self.junctions[j].net);
            }
            if let Some(li) = self.junction_li(j) {
                layout.add_net(Layer::Li, li, &self.junctions[j].net);
            }
        }

        // gates and their contacts
        for (i, gate) in self.gates.iter().enumerate() {
            let (gate_x0, gate_x1) = (self.gate_x[i], self.gate_x[i] + gate.l_nm);
            if gate.side == Side::None {
                layout.add_net(Layer::Poly, Rect::new(gate_x0, -tech::POLY_8.nm, gate_x1, gate.w_nm + tech::POLY_8.nm), &gate.net);
                continue;
            }
            let licon = self.gate_licon(i);
            let centre_x = self.gate_centre_x(i);
            let pad_x0 = (centre_x - PAD_W / 2).min(gate_x0);
            let pad_x1 = (centre_x - PAD_W / 2 + PAD_W).max(gate_x1);
            let pad = Rect::new(pad_x0, licon.y0 - PAD_ENC_Y, pad_x1, licon.y1 + PAD_ENC_Y);
            let line = match gate.side {
                Side::Top => Rect::new(gate_x0, -tech::POLY_8.nm, gate_x1, pad.y0),
                Side::Bottom => Rect::new(gate_x0, pad.y1, gate_x1, gate.w_nm + tech::POLY_8.nm),
                Side::None => unreachable!(),
            };
            layout.add_net(Layer::Poly, line, &gate.net);
            layout.add_net(Layer::Poly, pad, &gate.net);
            layout.add_net(Layer::Licon, licon, &gate.net);
            layout.add(Layer::Npc, licon.grow(tech::LICON_9.nm));
            layout.add_net(Layer::Li, self.gate_li(i), &gate.net);
        }
        layout
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(widths: &[Nm], lengths: &[Nm], contacts: &[bool]) -> Result<DiffRow, ParamError> {
        let gates = widths
            .iter()
            .zip(lengths)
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
        let error = row(&[415], &[150], &[true, true]).unwrap_err();
        assert_eq!(error.param, "gate[0].w_nm");
        assert!(error.rule.starts_with("difftap.2"), "{error}");
        assert!(row(&[420], &[150], &[true, true]).is_ok());
    }

    #[test]
    fn length_limit_is_poly_1a() {
        let error = row(&[420], &[145], &[true, true]).unwrap_err();
        assert_eq!(error.param, "gate[0].l_nm");
        assert!(error.rule.starts_with("poly.1a"), "{error}");
        assert!(row(&[420], &[150], &[true, true]).is_ok());
    }

    #[test]
    fn off_grid_width_is_refused_not_rounded() {
        let error = row(&[422], &[150], &[true, true]).unwrap_err();
        assert!(error.rule.starts_with("x.1b"), "{error}");
    }

    #[test]
    fn zero_gates_and_wrong_junction_count_are_refused() {
        assert_eq!(row(&[], &[], &[true]).unwrap_err().param, "gates");
        assert_eq!(row(&[420], &[150], &[true]).unwrap_err().param, "junctions");
    }

    #[test]
    fn contacted_pitch_is_0_43_and_bare_pitch_0_36() {
        let row = row(&[420, 420, 420], &[150, 150, 150], &[true, true, false, true]).unwrap();
        assert_eq!(row.gate_x[1] - row.gate_x[0], 430);
        assert_eq!(row.gate_x[2] - row.gate_x[1], 360);
    }

    #[test]
    fn a_jog_keeps_poly_7_and_poly_4() {
        let row = row(&[840, 420], &[150, 150], &[true, true, true]).unwrap();
        // poly.7 + poly.4
        assert_eq!(row.gate_x[1] - (row.gate_x[0] + 150), 325);
        let layout = row.layout();
        let diffs: Vec<_> = layout.on(Layer::Diff).collect();
        assert_eq!(diffs.len(), 2, "{diffs:?}");
    }

    #[test]
    fn every_drawn_rectangle_is_on_grid() {
        let row = row(&[2000, 420, 1005], &[150, 155, 500], &[true, false, true, false]).unwrap();
        for shape in row.layout().shapes {
            for v in [shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1] {
                assert_eq!(v % 5, 0, "{shape:?}");
            }
        }
    }

    #[test]
    fn same_side_neighbouring_pads_are_refused() {
        let gates = vec![Gate::new(420, 150, "a", Side::Top), Gate::new(420, 150, "b", Side::Top)];
        let junctions = vec![Junction::contacted("x"), Junction::contacted("y"), Junction::contacted("z")];
        let error = DiffRow::new(MosKind::Nfet, gates, junctions, "VSS", "M").unwrap_err();
        assert_eq!(error.param, "gate[1].side");
    }
}
