use super::parse::{is_identifier, parse_value};
use super::tree::{Group, Statement, Value};

/// One step of a group path, such as `pin(A)` or `timing()[1]`.
#[derive(Debug, PartialEq)]
struct Step {
    kind: String,
    name: String,
    position: Option<usize>,
}

fn parse_step(text: &str) -> Result<Step, String> {
    let bad = || format!("path step {text}: expected KIND(NAME) or KIND(NAME)[N]");
    let open = text.find('(').ok_or_else(bad)?;
    let close = text.rfind(')').ok_or_else(bad)?;
    let kind = &text[..open];
    if kind.is_empty() || close < open || !kind.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(bad());
    }
    let name = text[open + 1..close].trim().trim_matches('"').to_string();
    let rest = &text[close + 1..];
    let position = if rest.is_empty() {
        None
    } else {
        let inner = rest.strip_prefix('[').and_then(|r| r.strip_suffix(']')).ok_or_else(bad)?;
        Some(inner.parse::<usize>().map_err(|_| bad())?)
    };
    Ok(Step { kind: kind.to_string(), name, position })
}

fn step_name(group: &Group) -> String {
    match group.args.first() {
        Some(Value::Quoted(s)) | Some(Value::Bare(s)) => s.clone(),
        Some(Value::Number(x)) => super::write::format_number(*x),
        None => String::new(),
    }
}

/// Group at `path` below the library: `.` is the library itself, and a leading
/// `library(NAME)` step is accepted so that paths printed by `roundtrip` can be pasted.
pub fn find_group_mut<'a>(lib: &'a mut Group, path: &str) -> Result<(&'a mut Group, String), String> {
    let path = path.trim().trim_matches('/');
    let mut steps: Vec<Step> = if path.is_empty() || path == "." {
        Vec::new()
    } else {
        path.split('/').map(parse_step).collect::<Result<_, _>>()?
    };
    if steps.first().is_some_and(|s| s.kind == lib.kind) {
        let first = steps.remove(0);
        if first.name != step_name(lib) {
            return Err(format!("path {path}: the library is {}", lib.label()));
        }
    }

    let mut here = lib;
    let mut walked = here.label();
    for step in steps {
        let matching: Vec<usize> = here
            .statements
            .iter()
            .enumerate()
            .filter(|(_, s)| matches!(s, Statement::Group(g) if g.kind == step.kind && step_name(g) == step.name))
            .map(|(k, _)| k)
            .collect();
        let index = match (step.position, matching.len()) {
            (_, 0) => return Err(format!("{walked}: no group {}({})", step.kind, step.name)),
            (None, 1) => matching[0],
            (None, count) => {
                return Err(format!(
                    "{walked}: {count} groups {}({}); name one as {}({})[N]",
                    step.kind, step.name, step.kind, step.name
                ))
            }
            (Some(k), count) if k >= count => {
                return Err(format!("{walked}: {}({})[{k}] asked for, but there are {count}", step.kind, step.name))
            }
            (Some(k), _) => matching[k],
        };
        walked = format!("{walked}/{}({})", step.kind, step.name);
        here = match &mut here.statements[index] {
            Statement::Group(g) => g,
            _ => unreachable!("index chosen among groups"),
        };
    }
    Ok((here, walked))
}

/// Sets one simple attribute of the group at `path`, or appends it when the group has none.
/// A quoted attribute stays quoted, and a numeric one takes only a number.
pub fn set_attribute(lib: &mut Group, path: &str, attribute: &str, text: &str) -> Result<(), String> {
    if !is_identifier(attribute) {
        return Err(format!(
            "attribute name {attribute:?} is not a Liberty identifier (ASCII letters, digits, _ and ., not starting with a digit or .)"
        ));
    }
    let given = parse_value(text).map_err(|e| format!("value {text}: {e}"))?;
    let (group, label) = find_group_mut(lib, path)?;

    let mut found = group.statements.iter_mut().filter(|s| s.name() == attribute);
    let first = found.next();
    if found.next().is_some() {
        return Err(format!("{label}: {attribute} is given more than once"));
    }
    match first {
        None => {
            group.statements.push(Statement::Simple { name: attribute.to_string(), value: given });
            Ok(())
        }
        Some(Statement::Simple { value, .. }) => {
            *value = match (&*value, given) {
                (Value::Number(_), Value::Number(x)) => Value::Number(x),
                (Value::Number(_), other) => return Err(format!("{label}/{attribute} is a number and {other} is not")),
                (Value::Quoted(_), Value::Bare(s)) => Value::Quoted(s),
                (Value::Quoted(_), Value::Number(_)) => Value::Quoted(text.trim().to_string()),
                (_, other) => other,
            };
            Ok(())
        }
        Some(Statement::Group(_)) => Err(format!("{label}/{attribute} is a group, not a simple attribute")),
        Some(other) => Err(format!("{label}/{attribute} is a {}, not a simple attribute", statement_kind(other))),
    }
}

