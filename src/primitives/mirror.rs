//! Current mirror

use std::rc::Rc;

use super::finger_row::{check_units, enclose, Finger, MatchedCell, Row, RowCell, MAX_UNITS};
use super::name_um;
use crate::cell::{Cell, Netlist};
use crate::error::{Error, Result};
use crate::geometry::{bounding_box, Rect};
use crate::tech::{Layer, Tech};

/// A diode-connected reference of `reference` units and outputs of `outputs[k]` units each,
/// interdigitated in one row between dummies, with a shared source and a ring on B
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Mirror {
    pub finger: Finger,
    pub reference: usize,
    pub outputs: Vec<usize>,
}

/// A built mirror; each unit is named IN, OUT1, ...
pub type MirrorCell = MatchedCell<String>;

impl Mirror {
    /// W (one finger) and L are in um, and the counts are in units of two fingers
    pub fn new(tech: &Tech, device: &str, w: f64, l: f64, reference: usize, outputs: &[usize]) -> Result<Mirror> {
        let list: Vec<String> = outputs.iter().map(|n| n.to_string()).collect();
        let cell = format!("mirror {device} w={w} l={l} reference={reference} outputs={}", list.join(","));
        let finger = Finger::new(tech, &cell, device, w, l)?;
        if reference == 0 {
            return Err(Error::parameter(&cell, "reference", "a ratio of 0: the reference needs 1 or more units"));
        }
        if outputs.is_empty() {
            return Err(Error::parameter(&cell, "outputs", "the list of outputs is empty"));
        }
        if let Some(k) = outputs.iter().position(|&n| n == 0) {
            return Err(Error::parameter(&cell, "outputs", format!("a ratio of 0: OUT{} has no units", k + 1)));
        }
        check_units(&cell, "units", reference + outputs.iter().sum::<usize>(), MAX_UNITS)?;
        Ok(Mirror {
            finger,
            reference,
            outputs: outputs.to_vec(),
        })
    }

    pub fn name(&self) -> String {
        let outputs: Vec<String> = self.outputs.iter().map(|n| n.to_string()).collect();
        format!(
            "mirror_{}_w{}_l{}_r{}_o{}",
            self.finger.type_name(),
            name_um(self.finger.w),
            name_um(self.finger.l),
            self.reference,
            outputs.join("x")
        )
    }

    /// Port names: IN, then OUT1 to OUTk
    fn nets(&self) -> Vec<String> {
        let mut nets = vec!["IN".to_string()];
        nets.extend((1..=self.outputs.len()).map(|k| format!("OUT{k}")));
        nets
    }

    /// Device of each unit, left to right: 0 is the reference and k the output OUTk
    pub fn arrangement(&self) -> Vec<usize> {
        let mut counts = vec![self.reference];
        counts.extend(self.outputs.iter().copied());
        symmetric(&counts)
    }

    pub fn netlist(&self) -> Netlist {
        let nets = self.nets();
        let mut ports = nets.clone();
        ports.extend(["S", "B"].iter().map(|s| s.to_string()));
        let mut elements = Vec::new();
        let mut counters = vec![0usize; nets.len()];
        for device in self.arrangement() {
            counters[device] += 1;
            let prefix = if device == 0 { "R".to_string() } else { format!("O{device}_") };
            elements.push(self.finger.device(format!("{prefix}{}", counters[device]), &nets[device], "IN", "S", 2));
        }
        for i in 1..=2 {
            elements.push(self.finger.device(format!("D{i}"), "S", "S", "S", 1));
        }
        Netlist { ports, elements }
    }

