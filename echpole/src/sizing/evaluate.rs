//! Building a design at tt from a choice, and evaluating it at any corner.

use crate::cells::bias::{foot_switch_fingers, FOOT_SWITCH, START_PULL_UP, START_SENSE, SWITCH};
use crate::device::Polarity;
use crate::headroom::{PairLevels, Range};
use crate::model::TwoStage;
use crate::spec::Corner;
use crate::table::{OperatingPoint, Table};
use crate::units::{db, Ampere, ChannelLength, Farad, Ohm, PerVolt, Siemens, Volt};

use super::ops::{at_gm_id, at_id_w, at_vgs, diode_at_gm_id, diode_at_id_w, VDS_SWEPT};
use super::rppd::RppdCapacitance;
use super::{Choice, Device, Inputs, Sized};

/// Gate-drain overlap of sg13_lv_pmos per metre of width, as PSP gives it (cgdol), for M3, M4 and
/// M6.
pub const OVERLAP_CAP_PER_WIDTH: f64 = 0.38e-9;
/// Share of the pair's gate capacitance that loads VOUT in the follower: VOUT drives the gate of
/// M1, whose source, the tail, moves by half the differential input.
pub const INPUT_SHARE: f64 = 0.5;
/// Gain and transconductance of the core's PMOS mirror.
const CORE_MIRROR_GM_ID: f64 = 10.0;
const CORE_MIRROR_LENGTH_UM: f64 = 2.0;
/// Fingers of one mirror device and of one pair device come in these multiples.
pub const MIRROR_FINGERS: u32 = 4;
pub const PAIR_FINGERS: u32 = 8;
/// The frequency of the PSRR row.
pub const PSRR_FREQUENCY: f64 = 1e6;
/// Rc·gm6 of rc_rhp_zero, gm6 the design's at tt.
pub const FAULT_RC_GM6: f64 = 0.5;
/// Width of M6 and M7 under stage2_width_halved.
const FAULT_STAGE2_SCALE: f64 = 0.5;
/// The wake row's band of 1 %, as the step over the error that is left.
const SETTLING_RATIO: f64 = 100.0;
/// Channel thermal-noise factor of the long-channel estimate.
pub const NOISE_GAMMA: f64 = 2.0 / 3.0;
/// The frequency of the noise row.
pub const NOISE_FREQUENCY: f64 = 1e5;
const BOLTZMANN: f64 = 1.380_649e-23;
const ZERO_CELSIUS: f64 = 273.15;

/// The sizing faults planted in the op-amp, whose loop figures sizing predicts beside the nominal.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum Fault {
    /// Rc cut to 0.5/gm6, which puts the zero in the right half-plane.
    RcRhpZero,
    /// M6 and M7 halved in width at the same gate bias, Rc unchanged in ohms: the second-stage
    /// current, gm6, gds6, gds7 and their capacitances halve.
    Stage2WidthHalved,
}

impl Fault {
    pub const ALL: [Fault; 2] = [Fault::RcRhpZero, Fault::Stage2WidthHalved];

    pub fn name(self) -> &'static str {
        match self {
            Fault::RcRhpZero => "rc_rhp_zero",
            Fault::Stage2WidthHalved => "stage2_width_halved",
        }
    }

    /// The fault's loop figures at one corner, None where the loop gain never falls through 1.
    pub fn figures(self, corner: &CornerFigures) -> Option<LoopFigures> {
        match self {
            Fault::RcRhpZero => corner.rc_rhp_zero,
            Fault::Stage2WidthHalved => corner.stage2_width_halved,
        }
    }
}

/// The crossover of a loop and its phase margin.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct LoopFigures {
    pub ugf_mhz: f64,
    pub pm_deg: f64,
}

impl LoopFigures {
    /// The figures of a model, None without a crossover.
    pub fn of(model: &TwoStage) -> Result<Option<LoopFigures>, String> {
        let Some((ugf, pm)) = model.crossover()? else {
            return Ok(None);
        };
        if !(ugf.0.is_finite() && pm.0.is_finite()) {
            return Err(format!("the loop figures are {ugf} and {pm}"));
        }
        Ok(Some(LoopFigures {
            ugf_mhz: ugf.0 / 1e6,
            pm_deg: pm.0,
        }))
    }
}

/// The loop of a design whose output sinks a DC current besides M6's.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct SinkingFigures {
    /// M6's current then, in A.
    pub stage2_current: f64,
    pub gm6: f64,
    pub gain_db: f64,
    pub ugf_mhz: f64,
    pub pm_deg: f64,
}

impl SinkingFigures {
    /// The figures of a design's operating points from `sinking_points`, at their scale.
    pub fn of(sized: &Sized, points: &Points, scale: f64) -> Result<SinkingFigures, String> {
        let model = figures_model(sized, points, scale, sized.rc / scale)?;
        let (a1, a2) = stage_gains(&model);
        let (ugf, pm) = model.ugf_and_phase_margin()?;
        Ok(SinkingFigures {
            stage2_current: points.stage2_current * scale - points.output_sink,
            gm6: model.gm6.0,
            gain_db: db(a1 * a2),
            ugf_mhz: ugf.0 / 1e6,
            pm_deg: pm.0,
        })
    }
}

/// The gains of the first stage, gm1/(gds2 + gds4), and of the second, gm6/(gds6 + gds7).
fn stage_gains(model: &TwoStage) -> (f64, f64) {
    (
        model.gm1.0 / (model.gds2.0 + model.gds4.0),
        model.gm6.0 / (model.gds6.0 + model.gds7.0),
    )
}

/// The time from EN to VOUT within 1 % of its final value, as three terms in a row: the core
/// charges nbias from VSS to its VGS, the tail's current slews VOUT through Cc from VSS to VCM,
/// and the loop settles to 1 % at its UGF.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct WakeEstimate {
    /// The gates on nbias: M5, M7, Mb1, Mb2 and MS2.
    pub gate_capacitance: Farad,
    pub gate_voltage: f64,
    /// Mb4's current into nbias.
    pub charging_current: Ampere,
    /// gm of the diode Mb1, which sets the core's time constant on nbias once it conducts.
    pub core_gm: Siemens,
    pub slew_current: Ampere,
    pub cc: Farad,
    pub swing: f64,
    pub ugf_mhz: f64,
}

impl WakeEstimate {
    pub fn charge_s(&self) -> f64 {
        self.gate_capacitance.0 * self.gate_voltage / self.charging_current.0
    }

    pub fn slew_s(&self) -> f64 {
        self.cc.0 * self.swing / self.slew_current.0
    }

    pub fn settle_s(&self) -> f64 {
        SETTLING_RATIO.ln() / (2.0 * std::f64::consts::PI * self.ugf_mhz * 1e6)
    }

