//! MIM capacitor

use super::{name_um, spice_um, to_nm};
use crate::cell::{Cell, Element, Netlist};
use crate::error::{Error, Result};
use crate::geometry::{centred_cuts, Nm, Rect};
use crate::sizing::CmimModel;
use crate::tech::{Layer, Tech};

/// Length of the bottom-plate tab left of the plate, which holds two columns of Via4
const TAB: Nm = 1200;
/// Side of the Metal5 island that takes the top plate down to Metal4, right of the bottom plate.
/// It holds a 3 x 3 array of Via4, since a larger one needs the wider space of V4.b1.
const ISLAND: Nm = 1200;
/// Space from the bottom plate to that island
const ISLAND_SPACE: Nm = 600;

/// One cap_cmim with TOP on TopMetal1 over the plate and BOT on Metal5, each also tapped to Metal4:
/// BOT on the left and TOP through an island on the right
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MimCap {
    pub w: Nm,
    pub l: Nm,
}

/// A drawn capacitor and the rectangles that a larger cell connects to
#[derive(Clone, Debug)]
pub struct MimCapCell {
    pub cell: Cell,
    pub mim: Rect,
    /// TopMetal1 over the plate
    pub top: Rect,
    /// Metal5 plate and tab
    pub bottom: Rect,
    /// Metal4 under the tab
    pub bottom_metal4: Rect,
    /// Metal5 and Metal4 island right of the plate, tied to the top plate
    pub top_metal4: Rect,
    pub bbox: Rect,
}

impl MimCap {
    /// Checks the size against the kit's rules; w and l are in um
    pub fn new(tech: &Tech, w: f64, l: f64) -> Result<MimCap> {
        let cell = format!("mim w={w} l={l}");
        let w = to_nm(&cell, "w", w)?;
        let l = to_nm(&cell, "l", l)?;
        let r = &tech.rules;

        // Refuse a plate narrower than TM1.a, because TopMetal1 covers it exactly
        let least = r.mim_width.max(r.topmetal1_width);
        for (parameter, value) in [("w", w), ("l", l)] {
            if value < least {
                return Err(Error::parameter(
                    &cell,
                    parameter,
                    format!(
                        "{} um is under {} um, the narrowest plate under its TopMetal1 (MIM.a, TM1.a)",
                        um(value),
                        um(least)
                    ),
                ));
            }
        }
        if w * l > r.mim_area_max {
            return Err(Error::parameter(
                &cell,
                "l",
                format!("{} um2 is over the MIM maximum of {} um2 (MIM.g)", um2(w * l), um2(r.mim_area_max)),
            ));
        }
        Ok(MimCap { w, l })
    }

    pub fn name(&self) -> String {
        format!("mim_w{}_l{}", name_um(self.w), name_um(self.l))
    }

    /// Capacitance of the model at tt, in fF
    pub fn model_ff(&self) -> f64 {
        let model = CmimModel::sg13g2();
        let (w, l) = (um(self.w), um(self.l));
        model.area * w * l + model.edge * 2.0 * (w + l)
    }

    /// The subcircuit: ports TOP BOT, one cap_cmim, top plate first
    pub fn netlist(&self) -> Netlist {
        Netlist {
            ports: vec!["TOP".to_string(), "BOT".to_string()],
            elements: vec![Element::Device {
                name: "C1".to_string(),
                model: "cap_cmim".to_string(),
                nodes: vec!["TOP".to_string(), "BOT".to_string()],
                params: vec![("w".to_string(), spice_um(self.w)), ("l".to_string(), spice_um(self.l))],
            }],
        }
    }

