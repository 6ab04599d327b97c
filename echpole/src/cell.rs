//! Cells: typed pins, device instances and the SPICE subcircuit written from them.

use crate::device::{Cmim, Mos, MosKind, Rppd};
use crate::geom::Layout;
use crate::units::Nm;

/// The instances of the op-amp that Echpole draws. Each is built by the same generators under
/// cell names of its own, so that the netlists and GDS of two instances never collide.
#[derive(Copy, Clone, Debug, Default, PartialEq, Eq)]
pub enum Family {
    #[default]
    Opamp,
    /// The replica buffer of the charge pump, which holds the dummy node DUM at VCTRL.
    CpOpamp,
}

impl Family {
    pub const ALL: [Family; 2] = [Family::Opamp, Family::CpOpamp];

    /// The family whose top cell is `name`.
    pub fn of_top(name: &str) -> Result<Family, String> {
        Family::ALL
            .into_iter()
            .find(|family| family.opamp() == name)
            .ok_or_else(|| {
                let tops: Vec<&str> = Family::ALL.iter().map(|f| f.opamp()).collect();
                format!(
                    "no cell family has the top cell {name:?}; the top cells are {}",
                    tops.join(" and ")
                )
            })
    }

    pub fn opamp(self) -> &'static str {
        match self {
            Family::Opamp => "opamp",
            Family::CpOpamp => "cp_opamp",
        }
    }

    pub fn pair(self) -> &'static str {
        match self {
            Family::Opamp => "opamp_pair",
            Family::CpOpamp => "cp_opamp_pair",
        }
    }

    pub fn mirror(self) -> &'static str {
        match self {
            Family::Opamp => "opamp_mirror",
            Family::CpOpamp => "cp_opamp_mirror",
        }
    }

    pub fn rc(self) -> &'static str {
        match self {
            Family::Opamp => "opamp_rc",
            Family::CpOpamp => "cp_opamp_rc",
        }
    }

    pub fn cc(self) -> &'static str {
        match self {
            Family::Opamp => "opamp_cc",
            Family::CpOpamp => "cp_opamp_cc",
        }
    }

    pub fn bias(self) -> &'static str {
        match self {
            Family::Opamp => "opamp_bias",
            Family::CpOpamp => "cp_opamp_bias",
        }
    }

    /// Whether the family holds the load of the charge pump's dummy node, cp_dum_cap.
    pub fn has_dum_cap(self) -> bool {
        match self {
            Family::Opamp => false,
            Family::CpOpamp => true,
        }
    }
}

/// The pins of one cell, in the order of its subcircuit.
pub trait PinSet: Copy + Eq + std::fmt::Debug + 'static {
    const ALL: &'static [Self];
    fn name(self) -> &'static str;
}

/// A net of a cell: one of its pins, or a net inside it.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Net<P: PinSet> {
    Pin(P),
    Inner(&'static str),
}

impl<P: PinSet> Net<P> {
    pub fn name(self) -> &'static str {
        match self {
            Net::Pin(pin) => pin.name(),
            Net::Inner(name) => name,
        }
    }
}

/// One MOS instance of the kit's subcircuit models, terminals in the order d, g, s, b.
#[derive(Clone, Debug, PartialEq)]
pub struct MosInstance<P: PinSet> {
    pub name: String,
    pub model: &'static str,
    pub terminals: [Net<P>; 4],
    pub total_width: Nm,
    pub length: Nm,
    pub fingers: u32,
}

impl<P: PinSet> MosInstance<P> {
    pub fn new<K: MosKind>(
        name: &str,
        device: &Mos<K>,
        d: Net<P>,
        g: Net<P>,
        s: Net<P>,
        b: Net<P>,
    ) -> MosInstance<P> {
        MosInstance {
            name: name.to_string(),
            model: device.model(),
            terminals: [d, g, s, b],
            total_width: device.total_width(),
            length: device.length().nm(),
            fingers: device.fingers(),
        }
    }
}

