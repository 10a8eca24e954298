use std::collections::BTreeMap;
use std::sync::Arc;

use serde::Serialize;

use super::bench::{expected_times, load_farads, load_name, pulse, source_name, Bench};
use super::plan::{plan_arcs, ArcPlan};
use super::run::{run_points, state_name};
use super::Settings;
use crate::corner::Corner;
use crate::deck;
use crate::liberty::cell::{cell_info, CellInfo};
use crate::liberty::header::Header;
use crate::liberty::table::Table2;
use crate::liberty::tree::Group;
use crate::logic::states::SideState;
use crate::measure::{Edge, Figures, InputEdge, Measurement};
use crate::spice::cache::{Cache, KeyContext};
use crate::spice::{Circuit, Point, Pool};

// DRIVER

/// The written cell that drives a pin while its capacitance is matched.
pub struct Driver {
    pub cell: &'static str,
    pub input: &'static str,
    pub output: &'static str,
    pub inverting: bool,
}

pub const DRIVER: Driver = Driver { cell: "sky130_fd_sc_hd__clkinv_8", input: "A", output: "Y", inverting: true };

/// A weak buffer whose delay into a lone pin is short, so the pin weighs much against the
/// bound. It sets the limit of a written figure at its smallest kit slew, and the second
/// simulation of a written figure runs it at another slew.
pub const CHECK_DRIVER: Driver = Driver { cell: "sky130_fd_sc_hd__buf_1", input: "A", output: "X", inverting: false };

/// Secant steps after the two starting capacitors, and the delay difference that ends them.
pub const MATCH_STEPS: usize = 12;
pub const MATCH_TOLERANCE: f64 = 5e-15; // seconds

const PROBE: &str = "probe";

fn driver_source(pin: &str) -> String {
    source_name(&format!("drv_{pin}"))
}

fn wire_name(pin: &str) -> String {
    format!("cwire_{}", pin.to_ascii_lowercase())
}

fn driver_node(pin: &str) -> String {
    format!("drv_{}", pin.to_ascii_lowercase())
}

// TESTBENCH

pub(super) struct MatchBench {
    pub(super) circuit: Arc<Circuit>,
    pub(super) driver_slews: Vec<f64>, // the driver's kit slew index
    max_load: f64,                     // the driver's kit max_capacitance, Liberty units
    driver: &'static Driver,
    driver_plan: ArcPlan,
    outputs: Vec<String>, // three-state outputs with a driver of their own
}

#[allow(clippy::too_many_arguments)]
pub(super) fn build_match_bench(
    settings: &Settings,
    corner: &Corner,
    kit: &Group,
    header: &Header,
    info: &CellInfo,
    bench: &Bench,
    driver: &'static Driver,
    driven_outputs: &[String],
) -> Result<MatchBench, String> {
    let netlist_file = super::bench::netlist_path(&settings.build, &info.name);
    let netlist = std::fs::read_to_string(&netlist_file)
        .map_err(|error| format!("{}: {error} (run `hulltab netlist` first)", netlist_file.display()))?;
    let ports = deck::subckt_ports(&netlist, &info.name)?;

    // The driver comes from the kit's netlist, except when it is the cell under test, which
    // may be a patched copy and must not be defined twice.
    let driver_netlist = if info.name == driver.cell {
        netlist.clone()
    } else {
        let spice =
            std::fs::read_to_string(&corner.spice).map_err(|error| format!("{}: {error}", corner.spice.display()))?;
        deck::extract_subckt(&spice, driver.cell).map_err(|error| format!("{}: {error}", corner.spice.display()))?
    };
    let driver_ports = deck::subckt_ports(&driver_netlist, driver.cell)?;
    let driver_info = cell_info(kit, driver.cell)?;
    let driver_plan = plan_arcs(&driver_info, 2)?
        .into_iter()
        .find(|plan| plan.related_pin == driver.input && plan.output == driver.output)
        .ok_or_else(|| format!("{}: no arc {}-{}", driver.cell, driver.input, driver.output))?;
    let max_load = driver_info
        .pin(driver.output)
        .and_then(|pin| pin.max_capacitance)
        .filter(|load| load.is_finite() && *load > 0.0)
        .ok_or_else(|| format!("{}: output {} has no kit max_capacitance", driver.cell, driver.output))?;

    let driver_line = |name: &str, input: &str, output: &str| -> Result<String, String> {
        let nodes = driver_ports
            .iter()
            .map(|port| match port.as_str() {
                port if port == driver.input => Ok(input.to_string()),
                port if port == driver.output => Ok(output.to_string()),
                "VPWR" | "VGND" | "VPB" | "VNB" => Ok(port.to_ascii_lowercase()),
                other => Err(format!("{}: port {other} is neither its input, its output nor a supply", driver.cell)),
            })
            .collect::<Result<Vec<_>, _>>()?;
        Ok(format!("x{name} {} {}", nodes.join(" "), driver.cell))
    };
    let mut drivers = Vec::new();
    for pin in bench.inputs.iter().chain(driven_outputs).map(String::as_str).chain([PROBE]) {
        let node = driver_node(pin);
        drivers.push(format!("{} {node} 0 pulse(0 0 0 1p 1p 1n 2n)", driver_source(pin)));
        let output = if pin == PROBE { PROBE.to_string() } else { pin.to_ascii_lowercase() };
        drivers.push(driver_line(&node, &node, &output)?);
        drivers.push(format!("{} {output} 0 1e-18", wire_name(pin)));
    }

    let outputs: Vec<&String> = bench.idle_loads.iter().map(|(output, _)| output).collect();
    let netlists = if info.name == driver.cell {
        netlist.trim_end().to_string()
    } else {
        format!("{}\n{}", driver_netlist.trim_end(), netlist.trim_end())
    };
    let mut fields = BTreeMap::new();
    fields.insert("cell", info.name.clone());
    fields.insert("driver", driver.cell.to_string());
    fields.insert("corner", corner.name.clone());
    fields.insert("models", corner.models.display().to_string());
    fields.insert("section", corner.section.clone());
    fields.insert("temp", format!("{}", header.temperature));
    fields.insert("netlists", netlists);
    fields.insert("vdd", format!("{}", bench.vdd));
    fields.insert("drivers", drivers.join("\n"));
    fields.insert(
        "loads",
        outputs
            .iter()
            .map(|pin| format!("{} {} 0 1f", load_name(pin), pin.to_ascii_lowercase()))
            .collect::<Vec<_>>()
            .join("\n"),
    );
    fields.insert("ports", ports.iter().map(|port| port.to_ascii_lowercase()).collect::<Vec<_>>().join(" "));
    let text = deck::fill_file(&settings.decks.join("match.sp"), &fields)?;
    let name = match driven_outputs.is_empty() {
        true => format!("{} driven by {}", info.name, driver.cell),
        false => format!("{} outputs {} driven by {}", info.name, driven_outputs.join(" "), driver.cell),
    };
    let circuit = Arc::new(Circuit { name, text });
    let outputs = driven_outputs.to_vec();
    Ok(MatchBench { circuit, driver_slews: driver_plan.kit_slews.clone(), max_load, driver, driver_plan, outputs })
}

