use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Arc;

use super::plan::{input_pins, ArcPlan};
use super::Settings;
use crate::corner::{corner, Corner};
use crate::deck;
use crate::liberty::cell::CellInfo;
use crate::liberty::header::{ramp_full_swing_factor, Header};
use crate::liberty::table::Table2;
use crate::liberty::write::write_file_atomic;
use crate::logic::states::{ArcKind, SideState};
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

pub(crate) struct Bench {
    pub(crate) circuit: Arc<Circuit>,
    pub(super) inputs: Vec<String>,
    pub(super) idle_loads: Vec<(String, f64)>, // every output, at the load it carries while another is timed
    pub(super) vdd: f64,
    pub(super) header: Header,
    pub(super) swing_factor: f64,
    pub(super) holds: Vec<String>, // three-state outputs, each with a switched source
    pub(super) own_capacitance: Vec<(String, [f64; 2])>, // rise and fall, of outputs whose index holds them
}

pub(super) fn source_name(pin: &str) -> String {
    format!("vin_{}", pin.to_ascii_lowercase())
}

pub(super) fn load_name(pin: &str) -> String {
    format!("cload_{}", pin.to_ascii_lowercase())
}

pub(super) fn hold_source(pin: &str) -> String {
    format!("vhold_{}", pin.to_ascii_lowercase())
}

fn hold_control(pin: &str) -> String {
    format!("vctl_{}", pin.to_ascii_lowercase())
}

/// Share of the on current at which a disabled driver counts as off.
pub const RELEASE_FRACTION: f64 = 0.1;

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

    // Only a cell with a three-state output takes the other deck, so every other cell's
    // circuit, and its cache keys, stay as they were.
    let holds: Vec<String> =
        info.pins.iter().filter(|pin| pin.three_state.is_some()).map(|pin| pin.name.clone()).collect();
    let deck_name = match holds.is_empty() {
        true => "arc.sp",
        false => {
            let lines = |pin: &String| {
                let node = pin.to_ascii_lowercase();
                [
                    format!("{} {node}_held 0 pulse(0 0 0 1p 1p 1n 2n)", hold_source(pin)),
                    format!("{} {node}_hold 0 pulse(0 0 0 1p 1p 1n 2n)", hold_control(pin)),
                    format!("shold_{node} {node} {node}_held {node}_hold 0 hold"),
                ]
                .join("\n")
            };
            fields.insert("holds", holds.iter().map(lines).collect::<Vec<_>>().join("\n"));
            "tristate.sp"
        }
    };
    let text = deck::fill_file(&settings.decks.join(deck_name), &fields)?;
    Ok(Bench {
        circuit: Arc::new(Circuit { name: info.name.clone(), text }),
        inputs,
        idle_loads: idle_loads(info)?,
        vdd,
        header: header.clone(),
        swing_factor: ramp_full_swing_factor(header),
        holds,
        own_capacitance: Vec::new(),
    })
}

impl Bench {
    /// The external load of one transient, in Liberty units: the load index, less the output
    /// pin's own capacitance of the output's edge where the index holds it, because OpenSTA
    /// adds that capacitance to the net before it looks the table up.
    pub(crate) fn external_load(&self, plan: &ArcPlan, output_edge: Edge, load: f64) -> Result<f64, String> {
        if !plan.total_load {
            return Ok(load);
        }
        let own = self
            .own_capacitance
            .iter()
            .find(|(pin, _)| *pin == plan.output)
            .map(|(_, figures)| figures[if output_edge == Edge::Rise { 0 } else { 1 }])
            .ok_or_else(|| format!("{}: the pin's own capacitance is not measured yet", plan.output))?;
        let external = load - own;
        if !(external > 0.0) {
            return Err(format!(
                "{}: load index {load} is not above the pin's own {output_edge:?} capacitance {own}",
                plan.name
            ));
        }
        Ok(external)
    }

    /// Every external load that the points of a plan ask for must be positive.
    pub(crate) fn check_loads(&self, plan: &ArcPlan, loads: &[f64]) -> Result<(), String> {
        for &load in loads {
            for edge in [Edge::Rise, Edge::Fall] {
                self.external_load(plan, edge, load)?;
            }
        }
        Ok(())
    }
}

