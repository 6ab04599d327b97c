//! The charge pump's replica buffer, cp_opamp: the op-amp sized from the charge pump's
//! specification as a follower on the dummy node DUM.
//!
//! The buffer rows of signoff/chargepump.limits.toml stand in for the op-amp's rows at the rows'
//! own VCTRL, and the load is the dummy node's: our cap_cmim, the four switches' drain
//! capacitance and the wiring. Two budgets are the buffer's own: M7 must sink the whole pump
//! current with a share to spare at every corner, and across VCTRL's range the follower must keep
//! DUM close to VCTRL. At the low end the tail leaves the gm/ID tables, so that budget is judged
//! from ngspice runs of the sized follower at each corner and both ends (`range`).

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::spec::{Corner, Limits, Row};

use super::margins::Pump;
use super::search::{bound, lower_bound as lower};
use super::{worst, Budget};

/// The replica's top cell.
pub const CELL: &str = "cp_opamp";

/// Each buffer row of the charge pump's specification and the op-amp row it stands for, with the
/// bounds it must give: (min, max).
pub const ROWS: [(&str, &str, bool, bool); 6] = [
    ("buffer_dc_gain", "dc_gain", true, false),
    ("buffer_unity_gain_frequency", "unity_gain_frequency", true, false),
    ("buffer_phase_margin", "phase_margin", true, false),
    ("buffer_supply_current", "supply_current", false, true),
    ("buffer_wake_time", "wake_time", false, true),
    ("buffer_input_offset", "input_offset", true, true),
];

/// VCTRL's range and the point at which the buffer rows hold, in V.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Vctrl {
    pub low: f64,
    pub rows: f64,
    pub high: f64,
}

impl Vctrl {
    /// The ends first, then the rows' point.
    pub fn points(&self) -> [f64; 3] {
        [self.low, self.high, self.rows]
    }
}

/// DUM's load from cp_core and cp_dum_cap at one corner in each state of the pump, from ngspice
/// (benches/cpload.sp), in F.
#[derive(Clone, Debug, PartialEq)]
pub struct DumPoint {
    pub corner: String,
    /// UP and DN low: both cascodes on DUM.
    pub low: f64,
    /// UP alone high.
    pub up: f64,
    /// DN alone high: the UP cascode on DUM, while the buffer sinks the UP current.
    pub dn: f64,
    /// Both high: no cascode on DUM.
    pub both: f64,
    /// The current that DUM takes with DN alone high, the UP current that the buffer sinks, in A.
    pub sink: f64,
}

impl DumPoint {
    /// The heavier load of the two states in which the pump's currents cancel on DUM.
    pub fn balanced(&self) -> f64 {
        self.low.max(self.both)
    }
}

/// The load of DUM: the measured load of the pump's core and our cap_cmim at each corner, and the
/// wiring that extraction adds. The sizing takes the heaviest corner's load at every corner.
#[derive(Clone, Debug, PartialEq)]
pub struct DumLoad {
    /// The cap_cmim on DUM, which the sized description gives cp_dum_cap.
    pub cap: f64,
    pub wiring: f64,
    /// Empty until `measure_load` has run.
    pub measured: Vec<DumPoint>,
}

impl DumLoad {
    fn heaviest(&self, of: impl Fn(&DumPoint) -> f64) -> Result<(String, f64), String> {
        let values: Vec<(String, f64)> =
            self.measured.iter().map(|p| (p.corner.clone(), of(p))).collect();
        worst(&values, true)
            .map(|(corner, load)| (corner.clone(), load + self.wiring))
            .ok_or_else(|| "the load of DUM has not been measured at any corner".to_string())
    }

    /// The heaviest corner's load with the pump balanced, wiring included: the sizing's CL.
    pub fn balanced(&self) -> Result<(String, f64), String> {
        self.heaviest(DumPoint::balanced)
    }

    /// The heaviest corner's load while the buffer sinks the UP current, wiring included.
    pub fn sinking(&self) -> Result<(String, f64), String> {
        self.heaviest(|p| p.dn)
    }

    pub fn total(&self) -> Result<f64, String> {
        Ok(self.balanced()?.1)
    }

    /// The UP current that the buffer sinks at a corner while DN alone is on, in A.
    pub fn sink_current(&self, corner: &str) -> Result<f64, String> {
        self.measured
            .iter()
            .find(|p| p.corner == corner)
            .map(|p| p.sink)
            .ok_or_else(|| format!("the current that DUM takes has not been measured at {corner}"))
    }
}

/// Everything the replica adds to the op-amp's sizing.
#[derive(Clone, Debug, PartialEq)]
pub struct Replica {
    pub pump: Pump,
    pub vctrl: Vctrl,
    pub load: DumLoad,
}

impl Replica {
    /// Least M7 current at every corner, in A.
    pub fn sink_floor(&self) -> f64 {
        self.pump.sink_over_pump * self.pump.current_ua * 1e-6
    }

    /// The least M7 current that the search holds from the tables at the rows' VCTRL, in A: the
    /// floor with our margin, which covers M7 at the ends of VCTRL.
    pub fn sink_aim(&self) -> f64 {
        self.sink_floor() * (1.0 + self.pump.sink_margin)
    }
}

fn row<'a>(limits: &'a Limits, name: &str, origin: &str) -> Result<&'a Row, String> {
    limits.row(name).map_err(|_| {
        format!("{origin}: the charge pump's specification has no row {name}, which the replica buffer's sizing reads")
    })
}

