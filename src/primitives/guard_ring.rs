//! Tap guard ring

use std::rc::Rc;

use super::mos::{Mos, MosCell};
use super::name_um;
use crate::cell::{Cell, Element, Netlist};
use crate::error::{Error, Result};
use crate::geometry::{centred_cuts, Nm, Rect};
use crate::tech::{Layer, Tech};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Tap {
    /// p+ substrate tie
    P,
    /// n+ tie of the n-well that the ring sits in
    N,
}

/// A closed ring of tap with contacts and Metal1 around an inner box.
/// The ring's inner edge lies on the box, whose lower-left corner is the cell's origin.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct GuardRing {
    pub tap: Tap,
    pub inner_width: Nm,
    pub inner_height: Nm,
    pub net: String,
}

/// A drawn ring and the Metal1 of its lower side, where its pin goes
#[derive(Clone, Debug)]
pub struct RingCell {
    pub cell: Cell,
    pub outer: Rect,
    pub pin: Rect,
}

impl GuardRing {
    pub fn new(tap: Tap, inner_width: Nm, inner_height: Nm, net: &str) -> Result<GuardRing> {
        let cell = format!("guard ring {net}");
        for (parameter, value) in [("inner width", inner_width), ("inner height", inner_height)] {
            if value <= 0 || value % crate::geometry::GRID != 0 {
                return Err(Error::parameter(&cell, parameter, format!("{value} nm must be positive and on the grid")));
            }
        }
        if net.is_empty() || net.contains(char::is_whitespace) {
            return Err(Error::parameter(&cell, "net", format!("'{net}' is not a net name")));
        }
        Ok(GuardRing {
            tap,
            inner_width,
            inner_height,
            net: net.to_string(),
        })
    }

    pub fn name(&self) -> String {
        let prefix = match self.tap {
            Tap::P => "ptap_ring",
            Tap::N => "ntap_ring",
        };
        format!("{prefix}_{}x{}", name_um(self.inner_width), name_um(self.inner_height))
    }

    /// Width of the tap diffusion: one contact and its enclosure on each side
    pub fn width(tech: &Tech) -> Nm {
        tech.rules.cont_size + 2 * tech.rules.activ_enc_cont
    }

    pub fn build(&self, tech: &Tech) -> RingCell {
        let r = &tech.rules;
        let mut cell = Cell::new(self.name());
        let inner = Rect::new(0, 0, self.inner_width, self.inner_height);
        let band = GuardRing::width(tech);
        let outer = inner.grow(band);

        // Diffusion and metal as four sides each
        let metal_inset = (band - r.cont_size) / 2 - r.metal1_endcap_cont;
        for (outside, inside, layer) in [
            (outer, inner, Layer::Activ),
            (outer.grow(-metal_inset), inner.grow(metal_inset), Layer::Metal1),
        ] {
            for side in sides(outside, inside) {
                cell.add(layer, side);
            }
        }

        // Contacts along the middle of the band; the upright sides keep clear of the corner rows
        let lo = outer.y0 + r.activ_enc_cont;
        let hi = outer.y1 - r.activ_enc_cont - r.cont_size;
        for x in centred_cuts(outer.x0 + r.activ_enc_cont, outer.x1 - r.activ_enc_cont, r.cont_size, r.cont_space) {
            cell.add(Layer::Cont, Rect::new(x, lo, x + r.cont_size, lo + r.cont_size));
            cell.add(Layer::Cont, Rect::new(x, hi, x + r.cont_size, hi + r.cont_size));
        }
        let column_lo = lo + r.cont_size + r.cont_space;
        let column_hi = hi - r.cont_space;
        for y in centred_cuts(column_lo, column_hi, r.cont_size, r.cont_space) {
            for x in [outer.x0 + r.activ_enc_cont, outer.x1 - r.activ_enc_cont - r.cont_size] {
                cell.add(Layer::Cont, Rect::new(x, y, x + r.cont_size, y + r.cont_size));
            }
        }

        // Implant for the p-tap; well for the n-tap
        match self.tap {
            Tap::P => {
                for side in sides(outer.grow(r.psd_enc_ptap), inner.grow(-r.psd_enc_ptap)) {
                    cell.add(Layer::PSd, side);
                }
            }
            Tap::N => {
                for side in sides(outer.grow(r.nwell_enc_ntap), inner.grow(-r.nwell_enc_ntap)) {
                    cell.add(Layer::NWell, side);
                }
            }
        }

        let pin = Rect::new(outer.x0 + metal_inset, outer.y0 + metal_inset, outer.x1 - metal_inset, inner.y0 - metal_inset);
        RingCell { cell, outer, pin }
    }
}

/// The four sides of the band between two nested boxes
fn sides(outside: Rect, inside: Rect) -> [Rect; 4] {
    [
        Rect::new(outside.x0, outside.y0, outside.x1, inside.y0),
        Rect::new(outside.x0, inside.y1, outside.x1, outside.y1),
        Rect::new(outside.x0, inside.y0, inside.x0, inside.y1),
        Rect::new(inside.x1, inside.y0, outside.x1, inside.y1),
    ]
}

