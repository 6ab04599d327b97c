//! The Verilog-A model against the extracted op-amp at every corner. The model bench
//! (benches/model.sp) runs both in the same follower with that corner's card and prints the
//! loop figures of each, and at tt the model's supply current, power-down current and wake time
//! are held against the dc and wake benches of the sign-off run. A corner or figure outside our
//! bounds is a miss, and every miss must stand in signoff/pending as miss:model_va:CORNER:FIGURE.

use std::fmt::Write as _;
use std::path::Path;

use crate::cell::PinSet;
use crate::cells::OpampPin;
use crate::compare::{bench_value, logged, Miss, Pair, Prediction, Values};
use crate::sizing::card::ModelCard;
use crate::spec::Corner;
use crate::views::verilog_a::{card_name, read_card};

pub const MAX_GAIN_ERROR_DB: f64 = 1.0;
/// Largest difference of the UGF, relative to the extracted op-amp's.
pub const MAX_UGF_ERROR: f64 = 0.10;
pub const MAX_PM_ERROR_DEG: f64 = 5.0;
/// Largest difference of the supply and power-down currents, relative to the bench's.
pub const MAX_CURRENT_ERROR: f64 = 0.05;
/// Largest difference of the wake time, relative to the bench's.
pub const MAX_WAKE_ERROR: f64 = 0.30;
/// Family of the pending rows that list the misses.
pub const MISS_FAMILY: &str = "miss:model_va:";

/// One loop figure at one corner: the sizing's prediction, the model and the extracted op-amp.
#[derive(Clone, Debug, PartialEq)]
pub struct Three {
    pub sizing: f64,
    pub model: f64,
    pub bench: f64,
}

/// The loop figures of one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct ModelCorner {
    pub corner: String,
    pub gain_db: Three,
    pub ugf_mhz: Three,
    pub pm_deg: Three,
}

impl ModelCorner {
    pub fn gain_error_db(&self) -> f64 {
        self.gain_db.model - self.gain_db.bench
    }

    pub fn ugf_error(&self) -> f64 {
        self.ugf_mhz.model / self.ugf_mhz.bench - 1.0
    }

    pub fn pm_error_deg(&self) -> f64 {
        self.pm_deg.model - self.pm_deg.bench
    }
}

/// The model's currents and wake time beside the benches at the typical corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Supply {
    pub corner: String,
    pub idd_ua: Pair,
    pub ipd_na: Pair,
    pub wake_ns: Pair,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ModelComparison {
    pub corners: Vec<ModelCorner>,
    pub supply: Supply,
    pub misses: Vec<Miss>,
}

/// The corner where `error` is largest in size, and its value; the first of equals, and None for
/// no corner or an error that is not a number.
pub fn worst<'a>(
    corners: &'a [ModelCorner],
    error: impl Fn(&ModelCorner) -> f64,
) -> Option<(&'a str, f64)> {
    let sizes: Vec<(String, f64)> = corners
        .iter()
        .map(|c| (c.corner.clone(), error(c).abs()))
        .collect();
    let (name, _) = crate::sizing::worst(&sizes, true)?;
    let corner = corners.iter().find(|c| &c.corner == name)?;
    Some((corner.corner.as_str(), error(corner)))
}

