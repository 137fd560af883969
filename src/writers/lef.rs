//! LEF writer

use std::path::Path;

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::{Nm, Rect};

fn um(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(r.x0), um(r.y0)),
        LefPoint::new(um(r.x1), um(r.y1)),
    ))
}

fn pin_use(name: &str) -> Option<LefPinUse> {
    match name {
        "VDD" => Some(LefPinUse::Power),
        "VSS" => Some(LefPinUse::Ground),
        _ => None,
    }
}

/// Abstract of a cell: its size, its pins, and every other routing shape as an obstruction
pub fn library(cell: &Cell) -> LefLibrary {
    let bbox = cell.bbox();
    let mut mac = LefMacro::new(cell.name.clone());
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(um(0), um(0))),
        orient: Default::default(),
    });
    mac.origin = Some(LefPoint::new(um(-bbox.x0), um(-bbox.y0)));
    mac.size = Some((um(bbox.width()), um(bbox.height())));

    let mut names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
    names.dedup();
    for name in names {
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for p in cell.pins.iter().filter(|p| p.name == name) {
            let layer_name = p.layer.lef_name().unwrap_or("Metal1").to_string();
            match layers.iter_mut().find(|l| l.layer_name == layer_name) {
                Some(l) => l.geometries.push(rect(&p.rect)),
                None => layers.push(LefLayerGeometries {
                    layer_name,
                    geometries: vec![rect(&p.rect)],
                    ..Default::default()
                }),
            }
        }
        let mut pin = LefPin {
            name: name.to_string(),
            ports: vec![LefPort {
                class: None,
                layers,
            }],
            direction: Some(LefPinDirection::Inout),
            ..Default::default()
        };
        pin.use_ = pin_use(name);
        mac.pins.push(pin);
    }

    // Routing metal that is not a pin shape
    let mut obs: Vec<LefLayerGeometries> = Vec::new();
    for shape in cell.flat_shapes() {
        let Some(layer_name) = shape.layer.lef_name() else {
            continue;
        };
        if cell.pins.iter().any(|p| p.layer == shape.layer && p.rect == shape.rect) {
            continue;
        }
        match obs.iter_mut().find(|l| l.layer_name == layer_name) {
            Some(l) => l.geometries.push(rect(&shape.rect)),
            None => obs.push(LefLayerGeometries {
                layer_name: layer_name.to_string(),
                geometries: vec![rect(&shape.rect)],
                ..Default::default()
            }),
        }
    }
    mac.obs = obs;

    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(mac);
    lib
}

/// LEF text of the abstract.
/// lef21 0.2.0 ends the MACRO line with a semicolon, which LEF does not allow and which
/// its own reader refuses, so the line is written again without it.
pub fn text(cell: &Cell) -> std::result::Result<String, String> {
    let raw = library(cell).to_string().map_err(|e| format!("{e:?}"))?;
    let wrong = format!("MACRO {} ; ", cell.name);
    Ok(raw
        .lines()
        .map(|line| if line == wrong { format!("MACRO {}", cell.name) } else { line.to_string() })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n")
}

pub fn write(cell: &Cell, path: &Path) -> Result<()> {
    super::gds::refuse_off_grid(cell)?;
    let text = text(cell).map_err(|message| Error::Io {
        path: path.display().to_string(),
        message,
    })?;
    std::fs::write(path, text).map_err(|e| Error::Io {
        path: path.display().to_string(),
        message: e.to_string(),
    })
}
