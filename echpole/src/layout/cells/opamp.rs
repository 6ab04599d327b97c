//! The whole op-amp: the pair and mirror cells, the tail, the second stage, Rc and Cc as cells of
//! their own, and the bias cell, which holds the constant-gm core, its start-up branch and its own
//! power-down switches. The switch of the mirror gate lies in the mirror cell and the switch of
//! n1 beside M6, so that neither node runs to the bias cell.

use crate::cell::{Family, Instance, MosInstance, Net, PinSet, Schematic, SubcellInstance};
use crate::cells::bias::SWITCH;
use crate::cells::{
    BiasCell, BiasPin, CapRole, CcCell, CcPin, MirrorCell, MirrorPin, PairCell, PairPin, RcCell,
    RcPin,
};
use crate::device::{LvNmos, LvPmos, Mos};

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
const CC_TOP: Net<OpampPin> = Net::Inner("ncc");
/// The sources of M5 and M7, above their foot switch.
const FOOT: Net<OpampPin> = Net::Inner("foot");

/// The op-amp with every device as sized. It is of its pair's family, and every other subcell
/// must be of the same.
#[derive(Clone, Debug, PartialEq)]
pub struct OpampCell {
    pub pair: PairCell,
    pub mirror: MirrorCell,
    pub tail: Mos<LvNmos>,
    pub stage2: Mos<LvPmos>,
    pub sink: Mos<LvNmos>,
    /// The switch under M5 and M7, on EN: as wide per current as the bias core's foot switches.
    pub foot_switch: Mos<LvNmos>,
    pub rc: RcCell,
    pub cc: CcCell,
    pub bias: BiasCell,
}

impl OpampCell {
    /// The op-amp with every subcell in `family`.
    pub fn with_family(self, family: Family) -> OpampCell {
        OpampCell {
            pair: self.pair.with_family(family),
            mirror: self.mirror.with_family(family),
            rc: self.rc.with_family(family),
            cc: self.cc.with_role(CapRole::Cc(family)),
            bias: self.bias.with_family(family),
            ..self
        }
    }

