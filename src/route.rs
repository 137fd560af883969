//! Channel routing between placed subcells

use std::collections::BTreeMap;

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::{Nm, Rect, GRID};
use crate::tech::{Layer, Tech};

/// Width of a Metal4 track
pub const TRACK: Nm = 300;
/// Centre-to-centre distance of two Metal4 tracks
pub const PITCH: Nm = 1000;
/// Width of a Metal3 riser; it also encloses Via2 and Via3 by 55 nm
pub const RISER: Nm = 300;
/// Length of the landing pad on Metal2 (or Metal4) over a pin, along the riser; it meets Mn.d
const PAD: Nm = 500;
/// Step between the access points tried along a pin
const STEP: Nm = 10 * GRID;

/// Which end of a port's track carries its pin
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
    /// The track runs the whole width, with a pin at each end
    Both,
}

/// One Metal4 track a net, with a Metal3 riser from every pin up or down to it.
/// A riser may cross any subcell, because the primitives draw nothing on Metal3 or Metal4.
pub struct Router {
    cell_name: String,
    tracks: BTreeMap<String, Nm>,
    spans: BTreeMap<String, (Nm, Nm)>,
    risers: Vec<(String, Rect)>,
    pads: Vec<(String, Rect)>,
    requests: Vec<(usize, String, String)>,
}

impl Router {
    /// Tracks at the given centres; see `band` for a channel of them
    pub fn new(cell_name: &str, tracks: &[(String, Nm)]) -> Result<Router> {
        let mut map = BTreeMap::new();
        for (net, y) in tracks {
            if map.insert(net.clone(), *y).is_some() {
                return Err(Error::parameter(cell_name, "nets", format!("{net} has two tracks")));
            }
        }
        let tracks = map;
        Ok(Router {
            cell_name: cell_name.to_string(),
            tracks,
            spans: BTreeMap::new(),
            risers: Vec::new(),
            pads: Vec::new(),
            requests: Vec::new(),
        })
    }

    /// Height of a channel from the lower edge of its first track to the upper edge of its last
    pub fn height(count: usize) -> Nm {
        (count as Nm - 1) * PITCH + TRACK
    }

    /// A channel of tracks in the given order, the lower edge of the first at y0
    pub fn band(nets: &[&str], y0: Nm) -> Vec<(String, Nm)> {
        nets.iter()
            .enumerate()
            .map(|(index, net)| (net.to_string(), y0 + TRACK / 2 + index as Nm * PITCH))
            .collect()
    }

    pub fn track(&self, net: &str) -> Option<Nm> {
        self.tracks.get(net).copied()
    }

    /// Keeps every riser clear of this Metal3 shape, which belongs to no request
    pub fn avoid(&mut self, rect: Rect) {
        self.risers.push((String::new(), rect));
    }

    /// Stretches the track of `net` to reach `x`, where the level above joins it
    pub fn reach(&mut self, net: &str, x: Nm) {
        let span = self.spans.entry(net.to_string()).or_insert((x, x));
        span.0 = span.0.min(x);
        span.1 = span.1.max(x);
    }

    /// Every riser drawn so far, with its net
    pub fn risers(&self) -> Vec<(String, Rect)> {
        self.risers.iter().filter(|(net, _)| !net.is_empty()).cloned().collect()
    }

    /// The ends of the track of `net`, from its leftmost to its rightmost riser or reach
    pub fn span(&self, net: &str) -> Option<(Nm, Nm)> {
        self.spans.get(net).copied()
    }

    /// Asks for a pin of the instance at `index` to be joined to the track of `net`
    pub fn connect(&mut self, index: usize, pin: &str, net: &str) {
        self.requests.push((index, pin.to_string(), net.to_string()));
    }

