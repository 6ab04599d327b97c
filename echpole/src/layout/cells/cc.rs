//! The compensation capacitor Cc: equal cap_cmim units side by side on one Metal5 bottom plate,
//! their top plates joined on TopMetal1. The replica's load on the charge pump's dummy node DUM
//! is drawn by the same generator.

use crate::cell::{CapacitorInstance, Cell, Family, Instance, Net, PinSet, Schematic};
use crate::cmim::CmimArray;
use crate::device::Cmim;
use crate::geom::Layout;
use crate::tech::Layer;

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

/// What a cap_cmim cell is for, which names it.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum CapRole {
    /// Cc of the family's op-amp, between Rc and VOUT.
    Cc(Family),
    /// cp_dum_cap, the replica's load on the charge pump's dummy node DUM, TOP on DUM and BOTTOM
    /// on VSS.
    DumCap,
}

impl CapRole {
    pub fn name(self) -> &'static str {
        match self {
            CapRole::Cc(family) => family.cc(),
            CapRole::DumCap => "cp_dum_cap",
        }
    }

    pub fn family(self) -> Family {
        match self {
            CapRole::Cc(family) => family,
            CapRole::DumCap => Family::CpOpamp,
        }
    }
}

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct CcCell {
    pub unit: Cmim,
    pub units: u32,
    pub role: CapRole,
}

impl CcCell {
    /// Cc of `farad` at the area capacitance `area`, as UNITS equal square units.
    pub fn of_capacitance(farad: f64, area: f64) -> Result<CcCell, String> {
        Ok(CcCell {
            unit: Cmim::square_of(farad / UNITS as f64, area)?,
            units: UNITS,
            role: CapRole::Cc(Family::default()),
        })
    }

    pub fn with_role(self, role: CapRole) -> CcCell {
        CcCell { role, ..self }
    }

    pub fn capacitance(&self, area: f64) -> f64 {
        self.unit.capacitance(area) * self.units as f64
    }

    pub fn array(&self) -> CmimArray {
        CmimArray::new(self.unit.width(), self.unit.length(), self.units as usize)
    }
}

impl Schematic for CcCell {
    type Pin = CcPin;

    fn name(&self) -> &'static str {
        self.role.name()
    }

    fn family(&self) -> Family {
        self.role.family()
    }

    fn source(&self) -> &'static str {
        "echpole/src/layout/cells/cc.rs"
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
    fn layout(&self) -> Result<Layout, String> {
        let name = self.name();
        let mut cell = Layout::new(name);
        self.array()
            .draw(&mut cell, CcPin::Top.name(), CcPin::Bottom.name())
            .map_err(|e| format!("{name}: {e}"))?;
        let boundary = cell.bbox().ok_or(format!("{name}: nothing drawn"))?;
        cell.rect(Layer::PrBoundary, boundary);

        let faults = cell.faults();
        if !faults.is_empty() {
            return Err(format!("{name}: {}", faults.join("; ")));
        }
        Ok(cell)
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::views::spice::SpiceView;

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

    #[test]
    fn the_role_names_the_cell_and_its_family() {
        let replica = cc().with_role(CapRole::Cc(Family::CpOpamp));
        assert!(replica.spice().contains(".subckt cp_opamp_cc TOP BOTTOM\n"));
        assert_eq!(replica.family(), Family::CpOpamp);
        let dum_cap = CcCell::of_capacitance(0.2e-12, 1.5e-15)
            .unwrap()
            .with_role(CapRole::DumCap);
        assert!(dum_cap.spice().contains(".subckt cp_dum_cap TOP BOTTOM\n"));
        assert_eq!(dum_cap.family(), Family::CpOpamp);
        let layout = dum_cap.layout().unwrap();
        assert_eq!(layout.name, "cp_dum_cap");
        assert_eq!(crate::cmim::faults(&layout), Vec::<String>::new());
        assert_eq!(cc().name(), "opamp_cc");
    }

    #[test]
    fn every_mim_is_the_netlist_unit() {
        let cell = cc();
        let text = cell.spice();
        let layout = cell.layout().unwrap();
        let mims: Vec<_> = layout.drawn(Layer::Mim).collect();
        assert_eq!(mims.len(), UNITS as usize);
        for mim in mims {
            let size = format!(
                "cap_cmim w={}u l={}u",
                crate::units::format_um(mim.width()),
                crate::units::format_um(mim.height())
            );
            assert_eq!(text.matches(&size).count(), UNITS as usize, "{size}");
        }
    }

    #[test]
    fn every_pin_is_labelled_on_metal() {
        let layout = cc().layout().unwrap();
        for pin in CcPin::ALL {
            let shape = layout.pin_shape(pin.name()).unwrap();
            assert_eq!(shape.layer, Layer::Metal3);
            assert!(layout
                .labels
                .iter()
                .any(|l| l.text == pin.name() && l.layer == Layer::Metal3));
        }
    }

    #[test]
    fn the_cell_keeps_the_rules_of_its_array() {
        let layout = cc().layout().unwrap();
        assert_eq!(crate::cmim::faults(&layout), Vec::<String>::new());
        let boundary = layout.drawn(Layer::PrBoundary).next().unwrap();
        assert_eq!(Some(*boundary), layout.bbox());
    }
}
