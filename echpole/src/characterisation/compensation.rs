//! The compensation sweep: the ac bench on the op-amp's schematic over a grid of Rc·gm6 and Cc
//! around the sized values, at tt and at the corner of the kept design's least phase margin, set
//! beside the sizing model's UGF and PM for the same Rc and Cc. Each variant's cells are built
//! from the sized description with only rc_ohm and cc_f changed, and its model is the kept
//! design's small-signal model at that corner with only Rc, Rc's end capacitance and Cc changed.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::design::{Design, SizedDescription};
use crate::kit::Cards;
use crate::model::TwoStage;
use crate::plot;
use crate::sizing::evaluate::{self, Points, ResistorCorner, FAULT_RC_GM6};
use crate::sizing::search::{self, Outcome};
use crate::sizing::{report, Inputs, LoopFigures, Sized};
use crate::spec::Corner;
use crate::units::{Farad, Ohm};

/// Rc·gm6 of the grid, gm6 the design's at tt.
pub const RC_GM6: [f64; 8] = [0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0];
/// Cc over the sized Cc.
pub const CC_RATIOS: [f64; 5] = [0.5, 0.75, 1.0, 1.25, 1.5];
/// Header of compensation_sweep.csv, under its generator line.
pub const CSV_HEADER: &str = "corner,rc_gm6,cc_ratio,rc_ohm,cc_pf,bench_pm_deg,model_pm_deg,bench_ugf_mhz,model_ugf_mhz,bench_gain_db";
const GENERATOR: &str = "echpole compensation (make compensation-sweep)";
const PLOTTER: &str = "echpole compensation (characterisation/plot.rs)";
/// Width and height of one corner's panel of compensation_sweep.svg.
pub const PANEL: (u32, u32) = (520, 440);

/// One point of the grid.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct Variant {
    pub rc_gm6: f64,
    pub cc_ratio: f64,
}

impl Variant {
    /// Every point, Cc in the outer loop.
    pub fn grid() -> Vec<Variant> {
        CC_RATIOS
            .iter()
            .flat_map(|&cc_ratio| {
                RC_GM6
                    .iter()
                    .map(move |&rc_gm6| Variant { rc_gm6, cc_ratio })
            })
            .collect()
    }

    /// The planted fault rc_rhp_zero: Rc at 0.5/gm6 and the sized Cc.
    pub fn fault() -> Variant {
        Variant {
            rc_gm6: FAULT_RC_GM6,
            cc_ratio: 1.0,
        }
    }

    /// The run folder's name, such as rc0.5_cc1.25.
    pub fn name(&self) -> String {
        format!("rc{}_cc{}", self.rc_gm6, self.cc_ratio)
    }

    /// The sized description with this variant's Rc and Cc, 1/gm6 taken as rc_ohm/rc_gm6.
    pub fn description(&self, sized: &SizedDescription) -> Result<SizedDescription, String> {
        let passive = &sized.passive;
        let positive = |v: f64| v.is_finite() && v > 0.0;
        if !(positive(passive.rc_ohm) && positive(passive.rc_gm6) && positive(passive.cc_f)) {
            return Err(format!(
                "the sized passives rc_ohm {}, rc_gm6 {} and cc_f {} must be positive",
                passive.rc_ohm, passive.rc_gm6, passive.cc_f
            ));
        }
        if !(positive(self.rc_gm6) && positive(self.cc_ratio)) {
            return Err(format!("no variant at {self:?}"));
        }
        let mut variant = sized.clone();
        variant.passive.rc_ohm = passive.rc_ohm / passive.rc_gm6 * self.rc_gm6;
        variant.passive.rc_gm6 = self.rc_gm6;
        variant.passive.cc_f = passive.cc_f * self.cc_ratio;
        Ok(variant)
    }

    /// The model's loop at one corner with this variant's Rc and Cc in place of the sized ones,
    /// None where the loop gain never falls through 1. `nominal` is the kept design's model at
    /// the corner of `points`.
    pub fn model(
        &self,
        sized: &Sized,
        nominal: &TwoStage,
        points: &Points,
    ) -> Result<Option<LoopFigures>, String> {
        let rc = Ohm(self.rc_gm6 / sized.gm6.0);
        let model = TwoStage {
            rc: Ohm(rc.0 * points.resistor_factor),
            crc: points.rppd.end_capacitance(rc)?,
            cc: Farad(sized.cc.0 * self.cc_ratio),
            ..*nominal
        };
        LoopFigures::of(&model)
    }
}

