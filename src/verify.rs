use serde::Serialize;

use crate::reduce::grow::GROWTH_TARGET;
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
    pub dense_worst: Option<f64>, // None when the grid keeps every dense point
    pub dense_sum: Option<f64>,
    pub fresh_points: usize,
    pub fresh_worst: f64,
    pub dense_worst_at: Option<[f64; 2]>,
    pub fresh_worst_at: [f64; 2],
    pub worst: f64, // the figure the gate reads
    pub growth_met: Option<bool>,
    pub table_worst: Vec<f64>, // of each surface alone, at the same held-out points
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct HeldOut {
    pub count: usize,
    pub worst: f64,
    pub sum: f64,
    pub worst_at: [f64; 2],
}

impl HeldOut {
    // The worst starts as NaN so that an empty set can never read as a pass.
    fn new() -> HeldOut {
        HeldOut { count: 0, worst: f64::NAN, sum: 0.0, worst_at: [f64::NAN, f64::NAN] }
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

/// Worst error of each surface alone, over the dense points that the grid did not keep and
/// the fresh points.
pub fn table_worst(dense: &Dense, bound: &Bound, grid: &Grid, fresh: &[FreshPoint]) -> Result<Vec<f64>, String> {
    let tables = reduced_tables(dense, grid);
    let slews: Vec<f64> = grid.rows.iter().map(|&row| dense.slews[row]).collect();
    let loads: Vec<f64> = grid.cols.iter().map(|&col| dense.loads[col]).collect();
    let mut worst = vec![0.0f64; tables.len()];
    let mut points: Vec<(f64, f64, Vec<f64>)> = Vec::new();
    for row in 0..dense.slews.len() {
        for col in 0..dense.loads.len() {
            if !(grid.rows.contains(&row) && grid.cols.contains(&col)) {
                let measured = dense.surfaces.iter().map(|surface| surface[row][col]).collect();
                points.push((dense.slews[row], dense.loads[col], measured));
            }
        }
    }
    points.extend(fresh.iter().map(|point| (point.slew, point.load, point.values.clone())));
    for (slew, load, measured) in &points {
        for (surface, table) in tables.iter().enumerate() {
            let one = point_error(
                bound,
                &slews,
                &loads,
                std::slice::from_ref(table),
                *slew,
                *load,
                &measured[surface..=surface],
            )?;
            worst[surface] = worst[surface].max(one);
        }
    }
    Ok(worst)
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
    if fresh_errors.count == 0 && dense_errors.count == 0 {
        return Err(format!(
            "{label} grid keeps every dense point and there are no fresh points, so its held-out check cannot run"
        ));
    }
    if fresh_errors.count == 0 {
        return Err(format!("{label} grid: no fresh points, so the held-out gate cannot run"));
    }

    // A grid that keeps every dense point is gated on the fresh points alone.
    let held = dense_errors.count > 0;
    let dense_worst = held.then_some(dense_errors.worst);
    Ok(GridReport {
        grid: label.to_string(),
        size: [grid.rows.len(), grid.cols.len()],
        slews: grid.rows.iter().map(|&row| dense.slews[row]).collect(),
        loads: grid.cols.iter().map(|&col| dense.loads[col]).collect(),
        dense_points: dense_errors.count,
        dense_worst,
        dense_sum: held.then_some(dense_errors.sum),
        fresh_points: fresh_errors.count,
        fresh_worst: fresh_errors.worst,
        dense_worst_at: held.then_some(dense_errors.worst_at),
        fresh_worst_at: fresh_errors.worst_at,
        worst: dense_worst.map_or(fresh_errors.worst, |worst| worst.max(fresh_errors.worst)),
        growth_met,
        table_worst: table_worst(dense, bound, grid, fresh)?,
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

/// Worst error given for an arc that neither grid can write: the lesser of the two.
pub fn left_out_worst(full: &GridReport, fast: &GridReport) -> f64 {
    if fast.worst < full.worst {
        fast.worst
    } else {
        full.worst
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

    // Reduced grids are square. A kit table that is not square starts them at its larger
    // side, so that no reduced grid is coarser than the kit on either axis.
    let start = kit.rows.len().max(kit.cols.len());
    let (rows, cols) = (dense.slews.len(), dense.loads.len());
    if start > rows.min(cols) {
        return Err(format!(
            "kit table is {} x {}, so the reduced grids start at {start} per axis, past the dense grid {rows} x {cols}",
            kit.rows.len(),
            kit.cols.len()
        ));
    }
    let full = grow(dense, bound, start, largest, GROWTH_TARGET, objective, Method::Full)?;
    let fast = grow(dense, bound, start, largest, GROWTH_TARGET, objective, Method::Fast)?;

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
        None => ("none", left_out_worst(&full_report, &fast_report), full.chosen().grid.clone()),
    };
    reports.push(full_report);
    reports.push(fast_report);
    Ok((label.to_string(), worst, grid, reports))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::reduce::{fresh_point_errors, table_error};

    fn report(worst: f64) -> GridReport {
        GridReport {
            grid: String::new(),
            size: [2, 2],
            slews: vec![],
            loads: vec![],
            dense_points: 1,
            dense_worst: Some(worst),
            dense_sum: Some(worst),
            fresh_points: 1,
            fresh_worst: worst,
            dense_worst_at: Some([0.0, 0.0]),
            fresh_worst_at: [0.0, 0.0],
            worst,
            growth_met: None,
            table_worst: vec![worst; 4],
        }
    }

    #[test]
    fn gate_just_past_the_bound() {
        assert_eq!(choose(&report(1.0), &report(5.0)), Some("full"));
        assert_eq!(choose(&report(1.0001), &report(0.5)), Some("fast"));
        assert_eq!(choose(&report(1.0001), &report(1.0001)), None);
    }

    #[test]
    fn full_grid_is_written_whenever_it_passes() {
        assert_eq!(choose(&report(0.9), &report(0.5)), Some("full"));
        assert_eq!(choose(&report(0.5), &report(0.9)), Some("full"));
        assert_eq!(choose(&report(0.7), &report(0.7)), Some("full"));
        assert_eq!(choose(&report(1.2), &report(0.9)), Some("fast"));
        assert_eq!(choose(&report(0.9), &report(1.2)), Some("full"));
        assert_eq!(choose(&report(f64::NAN), &report(f64::NAN)), None);
    }

    #[test]
    fn left_out_arc_gives_the_lesser_worst() {
        assert_eq!(left_out_worst(&report(1.3), &report(1.2)), 1.2);
        assert_eq!(left_out_worst(&report(1.2), &report(1.3)), 1.2);
        assert_eq!(left_out_worst(&report(1.25), &report(1.25)), 1.25);
    }

    fn plane() -> Dense {
        // a plane is exact under bilinear interpolation, so any error comes from the values a test sets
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
        let message = grid_report("kit", &dense, &bound, &grid, &[], None).unwrap_err();
        assert!(message.contains("no fresh points"), "{message}");
    }

    // GRID KEEPING EVERY DENSE POINT

    #[test]
    fn grid_keeping_every_dense_point_rests_on_fresh_points() {
        let dense = plane();
        let bound = Bound { pct: 5.0, floor: 0.002 };
        let every = Grid { rows: vec![0, 1, 2], cols: vec![0, 1, 2] };
        let exact = 0.02 + 0.5 * 0.5 + 3.0 * 0.05;
        let fresh = [FreshPoint { slew: 0.5, load: 0.05, values: vec![exact * 1.02] }];

        let report = grid_report("full", &dense, &bound, &every, &fresh, Some(true)).unwrap();
        assert_eq!(report.dense_points, 0);
        assert_eq!(report.dense_worst, None);
        assert_eq!(report.dense_sum, None);
        assert_eq!(report.dense_worst_at, None);
        assert_eq!(report.worst, report.fresh_worst);
        assert!((report.worst - 0.02 / (0.05 * 1.02)).abs() < 1e-9, "{report:?}");
        let json = serde_json::to_value(&report).unwrap();
        assert!(json["dense_worst"].is_null(), "{json}");
        assert!(json["dense_worst_at"].is_null(), "{json}");

        let message = grid_report("full", &dense, &bound, &every, &[], Some(true)).unwrap_err();
        assert!(message.contains("cannot run"), "{message}");
    }

    // HELD-OUT ERROR ON A CURVED SURFACE

    fn curved(slew: f64, load: f64) -> f64 {
        slew * slew * load + 3.0 * slew + load * load
    }

    // Slew and load axes of unequal spacing; the reduced grid keeps slews 0.1, 0.3, 0.7, 1.5
    // and loads 1, 2, 5, 12.
    fn curved_dense() -> (Dense, Grid) {
        let slews = vec![0.1, 0.2, 0.3, 0.45, 0.7, 1.1, 1.5];
        let loads = vec![1.0, 2.0, 3.0, 5.0, 8.0, 12.0];
        let surface = slews.iter().map(|&slew| loads.iter().map(|&load| curved(slew, load)).collect()).collect();
        let grid = Grid { rows: vec![0, 2, 4, 6], cols: vec![0, 1, 3, 5] };
        (Dense { slews, loads, surfaces: vec![surface] }, grid)
    }

    const CURVED_BOUND: Bound = Bound { pct: 5.0, floor: 0.01 };

    /// Bilinear value inside the cell [x0, x1] by [y0, y1] from the surface's own corners.
    fn by_hand(x: [f64; 2], y: [f64; 2], slew: f64, load: f64) -> f64 {
        let t = (slew - x[0]) / (x[1] - x[0]);
        let u = (load - y[0]) / (y[1] - y[0]);
        curved(x[0], y[0]) * (1.0 - t) * (1.0 - u)
            + curved(x[1], y[0]) * t * (1.0 - u)
            + curved(x[0], y[1]) * (1.0 - t) * u
            + curved(x[1], y[1]) * t * u
    }

    fn error_by_hand(interpolated: f64, measured: f64) -> f64 {
        (interpolated - measured).abs() / (0.05 * measured.abs()).max(0.01)
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1.0)
    }

    #[test]
    fn point_error_inside_a_cell_and_in_the_last_interval() {
        let (dense, grid) = curved_dense();
        let tables = reduced_tables(&dense, &grid);
        let slews = [0.1, 0.3, 0.7, 1.5];
        let loads = [1.0, 2.0, 5.0, 12.0];

        // (slew, load, slew cell, load cell): t = 0.375 and u = 1/3 in an interior cell,
        // then t = 0.75 and u = 5/7 in the last interval of both axes
        let points = [(0.45, 3.0, [0.3, 0.7], [2.0, 5.0]), (1.3, 10.0, [0.7, 1.5], [5.0, 12.0])];
        for (slew, load, x, y) in points {
            let measured = curved(slew, load);
            let interpolated = by_hand(x, y, slew, load);
            let want = error_by_hand(interpolated, measured);
            let got = point_error(&CURVED_BOUND, &slews, &loads, &tables, slew, load, &[measured]).unwrap();
            assert!(close(got, want), "({slew}, {load}): {got} against {want}");

            // swapped fractions give another value here, so the check has teeth
            let t = (slew - x[0]) / (x[1] - x[0]);
            let u = (load - y[0]) / (y[1] - y[0]);
            let swapped = by_hand(x, y, x[0] + u * (x[1] - x[0]), y[0] + t * (y[1] - y[0]));
            assert!((swapped - interpolated).abs() > 1e-3, "({slew}, {load})");
        }
    }

    #[test]
    fn table_worst_takes_each_surface_alone_in_either_order() {
        let (dense, grid) = curved_dense();
        let flat: Vec<Vec<f64>> = dense.surfaces[0].iter().map(|row| vec![1.0; row.len()]).collect();
        for surfaces in [vec![dense.surfaces[0].clone(), flat.clone()], vec![flat.clone(), dense.surfaces[0].clone()]] {
            let curved_first = surfaces[0] != flat;
            let two = Dense { surfaces, ..dense.clone() };
            let fresh = [FreshPoint { slew: 1.3, load: 10.0, values: vec![curved(1.3, 10.0), 1.0] }];
            let fresh = if curved_first {
                fresh.to_vec()
            } else {
                vec![FreshPoint { values: vec![1.0, curved(1.3, 10.0)], ..fresh[0].clone() }]
            };
            let worst = table_worst(&two, &CURVED_BOUND, &grid, &fresh).unwrap();
            let alone = Dense { surfaces: vec![dense.surfaces[0].clone()], ..dense.clone() };
            let one = [FreshPoint { slew: 1.3, load: 10.0, values: vec![curved(1.3, 10.0)] }];
            let held = dense_held_out(&alone, &CURVED_BOUND, &grid).unwrap().worst;
            let fresh_one = fresh_held_out(&alone, &CURVED_BOUND, &grid, &one).unwrap().worst;
            let (curved_at, flat_at) = if curved_first { (0, 1) } else { (1, 0) };
            assert!(close(worst[curved_at], held.max(fresh_one)), "{worst:?}");
            assert_eq!(worst[flat_at], 0.0, "a flat surface is exact between its points");
        }
        let garbled = [FreshPoint { slew: 1.3, load: 10.0, values: vec![f64::NAN] }];
        assert!(table_worst(&dense, &CURVED_BOUND, &grid, &garbled).is_err());
    }

    #[test]
    fn dense_held_out_on_a_curved_surface() {
        let (dense, grid) = curved_dense();
        let held = dense_held_out(&dense, &CURVED_BOUND, &grid).unwrap();

        let slews = [0.1, 0.3, 0.7, 1.5];
        let loads = [1.0, 2.0, 5.0, 12.0];
        let cell = |axis: &[f64], value: f64| {
            let lower = axis.iter().rposition(|&v| v <= value).unwrap().min(axis.len() - 2);
            [axis[lower], axis[lower + 1]]
        };
        let mut count = 0;
        let mut worst = 0.0f64;
        let mut worst_at = [0.0; 2];
        let mut sum = 0.0;
        for (row, &slew) in dense.slews.iter().enumerate() {
            for (col, &load) in dense.loads.iter().enumerate() {
                if grid.rows.contains(&row) && grid.cols.contains(&col) {
                    continue;
                }
                let e = error_by_hand(by_hand(cell(&slews, slew), cell(&loads, load), slew, load), curved(slew, load));
                count += 1;
                sum += e;
                if e > worst {
                    worst = e;
                    worst_at = [slew, load];
                }
            }
        }
        assert_eq!(held.count, 7 * 6 - 16);
        assert_eq!(held.count, count);
        assert!(close(held.worst, worst), "{} against {worst}", held.worst);
        assert_eq!(held.worst_at, worst_at);
        assert!((held.sum - sum).abs() <= 1e-9 * sum, "{} against {sum}", held.sum);
        assert!(worst > 0.01, "{worst}");

        // (0.45, 3) lies in an interior cell and (1.1, 8) in the last interval of both axes
        let interior = error_by_hand(by_hand([0.3, 0.7], [2.0, 5.0], 0.45, 3.0), curved(0.45, 3.0));
        let last = error_by_hand(by_hand([0.7, 1.5], [5.0, 12.0], 1.1, 8.0), curved(1.1, 8.0));
        assert!(interior > 0.0 && last > 0.0 && held.worst >= interior.max(last));
    }

    #[test]
    fn fresh_held_out_on_a_curved_surface() {
        let (dense, grid) = curved_dense();
        // off every dense point: t = 0.625, u = 2/3 in an interior cell, then t = 0.75,
        // u = 5/7 and t = 0.375, u = 1/7 in the last interval of both axes
        let points = [
            (0.55, 4.0, [0.3, 0.7], [2.0, 5.0]),
            (1.3, 10.0, [0.7, 1.5], [5.0, 12.0]),
            (1.0, 6.0, [0.7, 1.5], [5.0, 12.0]),
        ];
        let fresh: Vec<FreshPoint> = points
            .iter()
            .map(|&(slew, load, _, _)| FreshPoint { slew, load, values: vec![curved(slew, load)] })
            .collect();
        let held = fresh_held_out(&dense, &CURVED_BOUND, &grid, &fresh).unwrap();

        let errors: Vec<f64> = points
            .iter()
            .map(|&(slew, load, x, y)| error_by_hand(by_hand(x, y, slew, load), curved(slew, load)))
            .collect();
        let worst = errors.iter().cloned().fold(0.0, f64::max);
        let at = errors.iter().position(|&e| e == worst).unwrap();
        assert_eq!(held.count, 3);
        assert!(close(held.worst, worst), "{} against {worst}", held.worst);
        assert_eq!(held.worst_at, [points[at].0, points[at].1]);
        assert!((held.sum - errors.iter().sum::<f64>()).abs() <= 1e-9 * held.sum);
        for (point, want) in fresh.iter().zip(&errors) {
            let got = fresh_point_errors(&dense, &CURVED_BOUND, &grid, point.slew, point.load, &point.values).unwrap();
            assert!(close(got[0], *want), "({}, {}): {} against {want}", point.slew, point.load, got[0]);
        }
    }

    // REDUCTION AND VERIFICATION OF AN ARC

    fn arc_surface(slew: f64, load: f64) -> f64 {
        0.03 + 0.4 * slew + 6.0 * load + 3.0 * slew * load + 0.2 * slew * slew + 20.0 * load * load
    }

    fn arc_dense() -> Dense {
        let slews = vec![0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.9, 1.5];
        let loads = vec![0.0005, 0.002, 0.005, 0.01, 0.02, 0.04, 0.07, 0.12, 0.2];
        let surface = |scale: f64| -> Vec<Vec<f64>> {
            slews.iter().map(|&slew| loads.iter().map(|&load| scale * arc_surface(slew, load)).collect()).collect()
        };
        let surfaces = vec![surface(1.0), surface(0.7)];
        Dense { slews, loads, surfaces }
    }

    fn arc_fresh() -> Vec<FreshPoint> {
        [(0.02, 0.001), (0.14, 0.015), (0.4, 0.03), (0.7, 0.09), (1.2, 0.16)]
            .iter()
            .map(|&(slew, load)| FreshPoint {
                slew,
                load,
                values: vec![arc_surface(slew, load), 0.7 * arc_surface(slew, load)],
            })
            .collect()
    }

    const ARC_BOUND: Bound = Bound { pct: 5.0, floor: 0.002 };

    /// Worst error of a reported grid from scratch: every dense point and every fresh point.
    fn recomputed(dense: &Dense, report: &GridReport, fresh: &[FreshPoint]) -> f64 {
        let index = |axis: &[f64], value: &f64| axis.iter().position(|v| v == value).unwrap();
        let grid = Grid {
            rows: report.slews.iter().map(|slew| index(&dense.slews, slew)).collect(),
            cols: report.loads.iter().map(|load| index(&dense.loads, load)).collect(),
        };
        let mut worst = table_error(dense, &ARC_BOUND, &grid).unwrap().worst;
        for point in fresh {
            for e in fresh_point_errors(dense, &ARC_BOUND, &grid, point.slew, point.load, &point.values).unwrap() {
                worst = worst.max(e);
            }
        }
        worst
    }

    #[test]
    fn reduce_and_verify_reports_every_grid() {
        let dense = arc_dense();
        let fresh = arc_fresh();
        let kit_slews = [0.01, 0.1, 1.5];
        let kit_loads = [0.0005, 0.01, 0.2];
        let (label, worst, grid, reports) =
            reduce_and_verify(&dense, &ARC_BOUND, &fresh, &kit_slews, &kit_loads, 6, Objective::Max).unwrap();

        let labels: Vec<&str> = reports.iter().map(|report| report.grid.as_str()).collect();
        assert_eq!(labels, ["kit", "full_at_kit_size", "fast_at_kit_size", "full", "fast"]);
        let [kit, full_at_kit, fast_at_kit, full, fast] = &reports[..] else { unreachable!() };
        assert_eq!(kit.slews, kit_slews);
        assert_eq!(kit.loads, kit_loads);
        for report in [kit, full_at_kit, fast_at_kit] {
            assert_eq!(report.size, [3, 3], "{report:?}");
            assert_eq!(report.growth_met, None);
        }
        for (report, method) in [(full, Method::Full), (fast, Method::Fast)] {
            let grown = grow(&dense, &ARC_BOUND, 3, 6, GROWTH_TARGET, Objective::Max, method).unwrap();
            assert_eq!(report.growth_met, Some(grown.met));
            assert_eq!(report.size, [grown.chosen().size; 2]);
        }
        for report in &reports {
            let [rows, cols] = report.size;
            assert_eq!(report.dense_points, 9 * 9 - rows * cols, "{}", report.grid);
            assert_eq!(report.fresh_points, fresh.len());
            let want = recomputed(&dense, report, &fresh);
            assert!(close(report.worst, want), "{}: {} against {want}", report.grid, report.worst);
        }
        println!("{:?}", reports.iter().map(|report| (&report.grid, report.size, report.worst)).collect::<Vec<_>>());

        // written with the full grid when it passes, else the fast grid
        let written = if full.worst <= GATE { full } else { fast };
        assert!(written.worst <= GATE, "{reports:?}");
        assert_eq!(label, if full.worst <= GATE { "full" } else { "fast" });
        assert_eq!(worst, written.worst);
        let slews: Vec<f64> = grid.rows.iter().map(|&row| dense.slews[row]).collect();
        let loads: Vec<f64> = grid.cols.iter().map(|&col| dense.loads[col]).collect();
        assert_eq!((slews, loads), (written.slews.clone(), written.loads.clone()));
    }

    #[test]
    fn kit_table_that_is_not_square() {
        let dense = arc_dense();
        let fresh = arc_fresh();
        let three_slews = [0.01, 0.1, 1.5];
        let four_slews = [0.01, 0.06, 0.3, 1.5];
        let three_loads = [0.0005, 0.01, 0.2];
        let four_loads = [0.0005, 0.005, 0.04, 0.2];
        for (kit_slews, kit_loads) in [(&three_slews[..], &four_loads[..]), (&four_slews[..], &three_loads[..])] {
            let (_, _, _, reports) =
                reduce_and_verify(&dense, &ARC_BOUND, &fresh, kit_slews, kit_loads, 6, Objective::Max).unwrap();
            assert_eq!(reports[0].size, [kit_slews.len(), kit_loads.len()]);
            assert_eq!(reports[0].slews, kit_slews);
            assert_eq!(reports[0].loads, kit_loads);
            assert_eq!(reports[1].size, [4, 4]);
            assert_eq!(reports[2].size, [4, 4]);
            for report in &reports[3..] {
                assert!(report.size[0] >= 4 && report.size[1] >= 4, "{report:?}");
            }
        }

        // a kit side longer than the other dense axis cannot start a square grid
        let mut narrow = arc_dense();
        narrow.loads.truncate(3);
        for surface in &mut narrow.surfaces {
            for row in surface.iter_mut() {
                row.truncate(3);
            }
        }
        let message = reduce_and_verify(&narrow, &ARC_BOUND, &fresh, &four_slews, &[0.0005, 0.005], 6, Objective::Max)
            .unwrap_err();
        assert!(message.contains("kit table is 4 x 2"), "{message}");
    }
}
