use std::fs::{File, OpenOptions};
use std::io::{self, IsTerminal};
use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard};

static TEMPORARY: Mutex<Vec<PathBuf>> = Mutex::new(Vec::new());

fn tracked() -> MutexGuard<'static, Vec<PathBuf>> {
    TEMPORARY.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

/// Removes every tracked temporary file on SIGINT, SIGTERM or SIGHUP, then exits with 130.
pub fn install() -> Result<(), String> {
    ctrlc::set_handler(|| {
        // The list stays locked through the exit, so the main thread cannot create and track
        // a further file after the sweep.
        let paths = tracked();
        if std::io::stderr().is_terminal() {
            eprintln!();
        }
        for path in paths.iter() {
            if std::fs::remove_file(path).is_ok() {
                eprintln!("hulltab: {} removed", path.display());
            }
        }
        eprintln!("hulltab: interrupted");
        std::process::exit(130);
    })
    .map_err(|error| format!("signal handler: {error}"))
}

/// Creates (or truncates) a temporary file for reading and writing, and tracks it under one
/// lock, so an interrupt either finds the file tracked or finds no file.
pub fn create(path: &Path) -> io::Result<File> {
    let mut paths = tracked();
    let file = OpenOptions::new().read(true).write(true).create(true).truncate(true).open(path)?;
    paths.push(path.to_path_buf());
    Ok(file)
}

/// Tracks a file that another tool creates. Call it before the file exists, so that no moment
/// is left uncovered.
pub fn track(path: &Path) {
    tracked().push(path.to_path_buf());
}

pub fn untrack(path: &Path) {
    tracked().retain(|known| known != path);
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn created_files_are_tracked_until_untracked() {
        let path = std::env::temp_dir().join(format!("hulltab-cleanup-{}.tmp", std::process::id()));
        let file = create(&path).unwrap();
        drop(file);
        assert!(tracked().contains(&path));
        untrack(&path);
        assert!(!tracked().contains(&path));
        std::fs::remove_file(&path).unwrap();

        let missing = std::env::temp_dir().join("hulltab-cleanup-nokit/none.tmp");
        assert!(create(&missing).is_err());
        assert!(!tracked().contains(&missing));
    }
}
