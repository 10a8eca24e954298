mod common;

use std::fs;
use std::path::{Path, PathBuf};

use common::*;
use hulltab::measure::{Edge, EdgeFigures, Figures};
use hulltab::spice::cache::key;
use hulltab::spice::{Cache, KeyContext, PointError, PointResult};
use rusqlite::Connection;

fn context(dir: &Path, version: &str, max_points: usize) -> KeyContext {
    let lib = dir.join("models.lib");
    std::fs::write(&lib, ".lib tt\n.endl tt\n").unwrap();
    KeyContext::new(&lib, "tt", vec![], version.into(), limits(max_points), 1).unwrap()
}

#[test]
fn pool_answers_hits_from_the_cache_and_reruns_count_limits() {
    let root = run_root("cache");
    let cache = Cache::open(&root.join("ngspice.sqlite")).unwrap();
    let circuit = rc_circuit("rc");
    let tasks = vec![
        task(&circuit, rc_point(&["alter r1 1k"], 12e-9)),
        task(&circuit, rc_point(&["alter r1 2k"], 20e-9)),
        task(&circuit, rc_point(&["alter r1 8k"], 100e-9)),
    ];

    // the 8k point needs more than 3000 accepted time points at a 10 ps step
    let mut pool = pool("cache-pool", 2, limits(3000));
    let key_context = context(&root, pool.version(), 3000);
    let first = pool.run(&tasks, Some((&cache, &key_context))).unwrap();
    assert_rc(&first[0], 1e3, 1e-12);
    assert_rc(&first[1], 2e3, 1e-12);
    assert!(matches!(&first[2], Err(PointError::CountLimit(_))), "{:?}", first[2]);
    assert_eq!((pool.simulations(), pool.cache_hits()), (4, 0));

    let second = pool.run(&tasks, Some((&cache, &key_context))).unwrap();
    assert_eq!(second[..2], first[..2]);
    assert!(matches!(&second[2], Err(PointError::CountLimit(_))));
    assert_eq!((pool.simulations(), pool.cache_hits()), (6, 2));

    // a raised limit misses the old entries
    let mut wide = common::pool("cache-wide", 1, limits(100_000));
    let wide_context = context(&root, wide.version(), 100_000);
    let third = wide.run(&tasks, Some((&cache, &wide_context))).unwrap();
    assert_rc(&third[2], 8e3, 1e-12);
    assert_eq!((wide.simulations(), wide.cache_hits()), (3, 0));

    // a context that does not match the pool is refused
    assert!(wide.run(&tasks, Some((&cache, &key_context))).is_err());
    let other_version = context(&root, "nokit-0", 100_000);
    assert!(wide.run(&tasks, Some((&cache, &other_version))).is_err());
}

#[test]
fn ngspice_exit_is_a_worker_exit_and_never_cached() {
    let root = run_root("cache-quit");
    let cache = Cache::open(&root.join("ngspice.sqlite")).unwrap();
    let circuit = rc_circuit("rc");
    let tasks = vec![task(&circuit, rc_point(&["quit"], 12e-9)), task(&circuit, rc_point(&["alter r1 1k"], 12e-9))];

    let mut pool = pool("cache-quit-pool", 1, limits(100_000));
    let key_context = context(&root, pool.version(), 100_000);
    let quit_key = key(&tasks[0].circuit, &tasks[0].point, &key_context);

    // each of the two tries ends in an exit
    let first = pool.run(&tasks, Some((&cache, &key_context))).unwrap();
    match &first[0] {
        Err(PointError::WorkerExit(message)) => assert!(message.contains("ngspice requested exit"), "{message}"),
        other => panic!("expected a worker exit, got {other:?}"),
    }
    assert_rc(&first[1], 1e3, 1e-12);
    assert_eq!(cache.get(&quit_key).unwrap(), None);
    assert_eq!((pool.simulations(), pool.cache_hits(), pool.worker_exits()), (1, 0, 2));

    // only the RC point comes from the cache
    let second = pool.run(&tasks, Some((&cache, &key_context))).unwrap();
    assert!(matches!(&second[0], Err(PointError::WorkerExit(_))), "{:?}", second[0]);
    assert_eq!(second[1], first[1]);
    assert_eq!(cache.get(&quit_key).unwrap(), None);
    assert_eq!((pool.simulations(), pool.cache_hits(), pool.worker_exits()), (1, 1, 4));
}

// DAMAGE ON DISK

