use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use echpole::cell::{Cell, Family, Schematic};
use echpole::cells::cp_core::NAME as CORE;
use echpole::design::Design;
use echpole::views::spice::SpiceView;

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
        /// The specification, which names the kit
        #[arg(long, default_value = "signoff/opamp.limits.toml")]
        limits: PathBuf,
        /// One cell only, such as opamp, or cp_core with --core
        #[arg(long)]
        only: Option<String>,
        /// Draws the charge pump's core cp_core from its description, such as
        /// sizing/cp_core.toml, instead of the op-amp's cells
        #[arg(long, conflicts_with_all = ["sized", "limits"])]
        core: Option<PathBuf>,
    },
    /// Sizes the op-amp from the specification, our margins and the gm/ID tables
    Size {
        /// The specification: corners with cload and vcm, and the rows of the benches
        #[arg(long, default_value = "signoff/opamp.limits.toml")]
        limits: PathBuf,
        /// Our margins over the rows, the search's ranges and the layout's wiring
        #[arg(long, default_value = "sizing/margins.toml")]
        margins: PathBuf,
        /// The folder of the gm/ID and flicker tables that `echpole sweep` writes
        #[arg(long, default_value = "tables")]
        tables: PathBuf,
        /// Writes sizing/opamp.toml and reports/opamp_sizing.md under this folder
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// Threads of the search
        #[arg(long, default_value_t = 2)]
        workers: usize,
    },
    /// Sets the sizing's predictions beside the benches of a sign-off run
    Compare {
        /// The predictions that `echpole size` wrote
        #[arg(long, default_value = "build/sizing/opamp_corners.csv")]
        predictions: PathBuf,
        /// The sign-off run's folder
        #[arg(long, default_value = "build/signoff/opamp")]
        signoff: PathBuf,
        /// The model bench's log at every corner, CORNER.log, that `make model-corners` writes
        #[arg(long, default_value = "build/signoff/model")]
        model_runs: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Reports the misses without holding them to the pending list, for a specification
        /// other than the locked one
        #[arg(long)]
        unlisted: bool,
        #[arg(long, default_value = "build/reports/opamp_model_bench.md")]
        out: PathBuf,
    },
    /// Sets the rows after extraction beside the schematic's at every corner
    Postlayout {
        #[arg(long, default_value = "signoff/opamp.limits.toml")]
        limits: PathBuf,
        /// The sign-off run's folder; the schematic runs lie beside it
        #[arg(long, default_value = "build/signoff/opamp")]
        signoff: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        #[arg(long, default_value = "build/reports/opamp_extraction.md")]
        out: PathBuf,
    },
    /// Sets the op-amp's binding rows at every corner and vcm over the VCTRL range, extracted
    /// beside the schematic, with their limits
    VcmRange(StudyFiles),
    /// Sets the replica buffer's rows and the tracking of DUM at every corner and vctrl,
    /// extracted beside the schematic, with their limits
    CpRange(StudyFiles),
    /// Sets the charge pump's mismatch between two VCTRL points beside the hand calculation from
    /// its sources' output conductances, from the cp bench's runs of a sign-off
    CpMismatch {
        #[arg(long, default_value = "build/signoff/chargepump")]
        signoff: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value_t = 0.6)]
        low: f64,
        #[arg(long, default_value_t = 0.9)]
        high: f64,
        #[arg(long, default_value = "build/reports/cp_mismatch.md")]
        out: PathBuf,
    },
    /// Sets Rc and Cc of the sign-off's extracted netlists beside the hand calculation
    Passives {
        #[arg(long, default_value = "build/sizing/opamp.toml")]
        sized: PathBuf,
        #[arg(long, default_value = "signoff/opamp.limits.toml")]
        limits: PathBuf,
        /// The extracted netlists of opamp_rc and opamp_cc
        #[arg(long, default_value = "build/signoff/opamp/netlists")]
        netlists: PathBuf,
        /// Run folder of the ngspice deck
        #[arg(long, default_value = "build/passives")]
        work: PathBuf,
        #[arg(long, default_value = "build/reports/opamp_passives.md")]
        out: PathBuf,
    },
    /// Sums the wiring capacitance of nets in an extracted netlist, their pieces included
    Wiring {
        /// The flat extracted netlist of the op-amp
        #[arg(long, default_value = "build/signoff/opamp/netlists/opamp.spice")]
        netlist: PathBuf,
        /// A net to count; n1 and the mirror node unless given
        #[arg(long = "net", default_values_t = [String::from("n1"), String::from("mir")])]
        nets: Vec<String>,
        /// The sized description, whose M5 and M7 currents load the foot net
        #[arg(long, default_value = "build/sizing/opamp.toml")]
        sized: PathBuf,
    },
    /// Runs the ac bench over a grid of Rc·gm6 and Cc at tt and at the corner of the least phase
    /// margin, beside the sizing model
    Compensation {
        #[arg(long, default_value = "signoff/opamp.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "sizing/margins.toml")]
        margins: PathBuf,
        #[arg(long, default_value = "tables")]
        tables: PathBuf,
        #[arg(long, default_value = "benches/ac.sp")]
        bench: PathBuf,
        /// Folder of the run folders, one per corner and variant
        #[arg(long, default_value = "build/compensation")]
        work: PathBuf,
        /// Writes compensation_sweep.md, compensation_sweep.csv and its plot
        /// compensation_sweep.svg into this folder
        #[arg(long, default_value = "doc")]
        out: PathBuf,
        /// Threads of the search and ngspice runs at once, each on one thread
        #[arg(long, default_value_t = 2)]
        workers: usize,
        /// Draws compensation_sweep.svg again from the compensation_sweep.csv in --out, without
        /// sizing or running the sweep
        #[arg(long)]
        plot_only: bool,
    },
    /// Writes the datasheet of a configuration from its last sign-off run, with its plots
    Datasheet {
        /// The sign-off configuration, such as signoff/opamp.toml
        config: PathBuf,
        /// The project's root, which holds build/signoff/NAME and signoff/pending
        #[arg(long, default_value = ".")]
        root: PathBuf,
        /// Writes NAME_datasheet.md and datasheet/NAME_*.svg into this folder
        #[arg(long, default_value = "doc")]
        out: PathBuf,
        /// A copy of the committed datasheet and plots, laid out as --out is; after writing,
        /// fails when a figure or plot differs from it, the run's commit and date aside
        #[arg(long)]
        against: Option<PathBuf>,
    },
    /// Netlists the xschem testbench with xschem, runs it at tt and holds its DC loop gain and
    /// offset to the nominal figures of the schematic's ac and dc benches
    Testbench {
        #[arg(long, default_value = "xschem/opamp_tb.sch")]
        schematic: PathBuf,
        /// xschem's configuration: the kit's, with the folder of the symbol
        #[arg(long, default_value = "xschem/xschemrc")]
        rcfile: PathBuf,
        /// Where `signoff sim signoff/opamp.toml ac dc --corner tt --samples 0 --schematic`
        /// left the run of each bench
        #[arg(long, default_value = "build/signoff/opamp.sim.ac+dc/spec")]
        reference: PathBuf,
        /// Run folder of xschem and ngspice
        #[arg(long, default_value = "build/xschem/testbench")]
        work: PathBuf,
        /// The specification, which names the kit
        #[arg(long, default_value = "signoff/opamp.limits.toml")]
        limits: PathBuf,
    },
    /// Sweeps every device kind at every corner into gm/ID tables, or into the flicker-noise table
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
        /// Writes the flicker-noise table flicker.tsv of every kind and corner instead
        #[arg(long, conflicts_with = "only")]
        flicker: bool,
    },
}

