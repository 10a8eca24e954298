use serde::Serialize;

use super::bench::{build_bench, netlist_path};
use super::plan::{plan_arcs, ArcPlan};
use super::run::point_values;
use super::{open_cache, read_bound, run_cell, CellSetup, Settings, SPICE_LIMITS, SURFACES};
use crate::corner::corner;
use crate::liberty::cell::cell_info;
use crate::liberty::header::read_header;
use crate::liberty::parse::parse_file;
use crate::liberty::write::write_file_atomic;
use crate::reduce::{normalised_error, Bound};
use crate::spice::{PointResult, Pool};

// LENGTH EDIT

/// Drawn length of a minimum-length transistor in the kit's SPICE, where 150000u is 0.15 um.
pub const KIT_LENGTH: &str = "150000u";
pub const DOUBLE_LENGTH: &str = "300000u";

/// Byte offset of every whitespace-separated word of a line, with the word.
fn words(line: &str) -> Vec<(usize, &str)> {
    line.split_whitespace().map(|word| (word.as_ptr() as usize - line.as_ptr() as usize, word)).collect()
}

/// The devices of a netlist that carry a drawn length, in netlist order.
pub fn transistors(text: &str) -> Vec<String> {
    text.lines()
        .map(words)
        .filter(|line| line.iter().skip(1).any(|(_, word)| word.starts_with("l=")))
        .map(|line| line[0].1.to_string())
        .collect()
}

/// The netlist with the length of `device` doubled from the kit's minimum, every other byte
/// as it was.
pub fn lengthen(text: &str, device: &str) -> Result<String, String> {
    let mut found = Vec::new();
    let mut offset = 0;
    for line in text.split_inclusive('\n') {
        if line.split_whitespace().next() == Some(device) {
            found.push((offset, line));
        }
        offset += line.len();
    }
    let [(start, line)] = found.as_slice() else {
        return Err(format!("{} lines for transistor {device} in the netlist, where one is needed", found.len()));
    };
    let lengths: Vec<(usize, &str)> = words(line).into_iter().filter(|(_, word)| word.starts_with("l=")).collect();
    let [(at, word)] = lengths.as_slice() else {
        return Err(format!("transistor {device} has {} l= fields: {}", lengths.len(), line.trim_end()));
    };
    let value = &word[2..];
    if value == DOUBLE_LENGTH {
        return Err(format!("transistor {device} already has l={DOUBLE_LENGTH}"));
    }
    if value != KIT_LENGTH {
        return Err(format!("transistor {device} has l={value}, not the kit's l={KIT_LENGTH}"));
    }
    let position = start + at;
    Ok(format!("{}l={DOUBLE_LENGTH}{}", &text[..position], &text[position + word.len()..]))
}

/// Kind and gate net of a transistor line (d g s b model), for the study table.
fn describe(text: &str, device: &str) -> Result<String, String> {
    let line = text
        .lines()
        .map(words)
        .find(|line| line.first().is_some_and(|(_, name)| *name == device))
        .ok_or_else(|| format!("no line for transistor {device}"))?;
    match line.as_slice() {
        [_, _, (_, gate), _, _, (_, model), ..] => {
            let kind = if model.contains("pfet") {
                "pfet"
            } else if model.contains("nfet") {
                "nfet"
            } else {
                model
            };
            Ok(format!("{kind}, gate {gate}"))
        }
        _ => Err(format!("transistor {device} is not a line of drain, gate, source, body and model")),
    }
}

// FIGURES AND CHANGES

/// The worst-state figures of one arc group (cell_rise, cell_fall, rise_transition,
/// fall_transition) at each probed point, in Liberty time units.
#[derive(Clone, Debug)]
pub struct ArcFigures {
    pub arc: String,
    pub points: Vec<(f64, f64)>,
    pub values: Vec<[f64; 4]>,
}

