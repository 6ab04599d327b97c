//! The datasheet of a sign-off configuration, from its last `signoff run`. The rows, corners and
//! `at` points are the configuration's; the figures come from spec/values.csv, the statuses from
//! spec/table.md, the verdict and area from report.json, and the plots from the data files that
//! the benches write into their run folders. A figure that the run did not leave is printed as
//! pending where signoff/pending lists its key, and fails the command where nothing does; the
//! files are written only once every figure is read.

pub mod config;
pub mod plots;
pub mod run;

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::compare::{parse_values, Values};
use config::{Configuration, Place, SpecRow};
use plots::{Kind, Plot};
use run::{Data, Pending, Report};

/// The start of the line that names the run's commit and date, which a comparison leaves out.
pub const RUN_LINE: &str = "These figures come from ";
/// Largest difference between the σ of the samples' data files and values.csv's, relative.
pub const SIGMA_AGREEMENT: f64 = 1e-3;

/// One figure as the datasheet prints it.
#[derive(Clone, Debug, PartialEq)]
pub enum Reading {
    Value(f64),
    /// The two ends of a Monte Carlo row, such as mean − 3σ and mean + 3σ.
    Spread(f64, f64),
    /// Missing from the run and listed under this key.
    Pending(String),
}

impl Reading {
    fn margin(&self, row: &SpecRow) -> Option<f64> {
        match self {
            Reading::Value(v) => row.margin(*v),
            Reading::Spread(low, high) => match (row.margin(*low), row.margin(*high)) {
                (Some(a), Some(b)) => Some(a.min(b)),
                _ => None,
            },
            Reading::Pending(_) => None,
        }
    }

    fn text(&self) -> String {
        match self {
            Reading::Value(v) => figure(*v),
            Reading::Spread(low, high) => format!("{} to {}", figure(*low), figure(*high)),
            Reading::Pending(key) => format!("pending ({key})"),
        }
    }
}

/// A row at one point of its `at` values, at every corner of the configuration.
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub row: SpecRow,
    pub point: String,
    /// In the order of the corners; None where the row is not judged.
    pub cells: Vec<Option<Reading>>,
    /// The least margin and the corner where it lies.
    pub least: Option<(f64, String)>,
    pub status: String,
}

/// The least of some margins and where it lies; the first of equal ones, and None for no margin
/// or one that is not a number.
pub fn least_margin(margins: &[(f64, String)]) -> Option<(f64, String)> {
    let by_place: Vec<(String, f64)> = margins.iter().map(|(m, p)| (p.clone(), *m)).collect();
    crate::sizing::worst(&by_place, false).map(|(place, margin)| (*margin, place.clone()))
}

/// The samples of a Monte Carlo row from their data files.
#[derive(Clone, Debug, PartialEq)]
pub struct Samples {
    pub row: SpecRow,
    pub place: String,
    /// Sample N is at N − 1.
    pub values: Vec<f64>,
    pub mean: f64,
    pub sigma: f64,
    /// The sample furthest from zero, numbered from 1, and its value.
    pub worst: (usize, f64),
}

impl Samples {
    pub fn of(row: &SpecRow, place: &str, values: Vec<f64>) -> Result<Samples, String> {
        let (mean, sigma) = plots::mean_sigma(&values);
        let worst = values
            .iter()
            .enumerate()
            .fold(None, |w: Option<(usize, f64)>, (k, v)| match w {
                Some((_, best)) if best.abs() >= v.abs() => w,
                _ => Some((k + 1, *v)),
            })
            .ok_or_else(|| format!("{} has no sample at {place}", row.name))?;
        Ok(Samples {
            row: row.clone(),
            place: place.to_string(),
            values,
            mean,
            sigma,
            worst,
        })
    }
}

/// A plot drawn, or pending under a key.
#[derive(Clone, Debug, PartialEq)]
pub enum Drawing {
    Drawn(crate::plot::Figure),
    Pending(String),
}

#[derive(Clone, Debug, PartialEq)]
pub struct PlotOutcome {
    pub plot: Plot,
    pub drawing: Drawing,
}

/// Where the run lies and what names it.
#[derive(Clone, Debug, PartialEq)]
pub struct RunLabel {
    pub commit: String,
    pub date: String,
}

/// Everything the datasheet prints.
#[derive(Clone, Debug, PartialEq)]
pub struct Sheet {
    pub config: Configuration,
    pub label: RunLabel,
    pub report: Report,
    pub cell: String,
    pub lines: Vec<Line>,
    /// The rows of the layout, such as the area, each with its single figure.
    pub layout: Vec<Line>,
    pub samples: Vec<Result<Samples, String>>,
    pub plots: Vec<PlotOutcome>,
}

