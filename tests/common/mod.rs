//! Running ngspice from the integration tests that hold a model against simulation.

use std::path::PathBuf;
use std::process::Command;

/// Writes `deck` into its own temporary folder, runs `ngspice -b` there and returns its output.
/// A failed run fails the test; ngspice missing from PATH fails it too.
pub fn run_ngspice(name: &str, deck: &str) -> String {
    let dir: PathBuf = std::env::temp_dir().join(format!("crustcell-{name}-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(format!("{name}.sp"));
    std::fs::write(&path, deck).unwrap();
    let out = Command::new("ngspice").arg("-b").arg(&path).current_dir(&dir).output().expect("ngspice runs");
    let text = String::from_utf8_lossy(&out.stdout).to_string();
    assert!(out.status.success(), "ngspice failed:\n{text}\n{}", String::from_utf8_lossy(&out.stderr));
    let _ = std::fs::remove_dir_all(&dir);
    text
}

/// The number an `echo NAME = $&vector` line printed; a missing or unparsed line fails the test.
pub fn figure(text: &str, name: &str) -> f64 {
    text.lines()
        .find_map(|l| l.trim().strip_prefix(&format!("{name} = ")))
        .unwrap_or_else(|| panic!("no {name} line in:\n{text}"))
        .trim()
        .parse()
        .unwrap_or_else(|_| panic!("{name} is not a number in:\n{text}"))
}

/// The kit's folder.
pub fn pdk_root() -> String {
    std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit's folder")
}
