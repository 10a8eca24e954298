use crate::liberty::cell::{CellInfo, PinInfo, TimingInfo};
use crate::liberty::table::Table2;
use crate::logic::states::{arc_states, side_states, ArcKind, SideState};
use crate::measure::Edge;

use super::SURFACES;

// ARC PLANS

#[derive(Clone)]
pub(crate) struct ArcPlan {
    pub(crate) name: String,
    pub(super) output: String,
    pub(super) related_pin: String,
    pub(super) timing_sense: String,
    pub(super) kit_slews: Vec<f64>,
    pub(super) kit_loads: Vec<f64>,
    pub(super) slews: Vec<f64>,
    pub(super) loads: Vec<f64>,
    pub(crate) states: Vec<SideState>,
    pub(super) estimate: Vec<Table2>,
    pub(super) timing_index: usize,
    pub(super) split: bool, // one of two groups of a binate arc, split by sense
    pub(crate) kind: ArcKind,
    pub(crate) edges: Vec<Edge>, // of the related pin, one transient each
    pub(crate) total_load: bool, // the load index holds the output pin's own capacitance too
}

impl ArcPlan {
    /// The same arc on the kit's own index grid.
    pub(super) fn on_kit_grid(&self) -> ArcPlan {
        ArcPlan { slews: self.kit_slews.clone(), loads: self.kit_loads.clone(), ..self.clone() }
    }

    /// The arc's name with its sense, which tells apart the timing groups of a binate arc, or
    /// with its timing type for the enable and disable groups of a three-state output.
    pub(crate) fn label(&self) -> String {
        match self.kind {
            ArcKind::Combinational => format!("{}:{}", self.name, self.timing_sense),
            ArcKind::Enable => format!("{}:three_state_enable", self.name),
            ArcKind::Disable => format!("{}:three_state_disable", self.name),
        }
    }

    /// The name that reports and pending rows use: the label where the arc is split by sense.
    pub(crate) fn title(&self) -> String {
        match self.split {
            true => self.label(),
            false => self.name.clone(),
        }
    }

    /// The same arc with only the listed side states.
    pub(super) fn with_states(&self, kept: &[usize]) -> ArcPlan {
        ArcPlan { states: kept.iter().map(|&state| self.states[state].clone()).collect(), ..self.clone() }
    }
}

/// The plans of a cell with the load index of each three-state output moved onto its own
/// measured capacitance. The kit's index of such an output is its external loads plus the
/// kit's pin capacitance; ours is the same external loads plus the larger edge of our own
/// figure, so that no index lies below the capacitance that the pin alone puts on the net.
pub(super) fn on_own_capacitance(
    plans: &[ArcPlan],
    info: &CellInfo,
    own: &[(String, [f64; 2])],
    dense: usize,
) -> Result<Vec<ArcPlan>, String> {
    let mut moved = Vec::new();
    for plan in plans {
        if !plan.total_load {
            moved.push(plan.clone());
            continue;
        }
        let context = |error: String| format!("{}/{}: {error}", info.name, plan.title());
        let kit_own = info
            .pin(&plan.output)
            .and_then(|pin| pin.capacitance)
            .ok_or_else(|| context("the kit gives the output no capacitance".to_string()))?;
        let [rise, fall] = own
            .iter()
            .find(|(pin, _)| *pin == plan.output)
            .map(|(_, figures)| *figures)
            .ok_or_else(|| context("the output's own capacitance is not measured".to_string()))?;
        let shift = rise.max(fall) - kit_own;
        let kit_loads: Vec<f64> = plan.kit_loads.iter().map(|load| load + shift).collect();
        if !(kit_loads[0] > rise.max(fall)) {
            return Err(context(format!(
                "the kit's first external load {} is not positive",
                plan.kit_loads[0] - kit_own
            )));
        }
        let loads =
            crate::reduce::dense_axis(kit_loads[0], *kit_loads.last().unwrap(), dense, &kit_loads).map_err(context)?;
        let estimate = plan
            .estimate
            .iter()
            .map(|table| Table2 { index_2: table.index_2.iter().map(|load| load + shift).collect(), ..table.clone() })
            .collect();
        moved.push(ArcPlan { kit_loads, loads, estimate, ..plan.clone() });
    }
    Ok(moved)
}

pub(super) fn input_pins(info: &CellInfo) -> Vec<String> {
    info.pins.iter().filter(|pin| pin.direction == "input").map(|pin| pin.name.clone()).collect()
}

