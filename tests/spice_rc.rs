mod common;

use common::*;
use hulltab::spice::{Circuit, PointError, PointResult};
use std::sync::Arc;

fn rejected(result: &PointResult) -> &str {
    match result {
        Err(PointError::Rejected(message)) => message,
        other => panic!("expected a rejection, got {other:?}"),
    }
}

#[test]
fn rc_delay_follows_altered_resistor_and_capacitor() {
    let mut pool = pool("rc", 1, limits(100_000));
    assert!(pool.version().contains("ngspice"), "version {:?}", pool.version());
    let circuit = rc_circuit("rc");
    let tasks = vec![
        task(&circuit, rc_point(&["alter r1 1k"], 12e-9)),
        task(&circuit, rc_point(&["alter r1 2k"], 20e-9)),
        task(&circuit, rc_point(&["alter r1 2k", "alter c1 = 2p"], 40e-9)),
        task(&circuit, rc_point(&["alter r1 1k", "alter c1 capacitance = 0.5p"], 10e-9)),
        task(&circuit, rc_point(&["alter r1 1k", "alter c1 1p"], 12e-9)),
    ];
    let results = pool.run(&tasks, None).unwrap();
    assert_rc(&results[0], 1e3, 1e-12);
    assert_rc(&results[1], 2e3, 1e-12);
    assert_rc(&results[2], 2e3, 2e-12);
    assert_rc(&results[3], 1e3, 0.5e-12);
    assert_rc(&results[4], 1e3, 1e-12);
    assert_eq!(pool.simulations(), 5);
    assert_eq!(pool.loads(), 1);
}

#[test]
fn pulse_source_alter_moves_the_input_edge() {
    let mut pool = pool("pulse", 1, limits(100_000));
    let circuit = rc_circuit("rc");
    let mut late = rc_point(&["alter r1 1k", "alter @vin[pulse] = [ 0 1 3n 10p 10p 40n 80n ]"], 14e-9);
    if let hulltab::measure::Measurement::Arc { edges, .. } = &mut late.measurement {
        edges[0].start = 3e-9;
        edges[0].end = 3.01e-9;
    }
    let results = pool.run(&[task(&circuit, late)], None).unwrap();
    assert_rc(&results[0], 1e3, 1e-12);
}

#[test]
fn errors_are_rejected_with_ngspice_text() {
    let mut pool = pool("reject", 1, limits(100_000));
    let broken = Arc::new(Circuit {
        name: "broken".into(),
        text: "broken\nvin in 0 pulse(0 1 1n 10p 10p 40n 80n)\nr1 in out 1k\nc1 out 0 1p\nx1 out 0 nosuchcell\n".into(),
    });
    let circuit = rc_circuit("rc");
    let tasks = vec![
        task(&broken, rc_point(&[], 12e-9)),
        task(&circuit, rc_point(&["alter rnone 1k"], 12e-9)),
        task(&circuit, rc_point(&["alter r1 1k"], 12e-9)),
    ];
    let results = pool.run(&tasks, None).unwrap();
    let message = rejected(&results[0]);
    assert!(message.to_lowercase().contains("nosuchcell"), "{message}");
    let message = rejected(&results[1]);
    assert!(message.to_lowercase().contains("rnone"), "{message}");
    assert_rc(&results[2], 1e3, 1e-12);
}

