use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Arc;

use serde::Serialize;

use crate::cell::arcs::{side_states, worst_of, SideState};
use crate::corner::{corner, Corner};
use crate::deck;
use crate::liberty::cell::{cell_info, CellInfo, PinInfo, TimingInfo};
use crate::liberty::header::{header_statements, ramp_full_swing_factor, read_header, Header};
use crate::liberty::parse::parse_file;
use crate::liberty::table::Table2;
use crate::liberty::tree::{Group, Statement, Value};
use crate::liberty::write::{write_file_atomic, write_string};
use crate::measure::{Edge, Figures, InputEdge, Measurement};
use crate::reduce::{Bound, Dense, Grid, Objective};
use crate::spice::cache::{Cache, KeyContext};
use crate::spice::pool::{Limits, Pool, Task};
use crate::spice::{Circuit, Point, PointError, PointResult};
use crate::verify::{self, FreshPoint, GridReport};

// SETTINGS

/// Transient count limits, fixed so that the cache key stays stable.
pub const SPICE_LIMITS: Limits = Limits { max_points: 200_000, max_worker_exits: 8, tries: 2 };
/// Re-runs of an unsettled point, each with twice the window.
pub const SETTLE_RETRIES: usize = 3;
/// Bump when a measurement definition changes, so old cache entries miss.
pub const MEASUREMENT_VERSION: u32 = 1;
pub const GROWTH_TARGET: f64 = 0.8;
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
    /// Settings for probes and tests at the tt corner: the project's decks and limits, and
    /// this binary as the worker.
    pub fn probe(build: PathBuf, exe: PathBuf, jobs: usize) -> Settings {
        Settings {
            corner: "tt".to_string(),
            cells: Vec::new(),
            dense: 2,
            fresh: 1,
            largest: 2,
            jobs,
            objective: Objective::Max,
            seed: 1,
            build,
            decks: PathBuf::from("decks"),
            limits_file: PathBuf::from("signoff/hulltab.limits.toml"),
            exe,
        }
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

// NETLISTS

pub fn netlist_path(build: &Path, cell: &str) -> PathBuf {
    build.join("netlists").join(format!("{cell}.spice"))
}

pub fn write_netlists(build: &Path, corner_name: &str, cells: &[String]) -> Result<(), String> {
    let corner = corner(corner_name)?;
    let spice =
        std::fs::read_to_string(&corner.spice).map_err(|error| format!("{}: {error}", corner.spice.display()))?;
    for cell in cells {
        let text =
            deck::extract_subckt(&spice, cell).map_err(|error| format!("{}: {error}", corner.spice.display()))?;
        write_file_atomic(&netlist_path(build, cell), &text).map_err(|error| format!("{cell}: {error}"))?;
    }
    Ok(())
}

// ARC PLANS

struct ArcPlan {
    name: String,
    output: String,
    related_pin: String,
    timing_sense: String,
    kit_slews: Vec<f64>,
    kit_loads: Vec<f64>,
    slews: Vec<f64>,
    loads: Vec<f64>,
    states: Vec<SideState>,
    estimate: Vec<Table2>,
    timing_index: usize,
}

fn input_pins(info: &CellInfo) -> Vec<String> {
    info.pins.iter().filter(|pin| pin.direction == "input").map(|pin| pin.name.clone()).collect()
}

fn plan_arcs(info: &CellInfo, dense: usize) -> Result<Vec<ArcPlan>, String> {
    let inputs = input_pins(info);
    let mut plans = Vec::new();
    for pin in info.pins.iter().filter(|pin| !pin.timings.is_empty()) {
        let function = pin
            .function
            .as_deref()
            .ok_or_else(|| format!("{}: output {} has timing but no function", info.name, pin.name))?;
        for (timing_index, timing) in pin.timings.iter().enumerate() {
            plans.push(plan_arc(info, pin, function, &inputs, timing, timing_index, dense)?);
        }
    }
    if plans.is_empty() {
        return Err(format!("{}: no timing arcs in the kit cell", info.name));
    }
    Ok(plans)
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
    let timing_type = timing.timing_type.clone().unwrap_or_else(|| "combinational".to_string());
    if timing_type != "combinational" {
        return Err(context(format!("not built yet: timing_type {timing_type}")));
    }
    let states = side_states(function, inputs, &timing.related_pin, &sense, timing.when.as_deref()).map_err(context)?;

    let mut estimate = Vec::new();
    for surface in SURFACES {
        let table = timing
            .tables
            .iter()
            .find(|(kind, _)| kind == surface)
            .map(|(_, table)| table.clone())
            .ok_or_else(|| context(format!("kit timing group has no {surface} table")))?;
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
    })
}

