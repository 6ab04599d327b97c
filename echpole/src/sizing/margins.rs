//! Our own design margins and search ranges, from sizing/margins.toml.

use std::path::Path;

use serde::Deserialize;

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    pub core_current_ua: f64,
    pub core_ratio: u32,
    pub core_gm_id: f64,
    pub core_length_um: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Search {
    /// UGF aims over the UGF limit; the PSRR aim comes first, from the PSRR row.
    pub ugf_over_limit: Vec<f64>,
    pub rc_gm6: Vec<f64>,
    pub cc_over_cl: Vec<f64>,
    pub pair_gm_id: Vec<f64>,
    pub pair_length_um: Vec<f64>,
    /// Least W·L of one pair device and of one mirror device.
    pub pair_area_um2: Vec<f64>,
    pub mirror_area_um2: Vec<f64>,
    pub mirror_gm_id: Vec<f64>,
    pub mirror_length_um: Vec<f64>,
    pub stage2_length_um: Vec<f64>,
    pub tail_length_um: Vec<f64>,
    pub sink_length_um: Vec<f64>,
    /// First, last and step of the second-stage current over the tail current.
    pub stage2_ratio: [f64; 3],
}

/// Wiring capacitance that the layout adds, in fF, from the extraction of the laid-out op-amp.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct LayoutWiring {
    pub n1_wiring_ff: f64,
    pub mirror_wiring_ff: f64,
    /// Capacitance between Cc's ncc end and VOUT, beside Cc.
    pub cc_wiring_ff: f64,
    /// Resistance of the foot net between MF and the sources of M5 and M7, in ohms.
    pub foot_wiring_ohm: f64,
}

/// The charge pump that the replica buffer serves: its current, the share of it that the buffer's
/// M7 must sink beyond it, and the parts of the dummy node's load.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Pump {
    pub current_ua: f64,
    /// Least M7 current over the pump current, at every corner.
    pub sink_over_pump: f64,
    /// The share above that least current that the search holds at the rows' VCTRL.
    pub sink_margin: f64,
    pub dum_cap_pf: f64,
    pub dum_wiring_ff: f64,
    /// The deck that measures DUM's load from the pump's core and cp_dum_cap, and the netlists
    /// that it includes, relative to the project's root.
    pub load_bench: String,
    pub load_cells: Vec<String>,
    /// Most |DUM − VCTRL| over VCTRL, in per cent, at both ends of VCTRL.
    pub tracking_pct: f64,
}

impl Pump {
    fn check(&self) -> Result<(), String> {
        let positive = [
            ("current_ua", self.current_ua),
            ("dum_cap_pf", self.dum_cap_pf),
            ("tracking_pct", self.tracking_pct),
        ];
        if let Some((name, value)) = positive.iter().find(|(_, v)| !(v.is_finite() && *v > 0.0)) {
            return Err(format!("pump.{name} of {value} must be positive"));
        }
        if !(self.sink_over_pump >= 1.0) {
            return Err(format!(
                "pump.sink_over_pump of {} must be 1 or more, since M7 sinks the whole UP current",
                self.sink_over_pump
            ));
        }
        if !(self.sink_margin >= 0.0 && self.sink_margin < 1.0) {
            return Err(format!("pump.sink_margin of {} must lie in [0, 1)", self.sink_margin));
        }
        if !(self.dum_wiring_ff >= 0.0) {
            return Err("pump.dum_wiring_ff must not be negative".to_string());
        }
        if self.load_bench.is_empty() || self.load_cells.is_empty() {
            return Err("pump.load_bench and pump.load_cells must name the deck of DUM's load and its netlists".to_string());
        }
        Ok(())
    }
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Margins {
    pub psrr_margin_db: f64,
    /// Worst-corner phase margin above the phase-margin row.
    pub pm_margin_deg: f64,
    pub gain_margin_db: f64,
    /// Mean + 3σ of the offset below the offset row's limit.
    pub offset_margin_mv: f64,
    pub sigma_count: f64,
    /// Most sigma_count·σ of the random offset at tt, in mV.
    pub random_offset_max_mv: f64,
    /// Supply current at tt over the supply-current row's limit.
    pub idd_tt_share: f64,
    pub bias: Bias,
    pub layout: LayoutWiring,
    pub search: Search,
    /// Only for the charge pump's replica buffer.
    #[serde(default)]
    pub pump: Option<Pump>,
}

impl Margins {
    pub fn parse(text: &str, origin: &str) -> Result<Margins, String> {
        let margins: Margins = toml::from_str(text).map_err(|e| format!("{origin}: {e}"))?;
        margins.check().map_err(|e| format!("{origin}: {e}"))?;
        Ok(margins)
    }

    pub fn load(path: &Path) -> Result<Margins, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        Margins::parse(&text, &path.display().to_string())
    }