/// A transistor inside its own ring: the gallery's unit and the building block of larger cells
#[derive(Clone, Debug)]
pub struct RingedMos {
    pub cell: Cell,
    /// Where the transistor's Activ origin lies in this cell
    pub mos_origin: (Nm, Nm),
    pub mos: MosCell,
}

impl RingedMos {
    /// NMOS sits in a p-tap ring, PMOS in an n-tap ring that also ties its well.
    /// The ring net is the body port B.
    pub fn build(tech: &Tech, mos: &Mos) -> Result<RingedMos> {
        let mos_cell = mos.build(tech)?;
        let keepout = mos_cell.keepout;
        let tap = match mos.kind {
            super::mos::MosKind::Nmos => Tap::P,
            super::mos::MosKind::Pmos => Tap::N,
        };
        let ring = GuardRing::new(tap, keepout.width(), keepout.height(), "B")?.build(tech);

        let mut cell = Cell::new(format!("{}_ring", mos.name()));
        let (rx, ry) = (keepout.x0, keepout.y0);
        cell.place(Rc::new(mos_cell.cell.clone()), 0, 0);
        cell.place(Rc::new(ring.cell.clone()), rx, ry);
        cell.pin("D", Layer::Metal1, mos_cell.drain);
        cell.pin("G", Layer::Metal1, mos_cell.gate);
        cell.pin("S", Layer::Metal1, mos_cell.source);
        cell.pin("B", Layer::Metal1, ring.pin.translate(rx, ry));
        cell.netlist = Netlist {
            ports: ["D", "G", "S", "B"].iter().map(|s| s.to_string()).collect(),
            elements: vec![Element::Subcell {
                name: "1".to_string(),
                cell: mos.name(),
                nodes: ["D", "G", "S", "B"].iter().map(|s| s.to_string()).collect(),
            }],
        };
        let (dx, dy) = cell.normalise();
        Ok(RingedMos {
            cell,
            mos_origin: (dx, dy),
            mos: mos_cell,
        })
    }

    /// A strap of the transistor moved into this cell's coordinates
    pub fn at(&self, r: &Rect) -> Rect {
        r.translate(self.mos_origin.0, self.mos_origin.1)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load("ihp-sg13g2").unwrap()
    }

    #[test]
    fn ring_is_closed_and_contacted_on_every_side() {
        let ring = GuardRing::new(Tap::P, 3000, 2000, "VSS").unwrap().build(&tech());
        let activ: Vec<_> = ring.cell.shapes.iter().filter(|s| s.layer == Layer::Activ).collect();
        assert_eq!(activ.len(), 4);
        assert_eq!(ring.outer, Rect::new(-300, -300, 3300, 2300));
        let cuts: Vec<_> = ring.cell.shapes.iter().filter(|s| s.layer == Layer::Cont).map(|s| s.rect).collect();
        // every side holds contacts
        assert!(cuts.iter().any(|c| c.x0 < 0 && c.y0 > 0 && c.y1 < 2000));
        assert!(cuts.iter().any(|c| c.x0 > 3000 && c.y0 > 0 && c.y1 < 2000));
        assert!(cuts.iter().any(|c| c.y0 < 0));
        assert!(cuts.iter().any(|c| c.y0 > 2000));
        // no two contacts closer than Cnt.b
        for (i, a) in cuts.iter().enumerate() {
            for b in &cuts[i + 1..] {
                let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
                let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
                assert!(dx >= 180 || dy >= 180, "{a:?} {b:?}");
            }
        }
    }

    #[test]
    fn n_tap_ring_carries_its_well() {
        let ring = GuardRing::new(Tap::N, 3000, 2000, "VDD").unwrap().build(&tech());
        assert!(ring.cell.shapes.iter().any(|s| s.layer == Layer::NWell));
        assert!(!ring.cell.shapes.iter().any(|s| s.layer == Layer::PSd));
    }

    #[test]
    fn bad_ring_input_fails() {
        assert!(GuardRing::new(Tap::P, 0, 2000, "VSS").is_err());
        assert!(GuardRing::new(Tap::P, 1000, -5, "VSS").is_err());
        assert!(GuardRing::new(Tap::P, 1003, 2000, "VSS").is_err());
        assert!(GuardRing::new(Tap::P, 1000, 2000, "").is_err());
    }

    #[test]
    fn ringed_pmos_has_one_well_over_device_and_ring() {
        let t = tech();
        let m = Mos::new(&t, "sg13_hv_pmos", 0.3, 0.45, 1).unwrap();
        let ringed = RingedMos::build(&t, &m).unwrap();
        assert_eq!((ringed.cell.bbox().x0, ringed.cell.bbox().y0), (0, 0));
        // the hole inside the ring's own well band is covered by the device's well
        let well = ringed.mos.cell.shapes.iter().find(|s| s.layer == Layer::NWell).unwrap();
        let device_well = ringed.at(&well.rect);
        let hole = ringed.at(&ringed.mos.keepout.grow(-240));
        assert!(device_well.contains(&hole));
    }
}