/// One capacitance match of a pin: its edge, the driver's input slew, the load on the timed
/// output of the cell under test and the side state of its other inputs.
#[derive(Clone, Debug)]
pub(super) struct MatchCase {
    pub(super) pin: String,
    pub(super) output: String,
    pub(super) edge: Edge,       // of the pin under test
    pub(super) slew: f64,        // driver input, Liberty time units
    pub(super) driver_load: f64, // beside the pin on the driver's output, Liberty capacitance units
    pub(super) start: f64,       // the kit's pin capacitance, farads, where the match starts
    pub(super) load: f64,        // on the cell's timed output, Liberty capacitance units
    pub(super) state: SideState,
    pub(super) pin_slew: Option<f64>, // the pin's slew that the driver load was chosen for
}

/// Both edges of every input pin, in EDGES order, at a driver slew, for the match of the pin
/// under a slow edge. The pin's edge is the slowest slew of its own kit index that the driver
/// gives on both edges within its max_capacitance, reached by a load beside the pin on the
/// driver's output (by the driver's kit transition table). The cell's timed output carries the
/// smallest kit load of the pin's first arc, so the cell's own output moves most during the
/// edge, and the other inputs are held in that arc's first side state. Each match starts from
/// the kit's pin capacitance.
pub(super) fn pin_cases(
    matching: &MatchBench,
    info: &CellInfo,
    plans: &[ArcPlan],
    inputs: &[String],
    slew: f64,
    header: &Header,
) -> Result<Vec<MatchCase>, String> {
    let mut cases = lone_cases(info, plans, inputs, slew, header)?;
    let estimate = &matching.driver_plan.estimate;
    let tables = [transition_table(estimate, Edge::Rise), transition_table(estimate, Edge::Fall)];
    for pair in cases.chunks_mut(2) {
        let pin = pair[0].pin.clone();
        let (plan, kit_capacitance) = pin_plan(info, plans, &pin)?;
        let pin_slew = slowest_reached(tables, slew, matching.max_load, &plan.kit_slews)
            .map_err(|error| format!("{}: {pin}: {error}", info.name))?;
        for case in pair {
            let total = load_for_slew(transition_table(estimate, case.edge), slew, pin_slew)
                .map_err(|error| format!("{}: {pin} {:?}: {error}", info.name, case.edge))?;
            case.driver_load = (total - kit_capacitance).max(0.0);
            case.load = plan.kit_loads[0];
            case.pin_slew = Some(pin_slew);
        }
    }
    Ok(cases)
}

/// Both edges of every input pin, in EDGES order, with the pin alone on the driver's output,
/// the cell's timed output at the middle kit load of the pin's first arc and its other inputs
/// in that arc's first side state. The limit of a written figure and its second simulation
/// run these cases.
pub(super) fn lone_cases(
    info: &CellInfo,
    plans: &[ArcPlan],
    inputs: &[String],
    slew: f64,
    header: &Header,
) -> Result<Vec<MatchCase>, String> {
    let mut cases = Vec::new();
    for pin in inputs {
        let (plan, kit_capacitance) = pin_plan(info, plans, pin)?;
        for edge in super::run::EDGES {
            cases.push(MatchCase {
                pin: pin.clone(),
                output: plan.output.clone(),
                edge,
                slew,
                driver_load: 0.0,
                start: load_farads(kit_capacitance, header),
                load: plan.kit_loads[plan.kit_loads.len() / 2],
                state: plan.states[0].clone(),
                pin_slew: None,
            });
        }
    }
    Ok(cases)
}

/// The first arc of an input pin, which gives its side state and loads, and the kit's pin
/// capacitance, where its match starts.
fn pin_plan<'a>(info: &CellInfo, plans: &'a [ArcPlan], pin: &str) -> Result<(&'a ArcPlan, f64), String> {
    let plan = plans
        .iter()
        .find(|plan| plan.related_pin == pin)
        .ok_or_else(|| format!("{}: input {pin} has no arc, so its capacitance has no side state", info.name))?;
    let kit_capacitance = info
        .pin(pin)
        .and_then(|pin| pin.capacitance)
        .ok_or_else(|| format!("{}: input {pin} has no kit capacitance to start the match from", info.name))?;
    Ok((plan, kit_capacitance))
}

/// The slowest of `pin_slews` that a driver gives at input slew `slew` on both edges, between
/// its transition at the smallest load of its table and at `max_load` (its max_capacitance,
/// or the table's largest load if that is smaller). `tables` are its rise and fall transition
/// tables.
pub(super) fn slowest_reached(
    tables: [&Table2; 2],
    slew: f64,
    max_load: f64,
    pin_slews: &[f64],
) -> Result<f64, String> {
    let mut reach = f64::INFINITY;
    let mut floor = 0.0f64;
    for table in tables {
        let (Some(&low), Some(&high)) = (table.index_2.first(), table.index_2.last()) else {
            return Err("the driver's transition table has no load index".to_string());
        };
        if !(max_load.is_finite() && max_load > low) {
            return Err(format!("max_capacitance {max_load} lies at or below the table's smallest load {low}"));
        }
        reach = reach.min(table.lookup(slew, max_load.min(high)));
        floor = floor.max(table.lookup(slew, low));
    }
    pin_slews
        .iter()
        .copied()
        .filter(|pin_slew| pin_slew.is_finite() && floor <= *pin_slew && *pin_slew <= reach)
        .fold(None, |slowest: Option<f64>, pin_slew| Some(slowest.map_or(pin_slew, |most| most.max(pin_slew))))
        .ok_or_else(|| format!("no slew of the pin's index {pin_slews:?} lies within the driver's {floor} to {reach}"))
}

/// The written figure of one pin and edge: the slow-edge match, or the lone limit where that
/// is smaller.
pub(super) fn limited(slow: f64, limit: f64) -> Result<f64, String> {
    if !(slow.is_finite() && slow > 0.0 && limit.is_finite() && limit > 0.0) {
        return Err(format!("slow-edge figure {slow} and lone limit {limit} are not both positive"));
    }
    Ok(slow.min(limit))
}

/// The delay that the lone limit's capacitor gives the driver: its delay into the real pin
/// plus the bound, pct percent or ps picoseconds, whichever is larger.
pub(super) fn limit_target(real: f64, pct: f64, ps: f64) -> f64 {
    real + (pct / 100.0 * real.abs()).max(ps * 1e-12)
}

/// Load on an output that is itself the pin under test, in Liberty units: a thousandth of a
/// femtofarad, as on the unused driver wires.
const OUTPUT_UNDER_TEST_LOAD: f64 = 1e-6;

