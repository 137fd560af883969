//! Cells of the ramp generator

pub mod amplifier;
pub mod bias;
pub mod block;
pub mod clock;

use std::collections::BTreeMap;
use std::rc::Rc;

use crate::cell::{Cell, Element, Netlist};
use crate::error::{Error, Result};
use crate::geometry::Nm;
use crate::gallery;
use crate::logic::Library;
use crate::primitives::cap_array::CapArray;
use crate::route::{Router, Side};
use crate::tech::Tech;

/// Every cell of the ramp that the generator writes: the amplifier, its bias, the 3.3 V gates, the
/// clock generator, the reset switch, the clamp and, last, the block that places them
pub fn cells(tech: &Tech) -> Result<Vec<Cell>> {
    let mut out = vec![amplifier::build(tech)?, bias::build(tech)?];
    for gate in Library::new(tech)?.gates() {
        out.push(gate.build(tech)?);
    }
    out.push(clock::build(tech)?);
    out.push(block::reset_switch(tech)?.build(tech)?);
    out.push(block::clamp_cell(tech)?);
    let parts = block::Parts {
        amplifier: out[0].clone(),
        bias: out[1].clone(),
        clock: out[out.len() - 3].clone(),
        array: CapArray::ramp(tech)?.build(tech)?,
        switch: gallery::minimum_gate(tech)?.build(tech)?,
        reset: out[out.len() - 2].clone(),
        clamp: out[out.len() - 1].clone(),
    };
    out.push(block::build(tech, &parts)?);
    Ok(out)
}

/// The subcircuit line of a placed cell, its nodes in the cell's own port order
pub fn subcell_line(parent: &str, name: &str, sub: &Cell, nets: &[(&str, &str)]) -> Result<Element> {
    let lookup: BTreeMap<&str, &str> = nets.iter().copied().collect();
    let nodes = sub
        .netlist
        .ports
        .iter()
        .map(|port| {
            lookup.get(port.as_str()).map(|net| net.to_string()).ok_or_else(|| Error::Layout {
                cell: parent.to_string(),
                message: format!("port {port} of {} has no net", sub.name),
            })
        })
        .collect::<Result<Vec<String>>>()?;
    Ok(Element::Subcell {
        name: name.to_string(),
        cell: sub.name.clone(),
        nodes,
    })
}

/// Space between neighbouring subcells of a row; it clears every well, implant and oxide rule
pub const GAP: Nm = 2000;
/// Space between a row and the nearest track of a channel
const CHANNEL_GAP: Nm = 1500;

/// Subcells in one row, bottoms aligned, with a routing channel below and one above
pub struct RowBlock {
    cell: Cell,
    next_x: Nm,
    connections: Vec<Vec<(String, String)>>,
}

impl RowBlock {
    pub fn new(name: &str) -> RowBlock {
        RowBlock {
            cell: Cell::new(name),
            next_x: 0,
            connections: Vec::new(),
        }
    }

    /// Places a subcell right of the last one; `nets` maps each of its ports to a net
    pub fn add(&mut self, sub: Cell, nets: &[(&str, &str)]) -> Result<()> {
        for port in &sub.netlist.ports {
            if !nets.iter().any(|(p, _)| p == port) {
                return Err(Error::Layout {
                    cell: self.cell.name.clone(),
                    message: format!("port {port} of {} has no net", sub.name),
                });
            }
        }
        if let Some((port, _)) = nets.iter().find(|(p, _)| !sub.netlist.ports.iter().any(|q| q == p)) {
            return Err(Error::Layout {
                cell: self.cell.name.clone(),
                message: format!("{} has no port {port}", sub.name),
            });
        }
        let b = sub.bbox();
        let (dx, dy) = (self.next_x - b.x0, -b.y0);
        self.next_x += b.width() + GAP;
        self.cell.place(Rc::new(sub), dx, dy);
        self.connections
            .push(nets.iter().map(|(p, n)| (p.to_string(), n.to_string())).collect());
        Ok(())
    }

