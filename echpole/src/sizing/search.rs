//! The search over choices, and the budgets that judge each design.

use crate::units::Siemens;

use super::evaluate::{all_points, build, build_core, evaluate, phase_margin_at, Core, Evaluation};
use super::{worst, Budget, Choice, Inputs, Sized};

/// The design kept, with its figures and budgets.
#[derive(Clone, Debug)]
pub struct Outcome {
    pub core: Core,
    pub sized: Sized,
    pub evaluation: Evaluation,
    pub budgets: Vec<Budget>,
    pub tried: usize,
    /// Choices that close every binding budget.
    pub feasible: usize,
}

impl Outcome {
    pub fn closed(&self) -> bool {
        self.budgets.iter().all(Budget::met)
    }
}

fn per_corner(
    evaluation: &Evaluation,
    figure: impl Fn(&super::CornerFigures) -> f64,
) -> Vec<(String, f64)> {
    evaluation
        .corners
        .iter()
        .map(|c| (c.corner.clone(), figure(c)))
        .collect()
}

fn lower_bound(
    name: &'static str,
    values: &[(String, f64)],
    limit: f64,
    unit: &'static str,
) -> Budget {
    bound(name, values, limit, unit, false)
}

fn upper_bound(
    name: &'static str,
    values: &[(String, f64)],
    limit: f64,
    unit: &'static str,
) -> Budget {
    bound(name, values, limit, unit, true)
}

fn bound(
    name: &'static str,
    values: &[(String, f64)],
    limit: f64,
    unit: &'static str,
    upper: bool,
) -> Budget {
    let (corner, value) = worst(values, upper)
        .cloned()
        .unwrap_or((String::from("none"), f64::NAN));
    let margin = match (value.is_nan(), upper) {
        (true, _) => f64::NEG_INFINITY,
        (false, true) => limit - value,
        (false, false) => value - limit,
    };
    Budget {
        name,
        worst: value,
        corner,
        limit,
        margin,
        unit,
        stretch: false,
    }
}

/// Every budget of a design: the binding rows with our margins, the PSRR stretch row with its
/// margin, and the headroom.
pub fn budgets(inputs: &Inputs, evaluation: &Evaluation) -> Result<Vec<Budget>, String> {
    let limits = &inputs.limits;
    let margins = &inputs.margins;
    let tt = inputs.typical()?.name.clone();
    let mut list = vec![
        lower_bound(
            "DC gain",
            &per_corner(evaluation, |c| c.gain_db),
            limits.min_of("dc_gain")? + margins.gain_margin_db,
            "dB",
        ),
        lower_bound(
            "unity-gain frequency",
            &per_corner(evaluation, |c| c.ugf_mhz),
            limits.min_of("unity_gain_frequency")?,
            "MHz",
        ),
        Budget {
            stretch: true,
            ..lower_bound(
                "PSRR at 1 MHz",
                &per_corner(evaluation, |c| c.psrr_1mhz_db),
                limits.min_of("psrr_1mhz")? + margins.psrr_margin_db,
                "dB",
            )
        },
        lower_bound(
            "phase margin",
            &per_corner(evaluation, |c| c.pm_deg),
            margins.pm_window_deg[0],
            "deg",
        ),
    ];
    let tt_idd: Vec<(String, f64)> = evaluation
        .corners
        .iter()
        .filter(|c| c.corner == tt)
        .map(|c| (c.corner.clone(), c.idd.0 * 1e6))
        .collect();
    list.push(upper_bound(
        "supply current at tt",
        &tt_idd,
        margins.idd_tt_max_ua,
        "uA",
    ));
    let mut all_idd = per_corner(evaluation, |c| c.idd.0 * 1e6);
    if let Some(low) = &evaluation.idd_low_resistance {
        all_idd.push((format!("{} with res_bcs", low.corner), low.idd.0 * 1e6));
    }
    list.push(upper_bound(
        "supply current",
        &all_idd,
        limits.max_of("supply_current")?,
        "uA",
    ));
    let systematic = evaluation
        .corners
        .iter()
        .find(|c| c.corner == tt)
        .map(|c| c.offset_systematic)
        .ok_or("no figures at tt")?;
    let offset = (systematic.abs() + margins.sigma_count * evaluation.offset_sigma) * 1e3;
    list.push(upper_bound(
        "input offset, mean + 3 sigma",
        &[(tt, offset)],
        margins.offset_target_mv,
        "mV",
    ));
    list.push(lower_bound(
        "input headroom at VCM",
        &per_corner(evaluation, |c| {
            c.input_range.margin(crate::units::Volt(c.vcm)).0 * 1e3
        }),
        0.0,
        "mV",
    ));
    list.push(lower_bound(
        "output headroom at VCM",
        &per_corner(evaluation, |c| {
            c.output_range.margin(crate::units::Volt(c.vcm)).0 * 1e3
        }),
        0.0,
        "mV",
    ));
    Ok(list)
}

