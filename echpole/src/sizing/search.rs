//! The search over choices, and the budgets that judge each design.

use crate::units::Siemens;

use super::evaluate::{
    all_points, build, build_core, evaluate, least_fingers, phase_margin_at, replica_sinking_points,
    Core, Evaluation,
    MIRROR_FINGERS, PAIR_FINGERS,
};
use super::{worst, Budget, Choice, Fault, Inputs, LoopFigures, LoopLimits, Sized};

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
    /// The best design of each Rc value, in the order of the search list.
    pub candidates: Vec<RcCandidate>,
    /// The candidate kept.
    pub chosen: usize,
    /// The locked floors of the PM and the UGF.
    pub loop_limits: LoopLimits,
    /// The replica's follower from ngspice over VCTRL, empty for the op-amp.
    pub range: Vec<super::replica::RangePoint>,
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

pub(super) fn lower_bound(
    name: &'static str,
    values: &[(String, f64)],
    limit: f64,
    unit: &'static str,
) -> Budget {
    bound(name, values, limit, unit, false)
}

pub(super) fn upper_bound(
    name: &'static str,
    values: &[(String, f64)],
    limit: f64,
    unit: &'static str,
) -> Budget {
    bound(name, values, limit, unit, true)
}

pub(super) fn bound(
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
        lower_bound(
            "phase margin",
            &per_corner(evaluation, |c| c.pm_deg),
            limits.min_of("phase_margin")? + margins.pm_margin_deg,
            "deg",
        ),
    ];
    if limits.row("psrr_1mhz").is_ok() {
        list.insert(
            2,
            Budget {
                stretch: true,
                ..lower_bound(
                    "PSRR at 1 MHz",
                    &per_corner(evaluation, |c| c.psrr_1mhz_db),
                    limits.min_of("psrr_1mhz")? + margins.psrr_margin_db,
                    "dB",
                )
            },
        );
    }
    if let Some(replica) = &inputs.replica {
        list.push(super::replica::sink_budget(
            replica,
            &per_corner(evaluation, |c| c.stage2_current.0),
        ));
        list.extend(super::replica::sinking_budgets(
            evaluation,
            limits.min_of("phase_margin")? + margins.pm_margin_deg,
            limits.min_of("dc_gain")? + margins.gain_margin_db,
        )?);
    }
    let tt_idd: Vec<(String, f64)> = evaluation
        .corners
        .iter()
        .filter(|c| c.corner == tt)
        .map(|c| (c.corner.clone(), c.idd.0 * 1e6))
        .collect();
    list.push(upper_bound(
        "supply current at tt",
        &tt_idd,
        inputs.idd_tt_max_ua()?,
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
        &[(tt.clone(), offset)],
        inputs.offset_target_mv()?,
        "mV",
    ));
    list.push(random_offset(margins, &tt, evaluation.offset_sigma));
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

/// The random offset alone, sigma_count·σ at tt in mV, against our most; the pair's and the
/// mirror's gate areas set it.
fn random_offset(margins: &super::Margins, tt: &str, sigma: f64) -> Budget {
    upper_bound(
        "random input offset, 3 sigma",
        &[(tt.to_string(), margins.sigma_count * sigma * 1e3)],
        margins.random_offset_max_mv,
        "mV",
    )
}

/// Orders two designs: fewer binding budgets missed first, and between designs that miss equally
/// many, the smaller sum of binding shortfalls relative to each limit. Between designs that close
/// every binding budget, fewer stretch budgets missed, then less supply current at tt: a stretch
/// row that stays missed buys no current.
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
            .filter(|x| !x.stretch && !x.met())
            .map(|x| -x.margin / x.limit.abs().max(1.0))
            .sum()
    };
    let (binding_a, binding_b) = (missed(&a.0, false), missed(&b.0, false));
    if binding_a != binding_b {
        return binding_a < binding_b;
    }
    if binding_a > 0 {
        return shortfall(&a.0) < shortfall(&b.0);
    }
    let (stretch_a, stretch_b) = (missed(&a.0, true), missed(&b.0, true));
    if stretch_a != stretch_b {
        return stretch_a < stretch_b;
    }
    a.1 < b.1
}

