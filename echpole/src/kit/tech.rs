//! IHP SG13G2 layer map and the layout rules that the generators draw to.
//!
//! Layer numbers are those of the kit's KLayout layer properties (libs.tech/klayout/tech/sg13g2.lyp).
//! Rule values are those of the kit's rule deck values (libs.tech/klayout/tech/drc/rule_decks/
//! sg13g2_tech_default.json) and layout rules (libs.doc/doc/SG13G2_os_layout_rules.pdf); each
//! constant carries the rule's name, and a test compares every one with the kit's file.

use crate::units::Nm;

/// Drawing layers of SG13G2 that Echpole uses.
#[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    PSd,
    NWell,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    TopVia1,
    TopMetal1,
    Mim,
    Vmim,
    SalBlock,
    ExtBlock,
    PolyRes,
    PrBoundary,
}

/// What a shape on a layer stands for.
#[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Purpose {
    Drawing,
    Pin,
    Text,
}

impl Layer {
    pub const ALL: [Layer; 22] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::PSd,
        Layer::NWell,
        Layer::Metal1,
        Layer::Via1,
        Layer::Metal2,
        Layer::Via2,
        Layer::Metal3,
        Layer::Via3,
        Layer::Metal4,
        Layer::Via4,
        Layer::Metal5,
        Layer::TopVia1,
        Layer::TopMetal1,
        Layer::Mim,
        Layer::Vmim,
        Layer::SalBlock,
        Layer::ExtBlock,
        Layer::PolyRes,
        Layer::PrBoundary,
    ];

    /// GDS layer number.
    pub fn number(self) -> i16 {
        match self {
            Layer::Activ => 1,
            Layer::GatPoly => 5,
            Layer::Cont => 6,
            Layer::Metal1 => 8,
            Layer::Metal2 => 10,
            Layer::PSd => 14,
            Layer::Via1 => 19,
            Layer::Via2 => 29,
            Layer::Metal3 => 30,
            Layer::NWell => 31,
            Layer::Via3 => 49,
            Layer::Metal4 => 50,
            Layer::Via4 => 66,
            Layer::Metal5 => 67,
            Layer::TopVia1 => 125,
            Layer::TopMetal1 => 126,
            Layer::Mim => 36,
            Layer::Vmim => 129,
            Layer::SalBlock => 28,
            Layer::ExtBlock => 111,
            Layer::PolyRes => 128,
            Layer::PrBoundary => 189,
        }
    }

    /// GDS datatype of a purpose on this layer; None where the kit has no such purpose.
    pub fn datatype(self, purpose: Purpose) -> Option<i16> {
        match (self, purpose) {
            (Layer::PrBoundary, Purpose::Drawing) => Some(4),
            (Layer::PrBoundary, _) => None,
            (_, Purpose::Drawing) => Some(0),
            (layer, Purpose::Pin) if layer.is_metal() => Some(2),
            (Layer::Activ | Layer::GatPoly, Purpose::Pin) => Some(2),
            (layer, Purpose::Text) if layer.is_metal() => Some(25),
            (Layer::NWell, Purpose::Text) => Some(25),
            _ => None,
        }
    }

    pub fn is_metal(self) -> bool {
        matches!(
            self,
            Layer::Metal1
                | Layer::Metal2
                | Layer::Metal3
                | Layer::Metal4
                | Layer::Metal5
                | Layer::TopMetal1
        )
    }

    /// LEF name of a routing or cut layer, as in the kit's technology LEF.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("Metal1"),
            Layer::Via1 => Some("Via1"),
            Layer::Metal2 => Some("Metal2"),
            Layer::Via2 => Some("Via2"),
            Layer::Metal3 => Some("Metal3"),
            Layer::Via3 => Some("Via3"),
            Layer::Metal4 => Some("Metal4"),
            Layer::Via4 => Some("Via4"),
            Layer::Metal5 => Some("Metal5"),
            Layer::TopVia1 => Some("TopVia1"),
            Layer::TopMetal1 => Some("TopMetal1"),
            _ => None,
        }
    }
}

/// Manufacturing grid.
pub const GRID: Nm = Nm(5);

