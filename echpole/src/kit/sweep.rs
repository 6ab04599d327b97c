//! gm/ID sweeps of the kit's 1.2 V MOS devices with ngspice. Every device kind and corner gets one
//! deck in its own run folder, holding one W = 10 um device of four 2.5 um fingers per length and
//! source-bulk voltage, all driven by the same gate and drain sources, so that one nested DC sweep
//! covers the whole grid. ngspice writes the operating-point variables of the PSP instances, which
//! become one table per deck. The decks run on a fixed number of worker threads, one ngspice
//! thread each. Every figure per metre of width is that of 2.5 um fingers, so the drain junction
//! part of Cdd follows the drain area and perimeter that the model gives a device with ng = 4.

use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use crate::device::{LvNmos, LvPmos, MosKind, Polarity};
use crate::spec::{Corner, Limits};
use crate::table::{OperatingPoint, Table};
use crate::units::{ChannelLength, PerVolt, RadPerSec, Volt};

pub const WIDTH_UM: f64 = 10.0;
/// Fingers of the swept device: the op-amp's devices are drawn from fingers of this width, whose
/// current per width lies well below that of one 10 um finger (narrow-width effect).
pub const FINGERS: u32 = 4;
pub const LENGTHS_UM: [f64; 7] = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0];
/// The tail sits at VDS 0.2 to 0.35 V, so the grid starts at 0.15 V to hold it inside the table.
/// The values must keep one step, because the deck sweeps VDS as the outer source of one dc
/// analysis. Above 0.3 V the 0.15 V step keeps the current density read between two lines within
/// 2 % of the kit's (L of 0.5 um and more, gm/ID of 8 to 25 /V), where a 0.3 V step missed by 6 %.
pub const VDS_V: [f64; 6] = [0.15, 0.3, 0.45, 0.6, 0.75, 0.9];
pub const VGS_STEP_MV: usize = 10;
pub const VGS_STEPS: usize = 120;
const NMOS_VSB_V: [f64; 2] = [0.0, 0.3];
const PMOS_VSB_V: [f64; 1] = [0.0];

/// Source and bulk node of the PMOS devices.
pub(crate) const PMOS_TOP_V: f64 = 1.2;

/// Operating-point variables of the PSP instance that a run writes. PSP takes gm and gds of the
/// drain terminal current ide, so ID is ide rather than the channel current ids. Its cgg, cdd and
/// cdg are intrinsic only. The overlap capacitances cgsol and cgdol are added to cgg to give the
/// Cgg that an AC analysis sees at the gate, cgdol and the junction capacitance cjd are added to
/// cdd to give the capacitance of the drain node, and cgdol is added to cdg (-dQd/dVg) to give
/// the transcapacitance in i_d = (gm - jw Cdg) v_g.
const VARIABLES: [&str; 13] = [
    "ide", "gm", "gds", "cgg", "cgsol", "cgdol", "cdd", "cdg", "cjd", "vth", "vgs", "vds", "vsb",
];

const DECK: &str = "sweep.cir";
const OUTPUT: &str = "sweep.dat";

/// The device's own VGS, VDS and VSB may differ from the swept values by this much.
const BIAS_TOLERANCE_V: f64 = 1e-6;

/// One device kind at one corner.
#[derive(Clone, Debug)]
pub struct Job {
    pub model: &'static str,
    pub polarity: Polarity,
    pub corner: Corner,
}

impl Job {
    pub fn name(&self) -> String {
        format!("{}_{}", self.model, self.corner.name)
    }

    fn vsb_values(&self) -> &'static [f64] {
        match self.polarity {
            Polarity::N => &NMOS_VSB_V,
            Polarity::P => &PMOS_VSB_V,
        }
    }
}

