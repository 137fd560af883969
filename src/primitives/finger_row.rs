//! Matched finger row

use super::guard_ring::{GuardRing, RingCell, Tap};
use super::mos::{MosKind, STRAP};
use super::{spice_um, to_nm};
use crate::cell::{Cell, Element, Shape};
use crate::error::{Error, Result};
use crate::geometry::{bounding_box, centred_cuts, Nm, Rect, GRID};
use crate::tech::{Layer, Tech};

/// Height of a horizontal Metal2 track, kept under 0.3 um so that the plain Mn.b space applies
pub const TRACK: Nm = 280;
/// Space from the top of the contacts to the first drain track
const TRACK_GAP: Nm = 200;
/// Space from the gate strap to the first gate track, which keeps Via1 off the poly contacts
const GATE_TRACK_GAP: Nm = 400;
/// Clearance from any metal of the devices to the inner edge of the ring
pub const RING_MARGIN: Nm = 400;
/// Most units that one row may hold
pub const MAX_UNITS: usize = 64;

/// The device and size of one finger, shared by every unit of a cell
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Finger {
    pub kind: MosKind,
    pub w: Nm,
    pub l: Nm,
}

impl Finger {
    /// Checks the device name and the finger's W and L, in um, against the HV rules
    pub fn new(tech: &Tech, cell: &str, device: &str, w: f64, l: f64) -> Result<Finger> {
        let kind: MosKind = device.parse().map_err(|_| Error::UnknownDevice {
            cell: cell.to_string(),
            name: device.to_string(),
        })?;
        let w = to_nm(cell, "W", w)?;
        let l = to_nm(cell, "L", l)?;
        let r = &tech.rules;
        let l_min = match kind {
            MosKind::Nmos => r.hv_nmos_l_min,
            MosKind::Pmos => r.hv_pmos_l_min,
        };
        if l < l_min {
            return Err(Error::parameter(
                cell,
                "L",
                format!("{} um is under the HV minimum of {} um (Gat.a3, Gat.a4)", um(l), um(l_min)),
            ));
        }
        let w_min = 2 * r.activ_enc_cont + r.cont_size;
        if w < w_min {
            return Err(Error::parameter(
                cell,
                "W",
                format!("finger width {} um is under {} um, the narrowest Activ that holds a contact", um(w), um(w_min)),
            ));
        }
        Ok(Finger { kind, w, l })
    }

    pub fn type_name(&self) -> &'static str {
        match self.kind {
            MosKind::Nmos => "nmos",
            MosKind::Pmos => "pmos",
        }
    }

    /// Distance between neighbouring gates, the same as in a multi-finger Mos
    pub fn pitch(&self, tech: &Tech) -> Nm {
        self.l + 2 * tech.rules.activ_cont_poly_space + tech.rules.cont_size
    }

    /// A kit device of the given fingers between the given nets
    pub fn device(&self, name: String, drain: &str, gate: &str, source: &str, fingers: u32) -> Element {
        Element::Device {
            name,
            model: self.kind.model().to_string(),
            nodes: [drain, gate, source, "B"].iter().map(|s| s.to_string()).collect(),
            params: vec![
                ("w".to_string(), spice_um(self.w * fingers as Nm)),
                ("l".to_string(), spice_um(self.l)),
                ("ng".to_string(), fingers.to_string()),
            ],
        }
    }
}

fn um(nm: Nm) -> f64 {
    nm as f64 / 1e3
}

/// Checks a count of units: at least one and at most `most`
pub fn check_units(cell: &str, parameter: &'static str, units: usize, most: usize) -> Result<()> {
    if units == 0 {
        return Err(Error::parameter(cell, parameter, "must be 1 or more units"));
    }
    if units > most {
        return Err(Error::parameter(cell, parameter, format!("{units} units is over the {most} that a cell may hold")));
    }
    Ok(())
}

