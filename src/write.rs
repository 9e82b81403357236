use std::fs;
use std::io;
use std::path::{Path, PathBuf};

use crate::component::Component;

pub fn view_paths(out: &Path, name: &str) -> [PathBuf; 3] {
    [
        out.join("spice").join(format!("{name}.spice")),
        out.join("gds").join(format!("{name}.gds")),
        out.join("lef").join(format!("{name}.lef")),
    ]
}

pub fn write_cell(out: &Path, cell: &dyn Component) -> Result<[PathBuf; 3], String> {
    let name = cell.name();
    let view = cell.build().map_err(|e| format!("{name}: {e}"))?;
    let paths = view_paths(out, &name);
    let bodies: [Vec<u8>; 3] = [view.spice(cell.source()).into_bytes(), view.gds_bytes(), view.lef(cell.source()).into_bytes()];

    // write to temporary names
    let mut temps = vec![];
    for (path, body) in paths.iter().zip(bodies.iter()) {
        let dir = path.parent().expect("view paths have a folder");
        fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
        let temp = path.with_extension("tmp-crustcell");
        if let Err(e) = write_file(&temp, body) {
            for written in &temps {
                let _ = fs::remove_file(written);
            }
            let _ = fs::remove_file(&temp);
            return Err(format!("{}: {e}", temp.display()));
        }
        temps.push(temp);
    }
    for (temp, path) in temps.iter().zip(paths.iter()) {
        fs::rename(temp, path).map_err(|e| format!("{}: {e}", path.display()))?;
    }
    Ok(paths)
}

fn write_file(path: &Path, body: &[u8]) -> io::Result<()> {
    fs::write(path, body)
}