// DECK AND POINTS

struct Bench {
    circuit: Arc<Circuit>,
    inputs: Vec<String>,
    vdd: f64,
    header: Header,
    swing_factor: f64,
}

fn source_name(pin: &str) -> String {
    format!("vin_{}", pin.to_ascii_lowercase())
}

fn load_name(pin: &str) -> String {
    format!("cload_{}", pin.to_ascii_lowercase())
}

fn build_bench(settings: &Settings, corner: &Corner, header: &Header, info: &CellInfo) -> Result<Bench, String> {
    let netlist_file = netlist_path(&settings.build, &info.name);
    let netlist = std::fs::read_to_string(&netlist_file)
        .map_err(|error| format!("{}: {error} (run `hulltab netlist` first)", netlist_file.display()))?;
    let ports = deck::subckt_ports(&netlist, &info.name)?;
    let inputs = input_pins(info);
    let outputs: Vec<String> =
        info.pins.iter().filter(|pin| pin.direction != "input").map(|pin| pin.name.clone()).collect();
    let supplies = ["VPWR", "VGND", "VPB", "VNB"];
    for port in &ports {
        let known = inputs.contains(port) || outputs.contains(port) || supplies.contains(&port.as_str());
        if !known {
            return Err(format!("{}: netlist port {port} is neither a Liberty pin nor a supply", info.name));
        }
    }
    let vdd = header.voltage;
    let mut fields = BTreeMap::new();
    fields.insert("cell", info.name.clone());
    fields.insert("corner", corner.name.clone());
    fields.insert("models", corner.models.display().to_string());
    fields.insert("section", corner.section.clone());
    fields.insert("temp", format!("{}", header.temperature));
    fields.insert("netlist", netlist.trim_end().to_string());
    fields.insert("vdd", format!("{vdd}"));
    let lines = |pins: &[String], line: &dyn Fn(&str) -> String| {
        pins.iter().map(|pin| line(pin)).collect::<Vec<_>>().join("\n")
    };
    fields.insert(
        "inputs",
        lines(&inputs, &|pin| format!("{} {} 0 pulse(0 0 0 1p 1p 1n 2n)", source_name(pin), pin.to_ascii_lowercase())),
    );
    fields.insert("loads", lines(&outputs, &|pin| format!("{} {} 0 1f", load_name(pin), pin.to_ascii_lowercase())));
    fields.insert("ports", ports.iter().map(|port| port.to_ascii_lowercase()).collect::<Vec<_>>().join(" "));
    let text = deck::fill_file(&settings.decks.join("arc.sp"), &fields)?;
    Ok(Bench {
        circuit: Arc::new(Circuit { name: info.name.clone(), text }),
        inputs,
        vdd,
        header: header.clone(),
        swing_factor: ramp_full_swing_factor(header),
    })
}

/// External load in farads for a load index value in Liberty units.
pub fn load_farads(index: f64, header: &Header) -> f64 {
    index * header.capacitance_unit
}

fn pulse(level_low: f64, level_high: f64, delay: f64, ramp: f64, width: f64, period: f64) -> String {
    format!("[ {level_low:e} {level_high:e} {delay:e} {ramp:e} {ramp:e} {width:e} {period:e} ]")
}

struct PointPlan {
    slew: f64,
    load: f64,
    scale: f64,
    step_scale: f64,
}