/// One strip of units between a dummy finger at each end.
///
/// A unit is two fingers around its own drain column, so every source column is shared. Units with
/// one common gate net are joined by one poly bar under a Metal1 gate strap. Otherwise each unit
/// has its own bar and a Metal1 riser to the Metal2 track of its gate net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Row {
    pub finger: Finger,
    /// Drain track and gate net of each unit, left to right
    pub units: Vec<(usize, usize)>,
    pub drain_nets: usize,
    pub gate_nets: usize,
    /// A drain net whose columns rise into the common gate strap
    pub diode: Option<usize>,
}

/// A drawn row and where its straps and tracks lie, in the coordinates of its shapes
#[derive(Clone, Debug)]
pub struct RowCell {
    pub shapes: Vec<Shape>,
    pub activ: Rect,
    /// Metal1 source strap below the row
    pub source: Rect,
    /// Metal2 track of each drain net
    pub drains: Vec<Rect>,
    /// Metal2 track of each gate net, or the Metal1 strap of a common gate
    pub gates: Vec<Rect>,
    /// Activ and poly, which the thick oxide covers
    pub core: Rect,
    /// Centre of each unit's drain column, left to right
    pub unit_centres: Vec<(Nm, Nm)>,
    /// Poly of the two dummy fingers
    pub dummies: Vec<Rect>,
    /// Every shape of the row
    pub extent: Rect,
}

impl RowCell {
    pub fn moved(&self, dx: Nm, dy: Nm) -> RowCell {
        let shift = |r: &Rect| r.translate(dx, dy);
        RowCell {
            shapes: self
                .shapes
                .iter()
                .map(|s| Shape {
                    layer: s.layer,
                    rect: shift(&s.rect),
                })
                .collect(),
            activ: shift(&self.activ),
            source: shift(&self.source),
            drains: self.drains.iter().map(shift).collect(),
            gates: self.gates.iter().map(shift).collect(),
            core: shift(&self.core),
            unit_centres: self.unit_centres.iter().map(|&(x, y)| (x + dx, y + dy)).collect(),
            dummies: self.dummies.iter().map(shift).collect(),
            extent: shift(&self.extent),
        }
    }

    /// Copies the shapes into a cell
    pub fn draw(&self, cell: &mut Cell) {
        for shape in &self.shapes {
            cell.add(shape.layer, shape.rect);
        }
    }
}

