use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Serialize;

use crate::corner::{corner, Corner};
use crate::liberty::cell::{cell_info, CellInfo};
use crate::liberty::header::{read_header, Header};
use crate::liberty::parse::parse_file;
use crate::liberty::tree::Group;
use crate::liberty::write::{write_file_atomic, write_library_atomic};
use crate::logic::states::ArcKind;
use crate::measure::Edge;
use crate::reduce::{Bound, Dense, Grid, Objective};
use crate::spice::cache::{Cache, KeyContext};
use crate::spice::{Limits, Point, PointResult, Pool};
use crate::verify::{self, FreshPoint, GridReport};

mod bench;
mod by_hand;
mod capacitance;
mod library;
mod long_gate;
mod matching;
pub(crate) mod plan;
mod prune;
mod rebuild;
mod run;
mod steps;

pub use bench::{load_farads, netlist_path, write_netlists};
pub use by_hand::write_decks;
use capacitance::charge_figures;
pub use capacitance::{capacitance_by_ac, capacitance_by_charge};
pub use long_gate::{
    compare, largest_change, lengthen, long_gate_study, long_gate_table, transistors, ArcFigures, LongGateRow,
    LongGateStudy, DOUBLE_LENGTH, KIT_LENGTH,
};
pub use matching::{check_capacitance, matched_capacitance, off_state_capacitance, CapacitanceCheck, DRIVER};
use prune::grid_state_values;
pub use prune::{kept_states, prune_study, prune_table, pruned_distance, PruneArc, PRUNE_CHECK, STATE_MARGIN};
pub use rebuild::{committed_cells, rebuild, RebuiltArc, RebuiltCell};
pub use run::{probe, ProbeFigure, ProbeRequest};
pub use steps::{candidate_decks, step_study, study_table, StepCandidate, StepStudyRow, REFERENCE};

pub(crate) use bench::{arc_point, Bench, PointPlan};
use bench::{build_bench, capacitance_point, output_charge_point};
pub use bench::{StepEdge, StepRule, STEP_RULE};
use library::cell_library;
use matching::{build_match_bench, match_cases, output_cases, three_state_outputs};
use plan::{fresh_draws, plan_arcs, ArcPlan};
pub(crate) use run::{load_cell, settle};
use run::{point_values, run_points, EDGES};

// SETTINGS

/// Transient count limits, fixed so that the cache key stays stable.
pub const SPICE_LIMITS: Limits = Limits { max_points: 200_000, max_worker_exits: 8, tries: 2 };
/// Re-runs of an unsettled point, each with twice the window.
pub const SETTLE_RETRIES: usize = 3;
/// Bump when a measurement definition changes, so old cache entries miss.
pub const MEASUREMENT_VERSION: u32 = 2; // 2: one transient an edge, every output loaded
pub const SURFACES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

#[derive(Clone, Debug)]
pub struct Settings {
    pub corner: String,
    pub cells: Vec<String>,
    pub dense: usize,
    pub fresh: usize,
    pub largest: usize,
    pub jobs: usize,
    pub objective: Objective,
    pub seed: u64,
    pub build: PathBuf,
    pub decks: PathBuf,
    pub limits_file: PathBuf,
    pub exe: PathBuf,
}

impl Settings {
    /// The defaults of `hulltab characterize`, which a rebuild keeps so that its header
    /// (the table templates up to `largest`) equals the release's.
    pub fn release(corner: String, build: PathBuf, exe: PathBuf, jobs: usize) -> Settings {
        Settings {
            corner,
            cells: Vec::new(),
            dense: 50,
            fresh: 64,
            largest: 12,
            jobs,
            objective: Objective::Max,
            seed: 1,
            build,
            decks: PathBuf::from("decks"),
            limits_file: PathBuf::from("signoff/hulltab.limits.toml"),
            exe,
        }
    }

    /// Settings for probes and tests at the tt corner: the project's decks and limits, and
    /// this binary as the worker.
    pub fn probe(build: PathBuf, exe: PathBuf, jobs: usize) -> Settings {
        Settings { dense: 2, fresh: 1, largest: 2, ..Settings::release("tt".to_string(), build, exe, jobs) }
    }
}

/// The acceptance bound of the specification, from the locked limits file.
pub fn read_bound(path: &Path) -> Result<(f64, f64), String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let table: toml::Table = text.parse().map_err(|error| format!("{}: {error}", path.display()))?;
    let limits = table
        .get("limits")
        .and_then(|value| value.as_table())
        .ok_or_else(|| format!("{}: no [limits] table", path.display()))?;
    let number = |key: &str| -> Result<f64, String> {
        let value = limits.get(key).ok_or_else(|| format!("{}: missing limits.{key}", path.display()))?;
        value
            .as_float()
            .or_else(|| value.as_integer().map(|integer| integer as f64))
            .filter(|number| number.is_finite() && *number > 0.0)
            .ok_or_else(|| format!("{}: limits.{key} is not a positive number", path.display()))
    };
    Ok((number("arc_error_pct")?, number("arc_error_ps")?))
}

