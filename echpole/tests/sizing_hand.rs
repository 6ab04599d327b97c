// The sizing's supply current at tt against a hand sum of the currents it was built for: two
// core branches, the start-up pull-up, the tail (twice one pair branch) and the second stage.
mod common;

use echpole::sizing::{evaluate, Choice};
use echpole::units::Siemens;

#[test]
fn supply_current_at_tt_is_the_sum_of_the_branches() {
    let inputs = common::inputs();
    let core = evaluate::build_core(&inputs).unwrap();
    let choice = Choice {
        cc_over_cl: 0.5,
        pair_gm_id: 22.0,
        pair_length_um: 3.0,
        pair_area_um2: 40.0,
        mirror_area_um2: 5.0,
        mirror_gm_id: 8.0,
        mirror_length_um: 1.0,
        stage2_length_um: 0.5,
        tail_length_um: 2.0,
        sink_length_um: 8.0,
        stage2_ratio: 2.5,
        ugf_aim_mhz: 26.0,
        rc_gm6: 4.0,
        gm1: Siemens(2.0 * std::f64::consts::PI * 30e6 * 0.5e-12),
    };
    let sized = evaluate::build(&inputs, &core, &choice).unwrap();
    let tt = inputs.typical().unwrap();
    let figures = evaluate::at_corner(
        &inputs,
        &core,
        &sized,
        tt,
        evaluate::ResistorCorner::Typical,
    )
    .unwrap();

    // by hand: gm1 = 2 pi 30 MHz 0.5 pF = 94.2 uS, one branch 94.2/22 = 4.28 uA, tail 8.57 uA,
    // second stage 2.5 times the tail, 21.4 uA, two core branches of 5 uA, and the pull-up, a
    // 0.5 um by 40 um PMOS at full VGS, of a few tenths of a uA
    let pull_up = figures.start_up_current.0;
    assert!(pull_up > 0.1e-6 && pull_up < 1e-6, "pull-up {pull_up:e} A");
    let branch = 94.248e-6 / 22.0;
    let hand = 2.0 * 5e-6 + pull_up + 2.0 * branch + 2.5 * 2.0 * branch;
    let model = figures.idd.0;
    println!(
        "supply current at tt: model {:.2} uA, by hand {:.2} uA",
        model * 1e6,
        hand * 1e6
    );
    assert!(
        (model / hand - 1.0).abs() < 0.05,
        "model {model:e} A, by hand {hand:e} A"
    );
}