/// VCTRL of the buffer rows, which must all name the same one value, and the range that the
/// charge pump's rows span.
fn vctrl(limits: &Limits, origin: &str) -> Result<Vctrl, String> {
    let mut rows_point = None;
    for (name, _, _, _) in ROWS {
        let values = row(limits, name, origin)?
            .at_values("vctrl")
            .map_err(|e| format!("{origin}: {e}"))?;
        let [value] = values[..] else {
            return Err(format!(
                "{origin}: row {name} must hold at one VCTRL, not at {values:?}"
            ));
        };
        match rows_point {
            None => rows_point = Some(value),
            Some(point) if point == value => {}
            Some(point) => {
                return Err(format!(
                    "{origin}: row {name} holds at VCTRL {value} V and another buffer row at {point} V"
                ))
            }
        }
    }
    let rows = rows_point.ok_or_else(|| format!("{origin}: no buffer row"))?;
    let mut all = Vec::new();
    for spec in limits.rows.iter().filter(|r| r.cell.as_deref() == Some(CELL)) {
        all.extend(spec.at_values("vctrl").map_err(|e| format!("{origin}: {e}"))?);
    }
    let low = all.iter().copied().fold(f64::INFINITY, f64::min);
    let high = all.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    if !(low > 0.0 && low < rows && rows < high) {
        return Err(format!(
            "{origin}: the rows of {CELL} span VCTRL {low} V to {high} V, which must hold the buffer rows' {rows} V inside it"
        ));
    }
    Ok(Vctrl { low, rows, high })
}

/// The op-amp's specification that the replica is sized to: the buffer rows under the op-amp's
/// names, at every corner of the charge pump with vcm the rows' VCTRL. The load cload comes with
/// `measure_load`.
pub fn derive(limits: &Limits, origin: &str, pump: &Pump) -> Result<(Limits, Replica), String> {
    let mut rows = Vec::new();
    for (name, standing, needs_min, needs_max) in ROWS {
        let spec = row(limits, name, origin)?;
        if spec.cell.as_deref() != Some(CELL) {
            return Err(format!("{origin}: row {name} does not judge {CELL}"));
        }
        for (needed, bound, word) in [(needs_min, spec.min, "min"), (needs_max, spec.max, "max")] {
            match bound {
                Some(value) if value.is_finite() => {}
                _ if !needed => {}
                _ => return Err(format!("{origin}: row {name} has no {word}, which the replica buffer's sizing reads")),
            }
        }
        rows.push(Row {
            name: standing.to_string(),
            ..spec.clone()
        });
    }
    let vctrl = vctrl(limits, origin)?;
    let load = DumLoad {
        cap: pump.dum_cap_pf * 1e-12,
        wiring: pump.dum_wiring_ff * 1e-15,
        measured: Vec::new(),
    };
    let corners = limits
        .corners
        .iter()
        .map(|corner| {
            let mut corner = corner.clone();
            corner.params.insert("vcm".to_string(), vctrl.rows);
            corner
        })
        .collect();
    let derived = Limits {
        kind: limits.kind.clone(),
        kit: limits.kit.clone(),
        corners,
        rows,
    };
    Ok((
        derived,
        Replica {
            pump: pump.clone(),
            vctrl,
            load,
        },
    ))
}

/// DUM's loads and the current sunk from the figures of one run of the load deck: each a positive
/// number of femtofarads or microamperes.
pub fn load_point(figures: &BTreeMap<String, f64>, corner: &str) -> Result<DumPoint, String> {
    let get = |name: &str, scale: f64| match figures.get(name) {
        Some(&value) if value > 0.0 => Ok(value * scale),
        Some(value) => Err(format!("{corner}: {name} is {value}, which must be positive")),
        None => Err(format!("{corner}: the load run printed no {name}")),
    };
    Ok(DumPoint {
        corner: corner.to_string(),
        low: get("load_low_ff", 1e-15)?,
        up: get("load_up_ff", 1e-15)?,
        dn: get("load_dn_ff", 1e-15)?,
        both: get("load_both_ff", 1e-15)?,
        sink: get("sink_ua", 1e-6)?,
    })
}

/// Measures DUM's load at every corner with the deck and netlists of the margins' [pump], run as
/// our benches are run outside sign-off (`crate::bench::run`) at the rows' VCTRL, each in its own
/// folder under `work`, and gives every corner the heaviest balanced load as cload.
pub fn measure_load(
    inputs: &mut super::Inputs,
    root: &Path,
    pdk_root: &Path,
    work: &Path,
    workers: usize,
) -> Result<(), String> {
    let kit = inputs.limits.kit.clone();
    let corners = inputs.limits.corners.clone();
    let replica = inputs
        .replica
        .as_mut()
        .ok_or("DUM's load is the replica buffer's")?;
    let read = |name: &str| {
        let path = root.join(name);
        std::fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))
    };
    let bench = root.join(&replica.pump.load_bench);
    let mut cells = String::new();
    for name in &replica.pump.load_cells {
        cells.push_str(&read(name)?);
        cells.push('\n');
    }
    let vctrl = replica.vctrl.rows;
    let measured = crate::workers::in_order(&corners, workers, |corner| {
        let mut corner = corner.clone();
        corner.params.insert("vctrl".to_string(), vctrl);
        let folder = work.join(&corner.name);
        let figures = crate::bench::run(&bench, &corner, &cells, &folder, pdk_root, &kit, &[])?;
        load_point(&figures, &corner.name)
    })
    .into_iter()
    .collect::<Result<Vec<_>, String>>()?;
    replica.load.measured = measured;
    let cload = replica.load.total()?;
    for corner in &mut inputs.limits.corners {
        corner.params.insert("cload".to_string(), cload);
    }
    Ok(())
}