    pub fn total_s(&self) -> f64 {
        self.charge_s() + self.slew_s() + self.settle_s()
    }

    /// The time constant of nbias once the core conducts, its gates over Mb1's gm.
    pub fn core_time_constant_s(&self) -> f64 {
        self.gate_capacitance.0 / self.core_gm.0
    }
}

/// Input-referred noise of the pair and the mirror: the thermal part 2·4kTγ/gm1·(1 + gm3/gm1)
/// and the flicker part 2·Kn/(W1·L1·f) + 2·Kp/(W3·L3·f)·(gm3/gm1)², with K of each device from
/// the kit's flicker table at its corner, length and gm/ID.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct NoiseEstimate {
    pub gm1: Siemens,
    pub gm3: Siemens,
    pub kelvin: f64,
    /// K of M1 and of M3 in V²·m².
    pub k_pair: f64,
    pub k_mirror: f64,
    /// W·L of M1 and of M3 in m².
    pub area_pair: f64,
    pub area_mirror: f64,
}

impl NoiseEstimate {
    /// The white density in V²/Hz.
    pub fn white(&self) -> f64 {
        let (gm1, gm3) = (self.gm1.0, self.gm3.0);
        2.0 * 4.0 * BOLTZMANN * self.kelvin * NOISE_GAMMA / gm1 * (1.0 + gm3 / gm1)
    }

    /// The white density in V/√Hz.
    pub fn white_density(&self) -> f64 {
        self.white().sqrt()
    }

    /// The flicker density at 1 Hz, S(f)·f in V².
    pub fn flicker(&self) -> f64 {
        let ratio = self.gm3.0 / self.gm1.0;
        2.0 * self.k_pair / self.area_pair + 2.0 * self.k_mirror / self.area_mirror * ratio * ratio
    }

    /// White and flicker noise at `frequency`, in V²/Hz.
    pub fn total(&self, frequency: f64) -> f64 {
        self.white() + self.flicker() / frequency
    }

    /// White and flicker noise at `frequency`, in V/√Hz.
    pub fn density(&self, frequency: f64) -> f64 {
        self.total(frequency).sqrt()
    }
}

/// Resistor corner of the rppd for a supply-current check.
#[derive(Copy, Clone, Debug, PartialEq, Eq)]
pub enum ResistorCorner {
    Typical,
    Low,
}

/// The fingers of the least width that a least gate area gives at a length. Fingers round
/// monotonically, so two choices whose least areas come to the same fingers build the same device.
pub fn least_fingers(
    area_um2: f64,
    length_um: f64,
    unit_um: f64,
    multiple: u32,
) -> Result<u32, String> {
    let least = Device::fingered(
        "least",
        "least area",
        Polarity::N,
        length_um,
        area_um2 / length_um,
        unit_um,
        multiple,
        Ampere(0.0),
    )?;
    Ok(least.fingers)
}

/// Figures of a design at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerFigures {
    pub corner: String,
    pub resistors: ResistorCorner,
    pub vcm: f64,
    pub core: CoreSolution,
    pub start_up_current: Ampere,
    pub tail_current: Ampere,
    pub stage2_current: Ampere,
    pub idd: Ampere,
    /// Leakage of the foot switches with EN low: MF under M5 and M7, MFB and MFR.
    pub ipd: Ampere,
    pub gm1: Siemens,
    pub gm6: Siemens,
    pub a1: f64,
    pub a2: f64,
    pub gain_db: f64,
    pub ugf_mhz: f64,
    pub pm_deg: f64,
    /// The loop with the output sinking the replica's whole pump current, as while DN alone is
    /// on; None for the op-amp.
    pub sinking: Option<SinkingFigures>,
    /// UGF and PM under each planted fault, None without a crossover.
    pub rc_rhp_zero: Option<LoopFigures>,
    pub stage2_width_halved: Option<LoopFigures>,
    pub psrr_1mhz_db: f64,
    pub wake: WakeEstimate,
    pub noise: NoiseEstimate,
    /// (VSG6 − VSG3)/A1.
    pub offset_systematic: f64,
    pub vtail: f64,
    pub input_range: Range,
    pub output_range: Range,
    /// gm/ID of M1, M3, M5, M6 and M7 here.
    pub gm_id: Vec<(&'static str, f64)>,
    pub model: TwoStage,
}

/// A design's figures at every corner, and its offset at tt.
#[derive(Clone, Debug, PartialEq)]
pub struct Evaluation {
    pub corners: Vec<CornerFigures>,
    /// Supply current at the hot slow corner with the rppd at its low-resistance corner.
    pub idd_low_resistance: Option<CornerFigures>,
    /// σ of the random offset at tt, in V.
    pub offset_sigma: f64,
    pub offset_parts: OffsetParts,
}

/// The parts of the random offset at tt, each a σ in V referred to the input.
#[derive(Clone, Debug, PartialEq)]
pub struct OffsetParts {
    pub pair_vt: f64,
    pub mirror_vt: f64,
    pub pair_beta: f64,
    pub mirror_beta: f64,
}

impl OffsetParts {
    pub fn total(&self) -> f64 {
        (self.pair_vt.powi(2)
            + self.mirror_vt.powi(2)
            + self.pair_beta.powi(2)
            + self.mirror_beta.powi(2))
        .sqrt()
    }
}

fn length(um: f64) -> ChannelLength {
    ChannelLength::from_um(um)
}

/// The bias core's operating point at one corner.
#[derive(Copy, Clone, Debug, PartialEq)]
pub struct CoreSolution {
    /// Current of the wide branch: Mb3, Mb2 and Rb.
    pub wide_current: f64,
    /// Current of the diode Mb1, which Mb4 copies from Mb3 at its own, higher VDS.
    pub narrow_current: f64,
    /// VGS of Mb1, the gate voltage of the tail and the sink.
    pub gate_voltage: f64,
    pub narrow_point: OperatingPoint,
    pub wide_point: OperatingPoint,
}

impl CoreSolution {
    /// Both branches' current from VDD.
    pub fn supply(&self) -> f64 {
        self.wide_current + self.narrow_current
    }
}

/// The bias core: its devices, Rb, and its operating point at every corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Core {
    pub narrow: Device,
    pub wide: Device,
    pub mirror: Device,
    pub ratio: u32,
    pub rb: Ohm,
    /// (corner, resistor corner) to the core's operating point.
    pub solutions: Vec<((String, ResistorCorner), CoreSolution)>,
}

impl Core {
    pub fn at(&self, corner: &str, resistors: ResistorCorner) -> Result<CoreSolution, String> {
        self.solutions
            .iter()
            .find(|((name, res), _)| name == corner && *res == resistors)
            .map(|(_, solution)| *solution)
            .ok_or_else(|| format!("the bias core was not solved at {corner}"))
    }
}