/// The figures that the ac bench prints.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct BenchFigures {
    pub gain_db: f64,
    pub ugf_mhz: f64,
    pub pm_deg: f64,
}

impl BenchFigures {
    /// The three figures out of a run's printed ones; a missing one fails, as does a run with no
    /// phase margin (the bench prints none for a loop of positive feedback).
    pub fn from_printed(printed: &BTreeMap<String, f64>) -> Result<BenchFigures, String> {
        let get = |name: &str| {
            printed
                .get(name)
                .copied()
                .ok_or_else(|| format!("the ac bench printed no {name}"))
        };
        Ok(BenchFigures {
            gain_db: get("dc_gain_db")?,
            ugf_mhz: get("ugf_mhz")?,
            pm_deg: get("pm_deg")?,
        })
    }
}

/// One variant at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub corner: String,
    pub variant: Variant,
    /// Rc and Cc as drawn, at the typical sheet resistance and area capacitance.
    pub rc_ohm: f64,
    pub cc_f: f64,
    pub bench: BenchFigures,
    pub model: Option<LoopFigures>,
}

/// The sweep of the kept design.
#[derive(Clone, Debug, PartialEq)]
pub struct Sweep {
    /// tt first, then the corner of the least phase margin.
    pub corners: Vec<String>,
    pub rows: Vec<Row>,
    pub sized_rc_gm6: f64,
    pub sized_rc_ohm: f64,
    pub sized_cc_f: f64,
    /// The locked floor of the phase margin.
    pub pm_floor: f64,
}

impl Sweep {
    pub fn row(&self, corner: &str, variant: Variant) -> Option<&Row> {
        self.rows
            .iter()
            .find(|r| r.corner == corner && r.variant == variant)
    }
}

/// tt and the corner of the kept design's least phase margin, once each.
pub fn corners<'a>(inputs: &'a Inputs, outcome: &Outcome) -> Result<Vec<&'a Corner>, String> {
    let tt = inputs.typical()?;
    let worst = outcome
        .evaluation
        .corners
        .iter()
        .min_by(|a, b| a.pm_deg.total_cmp(&b.pm_deg))
        .ok_or("the kept design was evaluated at no corner")?;
    let worst = inputs
        .limits
        .corners
        .iter()
        .find(|c| c.name == worst.corner)
        .ok_or_else(|| format!("no corner {} in the specification", worst.corner))?;
    Ok(if worst.name == tt.name {
        vec![tt]
    } else {
        vec![tt, worst]
    })
}

/// The model's loop of every variant at `corner`.
pub fn model_at(
    inputs: &Inputs,
    outcome: &Outcome,
    corner: &Corner,
    variants: &[Variant],
) -> Result<Vec<Option<LoopFigures>>, String> {
    // the bench runs on the schematic, which has none of the layout's wiring
    let sized = &outcome.sized.schematic();
    let points = evaluate::points_at(
        inputs,
        &outcome.core,
        sized,
        corner,
        ResistorCorner::Typical,
    )?;
    let nominal = evaluate::figures(sized, &points, 1.0)?.model;
    variants
        .iter()
        .map(|v| v.model(sized, &nominal, &points))
        .collect()
}

/// One bench run of the sweep.
struct Job<'a> {
    corner: &'a Corner,
    variant: Variant,
    cells: String,
    folder: PathBuf,
}