    pub fn build(&self, tech: &Tech) -> Result<MirrorCell> {
        let name = self.name();
        let nets = self.nets();
        let outputs = self.outputs.len();

        // Outputs on the tracks nearest the row, IN above them and tied to the gate strap
        let track = |device: usize| if device == 0 { outputs } else { device - 1 };
        let arrangement = self.arrangement();
        let row = Row {
            finger: self.finger,
            units: arrangement.iter().map(|&d| (track(d), 0)).collect(),
            drain_nets: outputs + 1,
            gate_nets: 1,
            diode: Some(track(0)),
        };
        let built: RowCell = row.build(tech, &name)?;
        let mut cell = Cell::new(name.clone());
        built.draw(&mut cell);

        // Thick oxide, implant, well and the ring on B
        let metal = metal_box(&built.shapes);
        let enclosure = enclose(tech, &mut cell, &self.finger, std::slice::from_ref(&built), metal)?;
        cell.place(Rc::new(enclosure.ring.cell.clone()), enclosure.origin.0, enclosure.origin.1);

        for (device, net) in nets.iter().enumerate() {
            cell.pin(net, Layer::Metal2, built.drains[track(device)]);
        }
        cell.pin("S", Layer::Metal1, built.source);
        cell.pin("B", Layer::Metal1, enclosure.pin);
        cell.netlist = self.netlist();

        let (dx, dy) = cell.normalise();
        let units = arrangement
            .iter()
            .zip(&built.unit_centres)
            .map(|(&d, &(x, y))| (nets[d].clone(), (x + dx, y + dy)))
            .collect();
        Ok(MirrorCell {
            bbox: cell.bbox(),
            cell,
            units,
            dummies: built.dummies.iter().map(|r| r.translate(dx, dy)).collect(),
        })
    }
}

/// Bounding box of the routing metal among some shapes
pub fn metal_box(shapes: &[crate::cell::Shape]) -> Rect {
    let metal = shapes.iter().filter(|s| matches!(s.layer, Layer::Metal1 | Layer::Metal2)).map(|s| &s.rect);
    bounding_box(metal).unwrap_or(Rect::new(0, 0, 0, 0))
}

/// Places units of several devices in a line so that each device's centroid sits on the centre.
///
/// Devices with an odd count put one unit on the positions nearest the centre, the smallest
/// device nearest. The rest go in pairs of positions mirrored about the centre, from the ends
/// inwards, each pair to the device with the most pairs still to place.
pub fn symmetric(counts: &[usize]) -> Vec<usize> {
    let n: usize = counts.iter().sum();
    let mut slots: Vec<Option<usize>> = vec![None; n];
    let mut by_distance: Vec<usize> = (0..n).collect();
    by_distance.sort_by_key(|&i| ((2 * i as i64 - (n as i64 - 1)).abs(), i));

    let mut odd: Vec<usize> = (0..counts.len()).filter(|&d| counts[d] % 2 == 1).collect();
    odd.sort_by_key(|&d| (counts[d], d));
    for (&slot, &device) in by_distance.iter().zip(&odd) {
        slots[slot] = Some(device);
    }

    let mut pairs: Vec<usize> = counts.iter().map(|c| c / 2).collect();
    for i in 0..n / 2 {
        if slots[i].is_some() {
            continue;
        }
        let device = (0..counts.len()).max_by_key(|&d| (pairs[d], std::cmp::Reverse(d))).unwrap_or(0);
        pairs[device] -= 1;
        slots[i] = Some(device);
        slots[n - 1 - i] = Some(device);
    }
    slots.into_iter().map(|s| s.unwrap_or(0)).collect()
}

#[cfg(test)]
mod tests {
    use super::super::finger_row::centroid;
    use super::*;
    use crate::cell::Element;
    use crate::geometry::Nm;

    fn tech() -> Tech {
        Tech::load("ihp-sg13g2").unwrap()
    }

    #[test]
    fn arrangement_is_symmetric_where_counts_allow() {
        assert_eq!(symmetric(&[1, 2]), vec![1, 0, 1]);
        assert_eq!(symmetric(&[2, 2, 4]), vec![2, 0, 1, 2, 2, 1, 0, 2]);
        for counts in [vec![1, 1], vec![1, 3], vec![3, 2, 5], vec![4, 1, 1, 2], vec![2, 7]] {
            let line = symmetric(&counts);
            println!("{counts:?}: {line:?}");
            for (device, &count) in counts.iter().enumerate() {
                assert_eq!(line.iter().filter(|&&d| d == device).count(), count);
            }
        }
    }

