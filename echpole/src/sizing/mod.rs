//! Sizing of the two-stage Miller op-amp from the specification, the kit's cards and the gm/ID
//! tables.
//!
//! A design is built at tt from a set of choices (Cc over CL, gm/ID and L of each device, the
//! second-stage current): the first stage is sized for the UGF floor, the mirrored devices take
//! their currents from the bias core's gate voltage, and M6 runs at M3's current density so that
//! the stages balance. Every design is then evaluated at every corner with the bias core solved
//! from the tables. For each Rc the search keeps the design that meets every budget with the
//! least supply current at tt, and then the Rc whose design has the most PM and UGF margin.

pub mod card;
pub mod crosscheck;
pub mod evaluate;
pub mod headroom;
pub mod margins;
pub mod model;
pub mod ops;
pub mod replica;
pub mod report;
pub mod rppd;
pub mod search;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::device::Polarity;
use crate::kit::flicker::FlickerTable;
use crate::kit::Cards;
use crate::spec::{Corner, Limits};
use crate::table::Table;
use crate::units::{Ampere, ChannelLength, ChannelWidth, Farad, Ohm, Siemens};

pub use evaluate::{CornerFigures, Evaluation, Fault, LoopFigures, SinkingFigures};
pub use margins::Margins;

/// One device of the op-amp as sized.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: &'static str,
    pub role: &'static str,
    pub polarity: Polarity,
    pub length: ChannelLength,
    pub finger_width: ChannelWidth,
    pub fingers: u32,
    /// Drain current at tt.
    pub current: Ampere,
}

impl Device {
    /// A device of about `width_um` in all, made of `unit_um` fingers, the fingers of the gm/ID
    /// tables, in a multiple of `multiple` fingers.
    #[allow(clippy::too_many_arguments)]
    pub fn fingered(
        name: &'static str,
        role: &'static str,
        polarity: Polarity,
        length_um: f64,
        width_um: f64,
        unit_um: f64,
        multiple: u32,
        current: Ampere,
    ) -> Result<Device, String> {
        if !(width_um.is_finite() && width_um > 0.0) {
            return Err(format!("{name}: no width for {width_um} um"));
        }
        let groups = ((width_um / unit_um / multiple as f64).round() as u32).max(1);
        Ok(Device {
            name,
            role,
            polarity,
            length: ChannelLength::from_um(length_um),
            finger_width: ChannelWidth::from_um(unit_um),
            fingers: groups * multiple,
            current,
        })
    }

    pub fn width_um(&self) -> f64 {
        self.finger_width.um() * self.fingers as f64
    }

    pub fn width_m(&self) -> f64 {
        self.width_um() * 1e-6
    }

    pub fn area_um2(&self) -> f64 {
        self.width_um() * self.length.um()
    }

    pub fn model(&self) -> &'static str {
        self.polarity.lv_model()
    }
}

/// The choices that make one design.
#[derive(Clone, Debug, PartialEq)]
pub struct Choice {
    pub cc_over_cl: f64,
    pub pair_gm_id: f64,
    pub pair_length_um: f64,
    /// Least W·L of one pair device and of one mirror device, in um².
    pub pair_area_um2: f64,
    pub mirror_area_um2: f64,
    pub mirror_gm_id: f64,
    pub mirror_length_um: f64,
    pub stage2_length_um: f64,
    pub tail_length_um: f64,
    pub sink_length_um: f64,
    /// Second-stage current over the tail current.
    pub stage2_ratio: f64,
    /// The least UGF over the corners that gm1 is set for.
    pub ugf_aim_mhz: f64,
    /// Rc times gm6 at tt: 2 puts the zero at −gm6/Cc, more moves it down toward p2.
    pub rc_gm6: f64,
    /// gm1 at tt.
    pub gm1: Siemens,
}

