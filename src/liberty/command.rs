use std::path::Path;

use super::compare::compare;
use super::edit::set_attribute;
use super::ops::{merge, subset};
use super::parse::{parse_file, parse_str};
use super::scale::{parse_factor, scale, Quantity};
use super::tree::Group;
use super::write::{try_write_string, write_library_atomic};

// Every command reads and checks all its input before it writes, and writes through a
// temporary file in the output's folder that is read back before the rename, so a refused or
// interrupted run leaves OUT as it was.

fn read(path: &Path) -> Result<Group, String> {
    parse_file(path).map_err(|e| e.to_string())
}

fn write(lib: &Group, output: &Path) -> Result<(), String> {
    write_library_atomic(output, lib).map(|_| ())
}

fn cell_count(lib: &Group) -> usize {
    lib.groups("cell").count()
}

/// Parse, write, parse the text again and compare the two trees. With OUT the text is read
/// back from OUT's temporary file, which is renamed into place only when the two agree.
pub fn roundtrip(input: &Path, output: Option<&Path>) -> Result<String, String> {
    let lib = read(input)?;
    let counts = match output {
        Some(output) => write_library_atomic(output, &lib)?,
        None => {
            let text = try_write_string(&lib).map_err(|e| format!("{}: {e}", input.display()))?;
            let written_name = format!("{} as written", input.display());
            let again = parse_str(&text, &written_name).map_err(|e| format!("round trip: {e}"))?;
            compare(&lib, &again).map_err(|e| format!("{}: round trip differs at {e}", input.display()))?
        }
    };
    Ok(format!(
        "{}: {} groups, {} attributes and {} table values compared, no difference",
        input.display(),
        counts.groups,
        counts.attributes,
        counts.table_values
    ))
}

pub fn set(input: &Path, path: &str, attribute: &str, value: &str, output: &Path) -> Result<String, String> {
    let mut lib = read(input)?;
    set_attribute(&mut lib, path, attribute, value).map_err(|e| format!("{}: {e}", input.display()))?;
    write(&lib, output)?;
    Ok(format!("{}: {path} {attribute} set to {value}", output.display()))
}

pub fn merge_files(inputs: &[&Path], output: &Path) -> Result<String, String> {
    if inputs.len() < 2 {
        return Err("merge needs at least two input files".to_string());
    }
    let libs = inputs.iter().map(|p| read(p)).collect::<Result<Vec<_>, _>>()?;
    let names: Vec<String> = inputs.iter().map(|p| p.display().to_string()).collect();
    let merged = merge(&libs).map_err(|e| format!("{e} (inputs in order: {})", names.join(", ")))?;
    write(&merged, output)?;
    Ok(format!("{}: {} cells from {} files", output.display(), cell_count(&merged), inputs.len()))
}

pub fn subset_file(input: &Path, cells: &[String], output: &Path) -> Result<String, String> {
    let lib = read(input)?;
    let kept = subset(&lib, cells).map_err(|e| format!("{}: {e}", input.display()))?;
    write(&kept, output)?;
    Ok(format!("{}: {} of {} cells", output.display(), cell_count(&kept), cell_count(&lib)))
}

pub fn scale_file(input: &Path, quantity: &str, factor: &str, output: &Path) -> Result<String, String> {
    let quantity: Quantity = quantity.parse()?;
    let factor = parse_factor(factor)?;
    let mut lib = read(input)?;
    let scaled = scale(&mut lib, quantity, factor).map_err(|e| format!("{}: {e}", input.display()))?;
    write(&lib, output)?;
    Ok(format!(
        "{}: {quantity} multiplied by {factor} in {} tables ({} values) and {} attributes",
        output.display(),
        scaled.tables,
        scaled.table_values,
        scaled.attributes
    ))
}
