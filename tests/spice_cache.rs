mod common;

use std::path::Path;

use common::*;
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
