use crate::bitcell::Bit8t;
use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::{floor_grid, on_grid, um_text, Nm, Place, Rect};
use crate::layout::Layout;
use crate::netlist::{Mos, MosKind, Subckt};
use crate::prim::diff_row::{LI_END, PAD_ENC_Y, PAD_OFFSET};
use crate::prim::{DiffRow, Gate, Junction, Orientation, Side, TapKind, TapStrap};
use crate::tech::{self, Layer};

/// Diffusion and taps stand difftap.8 in from the left and right outline, where the n-well ends,
/// so that a lone cell's well encloses its p rows and its ntap. That is more than half of
/// difftap.3, so copies abut.
pub const EDGE_NM: Nm = tech::DIFFTAP_8.nm;
/// diffusion to diffusion between neighbouring stages
pub const STAGE_GAP_NM: Nm = tech::DIFFTAP_3.nm;
/// one contact level to the next, li.3 between their li1
const LEVEL_PITCH_NM: Nm = tech::LICON_1.nm + tech::LI_3.nm;
/// a met1 pad over one mcon, m1.4 across and long enough for m1.6 (0.23 x 0.37 = 0.0851 um2)
const PAD_ACROSS_NM: Nm = tech::CT_1.nm + 2 * tech::M1_4.nm;
const PAD_ALONG_NM: Nm = 370;

/// The height and rails of a logic row. Its ptap lies under the VSS rail and its ntap under the
/// VDD rail, and the rails run to the left and right outline.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Frame {
    height_nm: Nm,
    vss: (Nm, Nm),
    vdd: (Nm, Nm),
    width_nm: Option<Nm>,
}

impl Frame {
    /// cc_bit8t's height and rails, read from its built layout, so that rows of drivers mirror
    /// about shared rails as the array's rows do.
    pub fn bit8t() -> Result<Frame, ParamError> {
        let view = Bit8t::designed("cc_bit8t").build()?;
        let rail = |net: &str| {
            let pin = view.layout.pins.iter().find(|p| p.net == net && p.layer == Layer::Met1).expect("cc_bit8t has met1 rails");
            (pin.rect.y0, pin.rect.y1)
        };
        Ok(Frame { height_nm: view.layout.boundary().height(), vss: rail("VSS"), vdd: rail("VDD"), width_nm: None })
    }

    /// Keeps the VSS rail's distance from the bottom edge and the VDD rail's from the top edge.
    pub fn with_height(self, height_nm: Nm) -> Result<Frame, ParamError> {
        on_grid("height_nm", height_nm)?;
        let shift = height_nm - self.height_nm;
        let vdd = (self.vdd.0 + shift, self.vdd.1 + shift);
        if vdd.0 - self.vss.1 < 2 * tech::DIFFTAP_3.nm {
            return Err(ParamError::new(
                "height_nm",
                format!("{} um", um_text(height_nm)),
                format!("{} between each tap and the rows leaves no room for them", tech::DIFFTAP_3.text()),
            ));
        }
        Ok(Frame { height_nm, vdd, ..self })
    }

    /// A row wider than this is refused, and a narrower one is drawn this wide.
    pub fn with_width(self, width_nm: Nm) -> Result<Frame, ParamError> {
        on_grid("width_nm", width_nm)?;
        if width_nm <= 2 * EDGE_NM {
            return Err(ParamError::new("width_nm", format!("{} um", um_text(width_nm)), "a frame holds its edges and at least one stage"));
        }
        Ok(Frame { width_nm: Some(width_nm), ..self })
    }

    pub fn height_nm(&self) -> Nm {
        self.height_nm
    }

    pub fn width_nm(&self) -> Option<Nm> {
        self.width_nm
    }

    pub fn vss_rail(&self) -> (Nm, Nm) {
        self.vss
    }

    pub fn vdd_rail(&self) -> (Nm, Nm) {
        self.vdd
    }

    /// the n rows' lower edge, difftap.3 above the ptap
    fn n_y0(&self) -> Nm {
        self.vss.1 + tech::DIFFTAP_3.nm
    }

    /// the p rows' upper edge, difftap.3 under the ntap
    fn p_y1(&self) -> Nm {
        self.vdd.0 - tech::DIFFTAP_3.nm
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Logic {
    Inverter,
    Nand2,
}

/// One gate of a row: F fingers of an inverter, or F fingers of each NAND2 input. Every finger
/// of a row has the length 0.15 um.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Stage {
    pub logic: Logic,
    /// the inverter's input, or the NAND2's A (the nfet next to VSS) and B (the nfet next to
    /// the output)
    pub inputs: Vec<String>,
    pub output: String,
    pub fingers: usize,
    /// per finger
    pub n_w_nm: Nm,
    pub p_w_nm: Nm,
}

impl Stage {
    pub fn inverter(input: &str, output: &str, fingers: usize, n_w_nm: Nm, p_w_nm: Nm) -> Stage {
        Stage { logic: Logic::Inverter, inputs: vec![input.to_string()], output: output.to_string(), fingers, n_w_nm, p_w_nm }
    }

