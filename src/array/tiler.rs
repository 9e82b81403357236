//! The tiler: N x M arrays of a bit cell. Columns abut; rows alternate, each odd row mirrored
//! about the VDD rail it shares with the row below, each even row (from the second) sharing the
//! VSS rail of the row below, so that taps, rails and n-wells are shared between row pairs.
//!
//! Ports: WWL<i> and RWL<i> per row, WBL<j>, WBLB<j> and RBL<j> per column, VDD, VSS (the
//! index follows the name with no separator, e.g. WWL3).

use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::{Nm, Place};
use crate::layout::Layout;
use crate::netlist::Subckt;
use crate::tech::Layer;

pub struct Array {
    name: String,
    rows: usize,
    cols: usize,
    cell: Box<dyn Component>,
}

/// The nets of the cell that run along a row, along a column, or everywhere.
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

    fn rename(r: usize, c: usize, net: &str) -> String {
        if ROW_NETS.contains(&net) {
            format!("{net}{r}")
        } else if COL_NETS.contains(&net) {
            format!("{net}{c}")
        } else if GLOBAL_NETS.contains(&net) {
            net.to_string()
        } else {
            format!("r{r}c{c}_{net}")
        }
    }

    pub fn ports(&self) -> Vec<String> {
        let mut p = vec![];
        for r in 0..self.rows {
            for n in ROW_NETS {
                p.push(format!("{n}{r}"));
            }
        }
        for c in 0..self.cols {
            for n in COL_NETS {
                p.push(format!("{n}{c}"));
            }
        }
        p.extend(GLOBAL_NETS.iter().map(|s| s.to_string()));
        p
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
            let p = cell.layout.pins.iter().find(|p| p.net == net).expect("the cell has VDD and VSS rails");
            (p.rect.y0 + p.rect.y1) / 2
        };
        let (y_vss, y_vdd) = (pin_y("VSS"), pin_y("VDD"));
        let pitch_x = cell.layout.boundary().width();
        let pair_pitch = 2 * (y_vdd - y_vss);
        let mut lay = Layout::new();
        let mut devices = vec![];
        for r in 0..self.rows {
            // Row 2k sits at k pair pitches; row 2k + 1 is row 2k mirrored about its VDD rail.
            let base = (r / 2) as Nm * pair_pitch;
            for c in 0..self.cols {
                let dx = c as Nm * pitch_x;
                let at = if r % 2 == 0 {
                    Place::at(dx, base)
                } else {
                    Place { mirror_y: true, mirror_x: false, dx, dy: base + 2 * y_vdd }
                };
                lay.place(&cell.layout, at, &|n| Array::rename(r, c, n));
                for m in &cell.netlist.devices {
                    let mut m = m.clone();
                    m.name = format!("r{r}c{c}_{}", m.name);
                    for n in [&mut m.d, &mut m.g, &mut m.s, &mut m.b] {
                        *n = Array::rename(r, c, n);
                    }
                    devices.push(m);
                }
                // Pins: the row nets on the first column, the column nets on the first row, and
                // the rails once.
                for p in &cell.layout.pins {
                    let net = Array::rename(r, c, &p.net);
                    let first = (ROW_NETS.contains(&p.net.as_str()) && c == 0)
                        || (COL_NETS.contains(&p.net.as_str()) && r == 0)
                        || (GLOBAL_NETS.contains(&p.net.as_str()) && r == 0 && c == 0);
                    if first {
                        lay.pin(&net, p.layer, at.rect(&p.rect));
                    }
                }
                for l in &cell.layout.labels {
                    lay.label(&Array::rename(r, c, &l.net), l.layer, at.rect(&l.rect));
                }
            }
        }
        lay.shapes.retain(|s| s.layer != Layer::Boundary);
        let ports = self.ports();
        let refs: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
        let mut netlist = Subckt::new(self.name.clone(), &refs);
        netlist.devices = devices;
        Ok(View { netlist, layout: lay.finish() })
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
