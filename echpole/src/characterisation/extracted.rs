//! Rc and Cc after extraction against the hand calculation from the kit's cards.
//!
//! ngspice runs the sign-off's extracted netlists of opamp_rc and opamp_cc at the typical corner:
//! the resistance from A to B with 1 V across it, and the capacitance from TOP to BOTTOM at 1 MHz.
//! Beside them stand the sheet-resistance figure of the drawn chain and the area and perimeter
//! figure of the drawn units.

use std::fmt::Write as _;
use std::path::Path;

use crate::cells::{CcCell, RcCell};
use crate::device::{CMIM_PERIMETER_F_UM, RPPD_END_OHM_UM};
use crate::kit::Cards;

/// Largest relative difference between the extracted figure and the hand figure. The rppd's
/// width grows by 12 nm in the kit's model and the wiring adds some capacitance, both within 2 %.
pub const TOLERANCE: f64 = 0.05;

const DECK: &str = "passives.sp";

/// One passive: its hand figure and what ngspice gives on the extracted netlist.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct Figure {
    pub hand: f64,
    pub extracted: f64,
}

impl Figure {
    pub fn ratio(&self) -> f64 {
        self.extracted / self.hand
    }

    /// Fails when the figures differ by more than TOLERANCE or are not positive.
    pub fn check(&self, name: &str) -> Result<(), String> {
        if !(self.hand > 0.0 && self.extracted > 0.0) {
            return Err(format!(
                "{name}: hand {} and extracted {} must both be positive",
                self.hand, self.extracted
            ));
        }
        if (self.ratio() - 1.0).abs() > TOLERANCE {
            return Err(format!(
                "{name}: extracted {:.4e} is {:+.1} % off the hand figure {:.4e}",
                self.extracted,
                (self.ratio() - 1.0) * 100.0,
                self.hand
            ));
        }
        Ok(())
    }
}

/// Rc from the sheet resistance: squares of every segment at the drawn width, and two ends each.
pub fn rc_hand(rc: &RcCell, cards: &Cards) -> f64 {
    let unit = rc.chain.unit();
    let (width, length) = (unit.width().um(), unit.length().um());
    let segment = cards.rppd.sheet_typ * length / width + 2.0 * RPPD_END_OHM_UM / width;
    segment * rc.chain.segments() as f64
}

/// Cc from the area and perimeter capacitance of every unit.
pub fn cc_hand(cc: &CcCell, cards: &Cards) -> f64 {
    let (width, length) = (cc.unit.width().um(), cc.unit.length().um());
    let unit = cards.cmim_area * width * length + CMIM_PERIMETER_F_UM * 2.0 * (width + length);
    unit * cc.units as f64
}

/// The deck that measures both cells, which it reads from `rc_netlist` and `cc_netlist`.
pub fn deck(models: &Path, rc_netlist: &str, cc_netlist: &str) -> String {
    let library = |name: &str| models.join(name).display().to_string();
    format!(
        "Rc and Cc after extraction\n\
         .lib {res} res_typ\n\
         .lib {cap} cap_typ\n\
         .temp 27\n\
         .include {rc_netlist}\n\
         .include {cc_netlist}\n\
         XRC a 0 0 opamp_rc\n\
         VRC a 0 dc 1\n\
         XCC top 0 opamp_cc\n\
         VCC top 0 dc 0 ac 1\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         let ohm = -1 / i(vrc)\n\
         echo \"rc_ohm = $&ohm\"\n\
         ac lin 1 1e6 1e6\n\
         let farad = imag(-i(vcc)) / (2 * pi * 1e6)\n\
         echo \"cc_farad = $&farad\"\n\
         .endc\n\
         .end\n",
        res = library("cornerRES.lib"),
        cap = library("cornerCAP.lib"),
    )
}

/// Reads both figures from what the deck printed; a missing or garbled one fails.
pub fn read(log: &str) -> Result<(f64, f64), String> {
    let figures = crate::bench::figures(log)?;
    let get = |name: &str| {
        figures
            .get(name)
            .copied()
            .filter(|v| v.is_finite())
            .ok_or_else(|| format!("the run printed no {name}"))
    };
    Ok((get("rc_ohm")?, get("cc_farad")?))
}

pub fn markdown(rc: &Figure, cc: &Figure, netlists: &Path) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "# Rc and Cc after extraction\n\n\
         Written by `echpole passives` from the extracted netlists in {} (signoff run, typical \
         corner, 27 °C); do not edit. The hand figures come from the kit's cards and the drawn \
         sizes, and each must lie within {:.0} % of ngspice on the extracted cell.\n",
        netlists.display(),
        TOLERANCE * 100.0
    );
    let _ = writeln!(text, "| passive | hand | extracted | ratio |");
    let _ = writeln!(text, "| --- | --- | --- | --- |");
    let _ = writeln!(
        text,
        "| Rc (opamp_rc) | {:.0} Ohm | {:.0} Ohm | {:.3} |",
        rc.hand,
        rc.extracted,
        rc.ratio()
    );
    let _ = writeln!(
        text,
        "| Cc (opamp_cc) | {:.1} fF | {:.1} fF | {:.3} |",
        cc.hand * 1e15,
        cc.extracted * 1e15,
        cc.ratio()
    );
    text
}

