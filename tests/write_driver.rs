use std::collections::BTreeMap;

use crustcell::bitcell::Bit8t;
use crustcell::cells;
use crustcell::component::{Component, View};
use crustcell::geom::{Nm, Rect};
use crustcell::layout::Shape;
use crustcell::netlist::{Mos, MosKind};
use crustcell::periph::write_driver::{PORTS, NAND, NAND_HEIGHT_NM};
use crustcell::periph::{StageSize, WriteDriver, WriteDriverSizes};
use crustcell::tech::{self, Layer};

fn listed(name: &str) -> View {
    cells::by_name(name).unwrap_or_else(|| panic!("{name} is listed")).build().unwrap()
}

fn cell() -> View {
    Bit8t::designed("cc_bit8t").build().unwrap()
}

fn with_fingers(inverter: usize, nand: usize) -> WriteDriverSizes {
    let sizes = WriteDriverSizes::DESIGNED;
    WriteDriverSizes {
        inverter: StageSize { fingers: inverter, ..sizes.inverter },
        nand: StageSize { fingers: nand, ..sizes.nand },
        ..sizes
    }
}

fn pin(view: &View, net: &str, layer: Layer) -> Rect {
    view.layout.pins.iter().find(|p| p.net == net && p.layer == layer).unwrap_or_else(|| panic!("a {net} pin on {layer:?}")).rect
}

#[test]
fn the_pitch_is_the_built_cells_width() {
    let driver = WriteDriver::designed("d").unwrap();
    assert_eq!(driver.pitch_nm(), cell().layout.boundary().width());
    assert_eq!(listed("cc_write_driver").layout.boundary().width(), driver.pitch_nm());
}

#[test]
fn a_nand2_a_finger_over_the_pitch_is_refused_and_the_widest_that_fits_is_taken() {
    // fingers alone set the width: three a side reach 3.23 um, four 4.09 um
    let widest = WriteDriver::new("d", with_fingers(1, 3)).unwrap();
    assert_eq!(widest.build().unwrap().layout.boundary().width(), 3545);
    let error = WriteDriver::new("d", with_fingers(1, 4)).unwrap_err();
    assert_eq!(error.param, "nand.fingers");
    assert_eq!(error.value, "4 (4.09 um wide)");
    assert_eq!(error.rule, "cc_bit8t's column pitch, 3.545 um");
}

#[test]
fn an_inverter_a_finger_over_the_pitch_is_refused_and_the_widest_that_fits_is_taken() {
    // six fingers reach 3.23 um, seven 3.66 um
    let widest = WriteDriver::new("d", with_fingers(6, 2)).unwrap();
    assert_eq!(widest.build().unwrap().layout.boundary().width(), 3545);
    let error = WriteDriver::new("d", with_fingers(7, 2)).unwrap_err();
    assert_eq!((error.param.as_str(), error.value.as_str()), ("inverter.fingers", "7 (3.66 um wide)"));
    assert!(error.rule.contains("3.545 um"), "{error}");
}

#[test]
fn a_nand2_frame_5_nm_short_of_its_rows_is_refused() {
    let short = WriteDriverSizes { nand_height_nm: NAND_HEIGHT_NM - 5, ..WriteDriverSizes::DESIGNED };
    let error = WriteDriver::new("d", short).unwrap_err();
    assert!(error.param.starts_with("nand."), "{error}");
    assert!(error.rule.contains("3.63 um frame"), "{error}");
    let off_grid = WriteDriverSizes { nand_height_nm: NAND_HEIGHT_NM + 2, ..WriteDriverSizes::DESIGNED };
    assert_eq!(WriteDriver::new("d", off_grid).unwrap_err().param, "nand_height_nm");
    let narrow = WriteDriverSizes { nand: StageSize { n_w_nm: 415, ..NAND }, ..WriteDriverSizes::DESIGNED };
    let error = WriteDriver::new("d", narrow).unwrap_err();
    assert_eq!(error.param, "nand.n_w_nm");
    assert!(error.rule.starts_with("difftap.2"), "{error}");
}

#[test]
fn ports_are_we_din_wbl_wblb_vdd_vss() {
    assert_eq!(PORTS, ["WE", "DIN", "WBL", "WBLB", "VDD", "VSS"]);
    let view = listed("cc_write_driver");
    assert_eq!(view.netlist.ports, PORTS);
    for port in PORTS {
        assert!(view.layout.pins.iter().any(|p| p.net == port), "no pin for {port}");
    }
}

