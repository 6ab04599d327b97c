// The drawn rppd and cap_cmim against ngspice with the kit's cards: the resistance of a 1 um rppd
// and the capacitance of a square cap_cmim, each within 0.2 %, which catches a lost end
// resistance or sidewall term as well as a factor of 2.
mod common;

use echpole::device::{Cmim, Rppd};
use echpole::units::Nm;

const DECK: &str = "passives.sp";

#[test]
fn drawn_passives_give_their_values_in_ngspice() {
    let rc = Rppd::of_resistance(13197.0, Nm(1000), 260.0).unwrap();
    let cc = Cmim::square_of(0.6e-12, 1.5e-15).unwrap();
    let folder = common::root().join("target/passives");
    std::fs::create_dir_all(&folder).unwrap();
    let models = common::pdk_root().join("ihp-sg13g2/libs.tech/ngspice/models");
    let deck = format!(
        "drawn passives\n.lib {m}/cornerRES.lib res_typ\n.lib {m}/cornerCAP.lib cap_typ\n\
         XR a 0 0 rppd w={rw}u l={rl}u b=0\nVR a 0 1\n\
         XC c 0 cap_cmim w={cw}u l={cl}u\nVC c 0 dc 0 ac 1\n\
         .control\nset num_threads=1\nop\nlet ohm = -1 / i(vr)\necho \"ohm = $&ohm\"\n\
         ac lin 1 1e6 1e6\nlet farad = imag(-i(vc)) / (2 * pi * 1e6)\necho \"farad = $&farad\"\n\
         .endc\n.end\n",
        m = models.display(),
        rw = rc.width().um(),
        rl = rc.length().um(),
        cw = cc.width().um(),
        cl = cc.length().um(),
    );
    std::fs::write(folder.join(DECK), deck).unwrap();
    let log = echpole::ngspice::run(&folder, DECK, &common::pdk_root(), "ihp-sg13g2").unwrap();
    let figures = echpole::bench::figures(&log).unwrap();
    let (ohm, farad) = (figures["ohm"], figures["farad"]);
    println!(
        "rppd: drawn {:.1} Ohm, ngspice {ohm:.1} Ohm",
        rc.resistance(260.0)
    );
    println!(
        "cap_cmim: drawn {:.4e} F, ngspice {farad:.4e} F",
        cc.capacitance(1.5e-15)
    );
    assert!((ohm / rc.resistance(260.0) - 1.0).abs() < 2e-3, "rppd");
    assert!(
        (farad / cc.capacitance(1.5e-15) - 1.0).abs() < 2e-3,
        "cap_cmim"
    );
}
