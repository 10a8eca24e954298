use std::collections::{BTreeMap, BTreeSet};

use super::description::{PathSpec, SENSES};
use super::verilog::Module;
use crate::liberty::cell::{CellInfo, PinInfo, TimingInfo};
use crate::logic::function::parse;
use crate::logic::states::{side_states, SideState};
use crate::measure::Edge;

// TRACED PATH

#[derive(Clone, Debug)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub input_pin: String,
    pub output_pin: String,
    pub output_net: String,
    pub sides: Vec<(String, String)>, // side pin and the top-level port that drives it
    pub sense: String,                // timing_sense of the stage's timing group
    pub split: bool,                  // the arc is written as two groups split by sense
    pub states: Vec<SideState>,       // of the stage's group, from the library function
}

impl Stage {
    pub fn arc(&self) -> String {
        format!("{}-{}", self.input_pin, self.output_pin)
    }

    /// The arc as probes and the arc testbench name it, with the sense where it is split.
    pub fn group(&self) -> String {
        match self.split {
            true => format!("{}:{}", self.arc(), self.sense),
            false => self.arc(),
        }
    }

    pub fn positive(&self) -> bool {
        self.sense == "positive_unate"
    }

    /// The stage's timing group in the library.
    pub fn timing<'a>(&self, cell: &'a CellInfo) -> Option<&'a TimingInfo> {
        let pin = cell.pins.iter().find(|pin| pin.name == self.output_pin)?;
        let mut groups = data_groups(pin, &self.input_pin).into_iter();
        match self.split {
            true => groups.find(|timing| timing.timing_sense.as_deref() == Some(self.sense.as_str())),
            false => groups.next(),
        }
    }
}

#[derive(Clone, Debug)]
pub struct Route {
    pub stages: Vec<Stage>,
    pub fixed: Vec<(String, bool)>,              // fanout side ports and their levels
    pub disabled: Vec<(String, String, String)>, // instance, constant input pin, output pin
    pub other_senses: Vec<(String, String, String, String)>, // instance, pins and sense of a group to cut
}

/// The output edge that an input edge gives in a side state.
pub fn output_edge(input: Edge, state: &SideState) -> Edge {
    match (input, state.positive) {
        (edge, true) => edge,
        (Edge::Rise, false) => Edge::Fall,
        (Edge::Fall, false) => Edge::Rise,
    }
}

/// Levels of a side state in the form that probes print, such as `A2=1 B1=0`.
pub fn state_name(state: &SideState) -> String {
    state.levels.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

fn input_pins(cell: &CellInfo) -> Vec<&str> {
    cell.pins.iter().filter(|pin| pin.direction == "input").map(|pin| pin.name.as_str()).collect()
}

fn output_pins(cell: &CellInfo) -> Vec<&str> {
    cell.pins.iter().filter(|pin| pin.direction == "output").map(|pin| pin.name.as_str()).collect()
}

const THREE_STATE_TYPES: [&str; 2] = ["three_state_enable", "three_state_disable"];

fn is_three_state(timing: &TimingInfo) -> bool {
    timing.timing_type.as_deref().is_some_and(|kind| THREE_STATE_TYPES.contains(&kind))
}

/// Timing groups of an output pin from one input, less the groups that switch a three-state
/// output on or off, which a path with constant side inputs never takes.
fn data_groups<'a>(pin: &'a PinInfo, input_pin: &str) -> Vec<&'a TimingInfo> {
    pin.timings.iter().filter(|timing| timing.related_pin == input_pin && !is_three_state(timing)).collect()
}

/// The side states in which a three-state output is driven, where its `three_state`
/// expression is false.
fn enabled_states(
    states: Vec<SideState>,
    three_state: &str,
    input_pin: &str,
    inputs: &[String],
) -> Result<Vec<SideState>, String> {
    let expression = parse(three_state).map_err(|error| format!("three_state: {error}"))?;
    let names = expression.variables();
    if names.iter().any(|name| name == input_pin) {
        return Err(format!("three_state `{three_state}` names the path pin {input_pin}"));
    }
    if let Some(name) = names.iter().find(|name| !inputs.contains(name)) {
        return Err(format!("three_state `{three_state}` names {name}, which is not an input"));
    }
    let mut kept = Vec::new();
    for state in states {
        let level = |name: &str| state.levels.iter().find(|(pin, _)| pin == name).map(|(_, level)| *level);
        if !expression.eval(&level).map_err(|error| format!("three_state `{three_state}`: {error}"))? {
            kept.push(state);
        }
    }
    if kept.is_empty() {
        return Err(format!(
            "three_state `{three_state}` turns the output off in every side state that lets {input_pin} switch it"
        ));
    }
    Ok(kept)
}