/// The sized follower at one corner and VCTRL, from ngspice.
#[derive(Clone, Debug, PartialEq)]
pub struct RangePoint {
    pub corner: String,
    pub vctrl: f64,
    pub tail_ua: f64,
    /// VDS of the tail M5, in mV.
    pub tail_vds_mv: f64,
    pub gm1_us: f64,
    pub sink_ua: f64,
    pub idd_ua: f64,
    /// DUM − VCTRL with the pump balanced, with the buffer sinking the UP current and with it
    /// sourcing the DN current, in mV.
    pub balanced_mv: f64,
    pub sinking_mv: f64,
    pub sourcing_mv: f64,
    pub gain_db: f64,
    pub ugf_mhz: Option<f64>,
    pub pm_deg: Option<f64>,
    /// The loop gain with the buffer sinking the UP current.
    pub gain_sinking_db: f64,
    pub ugf_sinking_mhz: Option<f64>,
    pub pm_sinking_deg: Option<f64>,
}

impl RangePoint {
    /// The largest |DUM − VCTRL| of the three operating points over VCTRL, in per cent.
    pub fn tracking_pct(&self) -> f64 {
        let most = [self.balanced_mv, self.sinking_mv, self.sourcing_mv]
            .iter()
            .fold(0.0f64, |a, b| a.max(b.abs()));
        most * 1e-3 / self.vctrl * 100.0
    }

    /// "ss_cold at 0.3 V", the name under which a budget reports its worst point.
    pub fn place(&self) -> String {
        format!("{} at {} V", self.corner, super::format_figure(self.vctrl))
    }

    /// The smaller phase margin of the two loops, balanced and sinking; None where either has
    /// none.
    pub fn least_pm(&self) -> Option<f64> {
        Some(self.pm_deg?.min(self.pm_sinking_deg?))
    }

    fn is_end(&self, vctrl: &Vctrl) -> bool {
        self.vctrl == vctrl.low || self.vctrl == vctrl.high
    }
}

/// The names that the deck prints, in the order of `RangePoint`'s figures.
const PRINTED: [&str; 14] = [
    "tail_ua",
    "tail_vds_mv",
    "gm1_us",
    "sink_ua",
    "idd_ua",
    "balanced_mv",
    "sinking_mv",
    "sourcing_mv",
    "gain_db",
    "ugf_mhz",
    "pm_deg",
    "gain_sinking_db",
    "ugf_sinking_mhz",
    "pm_sinking_deg",
];

/// The follower deck at one corner and VCTRL: the operating point with the pump balanced and the
/// loop gain there, broken at VINN by double injection as the op-amp's ac bench breaks it, then
/// the operating point with the buffer sinking the UP current and the loop gain there, and the
/// operating point with it sourcing the DN current.
pub fn deck(
    netlist: &str,
    top: &str,
    corner: &Corner,
    vctrl: f64,
    replica: &Replica,
    models: &Path,
) -> Result<String, String> {
    let section = corner.mos_lib_section()?;
    let cload = replica.load.total()?;
    let cload_sinking = replica.load.sinking()?.1;
    let pump = replica.pump.current_ua * 1e-6;
    let sinking = replica.load.sink_current(&corner.name)?;
    let mut text = String::new();
    let _ = writeln!(text, "{top} follower on DUM at VCTRL {vctrl} V, {}", corner.name);
    let library = |file: &str, part: &str| format!(".lib {}/{file} {part}", models.display());
    let _ = writeln!(text, "{}", library("cornerMOSlv.lib", section));
    let _ = writeln!(text, "{}", library("cornerRES.lib", "res_typ"));
    let _ = writeln!(text, "{}", library("cornerCAP.lib", "cap_typ"));
    let _ = writeln!(text, ".temp {}", corner.temp);
    let _ = writeln!(text, ".param vctrl={vctrl}");
    text.push_str(netlist);
    let _ = writeln!(text);
    let _ = writeln!(text, "VDD vdd 0 dc {}", corner.vdd);
    let _ = writeln!(text, "VEN en 0 dc {}", corner.vdd);
    let _ = writeln!(text, "VINP inp 0 dc {{vctrl}}");
    let _ = writeln!(text, "XDUT inp inn dum en vdd 0 {top}");
    let _ = writeln!(text, "CL dum 0 {cload:e}");
    let _ = writeln!(text, "VINJ inn dum dc 0 ac 1");
    let _ = writeln!(text, "IINJ 0 inn dc 0 ac 0");
    let _ = writeln!(text, "* the pump's net current into DUM");
    let _ = writeln!(text, "ILOAD 0 dum dc 0");
    let script = r#".control
set num_threads=1
op
let tail_ua = @n.xdut.xm5.nsg13_lv_nmos[ids] * 1e6
let tail_vds_mv = (v(xdut.tail) - v(xdut.foot)) * 1e3
let gm1_us = @n.xdut.xpair.xm1.nsg13_lv_nmos[gm] * 1e6
let sink_ua = @n.xdut.xm7.nsg13_lv_nmos[ids] * 1e6
let idd_ua = -i(vdd) * 1e6
let balanced_mv = (v(dum) - v(inp)) * 1e3
echo "tail_ua = $&tail_ua"
echo "tail_vds_mv = $&tail_vds_mv"
echo "gm1_us = $&gm1_us"
echo "sink_ua = $&sink_ua"
echo "idd_ua = $&idd_ua"
echo "balanced_mv = $&balanced_mv"
LOOP
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
if real(loop[0]) > 0
  echo "pm_deg = $&pm_deg"
end
* DN on alone: the UP current into DUM, as cp_core gives it here, which the buffer sinks, with
* the UP cascode on DUM
alter @iload[dc] = ISINKING
alter @cl[capacitance] = CSINKING
op
let sinking_mv = (v(dum) - v(inp)) * 1e3
echo "sinking_mv = $&sinking_mv"
LOOP
echo "gain_sinking_db = $&gain_db"
echo "ugf_sinking_mhz = $&ugf_mhz"
if real(loop[0]) > 0
  echo "pm_sinking_deg = $&pm_deg"
end
* UP on alone: the DN current out of DUM, which the buffer sources
alter @iload[dc] = -IPUMP
op
let sourcing_mv = (v(dum) - v(inp)) * 1e3
echo "sourcing_mv = $&sourcing_mv"
.endc
.end"#;
    // the loop gain at the operating point before it: Tv, then Ti from the current injected,
    // each taken from its own plot
    let loop_gain = r#"alter @VINJ[acmag]=1
alter @IINJ[acmag]=0
ac dec 50 1 1G
let tv = -v(dum) / v(inn)
set voltage_plot = "$curplot"
alter @VINJ[acmag]=0
alter @IINJ[acmag]=1
ac dec 50 1 1G
let r = i(vinj)
let tv = {$voltage_plot}.tv
let loop = (tv * r - 1 + r) / ((tv + 2) * (1 - r) + r)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac gain_low find loop_db at=1
let gain_db = gain_low
meas ac crossover when loop_db=0
meas ac phase_at_crossover find loop_deg when loop_db=0
let ugf_mhz = crossover / 1e6
let pm_deg = 180 + phase_at_crossover"#;
    text.push_str(
        &script
            .replace("LOOP", loop_gain)
            .replace("ISINKING", &format!("{sinking:e}"))
            .replace("IPUMP", &format!("{pump:e}"))
            .replace("CSINKING", &format!("{cload_sinking:e}")),
    );
    text.push('\n');
    Ok(text)
}