/// Runs the deck in `work` on the netlists in `netlists`, writes the report to `out` and fails
/// when either figure is off its hand figure.
pub fn run_cli(
    design: &crate::design::Design,
    cards: &Cards,
    pdk_root: &Path,
    kit: &str,
    netlists: &Path,
    work: &Path,
    out: &Path,
) -> Result<(), String> {
    std::fs::create_dir_all(work).map_err(|e| format!("cannot create {}: {e}", work.display()))?;
    for cell in ["opamp_rc", "opamp_cc"] {
        let from = netlists.join(format!("{cell}.spice"));
        std::fs::copy(&from, work.join(format!("{cell}.spice")))
            .map_err(|e| format!("cannot copy {}: {e}", from.display()))?;
    }
    let models = pdk_root.join(kit).join("libs.tech/ngspice/models");
    let text = deck(&models, "opamp_rc.spice", "opamp_cc.spice");
    crate::files::write(&work.join(DECK), &text)?;
    let log = crate::ngspice::run(work, DECK, pdk_root, kit)?;
    let (ohm, farad) = read(&log)?;
    let rc = Figure {
        hand: rc_hand(&design.rc, cards),
        extracted: ohm,
    };
    let cc = Figure {
        hand: cc_hand(&design.cc, cards),
        extracted: farad,
    };
    crate::files::write(out, &markdown(&rc, &cc, netlists))?;
    println!(
        "passives: Rc {:.0} Ohm extracted, {:.0} Ohm by hand; Cc {:.1} fF extracted, {:.1} fF by hand",
        rc.extracted,
        rc.hand,
        cc.extracted * 1e15,
        cc.hand * 1e15
    );
    rc.check("Rc")?;
    cc.check("Cc")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::RppdChain;
    use crate::units::Nm;

    #[test]
    fn just_inside_the_tolerance_passes_and_just_past_fails_either_way() {
        for sign in [1.0, -1.0] {
            let inside = Figure {
                hand: 1000.0,
                extracted: 1000.0 * (1.0 + sign * (TOLERANCE - 0.001)),
            };
            assert!(inside.check("inside").is_ok(), "{sign}");
            let past = Figure {
                hand: 1000.0,
                extracted: 1000.0 * (1.0 + sign * (TOLERANCE + 0.001)),
            };
            assert!(past.check("past").is_err(), "{sign}");
        }
        let doubled = Figure {
            hand: 1000.0,
            extracted: 2000.0,
        };
        assert!(doubled.check("doubled").is_err());
    }

    #[test]
    fn a_figure_that_is_not_positive_fails() {
        for (hand, extracted) in [(0.0, 0.0), (-1.0, -1.0), (1.0, f64::NAN)] {
            assert!(Figure { hand, extracted }.check("bad").is_err());
        }
    }

    #[test]
    fn the_hand_figures_follow_the_cards_and_the_drawn_sizes() {
        let cards = crate::kit::sample_cards();
        // seven segments of 7.215 um by 1 um at 260 Ohm per square, 70 Ohm of ends each
        let rc = RcCell::new(RppdChain::of_resistance_odd(13470.0, Nm(1000), 260.0).unwrap()).unwrap();
        let length = rc.chain.unit().length().um();
        assert_eq!(rc.chain.segments(), 7);
        assert!((length - 7.215).abs() < 0.001, "{length}");
        let expected = 7.0 * (260.0 * length + 70.0);
        assert!((rc_hand(&rc, &cards) / expected - 1.0).abs() < 1e-9);
        // two units of 12.86 um: 1.5 fF/um2 and 40 aF/um of perimeter
        let cc = CcCell::of_capacitance(0.5e-12, 1.5e-15).unwrap();
        let side = cc.unit.width().um();
        let expected = 2.0 * (1.5e-15 * side * side + 40e-18 * 4.0 * side);
        assert!((cc_hand(&cc, &cards) / expected - 1.0).abs() < 1e-9);
        assert!((cc_hand(&cc, &cards) / 0.5e-12 - 1.0).abs() < 1e-3);
    }

    #[test]
    fn a_missing_or_garbled_figure_fails() {
        assert_eq!(
            read("rc_ohm = 13400\ncc_farad = 5.0e-13\n").unwrap(),
            (13400.0, 5.0e-13)
        );
        assert!(read("rc_ohm = 13400\n").is_err());
        assert!(read("rc_ohm = 13400\ncc_farad = nan\n").is_err());
        assert!(read("rc_ohm = 13400\ncc_farad = 5.0e-13\nError: no such vector\n").is_err());
    }
}
