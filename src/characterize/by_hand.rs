use std::path::PathBuf;

use super::bench::{arc_point, PointPlan, STEP_RULE};
use super::plan::find_plan;
use super::run::{load_cell, output_edge, state_name, EDGES};
use super::Settings;
use crate::liberty::write::write_file_atomic;
use crate::logic::states::ArcKind;
use crate::measure::{Edge, Measurement};
use crate::spice::session::point_commands;

/// Writes one batch deck for each side state and input edge of an arc at one point into
/// BUILD/decks/CELL/, with the flow's own `alter` and `tran` commands and `meas` lines for the
/// arc's delay and transition. `ngspice -b DECK` prints the figures in seconds.
pub fn write_decks(settings: &Settings, cell: &str, arc: &str, slew: f64, load: f64) -> Result<Vec<PathBuf>, String> {
    let (_, header, bench, plans) = load_cell(settings, cell)?;
    let plan = &plans[find_plan(&plans, arc).map_err(|error| format!("{cell}: {error}"))?];
    if plan.kind != ArcKind::Combinational || plan.total_load {
        return Err(format!("{cell}/{arc}: hand decks are written for combinational groups of two-state outputs only"));
    }
    let folder = settings.build.join("decks").join(cell);
    let mut written = Vec::new();
    for state in &plan.states {
        for edge in EDGES {
            let point = arc_point(&bench, plan, state, &PointPlan { edge, slew, load, scale: 1.0, rule: STEP_RULE });
            let Measurement::Arc { input_node, output_node, vdd, thresholds, .. } = &point.measurement else {
                unreachable!("arc_point gives an arc measurement")
            };
            let output_edge = output_edge(edge, state);
            let (input_word, input_level) = match edge {
                Edge::Rise => ("rise", thresholds.input_rise),
                Edge::Fall => ("fall", thresholds.input_fall),
            };
            let (table, transition, output_word, output_level, first, second) = match output_edge {
                Edge::Rise => (
                    "cell_rise",
                    "rise_transition",
                    "rise",
                    thresholds.output_rise,
                    thresholds.slew_lower_rise,
                    thresholds.slew_upper_rise,
                ),
                Edge::Fall => (
                    "cell_fall",
                    "fall_transition",
                    "fall",
                    thresholds.output_fall,
                    thresholds.slew_upper_fall,
                    thresholds.slew_lower_fall,
                ),
            };

            let state_words = state_name(state).replace(['=', ' '], "");
            let name = format!(
                "{arc}_{slew}ns_{load}pF_{}_{input_word}.sp",
                if state_words.is_empty() { "none" } else { &state_words }
            );
            let mut lines: Vec<String> = bench.circuit.text.lines().map(str::to_string).collect();
            while lines.last().is_some_and(|line| line.trim().is_empty() || line.trim().eq_ignore_ascii_case(".end")) {
                lines.pop();
            }
            lines[0] = format!(
                "* {cell} {arc}, slew {slew} by {:e} s, load {load} by {:e} F, side state {}, related pin {input_word}",
                header.time_unit,
                header.capacitance_unit,
                state_name(state)
            );
            lines.push(String::new());
            lines.push("* POINT".to_string());
            lines.push(".control".to_string());
            lines.extend(point_commands(&point));
            lines.push(format!(
                "meas tran {table} trig v({input_node}) val={:.6} {input_word}=1 targ v({output_node}) val={:.6} {output_word}=1",
                input_level * vdd,
                output_level * vdd
            ));
            lines.push(format!(
                "meas tran span trig v({output_node}) val={:.6} {output_word}=1 targ v({output_node}) val={:.6} {output_word}=1",
                first * vdd,
                second * vdd
            ));
            lines.push(format!("let {transition} = span / {}", thresholds.slew_derate));
            lines.push(format!("print {table} {transition}"));
            lines.push("quit".to_string());
            lines.push(".endc".to_string());
            lines.push(".end".to_string());
            let path = folder.join(name);
            write_file_atomic(&path, &(lines.join("\n") + "\n"))
                .map_err(|error| format!("{}: {error}", path.display()))?;
            written.push(path);
        }
    }
    Ok(written)
}
