use std::path::{Path, PathBuf};
use std::sync::Mutex;

static TEMPORARY: Mutex<Vec<PathBuf>> = Mutex::new(Vec::new());

/// Removes every tracked temporary file on SIGINT, SIGTERM or SIGHUP, then exits with 130.
pub fn install() -> Result<(), String> {
    ctrlc::set_handler(|| {
        if let Ok(paths) = TEMPORARY.lock() {
            for path in paths.iter() {
                let _ = std::fs::remove_file(path);
            }
        }
        eprintln!("hulltab: interrupted");
        std::process::exit(130);
    })
    .map_err(|error| format!("signal handler: {error}"))
}

pub fn track(path: &Path) {
    if let Ok(mut paths) = TEMPORARY.lock() {
        paths.push(path.to_path_buf());
    }
}

pub fn untrack(path: &Path) {
    if let Ok(mut paths) = TEMPORARY.lock() {
        paths.retain(|known| known != path);
    }
}