/// Orders two designs: fewer binding budgets missed first, then fewer stretch budgets missed;
/// between designs that miss equally, less supply current at tt where they miss nothing, else
/// the smaller sum of shortfalls relative to each limit.
fn better(a: &(Vec<Budget>, f64), b: &(Vec<Budget>, f64)) -> bool {
    let missed = |budgets: &Vec<Budget>, stretch: bool| {
        budgets
            .iter()
            .filter(|x| x.stretch == stretch && !x.met())
            .count()
    };
    let shortfall = |budgets: &Vec<Budget>| -> f64 {
        budgets
            .iter()
            .filter(|x| !x.met())
            .map(|x| -x.margin / x.limit.abs().max(1.0))
            .sum()
    };
    let key = |x: &(Vec<Budget>, f64)| (missed(&x.0, false), missed(&x.0, true));
    let (ka, kb) = (key(a), key(b));
    if ka != kb {
        return ka < kb;
    }
    if ka == (0, 0) {
        a.1 < b.1
    } else {
        shortfall(&a.0) < shortfall(&b.0)
    }
}

/// Every combination of the search lists, with gm1 and the second-stage ratio left to fill.
pub fn choices(inputs: &Inputs) -> Vec<Choice> {
    let s = &inputs.margins.search;
    let axes: [&[f64]; 10] = [
        &s.ugf_aim_mhz,
        &s.cc_over_cl,
        &s.pair_gm_id,
        &s.pair_length_um,
        &s.mirror_gm_id,
        &s.mirror_length_um,
        &s.stage2_length_um,
        &s.tail_length_um,
        &s.sink_length_um,
        &s.rc_gm6,
    ];
    let count: usize = axes.iter().map(|axis| axis.len()).product();
    (0..count)
        .map(|index| {
            let mut rest = index;
            let mut pick = [0.0; 10];
            for (slot, axis) in axes.iter().enumerate().rev() {
                pick[slot] = axis[rest % axis.len()];
                rest /= axis.len();
            }
            Choice {
                ugf_aim_mhz: pick[0],
                cc_over_cl: pick[1],
                pair_gm_id: pick[2],
                pair_length_um: pick[3],
                mirror_gm_id: pick[4],
                mirror_length_um: pick[5],
                stage2_length_um: pick[6],
                tail_length_um: pick[7],
                sink_length_um: pick[8],
                rc_gm6: pick[9],
                stage2_ratio: s.stage2_ratio[0],
                gm1: Siemens(0.0),
            }
        })
        .collect()
}

fn tt_idd(evaluation: &Evaluation, tt: &str) -> f64 {
    evaluation
        .corners
        .iter()
        .find(|c| c.corner == tt)
        .map(|c| c.idd.0)
        .unwrap_or(f64::INFINITY)
}

fn least_ugf_mhz(evaluation: &Evaluation) -> f64 {
    evaluation
        .corners
        .iter()
        .map(|c| c.ugf_mhz)
        .fold(f64::INFINITY, f64::min)
}

/// Sizes one choice: gm1 for the UGF aim, then the least second-stage ratio that reaches the
/// bottom of the phase margin window at every corner, or the ratio with the best worst-corner
/// phase margin where none reaches it.
pub fn size_choice(
    inputs: &Inputs,
    core: &Core,
    base: &Choice,
) -> Result<(Sized, Evaluation), String> {
    let margins = &inputs.margins;
    let tt = inputs.typical()?;
    let idd_limit = inputs.limits.max_of("supply_current")?;
    let cc = base.cc_over_cl * tt.cload()?.0;
    let [first, last, step] = margins.search.stage2_ratio;
    let steps = ((last - first) / step).round() as usize;
    let ratios: Vec<f64> = (0..=steps).map(|k| first + step * k as f64).collect();
    let mut choice = Choice {
        gm1: Siemens(2.0 * std::f64::consts::PI * base.ugf_aim_mhz * 1e6 * cc),
        ..base.clone()
    };
    let mut result = None;
    for _ in 0..4 {
        // one build at the first ratio; the others scale its second stage
        let sized = build(
            inputs,
            core,
            &Choice {
                stage2_ratio: first,
                ..choice.clone()
            },
        )?;
        let points = all_points(inputs, core, &sized)?;
        let supply = |p: &super::evaluate::Points, ratio: f64| {
            (2.0 * p.core_current + p.tail_current + p.stage2_current * ratio / first) * 1e6
        };
        let tt_points = points
            .0
            .iter()
            .find(|p| p.corner.name == tt.name)
            .ok_or("no points at tt")?;
        let within_supply = |ratio: f64| {
            supply(tt_points, ratio) <= margins.idd_tt_max_ua
                && points
                    .1
                    .as_ref()
                    .map_or(true, |low| supply(low, ratio) <= idd_limit)
        };
        let mut best: Option<(f64, f64)> = None;
        for &ratio in ratios.iter().filter(|r| within_supply(**r) || **r == first) {
            let mut pm = f64::INFINITY;
            for corner in &points.0 {
                pm = pm.min(phase_margin_at(&sized, corner, ratio / first)?);
            }
            if pm >= margins.pm_window_deg[0] {
                best = Some((ratio, pm));
                break;
            }
            if best.map_or(true, |(_, kept)| pm > kept) {
                best = Some((ratio, pm));
            }
        }
        let (ratio, _) = best.ok_or("no second-stage ratio to try")?;
        choice.stage2_ratio = ratio;
        let sized = build(inputs, core, &choice)?;
        let evaluation = evaluate(inputs, core, &sized)?;
        let ugf = least_ugf_mhz(&evaluation);
        let short = ugf < choice.ugf_aim_mhz;
        result = Some((sized, evaluation));
        if !short {
            break;
        }
        choice.gm1 = Siemens(choice.gm1.0 * choice.ugf_aim_mhz / ugf * 1.005);
    }
    result.ok_or_else(|| "no design was built".to_string())
}

