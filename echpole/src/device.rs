//! Device kinds of the kit as types, and MOS devices described by their fingers.

use std::marker::PhantomData;

use crate::tech::{ACT_A, CNT_A, CNT_C, GAT_A, GRID};
use crate::units::{ChannelLength, ChannelWidth, Nm};

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    /// Model name of the 1.2 V device of this polarity.
    pub fn lv_model(self) -> &'static str {
        match self {
            Polarity::N => LvNmos::MODEL,
            Polarity::P => LvPmos::MODEL,
        }
    }
}

/// A MOS device kind of the kit, with its model name.
pub trait MosKind: Copy + std::fmt::Debug {
    const MODEL: &'static str;
    const POLARITY: Polarity;
}

/// The kit's 1.2 V NMOS, sg13_lv_nmos.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct LvNmos;

/// The kit's 1.2 V PMOS, sg13_lv_pmos.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct LvPmos;

impl MosKind for LvNmos {
    const MODEL: &'static str = "sg13_lv_nmos";
    const POLARITY: Polarity = Polarity::N;
}

impl MosKind for LvPmos {
    const MODEL: &'static str = "sg13_lv_pmos";
    const POLARITY: Polarity = Polarity::P;
}

/// A multi-finger MOS device: every finger has the same width and length.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Mos<K: MosKind> {
    finger_width: ChannelWidth,
    length: ChannelLength,
    fingers: u32,
    kind: PhantomData<K>,
}

impl<K: MosKind> Mos<K> {
    /// A device that the generators can draw: fingers on the grid, long enough for Gat.a and
    /// wide enough for one Cont with its Activ enclosure.
    pub fn new(
        finger_width: ChannelWidth,
        length: ChannelLength,
        fingers: u32,
    ) -> Result<Mos<K>, String> {
        let min_width = (CNT_A + CNT_C * 2).max(ACT_A);
        if fingers == 0 {
            return Err(format!("{}: a device needs at least one finger", K::MODEL));
        }
        if length.nm() < GAT_A {
            return Err(format!(
                "{}: L = {length} is below Gat.a ({})",
                K::MODEL,
                GAT_A
            ));
        }
        if finger_width.nm() < min_width {
            return Err(format!(
                "{}: a finger of W = {finger_width} has no room for a contact (at least {min_width} um)",
                K::MODEL
            ));
        }
        if !length.nm().is_on(GRID) || !finger_width.nm().is_on(GRID) {
            return Err(format!(
                "{}: W = {finger_width} and L = {length} must lie on the {GRID} um grid",
                K::MODEL
            ));
        }
        Ok(Mos {
            finger_width,
            length,
            fingers,
            kind: PhantomData,
        })
    }

    pub fn finger_width(&self) -> ChannelWidth {
        self.finger_width
    }

    pub fn length(&self) -> ChannelLength {
        self.length
    }

    pub fn fingers(&self) -> u32 {
        self.fingers
    }

    pub fn model(&self) -> &'static str {
        K::MODEL
    }

    pub fn polarity(&self) -> Polarity {
        K::POLARITY
    }

    /// Width of all fingers together, the w of the kit's model.
    pub fn total_width(&self) -> Nm {
        self.finger_width.nm() * self.fingers as i64
    }

    /// Gate area W·L of the whole device in µm².
    pub fn gate_area_um2(&self) -> f64 {
        self.total_width().um() * self.length.um()
    }

    /// The same device with another finger count.
    pub fn with_fingers(&self, fingers: u32) -> Result<Mos<K>, String> {
        Mos::new(self.finger_width, self.length, fingers)
    }
}

/// End resistance of an rppd, rzspec in the kit's rppd subcircuit (resistors_mod.lib), in Ω·µm:
/// each end adds rzspec/w.
pub const RPPD_END_OHM_UM: f64 = 35.0;
/// Width that the rppd's current sees beyond its drawn width: the subcircuit's weff adds 6 nm and
/// the res_rppd card's xw 6 nm more.
pub const RPPD_WIDTH_GROWTH: Nm = Nm(12);
/// Sidewall capacitance of a cap_cmim per µm of perimeter, CJSW of the kit's cmim_core card.
pub const CMIM_PERIMETER_F_UM: f64 = 40e-18;

