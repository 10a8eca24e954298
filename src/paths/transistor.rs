use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;
use std::sync::Arc;

use super::verilog::{Instance, Module};
use crate::characterize::settle;
use crate::corner::Corner;
use crate::deck;
use crate::liberty::header::{ramp_full_swing_factor_for, Header};
use crate::measure::{Edge, Figures, InputEdge, Measurement};
use crate::spice::cache::{Cache, KeyContext};
use crate::spice::session::point_commands;
use crate::spice::{Circuit, Point, PointResult, Pool, Task};

/// Largest move of a path delay, in percent, when the maximum step is halved.
pub const STEP_MOVE_PCT: f64 = 0.5;

const SUPPLIES: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];
pub const START: f64 = 10e-12; // input ramp start, seconds
const STEP_DIVISOR: f64 = 4.0; // steps over the fastest edge of the path

// DECK

/// One path and input edge as a circuit: its side levels, input ramp and final load are part
/// of the text, so a transient needs no `alter`.
pub struct PathDeck {
    pub circuit: Arc<Circuit>,
    pub input_node: String,
    pub output_node: String,
    pub edge: Edge,
    pub ramp: f64, // full swing, seconds
}

/// What STA expects of the path, in seconds, to size the window and the step.
#[derive(Clone, Copy, Debug)]
pub struct Expected {
    pub arrival: f64,
    pub fastest_slew: f64,
    pub slowest_slew: f64,
}

pub struct DeckInput<'a> {
    pub name: &'a str,
    pub module: &'a Module,
    pub input: &'a str,
    pub output: &'a str,
    pub edge: Edge,
    pub transition_ns: f64,
    pub load_pf: f64,
    pub levels: &'a [(String, bool)], // every port but the path input
}

fn node(net: &str) -> String {
    net.to_ascii_lowercase()
}

fn edge_word(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

/// Kit subcircuits by cell and the instance lines of a module, every open output on a node
/// of its own.
struct Netlist {
    subckts: BTreeMap<String, String>,
    instances: Vec<String>,
}

fn netlist(module: &Module, kit_spice: &str, context: &dyn Fn(String) -> String) -> Result<Netlist, String> {
    // NODE NAMES
    // ngspice folds case, so two nets or instances that differ only in case are refused.
    let mut nodes = BTreeSet::from(["0".to_string()]);
    nodes.extend(SUPPLIES.iter().map(|supply| node(supply)));
    for net in module.inputs.iter().chain(&module.outputs).chain(&module.wires) {
        if !nodes.insert(node(net)) {
            return Err(context(format!("net {net} clashes with another node once case is folded")));
        }
    }
    let mut instance_names = BTreeSet::new();
    for instance in &module.instances {
        if !instance_names.insert(instance.name.to_ascii_lowercase()) {
            return Err(context(format!("instance {} clashes with another once case is folded", instance.name)));
        }
    }

    // CELLS AND INSTANCES
    let mut subckts = BTreeMap::new();
    let mut instances = Vec::new();
    for instance in &module.instances {
        if !subckts.contains_key(&instance.cell) {
            let text = deck::extract_subckt(kit_spice, &instance.cell).map_err(context)?;
            let ports = deck::subckt_ports(&text, &instance.cell)?;
            subckts.insert(instance.cell.clone(), (text, ports));
        }
        let ports = &subckts[&instance.cell].1;
        for (pin, _) in &instance.pins {
            if !ports.contains(pin) {
                return Err(context(format!(
                    "{}: the kit subcircuit {} has no port {pin}",
                    instance.name, instance.cell
                )));
            }
        }
        let mut words = vec![format!("x{}", instance.name.to_ascii_lowercase())];
        for port in ports {
            let connected = instance.pins.iter().find(|(pin, _)| pin == port).and_then(|(_, net)| net.as_deref());
            let word = match connected {
                Some(net) => node(net),
                None if SUPPLIES.contains(&port.as_str()) => node(port),
                None => {
                    let open = format!("nc_{}_{}", instance.name, port).to_ascii_lowercase();
                    if !nodes.insert(open.clone()) {
                        return Err(context(format!("open pin node {open} clashes with a net")));
                    }
                    open
                }
            };
            words.push(word);
        }
        words.push(instance.cell.clone());
        instances.push(words.join(" "));
    }
    let subckts = subckts.into_iter().map(|(cell, (text, _))| (cell, text.trim_end().to_string())).collect();
    Ok(Netlist { subckts, instances })
}

/// Fields that every deck of a path and edge shares.
fn common_fields(corner: &Corner, header: &Header, path: &str, edge: Edge) -> BTreeMap<&'static str, String> {
    let mut fields = BTreeMap::new();
    fields.insert("path", path.to_string());
    fields.insert("edge", edge_word(edge).to_string());
    fields.insert("corner", corner.name.clone());
    fields.insert("models", corner.models.display().to_string());
    fields.insert("section", corner.section.clone());
    fields.insert("temp", format!("{}", header.temperature));
    fields.insert("vdd", format!("{}", header.voltage));
    fields
}

