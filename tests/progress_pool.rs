mod common;

use std::io::Write;
use std::path::Path;
use std::sync::{Arc, Mutex};

use common::*;
use hulltab::progress::Progress;
use hulltab::spice::{Cache, KeyContext, PointError};

/// A sink that the test reads back.
#[derive(Clone, Default)]
struct Shared(Arc<Mutex<Vec<u8>>>);

impl Write for Shared {
    fn write(&mut self, bytes: &[u8]) -> std::io::Result<usize> {
        self.0.lock().unwrap().extend_from_slice(bytes);
        Ok(bytes.len())
    }

    fn flush(&mut self) -> std::io::Result<()> {
        Ok(())
    }
}

impl Shared {
    /// Every line, without the wall time that ends it.
    fn lines(&self) -> Vec<String> {
        let text = String::from_utf8(self.0.lock().unwrap().clone()).unwrap();
        text.lines().map(|line| line.split(", at ").next().unwrap().to_string()).collect()
    }
}

fn context(dir: &Path, version: &str, max_points: usize) -> KeyContext {
    let lib = dir.join("models.lib");
    std::fs::write(&lib, ".lib tt\n.endl tt\n").unwrap();
    KeyContext::new(&lib, "tt", vec![], version.into(), limits(max_points), 1).unwrap()
}

#[test]
fn pool_counts_queued_ended_and_cached_transients() {
    let root = run_root("progress");
    let cache = Cache::open(&root.join("ngspice.sqlite")).unwrap();
    let circuit = rc_circuit("rc");
    let tasks = vec![
        task(&circuit, rc_point(&["alter r1 1k"], 12e-9)),
        task(&circuit, rc_point(&["alter r1 2k"], 20e-9)),
        task(&circuit, rc_point(&["alter r1 8k"], 100e-9)),
    ];

    // the 8k point passes the count limit once and is run again, which the total must show
    let mut pool = pool("progress-pool", 1, limits(3000));
    let sink = Shared::default();
    pool.set_progress(Progress::new(Box::new(sink.clone()), false));
    let key_context = context(&root, pool.version(), 3000);
    pool.run(&tasks[..1], Some((&cache, &key_context))).unwrap();
    assert!(sink.lines().is_empty(), "no set is open");

    pool.begin_progress("first");
    let first = pool.run(&tasks, Some((&cache, &key_context))).unwrap();
    assert!(matches!(&first[2], Err(PointError::CountLimit(_))), "{:?}", first[2]);
    pool.end_progress();
    pool.begin_progress("second");
    pool.run(&tasks, Some((&cache, &key_context))).unwrap();
    pool.run(&[], Some((&cache, &key_context))).unwrap();
    pool.end_progress();
    pool.begin_progress("empty");
    pool.run(&[], Some((&cache, &key_context))).unwrap();
    pool.end_progress();

    assert_eq!(
        sink.lines(),
        [
            "first: 0 of 3 transients (0 %), 0 from the cache",
            "first: finished, 4 of 4 transients, 1 from the cache",
            "second: 0 of 3 transients (0 %), 0 from the cache",
            "second: finished, 4 of 4 transients, 2 from the cache",
            "empty: nothing to run",
        ]
    );
    assert_eq!((pool.simulations(), pool.cache_hits()), (1 + 3 + 2, 1 + 2));
}

#[test]
fn probe_writes_progress_to_stderr_and_leaves_stdout_alone() {
    let cell = "sky130_fd_sc_hd__clkinv_8";
    let build = run_root("progress-probe");
    let run = |args: &[&str]| {
        let out = std::process::Command::new(exe()).args(args).args(["--build", build.to_str().unwrap()]).output();
        let out = out.unwrap();
        let stderr = String::from_utf8_lossy(&out.stderr).to_string();
        assert!(out.status.success(), "hulltab {args:?} failed: {stderr}");
        (String::from_utf8_lossy(&out.stdout).to_string(), stderr)
    };
    run(&["netlist", "--cells", cell]);
    let (stdout, stderr) = run(&["probe", "--cells", cell, "--arc", "A-Y", "--slew", "0.1", "--load", "0.01"]);

    let lines: Vec<&str> = stderr.lines().map(|line| line.split(", at ").next().unwrap()).collect();
    assert_eq!(
        lines,
        [
            format!("probe {cell}: 0 of 2 transients (0 %), 0 from the cache"),
            format!("probe {cell}: finished, 2 of 2 transients, 0 from the cache"),
        ],
        "{stderr}"
    );
    let figures: Vec<&str> = stdout.lines().collect();
    assert_eq!(figures.len(), 2, "{stdout}");
    for line in figures {
        let words: Vec<&str> = line.split_whitespace().collect();
        assert!(matches!(words.as_slice(), [_, "delay", _, "slew", _]), "{line}");
    }
}
