use std::sync::Arc;

use crate::array::{Array, ArrayOptions};
use crate::bitcell::{Bit8t, DeviceTable};
use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::{Nm, Place, Rect};
use crate::layout::{Layout, Pin};
use crate::netlist::{Instance, Subckt};
use crate::prim::guard_ring::MIN_WIDTH_NM;
use crate::tech::{self, Layer};

use super::inverter::Inverter;
use super::keeper::KeeperInputs;
use super::precharge::Precharge;

/// between the dummies' outline and the periphery's, for the RBL branch to the sense inverter
const FOOT_GAP_NM: Nm = 800;

/// One column of 8T cells on one RBL, WBL and WBLB, with the array's edge dummies, and under row 0
/// the precharge with its keeper and the sense inverter, all inside one ptap guard ring. Row 0 is
/// nearest the sense inverter. The keeper is sized for the column's rows.
///
/// The periphery stands mirrored, pins up: the sense inverter on the left, the precharge on the
/// right under RBL, their n-wells abutting. RBL comes down on met2 to the precharge's drain and
/// branches on met1 to the sense inverter's gate in the gap above them. DOUT runs on met1 under
/// the precharge's RBL pad to the keeper's gate. The cell's VDD strap continues down on met2 to
/// the sense inverter's VDD rail, and met1 joins the precharge's rail to it. The sense inverter's
/// VSS rail joins the ring on met1.
pub struct Column {
    name: String,
    rows: usize,
    cell: Bit8t,
    precharge: Precharge,
    sense: Inverter,
}

impl Column {
    pub fn new(name: &str, rows: usize, cell: Bit8t, sense: Inverter, table: &DeviceTable) -> Result<Column, ParamError> {
        if rows < 2 {
            return Err(ParamError::new("rows", rows.to_string(), "a bitline with a keeper holds at least two cells"));
        }
        if sense.ports() != ["RBL", "DOUT", "VDD", "VSS"] {
            return Err(ParamError::new("sense", sense.name(), "a sense inverter from RBL to DOUT"));
        }
        let inputs = KeeperInputs { rows, ..KeeperInputs::design() };
        let precharge = Precharge::sized(&format!("{name}_precharge"), table, &inputs)?;
        Ok(Column { name: name.to_string(), rows, cell, precharge, sense })
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = vec![];
        for row in 0..self.rows {
            ports.push(format!("WWL{row}"));
            ports.push(format!("RWL{row}"));
        }
        ports.extend(["WBL", "WBLB", "RBL", "PRE_B", "DOUT", "VDD", "VSS"].map(String::from));
        ports
    }

    pub fn precharge(&self) -> &Precharge {
        &self.precharge
    }
}

/// the array's column nets without their index
fn column_net(net: &str) -> String {
    match net {
        "WBL0" => "WBL",
        "WBLB0" => "WBLB",
        "RBL0" => "RBL",
        other => other,
    }
    .to_string()
}

fn pin<'a>(pins: &'a [Pin], net: &str, layer: Layer) -> &'a Rect {
    &pins.iter().find(|p| p.net == net && p.layer == layer).unwrap_or_else(|| panic!("a {net} pin")).rect
}

/// the lowest met2 strap of a net, row 0's
fn strap(layout: &Layout, net: &str) -> Rect {
    *layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Met2 && s.net.as_deref() == Some(net) && s.rect.height() > 2 * s.rect.width())
        .map(|s| &s.rect)
        .min_by_key(|r| r.y0)
        .unwrap_or_else(|| panic!("a {net} strap on met2"))
}

/// a via1 with its met1 and met2 pads, the met1 pad long in x and the met2 pad long in y
fn via1(layout: &mut Layout, x: Nm, y: Nm, net: &str) {
    let via = Rect::centred(x, y, tech::VIA_1A.nm, tech::VIA_1A.nm);
    layout.add_net(Layer::Via, via, net);
    layout.add_net(Layer::Met1, via.grow_xy(tech::VIA_5A.nm, tech::VIA_4A.nm), net);
    layout.add_net(Layer::Met2, via.grow_xy(tech::M2_4.nm, tech::M2_5.nm), net);
}

fn met2_down(layout: &mut Layout, x: Nm, top: Nm, bottom: Nm, net: &str) {
    layout.add_net(Layer::Met2, Rect::new(x - tech::M2_1.nm / 2, bottom, x + tech::M2_1.nm / 2, top), net);
}

/// Fills the gap between the left cell's implant and the right one's where it is under nsdm.1,
/// as the abutting n-wells leave the two pfets' psdm 0.11 um apart.
fn fill_between(layout: &mut Layout, left: &Layout, left_at: Place, right: &Layout, right_at: Place) {
    for layer in [Layer::Nsdm, Layer::Psdm] {
        for mine in left.on(layer).map(|r| left_at.rect(r)) {
            for theirs in right.on(layer).map(|r| right_at.rect(r)) {
                let (y0, y1) = (mine.y0.max(theirs.y0), mine.y1.min(theirs.y1));
                if y0 < y1 && mine.x1 < theirs.x0 && theirs.x0 - mine.x1 < tech::NSDM_1.nm {
                    layout.add(layer, Rect::new(mine.x1, y0, theirs.x0, y1));
                }
            }
        }
    }
}

impl Component for Column {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/periph/column.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let options = ArrayOptions { dummies: true, guard_ring: None };
        let mut drawn = Array::new(&self.name, self.rows, 1, self.cell.clone(), options)?.draw()?;
        let precharge = self.precharge.build()?;
        let sense = self.sense.build()?;

