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
}
