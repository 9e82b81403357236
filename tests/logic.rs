use crustcell::cells;
use crustcell::component::View;
use crustcell::geom::{Nm, Rect};
use crustcell::netlist::{Mos, MosKind};
use crustcell::periph::{StageSize, WlDriver};
use crustcell::tech::Layer;

fn listed(name: &str) -> View {
    cells::by_name(name).unwrap_or_else(|| panic!("{name} is listed")).build().unwrap()
}

fn pin(view: &View, net: &str) -> Rect {
    view.layout.pins.iter().find(|p| p.net == net).unwrap_or_else(|| panic!("a {net} pin")).rect
}

fn total_w(devices: &[&Mos], kind: MosKind) -> Nm {
    devices.iter().filter(|d| d.kind == kind).map(|d| d.w_nm).sum()
}

#[test]
fn drivers_and_nand2_stand_on_cc_bit8t_height_and_rails() {
    let cell = listed("cc_bit8t");
    for name in ["cc_nand2", "cc_wl_driver"] {
        let view = listed(name);
        assert_eq!(view.layout.boundary().height(), cell.layout.boundary().height(), "{name}");
        for rail in ["VSS", "VDD"] {
            let (mine, theirs) = (pin(&view, rail), pin(&cell, rail));
            assert_eq!((mine.y0, mine.y1), (theirs.y0, theirs.y1), "{name} {rail}");
            assert_eq!((mine.x0, mine.x1), (0, view.layout.boundary().width()), "{name} {rail} runs to the outline");
        }
    }
}

#[test]
fn the_nand2_stacks_b_next_to_y_and_a_next_to_vss() {
    let view = listed("cc_nand2");
    assert_eq!(view.netlist.ports, ["A", "B", "Y", "VDD", "VSS"]);
    let devices = &view.netlist.devices;
    let n: Vec<&Mos> = devices.iter().filter(|d| d.kind == MosKind::Nfet).collect();
    let p: Vec<&Mos> = devices.iter().filter(|d| d.kind == MosKind::Pfet).collect();
    assert_eq!((n.len(), p.len()), (2, 2));
    let a = n.iter().find(|d| d.gate == "A").unwrap();
    let b = n.iter().find(|d| d.gate == "B").unwrap();
    let ends = |d: &Mos| [d.source.clone(), d.drain.clone()];
    assert!(ends(a).contains(&"VSS".to_string()) && !ends(a).contains(&"Y".to_string()), "{a:?}");
    assert!(ends(b).contains(&"Y".to_string()) && !ends(b).contains(&"VSS".to_string()), "{b:?}");
    let series = ends(a).into_iter().find(|net| net != "VSS").unwrap();
    assert!(ends(b).contains(&series), "A and B share the series node");
    assert!(!view.netlist.ports.contains(&series));
    for gate in ["A", "B"] {
        let device = p.iter().find(|d| d.gate == gate).unwrap();
        let mut nets = ends(device);
        nets.sort();
        assert_eq!(nets, ["VDD", "Y"], "{device:?}");
    }
    assert!(devices.iter().all(|d| d.l_nm == 150));
    assert!(n.iter().all(|d| d.w_nm == 540) && p.iter().all(|d| d.w_nm == 660));
}

#[test]
fn the_wl_driver_is_two_inverters_with_the_second_strong_enough_for_16_cells() {
    let view = listed("cc_wl_driver");
    assert_eq!(view.netlist.ports, ["IN", "WL", "VDD", "VSS"]);
    let devices = &view.netlist.devices;
    let first: Vec<&Mos> = devices.iter().filter(|d| d.gate == "IN").collect();
    let middle = &first[0].drain.clone().max(first[0].source.clone());
    let second: Vec<&Mos> = devices.iter().filter(|d| d.gate == *middle).collect();
    assert_eq!(first.len() + second.len(), devices.len());
    for device in &first {
        assert!([&device.source, &device.drain].contains(&middle), "{device:?}");
    }
    for device in &second {
        assert!([&device.source, &device.drain].contains(&&"WL".to_string()), "{device:?}");
    }
    let (n2, p2) = (total_w(&second, MosKind::Nfet), total_w(&second, MosKind::Pfet));
    assert!(p2 >= 6000 && n2 >= 3000, "second stage {p2} nm of pfet, {n2} nm of nfet");
    let p1 = total_w(&first, MosKind::Pfet) as f64;
    let ratio = p1 / p2 as f64;
    assert!((0.2..=0.3).contains(&ratio), "first over second stage {ratio}");
}

#[test]
fn a_driver_that_does_not_fit_the_frame_is_refused() {
    let second = |p_w_nm| StageSize { fingers: 9, n_w_nm: 450, p_w_nm };
    let first = StageSize { fingers: 2, n_w_nm: 450, p_w_nm: 750 };
    assert!(WlDriver::new("d", first, second(750)).is_ok());
    let error = WlDriver::new("d", first, second(755)).unwrap_err();
    assert_eq!(error.param, "stage[1].p_w_nm");
    assert!(error.rule.contains("3.245 um frame"), "{error}");
    assert_eq!(WlDriver::new("d", StageSize { fingers: 0, ..first }, second(750)).unwrap_err().param, "stage[0].fingers");
}

