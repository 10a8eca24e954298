use std::collections::BTreeMap;
use std::path::PathBuf;
use std::time::Instant;

use crate::characterize::{
    probe, write_netlists, ProbeFigure, ProbeRequest, Settings, MEASUREMENT_VERSION, SPICE_LIMITS,
};
use crate::corner::corner;
use crate::liberty::cell::{cell_info, CellInfo};
use crate::liberty::header::{read_header, Header};
use crate::liberty::parse::parse_file;
use crate::liberty::tree::Group;
use crate::liberty::write::write_file_atomic;
use crate::logic::states::SideState;
use crate::measure::Edge;
use crate::progress::start_clock;
use crate::spice::cache::{Cache, KeyContext};
use crate::spice::{Pool, Task};

pub mod budget;
pub mod description;
pub mod route;
pub mod sta;
pub mod transistor;
pub mod verilog;

use budget::{run_budget, Counts, PathBudget};
use description::{read_description, PathSpec};
use route::{output_edge, state_name, trace, Route, Stage};
use sta::{run_sta, stage_timings, StaReport, StaRequest, StageTiming};
use transistor::{
    build_deck, hand_deck, path_delay, path_point, run_settled, step_move, DeckInput, Expected, PathDeck,
};
use verilog::{read_module, Module};

/// The path error that the library is built towards, in percent.
pub const GOAL_PCT: f64 = 2.5;
const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

pub struct Options {
    pub library: PathBuf,
    pub description: PathBuf,
    pub corner: String,
    pub build: PathBuf,
    pub jobs: usize,
    pub exe: PathBuf,
    pub decks: PathBuf,
    pub script: PathBuf,
    pub budget: bool, // split every stage error into its causes
}

// OUTCOMES

#[derive(Clone, Debug)]
pub struct StageChoice {
    pub instance: String,
    pub arc: String,
    pub output_edge: Edge,
    pub slew: f64, // Liberty units, from the first STA pass
    pub load: f64,
    pub state: String,
}

#[derive(Clone, Debug)]
pub struct EdgeOutcome {
    pub path: String,
    pub edge: Edge,
    pub sta_ps: f64,
    pub spice_ps: f64,
    pub error_pct: f64,
    pub step_move_pct: f64,
    pub stages: Vec<StageChoice>,
    pub budget: Option<PathBudget>,
}

#[derive(Clone, Debug)]
pub struct Summary {
    pub outcomes: Vec<EdgeOutcome>,
    pub probe_transients: usize,
    pub path_transients: usize,
    pub cache_hits: usize,
    pub budget_transients: usize,
    pub budget_hits: usize,
    pub seconds: f64,
    pub worst_error_pct: f64,
}

