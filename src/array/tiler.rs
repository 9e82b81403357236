use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::{Nm, Place};
use crate::layout::Layout;
use crate::netlist::Subckt;
use crate::tech::Layer;

/// Mirrors every odd row about the VDD rail it shares with the row below, so that row pairs share
/// taps, rails and n-wells. Ports take the row or column index after the name, e.g. WWL3.
pub struct Array {
    name: String,
    rows: usize,
    cols: usize,
    cell: Box<dyn Component>,
}

const ROW_NETS: [&str; 2] = ["WWL", "RWL"];
const COL_NETS: [&str; 3] = ["WBL", "WBLB", "RBL"];
const GLOBAL_NETS: [&str; 2] = ["VDD", "VSS"];

impl Array {
    pub fn new(name: &str, rows: usize, cols: usize, cell: Box<dyn Component>) -> Result<Array, ParamError> {
        if rows == 0 {
            return Err(ParamError::new("rows", "0", "an array holds at least one row"));
        }
        if cols == 0 {
            return Err(ParamError::new("cols", "0", "an array holds at least one column"));
        }
        Ok(Array { name: name.to_string(), rows, cols, cell })
    }

    fn rename(row: usize, col: usize, net: &str) -> String {
        if ROW_NETS.contains(&net) {
            format!("{net}{row}")
        } else if COL_NETS.contains(&net) {
            format!("{net}{col}")
        } else if GLOBAL_NETS.contains(&net) {
            net.to_string()
        } else {
            format!("r{row}c{col}_{net}")
        }
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = vec![];
        for row in 0..self.rows {
            for net in ROW_NETS {
                ports.push(format!("{net}{row}"));
            }
        }
        for col in 0..self.cols {
            for net in COL_NETS {
                ports.push(format!("{net}{col}"));
            }
        }
        ports.extend(GLOBAL_NETS.iter().map(|s| s.to_string()));
        ports
    }
}

impl Component for Array {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/array/tiler.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let cell = self.cell.build()?;
        let pin_y = |net: &str| -> Nm {
            let pin = cell.layout.pins.iter().find(|p| p.net == net).expect("the cell has VDD and VSS rails");
            (pin.rect.y0 + pin.rect.y1) / 2
        };
        let (y_vss, y_vdd) = (pin_y("VSS"), pin_y("VDD"));
        let pitch_x = cell.layout.boundary().width();
        let pair_pitch = 2 * (y_vdd - y_vss);
        let mut layout = Layout::new();
        let mut devices = vec![];
        for r in 0..self.rows {
            let base = (r / 2) as Nm * pair_pitch;
            for c in 0..self.cols {
                let dx = c as Nm * pitch_x;
                let at = if r % 2 == 0 {
                    Place::at(dx, base)
                } else {
                    Place { mirror_y: true, mirror_x: false, dx, dy: base + 2 * y_vdd }
                };
                layout.place(&cell.layout, at, &|n| Array::rename(r, c, n));
                for device in &cell.netlist.devices {
                    let mut device = device.clone();
                    device.name = format!("r{r}c{c}_{}", device.name);
                    for net in [&mut device.drain, &mut device.gate, &mut device.source, &mut device.body] {
                        *net = Array::rename(r, c, net);
                    }
                    devices.push(device);
                }

                // pins once per net
                for pin in &cell.layout.pins {
                    let net = Array::rename(r, c, &pin.net);
                    let first = (ROW_NETS.contains(&pin.net.as_str()) && c == 0)
                        || (COL_NETS.contains(&pin.net.as_str()) && r == 0)
                        || (GLOBAL_NETS.contains(&pin.net.as_str()) && r == 0 && c == 0);
                    if first {
                        layout.pin(&net, pin.layer, at.rect(&pin.rect));
                    }
                }
                for label in &cell.layout.labels {
                    layout.label(&Array::rename(r, c, &label.net), label.layer, at.rect(&label.rect));
                }
            }
        }
        layout.shapes.retain(|s| s.layer != Layer::Boundary);
        let ports = self.ports();
        let port_refs: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
        let mut netlist = Subckt::new(self.name.clone(), &port_refs);
        netlist.devices = devices;
        Ok(View { netlist, layout: layout.finish() })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bitcell::Bit8t;

    #[test]
    fn zero_rows_or_columns_are_refused() {
        assert_eq!(Array::new("a", 0, 2, Box::new(Bit8t::designed("c"))).err().unwrap().param, "rows");
        assert_eq!(Array::new("a", 2, 0, Box::new(Bit8t::designed("c"))).err().unwrap().param, "cols");
    }

    #[test]
    fn nets_are_renamed_by_row_and_column() {
        assert_eq!(Array::rename(3, 5, "WWL"), "WWL3");
        assert_eq!(Array::rename(3, 5, "RBL"), "RBL5");
        assert_eq!(Array::rename(3, 5, "VSS"), "VSS");
        assert_eq!(Array::rename(3, 5, "Q"), "r3c5_Q");
    }
}