// REPORTS

/// Input pin capacitance in Liberty units: delay-matched (written) and by charge over the
/// swing (reported beside it), with the conditions of the match.
#[derive(Clone, Debug, Serialize)]
pub struct PinReport {
    pub pin: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub charge_rise: f64,
    pub charge_fall: f64,
    pub driver: String,
    pub driver_slew: f64,
    pub driver_load_rise: f64, // beside the pin, on the driver's output
    pub driver_load_fall: f64,
    pub output_load: f64,
    pub side_state: String,
    pub probes: usize,
    /// An input's slow-edge match and lone limit of each edge; the written figure of each edge
    /// is the smaller.
    #[serde(skip_serializing_if = "Option::is_none")]
    pub limited: Option<LimitedFigures>,
    /// A three-state output's figures in each state that turns its driver off; the written
    /// figure of each edge is the larger.
    #[serde(skip_serializing_if = "Vec::is_empty")]
    pub off_states: Vec<OffState>,
}

/// The two figures that an input's written capacitance is chosen from, in Liberty units.
#[derive(Clone, Debug, Serialize)]
pub struct LimitedFigures {
    pub pin_slew: f64, // of the slow-edge match, Liberty time units
    pub slow_rise: f64,
    pub slow_fall: f64,
    pub limit_driver: String,
    pub limit_slew: f64, // the limit driver's input slew
    pub limit_rise: f64,
    pub limit_fall: f64,
}

/// Delay-matched and charge capacitance of a three-state output in one off state.
#[derive(Clone, Debug, Serialize)]
pub struct OffState {
    pub state: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub charge_rise: f64,
    pub charge_fall: f64,
}

#[derive(Clone, Debug, Serialize)]
pub struct ArcReport {
    pub arc: String,
    pub related_pin: String,
    pub output: String,
    pub timing_sense: String,
    pub side_states: usize,
    pub state_margin: f64,
    pub kept_states: Vec<String>, // carried onto the dense grid
    pub transients_saved: usize,
    pub prune_check: Option<f64>, // dropped states against the kept worst, of the bound
    pub restored: bool,           // run again with every state after the check
    pub dense_size: [usize; 2],
    pub fresh_points: usize,
    pub grids: Vec<GridReport>,
    pub written: Option<String>,
    pub worst: Option<f64>,
    pub left_out: Option<String>,
}

impl ArcReport {
    /// The report of an arc before any grid is scored.
    pub(super) fn planned(plan: &ArcPlan, fresh_points: usize) -> ArcReport {
        ArcReport {
            arc: plan.title(),
            related_pin: plan.related_pin.clone(),
            output: plan.output.clone(),
            timing_sense: plan.timing_sense.clone(),
            side_states: plan.states.len(),
            state_margin: STATE_MARGIN,
            kept_states: plan.states.iter().map(run::state_name).collect(),
            transients_saved: 0,
            prune_check: None,
            restored: false,
            dense_size: [plan.slews.len(), plan.loads.len()],
            fresh_points,
            grids: Vec::new(),
            written: None,
            worst: None,
            left_out: None,
        }
    }
}

/// The load an output carries in every transient that times another output.
#[derive(Clone, Debug, Serialize)]
pub struct IdleLoad {
    pub output: String,
    pub load: f64,
}

#[derive(Clone, Debug, Serialize)]
pub struct CellReport {
    pub cell: String,
    pub corner: String,
    pub dense: usize,
    pub fresh: usize,
    pub seed: u64,
    pub objective: String,
    pub bound_pct: f64,
    pub bound_ps: f64,
    pub simulations: usize,
    pub cache_hits: usize,
    pub measurement_version: u32,
    pub idle_loads: Vec<IdleLoad>,
    pub pins: Vec<PinReport>,
    pub arcs: Vec<ArcReport>,
    pub written: bool,
    pub left_out: Option<String>,
}

// CHARACTERISATION

pub(super) struct ArcOutcome {
    pub(super) report: ArcReport,
    pub(super) tables: Option<(Vec<f64>, Vec<f64>, Vec<Vec<Vec<f64>>>)>,
}