/// The files of a VCTRL-range study, STUDY being vcm_range or cp_range.
#[derive(Args)]
struct StudyFiles {
    /// The study [default: signoff/STUDY.toml]
    #[arg(long)]
    config: Option<PathBuf>,
    /// The spec/ folders of `signoff sim signoff/STUDY.toml ...`, extracted and with
    /// --schematic, as extracted/ and schematic/ [default: build/STUDY]
    #[arg(long)]
    runs: Option<PathBuf>,
    #[arg(long, default_value = "signoff/pending")]
    pending: PathBuf,
    /// The table [default: build/STUDY/STUDY.md]
    #[arg(long)]
    out: Option<PathBuf>,
}

impl StudyFiles {
    fn run(self, kind: &'static echpole::vctrl_range::Kind) -> Result<(), String> {
        echpole::vctrl_range::run_cli(
            kind,
            &self.config.unwrap_or_else(|| kind.config()),
            &self.runs.unwrap_or_else(|| kind.runs()),
            &self.pending,
            &self.out.unwrap_or_else(|| kind.table_file()),
        )
    }
}

/// `text` with a comment line after its first that names the specification it was sized for.
fn with_origin(text: &str, comment: &str, sized_for: Option<&str>) -> String {
    match (sized_for, text.split_once('\n')) {
        (Some(words), Some((first, rest))) => format!("{first}\n{comment} {words}\n{rest}"),
        _ => text.to_string(),
    }
}