/// The run's folder of a configuration: build/signoff/NAME under the project's root.
pub fn run_folder(root: &Path, config: &Configuration) -> PathBuf {
    root.join("build/signoff").join(&config.name)
}

/// A figure's key in the pending list.
fn key(config: &Configuration, row: &SpecRow) -> String {
    format!("{}:spec:{}", config.name, row.name)
}

/// Missing figures: each pending under a listed key, or a problem that fails the command.
struct Missing<'a> {
    pending: &'a Pending,
    problems: Vec<String>,
}

impl Missing<'_> {
    /// The first of `keys` that the pending list covers; otherwise a problem named `what` is kept
    /// and the key is empty, which never reaches a datasheet because the problems fail `gather`.
    fn excuse(&mut self, keys: &[String], what: String) -> String {
        match keys.iter().find_map(|k| self.pending.listing(k)) {
            Some(listed) => listed.to_string(),
            None => {
                self.problems.push(format!(
                    "{what}, and signoff/pending lists none of {}",
                    keys.join(", ")
                ));
                String::new()
            }
        }
    }
}

/// The values.csv place of a Monte Carlo row: "tt, 3sigma of 40 samples".
fn sampled_value<'a>(values: &'a Values, row: &SpecRow, place: &Place) -> Option<&'a Vec<f64>> {
    let start = format!("{}, ", place.label());
    values
        .iter()
        .find(|((name, at), _)| name == &row.name && at.starts_with(&start))
        .map(|(_, list)| list)
}

fn reading(list: &[f64], row: &SpecRow) -> Result<Reading, String> {
    match list {
        [value] => Ok(Reading::Value(*value)),
        [] => Err(format!("{} has no value", row.name)),
        many if row.sampled() => {
            let low = many.iter().copied().fold(f64::INFINITY, f64::min);
            let high = many.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            Ok(Reading::Spread(low, high))
        }
        many => {
            let first = many[0];
            if many
                .iter()
                .any(|v| (v - first).abs() > 1e-9 * first.abs().max(1.0))
            {
                return Err(format!("{} has differing values {many:?}", row.name));
            }
            Ok(Reading::Value(first))
        }
    }
}

/// The rows of spec/table.md matched to the configuration's in order: signoff names a row by
/// its `about` where it has one, so two rows can share a name there.
fn statuses(config: &Configuration, table: &[(String, String)]) -> Vec<String> {
    let mut used = vec![false; table.len()];
    config
        .rows
        .iter()
        .map(|row| {
            let name = row.about.as_deref().unwrap_or(&row.name);
            let found = (0..table.len())
                .find(|&k| !used[k] && (table[k].0 == name || table[k].0 == row.name));
            match found {
                Some(k) => {
                    used[k] = true;
                    table[k].1.clone()
                }
                None => "not in table.md".to_string(),
            }
        })
        .collect()
}