// Activ
/// Act.a: minimum Activ width.
pub const ACT_A: Nm = Nm(150);
/// Act.b: minimum Activ space or notch.
pub const ACT_B: Nm = Nm(210);
/// Act.c: minimum Activ drain/source extension beyond GatPoly.
pub const ACT_C: Nm = Nm(230);

// GatPoly
/// Gat.a: minimum GatPoly width.
pub const GAT_A: Nm = Nm(130);
/// Gat.b: minimum GatPoly space or notch.
pub const GAT_B: Nm = Nm(180);
/// Gat.c: minimum GatPoly extension over Activ (end cap).
pub const GAT_C: Nm = Nm(180);
/// Gat.d: minimum GatPoly space to Activ.
pub const GAT_D: Nm = Nm(70);

// pSD
/// pSD.a: minimum pSD width.
pub const PSD_A: Nm = Nm(310);
/// pSD.b: minimum pSD space or notch.
pub const PSD_B: Nm = Nm(310);
/// pSD.c: minimum pSD enclosure of P+Activ in NWell.
pub const PSD_C: Nm = Nm(180);
/// pSD.c1: minimum pSD enclosure of P+Activ in PWell.
pub const PSD_C1: Nm = Nm(30);
/// pSD.d: minimum pSD space to unrelated N+Activ in PWell.
pub const PSD_D: Nm = Nm(180);
/// pSD.i: minimum pSD enclosure of a PFET gate outside ThickGateOx.
pub const PSD_I: Nm = Nm(300);
/// pSD.j: minimum pSD space to an NFET gate outside ThickGateOx.
pub const PSD_J: Nm = Nm(300);

// Cont
/// Cnt.a: width of a Cont (minimum and maximum).
pub const CNT_A: Nm = Nm(160);
/// Cnt.b: minimum Cont space.
pub const CNT_B: Nm = Nm(180);
/// Cnt.c: minimum Activ enclosure of Cont.
pub const CNT_C: Nm = Nm(70);
/// Cnt.d: minimum GatPoly enclosure of Cont.
pub const CNT_D: Nm = Nm(70);
/// Cnt.e: minimum space of a Cont on GatPoly to Activ.
pub const CNT_E: Nm = Nm(140);
/// Cnt.f: minimum space of a Cont on Activ to GatPoly.
pub const CNT_F: Nm = Nm(110);
/// Cnt.g1: minimum pSD space to a Cont on nSD-Activ.
pub const CNT_G1: Nm = Nm(90);

// Metal1
/// M1.a: minimum Metal1 width.
pub const M1_A: Nm = Nm(160);
/// M1.b: minimum Metal1 space or notch.
pub const M1_B: Nm = Nm(180);
/// M1.c1: minimum Metal1 end-cap enclosure of Cont.
pub const M1_C1: Nm = Nm(50);

// Via1 and Metal2 to Metal5
/// V1.a: width of a Via1 (minimum and maximum).
pub const V1_A: Nm = Nm(190);
/// V1.b: minimum Via1 space.
pub const V1_B: Nm = Nm(220);
/// V1.c1: minimum Metal1 end-cap enclosure of Via1.
pub const V1_C1: Nm = Nm(50);
/// Mn.a: minimum Metal2 to Metal5 width.
pub const MN_A: Nm = Nm(200);
/// Mn.b: minimum Metal2 to Metal5 space or notch.
pub const MN_B: Nm = Nm(210);
/// Vn.a: width of a Via2 to Via4 (minimum and maximum).
pub const VN_A: Nm = Nm(190);
/// Vn.b: minimum Via2 to Via4 space.
pub const VN_B: Nm = Nm(220);
/// Vn.c1: minimum Metaln end-cap enclosure of Vian.
pub const VN_C1: Nm = Nm(50);

// NWell
/// NW.a: minimum NWell width.
pub const NW_A: Nm = Nm(620);
/// NW.c: minimum NWell enclosure of P+Activ outside ThickGateOx.
pub const NW_C: Nm = Nm(310);
/// NW.d: minimum NWell space to external N+Activ outside ThickGateOx.
pub const NW_D: Nm = Nm(310);
/// NW.e: minimum NWell enclosure of an NWell tie in N+Activ outside ThickGateOx.
pub const NW_E: Nm = Nm(240);
/// NW.f: minimum NWell space to a substrate tie in P+Activ outside ThickGateOx.
pub const NW_F: Nm = Nm(240);