/// The figures of one run's output: every name of `PRINTED` once, but UGF and PM, which a loop
/// without a crossover or with positive feedback leaves out. A line that gives a printed name
/// with no number, or a name given twice, is an error.
pub fn parse(log: &str, corner: &str, vctrl: f64) -> Result<RangePoint, String> {
    let mut values: [Option<f64>; 14] = [None; 14];
    for line in log.lines() {
        let Some((name, value)) = line.split_once(" = ") else {
            continue;
        };
        let Some(slot) = PRINTED.iter().position(|p| *p == name.trim()) else {
            continue;
        };
        let number: f64 = value
            .trim()
            .parse()
            .map_err(|_| format!("{corner} at {vctrl} V: {} is not a number in '{line}'", value.trim()))?;
        if !number.is_finite() {
            return Err(format!("{corner} at {vctrl} V: {name} is {number}"));
        }
        if values[slot].replace(number).is_some() {
            return Err(format!("{corner} at {vctrl} V: {name} is printed twice"));
        }
    }
    let need = |k: usize| {
        values[k].ok_or_else(|| format!("{corner} at {vctrl} V: the run printed no {}", PRINTED[k]))
    };
    Ok(RangePoint {
        corner: corner.to_string(),
        vctrl,
        tail_ua: need(0)?,
        tail_vds_mv: need(1)?,
        gm1_us: need(2)?,
        sink_ua: need(3)?,
        idd_ua: need(4)?,
        balanced_mv: need(5)?,
        sinking_mv: need(6)?,
        sourcing_mv: need(7)?,
        gain_db: need(8)?,
        ugf_mhz: values[9],
        pm_deg: values[10],
        gain_sinking_db: need(11)?,
        ugf_sinking_mhz: values[12],
        pm_sinking_deg: values[13],
    })
}

/// Runs the follower at every corner and at both ends and the rows' point of VCTRL, on
/// `workers` threads, each run in its own folder under `work`.
pub fn range(
    netlist: &str,
    top: &str,
    corners: &[Corner],
    replica: &Replica,
    pdk_root: &Path,
    kit: &str,
    work: &Path,
    workers: usize,
) -> Result<Vec<RangePoint>, String> {
    let models = pdk_root.join(kit).join("libs.tech/ngspice/models");
    let mut jobs = Vec::new();
    for corner in corners {
        for vctrl in replica.vctrl.points() {
            let folder = work.join(format!("{}_{}", corner.name, super::format_figure(vctrl)));
            jobs.push((corner, vctrl, folder));
        }
    }
    crate::workers::in_order(&jobs, workers, |(corner, vctrl, folder)| {
        std::fs::create_dir_all(folder)
            .map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
        let text = deck(netlist, top, corner, *vctrl, replica, &models)?;
        let path: PathBuf = folder.join("follower.sp");
        std::fs::write(&path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))?;
        let log = crate::ngspice::run(folder, "follower.sp", pdk_root, kit)?;
        parse(&log, &corner.name, *vctrl)
    })
    .into_iter()
    .collect()
}

/// Runs the sized follower over VCTRL from the description that the sizing wrote, and adds the
/// input-range budgets to the outcome.
pub fn run_range(
    inputs: &super::Inputs,
    outcome: &mut super::search::Outcome,
    description: &str,
    pdk_root: &Path,
    work: &Path,
    workers: usize,
) -> Result<(), String> {
    let replica = inputs
        .replica
        .as_ref()
        .ok_or("the input range is the replica buffer's budget")?;
    let sized = crate::design::SizedDescription::parse(description, "the sized description")?;
    let design = crate::design::Design::from_sized(&sized, &inputs.cards)?;
    let top = crate::cell::Schematic::name(&design.opamp);
    let points = range(
        &design.spice(),
        top,
        &inputs.limits.corners,
        replica,
        pdk_root,
        &inputs.limits.kit,
        work,
        workers,
    )?;
    let pm_floor = inputs.limits.min_of("phase_margin")?;
    outcome.budgets.extend(range_budgets(replica, &points, pm_floor));
    outcome.range = points;
    Ok(())
}