fn rails(edge: Edge, vdd: f64) -> (f64, f64) {
    match edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    }
}

pub fn build_deck(
    template: &Path,
    corner: &Corner,
    kit_spice: &str,
    header: &Header,
    input: &DeckInput,
) -> Result<PathDeck, String> {
    let vdd = header.voltage;
    let context = |text: String| format!("path {}: {text}", input.name);
    let built = netlist(input.module, kit_spice, &context)?;

    // SOURCES
    let mut sides = Vec::new();
    for (port, high) in input.levels {
        let level = if *high { vdd } else { 0.0 };
        sides.push(format!("vport_{} {} 0 {level}", node(port), node(port)));
    }
    let ramp = input.transition_ns * 1e-9 * ramp_full_swing_factor_for(header, input.edge);
    let (from, to) = rails(input.edge, vdd);
    let source = format!("vin {} 0 pwl(0 {from} {START:e} {from} {:e} {to})", node(input.input), START + ramp);

    let mut fields = common_fields(corner, header, input.name, input.edge);
    fields.insert("subckts", built.subckts.into_values().collect::<Vec<_>>().join("\n\n"));
    fields.insert("sides", sides.join("\n"));
    fields.insert("input", source);
    fields.insert("output", node(input.output));
    fields.insert("load", format!("{:e}", input.load_pf * 1e-12));
    fields.insert("instances", built.instances.join("\n"));
    let text = deck::fill_file(template, &fields)?;
    Ok(PathDeck {
        circuit: Arc::new(Circuit { name: format!("{}_{}", input.name, edge_word(input.edge)), text }),
        input_node: node(input.input),
        output_node: node(input.output),
        edge: input.edge,
        ramp,
    })
}

// STAGE DECK

/// The stage testbenches of one path and edge. Every stage has a subcircuit of its own with
/// three testbenches that share its side inputs. A copy of the path waveform at the stage
/// input drives the stage as placed in the path, with everything after it, and a second
/// instance into a capacitor. A straight ramp drives a third instance into the same capacitor.
pub struct StageDeck {
    pub circuit: Arc<Circuit>,
    pub benches: Vec<StageBench>,
}

/// One stage's testbenches, with node names as ngspice gives them from the top level.
pub struct StageBench {
    pub instance: String,
    pub edge: Edge, // of the stage input
    pub copy_input: String,
    pub copy_output: String,
    pub capacitor_output: String,
    pub ramp_input: String,
    pub ramp_output: String,
    pub copy_end: f64, // last corner of the copy, seconds
    pub ramp: f64,     // full swing, seconds
}

pub struct StageInput<'a> {
    pub kept: &'a [String], // the stage instance first, then every instance after it
    pub instance: &'a str,
    pub input_pin: &'a str,
    pub output_pin: &'a str,
    pub edge: Edge,             // of the stage input
    pub copy: &'a [(f64, f64)], // corners of the copied waveform, seconds and volts
    pub ramp: f64,              // full swing of the straight ramp, seconds
    pub capacitance: f64,       // farads, for the capacitor and ramp testbenches
}

