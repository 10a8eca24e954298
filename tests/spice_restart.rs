mod common;

use common::*;
use std::os::unix::fs::PermissionsExt;
use std::path::PathBuf;

use hulltab::spice::{Limits, Pool};

/// A stand-in worker that passes only its first two requests (the load and one run) to the
/// real worker, which then sees the end of its input and exits before its second run.
fn short_lived_worker(folder: &std::path::Path) -> PathBuf {
    let script = folder.join("short_lived_worker.sh");
    let text = format!("#!/bin/sh\nhead -n 2 | \"{}\" \"$@\"\n", exe().display());
    std::fs::write(&script, text).unwrap();
    std::fs::set_permissions(&script, std::fs::Permissions::from_mode(0o755)).unwrap();
    script
}

#[test]
fn exited_workers_are_replaced_up_to_the_limit() {
    let scripts = run_root("restart-scripts");
    let worker = short_lived_worker(&scripts);
    let circuit = rc_circuit("rc");
    let tasks: Vec<_> = ["1k", "2k", "500"]
        .iter()
        .map(|value| task(&circuit, rc_point(&[&format!("alter r1 {value}")], 25e-9)))
        .collect();

    let limits = Limits { max_points: 100_000, max_worker_exits: 2, tries: 2 };
    let mut pool = Pool::new(&worker, 1, &run_root("restart"), limits.clone(), &[]).unwrap();
    let results = pool.run(&tasks, None).unwrap();
    assert_rc(&results[0], 1e3, 1e-12);
    assert_rc(&results[1], 2e3, 1e-12);
    assert_rc(&results[2], 500.0, 1e-12);
    assert_eq!(pool.worker_exits(), 2);
    assert_eq!(pool.loads(), 3);

    let tight = Limits { max_worker_exits: 1, ..limits };
    let mut pool = Pool::new(&worker, 1, &run_root("restart-limit"), tight, &[]).unwrap();
    let error = pool.run(&tasks, None).unwrap_err();
    assert!(error.contains("more than the limit of 1"), "{error}");
}