/// Reads the run and every data file, and fails when a figure is missing that signoff/pending
/// does not list.
pub fn gather(
    config: Configuration,
    run: &Path,
    pending: &Pending,
    label: RunLabel,
) -> Result<Sheet, String> {
    let read = crate::files::read;
    let spec = run.join("spec");
    let values = parse_values(&read(&spec.join("values.csv"))?, "layout")
        .map_err(|e| format!("{}: {e}", spec.join("values.csv").display()))?;
    let table = run::parse_table(&read(&spec.join("table.md"))?)?;
    let report = run::parse_report(&read(&run.join("report.json"))?)?;
    let cell = config.cell()?.to_string();
    let statuses = statuses(&config, &table);
    let mut missing = Missing {
        pending,
        problems: Vec::new(),
    };

    // every row at every corner and point
    let mut lines = Vec::new();
    let mut layout = Vec::new();
    for (row, status) in config.rows.iter().zip(statuses) {
        if !config.of_bench(row) {
            let place = format!("the layout of {}", row.source());
            let found = values
                .iter()
                .find(|((name, _), _)| name == &row.name)
                .map(|(_, list)| list.clone())
                .or_else(|| report.figures.get(&row.figure).map(|v| vec![*v]));
            let cell = match found {
                Some(list) => reading(&list, row)?,
                None => Reading::Pending(missing.excuse(
                    &[key(&config, row)],
                    format!("the run gave no {} ({})", row.name, row.figure),
                )),
            };
            let least = cell.margin(row).map(|m| (m, place));
            layout.push(Line {
                row: row.clone(),
                point: String::new(),
                cells: vec![Some(cell)],
                least,
                status,
            });
            continue;
        }
        for point in row.points() {
            let mut cells = Vec::new();
            let mut margins = Vec::new();
            for corner in &config.corners {
                if !row.judged_at(corner) {
                    cells.push(None);
                    continue;
                }
                let place = Place {
                    corner: corner.name.clone(),
                    point: point.clone(),
                };
                let found = if row.sampled() {
                    sampled_value(&values, row, &place)
                } else {
                    values.get(&(row.name.clone(), place.label()))
                };
                let cell = match found {
                    Some(list) => {
                        reading(list, row).map_err(|e| format!("{e} at {}", place.label()))?
                    }
                    None => Reading::Pending(missing.excuse(
                        &[key(&config, row)],
                        format!("the run gave no {} at {}", row.name, place.label()),
                    )),
                };
                if let Some(m) = cell.margin(row) {
                    margins.push((m, corner.name.clone()));
                }
                cells.push(Some(cell));
            }
            lines.push(Line {
                row: row.clone(),
                point: point
                    .iter()
                    .map(|(k, v)| format!("{k}={v}"))
                    .collect::<Vec<_>>()
                    .join(" "),
                cells,
                least: least_margin(&margins),
                status: status.clone(),
            });
        }
    }

    // the plots, and the Monte Carlo samples with their histograms
    let mut samples = Vec::new();
    let mut outcomes = Vec::new();
    for plot in plots::plots(&config) {
        let keys: Vec<String> = plot.rows.iter().map(|r| key(&config, r)).collect();
        let mut data = Vec::new();
        let mut absent = Vec::new();
        for path in plot.paths(&spec) {
            match Data::read(&path)? {
                Some(d) => data.push(d),
                None => absent.push(path),
            }
        }
        if !absent.is_empty() {
            let listed = missing.excuse(
                &keys,
                format!(
                    "the run left no {} for the plot {} ({} of {} files missing, the first {})",
                    plot.kind.file(),
                    plot.kind.stem(),
                    absent.len(),
                    plot.folders.len(),
                    absent[0].display()
                ),
            );
            if plot.kind == Kind::Offset {
                samples.push(Err(listed.clone()));
            }
            outcomes.push(PlotOutcome {
                plot,
                drawing: Drawing::Pending(listed),
            });
            continue;
        }
        if plot.kind == Kind::Offset {
            let row = &plot.rows[0];
            let place = &plot.places[0];
            let list = data
                .iter()
                .map(|d| d.column("vos_mv").map(|c| c[0]))
                .collect::<Result<Vec<f64>, String>>()?;
            let found = Samples::of(row, &place.label(), list)?;
            agree(&found, sampled_value(&values, row, place))?;
            samples.push(Ok(found));
        }
        let figure = plots::figure(&plot, &data)
            .map_err(|e| format!("the plot {}: {e}", plot.kind.stem()))?;
        outcomes.push(PlotOutcome {
            plot,
            drawing: Drawing::Drawn(figure),
        });
    }

    if !missing.problems.is_empty() {
        return Err(format!(
            "the datasheet of {} lacks {} figures: {}",
            config.name,
            missing.problems.len(),
            missing.problems.join("; ")
        ));
    }
    Ok(Sheet {
        config,
        label,
        report,
        cell,
        lines,
        layout,
        samples,
        plots: outcomes,
    })
}

/// The samples' mean and σ against the ends of mean ± 3σ that values.csv gives, so that data
/// files of another run cannot pass for this one's.
fn agree(samples: &Samples, ends: Option<&Vec<f64>>) -> Result<(), String> {
    let Some(ends) = ends else {
        return Ok(());
    };
    if samples.row.statistic.as_deref() != Some("3sigma") || ends.len() != 2 {
        return Ok(());
    }
    let (low, high) = (ends[0].min(ends[1]), ends[0].max(ends[1]));
    let (mean, sigma) = ((low + high) / 2.0, (high - low) / 6.0);
    let tolerance = SIGMA_AGREEMENT * sigma.abs().max(1e-12);
    if (samples.sigma - sigma).abs() > tolerance || (samples.mean - mean).abs() > tolerance {
        return Err(format!(
            "the {} samples of {} at {} give mean {:.4} and σ {:.4}, values.csv mean {mean:.4} and σ {sigma:.4}",
            samples.values.len(),
            samples.row.name,
            samples.place,
            samples.mean,
            samples.sigma
        ));
    }
    Ok(())
}

/// Four significant digits at most, without trailing zeros.
pub fn figure(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let magnitude = value.abs().log10().floor() as i32;
    let decimals = (3 - magnitude).clamp(0, 6) as usize;
    let text = format!("{value:.decimals$}");
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        text
    }
}