/// What every stage testbench of a path and edge shares.
pub struct StagePath<'a> {
    pub name: &'a str,
    pub module: &'a Module,
    pub output: &'a str,
    pub edge: Edge,
    pub load_pf: f64,
    pub levels: &'a [(String, bool)], // every port but the path input
}

/// Ties a pin list to new nets: the input pin to `input`, the output pin to `output`.
fn rewired(
    pins: &[(String, Option<String>)],
    input: (&str, &str),
    output: (&str, &str),
) -> Vec<(String, Option<String>)> {
    pins.iter()
        .map(|(pin, net)| {
            let net = if pin == input.0 {
                Some(input.1.to_string())
            } else if pin == output.0 {
                Some(output.1.to_string())
            } else {
                net.clone()
            };
            (pin.clone(), net)
        })
        .collect()
}

/// PWL corners on continuation lines, four to a line.
fn pwl_source(name: &str, node: &str, corners: &[(f64, f64)]) -> String {
    let mut lines = vec![format!("{name} {node} 0 pwl(")];
    for chunk in corners.chunks(4) {
        let pairs: Vec<String> = chunk.iter().map(|(time, value)| format!("{time:e} {value:e}")).collect();
        lines.push(format!("+ {}", pairs.join("  ")));
    }
    lines.push("+ )".to_string());
    lines.join("\n")
}

/// The subcircuit of one stage's testbenches and the kit cells it uses.
fn stage_bench(
    path: &StagePath,
    input: &StageInput,
    kit_spice: &str,
    vdd: f64,
) -> Result<(String, StageBench, BTreeMap<String, String>), String> {
    let context = |text: String| format!("path {} stage {}: {text}", path.name, input.instance);
    let stage = path
        .module
        .instances
        .iter()
        .find(|instance| instance.name == input.instance)
        .ok_or_else(|| context("no such instance".to_string()))?;
    let net_of = |pin: &str| stage.pins.iter().find(|(name, _)| name == pin).and_then(|(_, net)| net.clone());
    let input_net = net_of(input.input_pin).ok_or_else(|| context(format!("{} is open", input.input_pin)))?;
    let output_net = net_of(input.output_pin).ok_or_else(|| context(format!("{} is open", input.output_pin)))?;
    if input.copy.len() < 2 || input.copy.windows(2).any(|pair| pair[1].0 <= pair[0].0) {
        return Err(context("the copied waveform needs two or more corners in time order".to_string()));
    }

    // INSTANCES
    let mut instances = Vec::new();
    for name in input.kept {
        let instance = path.module.instances.iter().find(|instance| instance.name == *name);
        instances.push(instance.ok_or_else(|| context(format!("no instance {name}")))?.clone());
    }
    let nets: BTreeSet<String> =
        instances.iter().flat_map(|instance| instance.pins.iter().filter_map(|(_, net)| net.clone())).collect();
    if !nets.contains(path.output) {
        return Err(context(format!("the path output {} does not follow the stage", path.output)));
    }
    let capacitor_output = format!("cap_{output_net}");
    let ramp_input = format!("ramp_{input_net}");
    let ramp_output = format!("ramp_{output_net}");
    let pins = (input.input_pin, input.output_pin);
    instances.push(Instance {
        cell: stage.cell.clone(),
        name: format!("cap_{}", stage.name),
        pins: rewired(&stage.pins, (pins.0, &input_net), (pins.1, &capacitor_output)),
    });
    instances.push(Instance {
        cell: stage.cell.clone(),
        name: format!("ramp_{}", stage.name),
        pins: rewired(&stage.pins, (pins.0, &ramp_input), (pins.1, &ramp_output)),
    });
    let module = Module {
        name: format!("stage_{}", stage.name),
        inputs: nets.iter().cloned().collect(),
        outputs: Vec::new(),
        wires: vec![capacitor_output.clone(), ramp_input.clone(), ramp_output.clone()],
        instances,
    };
    let built = netlist(&module, kit_spice, &context)?;

    // SUBCIRCUIT
    let name = format!("stage_{}", stage.name.to_ascii_lowercase());
    let mut lines = vec![format!(".subckt {name} {}", SUPPLIES.map(node).join(" "))];
    lines.push("* side inputs".to_string());
    for (port, high) in path.levels.iter().filter(|(port, _)| nets.contains(port)) {
        let level = if *high { vdd } else { 0.0 };
        lines.push(format!("vport_{} {} 0 {level}", node(port), node(port)));
    }
    lines.push("* copy of the path waveform and the straight ramp".to_string());
    let (from, to) = rails(input.edge, vdd);
    lines.push(pwl_source("vcopy", &node(&input_net), input.copy));
    lines.push(format!("vramp {} 0 pwl(0 {from} {START:e} {from} {:e} {to})", node(&ramp_input), START + input.ramp));
    lines.push("* final load, and the written pin capacitance for the copies".to_string());
    lines.push(format!("cload {} 0 {:e}", node(path.output), path.load_pf * 1e-12));
    lines.push(format!("ccap {} 0 {:e}", node(&capacitor_output), input.capacitance));
    lines.push(format!("cramp {} 0 {:e}", node(&ramp_output), input.capacitance));
    lines.push("* the stage, everything after it, and the two copies".to_string());
    lines.extend(built.instances);
    lines.push(format!(".ends {name}"));

    let top = |net: &str| format!("x{name}.{}", node(net));
    let bench = StageBench {
        instance: stage.name.clone(),
        edge: input.edge,
        copy_input: top(&input_net),
        copy_output: top(&output_net),
        capacitor_output: top(&capacitor_output),
        ramp_input: top(&ramp_input),
        ramp_output: top(&ramp_output),
        copy_end: input.copy[input.copy.len() - 1].0,
        ramp: input.ramp,
    };
    Ok((lines.join("\n"), bench, built.subckts))
}

