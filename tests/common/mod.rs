#![allow(dead_code)]

use std::path::PathBuf;
use std::sync::Arc;

use hulltab::measure::{Edge, Figures, InputEdge, Measurement, Thresholds};
use hulltab::spice::{Circuit, Limits, Point, PointResult, Pool, Task};

/// The binary under test; HULLTAB_EXE names another build, such as one of an older commit.
pub fn exe() -> PathBuf {
    match std::env::var_os("HULLTAB_EXE") {
        Some(path) => PathBuf::from(path),
        None => PathBuf::from(env!("CARGO_BIN_EXE_hulltab")),
    }
}

pub fn run_root(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("hulltab-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

pub fn limits(max_points: usize) -> Limits {
    Limits { max_points, max_worker_exits: 4, tries: 2 }
}

pub fn pool(name: &str, jobs: usize, limits: Limits) -> Pool {
    Pool::new(&exe(), jobs, &run_root(name), limits, &[]).unwrap()
}

pub fn thresholds() -> Thresholds {
    Thresholds {
        input_rise: 0.5,
        input_fall: 0.5,
        output_rise: 0.5,
        output_fall: 0.5,
        slew_lower_rise: 0.2,
        slew_upper_rise: 0.8,
        slew_lower_fall: 0.2,
        slew_upper_fall: 0.8,
        slew_derate: 1.0,
    }
}

pub fn rc_circuit(name: &str) -> Arc<Circuit> {
    let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/spice/rc.sp")).unwrap();
    Arc::new(Circuit { name: name.into(), text })
}

/// A rising input at 1 ns through the RC; `stop` must cover several time constants.
pub fn rc_point(alters: &[&str], stop: f64) -> Point {
    Point {
        alters: alters.iter().map(|alter| alter.to_string()).collect(),
        step: 1e-12,
        stop,
        max_step: 10e-12,
        measurement: Measurement::Arc {
            input_node: "in".into(),
            output_node: "out".into(),
            edges: vec![InputEdge { edge: Edge::Rise, start: 1e-9, end: 1.01e-9 }],
            vdd: 1.0,
            thresholds: thresholds(),
        },
    }
}

pub fn task(circuit: &Arc<Circuit>, point: Point) -> Task {
    Task { circuit: circuit.clone(), point }
}

pub fn delay(result: &PointResult) -> f64 {
    match result {
        Ok(Figures::Arc(edges)) => edges[0].delay,
        other => panic!("expected arc figures, got {other:?}"),
    }
}

pub fn assert_rc(result: &PointResult, resistance: f64, capacitance: f64) {
    let expected = resistance * capacitance * std::f64::consts::LN_2;
    let measured = delay(result);
    assert!((measured - expected).abs() < 0.01 * expected, "delay {measured:e} s against R*C*ln 2 = {expected:e} s");
}

/// Pin capacitance of one input by charge at a 1.5 ns slew against small-signal AC at 19 DC
/// levels; each edge must agree within 5 %. The AC method holds this process's one ngspice
/// session, so a test file may call this once.
pub fn charge_against_small_signal(cell: &str, pin: &str) {
    use hulltab::characterize::{capacitance_by_ac, capacitance_by_charge, write_netlists, Settings};

    let build = run_root(&format!("capacitance-{cell}"));
    write_netlists(&build, "tt", &[cell.to_string()]).unwrap();
    let settings = Settings::probe(build, exe(), 1);
    let (rise, fall) = capacitance_by_charge(&settings, cell, pin, 1.5).unwrap();
    let small_signal = capacitance_by_ac(&settings, cell, pin, 19).unwrap();
    println!("{cell} {pin}: charge rise {rise:.6} pF, fall {fall:.6} pF, small signal {small_signal:.6} pF");
    for (edge, value) in [("rise", rise), ("fall", fall)] {
        let ratio = value / small_signal;
        assert!((0.95..1.05).contains(&ratio), "{edge} capacitance {value} pF against {small_signal} pF");
    }
    assert!(capacitance_by_ac(&settings, cell, pin, 1).is_err());
}

// LIBERTY COMMANDS

pub fn liberty_case(name: &str) -> PathBuf {
    std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}

pub fn hulltab(args: &[&str]) -> std::process::Output {
    std::process::Command::new(exe()).args(args).output().expect("hulltab runs")
}

pub fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

pub fn path(p: &std::path::Path) -> &str {
    p.to_str().unwrap()
}

/// Runs the command, which must exit with status 1 (a refusal, not a crash), and returns stderr.
pub fn refused(args: &[&str]) -> String {
    let out = hulltab(args);
    let said = text(&out.stderr);
    assert_eq!(out.status.code(), Some(1), "hulltab {args:?} should be refused: {said}{}", text(&out.stdout));
    said
}

/// Every `lib` command that reads IN, run against an output that already exists, must be
/// refused with `message`, leave that output as it was and leave no other file beside it.
pub fn every_lib_command_refuses(input: &std::path::Path, cell: &str, message: &str) {
    use std::hash::{DefaultHasher, Hash, Hasher};

    let mut hasher = DefaultHasher::new();
    input.hash(&mut hasher);
    let folder = run_root(&format!("lib-refuse-{:016x}", hasher.finish()));
    let out = folder.join("out.lib");
    std::fs::write(&out, "old library\n").unwrap();
    let good = liberty_case("two_cells.lib");
    let cell_path = format!("cell({cell})");
    let commands: Vec<Vec<&str>> = vec![
        vec!["lib", "roundtrip", path(input), "-o", path(&out)],
        vec!["lib", "set", path(input), &cell_path, "area", "1.0", "-o", path(&out)],
        vec!["lib", "subset", path(input), "--cells", cell, "-o", path(&out)],
        vec!["lib", "scale", path(input), "--quantity", "delay", "--factor", "2", "-o", path(&out)],
        vec!["lib", "merge", path(&good), path(input), "-o", path(&out)],
    ];
    for args in commands {
        let said = refused(&args);
        assert!(said.contains(message), "hulltab {args:?}: {said}");
        assert_eq!(std::fs::read_to_string(&out).unwrap(), "old library\n", "hulltab {args:?} touched the output");
        assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 1, "hulltab {args:?} left a file");
    }
    std::fs::remove_dir_all(&folder).unwrap();
}
