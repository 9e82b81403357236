use std::path::Path;
use std::process::Command;

fn crustcell() -> Command {
    Command::new(env!("CARGO_BIN_EXE_crustcell"))
}

fn files_under(dir: &Path) -> Vec<String> {
    let mut out = vec![];
    if let Ok(entries) = std::fs::read_dir(dir) {
        for entry in entries.flatten() {
            let path = entry.path();
            if path.is_dir() {
                out.extend(files_under(&path));
            } else {
                out.push(path.display().to_string());
            }
        }
    }
    out
}

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = std::env::temp_dir().join(format!("crustcell-cli-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

fn names_every_subcommand(usage: &str) {
    for line in ["crustcell build [--out DIR] [CELL...]", "crustcell list", "crustcell sizing"] {
        assert!(usage.contains(line), "no `{line}` in:\n{usage}");
    }
}

#[test]
fn help_prints_the_usage_on_stdout_and_exits_zero() {
    for flag in ["--help", "-h"] {
        let run = crustcell().arg(flag).output().unwrap();
        assert!(run.status.success(), "{flag}: {:?}", run.status);
        let usage = String::from_utf8_lossy(&run.stdout);
        names_every_subcommand(&usage);
        assert!(usage.ends_with('\n'), "{flag}: {usage:?}");
        assert!(run.stderr.is_empty(), "{flag}: {}", String::from_utf8_lossy(&run.stderr));
    }
}

#[test]
fn no_arguments_print_the_usage_on_stderr_and_exit_non_zero() {
    let run = crustcell().output().unwrap();
    assert_eq!(run.status.code(), Some(2));
    assert!(run.stdout.is_empty(), "{}", String::from_utf8_lossy(&run.stdout));
    let help = crustcell().arg("--help").output().unwrap();
    assert_eq!(run.stderr, help.stdout);
}

#[test]
fn an_unknown_subcommand_prints_the_usage_on_stderr() {
    let run = crustcell().arg("nokit").output().unwrap();
    assert_eq!(run.status.code(), Some(2));
    assert!(run.stdout.is_empty());
    names_every_subcommand(&String::from_utf8_lossy(&run.stderr));
}

#[test]
fn unknown_cell_exits_non_zero_and_writes_nothing() {
    let out = scratch("unknown");
    // the good cell named first is not written either
    let run = crustcell().args(["build", "--out"]).arg(&out).args(["cc_s_diffrow_nmin", "nokit_cell"]).output().unwrap();
    assert!(!run.status.success());
    let err = String::from_utf8_lossy(&run.stderr);
    assert!(err.contains("unknown cell nokit_cell"), "{err}");
    assert_eq!(err.trim().lines().count(), 1, "{err}");
    assert!(files_under(&out).is_empty(), "{:?}", files_under(&out));
}

#[test]
fn bad_arguments_exit_non_zero_with_a_reason_and_the_usage() {
    let out = scratch("badargs");
    let run = crustcell().args(["build", "--out"]).arg(&out).arg("--bogus").output().unwrap();
    assert_eq!(run.status.code(), Some(2));
    let err = String::from_utf8_lossy(&run.stderr);
    assert!(err.contains("unknown option --bogus"), "{err}");
    names_every_subcommand(&err);
    let run = crustcell().args(["build", "--out"]).output().unwrap();
    assert_eq!(run.status.code(), Some(2));
    let err = String::from_utf8_lossy(&run.stderr);
    assert!(err.contains("--out needs a folder"), "{err}");
    names_every_subcommand(&err);
    assert!(files_under(&out).is_empty());
}

#[test]
fn build_writes_three_views_per_cell_and_no_temporary() {
    let out = scratch("good");
    let run = crustcell().args(["build", "--out"]).arg(&out).arg("cc_s_diffrow_nmin").output().unwrap();
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let mut files = files_under(&out);
    files.sort();
    assert_eq!(files.len(), 3, "{files:?}");
    assert!(files.iter().all(|p| !p.contains("tmp-crustcell")));
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn list_names_every_cell() {
    let run = crustcell().arg("list").output().unwrap();
    assert!(run.status.success());
    let names = String::from_utf8_lossy(&run.stdout);
    assert!(names.lines().any(|l| l == "cc_s_diffrow_n4"));
    assert!(names.lines().any(|l| l == "cc_s_tapstrap_n5"));
}
