//! The whole op-amp: the pair and mirror cells, the tail, the second stage, the Rc–Cc branch, the
//! constant-gm bias core with its start-up branch, and the EN inverter with the power-down switches.
//!
//! The core is a beta multiplier: Mb1 is the diode, Mb2 is ratio times wider with Rb at its source,
//! and Mb3, Mb4 mirror Mb2's current into Mb1. M5 and M7 take their gate voltage from Mb1, so every
//! mirrored gm scales with 1/Rb, which is an rppd like Rc. While EN is low the switches pull pbias,
//! the mirror gate and n1 to VDD and nbias to VSS, so no branch conducts and VOUT floats.

use crate::cell::{
    CapacitorInstance, Instance, MosInstance, Net, PinSet, ResistorInstance, Schematic,
    SubcellInstance,
};
use crate::cells::{MirrorCell, MirrorPin, PairCell, PairPin};
use crate::device::{Cmim, LvNmos, LvPmos, Mos, MosKind, Rppd};
use crate::units::{ChannelLength, ChannelWidth};

#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum OpampPin {
    Vinp,
    Vinn,
    Vout,
    En,
    Vdd,
    Vss,
}

impl PinSet for OpampPin {
    const ALL: &'static [OpampPin] = &[
        OpampPin::Vinp,
        OpampPin::Vinn,
        OpampPin::Vout,
        OpampPin::En,
        OpampPin::Vdd,
        OpampPin::Vss,
    ];

    fn name(self) -> &'static str {
        match self {
            OpampPin::Vinp => "VINP",
            OpampPin::Vinn => "VINN",
            OpampPin::Vout => "VOUT",
            OpampPin::En => "EN",
            OpampPin::Vdd => "VDD",
            OpampPin::Vss => "VSS",
        }
    }
}

// inner nets
const N1: Net<OpampPin> = Net::Inner("n1");
const MIRROR_GATE: Net<OpampPin> = Net::Inner("mir");
const TAIL: Net<OpampPin> = Net::Inner("tail");
const NBIAS: Net<OpampPin> = Net::Inner("nbias");
const PBIAS: Net<OpampPin> = Net::Inner("pbias");
const RB_TOP: Net<OpampPin> = Net::Inner("nrb");
const CC_TOP: Net<OpampPin> = Net::Inner("ncc");
const EN_BAR: Net<OpampPin> = Net::Inner("enb");
const START: Net<OpampPin> = Net::Inner("nstart");

/// A device of fixed size that sizing does not set: the switches, the inverter and the start-up
/// branch. Widths and lengths in nm.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub struct Fixed {
    pub width_nm: i64,
    pub length_nm: i64,
}

impl Fixed {
    fn mos<K: MosKind>(self) -> Mos<K> {
        Mos::new(
            ChannelWidth::from_nm(self.width_nm),
            ChannelLength::from_nm(self.length_nm),
            1,
        )
        .expect("the fixed devices are drawable")
    }
}

/// EN inverter.
pub const INVERTER_PMOS: Fixed = Fixed {
    width_nm: 1000,
    length_nm: 130,
};
pub const INVERTER_NMOS: Fixed = Fixed {
    width_nm: 500,
    length_nm: 130,
};
/// Power-down switches. They sit on high-impedance nodes while EN is high, so they are longer
/// than the minimum to keep their leakage well below the branch currents.
pub const SWITCH: Fixed = Fixed {
    width_nm: 500,
    length_nm: 500,
};
/// Start-up pull-up: its current flows for as long as EN is high, so it is long and narrow.
pub const START_PULL_UP: Fixed = Fixed {
    width_nm: 500,
    length_nm: 40000,
};
/// Start-up sense: nbias turns it on once the core conducts, and it pulls the start-up node low
/// against the pull-up at every corner.
pub const START_SENSE: Fixed = Fixed {
    width_nm: 5000,
    length_nm: 2000,
};
/// Start-up injector from pbias into nbias.
pub const START_INJECT: Fixed = Fixed {
    width_nm: 500,
    length_nm: 1000,
};

/// The op-amp with every device as sized.
#[derive(Clone, Debug, PartialEq)]
pub struct OpampCell {
    pub pair: PairCell,
    pub mirror: MirrorCell,
    pub tail: Mos<LvNmos>,
    pub stage2: Mos<LvPmos>,
    pub sink: Mos<LvNmos>,
    pub core_narrow: Mos<LvNmos>,
    pub core_wide: Mos<LvNmos>,
    /// Each of the core's two PMOS devices.
    pub core_mirror: Mos<LvPmos>,
    pub rc: Rppd,
    pub rb: Rppd,
    pub cc: Cmim,
}