/// An rppd resistor of the kit's three-terminal subcircuit: the two ends and the body.
#[derive(Clone, Debug, PartialEq)]
pub struct ResistorInstance<P: PinSet> {
    pub name: String,
    pub ends: [Net<P>; 2],
    pub body: Net<P>,
    pub resistor: Rppd,
}

/// A cap_cmim capacitor, top plate first.
#[derive(Clone, Debug, PartialEq)]
pub struct CapacitorInstance<P: PinSet> {
    pub name: String,
    pub top: Net<P>,
    pub bottom: Net<P>,
    pub capacitor: Cmim,
}

/// An instance of another cell of our own, by name, with its nets in the order of its pins.
#[derive(Clone, Debug, PartialEq)]
pub struct SubcellInstance<P: PinSet> {
    pub name: String,
    pub cell: &'static str,
    pub nets: Vec<Net<P>>,
}

/// One element of a cell's netlist.
#[derive(Clone, Debug, PartialEq)]
pub enum Instance<P: PinSet> {
    Mos(MosInstance<P>),
    Resistor(ResistorInstance<P>),
    Capacitor(CapacitorInstance<P>),
    Subcell(SubcellInstance<P>),
}

impl<P: PinSet> From<MosInstance<P>> for Instance<P> {
    fn from(instance: MosInstance<P>) -> Instance<P> {
        Instance::Mos(instance)
    }
}

impl<P: PinSet> Instance<P> {
    pub fn name(&self) -> &str {
        match self {
            Instance::Mos(m) => &m.name,
            Instance::Resistor(r) => &r.name,
            Instance::Capacitor(c) => &c.name,
            Instance::Subcell(x) => &x.name,
        }
    }
}

/// A cell that Echpole describes and writes as a subcircuit.
pub trait Schematic {
    type Pin: PinSet;

    /// The cell's name, which its family gives it.
    fn name(&self) -> &'static str;

    fn family(&self) -> Family;

    /// Source file of the cell's description, named in the generated views.
    fn source(&self) -> &'static str;

    fn instances(&self) -> Vec<Instance<Self::Pin>>;
}

/// A cell that Echpole also draws.
pub trait Cell: Schematic {
    fn layout(&self) -> Result<Layout, String>;
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::LvNmos;
    use crate::units::{ChannelLength, ChannelWidth};

    #[derive(Copy, Clone, Debug, PartialEq, Eq)]
    enum ProbePin {
        A,
        B,
    }

    impl PinSet for ProbePin {
        const ALL: &'static [ProbePin] = &[ProbePin::A, ProbePin::B];
        fn name(self) -> &'static str {
            match self {
                ProbePin::A => "A",
                ProbePin::B => "B",
            }
        }
    }

    fn names(family: Family) -> [&'static str; 6] {
        [
            family.opamp(),
            family.pair(),
            family.mirror(),
            family.rc(),
            family.cc(),
            family.bias(),
        ]
    }

    #[test]
    fn the_replica_has_a_name_of_its_own_for_every_cell() {
        for (opamp, replica) in names(Family::Opamp).into_iter().zip(names(Family::CpOpamp)) {
            assert_eq!(replica, format!("cp_{opamp}"));
        }
        assert!(names(Family::Opamp)
            .iter()
            .all(|name| name.starts_with("opamp")));
        for family in Family::ALL {
            assert_eq!(Family::of_top(family.opamp()), Ok(family));
        }
        assert_eq!(Family::default(), Family::Opamp);
        assert!(Family::of_top("opamp_pair").is_err());
        assert!(Family::CpOpamp.has_dum_cap() && !Family::Opamp.has_dum_cap());
    }

    #[test]
    fn an_instance_line_gives_total_width_and_fingers() {
        let m =
            Mos::<LvNmos>::new(ChannelWidth::from_um(2.5), ChannelLength::from_um(2.0), 8).unwrap();
        let line = MosInstance::new(
            "M1",
            &m,
            Net::Pin(ProbePin::A),
            Net::Pin(ProbePin::B),
            Net::Inner("x"),
            Net::Pin(ProbePin::B),
        )
        .spice_line();
        assert_eq!(line, "XM1 A B x B sg13_lv_nmos w=20u l=2u ng=8");
    }
}
