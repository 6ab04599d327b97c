// The sizing's predictions for the kept design, set beside a schematic ngspice run of the sized
// core at tt: gain within 3 dB, UGF within 25 %, phase margin within 8 degrees, the stages'
// supply current within 10 % and the PSRR at 1 MHz within 1 dB, tight enough to catch a factor
// of 2 or a swapped sense.
mod common;

use echpole::sizing::{crosscheck, search};

#[test]
fn the_model_agrees_with_a_schematic_simulation_at_tt() {
    let inputs = common::inputs();
    // two workers, as make sizing runs, because the machine is shared
    let outcome = search::search(&inputs, 2).unwrap();
    let tt = inputs.typical().unwrap();
    let predicted = outcome
        .evaluation
        .corners
        .iter()
        .find(|c| c.corner == tt.name)
        .unwrap();
    let folder = common::root().join("target/second_simulation");
    let simulated = crosscheck::simulate(&outcome.sized, tt, &folder, &common::pdk_root()).unwrap();
    let predicted_current = (predicted.tail_current.0 + predicted.stage2_current.0) * 1e6;
    println!(
        "gain: model {:.2} dB, ngspice {:.2} dB",
        predicted.gain_db, simulated.gain_db
    );
    println!(
        "UGF: model {:.2} MHz, ngspice {:.2} MHz",
        predicted.ugf_mhz, simulated.ugf_mhz
    );
    println!(
        "PM: model {:.1} deg, ngspice {:.1} deg",
        predicted.pm_deg, simulated.pm_deg
    );
    println!(
        "stage current: model {:.2} uA, ngspice {:.2} uA",
        predicted_current, simulated.stage_current_ua
    );
    println!(
        "PSRR at 1 MHz: model {:.2} dB, ngspice {:.2} dB",
        predicted.psrr_1mhz_db, simulated.psrr_1mhz_db
    );
    assert!((predicted.gain_db - simulated.gain_db).abs() <= 3.0, "gain");
    assert!(
        (predicted.ugf_mhz / simulated.ugf_mhz - 1.0).abs() <= 0.25,
        "UGF"
    );
    assert!(
        (predicted.pm_deg - simulated.pm_deg).abs() <= 8.0,
        "phase margin"
    );
    assert!(
        (predicted_current / simulated.stage_current_ua - 1.0).abs() <= 0.10,
        "supply current"
    );
    assert!(
        (predicted.psrr_1mhz_db - simulated.psrr_1mhz_db).abs() <= 1.0,
        "PSRR"
    );
}