/// Load of each output while another output is timed: the smallest load index of the
/// output's own kit tables.
fn idle_loads(info: &CellInfo) -> Result<Vec<(String, f64)>, String> {
    let mut loads = Vec::new();
    for pin in info.pins.iter().filter(|pin| pin.direction != "input") {
        let smallest = pin
            .timings
            .iter()
            .flat_map(|timing| timing.tables.iter())
            .filter_map(|(_, table)| table.index_2.first().copied())
            .fold(f64::INFINITY, f64::min);
        if !smallest.is_finite() {
            return Err(format!("{}: output {} has no kit table with a load index", info.name, pin.name));
        }
        loads.push((pin.name.clone(), smallest));
    }
    Ok(loads)
}

/// External load in farads for a load index value in Liberty units.
pub fn load_farads(index: f64, header: &Header) -> f64 {
    index * header.capacitance_unit
}

pub(super) fn pulse(level_low: f64, level_high: f64, delay: f64, ramp: f64, width: f64, period: f64) -> String {
    format!("[ {level_low:e} {level_high:e} {delay:e} {ramp:e} {ramp:e} {width:e} {period:e} ]")
}

/// The time that sets a transient's largest internal step.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum StepEdge {
    Faster, // the input ramp's full swing or the expected output transition, whichever is shorter
    Slower,
    Window, // the whole transient
}

/// Largest internal time step of a transient: a time of the point divided by `divisor`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StepRule {
    pub edge: StepEdge,
    pub divisor: f64,
}

/// Chosen by `hulltab study steps`: with the arc testbench's tolerances, ngspice's own error
/// control sets the step, and this cap only keeps it within the slower edge.
pub const STEP_RULE: StepRule = StepRule { edge: StepEdge::Slower, divisor: 1.0 };

impl StepRule {
    pub fn max_step(&self, ramp: f64, transition: f64, stop: f64) -> f64 {
        let transition = transition.max(1e-12);
        let time = match self.edge {
            StepEdge::Faster => ramp.min(transition),
            StepEdge::Slower => ramp.max(transition),
            StepEdge::Window => stop,
        };
        time / self.divisor
    }

    /// The same rule with the step divided by `factor`.
    pub fn finer(&self, factor: f64) -> StepRule {
        StepRule { divisor: self.divisor * factor, ..*self }
    }
}

pub(crate) struct PointPlan {
    pub(crate) edge: Edge, // of the related pin
    pub(crate) slew: f64,
    pub(crate) load: f64,
    pub(crate) scale: f64,
    pub(crate) rule: StepRule,
}

/// Largest delay and largest transition of the kit's estimate at a point, in seconds.
pub(super) fn expected_times(estimate: &[Table2], slew: f64, load: f64, time_unit: f64) -> (f64, f64) {
    let mut delay = 0.0f64;
    let mut transition = 0.0f64;
    for (index, table) in estimate.iter().enumerate() {
        let value = table.lookup(slew, load).abs() * time_unit;
        if index < 2 {
            delay = delay.max(value);
        } else {
            transition = transition.max(value);
        }
    }
    (delay, transition)
}