/// A sized op-amp: every device, Cc, Rc and the bias resistor.
#[derive(Clone, Debug, PartialEq)]
pub struct Sized {
    pub choice: Choice,
    pub pair: Device,
    pub mirror: Device,
    pub tail: Device,
    pub stage2: Device,
    pub sink: Device,
    pub core_narrow: Device,
    pub core_wide: Device,
    pub core_mirror: Device,
    pub core_ratio: u32,
    pub cc: Farad,
    pub rc: Ohm,
    pub rb: Ohm,
    /// gm6 at tt, from which Rc is set.
    pub gm6: Siemens,
    /// Wiring capacitance of the layout on n1 and on the mirror node.
    pub wiring_n1: Farad,
    pub wiring_mirror: Farad,
    /// Wiring from Cc's ncc end to VOUT, beside Cc.
    pub wiring_cc: Farad,
    /// Resistance of the foot net's wiring between MF and the sources of M5 and M7.
    pub foot_resistance: Ohm,
}

impl Sized {
    /// The same design without the layout's wiring, as its schematic is simulated.
    pub fn schematic(&self) -> Sized {
        Sized {
            wiring_n1: Farad(0.0),
            wiring_mirror: Farad(0.0),
            wiring_cc: Farad(0.0),
            foot_resistance: Ohm(0.0),
            ..self.clone()
        }
    }

    /// Every device once, in the order of the report.
    pub fn devices(&self) -> Vec<&Device> {
        vec![
            &self.pair,
            &self.mirror,
            &self.tail,
            &self.stage2,
            &self.sink,
            &self.core_narrow,
            &self.core_wide,
            &self.core_mirror,
        ]
    }
}

/// The tables of both device kinds at every corner.
pub struct Tables {
    tables: BTreeMap<(String, String), Table>,
}

impl Tables {
    pub fn load(tables_dir: &Path, pdk_root: &Path, limits: &Limits) -> Result<Tables, String> {
        let mut tables = BTreeMap::new();
        for corner in &limits.corners {
            for model in [Polarity::N.lv_model(), Polarity::P.lv_model()] {
                let table = Table::load(tables_dir, pdk_root, &limits.kit, model, &corner.name)?;
                tables.insert((model.to_string(), corner.name.clone()), table);
            }
        }
        Ok(Tables { tables })
    }

    pub fn get(&self, polarity: Polarity, corner: &Corner) -> Result<&Table, String> {
        let model = polarity.lv_model();
        self.tables
            .get(&(model.to_string(), corner.name.clone()))
            .ok_or_else(|| format!("no table of {model} at {}", corner.name))
    }
}

/// Everything sizing reads.
pub struct Inputs {
    pub limits: Limits,
    /// The limits file, which every generated file names.
    pub limits_path: PathBuf,
    /// The margins file, which the sizing report names.
    pub margins_path: PathBuf,
    pub margins: Margins,
    pub tables: Tables,
    pub flicker: FlickerTable,
    pub cards: Cards,
    pub rppd: rppd::RppdCapacitance,
    /// The charge pump's replica buffer, which the margins file's [pump] asks for.
    pub replica: Option<replica::Replica>,
}

impl Inputs {
    pub fn load(
        limits: &Path,
        margins: &Path,
        tables_dir: &Path,
        pdk_root: &Path,
    ) -> Result<Inputs, String> {
        let limits_path = limits.to_path_buf();
        let margins_path = margins.to_path_buf();
        let limits = Limits::load(limits)?;
        let margins = Margins::load(margins)?;
        let cards = Cards::load(pdk_root, &limits.kit)?;
        let rppd = rppd::RppdCapacitance::load(pdk_root, &limits.kit, cards.rppd.sheet_typ)?;
        let tables = Tables::load(tables_dir, pdk_root, &limits)?;
        let (limits, replica) = match &margins.pump {
            Some(pump) => {
                let origin = limits_path.display().to_string();
                let (derived, replica) = replica::derive(&limits, &origin, pump)?;
                (derived, Some(replica))
            }
            None => (limits, None),
        };
        let flicker = FlickerTable::load(tables_dir, &limits.kit)?;
        flicker.check_corners(&limits.corners)?;
        Ok(Inputs {
            limits,
            limits_path,
            margins_path,
            margins,
            tables,
            flicker,
            cards,
            rppd,
            replica,
        })
    }

