//! 3.3 V logic

use std::collections::BTreeMap;
use std::rc::Rc;

use crate::cell::{Cell, Element, Netlist};
use crate::error::{Error, Result};
use crate::geometry::{bounding_box, Nm, Rect};
use crate::primitives::guard_ring::{GuardRing, Tap};
use crate::primitives::mos::{Mos, MosCell, MosKind};
use crate::tech::{Layer, Tech};

/// Activ space between neighbouring devices of a row
const DEVICE_GAP: Nm = 600;
/// Width of a Metal2 drop and of a Metal1 channel track; both enclose Via1 by 35 nm
const WIRE: Nm = 260;
/// Centre spacing of the channel tracks
const TRACK_PITCH: Nm = 500;
/// Least centre spacing of two drops at different places: the wire and Mn.b
const SLOT_PITCH: Nm = 470;
/// Reach of a wire past the centre of its end via: half the via and its end cap
const REACH: Nm = 145;
/// Space between a ring and the nearest channel track
const CHANNEL_MARGIN: Nm = 300;
/// Space between two tracks that share a line
const TRACK_SPACE: Nm = 300;
/// Shortest track, which keeps it over M1.d
const TRACK_MIN: Nm = 400;

/// One transistor of a gate, with the gate's own net names
#[derive(Clone, Debug)]
pub struct Device {
    pub mos: Mos,
    pub d: String,
    pub g: String,
    pub s: String,
}

/// A CMOS gate: its devices and the ports that the level above joins
#[derive(Clone, Debug)]
pub struct Gate {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

/// Every gate of the 3.3 V library at the sizes the ramp uses
pub struct Library {
    pub inv_x1: Gate,
    pub inv_x2: Gate,
    pub inv_delay: Gate,
    pub nand2: Gate,
    pub nor2: Gate,
    pub dff_set: Gate,
}

impl Library {
    pub fn new(tech: &Tech) -> Result<Library> {
        Ok(Library {
            inv_x1: inverter(tech, "inv_x1", 0.6, 1.2, 0.45)?,
            inv_x2: inverter(tech, "inv_x2", 1.2, 2.4, 0.45)?,
            inv_delay: inverter(tech, "inv_delay", 0.6, 0.6, 1.8)?,
            nand2: nand2(tech)?,
            nor2: nor2(tech)?,
            dff_set: dff_set(tech)?,
        })
    }