pub(super) fn plan_arcs(info: &CellInfo, dense: usize) -> Result<Vec<ArcPlan>, String> {
    plan_arcs_of(info, dense, "")
}

/// The plans of the arcs named `only` (such as A-Y), or of every arc when it is empty, so that
/// a probe can plan one arc of a cell whose other arcs are not built yet.
pub(super) fn plan_arcs_of(info: &CellInfo, dense: usize, only: &str) -> Result<Vec<ArcPlan>, String> {
    let inputs = input_pins(info);
    let mut plans = Vec::new();
    for pin in info.pins.iter().filter(|pin| !pin.timings.is_empty()) {
        let function = pin
            .function
            .as_deref()
            .ok_or_else(|| format!("{}: output {} has timing but no function", info.name, pin.name))?;
        for (timing_index, timing) in pin.timings.iter().enumerate() {
            if !only.is_empty() && format!("{}-{}", timing.related_pin, pin.name) != only {
                continue;
            }
            plans.push(plan_arc(info, pin, function, &inputs, timing, timing_index, dense)?);
        }
    }
    if plans.is_empty() && only.is_empty() {
        return Err(format!("{}: no timing arcs in the kit cell", info.name));
    }
    for index in 0..plans.len() {
        let name = &plans[index].name;
        plans[index].split = plans.iter().filter(|plan| &plan.name == name).count() > 1;
    }
    if only.is_empty() {
        check_binate_cover(info, &inputs)?;
    }
    if plans.is_empty() {
        return Err(format!("{}: no arc {only} in the kit cell", info.name));
    }
    Ok(plans)
}

/// The arc of `name`, given as PIN-OUT or, for an arc split by sense, as its label.
pub(crate) fn find_plan(plans: &[ArcPlan], name: &str) -> Result<usize, String> {
    let found: Vec<usize> =
        (0..plans.len()).filter(|&index| plans[index].name == name || plans[index].label() == name).collect();
    match found.as_slice() {
        [index] => Ok(*index),
        [] => {
            let names: Vec<String> = plans.iter().map(ArcPlan::title).collect();
            Err(format!("no arc {name}; arcs are {}", names.join(", ")))
        }
        _ => {
            let labels: Vec<String> = found.iter().map(|&index| plans[index].label()).collect();
            Err(format!("{name} names {} groups split by sense; name one of {}", found.len(), labels.join(", ")))
        }
    }
}

/// Refuses a binate input whose groups without `when` leave the states of one sense untimed,
/// as a kit cell with one of its two groups lost would.
fn check_binate_cover(info: &CellInfo, inputs: &[String]) -> Result<(), String> {
    for pin in info.pins.iter().filter(|pin| !pin.timings.is_empty()) {
        let Some(function) = pin.function.as_deref() else { continue };
        let mut related: Vec<&str> = pin.timings.iter().map(|timing| timing.related_pin.as_str()).collect();
        related.sort();
        related.dedup();
        for related_pin in related {
            let senses: Vec<&str> = pin
                .timings
                .iter()
                .filter(|timing| timing.related_pin == related_pin && timing.when.is_none())
                .filter(|timing| matches!(timing.timing_type.as_deref(), None | Some("combinational")))
                .filter_map(|timing| timing.timing_sense.as_deref())
                .collect();
            if senses.is_empty() || senses.contains(&"non_unate") {
                continue;
            }
            let states = side_states(function, inputs, related_pin, "non_unate", None)
                .map_err(|error| format!("{}/{related_pin}-{}: {error}", info.name, pin.name))?;
            for (sense, positive) in [("positive_unate", true), ("negative_unate", false)] {
                if states.iter().any(|state| state.positive == positive) && !senses.contains(&sense) {
                    return Err(format!(
                        "{}/{related_pin}-{}: `{function}` is {sense} in some side states, but no group without when has that sense",
                        info.name, pin.name
                    ));
                }
            }
        }
    }
    Ok(())
}

