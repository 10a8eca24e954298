use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

// DESCRIPTION FILE

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    path: Vec<Entry>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Entry {
    name: String,
    verilog: PathBuf,
    top: String,
    input: String,
    output: String,
    transition_ns: f64,
    load_pf: f64,
    #[serde(default)]
    levels: BTreeMap<String, u8>,
    #[serde(default)]
    senses: BTreeMap<String, String>,
}

/// One timed path as the description gives it. `levels` holds the fixed inputs of fanout
/// cells; the side inputs of path stages are chosen by measurement. `senses` names, by
/// instance, the timing group that a stage on a binate arc takes.
#[derive(Clone, Debug, PartialEq)]
pub struct PathSpec {
    pub name: String,
    pub verilog: PathBuf, // resolved against the description's folder
    pub top: String,
    pub input: String,
    pub output: String,
    pub transition_ns: f64,
    pub load_pf: f64,
    pub levels: BTreeMap<String, bool>,
    pub senses: BTreeMap<String, String>, // instance and positive_unate or negative_unate
}

pub const SENSES: [&str; 2] = ["positive_unate", "negative_unate"];

pub fn read_description(path: &Path) -> Result<Vec<PathSpec>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let folder = path.parent().unwrap_or(Path::new("."));
    parse_description(&text, folder).map_err(|error| format!("{}: {error}", path.display()))
}

pub fn parse_description(text: &str, folder: &Path) -> Result<Vec<PathSpec>, String> {
    let file: File = toml::from_str(text).map_err(|error| error.to_string())?;
    if file.path.is_empty() {
        return Err("no [[path]] entry".to_string());
    }
    let mut specs: Vec<PathSpec> = Vec::new();
    for entry in file.path {
        let name = entry.name.clone();
        let good_name = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if !good_name {
            return Err(format!("path name {name:?} must be letters, digits and underscores"));
        }
        if specs.iter().any(|spec| spec.name == name) {
            return Err(format!("path {name} is described twice"));
        }
        if !(entry.transition_ns.is_finite() && entry.transition_ns > 0.0) {
            return Err(format!("path {name}: transition_ns {} is not a positive number", entry.transition_ns));
        }
        if !(entry.load_pf.is_finite() && entry.load_pf >= 0.0) {
            return Err(format!("path {name}: load_pf {} is not a number of zero or more", entry.load_pf));
        }
        let mut levels = BTreeMap::new();
        for (port, level) in entry.levels {
            match level {
                0 | 1 => levels.insert(port, level == 1),
                other => return Err(format!("path {name}: level {other} of {port} is neither 0 nor 1")),
            };
        }
        for (instance, sense) in &entry.senses {
            if !SENSES.contains(&sense.as_str()) {
                return Err(format!(
                    "path {name}: sense {sense:?} of {instance} is neither positive_unate nor negative_unate"
                ));
            }
        }
        specs.push(PathSpec {
            name,
            verilog: folder.join(entry.verilog),
            top: entry.top,
            input: entry.input,
            output: entry.output,
            transition_ns: entry.transition_ns,
            load_pf: entry.load_pf,
            levels,
            senses: entry.senses,
        });
    }
    Ok(specs)
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
[[path]]
name = "chain"
verilog = "chain.v"
top = "chain"
input = "in"
output = "out"
transition_ns = 0.1
load_pf = 0.02
levels = { tie_low = 0, tie_high = 1 }
"#;

    #[test]
    fn reads_a_path() {
        let specs = parse_description(GOOD, Path::new("cases")).unwrap();
        assert_eq!(specs.len(), 1);
        assert_eq!(specs[0].verilog, Path::new("cases/chain.v"));
        assert_eq!(specs[0].levels.get("tie_low"), Some(&false));
        assert_eq!(specs[0].levels.get("tie_high"), Some(&true));
        assert!(specs[0].senses.is_empty());
    }

    #[test]
    fn reads_the_sense_of_binate_stages() {
        let text = format!("{GOOD}senses = {{ u3 = \"negative_unate\", u5 = \"positive_unate\" }}\n");
        let specs = parse_description(&text, Path::new(".")).unwrap();
        assert_eq!(specs[0].senses.get("u3").map(String::as_str), Some("negative_unate"));
        assert_eq!(specs[0].senses.get("u5").map(String::as_str), Some("positive_unate"));
        assert_eq!(specs[0].senses.len(), 2);

        for sense in ["\"non_unate\"", "\"negative\"", "\"\"", "1"] {
            let text = format!("{GOOD}senses = {{ u3 = {sense} }}\n");
            assert!(parse_description(&text, Path::new(".")).is_err(), "accepted {sense}");
        }
        assert!(parse_description(&format!("{GOOD}senses = \"u3\"\n"), Path::new(".")).is_err());
        assert!(parse_description(&format!("{GOOD}sense = {{ u3 = \"negative_unate\" }}\n"), Path::new(".")).is_err());
    }

    #[test]
    fn garbled_descriptions_are_refused() {
        let cases = [
            GOOD.replace("load_pf = 0.02", ""),
            GOOD.replace("tie_high = 1", "tie_high = 2"),
            GOOD.replace("0.1", "-0.1"),
            GOOD.replace("top", "tops"),
            GOOD.replace("\"chain\"\nverilog", "\"chain x\"\nverilog"),
            format!("{GOOD}{GOOD}"),
            String::new(),
            "[[path]\n".to_string(),
        ];
        for text in cases {
            assert!(parse_description(&text, Path::new(".")).is_err(), "accepted:\n{text}");
        }
        assert!(read_description(Path::new("tests/cases/paths/nokit.toml")).is_err());
    }
}