    /// The top cell that the sizing is for.
    pub fn cell(&self) -> &'static str {
        match self.replica {
            Some(_) => replica::CELL,
            None => "opamp",
        }
    }

    pub fn typical(&self) -> Result<&Corner, String> {
        self.limits
            .corners
            .iter()
            .find(|corner| corner.process == "tt")
            .ok_or_else(|| "the specification has no typical corner".to_string())
    }

    /// The UGF aims of the search, in MHz: first the one that the PSRR row with our margin asks
    /// for, gm1/(2π·Cc) at 1 MHz times 10^(PSRR/20), then the multiples of the UGF limit.
    /// A specification without a PSRR row, the replica buffer's, has only the multiples.
    pub fn ugf_aims_mhz(&self) -> Result<Vec<f64>, String> {
        let mut aims = Vec::new();
        if self.limits.row("psrr_1mhz").is_ok() {
            let psrr_db = self.limits.min_of("psrr_1mhz")? + self.margins.psrr_margin_db;
            aims.push(evaluate::PSRR_FREQUENCY * 1e-6 * 10f64.powf(psrr_db / 20.0));
        }
        let ugf = self.limits.min_of("unity_gain_frequency")?;
        aims.extend(self.margins.search.ugf_over_limit.iter().map(|k| k * ugf));
        Ok(aims)
    }

    /// The least supply current at tt that any design of the family needs for the UGF row, in µA:
    /// gm1 of 2π·UGF·Cc at the smallest Cc of the search, gm6 of 2π·UGF·CL for a second pole no
    /// lower than the UGF, both at the highest gm/ID that weak inversion gives, and the bias
    /// core's branches. A specification above the supply-current row by this bound is refused
    /// before any search.
    pub fn least_supply_ua(&self) -> Result<f64, String> {
        let tt = self.typical()?;
        let cl = tt.cload()?.0;
        let ugf = self.limits.min_of("unity_gain_frequency")? * 1e6;
        let least_cc = self
            .margins
            .search
            .cc_over_cl
            .iter()
            .fold(f64::INFINITY, |a, b| a.min(*b))
            * cl;
        let omega = 2.0 * std::f64::consts::PI * ugf;
        let pair = 2.0 * omega * least_cc / WEAK_INVERSION_GM_ID;
        let stage2 = omega * cl / WEAK_INVERSION_GM_ID;
        let core = 2.0 * self.margins.bias.core_current_ua * 1e-6;
        Ok((pair + stage2 + core) * 1e6)
    }

    /// The load of the specification: the same positive cload at every corner.
    pub fn load_capacitance(&self) -> Result<f64, String> {
        let mut loads = Vec::new();
        for corner in &self.limits.corners {
            let cl = corner.cload()?.0;
            if !(cl > 0.0) {
                return Err(format!(
                    "corner {}: the load cload must be positive, not {cl:e} F",
                    corner.name
                ));
            }
            loads.push((corner.name.as_str(), cl));
        }
        let (first, cl) = *loads.first().ok_or("the specification has no corner")?;
        if let Some((other, different)) = loads.iter().find(|(_, c)| (c / cl - 1.0).abs() > 1e-9) {
            return Err(format!(
                "the load cload is {cl:e} F at {first} and {different:e} F at {other}; the sizing sets Cc from one load, so every corner must give the same"
            ));
        }
        Ok(cl)
    }

    /// Words that name the specification in generated files: its limits file, CL and UGF limit.
    pub fn sized_for(&self) -> Result<String, String> {
        Ok(format!(
            "sized from {} for CL {} pF and a UGF limit of {} MHz",
            self.limits_path.display(),
            format_figure(self.load_capacitance()? * 1e12),
            format_figure(self.limits.min_of("unity_gain_frequency")?)
        ))
    }

    /// Refuses a specification outside the family that the sizing serves: CL from
    /// FAMILY_LOAD_PF.0 to FAMILY_LOAD_PF.1 with CL times the UGF limit at most
    /// FAMILY_PRODUCT_MHZ_PF, each message naming the figure and the bound.
    pub fn check_family(&self) -> Result<(), String> {
        if self.replica.is_some() {
            return Ok(());
        }
        let cl_pf = self.load_capacitance()? * 1e12;
        let ugf = self.limits.min_of("unity_gain_frequency")?;
        let (least, most) = FAMILY_LOAD_PF;
        if cl_pf < least * (1.0 - 1e-9) || cl_pf > most * (1.0 + 1e-9) {
            return Err(format!(
                "the load cload of {} pF lies outside the family that the sizing serves, {least} pF to {most} pF",
                format_figure(cl_pf)
            ));
        }
        let product = cl_pf * ugf;
        if product > FAMILY_PRODUCT_MHZ_PF * (1.0 + 1e-9) {
            return Err(format!(
                "the unity_gain_frequency row's {} MHz into {} pF gives CL·UGF of {} MHz·pF, above the family's bound of {FAMILY_PRODUCT_MHZ_PF} MHz·pF",
                format_figure(ugf),
                format_figure(cl_pf),
                format_figure(product)
            ));
        }
        Ok(())
    }

    /// Refuses a specification that no design of the family can meet, naming the budget.
    pub fn check_reach(&self) -> Result<(), String> {
        let least = self.least_supply_ua()?;
        let limit = self.limits.max_of("supply_current")?;
        if least > limit {
            return Err(format!(
                "the supply-current budget cannot close: a UGF of {} MHz into {} pF needs at least {least:.0} uA at tt, over the row's {limit} uA at every corner",
                self.limits.min_of("unity_gain_frequency")?,
                self.typical()?.cload()?.0 * 1e12
            ));
        }
        Ok(())
    }

    /// The most supply current at tt that the search allows, in µA.
    pub fn idd_tt_max_ua(&self) -> Result<f64, String> {
        Ok(self.margins.idd_tt_share * self.limits.max_of("supply_current")?)
    }

    /// The most mean + 3σ offset that the search allows, in mV: the offset row's limit less our
    /// margin.
    pub fn offset_target_mv(&self) -> Result<f64, String> {
        let row = self.limits.row("input_offset")?;
        let limit = match (row.min, row.max) {
            (Some(low), Some(high)) => low.abs().min(high.abs()),
            (Some(bound), None) | (None, Some(bound)) => bound.abs(),
            (None, None) => return Err("the offset row has no limit".to_string()),
        };
        let target = limit - self.margins.offset_margin_mv;
        if !(target > 0.0) {
            return Err(format!(
                "the offset row's limit {limit} mV leaves no room for our margin of {} mV",
                self.margins.offset_margin_mv
            ));
        }
        Ok(target)
    }
}