/// Runs every variant of the grid on `bench` at tt and the worst corner for the phase margin,
/// `workers` ngspice runs at once, each in work/CORNER/VARIANT.
pub fn sweep(
    inputs: &Inputs,
    outcome: &Outcome,
    bench: &Path,
    work: &Path,
    pdk_root: &Path,
    workers: usize,
) -> Result<Sweep, String> {
    let description =
        SizedDescription::parse(&report::description(inputs, outcome)?, "the kept design")?;
    let cards = Cards::load(pdk_root, &inputs.limits.kit)?;
    let corners = corners(inputs, outcome)?;
    let variants = Variant::grid();

    // cells of every variant
    let mut drawn = Vec::new();
    let mut cells = Vec::new();
    for variant in &variants {
        let design = Design::from_sized(&variant.description(&description)?, &cards)?;
        drawn.push((
            design.rc.chain.resistance(cards.rppd.sheet_typ),
            design.cc.capacitance(cards.cmim_area),
        ));
        cells.push(design.spice());
    }

    // bench runs, pulled from one list by every worker
    let jobs: Vec<Job> = corners
        .iter()
        .flat_map(|corner| {
            variants.iter().zip(&cells).map(|(variant, cells)| Job {
                corner,
                variant: *variant,
                cells: cells.clone(),
                folder: work.join(&corner.name).join(variant.name()),
            })
        })
        .collect();
    let results: Vec<Option<Result<BenchFigures, String>>> =
        crate::workers::in_order(&jobs, workers, |job| {
            Some(
                crate::bench::run(
                    bench,
                    job.corner,
                    &job.cells,
                    &job.folder,
                    pdk_root,
                    &inputs.limits.kit,
                    &[],
                )
                .and_then(|printed| BenchFigures::from_printed(&printed))
                .map_err(|e| format!("{} at {}: {e}", job.variant.name(), job.corner.name)),
            )
        });

    // model beside bench
    let mut rows = Vec::new();
    let mut failed = Vec::new();
    for corner in &corners {
        let model = model_at(inputs, outcome, corner, &variants)?;
        for (k, variant) in variants.iter().enumerate() {
            let index = jobs
                .iter()
                .position(|j| j.corner.name == corner.name && j.variant == *variant)
                .expect("every variant runs at every corner");
            match results[index].clone().expect("every job ran") {
                Ok(bench) => rows.push(Row {
                    corner: corner.name.clone(),
                    variant: *variant,
                    rc_ohm: drawn[k].0,
                    cc_f: drawn[k].1,
                    bench,
                    model: model[k],
                }),
                Err(e) => failed.push(e),
            }
        }
    }
    if !failed.is_empty() {
        return Err(format!(
            "{} of {} runs failed: {}",
            failed.len(),
            jobs.len(),
            failed.join("; ")
        ));
    }
    Ok(Sweep {
        corners: corners.iter().map(|c| c.name.clone()).collect(),
        rows,
        sized_rc_gm6: description.passive.rc_gm6,
        sized_rc_ohm: description.passive.rc_ohm,
        sized_cc_f: description.passive.cc_f,
        pm_floor: outcome.loop_limits.pm_deg,
    })
}

fn optional(value: Option<f64>) -> String {
    value.map_or_else(String::new, |v| format!("{v:.4}"))
}

/// compensation_sweep.csv, one line per corner and variant; a model without a crossover leaves
/// its fields empty.
pub fn csv(sweep: &Sweep) -> String {
    let mut text = format!("# generated by {GENERATOR}; do not edit\n{CSV_HEADER}\n");
    for row in &sweep.rows {
        let _ = writeln!(
            text,
            "{},{},{},{:.1},{:.4},{:.4},{},{:.4},{},{:.4}",
            row.corner,
            row.variant.rc_gm6,
            row.variant.cc_ratio,
            row.rc_ohm,
            row.cc_f * 1e12,
            row.bench.pm_deg,
            optional(row.model.map(|m| m.pm_deg)),
            row.bench.ugf_mhz,
            optional(row.model.map(|m| m.ugf_mhz)),
            row.bench.gain_db,
        );
    }
    text
}

/// A list of numbers as the text gives them: 0.5, 1 and 1.5.
fn list(values: &[f64]) -> String {
    let words: Vec<String> = values.iter().map(|v| format!("{v}")).collect();
    match words.split_last() {
        Some((last, [])) => last.clone(),
        Some((last, rest)) => format!("{} and {last}", rest.join(", ")),
        None => String::new(),
    }
}

fn figure(value: Option<f64>, decimals: usize) -> String {
    value.map_or_else(|| "none".to_string(), |v| format!("{v:.decimals$}"))
}

/// The least Rc·gm6 at which the bench's PM at `corner` and the sized Cc reaches `floor`,
/// interpolated between the grid's points.
pub fn least_rc_gm6_for(sweep: &Sweep, corner: &str, floor: f64) -> Option<f64> {
    let points: Vec<(f64, f64)> = RC_GM6
        .iter()
        .filter_map(|&rc_gm6| {
            sweep
                .row(
                    corner,
                    Variant {
                        rc_gm6,
                        cc_ratio: 1.0,
                    },
                )
                .map(|r| (rc_gm6, r.bench.pm_deg))
        })
        .collect();
    if points.first().is_some_and(|p| p.1 >= floor) {
        return points.first().map(|p| p.0);
    }
    points.windows(2).find_map(|pair| {
        let ((x0, y0), (x1, y1)) = (pair[0], pair[1]);
        (y0 < floor && y1 >= floor).then(|| x0 + (floor - y0) / (y1 - y0) * (x1 - x0))
    })
}