impl Row {
    pub fn build(&self, tech: &Tech, name: &str) -> Result<RowCell> {
        let r = &tech.rules;
        let mut shapes: Vec<Shape> = Vec::new();
        let mut add = |layer: Layer, rect: Rect| shapes.push(Shape { layer, rect });
        let units = self.units.len() as Nm;
        let fingers = 2 * units + 2;
        let (w, l) = (self.finger.w, self.finger.l);
        let common = self.gate_nets == 1;

        // Diffusion and finger positions, as in Mos
        let sd_end = r.activ_enc_cont + r.cont_size + r.activ_cont_poly_space;
        let sd_mid = 2 * r.activ_cont_poly_space + r.cont_size;
        let pitch = l + sd_mid;
        let activ = Rect::new(0, 0, 2 * sd_end + fingers * l + (fingers - 1) * sd_mid, w);
        let gate_x = |i: Nm| sd_end + i * pitch;
        let column_x = |j: Nm| r.activ_enc_cont + j * pitch;
        let column_centre = |j: Nm| column_x(j) + r.cont_size / 2;
        add(Layer::Activ, activ);

        // Contacts of every column
        let cuts = centred_cuts(r.activ_enc_cont, w - r.activ_enc_cont, r.cont_size, r.cont_space);
        if cuts.is_empty() {
            return Err(Error::Layout {
                cell: name.to_string(),
                message: "no contact fits the finger".to_string(),
            });
        }
        let column_bottom = cuts[0] - r.metal1_endcap_cont;
        let column_top = cuts[cuts.len() - 1] + r.cont_size + r.metal1_endcap_cont;
        for j in 0..=fingers {
            for &y in &cuts {
                add(Layer::Cont, Rect::new(column_x(j), y, column_x(j) + r.cont_size, y + r.cont_size));
            }
        }

        // Source strap and the shared source columns
        let source = Rect::new(
            column_x(0),
            column_bottom - r.metal1_space - STRAP,
            column_x(fingers) + r.cont_size,
            column_bottom - r.metal1_space,
        );
        add(Layer::Metal1, source);
        let drain_column = |j: Nm| j >= 2 && j <= fingers - 2 && j % 2 == 0;
        for j in (0..=fingers).filter(|&j| !drain_column(j)) {
            add(Layer::Metal1, Rect::new(column_x(j), source.y0, column_x(j) + r.cont_size, column_top));
        }

        // Via1 and its Metal1 pad on a column or riser at (x, y)
        let via = r.via1_size;
        let via_at = |x: Nm, y: Nm| Rect::centred(x, y, via, via);
        let pad_at = |x: Nm, y: Nm| {
            Rect::centred(x, y, via + 2 * r.metal1_enc_via1, via + 2 * r.metal1_endcap_via1)
        };
        let track_y = |base: Nm, index: usize| base + index as Nm * (TRACK + r.metal2_space);

        // Drain tracks, each with Via1 on its own columns only
        let drain_base = column_top + TRACK_GAP;
        let drains: Vec<Rect> = (0..self.drain_nets)
            .map(|t| Rect::new(activ.x0, track_y(drain_base, t), activ.x1, track_y(drain_base, t) + TRACK))
            .collect();
        for track in &drains {
            add(Layer::Metal2, *track);
        }
        let drain_top = track_y(drain_base, self.drain_nets - 1) + TRACK / 2 + pad_at(0, 0).height() / 2;
        let gate_m1 = drain_top + r.metal1_space;
        let gate_cut_y = gate_m1 + (STRAP - r.cont_size) / 2;
        let bar_y = (gate_cut_y - r.poly_enc_cont, gate_cut_y + r.cont_size + r.poly_enc_cont);

        let mut unit_centres = Vec::new();
        for (k, &(drain, _)) in self.units.iter().enumerate() {
            let j = 2 * k as Nm + 2;
            let (cx, cy) = (column_centre(j), drains[drain].centre().1);
            let top = if self.diode == Some(drain) { gate_m1 + STRAP } else { cy + pad_at(0, 0).height() / 2 };
            add(Layer::Metal1, Rect::new(column_x(j), column_bottom, column_x(j) + r.cont_size, top));
            add(Layer::Metal1, pad_at(cx, cy));
            add(Layer::Via1, via_at(cx, cy));
            unit_centres.push((cx, w / 2));
        }

        // Unit gates up to their bars
        for i in 1..fingers - 1 {
            add(Layer::GatPoly, Rect::new(gate_x(i), -r.poly_endcap, gate_x(i) + l, bar_y.0));
        }

        // Gates joined in poly: one bar and strap for a common gate, else a bar, riser and track a unit
        let mut gates = Vec::new();
        if common {
            let (x0, x1) = (gate_x(1), gate_x(fingers - 2) + l);
            add(Layer::GatPoly, Rect::new(x0, bar_y.0, x1, bar_y.1));
            let strap = Rect::new(x0, gate_m1, x1, gate_m1 + STRAP);
            add(Layer::Metal1, strap);
            for i in 1..fingers - 1 {
                let x = gate_x(i);
                for cx in centred_cuts(x + r.poly_enc_cont, x + l - r.poly_enc_cont, r.cont_size, r.cont_space) {
                    add(Layer::Cont, Rect::new(cx, gate_cut_y, cx + r.cont_size, gate_cut_y + r.cont_size));
                }
            }
            gates.push(strap);
        } else {
            let gate_base = gate_m1 + STRAP + GATE_TRACK_GAP;
            for g in 0..self.gate_nets {
                let track = Rect::new(activ.x0, track_y(gate_base, g), activ.x1, track_y(gate_base, g) + TRACK);
                add(Layer::Metal2, track);
                gates.push(track);
            }
            for (k, &(_, gate)) in self.units.iter().enumerate() {
                let first = 2 * k as Nm + 1;
                add(Layer::GatPoly, Rect::new(gate_x(first), bar_y.0, gate_x(first + 1) + l, bar_y.1));
                let cx = column_centre(first + 1);
                add(Layer::Cont, Rect::centred(cx, gate_cut_y + r.cont_size / 2, r.cont_size, r.cont_size));
                let cy = gates[gate].centre().1;
                let pad = pad_at(cx, cy);
                add(Layer::Metal1, Rect::new(cx - r.cont_size / 2, gate_m1, cx + r.cont_size / 2, pad.y1));
                add(Layer::Metal1, pad);
                add(Layer::Via1, via_at(cx, cy));
            }
        }

        // Dummy fingers: gate contacted below the row and tied with both sides to the source strap
        let tie_cut_y1 = -r.poly_cont_activ_space;
        let tie_cut_y0 = tie_cut_y1 - r.cont_size;
        let mut dummies = Vec::new();
        for (finger, outer, inner) in [(0, 0, 1), (fingers - 1, fingers, fingers - 1)] {
            let x = gate_x(finger);
            let poly = Rect::new(x, tie_cut_y0 - r.poly_enc_cont, x + l, w + r.poly_endcap);
            add(Layer::GatPoly, poly);
            dummies.push(poly);
            for cx in centred_cuts(x + r.poly_enc_cont, x + l - r.poly_enc_cont, r.cont_size, r.cont_space) {
                add(Layer::Cont, Rect::new(cx, tie_cut_y0, cx + r.cont_size, tie_cut_y1));
            }
            let (left, right) = (column_x(outer.min(inner)), column_x(outer.max(inner)) + r.cont_size);
            let tie_y0 = source.y0.min(tie_cut_y0 - r.metal1_endcap_cont);
            add(Layer::Metal1, Rect::new(left, tie_y0, right, tie_cut_y1 + r.metal1_endcap_cont));
        }

        let poly = bounding_box(shapes.iter().filter(|s| s.layer == Layer::GatPoly).map(|s| &s.rect)).unwrap_or(activ);
        let core = activ.union(&poly);
        let extent = bounding_box(shapes.iter().map(|s| &s.rect)).unwrap_or(activ);
        if shapes.iter().any(|s| !s.rect.on_grid()) {
            return Err(Error::Layout {
                cell: name.to_string(),
                message: format!("a shape of the row is off the {GRID} nm grid"),
            });
        }
        Ok(RowCell {
            shapes,
            activ,
            source,
            drains,
            gates,
            core,
            unit_centres,
            dummies,
            extent,
        })
    }
}

