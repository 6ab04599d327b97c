//! The op-amp's binding rows over the charge pump's VCTRL range, from the study
//! signoff/vcm_range.toml. Its rows repeat the locked limits and set vcm over the range at every
//! corner, and `signoff sim` leaves each point's figure in spec/values.csv under "CORNER vcm=V".
//! A point where the extracted block misses a row must stand in signoff/pending as
//! miss:vcm_range:CORNER:VCM:ROW, with VCM written as 0p9 for 0.9 V.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use serde::Deserialize;

use crate::compare::{check_family, misses_list, parse_values, Miss, Values};

/// Family of the pending rows that list the misses.
pub const MISS_FAMILY: &str = "miss:vcm_range:";

#[derive(Debug, Deserialize)]
struct Config {
    #[serde(rename = "corner")]
    corners: Vec<Named>,
    #[serde(rename = "spec")]
    rows: Vec<Row>,
}

#[derive(Debug, Deserialize)]
struct Named {
    name: String,
}

/// One row of the study, its limits and the vcm values that it is run at.
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Row {
    pub name: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    #[serde(default)]
    pub unit: String,
    pub at: At,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct At {
    pub vcm: Vec<f64>,
}

impl Row {
    pub fn holds(&self, value: f64) -> bool {
        self.min.map_or(true, |low| value >= low) && self.max.map_or(true, |high| value <= high)
    }

    /// The limit as the table gives it: "≥ 60 dB", "≤ 150 uA" or "-6 to 6 mV".
    pub fn limit(&self) -> String {
        match (self.min, self.max) {
            (Some(low), Some(high)) => format!("{low} to {high} {}", self.unit),
            (Some(low), None) => format!("≥ {low} {}", self.unit),
            (None, Some(high)) => format!("≤ {high} {}", self.unit),
            (None, None) => "none".to_string(),
        }
    }
}

/// The corners and rows of the study.
#[derive(Clone, Debug, PartialEq)]
pub struct Study {
    pub corners: Vec<String>,
    pub rows: Vec<Row>,
}

impl Study {
    pub fn parse(text: &str, origin: &str) -> Result<Study, String> {
        let config: Config = toml::from_str(text).map_err(|e| format!("{origin}: {e}"))?;
        if config.corners.is_empty() || config.rows.is_empty() {
            return Err(format!("{origin}: the study needs a corner and a row"));
        }
        for row in &config.rows {
            if row.min.is_none() && row.max.is_none() {
                return Err(format!("{origin}: row {} has no limit", row.name));
            }
            if row.at.vcm.is_empty() || row.at.vcm.iter().any(|v| !v.is_finite()) {
                return Err(format!("{origin}: row {} sets no vcm", row.name));
            }
        }
        Ok(Study {
            corners: config.corners.into_iter().map(|c| c.name).collect(),
            rows: config.rows,
        })
    }
}

/// The name of a vcm value in a pending key: 0p9 for 0.9 V.
pub fn vcm_name(vcm: f64) -> String {
    format!("{vcm}").replace('.', "p")
}

/// Splits a values.csv place, "ss_hot vcm=0.9", into its corner and vcm.
fn place(text: &str) -> Result<(String, f64), String> {
    let garbled = || format!("the place {text:?} names no corner and vcm");
    let mut words = text.split_whitespace();
    let corner = words.next().ok_or_else(garbled)?;
    let vcm = words
        .next()
        .and_then(|w| w.strip_prefix("vcm="))
        .and_then(|v| v.parse::<f64>().ok())
        .filter(|v| v.is_finite())
        .ok_or_else(garbled)?;
    if words.next().is_some() {
        return Err(garbled());
    }
    Ok((corner.to_string(), vcm))
}

/// The figures of one netlist kind by row, corner and vcm name; a point printed twice must agree.
fn by_point(values: &Values) -> Result<BTreeMap<(String, String, String), f64>, String> {
    let mut points = BTreeMap::new();
    for ((row, at), list) in values {
        let (corner, vcm) = place(at)?;
        let first = list[0];
        if list
            .iter()
            .any(|v| (v - first).abs() > 1e-3 * first.abs().max(1e-9))
        {
            return Err(format!("{row} at {at} has differing values {list:?}"));
        }
        points.insert((row.clone(), corner, vcm_name(vcm)), first);
    }
    Ok(points)
}

/// One row at one corner and vcm, extracted beside the schematic.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub corner: String,
    pub vcm: f64,
    /// Index into the study's rows.
    pub row: usize,
    pub extracted: f64,
    pub schematic: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub rows: Vec<Row>,
    pub points: Vec<Point>,
    pub misses: Vec<Miss>,
}

