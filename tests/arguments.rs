mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn library() -> String {
    root().join("tests/cases/liberty/two_cells.lib").to_str().unwrap().to_string()
}

fn text(out: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr))
}

/// Runs hulltab in `folder`, with nothing on its standard input.
fn hulltab_in(folder: &Path, args: &[&str]) -> Output {
    Command::new(common::exe()).args(args).current_dir(folder).stdin(Stdio::null()).output().unwrap()
}

/// Runs hulltab from the project root, where the limits file and the pending list lie.
fn hulltab(args: &[&str]) -> Output {
    hulltab_in(root(), args)
}

/// Every name in a folder, so that a test can show that a refused command wrote nothing.
fn names(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> =
        std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into()).collect();
    names.sort();
    names
}

/// The argument stage refuses with `message`, before any other work: exit status 2, and no
/// build folder made.
fn refused(args: &[&str], message: &str, build: &Path) {
    let out = hulltab(args);
    let said = text(&out);
    assert_eq!(out.status.code(), Some(2), "hulltab {args:?} must be refused by its arguments: {said}");
    assert!(said.contains(message), "hulltab {args:?} must say {message:?}: {said}");
    assert!(!build.exists(), "hulltab {args:?} made {}", build.display());
}

/// The argument stage takes the line and the command then fails for `reason`.
fn accepted(args: &[&str], reason: &str) {
    let out = hulltab(args);
    let said = text(&out);
    assert_eq!(out.status.code(), Some(1), "hulltab {args:?} must pass its arguments and then fail: {said}");
    assert!(said.contains(reason), "hulltab {args:?} must fail with {reason:?}: {said}");
    assert!(!said.contains("invalid value"), "hulltab {args:?}: {said}");
}