#[test]
fn count_limit_stops_just_past_the_limit_and_the_worker_goes_on() {
    let mut pool = pool("count", 1, limits(100_000));
    let circuit = rc_circuit("rc");
    let point = rc_point(&["alter r1 1k"], 12e-9);
    pool.run(&[task(&circuit, point.clone())], None).unwrap();
    let needed = pool.point_counts()[0].unwrap();
    assert!(needed > 100, "{needed} points");
    drop(pool);

    let mut exact = common::pool("count-exact", 1, limits(needed));
    let results = exact.run(&[task(&circuit, point.clone())], None).unwrap();
    assert_rc(&results[0], 1e3, 1e-12);

    let mut short = common::pool("count-short", 1, limits(needed - 1));
    let results =
        short.run(&[task(&circuit, point.clone()), task(&circuit, rc_point(&["alter r1 100"], 3e-9))], None).unwrap();
    assert!(matches!(&results[0], Err(PointError::CountLimit(_))), "{:?}", results[0]);
    assert_rc(&results[1], 100.0, 1e-12);
    // the count-limited point was tried twice
    assert_eq!(short.simulations(), 3);
    assert_eq!(short.worker_exits(), 0);

    let mut half = common::pool("count-half", 1, limits(needed / 2));
    let results =
        half.run(&[task(&circuit, point.clone()), task(&circuit, rc_point(&["alter r1 100"], 3e-9))], None).unwrap();
    assert!(matches!(&results[0], Err(PointError::CountLimit(_))), "{:?}", results[0]);
    assert_rc(&results[1], 100.0, 1e-12);
}

#[test]
fn two_workers_keep_task_order() {
    let mut pool = pool("order", 2, limits(100_000));
    let first = rc_circuit("rc-a");
    let second = Arc::new(Circuit { name: "rc-b".into(), text: first.text.replace("c1 out 0 1p", "c1 out 0 2p") });
    let mut tasks = Vec::new();
    let mut expected = Vec::new();
    for (index, resistance) in [500.0, 1000.0, 1500.0, 2000.0, 700.0, 1200.0].iter().enumerate() {
        let (circuit, capacitance) = if index % 2 == 0 { (&first, 1e-12) } else { (&second, 2e-12) };
        tasks.push(task(
            circuit,
            rc_point(&[&format!("alter r1 {resistance}")], 1e-9 + 10.0 * resistance * capacitance),
        ));
        expected.push((*resistance, capacitance));
    }
    let results = pool.run(&tasks, None).unwrap();
    for (result, (resistance, capacitance)) in results.iter().zip(&expected) {
        assert_rc(result, *resistance, *capacitance);
    }
    assert_eq!(pool.loads(), 2);
}

#[test]
fn a_worker_is_replaced_before_it_loads_another_circuit() {
    let mut pool = pool("replace", 1, limits(100_000));
    let first = rc_circuit("rc-a");
    let second = Arc::new(Circuit { name: "rc-b".into(), text: first.text.replace("c1 out 0 1p", "c1 out 0 2p") });
    let tasks = [
        task(&first, rc_point(&["alter r1 1k"], 12e-9)),
        task(&second, rc_point(&["alter r1 1k"], 22e-9)),
        task(&first, rc_point(&["alter r1 2k"], 22e-9)),
    ];
    let results = pool.run(&tasks[..2], None).unwrap();
    assert_rc(&results[0], 1e3, 1e-12);
    assert_rc(&results[1], 1e3, 2e-12);
    assert_eq!((pool.loads(), pool.workers_replaced(), pool.worker_exits()), (2, 1, 0));

    // the same circuit again keeps the worker, another one replaces it
    let id = pool.worker_ids()[0];
    let results = pool.run(&tasks[1..2], None).unwrap();
    assert_rc(&results[0], 1e3, 2e-12);
    assert_eq!(pool.worker_ids()[0], id);
    let results = pool.run(&tasks[2..], None).unwrap();
    assert_rc(&results[0], 2e3, 1e-12);
    assert_ne!(pool.worker_ids()[0], id);
    assert_eq!((pool.loads(), pool.workers_replaced(), pool.worker_exits()), (3, 2, 0));
}

