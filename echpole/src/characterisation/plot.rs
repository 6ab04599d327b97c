//! Plots drawn as SVG with plotters, for the datasheet and the compensation sweep. A figure is
//! plain data (panels of curves, bars and guide lines on linear or logarithmic axes), so a test
//! can read back what is drawn, and `svg` renders it. A logarithmic axis is drawn on the decades
//! of its values, with a tick at every decade and light lines at 2 to 9 times each.

use plotters::coord::Shift;
use plotters::element::DashedPathElement;
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};

/// Curve colours, taken in turn.
pub const PALETTE: [RGBColor; 6] = [
    RGBColor(31, 119, 180),
    RGBColor(255, 127, 14),
    RGBColor(44, 160, 44),
    RGBColor(214, 39, 40),
    RGBColor(148, 103, 189),
    RGBColor(60, 60, 60),
];
const GUIDE: RGBColor = RGBColor(110, 110, 110);
/// A curve that is no result of its own, such as a stimulus.
pub const DARK: usize = PALETTE.len() - 1;
const LIGHT: RGBColor = RGBColor(235, 235, 235);
const FONT: &str = "sans-serif";

#[derive(Copy, Clone, Debug, PartialEq)]
pub enum Scale {
    Linear,
    Log,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Axis {
    pub label: String,
    pub low: f64,
    pub high: f64,
    pub scale: Scale,
}

impl Axis {
    pub fn linear(label: &str, low: f64, high: f64) -> Axis {
        Axis {
            label: label.to_string(),
            low,
            high,
            scale: Scale::Linear,
        }
    }

    /// A logarithmic axis over whole decades around `low` to `high`.
    pub fn log(label: &str, low: f64, high: f64) -> Axis {
        Axis {
            label: label.to_string(),
            low: 10f64.powf(low.log10().floor()),
            high: 10f64.powf(high.log10().ceil()),
            scale: Scale::Log,
        }
    }

    /// A value where it is plotted: itself, or its decade on a logarithmic axis.
    pub fn place(&self, value: f64) -> f64 {
        match self.scale {
            Scale::Linear => value,
            Scale::Log => value.log10(),
        }
    }

    fn span(&self) -> Result<(f64, f64), String> {
        let (low, high) = (self.place(self.low), self.place(self.high));
        if !(low.is_finite() && high.is_finite() && high > low) {
            return Err(format!(
                "the axis {} runs from {} to {}",
                self.label, self.low, self.high
            ));
        }
        Ok((low, high))
    }

    fn labels(&self) -> usize {
        match self.scale {
            Scale::Linear => 10,
            Scale::Log => (self.place(self.high) - self.place(self.low)).round() as usize + 1,
        }
    }

    fn tick(&self, placed: f64) -> String {
        match self.scale {
            Scale::Linear => {
                let text = format!("{:.3}", placed);
                let text = text.trim_end_matches('0').trim_end_matches('.');
                if text == "-0" {
                    "0".to_string()
                } else {
                    text.to_string()
                }
            }
            Scale::Log => engineering(10f64.powf(placed)),
        }
    }

    /// Light lines at 2 to 9 times each decade, in plotted coordinates.
    fn minor(&self) -> Vec<f64> {
        if self.scale == Scale::Linear {
            return Vec::new();
        }
        let (low, high) = (self.place(self.low), self.place(self.high));
        let mut lines = Vec::new();
        let mut decade = low.floor();
        while decade < high {
            for k in 2..10 {
                let at = decade + (k as f64).log10();
                if at > low && at < high {
                    lines.push(at);
                }
            }
            decade += 1.0;
        }
        lines
    }
}

/// A value with an SI prefix, as a tick label: 1, 10, 100, 1k, 10M.
pub fn engineering(value: f64) -> String {
    let prefixes = [
        (1e9, "G"),
        (1e6, "M"),
        (1e3, "k"),
        (1.0, ""),
        (1e-3, "m"),
        (1e-6, "µ"),
        (1e-9, "n"),
        (1e-12, "p"),
    ];
    let magnitude = value.abs() * (1.0 + 1e-9);
    let (scale, prefix) = prefixes
        .iter()
        .find(|(scale, _)| magnitude >= *scale)
        .copied()
        .unwrap_or((1e-12, "p"));
    let text = format!("{:.2}", value / scale);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}{prefix}")
}

#[derive(Copy, Clone, Debug, PartialEq)]
pub enum Stroke {
    Solid,
    Dashed,
}