#[test]
fn every_finger_is_one_spice_line_without_m() {
    for name in ["cc_nand2", "cc_wl_driver", "cc_s_wl_driver_4", "cc_s_logicrow_nand2x3"] {
        let cell = cells::by_name(name).unwrap();
        let text = cell.build().unwrap().spice(cell.source());
        assert!(!text.contains("m="), "{name}:\n{text}");
    }
    let text = listed("cc_wl_driver").netlist.to_spice(&[]);
    assert_eq!(text.lines().filter(|l| l.contains("sky130_fd_pr__")).count(), 2 * (2 + 9));
}

/// half of each layer's spacing rule, for a shape that does not run to the outline
fn half_spacing(layer: Layer) -> Nm {
    match layer {
        Layer::Diff | Layer::Tap => 135,
        Layer::Poly => 105,
        Layer::Licon | Layer::Li => 85,
        Layer::Mcon => 95,
        Layer::Met1 => 70,
        Layer::Npc => 135,
        Layer::Nsdm | Layer::Psdm => 190,
        Layer::Nwell => 635,
        other => panic!("{other:?} is not drawn in a logic row"),
    }
}

#[test]
fn copies_abut_side_by_side() {
    for name in ["cc_nand2", "cc_wl_driver", "cc_s_logicrow_nand2x3"] {
        let view = listed(name);
        let width = view.layout.boundary().width();
        let mut to_outline = vec![];
        for shape in view.layout.shapes.iter().filter(|s| s.layer != Layer::Boundary) {
            let (left, right) = (shape.rect.x0, width - shape.rect.x1);
            if left == 0 && right == 0 {
                to_outline.push(shape.layer);
                continue;
            }
            let margin = half_spacing(shape.layer);
            assert!(left >= margin && right >= margin, "{name}: {:?} at {:?} stands within {margin} nm of the outline", shape.layer, shape.rect);
        }
        to_outline.sort();
        to_outline.dedup();
        assert_eq!(to_outline, [Layer::Nwell, Layer::Npc, Layer::Nsdm, Layer::Psdm, Layer::Met1], "{name}");
    }
}

#[test]
fn the_stacked_sample_mirrors_about_shared_rails() {
    let view = listed("cc_s_wl_driver_4");
    assert_eq!(view.netlist.ports, ["IN0", "WL0", "IN1", "WL1", "IN2", "WL2", "IN3", "WL3", "VDD", "VSS"]);
    assert!(view.netlist.devices.is_empty());
    assert_eq!(view.netlist.instances.len(), 4);
    for (row, instance) in view.netlist.instances.iter().enumerate() {
        assert_eq!(instance.cell.name, "cc_wl_driver");
        assert_eq!(instance.nets, [format!("IN{row}"), format!("WL{row}"), "VDD".into(), "VSS".into()]);
    }
    let driver = listed("cc_wl_driver");
    let rails = |net: &str| {
        let height = pin(&driver, net).height();
        let mut found: Vec<Rect> = view
            .layout
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Met1 && s.net.as_deref() == Some(net) && s.rect.height() == height && s.rect.width() >= driver.layout.boundary().width())
            .map(|s| s.rect)
            .collect();
        found.sort();
        found.dedup();
        found
    };
    // rows 1 and 2 share VSS, rows 0 and 1 and rows 2 and 3 share VDD
    assert_eq!(rails("VSS").len(), 3, "{:?}", rails("VSS"));
    assert_eq!(rails("VDD").len(), 2, "{:?}", rails("VDD"));
    let (vss, vdd) = (pin(&driver, "VSS"), pin(&driver, "VDD"));
    let row_pitch = (vdd.y0 + vdd.y1) / 2 - (vss.y0 + vss.y1) / 2;
    assert_eq!(row_pitch, 2650);
    // the first pair, then the second pair's height, row 3's frame mirrored about its VDD rail
    let vdd_centre = (vdd.y0 + vdd.y1) / 2;
    assert_eq!(view.layout.boundary().height(), 2 * row_pitch + 2 * vdd_centre);
}

#[test]
fn the_two_level_sample_drives_a_nand2_of_three_fingers_from_an_inverter() {
    let view = listed("cc_s_logicrow_nand2x3");
    assert_eq!(view.netlist.ports, ["D", "B", "Y", "VDD", "VSS"]);
    let on = |gate: &str, kind: MosKind| view.netlist.devices.iter().filter(|d| d.gate == gate && d.kind == kind).count();
    assert_eq!((on("D", MosKind::Nfet), on("D", MosKind::Pfet)), (1, 1));
    for gate in ["A", "B"] {
        assert_eq!((on(gate, MosKind::Nfet), on(gate, MosKind::Pfet)), (3, 3), "{gate}");
    }
    // the inverter's output is A, joined inside the row
    assert!(!view.netlist.ports.contains(&"A".to_string()));
    assert_eq!(view.layout.boundary().height(), listed("cc_bit8t").layout.boundary().height());
}