    pub fn nand2(a: &str, b: &str, output: &str, fingers: usize, n_w_nm: Nm, p_w_nm: Nm) -> Stage {
        Stage { logic: Logic::Nand2, inputs: vec![a.to_string(), b.to_string()], output: output.to_string(), fingers, n_w_nm, p_w_nm }
    }

    /// A NAND2 of more than one finger joins its A and B gates on two contact levels.
    fn levels(&self) -> usize {
        match self.logic {
            Logic::Nand2 if self.fingers > 1 => 2,
            _ => 1,
        }
    }

    /// NAND2 lines run A B B A A B B A ..., so that its series pairs mirror about a shared
    /// output or VSS junction.
    fn lines(&self) -> Vec<&str> {
        match self.logic {
            Logic::Inverter => vec![self.inputs[0].as_str(); self.fingers],
            Logic::Nand2 => (0..2 * self.fingers).map(|i| if i % 4 == 0 || i % 4 == 3 { self.inputs[0].as_str() } else { self.inputs[1].as_str() }).collect(),
        }
    }

    fn check(&self, index: usize) -> Result<(), ParamError> {
        let param = |name: &str| format!("stage[{index}].{name}");
        if self.fingers == 0 {
            return Err(ParamError::new(param("fingers"), "0", "a stage holds at least one finger"));
        }
        for (name, w_nm) in [("n_w_nm", self.n_w_nm), ("p_w_nm", self.p_w_nm)] {
            on_grid(&param(name), w_nm)?;
            if w_nm < tech::DIFFTAP_2.nm {
                return Err(ParamError::new(param(name), format!("{} um", um_text(w_nm)), tech::DIFFTAP_2.text()));
            }
        }
        let expected = match self.logic {
            Logic::Inverter => 1,
            Logic::Nand2 => 2,
        };
        if self.inputs.len() != expected {
            return Err(ParamError::new(param("inputs"), self.inputs.len().to_string(), format!("a {:?} has {expected} inputs", self.logic)));
        }
        for net in self.inputs.iter().chain([&self.output]) {
            if net.is_empty() || net.chars().any(|c| c.is_whitespace()) {
                return Err(ParamError::new(param("nets"), format!("{net:?}"), "a net name is one word"));
            }
            if net == "VDD" || net == "VSS" {
                return Err(ParamError::new(param("nets"), net.clone(), "VDD and VSS are the row's rails"));
            }
        }
        for (i, net) in self.inputs.iter().enumerate() {
            if *net == self.output || self.inputs[..i].contains(net) {
                return Err(ParamError::new(param("nets"), net.clone(), "a stage's inputs and output are distinct nets"));
            }
        }
        Ok(())
    }

    /// the n row and the p row, their gates at the same x
    fn rows(&self, index: usize) -> Result<(DiffRow, DiffRow), ParamError> {
        let gates = |w_nm: Nm| self.lines().into_iter().map(|net| Gate::new(w_nm, tech::POLY_1A.nm, net, Side::None)).collect::<Vec<_>>();
        let output = self.output.as_str();
        let junctions = self.lines().len() + 1;
        let p_junctions = (0..junctions).map(|j| Junction::contacted(if j % 2 == 0 { "VDD" } else { output })).collect();
        let p = DiffRow::new(MosKind::Pfet, gates(self.p_w_nm), p_junctions, "VDD", &format!("MP{index}_"))?;
        let n_junctions = (0..junctions)
            .map(|j| match (self.logic, j % 4) {
                (Logic::Inverter, _) => Junction::contacted(if j % 2 == 0 { "VSS" } else { output }),
                (Logic::Nand2, 0) => Junction::contacted("VSS"),
                (Logic::Nand2, 2) => Junction::contacted(output),
                // as wide as the p row's contacted junction above it, so that the gates align
                (Logic::Nand2, _) => {
                    let (x0, x1) = p.junction_span(j);
                    Junction { net: format!("n{index}_{j}"), contacted: false, min_nm: x1 - x0 }
                }
            })
            .collect();
        let n = DiffRow::new(MosKind::Nfet, gates(self.n_w_nm), n_junctions, "VSS", &format!("MN{index}_"))?;
        for i in 0..n.gate_count() {
            assert_eq!(n.gate_x(i), p.gate_x(i), "the n and p gates share their poly lines");
        }
        Ok((n, p))
    }
}

/// the gap between the n and the p rows: the poly contacts' li1 keeps li.3 from the n row's
/// junction li1, and the top level's licon keeps licon.9 + psdm.5a from the p diffusion
fn gap_nm(levels: usize) -> Nm {
    let levels = levels as Nm;
    PAD_OFFSET + levels * tech::LICON_1.nm + (levels - 1) * tech::LI_3.nm + tech::LICON_9_PSDM_5A.nm
}

/// The met1 pins of one stage: one pad per input, and the output's strap from the n row to the
/// p row.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct StagePins {
    pub inputs: Vec<(String, Rect)>,
    pub output: (String, Rect),
}