    /// Joins every pin asked for, the shortest pins first, since they have the fewest places for a riser
    pub fn route(&mut self, tech: &Tech, cell: &mut Cell) -> Result<()> {
        let mut requests = std::mem::take(&mut self.requests);
        let length = |request: &(usize, String, String)| -> Nm {
            cell.instances
                .get(request.0)
                .and_then(|instance| instance.cell.pin_named(&request.1))
                .map(|pin| pin.rect.width().max(pin.rect.height()))
                .unwrap_or(0)
        };
        requests.sort_by_key(|request| length(request));

        // Each riser is drawn as near as its pin allows to the middle of its net's pins, to keep tracks short
        let mut sums: BTreeMap<String, (Nm, Nm)> = BTreeMap::new();
        for (index, pin, net) in &requests {
            if let Some(rect) = cell
                .instances
                .get(*index)
                .and_then(|instance| instance.cell.pin_named(pin).map(|p| p.rect.translate(instance.dx, instance.dy)))
            {
                let sum = sums.entry(net.clone()).or_insert((0, 0));
                // the true middle, not the grid point of Rect::centre: this only aims the
                // riser, whose place is snapped to the grid below
                sum.0 += (rect.x0 + rect.x1) / 2;
                sum.1 += 1;
            }
        }
        for (index, pin, net) in requests {
            let target = sums.get(&net).map(|(total, count)| total / count);
            self.join(tech, cell, index, &pin, &net, target)?;
        }
        Ok(())
    }

