use std::sync::Arc;

use crate::bitcell::DeviceTable;
use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::{um_text, Nm, Place, Rect};
use crate::layout::Layout;
use crate::netlist::{Instance, Subckt};
use crate::tech::{self, Layer};

use super::inverter::{strength_ratio, SENSE_MIN_RATIO};
use super::keeper::KeeperInputs;
use super::logic::{Frame, LogicRow, Stage};
use super::precharge::Precharge;
use super::wl_driver::StageSize;
use super::write_driver::{via1, WriteDriver};

pub const PORTS: [&str; 9] = ["WE", "DIN", "PRE_B", "DOUT", "WBL", "WBLB", "RBL", "VDD", "VSS"];

/// The sense inverter of cc_col16, 0.42 um of nfet under 2 um of pfet, in one finger each.
pub const SENSE: StageSize = StageSize { fingers: 1, n_w_nm: 420, p_w_nm: 2000 };
/// the shortest frame that holds the sense inverter's rows and their gap
pub const SENSE_HEIGHT_NM: Nm = 4465;
/// The precharge cell stands at the right of the pitch, so that its keeper gate lies 0.135 um
/// from the sense output's x and its RBL pad a short met1 bar from the RBL route.
const PRECHARGE_X_NM: Nm = 775;
/// a met1 bus wide enough for a via1 with via.5a along it and via.4a across
const BUS_NM: Nm = tech::VIA_1A.nm + 2 * tech::VIA_4A.nm;
const BUS_GAP_NM: Nm = 200;

/// The periphery under one column of a block, as wide as cc_bit8t so that copies abut at the
/// column pitch. From the top: a `cc_write_driver`, the RBL precharge with its keeper on the
/// driver's bottom VDD rail and ntap, a band with the PRE_B and WE buses, and the sense inverter
/// as a logic row, turned so that its input lies under RBL. Every rail and bus runs to the left
/// and right outline, and one n-well runs from the driver down over the sense pfet.
///
/// Routes are met2 up and down: WBL, WBLB, VDD and RBL leave at the top edge at the x of
/// cc_bit8t's straps, DIN and DOUT at the bottom edge. RBL comes down to the precharge's drain
/// and on to the sense input. DOUT rises from the sense output to the keeper gate. WE drops from
/// the driver to its bus, and the driver's VDD strap continues down to the sense row's VDD rail.
#[derive(Clone, Debug)]
pub struct ColumnFoot {
    name: String,
    write_driver: WriteDriver,
    precharge: Precharge,
    sense: LogicRow,
}

impl ColumnFoot {
    /// The keeper follows the keeper rule for `rows` cells on the bitline.
    pub fn new(name: &str, rows: usize, write_driver: WriteDriver, sense: StageSize, table: &DeviceTable) -> Result<ColumnFoot, ParamError> {
        let ratio = strength_ratio(table, (sense.n_w_nm * sense.fingers as Nm, tech::POLY_1A.nm), (sense.p_w_nm * sense.fingers as Nm, tech::POLY_1A.nm))?;
        if ratio < SENSE_MIN_RATIO {
            return Err(ParamError::new(
                "sense.p_w_nm",
                format!("{} um (pfet over nfet {ratio:.2} at tt)", um_text(sense.p_w_nm)),
                format!("a sense pfet outdrives its nfet by at least {SENSE_MIN_RATIO} at tt"),
            ));
        }
        let pitch = write_driver.pitch_nm();
        let frame = Frame::bit8t()?.with_height(SENSE_HEIGHT_NM)?.with_width(pitch)?;
        let stage = Stage::inverter("RBL", "DOUT", sense.fingers, sense.n_w_nm, sense.p_w_nm);
        let sense = LogicRow::new(frame, vec![stage]).map_err(|e| ParamError { param: format!("sense.{}", e.param.trim_start_matches("stage[0].")), ..e })?;
        let inputs = KeeperInputs { rows, ..KeeperInputs::design() };
        let precharge = Precharge::sized(&format!("{name}_precharge"), table, &inputs)?;
        Ok(ColumnFoot { name: name.to_string(), write_driver, precharge, sense })
    }

    pub fn precharge(&self) -> &Precharge {
        &self.precharge
    }

    pub fn pitch_nm(&self) -> Nm {
        self.write_driver.pitch_nm()
    }
}

fn met1_pin(view: &View, net: &str) -> Rect {
    view.layout.pins.iter().find(|p| p.net == net && p.layer == Layer::Met1).unwrap_or_else(|| panic!("a {net} pin on met1")).rect
}

