//! rppd poly resistor

use std::rc::Rc;

use super::guard_ring::{GuardRing, Tap};
use super::{name_um, spice_um, to_nm};
use crate::cell::{Cell, Element, Netlist};
use crate::error::{Error, Result};
use crate::geometry::{centred_cuts, Nm, Rect};
use crate::tech::{Layer, Tech};

/// Space between the implant box and the ring's inner edge.
/// The ring's pSD reaches 0.03 um inside that edge, and it must stay 0.31 um from the
/// resistor's pSD and EXTBlock (pSD.b, EXTB.c).
const RING_SPACE: Nm = 400;

/// Height of the Metal1 pads and joiners over the head contacts
const PAD: Nm = 260;

/// Most segments in one cell
const SEGMENTS_MAX: u32 = 200;

/// The kit's rppd model at tt, from resistors_mod.lib and cornerRES.lib
#[derive(Clone, Copy, Debug)]
pub struct RppdModel {
    /// rsh_rppd, ohm per square
    pub sheet: f64,
    /// rzspec, end resistance in ohm um, divided by the drawn width
    pub end: f64,
    /// Width added to the drawn width: 6 nm in the subcircuit (weff) and 6 nm in r3_cmc (xw)
    pub width_gain_um: f64,
}

impl RppdModel {
    pub fn sg13g2() -> RppdModel {
        RppdModel {
            sheet: 260.0,
            end: 35.0,
            width_gain_um: 0.012,
        }
    }

    /// Resistance of one straight segment with no bends, w and l in um
    pub fn segment_ohms(&self, w_um: f64, l_um: f64) -> f64 {
        self.sheet * l_um / (w_um + self.width_gain_um) + 2.0 * self.end / w_um
    }
}

/// Straight rppd segments side by side, joined in series by Metal1 at alternate ends,
/// inside a p-tap ring on SUB
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Resistor {
    pub w: Nm,
    pub l: Nm,
    pub segments: u32,
}

/// A drawn resistor and the rectangles that a larger cell connects to
#[derive(Clone, Debug)]
pub struct ResistorCell {
    pub cell: Cell,
    pub a: Rect,
    pub b: Rect,
    pub sub: Rect,
    pub bbox: Rect,
}

impl Resistor {
    /// Checks the parameters against the kit's rules; w and l are in um
    pub fn new(tech: &Tech, w: f64, l: f64, segments: u32) -> Result<Resistor> {
        let cell = format!("rppd w={w} l={l} segments={segments}");
        let w = to_nm(&cell, "w", w)?;
        let l = to_nm(&cell, "l", l)?;
        let r = &tech.rules;
        if w < r.rppd_width {
            return Err(Error::parameter(
                &cell,
                "w",
                format!("{} um is under the rppd minimum of {} um (Rppd.a)", um(w), um(r.rppd_width)),
            ));
        }
        if l < r.salblock_length {
            return Err(Error::parameter(
                &cell,
                "l",
                format!("{} um is under the SalBlock minimum of {} um (Rppd.e)", um(l), um(r.salblock_length)),
            ));
        }
        if segments == 0 {
            return Err(Error::parameter(&cell, "segments", "must be 1 or more"));
        }
        if segments > SEGMENTS_MAX {
            return Err(Error::parameter(&cell, "segments", format!("over {SEGMENTS_MAX} segments")));
        }
        Ok(Resistor { w, l, segments })
    }

    pub fn name(&self) -> String {
        format!("rppd_w{}_l{}_s{}", name_um(self.w), name_um(self.l), self.segments)
    }

    /// Hand value of one segment at tt
    pub fn segment_ohms(&self) -> f64 {
        RppdModel::sg13g2().segment_ohms(self.w as f64 / 1e3, self.l as f64 / 1e3)
    }

    /// The subcircuit: ports A B SUB, one rppd for each segment
    pub fn netlist(&self) -> Netlist {
        let count = self.segments as usize;
        let node = |i: usize| -> String {
            match i {
                0 => "A".to_string(),
                i if i == count => "B".to_string(),
                i => format!("N{i}"),
            }
        };
        let elements = (0..count)
            .map(|i| Element::Device {
                name: format!("R{}", i + 1),
                model: "rppd".to_string(),
                nodes: vec![node(i), node(i + 1), "SUB".to_string()],
                params: vec![("w".to_string(), spice_um(self.w)), ("l".to_string(), spice_um(self.l))],
            })
            .collect();
        Netlist {
            ports: ["A", "B", "SUB"].iter().map(|s| s.to_string()).collect(),
            elements,
        }
    }