/// One transistor's largest change of any figure against the unpatched netlist.
#[derive(Clone, Debug, Serialize)]
pub struct LongGateRow {
    pub transistor: String,
    pub position: usize, // in the netlist
    pub device: String,
    pub change: f64, // relative, signed
    pub arc: String,
    pub surface: String,
    pub slew: f64,
    pub load: f64,
    pub unpatched: f64,
    pub patched: f64,
    pub of_bound: f64,
    pub every_point: f64, // of the bound, least over the probed points of the most moved table
    pub every_point_table: String,
}

/// Scores one patched netlist against the unpatched one. The first figure found keeps a tie.
pub fn compare(
    transistor: &str,
    position: usize,
    reference: &[ArcFigures],
    patched: &[ArcFigures],
    bound: &Bound,
) -> Result<LongGateRow, String> {
    if reference.len() != patched.len() || reference.is_empty() {
        return Err(format!("{transistor}: {} arc groups against {} unpatched", patched.len(), reference.len()));
    }
    let mut row = LongGateRow {
        transistor: transistor.to_string(),
        position,
        device: String::new(),
        change: 0.0,
        arc: String::new(),
        surface: String::new(),
        slew: 0.0,
        load: 0.0,
        unpatched: 0.0,
        patched: 0.0,
        of_bound: 0.0,
        every_point: 0.0,
        every_point_table: String::new(),
    };
    let mut first = true;
    let mut best_table: Option<(f64, String)> = None;
    for (truth, found) in reference.iter().zip(patched) {
        let context = |text: String| format!("{transistor}/{}: {text}", truth.arc);
        if truth.arc != found.arc || truth.points != found.points {
            return Err(context(format!("arc {} or its points differ from the unpatched run", found.arc)));
        }
        if truth.values.len() != truth.points.len()
            || found.values.len() != truth.points.len()
            || truth.points.is_empty()
        {
            return Err(context(format!(
                "{} and {} figure sets for {} points",
                truth.values.len(),
                found.values.len(),
                truth.points.len()
            )));
        }
        let mut least = [f64::INFINITY; 4];
        for ((&(slew, load), old), new) in truth.points.iter().zip(&truth.values).zip(&found.values) {
            for (surface, name) in SURFACES.iter().enumerate() {
                let (before, after) = (old[surface], new[surface]);
                if !before.is_finite() || !after.is_finite() || before == 0.0 {
                    return Err(context(format!("{name} at {slew} ns, {load} pF: {after} against {before}")));
                }
                let change = after / before - 1.0;
                let distance = normalised_error(bound, after, before);
                least[surface] = least[surface].min(distance);
                if first || change.abs() > row.change.abs() {
                    first = false;
                    row.change = change;
                    row.arc = truth.arc.clone();
                    row.surface = name.to_string();
                    (row.slew, row.load, row.unpatched, row.patched, row.of_bound) =
                        (slew, load, before, after, distance);
                }
            }
        }
        for (surface, name) in SURFACES.iter().enumerate() {
            if best_table.as_ref().is_none_or(|(value, _)| least[surface] > *value) {
                best_table = Some((least[surface], format!("{} {name}", truth.arc)));
            }
        }
    }
    let (every_point, table) = best_table.expect("at least one arc group was compared");
    row.every_point = every_point;
    row.every_point_table = table;
    Ok(row)
}

/// The row of the largest change; on a tie the transistor that comes first in the netlist.
pub fn largest_change(rows: &[LongGateRow]) -> Option<&LongGateRow> {
    rows.iter().min_by(|a, b| b.change.abs().total_cmp(&a.change.abs()).then(a.position.cmp(&b.position)))
}

// STUDY

/// Corners of the kit grid and its middle point.
fn probe_points(plan: &ArcPlan) -> Vec<(f64, f64)> {
    let (slews, loads) = (&plan.kit_slews, &plan.kit_loads);
    let (first_slew, last_slew) = (slews[0], slews[slews.len() - 1]);
    let (first_load, last_load) = (loads[0], loads[loads.len() - 1]);
    vec![
        (first_slew, first_load),
        (first_slew, last_load),
        (last_slew, first_load),
        (last_slew, last_load),
        (slews[slews.len() / 2], loads[loads.len() / 2]),
    ]
}

