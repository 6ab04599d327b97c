use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use echpole::cell::Cell;
use echpole::design::Design;

#[derive(Parser)]
#[command(name = "echpole", about = "Sizes and draws the charge-pump buffer op-amp on IHP SG13G2")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Writes the GDS and SPICE views of every cell
    Build {
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Sweeps every device kind at every corner into gm/ID tables
    Sweep {
        /// Folder of the tables
        #[arg(long, default_value = "tables")]
        out: PathBuf,
        /// Folder of the run folders, one per deck
        #[arg(long, default_value = "build/sweep")]
        work: PathBuf,
        #[arg(long, default_value = "signoff/opamp.limits.toml")]
        limits: PathBuf,
        /// ngspice runs at once, each on one thread
        #[arg(long, default_value_t = 2)]
        workers: usize,
        /// One table only, such as sg13_lv_pmos_tt
        #[arg(long)]
        only: Option<String>,
    },
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    }
    fs::write(path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

fn build_cell(cell: &impl Cell, out: &Path) -> Result<(), String> {
    let layout = cell.layout()?;
    let gds = out.join("gds").join(format!("{}.gds", cell.name()));
    fs::create_dir_all(gds.parent().unwrap()).map_err(|e| format!("cannot create {}: {e}", gds.display()))?;
    layout.write_gds(&gds)?;
    write(&out.join("netlist").join(format!("{}.spice", cell.name())), &cell.spice())?;
    println!("{}: {} shapes, {}", cell.name(), layout.shapes.len(), gds.display());
    Ok(())
}

fn build(out: &Path) -> Result<(), String> {
    let design = Design::placeholder()?;
    build_cell(&design.pair, out)?;
    build_cell(&design.mirror, out)?;
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Build { out } => build(&out),
        Command::Sweep {
            out,
            work,
            limits,
            workers,
            only,
        } => echpole::sweep::run_cli(&out, &work, &limits, workers, only.as_deref()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("echpole: {message}");
            ExitCode::FAILURE
        }
    }
}
