use serde::Serialize;

use crate::reduce::{grow, Grown, Method};
use crate::reduce::{interpolate, normalised_error, reduced_tables};
use crate::reduce::{kit_grid, Bound, Dense, Grid, Objective};

// HELD-OUT ERROR

/// The worst normalised error an arc may have on held-out points.
pub const GATE: f64 = 1.0;

#[derive(Clone, Debug, PartialEq)]
pub struct FreshPoint {
    pub slew: f64,
    pub load: f64,
    pub values: Vec<f64>,
}

#[derive(Clone, Debug, Serialize)]
pub struct GridReport {
    pub grid: String,
    pub size: [usize; 2],
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub dense_points: usize,
    pub dense_worst: f64,
    pub dense_sum: f64,
    pub fresh_points: usize,
    pub fresh_worst: f64,
    pub dense_worst_at: [f64; 2],
    pub fresh_worst_at: [f64; 2],
    pub worst: f64,
    pub growth_met: Option<bool>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct HeldOut {
    pub count: usize,
    pub worst: f64,
    pub sum: f64,
    pub worst_at: [f64; 2],
}

impl HeldOut {
    fn new() -> HeldOut {
        HeldOut { count: 0, worst: 0.0, sum: 0.0, worst_at: [f64::NAN, f64::NAN] }
    }

    fn add(&mut self, error: f64, slew: f64, load: f64) -> Result<(), String> {
        if !error.is_finite() {
            return Err("held-out error is not finite".to_string());
        }
        self.count += 1;
        self.sum += error;
        if error > self.worst || self.count == 1 {
            self.worst = error;
            self.worst_at = [slew, load];
        }
        Ok(())
    }
}

/// Error of a reduced table at one point, worst over the surfaces.
pub fn point_error(
    bound: &Bound,
    slews: &[f64],
    loads: &[f64],
    tables: &[Vec<Vec<f64>>],
    slew: f64,
    load: f64,
    measured: &[f64],
) -> Result<f64, String> {
    if measured.len() != tables.len() || measured.is_empty() {
        return Err(format!("held-out point has {} values for {} surfaces", measured.len(), tables.len()));
    }
    let mut worst = 0.0f64;
    for (table, &value) in tables.iter().zip(measured) {
        if !value.is_finite() {
            return Err(format!("held-out point at slew {slew} load {load} has a non-finite value"));
        }
        let error = normalised_error(bound, interpolate(slews, loads, table, slew, load), value);
        if !error.is_finite() {
            return Err(format!("held-out error at slew {slew} load {load} is not finite"));
        }
        worst = worst.max(error);
    }
    Ok(worst)
}

/// Errors of a grid at the dense points it did not keep.
pub fn dense_held_out(dense: &Dense, bound: &Bound, grid: &Grid) -> Result<HeldOut, String> {
    let tables = reduced_tables(dense, grid);
    let slews: Vec<f64> = grid.rows.iter().map(|&row| dense.slews[row]).collect();
    let loads: Vec<f64> = grid.cols.iter().map(|&col| dense.loads[col]).collect();
    let mut held = HeldOut::new();
    for row in 0..dense.slews.len() {
        for col in 0..dense.loads.len() {
            if grid.rows.contains(&row) && grid.cols.contains(&col) {
                continue;
            }
            let measured: Vec<f64> = dense.surfaces.iter().map(|surface| surface[row][col]).collect();
            let error = point_error(bound, &slews, &loads, &tables, dense.slews[row], dense.loads[col], &measured)?;
            held.add(error, dense.slews[row], dense.loads[col])?;
        }
    }
    Ok(held)
}

/// Errors of a grid at fresh points that no reduction saw.
pub fn fresh_held_out(dense: &Dense, bound: &Bound, grid: &Grid, fresh: &[FreshPoint]) -> Result<HeldOut, String> {
    let tables = reduced_tables(dense, grid);
    let slews: Vec<f64> = grid.rows.iter().map(|&row| dense.slews[row]).collect();
    let loads: Vec<f64> = grid.cols.iter().map(|&col| dense.loads[col]).collect();
    let mut held = HeldOut::new();
    for point in fresh {
        let error = point_error(bound, &slews, &loads, &tables, point.slew, point.load, &point.values)?;
        held.add(error, point.slew, point.load)?;
    }
    Ok(held)
}

fn grid_report(
    label: &str,
    dense: &Dense,
    bound: &Bound,
    grid: &Grid,
    fresh: &[FreshPoint],
    growth_met: Option<bool>,
) -> Result<GridReport, String> {
    let dense_errors = dense_held_out(dense, bound, grid)?;
    let fresh_errors = fresh_held_out(dense, bound, grid, fresh)?;
    if fresh_errors.count == 0 {
        return Err("no fresh points, so the held-out gate cannot run".to_string());
    }
    Ok(GridReport {
        grid: label.to_string(),
        size: [grid.rows.len(), grid.cols.len()],
        slews: grid.rows.iter().map(|&row| dense.slews[row]).collect(),
        loads: grid.cols.iter().map(|&col| dense.loads[col]).collect(),
        dense_points: dense_errors.count,
        dense_worst: dense_errors.worst,
        dense_sum: dense_errors.sum,
        fresh_points: fresh_errors.count,
        fresh_worst: fresh_errors.worst,
        dense_worst_at: dense_errors.worst_at,
        fresh_worst_at: fresh_errors.worst_at,
        worst: dense_errors.worst.max(fresh_errors.worst),
        growth_met,
    })
}

/// The grid that the library is written with: the full grid if it meets the gate, else the
/// fast grid if that does, else none.
pub fn choose(full: &GridReport, fast: &GridReport) -> Option<&'static str> {
    if full.worst <= GATE {
        Some("full")
    } else if fast.worst <= GATE {
        Some("fast")
    } else {
        None
    }
}

