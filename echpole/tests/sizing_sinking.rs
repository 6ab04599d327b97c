// The loop while the output sinks a DC current besides M6's, as the replica buffer does while DN
// alone is on: M7 keeps its current and output conductance, M6 carries M7's current less the one
// sunk and is read from the tables at that density, and the load is the one given. Checked against
// the operating points by hand at every corner, with a current of nothing, and with one that
// leaves M6 nothing.
mod common;

use echpole::sizing::evaluate::{self, SinkingFigures};

#[test]
fn sinking_moves_m6_alone_and_lowers_the_phase_margin() {
    let (inputs, sized, all) = common::small_design_points();
    for points in &all {
        let corner = &points.corner;
        let cl = corner.cload().unwrap().0;
        let balanced = evaluate::figures(&sized, points, 1.0).unwrap();
        for scale in [1.0, 1.5] {
            let sink = points.stage2_current * scale;
            let current = 0.4 * sink;

            // nothing sunk gives the balanced loop at that scale
            let none = evaluate::sinking_points(&inputs, &sized, points, scale, 0.0, cl).unwrap();
            let same = SinkingFigures::of(&sized, &none, scale).unwrap();
            let scaled = evaluate::figures(&sized, points, scale).unwrap();
            assert!((same.pm_deg - scaled.pm_deg).abs() < 1e-9, "{}", corner.name);
            assert!((same.gain_db - scaled.gain_db).abs() < 1e-9, "{}", corner.name);

            let sinking =
                evaluate::sinking_points(&inputs, &sized, points, scale, current, cl).unwrap();
            let figures = SinkingFigures::of(&sized, &sinking, scale).unwrap();
            // M6 at M7's current less the one sunk, over its scaled width
            let i6 = sink - current;
            assert!((figures.stage2_current / i6 - 1.0).abs() < 1e-12);
            let density = i6 / (sized.stage2.width_m() * scale);
            assert!((sinking.stage2.id_w / density - 1.0).abs() < 1e-3, "{}", corner.name);
            assert!(
                (figures.gm6 / (sinking.stage2.gm_id.0 * i6) - 1.0).abs() < 1e-12,
                "{}",
                corner.name
            );
            // M7 keeps its operating point, and M6's gate rises toward VDD with less current
            assert_eq!(sinking.sink.id_w, points.sink.id_w);
            assert!(sinking.vsg6 < points.vsg6, "{}", corner.name);
            // less gm6 lowers the second pole, so the margin falls
            assert!(figures.pm_deg < same.pm_deg, "{}", corner.name);
        }
        // a heavier load lowers it further
        let current = 0.4 * points.stage2_current;
        let light = evaluate::sinking_points(&inputs, &sized, points, 1.0, current, cl).unwrap();
        let heavy =
            evaluate::sinking_points(&inputs, &sized, points, 1.0, current, 2.0 * cl).unwrap();
        assert!(
            SinkingFigures::of(&sized, &heavy, 1.0).unwrap().pm_deg
                < SinkingFigures::of(&sized, &light, 1.0).unwrap().pm_deg
        );
        assert!(balanced.pm_deg > 0.0);
        // a current that leaves M6 nothing fails
        let all = points.stage2_current;
        let error = evaluate::sinking_points(&inputs, &sized, points, 1.0, all, cl).unwrap_err();
        assert!(error.contains("leaves M6 nothing"), "{error}");
    }
}