/// Gates drawn standard-cell style side by side on one pair of rails, in the frame's outline:
/// each stage an n DiffRow over the ptap and a p DiffRow under the ntap in the n-well, their
/// gates vertical poly lines shared by both rows. The gates are contacted in the gap between the
/// rows, each line once, on one contact level (two for a NAND2 of more than one finger), with a
/// li1 bar per input net on its level and an mcon and met1 pad for its pin. Sources tie to the
/// taps in li1. Each row's drains join on a met1 bar, and a met1 strap at the rightmost p drain
/// joins the two bars and is the output's pin. An inverter's output joins the next stage's
/// leftmost input on met1 where the two carry the same net.
///
/// Implants, the n-well and the npc run to the left and right outline, and every other shape
/// stays at least half its spacing rule inside, so that copies abut. A row stands on cc_bit8t's
/// rails, so that rows mirror about shared rails as the array's rows do.
#[derive(Clone, Debug)]
pub struct LogicRow {
    frame: Frame,
    stages: Vec<Stage>,
    width_nm: Nm,
    layout: Layout,
    devices: Vec<Mos>,
    pins: Vec<StagePins>,
    /// nets that an output drives into the next stage inside the row
    joined: Vec<String>,
}

impl LogicRow {
    pub fn new(frame: Frame, stages: Vec<Stage>) -> Result<LogicRow, ParamError> {
        if stages.is_empty() {
            return Err(ParamError::new("stages", "0", "a row holds at least one stage"));
        }
        for (i, stage) in stages.iter().enumerate() {
            stage.check(i)?;
        }

        // rows and gap in the frame's height
        let budget = frame.p_y1() - frame.n_y0();
        let (mut n_max, mut p_max, mut levels) = (0, 0, 0);
        for (i, stage) in stages.iter().enumerate() {
            let (p_before, levels_before) = (p_max, levels.max(1));
            n_max = n_max.max(stage.n_w_nm);
            p_max = p_max.max(stage.p_w_nm);
            levels = levels.max(stage.levels());
            let need = n_max + gap_nm(levels) + p_max;
            if need <= budget {
                continue;
            }
            let (param, value) = if n_max + gap_nm(levels_before) + p_before.max(tech::DIFFTAP_2.nm) > budget {
                ("n_w_nm", format!("{} um", um_text(stage.n_w_nm)))
            } else if n_max + gap_nm(levels_before) + p_max > budget {
                ("p_w_nm", format!("{} um", um_text(stage.p_w_nm)))
            } else {
                ("fingers", stage.fingers.to_string())
            };
            return Err(ParamError::new(
                format!("stage[{i}].{param}"),
                value,
                format!(
                    "the n and p rows ({} + {} um) and their {} um gap exceed the {} um between the taps of a {} um frame with the cell's rails",
                    um_text(n_max),
                    um_text(p_max),
                    um_text(gap_nm(levels)),
                    um_text(budget),
                    um_text(frame.height_nm)
                ),
            ));
        }

        // stages along x
        let mut rows = vec![];
        let mut stage_x = vec![];
        let mut x = EDGE_NM;
        for (i, stage) in stages.iter().enumerate() {
            let (n, p) = stage.rows(i)?;
            stage_x.push(x);
            x += n.length_nm();
            if let Some(width) = frame.width_nm {
                if x + EDGE_NM > width {
                    return Err(ParamError::new(
                        format!("stage[{i}].fingers"),
                        stage.fingers.to_string(),
                        format!("the row reaches {} um with it, over the frame's {} um", um_text(x + EDGE_NM), um_text(width)),
                    ));
                }
            }
            x += STAGE_GAP_NM;
            rows.push((n, p));
        }
        let width_nm = frame.width_nm.unwrap_or(x - STAGE_GAP_NM + EDGE_NM);

        let mut row = LogicRow { frame, stages, width_nm, layout: Layout::new(), devices: vec![], pins: vec![], joined: vec![] };
        row.draw(&rows, &stage_x, n_max, p_max, levels)?;
        Ok(row)
    }

