//! (being written)
use std::path::Path;

pub fn run_cli(_out: &Path, _work: &Path, _limits: &Path, _workers: usize, _only: Option<&str>) -> Result<(), String> {
    Err("sweep is not written yet".to_string())
}
