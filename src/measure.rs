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
    Arc {
        input_node: String,
        output_node: String,
        edges: Vec<InputEdge>,
        vdd: f64,
        thresholds: Thresholds,
    },
    /// Charge delivered by a voltage source over each input edge (window from the edge's
    /// start to the next edge's start, or the stop time), divided by the swing.
    Charge {
        input_node: String,
        source: String,
        edges: Vec<InputEdge>,
        vdd: f64,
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
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum MeasureError {
    /// Output not within 1 % of a rail before the second edge or at the stop time.
    Unsettled(String),
    /// No crossing, a crossing back, or a garbled waveform.
    Failed(String),
}

// STAND-IN MEASUREMENT

fn crossing(wave: &Waveform, level: f64, from: f64) -> Option<(f64, Edge)> {
    for index in 1..wave.time.len() {
        if wave.time[index] < from {
            continue;
        }
        let (v0, v1) = (wave.values[index - 1] - level, wave.values[index] - level);
        if v0 == 0.0 || v0.signum() != v1.signum() {
            let (t0, t1) = (wave.time[index - 1], wave.time[index]);
            let time = if v1 == v0 { t0 } else { t0 + (t1 - t0) * (-v0) / (v1 - v0) };
            let edge = if v1 > v0 { Edge::Rise } else { Edge::Fall };
            return Some((time, edge));
        }
    }
    None
}

pub fn measure(m: &Measurement, vectors: &dyn Fn(&str) -> Option<Waveform>, _stop: f64) -> Result<Figures, MeasureError> {
    let Measurement::Arc { input_node, output_node, edges, vdd, .. } = m else {
        return Err(MeasureError::Failed("only arcs are measured here".into()));
    };
    let input = vectors(&format!("v({input_node})")).ok_or_else(|| MeasureError::Failed(format!("no vector v({input_node})")))?;
    let output = vectors(&format!("v({output_node})")).ok_or_else(|| MeasureError::Failed(format!("no vector v({output_node})")))?;
    let mut figures = Vec::new();
    for edge in edges {
        let (input_time, _) = crossing(&input, vdd / 2.0, edge.start).ok_or_else(|| MeasureError::Failed("no input crossing".into()))?;
        let (output_time, output_edge) =
            crossing(&output, vdd / 2.0, edge.start).ok_or_else(|| MeasureError::Failed("no output crossing".into()))?;
        let low = crossing(&output, vdd * 0.2, edge.start).map(|found| found.0);
        let high = crossing(&output, vdd * 0.8, edge.start).map(|found| found.0);
        let slew = match (low, high) {
            (Some(low), Some(high)) => (high - low).abs() / 0.6,
            _ => return Err(MeasureError::Failed("no slew crossings".into())),
        };
        figures.push(EdgeFigures { input_edge: edge.edge, output_edge, delay: output_time - input_time, slew });
    }
    Ok(Figures::Arc(figures))
}