fn first_tried(grown: &Grown) -> Result<&Grid, String> {
    grown.tried.first().map(|attempt| &attempt.grid).ok_or_else(|| "growth tried no size".to_string())
}

/// Reduces an arc's dense surfaces three ways and scores each at held-out points. Returns the
/// grid to write with its label and worst error, and every grid's report. The full and fast
/// grids are also reported at the kit's size before growth, so that the three grids can be
/// compared at equal size.
pub fn reduce_and_verify(
    dense: &Dense,
    bound: &Bound,
    fresh: &[FreshPoint],
    kit_slews: &[f64],
    kit_loads: &[f64],
    largest: usize,
    objective: Objective,
) -> Result<(String, f64, Grid, Vec<GridReport>), String> {
    let kit = kit_grid(dense, kit_slews, kit_loads)?;
    let start = kit.rows.len().min(kit.cols.len());
    let full = grow(dense, bound, start, largest, crate::reduce::grow::GROWTH_TARGET, objective, Method::Full)?;
    let fast = grow(dense, bound, start, largest, crate::reduce::grow::GROWTH_TARGET, objective, Method::Fast)?;

    let mut reports = vec![
        grid_report("kit", dense, bound, &kit, fresh, None)?,
        grid_report("full_at_kit_size", dense, bound, first_tried(&full)?, fresh, None)?,
        grid_report("fast_at_kit_size", dense, bound, first_tried(&fast)?, fresh, None)?,
    ];
    let full_report = grid_report("full", dense, bound, &full.chosen().grid, fresh, Some(full.met))?;
    let fast_report = grid_report("fast", dense, bound, &fast.chosen().grid, fresh, Some(fast.met))?;
    let (label, worst, grid) = match choose(&full_report, &fast_report) {
        Some("full") => ("full", full_report.worst, full.chosen().grid.clone()),
        Some(_) => ("fast", fast_report.worst, fast.chosen().grid.clone()),
        None => {
            let worst = full_report.worst.min(fast_report.worst);
            ("none", worst, full.chosen().grid.clone())
        }
    };
    reports.push(full_report);
    reports.push(fast_report);
    Ok((label.to_string(), worst, grid, reports))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn report(worst: f64) -> GridReport {
        GridReport {
            grid: String::new(),
            size: [2, 2],
            slews: vec![],
            loads: vec![],
            dense_points: 1,
            dense_worst: worst,
            dense_sum: worst,
            fresh_points: 1,
            fresh_worst: worst,
            dense_worst_at: [0.0, 0.0],
            fresh_worst_at: [0.0, 0.0],
            worst,
            growth_met: None,
        }
    }

    #[test]
    fn gate_just_past_the_bound() {
        assert_eq!(choose(&report(1.0), &report(5.0)), Some("full"));
        assert_eq!(choose(&report(1.0001), &report(0.5)), Some("fast"));
        assert_eq!(choose(&report(1.0001), &report(1.0001)), None);
    }

    fn plane() -> Dense {
        // a bilinear surface is exact under interpolation, so errors come only from the bend
        let slews = vec![0.01, 0.1, 1.0];
        let loads = vec![0.001, 0.01, 0.1];
        let mut surface = vec![vec![0.0; 3]; 3];
        for (row, slew) in slews.iter().enumerate() {
            for (col, load) in loads.iter().enumerate() {
                surface[row][col] = 0.02 + 0.5 * slew + 3.0 * load;
            }
        }
        Dense { slews, loads, surfaces: vec![surface] }
    }

    #[test]
    fn held_out_worst_in_both_orders() {
        let dense = plane();
        let bound = Bound { pct: 5.0, floor: 0.002 };
        let grid = Grid { rows: vec![0, 2], cols: vec![0, 2] };
        let exact = 0.02 + 0.5 * 0.5 + 3.0 * 0.05;
        let high = FreshPoint { slew: 0.5, load: 0.05, values: vec![exact * 1.2] };
        let near = 0.02 + 0.5 * 0.2 + 3.0 * 0.02;
        let low = FreshPoint { slew: 0.2, load: 0.02, values: vec![near * 1.01] };
        let first = fresh_held_out(&dense, &bound, &grid, &[high.clone(), low.clone()]).unwrap();
        let second = fresh_held_out(&dense, &bound, &grid, &[low, high]).unwrap();
        assert_eq!(first.worst, second.worst);
        assert_eq!(first.worst_at, [0.5, 0.05]);
        assert_eq!(second.worst_at, [0.5, 0.05]);
        // by hand: |1.2 m - m| / (0.05 * 1.2 m) = 0.2 / 0.06
        assert!((first.worst - 0.2 / 0.06).abs() < 1e-9, "{}", first.worst);
        assert_eq!(first.count, 2);
    }

    #[test]
    fn dense_points_not_kept_are_counted() {
        let dense = plane();
        let bound = Bound { pct: 5.0, floor: 0.002 };
        let grid = Grid { rows: vec![0, 2], cols: vec![0, 2] };
        let held = dense_held_out(&dense, &bound, &grid).unwrap();
        assert_eq!(held.count, 5);
        assert!(held.worst < 1e-9);
    }

    #[test]
    fn garbled_held_out_point_fails() {
        let dense = plane();
        let bound = Bound { pct: 5.0, floor: 0.002 };
        let grid = Grid { rows: vec![0, 2], cols: vec![0, 2] };
        let nan = FreshPoint { slew: 0.5, load: 0.05, values: vec![f64::NAN] };
        assert!(fresh_held_out(&dense, &bound, &grid, &[nan]).is_err());
        let short = FreshPoint { slew: 0.5, load: 0.05, values: vec![] };
        assert!(fresh_held_out(&dense, &bound, &grid, &[short]).is_err());
        assert!(grid_report("kit", &dense, &bound, &grid, &[], None).is_err());
    }
}