/// A difference and the row where it stands.
pub type Difference<'a> = Option<(f64, &'a Row)>;

/// The largest model-against-bench difference of the PM (model less bench, in degrees) and of
/// the UGF (model over bench less one), with the row of each.
pub fn largest_differences(sweep: &Sweep) -> (Difference<'_>, Difference<'_>) {
    let largest = |difference: fn(&Row, &LoopFigures) -> f64| {
        sweep
            .rows
            .iter()
            .filter_map(|r| r.model.as_ref().map(|m| (difference(r, m), r)))
            .max_by(|a, b| a.0.abs().total_cmp(&b.0.abs()))
    };
    (
        largest(|r, m| m.pm_deg - r.bench.pm_deg),
        largest(|r, m| m.ugf_mhz / r.bench.ugf_mhz - 1.0),
    )
}

/// compensation_sweep.md.
pub fn markdown(sweep: &Sweep) -> String {
    let mut text = format!(
        "<!-- generated by {GENERATOR} from signoff/opamp.limits.toml, sizing/margins.toml, tables/, benches/ac.sp and the kit's models; compensation_sweep.svg is drawn from compensation_sweep.csv by {PLOTTER}; do not edit -->\n# Compensation sweep\n\n"
    );
    let inverse_gm6 = sweep.sized_rc_ohm / sweep.sized_rc_gm6;
    let worst = sweep.corners.last().cloned().unwrap_or_default();
    let _ = writeln!(
        text,
        "The Miller loop is compensated by Cc in series with Rc from n1 to VOUT. Sizing keeps Rc = {:.0}/gm6 ({:.0} Ohm at tt) and Cc = {:.3} pF. The zero of Rc and Cc lies at 1/(Cc·(1/gm6 − Rc)), so it moves to infinity at Rc·gm6 = 1, sits in the right half-plane below that, where it adds phase lag at the crossover, and in the left half-plane above it, where it gives phase back.\n",
        sweep.sized_rc_gm6,
        sweep.sized_rc_ohm,
        sweep.sized_cc_f * 1e12
    );
    let _ = writeln!(
        text,
        "We ran the ac bench (benches/ac.sp) on the op-amp's schematic for Rc·gm6 of {} and Cc of {} times the sized value, at tt and at {worst}, the corner of the kept design's least phase margin. Each variant's cells are built from the sized description with only Rc and Cc changed, and gm6 is the design's at tt at both corners, as in rc_rhp_zero, so 1/gm6 = {inverse_gm6:.0} Ohm. The model is the sizing's small-signal model at the same corner with the same Rc, the end capacitance of that Rc, and Cc. Rc and Cc in the tables are the drawn values at the typical sheet resistance and area capacitance.\n",
        list(&RC_GM6),
        list(&CC_RATIOS),
    );
    let _ = writeln!(
        text,
        "![Phase margin against Rc·gm6](compensation_sweep.svg)\n\nThe plot is drawn by {PLOTTER} from compensation_sweep.csv. It shows the bench's PM as solid lines with a dot at each point and the model's as dashed ones, one colour per Cc, with the floor of {:.0} deg as a horizontal line and a dashed vertical line at Rc·gm6 = 1, where the zero passes through infinity.\n",
        sweep.pm_floor
    );

    // the crossover and the fault
    let _ = writeln!(text, "## The zero's crossover and rc_rhp_zero\n");
    let at = |corner: &str, rc_gm6: f64| {
        sweep.row(
            corner,
            Variant {
                rc_gm6,
                cc_ratio: 1.0,
            },
        )
    };
    let pm = |corner: &str, rc_gm6: f64| at(corner, rc_gm6).map(|r| r.bench.pm_deg);
    let mut crossing = String::new();
    for corner in &sweep.corners {
        let _ = write!(
            crossing,
            "At {corner} and the sized Cc the bench's PM is {} deg at Rc·gm6 = 0.5, {} deg at 1, {} deg at 2 and {} deg at the sized Rc·gm6 of {}. ",
            figure(pm(corner, 0.5), 1),
            figure(pm(corner, 1.0), 1),
            figure(pm(corner, 2.0), 1),
            figure(pm(corner, sweep.sized_rc_gm6), 1),
            sweep.sized_rc_gm6
        );
    }
    let _ = writeln!(text, "{}\n", crossing.trim_end());

    // the fault's zero beside the crossover, on the textbook's two-pole loop
    let fault = Variant::fault();
    let tt = sweep.corners.first().map(String::as_str).unwrap_or("");
    let mut zero = String::new();
    if let (Some(low), Some(one), Some(above), Some(fault_row)) = (
        pm(tt, fault.rc_gm6),
        pm(tt, 1.0),
        pm(tt, 1.5),
        sweep.row(tt, fault),
    ) {
        let (below_step, above_step) = (one - low, above - one);
        let zero_mhz = 1.0
            / (2.0 * std::f64::consts::PI * sweep.sized_cc_f * inverse_gm6 * (1.0 - fault.rc_gm6))
            / 1e6;
        let ugf = fault_row.bench.ugf_mhz;
        let smooth = (below_step - above_step).abs() < 0.3 * below_step.abs().max(above_step.abs());
        let _ = write!(
            zero,
            "At {tt} the PM gains {below_step:.1} deg from Rc·gm6 = {} to 1 and {above_step:.1} deg from 1 to 1.5{} At Rc·gm6 = {} the zero sits in the right half-plane at gm6/(2π·Cc·(1 − Rc·gm6)) = {zero_mhz:.0} MHz, {:.0} times the bench's UGF of {ugf:.1} MHz, where it costs about atan(UGF/fz) = {:.1} deg. ",
            fault.rc_gm6,
            if smooth {
                ", so the zero's move from the right half-plane to the left leaves no kink in the curve, because near Rc·gm6 = 1 it lies far above the UGF on either side."
            } else {
                "."
            },
            fault.rc_gm6,
            zero_mhz / ugf,
            (ugf / zero_mhz).atan().to_degrees()
        );
    }
    let mut peak = String::new();
    for corner in &sweep.corners {
        let best = RC_GM6
            .iter()
            .filter_map(|&rc_gm6| pm(corner, rc_gm6).map(|v| (rc_gm6, v)))
            .max_by(|a, b| a.1.total_cmp(&b.1));
        if let Some((rc_gm6, value)) = best {
            let _ = write!(
                peak,
                "At {corner} the PM at the sized Cc is largest at Rc·gm6 = {rc_gm6} ({value:.1} deg). "
            );
        }
    }
    let last = RC_GM6[RC_GM6.len() - 1];
    let ugf = |corner: &str, rc_gm6: f64| at(corner, rc_gm6).map(|r| r.bench.ugf_mhz);
    if let (Some(sized_pm), Some(last_pm), Some(sized_ugf), Some(last_ugf)) = (
        pm(tt, sweep.sized_rc_gm6),
        pm(tt, last),
        ugf(tt, sweep.sized_rc_gm6),
        ugf(tt, last),
    ) {
        if last_pm < sized_pm && last_ugf > sized_ugf {
            let _ = write!(
                peak,
                "Beyond Rc·gm6 = {} the zero comes down toward the crossover and lifts the UGF ({last_ugf:.1} MHz at Rc·gm6 = {last} against {sized_ugf:.1} MHz at {}, at {tt}), and the PM falls again. ",
                sweep.sized_rc_gm6, sweep.sized_rc_gm6
            );
        }
    }
    let _ = writeln!(text, "{}\n", format!("{zero}{peak}").trim_end());

    let least: Vec<String> = sweep
        .corners
        .iter()
        .map(|corner| {
            let value = least_rc_gm6_for(sweep, corner, sweep.pm_floor);
            format!(
                "{} at {corner}",
                value.map_or("none of the grid".to_string(), |v| format!("{v:.2}"))
            )
        })
        .collect();
    let _ = writeln!(
        text,
        "The least Rc·gm6 whose bench PM reaches {:.0} deg at the sized Cc is {} (interpolated between the grid's points).\n",
        sweep.pm_floor,
        least.join(" and ")
    );
    let fault_lines: Vec<String> = sweep
        .corners
        .iter()
        .filter_map(|corner| sweep.row(corner, fault))
        .map(|row| {
            format!(
                "{:.1} deg at {}, {:.1} deg below (the model gives {} deg)",
                row.bench.pm_deg,
                row.corner,
                sweep.pm_floor - row.bench.pm_deg,
                figure(row.model.map(|m| m.pm_deg), 1)
            )
        })
        .collect();
    let _ = writeln!(
        text,
        "The planted fault rc_rhp_zero is the point at Rc·gm6 = {} and the sized Cc. Against the floor of {:.0} deg, its bench PM is {}.\n",
        fault.rc_gm6,
        sweep.pm_floor,
        fault_lines.join(", and ")
    );
    let (pm_difference, ugf_difference) = largest_differences(sweep);
    let describe = |row: &Row| {
        format!(
            "Rc·gm6 = {}, Cc {}× at {}",
            row.variant.rc_gm6, row.variant.cc_ratio, row.corner
        )
    };
    if let (Some((pm_error, pm_row)), Some((ugf_error, ugf_row))) = (pm_difference, ugf_difference)
    {
        let sense = |error: f64, more: &str, less: &str| {
            if error >= 0.0 {
                more.to_string()
            } else {
                less.to_string()
            }
        };
        let modelled: Vec<&Row> = sweep.rows.iter().filter(|r| r.model.is_some()).collect();
        let above = modelled
            .iter()
            .all(|r| r.model.is_some_and(|m| m.ugf_mhz > r.bench.ugf_mhz));
        let _ = writeln!(
            text,
            "Over the grid the model's PM and the bench's differ by at most {:.1} deg (the model {}, at {}), and their UGFs by at most {:.1} % (the model {}, at {}).{}{}\n",
            pm_error.abs(),
            sense(pm_error, "higher", "lower"),
            describe(pm_row),
            ugf_error.abs() * 100.0,
            sense(ugf_error, "higher", "lower"),
            describe(ugf_row),
            if above && !modelled.is_empty() {
                " The model's UGF is above the bench's at every point."
            } else {
                ""
            },
            if modelled.len() < sweep.rows.len() {
                format!(
                    " The model's loop gain never falls through 1 at {} points, which stand as none.",
                    sweep.rows.len() - modelled.len()
                )
            } else {
                String::new()
            }
        );
    }

    // a table per corner
    for corner in &sweep.corners {
        let _ = writeln!(text, "## {corner}\n");
        let _ = writeln!(
            text,
            "| Rc·gm6 | Cc/Cc sized | Rc (Ohm) | Cc (pF) | PM bench (deg) | PM model (deg) | UGF bench (MHz) | UGF model (MHz) |"
        );
        let _ = writeln!(text, "| --- | --- | --- | --- | --- | --- | --- | --- |");
        for row in sweep.rows.iter().filter(|r| &r.corner == corner) {
            let _ = writeln!(
                text,
                "| {} | {} | {:.0} | {:.3} | {:.1} | {} | {:.1} | {} |",
                row.variant.rc_gm6,
                row.variant.cc_ratio,
                row.rc_ohm,
                row.cc_f * 1e12,
                row.bench.pm_deg,
                figure(row.model.map(|m| m.pm_deg), 1),
                row.bench.ugf_mhz,
                figure(row.model.map(|m| m.ugf_mhz), 1),
            );
        }
        let _ = writeln!(text);
    }
    text
}