fn build_netlist(cell: &impl Schematic, out: &Path, sized_for: Option<&str>) -> Result<(), String> {
    let path = out.join("netlist").join(format!("{}.spice", cell.name()));
    echpole::files::write(&path, &with_origin(&cell.spice(), "*", sized_for))?;
    println!(
        "{}: {} instances, {}",
        cell.name(),
        cell.instances().len(),
        path.display()
    );
    Ok(())
}

fn build_cell(cell: &impl Cell, out: &Path, sized_for: Option<&str>) -> Result<(), String> {
    build_netlist(cell, out, sized_for)?;
    let layout = cell.layout()?;
    let gds = out.join("gds").join(format!("{}.gds", cell.name()));
    fs::create_dir_all(gds.parent().unwrap())
        .map_err(|e| format!("cannot create {}: {e}", gds.display()))?;
    layout.write_gds(&gds)?;
    println!(
        "{}: {} shapes, {}",
        cell.name(),
        layout.shapes.len(),
        gds.display()
    );
    Ok(())
}

/// The op-amp's LEF abstract, with the kind of every pin.
fn build_lef(
    cell: &echpole::cells::OpampCell,
    out: &Path,
    sized_for: Option<&str>,
) -> Result<(), String> {
    use echpole::cells::OpampPin;
    use echpole::views::lef::PinKind;
    let kinds: Vec<(&str, PinKind)> = <OpampPin as echpole::cell::PinSet>::ALL
        .iter()
        .map(|pin| {
            let kind = match pin {
                OpampPin::Vinp | OpampPin::Vinn => PinKind::AnalogInput,
                OpampPin::Vout => PinKind::AnalogTristate,
                OpampPin::En => PinKind::DigitalInput,
                OpampPin::Vdd => PinKind::Power,
                OpampPin::Vss => PinKind::Ground,
            };
            (echpole::cell::PinSet::name(*pin), kind)
        })
        .collect();
    let text = echpole::views::lef::block(&cell.layout()?, &kinds, "echpole/src/views/lef.rs")?;
    let path = out.join("lef").join(format!("{}.lef", cell.name()));
    echpole::files::write(&path, &with_origin(&text, "#", sized_for))?;
    println!("{}: {}", cell.name(), path.display());
    Ok(())
}

/// The Verilog-A model and its card at every corner.
fn build_model(sized: &Path, out: &Path) -> Result<(), String> {
    use echpole::views::verilog_a;
    let description = echpole::design::SizedDescription::load(sized)?;
    let origin = "echpole build (views/verilog_a.rs)";
    let sized_for = description.sized_for();
    let cards = verilog_a::cards(
        &description.model,
        &format!("{origin} from {}", sized.display()),
    )?;
    let folder = out.join("va");
    let source = with_origin(&verilog_a::source(origin), "//", sized_for.as_deref());
    echpole::files::write(&folder.join("opamp.va"), &source)?;
    let cards = with_origin(&cards, "*", sized_for.as_deref());
    echpole::files::write(&folder.join("opamp_cards.spice"), &cards)?;
    println!("opamp: {}", folder.display());
    Ok(())
}

