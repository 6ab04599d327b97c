// Recomputes the worked example of the reference "6. Operational Amplifiers (Part 1)".

use echpole::headroom::{
    cascode_feasible, cascode_input_range, cascode_margin, cascode_output_range, input_range_equal,
    output_range, Levels, Range,
};
use echpole::model::{compensation_zero, stage_gain, stage_pole, total_gain, Zero};
use echpole::units::{db, Farad, Ohm, Siemens, Volt};

// AC small-signal analysis of the two-stage op-amp
const GM1: Siemens = Siemens(100e-6);
const RDS1: Ohm = Ohm(500e3);
const C1: Farad = Farad(0.1e-12);
/// gm2 of the reference.
const GM6: Siemens = Siemens(500e-6);
const RDS2: Ohm = Ohm(100e3);
const C2: Farad = Farad(2e-12);

// DC operating point analysis, two-stage and cascode op-amps
const VDD: Volt = Volt(1.8);
const LEVELS: Levels = Levels {
    vth: Volt(0.6),
    veff: Volt(0.2),
    vdsat: Volt(0.2),
};
const DELTA_VCAS: Volt = Volt(0.1);

fn assert_close(value: f64, expected: f64, tolerance: f64, what: &str) {
    assert!(
        (value - expected).abs() <= tolerance,
        "{what}: {value} against {expected}"
    );
}

fn assert_range(range: Range, lo: f64, hi: f64, what: &str) {
    assert!(!range.is_empty(), "{what}: {range}");
    assert_close(range.lo.0, lo, 1e-9, what);
    assert_close(range.hi.0, hi, 1e-9, what);
}

// The reference prints 250 (48 dB) and poles of 5 and 10 Mrad/s for these values, so its figures
// are printed beside ours (cargo test -- --nocapture) and only ours are asserted.

#[test]
fn stage_gains_and_total_gain() {
    let a1 = stage_gain(GM1, RDS1);
    let a2 = stage_gain(GM6, RDS2);
    let total = total_gain(GM1, RDS1, GM6, RDS2);
    println!("A1 = {a1:.1}, A2 = {a2:.1} (the reference: 50, 50)");
    println!(
        "A = {total:.0} ({:.1} dB) (the reference: 250, 48 dB)",
        db(total)
    );

    assert_close(a1, 50.0, 1e-9, "A1");
    assert_close(a2, 50.0, 1e-9, "A2");
    assert_close(total, 2500.0, 1e-6, "A1·A2");
    assert_eq!(format!("{:.1}", db(total)), "68.0");
}

#[test]
fn uncompensated_stage_poles() {
    let first = stage_pole(RDS1, C1);
    let second = stage_pole(RDS2, C2);
    println!(
        "first stage 1/(C1·rds1) = {:.1} Mrad/s, {:.2} MHz (the reference: 5 Mrad/s, 800 kHz)",
        first.0 / 1e6,
        first.cyclic().0 / 1e6
    );
    println!(
        "second stage 1/(C2·rds2) = {:.1} Mrad/s, {:.0} kHz (the reference: 10 Mrad/s, 1.6 MHz)",
        second.0 / 1e6,
        second.cyclic().0 / 1e3
    );

    assert_close(first.0, 20e6, 1e-3, "first-stage pole");
    assert_close(second.0, 5e6, 1e-3, "second-stage pole");
    assert_close(first.cyclic().0, 3.183e6, 1e3, "first-stage pole in Hz");
    assert_close(second.cyclic().0, 795.8e3, 100.0, "second-stage pole in Hz");
}

#[test]
fn two_stage_input_range() {
    let range = input_range_equal(VDD, LEVELS);
    println!("two-stage input range {range} (the reference: 1.0 V to 1.6 V)");
    assert_range(range, 1.0, 1.6, "input range");

    assert!(!range.contains(Volt(0.99)));
    assert!(range.contains(Volt(1.01)));
    assert!(range.contains(Volt(1.59)));
    assert!(!range.contains(Volt(1.61)));
}