/// Every point of the study, in the order corner, vcm, row; a point missing from either netlist
/// kind fails. The misses are those of the extracted block.
pub fn table(study: &Study, extracted: &Values, schematic: &Values) -> Result<Table, String> {
    let extracted = by_point(extracted)?;
    let schematic = by_point(schematic)?;
    let mut vcms: Vec<f64> = study
        .rows
        .iter()
        .flat_map(|r| r.at.vcm.iter().copied())
        .collect();
    vcms.sort_by(f64::total_cmp);
    vcms.dedup();
    let mut points = Vec::new();
    let mut misses = Vec::new();
    for corner in &study.corners {
        for &vcm in &vcms {
            for (index, row) in study.rows.iter().enumerate() {
                if !row.at.vcm.contains(&vcm) {
                    continue;
                }
                let key = (row.name.clone(), corner.clone(), vcm_name(vcm));
                let figure = |figures: &BTreeMap<_, f64>, kind: &str| {
                    figures.get(&key).copied().ok_or_else(|| {
                        format!("the {kind} run gave no {} at {corner} vcm={vcm}", row.name)
                    })
                };
                let point = Point {
                    corner: corner.clone(),
                    vcm,
                    row: index,
                    extracted: figure(&extracted, "extracted")?,
                    schematic: figure(&schematic, "schematic")?,
                };
                if !row.holds(point.extracted) {
                    misses.push(Miss {
                        key: format!("{MISS_FAMILY}{corner}:{}:{}", vcm_name(vcm), row.name),
                        text: format!(
                            "{:.2} {} after extraction, {:.2} {} on the schematic, limit {}",
                            point.extracted,
                            row.unit,
                            point.schematic,
                            row.unit,
                            row.limit()
                        ),
                    });
                }
                points.push(point);
            }
        }
    }
    Ok(Table {
        rows: study.rows.clone(),
        points,
        misses,
    })
}

const HEADER: &str = "generated by echpole vcm-range (make vcm-range) from signoff/vcm_range.toml and the spec/values.csv of `signoff sim signoff/vcm_range.toml ac dc wake`, extracted and with --schematic; do not edit";

pub fn markdown(table: &Table) -> String {
    let mut text = format!("<!-- {HEADER} -->\n# VCTRL range, every point\n\n");
    let _ = writeln!(
        text,
        "Each binding row of the ac, dc and wake benches at every corner of the specification with vcm set over the charge pump's VCTRL range, on the netlist extracted from build/gds/opamp.gds with RC parasitics and on the schematic. The locked rows judge vcm = 0.6 V alone. A point where the extracted block misses a row stands in signoff/pending as {MISS_FAMILY}CORNER:VCM:ROW.\n"
    );
    let _ = writeln!(
        text,
        "| corner | vcm (V) | row | limit | extracted | holds | schematic | holds |"
    );
    let _ = writeln!(text, "| --- | --- | --- | --- | --- | --- | --- | --- |");
    let verdict = |holds: bool| if holds { "yes" } else { "**no**" };
    for point in &table.points {
        let row = &table.rows[point.row];
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.2} | {} | {:.2} | {} |",
            point.corner,
            point.vcm,
            row.name,
            row.limit(),
            point.extracted,
            verdict(row.holds(point.extracted)),
            point.schematic,
            verdict(row.holds(point.schematic))
        );
    }
    let _ = writeln!(text, "\n## Misses\n");
    text.push_str(&misses_list(
        &table.misses,
        "None: every row holds at every point after extraction.",
    ));
    text
}