    /// Routes every connection; nets in `lower` run below the row and all others above.
    /// Each port's track runs out to the side given, where its pin is; the netlist keeps the order given.
    pub fn finish(mut self, tech: &Tech, lower: &[&str], ports: &[(&str, Side)]) -> Result<Cell> {
        let name = self.cell.name.clone();
        let row = self.cell.bbox();

        // Every net that some pin joins, in first-seen order
        let mut upper: Vec<String> = Vec::new();
        for nets in &self.connections {
            for (_, net) in nets {
                if !lower.contains(&net.as_str()) && !upper.contains(net) {
                    upper.push(net.clone());
                }
            }
        }
        let upper_refs: Vec<&str> = upper.iter().map(|s| s.as_str()).collect();
        let mut tracks = Router::band(&upper_refs, row.y1 + CHANNEL_GAP);
        let lower_y0 = row.y0 - CHANNEL_GAP - Router::height(lower.len());
        tracks.extend(Router::band(lower, lower_y0));
        let mut router = Router::new(&name, &tracks)?;

        for (index, nets) in self.connections.iter().enumerate() {
            for (pin, net) in nets {
                router.connect(index, pin, net);
            }
        }
        router.route(tech, &mut self.cell)?;
        router.finish(&mut self.cell, ports, row.x0 - GAP, row.x1 + GAP)?;

        // The netlist: one subcircuit line a subcell, its nodes in its own port order
        let mut elements = Vec::new();
        for (index, nets) in self.connections.iter().enumerate() {
            let pairs: Vec<(&str, &str)> = nets.iter().map(|(p, n)| (p.as_str(), n.as_str())).collect();
            elements.push(subcell_line(&name, &format!("{}", index + 1), &self.cell.instances[index].cell, &pairs)?);
        }
        self.cell.netlist = Netlist {
            ports: ports.iter().map(|(port, _)| port.to_string()).collect(),
            elements,
        };
        self.cell.normalise();
        Ok(self.cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::guard_ring::RingedMos;
    use crate::primitives::mos::Mos;

    fn device(tech: &Tech) -> Cell {
        RingedMos::build(tech, &Mos::new(tech, "sg13_hv_nmos", 1.0, 0.5, 2).unwrap()).unwrap().cell
    }

    #[test]
    fn every_port_of_a_subcell_needs_a_net() {
        let tech = Tech::load("ihp-sg13g2").unwrap();
        let mut row = RowBlock::new("test_row");
        assert!(row.add(device(&tech), &[("D", "A"), ("G", "B"), ("S", "VSS")]).is_err());
        assert!(row.add(device(&tech), &[("D", "A"), ("G", "B"), ("S", "VSS"), ("B", "VSS"), ("Q", "C")]).is_err());
    }

    #[test]
    fn a_row_is_routed_and_its_netlist_follows_the_ports() {
        let tech = Tech::load("ihp-sg13g2").unwrap();
        let mut row = RowBlock::new("test_row");
        row.add(device(&tech), &[("D", "OUT"), ("G", "IN"), ("S", "VSS"), ("B", "VSS")]).unwrap();
        row.add(device(&tech), &[("D", "VDD"), ("G", "OUT"), ("S", "VSS"), ("B", "VSS")]).unwrap();
        let ports = [("IN", Side::Left), ("OUT", Side::Right), ("VDD", Side::Left), ("VSS", Side::Both)];
        let cell = row.finish(&tech, &["VSS"], &ports).unwrap();
        assert_eq!(cell.netlist.ports, vec!["IN", "OUT", "VDD", "VSS"]);
        assert_eq!(cell.netlist.elements.len(), 2);
        assert_eq!(cell.pins.len(), 5);
        let (b, origin) = (cell.bbox(), (0, 0));
        assert_eq!((b.x0, b.y0), origin);

        // a port that no pin joins fails
        let mut row = RowBlock::new("test_row");
        row.add(device(&tech), &[("D", "OUT"), ("G", "IN"), ("S", "VSS"), ("B", "VSS")]).unwrap();
        assert!(row.finish(&tech, &["VSS"], &ports).is_err());
    }
}