#[derive(Clone, Debug, Serialize)]
pub struct LongGateStudy {
    pub cell: String,
    pub transistors: usize,
    pub arcs: Vec<String>,
    pub points: usize,
    pub simulations: usize,
    pub cache_hits: usize,
    pub rows: Vec<LongGateRow>,
}

/// Doubles the length of each transistor of the cell's netlist in turn, in its own copy, and
/// runs every arc group at the kit grid's corners and middle point in every side state and
/// both edges, against the unpatched netlist.
pub fn long_gate_study(settings: &Settings, cell: &str) -> Result<LongGateStudy, String> {
    let (pct, ps) = read_bound(&settings.limits_file)?;
    let corner = corner(&settings.corner)?;
    let kit = parse_file(&corner.liberty).map_err(|error| error.to_string())?;
    let header = read_header(&kit)?;
    let bound = Bound { pct, floor: ps * 1e-12 / header.time_unit };
    let info = cell_info(&kit, cell)?;
    let plans = plan_arcs(&info, 2)?;
    let points: Vec<Vec<(f64, f64)>> = plans.iter().map(probe_points).collect();
    let no_grid: Vec<ArcPlan> =
        plans.iter().map(|plan| ArcPlan { slews: Vec::new(), loads: Vec::new(), ..plan.clone() }).collect();

    let mut pool = Pool::new(&settings.exe, settings.jobs, &settings.build.join("run"), SPICE_LIMITS.clone(), &[])?;
    let (cache, context) = open_cache(settings, &corner, &pool)?;
    let netlist_file = netlist_path(&settings.build, cell);
    let netlist =
        std::fs::read_to_string(&netlist_file).map_err(|error| format!("{}: {error}", netlist_file.display()))?;
    let devices = transistors(&netlist);
    if devices.is_empty() {
        return Err(format!("{}: no transistor with a length", netlist_file.display()));
    }

    // Every arc group at its probe points, from the netlist under `build`
    let mut figures = |build: &std::path::Path, name: &str| -> Result<Vec<ArcFigures>, String> {
        let variant = Settings { build: build.to_path_buf(), ..settings.clone() };
        let bench = build_bench(&variant, &corner, &header, &info)?;
        let setup =
            CellSetup { settings: &variant, corner: &corner, kit: &kit, header: &header, info: &info, bench: &bench };
        let runs = run_cell(&setup, &no_grid, &points, false, &mut pool, &cache, &context)?;
        let mut arcs = Vec::new();
        for ((plan, at), results) in plans.iter().zip(&points).zip(&runs.fresh) {
            let mut values = Vec::new();
            for (index, (slew, load)) in at.iter().enumerate() {
                let point: Vec<&PointResult> =
                    results.get(&index).ok_or_else(|| format!("{name}: point {index} missing"))?.iter().collect();
                let worst = point_values(&point, &plan.states, &plan.edges, header.time_unit)
                    .map_err(|error| format!("{name}/{} at {slew} ns, {load} pF: {error}", plan.label()))?;
                values.push(worst);
            }
            arcs.push(ArcFigures { arc: plan.label(), points: at.clone(), values });
        }
        Ok(arcs)
    };

    // UNPATCHED
    let reference = figures(&settings.build, "unpatched")?;

    // ONE TRANSISTOR AT A TIME
    let mut rows = Vec::new();
    for (position, device) in devices.iter().enumerate() {
        let folder = settings.build.join("study").join("long-gate").join(device);
        let patched_file = netlist_path(&folder, cell);
        write_file_atomic(&patched_file, &lengthen(&netlist, device)?)
            .map_err(|error| format!("{}: {error}", patched_file.display()))?;
        let patched = figures(&folder, device)?;
        let mut row = compare(device, position, &reference, &patched, &bound)?;
        row.device = describe(&netlist, device)?;
        rows.push(row);
    }

    Ok(LongGateStudy {
        cell: cell.to_string(),
        transistors: devices.len(),
        arcs: plans.iter().map(ArcPlan::label).collect(),
        points: points.iter().map(Vec::len).sum(),
        simulations: pool.simulations(),
        cache_hits: pool.cache_hits(),
        rows,
    })
}