// pSD around poly resistors
/// pSD.n: minimum pSD enclosure of p-type poly resistors.
pub const PSD_N: Nm = Nm(180);

// SalBlock and EXTBlock
/// Sal.a: minimum SalBlock width.
pub const SAL_A: Nm = Nm(420);
/// Sal.b: minimum SalBlock space or notch.
pub const SAL_B: Nm = Nm(420);
/// Sal.c: minimum SalBlock extension over Activ or GatPoly.
pub const SAL_C: Nm = Nm(200);
/// Sal.d: minimum SalBlock space to unrelated Activ or GatPoly.
pub const SAL_D: Nm = Nm(200);
/// Sal.e: minimum SalBlock space to Cont.
pub const SAL_E: Nm = Nm(200);
/// EXTB.a: minimum EXTBlock width.
pub const EXTB_A: Nm = Nm(310);
/// EXTB.b: minimum EXTBlock space or notch.
pub const EXTB_B: Nm = Nm(310);
/// EXTB.c: minimum EXTBlock space to pSD.
pub const EXTB_C: Nm = Nm(310);

// Rppd
/// Rppd.a: minimum GatPoly width of an rppd.
pub const RPPD_A: Nm = Nm(500);
/// Rppd.b: minimum pSD enclosure of the rppd's GatPoly.
pub const RPPD_B: Nm = Nm(180);
/// Rppd.c: SalBlock space to the rppd's Cont, both minimum and maximum.
pub const RPPD_C: Nm = Nm(200);
/// Rppd.d: minimum EXTBlock enclosure of the rppd's GatPoly.
pub const RPPD_D: Nm = Nm(180);
/// Rppd.e: minimum SalBlock length of an rppd.
pub const RPPD_E: Nm = Nm(500);

// Via3, Via4 and Metal3 to Metal5 follow Vn and Mn
/// Vn.c: minimum Metaln enclosure of Vian.
pub const VN_C: Nm = Nm(5);
/// Mn.e: minimum Metal2 to Metal5 space next to a line wider than Mn.e's width over a run
/// longer than Mn.e's run.
pub const MN_E: Nm = Nm(240);
/// Mn.e: the width past which a line is wide.
pub const MN_E_WIDTH: Nm = Nm(390);
/// Mn.e: the parallel run past which the wider space applies.
pub const MN_E_RUN: Nm = Nm(1000);
/// Mn.f: minimum Metal2 to Metal5 space next to a line wider than Mn.f's width over a run
/// longer than Mn.f's run.
pub const MN_F: Nm = Nm(600);
/// Mn.f: the width past which a line is wide.
pub const MN_F_WIDTH: Nm = Nm(10000);
/// Mn.f: the parallel run past which the wider space applies.
pub const MN_F_RUN: Nm = Nm(10000);

// TopVia1 and TopMetal1
/// TV1.a: width of a TopVia1 (minimum and maximum).
pub const TV1_A: Nm = Nm(420);
/// TV1.b: minimum TopVia1 space.
pub const TV1_B: Nm = Nm(420);
/// TV1.c: minimum Metal5 enclosure of TopVia1.
pub const TV1_C: Nm = Nm(100);
/// TV1.d: minimum TopMetal1 enclosure of TopVia1.
pub const TV1_D: Nm = Nm(420);
/// TM1.a: minimum TopMetal1 width.
pub const TM1_A: Nm = Nm(1640);
/// TM1.b: minimum TopMetal1 space or notch.
pub const TM1_B: Nm = Nm(1640);

// MIM
/// MIM.a: minimum MIM width.
pub const MIM_A: Nm = Nm(1140);
/// MIM.b: minimum MIM space.
pub const MIM_B: Nm = Nm(600);
/// MIM.c: minimum Metal5 enclosure of MIM.
pub const MIM_C: Nm = Nm(600);
/// MIM.d: minimum MIM enclosure of a TopVia1 (Vmim) on it.
pub const MIM_D: Nm = Nm(360);
/// MIM.e: minimum TopMetal1 space to MIM.
pub const MIM_E: Nm = Nm(600);

