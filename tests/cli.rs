//! The `crustcell` command: an unknown cell or a bad argument exits non-zero with a one-line
//! reason and writes no file; a good build writes the three views of each cell.

use std::path::Path;
use std::process::Command;

fn crustcell() -> Command {
    Command::new(env!("CARGO_BIN_EXE_crustcell"))
}

fn files_under(dir: &Path) -> Vec<String> {
    let mut out = vec![];
    if let Ok(rd) = std::fs::read_dir(dir) {
        for e in rd.flatten() {
            let p = e.path();
            if p.is_dir() {
                out.extend(files_under(&p));
            } else {
                out.push(p.display().to_string());
            }
        }
    }
    out
}

fn scratch(name: &str) -> std::path::PathBuf {
    let d = std::env::temp_dir().join(format!("crustcell-cli-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    d
}

#[test]
fn unknown_cell_exits_non_zero_and_writes_nothing() {
    let out = scratch("unknown");
    // A good cell named first must not be written either: every name is resolved before writing.
    let r = crustcell().args(["build", "--out"]).arg(&out).args(["cc_s_diffrow_nmin", "nokit_cell"]).output().unwrap();
    assert!(!r.status.success());
    let err = String::from_utf8_lossy(&r.stderr);
    assert!(err.contains("unknown cell nokit_cell"), "{err}");
    assert_eq!(err.trim().lines().count(), 1, "{err}");
    assert!(files_under(&out).is_empty(), "{:?}", files_under(&out));
}

#[test]
fn bad_arguments_exit_non_zero_with_a_reason() {
    let out = scratch("badargs");
    let r = crustcell().args(["build", "--bogus"]).output().unwrap();
    assert!(!r.status.success());
    assert!(String::from_utf8_lossy(&r.stderr).contains("unknown option --bogus"));
    let r = crustcell().args(["build", "--out"]).output().unwrap();
    assert!(!r.status.success());
    assert!(String::from_utf8_lossy(&r.stderr).contains("--out needs a folder"));
    assert!(files_under(&out).is_empty());
}

#[test]
fn build_writes_three_views_per_cell_and_no_temporary() {
    let out = scratch("good");
    let r = crustcell().args(["build", "--out"]).arg(&out).arg("cc_s_diffrow_nmin").output().unwrap();
    assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
    let mut f = files_under(&out);
    f.sort();
    assert_eq!(f.len(), 3, "{f:?}");
    assert!(f.iter().all(|p| !p.contains("tmp-crustcell")));
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn list_names_every_cell() {
    let r = crustcell().arg("list").output().unwrap();
    assert!(r.status.success());
    let names = String::from_utf8_lossy(&r.stdout);
    assert!(names.lines().any(|l| l == "cc_s_diffrow_n4"));
    assert!(names.lines().any(|l| l == "cc_s_tapstrap_n5"));
}
