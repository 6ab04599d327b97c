// The charge pump's core as `echpole build --core` writes it from the hand-made description: its
// netlist and GDS alone, the netlist naming its generator and the description it was drawn from.
mod common;

use std::path::Path;
use std::process::{Command, Output};

const DESCRIPTION: &str = "tests/cases/cp_core/cp_core.toml";

fn echpole(args: &[&str], out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_echpole"))
        .current_dir(common::root())
        .args(args)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn the_core_is_drawn_from_its_description_alone() {
    let out = common::scratch("core");
    let built = echpole(&["build", "--core", DESCRIPTION], &out);
    assert!(built.status.success(), "{}", stderr(&built));
    assert_eq!(common::files(&out), ["gds", "netlist"]);
    assert_eq!(common::files(&out.join("netlist")), ["cp_core.spice"]);
    assert_eq!(common::files(&out.join("gds")), ["cp_core.gds"]);

    let text = std::fs::read_to_string(out.join("netlist/cp_core.spice")).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(
        lines[..3],
        [
            "* cp_core: written by echpole build from echpole/src/layout/cells/cp_core.rs; do not edit",
            "* drawn from tests/cases/cp_core/cp_core.toml",
            ".subckt cp_core IREF UP DN VCTRL DUM VDD VSS",
        ]
    );
    assert_eq!(text.matches("\nX").count(), 26, "{text}");

    let gds = std::fs::read(out.join("gds/cp_core.gds")).unwrap();
    let library = gds21::GdsLibrary::from_bytes(gds.clone()).unwrap();
    let structs: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(structs, ["cp_core"]);

    // --only cp_core writes the same views
    let only = out.join("only");
    let again = echpole(
        &["build", "--core", DESCRIPTION, "--only", "cp_core"],
        &only,
    );
    assert!(again.status.success(), "{}", stderr(&again));
    assert_eq!(std::fs::read(only.join("gds/cp_core.gds")).unwrap(), gds);
    assert_eq!(
        std::fs::read_to_string(only.join("netlist/cp_core.spice")).unwrap(),
        text
    );
}

#[test]
fn the_core_and_the_op_amp_are_built_apart() {
    let out = common::scratch("core_apart");
    let other = echpole(&["build", "--core", DESCRIPTION, "--only", "opamp"], &out);
    assert!(!other.status.success());
    assert!(stderr(&other).contains("no cell opamp; --core draws only cp_core"));

    // without --core the op-amp's description is never read
    let args = [
        "build",
        "--sized",
        "no/such/opamp.toml",
        "--only",
        "cp_core",
    ];
    let missing = echpole(&args, &out);
    assert!(!missing.status.success());
    assert!(
        stderr(&missing).contains("give it with --core FILE"),
        "{}",
        stderr(&missing)
    );

    let both = echpole(&["build", "--core", DESCRIPTION, "--sized", "x.toml"], &out);
    assert!(!both.status.success());
    assert!(!out.exists());
}

#[test]
fn a_description_without_a_device_writes_nothing() {
    let out = common::scratch("core_missing");
    std::fs::create_dir_all(&out).unwrap();
    let text = std::fs::read_to_string(common::root().join(DESCRIPTION)).unwrap();
    let description = out.join("cp_core.toml");
    std::fs::write(&description, text.replace("[device.MDNB]", "[device.MDNX]")).unwrap();
    let built = echpole(
        &["build", "--core", description.to_str().unwrap()],
        &out.join("views"),
    );
    assert!(!built.status.success());
    assert!(
        stderr(&built).contains("cp_core has no device MDNX"),
        "{}",
        stderr(&built)
    );
    assert!(!out.join("views").exists());
}