    fn draw(&mut self, rows: &[(DiffRow, DiffRow)], stage_x: &[Nm], n_max: Nm, p_max: Nm, levels: usize) -> Result<(), ParamError> {
        let frame = self.frame;
        let width = self.width_nm;
        let mut layout = Layout::new();
        let same = |n: &str| n.to_string();

        // taps under the rails
        let strap_length = width - 2 * EDGE_NM;
        let mut strap_lis = vec![];
        for (kind, net, rail) in [(TapKind::Ptap, "VSS", frame.vss), (TapKind::Ntap, "VDD", frame.vdd)] {
            let strap = TapStrap::new(kind, strap_length, Orientation::Horizontal, net, "")?;
            assert_eq!(strap.across_nm(), rail.1 - rail.0, "the tap is as tall as its rail");
            let at = Place::at(EDGE_NM, rail.0);
            let mut strap_layout = strap.layout();
            strap_layout.shapes.retain(|s| s.layer != Layer::Met1);
            strap_lis.push(at.rect(strap_layout.on(Layer::Li).next().expect("a strap draws li1")));
            layout.place(&strap_layout, at, &same);
            layout.add_net(Layer::Met1, Rect::new(0, rail.0, width, rail.1), net);
        }
        let (ptap_li, ntap_li) = (strap_lis[0], strap_lis[1]);

        // contact levels
        let n_top = frame.n_y0() + n_max;
        let p_bottom = frame.p_y1() - p_max;
        let level_y0 = |level: usize| n_top + PAD_OFFSET + level as Nm * LEVEL_PITCH_NM;
        let licon_at = |x0: Nm, level: usize| Rect::new(x0, level_y0(level), x0 + tech::LICON_1.nm, level_y0(level) + tech::LICON_1.nm);

        for (s, (stage, (n, p))) in self.stages.iter().zip(rows).enumerate() {
            let x = stage_x[s];
            let n_at = Place::at(x, frame.n_y0());
            let p_at = Place::at(x, frame.p_y1() - stage.p_w_nm);
            layout.place(&n.layout(), n_at, &same);
            layout.place(&p.layout(), p_at, &same);
            let lines = stage.lines();
            let gate = |i: usize| {
                let (x0, x1) = n.gate_x(i);
                (x + x0, x + x1)
            };

            // gate lines across the gap
            for (i, net) in lines.iter().enumerate() {
                let (x0, x1) = gate(i);
                layout.add_net(Layer::Poly, Rect::new(x0, frame.n_y0() + stage.n_w_nm, x1, frame.p_y1() - stage.p_w_nm), net);
            }

            // gate contacts
            let mut contacts: Vec<(String, Rect, usize)> = vec![];
            let mut pin_mcons: Vec<(String, Rect)> = vec![];
            match stage.logic {
                Logic::Inverter => {
                    let net = &stage.inputs[0];
                    for i in 0..lines.len() {
                        let centre = x + n.gate_centre_x(i);
                        let licon = licon_at(centre - tech::LICON_1.nm / 2, 0);
                        contacts.push((net.clone(), licon, 0));
                    }
                    let first = contacts[0].1;
                    let last = contacts[contacts.len() - 1].1;
                    layout.add_net(Layer::Poly, Rect::new(first.x0 - tech::LICON_8.nm, first.y0 - PAD_ENC_Y, last.x1 + tech::LICON_8.nm, last.y1 + PAD_ENC_Y), net);
                    // The pin stands over the first source, a contacted pitch from the output's
                    // strap at the nearest drain.
                    let source = n_at.rect(&n.junction_licons(0)[0]);
                    pin_mcons.push((net.clone(), licon_at(source.x0, 0)));
                }
                Logic::Nand2 => {
                    let last_line = lines.len() - 1;
                    let mut i = 0;
                    while i <= last_line {
                        let net = lines[i];
                        let end = if i < last_line && lines[i + 1] == net { i + 1 } else { i };
                        let level = if stage.fingers == 1 || net == stage.inputs[0] { 0 } else { 1 };
                        let (licon, pad_x0, pad_x1) = if end > i {
                            let (span_x0, span_x1) = n.junction_span(end);
                            let licon = licon_at(x + span_x0 + floor_grid((span_x1 - span_x0 - tech::LICON_1.nm) / 2), level);
                            (licon, gate(i).0, gate(end).1)
                        } else if i == 0 {
                            let licon = licon_at(n_at.rect(&n.junction_licons(0)[0]).x0, level);
                            (licon, licon.x0 - tech::LICON_8.nm, gate(i).1)
                        } else {
                            assert_eq!(i, last_line, "a lone NAND2 line stands at an end of the row");
                            let licon = licon_at(n_at.rect(&n.junction_licons(i + 1)[0]).x0, level);
                            (licon, gate(i).0, licon.x1 + tech::LICON_8.nm)
                        };
                        layout.add_net(Layer::Poly, Rect::new(pad_x0, licon.y0 - PAD_ENC_Y, pad_x1, licon.y1 + PAD_ENC_Y), net);
                        contacts.push((net.to_string(), licon, level));
                        i = end + 1;
                    }
                    for net in &stage.inputs {
                        let first = contacts.iter().find(|c| c.0 == *net).expect("each input has a line");
                        pin_mcons.push((net.clone(), first.1));
                    }
                }
            }
            for (net, licon, _) in &contacts {
                layout.add_net(Layer::Licon, *licon, net);
            }
            let mut inputs = vec![];
            for (net, mcon) in &pin_mcons {
                let licons: Vec<&Rect> = contacts.iter().filter(|c| c.0 == *net).map(|c| &c.1).collect();
                let x0 = licons.iter().map(|r| r.x0).min().expect("a contact").min(mcon.x0 + LI_END) - LI_END;
                let x1 = licons.iter().map(|r| r.x1).max().expect("a contact").max(mcon.x1 - LI_END) + LI_END;
                layout.add_net(Layer::Li, Rect::new(x0, mcon.y0, x1, mcon.y1), net);
                layout.add_net(Layer::Mcon, *mcon, net);
                let centre = mcon.centre();
                let pad = Rect::centred(centre.x, centre.y, PAD_ACROSS_NM, PAD_ALONG_NM);
                layout.add_net(Layer::Met1, pad, net);
                inputs.push((net.clone(), pad));
            }

            // sources to the taps
            for j in 0..=n.gate_count() {
                if junction_net(n, j) == "VSS" {
                    let n_li = n_at.rect(&n.junction_li(j).expect("VSS junctions are contacted"));
                    layout.add_net(Layer::Li, Rect::new(n_li.x0, ptap_li.y0, n_li.x1, n_li.y1), "VSS");
                }
                if junction_net(p, j) == "VDD" {
                    let p_li = p_at.rect(&p.junction_li(j).expect("p junctions are contacted"));
                    layout.add_net(Layer::Li, Rect::new(p_li.x0, p_li.y0, p_li.x1, ntap_li.y1), "VDD");
                }
            }

            // drains on met1 bars, joined by the output's strap
            let output = &stage.output;
            let n_mcons: Vec<Rect> = (0..=n.gate_count()).filter(|&j| junction_net(n, j) == *output).map(|j| n_at.rect(&n.junction_licons(j)[0])).collect();
            let p_mcons: Vec<Rect> = (0..=p.gate_count())
                .filter(|&j| junction_net(p, j) == *output)
                .map(|j| p_at.rect(p.junction_licons(j).last().expect("p junctions are contacted")))
                .collect();
            let strap_column = *p_mcons.last().expect("a stage has a p drain");
            let bar = |mcons: &[Rect]| {
                let x0 = mcons.iter().map(|r| r.x0).min().expect("a drain").min(strap_column.x0) - tech::M1_5.nm;
                let x1 = mcons.iter().map(|r| r.x1).max().expect("a drain").max(strap_column.x1) + tech::M1_5.nm;
                Rect::new(x0, mcons[0].y0 - tech::M1_4.nm, x1, mcons[0].y1 + tech::M1_4.nm)
            };
            let (n_bar, p_bar) = (bar(&n_mcons), bar(&p_mcons));
            for mcon in n_mcons.iter().chain(&p_mcons) {
                layout.add_net(Layer::Mcon, *mcon, output);
            }
            layout.add_net(Layer::Met1, n_bar, output);
            layout.add_net(Layer::Met1, p_bar, output);
            let strap = Rect::new(strap_column.x0 - tech::M1_4.nm, n_bar.y0, strap_column.x1 + tech::M1_4.nm, p_bar.y1);
            layout.add_net(Layer::Met1, strap, output);
            self.pins.push(StagePins { inputs, output: (output.clone(), strap) });
            self.devices.extend(n.devices());
            self.devices.extend(p.devices());
        }

        // outputs into the next stage
        for s in 0..self.stages.len().saturating_sub(1) {
            let output = &self.stages[s].output;
            let next = &self.stages[s + 1];
            if self.stages[s].logic != Logic::Inverter || next.inputs[0] != *output {
                continue;
            }
            let strap = self.pins[s].output.1;
            let pad = self.pins[s + 1].inputs[0].1;
            let centre_y = pad.centre().y;
            let join = Rect::new(strap.x0, centre_y - PAD_ACROSS_NM / 2, pad.x1, centre_y + PAD_ACROSS_NM / 2);
            let reach = join.grow(tech::M1_2.nm);
            if layout.shapes.iter().any(|shape| shape.layer == Layer::Met1 && shape.net.as_deref() != Some(output.as_str()) && shape.rect.overlaps(&reach)) {
                return Err(ParamError::new(
                    format!("stage[{}].inputs", s + 1),
                    output.clone(),
                    format!("stage {s}'s output reaches it past other met1 (m1.2); route it in the cell that places the row"),
                ));
            }
            layout.add_net(Layer::Met1, join, output);
            self.joined.push(output.clone());
        }

        // implants, n-well and npc to the outline
        layout.shapes.retain(|s| !matches!(s.layer, Layer::Nsdm | Layer::Psdm | Layer::Nwell));
        let implant = tech::NSD_5A.nm;
        layout.add(Layer::Psdm, Rect::new(0, frame.vss.0 - implant, width, frame.vss.1 + implant));
        layout.add(Layer::Nsdm, Rect::new(0, frame.n_y0() - implant, width, n_top + implant));
        layout.add(Layer::Psdm, Rect::new(0, p_bottom - implant, width, frame.p_y1() + implant));
        layout.add(Layer::Nsdm, Rect::new(0, frame.vdd.0 - implant, width, frame.vdd.1 + implant));
        layout.add(Layer::Nwell, Rect::new(0, p_bottom - tech::DIFFTAP_8.nm, width, frame.vdd.1 + tech::DIFFTAP_10.nm));
        let top_level = levels - 1;
        layout.add(Layer::Npc, Rect::new(0, level_y0(0) - tech::LICON_9.nm, width, level_y0(top_level) + tech::LICON_1.nm + tech::LICON_9.nm));
        self.layout = layout;
        Ok(())
    }

