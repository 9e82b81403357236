use std::sync::Arc;

use crate::bitcell::Bit8t;
use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::{floor_grid, um_text, Nm, Place, Rect};
use crate::layout::{Layout, Shape};
use crate::netlist::{Instance, Subckt};
use crate::tech::{self, Layer};

use super::logic::{Frame, LogicRow, Stage};
use super::nand2::Nand2;
use super::row_inverter::RowInverter;
use super::wl_driver::StageSize;

pub const PORTS: [&str; 6] = ["WE", "DIN", "WBL", "WBLB", "VDD", "VSS"];

/// the inverter's output inside the driver
const DIN_B: &str = "DIN_B";

/// A write bitline of 16 rows is about 14 fF, 16 fF with the driver's drain. At ss (345 uA/um)
/// two series nfets of 1.5 um pass about what one of 0.75 um passes, 259 uA, which takes 16 fF
/// through 0.9 VDD in 0.10 ns. Two fingers of 0.75 um nfet and 0.5 um pfet per input keep the
/// NAND2 inside the pitch with room for the routes, and the inverter fills cc_bit8t's frame with
/// one finger.
pub const INVERTER: StageSize = StageSize { fingers: 1, n_w_nm: 420, p_w_nm: 780 };
pub const NAND: StageSize = StageSize { fingers: 2, n_w_nm: 750, p_w_nm: 500 };
/// the shortest frame that holds the NAND2's rows and its two contact levels
pub const NAND_HEIGHT_NM: Nm = 3635;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct WriteDriverSizes {
    pub inverter: StageSize,
    pub nand: StageSize,
    /// the NAND2 rows' frame; the inverter stands in cc_bit8t's
    pub nand_height_nm: Nm,
}

impl WriteDriverSizes {
    pub const DESIGNED: WriteDriverSizes = WriteDriverSizes { inverter: INVERTER, nand: NAND, nand_height_nm: NAND_HEIGHT_NM };
}

/// DIN to an inverter for DIN_B, WBL = NAND(WE, DIN_B) and WBLB = NAND(WE, DIN), so that both
/// write bitlines stand at VDD while WE is low. WE drives each NAND2's B input, the series nfet
/// next to the output, since it switches last.
///
/// Three logic rows as wide as cc_bit8t stack mirrored about shared rails, as the array's rows
/// do: at the bottom the WBLB NAND2 (VDD rail below), the inverter on the shared VSS rail, and
/// the WBL NAND2 on the shared VDD rail with a VSS rail on top, where an array's row 0 can share
/// it. Every rail runs to the left and right outline, so that the drivers of neighbouring columns
/// abut. Routes run on met2 up and
/// down: DIN and WE from the bottom rail's edge to their gates, DIN_B from the inverter's first
/// p drain to the upper NAND2, and WBL and WBLB from their NAND2's n drain bar up to the top
/// rail's edge, at the x of cc_bit8t's WBL and WBLB straps. A VDD strap at the cell's VDD strap
/// joins the two VDD rails, and a VSS strap between the cell's WBLB and RBL straps joins the two
/// VSS rails, so that RBL's x stays free of met2.
#[derive(Clone, Debug)]
pub struct WriteDriver {
    name: String,
    sizes: WriteDriverSizes,
    inverter: RowInverter,
    nand: Nand2,
    pitch_nm: Nm,
    /// met2 x of the WBL, WBLB, VDD and VSS routes
    wbl_x: Nm,
    wblb_x: Nm,
    vdd_x: Nm,
    vss_x: Nm,
    rbl_x: Nm,
}

fn part_error(part: &str, error: ParamError) -> ParamError {
    let param = match error.param.strip_prefix("stage[0]") {
        Some(rest) => format!("{part}{rest}"),
        None => format!("{part}.{}", error.param),
    };
    ParamError { param, ..error }
}

