use crustcell::cells;
use std::collections::{BTreeMap, BTreeSet};

const MODELS: [(&str, Kind); 2] = [("sky130_fd_pr__nfet_01v8", Kind::Nfet), ("sky130_fd_pr__pfet_01v8", Kind::Pfet)];
const CELL: &str = "cc_bit8t";
const CELL_ROLES: [&str; 8] = ["PG1", "PG2", "PD1", "PD2", "PU1", "PU2", "RD", "RA"];
const WRITE_DRIVER: &str = "cc_write_driver";

/// a name has a column-select role when, lower-cased with `_` and `-` removed, it holds one of these.
const COLUMN_SELECT: [&str; 9] = ["colsel", "columnsel", "coldec", "columndec", "csel", "mux", "ysel", "ydec", "yaddr"];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    Nfet,
    Pfet,
}

struct Element {
    line: usize,
    name: String,
    nets: Vec<String>,
    target: String,
    params: Vec<(String, String)>,
}

struct Definition {
    line: usize,
    name: String,
    ports: Vec<String>,
    elements: Vec<Element>,
}

#[derive(Debug)]
struct Device {
    name: String,
    parent: String,
    kind: Kind,
    drain: String,
    gate: String,
    source: String,
    body: String,
}

struct Instance {
    name: String,
    subckt: String,
    ports: Vec<(String, String)>,
}

struct Netlist {
    top: String,
    ports: Vec<String>,
    subckts: Vec<String>,
    devices: Vec<Device>,
    instances: Vec<Instance>,
}

fn model(target: &str) -> Option<Kind> {
    MODELS.iter().find(|(name, _)| name.eq_ignore_ascii_case(target)).map(|(_, kind)| *kind)
}

fn statements(text: &str) -> Result<Vec<(usize, String)>, String> {
    let mut out: Vec<(usize, String)> = vec![];
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if line.contains('$') || line.contains(';') {
            return Err(format!("line {number}: inline comments are not read"));
        }
        if let Some(rest) = line.strip_prefix('+') {
            let last = out.last_mut().ok_or(format!("line {number}: a continuation with nothing before it"))?;
            last.1.push(' ');
            last.1.push_str(rest);
        } else {
            out.push((number, line.to_string()));
        }
    }
    Ok(out)
}

fn element(line: usize, words: &[&str]) -> Result<Element, String> {
    let name = words[0];
    let split = words.iter().position(|w| w.contains('=')).unwrap_or(words.len());
    if words[split..].iter().any(|w| !w.contains('=')) {
        return Err(format!("line {line}: {name} has a net after its parameters"));
    }
    if split < 2 {
        return Err(format!("line {line}: {name} names no model or subckt"));
    }
    let mut params = vec![];
    for word in &words[split..] {
        let (key, value) = word.split_once('=').unwrap();
        if key.is_empty() || value.is_empty() {
            return Err(format!("line {line}: {name} has the parameter `{word}`, which is not key=value"));
        }
        params.push((key.to_ascii_lowercase(), value.to_string()));
    }
    Ok(Element {
        line,
        name: name.to_string(),
        nets: words[1..split - 1].iter().map(|s| s.to_string()).collect(),
        target: words[split - 1].to_string(),
        params,
    })
}