fn signed(value: f64) -> String {
    let text = figure(value);
    if value >= 0.0 {
        format!("+{text}")
    } else {
        text
    }
}

/// The pins and a paragraph of a cell that a datasheet can be written for.
fn cell_words(cell: &str) -> Result<(String, Vec<[String; 3]>), String> {
    use crate::cell::PinSet;
    use crate::cells::OpampPin;
    if cell != "opamp" {
        return Err(format!(
            "there are no pin table and words for the cell {cell}"
        ));
    }
    let pins = OpampPin::ALL
        .iter()
        .map(|pin| {
            let (kind, function) = match pin {
                OpampPin::Vinp => ("analog input", "non-inverting input"),
                OpampPin::Vinn => ("analog input", "inverting input"),
                OpampPin::Vout => ("analog output", "output, at high impedance while EN is low"),
                OpampPin::En => (
                    "digital input",
                    "enable, active high; while it is low no branch conducts",
                ),
                OpampPin::Vdd => ("power", "supply"),
                OpampPin::Vss => ("ground", "ground and substrate"),
            };
            [
                pin.name().to_string(),
                kind.to_string(),
                function.to_string(),
            ]
        })
        .collect();
    let words = "The two-stage Miller op-amp that buffers the charge pump of a PLL on IHP SG13G2, built from the kit's 1.2 V sg13_lv_nmos and sg13_lv_pmos devices. Every figure here is of the netlist that sign-off extracts from its layout with wire resistance and capacitance, and every bench runs it as a unity-gain follower at vcm into CL.".to_string();
    Ok((words, pins))
}

/// A corner parameter's heading and value as the conditions table prints them.
fn parameter(name: &str, value: f64) -> (String, String) {
    match name {
        "cload" => ("CL (pF)".to_string(), figure(value * 1e12)),
        "vcm" => ("vcm (V)".to_string(), figure(value)),
        other => (other.to_string(), format!("{value}")),
    }
}

/// The SVG's path relative to the datasheet, datasheet/NAME_STEM.svg.
pub fn svg_name(config: &Configuration, plot: &Plot) -> String {
    let place = match plot.kind {
        Kind::Offset => format!("_{}", plot.places[0].folder()),
        _ => String::new(),
    };
    format!("datasheet/{}_{}{place}.svg", config.name, plot.kind.stem())
}

/// Where a plot's data come from, in words.
fn source_words(sheet: &Sheet, plot: &Plot) -> String {
    let deck = sheet
        .config
        .bench(&plot.bench)
        .map_or(plot.bench.clone(), |b| b.source().to_string());
    let folders = match plot.kind {
        Kind::Offset => format!(
            "spec/{}/{}_sample_1/ to _sample_{}/",
            plot.bench,
            plot.places[0].folder(),
            plot.folders.len()
        ),
        _ => format!(
            "spec/{}/CORNER/ at {}",
            plot.bench,
            plot.places
                .iter()
                .map(Place::label)
                .collect::<Vec<_>>()
                .join(", ")
        ),
    };
    format!(
        "Drawn from {} ({}), which {deck} writes with wrdata into each of its run folders, here {folders} of build/signoff/{}.",
        plot.kind.file(),
        plot.kind.columns(),
        sheet.config.name
    )
}

fn plot_words(kind: Kind) -> &'static str {
    match kind {
        Kind::LoopGain => "The loop gain of the follower, broken at VINN by the ac bench's double injection, at every corner. The UGF is where the gain falls through 0 dB, and the phase margin is the phase there above −180°.",
        Kind::Wake => "VOUT from EN rising with VOUT at 0 V, at every corner, and EN at the first corner, up to the wake row's limit after EN's midpoint.",
        Kind::Offset => "The offset of every mismatch sample, with the row's limits and the run's mean ± 3σ.",
        Kind::Psrr => "The follower's rejection of a signal on VDD, −20·log10 of VOUT over VDD, at every corner.",
        Kind::Noise => "The input-referred noise density of the follower at every corner, from a noise run of ten points a decade beside the bench's own three.",
    }
}

const HEADER: &str = "generated by echpole datasheet from the configuration and its last sign-off run (report.json, spec/table.md, spec/values.csv and the data files that the benches write into their run folders); .ci/run writes it again after sign-off and fails when a figure or a plot differs from this copy, the run's commit and date aside; do not edit";

