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
    for line in ["crustcell build [--out DIR] [CELL...]", "crustcell array ROWS COLS [--name NAME] [--out DIR]", "crustcell list", "crustcell sizing"] {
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

fn read_all(dir: &Path) -> Vec<(String, Vec<u8>)> {
    let mut files: Vec<(String, Vec<u8>)> = files_under(dir)
        .into_iter()
        .map(|p| (p.strip_prefix(&dir.display().to_string()).unwrap().to_string(), std::fs::read(&p).unwrap()))
        .collect();
    files.sort();
    files
}

#[test]
fn array_writes_three_views_under_its_default_name_in_build() {
    let dir = scratch("array-default");
    std::fs::create_dir_all(&dir).unwrap();
    let run = crustcell().args(["array", "3", "2"]).current_dir(&dir).output().unwrap();
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let names: Vec<String> = read_all(&dir).into_iter().map(|(p, _)| p).collect();
    assert_eq!(names, ["/build/gds/cc_array3x2.gds", "/build/lef/cc_array3x2.lef", "/build/spice/cc_array3x2.spice"]);
    let spice = std::fs::read_to_string(dir.join("build/spice/cc_array3x2.spice")).unwrap();
    assert!(spice.contains(".subckt cc_array3x2 WWL0 RWL0 WWL1 RWL1 WWL2 RWL2 WBL0 WBLB0 RBL0 WBL1 WBLB1 RBL1 VDD VSS\n"), "{spice}");
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn array_takes_a_name_and_a_folder_and_writes_the_same_bytes_twice() {
    let (first, second) = (scratch("array-first"), scratch("array-second"));
    for out in [&first, &second] {
        let run = crustcell().args(["array", "2", "3", "--name", "cc_t_two_by_three", "--out"]).arg(out).output().unwrap();
        assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    }
    let (a, b) = (read_all(&first), read_all(&second));
    assert_eq!(a.len(), 3);
    assert!(a.iter().all(|(p, _)| p.contains("cc_t_two_by_three.") && !p.contains("tmp-crustcell")), "{:?}", a.iter().map(|f| &f.0).collect::<Vec<_>>());
    assert!(a == b, "two runs differ");
    let _ = std::fs::remove_dir_all(&first);
    let _ = std::fs::remove_dir_all(&second);
}

#[test]
fn array_refuses_a_bad_size_in_one_line_and_writes_nothing() {
    for (rows, cols, reason) in [
        ("0", "4", "ROWS 0"),
        ("4", "0", "COLS 0"),
        ("x", "4", "ROWS \"x\""),
        ("4", "-1", "COLS \"-1\""),
        ("-3", "4", "ROWS \"-3\""),
        ("1.5", "4", "ROWS \"1.5\""),
        ("", "4", "ROWS \"\""),
        ("4", "+2", "COLS \"+2\""),
        ("99999999999999999999999", "1", "too large"),
    ] {
        let out = scratch("array-bad");
        let run = crustcell().args(["array", rows, cols, "--out"]).arg(&out).output().unwrap();
        assert_eq!(run.status.code(), Some(2), "{rows} {cols}");
        assert!(run.stdout.is_empty());
        let err = String::from_utf8_lossy(&run.stderr);
        assert_eq!(err.lines().count(), 1, "{rows} {cols}: {err}");
        assert!(err.contains(reason), "{rows} {cols}: {err}");
        assert!(files_under(&out).is_empty(), "{rows} {cols}: {:?}", files_under(&out));
    }
}

#[test]
fn array_refuses_missing_sizes_and_unknown_options_with_the_usage() {
    let out = scratch("array-args");
    std::fs::create_dir_all(&out).unwrap();
    for (args, reason) in [
        (vec!["array"], "array takes ROWS and COLS"),
        (vec!["array", "2"], "array takes ROWS and COLS"),
        (vec!["array", "2", "2", "2"], "array takes ROWS and COLS"),
        (vec!["array", "2", "2", "--bogus"], "unknown option --bogus"),
        (vec!["array", "2", "2", "--out"], "--out needs a value"),
        (vec!["array", "2", "2", "--name"], "--name needs a value"),
    ] {
        let run = crustcell().args(&args).current_dir(&out).output().unwrap();
        assert_eq!(run.status.code(), Some(2), "{args:?}");
        let err = String::from_utf8_lossy(&run.stderr);
        assert!(err.starts_with(&format!("crustcell: {reason}\n")), "{args:?}: {err}");
        names_every_subcommand(&err);
    }
    assert!(files_under(&out).is_empty());
    let run = crustcell().args(["array", "2", "2", "--name", "bad name", "--out"]).arg(&out).output().unwrap();
    assert_eq!(run.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&run.stderr).contains("letters, digits and underscores"));
    assert!(files_under(&out).is_empty());
}