/// A line through points given in the axes' own values.
#[derive(Clone, Debug, PartialEq)]
pub struct Curve {
    pub label: String,
    pub points: Vec<(f64, f64)>,
    pub colour: usize,
    pub stroke: Stroke,
    /// A dot on every point, for a curve of few points.
    pub dots: bool,
}

impl Curve {
    pub fn new(label: &str, points: Vec<(f64, f64)>, colour: usize) -> Curve {
        Curve {
            label: label.to_string(),
            points,
            colour,
            stroke: Stroke::Solid,
            dots: false,
        }
    }
}

/// A grey line across the panel at one value, such as a limit.
#[derive(Clone, Debug, PartialEq)]
pub enum Guide {
    Horizontal(f64, String),
    Vertical(f64, String),
}

/// A bar of a histogram, from `low` to `high` on the x axis.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct Bar {
    pub low: f64,
    pub high: f64,
    pub count: usize,
}

/// The corner of the panel that holds the curves' legend.
#[derive(Copy, Clone, Debug, PartialEq)]
pub enum Legend {
    UpperLeft,
    UpperRight,
    LowerLeft,
    LowerRight,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Panel {
    pub title: String,
    pub x: Axis,
    pub y: Axis,
    pub curves: Vec<Curve>,
    pub bars: Vec<Bar>,
    pub guides: Vec<Guide>,
    pub legend: Legend,
}

impl Panel {
    pub fn new(title: &str, x: Axis, y: Axis) -> Panel {
        Panel {
            title: title.to_string(),
            x,
            y,
            curves: Vec::new(),
            bars: Vec::new(),
            guides: Vec::new(),
            legend: Legend::UpperRight,
        }
    }
}

/// Panels laid out in rows of `columns`, each `panel_size` pixels.
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub panels: Vec<Panel>,
    pub columns: usize,
    pub panel_size: (u32, u32),
}

impl Figure {
    pub fn size(&self) -> (u32, u32) {
        let columns = self.columns.max(1);
        let rows = self.panels.len().div_ceil(columns);
        (
            self.panel_size.0 * columns as u32,
            self.panel_size.1 * rows as u32,
        )
    }
}

fn failed(error: impl std::fmt::Display) -> String {
    format!("plotters: {error}")
}

/// The figure as an SVG document.
pub fn svg(figure: &Figure) -> Result<String, String> {
    if figure.panels.is_empty() {
        return Err("a figure without panels".to_string());
    }
    let columns = figure.columns.max(1);
    let rows = figure.panels.len().div_ceil(columns);
    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, figure.size()).into_drawing_area();
        root.fill(&WHITE).map_err(failed)?;
        let areas = root.split_evenly((rows, columns));
        for (panel, area) in figure.panels.iter().zip(&areas) {
            draw(panel, area)?;
        }
        root.present().map_err(failed)?;
    }
    Ok(text)
}

