//! The op-amp's description: the devices of each cell with their generator parameters, as
//! sizing writes them.

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::cells::{MirrorCell, PairCell};
use crate::device::{Mos, MosKind};
use crate::units::{ChannelLength, ChannelWidth};

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SizedDevice {
    pub model: String,
    pub finger_width_um: f64,
    pub length_um: f64,
    pub fingers: u32,
    pub current_ua: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SizedPassives {
    pub cc_f: f64,
    pub rc_ohm: f64,
    pub rb_ohm: f64,
    pub core_ratio: u32,
}

/// The sized description that `echpole size` writes.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SizedDescription {
    pub device: BTreeMap<String, SizedDevice>,
    pub passive: SizedPassives,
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

    /// Device `name` as a MOS of kind K, which must be the kind the description names.
    pub fn mos<K: MosKind>(&self, name: &str) -> Result<Mos<K>, String> {
        let device = self
            .device
            .get(name)
            .ok_or_else(|| format!("the sized description has no device {name}"))?;
        if device.model != K::MODEL {
            return Err(format!("{name} is a {}, not a {}", device.model, K::MODEL));
        }
        Mos::new(
            ChannelWidth::from_um(device.finger_width_um),
            ChannelLength::from_um(device.length_um),
            device.fingers,
        )
    }
}

/// Every cell of the op-amp that has a layout.
pub struct Design {
    pub pair: PairCell,
    pub mirror: MirrorCell,
}

impl Design {
    pub fn from_sized(sized: &SizedDescription) -> Result<Design, String> {
        Ok(Design {
            pair: PairCell::new(sized.mos("M1")?)?,
            mirror: MirrorCell::new(sized.mos("M3")?)?,
        })
    }

    pub fn load(path: &Path) -> Result<Design, String> {
        Design::from_sized(&SizedDescription::load(path)?)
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

[passive]
cc_f = 4e-13
rc_ohm = 6000.0
rb_ohm = 9000.0
core_ratio = 4
"#;

    #[test]
    fn the_cells_take_their_devices_from_the_description() {
        let design =
            Design::from_sized(&SizedDescription::parse(SAMPLE, "sample").unwrap()).unwrap();
        assert!(design.pair.device.gate_area_um2() >= 40.0);
        assert_eq!(design.mirror.device.fingers(), 4);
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
}
