use std::fs::{self, File};
use std::io::{self, Read, Seek, SeekFrom, Write};
use std::path::Path;

use super::compare::{compare, Counts};
use super::parse::parse_str;
use super::tree::{Group, Statement, Value};
use crate::cleanup;

const INDENT: &str = "    ";

// NUMBERS

/// Shortest text that parses back to the same bits. Debug formatting keeps a point or an
/// exponent on integer values (`1.0`, `1e20`), so the text stays a Liberty float.
pub fn format_number(x: f64) -> String {
    format!("{x:?}")
}

fn format_value(value: &Value, out: &mut String) {
    match value {
        Value::Number(x) => out.push_str(&format_number(*x)),
        Value::Bare(s) => out.push_str(s),
        Value::Quoted(s) => {
            out.push('"');
            for c in s.chars() {
                if c == '"' || c == '\\' {
                    out.push('\\');
                }
                out.push(c);
            }
            out.push('"');
        }
    }
}

fn format_list(values: &[Value], out: &mut String) {
    for (k, v) in values.iter().enumerate() {
        if k > 0 {
            out.push_str(", ");
        }
        format_value(v, out);
    }
}

// TEXT

pub fn write_string(lib: &Group) -> String {
    let mut out = String::with_capacity(1 << 20);
    write_group(lib, 0, &mut out);
    out
}

/// As `write_string`, but refuses a tree holding a NaN or infinite number, naming its path.
pub fn try_write_string(lib: &Group) -> Result<String, String> {
    check_finite(lib, &lib.label())?;
    Ok(write_string(lib))
}

fn check_finite(group: &Group, path: &str) -> Result<(), String> {
    let bad = |v: &Value| matches!(v, Value::Number(x) if !x.is_finite());
    if group.args.iter().any(bad) {
        return Err(format!("{path}: non-finite argument"));
    }
    for s in &group.statements {
        let found = match s {
            Statement::Simple { value, .. } => bad(value),
            Statement::Complex { values, .. } | Statement::Define(values) => values.iter().any(bad),
            Statement::Table { rows, .. } => rows.iter().flatten().any(|x| !x.is_finite()),
            Statement::Group(g) => {
                check_finite(g, &format!("{path}/{}", g.label()))?;
                false
            }
        };
        if found {
            return Err(format!("{path}/{}: non-finite number", s.name()));
        }
    }
    Ok(())
}

fn write_group(group: &Group, depth: usize, out: &mut String) {
    let pad = INDENT.repeat(depth);
    out.push_str(&pad);
    out.push_str(&group.kind);
    out.push_str(" (");
    format_list(&group.args, out);
    out.push_str(") {\n");
    for s in &group.statements {
        write_statement(s, depth + 1, out);
    }
    out.push_str(&pad);
    out.push_str("}\n");
}

fn write_statement(statement: &Statement, depth: usize, out: &mut String) {
    let pad = INDENT.repeat(depth);
    match statement {
        Statement::Group(g) => write_group(g, depth, out),
        Statement::Simple { name, value } => {
            out.push_str(&pad);
            out.push_str(name);
            out.push_str(" : ");
            format_value(value, out);
            out.push_str(";\n");
        }
        Statement::Complex { name, values } => {
            out.push_str(&pad);
            out.push_str(name);
            out.push_str(" (");
            format_list(values, out);
            out.push_str(");\n");
        }
        Statement::Define(values) => {
            out.push_str(&pad);
            out.push_str("define (");
            format_list(values, out);
            out.push_str(");\n");
        }
        Statement::Table { name, rows } => {
            out.push_str(&pad);
            out.push_str(name);
            out.push_str(" (");
            for (k, row) in rows.iter().enumerate() {
                if k > 0 {
                    out.push_str(", \\\n");
                    out.push_str(&pad);
                    out.push_str(INDENT);
                }
                out.push('"');
                for (j, x) in row.iter().enumerate() {
                    if j > 0 {
                        out.push_str(", ");
                    }
                    out.push_str(&format_number(*x));
                }
                out.push('"');
            }
            out.push_str(");\n");
        }
    }
}

// FILES

/// Writes next to the target and renames into place, so a reader never sees half a file.
pub fn write_file_atomic(path: &Path, text: &str) -> io::Result<()> {
    replace(path, text, |_| Ok(()))?.map_err(io::Error::other)
}

