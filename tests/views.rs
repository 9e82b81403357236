use crustcell::cells;
use crustcell::component::{Component, View};
use crustcell::error::ParamError;
use crustcell::netlist::MosKind;
use crustcell::sample::DiffRowSample;
use crustcell::tech::Layer;
use crustcell::write::write_cell;

fn build(name: &str) -> (Box<dyn Component>, View) {
    let cell = cells::by_name(name).unwrap_or_else(|| panic!("no cell {name}"));
    let view = cell.build().unwrap();
    (cell, view)
}

fn diffusion_nodes(view: &View) -> Vec<String> {
    let mut nodes: Vec<String> = vec![];
    for device in &view.netlist.devices {
        for net in [&device.source, &device.drain] {
            if !nodes.contains(net) {
                nodes.push(net.clone());
            }
        }
    }
    nodes
}

#[test]
fn four_gate_row_all_contacted_has_five_diffusion_nodes_all_ports() {
    let (_, view) = build("cc_s_diffrow_n4");
    let nodes = diffusion_nodes(&view);
    assert_eq!(nodes.len(), 5, "{nodes:?}");
    for node in &nodes {
        assert!(view.netlist.ports.contains(node), "{node} should be a port");
    }
}

#[test]
fn four_gate_row_with_middle_uncontacted_keeps_that_node_internal() {
    let sample = DiffRowSample::new("cc_t_n4_mid", MosKind::Nfet, &[(420, 150); 4], &[true, true, false, true, true]);
    let view = sample.build().unwrap();
    let nodes = diffusion_nodes(&view);
    assert_eq!(nodes.len(), 5, "{nodes:?}");
    let internal: Vec<_> = nodes.iter().filter(|n| !view.netlist.ports.contains(n)).collect();
    assert_eq!(internal, vec!["n2"], "ports {:?}", view.netlist.ports);
    // series node only in diffusion
    assert!(view.layout.shapes.iter().all(|s| s.net.as_deref() != Some("n2") || s.layer == Layer::Diff));
}

#[test]
fn gds_reads_back_with_layers_and_met1_port_labels_in_the_top_cell() {
    let (_, view) = build("cc_s_diffrow_pmin");
    let library = gds21::GdsLibrary::from_bytes(&view.gds_bytes()).unwrap();
    assert_eq!(library.structs.len(), 1);
    let top = &library.structs[0];
    assert_eq!(top.name, "cc_s_diffrow_pmin");
    let mut layers = std::collections::BTreeSet::new();
    let mut labels = vec![];
    for element in &top.elems {
        match element {
            gds21::GdsElement::GdsBoundary(boundary) => {
                layers.insert((boundary.layer, boundary.datatype));
            }
            gds21::GdsElement::GdsTextElem(text) => labels.push((text.string.clone(), text.layer, text.texttype)),
            _ => {}
        }
    }
    for layer in [Layer::Nwell, Layer::Diff, Layer::Tap, Layer::Poly, Layer::Licon, Layer::Li, Layer::Mcon, Layer::Met1, Layer::Psdm, Layer::Nsdm, Layer::Npc] {
        assert!(layers.contains(&layer.gds()), "no {layer:?} in {layers:?}");
    }
    // met1 label purpose 68/5
    for port in &view.netlist.ports {
        assert!(labels.contains(&(port.clone(), 68, 5)), "no met1 label for {port}: {labels:?}");
    }
    assert_eq!(labels.len(), view.netlist.ports.len());
}

#[test]
fn two_builds_are_byte_identical() {
    for cell in cells::all() {
        let first = cell.build().unwrap();
        let second = cell.build().unwrap();
        assert_eq!(first.gds_bytes(), second.gds_bytes(), "{}", cell.name());
        assert_eq!(first.lef(cell.source()), second.lef(cell.source()), "{}", cell.name());
        assert_eq!(first.spice(cell.source()), second.spice(cell.source()), "{}", cell.name());
    }
}

#[test]
fn lef_reads_back_with_one_pin_per_port_and_the_boundary_size() {
    for name in ["cc_s_diffrow_n4", "cc_s_tapstrap_n5"] {
        let (cell, view) = build(name);
        let path = std::env::temp_dir().join(format!("crustcell-{}-{name}.lef", std::process::id()));
        std::fs::write(&path, view.lef(cell.source())).unwrap();
        let library = lef21::LefLibrary::open(&path).expect("LEF reads back");
        let _ = std::fs::remove_file(&path);
        let lef_macro = &library.macros[0];
        let pins: Vec<&str> = lef_macro.pins.iter().map(|p| p.name.as_str()).collect();
        let ports: Vec<&str> = view.netlist.ports.iter().map(|s| s.as_str()).collect();
        assert_eq!(pins, ports, "{name}");
        let boundary = view.layout.boundary();
        let (width, height) = lef_macro.size.unwrap();
        assert_eq!(width, rust_decimal::Decimal::new(boundary.width(), 3), "{name}");
        assert_eq!(height, rust_decimal::Decimal::new(boundary.height(), 3), "{name}");
        // boundary round every drawn layer
        assert_eq!(view.layout.bbox().unwrap(), boundary);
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
    let error = write_cell(&out, &Refused).unwrap_err();
    assert!(error.contains("gate[0].w_nm") && error.contains("difftap.2"), "{error}");
    for path in crustcell::write::view_paths(&out, "cc_t_refused") {
        assert!(!path.exists(), "{}", path.display());
    }
}