fn statement_kind(statement: &Statement) -> &'static str {
    match statement {
        Statement::Simple { .. } => "simple attribute",
        Statement::Complex { .. } => "complex attribute",
        Statement::Table { .. } => "table",
        Statement::Define(_) => "define",
        Statement::Group(_) => "group",
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_str;

    const LIB: &str = "library (x) {\n  revision : 1.0;\n  time_unit : \"1ns\";\n  delay_model : table_lookup;\n  voltage_map (VPWR, 1.8);\n  cell (\"inv\") {\n    area : 3.75;\n    pin (A) { direction : input; capacitance : 0.0017; }\n    pin (Y) {\n      direction : output;\n      function : \"(!A)\";\n      timing () { related_pin : \"A\"; }\n      timing () { related_pin : \"B\"; }\n    }\n  }\n}\n";

    fn lib() -> Group {
        parse_str(LIB, "x").unwrap()
    }

    #[test]
    fn sets_existing_attributes_keeping_their_form() {
        let mut lib = lib();
        set_attribute(&mut lib, "cell(inv)/pin(A)", "capacitance", "0.0021").unwrap();
        set_attribute(&mut lib, "library(x)/cell(inv)/pin(Y)", "function", "!A").unwrap();
        set_attribute(&mut lib, ".", "time_unit", "1ps").unwrap();
        set_attribute(&mut lib, ".", "delay_model", "\"table_lookup\"").unwrap();
        set_attribute(&mut lib, "cell(inv)/pin(Y)/timing()[1]", "related_pin", "C").unwrap();

        let cell = lib.group("cell", "inv").unwrap();
        assert_eq!(cell.group("pin", "A").unwrap().simple("capacitance"), Some(&Value::Number(0.0021)));
        assert_eq!(cell.group("pin", "Y").unwrap().simple("function"), Some(&Value::Quoted("!A".into())));
        assert_eq!(lib.simple("time_unit"), Some(&Value::Quoted("1ps".into())));
        assert_eq!(lib.simple("delay_model"), Some(&Value::Quoted("table_lookup".into())));
        let related: Vec<_> =
            cell.group("pin", "Y").unwrap().groups("timing").map(|t| t.simple("related_pin").cloned()).collect();
        assert_eq!(related, [Some(Value::Quoted("A".into())), Some(Value::Quoted("C".into()))]);
    }

    #[test]
    fn appends_an_absent_attribute() {
        let mut lib = lib();
        set_attribute(&mut lib, "cell(inv)", "dont_use", "true").unwrap();
        let cell = lib.group("cell", "inv").unwrap();
        assert_eq!(
            cell.statements.last(),
            Some(&Statement::Simple { name: "dont_use".into(), value: Value::Bare("true".into()) })
        );
    }

    #[test]
    fn refuses_what_it_cannot_set() {
        let refuse = |path: &str, attribute: &str, value: &str| {
            let mut copy = lib();
            let e = set_attribute(&mut copy, path, attribute, value).unwrap_err();
            assert_eq!(copy, lib(), "{path} {attribute} changed the tree");
            e
        };
        assert_eq!(refuse("cell(nokit)", "area", "1"), "library(x): no group cell(nokit)");
        assert_eq!(
            refuse("cell(inv)/pin(Y)/timing()", "related_pin", "A"),
            "library(x)/cell(inv)/pin(Y): 2 groups timing(); name one as timing()[N]"
        );
        assert_eq!(
            refuse("cell(inv)/pin(Y)/timing()[2]", "related_pin", "A"),
            "library(x)/cell(inv)/pin(Y): timing()[2] asked for, but there are 2"
        );
        assert_eq!(refuse("cell(inv)", "area", "big"), "library(x)/cell(inv)/area is a number and big is not");
        assert_eq!(
            refuse(".", "voltage_map", "1.8"),
            "library(x)/voltage_map is a complex attribute, not a simple attribute"
        );
        assert_eq!(refuse("cell(inv)", "pin", "A"), "library(x)/cell(inv): pin is given more than once");
        assert_eq!(refuse(".", "cell", "x"), "library(x)/cell is a group, not a simple attribute");
        assert_eq!(refuse("library(y)/cell(inv)", "area", "1"), "path library(y)/cell(inv): the library is library(x)");
        assert!(refuse("cell(inv", "area", "1").starts_with("path step cell(inv: expected"));
        assert!(refuse("cell(inv)", "area", "1 2").starts_with("value 1 2:"));
        assert!(refuse("cell(inv)", "area", "\"open").starts_with("value \"open:"));
        for name in ["", "a b", "area:", "pin(Y)", "1area", ".area", "ar\u{e9}a", "area;"] {
            let e = refuse(".", name, "1.0");
            assert!(e.starts_with(&format!("attribute name {name:?} is not a Liberty identifier")), "{e}");
        }
    }
}
