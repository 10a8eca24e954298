mod common;

use common::*;
use hulltab::spice::worker::EXIT_ON_RUN_VARIABLE;
use hulltab::spice::{Limits, Pool};

// Every worker started here leaves without an answer on its second run request.
#[test]
fn exited_workers_are_replaced_up_to_the_limit() {
    std::env::set_var(EXIT_ON_RUN_VARIABLE, "2");
    let circuit = rc_circuit("rc");
    let tasks: Vec<_> = ["1k", "2k", "500"]
        .iter()
        .map(|value| task(&circuit, rc_point(&[&format!("alter r1 {value}")], 25e-9)))
        .collect();

    let limits = Limits { max_points: 100_000, max_worker_exits: 2, tries: 2 };
    let mut pool = Pool::new(exe(), 1, &run_root("restart"), limits.clone(), &[]).unwrap();
    let results = pool.run(&tasks, None).unwrap();
    assert_rc(&results[0], 1e3, 1e-12);
    assert_rc(&results[1], 2e3, 1e-12);
    assert_rc(&results[2], 500.0, 1e-12);
    assert_eq!(pool.worker_exits(), 2);
    assert_eq!(pool.loads(), 3);

    let tight = Limits { max_worker_exits: 1, ..limits };
    let mut pool = Pool::new(exe(), 1, &run_root("restart-limit"), tight, &[]).unwrap();
    let error = pool.run(&tasks, None).unwrap_err();
    assert!(error.contains("more than the limit of 1"), "{error}");
}