fn plan_arc(
    info: &CellInfo,
    pin: &PinInfo,
    function: &str,
    inputs: &[String],
    timing: &TimingInfo,
    timing_index: usize,
    dense: usize,
) -> Result<ArcPlan, String> {
    let name = format!("{}-{}", timing.related_pin, pin.name);
    let context = |error: String| format!("{}/{name}: {error}", info.name);
    let sense = timing.timing_sense.clone().ok_or_else(|| context("timing group has no timing_sense".to_string()))?;
    let kind = ArcKind::of(timing.timing_type.as_deref()).map_err(context)?;
    let (states, edges) = arc_states(
        function,
        pin.three_state.as_deref(),
        inputs,
        &timing.related_pin,
        &sense,
        kind,
        timing.when.as_deref(),
    )
    .map_err(context)?;
    let total_load = match (pin.capacitance, pin.three_state.as_deref()) {
        (None, _) => false,
        (Some(_), Some(_)) => true,
        (Some(_), None) => return Err(context("not built yet: an output capacitance without three_state".to_string())),
    };

    // A disable group releases the output and writes no transition, so only its delays estimate a point.
    let mut estimate = Vec::new();
    for surface in SURFACES {
        let found = timing.tables.iter().find(|(kind, _)| kind == surface).map(|(_, table)| table.clone());
        let table = match (found, kind, estimate.first()) {
            (_, ArcKind::Disable, Some(delay)) if surface.ends_with("transition") => {
                let delay: &Table2 = delay;
                Table2 { values: vec![vec![0.0; delay.index_2.len()]; delay.index_1.len()], ..delay.clone() }
            }
            (Some(table), _, _) => table,
            (None, _, _) => return Err(context(format!("kit timing group has no {surface} table"))),
        };
        estimate.push(table);
    }
    let kit_slews = estimate[0].index_1.clone();
    let kit_loads = estimate[0].index_2.clone();
    for table in &estimate[1..] {
        if table.index_1 != kit_slews || table.index_2 != kit_loads {
            return Err(context("kit tables of one timing group have different indices".to_string()));
        }
    }
    let slews =
        crate::reduce::dense_axis(kit_slews[0], *kit_slews.last().unwrap(), dense, &kit_slews).map_err(context)?;
    let loads =
        crate::reduce::dense_axis(kit_loads[0], *kit_loads.last().unwrap(), dense, &kit_loads).map_err(context)?;
    Ok(ArcPlan {
        name,
        output: pin.name.clone(),
        related_pin: timing.related_pin.clone(),
        timing_sense: sense,
        kit_slews,
        kit_loads,
        slews,
        loads,
        states,
        estimate,
        timing_index,
        split: false,
        kind,
        edges,
        total_load,
    })
}