/// Follows the single route of cells from the path input to the path output and sorts every
/// other input port into a stage side input or a fixed fanout input.
pub fn trace(spec: &PathSpec, module: &Module, cells: &BTreeMap<String, CellInfo>) -> Result<Route, String> {
    let context = |text: String| format!("path {}: {text}", spec.name);

    // CONNECTIVITY
    let mut loads: BTreeMap<&str, Vec<(usize, &str)>> = BTreeMap::new();
    let mut drivers: BTreeMap<&str, String> = BTreeMap::new();
    // nets whose every driver so far is a three-state output: the driving instances
    let mut buses: BTreeMap<&str, Vec<usize>> = BTreeMap::new();
    for port in &module.inputs {
        drivers.insert(port, format!("input port {port}"));
    }
    for (index, instance) in module.instances.iter().enumerate() {
        let cell = cells
            .get(&instance.cell)
            .ok_or_else(|| context(format!("{}: cell {} is not in the library", instance.name, instance.cell)))?;
        let inputs = input_pins(cell);
        let outputs = output_pins(cell);
        for (pin, net) in &instance.pins {
            if !inputs.contains(&pin.as_str()) && !outputs.contains(&pin.as_str()) {
                return Err(context(format!("{}: {} has no signal pin {pin}", instance.name, instance.cell)));
            }
            let Some(net) = net else {
                if inputs.contains(&pin.as_str()) {
                    return Err(context(format!("{}/{pin}: an input may not be left open", instance.name)));
                }
                continue;
            };
            if inputs.contains(&pin.as_str()) {
                loads.entry(net).or_default().push((index, pin));
                continue;
            }
            let three_state = cell.pins.iter().any(|found| found.name == *pin && found.three_state.is_some());
            match (drivers.get(net.as_str()), buses.get_mut(net.as_str())) {
                (None, _) => {
                    drivers.insert(net, format!("{}/{pin}", instance.name));
                    if three_state {
                        buses.insert(net, vec![index]);
                    }
                }
                (Some(_), Some(bus)) if three_state => bus.push(index),
                (Some(other), _) => {
                    return Err(context(format!("net {net} is driven by {other} and by {}/{pin}", instance.name)));
                }
            }
        }
        for pin in inputs {
            if !instance.pins.iter().any(|(name, _)| name == pin) {
                return Err(context(format!("{}/{pin}: an input may not be left open", instance.name)));
            }
        }
    }
    if !module.inputs.contains(&spec.input) {
        return Err(context(format!("{} is not an input port of {}", spec.input, module.name)));
    }
    if !module.outputs.contains(&spec.output) {
        return Err(context(format!("{} is not an output port of {}", spec.output, module.name)));
    }
    for output in &module.outputs {
        if !drivers.contains_key(output.as_str()) {
            return Err(context(format!("output port {output} has no driver")));
        }
    }

    // ROUTES
    let mut routes = Vec::new();
    let mut visited = vec![spec.input.as_str()];
    walk(module, cells, &loads, &spec.output, &mut visited, &mut Vec::new(), &mut routes);
    let hops = match routes.len() {
        1 => routes.remove(0),
        0 => return Err(context(format!("no route of cells from {} to {}", spec.input, spec.output))),
        count => return Err(context(format!("{count} routes from {} to {}, one is needed", spec.input, spec.output))),
    };

    // STAGES AND SIDE INPUTS
    let mut side_ports = BTreeSet::new();
    let mut stages = Vec::new();
    let mut other_senses = Vec::new();
    for (index, input_pin, output_pin) in hops {
        let instance = &module.instances[index];
        let cell = &cells[&instance.cell];
        let net_of = |pin: &str| instance.pins.iter().find(|(name, _)| name == pin).and_then(|(_, net)| net.clone());
        let mut sides = Vec::new();
        for pin in input_pins(cell).into_iter().filter(|pin| *pin != input_pin) {
            let net = net_of(pin).expect("every input was checked to be connected");
            let dedicated = module.inputs.contains(&net)
                && net != spec.input
                && loads.get(net.as_str()).is_some_and(|pins| pins.len() == 1);
            if !dedicated || spec.levels.contains_key(&net) {
                return Err(context(format!(
                    "side input {}/{pin} must be driven by an input port of its own, not listed in levels",
                    instance.name
                )));
            }
            side_ports.insert(net.clone());
            sides.push((pin.to_string(), net));
        }
        sides.sort();
        let arc = format!("{}/{input_pin}-{output_pin}", instance.cell);
        let pin = cell.pins.iter().find(|pin| pin.name == output_pin);
        let groups = pin.map(|pin| data_groups(pin, input_pin)).unwrap_or_default();
        let from_input = pin.is_some_and(|pin| pin.timings.iter().any(|timing| timing.related_pin == input_pin));
        if groups.is_empty() && from_input {
            return Err(context(format!(
                "{arc} of {} has only three_state_enable and three_state_disable groups, which a path does not take",
                instance.name
            )));
        }
        let (Some(pin), Some(first)) = (pin, groups.first()) else {
            return Err(context(format!("{}: the library has no arc {input_pin}-{output_pin}", instance.cell)));
        };
        let sense_of = |timing: &TimingInfo| timing.timing_sense.as_deref().unwrap_or("non_unate").to_string();

        // SENSE OF THE STAGE
        // A binate arc is written as one group of each sense, and the path must name the one it
        // takes, because the side states of the two groups give opposite output edges.
        let senses: BTreeSet<String> = groups.iter().map(|timing| sense_of(timing)).collect();
        let split = SENSES.iter().all(|sense| senses.contains(*sense));
        let stated = spec.senses.get(&instance.name);
        let timing = match (split, stated) {
            (true, Some(sense)) => {
                let chosen: Vec<&&TimingInfo> = groups.iter().filter(|timing| sense_of(timing) == *sense).collect();
                match chosen.as_slice() {
                    [timing] => **timing,
                    found => {
                        return Err(context(format!("{arc}: {} groups of sense {sense}, one is needed", found.len())))
                    }
                }
            }
            (true, None) => {
                return Err(context(format!(
                    "{arc} of {} is written as groups of both senses, so senses must name its sense",
                    instance.name
                )));
            }
            (false, Some(sense)) => {
                return Err(context(format!(
                    "senses gives {} the sense {sense}, but its arc {arc} has one sense",
                    instance.name
                )));
            }
            (false, None) => *first,
        };
        let sense = sense_of(timing);
        if !SENSES.contains(&sense.as_str()) {
            return Err(context(format!("{arc}: a {sense} group gives no single output edge")));
        }
        if split {
            let other = SENSES.iter().find(|other| **other != sense).expect("two senses");
            other_senses.push((
                instance.name.clone(),
                input_pin.to_string(),
                output_pin.to_string(),
                other.to_string(),
            ));
        }

        let function =
            pin.function.as_deref().ok_or_else(|| context(format!("{}/{output_pin}: no function", instance.cell)))?;
        let inputs: Vec<String> = input_pins(cell).into_iter().map(str::to_string).collect();
        let mut states = side_states(function, &inputs, input_pin, &sense, timing.when.as_deref())
            .map_err(|error| context(format!("{arc}: {error}")))?;
        if let Some(three_state) = &pin.three_state {
            states = enabled_states(states, three_state, input_pin, &inputs)
                .map_err(|error| context(format!("{arc} of {}: {error}", instance.name)))?;
        }
        let output_net = net_of(output_pin).expect("a route leaves through a connected output");
        stages.push(Stage {
            instance: instance.name.clone(),
            cell: instance.cell.clone(),
            input_pin: input_pin.to_string(),
            output_pin: output_pin.to_string(),
            output_net,
            sides,
            sense,
            split,
            states,
        });
    }
    if let Some(instance) = spec.senses.keys().find(|name| !stages.iter().any(|stage| stage.instance == **name)) {
        return Err(context(format!("senses names {instance}, which is not a stage of the path")));
    }

    // FIXED INPUTS
    let mut fixed = Vec::new();
    for port in &module.inputs {
        if *port == spec.input || side_ports.contains(port) {
            continue;
        }
        let level = spec.levels.get(port).ok_or_else(|| context(format!("input port {port} has no level")))?;
        fixed.push((port.clone(), *level));
    }
    if let Some(port) = spec.levels.keys().find(|port| !fixed.iter().any(|(name, _)| name == *port)) {
        return Err(context(format!("levels names {port}, which is not a fanout input port")));
    }

    // THREE-STATE BUSES
    // A net of several three-state outputs is driven by the path's stage alone: every other
    // driver has its inputs on fixed ports whose levels turn it off.
    let mut held = BTreeSet::new();
    for (net, bus) in buses.iter().filter(|(_, bus)| bus.len() > 1) {
        let on_path = |index: &usize| {
            stages.iter().any(|stage| stage.instance == module.instances[*index].name && stage.output_net == *net)
        };
        if !bus.iter().any(on_path) {
            return Err(context(format!("net {net} has {} three-state drivers and none is a stage", bus.len())));
        }
        for index in bus.iter().filter(|index| !on_path(index)) {
            let instance = &module.instances[*index];
            let cell = &cells[&instance.cell];
            let off = instance
                .pins
                .iter()
                .filter(|(_, found)| found.as_deref() == Some(*net))
                .filter_map(|(pin, _)| cell.pins.iter().find(|found| found.name == *pin))
                .find_map(|pin| pin.three_state.as_deref())
                .expect("a bus driver is a three-state output");
            let level = |name: &str| {
                let (_, port) = instance.pins.iter().find(|(pin, _)| pin == name)?;
                fixed.iter().find(|(fixed, _)| Some(fixed) == port.as_ref()).map(|(_, level)| *level)
            };
            let turned_off = parse(off).and_then(|expression| expression.eval(&level)).map_err(|error| {
                context(format!(
                    "{} on net {net}: three_state `{off}` is not held by the levels of its inputs: {error}",
                    instance.name
                ))
            })?;
            if !turned_off {
                return Err(context(format!(
                    "{} on net {net}: the levels of its inputs leave it driving against the path",
                    instance.name
                )));
            }
            held.insert(instance.name.as_str());
        }
    }

    // ARCS FROM CONSTANT PINS
    // A driver held off on a bus keeps its data arcs: with every arc of such a driver cut,
    // OpenSTA 3.1.0 gave the bus's load pins a slew of 0, and with the data arcs kept they took
    // the stage's slew (hand runs on a bus of three ebufn_2).
    let constant: BTreeSet<&str> =
        side_ports.iter().map(String::as_str).chain(fixed.iter().map(|(port, _)| port.as_str())).collect();
    let mut disabled = Vec::new();
    for instance in &module.instances {
        let cell = &cells[&instance.cell];
        for (pin, net) in &instance.pins {
            if !net.as_deref().is_some_and(|net| constant.contains(net)) {
                continue;
            }
            for output in
                cell.pins.iter().filter(|output| output.timings.iter().any(|timing| timing.related_pin == *pin))
            {
                if held.contains(instance.name.as_str()) && !data_groups(output, pin).is_empty() {
                    continue;
                }
                disabled.push((instance.name.clone(), pin.clone(), output.name.clone()));
            }
        }
    }
    Ok(Route { stages, fixed, disabled, other_senses })
}

