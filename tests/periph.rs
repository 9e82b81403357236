use crustcell::bitcell::device_table::CornerFigures;
use crustcell::bitcell::DeviceTable;
use crustcell::cells;
use crustcell::component::Component;
use crustcell::netlist::MosKind;
use crustcell::periph::{keeper_length, Inverter, KeeperInputs, Precharge};

fn corner(name: &str, nfet_idsat: f64, pfet_idsat: f64, nfet_ioff: f64) -> CornerFigures {
    CornerFigures {
        corner: name.into(),
        nfet_idsat_ua_per_um: nfet_idsat,
        nfet_idhalf_ua_per_um: nfet_idsat / 10.0,
        nfet_ioff_pa_per_um: nfet_ioff,
        pfet_idsat_ua_per_um: pfet_idsat,
        pfet_idhalf_ua_per_um: pfet_idsat / 10.0,
        pfet_ioff_pa_per_um: 1.0,
    }
}

fn table(corners: Vec<CornerFigures>) -> DeviceTable {
    DeviceTable { vdd_v: 1.8, w_um: 0.42, l_um: 0.15, corners }
}

// read current 84 uA at ss; keeper 6.3 uA x 0.15 / L, so L = 0.30 um reaches a ratio of 4.0
fn inputs(read_margin: f64, hold_margin: f64) -> KeeperInputs {
    KeeperInputs { read_margin, hold_margin, ..KeeperInputs::design() }
}

#[test]
fn the_read_limit_sets_the_shortest_keeper_either_side() {
    let table = table(vec![corner("ss", 400.0, 100.0, 1.0)]);
    assert_eq!(keeper_length(&table, &inputs(3.99, 1.0)).unwrap().l_nm, 300);
    assert_eq!(keeper_length(&table, &inputs(4.01, 1.0)).unwrap().l_nm, 350);
}

#[test]
fn a_read_no_keeper_lets_through_is_an_error() {
    let table = table(vec![corner("ss", 400.0, 100.0, 1.0)]);
    // 2 um gives a ratio of 26.7
    assert!(keeper_length(&table, &inputs(26.0, 1.0)).is_ok());
    assert_eq!(keeper_length(&table, &inputs(27.0, 1.0)).unwrap_err().param, "read_margin");
}

#[test]
fn the_hold_limit_either_side() {
    // keeper 21 uA x 0.1 / 1.8 = 1.1667 uA against 15 x 0.42 pA = 6.3 pA, a ratio of 185185
    let table = table(vec![corner("ss", 400.0, 100.0, 1.0)]);
    let report = keeper_length(&table, &inputs(3.99, 185_000.0)).unwrap();
    assert!((report.hold_ratio - 185_185.0).abs() < 1.0, "{report:?}");
    assert_eq!(keeper_length(&table, &inputs(3.99, 185_400.0)).unwrap_err().param, "hold_margin");
}

#[test]
fn the_leakiest_corner_is_found_in_either_order() {
    let quiet = corner("ss", 400.0, 100.0, 1.0);
    let leaky = corner("ff", 500.0, 100.0, 10.0);
    for corners in [vec![quiet.clone(), leaky.clone()], vec![leaky, quiet]] {
        let report = keeper_length(&table(corners), &inputs(3.99, 1.0)).unwrap();
        assert_eq!(report.hold_corner, "ff");
        assert!((report.hold_leak_pa - 63.0).abs() < 1e-9);
    }
}

#[test]
fn the_weakest_read_is_found_in_either_order() {
    // the read stack outdrives a 0.15 um keeper 2.0 times at ss and 1.5 times at fs
    let ss = corner("ss", 400.0, 100.0, 1.0);
    let fs = corner("fs", 400.0, 133.0, 1.0);
    for corners in [vec![ss.clone(), fs.clone()], vec![fs, ss]] {
        let report = keeper_length(&table(corners), &inputs(3.99, 1.0)).unwrap();
        assert_eq!(report.read_corner, "fs");
        assert!(report.read_ratio >= 3.99, "{report:?}");
        assert!(report.l_nm > 300, "{report:?}");
    }
}

#[test]
fn an_empty_table_or_one_row_is_an_error() {
    assert_eq!(keeper_length(&table(vec![]), &inputs(4.0, 1.0)).unwrap_err().param, "device_table");
    let one_row = KeeperInputs { rows: 1, ..inputs(4.0, 1.0) };
    assert_eq!(keeper_length(&table(vec![corner("ss", 400.0, 100.0, 1.0)]), &one_row).unwrap_err().param, "rows");
}