/// Reads the study and the values.csv of both runs in `runs` (extracted/ and schematic/, as make
/// vcm-range leaves them), writes the table to `out`, and fails when a miss and the pending list
/// disagree.
pub fn run_cli(config: &Path, runs: &Path, pending: &Path, out: &Path) -> Result<(), String> {
    let read = crate::files::read;
    let study = Study::parse(&read(config)?, &config.display().to_string())?;
    let values = |kind: &str, netlist: &str| {
        let path = runs.join(kind).join("values.csv");
        parse_values(&read(&path)?, netlist).map_err(|e| format!("{}: {e}", path.display()))
    };
    let table = table(
        &study,
        &values("extracted", "layout")?,
        &values("schematic", "schematic")?,
    )?;
    crate::files::write(out, &markdown(&table))?;
    for miss in &table.misses {
        println!("vcm-range: {} {}", miss.key, miss.text);
    }
    check_family(&table.misses, &read(pending)?, MISS_FAMILY)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A study of two corners and two rows, at 0.3 and 0.9 V.
    fn study_text() -> String {
        let mut text = "kind = \"analog\"\nkit = \"ihp-sg13g2\"\n".to_string();
        for corner in ["tt", "ss_hot"] {
            let _ = writeln!(text, "\n[[corner]]\nname = \"{corner}\"");
        }
        for (row, limit, unit) in [
            ("dc_gain", "min = 60", "dB"),
            ("supply_current", "max = 150", "uA"),
        ] {
            let _ = writeln!(
                text,
                "\n[[spec]]\nname = \"{row}\"\n{limit}\nunit = \"{unit}\"\nat = {{vcm = [0.3, 0.9]}}"
            );
        }
        text
    }

    fn study() -> Study {
        Study::parse(&study_text(), "study").unwrap()
    }

    /// values.csv of one netlist kind, every point holding but the ones given.
    fn values(netlist: &str, changed: &[(&str, &str, f64)]) -> String {
        let mut text = "row,where,value,unit,netlist\n".to_string();
        for corner in ["tt", "ss_hot"] {
            for vcm in ["0.3", "0.9"] {
                let place = format!("{corner} vcm={vcm}");
                for (row, value, unit) in [("dc_gain", 64.0, "dB"), ("supply_current", 50.0, "uA")]
                {
                    let value = changed
                        .iter()
                        .find(|(r, p, _)| *r == row && *p == place)
                        .map_or(value, |(_, _, v)| *v);
                    let _ = writeln!(text, "{row},{place},{value},{unit},{netlist}");
                }
            }
        }
        text
    }

    fn run(extracted: &str, schematic: &str) -> Result<Table, String> {
        table(
            &study(),
            &parse_values(extracted, "layout")?,
            &parse_values(schematic, "schematic")?,
        )
    }

    #[test]
    fn the_committed_study_is_read() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../signoff/vcm_range.toml");
        let study = Study::parse(&std::fs::read_to_string(path).unwrap(), "committed").unwrap();
        assert_eq!(
            study.corners,
            ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
        );
        assert!(study.rows.iter().all(|r| r.at.vcm == [0.3, 0.6, 0.9]));
        assert!(study.rows.iter().any(|r| r.name == "dc_gain"));
    }

    #[test]
    fn points_just_inside_each_limit_hold_and_just_past_it_miss() {
        let schematic = values("schematic", &[]);
        let inside = values(
            "layout",
            &[
                ("dc_gain", "ss_hot vcm=0.9", 60.0),
                ("supply_current", "tt vcm=0.3", 150.0),
            ],
        );
        let t = run(&inside, &schematic).unwrap();
        assert!(t.misses.is_empty(), "{:?}", t.misses);
        assert_eq!(t.points.len(), 8);

        let past = values(
            "layout",
            &[
                ("dc_gain", "ss_hot vcm=0.9", 59.99),
                ("supply_current", "tt vcm=0.3", 150.01),
            ],
        );
        let t = run(&past, &schematic).unwrap();
        let keys: Vec<&str> = t.misses.iter().map(|m| m.key.as_str()).collect();
        assert_eq!(
            keys,
            [
                "miss:vcm_range:tt:0p3:supply_current",
                "miss:vcm_range:ss_hot:0p9:dc_gain"
            ]
        );
        assert!(
            t.misses[1].text.contains("59.99 dB"),
            "{}",
            t.misses[1].text
        );
        let text = markdown(&t);
        assert!(
            text.contains("| ss_hot | 0.9 | dc_gain | ≥ 60 dB | 59.99 | **no** | 64.00 | yes |")
        );
    }

    #[test]
    fn a_missing_or_garbled_input_fails() {
        let good = values("layout", &[]);
        let schematic = values("schematic", &[]);
        let without = |text: &str, place: &str| {
            text.lines()
                .filter(|l| !l.contains(place))
                .collect::<Vec<_>>()
                .join("\n")
        };
        // a point missing from either run
        assert!(run(&without(&good, "ss_hot vcm=0.9"), &schematic).is_err());
        assert!(run(&good, &without(&schematic, "tt vcm=0.3")).is_err());
        // the other netlist kind only, a place without vcm, a garbled vcm or figure
        assert!(run(&schematic, &schematic).is_err());
        assert!(run(&good.replace("tt vcm=0.3", "tt"), &schematic).is_err());
        assert!(run(&good.replace("tt vcm=0.3", "tt vcm=low"), &schematic).is_err());
        assert!(run(&good.replacen(",64,", ",six,", 1), &schematic).is_err());
        assert!(run("", &schematic).is_err());
        // a study row without a limit or without vcm, or garbled
        let text = study_text();
        assert!(Study::parse(&text.replace("min = 60\n", ""), "no limit").is_err());
        assert!(Study::parse(
            &text.replace("at = {vcm = [0.3, 0.9]}", "at = {vcm = []}"),
            "no vcm"
        )
        .is_err());
        assert!(Study::parse(&text.replace("max = 150", "max = \"x\""), "garbled").is_err());
    }

    #[test]
    fn the_pending_list_must_hold_exactly_the_misses() {
        let past = values("layout", &[("dc_gain", "ss_hot vcm=0.9", 57.2)]);
        let t = run(&past, &values("schematic", &[])).unwrap();
        let listed = "miss:vcm_range:ss_hot:0p9:dc_gain   57.20 dB\n";
        assert!(check_family(&t.misses, listed, MISS_FAMILY).is_ok());
        assert!(check_family(&t.misses, "", MISS_FAMILY).is_err());
        let held = run(&values("layout", &[]), &values("schematic", &[])).unwrap();
        assert!(check_family(&held.misses, listed, MISS_FAMILY).is_err());
        assert_eq!(vcm_name(0.3), "0p3");
    }
}
