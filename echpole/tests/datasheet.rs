// The datasheet on the hand-made run in tests/cases/datasheet/run: a plotted point of each plot
// against the figure it comes from, the run's inputs missing or garbled, a figure missing with
// and without its pending row, and the comparison with a committed copy.
mod common;

use std::path::{Path, PathBuf};

use echpole::datasheet::config::Configuration;
use echpole::datasheet::plots::Kind;
use echpole::datasheet::run::Pending;
use echpole::datasheet::{self, Drawing, Reading, RunLabel, Sheet};
use echpole::plot::{Bar, Curve, Figure};

fn case() -> PathBuf {
    common::root().join("tests/cases/datasheet/run")
}

/// A copy of the case to change, in target/datasheet_cases/NAME.
fn copy(name: &str) -> PathBuf {
    fn copy_tree(from: &Path, to: &Path) {
        std::fs::create_dir_all(to).unwrap();
        for entry in std::fs::read_dir(from).unwrap() {
            let entry = entry.unwrap();
            let target = to.join(entry.file_name());
            if entry.file_type().unwrap().is_dir() {
                copy_tree(&entry.path(), &target);
            } else {
                std::fs::copy(entry.path(), &target).unwrap();
            }
        }
    }
    let root = common::root().join("target/datasheet_cases").join(name);
    let _ = std::fs::remove_dir_all(&root);
    copy_tree(&case(), &root);
    root
}

fn spec(root: &Path) -> PathBuf {
    root.join("build/signoff/case/spec")
}

fn label() -> RunLabel {
    RunLabel {
        commit: "0000000".to_string(),
        date: "2026-01-01 00:00 UTC".to_string(),
    }
}

fn sheet_of(root: &Path) -> Result<Sheet, String> {
    let config = Configuration::load(root, &root.join("signoff/case.toml"))?;
    let pending = Pending::parse(&std::fs::read_to_string(root.join("signoff/pending")).unwrap());
    let run = datasheet::run_folder(root, &config);
    datasheet::gather(config, &run, &pending, label())
}

/// What the case fails with once `from` is replaced by `to` in one file of its spec folder.
fn error_with(name: &str, file: &str, from: &str, to: &str) -> String {
    let root = copy(name);
    let path = spec(&root).join(file);
    let text = std::fs::read_to_string(&path).unwrap();
    assert!(text.contains(from), "{file} holds no {from}");
    std::fs::write(&path, text.replace(from, to)).unwrap();
    sheet_of(&root).unwrap_err()
}

fn sheet() -> Sheet {
    sheet_of(&case()).unwrap()
}

/// A figure of values.csv of the case, by row and place.
fn value(row: &str, place: &str) -> f64 {
    let text = std::fs::read_to_string(spec(&case()).join("values.csv")).unwrap();
    let values = echpole::compare::parse_values(&text, "layout").unwrap();
    values[&(row.to_string(), place.to_string())][0]
}

fn drawn(sheet: &Sheet, kind: Kind) -> &Figure {
    let outcome = sheet
        .plots
        .iter()
        .find(|p| p.plot.kind == kind)
        .unwrap_or_else(|| panic!("no plot {kind:?}"));
    match &outcome.drawing {
        Drawing::Drawn(figure) => figure,
        Drawing::Pending(key) => panic!("{kind:?} is pending under {key}"),
    }
}

fn curve<'a>(figure: &'a Figure, panel: usize, label: &str) -> &'a Curve {
    figure.panels[panel]
        .curves
        .iter()
        .find(|c| c.label == label)
        .unwrap_or_else(|| panic!("no curve {label}"))
}

/// The curve's value at `x`, interpolated in the decades of x.
fn at_frequency(curve: &Curve, x: f64) -> f64 {
    let pair = curve
        .points
        .windows(2)
        .find(|w| w[0].0 <= x && x <= w[1].0)
        .unwrap_or_else(|| panic!("{} does not reach {x}", curve.label));
    let (a, b) = (pair[0], pair[1]);
    let t = (x.log10() - a.0.log10()) / (b.0.log10() - a.0.log10());
    a.1 + t * (b.1 - a.1)
}

