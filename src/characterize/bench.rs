use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Arc;

use super::plan::{input_pins, ArcPlan};
use super::Settings;
use crate::corner::{corner, Corner};
use crate::deck;
use crate::liberty::cell::CellInfo;
use crate::liberty::header::{ramp_full_swing_factor, Header};
use crate::liberty::write::write_file_atomic;
use crate::logic::states::SideState;
use crate::measure::{Edge, InputEdge, Measurement};
use crate::spice::{Circuit, Point};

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

// DECK AND POINTS

pub(super) struct Bench {
    pub(super) circuit: Arc<Circuit>,
    pub(super) inputs: Vec<String>,
    pub(super) vdd: f64,
    pub(super) header: Header,
    pub(super) swing_factor: f64,
}

pub(super) fn source_name(pin: &str) -> String {
    format!("vin_{}", pin.to_ascii_lowercase())
}

pub(super) fn load_name(pin: &str) -> String {
    format!("cload_{}", pin.to_ascii_lowercase())
}

pub(super) fn build_bench(
    settings: &Settings,
    corner: &Corner,
    header: &Header,
    info: &CellInfo,
) -> Result<Bench, String> {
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

pub(super) fn pulse(level_low: f64, level_high: f64, delay: f64, ramp: f64, width: f64, period: f64) -> String {
    format!("[ {level_low:e} {level_high:e} {delay:e} {ramp:e} {ramp:e} {width:e} {period:e} ]")
}

pub(super) struct PointPlan {
    pub(super) slew: f64,
    pub(super) load: f64,
    pub(super) scale: f64,
    pub(super) step_scale: f64,
}

pub(super) fn arc_point(bench: &Bench, plan: &ArcPlan, state: &SideState, point: &PointPlan) -> Point {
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
pub(super) fn capacitance_point(bench: &Bench, plan: &ArcPlan, slew: f64, scale: f64) -> Point {
    let mut point =
        arc_point(bench, plan, &plan.states[0], &PointPlan { slew, load: plan.kit_loads[0], scale, step_scale: 1.0 });
    if let Measurement::Arc { input_node, edges, vdd, .. } = point.measurement.clone() {
        point.measurement = Measurement::Charge { input_node, source: source_name(&plan.related_pin), edges, vdd };
    }
    point
}