/// Every device kind at every corner of the limits file.
pub fn jobs(limits: &Limits) -> Vec<Job> {
    let kinds = [
        (LvNmos::MODEL, LvNmos::POLARITY),
        (LvPmos::MODEL, LvPmos::POLARITY),
    ];
    let mut jobs = Vec::new();
    for (model, polarity) in kinds {
        for corner in &limits.corners {
            jobs.push(Job {
                model,
                polarity,
                corner: corner.clone(),
            });
        }
    }
    jobs
}

fn vgs_value(step: usize) -> f64 {
    (step * VGS_STEP_MV) as f64 / 1000.0
}

/// The instance name of a device of length `l_um`, such as xl500 for 0.5 um.
pub(crate) fn length_name(l_um: f64) -> String {
    format!("xl{}", (l_um * 1000.0).round() as i64)
}

fn instance(l_um: f64, vsb: f64) -> String {
    format!("{}v{}", length_name(l_um), (vsb * 1000.0).round() as i64)
}

pub(crate) fn vector(model: &str, instance: &str, variable: &str) -> String {
    format!("@n.{instance}.n{model}[{variable}]")
}

/// The title line of a deck of one job, naming what it does and its generator, and the corner's
/// library section and temperature.
pub(crate) fn deck_head(job: &Job, what: &str, generator: &str) -> Result<String, String> {
    let section = job.corner.mos_lib_section()?;
    let corner = &job.corner;
    Ok(format!(
        "{what} of {} at corner {} ({}, {} C), written by {generator}\n.lib cornerMOSlv.lib {section}\n.temp {}\n",
        job.model, corner.name, corner.process, corner.temp, corner.temp
    ))
}

/// The ngspice deck of one job.
pub fn deck(job: &Job) -> Result<String, String> {
    let mut text = deck_head(job, "gm/ID sweep", "echpole sweep")?;

    // bias
    let _ = writeln!(
        text,
        "\n* sources give VGS, VDS and VSB directly, as magnitudes for the PMOS"
    );
    let (source, body_sign) = match job.polarity {
        Polarity::N => {
            let _ = writeln!(text, "vg g 0 0\nvd d 0 {}", VDS_V[0]);
            ("0", -1.0)
        }
        Polarity::P => {
            let _ = writeln!(
                text,
                "vtop top 0 {PMOS_TOP_V}\nvg top g 0\nvd top d {}",
                VDS_V[0]
            );
            ("top", 1.0)
        }
    };
    let body = |vsb: f64| {
        if vsb == 0.0 {
            source.to_string()
        } else {
            format!("b{}", (vsb * 1000.0).round() as i64)
        }
    };
    for vsb in job.vsb_values().iter().filter(|v| **v != 0.0) {
        let _ = writeln!(text, "v{0} {0} {source} {1}", body(*vsb), body_sign * vsb);
    }

    // devices
    let _ = writeln!(text, "\n* one device per length and VSB");
    for l_um in LENGTHS_UM {
        for vsb in job.vsb_values() {
            let _ = writeln!(
                text,
                "{} d g {source} {} {} w={WIDTH_UM}u l={l_um}u ng={FINGERS}",
                instance(l_um, *vsb),
                body(*vsb),
                job.model
            );
        }
    }

    // sweep
    let _ = writeln!(text, "\n.control\nset num_threads=1");
    let mut vectors = Vec::new();
    for l_um in LENGTHS_UM {
        for vsb in job.vsb_values() {
            let names: Vec<String> = VARIABLES
                .iter()
                .map(|v| vector(job.model, &instance(l_um, *vsb), v))
                .collect();
            let _ = writeln!(text, "save {}", names.join(" "));
            vectors.extend(names);
        }
    }
    let vgs_stop = vgs_value(VGS_STEPS);
    let vds_step = VDS_V[1] - VDS_V[0];
    let _ = writeln!(
        text,
        "dc vg 0 {vgs_stop} {} vd {} {} {vds_step:.3}",
        vgs_value(1),
        VDS_V[0],
        VDS_V[VDS_V.len() - 1]
    );
    let _ = writeln!(text, "set wr_singlescale\nset wr_vecnames");
    let _ = writeln!(text, "wrdata {OUTPUT} {}", vectors.join(" "));
    let _ = writeln!(text, ".endc\n.end");
    Ok(text)
}

