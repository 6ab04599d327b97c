use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use echpole::cell::Cell;
use echpole::design::Design;

#[derive(Parser)]
#[command(
    name = "echpole",
    about = "Sizes and draws the charge-pump buffer op-amp on IHP SG13G2"
)]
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
        /// The sized description that `echpole size` wrote
        #[arg(long, default_value = "build/sizing/opamp.toml")]
        sized: PathBuf,
    },
    /// Sizes the op-amp from the specification, our margins and the gm/ID tables
    Size {
        #[arg(long, default_value = "signoff/opamp.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "sizing/margins.toml")]
        margins: PathBuf,
        #[arg(long, default_value = "tables")]
        tables: PathBuf,
        /// Writes sizing/opamp.toml and reports/opamp_sizing.md under this folder
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Threads of the search
        #[arg(long, default_value_t = 2)]
        workers: usize,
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
        fs::create_dir_all(folder)
            .map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    }
    fs::write(path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

fn build_cell(cell: &impl Cell, out: &Path) -> Result<(), String> {
    let layout = cell.layout()?;
    let gds = out.join("gds").join(format!("{}.gds", cell.name()));
    fs::create_dir_all(gds.parent().unwrap())
        .map_err(|e| format!("cannot create {}: {e}", gds.display()))?;
    layout.write_gds(&gds)?;
    write(
        &out.join("netlist").join(format!("{}.spice", cell.name())),
        &cell.spice(),
    )?;
    println!(
        "{}: {} shapes, {}",
        cell.name(),
        layout.shapes.len(),
        gds.display()
    );
    Ok(())
}

fn build(out: &Path, sized: &Path) -> Result<(), String> {
    let design = Design::load(sized)?;
    build_cell(&design.pair, out)?;
    build_cell(&design.mirror, out)?;
    Ok(())
}

fn pdk_root() -> Result<PathBuf, String> {
    std::env::var("PDK_ROOT")
        .map(PathBuf::from)
        .map_err(|_| "PDK_ROOT is not set; it names the folder that holds the kit".to_string())
}

fn size(
    limits: &Path,
    margins: &Path,
    tables: &Path,
    out: &Path,
    workers: usize,
) -> Result<(), String> {
    let inputs = echpole::sizing::Inputs::load(limits, margins, tables, &pdk_root()?)?;
    let outcome = echpole::sizing::search::search(&inputs, workers)?;
    write(
        &out.join("sizing").join("opamp.toml"),
        &echpole::sizing::report::description(&outcome),
    )?;
    write(
        &out.join("reports").join("opamp_sizing.md"),
        &echpole::sizing::report::markdown(&inputs, &outcome),
    )?;
    for budget in outcome.budgets.iter().filter(|b| !b.met()) {
        println!(
            "size: {} does not close: {:.2} {} at {}, limit {:.2} {}",
            budget.name, budget.worst, budget.unit, budget.corner, budget.limit, budget.unit
        );
    }
    println!(
        "size: {} choices, {} close every binding budget",
        outcome.tried, outcome.feasible
    );
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Build { out, sized } => build(&out, &sized),
        Command::Size {
            limits,
            margins,
            tables,
            out,
            workers,
        } => size(&limits, &margins, &tables, &out, workers),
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