/// Sizes the bias core at tt and solves it at every corner, once for all choices.
pub fn build_core(inputs: &Inputs) -> Result<Core, String> {
    let margins = &inputs.margins;
    let tt = inputs.typical()?;
    let n = inputs.tables.get(Polarity::N, tt)?;
    let p = inputs.tables.get(Polarity::P, tt)?;
    let unit = n.finger_width_um();
    let current = margins.bias.core_current_ua * 1e-6;
    let ratio = margins.bias.core_ratio;
    let lb = length(margins.bias.core_length_um);
    let narrow_point = diode_at_gm_id(n, lb, 0.0, margins.bias.core_gm_id)?;
    let narrow = Device::fingered(
        "Mb1",
        "bias core, diode",
        Polarity::N,
        lb.um(),
        current / narrow_point.id_w * 1e6,
        unit,
        1,
        Ampere(current),
    )?;
    let wide = Device {
        name: "Mb2",
        role: "bias core, with Rb",
        fingers: narrow.fingers * ratio,
        ..narrow.clone()
    };
    let mirror_point = diode_at_gm_id(p, length(CORE_MIRROR_LENGTH_UM), 0.0, CORE_MIRROR_GM_ID)?;
    let mirror = Device::fingered(
        "Mb3",
        "bias core, PMOS mirror, each of two",
        Polarity::P,
        CORE_MIRROR_LENGTH_UM,
        current / mirror_point.id_w * 1e6,
        unit,
        1,
        Ampere(current),
    )?;
    let mut core = Core {
        narrow,
        wide,
        mirror,
        ratio,
        rb: Ohm(0.0),
        solutions: Vec::new(),
    };
    let rb = core_resistor(inputs, tt, &core, current)?;
    core.rb = Ohm(rb);
    let rppd = &inputs.cards.rppd;
    for corner in &inputs.limits.corners {
        for resistors in [ResistorCorner::Typical, ResistorCorner::Low] {
            let sheet = match resistors {
                ResistorCorner::Typical => 1.0,
                ResistorCorner::Low => rppd.sheet_bcs / rppd.sheet_typ,
            };
            let rb_here = rb * rppd.temperature_factor(corner.temp) * sheet;
            let solution = core_at(inputs, &core, corner, rb_here)?;
            core.solutions
                .push(((corner.name.clone(), resistors), solution));
        }
    }
    Ok(core)
}

/// Builds the devices of a choice at tt around a sized core.
pub fn build(inputs: &Inputs, core: &Core, choice: &Choice) -> Result<Sized, String> {
    let margins = &inputs.margins;
    let tt = inputs.typical()?;
    let (vdd, vcm, cl) = (tt.vdd, tt.vcm()?.0, tt.cload()?.0);
    let n = inputs.tables.get(Polarity::N, tt)?;
    let p = inputs.tables.get(Polarity::P, tt)?;
    let vgs_bias = core.at(&tt.name, ResistorCorner::Typical)?.gate_voltage;
    let unit = n.finger_width_um();

    // mirror load, diode-connected
    let pair_current = choice.gm1.0 / choice.pair_gm_id;
    let l3 = length(choice.mirror_length_um);
    let mirror_point = diode_at_gm_id(p, l3, 0.0, choice.mirror_gm_id)?;
    let mirror_width =
        (pair_current / mirror_point.id_w * 1e6).max(choice.mirror_area_um2 / l3.um());
    let mirror = Device::fingered(
        "M3",
        "mirror load, each of M3 and M4",
        Polarity::P,
        l3.um(),
        mirror_width,
        unit,
        MIRROR_FINGERS,
        Ampere(pair_current),
    )?;
    let vsg3 = diode_at_id_w(p, l3, 0.0, pair_current / mirror.width_m())?
        .vgs
        .0;

    // input pair, source at the tail node
    let l1 = length(choice.pair_length_um);
    let mut vtail = 0.2;
    let mut pair_point = at_gm_id(n, l1, vdd - vsg3 - vtail, vtail, choice.pair_gm_id)?;
    for _ in 0..6 {
        vtail = vcm - pair_point.vgs.0;
        pair_point = at_gm_id(n, l1, vdd - vsg3 - vtail, vtail, choice.pair_gm_id)?;
    }
    let pair_width = (pair_current / pair_point.id_w * 1e6).max(choice.pair_area_um2 / l1.um());
    let pair = Device::fingered(
        "M1",
        "input pair, each of M1 and M2",
        Polarity::N,
        l1.um(),
        pair_width,
        unit,
        PAIR_FINGERS,
        Ampere(pair_current),
    )?;

    // tail, at the core's gate voltage
    let l5 = length(choice.tail_length_um);
    let tail_point = at_vgs(n, l5, vtail, 0.0, vgs_bias)?;
    let tail = Device::fingered(
        "M5",
        "tail",
        Polarity::N,
        l5.um(),
        2.0 * pair_current / tail_point.id_w * 1e6,
        unit,
        1,
        Ampere(2.0 * pair_current),
    )?;

    // second stage: M6 at M3's VSG, so that the stages balance; M7 at the core's gate voltage
    let stage2_current = choice.stage2_ratio * 2.0 * pair_current;
    let l6 = length(choice.stage2_length_um);
    let stage2_density = at_vgs(p, l6, vdd - vcm, 0.0, vsg3)?.id_w;
    let stage2 = Device::fingered(
        "M6",
        "second stage",
        Polarity::P,
        l6.um(),
        stage2_current / stage2_density * 1e6,
        unit,
        1,
        Ampere(stage2_current),
    )?;
    let stage2_point = at_id_w(p, l6, vdd - vcm, 0.0, stage2_current / stage2.width_m())?;
    let gm6 = Siemens(stage2_point.gm_id.0 * stage2_current);
    let l7 = length(choice.sink_length_um);
    let sink_point = at_vgs(n, l7, vcm, 0.0, vgs_bias)?;
    let sink = Device::fingered(
        "M7",
        "second-stage sink",
        Polarity::N,
        l7.um(),
        stage2_current / sink_point.id_w * 1e6,
        unit,
        1,
        Ampere(stage2_current),
    )?;

    Ok(Sized {
        choice: choice.clone(),
        pair,
        mirror,
        tail,
        stage2,
        sink,
        core_narrow: core.narrow.clone(),
        core_wide: core.wide.clone(),
        core_mirror: core.mirror.clone(),
        core_ratio: core.ratio,
        cc: Farad(choice.cc_over_cl * cl),
        rc: Ohm(choice.rc_gm6 / gm6.0),
        rb: core.rb,
        gm6,
        wiring_n1: Farad(margins.layout.n1_wiring_ff * 1e-15),
        wiring_mirror: Farad(margins.layout.mirror_wiring_ff * 1e-15),
        wiring_cc: Farad(margins.layout.cc_wiring_ff * 1e-15),
        foot_resistance: Ohm(margins.layout.foot_wiring_ohm),
    })
}