/// Checks that ngspice simulated at the temperature of the corner.
fn check_temperature(log: &str, job: &Job, folder: &Path) -> Result<(), String> {
    let temperatures: Vec<f64> = log
        .lines()
        .filter_map(|line| line.trim().strip_prefix("Doing analysis at TEMP = "))
        .filter_map(|rest| rest.split_whitespace().next())
        .filter_map(|value| value.parse().ok())
        .collect();
    if temperatures.is_empty() {
        return Err(format!(
            "{}: ngspice reported no analysis temperature",
            folder.join(crate::ngspice::LOG).display()
        ));
    }
    if let Some(t) = temperatures
        .iter()
        .find(|t| (**t - job.corner.temp).abs() > 1e-6)
    {
        return Err(format!(
            "{}: ngspice ran at {t} C, not at {} C",
            folder.join(crate::ngspice::LOG).display(),
            job.corner.temp
        ));
    }
    Ok(())
}

/// Turns the output of one run into the points of its table.
pub fn parse_output(text: &str, origin: &str, job: &Job) -> Result<Vec<OperatingPoint>, String> {
    let mut lines = text.lines().enumerate().map(|(i, line)| (i + 1, line));
    let (_, header) = lines
        .next()
        .ok_or_else(|| format!("{origin}: the output is empty"))?;
    let names: Vec<&str> = header.split_whitespace().collect();
    let column = |name: &str| -> Result<usize, String> {
        names
            .iter()
            .position(|n| *n == name)
            .ok_or_else(|| format!("{origin}:1: the output has no column {name}"))
    };

    // rows of numbers, VGS inside VDS
    let rows_expected = (VGS_STEPS + 1) * VDS_V.len();
    let mut rows: Vec<Vec<f64>> = Vec::with_capacity(rows_expected);
    for (number, line) in lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != names.len() {
            return Err(format!(
                "{origin}:{number}: {} fields where the header has {}",
                fields.len(),
                names.len()
            ));
        }
        let mut values = Vec::with_capacity(fields.len());
        for (field, name) in fields.iter().zip(&names) {
            let value: f64 = field
                .parse()
                .map_err(|_| format!("{origin}:{number}: {name} `{field}` is not a number"))?;
            if !value.is_finite() {
                return Err(format!("{origin}:{number}: {name} `{field}` is not finite"));
            }
            values.push(value);
        }
        rows.push(values);
    }
    if rows.len() != rows_expected {
        return Err(format!(
            "{origin}: {} rows where the sweep has {rows_expected}",
            rows.len()
        ));
    }
    let scale = column(names[0])?;
    for (index, row) in rows.iter().enumerate() {
        let vgs = vgs_value(index % (VGS_STEPS + 1));
        if (row[scale] - vgs).abs() > BIAS_TOLERANCE_V {
            return Err(format!(
                "{origin}:{}: the sweep is at {} V where VGS = {vgs} V was expected",
                index + 2,
                row[scale]
            ));
        }
    }

    // points of every device
    let width_m = WIDTH_UM * 1e-6;
    let mut points = Vec::with_capacity(rows.len() * LENGTHS_UM.len() * job.vsb_values().len());
    for l_um in LENGTHS_UM {
        for vsb in job.vsb_values() {
            let name = instance(l_um, *vsb);
            let mut columns = [0usize; VARIABLES.len()];
            for (slot, variable) in VARIABLES.iter().enumerate() {
                columns[slot] = column(&vector(job.model, &name, variable))?;
            }
            let [id, gm, gds, intrinsic, overlap_source, overlap_drain, drain, drain_gate, junction, vth, device_vgs, device_vds, device_vsb] =
                columns;
            for (index, row) in rows.iter().enumerate() {
                let number = index + 2;
                let vgs = vgs_value(index % (VGS_STEPS + 1));
                let vds = VDS_V[index / (VGS_STEPS + 1)];
                for (what, wanted, given) in [
                    ("VGS", vgs, row[device_vgs]),
                    ("VDS", vds, row[device_vds]),
                    ("VSB", *vsb, row[device_vsb]),
                ] {
                    if (wanted - given).abs() > BIAS_TOLERANCE_V {
                        return Err(format!(
                            "{origin}:{number}: {name} sees {what} = {given} V, not {wanted} V"
                        ));
                    }
                }
                let cgg = row[intrinsic] + row[overlap_source] + row[overlap_drain];
                let cdd = row[drain] + row[junction] + row[overlap_drain];
                let cdg = row[drain_gate] + row[overlap_drain];
                let point = OperatingPoint {
                    l: ChannelLength::from_um(l_um),
                    vds: Volt(vds),
                    vsb: Volt(*vsb),
                    vgs: Volt(vgs),
                    id_w: row[id] / width_m,
                    gm_id: PerVolt(row[gm] / row[id]),
                    gds_id: PerVolt(row[gds] / row[id]),
                    gm_cgg: RadPerSec(row[gm] / cgg),
                    cgg_w: cgg / width_m,
                    cdd_w: cdd / width_m,
                    cdg_w: cdg / width_m,
                    vth: Volt(row[vth]),
                };
                let values = [
                    point.id_w,
                    point.gm_id.0,
                    point.gds_id.0,
                    point.gm_cgg.0,
                    point.cgg_w,
                    point.cdd_w,
                    point.cdg_w,
                ];
                if values.iter().any(|v| !v.is_finite()) {
                    return Err(format!(
                        "{origin}:{number}: {name} gives a quantity that is not finite (ID = {} A, Cgg = {} F)",
                        row[id], cgg
                    ));
                }
                points.push(point);
            }
        }
    }
    Ok(points)
}