    #[test]
    fn outputs_share_the_reference_centroid() {
        let t = tech();
        for (device, reference, outputs) in [
            ("sg13_hv_nmos", 1, vec![2]),
            ("sg13_hv_pmos", 2, vec![2, 4]),
            ("sg13_hv_nmos", 2, vec![1, 3]),
            ("sg13_hv_pmos", 3, vec![2, 5]),
        ] {
            let mirror = Mirror::new(&t, device, 1.0, 0.5, reference, &outputs).unwrap();
            let built = mirror.build(&t).unwrap();
            let pitch = mirror.finger.pitch(&t) as f64;
            let of = |net: &str| -> Vec<(Nm, Nm)> {
                built.units.iter().filter(|(n, _)| n == net).map(|(_, p)| *p).collect()
            };
            let reference_at = centroid(&of("IN"));
            for k in 1..=outputs.len() {
                let at = centroid(&of(&format!("OUT{k}")));
                println!("{}: OUT{k} {:.0} nm from IN", mirror.name(), (at.0 - reference_at.0).abs());
                assert!((at.0 - reference_at.0).abs() <= pitch, "{} OUT{k}", mirror.name());
                assert_eq!(at.1, reference_at.1);
            }
        }
    }

    #[test]
    fn pins_lie_on_drawn_metal() {
        let t = tech();
        let built = Mirror::new(&t, "sg13_hv_pmos", 2.0, 0.5, 2, &[2, 4]).unwrap().build(&t).unwrap();
        let mut names: Vec<_> = built.cell.pins.iter().map(|p| p.name.as_str()).collect();
        names.sort();
        assert_eq!(names, vec!["B", "IN", "OUT1", "OUT2", "S"]);
        let shapes = built.cell.flat_shapes();
        for pin in &built.cell.pins {
            assert!(
                shapes.iter().any(|s| s.layer == pin.layer && s.rect.contains(&pin.rect)),
                "{} floats",
                pin.name
            );
            assert!(built.bbox.contains(&pin.rect));
        }
        assert_eq!((built.bbox.x0, built.bbox.y0), (0, 0));
    }

    #[test]
    fn dummies_and_ring_are_in_place() {
        let t = tech();
        let mirror = Mirror::new(&t, "sg13_hv_nmos", 1.0, 1.0, 1, &[2]).unwrap();
        let built = mirror.build(&t).unwrap();
        assert_eq!(mirror.name(), "mirror_nmos_w1_l1_r1_o2");
        assert_eq!(built.dummies.len(), 2);

        // dummies are shorted devices in the netlist as well
        let shorted = built
            .cell
            .netlist
            .elements
            .iter()
            .filter(|e| matches!(e, Element::Device { nodes, .. } if nodes[..3] == ["S", "S", "S"]))
            .count();
        assert_eq!(shorted, 2);

        // the ring is its own instance, and no tap is drawn in the cell itself
        assert_eq!(built.cell.instances.len(), 1);
        assert!(built.cell.instances[0].cell.name.starts_with("ptap_ring"));
        assert!(!built.cell.shapes.iter().any(|s| s.layer == Layer::PSd));
    }

    #[test]
    fn bad_mirrors_name_the_parameter() {
        let t = tech();
        let cases: Vec<(&str, f64, f64, usize, Vec<usize>, &str)> = vec![
            ("sg13_hv_nmos", 1.0, 0.5, 0, vec![1], "reference"),
            ("sg13_hv_nmos", 1.0, 0.5, 1, vec![], "outputs"),
            ("sg13_hv_nmos", 1.0, 0.5, 1, vec![2, 0], "outputs"),
            ("sg13_hv_nmos", 1.0, 0.5, 1, vec![64], "units"),
            ("sg13_hv_nmos", 1.003, 0.5, 1, vec![1], "W"),
            ("sg13_hv_nmos", 0.2, 0.5, 1, vec![1], "W"),
            ("sg13_hv_nmos", 1.0, 0.4, 1, vec![1], "L"),
            ("sg13_hv_pmos", 1.0, 0.5001, 1, vec![1], "L"),
        ];
        for (device, w, l, reference, outputs, parameter) in cases {
            match Mirror::new(&t, device, w, l, reference, &outputs) {
                Err(Error::Parameter { parameter: p, ref message, .. }) => {
                    println!("{parameter}: {message}");
                    assert_eq!(p, parameter)
                }
                other => panic!("{reference} {outputs:?}: expected a {parameter} error, got {other:?}"),
            }
        }
    }
}