    pub fn build(&self, tech: &Tech) -> Result<MimCapCell> {
        let r = &tech.rules;
        let mut cell = Cell::new(self.name());
        let mim = Rect::new(0, 0, self.w, self.l);
        cell.add(Layer::Mim, mim);

        // Place the Vmim array, each cut TV1.d inside the TopMetal1 that covers the plate
        let inset = r.mim_enc_vmim.max(r.topmetal1_enc_topvia1);
        let via = r.topvia1_size;
        let columns = centred_cuts(inset, self.w - inset, via, r.topvia1_space);
        let rows = centred_cuts(inset, self.l - inset, via, r.topvia1_space);
        if columns.is_empty() || rows.is_empty() {
            return Err(Error::Layout {
                cell: self.name(),
                message: "no Vmim fits the plate".to_string(),
            });
        }
        for &y in &rows {
            for &x in &columns {
                cell.add(Layer::Vmim, Rect::new(x, y, x + via, y + via));
            }
        }
        let top = mim;
        cell.add(Layer::TopMetal1, top);

        // Draw the bottom plate with its tab, and Via4 to Metal4 clear of the MIM by Magic's MIM.i
        let plate = mim.grow(r.metal5_enc_mim);
        let bottom = Rect::new(plate.x0 - TAB, plate.y0, plate.x1, plate.y1);
        let tab = Rect::new(bottom.x0, plate.y0, plate.x0, plate.y1);
        cell.add(Layer::Metal5, bottom);
        cell.add(Layer::Metal4, tab);
        let enclosure = r.metal_n_enc_via;
        let via4 = r.via_n_size;
        let via_columns = centred_cuts(tab.x0 + enclosure, mim.x0 - r.via4_mim_space, via4, r.via_n_space);
        let via_rows = centred_cuts(tab.y0 + enclosure, tab.y1 - enclosure, via4, r.via_n_space);
        for &y in &via_rows {
            for &x in &via_columns {
                cell.add(Layer::Via4, Rect::new(x, y, x + via4, y + via4));
            }
        }

        // Take the top plate out on a TopMetal1 strip to an island beside the bottom plate,
        // and down through TopVia1 and Via4 to Metal4, so that both plates can be reached from below
        let (_, middle) = mim.centre();
        let island = Rect::new(
            plate.x1 + ISLAND_SPACE,
            middle - ISLAND / 2,
            plate.x1 + ISLAND_SPACE + ISLAND,
            middle + ISLAND / 2,
        );
        let strip_height = ISLAND.max(r.topmetal1_width);
        let strip_end = island.centre().0 + r.topvia1_size / 2 + r.topmetal1_enc_topvia1;
        let strip = Rect::new(mim.x1, middle - strip_height / 2, strip_end.max(island.x1), middle + strip_height / 2);
        cell.add(Layer::TopMetal1, strip);
        cell.add(Layer::Metal5, island);
        cell.add(Layer::Metal4, island);
        let (ix, iy) = island.centre();
        cell.add(Layer::TopVia1, Rect::centred(ix, iy, via, via));
        for y in centred_cuts(island.y0 + enclosure, island.y1 - enclosure, via4, r.via_n_space) {
            for x in centred_cuts(island.x0 + enclosure, island.x1 - enclosure, via4, r.via_n_space) {
                cell.add(Layer::Via4, Rect::new(x, y, x + via4, y + via4));
            }
        }

        // Metal4 pins first, since a router takes the first pin of a name that it can reach
        cell.pin("TOP", Layer::Metal4, island);
        cell.pin("BOT", Layer::Metal4, tab);
        cell.pin("TOP", Layer::TopMetal1, top);
        cell.pin("BOT", Layer::Metal5, bottom);
        cell.netlist = self.netlist();

        let (dx, dy) = cell.normalise();
        let bbox = cell.bbox();
        Ok(MimCapCell {
            cell,
            mim: mim.translate(dx, dy),
            top: top.translate(dx, dy),
            bottom: bottom.translate(dx, dy),
            bottom_metal4: tab.translate(dx, dy),
            top_metal4: island.translate(dx, dy),
            bbox,
        })
    }
}

fn um(nm: Nm) -> f64 {
    nm as f64 / 1e3
}