pub fn build_stage_deck(
    template: &Path,
    corner: &Corner,
    kit_spice: &str,
    header: &Header,
    path: &StagePath,
    stages: &[StageInput],
) -> Result<StageDeck, String> {
    let mut cells = BTreeMap::new();
    let mut texts = Vec::new();
    let mut benches = Vec::new();
    let mut instances = Vec::new();
    for input in stages {
        let (text, bench, used) = stage_bench(path, input, kit_spice, header.voltage)?;
        let name = format!("stage_{}", input.instance.to_ascii_lowercase());
        instances.push(format!("x{name} {} {name}", SUPPLIES.map(node).join(" ")));
        texts.push(text);
        benches.push(bench);
        cells.extend(used);
    }
    let mut fields = common_fields(corner, header, path.name, path.edge);
    fields.insert("subckts", cells.into_values().collect::<Vec<_>>().join("\n\n"));
    fields.insert("benches", texts.join("\n\n"));
    fields.insert("instances", instances.join("\n"));
    let text = deck::fill_file(template, &fields)?;
    let name = format!("{}_{}_stages", path.name, edge_word(path.edge));
    Ok(StageDeck { circuit: Arc::new(Circuit { name, text }), benches })
}

// POINTS

/// A transient of the deck. The window covers one and a half times the STA arrival and four
/// of its slowest slews, and grows by `scale`. The maximum step is a quarter of the fastest of
/// the input ramp and every stage slew, times `step_scale`. Halving it moved no case path by
/// more than 0.02 %, and an eighth took about twice as long.
pub fn path_point(deck: &PathDeck, header: &Header, expected: &Expected, scale: f64, step_scale: f64) -> Point {
    let window = (deck.ramp + 1.5 * expected.arrival + 4.0 * expected.slowest_slew + 20e-12) * scale;
    let stop = START + deck.ramp + window;
    let max_step = deck.ramp.min(expected.fastest_slew.max(1e-12)) / STEP_DIVISOR * step_scale;
    Point {
        alters: Vec::new(),
        step: max_step,
        stop,
        max_step,
        measurement: Measurement::Arc {
            input_node: deck.input_node.clone(),
            output_node: deck.output_node.clone(),
            edges: vec![InputEdge { edge: deck.edge, start: START, end: START + deck.ramp }],
            vdd: header.voltage,
            thresholds: header.thresholds.clone(),
        },
    }
}

/// The testbenches of a stage, in the order of the measurements of a stage point.
pub const BENCHES: [Bench; 3] = [Bench::Copy, Bench::Capacitor, Bench::Ramp];

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bench {
    Copy,
    Capacitor,
    Ramp,
}

