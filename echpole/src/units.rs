//! Physical quantities as newtypes, so that one kind of quantity cannot stand in for another.

use std::fmt;
use std::ops::{Add, Div, Mul, Neg, Sub};

/// A layout coordinate or distance in database units of 1 nm.
#[derive(Copy, Clone, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Nm(pub i64);

impl Nm {
    pub const ZERO: Nm = Nm(0);

    pub fn from_um(um: f64) -> Nm {
        Nm((um * 1000.0).round() as i64)
    }

    pub fn um(self) -> f64 {
        self.0 as f64 / 1000.0
    }

    /// Rounds down to a multiple of `grid`.
    pub fn floor_to(self, grid: Nm) -> Nm {
        Nm(self.0.div_euclid(grid.0) * grid.0)
    }

    /// Rounds up to a multiple of `grid`.
    pub fn ceil_to(self, grid: Nm) -> Nm {
        Nm(-(-self.0).div_euclid(grid.0) * grid.0)
    }

    pub fn is_on(self, grid: Nm) -> bool {
        self.0.rem_euclid(grid.0) == 0
    }

    pub fn max(self, other: Nm) -> Nm {
        if self >= other {
            self
        } else {
            other
        }
    }

    pub fn min(self, other: Nm) -> Nm {
        if self <= other {
            self
        } else {
            other
        }
    }
}

impl Add for Nm {
    type Output = Nm;
    fn add(self, other: Nm) -> Nm {
        Nm(self.0 + other.0)
    }
}

impl Sub for Nm {
    type Output = Nm;
    fn sub(self, other: Nm) -> Nm {
        Nm(self.0 - other.0)
    }
}

impl Neg for Nm {
    type Output = Nm;
    fn neg(self) -> Nm {
        Nm(-self.0)
    }
}

impl Mul<i64> for Nm {
    type Output = Nm;
    fn mul(self, k: i64) -> Nm {
        Nm(self.0 * k)
    }
}

impl Div<i64> for Nm {
    type Output = Nm;
    fn div(self, k: i64) -> Nm {
        Nm(self.0.div_euclid(k))
    }
}

impl fmt::Display for Nm {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}", format_um(*self))
    }
}

/// Prints a distance in µm with no trailing zeros, as SPICE and LEF want it.
pub fn format_um(value: Nm) -> String {
    let sign = if value.0 < 0 { "-" } else { "" };
    let magnitude = value.0.abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

/// Drawn channel length of a MOS finger.
#[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct ChannelLength(Nm);

/// Drawn channel width of one MOS finger.
#[derive(Copy, Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct ChannelWidth(Nm);

impl ChannelLength {
    pub fn from_nm(nm: i64) -> ChannelLength {
        ChannelLength(Nm(nm))
    }

    pub fn from_um(um: f64) -> ChannelLength {
        ChannelLength(Nm::from_um(um))
    }

    pub fn nm(self) -> Nm {
        self.0
    }

    pub fn um(self) -> f64 {
        self.0.um()
    }
}

impl ChannelWidth {
    pub fn from_nm(nm: i64) -> ChannelWidth {
        ChannelWidth(Nm(nm))
    }

    pub fn from_um(um: f64) -> ChannelWidth {
        ChannelWidth(Nm::from_um(um))
    }

    pub fn nm(self) -> Nm {
        self.0
    }

    pub fn um(self) -> f64 {
        self.0.um()
    }
}

impl fmt::Display for ChannelLength {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}u", format_um(self.0))
    }
}

impl fmt::Display for ChannelWidth {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}u", format_um(self.0))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn micrometres_print_without_trailing_zeros() {
        assert_eq!(format_um(Nm(2500)), "2.5");
        assert_eq!(format_um(Nm(20000)), "20");
        assert_eq!(format_um(Nm(130)), "0.13");
        assert_eq!(format_um(Nm(-5)), "-0.005");
    }

    #[test]
    fn grid_rounding_goes_the_stated_way() {
        assert_eq!(Nm(12).floor_to(Nm(5)), Nm(10));
        assert_eq!(Nm(12).ceil_to(Nm(5)), Nm(15));
        assert_eq!(Nm(-12).floor_to(Nm(5)), Nm(-15));
        assert_eq!(Nm(-12).ceil_to(Nm(5)), Nm(-10));
        assert!(Nm(15).is_on(Nm(5)));
        assert!(!Nm(17).is_on(Nm(5)));
    }

    #[test]
    fn channel_dimensions_keep_their_value() {
        assert_eq!(ChannelLength::from_um(2.0).nm(), Nm(2000));
        assert_eq!(ChannelWidth::from_um(2.5).nm(), Nm(2500));
        assert_eq!(ChannelWidth::from_um(2.5).to_string(), "2.5u");
    }
}