    pub fn frame(&self) -> Frame {
        self.frame
    }

    pub fn stages(&self) -> &[Stage] {
        &self.stages
    }

    pub fn width_nm(&self) -> Nm {
        self.width_nm
    }

    /// in the frame's coordinates, its lower left corner on the origin, without pins
    pub fn layout(&self) -> &Layout {
        &self.layout
    }

    /// one MOS line per finger
    pub fn devices(&self) -> &[Mos] {
        &self.devices
    }

    pub fn stage_pins(&self) -> &[StagePins] {
        &self.pins
    }

    /// VSS, then VDD, each from the left to the right outline
    pub fn rails(&self) -> [(String, Rect); 2] {
        let width = self.width_nm;
        [
            ("VSS".to_string(), Rect::new(0, self.frame.vss.0, width, self.frame.vss.1)),
            ("VDD".to_string(), Rect::new(0, self.frame.vdd.0, width, self.frame.vdd.1)),
        ]
    }

    /// the first met1 pin of a net: a rail, a stage's output strap or a stage's input pad
    pub fn pin(&self, net: &str) -> Option<Rect> {
        let rails = self.rails();
        let outputs = self.pins.iter().map(|p| &p.output);
        let inputs = self.pins.iter().flat_map(|p| p.inputs.iter());
        rails.iter().chain(outputs).chain(inputs).find(|(n, _)| n == net).map(|(_, rect)| *rect)
    }