/// One transient of a stage deck on the time base of the path transient, with an arc
/// measurement of each testbench of each stage. The copies keep the path's times, so the stop
/// time and the maximum step are the path transient's own.
pub fn stage_point(deck: &StageDeck, header: &Header, stop: f64, max_step: f64) -> Point {
    let mut list = Vec::new();
    for stage in &deck.benches {
        for bench in BENCHES {
            let (input_node, output_node, end) = match bench {
                Bench::Copy => (&stage.copy_input, &stage.copy_output, stage.copy_end),
                Bench::Capacitor => (&stage.copy_input, &stage.capacitor_output, stage.copy_end),
                Bench::Ramp => (&stage.ramp_input, &stage.ramp_output, START + stage.ramp),
            };
            list.push(Measurement::Arc {
                input_node: input_node.clone(),
                output_node: output_node.clone(),
                edges: vec![InputEdge { edge: stage.edge, start: START, end }],
                vdd: header.voltage,
                thresholds: header.thresholds.clone(),
            });
        }
    }
    Point { alters: Vec::new(), step: max_step, stop, max_step, measurement: Measurement::Arcs(list) }
}

/// A `meas` of the delay of an arc measurement at the header's thresholds.
fn meas_line(name: &str, measurement: &Measurement, output_edge: Edge) -> String {
    let Measurement::Arc { input_node, output_node, edges, vdd, thresholds } = measurement else {
        unreachable!("path and stage points give arc measurements")
    };
    let (input_word, input_level) = match edges[0].edge {
        Edge::Rise => ("rise", thresholds.input_rise),
        Edge::Fall => ("fall", thresholds.input_fall),
    };
    let (output_word, output_level) = match output_edge {
        Edge::Rise => ("rise", thresholds.output_rise),
        Edge::Fall => ("fall", thresholds.output_fall),
    };
    format!(
        "meas tran {name} trig v({input_node}) val={:.6} {input_word}=1 targ v({output_node}) val={:.6} {output_word}=1",
        input_level * vdd,
        output_level * vdd
    )
}

/// The circuit with the transient of `point` and a `meas` of each named delay, for `ngspice -b`.
fn batch_deck(circuit: &Circuit, point: &Point, delays: &[(&str, &Measurement, Edge)]) -> String {
    let mut lines: Vec<String> = circuit.text.lines().map(str::to_string).collect();
    while lines.last().is_some_and(|line| line.trim().is_empty() || line.trim().eq_ignore_ascii_case(".end")) {
        lines.pop();
    }
    lines.push(String::new());
    lines.push("* TRANSIENT".to_string());
    lines.push(".control".to_string());
    lines.extend(point_commands(point));
    for (name, measurement, output_edge) in delays {
        lines.push(meas_line(name, measurement, *output_edge));
    }
    let names: Vec<&str> = delays.iter().map(|(name, _, _)| *name).collect();
    lines.push(format!("print {}", names.join(" ")));
    lines.push("quit".to_string());
    lines.push(".endc".to_string());
    lines.push(".end".to_string());
    lines.join("\n") + "\n"
}

/// The deck with the transient and a `meas` of the path delay, for `ngspice -b`.
pub fn hand_deck(deck: &PathDeck, point: &Point, output_edge: Edge) -> String {
    batch_deck(&deck.circuit, point, &[("path_delay", &point.measurement, output_edge)])
}

/// The stage deck with its transient and a `meas` of every testbench delay, for `ngspice -b`.
pub fn stage_hand_deck(deck: &StageDeck, point: &Point, output_edges: &[Edge]) -> String {
    let Measurement::Arcs(list) = &point.measurement else { unreachable!("stage_point gives arcs") };
    let names: Vec<String> = deck
        .benches
        .iter()
        .flat_map(|stage| ["copy", "capacitor", "ramp"].map(|bench| format!("{}_{bench}", stage.instance)))
        .collect();
    let edges = output_edges.iter().flat_map(|edge| [*edge; 3]);
    let delays: Vec<(&str, &Measurement, Edge)> = names
        .iter()
        .zip(list)
        .zip(edges)
        .map(|((name, measurement), edge)| (name.as_str(), measurement, edge))
        .collect();
    batch_deck(&deck.circuit, point, &delays)
}

