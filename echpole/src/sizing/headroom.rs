//! DC headroom of the op-amp: the input common-mode range of the pair and the output swing.

use std::cmp::Ordering;
use std::fmt;

use crate::units::{PerVolt, Volt};

/// Boltzmann constant over the elementary charge, in V/K.
const BOLTZMANN_OVER_CHARGE: f64 = 8.617_333_262e-5;

/// An open range of voltages, lo < v < hi. It is empty when lo ≥ hi.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct Range {
    pub lo: Volt,
    pub hi: Volt,
}

impl Range {
    pub fn new(lo: Volt, hi: Volt) -> Range {
        Range { lo, hi }
    }

    /// Also true when a limit is NaN.
    pub fn is_empty(&self) -> bool {
        self.lo.0.partial_cmp(&self.hi.0) != Some(Ordering::Less)
    }

    pub fn contains(&self, v: Volt) -> bool {
        self.lo.0 < v.0 && v.0 < self.hi.0
    }

    /// hi − lo, negative for an empty range.
    pub fn width(&self) -> Volt {
        self.hi - self.lo
    }

    /// Distance from v to the nearer limit, negative outside the range.
    pub fn margin(&self, v: Volt) -> Volt {
        (v - self.lo).min(self.hi - v)
    }

    /// The range itself, or an error naming `what` when the range is empty.
    pub fn non_empty(self, what: &str) -> Result<Range, String> {
        if self.is_empty() {
            Err(format!("{what} is empty: {self}"))
        } else {
            Ok(self)
        }
    }
}

impl fmt::Display for Range {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{:.3} V to {:.3} V", self.lo.0, self.hi.0)?;
        if self.is_empty() {
            write!(f, " (empty)")?;
        }
        Ok(())
    }
}

/// Threshold, overdrive (VGS − Vth) and saturation voltage of a device, or of every device under
/// the assumption of equal values that the reference "6. Operational Amplifiers (Part 1)" makes.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct Levels {
    pub vth: Volt,
    pub veff: Volt,
    pub vdsat: Volt,
}

/// The voltages that bound the common-mode range of the NMOS pair M1, M2.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct PairLevels {
    /// Threshold of M1 at its source voltage above VSS.
    pub vth1: Volt,
    pub veff1: Volt,
    pub vdsat1: Volt,
    /// Saturation voltage of the tail M5.
    pub vdsat5: Volt,
    /// Source-gate voltage of the diode M3, which sets the drain of M1 at VDD − VSG3.
    pub vsg3: Volt,
}

impl PairLevels {
    /// Every device at the same levels, with VSG3 = Vth + Veff.
    pub fn equal(levels: Levels) -> PairLevels {
        PairLevels {
            vth1: levels.vth,
            veff1: levels.veff,
            vdsat1: levels.vdsat,
            vdsat5: levels.vdsat,
            vsg3: levels.vth + levels.veff,
        }
    }
}

/// Input common-mode range of the pair, Vth1 + Veff1 + Vdsat5 < Vic < VDD − VSG3 + Vth1 + Veff1 − Vdsat1.
///
/// The lower limit keeps the tail M5 saturated and the upper keeps M1 saturated (VDS1 > Vdsat1)
/// with its drain at VDD − VSG3. Where Vdsat1 = Veff1 the upper limit is VDD − VSG3 + Vth1.
pub fn input_range(vdd: Volt, pair: PairLevels) -> Range {
    Range::new(
        pair.vth1 + pair.veff1 + pair.vdsat5,
        vdd - pair.vsg3 + pair.vth1 + pair.veff1 - pair.vdsat1,
    )
}

/// Input common-mode range Vth + Veff + Vdsat < Vic < VDD − Vdsat of the two-stage op-amp with
/// equal levels, as in the DC operating point analysis of the two-stage op-amp in the reference
/// "6. Operational Amplifiers (Part 1)".
pub fn input_range_equal(vdd: Volt, levels: Levels) -> Range {
    input_range(vdd, PairLevels::equal(levels))
}

/// Output range Vdsat7 < Vo < VDD − Vdsat6 of the second stage, M6 to VDD and M7 to VSS.
pub fn output_range(vdd: Volt, vdsat6: Volt, vdsat7: Volt) -> Range {
    Range::new(vdsat7, vdd - vdsat6)
}

/// Vth − (Vdsat + ΔVcas), positive when a cascode fits above a diode-connected device, from the
/// DC operating point analysis of the cascode op-amp in the reference
/// "6. Operational Amplifiers (Part 1)".
pub fn cascode_margin(levels: Levels, delta_vcas: Volt) -> Volt {
    levels.vth - levels.vdsat - delta_vcas
}

/// The cascode condition Vth > Vdsat + ΔVcas.
pub fn cascode_feasible(levels: Levels, delta_vcas: Volt) -> bool {
    cascode_margin(levels, delta_vcas).0 > 0.0
}

/// Input common-mode range Vth + Veff + Vdsat < Vic < VDD + Vth − 2·Vdsat − ΔVcas of the cascode
/// op-amp in the reference "6. Operational Amplifiers (Part 1)".
pub fn cascode_input_range(vdd: Volt, levels: Levels, delta_vcas: Volt) -> Range {
    Range::new(
        levels.vth + levels.veff + levels.vdsat,
        vdd + levels.vth - levels.vdsat * 2.0 - delta_vcas,
    )
}

