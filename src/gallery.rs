//! Primitive gallery

use crate::cell::Cell;
use crate::error::Result;
use crate::primitives::cap_array::CapArray;
use crate::primitives::guard_ring::RingedMos;
use crate::primitives::mim_cap::MimCap;
use crate::primitives::mirror::Mirror;
use crate::primitives::mos::Mos;
use crate::primitives::pair::Pair;
use crate::primitives::resistor::Resistor;
use crate::primitives::transmission_gate::TransmissionGate;
use crate::tech::Tech;

/// Devices of the gallery: for each type a minimum single finger, a multi-finger and a long channel
pub const DEVICES: [(&str, f64, f64, u32); 6] = [
    ("sg13_hv_nmos", 0.3, 0.45, 1),
    ("sg13_hv_nmos", 4.0, 0.45, 4),
    ("sg13_hv_nmos", 1.0, 5.0, 1),
    ("sg13_hv_pmos", 0.3, 0.40, 1),
    ("sg13_hv_pmos", 4.0, 0.40, 4),
    ("sg13_hv_pmos", 1.0, 5.0, 1),
];

/// Devices whose width or length is an odd multiple of the 5 nm grid, where halving a side in
/// whole nanometres lands between grid points; signoff's DRC then guards every centred shape
pub const ODD_DEVICES: [(&str, f64, f64, u32); 2] = [("sg13_hv_nmos", 1.005, 0.455, 1), ("sg13_hv_pmos", 1.275, 0.405, 3)];

/// The minimum transmission gate, which the ramp uses for its matched top-plate switches
pub fn minimum_gate(tech: &Tech) -> Result<TransmissionGate> {
    TransmissionGate::new(tech, 0.3, 0.45, 0.3, 0.45)
}

/// Transmission gates with unequal widths, as NMOS W and L then PMOS W and L, in both orders.
/// Their straps lie at different heights, so the A and B routes jog between the rings.
pub const UNEQUAL_GATES: [(f64, f64, f64, f64); 2] = [(0.6, 0.45, 1.5, 0.45), (1.5, 0.45, 0.6, 0.45)];

/// A transmission gate at widths and lengths that are odd multiples of 5 nm
pub const ODD_GATE: (f64, f64, f64, f64) = (0.425, 0.455, 1.005, 0.405);

/// Capacitor arrays: the ramp's own, a single Cs unit in a 3 x 3 field, and a Cs pair between dummies
pub fn arrays(tech: &Tech) -> Result<Vec<CapArray>> {
    Ok(vec![
        CapArray::ramp(tech)?,
        CapArray::new(tech, 3.0, 3, 3, 1, 1)?,
        CapArray::new(tech, 3.0, 7, 8, 4, 2)?,
    ])
}

/// Mirrors at sizes that the amplifier does not use: an NMOS 1:2, a PMOS with outputs of 1 and 2
/// times IN, and an NMOS 1:3 whose W and L are odd multiples of 5 nm
pub fn mirrors(tech: &Tech) -> Result<Vec<Mirror>> {
    Ok(vec![
        Mirror::new(tech, "sg13_hv_nmos", 1.0, 1.0, 1, &[2])?,
        Mirror::new(tech, "sg13_hv_pmos", 2.0, 0.5, 2, &[2, 4])?,
        Mirror::new(tech, "sg13_hv_nmos", 1.005, 0.455, 1, &[3])?,
    ])
}

/// Pairs at two sizes; each pattern is drawn at both sizes and with both devices. The last is at
/// a W and L that are odd multiples of 5 nm.
pub fn pairs(tech: &Tech) -> Result<Vec<Pair>> {
    Ok(vec![
        Pair::new(tech, "sg13_hv_nmos", 1.0, 0.5, 2, "abba")?,
        Pair::new(tech, "sg13_hv_pmos", 2.0, 2.0, 4, "abba")?,
        Pair::new(tech, "sg13_hv_nmos", 2.0, 2.0, 4, "cc")?,
        Pair::new(tech, "sg13_hv_pmos", 1.0, 0.5, 2, "cc")?,
        Pair::new(tech, "sg13_hv_pmos", 0.425, 1.005, 2, "abba")?,
    ])
}

/// Resistors as w, l and segments: the narrowest body in two segments, and a wider one in five
pub const RESISTORS: [(f64, f64, u32); 2] = [(0.5, 5.0, 2), (1.0, 10.0, 5)];

/// A resistor whose width and length are odd multiples of 5 nm
pub const ODD_RESISTOR: (f64, f64, u32) = (0.505, 5.005, 2);

/// MIM capacitors as w and l
pub const CAPACITORS: [(f64, f64); 2] = [(10.0, 10.0), (20.0, 30.0)];

/// MIM capacitors with a side that is an odd multiple of 5 nm: one side only, and both sides at
/// the size of a random draw whose DRC found the top plate's island off the grid
pub const ODD_CAPACITORS: [(f64, f64); 2] = [(10.0, 10.005), (9.355, 28.525)];

/// Every gallery cell, built in memory; nothing is written here
pub fn cells(tech: &Tech) -> Result<Vec<Cell>> {
    let mut out = Vec::new();
    for (device, w, l, fingers) in DEVICES.into_iter().chain(ODD_DEVICES) {
        let mos = Mos::new(tech, device, w, l, fingers)?;
        out.push(RingedMos::build(tech, &mos)?.cell);
    }
    out.push(minimum_gate(tech)?.build(tech)?);
    for (nmos_w, nmos_l, pmos_w, pmos_l) in UNEQUAL_GATES.into_iter().chain([ODD_GATE]) {
        out.push(TransmissionGate::new(tech, nmos_w, nmos_l, pmos_w, pmos_l)?.build(tech)?);
    }
    for array in arrays(tech)? {
        out.push(array.build(tech)?);
    }
    for mirror in mirrors(tech)? {
        out.push(mirror.build(tech)?.cell);
    }
    for pair in pairs(tech)? {
        out.push(pair.build(tech)?.cell);
    }
    for (w, l, segments) in RESISTORS.into_iter().chain([ODD_RESISTOR]) {
        out.push(Resistor::new(tech, w, l, segments)?.build(tech)?.cell);
    }
    for (w, l) in CAPACITORS.into_iter().chain(ODD_CAPACITORS) {
        out.push(MimCap::new(tech, w, l)?.build(tech)?.cell);
    }
    Ok(out)
}
