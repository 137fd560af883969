//! View writers

pub mod gds;
pub mod lef;
pub mod spice;

use std::path::Path;

use crate::cell::Cell;
use crate::error::{Error, Result};

/// Writes build/gds, build/lef and build/spice views of each cell under `out`, and a flat
/// GDS under build/flat for extraction
pub fn write_views(cells: &[Cell], out: &Path) -> Result<()> {
    for dir in ["gds", "flat", "lef", "spice"] {
        let path = out.join(dir);
        std::fs::create_dir_all(&path).map_err(|e| Error::Io {
            path: path.display().to_string(),
            message: e.to_string(),
        })?;
    }
    for cell in cells {
        gds::write(cell, &out.join("gds").join(format!("{}.gds", cell.name)))?;
        gds::write_flat(cell, &out.join("flat").join(format!("{}.gds", cell.name)))?;
        lef::write(cell, &out.join("lef").join(format!("{}.lef", cell.name)))?;
        spice::write(cell, &out.join("spice").join(format!("{}.spice", cell.name)))?;
    }
    Ok(())
}

/// Writes a block's views: its top cell alone under top/, for make to merge with the files of its
/// subcells, and its flat GDS, LEF and SPICE as for any cell
pub fn write_block(cell: &Cell, out: &Path) -> Result<()> {
    for dir in ["top", "flat", "lef", "spice"] {
        let path = out.join(dir);
        std::fs::create_dir_all(&path).map_err(|e| Error::Io {
            path: path.display().to_string(),
            message: e.to_string(),
        })?;
    }
    gds::write_top(cell, &out.join("top").join(format!("{}.gds", cell.name)))?;
    gds::write_flat(cell, &out.join("flat").join(format!("{}.gds", cell.name)))?;
    lef::write(cell, &out.join("lef").join(format!("{}.lef", cell.name)))?;
    spice::write(cell, &out.join("spice").join(format!("{}.spice", cell.name)))
}