fn definitions(text: &str) -> Result<Vec<Definition>, String> {
    let mut done = vec![];
    let mut open: Option<Definition> = None;
    for (line, statement) in statements(text)? {
        let words: Vec<&str> = statement.split_whitespace().collect();
        let first = words[0].to_ascii_lowercase();
        if first == ".subckt" {
            if let Some(outer) = &open {
                return Err(format!("line {line}: .subckt inside {} from line {}", outer.name, outer.line));
            }
            let name = words.get(1).ok_or(format!("line {line}: .subckt without a name"))?;
            if words.iter().any(|w| w.contains('=')) {
                return Err(format!("line {line}: parameters on .subckt {name} are not read"));
            }
            let ports = words[2..].iter().map(|s| s.to_string()).collect();
            open = Some(Definition { line, name: name.to_string(), ports, elements: vec![] });
        } else if first == ".ends" {
            let definition = open.take().ok_or(format!("line {line}: .ends without .subckt"))?;
            if words.len() > 2 || words.get(1).is_some_and(|w| !w.eq_ignore_ascii_case(&definition.name)) {
                return Err(format!("line {line}: `{statement}` does not close .subckt {}", definition.name));
            }
            done.push(definition);
        } else if first.starts_with('.') {
            return Err(format!("line {line}: the control line {} is not read", words[0]));
        } else if first.starts_with('x') {
            let definition = open.as_mut().ok_or(format!("line {line}: {} lies outside any .subckt", words[0]))?;
            definition.elements.push(element(line, &words)?);
        } else {
            return Err(format!("line {line}: {} is an element letter the reader does not take", words[0]));
        }
    }
    if let Some(definition) = open {
        return Err(format!("line {}: .subckt {} has no .ends", definition.line, definition.name));
    }
    Ok(done)
}

/// ngspice folds case, so two spellings of one name are refused rather than read as two nets.
fn spellings_are_distinct(definition: &Definition) -> Result<(), String> {
    let mut nets: BTreeMap<String, &str> = BTreeMap::new();
    let mut duplicate_ports = BTreeSet::new();
    for port in &definition.ports {
        if !duplicate_ports.insert(port.to_ascii_lowercase()) {
            return Err(format!("line {}: .subckt {} names port {port} twice", definition.line, definition.name));
        }
    }
    let mut elements = BTreeSet::new();
    for element in &definition.elements {
        if !elements.insert(element.name.to_ascii_lowercase()) {
            return Err(format!("line {}: a second {} in {}", element.line, element.name, definition.name));
        }
    }
    let all_nets = definition.ports.iter().chain(definition.elements.iter().flat_map(|e| e.nets.iter()));
    for net in all_nets {
        let seen = nets.entry(net.to_ascii_lowercase()).or_insert(net);
        if seen != net {
            return Err(format!("{}: nets {seen} and {net} differ only in case", definition.name));
        }
    }
    Ok(())
}

fn check_element(element: &Element, by_name: &BTreeMap<String, &Definition>) -> Result<(), String> {
    let (line, name) = (element.line, &element.name);
    if model(&element.target).is_some() {
        if element.nets.len() != 4 {
            return Err(format!("line {line}: {name} has {} nets, a MOSFET takes drain, gate, source and body", element.nets.len()));
        }
        for key in ["w", "l"] {
            let value = element
                .params
                .iter()
                .find(|(k, _)| k == key)
                .ok_or(format!("line {line}: {name} has no {key}="))?;
            if !value.1.parse::<f64>().is_ok_and(|v| v > 0.0) {
                return Err(format!("line {line}: {name} has {key}={}, not a positive number", value.1));
            }
        }
        if let Some((key, _)) = element.params.iter().find(|(k, _)| k != "w" && k != "l") {
            return Err(format!("line {line}: {name} has the parameter {key}, which is not read"));
        }
        return Ok(());
    }
    let target = by_name
        .get(&element.target.to_ascii_lowercase())
        .ok_or(format!("line {line}: {name} instantiates {}, which is not defined here", element.target))?;
    if !element.params.is_empty() {
        return Err(format!("line {line}: parameters on the instance {name} are not read"));
    }
    if element.nets.len() != target.ports.len() {
        return Err(format!(
            "line {line}: {name} passes {} nets to {}, which has {} ports",
            element.nets.len(),
            target.name,
            target.ports.len()
        ));
    }
    Ok(())
}