// RUNS

/// Runs every task, and again with twice the window for each one that has not settled, at
/// most SETTLE_RETRIES times.
pub fn run_settled(
    pool: &mut Pool,
    cache: Option<(&Cache, &KeyContext)>,
    count: usize,
    task: &dyn Fn(usize, f64) -> Task,
) -> Result<Vec<PointResult>, String> {
    settle(count, &mut |indices: &[usize], scale: f64| {
        let tasks: Vec<Task> = indices.iter().map(|&index| task(index, scale)).collect();
        pool.run(&tasks, cache)
    })
}

/// Input to output delay of a one-edge path transient, seconds.
pub fn path_delay(result: &PointResult, edge: Edge, expected_output: Edge) -> Result<f64, String> {
    let figures = match result {
        Ok(Figures::Arc(figures)) => figures,
        Ok(other) => return Err(format!("unexpected figures {other:?}")),
        Err(error) => return Err(format!("ngspice run failed: {error:?}")),
    };
    let [figure] = figures.as_slice() else {
        return Err(format!("{} figures from a one-edge transient", figures.len()));
    };
    if figure.input_edge != edge || figure.output_edge != expected_output {
        return Err(format!(
            "input {:?} gave output {:?}, STA has {edge:?} to {expected_output:?}",
            figure.input_edge, figure.output_edge
        ));
    }
    Ok(figure.delay)
}