/// One point of compensation_sweep.csv as the plot reads it.
#[derive(Clone, Debug, PartialEq)]
pub struct SweepPoint {
    pub corner: String,
    pub rc_gm6: f64,
    pub cc_ratio: f64,
    pub bench_pm_deg: f64,
    /// None where the model's loop gain never falls through 1.
    pub model_pm_deg: Option<f64>,
}

/// Reads compensation_sweep.csv by its column names, under any lines of `#` comments.
pub fn read_csv(text: &str) -> Result<Vec<SweepPoint>, String> {
    let mut lines = text
        .lines()
        .filter(|l| !l.starts_with('#') && !l.trim().is_empty());
    let header: Vec<&str> = lines
        .next()
        .ok_or("the sweep is empty")?
        .split(',')
        .map(str::trim)
        .collect();
    let wanted = [
        "corner",
        "rc_gm6",
        "cc_ratio",
        "bench_pm_deg",
        "model_pm_deg",
    ];
    let missing: Vec<&str> = wanted
        .iter()
        .filter(|name| !header.contains(name))
        .copied()
        .collect();
    if !missing.is_empty() {
        return Err(format!("the sweep has no column {}", missing.join(", ")));
    }
    let at = |name: &str| header.iter().position(|h| *h == name).unwrap_or(0);
    let mut points = Vec::new();
    for (k, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != header.len() {
            return Err(format!(
                "row {}: {} fields for {} columns",
                k + 1,
                fields.len(),
                header.len()
            ));
        }
        let number = |name: &str| -> Result<f64, String> {
            let text = fields[at(name)];
            text.parse::<f64>()
                .ok()
                .filter(|v| v.is_finite())
                .ok_or_else(|| format!("row {}: {name} is not a number: {text:?}", k + 1))
        };
        points.push(SweepPoint {
            corner: fields[at("corner")].to_string(),
            rc_gm6: number("rc_gm6")?,
            cc_ratio: number("cc_ratio")?,
            bench_pm_deg: number("bench_pm_deg")?,
            model_pm_deg: if fields[at("model_pm_deg")].is_empty() {
                None
            } else {
                Some(number("model_pm_deg")?)
            },
        });
    }
    if points.is_empty() {
        return Err("the sweep holds no rows".to_string());
    }
    Ok(points)
}