fn with<'a>(base: &[&'a str], extra: &[&'a str]) -> Vec<&'a str> {
    base.iter().chain(extra).copied().collect()
}

const NO_CELL: &str = "cell nokit not found in library";
const NO_SUBCIRCUIT: &str = "subcircuit nokit not found";

// HELP

#[test]
fn help_lists_every_command_and_hides_the_worker() {
    let out = hulltab(&["--help"]);
    let said = text(&out);
    assert!(out.status.success(), "{said}");
    let commands = [
        "netlist",
        "characterize",
        "rebuild",
        "lib",
        "report",
        "pending",
        "probe",
        "study",
        "deck",
        "capacitance",
        "paths",
        "standin",
        "pull",
    ];
    for command in commands {
        assert!(said.lines().any(|line| line.trim_start().starts_with(&format!("{command} "))), "{command}: {said}");
    }
    assert!(!said.lines().any(|line| line.trim_start().starts_with("worker ")), "{said}");
    for (command, verbs) in [
        ("lib", &["roundtrip", "set", "merge", "subset", "scale"][..]),
        ("study", &["steps", "prune", "long-gate"][..]),
    ] {
        let said = text(&hulltab(&[command, "--help"]));
        for verb in verbs {
            assert!(said.lines().any(|line| line.trim_start().starts_with(&format!("{verb} "))), "{verb}: {said}");
        }
    }

    let out = hulltab(&[]);
    assert!(!out.status.success());
    assert!(text(&out).contains("Usage: hulltab <COMMAND>"), "{}", text(&out));
}

#[test]
fn help_states_the_limits_and_a_path_that_the_kit_has() {
    let said = text(&hulltab(&["characterize", "--help"]));
    for limit in ["2 to 100", "2 to --dense", "1 to the square of --dense", "1 to 64"] {
        assert!(said.contains(limit), "{limit}: {said}");
    }
    let said = text(&hulltab(&["lib", "set", "--help"]));
    assert!(said.contains("cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing()[0]"), "{said}");
    assert!(!said.contains("timing()[1]"), "{said}");
    let said = text(&hulltab(&["lib", "scale", "--help"]));
    assert!(said.contains("Indices, limits (max_transition, max_capacitance"), "{said}");
}

/// The example of the help, run on the kit's tt library. inv_1 has one timing group, so the
/// example's index must be 0, and index 1 is refused.
#[test]
fn the_example_of_the_help_edits_the_kit() {
    let help = text(&hulltab(&["lib", "set", "--help"]));
    let example = help.lines().find(|line| line.trim_start().starts_with("hulltab lib set IN '")).expect("an example");
    let [_, path, rest] = <[&str; 3]>::try_from(example.split('\'').collect::<Vec<_>>()).expect("one quoted PATH");
    let words: Vec<&str> = rest.split_whitespace().collect();
    assert_eq!(words[2..], ["-o", "OUT"], "{example}");

    let kit = hulltab::corner::corner("tt").unwrap().liberty;
    let folder = common::run_root("arguments-example");
    let out = folder.join("inv.lib");
    let set = |path: &str| {
        let args = [kit.to_str().unwrap(), path, words[0], words[1], "-o", out.to_str().unwrap()];
        hulltab(&with(&["lib", "set"], &args))
    };
    let ran = set(path);
    assert!(ran.status.success(), "{path}: {}", text(&ran));
    std::fs::remove_file(&out).unwrap();
    let ran = set(&path.replace("[0]", "[1]"));
    assert!(!ran.status.success());
    assert!(text(&ran).contains("timing()[1]"), "{}", text(&ran));
    assert!(!out.exists());
}

// FLAGS A COMMAND DOES NOT TAKE

#[test]
fn lib_roundtrip_refuses_a_corner() {
    let folder = common::run_root("arguments-roundtrip-corner");
    let out = hulltab_in(&folder, &["lib", "roundtrip", &library(), "--corner", "nokit"]);
    assert_eq!(out.status.code(), Some(2), "{}", text(&out));
    assert!(text(&out).contains("unexpected argument '--corner'"), "{}", text(&out));
}

#[test]
fn every_command_refuses_a_flag_it_does_not_take() {
    let folder = common::run_root("arguments-foreign");
    let build = folder.join("build");
    let (lib, out, build) = (library(), folder.join("out.lib"), build.to_str().unwrap());
    let out = out.to_str().unwrap();
    let point = ["--arc", "A-Y", "--slew", "0.1", "--load", "0.01", "--build", build];
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (vec!["netlist", "--cells", "nokit", "--dense", "20", "--build", build], "--dense"),
        (vec!["characterize", "--cells", "nokit", "--budget", "--build", build], "--budget"),
        (vec!["rebuild", "--from", "lib/tt", "--out", out, "--dense", "20", "--build", build], "--dense"),
        (vec!["report", "-o", out, "--cells", "nokit", "--build", build], "--cells"),
        (vec!["pending", "--jobs", "2", "--build", build], "--jobs"),
        (with(&["probe", "--cells", "nokit", "--dense", "20"], &point), "--dense"),
        (vec!["study", "steps", "--cells", "nokit", "--margins", "0", "--build", build], "--margins"),
        (vec!["study", "prune", "--cells", "nokit", "--rules", "slower/1,reltol=1e-5,trtol=0.15"], "--rules"),
        (vec!["study", "long-gate", "--cell", "nokit", "--cells", "nokit", "--build", build], "--cells"),
        (with(&["deck", "--cell", "nokit", "--halve-step"], &point), "--halve-step"),
        (vec!["capacitance", "--lib", &lib, "--cells", "nokit", "--budget", "--build", build], "--budget"),
        (vec!["paths", "--lib", &lib, "--paths", "nokit.toml", "--cells", "nokit", "--build", build], "--cells"),
        (vec!["lib", "roundtrip", &lib, "-o", out, "--build", build], "--build"),
        (vec!["lib", "set", &lib, ".", "comment", "x", "-o", out, "--corner", "nokit"], "--corner"),
        (vec!["lib", "merge", &lib, &lib, "-o", out, "--jobs", "2"], "--jobs"),
        (vec!["lib", "subset", &lib, "--cells", "demo_inv", "-o", out, "--build", build], "--build"),
        (
            vec!["lib", "scale", &lib, "--quantity", "delay", "--factor", "2", "-o", out, "--corner", "nokit"],
            "--corner",
        ),
        (vec!["worker", "--run-dir", build, "--corner", "tt"], "--corner"),
    ];
    for (args, flag) in cases {
        let ran = hulltab_in(&folder, &args);
        assert_eq!(ran.status.code(), Some(2), "hulltab {args:?}: {}", text(&ran));
        assert!(text(&ran).contains(&format!("unexpected argument '{flag}'")), "hulltab {args:?}: {}", text(&ran));
        assert!(names(&folder).is_empty(), "hulltab {args:?} wrote {:?}", names(&folder));
    }
}