fn draw(panel: &Panel, area: &DrawingArea<SVGBackend, Shift>) -> Result<(), String> {
    let (x_low, x_high) = panel.x.span()?;
    let (y_low, y_high) = panel.y.span()?;
    let mut chart = ChartBuilder::on(area)
        .caption(&panel.title, (FONT, 18))
        .margin(12)
        .margin_right(28)
        .x_label_area_size(44)
        .y_label_area_size(58)
        .build_cartesian_2d(x_low..x_high, y_low..y_high)
        .map_err(failed)?;

    // grid and axes
    let x_tick = |v: &f64| panel.x.tick(*v);
    let y_tick = |v: &f64| panel.y.tick(*v);
    let mut mesh = chart.configure_mesh();
    mesh.x_desc(panel.x.label.as_str())
        .y_desc(panel.y.label.as_str())
        .x_labels(panel.x.labels())
        .y_labels(panel.y.labels())
        .x_label_formatter(&x_tick)
        .y_label_formatter(&y_tick)
        .light_line_style(LIGHT)
        .max_light_lines(2)
        .label_style((FONT, 13))
        .axis_desc_style((FONT, 14));
    if panel.x.scale == Scale::Log {
        mesh.x_max_light_lines(0);
    }
    if panel.y.scale == Scale::Log {
        mesh.y_max_light_lines(0);
    }
    mesh.draw().map_err(failed)?;
    for x in panel.x.minor() {
        chart
            .draw_series(LineSeries::new([(x, y_low), (x, y_high)], LIGHT))
            .map_err(failed)?;
    }
    for y in panel.y.minor() {
        chart
            .draw_series(LineSeries::new([(x_low, y), (x_high, y)], LIGHT))
            .map_err(failed)?;
    }

    // bars, guides, then curves on top
    let bar_style = PALETTE[0].mix(0.6).filled();
    chart
        .draw_series(panel.bars.iter().map(|bar| {
            Rectangle::new(
                [
                    (panel.x.place(bar.low), y_low),
                    (panel.x.place(bar.high), bar.count as f64),
                ],
                bar_style,
            )
        }))
        .map_err(failed)?;
    chart
        .draw_series(panel.bars.iter().map(|bar| {
            Rectangle::new(
                [
                    (panel.x.place(bar.low), y_low),
                    (panel.x.place(bar.high), bar.count as f64),
                ],
                PALETTE[0].stroke_width(1),
            )
        }))
        .map_err(failed)?;
    // a guide's words lie under a horizontal line and beside the foot of a vertical one,
    // turned inwards in the right part of the panel
    let guide_style = GUIDE.stroke_width(1);
    for guide in &panel.guides {
        let (points, label, at, offset, anchor) = match guide {
            Guide::Horizontal(value, label) => {
                let y = panel.y.place(*value);
                let anchor = Pos::new(HPos::Left, VPos::Top);
                ([(x_low, y), (x_high, y)], label, (x_low, y), (4, 3), anchor)
            }
            Guide::Vertical(value, label) => {
                let x = panel.x.place(*value);
                let line = [(x, y_low), (x, y_high)];
                if (x - x_low) / (x_high - x_low) > 0.6 {
                    let anchor = Pos::new(HPos::Right, VPos::Bottom);
                    (line, label, (x, y_low), (-4, -4), anchor)
                } else {
                    let anchor = Pos::new(HPos::Left, VPos::Bottom);
                    (line, label, (x, y_low), (4, -4), anchor)
                }
            }
        };
        chart
            .draw_series(DashedLineSeries::new(points, 6, 4, guide_style))
            .map_err(failed)?;
        let label_style = (FONT, 12).into_font().color(&GUIDE).pos(anchor);
        chart
            .draw_series(std::iter::once(
                EmptyElement::at(at) + Text::new(label.clone(), offset, label_style),
            ))
            .map_err(failed)?;
    }
    for curve in &panel.curves {
        let colour = PALETTE[curve.colour % PALETTE.len()];
        let style = colour.stroke_width(2);
        let points = visible(panel, curve, |point| chart.backend_coord(point));
        match curve.stroke {
            Stroke::Solid => {
                let series = chart
                    .draw_series(LineSeries::new(points.iter().copied(), style))
                    .map_err(failed)?;
                if !curve.label.is_empty() {
                    series
                        .label(curve.label.as_str())
                        .legend(move |(x, y)| PathElement::new([(x, y), (x + 20, y)], style));
                }
            }
            Stroke::Dashed => {
                let series = chart
                    .draw_series(DashedLineSeries::new(points.iter().copied(), 8, 5, style))
                    .map_err(failed)?;
                if !curve.label.is_empty() {
                    series.label(curve.label.as_str()).legend(move |(x, y)| {
                        DashedPathElement::new([(x, y), (x + 20, y)], 5, 3, style)
                    });
                }
            }
        }
        if curve.dots {
            chart
                .draw_series(points.iter().map(|p| Circle::new(*p, 3, colour.filled())))
                .map_err(failed)?;
        }
    }
    if panel.curves.iter().any(|c| !c.label.is_empty()) {
        chart
            .configure_series_labels()
            .position(match panel.legend {
                Legend::UpperLeft => SeriesLabelPosition::UpperLeft,
                Legend::UpperRight => SeriesLabelPosition::UpperRight,
                Legend::LowerLeft => SeriesLabelPosition::LowerLeft,
                Legend::LowerRight => SeriesLabelPosition::LowerRight,
            })
            .background_style(WHITE.mix(0.85))
            .border_style(GUIDE)
            .label_font((FONT, 13))
            .draw()
            .map_err(failed)?;
    }
    Ok(())
}

/// The points of a curve in plotted coordinates, inside the panel's x range and clamped to its
/// y range, leaving out a point that lands on the pixel of the one before it, so that a long
/// transient does not fill the file with points that draw nothing.
fn visible(
    panel: &Panel,
    curve: &Curve,
    pixel: impl Fn(&(f64, f64)) -> (i32, i32),
) -> Vec<(f64, f64)> {
    let (x_low, x_high) = (panel.x.place(panel.x.low), panel.x.place(panel.x.high));
    let (y_low, y_high) = (panel.y.place(panel.y.low), panel.y.place(panel.y.high));
    let mut points = Vec::new();
    let mut last = None;
    for &(x, y) in &curve.points {
        let point = (panel.x.place(x), panel.y.place(y).clamp(y_low, y_high));
        if !(point.0.is_finite() && point.1.is_finite()) || point.0 < x_low || point.0 > x_high {
            continue;
        }
        let at = pixel(&point);
        if last != Some(at) {
            points.push(point);
            last = Some(at);
        }
    }
    points
}