/// A real quantity in SI units, printed with its unit.
macro_rules! quantity {
    ($name:ident, $unit:expr, $doc:expr) => {
        #[doc = $doc]
        #[derive(Copy, Clone, Debug, Default, PartialEq, PartialOrd)]
        pub struct $name(pub f64);

        impl $name {
            pub fn value(self) -> f64 {
                self.0
            }

            pub fn abs(self) -> $name {
                $name(self.0.abs())
            }

            pub fn max(self, other: $name) -> $name {
                if self.0 >= other.0 {
                    self
                } else {
                    other
                }
            }

            pub fn min(self, other: $name) -> $name {
                if self.0 <= other.0 {
                    self
                } else {
                    other
                }
            }
        }

        impl Add for $name {
            type Output = $name;
            fn add(self, other: $name) -> $name {
                $name(self.0 + other.0)
            }
        }

        impl Sub for $name {
            type Output = $name;
            fn sub(self, other: $name) -> $name {
                $name(self.0 - other.0)
            }
        }

        impl Neg for $name {
            type Output = $name;
            fn neg(self) -> $name {
                $name(-self.0)
            }
        }

        impl Mul<f64> for $name {
            type Output = $name;
            fn mul(self, k: f64) -> $name {
                $name(self.0 * k)
            }
        }

        impl Div<f64> for $name {
            type Output = $name;
            fn div(self, k: f64) -> $name {
                $name(self.0 / k)
            }
        }

        /// The ratio of two quantities of one kind is a plain number.
        impl Div for $name {
            type Output = f64;
            fn div(self, other: $name) -> f64 {
                self.0 / other.0
            }
        }

        impl fmt::Display for $name {
            fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
                write!(f, "{} {}", self.0, $unit)
            }
        }
    };
}

quantity!(Volt, "V", "A voltage.");
quantity!(Ampere, "A", "A current.");
quantity!(Siemens, "S", "A conductance or transconductance.");
quantity!(Ohm, "Ohm", "A resistance.");
quantity!(Farad, "F", "A capacitance.");
quantity!(Hertz, "Hz", "A frequency in cycles per second.");
quantity!(RadPerSec, "rad/s", "An angular frequency.");
quantity!(Degrees, "deg", "An angle, such as a phase margin.");
quantity!(
    PerVolt,
    "1/V",
    "A ratio to a voltage, such as gm/ID or gds/ID."
);

impl Siemens {
    pub fn inverse(self) -> Ohm {
        Ohm(1.0 / self.0)
    }
}

impl Ohm {
    pub fn inverse(self) -> Siemens {
        Siemens(1.0 / self.0)
    }
}

/// gm times rds, the intrinsic gain of a stage.
impl Mul<Ohm> for Siemens {
    type Output = f64;
    fn mul(self, r: Ohm) -> f64 {
        self.0 * r.0
    }
}

/// ID times gm/ID is gm.
impl Mul<PerVolt> for Ampere {
    type Output = Siemens;
    fn mul(self, ratio: PerVolt) -> Siemens {
        Siemens(self.0 * ratio.0)
    }
}

/// gm over gm/ID is ID.
impl Div<PerVolt> for Siemens {
    type Output = Ampere;
    fn div(self, ratio: PerVolt) -> Ampere {
        Ampere(self.0 / ratio.0)
    }
}

/// gm over C is an angular frequency.
impl Div<Farad> for Siemens {
    type Output = RadPerSec;
    fn div(self, c: Farad) -> RadPerSec {
        RadPerSec(self.0 / c.0)
    }
}

/// ωC is a conductance.
impl Mul<Farad> for RadPerSec {
    type Output = Siemens;
    fn mul(self, c: Farad) -> Siemens {
        Siemens(self.0 * c.0)
    }
}

/// gm over ω is a capacitance.
impl Div<RadPerSec> for Siemens {
    type Output = Farad;
    fn div(self, w: RadPerSec) -> Farad {
        Farad(self.0 / w.0)
    }
}

impl Hertz {
    pub fn angular(self) -> RadPerSec {
        RadPerSec(2.0 * std::f64::consts::PI * self.0)
    }
}

impl RadPerSec {
    pub fn cyclic(self) -> Hertz {
        Hertz(self.0 / (2.0 * std::f64::consts::PI))
    }

    /// The corner 1/(RC) of a resistance and a capacitance.
    pub fn of_rc(r: Ohm, c: Farad) -> RadPerSec {
        RadPerSec(1.0 / (r.0 * c.0))
    }
}

/// A plain gain as decibels, 20·log10.
pub fn db(gain: f64) -> f64 {
    20.0 * gain.abs().log10()
}

#[cfg(test)]
mod quantity_tests {
    use super::*;

    #[test]
    fn products_and_ratios_give_the_right_kinds() {
        let gm = Ampere(10e-6) * PerVolt(20.0);
        assert!((gm.0 - 200e-6).abs() < 1e-15);
        assert!((gm / PerVolt(20.0)).0 - 10e-6 < 1e-15);
        assert!((Siemens(100e-6) * Ohm(500e3) - 50.0).abs() < 1e-9);
        let w = Siemens(100e-6) / Farad(1e-12);
        assert!((w.0 - 1e8).abs() < 1e-3);
        assert!((w.cyclic().angular().0 - 1e8).abs() < 1e-3);
        assert!((RadPerSec::of_rc(Ohm(1e3), Farad(1e-9)).0 - 1e6).abs() < 1e-6);
        assert!((db(2500.0) - 67.9588).abs() < 1e-3);
    }
}
