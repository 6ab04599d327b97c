//! What a sign-off run leaves for the datasheet: report.json, spec/table.md, the benches' data
//! files in their run folders, and the pending list beside them.

use std::collections::BTreeMap;
use std::path::Path;

/// The parts of report.json that the datasheet reads.
#[derive(Clone, Debug, PartialEq)]
pub struct Report {
    /// PASS, OPEN or FAIL.
    pub verdict: String,
    /// The spec check's own status.
    pub spec_status: String,
    /// Every figure of the run by name, such as opamp.area_um2.
    pub figures: BTreeMap<String, f64>,
}

pub fn parse_report(text: &str) -> Result<Report, String> {
    let json: serde_json::Value =
        serde_json::from_str(text).map_err(|e| format!("report.json: {e}"))?;
    let verdict = json
        .get("verdict")
        .and_then(|v| v.as_str())
        .ok_or("report.json gives no verdict")?
        .to_string();
    let spec_status = json
        .get("checks")
        .and_then(|c| c.get("spec"))
        .and_then(|s| s.get("status"))
        .and_then(|s| s.as_str())
        .ok_or("report.json has no spec check, so the run judged no row")?
        .to_string();
    let figures = json
        .get("figures")
        .and_then(|f| f.as_object())
        .map(|map| {
            map.iter()
                .filter_map(|(k, v)| v.as_f64().map(|v| (k.clone(), v)))
                .collect()
        })
        .unwrap_or_default();
    Ok(Report {
        verdict,
        spec_status,
        figures,
    })
}

/// The cells of one line of a Markdown table.
pub fn table_cells(line: &str) -> Vec<String> {
    line.trim()
        .trim_matches('|')
        .split('|')
        .map(|c| c.trim().to_string())
        .collect()
}

/// The Row and Status columns of spec/table.md, line by line. signoff names a row by its
/// `about` where it has one.
pub fn parse_table(text: &str) -> Result<Vec<(String, String)>, String> {
    let cells = table_cells;
    let mut lines = text.lines().filter(|l| l.trim_start().starts_with('|'));
    let header = cells(lines.next().ok_or("table.md holds no table")?);
    let column = |name: &str| {
        header
            .iter()
            .position(|h| h == name)
            .ok_or_else(|| format!("table.md has no column {name}"))
    };
    let (row, status) = (column("Row")?, column("Status")?);
    let mut table = Vec::new();
    for line in lines {
        let fields = cells(line);
        if fields
            .iter()
            .all(|f| f.chars().all(|c| c == '-' || c == ':'))
        {
            continue;
        }
        if fields.len() != header.len() {
            return Err(format!(
                "a table.md line has {} cells: {line}",
                fields.len()
            ));
        }
        table.push((fields[row].clone(), fields[status].clone()));
    }
    Ok(table)
}

/// The keys of signoff/pending, one a line before its reason.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Pending {
    pub keys: Vec<String>,
}

impl Pending {
    pub fn parse(text: &str) -> Pending {
        Pending {
            keys: text
                .lines()
                .filter(|l| !l.trim_start().starts_with('#'))
                .filter_map(|l| l.split_whitespace().next())
                .map(str::to_string)
                .collect(),
        }
    }

    /// The listed key that covers `key`, if any.
    pub fn listing(&self, key: &str) -> Option<&str> {
        self.keys
            .iter()
            .find(|pattern| covers(pattern, key))
            .map(String::as_str)
    }
}

/// Whether a pending key covers `key`: equal to it, a match where `*` stands for any text, or a
/// key of fewer parts that covers its items (opamp:spec covers opamp:spec:dc_gain).
pub fn covers(pattern: &str, key: &str) -> bool {
    glob(pattern, key) || glob(&format!("{pattern}:*"), key)
}

fn glob(pattern: &str, text: &str) -> bool {
    match pattern.split_once('*') {
        None => pattern == text,
        Some((head, tail)) => {
            let Some(rest) = text.strip_prefix(head) else {
                return false;
            };
            (0..=rest.len())
                .filter(|&k| rest.is_char_boundary(k))
                .any(|k| glob(tail, &rest[k..]))
        }
    }
}