/// the tallest met2 wire of a net, the one a route continues, or a cell's strap
pub(crate) fn met2_wire(view: &View, net: &str) -> Rect {
    view.layout
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Met2 && s.net.as_deref() == Some(net))
        .map(|s| s.rect)
        .max_by_key(|r| r.height())
        .unwrap_or_else(|| panic!("a {net} wire on met2"))
}

/// a met2 wire of the minimum width along y
pub(crate) fn met2_y(layout: &mut Layout, x: Nm, ya: Nm, yb: Nm, net: &str) -> Rect {
    let half = tech::M2_1.nm / 2;
    let wire = Rect::new(x - half, ya.min(yb), x + half, ya.max(yb));
    layout.add_net(Layer::Met2, wire, net);
    wire
}

impl Component for ColumnFoot {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/periph/foot.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let pitch = self.pitch_nm();
        let driver = self.write_driver.build()?;
        let precharge = self.precharge.build()?;
        let sense = self.sense.view(&format!("{}_sense", self.name), &["RBL", "DOUT", "VDD", "VSS"])?;

        // rows from the bottom: sense, bus band, precharge, driver
        let sense_at = Place { mirror_y: false, mirror_x: true, dx: pitch, dy: 0 };
        let sense_vdd = sense_at.rect(&met1_pin(&sense, "VDD"));
        // The WE bus stands 0.2 um over the rail, not m1.2, so that the via pads of WE and VDD
        // keep m2.2 across their corners.
        let we_bus = Rect::new(0, sense_vdd.y1 + BUS_GAP_NM, pitch, sense_vdd.y1 + BUS_GAP_NM + BUS_NM);
        let pre_bus = Rect::new(0, we_bus.y1 + tech::M1_2.nm, pitch, we_bus.y1 + tech::M1_2.nm + BUS_NM);
        let gate_pads = [met1_pin(&precharge, "PRE_B"), met1_pin(&precharge, "DOUT")];
        let lowest = gate_pads.iter().map(|r| r.y0).min().expect("two gate pads");
        // the keeper's pad takes a via1, whose met1 reaches past the pad
        let via_reach = (tech::VIA_1A.nm / 2 + tech::VIA_5A.nm) - gate_pads[1].height() / 2;
        let precharge_dy = pre_bus.y1 + tech::M1_2.nm + via_reach.max(0) - lowest;
        let precharge_at = Place::at(PRECHARGE_X_NM, precharge_dy);
        let top_rail = precharge_at.rect(&met1_pin(&precharge, "VDD"));
        let driver_vdd = driver.layout.pins.iter().filter(|p| p.net == "VDD" && p.layer == Layer::Met1).map(|p| p.rect).min_by_key(|r| r.y0).expect("a VDD rail");
        let driver_at = Place::at(0, top_rail.y0 - driver_vdd.y0);
        // The precharge's ntap lies on the driver's, whose contacts stand at another pitch, so
        // the precharge's tap and contacts there are left out and its li1 meets the driver's.
        let mut precharge_body = precharge.layout.clone();
        let strap = met1_pin(&precharge, "VDD");
        precharge_body.shapes.retain(|s| !(matches!(s.layer, Layer::Tap | Layer::Licon | Layer::Mcon) && s.rect.y0 >= strap.y0 && s.rect.y1 <= strap.y1));
        let mut layout = Layout::new();
        layout.place(&sense.layout, sense_at, &|n| n.to_string());
        layout.place(&precharge_body, precharge_at, &|n| n.to_string());
        layout.place(&driver.layout, driver_at, &|n| n.to_string());
        layout.add_net(Layer::Met1, we_bus, "WE");
        layout.add_net(Layer::Met1, pre_bus, "PRE_B");

        // one n-well from the sense pfet to the driver
        let sense_well = sense.layout.on(Layer::Nwell).map(|r| sense_at.rect(r)).min_by_key(|r| r.y0).expect("the sense row's n-well");
        let precharge_well = precharge.layout.on(Layer::Nwell).map(|r| precharge_at.rect(r)).max_by_key(|r| r.y1).expect("the precharge's n-well");
        layout.add(Layer::Nwell, Rect::new(0, sense_well.y0, pitch, precharge_well.y1));

        // precharge gate to its bus
        let pre_pad = precharge_at.rect(&gate_pads[0]);
        layout.add_net(Layer::Met1, Rect::new(pre_pad.x0, pre_bus.y0, pre_pad.x1, pre_pad.y1), "PRE_B");

