//! The sizing's predictions set beside the sign-off benches at every corner. Sizing writes its
//! per-corner figures to opamp_corners.csv, with the layout's wiring in its model, and a sign-off
//! run leaves the figures of its benches on the extracted block in spec/values.csv and each run's
//! log. A corner where the model and the bench differ by more
//! than MAX_UGF_ERROR, MAX_PM_ERROR_DEG or MAX_GAIN_ERROR_DB is a miss, and every miss must stand
//! in signoff/pending as miss:model_bench:CORNER:FIGURE.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use crate::sizing::report::CORNERS_HEADER;

/// Largest difference of the UGF, relative to the bench's.
pub const MAX_UGF_ERROR: f64 = 0.10;
pub const MAX_PM_ERROR_DEG: f64 = 5.0;
pub const MAX_GAIN_ERROR_DB: f64 = 2.0;
/// Family of the pending rows that list the misses.
pub const MISS_FAMILY: &str = "miss:model_bench:";

/// The sizing's figures at one corner, as `echpole size` writes them.
pub use crate::sizing::report::CornerLine as Prediction;

/// Reads opamp_corners.csv.
pub fn parse_predictions(text: &str) -> Result<Vec<Prediction>, String> {
    let mut lines = text
        .lines()
        .filter(|l| !l.trim().is_empty() && !l.starts_with('#'));
    let header: Vec<&str> = lines
        .next()
        .ok_or("the predictions are empty")?
        .split(',')
        .map(str::trim)
        .collect();
    let columns: Vec<&str> = CORNERS_HEADER.split(',').collect();
    if header != columns {
        return Err(format!(
            "the predictions' columns are {}, not {CORNERS_HEADER}",
            header.join(",")
        ));
    }
    let mut list = Vec::new();
    for line in lines {
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != columns.len() {
            return Err(format!(
                "a prediction line has {} fields: {line}",
                fields.len()
            ));
        }
        let number = |k: usize| -> Result<f64, String> {
            fields[k]
                .parse::<f64>()
                .ok()
                .filter(|v| v.is_finite())
                .ok_or_else(|| format!("{} is not a number: {line}", columns[k]))
        };
        list.push(Prediction {
            corner: fields[0].to_string(),
            gain_db: number(1)?,
            ugf_mhz: number(2)?,
            pm_deg: number(3)?,
            idd_ua: number(4)?,
            psrr_1mhz_db: number(5)?,
            wake_ns: number(6)?,
            noise_thermal_nv: number(7)?,
            offset_sigma_mv: if fields[8].is_empty() {
                None
            } else {
                Some(number(8)?)
            },
            noise_flicker_uv2: number(9)?,
            noise_100khz_nv: number(10)?,
        });
    }
    if list.is_empty() {
        return Err("the predictions hold no corner".to_string());
    }
    Ok(list)
}

/// The bench figures of one netlist kind from values.csv, by row and place.
pub type Values = BTreeMap<(String, String), Vec<f64>>;

/// Splits one CSV line, with double quotes around fields that hold commas.
fn split_csv(line: &str) -> Result<Vec<String>, String> {
    let mut fields = Vec::new();
    let mut field = String::new();
    let mut quoted = false;
    for c in line.chars() {
        match (c, quoted) {
            ('"', _) => quoted = !quoted,
            (',', false) => fields.push(std::mem::take(&mut field)),
            _ => field.push(c),
        }
    }
    if quoted {
        return Err(format!("an unclosed quote: {line}"));
    }
    fields.push(field);
    Ok(fields)
}