#[test]
fn the_tt_bode_curve_crosses_0_db_at_the_run_ugf() {
    let sheet = sheet();
    let gain = curve(drawn(&sheet, Kind::LoopGain), 0, "tt");
    let pair = gain
        .points
        .windows(2)
        .find(|w| w[0].1 >= 0.0 && w[1].1 < 0.0)
        .expect("the tt loop gain falls through 0 dB");
    let (a, b) = (pair[0], pair[1]);
    let decade = a.0.log10() + a.1 / (a.1 - b.1) * (b.0.log10() - a.0.log10());
    let ugf_mhz = 10f64.powf(decade) / 1e6;
    let run = value("unity_gain_frequency", "tt");
    assert!(
        (ugf_mhz / run - 1.0).abs() < 0.01,
        "the plotted tt curve crosses 0 dB at {ugf_mhz:.3} MHz, values.csv gives {run} MHz"
    );

    // the phase there, 180 deg less the margin
    let phase = curve(drawn(&sheet, Kind::LoopGain), 1, "tt");
    let pm = 180.0 + at_frequency(phase, ugf_mhz * 1e6);
    let run = value("phase_margin", "tt");
    assert!(
        (pm - run).abs() < 0.5,
        "PM {pm:.2} deg plotted, {run} deg run"
    );
}

#[test]
fn the_histogram_holds_every_sample_with_the_run_sigma() {
    let sheet = sheet();
    let figure = drawn(&sheet, Kind::Offset);
    let bars: &Vec<Bar> = &figure.panels[0].bars;
    let count: usize = bars.iter().map(|b| b.count).sum();
    let samples = sheet.samples[0].as_ref().unwrap();
    assert_eq!(count, 8);
    assert_eq!(samples.values.len(), 8);
    let text = std::fs::read_to_string(spec(&case()).join("values.csv")).unwrap();
    let values = echpole::compare::parse_values(&text, "layout").unwrap();
    let (_, mean, sigma) = echpole::compare::three_sigma(&values, "input_offset").unwrap();
    assert!(
        (samples.sigma / sigma - 1.0).abs() < 0.01,
        "σ {} against {sigma}",
        samples.sigma
    );
    assert!((samples.mean - mean).abs() < 1e-9);
    assert_eq!(samples.worst, (3, 2.07));
}

#[test]
fn the_psrr_and_noise_curves_give_the_run_figures() {
    let sheet = sheet();
    for place in ["tt", "ss_hot"] {
        let psrr = at_frequency(curve(drawn(&sheet, Kind::Psrr), 0, place), 1e6);
        let run = value("psrr_1mhz", place);
        assert!(
            (psrr - run).abs() < 0.01,
            "{place}: {psrr} dB against {run} dB"
        );
        let noise = at_frequency(curve(drawn(&sheet, Kind::Noise), 0, place), 1e5);
        let run = value("input_noise_100khz", place);
        assert!(
            (noise / run - 1.0).abs() < 0.001,
            "{place}: {noise} nV against {run} nV"
        );
    }
}

#[test]
fn the_wake_curve_settles_at_the_run_time() {
    let sheet = sheet();
    let figure = drawn(&sheet, Kind::Wake);
    let enable = curve(figure, 0, "EN tt");
    let rise = enable
        .points
        .windows(2)
        .find(|w| w[0].1 < 0.6 && w[1].1 >= 0.6)
        .map(|w| w[1].0)
        .unwrap();
    for place in ["tt", "ss_hot"] {
        let vout = curve(figure, 0, &format!("VOUT {place}"));
        let last = vout.points.last().unwrap().1;
        let band = 0.01 * last;
        let outside = vout
            .points
            .iter()
            .rposition(|p| (p.1 - last).abs() > band)
            .unwrap();
        let (a, b) = (vout.points[outside], vout.points[outside + 1]);
        let (ea, eb) = ((a.1 - last).abs(), (b.1 - last).abs());
        let settled = a.0 + (ea - band) / (ea - eb) * (b.0 - a.0);
        let run = value("wake_time", place);
        assert!(
            ((settled - rise) / run - 1.0).abs() < 0.02,
            "{place}: settles {:.1} ns after EN, values.csv gives {run} ns",
            settled - rise
        );
    }
}