/// As `write_file_atomic`, but the temporary file is read back and compared with `lib` before
/// the rename, so a text that does not read back as `lib` never replaces `path`.
pub fn write_library_atomic(path: &Path, lib: &Group) -> Result<Counts, String> {
    let shown = path.display();
    let text = try_write_string(lib).map_err(|error| format!("{shown}: {error}"))?;
    let check = |file: &mut File| {
        let mut again = String::with_capacity(text.len());
        file.seek(SeekFrom::Start(0))
            .and_then(|_| file.read_to_string(&mut again))
            .map_err(|error| format!("{shown}: not written, reading the text back failed ({error})"))?;
        let again = parse_str(&again, &format!("{shown} as written"))
            .map_err(|error| format!("{shown}: not written, the text does not read back ({error})"))?;
        compare(lib, &again)
            .map_err(|error| format!("{shown}: not written, the text reads back differently at {error}"))
    };
    replace(path, &text, check).map_err(|error| format!("{shown}: {error}"))?
}

/// Writes `text` to a tracked temporary file beside `path`, runs `check` on it and renames it
/// into place. An existing `path` lends its permission bits to the temporary file before any
/// text is written. The outer error is the file system's, the inner one the check's.
fn replace<T>(
    path: &Path,
    text: &str,
    check: impl FnOnce(&mut File) -> Result<T, String>,
) -> io::Result<Result<T, String>> {
    let folder = match path.parent() {
        Some(p) if !p.as_os_str().is_empty() => p.to_path_buf(),
        _ => Path::new(".").to_path_buf(),
    };
    fs::create_dir_all(&folder)?;
    let file_name = path
        .file_name()
        .ok_or_else(|| io::Error::new(io::ErrorKind::InvalidInput, format!("{}: no file name", path.display())))?
        .to_string_lossy()
        .into_owned();
    sweep_leftovers(&folder, &file_name);
    let temporary = folder.join(temporary_name(&file_name, std::process::id()));
    let permissions =
        fs::metadata(path).ok().filter(|metadata| metadata.is_file()).map(|metadata| metadata.permissions());

    let mut file = cleanup::create(&temporary)?;
    let outcome = fill_and_rename(&mut file, &temporary, path, permissions, text, check);
    drop(file);
    if !matches!(outcome, Ok(Ok(_))) {
        let _ = fs::remove_file(&temporary);
    }
    cleanup::untrack(&temporary);
    if matches!(outcome, Ok(Ok(_))) {
        // The folder is synced too, so the rename itself survives a power loss.
        if let Ok(handle) = File::open(&folder) {
            let _ = handle.sync_all();
        }
    }
    outcome
}

fn fill_and_rename<T>(
    file: &mut File,
    temporary: &Path,
    path: &Path,
    permissions: Option<fs::Permissions>,
    text: &str,
    check: impl FnOnce(&mut File) -> Result<T, String>,
) -> io::Result<Result<T, String>> {
    if let Some(permissions) = permissions {
        file.set_permissions(permissions)?;
    }
    file.write_all(text.as_bytes())?;
    file.sync_all()?;
    let checked = match check(file) {
        Ok(checked) => checked,
        Err(reason) => return Ok(Err(reason)),
    };
    fs::rename(temporary, path)?;
    Ok(Ok(checked))
}

fn temporary_name(file_name: &str, pid: u32) -> String {
    format!(".{file_name}.{pid}.tmp")
}

/// Names on stderr the temporary files of `file_name` that other runs left in `folder`, and
/// removes those whose process no longer runs. A run in another PID namespace or on another
/// host that writes the same folder looks dead from here, so its file would be removed and
/// its rename would fail.
fn sweep_leftovers(folder: &Path, file_name: &str) {
    let Ok(entries) = fs::read_dir(folder) else { return };
    let prefix = format!(".{file_name}.");
    let own = std::process::id();
    for entry in entries.flatten() {
        let name = entry.file_name();
        let Some(digits) = name.to_str().and_then(|name| name.strip_prefix(&prefix)?.strip_suffix(".tmp")) else {
            continue;
        };
        if digits.is_empty() || !digits.bytes().all(|byte| byte.is_ascii_digit()) {
            continue;
        }
        let Ok(pid) = digits.parse::<u32>() else { continue };
        if pid == own {
            continue;
        }

        let leftover = entry.path();
        let shown = leftover.display();
        let regular = entry.file_type().is_ok_and(|kind| kind.is_file());
        match process_running(pid) {
            Some(true) => eprintln!("hulltab: {shown} belongs to process {pid}, which is running, so it is left alone"),
            None => eprintln!("hulltab: {shown} is left alone, because process {pid} cannot be looked up"),
            Some(false) if !regular => eprintln!("hulltab: {shown} is left alone, because it is not a regular file"),
            Some(false) => match fs::remove_file(&leftover) {
                Ok(()) => eprintln!("hulltab: {shown} removed, left by process {pid}, which no longer runs"),
                Err(error) => eprintln!("hulltab: {shown} was left by process {pid} and cannot be removed ({error})"),
            },
        }
    }
}

