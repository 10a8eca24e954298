use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use serde_json::Value;

use crate::characterize::CellReport;
use crate::liberty::write::write_file_atomic;

// SUMMARIES

pub fn cell_summary(report: &CellReport) -> String {
    let mut text = format!(
        "{} {}: {} simulations, {} cache hits, {}",
        report.cell,
        report.corner,
        report.simulations,
        report.cache_hits,
        if report.written { "written" } else { "left out" }
    );
    for arc in &report.arcs {
        let _ = write!(text, "\n  {:<10} {}/{} states", arc.arc, arc.kept_states.len(), arc.side_states);
        if let Some(check) = arc.prune_check {
            let _ = write!(text, " (check {check:.3}{})", if arc.restored { ", every state run again" } else { "" });
        }
        for grid in &arc.grids {
            let _ = write!(text, " {} {}x{} {:.3}", grid.grid, grid.size[0], grid.size[1], grid.worst);
            if grid.dense_worst.is_none() {
                let _ = write!(text, " (fresh points only)");
            }
        }
        match (&arc.written, &arc.left_out) {
            (Some(grid), _) => {
                let _ = write!(text, " -> {grid}");
            }
            (None, Some(reason)) => {
                let _ = write!(text, " -> left out: {reason}");
            }
            (None, None) => {}
        }
    }
    if let Some(reason) = &report.left_out {
        let _ = write!(text, "\n  cell left out: {reason}");
    }
    text
}

fn read_reports(build: &Path, corner: &str) -> Result<Vec<Value>, String> {
    let folder = build.join("report").join(corner);
    let entries = std::fs::read_dir(&folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let mut files: Vec<PathBuf> = Vec::new();
    for entry in entries {
        let path = entry.map_err(|error| format!("{}: {error}", folder.display()))?.path();
        if path.extension().is_some_and(|extension| extension == "json") {
            files.push(path);
        }
    }
    files.sort();
    if files.is_empty() {
        return Err(format!("{}: no cell reports", folder.display()));
    }
    let mut reports = Vec::new();
    for file in files {
        let text = std::fs::read_to_string(&file).map_err(|error| format!("{}: {error}", file.display()))?;
        let value: Value = serde_json::from_str(&text).map_err(|error| format!("{}: {error}", file.display()))?;
        reports.push(value);
    }
    Ok(reports)
}

fn field<'a>(value: &'a Value, name: &str) -> Result<&'a Value, String> {
    value.get(name).ok_or_else(|| format!("cell report has no field {name}"))
}

fn text_field(value: &Value, name: &str) -> Result<String, String> {
    field(value, name)?.as_str().map(str::to_string).ok_or_else(|| format!("cell report field {name} is not text"))
}

fn number_field(value: &Value, name: &str) -> Result<f64, String> {
    field(value, name)?.as_f64().ok_or_else(|| format!("cell report field {name} is not a number"))
}

/// The grid an arc was written with, or none for a left-out arc; any other value is garbled.
fn written_grid(arc: &Value) -> Result<Option<&str>, String> {
    match field(arc, "written")? {
        Value::String(grid) => Ok(Some(grid)),
        Value::Null => Ok(None),
        _ => Err("cell report field written is neither a grid name nor null".to_string()),
    }
}

/// Whether a grid was gated on the fresh points alone, because it kept every dense point.
fn fresh_only(grid: &Value) -> Result<bool, String> {
    let points = field(grid, "dense_points")?.as_u64().ok_or("cell report field dense_points is not a count")?;
    match (field(grid, "dense_worst")?, points) {
        (Value::Null, 0) => Ok(true),
        (Value::Number(_), 1..) => Ok(false),
        (worst, _) => Err(format!("cell report grid has dense_worst {worst} with {points} dense points")),
    }
}

fn left_out_reason(arc: &Value) -> Result<&str, String> {
    field(arc, "left_out")?.as_str().ok_or_else(|| "a left-out arc has no reason in its cell report".to_string())
}

// COMMITTED REPORT

pub fn write_report(build: &Path, corner: &str, run: &str, output: &Path) -> Result<(), String> {
    let text = report_text(&read_reports(build, corner)?, corner, run)?;
    write_file_atomic(output, &text).map_err(|error| format!("{}: {error}", output.display()))
}

