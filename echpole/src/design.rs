//! The op-amp's description: the devices of each cell with their generator parameters, as
//! sizing writes them, and the family of cells that they are drawn as.

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::cell::{Family, Schematic};
use crate::cells::bias::foot_switch_fingers;
use crate::cells::{
    BiasCell, CapRole, CcCell, MirrorCell, OpampCell, PairCell, RcCell, FOOT_SWITCH,
};
use crate::device::{LvNmos, Mos, MosKind, RppdChain};
use crate::kit::Cards;
use crate::sizing::card::ModelCard;
use crate::units::{ChannelLength, ChannelWidth, Nm};
use crate::views::spice::SpiceView;

/// Drawn width of Rc and Rb, which are drawn alike so that they track.
pub const RESISTOR_WIDTH: Nm = Nm(1000);

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SizedDevice {
    pub model: String,
    pub finger_width_um: f64,
    pub length_um: f64,
    pub fingers: u32,
    pub current_ua: f64,
}

impl SizedDevice {
    /// The device `name` as a MOS of kind K, which must be the kind it names.
    pub fn mos<K: MosKind>(&self, name: &str) -> Result<Mos<K>, String> {
        if self.model != K::MODEL {
            return Err(format!("{name} is a {}, not a {}", self.model, K::MODEL));
        }
        Mos::new(
            ChannelWidth::from_um(self.finger_width_um),
            ChannelLength::from_um(self.length_um),
            self.fingers,
        )
    }
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SizedPassives {
    pub cc_f: f64,
    pub rc_ohm: f64,
    /// Rc times gm6 at tt.
    pub rc_gm6: f64,
    pub rb_ohm: f64,
    pub core_ratio: u32,
}

/// The specification that a description was sized for.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Origin {
    pub limits: String,
    pub cload_pf: f64,
    pub ugf_limit_mhz: f64,
}

/// The sized description that `echpole size` writes.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SizedDescription {
    /// The top cell of the family to draw, opamp or the charge pump's replica cp_opamp; opamp
    /// when absent.
    #[serde(default)]
    pub cell: Option<String>,
    /// The replica's cap_cmim on the charge pump's dummy node DUM in farads, which cp_opamp
    /// needs and opamp never takes.
    #[serde(default)]
    pub dum_cap_f: Option<f64>,
    /// The specification it was sized for; descriptions written by hand may leave it out.
    #[serde(default)]
    pub origin: Option<Origin>,
    pub device: BTreeMap<String, SizedDevice>,
    pub passive: SizedPassives,
    /// The Verilog-A model's card at each corner.
    #[serde(default)]
    pub model: BTreeMap<String, ModelCard>,
}

impl SizedDescription {
    pub fn parse(text: &str, origin: &str) -> Result<SizedDescription, String> {
        toml::from_str(text).map_err(|e| format!("{origin}: {e}"))
    }

    pub fn load(path: &Path) -> Result<SizedDescription, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        SizedDescription::parse(&text, &path.display().to_string())
    }

    /// Words that name the specification in generated views, empty without an origin.
    pub fn sized_for(&self) -> Option<String> {
        self.origin.as_ref().map(|o| {
            format!(
                "sized from {} for CL {} pF and a UGF limit of {} MHz",
                o.limits, o.cload_pf, o.ugf_limit_mhz
            )
        })
    }

    /// The family of cells that the description names, checked against its DUM cap.
    pub fn family(&self) -> Result<Family, String> {
        let family = match &self.cell {
            None => Family::Opamp,
            Some(name) => {
                Family::of_top(name).map_err(|e| format!("the sized description's cell: {e}"))?
            }
        };
        let top = family.opamp();
        match (family.has_dum_cap(), self.dum_cap_f) {
            (false, Some(_)) => Err(format!(
                "dum_cap_f is the load of the charge pump's dummy node, which only cp_opamp has; \
                 {top} takes none"
            )),
            (true, None) => Err(format!(
                "{top} needs dum_cap_f, the load of the charge pump's dummy node in farads"
            )),
            _ => Ok(family),
        }
    }

    fn sized(&self, name: &str) -> Result<&SizedDevice, String> {
        self.device
            .get(name)
            .ok_or_else(|| format!("the sized description has no device {name}"))
    }

    /// Device `name` as a MOS of kind K, which must be the kind the description names.
    pub fn mos<K: MosKind>(&self, name: &str) -> Result<Mos<K>, String> {
        self.sized(name)?.mos(name)
    }

    /// Sized current of device `name` at tt.
    pub fn current_ua(&self, name: &str) -> Result<f64, String> {
        let device = self.sized(name)?;
        if !(device.current_ua.is_finite() && device.current_ua > 0.0) {
            return Err(format!("{name} has no positive current"));
        }
        Ok(device.current_ua)
    }

    /// The foot switch under M5 and M7: as many of the core's foot switches in parallel as M5 and
    /// M7 carry Mb1's current, rounded to the nearest, so that the drop across it equals the drop
    /// under Mb1 and the mirror ratios stay as sized.
    pub fn foot_switch(&self) -> Result<Mos<LvNmos>, String> {
        let fingers = foot_switch_fingers(
            self.current_ua("M5")?,
            self.current_ua("M7")?,
            self.current_ua("Mb1")?,
        );
        FOOT_SWITCH.mos::<LvNmos>().with_fingers(fingers)
    }
}