/// The datasheet in Markdown, its plots named as `svg_name` gives.
pub fn markdown(sheet: &Sheet) -> Result<String, String> {
    let config = &sheet.config;
    let (words, pins) = cell_words(&sheet.cell)?;
    let mut text = format!(
        "<!-- {HEADER} -->\n# {} datasheet\n\n{words}\n\n",
        config.name
    );
    let _ = writeln!(
        text,
        "{RUN_LINE}`signoff run {}` on commit {}, whose report.json was written on {}.\n",
        config.path, sheet.label.commit, sheet.label.date
    );
    let _ = writeln!(
        text,
        "The run's verdict is SIGNOFF {} and its spec check {} (build/signoff/{}/report.json). Every open item stands in signoff/pending.\n",
        sheet.report.verdict,
        if sheet.report.spec_status == "pass" {
            "passed".to_string()
        } else {
            format!("ended as {}", sheet.report.spec_status)
        },
        config.name
    );

    // pins
    let _ = writeln!(
        text,
        "## Pins\n\n| pin | kind | function |\n| --- | --- | --- |"
    );
    for [name, kind, function] in &pins {
        let _ = writeln!(text, "| {name} | {kind} | {function} |");
    }

    // conditions
    let mut names: Vec<&String> = Vec::new();
    for corner in &config.corners {
        for name in corner.params.keys() {
            if !names.contains(&name) {
                names.push(name);
            }
        }
    }
    let _ = writeln!(
        text,
        "\n## Conditions\n\nEvery row is judged at each of these corners, which set the kit's MOS models, the temperature, the supply and the benches' parameters.\n"
    );
    let mut head = "| corner | process | temperature (°C) | VDD (V) |".to_string();
    let mut rule = "| --- | --- | --- | --- |".to_string();
    for name in &names {
        let _ = write!(head, " {} |", parameter(name, 0.0).0);
        rule.push_str(" --- |");
    }
    let _ = writeln!(text, "{head}\n{rule}");
    for corner in &config.corners {
        let mut line = format!(
            "| {} | {} | {} | {} |",
            corner.name,
            corner.process,
            corner.temp,
            figure(corner.vdd)
        );
        for name in &names {
            let cell = corner
                .params
                .get(*name)
                .map_or("–".to_string(), |v| parameter(name, *v).1);
            let _ = write!(line, " {cell} |");
        }
        let _ = writeln!(text, "{line}");
    }
    for row in config.rows.iter().filter(|r| r.sampled()) {
        let places: Vec<String> = config.places(row).iter().map(Place::label).collect();
        let _ = writeln!(
            text,
            "\n{} runs on {} fixed-seed mismatch samples at {}{}.",
            row.name,
            row.samples.unwrap_or(0),
            places.join(", "),
            row.statistic
                .as_deref()
                .map_or(String::new(), |s| format!(", judged on its {s}"))
        );
    }

    // rows
    let _ = writeln!(
        text,
        "\n## Figures\n\nEach row at every corner where it is judged, from spec/values.csv of the run, with its limit. The least margin is how far the row's worst corner lies inside its limit, in the row's unit, and is negative where a stretch row misses. A Monte Carlo row gives the ends of mean ± 3σ. The status is signoff's, from spec/table.md, and a stretch row gates nothing.\n"
    );
    let mut head = "| row | limit | unit |".to_string();
    let mut rule = "| --- | --- | --- |".to_string();
    for corner in &config.corners {
        let _ = write!(head, " {} |", corner.name);
        rule.push_str(" --- |");
    }
    let _ = writeln!(text, "{head} least margin | status |\n{rule} --- | --- |");
    for line in &sheet.lines {
        let name = if line.point.is_empty() {
            line.row.name.clone()
        } else {
            format!("{} at {}", line.row.name, line.point)
        };
        let mut out = format!("| {name} | {} | {} |", line.row.limit(), line.row.unit());
        for cell in &line.cells {
            let _ = write!(
                out,
                " {} |",
                cell.as_ref().map_or("–".to_string(), Reading::text)
            );
        }
        let least = line.least.as_ref().map_or("–".to_string(), |(m, at)| {
            format!("{} at {at}", signed(*m))
        });
        let _ = writeln!(out, " {least} | {} |", line.status);
        text.push_str(&out);
    }
    let mut notes = Vec::new();
    for row in config.rows.iter().filter(|r| config.of_bench(r)) {
        let mut note = row.name.clone();
        if let Some(about) = &row.about {
            let _ = write!(note, ", {about},");
        }
        match (&row.corners, &row.reason) {
            (Some(corners), Some(reason)) => {
                let _ = write!(
                    note,
                    " is judged at {} alone because {reason}",
                    corners.join(", ")
                );
            }
            (Some(corners), None) => {
                let _ = write!(note, " is judged at {} alone", corners.join(", "));
            }
            _ if row.about.is_some() => {
                note.pop();
            }
            _ => continue,
        }
        notes.push(format!("- {note}."));
    }
    if !notes.is_empty() {
        let _ = writeln!(text, "\n{}", notes.join("\n"));
    }

    // Monte Carlo
    for samples in sheet.samples.iter().flatten() {
        let unit = samples.row.unit();
        let _ = writeln!(
            text,
            "\n## {} over mismatch\n\nvalues.csv keeps only mean ± 3σ of a Monte Carlo row, so the {} bench writes each sample's figure into offset.data in the sample's own run folder. Over the {} samples at {} the mean is {} {unit} and σ is {} {unit}, and the worst sample is sample {} at {} {unit}.",
            samples.row.name,
            samples.row.source(),
            samples.values.len(),
            samples.place,
            figure(samples.mean),
            figure(samples.sigma),
            samples.worst.0,
            figure(samples.worst.1)
        );
    }

    // layout
    if !sheet.layout.is_empty() {
        let _ = writeln!(
            text,
            "\n## Area\n\nThe layout's rows, which signoff measures on the bounding box of the layout of {} (spec/values.csv, and report.json's figures).\n\n| row | limit | value | unit | margin | status |\n| --- | --- | --- | --- | --- | --- |",
            sheet.cell
        );
        for line in &sheet.layout {
            let value = line.cells[0]
                .as_ref()
                .map_or("–".to_string(), Reading::text);
            let margin = line
                .least
                .as_ref()
                .map_or("–".to_string(), |(m, _)| signed(*m));
            let _ = writeln!(
                text,
                "| {} | {} | {value} | {} | {margin} | {} |",
                line.row.name,
                line.row.limit(),
                line.row.unit(),
                line.status
            );
        }
    }

    // plots
    let _ = writeln!(text, "\n## Plots");
    for outcome in &sheet.plots {
        let plot = &outcome.plot;
        let title = match plot.kind {
            Kind::Offset => format!("{} at {}", plot.kind.title(), plot.places[0].label()),
            _ => plot.kind.title().to_string(),
        };
        let _ = writeln!(text, "\n### {title}\n");
        match &outcome.drawing {
            Drawing::Drawn(_) => {
                let _ = writeln!(
                    text,
                    "![{title}]({})\n\n{} {}",
                    svg_name(config, plot),
                    plot_words(plot.kind),
                    source_words(sheet, plot)
                );
            }
            Drawing::Pending(key) => {
                let _ = writeln!(
                    text,
                    "Pending ({key}): the run left no {} in spec/{}/.",
                    plot.kind.file(),
                    plot.bench
                );
            }
        }
    }
    Ok(text)
}