/// The named instance and every instance that its outputs reach, in that order.
pub fn downstream(module: &Module, cells: &BTreeMap<String, CellInfo>, instance: &str) -> Result<Vec<String>, String> {
    let outputs_of = |index: usize| -> Result<Vec<&str>, String> {
        let instance = &module.instances[index];
        let cell = cells.get(&instance.cell).ok_or_else(|| format!("cell {} is not in the library", instance.cell))?;
        let outputs = output_pins(cell);
        Ok(instance
            .pins
            .iter()
            .filter(|(pin, _)| outputs.contains(&pin.as_str()))
            .filter_map(|(_, net)| net.as_deref())
            .collect())
    };
    let start = module
        .instances
        .iter()
        .position(|found| found.name == instance)
        .ok_or_else(|| format!("no instance {instance}"))?;
    let mut kept = vec![start];
    let mut next = 0;
    while next < kept.len() {
        let nets = outputs_of(kept[next])?;
        for (index, other) in module.instances.iter().enumerate() {
            if kept.contains(&index) {
                continue;
            }
            let cell = cells.get(&other.cell).ok_or_else(|| format!("cell {} is not in the library", other.cell))?;
            let inputs = input_pins(cell);
            let fed = other.pins.iter().any(|(pin, net)| {
                inputs.contains(&pin.as_str()) && net.as_deref().is_some_and(|net| nets.contains(&net))
            });
            if fed {
                kept.push(index);
            }
        }
        next += 1;
    }
    Ok(kept.into_iter().map(|index| module.instances[index].name.clone()).collect())
}