/// Reads sign-off's spec/values.csv (row, where, value, unit, netlist), keeping the lines of
/// `netlist`.
pub fn parse_values(text: &str, netlist: &str) -> Result<Values, String> {
    let mut lines = text.lines().filter(|l| !l.trim().is_empty());
    let header = lines.next().ok_or("values.csv is empty")?;
    if split_csv(header)? != ["row", "where", "value", "unit", "netlist"] {
        return Err(format!("values.csv has the columns {header}"));
    }
    let mut values = Values::new();
    for line in lines {
        let fields = split_csv(line)?;
        if fields.len() != 5 {
            return Err(format!(
                "a values.csv line has {} fields: {line}",
                fields.len()
            ));
        }
        if fields[4] != netlist {
            continue;
        }
        let value: f64 = fields[2]
            .parse()
            .ok()
            .filter(|v: &f64| v.is_finite())
            .ok_or_else(|| format!("not a number in values.csv: {line}"))?;
        values
            .entry((fields[0].clone(), fields[1].clone()))
            .or_default()
            .push(value);
    }
    if values.is_empty() {
        return Err(format!("values.csv holds no figure of the {netlist}"));
    }
    Ok(values)
}

/// The benches that `signoff sim CONFIG BENCH --schematic` runs on the schematic.
pub const BENCHES: [&str; 5] = ["ac", "dc", "wake", "psrr", "noise"];

/// The folder in which `signoff sim` leaves the runs of `bench`, beside the sign-off run's folder
/// `signoff` (build/signoff/opamp gives build/signoff/opamp.sim.BENCH).
pub fn sim_folder(signoff: &Path, bench: &str) -> Result<std::path::PathBuf, String> {
    let name = signoff
        .file_name()
        .and_then(|n| n.to_str())
        .ok_or_else(|| format!("{} names no sign-off run", signoff.display()))?;
    Ok(signoff.with_file_name(format!("{name}.sim.{bench}")))
}

/// The schematic's figures of every bench, from the values.csv that each `signoff sim ...
/// --schematic` run leaves; a bench that was not run fails.
pub fn schematic_values(signoff: &Path) -> Result<Values, String> {
    let mut values = Values::new();
    for bench in BENCHES {
        let path = sim_folder(signoff, bench)?.join("spec/values.csv");
        let text = std::fs::read_to_string(&path)
            .map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        let bench_values =
            parse_values(&text, "schematic").map_err(|e| format!("{}: {e}", path.display()))?;
        for (key, list) in bench_values {
            values.entry(key).or_default().extend(list);
        }
    }
    Ok(values)
}

/// One figure of a bench row at a corner; a row printed twice at a corner must agree.
pub fn bench_value(values: &Values, row: &str, corner: &str) -> Result<f64, String> {
    let list = values
        .get(&(row.to_string(), corner.to_string()))
        .ok_or_else(|| format!("the sign-off run gave no {row} at {corner}"))?;
    let first = list[0];
    if list
        .iter()
        .any(|v| (v - first).abs() > 1e-3 * first.abs().max(1e-9))
    {
        return Err(format!("{row} at {corner} has differing values {list:?}"));
    }
    Ok(first)
}

/// Mean and σ of a 3σ row, from the two ends of mean ± 3σ that values.csv gives.
pub fn three_sigma(values: &Values, row: &str) -> Result<(String, f64, f64), String> {
    let (place, list) = values
        .iter()
        .find(|((name, place), _)| name == row && place.contains("3sigma"))
        .ok_or_else(|| format!("the sign-off run gave no 3sigma figure of {row}"))?;
    if list.len() != 2 {
        return Err(format!("{row} has {} ends, not 2", list.len()));
    }
    let (low, high) = (list[0].min(list[1]), list[0].max(list[1]));
    Ok((place.1.clone(), (low + high) / 2.0, (high - low) / 6.0))
}

/// A figure printed as `name = number` in a run's log.
pub fn logged(log: &str, name: &str) -> Result<f64, String> {
    let figures = crate::bench::figures(log)?;
    figures
        .get(name)
        .copied()
        .ok_or_else(|| format!("the log holds no {name}"))
}

/// One figure of one corner, model beside bench.
#[derive(Clone, Debug, PartialEq)]
pub struct Pair {
    pub model: f64,
    pub bench: f64,
}

