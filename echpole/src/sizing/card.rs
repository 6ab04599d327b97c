//! The parameters of the Verilog-A macromodel at one corner, every one a figure that the sizing
//! holds there.

use serde::Deserialize;

use super::evaluate::CornerFigures;

/// Declares the card's fields once, with their units and meanings, for the struct, the
/// PARAMETERS table and the conversions to and from a list of values.
macro_rules! card {
    ($($name:ident, $unit:literal, $meaning:literal;)*) => {
        /// One corner's card of the model, in SI units.
        #[derive(Copy, Clone, Debug, Deserialize, PartialEq)]
        #[serde(deny_unknown_fields)]
        pub struct ModelCard {
            $(pub $name: f64,)*
        }

        /// Name, unit and meaning of every parameter, in the order of the card.
        pub const PARAMETERS: [(&str, &str, &str); COUNT] = [$((stringify!($name), $unit, $meaning),)*];

        impl ModelCard {
            /// The values in the order of PARAMETERS.
            pub fn values(&self) -> [f64; COUNT] {
                [$(self.$name,)*]
            }

            /// The card of values in the order of PARAMETERS.
            pub fn from_values(values: [f64; COUNT]) -> ModelCard {
                let mut next = values.into_iter();
                ModelCard {
                    $($name: next.next().expect("one value per parameter"),)*
                }
            }
        }
    };
}

/// Parameters of a card.
pub const COUNT: usize = 26;

card! {
    gm1, "S", "transconductance of each pair device";
    cdg1, "F", "drain-gate transcapacitance of each pair device";
    itail, "A", "tail current, the limit of the pair's output current (slew)";
    rds1, "Ω", "first-stage output resistance, 1/(gds2 + gds4), returned to VDD";
    c1, "F", "capacitance of n1 with the layout's wiring, returned to VDD";
    gm3, "S", "transconductance of the mirror diode";
    cm, "F", "capacitance of the mirror node with the layout's wiring (the doublet gm3/cm)";
    cdg4, "F", "drain-gate transcapacitance of M4";
    cgd4, "F", "gate-drain overlap of M4";
    gm6, "S", "transconductance of M6";
    rds2, "Ω", "second-stage output resistance, 1/(gds6 + gds7)";
    c2, "F", "capacitance of VOUT without the load";
    cgd6, "F", "gate-drain overlap of M6";
    cdg6, "F", "drain-gate transcapacitance of M6";
    i7, "A", "current of M7, the limit of the sink current (class A)";
    vdsat6, "V", "saturation voltage of M6, VOUT's distance from VDD";
    vdsat7, "V", "saturation voltage of M7, VOUT's distance from VSS";
    cc, "F", "compensation capacitor";
    rc, "Ω", "compensation resistor at the corner's temperature";
    crc, "F", "capacitance of Rc to VSS at each of its ends";
    idd, "A", "supply current with EN high";
    ipd, "A", "supply current with EN low, the leakage of the foot switches";
    tdelay, "s", "delay from EN to the bias, the core charging nbias";
    tstart, "s", "time constant of the bias once the core conducts";
    vn_white, "V/√Hz", "input-referred white noise density";
    vn_flicker, "V²", "input-referred flicker noise, the density times f";
}

impl ModelCard {
    /// The card of one corner's figures; CL is the bench's load, which the card leaves out of c2.
    pub fn of(figures: &CornerFigures, vdd: f64, cl: f64) -> ModelCard {
        let model = &figures.model;
        let wake = &figures.wake;
        ModelCard {
            gm1: model.gm1.0,
            cdg1: model.cdg1.0,
            itail: figures.tail_current.0,
            rds1: model.rds1().0,
            c1: model.c1.0,
            gm3: model.gm3.0,
            cm: model.cm.0,
            cdg4: model.cdg4.0,
            cgd4: model.cgd4.0,
            gm6: model.gm6.0,
            rds2: model.rds2().0,
            c2: model.c2.0 - cl,
            cgd6: model.cgd6.0,
            cdg6: model.cdg6.0,
            i7: figures.stage2_current.0,
            vdsat6: vdd - figures.output_range.hi.0,
            vdsat7: figures.output_range.lo.0,
            cc: model.cc.0,
            rc: model.rc.0,
            crc: model.crc.0,
            idd: figures.idd.0,
            ipd: figures.ipd.0,
            tdelay: wake.charge_s(),
            tstart: wake.core_time_constant_s(),
            vn_white: figures.noise.white_density(),
            vn_flicker: figures.noise.flicker(),
        }
    }

    /// DC gain gm1·rds1·gm6·rds2.
    pub fn dc_gain(&self) -> f64 {
        self.gm1 * self.rds1 * self.gm6 * self.rds2
    }
}