fn report_text(reports: &[Value], corner: &str, run: &str) -> Result<String, String> {
    let mut text = String::new();
    let first = reports.first().ok_or("no cell reports")?;
    for report in &reports[1..] {
        for name in ["dense", "fresh", "seed", "objective", "bound_pct", "bound_ps", "measurement_version"] {
            if field(report, name)? != field(first, name)? {
                return Err(format!(
                    "cell reports of {} and {} differ in {name}, so one header cannot describe them",
                    text_field(first, "cell")?,
                    text_field(report, "cell")?
                ));
            }
        }
    }
    let _ = writeln!(text, "# Held-out error, corner {corner}, run {run}\n");
    let _ = writeln!(
        text,
        "Generated by `hulltab report` from the cell reports of `hulltab characterize` (dense grid {} per axis before the kit's indices are merged, {} fresh points an arc, seed {}, objective {}, measurement version {}). Errors are worst normalised errors, where 1.0 is the bound of {} % or {} ps. Each grid is scored at the dense points it did not keep and at the fresh points.\n",
        number_field(first, "dense")?,
        number_field(first, "fresh")?,
        number_field(first, "seed")?,
        text_field(first, "objective")?,
        number_field(first, "measurement_version")?,
        number_field(first, "bound_pct")?,
        number_field(first, "bound_ps")?,
    );
    let _ =
        writeln!(text, "| cell | arc | states | kit | full at kit size | fast at kit size | full | fast | written |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|");
    let mut any_fresh_only = false;
    for report in reports {
        let cell = text_field(report, "cell")?;
        let arcs = field(report, "arcs")?.as_array().ok_or("cell report arcs is not a list")?;
        for arc in arcs {
            let name = text_field(arc, "arc")?;
            let mut cells = Vec::new();
            for label in ["kit", "full_at_kit_size", "fast_at_kit_size", "full", "fast"] {
                let grid = field(arc, "grids")?.as_array().and_then(|grids| {
                    grids.iter().find(|grid| grid.get("grid").and_then(Value::as_str) == Some(label))
                });
                let grid = match grid {
                    Some(grid) => grid,
                    None => {
                        // an arc that failed before reduction has no grids; its reason is printed instead
                        if written_grid(arc)?.is_none()
                            && arc.get("grids").and_then(Value::as_array).is_some_and(Vec::is_empty)
                        {
                            cells.push("not reduced".to_string());
                            continue;
                        }
                        return Err(format!("{cell}/{name}: cell report has no {label} grid"));
                    }
                };
                let size = field(grid, "size")?.as_array().ok_or("grid size is not a list")?;
                let axis = |index: usize| size.get(index).and_then(Value::as_u64).ok_or("grid size is garbled");
                let worst = number_field(grid, "worst")?;
                let only = fresh_only(grid).map_err(|error| format!("{cell}/{name}: {label} grid: {error}"))?;
                any_fresh_only |= only;
                let note = if only { ", fresh points only" } else { "" };
                cells.push(format!("{worst:.3} ({}x{}{note})", axis(0)?, axis(1)?));
            }
            let written = match written_grid(arc)? {
                Some(grid) => grid.to_string(),
                None => format!("left out: {}", left_out_reason(arc)?),
            };
            let _ = writeln!(
                text,
                "| {cell} | {name} | {} | {} | {written} |",
                number_field(arc, "side_states")?,
                cells.join(" | ")
            );
        }
    }
    if any_fresh_only {
        let _ = writeln!(
            text,
            "\nA grid marked fresh points only keeps every dense point, so it has no held-out dense point and its gate rests on the fresh points alone."
        );
    }
    let _ = writeln!(
        text,
        "\nEvery transient starts from the DC operating point of its first input level and carries one input edge. The transients of a cell are those its run needed, simulated or read from the cache. An output that a transient does not time carries the load given below, in the library's capacitance unit.\n"
    );
    let _ = writeln!(text, "| cell | transients | simulated | from the cache | load of an output not timed |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for report in reports {
        let cell = text_field(report, "cell")?;
        let idle = field(report, "idle_loads")?.as_array().ok_or(format!("{cell}: idle_loads is not a list"))?;
        let mut loads = Vec::new();
        for load in idle {
            loads.push(format!("{} {}", text_field(load, "output")?, number_field(load, "load")?));
        }
        let loads = match loads.len() {
            0 => return Err(format!("{cell}: no output load in the cell report")),
            1 => "one output".to_string(),
            _ => loads.join(", "),
        };
        let simulated = number_field(report, "simulations")?;
        let cached = number_field(report, "cache_hits")?;
        let _ = writeln!(text, "| {cell} | {} | {simulated} | {cached} | {loads} |", simulated + cached);
    }
    text.push_str(&pruning_table(reports)?);
    text.push_str(&pin_table(reports)?);
    Ok(text)
}

/// Side states carried onto the dense grid, per arc, with the transients that the others saved.
fn pruning_table(reports: &[Value]) -> Result<String, String> {
    let mut margins = Vec::new();
    let mut rows = String::new();
    for report in reports {
        let cell = text_field(report, "cell")?;
        for arc in field(report, "arcs")?.as_array().ok_or("cell report arcs is not a list")? {
            let name = text_field(arc, "arc")?;
            let margin = number_field(arc, "state_margin")?;
            if !margins.contains(&margin) {
                margins.push(margin);
            }
            let kept = field(arc, "kept_states")?
                .as_array()
                .ok_or(format!("{cell}/{name}: kept_states is not a list"))?
                .iter()
                .map(|state| state.as_str().map(|state| if state.is_empty() { "none" } else { state }))
                .collect::<Option<Vec<&str>>>()
                .ok_or(format!("{cell}/{name}: kept_states holds a value that is not a state"))?;
            let states = number_field(arc, "side_states")?;
            if kept.len() as f64 > states {
                return Err(format!("{cell}/{name}: {} kept side states of {states}", kept.len()));
            }
            let check = match field(arc, "prune_check")? {
                Value::Null => "none dropped".to_string(),
                value => format!("{:.3}", value.as_f64().ok_or(format!("{cell}/{name}: prune_check is not a number"))?),
            };
            let restored = match field(arc, "restored")?.as_bool() {
                Some(true) => ", every state run again",
                Some(false) => "",
                None => return Err(format!("{cell}/{name}: restored is not true or false")),
            };
            let _ = writeln!(
                rows,
                "| {cell} | {name} | {states} | {} | {check}{restored} | {} | {} |",
                kept.len(),
                number_field(arc, "transients_saved")?,
                kept.join("; ")
            );
        }
    }
    let [margin] = margins.as_slice() else {
        return Err(format!(
            "cell reports give {} side-state margins, so one sentence cannot state them",
            margins.len()
        ));
    };
    let mut text = String::new();
    let _ = writeln!(
        text,
        "\nEvery side state of an arc is simulated on the kit's index grid and at the fresh points. A state is carried onto the rest of the dense grid only if one of its four figures comes within {margin} of the bound of the worst state's figure at some kit point. The transients saved are the dropped states' at the dense points off the kit grid, two edges each. The dropped states are then simulated at every written index, and the check gives the largest distance in units of the bound by which a dropped state lies above the kept worst there or at a fresh point. An arc whose check exceeds {} is run again with every state.\n",
        crate::characterize::PRUNE_CHECK
    );
    let _ = writeln!(text, "| cell | arc | states | kept | check | transients saved | kept states |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|");
    text.push_str(&rows);
    Ok(text)
}