/// Every figure of one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerComparison {
    pub corner: String,
    pub gain_db: Pair,
    pub ugf_mhz: Pair,
    pub pm_deg: Pair,
    pub idd_ua: Pair,
    pub psrr_1mhz_db: Pair,
    pub wake_ns: Pair,
    /// Thermal estimate against the bench at 10 MHz.
    pub noise_floor_nv: Pair,
    /// Thermal and flicker estimate against the bench at 100 kHz.
    pub noise_100khz_nv: Pair,
}

/// A corner and figure where the model misses the bench.
#[derive(Clone, Debug, PartialEq)]
pub struct Miss {
    pub key: String,
    pub text: String,
}

/// The comparison at every corner, the offset σ and the misses.
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub corners: Vec<CornerComparison>,
    pub offset_place: String,
    pub offset_sigma_mv: Pair,
    pub offset_mean_mv: f64,
    pub misses: Vec<Miss>,
}

/// Sets the predictions beside the bench figures; `noise_floor` gives vn_10mhz_nv at a corner.
pub fn compare(
    predictions: &[Prediction],
    values: &Values,
    noise_floor: impl Fn(&str) -> Result<f64, String>,
) -> Result<Comparison, String> {
    let mut corners = Vec::new();
    let mut misses = Vec::new();
    for p in predictions {
        let c = &p.corner;
        let pair = |model: f64, row: &str| -> Result<Pair, String> {
            Ok(Pair {
                model,
                bench: bench_value(values, row, c)?,
            })
        };
        let row = CornerComparison {
            corner: c.clone(),
            gain_db: pair(p.gain_db, "dc_gain")?,
            ugf_mhz: pair(p.ugf_mhz, "unity_gain_frequency")?,
            pm_deg: pair(p.pm_deg, "phase_margin")?,
            idd_ua: pair(p.idd_ua, "supply_current")?,
            psrr_1mhz_db: pair(p.psrr_1mhz_db, "psrr_1mhz")?,
            wake_ns: pair(p.wake_ns, "wake_time")?,
            noise_floor_nv: Pair {
                model: p.noise_thermal_nv,
                bench: noise_floor(c)?,
            },
            noise_100khz_nv: pair(p.noise_100khz_nv, "input_noise_100khz")?,
        };
        // (figure, pair, unit, difference, bound)
        let checks = [
            (
                "gain",
                &row.gain_db,
                "dB",
                row.gain_db.model - row.gain_db.bench,
                MAX_GAIN_ERROR_DB,
            ),
            (
                "ugf",
                &row.ugf_mhz,
                "MHz",
                (row.ugf_mhz.model / row.ugf_mhz.bench - 1.0) * 100.0,
                MAX_UGF_ERROR * 100.0,
            ),
            (
                "pm",
                &row.pm_deg,
                "deg",
                row.pm_deg.model - row.pm_deg.bench,
                MAX_PM_ERROR_DEG,
            ),
        ];
        for (figure, pair, unit, difference, bound) in checks {
            if difference.abs() > bound {
                let difference_unit = if figure == "ugf" { "%" } else { unit };
                misses.push(Miss {
                    key: format!("{MISS_FAMILY}{c}:{figure}"),
                    text: format!(
                        "model {:.1} {unit}, bench {:.1} {unit}, {difference:+.1} {difference_unit}",
                        pair.model, pair.bench
                    ),
                });
            }
        }
        corners.push(row);
    }

    let (offset_place, offset_mean_mv, sigma) = three_sigma(values, "input_offset")?;
    let typical: Vec<f64> = predictions
        .iter()
        .filter_map(|p| p.offset_sigma_mv)
        .collect();
    let [model_sigma] = typical[..] else {
        return Err(format!(
            "the predictions give the offset σ at {} corners, not one",
            typical.len()
        ));
    };
    Ok(Comparison {
        corners,
        offset_place,
        offset_sigma_mv: Pair {
            model: model_sigma,
            bench: sigma,
        },
        offset_mean_mv,
        misses,
    })
}