    pub fn gates(&self) -> Vec<&Gate> {
        vec![&self.inv_x1, &self.inv_x2, &self.inv_delay, &self.nand2, &self.nor2, &self.dff_set]
    }
}

fn device(tech: &Tech, kind: &str, w: f64, l: f64, d: &str, g: &str, s: &str) -> Result<Device> {
    Ok(Device {
        mos: Mos::new(tech, kind, w, l, 2)?,
        d: d.to_string(),
        g: g.to_string(),
        s: s.to_string(),
    })
}

fn ports(names: &[&str]) -> Vec<String> {
    names.iter().map(|s| s.to_string()).collect()
}

/// Inverter with NMOS and PMOS of the given total widths, two fingers each
pub fn inverter(tech: &Tech, name: &str, wn: f64, wp: f64, l: f64) -> Result<Gate> {
    Ok(Gate {
        name: name.to_string(),
        ports: ports(&["A", "Y", "VDD", "VSS"]),
        devices: vec![
            device(tech, "sg13_hv_nmos", wn, l, "Y", "A", "VSS")?,
            device(tech, "sg13_hv_pmos", wp, l, "Y", "A", "VDD")?,
        ],
    })
}

pub fn nand2(tech: &Tech) -> Result<Gate> {
    let (n, p, l) = ("sg13_hv_nmos", "sg13_hv_pmos", 0.45);
    Ok(Gate {
        name: "nand2".to_string(),
        ports: ports(&["A", "B", "Y", "VDD", "VSS"]),
        devices: vec![
            device(tech, n, 1.2, l, "Y", "A", "X")?,
            device(tech, n, 1.2, l, "X", "B", "VSS")?,
            device(tech, p, 1.2, l, "Y", "A", "VDD")?,
            device(tech, p, 1.2, l, "Y", "B", "VDD")?,
        ],
    })
}

pub fn nor2(tech: &Tech) -> Result<Gate> {
    let (n, p, l) = ("sg13_hv_nmos", "sg13_hv_pmos", 0.45);
    Ok(Gate {
        name: "nor2".to_string(),
        ports: ports(&["A", "B", "Y", "VDD", "VSS"]),
        devices: vec![
            device(tech, n, 0.6, l, "Y", "A", "VSS")?,
            device(tech, n, 0.6, l, "Y", "B", "VSS")?,
            device(tech, p, 2.4, l, "X", "A", "VDD")?,
            device(tech, p, 2.4, l, "Y", "B", "X")?,
        ],
    })
}

/// Flip-flop that takes D on the falling edge of CK, with an asynchronous set.
/// The master is a transmission gate and a NOR2 that SET forces low, the slave a transmission
/// gate and a NAND2 that SET forces high, so Q rises at once and both latches agree when SET falls.
pub fn dff_set(tech: &Tech) -> Result<Gate> {
    let (n, p, l) = ("sg13_hv_nmos", "sg13_hv_pmos", 0.45);
    let mut devices = Vec::new();
    let mut inverter = |a: &str, y: &str| -> Result<()> {
        devices.push(device(tech, n, 0.6, l, y, a, "VSS")?);
        devices.push(device(tech, p, 1.2, l, y, a, "VDD")?);
        Ok(())
    };

    // Clock and set complements
    inverter("CK", "CKN")?;
    inverter("SET", "SETN")?;

    // Master, open while CK is high
    inverter("M2", "M3")?;
    let mut tail = vec![
        device(tech, n, 0.6, l, "M1", "CK", "D")?,
        device(tech, p, 0.6, l, "M1", "CKN", "D")?,
        device(tech, n, 0.6, l, "M2", "M1", "VSS")?,
        device(tech, n, 0.6, l, "M2", "SET", "VSS")?,
        device(tech, p, 2.4, l, "MP", "SET", "VDD")?,
        device(tech, p, 2.4, l, "M2", "M1", "MP")?,
        device(tech, n, 0.6, l, "M1", "CKN", "M3")?,
        device(tech, p, 0.6, l, "M1", "CK", "M3")?,
    ];
    devices.append(&mut tail);

    // Slave, open while CK is low
    let mut slave = vec![
        device(tech, n, 0.6, l, "S1", "CKN", "M2")?,
        device(tech, p, 0.6, l, "S1", "CK", "M2")?,
        device(tech, n, 1.2, l, "Q", "S1", "SN")?,
        device(tech, n, 1.2, l, "SN", "SETN", "VSS")?,
        device(tech, p, 1.2, l, "Q", "S1", "VDD")?,
        device(tech, p, 1.2, l, "Q", "SETN", "VDD")?,
        device(tech, n, 0.6, l, "S2", "Q", "VSS")?,
        device(tech, p, 1.2, l, "S2", "Q", "VDD")?,
        device(tech, n, 0.6, l, "S1", "CK", "S2")?,
        device(tech, p, 0.6, l, "S1", "CKN", "S2")?,
    ];
    devices.append(&mut slave);

    Ok(Gate {
        name: "dff_set".to_string(),
        ports: ports(&["D", "CK", "SET", "Q", "VDD", "VSS"]),
        devices,
    })
}

impl Gate {
    /// The gate as a cell of its own, in its own rings
    pub fn build(&self, tech: &Tech) -> Result<Cell> {
        let nets: BTreeMap<String, String> = self.ports.iter().map(|p| (p.clone(), p.clone())).collect();
        let placed = [Placed {
            gate: self,
            instance: "",
            nets,
        }];
        let port_refs: Vec<&str> = self.ports.iter().map(|s| s.as_str()).collect();
        let mut cell = draw(tech, &self.name, &placed, &port_refs)?;

        // The netlist is the devices themselves
        let mut counts = BTreeMap::new();
        let mut elements = Vec::new();
        for device in &self.devices {
            let letter = match device.mos.kind {
                MosKind::Nmos => "N",
                MosKind::Pmos => "P",
            };
            let count = counts.entry(letter).or_insert(0);
            *count += 1;
            let body = body_of(device.mos.kind);
            elements.push(Element::Subcell {
                name: format!("{letter}{count}"),
                cell: device.mos.name(),
                nodes: vec![device.d.clone(), device.g.clone(), device.s.clone(), body.to_string()],
            });
        }
        cell.netlist = Netlist {
            ports: self.ports.clone(),
            elements,
        };
        Ok(cell)
    }
}

/// A gate placed in a row, with a net of the row for each of its ports
pub struct Placed<'a> {
    pub gate: &'a Gate,
    /// Prefix of the gate's inner nets; empty for a gate alone
    pub instance: &'a str,
    pub nets: BTreeMap<String, String>,
}

