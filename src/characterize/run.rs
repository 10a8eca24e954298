use std::sync::Arc;

use serde::Serialize;

use super::bench::{arc_point, build_bench, Bench, PointPlan};
use super::plan::{plan_arcs, ArcPlan};
use super::{Settings, MEASUREMENT_VERSION, SETTLE_RETRIES, SPICE_LIMITS};
use crate::corner::{corner, Corner};
use crate::liberty::cell::cell_info;
use crate::liberty::header::{read_header, Header};
use crate::liberty::parse::parse_file;
use crate::logic::states::{worst_of, SideState};
use crate::measure::{Edge, Figures};
use crate::spice::cache::{Cache, KeyContext};
use crate::spice::{Circuit, Point, PointError, PointResult, Pool, Task};

// RUNNING

/// Runs every task, re-running unsettled points with a longer window a fixed number of times.
pub(super) fn run_points(
    pool: &mut Pool,
    cache: &Cache,
    context: &KeyContext,
    circuit: &Arc<Circuit>,
    render: &dyn Fn(usize, f64) -> Point,
    count: usize,
) -> Result<Vec<PointResult>, String> {
    let mut results: Vec<Option<PointResult>> = vec![None; count];
    let mut waiting: Vec<usize> = (0..count).collect();
    let mut scale = 1.0;
    for attempt in 0..=SETTLE_RETRIES {
        let tasks: Vec<Task> =
            waiting.iter().map(|&index| Task { circuit: circuit.clone(), point: render(index, scale) }).collect();
        let answers = pool.run(&tasks, Some((cache, context)))?;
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

// SURFACES

/// Worst side state of each surface at one grid point, in Liberty time units.
pub(super) fn point_values(results: &[&PointResult], states: &[SideState], time_unit: f64) -> Result<[f64; 4], String> {
    if results.len() != states.len() {
        return Err(format!("{} results for {} side states", results.len(), states.len()));
    }
    let mut columns: [Vec<f64>; 4] = Default::default();
    for (result, state) in results.iter().zip(states) {
        let figures = match result {
            Ok(Figures::Arc(figures)) => figures,
            Ok(other) => return Err(format!("unexpected figures {other:?}")),
            Err(error) => return Err(format!("{error:?}")),
        };
        let mut seen = [false; 2];
        for figure in figures {
            let expected = match (figure.input_edge, state.positive) {
                (edge, true) => edge,
                (Edge::Rise, false) => Edge::Fall,
                (Edge::Fall, false) => Edge::Rise,
            };
            if figure.output_edge != expected {
                return Err(format!(
                    "input {:?} gave output {:?}, but the side state {:?} calls for {:?}",
                    figure.input_edge, figure.output_edge, state.levels, expected
                ));
            }
            let (delay, slew) = match figure.output_edge {
                Edge::Rise => (0, 2),
                Edge::Fall => (1, 3),
            };
            seen[delay] = true;
            columns[delay].push(figure.delay / time_unit);
            columns[slew].push(figure.slew / time_unit);
        }
        if !seen[0] || !seen[1] {
            return Err("a side state did not give both output edges".to_string());
        }
    }
    let mut values = [0.0; 4];
    for (value, column) in values.iter_mut().zip(columns.iter()) {
        *value = worst_of(column)?;
    }
    Ok(values)
}

// PROBES

/// Figures of one arc at one point, for each side state, in Liberty units: (state, output
/// edge, delay, slew). `step_scale` shrinks the maximum time step.
#[derive(Clone, Debug, Serialize)]
pub struct ProbeFigure {
    pub state: String,
    pub output_edge: String,
    pub delay: f64,
    pub slew: f64,
}

/// The kit corner, header, bench and arc plans of one cell.
pub(super) fn load_cell(settings: &Settings, cell: &str) -> Result<(Corner, Header, Bench, Vec<ArcPlan>), String> {
    let corner = corner(&settings.corner)?;
    let kit = parse_file(&corner.liberty).map_err(|error| error.to_string())?;
    let header = read_header(&kit)?;
    let info = cell_info(&kit, cell)?;
    let bench = build_bench(settings, &corner, &header, &info)?;
    let plans = plan_arcs(&info, settings.dense)?;
    Ok((corner, header, bench, plans))
}

/// One probe request: an arc at one point, with a factor on the maximum time step.
#[derive(Clone, Debug)]
pub struct ProbeRequest {
    pub arc: String,
    pub slew: f64,
    pub load: f64,
    pub step_scale: f64,
}

pub fn probe(settings: &Settings, cell: &str, requests: &[ProbeRequest]) -> Result<Vec<Vec<ProbeFigure>>, String> {
    let (corner, header, bench, plans) = load_cell(settings, cell)?;
    let init: Vec<String> = Vec::new();
    let mut pool = Pool::new(&settings.exe, settings.jobs, &settings.build.join("run"), SPICE_LIMITS.clone(), &init)?;

    let mut renders = Vec::new();
    for (request_index, request) in requests.iter().enumerate() {
        let arc = plans.iter().position(|plan| plan.name == request.arc).ok_or_else(|| {
            let names: Vec<&str> = plans.iter().map(|plan| plan.name.as_str()).collect();
            format!("{cell}: no arc {}; arcs are {}", request.arc, names.join(", "))
        })?;
        for state in 0..plans[arc].states.len() {
            renders.push((request_index, arc, state));
        }
    }
    let render = |index: usize, scale: f64| {
        let (request_index, arc, state) = renders[index];
        let request = &requests[request_index];
        let point = PointPlan { slew: request.slew, load: request.load, scale, step_scale: request.step_scale };
        arc_point(&bench, &plans[arc], &plans[arc].states[state], &point)
    };
    let cache = Cache::open(&settings.build.join("cache").join("ngspice.sqlite")).ok();
    let context = KeyContext::new(
        &corner.models,
        &corner.section,
        init.clone(),
        pool.version().to_string(),
        SPICE_LIMITS.clone(),
        MEASUREMENT_VERSION,
    )?;
    let results = match &cache {
        Some(cache) => run_points(&mut pool, cache, &context, &bench.circuit, &render, renders.len())?,
        None => run_points_uncached(&mut pool, &bench.circuit, &render, renders.len())?,
    };

    let mut figures = vec![Vec::new(); requests.len()];
    for (&(request_index, arc, state), result) in renders.iter().zip(results) {
        let levels = plans[arc].states[state]
            .levels
            .iter()
            .map(|(pin, level)| format!("{pin}={}", u8::from(*level)))
            .collect::<Vec<_>>()
            .join(" ");
        match result {
            Ok(Figures::Arc(edges)) => {
                for edge in edges {
                    figures[request_index].push(ProbeFigure {
                        state: levels.clone(),
                        output_edge: format!("{:?}", edge.output_edge).to_lowercase(),
                        delay: edge.delay / header.time_unit,
                        slew: edge.slew / header.time_unit,
                    });
                }
            }
            other => return Err(format!("{cell}/{} state {levels}: {other:?}", plans[arc].name)),
        }
    }
    Ok(figures)
}

pub(super) fn run_points_uncached(
    pool: &mut Pool,
    circuit: &Arc<Circuit>,
    render: &dyn Fn(usize, f64) -> Point,
    count: usize,
) -> Result<Vec<PointResult>, String> {
    let mut results = Vec::new();
    for index in 0..count {
        let mut scale = 1.0;
        let mut answer = pool.run(&[Task { circuit: circuit.clone(), point: render(index, scale) }], None)?.remove(0);
        for _ in 0..SETTLE_RETRIES {
            if !matches!(answer, Err(PointError::Unsettled(_))) {
                break;
            }
            scale *= 2.0;
            answer = pool.run(&[Task { circuit: circuit.clone(), point: render(index, scale) }], None)?.remove(0);
        }
        results.push(answer);
    }
    Ok(results)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::EdgeFigures;

    fn negative() -> SideState {
        SideState { levels: vec![("B".to_string(), false)], positive: false }
    }

    fn result(fall_delay: f64, rise_delay: f64) -> PointResult {
        Ok(Figures::Arc(vec![
            EdgeFigures { input_edge: Edge::Rise, output_edge: Edge::Fall, delay: fall_delay, slew: 2.0 * fall_delay },
            EdgeFigures { input_edge: Edge::Fall, output_edge: Edge::Rise, delay: rise_delay, slew: 2.0 * rise_delay },
        ]))
    }

    #[test]
    fn worst_side_state_in_both_orders() {
        let states = [negative(), negative()];
        let first = result(3e-11, 1e-11);
        let second = result(2e-11, 4e-11);
        for pair in [[&first, &second], [&second, &first]] {
            let values = point_values(&pair, &states, 1e-9).unwrap();
            assert!((values[0] - 0.04).abs() < 1e-12, "cell_rise {}", values[0]);
            assert!((values[1] - 0.03).abs() < 1e-12, "cell_fall {}", values[1]);
            assert!((values[2] - 0.08).abs() < 1e-12);
            assert!((values[3] - 0.06).abs() < 1e-12);
        }
    }

    #[test]
    fn swapped_edge_or_missing_result_fails() {
        let positive = SideState { levels: vec![], positive: true };
        assert!(point_values(&[&result(1e-11, 1e-11)], &[positive], 1e-9).is_err());
        let failed: PointResult = Err(PointError::Measure("no crossing".to_string()));
        assert!(point_values(&[&failed], &[negative()], 1e-9).is_err());
        assert!(point_values(&[&result(1e-11, 1e-11)], &[negative(), negative()], 1e-9).is_err());
        let one_edge: PointResult = Ok(Figures::Arc(vec![EdgeFigures {
            input_edge: Edge::Rise,
            output_edge: Edge::Fall,
            delay: 1e-11,
            slew: 1e-11,
        }]));
        assert!(point_values(&[&one_edge], &[negative()], 1e-9).is_err());
    }
}
