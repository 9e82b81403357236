use crustcell::bitcell::{bit8t::PORTS, size_cell, Bit8t, DeviceTable, Sizes, SizingInputs};
use crustcell::component::Component;
use crustcell::netlist::MosKind;
use crustcell::tech::Layer;

fn designed_sizes() -> Sizes {
    size_cell(&DeviceTable::committed().unwrap(), &SizingInputs::design()).unwrap().sizes
}

#[test]
fn eight_devices_at_the_routines_sizes_and_ports_in_order() {
    let view = Bit8t::designed("cc_bit8t").build().unwrap();
    assert_eq!(view.netlist.ports, PORTS.iter().map(|s| s.to_string()).collect::<Vec<_>>());
    assert_eq!(PORTS, ["WWL", "RWL", "WBL", "WBLB", "RBL", "VDD", "VSS"]);
    let sizes = designed_sizes();
    let devices = &view.netlist.devices;
    assert_eq!(devices.len(), 8);
    let want = [
        ("PG1", MosKind::Nfet, sizes.pg_w_nm, ["WWL", "VSS"]),
        ("PD1", MosKind::Nfet, sizes.pd_w_nm, ["QB", "VSS"]),
        ("PD2", MosKind::Nfet, sizes.pd_w_nm, ["Q", "VSS"]),
        ("PG2", MosKind::Nfet, sizes.pg_w_nm, ["WWL", "VSS"]),
        ("PU1", MosKind::Pfet, sizes.pu_w_nm, ["QB", "VDD"]),
        ("PU2", MosKind::Pfet, sizes.pu_w_nm, ["Q", "VDD"]),
        ("RD", MosKind::Nfet, sizes.rd_w_nm, ["Q", "VSS"]),
        ("RA", MosKind::Nfet, sizes.ra_w_nm, ["RWL", "VSS"]),
    ];
    for (name, kind, width, [gate, body]) in want {
        let device = devices.iter().find(|m| m.name == name).unwrap_or_else(|| panic!("no {name}"));
        assert_eq!(
            (device.kind, device.w_nm, device.l_nm, device.gate.as_str(), device.body.as_str()),
            (kind, width, sizes.l_nm, gate, body),
            "{name}"
        );
    }

    // read stack from RBL through RA and RD to VSS
    let ra = devices.iter().find(|m| m.name == "RA").unwrap();
    let rd = devices.iter().find(|m| m.name == "RD").unwrap();
    let mut ra_ends = [ra.source.as_str(), ra.drain.as_str()];
    ra_ends.sort();
    assert_eq!(ra_ends, ["RBL", "m"]);
    let mut rd_ends = [rd.source.as_str(), rd.drain.as_str()];
    rd_ends.sort();
    assert_eq!(rd_ends, ["VSS", "m"]);
}

#[test]
fn q_and_qb_are_labelled_on_met1() {
    let view = Bit8t::designed("cc_bit8t").build().unwrap();
    for net in ["Q", "QB"] {
        let label = view.layout.labels.iter().find(|l| l.net == net).unwrap_or_else(|| panic!("no {net} label"));
        assert_eq!(label.layer, Layer::Met1);
        assert!(view
            .layout
            .shapes
            .iter()
            .any(|s| s.layer == Layer::Met1 && s.net.as_deref() == Some(net) && s.rect.contains(&label.rect)));
    }
}

#[test]
fn a_size_under_the_kit_minimum_is_refused() {
    let narrow = Sizes { pg_w_nm: 415, ..designed_sizes() };
    let error = Bit8t::new("x", narrow).unwrap_err();
    assert_eq!(error.param, "pg_w_nm");
    assert!(error.rule.starts_with("difftap.2"));
    // longer than the 0.27 um poly pad
    let long = Sizes { l_nm: 275, ..designed_sizes() };
    assert_eq!(Bit8t::new("x", long).unwrap_err().param, "l_nm");
}

#[test]
fn the_2x2_sample_has_32_devices_and_per_row_and_column_ports() {
    let cell = crustcell::cells::by_name("cc_s_bit8t_2x2").unwrap();
    let view = cell.build().unwrap();
    let devices = view.netlist.flat_devices();
    assert_eq!(devices.len(), 32);
    for port in ["WWL0", "RWL0", "WWL1", "RWL1", "WBL0", "WBLB0", "RBL0", "WBL1", "WBLB1", "RBL1", "VDD", "VSS"] {
        assert!(view.netlist.ports.iter().any(|p| p == port), "no port {port}");
    }
    // one Q net per cell
    let q_nets: std::collections::BTreeSet<_> =
        devices.iter().filter(|m| m.name.ends_with("_PD2")).map(|m| m.gate.clone()).collect();
    // the names and nets of the flat netlist the tiler wrote before it wrote instances
    let lines: Vec<String> = devices.iter().map(|m| format!("X{} {} {} {} {}", m.name, m.drain, m.gate, m.source, m.body)).collect();
    for line in ["Xr0c0_PG1 r0c0_Q WWL0 WBL0 VSS", "Xr0c1_PU1 VDD r0c1_QB r0c1_Q VDD", "Xr1c0_PG2 WBLB0 WWL1 r1c0_QB VSS", "Xr1c1_RA RBL1 RWL1 r1c1_m VSS"] {
        assert!(lines.iter().any(|l| l == line), "no {line} in {lines:?}");
    }
    assert_eq!(q_nets.len(), 4, "{q_nets:?}");
}

/// Poly shapes of each net in groups that touch or overlap; every group must hold a licon.
fn poly_without_contact(view: &crustcell::component::View) -> Vec<String> {
    let touch = |a: &crustcell::geom::Rect, b: &crustcell::geom::Rect| {
        let x = a.x0.max(b.x0) <= a.x1.min(b.x1);
        let y = a.y0.max(b.y0) <= a.y1.min(b.y1);
        // an edge shared along a length, not a corner
        x && y && (a.x0.max(b.x0) < a.x1.min(b.x1) || a.y0.max(b.y0) < a.y1.min(b.y1))
    };
    let shapes = &view.layout.shapes;
    let poly: Vec<_> = shapes.iter().filter(|s| s.layer == Layer::Poly && s.net.is_some()).collect();
    let mut group: Vec<usize> = (0..poly.len()).collect();
    let root = |group: &Vec<usize>, mut i: usize| {
        while group[i] != i {
            i = group[i];
        }
        i
    };
    for i in 0..poly.len() {
        for j in 0..i {
            if poly[i].net == poly[j].net && touch(&poly[i].rect, &poly[j].rect) {
                let (a, b) = (root(&group, i), root(&group, j));
                group[a] = b;
            }
        }
    }
    let mut open = vec![];
    for i in 0..poly.len() {
        let members: Vec<_> = (0..poly.len()).filter(|&j| root(&group, j) == root(&group, i)).collect();
        let contacted = members.iter().any(|&j| {
            shapes.iter().any(|s| s.layer == Layer::Licon && s.net == poly[j].net && poly[j].rect.overlaps(&s.rect))
        });
        if !contacted {
            open.push(format!("{} {:?}", poly[i].net.as_deref().unwrap(), poly[i].rect));
        }
    }
    open
}

#[test]
fn every_gate_line_reaches_a_poly_contact_at_any_pull_down_width() {
    for pd_w_nm in [designed_sizes().pd_w_nm, 16_000] {
        let view = Bit8t::new("x", Sizes { pd_w_nm, ..designed_sizes() }).unwrap().build().unwrap();
        assert_eq!(poly_without_contact(&view), Vec::<String>::new(), "pd {pd_w_nm} nm");
    }
}
