use std::sync::Arc;

use serde::Serialize;

use super::bench::{arc_point, build_bench, Bench, PointPlan, StepRule, STEP_RULE};
use super::plan::{find_plan, plan_arcs, ArcPlan};
use super::{Settings, SETTLE_RETRIES, SPICE_LIMITS};
use crate::corner::{corner, Corner};
use crate::liberty::cell::cell_info;
use crate::liberty::header::{read_header, Header};
use crate::liberty::parse::parse_file;
use crate::logic::states::{worst_of, SideState};
use crate::measure::{Edge, Figures};
use crate::progress::start_clock;
use crate::spice::cache::{Cache, KeyContext};
use crate::spice::pool::Cost;
use crate::spice::{Circuit, Point, PointError, PointResult, Pool, Task};

/// The input edges of the related pin, one transient each, in the order that every list of
/// results keeps.
pub(super) const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

// RUNNING

/// Runs every point and re-runs the unsettled ones, each time with twice the window, at most
/// SETTLE_RETRIES times. `run` simulates the listed points at a window scale.
pub(crate) fn settle(
    count: usize,
    run: &mut dyn FnMut(&[usize], f64) -> Result<Vec<PointResult>, String>,
) -> Result<Vec<PointResult>, String> {
    let mut results: Vec<Option<PointResult>> = vec![None; count];
    let mut waiting: Vec<usize> = (0..count).collect();
    let mut scale = 1.0;
    for attempt in 0..=SETTLE_RETRIES {
        let answers = run(&waiting, scale)?;
        if answers.len() != waiting.len() {
            return Err(format!("{} answers for {} points", answers.len(), waiting.len()));
        }
        let mut next = Vec::new();
        for (&index, answer) in waiting.iter().zip(answers) {
            let unsettled = matches!(answer, Err(PointError::Unsettled(_)));
            if unsettled && attempt < SETTLE_RETRIES {
                next.push(index);
            }
            results[index] = Some(answer);
        }
        if next.is_empty() {
            break;
        }
        waiting = next;
        scale *= 2.0;
    }
    results
        .into_iter()
        .enumerate()
        .map(|(index, result)| result.ok_or_else(|| format!("point {index} was never run")))
        .collect()
}

/// Runs every point through the pool, with the cache when one is given.
pub(super) fn run_points(
    pool: &mut Pool,
    cache: Option<(&Cache, &KeyContext)>,
    circuit: &Arc<Circuit>,
    render: &dyn Fn(usize, f64) -> Point,
    count: usize,
) -> Result<Vec<PointResult>, String> {
    settle(count, &mut |indices: &[usize], scale: f64| {
        // Equal points, such as a disable group's at every load of one slew, run once.
        let mut unique: Vec<Task> = Vec::new();
        let mut seen: std::collections::HashMap<String, usize> = std::collections::HashMap::new();
        let mut slots = Vec::with_capacity(indices.len());
        for &index in indices {
            let point = render(index, scale);
            let text = serde_json::to_string(&point).map_err(|error| error.to_string())?;
            let slot = *seen.entry(text).or_insert_with(|| {
                unique.push(Task { circuit: circuit.clone(), point });
                unique.len() - 1
            });
            slots.push(slot);
        }
        let answers = pool.run(&unique, cache)?;
        if answers.len() != unique.len() {
            return Err(format!("{} answers for {} points", answers.len(), unique.len()));
        }
        Ok(slots.into_iter().map(|slot| answers[slot].clone()).collect())
    })
}

// SURFACES

/// The output edge that an input edge gives in a side state.
pub(super) fn output_edge(input: Edge, state: &SideState) -> Edge {
    match (input, state.positive) {
        (edge, true) => edge,
        (Edge::Rise, false) => Edge::Fall,
        (Edge::Fall, false) => Edge::Rise,
    }
}

/// Worst side state of each surface at one grid point, in Liberty time units. `results` holds
/// one transient for each side state and edge of the related pin, the edges in the order of
/// `edges`. Each state fills the tables of the output edges that it makes, and every table
/// must be filled by one state at least.
pub(super) fn point_values(
    results: &[&PointResult],
    states: &[SideState],
    edges: &[Edge],
    time_unit: f64,
) -> Result<[f64; 4], String> {
    if edges.is_empty() || results.len() != edges.len() * states.len() {
        return Err(format!(
            "{} results for {} side states of {} edges each",
            results.len(),
            states.len(),
            edges.len()
        ));
    }
    let mut columns: [Vec<f64>; 4] = Default::default();
    for (group, state) in results.chunks(edges.len()).zip(states) {
        for (result, &input_edge) in group.iter().zip(edges) {
            let figure = one_figure(result, input_edge, state)?;
            let (delay, slew) = match figure.output_edge {
                Edge::Rise => (0, 2),
                Edge::Fall => (1, 3),
            };
            columns[delay].push(figure.delay / time_unit);
            columns[slew].push(figure.slew / time_unit);
        }
    }
    let mut values = [0.0; 4];
    for (surface, value) in values.iter_mut().enumerate() {
        if columns[surface].is_empty() {
            return Err(format!("no side state gave the {} table", super::SURFACES[surface]));
        }
        *value = worst_of(&columns[surface])?;
    }
    Ok(values)
}