#[test]
fn the_netlist_instantiates_its_inverter_and_two_nand2s() {
    let view = listed("cc_write_driver");
    let instances: Vec<(&str, &str, Vec<&str>)> =
        view.netlist.instances.iter().map(|i| (i.name.as_str(), i.cell.name.as_str(), i.nets.iter().map(|n| n.as_str()).collect())).collect();
    assert_eq!(
        instances,
        [
            ("wblb", "cc_write_driver_nand2", vec!["DIN", "WE", "WBLB", "VDD", "VSS"]),
            ("inverter", "cc_write_driver_inv", vec!["DIN", "DIN_B", "VDD", "VSS"]),
            ("wbl", "cc_write_driver_nand2", vec!["DIN_B", "WE", "WBL", "VDD", "VSS"]),
        ]
    );
    assert!(view.netlist.devices.is_empty());
    let text = view.spice("src/periph/write_driver.rs");
    assert!(!text.to_ascii_lowercase().contains("m="), "{text}");
    assert_eq!(text.matches(".subckt cc_write_driver_nand2 ").count(), 1, "{text}");
}

#[test]
fn device_count_and_sizes() {
    let devices = listed("cc_write_driver").netlist.flat_devices();
    assert_eq!(devices.len(), 2 + 2 * 8);
    assert!(devices.iter().all(|d| d.l_nm == 150));
    let total = |gate: &str, kind: MosKind, instance: &str| -> Nm {
        devices.iter().filter(|d| d.gate == gate && d.kind == kind && d.name.starts_with(instance)).map(|d| d.w_nm).sum()
    };
    let count = |kind: MosKind, w_nm: Nm| devices.iter().filter(|d| d.kind == kind && d.w_nm == w_nm).count();
    assert_eq!((count(MosKind::Nfet, 420), count(MosKind::Pfet, 780)), (1, 1));
    assert_eq!((count(MosKind::Nfet, 750), count(MosKind::Pfet, 500)), (8, 8));
    for (instance, a) in [("wbl_", "DIN_B"), ("wblb_", "DIN")] {
        for gate in [a, "WE"] {
            assert_eq!(total(gate, MosKind::Nfet, instance), 1500, "{instance} {gate}");
            assert_eq!(total(gate, MosKind::Pfet, instance), 1000, "{instance} {gate}");
        }
    }
}

#[test]
fn we_drives_the_series_nfet_next_to_each_output() {
    let devices = listed("cc_write_driver").netlist.flat_devices();
    for (instance, a, output) in [("wbl_", "DIN_B", "WBL"), ("wblb_", "DIN", "WBLB")] {
        let nfets: Vec<&Mos> = devices.iter().filter(|d| d.kind == MosKind::Nfet && d.name.starts_with(instance)).collect();
        for device in nfets {
            let ends = [device.source.as_str(), device.drain.as_str()];
            if device.gate == "WE" {
                assert!(ends.contains(&output) && !ends.contains(&"VSS"), "{device:?}");
            } else {
                assert_eq!(device.gate, a);
                assert!(ends.contains(&"VSS") && !ends.contains(&output), "{device:?}");
            }
        }
    }
}

/// Switch level: an nfet conducts with its gate high and a pfet with it low. Each net takes the
/// rail it reaches through conducting devices; a net that reaches both or neither has no value.
fn settle(devices: &[Mos], inputs: &[(&str, bool)]) -> BTreeMap<String, Option<bool>> {
    let mut values: BTreeMap<String, Option<bool>> = BTreeMap::new();
    for (net, value) in inputs.iter().chain(&[("VDD", true), ("VSS", false)]) {
        values.insert(net.to_string(), Some(*value));
    }
    // each pass settles one more gate level, and the last changes nothing
    let passes = devices.len() + 1;
    for _ in 0..passes {
        let mut next = values.clone();
        let mut changed = false;
        let nets: Vec<String> = devices.iter().flat_map(|d| [d.drain.clone(), d.source.clone()]).collect();
        for net in nets.iter().filter(|n| !inputs.iter().any(|(i, _)| i == n) && *n != "VDD" && *n != "VSS") {
            let mut reached = vec![net.clone()];
            let mut i = 0;
            while i < reached.len() {
                let here = reached[i].clone();
                for device in devices {
                    let on = match (device.kind, values.get(&device.gate).copied().flatten()) {
                        (MosKind::Nfet, Some(gate)) => gate,
                        (MosKind::Pfet, Some(gate)) => !gate,
                        (_, None) => false,
                    };
                    let other = if device.drain == here { &device.source } else if device.source == here { &device.drain } else { continue };
                    if on && !reached.contains(other) && here != "VDD" && here != "VSS" {
                        reached.push(other.clone());
                    }
                }
                i += 1;
            }
            let value = match (reached.iter().any(|n| n == "VDD"), reached.iter().any(|n| n == "VSS")) {
                (true, false) => Some(true),
                (false, true) => Some(false),
                _ => None,
            };
            if next.get(net) != Some(&value) {
                next.insert(net.clone(), value);
                changed = true;
            }
        }
        values = next;
        if !changed {
            return values;
        }
    }
    panic!("the nets did not settle in {passes} passes");
}