/// The phase margin against Rc·gm6, a panel per corner and a colour per Cc, the bench solid
/// and the model dashed, with the floor and the zero's crossing through infinity.
pub fn plot(points: &[SweepPoint], floor_deg: f64) -> Result<plot::Figure, String> {
    let mut corners: Vec<&str> = Vec::new();
    let mut ratios: Vec<f64> = Vec::new();
    for point in points {
        if !corners.contains(&point.corner.as_str()) {
            corners.push(&point.corner);
        }
        if !ratios.contains(&point.cc_ratio) {
            ratios.push(point.cc_ratio);
        }
    }
    ratios.sort_by(f64::total_cmp);
    let pms = points
        .iter()
        .flat_map(|p| [Some(p.bench_pm_deg), p.model_pm_deg])
        .flatten()
        .chain([floor_deg]);
    let (low, high) = pms.fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), v| {
        (a.min(v), b.max(v))
    });
    let (low, high) = (10.0 * (low / 10.0).floor(), 10.0 * (high / 10.0).ceil());
    let x_high = points.iter().map(|p| p.rc_gm6).fold(1.0, f64::max).ceil();

    let mut panels = Vec::new();
    for corner in corners {
        let mut panel = plot::Panel::new(
            &format!("{corner}, PM against Rc·gm6"),
            plot::Axis::linear("Rc·gm6", 0.0, x_high),
            plot::Axis::linear("PM (deg)", low, high.max(low + 10.0)),
        );
        for (k, ratio) in ratios.iter().enumerate() {
            let mut line: Vec<&SweepPoint> = points
                .iter()
                .filter(|p| p.corner == corner && p.cc_ratio == *ratio)
                .collect();
            line.sort_by(|a, b| a.rc_gm6.total_cmp(&b.rc_gm6));
            let mut bench = plot::Curve::new(
                &format!("Cc {ratio}×"),
                line.iter().map(|p| (p.rc_gm6, p.bench_pm_deg)).collect(),
                k,
            );
            bench.dots = true;
            let mut model = plot::Curve::new(
                "",
                line.iter()
                    .filter_map(|p| p.model_pm_deg.map(|m| (p.rc_gm6, m)))
                    .collect(),
                k,
            );
            model.stroke = plot::Stroke::Dashed;
            panel.curves.push(bench);
            panel.curves.push(model);
        }
        let mut key = plot::Curve::new("model", Vec::new(), plot::DARK);
        key.stroke = plot::Stroke::Dashed;
        panel.curves.push(key);
        panel.guides.push(plot::Guide::Horizontal(
            floor_deg,
            format!("floor {floor_deg} deg"),
        ));
        panel
            .guides
            .push(plot::Guide::Vertical(1.0, "zero at infinity".to_string()));
        panel.legend = plot::Legend::UpperLeft;
        panels.push(panel);
    }
    Ok(plot::Figure {
        columns: panels.len(),
        panels,
        panel_size: PANEL,
    })
}

