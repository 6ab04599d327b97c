// Our sign-off benches at tt on cells of ideal elements, each against its figures worked by hand,
// close enough to catch a factor of 2, a swapped sense or a swapped edge.
mod common;

use std::collections::BTreeMap;
use std::f64::consts::PI;

use echpole::bench;
use echpole::spec::{Corner, Limits};

const BOLTZMANN: f64 = 1.380649e-23;
const ZERO_CELSIUS: f64 = 273.15;

fn limits() -> Limits {
    Limits::load(&common::root().join("signoff/opamp.limits.toml")).unwrap()
}

/// What one bench printed on one case, run in target/bench_cases/CASE.
struct Run {
    case: &'static str,
    figures: BTreeMap<String, f64>,
}

impl Run {
    fn try_of(bench: &str, case: &'static str) -> Result<Run, String> {
        let root = common::root();
        let deck = root.join("benches").join(format!("{bench}.sp"));
        assert!(deck.is_file(), "the bench {} is missing", deck.display());
        let path = root
            .join("tests/cases/benches")
            .join(format!("{case}.spice"));
        let cells = std::fs::read_to_string(&path)
            .unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
        let limits = limits();
        let folder = root.join("target/bench_cases").join(case);
        let figures = bench::run(
            &deck,
            limits.corner("tt")?,
            &cells,
            &folder,
            &common::pdk_root(),
            &limits.kit,
            &[],
        )?;
        Ok(Run { case, figures })
    }

    fn of(bench: &str, case: &'static str) -> Run {
        Run::try_of(bench, case).unwrap_or_else(|e| panic!("{bench}.sp on {case}: {e}"))
    }

    fn figure(&self, name: &str) -> f64 {
        *self
            .figures
            .get(name)
            .unwrap_or_else(|| panic!("{}: the bench printed no {name}", self.case))
    }

    fn check(&self, name: &str, hand: f64, tolerance: f64) {
        let measured = self.figure(name);
        println!(
            "{}: {name} by hand {hand:.4}, bench {measured:.4}",
            self.case
        );
        assert!(
            (measured - hand).abs() <= tolerance,
            "{}: {name} is {measured}, by hand {hand} within {tolerance}",
            self.case
        );
    }
}

fn typical() -> Corner {
    limits().corner("tt").unwrap().clone()
}

fn db(ratio: f64) -> f64 {
    20.0 * ratio.log10()
}

/// Crossover in Hz and phase margin in degrees of A0/((1 + s/p1)(1 + s/p2)), poles in Hz.
fn crossover(a0: f64, p1: f64, p2: f64) -> (f64, f64) {
    let a = 1.0 / (p1 * p2).powi(2);
    let b = 1.0 / p1.powi(2) + 1.0 / p2.powi(2);
    let c = a0.powi(2) - 1.0;
    let frequency = (2.0 * c / (b + (b * b + 4.0 * a * c).sqrt())).sqrt();
    let margin =
        180.0 - (frequency / p1).atan().to_degrees() - (frequency / p2).atan().to_degrees();
    (frequency, margin)
}

fn check_loop(run: &Run, a0: f64, p1: f64, p2: f64) {
    let (ugf, pm) = crossover(a0, p1, p2);
    run.check("dc_gain_db", db(a0), 0.1);
    run.check("ugf_mhz", ugf / 1e6, 0.01 * ugf / 1e6);
    run.check("pm_deg", pm, 0.5);
}

// first stage of ac_one_pole and ac_two_pole
const GM: f64 = 1e-3;
const R1: f64 = 1e6;
const C1: f64 = 10e-12;

#[test]
fn ac_one_pole() {
    let run = Run::of("ac", "ac_one_pole");
    check_loop(&run, GM * R1, 1.0 / (2.0 * PI * R1 * C1), f64::INFINITY);
}

#[test]
fn ac_two_pole_at_crossover() {
    let (r2, c2) = (1e3, 14.1421e-12);
    let run = Run::of("ac", "ac_two_pole");
    check_loop(
        &run,
        GM * R1,
        1.0 / (2.0 * PI * R1 * C1),
        1.0 / (2.0 * PI * r2 * c2),
    );
}