/// The loads of the family that the sizing serves, in pF, and its bound on CL times the UGF
/// limit, in MHz·pF, which is the locked specification's.
pub const FAMILY_LOAD_PF: (f64, f64) = (0.5, 2.0);
pub const FAMILY_PRODUCT_MHZ_PF: f64 = 20.0;

/// A figure with no more digits than it needs (1.5, 13, 19.5).
pub fn format_figure(value: f64) -> String {
    let rounded = format!("{value:.4}");
    rounded
        .trim_end_matches('0')
        .trim_end_matches('.')
        .to_string()
}

/// The highest gm/ID of a MOS device, in 1/V, which weak inversion bounds near q/(n·kT).
pub const WEAK_INVERSION_GM_ID: f64 = 25.0;

/// The locked floors of the phase margin and the UGF, by which faults are judged and Rc is chosen.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct LoopLimits {
    pub pm_deg: f64,
    pub ugf_mhz: f64,
}

impl LoopLimits {
    pub fn from_limits(limits: &Limits) -> Result<LoopLimits, String> {
        let loop_limits = LoopLimits {
            pm_deg: limits.min_of("phase_margin")?,
            ugf_mhz: limits.min_of("unity_gain_frequency")?,
        };
        if !(loop_limits.pm_deg > 0.0 && loop_limits.ugf_mhz > 0.0) {
            return Err(format!(
                "the phase margin and UGF floors {} deg and {} MHz must be positive",
                loop_limits.pm_deg, loop_limits.ugf_mhz
            ));
        }
        Ok(loop_limits)
    }