fn arc(delay: f64) -> PointResult {
    Ok(Figures::Arc(vec![EdgeFigures { input_edge: Edge::Rise, output_edge: Edge::Fall, delay, slew: 2.0 * delay }]))
}

fn stored_text(path: &Path, key: &str) -> String {
    let connection = Connection::open(path).unwrap();
    connection.query_row("SELECT result FROM results WHERE key = ?1", [key], |row| row.get(0)).unwrap()
}

/// Offset in the file of the one copy of the delay line of an entry.
fn delay_offset(path: &Path, key: &str) -> (usize, String) {
    let text = stored_text(path, key);
    let line = text.lines().find(|line| line.starts_with("delay = ")).unwrap().to_string();
    let bytes = fs::read(path).unwrap();
    let found: Vec<usize> = bytes
        .windows(line.len())
        .enumerate()
        .filter(|(_, window)| *window == line.as_bytes())
        .map(|(offset, _)| offset)
        .collect();
    assert_eq!(found.len(), 1, "{line:?} in {}", path.display());
    (found[0], line)
}

/// Changes the last digit of one entry's delay in the file's own bytes, so the page stays valid.
fn damage(path: &Path, key: &str) {
    let (offset, line) = delay_offset(path, key);
    let mut bytes = fs::read(path).unwrap();
    let digit = offset + line.len() - 1;
    assert!(bytes[digit].is_ascii_digit(), "{line:?}");
    bytes[digit] = if bytes[digit] == b'9' { b'0' } else { bytes[digit] + 1 };
    fs::write(path, bytes).unwrap();
}

fn filled(name: &str, count: usize) -> (PathBuf, Vec<(String, PointResult)>) {
    let path = run_root(name).join("ngspice.sqlite");
    let entries: Vec<(String, PointResult)> =
        (0..count).map(|index| (format!("entry-{index}"), arc(1.25e-11 + index as f64 * 1e-13))).collect();
    let cache = Cache::open(&path).unwrap();
    for (key, result) in &entries {
        assert!(cache.put(key, result).unwrap());
    }
    (path, entries)
}

#[test]
fn damaged_entry_is_never_read_as_a_figure() {
    let (path, entries) = filled("cache-damaged", 5);
    damage(&path, &entries[2].0);

    let cache = Cache::open(&path).unwrap();
    assert_eq!(cache.get(&entries[2].0).unwrap(), None);
    for (key, result) in entries.iter().filter(|(key, _)| *key != entries[2].0) {
        assert_eq!(cache.get(key).unwrap().as_ref(), Some(result), "{key}");
    }
}

#[test]
fn damaged_entry_is_named_and_replaced_when_stored_again() {
    use hulltab::spice::cache::Stored;

    let (path, entries) = filled("cache-named", 5);
    damage(&path, &entries[3].0);

    let cache = Cache::open(&path).unwrap();
    match cache.read(&entries[3].0).unwrap() {
        Stored::Damaged(message) => {
            assert!(message.contains("entry-3") && message.contains("checksum"), "{message}")
        }
        other => panic!("expected a damaged entry, got {other:?}"),
    }
    assert_eq!(cache.read(&entries[1].0).unwrap(), Stored::Found(entries[1].1.clone()));
    assert_eq!(cache.read("entry-9").unwrap(), Stored::Absent);

    assert!(cache.put(&entries[3].0, &entries[3].1).unwrap());
    assert_eq!(cache.read(&entries[3].0).unwrap(), Stored::Found(entries[3].1.clone()));
}

#[test]
fn pool_simulates_a_damaged_entry_again() {
    let root = run_root("cache-resimulate");
    let path = root.join("ngspice.sqlite");
    let circuit = rc_circuit("rc");
    let tasks: Vec<_> = ["1k", "2k", "3k"]
        .iter()
        .map(|resistance| task(&circuit, rc_point(&[&format!("alter r1 {resistance}")], 30e-9)))
        .collect();
    let mut pool = pool("cache-resimulate-pool", 1, limits(100_000));
    let key_context = context(&root, pool.version(), 100_000);
    let first = pool.run(&tasks, Some((&Cache::open(&path).unwrap(), &key_context))).unwrap();
    assert_eq!((pool.simulations(), pool.cache_hits()), (3, 0));

    let damaged = key(&tasks[1].circuit, &tasks[1].point, &key_context);
    damage(&path, &damaged);
    let cache = Cache::open(&path).unwrap();
    let second = pool.run(&tasks, Some((&cache, &key_context))).unwrap();
    assert_eq!((pool.simulations(), pool.cache_hits()), (4, 2));
    assert_eq!(second[0], first[0]);
    assert_eq!(second[2], first[2]);
    assert_rc(&second[1], 2e3, 1e-12);

    // the new result replaced the damaged entry
    assert_eq!(cache.get(&damaged).unwrap().as_ref(), Some(&second[1]));
}