    /// Draws segment i upright at x = i (w + Gat.b), its body from y = 0 to l.
    /// Segment i joins segment i + 1 at the top for even i and at the bottom for odd i.
    pub fn build(&self, tech: &Tech) -> Result<ResistorCell> {
        let r = &tech.rules;
        let mut cell = Cell::new(self.name());
        let (w, l) = (self.w, self.l);
        let count = self.segments as Nm;
        let pitch = w + r.poly_space;
        let head = r.salblock_cont_space + r.cont_size + r.poly_enc_cont;

        // Draw bodies on PolyRes and heads on GatPoly, meeting at the SalBlock edges
        for i in 0..count {
            let x = i * pitch;
            cell.add(Layer::PolyRes, Rect::new(x, 0, x + w, l));
            cell.add(Layer::GatPoly, Rect::new(x, -head, x + w, 0));
            cell.add(Layer::GatPoly, Rect::new(x, l, x + w, l + head));
        }
        let poly = Rect::new(0, -head, (count - 1) * pitch + w, l + head);

        // Place head contacts exactly Rppd.c from the SalBlock edge
        let bottom_cut = -r.salblock_cont_space - r.cont_size;
        let top_cut = l + r.salblock_cont_space;
        for i in 0..count {
            let x = i * pitch;
            let cuts = centred_cuts(x + r.poly_enc_cont, x + w - r.poly_enc_cont, r.cont_size, r.cont_space);
            for cx in cuts {
                for y in [bottom_cut, top_cut] {
                    cell.add(Layer::Cont, Rect::new(cx, y, cx + r.cont_size, y + r.cont_size));
                }
            }
        }

        // Join neighbours on Metal1 at alternate ends and pad the two free ends
        let inset = (PAD - r.cont_size) / 2;
        let bottom = Rect::new(0, bottom_cut - inset, 0, bottom_cut - inset + PAD);
        let top = Rect::new(0, top_cut - inset, 0, top_cut - inset + PAD);
        let across = |row: &Rect, first: Nm, last: Nm| Rect::new(first * pitch, row.y0, last * pitch + w, row.y1);
        for i in 0..count - 1 {
            let row = if i % 2 == 0 { &top } else { &bottom };
            cell.add(Layer::Metal1, across(row, i, i + 1));
        }
        let last = count - 1;
        let a = across(&bottom, 0, 0);
        let b = if last % 2 == 0 { across(&top, last, last) } else { across(&bottom, last, last) };
        cell.add(Layer::Metal1, a);
        cell.add(Layer::Metal1, b);

        // Cover the bodies with SalBlock and the device with pSD and EXTBlock
        let salblock = Rect::new(-r.salblock_enc_poly, 0, poly.x1 + r.salblock_enc_poly, l);
        let implant = poly.grow(r.psd_enc_rppd.max(r.extblock_enc_rppd).max(r.salblock_enc_poly));
        cell.add(Layer::SalBlock, salblock);
        cell.add(Layer::PSd, implant);
        cell.add(Layer::ExtBlock, implant);

        // Ring the device on SUB, in a subcell of its own
        let inner = implant.grow(RING_SPACE);
        let ring = GuardRing::new(Tap::P, inner.width(), inner.height(), "SUB")?.build(tech);
        let sub = ring.pin.translate(inner.x0, inner.y0);
        cell.place(Rc::new(ring.cell), inner.x0, inner.y0);

        cell.pin("A", Layer::Metal1, a);
        cell.pin("B", Layer::Metal1, b);
        cell.pin("SUB", Layer::Metal1, sub);
        cell.netlist = self.netlist();

        let (dx, dy) = cell.normalise();
        let bbox = cell.bbox();
        Ok(ResistorCell {
            cell,
            a: a.translate(dx, dy),
            b: b.translate(dx, dy),
            sub: sub.translate(dx, dy),
            bbox,
        })
    }
}