/// Searches every choice on `workers` threads and keeps the best design. The choices are judged
/// in their listed order, so the outcome does not depend on the number of workers.
pub fn search(inputs: &Inputs, workers: usize) -> Result<Outcome, String> {
    let core = build_core(inputs)?;
    let tt = inputs.typical()?.name.clone();
    let list = choices(inputs);
    let workers = workers.max(1);
    let mut results: Vec<Option<Result<(Sized, Evaluation), String>>> = vec![None; list.len()];
    std::thread::scope(|scope| {
        let handles: Vec<_> = (0..workers)
            .map(|worker| {
                let (list, core) = (&list, &core);
                scope.spawn(move || {
                    list.iter()
                        .enumerate()
                        .filter(|(k, _)| k % workers == worker)
                        .map(|(k, base)| (k, size_choice(inputs, core, base)))
                        .collect::<Vec<_>>()
                })
            })
            .collect();
        for handle in handles {
            for (k, result) in handle.join().expect("a sizing worker panicked") {
                results[k] = Some(result);
            }
        }
    });
    let mut best: Option<(Sized, Evaluation, Vec<Budget>)> = None;
    let mut feasible = 0;
    let mut first_error = None;
    for result in results.into_iter().flatten() {
        let (sized, evaluation) = match result {
            Ok(design) => design,
            Err(error) => {
                first_error.get_or_insert(error);
                continue;
            }
        };
        let list = budgets(inputs, &evaluation)?;
        if list.iter().filter(|b| !b.stretch).all(Budget::met) {
            feasible += 1;
        }
        let replace = match &best {
            None => true,
            Some((_, best_evaluation, best_list)) => better(
                &(list.clone(), tt_idd(&evaluation, &tt)),
                &(best_list.clone(), tt_idd(best_evaluation, &tt)),
            ),
        };
        if replace {
            best = Some((sized, evaluation, list));
        }
    }
    let (sized, evaluation, budgets) = best.ok_or_else(|| {
        format!(
            "no choice could be sized; the first error: {}",
            first_error.unwrap_or_else(|| "none".to_string())
        )
    })?;
    Ok(Outcome {
        core,
        sized,
        evaluation,
        budgets,
        tried: list.len(),
        feasible,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn budget(name: &'static str, margin: f64) -> Budget {
        Budget {
            name,
            worst: 0.0,
            corner: "tt".into(),
            limit: 10.0,
            margin,
            unit: "",
            stretch: false,
        }
    }

    #[test]
    fn a_design_that_meets_everything_beats_one_that_misses() {
        let met = (vec![budget("a", 1.0)], 100e-6);
        let missed = (vec![budget("a", -0.1)], 10e-6);
        assert!(better(&met, &missed));
        assert!(!better(&missed, &met));
    }

    #[test]
    fn among_designs_that_meet_everything_less_current_wins_either_way_round() {
        let lean = (vec![budget("a", 1.0)], 40e-6);
        let heavy = (vec![budget("a", 1.0)], 60e-6);
        assert!(better(&lean, &heavy));
        assert!(!better(&heavy, &lean));
    }

    #[test]
    fn among_designs_that_miss_fewer_misses_then_smaller_shortfall_win() {
        let one = (vec![budget("a", -5.0), budget("b", 1.0)], 1e-6);
        let two = (vec![budget("a", -0.1), budget("b", -0.1)], 1e-6);
        assert!(better(&one, &two));
        assert!(!better(&two, &one));
        let small = (vec![budget("a", -0.1)], 1e-6);
        let large = (vec![budget("a", -2.0)], 1e-6);
        assert!(better(&small, &large));
        assert!(!better(&large, &small));
    }

    #[test]
    fn bounds_take_the_worst_corner_and_sign_the_margin() {
        let values = vec![("tt".to_string(), 63.0), ("ss_hot".to_string(), 59.5)];
        let low = lower_bound("pm", &values, 60.0, "deg");
        assert_eq!(low.corner, "ss_hot");
        assert!((low.margin + 0.5).abs() < 1e-12);
        assert!(!low.met());
        let high = upper_bound("idd", &values, 60.0, "uA");
        assert_eq!(high.corner, "tt");
        assert!((high.margin + 3.0).abs() < 1e-12);
        let just_met = lower_bound("pm", &[("tt".to_string(), 60.0)], 60.0, "deg");
        assert!(just_met.met());
    }
}