#[test]
fn zeroed_data_page_fails_the_quick_check() {
    let (path, entries) = filled("cache-zeroed", 200);
    let (offset, _) = delay_offset(&path, &entries[199].0);
    let mut bytes = fs::read(&path).unwrap();
    let page_size = match u16::from_be_bytes([bytes[16], bytes[17]]) {
        1 => 65536,
        size => size as usize,
    };
    let page = offset / page_size;
    assert!(page > 0, "the entry is on the header page");
    bytes[page * page_size..(page + 1) * page_size].fill(0);
    fs::write(&path, bytes).unwrap();

    let error = Cache::open(&path).err().expect("a cache with a zeroed page opens");
    assert!(error.contains("quick check") && error.contains(&format!("page {}", page + 1)), "{error}");
}

// NEW AND OLD FILES

fn version_1(path: &Path, entries: &[(&str, &str)]) {
    let connection = Connection::open(path).unwrap();
    connection
        .execute_batch("CREATE TABLE results (key TEXT PRIMARY KEY, result TEXT NOT NULL); PRAGMA user_version = 1;")
        .unwrap();
    for (key, text) in entries {
        connection.execute("INSERT INTO results VALUES (?1, ?2)", [key, text]).unwrap();
    }
}

#[test]
fn version_1_cache_is_converted_with_checksums() {
    let (source, entries) = filled("cache-version-1", 2);
    let texts: Vec<String> = entries.iter().map(|(key, _)| stored_text(&source, key)).collect();
    let path = source.with_file_name("version-1.sqlite");
    version_1(&path, &[("entry-0", &texts[0]), ("entry-1", &texts[1]), ("garbled", "[result")]);

    let cache = Cache::open(&path).unwrap();
    assert_eq!(cache.get("entry-0").unwrap().as_ref(), Some(&entries[0].1));
    assert_eq!(cache.get("entry-1").unwrap().as_ref(), Some(&entries[1].1));
    assert_eq!(cache.get("garbled").unwrap(), None);

    let connection = Connection::open(&path).unwrap();
    let version: i64 = connection.query_row("PRAGMA user_version", [], |row| row.get(0)).unwrap();
    assert_eq!(version, 2);
    let sums: Vec<String> = connection
        .prepare("SELECT checksum FROM results ORDER BY key")
        .unwrap()
        .query_map([], |row| row.get(0))
        .unwrap()
        .collect::<Result<_, _>>()
        .unwrap();
    assert_eq!(sums.len(), 2);
    assert!(sums.iter().all(|sum| sum.len() == 64), "{sums:?}");
}

#[test]
fn new_and_converted_caches_are_said_once() {
    let root = run_root("cache-notice");

    let empty = root.join("empty.sqlite");
    fs::write(&empty, "").unwrap();
    let cache = Cache::open(&empty).unwrap();
    let notice = cache.notice().unwrap();
    assert!(notice.contains("empty.sqlite is empty") && notice.contains("new cache"), "{notice}");
    assert!(cache.put("entry-0", &arc(1e-11)).unwrap());
    drop(cache);
    let cache = Cache::open(&empty).unwrap();
    assert_eq!(cache.notice(), None);
    assert_eq!(cache.get("entry-0").unwrap(), Some(arc(1e-11)));

    let absent = root.join("absent.sqlite");
    let notice = Cache::open(&absent).unwrap().notice().map(str::to_string);
    assert!(notice.as_deref().is_some_and(|notice| notice.contains("does not exist")), "{notice:?}");
    assert_eq!(Cache::open(&absent).unwrap().notice(), None);

    let old = root.join("version-1.sqlite");
    version_1(&old, &[("garbled", "[result")]);
    let notice = Cache::open(&old).unwrap().notice().map(str::to_string);
    let expected = "schema version 1 converted to 2, checksums added to 0 entries, 1 dropped";
    assert!(notice.as_deref().is_some_and(|notice| notice.ends_with(expected)), "{notice:?}");
    assert_eq!(Cache::open(&old).unwrap().notice(), None);
}
