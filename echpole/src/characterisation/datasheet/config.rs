//! A sign-off configuration as the datasheet reads it: its name, corners, benches and rows, with
//! every included file added in.

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

use crate::spec::Corner;

/// Deepest chain of includes that is followed.
const MOST_INCLUDES: usize = 8;

/// One row of the specification, with the keys that set where and how it is judged.
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct SpecRow {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    #[serde(default)]
    pub unit: Option<String>,
    #[serde(default)]
    pub about: Option<String>,
    #[serde(default)]
    pub stretch: bool,
    #[serde(default)]
    pub corners: Option<Vec<String>>,
    #[serde(default)]
    pub reason: Option<String>,
    #[serde(default)]
    pub samples: Option<usize>,
    #[serde(default)]
    pub statistic: Option<String>,
    #[serde(default)]
    pub at: BTreeMap<String, toml::Value>,
    #[serde(default)]
    pub cell: Option<String>,
}

/// A corner with the values of a row's `at` keys, as values.csv names it ("tt vcm=0.3") and as
/// the run folder of a bench is named ("tt_vcm_0.3").
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Place {
    pub corner: String,
    pub point: Vec<(String, String)>,
}

impl Place {
    pub fn label(&self) -> String {
        let mut text = self.corner.clone();
        for (key, value) in &self.point {
            text.push_str(&format!(" {key}={value}"));
        }
        text
    }

    pub fn folder(&self) -> String {
        self.label().replace([' ', '='], "_")
    }
}

impl SpecRow {
    /// The bench or cell before the figure's dot.
    pub fn source(&self) -> &str {
        self.figure
            .split_once('.')
            .map_or(self.figure.as_str(), |(s, _)| s)
    }

    pub fn unit(&self) -> &str {
        self.unit.as_deref().unwrap_or("")
    }

    /// A Monte Carlo row, judged over mismatch samples.
    pub fn sampled(&self) -> bool {
        self.samples.is_some()
    }

    /// Every combination of the `at` values, in the keys' order; one empty point without `at`.
    pub fn points(&self) -> Vec<Vec<(String, String)>> {
        let mut points = vec![Vec::new()];
        for (key, value) in &self.at {
            let values: Vec<String> = match value {
                toml::Value::Array(list) => list.iter().map(at_value).collect(),
                single => vec![at_value(single)],
            };
            points = points
                .iter()
                .flat_map(|point| {
                    values.iter().map(move |v| {
                        let mut next = point.clone();
                        next.push((key.clone(), v.clone()));
                        next
                    })
                })
                .collect();
        }
        points
    }

    /// Whether the row is judged at `corner`: every corner unless it names its own, and only
    /// the typical ones for mismatch samples.
    pub fn judged_at(&self, corner: &Corner) -> bool {
        let named = self
            .corners
            .as_ref()
            .is_none_or(|list| list.contains(&corner.name));
        named && (!self.sampled() || corner.process == "tt")
    }

    /// The limit in words, as signoff's table gives it.
    pub fn limit(&self) -> String {
        match (self.min, self.max) {
            (Some(min), Some(max)) => format!("at least {min}, at most {max}"),
            (Some(min), None) => format!("at least {min}"),
            (None, Some(max)) => format!("at most {max}"),
            (None, None) => "none".to_string(),
        }
    }

    /// How far `value` lies inside the limits, negative outside; None for a row without one.
    pub fn margin(&self, value: f64) -> Option<f64> {
        let above = self.min.map(|min| value - min);
        let below = self.max.map(|max| max - value);
        match (above, below) {
            (Some(a), Some(b)) => Some(a.min(b)),
            (a, b) => a.or(b),
        }
    }
}

fn at_value(value: &toml::Value) -> String {
    match value {
        toml::Value::String(text) => text.clone(),
        other => other.to_string(),
    }
}

/// A bench of the configuration: a deck, or a command of the project's own.
#[derive(Clone, Debug, Deserialize, PartialEq)]
pub struct Bench {
    pub name: String,
    pub deck: Option<String>,
    pub command: Option<String>,
}

impl Bench {
    /// What runs the bench, for the datasheet's words.
    pub fn source(&self) -> &str {
        self.deck
            .as_deref()
            .or(self.command.as_deref())
            .unwrap_or(&self.name)
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(untagged)]
enum Includes {
    One(String),
    Many(Vec<String>),
}

/// The keys of one file that the datasheet reads; the others are signoff's alone.
#[derive(Clone, Debug, Deserialize)]
struct File {
    include: Option<Includes>,
    name: Option<String>,
    #[serde(default)]
    vars: BTreeMap<String, toml::Value>,
    #[serde(default, rename = "corner")]
    corners: Vec<Corner>,
    #[serde(default, rename = "spec")]
    rows: Vec<SpecRow>,
    #[serde(default, rename = "bench")]
    benches: Vec<Bench>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Configuration {
    /// The run folder's and the datasheet's name.
    pub name: String,
    /// The path that was given, for the datasheet's words.
    pub path: String,
    pub corners: Vec<Corner>,
    pub rows: Vec<SpecRow>,
    pub benches: Vec<Bench>,
}

impl Configuration {
    /// Reads `path` and the files it includes, whose paths are taken from `root`.
    pub fn load(root: &Path, path: &Path) -> Result<Configuration, String> {
        let mut merged = Vec::new();
        gather(root, path, 0, &mut merged)?;
        let origin = merged[0].1.clone();
        let mut vars = BTreeMap::new();
        let mut name = None;
        let (mut corners, mut rows, mut benches) = (Vec::new(), Vec::new(), Vec::new());
        for (file, origin) in &merged {
            for (key, value) in &file.vars {
                vars.insert(key.clone(), at_value(value));
            }
            if let Some(own) = &file.name {
                if name.replace(own.clone()).is_some() {
                    return Err(format!("{origin} names the configuration a second time"));
                }
            }
            corners.extend(file.corners.iter().cloned());
            rows.extend(file.rows.iter().cloned());
            benches.extend(file.benches.iter().cloned());
        }
        let name = match name {
            Some(text) => substitute(&text, &vars)?,
            None => path
                .file_stem()
                .and_then(|s| s.to_str())
                .map(str::to_string)
                .ok_or_else(|| format!("{} names no configuration", path.display()))?,
        };
        if corners.is_empty() || rows.is_empty() {
            return Err(format!(
                "{} and its includes give {} corners and {} rows",
                origin,
                corners.len(),
                rows.len()
            ));
        }
        Ok(Configuration {
            name,
            path: path.display().to_string(),
            corners,
            rows,
            benches,
        })
    }

