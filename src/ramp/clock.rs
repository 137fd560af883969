//! Clock generator

use std::collections::BTreeMap;
use std::rc::Rc;

use crate::cell::{Cell, Element, Netlist};
use crate::error::{Error, Result};
use crate::logic::{self, Gate, Library, Placed};
use crate::tech::Tech;

pub const NAME: &str = "clock_generator";
pub const PORTS: [&str; 16] = [
    "CLK", "RST", "PD", "P1", "P1B", "P1E", "P1EB", "P2", "P2B", "P2E", "P2EB", "RSTI", "RSTIB", "PDB", "VDD", "VSS",
];

/// The gates in placement order, each with its ports' nets
fn gates(library: &Library) -> Vec<(&Gate, Vec<&str>)> {
    let (inv, drive, delay, nand, nor, flop) = (
        &library.inv_x1,
        &library.inv_x2,
        &library.inv_delay,
        &library.nand2,
        &library.nor2,
        &library.dff_set,
    );
    vec![
        // Clock, gated by PD at the first gate, so that nothing switches in power-down and the clock reads low
        (inv, vec!["PD", "PDB"]),
        (nand, vec!["CLK", "PDB", "CKIN"]),
        (inv, vec!["CKIN", "CKI"]),
        // Internal reset: set at once by RST or PD, released on the falling edge of the clock
        (nor, vec!["RST", "PD", "SETN"]),
        (inv, vec!["SETN", "SET"]),
        (flop, vec!["SET", "CKI", "SET", "Q"]),
        (drive, vec!["Q", "RSTIB"]),
        (drive, vec!["RSTIB", "RSTI"]),
        // Integrate request, held low in reset
        (nor, vec!["CKIN", "RSTI", "X"]),
        (inv, vec!["X", "XN"]),
        // Sample phase: each side waits for the other's last output, delayed, to fall
        (nor, vec!["X", "F2", "N1"]),
        (drive, vec!["N1", "P1EB"]),
        (drive, vec!["P1EB", "P1E"]),
        (delay, vec!["P1E", "C1"]),
        (delay, vec!["C1", "D1"]),
        (drive, vec!["D1", "P1B"]),
        (drive, vec!["P1B", "P1"]),
        (delay, vec!["P1", "E1"]),
        (delay, vec!["E1", "F1"]),
        // Integrate phase
        (nor, vec!["XN", "F1", "N2"]),
        (drive, vec!["N2", "P2EB"]),
        (drive, vec!["P2EB", "P2E"]),
        (delay, vec!["P2E", "C2"]),
        (delay, vec!["C2", "D2"]),
        (drive, vec!["D2", "P2B"]),
        (drive, vec!["P2B", "P2"]),
        (delay, vec!["P2", "E2"]),
        (delay, vec!["E2", "F2"]),
    ]
}

/// The gates drawn in one row, and a netlist of gate instances
pub fn build(tech: &Tech) -> Result<Cell> {
    let library = Library::new(tech)?;
    let list = gates(&library);
    let names: Vec<String> = (0..list.len()).map(|i| format!("g{}_", i + 1)).collect();
    let mut placed = Vec::new();
    let mut elements = Vec::new();
    for (index, (gate, nets)) in list.iter().enumerate() {
        let mut map = BTreeMap::new();
        let signals: Vec<&String> = gate.ports.iter().filter(|p| *p != "VDD" && *p != "VSS").collect();
        if signals.len() != nets.len() {
            return Err(Error::Layout {
                cell: NAME.to_string(),
                message: format!("gate {} of {} has {} signal ports, given {} nets", index + 1, gate.name, signals.len(), nets.len()),
            });
        }
        for (port, net) in signals.iter().zip(nets) {
            map.insert(port.to_string(), net.to_string());
        }
        map.insert("VDD".to_string(), "VDD".to_string());
        map.insert("VSS".to_string(), "VSS".to_string());
        elements.push(Element::Subcell {
            name: format!("{}", index + 1),
            cell: gate.name.clone(),
            nodes: gate.ports.iter().map(|p| map[p].clone()).collect(),
        });
        placed.push(Placed {
            gate,
            instance: &names[index],
            nets: map,
        });
    }
    let mut cell = logic::draw(tech, NAME, &placed, &PORTS)?;
    cell.netlist = Netlist {
        ports: PORTS.iter().map(|s| s.to_string()).collect(),
        elements,
    };
    for gate in library.gates() {
        if list.iter().any(|(g, _)| g.name == gate.name) {
            cell.netlist_cells.push(Rc::new(gate.build(tech)?));
        }
    }
    Ok(cell)
}
