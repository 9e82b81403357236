use std::sync::Arc;

use crate::array::{Array, ArrayOptions};
use crate::bitcell::Bit8t;
use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::{Nm, Place, Rect};
use crate::layout::Layout;
use crate::netlist::{Instance, Subckt};
use crate::periph::foot::{met2_wire, met2_y};
use crate::periph::write_driver::via1;
use crate::periph::{ColumnFoot, WlDriver};
use crate::prim::guard_ring::MIN_WIDTH_NM;
use crate::prim::{GuardRing, RingKind};
use crate::tech::{self, Layer};

/// nsdm.1 between the dummies' implants and the periphery's, the widest of their spacings
const CLEARANCE_NM: Nm = tech::NSDM_1.nm;
/// The WE and PRE_B buses leave the first column's foot for met2 drops at these distances
/// left of the array, where no other route runs.
const WE_DROP_NM: Nm = 500;
const PRE_B_DROP_NM: Nm = 1100;

/// Cells in the array's pitch and mirroring with its edge dummies, a `cc_wl_driver` on each
/// row's WWL at the left and on its RWL at the right, and a `ColumnFoot` under each column, all
/// in one ptap guard ring. The drivers mirror about shared rails as the rows do and stand
/// nsdm.1 clear of the dummies, with their rails and outputs crossing the dummies on met1. The
/// array is drawn without its VSS spines, which those would cross.
///
/// Every signal leaves on met2 across the ring to the block's edge, where its pin lies: WSEL at
/// the left, RSEL at the right, DIN, DOUT, WE and PRE_B at the bottom. The cells' VDD and VSS
/// straps of the top row continue up to the top edge as the supply pins. Every VSS rail and
/// band joins the ring on met1 at both sides.
#[derive(Clone, Debug)]
pub struct Sram {
    name: String,
    rows: usize,
    cols: usize,
    cell: Bit8t,
    driver: WlDriver,
    foot: ColumnFoot,
}

impl Sram {
    pub fn new(name: &str, rows: usize, cols: usize, cell: Bit8t, driver: WlDriver, foot: ColumnFoot) -> Result<Sram, ParamError> {
        if rows < 2 {
            return Err(ParamError::new("rows", rows.to_string(), "a read bitline with a keeper holds at least two cells"));
        }
        if rows % 2 != 0 {
            return Err(ParamError::new("rows", rows.to_string(), "an even count, so that the top row's dummies are n-strips across its VSS rail as the bottom row's are"));
        }
        if cols == 0 {
            return Err(ParamError::new("cols", "0", "a block holds at least one column"));
        }
        let pitch = cell.build()?.layout.boundary().width();
        if foot.pitch_nm() != pitch {
            return Err(ParamError::new("foot", foot.pitch_nm().to_string(), format!("the column pitch, {pitch} nm")));
        }
        Ok(Sram { name: name.to_string(), rows, cols, cell, driver, foot })
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = vec![];
        ports.extend((0..self.rows).map(|r| format!("WSEL{r}")));
        ports.extend((0..self.rows).map(|r| format!("RSEL{r}")));
        ports.push("WE".to_string());
        ports.extend((0..self.cols).map(|c| format!("DIN{c}")));
        ports.push("PRE_B".to_string());
        ports.extend((0..self.cols).map(|c| format!("DOUT{c}")));
        ports.extend(["VDD", "VSS"].map(String::from));
        ports
    }
}

fn pin_rect(view: &View, net: &str, layer: Layer) -> Rect {
    view.layout.pins.iter().find(|p| p.net == net && p.layer == layer).unwrap_or_else(|| panic!("a {net} pin on {layer:?}")).rect
}

/// a met2 wire of the minimum width along x
fn met2_x(layout: &mut Layout, y: Nm, xa: Nm, xb: Nm, net: &str) -> Rect {
    let half = tech::M2_1.nm / 2;
    let wire = Rect::new(xa.min(xb), y - half, xa.max(xb), y + half);
    layout.add_net(Layer::Met2, wire, net);
    wire
}

