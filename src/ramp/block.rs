//! Ramp generator block

use std::rc::Rc;

use crate::cell::{Cell, Element, Netlist, Pin};
use crate::error::{Error, Result};
use crate::geometry::{subtract_all, Nm, Rect};
use crate::primitives::cap_array::{FLOOR_MARGIN, PIN_REACH};
use crate::primitives::guard_ring::RingedMos;
use crate::primitives::mos::Mos;
use crate::primitives::transmission_gate::TransmissionGate;
use crate::route::{Router, RISER, TRACK};
use crate::tech::{Layer, Tech};

pub const NAME: &str = "ramp_gen";
pub const PORTS: [&str; 8] = ["VL", "VH", "CLK", "RST", "PD", "OUT", "VDD", "VSS"];

/// Space from the amplifier's right edge to the array, which holds the OUT, VDD and VSS risers
const RIGHT_GAP: Nm = 4500;
/// Space from the bias and the clock generator to the amplifier, which holds four risers
const LEFT_GAP: Nm = 6000;
/// Space between neighbouring switches of the row
const SWITCH_GAP: Nm = 2000;
/// Space between a row of cells and the nearest track
const CLEARANCE: Nm = 1500;
/// Centre spacing of the risers in the gaps
const LINE_PITCH: Nm = 1000;
/// Clearance of the floor from a riser of another net
const FLOOR_WINDOW: Nm = 250;
/// Centre distance that keeps two Via3 apart (V3.b) with room to spare
const VIA_CLEAR: Nm = 450;

/// Nets of the phase bus over the switches, lowest first
const BUS: [&str; 13] = [
    "PD", "RSTIB", "RSTI", "P2EB", "P2E", "P2B", "P2", "P1EB", "P1E", "P1B", "P1", "CLK", "RST",
];

/// The reset switch across Ci, wider than S1 to S4 so that Ci discharges within a short RST pulse
pub fn reset_switch(tech: &Tech) -> Result<TransmissionGate> {
    TransmissionGate::new(tech, 1.0, 0.45, 1.0, 0.45)
}

/// The NMOS that pulls OUT to VSS in power-down
pub fn clamp(tech: &Tech) -> Result<Mos> {
    Mos::new(tech, "sg13_hv_nmos", 1.0, 0.5, 2)
}

/// The cells that the block places
pub struct Parts {
    pub amplifier: Cell,
    pub bias: Cell,
    pub clock: Cell,
    pub array: Cell,
    pub switch: Cell,
    pub reset: Cell,
    pub clamp: Cell,
}

/// One placed cell, with its ports' nets
struct Placed {
    name: &'static str,
    cell: Rc<Cell>,
    nets: Vec<(&'static str, &'static str)>,
}

/// A pin of a cell; with several pins of one name, the one furthest towards `right` (or left)
fn pin_of(cell: &Cell, name: &str, right: bool) -> Result<Rect> {
    let mut found: Vec<&Pin> = cell.pins.iter().filter(|p| p.name == name).collect();
    found.sort_by_key(|p| p.rect.x0);
    let chosen = if right { found.last() } else { found.first() };
    chosen.map(|p| p.rect).ok_or_else(|| Error::Layout {
        cell: NAME.to_string(),
        message: format!("{} has no pin {name}", cell.name),
    })
}

/// The same for a placed cell, in the block's coordinates
fn pin(block: &Cell, index: usize, name: &str, right: bool) -> Result<Rect> {
    let instance = &block.instances[index];
    Ok(pin_of(&instance.cell, name, right)?.translate(instance.dx, instance.dy))
}

fn middle(r: &Rect) -> Nm {
    (r.y0 + r.y1) / 2
}

/// Via3 centred on a point
fn via3(cell: &mut Cell, tech: &Tech, x: Nm, y: Nm) {
    let size = tech.rules.via_n_size;
    cell.add(Layer::Via3, Rect::centred(x, y, size, size));
}

