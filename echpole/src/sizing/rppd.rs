//! The capacitance of an rppd to its body, as the kit's rppd subcircuit gives it: each end carries
//! the area and perimeter capacitance of half the body and one contact head, so the resistor
//! stands in the model as a π of one capacitor at each end.

use std::path::Path;

use crate::design::RESISTOR_WIDTH;
use crate::device::RppdChain;
use crate::units::{Farad, Ohm};

/// The rppd's capacitance parameters from the kit's resistors_mod.lib.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct RppdCapacitance {
    /// Length of one contact head, in µm (lhead).
    pub head_um: f64,
    /// Area capacitance, F per µm² (cax).
    pub area: f64,
    /// Perimeter capacitance, F per µm (cpx).
    pub perimeter: f64,
    /// Sheet resistance at the typical corner, by which sizing's resistances are drawn.
    pub sheet: f64,
}

impl RppdCapacitance {
    /// Reads the rppd subcircuit of `kit` under `pdk_root`.
    pub fn load(pdk_root: &Path, kit: &str, sheet: f64) -> Result<RppdCapacitance, String> {
        let path = pdk_root
            .join(kit)
            .join("libs.tech/ngspice/models/resistors_mod.lib");
        let text = std::fs::read_to_string(&path)
            .map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        RppdCapacitance::parse(&text, sheet).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str, sheet: f64) -> Result<RppdCapacitance, String> {
        let body = subcircuit(text, "rppd")?;
        let capacitance = RppdCapacitance {
            head_um: parameter(body, "lhead")? * 1e6,
            area: parameter(body, "cax")?,
            perimeter: parameter(body, "cpx")?,
            sheet,
        };
        if !(capacitance.head_um >= 0.0
            && capacitance.area > 0.0
            && capacitance.perimeter >= 0.0
            && sheet > 0.0)
        {
            return Err(format!(
                "the rppd's capacitance parameters {capacitance:?} are not physical"
            ));
        }
        Ok(capacitance)
    }

    /// Capacitance at each end of an rppd of `resistance` at the typical sheet, drawn as Echpole
    /// draws Rc: a chain of an odd number of segments, whose capacitance is split evenly between
    /// the ends.
    pub fn end_capacitance(&self, resistance: Ohm) -> Result<Farad, String> {
        let chain = RppdChain::of_resistance_odd(resistance.0, RESISTOR_WIDTH, self.sheet)?;
        let unit = chain.unit();
        let (length, width) = (unit.length().um(), unit.width().um());
        let area = 0.5 * (length + self.head_um) * width;
        let perimeter = length + self.head_um + width;
        let per_segment = self.area * area + self.perimeter * perimeter;
        Ok(Farad(per_segment * chain.segments() as f64))
    }
}

/// The lines of `.subckt NAME` up to its `.ends`.
fn subcircuit<'a>(text: &'a str, name: &str) -> Result<&'a str, String> {
    let mut start = None;
    let mut offset = 0;
    for line in text.lines() {
        let words: Vec<String> = line
            .split_whitespace()
            .take(2)
            .map(str::to_lowercase)
            .collect();
        match (start, words.first().map(String::as_str)) {
            (None, Some(".subckt")) if words.get(1).map(String::as_str) == Some(name) => {
                start = Some(offset);
            }
            (Some(from), Some(".ends")) => return Ok(&text[from..offset]),
            _ => {}
        }
        offset += line.len() + 1;
    }
    Err(format!("no complete .subckt {name}"))
}

/// The number given to `name` on a `+name=value` line.
fn parameter(body: &str, name: &str) -> Result<f64, String> {
    for line in body.lines() {
        let line = line.trim_start_matches(['+', ' ', '\t']);
        let Some((key, value)) = line.split_once('=') else {
            continue;
        };
        if key.trim() != name {
            continue;
        }
        let token = value.split_whitespace().next().unwrap_or("");
        return token
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite())
            .ok_or_else(|| format!("{name} is not a number: {token}"));
    }
    Err(format!("the rppd subcircuit gives no {name}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const CARD: &str = "\
.subckt rhigh 1 2 bn
+lhead=0.5e-6
+cax=10e-18
.ends rhigh
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 ps=0.18e-6 trise=0 m=1 sw_et=0
+lhead=0.86e-6
+cax=90e-18
+cpx=25e-18
+a0=0.5*(leff+lhead)*w-(postsim>0)*w*ax*1e-6
.ends rppd
";

    #[test]
    fn the_rppd_parameters_are_read_from_its_own_subcircuit() {
        let card = RppdCapacitance::parse(CARD, 260.0).unwrap();
        assert!((card.head_um - 0.86).abs() < 1e-12);
        assert_eq!(card.area, 90e-18);
        assert_eq!(card.perimeter, 25e-18);
    }

    #[test]
    fn rc_of_26_kohm_carries_8_ff_at_each_end() {
        // eleven segments of 8.895 um by 1 um: each 0.5 (8.895 + 0.86) 1 um2 at 90 aF and
        // 10.755 um at 25 aF at each end; ngspice gave 15.57 fF from the chain to its body on
        // the kit's subcircuit, 7.79 fF for each end
        let card = RppdCapacitance::parse(CARD, 260.0).unwrap();
        let end = card.end_capacitance(Ohm(25915.0)).unwrap();
        assert!((end.0 * 1e15 - 7.79).abs() < 0.02, "{end}");
    }

    #[test]
    fn a_missing_or_garbled_parameter_is_refused() {
        assert!(RppdCapacitance::parse(&CARD.replace("+cpx=25e-18\n", ""), 260.0).is_err());
        assert!(RppdCapacitance::parse(&CARD.replace("90e-18", "9O"), 260.0).is_err());
        assert!(RppdCapacitance::parse(&CARD.replace(".ends rppd", ""), 260.0).is_err());
        assert!(RppdCapacitance::parse(CARD, 0.0).is_err());
    }
}