// FLAGS WITHOUT THEIR VALUE

/// A flag after -o is never taken as the output's name: a command that knows the flag finds -o
/// without a value, and one that does not refuses the flag.
#[test]
fn output_flag_takes_no_flag_as_its_value() {
    let folder = common::run_root("arguments-output-flag");
    let lib = library();
    for args in [
        vec!["lib", "subset", &lib, "--cells", "demo_inv", "-o", "--cells"],
        vec!["lib", "roundtrip", &lib, "-o", "--cells"],
        vec!["lib", "set", &lib, ".", "comment", "x", "-o", "--cells"],
    ] {
        let ran = hulltab_in(&folder, &args);
        let said = text(&ran);
        assert_eq!(ran.status.code(), Some(2), "hulltab {args:?}: {said}");
        let refusals = ["a value is required for '-o <OUT>'", "unexpected argument '--cells'"];
        assert!(refusals.iter().any(|refusal| said.contains(refusal)), "hulltab {args:?}: {said}");
        assert!(names(&folder).is_empty(), "hulltab {args:?} wrote {:?}", names(&folder));
    }
}

#[test]
fn every_command_refuses_a_flag_without_its_value() {
    let folder = common::run_root("arguments-no-value");
    let build = folder.join("build");
    let (lib, out, build_arg) = (library(), folder.join("out.lib"), build.to_str().unwrap().to_string());
    let out = out.to_str().unwrap();
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (vec!["netlist", "--build", &build_arg, "--cells"], "--cells"),
        (vec!["characterize", "--cells", "nokit", "--dense", "--build", &build_arg], "--dense"),
        (vec!["rebuild", "--from", "lib/tt", "--out", "--build", &build_arg], "--out"),
        (vec!["report", "--build", &build_arg, "--run", "x", "-o"], "-o"),
        (vec!["pending", "--pending", "--build", &build_arg], "--pending"),
        (
            vec!["probe", "--cells", "nokit", "--arc", "A-Y", "--slew", "--load", "0.01", "--build", &build_arg],
            "--slew",
        ),
        (vec!["study", "steps", "--build", &build_arg, "--cells", "nokit", "-o"], "-o"),
        (vec!["study", "prune", "--cells", "nokit", "--margins", "--build", &build_arg], "--margins"),
        (vec!["study", "long-gate", "--cell", "--build", &build_arg], "--cell"),
        (vec!["deck", "--cell", "nokit", "--arc", "--slew", "0.1", "--load", "0.01", "--build", &build_arg], "--arc"),
        (vec!["capacitance", "--lib", "--cells", "nokit", "--build", &build_arg], "--lib"),
        (vec!["paths", "--lib", &lib, "--paths", "--budget", "--build", &build_arg], "--paths"),
        (vec!["lib", "roundtrip", &lib, "-o"], "-o"),
        (vec!["lib", "set", &lib, ".", "comment", "x", "-o"], "-o"),
        (vec!["lib", "merge", &lib, &lib, "-o"], "-o"),
        (vec!["lib", "subset", &lib, "--cells", "-o", out], "--cells"),
        (vec!["lib", "scale", &lib, "--quantity", "delay", "--factor", "-o", out], "--factor"),
        (vec!["worker", "--run-dir"], "--run-dir"),
    ];
    for (args, flag) in cases {
        let ran = hulltab_in(&folder, &args);
        assert_eq!(ran.status.code(), Some(2), "hulltab {args:?}: {}", text(&ran));
        assert!(text(&ran).contains(&format!("a value is required for '{flag} ")), "hulltab {args:?}: {}", text(&ran));
        assert!(names(&folder).is_empty(), "hulltab {args:?} wrote {:?}", names(&folder));
    }
}