/// Every cell of one family of the op-amp.
pub struct Design {
    pub pair: PairCell,
    pub mirror: MirrorCell,
    pub rc: RcCell,
    pub cc: CcCell,
    pub bias: BiasCell,
    pub opamp: OpampCell,
    /// The load of the charge pump's dummy node, in the replica's family only.
    pub dum_cap: Option<CcCell>,
}

impl Design {
    /// The cells of a sized description in the family that it names, the passives drawn at the
    /// kit's typical sheet resistance and area capacitance.
    pub fn from_sized(sized: &SizedDescription, cards: &Cards) -> Result<Design, String> {
        let family = sized.family()?;
        let pair = PairCell::new(sized.mos("M1")?)?.with_family(family);
        let mirror = MirrorCell::new(sized.mos("M3")?)?.with_family(family);
        let passive = &sized.passive;
        if passive.core_ratio == 0 {
            return Err("the bias core's ratio is 0".to_string());
        }
        let core_narrow = sized.mos("Mb1")?;
        let core_wide = sized.mos("Mb2")?;
        if core_wide.total_width() != core_narrow.total_width() * passive.core_ratio as i64 {
            return Err(format!(
                "Mb2 is not {} times as wide as Mb1",
                passive.core_ratio
            ));
        }
        let sheet = cards.rppd.sheet_typ;
        let rc = RcCell::new(RppdChain::of_resistance_odd(
            passive.rc_ohm,
            RESISTOR_WIDTH,
            sheet,
        )?)?
        .with_family(family);
        let cc =
            CcCell::of_capacitance(passive.cc_f, cards.cmim_area)?.with_role(CapRole::Cc(family));
        let bias = BiasCell::new(
            core_narrow,
            core_wide,
            sized.mos("Mb3")?,
            RppdChain::of_resistance(passive.rb_ohm, RESISTOR_WIDTH, sheet)?,
        )?
        .with_family(family);
        let dum_cap = match sized.dum_cap_f {
            Some(farad) => Some(
                CcCell::of_capacitance(farad, cards.cmim_area)
                    .map_err(|e| format!("dum_cap_f: {e}"))?
                    .with_role(CapRole::DumCap),
            ),
            None => None,
        };
        let opamp = OpampCell {
            pair,
            mirror,
            tail: sized.mos("M5")?,
            stage2: sized.mos("M6")?,
            sink: sized.mos("M7")?,
            foot_switch: sized.foot_switch()?,
            rc,
            cc,
            bias: bias.clone(),
        };
        Ok(Design {
            pair,
            mirror,
            rc,
            cc,
            bias,
            opamp,
            dum_cap,
        })
    }

    pub fn family(&self) -> Family {
        self.opamp.family()
    }

