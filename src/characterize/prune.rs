use std::collections::BTreeMap;

use serde::Serialize;

use super::bench::build_bench;
use super::plan::{plan_arcs, ArcPlan};
use super::run::{state_name, state_values};
use super::{open_cache, read_bound, run_cell, CellSetup, Settings, SPICE_LIMITS};
use crate::corner::corner;
use crate::liberty::cell::cell_info;
use crate::liberty::header::read_header;
use crate::liberty::parse::parse_file;
use crate::logic::states::worst_of;
use crate::reduce::{normalised_error, Bound};
use crate::spice::{PointResult, Pool};

/// A side state is carried onto the dense grid only when one of its four figures comes within
/// this distance of the worst state's figure at some point of the kit grid, in units of the
/// bound. Chosen by `hulltab study prune` on a221oi_1 at the CI grid. At 0 a state is kept
/// when it is the worst, ties included, on one surface at one kit point.
pub const STATE_MARGIN: f64 = 0.0;

// PRUNING

/// The four figures of every side state at every point of an arc's grid, row by row:
/// [point][state][surface].
pub(super) fn grid_state_values(
    plan: &ArcPlan,
    results: &BTreeMap<(usize, usize), Vec<PointResult>>,
    time_unit: f64,
) -> Result<Vec<Vec<[f64; 4]>>, String> {
    let mut values = Vec::new();
    for (row, slew) in plan.slews.iter().enumerate() {
        for (col, load) in plan.loads.iter().enumerate() {
            let point = results.get(&(row, col)).ok_or_else(|| format!("point slew {slew} load {load} missing"))?;
            let refs: Vec<&PointResult> = point.iter().collect();
            values.push(
                state_values(&refs, &plan.states, time_unit)
                    .map_err(|error| format!("point slew {slew} load {load}: {error}"))?,
            );
        }
    }
    Ok(values)
}

/// The worst state's value of each surface at one point.
fn worst_figures(point: &[[f64; 4]]) -> Result<[f64; 4], String> {
    let mut worst = [0.0; 4];
    for (surface, value) in worst.iter_mut().enumerate() {
        let column: Vec<f64> = point.iter().map(|figures| figures[surface]).collect();
        *value = worst_of(&column)?;
    }
    Ok(worst)
}

/// The side states (indices) that come within `margin` of the bound of the worst state on one
/// surface at one point at least.
pub fn kept_states(values: &[Vec<[f64; 4]>], bound: &Bound, margin: f64) -> Result<Vec<usize>, String> {
    let states = values.first().map_or(0, Vec::len);
    if states == 0 {
        return Err("no side state figures to prune".to_string());
    }
    if !(margin.is_finite() && margin >= 0.0) {
        return Err(format!("state margin {margin} must be finite and not negative"));
    }
    let mut kept = vec![false; states];
    for point in values {
        if point.len() != states {
            return Err(format!("{} side states at one point and {states} at another", point.len()));
        }
        let worst = worst_figures(point)?;
        for (state, figures) in point.iter().enumerate() {
            if figures.iter().zip(&worst).any(|(&value, &worst)| normalised_error(bound, value, worst) <= margin) {
                kept[state] = true;
            }
        }
    }
    Ok((0..states).filter(|&state| kept[state]).collect())
}

/// Largest distance, in units of the bound, between the worst over the kept states and the
/// worst over every state, with the point and surface where it is.
pub fn pruned_distance(values: &[Vec<[f64; 4]>], kept: &[usize], bound: &Bound) -> Result<(f64, usize, usize), String> {
    let mut largest = (0.0f64, 0, 0);
    for (index, point) in values.iter().enumerate() {
        let full = worst_figures(point)?;
        let chosen: Vec<[f64; 4]> = kept
            .iter()
            .map(|&state| point.get(state).copied().ok_or(format!("kept state {state} has no figures")))
            .collect::<Result<_, _>>()?;
        let pruned = worst_figures(&chosen)?;
        for surface in 0..4 {
            let distance = normalised_error(bound, pruned[surface], full[surface]);
            if !distance.is_finite() {
                return Err(format!("pruned distance at point {index} is not finite"));
            }
            if distance > largest.0 {
                largest = (distance, index, surface);
            }
        }
    }
    Ok(largest)
}

