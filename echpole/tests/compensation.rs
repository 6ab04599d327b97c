// The compensation sweep's variants and model on the kept design, one ac run at the kept design
// against the committed comparison, and doc/plot_compensation.py on the cases in
// tests/cases/compensation.
mod common;

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

use echpole::bench;
use echpole::compensation::{self, BenchFigures, Variant};
use echpole::design::{Design, SizedDescription, RESISTOR_WIDTH};
use echpole::device::{CMIM_PERIMETER_F_UM, RPPD_WIDTH_GROWTH};
use echpole::kit::Cards;
use echpole::sizing::search::{self, Outcome};
use echpole::sizing::{report, Inputs};
use echpole::tech::GRID;

/// Width and height of one panel of the plot, as doc/plot_compensation.py draws it.
const PANEL: (u32, u32) = (460, 470);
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
    let cells = |line: &str| -> Vec<String> {
        line.trim()
            .trim_matches('|')
            .split('|')
            .map(|c| c.trim().to_string())
            .collect()
    };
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

/// Runs the plot script on a case into target/compensation_plot and returns the PNG's path.
fn plot(case: &str) -> (std::process::Output, PathBuf) {
    let root = common::root();
    let folder = root.join("target/compensation_plot");
    std::fs::create_dir_all(&folder).unwrap();
    let png = folder.join(format!("{case}.png"));
    let _ = std::fs::remove_file(&png);
    let output = Command::new("python3")
        .arg(root.join("doc/plot_compensation.py"))
        .arg(
            root.join("tests/cases/compensation")
                .join(format!("{case}.csv")),
        )
        .arg(&png)
        .output()
        .expect("python3 runs");
    (output, png)
}

fn crc32(bytes: &[u8]) -> u32 {
    let mut crc = !0u32;
    for byte in bytes {
        crc ^= *byte as u32;
        for _ in 0..8 {
            crc = if crc & 1 == 1 {
                (crc >> 1) ^ 0xEDB8_8320
            } else {
                crc >> 1
            };
        }
    }
    !crc
}

/// The width and height of a PNG whose chunks all hold their CRC, IHDR first and IEND last.
fn png_size(path: &Path) -> (u32, u32) {
    let bytes = std::fs::read(path).unwrap();
    assert_eq!(&bytes[..8], b"\x89PNG\r\n\x1a\n", "{}", path.display());
    let mut offset = 8;
    let mut kinds = Vec::new();
    let mut size = None;
    while offset < bytes.len() {
        let length = u32::from_be_bytes(bytes[offset..offset + 4].try_into().unwrap()) as usize;
        let body = &bytes[offset + 4..offset + 8 + length];
        let crc = u32::from_be_bytes(
            bytes[offset + 8 + length..offset + 12 + length]
                .try_into()
                .unwrap(),
        );
        assert_eq!(
            crc32(body),
            crc,
            "chunk {} of {}",
            kinds.len(),
            path.display()
        );
        let kind = String::from_utf8(body[..4].to_vec()).unwrap();
        if kind == "IHDR" {
            let data = &body[4..];
            size = Some((
                u32::from_be_bytes(data[..4].try_into().unwrap()),
                u32::from_be_bytes(data[4..8].try_into().unwrap()),
            ));
            // 8 bits per channel, RGB
            assert_eq!((data[8], data[9]), (8, 2));
        }
        kinds.push(kind);
        offset += 12 + length;
    }
    assert_eq!(kinds.first().map(String::as_str), Some("IHDR"));
    assert_eq!(kinds.last().map(String::as_str), Some("IEND"));
    assert!(kinds.iter().any(|k| k == "IDAT"));
    size.unwrap()
}

#[test]
fn the_plot_draws_a_panel_per_corner() {
    for (case, corners) in [("two_corners", 2), ("one_corner", 1)] {
        let (output, png) = plot(case);
        assert!(
            output.status.success(),
            "{case}: {}",
            String::from_utf8_lossy(&output.stderr)
        );
        assert_eq!(png_size(&png), (PANEL.0 * corners, PANEL.1), "{case}");
    }
}

#[test]
fn the_plot_refuses_a_missing_or_garbled_sweep() {
    for case in ["missing", "garbled", "short_row", "renamed", "header_only"] {
        let (output, png) = plot(case);
        assert!(!output.status.success(), "{case} was drawn");
        assert!(
            String::from_utf8_lossy(&output.stderr).starts_with("plot_compensation:"),
            "{case}: {}",
            String::from_utf8_lossy(&output.stderr)
        );
        assert!(!png.exists(), "{case} left a PNG");
    }
}