fn flatten(
    by_name: &BTreeMap<String, &Definition>,
    definition: &Definition,
    prefix: &str,
    bound: &BTreeMap<String, String>,
    stack: &mut Vec<String>,
    out: &mut Netlist,
) -> Result<(), String> {
    let net = |n: &String| bound.get(n).cloned().unwrap_or_else(|| format!("{prefix}{n}"));
    for element in &definition.elements {
        let name = format!("{prefix}{}", element.name);
        let nets: Vec<String> = element.nets.iter().map(net).collect();
        if let Some(kind) = model(&element.target) {
            let [drain, gate, source, body] = <[String; 4]>::try_from(nets).unwrap();
            out.devices.push(Device { name, parent: definition.name.clone(), kind, drain, gate, source, body });
            continue;
        }
        let target = by_name[&element.target.to_ascii_lowercase()];
        if stack.contains(&target.name) {
            return Err(format!("{} instantiates itself through {}", target.name, stack.join(", ")));
        }
        let ports: Vec<(String, String)> = target.ports.iter().cloned().zip(nets).collect();
        out.instances.push(Instance { name: name.clone(), subckt: target.name.clone(), ports: ports.clone() });
        stack.push(target.name.clone());
        flatten(by_name, target, &format!("{name}/"), &ports.into_iter().collect(), stack, out)?;
        stack.pop();
    }
    Ok(())
}

/// devices and nets below the top take the instance path, e.g. `Xr0c0/XPG1` and `Xr0c0/Q`.
fn read(text: &str) -> Result<Netlist, String> {
    let definitions = definitions(text)?;
    let mut by_name: BTreeMap<String, &Definition> = BTreeMap::new();
    for definition in &definitions {
        if by_name.insert(definition.name.to_ascii_lowercase(), definition).is_some() {
            return Err(format!("line {}: a second .subckt {}", definition.line, definition.name));
        }
        spellings_are_distinct(definition)?;
    }
    let mut instantiated = BTreeSet::new();
    for definition in &definitions {
        for element in &definition.elements {
            check_element(element, &by_name)?;
            if model(&element.target).is_none() {
                instantiated.insert(element.target.to_ascii_lowercase());
            }
        }
    }
    let tops: Vec<&Definition> =
        definitions.iter().filter(|d| !instantiated.contains(&d.name.to_ascii_lowercase())).collect();
    if tops.len() != 1 {
        let names: Vec<&str> = tops.iter().map(|d| d.name.as_str()).collect();
        return Err(format!("one top subckt is read, and {} subckts are instantiated by none: {names:?}", tops.len()));
    }
    let top = tops[0];
    let mut netlist = Netlist {
        top: top.name.clone(),
        ports: top.ports.clone(),
        subckts: definitions.iter().map(|d| d.name.clone()).collect(),
        devices: vec![],
        instances: vec![],
    };
    let bound = top.ports.iter().map(|p| (p.clone(), p.clone())).collect();
    flatten(&by_name, top, "", &bound, &mut vec![top.name.clone()], &mut netlist)?;
    Ok(netlist)
}

fn column_select(name: &str) -> bool {
    let folded: String = name.to_ascii_lowercase().chars().filter(|c| *c != '_' && *c != '-').collect();
    COLUMN_SELECT.iter().any(|pattern| folded.contains(pattern))
}

fn is_bitline_name(net: &str) -> bool {
    net.rsplit('/').next().unwrap().to_ascii_lowercase().starts_with("wbl")
}

/// `Xr0c0/XPG1` (an instance of cc_bit8t) gives (`Xr0c0/`, PG1), `Xr0c0_PG1` (the tiler's flat form)
/// gives (`r0c0_`, PG1).
fn cell_role(device: &Device) -> Option<(String, &'static str)> {
    let (path, leaf) = match device.name.rfind('/') {
        Some(at) => device.name.split_at(at + 1),
        None => ("", device.name.as_str()),
    };
    let leaf = leaf.strip_prefix(['X', 'x']).unwrap_or(leaf);
    for role in CELL_ROLES {
        let Some(at) = leaf.len().checked_sub(role.len()) else { continue };
        if !leaf.is_char_boundary(at) || !leaf[at..].eq_ignore_ascii_case(role) {
            continue;
        }
        let prefix = &leaf[..at];
        if prefix.is_empty() || prefix.ends_with('_') {
            return Some((format!("{path}{prefix}"), role));
        }
    }
    None
}

