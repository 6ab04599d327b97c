// The sizing's predictions for the kept design, without the layout's wiring, set beside our
// sign-off benches (ac, dc and psrr) on its own schematic, bias core, start-up branch and
// switches included, at every corner. The
// table is printed for every corner; at tt the gain must agree within 2 dB, the UGF within 10 %,
// the phase margin within 5 degrees, the supply current within 10 % and the PSRR at 1 MHz within
// 1 dB, tight enough to catch a factor of 2 or a swapped sense. The hand estimates of the wake
// time and the thermal noise are printed beside the wake and noise benches, and held to nothing.
mod common;

use std::collections::BTreeMap;
use std::path::Path;

use echpole::bench;
use echpole::design::{Design, SizedDescription};
use echpole::kit::Cards;
use echpole::sizing::{report, search, CornerFigures};
use echpole::spec::Corner;

const BENCHES: [&str; 5] = ["ac", "dc", "psrr", "wake", "noise"];
/// Runs at once, each ngspice on one thread, because the machine is shared.
const THREADS: usize = 2;

/// One figure of the model and of the bench, and how far apart they may be at tt.
struct Figure {
    name: &'static str,
    unit: &'static str,
    bench: &'static str,
    printed: &'static str,
    model: fn(&CornerFigures) -> f64,
    /// The bench's value less the model's, or their ratio less one where the tolerance is relative.
    tolerance: Tolerance,
}

#[derive(Copy, Clone)]
enum Tolerance {
    Absolute(f64),
    Relative(f64),
}

impl Tolerance {
    fn error(self, model: f64, bench: f64) -> f64 {
        match self {
            Tolerance::Absolute(_) => model - bench,
            Tolerance::Relative(_) => model / bench - 1.0,
        }
    }

    fn holds(self, model: f64, bench: f64) -> bool {
        match self {
            Tolerance::Absolute(limit) | Tolerance::Relative(limit) => {
                self.error(model, bench).abs() <= limit
            }
        }
    }
}

const FIGURES: [Figure; 5] = [
    Figure {
        name: "gain",
        unit: "dB",
        bench: "ac",
        printed: "dc_gain_db",
        model: |c| c.gain_db,
        tolerance: Tolerance::Absolute(2.0),
    },
    Figure {
        name: "UGF",
        unit: "MHz",
        bench: "ac",
        printed: "ugf_mhz",
        model: |c| c.ugf_mhz,
        tolerance: Tolerance::Relative(0.10),
    },
    Figure {
        name: "PM",
        unit: "deg",
        bench: "ac",
        printed: "pm_deg",
        model: |c| c.pm_deg,
        tolerance: Tolerance::Absolute(5.0),
    },
    Figure {
        name: "IDD",
        unit: "uA",
        bench: "dc",
        printed: "idd_ua",
        model: |c| c.idd.0 * 1e6,
        tolerance: Tolerance::Relative(0.10),
    },
    Figure {
        name: "PSRR 1 MHz",
        unit: "dB",
        bench: "psrr",
        printed: "psrr_1mhz_db",
        model: |c| c.psrr_1mhz_db,
        tolerance: Tolerance::Absolute(1.0),
    },
];

/// A hand estimate and the bench figure that it stands for.
struct Estimate {
    name: &'static str,
    unit: &'static str,
    bench: &'static str,
    printed: &'static str,
    model: fn(&CornerFigures) -> f64,
}

const ESTIMATES: [Estimate; 2] = [
    Estimate {
        name: "wake",
        unit: "ns",
        bench: "wake",
        printed: "t_settle_ns",
        model: |c| c.wake.total_s() * 1e9,
    },
    Estimate {
        name: "noise at 10 MHz",
        unit: "nV/√Hz",
        bench: "noise",
        printed: "vn_10mhz_nv",
        model: |c| c.noise.density() * 1e9,
    },
];

