use crustcell::bitcell::{Bit8t, DeviceTable};
use crustcell::block::Sram;
use crustcell::cells;
use crustcell::component::{Component, View};
use crustcell::periph::foot::SENSE;
use crustcell::periph::inverter::{strength_ratio, SENSE_MIN_RATIO};
use crustcell::periph::{ColumnFoot, StageSize, WlDriver, WriteDriver};
use crustcell::tech::Layer;

fn table() -> DeviceTable {
    DeviceTable::committed().expect("the committed table reads")
}

fn foot(rows: usize, sense: StageSize) -> Result<ColumnFoot, crustcell::ParamError> {
    ColumnFoot::new("f", rows, WriteDriver::designed("cc_write_driver").unwrap(), sense, &table())
}

fn block(rows: usize, cols: usize) -> Result<Sram, crustcell::ParamError> {
    Sram::new("b", rows, cols, Bit8t::designed("cc_bit8t"), WlDriver::designed("cc_wl_driver").unwrap(), foot(rows.max(2), SENSE).unwrap())
}

fn listed() -> View {
    cells::by_name("cc_sram8x8").expect("cc_sram8x8 is listed").build().unwrap()
}

fn names(prefix: &str, count: usize) -> Vec<String> {
    (0..count).map(|i| format!("{prefix}{i}")).collect()
}

#[test]
fn ports_are_the_selects_then_the_data_then_the_supplies() {
    let mut expected = names("WSEL", 8);
    expected.extend(names("RSEL", 8));
    expected.push("WE".into());
    expected.extend(names("DIN", 8));
    expected.push("PRE_B".into());
    expected.extend(names("DOUT", 8));
    expected.extend(["VDD".into(), "VSS".into()]);
    assert_eq!(listed().netlist.ports, expected);
    assert_eq!(block(2, 1).unwrap().ports(), ["WSEL0", "WSEL1", "RSEL0", "RSEL1", "WE", "DIN0", "PRE_B", "DOUT0", "VDD", "VSS"]);
}

#[test]
fn odd_or_too_few_rows_and_no_columns_are_refused() {
    assert_eq!(block(1, 2).err().unwrap().param, "rows");
    assert_eq!(block(3, 2).err().unwrap().param, "rows");
    assert!(block(2, 1).is_ok());
    assert_eq!(block(2, 0).err().unwrap().param, "cols");
}

#[test]
fn a_cell_off_the_feet_pitch_is_refused() {
    let sizes = Bit8t::designed("c").sizes().unwrap();
    let long = Bit8t::new("c", crustcell::bitcell::Sizes { l_nm: sizes.l_nm + 50, ..sizes }).unwrap();
    assert_ne!(long.build().unwrap().layout.boundary().width(), 3545);
    let error = Sram::new("b", 2, 1, long, WlDriver::designed("w").unwrap(), foot(2, SENSE).unwrap()).err().unwrap();
    assert_eq!(error.param, "foot", "{error}");
}

#[test]
fn the_keeper_is_sized_for_eight_rows() {
    assert_eq!(foot(8, SENSE).unwrap().precharge().keeper(), (420, 850));
}

#[test]
fn a_sense_pfet_just_under_the_threshold_ratio_is_refused() {
    // the narrowest pfet, on the 5 nm grid, that outdrives 0.42 um of nfet by the ratio
    let ratio = |p_w_nm| strength_ratio(&table(), (SENSE.n_w_nm, 150), (p_w_nm, 150)).unwrap();
    let least = (420..SENSE.p_w_nm).step_by(5).find(|&p| ratio(p) >= SENSE_MIN_RATIO).expect("2 um passes");
    assert!(foot(8, StageSize { p_w_nm: least, ..SENSE }).is_ok());
    let error = foot(8, StageSize { p_w_nm: least - 5, ..SENSE }).err().unwrap();
    assert_eq!(error.param, "sense.p_w_nm", "{error}");
}

#[test]
fn a_sense_pfet_over_its_frame_is_refused_by_name() {
    let error = foot(8, StageSize { p_w_nm: SENSE.p_w_nm + 5, ..SENSE }).err().unwrap();
    assert_eq!(error.param, "sense.p_w_nm", "{error}");
}

#[test]
fn the_netlist_holds_each_cell_once_and_each_driver_once_a_row_or_column() {
    let view = listed();
    let instances = &view.netlist.instances;
    let of = |cell: &str| instances.iter().filter(|i| i.cell.name == cell).collect::<Vec<_>>();
    let cells = of("cc_bit8t");
    assert_eq!(cells.len(), 64);
    for instance in cells {
        let (r, c) = instance.name[1..].split_once('c').unwrap();
        let expected = [format!("WWL{r}"), format!("RWL{r}"), format!("WBL{c}"), format!("WBLB{c}"), format!("RBL{c}"), "VDD".into(), "VSS".into()];
        assert_eq!(instance.nets, expected, "{}", instance.name);
    }
    let drivers = of("cc_wl_driver");
    assert_eq!(drivers.len(), 16);
    for r in 0..8 {
        let nets = |name: &str| drivers.iter().find(|i| i.name == name).unwrap().nets.clone();
        assert_eq!(nets(&format!("wwl{r}")), [format!("WSEL{r}"), format!("WWL{r}"), "VDD".into(), "VSS".into()]);
        assert_eq!(nets(&format!("rwl{r}")), [format!("RSEL{r}"), format!("RWL{r}"), "VDD".into(), "VSS".into()]);
    }
    let feet = of("cc_sram8x8_foot");
    assert_eq!(feet.len(), 8);
    for (c, foot) in feet.iter().enumerate() {
        let expected = ["WE".into(), format!("DIN{c}"), "PRE_B".into(), format!("DOUT{c}"), format!("WBL{c}"), format!("WBLB{c}"), format!("RBL{c}"), "VDD".into(), "VSS".into()];
        assert_eq!(foot.nets, expected);
    }
    let parts: Vec<&str> = feet[0].cell.instances.iter().map(|i| i.cell.name.as_str()).collect();
    assert_eq!(parts, ["cc_write_driver", "cc_sram8x8_foot_precharge", "cc_sram8x8_foot_sense"]);
    let text = view.spice("src/block/sram.rs");
    assert!(!text.contains(" m="), "an m= in the block's SPICE");
}

#[test]
fn every_signal_pin_lies_on_met2_at_its_edge() {
    let view = listed();
    let outline = view.layout.boundary();
    for port in &view.netlist.ports {
        let pins: Vec<_> = view.layout.pins.iter().filter(|p| &p.net == port && p.layer == Layer::Met2).collect();
        assert!(!pins.is_empty(), "no met2 pin for {port}");
        for pin in pins {
            let rect = pin.rect;
            let touches = if port.starts_with("WSEL") {
                rect.x0 == outline.x0
            } else if port.starts_with("RSEL") {
                rect.x1 == outline.x1
            } else if port == "VDD" || port == "VSS" {
                rect.y1 == outline.y1
            } else {
                rect.y0 == outline.y0
            };
            assert!(touches, "{port}'s pin {rect:?} is off its edge of {outline:?}");
        }
    }
    // the ring's top side is VSS's met1 pin
    assert!(view.layout.pins.iter().any(|p| p.net == "VSS" && p.layer == Layer::Met1));
}

#[test]
fn the_block_builds_twice_to_the_same_bytes() {
    let (first, second) = (listed(), listed());
    assert_eq!(first.gds_bytes(), second.gds_bytes());
}