/// Whether a process of that id runs, from /proc; None where /proc is not mounted.
fn process_running(pid: u32) -> Option<bool> {
    if !Path::new("/proc/self").exists() {
        return None;
    }
    Some(Path::new("/proc").join(pid.to_string()).exists())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_file;

    const LIB: &str = "library (x) {\n  time_unit : \"1ns\";\n  cell (inv) {\n    area : 3.75;\n  }\n}\n";

    fn folder(name: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("hulltab-write-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn entries(folder: &Path) -> Vec<String> {
        let mut names: Vec<String> = fs::read_dir(folder)
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .collect();
        names.sort();
        names
    }

    #[test]
    fn library_is_read_back_before_the_rename() {
        let folder = folder("good");
        let out = folder.join("out.lib");
        let lib = parse_str(LIB, "x").unwrap();
        let counts = write_library_atomic(&out, &lib).unwrap();
        assert_eq!((counts.groups, counts.attributes), (2, 2));
        assert_eq!(parse_file(&out).unwrap(), lib);
        assert_eq!(entries(&folder), ["out.lib"]);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn self_check_refuses_text_that_reads_back_wrong() {
        let folder = folder("refused");
        let out = folder.join("out.lib");
        fs::write(&out, "old library\n").unwrap();
        let shown = out.display();

        // a bare value holding a space
        let mut lib = parse_str(LIB, "x").unwrap();
        lib.set_simple("time_unit", Value::Bare("1 ns".into()));
        let error = write_library_atomic(&out, &lib).unwrap_err();
        assert_eq!(
            error,
            format!("{shown}: not written, the text does not read back ({shown} as written:2:19: expected ; after time_unit)")
        );

        // an attribute name holding a space
        let mut lib = parse_str(LIB, "x").unwrap();
        lib.statements.push(Statement::Simple { name: "a b".into(), value: Value::Number(1.0) });
        let error = write_library_atomic(&out, &lib).unwrap_err();
        assert_eq!(
            error,
            format!(
                "{shown}: not written, the text does not read back ({shown} as written:6:7: expected : or ( after a)"
            )
        );

        // quoted numbers in a complex index_1 read back as a table
        let mut lib = parse_str(LIB, "x").unwrap();
        lib.statements.push(Statement::Complex { name: "index_1".into(), values: vec![Value::Quoted("1, 2".into())] });
        let error = write_library_atomic(&out, &lib).unwrap_err();
        assert_eq!(
            error,
            format!(
                "{shown}: not written, the text reads back differently at library(x): statement 2 is complex attribute index_1 against table index_1"
            )
        );

        // a number that is not finite never reaches the file
        let mut lib = parse_str(LIB, "x").unwrap();
        lib.set_simple("time_unit", Value::Number(f64::NAN));
        assert!(write_library_atomic(&out, &lib).unwrap_err().contains("non-finite"));

        assert_eq!(fs::read_to_string(&out).unwrap(), "old library\n");
        assert_eq!(entries(&folder), ["out.lib"]);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn existing_output_keeps_its_permission_bits() {
        use std::os::unix::fs::PermissionsExt;

        let folder = folder("mode");
        let out = folder.join("out.lib");
        let lib = parse_str(LIB, "x").unwrap();
        for mode in [0o600, 0o640, 0o444] {
            fs::write(&out, "old library\n").unwrap();
            fs::set_permissions(&out, fs::Permissions::from_mode(mode)).unwrap();
            write_library_atomic(&out, &lib).unwrap();
            assert_eq!(fs::metadata(&out).unwrap().permissions().mode() & 0o7777, mode, "mode {mode:o}");
            fs::remove_file(&out).unwrap();
        }
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn leftovers_of_dead_runs_are_removed_and_live_ones_kept() {
        let folder = folder("leftover");
        let out = folder.join("out.lib");
        let mut child = std::process::Command::new("true").spawn().unwrap();
        let dead = child.id();
        child.wait().unwrap();
        let planted = [
            temporary_name("out.lib", dead),
            temporary_name("out.lib", 1),
            temporary_name("other.lib", dead),
            ".out.lib.x1.tmp".to_string(),
        ];
        for name in &planted {
            fs::write(folder.join(name), "partial").unwrap();
        }

        write_file_atomic(&out, "new\n").unwrap();
        let mut kept = vec![
            temporary_name("other.lib", dead),
            temporary_name("out.lib", 1),
            ".out.lib.x1.tmp".to_string(),
            "out.lib".to_string(),
        ];
        kept.sort();
        assert_eq!(entries(&folder), kept);
        fs::remove_dir_all(&folder).unwrap();
    }
}
