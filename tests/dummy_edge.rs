use crustcell::cells;
use crustcell::netlist::MosKind;
use crustcell::sample::DummyEdgeSample;
use crustcell::write::{view_paths, write_cell};

#[test]
fn a_refused_parameter_writes_no_file() {
    let cases = [
        ("cc_t_dummy_count", DummyEdgeSample::new("cc_t_dummy_count", MosKind::Nfet, 0, 420, 150), "count"),
        ("cc_t_dummy_width", DummyEdgeSample::new("cc_t_dummy_width", MosKind::Nfet, 2, 415, 150), "difftap.2"),
        ("cc_t_dummy_length", DummyEdgeSample::new("cc_t_dummy_length", MosKind::Pfet, 2, 420, 145), "poly.1a"),
        ("cc_t_dummy_grid", DummyEdgeSample::new("cc_t_dummy_grid", MosKind::Pfet, 2, 1002, 150), "x.1b"),
    ];
    for (name, sample, reason) in cases {
        let out = std::env::temp_dir().join(format!("crustcell-dummy-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&out);
        let error = write_cell(&out, &sample).unwrap_err();
        assert!(error.contains(reason), "{name}: {error}");
        for path in view_paths(&out, name) {
            assert!(!path.exists(), "{}", path.display());
        }
        assert!(!out.exists(), "{name} left {}", out.display());
    }
}

#[test]
fn every_dummy_terminal_is_on_the_rail_in_the_spice() {
    for (name, rail, count) in [("cc_s_dummyedge_n2", "VSS", 2), ("cc_s_dummyedge_p4w1", "VDD", 4)] {
        let cell = cells::by_name(name).unwrap_or_else(|| panic!("no cell {name}"));
        let spice = cell.build().unwrap().spice(cell.source());
        let dummies: Vec<Vec<&str>> = spice
            .lines()
            .filter(|l| l.starts_with("XDUMMY"))
            .map(|l| l.split_whitespace().collect())
            .collect();
        assert_eq!(dummies.len(), count, "{name}:\n{spice}");
        for fields in &dummies {
            // name, drain, gate, source, body
            assert_eq!(&fields[1..5], &[rail; 4], "{name}: {}", fields.join(" "));
        }
        let active: Vec<&str> = spice.lines().find(|l| l.starts_with("XM0 ")).expect("the active device").split_whitespace().collect();
        assert_eq!(&active[1..5], &["D", "G", "S", rail], "{name}");
    }
}