    /// A cell of this row alone, with a met1 pin for each port. Refuses ports that no pin carries,
    /// and nets that stand on more than one stage unjoined or on no port while the row leaves
    /// them open.
    pub fn view(&self, name: &str, ports: &[&str]) -> Result<View, ParamError> {
        let mut uses: Vec<(&str, usize)> = vec![];
        for stage in &self.stages {
            for net in stage.inputs.iter().chain([&stage.output]) {
                match uses.iter_mut().find(|(n, _)| n == net) {
                    Some(entry) => entry.1 += 1,
                    None => uses.push((net, 1)),
                }
            }
        }
        for (net, count) in &uses {
            let joined = self.joined.iter().any(|j| j == net);
            if *count > 1 && !(joined && *count == 2) {
                return Err(ParamError::new("stages", net.to_string(), "a net on more than one stage that the row does not join is routed by the cell that places it"));
            }
            if !joined && !ports.contains(net) {
                return Err(ParamError::new("ports", net.to_string(), "every net that the row leaves open is a port"));
            }
        }
        for (i, port) in ports.iter().enumerate() {
            if ports[..i].contains(port) {
                return Err(ParamError::new("ports", port.to_string(), "a port is named once"));
            }
        }
        let mut layout = self.layout.clone();
        for port in ports {
            let rect = self.pin(port).ok_or_else(|| ParamError::new("ports", port.to_string(), "no rail, stage output or stage input carries it"))?;
            layout.pin(port, Layer::Met1, rect);
        }
        let mut netlist = Subckt::new(name, ports);
        netlist.devices = self.devices.clone();
        Ok(View { netlist, layout: layout.finish() })
    }
}

