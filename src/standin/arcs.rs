use serde::Serialize;

use crate::liberty::cell::{CellInfo, PinInfo, TimingInfo};
use crate::liberty::table::Table2;
use crate::liberty::tree::Value;
use crate::logic::function::{parse, Expr};
use crate::measure::Edge;

/// Timing types that the stand-in checks; the disable arcs have a check of their own.
pub const TIMING_TYPES: [&str; 2] = ["combinational", "three_state_enable"];
const MOST_SIDE_INPUTS: usize = 12;

/// One edge of one timing group on a three-state output, with what it needs to be timed.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub cell: String,
    pub related: String,
    pub output: String,
    pub timing_type: String,
    pub edge: Edge, // of the output
    pub input_edge: Edge,
    pub levels: Vec<(String, bool)>, // every other input, held
    pub capacitance: f64,            // written output capacitance of this edge, library units
    pub delay: Table2,
    pub transition: Table2,
}

impl Arc {
    pub fn label(&self) -> String {
        format!("{}-{}", self.related, self.output)
    }
}

pub fn edge_word(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

// ARCS OF A CELL

/// Every edge of every combinational and enable group on the three-state outputs of a cell.
pub fn three_state_arcs(cell: &CellInfo) -> Result<Vec<Arc>, String> {
    let inputs: Vec<String> =
        cell.pins.iter().filter(|pin| pin.direction == "input").map(|pin| pin.name.clone()).collect();
    let mut arcs = Vec::new();
    for pin in cell.pins.iter().filter(|pin| pin.three_state.is_some()) {
        for timing in &pin.timings {
            let timing_type = timing.timing_type.as_deref().unwrap_or("combinational");
            if !TIMING_TYPES.contains(&timing_type) {
                continue;
            }
            for edge in [Edge::Rise, Edge::Fall] {
                let context = |error: String| {
                    format!(
                        "{} {}-{} {timing_type} {}: {error}",
                        cell.name,
                        timing.related_pin,
                        pin.name,
                        edge_word(edge)
                    )
                };
                let (input_edge, levels) = side_levels(pin, timing, &inputs, timing_type, edge).map_err(context)?;
                let (delay_name, transition_name) = match edge {
                    Edge::Rise => ("cell_rise", "rise_transition"),
                    Edge::Fall => ("cell_fall", "fall_transition"),
                };
                arcs.push(Arc {
                    cell: cell.name.clone(),
                    related: timing.related_pin.clone(),
                    output: pin.name.clone(),
                    timing_type: timing_type.to_string(),
                    edge,
                    input_edge,
                    levels,
                    capacitance: edge_capacitance(pin, edge).map_err(context)?,
                    delay: table(timing, delay_name).map_err(context)?,
                    transition: table(timing, transition_name).map_err(context)?,
                });
            }
        }
    }
    if arcs.is_empty() {
        return Err(format!("{}: no {} group on a three-state output", cell.name, TIMING_TYPES.join(" or ")));
    }
    Ok(arcs)
}

fn table(timing: &TimingInfo, name: &str) -> Result<Table2, String> {
    let mut found = timing.tables.iter().filter(|(kind, _)| kind == name);
    let (Some((_, table)), None) = (found.next(), found.next()) else {
        return Err(format!("needs exactly one {name} table"));
    };
    if table.index_1.len() < 2 || table.index_2.len() < 2 {
        return Err(format!("{name} needs two or more indices on each axis"));
    }
    Ok(table.clone())
}

/// The written capacitance of the output for one edge: `rise_capacitance` or
/// `fall_capacitance` where the pin has it, else `capacitance`.
pub fn edge_capacitance(pin: &PinInfo, edge: Edge) -> Result<f64, String> {
    let name = match edge {
        Edge::Rise => "rise_capacitance",
        Edge::Fall => "fall_capacitance",
    };
    let (used, value) = match pin.group.simple(name) {
        Some(Value::Number(value)) => (name, *value),
        Some(other) => return Err(format!("pin {} {name} is not a number ({other})", pin.name)),
        None => ("capacitance", pin.capacitance.ok_or_else(|| format!("pin {} has no capacitance", pin.name))?),
    };
    if !(value.is_finite() && value >= 0.0) {
        return Err(format!("pin {} {used} is {value}", pin.name));
    }
    Ok(value)
}

// SIDE INPUTS

fn expression(text: Option<&str>, what: &str) -> Result<Expr, String> {
    let text = text.ok_or_else(|| format!("the output has no {what}"))?;
    parse(text).map_err(|error| format!("{what} `{text}`: {error}"))
}

/// Levels of the other inputs and the edge of the related pin that give the output `edge`.
/// A combinational group needs the output enabled at both levels of the related pin and
/// following it with the group's sense. An enable group needs the output off before the
/// related pin moves and on after it, at the level of `edge`. The first such state counts.
pub fn side_levels(
    pin: &PinInfo,
    timing: &TimingInfo,
    inputs: &[String],
    timing_type: &str,
    edge: Edge,
) -> Result<(Edge, Vec<(String, bool)>), String> {
    let function = expression(pin.function.as_deref(), "function")?;
    let three_state = expression(pin.three_state.as_deref(), "three_state")?;
    let when = match timing.when.as_deref() {
        Some(text) => Some(parse(text).map_err(|error| format!("when `{text}`: {error}"))?),
        None => None,
    };
    let related = timing.related_pin.as_str();
    if !inputs.iter().any(|input| input == related) {
        return Err(format!("related pin {related} is not an input"));
    }
    let others: Vec<&String> = inputs.iter().filter(|input| *input != related).collect();
    if others.len() > MOST_SIDE_INPUTS {
        return Err(format!("{} other inputs, more than {MOST_SIDE_INPUTS}", others.len()));
    }
    let target = edge == Edge::Rise;

    for code in 0..1u32 << others.len() {
        let levels: Vec<(String, bool)> =
            others.iter().enumerate().map(|(bit, name)| (name.to_string(), code >> bit & 1 == 1)).collect();
        let at = |level: bool| {
            let levels = &levels;
            move |name: &str| {
                if name == related {
                    Some(level)
                } else {
                    levels.iter().find(|(pin, _)| pin == name).map(|(_, value)| *value)
                }
            }
        };
        let value = |level: bool| function.eval(&at(level));
        let off = |level: bool| three_state.eval(&at(level));
        let kept = |level: bool| when.as_ref().map_or(Ok(true), |when| when.eval(&at(level)));

        for last in [false, true] {
            let fits = match timing_type {
                "combinational" => {
                    let (low, high) = (value(false)?, value(true)?);
                    let follows = match timing.timing_sense.as_deref() {
                        Some("positive_unate") => !low && high,
                        Some("negative_unate") => low && !high,
                        _ => low != high,
                    };
                    !off(last)? && !off(!last)? && follows
                }
                "three_state_enable" => off(!last)? && !off(last)?,
                other => return Err(format!("timing_type {other} is not checked here")),
            };
            if fits && value(last)? == target && kept(last)? {
                let input_edge = if last { Edge::Rise } else { Edge::Fall };
                return Ok((input_edge, levels));
            }
        }
    }
    Err(format!("no levels of the other inputs give a {} output from {related}", edge_word(edge)))
}

// POINTS

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Grid,
    Between,
}