#[test]
fn two_stage_output_range() {
    let range = output_range(VDD, LEVELS.vdsat, LEVELS.vdsat);
    println!("two-stage output range {range} (the reference: 0.2 V to 1.6 V)");
    assert_range(range, 0.2, 1.6, "output range");

    assert!(!range.contains(Volt(0.19)));
    assert!(range.contains(Volt(0.21)));
    assert!(range.contains(Volt(1.59)));
    assert!(!range.contains(Volt(1.61)));
}

#[test]
fn cascode_condition_of_the_reference() {
    let margin = cascode_margin(LEVELS, DELTA_VCAS);
    println!(
        "Vth − (Vdsat + ΔVcas) = {:.2} V (the reference: 0.6 V > 0.3 V holds)",
        margin.0
    );
    assert_close(margin.0, 0.3, 1e-9, "cascode margin");
    assert!(cascode_feasible(LEVELS, DELTA_VCAS));

    let failing = Levels {
        vth: Volt(0.29),
        ..LEVELS
    };
    let passing = Levels {
        vth: Volt(0.31),
        ..LEVELS
    };
    assert!(!cascode_feasible(failing, DELTA_VCAS));
    assert!(cascode_feasible(passing, DELTA_VCAS));
}

#[test]
fn cascode_input_range_reaches_above_vdd() {
    let range = cascode_input_range(VDD, LEVELS, DELTA_VCAS);
    println!("cascode input range {range} (the reference: 1.0 V to 1.9 V)");
    assert_range(range, 1.0, 1.9, "cascode input range");
    assert!(range.contains(Volt(1.89)));
    assert!(!range.contains(Volt(1.91)));
}

#[test]
fn cascode_output_range_of_the_reference() {
    let range = cascode_output_range(VDD, LEVELS.vdsat, DELTA_VCAS);
    println!("cascode output range {range} (the reference: 0.5 V to 1.3 V)");
    assert_range(range, 0.5, 1.3, "cascode output range");

    assert!(!range.contains(Volt(0.49)));
    assert!(range.contains(Volt(0.51)));
    assert!(range.contains(Volt(1.29)));
    assert!(!range.contains(Volt(1.31)));
}

#[test]
fn zero_passes_from_the_right_half_plane_to_the_left() {
    // Cc is not part of the example, so 1 pF is assumed
    let cc = Farad(1e-12);
    let boundary = GM6.inverse();
    let gm_over_cc = GM6 / cc;
    assert_close(boundary.0, 2e3, 1e-9, "1/gm2");

    // Rc = 0 puts the zero at +gm2/Cc and Rc = 2/gm2 at −gm2/Cc
    let without_rc = compensation_zero(GM6, cc, Ohm(0.0));
    assert!(matches!(without_rc, Zero::RightHalfPlane(_)));
    assert_close(
        without_rc.location().unwrap(),
        gm_over_cc.0,
        1.0,
        "zero without Rc",
    );
    let at_twice = compensation_zero(GM6, cc, boundary * 2.0);
    assert_close(
        at_twice.location().unwrap(),
        -gm_over_cc.0,
        1.0,
        "zero at Rc = 2/gm2",
    );

    // either side of Rc = 1/gm2
    let below = compensation_zero(GM6, cc, Ohm(1990.0));
    let at = compensation_zero(GM6, cc, boundary);
    let above = compensation_zero(GM6, cc, Ohm(2010.0));
    println!("Rc 1990 Ohm: {below:?}, 2000 Ohm: {at:?}, 2010 Ohm: {above:?}");
    assert!(matches!(below, Zero::RightHalfPlane(_)));
    assert_eq!(at, Zero::AtInfinity);
    assert!(matches!(above, Zero::LeftHalfPlane(_)));
    assert_close(
        below.location().unwrap(),
        1e11,
        1e3,
        "zero at Rc = 1990 Ohm",
    );
    assert_close(
        above.location().unwrap(),
        -1e11,
        1e3,
        "zero at Rc = 2010 Ohm",
    );
}
