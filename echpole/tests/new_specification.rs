// A new specification is checked before the search: a load that is not positive, loads that
// differ between corners, a specification outside the family and an output folder that cannot be
// written each fail `echpole size` with a message that names it, and leave nothing in the output
// folder. The family's bound on CL times the UGF limit is tested just inside and just past it.
mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use echpole::sizing::Inputs;

const BASE: &str = "tests/cases/specs/cl_1p2pf_12mhz.toml";

fn work() -> PathBuf {
    let folder = common::root().join("target/new_specification");
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// The family case CL 1.2 pF and 12 MHz with `edit` applied, written as NAME.limits.toml.
fn spec(name: &str, edit: impl Fn(String) -> String) -> PathBuf {
    let text = std::fs::read_to_string(common::root().join(BASE)).unwrap();
    let path = work().join(format!("{name}.limits.toml"));
    std::fs::write(&path, edit(text)).unwrap();
    path
}

fn inputs(path: &Path) -> Inputs {
    let root = common::root();
    Inputs::load(
        path,
        &root.join("sizing/margins.toml"),
        &root.join("tables"),
        &common::pdk_root(),
    )
    .unwrap()
}

/// Runs `echpole size` and returns its exit status and what it printed on stderr.
fn size(limits: &Path, out: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_echpole"))
        .current_dir(common::root())
        .args(["size", "--workers", "1", "--limits"])
        .arg(limits)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

fn ugf(limit_mhz: &str) -> impl Fn(String) -> String + '_ {
    move |text: String| text.replace("min = 12\n", &format!("min = {limit_mhz}\n"))
}

#[test]
fn each_bad_input_fails_naming_it_and_writes_nothing() {
    let negative = spec("negative_load", |t| {
        t.replace("cload = 1.2e-12", "cload = -1.2e-12")
    });
    let uneven = spec("uneven_load", |t| {
        t.replacen("cload = 1.2e-12", "cload = 1.5e-12", 1)
    });
    let beyond = spec("beyond_family", ugf("17"));
    let heavy = spec("heavy_load", |t| {
        t.replace("cload = 1.2e-12", "cload = 2.5e-12")
    });
    let good = spec("good", |t| t);
    let blocker = work().join("a_file");
    std::fs::write(&blocker, "not a folder").unwrap();
    let cases: [(&Path, PathBuf, &str); 5] = [
        (
            &negative,
            work().join("out_negative"),
            "cload must be positive",
        ),
        (
            &uneven,
            work().join("out_uneven"),
            "every corner must give the same",
        ),
        (
            &beyond,
            work().join("out_beyond"),
            "above the family's bound of 20 MHz·pF",
        ),
        (&heavy, work().join("out_heavy"), "outside the family"),
        (&good, blocker.join("out"), "cannot be made"),
    ];
    for (limits, out, says) in cases {
        let _ = std::fs::remove_dir_all(&out);
        let (ok, stderr) = size(limits, &out);
        assert!(!ok, "{} passed", limits.display());
        assert!(stderr.contains(says), "{}: {stderr}", limits.display());
        assert!(!out.exists(), "{} was written", out.display());
    }
}

#[test]
fn the_family_bound_holds_just_inside_and_refuses_just_past() {
    // 1.2 pF times 16.6 MHz is 19.92 MHz·pF, times 16.7 MHz 20.04 MHz·pF
    let inside = inputs(&spec("inside_bound", ugf("16.6")));
    assert!(inside.check_family().is_ok());
    let past = inputs(&spec("past_bound", ugf("16.7")));
    let error = past.check_family().unwrap_err();
    assert!(error.contains("20.04 MHz·pF"), "{error}");
    // the loads' own range, just inside and past its ends
    for (load, holds) in [
        ("0.5e-12", true),
        ("0.49e-12", false),
        ("2e-12", true),
        ("2.01e-12", false),
    ] {
        let path = spec(&format!("load_{load}"), |t| {
            ugf("5")(t.replace("cload = 1.2e-12", &format!("cload = {load}")))
        });
        assert_eq!(inputs(&path).check_family().is_ok(), holds, "{load}");
    }
}

#[test]
fn the_sizing_names_the_specification_it_sized_for() {
    let path = spec("named", |t| t);
    let words = inputs(&path).sized_for().unwrap();
    assert!(words.contains("named.limits.toml"), "{words}");
    assert!(
        words.contains("CL 1.2 pF and a UGF limit of 12 MHz"),
        "{words}"
    );
}