/// Both edges, in EDGES order, of every three-state output that the match bench drives, in
/// each state of the inputs that turns the output's driver off, at a driver slew. The driver
/// carries beside the output the load that gives it the kit transition of its data arc at the
/// middle kit slew and load, for that edge.
pub(super) fn output_cases(
    matching: &MatchBench,
    info: &CellInfo,
    plans: &[ArcPlan],
    slew: f64,
    header: &Header,
) -> Result<Vec<MatchCase>, String> {
    let mut cases = Vec::new();
    for output in &matching.outputs {
        let pin = info.pin(output).ok_or_else(|| format!("{}: no output {output}", info.name))?;
        let off =
            pin.three_state.as_deref().ok_or_else(|| format!("{}: output {output} is not three-state", info.name))?;
        let plan = plans
            .iter()
            .find(|plan| &plan.output == output && plan.kind == crate::logic::states::ArcKind::Combinational)
            .ok_or_else(|| format!("{}: output {output} has no data arc", info.name))?;
        let kit_capacitance = pin
            .capacitance
            .ok_or_else(|| format!("{}: output {output} has no kit capacitance to start from", info.name))?;
        let states = off_states(off, &super::plan::input_pins(info))
            .map_err(|error| format!("{}/{output}: {error}", info.name))?;
        let (middle_slew, middle_load) =
            (plan.kit_slews[plan.kit_slews.len() / 2], plan.kit_loads[plan.kit_loads.len() / 2]);
        for state in states {
            for edge in super::run::EDGES {
                // A three-state output receives the edges that another driver of its net makes,
                // so it sees the output's own kit transition at the middle slew and load.
                let pin_slew = transition_table(&plan.estimate, edge).lookup(middle_slew, middle_load);
                let table = transition_table(&matching.driver_plan.estimate, edge);
                let total = load_for_slew(table, slew, pin_slew)
                    .map_err(|error| format!("{}: {output} {edge:?}: {error}", info.name))?;
                cases.push(MatchCase {
                    pin: output.clone(),
                    output: output.clone(),
                    edge,
                    slew,
                    driver_load: (total - kit_capacitance).max(0.0),
                    start: load_farads(kit_capacitance, header),
                    load: OUTPUT_UNDER_TEST_LOAD,
                    state: state.clone(),
                    pin_slew: Some(pin_slew),
                });
            }
        }
    }
    Ok(cases)
}

/// Every level of the inputs at which `three_state` turns the driver off, as side states.
pub(super) fn off_states(three_state: &str, inputs: &[String]) -> Result<Vec<SideState>, String> {
    let expr = crate::logic::function::parse(three_state).map_err(|error| format!("three_state: {error}"))?;
    let mut names = inputs.to_vec();
    names.sort();
    if names.len() > 6 {
        return Err(format!("{} inputs, more than the enumeration limit of 6", names.len()));
    }
    let mut states = Vec::new();
    for code in 0..(1u32 << names.len()) {
        let levels: Vec<(String, bool)> =
            names.iter().enumerate().map(|(bit, name)| (name.clone(), code >> bit & 1 == 1)).collect();
        let level = |name: &str| levels.iter().find(|(pin, _)| pin == name).map(|(_, value)| *value);
        if expr.eval(&level).map_err(|error| format!("three_state `{three_state}`: {error}"))? {
            states.push(SideState { levels, positive: true });
        }
    }
    if states.is_empty() {
        return Err(format!("three_state `{three_state}` never turns the driver off"));
    }
    Ok(states)
}

/// Written rise and fall capacitance of every input pin of a cell, in Liberty units, simulated
/// afresh by the flow's rule: the slow-edge match, or the lone limit where that is smaller.
/// Three-state outputs carry the mean driver-off figure of their off states.
pub fn matched_capacitance(settings: &Settings, cell: &str) -> Result<Vec<(String, f64, f64)>, String> {
    let (corner, header, bench, plans) = super::run::load_cell(settings, cell)?;
    let kit = crate::liberty::parse::parse_file(&corner.liberty).map_err(|error| error.to_string())?;
    let info = cell_info(&kit, cell)?;
    let bound = super::read_bound(&settings.limits_file)?;
    let mut pool =
        Pool::new(&settings.exe, settings.jobs, &settings.build.join("run"), super::SPICE_LIMITS.clone(), &[])?;
    let mut pins = Vec::new();
    let setup = super::CellSetup { settings, corner: &corner, kit: &kit, header: &header, info: &info, bench: &bench };
    for figure in input_figures(&setup, &plans, &mut pool, None, bound)? {
        pins.push((figure.pin.clone(), figure.rise()?, figure.fall()?));
    }

    // Three-state outputs, driver off, the mean of the off states for each edge
    let outputs = three_state_outputs(&plans);
    let states = off_state_figures(&setup, &plans, &outputs, &mut pool, None)?;
    for output in &outputs {
        let of_output: Vec<_> = states.iter().filter(|(pin, _, _, _)| pin == output).collect();
        let rise: Vec<f64> = of_output.iter().map(|(_, _, rise, _)| *rise).collect();
        let fall: Vec<f64> = of_output.iter().map(|(_, _, _, fall)| *fall).collect();
        pins.push((output.clone(), off_state_mean(&rise)?, off_state_mean(&fall)?));
    }
    Ok(pins)
}

/// Driver-off figures of every three-state output of a cell in each off state, rise and fall
/// in Liberty units, by the match that the written mean is taken from, through the cache.
pub fn off_state_capacitance(settings: &Settings, cell: &str) -> Result<Vec<(String, SideState, f64, f64)>, String> {
    let (corner, header, bench, plans) = super::run::load_cell(settings, cell)?;
    let kit = crate::liberty::parse::parse_file(&corner.liberty).map_err(|error| error.to_string())?;
    let info = cell_info(&kit, cell)?;
    let mut pool =
        Pool::new(&settings.exe, settings.jobs, &settings.build.join("run"), super::SPICE_LIMITS.clone(), &[])?;
    let (cache, context) = super::open_cache(settings, &corner, &pool)?;
    let outputs = three_state_outputs(&plans);
    if outputs.is_empty() {
        return Err(format!("{cell}: no three-state output whose index holds its own capacitance"));
    }
    let setup = super::CellSetup { settings, corner: &corner, kit: &kit, header: &header, info: &info, bench: &bench };
    off_state_figures(&setup, &plans, &outputs, &mut pool, Some((&cache, &context)))
}

/// (output, off state, rise, fall) of every output in `outputs` and every state that turns
/// its driver off, in Liberty units, matched by DRIVER at its middle slew.
fn off_state_figures(
    setup: &super::CellSetup,
    plans: &[ArcPlan],
    outputs: &[String],
    pool: &mut Pool,
    cache: Option<(&Cache, &KeyContext)>,
) -> Result<Vec<(String, SideState, f64, f64)>, String> {
    if outputs.is_empty() {
        return Ok(Vec::new());
    }
    let super::CellSetup { settings, corner, kit, header, info, bench } = *setup;
    let matching = build_match_bench(settings, corner, kit, header, info, bench, &DRIVER, outputs)?;
    let slew = matching.driver_slews[matching.driver_slews.len() / 2];
    let cases = output_cases(&matching, info, plans, slew, header)?;
    let matched = match_cases(pool, cache, &matching, bench, &cases, None)?;
    let cell = &info.name;
    let mut figures = Vec::new();
    for (pair, found) in cases.chunks(2).zip(matched.chunks(2)) {
        let ([rise, fall], [rise_found, fall_found]) = (pair, found) else {
            return Err(format!("{cell}: an odd count of output matches"));
        };
        if rise.edge != Edge::Rise || fall.edge != Edge::Fall || rise.state != fall.state || rise.pin != fall.pin {
            return Err(format!("{cell}: output matches out of edge order"));
        }
        let context =
            |error: &String| format!("{cell}/{} in {}: {error}", rise.pin, super::run::state_name(&rise.state));
        figures.push((
            rise.pin.clone(),
            rise.state.clone(),
            rise_found.as_ref().map_err(context)?.capacitance / header.capacitance_unit,
            fall_found.as_ref().map_err(context)?.capacitance / header.capacitance_unit,
        ));
    }
    Ok(figures)
}

/// The two figures of one input pin and edge that the written one is chosen from.
pub(super) struct EdgeFigures {
    pub(super) slow: Result<Matched, String>,  // the slow-edge match
    pub(super) limit: Result<Matched, String>, // the lone limit
}