pub fn characterize(settings: &Settings) -> Result<Vec<CellReport>, String> {
    crate::progress::start_clock();
    let (pct, ps) = read_bound(&settings.limits_file)?;
    let corner = corner(&settings.corner)?;
    let kit = parse_file(&corner.liberty).map_err(|error| error.to_string())?;
    let header = read_header(&kit)?;
    let bound = Bound { pct, floor: ps * 1e-12 / header.time_unit };

    // SETTINGS AGAINST THE KIT
    for cell in &settings.cells {
        check_largest(&plan_arcs(&cell_info(&kit, cell)?, settings.dense)?, settings.largest, cell)?;
    }

    let run_root = settings.build.join("run");
    let init: Vec<String> = Vec::new();
    let mut pool = Pool::new(&settings.exe, settings.jobs, &run_root, SPICE_LIMITS.clone(), &init)?;
    let (cache, context) = open_cache(settings, &corner, &pool)?;

    let mut reports = Vec::new();
    for cell in &settings.cells {
        let info = cell_info(&kit, cell)?;
        let simulations_before = pool.simulations();
        let hits_before = pool.cache_hits();
        pool.begin_progress(&format!("characterize {cell}"));
        let report =
            characterize_cell(settings, &corner, &kit, &header, &bound, &info, &mut pool, &cache, &context, (pct, ps));
        let mut report = report?;
        pool.end_progress();
        report.simulations = pool.simulations() - simulations_before;
        report.cache_hits = pool.cache_hits() - hits_before;
        let report_path = settings.build.join("report").join(&settings.corner).join(format!("{cell}.json"));
        let text = serde_json::to_string_pretty(&report).map_err(|error| error.to_string())?;
        write_file_atomic(&report_path, &text).map_err(|error| format!("{}: {error}", report_path.display()))?;
        reports.push(report);
    }
    Ok(reports)
}

/// The project's ngspice cache and the key context of every point run for a corner.
pub(super) fn open_cache(settings: &Settings, corner: &Corner, pool: &Pool) -> Result<(Cache, KeyContext), String> {
    let folder = settings.build.join("cache");
    std::fs::create_dir_all(&folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let cache = Cache::open(&folder.join("ngspice.sqlite"))?;
    let context = KeyContext::new(
        &corner.models,
        &corner.section,
        Vec::new(),
        pool.version().to_string(),
        SPICE_LIMITS.clone(),
        MEASUREMENT_VERSION,
    )?;
    Ok((cache, context))
}

/// Refuses a largest table size below a kit table's larger side, where the reduction could
/// never start at the kit's size.
fn check_largest(plans: &[ArcPlan], largest: usize, cell: &str) -> Result<(), String> {
    for plan in plans {
        let kit_size = plan.kit_slews.len().max(plan.kit_loads.len());
        if largest < kit_size {
            return Err(format!(
                "--largest {largest} is below the kit's {} by {} table of {cell}/{}",
                plan.kit_slews.len(),
                plan.kit_loads.len(),
                plan.name
            ));
        }
    }
    Ok(())
}

/// What one transient of a cell is for. The roles of one point are listed side state by side
/// state, each with the related pin rising and then falling (EDGES).
enum Role {
    Dense { arc: usize, row: usize, col: usize, state: usize, edge: Edge, slew: f64, load: f64 },
    Fresh { arc: usize, index: usize, state: usize, edge: Edge, slew: f64, load: f64 },
    Capacitance { pin: String, arc: usize, edge: Edge, slew: f64 },
}

/// The transients of one cell, grouped: per arc, each grid point's and each fresh point's
/// results (two a side state), and the measured pins.
pub(super) struct CellRuns {
    pub(super) dense: Vec<BTreeMap<(usize, usize), Vec<PointResult>>>,
    pub(super) fresh: Vec<BTreeMap<usize, Vec<PointResult>>>,
    pub(super) pins: Vec<PinReport>,
    pub(super) failure: Option<String>,
}

/// A kit cell with its corner, header and testbench, as every run of the cell uses them.
pub(super) struct CellSetup<'a> {
    pub(super) settings: &'a Settings,
    pub(super) corner: &'a Corner,
    pub(super) kit: &'a Group,
    pub(super) header: &'a Header,
    pub(super) info: &'a CellInfo,
    pub(super) bench: &'a Bench,
}

