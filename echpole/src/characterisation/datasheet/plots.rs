//! The datasheet's plots, each drawn from the data file that one bench writes with wrdata into
//! its run folder at every place where its rows are judged.

use std::path::{Path, PathBuf};

use super::config::{Configuration, Place, SpecRow};
use super::run::Data;
use crate::plot::{self, Axis, Bar, Curve, Figure, Guide, Legend, Panel, Stroke};

/// The plots that a datasheet can hold, each from its own bench.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Kind {
    LoopGain,
    Wake,
    Offset,
    Psrr,
    Noise,
}

impl Kind {
    /// The bench that writes the data, where it is not a Monte Carlo row's own.
    fn bench(self) -> &'static str {
        match self {
            Kind::LoopGain => "ac",
            Kind::Wake => "wake",
            Kind::Offset => "dc",
            Kind::Psrr => "psrr",
            Kind::Noise => "noise",
        }
    }

    pub fn file(self) -> &'static str {
        match self {
            Kind::LoopGain => "loop_gain.data",
            Kind::Wake => "wake.data",
            Kind::Offset => "offset.data",
            Kind::Psrr => "psrr.data",
            Kind::Noise => "noise.data",
        }
    }

    /// The columns that the plot reads, in the file's order.
    pub fn columns(self) -> &'static str {
        match self {
            Kind::LoopGain => "frequency, loop_db, loop_deg",
            Kind::Wake => "time, v(out), v(en)",
            Kind::Offset => "vos_mv",
            Kind::Psrr => "frequency, rejection_db",
            Kind::Noise => "frequency, inoise_spectrum",
        }
    }

    pub fn stem(self) -> &'static str {
        match self {
            Kind::LoopGain => "loop_gain",
            Kind::Wake => "wake",
            Kind::Offset => "offset",
            Kind::Psrr => "psrr",
            Kind::Noise => "noise",
        }
    }

    pub fn title(self) -> &'static str {
        match self {
            Kind::LoopGain => "Loop gain and phase",
            Kind::Wake => "Wake from EN",
            Kind::Offset => "Offset over mismatch",
            Kind::Psrr => "PSRR over frequency",
            Kind::Noise => "Input-referred noise over frequency",
        }
    }
}

/// One plot of a configuration: its kind, the bench whose runs it reads and where.
#[derive(Clone, Debug, PartialEq)]
pub struct Plot {
    pub kind: Kind,
    pub bench: String,
    /// The run folders under spec/BENCH that it reads.
    pub folders: Vec<String>,
    /// The places of its curves, one per folder; none for the offset's samples.
    pub places: Vec<Place>,
    /// The rows whose pending keys can excuse its data.
    pub rows: Vec<SpecRow>,
}

impl Plot {
    pub fn paths(&self, spec: &Path) -> Vec<PathBuf> {
        self.folders
            .iter()
            .map(|f| spec.join(&self.bench).join(f).join(self.kind.file()))
            .collect()
    }
}

/// The mismatch samples' run folders of a Monte Carlo row at `place`: PLACE_sample_N.
pub fn sample_folders(row: &SpecRow, place: &Place) -> Vec<String> {
    (1..=row.samples.unwrap_or(0))
        .map(|n| format!("{}_sample_{n}", place.folder()))
        .collect()
}

/// The plots that the configuration's benches give, in the datasheet's order.
pub fn plots(config: &Configuration) -> Vec<Plot> {
    let mut plots = Vec::new();
    for kind in [
        Kind::LoopGain,
        Kind::Wake,
        Kind::Offset,
        Kind::Psrr,
        Kind::Noise,
    ] {
        if kind == Kind::Offset {
            // the histogram of every Monte Carlo offset row, from its own bench
            for row in config
                .rows
                .iter()
                .filter(|r| r.sampled() && r.figure.ends_with(".vos_mv"))
            {
                for place in config.places(row) {
                    plots.push(Plot {
                        kind,
                        bench: row.source().to_string(),
                        folders: sample_folders(row, &place),
                        places: vec![place],
                        rows: vec![row.clone()],
                    });
                }
            }
            continue;
        }
        if config.bench(kind.bench()).is_none() {
            continue;
        }
        let places = config.bench_places(kind.bench());
        plots.push(Plot {
            kind,
            bench: kind.bench().to_string(),
            folders: places.iter().map(Place::folder).collect(),
            places,
            rows: config
                .rows
                .iter()
                .filter(|r| r.source() == kind.bench())
                .cloned()
                .collect(),
        });
    }
    plots
}