/// Both edges of one input pin: the cases and figures that its written capacitance comes from.
pub(super) struct InputFigures {
    pub(super) pin: String,
    pub(super) slow_case: [MatchCase; 2], // rise, fall
    pub(super) limit_slew: f64,           // the limit driver's input slew
    pub(super) edges: [EdgeFigures; 2],
    pub(super) unit: f64, // farads per Liberty capacitance unit
}

impl InputFigures {
    fn written(&self, side: usize) -> Result<f64, String> {
        let edge = &self.edges[side];
        let slow = edge.slow.as_ref().map_err(|error| format!("{}: slow-edge match: {error}", self.pin))?;
        let limit = edge.limit.as_ref().map_err(|error| format!("{}: lone limit: {error}", self.pin))?;
        limited(slow.capacitance / self.unit, limit.capacitance / self.unit)
            .map_err(|error| format!("{}: {error}", self.pin))
    }

    pub(super) fn rise(&self) -> Result<f64, String> {
        self.written(0)
    }

    pub(super) fn fall(&self) -> Result<f64, String> {
        self.written(1)
    }
}

/// The slow-edge match of every input pin and edge (the match driver at its middle kit slew)
/// and its lone limit (CHECK_DRIVER at its smallest kit slew), through the pool.
pub(super) fn input_figures(
    setup: &super::CellSetup,
    plans: &[ArcPlan],
    pool: &mut Pool,
    cache: Option<(&Cache, &KeyContext)>,
    bound: (f64, f64),
) -> Result<Vec<InputFigures>, String> {
    let super::CellSetup { settings, corner, kit, header, info, bench } = *setup;
    let matching = build_match_bench(settings, corner, kit, header, info, bench, &DRIVER, &[])?;
    let slew = matching.driver_slews[matching.driver_slews.len() / 2];
    let slow_cases = pin_cases(&matching, info, plans, &bench.inputs, slew, header)?;
    let slow = match_cases(pool, cache, &matching, bench, &slow_cases, None)?;

    let lone = build_match_bench(settings, corner, kit, header, info, bench, &CHECK_DRIVER, &[])?;
    let lone_slew = *lone.driver_slews.first().ok_or_else(|| format!("{}: no kit slew", CHECK_DRIVER.cell))?;
    let limit_cases = lone_cases(info, plans, &bench.inputs, lone_slew, header)?;
    let limits = match_cases(pool, cache, &lone, bench, &limit_cases, Some(bound))?;

    let mut figures = Vec::new();
    let mut slow = slow.into_iter();
    let mut limits = limits.into_iter();
    for (slow_pair, limit_pair) in slow_cases.chunks(2).zip(limit_cases.chunks(2)) {
        let ([slow_rise, slow_fall], [limit_rise, limit_fall]) = (slow_pair, limit_pair) else {
            return Err(format!("{}: an odd count of capacitance cases", info.name));
        };
        let in_order = |rise: &MatchCase, fall: &MatchCase| {
            rise.edge == super::run::EDGES[0] && fall.edge == super::run::EDGES[1] && rise.pin == fall.pin
        };
        if !(in_order(slow_rise, slow_fall) && in_order(limit_rise, limit_fall) && slow_rise.pin == limit_rise.pin) {
            return Err(format!("{}: capacitance cases out of pin or edge order", info.name));
        }
        let mut next = || -> Result<EdgeFigures, String> {
            let missing = || format!("{}: fewer figures than capacitance cases", info.name);
            Ok(EdgeFigures { slow: slow.next().ok_or_else(missing)?, limit: limits.next().ok_or_else(missing)? })
        };
        let edges = [next()?, next()?];
        figures.push(InputFigures {
            pin: slow_rise.pin.clone(),
            slow_case: [slow_rise.clone(), slow_fall.clone()],
            limit_slew: limit_rise.slew,
            edges,
            unit: header.capacitance_unit,
        });
    }
    Ok(figures)
}

/// The driver's kit transition table of the pin's edge: `rise_transition` for a rising pin.
fn transition_table(estimate: &[Table2], pin_edge: Edge) -> &Table2 {
    match pin_edge {
        Edge::Rise => &estimate[2],
        Edge::Fall => &estimate[3],
    }
}

/// Load at which a transition table gives `target` at input slew `slew`, found by bisection
/// over the table's load range.
pub(super) fn load_for_slew(table: &Table2, slew: f64, target: f64) -> Result<f64, String> {
    let (Some(&low), Some(&high)) = (table.index_2.first(), table.index_2.last()) else {
        return Err("the driver's transition table has no load index".to_string());
    };
    let at = |load: f64| table.lookup(slew, load);
    if !(at(low) <= target && target <= at(high)) {
        return Err(format!(
            "a {target} transition lies outside the driver's {} to {} at input slew {slew}",
            at(low),
            at(high)
        ));
    }
    let (mut below, mut above) = (low, high);
    for _ in 0..60 {
        let middle = 0.5 * (below + above);
        if at(middle) < target {
            below = middle;
        } else {
            above = middle;
        }
    }
    Ok(0.5 * (below + above))
}

/// The driver's input edge that gives the pin its edge.
fn driver_edge(pin_edge: Edge, driver: &Driver) -> Edge {
    match (pin_edge, driver.inverting) {
        (edge, false) => edge,
        (Edge::Rise, true) => Edge::Fall,
        (Edge::Fall, true) => Edge::Rise,
    }
}

/// One transient: the driver of the pin under test into the real pin (`probe` None) or the
/// probe driver into `cmatch` of the given farads.
pub(super) fn match_point(
    matching: &MatchBench,
    bench: &Bench,
    case: &MatchCase,
    probe: Option<f64>,
    scale: f64,
) -> Point {
    let header = &bench.header;
    let ramp = case.slew * header.time_unit * bench.swing_factor;
    let expected_load = probe.unwrap_or(case.start) / header.capacitance_unit + case.driver_load;
    let (delay, transition) =
        expected_times(&matching.driver_plan.estimate, case.slew, expected_load, header.time_unit);
    let window = (ramp + 2.0 * delay + 6.0 * transition + 20e-12) * scale;
    let start = 10e-12;
    let stop = start + ramp + window;
    let max_step = ramp.min(transition.max(1e-12)) / 8.0;

    let input_edge = driver_edge(case.edge, matching.driver);
    let (from, to) = match input_edge {
        Edge::Rise => (0.0, bench.vdd),
        Edge::Fall => (bench.vdd, 0.0),
    };
    let switching = pulse(from, to, start, ramp, 2.0 * stop, 4.0 * stop);
    let level = |high: bool| {
        let driver_high = high != matching.driver.inverting;
        let volts = if driver_high { bench.vdd } else { 0.0 };
        pulse(volts, volts, 0.0, 1e-12, 1.0, 2.0)
    };
    let mut alters = Vec::new();
    for pin in bench.inputs.iter().chain(&matching.outputs) {
        let source = driver_source(pin);
        if *pin == case.pin {
            alters.push(format!("alter @{source}[pulse] = {switching}"));
        } else {
            let high = case
                .state
                .levels
                .iter()
                .find(|(name, _)| name == pin)
                .map(|(_, level)| *level)
                .unwrap_or_else(|| panic!("side state {:?} gives no level to input {pin}", case.state.levels));
            alters.push(format!("alter @{source}[pulse] = {}", level(high)));
        }
    }
    let probe_source = driver_source(PROBE);
    match probe {
        Some(_) => alters.push(format!("alter @{probe_source}[pulse] = {switching}")),
        None => alters.push(format!("alter @{probe_source}[pulse] = {}", level(false))),
    }
    alters.push(format!("alter cmatch = {:e}", probe.unwrap_or(1e-15)));
    let wire = load_farads(case.driver_load, header);
    for pin in bench.inputs.iter().chain(&matching.outputs).map(String::as_str).chain([PROBE]) {
        let farads = if pin == case.pin || pin == PROBE { wire } else { 1e-18 };
        alters.push(format!("alter {} = {farads:e}", wire_name(pin)));
    }
    for (output, idle) in &bench.idle_loads {
        let load = if *output == case.output { case.load } else { *idle };
        alters.push(format!("alter {} = {:e}", load_name(output), load_farads(load, header)));
    }

    let (input_node, output_node) = match probe {
        Some(_) => (driver_node(PROBE), PROBE.to_string()),
        None => (driver_node(&case.pin), case.pin.to_ascii_lowercase()),
    };
    Point {
        alters,
        step: max_step,
        stop,
        max_step,
        measurement: Measurement::Arc {
            input_node,
            output_node,
            edges: vec![InputEdge { edge: input_edge, start, end: start + ramp }],
            vdd: bench.vdd,
            thresholds: header.thresholds.clone(),
        },
    }
}