/// A table that ngspice's wrdata wrote with wr_singlescale and wr_vecnames: a line of names,
/// then a line of numbers for each point.
#[derive(Clone, Debug, PartialEq)]
pub struct Data {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Data {
    pub fn parse(text: &str, origin: &str) -> Result<Data, String> {
        let mut lines = text.lines().filter(|l| !l.trim().is_empty());
        let names: Vec<String> = lines
            .next()
            .ok_or_else(|| format!("{origin} is empty"))?
            .split_whitespace()
            .map(str::to_string)
            .collect();
        let mut rows = Vec::new();
        for (k, line) in lines.enumerate() {
            let row: Vec<f64> = line
                .split_whitespace()
                .map(|word| word.parse::<f64>().ok().filter(|v| v.is_finite()))
                .collect::<Option<_>>()
                .ok_or_else(|| format!("{origin}: line {} holds a non-number: {line}", k + 2))?;
            if row.len() != names.len() {
                return Err(format!(
                    "{origin}: line {} holds {} numbers for {} names",
                    k + 2,
                    row.len(),
                    names.len()
                ));
            }
            rows.push(row);
        }
        if rows.is_empty() {
            return Err(format!("{origin} holds no point"));
        }
        Ok(Data { names, rows })
    }

    /// A file that the run did not leave is None; one that it left garbled fails.
    pub fn read(path: &Path) -> Result<Option<Data>, String> {
        if !path.exists() {
            return Ok(None);
        }
        Data::parse(&crate::files::read(path)?, &path.display().to_string()).map(Some)
    }

    pub fn column(&self, name: &str) -> Result<Vec<f64>, String> {
        let k = self.names.iter().position(|n| n == name).ok_or_else(|| {
            format!(
                "the data have no column {name}, only {}",
                self.names.join(", ")
            )
        })?;
        Ok(self.rows.iter().map(|row| row[k]).collect())
    }

    /// Two columns as points.
    pub fn points(&self, x: &str, y: &str) -> Result<Vec<(f64, f64)>, String> {
        Ok(self.column(x)?.into_iter().zip(self.column(y)?).collect())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_pending_key_covers_its_items_and_wildcards() {
        let pending = Pending::parse(
            "chargepump:*      not built\nopamp:spec:model_*   not yet\n# a comment\nunmet:opamp:psrr_1mhz  26.8 dB\n",
        );
        assert_eq!(
            pending.listing("chargepump:spec:buffer_dc_gain"),
            Some("chargepump:*")
        );
        assert_eq!(
            pending.listing("opamp:spec:model_ugf_ratio"),
            Some("opamp:spec:model_*")
        );
        assert_eq!(pending.listing("opamp:spec:dc_gain"), None);
        assert_eq!(
            pending.listing("unmet:opamp:psrr_1mhz"),
            Some("unmet:opamp:psrr_1mhz")
        );
        assert!(covers("opamp:spec", "opamp:spec:dc_gain"));
        assert!(!covers("opamp:spec:dc", "opamp:spec:dc_gain"));
    }

    #[test]
    fn a_report_without_its_spec_check_fails() {
        let report = parse_report(
            r#"{"verdict": "OPEN", "figures": {"opamp.area_um2": 15310.5}, "checks": {"spec": {"status": "pass"}}}"#,
        )
        .unwrap();
        assert_eq!(report.verdict, "OPEN");
        assert_eq!(report.figures["opamp.area_um2"], 15310.5);
        let error = parse_report(r#"{"verdict": "OPEN", "checks": {"drc": {"status": "pass"}}}"#)
            .unwrap_err();
        assert!(error.contains("no spec check"), "{error}");
        assert!(parse_report("{\"checks\": {\"spec\": {\"status\": \"pass\"}}}").is_err());
        assert!(parse_report("not json").is_err());
    }

    #[test]
    fn the_table_gives_each_row_its_status() {
        let table = parse_table(
            "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| dc_gain | at least 60 | 61.4 | dB | ss_hot | 61.4 | 65.2 | met |\n",
        )
        .unwrap();
        assert_eq!(table, vec![("dc_gain".to_string(), "met".to_string())]);
        assert!(parse_table("| Row | Limit |\n| dc_gain | 60 |\n").is_err());
        assert!(parse_table("").is_err());
    }

    #[test]
    fn a_data_file_is_read_by_its_names_and_a_garbled_one_fails() {
        let data = Data::parse(
            " frequency  loop_db  loop_deg\n 1.0e+00  6.3e+01 -3.4e-03\n 1.0e+01  6.2e+01 -3.4e-02\n",
            "loop_gain.data",
        )
        .unwrap();
        assert_eq!(data.column("loop_db").unwrap(), vec![63.0, 62.0]);
        assert_eq!(
            data.points("frequency", "loop_deg").unwrap()[1],
            (10.0, -0.034)
        );
        assert!(data.column("loop_mag").is_err());
        assert!(Data::parse(" f g\n 1.0 2.0\n 1.0\n", "short").is_err());
        assert!(Data::parse(" f g\n 1.0 nan\n", "nan").is_err());
        assert!(Data::parse(" f g\n", "empty").is_err());
        assert_eq!(Data::read(Path::new("no/such/file.data")).unwrap(), None);
    }
}
