use std::collections::HashSet;

use super::compare::compare;
use super::header::header_statements;
use super::tree::{Group, Statement};

fn is_cell(s: &Statement) -> bool {
    matches!(s, Statement::Group(g) if g.kind == "cell")
}

fn cells(lib: &Group) -> impl Iterator<Item = &Group> {
    lib.statements.iter().filter_map(|s| match s {
        Statement::Group(g) if g.kind == "cell" => Some(g),
        _ => None,
    })
}

/// Library with the cells cut out, for comparing headers.
fn header_only(lib: &Group) -> Group {
    Group { kind: lib.kind.clone(), args: lib.args.clone(), statements: header_statements(lib) }
}

/// Joins per-cell libraries. Headers must agree exactly, and the cells are placed where the
/// first input has its first cell, in input order.
pub fn merge(libs: &[Group]) -> Result<Group, String> {
    let first = libs.first().ok_or("merge: no input libraries")?;
    let header = header_only(first);
    for (k, lib) in libs.iter().enumerate().skip(1) {
        compare(&header, &header_only(lib))
            .map_err(|e| format!("merge: header of input {k} differs from input 0 at {e}"))?;
    }

    let mut seen = HashSet::new();
    let mut merged_cells = Vec::new();
    for (k, lib) in libs.iter().enumerate() {
        for cell in cells(lib) {
            let name = cell.name().unwrap_or("").to_string();
            if !seen.insert(name.clone()) {
                return Err(format!("merge: cell {name} appears twice (again in input {k})"));
            }
            merged_cells.push(Statement::Group(cell.clone()));
        }
    }

    let mut statements = Vec::with_capacity(first.statements.len() + merged_cells.len());
    let mut placed = false;
    for s in &first.statements {
        if is_cell(s) {
            if !placed {
                statements.append(&mut merged_cells);
                placed = true;
            }
        } else {
            statements.push(s.clone());
        }
    }
    statements.append(&mut merged_cells);
    Ok(Group { kind: first.kind.clone(), args: first.args.clone(), statements })
}

/// Header and the listed cells, in library order.
pub fn subset(lib: &Group, cells: &[String]) -> Result<Group, String> {
    for name in cells {
        if lib.group("cell", name).is_none() {
            return Err(format!("subset: cell {name} not found in library {}", lib.name().unwrap_or("")));
        }
    }
    let wanted: HashSet<&str> = cells.iter().map(String::as_str).collect();
    let statements = lib
        .statements
        .iter()
        .filter(|s| match s {
            Statement::Group(g) if g.kind == "cell" => g.name().is_some_and(|n| wanted.contains(n)),
            _ => true,
        })
        .cloned()
        .collect();
    Ok(Group { kind: lib.kind.clone(), args: lib.args.clone(), statements })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{parse_str, Value};

    const LIB: &str = "library (x) {\n  time_unit : \"1ns\";\n  cell (a) { area : 1.0; }\n  cell (b) { area : 2.0; }\n  cell (c) { area : 3.0; }\n  nom_voltage : 1.8;\n}\n";

    fn names(lib: &Group) -> Vec<&str> {
        cells(lib).filter_map(Group::name).collect()
    }

    fn lib() -> Group {
        parse_str(LIB, "x").unwrap()
    }

    #[test]
    fn subset_keeps_header_and_listed_cells() {
        let small = subset(&lib(), &["c".into(), "a".into()]).unwrap();
        assert_eq!(names(&small), ["a", "c"]);
        assert_eq!(header_statements(&small), header_statements(&lib()));
    }

    #[test]
    fn subset_refuses_unknown_cell() {
        assert_eq!(
            subset(&lib(), &["a".into(), "nokit".into()]).unwrap_err(),
            "subset: cell nokit not found in library x"
        );
    }

    #[test]
    fn merge_joins_cells_in_input_order() {
        let first = subset(&lib(), &["b".into()]).unwrap();
        let second = subset(&lib(), &["a".into(), "c".into()]).unwrap();
        let merged = merge(&[first, second]).unwrap();
        assert_eq!(names(&merged), ["b", "a", "c"]);
        assert_eq!(merged.statements.first().map(Statement::name), Some("time_unit"));
        assert_eq!(merged.statements.last().map(Statement::name), Some("nom_voltage"));
    }

    #[test]
    fn merge_refuses_header_difference_and_duplicate_cell() {
        let first = subset(&lib(), &["a".into()]).unwrap();
        let mut second = subset(&lib(), &["b".into()]).unwrap();
        second.set_simple("nom_voltage", Value::Number(1.8000000000000003));
        let e = merge(&[first.clone(), second]).unwrap_err();
        assert!(e.starts_with("merge: header of input 1 differs from input 0 at library(x)/nom_voltage"), "{e}");

        let again = subset(&lib(), &["a".into(), "c".into()]).unwrap();
        assert_eq!(merge(&[first, again]).unwrap_err(), "merge: cell a appears twice (again in input 1)");
        assert!(merge(&[]).is_err());
    }
}
