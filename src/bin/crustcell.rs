//! `crustcell build [--out DIR] [CELL...]` writes DIR/spice, DIR/gds and DIR/lef (DIR defaults to
//! build); with no CELL it builds every cell. `crustcell list` prints the cell names.
//! `crustcell sizing` prints the 8T cell's sizes and the margins the sizing routine designed to.

use std::path::PathBuf;
use std::process::ExitCode;

use crustcell::cells;
use crustcell::write::write_cell;

const USAGE: &str = "usage: crustcell build [--out DIR] [CELL...] | crustcell list | crustcell sizing";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(|s| s.as_str()) {
        Some("list") if args.len() == 1 => {
            for c in cells::all() {
                println!("{}", c.name());
            }
            ExitCode::SUCCESS
        }
        Some("build") => build(&args[1..]),
        Some("sizing") if args.len() == 1 => {
            let report = crustcell::bitcell::DeviceTable::committed()
                .and_then(|t| crustcell::bitcell::size_cell(&t, &crustcell::bitcell::SizingInputs::design()));
            match report {
                Ok(r) => {
                    for l in r.lines() {
                        println!("{l}");
                    }
                    ExitCode::SUCCESS
                }
                Err(e) => {
                    eprintln!("crustcell: sizing: {e}");
                    ExitCode::FAILURE
                }
            }
        }
        _ => {
            eprintln!("{USAGE}");
            ExitCode::from(2)
        }
    }
}

fn build(args: &[String]) -> ExitCode {
    let mut out = PathBuf::from("build");
    let mut names = vec![];
    let mut i = 0;
    while i < args.len() {
        if args[i] == "--out" {
            match args.get(i + 1) {
                Some(d) => out = PathBuf::from(d),
                None => {
                    eprintln!("crustcell: --out needs a folder");
                    return ExitCode::from(2);
                }
            }
            i += 2;
        } else if args[i].starts_with('-') {
            eprintln!("crustcell: unknown option {}; {USAGE}", args[i]);
            return ExitCode::from(2);
        } else {
            names.push(args[i].clone());
            i += 1;
        }
    }
    // Every name is resolved and every cell built in memory before the first file is written.
    let chosen = if names.is_empty() {
        cells::all()
    } else {
        let mut v = vec![];
        for n in &names {
            match cells::by_name(n) {
                Some(c) => v.push(c),
                None => {
                    eprintln!("crustcell: unknown cell {n}; `crustcell list` names them");
                    return ExitCode::FAILURE;
                }
            }
        }
        v
    };
    for c in &chosen {
        if let Err(e) = c.build() {
            eprintln!("crustcell: {}: {e}", c.name());
            return ExitCode::FAILURE;
        }
    }
    for c in &chosen {
        if let Err(e) = write_cell(&out, c.as_ref()) {
            eprintln!("crustcell: {e}");
            return ExitCode::FAILURE;
        }
    }
    ExitCode::SUCCESS
}
