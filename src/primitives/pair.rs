//! Matched pair

use std::rc::Rc;

use super::finger_row::{check_units, enclose, Finger, MatchedCell, Row, RowCell, MAX_UNITS};
use super::mirror::metal_box;
use super::name_um;
use crate::cell::{Cell, Netlist};
use crate::error::{Error, Result};
use crate::geometry::{Nm, Rect};
use crate::tech::{Layer, Tech};

/// Space between the two rows of a common-centroid pair
const ROW_GAP: Nm = 400;
/// Space from the row's Activ to the first upright join line
const JOIN_GAP: Nm = 300;
/// Width of an upright join line on Metal1, a Via1 with its end enclosure on every side
const JOIN: Nm = 290;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pattern {
    /// One row, A B B A repeated
    Abba,
    /// Two rows, A B B A over B A A B
    CommonCentroid,
}

impl Pattern {
    pub fn parse(cell: &str, text: &str) -> Result<Pattern> {
        match text {
            "abba" => Ok(Pattern::Abba),
            "cc" => Ok(Pattern::CommonCentroid),
            _ => Err(Error::parameter(cell, "pattern", format!("'{text}' is neither abba nor cc"))),
        }
    }

    fn tag(self) -> &'static str {
        match self {
            Pattern::Abba => "abba",
            Pattern::CommonCentroid => "cc",
        }
    }
}

/// Two devices A and B of `units` units each, interdigitated between dummies, with a shared
/// source and a ring on B
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pair {
    pub finger: Finger,
    pub units: usize,
    pub pattern: Pattern,
}

/// A built pair; each unit is A or B
pub type PairCell = MatchedCell<char>;

/// A B B A A B B A ..., of the given length
fn abba(length: usize) -> Vec<usize> {
    (0..length).map(|i| i.div_ceil(2) % 2).collect()
}

impl Pair {
    /// W (one finger) and L are in um, and `units` counts the two-finger units of each device
    pub fn new(tech: &Tech, device: &str, w: f64, l: f64, units: usize, pattern: &str) -> Result<Pair> {
        let cell = format!("pair {device} w={w} l={l} units={units} pattern={pattern}");
        let finger = Finger::new(tech, &cell, device, w, l)?;
        let pattern = Pattern::parse(&cell, pattern)?;
        check_units(&cell, "units", units, MAX_UNITS / 2)?;
        match pattern {
            Pattern::Abba if units < 2 => {
                return Err(Error::parameter(&cell, "units", "ABBA needs 2 or more units of each device"));
            }
            Pattern::CommonCentroid if units % 2 != 0 => {
                return Err(Error::parameter(
                    &cell,
                    "units",
                    format!("{units} is odd; a common centroid puts half of each device in each row"),
                ));
            }
            _ => {}
        }
        Ok(Pair { finger, units, pattern })
    }

    pub fn name(&self) -> String {
        format!(
            "pair_{}_w{}_l{}_u{}_{}",
            self.finger.type_name(),
            name_um(self.finger.w),
            name_um(self.finger.l),
            self.units,
            self.pattern.tag()
        )
    }

    /// Device of each unit, 0 for A and 1 for B, left to right, one list a row from the bottom
    pub fn rows(&self) -> Vec<Vec<usize>> {
        match self.pattern {
            Pattern::Abba => vec![abba(2 * self.units)],
            Pattern::CommonCentroid => {
                let lower = abba(self.units);
                let upper = lower.iter().map(|d| 1 - d).collect();
                vec![lower, upper]
            }
        }
    }

    pub fn netlist(&self) -> Netlist {
        let ports = ["DA", "DB", "GA", "GB", "S", "B"].iter().map(|s| s.to_string()).collect();
        let mut elements = Vec::new();
        let mut counters = [0usize; 2];
        for row in self.rows() {
            for device in row {
                counters[device] += 1;
                let (prefix, drain, gate) = if device == 0 { ("A", "DA", "GA") } else { ("B", "DB", "GB") };
                elements.push(self.finger.device(format!("{prefix}{}", counters[device]), drain, gate, "S", 2));
            }
        }
        for i in 1..=2 * self.rows().len() {
            elements.push(self.finger.device(format!("D{i}"), "S", "S", "S", 1));
        }
        Netlist { ports, elements }
    }

