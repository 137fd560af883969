//! SG13G2 technology

use crate::error::{Error, Result};
use crate::geometry::Nm;

/// Drawn layers the primitives use
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Via1,
    Metal2,
    PSd,
    NWell,
    ThickGateOx,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    Mim,
    Vmim,
    TopVia1,
    TopMetal1,
    SalBlock,
    ExtBlock,
    PolyRes,
}

impl Layer {
    /// GDS layer and datatype of the drawing purpose
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Activ => (1, 0),
            Layer::GatPoly => (5, 0),
            Layer::Cont => (6, 0),
            Layer::Metal1 => (8, 0),
            Layer::Via1 => (19, 0),
            Layer::Metal2 => (10, 0),
            Layer::PSd => (14, 0),
            Layer::NWell => (31, 0),
            Layer::ThickGateOx => (44, 0),
            Layer::Via2 => (29, 0),
            Layer::Metal3 => (30, 0),
            Layer::Via3 => (49, 0),
            Layer::Metal4 => (50, 0),
            Layer::Via4 => (66, 0),
            Layer::Metal5 => (67, 0),
            Layer::Mim => (36, 0),
            Layer::Vmim => (129, 0),
            Layer::TopVia1 => (125, 0),
            Layer::TopMetal1 => (126, 0),
            Layer::SalBlock => (28, 0),
            Layer::ExtBlock => (111, 0),
            Layer::PolyRes => (128, 0),
        }
    }

    /// GDS layer and datatype of the pin purpose, for routing layers only
    pub fn pin_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Metal1 => Some((8, 2)),
            Layer::Metal2 => Some((10, 2)),
            Layer::Metal4 => Some((50, 2)),
            Layer::Metal5 => Some((67, 2)),
            Layer::TopMetal1 => Some((126, 2)),
            _ => None,
        }
    }

    /// GDS layer and texttype of net labels
    pub fn text_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Metal1 => Some((8, 25)),
            Layer::Metal2 => Some((10, 25)),
            Layer::Metal4 => Some((50, 25)),
            Layer::Metal5 => Some((67, 25)),
            Layer::TopMetal1 => Some((126, 25)),
            _ => None,
        }
    }

    /// Layer name in the kit's technology LEF
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("Metal1"),
            Layer::Metal2 => Some("Metal2"),
            Layer::Metal3 => Some("Metal3"),
            Layer::Metal4 => Some("Metal4"),
            Layer::Metal5 => Some("Metal5"),
            Layer::TopMetal1 => Some("TopMetal1"),
            _ => None,
        }
    }
}

/// Layout rules, in nm, each named as in the SG13G2 layout rules document
#[derive(Clone, Debug)]
pub struct Rules {
    /// Act.a
    pub activ_width: Nm,
    /// Act.b
    pub activ_space: Nm,
    /// Gat.a3, channel length of a 3.3 V NFET
    pub hv_nmos_l_min: Nm,
    /// Gat.a4, channel length of a 3.3 V PFET
    pub hv_pmos_l_min: Nm,
    /// Gat.b
    pub poly_space: Nm,
    /// Gat.b1, unrelated 3.3 V gates over Activ
    pub hv_gate_space: Nm,
    /// Gat.c
    pub poly_endcap: Nm,
    /// Gat.d
    pub poly_activ_space: Nm,
    /// Cnt.a
    pub cont_size: Nm,
    /// Cnt.b
    pub cont_space: Nm,
    /// Cnt.c
    pub activ_enc_cont: Nm,
    /// Cnt.d
    pub poly_enc_cont: Nm,
    /// Cnt.e
    pub poly_cont_activ_space: Nm,
    /// Cnt.f
    pub activ_cont_poly_space: Nm,
    /// M1.a
    pub metal1_width: Nm,
    /// M1.b
    pub metal1_space: Nm,
    /// M1.c1
    pub metal1_endcap_cont: Nm,
    /// M1.d, in nm2
    pub metal1_area: Nm,
    /// V1.a
    pub via1_size: Nm,
    /// V1.b
    pub via1_space: Nm,
    /// V1.c
    pub metal1_enc_via1: Nm,
    /// V1.c1
    pub metal1_endcap_via1: Nm,
    /// Mn.a
    pub metal2_width: Nm,
    /// Mn.b
    pub metal2_space: Nm,
    /// Mn.c1
    pub metal2_endcap_via1: Nm,
    /// pSD.a
    pub psd_width: Nm,
    /// pSD.c1, P+Activ in PWell
    pub psd_enc_ptap: Nm,
    /// pSD.i1, PFET gate inside ThickGateOx
    pub psd_enc_hv_gate: Nm,
    /// NW.c1, P+Activ inside ThickGateOx
    pub nwell_enc_hv_pactiv: Nm,
    /// NW.e, NWell tie outside ThickGateOx
    pub nwell_enc_ntap: Nm,
    /// NW.f, substrate tie outside ThickGateOx
    pub nwell_ptap_space: Nm,
    /// TGO.a
    pub tgo_enc_activ: Nm,
    /// TGO.b
    pub tgo_activ_space: Nm,
    /// TGO.c
    pub tgo_enc_gate: Nm,
    /// TGO.f
    pub tgo_width: Nm,
    /// Vn.a, Via2 to Via4
    pub via_n_size: Nm,
    /// Vn.c1, metal enclosure of Via2 to Via4 at a line end, taken on every side
    pub metal_n_enc_via: Nm,
    /// Mn.f, Metal2 to Metal5 space beside a line over 10 um wide with a run over 10 um
    pub metal_n_wide_space: Nm,
    /// MIM.a
    pub mim_width: Nm,
    /// MIM.b
    pub mim_space: Nm,
    /// MIM.c
    pub metal5_enc_mim: Nm,
    /// MIM.d, MIM enclosure of the via to its top plate
    pub mim_enc_vmim: Nm,
    /// MIM.e
    pub topmetal1_mim_space: Nm,
    /// MIM.f, in nm2
    pub mim_area_min: Nm,
    /// MIM.g, in nm2
    pub mim_area_max: Nm,
    /// TV1.a, also the size of Vmim
    pub topvia1_size: Nm,
    /// TV1.c
    pub metal5_enc_topvia1: Nm,
    /// TV1.d
    pub topmetal1_enc_topvia1: Nm,
    /// TM1.a
    pub topmetal1_width: Nm,
    /// TM1.b
    pub topmetal1_space: Nm,
    /// TV1.b, also the space of Vmim cuts
    pub topvia1_space: Nm,
    /// Vn.b, Via2 to Via4
    pub via_n_space: Nm,
    /// Rppd.a
    pub rppd_width: Nm,
    /// Rppd.b
    pub psd_enc_rppd: Nm,
    /// Rppd.c, exactly this space from the SalBlock edge to the head contacts
    pub salblock_cont_space: Nm,
    /// Rppd.d
    pub extblock_enc_rppd: Nm,
    /// Rppd.e
    pub salblock_length: Nm,
    /// Sal.c
    pub salblock_enc_poly: Nm,
    /// pSD.b
    pub psd_space: Nm,
    /// EXTB.c
    pub extblock_psd_space: Nm,
    /// Magic's MIM.i: no Via4 within this distance of a MIM, so that none lands under a bottom plate's edge
    pub via4_mim_space: Nm,
}