    fn join(&mut self, tech: &Tech, cell: &mut Cell, index: usize, pin: &str, net: &str, target: Option<Nm>) -> Result<()> {
        let r = &tech.rules;
        let track = self
            .track(net)
            .ok_or_else(|| Error::parameter(&self.cell_name, "net", format!("{net} has no track")))?;
        let instance = cell
            .instances
            .get(index)
            .ok_or_else(|| Error::parameter(&self.cell_name, "instance", format!("no instance {index}")))?;
        let sub = instance.cell.clone();
        let (dx, dy) = (instance.dx, instance.dy);
        if sub.pin_named(pin).is_none() {
            return Err(Error::Layout {
                cell: self.cell_name.clone(),
                message: format!("{} has no pin {pin}", sub.name),
            });
        }
        let reachable = |layer: Layer| matches!(layer, Layer::Metal1 | Layer::Metal2 | Layer::Metal3 | Layer::Metal4);
        let found = sub
            .pins
            .iter()
            .find(|p| p.name == pin && reachable(p.layer))
            .ok_or_else(|| Error::Layout {
                cell: self.cell_name.clone(),
                message: format!("no pin {pin} of {} lies on a layer that the router reaches", sub.name),
            })?;
        let layer = found.layer;
        let rect = found.rect.translate(dx, dy);

        // Metal2 of the subcell, which the pad on a Metal1 pin must keep clear of
        let shapes = sub.flat_shapes();
        let foreign_metal2: Vec<Rect> = shapes
            .iter()
            .filter(|s| s.layer == Layer::Metal2)
            .map(|s| s.rect.translate(dx, dy))
            .collect();
        let foreign_metal3: Vec<Rect> = shapes
            .iter()
            .filter(|s| s.layer == Layer::Metal3)
            .map(|s| s.rect.translate(dx, dy))
            .collect();

        // Try access points outward from the pin's centre along its long side
        let horizontal = rect.width() >= rect.height();
        let (lo, hi) = if horizontal { (rect.x0, rect.x1) } else { (rect.y0, rect.y1) };
        let margin = RISER / 2;
        if hi - lo < 2 * margin {
            return Err(Error::Layout {
                cell: self.cell_name.clone(),
                message: format!("pin {pin} of {} is too short for a via", sub.name),
            });
        }
        let preferred = match (horizontal, target) {
            (true, Some(x)) => x.clamp(lo + margin, hi - margin),
            _ => (lo + hi) / 2,
        };
        let centre = (preferred / GRID) * GRID;
        let mut offsets = vec![0];
        let mut step = STEP;
        while centre - step >= lo + margin || centre + step <= hi - margin {
            offsets.push(step);
            offsets.push(-step);
            step += STEP;
        }
        for offset in offsets {
            let along = centre + offset;
            if along < lo + margin || along > hi - margin {
                continue;
            }
            let (x, y) = if horizontal {
                (along, ((rect.y0 + rect.y1) / 2 / GRID) * GRID)
            } else {
                (((rect.x0 + rect.x1) / 2 / GRID) * GRID, along)
            };
            // The pad runs along the riser, so that it keeps clear of pads beside it
            let pad = Rect::centred(x, y, RISER, PAD);
            let riser = Rect::new(x - RISER / 2, y.min(track) - RISER / 2, x + RISER / 2, y.max(track) + RISER / 2);

            // Keep the pad and the riser clear of the subcell and of every other pad and riser,
            // of their own net's too, so that no notch forms. A Metal2 pin of 0.2 um or more
            // holds Via2 as it is (V2.c, V2.c1 along the pin), so only a Metal1 pin gets a pad.
            let needs_pad = layer == Layer::Metal1;
            if needs_pad && foreign_metal2.iter().any(|s| spaced(s, &pad) < r.metal2_space) {
                continue;
            }
            if needs_pad && self.pads.iter().any(|(_, s)| spaced(s, &pad) < r.metal2_space) {
                continue;
            }
            if foreign_metal3.iter().any(|s| spaced(s, &riser) < r.metal2_space) {
                continue;
            }
            if self.risers.iter().any(|(_, s)| spaced(s, &riser) < r.metal2_space) {
                continue;
            }

            // Via stack from the pin up to Metal3, the riser, and Via3 onto the track
            let via = |cx: Nm, cy: Nm| Rect::centred(cx, cy, r.via_n_size, r.via_n_size);
            match layer {
                Layer::Metal1 => {
                    cell.add(Layer::Via1, Rect::centred(x, y, r.via1_size, r.via1_size));
                    cell.add(Layer::Metal2, pad);
                    cell.add(Layer::Via2, via(x, y));
                }
                Layer::Metal2 => {
                    cell.add(Layer::Via2, via(x, y));
                }
                Layer::Metal4 => {
                    cell.add(Layer::Metal4, pad);
                    cell.add(Layer::Via3, via(x, y));
                }
                _ => {}
            }
            if needs_pad {
                self.pads.push((net.to_string(), pad));
            }
            cell.add(Layer::Metal3, riser);
            cell.add(Layer::Via3, via(x, track));
            self.risers.push((net.to_string(), riser));
            let span = self.spans.entry(net.to_string()).or_insert((x, x));
            span.0 = span.0.min(x);
            span.1 = span.1.max(x);
            return Ok(());
        }

        // A short Metal1 pin may already have its own Metal2 drop, joined by a Via1 inside the pin;
        // a Via2 on that drop takes the riser up
        if layer == Layer::Metal1 {
            let via1s: Vec<Rect> = shapes
                .iter()
                .filter(|s| s.layer == Layer::Via1)
                .map(|s| s.rect.translate(dx, dy))
                .filter(|v| rect.contains(v))
                .collect();
            for via1 in via1s {
                let (x, y) = via1.centre();
                let (x, y) = ((x / GRID) * GRID, (y / GRID) * GRID);
                let via2 = Rect::centred(x, y, r.via_n_size, r.via_n_size);
                let enclosed = foreign_metal2.iter().any(|m| {
                    m.contains(&via1)
                        && m.contains(&Rect::new(via2.x0 - GRID, via2.y0 - r.metal_n_enc_via, via2.x1 + GRID, via2.y1 + r.metal_n_enc_via))
                });
                let riser = Rect::new(x - RISER / 2, y.min(track) - RISER / 2, x + RISER / 2, y.max(track) + RISER / 2);
                if !enclosed
                    || foreign_metal3.iter().any(|s| spaced(s, &riser) < r.metal2_space)
                    || self.risers.iter().any(|(_, s)| spaced(s, &riser) < r.metal2_space)
                {
                    continue;
                }
                cell.add(Layer::Via2, via2);
                cell.add(Layer::Metal3, riser);
                cell.add(Layer::Via3, Rect::centred(x, track, r.via_n_size, r.via_n_size));
                self.risers.push((net.to_string(), riser));
                let span = self.spans.entry(net.to_string()).or_insert((x, x));
                span.0 = span.0.min(x);
                span.1 = span.1.max(x);
                return Ok(());
            }
        }
        Err(Error::Layout {
            cell: self.cell_name.clone(),
            message: format!("no clear access to pin {pin} of {} for net {net}", sub.name),
        })
    }