/// The datasheet and its SVGs, each by its path relative to the output folder.
pub fn render(sheet: &Sheet) -> Result<Vec<(String, String)>, String> {
    let mut files = vec![(
        format!("{}_datasheet.md", sheet.config.name),
        markdown(sheet)?,
    )];
    for outcome in &sheet.plots {
        if let Drawing::Drawn(figure) = &outcome.drawing {
            files.push((
                svg_name(&sheet.config, &outcome.plot),
                crate::plot::svg(figure)?,
            ));
        }
    }
    Ok(files)
}

/// The plots of a datasheet already in `out`, datasheet/NAME_*.svg.
fn plots_in(out: &Path, name: &str) -> Vec<String> {
    let Ok(entries) = std::fs::read_dir(out.join("datasheet")) else {
        return Vec::new();
    };
    let mut found: Vec<String> = entries
        .filter_map(|e| e.ok())
        .filter_map(|e| e.file_name().to_str().map(str::to_string))
        .filter(|f| f.starts_with(&format!("{name}_")) && f.ends_with(".svg"))
        .map(|f| format!("datasheet/{f}"))
        .collect();
    found.sort();
    found
}

/// Writes every file into a folder beside `out` first and then moves each into place, and
/// removes the plots of this datasheet that the new one no longer draws.
pub fn write(out: &Path, name: &str, files: &[(String, String)]) -> Result<(), String> {
    let staging = out.join(format!(".{name}_datasheet.new"));
    let _ = std::fs::remove_dir_all(&staging);
    for (path, text) in files {
        crate::files::write(&staging.join(path), text)?;
    }
    let stale: Vec<String> = plots_in(out, name)
        .into_iter()
        .filter(|old| !files.iter().any(|(path, _)| path == old))
        .collect();
    for (path, _) in files {
        let target = out.join(path);
        if let Some(folder) = target.parent() {
            std::fs::create_dir_all(folder)
                .map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
        }
        std::fs::rename(staging.join(path), &target)
            .map_err(|e| format!("cannot move {} into place: {e}", target.display()))?;
    }
    for old in stale {
        let _ = std::fs::remove_file(out.join(old));
    }
    let _ = std::fs::remove_dir_all(&staging);
    Ok(())
}