    fn check(&self) -> Result<(), String> {
        if !(self.pm_margin_deg >= 0.0) {
            return Err(format!(
                "the phase-margin margin of {} deg must not be negative",
                self.pm_margin_deg
            ));
        }
        let lists = [
            ("ugf_over_limit", &self.search.ugf_over_limit),
            ("rc_gm6", &self.search.rc_gm6),
            ("cc_over_cl", &self.search.cc_over_cl),
            ("pair_gm_id", &self.search.pair_gm_id),
            ("pair_length_um", &self.search.pair_length_um),
            ("pair_area_um2", &self.search.pair_area_um2),
            ("mirror_area_um2", &self.search.mirror_area_um2),
            ("mirror_gm_id", &self.search.mirror_gm_id),
            ("mirror_length_um", &self.search.mirror_length_um),
            ("stage2_length_um", &self.search.stage2_length_um),
            ("tail_length_um", &self.search.tail_length_um),
            ("sink_length_um", &self.search.sink_length_um),
        ];
        for (name, list) in lists {
            if list.is_empty() || list.iter().any(|v| !(v.is_finite() && *v > 0.0)) {
                return Err(format!("search.{name} must list positive numbers"));
            }
        }
        let rc = &self.search.rc_gm6;
        if rc.iter().enumerate().any(|(k, v)| rc[..k].contains(v)) {
            return Err("search.rc_gm6 must not list a value twice".to_string());
        }
        let [first, last, step] = self.search.stage2_ratio;
        if !(first > 0.0 && last >= first && step > 0.0) {
            return Err("search.stage2_ratio must be a first, last and step that rise".to_string());
        }
        if !(self.idd_tt_share > 0.0 && self.idd_tt_share <= 1.0) {
            return Err(format!(
                "idd_tt_share of {} must lie in (0, 1]",
                self.idd_tt_share
            ));
        }
        if !(self.offset_margin_mv >= 0.0) || self.search.ugf_over_limit.iter().any(|v| *v < 1.0) {
            return Err(
                "offset_margin_mv must not be negative and no UGF aim may lie below the limit"
                    .to_string(),
            );
        }
        let layout = &self.layout;
        if ![
            layout.n1_wiring_ff,
            layout.mirror_wiring_ff,
            layout.cc_wiring_ff,
            layout.foot_wiring_ohm,
        ]
        .iter()
        .all(|v| *v >= 0.0)
        {
            return Err(
                "layout wiring capacitances and resistances must not be negative".to_string(),
            );
        }
        if !(self.random_offset_max_mv > 0.0 && self.sigma_count > 0.0) {
            return Err(format!(
                "random_offset_max_mv of {} and sigma_count of {} must be positive",
                self.random_offset_max_mv, self.sigma_count
            ));
        }
        if self.bias.core_ratio < 2 {
            return Err("bias.core_ratio must be 2 or more".to_string());
        }
        if let Some(pump) = &self.pump {
            pump.check()?;
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn committed() -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../sizing/margins.toml");
        std::fs::read_to_string(path).unwrap()
    }

    #[test]
    fn the_committed_margins_are_read() {
        let margins = Margins::parse(&committed(), "margins").unwrap();
        assert_eq!(margins.pm_margin_deg, 5.0);
        assert_eq!(margins.bias.core_ratio, 4);
        assert_eq!(margins.search.rc_gm6, [3.0, 4.0, 5.0]);
        assert_eq!(margins.random_offset_max_mv, 4.0);
    }

    #[test]
    fn an_unknown_key_a_garbled_value_or_a_negative_margin_is_refused() {
        let text = committed();
        assert!(Margins::parse(&text.replace("gain_margin_db", "gain_margin"), "renamed").is_err());
        assert!(Margins::parse(&text.replace("= 1.5", "= one"), "garbled").is_err());
        assert!(Margins::parse(
            &text.replace("pm_margin_deg = 5.0", "pm_margin_deg = -1.0"),
            "negative"
        )
        .is_err());
        let emptied: String = text
            .lines()
            .map(|line| {
                if line.starts_with("cc_over_cl") {
                    "cc_over_cl = []"
                } else {
                    line
                }
            })
            .collect::<Vec<_>>()
            .join("\n");
        assert!(Margins::parse(&emptied, "empty").is_err());
        let repeated = text.replace("rc_gm6 = [3.0, 4.0, 5.0]", "rc_gm6 = [3.0, 4.0, 4.0]");
        assert_ne!(repeated, text);
        assert!(Margins::parse(&repeated, "repeated").is_err());
        assert!(Margins::load(Path::new("tests/cases/no_such_margins.toml")).is_err());
        let below = text.replace("ugf_over_limit = [1.5, 1.3]", "ugf_over_limit = [0.9, 1.3]");
        assert_ne!(below, text);
        assert!(Margins::parse(&below, "below").is_err());
        let share = text.replace("idd_tt_share = 0.47", "idd_tt_share = 1.2");
        assert_ne!(share, text);
        assert!(Margins::parse(&share, "share").is_err());
        let random = text.replace("random_offset_max_mv = 4.0", "random_offset_max_mv = 0.0");
        assert_ne!(random, text);
        assert!(Margins::parse(&random, "random").is_err());
    }
}
