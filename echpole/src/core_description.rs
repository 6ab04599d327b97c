//! The description of the charge pump's core: one `[device.NAME]` table per device, as in the
//! op-amp's sized description, from which cp_core is drawn.

use std::collections::BTreeMap;
use std::path::Path;

use crate::cells::cp_core::{self, CpCoreCell, DEVICES};
use crate::design::SizedDevice;
use crate::device::{LvNmos, LvPmos, Mos, MosKind, Polarity};

/// Every device of the core, checked against its role.
#[derive(Clone, Debug, PartialEq)]
pub struct CoreDescription {
    pub device: BTreeMap<String, SizedDevice>,
}

impl CoreDescription {
    pub fn parse(text: &str, origin: &str) -> Result<CoreDescription, String> {
        let table: toml::Table = text.parse().map_err(|e: toml::de::Error| {
            match e.span().and_then(|span| table_before(text, span.start)) {
                Some(header) => format!("{origin}: in {header}: {e}"),
                None => format!("{origin}: {e}"),
            }
        })?;
        if let Some(key) = table.keys().find(|key| *key != "device") {
            return Err(format!(
                "{origin}: {key} is no part of a cp_core description, which holds only \
                 [device.NAME] tables"
            ));
        }
        let tables = table
            .get("device")
            .and_then(|value| value.as_table())
            .ok_or_else(|| format!("{origin}: no [device.NAME] tables"))?;

        let mut device = BTreeMap::new();
        for (name, value) in tables {
            let role = cp_core::role(name).ok_or_else(|| {
                let names: Vec<&str> = DEVICES.iter().map(|role| role.name).collect();
                format!(
                    "{origin}: cp_core has no device {name}; its devices are {}",
                    names.join(", ")
                )
            })?;
            let sized: SizedDevice = value.clone().try_into().map_err(|e: toml::de::Error| {
                let message = e.to_string();
                let words: Vec<&str> = message.split_whitespace().collect();
                format!("{origin}: device {name}: {}", words.join(" "))
            })?;
            let model = role.polarity.lv_model();
            if sized.model != model {
                return Err(format!(
                    "{origin}: {name} is a {}, where cp_core has a {model}",
                    sized.model
                ));
            }
            if !(sized.current_ua.is_finite() && sized.current_ua >= 0.0) {
                return Err(format!(
                    "{origin}: device {name}: current_ua = {} is no design current",
                    sized.current_ua
                ));
            }
            let drawable = match role.polarity {
                Polarity::N => sized.mos::<LvNmos>(name).map(drop),
                Polarity::P => sized.mos::<LvPmos>(name).map(drop),
            };
            drawable.map_err(|e| format!("{origin}: device {name}: {e}"))?;
            device.insert(name.clone(), sized);
        }
        if let Some(missing) = DEVICES.iter().find(|role| !device.contains_key(role.name)) {
            return Err(format!("{origin}: no device {}", missing.name));
        }
        Ok(CoreDescription { device })
    }

    pub fn load(path: &Path) -> Result<CoreDescription, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        CoreDescription::parse(&text, &path.display().to_string())
    }

    fn mos<K: MosKind>(&self, name: &str) -> Result<Mos<K>, String> {
        self.device
            .get(name)
            .ok_or_else(|| format!("no device {name}"))?
            .mos(name)
    }

    /// The core drawn with these devices.
    pub fn cell(&self) -> Result<CpCoreCell, String> {
        CpCoreCell::new(|name| self.mos(name), |name| self.mos(name))
    }
}

