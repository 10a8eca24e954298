use serde::{Deserialize, Serialize};

use crate::measure::{Figures, Measurement};

pub mod cache;
pub mod ffi;
pub mod pool;
pub mod session;
pub mod worker;

pub use cache::{Cache, KeyContext};
pub use pool::{Pool, Task};
pub use session::Session;

// SHARED TYPES

/// One simulation point: the commands that ngspice runs after the circuit is loaded.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Point {
    /// `alter` commands, fully resolved (for example `alter cload 1.5e-15`).
    pub alters: Vec<String>,
    /// Transient step and stop time, seconds; `max_step` bounds the internal step.
    pub step: f64,
    pub stop: f64,
    pub max_step: f64,
    pub measurement: Measurement,
}

/// A circuit as loaded once per worker and cell: the full deck text (title line first,
/// `.lib` and netlist inlined or included, no `.tran` and no `.end` control needed).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Circuit {
    pub name: String,
    pub text: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub enum PointError {
    /// ngspice rejected the circuit or the run; cached as a failure.
    Rejected(String),
    /// The transient needed more accepted time points than the limit; never cached.
    CountLimit(String),
    /// The worker exited; never cached.
    WorkerExit(String),
    /// Not settled within the window; the caller re-runs with a longer window.
    Unsettled(String),
    /// Measurement found no crossing or a crossing back.
    Measure(String),
}

pub type PointResult = Result<Figures, PointError>;

/// Count limits of the simulations; they enter every cache key.
#[derive(Clone, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub struct Limits {
    pub max_points: usize,       // accepted time points in one transient
    pub max_worker_exits: usize, // over the life of the pool
    pub tries: usize,            // a point fails after this many worker exits or count limits
}
