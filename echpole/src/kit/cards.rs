//! Figures that sizing reads from the kit's model cards: MOS mismatch, the rppd resistor and the
//! cap_cmim capacitor.

use std::path::{Path, PathBuf};

use crate::device::Polarity;

/// Mismatch of one MOS kind, per device, for W·L in µm².
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct MosMismatch {
    /// σ of VT of one device times √(W·L), in V·µm.
    pub vt_v_um: f64,
    /// σ of the current factor of one device times √(W·L), as a fraction·µm.
    pub beta_um: f64,
}

impl MosMismatch {
    /// σ of the VT difference of two equal devices of W·L in µm².
    pub fn delta_vt(&self, area_um2: f64) -> f64 {
        std::f64::consts::SQRT_2 * self.vt_v_um / area_um2.sqrt()
    }

    /// σ of the current-factor difference of two equal devices, as a fraction.
    pub fn delta_beta(&self, area_um2: f64) -> f64 {
        std::f64::consts::SQRT_2 * self.beta_um / area_um2.sqrt()
    }
}

/// The rppd sheet resistance at a resistor corner and its temperature coefficients.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct Rppd {
    pub sheet_typ: f64,
    pub sheet_bcs: f64,
    pub sheet_wcs: f64,
    pub tc1: f64,
    pub tc2: f64,
}

impl Rppd {
    /// Factor of a resistance at `temp` over its value at 27 °C.
    pub fn temperature_factor(&self, temp: f64) -> f64 {
        let dt = temp - 27.0;
        1.0 + self.tc1 * dt + self.tc2 * dt * dt
    }
}

/// Everything sizing takes from the kit's cards.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct Cards {
    pub nmos: MosMismatch,
    pub pmos: MosMismatch,
    pub rppd: Rppd,
    /// cap_cmim capacitance per area at the typical corner, F/µm².
    pub cmim_area: f64,
}

impl Cards {
    pub fn mismatch(&self, polarity: Polarity) -> MosMismatch {
        match polarity {
            Polarity::N => self.nmos,
            Polarity::P => self.pmos,
        }
    }

    /// Reads the cards of `kit` under `pdk_root`.
    pub fn load(pdk_root: &Path, kit: &str) -> Result<Cards, String> {
        let kit_dir = pdk_root.join(kit);
        if !kit_dir.is_dir() {
            return Err(format!("the kit {kit} is not under {}", pdk_root.display()));
        }
        let models: PathBuf = kit_dir.join("libs.tech/ngspice/models");
        let read = |name: &str| -> Result<String, String> {
            let path = models.join(name);
            std::fs::read_to_string(&path)
                .map_err(|e| format!("cannot read {}: {e}", path.display()))
        };
        let mismatch = read("sg13g2_moslv_mismatch.lib")?;
        let corners = read("cornerRES.lib")?;
        let resistors = read("resistors_mod.lib")?;
        let capacitors = read("cornerCAP.lib")?;
        Cards::parse(&mismatch, &corners, &resistors, &capacitors)
    }

    pub fn parse(
        mismatch: &str,
        res_corners: &str,
        resistors: &str,
        cap_corners: &str,
    ) -> Result<Cards, String> {
        let nmos = MosMismatch {
            vt_v_um: param(mismatch, "sg13g2_lv_nmos_delvto_mm", None)?,
            beta_um: param(mismatch, "sg13g2_lv_nmos_factuo_mm", None)?,
        };
        let pmos = MosMismatch {
            vt_v_um: param(mismatch, "sg13g2_lv_pmos_delvto_mm", None)?,
            beta_um: param(mismatch, "sg13g2_lv_pmos_factuo_mm", None)?,
        };
        let rppd_model = section_after(resistors, ".model res_rppd")?;
        let rppd = Rppd {
            sheet_typ: param(res_corners, "rsh_rppd", Some(".LIB res_typ"))?,
            sheet_bcs: param(res_corners, "rsh_rppd", Some(".LIB res_bcs"))?,
            sheet_wcs: param(res_corners, "rsh_rppd", Some(".LIB res_wcs"))?,
            tc1: param(rppd_model, "tc1", None)?,
            tc2: param(rppd_model, "tc2", None)?,
        };
        let cmim_area = param(cap_corners, "cap_carea", Some(".LIB cap_typ"))?;
        Ok(Cards {
            nmos,
            pmos,
            rppd,
            cmim_area,
        })
    }
}

/// The cards as the kit on this machine gives them, for unit tests that need no kit.
#[cfg(test)]
pub(crate) fn sample_cards() -> Cards {
    Cards {
        nmos: MosMismatch {
            vt_v_um: 0.0039,
            beta_um: 0.005,
        },
        pmos: MosMismatch {
            vt_v_um: 0.0022,
            beta_um: 0.0033,
        },
        rppd: Rppd {
            sheet_typ: 260.0,
            sheet_bcs: 234.0,
            sheet_wcs: 286.0,
            tc1: 170e-6,
            tc2: 0.4e-6,
        },
        cmim_area: 1.5e-15,
    }
}