impl Kind {
    pub fn word(self) -> &'static str {
        match self {
            Kind::Grid => "grid",
            Kind::Between => "between",
        }
    }
}

/// A point of a table in library units: the input slew and the total net capacitance.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Place {
    pub kind: Kind,
    pub slew: f64,
    pub total: f64,
}

/// The two points of a table. The grid point takes the middle slew index (the lower of the
/// two middle ones for an even count) and the smallest load index, where the output's own
/// capacitance is the largest share of the total. The point between grid points lies halfway
/// along the middle slew interval (the lower middle one for an even count) and halfway along
/// the second load interval, or the first where the table has only two load indices.
pub fn places(table: &Table2) -> Result<[Place; 2], String> {
    let (slews, loads) = (&table.index_1, &table.index_2);
    if slews.len() < 2 || loads.len() < 2 {
        return Err("a table needs two or more indices on each axis".to_string());
    }
    let grid = Place { kind: Kind::Grid, slew: slews[(slews.len() - 1) / 2], total: loads[0] };
    let slew_interval = (slews.len() - 2) / 2;
    let load_interval = 1.min(loads.len() - 2);
    let between = Place {
        kind: Kind::Between,
        slew: (slews[slew_interval] + slews[slew_interval + 1]) / 2.0,
        total: (loads[load_interval] + loads[load_interval + 1]) / 2.0,
    };
    Ok([grid, between])
}

