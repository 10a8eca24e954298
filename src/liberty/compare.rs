use super::tree::{Group, Statement, Value};
use super::write::format_number;

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Counts {
    pub groups: usize,
    pub attributes: usize,
    pub table_values: usize,
}

/// Compares two trees exactly (numbers by their bits) and counts what was compared.
pub fn compare(a: &Group, b: &Group) -> Result<Counts, String> {
    let mut counts = Counts::default();
    compare_group(a, b, &|| a.label(), &mut counts)?;
    Ok(counts)
}

fn same_value(a: &Value, b: &Value) -> bool {
    match (a, b) {
        (Value::Number(x), Value::Number(y)) => x.to_bits() == y.to_bits(),
        _ => a == b,
    }
}

fn same_values(a: &[Value], b: &[Value]) -> bool {
    a.len() == b.len() && a.iter().zip(b).all(|(x, y)| same_value(x, y))
}

fn list_difference(path: &str, what: &str, a: &[Value], b: &[Value]) -> String {
    let left: Vec<String> = a.iter().map(Value::to_string).collect();
    let right: Vec<String> = b.iter().map(Value::to_string).collect();
    format!("{path}: {what} ({}) against ({})", left.join(", "), right.join(", "))
}

/// Child path segment; repeated groups with the same label get their position among them.
fn child_label(parent: &Group, index: usize, child: &Group) -> String {
    let label = child.label();
    let same = |s: &Statement| matches!(s, Statement::Group(g) if g.kind == child.kind && g.args.first().map(Value::to_string) == child.args.first().map(Value::to_string));
    let total = parent.statements.iter().filter(|s| same(s)).count();
    if total == 1 {
        return label;
    }
    let position = parent.statements[..index].iter().filter(|s| same(s)).count();
    format!("{label}[{position}]")
}

/// The path is built only for a message, because labelling a child counts its siblings and a
/// library of many cells would otherwise cost time quadratic in their number.
fn compare_group(a: &Group, b: &Group, path: &dyn Fn() -> String, counts: &mut Counts) -> Result<(), String> {
    counts.groups += 1;
    if a.kind != b.kind {
        return Err(format!("{}: group kind {} against {}", path(), a.kind, b.kind));
    }
    if !same_values(&a.args, &b.args) {
        return Err(list_difference(&path(), "arguments", &a.args, &b.args));
    }

    for (k, (x, y)) in a.statements.iter().zip(&b.statements).enumerate() {
        let here = || match x {
            Statement::Group(g) => format!("{}/{}", path(), child_label(a, k, g)),
            other => format!("{}/{}", path(), other.name()),
        };
        match (x, y) {
            (Statement::Group(g), Statement::Group(h)) => compare_group(g, h, &here, counts)?,
            (Statement::Simple { name: n, value: v }, Statement::Simple { name: m, value: w }) if n == m => {
                counts.attributes += 1;
                if !same_value(v, w) {
                    return Err(format!("{}: {} against {}", here(), v, w));
                }
            }
            (Statement::Complex { name: n, values: v }, Statement::Complex { name: m, values: w }) if n == m => {
                counts.attributes += 1;
                if !same_values(v, w) {
                    return Err(list_difference(&here(), "values", v, w));
                }
            }
            (Statement::Define(v), Statement::Define(w)) => {
                counts.attributes += 1;
                if !same_values(v, w) {
                    return Err(list_difference(&here(), "define", v, w));
                }
            }
            (Statement::Table { name: n, rows: r }, Statement::Table { name: m, rows: s }) if n == m => {
                counts.attributes += 1;
                if r.len() != s.len() {
                    return Err(format!("{}: {} rows against {}", here(), r.len(), s.len()));
                }
                for (row, (p, q)) in r.iter().zip(s).enumerate() {
                    if p.len() != q.len() {
                        return Err(format!("{}: row {row} has {} values against {}", here(), p.len(), q.len()));
                    }
                    for (col, (u, v)) in p.iter().zip(q).enumerate() {
                        if u.to_bits() != v.to_bits() {
                            return Err(format!(
                                "{}: row {row} value {col} is {} against {}",
                                here(),
                                format_number(*u),
                                format_number(*v)
                            ));
                        }
                    }
                    counts.table_values += p.len();
                }
            }
            _ => return Err(format!("{}: statement {k} is {} against {}", path(), kind_of(x), kind_of(y))),
        }
    }

    if a.statements.len() != b.statements.len() {
        return Err(format!("{}: {} statements against {}", path(), a.statements.len(), b.statements.len()));
    }
    Ok(())
}

fn kind_of(s: &Statement) -> String {
    match s {
        Statement::Simple { name, .. } => format!("simple attribute {name}"),
        Statement::Complex { name, .. } => format!("complex attribute {name}"),
        Statement::Table { name, .. } => format!("table {name}"),
        Statement::Define(_) => "define".to_string(),
        Statement::Group(g) => format!("group {}", g.label()),
    }
}
