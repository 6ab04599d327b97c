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
