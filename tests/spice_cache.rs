mod common;

use std::path::Path;

use common::*;
use hulltab::spice::cache::key;
use hulltab::spice::{Cache, KeyContext, PointError};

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
