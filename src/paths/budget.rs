use std::collections::BTreeMap;

use super::route::{downstream, output_edge, state_name, Stage};
use super::sta::ReportPoint;
use super::transistor::{
    build_stage_deck, path_point, run_settled, stage_hand_deck, stage_point, Expected, PathDeck, StageInput, StagePath,
    BENCHES, START,
};
use super::{edge_word, port_levels, EdgeOutcome, EdgeWork, Options, PathWork};
use crate::characterize::plan::{find_plan, ArcPlan};
use crate::characterize::{
    arc_point, load_cell, write_netlists, Bench, PointPlan, Settings, StepEdge, StepRule, SPICE_LIMITS,
};
use crate::corner::corner;
use crate::liberty::cell::CellInfo;
use crate::liberty::header::{ramp_full_swing_factor_for, Header};
use crate::liberty::write::write_file_atomic;
use crate::measure::{crossing, Edge, Figures, Measurement, Thresholds, Waveform};
use crate::spice::cache::{Cache, KeyContext};
use crate::spice::{Point, PointResult, Pool, Task};

const HYSTERESIS_FRACTION: f64 = 0.01; // of vdd, as in the arc measurement
const COPY_TOLERANCE: f64 = 20e-6; // volts between the copy and the path waveform
const STOP_MARGIN: f64 = 20e-12; // past the path transient's stop, seconds
const TRACE_AGREEMENT: f64 = 0.05e-12; // path delay of the trace against the path run, seconds

// PATH NETS

/// One path net in the path transient, seconds: its crossings of the input and output
/// thresholds and its slew as the library defines it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NetTiming {
    pub input_time: f64,
    pub output_time: f64,
    pub slew: f64,
}

pub fn net_timing(
    waveform: &Waveform,
    edge: Edge,
    vdd: f64,
    thresholds: &Thresholds,
    window: (f64, f64),
) -> Result<NetTiming, String> {
    let (input, output, lower, upper) = match edge {
        Edge::Rise => {
            (thresholds.input_rise, thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise)
        }
        Edge::Fall => {
            (thresholds.input_fall, thresholds.output_fall, thresholds.slew_lower_fall, thresholds.slew_upper_fall)
        }
    };
    let at = |fraction: f64| {
        crossing(waveform, fraction * vdd, edge, window.0, window.1, HYSTERESIS_FRACTION * vdd)
            .map_err(|error| format!("{error:?}"))
    };
    let (lower_time, upper_time) = (at(lower)?, at(upper)?);
    let span = match edge {
        Edge::Rise => upper_time - lower_time,
        Edge::Fall => lower_time - upper_time,
    };
    if !(span > 0.0) {
        return Err("slew thresholds crossed out of order".to_string());
    }
    Ok(NetTiming { input_time: at(input)?, output_time: at(output)?, slew: span / thresholds.slew_derate })
}

/// Waveforms and timings of the path nets, the path input first, from a trace of them.
pub fn net_timings(
    result: &PointResult,
    names: &[String],
    edges: &[Edge],
    vdd: f64,
    thresholds: &Thresholds,
) -> Result<(Vec<Waveform>, Vec<NetTiming>), String> {
    let (time, values) = match result {
        Ok(Figures::Trace { time, values }) => (time, values),
        Ok(other) => return Err(format!("unexpected figures {other:?}")),
        Err(error) => return Err(format!("ngspice run failed: {error:?}")),
    };
    if values.len() != names.len() || edges.len() != names.len() {
        return Err(format!("{} waveforms and {} edges for {} nets", values.len(), edges.len(), names.len()));
    }
    let stop = *time.last().ok_or("the trace holds no time point")?;
    let mut waveforms = Vec::new();
    let mut timings = Vec::new();
    for ((name, edge), values) in names.iter().zip(edges).zip(values) {
        let waveform = Waveform { time: time.clone(), values: values.clone() };
        waveform.check(name).map_err(|error| format!("{error:?}"))?;
        let timing = net_timing(&waveform, *edge, vdd, thresholds, (START, stop))
            .map_err(|error| format!("net {name} {}: {error}", edge_word(*edge)))?;
        waveforms.push(waveform);
        timings.push(timing);
    }
    Ok((waveforms, timings))
}

// COPY

/// Corners of a piecewise-linear copy that follows the waveform within `tolerance` volts and
/// ends where the waveform has settled to that tolerance.
pub fn pwl_corners(waveform: &Waveform, tolerance: f64) -> Vec<(f64, f64)> {
    let points: Vec<(f64, f64)> = waveform.time.iter().copied().zip(waveform.values.iter().copied()).collect();
    let Some(&(_, last)) = points.last() else { return Vec::new() };
    let moving = points.iter().rposition(|(_, value)| (value - last).abs() > tolerance).unwrap_or(0);
    let end = (moving + 1).min(points.len() - 1);

    let mut corners = vec![points[0]];
    let mut anchor = 0;
    let mut candidate = 1;
    while candidate < end {
        let (t0, v0) = points[anchor];
        let (t1, v1) = points[candidate + 1];
        let fits = points[anchor + 1..=candidate]
            .iter()
            .all(|(time, value)| (v0 + (v1 - v0) * (time - t0) / (t1 - t0) - value).abs() <= tolerance);
        if !fits {
            corners.push(points[candidate]);
            anchor = candidate;
        }
        candidate += 1;
    }
    if end > 0 {
        corners.push(points[end]);
    }
    corners
}