/// The misses against the miss:model_bench: rows of the pending list: every miss must be
/// listed, and every listed row must still miss.
pub fn check_pending(misses: &[Miss], pending: &str) -> Result<(), String> {
    check_family(misses, pending, MISS_FAMILY)
}

/// The misses against the pending rows of `family`.
pub fn check_family(misses: &[Miss], pending: &str, family: &str) -> Result<(), String> {
    let listed: Vec<&str> = pending
        .lines()
        .filter_map(|l| l.split_whitespace().next())
        .filter(|key| key.starts_with(family))
        .collect();
    let mut problems = Vec::new();
    for miss in misses {
        if !listed.contains(&miss.key.as_str()) {
            problems.push(format!(
                "{} ({}) is not in signoff/pending",
                miss.key, miss.text
            ));
        }
    }
    for key in &listed {
        if !misses.iter().any(|m| m.key == *key) {
            problems.push(format!(
                "{key} stands in signoff/pending but no longer misses"
            ));
        }
    }
    if problems.is_empty() {
        Ok(())
    } else {
        Err(problems.join("; "))
    }
}

/// The report's first line, naming the files that it was made from.
pub fn header(predictions: &Path, signoff: &Path, model_runs: &Path) -> String {
    format!(
        "generated by echpole compare from {}, the figures of the extracted block in the sign-off run {} (spec/values.csv and the noise runs' logs) and the model bench at every corner in {} (make model-corners); .ci/run makes it again after sign-off and fails when it differs from this copy; do not edit",
        predictions.display(),
        signoff.display(),
        model_runs.display()
    )
}

/// The report in Markdown.
pub fn markdown(comparison: &Comparison, header: &str) -> String {
    let mut text = format!("<!-- {header} -->\n# Sizing model against the benches\n\n");
    let _ = writeln!(
        text,
        "The sizing's predictions (echpole size), whose model holds the layout's wiring on n1 and the mirror node, beside the benches of the extracted op-amp at every corner (signoff run). A corner where the two differ by more than {:.0} % in UGF, {:.0} deg in PM or {:.0} dB in gain is a miss and stands in signoff/pending.\n",
        MAX_UGF_ERROR * 100.0,
        MAX_PM_ERROR_DEG,
        MAX_GAIN_ERROR_DB
    );
    let _ = writeln!(
        text,
        "| corner | gain model (dB) | gain bench (dB) | UGF model (MHz) | UGF bench (MHz) | PM model (deg) | PM bench (deg) | IDD model (uA) | IDD bench (uA) | PSRR model (dB) | PSRR bench (dB) |"
    );
    let _ = writeln!(
        text,
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    );
    for c in &comparison.corners {
        let _ = writeln!(
            text,
            "| {} | {:.1} | {:.1} | {:.1} | {:.1} | {:.1} | {:.1} | {:.1} | {:.1} | {:.1} | {:.1} |",
            c.corner,
            c.gain_db.model,
            c.gain_db.bench,
            c.ugf_mhz.model,
            c.ugf_mhz.bench,
            c.pm_deg.model,
            c.pm_deg.bench,
            c.idd_ua.model,
            c.idd_ua.bench,
            c.psrr_1mhz_db.model,
            c.psrr_1mhz_db.bench
        );
    }
    let offset = &comparison.offset_sigma_mv;
    let _ = writeln!(
        text,
        "\nThe input offset's σ from the kit's mismatch cards is {:.2} mV, and the dc bench gives {:.2} mV with a mean of {:.2} mV ({}).\n",
        offset.model, offset.bench, comparison.offset_mean_mv, comparison.offset_place
    );

    let _ = writeln!(text, "## Hand estimates\n");
    let _ = writeln!(
        text,
        "The wake estimate is the time for the bias core to charge nbias, the slew of VOUT at the tail current over Cc and the settling to 1 %. The thermal noise estimate is that of the pair and the mirror, 2·4kTγ/gm1·(1 + gm3/gm1) with γ = 2/3, which the bench's floor at 10 MHz should match. At 100 kHz the estimate adds the flicker noise of the pair and the mirror, with their coefficients from tables/flicker.tsv.\n"
    );
    let _ = writeln!(
        text,
        "| corner | wake estimate (ns) | wake bench (ns) | thermal noise estimate (nV/rtHz) | noise bench at 10 MHz (nV/rtHz) | noise estimate at 100 kHz (nV/rtHz) | noise bench at 100 kHz (nV/rtHz) |"
    );
    let _ = writeln!(text, "| --- | --- | --- | --- | --- | --- | --- |");
    for c in &comparison.corners {
        let _ = writeln!(
            text,
            "| {} | {:.0} | {:.0} | {:.1} | {:.1} | {:.1} | {:.1} |",
            c.corner,
            c.wake_ns.model,
            c.wake_ns.bench,
            c.noise_floor_nv.model,
            c.noise_floor_nv.bench,
            c.noise_100khz_nv.model,
            c.noise_100khz_nv.bench
        );
    }

    let _ = writeln!(text, "\n## Misses\n");
    text.push_str(&misses_list(
        &comparison.misses,
        "None: the model holds every corner within the bounds.",
    ));
    text
}