type Hop<'a> = (usize, &'a str, &'a str); // instance, input pin, output pin

fn walk<'a>(
    module: &'a Module,
    cells: &'a BTreeMap<String, CellInfo>,
    loads: &BTreeMap<&'a str, Vec<(usize, &'a str)>>,
    output: &str,
    visited: &mut Vec<&'a str>,
    hops: &mut Vec<Hop<'a>>,
    routes: &mut Vec<Vec<Hop<'a>>>,
) {
    let net = *visited.last().expect("a walk starts from a net");
    if net == output {
        routes.push(hops.clone());
        return;
    }
    for &(index, pin) in loads.get(net).map(Vec::as_slice).unwrap_or(&[]) {
        let instance = &module.instances[index];
        let outputs = output_pins(&cells[&instance.cell]);
        for (output_pin, next) in &instance.pins {
            let Some(next) = next else { continue };
            if !outputs.contains(&output_pin.as_str()) || visited.contains(&next.as_str()) {
                continue;
            }
            visited.push(next);
            hops.push((index, pin, output_pin));
            walk(module, cells, loads, output, visited, hops, routes);
            hops.pop();
            visited.pop();
        }
    }
}

#[cfg(test)]
mod tests {
    use super::super::tests::{binate_cells, library_cells, spec, three_state_cells};
    use super::*;
    use crate::paths::verilog::read_module;

