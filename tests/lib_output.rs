mod common;

use common::{hulltab, liberty_case as case, path, text};

use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Duration;

use hulltab::liberty::{compare, parse_file, Value};

const OLD: &str = "old library\n";
const POLLS: usize = 5000; // 1 ms apart, so at least 5 s

fn entries(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> =
        fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

/// A folder holding only OUT, with the old text in it.
fn folder_with_old_output(name: &str) -> (PathBuf, PathBuf) {
    let folder = common::run_root(&format!("lib-output-{name}"));
    let out = folder.join("out.lib");
    fs::write(&out, OLD).unwrap();
    (folder, out)
}

// NAMES

#[test]
fn set_refuses_a_name_that_is_not_an_identifier() {
    let input = case("two_cells.lib");
    for name in ["a b", "", "area:", "pin(Y)"] {
        let (folder, out) = folder_with_old_output("name");
        let run = hulltab(&["lib", "set", path(&input), ".", name, "1.0", "-o", path(&out)]);
        let said = text(&run.stderr);
        assert_eq!(run.status.code(), Some(1), "name {name:?}: {said}");
        assert!(
            said.contains(&format!(
                "attribute name {name:?} is not a Liberty identifier (ASCII letters, digits, _ and ., not starting with a digit or .)"
            )),
            "name {name:?}: {said}"
        );
        assert_eq!(fs::read_to_string(&out).unwrap(), OLD, "name {name:?} touched the output");
        assert_eq!(entries(&folder), ["out.lib"], "name {name:?}");
    }
}

// READ BACK

#[test]
fn every_lib_command_writes_a_library_that_reads_back() {
    let folder = common::run_root("lib-output-read-back");
    let input = case("two_cells.lib");
    let original = parse_file(&input).unwrap();
    let written = |name: &str, args: &[&str]| {
        let out = folder.join(name);
        let mut all = args.to_vec();
        all.extend(["-o", path(&out)]);
        let run = hulltab(&all);
        assert!(run.status.success(), "hulltab {all:?}: {}", text(&run.stderr));
        parse_file(&out).unwrap_or_else(|error| panic!("hulltab {all:?} wrote a file that does not read back: {error}"))
    };

    let copy = written("copy.lib", &["lib", "roundtrip", path(&input)]);
    compare(&original, &copy).unwrap();

    let set = written("set.lib", &["lib", "set", path(&input), "cell(demo_inv)", "dont_use", "true"]);
    let inv = set.group("cell", "demo_inv").unwrap();
    assert_eq!(inv.simple("dont_use"), Some(&Value::Bare("true".into())));

    let inv = written("inv.lib", &["lib", "subset", path(&input), "--cells", "demo_inv"]);
    let nand = written("nand.lib", &["lib", "subset", path(&input), "--cells", "demo_nand"]);
    assert_eq!(inv.groups("cell").count(), 1);
    assert_eq!(nand.groups("cell").count(), 1);

    let merged =
        written("merged.lib", &["lib", "merge", path(&folder.join("inv.lib")), path(&folder.join("nand.lib"))]);
    compare(&original, &merged).unwrap();

    let scaled = written("scaled.lib", &["lib", "scale", path(&input), "--quantity", "delay", "--factor", "2"]);
    let rise = scaled.group("cell", "demo_inv").unwrap().group("pin", "Y").unwrap().groups("timing").next().unwrap();
    assert_eq!(rise.group("cell_rise", "del_2_2").unwrap().table("values").unwrap()[1], [0.22, 2.5]);

    assert_eq!(entries(&folder), ["copy.lib", "inv.lib", "merged.lib", "nand.lib", "scaled.lib", "set.lib"]);
}

// PERMISSIONS

#[test]
fn an_existing_output_keeps_its_mode() {
    let input = case("two_cells.lib");
    let commands: [&[&str]; 4] = [
        &["lib", "set", path(&input), ".", "nom_voltage", "1.62"],
        &["lib", "roundtrip", path(&input)],
        &["lib", "subset", path(&input), "--cells", "demo_inv"],
        &["lib", "scale", path(&input), "--quantity", "capacitance", "--factor", "2"],
    ];
    for args in commands {
        let (_, out) = folder_with_old_output("mode");
        fs::set_permissions(&out, fs::Permissions::from_mode(0o600)).unwrap();
        let mut all = args.to_vec();
        all.extend(["-o", path(&out)]);
        let run = hulltab(&all);
        assert!(run.status.success(), "hulltab {all:?}: {}", text(&run.stderr));
        assert_ne!(fs::read_to_string(&out).unwrap(), OLD);
        let mode = fs::metadata(&out).unwrap().permissions().mode() & 0o7777;
        assert_eq!(mode, 0o600, "hulltab {all:?} left mode {mode:o}");
    }
}

// LEFTOVERS

#[test]
fn leftover_of_a_dead_run_is_named_and_removed() {
    let (folder, out) = folder_with_old_output("leftover-dead");
    let mut child = Command::new("true").spawn().unwrap();
    let dead = child.id();
    child.wait().unwrap();
    let leftover = folder.join(format!(".out.lib.{dead}.tmp"));
    fs::write(&leftover, "partial library (").unwrap();

    let run = hulltab(&["lib", "set", path(&case("two_cells.lib")), ".", "nom_voltage", "1.62", "-o", path(&out)]);
    let said = text(&run.stderr);
    assert!(run.status.success(), "{said}");
    assert!(
        said.contains(&format!("{} removed, left by process {dead}, which no longer runs", leftover.display())),
        "{said}"
    );
    assert_eq!(entries(&folder), ["out.lib"]);
}

#[test]
fn temporary_file_of_a_running_process_is_named_and_kept() {
    let (folder, out) = folder_with_old_output("leftover-running");
    let running = std::process::id();
    let busy = folder.join(format!(".out.lib.{running}.tmp"));
    fs::write(&busy, "partial library (").unwrap();

    let run = hulltab(&["lib", "set", path(&case("two_cells.lib")), ".", "nom_voltage", "1.62", "-o", path(&out)]);
    let said = text(&run.stderr);
    assert!(run.status.success(), "{said}");
    assert!(
        said.contains(&format!(
            "{} belongs to process {running}, which is running, so it is left alone",
            busy.display()
        )),
        "{said}"
    );
    assert_eq!(fs::read_to_string(&busy).unwrap(), "partial library (");
}

// INTERRUPTS

/// About 9 MB of Liberty, so that parsing it back keeps the temporary file for a while.
fn large_library(folder: &Path) -> PathBuf {
    let small = fs::read_to_string(case("two_cells.lib")).unwrap();
    let start = small.find("    cell (\"demo_inv\")").unwrap();
    let end = small.find("    cell (\"demo_nand\")").unwrap();
    let cell = &small[start..end];
    let mut large = small[..start].to_string();
    for copy in 0..14_000 {
        large.push_str(&cell.replace("demo_inv", &format!("demo_inv_{copy}")));
    }
    large.push_str(&small[end..]);
    let input = folder.join("large.lib");
    fs::write(&input, large).unwrap();
    input
}

/// Starts `lib set` on a large library, sends `signal` once the temporary file appears, and
/// checks that the run ends with 130, removes the file and leaves the old output.
fn interrupt_while_writing(signal: &str) {
    let (folder, out) = folder_with_old_output(&format!("interrupt-{signal}"));
    let input = large_library(&folder);
    let mut child = Command::new(common::exe())
        .args(["lib", "set", path(&input), ".", "comment", "interrupted", "-o", path(&out)])
        .stdout(Stdio::null())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();

    let temporary = format!(".out.lib.{}.tmp", child.id());
    let mut seen = false;
    for _ in 0..POLLS {
        if entries(&folder).contains(&temporary) {
            seen = true;
            break;
        }
        if child.try_wait().unwrap().is_some() {
            break;
        }
        std::thread::sleep(Duration::from_millis(1));
    }
    if !seen {
        let _ = child.kill();
        let run = child.wait_with_output().unwrap();
        panic!("{temporary} never appeared: {}", text(&run.stderr));
    }

    let sent = Command::new("kill").args(["-s", signal, &child.id().to_string()]).status().unwrap();
    assert!(sent.success(), "kill -s {signal}");
    let run = child.wait_with_output().unwrap();
    let said = text(&run.stderr);
    assert_eq!(entries(&folder), ["large.lib", "out.lib"], "after SIG{signal}: {said}");
    assert_eq!(fs::read_to_string(&out).unwrap(), OLD);
    assert_eq!(run.status.code(), Some(130), "after SIG{signal}: {:?} {said}", run.status);
    assert!(said.contains("hulltab: interrupted"), "{said}");
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn sigint_while_writing_leaves_no_temporary_file() {
    interrupt_while_writing("INT");
}

#[test]
fn sigterm_while_writing_leaves_no_temporary_file() {
    interrupt_while_writing("TERM");
}

#[test]
fn sighup_while_writing_leaves_no_temporary_file() {
    interrupt_while_writing("HUP");
}
