use serde::{Deserialize, Serialize};

// SHARED TYPES

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Edge {
    Rise,
    Fall,
}

#[derive(Clone, Debug, Default)]
pub struct Waveform {
    pub time: Vec<f64>,
    pub values: Vec<f64>,
}

/// Thresholds as fractions of the supply (Liberty percentages / 100).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

/// One input edge of a transient: the ramp runs from `start` to `end` (seconds).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct InputEdge {
    pub edge: Edge,
    pub start: f64,
    pub end: f64,
}

/// What the worker measures on one transient.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum Measurement {
    /// Delay and slew of the output for each input edge.
    Arc { input_node: String, output_node: String, edges: Vec<InputEdge>, vdd: f64, thresholds: Thresholds },
    /// Charge delivered by a voltage source over each input edge (window from the edge's
    /// start to the next edge's start, or the stop time), divided by the swing.
    Charge { input_node: String, source: String, edges: Vec<InputEdge>, vdd: f64 },
    /// Voltage of each node at every time point, every node within 1 % of a rail at `start`
    /// and at the stop time.
    Trace { nodes: Vec<String>, start: f64, vdd: f64 },
    /// Several arc measurements of one transient, each on its own pair of nodes.
    Arcs(Vec<Measurement>),
    /// A driver turned off while `source` holds its output at a rail: the time from the input
    /// crossing to the current through the source falling to `fraction` of its value when the
    /// edge starts. The figure's output edge is the one the table takes: a source that
    /// supplies the current holds an output driven low (0 to Z, `cell_rise`).
    Release {
        input_node: String,
        source: String,
        edges: Vec<InputEdge>,
        vdd: f64,
        thresholds: Thresholds,
        fraction: f64,
    },
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct EdgeFigures {
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub delay: f64,
    pub slew: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum Figures {
    Arc(Vec<EdgeFigures>),
    /// Capacitance in farads for each input edge, in the order of `edges`.
    Charge(Vec<(Edge, f64)>),
    /// Time points and, in the order of `nodes`, the voltage of each node at them.
    Trace {
        time: Vec<f64>,
        values: Vec<Vec<f64>>,
    },
    /// The figures of each measurement of `Arcs`, in its order.
    Arcs(Vec<Figures>),
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum MeasureError {
    /// Output not within 1 % of a rail before the second edge or at the stop time.
    Unsettled(String),
    /// No crossing, a crossing back, or a garbled waveform.
    Failed(String),
}

// LIMITS

const RAIL_FRACTION: f64 = 0.01; // settled when within 1 % of vdd from a rail
const HYSTERESIS_FRACTION: f64 = 0.01; // of vdd, for crossings found by measure_arc and measure_charge
const END_SLACK: f64 = 1e-9; // of the waveform span, for a window end that rounds past the last point
const LEAST_ON_CURRENT: f64 = 1e-6; // amperes; a held output carries pA to nA of leakage alone

fn failed(text: String) -> MeasureError {
    MeasureError::Failed(text)
}

// WAVEFORM ACCESS

impl Waveform {
    /// At least two points, equal lengths, strictly increasing time and finite values.
    pub fn check(&self, name: &str) -> Result<(), MeasureError> {
        if self.time.len() != self.values.len() {
            return Err(failed(format!("{}: {} time points but {} values", name, self.time.len(), self.values.len())));
        }
        if self.time.len() < 2 {
            return Err(failed(format!("{}: {} points, at least 2 needed", name, self.time.len())));
        }
        if let Some(index) = self.time.iter().chain(&self.values).position(|value| !value.is_finite()) {
            return Err(failed(format!("{}: non-finite entry at position {}", name, index % self.time.len())));
        }
        if let Some(index) = self.time.windows(2).position(|pair| pair[1] <= pair[0]) {
            return Err(failed(format!(
                "{}: time does not increase after point {} ({} s)",
                name, index, self.time[index]
            )));
        }
        Ok(())
    }

    fn clamp(&self, t: f64) -> Result<f64, MeasureError> {
        let first = self.time[0];
        let last = self.time[self.time.len() - 1];
        let slack = END_SLACK * (last - first);
        if !t.is_finite() || t < first - slack || t > last + slack {
            return Err(failed(format!("time {} s lies outside the waveform ({} s to {} s)", t, first, last)));
        }
        Ok(t.clamp(first, last))
    }

    /// Linear interpolation between points. The waveform must already have passed `check`.
    pub fn value_at(&self, t: f64) -> Result<f64, MeasureError> {
        let t = self.clamp(t)?;
        let after = self.time.partition_point(|&time| time < t);
        if after == 0 {
            return Ok(self.values[0]);
        }
        let (t0, t1) = (self.time[after - 1], self.time[after]);
        let (v0, v1) = (self.values[after - 1], self.values[after]);
        Ok(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    }

    /// Points of the window `from` to `to`, ends interpolated.
    fn window(&self, from: f64, to: f64) -> Result<Vec<(f64, f64)>, MeasureError> {
        let from = self.clamp(from)?;
        let to = self.clamp(to)?;
        if to <= from {
            return Err(failed(format!("empty window {} s to {} s", from, to)));
        }
        let mut points = vec![(from, self.value_at(from)?)];
        for (&time, &value) in self.time.iter().zip(&self.values) {
            if time > from && time < to {
                points.push((time, value));
            }
        }
        points.push((to, self.value_at(to)?));
        Ok(points)
    }
}

// CROSSINGS

/// A move back past `level` counts as a crossing back only beyond `hysteresis` volts, so solver noise at the level is ignored.
pub fn crossing(
    w: &Waveform,
    level: f64,
    edge: Edge,
    from: f64,
    to: f64,
    hysteresis: f64,
) -> Result<f64, MeasureError> {
    w.check("waveform")?;
    if !level.is_finite() || !hysteresis.is_finite() || hysteresis < 0.0 {
        return Err(failed(format!("bad level {} V or hysteresis {} V", level, hysteresis)));
    }
    let points = w.window(from, to)?;
    let direction = match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    };
    // Signed distance past the level in the direction of the edge
    let past = |value: f64| match edge {
        Edge::Rise => value - level,
        Edge::Fall => level - value,
    };

    let found = points.windows(2).position(|pair| past(pair[0].1) < 0.0 && past(pair[1].1) >= 0.0);
    let Some(index) = found else {
        return Err(failed(format!("no {} through {} V between {} s and {} s", direction, level, from, to)));
    };
    let ((t0, v0), (t1, v1)) = (points[index], points[index + 1]);
    let time = t0 + (level - v0) * (t1 - t0) / (v1 - v0);

    if let Some(&(t, v)) = points[..=index].iter().find(|(_, value)| past(*value) > hysteresis) {
        return Err(failed(format!(
            "already past {} V ({} V at {} s) before the {} at {} s",
            level, v, t, direction, time
        )));
    }
    if let Some(&(t, v)) = points[index + 1..].iter().find(|(_, value)| past(*value) < -hysteresis) {
        return Err(failed(format!(
            "crosses back through {} V ({} V at {} s) after the {} at {} s",
            level, v, t, direction, time
        )));
    }
    Ok(time)
}

// ARC AND CHARGE

fn check_edges(edges: &[InputEdge], vdd: f64, stop: f64) -> Result<(), MeasureError> {
    if !vdd.is_finite() || vdd <= 0.0 {
        return Err(failed(format!("bad supply {} V", vdd)));
    }
    if edges.is_empty() {
        return Err(failed("no input edges".to_string()));
    }
    for (n, edge) in edges.iter().enumerate() {
        if !(edge.start.is_finite() && edge.end.is_finite() && edge.start < edge.end) {
            return Err(failed(format!("input edge {} runs from {} s to {} s", n + 1, edge.start, edge.end)));
        }
        if n > 0 && edge.start < edges[n - 1].end {
            return Err(failed(format!("input edge {} starts before edge {} ends", n + 1, n)));
        }
        if n > 0 && edge.edge == edges[n - 1].edge {
            return Err(failed(format!("input edges {} and {} run the same way", n, n + 1)));
        }
    }
    let last = edges[edges.len() - 1].end;
    if !stop.is_finite() || stop <= last {
        return Err(failed(format!("stop time {} s is not after the last input edge ends at {} s", stop, last)));
    }
    Ok(())
}

fn check_thresholds(thresholds: &Thresholds) -> Result<(), MeasureError> {
    let fractions = [
        ("input_rise", thresholds.input_rise),
        ("input_fall", thresholds.input_fall),
        ("output_rise", thresholds.output_rise),
        ("output_fall", thresholds.output_fall),
        ("slew_lower_rise", thresholds.slew_lower_rise),
        ("slew_upper_rise", thresholds.slew_upper_rise),
        ("slew_lower_fall", thresholds.slew_lower_fall),
        ("slew_upper_fall", thresholds.slew_upper_fall),
    ];
    if let Some((name, value)) = fractions.iter().find(|(_, value)| !(*value > 0.0 && *value < 1.0)) {
        return Err(failed(format!("threshold {} is {}, not a fraction between 0 and 1", name, value)));
    }
    if thresholds.slew_lower_rise >= thresholds.slew_upper_rise
        || thresholds.slew_lower_fall >= thresholds.slew_upper_fall
    {
        return Err(failed("a lower slew threshold is not below its upper one".to_string()));
    }
    if !thresholds.slew_derate.is_finite() || thresholds.slew_derate <= 0.0 {
        return Err(failed(format!("bad slew derate {}", thresholds.slew_derate)));
    }
    Ok(())
}

/// The rail within 1 % of vdd (false low, true high), if any.
fn rail(value: f64, vdd: f64) -> Option<bool> {
    if value.abs() <= RAIL_FRACTION * vdd {
        Some(false)
    } else if (value - vdd).abs() <= RAIL_FRACTION * vdd {
        Some(true)
    } else {
        None
    }
}

fn window_name(edges: &[InputEdge], n: usize) -> String {
    match edges.get(n + 1) {
        Some(next) => format!("before input edge {} starts at {} s", n + 2, next.start),
        None => "at the stop time".to_string(),
    }
}

pub fn measure_arc(m: &Measurement, input: &Waveform, output: &Waveform, stop: f64) -> Result<Figures, MeasureError> {
    let Measurement::Arc { input_node, output_node, edges, vdd, thresholds } = m else {
        return Err(failed("measure_arc needs an arc measurement".to_string()));
    };
    let vdd = *vdd;
    input.check(&format!("v({})", input_node))?;
    output.check(&format!("v({})", output_node))?;
    check_edges(edges, vdd, stop)?;
    check_thresholds(thresholds)?;
    let hysteresis = HYSTERESIS_FRACTION * vdd;

    let mut figures = Vec::new();
    for (n, input_edge) in edges.iter().enumerate() {
        let start = input_edge.start;
        let end = edges.get(n + 1).map(|next| next.start).unwrap_or(stop);
        let context = |error: MeasureError| match error {
            MeasureError::Failed(text) => MeasureError::Failed(format!("input edge {}: {}", n + 1, text)),
            other => other,
        };

        // Settling at both ends of the window
        let before = output.value_at(start).map_err(context)?;
        let output_edge = match rail(before, vdd) {
            Some(false) => Edge::Rise,
            Some(true) => Edge::Fall,
            None => {
                return Err(MeasureError::Unsettled(format!(
                    "output {} at {} V before input edge {} starts at {} s, not within 1 % of a rail",
                    output_node,
                    before,
                    n + 1,
                    start
                )))
            }
        };
        let after = output.value_at(end).map_err(context)?;
        if rail(after, vdd).is_none() {
            return Err(MeasureError::Unsettled(format!(
                "output {} at {} V {}, not within 1 % of a rail",
                output_node,
                after,
                window_name(edges, n)
            )));
        }

        // Crossings
        let input_fraction = match input_edge.edge {
            Edge::Rise => thresholds.input_rise,
            Edge::Fall => thresholds.input_fall,
        };
        let (output_fraction, lower, upper) = match output_edge {
            Edge::Rise => (thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise),
            Edge::Fall => (thresholds.output_fall, thresholds.slew_lower_fall, thresholds.slew_upper_fall),
        };
        let input_time = crossing(input, input_fraction * vdd, input_edge.edge, start, end, hysteresis)
            .map_err(|error| context(prefix(error, &format!("input {}", input_node))))?;
        let find = |fraction: f64| {
            crossing(output, fraction * vdd, output_edge, start, end, hysteresis)
                .map_err(|error| context(prefix(error, &format!("output {}", output_node))))
        };
        let output_time = find(output_fraction)?;
        let lower_time = find(lower)?;
        let upper_time = find(upper)?;
        let span = match output_edge {
            Edge::Rise => upper_time - lower_time,
            Edge::Fall => lower_time - upper_time,
        };
        if span.is_nan() || span <= 0.0 {
            return Err(failed(format!(
                "input edge {}: output {} slew thresholds crossed out of order",
                n + 1,
                output_node
            )));
        }

        figures.push(EdgeFigures {
            input_edge: input_edge.edge,
            output_edge,
            delay: output_time - input_time,
            slew: span / thresholds.slew_derate,
        });
    }
    Ok(Figures::Arc(figures))
}

fn prefix(error: MeasureError, name: &str) -> MeasureError {
    match error {
        MeasureError::Failed(text) => MeasureError::Failed(format!("{}: {}", name, text)),
        other => other,
    }
}

/// Trapezoid integral of the waveform from `from` to `to`.
fn integral(w: &Waveform, from: f64, to: f64) -> Result<f64, MeasureError> {
    let points = w.window(from, to)?;
    Ok(points.windows(2).map(|pair| 0.5 * (pair[0].1 + pair[1].1) * (pair[1].0 - pair[0].0)).sum())
}

pub fn measure_charge(
    m: &Measurement,
    input: &Waveform,
    current: &Waveform,
    stop: f64,
) -> Result<Figures, MeasureError> {
    let Measurement::Charge { input_node, source, edges, vdd } = m else {
        return Err(failed("measure_charge needs a charge measurement".to_string()));
    };
    let vdd = *vdd;
    input.check(&format!("v({})", input_node))?;
    current.check(&format!("{}#branch", source))?;
    check_edges(edges, vdd, stop)?;

    let mut figures = Vec::new();
    for (n, input_edge) in edges.iter().enumerate() {
        let start = input_edge.start;
        let end = edges.get(n + 1).map(|next| next.start).unwrap_or(stop);

        // Input swing in the named direction, ending on its rail
        crossing(input, 0.5 * vdd, input_edge.edge, start, end, HYSTERESIS_FRACTION * vdd)
            .map_err(|error| prefix(error, &format!("input edge {}: input {}", n + 1, input_node)))?;
        let settled = input.value_at(end)?;
        if rail(settled, vdd) != Some(input_edge.edge == Edge::Rise) {
            return Err(MeasureError::Unsettled(format!(
                "input {} at {} V {}, not within 1 % of the rail it moves to",
                input_node,
                settled,
                window_name(edges, n)
            )));
        }

        // ngspice gives a source's branch current as flowing into its + terminal, so charging is negative.
        let charge = integral(current, start, end)?;
        let capacitance = match input_edge.edge {
            Edge::Rise => -charge / vdd,
            Edge::Fall => charge / vdd,
        };
        if capacitance.is_nan() || capacitance <= 0.0 {
            return Err(failed(format!(
                "input edge {}: source {} delivers {} C, the wrong sign for a {:?} edge",
                n + 1,
                source,
                charge,
                input_edge.edge
            )));
        }
        figures.push((input_edge.edge, capacitance));
    }
    Ok(Figures::Charge(figures))
}

/// Delay of a driver turning off, from the current through the source that holds its output.
pub fn measure_release(
    m: &Measurement,
    input: &Waveform,
    current: &Waveform,
    stop: f64,
) -> Result<Figures, MeasureError> {
    let Measurement::Release { input_node, source, edges, vdd, thresholds, fraction } = m else {
        return Err(failed("measure_release needs a release measurement".to_string()));
    };
    let vdd = *vdd;
    input.check(&format!("v({})", input_node))?;
    current.check(&format!("{}#branch", source))?;
    check_edges(edges, vdd, stop)?;
    check_thresholds(thresholds)?;
    if !(*fraction > 0.0 && *fraction < 1.0) {
        return Err(failed(format!("current fraction {fraction} is not between 0 and 1")));
    }

    let mut figures = Vec::new();
    for (n, input_edge) in edges.iter().enumerate() {
        let start = input_edge.start;
        let end = edges.get(n + 1).map(|next| next.start).unwrap_or(stop);
        let on = current.value_at(start)?;
        if !(on.abs() >= LEAST_ON_CURRENT) {
            return Err(failed(format!(
                "input edge {}: {} carries {on} A before the edge, below the {LEAST_ON_CURRENT} A of a driver that is on",
                n + 1,
                source
            )));
        }
        let left = current.value_at(end)?;
        if left.abs() > RAIL_FRACTION * on.abs() {
            return Err(MeasureError::Unsettled(format!(
                "{} still carries {left} A of {on} A {}",
                source,
                window_name(edges, n)
            )));
        }

        let input_fraction = match input_edge.edge {
            Edge::Rise => thresholds.input_rise,
            Edge::Fall => thresholds.input_fall,
        };
        let input_time = crossing(input, input_fraction * vdd, input_edge.edge, start, end, HYSTERESIS_FRACTION * vdd)
            .map_err(|error| prefix(error, &format!("input edge {}: input {}", n + 1, input_node)))?;
        let magnitude =
            Waveform { time: current.time.clone(), values: current.values.iter().map(|value| value.abs()).collect() };
        let off_time =
            crossing(&magnitude, fraction * on.abs(), Edge::Fall, start, end, HYSTERESIS_FRACTION * on.abs())
                .map_err(|error| prefix(error, &format!("input edge {}: current of {}", n + 1, source)))?;

        // ngspice gives a source's branch current as flowing into its + terminal, so a source
        // that supplies the driver's current reads negative.
        let output_edge = if on < 0.0 { Edge::Rise } else { Edge::Fall };
        figures.push(EdgeFigures { input_edge: input_edge.edge, output_edge, delay: off_time - input_time, slew: 0.0 });
    }
    Ok(Figures::Arc(figures))
}

/// The waveforms of a trace, each settled at both ends.
pub fn measure_trace(m: &Measurement, waveforms: &[Waveform], stop: f64) -> Result<Figures, MeasureError> {
    let Measurement::Trace { nodes, start, vdd } = m else {
        return Err(failed("measure_trace needs a trace measurement".to_string()));
    };
    if nodes.is_empty() || nodes.len() != waveforms.len() {
        return Err(failed(format!("{} waveforms for {} nodes", waveforms.len(), nodes.len())));
    }
    if !start.is_finite() || !stop.is_finite() || *start >= stop {
        return Err(failed(format!("trace window {start} s to {stop} s")));
    }
    for (node, waveform) in nodes.iter().zip(waveforms) {
        waveform.check(&format!("v({node})"))?;
        if waveform.time != waveforms[0].time {
            return Err(failed(format!("v({node}) has its own time points")));
        }
        for (time, name) in [(*start, "at the start"), (stop, "at the stop time")] {
            let value = waveform.value_at(time)?;
            if rail(value, *vdd).is_none() {
                return Err(MeasureError::Unsettled(format!("{node} at {value} V {name}, not within 1 % of a rail")));
            }
        }
    }
    Ok(Figures::Trace {
        time: waveforms[0].time.clone(),
        values: waveforms.iter().map(|waveform| waveform.values.clone()).collect(),
    })
}

// DISPATCH

pub fn measure(
    m: &Measurement,
    vectors: &dyn Fn(&str) -> Option<Waveform>,
    stop: f64,
) -> Result<Figures, MeasureError> {
    let fetch = |name: String| vectors(&name).ok_or_else(|| failed(format!("missing vector {}", name)));
    match m {
        Measurement::Arc { input_node, output_node, .. } => {
            let input = fetch(format!("v({})", input_node.to_lowercase()))?;
            let output = fetch(format!("v({})", output_node.to_lowercase()))?;
            measure_arc(m, &input, &output, stop)
        }
        Measurement::Charge { input_node, source, .. } => {
            let input = fetch(format!("v({})", input_node.to_lowercase()))?;
            let current = fetch(format!("{}#branch", source.to_lowercase()))?;
            measure_charge(m, &input, &current, stop)
        }
        Measurement::Trace { nodes, .. } => {
            let waveforms = nodes
                .iter()
                .map(|node| fetch(format!("v({})", node.to_lowercase())))
                .collect::<Result<Vec<Waveform>, MeasureError>>()?;
            measure_trace(m, &waveforms, stop)
        }
        Measurement::Release { input_node, source, .. } => {
            let input = fetch(format!("v({})", input_node.to_lowercase()))?;
            let current = fetch(format!("{}#branch", source.to_lowercase()))?;
            measure_release(m, &input, &current, stop)
        }
        Measurement::Arcs(list) => {
            if let Some(other) = list.iter().find(|m| !matches!(m, Measurement::Arc { .. })) {
                return Err(failed(format!("Arcs holds a measurement that is not an arc: {other:?}")));
            }
            let figures = list.iter().map(|m| measure(m, vectors, stop)).collect::<Result<Vec<Figures>, _>>()?;
            Ok(Figures::Arcs(figures))
        }
    }
}

/// Thresholds at 50 % with 20 to 80 % slews and no derate, for unit tests.
#[cfg(test)]
pub(crate) fn twenty_eighty() -> Thresholds {
    Thresholds {
        input_rise: 0.5,
        input_fall: 0.5,
        output_rise: 0.5,
        output_fall: 0.5,
        slew_lower_rise: 0.2,
        slew_upper_rise: 0.8,
        slew_lower_fall: 0.2,
        slew_upper_fall: 0.8,
        slew_derate: 1.0,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;
    const PS: f64 = 1e-12;
    const NS: f64 = 1e-9;

    /// Piecewise-linear waveform sampled every 1 ps plus at every corner.
    fn pwl(corners: &[(f64, f64)], stop: f64) -> Waveform {
        let mut time: Vec<f64> = (0..).map(|k| k as f64 * PS).take_while(|t| *t <= stop).collect();
        time.extend(corners.iter().map(|(t, _)| *t));
        time.push(stop);
        time.sort_by(|a, b| a.partial_cmp(b).unwrap());
        time.dedup_by(|a, b| (*a - *b).abs() < 1e-6 * PS);
        let values = time
            .iter()
            .map(|&t| {
                let after = corners.iter().position(|(corner, _)| *corner >= t).unwrap_or(corners.len());
                if after == 0 {
                    corners[0].1
                } else if after == corners.len() {
                    corners[corners.len() - 1].1
                } else {
                    let ((t0, v0), (t1, v1)) = (corners[after - 1], corners[after]);
                    v0 + (v1 - v0) * (t - t0) / (t1 - t0)
                }
            })
            .collect();
        Waveform { time, values }
    }

    fn thresholds(derate: f64) -> Thresholds {
        Thresholds { slew_lower_fall: 0.3, slew_upper_fall: 0.7, slew_derate: derate, ..twenty_eighty() }
    }

    fn edges(rise: (f64, f64), fall: (f64, f64)) -> Vec<InputEdge> {
        vec![
            InputEdge { edge: Edge::Rise, start: rise.0, end: rise.1 },
            InputEdge { edge: Edge::Fall, start: fall.0, end: fall.1 },
        ]
    }

    fn arc(derate: f64, rise: (f64, f64), fall: (f64, f64)) -> Measurement {
        Measurement::Arc {
            input_node: "A".to_string(),
            output_node: "Y".to_string(),
            edges: edges(rise, fall),
            vdd: VDD,
            thresholds: thresholds(derate),
        }
    }

    fn input_ramps(rise: (f64, f64), fall: (f64, f64), stop: f64) -> Waveform {
        pwl(&[(0.0, 0.0), (rise.0, 0.0), (rise.1, VDD), (fall.0, VDD), (fall.1, 0.0)], stop)
    }

    fn edge_figures(figures: Figures) -> Vec<EdgeFigures> {
        match figures {
            Figures::Arc(list) => list,
            other => panic!("{:?}", other),
        }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-6 * PS
    }

    const RISE: (f64, f64) = (1.0 * NS, 1.1 * NS);
    const FALL: (f64, f64) = (3.0 * NS, 3.1 * NS);
    const STOP: f64 = 5.0 * NS;

    // Inverter output: falls 1.05 to 1.25 ns, rises 3.02 to 3.22 ns
    fn inverter_output() -> Waveform {
        pwl(&[(0.0, VDD), (1.05 * NS, VDD), (1.25 * NS, 0.0), (3.02 * NS, 0.0), (3.22 * NS, VDD)], STOP)
    }

    // CROSSINGS

    #[test]
    fn crossing_of_a_ramp() {
        let ramp = pwl(&[(0.0, 0.0), (100.0 * PS, 0.0), (200.0 * PS, 1.0)], 300.0 * PS);
        let time = crossing(&ramp, 0.25, Edge::Rise, 0.0, 300.0 * PS, 0.01).unwrap();
        assert!(close(time, 125.0 * PS), "{time}");
        assert!(crossing(&ramp, 0.25, Edge::Fall, 0.0, 300.0 * PS, 0.01).is_err());
        assert!(crossing(&ramp, 0.25, Edge::Rise, 150.0 * PS, 300.0 * PS, 0.01).is_err());
        assert!(crossing(&ramp, 0.25, Edge::Rise, 0.0, 120.0 * PS, 0.01).is_err());
    }

    #[test]
    fn crossing_back_past_hysteresis() {
        // Up through 0.5, back down to 0.5 - dip, then up to 1
        let wave =
            |dip: f64| pwl(&[(0.0, 0.0), (100.0 * PS, 0.6), (150.0 * PS, 0.5 - dip), (200.0 * PS, 1.0)], 300.0 * PS);
        let first = 100.0 * PS * 0.5 / 0.6;
        let time = crossing(&wave(0.0099), 0.5, Edge::Rise, 0.0, 300.0 * PS, 0.01).unwrap();
        assert!(close(time, first), "{time}");
        let error = crossing(&wave(0.0101), 0.5, Edge::Rise, 0.0, 300.0 * PS, 0.01).unwrap_err();
        assert!(matches!(&error, MeasureError::Failed(text) if text.contains("back")), "{error:?}");
    }

    #[test]
    fn noise_at_the_level_is_not_a_crossing_back() {
        let mut corners = vec![(0.0, 1.0), (100.0 * PS, 0.5)];
        for k in 0..10 {
            let sign = if k % 2 == 0 { 1.0 } else { -1.0 };
            corners.push(((101.0 + k as f64) * PS, 0.5 + sign * 1e-5));
        }
        corners.push((200.0 * PS, 0.0));
        let wave = pwl(&corners, 300.0 * PS);
        let time = crossing(&wave, 0.5, Edge::Fall, 0.0, 300.0 * PS, 0.018).unwrap();
        assert!((100.0 * PS..=110.0 * PS).contains(&time), "{time}");
    }

    #[test]
    fn starting_past_the_level_fails() {
        // Falls below 0.5 by more than the hysteresis before rising through it
        let wave = pwl(&[(0.0, 0.8), (50.0 * PS, 0.1), (150.0 * PS, 1.0)], 300.0 * PS);
        assert!(crossing(&wave, 0.5, Edge::Rise, 0.0, 300.0 * PS, 0.01).is_err());
    }

    #[test]
    fn garbled_waveforms_fail() {
        let good = pwl(&[(0.0, 0.0), (100.0 * PS, 1.0)], 200.0 * PS);
        let mut short = good.clone();
        short.values.pop();
        let mut backwards = good.clone();
        backwards.time.swap(3, 4);
        let mut repeated = good.clone();
        repeated.time[4] = repeated.time[3];
        let mut nan = good.clone();
        nan.values[10] = f64::NAN;
        let single = Waveform { time: vec![0.0], values: vec![0.0] };
        for wave in [short, backwards, repeated, nan, single, Waveform::default()] {
            assert!(wave.check("w").is_err());
            assert!(crossing(&wave, 0.5, Edge::Rise, 0.0, 200.0 * PS, 0.01).is_err());
        }
        assert!(good.check("w").is_ok());
        assert!(crossing(&good, 0.5, Edge::Rise, 0.0, 400.0 * PS, 0.01).is_err());
    }

    // ARC

    #[test]
    fn ramp_pair_delay_and_slew() {
        let input = input_ramps(RISE, FALL, STOP);
        let figures = edge_figures(measure_arc(&arc(1.0, RISE, FALL), &input, &inverter_output(), STOP).unwrap());
        assert_eq!(figures.len(), 2);

        // Input rise crosses 0.9 V at 1.05 ns, output falls through 0.9 V at 1.15 ns, 70 % and 30 % at 1.11 and 1.19 ns
        assert_eq!((figures[0].input_edge, figures[0].output_edge), (Edge::Rise, Edge::Fall));
        assert!(close(figures[0].delay, 100.0 * PS), "{:?}", figures[0]);
        assert!(close(figures[0].slew, 80.0 * PS), "{:?}", figures[0]);

        // Input fall crosses at 3.05 ns, output rises through 0.9 V at 3.12 ns, 20 % and 80 % at 3.06 and 3.18 ns
        assert_eq!((figures[1].input_edge, figures[1].output_edge), (Edge::Fall, Edge::Rise));
        assert!(close(figures[1].delay, 70.0 * PS), "{:?}", figures[1]);
        assert!(close(figures[1].slew, 120.0 * PS), "{:?}", figures[1]);
    }

    #[test]
    fn derate_divides_the_slew() {
        let input = input_ramps(RISE, FALL, STOP);
        let figures = edge_figures(measure_arc(&arc(0.5, RISE, FALL), &input, &inverter_output(), STOP).unwrap());
        assert!(close(figures[0].slew, 160.0 * PS), "{:?}", figures[0]);
        assert!(close(figures[1].slew, 240.0 * PS), "{:?}", figures[1]);
        assert!(close(figures[0].delay, 100.0 * PS), "{:?}", figures[0]);
    }

    #[test]
    fn negative_delay() {
        // Slow input 1 to 2 ns crosses at 1.5 ns, output falls 1.2 to 1.4 ns and crosses at 1.3 ns
        let rise = (1.0 * NS, 2.0 * NS);
        let fall = (3.0 * NS, 4.0 * NS);
        let input = input_ramps(rise, fall, STOP);
        let output = pwl(&[(0.0, VDD), (1.2 * NS, VDD), (1.4 * NS, 0.0), (3.6 * NS, 0.0), (3.8 * NS, VDD)], STOP);
        let figures = edge_figures(measure_arc(&arc(1.0, rise, fall), &input, &output, STOP).unwrap());
        assert!(close(figures[0].delay, -200.0 * PS), "{:?}", figures[0]);
        assert!(close(figures[1].delay, 200.0 * PS), "{:?}", figures[1]);
    }

    #[test]
    fn crossing_before_the_input_midpoint() {
        // Input threshold at 30 %: the input crosses at 1.3 ns, the output at 1.4 ns, before the ramp's midpoint at 1.5 ns
        let rise = (1.0 * NS, 2.0 * NS);
        let fall = (3.0 * NS, 4.0 * NS);
        let Measurement::Arc { input_node, output_node, edges, vdd, mut thresholds } = arc(1.0, rise, fall) else {
            unreachable!()
        };
        thresholds.input_rise = 0.3;
        let m = Measurement::Arc { input_node, output_node, edges, vdd, thresholds };
        let input = input_ramps(rise, fall, STOP);
        let output = pwl(&[(0.0, VDD), (1.3 * NS, VDD), (1.5 * NS, 0.0), (3.6 * NS, 0.0), (3.8 * NS, VDD)], STOP);
        let figures = edge_figures(measure_arc(&m, &input, &output, STOP).unwrap());
        assert!(close(figures[0].delay, 100.0 * PS), "{:?}", figures[0]);
        assert!(close(figures[0].slew, 80.0 * PS), "{:?}", figures[0]);
    }

    #[test]
    fn output_that_never_moves_fails() {
        let input = input_ramps(RISE, FALL, STOP);
        let output = pwl(&[(0.0, VDD)], STOP);
        let error = measure_arc(&arc(1.0, RISE, FALL), &input, &output, STOP).unwrap_err();
        assert!(matches!(&error, MeasureError::Failed(text) if text.contains("no fall")), "{error:?}");
    }

    #[test]
    fn output_crossing_back_fails() {
        // Output falls, then returns to the high rail before the second edge
        let input = input_ramps(RISE, FALL, STOP);
        let output = pwl(&[(0.0, VDD), (1.05 * NS, VDD), (1.25 * NS, 0.0), (1.5 * NS, 0.0), (1.7 * NS, VDD)], STOP);
        let error = measure_arc(&arc(1.0, RISE, FALL), &input, &output, STOP).unwrap_err();
        assert!(matches!(&error, MeasureError::Failed(text) if text.contains("back")), "{error:?}");
    }

    #[test]
    fn settling_limits() {
        let input = input_ramps(RISE, FALL, STOP);
        let m = arc(1.0, RISE, FALL);
        let with_rest = |rest: f64, at: f64| {
            // Output falls to `rest` and stays there until `at`
            let mut corners = vec![(0.0, VDD), (1.05 * NS, VDD), (1.25 * NS, rest)];
            if at < 3.02 * NS {
                corners.extend([(at, rest), (at + 10.0 * PS, 0.0)]);
            }
            corners.extend([(3.02 * NS, if at < 3.02 * NS { 0.0 } else { rest }), (3.22 * NS, VDD)]);
            pwl(&corners, STOP)
        };

        // Just inside and just past 1 % of vdd before the second edge
        assert!(measure_arc(&m, &input, &with_rest(0.0099 * VDD, 4.0 * NS), STOP).is_ok());
        let error = measure_arc(&m, &input, &with_rest(0.0101 * VDD, 4.0 * NS), STOP).unwrap_err();
        assert!(matches!(&error, MeasureError::Unsettled(text) if text.contains("edge 2")), "{error:?}");
        assert!(measure_arc(&m, &input, &with_rest(0.3, 2.0 * NS), STOP).is_ok());

        // Slow output still mid-swing when the second edge starts
        let slow = pwl(&[(0.0, VDD), (1.05 * NS, VDD), (3.5 * NS, 0.0), (4.0 * NS, VDD)], STOP);
        let error = measure_arc(&m, &input, &slow, STOP).unwrap_err();
        assert!(matches!(&error, MeasureError::Unsettled(text) if text.contains("edge 2")), "{error:?}");

        // Second output edge not finished at the stop time
        let late = pwl(&[(0.0, VDD), (1.05 * NS, VDD), (1.25 * NS, 0.0), (3.02 * NS, 0.0), (5.5 * NS, VDD)], STOP);
        let error = measure_arc(&m, &input, &late, STOP).unwrap_err();
        assert!(matches!(&error, MeasureError::Unsettled(text) if text.contains("stop")), "{error:?}");

        // Output away from both rails before the first edge
        let early = pwl(&[(0.0, 0.9), (1.05 * NS, VDD), (1.25 * NS, 0.0), (3.02 * NS, 0.0), (3.22 * NS, VDD)], STOP);
        let error = measure_arc(&m, &input, &early, STOP).unwrap_err();
        assert!(matches!(&error, MeasureError::Unsettled(text) if text.contains("edge 1")), "{error:?}");
    }

    #[test]
    fn bad_arc_setup_fails() {
        let input = input_ramps(RISE, FALL, STOP);
        let output = inverter_output();
        assert!(measure_arc(&arc(0.0, RISE, FALL), &input, &output, STOP).is_err());
        assert!(measure_arc(&arc(1.0, RISE, FALL), &input, &output, 3.05 * NS).is_err());
        let mut short = output.clone();
        short.time.pop();
        assert!(measure_arc(&arc(1.0, RISE, FALL), &input, &short, STOP).is_err());
        let charge =
            Measurement::Charge { input_node: "A".into(), source: "VA".into(), edges: edges(RISE, FALL), vdd: VDD };
        assert!(measure_arc(&charge, &input, &output, STOP).is_err());
    }

    #[test]
    fn threshold_fractions_at_the_limits() {
        type Setter = fn(&mut Thresholds, f64);
        const LOW: f64 = 1e-9;
        const HIGH: f64 = 1.0 - 1e-9;

        // Values just inside that keep each slew pair in order
        let fields: [(&str, Setter, &[f64]); 8] = [
            ("input_rise", |fractions, value| fractions.input_rise = value, &[LOW, HIGH]),
            ("input_fall", |fractions, value| fractions.input_fall = value, &[LOW, HIGH]),
            ("output_rise", |fractions, value| fractions.output_rise = value, &[LOW, HIGH]),
            ("output_fall", |fractions, value| fractions.output_fall = value, &[LOW, HIGH]),
            ("slew_lower_rise", |fractions, value| fractions.slew_lower_rise = value, &[LOW]),
            ("slew_upper_rise", |fractions, value| fractions.slew_upper_rise = value, &[HIGH]),
            ("slew_lower_fall", |fractions, value| fractions.slew_lower_fall = value, &[LOW]),
            ("slew_upper_fall", |fractions, value| fractions.slew_upper_fall = value, &[HIGH]),
        ];
        for (name, set, inside) in fields {
            let check = |value: f64| {
                let mut fractions = thresholds(1.0);
                set(&mut fractions, value);
                check_thresholds(&fractions)
            };
            for value in [0.0, 1.0, f64::NAN] {
                assert!(check(value).is_err(), "{name} at {value}");
            }
            for &value in inside {
                assert!(check(value).is_ok(), "{name} at {value}");
            }
        }
    }

    #[test]
    fn slew_thresholds_must_be_in_order() {
        let with = |lower: f64, upper: f64, edge: Edge| {
            let mut fractions = thresholds(1.0);
            match edge {
                Edge::Rise => (fractions.slew_lower_rise, fractions.slew_upper_rise) = (lower, upper),
                Edge::Fall => (fractions.slew_lower_fall, fractions.slew_upper_fall) = (lower, upper),
            }
            check_thresholds(&fractions)
        };
        for edge in [Edge::Rise, Edge::Fall] {
            assert!(with(0.5, 0.5, edge).is_err(), "{edge:?}");
            assert!(with(0.8, 0.2, edge).is_err(), "{edge:?}");
            assert!(with(0.2, 0.8, edge).is_ok(), "{edge:?}");
            assert!(with(0.5, 0.5 + 1e-9, edge).is_ok(), "{edge:?}");
        }
    }

    #[test]
    fn stop_time_must_follow_the_last_edge() {
        let list = edges(RISE, FALL);
        let last = FALL.1;
        assert!(check_edges(&list, VDD, last.next_up()).is_ok());
        for stop in [last, last.next_down(), RISE.1, f64::NAN, f64::INFINITY] {
            assert!(check_edges(&list, VDD, stop).is_err(), "stop {stop:e} s");
        }
    }

    // CHARGE

    /// Current of capacitance `c` on the straight input ramps. Each step of -C dV/dt is sampled as a 1 fs
    /// linear change that starts at the ramp corner, so the trapezoid sum is exact and inside the window.
    fn capacitor_current(c: f64, stop: f64) -> Waveform {
        let step = 1e-15;
        let rise_current = -c * VDD / (RISE.1 - RISE.0);
        let fall_current = c * VDD / (FALL.1 - FALL.0);
        let corners = [
            (0.0, 0.0),
            (RISE.0, 0.0),
            (RISE.0 + step, rise_current),
            (RISE.1, rise_current),
            (RISE.1 + step, 0.0),
            (FALL.0, 0.0),
            (FALL.0 + step, fall_current),
            (FALL.1, fall_current),
            (FALL.1 + step, 0.0),
        ];
        pwl(&corners, stop)
    }

    fn charge() -> Measurement {
        Measurement::Charge {
            input_node: "A".to_string(),
            source: "VA".to_string(),
            edges: edges(RISE, FALL),
            vdd: VDD,
        }
    }

    fn capacitances(figures: Figures) -> Vec<(Edge, f64)> {
        match figures {
            Figures::Charge(list) => list,
            other => panic!("{:?}", other),
        }
    }

    #[test]
    fn ideal_capacitor_charge() {
        let input = input_ramps(RISE, FALL, STOP);
        for c in [2.0e-15, 4.0e-15] {
            let list = capacitances(measure_charge(&charge(), &input, &capacitor_current(c, STOP), STOP).unwrap());
            assert_eq!(list.len(), 2);
            assert_eq!((list[0].0, list[1].0), (Edge::Rise, Edge::Fall));
            for (_, value) in list {
                assert!(((value - c) / c).abs() < 1e-6, "{value} against {c}");
            }
        }
    }

    #[test]
    fn charge_of_the_wrong_sign_fails() {
        let input = input_ramps(RISE, FALL, STOP);
        let mut current = capacitor_current(2.0e-15, STOP);
        current.values.iter_mut().for_each(|value| *value = -*value);
        let error = measure_charge(&charge(), &input, &current, STOP).unwrap_err();
        assert!(matches!(&error, MeasureError::Failed(text) if text.contains("wrong sign")), "{error:?}");
    }

    #[test]
    fn swapped_input_edges_fail() {
        // The measurement expects a rise first but the input falls first
        let input = pwl(&[(0.0, VDD), (RISE.0, VDD), (RISE.1, 0.0), (FALL.0, 0.0), (FALL.1, VDD)], STOP);
        assert!(measure_charge(&charge(), &input, &capacitor_current(2.0e-15, STOP), STOP).is_err());
    }

    #[test]
    fn garbled_charge_inputs_fail() {
        let input = input_ramps(RISE, FALL, STOP);
        let mut current = capacitor_current(2.0e-15, STOP);
        current.values.pop();
        assert!(measure_charge(&charge(), &input, &current, STOP).is_err());
        let mut current = capacitor_current(2.0e-15, STOP);
        current.values[100] = f64::NAN;
        assert!(measure_charge(&charge(), &input, &current, STOP).is_err());
        let mut current = capacitor_current(2.0e-15, STOP);
        current.time[101] = current.time[100];
        assert!(measure_charge(&charge(), &input, &current, STOP).is_err());
        let tiny = Waveform { time: vec![0.0], values: vec![0.0] };
        assert!(measure_charge(&charge(), &input, &tiny, STOP).is_err());
    }

    // DISPATCH

    #[test]
    fn measure_fetches_lowercase_vectors() {
        let input = input_ramps(RISE, FALL, STOP);
        let output = inverter_output();
        let current = capacitor_current(2.0e-15, STOP);
        let vectors = |name: &str| match name {
            "v(a)" => Some(input.clone()),
            "v(y)" => Some(output.clone()),
            "va#branch" => Some(current.clone()),
            _ => None,
        };
        let figures = edge_figures(measure(&arc(1.0, RISE, FALL), &vectors, STOP).unwrap());
        assert!(close(figures[0].delay, 100.0 * PS));
        let list = capacitances(measure(&charge(), &vectors, STOP).unwrap());
        assert!(((list[1].1 - 2.0e-15) / 2.0e-15).abs() < 1e-6);
    }

    #[test]
    fn a_trace_keeps_settled_nodes_and_refuses_an_unsettled_one() {
        let input = input_ramps(RISE, (3.0 * NS, 4.9 * NS), STOP);
        let output = inverter_output();
        let trace = Measurement::Trace { nodes: vec!["A".into(), "Y".into()], start: 0.5 * NS, vdd: VDD };
        let vectors = |name: &str| match name {
            "v(a)" => Some(input.clone()),
            "v(y)" => Some(output.clone()),
            _ => None,
        };
        let Figures::Trace { time, values } = measure(&trace, &vectors, STOP).unwrap() else { panic!("not a trace") };
        assert_eq!(time, input.time);
        assert_eq!(values, [input.values.clone(), output.values.clone()]);
        let error = measure(&trace, &vectors, 4.0 * NS).unwrap_err();
        assert!(matches!(&error, MeasureError::Unsettled(text) if text.starts_with("A at")), "{error:?}");
    }

    #[test]
    fn arcs_measure_each_pair_and_fail_with_any() {
        let input = input_ramps(RISE, FALL, STOP);
        let output = inverter_output();
        let late = pwl(&[(0.0, VDD), (1.15 * NS, VDD), (1.35 * NS, 0.0), (3.02 * NS, 0.0), (3.22 * NS, VDD)], STOP);
        let vectors = |name: &str| match name {
            "v(a)" => Some(input.clone()),
            "v(y)" => Some(output.clone()),
            "v(z)" => Some(late.clone()),
            _ => None,
        };
        let Measurement::Arc { input_node, edges, vdd, thresholds, .. } = arc(1.0, RISE, FALL) else { panic!() };
        let pair = |output_node: &str| Measurement::Arc {
            input_node: input_node.clone(),
            output_node: output_node.to_string(),
            edges: edges.clone(),
            vdd,
            thresholds: thresholds.clone(),
        };
        let Figures::Arcs(list) = measure(&Measurement::Arcs(vec![pair("Y"), pair("Z")]), &vectors, STOP).unwrap()
        else {
            panic!("not arcs")
        };
        let delays: Vec<f64> = list.into_iter().map(|figures| edge_figures(figures)[0].delay).collect();
        assert!(close(delays[0], 100.0 * PS) && close(delays[1], 200.0 * PS), "{delays:?}");
        assert!(measure(&Measurement::Arcs(vec![pair("Y"), pair("W")]), &vectors, STOP).is_err());
        assert!(measure(&Measurement::Arcs(vec![charge()]), &vectors, STOP).is_err());
    }

    // RELEASE OF A HELD OUTPUT

    const RELEASE_STOP: f64 = 400.0 * PS;

    /// The enable rising from 10 to 110 ps (input crossing at 60 ps), and a driver current of
    /// `on` amperes that falls linearly from 80 ps to zero at 180 ps, then stays at `left`.
    fn release_case(on: f64, left: f64) -> (Measurement, Waveform, Waveform) {
        let measurement = Measurement::Release {
            input_node: "te_b".to_string(),
            source: "vhold_z".to_string(),
            edges: vec![InputEdge { edge: Edge::Rise, start: 10.0 * PS, end: 110.0 * PS }],
            vdd: VDD,
            thresholds: twenty_eighty(),
            fraction: 0.1,
        };
        let input = pwl(&[(0.0, 0.0), (10.0 * PS, 0.0), (110.0 * PS, VDD)], RELEASE_STOP);
        let current = pwl(&[(0.0, on), (80.0 * PS, on), (180.0 * PS, left), (RELEASE_STOP, left)], RELEASE_STOP);
        (measurement, input, current)
    }

    #[test]
    fn release_delay_by_hand_and_its_edge_from_the_current_sign() {
        // 10 % of the on current is reached 90 ps into the 100 ps fall: 170 ps, 110 ps after the input crossing
        for (on, edge) in [(-351e-6, Edge::Rise), (122e-6, Edge::Fall)] {
            let (measurement, input, current) = release_case(on, 0.0);
            let figures = edge_figures(measure_release(&measurement, &input, &current, RELEASE_STOP).unwrap());
            assert_eq!(figures.len(), 1);
            assert!(close(figures[0].delay, 110.0 * PS), "{figures:?}");
            assert_eq!(figures[0].output_edge, edge, "a source that supplies the current holds a low output");
            assert_eq!(figures[0].slew, 0.0);
        }
    }

    #[test]
    fn release_needs_a_driver_that_is_on_and_then_off() {
        // an on current just past the least that counts, both ways
        let (measurement, input, current) = release_case(-1.01e-6, 0.0);
        assert!(measure_release(&measurement, &input, &current, RELEASE_STOP).is_ok());
        let (measurement, input, current) = release_case(-0.99e-6, 0.0);
        assert!(matches!(measure_release(&measurement, &input, &current, RELEASE_STOP), Err(MeasureError::Failed(_))));

        // at the stop time the current must be within 1 % of zero, else the window is too short
        let (measurement, input, current) = release_case(-351e-6, -0.009 * 351e-6);
        assert!(measure_release(&measurement, &input, &current, RELEASE_STOP).is_ok());
        let (measurement, input, current) = release_case(-351e-6, -0.011 * 351e-6);
        let error = measure_release(&measurement, &input, &current, RELEASE_STOP).unwrap_err();
        assert!(matches!(error, MeasureError::Unsettled(_)), "{error:?}");
    }

    #[test]
    fn release_current_coming_back_or_garbled_fails() {
        let (measurement, input, _) = release_case(-351e-6, 0.0);
        let bump = pwl(
            &[(0.0, -351e-6), (80.0 * PS, -351e-6), (150.0 * PS, 0.0), (200.0 * PS, -100e-6), (250.0 * PS, 0.0)],
            RELEASE_STOP,
        );
        assert!(measure_release(&measurement, &input, &bump, RELEASE_STOP).is_err());
        let short = Waveform { time: vec![0.0], values: vec![-351e-6] };
        assert!(measure_release(&measurement, &input, &short, RELEASE_STOP).is_err());
        let Measurement::Release { input_node, source, edges, vdd, thresholds, .. } = measurement.clone() else {
            panic!()
        };
        let (_, input, current) = release_case(-351e-6, 0.0);
        for fraction in [0.0, 1.0, f64::NAN] {
            let odd = Measurement::Release {
                input_node: input_node.clone(),
                source: source.clone(),
                edges: edges.clone(),
                vdd,
                thresholds: thresholds.clone(),
                fraction,
            };
            assert!(measure_release(&odd, &input, &current, RELEASE_STOP).is_err(), "fraction {fraction}");
        }
        let only_input = |name: &str| (name == "v(te_b)").then(|| input.clone());
        let error = measure(&measurement, &only_input, RELEASE_STOP).unwrap_err();
        assert_eq!(error, MeasureError::Failed("missing vector vhold_z#branch".to_string()));
    }

    #[test]
    fn missing_vector_fails() {
        let input = input_ramps(RISE, FALL, STOP);
        let only_input = |name: &str| (name == "v(a)").then(|| input.clone());
        let error = measure(&arc(1.0, RISE, FALL), &only_input, STOP).unwrap_err();
        assert_eq!(error, MeasureError::Failed("missing vector v(y)".to_string()));
        let error = measure(&charge(), &only_input, STOP).unwrap_err();
        assert_eq!(error, MeasureError::Failed("missing vector va#branch".to_string()));
    }
}
