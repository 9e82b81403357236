//! The three views of the sample cells read back: SPICE nodes, GDS layers and labels, LEF pins and
//! size, and a refused parameter that writes nothing.

use crustcell::cells;
use crustcell::component::{Component, View};
use crustcell::error::ParamError;
use crustcell::netlist::MosKind;
use crustcell::sample::DiffRowSample;
use crustcell::tech::Layer;
use crustcell::write::write_cell;

fn build(name: &str) -> (Box<dyn Component>, View) {
    let c = cells::by_name(name).unwrap_or_else(|| panic!("no cell {name}"));
    let v = c.build().unwrap();
    (c, v)
}

/// The diffusion nodes of a row: every source and drain net.
fn diffusion_nodes(v: &View) -> Vec<String> {
    let mut n: Vec<String> = vec![];
    for m in &v.netlist.devices {
        for x in [&m.s, &m.d] {
            if !n.contains(x) {
                n.push(x.clone());
            }
        }
    }
    n
}

#[test]
fn four_gate_row_all_contacted_has_five_diffusion_nodes_all_ports() {
    let (_, v) = build("cc_s_diffrow_n4");
    let nodes = diffusion_nodes(&v);
    assert_eq!(nodes.len(), 5, "{nodes:?}");
    for n in &nodes {
        assert!(v.netlist.ports.contains(n), "{n} should be a port");
    }
}

#[test]
fn four_gate_row_with_middle_uncontacted_keeps_that_node_internal() {
    let c = DiffRowSample::new("cc_t_n4_mid", MosKind::Nfet, &[(420, 150); 4], &[true, true, false, true, true]);
    let v = c.build().unwrap();
    let nodes = diffusion_nodes(&v);
    assert_eq!(nodes.len(), 5, "{nodes:?}");
    let internal: Vec<_> = nodes.iter().filter(|n| !v.netlist.ports.contains(n)).collect();
    assert_eq!(internal, vec!["n2"], "ports {:?}", v.netlist.ports);
    // No licon and no li1 on the series node.
    assert!(v.layout.shapes.iter().all(|s| s.net.as_deref() != Some("n2") || s.layer == Layer::Diff));
}

#[test]
fn gds_reads_back_with_layers_and_met1_port_labels_in_the_top_cell() {
    let (_, v) = build("cc_s_diffrow_pmin");
    let lib = gds21::GdsLibrary::from_bytes(&v.gds_bytes()).unwrap();
    assert_eq!(lib.structs.len(), 1);
    let top = &lib.structs[0];
    assert_eq!(top.name, "cc_s_diffrow_pmin");
    let mut layers = std::collections::BTreeSet::new();
    let mut labels = vec![];
    for e in &top.elems {
        match e {
            gds21::GdsElement::GdsBoundary(b) => {
                layers.insert((b.layer, b.datatype));
            }
            gds21::GdsElement::GdsTextElem(t) => labels.push((t.string.clone(), t.layer, t.texttype)),
            _ => {}
        }
    }
    for l in [Layer::Nwell, Layer::Diff, Layer::Tap, Layer::Poly, Layer::Licon, Layer::Li, Layer::Mcon, Layer::Met1, Layer::Psdm, Layer::Nsdm, Layer::Npc] {
        assert!(layers.contains(&l.gds()), "no {l:?} in {layers:?}");
    }
    for p in &v.netlist.ports {
        assert!(labels.contains(&(p.clone(), 68, 5)), "no met1 label for {p}: {labels:?}");
    }
    assert_eq!(labels.len(), v.netlist.ports.len());
}

#[test]
fn two_builds_are_byte_identical() {
    for c in cells::all() {
        let a = c.build().unwrap();
        let b = c.build().unwrap();
        assert_eq!(a.gds_bytes(), b.gds_bytes(), "{}", c.name());
        assert_eq!(a.lef(c.source()), b.lef(c.source()), "{}", c.name());
        assert_eq!(a.spice(c.source()), b.spice(c.source()), "{}", c.name());
    }
}

#[test]
fn lef_reads_back_with_one_pin_per_port_and_the_boundary_size() {
    for name in ["cc_s_diffrow_n4", "cc_s_tapstrap_n5"] {
        let (c, v) = build(name);
        let path = std::env::temp_dir().join(format!("crustcell-{}-{name}.lef", std::process::id()));
        std::fs::write(&path, v.lef(c.source())).unwrap();
        let lib = lef21::LefLibrary::open(&path).expect("LEF reads back");
        let _ = std::fs::remove_file(&path);
        let mac = &lib.macros[0];
        let pins: Vec<&str> = mac.pins.iter().map(|p| p.name.as_str()).collect();
        let ports: Vec<&str> = v.netlist.ports.iter().map(|s| s.as_str()).collect();
        assert_eq!(pins, ports, "{name}");
        let b = v.layout.boundary();
        let (w, h) = mac.size.unwrap();
        assert_eq!(w, rust_decimal::Decimal::new(b.width(), 3), "{name}");
        assert_eq!(h, rust_decimal::Decimal::new(b.height(), 3), "{name}");
        // The boundary is the bounding box of every drawn layer.
        assert_eq!(v.layout.bbox().unwrap(), b);
    }
}

struct Refused;

impl Component for Refused {
    fn name(&self) -> String {
        "cc_t_refused".into()
    }
    fn source(&self) -> &'static str {
        "tests/views.rs"
    }
    fn build(&self) -> Result<View, ParamError> {
        DiffRowSample::new("cc_t_refused", MosKind::Nfet, &[(415, 150)], &[true, true]).build()
    }
}

#[test]
fn a_refused_parameter_writes_no_file() {
    let out = std::env::temp_dir().join(format!("crustcell-refused-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let e = write_cell(&out, &Refused).unwrap_err();
    assert!(e.contains("gate[0].w_nm") && e.contains("difftap.2"), "{e}");
    for p in crustcell::write::view_paths(&out, "cc_t_refused") {
        assert!(!p.exists(), "{}", p.display());
    }
}