/// The lines of two datasheets that differ, leaving out the line that names the run's commit
/// and date.
/// Two numbers of a line that differ by no more than this, in the row's unit, count as the same
/// figure. It is ngspice's current tolerance of 1 pA in the nA of the power-down row, whose
/// 64 pA at ss_cold moved by 0.08 pA between two runs of the same tree; every other row prints
/// coarser than this.
pub const FIGURE_TOLERANCE: f64 = 1e-3;

/// Whether two lines hold the same words and, where both hold a number, the same figure within
/// FIGURE_TOLERANCE.
fn same_figures(a: &str, b: &str) -> bool {
    if a == b {
        return true;
    }
    let (left, right): (Vec<&str>, Vec<&str>) = (
        a.split_whitespace().collect(),
        b.split_whitespace().collect(),
    );
    left.len() == right.len()
        && left.iter().zip(&right).all(|(x, y)| {
            x == y
                || match (x.parse::<f64>(), y.parse::<f64>()) {
                    (Ok(u), Ok(v)) => {
                        u.is_finite() && v.is_finite() && (u - v).abs() <= FIGURE_TOLERANCE
                    }
                    _ => false,
                }
        })
}

pub fn differing_lines(committed: &str, fresh: &str) -> Vec<String> {
    let kept = |text: &str| -> Vec<String> {
        text.lines()
            .filter(|l| !l.starts_with(RUN_LINE))
            .map(str::to_string)
            .collect()
    };
    let (old, new) = (kept(committed), kept(fresh));
    let mut found = Vec::new();
    for k in 0..old.len().max(new.len()) {
        match (old.get(k), new.get(k)) {
            (Some(a), Some(b)) if same_figures(a, b) => {}
            (a, b) => found.push(format!(
                "committed: {}\n  fresh:     {}",
                a.map_or("(none)", String::as_str),
                b.map_or("(none)", String::as_str)
            )),
        }
    }
    found
}

/// What differs between a datasheet just made and the committed copy in `committed`, laid out
/// as the output folder is: the figures of the Markdown and every plot, byte for byte.
pub fn differences(committed: &Path, name: &str, files: &[(String, String)]) -> Vec<String> {
    let mut found = Vec::new();
    for (path, fresh) in files {
        let old = committed.join(path);
        match std::fs::read_to_string(&old) {
            Err(_) => found.push(format!("{path} is not in the committed copy")),
            Ok(text) if path.ends_with(".md") => {
                found.extend(
                    differing_lines(&text, fresh)
                        .into_iter()
                        .map(|d| format!("{path}:\n  {d}")),
                );
            }
            Ok(text) if &text != fresh => found.push(format!("{path} differs")),
            Ok(_) => {}
        }
    }
    for old in plots_in(committed, name) {
        if !files.iter().any(|(path, _)| *path == old) {
            found.push(format!("{old} is committed but no longer drawn"));
        }
    }
    found
}

/// The commit that the project's root is on.
fn commit(root: &Path) -> Result<String, String> {
    let output = std::process::Command::new("git")
        .arg("-C")
        .arg(root)
        .args(["rev-parse", "HEAD"])
        .output()
        .map_err(|e| format!("cannot run git: {e}"))?;
    if !output.status.success() {
        return Err(format!(
            "git rev-parse names no commit in {}: {}",
            root.display(),
            String::from_utf8_lossy(&output.stderr).trim()
        ));
    }
    Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
}

/// The time that report.json was written, the end of the run, in UTC.
fn run_date(report: &Path) -> Result<String, String> {
    let modified = std::fs::metadata(report)
        .and_then(|m| m.modified())
        .map_err(|e| format!("cannot read the time of {}: {e}", report.display()))?;
    let date: chrono::DateTime<chrono::Utc> = modified.into();
    Ok(date.format("%Y-%m-%d %H:%M UTC").to_string())
}

