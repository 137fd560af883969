//! CMOS transmission gate

use std::rc::Rc;

use super::guard_ring::RingedMos;
use super::mos::Mos;
use super::name_um;
use crate::cell::{Cell, Element, Netlist};
use crate::error::{Error, Result};
use crate::geometry::{snap_down, Nm, Rect};
use crate::tech::{Layer, Tech};

/// Space between the NMOS ring's bounding box and the PMOS ring's well
const RING_GAP: Nm = 400;
/// Width of the A and B routes on Metal2
const ROUTE: Nm = 300;
/// Height of the gate's Via1 above the lower edge of its strap. With the Via1 end cap of the stub
/// below it, the stub keeps Mn.b from the drain route, which lies one strap and a space lower.
const GATE_VIA_LIFT: Nm = 60;
/// Enclosure of Via1 by the stub on its long sides
const STUB_SIDE: Nm = 5;
/// Length of a gate stub above the rings, which holds its pin
const STUB_REACH: Nm = 600;

/// HV NMOS and HV PMOS in parallel between A and B, each in its own ring.
/// EN drives the NMOS gate and ENB the PMOS gate; the NMOS ring is VSS and the PMOS ring VDD.
/// Each gate is brought up on a Metal2 stub over its ring, whose upper end is the pin.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct TransmissionGate {
    pub nmos: Mos,
    pub pmos: Mos,
}

impl TransmissionGate {
    /// W and L of each device in um, one finger each
    pub fn new(tech: &Tech, nmos_w: f64, nmos_l: f64, pmos_w: f64, pmos_l: f64) -> Result<Self> {
        Ok(TransmissionGate {
            nmos: Mos::new(tech, "sg13_hv_nmos", nmos_w, nmos_l, 1)?,
            pmos: Mos::new(tech, "sg13_hv_pmos", pmos_w, pmos_l, 1)?,
        })
    }

    pub fn name(&self) -> String {
        format!(
            "tgate_hv_n{}x{}_p{}x{}",
            name_um(self.nmos.w),
            name_um(self.nmos.l),
            name_um(self.pmos.w),
            name_um(self.pmos.l)
        )
    }

    pub fn build(&self, tech: &Tech) -> Result<Cell> {
        let r = &tech.rules;
        let name = self.name();
        let n = RingedMos::build(tech, &self.nmos)?;
        let p = RingedMos::build(tech, &self.pmos)?;

        // PMOS to the right, with both Activ bottoms on one line
        let px = n.cell.bbox().x1 + RING_GAP;
        let py = n.mos_origin.1 - p.mos_origin.1;
        let mut cell = Cell::new(name.clone());
        let (n_source, n_drain, n_gate) = (n.at(&n.mos.source), n.at(&n.mos.drain), n.at(&n.mos.gate));
        let shift = |rect: Rect| p.at(&rect).translate(px, py);
        let (p_source, p_drain, p_gate) = (shift(p.mos.source), shift(p.mos.drain), shift(p.mos.gate));
        let vss = n.cell.pin_named("B").map(|pin| pin.rect);
        let vdd = p.cell.pin_named("B").map(|pin| pin.rect.translate(px, py));
        cell.place(Rc::new(n.cell.clone()), 0, 0);
        cell.place(Rc::new(p.cell.clone()), px, py);

        // A joins the sources and B the drains; each may jog upright between the rings
        let middle = (n.cell.bbox().x1 + px) / 2;
        let a = self.route(tech, &mut cell, n_source, p_source, middle - ROUTE)?;
        let b = self.route(tech, &mut cell, n_drain, p_drain, middle + ROUTE)?;
        let clearance = ROUTE + r.metal2_space;
        let highest_a = n_source.centre().1.max(p_source.centre().1);
        let lowest_b = n_drain.centre().1.min(p_drain.centre().1);
        if highest_a + clearance > lowest_b {
            return Err(Error::Layout {
                cell: name,
                message: "the A and B routes would cross; the device widths differ too much".to_string(),
            });
        }

        // Gate stubs up past the taller ring
        let top = n.cell.bbox().y1.max(p.cell.bbox().y1 + py);
        let en = gate_stub(tech, &mut cell, n_gate, top);
        let enb = gate_stub(tech, &mut cell, p_gate, top);

        cell.pin("A", Layer::Metal2, a);
        cell.pin("B", Layer::Metal2, b);
        cell.pin("EN", Layer::Metal2, en);
        cell.pin("ENB", Layer::Metal2, enb);
        if let (Some(vdd), Some(vss)) = (vdd, vss) {
            cell.pin("VDD", Layer::Metal1, vdd);
            cell.pin("VSS", Layer::Metal1, vss);
        }
        cell.netlist = Netlist {
            ports: ["A", "B", "EN", "ENB", "VDD", "VSS"].iter().map(|s| s.to_string()).collect(),
            elements: vec![
                Element::Subcell {
                    name: "N".to_string(),
                    cell: n.cell.name.clone(),
                    nodes: ["B", "EN", "A", "VSS"].iter().map(|s| s.to_string()).collect(),
                },
                Element::Subcell {
                    name: "P".to_string(),
                    cell: p.cell.name.clone(),
                    nodes: ["B", "ENB", "A", "VDD"].iter().map(|s| s.to_string()).collect(),
                },
            ],
        };
        cell.normalise();
        Ok(cell)
    }