    const TWO: &str = "module two (in, s1, s2, s3, s4, tie, out);
  input in, s1, s2, s3, s4, tie;
  output out;
  wire n1;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__a221oi_1 f1 (.A1(n1), .A2(tie), .B1(tie), .B2(tie), .C1(tie), .Y());
  sky130_fd_sc_hd__a221oi_1 u2 (.A1(n1), .A2(s1), .B1(s2), .B2(s3), .C1(s4), .Y(out));
endmodule
";

    const FOLLOWING: &str = "module two (in, s1, s2, s3, s4, tie, out);
  input in, s1, s2, s3, s4, tie;
  output out;
  wire n1, n2;
  sky130_fd_sc_hd__buf_1 u1 (.A(in), .X(n1));
  sky130_fd_sc_hd__nand2_1 f1 (.A(n1), .B(tie), .Y());
  sky130_fd_sc_hd__o2bb2ai_4 u2 (.A1_N(n1), .A2_N(s1), .B1(s2), .B2(s3), .Y(n2));
  sky130_fd_sc_hd__nand2_1 u3 (.A(s4), .B(n2), .Y(out));
endmodule
";

    const BINATE: &str = "module two (in, a0, a1, b, cin, u3_a, u3_b, tie, out);
  input in, a0, a1, b, cin, u3_a, u3_b, tie;
  output out;
  wire n1, n2;
  sky130_fd_sc_hd__mux2i_2 u1 (.A0(a0), .A1(a1), .S(in), .Y(n1));
  sky130_fd_sc_hd__fa_1 f1 (.A(n1), .B(tie), .CIN(tie), .COUT(), .SUM());
  sky130_fd_sc_hd__fa_1 u2 (.A(n1), .B(b), .CIN(cin), .COUT(), .SUM(n2));
  sky130_fd_sc_hd__fa_1 u3 (.A(u3_a), .B(u3_b), .CIN(n2), .COUT(out), .SUM());
endmodule
";

    const THREE_STATE: &str = "module two (in, te_b, s1, tie, out);
  input in, te_b, s1, tie;
  output out;
  wire n1, n2;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__ebufn_2 f1 (.A(n1), .TE_B(tie), .Z());
  sky130_fd_sc_hd__ebufn_2 u2 (.A(n1), .TE_B(te_b), .Z(n2));
  sky130_fd_sc_hd__nand2_1 u3 (.A(s1), .B(n2), .Y(out));
endmodule
";

    const EBUFN: &str = "sky130_fd_sc_hd__ebufn_2";

    /// The kit's ebufn_2 with another `three_state` expression on Z.
    fn with_three_state(expression: &str) -> BTreeMap<String, CellInfo> {
        let mut cells = three_state_cells().clone();
        let cell = cells.get_mut(EBUFN).unwrap();
        let z = cell.pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        z.three_state = Some(expression.to_string());
        cells
    }

    fn traced_three_state(text: &str, cells: &BTreeMap<String, CellInfo>) -> Result<Route, String> {
        let module = read_module(text, "two").unwrap();
        trace(&spec("two", &[("tie", false)]), &module, cells)
    }

    fn traced(text: &str, levels: &[(&str, bool)]) -> Result<Route, String> {
        let module = read_module(text, "two").unwrap();
        trace(&spec("two", levels), &module, library_cells())
    }

    fn traced_binate(senses: &[(&str, &str)]) -> Result<Route, String> {
        let module = read_module(BINATE, "two").unwrap();
        let mut spec = spec("two", &[("tie", false)]);
        spec.senses = senses.iter().map(|(instance, sense)| (instance.to_string(), sense.to_string())).collect();
        trace(&spec, &module, binate_cells())
    }

