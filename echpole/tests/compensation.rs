// The compensation sweep's variants and model on the kept design, one ac run at the kept design
// against the committed comparison, and the sweep's plot on the cases in tests/cases/compensation
// and on the committed sweep.
mod common;

use std::sync::OnceLock;

use echpole::bench;
use echpole::compensation::{self, BenchFigures, SweepPoint, Variant, PANEL};
use echpole::design::{Design, SizedDescription, RESISTOR_WIDTH};
use echpole::device::{CMIM_PERIMETER_F_UM, RPPD_WIDTH_GROWTH};
use echpole::kit::Cards;
use echpole::sizing::search::{self, Outcome};
use echpole::sizing::{report, Inputs};
use echpole::tech::GRID;

/// How far the bench's PM at the kept design may stand from the committed comparison's.
const PM_AGREEMENT_DEG: f64 = 0.5;

fn kept() -> &'static (Inputs, Outcome) {
    static KEPT: OnceLock<(Inputs, Outcome)> = OnceLock::new();
    KEPT.get_or_init(|| {
        let inputs = common::inputs();
        // two workers, as make sizing runs
        let outcome = search::search(&inputs, 2).unwrap();
        (inputs, outcome)
    })
}

fn description(inputs: &Inputs, outcome: &Outcome) -> SizedDescription {
    let text = report::description(inputs, outcome).unwrap();
    SizedDescription::parse(&text, "the kept design").unwrap()
}

#[test]
fn every_variant_draws_its_rc_and_cc_within_a_grid_step() {
    let (inputs, outcome) = kept();
    let sized = description(inputs, outcome);
    let cards = Cards::load(&common::pdk_root(), &inputs.limits.kit).unwrap();
    let (sheet, area) = (cards.rppd.sheet_typ, cards.cmim_area);
    let inverse_gm6 = sized.passive.rc_ohm / sized.passive.rc_gm6;
    for variant in Variant::grid() {
        let changed = variant.description(&sized).unwrap();
        assert_eq!(changed.device, sized.device, "{}", variant.name());
        assert_eq!(changed.passive.rb_ohm, sized.passive.rb_ohm);
        assert_eq!(changed.passive.rc_gm6, variant.rc_gm6);
        let design = Design::from_sized(&changed, &cards).unwrap();

        // Rc: each segment's length lies on the grid
        let asked = variant.rc_gm6 * inverse_gm6;
        let drawn = design.rc.chain.resistance(sheet);
        let step = design.rc.chain.segments() as f64 * sheet * GRID.um()
            / (RESISTOR_WIDTH + RPPD_WIDTH_GROWTH).um();
        assert!(
            (drawn - asked).abs() <= step,
            "{}: Rc {drawn:.1} Ohm drawn for {asked:.1} Ohm, step {step:.2} Ohm",
            variant.name()
        );

        // Cc: each unit's side is rounded up to the grid
        let asked = variant.cc_ratio * sized.passive.cc_f;
        let drawn = design.cc.capacitance(area);
        let side = design.cc.unit.width().um();
        let step = design.cc.units as f64
            * (area * 2.0 * side * GRID.um() + 4.0 * CMIM_PERIMETER_F_UM * GRID.um());
        assert!(
            drawn >= asked - 1e-21 && drawn - asked <= step,
            "{}: Cc {drawn:.4e} F drawn for {asked:.4e} F, step {step:.2e} F",
            variant.name()
        );
    }
}

#[test]
fn a_variant_refuses_passives_that_are_not_positive() {
    let (inputs, outcome) = kept();
    let mut sized = description(inputs, outcome);
    assert!(Variant {
        rc_gm6: 0.0,
        cc_ratio: 1.0
    }
    .description(&sized)
    .is_err());
    sized.passive.rc_gm6 = 0.0;
    assert!(Variant::fault().description(&sized).is_err());
}

#[test]
fn the_model_gives_the_sizing_figures_at_the_kept_design_and_the_fault() {
    let (inputs, outcome) = kept();
    let corners = compensation::corners(inputs, outcome).unwrap();
    let names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();

    // the second corner is the one where the phase-margin budget is worst
    let budget = outcome
        .budgets
        .iter()
        .find(|b| b.name == "phase margin")
        .expect("the sizing has a phase-margin budget");
    assert_eq!(
        names,
        [inputs.typical().unwrap().name.as_str(), &budget.corner]
    );

    let kept_variant = Variant {
        rc_gm6: outcome.sized.choice.rc_gm6,
        cc_ratio: 1.0,
    };
    // the sweep's model is the schematic's, without the layout's wiring
    let schematic = outcome.sized.schematic();
    let evaluation =
        echpole::sizing::evaluate::evaluate(inputs, &outcome.core, &schematic).unwrap();
    for corner in corners {
        let evaluated = evaluation
            .corners
            .iter()
            .find(|c| c.corner == corner.name)
            .unwrap();
        let model =
            compensation::model_at(inputs, outcome, corner, &[kept_variant, Variant::fault()])
                .unwrap();
        let kept = model[0].expect("the kept design crosses over");
        assert!(
            (kept.pm_deg - evaluated.pm_deg).abs() < 1e-9,
            "{}",
            corner.name
        );
        assert!((kept.ugf_mhz / evaluated.ugf_mhz - 1.0).abs() < 1e-9);
        assert_eq!(model[1], evaluated.rc_rhp_zero, "{}", corner.name);
    }
}