const WIDE: (u32, u32) = (760, 400);

/// The figure of a plot from its data, one file per folder in order.
pub fn figure(plot: &Plot, data: &[Data]) -> Result<Figure, String> {
    match plot.kind {
        Kind::LoopGain => loop_gain(plot, data),
        Kind::Wake => wake(plot, data),
        Kind::Offset => {
            let samples = data
                .iter()
                .map(|d| d.column("vos_mv").map(|c| c[0]))
                .collect::<Result<Vec<f64>, String>>()?;
            let row = plot.rows.first().ok_or("an offset plot without its row")?;
            Ok(histogram(&samples, row, &plot.places[0].label()))
        }
        Kind::Psrr => spectrum(plot, data, "rejection_db", 1.0, "PSRR (dB)", false),
        Kind::Noise => spectrum(
            plot,
            data,
            "inoise_spectrum",
            1e9,
            "input noise (nV/√Hz)",
            true,
        ),
    }
}

fn range_of(curves: &[Curve], axis: fn(&(f64, f64)) -> f64) -> Result<(f64, f64), String> {
    let values: Vec<f64> = curves
        .iter()
        .flat_map(|c| c.points.iter().map(axis))
        .filter(|v| v.is_finite())
        .collect();
    let low = values.iter().copied().fold(f64::INFINITY, f64::min);
    let high = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if !(low.is_finite() && high.is_finite()) {
        return Err("the data hold no finite point".to_string());
    }
    Ok((low, high))
}

/// The curves of one column over another, a curve per place.
fn curves(plot: &Plot, data: &[Data], x: &str, y: &str, scale: f64) -> Result<Vec<Curve>, String> {
    plot.places
        .iter()
        .zip(data)
        .enumerate()
        .map(|(k, (place, d))| {
            let points = d
                .points(x, y)?
                .into_iter()
                .map(|(a, b)| (a, b * scale))
                .collect();
            Ok(Curve::new(&place.label(), points, k))
        })
        .collect()
}

/// A guide at each limit of the rows in `unit`.
fn limit_guides(rows: &[SpecRow], unit: &str, place: impl Fn(f64) -> f64) -> Vec<(f64, String)> {
    let mut guides = Vec::new();
    for row in rows.iter().filter(|r| r.unit() == unit && !r.sampled()) {
        for (words, limit) in [("at least", row.min), ("at most", row.max)] {
            if let Some(limit) = limit {
                guides.push((place(limit), format!("{} {words} {limit} {unit}", row.name)));
            }
        }
    }
    guides
}

fn loop_gain(plot: &Plot, data: &[Data]) -> Result<Figure, String> {
    let gain = curves(plot, data, "frequency", "loop_db", 1.0)?;
    let phase = curves(plot, data, "frequency", "loop_deg", 1.0)?;
    let (f_low, f_high) = range_of(&gain, |p| p.0)?;
    let frequency = Axis::log("frequency (Hz)", f_low, f_high);
    let (g_low, g_high) = plot::nice_range(range_of(&gain, |p| p.1).map(|(a, b)| [a, b])?)
        .ok_or("the loop gain holds no finite point")?;
    let (p_low, p_high) = plot::nice_range(range_of(&phase, |p| p.1).map(|(a, b)| [a, b])?)
        .ok_or("the loop phase holds no finite point")?;

    let mut top = Panel::new(
        "Loop gain",
        frequency.clone(),
        Axis::linear("loop gain (dB)", g_low, g_high),
    );
    top.curves = gain;
    top.guides.push(Guide::Horizontal(0.0, "0 dB".to_string()));
    for (at, label) in limit_guides(&plot.rows, "dB", |v| v) {
        top.guides.push(Guide::Horizontal(at, label));
    }
    let crossings = limit_guides(&plot.rows, "MHz", |v| v * 1e6);

    // a phase-margin row sets the phase that the loop must stay above at the crossover
    let mut bottom = Panel::new(
        "Loop phase",
        frequency,
        Axis::linear("loop phase (deg)", p_low.min(-180.0), p_high),
    );
    bottom.curves = phase;
    for (margin, label) in limit_guides(&plot.rows, "deg", |v| v) {
        bottom.guides.push(Guide::Horizontal(
            margin - 180.0,
            format!("{} deg, {label}", margin - 180.0),
        ));
    }
    top.legend = Legend::LowerLeft;
    bottom.legend = Legend::LowerLeft;
    for (at, label) in crossings {
        top.guides.push(Guide::Vertical(at, label.clone()));
        bottom.guides.push(Guide::Vertical(at, label));
    }
    Ok(Figure {
        panels: vec![top, bottom],
        columns: 1,
        panel_size: WIDE,
    })
}

