use std::fs;
use std::io::{self, Write};
use std::path::Path;

use super::tree::{Group, Statement, Value};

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
    let folder = match path.parent() {
        Some(p) if !p.as_os_str().is_empty() => p.to_path_buf(),
        _ => Path::new(".").to_path_buf(),
    };
    fs::create_dir_all(&folder)?;
    let file_name = path
        .file_name()
        .ok_or_else(|| io::Error::new(io::ErrorKind::InvalidInput, format!("{}: no file name", path.display())))?;
    let temporary = folder.join(format!(".{}.{}.tmp", file_name.to_string_lossy(), std::process::id()));

    let written = (|| {
        let mut file = fs::File::create(&temporary)?;
        file.write_all(text.as_bytes())?;
        file.sync_all()?;
        fs::rename(&temporary, path)
    })();
    if written.is_err() {
        let _ = fs::remove_file(&temporary);
    }
    written
}