#[test]
fn the_bitlines_follow_the_truth_table_and_stand_at_vdd_while_we_is_low() {
    let devices = listed("cc_write_driver").netlist.flat_devices();
    for (we, din, wbl, wblb) in [(false, false, true, true), (false, true, true, true), (true, false, false, true), (true, true, true, false)] {
        let values = settle(&devices, &[("WE", we), ("DIN", din)]);
        assert_eq!(values["DIN_B"], Some(!din), "WE {we} DIN {din}");
        assert_eq!((values["WBL"], values["WBLB"]), (Some(wbl), Some(wblb)), "WE {we} DIN {din}");
    }
}

#[test]
fn the_switch_model_sees_a_floating_net_and_a_fight() {
    let mos = |kind, drain: &str, gate: &str, source: &str| Mos {
        name: "M".into(),
        kind,
        drain: drain.into(),
        gate: gate.into(),
        source: source.into(),
        body: "VSS".into(),
        w_nm: 420,
        l_nm: 150,
    };
    // an nfet alone leaves Y floating with A low
    let pull_down = [mos(MosKind::Nfet, "Y", "A", "VSS")];
    assert_eq!(settle(&pull_down, &[("A", false)])["Y"], None);
    assert_eq!(settle(&pull_down, &[("A", true)])["Y"], Some(false));
    // both on give no value
    let fight = [mos(MosKind::Nfet, "Y", "A", "VSS"), mos(MosKind::Pfet, "Y", "B", "VDD")];
    assert_eq!(settle(&fight, &[("A", true), ("B", false)])["Y"], None);
}

#[test]
fn wbl_and_wblb_pins_stand_on_met2_at_the_cells_straps_up_to_the_top_rail() {
    let (view, cell) = (listed("cc_write_driver"), cell());
    let top = view.layout.boundary().y1;
    let vss = view.layout.pins.iter().filter(|p| p.net == "VSS").map(|p| p.rect).max_by_key(|r| r.y1).unwrap();
    for net in ["WBL", "WBLB"] {
        let (mine, theirs) = (pin(&view, net, Layer::Met2), pin(&cell, net, Layer::Met2));
        assert_eq!((mine.x0, mine.x1), (theirs.x0, theirs.x1), "{net}");
        assert_eq!(mine.y1, vss.y1, "{net} reaches the top rail's edge");
        assert_eq!(top - vss.y1, pin(&cell, "VSS", Layer::Met1).y0, "the top rail stands as the cell's VSS rail, mirrored");
    }
}

fn half_spacing(layer: Layer) -> Option<Nm> {
    match layer {
        Layer::Diff | Layer::Tap => Some(tech::DIFFTAP_3.nm / 2),
        Layer::Poly => Some(tech::POLY_2.nm / 2),
        Layer::Licon => Some(tech::LICON_2.nm / 2),
        Layer::Li => Some(tech::LI_3.nm / 2),
        Layer::Mcon => Some(tech::CT_2.nm / 2),
        Layer::Met1 => Some(tech::M1_2.nm / 2),
        Layer::Via => Some(tech::VIA_2.nm / 2),
        Layer::Met2 => Some(tech::M2_2.nm / 2),
        _ => None,
    }
}

/// Shapes of different nets on met1, via or met2 closer than the layer's spacing, a corner
/// judged by its Euclidean distance as DRC judges it, and shapes other than the rails within
/// half their spacing of the left or right outline.
fn layout_faults(shapes: &[Shape], width: Nm, rails: &[Rect]) -> Vec<String> {
    let mut faults = vec![];
    for (i, a) in shapes.iter().enumerate() {
        if let Some(half) = half_spacing(a.layer) {
            let rail = a.layer == Layer::Met1 && rails.contains(&a.rect);
            if !rail && (a.rect.x0 < half || a.rect.x1 > width - half) {
                faults.push(format!("{a:?} stands within {half} nm of the outline"));
            }
        }
        let Some(rule) = (match a.layer {
            Layer::Met1 | Layer::Via | Layer::Met2 => half_spacing(a.layer).map(|half| 2 * half),
            _ => None,
        }) else {
            continue;
        };
        for b in &shapes[i + 1..] {
            if b.layer != a.layer || (a.net.is_some() && a.net == b.net) {
                continue;
            }
            let dx = (a.rect.x0 - b.rect.x1).max(b.rect.x0 - a.rect.x1).max(0);
            let dy = (a.rect.y0 - b.rect.y1).max(b.rect.y0 - a.rect.y1).max(0);
            if dx * dx + dy * dy < rule * rule {
                faults.push(format!("{a:?} and {b:?} stand under {rule} nm apart"));
            }
        }
    }
    faults
}

