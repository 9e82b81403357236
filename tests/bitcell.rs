//! The 8T cell's views: eight devices at the sizes the routine chose, ports in the stated order,
//! Q and QB labelled on metal, and the 2 x 2 sample's nets.

use crustcell::bitcell::{bit8t::PORTS, size_cell, Bit8t, DeviceTable, Sizes, SizingInputs};
use crustcell::component::Component;
use crustcell::netlist::MosKind;
use crustcell::tech::Layer;

fn designed_sizes() -> Sizes {
    size_cell(&DeviceTable::committed().unwrap(), &SizingInputs::design()).unwrap().sizes
}

#[test]
fn eight_devices_at_the_routines_sizes_and_ports_in_order() {
    let v = Bit8t::designed("cc_bit8t").build().unwrap();
    assert_eq!(v.netlist.ports, PORTS.iter().map(|s| s.to_string()).collect::<Vec<_>>());
    assert_eq!(PORTS, ["WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VSS"]);
    let s = designed_sizes();
    let d = &v.netlist.devices;
    assert_eq!(d.len(), 8);
    let want = [
        ("PG1", MosKind::Nfet, s.pg_w_nm, ["WWL", "VSS"]),
        ("PD1", MosKind::Nfet, s.pd_w_nm, ["QB", "VSS"]),
        ("PD2", MosKind::Nfet, s.pd_w_nm, ["Q", "VSS"]),
        ("PG2", MosKind::Nfet, s.pg_w_nm, ["WWL", "VSS"]),
        ("PU1", MosKind::Pfet, s.pu_w_nm, ["QB", "VDD"]),
        ("PU2", MosKind::Pfet, s.pu_w_nm, ["Q", "VDD"]),
        ("RD", MosKind::Nfet, s.rd_w_nm, ["Q", "VSS"]),
        ("RA", MosKind::Nfet, s.ra_w_nm, ["RWL", "VSS"]),
    ];
    for (name, kind, w, [g, b]) in want {
        let m = d.iter().find(|m| m.name == name).unwrap_or_else(|| panic!("no {name}"));
        assert_eq!((m.kind, m.w_nm, m.l_nm, m.g.as_str(), m.b.as_str()), (kind, w, s.l_nm, g, b), "{name}");
    }
    // The read stack: RBL falls through RA and RD when Q = 1.
    let ra = d.iter().find(|m| m.name == "RA").unwrap();
    let rd = d.iter().find(|m| m.name == "RD").unwrap();
    let mut ra_sd = [ra.s.as_str(), ra.d.as_str()];
    ra_sd.sort();
    assert_eq!(ra_sd, ["RBL", "m"]);
    let mut rd_sd = [rd.s.as_str(), rd.d.as_str()];
    rd_sd.sort();
    assert_eq!(rd_sd, ["VSS", "m"]);
}

#[test]
fn q_and_qb_are_labelled_on_met1() {
    let v = Bit8t::designed("cc_bit8t").build().unwrap();
    for net in ["Q", "QB"] {
        let l = v.layout.labels.iter().find(|l| l.net == net).unwrap_or_else(|| panic!("no {net} label"));
        assert_eq!(l.layer, Layer::Met1);
        assert!(v.layout.shapes.iter().any(|s| s.layer == Layer::Met1 && s.net.as_deref() == Some(net) && s.rect.contains(&l.rect)));
    }
}

#[test]
fn a_size_under_the_kit_minimum_is_refused() {
    let s = Sizes { pg_w_nm: 415, ..designed_sizes() };
    let e = Bit8t::new("x", s).unwrap_err();
    assert_eq!(e.param, "pg_w_nm");
    assert!(e.rule.starts_with("difftap.2"));
    let s = Sizes { l_nm: 275, ..designed_sizes() };
    assert_eq!(Bit8t::new("x", s).unwrap_err().param, "l_nm");
}

#[test]
fn the_2x2_sample_has_32_devices_and_per_row_and_column_ports() {
    let c = crustcell::cells::by_name("cc_s_bit8t_2x2").unwrap();
    let v = c.build().unwrap();
    assert_eq!(v.netlist.devices.len(), 32);
    for p in ["WWL0", "RWL0", "WWL1", "RWL1", "WBL0", "WBLB0", "RBL0", "WBL1", "WBLB1", "RBL1", "VDD", "VSS"] {
        assert!(v.netlist.ports.iter().any(|q| q == p), "no port {p}");
    }
    // Every cell's Q is its own net.
    let qs: std::collections::BTreeSet<_> =
        v.netlist.devices.iter().filter(|m| m.name.ends_with("_PD2")).map(|m| m.g.clone()).collect();
    assert_eq!(qs.len(), 4, "{qs:?}");
}