#[test]
fn the_committed_table_gives_a_0_85_um_keeper_read_worst_at_fs_and_held_worst_at_sf() {
    let report = keeper_length(&DeviceTable::committed().unwrap(), &KeeperInputs::design()).unwrap();
    assert_eq!(report.l_nm, 850);
    assert_eq!(report.read_corner, "fs");
    assert_eq!(report.hold_corner, "sf");
    assert_eq!(Precharge::designed("p").unwrap().keeper(), (420, 850));
}

#[test]
fn constructors_refuse_bad_sizes() {
    for (w, l, param) in [(415, 150, "n_w_nm"), (5005, 150, "n_w_nm"), (422, 150, "n_w_nm"), (420, 145, "n_l_nm"), (420, 2005, "n_l_nm")] {
        assert_eq!(Inverter::new("x", w, l, 840, 150).unwrap_err().param, param);
    }
    assert_eq!(Inverter::new("x", 420, 150, 415, 150).unwrap_err().param, "p_w_nm");
    assert_eq!(Precharge::new("x", 415, 150, 420, 500).unwrap_err().param, "precharge_w_nm");
    assert_eq!(Precharge::new("x", 1000, 150, 420, 2005).unwrap_err().param, "keeper_l_nm");
    assert_eq!(Precharge::new("x", 1000, 150, 420, 145).unwrap_err().param, "keeper_l_nm");
}

#[test]
fn the_sense_pfet_must_outdrive_its_nfet_by_half_again() {
    // 1.5 x 0.42 x 440.219 / 181.166 = 1.5309 um at tt
    let table = DeviceTable::committed().unwrap();
    assert!(Inverter::sense("s", 420, 150, 1535, 150, &table).is_ok());
    assert_eq!(Inverter::sense("s", 420, 150, 1530, 150, &table).unwrap_err().param, "p_w_nm");
    let no_tt = self::table(vec![corner("ss", 400.0, 100.0, 1.0)]);
    assert_eq!(Inverter::sense("s", 420, 150, 2000, 150, &no_tt).unwrap_err().param, "device_table");
}

fn listed(name: &str) -> crustcell::View {
    cells::by_name(name).unwrap_or_else(|| panic!("{name} is listed")).build().unwrap()
}

#[test]
fn inverters_have_two_devices_ports_and_pins() {
    for (name, input, output, p_w) in [("cc_inv", "A", "Y", 840), ("cc_sense", "RBL", "DOUT", 2000)] {
        let view = listed(name);
        assert_eq!(view.netlist.ports, [input, output, "VDD", "VSS"]);
        let devices = &view.netlist.devices;
        assert_eq!(devices.len(), 2);
        let n = devices.iter().find(|m| m.kind == MosKind::Nfet).unwrap();
        let p = devices.iter().find(|m| m.kind == MosKind::Pfet).unwrap();
        for (m, supply, w) in [(n, "VSS", 420), (p, "VDD", p_w)] {
            let mut ends = [m.source.as_str(), m.drain.as_str()];
            ends.sort();
            let mut want = [output, supply];
            want.sort();
            assert_eq!((m.gate.as_str(), ends, m.body.as_str(), m.w_nm), (input, want, supply, w), "{name} {}", m.name);
        }
        for port in &view.netlist.ports {
            assert!(view.layout.pins.iter().any(|pin| &pin.net == port), "{name} pins {port}");
        }
    }
}

#[test]
fn the_precharge_has_two_pfets_from_vdd_to_rbl() {
    let view = listed("cc_rbl_precharge");
    assert_eq!(view.netlist.ports, ["RBL", "PRE_B", "DOUT", "VDD"]);
    let devices = &view.netlist.devices;
    assert_eq!(devices.len(), 2);
    for (name, gate, w, l) in [("MPRE", "PRE_B", 1000, 150), ("MKEEP", "DOUT", 420, 850)] {
        let m = devices.iter().find(|m| m.name == name).unwrap();
        let mut ends = [m.source.as_str(), m.drain.as_str()];
        ends.sort();
        assert_eq!((m.kind, m.gate.as_str(), ends, m.w_nm, m.l_nm), (MosKind::Pfet, gate, ["RBL", "VDD"], w, l), "{name}");
    }
    for port in &view.netlist.ports {
        assert!(view.layout.pins.iter().any(|pin| &pin.net == port), "pins {port}");
    }
}
