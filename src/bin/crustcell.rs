use std::path::PathBuf;
use std::process::ExitCode;

use crustcell::cells;
use crustcell::write::write_cell;

const USAGE: &str = "\
usage: crustcell build [--out DIR] [CELL...]  write SPICE, GDS and LEF under DIR (default build)
       crustcell list                         print the cell names
       crustcell sizing                       print the 8T cell's sizes and modelled margins
";

fn usage_error(reason: Option<&str>) -> ExitCode {
    if let Some(reason) = reason {
        eprintln!("crustcell: {reason}");
    }
    eprint!("{USAGE}");
    ExitCode::from(2)
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(|s| s.as_str()) {
        Some("-h" | "--help") if args.len() == 1 => {
            print!("{USAGE}");
            ExitCode::SUCCESS
        }
        Some("list") if args.len() == 1 => {
            for cell in cells::all() {
                println!("{}", cell.name());
            }
            ExitCode::SUCCESS
        }
        Some("build") => build(&args[1..]),
        Some("sizing") if args.len() == 1 => {
            let report = crustcell::bitcell::DeviceTable::committed()
                .and_then(|t| crustcell::bitcell::size_cell(&t, &crustcell::bitcell::SizingInputs::design()));
            match report {
                Ok(report) => {
                    for line in report.lines() {
                        println!("{line}");
                    }
                    ExitCode::SUCCESS
                }
                Err(e) => {
                    eprintln!("crustcell: sizing: {e}");
                    ExitCode::FAILURE
                }
            }
        }
        _ => usage_error(None),
    }
}

fn build(args: &[String]) -> ExitCode {
    let mut out = PathBuf::from("build");
    let mut names = vec![];
    let mut i = 0;
    while i < args.len() {
        if args[i] == "--out" {
            match args.get(i + 1) {
                Some(dir) => out = PathBuf::from(dir),
                None => return usage_error(Some("--out needs a folder")),
            }
            i += 2;
        } else if args[i].starts_with('-') {
            return usage_error(Some(&format!("unknown option {}", args[i])));
        } else {
            names.push(args[i].clone());
            i += 1;
        }
    }

    // Build every cell before writing any, so that a refused cell leaves no file behind.
    let chosen = if names.is_empty() {
        cells::all()
    } else {
        let mut found = vec![];
        for name in &names {
            match cells::by_name(name) {
                Some(cell) => found.push(cell),
                None => {
                    eprintln!("crustcell: unknown cell {name}; `crustcell list` names them");
                    return ExitCode::FAILURE;
                }
            }
        }
        found
    };
    for cell in &chosen {
        if let Err(e) = cell.build() {
            eprintln!("crustcell: {}: {e}", cell.name());
            return ExitCode::FAILURE;
        }
    }
    for cell in &chosen {
        if let Err(e) = write_cell(&out, cell.as_ref()) {
            eprintln!("crustcell: {e}");
            return ExitCode::FAILURE;
        }
    }
    ExitCode::SUCCESS
}