    /// Draws every track. A port's track runs out to `left`, `right` or both, with a pin at each end it reaches.
    pub fn finish(self, cell: &mut Cell, ports: &[(&str, Side)], left: Nm, right: Nm) -> Result<()> {
        if !self.requests.is_empty() {
            return Err(Error::Layout {
                cell: self.cell_name.clone(),
                message: "finish called before route".to_string(),
            });
        }
        let half = RISER / 2;
        for (port, _) in ports {
            if !self.spans.contains_key(*port) {
                return Err(Error::Layout {
                    cell: self.cell_name.clone(),
                    message: format!("port {port} has no connection"),
                });
            }
        }
        for (net, (x0, x1)) in &self.spans {
            let y = self.tracks.get(net).copied().ok_or_else(|| Error::Layout {
                cell: self.cell_name.clone(),
                message: format!("{net} reaches out but has no track"),
            })?;
            let side = ports.iter().find(|(port, _)| port == net).map(|(_, side)| *side);
            let start = if matches!(side, Some(Side::Left | Side::Both)) { left } else { x0 - half };
            let end = if matches!(side, Some(Side::Right | Side::Both)) { right } else { x1 + half };
            let track = Rect::new(start, y - TRACK / 2, end, y + TRACK / 2);
            cell.add(Layer::Metal4, track);
            if matches!(side, Some(Side::Left | Side::Both)) {
                cell.pin(net, Layer::Metal4, Rect::new(left, track.y0, left + 2 * RISER, track.y1));
            }
            if matches!(side, Some(Side::Right | Side::Both)) {
                cell.pin(net, Layer::Metal4, Rect::new(right - 2 * RISER, track.y0, right, track.y1));
            }
        }
        Ok(())
    }
}

/// Edge-to-edge distance of two rectangles; negative when they overlap
fn spaced(a: &Rect, b: &Rect) -> Nm {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
    if dx < 0 && dy < 0 {
        return dx.max(dy);
    }
    if dx < 0 {
        return dy;
    }
    if dy < 0 {
        return dx;
    }
    // Corner to corner: the larger of the two gaps is a safe lower bound for the rules used here
    dx.max(dy)
}

#[cfg(test)]
mod tests {
    use std::rc::Rc;

    use super::*;
    use crate::primitives::guard_ring::RingedMos;
    use crate::primitives::mos::Mos;

    fn tech() -> Tech {
        Tech::load("ihp-sg13g2").unwrap()
    }

    fn two_devices() -> Cell {
        let t = tech();
        let n = RingedMos::build(&t, &Mos::new(&t, "sg13_hv_nmos", 2.0, 0.5, 2).unwrap()).unwrap();
        let p = RingedMos::build(&t, &Mos::new(&t, "sg13_hv_pmos", 2.0, 0.5, 2).unwrap()).unwrap();
        let mut cell = Cell::new("pair_of_devices");
        let gap = 3000;
        let px = n.cell.bbox().x1 + gap;
        cell.place(Rc::new(n.cell), 0, 0);
        cell.place(Rc::new(p.cell), px, 0);
        cell
    }

    #[test]
    fn risers_reach_their_tracks_and_ports_get_pins() {
        let t = tech();
        let mut cell = two_devices();
        let b = cell.bbox();
        let mut tracks = Router::band(&["A", "G"], b.y1 + 2000);
        tracks.extend(Router::band(&["VSS"], b.y0 - 2000 - TRACK));
        let mut router = Router::new("pair_of_devices", &tracks).unwrap();
        router.connect(0, "D", "A");
        router.connect(1, "D", "A");
        router.connect(0, "G", "G");
        router.connect(1, "G", "G");
        router.connect(0, "S", "VSS");
        router.connect(0, "B", "VSS");
        router.route(&t, &mut cell).unwrap();
        let ports = [("A", Side::Left), ("G", Side::Right), ("VSS", Side::Both)];
        router.finish(&mut cell, &ports, -1000, 20_000).unwrap();
        println!("routed {} shapes", cell.shapes.len());

        let risers: Vec<_> = cell.shapes.iter().filter(|s| s.layer == Layer::Metal3).map(|s| s.rect).collect();
        assert_eq!(risers.len(), 6);
        for (i, a) in risers.iter().enumerate() {
            for b in &risers[i + 1..] {
                assert!(spaced(a, b) >= 210 || a.overlaps(b), "{a:?} {b:?}");
            }
        }
        let names: Vec<_> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, vec!["A", "G", "VSS", "VSS"]);
        let ends: Vec<_> = cell.pins.iter().map(|p| (p.rect.x0, p.rect.x1)).collect();
        assert_eq!(ends, vec![(-1000, -400), (19_400, 20_000), (-1000, -400), (19_400, 20_000)]);
        assert!(cell.pins.iter().all(|p| p.layer == Layer::Metal4));

