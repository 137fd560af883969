//! Ramp bias

use crate::cell::Cell;
use crate::error::Result;
use crate::primitives::guard_ring::RingedMos;
use crate::primitives::mirror::Mirror;
use crate::primitives::mos::Mos;
use crate::primitives::resistor::Resistor;
use crate::route::Side;
use crate::tech::Tech;

use super::RowBlock;

pub const NAME: &str = "bias";
pub const PORTS: [&str; 5] = ["IBIAS", "PD", "PDB", "VDD", "VSS"];

/// Beta multiplier with an rppd source resistor: N1 (diode) against N2 of four times its width,
/// a 1:1 PMOS mirror on top, and a start-up branch that pulls VP down while the core is off.
/// IBIAS sinks twice the core current.
pub fn build(tech: &Tech) -> Result<Cell> {
    let mut row = RowBlock::new(NAME);
    let ringed = |device: &str, w: f64, l: f64, fingers: u32| -> Result<Cell> {
        Ok(RingedMos::build(tech, &Mos::new(tech, device, w, l, fingers)?)?.cell)
    };

    // Power-down pull-up of VP
    row.add(ringed("sg13_hv_pmos", 1.0, 0.5, 2)?, &[("D", "VP"), ("G", "PDB"), ("S", "VDD"), ("B", "VDD")])?;

    // PMOS mirror: P2 (diode on VP) drives P1 onto VN
    let top = Mirror::new(tech, "sg13_hv_pmos", 2.0, 2.0, 1, &[1])?;
    row.add(top.build(tech)?.cell, &[("IN", "VP"), ("OUT1", "VN"), ("S", "VDD"), ("B", "VDD")])?;

    // Weak start-up pull-up, on while PD is low
    row.add(ringed("sg13_hv_pmos", 0.3, 20.0, 1)?, &[("D", "SX"), ("G", "PD"), ("S", "VDD"), ("B", "VDD")])?;

    // NMOS mirror: N1 (diode on VN), the IBIAS sink and the start-up sense
    let bottom = Mirror::new(tech, "sg13_hv_nmos", 4.0, 2.0, 1, &[2, 1])?;
    row.add(
        bottom.build(tech)?.cell,
        &[("IN", "VN"), ("OUT1", "IBIAS"), ("OUT2", "SX"), ("S", "VSS"), ("B", "VSS")],
    )?;

    // N2 and its source resistor
    row.add(ringed("sg13_hv_nmos", 32.0, 2.0, 8)?, &[("D", "VP"), ("G", "VN"), ("S", "RS"), ("B", "VSS")])?;
    let resistor = Resistor::new(tech, 0.5, 9.0, 4)?;
    row.add(resistor.build(tech)?.cell, &[("A", "RS"), ("B", "VSS"), ("SUB", "VSS")])?;

    // Start-up pull-down of VP, enabled by PDB so that it never fights the pull-up while PD and
    // PDB are both low, then the power-down pull-downs of VN and SX
    row.add(ringed("sg13_hv_nmos", 1.0, 0.5, 2)?, &[("D", "VP"), ("G", "SX"), ("S", "SN"), ("B", "VSS")])?;
    row.add(ringed("sg13_hv_nmos", 1.0, 0.5, 2)?, &[("D", "SN"), ("G", "PDB"), ("S", "VSS"), ("B", "VSS")])?;
    row.add(ringed("sg13_hv_nmos", 1.0, 0.5, 2)?, &[("D", "VN"), ("G", "PD"), ("S", "VSS"), ("B", "VSS")])?;
    row.add(ringed("sg13_hv_nmos", 1.0, 0.5, 2)?, &[("D", "SX"), ("G", "PD"), ("S", "VSS"), ("B", "VSS")])?;

    // Every port faces the amplifier at the right; the supplies run through to both ends
    let sides = PORTS.map(|port| match port {
        "VDD" | "VSS" => (port, Side::Both),
        _ => (port, Side::Right),
    });
    row.finish(tech, &["VDD", "VSS"], &sides)
}