/// Simulates every arc at each point of its `slews` by `loads` grid and at its fresh points,
/// in each of its side states and both edges, and measures each input pin's capacitance when
/// `pins` is set.
pub(super) fn run_cell(
    setup: &CellSetup,
    plans: &[ArcPlan],
    fresh: &[Vec<(f64, f64)>],
    pins: bool,
    pool: &mut Pool,
    cache: &Cache,
    context: &KeyContext,
) -> Result<CellRuns, String> {
    let CellSetup { info, bench, .. } = *setup;

    // POINT LIST
    let mut roles = Vec::new();
    for (arc, plan) in plans.iter().enumerate() {
        let fresh_loads: Vec<f64> = fresh[arc].iter().map(|&(_, load)| load).collect();
        bench.check_loads(plan, &plan.loads).and_then(|()| bench.check_loads(plan, &fresh_loads))?;
        for (row, &slew) in plan.slews.iter().enumerate() {
            for (col, &load) in plan.loads.iter().enumerate() {
                for state in 0..plan.states.len() {
                    for &edge in &plan.edges {
                        roles.push(Role::Dense { arc, row, col, state, edge, slew, load });
                    }
                }
            }
        }
        for (index, &(slew, load)) in fresh[arc].iter().enumerate() {
            for state in 0..plan.states.len() {
                for &edge in &plan.edges {
                    roles.push(Role::Fresh { arc, index, state, edge, slew, load });
                }
            }
        }
    }
    for pin in bench.inputs.iter().filter(|_| pins) {
        let arc = plans
            .iter()
            .position(|plan| &plan.related_pin == pin)
            .ok_or_else(|| format!("{}: input {pin} has no arc, so its capacitance has no side state", info.name))?;
        bench.check_loads(&plans[arc], &plans[arc].kit_loads[..1])?;
        let slew = plans[arc].kit_slews[plans[arc].kit_slews.len() / 2];
        for edge in EDGES {
            roles.push(Role::Capacitance { pin: pin.clone(), arc, edge, slew });
        }
    }

    let render = |index: usize, scale: f64| -> Point {
        match &roles[index] {
            Role::Dense { arc, state, edge, slew, load, .. } | Role::Fresh { arc, state, edge, slew, load, .. } => {
                let point = PointPlan { edge: *edge, slew: *slew, load: *load, scale, rule: STEP_RULE };
                arc_point(bench, &plans[*arc], &plans[*arc].states[*state], &point)
            }
            Role::Capacitance { arc, edge, slew, .. } => capacitance_point(bench, &plans[*arc], *edge, *slew, scale),
        }
    };
    let results = run_points(pool, Some((cache, context)), &bench.circuit, &render, roles.len())?;

    // CAPACITANCE
    // Only when asked, because the match testbench reads the kit's whole SPICE file.
    let (pins, failure) = match pins {
        true => measure_pins(setup, plans, &roles, &results, pool, cache, context)?,
        false => (Vec::new(), None),
    };

    // PER-ARC POINTS
    let mut dense = vec![BTreeMap::new(); plans.len()];
    let mut fresh_results = vec![BTreeMap::new(); plans.len()];
    for (role, result) in roles.iter().zip(results) {
        match role {
            Role::Dense { arc, row, col, .. } => dense[*arc].entry((*row, *col)).or_insert_with(Vec::new).push(result),
            Role::Fresh { arc, index, .. } => fresh_results[*arc].entry(*index).or_insert_with(Vec::new).push(result),
            Role::Capacitance { .. } => {}
        }
    }
    Ok(CellRuns { dense, fresh: fresh_results, pins, failure })
}

/// Delay-matched and charge capacitance of every input pin, from the charge runs among
/// `results` and the match testbench, with the reason of any pin that failed.
fn measure_pins(
    setup: &CellSetup,
    plans: &[ArcPlan],
    roles: &[Role],
    results: &[PointResult],
    pool: &mut Pool,
    cache: &Cache,
    context: &KeyContext,
) -> Result<(Vec<PinReport>, Option<String>), String> {
    let CellSetup { settings, header, bench, .. } = *setup;
    let mut pins: Vec<PinReport> = Vec::new();
    let mut failure: Option<String> = None;
    let mut charges: BTreeMap<&str, Vec<&PointResult>> = BTreeMap::new();
    for (role, result) in roles.iter().zip(results) {
        if let Role::Capacitance { pin, .. } = role {
            charges.entry(pin.as_str()).or_default().push(result);
        }
    }
    let bound = read_bound(&settings.limits_file)?;
    let figures = matching::input_figures(setup, plans, pool, Some((cache, context)), bound)?;
    for pin in &bench.inputs {
        let Some(runs) = charges.get(pin.as_str()) else {
            failure = Some(format!("pin {pin}: no charge run"));
            continue;
        };
        let charge = match charge_figures(runs, header.capacitance_unit) {
            Ok(charge) => charge,
            Err(error) => {
                failure = Some(format!("pin {pin}: {error}"));
                continue;
            }
        };
        let Some(found) = figures.iter().find(|found| &found.pin == pin) else {
            failure = Some(format!("pin {pin}: no capacitance match"));
            continue;
        };
        let report = || -> Result<PinReport, String> {
            let [slow_rise, slow_fall] = [&found.edges[0].slow, &found.edges[1].slow].map(|found| found.as_ref());
            let [limit_rise, limit_fall] = [&found.edges[0].limit, &found.edges[1].limit].map(|found| found.as_ref());
            let (slow_rise, slow_fall) = (slow_rise.map_err(String::clone)?, slow_fall.map_err(String::clone)?);
            let (limit_rise, limit_fall) = (limit_rise.map_err(String::clone)?, limit_fall.map_err(String::clone)?);
            let [rise_case, fall_case] = &found.slow_case;
            let unit = header.capacitance_unit;
            Ok(PinReport {
                pin: pin.clone(),
                rise_capacitance: found.rise()?,
                fall_capacitance: found.fall()?,
                charge_rise: charge.0,
                charge_fall: charge.1,
                driver: DRIVER.cell.to_string(),
                driver_slew: rise_case.slew,
                driver_load_rise: rise_case.driver_load,
                driver_load_fall: fall_case.driver_load,
                output_load: rise_case.load,
                side_state: run::state_name(&rise_case.state),
                probes: slow_rise.probes + slow_fall.probes + limit_rise.probes + limit_fall.probes,
                limited: Some(LimitedFigures {
                    pin_slew: rise_case.pin_slew.ok_or("a slow-edge case without its pin slew")?,
                    slow_rise: slow_rise.capacitance / unit,
                    slow_fall: slow_fall.capacitance / unit,
                    limit_driver: matching::CHECK_DRIVER.cell.to_string(),
                    limit_slew: found.limit_slew,
                    limit_rise: limit_rise.capacitance / unit,
                    limit_fall: limit_fall.capacitance / unit,
                }),
                off_states: Vec::new(),
            })
        };
        match report() {
            Ok(report) => pins.push(report),
            Err(error) => failure = Some(format!("pin {pin}: {error}")),
        }
    }

    Ok((pins, failure))
}