/// Writes `text` as the deck of one job into its run folder, runs it there and checks the
/// temperature of its analyses; returns the log.
pub(crate) fn run_deck(
    job: &Job,
    text: &str,
    deck: &str,
    kit: &str,
    pdk_root: &Path,
    folder: &Path,
) -> Result<String, String> {
    std::fs::create_dir_all(folder)
        .map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    let deck_path = folder.join(deck);
    std::fs::write(&deck_path, text)
        .map_err(|e| format!("cannot write {}: {e}", deck_path.display()))?;
    let log = crate::ngspice::run(folder, deck, pdk_root, kit)?;
    check_temperature(&log, job, folder)?;
    Ok(log)
}

/// Writes the deck of one job into its run folder, runs it and reads the result.
pub fn sweep(job: &Job, kit: &str, pdk_root: &Path, folder: &Path) -> Result<Table, String> {
    let output = folder.join(OUTPUT);
    if output.exists() {
        std::fs::remove_file(&output)
            .map_err(|e| format!("cannot remove {}: {e}", output.display()))?;
    }
    run_deck(job, &deck(job)?, DECK, kit, pdk_root, folder)?;
    let text = std::fs::read_to_string(&output).map_err(|e| {
        format!(
            "ngspice wrote no {} (see {}): {e}",
            output.display(),
            folder.join(crate::ngspice::LOG).display()
        )
    })?;
    let origin = output.display().to_string();
    let points = parse_output(&text, &origin, job)?;
    let corner = &job.corner;
    Table::new(
        kit,
        job.model,
        &corner.name,
        &corner.process,
        corner.temp,
        WIDTH_UM,
        FINGERS,
        &origin,
        points,
    )
}

