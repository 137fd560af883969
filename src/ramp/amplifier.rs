//! Ramp amplifier

use crate::cell::Cell;
use crate::error::Result;
use crate::primitives::guard_ring::RingedMos;
use crate::primitives::mim_cap::MimCap;
use crate::primitives::mirror::Mirror;
use crate::primitives::mos::Mos;
use crate::primitives::pair::Pair;
use crate::primitives::resistor::Resistor;
use crate::route::Side;
use crate::tech::Tech;

use super::RowBlock;

pub const NAME: &str = "amplifier";
pub const PORTS: [&str; 8] = ["INP", "INN", "OUT", "IBIAS", "PD", "PDB", "VDD", "VSS"];

/// Two-stage Miller OTA: PMOS common-centroid input pair, NMOS mirror load, NMOS common-source
/// second stage, and a cap_cmim Miller capacitor behind an rppd zero-nulling resistor.
/// IBIAS is the gate and drain of the PMOS bias diode, which the bias cell pulls 10 uA from.
pub fn build(tech: &Tech) -> Result<Cell> {
    let mut row = RowBlock::new(NAME);

    // Power-down pull-up of the PMOS gates
    let pull_up = Mos::new(tech, "sg13_hv_pmos", 1.0, 0.5, 2)?;
    row.add(RingedMos::build(tech, &pull_up)?.cell, &[("D", "IBIAS"), ("G", "PDB"), ("S", "VDD"), ("B", "VDD")])?;

    // Bias diode, tail source (3 units) and second-stage source (13 units)
    let sources = Mirror::new(tech, "sg13_hv_pmos", 2.0, 1.0, 1, &[3, 13])?;
    row.add(
        sources.build(tech)?.cell,
        &[("IN", "IBIAS"), ("OUT1", "TAIL"), ("OUT2", "OUT"), ("S", "VDD"), ("B", "VDD")],
    )?;

    // Mirror load
    let load = Mirror::new(tech, "sg13_hv_nmos", 9.0, 6.0, 2, &[2])?;
    row.add(load.build(tech)?.cell, &[("IN", "D1"), ("OUT1", "X"), ("S", "VSS"), ("B", "VSS")])?;

    // Input pair; its n-well is tied to the tail by the pair's own ring
    let pair = Pair::new(tech, "sg13_hv_pmos", 18.75, 1.5, 4, "cc")?;
    row.add(
        pair.build(tech)?.cell,
        &[("DA", "D1"), ("DB", "X"), ("GA", "INN"), ("GB", "INP"), ("S", "TAIL"), ("B", "TAIL")],
    )?;

    // Power-down pull-down of the first stage's output
    let pull_down = Mos::new(tech, "sg13_hv_nmos", 1.0, 0.5, 2)?;
    row.add(RingedMos::build(tech, &pull_down)?.cell, &[("D", "X"), ("G", "PD"), ("S", "VSS"), ("B", "VSS")])?;

    // Second stage
    let second = Mos::new(tech, "sg13_hv_nmos", 26.0, 0.5, 4)?;
    row.add(RingedMos::build(tech, &second)?.cell, &[("D", "OUT"), ("G", "X"), ("S", "VSS"), ("B", "VSS")])?;

    // Zero-nulling resistor and Miller capacitor
    let nulling = Resistor::new(tech, 1.0, 11.0, 4)?;
    row.add(nulling.build(tech)?.cell, &[("A", "X"), ("B", "XR"), ("SUB", "VSS")])?;
    let miller = MimCap::new(tech, 30.0, 30.0)?;
    row.add(miller.build(tech)?.cell, &[("TOP", "XR"), ("BOT", "OUT")])?;

    // The inputs and OUT face the switches and the array at the right, the bias and logic at the left
    let sides = PORTS.map(|port| match port {
        "INP" | "INN" | "OUT" => (port, Side::Right),
        "VDD" | "VSS" => (port, Side::Both),
        _ => (port, Side::Left),
    });
    row.finish(tech, &["VDD", "TAIL", "VSS"], &sides)
}