/// Delay-matched capacitance of every three-state output whose load index holds it, with the
/// driver off in each state that turns it off, and the charge over the swing beside it. The
/// mean of the states is taken for each edge: OpenSTA adds one figure to the net for every
/// driver of a bus, in whichever state its inputs hold it.
pub(super) fn measure_outputs(
    setup: &CellSetup,
    plans: &[ArcPlan],
    pool: &mut Pool,
    cache: &Cache,
    context: &KeyContext,
) -> Result<Vec<PinReport>, String> {
    let CellSetup { settings, corner, kit, header, info, bench } = *setup;
    let outputs = three_state_outputs(plans);
    if outputs.is_empty() {
        return Ok(Vec::new());
    }
    let matching = build_match_bench(settings, corner, kit, header, info, bench, &DRIVER, &outputs)?;
    let driver_slew = matching.driver_slews[matching.driver_slews.len() / 2];
    let cases = output_cases(&matching, info, plans, driver_slew, header)?;
    let matched = match_cases(pool, Some((cache, context)), &matching, bench, &cases, None)?;
    let slew_of = |output: &str| {
        let plan = plans.iter().find(|plan| plan.output == output).expect("output_cases found an arc of each output");
        plan.kit_slews[plan.kit_slews.len() / 2]
    };
    let render = |index: usize, scale: f64| {
        let case = &cases[index];
        output_charge_point(bench, &case.pin, &case.state, case.edge, slew_of(&case.pin), scale)
    };
    let charges = run_points(pool, Some((cache, context)), &bench.circuit, &render, cases.len())?;

    let mut reports = Vec::new();
    for output in &outputs {
        let mut off_states = Vec::new();
        let mut state_cases = Vec::new();
        let indices: Vec<usize> = (0..cases.len()).filter(|&index| &cases[index].pin == output).collect();
        for pair in indices.chunks(2) {
            let [rise, fall] = pair else { return Err(format!("{}/{output}: an odd count of matches", info.name)) };
            if cases[*rise].edge != EDGES[0] || cases[*fall].edge != EDGES[1] {
                return Err(format!("{}/{output}: capacitance matches out of edge order", info.name));
            }
            let state = run::state_name(&cases[*rise].state);
            let context = |error: &String| format!("{}/{output} in {state}: {error}", info.name);
            let rise_match = matched[*rise].as_ref().map_err(context)?;
            let fall_match = matched[*fall].as_ref().map_err(context)?;
            let charge = charge_figures(&[&charges[*rise], &charges[*fall]], header.capacitance_unit)
                .map_err(|error| context(&error))?;
            off_states.push(OffState {
                state: state.clone(),
                rise_capacitance: rise_match.capacitance / header.capacitance_unit,
                fall_capacitance: fall_match.capacitance / header.capacitance_unit,
                charge_rise: charge.0,
                charge_fall: charge.1,
            });
            state_cases.push((&cases[*rise], &cases[*fall]));
        }
        let mean = |pick: fn(&OffState) -> f64| {
            let figures: Vec<f64> = off_states.iter().map(pick).collect();
            matching::off_state_mean(&figures).map_err(|error| format!("{}/{output}: {error}", info.name))
        };
        // Every state's case of one edge has the same driver load, which is set by the edge.
        let (rise_case, fall_case) = state_cases.first().ok_or(format!("{}/{output}: no off state", info.name))?;
        let names: Vec<&str> = off_states.iter().map(|state| state.state.as_str()).collect();
        reports.push(PinReport {
            pin: output.clone(),
            rise_capacitance: mean(|state| state.rise_capacitance)?,
            fall_capacitance: mean(|state| state.fall_capacitance)?,
            charge_rise: mean(|state| state.charge_rise)?,
            charge_fall: mean(|state| state.charge_fall)?,
            driver: DRIVER.cell.to_string(),
            driver_slew,
            driver_load_rise: rise_case.driver_load,
            driver_load_fall: fall_case.driver_load,
            output_load: 0.0,
            side_state: format!("mean of {}", names.join(", ")),
            probes: indices.iter().filter_map(|&index| matched[index].as_ref().ok()).map(|found| found.probes).sum(),
            limited: None,
            off_states: off_states.clone(),
        });
    }
    Ok(reports)
}