/// The time of the first point at or above half of the largest value, the enable's midpoint.
pub fn midpoint(points: &[(f64, f64)]) -> Option<f64> {
    let top = points.iter().map(|p| p.1).fold(f64::NEG_INFINITY, f64::max);
    points.iter().find(|p| p.1 >= top / 2.0).map(|p| p.0)
}

fn wake(plot: &Plot, data: &[Data]) -> Result<Figure, String> {
    let first = data.first().ok_or("a wake plot without data")?;
    let enable = first.points("time", "v(en)")?;
    let end = first.column("time")?.last().copied().unwrap_or(0.0);
    // the row's limit after EN rises, where the run is longer
    let limit = plot
        .rows
        .iter()
        .filter(|r| r.unit() == "ns")
        .find_map(|r| r.max)
        .map(|ns| ns * 1e-9);
    let shown = match (limit, midpoint(&enable)) {
        (Some(limit), Some(rise)) => (rise + limit).min(end),
        _ => end,
    };
    let nanoseconds = |points: Vec<(f64, f64)>| -> Vec<(f64, f64)> {
        points.into_iter().map(|(t, v)| (t * 1e9, v)).collect()
    };
    let mut panel = Panel::new(
        "VOUT after EN rises",
        Axis::linear("time (ns)", 0.0, shown * 1e9),
        Axis::linear("voltage (V)", 0.0, 1.0),
    );
    for (k, (place, d)) in plot.places.iter().zip(data).enumerate() {
        panel.curves.push(Curve::new(
            &format!("VOUT {}", place.label()),
            nanoseconds(d.points("time", "v(out)")?),
            k,
        ));
    }
    let mut en = Curve::new(
        &format!("EN {}", plot.places[0].label()),
        nanoseconds(enable),
        plot::DARK,
    );
    en.stroke = Stroke::Dashed;
    panel.curves.push(en);
    panel.legend = Legend::LowerRight;
    let (_, high) = range_of(&panel.curves, |p| p.1)?;
    let step = plot::nice_step(high, 6.0);
    panel.y = Axis::linear("voltage (V)", 0.0, (high / step).ceil() * step);
    Ok(Figure {
        panels: vec![panel],
        columns: 1,
        panel_size: WIDE,
    })
}

/// The bins of a histogram over `samples`, about eight of a round width.
pub fn bins(samples: &[f64]) -> Vec<Bar> {
    let low = samples.iter().copied().fold(f64::INFINITY, f64::min);
    let high = samples.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if !(low.is_finite() && high.is_finite()) {
        return Vec::new();
    }
    let step = plot::nice_step((high - low).max(1e-9), 8.0);
    let start = (low / step).floor() * step;
    let count = (((high - start) / step).floor() as usize + 1).max(1);
    let mut bars: Vec<Bar> = (0..count)
        .map(|k| Bar {
            low: start + k as f64 * step,
            high: start + (k + 1) as f64 * step,
            count: 0,
        })
        .collect();
    for &value in samples {
        let k = (((value - start) / step).floor() as usize).min(count - 1);
        bars[k].count += 1;
    }
    bars
}

/// Mean and σ of samples, σ with n − 1 as signoff takes it.
pub fn mean_sigma(samples: &[f64]) -> (f64, f64) {
    let n = samples.len() as f64;
    let mean = samples.iter().sum::<f64>() / n;
    let square = samples.iter().map(|v| (v - mean).powi(2)).sum::<f64>();
    (mean, (square / (n - 1.0).max(1.0)).sqrt())
}