/// A Metal4 wire along y from x0 to x1, reaching past both ends to enclose a via there
fn wire(cell: &mut Cell, y: Nm, x0: Nm, x1: Nm) {
    cell.add(Layer::Metal4, Rect::new(x0.min(x1) - TRACK / 2, y - TRACK / 2, x0.max(x1) + TRACK / 2, y + TRACK / 2));
}

/// A Metal3 riser at x from y0 to y1 with a Via3 at each end; returns the riser
fn riser(cell: &mut Cell, tech: &Tech, x: Nm, y0: Nm, y1: Nm) -> Rect {
    let rect = Rect::new(x - RISER / 2, y0.min(y1) - RISER / 2, x + RISER / 2, y0.max(y1) + RISER / 2);
    cell.add(Layer::Metal3, rect);
    via3(cell, tech, x, y0);
    via3(cell, tech, x, y1);
    rect
}

/// The ramp generator: the array at the right, the switches above the amplifier at its left edge,
/// and the bias and clock generator at the far left. A, the shield and B leave the array on its
/// own lanes, over a Metal3 floor, and the phase bus runs above everything but the array.
pub fn build(tech: &Tech, parts: &Parts) -> Result<Cell> {
    let mut cell = Cell::new(NAME);
    let mut placed: Vec<Placed> = Vec::new();
    let put = |cell: &mut Cell, placed: &mut Vec<Placed>, name: &'static str, part: &Cell, dx: Nm, dy: Nm, nets: &[(&'static str, &'static str)]| -> usize {
        let shared = Rc::new(part.clone());
        cell.place(shared.clone(), dx, dy);
        placed.push(Placed {
            name,
            cell: shared,
            nets: nets.to_vec(),
        });
        placed.len() - 1
    };

    // Array at the origin; its pins give the heights of the lanes
    let array = put(&mut cell, &mut placed, "array", &parts.array, 0, 0, &[("A", "A"), ("B", "B"), ("SUM", "SUM"), ("OUT", "OUT"), ("VSS", "VSS")]);
    let lane = |name: &str| pin(&cell, array, name, false);
    let (a_pin, shield_pin, b_pin, sum_pin, out_pin) = (lane("A")?, lane("VSS")?, lane("B")?, lane("SUM")?, lane("OUT")?);
    let (a_y, shield_y, b_y, sum_y, out_y) = (middle(&a_pin), middle(&shield_pin), middle(&b_pin), middle(&sum_pin), middle(&out_pin));

    // Amplifier left of the array, with INN level with the array's SUM
    let amp_part = &parts.amplifier;
    let amp_box = amp_part.bbox();
    let inn = pin_of(amp_part, "INN", true)?;
    let amp_x1 = -RIGHT_GAP;
    let amp = put(
        &mut cell,
        &mut placed,
        "amp",
        amp_part,
        amp_x1 - amp_box.x1,
        sum_y - middle(&inn),
        &[("INP", "VL"), ("INN", "SUM"), ("OUT", "OUT"), ("IBIAS", "IBIAS"), ("PD", "PD"), ("PDB", "PDB"), ("VDD", "VDD"), ("VSS", "VSS")],
    );
    let amp_box = amp_box.translate(cell.instances[amp].dx, cell.instances[amp].dy);
    let amp_inp = pin(&cell, amp, "INP", true)?;
    let amp_out = pin(&cell, amp, "OUT", true)?;
    let (amp_vdd_right, amp_vss_right) = (pin(&cell, amp, "VDD", true)?, pin(&cell, amp, "VSS", true)?);

    // Tracks of the switch area: SUM and VL are the amplifier's own, VH and VDD lie above it
    let vh_y = amp_box.y1 + CLEARANCE + TRACK / 2;
    let vdd_y = vh_y + LINE_PITCH;
    if vdd_y + TRACK / 2 + CLEARANCE > a_pin.y0 {
        return Err(Error::Layout {
            cell: NAME.to_string(),
            message: "no room for the VH and VDD tracks between the amplifier and the A lane".to_string(),
        });
    }
    let bus_y0 = out_y + CLEARANCE - TRACK / 2;
    let bus = Router::band(&BUS, bus_y0);
    let mut switch_tracks: Vec<(String, Nm)> = vec![
        ("SUM".to_string(), sum_y),
        ("VL".to_string(), middle(&amp_inp)),
        ("VH".to_string(), vh_y),
        ("VDD".to_string(), vdd_y),
        ("A".to_string(), a_y),
        ("VSS".to_string(), shield_y),
        ("B".to_string(), b_y),
        ("OUT".to_string(), out_y),
    ];
    switch_tracks.extend(bus.iter().cloned());

    // Switch row above the lanes, ending at the amplifier's right edge
    let row: Vec<(&'static str, &Cell, Vec<(&'static str, &'static str)>)> = vec![
        ("clamp", &parts.clamp, vec![("D", "OUT"), ("G", "PD"), ("S", "VSS"), ("B", "VSS")]),
        ("reset", &parts.reset, gate_nets("SUM", "OUT", "RSTI", "RSTIB")),
        ("s1", &parts.switch, gate_nets("VH", "A", "P1", "P1B")),
        ("s2", &parts.switch, gate_nets("VL", "A", "P2", "P2B")),
        ("s3", &parts.switch, gate_nets("VL", "B", "P1E", "P1EB")),
        ("s4", &parts.switch, gate_nets("SUM", "B", "P2E", "P2EB")),
    ];
    let row_y = b_pin.y1 + CLEARANCE;
    let width: Nm = row.iter().map(|(_, part, _)| part.bbox().width()).sum::<Nm>() + (row.len() as Nm - 1) * SWITCH_GAP;
    let row_x0 = amp_x1 - width;
    let mut x = row_x0;
    let mut switches = Vec::new();
    for (name, part, nets) in &row {
        let b = part.bbox();
        switches.push(put(&mut cell, &mut placed, name, part, x - b.x0, row_y - b.y0, nets));
        x += b.width() + SWITCH_GAP;
    }

    // OUT, VDD and VSS rise in the gap between the amplifier and the array
    let x_out = amp_x1 + LINE_PITCH;
    let x_vdd = x_out + LINE_PITCH;
    let x_vss = x_vdd + LINE_PITCH;
    wire(&mut cell, middle(&amp_out), amp_out.x0, x_out);
    wire(&mut cell, middle(&amp_vdd_right), amp_vdd_right.x0, x_vdd);
    wire(&mut cell, middle(&amp_vss_right), amp_vss_right.x0, x_vss);
    let mut gap_risers = vec![
        ("OUT".to_string(), riser(&mut cell, tech, x_out, middle(&amp_out), out_y)),
        ("VDD".to_string(), riser(&mut cell, tech, x_vdd, middle(&amp_vdd_right), vdd_y)),
        ("VSS".to_string(), riser(&mut cell, tech, x_vss, middle(&amp_vss_right), shield_y)),
    ];

    // Route the switches, clear of the amplifier's risers and the gap's
    let mut router = Router::new(NAME, &switch_tracks)?;
    for shape in parts.amplifier.flat_shapes().iter().filter(|s| s.layer == Layer::Metal3) {
        router.avoid(shape.rect.translate(cell.instances[amp].dx, cell.instances[amp].dy));
    }
    for (_, rect) in &gap_risers {
        router.avoid(*rect);
    }
    for &index in &switches {
        for (port, net) in &placed[index].nets {
            router.connect(index, port, net);
        }
    }
    router.route(tech, &mut cell)?;

    // Run the lanes and SUM into the array, and VL, OUT, VDD and VSS out to the gap
    let array_reach = a_pin.x0 + RISER;
    for net in ["A", "VSS", "B", "SUM", "OUT"] {
        router.reach(net, array_reach);
    }
    router.reach("VL", amp_x1);
    router.reach("OUT", x_out);
    router.reach("VDD", x_vdd);
    router.reach("VH", row_x0);
    for net in BUS {
        if router.span(net).is_some() {
            router.reach(net, row_x0);
        }
    }

    // The array's lanes for A and the shield are wider than a track
    for (net, lane_pin) in [("A", a_pin), ("VSS", shield_pin)] {
        let (x0, _) = router.span(net).ok_or_else(|| Error::Layout {
            cell: NAME.to_string(),
            message: format!("no switch reaches {net}"),
        })?;
        cell.add(Layer::Metal4, Rect::new(x0 - RISER / 2, lane_pin.y0, array_reach + RISER / 2, lane_pin.y1));
    }

    // Metal3 floor under A and the shield where B runs beside them, with a window round every
    // riser of another net; each piece is tied to the shield
    let (b_x0, _) = router.span("B").ok_or_else(|| Error::Layout {
        cell: NAME.to_string(),
        message: "no switch reaches B".to_string(),
    })?;
    // The array's own floor starts PIN_REACH inside its edge, and this one overlaps it there
    let array_floor = a_pin.x0 + PIN_REACH;
    let floor = Rect::new(
        b_x0 - RISER / 2 - LINE_PITCH,
        a_pin.y0 - FLOOR_MARGIN,
        array_floor + LINE_PITCH / 2,
        shield_pin.y1 + FLOOR_MARGIN,
    );
    let mut all_risers = router.risers();
    all_risers.append(&mut gap_risers);
    let windows: Vec<Rect> = all_risers
        .iter()
        .filter(|(net, rect)| net != "VSS" && rect.overlaps(&floor))
        .map(|(_, rect)| rect.grow(FLOOR_WINDOW))
        .collect();
    let shield_vias: Vec<Nm> = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Via3 && middle(&s.rect) == shield_y)
        .map(|s| s.rect.centre().0)
        .collect();
    let ties: Vec<Rect> = all_risers.iter().filter(|(net, _)| net == "VSS").map(|(_, rect)| *rect).collect();
    for piece in subtract_all(&floor, &windows) {
        if piece.width() < RISER {
            continue;
        }
        let joined = piece.x1 > array_floor || ties.iter().any(|t| t.overlaps(&piece));
        let reach = tech.rules.via_n_size / 2 + tech.rules.metal_n_enc_via;
        let stitch = (piece.x0 + reach..=piece.x1 - reach)
            .step_by(5)
            .find(|x| shield_vias.iter().all(|v| (v - x).abs() >= VIA_CLEAR));
        match (joined, stitch) {
            (true, _) => cell.add(Layer::Metal3, piece),
            (false, Some(x)) => {
                cell.add(Layer::Metal3, piece);
                via3(&mut cell, tech, x, shield_y);
            }
            (false, None) => {}
        }
    }

    // Bias and clock generator at the far left, right edges in line
    let right_edge = amp_box.x0 - LEFT_GAP;
    let amp_ibias = pin(&cell, amp, "IBIAS", false)?;
    let bias_part = &parts.bias;
    let bias_ibias = pin_of(bias_part, "IBIAS", true)?;
    let bias = put(
        &mut cell,
        &mut placed,
        "bias",
        bias_part,
        right_edge - bias_part.bbox().x1,
        middle(&amp_ibias) - middle(&bias_ibias),
        &[("IBIAS", "IBIAS"), ("PD", "PD"), ("PDB", "PDB"), ("VDD", "VDD"), ("VSS", "VSS")],
    );
    let clock_part = &parts.clock;
    let clock_box = clock_part.bbox();
    let clock = put(
        &mut cell,
        &mut placed,
        "clock",
        clock_part,
        right_edge - clock_box.x1,
        bus_y0 - CLEARANCE - clock_box.y1,
        &super::clock::PORTS.map(|port| (port, port)),
    );
    let clock_y0 = cell.instances[clock].dy + clock_box.y0;
    let bias_top = cell.instances[bias].dy + bias_part.bbox().y1;
    let lower = ["VDD", "VSS", "PDB"];
    let lower_y0 = clock_y0 - CLEARANCE - Router::height(lower.len());
    if lower_y0 < bias_top + CLEARANCE {
        return Err(Error::Layout {
            cell: NAME.to_string(),
            message: "no room for the clock generator's lower tracks above the bias".to_string(),
        });
    }

    // Route the clock generator to the bus above and its lower tracks
    let mut left_tracks = bus.clone();
    left_tracks.extend(Router::band(&lower, lower_y0));
    let mut left_router = Router::new(NAME, &left_tracks)?;
    for (port, net) in placed[clock].nets.clone() {
        left_router.connect(clock, port, net);
    }
    left_router.route(tech, &mut cell)?;

    // Risers in the left gap join the bias, the amplifier and the lower tracks
    let line = |k: Nm| right_edge + k * LINE_PITCH;
    let (x_pdb, x_pd, x_vdd_left, x_vss_left) = (line(1), line(2), line(3), line(4));
    let bias_pin = |name: &str| pin(&cell, bias, name, true);
    let amp_pin = |name: &str| pin(&cell, amp, name, false);
    let (bias_pdb, bias_pd, bias_vdd, bias_vss) = (bias_pin("PDB")?, bias_pin("PD")?, bias_pin("VDD")?, bias_pin("VSS")?);
    let (amp_pdb, amp_pd, amp_vdd, amp_vss) = (amp_pin("PDB")?, amp_pin("PD")?, amp_pin("VDD")?, amp_pin("VSS")?);
    let track = |router: &Router, net: &str| {
        router.track(net).ok_or_else(|| Error::Layout {
            cell: NAME.to_string(),
            message: format!("{net} has no track"),
        })
    };
    let (pdb_y, pd_y) = (track(&left_router, "PDB")?, track(&left_router, "PD")?);
    let (vdd_low_y, vss_low_y) = (track(&left_router, "VDD")?, track(&left_router, "VSS")?);
    for (x, bias_end, amp_end, top) in [
        (x_pdb, bias_pdb, amp_pdb, pdb_y),
        (x_pd, bias_pd, amp_pd, pd_y),
        (x_vdd_left, bias_vdd, amp_vdd, vdd_low_y),
        (x_vss_left, bias_vss, amp_vss, vss_low_y),
    ] {
        wire(&mut cell, middle(&bias_end), bias_end.x1 - RISER, x);
        wire(&mut cell, middle(&amp_end), x, amp_end.x0 + RISER);
        let low = middle(&bias_end).min(middle(&amp_end));
        riser(&mut cell, tech, x, low, top);
        via3(&mut cell, tech, x, middle(&bias_end).max(middle(&amp_end)));
    }
    wire(&mut cell, middle(&amp_ibias), amp_ibias.x0 - LEFT_GAP, amp_ibias.x0 + RISER);
    for (net, x) in [("PDB", x_pdb), ("VDD", x_vdd_left), ("VSS", x_vss_left)] {
        left_router.reach(net, x);
    }

    // Ports CLK, RST and PD enter at the left edge; the bus runs on to the switches
    let left_edge = cell.instances[clock].dx + clock_box.x0 - CLEARANCE;
    for net in ["CLK", "RST", "PD"] {
        left_router.reach(net, left_edge + RISER);
    }
    for net in BUS {
        if left_router.span(net).is_some() {
            left_router.reach(net, row_x0 + RISER);
        }
    }

    // Pins of the block
    let at_left = |y: Nm| Rect::new(left_edge, y - TRACK / 2, left_edge + 2 * RISER, y + TRACK / 2);
    let mut pins: Vec<(&str, Rect)> = Vec::new();
    for net in ["CLK", "RST", "PD"] {
        pins.push((net, at_left(track(&left_router, net)?)));
    }
    let vh_x0 = router.span("VH").map(|(x0, _)| x0).ok_or_else(|| Error::Layout {
        cell: NAME.to_string(),
        message: "VH reaches no switch".to_string(),
    })?;
    pins.push(("VH", Rect::new(vh_x0 - RISER / 2, vh_y - TRACK / 2, vh_x0 + 3 * RISER / 2, vh_y + TRACK / 2)));
    pins.push(("VL", Rect::new(amp_x1 - RISER, amp_inp.y0, amp_x1 + RISER / 2, amp_inp.y1)));
    pins.push(("OUT", Rect::new(x_out - 2 * RISER, out_y - TRACK / 2, x_out, out_y + TRACK / 2)));
    for (net, amp_end) in [("VDD", amp_vdd), ("VSS", amp_vss)] {
        pins.push((net, Rect::new(amp_end.x0 - 2 * RISER, amp_end.y0, amp_end.x0, amp_end.y1)));
    }
    router.finish(&mut cell, &[], 0, 0)?;
    left_router.finish(&mut cell, &[], 0, 0)?;
    for (name, rect) in pins {
        cell.add(Layer::Metal4, rect);
        cell.pin(name, Layer::Metal4, rect);
    }

    // Netlist in placement order
    let elements = placed
        .iter()
        .map(|part| super::subcell_line(NAME, part.name, &part.cell, &part.nets))
        .collect::<Result<Vec<Element>>>()?;
    cell.netlist = Netlist {
        ports: PORTS.iter().map(|s| s.to_string()).collect(),
        elements,
    };
    cell.normalise();
    Ok(cell)
}