/// Output range ΔVcas + 2·Vdsat < Vo < VDD − 2·Vdsat − ΔVcas of the cascode op-amp in the
/// reference "6. Operational Amplifiers (Part 1)".
pub fn cascode_output_range(vdd: Volt, vdsat: Volt, delta_vcas: Volt) -> Range {
    Range::new(delta_vcas + vdsat * 2.0, vdd - vdsat * 2.0 - delta_vcas)
}

/// kT/q at a temperature in °C.
pub fn thermal_voltage(celsius: f64) -> Volt {
    Volt(BOLTZMANN_OVER_CHARGE * (celsius + 273.15))
}

/// Vdsat estimated as 2/(gm/ID), the square-law value, but never below 4kT/q, where weak inversion saturates.
pub fn vdsat_from_gm_id(gm_id: PerVolt, celsius: f64) -> Volt {
    let floor = thermal_voltage(celsius) * 4.0;
    Volt(2.0 / gm_id.0).max(floor)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: Volt, b: f64) -> bool {
        (a.0 - b).abs() < 1e-9
    }

    fn reference_levels() -> Levels {
        Levels {
            vth: Volt(0.6),
            veff: Volt(0.2),
            vdsat: Volt(0.2),
        }
    }

    #[test]
    fn equal_levels_give_the_reference_input_range() {
        let range = input_range_equal(Volt(1.8), reference_levels());
        assert!(close(range.lo, 1.0) && close(range.hi, 1.6), "{range}");
    }

    #[test]
    fn general_form_with_vdsat_equal_to_veff_reduces_to_the_drain_bound() {
        let pair = PairLevels {
            vth1: Volt(0.45),
            veff1: Volt(0.08),
            vdsat1: Volt(0.08),
            vdsat5: Volt(0.15),
            vsg3: Volt(0.62),
        };
        let range = input_range(Volt(1.2), pair);
        assert!(close(range.lo, 0.45 + 0.08 + 0.15));
        assert!(close(range.hi, 1.2 - 0.62 + 0.45), "{range}");
    }

    #[test]
    fn weak_inversion_pair_loses_its_vdsat_above_veff() {
        let pair = PairLevels {
            vth1: Volt(0.45),
            veff1: Volt(-0.02),
            vdsat1: Volt(0.1),
            vdsat5: Volt(0.15),
            vsg3: Volt(0.62),
        };
        let range = input_range(Volt(1.2), pair);
        assert!(close(range.hi, 1.2 - 0.62 + 0.45 - 0.02 - 0.1), "{range}");
    }

    #[test]
    fn empty_range_is_reported() {
        let range = input_range_equal(Volt(0.9), reference_levels());
        assert!(range.is_empty());
        assert!(range.width().0 < 0.0);
        assert!(!range.contains(Volt(0.8)));
        assert!(range.to_string().ends_with("(empty)"));
        assert!(range.non_empty("input range").is_err());

        let touching = Range::new(Volt(0.5), Volt(0.5));
        assert!(touching.is_empty());
        assert!(!touching.contains(Volt(0.5)));
        assert!(Range::new(Volt(f64::NAN), Volt(1.0)).is_empty());
    }

    #[test]
    fn margin_is_signed() {
        let range = Range::new(Volt(0.2), Volt(1.0));
        assert!(close(range.margin(Volt(0.3)), 0.1));
        assert!(close(range.margin(Volt(1.1)), -0.1));
    }

    #[test]
    fn output_ranges() {
        let range = output_range(Volt(1.8), Volt(0.2), Volt(0.2));
        assert!(close(range.lo, 0.2) && close(range.hi, 1.6));

        let asymmetric = output_range(Volt(1.2), Volt(0.15), Volt(0.1));
        assert!(close(asymmetric.lo, 0.1) && close(asymmetric.hi, 1.05));
    }

    #[test]
    fn cascode_condition_and_ranges() {
        let levels = reference_levels();
        assert!(close(cascode_margin(levels, Volt(0.1)), 0.3));
        assert!(cascode_feasible(levels, Volt(0.1)));
        assert!(!cascode_feasible(
            Levels {
                vth: Volt(0.25),
                ..levels
            },
            Volt(0.1)
        ));

        let input = cascode_input_range(Volt(1.8), levels, Volt(0.1));
        assert!(close(input.lo, 1.0) && close(input.hi, 1.9), "{input}");
        let output = cascode_output_range(Volt(1.8), levels.vdsat, Volt(0.1));
        assert!(close(output.lo, 0.5) && close(output.hi, 1.3), "{output}");
    }

    #[test]
    fn vdsat_follows_gm_id_down_to_the_thermal_floor() {
        assert!(close(vdsat_from_gm_id(PerVolt(10.0), 27.0), 0.2));
        let floor = 4.0 * 8.617_333_262e-5 * 300.15;
        assert!(close(vdsat_from_gm_id(PerVolt(25.0), 27.0), floor));
        assert!((floor - 0.10346).abs() < 1e-4);
        assert!(
            vdsat_from_gm_id(PerVolt(25.0), 125.0).0 > vdsat_from_gm_id(PerVolt(25.0), -40.0).0
        );
    }
}