    /// Fails unless every subcell is the one of the op-amp's family, so that its netlist and
    /// theirs agree on the names.
    pub fn check_family(&self) -> Result<(), String> {
        let family = self.family();
        let named = [
            (self.mirror.name(), family.mirror()),
            (self.rc.name(), family.rc()),
            (self.cc.name(), family.cc()),
            (self.bias.name(), family.bias()),
        ];
        for (name, wanted) in named {
            if name != wanted {
                return Err(format!(
                    "{}: holds {name} where its family has {wanted}",
                    self.name()
                ));
            }
        }
        Ok(())
    }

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
        self.family().opamp()
    }

    fn family(&self) -> Family {
        self.pair.family
    }

    fn source(&self) -> &'static str {
        "echpole/src/layout/cells/opamp.rs"
    }

    fn instances(&self) -> Vec<Instance<OpampPin>> {
        let vdd = Net::Pin(OpampPin::Vdd);
        let vss = Net::Pin(OpampPin::Vss);
        let vout = Net::Pin(OpampPin::Vout);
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
            MirrorPin::En => Net::Pin(OpampPin::En),
            MirrorPin::Vdd => vdd,
            MirrorPin::Vss => vss,
        });
        let rc_nets = RcPin::ALL.iter().map(|pin| match pin {
            RcPin::A => N1,
            RcPin::B => CC_TOP,
            RcPin::Vss => vss,
        });
        let cc_nets = CcPin::ALL.iter().map(|pin| match pin {
            CcPin::Top => CC_TOP,
            CcPin::Bottom => vout,
        });
        let bias_nets = BiasPin::ALL.iter().map(|pin| match pin {
            BiasPin::En => Net::Pin(OpampPin::En),
            BiasPin::Nbias => NBIAS,
            BiasPin::Vdd => vdd,
            BiasPin::Vss => vss,
        });
        let subcell = |name: &str, cell: &'static str, nets: Vec<Net<OpampPin>>| {
            Instance::Subcell(SubcellInstance {
                name: name.to_string(),
                cell,
                nets,
            })
        };
        vec![
            subcell("PAIR", self.pair.name(), pair_nets.collect()),
            subcell("MIRROR", self.mirror.name(), mirror_nets.collect()),
            n("M5", &self.tail, TAIL, NBIAS, FOOT),
            // second stage and compensation
            p("M6", &self.stage2, vout, N1, vdd),
            p("MP3", &SWITCH.mos(), N1, Net::Pin(OpampPin::En), vdd),
            n("M7", &self.sink, vout, NBIAS, FOOT),
            n("MF", &self.foot_switch, FOOT, Net::Pin(OpampPin::En), vss),
            subcell("RC", self.rc.name(), rc_nets.collect()),
            subcell("CC", self.cc.name(), cc_nets.collect()),
            // bias core, start-up and power-down
            subcell("BIAS", self.bias.name(), bias_nets.collect()),
        ]
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::units::{ChannelLength, ChannelWidth};
    use crate::views::spice::SpiceView;

    pub(crate) fn opamp() -> OpampCell {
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
            foot_switch: mos_n(1.0, 0.13, 6),
            rc: crate::cells::rc::tests::rc(),
            cc: crate::cells::cc::tests::cc(),
            bias: crate::cells::bias::tests::bias(),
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
        assert_eq!(
            line(&text, "XMIRROR"),
            "XMIRROR mir n1 EN VDD VSS opamp_mirror"
        );
        assert!(line(&text, "XM6").starts_with("XM6 VOUT n1 VDD VDD sg13_lv_pmos"));
        assert!(line(&text, "XM7").starts_with("XM7 VOUT nbias foot VSS sg13_lv_nmos"));
    }

    #[test]
    fn the_tail_and_the_sink_stand_on_one_foot_switch_on_en() {
        let text = opamp().spice();
        assert!(line(&text, "XM5").starts_with("XM5 tail nbias foot VSS sg13_lv_nmos"));
        assert!(line(&text, "XMF").starts_with("XMF foot EN VSS VSS sg13_lv_nmos"));
    }

    #[test]
    fn rc_and_cc_run_in_series_from_n1_to_vout() {
        let text = opamp().spice();
        assert_eq!(line(&text, "XRC"), "XRC n1 ncc VSS opamp_rc");
        assert_eq!(line(&text, "XCC"), "XCC ncc VOUT opamp_cc");
    }

    #[test]
    fn the_replica_names_the_subcells_of_its_own_family() {
        let replica = opamp().with_family(Family::CpOpamp);
        assert_eq!(replica.name(), "cp_opamp");
        assert_eq!(replica.check_family(), Ok(()));
        let text = replica.spice();
        assert!(text.contains(".subckt cp_opamp VINP VINN VOUT EN VDD VSS\n"));
        for (instance, cell) in [
            ("XPAIR", "cp_opamp_pair"),
            ("XMIRROR", "cp_opamp_mirror"),
            ("XRC", "cp_opamp_rc"),
            ("XCC", "cp_opamp_cc"),
            ("XBIAS", "cp_opamp_bias"),
        ] {
            assert!(line(&text, instance).ends_with(&format!(" {cell}")));
        }
        // the devices are the op-amp's
        let devices = |text: &str| -> Vec<String> {
            text.lines()
                .filter(|l| l.contains(" sg13_lv_"))
                .map(String::from)
                .collect()
        };
        assert_eq!(devices(&text), devices(&opamp().spice()));
    }

    #[test]
    fn a_subcell_of_another_family_is_refused() {
        let mixed = OpampCell {
            rc: opamp().rc.with_family(Family::CpOpamp),
            ..opamp()
        };
        let error = mixed.check_family().unwrap_err();
        assert!(
            error.contains("cp_opamp_rc") && error.contains("opamp_rc"),
            "{error}"
        );
        assert!(crate::cell::Cell::layout(&mixed).is_err());
        let dum_cap = OpampCell {
            cc: opamp().cc.with_role(CapRole::DumCap),
            ..opamp().with_family(Family::CpOpamp)
        };
        assert!(dum_cap.check_family().is_err());
    }

    #[test]
    fn the_switches_of_the_first_stage_sit_outside_the_bias_cell() {
        let text = opamp().spice();
        assert_eq!(line(&text, "XBIAS"), "XBIAS EN nbias VDD VSS opamp_bias");
        assert_eq!(
            line(&text, "XMP3"),
            "XMP3 n1 EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1"
        );
    }
}
