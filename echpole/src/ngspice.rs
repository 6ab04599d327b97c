//! One ngspice run in its own folder, on one thread, with the kit's .spiceinit beside the deck.

use std::path::Path;
use std::process::Command;

pub const LOG: &str = "ngspice.log";

/// Runs `deck` in `folder` and returns what ngspice printed, which is also left in ngspice.log.
/// A run that exits with an error fails.
pub fn run(folder: &Path, deck: &str, pdk_root: &Path, kit: &str) -> Result<String, String> {
    run_with_osdi(folder, deck, pdk_root, kit, &[])
}

/// As `run`, with compiled Verilog-A models loaded after the kit's own.
pub fn run_with_osdi(
    folder: &Path,
    deck: &str,
    pdk_root: &Path,
    kit: &str,
    osdi: &[&Path],
) -> Result<String, String> {
    let init = pdk_root.join(kit).join("libs.tech/ngspice/.spiceinit");
    let mut text = std::fs::read_to_string(&init)
        .map_err(|e| format!("cannot read {}: {e}", init.display()))?;
    for model in osdi {
        if !model.is_file() {
            return Err(format!("the compiled model {} is missing", model.display()));
        }
        text.push_str(&format!("\nosdi {}\n", model.display()));
    }
    let local = folder.join(".spiceinit");
    std::fs::write(&local, text).map_err(|e| format!("cannot write {}: {e}", local.display()))?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .current_dir(folder)
        .env("PDK_ROOT", pdk_root)
        .env("PDK", kit)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("cannot start ngspice in {}: {e}", folder.display()))?;
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    let log_path = folder.join(LOG);
    std::fs::write(&log_path, &log)
        .map_err(|e| format!("cannot write {}: {e}", log_path.display()))?;
    if !output.status.success() {
        let tail: Vec<&str> = log
            .lines()
            .rev()
            .take(5)
            .collect::<Vec<_>>()
            .into_iter()
            .rev()
            .collect();
        return Err(format!(
            "ngspice failed in {} ({}), see {}:\n{}",
            folder.display(),
            output.status,
            log_path.display(),
            tail.join("\n")
        ));
    }
    Ok(log)
}