/// Largest distance, in units of the bound, by which a dropped state may lie above the kept
/// worst at a written index or a fresh point before the arc is run again with every state.
pub const PRUNE_CHECK: f64 = 0.05;

/// The arc at its written indices in the states that the prune dropped, or with no state
/// when nothing was dropped or nothing is written.
pub(super) fn check_plan(plan: &ArcPlan, kept: &[usize], written: Option<(&[f64], &[f64])>) -> ArcPlan {
    let dropped: Vec<usize> = (0..plan.states.len()).filter(|state| !kept.contains(state)).collect();
    match written {
        Some((slews, loads)) if !dropped.is_empty() => {
            ArcPlan { slews: slews.to_vec(), loads: loads.to_vec(), ..plan.with_states(&dropped) }
        }
        _ => plan.with_states(&[]),
    }
}

/// Distance of the kept worst from the worst over every state, in units of the bound, at the
/// written indices (kept states from the dense grid, dropped ones from `check`) and at the
/// fresh points (every state).
#[allow(clippy::too_many_arguments)]
pub(super) fn written_check(
    plan: &ArcPlan,
    kept: &[usize],
    dense: &BTreeMap<(usize, usize), Vec<PointResult>>,
    check: &ArcPlan,
    dropped: &BTreeMap<(usize, usize), Vec<PointResult>>,
    fresh: &BTreeMap<usize, Vec<PointResult>>,
    time_unit: f64,
    bound: &Bound,
) -> Result<f64, String> {
    let kept_states: Vec<_> = kept.iter().map(|&state| plan.states[state].clone()).collect();
    let dropped_indices: Vec<usize> = (0..plan.states.len()).filter(|state| !kept.contains(state)).collect();
    let mut values = Vec::new();
    for (index_1, slew) in check.slews.iter().enumerate() {
        for (index_2, load) in check.loads.iter().enumerate() {
            let context = |error: String| format!("written index slew {slew} load {load}: {error}");
            let row = plan
                .slews
                .iter()
                .position(|value| value == slew)
                .ok_or_else(|| context("not on the dense grid".into()))?;
            let col = plan
                .loads
                .iter()
                .position(|value| value == load)
                .ok_or_else(|| context("not on the dense grid".into()))?;
            let kept_results: Vec<&PointResult> =
                dense.get(&(row, col)).ok_or_else(|| context("point missing".into()))?.iter().collect();
            let dropped_results: Vec<&PointResult> =
                dropped.get(&(index_1, index_2)).ok_or_else(|| context("point missing".into()))?.iter().collect();
            let kept_values = state_values(&kept_results, &kept_states, time_unit).map_err(context)?;
            let dropped_values = state_values(&dropped_results, &check.states, time_unit).map_err(context)?;
            let mut every = vec![[0.0; 4]; plan.states.len()];
            for (&state, figures) in kept.iter().zip(kept_values) {
                every[state] = figures;
            }
            for (&state, figures) in dropped_indices.iter().zip(dropped_values) {
                every[state] = figures;
            }
            values.push(every);
        }
    }
    for (index, results) in fresh {
        let refs: Vec<&PointResult> = results.iter().collect();
        values.push(
            state_values(&refs, &plan.states, time_unit).map_err(|error| format!("fresh point {index}: {error}"))?,
        );
    }
    if values.is_empty() {
        return Err("no written index and no fresh point to check the prune at".to_string());
    }
    Ok(pruned_distance(&values, kept, bound)?.0)
}

/// Transients that a prune saves: the dropped states at every dense point off the kit grid,
/// two edges each.
pub fn transients_saved(states: usize, kept: usize, dense_points: usize, kit_points: usize) -> usize {
    (states - kept) * (dense_points - kit_points) * 2
}

// STUDY

#[derive(Clone, Debug, Serialize)]
pub struct PruneAtMargin {
    pub margin: f64,
    pub kept: Vec<String>,
    pub worst: f64, // pruned against full worst surface, of the bound
    pub worst_at: String,
    pub transients_saved: usize,
}