#[test]
fn every_row_is_printed_at_every_corner_with_its_least_margin() {
    let sheet = sheet();
    let text = datasheet::markdown(&sheet).unwrap();
    assert!(
        text.contains("| dc_gain | at least 60 | dB | 69.54 | 67.96 | +7.959 at ss_hot | met |")
    );
    assert!(text.contains(
        "| input_offset | at least -6, at most 6 | mV | -3.845 to 4.225 | – | +1.775 at tt | met |"
    ));
    assert!(text.contains("| input_noise_100khz | at most 40 | nV/rtHz | 34.64 | 48 | -8 at ss_hot | missed (stretch) |"));
    assert!(text.contains(
        "| model_gain_error | at least -3, at most 3 | dB | 0.0717 | – | +2.928 at tt | met |"
    ));
    assert!(text.contains("| area | at most 20000 | 15311 | um2 | +4689 | met (stretch) |"));
    assert!(text.contains("SIGNOFF OPEN"));
    assert!(text.contains("| VOUT | analog output |"));
    assert!(text.contains("| ss_hot | ss | 125 | 1.2 | 1 | 0.6 |"));
    assert!(text.contains("sample 3 at 2.07 mV"));
    for name in ["loop_gain", "wake", "offset_tt", "psrr", "noise"] {
        assert!(
            text.contains(&format!("(datasheet/case_{name}.svg)")),
            "{name}"
        );
    }
    assert_eq!(
        sheet.plots.len(),
        5,
        "{:?}",
        sheet.plots.iter().map(|p| p.plot.kind).collect::<Vec<_>>()
    );
}

#[test]
fn a_missing_or_garbled_values_csv_fails() {
    let root = copy("values_missing");
    std::fs::remove_file(spec(&root).join("values.csv")).unwrap();
    let error = sheet_of(&root).unwrap_err();
    assert!(error.contains("values.csv"), "{error}");

    let error = error_with("values_garbled", "values.csv", "69.5424", "69.5x24");
    assert!(error.contains("not a number"), "{error}");
    let error = error_with("values_renamed", "values.csv", "row,where,", "row,place,");
    assert!(error.contains("columns"), "{error}");
}

#[test]
fn a_report_without_its_spec_section_fails() {
    let root = copy("report_without_spec");
    let path = root.join("build/signoff/case/report.json");
    let text = std::fs::read_to_string(&path).unwrap();
    let mut json: serde_json::Value = serde_json::from_str(&text).unwrap();
    json["checks"].as_object_mut().unwrap().remove("spec");
    std::fs::write(&path, json.to_string()).unwrap();
    let error = sheet_of(&root).unwrap_err();
    assert!(error.contains("no spec check"), "{error}");
}

#[test]
fn a_missing_figure_is_pending_only_where_the_pending_list_holds_its_key() {
    // a row's figure at one corner
    let root = copy("value_missing");
    let path = spec(&root).join("values.csv");
    let text: String = std::fs::read_to_string(&path)
        .unwrap()
        .lines()
        .filter(|l| !l.starts_with("psrr_1mhz,ss_hot"))
        .map(|l| format!("{l}\n"))
        .collect();
    std::fs::write(&path, text).unwrap();
    let error = sheet_of(&root).unwrap_err();
    assert!(error.contains("psrr_1mhz at ss_hot"), "{error}");
    let pending = root.join("signoff/pending");
    let listed = format!(
        "{}case:spec:psrr_1mhz   not run at ss_hot yet\n",
        std::fs::read_to_string(&pending).unwrap()
    );
    std::fs::write(&pending, listed).unwrap();
    let sheet = sheet_of(&root).unwrap();
    let line = sheet
        .lines
        .iter()
        .find(|l| l.row.name == "psrr_1mhz")
        .unwrap();
    assert_eq!(
        line.cells[1],
        Some(Reading::Pending("case:spec:psrr_1mhz".to_string()))
    );
    assert!(datasheet::markdown(&sheet)
        .unwrap()
        .contains("pending (case:spec:psrr_1mhz)"));

    // a plot's data file, excused by a wildcard
    let root = copy("data_missing");
    std::fs::remove_file(spec(&root).join("noise/ss_hot/noise.data")).unwrap();
    let error = sheet_of(&root).unwrap_err();
    assert!(
        error.contains("noise.data") && error.contains("noise/ss_hot"),
        "{error}"
    );
    std::fs::write(
        root.join("signoff/pending"),
        "case:spec:input_noise*   no spectrum yet\n",
    )
    .unwrap();
    let sheet = sheet_of(&root).unwrap();
    let noise = sheet
        .plots
        .iter()
        .find(|p| p.plot.kind == Kind::Noise)
        .unwrap();
    assert_eq!(
        noise.drawing,
        Drawing::Pending("case:spec:input_noise*".to_string())
    );
    let text = datasheet::markdown(&sheet).unwrap();
    assert!(text.contains("Pending (case:spec:input_noise*)"), "{text}");
    assert!(!datasheet::render(&sheet)
        .unwrap()
        .iter()
        .any(|(path, _)| path.contains("noise")));
}