fn um(nm: Nm) -> f64 {
    nm as f64 / 1e3
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::bounding_box;

    fn tech() -> Tech {
        Tech::load("ihp-sg13g2").unwrap()
    }

    fn layer_box(cell: &Cell, layer: Layer) -> Option<Rect> {
        let shapes = cell.flat_shapes();
        bounding_box(shapes.iter().filter(|s| s.layer == layer).map(|s| &s.rect))
    }

    fn count(cell: &Cell, layer: Layer) -> usize {
        cell.shapes.iter().filter(|s| s.layer == layer).count()
    }

    #[test]
    fn segments_agree_in_shapes_and_netlist() {
        let t = tech();
        for (w, l, segments) in [(0.5, 5.0, 2), (1.0, 10.0, 5), (0.5, 0.5, 1), (2.0, 20.0, 4)] {
            let resistor = Resistor::new(&t, w, l, segments).unwrap();
            let built = resistor.build(&t).unwrap();
            let cell = &built.cell;
            let n = segments as usize;
            println!("{}: {} bodies, {} devices", cell.name, count(cell, Layer::PolyRes), cell.netlist.elements.len());
            assert_eq!(count(cell, Layer::PolyRes), n);
            assert_eq!(count(cell, Layer::GatPoly), 2 * n);
            assert_eq!(cell.netlist.elements.len(), n);
            assert_eq!(count(cell, Layer::Metal1), (n - 1) + 2);
            assert_eq!(count(cell, Layer::SalBlock), 1);
            assert_eq!(count(cell, Layer::ExtBlock), 1);

            // Check that every body is exactly w by l
            for body in cell.shapes.iter().filter(|s| s.layer == Layer::PolyRes) {
                assert_eq!((body.rect.width(), body.rect.height()), (resistor.w, resistor.l));
            }
        }
    }

    #[test]
    fn netlist_runs_in_series_from_a_to_b() {
        let resistor = Resistor::new(&tech(), 1.0, 10.0, 3).unwrap();
        let nodes: Vec<Vec<String>> = resistor
            .netlist()
            .elements
            .iter()
            .map(|e| match e {
                Element::Device { nodes, model, .. } => {
                    assert_eq!(model, "rppd");
                    nodes.clone()
                }
                other => panic!("unexpected {other:?}"),
            })
            .collect();
        assert_eq!(nodes, vec![vec!["A", "N1", "SUB"], vec!["N1", "N2", "SUB"], vec!["N2", "B", "SUB"]]);
        assert_eq!(resistor.name(), "rppd_w1_l10_s3");
        assert_eq!(Resistor::new(&tech(), 0.5, 10.0, 4).unwrap().name(), "rppd_w0p5_l10_s4");
    }

    #[test]
    fn pins_lie_on_drawn_metal() {
        let t = tech();
        for segments in [1, 2, 3] {
            let built = Resistor::new(&t, 0.5, 5.0, segments).unwrap().build(&t).unwrap();
            let cell = &built.cell;
            let shapes = cell.flat_shapes();
            let mut names: Vec<_> = cell.pins.iter().map(|p| p.name.as_str()).collect();
            names.sort();
            assert_eq!(names, vec!["A", "B", "SUB"]);
            for pin in &cell.pins {
                assert!(
                    shapes.iter().any(|s| s.layer == pin.layer && s.rect.contains(&pin.rect)),
                    "{} floats in {}",
                    pin.name,
                    cell.name
                );
            }
            assert_eq!(cell.pin_named("A").unwrap().rect, built.a);
            assert_eq!(cell.pin_named("B").unwrap().rect, built.b);
            assert_eq!(cell.pin_named("SUB").unwrap().rect, built.sub);
            assert_eq!(built.bbox, cell.bbox());
            assert_eq!((built.bbox.x0, built.bbox.y0), (0, 0));
            assert!(shapes.iter().all(|s| s.rect.on_grid()));
        }
    }

    #[test]
    fn b_ends_where_the_last_segment_is_free() {
        let t = tech();
        let one = Resistor::new(&t, 0.5, 5.0, 1).unwrap().build(&t).unwrap();
        assert!(one.b.y0 > one.a.y1, "one segment: B is at the top");
        let two = Resistor::new(&t, 0.5, 5.0, 2).unwrap().build(&t).unwrap();
        assert_eq!(two.b.y0, two.a.y0, "two segments: B is at the bottom");
        assert!(two.b.x0 > two.a.x1);
    }

    #[test]
    fn layers_keep_their_rule_distances() {
        let t = tech();
        let r = &t.rules;
        let built = Resistor::new(&t, 0.5, 5.0, 2).unwrap().build(&t).unwrap();
        let cell = &built.cell;
        let salblock = layer_box(cell, Layer::SalBlock).unwrap();
        let implant = cell.shapes.iter().find(|s| s.layer == Layer::PSd).unwrap().rect;
        let poly = layer_box(cell, Layer::GatPoly).unwrap();
        assert!(implant.contains(&poly.grow(r.psd_enc_rppd)));
        assert!(implant.contains(&salblock));

        // Check that contacts sit exactly Rppd.c beyond the SalBlock
        for cut in cell.shapes.iter().filter(|s| s.layer == Layer::Cont) {
            let gap = (salblock.y0 - cut.rect.y1).max(cut.rect.y0 - salblock.y1);
            assert_eq!(gap, r.salblock_cont_space, "{:?}", cut.rect);
        }

        // Check that the ring's pSD clears the resistor's pSD and EXTBlock
        let ring = &cell.instances[0];
        let ring_psd = ring
            .cell
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::PSd)
            .map(|s| s.rect.translate(ring.dx, ring.dy));
        for side in ring_psd {
            let dx = (side.x0 - implant.x1).max(implant.x0 - side.x1);
            let dy = (side.y0 - implant.y1).max(implant.y0 - side.y1);
            assert!(dx.max(dy) >= r.psd_space.max(r.extblock_psd_space), "{side:?}");
        }
    }

    #[test]
    fn segment_resistance_by_hand() {
        // Compute 0.5 um by 5 um: 260 ohm/sq over 5 / 0.512 squares, and 35 ohm um / 0.5 um at each end
        let expected = 260.0 * 5.0 / 0.512 + 2.0 * 35.0 / 0.5;
        let resistor = Resistor::new(&tech(), 0.5, 5.0, 2).unwrap();
        let Element::Device { params, .. } = &resistor.netlist().elements[0] else {
            panic!("no device");
        };
        let value = |key: &str| -> f64 {
            let text = &params.iter().find(|(k, _)| k == key).unwrap().1;
            text.trim_end_matches('u').parse::<f64>().unwrap()
        };
        let from_netlist = RppdModel::sg13g2().segment_ohms(value("w"), value("l"));
        println!("rppd 0.5 x 5 um: {from_netlist:.1} ohm per segment, {expected:.1} from the formula");
        assert!((from_netlist - expected).abs() < 0.01);
        assert!((resistor.segment_ohms() - 2679.06).abs() < 0.01);

        // Compute 1 um by 10 um in five segments
        let five = Resistor::new(&tech(), 1.0, 10.0, 5).unwrap();
        let total = 5.0 * five.segment_ohms();
        println!("rppd 1 x 10 um, 5 segments: {total:.1} ohm");
        assert!((total - 5.0 * (260.0 * 10.0 / 1.012 + 70.0)).abs() < 0.01);
    }

    #[test]
    fn bad_parameters_name_the_parameter() {
        let t = tech();
        let cases: Vec<(f64, f64, u32, &str)> = vec![
            (0.0, 5.0, 1, "w"),
            (-0.5, 5.0, 1, "w"),
            (0.45, 5.0, 1, "w"),
            (0.502, 5.0, 1, "w"),
            (f64::NAN, 5.0, 1, "w"),
            (0.5, 0.0, 1, "l"),
            (0.5, -5.0, 1, "l"),
            (0.5, 0.4, 1, "l"),
            (0.5, 5.001, 1, "l"),
            (0.5, 5.0, 0, "segments"),
            (0.5, 5.0, 201, "segments"),
        ];
        for (w, l, segments, parameter) in cases {
            match Resistor::new(&t, w, l, segments) {
                Err(Error::Parameter { parameter: p, .. }) => assert_eq!(p, parameter, "{w} {l} {segments}"),
                other => panic!("{w} {l} {segments}: expected a {parameter} error, got {other:?}"),
            }
        }
    }
}