/// The folder of the kits from PDK_ROOT, which must hold the kit of the limits.
pub(crate) fn kit_root(limits: &Limits) -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT")
        .map_err(|_| "PDK_ROOT must name the folder that holds the kits".to_string())?;
    let pdk_root = PathBuf::from(root);
    let kit = limits.kit.as_str();
    if !pdk_root.join(kit).is_dir() {
        return Err(format!(
            "kit {kit} is not on this machine (no folder {})",
            pdk_root.join(kit).display()
        ));
    }
    Ok(pdk_root)
}

/// Runs every job on `workers` threads and gives the results in the order of the jobs. `run`
/// returns its result and a few words on it, which are printed with the job's name and time;
/// the failures of all jobs are given together.
pub(crate) fn run_jobs<T: Send>(
    jobs: &[Job],
    workers: usize,
    run: impl Fn(&Job) -> Result<(T, String), String> + Sync,
) -> Result<Vec<T>, String> {
    if workers == 0 {
        return Err("at least one worker is needed".to_string());
    }
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<T, String>>>> =
        Mutex::new(jobs.iter().map(|_| None).collect());
    let started = Instant::now();
    std::thread::scope(|scope| {
        for _ in 0..workers.min(jobs.len()) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(index) else { break };
                let name = job.name();
                let start = Instant::now();
                let result = match run(job) {
                    Ok((value, words)) => {
                        println!("{name}: {words} in {:.1} s", start.elapsed().as_secs_f64());
                        Ok(value)
                    }
                    Err(error) => Err(format!("{name}: {error}")),
                };
                results.lock().expect("no worker panicked")[index] = Some(result);
            });
        }
    });
    println!(
        "{} decks in {:.1} s with {} workers",
        jobs.len(),
        started.elapsed().as_secs_f64(),
        workers.min(jobs.len())
    );

    let mut values = Vec::with_capacity(jobs.len());
    let mut failures = Vec::new();
    for result in results.into_inner().expect("no worker panicked") {
        match result.expect("every job ran") {
            Ok(value) => values.push(value),
            Err(error) => failures.push(error),
        }
    }
    if failures.is_empty() {
        Ok(values)
    } else {
        Err(failures.join("\n"))
    }
}

