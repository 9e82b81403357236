use crustcell::bitcell::{Bit8t, DeviceTable};
use crustcell::cells;
use crustcell::component::{Component, View};
use crustcell::netlist::MosKind;
use crustcell::periph::{Column, Inverter};
use crustcell::tech::Layer;

fn table() -> DeviceTable {
    DeviceTable::committed().expect("the committed table reads")
}

fn sense() -> Inverter {
    Inverter::sense("s", 420, 150, 2000, 150, &table()).unwrap()
}

fn column(rows: usize) -> Result<Column, crustcell::ParamError> {
    Column::new("col", rows, Bit8t::designed("c"), sense(), &table())
}

fn listed() -> View {
    cells::by_name("cc_col16").expect("cc_col16 is listed").build().unwrap()
}

#[test]
fn ports_are_the_rows_then_the_bitlines_then_the_periphery() {
    let ports = column(3).unwrap().ports();
    let expected: Vec<&str> = vec!["WWL0", "RWL0", "WWL1", "RWL1", "WWL2", "RWL2", "WBL", "WBLB", "RBL", "PRE_B", "DOUT", "VDD", "VSS"];
    assert_eq!(ports, expected);
    assert_eq!(listed().netlist.ports.len(), 2 * 16 + 7);
}

#[test]
fn fewer_than_two_rows_are_refused() {
    assert_eq!(column(1).err().unwrap().param, "rows");
    assert!(column(2).is_ok());
}

#[test]
fn a_plain_inverter_is_refused_as_the_sense() {
    let plain = Inverter::new("i", 420, 150, 840, 150).unwrap();
    let error = Column::new("col", 16, Bit8t::designed("c"), plain, &table()).err().unwrap();
    assert_eq!(error.param, "sense");
}

#[test]
fn the_keeper_is_sized_for_the_column_and_refused_when_the_rows_leak_past_its_hold_margin() {
    assert_eq!(column(16).unwrap().precharge().keeper(), (420, 850));
    let error = column(100_000).err().unwrap();
    assert_eq!(error.param, "hold_margin", "{error}");
}

#[test]
fn the_netlist_holds_each_row_once_with_the_precharge_and_the_sense_on_rbl() {
    let view = listed();
    let cells: Vec<_> = view.netlist.instances.iter().filter(|i| i.cell.name == "cc_bit8t").collect();
    assert_eq!(cells.len(), 16);
    for (row, instance) in cells.iter().enumerate() {
        assert_eq!(instance.nets, [format!("WWL{row}"), format!("RWL{row}"), "WBL".into(), "WBLB".into(), "RBL".into(), "VDD".into(), "VSS".into()]);
    }
    let nets = |name: &str| view.netlist.instances.iter().find(|i| i.name == name).unwrap().nets.clone();
    assert_eq!(nets("precharge"), ["RBL", "PRE_B", "DOUT", "VDD"]);
    assert_eq!(nets("sense"), ["RBL", "DOUT", "VDD", "VSS"]);

    // the keeper's gate is the sense output
    let keeper = view.netlist.flat_devices().into_iter().find(|d| d.name == "precharge_MKEEP").unwrap();
    let mut ends = [keeper.drain.as_str(), keeper.source.as_str()];
    ends.sort();
    assert_eq!((keeper.kind, keeper.gate.as_str(), ends), (MosKind::Pfet, "DOUT", ["RBL", "VDD"]));
}

#[test]
fn every_port_has_a_pin_and_the_periphery_stands_under_row_0() {
    let view = listed();
    for port in &view.netlist.ports {
        assert!(view.layout.pins.iter().any(|p| &p.net == port), "no pin for {port}");
    }
    let y = |net: &str, layer: Layer| view.layout.pins.iter().find(|p| p.net == net && p.layer == layer).unwrap().rect.y0;
    assert!(y("DOUT", Layer::Met1) < y("WWL0", Layer::Met1));
    assert!(y("WWL0", Layer::Met1) < y("WWL15", Layer::Met1));
}

#[test]
fn the_column_builds_twice_to_the_same_bytes() {
    let (first, second) = (listed(), listed());
    assert_eq!(first.gds_bytes(), second.gds_bytes());
}