/// Rb that gives the core's wide branch its current at tt: VGS of the narrow device less VGS of
/// the wide one (whose source sits at I·Rb) over I.
fn core_resistor(inputs: &Inputs, tt: &Corner, core: &Core, current: f64) -> Result<f64, String> {
    let mut rb = 0.05 / current;
    for _ in 0..30 {
        let branches = core_branches(inputs, tt, core, current, rb)?;
        rb = (branches.narrow_vgs - branches.wide_vgs) / current;
        if rb <= 0.0 {
            return Err(
                "the bias core's wide device needs more VGS than the narrow one: no Rb".to_string(),
            );
        }
    }
    Ok(rb)
}

/// Both branches of the core at a wide-branch current.
struct Branches {
    narrow_current: f64,
    narrow_vgs: f64,
    wide_vgs: f64,
    narrow_point: OperatingPoint,
    wide_point: OperatingPoint,
}

/// The core's branches at a wide-branch current I and a resistance Rb. Mb2 has its source at
/// I·Rb and its drain at VDD less Mb3's VSG. Mb4 copies Mb3's current at the VDS that Mb1's VGS
/// leaves it, which is larger than Mb3's own, so Mb1 carries a little more than I.
fn core_branches(
    inputs: &Inputs,
    corner: &Corner,
    core: &Core,
    current: f64,
    rb: f64,
) -> Result<Branches, String> {
    let n = inputs.tables.get(Polarity::N, corner)?;
    let p = inputs.tables.get(Polarity::P, corner)?;
    let (narrow, wide, mirror) = (&core.narrow, &core.wide, &core.mirror);
    let vsg3 = diode_at_id_w(p, mirror.length, 0.0, current / mirror.width_m())?
        .vgs
        .0;
    let source = current * rb;
    let wide_point = at_id_w(
        n,
        wide.length,
        corner.vdd - vsg3 - source,
        source,
        current / wide.width_m(),
    )?;

    // Mb4 at Mb3's VSG, its drain on Mb1's gate
    let diode_density = at_vgs(p, mirror.length, vsg3, 0.0, vsg3)?.id_w;
    let mut narrow_current = current;
    let mut narrow_point = None;
    for _ in 0..4 {
        let point = diode_at_id_w(n, narrow.length, 0.0, narrow_current / narrow.width_m())?;
        let copy_density = at_vgs(p, mirror.length, corner.vdd - point.vgs.0, 0.0, vsg3)?.id_w;
        narrow_current = current * copy_density / diode_density;
        narrow_point = Some(point);
    }
    let narrow_point = narrow_point.expect("the loop runs");
    Ok(Branches {
        narrow_current,
        narrow_vgs: narrow_point.vgs.0,
        wide_vgs: wide_point.vgs.0,
        narrow_point,
        wide_point,
    })
}

