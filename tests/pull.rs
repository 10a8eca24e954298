mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::Mutex;

const CELL: &str = "sky130_fd_sc_hd__ebufn_2";

/// Two ngspice processes a run, so the runs of this file take turns.
static NGSPICE: Mutex<()> = Mutex::new(());

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn method_library() -> PathBuf {
    root().join("lib/tt/sky130_fd_sc_hd__ebufn_2.lib")
}

fn text(out: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr))
}

fn hulltab(args: &[&str]) -> Command {
    let mut command = Command::new(common::exe());
    command.args(args).current_dir(root());
    command
}

fn build_with_netlist(name: &str) -> PathBuf {
    let build = common::run_root(name);
    let out =
        hulltab(&["netlist", "--corner", "tt", "--cells", CELL, "--build", build.to_str().unwrap()]).output().unwrap();
    assert!(out.status.success(), "{}", text(&out));
    build
}

fn pull(library: &Path, build: &Path, extra: &[&str]) -> Output {
    let _turn = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let mut args = vec!["pull", "--corner", "tt", "--lib", library.to_str().unwrap(), "--cells", CELL];
    args.extend(["--jobs", "2", "--build", build.to_str().unwrap()]);
    args.extend(extra);
    hulltab(&args).output().unwrap()
}

/// The result lines of the two edges, driven low first.
fn edge_lines(out: &Output) -> [String; 2] {
    let stdout = String::from_utf8_lossy(&out.stdout);
    let lines: Vec<String> =
        stdout.lines().filter(|line| line.contains("three_state_disable")).map(String::from).collect();
    let [low, high] = <[String; 2]>::try_from(lines).unwrap_or_else(|lines| panic!("two edge lines: {lines:?}"));
    assert!(low.contains("cell_rise (0 to Z)"), "{low}");
    assert!(high.contains("cell_fall (1 to Z)"), "{high}");
    [low, high]
}

fn scaled(build: &Path, factor: &str) -> PathBuf {
    let output = build.join(format!("scaled_{factor}.lib"));
    let library = method_library();
    let args = ["lib", "scale", library.to_str().unwrap(), "--quantity", "delay", "--factor", factor, "-o"];
    let out = hulltab(&args).arg(&output).output().unwrap();
    assert!(out.status.success(), "{}", text(&out));
    output
}

// COMPARISON

// The method's own figures pass, and the same tables with cell_rise and cell_fall swapped, or
// scaled by 2, miss on both edges.
#[test]
fn method_tables_pass_and_a_swap_or_a_factor_of_two_fails() {
    let build = build_with_netlist("pull-compare");

    let out = pull(&method_library(), &build, &[]);
    println!("{}", text(&out));
    assert!(out.status.success(), "{}", text(&out));
    for line in edge_lines(&out) {
        assert!(line.ends_with(", pass"), "{line}");
    }
    let report = std::fs::read_to_string(build.join("pull/tt/pull.json")).unwrap();
    let report: serde_json::Value = serde_json::from_str(&report).unwrap();
    assert_eq!(report["outcomes"].as_array().map(Vec::len), Some(2), "{report}");
    assert_eq!(report["outcomes"][0]["driven"], "low");
    assert_eq!(report["outcomes"][0]["table"], "cell_rise");

    let text_of_library = std::fs::read_to_string(method_library()).unwrap();
    let swapped = text_of_library
        .replace("cell_rise (", "swap (")
        .replace("cell_fall (", "cell_rise (")
        .replace("swap (", "cell_fall (");
    assert_ne!(swapped, text_of_library);
    let swapped_path = build.join("swapped.lib");
    std::fs::write(&swapped_path, swapped).unwrap();

    for (case, library) in [("swapped", swapped_path), ("doubled", scaled(&build, "2"))] {
        let out = pull(&library, &build, &[]);
        println!("{case}:\n{}", text(&out));
        assert_eq!(out.status.code(), Some(1), "{case}: {}", text(&out));
        for line in edge_lines(&out) {
            assert!(line.ends_with(", MISS"), "{case}: {line}");
        }
        assert!(text(&out).contains("2 of 2 disable delays lie outside"), "{case}: {}", text(&out));
        assert!(build.join("pull/tt/pull.json").is_file(), "{case}: the misses are written too");
    }
}