/// Sets the model beside the sizing and the extracted op-amp; `log` gives the model bench's
/// output at a corner, and `typical` names the corner of the dc and wake comparison.
pub fn compare(
    predictions: &[Prediction],
    values: &Values,
    typical: &str,
    log: impl Fn(&str) -> Result<String, String>,
) -> Result<ModelComparison, String> {
    let mut corners = Vec::new();
    let mut misses = Vec::new();
    let mut typical_log = None;
    for p in predictions {
        let c = &p.corner;
        let text = log(c)?;
        let figure =
            |name: &str| logged(&text, name).map_err(|e| format!("model bench at {c}: {e}"));
        let row = ModelCorner {
            corner: c.clone(),
            gain_db: Three {
                sizing: p.gain_db,
                model: figure("model_dc_gain_db")?,
                bench: figure("dc_gain_db")?,
            },
            ugf_mhz: Three {
                sizing: p.ugf_mhz,
                model: figure("model_ugf_mhz")?,
                bench: figure("ugf_mhz")?,
            },
            pm_deg: Three {
                sizing: p.pm_deg,
                model: figure("model_pm_deg")?,
                bench: figure("pm_deg")?,
            },
        };
        let checks = [
            (
                "gain",
                row.gain_error_db(),
                MAX_GAIN_ERROR_DB,
                "dB",
                &row.gain_db,
            ),
            (
                "ugf",
                row.ugf_error() * 100.0,
                MAX_UGF_ERROR * 100.0,
                "%",
                &row.ugf_mhz,
            ),
            (
                "pm",
                row.pm_error_deg(),
                MAX_PM_ERROR_DEG,
                "deg",
                &row.pm_deg,
            ),
        ];
        for (name, difference, bound, unit, three) in checks {
            if !(difference.abs() <= bound) {
                misses.push(Miss {
                    key: format!("{MISS_FAMILY}{c}:{name}"),
                    text: format!(
                        "model {:.2}, extracted op-amp {:.2}, {difference:+.1} {unit} (bound {bound} {unit})",
                        three.model, three.bench
                    ),
                });
            }
        }
        if c == typical {
            typical_log = Some(text);
        }
        corners.push(row);
    }

    let text = typical_log.ok_or_else(|| format!("the predictions hold no {typical}"))?;
    let model =
        |name: &str| logged(&text, name).map_err(|e| format!("model bench at {typical}: {e}"));
    let supply = Supply {
        corner: typical.to_string(),
        idd_ua: Pair {
            model: model("model_idd_ua")?,
            bench: bench_value(values, "supply_current", typical)?,
        },
        ipd_na: Pair {
            model: model("model_ipd_na")?,
            bench: bench_value(values, "powerdown_current", typical)?,
        },
        wake_ns: Pair {
            model: model("model_t_settle_ns")?,
            bench: bench_value(values, "wake_time", typical)?,
        },
    };
    let checks = [
        ("idd", &supply.idd_ua, MAX_CURRENT_ERROR, "uA"),
        ("ipd", &supply.ipd_na, MAX_CURRENT_ERROR, "nA"),
        ("wake", &supply.wake_ns, MAX_WAKE_ERROR, "ns"),
    ];
    for (name, pair, bound, unit) in checks {
        let difference = pair.model / pair.bench - 1.0;
        if !(difference.abs() <= bound) {
            misses.push(Miss {
                key: format!("{MISS_FAMILY}{typical}:{name}"),
                text: format!(
                    "model {:.3} {unit}, bench {:.3} {unit}, {:+.1} % (bound {:.0} %)",
                    pair.model,
                    pair.bench,
                    difference * 100.0,
                    bound * 100.0
                ),
            });
        }
    }
    Ok(ModelComparison {
        corners,
        supply,
        misses,
    })
}

/// The report's section in Markdown.
pub fn markdown(comparison: &ModelComparison) -> String {
    let mut text = String::from("## Verilog-A model\n\n");
    let _ = writeln!(
        text,
        "The model bench (benches/model.sp, `signoff sim signoff/opamp.toml model --corner CORNER`) runs the model with each corner's card beside the extracted op-amp in the same follower. Our bounds are {MAX_GAIN_ERROR_DB} dB of gain, {:.0} % of UGF and {MAX_PM_ERROR_DEG} deg of PM at every corner, {:.0} % of the currents and {:.0} % of the wake time at {}.\n",
        MAX_UGF_ERROR * 100.0,
        MAX_CURRENT_ERROR * 100.0,
        MAX_WAKE_ERROR * 100.0,
        comparison.supply.corner
    );
    let _ = writeln!(
        text,
        "| corner | gain sizing (dB) | gain model (dB) | gain extracted (dB) | UGF sizing (MHz) | UGF model (MHz) | UGF extracted (MHz) | PM sizing (deg) | PM model (deg) | PM extracted (deg) |"
    );
    let _ = writeln!(
        text,
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    );
    for c in &comparison.corners {
        let _ = writeln!(
            text,
            "| {} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.1} | {:.1} | {:.1} |",
            c.corner,
            c.gain_db.sizing,
            c.gain_db.model,
            c.gain_db.bench,
            c.ugf_mhz.sizing,
            c.ugf_mhz.model,
            c.ugf_mhz.bench,
            c.pm_deg.sizing,
            c.pm_deg.model,
            c.pm_deg.bench
        );
    }
    let worst_lines = [
        (
            "gain",
            worst(&comparison.corners, ModelCorner::gain_error_db),
            "dB",
            1.0,
        ),
        (
            "UGF",
            worst(&comparison.corners, ModelCorner::ugf_error),
            "%",
            100.0,
        ),
        (
            "PM",
            worst(&comparison.corners, ModelCorner::pm_error_deg),
            "deg",
            1.0,
        ),
    ];
    let mut worst_text = Vec::new();
    for (name, found, unit, scale) in worst_lines {
        if let Some((corner, value)) = found {
            worst_text.push(format!("{name} {:+.2} {unit} at {corner}", value * scale));
        }
    }
    let _ = writeln!(
        text,
        "\nThe model's largest differences from the extracted op-amp: {}.\n",
        worst_text.join(", ")
    );
    let s = &comparison.supply;
    let _ = writeln!(text, "| at {} | model | bench |", s.corner);
    let _ = writeln!(text, "| --- | --- | --- |");
    let _ = writeln!(
        text,
        "| supply current (uA) | {:.2} | {:.2} |",
        s.idd_ua.model, s.idd_ua.bench
    );
    let _ = writeln!(
        text,
        "| power-down current (nA) | {:.3} | {:.3} |",
        s.ipd_na.model, s.ipd_na.bench
    );
    let _ = writeln!(
        text,
        "| wake time (ns) | {:.0} | {:.0} |",
        s.wake_ns.model, s.wake_ns.bench
    );
    let _ = writeln!(text, "\n### Misses of the model\n");
    text.push_str(&crate::compare::misses_list(
        &comparison.misses,
        "None: the model holds every corner within the bounds.",
    ));
    text
}