// STAGE TERMS

/// One figure of a stage, its delay or its output slew, in every run, seconds. Each run is
/// one step nearer to STA's view than the one before.
#[derive(Clone, Debug, PartialEq)]
pub struct StageFigures {
    pub path: f64,                // path transient
    pub copy: f64,                // copy of the path waveform, the stage as placed in the path
    pub capacitor: f64,           // copy, written capacitance
    pub ramp: f64,                // ramp at ngspice's slew, stage deck
    pub bench: f64,               // ramp at ngspice's slew, arc testbench
    pub carried: f64,             // ramp at STA's slew less the slew owed to another side state
    pub states: Vec<(bool, f64)>, // ramp at STA's slew in each state, true for the path's own
    pub sta: f64,
}

/// The budget's arc-testbench runs keep a step of one eighth of the faster edge, near the path
/// transient's own, so that the residual holds the copy's fidelity. At the characteriser's
/// rule the residual of a221oi_1's output slew on the budget test path grew to 0.142 ps.
const BENCH_RULE: StepRule = StepRule { edge: StepEdge::Faster, divisor: 8.0 };

/// Terms of a stage error in seconds, which add up to STA less ngspice.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Terms {
    pub load: f64,
    pub waveform: f64,
    pub slew: f64,
    pub state: f64,
    pub table: f64,
    pub residual: f64,
}

pub const COLUMNS: [&str; 6] = ["load", "waveform", "slew", "state", "table", "residual"];

impl Terms {
    pub fn values(&self) -> [f64; 6] {
        [self.load, self.waveform, self.slew, self.state, self.table, self.residual]
    }

    pub fn sum(&self) -> f64 {
        self.values().iter().sum()
    }

    fn plus(&self, other: &Terms) -> Terms {
        Terms {
            load: self.load + other.load,
            waveform: self.waveform + other.waveform,
            slew: self.slew + other.slew,
            state: self.state + other.state,
            table: self.table + other.table,
            residual: self.residual + other.residual,
        }
    }

    fn times(&self, factor: f64) -> Terms {
        let [load, waveform, slew, state, table, residual] = self.values().map(|value| value * factor);
        Terms { load, waveform, slew, state, table, residual }
    }

    /// The terms as `load +1.000, waveform ...`.
    fn text(&self) -> String {
        COLUMNS
            .iter()
            .zip(self.values())
            .map(|(name, value)| format!("{name} {value:+.3}"))
            .collect::<Vec<_>>()
            .join(", ")
    }
}

fn own_state(states: &[(bool, f64)]) -> Result<f64, String> {
    match states.iter().filter(|(own, _)| *own).collect::<Vec<_>>().as_slice() {
        [(_, value)] => Ok(*value),
        found => Err(format!("{} of {} side states are marked as the path's own", found.len(), states.len())),
    }
}

/// How far the worst side state lies above the path's own, which is what a worst-of-states
/// table adds.
pub fn state_excess(states: &[(bool, f64)]) -> Result<f64, String> {
    let own = own_state(states)?;
    Ok(states.iter().map(|(_, value)| *value).fold(own, f64::max) - own)
}

pub fn terms(figures: &StageFigures) -> Result<Terms, String> {
    let runs = [figures.path, figures.copy, figures.capacitor, figures.ramp, figures.bench, figures.carried];
    let states = figures.states.iter().map(|(_, value)| *value);
    if let Some(bad) = runs.into_iter().chain([figures.sta]).chain(states).find(|value| !value.is_finite()) {
        return Err(format!("stage figure {bad} is not a number"));
    }
    let own = own_state(&figures.states)?;
    let worst = own + state_excess(&figures.states)?;
    Ok(Terms {
        load: figures.capacitor - figures.copy,
        waveform: figures.ramp - figures.capacitor,
        slew: figures.carried - figures.bench,
        state: (own - figures.carried) + (worst - own),
        table: figures.sta - worst,
        residual: (figures.copy - figures.path) + (figures.bench - figures.ramp),
    })
}

// BUDGETS

#[derive(Clone, Debug, PartialEq)]
pub struct StageBudget {
    pub instance: String,
    pub arc: String,
    pub sta: f64, // stage delay, seconds
    pub spice: f64,
    pub terms: Terms,
    pub sta_slew: f64, // input slew, seconds
    pub spice_slew: f64,
    pub sta_output_slew: f64,
    pub spice_output_slew: f64,
    pub slew_terms: Terms, // of the output slew
    pub slew_excess: f64,  // output slew of the worst side state above the path's own
    pub sta_load: f64,     // farads
    pub written_load: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PathBudget {
    pub spice: f64, // path delay of the trace, seconds
    pub stages: Vec<StageBudget>,
}

impl PathBudget {
    pub fn terms(&self) -> Terms {
        self.stages.iter().fold(Terms::default(), |sum, stage| sum.plus(&stage.terms))
    }

    /// Every term of the path in percent of its ngspice delay.
    pub fn shares(&self) -> Terms {
        self.terms().times(100.0 / self.spice)
    }