/// The op-amp's xschem symbol and its testbench at tt, which includes every cell's netlist. The
/// symbol is the same for every specification, and the testbench names the one it was sized for.
fn build_xschem(
    opamp: &echpole::cells::OpampCell,
    cells: &[&str],
    limits: &echpole::spec::Limits,
    out: &Path,
    sized_for: Option<&str>,
) -> Result<(), String> {
    use echpole::views::xschem;
    let name = opamp.name();
    let corner = limits.corner(xschem::CORNER)?;
    let folder = out.join("xschem");
    echpole::files::write(
        &folder.join(xschem::symbol_file(name)),
        &xschem::symbol(name),
    )?;
    let testbench = xschem::testbench(name, cells, corner)?;
    echpole::files::write(
        &folder.join(xschem::testbench_file(name)),
        &with_origin(&testbench, "*", sized_for),
    )?;
    println!("{name}: {}", folder.display());
    Ok(())
}

fn build(out: &Path, sized: &Path, limits: &Path, only: Option<&str>) -> Result<(), String> {
    if only == Some(CORE) {
        return Err(format!(
            "{CORE} is drawn from a description of its own: give it with --core FILE"
        ));
    }
    let limits = echpole::spec::Limits::load(limits)?;
    let cards = echpole::kit::Cards::load(&pdk_root()?, &limits.kit)?;
    let description = echpole::design::SizedDescription::load(sized)?;
    let design = Design::from_sized(&description, &cards)
        .map_err(|e| format!("{}: {e}", sized.display()))?;
    let sized_for = description.sized_for();
    let sized_for = sized_for.as_deref();
    let names = design.names();
    if let Some(name) = only {
        if !names.contains(&name) {
            return Err(format!(
                "no cell {name}; the cells are {}",
                names.join(", ")
            ));
        }
    }
    let wanted = |name: &str| only.map_or(true, |o| o == name);
    if wanted(design.pair.name()) {
        build_cell(&design.pair, out, sized_for)?;
    }
    if wanted(design.mirror.name()) {
        build_cell(&design.mirror, out, sized_for)?;
    }
    if wanted(design.rc.name()) {
        build_cell(&design.rc, out, sized_for)?;
    }
    if wanted(design.cc.name()) {
        build_cell(&design.cc, out, sized_for)?;
    }
    if wanted(design.bias.name()) {
        build_cell(&design.bias, out, sized_for)?;
    }
    if let Some(dum_cap) = &design.dum_cap {
        if wanted(dum_cap.name()) {
            build_cell(dum_cap, out, sized_for)?;
        }
    }
    if wanted(design.opamp.name()) {
        build_cell(&design.opamp, out, sized_for)?;
        build_lef(&design.opamp, out, sized_for)?;
    }
    if only.is_none() {
        if design.family() == Family::Opamp {
            build_model(sized, out)?;
            build_xschem(&design.opamp, &names, &limits, out, sized_for)?;
        } else {
            println!(
                "{}: no Verilog-A model or xschem views, which are the op-amp's alone",
                design.opamp.name()
            );
        }
    }
    Ok(())
}

/// The charge pump's core, whose netlist names the description it was drawn from.
fn build_core(out: &Path, description: &Path, only: Option<&str>) -> Result<(), String> {
    if let Some(name) = only.filter(|name| *name != CORE) {
        return Err(format!("no cell {name}; --core draws only {CORE}"));
    }
    let cell = echpole::core_description::CoreDescription::load(description)?
        .cell()
        .map_err(|e| format!("{}: {e}", description.display()))?;
    let origin = format!("drawn from {}", description.display());
    build_cell(&cell, out, Some(&origin))
}

fn passives(
    sized: &Path,
    limits: &Path,
    netlists: &Path,
    work: &Path,
    out: &Path,
) -> Result<(), String> {
    let limits = echpole::spec::Limits::load(limits)?;
    let root = pdk_root()?;
    let cards = echpole::kit::Cards::load(&root, &limits.kit)?;
    let design = Design::load(sized, &cards)?;
    echpole::extracted::run_cli(&design, &cards, &root, &limits.kit, netlists, work, out)
}

