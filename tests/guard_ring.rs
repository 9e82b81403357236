use crustcell::cells;
use crustcell::geom::{bbox, Rect};
use crustcell::prim::guard_ring::{MIN_WIDTH_NM, PITCH_NM};
use crustcell::prim::RingKind;
use crustcell::sample::GuardRingSample;
use crustcell::tech::{self, Layer};
use crustcell::write::{view_paths, write_cell};

fn samples() -> Vec<GuardRingSample> {
    vec![
        GuardRingSample::new("cc_s_guardring_pmin", RingKind::Ptap, MIN_WIDTH_NM, &[(420, 150)]),
        GuardRingSample::new("cc_s_guardring_pn", RingKind::PtapNtap, 600, &[(1000, 150); 3]),
    ]
}

#[test]
fn the_samples_are_the_listed_cells() {
    for sample in samples() {
        let name = crustcell::Component::name(&sample);
        let listed = cells::by_name(&name).unwrap_or_else(|| panic!("{name} is not in cells::all"));
        assert_eq!(listed.build().unwrap().gds_bytes(), crustcell::Component::build(&sample).unwrap().gds_bytes(), "{name}");
    }
}

#[test]
fn a_refused_ring_width_writes_no_file() {
    let out = std::env::temp_dir().join(format!("crustcell-guard-refused-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let sample = GuardRingSample::new("cc_t_guard_refused", RingKind::Ptap, MIN_WIDTH_NM - 5, &[(420, 150)]);
    let error = write_cell(&out, &sample).unwrap_err();
    assert!(error.contains("width_nm") && error.contains("0.405 um") && error.contains("licon.7"), "{error}");
    for path in view_paths(&out, "cc_t_guard_refused") {
        assert!(!path.exists(), "{}", path.display());
    }
    assert!(!out.exists() || std::fs::read_dir(&out).unwrap().next().is_none(), "{}", out.display());
}

#[test]
fn each_ring_surrounds_every_diffusion_and_carries_its_pin() {
    for sample in samples() {
        let view = crustcell::Component::build(&sample).unwrap();
        let layout = &view.layout;
        let mut nets = vec!["VSS"];
        if sample.guard().unwrap().kind() == RingKind::PtapNtap {
            nets.push("VDD");
        }
        for net in nets {
            let taps: Vec<Rect> =
                layout.shapes.iter().filter(|s| s.layer == Layer::Tap && s.net.as_deref() == Some(net)).map(|s| s.rect).collect();
            let outline = bbox(taps.iter()).unwrap();
            let hole = taps.iter().map(|t| t.width().min(t.height())).min().map(|w| outline.grow(-w)).unwrap();
            for diff in layout.on(Layer::Diff) {
                assert!(hole.contains(diff), "{net}: {diff:?} outside {hole:?}");
            }
            let pin = layout.pins.iter().find(|p| p.net == net).unwrap_or_else(|| panic!("no {net} pin"));
            assert!(
                layout.shapes.iter().any(|s| s.layer == Layer::Met1 && s.net.as_deref() == Some(net) && s.rect == pin.rect),
                "{net} pin is not on its ring"
            );
        }
    }
}

#[test]
fn no_bare_stretch_is_longer_than_one_and_a_half_pitches() {
    for sample in samples() {
        for ring in sample.guard().unwrap().rings() {
            assert!(ring.longest_bare_nm() <= PITCH_NM + PITCH_NM / 2 - tech::LICON_1.nm, "{ring:?}");
        }
    }
}