/// The one figure of a one-edge transient, with its input and output edges checked.
fn one_figure<'a>(
    result: &'a PointResult,
    input_edge: Edge,
    state: &SideState,
) -> Result<&'a crate::measure::EdgeFigures, String> {
    let figures = match result {
        Ok(Figures::Arc(figures)) => figures,
        Ok(other) => return Err(format!("unexpected figures {other:?}")),
        Err(error) => return Err(format!("{error:?}")),
    };
    let [figure] = figures.as_slice() else {
        return Err(format!("{} figures from a one-edge transient", figures.len()));
    };
    if figure.input_edge != input_edge {
        return Err(format!("the {input_edge:?} transient gave figures for a {:?} input", figure.input_edge));
    }
    let expected = output_edge(input_edge, state);
    if figure.output_edge != expected {
        return Err(format!(
            "input {:?} gave output {:?}, but the side state {:?} calls for {:?}",
            figure.input_edge, figure.output_edge, state.levels, expected
        ));
    }
    Ok(figure)
}

/// The four figures of each side state at one grid point (cell_rise, cell_fall,
/// rise_transition, fall_transition), in Liberty time units.
pub(super) fn state_values(
    results: &[&PointResult],
    states: &[SideState],
    time_unit: f64,
) -> Result<Vec<[f64; 4]>, String> {
    if results.len() != EDGES.len() * states.len() {
        return Err(format!("{} results for {} side states of two edges each", results.len(), states.len()));
    }
    let mut by_state = Vec::new();
    for (pair, state) in results.chunks(EDGES.len()).zip(states) {
        let mut values = [0.0; 4];
        let mut seen = [false; 2];
        for (result, input_edge) in pair.iter().zip(EDGES) {
            let figure = one_figure(result, input_edge, state)?;
            let (delay, slew) = match figure.output_edge {
                Edge::Rise => (0, 2),
                Edge::Fall => (1, 3),
            };
            seen[delay] = true;
            values[delay] = figure.delay / time_unit;
            values[slew] = figure.slew / time_unit;
        }
        if !seen[0] || !seen[1] {
            return Err("a side state did not give both output edges".to_string());
        }
        by_state.push(values);
    }
    Ok(by_state)
}

// PROBES

/// Figures of one transient of an arc at one point in Liberty units, with the transient's
/// accepted time points and the worker CPU seconds of its runs.
#[derive(Clone, Debug, Serialize)]
pub struct ProbeFigure {
    pub state: String,
    pub input_edge: String,
    pub output_edge: String,
    pub delay: f64,
    pub slew: f64,
    pub points: usize,
    pub cpu_seconds: f64,
}

/// The kit corner, header, bench and arc plans of one cell.
pub(crate) fn load_cell(settings: &Settings, cell: &str) -> Result<(Corner, Header, Bench, Vec<ArcPlan>), String> {
    let corner = corner(&settings.corner)?;
    let kit = parse_file(&corner.liberty).map_err(|error| error.to_string())?;
    let header = read_header(&kit)?;
    let info = cell_info(&kit, cell)?;
    let bench = build_bench(settings, &corner, &header, &info)?;
    let plans = plan_arcs(&info, settings.dense)?;
    Ok((corner, header, bench, plans))
}

/// One probe request: an arc at one point, with the rule of its largest time step.
#[derive(Clone, Debug)]
pub struct ProbeRequest {
    pub arc: String,
    pub slew: f64,
    pub load: f64,
    pub rule: StepRule,
}

impl ProbeRequest {
    /// A request at the characteriser's own step rule.
    pub fn at(arc: &str, slew: f64, load: f64) -> ProbeRequest {
        ProbeRequest { arc: arc.to_string(), slew, load, rule: STEP_RULE }
    }
}