/// A transmission gate's nets: `other` on its source side A and `node` on its drain side B, so
/// that S3 and S4 meet node B on the same side
fn gate_nets(other: &'static str, node: &'static str, en: &'static str, enb: &'static str) -> Vec<(&'static str, &'static str)> {
    vec![("A", other), ("B", node), ("EN", en), ("ENB", enb), ("VDD", "VDD"), ("VSS", "VSS")]
}

/// The clamp's cell: the NMOS in its ring
pub fn clamp_cell(tech: &Tech) -> Result<Cell> {
    Ok(RingedMos::build(tech, &clamp(tech)?)?.cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn block() -> Cell {
        let tech = Tech::load("ihp-sg13g2").unwrap();
        let cells = crate::ramp::cells(&tech).unwrap();
        cells.into_iter().find(|cell| cell.name == NAME).unwrap()
    }

    #[test]
    fn every_port_is_one_pin_on_drawn_metal_and_every_shape_on_the_grid() {
        let cell = block();
        let mut names: Vec<&str> = cell.pins.iter().map(|p| p.name.as_str()).collect();
        names.sort();
        let mut ports = PORTS.to_vec();
        ports.sort();
        assert_eq!(names, ports);
        for pin in &cell.pins {
            assert!(
                cell.shapes.iter().any(|s| s.layer == pin.layer && s.rect.contains(&pin.rect)),
                "{} floats",
                pin.name
            );
            assert!(pin.rect.on_grid(), "{} is off the grid", pin.name);
        }
        let shapes = cell.flat_shapes();
        println!("{} shapes in the block", shapes.len());
        assert!(shapes.iter().all(|s| s.rect.on_grid()));
        assert_eq!((cell.bbox().x0, cell.bbox().y0), (0, 0));
    }

    #[test]
    fn netlist_places_each_cell_with_its_ports_in_order() {
        let cell = block();
        assert_eq!(cell.netlist.ports, PORTS.map(String::from).to_vec());
        let line = |name: &str| -> (String, Vec<String>) {
            cell.netlist
                .elements
                .iter()
                .find_map(|e| match e {
                    Element::Subcell { name: n, cell, nodes } if n == name => Some((cell.clone(), nodes.clone())),
                    _ => None,
                })
                .unwrap()
        };

        // S3 and S4 are one cell and meet B on the same port
        let (s3_cell, s3) = line("s3");
        let (s4_cell, s4) = line("s4");
        assert_eq!(s3_cell, s4_cell);
        assert_eq!((s3[1].as_str(), s4[1].as_str()), ("B", "B"));
        assert_eq!((s3[2].as_str(), s4[2].as_str()), ("P1E", "P2E"));
        let (_, amp) = line("amp");
        assert_eq!(amp[..3], ["VL", "SUM", "OUT"].map(String::from));
        assert_eq!(line("reset").1[..4], ["SUM", "OUT", "RSTI", "RSTIB"].map(String::from));
        assert_eq!(cell.netlist.elements.len(), 10);
    }
}
