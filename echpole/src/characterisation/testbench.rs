//! The xschem testbench netlisted by xschem in batch mode and run by ngspice at tt, its DC loop
//! gain and offset held to the nominal figures of the schematic's ac and dc benches, which
//! `signoff sim signoff/opamp.toml ac dc --corner tt --samples 0 --schematic` leaves in the run
//! log of each bench.

use std::path::{Path, PathBuf};
use std::process::Command;

use crate::bench::figures;

/// Each figure of the testbench, the bench that prints it under the same name, the bound on
/// their difference and its unit.
pub const FIGURES: [(&str, &str, f64, &str); 2] =
    [("dc_gain_db", "ac", 0.1, "dB"), ("vos_mv", "dc", 0.1, "mV")];

/// The netlist that xschem writes into the run folder.
pub const NETLIST: &str = "testbench.spice";

/// The figure `name` that a run printed as `name = number`, from `origin` for the message.
pub fn figure(log: &str, name: &str, origin: &Path) -> Result<f64, String> {
    let found = figures(log).map_err(|e| format!("{}: {e}", origin.display()))?;
    found
        .get(name)
        .copied()
        .ok_or_else(|| format!("{} printed no {name}", origin.display()))
}

/// Netlists `schematic` with xschem in `folder`, under a HOME of its own, and returns the path
/// of the netlist. A missing xschem, a failed run, a netlist not written or an instance without
/// its symbol fails.
pub fn netlist(
    schematic: &Path,
    rcfile: &Path,
    folder: &Path,
    pdk_root: &Path,
    kit: &str,
) -> Result<PathBuf, String> {
    let absolute = |path: &Path| {
        std::fs::canonicalize(path).map_err(|e| format!("cannot find {}: {e}", path.display()))
    };
    let (schematic, rcfile) = (absolute(schematic)?, absolute(rcfile)?);
    let home = folder.join("home");
    std::fs::create_dir_all(home.join(".xschem"))
        .map_err(|e| format!("cannot create {}: {e}", home.display()))?;
    let folder = absolute(folder)?;
    let netlist = folder.join(NETLIST);
    if netlist.exists() {
        std::fs::remove_file(&netlist)
            .map_err(|e| format!("cannot remove {}: {e}", netlist.display()))?;
    }

    // The kit's xschemrc reads PWD, which a process started without a shell may lack, and then
    // stops before our symbol's folder is added, so that the netlist lacks the op-amp.
    let log_path = folder.join("xschem.log");
    let output = Command::new("xschem")
        .args([
            "-n",
            "-s",
            "-q",
            "-x",
            "--tcl",
            "set undo_type memory",
            "--rcfile",
        ])
        .arg(&rcfile)
        .arg("-o")
        .arg(&folder)
        .args(["-N", NETLIST])
        .arg("-l")
        .arg(&log_path)
        .arg(&schematic)
        .current_dir(&folder)
        .env("PWD", &folder)
        .env("HOME", folder.join("home"))
        .env("PDK_ROOT", pdk_root)
        .env("PDK", kit)
        .output()
        .map_err(|e| match e.kind() {
            std::io::ErrorKind::NotFound => format!(
                "xschem is not on this machine; it netlists {}",
                schematic.display()
            ),
            _ => format!("cannot start xschem: {e}"),
        })?;
    let mut log = std::fs::read_to_string(&log_path).unwrap_or_default();
    log.push_str(&String::from_utf8_lossy(&output.stdout));
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(&log_path, &log)
        .map_err(|e| format!("cannot write {}: {e}", log_path.display()))?;
    let first_error = log
        .lines()
        .find(|line| line.to_lowercase().contains("error"))
        .map(|line| format!(" ({})", line.trim()))
        .unwrap_or_default();
    if !output.status.success() {
        return Err(format!(
            "xschem failed on {} ({}){first_error}, see {}",
            schematic.display(),
            output.status,
            log_path.display()
        ));
    }
    let text = std::fs::read_to_string(&netlist).unwrap_or_default();
    if text.is_empty() {
        return Err(format!(
            "xschem wrote no netlist of {} into {}{first_error}, see {}",
            schematic.display(),
            netlist.display(),
            log_path.display()
        ));
    }
    missing_symbols(&text).map_err(|missing| {
        format!(
            "xschem netlisted {} without the symbol of {missing}{first_error}, see {}",
            schematic.display(),
            log_path.display()
        )
    })?;
    Ok(netlist)
}

/// The instances whose symbol xschem could not find. It writes each as a comment (`*  x1 -
/// opamp  IS MISSING !!!!`) and goes on.
fn missing_symbols(netlist: &str) -> Result<(), String> {
    let missing: Vec<&str> = netlist
        .lines()
        .filter(|line| line.starts_with('*') && line.contains("IS MISSING"))
        .filter_map(|line| line.trim_start_matches('*').split_whitespace().next())
        .collect();
    if missing.is_empty() {
        Ok(())
    } else {
        Err(missing.join(", "))
    }
}

/// One figure of the testbench beside the bench's.
#[derive(Clone, Debug, PartialEq)]
pub struct Check {
    pub name: &'static str,
    pub testbench: f64,
    pub reference: f64,
    pub bound: f64,
    pub unit: &'static str,
}