/// The study as Markdown, one row a transistor, with the largest change named below.
pub fn long_gate_table(study: &LongGateStudy) -> String {
    let mut text = format!(
        "{}: {} transistors, {} arc groups ({}), {} probe points, {} transients simulated, {} from the cache\n\n",
        study.cell,
        study.transistors,
        study.arcs.len(),
        study.arcs.join(", "),
        study.points,
        study.simulations,
        study.cache_hits
    );
    text.push_str(
        "| transistor | device | largest change | arc group | figure | slew (ns) | load (pF) | unpatched (ns) | patched (ns) | of the bound | every point of one table |\n|---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for row in &study.rows {
        text.push_str(&format!(
            "| {} | {} | {:+.1} % | {} | {} | {} | {} | {:.5} | {:.5} | {:.2} | {:.2} ({}) |\n",
            row.transistor,
            row.device,
            100.0 * row.change,
            row.arc,
            row.surface,
            row.slew,
            row.load,
            row.unpatched,
            row.patched,
            row.of_bound,
            row.every_point,
            row.every_point_table
        ));
    }
    text.push('\n');
    match largest_change(&study.rows) {
        Some(row) => text.push_str(&format!(
            "Largest change: {} ({}), {} of {} moves by {:+.1} % ({:.5} to {:.5} ns) at {} ns, {} pF\n",
            row.transistor,
            row.device,
            row.surface,
            row.arc,
            100.0 * row.change,
            row.unpatched,
            row.patched,
            row.slew,
            row.load
        )),
        None => text.push_str("No transistor was studied.\n"),
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = ".subckt cell A Y VGND VNB VPB VPWR\r\n\
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
X1 Y A  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
X10 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
.ends\n";

    const BOUND: Bound = Bound { pct: 5.0, floor: 0.002 };

    #[test]
    fn one_length_doubled_and_nothing_else() {
        let patched = lengthen(NETLIST, "X1").unwrap();
        let expected = NETLIST.replace(
            "A  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
            "A  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=300000u",
        );
        assert_eq!(patched, expected);
        assert_eq!(patched.len(), NETLIST.len());
        let changed = NETLIST.bytes().zip(patched.bytes()).filter(|(before, after)| before != after).count();
        assert_eq!(changed, 2, "15 of 150000u becomes 30");
        assert_eq!(transistors(NETLIST), ["X0", "X1", "X10"]);
        assert_eq!(describe(NETLIST, "X0").unwrap(), "nfet, gate A");
        assert!(describe(NETLIST, "X2").is_err());
        assert!(describe("X0 Y A VGND\n", "X0").is_err(), "a short line");
    }

    #[test]
    fn missing_transistor_or_wrong_length_fails() {
        assert!(lengthen(NETLIST, "X2").unwrap_err().contains("0 lines"));
        assert!(lengthen(NETLIST, "X").is_err(), "a prefix is not a name");
        let twice = lengthen(NETLIST, "X0").unwrap();
        assert!(lengthen(&twice, "X0").unwrap_err().contains("already"));
        let garbled = NETLIST.replace("w=650000u l=150000u", "w=650000u l=15000u");
        assert!(lengthen(&garbled, "X0").unwrap_err().contains("l=15000u"));
        let none = NETLIST.replace("w=650000u l=150000u", "w=650000u");
        assert!(lengthen(&none, "X0").unwrap_err().contains("0 l= fields"));
        let two = NETLIST.replace("w=650000u l=150000u", "l=150000u w=650000u l=150000u");
        assert!(lengthen(&two, "X0").is_err());
        let repeated = format!("{NETLIST}X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n");
        assert!(lengthen(&repeated, "X0").unwrap_err().contains("2 lines"));
    }

    fn arc(name: &str, values: &[[f64; 4]]) -> ArcFigures {
        let points = (0..values.len()).map(|index| (0.01 * (index + 1) as f64, 0.001)).collect();
        ArcFigures { arc: name.to_string(), points, values: values.to_vec() }
    }

    fn row(name: &str, position: usize, change: f64) -> LongGateRow {
        let reference = [arc("A-Y:negative_unate", &[[1.0; 4]])];
        let patched = [arc("A-Y:negative_unate", &[[1.0, 1.0, 1.0 + change, 1.0]])];
        compare(name, position, &reference, &patched, &BOUND).unwrap()
    }

    #[test]
    fn largest_change_by_hand() {
        let reference = [
            arc("A-Y:negative_unate", &[[0.1, 0.2, 0.3, 0.4], [1.0, 1.0, 1.0, 1.0]]),
            arc("S-Y:positive_unate", &[[0.5; 4]]),
        ];
        let patched = [
            arc("A-Y:negative_unate", &[[0.11, 0.2, 0.3, 0.4], [1.0, 0.8, 1.0, 1.0]]),
            arc("S-Y:positive_unate", &[[0.6, 0.5, 0.5, 0.5]]),
        ];
        let scored = compare("X3", 3, &reference, &patched, &BOUND).unwrap();
        assert!((scored.change + 0.2).abs() < 1e-12, "{scored:?}");
        assert_eq!((scored.arc.as_str(), scored.surface.as_str()), ("A-Y:negative_unate", "cell_fall"));
        assert_eq!((scored.slew, scored.unpatched, scored.patched), (0.02, 1.0, 0.8));
        assert!((scored.of_bound - 0.2 / 0.05).abs() < 1e-12);
        // A-Y holds still at one of its points, and S-Y cell_rise moves 0.1 at its only one
        assert!((scored.every_point - 0.1 / 0.025).abs() < 1e-12, "{scored:?}");
        assert_eq!(scored.every_point_table, "S-Y:positive_unate cell_rise");
    }

    #[test]
    fn largest_change_picked_in_either_order_and_on_a_tie() {
        let rows = [row("X0", 0, 0.1), row("X1", 1, -0.3), row("X2", 2, 0.2)];
        assert_eq!(largest_change(&rows).unwrap().transistor, "X1");
        let reversed: Vec<LongGateRow> = rows.iter().rev().cloned().collect();
        assert_eq!(largest_change(&reversed).unwrap().transistor, "X1");

        let tied = [row("X5", 5, 0.3), row("X1", 1, -0.3), row("X3", 3, 0.3)];
        assert_eq!(largest_change(&tied).unwrap().transistor, "X1");
        let reversed: Vec<LongGateRow> = tied.iter().rev().cloned().collect();
        assert_eq!(largest_change(&reversed).unwrap().transistor, "X1");
        assert!(largest_change(&[]).is_none());
    }

    #[test]
    fn garbled_or_missing_figures_fail() {
        let reference = [arc("A-Y:negative_unate", &[[1.0; 4], [2.0; 4]])];
        let good = compare("X0", 0, &reference, &reference, &BOUND).unwrap();
        assert_eq!((good.change, good.every_point), (0.0, 0.0));

        let mut not_finite = reference.clone();
        not_finite[0].values[1][3] = f64::NAN;
        assert!(compare("X0", 0, &reference, &not_finite, &BOUND).is_err());
        assert!(compare("X0", 0, &not_finite, &reference, &BOUND).is_err());
        let mut zero = reference.clone();
        zero[0].values[0][0] = 0.0;
        assert!(compare("X0", 0, &zero, &reference, &BOUND).is_err());
        let mut short = reference.clone();
        short[0].values.pop();
        assert!(compare("X0", 0, &reference, &short, &BOUND).is_err());
        let mut moved = reference.clone();
        moved[0].points[1].0 = 0.5;
        assert!(compare("X0", 0, &reference, &moved, &BOUND).is_err());
        let mut renamed = reference.clone();
        renamed[0].arc = "A-Y:positive_unate".to_string();
        assert!(compare("X0", 0, &reference, &renamed, &BOUND).is_err());
        assert!(compare("X0", 0, &reference, &[], &BOUND).is_err());
        assert!(compare("X0", 0, &[], &[], &BOUND).is_err());
    }
}