/// an instance of cc_write_driver, or the top when it is one. Its outputs are the nets on its WBL and
/// WBLB ports, its enable a port named WE..., its data the ports DIN and DIN_B, and every other port
/// a control that all drivers share.
struct Driver {
    name: String,
    outputs: BTreeSet<String>,
    enables: Vec<(String, String)>,
    data: Vec<(String, String)>,
    controls: Vec<(String, String)>,
}

impl Driver {
    fn holds(&self, device: &Device) -> bool {
        self.name.is_empty() || device.name.starts_with(&format!("{}/", self.name))
    }
}

impl From<(String, Vec<(String, String)>)> for Driver {
    fn from((name, ports): (String, Vec<(String, String)>)) -> Driver {
        let outputs = ports.iter().filter(|(p, _)| is_bitline_name(p)).map(|(_, n)| n.clone()).collect();
        let enables = ports.iter().filter(|(p, _)| p.to_ascii_lowercase().starts_with("we")).cloned().collect();
        let data = |port: &str| ["din", "din_b", "dinb"].contains(&port.to_ascii_lowercase().as_str());
        let controls = ports.iter().filter(|(p, _)| !is_bitline_name(p) && !data(p)).cloned().collect();
        let data = ports.iter().filter(|(p, _)| data(p)).cloned().collect();
        Driver { name, outputs, enables, data, controls }
    }
}

#[derive(Default)]
struct Findings {
    cells: usize,
    pass_gates: usize,
    drivers: usize,
    violations: Vec<String>,
}