    pub fn lines(&self) -> Vec<String> {
        let mut lines = Vec::new();
        for stage in &self.stages {
            for (figure, sta, spice, terms) in [
                ("delay", stage.sta, stage.spice, &stage.terms),
                ("output slew", stage.sta_output_slew, stage.spice_output_slew, &stage.slew_terms),
            ] {
                lines.push(format!(
                    "  budget {} {} {figure}: sta {:.3} ps, ngspice {:.3} ps, error {:+.3} ps, in ps {}",
                    stage.instance,
                    stage.arc,
                    sta * 1e12,
                    spice * 1e12,
                    (sta - spice) * 1e12,
                    terms.times(1e12).text()
                ));
            }
            lines.push(format!(
                "    input slew sta {:.3} ps, ngspice {:.3} ps, load sta {:.4} fF, written pins {:.4} fF, \
                 worst side state's output slew {:.3} ps above the path's",
                stage.sta_slew * 1e12,
                stage.spice_slew * 1e12,
                stage.sta_load * 1e15,
                stage.written_load * 1e15,
                stage.slew_excess * 1e12
            ));
        }
        let shares = self.shares();
        lines.push(format!(
            "  budget shares of {:.3} ps in %: {}, error {:+.3}",
            self.spice * 1e12,
            shares.text(),
            shares.sum()
        ));
        lines
    }
}

/// Delay and output slew of a one-edge arc figure, checked against the edges STA has.
pub fn arc_figure(figures: &Figures, input: Edge, output: Edge) -> Result<(f64, f64), String> {
    let Figures::Arc(figures) = figures else {
        return Err(format!("unexpected figures {figures:?}"));
    };
    let [figure] = figures.as_slice() else {
        return Err(format!("{} figures from a one-edge transient", figures.len()));
    };
    if figure.input_edge != input || figure.output_edge != output {
        return Err(format!(
            "input {:?} gave output {:?}, STA has {input:?} to {output:?}",
            figure.input_edge, figure.output_edge
        ));
    }
    Ok((figure.delay, figure.slew))
}

fn figures(result: &PointResult) -> Result<&Figures, String> {
    result.as_ref().map_err(|error| format!("ngspice run failed: {error:?}"))
}

// RUN

/// Written pin capacitance of every cell input on `net` for an edge of the net, farads.
fn written_load(
    work: &PathWork,
    cells: &BTreeMap<String, CellInfo>,
    header: &Header,
    net: &str,
    edge: Edge,
) -> Result<f64, String> {
    let attribute = match edge {
        Edge::Rise => "rise_capacitance",
        Edge::Fall => "fall_capacitance",
    };
    let mut sum = 0.0;
    for instance in &work.module.instances {
        let cell = &cells[&instance.cell];
        for (pin, _) in instance.pins.iter().filter(|(_, connected)| connected.as_deref() == Some(net)) {
            let Some(info) = cell.pins.iter().find(|info| info.name == *pin && info.direction == "input") else {
                continue;
            };
            let value = info.group.simple(attribute).and_then(|value| value.as_f64()).or(info.capacitance);
            sum += value.ok_or_else(|| format!("{}/{pin} has no {attribute} nor capacitance", instance.cell))?;
        }
    }
    Ok(sum * header.capacitance_unit)
}

/// What a stage needs from the path transient and from STA, seconds and farads.
struct StageWork<'a> {
    edge: usize, // index of the path edge
    stage: &'a Stage,
    index: usize,
    input: Edge,
    output: Edge,
    spice: f64,
    spice_slew: f64,
    spice_output_slew: f64,
    sta: f64,
    sta_slew: f64,
    sta_output_slew: f64,
    sta_load: f64,
    written_load: f64,          // with the final load on the last stage
    states: Vec<(usize, bool)>, // arc plan states of the output edge, true for the path's own
}

impl StageWork<'_> {
    fn own(&self) -> usize {
        self.states.iter().find(|(_, own)| *own).map(|(state, _)| *state).expect("one own state was checked")
    }
}

#[derive(Clone, Copy, PartialEq)]
enum RunKind {
    Spice,   // ngspice's slew, the path's state
    State,   // STA's slew
    Carried, // STA's slew less the slew that the stage before owes to another state
}

/// One run of a stage on the arc testbench: side state and input slew, seconds.
struct BenchRun {
    stage: usize,
    state: usize,
    slew: f64,
    kind: RunKind,
}

/// Per cell, the kit header, the arc testbench and the plans of its arcs.
type Benches = BTreeMap<String, (Header, Bench, Vec<ArcPlan>)>;

fn arc_plan<'a>(benches: &'a Benches, stage: &Stage) -> Result<&'a ArcPlan, String> {
    let plans = &benches[&stage.cell].2;
    let index =
        find_plan(plans, &stage.group()).map_err(|error| format!("{}: the arc testbench: {error}", stage.cell))?;
    Ok(&plans[index])
}

/// Simulations and cache hits of the budget.
#[derive(Clone, Copy, Debug, Default)]
pub struct Counts {
    pub simulations: usize,
    pub hits: usize,
}

