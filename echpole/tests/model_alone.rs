// The committed Verilog-A model alone in the ac bench at tt, compiled here with OpenVAF: its DC
// gain against the hand product gm1·rds1·gm6·rds2 of the tt card within 0.2 dB, and its UGF
// against the sizing's nodal model built from the same card (gm1/Cc lifted by the Rc zero) within
// 10 %. A missing or garbled cards file and a corner without a card fail before anything is
// written.
mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use echpole::model::TwoStage;
use echpole::model_va::alone;
use echpole::spec::{Corner, Limits};
use echpole::units::{Farad, Ohm, Siemens};

fn compiled(folder: &Path) -> PathBuf {
    std::fs::create_dir_all(folder).unwrap();
    let osdi = folder.join("opamp.osdi");
    let status = Command::new("openvaf")
        .arg(common::root().join("va/opamp.va"))
        .arg("-o")
        .arg(&osdi)
        .status()
        .expect("openvaf (OpenVAF) must be on this machine to compile va/opamp.va");
    assert!(status.success(), "openvaf could not compile va/opamp.va");
    osdi
}

fn typical() -> (Corner, String) {
    let limits = Limits::load(&common::root().join("signoff/opamp.limits.toml")).unwrap();
    let tt = limits
        .corners
        .iter()
        .find(|c| c.process == "tt")
        .unwrap()
        .clone();
    (tt, limits.kit)
}

#[test]
fn the_model_alone_meets_its_hand_figures_at_tt() {
    let root = common::root();
    let work = root.join("target/model_alone");
    let osdi = compiled(&work);
    let (tt, kit) = typical();
    let run = alone(
        &root.join("benches/ac.sp"),
        &root.join("va/opamp_cards.spice"),
        &osdi,
        &tt,
        &work.join("tt"),
        &common::pdk_root(),
        &kit,
    )
    .unwrap();
    let card = run.card;

    let hand_db = 20.0 * card.dc_gain().log10();
    println!(
        "gain: model alone {:.3} dB, gm1·rds1·gm6·rds2 {hand_db:.3} dB",
        run.dc_gain_db
    );
    assert!((run.dc_gain_db - hand_db).abs() < 0.2);

    let nodal = TwoStage {
        gm1: Siemens(card.gm1),
        cdg1: Farad(card.cdg1),
        gds1: Siemens(0.0),
        gds2: Siemens(1.0 / card.rds1),
        gds4: Siemens(0.0),
        gm3: Siemens(card.gm3),
        cdg4: Farad(card.cdg4),
        cgd4: Farad(card.cgd4),
        cm: Farad(card.cm),
        c1: Farad(card.c1),
        gm6: Siemens(card.gm6),
        gds6: Siemens(1.0 / card.rds2),
        gds7: Siemens(0.0),
        c2: Farad(card.c2 + tt.cload().unwrap().0),
        cc: Farad(card.cc),
        rc: Ohm(card.rc),
        crc: Farad(card.crc),
        cgd6: Farad(card.cgd6),
        cdg6: Farad(card.cdg6),
        cm_vdd: Farad(0.0),
        c1_vdd: Farad(0.0),
        c2_vdd: Farad(0.0),
    };
    let sizing_mhz = nodal.ugf().unwrap().0 / 1e6;
    let bare_mhz = card.gm1 / (2.0 * std::f64::consts::PI * card.cc) / 1e6;
    println!(
        "UGF: model alone {:.2} MHz, the sizing's nodal model of the card {sizing_mhz:.2} MHz, gm1/(2π·Cc) {bare_mhz:.2} MHz",
        run.ugf_mhz
    );
    assert!((run.ugf_mhz / sizing_mhz - 1.0).abs() < 0.10);
    assert!(run.pm_deg > 0.0 && run.pm_deg < 90.0);
}

#[test]
fn a_missing_or_garbled_card_or_an_unknown_corner_fails_and_writes_nothing() {
    let root = common::root();
    let work = root.join("target/model_alone_refused");
    let _ = std::fs::remove_dir_all(&work);
    let osdi = compiled(&work.join("osdi"));
    let (tt, kit) = typical();
    let cards = root.join("va/opamp_cards.spice");
    let text = std::fs::read_to_string(&cards).unwrap();
    let garbled = work.join("garbled.lib");
    std::fs::write(&garbled, text.replacen("+ gm1=", "+ gm1=x", 1)).unwrap();
    let nokit = Corner {
        name: "nokit_corner".to_string(),
        ..tt.clone()
    };
    let cases: [(&Path, &Corner, &str); 3] = [
        (&work.join("none.lib"), &tt, "cannot read"),
        (&garbled, &tt, "not a number"),
        (&cards, &nokit, "no card for the corner nokit_corner"),
    ];
    for (k, (cards, corner, says)) in cases.into_iter().enumerate() {
        let folder = work.join(format!("case{k}"));
        let error = alone(
            &root.join("benches/ac.sp"),
            cards,
            &osdi,
            corner,
            &folder,
            &common::pdk_root(),
            &kit,
        )
        .unwrap_err();
        assert!(error.contains(says), "{error}");
        assert!(!folder.exists(), "{} was written", folder.display());
    }
}
