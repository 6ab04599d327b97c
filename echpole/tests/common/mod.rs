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
