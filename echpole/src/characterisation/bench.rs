//! Our sign-off benches run by ngspice outside sign-off, for the tests that hold the sizing's
//! figures to them. A bench deck gets the header that sign-off gives it: the kit's corner
//! libraries for MOS devices, resistors and capacitors, the temperature, the corner's parameters
//! and the cells' netlists. The figures are the lines that the deck prints as `name = number`.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use crate::spec::Corner;

const DECK: &str = "bench.sp";
const CELLS: &str = "cells.spice";

/// The bench's text with the header of `corner` after its title line.
pub fn deck(bench: &str, corner: &Corner, models: &Path) -> Result<String, String> {
    let (title, body) = bench
        .split_once('\n')
        .ok_or("the bench has no line after its title")?;
    if title.trim().is_empty() || title.starts_with('.') || title.starts_with('*') {
        return Err(format!("the bench's first line is not a title: {title}"));
    }
    let mut text = format!("{title}\n");
    let library = |name: &str| models.join(name).display().to_string();
    let _ = writeln!(
        text,
        ".lib {} {}",
        library("cornerMOSlv.lib"),
        corner.mos_lib_section()?
    );
    let _ = writeln!(text, ".lib {} res_typ", library("cornerRES.lib"));
    let _ = writeln!(text, ".lib {} cap_typ", library("cornerCAP.lib"));
    let _ = writeln!(text, ".temp {}", corner.temp);
    let _ = writeln!(text, ".param vdd={}", corner.vdd);
    for (name, value) in &corner.params {
        let _ = writeln!(text, ".param {name}={value}");
    }
    let _ = writeln!(text, ".include {CELLS}");
    text.push_str(body);
    Ok(text)
}

/// Every `name = number` line that the run printed, in order; a name printed twice keeps its
/// last value. A line that names a figure but holds no number fails, as does a run that printed
/// an ngspice error.
pub fn figures(log: &str) -> Result<BTreeMap<String, f64>, String> {
    if let Some(line) = log.lines().find(|l| l.trim_start().starts_with("Error")) {
        return Err(format!("ngspice reported an error: {line}"));
    }
    let mut found = BTreeMap::new();
    for line in log.lines() {
        let Some((name, value)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim();
        let is_name = !name.is_empty()
            && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
            && name.starts_with(|c: char| c.is_ascii_alphabetic());
        if !is_name {
            continue;
        }
        let token = value.split_whitespace().next().unwrap_or("");
        let number: f64 = token
            .parse()
            .map_err(|_| format!("{name} is not a number: {line}"))?;
        if !number.is_finite() {
            return Err(format!("{name} is not finite: {line}"));
        }
        found.insert(name.to_string(), number);
    }
    Ok(found)
}

/// Runs `bench` at `corner` in `folder` with `cells` as the netlist of every cell, and returns
/// the figures it printed. Compiled Verilog-A models in `osdi` are loaded after the kit's own.
pub fn run(
    bench: &Path,
    corner: &Corner,
    cells: &str,
    folder: &Path,
    pdk_root: &Path,
    kit: &str,
    osdi: &[&Path],
) -> Result<BTreeMap<String, f64>, String> {
    let text = std::fs::read_to_string(bench)
        .map_err(|e| format!("cannot read {}: {e}", bench.display()))?;
    let models = pdk_root.join(kit).join("libs.tech/ngspice/models");
    std::fs::create_dir_all(folder)
        .map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    std::fs::write(folder.join(DECK), deck(&text, corner, &models)?)
        .map_err(|e| format!("cannot write the deck in {}: {e}", folder.display()))?;
    std::fs::write(folder.join(CELLS), cells)
        .map_err(|e| format!("cannot write the cells in {}: {e}", folder.display()))?;
    let log = crate::ngspice::run_with_osdi(folder, DECK, pdk_root, kit, osdi)?;
    figures(&log).map_err(|e| format!("{}: {e}", folder.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner() -> Corner {
        Corner {
            name: "ss_hot".to_string(),
            process: "ss".to_string(),
            vdd: 1.2,
            temp: 125.0,
            params: [("cload".to_string(), 1e-12), ("vcm".to_string(), 0.6)]
                .into_iter()
                .collect(),
        }
    }

    #[test]
    fn the_header_follows_the_title_with_the_corner() {
        let text = deck(
            "psrr: a bench\nVDD vdd 0 {vdd}\n.end\n",
            &corner(),
            Path::new("/kit"),
        )
        .unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "psrr: a bench");
        assert_eq!(lines[1], ".lib /kit/cornerMOSlv.lib mos_ss");
        assert!(lines.contains(&".temp 125"));
        assert!(lines.contains(&".param vdd=1.2"));
        assert!(lines.contains(&".param vcm=0.6"));
        assert_eq!(lines[lines.len() - 2], "VDD vdd 0 {vdd}");
    }

    #[test]
    fn a_bench_without_a_title_is_refused() {
        assert!(deck(".lib x\nV1 a 0 1\n", &corner(), Path::new("/kit")).is_err());
        assert!(deck("only a title", &corner(), Path::new("/kit")).is_err());
    }

    #[test]
    fn printed_figures_are_read_and_garbled_ones_refused() {
        let log = "Doing analysis at TEMP = 27.000000\npsrr_1mhz_db        =  2.788509e+01\nugf_mhz = 34.4\nv(out) = 3\n";
        let found = figures(log).unwrap();
        assert_eq!(found["psrr_1mhz_db"], 27.88509);
        assert_eq!(found["ugf_mhz"], 34.4);
        assert_eq!(found.len(), 2);
        assert!(figures("pm_deg = nan\n").is_err());
        assert!(figures("pm_deg = x\n").is_err());
        assert!(figures("Error: no such vector\npm_deg = 60\n").is_err());
    }
}