// LIMITS

#[test]
fn characterize_refuses_a_largest_table_past_the_dense_grid() {
    let build = common::run_root("arguments-largest").join("build");
    let base = ["characterize", "--cells", "nokit", "--build", build.to_str().unwrap()];
    refused(&with(&base, &["--largest", "18446744073709551615"]), "so at most 50", &build);
    refused(&with(&base, &["--largest", "51"]), "--largest 51 exceeds --dense 50", &build);
    accepted(&with(&base, &["--largest", "50"]), NO_CELL);
    refused(&with(&base, &["--largest", "1"]), "at least 2 indices an axis", &build);
    accepted(&with(&base, &["--largest", "2", "--dense", "2", "--fresh", "4"]), NO_CELL);
}

#[test]
fn characterize_refuses_a_dense_grid_past_its_limit() {
    let build = common::run_root("arguments-dense").join("build");
    let base = ["characterize", "--cells", "nokit", "--build", build.to_str().unwrap()];
    refused(&with(&base, &["--dense", "100000"]), "2 to 100 points an axis", &build);
    refused(&with(&base, &["--dense", "101"]), "2 to 100 points an axis", &build);
    accepted(&with(&base, &["--dense", "100"]), NO_CELL);
    refused(&with(&base, &["--dense", "1", "--largest", "1", "--fresh", "1"]), "2 to 100 points an axis", &build);
    accepted(&with(&base, &["--dense", "2", "--largest", "2", "--fresh", "1"]), NO_CELL);
}

#[test]
fn characterize_refuses_more_fresh_points_than_the_dense_grid() {
    let build = common::run_root("arguments-fresh").join("build");
    let base = ["characterize", "--cells", "nokit", "--dense", "20", "--build", build.to_str().unwrap()];
    refused(&with(&base, &["--fresh", "401"]), "the 400 points of the 20 by 20 dense grid", &build);
    accepted(&with(&base, &["--fresh", "400"]), NO_CELL);
    refused(&with(&base, &["--fresh", "0"]), "at least 1 held-out point", &build);
    accepted(&with(&base, &["--fresh", "1"]), NO_CELL);
}

#[test]
fn capacitance_refuses_no_worker() {
    let build = common::run_root("arguments-capacitance-jobs").join("build");
    let args =
        ["capacitance", "--lib", "nokit.lib", "--cells", "nokit", "--jobs", "0", "--build", build.to_str().unwrap()];
    refused(&args, "1 to 64 workers", &build);
}

#[test]
fn every_jobs_flag_takes_1_to_64() {
    let folder = common::run_root("arguments-jobs");
    let build = folder.join("build");
    let build_arg = build.to_str().unwrap();
    let missing = folder.join("nokit");
    let missing = missing.to_str().unwrap();
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (vec!["characterize", "--cells", "nokit"], NO_CELL),
        (vec!["rebuild", "--from", missing, "--out", build_arg], "nokit: No such file or directory"),
        (vec!["capacitance", "--lib", missing, "--cells", "nokit"], "nokit: expected a readable"),
        (vec!["paths", "--lib", missing, "--paths", "nokit.toml"], "nokit: expected a readable"),
        (vec!["study", "steps", "--cells", "nokit"], NO_SUBCIRCUIT),
        (vec!["study", "prune", "--cells", "nokit"], NO_SUBCIRCUIT),
        (vec!["study", "long-gate", "--cell", "nokit"], NO_SUBCIRCUIT),
    ];
    for (base, reason) in cases {
        let base = with(&base, &["--build", build_arg]);
        refused(&with(&base, &["--jobs", "0"]), "a pool takes 1 to 64 workers", &build);
        refused(&with(&base, &["--jobs", "65"]), "a pool takes 1 to 64 workers", &build);
        accepted(&with(&base, &["--jobs", "1"]), reason);
        accepted(&with(&base, &["--jobs", "64"]), reason);
        assert!(!build.exists(), "hulltab {base:?} made {build_arg}");
    }
}