/// The core's operating point at a corner, solved from the tables: VGS(narrow) = VGS(wide) + I·Rb.
fn core_at(inputs: &Inputs, core: &Core, corner: &Corner, rb: f64) -> Result<CoreSolution, String> {
    let balance = |current: f64| -> Result<(f64, Branches), String> {
        let branches = core_branches(inputs, corner, core, current, rb)?;
        Ok((
            branches.narrow_vgs - branches.wide_vgs - current * rb,
            branches,
        ))
    };
    let nominal = core.narrow.current.0;
    let (mut low, mut high) = (nominal / 4.0, nominal * 4.0);
    if balance(low)?.0 <= 0.0 || balance(high)?.0 >= 0.0 {
        return Err(format!(
            "{}: the bias core has no operating point between {low:.2e} A and {high:.2e} A",
            corner.name
        ));
    }
    for _ in 0..50 {
        let middle = (low * high).sqrt();
        if balance(middle)?.0 > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let current = (low * high).sqrt();
    let (_, branches) = balance(current)?;
    Ok(CoreSolution {
        wide_current: current,
        narrow_current: branches.narrow_current,
        gate_voltage: branches.narrow_vgs,
        narrow_point: branches.narrow_point,
        wide_point: branches.wide_point,
    })
}

/// Operating points of a design at one corner, which the second stage's scale leaves alone: M6
/// and M7 keep their current densities when both grow together.
#[derive(Clone, Debug)]
pub struct Points {
    pub corner: Corner,
    pub resistors: ResistorCorner,
    pub resistor_factor: f64,
    pub core: CoreSolution,
    /// Current of the start-up pull-up MS1, which flows while EN is high.
    pub start_up_current: f64,
    pub tail_current: f64,
    /// M7's current; M6 carries it less `output_sink`.
    pub stage2_current: f64,
    /// DC current that the output sinks besides M6's, at the second stage's scale of
    /// `sinking_points`; 0 for a balanced output.
    pub output_sink: f64,
    pub vtail: f64,
    pub vsg3: f64,
    pub vsg6: f64,
    pub pair: OperatingPoint,
    pub mirror: OperatingPoint,
    pub load: OperatingPoint,
    pub output: OperatingPoint,
    pub tail: OperatingPoint,
    pub stage2: OperatingPoint,
    pub sink: OperatingPoint,
    /// The start-up sense MS2, its gate on nbias.
    pub start_up_sense: OperatingPoint,
    /// The power-down switches MP3 on n1 and MP2 on the mirror gate, off.
    pub switch_n1: OperatingPoint,
    pub switch_mirror: OperatingPoint,
    /// Drain current per width of an off foot switch, at the tables' highest VDS.
    pub foot_leakage_density: f64,
    pub rppd: RppdCapacitance,
    /// K of the pair and of the mirror here, in V²·m².
    pub k_pair: f64,
    pub k_mirror: f64,
}

impl Points {
    /// The whole op-amp's current from VDD with the second stage scaled: both core branches, the
    /// start-up pull-up, the tail and the second stage.
    pub fn supply(&self, stage2_scale: f64) -> f64 {
        self.core.supply()
            + self.start_up_current
            + self.tail_current
            + self.stage2_current * stage2_scale
    }
}

/// Current of the start-up pull-up MS1, its gate at VSS and its drain near VSS while the core
/// runs. It is far longer than the tables' longest device, so it is read there at VGS = VDD and
/// scaled by the lengths, as a long channel is; the kit's device, 0.5 um wide, draws about 15 %
/// more than this.
fn start_up_current(p: &Table, corner: &Corner) -> Result<f64, String> {
    let longest = *p.lengths().last().ok_or("the PMOS table has no lengths")?;
    let pull_up = START_PULL_UP;
    let length_um = pull_up.length_nm as f64 / 1e3;
    let density = at_vgs(p, longest, corner.vdd, 0.0, corner.vdd)?.id_w;
    Ok(density * pull_up.width_nm as f64 * 1e-9 * longest.um() / length_um)
}

/// M6 at its current, and what its VSG sets on n1: M4 and M2 with their drains there and the
/// power-down switch MP3, off.
struct SecondStage {
    vsg6: f64,
    stage2: OperatingPoint,
    load: OperatingPoint,
    output: OperatingPoint,
    switch_n1: OperatingPoint,
}

/// The second stage with M6 carrying `stage2_current` spread over its width times `scale`, and
/// the output at VCM.
fn second_stage(
    inputs: &Inputs,
    sized: &Sized,
    corner: &Corner,
    vtail: f64,
    branch: f64,
    stage2_current: f64,
    scale: f64,
) -> Result<SecondStage, String> {
    let (vdd, vcm) = (corner.vdd, corner.vcm()?.0);
    let n = inputs.tables.get(Polarity::N, corner)?;
    let p = inputs.tables.get(Polarity::P, corner)?;
    let (pair, mirror, stage2) = (&sized.pair, &sized.mirror, &sized.stage2);
    let stage2_point = at_id_w(
        p,
        stage2.length,
        vdd - vcm,
        0.0,
        stage2_current / (stage2.width_m() * scale),
    )?;
    let vsg6 = stage2_point.vgs.0;
    let vn1 = vdd - vsg6;
    let load = at_id_w(p, mirror.length, vsg6, 0.0, branch / mirror.width_m())?;
    let output = at_id_w(
        n,
        pair.length,
        vn1 - vtail,
        vtail.max(0.0),
        branch / pair.width_m(),
    )?;
    let switch_n1 = at_vgs(p, ChannelLength::from_nm(SWITCH.length_nm), vsg6, 0.0, 0.0)?;
    Ok(SecondStage {
        vsg6,
        stage2: stage2_point,
        load,
        output,
        switch_n1,
    })
}

/// The operating points of a design with the second stage scaled and the output sinking
/// `current` besides M6's into the load `cload`: M7 keeps its current, M6 carries M7's less
/// `current`, and M6's gate, n1 and the devices on n1 move with it. The figures of the result are
/// taken at the same `scale`. The replica buffer sinks the whole UP current so while DN alone is
/// on, when DUM carries the UP cascode's drain.
pub fn sinking_points(
    inputs: &Inputs,
    sized: &Sized,
    points: &Points,
    scale: f64,
    current: f64,
    cload: f64,
) -> Result<Points, String> {
    let stage2_current = points.stage2_current * scale - current;
    if !(stage2_current > 0.0) {
        return Err(format!(
            "at {} M7 carries {:.2} uA, which leaves M6 nothing while the output sinks {:.2} uA",
            points.corner.name,
            points.stage2_current * scale * 1e6,
            current * 1e6
        ));
    }
    let second = second_stage(
        inputs,
        sized,
        &points.corner,
        points.vtail,
        points.tail_current / 2.0,
        stage2_current,
        scale,
    )?;
    let mut corner = points.corner.clone();
    corner.params.insert("cload".to_string(), cload);
    Ok(Points {
        corner,
        output_sink: current,
        vsg6: second.vsg6,
        stage2: second.stage2,
        load: second.load,
        output: second.output,
        switch_n1: second.switch_n1,
        ..points.clone()
    })
}

/// The replica buffer's operating points while its output sinks the UP current that cp_core gives
/// at the corner, into DUM's load while DN alone is on (`sinking_points`); None for the op-amp.
pub fn replica_sinking_points(
    inputs: &Inputs,
    sized: &Sized,
    points: &Points,
    scale: f64,
) -> Result<Option<Points>, String> {
    let Some(replica) = &inputs.replica else {
        return Ok(None);
    };
    let current = replica.load.sink_current(&points.corner.name)?;
    let cload = replica.load.sinking()?.1;
    sinking_points(inputs, sized, points, scale, current, cload).map(Some)
}

/// Operating points of a design at one corner.
pub fn points_at(
    inputs: &Inputs,
    core: &Core,
    sized: &Sized,
    corner: &Corner,
    resistors: ResistorCorner,
) -> Result<Points, String> {
    let rppd = &inputs.cards.rppd;
    let (vdd, vcm) = (corner.vdd, corner.vcm()?.0);
    let n = inputs.tables.get(Polarity::N, corner)?;
    let p = inputs.tables.get(Polarity::P, corner)?;
    let sheet = match resistors {
        ResistorCorner::Typical => 1.0,
        ResistorCorner::Low => rppd.sheet_bcs / rppd.sheet_typ,
    };
    let resistor_factor = rppd.temperature_factor(corner.temp) * sheet;
    let core_solution = core.at(&corner.name, resistors)?;
    let vgs_bias = core_solution.gate_voltage;

    // The foot's wiring raises the sources of M5 and M7 by its drop at their joint current, which
    // the core's own foot switches do not share, so both see less VGS than the core's.
    let (pair, mirror, tail) = (&sized.pair, &sized.mirror, &sized.tail);
    let sink = &sized.sink;
    let mut drop = 0.0;
    let mut vtail = 0.2;
    let mut tail_current = 0.0;
    let mut stage2_current = 0.0;
    let mut pair_point = None;
    let mut sink_point = None;
    let mut vsg3 = 0.5;
    for _ in 0..4 {
        // first stage, with the tail node found by iteration
        for _ in 0..5 {
            let tail_density = at_vgs(n, tail.length, vtail - drop, 0.0, vgs_bias - drop)?.id_w;
            tail_current = tail.width_m() * tail_density;
            let branch = tail_current / 2.0;
            vsg3 = diode_at_id_w(p, mirror.length, 0.0, branch / mirror.width_m())?
                .vgs
                .0;
            let point = at_id_w(
                n,
                pair.length,
                vdd - vsg3 - vtail,
                vtail.max(0.0),
                branch / pair.width_m(),
            )?;
            vtail = vcm - point.vgs.0;
            pair_point = Some(point);
        }
        let point = at_vgs(n, sink.length, vcm - drop, 0.0, vgs_bias - drop)?;
        stage2_current = sink.width_m() * point.id_w;
        sink_point = Some(point);
        drop = sized.foot_resistance.0 * (tail_current + stage2_current);
    }
    let pair_point = pair_point.expect("the loop runs");
    let sink_point = sink_point.expect("the loop runs");
    let branch = tail_current / 2.0;
    let mirror_point = diode_at_id_w(p, mirror.length, 0.0, branch / mirror.width_m())?;
    let tail_point = at_vgs(n, tail.length, vtail - drop, 0.0, vgs_bias - drop)?;
    let flicker = &inputs.flicker;
    let k_pair = flicker.coefficient(Polarity::N, &corner.name, pair.length, pair_point.gm_id.0)?;
    let k_mirror = flicker.coefficient(
        Polarity::P,
        &corner.name,
        mirror.length,
        mirror_point.gm_id.0,
    )?;

    let second = second_stage(inputs, sized, corner, vtail, branch, stage2_current, 1.0)?;

    // MS2 pulls the start-up node to VSS, below the tables' VDS, and is read at their edge
    let start_up_sense = at_vgs(
        n,
        ChannelLength::from_nm(START_SENSE.length_nm),
        VDS_SWEPT[0],
        0.0,
        vgs_bias,
    )?;

    // power-down switches, off with their gates on EN
    let switch_length = ChannelLength::from_nm(SWITCH.length_nm);
    let switch_mirror = at_vgs(p, switch_length, vsg3, 0.0, 0.0)?;
    let foot_length = ChannelLength::from_nm(FOOT_SWITCH.length_nm);
    let foot_leakage_density = at_vgs(n, foot_length, VDS_SWEPT[1], 0.0, 0.0)?.id_w;

    Ok(Points {
        corner: corner.clone(),
        resistors,
        resistor_factor,
        core: core_solution,
        start_up_current: start_up_current(p, corner)?,
        tail_current,
        stage2_current,
        output_sink: 0.0,
        vtail,
        vsg3,
        vsg6: second.vsg6,
        pair: pair_point,
        mirror: mirror_point,
        load: second.load,
        output: second.output,
        tail: tail_point,
        stage2: second.stage2,
        sink: sink_point,
        start_up_sense,
        switch_n1: second.switch_n1,
        switch_mirror,
        foot_leakage_density,
        rppd: inputs.rppd,
        k_pair,
        k_mirror,
    })
}

/// The small-signal model of a design at one corner, the second stage scaled and Rc given at tt.
fn figures_model(sized: &Sized, points: &Points, scale: f64, rc: Ohm) -> Result<TwoStage, String> {
    let cl = points.corner.cload()?.0;
    let (pair, mirror) = (&sized.pair, &sized.mirror);
    let stage2_width = sized.stage2.width_m() * scale;
    let sink_width = sized.sink.width_m() * scale;
    let sink_current = points.stage2_current * scale;
    let stage2_current = sink_current - points.output_sink;
    let branch = points.tail_current / 2.0;
    let (pair_point, mirror_point, load_point, out_point) =
        (&points.pair, &points.mirror, &points.load, &points.output);
    let (stage2_point, sink_point) = (&points.stage2, &points.sink);
    let gm1 = pair_point.gm_id.0 * branch;
    let gds1 = pair_point.gds_id.0 * branch;
    let gds2 = out_point.gds_id.0 * branch;
    let gds4 = load_point.gds_id.0 * branch;
    let gm3 = mirror_point.gm_id.0 * branch;
    let gm6 = stage2_point.gm_id.0 * stage2_current;
    let gds6 = stage2_point.gds_id.0 * stage2_current;
    let gds7 = sink_point.gds_id.0 * sink_current;
    let width3 = mirror.width_m();

    // the mirror node: the diode M3, whose drain is its gate, M4's gate and M1's drain
    let overlap3 = OVERLAP_CAP_PER_WIDTH * width3;
    let diode3 = (mirror_point.cgg_w + mirror_point.cdd_w - mirror_point.cdg_w) * width3 - overlap3;
    let gate4 = load_point.cgg_w * width3;
    let switch_width = SWITCH.width_nm as f64 * 1e-9;
    let switch_mirror = points.switch_mirror.cdd_w * switch_width;
    let cm =
        diode3 + gate4 + pair_point.cdd_w * pair.width_m() + switch_mirror + sized.wiring_mirror.0;

    // n1: M6's gate, the drains of M2, M4 and MP3
    let cgd6 = OVERLAP_CAP_PER_WIDTH * stage2_width;
    let cdg6 = stage2_point.cdg_w * stage2_width;
    // M6's Cgg and Cdd both hold its gate-drain overlap, which the model places from n1 to VOUT
    let gate6 = stage2_point.cgg_w * stage2_width - cgd6;
    let drain6 = stage2_point.cdd_w * stage2_width - cgd6;
    let drain4 = load_point.cdd_w * width3;
    let cdg4 = load_point.cdg_w * width3;
    let switch_n1 = points.switch_n1.cdd_w * switch_width;
    let c1 = gate6 + out_point.cdd_w * pair.width_m() + drain4 + switch_n1 + sized.wiring_n1.0;

    // VOUT
    let c2 = cl
        + drain6
        + sink_point.cdd_w * sink_width
        + INPUT_SHARE * pair_point.cgg_w * pair.width_m();

    // PMOS sources and wells on VDD: a supply signal drives each node through the charges of its
    // PMOS devices that answer to their gate and drain, with the transcapacitances' sign
    let switch_vdd = |point: &OperatingPoint| (point.cdd_w - point.cdg_w) * switch_width;
    let model = TwoStage {
        gm1: Siemens(gm1),
        cdg1: Farad(pair_point.cdg_w * pair.width_m()),
        gds1: Siemens(gds1),
        gds2: Siemens(gds2),
        gds4: Siemens(gds4),
        gm3: Siemens(gm3),
        cdg4: Farad(cdg4),
        cgd4: Farad(overlap3),
        cm: Farad(cm),
        c1: Farad(c1),
        gm6: Siemens(gm6),
        gds6: Siemens(gds6),
        gds7: Siemens(gds7),
        c2: Farad(c2),
        cc: sized.cc + sized.wiring_cc,
        rc: Ohm(rc.0 * points.resistor_factor),
        crc: points.rppd.end_capacitance(rc)?,
        cgd6: Farad(cgd6),
        cdg6: Farad(cdg6),
        cm_vdd: Farad(diode3 + gate4 - overlap3 + switch_vdd(&points.switch_mirror)),
        c1_vdd: Farad(gate6 + drain4 - cdg4 + switch_vdd(&points.switch_n1)),
        c2_vdd: Farad(drain6 + cgd6 - cdg6),
    };
    Ok(model)
}

/// Figures of a design from its operating points, with the second stage (M6, M7 and with them
/// the current of M6 and 1/Rc) scaled by `scale`.
pub fn figures(sized: &Sized, points: &Points, scale: f64) -> Result<CornerFigures, String> {
    let corner = &points.corner;
    let (vdd, vcm) = (corner.vdd, corner.vcm()?.0);
    let stage2_current = points.stage2_current * scale;
    let (pair_point, mirror_point) = (&points.pair, &points.mirror);
    let (stage2_point, sink_point, tail_point) = (&points.stage2, &points.sink, &points.tail);

    let rc = sized.rc / scale;
    let model = figures_model(sized, points, scale, rc)?;
    let (gm1, gm6) = (model.gm1.0, model.gm6.0);
    let (a1, a2) = stage_gains(&model);
    let (ugf, pm) = model.ugf_and_phase_margin()?;
    let (ugf, pm) = (ugf.0, pm.0);

    // planted faults
    let fault_rc = Ohm(FAULT_RC_GM6 / (sized.gm6.0 * scale));
    let rc_rhp_zero = TwoStage {
        rc: Ohm(fault_rc.0 * points.resistor_factor),
        crc: points.rppd.end_capacitance(fault_rc)?,
        ..model
    };
    let stage2_width_halved = figures_model(sized, points, scale * FAULT_STAGE2_SCALE, rc)?;

    // wake: the gates on nbias, each at its own operating point
    let nbias = tail_point.cgg_w * sized.tail.width_m()
        + sink_point.cgg_w * sized.sink.width_m() * scale
        + points.core.narrow_point.cgg_w * sized.core_narrow.width_m()
        + points.core.wide_point.cgg_w * sized.core_wide.width_m()
        + points.start_up_sense.cgg_w * START_SENSE.width_nm as f64 * 1e-9;
    let wake = WakeEstimate {
        gate_capacitance: Farad(nbias),
        gate_voltage: points.core.gate_voltage,
        charging_current: Ampere(points.core.narrow_current),
        core_gm: Siemens(points.core.narrow_point.gm_id.0 * points.core.narrow_current),
        slew_current: Ampere(points.tail_current),
        cc: sized.cc,
        swing: vcm,
        ugf_mhz: ugf / 1e6,
    };
    let noise = NoiseEstimate {
        gm1: model.gm1,
        gm3: model.gm3,
        kelvin: corner.temp + ZERO_CELSIUS,
        k_pair: points.k_pair,
        k_mirror: points.k_mirror,
        area_pair: sized.pair.area_um2() * 1e-12,
        area_mirror: sized.mirror.area_um2() * 1e-12,
    };

    // headroom
    let vdsat = |gm_id: f64| crate::headroom::vdsat_from_gm_id(PerVolt(gm_id), corner.temp);
    let input_range = crate::headroom::input_range(
        Volt(vdd),
        PairLevels {
            vth1: pair_point.vth,
            veff1: Volt(pair_point.vgs.0 - pair_point.vth.0),
            vdsat1: vdsat(pair_point.gm_id.0),
            vdsat5: vdsat(tail_point.gm_id.0),
            vsg3: Volt(points.vsg3),
        },
    );
    let output_range = crate::headroom::output_range(
        Volt(vdd),
        vdsat(stage2_point.gm_id.0),
        vdsat(sink_point.gm_id.0),
    );

    Ok(CornerFigures {
        corner: corner.name.clone(),
        resistors: points.resistors,
        vcm,
        core: points.core,
        start_up_current: Ampere(points.start_up_current),
        tail_current: Ampere(points.tail_current),
        stage2_current: Ampere(stage2_current),
        idd: Ampere(points.supply(scale)),
        ipd: Ampere(points.foot_leakage_density * foot_width(sized)),
        gm1: Siemens(gm1),
        gm6: Siemens(gm6),
        a1,
        a2,
        gain_db: db(a1 * a2),
        ugf_mhz: ugf / 1e6,
        pm_deg: pm,
        sinking: None,
        rc_rhp_zero: LoopFigures::of(&rc_rhp_zero)?,
        stage2_width_halved: LoopFigures::of(&stage2_width_halved)?,
        psrr_1mhz_db: model.psrr_follower_db(crate::units::Hertz(PSRR_FREQUENCY)),
        wake,
        noise,
        offset_systematic: (points.vsg6 - points.vsg3) / a1,
        vtail: points.vtail,
        input_range,
        output_range,
        gm_id: vec![
            ("M1", pair_point.gm_id.0),
            ("M3", mirror_point.gm_id.0),
            ("M5", tail_point.gm_id.0),
            ("M6", stage2_point.gm_id.0),
            ("M7", sink_point.gm_id.0),
        ],
        model,
    })
}

/// Width of every foot switch on EN together: MF under M5 and M7, MFB and MFR.
fn foot_width(sized: &Sized) -> f64 {
    let to_ua = |device: &Device| device.current.0 * 1e6;
    let fingers = foot_switch_fingers(
        to_ua(&sized.tail),
        to_ua(&sized.sink),
        to_ua(&sized.core_narrow),
    );
    (fingers + 2) as f64 * FOOT_SWITCH.width_nm as f64 * 1e-9
}

/// The phase margin alone at a scale of the second stage, for the search.
pub fn phase_margin_at(sized: &Sized, points: &Points, scale: f64) -> Result<f64, String> {
    Ok(figures_model(sized, points, scale, sized.rc / scale)?
        .phase_margin()?
        .0)
}

/// Figures of a design at one corner.
pub fn at_corner(
    inputs: &Inputs,
    core: &Core,
    sized: &Sized,
    corner: &Corner,
    resistors: ResistorCorner,
) -> Result<CornerFigures, String> {
    figures(
        sized,
        &points_at(inputs, core, sized, corner, resistors)?,
        1.0,
    )
}

/// The random offset at tt from the kit's mismatch cards.
pub fn offset_at_tt(inputs: &Inputs, sized: &Sized, tt: &CornerFigures) -> OffsetParts {
    let gm_id1 = tt.gm1.0 / (tt.tail_current.0 / 2.0);
    offset_parts(
        &inputs.cards,
        sized.pair.area_um2(),
        sized.mirror.area_um2(),
        gm_id1,
        tt.model.gm3.0 / tt.gm1.0,
    )
}

/// The offset's parts for a pair and a mirror of the given gate areas: VT mismatch of the pair,
/// VT mismatch of the mirror scaled by gm3/gm1, and current-factor mismatch of each over gm1/ID1.
pub fn offset_parts(
    cards: &crate::kit::Cards,
    pair_area_um2: f64,
    mirror_area_um2: f64,
    gm_id1: f64,
    gm3_over_gm1: f64,
) -> OffsetParts {
    OffsetParts {
        pair_vt: cards.nmos.delta_vt(pair_area_um2),
        mirror_vt: gm3_over_gm1 * cards.pmos.delta_vt(mirror_area_um2),
        pair_beta: cards.nmos.delta_beta(pair_area_um2) / gm_id1,
        mirror_beta: cards.pmos.delta_beta(mirror_area_um2) / gm_id1,
    }
}

/// Operating points of a design at every corner, and at the hot slow corner with the rppd at its
/// low-resistance corner as well.
pub fn all_points(
    inputs: &Inputs,
    core: &Core,
    sized: &Sized,
) -> Result<(Vec<Points>, Option<Points>), String> {
    let mut corners = Vec::new();
    for corner in &inputs.limits.corners {
        corners.push(points_at(
            inputs,
            core,
            sized,
            corner,
            ResistorCorner::Typical,
        )?);
    }
    let hot_slow = inputs
        .limits
        .corners
        .iter()
        .filter(|c| c.process == "ss")
        .max_by(|a, b| a.temp.total_cmp(&b.temp));
    let low = match hot_slow {
        Some(corner) => Some(points_at(inputs, core, sized, corner, ResistorCorner::Low)?),
        None => None,
    };
    Ok((corners, low))
}

/// A design's figures at every corner from its operating points, the second stage scaled.
pub fn evaluate_points(
    inputs: &Inputs,
    sized: &Sized,
    points: &(Vec<Points>, Option<Points>),
    scale: f64,
) -> Result<Evaluation, String> {
    let mut corners = points
        .0
        .iter()
        .map(|p| figures(sized, p, scale))
        .collect::<Result<Vec<_>, String>>()?;
    for (figures, p) in corners.iter_mut().zip(&points.0) {
        if let Some(sinking) = replica_sinking_points(inputs, sized, p, scale)? {
            figures.sinking = Some(SinkingFigures::of(sized, &sinking, scale)?);
        }
    }
    let idd_low_resistance = match &points.1 {
        Some(p) => Some(figures(sized, p, scale)?),
        None => None,
    };
    let tt_name = &inputs.typical()?.name;
    let tt = corners
        .iter()
        .find(|c| &c.corner == tt_name)
        .ok_or("the typical corner was not evaluated")?;
    let offset_parts = offset_at_tt(inputs, sized, tt);
    Ok(Evaluation {
        offset_sigma: offset_parts.total(),
        offset_parts,
        corners,
        idd_low_resistance,
    })
}

/// Evaluates a design at every corner of the specification.
pub fn evaluate(inputs: &Inputs, core: &Core, sized: &Sized) -> Result<Evaluation, String> {
    evaluate_points(inputs, sized, &all_points(inputs, core, sized)?, 1.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_wake_terms_are_charge_slew_and_settling() {
        // 2.5 pF to 0.3 V at 5 uA is 150 ns, 0.5 pF through 0.6 V at 7.5 uA is 40 ns, and
        // ln(100)/(2 pi 30 MHz) is 24.4 ns; 2.5 pF over 100 uS is 25 ns
        let wake = WakeEstimate {
            gate_capacitance: Farad(2.5e-12),
            gate_voltage: 0.3,
            charging_current: Ampere(5e-6),
            core_gm: Siemens(100e-6),
            slew_current: Ampere(7.5e-6),
            cc: Farad(0.5e-12),
            swing: 0.6,
            ugf_mhz: 30.0,
        };
        assert!((wake.charge_s() * 1e9 - 150.0).abs() < 1e-9);
        assert!((wake.slew_s() * 1e9 - 40.0).abs() < 1e-9);
        assert!((wake.settle_s() * 1e9 - 24.43).abs() < 0.01);
        assert!((wake.total_s() * 1e9 - 214.43).abs() < 0.01);
        assert!((wake.core_time_constant_s() * 1e9 - 25.0).abs() < 1e-9);
    }

    #[test]
    fn the_thermal_noise_matches_a_hand_calculation() {
        // 2 4kT (2/3)/100 uS at 300 K is (14.86 nV)^2, and a mirror of gm3 = gm1 doubles it
        let pair = NoiseEstimate {
            gm1: Siemens(100e-6),
            gm3: Siemens(0.0),
            kelvin: 300.0,
            k_pair: 0.0,
            k_mirror: 0.0,
            area_pair: 40e-12,
            area_mirror: 5e-12,
        };
        assert!((pair.white_density() * 1e9 - 14.86).abs() < 0.01);
        assert_eq!(pair.density(NOISE_FREQUENCY), pair.white_density());
        let both = NoiseEstimate {
            gm3: Siemens(100e-6),
            ..pair
        };
        assert!((both.white_density() / pair.white_density() - 2f64.sqrt()).abs() < 1e-12);
    }

    #[test]
    fn the_offset_matches_a_hand_calculation() {
        let cards = crate::kit::sample_cards();
        // pair 60 um2: sqrt(2)*3.9/sqrt(60) = 0.712 mV; mirror 5 um2 at gm3/gm1 0.9:
        // 0.9*sqrt(2)*2.2/sqrt(5) = 1.252 mV; current factors over gm/ID 20: 0.046 and 0.104 mV
        let parts = offset_parts(&cards, 60.0, 5.0, 20.0, 0.9);
        assert!((parts.pair_vt * 1e3 - 0.712).abs() < 0.002);
        assert!((parts.mirror_vt * 1e3 - 1.252).abs() < 0.002);
        assert!((parts.pair_beta * 1e3 - 0.0456).abs() < 0.0005);
        assert!((parts.mirror_beta * 1e3 - 0.1044).abs() < 0.0005);
        assert!((parts.total() * 1e3 - 1.445).abs() < 0.005);
    }

    #[test]
    fn least_areas_that_round_to_the_same_fingers_are_one() {
        // 40 and 80 um2 at 2 um are 20 and 40 um, at 3 um both come to one group of eight
        let pair = |area: f64, length: f64| least_fingers(area, length, 2.5, PAIR_FINGERS).unwrap();
        assert_eq!(pair(40.0, 2.0), 8);
        assert_eq!(pair(80.0, 2.0), 16);
        assert_eq!(pair(40.0, 3.0), pair(80.0, 3.0));
        let mirror =
            |area: f64, length: f64| least_fingers(area, length, 2.5, MIRROR_FINGERS).unwrap();
        assert_eq!(mirror(5.0, 0.5), 4);
        assert_eq!(mirror(10.0, 0.5), 8);
        assert_eq!(mirror(5.0, 1.0), mirror(10.0, 1.0));
        assert!(least_fingers(f64::NAN, 2.0, 2.5, PAIR_FINGERS).is_err());
    }

    #[test]
    fn a_larger_area_gives_less_offset_and_a_larger_gm_ratio_more() {
        let cards = crate::kit::sample_cards();
        let small = offset_parts(&cards, 40.0, 5.0, 20.0, 0.9).total();
        let large = offset_parts(&cards, 80.0, 5.0, 20.0, 0.9).total();
        assert!(large < small);
        let strong = offset_parts(&cards, 40.0, 5.0, 20.0, 0.5).total();
        assert!(strong < small);
    }
}