/// Written (delay-matched) input capacitance, the two figures it is chosen from, and the
/// charge over the swing.
fn pin_table(reports: &[Value]) -> Result<String, String> {
    let mut drivers: Option<(String, f64, String, f64)> = None;
    let mut rows = String::new();
    for report in reports {
        let cell = text_field(report, "cell")?;
        let pins = field(report, "pins")?.as_array().ok_or(format!("{cell}: pins is not a list"))?;
        if pins.is_empty() && field(report, "written")?.as_bool() == Some(true) {
            return Err(format!("{cell}: a written cell with no pin capacitance in its report"));
        }
        for pin in pins {
            let name = text_field(pin, "pin")?;
            let state = text_field(pin, "side_state")?;
            let (slow_limit, pin_slew) = match pin.get("limited") {
                Some(limited) => {
                    let these = (
                        text_field(pin, "driver")?,
                        number_field(pin, "driver_slew")?,
                        text_field(limited, "limit_driver")?,
                        number_field(limited, "limit_slew")?,
                    );
                    match &drivers {
                        None => drivers = Some(these),
                        Some(first) if *first == these => {}
                        Some(_) => {
                            return Err(format!("{cell}/{name}: matched by other drivers or slews than the first pin"))
                        }
                    }
                    (
                        format!(
                            "{:.6} | {:.6} | {:.6} | {:.6}",
                            number_field(limited, "slow_rise")?,
                            number_field(limited, "slow_fall")?,
                            number_field(limited, "limit_rise")?,
                            number_field(limited, "limit_fall")?
                        ),
                        format!("{}", number_field(limited, "pin_slew")?),
                    )
                }
                None if pin.get("off_states").is_some() => {
                    ("none | none | none | none".to_string(), "none".to_string())
                }
                None => {
                    return Err(format!(
                        "{cell}/{name}: neither the figures of an input nor the off states of an output"
                    ))
                }
            };
            let _ = writeln!(
                rows,
                "| {cell} | {name} | {:.6} | {:.6} | {slow_limit} | {:.6} | {:.6} | {pin_slew} | {} | {} |",
                number_field(pin, "rise_capacitance")?,
                number_field(pin, "fall_capacitance")?,
                number_field(pin, "charge_rise")?,
                number_field(pin, "charge_fall")?,
                seven_digits(number_field(pin, "output_load")?),
                if state.is_empty() { "none" } else { &state },
            );
        }
    }
    let (driver, driver_slew, limit_driver, limit_slew) =
        drivers.ok_or("no input pin carries its slow-edge and limit figures")?;
    let mut text = String::new();
    let _ = writeln!(
        text,
        "
The written `rise_capacitance` and `fall_capacitance` of an input are, for each edge, the smaller of two figures. The slow-edge figure is the capacitor that gives {driver}, with its input at slew {driver_slew}, the same 50 % delay as the real pin, with a load beside the pin on the driver's output that gives the pin the slowest slew of its own kit index that the driver reaches within its max_capacitance (the pin slew below), and the cell's output at the given load, the smallest of its kit index, with its other inputs in the given state. The limit is the capacitor that makes {limit_driver}, with its input at slew {limit_slew} and the pin alone on its output, slower than into the real pin by the bound, with the cell's output at the middle load of its kit index. A three-state output carries its driver-off figure (next table). Charge over the full swing is given beside them. Figures are in the library's capacitance unit.\n"
    );
    let _ = writeln!(
        text,
        "| cell | pin | rise | fall | slow rise | slow fall | limit rise | limit fall | charge rise | charge fall | pin slew | output load | side state |"
    );
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|");
    text.push_str(&rows);
    text.push_str(&off_state_table(reports)?);
    Ok(text)
}

/// A figure to the seven significant digits that the library carries.
fn seven_digits(value: f64) -> f64 {
    format!("{value:.6e}").parse().unwrap_or(value)
}

/// A three-state output's figures in each state that turns its driver off.
fn off_state_table(reports: &[Value]) -> Result<String, String> {
    let mut rows = String::new();
    for report in reports {
        let cell = text_field(report, "cell")?;
        for pin in field(report, "pins")?.as_array().ok_or(format!("{cell}: pins is not a list"))? {
            let Some(states) = pin.get("off_states") else { continue };
            let states = states.as_array().ok_or(format!("{cell}: off_states is not a list"))?;
            for state in states {
                let _ = writeln!(
                    rows,
                    "| {cell} | {} | {} | {:.6} | {:.6} | {:.6} | {:.6} |",
                    text_field(pin, "pin")?,
                    text_field(state, "state")?,
                    number_field(state, "rise_capacitance")?,
                    number_field(state, "fall_capacitance")?,
                    number_field(state, "charge_rise")?,
                    number_field(state, "charge_fall")?,
                );
            }
        }
    }
    if rows.is_empty() {
        return Ok(String::new());
    }
    let mut text = String::new();
    let _ = writeln!(
        text,
        "\nA three-state output is measured with its driver off, in each state of the inputs that turns it off, by the same match with its own driver. The mean of the states is written for each edge, because OpenSTA adds that one figure for every driver of a bus in whichever state its inputs hold it, and `capacitance` is the larger edge. The output's load index is the total net capacitance, so every point's external load is the index less the written figure of its edge. The transition tables of a disable group hold the scalar 0 and are not reduced or scored, because the group releases the output and drives no edge; its delay tables are reduced and scored like any other.\n"
    );
    let _ = writeln!(text, "| cell | pin | off state | rise | fall | charge rise | charge fall |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|");
    text.push_str(&rows);
    Ok(text)
}

// GATE AND PENDING LIST

/// Rows of the pending list as (key, reason). Every row needs a key of the form NAME:CHECK
/// (more fields and `*` allowed) and a reason, and a key may stand only once.
pub fn pending_rows(text: &str) -> Result<Vec<(String, String)>, String> {
    let mut rows: Vec<(String, String)> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = match line.split_once(char::is_whitespace) {
            Some((key, reason)) => (key, reason.trim()),
            None => (line, ""),
        };
        let place = format!("pending list line {}", number + 1);
        if !well_formed_key(key) {
            return Err(format!("{place}: {key} is not a key of the form NAME:CHECK"));
        }
        if reason.is_empty() {
            return Err(format!("{place}: {key} gives no reason"));
        }
        if rows.iter().any(|(held, _)| held == key) {
            return Err(format!("{place}: {key} stands twice"));
        }
        rows.push((key.to_string(), reason.to_string()));
    }
    Ok(rows)
}

fn well_formed_key(key: &str) -> bool {
    key.contains(':')
        && key.split(':').all(|part| !part.is_empty())
        && key.chars().all(|c| c.is_ascii_alphanumeric() || "_-./*:~".contains(c))
}

