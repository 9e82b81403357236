use std::sync::Arc;

use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::{Place, Rect};
use crate::layout::Layout;
use crate::netlist::{Instance, Subckt};
use crate::periph::WriteDriver;
use crate::tech::{self, Layer};

/// Write drivers side by side at their width, cc_bit8t's column pitch, so that DRC sees the
/// abutment of their rails, wells and implants. Its SPICE instantiates the driver once a column.
/// A met2 bar under the drivers joins their WE routes, since every column shares WE.
#[derive(Clone, Debug)]
pub struct WriteDriverSample {
    name: String,
    driver: WriteDriver,
    columns: usize,
}

impl WriteDriverSample {
    pub fn new(name: &str, driver: WriteDriver, columns: usize) -> Result<WriteDriverSample, ParamError> {
        if columns < 2 {
            return Err(ParamError::new("columns", columns.to_string(), "a row shows the abutment with two columns or more"));
        }
        Ok(WriteDriverSample { name: name.to_string(), driver, columns })
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = vec!["WE".to_string()];
        for column in 0..self.columns {
            ports.extend(["DIN", "WBL", "WBLB"].map(|net| format!("{net}{column}")));
        }
        ports.extend(["VDD", "VSS"].map(String::from));
        ports
    }
}

fn rename(column: usize, net: &str) -> String {
    match net {
        "DIN" | "WBL" | "WBLB" => format!("{net}{column}"),
        _ => net.to_string(),
    }
}

impl Component for WriteDriverSample {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/sample/write_driver_sample.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let driver = self.driver.build()?;
        let pitch = driver.layout.boundary().width();
        let child = Arc::new(driver.netlist.clone());
        let mut layout = Layout::new();
        let mut instances = vec![];
        let mut enables = vec![];
        for column in 0..self.columns {
            let at = Place::at(column as i64 * pitch, 0);
            layout.place(&driver.layout, at, &|n| rename(column, n));
            for pin in &driver.layout.pins {
                let rect = at.rect(&pin.rect);
                match pin.net.as_str() {
                    "WE" => enables.push(rect),
                    "VDD" | "VSS" if column > 0 => {}
                    net => layout.pin(&rename(column, net), pin.layer, rect),
                }
            }
            let nets = child.ports.iter().map(|p| rename(column, p)).collect();
            instances.push(Instance { name: format!("driver{column}"), cell: child.clone(), nets });
        }
        layout.shapes.retain(|s| s.layer != Layer::Boundary);

        // we joined under the drivers, m2.2 below every other met2
        let lowest = driver
            .layout
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Met2 && s.net.as_deref() != Some("WE"))
            .map(|s| s.rect.y0)
            .min()
            .expect("the driver routes on met2");
        let bar_y1 = lowest - tech::M2_2.nm;
        let bar_y0 = bar_y1 - tech::M2_1.nm;
        for enable in &enables {
            layout.add_net(Layer::Met2, Rect::new(enable.x0, bar_y0, enable.x1, enable.y0), "WE");
        }
        let bar = Rect::new(enables[0].x0, bar_y0, enables[enables.len() - 1].x1, bar_y1);
        layout.add_net(Layer::Met2, bar, "WE");
        layout.pin("WE", Layer::Met2, bar);

        let ports = self.ports();
        let port_refs: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
        let mut netlist = Subckt::new(self.name.clone(), &port_refs);
        netlist.instances = instances;
        Ok(View { netlist, layout: layout.finish() })
    }
}