impl OpampCell {
    fn mos_n(
        name: &str,
        device: &Mos<LvNmos>,
        d: Net<OpampPin>,
        g: Net<OpampPin>,
        s: Net<OpampPin>,
    ) -> Instance<OpampPin> {
        MosInstance::new(name, device, d, g, s, Net::Pin(OpampPin::Vss)).into()
    }

    fn mos_p(
        name: &str,
        device: &Mos<LvPmos>,
        d: Net<OpampPin>,
        g: Net<OpampPin>,
        s: Net<OpampPin>,
    ) -> Instance<OpampPin> {
        MosInstance::new(name, device, d, g, s, Net::Pin(OpampPin::Vdd)).into()
    }
}

impl Schematic for OpampCell {
    type Pin = OpampPin;

    fn name(&self) -> &'static str {
        "opamp"
    }

    fn source(&self) -> &'static str {
        "echpole/src/cells/opamp.rs"
    }

    fn instances(&self) -> Vec<Instance<OpampPin>> {
        let vdd = Net::Pin(OpampPin::Vdd);
        let vss = Net::Pin(OpampPin::Vss);
        let vout = Net::Pin(OpampPin::Vout);
        let en = Net::Pin(OpampPin::En);
        let (n, p) = (OpampCell::mos_n, OpampCell::mos_p);

        // first stage: M1 on VINN drives the mirror, M2 on VINP drives n1
        let pair_nets = PairPin::ALL.iter().map(|pin| match pin {
            PairPin::D1 => MIRROR_GATE,
            PairPin::D2 => N1,
            PairPin::G1 => Net::Pin(OpampPin::Vinn),
            PairPin::G2 => Net::Pin(OpampPin::Vinp),
            PairPin::S => TAIL,
            PairPin::Vss => vss,
        });
        let mirror_nets = MirrorPin::ALL.iter().map(|pin| match pin {
            MirrorPin::D3 => MIRROR_GATE,
            MirrorPin::D4 => N1,
            MirrorPin::Vdd => vdd,
        });
        let mut list = vec![
            Instance::Subcell(SubcellInstance {
                name: "PAIR".to_string(),
                cell: "opamp_pair",
                nets: pair_nets.collect(),
            }),
            Instance::Subcell(SubcellInstance {
                name: "MIRROR".to_string(),
                cell: "opamp_mirror",
                nets: mirror_nets.collect(),
            }),
            n("M5", &self.tail, TAIL, NBIAS, vss),
        ];

        // second stage and compensation
        list.extend([
            p("M6", &self.stage2, vout, N1, vdd),
            n("M7", &self.sink, vout, NBIAS, vss),
            Instance::Resistor(ResistorInstance {
                name: "RC".to_string(),
                ends: [N1, CC_TOP],
                body: vss,
                resistor: self.rc,
            }),
            Instance::Capacitor(CapacitorInstance {
                name: "CC".to_string(),
                top: CC_TOP,
                bottom: vout,
                capacitor: self.cc,
            }),
        ]);

        // constant-gm core
        list.extend([
            n("MB1", &self.core_narrow, NBIAS, NBIAS, vss),
            n("MB2", &self.core_wide, PBIAS, NBIAS, RB_TOP),
            Instance::Resistor(ResistorInstance {
                name: "RB".to_string(),
                ends: [RB_TOP, vss],
                body: vss,
                resistor: self.rb,
            }),
            p("MB3", &self.core_mirror, PBIAS, PBIAS, vdd),
            p("MB4", &self.core_mirror, NBIAS, PBIAS, vdd),
        ]);

        // start-up: pulled up while the core is off, it injects from pbias into nbias
        list.extend([
            p("MS1", &START_PULL_UP.mos(), START, EN_BAR, vdd),
            n("MS2", &START_SENSE.mos(), START, NBIAS, vss),
            n("MS3", &START_INJECT.mos(), PBIAS, START, NBIAS),
            n("MS4", &SWITCH.mos(), START, EN_BAR, vss),
        ]);

        // EN inverter and power-down switches
        list.extend([
            p("MI1", &INVERTER_PMOS.mos(), EN_BAR, en, vdd),
            n("MI2", &INVERTER_NMOS.mos(), EN_BAR, en, vss),
            p("MP1", &SWITCH.mos(), PBIAS, en, vdd),
            p("MP2", &SWITCH.mos(), MIRROR_GATE, en, vdd),
            p("MP3", &SWITCH.mos(), N1, en, vdd),
            n("MP4", &SWITCH.mos(), NBIAS, EN_BAR, vss),
        ]);
        list
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::units::Nm;

    fn opamp() -> OpampCell {
        let mos_n = |w: f64, l: f64, f: u32| {
            Mos::<LvNmos>::new(ChannelWidth::from_um(w), ChannelLength::from_um(l), f).unwrap()
        };
        let mos_p = |w: f64, l: f64, f: u32| {
            Mos::<LvPmos>::new(ChannelWidth::from_um(w), ChannelLength::from_um(l), f).unwrap()
        };
        OpampCell {
            pair: PairCell::new(mos_n(2.5, 3.0, 8)).unwrap(),
            mirror: MirrorCell::new(mos_p(2.5, 0.5, 4)).unwrap(),
            tail: mos_n(2.5, 2.0, 4),
            stage2: mos_p(2.5, 0.5, 16),
            sink: mos_n(2.5, 8.0, 21),
            core_narrow: mos_n(2.5, 2.0, 2),
            core_wide: mos_n(2.5, 2.0, 8),
            core_mirror: mos_p(2.5, 2.0, 3),
            rc: Rppd::of_resistance(13197.0, Nm(1000), 260.0).unwrap(),
            rb: Rppd::of_resistance(15554.0, Nm(1000), 260.0).unwrap(),
            cc: Cmim::square_of(0.6e-12, 1.5e-15).unwrap(),
        }
    }

    fn line<'a>(text: &'a str, name: &str) -> &'a str {
        text.lines()
            .find(|l| l.split_whitespace().next() == Some(name))
            .unwrap_or_else(|| panic!("no {name} in\n{text}"))
    }

    #[test]
    fn the_subcircuit_has_the_pins_in_order_and_no_ideal_element() {
        let text = opamp().spice();
        assert!(text.contains(".subckt opamp VINP VINN VOUT EN VDD VSS\n"));
        for l in text
            .lines()
            .filter(|l| !l.starts_with('*') && !l.starts_with('.'))
        {
            assert!(l.starts_with('X'), "not a kit device or own cell: {l}");
            assert!(!l.contains(" m="), "m= on an instance: {l}");
        }
    }

    #[test]
    fn the_stages_are_wired_for_a_noninverting_vinp() {
        let text = opamp().spice();
        // pair pins D1 D2 G1 G2 S VSS: M2 on VINP drives n1, which M6 inverts onto VOUT
        assert_eq!(
            line(&text, "XPAIR"),
            "XPAIR mir n1 VINN VINP tail VSS opamp_pair"
        );
        assert_eq!(line(&text, "XMIRROR"), "XMIRROR mir n1 VDD opamp_mirror");
        assert!(line(&text, "XM6").starts_with("XM6 VOUT n1 VDD VDD sg13_lv_pmos"));
        assert!(line(&text, "XM7").starts_with("XM7 VOUT nbias VSS VSS sg13_lv_nmos"));
    }

    #[test]
    fn rc_and_cc_run_in_series_from_n1_to_vout() {
        let text = opamp().spice();
        assert_eq!(line(&text, "XRC"), "XRC n1 ncc VSS rppd w=1u l=51.09u b=0");
        assert_eq!(
            line(&text, "XCC"),
            "XCC ncc VOUT cap_cmim w=19.95u l=19.95u"
        );
    }

    #[test]
    fn every_switch_turns_off_its_branch_while_en_is_low() {
        let text = opamp().spice();
        // PMOS switches with their gate on EN pull to VDD; the NMOS one on enb pulls to VSS
        for (name, net) in [("XMP1", "pbias"), ("XMP2", "mir"), ("XMP3", "n1")] {
            let fields: Vec<&str> = line(&text, name).split_whitespace().collect();
            assert_eq!(fields[1..5], [net, "EN", "VDD", "VDD"], "{name}");
        }
        let fields: Vec<&str> = line(&text, "XMP4").split_whitespace().collect();
        assert_eq!(fields[1..5], ["nbias", "enb", "VSS", "VSS"]);
        let fields: Vec<&str> = line(&text, "XMS4").split_whitespace().collect();
        assert_eq!(fields[1..5], ["nstart", "enb", "VSS", "VSS"]);
    }
}