/// Runs tasks in a pool of their own. libngspice takes longer for each further load of the
/// kit models in one process (6 s, then 16, 28 and 61 s in one worker), so every group of
/// circuits gets new workers.
fn run_fresh(
    options: &Options,
    cache: (&Cache, &KeyContext),
    counts: &mut Counts,
    count: usize,
    task: &dyn Fn(usize, f64) -> Task,
) -> Result<Vec<PointResult>, String> {
    if count == 0 {
        return Ok(Vec::new());
    }
    let jobs = options.jobs.min(count);
    let mut pool = Pool::new(&options.exe, jobs, &options.build.join("run"), SPICE_LIMITS.clone(), &[])?;
    let results = run_settled(&mut pool, Some(cache), count, task)?;
    counts.simulations += pool.simulations();
    counts.hits += pool.cache_hits();
    Ok(results)
}

/// Runs the arc testbench runs of each cell in a pool of their own.
fn run_benches(
    options: &Options,
    cache: (&Cache, &KeyContext),
    counts: &mut Counts,
    benches: &Benches,
    stages: &[StageWork],
    runs: &[BenchRun],
) -> Result<Vec<PointResult>, String> {
    let mut results: Vec<Option<PointResult>> = vec![None; runs.len()];
    for (cell, (header, bench, _)) in benches {
        let chosen: Vec<usize> =
            (0..runs.len()).filter(|&index| stages[runs[index].stage].stage.cell == *cell).collect();
        let mut tasks = Vec::new();
        for &index in &chosen {
            let run = &runs[index];
            let work = &stages[run.stage];
            let plan = arc_plan(benches, work.stage)?;
            tasks.push((plan, &plan.states[run.state], work.input, run.slew, work.written_load));
        }
        let task = |index: usize, scale: f64| {
            let (plan, state, edge, slew, load) = tasks[index];
            let point = PointPlan {
                edge,
                slew: slew / header.time_unit,
                load: load / header.capacitance_unit,
                scale,
                rule: BENCH_RULE,
            };
            Task { circuit: bench.circuit.clone(), point: arc_point(bench, plan, state, &point) }
        };
        let answers = run_fresh(options, cache, counts, tasks.len(), &task)?;
        for (index, answer) in chosen.into_iter().zip(answers) {
            results[index] = Some(answer);
        }
    }
    Ok(results.into_iter().map(|result| result.expect("every run belongs to a cell")).collect())
}

