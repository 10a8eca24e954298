mod fast;
mod full;
mod grid;
pub mod grow;
mod score;

pub use fast::{band_score, fast, fast_axis, Axis};
pub use full::{check_traced, full, full_from, traceback, FullResult, StepTable};
pub use grid::{dense_axis, kit_grid};
pub use grow::{grow, Attempt, Grown, Method};
pub use score::{
    fresh_point_errors, interpolate, normalised_error, point_errors, rect_score, reduced_tables, table_error,
    RectScores,
};

// DATA MODEL

/// Measured surfaces of one arc on the dense grid.
#[derive(Clone, Debug, PartialEq)]
pub struct Dense {
    pub slews: Vec<f64>,              // N, increasing, axis 1
    pub loads: Vec<f64>,              // M, increasing, axis 2
    pub surfaces: Vec<Vec<Vec<f64>>>, // [surface][i][j], every surface N x M
}

/// Acceptance bound: a point is at the bound when its error reaches
/// max(pct / 100 * |measured|, floor).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bound {
    pub pct: f64,
    pub floor: f64, // in the surface's own unit
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Score {
    pub worst: f64,
    pub sum: f64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Objective {
    Max,
    Sum,
}

/// Kept indices into the dense axes.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Grid {
    pub rows: Vec<usize>,
    pub cols: Vec<usize>,
}

impl Score {
    pub const ZERO: Score = Score { worst: 0.0, sum: 0.0 };

    pub fn combine(self, other: Score) -> Score {
        Score { worst: self.worst.max(other.worst), sum: self.sum + other.sum }
    }

    pub fn is_finite(&self) -> bool {
        self.worst.is_finite() && self.sum.is_finite()
    }
}

impl Objective {
    /// True when `a` is strictly better than `b`.
    pub fn better(self, a: Score, b: Score) -> bool {
        match self {
            Objective::Max => a.worst < b.worst || (a.worst == b.worst && a.sum < b.sum),
            Objective::Sum => a.sum < b.sum,
        }
    }
}

// INPUT CHECKS

fn check_axis(name: &str, axis: &[f64]) -> Result<(), String> {
    if axis.len() < 2 {
        return Err(format!("{name} axis has {} values, at least 2 needed", axis.len()));
    }
    if let Some(value) = axis.iter().find(|v| !v.is_finite()) {
        return Err(format!("{name} axis holds a non-finite value {value}"));
    }
    if let Some(pair) = axis.windows(2).find(|pair| pair[1] <= pair[0]) {
        return Err(format!("{name} axis is not strictly increasing ({} then {})", pair[0], pair[1]));
    }
    Ok(())
}

pub(crate) fn check_dense(d: &Dense) -> Result<(), String> {
    check_axis("slew", &d.slews)?;
    check_axis("load", &d.loads)?;
    if d.surfaces.is_empty() {
        return Err("no surface to score".into());
    }
    let (n, m) = (d.slews.len(), d.loads.len());
    for (s, surface) in d.surfaces.iter().enumerate() {
        if surface.len() != n {
            return Err(format!("surface {s} has {} rows, the slew axis {n}", surface.len()));
        }
        for (i, row) in surface.iter().enumerate() {
            if row.len() != m {
                return Err(format!("surface {s} row {i} has {} values, the load axis {m}", row.len()));
            }
            if let Some(j) = row.iter().position(|v| !v.is_finite()) {
                return Err(format!("surface {s} holds a non-finite value at ({i}, {j})"));
            }
        }
    }
    Ok(())
}

pub(crate) fn check_bound(b: &Bound) -> Result<(), String> {
    if !(b.pct.is_finite() && b.pct >= 0.0) {
        return Err(format!("bound percentage {} must be finite and not negative", b.pct));
    }
    if !(b.floor.is_finite() && b.floor > 0.0) {
        return Err(format!("bound floor {} must be finite and positive", b.floor));
    }
    Ok(())
}

pub(crate) fn check_size(d: &Dense, size: usize) -> Result<(), String> {
    let (n, m) = (d.slews.len(), d.loads.len());
    if size < 2 {
        return Err(format!("reduced size {size} is below 2"));
    }
    if size > n || size > m {
        return Err(format!("reduced size {size} exceeds the dense grid {n} x {m}"));
    }
    Ok(())
}

/// Strictly increasing, first 0 and last `len - 1`.
pub(crate) fn check_indices(name: &str, indices: &[usize], len: usize) -> Result<(), String> {
    if indices.len() < 2 {
        return Err(format!("{name} indices {indices:?} hold fewer than 2 values"));
    }
    let last = len.checked_sub(1).ok_or_else(|| format!("{name} axis is empty"))?;
    if indices[0] != 0 || indices[indices.len() - 1] != last {
        return Err(format!("{name} indices {indices:?} do not span 0 to {last}"));
    }
    if indices.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(format!("{name} indices {indices:?} are not strictly increasing"));
    }
    Ok(())
}

pub(crate) fn check_grid(d: &Dense, g: &Grid) -> Result<(), String> {
    check_indices("row", &g.rows, d.slews.len())?;
    check_indices("column", &g.cols, d.loads.len())
}

#[cfg(test)]
pub(crate) mod testing {
    use super::Dense;

    pub struct XorShift(pub u64);

    impl XorShift {
        pub fn next(&mut self) -> u64 {
            self.0 ^= self.0 << 13;
            self.0 ^= self.0 >> 7;
            self.0 ^= self.0 << 17;
            self.0
        }

        /// Uniform in [0, 1).
        pub fn unit(&mut self) -> f64 {
            (self.next() >> 11) as f64 / (1u64 << 53) as f64
        }
    }

    /// Smooth delay-like surfaces with some noise and a bend, on uneven axes.
    pub fn random_dense(rng: &mut XorShift, n: usize, m: usize, surfaces: usize) -> Dense {
        let mut slews = vec![0.01];
        for _ in 1..n {
            let last = *slews.last().unwrap();
            slews.push(last * (1.2 + rng.unit()));
        }
        let mut loads = vec![0.0005];
        for _ in 1..m {
            let last = *loads.last().unwrap();
            loads.push(last * (1.2 + rng.unit()));
        }
        let mut all = Vec::new();
        for _ in 0..surfaces {
            let a = 20.0 + 40.0 * rng.unit();
            let b = 0.5 + rng.unit();
            let c = 500.0 + 3000.0 * rng.unit();
            let mut surface = Vec::new();
            for &x in &slews {
                let mut row = Vec::new();
                for &y in &loads {
                    let bend = (x * y * 1e3).sqrt() * 40.0;
                    row.push(a + b * x * 100.0 + c * y + bend + 3.0 * rng.unit());
                }
                surface.push(row);
            }
            all.push(surface);
        }
        Dense { slews, loads, surfaces: all }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn objectives_compare_in_both_orders() {
        let low = Score { worst: 0.9, sum: 50.0 };
        let high = Score { worst: 1.1, sum: 10.0 };
        assert!(Objective::Max.better(low, high));
        assert!(!Objective::Max.better(high, low));
        assert!(Objective::Sum.better(high, low));
        assert!(!Objective::Sum.better(low, high));

        let tied = Score { worst: 0.9, sum: 40.0 };
        assert!(Objective::Max.better(tied, low));
        assert!(!Objective::Max.better(low, tied));
        assert!(!Objective::Max.better(low, low));
        assert_eq!(low.combine(high), Score { worst: 1.1, sum: 60.0 });
        assert_eq!(high.combine(low), Score { worst: 1.1, sum: 60.0 });
    }
}