/// The model's loop figures in the ac bench on its own.
#[derive(Clone, Debug, PartialEq)]
pub struct Alone {
    pub card: ModelCard,
    pub dc_gain_db: f64,
    pub ugf_mhz: f64,
    pub pm_deg: f64,
}

/// Runs the ac bench `bench` at `corner` with the model of that corner's card in the op-amp's
/// place, in `folder`. The card is read first, so a missing or garbled cards file or a corner
/// without a card fails before anything is written.
pub fn alone(
    bench: &Path,
    cards: &Path,
    osdi: &Path,
    corner: &Corner,
    folder: &Path,
    pdk_root: &Path,
    kit: &str,
) -> Result<Alone, String> {
    let text = crate::files::read(cards)?;
    let card = read_card(&text, &corner.name, &cards.display().to_string())?;
    if !osdi.is_file() {
        return Err(format!("the compiled model {} is missing", osdi.display()));
    }
    let cards = cards
        .canonicalize()
        .map_err(|e| format!("cannot resolve {}: {e}", cards.display()))?;
    let pins: Vec<&str> = OpampPin::ALL.iter().map(|pin| pin.name()).collect();
    let cells = format!(
        "* the Verilog-A model in the op-amp's place\n.include {}\n.subckt opamp {pins}\nNMODEL {pins} {}\n.ends\n",
        cards.display(),
        card_name(&corner.name),
        pins = pins.join(" ")
    );
    let figures = crate::bench::run(bench, corner, &cells, folder, pdk_root, kit, &[osdi])?;
    let figure = |name: &str| {
        figures
            .get(name)
            .copied()
            .ok_or_else(|| format!("the ac bench printed no {name} for the model"))
    };
    Ok(Alone {
        card,
        dc_gain_db: figure("dc_gain_db")?,
        ugf_mhz: figure("ugf_mhz")?,
        pm_deg: figure("pm_deg")?,
    })
}