fn arc_point(bench: &Bench, plan: &ArcPlan, state: &SideState, point: &PointPlan) -> Point {
    let header = &bench.header;
    let ramp = point.slew * header.time_unit * bench.swing_factor;
    let mut delay = 0.0f64;
    let mut transition = 0.0f64;
    for (index, table) in plan.estimate.iter().enumerate() {
        let value = table.lookup(point.slew, point.load).abs() * header.time_unit;
        if index < 2 {
            delay = delay.max(value);
        } else {
            transition = transition.max(value);
        }
    }
    let window = (ramp + 2.0 * delay + 6.0 * transition + 20e-12) * point.scale;
    let start = 10e-12;
    let second = start + ramp + window;
    let stop = second + ramp + window;
    let max_step = ramp.min(transition.max(1e-12)) / 8.0 * point.step_scale;

    let mut alters = Vec::new();
    for pin in &bench.inputs {
        let source = source_name(pin);
        if *pin == plan.related_pin {
            alters.push(format!("alter @{source}[pulse] = {}", pulse(0.0, bench.vdd, start, ramp, window, 4.0 * stop)));
        } else {
            // side_states gives a level to every input but the related pin, so a missing one is a bug
            let high = state
                .levels
                .iter()
                .find(|(name, _)| name == pin)
                .map(|(_, level)| *level)
                .unwrap_or_else(|| panic!("side state {:?} gives no level to input {pin}", state.levels));
            let level = if high { bench.vdd } else { 0.0 };
            alters.push(format!("alter @{source}[pulse] = {}", pulse(level, level, 0.0, 1e-12, 1.0, 2.0)));
        }
    }
    alters.push(format!("alter {} = {:e}", load_name(&plan.output), load_farads(point.load, header)));
    Point {
        alters,
        step: max_step,
        stop,
        max_step,
        measurement: Measurement::Arc {
            input_node: plan.related_pin.to_ascii_lowercase(),
            output_node: plan.output.to_ascii_lowercase(),
            edges: vec![
                InputEdge { edge: Edge::Rise, start, end: start + ramp },
                InputEdge { edge: Edge::Fall, start: second, end: second + ramp },
            ],
            vdd: bench.vdd,
            thresholds: header.thresholds.clone(),
        },
    }
}

/// Pin capacitance by charge over a full swing, with the output loaded by the smallest
/// kit load and the other inputs in the pin's first side state.
fn capacitance_point(bench: &Bench, plan: &ArcPlan, slew: f64, scale: f64) -> Point {
    let mut point =
        arc_point(bench, plan, &plan.states[0], &PointPlan { slew, load: plan.kit_loads[0], scale, step_scale: 1.0 });
    if let Measurement::Arc { input_node, edges, vdd, .. } = point.measurement.clone() {
        point.measurement = Measurement::Charge { input_node, source: source_name(&plan.related_pin), edges, vdd };
    }
    point
}

// RUNNING