/// The compensation sweep's plot drawn again from its committed CSV, against the phase-margin
/// row's floor.
fn compensation_plot(limits: &Path, out: &Path) -> Result<(), String> {
    let floor = echpole::spec::Limits::load(limits)?.min_of("phase_margin")?;
    let points = echpole::compensation::plot_files(out, floor)?;
    println!(
        "compensation: {points} points, {}",
        out.join("compensation_sweep.svg").display()
    );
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
    let mut inputs = echpole::sizing::Inputs::load(limits, margins, tables, &pdk_root()?)?;
    let cell = inputs.cell();
    echpole::files::check_writable(out)?;
    if inputs.replica.is_some() {
        // DUM's load from the pump's core, in ngspice, before the search that reads it
        let work = out.join("sizing").join(format!("{cell}_load"));
        echpole::sizing::replica::measure_load(
            &mut inputs,
            Path::new("."),
            &pdk_root()?,
            &work,
            workers,
        )?;
    }
    inputs.load_capacitance()?;
    inputs.check_family()?;
    let mut outcome = echpole::sizing::search::search(&inputs, workers)?;
    let description = echpole::sizing::report::description(&inputs, &outcome)?;
    if inputs.replica.is_some() {
        let work = out.join("sizing").join(format!("{cell}_range"));
        echpole::sizing::replica::run_range(
            &inputs,
            &mut outcome,
            &description,
            &pdk_root()?,
            &work,
            workers,
        )?;
    }
    echpole::files::write(
        &out.join("sizing").join(format!("{cell}.toml")),
        &description,
    )?;
    echpole::files::write(
        &out.join("reports").join(format!("{cell}_sizing.md")),
        &echpole::sizing::report::markdown(&inputs, &outcome),
    )?;
    echpole::files::write(
        &out.join("sizing").join(format!("{cell}_corners.csv")),
        &echpole::sizing::report::corners_csv(&inputs, &outcome)?,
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
        Command::Build {
            out,
            sized,
            limits,
            only,
            core,
        } => match core {
            Some(core) => build_core(&out, &core, only.as_deref()),
            None => build(&out, &sized, &limits, only.as_deref()),
        },
        Command::Size {
            limits,
            margins,
            tables,
            out,
            workers,
        } => size(&limits, &margins, &tables, &out, workers),
        Command::Compare {
            predictions,
            signoff,
            model_runs,
            pending,
            unlisted,
            out,
        } => echpole::compare::run_cli(
            &predictions,
            &signoff,
            &model_runs,
            (!unlisted).then_some(pending.as_path()),
            &out,
        ),
        Command::Postlayout {
            limits,
            signoff,
            pending,
            out,
        } => echpole::spec::Limits::load(&limits)
            .and_then(|limits| echpole::postlayout::run_cli(&limits, &signoff, &pending, &out)),
        Command::VcmRange(files) => files.run(&echpole::vctrl_range::OPAMP),
        Command::CpRange(files) => files.run(&echpole::vctrl_range::CP_OPAMP),
        Command::CpMismatch {
            signoff,
            corner,
            low,
            high,
            out,
        } => echpole::cp_mismatch::run_cli(&signoff, &corner, low, high, &out),
        Command::Passives {
            sized,
            limits,
            netlists,
            work,
            out,
        } => passives(&sized, &limits, &netlists, &work, &out),
        Command::Wiring {
            netlist,
            nets,
            sized,
        } => echpole::wiring::run_cli(&netlist, &nets, &sized),
        Command::Compensation {
            limits,
            margins,
            tables,
            bench,
            work,
            out,
            workers,
            plot_only,
        } => {
            if plot_only {
                compensation_plot(&limits, &out)
            } else {
                pdk_root().and_then(|root| {
                    echpole::compensation::run_cli(
                        &limits, &margins, &tables, &bench, &work, &out, &root, workers,
                    )
                })
            }
        }
        Command::Datasheet {
            config,
            root,
            out,
            against,
        } => echpole::datasheet::run_cli(&root, &config, &out, against.as_deref()),
        Command::Testbench {
            schematic,
            rcfile,
            reference,
            work,
            limits,
        } => echpole::spec::Limits::load(&limits).and_then(|limits| {
            echpole::characterisation::testbench::run_cli(
                &schematic,
                &rcfile,
                &reference,
                &work,
                &pdk_root()?,
                &limits.kit,
                echpole::views::xschem::CORNER,
            )
        }),
        Command::Sweep {
            out,
            work,
            limits,
            workers,
            only,
            flicker,
        } => {
            if flicker {
                echpole::kit::flicker::run_cli(&out, &work, &limits, workers)
            } else {
                echpole::sweep::run_cli(&out, &work, &limits, workers, only.as_deref())
            }
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("echpole: {message}");
            ExitCode::FAILURE
        }
    }
}