/// A step of 1, 2, 2.5 or 5 times a power of ten near `span / count`.
pub fn nice_step(span: f64, count: f64) -> f64 {
    let rough = (span / count).abs().max(f64::MIN_POSITIVE);
    let power = 10f64.powf(rough.log10().floor());
    [1.0, 2.0, 2.5, 5.0, 10.0]
        .iter()
        .map(|m| m * power)
        .find(|step| *step >= rough)
        .unwrap_or(10.0 * power)
}

/// A linear range that holds every value, widened to whole steps of about a tenth of it.
pub fn nice_range(values: impl IntoIterator<Item = f64>) -> Option<(f64, f64)> {
    let (low, high) = values.into_iter().filter(|v| v.is_finite()).fold(
        None,
        |range: Option<(f64, f64)>, v| match range {
            None => Some((v, v)),
            Some((low, high)) => Some((low.min(v), high.max(v))),
        },
    )?;
    let span = if high > low {
        high - low
    } else {
        low.abs().max(1.0)
    };
    let step = nice_step(span, 10.0);
    let (low, high) = ((low / step).floor() * step, (high / step).ceil() * step);
    Some(if high > low {
        (low, high)
    } else {
        (low - step, high + step)
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figure() -> Figure {
        let mut panel = Panel::new(
            "gain",
            Axis::log("frequency (Hz)", 1.0, 1e9),
            Axis::linear("gain (dB)", -40.0, 80.0),
        );
        panel.curves.push(Curve::new(
            "tt",
            (0..=90)
                .map(|k| {
                    let f = 10f64.powf(k as f64 / 10.0);
                    (f, 60.0 - 20.0 * (1.0 + f / 1e3).log10())
                })
                .collect(),
            0,
        ));
        panel
            .guides
            .push(Guide::Horizontal(0.0, "0 dB".to_string()));
        Figure {
            panels: vec![panel],
            columns: 1,
            panel_size: (640, 360),
        }
    }

    #[test]
    fn a_figure_is_an_svg_of_its_size_with_its_labels() {
        let text = svg(&figure()).unwrap();
        assert!(text.starts_with("<svg"), "{}", &text[..40]);
        assert!(text.contains("width=\"640\" height=\"360\""));
        for label in ["gain (dB)", "frequency (Hz)", "1k", "1M", "0 dB", "\ntt\n"] {
            assert!(text.contains(label), "{label}");
        }
        assert!(text.contains("<polyline"));
        assert_eq!(svg(&figure()).unwrap(), text);
    }

    #[test]
    fn a_log_axis_spans_whole_decades_and_an_empty_one_fails() {
        let axis = Axis::log("f", 3.2, 4.1e7);
        assert_eq!((axis.low, axis.high), (1.0, 1e8));
        assert_eq!(axis.labels(), 9);
        assert_eq!(axis.minor().len(), 8 * 8);
        let mut flat = figure();
        flat.panels[0].y = Axis::linear("gain (dB)", 3.0, 3.0);
        assert!(svg(&flat).is_err());
        assert!(svg(&Figure {
            panels: Vec::new(),
            columns: 1,
            panel_size: (10, 10)
        })
        .is_err());
    }

    #[test]
    fn ticks_and_ranges_are_round() {
        assert_eq!(engineering(1e3), "1k");
        assert_eq!(engineering(1e8), "100M");
        assert_eq!(engineering(1.0), "1");
        assert_eq!(engineering(2.5e-9), "2.5n");
        assert_eq!(nice_step(7.0, 10.0), 1.0);
        assert_eq!(nice_step(2.2, 10.0), 0.25);
        assert_eq!(nice_range([-2.7, 3.9]), Some((-3.0, 4.0)));
        assert_eq!(nice_range([f64::NAN]), None);
        let (low, high) = nice_range([5.0]).unwrap();
        assert!(low < 5.0 && high > 5.0);
    }

    #[test]
    fn points_on_one_pixel_are_drawn_once() {
        let panel = &figure().panels[0];
        let curve = Curve::new(
            "flat",
            vec![(1.0, 0.0), (1.0001, 0.0), (10.0, 0.0), (1e12, 0.0)],
            0,
        );
        let pixel = |p: &(f64, f64)| ((p.0 * 10.0).round() as i32, p.1.round() as i32);
        assert_eq!(visible(panel, &curve, pixel), vec![(0.0, 0.0), (1.0, 0.0)]);
    }
}