/// The replica's section of the sizing report: the load of DUM, M7 against the pump current and
/// the follower over VCTRL beside the nodal model at the rows' point.
pub fn report_section(inputs: &super::Inputs, outcome: &super::search::Outcome) -> String {
    let mut text = String::new();
    let Some(replica) = &inputs.replica else {
        return text;
    };
    let pump = &replica.pump;
    let _ = writeln!(text, "## Load of DUM\n");
    let _ = writeln!(
        text,
        "The buffer drives the dummy node DUM. Its load is measured in ngspice at every corner with {} on the schematics {}: our cap_cmim of {:.1} fF, the drains of the switches on DUM and, through each switch that is on, the drain of the cascode behind it, read as a capacitance at 20 MHz with DUM held at VCTRL = {} V (build/sizing/{CELL}_load/CORNER/bench.sp). With UP and DN low both cascodes hang on DUM; with DN alone high only the UP cascode does, while the buffer sinks the UP current. The wiring that extraction adds comes on top. The sizing takes the heaviest corner's load at every corner: the heavier of the two balanced states for the loop with the output balanced, and DN alone for the loop while it sinks.\n",
        pump.load_bench,
        pump.load_cells.join(" and "),
        replica.load.cap * 1e15,
        super::format_figure(replica.vctrl.rows)
    );
    let _ = writeln!(text, "| corner | UP and DN low (fF) | UP alone (fF) | DN alone (fF) | both high (fF) | UP current, DN alone (uA) |");
    let _ = writeln!(text, "| --- | --- | --- | --- | --- | --- |");
    for p in &replica.load.measured {
        let _ = writeln!(
            text,
            "| {} | {:.1} | {:.1} | {:.1} | {:.1} | {:.2} |",
            p.corner,
            p.low * 1e15,
            p.up * 1e15,
            p.dn * 1e15,
            p.both * 1e15,
            p.sink * 1e6
        );
    }
    let _ = writeln!(text);
    let _ = writeln!(text, "| part | capacitance (fF) |");
    let _ = writeln!(text, "| --- | --- |");
    let _ = writeln!(text, "| wiring that extraction adds | {:.1} |", replica.load.wiring * 1e15);
    for (words, load) in [
        ("load of the sizing, balanced (CL)", replica.load.balanced()),
        ("load of the sizing, sinking", replica.load.sinking()),
    ] {
        match load {
            Ok((corner, c)) => {
                let _ = writeln!(text, "| {words}, from {corner} | {:.1} |", c * 1e15);
            }
            Err(e) => {
                let _ = writeln!(text, "| {words} | {e} |");
            }
        }
    }
    let _ = writeln!(text);

    let _ = writeln!(text, "## Sink current\n");
    let _ = writeln!(
        text,
        "While DN alone is on, the buffer sinks the whole UP current of {} uA through its class-A output, so M7 must carry at least {} times the pump current, {:.1} uA, at every corner. The search holds {:.1} uA from the tables at VCTRL = {} V, {:.0} % above that, and the ngspice runs below judge the floor itself at both ends of VCTRL.\n",
        pump.current_ua,
        pump.sink_over_pump,
        replica.sink_floor() * 1e6,
        replica.sink_aim() * 1e6,
        super::format_figure(replica.vctrl.rows),
        pump.sink_margin * 100.0
    );
    let _ = writeln!(
        text,
        "M6 then carries M7's current less the UP current, so gm6 falls and the second pole with it, and Rc·gm6 falls below the ratio at which Rc was chosen. The phase-margin and DC-gain budgets are judged in this state too, at every corner, from the nodal model with M6 at that current and its gate, n1 and the devices on n1 where that current puts them, and with DUM's load while DN alone is on. The UP current is the one that cp_core gives at the corner (Load of DUM), above the nominal pump current where the reference's mirror leaves saturation. The search's second-stage ratio must reach the phase-margin floor in both states. The columns below are the model's.\n"
    );
    let _ = writeln!(text, "| corner | M7 from the tables (uA) | M7 from ngspice (uA) | M6 while sinking (uA) | gm6 while sinking (uS) | gain while sinking (dB) | UGF while sinking (MHz) | PM while sinking (deg) |");
    let _ = writeln!(text, "| --- | --- | --- | --- | --- | --- | --- | --- |");
    for figures in &outcome.evaluation.corners {
        let simulated = outcome
            .range
            .iter()
            .find(|p| p.corner == figures.corner && p.vctrl == replica.vctrl.rows)
            .map_or("-".to_string(), |p| format!("{:.2}", p.sink_ua));
        let sinking = figures.sinking.map_or("| - | - | - | - | -".to_string(), |s| {
            format!(
                "| {:.2} | {:.1} | {:.2} | {:.1} | {:.1}",
                s.stage2_current * 1e6,
                s.gm6 * 1e6,
                s.gain_db,
                s.ugf_mhz,
                s.pm_deg
            )
        });
        let _ = writeln!(
            text,
            "| {} | {:.2} | {simulated} {sinking} |",
            figures.corner,
            figures.stage2_current.0 * 1e6
        );
    }

    let _ = writeln!(text, "\n## Input range\n");
    let _ = writeln!(
        text,
        "The follower runs over VCTRL from {} V to {} V. At the low end the tail has only the little VDS that the pair's VGS leaves it, far below the tables' 0.15 V, and its current falls, so this budget is judged from ngspice runs of the sized schematic as a follower on DUM at each corner and at both ends, with the rows' {} V beside them (build/sizing/{CELL}_range/CORNER_VCTRL/follower.sp). Each run takes the operating point with the pump balanced and the loop gain there, broken at VINN by double injection as in the ac bench, then the operating point with the buffer sinking the UP current of the corner and DUM's load while DN alone is on, and the loop gain there, and the operating point with it sourcing the nominal DN current. Tracking is the largest |DUM − VCTRL| of the three over VCTRL, against our bound of {} %. It is the held level only: through the pulses themselves DUM moves by about the pump current over gm6, which the cploop bench prints. The phase-margin budget at the ends takes the smaller margin of the two loops.\n",
        super::format_figure(replica.vctrl.low),
        super::format_figure(replica.vctrl.high),
        super::format_figure(replica.vctrl.rows),
        pump.tracking_pct
    );
    let _ = writeln!(text, "| corner | VCTRL (V) | tail VDS (mV) | tail (uA) | gm1 (uS) | M7 (uA) | IDD (uA) | balanced (mV) | sinking (mV) | sourcing (mV) | tracking (%) | gain (dB) | UGF (MHz) | PM (deg) | sinking gain (dB) | sinking UGF (MHz) | sinking PM (deg) |");
    let _ = writeln!(text, "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |");
    let optional = |value: Option<f64>| value.map_or("none".to_string(), |v| format!("{v:.1}"));
    for corner in &inputs.limits.corners {
        for vctrl in [replica.vctrl.low, replica.vctrl.rows, replica.vctrl.high] {
            let Some(p) = outcome
                .range
                .iter()
                .find(|p| p.corner == corner.name && p.vctrl == vctrl)
            else {
                let _ = writeln!(text, "| {} | {vctrl} | no run ||||||||||||||", corner.name);
                continue;
            };
            let _ = writeln!(
                text,
                "| {} | {} | {:.1} | {:.2} | {:.1} | {:.2} | {:.1} | {:.3} | {:.3} | {:.3} | {:.3} | {:.2} | {} | {} | {:.2} | {} | {} |",
                p.corner,
                super::format_figure(p.vctrl),
                p.tail_vds_mv,
                p.tail_ua,
                p.gm1_us,
                p.sink_ua,
                p.idd_ua,
                p.balanced_mv,
                p.sinking_mv,
                p.sourcing_mv,
                p.tracking_pct(),
                p.gain_db,
                optional(p.ugf_mhz),
                optional(p.pm_deg),
                p.gain_sinking_db,
                optional(p.ugf_sinking_mhz),
                optional(p.pm_sinking_deg)
            );
        }
    }
    let _ = writeln!(
        text,
        "\nAt the rows' {} V the nodal model of the tables and ngspice give:\n",
        super::format_figure(replica.vctrl.rows)
    );
    let _ = writeln!(text, "| corner | model gain (dB) | ngspice gain (dB) | model UGF (MHz) | ngspice UGF (MHz) | model PM (deg) | ngspice PM (deg) | model tail (uA) | ngspice tail (uA) | sinking: model gain (dB) | ngspice gain (dB) | model PM (deg) | ngspice PM (deg) |");
    let _ = writeln!(text, "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |");
    for figures in &outcome.evaluation.corners {
        let Some(p) = outcome
            .range
            .iter()
            .find(|p| p.corner == figures.corner && p.vctrl == replica.vctrl.rows)
        else {
            continue;
        };
        let _ = writeln!(
            text,
            "| {} | {:.2} | {:.2} | {:.1} | {} | {:.1} | {} | {:.2} | {:.2} | {} | {:.2} | {} | {} |",
            figures.corner,
            figures.gain_db,
            p.gain_db,
            figures.ugf_mhz,
            optional(p.ugf_mhz),
            figures.pm_deg,
            optional(p.pm_deg),
            figures.tail_current.0 * 1e6,
            p.tail_ua,
            figures
                .sinking
                .map_or("-".to_string(), |s| format!("{:.2}", s.gain_db)),
            p.gain_sinking_db,
            figures.sinking.map_or("-".to_string(), |s| format!("{:.1}", s.pm_deg)),
            optional(p.pm_sinking_deg)
        );
    }
    let _ = writeln!(
        text,
        "\nThe nodal model holds the layout's wiring from the margins file and ngspice runs the schematic, which has none, so the model's PM reads a little lower.\n"
    );
    text
}