    fn names(states: &[SideState]) -> Vec<String> {
        states.iter().map(state_name).collect()
    }

    fn level(state: &SideState, pin: &str) -> bool {
        state.levels.iter().find(|(name, _)| name == pin).unwrap().1
    }

    #[test]
    fn traces_stages_sides_and_fixed_inputs() {
        let route = traced(TWO, &[("tie", false)]).unwrap();
        let names: Vec<String> =
            route.stages.iter().map(|stage| format!("{}:{}", stage.instance, stage.arc())).collect();
        assert_eq!(names, ["u1:A-Y", "u2:A1-Y"]);
        assert_eq!(route.stages[1].sides.len(), 4);
        assert_eq!(route.stages[1].states.len(), 3, "A2 high and B1, B2 not both high");
        assert_eq!(route.fixed, [("tie".to_string(), false)]);
        assert!(route.disabled.contains(&("f1".to_string(), "C1".to_string(), "Y".to_string())));
        assert!(route.disabled.contains(&("u2".to_string(), "A2".to_string(), "Y".to_string())));
        assert!(!route.disabled.iter().any(|(_, pin, _)| pin == "A1"));
    }

    #[test]
    fn positive_unate_stages_keep_the_edge_and_their_side_states() {
        let route = traced(FOLLOWING, &[("tie", true)]).unwrap();
        let names: Vec<String> =
            route.stages.iter().map(|stage| format!("{}:{}", stage.instance, stage.arc())).collect();
        assert_eq!(names, ["u1:A-X", "u2:A1_N-Y", "u3:B-Y"]);
        assert_eq!(route.stages[0].states, [SideState { levels: Vec::new(), positive: true }]);
        assert_eq!(route.stages[0].output_net, "n1");

        // A1_N reaches Y through the internal inverter with A2_N high and B1 or B2 high
        let states = &route.stages[1].states;
        assert_eq!(states.len(), 3);
        assert!(states.iter().all(|state| state.positive && level(state, "A2_N")));
        assert!(states.iter().all(|state| level(state, "B1") || level(state, "B2")));
        assert_eq!(route.stages[2].states.len(), 1);
        assert!(!route.stages[2].states[0].positive && level(&route.stages[2].states[0], "A"));

        let mut edge = Edge::Rise;
        let mut edges = Vec::new();
        for stage in &route.stages {
            edge = output_edge(edge, &stage.states[0]);
            edges.push(edge);
        }
        assert_eq!(edges, [Edge::Rise, Edge::Rise, Edge::Fall]);
        assert!(route.disabled.contains(&("f1".to_string(), "B".to_string(), "Y".to_string())));
        assert!(route.disabled.contains(&("u2".to_string(), "A2_N".to_string(), "Y".to_string())));
        assert!(!route.disabled.iter().any(|(instance, _, _)| instance == "u1"));
    }

    #[test]
    fn binate_stages_take_the_group_and_states_of_their_sense() {
        let route = traced_binate(&[("u1", "negative_unate"), ("u2", "positive_unate")]).unwrap();
        let groups: Vec<String> = route.stages.iter().map(Stage::group).collect();
        assert_eq!(groups, ["S-Y:negative_unate", "A-SUM:positive_unate", "CIN-COUT"]);
        assert_eq!(names(&route.stages[0].states), ["A0=0 A1=1"]);
        assert_eq!(names(&route.stages[1].states), ["B=0 CIN=0", "B=1 CIN=1"]);
        assert_eq!(names(&route.stages[2].states), ["A=1 B=0", "A=0 B=1"]);
        assert!(!route.stages[0].positive() && route.stages[1].positive() && route.stages[2].positive());
        assert!(!route.stages[2].split && route.stages[2].sense == "positive_unate");
        for stage in &route.stages {
            assert!(stage.states.iter().all(|state| state.positive == stage.positive()), "{}", stage.instance);
        }
        let cut = |instance: &str, from: &str, to: &str, sense: &str| {
            (instance.to_string(), from.to_string(), to.to_string(), sense.to_string())
        };
        assert_eq!(
            route.other_senses,
            [cut("u1", "S", "Y", "positive_unate"), cut("u2", "A", "SUM", "negative_unate")]
        );

        let route = traced_binate(&[("u1", "positive_unate"), ("u2", "negative_unate")]).unwrap();
        let groups: Vec<String> = route.stages.iter().map(Stage::group).collect();
        assert_eq!(groups, ["S-Y:positive_unate", "A-SUM:negative_unate", "CIN-COUT"]);
        assert_eq!(names(&route.stages[0].states), ["A0=1 A1=0"]);
        assert_eq!(names(&route.stages[1].states), ["B=1 CIN=0", "B=0 CIN=1"]);
        assert!(route.stages[0].positive() && !route.stages[1].positive());
        assert_eq!(
            route.other_senses,
            [cut("u1", "S", "Y", "negative_unate"), cut("u2", "A", "SUM", "positive_unate")]
        );

        // a positive S stage keeps the edge, a negative A-SUM stage turns it
        let mut edge = Edge::Rise;
        for stage in &route.stages {
            edge = output_edge(edge, &stage.states[0]);
        }
        assert_eq!(edge, Edge::Fall);
    }