fn um2(nm2: Nm) -> f64 {
    nm2 as f64 / 1e6
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load("ihp-sg13g2").unwrap()
    }

    #[test]
    fn one_device_top_plate_first() {
        let cap = MimCap::new(&tech(), 20.0, 30.0).unwrap();
        assert_eq!(cap.name(), "mim_w20_l30");
        let netlist = cap.netlist();
        assert_eq!(netlist.ports, vec!["TOP", "BOT"]);
        assert_eq!(
            netlist.elements,
            vec![Element::Device {
                name: "C1".to_string(),
                model: "cap_cmim".to_string(),
                nodes: vec!["TOP".to_string(), "BOT".to_string()],
                params: vec![("w".to_string(), "20u".to_string()), ("l".to_string(), "30u".to_string())],
            }]
        );

        // Compare 1.5 fF/um2 over 600 um2 and 0.04 fF/um over 100 um of edge
        println!("{}: {:.1} fF", cap.name(), cap.model_ff());
        assert!((cap.model_ff() - 904.0).abs() < 1e-9);
    }

    #[test]
    fn pins_lie_on_drawn_metal_where_a_larger_cell_reaches_them() {
        let t = tech();
        for (w, l) in [(10.0, 10.0), (20.0, 30.0), (1.64, 1.64)] {
            let built = MimCap::new(&t, w, l).unwrap().build(&t).unwrap();
            let cell = &built.cell;
            for pin in &cell.pins {
                assert!(
                    cell.shapes.iter().any(|s| s.layer == pin.layer && s.rect.contains(&pin.rect)),
                    "{} floats in {}",
                    pin.name,
                    cell.name
                );
            }
            let layers = |name: &str| -> Vec<Layer> {
                cell.pins.iter().filter(|p| p.name == name).map(|p| p.layer).collect()
            };
            assert_eq!(layers("TOP"), vec![Layer::Metal4, Layer::TopMetal1]);
            assert_eq!(layers("BOT"), vec![Layer::Metal4, Layer::Metal5]);
            assert_eq!(built.bbox, cell.bbox());
            assert_eq!((built.bbox.x0, built.bbox.y0), (0, 0));
            assert_eq!(built.top, built.mim);
            assert!(built.bottom.contains(&built.mim.grow(t.rules.metal5_enc_mim)));
            assert!(cell.shapes.iter().all(|s| s.rect.on_grid()), "{} is off the grid", cell.name);
            println!("{}: {} Vmim cuts", cell.name, cell.shapes.iter().filter(|s| s.layer == Layer::Vmim).count());
        }
    }

    #[test]
    fn vias_keep_their_rule_distances() {
        let t = tech();
        let r = &t.rules;
        let built = MimCap::new(&t, 10.0, 10.0).unwrap().build(&t).unwrap();
        let of = |layer: Layer| -> Vec<Rect> {
            built.cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
        };
        let vmim = of(Layer::Vmim);
        assert!(!vmim.is_empty());
        for cut in &vmim {
            assert!(built.mim.grow(-r.mim_enc_vmim).contains(cut));
            assert!(built.top.grow(-r.topmetal1_enc_topvia1).contains(cut));
        }
        let via4 = of(Layer::Via4);
        let (left, right): (Vec<Rect>, Vec<Rect>) = via4.iter().partition(|cut| cut.x1 <= built.mim.x0);
        assert!(left.len() >= 2 && right.len() == 9, "{} left, {} right", left.len(), right.len());
        for cut in &left {
            assert!(cut.x1 + r.via4_mim_space <= built.mim.x0, "{cut:?} is too near the MIM");
            assert!(built.bottom_metal4.grow(-r.metal_n_enc_via).contains(cut));
            assert!(built.bottom.grow(-r.metal_n_enc_via).contains(cut));
        }

        // the top plate's island: Via4 clear of the MIM, TopVia1 enclosed by Metal5 and TopMetal1
        for cut in &right {
            assert!(cut.x0 >= built.mim.x1 + r.via4_mim_space, "{cut:?} is too near the MIM");
            assert!(built.top_metal4.grow(-r.metal_n_enc_via).contains(cut));
        }
        let topvia = of(Layer::TopVia1);
        assert_eq!(topvia.len(), 1);
        assert!(built.top_metal4.grow(-r.metal5_enc_topvia1).contains(&topvia[0]));
        let strip = of(Layer::TopMetal1).into_iter().find(|s| s.contains(&topvia[0])).expect("a strip over TopVia1");
        assert!(strip.grow(-r.topmetal1_enc_topvia1).contains(&topvia[0]));
        assert!(!built.bottom.overlaps(&built.top_metal4.grow(r.metal2_space)), "the island touches the bottom plate");
    }

    #[test]
    fn bad_sizes_name_the_parameter() {
        let t = tech();
        let cases: Vec<(f64, f64, &str)> = vec![
            (0.0, 10.0, "w"),
            (-10.0, 10.0, "w"),
            (1.6, 10.0, "w"),
            (10.002, 10.0, "w"),
            (f64::INFINITY, 10.0, "w"),
            (10.0, 0.0, "l"),
            (10.0, -1.0, "l"),
            (10.0, 1.14, "l"),
            (10.0, 10.001, "l"),
            (80.0, 80.0, "l"),
        ];
        for (w, l, parameter) in cases {
            match MimCap::new(&t, w, l) {
                Err(Error::Parameter { parameter: p, .. }) => assert_eq!(p, parameter, "{w} {l}"),
                other => panic!("{w} x {l}: expected a {parameter} error, got {other:?}"),
            }
        }
    }
}