/// Fingers alone set a row's width, since every gate is 0.15 um long.
fn fit(part: &str, frame: Frame, stage: Stage, pitch_nm: Nm) -> Result<(), ParamError> {
    let fingers = stage.fingers;
    let width = LogicRow::new(frame, vec![stage]).map_err(|e| part_error(part, e))?.width_nm();
    if width > pitch_nm {
        return Err(ParamError::new(
            format!("{part}.fingers"),
            format!("{fingers} ({} um wide)", um_text(width)),
            format!("cc_bit8t's column pitch, {} um", um_text(pitch_nm)),
        ));
    }
    Ok(())
}

fn met1_pin(view: &View, net: &str) -> Rect {
    view.layout.pins.iter().find(|p| p.net == net && p.layer == Layer::Met1).unwrap_or_else(|| panic!("a {net} pin on met1")).rect
}

/// The n and p drain bars of an output, the met1 bars that its strap joins at its lower and upper end.
fn bars(view: &View, net: &str) -> (Rect, Rect) {
    let strap = met1_pin(view, net);
    let bar = |at_bottom: bool| {
        *view
            .layout
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Met1 && s.net.as_deref() == Some(net) && s.rect != strap)
            .map(|s| &s.rect)
            .find(|r| if at_bottom { r.y0 == strap.y0 } else { r.y1 == strap.y1 })
            .unwrap_or_else(|| panic!("a drain bar of {net}"))
    };
    (bar(true), bar(false))
}

/// centre x of a cell's met2 shape of the net that runs rail to rail
fn strap_x(cell: &View, net: &str) -> Nm {
    cell.layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Met2 && s.net.as_deref() == Some(net) && s.rect.height() > 2 * s.rect.width())
        .map(|s| s.rect.centre().x)
        .next()
        .unwrap_or_else(|| panic!("a {net} strap on met2"))
}

/// a via1 at (x, y) with its met2 pad long in y, and its met1 pad long in x over a bar or rail or
/// long in y over a gate's pad
pub(crate) fn via1(layout: &mut Layout, x: Nm, y: Nm, net: &str, met1_along_x: bool) {
    let via = Rect::centred(x, y, tech::VIA_1A.nm, tech::VIA_1A.nm);
    layout.add_net(Layer::Via, via, net);
    let met1 = if met1_along_x { via.grow_xy(tech::VIA_5A.nm, tech::VIA_4A.nm) } else { via.grow_xy(tech::VIA_4A.nm, tech::VIA_5A.nm) };
    layout.add_net(Layer::Met1, met1, net);
    layout.add_net(Layer::Met2, via.grow_xy(tech::M2_4.nm, tech::M2_5.nm), net);
}

/// a met2 wire of the minimum width along x or along y between two points, ends squared
fn met2(layout: &mut Layout, (xa, ya): (Nm, Nm), (xb, yb): (Nm, Nm), net: &str) -> Rect {
    let half = tech::M2_1.nm / 2;
    let wire = if xa == xb {
        Rect::new(xa - half, ya.min(yb), xa + half, ya.max(yb))
    } else {
        assert_eq!(ya, yb, "a wire runs along x or along y");
        Rect::new(xa.min(xb) - half, ya - half, xa.max(xb) + half, ya + half)
    };
    layout.add_net(Layer::Met2, wire, net);
    wire
}

/// a child's nets in the driver: the mapped ones renamed, the rails kept, the rest under the
/// instance's name
fn rename(instance: &str, map: &[(&str, &str)], net: &str) -> String {
    match map.iter().find(|(from, _)| *from == net) {
        Some((_, to)) => to.to_string(),
        None if net == "VDD" || net == "VSS" => net.to_string(),
        None => format!("{instance}_{net}"),
    }
}

const WBLB_NETS: [(&str, &str); 3] = [("A", "DIN"), ("B", "WE"), ("Y", "WBLB")];
const INVERTER_NETS: [(&str, &str); 2] = [("A", "DIN"), ("Y", DIN_B)];
const WBL_NETS: [(&str, &str); 3] = [("A", DIN_B), ("B", "WE"), ("Y", "WBL")];