/// One input edge from the DC operating point of its starting level, so that no node of a
/// series stack still moves from an earlier edge when the ramp starts.
pub(crate) fn arc_point(bench: &Bench, plan: &ArcPlan, state: &SideState, point: &PointPlan) -> Point {
    let header = &bench.header;
    let ramp = point.slew * header.time_unit * bench.swing_factor;
    let (delay, transition) = expected_times(&plan.estimate, point.slew, point.load, header.time_unit);
    let window = (ramp + 2.0 * delay + 6.0 * transition + 20e-12) * point.scale;
    let start = 10e-12;
    let stop = start + ramp + window;
    // The three-state testbench keeps one eighth of the faster edge until its arcs are in the
    // step study. A disable point has no output edge, so its ramp stands for both.
    let max_step = match plan.kind {
        ArcKind::Combinational => point.rule.max_step(ramp, transition, stop),
        ArcKind::Enable => three_state_rule(point.rule).max_step(ramp, transition, stop),
        ArcKind::Disable => three_state_rule(point.rule).max_step(ramp, ramp, stop),
    };
    let output_edge = super::run::output_edge(point.edge, state);

    let mut alters = Vec::new();
    for pin in &bench.inputs {
        let source = source_name(pin);
        if *pin == plan.related_pin {
            let (from, to) = match point.edge {
                Edge::Rise => (0.0, bench.vdd),
                Edge::Fall => (bench.vdd, 0.0),
            };
            alters.push(format!("alter @{source}[pulse] = {}", pulse(from, to, start, ramp, 2.0 * stop, 4.0 * stop)));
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
    for (output, idle) in &bench.idle_loads {
        // run_cell and probes check every load first, so a load that fails here is a bug. A
        // disable point holds its output by a source, where no load can act, so it keeps
        // the idle load and the points of one slew are one simulation.
        let load = match *output == plan.output && plan.kind != ArcKind::Disable {
            true => bench.external_load(plan, output_edge, point.load).unwrap_or_else(|error| panic!("{error}")),
            false => *idle,
        };
        alters.push(format!("alter {} = {:e}", load_name(output), load_farads(load, header)));
    }

    // Output holds
    let rail = |high: bool| if high { bench.vdd } else { 0.0 };
    for output in &bench.holds {
        let timed = *output == plan.output;
        let (closed_until, level) = match plan.kind {
            ArcKind::Enable if timed => (0.5 * start, rail(output_edge == Edge::Fall)),
            ArcKind::Disable if timed => (2.0 * stop, rail(output_edge == Edge::Rise)),
            _ => (0.0, 0.0),
        };
        let control = match closed_until > 0.0 {
            true => pulse(1.0, 0.0, closed_until, 1e-12, 4.0 * stop, 8.0 * stop),
            false => pulse(0.0, 0.0, 0.0, 1e-12, 1.0, 2.0),
        };
        alters.push(format!("alter @{}[pulse] = {}", hold_source(output), pulse(level, level, 0.0, 1e-12, 1.0, 2.0)));
        alters.push(format!("alter @{}[pulse] = {control}", hold_control(output)));
    }

    let edges = vec![InputEdge { edge: point.edge, start, end: start + ramp }];
    let measurement = match plan.kind {
        ArcKind::Disable => Measurement::Release {
            input_node: plan.related_pin.to_ascii_lowercase(),
            source: hold_source(&plan.output),
            edges,
            vdd: bench.vdd,
            thresholds: header.thresholds.clone(),
            fraction: RELEASE_FRACTION,
        },
        _ => Measurement::Arc {
            input_node: plan.related_pin.to_ascii_lowercase(),
            output_node: plan.output.to_ascii_lowercase(),
            edges,
            vdd: bench.vdd,
            thresholds: header.thresholds.clone(),
        },
    };
    Point { alters, step: max_step, stop, max_step, measurement }
}

/// The step rule of the three-state testbench: one eighth of the faster edge, finer by the
/// same factor as the rule it is given.
fn three_state_rule(rule: StepRule) -> StepRule {
    StepRule { edge: StepEdge::Faster, divisor: 8.0 * rule.divisor / STEP_RULE.divisor }
}
/// Pin capacitance by charge over one full swing, with the output loaded by the smallest
/// kit load and the other inputs in the pin's first side state.
pub(super) fn capacitance_point(bench: &Bench, plan: &ArcPlan, edge: Edge, slew: f64, scale: f64) -> Point {
    let setup = PointPlan { edge, slew, load: plan.kit_loads[0], scale, rule: STEP_RULE };
    let point = arc_point(bench, plan, &plan.states[0], &setup);
    let Measurement::Arc { input_node, edges, vdd, .. } = point.measurement.clone() else {
        unreachable!("arc_point gives an arc measurement")
    };
    let measurement = Measurement::Charge { input_node, source: source_name(&plan.related_pin), edges, vdd };
    Point { measurement, ..point }
}

/// Charge into a three-state output over one full swing of its own hold source, with the
/// driver off in `state` and no load beside the pin.
pub(super) fn output_charge_point(
    bench: &Bench,
    output: &str,
    state: &SideState,
    edge: Edge,
    slew: f64,
    scale: f64,
) -> Point {
    let header = &bench.header;
    let ramp = slew * header.time_unit * bench.swing_factor;
    let start = 10e-12;
    let stop = start + ramp + (ramp + 20e-12) * scale;
    let max_step = ramp / 8.0;
    let level = |high: bool| if high { bench.vdd } else { 0.0 };
    let mut alters = Vec::new();
    for pin in &bench.inputs {
        let high = state
            .levels
            .iter()
            .find(|(name, _)| name == pin)
            .map(|(_, level)| *level)
            .unwrap_or_else(|| panic!("off state {:?} gives no level to input {pin}", state.levels));
        alters.push(format!(
            "alter @{}[pulse] = {}",
            source_name(pin),
            pulse(level(high), level(high), 0.0, 1e-12, 1.0, 2.0)
        ));
    }
    for (other, idle) in &bench.idle_loads {
        let farads = if other == output { 1e-18 } else { load_farads(*idle, header) };
        alters.push(format!("alter {} = {farads:e}", load_name(other)));
    }
    for held in &bench.holds {
        let (from, to) = match (held == output, edge) {
            (false, _) => (0.0, 0.0),
            (true, Edge::Rise) => (0.0, bench.vdd),
            (true, Edge::Fall) => (bench.vdd, 0.0),
        };
        let closed = if held == output { 1.0 } else { 0.0 };
        alters.push(format!(
            "alter @{}[pulse] = {}",
            hold_source(held),
            pulse(from, to, start, ramp, 2.0 * stop, 4.0 * stop)
        ));
        alters.push(format!("alter @{}[pulse] = {}", hold_control(held), pulse(closed, closed, 0.0, 1e-12, 1.0, 2.0)));
    }
    Point {
        alters,
        step: max_step,
        stop,
        max_step,
        measurement: Measurement::Charge {
            input_node: output.to_ascii_lowercase(),
            source: hold_source(output),
            edges: vec![InputEdge { edge, start, end: start + ramp }],
            vdd: bench.vdd,
        },
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::cell::cell_info;
    use crate::liberty::header::read_header;
    use crate::liberty::parse::parse_file;

    fn table(value: f64) -> Table2 {
        Table2 { index_1: vec![0.1, 1.0], index_2: vec![0.01, 0.1], values: vec![vec![value; 2]; 2] }
    }

    #[test]
    fn expected_times_take_the_larger_of_each_pair_in_either_order() {
        let unit = 1e-9;
        for (rise, fall) in [(0.3, 0.2), (0.2, 0.3)] {
            for (rise_transition, fall_transition) in [(0.5, 0.4), (0.4, 0.5)] {
                let estimate = [table(rise), table(fall), table(rise_transition), table(fall_transition)];
                let (delay, transition) = expected_times(&estimate, 0.5, 0.05, unit);
                assert!((delay - 0.3e-9).abs() < 1e-18, "delay {delay}");
                assert!((transition - 0.5e-9).abs() < 1e-18, "transition {transition}");
            }
        }
        // a negative delay counts by its magnitude
        let estimate = [table(-0.4), table(0.1), table(0.2), table(0.2)];
        assert!((expected_times(&estimate, 0.5, 0.05, unit).0 - 0.4e-9).abs() < 1e-18);
    }

    // fa_1 has two outputs, so a point that times COUT must also state SUM's load.
    #[test]
    fn every_output_is_loaded_in_every_point() {
        let corner = crate::corner::corner("tt").unwrap();
        let kit = parse_file(&corner.liberty).unwrap();
        let header = read_header(&kit).unwrap();
        let info = cell_info(&kit, "sky130_fd_sc_hd__fa_1").unwrap();
        let idle = idle_loads(&info).unwrap();
        let names: Vec<&str> = idle.iter().map(|(output, _)| output.as_str()).collect();
        assert_eq!(names, ["COUT", "SUM"]);
        for (output, load) in &idle {
            let pin = info.pin(output).unwrap();
            let smallest =
                pin.timings.iter().flat_map(|timing| timing.tables.iter()).map(|(_, table)| table.index_2[0]);
            assert_eq!(*load, smallest.fold(f64::INFINITY, f64::min), "{output}");
        }

        let plan = crate::characterize::plan::plan_arcs_of(&info, 2, "A-COUT").unwrap().remove(0);
        let bench = Bench {
            circuit: Arc::new(Circuit { name: info.name.clone(), text: String::new() }),
            inputs: input_pins(&info),
            idle_loads: idle.clone(),
            vdd: header.voltage,
            header: header.clone(),
            swing_factor: ramp_full_swing_factor(&header),
            holds: Vec::new(),
            own_capacitance: Vec::new(),
        };
        for edge in [Edge::Rise, Edge::Fall] {
            let point = arc_point(
                &bench,
                &plan,
                &plan.states[0],
                &PointPlan { edge, slew: 0.01, load: 0.15565, scale: 1.0, rule: STEP_RULE },
            );
            let sum = format!("alter cload_sum = {:e}", load_farads(idle[1].1, &header));
            let cout = format!("alter cload_cout = {:e}", load_farads(0.15565, &header));
            assert!(point.alters.contains(&sum) && point.alters.contains(&cout), "{:?}", point.alters);
            let Measurement::Arc { edges, .. } = &point.measurement else { panic!("not an arc measurement") };
            assert_eq!(edges.len(), 1, "one input edge a transient");
            assert_eq!(edges[0].edge, edge);
            let related = point.alters.iter().find(|alter| alter.starts_with("alter @vin_a[")).unwrap();
            let first_level: f64 = related.split_whitespace().nth(4).unwrap().parse().unwrap();
            let expected = if edge == Edge::Rise { 0.0 } else { header.voltage };
            assert_eq!(first_level, expected, "the operating point of a {edge:?} edge: {related}");
        }
    }

    #[test]
    fn three_state_points_hold_place_and_release_z() {
        let corner = crate::corner::corner("tt").unwrap();
        let kit = parse_file(&corner.liberty).unwrap();
        let header = read_header(&kit).unwrap();
        let info = cell_info(&kit, "sky130_fd_sc_hd__ebufn_2").unwrap();
        let plans = crate::characterize::plan::plan_arcs(&info, 2).unwrap();
        let (rise_own, fall_own) = (0.0032, 0.0041);
        let bench = Bench {
            circuit: Arc::new(Circuit { name: info.name.clone(), text: String::new() }),
            inputs: input_pins(&info),
            idle_loads: idle_loads(&info).unwrap(),
            vdd: header.voltage,
            header: header.clone(),
            swing_factor: ramp_full_swing_factor(&header),
            holds: vec!["Z".to_string()],
            own_capacitance: vec![("Z".to_string(), [rise_own, fall_own])],
        };
        let load = 0.0106732;
        let at = |plan: &ArcPlan, state: usize, edge: Edge| {
            let point = PointPlan { edge, slew: 0.1224745, load, scale: 1.0, rule: STEP_RULE };
            arc_point(&bench, plan, &plan.states[state], &point)
        };
        let has = |point: &Point, line: &str| point.alters.iter().any(|alter| alter == line);
        let held_at = |point: &Point| -> f64 {
            let alter = point.alters.iter().find(|alter| alter.starts_with("alter @vhold_z[pulse]")).unwrap();
            alter.split_whitespace().nth(4).unwrap().parse().unwrap()
        };
        let control = |point: &Point| -> Vec<f64> {
            let alter = point.alters.iter().find(|alter| alter.starts_with("alter @vctl_z[pulse]")).unwrap();
            alter.split_whitespace().skip(4).take(3).map(|word| word.parse().unwrap()).collect()
        };

        // data arc: driver on, hold open, the external load is the index less the edge's own figure
        let rising = at(&plans[0], 0, Edge::Rise);
        assert!(
            has(&rising, &format!("alter cload_z = {:e}", load_farads(load - rise_own, &header))),
            "{:?}",
            rising.alters
        );
        let falling = at(&plans[0], 0, Edge::Fall);
        assert!(has(&falling, &format!("alter cload_z = {:e}", load_farads(load - fall_own, &header))));
        assert_eq!(control(&rising), [0.0, 0.0, 0.0]);

        // enable: Z starts at the rail opposite to its driven one, held until before the ramp
        for (state, level, own) in [(1, 0.0, rise_own), (0, header.voltage, fall_own)] {
            let point = at(&plans[1], state, Edge::Fall);
            assert_eq!(held_at(&point), level, "A={state}");
            let [closed, open, release] = control(&point)[..] else { panic!() };
            assert_eq!((closed, open), (1.0, 0.0));
            let Measurement::Arc { edges, .. } = &point.measurement else { panic!("an enable is timed on Z") };
            assert!(release > 0.0 && release < edges[0].start, "released at {release} s, ramp at {} s", edges[0].start);
            assert!(has(&point, &format!("alter cload_z = {:e}", load_farads(load - own, &header))));
        }

        // disable: held through the edge at the opposite rail, the idle load, timed on the source's current
        for (state, level) in [(0, header.voltage), (1, 0.0)] {
            let point = at(&plans[2], state, Edge::Rise);
            assert_eq!(held_at(&point), level, "A={state}");
            assert!(control(&point)[2] > point.stop, "the hold stays closed");
            let Measurement::Release { source, fraction, .. } = &point.measurement else { panic!("not a release") };
            assert_eq!((source.as_str(), *fraction), ("vhold_z", RELEASE_FRACTION));
            let idle = bench.idle_loads[0].1;
            assert!(has(&point, &format!("alter cload_z = {:e}", load_farads(idle, &header))));
        }

        // a load index at or below the own figure is refused before any point is made
        assert!(bench.check_loads(&plans[0], &[0.0041]).is_err());
        assert!(bench.check_loads(&plans[0], &[0.00411]).is_ok());
        let unmeasured = Bench { own_capacitance: Vec::new(), ..bench };
        assert!(unmeasured.check_loads(&plans[0], &[load]).is_err());
    }
}