/// The best design of one Rc value, as the choice of Rc weighs it.
#[derive(Clone, Debug, PartialEq)]
pub struct RcCandidate {
    pub rc_gm6: f64,
    pub binding_missed: usize,
    /// Worst-corner phase margin and UGF, None where the figure is missing.
    pub worst_pm_deg: Option<f64>,
    pub worst_ugf_mhz: Option<f64>,
    pub tt_current_ua: f64,
    /// Worst-corner loop figures under each fault, None where a corner has no crossover. They
    /// are reported and play no part in the choice.
    pub faults: Vec<(Fault, Option<LoopFigures>)>,
}

impl RcCandidate {
    fn of(rc_gm6: f64, evaluation: &Evaluation, budgets: &[Budget], tt: &str) -> RcCandidate {
        let worst_of = |figure: &dyn Fn(&super::CornerFigures) -> f64| {
            worst(&per_corner(evaluation, figure), false).map(|(_, value)| *value)
        };
        let faults = Fault::ALL
            .iter()
            .map(|&fault| {
                let figures: Option<Vec<LoopFigures>> = evaluation
                    .corners
                    .iter()
                    .map(|c| fault.figures(c))
                    .collect();
                let worst_figures = figures.filter(|f| !f.is_empty()).map(|f| LoopFigures {
                    ugf_mhz: f.iter().map(|x| x.ugf_mhz).fold(f64::INFINITY, f64::min),
                    pm_deg: f.iter().map(|x| x.pm_deg).fold(f64::INFINITY, f64::min),
                });
                (fault, worst_figures)
            })
            .collect();
        RcCandidate {
            rc_gm6,
            binding_missed: budgets.iter().filter(|b| !b.stretch && !b.met()).count(),
            worst_pm_deg: worst_of(&|c| c.pm_deg),
            worst_ugf_mhz: worst_of(&|c| c.ugf_mhz),
            tt_current_ua: tt_idd(evaluation, tt) * 1e6,
            faults,
        }
    }

    /// The smaller of the relative margins (PM − PMmin)/PMmin and (UGF − UGFmin)/UGFmin.
    pub fn margin(&self, limits: &LoopLimits) -> Result<f64, String> {
        let (pm, ugf) = self.relative_margins(limits)?;
        Ok(pm.min(ugf))
    }

    /// The relative margins of the worst-corner PM and UGF over their floors.
    pub fn relative_margins(&self, limits: &LoopLimits) -> Result<(f64, f64), String> {
        let figure = |value: Option<f64>, name: &str| match value {
            Some(v) if v.is_finite() => Ok(v),
            Some(v) => Err(format!("Rc = {}/gm6: the worst {name} is {v}", self.rc_gm6)),
            None => Err(format!("Rc = {}/gm6: no worst {name}", self.rc_gm6)),
        };
        let pm = figure(self.worst_pm_deg, "phase margin")?;
        let ugf = figure(self.worst_ugf_mhz, "UGF")?;
        Ok((
            (pm - limits.pm_deg) / limits.pm_deg,
            (ugf - limits.ugf_mhz) / limits.ugf_mhz,
        ))
    }
}

/// The candidate whose smaller relative margin is largest, among those that miss the fewest
/// binding budgets; the smaller Rc on equal margins. Any missing or NaN figure is an error.
pub fn pick_rc(candidates: &[RcCandidate], limits: &LoopLimits) -> Result<usize, String> {
    let mut margins = Vec::with_capacity(candidates.len());
    for candidate in candidates {
        if !(candidate.rc_gm6.is_finite() && candidate.rc_gm6 > 0.0) {
            return Err(format!("Rc·gm6 of {} cannot be chosen", candidate.rc_gm6));
        }
        margins.push(candidate.margin(limits)?);
    }
    let mut best: Option<usize> = None;
    for (k, candidate) in candidates.iter().enumerate() {
        let replace = match best {
            None => true,
            Some(b) => {
                let kept = &candidates[b];
                (candidate.binding_missed, -margins[k], candidate.rc_gm6)
                    .partial_cmp(&(kept.binding_missed, -margins[b], kept.rc_gm6))
                    .ok_or("the Rc candidates cannot be ordered")?
                    .is_lt()
            }
        };
        if replace {
            best = Some(k);
        }
    }
    best.ok_or_else(|| "there is no Rc candidate to choose from".to_string())
}