impl WriteDriver {
    /// Refuses a row wider than cc_bit8t, read from the cell's built layout.
    pub fn new(name: &str, sizes: WriteDriverSizes) -> Result<WriteDriver, ParamError> {
        let cell = Bit8t::designed("cc_bit8t").build()?;
        let pitch_nm = cell.layout.boundary().width();
        let frame = Frame::bit8t()?;
        let nand_frame = frame.with_height(sizes.nand_height_nm).map_err(|e| ParamError { param: "nand_height_nm".to_string(), ..e })?;

        // widths against the pitch
        let StageSize { fingers, n_w_nm, p_w_nm } = sizes.inverter;
        fit("inverter", frame, Stage::inverter("A", "Y", fingers, n_w_nm, p_w_nm), pitch_nm)?;
        let StageSize { fingers, n_w_nm, p_w_nm } = sizes.nand;
        fit("nand", nand_frame, Stage::nand2("A", "B", "Y", fingers, n_w_nm, p_w_nm), pitch_nm)?;

        let inverter = RowInverter::new(&format!("{name}_inv"), frame.with_width(pitch_nm)?, sizes.inverter).map_err(|e| part_error("inverter", e))?;
        let nand = Nand2::framed(&format!("{name}_nand2"), nand_frame.with_width(pitch_nm)?, fingers, n_w_nm, p_w_nm).map_err(|e| part_error("nand", e))?;
        let (wblb_x, rbl_x) = (strap_x(&cell, "WBLB"), strap_x(&cell, "RBL"));
        Ok(WriteDriver {
            name: name.to_string(),
            sizes,
            inverter,
            nand,
            pitch_nm,
            wbl_x: strap_x(&cell, "WBL"),
            wblb_x,
            vdd_x: strap_x(&cell, "VDD"),
            vss_x: floor_grid((wblb_x + rbl_x) / 2),
            rbl_x,
        })
    }

    pub fn designed(name: &str) -> Result<WriteDriver, ParamError> {
        WriteDriver::new(name, WriteDriverSizes::DESIGNED)
    }

    pub fn sizes(&self) -> WriteDriverSizes {
        self.sizes
    }

    /// cc_bit8t's width, the driver's
    pub fn pitch_nm(&self) -> Nm {
        self.pitch_nm
    }

    /// the x of cc_bit8t's RBL strap, which the driver keeps free of met2
    pub fn rbl_x(&self) -> Nm {
        self.rbl_x
    }