    /// Via1 at the inner end of each strap and a Metal2 route between them.
    /// Returns the route's left run, which carries the pin.
    fn route(&self, tech: &Tech, cell: &mut Cell, left: Rect, right: Rect, jog: Nm) -> Result<Rect> {
        let r = &tech.rules;
        let via = r.via1_size;
        let end = r.metal1_endcap_via1;
        let (_, yl) = left.centre();
        let (_, yr) = right.centre();
        let via_left = Rect::new(left.x1 - end - via, yl - via / 2, left.x1 - end, yl - via / 2 + via);
        let via_right = Rect::new(right.x0 + end, yr - via / 2, right.x0 + end + via, yr - via / 2 + via);
        cell.add(Layer::Via1, via_left);
        cell.add(Layer::Via1, via_right);

        let half = ROUTE / 2;
        let reach = r.metal2_endcap_via1;
        let run_left = Rect::new(via_left.x0 - reach, yl - half, jog + half, yl + half);
        let upright = Rect::new(jog - half, yl.min(yr) - half, jog + half, yl.max(yr) + half);
        let run_right = Rect::new(jog - half, yr - half, via_right.x1 + reach, yr + half);
        cell.add(Layer::Metal2, run_left);
        if yl != yr {
            cell.add(Layer::Metal2, upright);
        }
        cell.add(Layer::Metal2, run_right);
        Ok(run_left)
    }
}