/// Runs every task, re-running unsettled points with a longer window a fixed number of times.
fn run_points(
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
fn point_values(results: &[&PointResult], states: &[SideState], time_unit: f64) -> Result<[f64; 4], String> {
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
fn load_cell(settings: &Settings, cell: &str) -> Result<(Corner, Header, Bench, Vec<ArcPlan>), String> {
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

fn run_points_uncached(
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

// PIN CAPACITANCE BY A SECOND METHOD

/// Rise and fall capacitance of an input pin by charge, as the characteriser measures it,
/// at a given input slew, in Liberty units.
pub fn capacitance_by_charge(settings: &Settings, cell: &str, pin: &str, slew: f64) -> Result<(f64, f64), String> {
    let (_, header, bench, plans) = load_cell(settings, cell)?;
    let plan = plans.iter().find(|plan| plan.related_pin == pin).ok_or_else(|| format!("{cell}: no arc from {pin}"))?;
    let mut pool = Pool::new(&settings.exe, 1, &settings.build.join("run"), SPICE_LIMITS.clone(), &[])?;
    let render = |_: usize, scale: f64| capacitance_point(&bench, plan, slew, scale);
    let result = run_points_uncached(&mut pool, &bench.circuit, &render, 1)?.remove(0);
    match result {
        Ok(Figures::Charge(values)) => {
            let find = |edge: Edge| {
                values.iter().find(|(found, _)| *found == edge).map(|(_, value)| value / header.capacitance_unit)
            };
            match (find(Edge::Rise), find(Edge::Fall)) {
                (Some(rise), Some(fall)) => Ok((rise, fall)),
                _ => Err(format!("{cell}/{pin}: charge run lacks an edge")),
            }
        }
        other => Err(format!("{cell}/{pin}: charge run failed: {other:?}")),
    }
}

/// Quasi-static pin capacitance from small-signal AC runs: C(v) = -Im(I)/(2 pi f) at DC
/// input levels across the swing, averaged over the swing by the trapezoid rule. The rest of
/// the bench is the characteriser's own, so this needs its own process (one ngspice session).
pub fn capacitance_by_ac(settings: &Settings, cell: &str, pin: &str, levels: usize) -> Result<f64, String> {
    if levels < 2 {
        return Err("the AC method needs at least two DC levels".to_string());
    }
    let (_, header, bench, plans) = load_cell(settings, cell)?;
    let plan = plans.iter().find(|plan| plan.related_pin == pin).ok_or_else(|| format!("{cell}: no arc from {pin}"))?;
    let mut session = crate::spice::Session::new(&[])?;
    session.load(&bench.circuit)?;

    let source = source_name(pin);
    let setup = arc_point(
        &bench,
        plan,
        &plan.states[0],
        &PointPlan { slew: plan.kit_slews[0], load: plan.kit_loads[0], scale: 1.0, step_scale: 1.0 },
    );
    for alter in setup.alters.iter().filter(|alter| !alter.contains(&format!("@{source}["))) {
        session.command(alter)?;
    }
    session.command(&format!("alter @{source}[acmag] = 1"))?;
    let frequency = 1e6;
    let mut capacitances = Vec::new();
    for step in 0..levels {
        let level = bench.vdd * step as f64 / (levels - 1) as f64;
        session.command(&format!("alter @{source}[pulse] = {}", pulse(level, level, 0.0, 1e-12, 1.0, 2.0)))?;
        session.command(&format!("ac lin 1 {frequency:e} {frequency:e}"))?;
        let lines = session.command(&format!("print imag({source}#branch)"))?;
        let value = lines
            .iter()
            .filter_map(|line| line.split_once('=').map(|(_, value)| value.trim().to_string()))
            .find_map(|value| value.split_whitespace().next().and_then(|word| word.parse::<f64>().ok()))
            .ok_or_else(|| format!("{cell}/{pin}: no AC current printed at {level} V: {lines:?}"))?;
        session.command("destroy all")?;
        let capacitance = -value / (2.0 * std::f64::consts::PI * frequency);
        if !(capacitance > 0.0) {
            return Err(format!("{cell}/{pin}: AC capacitance {capacitance:e} F at {level} V is not positive"));
        }
        capacitances.push(capacitance);
    }
    let step = bench.vdd / (levels - 1) as f64;
    let charge: f64 = capacitances.windows(2).map(|pair| 0.5 * (pair[0] + pair[1]) * step).sum();
    Ok(charge / bench.vdd / header.capacitance_unit)
}

// REPORTS

#[derive(Clone, Debug, Serialize)]
pub struct PinReport {
    pub pin: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

#[derive(Clone, Debug, Serialize)]
pub struct ArcReport {
    pub arc: String,
    pub related_pin: String,
    pub output: String,
    pub timing_sense: String,
    pub side_states: usize,
    pub dense_size: [usize; 2],
    pub fresh_points: usize,
    pub grids: Vec<GridReport>,
    pub written: Option<String>,
    pub worst: Option<f64>,
    pub left_out: Option<String>,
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
    pub pins: Vec<PinReport>,
    pub arcs: Vec<ArcReport>,
    pub written: bool,
    pub left_out: Option<String>,
}

// CHARACTERISATION

struct ArcOutcome {
    report: ArcReport,
    tables: Option<(Vec<f64>, Vec<f64>, Vec<Vec<Vec<f64>>>)>,
}

fn fresh_draws(plan: &ArcPlan, count: usize, seed: u64) -> Vec<(f64, f64)> {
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

pub fn characterize(settings: &Settings) -> Result<Vec<CellReport>, String> {
    let (pct, ps) = read_bound(&settings.limits_file)?;
    let corner = corner(&settings.corner)?;
    let kit = parse_file(&corner.liberty).map_err(|error| error.to_string())?;
    let header = read_header(&kit)?;
    let bound = Bound { pct, floor: ps * 1e-12 / header.time_unit };

    let run_root = settings.build.join("run");
    let init: Vec<String> = Vec::new();
    let mut pool = Pool::new(&settings.exe, settings.jobs, &run_root, SPICE_LIMITS.clone(), &init)?;
    let cache_folder = settings.build.join("cache");
    std::fs::create_dir_all(&cache_folder).map_err(|error| format!("{}: {error}", cache_folder.display()))?;
    let cache = Cache::open(&cache_folder.join("ngspice.sqlite"))?;
    let context = KeyContext::new(
        &corner.models,
        &corner.section,
        init.clone(),
        pool.version().to_string(),
        SPICE_LIMITS.clone(),
        MEASUREMENT_VERSION,
    )?;

    let mut reports = Vec::new();
    for cell in &settings.cells {
        let info = cell_info(&kit, cell)?;
        let simulations_before = pool.simulations();
        let hits_before = pool.cache_hits();
        let report =
            characterize_cell(settings, &corner, &kit, &header, &bound, &info, &mut pool, &cache, &context, (pct, ps));
        let mut report = report?;
        report.simulations = pool.simulations() - simulations_before;
        report.cache_hits = pool.cache_hits() - hits_before;
        let report_path = settings.build.join("report").join(&settings.corner).join(format!("{cell}.json"));
        let text = serde_json::to_string_pretty(&report).map_err(|error| error.to_string())?;
        write_file_atomic(&report_path, &text).map_err(|error| format!("{}: {error}", report_path.display()))?;
        reports.push(report);
    }
    merge_library(&settings.build, &settings.corner)?;
    Ok(reports)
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
    let bench = build_bench(settings, corner, header, info)?;
    let plans = plan_arcs(info, settings.dense)?;

    // point list
    enum Role {
        Dense(usize, usize, usize),
        Fresh(usize, usize),
        Capacitance(String),
    }
    let mut roles = Vec::new();
    let mut renders: Vec<(usize, usize, f64, f64)> = Vec::new();
    let mut fresh: Vec<Vec<(f64, f64)>> = Vec::new();
    for (arc, plan) in plans.iter().enumerate() {
        for (row, &slew) in plan.slews.iter().enumerate() {
            for (col, &load) in plan.loads.iter().enumerate() {
                for state in 0..plan.states.len() {
                    roles.push(Role::Dense(arc, row, col));
                    renders.push((arc, state, slew, load));
                }
            }
        }
        let draws = fresh_draws(plan, settings.fresh, settings.seed);
        for (index, &(slew, load)) in draws.iter().enumerate() {
            for state in 0..plan.states.len() {
                roles.push(Role::Fresh(arc, index));
                renders.push((arc, state, slew, load));
            }
        }
        fresh.push(draws);
    }
    for pin in &bench.inputs {
        let arc = plans
            .iter()
            .position(|plan| &plan.related_pin == pin)
            .ok_or_else(|| format!("{}: input {pin} has no arc, so its capacitance has no side state", info.name))?;
        let middle = plans[arc].kit_slews[plans[arc].kit_slews.len() / 2];
        roles.push(Role::Capacitance(pin.clone()));
        renders.push((arc, usize::MAX, middle, 0.0));
    }

    let render = |index: usize, scale: f64| -> Point {
        let (arc, state, slew, load) = renders[index];
        let plan = &plans[arc];
        if state == usize::MAX {
            capacitance_point(&bench, plan, slew, scale)
        } else {
            arc_point(&bench, plan, &plan.states[state], &PointPlan { slew, load, scale, step_scale: 1.0 })
        }
    };
    let results = run_points(pool, cache, context, &bench.circuit, &render, renders.len())?;

    // capacitance
    let mut pins = Vec::new();
    let mut cell_failure: Option<String> = None;
    for (role, result) in roles.iter().zip(&results) {
        if let Role::Capacitance(pin) = role {
            match result {
                Ok(Figures::Charge(values)) => {
                    let rise = values.iter().find(|(edge, _)| *edge == Edge::Rise).map(|(_, value)| *value);
                    let fall = values.iter().find(|(edge, _)| *edge == Edge::Fall).map(|(_, value)| *value);
                    match (rise, fall) {
                        (Some(rise), Some(fall)) => pins.push(PinReport {
                            pin: pin.clone(),
                            rise_capacitance: rise / header.capacitance_unit,
                            fall_capacitance: fall / header.capacitance_unit,
                        }),
                        _ => cell_failure = Some(format!("pin {pin}: capacitance lacks an edge")),
                    }
                }
                other => cell_failure = Some(format!("pin {pin}: capacitance run failed: {other:?}")),
            }
        }
    }

    // per-arc surfaces
    let mut grouped_dense: Vec<BTreeMap<(usize, usize), Vec<&PointResult>>> = vec![BTreeMap::new(); plans.len()];
    let mut grouped_fresh: Vec<BTreeMap<usize, Vec<&PointResult>>> = vec![BTreeMap::new(); plans.len()];
    for (role, result) in roles.iter().zip(&results) {
        match role {
            Role::Dense(arc, row, col) => grouped_dense[*arc].entry((*row, *col)).or_default().push(result),
            Role::Fresh(arc, index) => grouped_fresh[*arc].entry(*index).or_default().push(result),
            Role::Capacitance(_) => {}
        }
    }

    let mut outcomes = Vec::new();
    for (arc, plan) in plans.iter().enumerate() {
        let outcome =
            arc_outcome(settings, header, bound, info, plan, &grouped_dense[arc], &grouped_fresh[arc], &fresh[arc])?;
        outcomes.push(outcome);
    }

    let written_arcs = outcomes.iter().filter(|outcome| outcome.tables.is_some()).count();
    if cell_failure.is_none() && written_arcs == 0 {
        cell_failure = Some("every arc missed the held-out bound or failed".to_string());
    }
    let cell_file = settings.build.join("cells").join(&settings.corner).join(format!("{}.lib", info.name));
    if cell_failure.is_none() {
        let library = cell_library(kit, header, info, &plans, &outcomes, &pins, settings)?;
        write_file_atomic(&cell_file, &write_string(&library))
            .map_err(|error| format!("{}: {error}", cell_file.display()))?;
    } else if cell_file.exists() {
        std::fs::remove_file(&cell_file).map_err(|error| format!("{}: {error}", cell_file.display()))?;
    }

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
        pins,
        arcs: outcomes.into_iter().map(|outcome| outcome.report).collect(),
        written: cell_failure.is_none(),
        left_out: cell_failure,
    })
}

#[allow(clippy::too_many_arguments)]
fn arc_outcome(
    settings: &Settings,
    header: &Header,
    bound: &Bound,
    info: &CellInfo,
    plan: &ArcPlan,
    dense_results: &BTreeMap<(usize, usize), Vec<&PointResult>>,
    fresh_results: &BTreeMap<usize, Vec<&PointResult>>,
    fresh_draws: &[(f64, f64)],
) -> Result<ArcOutcome, String> {
    let mut report = ArcReport {
        arc: plan.name.clone(),
        related_pin: plan.related_pin.clone(),
        output: plan.output.clone(),
        timing_sense: plan.timing_sense.clone(),
        side_states: plan.states.len(),
        dense_size: [plan.slews.len(), plan.loads.len()],
        fresh_points: fresh_draws.len(),
        grids: Vec::new(),
        written: None,
        worst: None,
        left_out: None,
    };
    let outcome = (|| -> Result<(String, f64, Grid, Dense, Vec<GridReport>), String> {
        let mut surfaces = vec![vec![vec![0.0; plan.loads.len()]; plan.slews.len()]; 4];
        for row in 0..plan.slews.len() {
            for col in 0..plan.loads.len() {
                let results = dense_results.get(&(row, col)).ok_or("dense point missing")?;
                let values = point_values(results, &plan.states, header.time_unit).map_err(|error| {
                    format!("dense point slew {} load {}: {error}", plan.slews[row], plan.loads[col])
                })?;
                for (surface, value) in values.iter().enumerate() {
                    surfaces[surface][row][col] = *value;
                }
            }
        }
        let dense = Dense { slews: plan.slews.clone(), loads: plan.loads.clone(), surfaces };
        let mut fresh = Vec::new();
        for (index, &(slew, load)) in fresh_draws.iter().enumerate() {
            let results = fresh_results.get(&index).ok_or("fresh point missing")?;
            let values = point_values(results, &plan.states, header.time_unit)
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
            let message = format!("{}/{}: {error}", info.name, plan.name);
            // A traceback fault stops the run, so it is never absorbed as a left-out arc.
            if error.contains("traced table mismatch") {
                return Err(message);
            }
            report.left_out = Some(message);
            Ok(ArcOutcome { report, tables: None })
        }
    }
}

// LIBERTY OUTPUT

fn template_name(rows: usize, cols: usize) -> String {
    format!("hulltab_delay_{rows}x{cols}")
}

fn quoted(text: &str) -> Value {
    Value::Quoted(text.to_string())
}

fn simple(name: &str, value: Value) -> Statement {
    Statement::Simple { name: name.to_string(), value }
}

fn library_head(kit: &Group, settings: &Settings) -> Group {
    let corner = &settings.corner;
    let largest = settings.largest;
    let mut statements = header_statements(kit);
    statements.insert(
        0,
        simple(
            "comment",
            quoted(&format!(
                "Generated by hulltab characterize from ngspice runs at corner {corner}: dense grid {} per axis before the kit's indices are merged, {} fresh points an arc, seed {}, objective {:?}. Regenerate rather than edit.",
                settings.dense, settings.fresh, settings.seed, settings.objective
            )),
        ),
    );
    for size in 2..=largest {
        let index: Vec<f64> = (1..=size).map(|value| value as f64).collect();
        statements.push(Statement::Group(Group {
            kind: "lu_table_template".to_string(),
            args: vec![quoted(&template_name(size, size))],
            statements: vec![
                simple("variable_1", Value::Bare("input_net_transition".to_string())),
                simple("variable_2", Value::Bare("total_output_net_capacitance".to_string())),
                Statement::Table { name: "index_1".to_string(), rows: vec![index.clone()] },
                Statement::Table { name: "index_2".to_string(), rows: vec![index] },
            ],
        }));
    }
    Group { kind: "library".to_string(), args: vec![quoted(&format!("hulltab_{corner}"))], statements }
}

const PIN_KEPT: [&str; 5] = ["direction", "related_ground_pin", "related_power_pin", "function", "power_down_function"];
const TIMING_KEPT: [&str; 5] = ["related_pin", "timing_sense", "timing_type", "when", "sdf_cond"];

fn cell_library(
    kit: &Group,
    _header: &Header,
    info: &CellInfo,
    plans: &[ArcPlan],
    outcomes: &[ArcOutcome],
    pins: &[PinReport],
    settings: &Settings,
) -> Result<Group, String> {
    let mut cell = Group { kind: "cell".to_string(), args: vec![quoted(&info.name)], statements: Vec::new() };
    cell.statements.push(simple("area", Value::Number(info.area)));
    for pg in &info.pg_pins {
        cell.statements.push(Statement::Group(pg.clone()));
    }
    for pin in &info.pins {
        let mut group = Group { kind: "pin".to_string(), args: vec![quoted(&pin.name)], statements: Vec::new() };
        for statement in &pin.group.statements {
            if let Statement::Simple { name, .. } = statement {
                if PIN_KEPT.contains(&name.as_str()) {
                    group.statements.push(statement.clone());
                }
            }
        }
        if let Some(measured) = pins.iter().find(|report| report.pin == pin.name) {
            let average = 0.5 * (measured.rise_capacitance + measured.fall_capacitance);
            group.statements.push(simple("capacitance", Value::Number(average)));
            group.statements.push(simple("rise_capacitance", Value::Number(measured.rise_capacitance)));
            group.statements.push(simple("fall_capacitance", Value::Number(measured.fall_capacitance)));
        } else if pin.direction == "input" {
            return Err(format!("{}: input {} has no measured capacitance", info.name, pin.name));
        }
        let kit_timings: Vec<&Group> = pin
            .group
            .statements
            .iter()
            .filter_map(|statement| match statement {
                Statement::Group(group) if group.kind == "timing" => Some(group),
                _ => None,
            })
            .collect();
        let mut largest_load: Option<f64> = None;
        for (plan, outcome) in plans.iter().zip(outcomes).filter(|(plan, _)| plan.output == pin.name) {
            largest_load = Some(
                largest_load.map_or(*plan.loads.last().unwrap(), |load: f64| load.max(*plan.loads.last().unwrap())),
            );
            let Some((slews, loads, tables)) = &outcome.tables else { continue };
            let kit_timing = kit_timings
                .get(plan.timing_index)
                .ok_or_else(|| format!("{}/{}: kit timing group missing", info.name, plan.name))?;
            let mut timing = Group { kind: "timing".to_string(), args: Vec::new(), statements: Vec::new() };
            for statement in &kit_timing.statements {
                if let Statement::Simple { name, .. } = statement {
                    if TIMING_KEPT.contains(&name.as_str()) {
                        timing.statements.push(statement.clone());
                    }
                }
            }
            for (surface, table) in SURFACES.iter().zip(tables) {
                timing.statements.push(Statement::Group(Group {
                    kind: surface.to_string(),
                    args: vec![quoted(&template_name(slews.len(), loads.len()))],
                    statements: vec![
                        Statement::Table { name: "index_1".to_string(), rows: vec![slews.clone()] },
                        Statement::Table { name: "index_2".to_string(), rows: vec![loads.clone()] },
                        Statement::Table { name: "values".to_string(), rows: table.clone() },
                    ],
                }));
            }
            group.statements.push(Statement::Group(timing));
        }
        if let Some(load) = largest_load {
            group.statements.push(simple("max_capacitance", Value::Number(load)));
        }
        cell.statements.push(Statement::Group(group));
    }
    let mut library = library_head(kit, settings);
    library.statements.push(Statement::Group(cell));
    Ok(library)
}

/// Joins every per-cell library of the corner into build/lib/CORNER/hulltab_CORNER.lib.
pub fn merge_library(build: &Path, corner: &str) -> Result<(), String> {
    let folder = build.join("cells").join(corner);
    let mut files: Vec<PathBuf> = match std::fs::read_dir(&folder) {
        Ok(entries) => entries
            .filter_map(|entry| entry.ok().map(|entry| entry.path()))
            .filter(|path| path.extension().is_some_and(|extension| extension == "lib"))
            .collect(),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Vec::new(),
        Err(error) => return Err(format!("{}: {error}", folder.display())),
    };
    files.sort();
    let output = build.join("lib").join(corner).join(format!("hulltab_{corner}.lib"));
    if files.is_empty() {
        if output.exists() {
            std::fs::remove_file(&output).map_err(|error| format!("{}: {error}", output.display()))?;
        }
        return Err(format!("{}: no characterised cell to merge", folder.display()));
    }
    let mut libraries = Vec::new();
    for file in &files {
        libraries.push(parse_file(file).map_err(|error| error.to_string())?);
    }
    let merged = crate::liberty::ops::merge(&libraries)?;
    write_file_atomic(&output, &write_string(&merged)).map_err(|error| format!("{}: {error}", output.display()))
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
