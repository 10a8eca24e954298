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
