mod common;

use std::process::{Command, Output};
use std::sync::atomic::{AtomicUsize, Ordering};

static RUNS: AtomicUsize = AtomicUsize::new(0);

fn listed(pending: &str, says: &str, command: &[&str]) -> Output {
    let folder = common::run_root(&format!("listed-{}", RUNS.fetch_add(1, Ordering::SeqCst)));
    let file = folder.join("pending");
    std::fs::write(&file, pending).unwrap();
    let mut args = vec!["listed", "release1:map_design", "--says", says, "--pending", file.to_str().unwrap(), "--"];
    args.extend_from_slice(command);
    Command::new(common::exe()).args(&args).output().expect("hulltab runs")
}

fn said(out: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr))
}

const ROW: &str = "release1:map_design  ABC cannot map yet\n";

#[test]
fn flags_after_the_separator_reach_the_command() {
    // hulltab's own --corner and --build must not be taken from the command's words
    let out = listed(
        "",
        "x",
        &["sh", "-c", "test \"$1 $2 $3 $4\" = \"--corner ss --build b\"", "sh", "--corner", "ss", "--build", "b"],
    );
    assert!(out.status.success(), "{}", said(&out));
    assert!(said(&out).contains("release1:map_design: passes"), "{}", said(&out));
}

#[test]
fn listed_miss_only_with_its_row_and_its_failure() {
    let out = listed(ROW, "cannot be used", &["sh", "-c", "echo 'Library cannot be used'; exit 1"]);
    assert!(out.status.success(), "{}", said(&out));
    assert!(said(&out).contains("listed miss (ABC cannot map yet)"), "{}", said(&out));

    let out = listed(ROW, "cannot be used", &["sh", "-c", "echo 'file not found'; exit 1"]);
    assert!(!out.status.success());
    let out = listed("", "cannot be used", &["sh", "-c", "echo 'Library cannot be used'; exit 1"]);
    assert!(!out.status.success());
    let out = listed(ROW, "cannot be used", &["true"]);
    assert!(!out.status.success());
    assert!(said(&out).contains("remove the row"), "{}", said(&out));
}

#[test]
fn a_command_that_cannot_start_or_a_missing_list_fails() {
    let out = listed(ROW, "cannot be used", &["nokit-tool-that-is-not-installed"]);
    assert!(!out.status.success());
    assert!(said(&out).contains("cannot run"), "{}", said(&out));

    let out = Command::new(common::exe())
        .args(["listed", "release1:map_design", "--says", "x", "--pending", "tests/cases/nokit_pending", "--", "true"])
        .output()
        .unwrap();
    assert!(!out.status.success());
}