/// Writes the cell's library when nothing failed and at least one arc has tables, and
/// otherwise removes a file left by an earlier run. Returns the reason the cell is left out.
pub(super) fn write_cell(
    setup: &CellSetup,
    plans: &[ArcPlan],
    outcomes: &[ArcOutcome],
    pins: &[PinReport],
    failure: Option<String>,
    folder: &Path,
) -> Result<Option<String>, String> {
    let mut failure = failure;
    if failure.is_none() && !outcomes.iter().any(|outcome| outcome.tables.is_some()) {
        failure = Some("every arc missed the held-out bound or failed".to_string());
    }
    let cell_file = folder.join(format!("{}.lib", setup.info.name));
    if failure.is_none() {
        let library = cell_library(setup.kit, setup.info, plans, outcomes, pins, setup.settings)?;
        write_library_atomic(&cell_file, &library)?;
    } else if cell_file.exists() {
        std::fs::remove_file(&cell_file).map_err(|error| format!("{}: {error}", cell_file.display()))?;
    }
    Ok(failure)
}

#[allow(clippy::too_many_arguments)]
fn characterize_cell(
    settings: &Settings,
    corner: &Corner,
    kit: &Group,
    header: &Header,
    bound: &Bound,
    info: &CellInfo,
    pool: &mut Pool,
    cache: &Cache,
    context: &KeyContext,
    limits: (f64, f64),
) -> Result<CellReport, String> {
    let mut bench = build_bench(settings, corner, header, info)?;
    let plans = plan_arcs(info, settings.dense)?;

    // THREE-STATE OUTPUT CAPACITANCE
    // Measured first, because the external load of every point of such an output is its
    // index less this figure.
    let outputs = measure_outputs(
        &CellSetup { settings, corner, kit, header, info, bench: &bench },
        &plans,
        pool,
        cache,
        context,
    )?;
    bench.own_capacitance =
        outputs.iter().map(|pin| (pin.pin.clone(), [pin.rise_capacitance, pin.fall_capacitance])).collect();
    let plans = plan::on_own_capacitance(&plans, info, &bench.own_capacitance, settings.dense)?;
    let fresh: Vec<Vec<(f64, f64)>> =
        plans.iter().map(|plan| fresh_draws(plan, settings.fresh, settings.seed)).collect();
    let setup = CellSetup { settings, corner, kit, header, info, bench: &bench };

    // KIT GRID AND FRESH POINTS, EVERY SIDE STATE
    // Each state of an enable or disable group is the only one to fill its table, so none is dropped.
    let on_kit: Vec<ArcPlan> = plans.iter().map(ArcPlan::on_kit_grid).collect();
    let first = run_cell(&setup, &on_kit, &fresh, false, pool, cache, context)?;
    let mut prunes = Vec::new();
    for (plan, results) in on_kit.iter().zip(&first.dense) {
        let kept = match plan.kind {
            ArcKind::Combinational => grid_state_values(plan, results, header.time_unit)
                .and_then(|values| kept_states(&values, bound, STATE_MARGIN)),
            _ => point_check(plan, results, header.time_unit).map(|()| (0..plan.states.len()).collect()),
        };
        prunes.push(kept);
    }

    // DENSE GRID, KEPT SIDE STATES
    // An arc whose kit points failed has nothing to carry, and is left out below.
    let pruned: Vec<ArcPlan> =
        plans.iter().zip(&prunes).map(|(plan, kept)| plan.with_states(kept.as_deref().unwrap_or(&[]))).collect();
    let no_fresh = vec![Vec::new(); plans.len()];
    let second = run_cell(&setup, &pruned, &no_fresh, false, pool, cache, context)?;

    let mut outcomes = Vec::new();
    for (arc, plan) in plans.iter().enumerate() {
        let outcome = match &prunes[arc] {
            Ok(kept) => {
                let runs = ArcRuns { kept, dense: &second.dense[arc], fresh: &first.fresh[arc], draws: &fresh[arc] };
                arc_outcome(settings, header, bound, info, plan, &pruned[arc], &runs)?
            }
            Err(error) => {
                let mut report = ArcReport::planned(plan, fresh[arc].len());
                report.kept_states = Vec::new();
                report.left_out = Some(format!("{}/{}: kit grid: {error}", info.name, plan.title()));
                ArcOutcome { report, tables: None }
            }
        };
        outcomes.push(outcome);
    }

    // WRITTEN INDICES, DROPPED SIDE STATES
    // A dropped state can overtake the kept ones between kit points, so it is simulated at
    // every written index, and an arc where it or a fresh point lies more than PRUNE_CHECK
    // above the kept worst is run again with every state.
    let mut checks = Vec::new();
    for (arc, plan) in plans.iter().enumerate() {
        let written = outcomes[arc].tables.as_ref().map(|(slews, loads, _)| (slews.as_slice(), loads.as_slice()));
        checks.push(match &prunes[arc] {
            Ok(kept) => prune::check_plan(plan, kept, written),
            Err(_) => plan.with_states(&[]),
        });
    }
    let third = run_cell(&setup, &checks, &no_fresh, false, pool, cache, context)?;
    let mut restore = vec![false; plans.len()];
    for (arc, plan) in plans.iter().enumerate() {
        let Ok(kept) = &prunes[arc] else { continue };
        if checks[arc].states.is_empty() {
            continue;
        }
        let distance = prune::written_check(
            plan,
            kept,
            &second.dense[arc],
            &checks[arc],
            &third.dense[arc],
            &first.fresh[arc],
            header.time_unit,
            bound,
        );
        let report = &mut outcomes[arc].report;
        match distance {
            Ok(distance) => {
                report.prune_check = Some(distance);
                restore[arc] = distance > PRUNE_CHECK;
            }
            Err(error) => {
                report.written = None;
                report.left_out = Some(format!("{}/{}: side-state check: {error}", info.name, plan.title()));
                outcomes[arc].tables = None;
            }
        }
    }

    // RESTORED ARCS, EVERY SIDE STATE
    if restore.contains(&true) {
        let every: Vec<ArcPlan> = plans
            .iter()
            .zip(&restore)
            .map(|(plan, &again)| if again { plan.clone() } else { plan.with_states(&[]) })
            .collect();
        let fourth = run_cell(&setup, &every, &no_fresh, false, pool, cache, context)?;
        for (arc, plan) in plans.iter().enumerate().filter(|(arc, _)| restore[*arc]) {
            let all: Vec<usize> = (0..plan.states.len()).collect();
            let runs = ArcRuns { kept: &all, dense: &fourth.dense[arc], fresh: &first.fresh[arc], draws: &fresh[arc] };
            let checked = outcomes[arc].report.prune_check;
            let mut outcome = arc_outcome(settings, header, bound, info, plan, plan, &runs)?;
            outcome.report.prune_check = checked;
            outcome.report.restored = true;
            outcomes[arc] = outcome;
        }
    }

    // PIN CAPACITANCE
    // Measured last, because the match testbench is another circuit and each switch between
    // circuits loads the models again in every worker.
    let no_points: Vec<ArcPlan> =
        plans.iter().map(|plan| ArcPlan { slews: Vec::new(), loads: Vec::new(), ..plan.clone() }).collect();
    let measured = run_cell(&setup, &no_points, &no_fresh, true, pool, cache, context)?;

    let folder = settings.build.join("cells").join(&settings.corner);
    let mut pins = measured.pins;
    pins.extend(outputs);
    let failure = write_cell(&setup, &plans, &outcomes, &pins, measured.failure, &folder)?;

    Ok(CellReport {
        cell: info.name.clone(),
        corner: settings.corner.clone(),
        dense: settings.dense,
        fresh: settings.fresh,
        seed: settings.seed,
        objective: format!("{:?}", settings.objective).to_lowercase(),
        bound_pct: limits.0,
        bound_ps: limits.1,
        simulations: 0,
        cache_hits: 0,
        measurement_version: MEASUREMENT_VERSION,
        idle_loads: bench
            .idle_loads
            .iter()
            .map(|(output, load)| IdleLoad { output: output.clone(), load: *load })
            .collect(),
        pins,
        arcs: outcomes.into_iter().map(|outcome| outcome.report).collect(),
        written: failure.is_none(),
        left_out: failure,
    })
}

