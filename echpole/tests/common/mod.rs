// Inputs of the sizing as the repository holds them, with the kit of this machine.
// Not every test uses every helper.
#![allow(dead_code)]
use std::path::{Path, PathBuf};

use echpole::sizing::Inputs;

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