    #[test]
    fn the_sense_is_required_on_binate_stages_and_refused_elsewhere() {
        let error = traced_binate(&[("u1", "negative_unate")]).unwrap_err();
        assert!(error.contains("A-SUM of u2 is written as groups of both senses"), "{error}");
        let error = traced_binate(&[]).unwrap_err();
        assert!(error.contains("S-Y of u1"), "{error}");

        let both = [("u1", "negative_unate"), ("u2", "positive_unate")];
        let error = traced_binate(&[both[0], both[1], ("u3", "positive_unate")]).unwrap_err();
        assert!(error.contains("senses gives u3 the sense positive_unate, but its arc"), "{error}");
        let error = traced_binate(&[both[0], both[1], ("f1", "positive_unate")]).unwrap_err();
        assert!(error.contains("senses names f1, which is not a stage"), "{error}");
        let error = traced_binate(&[both[0], both[1], ("u9", "negative_unate")]).unwrap_err();
        assert!(error.contains("senses names u9"), "{error}");

        // a unate stage of a written cell refuses a sense as well
        let module = read_module(TWO, "two").unwrap();
        let mut unate = spec("two", &[("tie", false)]);
        unate.senses.insert("u1".to_string(), "negative_unate".to_string());
        assert!(trace(&unate, &module, library_cells()).unwrap_err().contains("senses gives u1"));
    }

    #[test]
    fn a_three_state_stage_holds_its_output_enabled() {
        let route = traced_three_state(THREE_STATE, three_state_cells()).unwrap();
        let groups: Vec<String> = route.stages.iter().map(Stage::group).collect();
        assert_eq!(groups, ["A-Y", "A-Z", "B-Y"]);
        let stage = &route.stages[1];
        assert_eq!(stage.sides, [("TE_B".to_string(), "te_b".to_string())]);
        assert_eq!(names(&stage.states), ["TE_B=0"]);
        assert!(stage.positive() && stage.states[0].positive);
        let timing = stage.timing(&three_state_cells()[EBUFN]).unwrap();
        assert_eq!(timing.timing_type.as_deref(), Some("combinational"));

        // both three-state groups of TE_B are cut, on the stage and on the fanout cell
        for instance in ["u2", "f1"] {
            let cut = (instance.to_string(), "TE_B".to_string(), "Z".to_string());
            assert_eq!(route.disabled.iter().filter(|found| **found == cut).count(), 1, "{instance}");
        }
        assert!(!route.disabled.iter().any(|(instance, pin, _)| pin == "A" && instance != "u3"));

        // the level follows the expression, not the pin name
        let route = traced_three_state(THREE_STATE, &with_three_state("(!TE_B)")).unwrap();
        assert_eq!(names(&route.stages[1].states), ["TE_B=1"]);
    }

    #[test]
    fn a_three_state_stage_that_the_side_inputs_cannot_enable_fails() {
        let cases = [
            ("(TE_B | !TE_B)", "turns the output off in every side state"),
            ("1", "turns the output off in every side state"),
            ("(A)", "names the path pin A"),
            ("(TE_B & NOKIT)", "names NOKIT, which is not an input"),
            ("(TE_B", "three_state:"),
        ];
        for (expression, message) in cases {
            let error = traced_three_state(THREE_STATE, &with_three_state(expression)).unwrap_err();
            assert!(error.contains("A-Z of u2") && error.contains(message), "{expression}: {error}");
        }

        // a path through the enable pin has only the groups that switch Z on and off
        let through_enable = THREE_STATE.replace(".A(n1), .TE_B(te_b)", ".A(te_b), .TE_B(n1)");
        let error = traced_three_state(&through_enable, three_state_cells()).unwrap_err();
        assert!(error.contains("TE_B-Z of u2 has only three_state_enable and three_state_disable"), "{error}");
    }

