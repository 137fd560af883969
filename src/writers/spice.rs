//! SPICE writer

use std::fmt::Write as _;
use std::path::Path;

use crate::cell::{Cell, Element};
use crate::error::{Error, Result};

/// Writes the subcircuits of the cell's hierarchy, children first.
/// Cells without elements (rings, routing) have nothing to compare and are left out.
pub fn netlist(cell: &Cell) -> String {
    let mut out = format!("* {}\n", cell.name);
    for c in cell.netlist_hierarchy() {
        if c.netlist.elements.is_empty() {
            continue;
        }
        write_subcircuit(&mut out, c);
    }
    out
}

pub fn write(cell: &Cell, path: &Path) -> Result<()> {
    std::fs::write(path, netlist(cell)).map_err(|e| Error::Io {
        path: path.display().to_string(),
        message: e.to_string(),
    })
}

fn write_subcircuit(out: &mut String, cell: &Cell) {
    let _ = writeln!(out, "\n.subckt {} {}", cell.name, cell.netlist.ports.join(" "));
    for element in &cell.netlist.elements {
        match element {
            Element::Device {
                name,
                model,
                nodes,
                params,
            } => {
                let params: Vec<String> = params.iter().map(|(k, v)| format!("{k}={v}")).collect();
                let _ = writeln!(out, "X{} {} {} {}", name, nodes.join(" "), model, params.join(" "));
            }
            Element::Subcell { name, cell, nodes } => {
                let _ = writeln!(out, "X{} {} {}", name, nodes.join(" "), cell);
            }
        }
    }
    let _ = writeln!(out, ".ends {}", cell.name);
}