    pub fn build(&self, tech: &Tech) -> Result<PairCell> {
        let r = &tech.rules;
        let name = self.name();
        let mut cell = Cell::new(name.clone());

        // Rows stacked upwards, each with its own tracks
        let mut rows: Vec<RowCell> = Vec::new();
        for devices in self.rows() {
            let row = Row {
                finger: self.finger,
                units: devices.iter().map(|&d| (d, d)).collect(),
                drain_nets: 2,
                gate_nets: 2,
                diode: None,
            };
            let built = row.build(tech, &name)?;
            let dy = rows.last().map_or(0, |below| below.extent.y1 + ROW_GAP - built.extent.y0);
            rows.push(built.moved(0, dy));
        }
        for row in &rows {
            row.draw(&mut cell);
        }

        // Join the rows: sources on the left, drain and gate tracks on the right
        if rows.len() > 1 {
            let (lower, upper) = (&rows[0], &rows[rows.len() - 1]);
            let left = lower.activ.x0 - JOIN_GAP - JOIN;
            cell.add(Layer::Metal1, Rect::new(left, lower.source.y0, left + JOIN, upper.source.y1));
            for row in &rows {
                cell.add(Layer::Metal1, Rect::new(left, row.source.y0, row.source.x0, row.source.y1));
            }
            let tracks = |row: &RowCell| -> Vec<Rect> { row.drains.iter().chain(&row.gates).copied().collect() };
            for (i, (low, high)) in tracks(lower).into_iter().zip(tracks(upper)).enumerate() {
                let x0 = lower.activ.x1 + JOIN_GAP + i as Nm * (JOIN + r.metal1_space);
                let (cx, via) = (x0 + JOIN / 2, r.via1_size);
                for track in [low, high] {
                    let cy = track.centre().1;
                    cell.add(Layer::Metal2, Rect::new(track.x1, track.y0, x0 + JOIN, track.y1));
                    cell.add(Layer::Via1, Rect::centred(cx, cy, via, via));
                }
                let reach = JOIN / 2;
                cell.add(Layer::Metal1, Rect::new(x0, low.centre().1 - reach, x0 + JOIN, high.centre().1 + reach));
            }
        }

        // Thick oxide, implant, well and the ring on B
        let metal = metal_box(&cell.shapes);
        let enclosure = enclose(tech, &mut cell, &self.finger, &rows, metal)?;
        cell.place(Rc::new(enclosure.ring.cell.clone()), enclosure.origin.0, enclosure.origin.1);

        let lower = &rows[0];
        cell.pin("DA", Layer::Metal2, lower.drains[0]);
        cell.pin("DB", Layer::Metal2, lower.drains[1]);
        cell.pin("GA", Layer::Metal2, lower.gates[0]);
        cell.pin("GB", Layer::Metal2, lower.gates[1]);
        cell.pin("S", Layer::Metal1, lower.source);
        cell.pin("B", Layer::Metal1, enclosure.pin);
        cell.netlist = self.netlist();

        let (dx, dy) = cell.normalise();
        let mut units = Vec::new();
        let mut dummies = Vec::new();
        for (devices, row) in self.rows().iter().zip(&rows) {
            for (&d, &(x, y)) in devices.iter().zip(&row.unit_centres) {
                units.push((if d == 0 { 'A' } else { 'B' }, (x + dx, y + dy)));
            }
            dummies.extend(row.dummies.iter().map(|r| r.translate(dx, dy)));
        }
        Ok(PairCell {
            bbox: cell.bbox(),
            cell,
            units,
            dummies,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::super::finger_row::centroid;
    use super::*;
    use crate::cell::Element;

    fn tech() -> Tech {
        Tech::load("ihp-sg13g2").unwrap()
    }

    fn gallery_like(t: &Tech) -> Vec<Pair> {
        vec![
            Pair::new(t, "sg13_hv_nmos", 1.0, 0.5, 2, "abba").unwrap(),
            Pair::new(t, "sg13_hv_pmos", 2.0, 2.0, 4, "abba").unwrap(),
            Pair::new(t, "sg13_hv_nmos", 2.0, 2.0, 4, "cc").unwrap(),
            Pair::new(t, "sg13_hv_pmos", 1.0, 0.5, 2, "cc").unwrap(),
            Pair::new(t, "sg13_hv_pmos", 1.0, 0.5, 3, "abba").unwrap(),
        ]
    }

    #[test]
    fn patterns_read_as_named() {
        assert_eq!(abba(8), vec![0, 1, 1, 0, 0, 1, 1, 0]);
        let t = tech();
        let cc = Pair::new(&t, "sg13_hv_nmos", 1.0, 0.5, 4, "cc").unwrap();
        assert_eq!(cc.rows(), vec![vec![0, 1, 1, 0], vec![1, 0, 0, 1]]);
        assert_eq!(cc.name(), "pair_nmos_w1_l0p5_u4_cc");
    }

    #[test]
    fn a_and_b_share_a_centroid() {
        let t = tech();
        for pair in gallery_like(&t) {
            let built = pair.build(&t).unwrap();
            let pitch = pair.finger.pitch(&t) as f64;
            let of = |device: char| -> Vec<(Nm, Nm)> {
                built.units.iter().filter(|(d, _)| *d == device).map(|(_, p)| *p).collect()
            };
            let (a, b) = (centroid(&of('A')), centroid(&of('B')));
            println!("{}: A {a:?}, B {b:?}", pair.name());
            assert_eq!(of('A').len(), pair.units);
            assert!((a.0 - b.0).abs() <= pitch && (a.1 - b.1).abs() <= pitch, "{}", pair.name());
            if pair.units % 2 == 0 {
                assert_eq!(a, b, "{}", pair.name());
            }
        }
    }

    #[test]
    fn pins_lie_on_drawn_metal() {
        let t = tech();
        for pair in gallery_like(&t) {
            let built = pair.build(&t).unwrap();
            let mut names: Vec<_> = built.cell.pins.iter().map(|p| p.name.as_str()).collect();
            names.sort();
            assert_eq!(names, vec!["B", "DA", "DB", "GA", "GB", "S"]);
            let shapes = built.cell.flat_shapes();
            for pin in &built.cell.pins {
                assert!(
                    shapes.iter().any(|s| s.layer == pin.layer && s.rect.contains(&pin.rect)),
                    "{} {} floats",
                    pair.name(),
                    pin.name
                );
                assert!(built.bbox.contains(&pin.rect));
            }
            assert!(shapes.iter().all(|s| s.rect.on_grid()), "{} is off the grid", pair.name());
        }
    }

    #[test]
    fn dummies_close_every_row_and_the_ring_is_an_instance() {
        let t = tech();
        for pair in gallery_like(&t) {
            let built = pair.build(&t).unwrap();
            let rows = pair.rows().len();
            assert_eq!(built.dummies.len(), 2 * rows);
            let shorted = built
                .cell
                .netlist
                .elements
                .iter()
                .filter(|e| matches!(e, Element::Device { nodes, .. } if nodes[..3] == ["S", "S", "S"]))
                .count();
            assert_eq!(shorted, 2 * rows);

            // the ring alone is a subcell, and the well of a PMOS pair is tied only through it
            assert_eq!(built.cell.instances.len(), 1, "{}", pair.name());
            let ring = &built.cell.instances[0].cell;
            let expected = if pair.finger.kind == super::super::mos::MosKind::Pmos { "ntap_ring" } else { "ptap_ring" };
            assert!(ring.name.starts_with(expected), "{}", ring.name);
            let activ = built.cell.shapes.iter().filter(|s| s.layer == Layer::Activ).count();
            assert_eq!(activ, rows, "{} draws a tap of its own", pair.name());
        }
    }

    #[test]
    fn bad_pairs_name_the_parameter() {
        let t = tech();
        let cases: Vec<(&str, f64, f64, usize, &str, &str)> = vec![
            ("sg13_hv_nmos", 1.0, 0.5, 3, "cc", "units"),
            ("sg13_hv_nmos", 1.0, 0.5, 0, "abba", "units"),
            ("sg13_hv_nmos", 1.0, 0.5, 0, "cc", "units"),
            ("sg13_hv_nmos", 1.0, 0.5, 1, "abba", "units"),
            ("sg13_hv_nmos", 1.0, 0.5, 33, "abba", "units"),
            ("sg13_hv_nmos", 1.0, 0.5, 2, "abab", "pattern"),
            ("sg13_hv_nmos", 1.0025, 0.5, 2, "abba", "W"),
            ("sg13_hv_pmos", 0.29, 0.5, 2, "abba", "W"),
            ("sg13_hv_nmos", 1.0, 0.4, 2, "abba", "L"),
            ("sg13_hv_pmos", 1.0, 0.501, 2, "cc", "L"),
            ("sg13_hv_pmos", 1.0, -1.0, 2, "cc", "L"),
        ];
        for (device, w, l, units, pattern, parameter) in cases {
            match Pair::new(&t, device, w, l, units, pattern) {
                Err(Error::Parameter { parameter: p, ref message, .. }) => {
                    println!("{parameter}: {message}");
                    assert_eq!(p, parameter)
                }
                other => panic!("{units} {pattern}: expected a {parameter} error, got {other:?}"),
            }
        }
    }
}