#[test]
fn study_prune_takes_the_dense_limit_of_characterize() {
    let build = common::run_root("arguments-prune-dense").join("build");
    let base = ["study", "prune", "--cells", "nokit", "--build", build.to_str().unwrap()];
    refused(&with(&base, &["--dense", "101"]), "2 to 100 points an axis", &build);
    refused(&with(&base, &["--dense", "1"]), "2 to 100 points an axis", &build);
    accepted(&with(&base, &["--dense", "100"]), NO_SUBCIRCUIT);
    accepted(&with(&base, &["--dense", "2"]), NO_SUBCIRCUIT);
}

#[test]
fn slew_and_load_are_positive_finite_numbers() {
    let build = common::run_root("arguments-point").join("build");
    let build_arg = build.to_str().unwrap();
    for command in [vec!["probe", "--cells", "nokit"], vec!["deck", "--cell", "nokit"]] {
        let base = with(&command, &["--arc", "A-Y", "--build", build_arg]);
        for (slew, load) in [("5e-324", "1.7976931348623157e308"), ("1.7976931348623157e308", "5e-324")] {
            accepted(&with(&base, &["--slew", slew, "--load", load]), NO_CELL);
        }
        for bad in ["0", "-0", "-0.1", "inf", "nan", "1e309", "0.1ns", ""] {
            refused(&with(&base, &["--slew", bad, "--load", "0.01"]), "is not a positive finite number", &build);
            refused(&with(&base, &["--slew", "0.1", "--load", bad]), "is not a positive finite number", &build);
        }
    }
}

#[test]
fn probe_takes_one_cell() {
    let build = common::run_root("arguments-probe-cells").join("build");
    let base = ["probe", "--arc", "A-Y", "--slew", "0.1", "--load", "0.01", "--build", build.to_str().unwrap()];
    refused(&with(&base, &["--cells", "nokit,nokit_b"]), "names 2 cells, and probe takes one", &build);
    refused(&with(&base, &["--cells", ","]), "names no cell", &build);
    accepted(&with(&base, &["--cells", "nokit,"]), NO_CELL);
}

#[test]
fn seed_takes_any_64_bit_number() {
    let build = common::run_root("arguments-seed").join("build");
    let base = ["characterize", "--cells", "nokit", "--build", build.to_str().unwrap()];
    accepted(&with(&base, &["--seed", "0"]), NO_CELL);
    accepted(&with(&base, &["--seed", "18446744073709551615"]), NO_CELL);
    refused(&with(&base, &["--seed", "18446744073709551616"]), "number too large", &build);
    refused(&with(&base, &["--seed", "-1"]), "unexpected argument '-1'", &build);
    refused(&with(&base, &["--objective", "mean"]), "possible values: max, sum", &build);
}

#[test]
fn garbled_margins_and_rules_are_refused() {
    let build = common::run_root("arguments-lists").join("build");
    let build_arg = build.to_str().unwrap();
    let prune = ["study", "prune", "--cells", "nokit", "--build", build_arg];
    accepted(&with(&prune, &["--margins", "0"]), NO_SUBCIRCUIT);
    accepted(&with(&prune, &["--margins", "0, 0.02,1"]), NO_SUBCIRCUIT);
    for garbled in ["", "0,,1", "0,x", "nan", "0,inf", "-0.5", "0;1"] {
        refused(&with(&prune, &["--margins", garbled]), "is not a finite number of at least 0", &build);
    }

    let steps = ["study", "steps", "--cells", "nokit", "--build", build_arg];
    let rule = "slower/1,reltol=1e-5,trtol=0.15";
    accepted(&with(&steps, &["--rules", rule]), NO_SUBCIRCUIT);
    accepted(&with(&steps, &["--rules", &format!("{rule};faster/8,reltol=1e-5,trtol=0.15")]), NO_SUBCIRCUIT);
    let trailing = format!("{rule};");
    for garbled in
        ["", &trailing, "slower/0,reltol=1e-5,trtol=0.15", "faster/8,reltol=1e-5", "nokit/8,reltol=1e-5,trtol=0.15"]
    {
        refused(&with(&steps, &["--rules", garbled]), "is not EDGE/DIVISOR,reltol=R,trtol=T", &build);
    }
}

