use std::fs;
use std::path::{Path, PathBuf};

use rusqlite::{params, Connection, OptionalExtension};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

use super::pool::Limits;
use super::session::point_commands;
use super::{Circuit, Point, PointError, PointResult};

const SCHEMA_VERSION: i64 = 1;

// KEY

/// Everything outside the circuit and the point that changes what ngspice computes.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KeyContext {
    pub model_digest: String, // SHA-256 over every reached model file's path and content
    pub init: Vec<String>,
    pub ngspice_version: String,
    pub limits: Limits,
    pub measurement_version: u32,
}

impl KeyContext {
    pub fn new(
        lib_file: &Path,
        section: &str,
        init: Vec<String>,
        ngspice_version: String,
        limits: Limits,
        measurement_version: u32,
    ) -> Result<KeyContext, String> {
        Ok(KeyContext { model_digest: model_digest(lib_file, section)?, init, ngspice_version, limits, measurement_version })
    }
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|byte| format!("{byte:02x}")).collect()
}

pub fn model_digest(lib_file: &Path, section: &str) -> Result<String, String> {
    let mut hasher = Sha256::new();
    for file in model_files(lib_file, section)? {
        let content = fs::read(&file).map_err(|error| format!("{}: {error}", file.display()))?;
        let path = file.to_string_lossy();
        hasher.update((path.len() as u64).to_le_bytes());
        hasher.update(path.as_bytes());
        hasher.update((content.len() as u64).to_le_bytes());
        hasher.update(&content);
    }
    Ok(hex(&hasher.finalize()))
}

/// Hex SHA-256 of exactly what ngspice runs for the point, plus its context.
pub fn key(circuit: &Circuit, point: &Point, context: &KeyContext) -> String {
    let mut text = String::new();
    text.push_str(&circuit.text);
    text.push_str("\n.end\n");
    for command in point_commands(point) {
        text.push_str(&command);
        text.push('\n');
    }
    text.push_str(&serde_json::to_string(&point.measurement).expect("plain data serialises"));
    text.push('\n');
    text.push_str(&serde_json::to_string(context).expect("plain data serialises"));
    hex(&Sha256::digest(text.as_bytes()))
}

// MODEL FILES

fn directive(line: &str) -> Option<(String, Vec<String>)> {
    let line = line.trim();
    if !line.starts_with('.') {
        return None;
    }
    let mut words = line.split_whitespace();
    let name = words.next()?.to_ascii_lowercase();
    let args = words
        .take_while(|word| !word.starts_with(';') && !word.starts_with('$'))
        .map(|word| word.trim_matches(|c| c == '"' || c == '\'').to_string())
        .collect();
    Some((name, args))
}

fn resolve(base: &Path, name: &str) -> PathBuf {
    let path = Path::new(name);
    if path.is_absolute() {
        path.to_path_buf()
    } else {
        base.parent().unwrap_or(Path::new(".")).join(path)
    }
}

/// Every file that `.lib LIB_FILE SECTION` reaches, in reading order, each once.
pub fn model_files(lib_file: &Path, section: &str) -> Result<Vec<PathBuf>, String> {
    let mut files = Vec::new();
    let mut stack = Vec::new();
    visit(lib_file, Some(section), &mut files, &mut stack)?;
    Ok(files)
}

fn visit(file: &Path, section: Option<&str>, files: &mut Vec<PathBuf>, stack: &mut Vec<(PathBuf, Option<String>)>) -> Result<(), String> {
    let text = fs::read_to_string(file).map_err(|error| format!("{}: {error}", file.display()))?;
    let entry = (file.to_path_buf(), section.map(str::to_ascii_lowercase));
    if stack.contains(&entry) {
        return Err(format!("{} includes itself", file.display()));
    }
    if !files.iter().any(|known| known == file) {
        files.push(file.to_path_buf());
    }
    stack.push(entry);

    // With a section, only its body counts; without one, everything outside section bodies.
    let mut inside: Option<String> = None;
    let mut found = section.is_none();
    for line in text.lines() {
        let Some((name, args)) = directive(line) else { continue };
        match (name.as_str(), args.len()) {
            (".lib", 1) => inside = Some(args[0].to_ascii_lowercase()),
            (".endl", _) => inside = None,
            _ => {}
        }
        let active = match section {
            Some(wanted) => inside.as_deref() == Some(wanted.to_ascii_lowercase().as_str()),
            None => inside.is_none(),
        };
        if !active {
            continue;
        }
        found = true;
        match (name.as_str(), args.len()) {
            (".include" | ".inc", count) if count >= 1 => visit(&resolve(file, &args[0]), None, files, stack)?,
            (".lib", count) if count >= 2 => visit(&resolve(file, &args[0]), Some(&args[1]), files, stack)?,
            (".include" | ".inc", _) => return Err(format!("{}: {} without a file", file.display(), line.trim())),
            _ => {}
        }
    }
    stack.pop();

    if !found {
        return Err(format!("{}: no section {}", file.display(), section.unwrap_or("")));
    }
    Ok(())
}

// STORE

pub struct Cache {
    connection: Connection,
}

impl Cache {
    /// Opens or creates the cache file; its folder must exist.
    pub fn open(path: &Path) -> Result<Cache, String> {
        let fail = |error: rusqlite::Error| format!("cache {}: {error}", path.display());
        let connection = Connection::open(path).map_err(fail)?;
        let version: i64 = connection.query_row("PRAGMA user_version", [], |row| row.get(0)).map_err(fail)?;
        let tables: i64 = connection
            .query_row("SELECT count(*) FROM sqlite_master", [], |row| row.get(0))
            .map_err(fail)?;
        if tables == 0 {
            connection
                .execute_batch(&format!(
                    "CREATE TABLE results (key TEXT PRIMARY KEY, result TEXT NOT NULL);
                     PRAGMA user_version = {SCHEMA_VERSION};"
                ))
                .map_err(fail)?;
        } else if version != SCHEMA_VERSION {
            return Err(format!("cache {}: schema version {version}, expected {SCHEMA_VERSION}", path.display()));
        }
        connection.prepare("SELECT key, result FROM results LIMIT 1").map_err(fail)?;
        Ok(Cache { connection })
    }

    pub fn get(&self, key: &str) -> Result<Option<PointResult>, String> {
        let stored: Option<String> = self
            .connection
            .query_row("SELECT result FROM results WHERE key = ?1", params![key], |row| row.get(0))
            .optional()
            .map_err(|error| format!("cache read: {error}"))?;
        match stored {
            None => Ok(None),
            Some(text) => serde_json::from_str(&text)
                .map(Some)
                .map_err(|error| format!("cache entry {key} is garbled: {error}")),
        }
    }

    /// Stores a result; count-limit and worker-exit failures are skipped.
    pub fn put(&self, key: &str, result: &PointResult) -> Result<bool, String> {
        if !storable(result) {
            return Ok(false);
        }
        let text = serde_json::to_string(result).map_err(|error| error.to_string())?;
        self.connection
            .execute("INSERT OR REPLACE INTO results (key, result) VALUES (?1, ?2)", params![key, text])
            .map_err(|error| format!("cache write: {error}"))?;
        Ok(true)
    }
}

pub fn storable(result: &PointResult) -> bool {
    !matches!(result, Err(PointError::CountLimit(_)) | Err(PointError::WorkerExit(_)))
}
