// ============================================================================
// views/mod.rs             writers of the cell views
// ============================================================================

pub mod gds;
pub mod lef;
pub mod spice;

use std::path::{Path, PathBuf};

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::kit::Kit;

// Renders every view before the first file is opened, so a cell that fails
// to render leaves nothing behind.
pub fn write_all(kit: &Kit, cell: &Cell, folder: &Path) -> Result<Vec<PathBuf>> {
    let views = [
        ("spice", spice::render(cell).into_bytes()),
        ("gds", gds::render(kit, cell)?),
        ("lef", lef::render(cell)?.into_bytes()),
    ];
    std::fs::create_dir_all(folder).map_err(|source| Error::Io { path: folder.to_path_buf(), source })?;
    let mut written = Vec::new();
    for (extension, bytes) in views {
        let path = folder.join(format!("{}.{extension}", cell.name));
        std::fs::write(&path, bytes).map_err(|source| Error::Io { path: path.clone(), source })?;
        written.push(path);
    }
    Ok(written)
}
