//! Thick-oxide MOS transistor

use std::str::FromStr;

use super::{name_um, spice_um, to_nm};
use crate::cell::{Cell, Element, Netlist};
use crate::error::{Error, Result};
use crate::geometry::{centred_cuts, Nm, Rect};
use crate::tech::{Layer, Tech};

/// Height of the source, drain and gate straps on Metal1.
/// Kept under 0.3 um so that the plain M1.b space applies between them.
pub const STRAP: Nm = 260;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    Nmos,
    Pmos,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nmos => "sg13_hv_nmos",
            MosKind::Pmos => "sg13_hv_pmos",
        }
    }
}

impl FromStr for MosKind {
    type Err = Error;

    fn from_str(name: &str) -> Result<Self> {
        match name {
            "sg13_hv_nmos" => Ok(MosKind::Nmos),
            "sg13_hv_pmos" => Ok(MosKind::Pmos),
            _ => Err(Error::UnknownDevice {
                cell: "mos".to_string(),
                name: name.to_string(),
            }),
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Mos {
    pub kind: MosKind,
    /// Total width over all fingers
    pub w: Nm,
    pub l: Nm,
    pub fingers: u32,
}

/// Where the straps and the keep-out of a drawn transistor lie, in its cell's coordinates
#[derive(Clone, Debug)]
pub struct MosCell {
    pub cell: Cell,
    pub activ: Rect,
    pub source: Rect,
    pub drain: Rect,
    pub gate: Rect,
    /// Nothing of another net's diffusion may come inside this box
    pub keepout: Rect,
}

impl Mos {
    /// Checks the parameters against the kit's rules; W and L are in um
    pub fn new(tech: &Tech, device: &str, w: f64, l: f64, fingers: u32) -> Result<Mos> {
        let kind: MosKind = device.parse()?;
        let cell = format!("{device} w={w} l={l} fingers={fingers}");
        let w = to_nm(&cell, "W", w)?;
        let l = to_nm(&cell, "L", l)?;
        let r = &tech.rules;
        if fingers == 0 {
            return Err(Error::parameter(&cell, "fingers", "must be 1 or more"));
        }
        if fingers > 200 {
            return Err(Error::parameter(&cell, "fingers", "over 200 fingers"));
        }
        let l_min = match kind {
            MosKind::Nmos => r.hv_nmos_l_min,
            MosKind::Pmos => r.hv_pmos_l_min,
        };
        if l < l_min {
            return Err(Error::parameter(
                &cell,
                "L",
                format!("{} um is under the HV minimum of {} um (Gat.a3, Gat.a4)", l as f64 / 1e3, l_min as f64 / 1e3),
            ));
        }
        let fingers_nm = fingers as Nm;
        if w % fingers_nm != 0 || (w / fingers_nm) % crate::geometry::GRID != 0 {
            return Err(Error::parameter(
                &cell,
                "W",
                format!("{} um does not split into {fingers} fingers on the grid", w as f64 / 1e3),
            ));
        }
        let finger_min = 2 * r.activ_enc_cont + r.cont_size;
        if w / fingers_nm < finger_min {
            return Err(Error::parameter(
                &cell,
                "W",
                format!(
                    "finger width {} um is under {} um, the narrowest Activ that holds a contact",
                    (w / fingers_nm) as f64 / 1e3,
                    finger_min as f64 / 1e3
                ),
            ));
        }
        Ok(Mos { kind, w, l, fingers })
    }

    pub fn name(&self) -> String {
        let prefix = match self.kind {
            MosKind::Nmos => "nmos_hv",
            MosKind::Pmos => "pmos_hv",
        };
        format!("{prefix}_w{}_l{}_f{}", name_um(self.w), name_um(self.l), self.fingers)
    }

    pub fn finger_width(&self) -> Nm {
        self.w / self.fingers as Nm
    }

    /// The subcircuit: ports D G S B, one kit device
    pub fn netlist(&self) -> Netlist {
        Netlist {
            ports: ["D", "G", "S", "B"].iter().map(|s| s.to_string()).collect(),
            elements: vec![Element::Device {
                name: "M1".to_string(),
                model: self.kind.model().to_string(),
                nodes: ["D", "G", "S", "B"].iter().map(|s| s.to_string()).collect(),
                params: vec![
                    ("w".to_string(), spice_um(self.w)),
                    ("l".to_string(), spice_um(self.l)),
                    ("ng".to_string(), self.fingers.to_string()),
                ],
            }],
        }
    }

    /// Draws the transistor with gates upright: source strap below, drain strap above,
    /// and the gates joined in poly above the drain strap with the gate strap over them.
    pub fn build(&self, tech: &Tech) -> Result<MosCell> {
        let r = &tech.rules;
        let name = self.name();
        let mut cell = Cell::new(name.clone());
        let nf = self.fingers as Nm;
        let wf = self.finger_width();
        let l = self.l;

        // Diffusion and finger positions
        let sd_end = r.activ_enc_cont + r.cont_size + r.activ_cont_poly_space;
        let sd_mid = 2 * r.activ_cont_poly_space + r.cont_size;
        let pitch = l + sd_mid;
        let activ = Rect::new(0, 0, 2 * sd_end + nf * l + (nf - 1) * sd_mid, wf);
        let gate_x = |i: Nm| sd_end + i * pitch;
        let column_x = |j: Nm| r.activ_enc_cont + j * pitch;
        cell.add(Layer::Activ, activ);

        // Contacts in each source and drain column
        let cuts = centred_cuts(r.activ_enc_cont, wf - r.activ_enc_cont, r.cont_size, r.cont_space);
        if cuts.is_empty() {
            return Err(Error::Layout {
                cell: name,
                message: "no contact fits the finger".to_string(),
            });
        }
        let cut_bottom = cuts[0];
        let cut_top = cuts[cuts.len() - 1] + r.cont_size;
        let column_bottom = cut_bottom - r.metal1_endcap_cont;
        let column_top = cut_top + r.metal1_endcap_cont;

        // Straps on Metal1
        let left = column_x(0);
        let right = column_x(nf) + r.cont_size;
        let source = Rect::new(left, column_bottom - r.metal1_space - STRAP, right, column_bottom - r.metal1_space);
        let drain = Rect::new(left, column_top + r.metal1_space, right, column_top + r.metal1_space + STRAP);
        let gate_strap_y0 = drain.y1 + r.metal1_space;
        let gate = Rect::new(gate_x(0), gate_strap_y0, gate_x(nf - 1) + l, gate_strap_y0 + STRAP);
        cell.add(Layer::Metal1, source);
        cell.add(Layer::Metal1, drain);
        cell.add(Layer::Metal1, gate);

        for j in 0..=nf {
            let x = column_x(j);
            for &y in &cuts {
                cell.add(Layer::Cont, Rect::new(x, y, x + r.cont_size, y + r.cont_size));
            }
            let column = if j % 2 == 0 {
                Rect::new(x, source.y0, x + r.cont_size, column_top)
            } else {
                Rect::new(x, column_bottom, x + r.cont_size, drain.y1)
            };
            cell.add(Layer::Metal1, column);
        }

        // Gates, the poly bar that joins them, and its contacts
        let gate_cut_y = gate.y0 + (STRAP - r.cont_size) / 2;
        let bar = Rect::new(
            gate_x(0),
            gate_cut_y - r.poly_enc_cont,
            gate_x(nf - 1) + l,
            gate_cut_y + r.cont_size + r.poly_enc_cont,
        );
        cell.add(Layer::GatPoly, bar);
        for i in 0..nf {
            let x = gate_x(i);
            cell.add(Layer::GatPoly, Rect::new(x, -r.poly_endcap, x + l, bar.y0));
            for cx in centred_cuts(x + r.poly_enc_cont, x + l - r.poly_enc_cont, r.cont_size, r.cont_space) {
                cell.add(Layer::Cont, Rect::new(cx, gate_cut_y, cx + r.cont_size, gate_cut_y + r.cont_size));
            }
        }
        if gate.area() < r.metal1_area {
            return Err(Error::Layout {
                cell: name,
                message: "gate strap under the Metal1 minimum area (M1.d)".to_string(),
            });
        }

        // Thick oxide over the whole device, then implant and well for PMOS
        let core = activ.union(&bar).union(&Rect::new(activ.x0, -r.poly_endcap, activ.x1, 0));
        let tgo = core.grow(r.tgo_enc_gate.max(r.tgo_enc_activ));
        let keepout = tgo.grow(r.tgo_activ_space);
        cell.add(Layer::ThickGateOx, tgo);

        // The well also fills the keep-out, so that it merges with the band of a ring drawn around it
        if self.kind == MosKind::Pmos {
            cell.add(Layer::PSd, activ.grow(r.psd_enc_hv_gate));
            cell.add(Layer::NWell, activ.grow(r.nwell_enc_hv_pactiv).union(&keepout));
        }

        cell.netlist = self.netlist();
        Ok(MosCell {
            cell,
            activ,
            source,
            drain,
            gate,
            keepout,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load("ihp-sg13g2").unwrap()
    }

    #[test]
    fn minimum_nmos_has_the_paper_diffusion_lengths() {
        let m = Mos::new(&tech(), "sg13_hv_nmos", 0.3, 0.45, 1).unwrap();
        let built = m.build(&tech()).unwrap();
        // 0.34 um of source and drain each side of the gate (z1 of the kit's model)
        assert_eq!(built.activ, Rect::new(0, 0, 340 + 450 + 340, 300));
        assert_eq!(m.name(), "nmos_hv_w0p3_l0p45_f1");
        let contacts = built.cell.shapes.iter().filter(|s| s.layer == Layer::Cont).count();
        assert_eq!(contacts, 2 + 1);
    }

    #[test]
    fn fingers_share_diffusion_at_the_model_pitch() {
        let m = Mos::new(&tech(), "sg13_hv_pmos", 4.0, 0.4, 4).unwrap();
        let built = m.build(&tech()).unwrap();
        // z2 = 0.38 um between gates
        assert_eq!(built.activ.width(), 2 * 340 + 4 * 400 + 3 * 380);
        assert!(built.cell.shapes.iter().any(|s| s.layer == Layer::NWell));
        assert!(built.keepout.contains(&built.activ.grow(610)));
    }

    #[test]
    fn bad_parameters_name_the_parameter() {
        let t = tech();
        let cases: Vec<(&str, f64, f64, u32, &str)> = vec![
            ("sg13_hv_nmos", 0.0, 0.45, 1, "W"),
            ("sg13_hv_nmos", -1.0, 0.45, 1, "W"),
            ("sg13_hv_nmos", 1.0, 0.0, 1, "L"),
            ("sg13_hv_nmos", 1.0, -0.45, 1, "L"),
            ("sg13_hv_nmos", 1.0, 0.44, 1, "L"),
            ("sg13_hv_pmos", 1.0, 0.395, 1, "L"),
            ("sg13_hv_nmos", 1.0, 0.45, 0, "fingers"),
            ("sg13_hv_nmos", 0.25, 0.45, 1, "W"),
            ("sg13_hv_nmos", 1.0, f64::NAN, 1, "L"),
        ];
        for (device, w, l, f, parameter) in cases {
            match Mos::new(&t, device, w, l, f) {
                Err(Error::Parameter { parameter: p, .. }) => assert_eq!(p, parameter, "{w} {l} {f}"),
                other => panic!("{device} {w} {l} {f}: expected a {parameter} error, got {other:?}"),
            }
        }
    }

    #[test]
    fn hv_minimum_lengths_are_accepted() {
        assert!(Mos::new(&tech(), "sg13_hv_nmos", 0.3, 0.45, 1).is_ok());
        assert!(Mos::new(&tech(), "sg13_hv_pmos", 0.3, 0.40, 1).is_ok());
    }

    #[test]
    fn unknown_device_is_refused() {
        let err = Mos::new(&tech(), "sg13_lv_nmos", 1.0, 0.45, 1).unwrap_err();
        assert!(matches!(err, Error::UnknownDevice { .. }));
        assert!(err.to_string().contains("sg13_lv_nmos"));
    }
}