fn key_matches(pattern: &str, key: &str) -> bool {
    match pattern.split_once('*') {
        None => pattern == key,
        Some((head, tail)) => key.len() >= head.len() + tail.len() && key.starts_with(head) && key.ends_with(tail),
    }
}

/// Every written arc must meet the held-out gate, every left-out arc must stand on the pending
/// list by name, with its worst error where it was reduced, and no arc row may stand for an arc
/// that was written.
pub fn gate(reports: &[Value], pending: &str, corner: &str) -> Result<Vec<String>, String> {
    let rows = pending_rows(pending)?;
    let mut problems = Vec::new();
    let mut lines = Vec::new();
    for report in reports {
        let cell = text_field(report, "cell")?;
        let written = field(report, "written")?.as_bool().ok_or("cell report field written is not true or false")?;
        let present = format!("hulltab:liberty:{cell}/{corner}/present");
        if !written && !rows.iter().any(|(key, _)| key_matches(key, &present)) {
            problems.push(format!("{cell} is left out but {present} is not on the pending list"));
        }
        let arcs = field(report, "arcs")?.as_array().ok_or("cell report arcs is not a list")?;
        if arcs.is_empty() {
            problems.push(format!("{cell}: cell report has no arcs"));
        }
        for arc in arcs {
            let name = text_field(arc, "arc")?;
            let key = format!("left_out:{cell}/{name}");
            let row = rows.iter().find(|(row_key, _)| *row_key == key);
            match written_grid(arc)? {
                Some(grid) => {
                    let worst = number_field(arc, "worst")?;
                    if !(worst <= crate::verify::GATE) {
                        problems
                            .push(format!("{cell}/{name}: written with the {grid} grid at {worst:.3} of the bound"));
                    }
                    if row.is_some() && written {
                        problems.push(format!("{key} stands on the pending list but the arc was written"));
                    }
                    lines.push(format!("{cell}/{name}: written ({grid}), worst held-out error {worst:.3}"));
                }
                None => {
                    let reason = left_out_reason(arc)?;
                    // an arc that was reduced and missed carries its worst error, which its row must give
                    let worst = match arc.get("worst") {
                        None | Some(Value::Null) => None,
                        Some(_) => Some(format!("{:.3}", number_field(arc, "worst")?)),
                    };
                    match (row, &worst) {
                        (None, _) => problems
                            .push(format!("{cell}/{name} is left out ({reason}) but {key} is not on the pending list")),
                        (Some((_, row_reason)), Some(worst)) if !row_reason.contains(worst.as_str()) => problems.push(
                            format!("{key} stands on the pending list without the arc's worst held-out error {worst}"),
                        ),
                        _ => {}
                    }
                    lines.push(format!("{cell}/{name}: left out, {reason}"));
                }
            }
        }
    }
    if problems.is_empty() {
        Ok(lines)
    } else {
        Err(problems.join("\n"))
    }
}

// ACCURACY GATES

/// Checks of the signoff configuration that are accuracy gates: the kit median, the direct
/// runs on and off the grid, and the timed paths. None of them may stand on the pending list.
pub const ACCURACY_KEYS: [&str; 3] = ["hulltab:reference", "hulltab:arcs", "hulltab:spec:timed_paths"];
pub const PATH_ROW: &str = "timed_paths";
pub const PATH_FIGURE: &str = "paths.worst_error_pct";
pub const PATH_LIMIT_PCT: f64 = 10.0;

/// Whether a pending row's key covers a check key or any item under it.
fn covers(row: &str, check: &str) -> bool {
    let item = format!("{check}:x");
    key_matches(row, check) || key_matches(row, &item) || row.starts_with(&format!("{check}:"))
}

/// Rows of the pending list that stand on an accuracy gate.
pub fn accuracy_rows(pending: &str) -> Result<Vec<String>, String> {
    let mut found = Vec::new();
    for (key, reason) in pending_rows(pending)? {
        if let Some(check) = ACCURACY_KEYS.iter().find(|check| covers(&key, check)) {
            found.push(format!("{key} ({reason}) stands on the accuracy gate {check}"));
        }
    }
    Ok(found)
}

/// The timed-path row of the signoff configuration must hold its figure to the limit, with no
/// out_of_reach record, no stretch and no narrowed corners.
pub fn check_path_row(config: &str) -> Result<(), String> {
    let table: toml::Table = config.parse().map_err(|error| format!("signoff configuration: {error}"))?;
    let rows = match table.get("spec") {
        Some(value) => value.as_array().ok_or("signoff configuration: spec is not a list of tables")?.clone(),
        None => return Err(format!("signoff configuration: no [[spec]] row, so no {PATH_ROW}")),
    };
    let named: Vec<&toml::Table> = rows
        .iter()
        .filter_map(|row| row.as_table())
        .filter(|row| row.get("name").and_then(|name| name.as_str()) == Some(PATH_ROW))
        .collect();
    let [row] = named.as_slice() else {
        return Err(format!("signoff configuration: {} spec rows named {PATH_ROW}, not one", named.len()));
    };
    if row.get("figure").and_then(|figure| figure.as_str()) != Some(PATH_FIGURE) {
        return Err(format!("spec row {PATH_ROW}: figure is not {PATH_FIGURE}"));
    }
    let max = row.get("max").and_then(|max| max.as_float().or_else(|| max.as_integer().map(|value| value as f64)));
    if !matches!(max, Some(max) if max <= PATH_LIMIT_PCT) {
        return Err(format!("spec row {PATH_ROW}: max is {max:?}, not at most {PATH_LIMIT_PCT}"));
    }
    for key in ["out_of_reach", "stretch", "corners", "min"] {
        if row.contains_key(key) {
            return Err(format!("spec row {PATH_ROW}: an accuracy gate may not carry {key}"));
        }
    }
    Ok(())
}

// LOAD CONVENTION ROWS

