// The planted sizing faults against models built by hand from the nominal one at every corner:
// stage2_width_halved halves gm6, gds6, gds7 and the capacitances of M6 and M7 and leaves Rc in
// ohms, and rc_rhp_zero cuts Rc to 0.5/gm6 with gm6 the design's at tt, and with it the
// capacitance that the shorter rppd carries at each end.
mod common;

use echpole::model::TwoStage;
use echpole::sizing::evaluate::{self, ResistorCorner, OVERLAP_CAP_PER_WIDTH};
use echpole::sizing::LoopFigures;
use echpole::units::{Farad, Ohm};

fn assert_same(corner: &str, predicted: Option<LoopFigures>, by_hand: Option<LoopFigures>) {
    let (predicted, by_hand) = match (predicted, by_hand) {
        (Some(p), Some(h)) => (p, h),
        (None, None) => return,
        other => panic!("{corner}: {other:?}"),
    };
    assert!(
        (predicted.ugf_mhz / by_hand.ugf_mhz - 1.0).abs() < 1e-6,
        "{corner}: UGF {} against {} MHz",
        predicted.ugf_mhz,
        by_hand.ugf_mhz
    );
    assert!(
        (predicted.pm_deg - by_hand.pm_deg).abs() < 1e-6,
        "{corner}: PM {} against {} deg",
        predicted.pm_deg,
        by_hand.pm_deg
    );
}

#[test]
fn halving_the_second_stage_keeps_rc_in_ohms() {
    let inputs = common::inputs();
    let core = evaluate::build_core(&inputs).unwrap();
    let sized = common::small_design(&inputs, &core);
    for corner in &inputs.limits.corners {
        let points =
            evaluate::points_at(&inputs, &core, &sized, corner, ResistorCorner::Typical).unwrap();
        let figures = evaluate::figures(&sized, &points, 1.0).unwrap();
        let nominal = figures.model;

        // M6 and M7 at full width, M6's overlap counted once from n1 to VOUT
        let width6 = sized.stage2.width_m();
        let cgd6 = OVERLAP_CAP_PER_WIDTH * width6;
        let cdg6 = points.stage2.cdg_w * width6;
        let gate6 = points.stage2.cgg_w * width6 - cgd6;
        let drain6 = points.stage2.cdd_w * width6 - cgd6;
        let drain7 = points.sink.cdd_w * sized.sink.width_m();
        assert!((nominal.cgd6.0 / cgd6 - 1.0).abs() < 1e-12);
        assert!((nominal.cdg6.0 / cdg6 - 1.0).abs() < 1e-12);

        let halved = TwoStage {
            gm6: nominal.gm6 * 0.5,
            gds6: nominal.gds6 * 0.5,
            gds7: nominal.gds7 * 0.5,
            c1: Farad(nominal.c1.0 - 0.5 * gate6),
            c2: Farad(nominal.c2.0 - 0.5 * (drain6 + drain7)),
            cgd6: nominal.cgd6 * 0.5,
            cdg6: nominal.cdg6 * 0.5,
            c1_vdd: Farad(nominal.c1_vdd.0 - 0.5 * gate6),
            c2_vdd: Farad(nominal.c2_vdd.0 - 0.5 * (drain6 + cgd6 - cdg6)),
            ..nominal
        };
        let by_hand = LoopFigures::of(&halved).unwrap();
        assert_same(&corner.name, figures.stage2_width_halved, by_hand);

        // the search's scaling of the second stage doubles Rc, which the fault must not
        let scaled = evaluate::figures(&sized, &points, 0.5).unwrap();
        assert!((scaled.model.rc.0 / nominal.rc.0 - 2.0).abs() < 1e-12);
        let doubled = LoopFigures::of(&scaled.model).unwrap();
        assert_ne!(doubled, by_hand, "{}", corner.name);

        let cut_rc = Ohm(0.5 / sized.gm6.0);
        let cut = TwoStage {
            rc: Ohm(cut_rc.0 * points.resistor_factor),
            crc: points.rppd.end_capacitance(cut_rc).unwrap(),
            ..nominal
        };
        assert!(cut.crc.0 < nominal.crc.0);
        assert_same(
            &corner.name,
            figures.rc_rhp_zero,
            LoopFigures::of(&cut).unwrap(),
        );
    }
}