#[test]
fn ac_loaded_output() {
    // A voltage injection alone would read gm·ROUT + 1, twice the loop gain.
    let (rout, cout, rin, cin) = (1e6, 4e-12, 1e6, 5e-12);
    let r = rout * rin / (rout + rin);
    let c = cout + cin + typical().param("cload").unwrap();
    let run = Run::of("ac", "ac_loaded");
    check_loop(&run, GM * r, 1.0 / (2.0 * PI * r * c), f64::INFINITY);
}

#[test]
fn ac_positive_feedback_has_no_margin() {
    let least = limits().min_of("phase_margin").unwrap();
    let run = Run::of("ac", "ac_swapped");
    if let Some(&pm) = run.figures.get("pm_deg") {
        println!("ac_swapped: pm_deg {pm:.2}");
        assert!(
            pm < least,
            "ac_swapped: a positive loop reads a passing margin of {pm} deg"
        );
    }
}

/// Both dc cases draw 50 uA/V of EN and leak through 12 MEG.
fn check_dc(case: &'static str, offset_mv: f64) {
    let (transconductance, leak) = (50e-6, 12e6);
    let vdd = typical().vdd;
    let run = Run::of("dc", case);
    let idd = (transconductance * vdd + vdd / leak) * 1e6;
    run.check("idd_ua", idd, 0.01 * idd);
    run.check("vos_mv", offset_mv, 0.01);
    run.check("ipd_na", vdd / leak * 1e9, 1.0);
}

#[test]
fn dc_positive_offset() {
    check_dc("dc_offset_at_vinp", 1.5);
}

#[test]
fn dc_negative_offset() {
    check_dc("dc_offset_at_vinn", -2.5);
}

#[test]
fn wake_one_time_constant() {
    let tau = 100e3 * 1e-12;
    let run = Run::of("wake", "wake_settles");
    let settle = tau * 100f64.ln() * 1e9;
    run.check("t_settle_ns", settle, 0.01 * settle);
}

/// The run must succeed and print no t_settle_ns.
fn check_void(case: &'static str) {
    let run = Run::try_of("wake", case)
        .unwrap_or_else(|e| panic!("wake.sp on {case} failed instead of printing no figure: {e}"));
    assert!(
        !run.figures.contains_key("t_settle_ns"),
        "{case}: the bench printed t_settle_ns = {} for an output outside the band",
        run.figure("t_settle_ns")
    );
}

#[test]
fn wake_core_never_starts() {
    check_void("wake_never_starts");
}

#[test]
fn wake_drifts_out_of_band() {
    check_void("wake_drifts_out");
}

#[test]
fn psrr_divider_and_high_pass() {
    let divider = Run::of("psrr", "psrr_divider");
    divider.check("psrr_1mhz_db", db(100.0), 0.1);

    let ratio = 2.0 * PI * 1e6 * 100e3 * 1e-12;
    let high_pass = Run::of("psrr", "psrr_highpass");
    high_pass.check(
        "psrr_1mhz_db",
        -db(ratio / (1.0 + ratio * ratio).sqrt()),
        0.1,
    );

    assert!(
        high_pass.figure("psrr_1mhz_db") < divider.figure("psrr_1mhz_db"),
        "the larger coupling must give the smaller psrr_1mhz_db"
    );
}

fn thermal_nv(resistance: f64) -> f64 {
    (4.0 * BOLTZMANN * (typical().temp + ZERO_CELSIUS) * resistance).sqrt() * 1e9
}

#[test]
fn noise_series_resistor() {
    let run = Run::of("noise", "noise_resistor");
    let hand = thermal_nv(10e3);
    run.check("vn_100khz_nv", hand, 0.01 * hand);
    run.check("vn_10mhz_nv", hand, 0.01 * hand);
}

#[test]
fn noise_rolls_off_between_the_two_frequencies() {
    let (series, feedback, capacitance) = (10e3, 40e3, 4e-12);
    let corner = 1.0 / (2.0 * PI * feedback * capacitance);
    let hand = |frequency: f64| {
        let rolled = feedback / (1.0 + (frequency / corner).powi(2));
        thermal_nv(series + rolled)
    };
    let run = Run::of("noise", "noise_shaped");
    run.check("vn_100khz_nv", hand(100e3), 0.01 * hand(100e3));
    run.check("vn_10mhz_nv", hand(10e6), 0.01 * hand(10e6));
}
