use std::sync::Arc;

use crate::array::tiler::Grid;
use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::Rect;
use crate::layout::Layout;
use crate::netlist::{Instance, Subckt};
use crate::periph::WlDriver;
use crate::tech::{self, Layer};

/// Word-line drivers stacked as the array stacks its rows, every odd one mirrored about the VDD
/// rail it shares with the one below, so that DRC sees the mirrored abutment on both rails. Its
/// SPICE instantiates the driver once a row. A met1 spine left of the drivers joins the VSS rails
/// and one right of them the VDD rails, m1.2 from the other rails' ends.
#[derive(Clone, Debug)]
pub struct WlDriverSample {
    name: String,
    driver: WlDriver,
    rows: usize,
}

impl WlDriverSample {
    pub fn new(name: &str, driver: WlDriver, rows: usize) -> Result<WlDriverSample, ParamError> {
        if rows < 2 {
            return Err(ParamError::new("rows", rows.to_string(), "a stack shows the mirrored abutment with two rows or more"));
        }
        Ok(WlDriverSample { name: name.to_string(), driver, rows })
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = vec![];
        for row in 0..self.rows {
            ports.push(format!("IN{row}"));
            ports.push(format!("WL{row}"));
        }
        ports.extend(["VDD", "VSS"].map(String::from));
        ports
    }
}

impl Component for WlDriverSample {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/sample/wl_driver_sample.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let driver = self.driver.build()?;
        let grid = Grid::from_cell(&driver.layout);
        let width = driver.layout.boundary().width();
        let child = Arc::new(driver.netlist.clone());
        let mut layout = Layout::new();
        let mut instances = vec![];
        let mut rails: Vec<(String, Rect)> = vec![];
        for row in 0..self.rows {
            let at = grid.place(row as i64, 0);
            let rename = |net: &str| match net {
                "IN" | "WL" => format!("{net}{row}"),
                _ => net.to_string(),
            };
            layout.place(&driver.layout, at, &rename);
            for pin in &driver.layout.pins {
                let rect = at.rect(&pin.rect);
                if pin.net == "VDD" || pin.net == "VSS" {
                    if !rails.contains(&(pin.net.clone(), rect)) {
                        rails.push((pin.net.clone(), rect));
                    }
                } else {
                    layout.pin(&rename(&pin.net), pin.layer, rect);
                }
            }
            let nets = child.ports.iter().map(|p| rename(p)).collect();
            instances.push(Instance { name: format!("driver{row}"), cell: child.clone(), nets });
        }
        layout.shapes.retain(|s| s.layer != Layer::Boundary);

        // supply spines
        let spine = rails[0].1.height();
        let gap = tech::M1_2.nm;
        for (net, x0, x1) in [("VSS", -gap - spine, 0), ("VDD", width, width + gap + spine)] {
            let mine: Vec<Rect> = rails.iter().filter(|(n, _)| n == net).map(|(_, r)| *r).collect();
            for rail in &mine {
                layout.add_net(Layer::Met1, Rect::new(x0, rail.y0, x1, rail.y1), net);
            }
            let (y0, y1) = (mine.iter().map(|r| r.y0).min().expect("a rail"), mine.iter().map(|r| r.y1).max().expect("a rail"));
            let spine_x0 = if net == "VSS" { x0 } else { x1 - spine };
            let spine = Rect::new(spine_x0, y0, spine_x0 + spine, y1);
            layout.add_net(Layer::Met1, spine, net);
            layout.pin(net, Layer::Met1, spine);
        }

        let ports = self.ports();
        let port_refs: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
        let mut netlist = Subckt::new(self.name.clone(), &port_refs);
        netlist.instances = instances;
        Ok(View { netlist, layout: layout.finish() })
    }
}
