//! The project's text files read and written with their path in every error.

use std::path::Path;

pub fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))
}

/// Writes `text` to `path`, making its folder first.
pub fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder)
            .map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_file_is_written_into_a_new_folder_and_read_back_and_a_missing_one_fails() {
        let folder = std::env::temp_dir().join(format!("echpole_files_{}", std::process::id()));
        let path = folder.join("inner/report.md");
        write(&path, "text\n").unwrap();
        assert_eq!(read(&path).unwrap(), "text\n");
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(read(&path).unwrap_err().contains("cannot read"));
    }
}

/// Fails unless files can be written under `folder`, before a long run that would write there:
/// the nearest folder of its path that exists must take a file. Nothing is left behind.
pub fn check_writable(folder: &Path) -> Result<(), String> {
    let mut existing = folder;
    while !existing.exists() {
        existing = match existing.parent() {
            Some(parent) if !parent.as_os_str().is_empty() => parent,
            _ => Path::new("."),
        };
        if existing == Path::new(".") {
            break;
        }
    }
    if !existing.is_dir() {
        return Err(format!(
            "the output folder {} cannot be made: {} is not a folder",
            folder.display(),
            existing.display()
        ));
    }
    let probe = existing.join(format!(".echpole-write-check-{}", std::process::id()));
    std::fs::write(&probe, b"").map_err(|e| {
        format!(
            "the output folder {} cannot be written: {e}",
            folder.display()
        )
    })?;
    std::fs::remove_file(&probe).map_err(|e| format!("cannot remove {}: {e}", probe.display()))?;
    Ok(())
}
