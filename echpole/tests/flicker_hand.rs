// The flicker table and the noise estimate by hand at tt. One ngspice run of its own deck gives
// the drain-current noise at 1 Hz of an NMOS like the pair and a PMOS like the mirror, and
// S_id/gm²·f·W·L must equal the table's K within 1 %. The kept design's noise at tt is then
// worked out by hand from its gm1, gm3 and devices and the table's K at their gm/ID.
mod common;

use echpole::device::Polarity;
use echpole::kit::flicker::FlickerTable;
use echpole::sizing::evaluate::{NoiseEstimate, NOISE_FREQUENCY};
use echpole::sizing::search;
use echpole::units::{ChannelLength, Siemens};

const KIT: &str = "ihp-sg13g2";

/// Both devices at grid points of the table near the gm/ID of the pair and the mirror: kind,
/// suffix of their names, L in um and VGS in V, at VDS 0.45 V.
const DEVICES: [(Polarity, &str, f64, f64); 2] =
    [(Polarity::N, "n", 2.0, 0.225), (Polarity::P, "p", 0.5, 0.4)];

/// The hand check's deck: each device has its own gate, drain and 1 V/A sense sources and one
/// noise analysis, which prints sid_X, gm_X and id_X.
fn deck() -> String {
    let mut text =
        "flicker hand check at tt: one sg13_lv_nmos and one sg13_lv_pmos in saturation\n\
        .lib cornerMOSlv.lib mos_tt\n.temp 27\nvtop top 0 1.2\n"
            .to_string();
    let mut control = "set num_threads=1\n".to_string();
    for (polarity, x, l_um, vgs) in DEVICES {
        let model = polarity.lv_model();
        let (gate, drain, source) = match polarity {
            Polarity::N => (format!("g{x} 0"), format!("d{x} 0"), "0"),
            Polarity::P => (format!("top g{x}"), format!("top d{x}"), "top"),
        };
        text += &format!(
            "vg{x} {gate} {vgs} ac 1\nvd{x} {drain} 0.45\n\
             x{x} d{x} g{x} {source} {source} {model} w=10u l={l_um}u ng=4\nh{x} o{x} 0 vd{x} 1\n"
        );
        control += &format!(
            "noise v(o{x}) vg{x} dec 1 1 10\nsetplot previous\n\
             let sid_{x} = onoise_spectrum[0] * onoise_spectrum[0]\n\
             let gm_{x} = @n.x{x}.n{model}[gm]\nlet id_{x} = @n.x{x}.n{model}[ide]\n\
             echo \"sid_{x} = $&sid_{x}\"\necho \"gm_{x} = $&gm_{x}\"\necho \"id_{x} = $&id_{x}\"\n"
        );
    }
    format!("{text}.control\n{control}.endc\n.end\n")
}

fn table() -> FlickerTable {
    FlickerTable::load(&common::root().join("tables"), KIT).unwrap()
}

#[test]
fn the_table_holds_s_id_over_gm_squared_of_one_run() {
    let folder = common::root().join("target/flicker_hand");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("hand.cir"), deck()).unwrap();
    let log = echpole::ngspice::run(&folder, "hand.cir", &common::pdk_root(), KIT).unwrap();
    let figures = echpole::bench::figures(&log).unwrap();
    let figure = |name: &str| {
        *figures
            .get(name)
            .unwrap_or_else(|| panic!("the run printed no {name}"))
    };
    let table = table();

    for (polarity, suffix, l_um, vgs) in DEVICES {
        let (sid, gm, id) = (
            figure(&format!("sid_{suffix}")),
            figure(&format!("gm_{suffix}")),
            figure(&format!("id_{suffix}")).abs(),
        );
        // S_vg(1 Hz) times 1 Hz, W = 10 um and L
        let hand = sid / (gm * gm) * 1.0 * 10e-6 * l_um * 1e-6;
        let length = ChannelLength::from_um(l_um);
        let point = table
            .curves()
            .iter()
            .find(|c| c.model == polarity.lv_model() && c.corner == "tt" && c.l == length)
            .and_then(|c| c.points.iter().find(|p| (p.vgs - vgs).abs() < 1e-9))
            .expect("the table holds the point");
        println!(
            "{}: gm/ID {:.2} /V, K by hand {hand:.4e} V²·m², table {:.4e} V²·m²",
            polarity.lv_model(),
            gm / id,
            point.k
        );
        assert!((point.gm_id / (gm / id) - 1.0).abs() < 1e-3);
        assert!((point.k / hand - 1.0).abs() < 0.01, "{polarity:?}");
        let looked_up = table.coefficient(polarity, "tt", length, gm / id).unwrap();
        assert!((looked_up / hand - 1.0).abs() < 0.01, "{polarity:?}");
    }
}

