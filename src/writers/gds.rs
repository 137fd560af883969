//! GDS writer

use std::path::Path;

use chrono::NaiveDateTime;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::Rect;

/// Builds the library of one cell with every subcell it places.
/// Pins and labels go into the top cell only, so extraction sees each port once.
pub fn library(cell: &Cell) -> GdsLibrary {
    let mut lib = GdsLibrary::new(cell.name.clone());
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.dates = fixed_dates();
    for c in cell.hierarchy() {
        lib.structs.push(structure(c, c.name == cell.name));
    }
    lib
}

/// Refuses a cell with any shape, pin or placement off the kit's grid, so that no primitive can
/// write one whatever its parameters; labels are placed on the grid by `Pin::label_point`
pub fn refuse_off_grid(cell: &Cell) -> Result<()> {
    match cell.off_grid() {
        Some(what) => Err(Error::Layout {
            cell: cell.name.clone(),
            message: format!("{what} is off the {} nm grid", crate::geometry::GRID),
        }),
        None => Ok(()),
    }
}

pub fn write(cell: &Cell, path: &Path) -> Result<()> {
    refuse_off_grid(cell)?;
    library(cell).save(path).map_err(|e| Error::Io {
        path: path.display().to_string(),
        message: format!("{e:?}"),
    })
}

/// Writes the top cell alone, with references to subcells that other files define; make merges
/// them into one library
pub fn write_top(cell: &Cell, path: &Path) -> Result<()> {
    refuse_off_grid(cell)?;
    let mut lib = GdsLibrary::new(cell.name.clone());
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.dates = fixed_dates();
    lib.structs.push(structure(cell, true));
    lib.save(path).map_err(|e| Error::Io {
        path: path.display().to_string(),
        message: format!("{e:?}"),
    })
}

/// Writes the cell with every subcell's shapes copied into it, for extraction.
/// The shapes keep the generator's order, so a rebuilt file is identical.
pub fn write_flat(cell: &Cell, path: &Path) -> Result<()> {
    let mut flat = Cell::new(cell.name.clone());
    flat.shapes = cell.flat_shapes();
    flat.pins = cell.pins.clone();
    flat.netlist = cell.netlist.clone();
    write(&flat, path)
}

// Fixed time stamps keep rebuilt files identical
fn fixed_dates() -> GdsDateTimes {
    let epoch = NaiveDateTime::default();
    GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    }
}

fn boundary(layer: (i16, i16), r: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

fn structure(cell: &Cell, top: bool) -> GdsStruct {
    let mut s = GdsStruct::new(cell.name.clone());
    s.dates = fixed_dates();
    for shape in &cell.shapes {
        s.elems.push(boundary(shape.layer.gds(), &shape.rect));
    }
    for inst in &cell.instances {
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: inst.cell.name.clone(),
            xy: GdsPoint::new(inst.dx as i32, inst.dy as i32),
            ..Default::default()
        }));
    }
    if top {
        for pin in &cell.pins {
            if let Some(purpose) = pin.layer.pin_gds() {
                s.elems.push(boundary(purpose, &pin.rect));
            }
            if let Some((layer, texttype)) = pin.layer.text_gds() {
                let (cx, cy) = pin.label_point();
                s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                    string: pin.name.clone(),
                    layer,
                    texttype,
                    xy: GdsPoint::new(cx as i32, cy as i32),
                    ..Default::default()
                }));
            }
        }
    }
    s
}