/// Driver delay of a match transient, with the pin's edge checked.
fn driver_delay(result: &crate::spice::PointResult, case: &MatchCase) -> Result<f64, String> {
    match result {
        Ok(Figures::Arc(figures)) => match figures.as_slice() {
            [figure] if figure.output_edge == case.edge => Ok(figure.delay),
            other => Err(format!("{} {:?}: driver figures {other:?}", case.pin, case.edge)),
        },
        other => Err(format!("{} {:?}: {other:?}", case.pin, case.edge)),
    }
}

// SECANT SEARCH

/// Capacitor of one case that gives the driver the delay of the real pin.
#[derive(Clone, Debug, Serialize)]
pub struct Matched {
    pub capacitance: f64, // farads
    pub real_delay: f64,  // seconds: the target, the real pin's delay (plus the bound for a limit)
    pub probe_delay: f64, // seconds, at the capacitance
    pub probes: usize,
}

/// Finds, for every case, the capacitor whose delay equals the target, by the secant method
/// from `start` and 1.25 times `start`. `probe` simulates a list of (case, farads) and gives
/// each delay. A case fails when its delay does not grow with the capacitor or when it has not
/// come within MATCH_TOLERANCE after `steps` secant steps.
pub(super) fn secant_match(
    targets: &[Result<f64, String>],
    start: &[f64],
    steps: usize,
    probe: &mut dyn FnMut(&[(usize, f64)]) -> Result<Vec<Result<f64, String>>, String>,
) -> Result<Vec<Result<Matched, String>>, String> {
    let count = targets.len();
    if start.len() != count {
        return Err(format!("{} starting capacitors for {count} cases", start.len()));
    }
    let mut outcome: Vec<Option<Result<Matched, String>>> = vec![None; count];
    let mut history: Vec<Vec<(f64, f64)>> = vec![Vec::new(); count];
    for (index, target) in targets.iter().enumerate() {
        if let Err(error) = target {
            outcome[index] = Some(Err(error.clone()));
        } else if !(start[index] > 0.0 && start[index].is_finite()) {
            outcome[index] = Some(Err(format!("starting capacitor {:e} F", start[index])));
        }
    }

    for step in 0..steps + 2 {
        let mut asks = Vec::new();
        for index in 0..count {
            if outcome[index].is_some() {
                continue;
            }
            let seen = &history[index];
            let farads = match seen.len() {
                0 => start[index],
                1 => 1.25 * start[index],
                _ => {
                    let (c0, d0) = seen[seen.len() - 2];
                    let (c1, d1) = seen[seen.len() - 1];
                    if !((d1 - d0) * (c1 - c0) > 0.0) {
                        outcome[index] = Some(Err(format!(
                            "delay {d1:e} s at {c1:e} F against {d0:e} s at {c0:e} F does not grow with the capacitor"
                        )));
                        continue;
                    }
                    let target = *targets[index].as_ref().expect("failed targets have an outcome");
                    let next = c1 + (target - d1) * (c1 - c0) / (d1 - d0);
                    if !(next > 0.0) {
                        outcome[index] = Some(Err(format!("the secant step reached {next:e} F")));
                        continue;
                    }
                    next
                }
            };
            asks.push((index, farads));
        }
        if asks.is_empty() {
            break;
        }
        let delays = probe(&asks)?;
        if delays.len() != asks.len() {
            return Err(format!("{} delays for {} probes", delays.len(), asks.len()));
        }
        for (&(index, farads), delay) in asks.iter().zip(delays) {
            let delay = match delay {
                Ok(delay) => delay,
                Err(error) => {
                    outcome[index] = Some(Err(error));
                    continue;
                }
            };
            history[index].push((farads, delay));
            let target = *targets[index].as_ref().expect("failed targets have an outcome");
            if (delay - target).abs() <= MATCH_TOLERANCE {
                let probes = history[index].len();
                outcome[index] =
                    Some(Ok(Matched { capacitance: farads, real_delay: target, probe_delay: delay, probes }));
            } else if step == steps + 1 {
                outcome[index] = Some(Err(format!(
                    "no capacitor within {MATCH_TOLERANCE:e} s of the real pin's delay after {} probes (last {delay:e} s at {farads:e} F, real {target:e} s)",
                    history[index].len()
                )));
            }
        }
    }
    outcome.into_iter().map(|result| result.ok_or_else(|| "a case was never matched".to_string())).collect()
}

/// Real-pin delays and matched capacitors of every case, through the pool. With `bound`
/// (percent, picoseconds) each capacitor gives the driver its delay into the real pin plus the
/// bound instead: the lone limit.
pub(super) fn match_cases(
    pool: &mut Pool,
    cache: Option<(&Cache, &KeyContext)>,
    matching: &MatchBench,
    bench: &Bench,
    cases: &[MatchCase],
    bound: Option<(f64, f64)>,
) -> Result<Vec<Result<Matched, String>>, String> {
    let render = |index: usize, scale: f64| match_point(matching, bench, &cases[index], None, scale);
    let reals = run_points(pool, cache, &matching.circuit, &render, cases.len())?;
    let targets: Vec<Result<f64, String>> = reals
        .iter()
        .zip(cases)
        .map(|(result, case)| {
            let real = driver_delay(result, case)?;
            Ok(bound.map_or(real, |(pct, ps)| limit_target(real, pct, ps)))
        })
        .collect();
    let mut probe = |asks: &[(usize, f64)]| -> Result<Vec<Result<f64, String>>, String> {
        let render = |index: usize, scale: f64| {
            let (case, farads) = asks[index];
            match_point(matching, bench, &cases[case], Some(farads), scale)
        };
        let results = run_points(pool, cache, &matching.circuit, &render, asks.len())?;
        Ok(results.iter().zip(asks).map(|(result, &(case, _))| driver_delay(result, &cases[case])).collect())
    };
    let start: Vec<f64> = cases.iter().map(|case| case.start).collect();
    let matched = secant_match(&targets, &start, MATCH_STEPS, &mut probe)?;
    Ok(matched
        .into_iter()
        .zip(cases)
        .map(|(result, case)| {
            result
                .map_err(|error| format!("{} {:?} in state {}: {error}", case.pin, case.edge, state_name(&case.state)))
        })
        .collect())
}