/// Coupling coefficients of the kit's Magic extraction tables, used for hand estimates
#[derive(Clone, Debug)]
pub struct Coupling {
    /// TopMetal1 over Metal5, aF/um2
    pub topmetal1_metal5_area: f64,
    /// Fringe from a TopMetal1 edge down to Metal5, aF/um
    pub topmetal1_edge_metal5: f64,
    /// Fringe from a Metal5 edge up to TopMetal1, aF/um
    pub metal5_edge_topmetal1: f64,
    /// Metal5 sidewall, aF/um at a separation s um, divided by (s + offset)
    pub metal5_sidewall: f64,
    pub metal5_sidewall_offset: f64,
}

/// One supported process kit and its rules
#[derive(Clone, Debug)]
pub struct Tech {
    pub name: &'static str,
    pub rules: Rules,
    pub coupling: Coupling,
}

impl Tech {
    /// Looks a kit up by the name that PDK_ROOT holds it under
    pub fn load(name: &str) -> Result<Tech> {
        match name {
            "ihp-sg13g2" => Ok(Tech {
                name: "ihp-sg13g2",
                rules: sg13g2_rules(),
                coupling: sg13g2_coupling(),
            }),
            _ => Err(Error::UnknownKit {
                name: name.to_string(),
            }),
        }
    }
}

// Values of the topmetal1->metal5 group and the Metal5 sidewall in ihp-sg13g2-extract.tech
fn sg13g2_coupling() -> Coupling {
    Coupling {
        topmetal1_metal5_area: 42.708,
        topmetal1_edge_metal5: 65.859,
        metal5_edge_topmetal1: 36.377,
        metal5_sidewall: 53.129,
        metal5_sidewall_offset: 0.021,
    }
}

fn sg13g2_rules() -> Rules {
    Rules {
        activ_width: 150,
        activ_space: 210,
        hv_nmos_l_min: 450,
        hv_pmos_l_min: 400,
        poly_space: 180,
        hv_gate_space: 250,
        poly_endcap: 180,
        poly_activ_space: 70,
        cont_size: 160,
        cont_space: 180,
        activ_enc_cont: 70,
        poly_enc_cont: 70,
        poly_cont_activ_space: 140,
        activ_cont_poly_space: 110,
        metal1_width: 160,
        metal1_space: 180,
        metal1_endcap_cont: 50,
        metal1_area: 90_000,
        via1_size: 190,
        via1_space: 220,
        metal1_enc_via1: 10,
        metal1_endcap_via1: 50,
        metal2_width: 200,
        metal2_space: 210,
        metal2_endcap_via1: 50,
        psd_width: 310,
        psd_enc_ptap: 30,
        psd_enc_hv_gate: 400,
        nwell_enc_hv_pactiv: 620,
        nwell_enc_ntap: 240,
        nwell_ptap_space: 240,
        tgo_enc_activ: 270,
        tgo_activ_space: 270,
        tgo_enc_gate: 340,
        tgo_width: 860,
        via_n_size: 190,
        metal_n_enc_via: 50,
        metal_n_wide_space: 600,
        mim_width: 1140,
        mim_space: 600,
        metal5_enc_mim: 600,
        mim_enc_vmim: 360,
        topmetal1_mim_space: 600,
        mim_area_min: 1_300_000,
        mim_area_max: 5_625_000_000,
        topvia1_size: 420,
        metal5_enc_topvia1: 100,
        topmetal1_enc_topvia1: 420,
        topmetal1_width: 1640,
        topmetal1_space: 1640,
        topvia1_space: 420,
        via_n_space: 220,
        rppd_width: 500,
        psd_enc_rppd: 180,
        salblock_cont_space: 200,
        extblock_enc_rppd: 180,
        salblock_length: 500,
        salblock_enc_poly: 200,
        psd_space: 310,
        extblock_psd_space: 310,
        via4_mim_space: 810,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn only_the_installed_kit_loads() {
        assert!(Tech::load("ihp-sg13g2").is_ok());
        let err = Tech::load("nokit").unwrap_err();
        assert!(err.to_string().contains("nokit"));
    }
}