fn body_of(kind: MosKind) -> &'static str {
    match kind {
        MosKind::Nmos => "VSS",
        MosKind::Pmos => "VDD",
    }
}

/// A device of the row with its nets and where it was put
struct RowDevice {
    built: Rc<MosCell>,
    kind: MosKind,
    d: String,
    g: String,
    s: String,
    dx: Nm,
    dy: Nm,
}

impl RowDevice {
    fn at(&self, r: &Rect) -> Rect {
        r.translate(self.dx, self.dy)
    }

    /// Pins that need a drop to the channel: (pin, net, strap)
    fn drops(&self) -> Vec<(char, String, Rect)> {
        let rail = body_of(self.kind);
        let mut out = Vec::new();
        if self.s != rail {
            out.push(('S', self.s.clone(), self.at(&self.built.source)));
        }
        out.push(('G', self.g.clone(), self.at(&self.built.gate)));
        out.push(('D', self.d.clone(), self.at(&self.built.drain)));
        out
    }

    /// Every way to place the drops along their straps, the plain order first
    fn options(&self) -> Vec<Vec<(String, Nm)>> {
        let drops = self.drops();
        let candidates: Vec<Vec<Nm>> = drops
            .iter()
            .map(|(pin, _, strap)| {
                let (lo, hi) = (strap.x0 + REACH, strap.x1 - REACH);
                let mut xs = Vec::new();
                let first = match pin {
                    'S' => lo,
                    'D' => hi,
                    _ => (lo + hi) / 2 / 5 * 5,
                };
                xs.push(first);
                let mut x = lo;
                while x <= hi {
                    if x != first {
                        xs.push(x);
                    }
                    x += SLOT_PITCH / 2 / 5 * 5;
                }
                if hi != first && !xs.contains(&hi) {
                    xs.push(hi);
                }
                xs
            })
            .collect();
        let mut out = Vec::new();
        let mut choice = vec![0usize; drops.len()];
        loop {
            let xs: Vec<Nm> = choice.iter().enumerate().map(|(i, &c)| candidates[i][c]).collect();
            let apart = (0..xs.len()).all(|i| (i + 1..xs.len()).all(|j| (xs[i] - xs[j]).abs() >= SLOT_PITCH));
            if apart {
                out.push(drops.iter().zip(&xs).map(|((_, net, _), &x)| (net.clone(), x)).collect());
            }
            let mut i = 0;
            loop {
                if i == choice.len() {
                    return out;
                }
                choice[i] += 1;
                if choice[i] < candidates[i].len() {
                    break;
                }
                choice[i] = 0;
                i += 1;
            }
        }
    }
}

/// Two drops from opposite rows clash unless they lie a slot apart or meet on one net
fn clash(a: &(String, Nm), b: &(String, Nm)) -> bool {
    let distance = (a.1 - b.1).abs();
    distance < SLOT_PITCH && !(distance == 0 && a.0 == b.0)
}