fn histogram(samples: &[f64], row: &SpecRow, place: &str) -> Figure {
    let (mean, sigma) = mean_sigma(samples);
    let bars = bins(samples);
    let limits: Vec<f64> = [row.min, row.max].into_iter().flatten().collect();
    let ends = [mean - 3.0 * sigma, mean + 3.0 * sigma];
    let (low, high) = plot::nice_range(
        samples
            .iter()
            .copied()
            .chain(limits.iter().copied())
            .chain(ends)
            .chain(bars.iter().flat_map(|b| [b.low, b.high])),
    )
    .unwrap_or((-1.0, 1.0));
    let tallest = bars.iter().map(|b| b.count).max().unwrap_or(0);
    let unit = row.unit();
    let mut panel = Panel::new(
        &format!("{} over {} samples at {place}", row.name, samples.len()),
        Axis::linear(&format!("{} ({unit})", row.figure), low, high),
        Axis::linear("samples", 0.0, (tallest + 1) as f64),
    );
    panel.bars = bars;
    for limit in limits {
        panel
            .guides
            .push(Guide::Vertical(limit, format!("limit {limit} {unit}")));
    }
    panel
        .guides
        .push(Guide::Vertical(ends[0], "mean − 3σ".to_string()));
    panel
        .guides
        .push(Guide::Vertical(ends[1], "mean + 3σ".to_string()));
    Figure {
        panels: vec![panel],
        columns: 1,
        panel_size: WIDE,
    }
}

fn spectrum(
    plot: &Plot,
    data: &[Data],
    column: &str,
    scale: f64,
    label: &str,
    log: bool,
) -> Result<Figure, String> {
    let curves = curves(plot, data, "frequency", column, scale)?;
    let (f_low, f_high) = range_of(&curves, |p| p.0)?;
    let (low, high) = range_of(&curves, |p| p.1)?;
    let guides = limit_guides(
        &plot.rows,
        plot.rows.first().map_or("", |r| r.unit()),
        |v| v,
    );
    let with_limits = guides.iter().map(|g| g.0).chain([low, high]);
    let y = if log {
        let (low, high) = with_limits.fold((low, high), |(a, b), v| (a.min(v), b.max(v)));
        Axis::log(label, low, high)
    } else {
        let (low, high) = plot::nice_range(with_limits).ok_or("no finite point")?;
        Axis::linear(label, low, high)
    };
    let title = if plot.kind == Kind::Psrr {
        "Rejection of a signal on VDD"
    } else {
        "Input-referred noise"
    };
    let mut panel = Panel::new(title, Axis::log("frequency (Hz)", f_low, f_high), y);
    panel.curves = curves;
    for (at, text) in guides {
        panel.guides.push(Guide::Horizontal(at, text));
    }
    Ok(Figure {
        panels: vec![panel],
        columns: 1,
        panel_size: WIDE,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_bins_hold_every_sample_once() {
        let samples = [-1.2, 0.4, 2.1, -0.3, 0.9, -2.0, 1.5, 0.1];
        let bars = bins(&samples);
        assert_eq!(bars.iter().map(|b| b.count).sum::<usize>(), samples.len());
        for value in samples {
            assert_eq!(
                bars.iter()
                    .filter(|b| value >= b.low && value < b.high)
                    .count(),
                1,
                "{value}"
            );
        }
        assert!(bins(&[]).is_empty());
        assert_eq!(bins(&[0.5, 0.5])[0].count, 2);
    }

    #[test]
    fn sigma_is_taken_over_n_minus_one() {
        let (mean, sigma) = mean_sigma(&[1.0, 2.0, 3.0, 4.0]);
        assert_eq!(mean, 2.5);
        assert!((sigma - (5.0f64 / 3.0).sqrt()).abs() < 1e-12);
    }

    #[test]
    fn the_enable_rises_at_half_its_height() {
        let points = [(0.0, 0.0), (1.0, 0.0), (2.0, 0.7), (3.0, 1.2)];
        assert_eq!(midpoint(&points), Some(2.0));
    }
}