/// A straight rppd resistor of the kit, by its drawn width and length.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Rppd {
    width: Nm,
    length: Nm,
}

impl Rppd {
    pub const MODEL: &'static str = "rppd";

    /// The rppd of `width` whose resistance at the sheet resistance `sheet` (Ω per square) is
    /// `ohm`, its length on the grid.
    pub fn of_resistance(ohm: f64, width: Nm, sheet: f64) -> Result<Rppd, String> {
        let ends = 2.0 * RPPD_END_OHM_UM / width.um();
        let squares = (ohm - ends) / sheet;
        if !(ohm.is_finite() && squares > 1.0 && width.is_on(GRID)) {
            return Err(format!(
                "no rppd of {} um width gives {ohm} Ohm at {sheet} Ohm per square",
                width.um()
            ));
        }
        let length = Nm::from_um(squares * (width + RPPD_WIDTH_GROWTH).um()).floor_to(GRID);
        Ok(Rppd { width, length })
    }

    pub fn width(&self) -> Nm {
        self.width
    }

    pub fn length(&self) -> Nm {
        self.length
    }

    /// Resistance at the sheet resistance `sheet`, ends included.
    pub fn resistance(&self, sheet: f64) -> f64 {
        sheet * self.length.um() / (self.width + RPPD_WIDTH_GROWTH).um()
            + 2.0 * RPPD_END_OHM_UM / self.width.um()
    }
}

/// Longest segment of a drawn rppd chain, which keeps Rc and Rb compact and folds them without
/// bends.
pub const RPPD_SEGMENT_MAX: Nm = Nm(10000);

/// An rppd drawn as equal straight segments in series, joined on Metal1. Each segment carries its
/// own two end resistances, so the segments are sized from the resistance per segment.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct RppdChain {
    unit: Rppd,
    segments: u32,
}

impl RppdChain {
    /// The chain of `width` whose resistance at the sheet resistance `sheet` is `ohm`, with the
    /// fewest segments no longer than RPPD_SEGMENT_MAX.
    pub fn of_resistance(ohm: f64, width: Nm, sheet: f64) -> Result<RppdChain, String> {
        let single = Rppd::of_resistance(ohm, width, sheet)?;
        let segments =
            ((single.length().0 + RPPD_SEGMENT_MAX.0 - 1) / RPPD_SEGMENT_MAX.0).max(1) as u32;
        let unit = Rppd::of_resistance(ohm / segments as f64, width, sheet)?;
        Ok(RppdChain { unit, segments })
    }

    /// As `of_resistance`, with an odd number of segments, so that the chain's two ends lie on
    /// opposite sides of it.
    pub fn of_resistance_odd(ohm: f64, width: Nm, sheet: f64) -> Result<RppdChain, String> {
        let fewest = RppdChain::of_resistance(ohm, width, sheet)?.segments;
        let segments = fewest + 1 - fewest % 2;
        let unit = Rppd::of_resistance(ohm / segments as f64, width, sheet)?;
        Ok(RppdChain { unit, segments })
    }

    pub fn unit(&self) -> Rppd {
        self.unit
    }

    pub fn segments(&self) -> u32 {
        self.segments
    }

    /// Resistance at the sheet resistance `sheet`, every segment's ends included.
    pub fn resistance(&self, sheet: f64) -> f64 {
        self.unit.resistance(sheet) * self.segments as f64
    }
}

/// A rectangular cap_cmim of the kit, by its drawn width and length.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Cmim {
    width: Nm,
    length: Nm,
}

impl Cmim {
    pub const MODEL: &'static str = "cap_cmim";

    /// The square cap_cmim of `farad` at the area capacitance `area` (F per µm²), its side on
    /// the grid.
    pub fn square_of(farad: f64, area: f64) -> Result<Cmim, String> {
        if !(farad.is_finite() && farad > 0.0 && area > 0.0) {
            return Err(format!("no cap_cmim gives {farad} F at {area} F per um2"));
        }
        // area·s² + 4·perimeter·s = C
        let p = 4.0 * CMIM_PERIMETER_F_UM;
        let side = (-p + (p * p + 4.0 * area * farad).sqrt()) / (2.0 * area);
        let side = Nm::from_um(side).ceil_to(GRID);
        Ok(Cmim {
            width: side,
            length: side,
        })
    }