// EXISTING COMMAND LINES

/// Spellings of the documents, the tests and the hidden flags, each with a made-up name that
/// stops the command, on the flag's own value where it can.
#[test]
fn documented_and_hidden_spellings_pass_the_argument_stage() {
    let build = common::run_root("arguments-spellings").join("build");
    let build_arg = build.to_str().unwrap();
    let cases = [
        (
            "characterize --cells nokit --dense 20 --fresh 8 --limits signoff/nokit.toml",
            "signoff/nokit.toml: No such file",
        ),
        ("characterize --cells nokit --largest 12 --objective sum --seed 7 --decks decks", NO_CELL),
        ("rebuild --from lib/tt --out build/nokit --cells nokit --pending nokit", "nokit: No such file"),
        ("probe --cells nokit --arc S-Y:positive_unate --slew 0.1 --load 0.01 --halve-step", NO_CELL),
        ("paths --lib lib/nokit.lib --paths tests/cases/paths/paths.toml --jobs 4 --budget", "lib/nokit.lib"),
        (
            "study steps --cells nokit --rules slower/1,reltol=1e-5,trtol=0.15;faster/8,reltol=1e-5,trtol=0.15",
            NO_SUBCIRCUIT,
        ),
        ("study long-gate --jobs 2 --cell nokit", NO_SUBCIRCUIT),
    ];
    for (line, reason) in cases {
        let args: Vec<&str> = line.split(' ').chain(["--build", build_arg]).collect();
        accepted(&args, reason);
    }
    assert!(!build.exists());
}

/// The hulltab command lines of a dry run of the Makefile, each with the binary under test.
fn makefile_lines(exe: &str) -> Vec<String> {
    let targets = [
        "netlists",
        "lib",
        "ci-lib",
        "rebuild",
        "roundtrip",
        "gate",
        "capacitance",
        "standin",
        "pull",
        "paths",
        "report",
        "check-traceback",
        "fault-cell",
        "bench-liberty",
        "study-steps",
        "study-prune",
        "study-long-gate",
    ];
    let out = Command::new("make")
        .args(["-n", "-B"])
        .args(targets)
        .arg(format!("HULLTAB={exe}"))
        .arg("FAULT_CELL=sky130_fd_sc_hd__clkinv_8")
        .current_dir(root())
        .output()
        .expect("make runs");
    assert!(out.status.success(), "make -n: {}", text(&out));
    let mut lines = Vec::new();
    for line in String::from_utf8_lossy(&out.stdout).lines() {
        if line.starts_with(exe) {
            lines.push(line.to_string());
        }
        // hyperfine takes each command in single quotes
        for (index, part) in line.split('\'').enumerate() {
            if index % 2 == 1 && part.starts_with(exe) {
                lines.push(part.to_string());
            }
        }
    }
    lines
}

/// Each command line of the Makefile runs in an empty folder, where it stops early on a missing
/// file, or finishes on the kit's own files, but never on its arguments.
#[test]
fn every_makefile_command_line_passes_the_argument_stage() {
    let exe = common::exe();
    let exe = exe.to_str().unwrap();
    let lines = makefile_lines(exe);
    for command in [
        "netlist",
        "characterize",
        "rebuild",
        "pending",
        "report",
        "capacitance",
        "standin",
        "pull",
        "paths",
        "lib merge",
    ] {
        assert!(lines.iter().any(|line| line.contains(&format!("{exe} {command} "))), "no {command} in {lines:#?}");
    }
    for study in ["steps", "prune", "long-gate"] {
        assert!(lines.iter().any(|line| line.contains(&format!("study {study} "))), "no study {study} in {lines:#?}");
    }
    let folder: PathBuf = common::run_root("arguments-makefile");
    for line in &lines {
        let ran = Command::new("sh").arg("-c").arg(line).current_dir(&folder).stdin(Stdio::null()).output().unwrap();
        let said = text(&ran);
        assert_ne!(ran.status.code(), Some(2), "{line}: {said}");
        assert!(!said.contains("Usage:"), "{line}: {said}");
    }
}