        // every pin lies on its own net's track
        let tracks: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Metal4).map(|s| s.rect).collect();
        for pin in &cell.pins {
            assert!(tracks.iter().any(|t| t.contains(&pin.rect)), "{} floats", pin.name);
        }
    }

    #[test]
    fn risers_of_different_nets_never_touch() {
        let t = tech();
        let mut cell = two_devices();
        let top = cell.bbox().y1 + 2000;
        let mut router = Router::new("pair_of_devices", &Router::band(&["D", "S"], top)).unwrap();
        // the drain and source straps of one device lie one above the other
        router.connect(0, "S", "S");
        router.connect(0, "D", "D");
        router.route(&t, &mut cell).unwrap();
        let risers: Vec<_> = cell.shapes.iter().filter(|s| s.layer == Layer::Metal3).map(|s| s.rect).collect();
        assert_eq!(risers.len(), 2);
        assert!(spaced(&risers[0], &risers[1]) >= 210);
    }

    #[test]
    fn bad_requests_fail() {
        let t = tech();
        let mut cell = two_devices();
        let tracks = Router::band(&["A"], 50_000);
        for (index, pin, net) in [(0, "D", "NOPE"), (0, "Q", "A"), (7, "D", "A")] {
            let mut router = Router::new("pair_of_devices", &tracks).unwrap();
            router.connect(index, pin, net);
            assert!(router.route(&t, &mut cell).is_err(), "{index} {pin} {net}");
        }
        assert!(Router::new("x", &Router::band(&["A", "A"], 0)).is_err());
        let router = Router::new("pair_of_devices", &tracks).unwrap();
        assert!(router.finish(&mut cell, &[("A", Side::Left)], 0, 0).is_err());

        // a reach on a net without a track fails at the end
        let mut router = Router::new("pair_of_devices", &tracks).unwrap();
        router.reach("B", 100);
        assert!(router.finish(&mut cell, &[], 0, 0).is_err());
    }

    #[test]
    fn a_short_pin_with_its_own_drop_is_reached_through_the_drop() {
        let t = tech();

        // A 0.4 um Metal1 pin, a Via1 in it and a Metal2 drop through it, with a second drop
        // beside it that leaves no room for a pad
        let mut sub = Cell::new("short_pin");
        let pin = Rect::new(0, 0, 400, 260);
        sub.add(Layer::Metal1, pin);
        sub.add(Layer::Via1, Rect::new(105, 35, 295, 225));
        sub.add(Layer::Metal2, Rect::new(70, -2000, 330, 2000));
        sub.add(Layer::Metal2, Rect::new(540, -2000, 800, 2000));
        sub.pin("P", Layer::Metal1, pin);
        let mut cell = Cell::new("holder");
        cell.place(std::rc::Rc::new(sub), 0, 0);

        let mut router = Router::new("holder", &Router::band(&["P"], 5000)).unwrap();
        router.connect(0, "P", "P");
        router.route(&t, &mut cell).unwrap();
        let via2: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Via2).map(|s| s.rect).collect();
        assert_eq!(via2, vec![Rect::new(105, 35, 295, 225)]);
        assert!(!cell.shapes.iter().any(|s| s.layer == Layer::Metal2), "a pad was drawn");

        // Without the drop there is no way up
        let mut bare = Cell::new("short_pin");
        bare.add(Layer::Metal1, pin);
        bare.add(Layer::Metal2, Rect::new(540, -2000, 800, 2000));
        bare.add(Layer::Metal2, Rect::new(-400, -2000, -140, 2000));
        bare.pin("P", Layer::Metal1, pin);
        let mut cell = Cell::new("holder");
        cell.place(std::rc::Rc::new(bare), 0, 0);
        let mut router = Router::new("holder", &Router::band(&["P"], 5000)).unwrap();
        router.connect(0, "P", "P");
        assert!(router.route(&t, &mut cell).is_err());
    }

    #[test]
    fn spacing_of_rectangles() {
        let a = Rect::new(0, 0, 100, 100);
        assert_eq!(spaced(&a, &Rect::new(300, 0, 400, 100)), 200);
        assert_eq!(spaced(&a, &Rect::new(0, 250, 100, 300)), 150);
        assert!(spaced(&a, &Rect::new(50, 50, 150, 150)) < 0);
    }
}