/// Every point of an arc's grid gives its four figures, as a kit-grid run must before the
/// dense grid is run.
fn point_check(
    plan: &ArcPlan,
    results: &BTreeMap<(usize, usize), Vec<PointResult>>,
    time_unit: f64,
) -> Result<(), String> {
    surfaces(plan, results, time_unit).map(|_| ())
}

/// The worst side state of each surface at every point of the arc's grid.
pub(super) fn surfaces(
    plan: &ArcPlan,
    dense_results: &BTreeMap<(usize, usize), Vec<PointResult>>,
    time_unit: f64,
) -> Result<Vec<Vec<Vec<f64>>>, String> {
    let mut surfaces = vec![vec![vec![0.0; plan.loads.len()]; plan.slews.len()]; 4];
    for row in 0..plan.slews.len() {
        for col in 0..plan.loads.len() {
            let results = dense_results.get(&(row, col)).ok_or("dense point missing")?;
            let refs: Vec<&PointResult> = results.iter().collect();
            let values = point_values(&refs, &plan.states, &plan.edges, time_unit)
                .map_err(|error| format!("point slew {} load {}: {error}", plan.slews[row], plan.loads[col]))?;
            for (surface, value) in values.iter().enumerate() {
                surfaces[surface][row][col] = *value;
            }
        }
    }
    Ok(surfaces)
}