impl Check {
    pub fn holds(&self) -> bool {
        (self.testbench - self.reference).abs() <= self.bound
    }
}

/// Sets what the testbench printed beside the run logs of signoff sim under `reference`
/// (BENCH/CORNER/run.log).
pub fn compare(
    log: &str,
    origin: &Path,
    reference: &Path,
    corner: &str,
) -> Result<Vec<Check>, String> {
    let mut checks = Vec::new();
    for (name, bench, bound, unit) in FIGURES {
        let path = reference.join(bench).join(corner).join("run.log");
        let text = crate::files::read(&path)?;
        checks.push(Check {
            name,
            testbench: figure(log, name, origin)?,
            reference: figure(&text, name, &path)?,
            bound,
            unit,
        });
    }
    Ok(checks)
}

/// Netlists and runs the testbench and fails when a figure is not within its bound of the
/// bench's.
pub fn run_cli(
    schematic: &Path,
    rcfile: &Path,
    reference: &Path,
    work: &Path,
    pdk_root: &Path,
    kit: &str,
    corner: &str,
) -> Result<(), String> {
    if work.exists() {
        std::fs::remove_dir_all(work)
            .map_err(|e| format!("cannot empty {}: {e}", work.display()))?;
    }
    std::fs::create_dir_all(work).map_err(|e| format!("cannot create {}: {e}", work.display()))?;
    let netlist = netlist(schematic, rcfile, work, pdk_root, kit)?;
    println!("testbench: xschem wrote {}", netlist.display());
    let log = crate::ngspice::run(work, NETLIST, pdk_root, kit)?;
    let origin = work.join(crate::ngspice::LOG);

    let checks = compare(&log, &origin, reference, corner)?;
    let mut misses = Vec::new();
    for check in &checks {
        let line = format!(
            "{} = {} on the xschem testbench, {} from signoff sim, {:.4} {} apart (at most {})",
            check.name,
            check.testbench,
            check.reference,
            (check.testbench - check.reference).abs(),
            check.unit,
            check.bound
        );
        println!("testbench: {line}");
        if !check.holds() {
            misses.push(line);
        }
    }
    if misses.is_empty() {
        Ok(())
    } else {
        Err(format!(
            "the xschem testbench misses signoff sim's figures: {}",
            misses.join("; ")
        ))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOG: &str = "Circuit: ** sch_path: xschem/opamp_tb.sch\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nvos_mv = 0.165259\n Reference value :  1.00000e+00\ndc_gain_db = 63.3893\n";

    #[test]
    fn both_figures_are_read_from_a_run() {
        let origin = Path::new("ngspice.log");
        assert_eq!(figure(LOG, "vos_mv", origin).unwrap(), 0.165259);
        assert_eq!(figure(LOG, "dc_gain_db", origin).unwrap(), 63.3893);
    }

    #[test]
    fn a_figure_not_printed_is_named() {
        let log = LOG.replace("dc_gain_db = 63.3893\n", "");
        let error = figure(&log, "dc_gain_db", Path::new("ngspice.log")).unwrap_err();
        assert_eq!(error, "ngspice.log printed no dc_gain_db");
        assert!(figure("", "vos_mv", Path::new("run.log")).is_err());
    }

    #[test]
    fn a_garbled_figure_is_refused() {
        for garbled in [
            "vos_mv = $&vos_mv\n",
            "vos_mv = \n",
            "vos_mv = nan\n",
            "vos_mv = 0.16x\n",
        ] {
            let log = LOG.replace("vos_mv = 0.165259\n", garbled);
            let error = figure(&log, "vos_mv", Path::new("ngspice.log")).unwrap_err();
            assert!(
                error.starts_with("ngspice.log: vos_mv"),
                "{garbled}: {error}"
            );
        }
        let error = figure(
            "Error: no such vector vos_mv\n",
            "vos_mv",
            Path::new("ngspice.log"),
        )
        .unwrap_err();
        assert!(error.contains("ngspice reported an error"), "{error}");
    }

    #[test]
    fn a_missing_run_log_of_signoff_sim_fails() {
        let reference =
            std::env::temp_dir().join(format!("echpole_testbench_{}", std::process::id()));
        let error = compare(LOG, Path::new("ngspice.log"), &reference, "tt").unwrap_err();
        assert!(error.contains("cannot read"), "{error}");
        assert!(error.contains("ac/tt/run.log"), "{error}");
    }

    #[test]
    fn an_instance_whose_symbol_xschem_missed_is_named() {
        let netlist =
            "** sch_path: opamp_tb.sch\n*  x1 -  opamp  IS MISSING !!!!\nVDD vdd GND dc {vdd}\n";
        assert_eq!(missing_symbols(netlist).unwrap_err(), "x1");
        assert!(missing_symbols("x1 inp inn out en vdd GND opamp\n").is_ok());
    }

    #[test]
    fn a_check_holds_within_its_bound_on_either_side() {
        let check = |testbench| Check {
            name: "vos_mv",
            testbench,
            reference: 0.165,
            bound: 0.1,
            unit: "mV",
        };
        assert!(check(0.2).holds());
        assert!(check(0.07).holds());
        assert!(!check(-598.968).holds());
        assert!(!check(0.3).holds());
    }
}