/// Draws gates side by side: NMOS in one p-tap ring, PMOS above in one n-tap ring, and a channel of
/// Metal1 tracks between the rings that Metal2 drops from every strap reach. Ports get pins on their tracks.
pub fn draw(tech: &Tech, name: &str, gates: &[Placed], ports: &[&str]) -> Result<Cell> {
    let r = &tech.rules;
    let layout_error = |message: String| Error::Layout {
        cell: name.to_string(),
        message,
    };

    // Expand every gate into devices on the row's nets
    let mut built: BTreeMap<String, Rc<MosCell>> = BTreeMap::new();
    let mut rows: [Vec<RowDevice>; 2] = [Vec::new(), Vec::new()];
    let mut cursor: Nm = 0;
    for placed in gates {
        for port in &placed.gate.ports {
            if !placed.nets.contains_key(port) {
                return Err(layout_error(format!("port {port} of {} has no net", placed.gate.name)));
            }
        }
        let net = |local: &str| -> String {
            match placed.nets.get(local) {
                Some(global) => global.clone(),
                None => format!("{}{local}", placed.instance),
            }
        };
        let mut ends = [cursor, cursor];
        for device in &placed.gate.devices {
            let key = device.mos.name();
            if !built.contains_key(&key) {
                built.insert(key.clone(), Rc::new(device.mos.build(tech)?));
            }
            let mos = built[&key].clone();
            let row = match device.mos.kind {
                MosKind::Nmos => 0,
                MosKind::Pmos => 1,
            };
            let (d, g, s) = (net(&device.d), net(&device.g), net(&device.s));
            let rail = body_of(device.mos.kind);
            let other = if rail == "VSS" { "VDD" } else { "VSS" };
            if d == rail || d == other || g == rail || g == other || s == other {
                return Err(layout_error(format!(
                    "{} in {} ties a drain or gate to a rail, or a source to the other rail",
                    device.mos.name(),
                    placed.gate.name
                )));
            }
            let width = mos.activ.width();
            rows[row].push(RowDevice {
                built: mos,
                kind: device.mos.kind,
                d,
                g,
                s,
                dx: ends[row],
                dy: 0,
            });
            ends[row] += width + DEVICE_GAP;
        }
        cursor = ends[0].max(ends[1]);
    }
    if rows[0].is_empty() || rows[1].is_empty() {
        return Err(layout_error("a row needs NMOS and PMOS".to_string()));
    }

    // Place the drops, the NMOS row first; a PMOS device that clashes on every option moves the NMOS under it
    let mut choices: [Vec<Vec<(String, Nm)>>; 2] = [Vec::new(), Vec::new()];
    for device in &rows[0] {
        choices[0].push(device.options().into_iter().next().ok_or_else(|| {
            layout_error(format!("no room for the drops of {}", device.built.cell.name))
        })?);
    }
    for device in &rows[1] {
        let options = device.options();
        let fits = |option: &Vec<(String, Nm)>, lower: &[Vec<(String, Nm)>]| {
            option
                .iter()
                .all(|a| lower.iter().flatten().all(|b| !clash(a, b)))
        };
        if let Some(option) = options.iter().find(|option| fits(option, &choices[0])) {
            choices[1].push(option.clone());
            continue;
        }
        let span = device.at(&device.built.keepout);
        let under: Vec<usize> = (0..rows[0].len())
            .filter(|&i| {
                let k = rows[0][i].at(&rows[0][i].built.keepout);
                k.x0 < span.x1 && span.x0 < k.x1
            })
            .collect();
        let mut found = false;
        'search: for option in &options {
            let mut trial = choices[0].clone();
            for &i in &under {
                let placed_above = &choices[1];
                let pick = rows[0][i].options().into_iter().find(|lower| {
                    lower.iter().all(|b| option.iter().all(|a| !clash(a, b)))
                        && lower.iter().all(|b| placed_above.iter().flatten().all(|a| !clash(a, b)))
                });
                match pick {
                    Some(lower) => trial[i] = lower,
                    None => continue 'search,
                }
            }
            if fits(option, &trial) {
                choices[0] = trial;
                choices[1].push(option.clone());
                found = true;
                break;
            }
        }
        if !found {
            return Err(layout_error(format!(
                "the drops of {} clash with the NMOS row on every option",
                device.built.cell.name
            )));
        }
    }

    // Spans of the nets, then one line of the channel each, shared by nets that do not overlap
    let mut spans: BTreeMap<String, (Nm, Nm)> = BTreeMap::new();
    for (net, x) in choices.iter().flatten().flatten() {
        let span = spans.entry(net.clone()).or_insert((*x, *x));
        span.0 = span.0.min(*x);
        span.1 = span.1.max(*x);
    }
    for port in ports {
        if !["VDD", "VSS"].contains(port) && !spans.contains_key(*port) {
            return Err(layout_error(format!("port {port} reaches no device")));
        }
    }
    let mut order: Vec<(String, Nm, Nm)> = spans
        .iter()
        .map(|(net, (x0, x1))| {
            let (mut lo, mut hi) = (x0 - REACH, x1 + REACH);
            if hi - lo < TRACK_MIN {
                let extra = TRACK_MIN - (hi - lo);
                lo -= extra / 2 / 5 * 5;
                hi = lo + TRACK_MIN;
            }
            (net.clone(), lo, hi)
        })
        .collect();
    order.sort_by_key(|(net, lo, _)| (*lo, net.clone()));
    let mut lines: Vec<Nm> = Vec::new();
    let mut line_of: BTreeMap<String, (usize, Nm, Nm)> = BTreeMap::new();
    for (net, lo, hi) in order {
        let line = match lines.iter().position(|&end| lo >= end + TRACK_SPACE) {
            Some(line) => line,
            None => {
                lines.push(Nm::MIN / 2);
                lines.len() - 1
            }
        };
        lines[line] = hi;
        line_of.insert(net, (line, lo, hi));
    }

    // Rings around both rows, over the x range of both
    let hull = |row: &[RowDevice]| bounding_box(row.iter().map(|d| d.at(&d.built.keepout)).collect::<Vec<_>>().iter()).unwrap();
    let (hull_n, hull_p) = (hull(&rows[0]), hull(&rows[1]));
    let (x0, x1) = (hull_n.x0.min(hull_p.x0), hull_n.x1.max(hull_p.x1));
    let band = GuardRing::width(tech);
    let inner_n = Rect::new(x0, hull_n.y0, x1, hull_n.y1);
    let outer_n = inner_n.grow(band);
    let first_track = outer_n.y1 + CHANNEL_MARGIN + WIRE / 2;
    let track_y = |line: usize| first_track + line as Nm * TRACK_PITCH;
    let outer_p_y0 = track_y(lines.len() - 1) + WIRE / 2 + CHANNEL_MARGIN;
    let lift = outer_p_y0 + band - hull_p.y0;
    for device in rows[1].iter_mut() {
        device.dy = lift;
    }
    let inner_p = Rect::new(x0, hull_p.y0 + lift, x1, hull_p.y1 + lift);
    let outer_p = inner_p.grow(band);
    if outer_p.y0 - r.nwell_enc_ntap < outer_n.y1 + r.nwell_ptap_space {
        return Err(layout_error("the channel is too low for the well spacing".to_string()));
    }

    let mut cell = Cell::new(name);
    let ring_n = GuardRing::new(Tap::P, inner_n.width(), inner_n.height(), "VSS")?.build(tech);
    let ring_p = GuardRing::new(Tap::N, inner_p.width(), inner_p.height(), "VDD")?.build(tech);
    cell.place(Rc::new(ring_n.cell.clone()), inner_n.x0, inner_n.y0);
    cell.place(Rc::new(ring_p.cell.clone()), inner_p.x0, inner_p.y0);
    let inset = (band - r.cont_size) / 2 - r.metal1_endcap_cont;

    // One thick oxide over each row, and one well over the PMOS ring, so that no gap opens between devices
    for keepouts in [hull_n, hull_p.translate(0, lift)] {
        cell.add(Layer::ThickGateOx, keepouts.grow(-r.tgo_activ_space));
    }
    cell.add(Layer::NWell, outer_p.grow(r.nwell_enc_ntap));

    // Devices, drops and rail stubs
    let via = |cell: &mut Cell, x: Nm, y: Nm| cell.add(Layer::Via1, Rect::centred(x, y, r.via1_size, r.via1_size));
    for (row, devices) in rows.iter().enumerate() {
        for (index, device) in devices.iter().enumerate() {
            cell.place(Rc::new(device.built.cell.clone()), device.dx, device.dy);
            let straps = device.drops();
            for ((_, net, strap), (_, x)) in straps.iter().zip(&choices[row][index]) {
                let (_, y_strap) = strap.centre();
                let y_track = track_y(line_of[net].0);
                via(&mut cell, *x, y_strap);
                via(&mut cell, *x, y_track);
                cell.add(
                    Layer::Metal2,
                    Rect::new(x - WIRE / 2, y_strap.min(y_track) - REACH, x + WIRE / 2, y_strap.max(y_track) + REACH),
                );
            }
            if device.s == body_of(device.kind) {
                let source = device.at(&device.built.source);
                let ring_bottom = if row == 0 { inner_n.y0 } else { inner_p.y0 } - inset - 100;
                cell.add(Layer::Metal1, Rect::new(source.x0, ring_bottom, source.x0 + WIRE, source.y1));
            }
        }
    }

    // Channel tracks, and pins on the ports' tracks and on the rings
    for (net, (line, lo, hi)) in &line_of {
        let y = track_y(*line);
        let track = Rect::new(*lo, y - WIRE / 2, *hi, y + WIRE / 2);
        cell.add(Layer::Metal1, track);
        if ports.contains(&net.as_str()) {
            cell.pin(net, Layer::Metal1, track);
        }
    }
    cell.pin("VSS", Layer::Metal1, ring_n.pin.translate(inner_n.x0, inner_n.y0));
    cell.pin(
        "VDD",
        Layer::Metal1,
        Rect::new(outer_p.x0 + inset, inner_p.y1 + inset, outer_p.x1 - inset, outer_p.y1 - inset),
    );
    cell.normalise();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load("ihp-sg13g2").unwrap()
    }

    #[test]
    fn every_gate_builds_with_its_ports_on_metal() {
        let t = tech();
        let library = Library::new(&t).unwrap();
        for gate in library.gates() {
            let cell = gate.build(&t).unwrap();
            let shapes = cell.flat_shapes();
            for port in &gate.ports {
                let pin = cell.pin_named(port).unwrap_or_else(|| panic!("{}: no pin {port}", gate.name));
                assert!(
                    shapes.iter().any(|s| s.layer == pin.layer && s.rect.contains(&pin.rect)),
                    "{}: pin {port} floats",
                    gate.name
                );
            }
            assert_eq!(cell.netlist.elements.len(), gate.devices.len());
            println!("{}: {} x {} nm", gate.name, cell.bbox().width(), cell.bbox().height());
        }
    }

    #[test]
    fn drops_keep_apart_on_metal2() {
        let t = tech();
        let library = Library::new(&t).unwrap();
        for gate in library.gates() {
            let cell = gate.build(&t).unwrap();
            let metal2: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Metal2).map(|s| s.rect).collect();
            for (i, a) in metal2.iter().enumerate() {
                for b in &metal2[i + 1..] {
                    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
                    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
                    let one_slot = a.x0 == b.x0 && a.x1 == b.x1;
                    assert!(one_slot || dx >= t.rules.metal2_space || dy >= t.rules.metal2_space, "{}: {a:?} {b:?}", gate.name);
                }
            }
        }
    }

    #[test]
    fn a_drain_on_a_rail_is_refused() {
        let t = tech();
        let mut gate = inverter(&t, "bad", 0.6, 1.2, 0.45).unwrap();
        gate.devices[0].d = "VSS".to_string();
        assert!(gate.build(&t).is_err());
    }
}