/// The text from the first line that starts with `marker` on.
fn section_after<'a>(text: &'a str, marker: &str) -> Result<&'a str, String> {
    let start = text
        .lines()
        .scan(0usize, |offset, line| {
            let at = *offset;
            *offset += line.len() + 1;
            Some((at, line))
        })
        .find(|(_, line)| line.trim_start().starts_with(marker))
        .map(|(at, _)| at)
        .ok_or_else(|| format!("the card has no line starting {marker}"))?;
    Ok(&text[start..])
}

/// The first value given to `name` (as `name = value` or `+name=value`) after `section`.
fn param(text: &str, name: &str, section: Option<&str>) -> Result<f64, String> {
    let body = match section {
        Some(marker) => section_after(text, marker)?,
        None => text,
    };
    for line in body.lines() {
        let line = line.trim_start_matches(['+', ' ', '\t']);
        let line = line
            .strip_prefix(".param")
            .map(str::trim_start)
            .unwrap_or(line);
        let Some(rest) = line.strip_prefix(name) else {
            continue;
        };
        let rest = rest.trim_start();
        let Some(value) = rest.strip_prefix('=') else {
            continue;
        };
        let token = value
            .trim()
            .split(|c: char| c.is_whitespace() || c == ';')
            .next()
            .unwrap_or("");
        return parse_product(token)
            .ok_or_else(|| format!("the value of {name} is not a number: {token}"));
    }
    Err(format!("the card gives no value of {name}"))
}

/// A number or a product of numbers, as in `0.9*1.5E-15`.
fn parse_product(token: &str) -> Option<f64> {
    let mut value = 1.0;
    for factor in token.split('*') {
        let number: f64 = factor.trim().parse().ok()?;
        if !number.is_finite() {
            return None;
        }
        value *= number;
    }
    Some(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    const MISMATCH: &str = ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n.param sg13g2_lv_pmos_factuo_mm  = 0.0033\n";
    const RES: &str = ".LIB res_typ\n  .param rsh_rppd  = 260.0\n.ENDL\n.LIB res_bcs\n  .param rsh_rppd  = 234.0\n.ENDL\n.LIB res_wcs\n  .param rsh_rppd  = 286.0\n";
    const MODEL: &str = ".model res_rhigh r3_cmc\n+tc1=-2e-3\n.model res_rppd r3_cmc\n+rsh=rsh_rppd\n+tc1=170e-6\n+tc2=0.4e-6\n";
    const CAP: &str =
        ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n";

    #[test]
    fn cards_are_read_from_their_sections() {
        let cards = Cards::parse(MISMATCH, RES, MODEL, CAP).unwrap();
        assert_eq!(cards.nmos.vt_v_um, 0.0039);
        assert_eq!(cards.pmos.beta_um, 0.0033);
        assert_eq!(cards.rppd.sheet_typ, 260.0);
        assert_eq!(cards.rppd.sheet_bcs, 234.0);
        assert_eq!(cards.rppd.sheet_wcs, 286.0);
        assert_eq!(cards.rppd.tc1, 170e-6);
        assert!((cards.cmim_area - 1.5e-15).abs() < 1e-24);
    }

    #[test]
    fn a_pair_of_40_um2_devices_matches_the_probe() {
        let nmos = MosMismatch {
            vt_v_um: 0.0039,
            beta_um: 0.005,
        };
        // two diode-connected 20 um / 2 um devices gave sigma(dVGS) = 0.88 mV in 40 samples
        assert!((nmos.delta_vt(40.0) * 1e3 - 0.872).abs() < 0.01);
    }

    #[test]
    fn missing_and_garbled_cards_are_refused() {
        assert!(Cards::parse("", RES, MODEL, CAP).is_err());
        let garbled = MISMATCH.replace("0.0039", "0.00.39");
        assert!(Cards::parse(&garbled, RES, MODEL, CAP).is_err());
        assert!(Cards::parse(MISMATCH, RES, ".model res_rhigh r3_cmc\n+tc1=1\n", CAP).is_err());
        assert!(Cards::load(Path::new("/opt/pdk"), "nokit").is_err());
    }

    #[test]
    fn resistance_rises_with_temperature_by_the_card() {
        let rppd = Rppd {
            sheet_typ: 260.0,
            sheet_bcs: 234.0,
            sheet_wcs: 286.0,
            tc1: 170e-6,
            tc2: 0.4e-6,
        };
        assert!((rppd.temperature_factor(125.0) - 1.020506).abs() < 1e-5);
    }
}