/// A report's misses, a line each, or the sentence `none` where there are none.
pub fn misses_list(misses: &[Miss], none: &str) -> String {
    if misses.is_empty() {
        return format!("{none}\n");
    }
    misses
        .iter()
        .map(|miss| format!("- {}: {}\n", miss.key, miss.text))
        .collect()
}

/// Reads the predictions, the sign-off run's folder and the pending list, writes the report to
/// `out`, and fails when a miss and the pending list disagree.
pub fn run_cli(
    predictions: &Path,
    signoff: &Path,
    model_runs: &Path,
    pending: Option<&Path>,
    out: &Path,
) -> Result<(), String> {
    let read = crate::files::read;
    let header = header(predictions, signoff, model_runs);
    let predictions = parse_predictions(&read(predictions)?)?;
    let values = parse_values(&read(&signoff.join("spec/values.csv"))?, "layout")?;
    let noise_floor = |corner: &str| -> Result<f64, String> {
        let log = signoff.join("spec/noise").join(corner).join("run.log");
        logged(&read(&log)?, "vn_10mhz_nv").map_err(|e| format!("{}: {e}", log.display()))
    };
    let comparison = compare(&predictions, &values, noise_floor)?;
    let typical = predictions
        .iter()
        .find(|p| p.offset_sigma_mv.is_some())
        .map(|p| p.corner.clone())
        .ok_or("the predictions name no typical corner, the one with the offset's σ")?;
    let model = crate::model_va::compare(
        &predictions,
        &values,
        &typical,
        crate::model_va::log_reader(model_runs),
    )?;
    let report = format!(
        "{}\n{}",
        markdown(&comparison, &header),
        crate::model_va::markdown(&model)
    );
    crate::files::write(out, &report)?;
    for miss in comparison.misses.iter().chain(&model.misses) {
        println!("compare: {} {}", miss.key, miss.text);
    }
    // a specification other than the locked one lists nothing in signoff/pending
    let Some(pending) = pending else {
        return Ok(());
    };
    let pending = read(pending)?;
    let sizing = check_pending(&comparison.misses, &pending);
    let verilog_a = check_family(&model.misses, &pending, crate::model_va::MISS_FAMILY);
    match (sizing, verilog_a) {
        (Ok(()), Ok(())) => Ok(()),
        (Err(a), Err(b)) => Err(format!("{a}; {b}")),
        (Err(e), Ok(())) | (Ok(()), Err(e)) => Err(e),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const PREDICTIONS: &str = "corner,gain_db,ugf_mhz,pm_deg,idd_ua,psrr_1mhz_db,wake_ns,noise_thermal_nv,offset_sigma_mv,noise_flicker_uv2,noise_100khz_nv\n\
        tt,64.0,31.3,66.6,25.5,28.5,120,22.0,1.46,158.1,45.3\n\
        ss_hot,61.7,28.7,67.8,34.8,28.1,150,24.0,,240.2,57.4\n";

    fn values(pm_tt: f64, ugf_hot: f64) -> String {
        format!(
            "row,where,value,unit,netlist\n\
             dc_gain,tt,64.2,dB,schematic\ndc_gain,ss_hot,62.0,dB,schematic\n\
             unity_gain_frequency,tt,30.1,MHz,schematic\nunity_gain_frequency,ss_hot,{ugf_hot},MHz,schematic\n\
             phase_margin,tt,{pm_tt},deg,schematic\nphase_margin,ss_hot,65.5,deg,schematic\n\
             supply_current,tt,25.7,uA,schematic\nsupply_current,ss_hot,33.8,uA,schematic\n\
             psrr_1mhz,tt,28.3,dB,schematic\npsrr_1mhz,ss_hot,27.7,dB,schematic\n\
             wake_time,tt,198,ns,schematic\nwake_time,ss_hot,225,ns,schematic\n\
             input_noise_100khz,tt,47.5,nV/rtHz,schematic\ninput_noise_100khz,ss_hot,61.2,nV/rtHz,schematic\n\
             input_offset,\"tt, 3sigma of 40 samples\",-4.6,mV,schematic\n\
             input_offset,\"tt, 3sigma of 40 samples\",4.4,mV,schematic\n\
             dc_gain,tt,50.0,dB,extracted\n"
        )
    }

    fn run(pm_tt: f64, ugf_hot: f64) -> Result<Comparison, String> {
        compare(
            &parse_predictions(PREDICTIONS).unwrap(),
            &parse_values(&values(pm_tt, ugf_hot), "schematic").unwrap(),
            |_| Ok(27.0),
        )
    }

    #[test]
    fn figures_are_paired_by_corner_and_the_offset_sigma_read_from_its_ends() {
        let c = run(63.6, 26.7).unwrap();
        assert_eq!(c.corners[1].corner, "ss_hot");
        assert_eq!(c.corners[1].gain_db.bench, 62.0);
        assert_eq!(c.corners[0].pm_deg.bench, 63.6);
        assert!((c.offset_sigma_mv.bench - 1.5).abs() < 1e-12);
        assert!((c.offset_mean_mv + 0.1).abs() < 1e-12);
        assert_eq!(c.offset_sigma_mv.model, 1.46);
        assert_eq!(
            c.corners[1].noise_100khz_nv,
            Pair {
                model: 57.4,
                bench: 61.2
            }
        );
        assert!(c.misses.is_empty(), "{:?}", c.misses);
    }

    #[test]
    fn the_offset_ends_are_read_in_either_order() {
        let text = values(63.6, 26.7);
        let swapped = text
            .replace("-4.6,mV", "@")
            .replace("4.4,mV", "-4.6,mV")
            .replace("@", "4.4,mV");
        assert_ne!(text, swapped);
        for t in [text, swapped] {
            let (_, mean, sigma) =
                three_sigma(&parse_values(&t, "schematic").unwrap(), "input_offset").unwrap();
            assert!((mean + 0.1).abs() < 1e-12 && (sigma - 1.5).abs() < 1e-12);
        }
    }

    #[test]
    fn a_difference_just_past_each_bound_is_a_miss_in_either_sense() {
        // 66.6 against 61.5 and 71.7: 5.1 deg either way
        for pm in [61.5, 71.7] {
            let c = run(pm, 26.7).unwrap();
            assert_eq!(c.misses.len(), 1);
            assert_eq!(c.misses[0].key, "miss:model_bench:tt:pm");
        }
        assert!(run(61.7, 26.7).unwrap().misses.is_empty());
        // 28.7 against 26.0 is 10.4 % high, against 31.95 is 10.2 % low
        for ugf in [26.0, 31.95] {
            let c = run(63.6, ugf).unwrap();
            assert_eq!(c.misses[0].key, "miss:model_bench:ss_hot:ugf");
        }
        assert!(run(63.6, 26.2).unwrap().misses.is_empty());
    }

    #[test]
    fn a_gain_just_past_two_db_is_a_miss() {
        let text = values(63.6, 26.7).replace("dc_gain,tt,64.2", "dc_gain,tt,61.9");
        let c = compare(
            &parse_predictions(PREDICTIONS).unwrap(),
            &parse_values(&text, "schematic").unwrap(),
            |_| Ok(27.0),
        )
        .unwrap();
        assert_eq!(c.misses[0].key, "miss:model_bench:tt:gain");
        let text = values(63.6, 26.7).replace("dc_gain,tt,64.2", "dc_gain,tt,62.1");
        let c = compare(
            &parse_predictions(PREDICTIONS).unwrap(),
            &parse_values(&text, "schematic").unwrap(),
            |_| Ok(27.0),
        )
        .unwrap();
        assert!(c.misses.is_empty());
    }

    #[test]
    fn a_missing_or_garbled_input_fails() {
        assert!(parse_predictions("").is_err());
        assert!(parse_predictions(&PREDICTIONS.replace("pm_deg", "pm")).is_err());
        assert!(parse_predictions(&PREDICTIONS.replace("66.6", "x")).is_err());
        assert!(parse_predictions(&PREDICTIONS.replace("66.6", "nan")).is_err());
        assert!(parse_predictions(&PREDICTIONS.replace(",57.4", "")).is_err());
        assert!(parse_predictions(&PREDICTIONS.replace("240.2", "")).is_err());
        let old_header = PREDICTIONS.replace(",noise_flicker_uv2,noise_100khz_nv", "");
        let error = parse_predictions(&old_header).unwrap_err();
        assert!(error.contains("noise_100khz_nv"), "{error}");
        assert!(parse_values("", "schematic").is_err());
        assert!(parse_values(&values(63.6, 26.7), "extracted_rc").is_err());
        assert!(parse_values(&values(63.6, 26.7).replace("64.2", "6x"), "schematic").is_err());
        let no_psrr: String = values(63.6, 26.7)
            .lines()
            .filter(|l| !l.starts_with("psrr_1mhz,ss_hot"))
            .map(|l| format!("{l}\n"))
            .collect();
        let error = compare(
            &parse_predictions(PREDICTIONS).unwrap(),
            &parse_values(&no_psrr, "schematic").unwrap(),
            |_| Ok(27.0),
        )
        .unwrap_err();
        assert!(error.contains("psrr_1mhz at ss_hot"), "{error}");
        assert!(compare(
            &parse_predictions(PREDICTIONS).unwrap(),
            &parse_values(&values(63.6, 26.7), "schematic").unwrap(),
            |_| Err("no log".to_string()),
        )
        .is_err());
        assert!(logged("vn_10mhz_nv = 27.1\n", "vn_10mhz_nv").is_ok());
        assert!(logged("vn_100khz_nv = 47\n", "vn_10mhz_nv").is_err());
    }

    #[test]
    fn the_pending_list_must_hold_exactly_the_misses() {
        let misses = vec![Miss {
            key: "miss:model_bench:tt:pm".to_string(),
            text: String::new(),
        }];
        let listed = "unbuilt:x  y\nmiss:model_bench:tt:pm   model 66.6 deg, bench 61.5 deg\n";
        assert!(check_pending(&misses, listed).is_ok());
        assert!(check_pending(&misses, "unbuilt:x  y\n").is_err());
        assert!(check_pending(&[], listed).is_err());
        assert!(check_pending(&[], "miss:other:case  listed elsewhere\n").is_ok());
    }
}
