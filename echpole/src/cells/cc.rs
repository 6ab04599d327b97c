//! The compensation capacitor Cc: equal cap_cmim units side by side on one Metal5 bottom plate,
//! their top plates joined on TopMetal1.

use crate::cell::{CapacitorInstance, Cell, Instance, Net, PinSet, Schematic};
use crate::device::Cmim;

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum CcPin {
    Top,
    Bottom,
}

impl PinSet for CcPin {
    const ALL: &'static [CcPin] = &[CcPin::Top, CcPin::Bottom];

    fn name(self) -> &'static str {
        match self {
            CcPin::Top => "TOP",
            CcPin::Bottom => "BOTTOM",
        }
    }
}

/// Units of Cc; two equal units keep the space between them under MIM.b.
pub const UNITS: u32 = 2;

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct CcCell {
    pub unit: Cmim,
    pub units: u32,
}

impl CcCell {
    /// Cc of `farad` at the area capacitance `area`, as UNITS equal square units.
    pub fn of_capacitance(farad: f64, area: f64) -> Result<CcCell, String> {
        Ok(CcCell {
            unit: Cmim::square_of(farad / UNITS as f64, area)?,
            units: UNITS,
        })
    }

    pub fn capacitance(&self, area: f64) -> f64 {
        self.unit.capacitance(area) * self.units as f64
    }
}

impl Schematic for CcCell {
    type Pin = CcPin;

    fn name(&self) -> &'static str {
        "opamp_cc"
    }

    fn source(&self) -> &'static str {
        "echpole/src/cells/cc.rs"
    }

    fn instances(&self) -> Vec<Instance<CcPin>> {
        (1..=self.units)
            .map(|k| {
                Instance::Capacitor(CapacitorInstance {
                    name: format!("C{k}"),
                    top: Net::Pin(CcPin::Top),
                    bottom: Net::Pin(CcPin::Bottom),
                    capacitor: self.unit,
                })
            })
            .collect()
    }
}

impl Cell for CcCell {
    fn layout(&self) -> Result<crate::geom::Layout, String> {
        Err("opamp_cc: the layout is not drawn yet".to_string())
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn cc() -> CcCell {
        CcCell::of_capacitance(0.5e-12, 1.5e-15).unwrap()
    }

    #[test]
    fn the_units_add_up_to_cc_with_the_top_plate_first() {
        let cell = cc();
        assert!((cell.capacitance(1.5e-15) / 0.5e-12 - 1.0).abs() < 1e-3);
        let text = cell.spice();
        assert!(text.contains(".subckt opamp_cc TOP BOTTOM\n"));
        assert_eq!(text.matches("TOP BOTTOM cap_cmim").count(), UNITS as usize);
    }
}
