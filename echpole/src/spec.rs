//! The specification as the locked limits file gives it: corners and rows.

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::units::{Farad, Volt};

/// One corner of the specification.
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Corner {
    pub name: String,
    /// Process corner of the MOS devices: tt, ss or ff.
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    #[serde(default)]
    pub params: BTreeMap<String, f64>,
}

impl Corner {
    pub fn param(&self, name: &str) -> Result<f64, String> {
        self.params
            .get(name)
            .copied()
            .ok_or_else(|| format!("corner {} has no parameter {name}", self.name))
    }

    pub fn cload(&self) -> Result<Farad, String> {
        self.param("cload").map(Farad)
    }

    pub fn vcm(&self) -> Result<Volt, String> {
        self.param("vcm").map(Volt)
    }

    /// Section of the kit's cornerMOSlv.lib for this corner.
    pub fn mos_lib_section(&self) -> Result<&'static str, String> {
        match self.process.as_str() {
            "tt" => Ok("mos_tt"),
            "ss" => Ok("mos_ss"),
            "ff" => Ok("mos_ff"),
            "sf" => Ok("mos_sf"),
            "fs" => Ok("mos_fs"),
            other => Err(format!("corner {}: unknown process {other}", self.name)),
        }
    }
}

/// One row of the specification.
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    #[serde(default)]
    pub stretch: bool,
    #[serde(default)]
    pub unit: Option<String>,
    #[serde(default)]
    pub corners: Option<Vec<String>>,
    /// The cell whose bench the row judges.
    #[serde(default)]
    pub cell: Option<String>,
    /// Bench parameters at which the row holds, each one value or a list.
    #[serde(default)]
    pub at: BTreeMap<String, toml::Value>,
}

impl Row {
    pub fn binding(&self) -> bool {
        !self.stretch
    }

    /// The values of bench parameter `name` at which the row holds, none where it names none; a
    /// value that is not a number is an error.
    pub fn at_values(&self, name: &str) -> Result<Vec<f64>, String> {
        let number = |value: &toml::Value| match value {
            toml::Value::Float(x) if x.is_finite() => Ok(*x),
            toml::Value::Integer(n) => Ok(*n as f64),
            other => Err(format!(
                "row {}: {name} = {other} in its at is not a number",
                self.name
            )),
        };
        match self.at.get(name) {
            None => Ok(Vec::new()),
            Some(toml::Value::Array(list)) if !list.is_empty() => list.iter().map(number).collect(),
            Some(toml::Value::Array(_)) => Err(format!("row {}: {name} in its at is empty", self.name)),
            Some(value) => Ok(vec![number(value)?]),
        }
    }
}

/// The parts of a limits file that Echpole reads.
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Limits {
    pub kind: String,
    pub kit: String,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    #[serde(rename = "spec")]
    pub rows: Vec<Row>,
}

impl Limits {
    pub fn parse(text: &str, origin: &str) -> Result<Limits, String> {
        let limits: Limits = toml::from_str(text).map_err(|e| format!("{origin}: {e}"))?;
        if limits.corners.is_empty() {
            return Err(format!("{origin}: no [[corner]] is given"));
        }
        for corner in &limits.corners {
            corner.mos_lib_section()?;
        }
        Ok(limits)
    }

    pub fn load(path: &Path) -> Result<Limits, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        Limits::parse(&text, &path.display().to_string())
    }

    pub fn row(&self, name: &str) -> Result<&Row, String> {
        self.rows
            .iter()
            .find(|row| row.name == name)
            .ok_or_else(|| format!("the specification has no row {name}"))
    }

    /// The lower limit of a row, which must have one.
    pub fn min_of(&self, name: &str) -> Result<f64, String> {
        self.row(name)?
            .min
            .ok_or_else(|| format!("row {name} has no min"))
    }

    /// The upper limit of a row, which must have one.
    pub fn max_of(&self, name: &str) -> Result<f64, String> {
        self.row(name)?
            .max
            .ok_or_else(|| format!("row {name} has no max"))
    }

    pub fn corner(&self, name: &str) -> Result<&Corner, String> {
        self.corners
            .iter()
            .find(|corner| corner.name == name)
            .ok_or_else(|| format!("the specification has no corner {name}"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = r#"
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {cload = 1e-12, vcm = 0.6}

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = 60
unit = "dB"
cell = "opamp"
"#;

    #[test]
    fn corners_and_rows_are_read() {
        let limits = Limits::parse(SAMPLE, "sample").unwrap();
        let tt = limits.corner("tt").unwrap();
        assert_eq!(tt.mos_lib_section().unwrap(), "mos_tt");
        assert_eq!(tt.cload().unwrap(), Farad(1e-12));
        assert_eq!(limits.min_of("dc_gain").unwrap(), 60.0);
        assert!(limits.max_of("dc_gain").is_err());
        assert!(limits.row("dc_gain").unwrap().binding());
    }

    #[test]
    fn a_garbled_or_empty_file_is_refused() {
        assert!(Limits::parse("kind = \"analog\"\nkit = 3\n", "garbled").is_err());
        assert!(Limits::parse(
            "kind = \"analog\"\nkit = \"ihp-sg13g2\"\ncorner = []\nspec = []\n",
            "empty"
        )
        .is_err());
        let unknown = SAMPLE.replace("process = \"tt\"", "process = \"xx\"");
        assert!(Limits::parse(&unknown, "unknown").is_err());
    }

    #[test]
    fn the_values_of_a_rows_at_are_read_and_a_garbled_one_is_refused() {
        let text = SAMPLE.replace("cell = \"opamp\"", "cell = \"opamp\"\nat = {vctrl = [0.3, 0.6, 0.9], vdd = 1}");
        let limits = Limits::parse(&text, "at").unwrap();
        let row = limits.row("dc_gain").unwrap();
        assert_eq!(row.at_values("vctrl").unwrap(), vec![0.3, 0.6, 0.9]);
        assert_eq!(row.at_values("vdd").unwrap(), vec![1.0]);
        assert!(row.at_values("cload").unwrap().is_empty());
        assert_eq!(row.cell.as_deref(), Some("opamp"));
        for garbled in ["at = {vctrl = \"low\"}", "at = {vctrl = [0.3, \"x\"]}", "at = {vctrl = []}"] {
            let text = SAMPLE.replace("cell = \"opamp\"", &format!("cell = \"opamp\"\n{garbled}"));
            let limits = Limits::parse(&text, "garbled").unwrap();
            assert!(limits.row("dc_gain").unwrap().at_values("vctrl").is_err(), "{garbled}");
        }
    }

    #[test]
    fn a_missing_file_is_refused() {
        assert!(Limits::load(Path::new("tests/cases/no_such_limits.toml")).is_err());
    }

    #[test]
    fn the_locked_op_amp_limits_are_read() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../signoff/opamp.limits.toml");
        let limits = Limits::load(&path).unwrap();
        assert_eq!(limits.corners.len(), 5);
        assert_eq!(limits.kit, "ihp-sg13g2");
        assert_eq!(limits.max_of("supply_current").unwrap(), 150.0);
    }
}