/// M7's current at every corner from the tables against the pump current times our share, with
/// our margin.
pub fn sink_budget(replica: &Replica, currents: &[(String, f64)]) -> Budget {
    let values: Vec<(String, f64)> = currents.iter().map(|(c, i)| (c.clone(), i * 1e6)).collect();
    lower("sink current", &values, replica.sink_aim() * 1e6, "uA")
}

/// The loop's budgets at every corner while the output sinks the whole pump current, as while DN
/// alone is on: M6 then carries M7's current less the pump's, so gm6 and the second pole fall.
/// The phase margin is held to the same floor as with the output balanced, and binds. The DC
/// gain is held to the same floor as a stretch budget: M7's output conductance, which sets most
/// of the second stage's at the hot corners, keeps its current while gm6 falls, and the buffer's
/// gain row is a stretch row.
pub fn sinking_budgets(
    evaluation: &super::Evaluation,
    pm_floor: f64,
    gain_floor: f64,
) -> Result<Vec<Budget>, String> {
    let mut pm = Vec::new();
    let mut gain = Vec::new();
    for corner in &evaluation.corners {
        let figures = corner.sinking.as_ref().ok_or_else(|| {
            format!(
                "{}: the replica buffer has no figures with its output sinking the pump current",
                corner.corner
            )
        })?;
        pm.push((corner.corner.clone(), figures.pm_deg));
        gain.push((corner.corner.clone(), figures.gain_db));
    }
    Ok(vec![
        Budget {
            stretch: true,
            ..lower("DC gain while sinking the pump current", &gain, gain_floor, "dB")
        },
        lower("phase margin while sinking the pump current", &pm, pm_floor, "deg"),
    ])
}