/// Reads the configuration and its last run under `root`, writes the datasheet and its plots
/// into `out`, and, with `against`, fails when a figure or plot differs from that copy.
pub fn run_cli(
    root: &Path,
    config: &Path,
    out: &Path,
    against: Option<&Path>,
) -> Result<(), String> {
    let config = Configuration::load(root, config)?;
    let name = config.name.clone();
    let run = run_folder(root, &config);
    let pending = Pending::parse(&crate::files::read(&root.join("signoff/pending"))?);
    let label = RunLabel {
        commit: commit(root)?,
        date: run_date(&run.join("report.json"))?,
    };
    let sheet = gather(config, &run, &pending, label)?;
    let files = render(&sheet)?;
    let found = against.map(|committed| differences(committed, &name, &files));
    write(out, &name, &files)?;
    let pending_count = sheet
        .plots
        .iter()
        .filter(|p| matches!(p.drawing, Drawing::Pending(_)))
        .count();
    println!(
        "datasheet: {} rows, {} plots drawn and {pending_count} pending, {}",
        sheet.lines.len() + sheet.layout.len(),
        files.len() - 1,
        out.join(&files[0].0).display()
    );
    match found {
        Some(found) if !found.is_empty() => Err(format!(
            "{} differences from the committed datasheet:\n{}",
            found.len(),
            found.join("\n")
        )),
        _ => Ok(()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_figure_moved_within_the_tolerance_is_the_same_and_past_it_differs() {
        let committed = "| powerdown_current | at most 100 | nA | 0.06449 | +49.9 at ff_hot |";
        let close = "| powerdown_current | at most 100 | nA | 0.06457 | +49.9 at ff_hot |";
        let far = "| powerdown_current | at most 100 | nA | 0.06560 | +49.9 at ff_hot |";
        let worded = "| powerdown_current | at most 100 | nA | 0.06449 | +49.9 at ff_cold |";
        assert!(differing_lines(committed, close).is_empty());
        assert!(differing_lines(close, committed).is_empty());
        assert_eq!(differing_lines(committed, far).len(), 1);
        assert_eq!(differing_lines(far, committed).len(), 1);
        assert_eq!(differing_lines(committed, worded).len(), 1);
    }

    #[test]
    fn the_least_margin_is_picked_in_either_order() {
        let tt = (3.4, "tt".to_string());
        let hot = (1.4, "ss_hot".to_string());
        for margins in [vec![tt.clone(), hot.clone()], vec![hot.clone(), tt.clone()]] {
            assert_eq!(least_margin(&margins), Some(hot.clone()));
        }
        let missed = (-3.2, "ss_hot".to_string());
        for margins in [
            vec![tt.clone(), missed.clone()],
            vec![missed.clone(), tt.clone()],
        ] {
            assert_eq!(least_margin(&margins), Some(missed.clone()));
        }
        assert_eq!(least_margin(&[]), None);
    }

    #[test]
    fn a_spread_takes_the_margin_of_its_nearer_end() {
        let row: SpecRow = toml::from_str(
            "name = \"input_offset\"\nfigure = \"dc.vos_mv\"\nmin = -6\nmax = 6\nsamples = 40\nstatistic = \"3sigma\"\n",
        )
        .unwrap();
        assert_eq!(Reading::Spread(-2.75, 3.85).margin(&row), Some(6.0 - 3.85));
        assert_eq!(Reading::Spread(-4.5, 1.0).margin(&row), Some(1.5));
        assert_eq!(Reading::Pending("k".to_string()).margin(&row), None);
    }

    #[test]
    fn figures_keep_four_digits() {
        assert_eq!(figure(15310.518), "15311");
        assert_eq!(figure(63.3864), "63.39");
        assert_eq!(figure(0.0644949), "0.06449");
        assert_eq!(figure(-0.94), "-0.94");
        assert_eq!(figure(1.2), "1.2");
        assert_eq!(signed(1.4475), "+1.448");
        assert_eq!(signed(-3.244), "-3.244");
    }

    #[test]
    fn the_worst_sample_is_the_furthest_from_zero() {
        let row: SpecRow =
            toml::from_str("name = \"input_offset\"\nfigure = \"dc.vos_mv\"\nsamples = 3\n")
                .unwrap();
        let samples = Samples::of(&row, "tt", vec![0.5, -2.5, 2.0]).unwrap();
        assert_eq!(samples.worst, (2, -2.5));
        assert!(Samples::of(&row, "tt", Vec::new()).is_err());
    }

    #[test]
    fn only_the_run_line_may_differ() {
        let committed = "# opamp datasheet\nThese figures come from `signoff run` on commit a, whose report.json was written on 2026-01-01.\n| dc_gain | 63.39 |\n";
        let same = committed
            .replace("commit a", "commit b")
            .replace("2026-01-01", "2026-02-02");
        assert!(differing_lines(committed, &same).is_empty());
        let moved = committed.replace("63.39", "63.40");
        let found = differing_lines(committed, &moved);
        assert_eq!(found.len(), 1);
        assert!(found[0].contains("63.40"), "{}", found[0]);
        let longer = format!("{committed}| ugf | 27.53 |\n");
        assert_eq!(differing_lines(committed, &longer).len(), 1);
    }
}