fn check(netlist: &Netlist) -> Findings {
    let mut found = Findings::default();
    let devices = &netlist.devices;

    // names
    let mut names: BTreeSet<&str> = netlist.ports.iter().map(|s| s.as_str()).collect();
    names.extend(netlist.subckts.iter().map(|s| s.as_str()));
    for device in devices {
        names.insert(&device.name);
        names.extend([&device.drain, &device.gate, &device.source, &device.body].map(|s| s.as_str()));
    }
    for instance in &netlist.instances {
        names.insert(&instance.name);
        names.extend(instance.ports.iter().map(|(_, net)| net.as_str()));
    }
    for name in names.iter().filter(|n| column_select(n)) {
        found.violations.push(format!("{name} is named like a column select"));
    }

    // cells and their pass gates
    let mut groups: BTreeMap<String, BTreeMap<&str, Vec<usize>>> = BTreeMap::new();
    for (index, device) in devices.iter().enumerate() {
        if let Some((key, role)) = cell_role(device) {
            groups.entry(key).or_default().entry(role).or_default().push(index);
        }
    }
    let mut pass_gates: Vec<(usize, String)> = vec![];
    let mut cells: BTreeSet<&str> = BTreeSet::new();
    for (key, roles) in &groups {
        if roles.len() != CELL_ROLES.len() || roles.values().any(|v| v.len() != 1) {
            continue;
        }
        let flat = key.ends_with('_');
        if !flat && !devices[roles["PG1"][0]].parent.eq_ignore_ascii_case(CELL) {
            continue;
        }
        cells.insert(key);
        let storage: BTreeSet<&str> =
            ["PD1", "PD2"].iter().flat_map(|r| [&devices[roles[r][0]].drain, &devices[roles[r][0]].source]).map(|s| s.as_str()).collect();
        for role in ["PG1", "PG2"] {
            let index = roles[role][0];
            let gate = &devices[index];
            if gate.kind != Kind::Nfet {
                continue;
            }
            match (storage.contains(gate.drain.as_str()), storage.contains(gate.source.as_str())) {
                (true, false) => pass_gates.push((index, gate.source.clone())),
                (false, true) => pass_gates.push((index, gate.drain.clone())),
                _ => found.violations.push(format!(
                    "pass gate {}: neither or both of {} and {} are a storage node",
                    gate.name, gate.drain, gate.source
                )),
            }
        }
    }
    for instance in netlist.instances.iter().filter(|i| i.subckt.eq_ignore_ascii_case(CELL)) {
        if !cells.contains(format!("{}/", instance.name).as_str()) {
            found.violations.push(format!("{} is a {CELL} without one each of {}", instance.name, CELL_ROLES.join(" ")));
        }
    }
    found.cells = cells.len();
    found.pass_gates = pass_gates.len();

    // write drivers
    let mut drivers: Vec<Driver> = vec![];
    if netlist.top.eq_ignore_ascii_case(WRITE_DRIVER) {
        let ports = netlist.ports.iter().map(|p| (p.clone(), p.clone())).collect();
        drivers.push((String::new(), ports).into());
    }
    for instance in netlist.instances.iter().filter(|i| i.subckt.eq_ignore_ascii_case(WRITE_DRIVER)) {
        drivers.push((instance.name.clone(), instance.ports.clone()).into());
    }
    for driver in &drivers {
        let label = if driver.name.is_empty() { netlist.top.as_str() } else { driver.name.as_str() };
        if driver.outputs.is_empty() {
            found.violations.push(format!("write driver {label} has no WBL or WBLB port"));
        }
        if driver.enables.is_empty() {
            found.violations.push(format!("write driver {label} has no write enable port (WE...)"));
        }
    }
    found.drivers = drivers.len();

    // no device in series
    let port_bitlines: BTreeSet<&str> = netlist.ports.iter().map(|s| s.as_str()).filter(|p| is_bitline_name(p)).collect();
    let driven: BTreeSet<&str> = drivers.iter().flat_map(|d| d.outputs.iter()).map(|s| s.as_str()).collect();
    let mut bitlines: BTreeSet<&str> = port_bitlines.union(&driven).copied().collect();
    bitlines.extend(pass_gates.iter().map(|(_, net)| net.as_str()));
    let bitline_of: BTreeMap<usize, &str> = pass_gates.iter().map(|(i, net)| (*i, net.as_str())).collect();
    for (index, device) in devices.iter().enumerate() {
        let terminals = [("drain", &device.drain), ("gate", &device.gate), ("source", &device.source), ("body", &device.body)];
        for (terminal, net) in terminals {
            if !bitlines.contains(net.as_str()) {
                continue;
            }
            let diffusion = terminal == "drain" || terminal == "source";
            let pass_gate = bitline_of.get(&index) == Some(&net.as_str());
            let driver_output = drivers.iter().any(|d| d.outputs.contains(net) && d.holds(device));
            if !(diffusion && (pass_gate || driver_output)) {
                found.violations.push(format!(
                    "{} has its {terminal} on write bitline {net} and is neither a cell's pass gate nor a write driver's output",
                    device.name
                ));
            }
        }
    }
    for (index, net) in &pass_gates {
        if !port_bitlines.contains(net.as_str()) && !driven.contains(net.as_str()) {
            found.violations.push(format!(
                "pass gate {} has its bitline terminal on {net}, which is neither a WBL or WBLB port nor a write driver's output",
                devices[*index].name
            ));
        }
    }

    // no gate selects columns
    let columns: BTreeSet<&str> = pass_gates.iter().map(|(_, net)| net.as_str()).collect();
    let mut reach: BTreeMap<&str, BTreeSet<&str>> = BTreeMap::new();
    for (index, net) in &pass_gates {
        reach.entry(devices[*index].gate.as_str()).or_default().insert(net.as_str());
    }
    for (gate, nets) in &reach {
        if *nets != columns {
            let missed: Vec<&str> = columns.difference(nets).copied().collect();
            let opened: Vec<&str> = nets.iter().copied().collect();
            found.violations.push(format!(
                "{gate} opens pass gates on {} but not on {}, so it selects columns",
                opened.join(" "),
                missed.join(" ")
            ));
        }
    }
    // each column's data reaches its own driver alone, so no select can gate it
    for driver in drivers.iter().filter(|d| !d.name.is_empty()) {
        for (_, net) in &driver.data {
            for device in devices.iter().filter(|d| !driver.holds(d)) {
                let terminals = [("drain", &device.drain), ("gate", &device.gate), ("source", &device.source), ("body", &device.body)];
                for (terminal, _) in terminals.iter().filter(|(_, on)| *on == net) {
                    found.violations.push(format!(
                        "{} has its {terminal} on {net}, the data of write driver {}, which reaches that driver alone",
                        device.name, driver.name
                    ));
                }
            }
            for other in drivers.iter().filter(|o| o.name > driver.name && o.data.iter().any(|(_, n)| n == net)) {
                found.violations.push(format!("{net} is the data of write drivers {} and {}, a column's data reaches its own driver alone", driver.name, other.name));
            }
        }
    }
    let mut controls: BTreeMap<&str, BTreeSet<&str>> = BTreeMap::new();
    for driver in &drivers {
        for (port, net) in &driver.controls {
            controls.entry(port.as_str()).or_default().insert(net.as_str());
        }
    }
    for (port, nets) in controls.iter().filter(|(_, nets)| nets.len() > 1) {
        let nets: Vec<&str> = nets.iter().copied().collect();
        found.violations.push(format!("the write drivers' {port} ports sit on {}, a net per column, so they select columns", nets.join(" ")));
    }

    found.violations.sort();
    found.violations.dedup();
    found
}