// Latch-up
/// LU.a: maximum distance from any P+Activ in NWell to an nSD-NWell tie.
pub const LU_A: Nm = Nm(20000);
/// LU.b: maximum distance from any N+Activ in PWell to a pSD-PWell tie.
pub const LU_B: Nm = Nm(20000);
/// LU.d: maximum extension of NWell tie Activ beyond Cont.
pub const LU_D: Nm = Nm(6000);

/// Every rule constant with its name in the kit's rule-value file.
pub const RULES: &[(&str, Nm)] = &[
    ("grid", GRID),
    ("Act_a", ACT_A),
    ("Act_b", ACT_B),
    ("Act_c", ACT_C),
    ("Gat_a", GAT_A),
    ("Gat_b", GAT_B),
    ("Gat_c", GAT_C),
    ("Gat_d", GAT_D),
    ("pSD_a", PSD_A),
    ("pSD_b", PSD_B),
    ("pSD_c", PSD_C),
    ("pSD_c1", PSD_C1),
    ("pSD_d", PSD_D),
    ("pSD_i", PSD_I),
    ("pSD_j", PSD_J),
    ("Cnt_a", CNT_A),
    ("Cnt_b", CNT_B),
    ("Cnt_c", CNT_C),
    ("Cnt_d", CNT_D),
    ("Cnt_e", CNT_E),
    ("Cnt_f", CNT_F),
    ("Cnt_g1", CNT_G1),
    ("M1_a", M1_A),
    ("M1_b", M1_B),
    ("M1_c1", M1_C1),
    ("V1_a", V1_A),
    ("V1_b", V1_B),
    ("V1_c1", V1_C1),
    ("Mn_a", MN_A),
    ("Mn_b", MN_B),
    ("Vn_a", VN_A),
    ("Vn_b", VN_B),
    ("Vn_c1", VN_C1),
    ("NW_a", NW_A),
    ("NW_c", NW_C),
    ("NW_d", NW_D),
    ("NW_e", NW_E),
    ("NW_f", NW_F),
    ("pSD_n", PSD_N),
    ("Sal_a", SAL_A),
    ("Sal_b", SAL_B),
    ("Sal_c", SAL_C),
    ("Sal_d", SAL_D),
    ("Sal_e", SAL_E),
    ("EXTB_a", EXTB_A),
    ("EXTB_b", EXTB_B),
    ("EXTB_c", EXTB_C),
    ("Rppd_a", RPPD_A),
    ("Rppd_b", RPPD_B),
    ("Rppd_c", RPPD_C),
    ("Rppd_d", RPPD_D),
    ("Rppd_e", RPPD_E),
    ("Vn_c", VN_C),
    ("Mn_e", MN_E),
    ("Mn_e_w", MN_E_WIDTH),
    ("Mn_e_cr", MN_E_RUN),
    ("Mn_f", MN_F),
    ("Mn_f_w", MN_F_WIDTH),
    ("Mn_f_cr", MN_F_RUN),
    ("TV1_a", TV1_A),
    ("TV1_b", TV1_B),
    ("TV1_c", TV1_C),
    ("TV1_d", TV1_D),
    ("TM1_a", TM1_A),
    ("TM1_b", TM1_B),
    ("Mim_a", MIM_A),
    ("Mim_b", MIM_B),
    ("Mim_c", MIM_C),
    ("Mim_d", MIM_D),
    ("Mim_e", MIM_E),
    ("LU_a", LU_A),
    ("LU_b", LU_B),
    ("LU_d", LU_D),
];

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_rule_lies_on_the_grid() {
        for (name, value) in RULES {
            assert!(value.is_on(GRID), "{name} = {value} is off the 5 nm grid");
        }
    }

    #[test]
    fn layer_numbers_are_unique() {
        let mut numbers: Vec<i16> = Layer::ALL.iter().map(|layer| layer.number()).collect();
        numbers.sort();
        numbers.dedup();
        assert_eq!(numbers.len(), Layer::ALL.len());
    }

    #[test]
    fn pins_and_labels_sit_on_the_kit_purposes() {
        assert_eq!(Layer::Metal2.datatype(Purpose::Pin), Some(2));
        assert_eq!(Layer::Metal2.datatype(Purpose::Text), Some(25));
        assert_eq!(Layer::PrBoundary.datatype(Purpose::Drawing), Some(4));
        assert_eq!(Layer::Cont.datatype(Purpose::Pin), None);
    }
}