#[derive(Clone, Debug, Serialize)]
pub struct PruneArc {
    pub cell: String,
    pub arc: String,
    pub states: usize,
    pub dense_points: usize,
    pub kit_points: usize,
    pub margins: Vec<PruneAtMargin>,
}

/// Runs every side state of every arc on the dense grid, prunes on the kit points of that
/// grid at each margin, and measures the pruned worst surface against the full one at every
/// dense point.
pub fn prune_study(settings: &Settings, margins: &[f64]) -> Result<Vec<PruneArc>, String> {
    let (pct, ps) = read_bound(&settings.limits_file)?;
    let corner = corner(&settings.corner)?;
    let kit = parse_file(&corner.liberty).map_err(|error| error.to_string())?;
    let header = read_header(&kit)?;
    let bound = Bound { pct, floor: ps * 1e-12 / header.time_unit };
    let mut pool = Pool::new(&settings.exe, settings.jobs, &settings.build.join("run"), SPICE_LIMITS.clone(), &[])?;
    let (cache, context) = open_cache(settings, &corner, &pool)?;

    let mut arcs = Vec::new();
    for cell in &settings.cells {
        let info = cell_info(&kit, cell)?;
        let bench = build_bench(settings, &corner, &header, &info)?;
        let plans = plan_arcs(&info, settings.dense)?;
        let setup = CellSetup { settings, corner: &corner, kit: &kit, header: &header, info: &info, bench: &bench };
        let no_fresh = vec![Vec::new(); plans.len()];
        let runs = run_cell(&setup, &plans, &no_fresh, false, &mut pool, &cache, &context)?;
        for (plan, results) in plans.iter().zip(&runs.dense) {
            let values = grid_state_values(plan, results, header.time_unit)
                .map_err(|error| format!("{cell}/{}: {error}", plan.name))?;
            let mut on_kit = Vec::new();
            let mut where_is = Vec::new();
            for slew in &plan.slews {
                for load in &plan.loads {
                    on_kit.push(plan.kit_slews.contains(slew) && plan.kit_loads.contains(load));
                    where_is.push(format!("{slew} ns, {load} pF"));
                }
            }
            let kit_values: Vec<Vec<[f64; 4]>> =
                values.iter().zip(&on_kit).filter(|(_, on)| **on).map(|(point, _)| point.clone()).collect();
            let kit_points = kit_values.len();
            if kit_points != plan.kit_slews.len() * plan.kit_loads.len() {
                return Err(format!("{cell}/{}: {kit_points} kit points found on the dense grid", plan.name));
            }
            let mut at_margins = Vec::new();
            for &margin in margins {
                let kept = kept_states(&kit_values, &bound, margin)?;
                let (worst, point, surface) = pruned_distance(&values, &kept, &bound)?;
                at_margins.push(PruneAtMargin {
                    margin,
                    kept: kept.iter().map(|&state| state_name(&plan.states[state])).collect(),
                    worst,
                    worst_at: if worst > 0.0 {
                        format!("{} at {}", super::SURFACES[surface], where_is[point])
                    } else {
                        "equal at every point".to_string()
                    },
                    transients_saved: transients_saved(plan.states.len(), kept.len(), values.len(), kit_points),
                });
            }
            arcs.push(PruneArc {
                cell: cell.clone(),
                arc: plan.title(),
                states: plan.states.len(),
                dense_points: values.len(),
                kit_points,
                margins: at_margins,
            });
        }
    }
    Ok(arcs)
}

/// The smallest margin at which every arc's pruned worst surface stays within `limit` of the
/// bound of the full one.
pub fn smallest_margin(arcs: &[PruneArc], limit: f64) -> Option<f64> {
    let count = arcs.first()?.margins.len();
    (0..count)
        .filter(|&index| arcs.iter().all(|arc| arc.margins[index].worst <= limit))
        .map(|index| arcs[0].margins[index].margin)
        .min_by(f64::total_cmp)
}