/// Via1 near the lower edge of a gate strap, the strap grown up to hold its end cap, and a Metal2
/// stub from the via up to `top` and on; returns the stub's upper end, where the pin goes
fn gate_stub(tech: &Tech, cell: &mut Cell, gate: Rect, top: Nm) -> Rect {
    let r = &tech.rules;
    let x = snap_down((gate.x0 + gate.x1) / 2) - r.via1_size / 2;
    let via = Rect::new(x, gate.y0 + GATE_VIA_LIFT, x + r.via1_size, gate.y0 + GATE_VIA_LIFT + r.via1_size);
    cell.add(Layer::Metal1, Rect::new(gate.x0, gate.y0, gate.x1, via.y1 + r.metal1_endcap_via1));
    cell.add(Layer::Via1, via);
    let stub = Rect::new(
        via.x0 - r.metal2_endcap_via1,
        via.y0 - STUB_SIDE,
        via.x1 + r.metal2_endcap_via1,
        top + STUB_REACH,
    );
    cell.add(Layer::Metal2, stub);
    Rect::new(stub.x0, top, stub.x1, stub.y1)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load("ihp-sg13g2").unwrap()
    }

    #[test]
    fn minimum_gate_has_six_ports_and_two_devices() {
        let t = tech();
        let tg = TransmissionGate::new(&t, 0.3, 0.45, 0.3, 0.45).unwrap();
        let cell = tg.build(&t).unwrap();
        let mut pins: Vec<_> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        pins.sort();
        assert_eq!(pins, vec!["A", "B", "EN", "ENB", "VDD", "VSS"]);
        assert_eq!(cell.netlist.elements.len(), 2);
        assert_eq!(tg.name(), "tgate_hv_n0p3x0p45_p0p3x0p45");
        let b = cell.bbox();
        assert_eq!((b.x0, b.y0), (0, 0));
    }

    #[test]
    fn every_pin_lies_on_drawn_metal() {
        let t = tech();
        let cell = TransmissionGate::new(&t, 0.3, 0.45, 0.6, 0.45).unwrap().build(&t).unwrap();
        let shapes = cell.flat_shapes();
        for pin in &cell.pins {
            assert!(
                shapes.iter().any(|s| s.layer == pin.layer && s.rect.contains(&pin.rect)),
                "{} floats",
                pin.name
            );
        }
    }

    #[test]
    fn unequal_widths_jog_both_routes_apart() {
        let t = tech();
        for (nmos_w, pmos_w) in [(0.6, 1.5), (1.5, 0.6)] {
            let cell = TransmissionGate::new(&t, nmos_w, 0.45, pmos_w, 0.45).unwrap().build(&t).unwrap();
            println!("{}: checking the jogs of A and B", cell.name);

            // Expect a run, an upright and a run for A, then the same for B, beside the two gate stubs
            let gates: Vec<Rect> = ["EN", "ENB"].iter().map(|name| cell.pin_named(name).unwrap().rect).collect();
            let metal2: Vec<Rect> = cell
                .shapes
                .iter()
                .filter(|s| s.layer == Layer::Metal2 && !gates.iter().any(|g| s.rect.contains(g)))
                .map(|s| s.rect)
                .collect();
            assert_eq!(metal2.len(), 6, "{}: A and B should both jog", cell.name);
            let (a, b) = metal2.split_at(3);
            for route in [a, b] {
                assert_ne!(route[0].centre().1, route[2].centre().1, "{}: a route runs straight", cell.name);
            }

            // Keep every piece of A at the Metal2 space from every piece of B
            for x in a {
                for y in b {
                    assert!(!x.grow(t.rules.metal2_space).overlaps(y), "{}: A {x:?} is near B {y:?}", cell.name);
                }
            }
        }
    }

    #[test]
    fn gate_stubs_keep_clear_of_the_routes_at_any_size() {
        let t = tech();
        let sizes = [
            (0.3, 0.45, 0.3, 0.4),
            (0.3, 0.45, 0.3, 0.45),
            (1.0, 0.45, 1.0, 0.45),
            (0.6, 0.45, 1.5, 0.45),
            (1.5, 0.45, 0.6, 0.4),
            (0.305, 0.455, 1.005, 0.405),
            (2.0, 1.0, 4.0, 0.8),
        ];
        for (nmos_w, nmos_l, pmos_w, pmos_l) in sizes {
            let cell = TransmissionGate::new(&t, nmos_w, nmos_l, pmos_w, pmos_l).unwrap().build(&t).unwrap();
            println!("{}: checking the gate stubs", cell.name);
            let stubs: Vec<Rect> = ["EN", "ENB"]
                .iter()
                .map(|name| {
                    let pin = cell.pin_named(name).unwrap();
                    assert_eq!(pin.layer, Layer::Metal2, "{}: {name}", cell.name);
                    cell.shapes.iter().find(|s| s.layer == Layer::Metal2 && s.rect.contains(&pin.rect)).unwrap().rect
                })
                .collect();
            let routes: Vec<Rect> = cell
                .shapes
                .iter()
                .filter(|s| s.layer == Layer::Metal2 && !stubs.contains(&s.rect))
                .map(|s| s.rect)
                .collect();
            assert!(!routes.is_empty());

            // Euclidean space from each stub to each route piece, and between the stubs
            let space = |a: &Rect, b: &Rect| -> f64 {
                let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0) as f64;
                let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0) as f64;
                (dx * dx + dy * dy).sqrt()
            };
            for stub in &stubs {
                for route in &routes {
                    assert!(space(stub, route) >= t.rules.metal2_space as f64, "{}: {stub:?} near {route:?}", cell.name);
                }
                assert!(stub.y1 >= cell.bbox().y1, "{}: the stub ends inside the cell", cell.name);
            }
            assert!(space(&stubs[0], &stubs[1]) >= t.rules.metal2_space as f64);
            assert!(cell.flat_shapes().iter().all(|s| s.rect.on_grid()), "{}: a shape is off the grid", cell.name);
        }
    }

    #[test]
    fn bad_gate_sizes_fail() {
        let t = tech();
        assert!(TransmissionGate::new(&t, 0.3, 0.3, 0.3, 0.45).is_err());
        assert!(TransmissionGate::new(&t, 0.3, 0.45, 0.0, 0.45).is_err());
    }
}