pub(super) fn state_name(state: &SideState) -> String {
    state.levels.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

/// A cell as probes use it: its header, testbench and arc plans.
pub(crate) struct ProbeCell {
    pub(crate) cell: String,
    pub(crate) header: Header,
    pub(crate) bench: Bench,
    pub(crate) plans: Vec<ArcPlan>,
}

impl ProbeCell {
    pub(crate) fn load(settings: &Settings, cell: &str) -> Result<ProbeCell, String> {
        let (_, header, bench, plans) = load_cell(settings, cell)?;
        Ok(ProbeCell { cell: cell.to_string(), header, bench, plans })
    }
}

/// Simulates each request in every side state and both edges, never from the cache, so a
/// probe always shows what ngspice gives now.
pub fn probe(settings: &Settings, cell: &str, requests: &[ProbeRequest]) -> Result<Vec<Vec<ProbeFigure>>, String> {
    start_clock();
    let mut probe_cell = ProbeCell::load(settings, cell)?;
    let mut pool = Pool::new(&settings.exe, settings.jobs, &settings.build.join("run"), SPICE_LIMITS.clone(), &[])?;
    pool.begin_progress(&format!("probe {cell}"));

    // A three-state output's own capacitance sets the external load of every point, so it
    // is measured first, through the cache.
    if probe_cell.plans.iter().any(|plan| plan.total_load) {
        let corner = corner(&settings.corner)?;
        let kit = parse_file(&corner.liberty).map_err(|error| error.to_string())?;
        let info = cell_info(&kit, cell)?;
        let (cache, context) = super::open_cache(settings, &corner, &pool)?;
        let setup = super::CellSetup {
            settings,
            corner: &corner,
            kit: &kit,
            header: &probe_cell.header,
            info: &info,
            bench: &probe_cell.bench,
        };
        let outputs = super::measure_outputs(&setup, &probe_cell.plans, &mut pool, &cache, &context)?;
        probe_cell.bench.own_capacitance =
            outputs.iter().map(|pin| (pin.pin.clone(), [pin.rise_capacitance, pin.fall_capacitance])).collect();
    }
    let figures = probe_in(&mut pool, &[(&probe_cell, requests)])?.remove(0);
    pool.end_progress();
    Ok(figures)
}

/// Probes of several cells, or of one cell under several testbenches, in one pool run.
/// Figures come back per set and request, a side state's two edges in EDGES order.
pub(crate) fn probe_in(
    pool: &mut Pool,
    sets: &[(&ProbeCell, &[ProbeRequest])],
) -> Result<Vec<Vec<Vec<ProbeFigure>>>, String> {
    let mut renders = Vec::new();
    for (set, (probe_cell, requests)) in sets.iter().enumerate() {
        let plans = &probe_cell.plans;
        for (request_index, request) in requests.iter().enumerate() {
            let arc = find_plan(plans, &request.arc).map_err(|error| format!("{}: {error}", probe_cell.cell))?;
            for state in 0..plans[arc].states.len() {
                for &edge in &plans[arc].edges {
                    renders.push((set, request_index, arc, state, edge));
                }
            }
            probe_cell
                .bench
                .check_loads(&plans[arc], &[request.load])
                .map_err(|error| format!("{}: {error}", probe_cell.cell))?;
        }
    }
    let render = |index: usize, scale: f64| {
        let (set, request_index, arc, state, edge) = renders[index];
        let (probe_cell, requests) = sets[set];
        let request = &requests[request_index];
        let plan = &probe_cell.plans[arc];
        let point = PointPlan { edge, slew: request.slew, load: request.load, scale, rule: request.rule };
        Task {
            circuit: probe_cell.bench.circuit.clone(),
            point: arc_point(&probe_cell.bench, plan, &plan.states[state], &point),
        }
    };
    let mut costs = vec![Cost { points: 0, cpu_seconds: 0.0 }; renders.len()];
    let results = settle(renders.len(), &mut |indices: &[usize], scale: f64| {
        let tasks: Vec<Task> = indices.iter().map(|&index| render(index, scale)).collect();
        let answers = pool.run(&tasks, None)?;
        for (&index, cost) in indices.iter().zip(pool.costs()) {
            let cost = cost.ok_or_else(|| format!("probe {index} has no simulation cost"))?;
            costs[index] = Cost { points: cost.points, cpu_seconds: costs[index].cpu_seconds + cost.cpu_seconds };
        }
        Ok(answers)
    })?;

    let mut figures: Vec<Vec<Vec<ProbeFigure>>> =
        sets.iter().map(|(_, requests)| vec![Vec::new(); requests.len()]).collect();
    for ((&(set, request_index, arc, state, _), result), cost) in renders.iter().zip(results).zip(costs) {
        let probe_cell = sets[set].0;
        let plan = &probe_cell.plans[arc];
        let levels = state_name(&plan.states[state]);
        let time_unit = probe_cell.header.time_unit;
        match result {
            Ok(Figures::Arc(edges)) => {
                for edge in edges {
                    figures[set][request_index].push(ProbeFigure {
                        state: levels.clone(),
                        input_edge: format!("{:?}", edge.input_edge).to_lowercase(),
                        output_edge: format!("{:?}", edge.output_edge).to_lowercase(),
                        delay: edge.delay / time_unit,
                        slew: edge.slew / time_unit,
                        points: cost.points,
                        cpu_seconds: cost.cpu_seconds,
                    });
                }
            }
            other => return Err(format!("{}/{} state {levels}: {other:?}", probe_cell.cell, plan.name)),
        }
    }
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::EdgeFigures;

    fn negative() -> SideState {
        SideState { levels: vec![("B".to_string(), false)], positive: false }
    }

    fn edge(input_edge: Edge, output_edge: Edge, delay: f64) -> PointResult {
        Ok(Figures::Arc(vec![EdgeFigures { input_edge, output_edge, delay, slew: 2.0 * delay }]))
    }

    /// The rising and falling transients of one negative side state.
    fn pair(fall_delay: f64, rise_delay: f64) -> [PointResult; 2] {
        [edge(Edge::Rise, Edge::Fall, fall_delay), edge(Edge::Fall, Edge::Rise, rise_delay)]
    }

    #[test]
    fn worst_side_state_in_both_orders() {
        let states = [negative(), negative()];
        let first = pair(3e-11, 1e-11);
        let second = pair(2e-11, 4e-11);
        for (a, b) in [(&first, &second), (&second, &first)] {
            let results = [&a[0], &a[1], &b[0], &b[1]];
            let values = point_values(&results, &states, &EDGES, 1e-9).unwrap();
            assert!((values[0] - 0.04).abs() < 1e-12, "cell_rise {}", values[0]);
            assert!((values[1] - 0.03).abs() < 1e-12, "cell_fall {}", values[1]);
            assert!((values[2] - 0.08).abs() < 1e-12);
            assert!((values[3] - 0.06).abs() < 1e-12);
        }
    }

    #[test]
    fn swapped_edge_or_missing_result_fails() {
        let positive = SideState { levels: vec![], positive: true };
        let good = pair(1e-11, 1e-11);
        assert!(point_values(&[&good[0], &good[1]], &[negative()], &EDGES, 1e-9).is_ok());
        assert!(point_values(&[&good[0], &good[1]], &[positive], &EDGES, 1e-9).is_err());
        assert!(point_values(&[&good[1], &good[0]], &[negative()], &EDGES, 1e-9).is_err());
        let failed: PointResult = Err(PointError::Measure("no crossing".to_string()));
        assert!(point_values(&[&good[0], &failed], &[negative()], &EDGES, 1e-9).is_err());
        assert!(point_values(&[&good[0], &good[1]], &[negative(), negative()], &EDGES, 1e-9).is_err());
        assert!(point_values(&[&good[0]], &[negative()], &EDGES, 1e-9).is_err());
        let both = Ok(Figures::Arc(vec![
            EdgeFigures { input_edge: Edge::Rise, output_edge: Edge::Fall, delay: 1e-11, slew: 1e-11 },
            EdgeFigures { input_edge: Edge::Fall, output_edge: Edge::Rise, delay: 1e-11, slew: 1e-11 },
        ]));
        assert!(point_values(&[&both, &good[1]], &[negative()], &EDGES, 1e-9).is_err());
    }

    /// A runner whose point settles at the given attempt (0 is the first run).
    fn settles_at(attempt: usize) -> impl FnMut(&[usize], f64) -> Result<Vec<PointResult>, String> {
        let mut runs = 0;
        move |indices: &[usize], scale: f64| {
            assert_eq!(scale, 2f64.powi(runs as i32), "window scale of run {runs}");
            runs += 1;
            Ok(indices
                .iter()
                .map(|_| {
                    if runs > attempt {
                        edge(Edge::Rise, Edge::Fall, scale)
                    } else {
                        Err(PointError::Unsettled(format!("run {runs}")))
                    }
                })
                .collect())
        }
    }

    #[test]
    fn settle_retries_up_to_the_limit() {
        let last = settle(2, &mut settles_at(SETTLE_RETRIES)).unwrap();
        let scale = 2f64.powi(SETTLE_RETRIES as i32);
        assert!(last.iter().all(|result| *result == edge(Edge::Rise, Edge::Fall, scale)), "{last:?}");
        let past = settle(2, &mut settles_at(SETTLE_RETRIES + 1)).unwrap();
        assert!(past.iter().all(|result| matches!(result, Err(PointError::Unsettled(_)))), "{past:?}");
    }

    #[test]
    fn settle_refuses_a_short_answer() {
        assert!(settle(2, &mut |_: &[usize], _: f64| Ok(vec![edge(Edge::Rise, Edge::Fall, 1.0)])).is_err());
    }
}