pub(super) fn fresh_draws(plan: &ArcPlan, count: usize, seed: u64) -> Vec<(f64, f64)> {
    let mut state = seed ^ 0x9e37_79b9_7f4a_7c15;
    for byte in plan.name.bytes() {
        state = (state ^ byte as u64).wrapping_mul(0x100_0000_01b3);
    }
    let mut next = || {
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        (state >> 11) as f64 / (1u64 << 53) as f64
    };
    let log_between = |first: f64, last: f64, unit: f64| (first.ln() + (last.ln() - first.ln()) * unit).exp();
    (0..count)
        .map(|_| {
            let slew = log_between(plan.slews[0], *plan.slews.last().unwrap(), next());
            let load = log_between(plan.loads[0], *plan.loads.last().unwrap(), next());
            (slew, load)
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::corner::corner;
    use crate::liberty::cell::cell_info;
    use crate::liberty::parse::parse_file;

    fn kit_cell(name: &str) -> CellInfo {
        let kit = parse_file(&corner("tt").unwrap().liberty).unwrap();
        cell_info(&kit, name).unwrap()
    }

    #[test]
    fn split_arcs_are_titled_by_sense_and_found_by_label() {
        let info = kit_cell("sky130_fd_sc_hd__mux2i_2");
        let plans = plan_arcs(&info, 2).unwrap();
        let titles: Vec<String> = plans.iter().map(ArcPlan::title).collect();
        assert_eq!(titles, vec!["A0-Y", "A1-Y", "S-Y:negative_unate", "S-Y:positive_unate"]);
        assert_eq!(find_plan(&plans, "A1-Y").unwrap(), 1);
        assert_eq!(find_plan(&plans, "S-Y:positive_unate").unwrap(), 3);
        assert_eq!(plans[3].states.len(), 1);
        assert!(plans[3].states[0].positive);
        let error = find_plan(&plans, "S-Y").unwrap_err();
        assert!(error.contains("S-Y:negative_unate, S-Y:positive_unate"), "{error}");
        assert!(find_plan(&plans, "B-Y").is_err());
        assert!(find_plan(&plans, "S-Y:non_unate").is_err());
    }

    #[test]
    fn fa_1_plans_both_outputs_and_each_sum_sense() {
        let info = kit_cell("sky130_fd_sc_hd__fa_1");
        let plans = plan_arcs(&info, 2).unwrap();
        let titles: Vec<String> = plans.iter().map(ArcPlan::title).collect();
        assert_eq!(
            titles,
            vec![
                "A-COUT",
                "B-COUT",
                "CIN-COUT",
                "A-SUM:positive_unate",
                "A-SUM:negative_unate",
                "B-SUM:positive_unate",
                "B-SUM:negative_unate",
                "CIN-SUM:positive_unate",
                "CIN-SUM:negative_unate"
            ]
        );
        assert!(plans.iter().all(|plan| plan.states.len() == 2));
        for plan in &plans {
            let positive = plan.timing_sense == "positive_unate";
            assert!(plan.states.iter().all(|state| state.positive == positive), "{}", plan.title());
        }
    }

    #[test]
    fn ebufn_2_plans_its_data_enable_and_disable_groups() {
        let info = kit_cell("sky130_fd_sc_hd__ebufn_2");
        let plans = plan_arcs(&info, 2).unwrap();
        let titles: Vec<String> = plans.iter().map(ArcPlan::title).collect();
        assert_eq!(titles, ["A-Z", "TE_B-Z:three_state_enable", "TE_B-Z:three_state_disable"]);
        let kinds: Vec<ArcKind> = plans.iter().map(|plan| plan.kind).collect();
        assert_eq!(kinds, [ArcKind::Combinational, ArcKind::Enable, ArcKind::Disable]);
        assert!(plans.iter().all(|plan| plan.total_load), "Z's index holds its own capacitance");
        assert_eq!(plans[0].edges, [Edge::Rise, Edge::Fall]);
        assert_eq!(plans[1].edges, [Edge::Fall]);
        assert_eq!(plans[2].edges, [Edge::Rise]);
        // the disable group's transitions are scalars in the kit, so its estimate has none
        assert!(plans[2].estimate[2].values.iter().flatten().all(|value| *value == 0.0));
        assert_eq!(find_plan(&plans, "TE_B-Z:three_state_disable").unwrap(), 2);
        assert!(find_plan(&plans, "TE_B-Z").is_err());
    }

    #[test]
    fn three_state_index_moves_onto_the_measured_capacitance() {
        let info = kit_cell("sky130_fd_sc_hd__ebufn_2");
        let plans = plan_arcs(&info, 2).unwrap();
        let kit_own = info.pin("Z").unwrap().capacitance.unwrap();
        for (rise, fall) in [(0.0032, 0.0041), (0.0041, 0.0032)] {
            let moved = on_own_capacitance(&plans, &info, &[("Z".to_string(), [rise, fall])], 2).unwrap();
            for (before, after) in plans.iter().zip(&moved) {
                let external: Vec<f64> = before.kit_loads.iter().map(|load| load - kit_own).collect();
                for (load, outside) in after.kit_loads.iter().zip(&external) {
                    assert!((load - outside - 0.0041).abs() < 1e-12, "{load} against {outside}");
                }
                assert_eq!(after.loads.first(), after.kit_loads.first());
                assert_eq!(after.loads.last(), after.kit_loads.last());
                assert!((after.estimate[0].index_2[0] - after.kit_loads[0]).abs() < 1e-12);
                assert_eq!(after.kit_slews, before.kit_slews);
            }
        }
        // a pin without a measured figure
        assert!(on_own_capacitance(&plans, &info, &[], 2).is_err());
        // a two-state cell is left as it is
        let clkinv = kit_cell("sky130_fd_sc_hd__clkinv_8");
        let plans = plan_arcs(&clkinv, 2).unwrap();
        let moved = on_own_capacitance(&plans, &clkinv, &[], 2).unwrap();
        assert_eq!(moved[0].kit_loads, plans[0].kit_loads);
    }

    #[test]
    fn a_binate_pin_with_one_group_lost_is_refused() {
        let mut info = kit_cell("sky130_fd_sc_hd__mux2i_2");
        let output = info.pins.iter_mut().find(|pin| pin.name == "Y").unwrap();
        let last = output.timings.iter().rposition(|timing| timing.related_pin == "S").unwrap();
        output.timings.remove(last);
        let error = plan_arcs(&info, 2).err().unwrap();
        assert!(error.contains("S-Y") && error.contains("positive_unate"), "{error}");

        // one arc of such a cell can still be planned on its own, as a probe does
        assert_eq!(plan_arcs_of(&info, 2, "A0-Y").unwrap().len(), 1);
    }
}