/// Whether a row may stand on an arcs item because `signoff` places the load index itself as
/// the external load on an output whose index holds its own capacitance. Such a row names one
/// item exactly (delay or slew, one edge, on the grid or between), of a group that is not a
/// disable group (which `signoff` does not simulate), on a three-state output measured with its
/// driver off, and its reason starts with `tool:` and gives both figures in ps.
pub fn load_convention_row(key: &str, reason: &str, reports: &[Value], corner: &str) -> Result<bool, String> {
    let Some(item) = key.strip_prefix("hulltab:arcs:") else { return Ok(false) };
    if key.contains('*') || !reason.starts_with("tool:") {
        return Ok(false);
    }
    let figures = reason.split_whitespace().collect::<Vec<_>>();
    let in_ps = figures.windows(2).filter(|pair| pair[1].starts_with("ps") && pair[0].parse::<f64>().is_ok()).count();
    if in_ps < 2 {
        return Ok(false);
    }
    let parts: Vec<&str> = item.split('/').collect();
    let (cell, item_corner, figure, arc, edge, place) = match parts.as_slice() {
        [cell, item_corner, figure, arc, edge] => (*cell, *item_corner, *figure, *arc, *edge, None),
        [cell, item_corner, figure, arc, edge, place] => (*cell, *item_corner, *figure, *arc, *edge, Some(*place)),
        _ => return Ok(false),
    };
    if item_corner != corner
        || !["delay", "slew"].contains(&figure)
        || !["rise", "fall"].contains(&edge)
        || place.is_some_and(|place| place != "between")
    {
        return Ok(false);
    }
    let (name, sense) = match arc.split_once('~') {
        Some((name, "neg")) => (name, Some("negative_unate")),
        Some((name, "pos")) => (name, Some("positive_unate")),
        Some(_) => return Ok(false),
        None => (arc, None),
    };
    let Some(report) = reports.iter().find(|report| report.get("cell").and_then(Value::as_str) == Some(cell)) else {
        return Ok(false);
    };
    let three_state: Vec<String> = field(report, "pins")?
        .as_array()
        .ok_or(format!("{cell}: pins is not a list"))?
        .iter()
        .filter(|pin| pin.get("off_states").and_then(Value::as_array).is_some_and(|states| !states.is_empty()))
        .map(|pin| text_field(pin, "pin"))
        .collect::<Result<_, _>>()?;
    for arc_report in field(report, "arcs")?.as_array().ok_or(format!("{cell}: arcs is not a list"))? {
        let title = text_field(arc_report, "arc")?;
        let output = text_field(arc_report, "output")?;
        let plain = format!("{}-{output}", text_field(arc_report, "related_pin")?);
        let fits = plain == name
            && three_state.contains(&output)
            && !title.ends_with(":three_state_disable")
            && sense.is_none_or(|sense| text_field(arc_report, "timing_sense").is_ok_and(|own| own == sense));
        if fits {
            return Ok(true);
        }
    }
    Ok(false)
}