    /// Whether loop figures fall below either floor; a loop without a crossover fails.
    pub fn fails(&self, figures: Option<LoopFigures>) -> bool {
        match figures {
            Some(f) => f.pm_deg < self.pm_deg || f.ugf_mhz < self.ugf_mhz,
            None => true,
        }
    }
}

/// Where a design stands against one budget: the worst figure over the corners, its corner and
/// the margin to the budget, negative when it is missed.
#[derive(Clone, Debug, PartialEq)]
pub struct Budget {
    pub name: &'static str,
    pub worst: f64,
    pub corner: String,
    pub limit: f64,
    pub margin: f64,
    pub unit: &'static str,
    /// A budget that serves a stretch row: the search meets it where the binding budgets allow.
    pub stretch: bool,
}

impl Budget {
    pub fn met(&self) -> bool {
        self.margin >= 0.0
    }
}

/// The corner with the lowest value, or the highest where `higher_is_worse`; the first such
/// corner on a tie. None for an empty list or a value that is not a number.
pub fn worst<'a>(values: &'a [(String, f64)], higher_is_worse: bool) -> Option<&'a (String, f64)> {
    if values.iter().any(|(_, v)| v.is_nan()) {
        return None;
    }
    values
        .iter()
        .fold(None, |best: Option<&(String, f64)>, item| match best {
            None => Some(item),
            Some(current) => {
                let worse = if higher_is_worse {
                    item.1 > current.1
                } else {
                    item.1 < current.1
                };
                Some(if worse { item } else { current })
            }
        })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn list(values: &[(&str, f64)]) -> Vec<(String, f64)> {
        values.iter().map(|(n, v)| (n.to_string(), *v)).collect()
    }

    #[test]
    fn the_worst_corner_is_found_in_either_order() {
        let low_first = list(&[("ss_hot", 58.0), ("tt", 63.0)]);
        let low_last = list(&[("tt", 63.0), ("ss_hot", 58.0)]);
        assert_eq!(worst(&low_first, false).unwrap().0, "ss_hot");
        assert_eq!(worst(&low_last, false).unwrap().0, "ss_hot");
        assert_eq!(worst(&low_first, true).unwrap().0, "tt");
        assert_eq!(worst(&low_last, true).unwrap().0, "tt");
    }

    #[test]
    fn no_worst_of_nothing_or_of_a_number_that_is_not() {
        assert!(worst(&[], false).is_none());
        assert!(worst(&list(&[("tt", f64::NAN), ("ss_hot", 1.0)]), true).is_none());
    }

    #[test]
    fn fingers_are_table_fingers_in_the_multiple() {
        let d =
            Device::fingered("M1", "pair", Polarity::N, 2.0, 60.0, 2.5, 8, Ampere(5e-6)).unwrap();
        assert_eq!(d.fingers, 24);
        assert!((d.finger_width.um() - 2.5).abs() < 1e-9);
        let d =
            Device::fingered("M1", "pair", Polarity::N, 2.0, 29.0, 2.5, 8, Ampere(5e-6)).unwrap();
        assert_eq!(d.fingers, 8);
        let d =
            Device::fingered("M1", "pair", Polarity::N, 2.0, 31.0, 2.5, 8, Ampere(5e-6)).unwrap();
        assert_eq!(d.fingers, 16);
        let d =
            Device::fingered("M5", "tail", Polarity::N, 2.0, 0.1, 2.5, 1, Ampere(5e-6)).unwrap();
        assert_eq!(d.fingers, 1);
        assert!(Device::fingered(
            "M1",
            "pair",
            Polarity::N,
            2.0,
            f64::NAN,
            2.5,
            8,
            Ampere(5e-6)
        )
        .is_err());
    }
}
