// Inputs of the sizing as the repository holds them, with the kit of this machine.
// Not every test uses every helper.
#![allow(dead_code)]
use std::path::{Path, PathBuf};

use echpole::sizing::evaluate::{self, Core};
use echpole::sizing::{Choice, Inputs, Sized};
use echpole::units::Siemens;

pub fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("..")
}

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set"))
}

pub fn inputs() -> Inputs {
    let root = root();
    Inputs::load(
        &root.join("signoff/opamp.limits.toml"),
        &root.join("sizing/margins.toml"),
        &root.join("tables"),
        &pdk_root(),
    )
    .unwrap()
}

/// A small design built from one fixed choice, for tests of the model at its operating points.
pub fn small_design(inputs: &Inputs, core: &Core) -> Sized {
    let choice = Choice {
        cc_over_cl: 0.5,
        pair_gm_id: 22.0,
        pair_length_um: 2.0,
        pair_area_um2: 40.0,
        mirror_area_um2: 5.0,
        mirror_gm_id: 8.0,
        mirror_length_um: 0.5,
        stage2_length_um: 0.5,
        tail_length_um: 2.0,
        sink_length_um: 8.0,
        stage2_ratio: 1.5,
        ugf_aim_mhz: 26.0,
        rc_gm6: 4.0,
        gm1: Siemens(2.0 * std::f64::consts::PI * 30e6 * 0.5e-12),
    };
    evaluate::build(inputs, core, &choice).unwrap()
}

/// The op-amp's inputs, the small design and its operating points at every corner.
pub fn small_design_points() -> (Inputs, Sized, Vec<evaluate::Points>) {
    let inputs = inputs();
    let core = evaluate::build_core(&inputs).unwrap();
    let sized = small_design(&inputs, &core);
    let points = inputs
        .limits
        .corners
        .iter()
        .map(|corner| {
            evaluate::points_at(&inputs, &core, &sized, corner, evaluate::ResistorCorner::Typical)
                .unwrap()
        })
        .collect();
    (inputs, sized, points)
}

/// A folder of this test run under the system's temporary folder, `name` in its name; gone
/// before the test writes it.
pub fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("echpole_{name}_{}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    folder
}

/// The names of the files in `folder`, sorted.
pub fn files(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder)
        .unwrap_or_else(|e| panic!("{}: {e}", folder.display()))
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    names.sort();
    names
}