/// Percent by which halving the step moved a delay; more than STEP_MOVE_PCT fails.
pub fn step_move(full: f64, half: f64) -> Result<f64, String> {
    let moved = (full - half).abs() / half.abs() * 100.0;
    if !moved.is_finite() || moved > STEP_MOVE_PCT {
        return Err(format!(
            "halving the step moved the delay by {moved:.3} % ({:.3} ps to {:.3} ps), more than {STEP_MOVE_PCT} %",
            full * 1e12,
            half * 1e12
        ));
    }
    Ok(moved)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::EdgeFigures;
    use crate::spice::PointError;

    fn figures(input_edge: Edge, output_edge: Edge) -> PointResult {
        Ok(Figures::Arc(vec![EdgeFigures { input_edge, output_edge, delay: 2e-10, slew: 1e-10 }]))
    }

    #[test]
    fn step_halving_just_past_the_limit_fails() {
        for (full, half) in [(100.51, 100.0), (99.49, 100.0)] {
            let error = step_move(full * 1e-12, half * 1e-12).unwrap_err();
            assert!(error.contains("0.510 %"), "{error}");
        }
        for (full, half) in [(100.49, 100.0), (99.51, 100.0)] {
            let moved = step_move(full * 1e-12, half * 1e-12).unwrap();
            assert!((moved - 0.49).abs() < 1e-9, "{moved}");
        }
        assert!(step_move(1e-10, 0.0).is_err());
    }

    #[test]
    fn a_failed_or_wrong_point_fails() {
        assert_eq!(path_delay(&figures(Edge::Rise, Edge::Fall), Edge::Rise, Edge::Fall).unwrap(), 2e-10);
        let failed: PointResult = Err(PointError::Rejected("timestep too small".to_string()));
        assert!(path_delay(&failed, Edge::Rise, Edge::Fall).unwrap_err().contains("timestep too small"));
        let unsettled: PointResult = Err(PointError::Unsettled("output at 0.9 V".to_string()));
        assert!(path_delay(&unsettled, Edge::Rise, Edge::Fall).is_err());
        assert!(path_delay(&figures(Edge::Rise, Edge::Rise), Edge::Rise, Edge::Fall).is_err());
        assert!(path_delay(&figures(Edge::Fall, Edge::Fall), Edge::Rise, Edge::Fall).is_err());
        assert!(path_delay(&Ok(Figures::Arc(Vec::new())), Edge::Rise, Edge::Fall).is_err());
    }

    const TWO_STAGES: &str = "module two (in, s1, s2, s3, s4, tie, out);
  input in, s1, s2, s3, s4, tie;
  output out;
  wire n1;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__a221oi_1 f1 (.A1(n1), .A2(tie), .B1(tie), .B2(tie), .C1(tie), .Y());
  sky130_fd_sc_hd__a221oi_1 u2 (.C1(s4), .B2(s3), .B1(s2), .A2(s1), .A1(n1), .Y(out));
endmodule
";

    /// Header of the committed library, the tt corner, its kit SPICE and the side levels of TWO_STAGES.
    fn two_stage_setting() -> (Header, Corner, String, Vec<(String, bool)>) {
        let library = crate::liberty::parse::parse_file(Path::new("lib/hulltab_tt.lib")).unwrap();
        let header = crate::liberty::header::read_header(&library).unwrap();
        let corner = crate::corner::corner("tt").unwrap();
        let spice = std::fs::read_to_string(&corner.spice).unwrap();
        let levels = [("tie", false), ("s1", true), ("s2", false), ("s3", false), ("s4", false)]
            .iter()
            .map(|(port, level)| (port.to_string(), *level))
            .collect();
        (header, corner, spice, levels)
    }

    #[test]
    fn the_deck_holds_the_path_in_kit_port_order() {
        let text = TWO_STAGES;
        let (header, corner, spice, levels) = two_stage_setting();
        let module = crate::paths::verilog::read_module(text, "two").unwrap();
        let input = DeckInput {
            name: "two",
            module: &module,
            input: "in",
            output: "out",
            edge: Edge::Fall,
            transition_ns: 0.3,
            load_pf: 0.02,
            levels: &levels,
        };
        let deck = build_deck(Path::new("decks/path.sp"), &corner, &spice, &header, &input).unwrap();
        let lines: Vec<&str> = deck.circuit.text.lines().collect();
        assert!(lines[0].starts_with("* hulltab timed path two, input fall"), "{}", lines[0]);
        for line in [
            "xu2 n1 s1 s2 s3 s4 vgnd vnb vpb vpwr out sky130_fd_sc_hd__a221oi_1",
            "xf1 n1 tie tie tie tie vgnd vnb vpb vpwr nc_f1_y sky130_fd_sc_hd__a221oi_1",
            "vport_s1 s1 0 1.8",
            "vport_tie tie 0 0",
            "cload out 0 2e-14",
        ] {
            assert!(lines.contains(&line), "no line {line} in\n{}", deck.circuit.text);
        }
        let ramp = 0.3e-9 * ramp_full_swing_factor_for(&header, Edge::Fall);
        assert!((deck.ramp - 0.5e-9).abs() < 1e-18, "20 to 80 % slews take slew / 0.6: {}", deck.ramp);
        assert!(lines.contains(&format!("vin in 0 pwl(0 1.8 {START:e} 1.8 {:e} 0)", START + ramp).as_str()));
        assert_eq!(lines.iter().filter(|line| line.starts_with(".subckt")).count(), 2);

        let expected = Expected { arrival: 1e-10, fastest_slew: 2e-11, slowest_slew: 1e-10 };
        let point = path_point(&deck, &header, &expected, 1.0, 1.0);
        assert_eq!(point.max_step, 2e-11 / STEP_DIVISOR);
        let hand = hand_deck(&deck, &point, Edge::Rise);
        assert!(hand.contains("meas tran path_delay trig v(in) val=0.900000 fall=1 targ v(out) val=0.900000 rise=1"));
        assert!(hand.trim_end().ends_with(".endc\n.end"));

        let clash = text.replace("wire n1;", "wire n1, N1;");
        let module = crate::paths::verilog::read_module(&clash, "two").unwrap();
        let error =
            build_deck(Path::new("decks/path.sp"), &corner, &spice, &header, &DeckInput { module: &module, ..input })
                .err()
                .unwrap();
        assert!(error.contains("net N1 clashes"), "{error}");
    }

    #[test]
    fn path_and_stage_decks_keep_the_arc_testbench_options() {
        let options = |path: &str| -> Vec<String> {
            let text = std::fs::read_to_string(path).unwrap();
            text.lines().filter(|line| line.starts_with(".options")).map(str::to_string).collect()
        };
        assert_eq!(options("decks/path.sp"), options("decks/arc.sp"));
        assert_eq!(options("decks/stage.sp"), options("decks/arc.sp"));
        assert_eq!(options("decks/path.sp").len(), 1);
    }

    #[test]
    fn a_stage_bench_drives_the_stage_and_two_copies() {
        let text = TWO_STAGES;
        let (header, corner, spice, levels) = two_stage_setting();
        let module = crate::paths::verilog::read_module(text, "two").unwrap();
        let path =
            StagePath { name: "two", module: &module, output: "out", edge: Edge::Rise, load_pf: 0.02, levels: &levels };
        let copy = [(0.0, 1.8), (1e-11, 1.8), (5e-11, 0.9), (9e-11, 0.0)];
        let kept = ["u2".to_string()];
        let stage = StageInput {
            kept: &kept,
            instance: "u2",
            input_pin: "A1",
            output_pin: "Y",
            edge: Edge::Fall,
            copy: &copy,
            ramp: 1e-10,
            capacitance: 3e-14,
        };
        let template = Path::new("decks/stage.sp");
        let deck = build_stage_deck(template, &corner, &spice, &header, &path, std::slice::from_ref(&stage)).unwrap();
        let lines: Vec<&str> = deck.circuit.text.lines().collect();
        assert!(lines[0].starts_with("* hulltab stage testbenches of timed path two, path input rise"), "{}", lines[0]);
        for line in [
            ".subckt stage_u2 vpwr vgnd vpb vnb",
            "xu2 n1 s1 s2 s3 s4 vgnd vnb vpb vpwr out sky130_fd_sc_hd__a221oi_1",
            "xcap_u2 n1 s1 s2 s3 s4 vgnd vnb vpb vpwr cap_out sky130_fd_sc_hd__a221oi_1",
            "xramp_u2 ramp_n1 s1 s2 s3 s4 vgnd vnb vpb vpwr ramp_out sky130_fd_sc_hd__a221oi_1",
            "vport_s1 s1 0 1.8",
            "vcopy n1 0 pwl(",
            "+ 0e0 1.8e0  1e-11 1.8e0  5e-11 9e-1  9e-11 0e0",
            "cload out 0 2e-14",
            "ccap cap_out 0 3e-14",
            "cramp ramp_out 0 3e-14",
            "xstage_u2 vpwr vgnd vpb vnb stage_u2",
        ] {
            assert!(lines.contains(&line), "no line {line} in\n{}", deck.circuit.text);
        }
        let ramp = format!("vramp ramp_n1 0 pwl(0 1.8 {START:e} 1.8 {:e} 0)", START + 1e-10);
        assert!(lines.contains(&ramp.as_str()), "no line {ramp}");
        assert!(!lines.iter().any(|line| line.starts_with("vport_tie")), "f1 is not after u2");
        let bench = &deck.benches[0];
        assert_eq!((bench.copy_input.as_str(), bench.capacitor_output.as_str()), ("xstage_u2.n1", "xstage_u2.cap_out"));
        assert_eq!(bench.copy_end, 9e-11);

        let point = stage_point(&deck, &header, 1e-9, 1e-12);
        let Measurement::Arcs(list) = &point.measurement else { panic!("not arcs") };
        assert_eq!(list.len(), 3);
        let hand = stage_hand_deck(&deck, &point, &[Edge::Rise]);
        assert!(
            hand.contains("meas tran u2_ramp trig v(xstage_u2.ramp_n1) val=0.900000 fall=1 targ v(xstage_u2.ramp_out)")
        );

        for bad in [&copy[..1], &[(0.0, 1.8), (0.0, 0.0)][..]] {
            let stage = StageInput { copy: bad, ..stage };
            assert!(build_stage_deck(template, &corner, &spice, &header, &path, &[stage]).is_err());
        }
        let first = StageInput { kept: &["f1".to_string()], ..stage };
        let error = build_stage_deck(template, &corner, &spice, &header, &path, &[first]).err().unwrap();
        assert!(error.contains("does not follow the stage"), "{error}");
    }
}