    pub fn width(&self) -> Nm {
        self.width
    }

    pub fn length(&self) -> Nm {
        self.length
    }

    pub fn capacitance(&self, area: f64) -> f64 {
        let (w, l) = (self.width.um(), self.length.um());
        area * w * l + CMIM_PERIMETER_F_UM * 2.0 * (w + l)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kinds_carry_the_kit_model_names() {
        assert_eq!(LvNmos::MODEL, "sg13_lv_nmos");
        assert_eq!(LvPmos::MODEL, "sg13_lv_pmos");
        assert_eq!(LvPmos::POLARITY, Polarity::P);
    }

    #[test]
    fn a_pair_device_reaches_its_gate_area() {
        let m =
            Mos::<LvNmos>::new(ChannelWidth::from_um(2.5), ChannelLength::from_um(2.0), 8).unwrap();
        assert_eq!(m.total_width(), Nm(20000));
        assert!((m.gate_area_um2() - 40.0).abs() < 1e-9);
    }

    #[test]
    fn length_just_below_gat_a_is_refused() {
        let w = ChannelWidth::from_um(1.0);
        assert!(Mos::<LvNmos>::new(w, ChannelLength::from_nm(125), 1).is_err());
        assert!(Mos::<LvNmos>::new(w, ChannelLength::from_nm(130), 1).is_ok());
    }

    #[test]
    fn width_just_below_one_contact_is_refused() {
        let l = ChannelLength::from_um(1.0);
        assert!(Mos::<LvPmos>::new(ChannelWidth::from_nm(295), l, 1).is_err());
        assert!(Mos::<LvPmos>::new(ChannelWidth::from_nm(300), l, 1).is_ok());
    }

    #[test]
    fn off_grid_and_fingerless_devices_are_refused() {
        let l = ChannelLength::from_um(1.0);
        assert!(Mos::<LvNmos>::new(ChannelWidth::from_nm(1002), l, 1).is_err());
        assert!(Mos::<LvNmos>::new(ChannelWidth::from_nm(1000), l, 0).is_err());
    }

    #[test]
    fn an_rppd_gives_its_resistance_back_within_a_grid_step() {
        let r = Rppd::of_resistance(13197.0, Nm(1000), 260.0).unwrap();
        // (13197 - 70) / 260 squares of 1.012 um: 51.09 um
        assert!((r.length().um() - 51.09).abs() < 0.01, "{}", r.length());
        assert!((r.resistance(260.0) / 13197.0 - 1.0).abs() < 1e-4);
        assert!(r.resistance(234.0) < r.resistance(260.0));
    }

    #[test]
    fn an_rppd_too_short_or_off_grid_is_refused() {
        assert!(Rppd::of_resistance(100.0, Nm(1000), 260.0).is_err());
        assert!(Rppd::of_resistance(f64::NAN, Nm(1000), 260.0).is_err());
        assert!(Rppd::of_resistance(10e3, Nm(1002), 260.0).is_err());
    }

    #[test]
    fn a_chain_splits_a_long_rppd_into_equal_segments_of_the_same_total() {
        let chain = RppdChain::of_resistance(13197.0, Nm(1000), 260.0).unwrap();
        // 51.09 um in one piece: six segments, each with its own two ends
        assert_eq!(chain.segments(), 6);
        assert!(chain.unit().length() <= RPPD_SEGMENT_MAX);
        assert!((chain.resistance(260.0) / 13197.0 - 1.0).abs() < 1e-3);
        let short = RppdChain::of_resistance(2000.0, Nm(1000), 260.0).unwrap();
        assert_eq!(short.segments(), 1);
    }

    #[test]
    fn a_cmim_gives_its_capacitance_back() {
        let c = Cmim::square_of(0.6e-12, 1.5e-15).unwrap();
        // 1.5 fF/um2 * s^2 + 0.16 fF/um * s = 600 fF: s = 19.947 um
        assert!((c.width().um() - 19.95).abs() < 0.006, "{}", c.width());
        assert!((c.capacitance(1.5e-15) / 0.6e-12 - 1.0).abs() < 1e-3);
        assert!(Cmim::square_of(-1e-12, 1.5e-15).is_err());
        assert!(Cmim::square_of(1e-12, 0.0).is_err());
    }
}