/// Splits every stage error of every path and edge into its terms.
#[allow(clippy::too_many_arguments)]
pub(super) fn run_budget(
    options: &Options,
    header: &Header,
    cells: &BTreeMap<String, CellInfo>,
    paths: &[PathWork],
    edges: &[EdgeWork],
    outcomes: &[EdgeOutcome],
    decks: &[(PathDeck, Expected)],
    pool: &mut Pool,
    cache: (&Cache, &KeyContext),
) -> Result<(Vec<PathBudget>, Counts), String> {
    let vdd = header.voltage;
    let kit = corner(&options.corner)?;
    let spice = std::fs::read_to_string(&kit.spice).map_err(|error| format!("{}: {error}", kit.spice.display()))?;
    let context_of = |index: usize| {
        let work = &edges[index];
        move |error: String| format!("path {} {} budget: {error}", paths[work.path].spec.name, edge_word(work.edge))
    };
    let mut counts = Counts::default();

    // PATH TRACES
    let mut nets = Vec::new();
    for work in edges {
        let path = &paths[work.path];
        let mut names = vec![path.spec.input.clone()];
        names.extend(path.route.stages.iter().map(|stage| stage.output_net.clone()));
        let report = work.report.as_ref().expect("the second pass reported");
        let net_edges: Vec<Edge> = report.points.iter().step_by(2).map(|point| point.edge).collect();
        nets.push((names, net_edges));
    }
    let trace_task = |index: usize, scale: f64| {
        let (deck, expected) = &decks[index];
        let point = path_point(deck, header, expected, scale, 1.0);
        let nodes = nets[index].0.iter().map(|net| net.to_ascii_lowercase()).collect();
        let measurement = Measurement::Trace { nodes, start: START, vdd };
        Task { circuit: deck.circuit.clone(), point: Point { measurement, ..point } }
    };
    let (simulations, hits) = (pool.simulations(), pool.cache_hits());
    let traces = run_settled(pool, Some(cache), edges.len(), &trace_task)?;
    counts.simulations += pool.simulations() - simulations;
    counts.hits += pool.cache_hits() - hits;

    // STAGE DECKS
    let mut stages: Vec<StageWork> = Vec::new();
    let mut stage_decks = Vec::new();
    let mut spice_delays = Vec::new();
    for (index, (work, trace)) in edges.iter().zip(&traces).enumerate() {
        let context = context_of(index);
        let path = &paths[work.path];
        let report = work.report.as_ref().expect("the second pass reported");
        let (names, net_edges) = &nets[index];
        let (waveforms, timings) = net_timings(trace, names, net_edges, vdd, &header.thresholds).map_err(&context)?;
        let trace_stop = waveforms[0].time[waveforms[0].time.len() - 1];

        let spice_delay = timings[timings.len() - 1].output_time - timings[0].input_time;
        let run_delay = outcomes[index].spice_ps * 1e-12;
        if (spice_delay - run_delay).abs() > TRACE_AGREEMENT {
            return Err(context(format!(
                "the trace gives {:.3} ps where the path run gave {:.3} ps",
                spice_delay * 1e12,
                run_delay * 1e12
            )));
        }
        spice_delays.push(spice_delay);

        let levels = port_levels(path, &work.states)?;
        let mut kept = Vec::new();
        let mut copies = Vec::new();
        for (stage_index, stage) in path.route.stages.iter().enumerate() {
            let pins: &[ReportPoint] = &report.points[2 * stage_index + 1..2 * stage_index + 3];
            let (input, output) = (pins[0].edge, pins[1].edge);
            let mut written = written_load(path, cells, header, &stage.output_net, output).map_err(&context)?;
            if stage.output_net == path.spec.output {
                written += path.spec.load_pf * 1e-12;
            }
            kept.push(downstream(&path.module, cells, &stage.instance).map_err(&context)?);
            copies.push(pwl_corners(&waveforms[stage_index], COPY_TOLERANCE));
            stages.push(StageWork {
                edge: index,
                stage,
                index: stage_index,
                input,
                output,
                spice: timings[stage_index + 1].output_time - timings[stage_index].input_time,
                spice_slew: timings[stage_index].slew,
                spice_output_slew: timings[stage_index + 1].slew,
                sta: (pins[1].time_ps - pins[0].time_ps) * 1e-12,
                sta_slew: pins[0].slew_ps * 1e-12,
                sta_output_slew: pins[1].slew_ps * 1e-12,
                sta_load: pins[1].load_ff.ok_or_else(|| context(format!("no load on {}", pins[1].pin)))? * 1e-15,
                written_load: written,
                states: Vec::new(),
            });
        }
        let first = stages.len() - path.route.stages.len();
        let inputs: Vec<StageInput> = stages[first..]
            .iter()
            .zip(&kept)
            .zip(&copies)
            .map(|((work, kept), copy)| StageInput {
                kept,
                instance: &work.stage.instance,
                input_pin: &work.stage.input_pin,
                output_pin: &work.stage.output_pin,
                edge: work.input,
                copy,
                ramp: work.spice_slew * ramp_full_swing_factor_for(header, work.input),
                capacitance: work.written_load,
            })
            .collect();
        let shared = StagePath {
            name: &path.spec.name,
            module: &path.module,
            output: &path.spec.output,
            edge: work.edge,
            load_pf: path.spec.load_pf,
            levels: &levels,
        };
        let deck = build_stage_deck(&options.decks.join("stage.sp"), &kit, &spice, header, &shared, &inputs)?;
        let max_step = path_point(&decks[index].0, header, &decks[index].1, 1.0, 1.0).max_step;
        stage_decks.push((deck, trace_stop + STOP_MARGIN, max_step));
    }

    // STAGE DECK RUNS
    let stage_point_at = |index: usize, scale: f64| {
        let (deck, stop, max_step) = &stage_decks[index];
        stage_point(deck, header, START + (stop - START) * scale, *max_step)
    };
    let mut deck_results = Vec::new();
    for chunk in (0..stage_decks.len()).collect::<Vec<_>>().chunks(options.jobs) {
        let task = |index: usize, scale: f64| Task {
            circuit: stage_decks[chunk[index]].0.circuit.clone(),
            point: stage_point_at(chunk[index], scale),
        };
        deck_results.extend(run_fresh(options, cache, &mut counts, chunk.len(), &task)?);
    }
    let mut deck_figures = Vec::new();
    for (index, ((deck, _, _), result)) in stage_decks.iter().zip(&deck_results).enumerate() {
        let context = context_of(index);
        let works: Vec<&StageWork> = stages.iter().filter(|work| work.edge == index).collect();
        let hand = options.build.join("paths").join(&options.corner).join(format!("{}.sp", deck.circuit.name));
        let outputs: Vec<Edge> = works.iter().map(|work| work.output).collect();
        let text = stage_hand_deck(deck, &stage_point_at(index, 1.0), &outputs);
        write_file_atomic(&hand, &text).map_err(|error| format!("{}: {error}", hand.display()))?;

        let list = match figures(result).map_err(&context)? {
            Figures::Arcs(list) if list.len() == BENCHES.len() * works.len() => list,
            other => return Err(context(format!("unexpected figures {other:?}"))),
        };
        for (work, chunk) in works.iter().zip(list.chunks(BENCHES.len())) {
            let mut three = [(0.0, 0.0); 3];
            for ((figure, bench), slot) in chunk.iter().zip(BENCHES).zip(three.iter_mut()) {
                *slot = arc_figure(figure, work.input, work.output)
                    .map_err(|error| context(format!("{} {bench:?}: {error}", work.stage.instance)))?;
            }
            deck_figures.push(three);
        }
    }

    // ARC TESTBENCHES
    let mut settings = Settings::probe(options.build.clone(), options.exe.clone(), options.jobs);
    settings.corner = options.corner.clone();
    settings.decks = options.decks.clone();
    let names: Vec<String> = cells.keys().cloned().collect();
    write_netlists(&options.build, &options.corner, &names)?;
    let mut benches = Benches::new();
    for cell in &names {
        let (_, kit_header, bench, plans) = load_cell(&settings, cell)?;
        if plans.iter().any(|plan| plan.total_load) {
            return Err(format!("{cell}: the budget does not yet place the load of a three-state output"));
        }
        benches.insert(cell.clone(), (kit_header, bench, plans));
    }
    for work in &mut stages {
        let plan = arc_plan(&benches, work.stage)?;
        let own = state_name(&edges[work.edge].states[work.index]);
        for (index, state) in plan.states.iter().enumerate() {
            if output_edge(work.input, state) == work.output {
                work.states.push((index, state_name(state) == own));
            }
        }
        if work.states.iter().filter(|(_, is_own)| *is_own).count() != 1 {
            return Err(format!(
                "{} {}: side state {own} is not one of the arc's",
                work.stage.instance,
                work.stage.group()
            ));
        }
    }
    let mut runs = Vec::new();
    for (index, work) in stages.iter().enumerate() {
        runs.push(BenchRun { stage: index, state: work.own(), slew: work.spice_slew, kind: RunKind::Spice });
        for &(state, _) in &work.states {
            runs.push(BenchRun { stage: index, state, slew: work.sta_slew, kind: RunKind::State });
        }
    }
    let first = run_benches(options, cache, &mut counts, &benches, &stages, &runs)?;

    // SLEW CARRIED IN
    // The stage before owes part of STA's slew to a side state other than the path's, so
    // one more run takes that part off.
    let mut state_runs: Vec<Vec<(bool, (f64, f64))>> = vec![Vec::new(); stages.len()];
    let mut spice_runs = vec![(0.0, 0.0); stages.len()];
    for (run, result) in runs.iter().zip(&first) {
        let work = &stages[run.stage];
        let figure =
            figures(result).and_then(|figures| arc_figure(figures, work.input, work.output)).map_err(|error| {
                context_of(work.edge)(format!("{} arc testbench, state {}: {error}", work.stage.instance, run.state))
            })?;
        match run.kind {
            RunKind::State => state_runs[run.stage].push((run.state == work.own(), figure)),
            _ => spice_runs[run.stage] = figure,
        }
    }
    let mut excess = Vec::new();
    for states in &state_runs {
        let slews: Vec<(bool, f64)> = states.iter().map(|(own, (_, slew))| (*own, *slew)).collect();
        excess.push(state_excess(&slews)?);
    }
    let mut carried_runs = Vec::new();
    for (index, work) in stages.iter().enumerate() {
        if work.index > 0 && excess[index - 1] > 0.0 {
            let slew = work.sta_slew - excess[index - 1];
            carried_runs.push(BenchRun { stage: index, state: work.own(), slew, kind: RunKind::Carried });
        }
    }
    let second = run_benches(options, cache, &mut counts, &benches, &stages, &carried_runs)?;
    let mut carried: Vec<Option<(f64, f64)>> = vec![None; stages.len()];
    for (run, result) in carried_runs.iter().zip(&second) {
        let work = &stages[run.stage];
        let figure = figures(result)
            .and_then(|figures| arc_figure(figures, work.input, work.output))
            .map_err(|error| context_of(work.edge)(format!("{} carried slew: {error}", work.stage.instance)))?;
        carried[run.stage] = Some(figure);
    }

    // BUDGETS
    let mut budgets: Vec<PathBudget> =
        spice_delays.iter().map(|&spice| PathBudget { spice, stages: Vec::new() }).collect();
    for (index, work) in stages.iter().enumerate() {
        let own = state_runs[index].iter().find(|(own, _)| *own).map(|(_, figure)| *figure);
        let own = own.ok_or_else(|| context_of(work.edge)("no run in the path's side state".to_string()))?;
        let carried = carried[index].unwrap_or(own);
        let [copy, capacitor, ramp] = deck_figures[index];
        let pick = |choose: fn((f64, f64)) -> f64, path: f64, sta: f64| StageFigures {
            path,
            copy: choose(copy),
            capacitor: choose(capacitor),
            ramp: choose(ramp),
            bench: choose(spice_runs[index]),
            carried: choose(carried),
            states: state_runs[index].iter().map(|(own, figure)| (*own, choose(*figure))).collect(),
            sta,
        };
        let delays = pick(|(delay, _)| delay, work.spice, work.sta);
        let slews = pick(|(_, slew)| slew, work.spice_output_slew, work.sta_output_slew);
        budgets[work.edge].stages.push(StageBudget {
            instance: work.stage.instance.clone(),
            arc: work.stage.group(),
            sta: work.sta,
            spice: work.spice,
            terms: terms(&delays).map_err(context_of(work.edge))?,
            sta_slew: work.sta_slew,
            spice_slew: work.spice_slew,
            sta_output_slew: work.sta_output_slew,
            spice_output_slew: work.spice_output_slew,
            slew_terms: terms(&slews).map_err(context_of(work.edge))?,
            slew_excess: excess[index],
            sta_load: work.sta_load,
            written_load: work.written_load,
        });
    }
    Ok((budgets, counts))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::PointError;

    const PS: f64 = 1e-12;
    const VDD: f64 = 1.8;

    /// Every run one power of two later than the one before, so that each term is its own sum.
    fn doubling(states: Vec<(bool, f64)>) -> StageFigures {
        StageFigures { path: 0.0, copy: 1.0, capacitor: 3.0, ramp: 7.0, bench: 15.0, carried: 31.0, states, sta: 255.0 }
    }

    #[test]
    fn the_terms_add_up_to_the_stage_error() {
        let cases = [
            doubling(vec![(true, 63.0), (false, 127.0)]),
            StageFigures {
                path: 635.691,
                copy: 635.694,
                capacitor: 591.058,
                ramp: 589.455,
                bench: 589.451,
                carried: 589.2,
                states: vec![(false, 560.3), (true, 589.186), (false, 588.0)],
                sta: 588.992,
            },
            StageFigures {
                path: 88.005,
                copy: 88.007,
                capacitor: 88.174,
                ramp: 86.061,
                bench: 86.061,
                carried: 75.715,
                states: vec![(true, 76.555)],
                sta: 75.898,
            },
        ];
        for figures in cases {
            let terms = terms(&figures).unwrap();
            assert!((terms.sum() - (figures.sta - figures.path)).abs() < 1e-9, "{terms:?}");
        }

        let stage = |instance: &str, spice: f64, sta: f64, terms: Terms| StageBudget {
            instance: instance.to_string(),
            arc: "A-Y".to_string(),
            sta: sta * PS,
            spice: spice * PS,
            terms: terms.times(PS),
            sta_slew: 0.0,
            spice_slew: 0.0,
            sta_output_slew: 0.0,
            spice_output_slew: 0.0,
            slew_terms: Terms::default(),
            slew_excess: 0.0,
            sta_load: 0.0,
            written_load: 0.0,
        };
        let first = Terms { load: -3.0, waveform: -1.0, slew: 0.0, state: 0.0, table: 0.5, residual: 0.0 };
        let second = Terms { load: -1.0, waveform: 0.0, slew: -2.0, state: 0.25, table: -0.25, residual: 0.0 };
        let budget = PathBudget {
            spice: 200.0 * PS,
            stages: vec![stage("u1", 80.0, 76.5, first), stage("u2", 120.0, 117.0, second)],
        };
        let shares = budget.shares();
        assert!((shares.sum() - (193.5 - 200.0) / 200.0 * 100.0).abs() < 1e-9, "{shares:?}");
        assert!((shares.load + 2.0).abs() < 1e-9 && (shares.slew + 1.0).abs() < 1e-9, "{shares:?}");
        let last = budget.lines().pop().unwrap();
        assert!(last.ends_with("error -3.250"), "{last}");
    }

    #[test]
    fn each_run_lands_in_its_own_column_whichever_state_comes_first() {
        for states in [vec![(true, 63.0), (false, 127.0)], vec![(false, 127.0), (true, 63.0)]] {
            let terms = terms(&doubling(states)).unwrap();
            assert_eq!(terms.values(), [2.0, 4.0, 16.0, 32.0 + 64.0, 128.0, 1.0 + 8.0]);
        }
        // the path's own state as the worst one leaves the state term to the carried slew
        for states in [vec![(true, 127.0), (false, 63.0)], vec![(false, 63.0), (true, 127.0)]] {
            let terms = terms(&doubling(states)).unwrap();
            assert_eq!(terms.state, 96.0);
            assert_eq!(terms.table, 128.0);
        }
        for states in [[(true, 40.0), (false, 45.0), (false, 42.0)], [(false, 42.0), (false, 45.0), (true, 40.0)]] {
            assert_eq!(state_excess(&states).unwrap(), 5.0);
        }
        assert_eq!(state_excess(&[(false, 38.0), (true, 40.0)]).unwrap(), 0.0);

        let text = Terms { load: 1.0, waveform: 2.0, slew: 3.0, state: 4.0, table: 5.0, residual: 6.0 }.text();
        assert_eq!(text, "load +1.000, waveform +2.000, slew +3.000, state +4.000, table +5.000, residual +6.000");
    }

    #[test]
    fn a_stage_without_one_own_state_or_with_a_bad_figure_fails() {
        assert!(terms(&doubling(vec![(false, 63.0), (false, 127.0)])).unwrap_err().contains("0 of 2"));
        assert!(terms(&doubling(vec![(true, 63.0), (true, 127.0)])).unwrap_err().contains("2 of 2"));
        assert!(terms(&doubling(Vec::new())).is_err());
        assert!(terms(&StageFigures { ramp: f64::NAN, ..doubling(vec![(true, 63.0)]) }).is_err());
        assert!(terms(&doubling(vec![(true, 63.0), (false, f64::INFINITY)])).is_err());
    }

    /// A trace of three nets: a ramp, its inverse 30 ps later and slower, and a third net.
    fn trace(third: &[(f64, f64)]) -> PointResult {
        let time: Vec<f64> = (0..=1000).map(|step| step as f64 * PS).collect();
        let corners = |points: &[(f64, f64)], t: f64| {
            let after = points.iter().position(|(time, _)| *time >= t).unwrap_or(points.len());
            match after {
                0 => points[0].1,
                n if n == points.len() => points[n - 1].1,
                n => {
                    let ((t0, v0), (t1, v1)) = (points[n - 1], points[n]);
                    v0 + (v1 - v0) * (t - t0) / (t1 - t0)
                }
            }
        };
        let input = [(100.0 * PS, 0.0), (200.0 * PS, VDD)];
        let output = [(130.0 * PS, VDD), (330.0 * PS, 0.0)];
        let values = [&input[..], &output[..], third].map(|net| time.iter().map(|&t| corners(net, t)).collect());
        Ok(Figures::Trace { time, values: values.to_vec() })
    }

    fn names() -> Vec<String> {
        ["in", "n1", "out"].map(str::to_string).to_vec()
    }

    #[test]
    fn path_nets_give_their_crossings_and_slews() {
        let third = [(400.0 * PS, 0.0), (500.0 * PS, VDD)];
        let edges = [Edge::Rise, Edge::Fall, Edge::Rise];
        let (waveforms, timings) =
            net_timings(&trace(&third), &names(), &edges, VDD, &crate::measure::twenty_eighty()).unwrap();
        assert_eq!(waveforms.len(), 3);
        let close = |a: f64, b: f64| (a - b).abs() < 1e-6 * PS;
        assert!(close(timings[0].input_time, 150.0 * PS) && close(timings[0].slew, 60.0 * PS), "{timings:?}");
        assert!(close(timings[1].output_time, 230.0 * PS) && close(timings[1].slew, 120.0 * PS), "{timings:?}");
        assert!(close(timings[2].output_time, 450.0 * PS), "{timings:?}");
    }

    #[test]
    fn a_missing_stage_crossing_or_a_garbled_trace_fails() {
        let edges = [Edge::Rise, Edge::Fall, Edge::Rise];
        let flat = [(0.0, 0.0), (1.0, 0.0)];
        let error = net_timings(&trace(&flat), &names(), &edges, VDD, &crate::measure::twenty_eighty()).unwrap_err();
        assert!(error.contains("net out rise") && error.contains("no rise"), "{error}");
        let half = [(400.0 * PS, 0.0), (500.0 * PS, 0.6 * VDD)];
        let error = net_timings(&trace(&half), &names(), &edges, VDD, &crate::measure::twenty_eighty()).unwrap_err();
        assert!(error.contains("net out rise"), "{error}");

        let good = [(400.0 * PS, 0.0), (500.0 * PS, VDD)];
        let wrong_edge = [Edge::Rise, Edge::Rise, Edge::Rise];
        assert!(net_timings(&trace(&good), &names(), &wrong_edge, VDD, &crate::measure::twenty_eighty())
            .unwrap_err()
            .contains("net n1"));
        assert!(net_timings(&trace(&good), &names()[..2], &edges[..2], VDD, &crate::measure::twenty_eighty()).is_err());
        let Ok(Figures::Trace { time, mut values }) = trace(&good) else { unreachable!() };
        values[1][500] = f64::NAN;
        let garbled = Ok(Figures::Trace { time: time.clone(), values: values.clone() });
        assert!(net_timings(&garbled, &names(), &edges, VDD, &crate::measure::twenty_eighty()).is_err());
        values[1].pop();
        let short = Ok(Figures::Trace { time, values });
        assert!(net_timings(&short, &names(), &edges, VDD, &crate::measure::twenty_eighty()).is_err());
        let failed: PointResult = Err(PointError::Rejected("timestep too small".to_string()));
        assert!(net_timings(&failed, &names(), &edges, VDD, &crate::measure::twenty_eighty())
            .unwrap_err()
            .contains("timestep too small"));
        assert!(net_timings(&Ok(Figures::Arcs(Vec::new())), &names(), &edges, VDD, &crate::measure::twenty_eighty())
            .is_err());
    }

    #[test]
    fn the_copy_follows_the_waveform_and_stops_once_settled() {
        let time: Vec<f64> = (0..=400).map(|step| step as f64 * PS).collect();
        let values: Vec<f64> = time
            .iter()
            .map(|&t| if t < 50.0 * PS { 0.0 } else { VDD * (1.0 - (-(t - 50.0 * PS) / (20.0 * PS)).exp()) })
            .collect();
        let waveform = Waveform { time, values };
        let corners = pwl_corners(&waveform, COPY_TOLERANCE);
        assert_eq!(corners[..2], [(0.0, 0.0), (50.0 * PS, 0.0)], "the flat start is one segment");
        let end = corners.last().unwrap();
        assert!((VDD - end.1) < COPY_TOLERANCE * 2.0 && end.0 < 400.0 * PS, "{end:?}");
        let copy =
            Waveform { time: corners.iter().map(|c| c.0).collect(), values: corners.iter().map(|c| c.1).collect() };
        for (&t, &v) in waveform.time.iter().zip(&waveform.values).filter(|(t, _)| **t <= end.0) {
            assert!((copy.value_at(t).unwrap() - v).abs() <= COPY_TOLERANCE * 1.001, "at {t}");
        }
    }

    #[test]
    fn a_testbench_figure_of_the_wrong_edges_fails() {
        let figure = |input_edge, output_edge| {
            Figures::Arc(vec![crate::measure::EdgeFigures { input_edge, output_edge, delay: 1e-11, slew: 2e-11 }])
        };
        assert_eq!(arc_figure(&figure(Edge::Rise, Edge::Fall), Edge::Rise, Edge::Fall).unwrap(), (1e-11, 2e-11));
        assert!(arc_figure(&figure(Edge::Rise, Edge::Rise), Edge::Rise, Edge::Fall).is_err());
        assert!(arc_figure(&figure(Edge::Fall, Edge::Fall), Edge::Rise, Edge::Fall).is_err());
        assert!(arc_figure(&Figures::Arc(Vec::new()), Edge::Rise, Edge::Fall).is_err());
    }
}