/// The study as Markdown: one table row an arc, states kept and worst distance at each margin.
pub fn prune_table(arcs: &[PruneArc], limit: f64) -> String {
    let Some(first) = arcs.first() else { return "No arcs were studied.\n".to_string() };
    let margins: Vec<f64> = first.margins.iter().map(|at| at.margin).collect();
    let mut text = String::from("| cell | arc | states | dense points |");
    for margin in &margins {
        text.push_str(&format!(" margin {margin}: kept, worst |"));
    }
    text.push_str("\n|---|---|---|---|");
    text.push_str(&"---|".repeat(margins.len()));
    text.push('\n');
    for arc in arcs {
        text.push_str(&format!(
            "| {} | {} | {} | {} |",
            arc.cell.trim_start_matches("sky130_fd_sc_hd__"),
            arc.arc,
            arc.states,
            arc.dense_points
        ));
        for at in &arc.margins {
            text.push_str(&format!(" {}, {:.3} |", at.kept.len(), at.worst));
        }
        text.push('\n');
    }
    text.push('\n');
    match smallest_margin(arcs, limit) {
        Some(margin) => {
            text.push_str(&format!("Smallest margin with every arc within {limit} of the bound: {margin}\n\n"));
            for arc in arcs {
                let at = arc.margins.iter().find(|at| at.margin == margin).expect("the margin was studied");
                text.push_str(&format!(
                    "- {} {}: keeps {} of {} ({}), worst {:.3} ({}), saves {} transients\n",
                    arc.cell.trim_start_matches("sky130_fd_sc_hd__"),
                    arc.arc,
                    at.kept.len(),
                    arc.states,
                    at.kept.join("; "),
                    at.worst,
                    at.worst_at,
                    at.transients_saved
                ));
            }
        }
        None => text.push_str(&format!("No margin keeps every arc within {limit} of the bound.\n")),
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::reduce::{Dense, Objective};
    use crate::verify::{reduce_and_verify, FreshPoint, GATE};

    const BOUND: Bound = Bound { pct: 5.0, floor: 0.002 };

    /// One point with the given value of each state on all four surfaces.
    fn point(values: &[f64]) -> Vec<[f64; 4]> {
        values.iter().map(|&value| [value; 4]).collect()
    }

    #[test]
    fn state_within_the_margin_at_one_point_only_is_kept() {
        // At 1.0 the bound is 0.05, so 0.98 is 0.4 of it away and 0.9745 is 0.51.
        let values = vec![point(&[1.0, 0.98, 0.9745]), point(&[1.0, 0.5, 0.9745]), point(&[1.0, 0.5, 0.9745])];
        assert_eq!(kept_states(&values, &BOUND, 0.5).unwrap(), [0, 1]);
        assert_eq!(kept_states(&values, &BOUND, 0.52).unwrap(), [0, 1, 2]);
        assert_eq!(kept_states(&values, &BOUND, 0.39).unwrap(), [0]);

        // the same with the worst state last and the near state's point last
        let reversed: Vec<Vec<[f64; 4]>> =
            values.iter().rev().map(|states| states.iter().rev().copied().collect()).collect();
        assert_eq!(kept_states(&reversed, &BOUND, 0.5).unwrap(), [1, 2]);
    }

    #[test]
    fn at_the_chosen_margin_only_a_worst_state_is_kept() {
        // worst at the second point only, on a tie at the third, and never
        let values = vec![
            point(&[1.0, 0.999_999, 0.9, 0.999_999]),
            point(&[1.0, 1.000_001, 0.9, 0.999_999]),
            point(&[1.0, 0.9, 1.0, 0.999_999]),
        ];
        assert_eq!(kept_states(&values, &BOUND, STATE_MARGIN).unwrap(), [0, 1, 2]);
        let without_tie: Vec<Vec<[f64; 4]>> = values[..2].to_vec();
        assert_eq!(kept_states(&without_tie, &BOUND, STATE_MARGIN).unwrap(), [0, 1]);
    }

    #[test]
    fn one_surface_within_the_margin_keeps_a_state() {
        let mut values = vec![point(&[1.0, 0.5])];
        assert_eq!(kept_states(&values, &BOUND, 0.5).unwrap(), [0]);
        values[0][1][3] = 1.2; // the second state is the worst fall_transition
        assert_eq!(kept_states(&values, &BOUND, 0.5).unwrap(), [0, 1]);
        assert_eq!(kept_states(&values, &BOUND, 0.0).unwrap(), [0, 1]);
    }

    #[test]
    fn small_values_are_measured_against_the_floor() {
        // 5 percent of 0.01 is below the 0.002 floor, so 0.0091 is 0.45 of the bound away
        // and 0.0089 is 0.55
        let values = vec![point(&[0.01, 0.0091, 0.0089])];
        assert_eq!(kept_states(&values, &BOUND, 0.5).unwrap(), [0, 1]);
    }

    #[test]
    fn garbled_figures_fail() {
        assert!(kept_states(&[], &BOUND, 0.5).is_err());
        assert!(kept_states(&[point(&[1.0, 0.9]), point(&[1.0])], &BOUND, 0.5).is_err());
        assert!(kept_states(&[point(&[1.0, f64::NAN])], &BOUND, 0.5).is_err());
        assert!(kept_states(&[point(&[1.0, 0.9])], &BOUND, -0.1).is_err());
        assert!(kept_states(&[point(&[1.0, 0.9])], &BOUND, f64::NAN).is_err());
        assert!(pruned_distance(&[point(&[1.0, 0.9])], &[2], &BOUND).is_err());
        assert!(pruned_distance(&[point(&[1.0, 0.9])], &[], &BOUND).is_err());
    }

    #[test]
    fn pruned_distance_by_hand() {
        // dropping the second state loses 1.1 against 1.0 at the second point: 0.1 / 0.055
        let values = vec![point(&[1.0, 0.9]), point(&[1.0, 1.1])];
        let (distance, at, _) = pruned_distance(&values, &[0], &BOUND).unwrap();
        assert!((distance - 0.1 / 0.055).abs() < 1e-12, "{distance}");
        assert_eq!(at, 1);
        let (distance, at, _) = pruned_distance(&values, &[1], &BOUND).unwrap();
        assert!((distance - 0.1 / 0.05).abs() < 1e-12, "{distance}");
        assert_eq!(at, 0);
        assert_eq!(pruned_distance(&values, &[0, 1], &BOUND).unwrap().0, 0.0);
    }

    #[test]
    fn saved_transients() {
        assert_eq!(transients_saved(9, 3, 625, 49), 6 * 576 * 2);
        assert_eq!(transients_saved(1, 1, 625, 49), 0);
    }

    // CHECK AT THE WRITTEN INDICES

    use crate::logic::states::SideState;
    use crate::measure::{Edge, EdgeFigures, Figures};

    fn negative(level: bool) -> SideState {
        SideState { levels: vec![("B".to_string(), level)], positive: false }
    }

    /// Three negative states on a 2 by 2 dense grid, of which one is written.
    fn three_states() -> ArcPlan {
        ArcPlan {
            name: "A-Y".to_string(),
            output: "Y".to_string(),
            related_pin: "A".to_string(),
            timing_sense: "negative_unate".to_string(),
            kit_slews: vec![0.01, 1.5],
            kit_loads: vec![0.0005, 0.1],
            slews: vec![0.01, 0.1, 1.5],
            loads: vec![0.0005, 0.01, 0.1],
            states: vec![negative(false), negative(true), negative(false)],
            estimate: Vec::new(),
            timing_index: 0,
            split: false,
            kind: crate::logic::states::ArcKind::Combinational,
            edges: vec![Edge::Rise, Edge::Fall],
            total_load: false,
        }
    }

    /// The two transients of a negative state whose four figures are all `value` ns.
    fn transients(value: f64) -> Vec<PointResult> {
        let figures = |input_edge, output_edge| {
            Ok(Figures::Arc(vec![EdgeFigures { input_edge, output_edge, delay: value * 1e-9, slew: value * 1e-9 }]))
        };
        vec![figures(Edge::Rise, Edge::Fall), figures(Edge::Fall, Edge::Rise)]
    }

    /// Kept state 0 at 1.0 ns everywhere; dropped states 1 and 2 at `written` on the written
    /// index (0.1 ns, 0.01 pF) and at `fresh` on the one fresh point.
    fn check_distance(written: f64, fresh: f64) -> Result<f64, String> {
        let plan = three_states();
        let kept = [0];
        let check = check_plan(&plan, &kept, Some((&[0.1], &[0.01])));
        assert_eq!(check.states.len(), 2);
        let dense = BTreeMap::from([((1, 1), transients(1.0))]);
        let dropped = BTreeMap::from([((0, 0), [transients(0.5), transients(written)].concat())]);
        let fresh = BTreeMap::from([(0, [transients(1.0), transients(fresh), transients(0.5)].concat())]);
        written_check(&plan, &kept, &dense, &check, &dropped, &fresh, 1e-9, &BOUND)
    }

    #[test]
    fn dropped_state_above_the_kept_worst_by_hand() {
        // at 1.0 ns the bound is 50 ps, so 1.002 ns is 0.04 of it and 1.003 ns is 0.06
        let below = check_distance(1.002, 0.9).unwrap();
        assert!((below - 0.002 / 0.0501).abs() < 1e-9 && below <= PRUNE_CHECK, "{below}");
        let past = check_distance(1.003, 0.9).unwrap();
        assert!((past - 0.003 / 0.05015).abs() < 1e-9 && past > PRUNE_CHECK, "{past}");
        let at_fresh = check_distance(0.9, 1.003).unwrap();
        assert!(at_fresh > PRUNE_CHECK, "{at_fresh}");
        assert_eq!(check_distance(0.9, 0.9).unwrap(), 0.0);
    }

    #[test]
    fn check_with_a_missing_point_fails() {
        let plan = three_states();
        let check = check_plan(&plan, &[0], Some((&[0.1], &[0.01])));
        let dense = BTreeMap::from([((1, 1), transients(1.0))]);
        let fresh = BTreeMap::new();
        assert!(written_check(&plan, &[0], &dense, &check, &BTreeMap::new(), &fresh, 1e-9, &BOUND).is_err());
        let short = BTreeMap::from([((0, 0), transients(0.5))]);
        assert!(written_check(&plan, &[0], &dense, &check, &short, &fresh, 1e-9, &BOUND).is_err());
        let off_grid = check_plan(&plan, &[0], Some((&[0.2], &[0.01])));
        let dropped = BTreeMap::from([((0, 0), [transients(0.5), transients(0.5)].concat())]);
        assert!(written_check(&plan, &[0], &dense, &off_grid, &dropped, &fresh, 1e-9, &BOUND).is_err());
    }

    #[test]
    fn nothing_to_check_without_a_dropped_state_or_a_table() {
        let plan = three_states();
        assert!(check_plan(&plan, &[0, 1, 2], Some((&[0.1], &[0.01]))).states.is_empty());
        assert!(check_plan(&plan, &[0], None).states.is_empty());
        let check = check_plan(&plan, &[1], Some((&[0.1], &[0.01])));
        assert_eq!(check.states, [negative(false), negative(false)]);
        assert_eq!((check.slews.as_slice(), check.loads.as_slice()), (&[0.1][..], &[0.01][..]));
    }

    // STUDY TABLE

    fn studied(arc: &str, at: &[(f64, f64)]) -> PruneArc {
        PruneArc {
            cell: "sky130_fd_sc_hd__a221oi_1".to_string(),
            arc: arc.to_string(),
            states: 3,
            dense_points: 625,
            kit_points: 49,
            margins: at
                .iter()
                .map(|&(margin, worst)| PruneAtMargin {
                    margin,
                    kept: vec!["B1=0".to_string()],
                    worst,
                    worst_at: String::new(),
                    transients_saved: 2304,
                })
                .collect(),
        }
    }

    #[test]
    fn smallest_margin_that_every_arc_meets_in_either_order() {
        // the first arc meets the limit from 0.1 and the second from 0.25, listed either way
        let first = studied("A1-Y", &[(0.5, 0.0), (0.1, 0.04), (0.25, 0.0), (0.0, 0.06)]);
        let second = studied("B1-Y", &[(0.5, 0.0), (0.1, 0.051), (0.25, 0.05), (0.0, 0.2)]);
        assert_eq!(smallest_margin(&[first.clone(), second.clone()], 0.05), Some(0.25));
        assert_eq!(smallest_margin(&[second.clone(), first.clone()], 0.05), Some(0.25));
        assert_eq!(smallest_margin(&[first.clone()], 0.05), Some(0.1));
        let never = studied("C1-Y", &[(0.0, 0.3), (1.0, 0.06)]);
        assert_eq!(smallest_margin(&[never.clone()], 0.05), None);
        assert!(prune_table(&[never], 0.05).contains("No margin keeps every arc"));
        assert!(prune_table(&[], 0.05).contains("No arcs"));
        let text = prune_table(&[first, second], 0.05);
        assert!(text.contains("Smallest margin with every arc within 0.05 of the bound: 0.25"), "{text}");
        assert!(text.contains("| a221oi_1 | B1-Y | 3 | 625 | 1, 0.000 | 1, 0.051 | 1, 0.050 | 1, 0.200 |"), "{text}");
    }

    // A STATE THAT OVERTAKES THE WORST BETWEEN KIT POINTS

    const SLEWS: [f64; 9] = [0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.7, 1.0, 1.5];
    const LOADS: [f64; 9] = [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2];
    const KIT_SLEWS: [f64; 3] = [0.01, 0.1, 1.5];
    const KIT_LOADS: [f64; 3] = [0.0005, 0.01, 0.2];

    /// The worst state everywhere on the kit grid: a plane, which a bilinear table holds exactly.
    fn steady(slew: f64, load: f64) -> f64 {
        0.02 + 0.5 * slew + 3.0 * load
    }

    /// 0.8 of the steady state at every kit slew, and up to 1.3 of it between 0.1 and 1.5 ns.
    fn overtaking(slew: f64, load: f64) -> f64 {
        let bump = if slew > 0.1 && slew < 1.5 {
            (std::f64::consts::PI * (slew / 0.1).ln() / 15f64.ln()).sin().powi(2)
        } else {
            0.0
        };
        steady(slew, load) * (0.8 + 0.5 * bump)
    }

    #[test]
    fn state_that_overtakes_between_kit_points_fails_the_held_out_gate() {
        let figures = |slew: f64, load: f64| vec![[steady(slew, load); 4], [overtaking(slew, load); 4]];
        let mut kit_values = Vec::new();
        for &slew in &KIT_SLEWS {
            for &load in &KIT_LOADS {
                kit_values.push(figures(slew, load));
            }
        }
        let kept = kept_states(&kit_values, &BOUND, STATE_MARGIN).unwrap();
        assert_eq!(kept, [0], "the overtaking state is 4 bounds below on the kit grid");

        // the dense grid carries the kept state only, the fresh points every state
        let surface: Vec<Vec<f64>> =
            SLEWS.iter().map(|&slew| LOADS.iter().map(|&load| steady(slew, load)).collect()).collect();
        let dense = Dense { slews: SLEWS.to_vec(), loads: LOADS.to_vec(), surfaces: vec![surface; 4] };
        let fresh: Vec<FreshPoint> = [(0.02, 0.001), (0.3, 0.003), (0.5, 0.03), (0.9, 0.15)]
            .iter()
            .map(|&(slew, load)| FreshPoint {
                slew,
                load,
                values: vec![steady(slew, load).max(overtaking(slew, load)); 4],
            })
            .collect();
        let (_, worst, _, reports) =
            reduce_and_verify(&dense, &BOUND, &fresh, &KIT_SLEWS, &KIT_LOADS, 6, Objective::Max).unwrap();
        assert!(worst > GATE, "the wrong prune passed the gate: {worst}");
        for report in &reports {
            assert!(report.fresh_worst > GATE, "{}: {}", report.grid, report.fresh_worst);
            let dense_worst = report.dense_worst.expect("a grid of at most 6 by 6 leaves dense points out");
            assert!(dense_worst < 1e-9, "{}: the kept plane is exact", report.grid);
        }
    }
}