fn rails(view: &View) -> Vec<Rect> {
    view.layout.pins.iter().filter(|p| p.net == "VDD" || p.net == "VSS").map(|p| p.rect).collect()
}

#[test]
fn rails_run_to_the_outline() {
    let view = listed("cc_write_driver");
    let width = view.layout.boundary().width();
    assert_eq!(rails(&view).len(), 4);
    for rail in rails(&view) {
        assert_eq!((rail.x0, rail.x1), (0, width), "{rail:?}");
    }
}

#[test]
fn every_driver_inside_the_pitch_keeps_its_spacings_and_half_of_them_from_the_outline() {
    for inverter in 1..=6 {
        for nand in 1..=3 {
            let view = WriteDriver::new("d", with_fingers(inverter, nand)).unwrap().build().unwrap();
            let faults = layout_faults(&view.layout.shapes, view.layout.boundary().width(), &rails(&view));
            assert!(faults.is_empty(), "inverter {inverter}, NAND2 {nand} fingers:\n{}", faults.join("\n"));
        }
    }
}

#[test]
fn layout_faults_finds_a_gap_5_nm_short_and_a_close_corner() {
    let shape = |layer, x0: Nm, y0: Nm, net: &str| Shape { layer, rect: Rect::new(x0, y0, x0 + 140, y0 + 140), net: Some(net.to_string()) };
    let faults = |shapes: &[Shape]| layout_faults(shapes, 10_000, &[]).len();
    let base = shape(Layer::Met2, 1000, 1000, "A");
    assert_eq!(faults(&[base.clone(), shape(Layer::Met2, 1280, 1000, "B")]), 0);
    assert_eq!(faults(&[base.clone(), shape(Layer::Met2, 1275, 1000, "B")]), 1);
    assert_eq!(faults(&[shape(Layer::Met2, 1275, 1000, "B"), base.clone()]), 1);
    // corners 100 nm apart in x and in y stand 141 nm apart, 95 and 95 only 134
    assert_eq!(faults(&[base.clone(), shape(Layer::Met2, 1240, 1240, "B")]), 0);
    assert_eq!(faults(&[base.clone(), shape(Layer::Met2, 1235, 1235, "B")]), 1);
    // one net may touch, another layer is not judged, a short is
    assert_eq!(faults(&[base.clone(), shape(Layer::Met2, 1100, 1000, "A")]), 0);
    assert_eq!(faults(&[base.clone(), shape(Layer::Met1, 1100, 1000, "B")]), 0);
    assert_eq!(faults(&[base.clone(), shape(Layer::Met2, 1100, 1000, "B")]), 1);
    // half of m2.2 from the outline, and a rail is let through
    assert_eq!(layout_faults(&[shape(Layer::Met2, 70, 0, "A")], 10_000, &[]).len(), 0);
    assert_eq!(layout_faults(&[shape(Layer::Met2, 65, 0, "A")], 10_000, &[]).len(), 1);
    assert_eq!(layout_faults(&[shape(Layer::Met2, 10_000 - 210, 0, "A")], 10_000, &[]).len(), 0);
    assert_eq!(layout_faults(&[shape(Layer::Met2, 10_000 - 205, 0, "A")], 10_000, &[]).len(), 1);
    let rail = Shape { layer: Layer::Met1, rect: Rect::new(0, 0, 10_000, 290), net: Some("VDD".into()) };
    assert_eq!(layout_faults(&[rail.clone()], 10_000, &[rail.rect]).len(), 0);
    assert_eq!(layout_faults(&[rail.clone()], 10_000, &[]).len(), 1);
}

#[test]
fn the_sample_holds_two_drivers_at_the_pitch_on_one_we() {
    let view = listed("cc_s_write_driver_2");
    let pitch = listed("cc_write_driver").layout.boundary().width();
    assert_eq!(view.layout.boundary().width(), 2 * pitch);
    assert_eq!(view.netlist.ports, ["WE", "DIN0", "WBL0", "WBLB0", "DIN1", "WBL1", "WBLB1", "VDD", "VSS"]);
    let nets: Vec<Vec<&str>> = view.netlist.instances.iter().map(|i| i.nets.iter().map(|n| n.as_str()).collect()).collect();
    assert_eq!(nets, [["WE", "DIN0", "WBL0", "WBLB0", "VDD", "VSS"], ["WE", "DIN1", "WBL1", "WBLB1", "VDD", "VSS"]]);
    assert!(view.netlist.instances.iter().all(|i| i.cell.name == "cc_write_driver"));
    let x = |net: &str| pin(&view, net, Layer::Met2).x0;
    assert_eq!(x("WBL1") - x("WBL0"), pitch);
    assert_eq!(x("WBLB1") - x("WBLB0"), pitch);
}