/// The model bench's log of every corner, CORNER.log in `runs`.
pub fn log_reader(runs: &Path) -> impl Fn(&str) -> Result<String, String> + '_ {
    move |corner: &str| crate::files::read(&runs.join(format!("{corner}.log")))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner(name: &str, gain: f64, ugf: f64, pm: f64) -> ModelCorner {
        ModelCorner {
            corner: name.to_string(),
            gain_db: Three {
                sizing: 0.0,
                model: 60.0 + gain,
                bench: 60.0,
            },
            ugf_mhz: Three {
                sizing: 0.0,
                model: 25.0 * (1.0 + ugf),
                bench: 25.0,
            },
            pm_deg: Three {
                sizing: 0.0,
                model: 60.0 + pm,
                bench: 60.0,
            },
        }
    }

    #[test]
    fn the_worst_corner_is_the_largest_difference_in_either_order() {
        let a = corner("tt", 0.2, 0.05, -3.0);
        let b = corner("ff_hot", -0.5, 0.08, 1.0);
        for list in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            assert_eq!(
                worst(&list, ModelCorner::gain_error_db).unwrap().0,
                "ff_hot"
            );
            assert_eq!(worst(&list, ModelCorner::ugf_error).unwrap().0, "ff_hot");
            assert_eq!(worst(&list, ModelCorner::pm_error_deg).unwrap().0, "tt");
        }
        assert!(worst(&[], ModelCorner::pm_error_deg).is_none());
    }

    const PREDICTIONS: &str = "corner,gain_db,ugf_mhz,pm_deg,idd_ua,psrr_1mhz_db,wake_ns,noise_thermal_nv,offset_sigma_mv,noise_flicker_uv2,noise_100khz_nv\n\
        tt,64.0,30.0,69.0,40.0,28.0,270,21.0,1.46,158.4,45.1\n\
        ff_hot,61.0,30.0,66.0,50.0,28.0,220,25.0,,270.0,53.8\n";

    const VALUES: &str = "row,where,value,unit,netlist\n\
        supply_current,tt,40.0,uA,layout\n\
        powerdown_current,tt,1.0,nA,layout\n\
        wake_time,tt,300,ns,layout\n";

    fn log(gain: f64, ugf: f64, pm: f64, idd: f64, ipd: f64, wake: f64) -> String {
        format!(
            "dc_gain_db = 64\nugf_mhz = 27\npm_deg = 68\nmodel_dc_gain_db = {gain}\n\
             model_ugf_mhz = {ugf}\nmodel_pm_deg = {pm}\nmodel_idd_ua = {idd}\n\
             model_ipd_na = {ipd}\nmodel_t_settle_ns = {wake}\n"
        )
    }

    fn run(tt: String, ff_hot: String) -> Result<ModelComparison, String> {
        let predictions = crate::compare::parse_predictions(PREDICTIONS).unwrap();
        let values = crate::compare::parse_values(VALUES, "layout").unwrap();
        compare(&predictions, &values, "tt", |c| match c {
            "tt" => Ok(tt.clone()),
            "ff_hot" => Ok(ff_hot.clone()),
            _ => Err(format!("no log for {c}")),
        })
    }

    fn keys(comparison: &ModelComparison) -> Vec<&str> {
        comparison.misses.iter().map(|m| m.key.as_str()).collect()
    }

    #[test]
    fn figures_just_inside_the_bounds_pass() {
        let inside = log(64.99, 29.69, 72.99, 41.99, 1.049, 389.0);
        let result = run(inside.clone(), inside).unwrap();
        assert!(result.misses.is_empty(), "{:?}", result.misses);
    }

    #[test]
    fn figures_just_past_each_bound_miss() {
        let past = log(65.01, 29.71, 73.01, 42.01, 1.051, 391.0);
        let result = run(past, log(64.0, 27.0, 68.0, 40.0, 1.0, 300.0)).unwrap();
        assert_eq!(
            keys(&result),
            [
                "miss:model_va:tt:gain",
                "miss:model_va:tt:ugf",
                "miss:model_va:tt:pm",
                "miss:model_va:tt:idd",
                "miss:model_va:tt:ipd",
                "miss:model_va:tt:wake"
            ]
        );
        let low = log(62.99, 24.29, 62.99, 37.99, 0.949, 209.0);
        let result = run(log(64.0, 27.0, 68.0, 40.0, 1.0, 300.0), low.clone()).unwrap();
        assert_eq!(
            keys(&result),
            [
                "miss:model_va:ff_hot:gain",
                "miss:model_va:ff_hot:ugf",
                "miss:model_va:ff_hot:pm"
            ]
        );
        let result = run(low.clone(), low).unwrap();
        assert!(keys(&result).contains(&"miss:model_va:tt:idd"));
        assert!(keys(&result).contains(&"miss:model_va:tt:wake"));
    }

    #[test]
    fn a_missing_or_garbled_log_fails() {
        let good = log(64.0, 27.0, 68.0, 40.0, 1.0, 300.0);
        let without = good.replace("model_ugf_mhz = 27\n", "");
        assert!(run(good.clone(), without)
            .unwrap_err()
            .contains("model_ugf_mhz"));
        let garbled = good.replace("model_pm_deg = 68", "model_pm_deg = sixty");
        assert!(run(garbled, good.clone()).is_err());
        let predictions = crate::compare::parse_predictions(PREDICTIONS).unwrap();
        let values = crate::compare::parse_values(VALUES, "layout").unwrap();
        let error = compare(&predictions, &values, "tt", |c| {
            Err(format!("no log for {c}"))
        });
        assert!(error.unwrap_err().contains("no log for tt"));
    }
}