/// Sweeps every job, or the one named by `only`, into tables under `out`.
pub fn run_cli(
    out: &Path,
    work: &Path,
    limits: &Path,
    workers: usize,
    only: Option<&str>,
) -> Result<(), String> {
    let limits = Limits::load(limits)?;
    let pdk_root = kit_root(&limits)?;
    let kit = limits.kit.as_str();

    // jobs
    let mut jobs = jobs(&limits);
    if let Some(name) = only {
        let names: Vec<String> = jobs.iter().map(Job::name).collect();
        jobs.retain(|job| job.name() == name);
        if jobs.is_empty() {
            return Err(format!(
                "no table is named {name}; the tables are {}",
                names.join(", ")
            ));
        }
    }
    std::fs::create_dir_all(out).map_err(|e| format!("cannot create {}: {e}", out.display()))?;

    run_jobs(&jobs, workers, |job| {
        let name = job.name();
        let table = sweep(job, kit, &pdk_root, &work.join(&name))?;
        let path = out.join(format!("{name}.tsv"));
        std::fs::write(&path, table.to_text())
            .map_err(|e| format!("cannot write {}: {e}", path.display()))?;
        Ok((
            (),
            format!("{} points, {}", table.points().len(), path.display()),
        ))
    })?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn job(model: &'static str, polarity: Polarity) -> Job {
        Job {
            model,
            polarity,
            corner: Corner {
                name: "ss_cold".to_string(),
                process: "ss".to_string(),
                vdd: 1.2,
                temp: -40.0,
                params: Default::default(),
            },
        }
    }

    #[test]
    fn the_deck_sets_corner_and_temperature_in_the_netlist() {
        let text = deck(&job(LvNmos::MODEL, Polarity::N)).unwrap();
        assert!(text
            .lines()
            .next()
            .unwrap()
            .starts_with("gm/ID sweep of sg13_lv_nmos"));
        assert!(text.contains("\n.lib cornerMOSlv.lib mos_ss\n"));
        assert!(text.contains("\n.temp -40\n"));
        assert!(!text.contains("option temp"));
        assert!(text.contains("\nxl130v300 d g 0 b300 sg13_lv_nmos w=10u l=0.13u ng=4\n"));
        assert!(text.contains("\nvb300 b300 0 -0.3\n"));
        assert!(text.contains("\ndc vg 0 1.2 0.01 vd 0.15 0.9 0.150\n"));
        assert!(text.contains("@n.xl8000v0.nsg13_lv_nmos[cgg]"));
        assert!(text.contains("@n.xl8000v0.nsg13_lv_nmos[cdg]"));
        assert!(text.contains("@n.xl8000v0.nsg13_lv_nmos[cjd]"));
    }

    #[test]
    fn the_pmos_deck_has_its_source_at_the_top() {
        let text = deck(&job(LvPmos::MODEL, Polarity::P)).unwrap();
        assert!(text.contains("\nvg top g 0\n"));
        assert!(text.contains("\nxl1000v0 d g top top sg13_lv_pmos w=10u l=1u ng=4\n"));
        assert!(!text.contains("v300"));
    }

    #[test]
    fn the_vds_values_keep_one_step() {
        let step = VDS_V[1] - VDS_V[0];
        for pair in VDS_V.windows(2) {
            assert!((pair[1] - pair[0] - step).abs() < 1e-9, "{pair:?}");
        }
    }

    /// An output of the right shape with every value set to `value`, the bias columns excepted.
    fn output(job: &Job, value: &str) -> String {
        let mut names = vec!["v-sweep".to_string()];
        for l_um in LENGTHS_UM {
            for vsb in job.vsb_values() {
                for variable in VARIABLES {
                    names.push(vector(job.model, &instance(l_um, *vsb), variable));
                }
            }
        }
        let mut text = names.join(" ") + "\n";
        for index in 0..(VGS_STEPS + 1) * VDS_V.len() {
            let vgs = vgs_value(index % (VGS_STEPS + 1));
            let vds = VDS_V[index / (VGS_STEPS + 1)];
            let mut fields = vec![format!("{vgs:e}")];
            for _ in LENGTHS_UM {
                for vsb in job.vsb_values() {
                    fields.extend([value; VARIABLES.len() - 3].map(String::from));
                    fields.extend([format!("{vgs:e}"), format!("{vds:e}"), format!("{vsb:e}")]);
                }
            }
            text += &(fields.join(" ") + "\n");
        }
        text
    }

    #[test]
    fn an_output_of_the_right_shape_is_read() {
        let job = job(LvPmos::MODEL, Polarity::P);
        let points = parse_output(&output(&job, "1e-6"), "good", &job).unwrap();
        assert_eq!(points.len(), 7 * 6 * 121);
        assert!((points[0].id_w - 0.1).abs() < 1e-12);
        assert_eq!(points[0].gm_id, PerVolt(1.0));
        assert!((points[0].cdd_w - 3e-1).abs() < 1e-12);
        assert!((points[0].cdg_w - 2e-1).abs() < 1e-12);
    }

    #[test]
    fn a_bad_output_is_refused() {
        let job = job(LvNmos::MODEL, Polarity::N);
        let error = parse_output(&output(&job, "0"), "zero", &job).unwrap_err();
        assert!(error.contains("not finite"), "{error}");
        let error = parse_output(&output(&job, "1e-6x"), "garbled", &job).unwrap_err();
        assert!(error.contains("is not a number"), "{error}");
        let text = output(&job, "1e-6");
        let short: Vec<&str> = text.lines().take(100).collect();
        let error = parse_output(&short.join("\n"), "short", &job).unwrap_err();
        assert!(error.contains("rows where the sweep has 726"), "{error}");
        assert!(parse_output("", "empty", &job).is_err());
    }
}