    fn draw(&self) -> Result<View, ParamError> {
        let inverter = self.inverter.build()?;
        let nand = self.nand.build()?;

        // rows, mirrored about shared rails
        let wblb_at = Place { mirror_y: true, mirror_x: false, dx: 0, dy: nand.layout.boundary().height() };
        let vss_shared = wblb_at.rect(&met1_pin(&nand, "VSS"));
        let inverter_at = Place::at(0, vss_shared.y0 - met1_pin(&inverter, "VSS").y0);
        let vdd_shared = inverter_at.rect(&met1_pin(&inverter, "VDD"));
        let wbl_at = Place { mirror_y: true, mirror_x: false, dx: 0, dy: vdd_shared.y0 + met1_pin(&nand, "VDD").y1 };
        let mut layout = Layout::new();
        layout.place(&nand.layout, wblb_at, &|n| rename("wblb", &WBLB_NETS, n));
        layout.place(&inverter.layout, inverter_at, &|n| rename("inverter", &INVERTER_NETS, n));
        layout.place(&nand.layout, wbl_at, &|n| rename("wbl", &WBL_NETS, n));
        // shared rails and their taps once
        let mut shapes: Vec<Shape> = vec![];
        for shape in layout.shapes {
            if !shapes.contains(&shape) {
                shapes.push(shape);
            }
        }
        layout.shapes = shapes;
        let bottom = wblb_at.rect(&met1_pin(&nand, "VDD"));
        let top = wbl_at.rect(&met1_pin(&nand, "VSS"));

        // din from the bottom edge to the lower NAND2's A and the inverter
        let (a_low, a_inverter) = (wblb_at.rect(&met1_pin(&nand, "A")).centre(), inverter_at.rect(&met1_pin(&inverter, "A")).centre());
        via1(&mut layout, a_low.x, a_low.y, "DIN", false);
        via1(&mut layout, a_inverter.x, a_inverter.y, "DIN", false);
        let din = met2(&mut layout, (a_low.x, bottom.y0), (a_low.x, a_inverter.y), "DIN");
        if a_inverter.x != a_low.x {
            met2(&mut layout, (a_low.x, a_inverter.y), (a_inverter.x, a_inverter.y), "DIN");
        }

        // we from the bottom edge to both B inputs
        let (b_low, b_high) = (wblb_at.rect(&met1_pin(&nand, "B")).centre(), wbl_at.rect(&met1_pin(&nand, "B")).centre());
        via1(&mut layout, b_low.x, b_low.y, "WE", false);
        via1(&mut layout, b_high.x, b_high.y, "WE", false);
        let we = met2(&mut layout, (b_low.x, bottom.y0), (b_low.x, b_high.y), "WE");
        if b_high.x != b_low.x {
            met2(&mut layout, (b_low.x, b_high.y), (b_high.x, b_high.y), "WE");
        }

        // din_b from the inverter's first p drain up to the upper NAND2's A
        let p_bar = inverter_at.rect(&bars(&inverter, "Y").1);
        let drain_x = p_bar.x0 + tech::M1_5.nm + tech::CT_1.nm / 2;
        let drain_y = p_bar.centre().y;
        let a_high = wbl_at.rect(&met1_pin(&nand, "A")).centre();
        via1(&mut layout, drain_x, drain_y, DIN_B, true);
        via1(&mut layout, a_high.x, a_high.y, DIN_B, false);
        met2(&mut layout, (drain_x, drain_y), (drain_x, a_high.y), DIN_B);
        if a_high.x != drain_x {
            met2(&mut layout, (drain_x, a_high.y), (a_high.x, a_high.y), DIN_B);
        }

        // outputs from their n drain bars up to the top edge
        let n_bar = bars(&nand, "Y").0;
        let mut outputs = vec![];
        for (net, at, x) in [("WBL", wbl_at, self.wbl_x), ("WBLB", wblb_at, self.wblb_x)] {
            let bar = at.rect(&n_bar);
            let reach = tech::VIA_1A.nm / 2 + tech::VIA_5A.nm;
            layout.add_net(Layer::Met1, Rect::new(bar.x0.min(x - reach), bar.y0, bar.x1.max(x + reach), bar.y1), net);
            let y = bar.centre().y;
            via1(&mut layout, x, y, net, true);
            outputs.push((net, met2(&mut layout, (x, y), (x, top.y1), net)));
        }

        // supply straps
        for (net, x, low, high) in [("VDD", self.vdd_x, bottom, vdd_shared), ("VSS", self.vss_x, vss_shared, top)] {
            let (y_low, y_high) = (low.centre().y, high.centre().y);
            via1(&mut layout, x, y_low, net, true);
            via1(&mut layout, x, y_high, net, true);
            met2(&mut layout, (x, y_low), (x, y_high), net);
        }

        // pins
        layout.pin("DIN", Layer::Met2, din);
        layout.pin("WE", Layer::Met2, we);
        for (net, wire) in outputs {
            layout.pin(net, Layer::Met2, wire);
        }
        for (net, rail) in [("VDD", bottom), ("VDD", vdd_shared), ("VSS", vss_shared), ("VSS", top)] {
            layout.pin(net, Layer::Met1, rail);
        }

        let mut netlist = Subckt::new(self.name.clone(), &PORTS);
        let nand_cell = Arc::new(nand.netlist);
        let nets = |list: &[&str]| list.iter().map(|n| n.to_string()).collect::<Vec<_>>();
        netlist.instances.push(Instance { name: "wblb".to_string(), cell: nand_cell.clone(), nets: nets(&["DIN", "WE", "WBLB", "VDD", "VSS"]) });
        netlist.instances.push(Instance { name: "inverter".to_string(), cell: Arc::new(inverter.netlist), nets: nets(&["DIN", DIN_B, "VDD", "VSS"]) });
        netlist.instances.push(Instance { name: "wbl".to_string(), cell: nand_cell, nets: nets(&[DIN_B, "WE", "WBL", "VDD", "VSS"]) });
        Ok(View { netlist, layout: layout.finish() })
    }
}

impl Component for WriteDriver {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/periph/write_driver.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        self.draw()
    }
}