#[test]
fn the_kept_design_at_tt_matches_a_hand_calculation() {
    // the kept design at tt (reports/opamp_sizing.md): gm1 = 98.41 uS and gm3 = 73.33 uS at
    // 300.15 K, M1 of 20 um by 3 um at a gm/ID of 20.2 /V and M3 of 10 um by 1 um at 15.05 /V
    let table = table();
    let um = ChannelLength::from_um;
    let kn = table.coefficient(Polarity::N, "tt", um(3.0), 20.2).unwrap();
    let kp = table
        .coefficient(Polarity::P, "tt", um(1.0), 15.05)
        .unwrap();
    assert!((kn / 2.060e-22 - 1.0).abs() < 0.01, "Kn {kn:e}");
    assert!((kp / 5.880e-22 - 1.0).abs() < 0.01, "Kp {kp:e}");
    let hand = NoiseEstimate {
        gm1: Siemens(98.41e-6),
        gm3: Siemens(73.33e-6),
        kelvin: 300.15,
        k_pair: 2.060e-22,
        k_mirror: 5.880e-22,
        area_pair: 60e-12,
        area_mirror: 10e-12,
    };

    // white: 8 · 1.3806e-23 · 300.15 · (2/3) / 98.41 uS · (1 + 73.33/98.41) = 3.9193e-16 V²/Hz
    assert!((hand.white() / 3.9193e-16 - 1.0).abs() < 1e-3);
    // flicker: 2 · 2.060e-22 / 60 um² = 6.867e-12 V² of the pair, and
    // 2 · 5.880e-22 / 10 um² · (73.33/98.41)² = 1.176e-10 · 0.5552 = 6.530e-11 V² of the mirror
    assert!((hand.flicker() / 7.2164e-11 - 1.0).abs() < 1e-3);
    // at 100 kHz: 3.9193e-16 + 7.2164e-16 = 1.1136e-15 V²/Hz, 33.37 nV/√Hz
    assert!((hand.total(NOISE_FREQUENCY) / 1.1136e-15 - 1.0).abs() < 1e-3);
    assert!((hand.density(NOISE_FREQUENCY) * 1e9 - 33.37).abs() < 0.01);

    // the sizing's own estimate for the same design
    let inputs = common::inputs();
    // two workers, as make sizing runs
    let outcome = search::search(&inputs, 2).unwrap();
    let tt = inputs.typical().unwrap();
    let sized = outcome
        .evaluation
        .corners
        .iter()
        .find(|c| c.corner == tt.name)
        .unwrap()
        .noise;
    println!(
        "at tt: white {:.2} nV/√Hz, flicker {:.1} µV², at 100 kHz {:.2} nV/√Hz (by hand 33.37)",
        sized.white_density() * 1e9,
        sized.flicker() * 1e12,
        sized.density(NOISE_FREQUENCY) * 1e9
    );
    assert!((sized.gm1.0 / hand.gm1.0 - 1.0).abs() < 0.005);
    assert!((sized.gm3.0 / hand.gm3.0 - 1.0).abs() < 0.005);
    assert!((sized.area_pair / hand.area_pair - 1.0).abs() < 1e-9);
    assert!((sized.area_mirror / hand.area_mirror - 1.0).abs() < 1e-9);
    assert!((sized.density(NOISE_FREQUENCY) / hand.density(NOISE_FREQUENCY) - 1.0).abs() < 0.01);
}
