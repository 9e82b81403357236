use std::path::PathBuf;
use std::process::Command;

/// Runs `ngspice -b` in a folder of its own. Fails the test when ngspice is missing or the run fails.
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

/// the number an `echo NAME = $&vector` line printed
pub fn figure(text: &str, name: &str) -> f64 {
    text.lines()
        .find_map(|l| l.trim().strip_prefix(&format!("{name} = ")))
        .unwrap_or_else(|| panic!("no {name} line in:\n{text}"))
        .trim()
        .parse()
        .unwrap_or_else(|_| panic!("{name} is not a number in:\n{text}"))
}

pub fn pdk_root() -> String {
    std::env::var("PDK_ROOT").expect("PDK_ROOT names the kit's folder")
}