    pub fn bench(&self, name: &str) -> Option<&Bench> {
        self.benches.iter().find(|b| b.name == name)
    }

    /// Whether `row` is a bench's, rather than a figure of the layout such as CELL.area_um2.
    pub fn of_bench(&self, row: &SpecRow) -> bool {
        self.benches.iter().any(|b| b.name == row.source())
    }

    /// Where `row` is judged: each corner that judges it, with each point of its `at` values.
    pub fn places(&self, row: &SpecRow) -> Vec<Place> {
        let mut places = Vec::new();
        for corner in self.corners.iter().filter(|c| row.judged_at(c)) {
            for point in row.points() {
                places.push(Place {
                    corner: corner.name.clone(),
                    point,
                });
            }
        }
        places
    }

    /// Every place that the rows of `bench` run at, each once, in the order of the corners.
    pub fn bench_places(&self, bench: &str) -> Vec<Place> {
        let mut places: Vec<Place> = Vec::new();
        for row in self
            .rows
            .iter()
            .filter(|r| r.source() == bench && !r.sampled())
        {
            for place in self.places(row) {
                if !places.contains(&place) {
                    places.push(place);
                }
            }
        }
        let order = |p: &Place| self.corners.iter().position(|c| c.name == p.corner);
        places.sort_by_key(|p| (order(p), p.point.clone()));
        places
    }

    /// The cell that the rows hold.
    pub fn cell(&self) -> Result<&str, String> {
        self.rows
            .iter()
            .find_map(|r| r.cell.as_deref())
            .ok_or_else(|| format!("no row of {} names its cell", self.name))
    }
}

fn gather(
    root: &Path,
    path: &Path,
    depth: usize,
    merged: &mut Vec<(File, String)>,
) -> Result<(), String> {
    if depth > MOST_INCLUDES {
        return Err(format!(
            "{} lies {depth} includes deep; is there a loop?",
            path.display()
        ));
    }
    let text = crate::files::read(path)?;
    let file: File = toml::from_str(&text).map_err(|e| format!("{}: {e}", path.display()))?;
    let includes = match &file.include {
        None => Vec::new(),
        Some(Includes::One(one)) => vec![one.clone()],
        Some(Includes::Many(many)) => many.clone(),
    };
    merged.push((file, path.display().to_string()));
    for include in includes {
        gather(root, &root.join(include), depth + 1, merged)?;
    }
    Ok(())
}

/// `$NAME` replaced by the value of its var.
fn substitute(text: &str, vars: &BTreeMap<String, String>) -> Result<String, String> {
    let mut out = String::new();
    let mut rest = text;
    while let Some(k) = rest.find('$') {
        out.push_str(&rest[..k]);
        let after = &rest[k + 1..];
        let end = after
            .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
            .unwrap_or(after.len());
        let key = &after[..end];
        let value = vars
            .get(key)
            .ok_or_else(|| format!("the name {text} uses ${key}, which [vars] does not give"))?;
        out.push_str(value);
        rest = &after[end..];
    }
    out.push_str(rest);
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(text: &str) -> SpecRow {
        toml::from_str(text).unwrap()
    }

    #[test]
    fn points_and_places_follow_at_and_corners() {
        let vcm = row("name = \"gain\"\nfigure = \"ac.gain_db\"\nmin = 60\nat = {vcm = [0.3, 0.9], cload = \"1p\"}\n");
        let points = vcm.points();
        assert_eq!(points.len(), 2);
        let place = Place {
            corner: "tt".to_string(),
            point: points[1].clone(),
        };
        assert_eq!(place.label(), "tt cload=1p vcm=0.9");
        assert_eq!(place.folder(), "tt_cload_1p_vcm_0.9");
        let plain = row("name = \"gain\"\nfigure = \"ac.gain_db\"\n");
        assert_eq!(plain.points(), vec![Vec::new()]);
        assert_eq!(plain.limit(), "none");
        assert_eq!(plain.margin(3.0), None);
    }

    #[test]
    fn a_margin_is_taken_from_the_nearer_limit() {
        let both = row("name = \"o\"\nfigure = \"dc.vos_mv\"\nmin = -6\nmax = 6\n");
        assert_eq!(both.margin(2.0), Some(4.0));
        assert_eq!(both.margin(-5.0), Some(1.0));
        assert_eq!(both.margin(7.0), Some(-1.0));
        assert_eq!(both.limit(), "at least -6, at most 6");
    }

    #[test]
    fn a_name_takes_its_vars_and_a_missing_var_fails() {
        let vars: BTreeMap<String, String> = [("variant".to_string(), "dense".to_string())].into();
        assert_eq!(substitute("uart-$variant", &vars).unwrap(), "uart-dense");
        assert!(substitute("uart-$other", &vars).is_err());
    }
}