/// A figure of the tt row of reports/opamp_extraction.md under the column `column`.
fn committed_tt(column: &str) -> f64 {
    let path = common::root().join("reports/opamp_extraction.md");
    let text = std::fs::read_to_string(&path).unwrap();
    let cells = echpole::datasheet::run::table_cells;
    let header = text
        .lines()
        .find(|l| l.starts_with("| corner |") && l.contains(column))
        .map(cells)
        .unwrap_or_else(|| panic!("{} has no column {column}", path.display()));
    let index = header.iter().position(|c| c == column).unwrap();
    let row = text
        .lines()
        .find(|l| l.starts_with("| tt |"))
        .map(cells)
        .unwrap();
    row[index].parse().unwrap()
}

#[test]
fn the_bench_at_the_kept_design_gives_the_committed_phase_margin() {
    let (inputs, outcome) = kept();
    let sized = description(inputs, outcome);
    let cards = Cards::load(&common::pdk_root(), &inputs.limits.kit).unwrap();
    let variant = Variant {
        rc_gm6: sized.passive.rc_gm6,
        cc_ratio: 1.0,
    };
    let design = Design::from_sized(&variant.description(&sized).unwrap(), &cards).unwrap();
    let tt = inputs.typical().unwrap();
    let root = common::root();
    let printed = bench::run(
        &root.join("benches/ac.sp"),
        tt,
        &design.spice(),
        &root.join("target/compensation").join(variant.name()),
        &common::pdk_root(),
        &inputs.limits.kit,
        &[],
    )
    .unwrap();
    let figures = BenchFigures::from_printed(&printed).unwrap();
    let committed = committed_tt("PM sch. (deg)");
    assert!(
        (figures.pm_deg - committed).abs() <= PM_AGREEMENT_DEG,
        "PM {:.2} deg against {committed} deg committed",
        figures.pm_deg
    );
}

/// A case of tests/cases/compensation as the plot reads it.
fn read_case(case: &str) -> Result<Vec<SweepPoint>, String> {
    let path = common::root()
        .join("tests/cases/compensation")
        .join(format!("{case}.csv"));
    std::fs::read_to_string(&path)
        .map_err(|e| format!("cannot read {}: {e}", path.display()))
        .and_then(|text| compensation::read_csv(&text))
}

#[test]
fn the_plot_draws_a_panel_per_corner_through_the_sweep_points() {
    for (case, corners) in [("two_corners", 2), ("one_corner", 1)] {
        let figure = compensation::plot(&read_case(case).unwrap(), 60.0).unwrap();
        assert_eq!(figure.panels.len(), corners as usize, "{case}");
        let svg = echpole::plot::svg(&figure).unwrap();
        let size = format!("width=\"{}\" height=\"{}\"", PANEL.0 * corners, PANEL.1);
        assert!(svg.contains(&size), "{case}: {}", &svg[..80]);
    }

    // the bench's point and the model's at Rc·gm6 = 5, and the point whose model never crosses
    let figure = compensation::plot(&read_case("two_corners").unwrap(), 60.0).unwrap();
    let tt = &figure.panels[0];
    assert_eq!(tt.title, "tt, PM against Rc·gm6");
    let bench = tt.curves.iter().find(|c| c.label == "Cc 1×").unwrap();
    assert_eq!(bench.points, vec![(0.5, 44.4), (1.0, 49.1), (5.0, 72.1)]);
    let model = &tt.curves[tt.curves.iter().position(|c| c.label == "Cc 1×").unwrap() + 1];
    assert_eq!(model.points.last(), Some(&(5.0, 71.5)));
    let wide = tt.curves.iter().position(|c| c.label == "Cc 1.5×").unwrap();
    assert_eq!(tt.curves[wide].points.len(), 3);
    assert_eq!(tt.curves[wide + 1].points.len(), 2);
}

#[test]
fn the_plot_refuses_a_missing_or_garbled_sweep() {
    for case in ["missing", "garbled", "short_row", "renamed", "header_only"] {
        assert!(read_case(case).is_err(), "{case} was read");
    }
    let folder = common::root().join("target/compensation_plot");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(
        common::root().join("tests/cases/compensation/garbled.csv"),
        folder.join("compensation_sweep.csv"),
    )
    .unwrap();
    assert!(compensation::plot_files(&folder, 60.0).is_err());
    assert!(!folder.join("compensation_sweep.svg").exists());
}

#[test]
fn the_committed_plot_is_drawn_from_the_committed_sweep() {
    let root = common::root();
    let folder = root.join("target/compensation_committed");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(
        root.join("doc/compensation_sweep.csv"),
        folder.join("compensation_sweep.csv"),
    )
    .unwrap();
    let limits = echpole::spec::Limits::load(&root.join("signoff/opamp.limits.toml")).unwrap();
    compensation::plot_files(&folder, limits.min_of("phase_margin").unwrap()).unwrap();
    let drawn = std::fs::read_to_string(folder.join("compensation_sweep.svg")).unwrap();
    let committed = std::fs::read_to_string(root.join("doc/compensation_sweep.svg")).unwrap();
    assert!(
        drawn == committed,
        "doc/compensation_sweep.svg is not the plot of doc/compensation_sweep.csv; run echpole compensation --plot-only"
    );
}