fn case(name: &str) -> String {
    let path = format!("{}/tests/cases/no_column_mux/{name}.spice", env!("CARGO_MANIFEST_DIR"));
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"))
}

fn check_case(name: &str) -> Findings {
    let netlist = read(&case(name)).unwrap_or_else(|e| panic!("{name}: {e}"));
    check(&netlist)
}

fn read_error(name: &str) -> String {
    match read(&case(name)) {
        Ok(netlist) => panic!("{name} read as {} with {} devices", netlist.top, netlist.devices.len()),
        Err(error) => error,
    }
}

#[test]
fn every_array_and_block_has_no_device_in_the_write_path_and_no_column_select() {
    let mut checked = vec![];
    let mut failures = vec![];
    for cell in cells::all() {
        let name = cell.name();
        let text = cell.build().unwrap_or_else(|e| panic!("{name}: {e:?}")).spice(cell.source());
        let netlist = match read(&text) {
            Ok(netlist) => netlist,
            Err(error) => {
                failures.push(format!("{name}: cannot read its SPICE: {error}"));
                continue;
            }
        };
        if netlist.top != name {
            failures.push(format!("{name}: its SPICE's top subckt is {}", netlist.top));
        }
        let found = check(&netlist);
        let bitline_net = netlist.ports.iter().any(|p| is_bitline_name(p))
            || netlist.devices.iter().any(|d| [&d.drain, &d.gate, &d.source, &d.body].iter().any(|n| is_bitline_name(n)));
        let cell_devices = netlist.devices.iter().any(|d| cell_role(d).is_some());
        if !(bitline_net || cell_devices || found.pass_gates > 0 || found.drivers > 0) {
            continue;
        }
        failures.extend(found.violations.iter().map(|v| format!("{name}: {v}")));
        checked.push((name, found.cells));
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    assert!(checked.iter().any(|(name, _)| name == CELL), "{CELL} was not checked: {checked:?}");
    assert!(checked.iter().any(|(_, cells)| *cells > 1), "no array of more than one cell was checked: {checked:?}");
    assert!(checked.iter().any(|(name, cells)| name == "cc_sram8x8" && *cells == 64), "the block was not checked whole: {checked:?}");
}

#[test]
fn two_instantiated_cells_on_their_ports_pass() {
    let found = check_case("two_cells");
    assert_eq!((found.cells, found.pass_gates), (2, 4));
    assert!(found.violations.is_empty(), "{:?}", found.violations);
}

#[test]
fn an_instance_of_a_cell_short_of_a_device_fails() {
    let found = check_case("cell_missing_device");
    assert_eq!(found.cells, 0);
    assert!(found.violations.contains(&"Xr0c0 is a cc_bit8t without one each of PG1 PG2 PD1 PD2 PU1 PU2 RD RA".to_string()));
    assert!(found.violations.iter().any(|v| v.starts_with("Xr1c0/XPG2 has its drain on write bitline WBLB0")), "{:?}", found.violations);
}

#[test]
fn a_pass_gate_between_the_port_and_instantiated_cells_fails_by_name() {
    let found = check_case("series_pass_gate");
    assert!(found.violations.iter().any(|v| v.starts_with("XN1 has its drain on write bitline WBL0")), "{:?}", found.violations);
    assert!(found.violations.iter().any(|v| v.starts_with("XN1 has its source on write bitline WBL0_CELLS")), "{:?}", found.violations);
    assert!(found.violations.iter().any(|v| v.starts_with("pass gate Xr1c0/XPG1 has its bitline terminal on WBL0_CELLS")));
}

#[test]
fn a_pass_gate_between_the_port_and_flat_cells_fails_by_name() {
    let found = check_case("series_pass_gate_flat");
    assert_eq!(found.cells, 2);
    assert!(found.violations.iter().any(|v| v.starts_with("XN2 has its source on write bitline WBLB0")), "{:?}", found.violations);
    assert!(found.violations.iter().any(|v| v.starts_with("pass gate Xr0c0_PG2 has its bitline terminal on WBLB0_CELLS")));
}

#[test]
fn a_gate_on_a_write_bitline_fails() {
    let found = check_case("gate_on_bitline");
    assert_eq!(
        found.violations,
        [
            "XSN has its gate on write bitline WBL0 and is neither a cell's pass gate nor a write driver's output",
            "XSP has its gate on write bitline WBL0 and is neither a cell's pass gate nor a write driver's output",
        ]
    );
}

#[test]
fn a_net_named_as_a_column_select_fails() {
    assert_eq!(check_case("column_select_net").violations, ["COL_SEL0 is named like a column select"]);
}

#[test]
fn a_device_named_as_a_mux_fails() {
    assert_eq!(check_case("mux_device").violations, ["Xmux0 is named like a column select"]);
}

#[test]
fn column_select_pattern() {
    for name in ["COL_SEL0", "colsel", "Column_Select3", "col_dec", "CSEL_B", "Xymux0", "YSEL2", "y_dec", "YADDR0"] {
        assert!(column_select(name), "{name}");
    }
    // chip selects and a bare SEL are not taken as column selects
    for name in ["WBL0", "WBLB15", "WWL3", "Xr0c0_PG1", "Xr0c0/XPG1", "r3c1_QB", "DIN_B", "WE", "CSB0", "SEL0", "cols"] {
        assert!(!column_select(name), "{name}");
    }
}

#[test]
fn a_word_line_over_some_columns_fails() {
    assert_eq!(
        check_case("split_word_line").violations,
        [
            "WWL0A opens pass gates on WBL0 WBLB0 but not on WBL1 WBLB1, so it selects columns",
            "WWL0B opens pass gates on WBL1 WBLB1 but not on WBL0 WBLB0, so it selects columns",
        ]
    );
}

#[test]
fn a_block_with_one_write_driver_a_column_on_one_enable_passes() {
    let found = check_case("driver_block");
    assert_eq!((found.cells, found.drivers), (2, 2));
    assert!(found.violations.is_empty(), "{:?}", found.violations);
}

#[test]
fn a_block_whose_write_driver_is_not_found_fails() {
    let found = check_case("driver_not_found");
    assert_eq!(found.drivers, 0);
    assert!(found.violations.iter().any(|v| v.starts_with("Xd0/XP1 has its drain on write bitline WBL0")), "{:?}", found.violations);
    assert!(found.violations.iter().any(|v| v.starts_with("pass gate Xr0c1/XPG2 has its bitline terminal on WBLB1")));
}

#[test]
fn a_write_enable_per_column_fails() {
    assert_eq!(
        check_case("enable_per_column").violations,
        ["the write drivers' WE ports sit on WE0 WE1, a net per column, so they select columns"]
    );
}

#[test]
fn a_control_per_column_inside_the_write_drivers_fails() {
    assert_eq!(
        check_case("driver_control_per_column").violations,
        ["the write drivers' EN ports sit on EN0 EN1, a net per column, so they select columns"]
    );
}

#[test]
fn a_select_gating_the_write_drivers_data_fails() {
    let violations = check_case("din_gated_per_column").violations;
    for (device, net) in [("Xnd0NA", "DIN0"), ("Xnd0NB", "DIN0"), ("Xnb1PB", "DIN1_B")] {
        let driver = &net[3..4];
        let expected = format!("{device} has its drain on {net}, the data of write driver Xd{driver}, which reaches that driver alone");
        assert!(violations.contains(&expected), "{expected} not in {violations:?}");
    }
}

#[test]
fn one_data_net_on_two_write_drivers_fails() {
    let violations = check_case("shared_data").violations;
    assert!(violations.contains(&"DIN is the data of write drivers Xd0 and Xd1, a column's data reaches its own driver alone".to_string()), "{violations:?}");
}

#[test]
fn the_block_with_one_write_driver_left_out_fails() {
    let found = check_case("block_missing_driver");
    assert_eq!((found.cells, found.drivers), (64, 7));
    for net in ["WBL3", "WBLB3"] {
        for row in 0..8 {
            let role = if net == "WBL3" { "PG1" } else { "PG2" };
            let expected = format!(
                "pass gate Xr{row}c3/X{role} has its bitline terminal on {net}, which is neither a WBL or WBLB port nor a write driver's output"
            );
            assert!(found.violations.contains(&expected), "{expected} not in {:?}", found.violations);
        }
    }
    assert_eq!(found.violations.len(), 16, "{:?}", found.violations);
}

#[test]
fn the_block_case_is_the_built_block_but_column_3s_write_driver() {
    let built = cells::by_name("cc_sram8x8").unwrap().build().unwrap().spice("src/block/sram.rs");
    let case = case("block_missing_driver");
    let lines = |text: &str| text.lines().filter(|l| !l.starts_with('*')).map(String::from).collect::<BTreeSet<String>>();
    let (built, case) = (lines(&built), lines(&case));
    let dropped: Vec<&String> = built.difference(&case).collect();
    assert_eq!(dropped, ["Xfoot3 WE DIN3 PRE_B DOUT3 WBL3 WBLB3 RBL3 VDD VSS cc_sram8x8_foot"]);
    let added: Vec<&String> = case.difference(&built).collect();
    assert_eq!(
        added,
        [
            ".ends cc_sram8x8_foot_undriven",
            ".subckt cc_sram8x8_foot_undriven WE DIN PRE_B DOUT WBL WBLB RBL VDD VSS",
            "Xfoot3 WE DIN3 PRE_B DOUT3 WBL3 WBLB3 RBL3 VDD VSS cc_sram8x8_foot_undriven",
        ]
    );
}

#[test]
fn garbled_netlists_fail_to_read() {
    let cases = [
        ("undefined_subckt", "line 3: Xr0c0 instantiates cc_bit8t, which is not defined here"),
        ("port_count", "line 15: Xr1c0 passes 6 nets to cc_bit8t, which has 7 ports"),
        ("unterminated", "line 13: .subckt cc_t_unterminated has no .ends"),
        ("no_length", "line 3: XN1 has no l="),
        ("resistor_in_series", "line 14: R1 is an element letter the reader does not take"),
    ];
    for (name, error) in cases {
        assert_eq!(read_error(name), error, "{name}");
    }
}