/// The input-range budgets over both ends of VCTRL at every corner, each at its worse end: the
/// tracking of DUM, M7's current and the phase margin from the ngspice runs, the smaller of the
/// balanced and the sinking loop's. A point without a phase margin in either loop fails.
pub fn range_budgets(replica: &Replica, points: &[RangePoint], pm_floor: f64) -> Vec<Budget> {
    let ends: Vec<&RangePoint> = points.iter().filter(|p| p.is_end(&replica.vctrl)).collect();
    let tracking: Vec<(String, f64)> = ends.iter().map(|p| (p.place(), p.tracking_pct())).collect();
    let sink: Vec<(String, f64)> = ends.iter().map(|p| (p.place(), p.sink_ua)).collect();
    let pm: Vec<(String, f64)> = ends
        .iter()
        .map(|p| (p.place(), p.least_pm().unwrap_or(f64::NAN)))
        .collect();
    let mut list = vec![
        bound(
            "DUM held at the ends of VCTRL",
            &tracking,
            replica.pump.tracking_pct,
            "%",
            true,
        ),
        lower(
            "sink current at the ends of VCTRL",
            &sink,
            replica.sink_floor() * 1e6,
            "uA",
        ),
        lower("phase margin at the ends of VCTRL", &pm, pm_floor, "deg"),
    ];
    if ends.is_empty() {
        for budget in &mut list {
            budget.margin = f64::NEG_INFINITY;
        }
    }
    list
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pump() -> Pump {
        Pump {
            current_ua: 20.0,
            sink_over_pump: 1.5,
            sink_margin: 0.0,
            dum_cap_pf: 0.2,
            dum_wiring_ff: 10.0,
            load_bench: "benches/cpload.sp".into(),
            load_cells: vec!["netlist/cp_core.spice".into()],
            tracking_pct: 1.0,
        }
    }

    fn replica() -> Replica {
        Replica {
            pump: pump(),
            vctrl: Vctrl {
                low: 0.3,
                rows: 0.6,
                high: 0.9,
            },
            load: DumLoad {
                cap: 0.2e-12,
                wiring: 10e-15,
                measured: vec![dum("tt", 480.0, 370.0), dum("ss_cold", 310.0, 265.0)],
            },
        }
    }

    fn dum(corner: &str, low_ff: f64, dn_ff: f64) -> DumPoint {
        DumPoint {
            corner: corner.into(),
            low: low_ff * 1e-15,
            up: 300e-15,
            dn: dn_ff * 1e-15,
            both: 210e-15,
            sink: 20e-6,
        }
    }

    #[test]
    fn the_load_of_dum_is_the_heaviest_corner_s_in_either_order() {
        // the heaviest balanced load is at one corner and the heaviest sinking one at the other
        let a = dum("tt", 480.0, 370.0);
        let b = dum("ff_hot", 470.0, 410.0);
        for measured in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let load = DumLoad {
                cap: 0.2e-12,
                wiring: 10e-15,
                measured,
            };
            let (corner, balanced) = load.balanced().unwrap();
            assert_eq!(corner, "tt");
            assert!((balanced - 490e-15).abs() < 1e-20);
            let (corner, sinking) = load.sinking().unwrap();
            assert_eq!(corner, "ff_hot");
            assert!((sinking - 420e-15).abs() < 1e-20);
        }
        // both high heavier than UP and DN low sets the balanced load
        let heavy_both = DumPoint {
            both: 500e-15,
            ..dum("tt", 480.0, 370.0)
        };
        assert!((heavy_both.balanced() - 500e-15).abs() < 1e-20);
        let unmeasured = DumLoad {
            cap: 0.2e-12,
            wiring: 10e-15,
            measured: Vec::new(),
        };
        assert!(unmeasured.total().is_err());
    }

    const LOAD_LOG: &str = "load_low_ff = 489.816\nload_up_ff = 317.251\nsink_ua = 19.8497\nload_dn_ff = 370.969\nload_both_ff = 208.587\n";

    fn load(log: &str) -> Result<DumPoint, String> {
        load_point(&crate::bench::figures(log)?, "tt")
    }

    #[test]
    fn a_load_run_is_read_and_a_missing_garbled_or_negative_load_fails() {
        let p = load(LOAD_LOG).unwrap();
        assert!((p.low - 489.816e-15).abs() < 1e-20);
        assert!((p.dn - 370.969e-15).abs() < 1e-20);
        assert!((p.sink - 19.8497e-6).abs() < 1e-12);
        assert!(load(&LOAD_LOG.replace("sink_ua = 19.8497\n", "")).is_err());
        assert!(load(&LOAD_LOG.replace("= 19.8497", "= 0")).is_err());
        assert!(load(&LOAD_LOG.replace("load_dn_ff = 370.969\n", "")).is_err());
        assert!(load(&LOAD_LOG.replace("= 317.251", "= heavy")).is_err());
        assert!(load(&LOAD_LOG.replace("= 208.587", "= -208.587")).is_err());
        assert!(load(&format!("{LOAD_LOG}Error: no such vector\n")).is_err());
        assert!(load("").is_err());
    }

    fn point(corner: &str, vctrl: f64, worst_mv: f64, sink_ua: f64, pm: Option<f64>) -> RangePoint {
        sinking_point(corner, vctrl, worst_mv, sink_ua, Some(90.0), pm)
    }

    fn sinking_point(
        corner: &str,
        vctrl: f64,
        worst_mv: f64,
        sink_ua: f64,
        pm: Option<f64>,
        pm_sinking: Option<f64>,
    ) -> RangePoint {
        RangePoint {
            corner: corner.into(),
            vctrl,
            tail_ua: 5.0,
            tail_vds_mv: 50.0,
            gm1_us: 100.0,
            sink_ua,
            idd_ua: 80.0,
            balanced_mv: 0.1,
            sinking_mv: worst_mv,
            sourcing_mv: -0.2,
            gain_db: 62.0,
            ugf_mhz: Some(25.0),
            pm_deg: pm,
            gain_sinking_db: 61.0,
            ugf_sinking_mhz: Some(24.0),
            pm_sinking_deg: pm_sinking,
        }
    }

    #[test]
    fn the_sink_budget_fails_just_below_one_and_a_half_pump_currents() {
        let r = replica();
        let just_past = sink_budget(&r, &[("tt".into(), 40e-6), ("ss_cold".into(), 1.49 * 20e-6)]);
        assert!(!just_past.met(), "{just_past:?}");
        assert_eq!(just_past.corner, "ss_cold");
        assert!((just_past.limit - 30.0).abs() < 1e-9);
        let inside = sink_budget(&r, &[("tt".into(), 40e-6), ("ss_cold".into(), 1.51 * 20e-6)]);
        assert!(inside.met(), "{inside:?}");
        let flipped = sink_budget(&r, &[("ss_cold".into(), 1.49 * 20e-6), ("tt".into(), 40e-6)]);
        assert_eq!(flipped.corner, "ss_cold");
        assert!(!flipped.met());
    }

    #[test]
    fn the_input_range_budget_takes_the_worse_end_in_either_order() {
        let r = replica();
        // 2.1 mV at 0.3 V is 0.7 %; 4.5 mV at 0.9 V is 0.5 %: the low end is worse for tracking
        let low = point("ss_cold", 0.3, 2.1, 31.0, Some(75.0));
        let high = point("ss_hot", 0.9, 4.5, 45.0, Some(62.0));
        let rows = point("tt", 0.6, 9.0, 10.0, Some(40.0));
        for order in [
            vec![low.clone(), high.clone(), rows.clone()],
            vec![rows.clone(), high.clone(), low.clone()],
        ] {
            let budgets = range_budgets(&r, &order, 60.0);
            let tracking = &budgets[0];
            assert_eq!(tracking.corner, "ss_cold at 0.3 V");
            assert!((tracking.worst - 0.7).abs() < 1e-9);
            assert!(tracking.met());
            let sink = &budgets[1];
            assert_eq!(sink.corner, "ss_cold at 0.3 V");
            assert!(sink.met());
            let pm = &budgets[2];
            assert_eq!(pm.corner, "ss_hot at 0.9 V");
            assert!((pm.worst - 62.0).abs() < 1e-9);
        }
        // the rows' point, which the locked rows judge, plays no part
        let budgets = range_budgets(&r, &[low.clone(), high.clone(), rows], 60.0);
        assert!(budgets.iter().all(Budget::met), "{budgets:?}");
        // just past 1 % at the high end
        let past = point("ff_hot", 0.9, 9.05, 45.0, Some(70.0));
        let budgets = range_budgets(&r, &[low.clone(), past], 60.0);
        assert!(!budgets[0].met());
        assert_eq!(budgets[0].corner, "ff_hot at 0.9 V");
        // an end without a phase margin fails
        let positive = point("tt", 0.3, 0.1, 45.0, None);
        assert!(!range_budgets(&r, &[positive, high], 60.0)[2].met());
        assert!(range_budgets(&r, &[], 60.0).iter().all(|b| !b.met()));
    }

    #[test]
    fn the_phase_margin_at_the_ends_is_the_smaller_of_the_two_loops_in_either_order() {
        let r = replica();
        let high = point("ss_hot", 0.9, 1.0, 45.0, Some(70.0));
        for (balanced, sinking) in [(Some(65.0), Some(59.9)), (Some(59.9), Some(65.0))] {
            let low = sinking_point("ff_hot", 0.3, 1.0, 45.0, balanced, sinking);
            for order in [vec![low.clone(), high.clone()], vec![high.clone(), low.clone()]] {
                let pm = &range_budgets(&r, &order, 60.0)[2];
                assert_eq!(pm.corner, "ff_hot at 0.3 V");
                assert!((pm.worst - 59.9).abs() < 1e-9);
                assert!(!pm.met());
            }
        }
        let inside = sinking_point("ff_hot", 0.3, 1.0, 45.0, Some(65.0), Some(60.1));
        assert!(range_budgets(&r, &[inside, high.clone()], 60.0)[2].met());
        // a sinking loop without a phase margin fails
        let positive = sinking_point("ff_hot", 0.3, 1.0, 45.0, Some(65.0), None);
        assert!(!range_budgets(&r, &[positive, high], 60.0)[2].met());
    }

    const LOG: &str = "tail_ua = 2.36\ntail_vds_mv = 18.3\ngm1_us = 40.4\nsink_ua = 20.5\nidd_ua = 45\nbalanced_mv = -1.0\nsinking_mv = 0.29\nsourcing_mv = -1.66\ngain_db = 63.1\nugf_mhz = 12.2\npm_deg = 80.5\ngain_sinking_db = 62.4\nugf_sinking_mhz = 11.9\npm_sinking_deg = 74.2\n";

    #[test]
    fn a_run_is_read_and_a_missing_or_garbled_figure_fails() {
        let p = parse(LOG, "ss_cold", 0.3).unwrap();
        assert!((p.tail_ua - 2.36).abs() < 1e-12);
        assert_eq!(p.pm_deg, Some(80.5));
        assert!((p.tracking_pct() - 1.66e-3 / 0.3 * 100.0).abs() < 1e-9);
        assert!(parse(&LOG.replace("gm1_us = 40.4\n", ""), "ss_cold", 0.3).is_err());
        assert!(parse(&LOG.replace("= 63.1", "= sixty"), "ss_cold", 0.3).is_err());
        assert!(parse(&format!("{LOG}idd_ua = 46\n"), "ss_cold", 0.3).is_err());
        assert!(parse(&LOG.replace("= 18.3", "= nan"), "ss_cold", 0.3).is_err());
        assert!(parse("", "ss_cold", 0.3).is_err());
        let positive = parse(&LOG.replace("pm_deg = 80.5\n", ""), "ss_cold", 0.3).unwrap();
        assert_eq!(positive.pm_deg, None);
        assert_eq!(positive.least_pm(), None);
        assert_eq!(p.least_pm(), Some(74.2));
        assert!(parse(&LOG.replace("gain_sinking_db = 62.4\n", ""), "ss_cold", 0.3).is_err());
    }
}