    /// Every cell's name, the op-amp last.
    pub fn names(&self) -> Vec<&'static str> {
        let mut names = vec![
            self.pair.name(),
            self.mirror.name(),
            self.rc.name(),
            self.cc.name(),
            self.bias.name(),
        ];
        names.extend(self.dum_cap.map(|cap| cap.name()));
        names.push(self.opamp.name());
        names
    }

    /// Every cell's subcircuit, the op-amp last.
    pub fn spice(&self) -> String {
        let mut cells = vec![
            self.pair.spice(),
            self.mirror.spice(),
            self.rc.spice(),
            self.cc.spice(),
            self.bias.spice(),
        ];
        cells.extend(self.dum_cap.map(|cap| cap.spice()));
        cells.push(self.opamp.spice());
        cells.join("\n")
    }

    pub fn load(path: &Path, cards: &Cards) -> Result<Design, String> {
        Design::from_sized(&SizedDescription::load(path)?, cards)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::{LvNmos, LvPmos};

    const SAMPLE: &str = r#"
[device.M1]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 2
fingers = 8
current_ua = 5.0

[device.M3]
model = "sg13_lv_pmos"
finger_width_um = 2
length_um = 1
fingers = 4
current_ua = 5.0

[device.M5]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 2
fingers = 4
current_ua = 10.0

[device.M6]
model = "sg13_lv_pmos"
finger_width_um = 2.5
length_um = 0.5
fingers = 16
current_ua = 20.0

[device.M7]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 8
fingers = 21
current_ua = 20.0

[device.Mb1]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 2
fingers = 2
current_ua = 5.0

[device.Mb2]
model = "sg13_lv_nmos"
finger_width_um = 2.5
length_um = 2
fingers = 8
current_ua = 5.0

[device.Mb3]
model = "sg13_lv_pmos"
finger_width_um = 2.5
length_um = 2
fingers = 3
current_ua = 5.0

[passive]
cc_f = 4e-13
rc_ohm = 6000.0
rc_gm6 = 4.0
rb_ohm = 9000.0
core_ratio = 4
"#;

    #[test]
    fn the_cells_take_their_devices_from_the_description() {
        let design = Design::from_sized(
            &SizedDescription::parse(SAMPLE, "sample").unwrap(),
            &crate::kit::sample_cards(),
        )
        .unwrap();
        assert!(design.pair.device.gate_area_um2() >= 40.0);
        assert_eq!(design.mirror.device.fingers(), 4);
        assert_eq!(design.opamp.pair, design.pair);
        assert!((design.rc.chain.resistance(260.0) / 6000.0 - 1.0).abs() < 1e-3);
        assert!((design.bias.rb.resistance(260.0) / 9000.0 - 1.0).abs() < 1e-3);
        assert!((design.cc.capacitance(1.5e-15) / 4e-13 - 1.0).abs() < 1e-3);
        assert_eq!(design.opamp.bias, design.bias);
    }

    #[test]
    fn the_foot_switch_carries_m5_and_m7_at_the_core_switch_current_density() {
        // (10 + 20) uA over Mb1's 5 uA: six of the core's 1 um switches
        let sized = SizedDescription::parse(SAMPLE, "sample").unwrap();
        let switch = sized.foot_switch().unwrap();
        assert_eq!(switch.fingers(), 6);
        assert_eq!(switch.total_width(), Nm(6000));
        // M7's current set apart; rounded to the nearest: 32.4 / 5 gives 6, 32.6 / 5 gives 7
        let with_m7 = |current: &str| {
            let (head, tail) = SAMPLE.split_at(SAMPLE.find("[device.M7]").unwrap());
            let tail = tail.replacen("current_ua = 20.0", current, 1);
            SizedDescription::parse(&format!("{head}{tail}"), "m7")
                .unwrap()
                .foot_switch()
                .unwrap()
                .fingers()
        };
        assert_eq!(with_m7("current_ua = 22.4"), 6);
        assert_eq!(with_m7("current_ua = 22.6"), 7);
        // Mb1 without a current leaves the switch unsized
        let (head, tail) = SAMPLE.split_at(SAMPLE.find("[device.Mb1]").unwrap());
        let none = format!(
            "{head}{}",
            tail.replacen("current_ua = 5.0", "current_ua = 0.0", 1)
        );
        assert!(SizedDescription::parse(&none, "none")
            .unwrap()
            .foot_switch()
            .is_err());
    }

    #[test]
    fn a_core_whose_wide_device_is_not_ratio_times_the_narrow_is_refused() {
        let text = SAMPLE.replace("core_ratio = 4", "core_ratio = 3");
        let sized = SizedDescription::parse(&text, "ratio").unwrap();
        assert!(Design::from_sized(&sized, &crate::kit::sample_cards()).is_err());
    }

    #[test]
    fn a_device_of_the_wrong_kind_or_missing_is_refused() {
        let sized = SizedDescription::parse(SAMPLE, "sample").unwrap();
        assert!(sized.mos::<LvPmos>("M1").is_err());
        assert!(sized.mos::<LvNmos>("M9").is_err());
        assert!(SizedDescription::parse(
            &SAMPLE.replace("fingers = 8", "fingers = eight"),
            "garbled"
        )
        .is_err());
        assert!(
            SizedDescription::parse(&SAMPLE.replace("[passive]", "[passives]"), "renamed").is_err()
        );
    }

    /// SAMPLE with top-level keys before its tables.
    fn with_keys(keys: &str) -> SizedDescription {
        SizedDescription::parse(&format!("{keys}\n{SAMPLE}"), "keys").unwrap()
    }

    fn design_of(keys: &str) -> Result<Design, String> {
        Design::from_sized(&with_keys(keys), &crate::kit::sample_cards())
    }

    #[test]
    fn a_description_without_a_cell_is_the_op_amp() {
        let design = design_of("").unwrap();
        assert_eq!(design.family(), Family::Opamp);
        assert!(design.dum_cap.is_none());
        assert_eq!(
            design.names(),
            [
                "opamp_pair",
                "opamp_mirror",
                "opamp_rc",
                "opamp_cc",
                "opamp_bias",
                "opamp"
            ]
        );
        assert_eq!(
            design_of("cell = \"opamp\"").unwrap().names(),
            design.names()
        );
    }

    #[test]
    fn an_unknown_cell_is_refused_with_the_cells_that_exist() {
        let error = design_of("cell = \"cp_opamp2\"\ndum_cap_f = 2e-13")
            .err()
            .unwrap();
        assert!(error.contains("\"cp_opamp2\""), "{error}");
        assert!(error.contains("opamp and cp_opamp"), "{error}");
        assert!(
            SizedDescription::parse(&format!("cell = 3\n{SAMPLE}"), "number").is_err(),
            "a cell that is no string"
        );
    }

    #[test]
    fn the_replica_without_dum_cap_f_is_refused() {
        let error = design_of("cell = \"cp_opamp\"").err().unwrap();
        assert!(error.contains("cp_opamp needs dum_cap_f"), "{error}");
    }

    #[test]
    fn the_op_amp_with_dum_cap_f_is_refused() {
        for keys in ["dum_cap_f = 2e-13", "cell = \"opamp\"\ndum_cap_f = 2e-13"] {
            let error = design_of(keys).err().unwrap();
            assert!(error.contains("opamp takes none"), "{error}");
        }
        let error = design_of("cell = \"cp_opamp\"\ndum_cap_f = -2e-13")
            .err()
            .unwrap();
        assert!(error.starts_with("dum_cap_f: "), "{error}");
    }

    #[test]
    fn the_replica_netlist_names_only_cells_of_its_own() {
        let design = design_of("cell = \"cp_opamp\"\ndum_cap_f = 2e-13").unwrap();
        assert_eq!(design.family(), Family::CpOpamp);
        let dum_cap = design.dum_cap.unwrap();
        assert!((dum_cap.capacitance(1.5e-15) / 2e-13 - 1.0).abs() < 1e-3);

        let text = design.spice();
        let kit = ["sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"];
        let mut subckts = Vec::new();
        let mut subcells = Vec::new();
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.first() == Some(&".subckt") {
                subckts.push(words[1]);
            } else if line.starts_with('X') {
                let model = words.iter().rev().find(|w| !w.contains('=')).unwrap();
                if !kit.contains(model) {
                    subcells.push(*model);
                }
            }
        }
        // every cell once, the DUM cap among them, and the top cell holds all but the DUM cap
        let names = design.names();
        assert_eq!(subckts, names);
        assert_eq!(names.len(), 7);
        assert!(names.iter().all(|name| name.starts_with("cp_")));
        assert_eq!(names[5..], ["cp_dum_cap", "cp_opamp"]);
        assert_eq!(subcells, names[..5]);
        assert!(
            text.lines()
                .filter(|line| !line.starts_with('*'))
                .all(|line| !line.replace("cp_opamp", "").contains("opamp")),
            "an op-amp cell in\n{text}"
        );
    }
}