    const BUS: &str = "module two (in, te_b, s1, low, high, out);
  input in, te_b, s1, low, high;
  output out;
  wire n1, n2;
  sky130_fd_sc_hd__clkinv_8 u1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__ebufn_2 u2 (.A(n1), .TE_B(te_b), .Z(n2));
  sky130_fd_sc_hd__ebufn_2 f1 (.A(high), .TE_B(high), .Z(n2));
  sky130_fd_sc_hd__ebufn_2 f2 (.A(low), .TE_B(high), .Z(n2));
  sky130_fd_sc_hd__nand2_1 u3 (.A(s1), .B(n2), .Y(out));
endmodule
";

    fn traced_bus(text: &str) -> Result<Route, String> {
        let module = read_module(text, "two").unwrap();
        trace(&spec("two", &[("low", false), ("high", true)]), &module, three_state_cells())
    }

    #[test]
    fn a_bus_is_driven_by_the_stage_while_its_other_drivers_are_held_off() {
        let route = traced_bus(BUS).unwrap();
        let stages: Vec<&str> = route.stages.iter().map(|stage| stage.instance.as_str()).collect();
        assert_eq!(stages, ["u1", "u2", "u3"]);
        // the held drivers' enable arcs are cut like any arc from a constant pin, their data
        // arcs kept
        for instance in ["f1", "f2"] {
            assert!(route.disabled.iter().any(|(name, pin, _)| name == instance && pin == "TE_B"), "{instance}");
            assert!(!route.disabled.iter().any(|(name, pin, _)| name == instance && pin == "A"), "{instance}");
        }
    }

    #[test]
    fn a_bus_with_a_second_driver_that_is_on_floating_or_not_three_state_fails() {
        let cases = [
            (
                BUS.replace(".A(high), .TE_B(high)", ".A(high), .TE_B(low)"),
                "f1 on net n2: the levels of its inputs leave it driving",
            ),
            (
                BUS.replace(".A(high), .TE_B(high)", ".A(high), .TE_B(n3)")
                    .replace("wire n1, n2;", "wire n1, n2, n3;\n  sky130_fd_sc_hd__clkinv_8 f3 (.A(high), .Y(n3));"),
                "f1 on net n2: three_state `(TE_B)` is not held",
            ),
            (
                BUS.replace(
                    "sky130_fd_sc_hd__ebufn_2 f1 (.A(high), .TE_B(high), .Z(n2));",
                    "sky130_fd_sc_hd__clkinv_8 f1 (.A(high), .Y(n2));",
                ),
                "net n2 is driven by u2/Z and by f1/Y",
            ),
            (
                BUS.replace(".TE_B(high), .Z(n2)", ".TE_B(high), .Z(n4)").replace("wire n1, n2;", "wire n1, n2, n4;"),
                "net n4 has 2 three-state drivers and none is a stage",
            ),
        ];
        for (text, message) in cases {
            let error = traced_bus(&text).unwrap_err();
            assert!(error.contains(message), "{message}: {error}");
        }
    }

    #[test]
    fn downstream_keeps_the_stage_and_what_its_output_reaches() {
        let module = read_module(TWO, "two").unwrap();
        assert_eq!(downstream(&module, library_cells(), "u1").unwrap(), ["u1", "f1", "u2"]);
        assert_eq!(downstream(&module, library_cells(), "u2").unwrap(), ["u2"]);
        assert!(downstream(&module, library_cells(), "u9").is_err());
    }

    #[test]
    fn a_path_needs_one_route_and_own_side_ports() {
        assert!(traced(TWO, &[]).unwrap_err().contains("input port tie has no level"));
        assert!(traced(TWO, &[("tie", false), ("s1", true)]).unwrap_err().contains("u2/A2 must be driven"));
        let shared = TWO.replace(".B1(s2)", ".B1(s1)");
        assert!(traced(&shared, &[("tie", false)]).unwrap_err().contains("u2/A2 must be driven"));
        let twice = TWO.replace(".A2(s1)", ".A2(n1)");
        assert!(traced(&twice, &[("tie", false)]).unwrap_err().contains("2 routes"));
        let none = TWO.replace(".A1(n1), .A2(s1)", ".A1(s1), .A2(tie)");
        assert!(traced(&none, &[("tie", false)]).unwrap_err().contains("no route"));
        let open = TWO.replace(".C1(tie), .Y()", ".Y()");
        assert!(traced(&open, &[("tie", false)]).unwrap_err().contains("may not be left open"));
        let unknown = TWO.replace("sky130_fd_sc_hd__clkinv_8 u1", "nokit_inv u1");
        assert!(traced(&unknown, &[("tie", false)]).unwrap_err().contains("not in the library"));
    }
}
