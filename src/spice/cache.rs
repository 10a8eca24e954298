use std::fs;
use std::path::{Path, PathBuf};

use rusqlite::types::ValueRef;
use rusqlite::{params, Connection, Transaction, TransactionBehavior};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

use super::session::point_commands;
use super::Limits;
use super::{Circuit, Point, PointError, PointResult};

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
        Ok(KeyContext {
            model_digest: model_digest(lib_file, section)?,
            init,
            ngspice_version,
            limits,
            measurement_version,
        })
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

fn visit(
    file: &Path,
    section: Option<&str>,
    files: &mut Vec<PathBuf>,
    stack: &mut Vec<(PathBuf, Option<String>)>,
) -> Result<(), String> {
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

/// Version 1 held no checksums and is converted at open.
const SCHEMA_VERSION: i64 = 2;

/// A row without a checksum, as from a binary of version 1 that still had the file open
/// while it was converted, gets the empty default and so reads as damaged.
const TABLE: &str =
    "CREATE TABLE results (key TEXT PRIMARY KEY, result TEXT NOT NULL, checksum TEXT NOT NULL DEFAULT '')";

/// What the cache holds for a key.
#[derive(Debug, PartialEq)]
pub enum Stored {
    Absent,
    Found(PointResult),
    /// The entry does not match its checksum; the message names the key.
    Damaged(String),
}

pub struct Cache {
    connection: Connection,
    path: PathBuf,
    notice: Option<String>,
}

impl Cache {
    /// Opens or creates the cache file; its folder must exist.
    pub fn open(path: &Path) -> Result<Cache, String> {
        let name = path.display().to_string();
        let fail = |error: rusqlite::Error| format!("cache {name}: {error}");
        let state = match fs::metadata(path) {
            Ok(metadata) if metadata.is_file() && metadata.len() == 0 => Some("is empty"),
            Ok(_) => None,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => Some("does not exist"),
            Err(error) => return Err(format!("cache {name}: {error}")),
        };
        let mut connection = Connection::open(path).map_err(fail)?;

        // PAGE CHECK
        let verdict: String = connection.query_row("PRAGMA quick_check", [], |row| row.get(0)).map_err(fail)?;
        if verdict != "ok" {
            let verdict = verdict.lines().collect::<Vec<_>>().join(" ");
            return Err(format!(
                "cache {name} fails SQLite's quick check: {verdict} (delete the file to start a new cache)"
            ));
        }

        // SCHEMA
        // Creation and conversion run under an immediate lock and read the schema again inside
        // it, so two runs that open one file never both write it.
        let mut notice = None;
        if schema(&connection).map_err(fail)? != (true, SCHEMA_VERSION) {
            let transaction = connection.transaction_with_behavior(TransactionBehavior::Immediate).map_err(fail)?;
            notice = match schema(&transaction).map_err(fail)? {
                (false, 0) => {
                    transaction
                        .execute_batch(&format!("{TABLE}; PRAGMA user_version = {SCHEMA_VERSION};"))
                        .map_err(fail)?;
                    Some(format!("cache {name} {}, so a new cache is made", state.unwrap_or("holds no tables")))
                }
                (true, 1) => Some(format!("cache {name}: {}", convert(&transaction).map_err(fail)?)),
                (true, SCHEMA_VERSION) => None,
                (_, version) => {
                    return Err(format!("cache {name}: schema version {version}, expected {SCHEMA_VERSION}"))
                }
            };
            transaction.commit().map_err(fail)?;
        }
        connection.prepare("SELECT key, result, checksum FROM results LIMIT 1").map_err(fail)?;

        if let Some(notice) = &notice {
            eprintln!("{notice}");
        }
        Ok(Cache { connection, path: path.to_path_buf(), notice })
    }

    /// What was said on stderr at open: a new cache or a converted one.
    pub fn notice(&self) -> Option<&str> {
        self.notice.as_deref()
    }

    pub fn read(&self, key: &str) -> Result<Stored, String> {
        let fail = |error: rusqlite::Error| format!("cache {} read: {error}", self.path.display());
        let mut statement =
            self.connection.prepare_cached("SELECT result, checksum FROM results WHERE key = ?1").map_err(fail)?;
        let mut rows = statement.query(params![key]).map_err(fail)?;
        let Some(row) = rows.next().map_err(fail)? else { return Ok(Stored::Absent) };

        // Damage can leave bytes that are no longer UTF-8, so the checksum is taken over raw bytes.
        let text = match row.get_ref(0).map_err(fail)? {
            ValueRef::Text(bytes) | ValueRef::Blob(bytes) => bytes.to_vec(),
            other => return Ok(Stored::Damaged(format!("cache entry {key} holds a {:?} value", other.data_type()))),
        };
        let stored: Option<String> = row.get(1).ok();
        if stored.as_deref() != Some(checksum(key, &text).as_str()) {
            return Ok(Stored::Damaged(format!("cache entry {key} does not match its checksum")));
        }
        let garbled = |error: String| format!("cache entry {key} is garbled: {error}");
        let text = String::from_utf8(text).map_err(|error| garbled(error.to_string()))?;
        decode(&text).map(Stored::Found).map_err(garbled)
    }

    /// A damaged entry is said on stderr and reads as absent, so the point is simulated again
    /// and its entry replaced.
    pub fn get(&self, key: &str) -> Result<Option<PointResult>, String> {
        match self.read(key)? {
            Stored::Absent => Ok(None),
            Stored::Found(result) => Ok(Some(result)),
            Stored::Damaged(message) => {
                eprintln!("{message}, so the point is simulated again");
                Ok(None)
            }
        }
    }

    /// Stores a result; count-limit and worker-exit failures are skipped.
    pub fn put(&self, key: &str, result: &PointResult) -> Result<bool, String> {
        if !storable(result) {
            return Ok(false);
        }
        let text = encode(result)?;
        let sum = checksum(key, text.as_bytes());
        self.connection
            .execute(
                "INSERT OR REPLACE INTO results (key, result, checksum) VALUES (?1, ?2, ?3)",
                params![key, text, sum],
            )
            .map_err(|error| format!("cache {} write: {error}", self.path.display()))?;
        Ok(true)
    }
}

/// Whether the file holds any table, and its user version.
fn schema(connection: &Connection) -> Result<(bool, i64), rusqlite::Error> {
    let version = connection.query_row("PRAGMA user_version", [], |row| row.get(0))?;
    let tables: i64 = connection.query_row("SELECT count(*) FROM sqlite_master", [], |row| row.get(0))?;
    Ok((tables > 0, version))
}

/// Hex SHA-256 over the key and the stored text, each preceded by its length.
pub fn checksum(key: &str, text: &[u8]) -> String {
    let mut hasher = Sha256::new();
    hasher.update((key.len() as u64).to_le_bytes());
    hasher.update(key.as_bytes());
    hasher.update((text.len() as u64).to_le_bytes());
    hasher.update(text);
    hex(&hasher.finalize())
}

/// Adds a checksum to every entry of a version 1 cache. An entry that is not a result would
/// fail every run that reads it, so it is dropped and simulated again.
fn convert(transaction: &Transaction) -> Result<String, rusqlite::Error> {
    let mut sums = Vec::new();
    let mut dropped = Vec::new();
    {
        let mut statement = transaction.prepare("SELECT rowid, key, result FROM results")?;
        let mut rows = statement.query([])?;
        while let Some(row) = rows.next()? {
            let rowid: i64 = row.get(0)?;
            let key: String = row.get(1)?;
            let text = match row.get_ref(2)? {
                ValueRef::Text(bytes) => std::str::from_utf8(bytes).ok().map(str::to_string),
                _ => None,
            };
            match text.filter(|text| decode(text).is_ok()) {
                Some(text) => sums.push((rowid, checksum(&key, text.as_bytes()))),
                None => dropped.push((rowid, key)),
            }
        }
    }

    transaction.execute_batch("ALTER TABLE results ADD COLUMN checksum TEXT NOT NULL DEFAULT ''")?;
    {
        let mut update = transaction.prepare("UPDATE results SET checksum = ?1 WHERE rowid = ?2")?;
        for (rowid, sum) in &sums {
            update.execute(params![sum, rowid])?;
        }
        let mut delete = transaction.prepare("DELETE FROM results WHERE rowid = ?1")?;
        for (rowid, key) in &dropped {
            eprintln!("cache entry {key} is not a result and is dropped in the conversion");
            delete.execute(params![rowid])?;
        }
    }
    transaction.execute_batch(&format!("PRAGMA user_version = {SCHEMA_VERSION}"))?;
    Ok(format!(
        "schema version 1 converted to {SCHEMA_VERSION}, checksums added to {} entries, {} dropped",
        sums.len(),
        dropped.len()
    ))
}

// ENTRIES

/// One stored result, written to the table as TOML text.
#[derive(Serialize, Deserialize)]
struct Entry {
    result: PointResult,
}

fn encode(result: &PointResult) -> Result<String, String> {
    toml::to_string(&Entry { result: result.clone() }).map_err(|error| format!("cache entry: {error}"))
}

fn decode(text: &str) -> Result<PointResult, String> {
    toml::from_str::<Entry>(text).map(|entry| entry.result).map_err(|error| error.to_string())
}

pub fn storable(result: &PointResult) -> bool {
    !matches!(result, Err(PointError::CountLimit(_)) | Err(PointError::WorkerExit(_)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::{Edge, Figures, InputEdge, Measurement};

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("hulltab-cache-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn limits() -> Limits {
        Limits { max_points: 1000, max_worker_exits: 4, tries: 2 }
    }

    fn circuit() -> Circuit {
        Circuit { name: "rc".into(), text: "rc\nr1 in out 1k\nc1 out 0 1p\n".into() }
    }

    fn point(load: &str) -> Point {
        Point {
            alters: vec![format!("alter c1 {load}")],
            step: 1e-12,
            stop: 1e-8,
            max_step: 1e-11,
            measurement: Measurement::Arc {
                input_node: "in".into(),
                output_node: "out".into(),
                edges: vec![InputEdge { edge: Edge::Rise, start: 1e-9, end: 1.01e-9 }],
                vdd: 1.8,
                thresholds: crate::measure::twenty_eighty(),
            },
        }
    }

    /// A wrapper with one section that includes a model file through a nested `.lib`.
    fn models(dir: &Path) -> PathBuf {
        fs::create_dir_all(dir.join("inner")).unwrap();
        fs::write(
            dir.join("wrapper.lib"),
            ".lib tt\n.lib inner/corner.lib typical\n.endl tt\n.lib ff\n.include absent.spice\n.endl ff\n",
        )
        .unwrap();
        fs::write(dir.join("inner/corner.lib"), "* corner\n.lib typical\n.include \"models.spice\"\n.endl typical\n")
            .unwrap();
        fs::write(dir.join("inner/models.spice"), ".model nch nmos level=1 vto=0.4\n").unwrap();
        dir.join("wrapper.lib")
    }

    fn context(lib: &Path) -> KeyContext {
        KeyContext::new(lib, "tt", vec!["set ngbehavior=hsa".into()], "ngspice-45".into(), limits(), 1).unwrap()
    }

    fn figures() -> PointResult {
        Ok(Figures::Arc(vec![crate::measure::EdgeFigures {
            input_edge: Edge::Rise,
            output_edge: Edge::Fall,
            delay: 1.5e-11,
            slew: 2.5e-11,
        }]))
    }

    #[test]
    fn model_files_follow_nested_libraries_and_includes() {
        let dir = scratch("reach");
        let lib = models(&dir);
        let files = model_files(&lib, "tt").unwrap();
        assert_eq!(files, vec![lib.clone(), dir.join("inner/corner.lib"), dir.join("inner/models.spice")]);

        // the ff section names a file that does not exist
        let error = model_files(&lib, "ff").unwrap_err();
        assert!(error.contains("absent.spice"), "{error}");
        let error = model_files(&lib, "nokit").unwrap_err();
        assert!(error.contains("no section"), "{error}");
        assert!(model_files(&dir.join("missing.lib"), "tt").is_err());
    }

    #[test]
    fn key_changes_with_load_model_file_and_limits() {
        let dir = scratch("key");
        let lib = models(&dir);
        let base = context(&lib);
        let reference = key(&circuit(), &point("1p"), &base);
        assert_eq!(reference.len(), 64);
        assert_eq!(reference, key(&circuit(), &point("1p"), &context(&lib)));

        assert_ne!(reference, key(&circuit(), &point("1.001p"), &base));
        assert_ne!(reference, key(&circuit(), &point("1e-15"), &base));

        fs::write(dir.join("inner/models.spice"), ".model nch nmos level=1 vto=0.41\n").unwrap();
        assert_ne!(reference, key(&circuit(), &point("1p"), &context(&lib)));
        fs::write(dir.join("inner/models.spice"), ".model nch nmos level=1 vto=0.4\n").unwrap();
        assert_eq!(reference, key(&circuit(), &point("1p"), &context(&lib)));

        for changed in [
            Limits { max_points: 1001, ..limits() },
            Limits { max_worker_exits: 5, ..limits() },
            Limits { tries: 3, ..limits() },
        ] {
            let other = KeyContext { limits: changed, ..base.clone() };
            assert_ne!(reference, key(&circuit(), &point("1p"), &other));
        }
        let other = KeyContext { measurement_version: 2, ..base.clone() };
        assert_ne!(reference, key(&circuit(), &point("1p"), &other));
        let other = KeyContext { init: vec![], ..base.clone() };
        assert_ne!(reference, key(&circuit(), &point("1p"), &other));

        let mut edited = circuit();
        edited.text = edited.text.replace("1k", "1.1k");
        assert_ne!(reference, key(&edited, &point("1p"), &base));
        let mut longer = point("1p");
        longer.stop = 2e-8;
        assert_ne!(reference, key(&circuit(), &longer, &base));
    }

    #[test]
    fn store_keeps_results_but_never_count_limits_or_exits() {
        let dir = scratch("store");
        let path = dir.join("ngspice.sqlite");
        {
            let cache = Cache::open(&path).unwrap();
            assert_eq!(cache.get("a").unwrap(), None);
            assert!(cache.put("a", &figures()).unwrap());
            assert!(cache.put("b", &Err(PointError::Rejected("timestep too small".into()))).unwrap());
            assert!(cache.put("c", &Err(PointError::Unsettled("late".into()))).unwrap());
            assert!(cache.put("d", &Err(PointError::Measure("no crossing".into()))).unwrap());
            assert!(!cache.put("e", &Err(PointError::CountLimit("1001 points".into()))).unwrap());
            assert!(!cache.put("f", &Err(PointError::WorkerExit("signal 9".into()))).unwrap());
        }
        let cache = Cache::open(&path).unwrap();
        assert_eq!(cache.get("a").unwrap(), Some(figures()));
        assert!(matches!(cache.get("b").unwrap(), Some(Err(PointError::Rejected(_)))));
        assert!(matches!(cache.get("c").unwrap(), Some(Err(PointError::Unsettled(_)))));
        assert!(matches!(cache.get("d").unwrap(), Some(Err(PointError::Measure(_)))));
        assert_eq!(cache.get("e").unwrap(), None);
        assert_eq!(cache.get("f").unwrap(), None);
    }

    #[test]
    fn entries_read_back_bit_for_bit() {
        let awkward = [6.931090042082067e-10, 6.931090042082068e-10, -7.2e-12, 1e-300, 0.1 + 0.2];
        let arc = Ok(Figures::Arc(
            awkward
                .iter()
                .map(|&value| crate::measure::EdgeFigures {
                    input_edge: Edge::Fall,
                    output_edge: Edge::Rise,
                    delay: value,
                    slew: value * 3.0,
                })
                .collect(),
        ));
        let charge = Ok(Figures::Charge(awkward.iter().map(|&value| (Edge::Rise, value)).collect()));
        for result in [arc, charge, Err(PointError::Measure("crossing back at 1.2e-9 s".into()))] {
            let text = encode(&result).unwrap();
            assert_eq!(decode(&text).unwrap(), result, "{text}");
        }
    }

    #[test]
    fn garbled_or_missing_cache_fails() {
        let dir = scratch("garbled");
        let garbled = dir.join("garbled.sqlite");
        fs::write(&garbled, "this is not a database, only text that is long enough to fill a header block".repeat(20))
            .unwrap();
        assert!(Cache::open(&garbled).is_err());
        assert!(Cache::open(&dir.join("no-such-folder/ngspice.sqlite")).is_err());

        let foreign = dir.join("foreign.sqlite");
        Connection::open(&foreign).unwrap().execute_batch("CREATE TABLE other (x INTEGER);").unwrap();
        assert!(Cache::open(&foreign).is_err());

        for version in [0, 3] {
            let other = dir.join(format!("version-{version}.sqlite"));
            Connection::open(&other)
                .unwrap()
                .execute_batch(&format!("{TABLE}; PRAGMA user_version = {version};"))
                .unwrap();
            let error = Cache::open(&other).err().unwrap();
            assert!(error.contains(&format!("schema version {version}, expected 2")), "{error}");
        }

        // an entry that matches its checksum but is not a result was written so, and fails by name
        let path = dir.join("entry.sqlite");
        let cache = Cache::open(&path).unwrap();
        cache
            .connection
            .execute("INSERT INTO results VALUES ('k', '[result', ?1)", params![checksum("k", b"[result")])
            .unwrap();
        let error = cache.get("k").unwrap_err();
        assert!(error.contains("cache entry k is garbled"), "{error}");
        let bytes = [0xffu8, 0xfe];
        cache
            .connection
            .execute("INSERT INTO results VALUES ('b', ?1, ?2)", params![bytes, checksum("b", &bytes)])
            .unwrap();
        let error = cache.get("b").unwrap_err();
        assert!(error.contains("cache entry b is garbled"), "{error}");
    }

    #[test]
    fn checksum_separates_key_from_text() {
        assert_ne!(checksum("ab", b"c"), checksum("a", b"bc"));
        assert_ne!(checksum("a", b"b"), checksum("b", b"a"));
        assert_eq!(checksum("a", b"b"), checksum("a", b"b"));
        assert_eq!(checksum("a", b"b").len(), 64);
    }

    #[test]
    fn entry_without_its_checksum_reads_as_damaged() {
        let dir = scratch("checksum");
        let cache = Cache::open(&dir.join("ngspice.sqlite")).unwrap();
        let text = encode(&figures()).unwrap();
        let rows = [
            ("empty", text.clone().into_bytes(), String::new()),
            ("other key", text.clone().into_bytes(), checksum("k", text.as_bytes())),
            ("not utf-8", vec![0xff, 0xfe], checksum("x", b"")),
        ];
        for (key, bytes, sum) in rows {
            cache.connection.execute("INSERT INTO results VALUES (?1, ?2, ?3)", params![key, bytes, sum]).unwrap();
            match cache.read(key).unwrap() {
                Stored::Damaged(message) => assert!(message.contains(key), "{message}"),
                other => panic!("{key}: {other:?}"),
            }
            assert_eq!(cache.get(key).unwrap(), None);
        }

        // a row written without a checksum, as by a version 1 binary
        cache.connection.execute("INSERT INTO results (key, result) VALUES ('old', ?1)", params![text]).unwrap();
        assert!(matches!(cache.read("old").unwrap(), Stored::Damaged(_)));
        assert!(cache.put("old", &figures()).unwrap());
        assert_eq!(cache.read("old").unwrap(), Stored::Found(figures()));
    }

    #[test]
    fn sky130_tt_reaches_its_model_files() {
        let Ok(root) = std::env::var("PDK_ROOT") else {
            panic!("PDK_ROOT is not set, so the kit's model files cannot be followed");
        };
        let lib = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
        let files = model_files(&lib, "tt").unwrap();
        for file in &files {
            eprintln!("{}", file.display());
        }
        assert!(files.iter().any(|file| file.ends_with("corners/tt.spice")));
        assert!(files.iter().any(|file| file.ends_with("continuous/models_fet.spice")));
        assert_eq!(model_digest(&lib, "tt").unwrap().len(), 64);
    }
}