// SECOND SIMULATION

/// One pin and edge of a written library: the driver into the real pin against the same
/// driver into a capacitor of the written figure, at another driver slew than the match used
/// and with nothing else on the driver's output.
#[derive(Clone, Debug, Serialize)]
pub struct CapacitanceCheck {
    pub cell: String,
    pub pin: String,
    pub edge: String,
    pub written: f64, // Liberty capacitance units
    pub driver: String,
    pub driver_slew: f64, // Liberty time units
    pub real_delay: f64,  // ps
    pub probe_delay: f64, // ps
    pub limit: f64,       // ps
    pub pass: bool,
    pub state: String, // of the other pins; for a three-state output, the off states of the mean
}

/// The delay into the written capacitor must lie within pct percent or ps picoseconds,
/// whichever is larger, of the delay into the real pin.
pub fn within_bound(real: f64, probe: f64, pct: f64, ps: f64) -> (bool, f64) {
    let limit = (pct / 100.0 * real.abs()).max(ps * 1e-12);
    ((probe - real).abs() <= limit, limit)
}

/// Driver slew of the check: two kit indices below the one the match used.
pub(super) fn check_slew(driver_slews: &[f64]) -> f64 {
    driver_slews[(driver_slews.len() / 2).saturating_sub(2)]
}

/// Rise and fall capacitance of an input pin of a written library.
pub fn written_capacitance(library: &Group, cell: &str, pin: &str) -> Result<(f64, f64), String> {
    let group = library
        .group("cell", cell)
        .ok_or_else(|| format!("the library has no cell {cell}"))?
        .group("pin", pin)
        .ok_or_else(|| format!("{cell} has no pin {pin}"))?;
    let figure = |name: &str| {
        group
            .simple(name)
            .and_then(|value| value.as_f64())
            .filter(|value| value.is_finite() && *value > 0.0)
            .ok_or_else(|| format!("{cell}/{pin}: no positive {name}"))
    };
    Ok((figure("rise_capacitance")?, figure("fall_capacitance")?))
}

pub fn check_capacitance(settings: &Settings, library_path: &std::path::Path) -> Result<Vec<CapacitanceCheck>, String> {
    crate::progress::start_clock();
    let (pct, ps) = super::read_bound(&settings.limits_file)?;
    let library = crate::liberty::parse::parse_file(library_path).map_err(|error| error.to_string())?;
    let corner = crate::corner::corner(&settings.corner)?;
    let kit = crate::liberty::parse::parse_file(&corner.liberty).map_err(|error| error.to_string())?;
    let mut pool =
        Pool::new(&settings.exe, settings.jobs, &settings.build.join("run"), super::SPICE_LIMITS.clone(), &[])?;
    let (cache, context) = super::open_cache(settings, &corner, &pool)?;

    let mut checks = Vec::new();
    for cell in &settings.cells {
        let (_, header, bench, plans) = super::run::load_cell(settings, cell)?;
        let info = cell_info(&kit, cell)?;
        let matching = build_match_bench(settings, &corner, &kit, &header, &info, &bench, &CHECK_DRIVER, &[])?;
        let slew = check_slew(&matching.driver_slews);
        // The driver carries the pin alone here, where its delay moves most with the pin.
        let cases = lone_cases(&info, &plans, &bench.inputs, slew, &header)?;
        let mut written = Vec::new();
        for pin in &bench.inputs {
            let (rise, fall) = written_capacitance(&library, cell, pin)
                .map_err(|error| format!("{}: {error}", library_path.display()))?;
            written.extend([rise, fall]);
        }
        let render = |index: usize, scale: f64| {
            let probe = (index >= cases.len()).then(|| load_farads(written[index - cases.len()], &header));
            match_point(&matching, &bench, &cases[index % cases.len()], probe, scale)
        };
        pool.begin_progress(&format!("capacitance {cell}"));
        let results = run_points(&mut pool, Some((&cache, &context)), &matching.circuit, &render, 2 * cases.len())?;
        pool.end_progress();
        for (index, case) in cases.iter().enumerate() {
            let real = driver_delay(&results[index], case).map_err(|error| format!("{cell}: real pin: {error}"))?;
            let probe = driver_delay(&results[index + cases.len()], case)
                .map_err(|error| format!("{cell}: written capacitor: {error}"))?;
            let (pass, limit) = within_bound(real, probe, pct, ps);
            checks.push(CapacitanceCheck {
                cell: cell.clone(),
                pin: case.pin.clone(),
                edge: format!("{:?}", case.edge).to_lowercase(),
                written: written[index],
                driver: CHECK_DRIVER.cell.to_string(),
                driver_slew: slew,
                real_delay: real * 1e12,
                probe_delay: probe * 1e12,
                limit: limit * 1e12,
                pass,
                state: super::run::state_name(&case.state),
            });
        }

        // THREE-STATE OUTPUTS
        // The written figure is the mean of the off states, so the real pin is run in each,
        // and the capacitor of the written figure is held to the mean of their delays.
        let outputs: Vec<String> = three_state_outputs(&plans);
        if outputs.is_empty() {
            continue;
        }
        let matching = build_match_bench(settings, &corner, &kit, &header, &info, &bench, &CHECK_DRIVER, &outputs)?;
        let mut cases = output_cases(&matching, &info, &plans, slew, &header)?;
        for case in &mut cases {
            case.driver_load = 0.0;
        }
        let render = |index: usize, scale: f64| match_point(&matching, &bench, &cases[index], None, scale);
        pool.begin_progress(&format!("capacitance {cell} outputs"));
        let results = run_points(&mut pool, Some((&cache, &context)), &matching.circuit, &render, cases.len())?;
        let mut reals = Vec::new();
        for (result, case) in results.iter().zip(&cases) {
            reals.push(driver_delay(result, case).map_err(|error| format!("{cell}: real pin: {error}"))?);
        }
        // (first case of the edge, written figure, mean real delay, the states)
        let mut chosen = Vec::new();
        for output in &outputs {
            let (rise, fall) = written_capacitance(&library, cell, output)
                .map_err(|error| format!("{}: {error}", library_path.display()))?;
            for edge in super::run::EDGES {
                let of_edge: Vec<usize> = (0..cases.len())
                    .filter(|&index| &cases[index].pin == output && cases[index].edge == edge)
                    .collect();
                let delays: Vec<f64> = of_edge.iter().map(|&index| reals[index]).collect();
                let real = off_state_mean(&delays).map_err(|error| format!("{cell}/{output}: {error}"))?;
                let states: Vec<String> =
                    of_edge.iter().map(|&index| super::run::state_name(&cases[index].state)).collect();
                let figure = if edge == Edge::Rise { rise } else { fall };
                chosen.push((of_edge[0], figure, real, format!("mean of {}", states.join(", "))));
            }
        }
        let render = |index: usize, scale: f64| {
            let (case, figure, _, _) = &chosen[index];
            match_point(&matching, &bench, &cases[*case], Some(load_farads(*figure, &header)), scale)
        };
        let probes = run_points(&mut pool, Some((&cache, &context)), &matching.circuit, &render, chosen.len())?;
        pool.end_progress();
        for ((index, figure, real, state), result) in chosen.into_iter().zip(&probes) {
            let case = &cases[index];
            let probe = driver_delay(result, case).map_err(|error| format!("{cell}: written capacitor: {error}"))?;
            let (pass, limit) = within_bound(real, probe, pct, ps);
            checks.push(CapacitanceCheck {
                cell: cell.clone(),
                pin: case.pin.clone(),
                edge: format!("{:?}", case.edge).to_lowercase(),
                written: figure,
                driver: CHECK_DRIVER.cell.to_string(),
                driver_slew: slew,
                real_delay: real * 1e12,
                probe_delay: probe * 1e12,
                limit: limit * 1e12,
                pass,
                state,
            });
        }
    }
    Ok(checks)
}