/// The header of the table that `offset` of `text` lies in.
fn table_before(text: &str, offset: usize) -> Option<&str> {
    text.get(..offset)?
        .lines()
        .rev()
        .map(str::trim)
        .find(|line| line.starts_with('['))
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) const CASE: &str = include_str!("../../tests/cases/cp_core/cp_core.toml");

    /// CASE with the table of `device` changed by `edit`.
    fn edited(device: &str, edit: impl Fn(&str) -> String) -> String {
        let header = format!("[device.{device}]\n");
        let start = CASE.find(&header).unwrap();
        let end = CASE[start + 1..]
            .find("\n[")
            .map_or(CASE.len(), |k| start + 1 + k);
        format!(
            "{}{}{}",
            &CASE[..start],
            edit(&CASE[start..end]),
            &CASE[end..]
        )
    }

    fn error(text: &str) -> String {
        CoreDescription::parse(text, "case.toml").unwrap_err()
    }

    #[test]
    fn the_hand_made_case_gives_every_device() {
        let description = CoreDescription::parse(CASE, "case").unwrap();
        assert!(CASE.starts_with("# cp_core: a hand-made test input"));
        assert_eq!(description.device.len(), DEVICES.len());
        let cell = description.cell().unwrap();
        assert_eq!(
            cell,
            CoreDescription::parse(CASE, "again")
                .unwrap()
                .cell()
                .unwrap()
        );
    }

    #[test]
    fn a_missing_device_is_named() {
        let text = edited("MN2C", |_| String::new());
        assert_eq!(error(&text), "case.toml: no device MN2C");
    }

    #[test]
    fn an_unknown_device_is_named() {
        let text = format!("{CASE}\n[device.MN3]\nmodel = \"sg13_lv_nmos\"\n");
        let message = error(&text);
        assert!(
            message.starts_with("case.toml: cp_core has no device MN3; "),
            "{message}"
        );
        assert!(message.contains("MN1, MN1C, MN2"), "{message}");
        let renamed = CASE.replace("[device.MUPB]", "[device.MUP_B]");
        assert!(error(&renamed).contains("no device MUP_B"));
    }

    #[test]
    fn a_device_of_the_wrong_kind_is_named() {
        let text = edited("MDN", |table| table.replace("sg13_lv_nmos", "sg13_lv_pmos"));
        assert_eq!(
            error(&text),
            "case.toml: MDN is a sg13_lv_pmos, where cp_core has a sg13_lv_nmos"
        );
        let text = edited("MP1", |table| table.replace("sg13_lv_pmos", "sg13_hv_pmos"));
        assert!(error(&text).starts_with("case.toml: MP1 is a sg13_hv_pmos"));
    }

    #[test]
    fn a_garbled_value_is_named_with_its_device() {
        let garbled = [
            ("MN1", "fingers = 8", "fingers = \"eight\"", "fingers"),
            ("MP2", "length_um = 2", "length_um = 0.1", "Gat.a"),
            (
                "MUP",
                "finger_width_um = 2.5",
                "finger_width_um = 2.5037",
                "grid",
            ),
            ("MNB", "fingers = 1", "fingers = 0", "finger"),
            ("MI1N", "current_ua = 0.0", "current_ua = nan", "current_ua"),
            ("MP5", "current_ua = 5.0", "", "current_ua"),
            ("MPB", "fingers = 2", "fingers = 2\nbody = \"VDD\"", "body"),
        ];
        for (device, from, to, word) in garbled {
            let text = edited(device, |table| table.replace(from, to));
            let message = error(&text);
            assert!(
                message.starts_with(&format!("case.toml: device {device}: ")),
                "{message}"
            );
            assert!(message.contains(word), "{message}");
        }
    }

    #[test]
    fn only_device_tables_are_read() {
        assert!(error(&format!("cell = \"cp_core\"\n{CASE}")).contains("cell is no part"));
        assert!(error("# empty\n").contains("no [device.NAME] tables"));
        assert!(error("[device.MN1\n").starts_with("case.toml: "));
        let broken = edited("MP1C", |table| {
            table.replace("length_um = 1", "length_um = 1.0.0")
        });
        assert!(error(&broken).starts_with("case.toml: in [device.MP1C]: "));
    }
}