// Halving moves cell_rise's lookup from 70.5 to 35.3 ps against 68.4 ps from the second deck,
// and cell_fall's from -77.1 to -38.6 ps against -62.9 ps.
#[test]
fn a_halved_table_fails() {
    let build = build_with_netlist("pull-halved");
    let out = pull(&scaled(&build, "0.5"), &build, &[]);
    println!("{}", text(&out));
    assert_eq!(out.status.code(), Some(1), "{}", text(&out));
}

// FAILURES TO RUN

// A third crossing that never comes leaves delay2 failed in ngspice's output.
#[test]
fn a_failed_measure_fails_the_run() {
    let build = build_with_netlist("pull-failed-measure");
    let template = std::fs::read_to_string(root().join("decks/pull.sp")).unwrap();
    let broken = template.replace("v(z2)=v(threshold) {{output_edge}}=1", "v(z2)=v(threshold) {{output_edge}}=3");
    assert_ne!(broken, template);
    let broken = format!("* Deliberate test bug: release2 waits for a third crossing of Z that never comes.\n{broken}");
    let deck = build.join("pull_third_crossing.sp");
    std::fs::write(&deck, broken).unwrap();

    let out = pull(&method_library(), &build, &["--deck", deck.to_str().unwrap()]);
    assert_eq!(out.status.code(), Some(1), "{}", text(&out));
    assert!(text(&out).contains("measure delay2 failed"), "{}", text(&out));
    assert!(!build.join("pull/tt/pull.json").exists(), "a failed run writes no result");
}

#[test]
fn missing_ngspice_netlist_cell_or_library_fails() {
    let build = build_with_netlist("pull-missing");

    let out = pull(&method_library(), &build, &[]);
    assert!(out.status.success(), "{}", text(&out));
    let mut command =
        hulltab(&["pull", "--corner", "tt", "--lib", method_library().to_str().unwrap(), "--cells", CELL]);
    let out = command.args(["--build", build.to_str().unwrap()]).env("PATH", "/nonexistent").output().unwrap();
    assert_eq!(out.status.code(), Some(1), "{}", text(&out));
    assert!(text(&out).contains("ngspice:"), "{}", text(&out));
    assert!(!build.join("pull/tt/pull.json").exists(), "the last run's result is removed");

    let empty = common::run_root("pull-no-netlist");
    let out = pull(&method_library(), &empty, &[]);
    assert_eq!(out.status.code(), Some(1), "{}", text(&out));
    assert!(text(&out).contains("hulltab netlist writes it"), "{}", text(&out));

    let library = method_library();
    let args = ["pull", "--corner", "tt", "--lib", library.to_str().unwrap(), "--cells", "sky130_fd_sc_hd__buf_1"];
    let out = hulltab(&args).args(["--build", build.to_str().unwrap()]).output().unwrap();
    assert_eq!(out.status.code(), Some(1), "{}", text(&out));
    assert!(text(&out).contains("cell sky130_fd_sc_hd__buf_1 not found"), "{}", text(&out));

    let out = pull(&build.join("absent.lib"), &build, &[]);
    assert_eq!(out.status.code(), Some(1), "{}", text(&out));
}

// ARGUMENTS

#[test]
fn pull_refuses_bad_arguments_before_any_work() {
    let build = common::run_root("pull-arguments").join("build");
    let build = build.to_str().unwrap();
    let library = method_library();
    let library = library.to_str().unwrap();
    for (extra, message) in [
        (vec!["--jobs", "0"], "a pool takes 1 to 64 workers"),
        (vec!["--jobs", "65"], "a pool takes 1 to 64 workers"),
        (vec!["--jobs", "-1"], "unexpected argument '-1'"),
        (vec!["--dense", "20"], "--dense"),
        (vec!["--cells", ","], "names no cell"),
    ] {
        let mut args = vec!["pull", "--lib", library, "--build", build];
        if !extra.contains(&"--cells") {
            args.extend(["--cells", CELL]);
        }
        args.extend(extra.iter().copied());
        let out = hulltab(&args).output().unwrap();
        assert_eq!(out.status.code(), Some(2), "{args:?}: {}", text(&out));
        assert!(text(&out).contains(message), "{args:?}: {}", text(&out));
    }
    let out = hulltab(&["pull", "--lib", "--cells", CELL, "--build", build]).output().unwrap();
    assert_eq!(out.status.code(), Some(2), "{}", text(&out));
    assert!(!Path::new(build).exists(), "nothing is written before the arguments pass");
}
