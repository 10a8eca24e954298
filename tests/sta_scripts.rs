mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

fn text(out: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr))
}

fn kit_tt() -> PathBuf {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK folder");
    Path::new(&pdk).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

/// The kit's tt library as hulltab writes it, and a subset of it that ABC cannot map with.
fn written_kit() -> &'static (PathBuf, PathBuf) {
    static FILES: OnceLock<(PathBuf, PathBuf)> = OnceLock::new();
    FILES.get_or_init(|| {
        let folder = common::run_root("sta-kit");
        let copy = folder.join("kit_tt.lib");
        let small = folder.join("inverter_and_a221oi.lib");
        let kit = kit_tt();
        let run = |args: &[&str]| {
            let out = Command::new(common::exe()).args(args).output().unwrap();
            assert!(out.status.success(), "{}", text(&out));
        };
        run(&["lib", "roundtrip", kit.to_str().unwrap(), "-o", copy.to_str().unwrap()]);
        let cells = "sky130_fd_sc_hd__clkinv_8,sky130_fd_sc_hd__a221oi_1";
        run(&["lib", "subset", copy.to_str().unwrap(), "--cells", cells, "-o", small.to_str().unwrap()]);
        (copy, small)
    })
}

// OPENSTA READ

fn read_liberty(files: &[&Path]) -> Output {
    let list: Vec<&str> = files.iter().map(|p| p.to_str().unwrap()).collect();
    Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit", "sta/read_liberty.tcl"])
        .current_dir(root())
        .env("LIBERTY", list.join(" "))
        .output()
        .expect("OpenSTA (sta) must be on PATH")
}

#[test]
fn opensta_reads_the_written_kit_cleanly() {
    let (copy, _) = written_kit();
    let out = read_liberty(&[copy]);
    assert!(out.status.success(), "{}", text(&out));
    assert!(text(&out).contains(": 428 cells, no warning"), "{}", text(&out));
}

#[test]
fn opensta_read_fails_on_a_warning_a_garbled_or_missing_file() {
    let (copy, _) = written_kit();
    let warning = case("liberty/sta_warning.lib");
    let out = read_liberty(&[copy, &warning]);
    assert!(!out.status.success());
    assert!(text(&out).contains("unknown port direction"), "{}", text(&out));

    let out = read_liberty(&[&case("liberty/garbled/truncated.lib")]);
    assert!(!out.status.success());
    assert!(text(&out).contains("not read cleanly"), "{}", text(&out));

    let out = read_liberty(&[&case("liberty/nokit.lib")]);
    assert!(!out.status.success());
    assert!(text(&out).contains("cannot be read"), "{}", text(&out));

    let out = read_liberty(&[]);
    assert!(!out.status.success());
    assert!(text(&out).contains("LIBERTY names no file"), "{}", text(&out));
}

// YOSYS AND ABC MAP

fn map(library: &Path, design: &str, top: Option<&str>, gold: Option<&str>) -> Output {
    let mut command = Command::new("yosys");
    command
        .args(["-q", "-c", "sta/map.tcl"])
        .current_dir(root())
        .env("TMPDIR", "/tmp")
        .env("LIBERTY", library)
        .env("DESIGN", case(design));
    if let Some(top) = top {
        command.env("TOP", top);
    }
    if let Some(gold) = gold {
        command.env("GOLD", case(gold));
    }
    command.output().expect("yosys must be on PATH")
}

#[test]
fn abc_maps_with_the_written_kit_and_the_proof_holds() {
    let (copy, _) = written_kit();
    let out = map(copy, "map/small.v", Some("small"), None);
    assert!(out.status.success(), "{}", text(&out));
    assert!(text(&out).contains("proven equivalent"), "{}", text(&out));
}

#[test]
fn map_fails_without_a_buffer_and_a_two_input_gate() {
    let (_, small) = written_kit();
    let out = map(small, "map/small.v", Some("small"), None);
    assert!(!out.status.success());
    assert!(text(&out).contains("cell classes cannot be used"), "{}", text(&out));
}

#[test]
fn map_fails_on_a_design_that_differs_or_a_cell_outside_the_library() {
    let (copy, _) = written_kit();
    let out = map(copy, "map/small.v", Some("small"), Some("map/small_inverted.v"));
    assert!(!out.status.success());
    assert!(text(&out).contains("unproven $equiv"), "{}", text(&out));

    let out = map(copy, "map/outside_cell.v", Some("outside_cell"), None);
    assert!(!out.status.success());
    assert!(text(&out).contains("nokit_nand2"), "{}", text(&out));
}

// THE WRITTEN LIBRARY

const WRITTEN: &str = "lib/hulltab_tt.lib";

/// The committed release library less nand2_1, the only two-input gate that ABC can use.
fn written_without_nand2_1() -> &'static PathBuf {
    static FILE: OnceLock<PathBuf> = OnceLock::new();
    FILE.get_or_init(|| {
        let folder = common::run_root("sta-written");
        let less = folder.join("without_nand2_1.lib");
        let cells = ["clkinv_8", "a221oi_1", "buf_1", "o2bb2ai_4"].map(|cell| format!("sky130_fd_sc_hd__{cell}"));
        let out = Command::new(common::exe())
            .args(["lib", "subset", WRITTEN, "--cells", &cells.join(","), "-o", less.to_str().unwrap()])
            .current_dir(root())
            .output()
            .unwrap();
        assert!(out.status.success(), "{}", text(&out));
        less
    })
}

#[test]
fn abc_maps_with_the_written_library_and_the_proof_holds() {
    let out = map(&root().join(WRITTEN), "map/small.v", Some("small"), None);
    assert!(out.status.success(), "{}", text(&out));
    assert!(text(&out).contains("proven equivalent"), "{}", text(&out));
    assert!(text(&out).contains("sky130_fd_sc_hd__nand2_1:"), "{}", text(&out));
    assert!(!text(&out).contains("  cells:"), "{}", text(&out));
}

#[test]
fn map_with_the_written_library_fails_without_nand2_1() {
    let out = map(written_without_nand2_1(), "map/small.v", Some("small"), None);
    assert!(!out.status.success());
    assert!(text(&out).contains("ABC failed"), "{}", text(&out));
}

#[test]
fn map_with_the_written_library_fails_on_a_design_that_differs_or_a_cell_outside_it() {
    let written = root().join(WRITTEN);
    let out = map(&written, "map/small.v", Some("small"), Some("map/small_inverted.v"));
    assert!(!out.status.success());
    assert!(text(&out).contains("unproven $equiv"), "{}", text(&out));

    let out = map(&written, "map/kit_cell_outside.v", Some("kit_cell_outside"), None);
    assert!(!out.status.success());
    assert!(text(&out).contains("sky130_fd_sc_hd__nor2_1"), "{}", text(&out));
}

#[test]
fn map_fails_on_a_missing_or_garbled_library_or_a_missing_top() {
    let out = map(&case("liberty/nokit.lib"), "map/small.v", Some("small"), None);
    assert!(!out.status.success());
    assert!(text(&out).contains("not found"), "{}", text(&out));

    let out = map(&case("liberty/garbled/truncated.lib"), "map/small.v", Some("small"), None);
    assert!(!out.status.success());
    assert!(text(&out).contains("Syntax error in liberty file"), "{}", text(&out));

    let (copy, _) = written_kit();
    let out = map(copy, "map/small.v", None, None);
    assert!(!out.status.success());
    assert!(text(&out).contains("TOP is not set"), "{}", text(&out));
}