/// The external load of a point: its total less the written output capacitance of the edge,
/// which OpenSTA adds back. It must be positive.
pub fn external_load(total: f64, capacitance: f64) -> Result<f64, String> {
    let external = total - capacitance;
    if external.is_nan() || external <= 0.0 {
        return Err(format!(
            "external load {external:.7} is not positive (total {total:.7} less the written output capacitance {capacitance:.7})"
        ));
    }
    Ok(external)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::cell::cell_info;
    use crate::liberty::parse_file;

    fn kit_ebufn_2() -> CellInfo {
        let kit = crate::corner::corner("tt").unwrap();
        let library = parse_file(&kit.liberty).unwrap();
        cell_info(&library, "sky130_fd_sc_hd__ebufn_2").unwrap()
    }

    fn table(slews: &[f64], loads: &[f64]) -> Table2 {
        Table2 { index_1: slews.to_vec(), index_2: loads.to_vec(), values: vec![vec![0.0; loads.len()]; slews.len()] }
    }

    #[test]
    fn the_points_follow_the_rule() {
        let slews = [0.01, 0.02, 0.05, 0.12, 0.28, 0.65, 1.5];
        let loads = [0.0032, 0.0041, 0.0059, 0.0107, 0.0226, 0.0527, 0.1282];
        let [grid, between] = places(&table(&slews, &loads)).unwrap();
        assert_eq!(grid, Place { kind: Kind::Grid, slew: 0.12, total: 0.0032 });
        assert_eq!(between, Place { kind: Kind::Between, slew: (0.05 + 0.12) / 2.0, total: (0.0041 + 0.0059) / 2.0 });

        // an even count takes the lower middle index and interval
        let [grid, between] = places(&table(&slews[..6], &loads)).unwrap();
        assert_eq!((grid.slew, between.slew), (0.05, (0.05 + 0.12) / 2.0));
    }

    #[test]
    fn the_points_may_lie_in_the_last_interval() {
        // three load indices: the second interval is the last
        let [grid, between] = places(&table(&[0.01, 0.02, 0.05], &[0.003, 0.004, 0.006])).unwrap();
        assert_eq!((grid.slew, grid.total), (0.02, 0.003));
        assert_eq!((between.slew, between.total), ((0.01 + 0.02) / 2.0, (0.004 + 0.006) / 2.0));

        // two indices on each axis: the first interval is the last on both
        let [grid, between] = places(&table(&[0.01, 0.03], &[0.003, 0.007])).unwrap();
        assert_eq!((grid.slew, grid.total), (0.01, 0.003));
        assert_eq!((between.slew, between.total), (0.02, 0.005));

        assert!(places(&table(&[0.01], &[0.003, 0.007])).is_err());
        assert!(places(&table(&[0.01, 0.03], &[0.003])).is_err());
    }

    #[test]
    fn a_load_that_is_not_positive_fails() {
        assert!((external_load(0.0032537, 0.002754).unwrap() - 0.0004997).abs() < 1e-12);
        assert!(external_load(0.0032537, 0.0032537).unwrap_err().contains("not positive"));
        assert!(external_load(0.0032537, 0.005508).unwrap_err().contains("not positive"));
        assert!(external_load(f64::NAN, 0.002754).is_err());
    }

    #[test]
    fn the_kit_ebufn_2_gives_two_arcs_of_two_edges() {
        let arcs = three_state_arcs(&kit_ebufn_2()).unwrap();
        let found: Vec<String> = arcs
            .iter()
            .map(|arc| {
                let (input, output) = (edge_word(arc.input_edge), edge_word(arc.edge));
                format!("{} {} {input} to {output}, {:?}", arc.label(), arc.timing_type, arc.levels)
            })
            .collect();
        assert_eq!(
            found,
            [
                "A-Z combinational rise to rise, [(\"TE_B\", false)]",
                "A-Z combinational fall to fall, [(\"TE_B\", false)]",
                "TE_B-Z three_state_enable fall to rise, [(\"A\", true)]",
                "TE_B-Z three_state_enable fall to fall, [(\"A\", false)]",
            ]
        );
        assert!(arcs.iter().all(|arc| arc.capacitance == 0.002754));
    }

    #[test]
    fn the_edge_capacitance_is_taken_where_it_is_written() {
        let mut pin = kit_ebufn_2().pin("Z").unwrap().clone();
        assert_eq!(edge_capacitance(&pin, Edge::Rise).unwrap(), 0.002754);
        pin.group.set_simple("rise_capacitance", Value::Number(0.001));
        pin.group.set_simple("fall_capacitance", Value::Number(0.004));
        assert_eq!(edge_capacitance(&pin, Edge::Rise).unwrap(), 0.001);
        assert_eq!(edge_capacitance(&pin, Edge::Fall).unwrap(), 0.004);

        pin.group.set_simple("fall_capacitance", Value::Quoted("0.004".into()));
        assert!(edge_capacitance(&pin, Edge::Fall).unwrap_err().contains("not a number"));
        pin.group.set_simple("rise_capacitance", Value::Number(-0.001));
        assert!(edge_capacitance(&pin, Edge::Rise).is_err());
        pin.capacitance = None;
        pin.group.statements.retain(|statement| statement.name() != "fall_capacitance");
        assert!(edge_capacitance(&pin, Edge::Fall).unwrap_err().contains("no capacitance"));
    }

    #[test]
    fn an_inverted_enable_and_an_inverting_data_path_are_followed() {
        let mut cell = kit_ebufn_2();
        let z = cell.pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        z.function = Some("(!A)".to_string());
        z.three_state = Some("(!TE_B)".to_string());
        z.timings[0].timing_sense = Some("negative_unate".to_string());
        let arcs = three_state_arcs(&cell).unwrap();
        let rise = |label: &str| arcs.iter().find(|arc| arc.label() == label && arc.edge == Edge::Rise).unwrap();
        assert_eq!((rise("A-Z").input_edge, rise("A-Z").levels[0].1), (Edge::Fall, true));
        assert_eq!((rise("TE_B-Z").input_edge, rise("TE_B-Z").levels[0].1), (Edge::Rise, false));

        // a group whose sense the function does not have finds no state
        let z = cell.pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        z.timings[0].timing_sense = Some("positive_unate".to_string());
        assert!(three_state_arcs(&cell).unwrap_err().contains("no levels of the other inputs"));
    }

    #[test]
    fn a_cell_without_a_three_state_output_or_tables_fails() {
        let mut cell = kit_ebufn_2();
        cell.pins.iter_mut().for_each(|pin| pin.three_state = None);
        assert!(three_state_arcs(&cell).unwrap_err().contains("no combinational or three_state_enable group"));

        let mut cell = kit_ebufn_2();
        let z = cell.pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        z.timings[1].tables.retain(|(kind, _)| kind != "fall_transition");
        assert!(three_state_arcs(&cell).unwrap_err().contains("exactly one fall_transition"));
    }
}