impl Component for Sram {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/block/sram.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let options = ArrayOptions { dummies: true, guard_ring: None };
        let array = Array::new(&self.name, self.rows, self.cols, self.cell.clone(), options)?;
        let drawn = array.draw_open()?;
        let cell = self.cell.build()?;
        let driver = self.driver.build()?;
        let foot = self.foot.build()?;
        let pitch = cell.layout.boundary().width();
        let width = self.cols as Nm * pitch;
        let grid = crate::array::tiler::Grid::from_cell(&cell.layout);
        let extent = drawn.layout.bbox().expect("cells draw shapes");
        let mut layout = drawn.layout.clone();
        layout.pins.clear();
        let mut instances = drawn.netlist.instances.clone();

        // row drivers, mirrored as their rows
        let driver_width = driver.layout.boundary().width();
        let left = extent.x0 - CLEARANCE_NM - driver_width;
        let right = extent.x1 + CLEARANCE_NM;
        let child = Arc::new(driver.netlist.clone());
        let mut inputs = vec![];
        for r in 0..self.rows {
            let row = grid.place(r as i64, 0);
            for (side, at, line, select) in [
                ("wwl", Place { dx: left, ..row }, "WWL", "WSEL"),
                ("rwl", Place { mirror_x: true, dx: right + driver_width, ..row }, "RWL", "RSEL"),
            ] {
                let (line, select, tag) = (format!("{line}{r}"), format!("{select}{r}"), format!("{side}{r}"));
                let rename = |net: &str| match net {
                    "IN" => select.clone(),
                    "WL" => line.clone(),
                    "VDD" | "VSS" => net.to_string(),
                    other => format!("{tag}_{other}"),
                };
                layout.place(&driver.layout, at, &rename);
                instances.push(Instance { name: tag.clone(), cell: child.clone(), nets: vec![select.clone(), line.clone(), "VDD".to_string(), "VSS".to_string()] });

                // output and rails across the dummies
                let output = at.rect(&pin_rect(&driver, "WL", Layer::Met1));
                let word_line = row.rect(&pin_rect(&cell, if side == "wwl" { "WWL" } else { "RWL" }, Layer::Met1));
                let (x0, x1) = if side == "wwl" { (output.x0, 0) } else { (width, output.x1) };
                layout.add_net(Layer::Met1, Rect::new(x0, word_line.y0, x1, word_line.y1), &line);
                for net in ["VDD", "VSS"] {
                    let rail = at.rect(&pin_rect(&driver, net, Layer::Met1));
                    let (x0, x1) = if side == "wwl" { (rail.x1, 0) } else { (width, rail.x0) };
                    layout.add_net(Layer::Met1, Rect::new(x0, rail.y0, x1, rail.y1), net);
                }
                let input = at.rect(&pin_rect(&driver, "IN", Layer::Met1)).centre();
                via1(&mut layout, input.x, input.y, &select, false);
                inputs.push((select, side, input));
            }
        }

        // column feet
        let foot_height = foot.layout.boundary().height();
        let foot_y = extent.y0 - CLEARANCE_NM - foot_height;
        let child = Arc::new(foot.netlist.clone());
        for c in 0..self.cols {
            let at = Place::at(c as Nm * pitch, foot_y);
            let column = |net: &str| format!("{net}{c}");
            let rename = |net: &str| match net {
                "DIN" | "DOUT" | "WBL" | "WBLB" | "RBL" => column(net),
                "WE" | "PRE_B" | "VDD" | "VSS" => net.to_string(),
                other => format!("foot{c}_{other}"),
            };
            layout.place(&foot.layout, at, &rename);
            let nets = ["WE", "DIN", "PRE_B", "DOUT", "WBL", "WBLB", "RBL", "VDD", "VSS"].iter().map(|n| rename(n)).collect();
            instances.push(Instance { name: format!("foot{c}"), cell: child.clone(), nets });

            // straps up to row 0's
            for net in ["WBL", "WBLB", "RBL", "VDD"] {
                let stub = at.rect(&pin_rect(&foot, net, Layer::Met2));
                let strap = grid.place(0, c as i64).rect(&met2_wire(&cell, net));
                assert_eq!(stub.centre().x, strap.centre().x, "the foot's {net} stands under the cell's strap");
                met2_y(&mut layout, strap.centre().x, stub.y0, strap.y0 + tech::M2_1.nm, &rename(net));
            }
        }