        // rbl from the top to the precharge drain and the sense input
        let driver_top = driver_at.rect(&driver.layout.boundary()).y1;
        let rbl_x = self.write_driver.rbl_x();
        let drain = precharge_at.rect(&met1_pin(&precharge, "RBL"));
        let reach = tech::VIA_1A.nm / 2 + tech::VIA_5A.nm;
        layout.add_net(Layer::Met1, Rect::new(drain.x0, drain.y0, rbl_x + reach, drain.y1), "RBL");
        via1(&mut layout, rbl_x, drain.centre().y, "RBL", true);
        let input = sense_at.rect(&met1_pin(&sense, "RBL"));
        via1(&mut layout, rbl_x, input.centre().y, "RBL", false);
        let rbl = met2_y(&mut layout, rbl_x, driver_top, input.centre().y, "RBL");

        // dout from the sense output to the keeper gate and down to the bottom edge
        let output = sense_at.rect(&met1_pin(&sense, "DOUT"));
        let dout_x = output.centre().x;
        let keeper_pad = precharge_at.rect(&gate_pads[1]);
        layout.add_net(Layer::Met1, Rect::new(keeper_pad.x0, keeper_pad.y0, dout_x + reach, keeper_pad.y1), "DOUT");
        via1(&mut layout, dout_x, keeper_pad.centre().y, "DOUT", true);
        let output_y = output.centre().y;
        via1(&mut layout, dout_x, output_y, "DOUT", false);
        let dout = met2_y(&mut layout, dout_x, 0, keeper_pad.centre().y, "DOUT");

        // din down to the bottom edge
        let din_wire = driver_at.rect(&met2_wire(&driver, "DIN"));
        let din = met2_y(&mut layout, din_wire.centre().x, 0, din_wire.y0 + tech::M2_1.nm, "DIN");

        // we down to its bus
        let we_wire = driver_at.rect(&met2_wire(&driver, "WE"));
        let we_x = we_wire.centre().x;
        via1(&mut layout, we_x, we_bus.centre().y, "WE", true);
        met2_y(&mut layout, we_x, we_bus.centre().y, we_wire.y0 + tech::M2_1.nm, "WE");

        // vdd strap on to the sense row's rail and up to the top edge
        let vdd_wire = driver_at.rect(&met2_wire(&driver, "VDD"));
        let vdd_x = vdd_wire.centre().x;
        via1(&mut layout, vdd_x, sense_vdd.centre().y, "VDD", true);
        let vdd = met2_y(&mut layout, vdd_x, sense_vdd.centre().y, driver_top, "VDD");

        // write bitlines to the top edge
        let mut tops = vec![("RBL", rbl), ("VDD", vdd)];
        for net in ["WBL", "WBLB"] {
            let wire = driver_at.rect(&met2_wire(&driver, net));
            tops.push((net, met2_y(&mut layout, wire.centre().x, wire.y0, driver_top, net)));
        }

        // pins
        let pin_length = 2 * tech::M2_1.nm;
        for (net, wire) in tops {
            layout.pin(net, Layer::Met2, Rect::new(wire.x0, driver_top - pin_length, wire.x1, driver_top));
        }
        for (net, wire) in [("DIN", din), ("DOUT", dout)] {
            layout.pin(net, Layer::Met2, Rect::new(wire.x0, 0, wire.x1, pin_length));
        }
        layout.pin("WE", Layer::Met1, we_bus);
        layout.pin("PRE_B", Layer::Met1, pre_bus);
        for (net, rail) in driver.layout.pins.iter().filter(|p| p.layer == Layer::Met1 && (p.net == "VDD" || p.net == "VSS")).map(|p| (&p.net, p.rect)) {
            if rail.width() == pitch {
                layout.pin(net, Layer::Met1, driver_at.rect(&rail));
            }
        }
        layout.pin("VDD", Layer::Met1, sense_vdd);
        layout.pin("VSS", Layer::Met1, sense_at.rect(&met1_pin(&sense, "VSS")));

        let mut netlist = Subckt::new(self.name.clone(), &PORTS);
        let nets = |list: &[&str]| list.iter().map(|n| n.to_string()).collect::<Vec<_>>();
        netlist.instances.push(Instance { name: "write".to_string(), cell: Arc::new(driver.netlist), nets: nets(&["WE", "DIN", "WBL", "WBLB", "VDD", "VSS"]) });
        netlist.instances.push(Instance { name: "precharge".to_string(), cell: Arc::new(precharge.netlist), nets: nets(&["RBL", "PRE_B", "DOUT", "VDD"]) });
        netlist.instances.push(Instance { name: "sense".to_string(), cell: Arc::new(sense.netlist), nets: nets(&["RBL", "DOUT", "VDD", "VSS"]) });
        Ok(View { netlist, layout: layout.finish() })
    }
}
