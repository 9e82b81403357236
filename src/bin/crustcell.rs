use std::path::PathBuf;
use std::process::ExitCode;

use crustcell::array::{Array, ArrayOptions};
use crustcell::bitcell::Bit8t;
use crustcell::cells;
use crustcell::Component;
use crustcell::write::write_cell;

const USAGE: &str = "\
usage: crustcell build [--out DIR] [CELL...]  write SPICE, GDS and LEF under DIR (default build)
       crustcell array ROWS COLS [--name NAME] [--out DIR]
                                              write an array of the 8T cell with dummies and guard
                                              ring (default name cc_arrayROWSxCOLS, DIR build)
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
        Some("array") => array(&args[1..]),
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

/// a size of one or more, in decimal digits
fn size(what: &str, text: &str) -> Result<usize, String> {
    if text.is_empty() || !text.bytes().all(|b| b.is_ascii_digit()) {
        return Err(format!("{what} {text:?} is not a whole number of one or more"));
    }
    match text.parse::<usize>() {
        Ok(0) => Err(format!("{what} 0: an array holds at least one")),
        Ok(n) => Ok(n),
        Err(_) => Err(format!("{what} {text} is too large")),
    }
}

fn array(args: &[String]) -> ExitCode {
    let mut out = PathBuf::from("build");
    let mut name = None;
    let mut sizes = vec![];
    let mut i = 0;
    while i < args.len() {
        match args[i].as_str() {
            flag @ ("--out" | "--name") => {
                let Some(value) = args.get(i + 1) else {
                    return usage_error(Some(&format!("{flag} needs a value")));
                };
                if flag == "--out" {
                    out = PathBuf::from(value);
                } else {
                    name = Some(value.clone());
                }
                i += 2;
            }
            // a negative size reads as an option, so it is refused as a size
            arg if arg.starts_with('-') && !arg[1..].starts_with(|c: char| c.is_ascii_digit()) => {
                return usage_error(Some(&format!("unknown option {arg}")));
            }
            arg => {
                sizes.push(arg.to_string());
                i += 1;
            }
        }
    }
    if sizes.len() != 2 {
        return usage_error(Some("array takes ROWS and COLS"));
    }
    let (rows, cols) = match (size("ROWS", &sizes[0]), size("COLS", &sizes[1])) {
        (Ok(rows), Ok(cols)) => (rows, cols),
        (Err(reason), _) | (_, Err(reason)) => {
            eprintln!("crustcell: array: {reason}");
            return ExitCode::from(2);
        }
    };
    let name = name.unwrap_or_else(|| format!("cc_array{rows}x{cols}"));
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        eprintln!("crustcell: array: the name {name:?} is not letters, digits and underscores");
        return ExitCode::from(2);
    }
    let array = match Array::new(&name, rows, cols, Bit8t::designed("cc_bit8t"), ArrayOptions::EDGED) {
        Ok(array) => array,
        Err(e) => {
            eprintln!("crustcell: array: {e}");
            return ExitCode::from(2);
        }
    };
    if let Err(e) = write_cell(&out, &array as &dyn Component) {
        eprintln!("crustcell: {e}");
        return ExitCode::FAILURE;
    }
    ExitCode::SUCCESS
}