/// The ring of a matched cell and its origin. Each primitive places the ring itself, so that a fault can remove it.
pub struct Enclosure {
    pub ring: RingCell,
    pub origin: (Nm, Nm),
    /// The ring's Metal1 pin, moved into the cell
    pub pin: Rect,
}

/// Draws the thick oxide over every row, and for PMOS the implant and the well that fills the ring,
/// then builds the ring on B around the rows and the given metal
pub fn enclose(tech: &Tech, cell: &mut Cell, finger: &Finger, rows: &[RowCell], metal: Rect) -> Result<Enclosure> {
    let r = &tech.rules;
    let core = rows.iter().skip(1).fold(rows[0].core, |b, row| b.union(&row.core));
    let tgo = core.grow(r.tgo_enc_gate.max(r.tgo_enc_activ));
    cell.add(Layer::ThickGateOx, tgo);
    let keepout = tgo.grow(r.tgo_activ_space);
    let inner = keepout.union(&metal.grow(RING_MARGIN));

    let tap = match finger.kind {
        MosKind::Nmos => Tap::P,
        MosKind::Pmos => Tap::N,
    };
    if finger.kind == MosKind::Pmos {
        let activ = rows.iter().skip(1).fold(rows[0].activ, |b, row| b.union(&row.activ));
        cell.add(Layer::PSd, activ.grow(r.psd_enc_hv_gate));
        cell.add(Layer::NWell, activ.grow(r.nwell_enc_hv_pactiv).union(&inner));
    }
    let ring = GuardRing::new(tap, inner.width(), inner.height(), "B")?.build(tech);
    let pin = ring.pin.translate(inner.x0, inner.y0);
    Ok(Enclosure {
        ring,
        origin: (inner.x0, inner.y0),
        pin,
    })
}