/// Draws compensation_sweep.svg from compensation_sweep.csv, both in `out`, and gives the
/// number of points drawn.
pub fn plot_files(out: &Path, floor_deg: f64) -> Result<usize, String> {
    let source = out.join("compensation_sweep.csv");
    let points = read_csv(&crate::files::read(&source)?)
        .map_err(|e| format!("{}: {e}", source.display()))?;
    let text = plot::svg(&plot(&points, floor_deg)?)?;
    crate::files::write(&out.join("compensation_sweep.svg"), &text)?;
    Ok(points.len())
}

/// Sizes from the committed inputs, sweeps, and writes compensation_sweep.md, .csv and the plot
/// of the .csv, compensation_sweep.svg, into `out`.
#[allow(clippy::too_many_arguments)]
pub fn run_cli(
    limits: &Path,
    margins: &Path,
    tables: &Path,
    bench: &Path,
    work: &Path,
    out: &Path,
    pdk_root: &Path,
    workers: usize,
) -> Result<(), String> {
    let start = Instant::now();
    let inputs = Inputs::load(limits, margins, tables, pdk_root)?;
    let outcome = search::search(&inputs, workers)?;
    let sweep = sweep(&inputs, &outcome, bench, work, pdk_root, workers)?;
    crate::files::write(&out.join("compensation_sweep.md"), &markdown(&sweep))?;
    crate::files::write(&out.join("compensation_sweep.csv"), &csv(&sweep))?;
    plot_files(out, sweep.pm_floor)?;
    println!(
        "compensation: {} runs at {} on {} workers in {:.0} s, {}",
        sweep.rows.len(),
        sweep.corners.join(" and "),
        workers.max(1),
        start.elapsed().as_secs_f64(),
        out.join("compensation_sweep.md").display()
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_grid_holds_every_pair_once() {
        let grid = Variant::grid();
        assert_eq!(grid.len(), RC_GM6.len() * CC_RATIOS.len());
        assert!(grid.contains(&Variant::fault()));
        let names: std::collections::BTreeSet<String> = grid.iter().map(Variant::name).collect();
        assert_eq!(names.len(), grid.len());
        assert_eq!(
            Variant {
                rc_gm6: 0.5,
                cc_ratio: 1.25
            }
            .name(),
            "rc0.5_cc1.25"
        );
    }

    #[test]
    fn the_bench_figures_are_read_and_a_missing_or_garbled_one_fails() {
        let read =
            |log: &str| crate::bench::figures(log).and_then(|p| BenchFigures::from_printed(&p));
        let log = "dc_gain_db = 6.44e+01\nugf_mhz = 3.18e+01\npm_deg = 7.21e+01\n";
        assert_eq!(
            read(log).unwrap(),
            BenchFigures {
                gain_db: 64.4,
                ugf_mhz: 31.8,
                pm_deg: 72.1
            }
        );
        let positive = "dc_gain_db = 6.44e+01\nugf_mhz = 3.18e+01\nac: the loop is positive feedback at low frequency, so it has no phase margin\n";
        assert!(read(positive).is_err());
        assert!(read("dc_gain_db = 64\npm_deg = 72\n").is_err());
        assert!(read("dc_gain_db = 64\nugf_mhz = 3x1\npm_deg = 72\n").is_err());
        assert!(read("dc_gain_db = 64\nugf_mhz = nan\npm_deg = 72\n").is_err());
    }

    #[test]
    fn the_least_rc_for_the_floor_is_interpolated() {
        let row = |rc_gm6: f64, pm_deg: f64| Row {
            corner: "tt".to_string(),
            variant: Variant {
                rc_gm6,
                cc_ratio: 1.0,
            },
            rc_ohm: 0.0,
            cc_f: 0.0,
            bench: BenchFigures {
                gain_db: 60.0,
                ugf_mhz: 30.0,
                pm_deg,
            },
            model: None,
        };
        let mut sweep = Sweep {
            corners: vec!["tt".to_string()],
            rows: vec![
                row(0.5, 40.0),
                row(1.0, 50.0),
                row(1.5, 56.0),
                row(2.0, 64.0),
            ],
            sized_rc_gm6: 5.0,
            sized_rc_ohm: 13471.0,
            sized_cc_f: 0.5e-12,
            pm_floor: 60.0,
        };
        assert!((least_rc_gm6_for(&sweep, "tt", 60.0).unwrap() - 1.75).abs() < 1e-12);
        assert_eq!(least_rc_gm6_for(&sweep, "tt", 39.0), Some(0.5));
        assert_eq!(least_rc_gm6_for(&sweep, "tt", 70.0), None);
        sweep.rows.clear();
        assert_eq!(least_rc_gm6_for(&sweep, "tt", 60.0), None);
    }
}