#[test]
fn samples_of_another_run_fail() {
    let error = error_with(
        "samples_stale",
        "dc/tt_sample_3/offset.data",
        "2.0700000000e+00",
        "2.5700000000e+00",
    );
    assert!(error.contains("values.csv mean"), "{error}");
}

#[test]
fn a_failed_datasheet_writes_nothing_and_a_fresh_one_matches_its_committed_copy() {
    // a garbled data file read last fails the command before any file is written
    let root = copy("nothing_written");
    let out = root.join("doc");
    let path = spec(&root).join("noise/tt/noise.data");
    std::fs::write(&path, " frequency inoise_spectrum\n 1e3 x\n").unwrap();
    let config = root.join("signoff/case.toml");
    assert!(datasheet::run_cli(&root, &config, &out, None).is_err());
    assert!(!out.exists(), "a failed datasheet left {}", out.display());

    // the fresh datasheet against a committed copy
    let root = copy("against");
    let config = root.join("signoff/case.toml");
    let out = root.join("doc");
    datasheet::run_cli(&root, &config, &out, None).unwrap();
    let committed = root.join("committed");
    std::fs::create_dir_all(committed.join("datasheet")).unwrap();
    let files = datasheet::render(&sheet_of(&root).unwrap()).unwrap();
    for (path, _) in &files {
        std::fs::copy(out.join(path), committed.join(path)).unwrap();
    }
    datasheet::run_cli(&root, &config, &out, Some(&committed)).unwrap();

    // another commit and date change nothing; a figure or a plot does
    let md = committed.join("case_datasheet.md");
    let text = std::fs::read_to_string(&md).unwrap();
    let start = text.find(datasheet::RUN_LINE).unwrap();
    let end = start + text[start..].find('\n').unwrap();
    let other = format!(
        "{}{}`signoff run` on commit 1234567, whose report.json was written on 2020-01-01 00:00 UTC.{}",
        &text[..start],
        datasheet::RUN_LINE,
        &text[end..]
    );
    std::fs::write(&md, &other).unwrap();
    datasheet::run_cli(&root, &config, &out, Some(&committed)).unwrap();
    std::fs::write(&md, other.replace("69.54", "69.55")).unwrap();
    let error = datasheet::run_cli(&root, &config, &out, Some(&committed)).unwrap_err();
    assert!(error.contains("69.55"), "{error}");
    std::fs::write(&md, &other).unwrap();
    let svg = committed.join("datasheet/case_psrr.svg");
    let drawing = std::fs::read_to_string(&svg).unwrap();
    std::fs::write(
        &svg,
        drawing.replacen("<polyline", "<polyline stroke-dasharray=\"1\"", 1),
    )
    .unwrap();
    let error = datasheet::run_cli(&root, &config, &out, Some(&committed)).unwrap_err();
    assert!(error.contains("case_psrr.svg differs"), "{error}");
    std::fs::remove_file(&svg).unwrap();
    let error = datasheet::run_cli(&root, &config, &out, Some(&committed)).unwrap_err();
    assert!(
        error.contains("case_psrr.svg is not in the committed copy"),
        "{error}"
    );
}

#[test]
fn a_plot_that_is_no_longer_drawn_is_removed() {
    let root = copy("stale_plot");
    let config = root.join("signoff/case.toml");
    let out = root.join("doc");
    datasheet::run_cli(&root, &config, &out, None).unwrap();
    assert!(out.join("datasheet/case_noise.svg").exists());
    std::fs::remove_file(spec(&root).join("noise/tt/noise.data")).unwrap();
    std::fs::write(
        root.join("signoff/pending"),
        "case:spec:input_noise_100khz  no spectrum\n",
    )
    .unwrap();
    datasheet::run_cli(&root, &config, &out, None).unwrap();
    assert!(!out.join("datasheet/case_noise.svg").exists());
    assert!(out.join("datasheet/case_psrr.svg").exists());
    assert!(!out.join(".case_datasheet.new").exists());
}
