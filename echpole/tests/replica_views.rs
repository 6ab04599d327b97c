// The replica buffer cp_opamp as `echpole build` writes it from the hand-made copy of the op-amp's
// sizing: every cell under the replica's own name, the DUM cap among them, and neither the
// Verilog-A model nor the xschem views, which stay the op-amp's.
mod common;

use std::path::Path;
use std::process::{Command, Output};

const SIZED: &str = "tests/cases/replica/cp_opamp.toml";
const LIMITS: &str = "signoff/chargepump.limits.toml";
const CELLS: [&str; 7] = [
    "cp_opamp_pair",
    "cp_opamp_mirror",
    "cp_opamp_rc",
    "cp_opamp_cc",
    "cp_opamp_bias",
    "cp_dum_cap",
    "cp_opamp",
];

fn build(out: &Path, only: Option<&str>) -> Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_echpole"));
    command
        .current_dir(common::root())
        .args(["build", "--sized", SIZED, "--limits", LIMITS, "--out"])
        .arg(out);
    if let Some(cell) = only {
        command.args(["--only", cell]);
    }
    command.output().unwrap()
}

fn named(extension: &str, cells: &[&str]) -> Vec<String> {
    let mut names: Vec<String> = cells.iter().map(|c| format!("{c}.{extension}")).collect();
    names.sort();
    names
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

#[test]
fn every_replica_view_carries_the_replica_name() {
    let out = common::scratch("replica");
    let built = build(&out, None);
    let printed = String::from_utf8_lossy(&built.stdout).into_owned();
    assert!(
        built.status.success(),
        "{printed}{}",
        String::from_utf8_lossy(&built.stderr)
    );

    // the files
    assert_eq!(common::files(&out), ["gds", "lef", "netlist"]);
    assert_eq!(common::files(&out.join("netlist")), named("spice", &CELLS));
    assert_eq!(common::files(&out.join("gds")), named("gds", &CELLS));
    assert_eq!(common::files(&out.join("lef")), ["cp_opamp.lef"]);
    let skipped: Vec<&str> = printed
        .lines()
        .filter(|line| line.contains("Verilog-A"))
        .collect();
    assert_eq!(skipped.len(), 1, "{printed}");
    assert!(skipped[0].starts_with("cp_opamp: "), "{printed}");

    // each netlist names its generator and specification, and its subcircuit is the cell
    for cell in CELLS {
        let text = read(&out.join(format!("netlist/{cell}.spice")));
        let lines: Vec<&str> = text.lines().collect();
        let generator =
            format!("* {cell}: written by echpole build from echpole/src/layout/cells/");
        assert!(lines[0].starts_with(&generator), "{text}");
        assert!(lines[0].ends_with(".rs; do not edit"), "{text}");
        assert!(
            lines[1].starts_with("* sized from signoff/opamp.limits.toml for CL 1 pF"),
            "{text}"
        );
        assert!(lines[2].starts_with(&format!(".subckt {cell} ")), "{text}");
        assert_eq!(text.matches(".subckt ").count(), 1, "{text}");

        let gds = std::fs::read(out.join(format!("gds/{cell}.gds"))).unwrap();
        let library = gds21::GdsLibrary::from_bytes(gds).unwrap();
        let structs: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(structs, [cell]);
    }
    let dum_cap = read(&out.join("netlist/cp_dum_cap.spice"));
    assert!(dum_cap.contains(".subckt cp_dum_cap TOP BOTTOM\n"));
    assert!(dum_cap.contains("echpole/src/layout/cells/cc.rs"));

    // the top cell holds the replica's subcells, each once, and not the DUM cap
    let top = read(&out.join("netlist/cp_opamp.spice"));
    let subcells: Vec<&str> = top
        .lines()
        .filter(|l| l.starts_with('X') && !l.contains(" sg13_lv_"))
        .filter_map(|l| l.split_whitespace().last())
        .collect();
    assert_eq!(subcells, CELLS[..5], "{top}");

    // the LEF abstract
    let lef = read(&out.join("lef/cp_opamp.lef"));
    let lines: Vec<&str> = lef.lines().collect();
    assert_eq!(
        lines[0],
        "# cp_opamp: written by echpole build from echpole/src/views/lef.rs; do not edit"
    );
    assert!(lines[1].starts_with("# sized from signoff/opamp.limits.toml"));
    assert!(lef.contains("MACRO cp_opamp\n"), "{lef}");
    assert!(!lef.contains("MACRO opamp"), "{lef}");

    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn only_builds_one_replica_cell_by_its_own_name() {
    let out = common::scratch("replica_only");
    let built = build(&out, Some("cp_dum_cap"));
    assert!(
        built.status.success(),
        "{}",
        String::from_utf8_lossy(&built.stderr)
    );
    assert_eq!(common::files(&out), ["gds", "netlist"]);
    assert_eq!(common::files(&out.join("netlist")), ["cp_dum_cap.spice"]);
    assert_eq!(common::files(&out.join("gds")), ["cp_dum_cap.gds"]);
    std::fs::remove_dir_all(&out).unwrap();

    // the op-amp's names are none of the replica's
    let refused = build(&out, Some("opamp_cc"));
    let said = String::from_utf8_lossy(&refused.stderr);
    assert!(!refused.status.success());
    assert!(said.contains("no cell opamp_cc"), "{said}");
    assert!(said.contains("cp_opamp_cc"), "{said}");
    assert!(!out.exists());
}
