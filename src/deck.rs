use std::collections::BTreeMap;
use std::path::Path;

// TEMPLATE FILLING

/// Fills `{{name}}` fields of a deck template. An unknown or unfilled field is an error.
pub fn fill(template: &str, fields: &BTreeMap<&str, String>) -> Result<String, String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut rest = template;
    while let Some(open) = rest.find("{{") {
        out.push_str(&rest[..open]);
        let after = &rest[open + 2..];
        let close = after.find("}}").ok_or_else(|| "deck template: unclosed {{ field".to_string())?;
        let name = after[..close].trim();
        let value = fields.get(name).ok_or_else(|| format!("deck template: no value for field {name}"))?;
        out.push_str(value);
        rest = &after[close + 2..];
    }
    out.push_str(rest);
    Ok(out)
}

pub fn fill_file(path: &Path, fields: &BTreeMap<&str, String>) -> Result<String, String> {
    let template = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let text = fill(&template, fields).map_err(|error| format!("{}: {error}", path.display()))?;
    if !text.starts_with('*') {
        return Err(format!("{}: a deck must start with a title line", path.display()));
    }
    Ok(text)
}

// SUBCIRCUIT HANDLING

/// Copies one `.subckt` block, with its continuation lines, out of a kit SPICE file.
pub fn extract_subckt(spice: &str, cell: &str) -> Result<String, String> {
    let mut out = Vec::new();
    let mut inside = false;
    for line in spice.lines() {
        let lower = line.trim_start().to_ascii_lowercase();
        if !inside {
            let mut words = lower.split_whitespace();
            if words.next() == Some(".subckt") && words.next() == Some(&cell.to_ascii_lowercase()) {
                inside = true;
                out.push(line.to_string());
            }
            continue;
        }
        out.push(line.to_string());
        if lower.starts_with(".ends") {
            return Ok(out.join("\n") + "\n");
        }
    }
    if inside {
        Err(format!("subcircuit {cell} has no .ends"))
    } else {
        Err(format!("subcircuit {cell} not found"))
    }
}

/// Port names of the first `.subckt` line, continuation lines joined.
pub fn subckt_ports(netlist: &str, cell: &str) -> Result<Vec<String>, String> {
    let mut joined = String::new();
    let mut inside = false;
    for line in netlist.lines() {
        let trimmed = line.trim();
        if !inside {
            let lower = trimmed.to_ascii_lowercase();
            let mut words = lower.split_whitespace();
            if words.next() == Some(".subckt") && words.next() == Some(&cell.to_ascii_lowercase()) {
                inside = true;
                joined.push_str(trimmed);
            }
            continue;
        }
        if let Some(more) = trimmed.strip_prefix('+') {
            joined.push(' ');
            joined.push_str(more);
        } else {
            break;
        }
    }
    if !inside {
        return Err(format!("subcircuit {cell} not found in netlist"));
    }
    let ports: Vec<String> =
        joined.split_whitespace().skip(2).take_while(|word| !word.contains('=')).map(str::to_string).collect();
    if ports.is_empty() {
        return Err(format!("subcircuit {cell} has no ports"));
    }
    Ok(ports)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_every_field() {
        let mut fields = BTreeMap::new();
        fields.insert("cell", "inv".to_string());
        assert_eq!(fill("* t {{cell}}\nx {{ cell }}", &fields).unwrap(), "* t inv\nx inv");
    }

    #[test]
    fn unknown_or_unclosed_field_fails() {
        let fields = BTreeMap::new();
        assert!(fill("* t {{cell}}", &fields).is_err());
        assert!(fill("* t {{cell", &fields).is_err());
    }

    #[test]
    fn subckt_copied_with_ports() {
        let spice =
            "* kit\n.subckt other A Y\nX0 a b\n.ends\n.subckt cell_one A B\n+ Y VDD\nX1 Y A VDD VDD p w=1\n.ends\n";
        let text = extract_subckt(spice, "cell_one").unwrap();
        assert!(text.starts_with(".subckt cell_one"));
        assert!(text.trim_end().ends_with(".ends"));
        assert_eq!(subckt_ports(&text, "cell_one").unwrap(), vec!["A", "B", "Y", "VDD"]);
        assert!(extract_subckt(spice, "nokit_cell").is_err());
        assert!(extract_subckt(".subckt cell_one A\nX1 a\n", "cell_one").is_err());
    }
}