/// Every bench at every corner, on THREADS threads, each run in
/// target/model_against_benches/BENCH/CORNER.
fn run_benches(
    corners: &[Corner],
    cells: &str,
    kit: &str,
) -> BTreeMap<(String, String), BTreeMap<String, f64>> {
    let root = common::root();
    let pdk_root = common::pdk_root();
    let runs: Vec<(&str, &Corner)> = BENCHES
        .iter()
        .flat_map(|bench| corners.iter().map(move |corner| (*bench, corner)))
        .collect();
    let mut results = BTreeMap::new();
    std::thread::scope(|scope| {
        let handles: Vec<_> = (0..THREADS)
            .map(|thread| {
                let (runs, root, pdk_root) = (&runs, &root, &pdk_root);
                scope.spawn(move || {
                    runs.iter()
                        .enumerate()
                        .filter(|(k, _)| k % THREADS == thread)
                        .map(|(_, (name, corner))| {
                            let deck = root.join("benches").join(format!("{name}.sp"));
                            let folder = root
                                .join("target/model_against_benches")
                                .join(name)
                                .join(&corner.name);
                            let figures = run_one(&deck, corner, cells, &folder, pdk_root, kit);
                            ((name.to_string(), corner.name.clone()), figures)
                        })
                        .collect::<Vec<_>>()
                })
            })
            .collect();
        for handle in handles {
            for (key, figures) in handle.join().expect("a bench thread panicked") {
                results.insert(key, figures);
            }
        }
    });
    results
}

fn run_one(
    deck: &Path,
    corner: &Corner,
    cells: &str,
    folder: &Path,
    pdk_root: &Path,
    kit: &str,
) -> BTreeMap<String, f64> {
    assert!(deck.is_file(), "the bench {} is missing", deck.display());
    bench::run(deck, corner, cells, folder, pdk_root, kit)
        .unwrap_or_else(|e| panic!("{} at {}: {e}", deck.display(), corner.name))
}

#[test]
fn the_model_tracks_the_benches_at_every_corner() {
    let inputs = common::inputs();
    // two workers, as make sizing runs
    let outcome = search::search(&inputs, 2).unwrap();
    let description =
        SizedDescription::parse(&report::description(&outcome), "the kept design").unwrap();
    let cards = Cards::load(&common::pdk_root(), &inputs.limits.kit).unwrap();
    let design = Design::from_sized(&description, &cards).unwrap();
    let cells = design.spice();

    let corners = &inputs.limits.corners;
    let results = run_benches(corners, &cells, &inputs.limits.kit);

    // model against bench at every corner
    let printed = |bench: &str, name: &str, corner: &str| -> f64 {
        let figures = results
            .get(&(bench.to_string(), corner.to_string()))
            .unwrap_or_else(|| panic!("{bench} did not run at {corner}"));
        *figures
            .get(name)
            .unwrap_or_else(|| panic!("{bench} at {corner} printed no {name}"))
    };
    let bench_value = |figure: &Figure, corner: &str| printed(figure.bench, figure.printed, corner);
    // the schematic has none of the layout's wiring that the sizing's model holds
    let schematic = echpole::sizing::Sized {
        wiring_n1: echpole::units::Farad(0.0),
        wiring_mirror: echpole::units::Farad(0.0),
        ..outcome.sized.clone()
    };
    let evaluation =
        echpole::sizing::evaluate::evaluate(&inputs, &outcome.core, &schematic).unwrap();
    let predicted_at = |corner: &Corner| -> &CornerFigures {
        evaluation
            .corners
            .iter()
            .find(|c| c.corner == corner.name)
            .unwrap_or_else(|| panic!("the sizing has no figures at {}", corner.name))
    };
    let columns: Vec<String> = FIGURES
        .iter()
        .map(|f| format!("{} model / bench ({})", f.name, f.unit))
        .chain(
            ESTIMATES
                .iter()
                .map(|e| format!("{} estimate / bench ({})", e.name, e.unit)),
        )
        .collect();
    println!("| corner | {} |", columns.join(" | "));
    println!("|{}", " --- |".repeat(columns.len() + 1));
    for corner in corners {
        let predicted = predicted_at(corner);
        let cells: Vec<String> = FIGURES
            .iter()
            .map(|f| {
                format!(
                    "{:.1} / {:.1}",
                    (f.model)(predicted),
                    bench_value(f, &corner.name)
                )
            })
            .chain(ESTIMATES.iter().map(|e| {
                format!(
                    "{:.0} / {:.0}",
                    (e.model)(predicted),
                    printed(e.bench, e.printed, &corner.name)
                )
            }))
            .collect();
        println!("| {} | {} |", corner.name, cells.join(" | "));
    }

    // tt within the tolerances
    let tt = inputs.typical().unwrap();
    let predicted = predicted_at(tt);
    let mut failed = Vec::new();
    for figure in &FIGURES {
        let (model, bench) = ((figure.model)(predicted), bench_value(figure, &tt.name));
        if !figure.tolerance.holds(model, bench) {
            failed.push(format!(
                "{}: model {model:.3} {unit}, bench {bench:.3} {unit}",
                figure.name,
                unit = figure.unit
            ));
        }
    }
    assert!(
        failed.is_empty(),
        "at {} the model and the benches differ: {}",
        tt.name,
        failed.join("; ")
    );
}