        // buses out to their drops
        let foot_pin = |net: &str| Place::at(0, foot_y).rect(&pin_rect(&foot, net, Layer::Met1));
        let mut drops = vec![];
        for (net, distance) in [("WE", WE_DROP_NM), ("PRE_B", PRE_B_DROP_NM)] {
            let bus = foot_pin(net);
            let x = -distance;
            layout.add_net(Layer::Met1, Rect::new(x - tech::VIA_1A.nm / 2 - tech::VIA_5A.nm, bus.y0, 0, bus.y1), net);
            via1(&mut layout, x, bus.centre().y, net, true);
            drops.push((net.to_string(), x, bus.centre().y));
        }

        // ring, joined to every VSS rail at both sides
        let guard = GuardRing::new(layout.bbox().expect("the block draws shapes"), RingKind::Ptap, MIN_WIDTH_NM)?;
        layout.place(&guard.layout(), Place::default(), &|n| n.to_string());
        let hole = guard.rings()[0].hole();
        let outer = guard.outer();
        for (y0, y1) in &drawn.bands {
            layout.add_net(Layer::Met1, Rect::new(hole.x0, *y0, left, *y1), "VSS");
            layout.add_net(Layer::Met1, Rect::new(right + driver_width, *y0, hole.x1, *y1), "VSS");
        }
        for rail in foot.layout.pins.iter().filter(|p| p.net == "VSS" && p.layer == Layer::Met1) {
            let rail = Place::at(0, foot_y).rect(&rail.rect);
            layout.add_net(Layer::Met1, Rect::new(hole.x0, rail.y0, 0, rail.y1), "VSS");
            layout.add_net(Layer::Met1, Rect::new(width, rail.y0, hole.x1, rail.y1), "VSS");
        }

        // pins across the ring to the edge
        let pin_across = |layout: &mut Layout, net: &str, wire: Rect| {
            let pin = if wire.x0 <= outer.x0 {
                Rect::new(outer.x0, wire.y0, hole.x0, wire.y1)
            } else if wire.x1 >= outer.x1 {
                Rect::new(hole.x1, wire.y0, outer.x1, wire.y1)
            } else if wire.y0 <= outer.y0 {
                Rect::new(wire.x0, outer.y0, wire.x1, hole.y0)
            } else {
                Rect::new(wire.x0, hole.y1, wire.x1, outer.y1)
            };
            layout.pin(net, Layer::Met2, pin);
        };
        for (select, side, input) in inputs {
            let edge = if side == "wwl" { outer.x0 } else { outer.x1 };
            let wire = met2_x(&mut layout, input.y, input.x, edge, &select);
            pin_across(&mut layout, &select, wire);
        }
        for (net, x, y) in drops {
            let wire = met2_y(&mut layout, x, outer.y0, y, &net);
            pin_across(&mut layout, &net, wire);
        }
        for c in 0..self.cols {
            for net in ["DIN", "DOUT"] {
                let stub = Place::at(c as Nm * pitch, foot_y).rect(&pin_rect(&foot, net, Layer::Met2));
                let name = format!("{net}{c}");
                let wire = met2_y(&mut layout, stub.centre().x, outer.y0, stub.y1, &name);
                pin_across(&mut layout, &name, wire);
            }
            for net in ["VDD", "VSS"] {
                let strap = grid.place(self.rows as i64 - 1, c as i64).rect(&met2_wire(&cell, net));
                let wire = met2_y(&mut layout, strap.centre().x, strap.y1 - tech::M2_1.nm, outer.y1, net);
                pin_across(&mut layout, net, wire);
            }
        }

        // the ring's top side carries VSS on met1 as well, for the guard ring check
        layout.pin("VSS", Layer::Met1, guard.rings()[0].met1()[1]);

        let ports = self.ports();
        let port_refs: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
        let mut netlist = Subckt::new(self.name.clone(), &port_refs);
        netlist.devices = drawn.netlist.devices;
        netlist.instances = instances;
        Ok(View { netlist, layout: layout.finish() })
    }
}