/// Centroid of a set of points
pub fn centroid(points: &[(Nm, Nm)]) -> (f64, f64) {
    let n = points.len().max(1) as f64;
    let sx: Nm = points.iter().map(|p| p.0).sum();
    let sy: Nm = points.iter().map(|p| p.1).sum();
    (sx as f64 / n, sy as f64 / n)
}

/// A built mirror or pair, in its own coordinates
#[derive(Clone, Debug)]
pub struct MatchedCell<U> {
    pub cell: Cell,
    pub bbox: Rect,
    /// Device of each unit and the centre of its drain column
    pub units: Vec<(U, (Nm, Nm))>,
    /// Poly of the dummy fingers
    pub dummies: Vec<Rect>,
}

impl<U> MatchedCell<U> {
    pub fn pin(&self, name: &str) -> Option<Rect> {
        self.cell.pin_named(name).map(|p| p.rect)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load("ihp-sg13g2").unwrap()
    }

    #[test]
    fn row_has_shared_sources_and_inner_drains() {
        let t = tech();
        let finger = Finger::new(&t, "row", "sg13_hv_nmos", 1.0, 0.5).unwrap();
        let row = Row {
            finger,
            units: vec![(0, 0), (1, 1), (1, 1), (0, 0)],
            drain_nets: 2,
            gate_nets: 2,
            diode: None,
        };
        let built = row.build(&t, "row").unwrap();
        println!("row of 4 units: Activ {:?}", built.activ);

        // ten fingers at the Mos pitch, two of them dummies
        let pitch = finger.pitch(&t);
        assert_eq!(built.activ.width(), 2 * 340 + 10 * 500 + 9 * 380);
        assert_eq!(built.dummies.len(), 2);
        assert_eq!(built.unit_centres[1].0 - built.unit_centres[0].0, 2 * pitch);

        // one Via1 for each unit's drain and one for its gate
        let vias = built.shapes.iter().filter(|s| s.layer == Layer::Via1).count();
        assert_eq!(vias, 8);
        assert!(built.shapes.iter().all(|s| s.rect.on_grid()));
    }

    #[test]
    fn bad_finger_names_the_parameter() {
        let t = tech();
        for (device, w, l, parameter) in [
            ("sg13_hv_nmos", 0.25, 0.5, "W"),
            ("sg13_hv_nmos", 1.002, 0.5, "W"),
            ("sg13_hv_nmos", 1.0, 0.44, "L"),
            ("sg13_hv_pmos", 1.0, 0.395, "L"),
            ("sg13_hv_pmos", 1.0, 0.0, "L"),
        ] {
            match Finger::new(&t, "row", device, w, l) {
                Err(Error::Parameter { parameter: p, .. }) => assert_eq!(p, parameter),
                other => panic!("{device} {w} {l}: expected a {parameter} error, got {other:?}"),
            }
        }
        assert!(matches!(Finger::new(&t, "row", "nfet", 1.0, 0.5), Err(Error::UnknownDevice { .. })));
    }
}