/// The runs of one arc: the dense grid in the kept side states, and the fresh points in every
/// side state.
struct ArcRuns<'a> {
    kept: &'a [usize],
    dense: &'a BTreeMap<(usize, usize), Vec<PointResult>>,
    fresh: &'a BTreeMap<usize, Vec<PointResult>>,
    draws: &'a [(f64, f64)],
}

/// `plan` has every side state of the arc and `pruned` only the kept ones.
fn arc_outcome(
    settings: &Settings,
    header: &Header,
    bound: &Bound,
    info: &CellInfo,
    plan: &ArcPlan,
    pruned: &ArcPlan,
    runs: &ArcRuns,
) -> Result<ArcOutcome, String> {
    let (dense_results, fresh_results, fresh_draws) = (runs.dense, runs.fresh, runs.draws);
    let mut report = ArcReport::planned(plan, fresh_draws.len());
    report.kept_states = pruned.states.iter().map(run::state_name).collect();
    let dense_points = plan.slews.len() * plan.loads.len();
    let kit_points = plan.kit_slews.len() * plan.kit_loads.len();
    report.transients_saved = prune::transients_saved(plan.states.len(), runs.kept.len(), dense_points, kit_points);
    let outcome = (|| -> Result<(String, f64, Grid, Dense, Vec<GridReport>), String> {
        let surfaces = surfaces(pruned, dense_results, header.time_unit)?;
        let dense = Dense { slews: plan.slews.clone(), loads: plan.loads.clone(), surfaces };
        let mut fresh = Vec::new();
        for (index, &(slew, load)) in fresh_draws.iter().enumerate() {
            let results: Vec<&PointResult> = fresh_results.get(&index).ok_or("fresh point missing")?.iter().collect();
            let values = point_values(&results, &plan.states, &plan.edges, header.time_unit)
                .map_err(|error| format!("fresh point slew {slew} load {load}: {error}"))?;
            fresh.push(FreshPoint { slew, load, values: values.to_vec() });
        }
        let (written, worst, grid, grids) = verify::reduce_and_verify(
            &dense,
            bound,
            &fresh,
            &plan.kit_slews,
            &plan.kit_loads,
            settings.largest,
            settings.objective,
        )?;
        Ok((written, worst, grid, dense, grids))
    })();

    match outcome {
        Ok((written, worst, grid, dense, grids)) => {
            report.grids = grids;
            report.worst = Some(worst);
            if worst <= verify::GATE {
                report.written = Some(written);
                let tables = crate::reduce::reduced_tables(&dense, &grid);
                let slews = grid.rows.iter().map(|&row| dense.slews[row]).collect();
                let loads = grid.cols.iter().map(|&col| dense.loads[col]).collect();
                Ok(ArcOutcome { report, tables: Some((slews, loads, tables)) })
            } else {
                report.left_out = Some(format!("worst held-out error {worst:.3} of the bound"));
                Ok(ArcOutcome { report, tables: None })
            }
        }
        Err(error) => {
            let message = format!("{}/{}: {error}", info.name, plan.title());
            // A traceback fault stops the run, so it is never absorbed as a left-out arc.
            if error.contains("traced table mismatch") {
                return Err(message);
            }
            report.left_out = Some(message);
            Ok(ArcOutcome { report, tables: None })
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn largest_below_the_kit_size_is_refused() {
        let corner = corner("tt").unwrap();
        let kit = parse_file(&corner.liberty).unwrap();
        let cell = "sky130_fd_sc_hd__clkinv_8";
        let mut plans = plan_arcs(&cell_info(&kit, cell).unwrap(), 3).unwrap();
        assert!(check_largest(&plans, 7, cell).is_ok());
        let error = check_largest(&plans, 6, cell).unwrap_err();
        assert!(error.contains("7 by 7"), "{error}");
        plans[0].kit_loads.push(0.1);
        assert!(check_largest(&plans, 7, cell).is_err(), "a 7 by 8 kit table needs 8");
        assert!(check_largest(&plans, 8, cell).is_ok());
    }

    #[test]
    fn bound_read_from_limits() {
        let folder = std::env::temp_dir().join(format!("hulltab-limits-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let good = folder.join("good.toml");
        std::fs::write(&good, "[limits]\narc_error_pct = 5\narc_error_ps = 2\n").unwrap();
        assert_eq!(read_bound(&good).unwrap(), (5.0, 2.0));
        let missing = folder.join("missing.toml");
        std::fs::write(&missing, "[limits]\narc_error_pct = 5\n").unwrap();
        assert!(read_bound(&missing).is_err());
        let garbled = folder.join("garbled.toml");
        std::fs::write(&garbled, "[limits\narc_error_pct = 5\n").unwrap();
        assert!(read_bound(&garbled).is_err());
        assert!(read_bound(&folder.join("absent.toml")).is_err());
    }
}
