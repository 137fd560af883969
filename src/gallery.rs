//! Primitive gallery

use crate::cell::Cell;
use crate::error::Result;
use crate::primitives::cap_array::CapArray;
use crate::primitives::guard_ring::RingedMos;
use crate::primitives::mos::Mos;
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

/// The minimum transmission gate, which the ramp uses for its matched top-plate switches
pub fn minimum_gate(tech: &Tech) -> Result<TransmissionGate> {
    TransmissionGate::new(tech, 0.3, 0.45, 0.3, 0.45)
}

/// Capacitor arrays: the ramp's own, a single Cs unit in a 3 x 3 field, and a Cs pair between dummies
pub fn arrays(tech: &Tech) -> Result<Vec<CapArray>> {
    Ok(vec![
        CapArray::ramp(tech)?,
        CapArray::new(tech, 3.0, 3, 3, 1, 1)?,
        CapArray::new(tech, 3.0, 7, 8, 4, 2)?,
    ])
}

/// Every gallery cell, built in memory; nothing is written here
pub fn cells(tech: &Tech) -> Result<Vec<Cell>> {
    let mut out = Vec::new();
    for (device, w, l, fingers) in DEVICES {
        let mos = Mos::new(tech, device, w, l, fingers)?;
        out.push(RingedMos::build(tech, &mos)?.cell);
    }
    out.push(minimum_gate(tech)?.build(tech)?);
    for array in arrays(tech)? {
        out.push(array.build(tech)?);
    }
    Ok(out)
}