/// Outputs whose load index holds their own capacitance, each once.
pub(super) fn three_state_outputs(plans: &[ArcPlan]) -> Vec<String> {
    let mut outputs: Vec<String> =
        plans.iter().filter(|plan| plan.total_load).map(|plan| plan.output.clone()).collect();
    outputs.sort();
    outputs.dedup();
    outputs
}

/// The mean of one edge's figures over the off states of a three-state output.
pub(super) fn off_state_mean(figures: &[f64]) -> Result<f64, String> {
    if let Some(bad) = figures.iter().find(|figure| !figure.is_finite()) {
        return Err(format!("figure {bad} among the off states"));
    }
    if figures.is_empty() {
        return Err("no off state to take the mean of".to_string());
    }
    Ok(figures.iter().sum::<f64>() / figures.len() as f64)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A delay that grows with the capacitor as a driver's does, with a little curvature.
    fn delay(farads: f64) -> f64 {
        20e-12 + 1.1e3 * farads + 4e15 * farads * farads * 1e-12
    }

    fn run_model(asks: &[(usize, f64)]) -> Result<Vec<Result<f64, String>>, String> {
        Ok(asks.iter().map(|&(_, farads)| Ok(delay(farads))).collect())
    }

    #[test]
    fn off_state_mean_weighs_each_state_once_and_fails_on_no_or_garbled_figure() {
        // the two off states of ebufn_2 Z rising, as the release run matched them
        assert!((off_state_mean(&[3.217, 1.106]).unwrap() - 2.1615).abs() < 1e-12);
        assert!((off_state_mean(&[1.106, 3.217]).unwrap() - 2.1615).abs() < 1e-12);
        assert!((off_state_mean(&[2.0, 3.0, 7.0]).unwrap() - 4.0).abs() < 1e-12);
        assert!(off_state_mean(&[]).is_err());
        assert!(off_state_mean(&[3.217, f64::NAN]).is_err());
        assert!(off_state_mean(&[f64::INFINITY, 1.0]).is_err());
    }

    #[test]
    fn ebufn_2_output_is_off_with_te_b_high_in_both_a_states() {
        let states = off_states("(TE_B)", &["TE_B".to_string(), "A".to_string()]).unwrap();
        let names: Vec<String> = states.iter().map(crate::characterize::run::state_name).collect();
        assert_eq!(names, ["A=0 TE_B=1", "A=1 TE_B=1"]);
        assert!(off_states("TE_B&!TE_B", &["TE_B".to_string()]).is_err());
        assert!(off_states("(TE_B", &["TE_B".to_string()]).is_err());
    }

    #[test]
    fn secant_finds_the_capacitor_of_the_real_delay() {
        let truth = [13e-15, 19.5e-15];
        let targets: Vec<Result<f64, String>> = truth.iter().map(|&farads| Ok(delay(farads))).collect();
        let matched = secant_match(&targets, &[18e-15, 18e-15], MATCH_STEPS, &mut run_model).unwrap();
        for (result, farads) in matched.iter().zip(truth) {
            let found = result.as_ref().unwrap();
            assert!((found.capacitance - farads).abs() < 0.01e-15, "{found:?} against {farads:e}");
            assert!((found.probe_delay - found.real_delay).abs() <= MATCH_TOLERANCE);
        }
    }

    #[test]
    fn flat_or_falling_delay_and_failed_runs_fail_by_case() {
        let targets = vec![Ok(30e-12), Err("real pin run failed".to_string()), Ok(30e-12)];
        let mut flat = |asks: &[(usize, f64)]| -> Result<Vec<Result<f64, String>>, String> {
            Ok(asks
                .iter()
                .map(|&(case, farads)| match case {
                    0 => Ok(25e-12),
                    _ => Ok(delay(farads)),
                })
                .collect())
        };
        let matched = secant_match(&targets, &[10e-15, 10e-15, 10e-15], MATCH_STEPS, &mut flat).unwrap();
        assert!(matched[0].as_ref().unwrap_err().contains("does not grow"), "{:?}", matched[0]);
        assert!(matched[1].as_ref().unwrap_err().contains("real pin run failed"));
        assert!(matched[2].is_ok());

        let mut failing = |asks: &[(usize, f64)]| -> Result<Vec<Result<f64, String>>, String> {
            Ok(asks.iter().map(|_| Err("no crossing".to_string())).collect())
        };
        assert!(secant_match(&[Ok(30e-12)], &[10e-15], MATCH_STEPS, &mut failing).unwrap()[0].is_err());
        assert!(secant_match(&[Ok(30e-12)], &[0.0], MATCH_STEPS, &mut run_model).unwrap()[0].is_err());
        assert!(secant_match(&[Ok(30e-12)], &[], MATCH_STEPS, &mut run_model).is_err());
    }

    fn slope() -> Table2 {
        // transition grows with load and slew, and every corner differs
        Table2 {
            index_1: vec![0.01, 0.1, 1.0],
            index_2: vec![0.001, 0.01, 0.1],
            values: vec![vec![0.02, 0.05, 0.31], vec![0.03, 0.06, 0.33], vec![0.1, 0.14, 0.4]],
        }
    }

    #[test]
    fn load_for_slew_inverts_the_table_off_the_grid_and_in_the_last_interval() {
        let table = slope();
        for (slew, target) in [(0.055, 0.045), (0.5, 0.2), (0.01, 0.3)] {
            let load = load_for_slew(&table, slew, target).unwrap();
            assert!((table.lookup(slew, load) - target).abs() < 1e-12, "{slew} {target}: {load}");
        }
        // the last interval of both axes
        let load = load_for_slew(&table, 0.9, 0.35).unwrap();
        assert!(load > 0.01 && load < 0.1, "{load}");
        // just outside the range at either end
        assert!(load_for_slew(&table, 0.01, 0.0199).is_err());
        assert!(load_for_slew(&table, 0.01, 0.3101).is_err());
        assert!(load_for_slew(&table, 0.01, 0.02).is_ok());
        assert!(load_for_slew(&table, 0.01, 0.31).is_ok());
        let empty = Table2 { index_1: vec![0.1], index_2: vec![], values: vec![vec![]] };
        assert!(load_for_slew(&empty, 0.1, 0.1).is_err());
    }

    /// Transition tables of a driver whose rise and fall reach differ: at input slew 0.1 the
    /// rise reaches 0.3 and the fall 0.6 at the largest load, 0.1.
    fn reach_tables() -> (Table2, Table2) {
        let table = |at_largest: f64| Table2 {
            index_1: vec![0.01, 0.1, 1.0],
            index_2: vec![0.001, 0.01, 0.1],
            values: vec![vec![0.005, 0.04, at_largest]; 3],
        };
        (table(0.3), table(0.6))
    }

    #[test]
    fn slowest_reached_slew_is_the_largest_that_both_edges_reach_in_either_order() {
        let (rise, fall) = reach_tables();
        let index = [0.01, 0.0231, 0.0531, 0.1225, 0.2823, 0.6507, 1.5];
        assert_eq!(slowest_reached([&rise, &fall], 0.1, 0.1, &index).unwrap(), 0.2823);
        assert_eq!(slowest_reached([&fall, &rise], 0.1, 0.1, &index).unwrap(), 0.2823);
        // the index out of order still gives the largest
        let shuffled = [0.6507, 0.01, 0.2823, 1.5, 0.1225];
        assert_eq!(slowest_reached([&rise, &fall], 0.1, 0.1, &shuffled).unwrap(), 0.2823);
        // a slew at the reach is reached, one just past it is not
        assert_eq!(slowest_reached([&rise, &fall], 0.1, 0.1, &[0.2, 0.3]).unwrap(), 0.3);
        assert_eq!(slowest_reached([&rise, &fall], 0.1, 0.1, &[0.2, 0.3001]).unwrap(), 0.2);
        // a max_capacitance inside the table cuts the reach, in the last interval
        let reach = rise.lookup(0.1, 0.055);
        assert_eq!(slowest_reached([&rise, &fall], 0.1, 0.055, &[0.1, reach, 0.2823]).unwrap(), reach);
        // a max_capacitance past the table's last load stops at that load
        assert_eq!(slowest_reached([&rise, &fall], 0.1, 10.0, &index).unwrap(), 0.2823);
    }

    #[test]
    fn slowest_reached_fails_when_no_slew_is_reached_or_an_input_is_garbled() {
        let (rise, fall) = reach_tables();
        // below the smallest-load transition of either table, or above the reach
        assert!(slowest_reached([&rise, &fall], 0.1, 0.1, &[0.001, 0.004]).is_err());
        assert!(slowest_reached([&rise, &fall], 0.1, 0.1, &[0.31, 1.5]).is_err());
        assert!(slowest_reached([&rise, &fall], 0.1, 0.1, &[]).is_err());
        assert!(slowest_reached([&rise, &fall], 0.1, 0.1, &[f64::NAN]).is_err());
        assert!(slowest_reached([&rise, &fall], 0.1, 0.0005, &[0.005]).is_err());
        assert!(slowest_reached([&rise, &fall], 0.1, f64::NAN, &[0.005]).is_err());
        let empty = Table2 { index_1: vec![0.1], index_2: vec![], values: vec![vec![]] };
        assert!(slowest_reached([&rise, &empty], 0.1, 0.1, &[0.1]).is_err());
    }

    #[test]
    fn written_figure_is_the_smaller_of_slow_match_and_limit_in_either_order() {
        assert_eq!(limited(2.078e-3, 2.105e-3).unwrap(), 2.078e-3);
        assert_eq!(limited(2.122e-3, 2.046e-3).unwrap(), 2.046e-3);
        assert_eq!(limited(2.0e-3, 2.0e-3).unwrap(), 2.0e-3);
        assert!(limited(f64::NAN, 2.0e-3).is_err());
        assert!(limited(2.0e-3, f64::INFINITY).is_err());
        assert!(limited(0.0, 2.0e-3).is_err());
        assert!(limited(2.0e-3, -1.0).is_err());
    }

    #[test]
    fn limit_target_adds_the_larger_of_percent_and_picoseconds_just_past_each() {
        // 5 % of 40 ps is the 2 ps floor; just below it the floor holds, just above 5 % does
        assert!((limit_target(40e-12, 5.0, 2.0) - 42e-12).abs() < 1e-18);
        assert!((limit_target(39.9e-12, 5.0, 2.0) - 41.9e-12).abs() < 1e-18);
        assert!((limit_target(40.1e-12, 5.0, 2.0) - 40.1e-12 * 1.05).abs() < 1e-18);
        assert!((limit_target(100e-12, 5.0, 2.0) - 105e-12).abs() < 1e-18);
        // a limit within the bound passes the second simulation, one just past it does not
        assert!(within_bound(100e-12, limit_target(100e-12, 5.0, 2.0) - 1e-15, 5.0, 2.0).0);
        assert!(!within_bound(100e-12, limit_target(100e-12, 5.0, 2.0) + 1e-15, 5.0, 2.0).0);
    }

    #[test]
    fn a_rising_pin_takes_the_rise_transition_table() {
        let flat =
            |value: f64| Table2 { index_1: vec![0.1, 1.0], index_2: vec![0.01, 0.1], values: vec![vec![value; 2]; 2] };
        let estimate = [flat(1.0), flat(2.0), flat(3.0), flat(4.0)];
        assert_eq!(transition_table(&estimate, Edge::Rise).values[0][0], 3.0);
        assert_eq!(transition_table(&estimate, Edge::Fall).values[0][0], 4.0);
    }

    #[test]
    fn bound_is_the_larger_of_percent_and_picoseconds_just_past_each() {
        // 5 % of 100 ps is 5 ps, above the 2 ps floor
        assert!(within_bound(100e-12, 104.99e-12, 5.0, 2.0).0);
        assert!(!within_bound(100e-12, 105.01e-12, 5.0, 2.0).0);
        assert!(!within_bound(100e-12, 94.99e-12, 5.0, 2.0).0);
        // 5 % of 20 ps is 1 ps, below the 2 ps floor
        assert!(within_bound(20e-12, 21.99e-12, 5.0, 2.0).0);
        assert!(!within_bound(20e-12, 22.01e-12, 5.0, 2.0).0);
        assert!(!within_bound(20e-12, f64::NAN, 5.0, 2.0).0);
    }

    #[test]
    fn written_capacitance_needs_both_edges() {
        let text = r#"library (test) {
            cell (one) {
                pin (A) { direction : input; rise_capacitance : 0.02; fall_capacitance : 0.013; }
                pin (B) { direction : input; capacitance : 0.02; rise_capacitance : 0.02; }
                pin (C) { direction : input; rise_capacitance : 0.02; fall_capacitance : -1; }
            }
        }"#;
        let library = crate::liberty::parse::parse_str(text, "test.lib").unwrap();
        assert_eq!(written_capacitance(&library, "one", "A").unwrap(), (0.02, 0.013));
        assert!(written_capacitance(&library, "one", "B").unwrap_err().contains("fall_capacitance"));
        assert!(written_capacitance(&library, "one", "C").is_err());
        assert!(written_capacitance(&library, "one", "D").is_err());
        assert!(written_capacitance(&library, "two", "A").is_err());
    }

    #[test]
    fn check_slew_lies_below_the_match_slew() {
        let slews = [0.01, 0.023, 0.0531, 0.1226, 0.2831, 0.6536, 1.5];
        assert_eq!(slews[slews.len() / 2], 0.1226);
        assert_eq!(check_slew(&slews), 0.023);
    }

    #[test]
    fn a_search_fails_one_step_short_of_its_match() {
        // a straight line is matched by the first secant step, exactly
        let line = |farads: f64| 20e-12 + 1.1e3 * farads;
        let mut straight = |asks: &[(usize, f64)]| -> Result<Vec<Result<f64, String>>, String> {
            Ok(asks.iter().map(|&(_, farads)| Ok(line(farads))).collect())
        };
        let target = [Ok(line(15e-15))];
        let found = secant_match(&target, &[10e-15], 1, &mut straight).unwrap().remove(0).unwrap();
        assert_eq!(found.probes, 3);
        assert!((found.capacitance - 15e-15).abs() < 1e-20);
        let short = secant_match(&target, &[10e-15], 0, &mut straight).unwrap().remove(0);
        assert!(short.unwrap_err().contains("after 2 probes"));
    }
}