        // cells and dummies
        let mut layout = Layout::new();
        layout.place(&drawn.layout, Place::default(), &column_net);
        for p in &drawn.layout.pins {
            layout.pin(&column_net(&p.net), p.layer, p.rect);
        }
        layout.labels = drawn.layout.labels.clone();

        // periphery under row 0, mirrored so that its pins face the cells
        let cells_pins = &drawn.layout.pins;
        let rbl = *pin(cells_pins, "RBL0", Layer::Met2);
        let vdd = strap(&drawn.layout, "VDD");
        let top = drawn.layout.bbox().expect("cells draw shapes").y0 - FOOT_GAP_NM;
        let precharge_rbl = pin(&precharge.layout.pins, "RBL", Layer::Met1).centre().x;
        let sense_width = sense.layout.boundary().width();
        let sense_x = rbl.centre().x - sense_width - precharge_rbl;
        let sense_at = Place { mirror_y: true, mirror_x: false, dx: sense_x, dy: top };
        let precharge_at = Place { mirror_y: true, mirror_x: false, dx: sense_x + sense_width, dy: top };
        layout.place(&sense.layout, sense_at, &|n| n.to_string());
        layout.place(&precharge.layout, precharge_at, &|n| n.to_string());
        fill_between(&mut layout, &sense.layout, sense_at, &precharge.layout, precharge_at);
        let sense_pin = |net: &str| sense_at.rect(pin(&sense.layout.pins, net, Layer::Met1));
        let precharge_pin = |net: &str| precharge_at.rect(pin(&precharge.layout.pins, net, Layer::Met1));

        // rbl to the precharge drain
        let drain = precharge_pin("RBL");
        let drain_y = drain.centre().y;
        met2_down(&mut layout, rbl.centre().x, rbl.y1, drain_y, "RBL");
        via1(&mut layout, rbl.centre().x, drain_y, "RBL");

        // rbl branch to the sense gate
        let gate = sense_pin("RBL");
        let branch_y = top + FOOT_GAP_NM / 2;
        via1(&mut layout, rbl.centre().x, branch_y, "RBL");
        let half = tech::VIA_1A.nm / 2 + tech::VIA_4A.nm;
        layout.add_net(Layer::Met1, Rect::new(gate.x0, branch_y - half, rbl.centre().x, branch_y + half), "RBL");
        layout.add_net(Layer::Met1, Rect::new(gate.x0, gate.y0, gate.x1, branch_y), "RBL");

        // dout under the precharge's rbl pad to the keeper gate
        let output = sense_pin("DOUT");
        let keeper_gate = precharge_pin("DOUT");
        let under = drain_y - tech::VIA_1A.nm / 2 - tech::VIA_4A.nm - tech::M1_2.nm;
        let bar = Rect::new(output.x0, under - 2 * tech::M1_1.nm, keeper_gate.x1, under);
        layout.add_net(Layer::Met1, bar, "DOUT");
        layout.add_net(Layer::Met1, Rect::new(output.x0, bar.y0, output.x1, output.y1), "DOUT");
        layout.add_net(Layer::Met1, Rect::new(keeper_gate.x0, bar.y0, keeper_gate.x1, keeper_gate.y1), "DOUT");

        // vdd down to the sense rail, across to the precharge rail
        let sense_vdd = sense_pin("VDD");
        let precharge_vdd = precharge_pin("VDD");
        met2_down(&mut layout, vdd.centre().x, vdd.y1, sense_vdd.centre().y, "VDD");
        via1(&mut layout, vdd.centre().x, sense_vdd.centre().y, "VDD");
        let riser = Rect::new(sense_vdd.x1 - sense_vdd.height(), sense_vdd.y0, sense_vdd.x1, precharge_vdd.y1);
        layout.add_net(Layer::Met1, riser, "VDD");
        layout.add_net(Layer::Met1, Rect::new(riser.x0, precharge_vdd.y0, precharge_vdd.x1, precharge_vdd.y1), "VDD");

        // ring, joined to the sense rail too
        layout.pin("PRE_B", Layer::Met1, precharge_pin("PRE_B"));
        layout.pin("DOUT", Layer::Met1, output);
        drawn.layout = layout;
        let hole = drawn.ring(MIN_WIDTH_NM)?;
        let sense_vss = sense_pin("VSS");
        drawn.layout.add_net(Layer::Met1, Rect::new(hole.x0, sense_vss.y0, sense_vss.x1, sense_vss.y1), "VSS");

        let ports = self.ports();
        let port_refs: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
        let mut netlist = Subckt::new(self.name.clone(), &port_refs);
        netlist.devices = drawn.netlist.devices;
        netlist.instances = drawn
            .netlist
            .instances
            .into_iter()
            .map(|i| Instance { nets: i.nets.iter().map(|n| column_net(n)).collect(), ..i })
            .collect();
        let net = |n: &str| n.to_string();
        netlist.instances.push(Instance {
            name: "precharge".to_string(),
            cell: Arc::new(precharge.netlist),
            nets: ["RBL", "PRE_B", "DOUT", "VDD"].map(net).to_vec(),
        });
        netlist.instances.push(Instance { name: "sense".to_string(), cell: Arc::new(sense.netlist), nets: ["RBL", "DOUT", "VDD", "VSS"].map(net).to_vec() });
        Ok(View { netlist, layout: drawn.layout.finish() })
    }
}