/// Every combination of the search lists, with gm1 and the second-stage ratio left to fill. A
/// combination whose least pair and mirror areas round to the same fingers as an earlier one's
/// builds the same design, so only the first is kept.
pub fn choices(inputs: &Inputs) -> Result<Vec<Choice>, String> {
    let s = &inputs.margins.search;
    let unit = inputs
        .tables
        .get(crate::device::Polarity::N, inputs.typical()?)?
        .finger_width_um();
    let aims = inputs.ugf_aims_mhz()?;
    let axes: [&[f64]; 12] = [
        &aims,
        &s.cc_over_cl,
        &s.pair_gm_id,
        &s.pair_length_um,
        &s.pair_area_um2,
        &s.mirror_area_um2,
        &s.mirror_gm_id,
        &s.mirror_length_um,
        &s.stage2_length_um,
        &s.tail_length_um,
        &s.sink_length_um,
        &s.rc_gm6,
    ];
    let count: usize = axes.iter().map(|axis| axis.len()).product();
    let mut seen = std::collections::HashSet::new();
    let mut list = Vec::new();
    for index in 0..count {
        let mut rest = index;
        let mut pick = [0.0; 12];
        let mut key = [0usize; 12];
        for (slot, axis) in axes.iter().enumerate().rev() {
            key[slot] = rest % axis.len();
            pick[slot] = axis[key[slot]];
            rest /= axis.len();
        }
        key[4] = least_fingers(pick[4], pick[3], unit, PAIR_FINGERS)? as usize;
        key[5] = least_fingers(pick[5], pick[7], unit, MIRROR_FINGERS)? as usize;
        if !seen.insert(key) {
            continue;
        }
        list.push(Choice {
            ugf_aim_mhz: pick[0],
            cc_over_cl: pick[1],
            pair_gm_id: pick[2],
            pair_length_um: pick[3],
            pair_area_um2: pick[4],
            mirror_area_um2: pick[5],
            mirror_gm_id: pick[6],
            mirror_length_um: pick[7],
            stage2_length_um: pick[8],
            tail_length_um: pick[9],
            sink_length_um: pick[10],
            rc_gm6: pick[11],
            stage2_ratio: s.stage2_ratio[0],
            gm1: Siemens(0.0),
        });
    }
    Ok(list)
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
/// phase-margin row with our margin at every corner, or the ratio with the best worst-corner
/// phase margin where none reaches it. For the replica buffer the ratio must reach it with the
/// output balanced and with it sinking the pump current.
pub fn size_choice(
    inputs: &Inputs,
    core: &Core,
    base: &Choice,
) -> Result<(Sized, Evaluation), String> {
    let margins = &inputs.margins;
    let tt = inputs.typical()?;
    let idd_limit = inputs.limits.max_of("supply_current")?;
    let idd_tt_max = inputs.idd_tt_max_ua()?;
    let pm_floor = inputs.limits.min_of("phase_margin")? + margins.pm_margin_deg;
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
        let supply = |p: &super::evaluate::Points, ratio: f64| p.supply(ratio / first) * 1e6;
        let tt_points = points
            .0
            .iter()
            .find(|p| p.corner.name == tt.name)
            .ok_or("no points at tt")?;
        // the replica's M7 must sink its floor at every corner
        let sinks = |ratio: f64| {
            inputs.replica.as_ref().map_or(true, |replica| {
                points
                    .0
                    .iter()
                    .all(|p| p.stage2_current * ratio / first >= replica.sink_aim())
            })
        };
        let within_supply = |ratio: f64| {
            supply(tt_points, ratio) <= idd_tt_max
                && points
                    .1
                    .as_ref()
                    .map_or(true, |low| supply(low, ratio) <= idd_limit)
                && sinks(ratio)
        };
        let mut tried: Vec<f64> = ratios.iter().copied().filter(|r| within_supply(*r)).collect();
        if tried.is_empty() {
            tried.push(first);
        }
        let mut best: Option<(f64, f64)> = None;
        for &ratio in &tried {
            let mut pm = f64::INFINITY;
            for corner in &points.0 {
                pm = pm.min(phase_margin_at(&sized, corner, ratio / first)?);
                // the replica's loop also while its output sinks the whole UP current
                if let Some(sinking) = replica_sinking_points(inputs, &sized, corner, ratio / first)? {
                    pm = pm.min(phase_margin_at(&sized, &sinking, ratio / first)?);
                }
            }
            if pm >= pm_floor {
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

/// Searches every choice on `workers` threads, keeps the best design of each Rc and then the Rc
/// picked by `pick_rc`. The choices are judged in their listed order, so the outcome does not
/// depend on the number of workers.
pub fn search(inputs: &Inputs, workers: usize) -> Result<Outcome, String> {
    inputs.load_capacitance()?;
    inputs.check_reach()?;
    inputs.check_family()?;
    let core = build_core(inputs)?;
    let tt = inputs.typical()?.name.clone();
    let list = choices(inputs)?;
    let results = crate::workers::in_order(&list, workers, |base| size_choice(inputs, &core, base));
    // the best design of each Rc value
    let rc_values = &inputs.margins.search.rc_gm6;
    let mut best: Vec<Option<(Sized, Evaluation, Vec<Budget>)>> = vec![None; rc_values.len()];
    let mut feasible = 0;
    let mut first_error = None;
    for result in results {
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
        let slot = rc_values
            .iter()
            .position(|&rc| rc == sized.choice.rc_gm6)
            .ok_or_else(|| format!("Rc = {}/gm6 is not in the search", sized.choice.rc_gm6))?;
        let replace = match &best[slot] {
            None => true,
            Some((_, best_evaluation, best_list)) => better(
                &(list.clone(), tt_idd(&evaluation, &tt)),
                &(best_list.clone(), tt_idd(best_evaluation, &tt)),
            ),
        };
        if replace {
            best[slot] = Some((sized, evaluation, list));
        }
    }

    // Rc by the design's own margins
    let limits = LoopLimits::from_limits(&inputs.limits)?;
    let mut candidates = Vec::with_capacity(rc_values.len());
    for (&rc_gm6, design) in rc_values.iter().zip(&best) {
        let (_, evaluation, list) = design.as_ref().ok_or_else(|| {
            format!(
                "no choice at Rc = {rc_gm6}/gm6 could be sized; the first error: {}",
                first_error.as_deref().unwrap_or("none")
            )
        })?;
        candidates.push(RcCandidate::of(rc_gm6, evaluation, list, &tt));
    }
    let chosen = pick_rc(&candidates, &limits)?;
    let (sized, evaluation, budgets) = best[chosen].take().ok_or("the Rc chosen has no design")?;
    Ok(Outcome {
        core,
        sized,
        evaluation,
        budgets,
        tried: list.len(),
        feasible,
        candidates,
        chosen,
        loop_limits: limits,
        range: Vec::new(),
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

    fn stretch(margin: f64) -> Budget {
        Budget {
            stretch: true,
            ..budget("psrr", margin)
        }
    }

    #[test]
    fn a_stretch_row_missed_by_less_buys_no_current_either_way_round() {
        let lean = (vec![budget("a", 1.0), stretch(-3.0)], 40e-6);
        let heavy = (vec![budget("a", 1.0), stretch(-2.8)], 56e-6);
        assert!(better(&lean, &heavy));
        assert!(!better(&heavy, &lean));
        // a stretch row that closes still counts before the current
        let closes = (vec![budget("a", 1.0), stretch(0.1)], 60e-6);
        assert!(better(&closes, &lean));
        assert!(!better(&lean, &closes));
    }

    const FLOORS: LoopLimits = LoopLimits {
        pm_deg: 60.0,
        ugf_mhz: 20.0,
    };

    fn candidate(rc_gm6: f64, pm: Option<f64>, ugf: Option<f64>) -> RcCandidate {
        RcCandidate {
            rc_gm6,
            binding_missed: 0,
            worst_pm_deg: pm,
            worst_ugf_mhz: ugf,
            tt_current_ua: 40.0,
            faults: Vec::new(),
        }
    }

    #[test]
    fn the_rc_with_the_larger_smaller_margin_is_kept_in_either_order() {
        // 3/gm6: PM 10 %, UGF 40 %, so 10 %; 5/gm6: PM 15 %, UGF 12.5 %, so 12.5 %
        let narrow = candidate(3.0, Some(66.0), Some(28.0));
        let wide = candidate(5.0, Some(69.0), Some(22.5));
        assert!((narrow.margin(&FLOORS).unwrap() - 0.10).abs() < 1e-12);
        assert!((wide.margin(&FLOORS).unwrap() - 0.125).abs() < 1e-12);
        assert_eq!(pick_rc(&[narrow.clone(), wide.clone()], &FLOORS), Ok(1));
        assert_eq!(pick_rc(&[wide.clone(), narrow.clone()], &FLOORS), Ok(0));

        // the UGF now the smaller margin of 5/gm6, 5 %, below the 10 % of 3/gm6
        let slow = candidate(5.0, Some(69.0), Some(21.0));
        assert_eq!(pick_rc(&[narrow.clone(), slow.clone()], &FLOORS), Ok(0));
        assert_eq!(pick_rc(&[slow, narrow], &FLOORS), Ok(1));
    }

    #[test]
    fn an_rc_whose_design_misses_a_binding_budget_comes_after() {
        let short = RcCandidate {
            binding_missed: 1,
            ..candidate(3.0, Some(70.0), Some(30.0))
        };
        let closed = candidate(4.0, Some(63.0), Some(25.0));
        assert_eq!(pick_rc(&[short.clone(), closed.clone()], &FLOORS), Ok(1));
        assert_eq!(pick_rc(&[closed, short], &FLOORS), Ok(0));
    }

    #[test]
    fn equal_margins_keep_the_smaller_rc() {
        let four = candidate(4.0, Some(66.0), Some(25.0));
        let three = candidate(3.0, Some(66.0), Some(30.0));
        assert_eq!(four.margin(&FLOORS), three.margin(&FLOORS));
        assert_eq!(pick_rc(&[four.clone(), three.clone()], &FLOORS), Ok(1));
        assert_eq!(pick_rc(&[three, four], &FLOORS), Ok(0));
    }

    #[test]
    fn a_missing_or_nan_figure_is_refused() {
        let good = candidate(4.0, Some(66.0), Some(25.0));
        for bad in [
            candidate(3.0, None, Some(25.0)),
            candidate(3.0, Some(66.0), None),
            candidate(3.0, Some(f64::NAN), Some(25.0)),
            candidate(3.0, Some(66.0), Some(f64::NAN)),
            candidate(f64::NAN, Some(66.0), Some(25.0)),
        ] {
            assert!(
                pick_rc(&[good.clone(), bad.clone()], &FLOORS).is_err(),
                "{bad:?}"
            );
            assert!(
                pick_rc(&[bad.clone(), good.clone()], &FLOORS).is_err(),
                "{bad:?}"
            );
        }
        assert!(pick_rc(&[], &FLOORS).is_err());
    }

    #[test]
    fn the_random_offset_closes_just_inside_its_most_and_not_just_past_it() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../sizing/margins.toml");
        let margins = super::super::Margins::load(&path).unwrap();
        let most = margins.random_offset_max_mv;
        assert_eq!(most, 4.0);
        let sigma_at = |three_sigma_mv: f64| three_sigma_mv / margins.sigma_count * 1e-3;
        let inside = random_offset(&margins, "tt", sigma_at(3.99));
        assert!(inside.met(), "{inside:?}");
        assert!((inside.worst - 3.99).abs() < 1e-9);
        assert!((inside.margin - 0.01).abs() < 1e-9);
        let past = random_offset(&margins, "tt", sigma_at(4.01));
        assert!(!past.met(), "{past:?}");
        assert!((past.margin + 0.01).abs() < 1e-9);
        assert!(!past.stretch);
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