fn edge_word(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

impl Summary {
    /// Per path and edge the two arrivals, the error and the chosen side states, then the
    /// totals and the two figures that signoff reads.
    pub fn lines(&self) -> Vec<String> {
        let mut lines = Vec::new();
        for outcome in &self.outcomes {
            lines.push(format!(
                "path {} {}: sta {:.3} ps, ngspice {:.3} ps, error {:+.3} %, half step moves {:.3} %",
                outcome.path,
                edge_word(outcome.edge),
                outcome.sta_ps,
                outcome.spice_ps,
                outcome.error_pct,
                outcome.step_move_pct
            ));
            for stage in &outcome.stages {
                let state = if stage.state.is_empty() { "no side input" } else { stage.state.as_str() };
                lines.push(format!(
                    "  {} {} output {} at slew {:.6} load {:.6}: {state}",
                    stage.instance,
                    stage.arc,
                    edge_word(stage.output_edge),
                    stage.slew,
                    stage.load
                ));
            }
            if let Some(budget) = &outcome.budget {
                lines.extend(budget.lines());
            }
        }
        lines.push(format!(
            "{} path edges in {:.1} s: {} path transients simulated, {} from the cache, {} probe transients",
            self.outcomes.len(),
            self.seconds,
            self.path_transients,
            self.cache_hits,
            self.probe_transients
        ));
        if self.outcomes.iter().any(|outcome| outcome.budget.is_some()) {
            lines.push(format!(
                "budget: {} transients simulated, {} from the cache",
                self.budget_transients, self.budget_hits
            ));
        }
        lines.push(format!("worst_error_pct = {:.3}", self.worst_error_pct));
        lines.push(format!("goal_pct = {GOAL_PCT}"));
        lines
    }
}

/// Largest error by magnitude.
pub fn worst_error(errors: &[f64]) -> Result<f64, String> {
    if errors.is_empty() {
        return Err("no path error to take the worst of".to_string());
    }
    if let Some(bad) = errors.iter().find(|error| !error.is_finite()) {
        return Err(format!("path error {bad} is not a number"));
    }
    Ok(errors.iter().map(|error| error.abs()).fold(0.0, f64::max))
}

/// The side state whose delay from an `input` edge to an `output` edge is largest, which is
/// the one an unconditioned table took near that point. Figures of other edges are passed over,
/// so a state of the other sense is never kept.
pub fn choose_state(figures: &[ProbeFigure], input: Edge, output: Edge) -> Result<String, String> {
    let (input_word, output_word) = (edge_word(input), edge_word(output));
    let mut best: Option<&ProbeFigure> = None;
    for figure in figures {
        for word in [&figure.input_edge, &figure.output_edge] {
            if !EDGES.iter().any(|edge| edge_word(*edge) == word.as_str()) {
                return Err(format!("side state {} gave an edge {word:?}", figure.state));
            }
        }
        if figure.input_edge != input_word || figure.output_edge != output_word {
            continue;
        }
        if !figure.delay.is_finite() {
            return Err(format!("side state {} gave a delay of {}", figure.state, figure.delay));
        }
        if best.is_none_or(|best| figure.delay > best.delay) {
            best = Some(figure);
        }
    }
    best.map(|figure| figure.state.clone())
        .ok_or_else(|| format!("the probe gave no {output_word} output from a {input_word} input"))
}

// RUN

struct PathWork {
    spec: PathSpec,
    module: Module,
    route: Route,
}

/// One path and input edge through the passes.
struct EdgeWork {
    path: usize,
    edge: Edge,
    first: Vec<StageTiming>,
    states: Vec<SideState>,
    report: Option<StaReport>,
}

fn sta_pass(options: &Options, work: &PathWork, edge: Edge, states: &[SideState]) -> Result<StaReport, String> {
    let cases = port_levels(work, states)?;
    let request = StaRequest {
        liberty: &options.library,
        verilog: &work.spec.verilog,
        top: &work.spec.top,
        input: &work.spec.input,
        output: &work.spec.output,
        edge,
        transition_ns: work.spec.transition_ns,
        load_pf: work.spec.load_pf,
        cases,
        disabled: &work.route.disabled,
        other_senses: &work.route.other_senses,
    };
    run_sta(&options.script, &request).map_err(|error| format!("path {} {}: {error}", work.spec.name, edge_word(edge)))
}

/// Refuses a stage outside the index range of its arc's tables in the library.
fn check_range(cell: &CellInfo, stage: &Stage, slew: f64, load: f64) -> Result<(), String> {
    let timing = stage.timing(cell).ok_or_else(|| format!("{}: no arc {}", cell.name, stage.group()))?;
    for (_, table) in &timing.tables {
        for (name, axis, value) in [("slew", &table.index_1, slew), ("load", &table.index_2, load)] {
            let (Some(low), Some(high)) = (axis.first(), axis.last()) else { continue };
            // OpenSTA keeps single-precision figures, so an end of the range is met to 1e-6.
            if value < low - 1e-6 * low.abs() || value > high + 1e-6 * high.abs() {
                return Err(format!(
                    "{} {}: {name} {value:.6} lies outside the table range {low} to {high}",
                    stage.instance,
                    stage.arc()
                ));
            }
        }
    }
    Ok(())
}

fn read_path(spec: PathSpec, library: &Group) -> Result<(PathWork, BTreeMap<String, CellInfo>), String> {
    let text =
        std::fs::read_to_string(&spec.verilog).map_err(|error| format!("{}: {error}", spec.verilog.display()))?;
    let module = read_module(&text, &spec.top).map_err(|error| format!("{}: {error}", spec.verilog.display()))?;
    let mut cells = BTreeMap::new();
    for instance in &module.instances {
        if !cells.contains_key(&instance.cell) {
            let info = cell_info(library, &instance.cell).map_err(|error| format!("path {}: {error}", spec.name))?;
            cells.insert(instance.cell.clone(), info);
        }
    }
    let route = trace(&spec, &module, &cells)?;
    Ok((PathWork { spec, module, route }, cells))
}

pub fn run(options: &Options) -> Result<Summary, String> {
    let started = Instant::now();
    start_clock();
    let library = parse_file(&options.library).map_err(|error| format!("{}: {error}", options.library.display()))?;
    let header = read_header(&library).map_err(|error| format!("{}: {error}", options.library.display()))?;
    if options.jobs == 0 {
        return Err("--jobs must be at least 1".to_string());
    }

    let mut paths = Vec::new();
    let mut cells = BTreeMap::new();
    for spec in read_description(&options.description)? {
        let (work, used) = read_path(spec, &library)?;
        cells.extend(used);
        paths.push(work);
    }
    let mut edges = first_pass(options, &paths, &cells, &header)?;
    let probe_transients = probe_states(options, &paths, &mut edges, &header)?;
    second_pass(options, &paths, &mut edges)?;

    // TRANSIENTS
    let kit = corner(&options.corner)?;
    let mut pool = Pool::new(&options.exe, options.jobs, &options.build.join("run"), SPICE_LIMITS.clone(), &[])?;
    let cache_folder = options.build.join("cache");
    std::fs::create_dir_all(&cache_folder).map_err(|error| format!("{}: {error}", cache_folder.display()))?;
    let cache = Cache::open(&cache_folder.join("ngspice.sqlite"))?;
    let context = KeyContext::new(
        &kit.models,
        &kit.section,
        Vec::new(),
        pool.version().to_string(),
        SPICE_LIMITS.clone(),
        MEASUREMENT_VERSION,
    )?;
    pool.begin_progress(&format!("paths {}", options.description.display()));
    let (mut outcomes, decks) = simulate(options, &header, &paths, &edges, &mut pool, (&cache, &context))?;
    pool.end_progress();
    let (path_transients, path_hits) = (pool.simulations(), pool.cache_hits());
    let mut counts = Counts::default();
    if options.budget {
        let (budgets, budget_counts) =
            run_budget(options, &header, &cells, &paths, &edges, &outcomes, &decks, &mut pool, (&cache, &context))?;
        for (outcome, budget) in outcomes.iter_mut().zip(budgets) {
            outcome.budget = Some(budget);
        }
        counts = budget_counts;
    }

    let errors: Vec<f64> = outcomes.iter().map(|outcome| outcome.error_pct).collect();
    Ok(Summary {
        worst_error_pct: worst_error(&errors)?,
        outcomes,
        probe_transients,
        path_transients,
        cache_hits: path_hits,
        budget_transients: counts.simulations,
        budget_hits: counts.hits,
        seconds: started.elapsed().as_secs_f64(),
    })
}

/// Stage slews and loads of every path and edge with each stage in its first side state,
/// which STA times the same as any other because the tables are unconditioned.
fn first_pass(
    options: &Options,
    paths: &[PathWork],
    cells: &BTreeMap<String, CellInfo>,
    header: &Header,
) -> Result<Vec<EdgeWork>, String> {
    let mut edges = Vec::new();
    for (index, work) in paths.iter().enumerate() {
        for edge in EDGES {
            let context = |error: String| format!("path {} {}: {error}", work.spec.name, edge_word(edge));
            let states: Vec<SideState> = work.route.stages.iter().map(|stage| stage.states[0].clone()).collect();
            let report = sta_pass(options, work, edge, &states)?;
            let timings =
                stage_timings(&report, &work.spec.input, &work.spec.output, &work.route.stages).map_err(context)?;
            for (stage, timing) in work.route.stages.iter().zip(&timings) {
                let (slew, load) = liberty_point(timing, header);
                check_range(&cells[&stage.cell], stage, slew, load).map_err(context)?;
                check_edges(stage, timing).map_err(context)?;
            }
            edges.push(EdgeWork { path: index, edge, first: timings, states, report: None });
        }
    }
    Ok(edges)
}

/// Probes every stage that has more than one side state at its first-pass slew and load, and
/// keeps the state that gives the largest delay. Returns the transients the probes ran.
fn probe_states(
    options: &Options,
    paths: &[PathWork],
    edges: &mut [EdgeWork],
    header: &Header,
) -> Result<usize, String> {
    let mut requests: BTreeMap<String, Vec<(usize, usize, ProbeRequest)>> = BTreeMap::new();
    let mut transients = 0;
    for (edge_index, work) in edges.iter().enumerate() {
        for (stage_index, (stage, timing)) in paths[work.path].route.stages.iter().zip(&work.first).enumerate() {
            if stage.states.len() > 1 {
                let (slew, load) = liberty_point(timing, header);
                let request = ProbeRequest::at(&stage.group(), slew, load);
                requests.entry(stage.cell.clone()).or_default().push((edge_index, stage_index, request));
                transients += 2 * stage.states.len();
            }
        }
    }

    let mut settings = Settings::probe(options.build.clone(), options.exe.clone(), options.jobs);
    settings.corner = options.corner.clone();
    settings.decks = options.decks.clone();
    for (cell, list) in &requests {
        write_netlists(&options.build, &options.corner, std::slice::from_ref(cell))?;
        let asked: Vec<ProbeRequest> = list.iter().map(|(_, _, request)| request.clone()).collect();
        let answers = probe(&settings, cell, &asked)?;
        for ((edge_index, stage_index, _), figures) in list.iter().zip(&answers) {
            let work = &mut edges[*edge_index];
            let stage = &paths[work.path].route.stages[*stage_index];
            let context = |error: String| format!("path {} {}: {error}", paths[work.path].spec.name, stage.instance);
            let timing = &work.first[*stage_index];
            let chosen =
                choose_state(figures, timing.input_edge, stage_output(stage, timing.input_edge)).map_err(context)?;
            let state = stage.states.iter().find(|state| state_name(state) == chosen).ok_or_else(|| {
                context(format!("the probe's state {chosen} is not a side state of {}", stage.group()))
            })?;
            work.states[*stage_index] = state.clone();
        }
    }
    Ok(transients)
}

/// The output edge of a stage for an input edge, by the sense of its timing group.
fn stage_output(stage: &Stage, input: Edge) -> Edge {
    output_edge(input, &SideState { levels: Vec::new(), positive: stage.positive() })
}

/// Refuses a stage that STA timed to an output edge other than its group's sense gives.
fn check_edges(stage: &Stage, timing: &StageTiming) -> Result<(), String> {
    let expected = stage_output(stage, timing.input_edge);
    if timing.output_edge != expected {
        return Err(format!(
            "{} {} gives {:?} from {:?}, where its {} group gives {expected:?}",
            stage.instance,
            stage.arc(),
            timing.output_edge,
            timing.input_edge,
            stage.sense
        ));
    }
    Ok(())
}

/// Times every path and edge again with the chosen side states.
fn second_pass(options: &Options, paths: &[PathWork], edges: &mut [EdgeWork]) -> Result<(), String> {
    for work in edges.iter_mut() {
        let path = &paths[work.path];
        let context = |error: String| format!("path {} {}: {error}", path.spec.name, edge_word(work.edge));
        let report = sta_pass(options, path, work.edge, &work.states)?;
        let timings =
            stage_timings(&report, &path.spec.input, &path.spec.output, &path.route.stages).map_err(context)?;
        for ((timing, state), stage) in timings.iter().zip(&work.states).zip(&path.route.stages) {
            check_edges(stage, timing).map_err(context)?;
            let expected = output_edge(timing.input_edge, state);
            if timing.output_edge != expected {
                return Err(context(format!(
                    "{} gives {:?} where its side state gives {expected:?}",
                    stage.instance, timing.output_edge
                )));
            }
        }
        work.report = Some(report);
    }
    Ok(())
}

/// Levels of every port but the path input: fixed fanout inputs and the chosen side states.
fn port_levels(path: &PathWork, states: &[SideState]) -> Result<Vec<(String, bool)>, String> {
    let mut levels = path.route.fixed.clone();
    for (stage, state) in path.route.stages.iter().zip(states) {
        for (pin, port) in &stage.sides {
            let level = state.levels.iter().find(|(name, _)| name == pin).map(|(_, level)| *level);
            let level = level.ok_or_else(|| format!("side state {} gives no level to {pin}", state_name(state)))?;
            levels.push((port.clone(), level));
        }
    }
    Ok(levels)
}

/// Outcomes of every path and edge, and the decks that gave them.
type Simulated = (Vec<EdgeOutcome>, Vec<(PathDeck, Expected)>);

/// Simulates every path and edge at its step and at half of it, through the cache.
fn simulate(
    options: &Options,
    header: &Header,
    paths: &[PathWork],
    edges: &[EdgeWork],
    pool: &mut Pool,
    cache: (&Cache, &KeyContext),
) -> Result<Simulated, String> {
    let kit = corner(&options.corner)?;
    let spice = std::fs::read_to_string(&kit.spice).map_err(|error| format!("{}: {error}", kit.spice.display()))?;
    let template = options.decks.join("path.sp");

    // DECKS
    let mut decks = Vec::new();
    for work in edges {
        let path = &paths[work.path];
        let levels = port_levels(path, &work.states)?;
        let input = DeckInput {
            name: &path.spec.name,
            module: &path.module,
            input: &path.spec.input,
            output: &path.spec.output,
            edge: work.edge,
            transition_ns: path.spec.transition_ns,
            load_pf: path.spec.load_pf,
            levels: &levels,
        };
        let deck = build_deck(&template, &kit, &spice, header, &input)?;
        let report = work.report.as_ref().expect("the second pass reported");
        let slews: Vec<f64> = report.points.iter().map(|point| point.slew_ps * 1e-12).collect();
        let expected = Expected {
            arrival: report.arrival_ps * 1e-12,
            fastest_slew: slews.iter().copied().fold(f64::INFINITY, f64::min),
            slowest_slew: slews.iter().copied().fold(0.0, f64::max),
        };
        decks.push((deck, expected));
    }

    // TRANSIENTS
    let step_scales = [1.0, 0.5];
    let task = |index: usize, scale: f64| {
        let (deck, expected) = &decks[index / 2];
        Task { circuit: deck.circuit.clone(), point: path_point(deck, header, expected, scale, step_scales[index % 2]) }
    };
    let results = run_settled(pool, Some(cache), 2 * decks.len(), &task)?;

    // FIGURES
    let mut outcomes = Vec::new();
    for (index, (work, (deck, expected))) in edges.iter().zip(&decks).enumerate() {
        let path = &paths[work.path];
        let context = |error: String| format!("path {} {}: {error}", path.spec.name, edge_word(work.edge));
        let report = work.report.as_ref().expect("the second pass reported");
        let output = report.points.last().expect("a parsed report has points").edge;
        let full = path_delay(&results[2 * index], work.edge, output).map_err(context)?;
        let half = path_delay(&results[2 * index + 1], work.edge, output).map_err(context)?;
        let step_move_pct = step_move(full, half).map_err(context)?;

        let hand = options.build.join("paths").join(&options.corner).join(format!("{}.sp", deck.circuit.name));
        let text = hand_deck(deck, &path_point(deck, header, expected, 1.0, 1.0), output);
        write_file_atomic(&hand, &text).map_err(|error| format!("{}: {error}", hand.display()))?;

        let stages = path
            .route
            .stages
            .iter()
            .zip(&work.first)
            .zip(&work.states)
            .map(|((stage, timing), state)| {
                let (slew, load) = liberty_point(timing, header);
                StageChoice {
                    instance: stage.instance.clone(),
                    arc: stage.group(),
                    output_edge: timing.output_edge,
                    slew,
                    load,
                    state: state_name(state),
                }
            })
            .collect();
        let spice_ps = full * 1e12;
        outcomes.push(EdgeOutcome {
            path: path.spec.name.clone(),
            edge: work.edge,
            sta_ps: report.arrival_ps,
            spice_ps,
            error_pct: (report.arrival_ps - spice_ps) / spice_ps * 100.0,
            step_move_pct,
            stages,
            budget: None,
        });
    }
    Ok((outcomes, decks))
}

/// A stage's input slew and output load in Liberty units.
fn liberty_point(timing: &StageTiming, header: &Header) -> (f64, f64) {
    (timing.slew_ps * 1e-12 / header.time_unit, timing.load_ff * 1e-15 / header.capacitance_unit)
}

#[cfg(test)]
pub(crate) mod tests {
    use std::path::Path;
    use std::sync::OnceLock;

    use super::*;

    /// Every written cell of the committed release library.
    pub(crate) fn library_cells() -> &'static BTreeMap<String, CellInfo> {
        static CELLS: OnceLock<BTreeMap<String, CellInfo>> = OnceLock::new();
        CELLS.get_or_init(|| {
            let library = parse_file(Path::new("lib/hulltab_tt.lib")).unwrap();
            let names: Vec<String> =
                library.groups("cell").filter_map(|cell| cell.name()).map(str::to_string).collect();
            names.into_iter().map(|cell| (cell.clone(), cell_info(&library, &cell).unwrap())).collect()
        })
    }

    pub(crate) fn spec(top: &str, levels: &[(&str, bool)]) -> PathSpec {
        PathSpec {
            name: top.to_string(),
            verilog: PathBuf::from(format!("{top}.v")),
            top: top.to_string(),
            input: "in".to_string(),
            output: "out".to_string(),
            transition_ns: 0.1,
            load_pf: 0.02,
            levels: levels.iter().map(|(port, level)| (port.to_string(), *level)).collect(),
            senses: BTreeMap::new(),
        }
    }

    /// mux2i_2 and fa_1 as the kit's Liberty writes them, with each binate arc as two groups.
    pub(crate) fn binate_cells() -> &'static BTreeMap<String, CellInfo> {
        static CELLS: OnceLock<BTreeMap<String, CellInfo>> = OnceLock::new();
        CELLS.get_or_init(|| {
            let kit = corner("tt").unwrap();
            let library = parse_file(&kit.liberty).unwrap();
            let mut cells = library_cells().clone();
            for name in ["sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__fa_1"] {
                cells.insert(name.to_string(), cell_info(&library, name).unwrap());
            }
            cells
        })
    }

    /// ebufn_2 as the kit's Liberty writes it, beside the committed cells.
    pub(crate) fn three_state_cells() -> &'static BTreeMap<String, CellInfo> {
        static CELLS: OnceLock<BTreeMap<String, CellInfo>> = OnceLock::new();
        CELLS.get_or_init(|| {
            let kit = corner("tt").unwrap();
            let library = parse_file(&kit.liberty).unwrap();
            let mut cells = library_cells().clone();
            let name = "sky130_fd_sc_hd__ebufn_2";
            cells.insert(name.to_string(), cell_info(&library, name).unwrap());
            cells
        })
    }

    #[test]
    fn worst_error_is_the_largest_magnitude_in_either_order_and_sign() {
        for errors in [[3.0, -5.0], [-5.0, 3.0], [-3.0, 5.0], [5.0, -3.0]] {
            assert_eq!(worst_error(&errors).unwrap(), 5.0, "{errors:?}");
        }
        assert_eq!(worst_error(&[-0.5]).unwrap(), 0.5);
        assert!(worst_error(&[]).is_err());
        assert!(worst_error(&[1.0, f64::NAN]).is_err());
    }

    fn figure(state: &str, input: &str, output: &str, delay: f64) -> ProbeFigure {
        ProbeFigure {
            state: state.to_string(),
            input_edge: input.to_string(),
            output_edge: output.to_string(),
            delay,
            slew: 0.1,
            points: 0,
            cpu_seconds: 0.0,
        }
    }

    #[test]
    fn the_slowest_state_of_the_output_edge_is_chosen() {
        let slow = figure("A2=1 B1=0", "rise", "fall", 0.30);
        let fast = figure("A2=1 B1=1", "rise", "fall", 0.20);
        let other_edge = figure("A2=1 B1=1", "fall", "rise", 0.90);
        for figures in
            [[slow.clone(), fast.clone(), other_edge.clone()], [other_edge.clone(), fast.clone(), slow.clone()]]
        {
            assert_eq!(choose_state(&figures, Edge::Rise, Edge::Fall).unwrap(), "A2=1 B1=0");
            assert_eq!(choose_state(&figures, Edge::Fall, Edge::Rise).unwrap(), "A2=1 B1=1");
        }
        assert!(choose_state(std::slice::from_ref(&fast), Edge::Fall, Edge::Rise).is_err());
        let garbled = figure("A2=1 B1=0", "rise", "fall", f64::NAN);
        assert!(choose_state(&[fast, garbled], Edge::Rise, Edge::Fall).is_err());
    }

    #[test]
    fn a_slower_state_of_the_wrong_input_edge_or_sense_is_passed_over() {
        // fa_1 A-SUM: a falling SUM comes from a rising A in a negative state and from a
        // falling A in a positive one, and those must not stand in for each other
        let negative_fast = figure("B=1 CIN=0", "rise", "fall", 0.20);
        let negative_slow = figure("B=0 CIN=1", "rise", "fall", 0.25);
        let positive = figure("B=1 CIN=1", "fall", "fall", 0.40);
        let wrong_input = figure("B=0 CIN=0", "fall", "rise", 0.50);
        let figures = [positive.clone(), negative_fast.clone(), wrong_input.clone(), negative_slow.clone()];
        let reversed = [negative_slow.clone(), wrong_input.clone(), negative_fast.clone(), positive.clone()];
        for figures in [figures, reversed] {
            assert_eq!(choose_state(&figures, Edge::Rise, Edge::Fall).unwrap(), "B=0 CIN=1");
            assert_eq!(choose_state(&figures, Edge::Fall, Edge::Fall).unwrap(), "B=1 CIN=1");
            assert_eq!(choose_state(&figures, Edge::Fall, Edge::Rise).unwrap(), "B=0 CIN=0");
            assert!(choose_state(&figures, Edge::Rise, Edge::Rise).unwrap_err().contains("no rise output"));
        }

        // the slowest figure is of the other sense only
        for figures in [[positive.clone(), negative_fast.clone()], [negative_fast.clone(), positive.clone()]] {
            assert_eq!(choose_state(&figures, Edge::Rise, Edge::Fall).unwrap(), "B=1 CIN=0");
        }
        assert!(choose_state(std::slice::from_ref(&positive), Edge::Rise, Edge::Fall).is_err());
        assert!(choose_state(&[], Edge::Rise, Edge::Fall).is_err());
        for (input, output) in [("up", "fall"), ("rise", ""), ("Rise", "fall")] {
            let garbled = figure("B=1 CIN=0", input, output, 0.1);
            let error = choose_state(&[negative_slow.clone(), garbled], Edge::Rise, Edge::Fall).unwrap_err();
            assert!(error.contains("gave an edge"), "{error}");
        }
    }

    fn binate_stage(sense: &str) -> Stage {
        Stage {
            instance: "u1".to_string(),
            cell: "sky130_fd_sc_hd__mux2i_2".to_string(),
            input_pin: "S".to_string(),
            output_pin: "Y".to_string(),
            output_net: "out".to_string(),
            sides: Vec::new(),
            sense: sense.to_string(),
            split: true,
            states: Vec::new(),
        }
    }

    #[test]
    fn a_binate_stage_takes_the_group_of_its_sense() {
        let cell = &binate_cells()["sky130_fd_sc_hd__mux2i_2"];
        for sense in ["negative_unate", "positive_unate"] {
            let stage = binate_stage(sense);
            assert_eq!(stage.group(), format!("S-Y:{sense}"));
            let timing = stage.timing(cell).unwrap();
            assert_eq!(timing.timing_sense.as_deref(), Some(sense));
        }
        assert!(binate_stage("non_unate").timing(cell).is_none());

        let positive = binate_stage("positive_unate");
        let negative = binate_stage("negative_unate");
        let timing = |input_edge, output_edge| StageTiming { input_edge, output_edge, slew_ps: 50.0, load_ff: 10.0 };
        assert!(check_edges(&positive, &timing(Edge::Rise, Edge::Rise)).is_ok());
        assert!(check_edges(&negative, &timing(Edge::Rise, Edge::Fall)).is_ok());
        assert!(check_edges(&positive, &timing(Edge::Rise, Edge::Fall)).unwrap_err().contains("positive_unate"));
        assert!(check_edges(&negative, &timing(Edge::Fall, Edge::Fall)).is_err());
    }

    #[test]
    fn a_stage_just_outside_its_tables_fails() {
        let cell = &library_cells()["sky130_fd_sc_hd__clkinv_8"];
        let stage = Stage {
            instance: "u1".to_string(),
            cell: cell.name.clone(),
            input_pin: "A".to_string(),
            output_pin: "Y".to_string(),
            output_net: "out".to_string(),
            sides: Vec::new(),
            sense: "negative_unate".to_string(),
            split: false,
            states: Vec::new(),
        };
        let tables: Vec<_> = cell.pin("Y").unwrap().timings[0].tables.iter().map(|(_, table)| table).collect();
        let slews = (
            tables.iter().map(|table| table.index_1[0]).fold(0.0, f64::max),
            tables.iter().map(|table| *table.index_1.last().unwrap()).fold(f64::INFINITY, f64::min),
        );
        let loads = (
            tables.iter().map(|table| table.index_2[0]).fold(0.0, f64::max),
            tables.iter().map(|table| *table.index_2.last().unwrap()).fold(f64::INFINITY, f64::min),
        );
        for (slew, load) in [(slews.0, loads.0), (slews.1, loads.1)] {
            assert!(check_range(cell, &stage, slew, load).is_ok(), "{slew} {load}");
        }
        for (slew, load) in [
            (slews.0 * 0.999, loads.0),
            (slews.1 * 1.001, loads.0),
            (slews.0, loads.0 * 0.999),
            (slews.0, loads.1 * 1.001),
        ] {
            assert!(check_range(cell, &stage, slew, load).unwrap_err().contains("outside the table range"));
        }
    }

    #[test]
    fn the_summary_ends_in_the_two_figures() {
        let outcome = EdgeOutcome {
            path: "chain".to_string(),
            edge: Edge::Rise,
            sta_ps: 105.0,
            spice_ps: 100.0,
            error_pct: 5.0,
            step_move_pct: 0.01,
            budget: None,
            stages: vec![StageChoice {
                instance: "u2".to_string(),
                arc: "A1-Y".to_string(),
                output_edge: Edge::Fall,
                slew: 0.1,
                load: 0.02,
                state: "A2=1 B1=0 B2=0 C1=0".to_string(),
            }],
        };
        let summary = Summary {
            outcomes: vec![outcome],
            probe_transients: 6,
            path_transients: 2,
            cache_hits: 0,
            budget_transients: 0,
            budget_hits: 0,
            seconds: 1.0,
            worst_error_pct: 5.0,
        };
        let lines = summary.lines();
        let count = lines.len();
        assert_eq!(lines[count - 2], "worst_error_pct = 5.000");
        assert_eq!(lines[count - 1], "goal_pct = 2.5");
        assert!(lines[..count - 2].iter().all(|line| !line.contains(" = ")), "{lines:#?}");
    }
}