/// the net of junction j: the source of gate j, or the drain of the last gate
fn junction_net(row: &DiffRow, j: usize) -> String {
    let devices = row.devices();
    if j < devices.len() {
        devices[j].source.clone()
    } else {
        devices[j - 1].drain.clone()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn frame() -> Frame {
        Frame::bit8t().unwrap()
    }

    fn inverter(fingers: usize, n_w_nm: Nm, p_w_nm: Nm) -> Stage {
        Stage::inverter("A", "Y", fingers, n_w_nm, p_w_nm)
    }

    fn nand2(fingers: usize, n_w_nm: Nm, p_w_nm: Nm) -> Stage {
        Stage::nand2("A", "B", "Y", fingers, n_w_nm, p_w_nm)
    }

    #[test]
    fn the_gap_holds_the_contact_levels_and_the_well_edge() {
        assert_eq!(gap_nm(1), 620);
        assert_eq!(gap_nm(2), 960);
        // n diffusion to n-well, then the well round the p row
        assert!(gap_nm(1) >= tech::DIFFTAP_9.nm + tech::DIFFTAP_8.nm);
    }

    #[test]
    fn cc_bit8t_leaves_1_82_um_for_the_rows_and_their_gap() {
        let frame = frame();
        assert_eq!(frame.height_nm(), 3245);
        assert_eq!(frame.p_y1() - frame.n_y0(), 1820);
    }

    #[test]
    fn an_inverter_fills_the_frame_to_the_last_5_nm() {
        assert!(LogicRow::new(frame(), vec![inverter(1, 450, 750)]).is_ok());
        let error = LogicRow::new(frame(), vec![inverter(1, 450, 755)]).unwrap_err();
        assert_eq!(error.param, "stage[0].p_w_nm");
        assert!(error.rule.contains("3.245 um frame with the cell's rails"), "{error}");
        assert!(LogicRow::new(frame(), vec![inverter(1, 780, 420)]).is_ok());
        assert_eq!(LogicRow::new(frame(), vec![inverter(1, 785, 420)]).unwrap_err().param, "stage[0].n_w_nm");
    }

    #[test]
    fn a_nand2_of_two_fingers_needs_the_second_level() {
        assert!(LogicRow::new(frame(), vec![nand2(2, 420, 440)]).is_ok());
        let error = LogicRow::new(frame(), vec![nand2(2, 420, 445)]).unwrap_err();
        assert_eq!(error.param, "stage[0].fingers", "{error}");
        assert!(error.rule.contains("0.96 um gap"), "{error}");
        assert!(LogicRow::new(frame(), vec![nand2(1, 420, 445)]).is_ok());
        assert!(LogicRow::new(frame(), vec![nand2(1, 540, 660)]).is_ok());
        assert_eq!(LogicRow::new(frame(), vec![nand2(1, 540, 665)]).unwrap_err().param, "stage[0].p_w_nm");
    }

    #[test]
    fn the_widest_rows_of_all_stages_share_the_frame() {
        let stages = |p_w_nm| vec![Stage::inverter("A", "B", 1, 780, 420), Stage::inverter("B", "Y", 1, 420, p_w_nm)];
        assert!(LogicRow::new(frame(), stages(420)).is_ok());
        assert_eq!(LogicRow::new(frame(), stages(425)).unwrap_err().param, "stage[1].p_w_nm");
    }

    #[test]
    fn a_taller_frame_holds_wider_rows() {
        let tall = frame().with_height(3245 + 500).unwrap();
        assert_eq!(tall.vss_rail(), frame().vss_rail());
        assert_eq!(tall.vdd_rail().0, frame().vdd_rail().0 + 500);
        assert!(LogicRow::new(tall, vec![inverter(1, 450, 1250)]).is_ok());
        assert_eq!(LogicRow::new(tall, vec![inverter(1, 450, 1255)]).unwrap_err().param, "stage[0].p_w_nm");
        assert_eq!(frame().with_height(3247).unwrap_err().param, "height_nm");
        // the taps' difftap.3 clearances alone, 1.82 um less than cc_bit8t's height
        assert!(frame().with_height(1425).is_ok());
        assert_eq!(frame().with_height(1420).unwrap_err().param, "height_nm");
    }

    #[test]
    fn a_frame_width_refuses_one_finger_more() {
        let width = LogicRow::new(frame(), vec![inverter(3, 450, 750)]).unwrap().width_nm();
        // the end junctions, three gates and two contacted junctions between them
        assert_eq!(width, 2 * EDGE_NM + 2 * 285 + 3 * 150 + 2 * 280);
        let framed = frame().with_width(width).unwrap();
        assert_eq!(LogicRow::new(framed, vec![inverter(3, 450, 750)]).unwrap().width_nm(), width);
        let error = LogicRow::new(framed, vec![inverter(4, 450, 750)]).unwrap_err();
        assert_eq!(error.param, "stage[0].fingers");
        assert!(error.rule.contains("over the frame's"), "{error}");
        let narrow = frame().with_width(width - 5).unwrap();
        assert_eq!(LogicRow::new(narrow, vec![inverter(3, 450, 750)]).unwrap_err().param, "stage[0].fingers");
        // a wider frame draws the row its width
        let wide = frame().with_width(width + 1000).unwrap();
        assert_eq!(LogicRow::new(wide, vec![inverter(3, 450, 750)]).unwrap().layout().bbox().unwrap().width(), width + 1000);
    }

    #[test]
    fn bad_stages_are_refused_by_name() {
        assert_eq!(LogicRow::new(frame(), vec![]).unwrap_err().param, "stages");
        assert_eq!(LogicRow::new(frame(), vec![inverter(0, 450, 750)]).unwrap_err().param, "stage[0].fingers");
        let error = LogicRow::new(frame(), vec![inverter(1, 415, 750)]).unwrap_err();
        assert_eq!(error.param, "stage[0].n_w_nm");
        assert!(error.rule.starts_with("difftap.2"), "{error}");
        assert!(LogicRow::new(frame(), vec![inverter(1, 420, 750)]).is_ok());
        assert!(LogicRow::new(frame(), vec![inverter(1, 450, 752)]).unwrap_err().rule.starts_with("x.1b"));
        assert_eq!(LogicRow::new(frame(), vec![Stage::inverter("A", "A", 1, 450, 750)]).unwrap_err().param, "stage[0].nets");
        assert_eq!(LogicRow::new(frame(), vec![Stage::nand2("A", "A", "Y", 1, 450, 750)]).unwrap_err().param, "stage[0].nets");
        assert_eq!(LogicRow::new(frame(), vec![Stage::inverter("VDD", "Y", 1, 450, 750)]).unwrap_err().param, "stage[0].nets");
        assert_eq!(LogicRow::new(frame(), vec![Stage::inverter("A", "Y Z", 1, 450, 750)]).unwrap_err().param, "stage[0].nets");
    }

    #[test]
    fn the_outline_is_the_frame() {
        for stages in [vec![inverter(1, 420, 420)], vec![nand2(3, 420, 420)], vec![inverter(2, 420, 420), Stage::nand2("Y", "B", "Z", 2, 420, 440)]] {
            let row = LogicRow::new(frame(), stages).unwrap();
            assert_eq!(row.layout().bbox().unwrap(), Rect::new(0, 0, row.width_nm(), 3245));
        }
    }

    #[test]
    fn an_inverter_output_joins_the_next_input_and_nothing_else() {
        let chain = LogicRow::new(frame(), vec![inverter(2, 450, 750), Stage::inverter("Y", "Z", 3, 450, 750)]).unwrap();
        assert!(chain.view("c", &["A", "Z", "VDD", "VSS"]).is_ok());
        assert_eq!(chain.view("c", &["A", "VDD", "VSS"]).unwrap_err().param, "ports");
        assert_eq!(chain.view("c", &["A", "Z", "VDD", "VSS", "Q"]).unwrap_err().param, "ports");
        assert_eq!(chain.view("c", &["A", "Z", "VDD", "VSS", "A"]).unwrap_err().param, "ports");
        // a shared input is the placing cell's to route
        let shared = LogicRow::new(frame(), vec![inverter(1, 450, 750), Stage::inverter("A", "Z", 1, 450, 750)]).unwrap();
        assert_eq!(shared.view("c", &["A", "Y", "Z", "VDD", "VSS"]).unwrap_err().param, "stages");
        // a NAND2's output is not joined
        let nand_first = LogicRow::new(frame(), vec![nand2(1, 420, 420), Stage::inverter("Y", "Z", 1, 420, 420)]).unwrap();
        assert_eq!(nand_first.view("c", &["A", "B", "Y", "Z", "VDD", "VSS"]).unwrap_err().param, "stages");
    }

    #[test]
    fn each_finger_is_its_own_device() {
        let row = LogicRow::new(frame(), vec![inverter(3, 420, 440), Stage::nand2("Y", "B", "Z", 2, 420, 440)]).unwrap();
        assert_eq!(row.devices().len(), 2 * 3 + 2 * 4);
        assert!(row.devices().iter().all(|d| d.l_nm == 150));
    }
}