#[test]
fn killed_worker_is_restarted_and_the_point_runs() {
    let mut pool = pool("kill", 1, limits(100_000));
    let circuit = rc_circuit("rc");
    pool.run(&[task(&circuit, rc_point(&["alter r1 1k"], 12e-9))], None).unwrap();
    let id = pool.worker_ids()[0];
    let status = std::process::Command::new("kill").arg("-9").arg(id.to_string()).status().unwrap();
    assert!(status.success());
    std::thread::sleep(std::time::Duration::from_millis(100));

    let results = pool.run(&[task(&circuit, rc_point(&["alter r1 2k"], 20e-9))], None).unwrap();
    assert_rc(&results[0], 2e3, 1e-12);
    assert_eq!(pool.worker_exits(), 1);
    assert_ne!(pool.worker_ids()[0], id);
}

#[test]
fn ngspice_exit_is_reported_and_the_worker_replaced() {
    let mut pool = pool("quit", 1, limits(100_000));
    let circuit = rc_circuit("rc");
    let tasks = vec![task(&circuit, rc_point(&["quit"], 12e-9)), task(&circuit, rc_point(&["alter r1 1k"], 12e-9))];
    let results = pool.run(&tasks, None).unwrap();
    match &results[0] {
        Err(PointError::WorkerExit(message)) => assert!(message.contains("ngspice requested exit"), "{message}"),
        other => panic!("expected a worker exit, got {other:?}"),
    }
    assert_rc(&results[1], 1e3, 1e-12);
    // one exit for each of the two tries
    assert_eq!(pool.worker_exits(), 2);
    assert_eq!(pool.simulations(), 1);
}

#[test]
fn one_circuit_spreads_only_with_enough_waiting_points() {
    let circuit = rc_circuit("rc");
    let tasks = |count: usize| -> Vec<_> {
        (0..count).map(|index| task(&circuit, rc_point(&[&format!("alter r1 {}", 100 + index)], 3e-9))).collect()
    };

    let mut few = pool("spread-few", 2, limits(100_000));
    let results = few.run(&tasks(8), None).unwrap();
    assert_rc(&results[7], 107.0, 1e-12);
    assert_eq!(few.loads(), 1);

    let mut many = pool("spread-many", 2, limits(100_000));
    let results = many.run(&tasks(80), None).unwrap();
    for (index, result) in results.iter().enumerate() {
        assert_rc(result, 100.0 + index as f64, 1e-12);
    }
    assert_eq!(many.loads(), 2);
}

extern "C" {
    fn sysconf(name: i32) -> i64;
}

/// User and system time of a process in clock ticks, from /proc.
fn process_ticks(pid: u32) -> u64 {
    let stat = std::fs::read_to_string(format!("/proc/{pid}/stat")).unwrap();
    // the fields after the command name, which is in parentheses and may hold spaces
    let fields: Vec<&str> = stat[stat.rfind(')').unwrap() + 2..].split(' ').collect();
    fields[11].parse::<u64>().unwrap() + fields[12].parse::<u64>().unwrap()
}

#[test]
fn transient_cpu_time_agrees_with_the_kernel_count() {
    let mut pool = pool("cpu", 1, limits(2_000_000));
    let circuit = rc_circuit("rc");
    let mut point = rc_point(&["alter r1 1k"], 12e-9);
    pool.run(&[task(&circuit, point.clone())], None).unwrap();
    point.step = 5e-14;
    point.max_step = 5e-14;

    let worker = pool.worker_ids()[0];
    let before = process_ticks(worker);
    let results = pool.run(&[task(&circuit, point)], None).unwrap();
    let after = process_ticks(worker);
    assert_rc(&results[0], 1e3, 1e-12);
    let ticks_per_second = unsafe { sysconf(2) } as f64; // _SC_CLK_TCK
    let kernel = (after - before) as f64 / ticks_per_second;
    let reported = pool.costs()[0].unwrap().cpu_seconds;
    println!("transient: {reported:.3} CPU s reported, {kernel:.3} s counted by the kernel");
    assert!(kernel > 0.3, "the transient is too short to compare: {kernel} s");
    assert!((reported - kernel).abs() <= 0.1 * kernel + 0.02, "{reported} s reported against {kernel} s");
}