pub fn check_pending(build: &Path, corner: &str, pending: &Path, config: &Path) -> Result<(), String> {
    let reports = read_reports(build, corner)?;
    let text = std::fs::read_to_string(pending).map_err(|error| format!("{}: {error}", pending.display()))?;
    let rows = pending_rows(&text).map_err(|error| format!("{}: {error}", pending.display()))?;
    let mut standing = Vec::new();
    for (key, reason) in &rows {
        let row = format!("{key}  {reason}\n");
        if load_convention_row(key, reason, &reports, corner)? {
            println!("{key}: stands as a tool row of the three-state load convention");
            continue;
        }
        standing.extend(accuracy_rows(&row)?);
    }
    if !standing.is_empty() {
        return Err(format!("{}: {}", pending.display(), standing.join("; ")));
    }
    let settings = std::fs::read_to_string(config).map_err(|error| format!("{}: {error}", config.display()))?;
    check_path_row(&settings).map_err(|error| format!("{}: {error}", config.display()))?;
    for line in gate(&reports, &text, corner)? {
        println!("{line}");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use serde_json::json;

    fn report(written_worst: Option<f64>, cell_written: bool) -> Value {
        let arc = match written_worst {
            Some(worst) => json!({"arc": "A-Y", "written": "full", "worst": worst}),
            None => {
                json!({"arc": "A-Y", "written": null, "worst": 1.4, "left_out": "worst held-out error 1.400 of the bound"})
            }
        };
        json!({"cell": "cell_one", "written": cell_written, "arcs": [arc]})
    }

    #[test]
    fn written_arc_just_past_the_gate_fails() {
        assert!(gate(&[report(Some(1.0), true)], "", "tt").is_ok());
        assert!(gate(&[report(Some(1.0001), true)], "", "tt").is_err());
    }

    #[test]
    fn left_out_arc_must_be_listed() {
        let listed = "left_out:cell_one/A-Y  worst 1.400\nhulltab:liberty:cell_one/tt/present  left out\n";
        assert!(gate(&[report(None, false)], listed, "tt").is_ok());
        assert!(gate(&[report(None, false)], "hulltab:liberty:*/tt/present  x\n", "tt").is_err());
        assert!(gate(&[report(None, false)], "left_out:cell_one/A-Y  worst 1.400\n", "tt").is_err());
    }

    #[test]
    fn left_out_row_must_give_the_worst_error() {
        let wrong = "left_out:cell_one/A-Y  worst 1.399\nhulltab:liberty:cell_one/tt/present  left out\n";
        assert!(gate(&[report(None, false)], wrong, "tt").is_err());
        // an arc that failed before reduction has no worst error, and its row needs none
        let failed = json!({"cell": "cell_one", "written": false, "arcs": [
            {"arc": "A-Y", "written": null, "worst": null, "left_out": "cell_one/A-Y: dense point missing"}]});
        let listed = "left_out:cell_one/A-Y  failed\nhulltab:liberty:cell_one/tt/present  left out\n";
        assert!(gate(&[failed], listed, "tt").is_ok());
    }

    #[test]
    fn left_out_arc_without_a_reason_or_with_a_garbled_grid_fails() {
        let listed = "left_out:cell_one/A-Y  worst 1.400\nhulltab:liberty:cell_one/tt/present  left out\n";
        let no_reason =
            json!({"cell": "cell_one", "written": false, "arcs": [{"arc": "A-Y", "written": null, "worst": 1.4}]});
        assert!(gate(&[no_reason], listed, "tt").is_err());
        let garbled =
            json!({"cell": "cell_one", "written": true, "arcs": [{"arc": "A-Y", "written": 3, "worst": 0.5}]});
        assert!(gate(&[garbled], "", "tt").is_err());
    }

    #[test]
    fn stale_row_for_a_written_arc_fails() {
        assert!(gate(&[report(Some(0.5), true)], "left_out:cell_one/A-Y  worst 1.4\n", "tt").is_err());
    }

    #[test]
    fn garbled_report_fails() {
        assert!(gate(&[json!({"cell": "cell_one"})], "", "tt").is_err());
        assert!(gate(&[json!({"cell": "cell_one", "written": true, "arcs": []})], "", "tt").is_err());
    }

    fn full_report(cell: &str, seed: u64) -> Value {
        let grids: Vec<Value> = ["kit", "full_at_kit_size", "fast_at_kit_size", "full", "fast"]
            .iter()
            .map(|label| json!({"grid": label, "size": [7, 7], "dense_points": 576, "dense_worst": 0.5, "worst": 0.5}))
            .collect();
        json!({"cell": cell, "dense": 20, "fresh": 8, "seed": seed, "objective": "max", "bound_pct": 5.0,
            "bound_ps": 2.0, "simulations": 10, "cache_hits": 0, "written": true, "measurement_version": 2,
            "idle_loads": [{"output": "Y", "load": 0.0005}],
            "pins": [{"pin": "A", "rise_capacitance": 0.0178, "fall_capacitance": 0.013, "charge_rise": 0.018,
                "charge_fall": 0.0179, "driver": "sky130_fd_sc_hd__clkinv_8", "driver_slew": 0.122474, "driver_load_rise": 0.0712, "driver_load_fall": 0.0899,
                "output_load": 0.0005, "side_state": "", "probes": 10,
                "limited": {"pin_slew": 0.650743, "slow_rise": 0.0178, "slow_fall": 0.013, "limit_driver": "sky130_fd_sc_hd__buf_1",
                    "limit_slew": 0.01, "limit_rise": 0.0202, "limit_fall": 0.0143}}],
            "arcs": [{"arc": "A-Y", "side_states": 1, "state_margin": 0.5, "kept_states": [""], "transients_saved": 0,
                "prune_check": null, "restored": false,
                "grids": grids, "written": "full", "worst": 0.5}]})
    }

    #[test]
    fn report_needs_every_grid_and_one_profile() {
        let text = report_text(&[full_report("cell_one", 1), full_report("cell_two", 1)], "tt", "ci").unwrap();
        assert!(text.contains("| cell_two | A-Y | 1 | 0.500 (7x7) |"), "{text}");
        assert!(text.contains("| cell_one | 10 | 10 | 0 | one output |"), "{text}");
        let mut two = full_report("cell_one", 1);
        two["idle_loads"] = json!([{"output": "COUT", "load": 0.0005}, {"output": "SUM", "load": 0.0007}]);
        let text = report_text(&[two], "tt", "ci").unwrap();
        assert!(text.contains("| COUT 0.0005, SUM 0.0007 |"), "{text}");
        let mut no_loads = full_report("cell_one", 1);
        no_loads["idle_loads"] = json!([]);
        assert!(report_text(&[no_loads], "tt", "ci").is_err());
        assert!(text.contains("| cell_one | A | 0.017800 | 0.013000 | 0.017800 | 0.013000 | 0.020200 | 0.014300 | 0.018000 | 0.017900 | 0.650743 | 0.0005 | none |"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__clkinv_8, with its input at slew 0.122474"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__buf_1, with its input at slew 0.01"), "{text}");
        // an input without its two figures, or a pin matched by another driver
        let mut bare = full_report("cell_one", 1);
        bare["pins"][0].as_object_mut().unwrap().remove("limited");
        assert!(report_text(&[bare], "tt", "ci").is_err());
        let mut other = full_report("cell_two", 1);
        other["pins"][0]["limited"]["limit_slew"] = json!(0.0231);
        assert!(report_text(&[full_report("cell_one", 1), other], "tt", "ci").unwrap_err().contains("other drivers"));
        let mut no_pins = full_report("cell_one", 1);
        no_pins["pins"] = json!([]);
        assert!(report_text(&[no_pins], "tt", "ci").is_err());
        let mut no_charge = full_report("cell_one", 1);
        no_charge["pins"][0].as_object_mut().unwrap().remove("charge_fall");
        assert!(report_text(&[no_charge], "tt", "ci").is_err());
        let mut old = full_report("cell_one", 1);
        old.as_object_mut().unwrap().remove("measurement_version");
        assert!(report_text(&[old], "tt", "ci").is_err());
        assert!(!text.contains("fresh points only"), "{text}");
        assert!(report_text(&[full_report("cell_one", 1), full_report("cell_two", 2)], "tt", "ci").is_err());
        let mut missing = full_report("cell_one", 1);
        missing["arcs"][0]["grids"].as_array_mut().unwrap().remove(2);
        assert!(report_text(&[missing], "tt", "ci").is_err());
        assert!(report_text(&[], "tt", "ci").is_err());
    }

    #[test]
    fn report_states_the_margin_and_the_kept_states() {
        let mut pruned = full_report("cell_two", 1);
        pruned["arcs"][0]["side_states"] = json!(3);
        pruned["arcs"][0]["kept_states"] = json!(["B=0 C=0", "B=1 C=0"]);
        pruned["arcs"][0]["transients_saved"] = json!(1152);
        pruned["arcs"][0]["prune_check"] = json!(0.0123);
        let text = report_text(&[full_report("cell_one", 1), pruned.clone()], "tt", "ci").unwrap();
        assert!(text.contains("within 0.5 of the bound"), "{text}");
        assert!(text.contains("| cell_one | A-Y | 1 | 1 | none dropped | 0 | none |"), "{text}");
        assert!(text.contains("| cell_two | A-Y | 3 | 2 | 0.012 | 1152 | B=0 C=0; B=1 C=0 |"), "{text}");
        let mut restored = pruned.clone();
        restored["arcs"][0]["prune_check"] = json!(0.07);
        restored["arcs"][0]["restored"] = json!(true);
        let text = report_text(&[restored], "tt", "ci").unwrap();
        assert!(text.contains("| 0.070, every state run again |"), "{text}");

        let mut other_margin = pruned.clone();
        other_margin["arcs"][0]["state_margin"] = json!(1.0);
        assert!(report_text(&[full_report("cell_one", 1), other_margin], "tt", "ci").is_err());
        let mut too_many = pruned.clone();
        too_many["arcs"][0]["kept_states"] = json!(["a", "b", "c", "d"]);
        assert!(report_text(&[too_many], "tt", "ci").is_err());
        for name in ["state_margin", "kept_states", "transients_saved", "prune_check", "restored"] {
            let mut missing = pruned.clone();
            missing["arcs"][0].as_object_mut().unwrap().remove(name);
            assert!(report_text(&[missing], "tt", "ci").is_err(), "{name}");
        }
        let mut garbled = pruned;
        garbled["arcs"][0]["kept_states"] = json!([1]);
        assert!(report_text(&[garbled], "tt", "ci").is_err());
    }

    #[test]
    fn grid_without_a_held_out_dense_point_is_marked() {
        let mut report = full_report("cell_one", 1);
        report["arcs"][0]["grids"][3]["dense_points"] = json!(0);
        report["arcs"][0]["grids"][3]["dense_worst"] = Value::Null;
        let text = report_text(&[report.clone()], "tt", "ci").unwrap();
        assert!(text.contains("| 0.500 (7x7, fresh points only) |"), "{text}");
        assert!(text.contains("no held-out dense point"), "{text}");
        assert!(text.contains("gate rests on the fresh points"), "{text}");

        // null with dense points, a number with none, text or no field at all is garbled
        let garbled = |grid: Value| {
            let mut report = report.clone();
            report["arcs"][0]["grids"][3] = grid;
            report_text(&[report], "tt", "ci")
        };
        let grid = |points: Value, worst: Value| json!({"grid": "full", "size": [7, 7], "dense_points": points, "dense_worst": worst, "worst": 0.5});
        let message = garbled(grid(json!(5), Value::Null)).unwrap_err();
        assert!(message.contains("cell_one/A-Y: full grid"), "{message}");
        assert!(garbled(grid(json!(0), json!(0.5))).is_err());
        assert!(garbled(grid(json!(576), json!("0.5"))).is_err());
        assert!(garbled(grid(json!(-1), json!(0.5))).is_err());
        assert!(garbled(json!({"grid": "full", "size": [7, 7], "dense_points": 576, "worst": 0.5})).is_err());
    }

    // CELL REPORT FILES

    fn cases() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/report")
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("hulltab-report-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(folder.join("report/tt")).unwrap();
        folder
    }

    #[test]
    fn report_file_of_a_fresh_only_grid() {
        let output = scratch("written").join("report.md");
        write_report(&cases().join("fresh_only"), "tt", "ci", &output).unwrap();
        let text = std::fs::read_to_string(&output).unwrap();
        assert!(text.contains("| 0.120 (4x4, fresh points only) |"), "{text}");
        assert!(text.contains("| 0.620 (3x3) |"), "{text}");
        assert!(text.contains("gate rests on the fresh points"), "{text}");
    }

    #[test]
    fn garbled_cell_report_fails_with_its_path() {
        let message = read_reports(&cases().join("garbled"), "tt").unwrap_err();
        assert!(message.contains("garbled/report/tt/cell_one.json"), "{message}");
    }

    #[test]
    fn unreadable_cell_report_fails_with_its_path() {
        let build = scratch("unreadable");
        let good = std::fs::read_to_string(cases().join("fresh_only/report/tt/cell_one.json")).unwrap();
        std::fs::write(build.join("report/tt/cell_one.json"), good).unwrap();
        assert_eq!(read_reports(&build, "tt").unwrap().len(), 1);

        // a folder under a report's name cannot be read as one
        std::fs::create_dir_all(build.join("report/tt/cell_two.json")).unwrap();
        let message = read_reports(&build, "tt").unwrap_err();
        assert!(message.contains("cell_two.json"), "{message}");

        let message = read_reports(&build, "nokit").unwrap_err();
        assert!(message.contains("report/nokit"), "{message}");
        let empty = scratch("empty");
        assert!(read_reports(&empty, "tt").unwrap_err().contains("no cell reports"));
    }

    // PENDING LIST

    #[test]
    fn pending_rows_are_read() {
        let rows =
            pending_rows("# comment\n\nrelease1:map_design   ABC cannot map yet\nleft_out:*  worst 1.400\n").unwrap();
        assert_eq!(
            rows,
            vec![
                ("release1:map_design".to_string(), "ABC cannot map yet".to_string()),
                ("left_out:*".to_string(), "worst 1.400".to_string())
            ]
        );
        assert_eq!(pending_rows("").unwrap(), Vec::new());
        // signoff names the second group of a pin pair by its sense
        let row = "hulltab:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/TE_B-Z~neg/fall  tool: 99.05 ps against 88.3 ps\n";
        assert_eq!(pending_rows(row).unwrap().len(), 1);
    }

    #[test]
    fn garbled_pending_row_fails() {
        let fails = |text: &str, says: &str| {
            let message = pending_rows(text).unwrap_err();
            assert!(message.contains(says), "{text:?}: {message}");
        };
        fails(
            "release1:other  not built yet\nleft_out:cell_one/A-Y\n",
            "line 2: left_out:cell_one/A-Y gives no reason",
        );
        fails("left_out:cell_one/A-Y   \n", "gives no reason");
        fails("release1:map_design: ABC cannot map yet\n", "line 1");
        fails("release1 map_design  ABC cannot map yet\n", "not a key");
        fails(":map_design  ABC cannot map yet\n", "not a key");
        fails("release1::map_design  ABC cannot map yet\n", "not a key");
        fails("release1:map_design,  ABC cannot map yet\n", "not a key");
        fails("release1:map_design  one\nrelease1:map_design  two\n", "stands twice");

        // every reader of the list fails on it
        let garbled = "left_out:cell_one/A-Y\n";
        assert!(gate(&[report(Some(0.5), true)], garbled, "tt").is_err());
        let build = cases().join("fresh_only");
        assert!(check_pending(
            &build,
            "tt",
            &cases().join("fresh_only").join("absent"),
            Path::new("signoff/hulltab.toml")
        )
        .is_err());
        let message =
            check_pending(&build, "tt", &cases().join("pending_no_reason"), Path::new("signoff/hulltab.toml"))
                .unwrap_err();
        assert!(message.contains("pending_no_reason: pending list line 2"), "{message}");
        let message = check_pending(&build, "tt", &cases().join("pending_bad_key"), Path::new("signoff/hulltab.toml"))
            .unwrap_err();
        assert!(message.contains("pending_bad_key: pending list line 1"), "{message}");
    }

    #[test]
    fn wildcard_rows() {
        assert!(key_matches("hulltab:liberty:*/tt/present", "hulltab:liberty:cell_one/tt/present"));
        assert!(!key_matches("hulltab:liberty:*/tt/present", "hulltab:liberty:cell_one/ss/present"));
    }

    #[test]
    fn an_accuracy_gate_on_the_pending_list_fails() {
        for row in [
            "hulltab:spec:timed_paths  tool: the bench cannot run",
            "hulltab:spec:*  not built yet",
            "hulltab:*  everything open",
            "hulltab:reference  median 12 %",
            "hulltab:arcs:sky130_fd_sc_hd__clkinv_8/*  missed",
        ] {
            let found = accuracy_rows(&format!("release1:other  not built yet\n{row}\n")).unwrap();
            assert_eq!(found.len(), 1, "{row}: {found:?}");
        }
        for row in [
            "hulltab:spec:timed_paths_goal  stretch",
            "hulltab:liberty:sky130_fd_sc_hd__fa_1/tt/present  not characterised yet",
            "left_out:sky130_fd_sc_hd__a221oi_1/A1-Y  worst 1.400",
            "release1:histograms  not built yet",
        ] {
            assert!(accuracy_rows(&format!("{row}\n")).unwrap().is_empty(), "{row}");
        }
        assert!(accuracy_rows("hulltab:spec:timed_paths\n").is_err(), "a row with no reason is garbled");
    }

    fn three_state_report() -> Value {
        json!({"cell": "sky130_fd_sc_hd__ebufn_2", "written": true,
            "pins": [{"pin": "A"}, {"pin": "Z", "off_states": [{"state": "A=0 TE_B=1"}]}],
            "arcs": [
                {"arc": "A-Z", "related_pin": "A", "output": "Z", "timing_sense": "positive_unate"},
                {"arc": "TE_B-Z:three_state_enable", "related_pin": "TE_B", "output": "Z", "timing_sense": "negative_unate"},
                {"arc": "TE_B-Z:three_state_disable", "related_pin": "TE_B", "output": "Z", "timing_sense": "positive_unate"}]})
    }

    #[test]
    fn a_tool_row_stands_only_on_a_three_state_load_item() {
        let reports = [
            three_state_report(),
            json!({"cell": "sky130_fd_sc_hd__clkinv_8", "written": true,
            "pins": [{"pin": "A"}], "arcs": [{"arc": "A-Y", "related_pin": "A", "output": "Y", "timing_sense": "negative_unate"}]}),
        ];
        let both = "tool: signoff places the index 5.907 fF as the load and gets 158.1 ps; index less Z 147.2 ps";
        let allowed = |key: &str, reason: &str| load_convention_row(key, reason, &reports, "tt").unwrap();
        for item in ["delay/A-Z/fall", "slew/A-Z/rise/between", "delay/TE_B-Z~neg/rise", "slew/TE_B-Z~neg/fall/between"]
        {
            assert!(allowed(&format!("hulltab:arcs:sky130_fd_sc_hd__ebufn_2/tt/{item}"), both), "{item}");
        }
        for key in [
            "hulltab:arcs:sky130_fd_sc_hd__ebufn_2/*",
            "hulltab:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z/*",
            "hulltab:arcs:sky130_fd_sc_hd__ebufn_2/ss/delay/A-Z/fall",
            "hulltab:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/TE_B-Z~pos/rise",
            "hulltab:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z/fall/elsewhere",
            "hulltab:arcs:sky130_fd_sc_hd__ebufn_2/tt/capacitance/A",
            "hulltab:arcs:sky130_fd_sc_hd__clkinv_8/tt/delay/A-Y/fall",
            "hulltab:arcs:sky130_fd_sc_hd__nokit_1/tt/delay/A-Z/fall",
            "hulltab:reference:tt/plain",
            "hulltab:spec:timed_paths",
        ] {
            assert!(!allowed(key, both), "{key}");
        }
        let key = "hulltab:arcs:sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z/fall";
        assert!(!allowed(key, "signoff places the index as the load: 158.1 ps against 147.2 ps"), "no tool: prefix");
        assert!(!allowed(key, "tool: signoff places the index as the load, 158.1 ps"), "one figure");
        assert!(load_convention_row(key, both, &[json!({"cell": "sky130_fd_sc_hd__ebufn_2"})], "tt").is_err());
    }

    #[test]
    fn the_path_row_must_hold_its_figure_at_ten_percent() {
        let row = |extra: &str| {
            format!("[[spec]]\nname = \"timed_paths\"\nfigure = \"paths.worst_error_pct\"\n{extra}\n[[spec]]\nname = \"other\"\nfigure = \"x.y\"\nmax = 50\n")
        };
        assert!(check_path_row(&row("max = 10")).is_ok());
        assert!(check_path_row(&row("max = 9.5")).is_ok());
        assert!(check_path_row(&row("max = 10.01")).is_err());
        assert!(check_path_row(&row("")).is_err());
        assert!(check_path_row(&row("max = 10\nstretch = true")).is_err());
        assert!(check_path_row(&row("max = 10\nout_of_reach = [\"a\", \"b\", \"c\"]")).is_err());
        assert!(check_path_row(&row("max = 10\ncorners = [\"tt\"]")).is_err());
        assert!(check_path_row(&row("max = 10").replace("paths.worst_error_pct", "paths.median")).is_err());
        assert!(check_path_row("[[spec]]\nname = \"other\"\nmax = 1\n").is_err());
        assert!(check_path_row(&format!("{}{}", row("max = 10"), row("max = 10"))).is_err());
        assert!(check_path_row("[[spec]\n").is_err());
    }
}
