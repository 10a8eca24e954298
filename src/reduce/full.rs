use super::score::{table_error, RectScores};
use super::{check_bound, check_dense, check_indices, check_size, Bound, Dense, Grid, Objective, Score};

// TABLE OF STEP POINTS

/// Cost, step point and stored path of D_s(i, j) for 1 <= s < size.
#[derive(Clone, Debug)]
pub struct StepTable {
    size: usize,
    n: usize,
    m: usize,
    cost: Vec<Option<Score>>,
    step: Vec<Option<(usize, usize)>>,
    path: Vec<Vec<(usize, usize)>>, // step points from (i, j) to (n-1, m-1), kept by the programme
}

impl StepTable {
    fn new(size: usize, n: usize, m: usize) -> StepTable {
        let entries = size.saturating_sub(1) * n * m;
        StepTable { size, n, m, cost: vec![None; entries], step: vec![None; entries], path: vec![Vec::new(); entries] }
    }

    fn slot(&self, s: usize, i: usize, j: usize) -> Option<usize> {
        if s == 0 || s >= self.size || i >= self.n || j >= self.m {
            return None;
        }
        Some(((s - 1) * self.n + i) * self.m + j)
    }

    pub fn size(&self) -> usize {
        self.size
    }

    /// Step point of D_s(i, j); None when out of range or infeasible.
    pub fn get(&self, s: usize, i: usize, j: usize) -> Option<(usize, usize)> {
        self.slot(s, i, j).and_then(|slot| self.step[slot])
    }

    pub fn cost(&self, s: usize, i: usize, j: usize) -> Option<Score> {
        self.slot(s, i, j).and_then(|slot| self.cost[slot])
    }

    /// Step points the programme kept for D_s(i, j), nearest first.
    pub fn path(&self, s: usize, i: usize, j: usize) -> Option<&[(usize, usize)]> {
        let slot = self.slot(s, i, j)?;
        self.step[slot]?;
        Some(&self.path[slot])
    }
}

#[derive(Clone, Debug)]
pub struct FullResult {
    pub grid: Grid,    // from `traceback`
    pub stored: Score, // D_{K-1}(0, 0)
    pub steps: StepTable,
}

// PROGRAMME

/// Fills the step table under `better`. With a ceiling, an entry whose worst error
/// would exceed it is left empty, and empty entries are passed over downstream.
fn programme(
    scores: &RectScores,
    size: usize,
    ceiling: Option<f64>,
    better: impl Fn(Score, Score) -> bool,
) -> Result<StepTable, String> {
    let (n, m) = scores.shape();
    let rect = |i, j, k, l| {
        scores.get(i, j, k, l).ok_or_else(|| format!("rectangle ({i}, {j}, {k}, {l}) missing from the scores"))
    };
    let admit = |cost: Score| ceiling.is_none_or(|limit| cost.worst <= limit);
    let mut steps = StepTable::new(size, n, m);

    // one step to the far corner
    for i in 0..n - 1 {
        for j in 0..m - 1 {
            let cost = rect(i, j, n - 1, m - 1)?;
            if !admit(cost) {
                continue;
            }
            let slot = steps.slot(1, i, j).ok_or("step table too small")?;
            steps.cost[slot] = Some(cost);
            steps.step[slot] = Some((n - 1, m - 1));
            steps.path[slot] = vec![(n - 1, m - 1)];
        }
    }

    // s steps, through (k, l) and its stored path
    for s in 2..size {
        for i in 0..n - s {
            for j in 0..m - s {
                let mut best: Option<(Score, usize, usize)> = None;
                for k in i + 1..n - s + 1 {
                    for l in j + 1..m - s + 1 {
                        let (downstream, path) = match (steps.cost(s - 1, k, l), steps.path(s - 1, k, l)) {
                            (Some(cost), Some(path)) => (cost, path),
                            _ if ceiling.is_some() => continue,
                            _ => return Err(format!("D_{}({k}, {l}) was not filled", s - 1)),
                        };
                        let mut cost = rect(i, j, k, l)?.combine(downstream);
                        let (mut row, mut col) = (k, l);
                        for &(next_row, next_col) in path {
                            cost = cost.combine(rect(i, col, k, next_col)?);
                            cost = cost.combine(rect(row, j, next_row, l)?);
                            row = next_row;
                            col = next_col;
                        }
                        if admit(cost) && best.is_none_or(|(held, _, _)| better(cost, held)) {
                            best = Some((cost, k, l));
                        }
                    }
                }
                let Some((cost, k, l)) = best else {
                    if ceiling.is_some() {
                        continue;
                    }
                    return Err(format!("D_{s}({i}, {j}) has no step"));
                };
                if !cost.is_finite() {
                    return Err(format!("D_{s}({i}, {j}) has a non-finite cost {cost:?}"));
                }
                let mut path = vec![(k, l)];
                path.extend_from_slice(steps.path(s - 1, k, l).ok_or("stored path missing")?);
                let slot = steps.slot(s, i, j).ok_or("step table too small")?;
                steps.cost[slot] = Some(cost);
                steps.step[slot] = Some((k, l));
                steps.path[slot] = path;
            }
        }
    }
    Ok(steps)
}

/// Interdependent programme over precomputed rectangle scores, `size` indices per axis.
pub fn full_from(scores: &RectScores, size: usize, objective: Objective) -> Result<FullResult, String> {
    let (n, m) = scores.shape();
    if size < 2 || size > n || size > m {
        return Err(format!("reduced size {size} does not fit the dense grid {n} x {m}"));
    }
    let top = size - 1;
    let by_sum = |a: Score, b: Score| a.sum < b.sum;

    // Under the max objective a second pass minimises the sum with every entry held
    // to the first pass's worst error, because carrying the (worst, sum) pair step by
    // step often keeps a path whose worst is fixed early but whose sum is not the least.
    let steps = match objective {
        Objective::Sum => programme(scores, size, None, by_sum)?,
        Objective::Max => {
            let first = programme(scores, size, None, |a, b| objective.better(a, b))?;
            let held = first.cost(top, 0, 0).ok_or_else(|| format!("D_{top}(0, 0) was not filled"))?;
            let second = programme(scores, size, Some(held.worst), by_sum)?;
            match second.cost(top, 0, 0) {
                Some(cost) if objective.better(cost, held) => second,
                _ => first,
            }
        }
    };

    let stored = steps.cost(top, 0, 0).ok_or_else(|| format!("D_{top}(0, 0) was not filled"))?;
    let grid = traceback(&steps, size, n, m);
    Ok(FullResult { grid, stored, steps })
}

pub fn full(d: &Dense, b: &Bound, size: usize, objective: Objective) -> Result<FullResult, String> {
    check_dense(d)?;
    check_bound(b)?;
    check_size(d, size)?;
    let scores = RectScores::new(d, b)?;
    full_from(&scores, size, objective)
}

/// Follows the step points from (0, 0) with s = size - 1. A missing or out-of-range
/// step ends the walk early, which leaves a short grid for `check_traced` to reject.
pub fn traceback(steps: &StepTable, size: usize, n: usize, m: usize) -> Grid {
    let mut grid = Grid { rows: vec![0], cols: vec![0] };
    let (mut i, mut j) = (0, 0);
    for s in (1..size).rev() {
        match steps.get(s, i, j) {
            Some((k, l)) if k < n && l < m => {
                grid.rows.push(k);
                grid.cols.push(l);
                (i, j) = (k, l);
            }
            _ => break,
        }
    }
    grid
}

// TRACED-TABLE CHECK

fn same_sum(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

/// Recomputes the traced table's error from scratch and compares it, and the traced
/// step points, with what the programme stored for D_{K-1}(0, 0).
pub fn check_traced(d: &Dense, b: &Bound, result: &FullResult) -> Result<Score, String> {
    check_dense(d)?;
    check_bound(b)?;
    let size = result.steps.size();
    let (n, m) = (d.slews.len(), d.loads.len());
    let traced = &result.grid;

    // stored path, walked apart from the traceback
    let top = size.saturating_sub(1);
    let path = result
        .steps
        .path(top, 0, 0)
        .ok_or_else(|| format!("traced table mismatch: no stored path for D_{top}(0, 0)"))?;
    let stored_grid = Grid {
        rows: std::iter::once(0).chain(path.iter().map(|p| p.0)).collect(),
        cols: std::iter::once(0).chain(path.iter().map(|p| p.1)).collect(),
    };
    let stored = result
        .steps
        .cost(top, 0, 0)
        .ok_or_else(|| format!("traced table mismatch: no stored cost for D_{top}(0, 0)"))?;
    if stored != result.stored {
        return Err(format!("traced table mismatch: result holds {:?}, the step table {stored:?}", result.stored));
    }

    // traced indices
    let shape = check_indices("traced row", &traced.rows, n)
        .and_then(|_| check_indices("traced column", &traced.cols, m))
        .and_then(|_| {
            if traced.rows.len() == size && traced.cols.len() == size {
                Ok(())
            } else {
                Err(format!(
                    "traced grid has {} rows and {} columns, {size} expected",
                    traced.rows.len(),
                    traced.cols.len()
                ))
            }
        });
    if let Err(problem) = shape {
        return Err(format!(
            "traced table mismatch: {problem}; traced {traced:?}, stored {stored_grid:?} costing {stored:?}"
        ));
    }

    // recomputed value
    let recomputed = table_error(d, b, traced)?;
    if *traced != stored_grid {
        return Err(format!(
            "traced table mismatch: traced {traced:?} costs {recomputed:?}, stored {stored_grid:?} costs {stored:?}"
        ));
    }
    if recomputed.worst != stored.worst || !same_sum(recomputed.sum, stored.sum) {
        return Err(format!("traced table mismatch: recomputed {recomputed:?}, stored {stored:?} for {traced:?}"));
    }
    Ok(recomputed)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::reduce::testing::{random_dense, XorShift};

    const BOUND: Bound = Bound { pct: 5.0, floor: 2.0 };

    fn choices(len: usize, size: usize) -> Vec<Vec<usize>> {
        fn extend(from: usize, len: usize, left: usize, held: &mut Vec<usize>, out: &mut Vec<Vec<usize>>) {
            if left == 0 {
                let mut all = vec![0];
                all.extend_from_slice(held);
                all.push(len - 1);
                out.push(all);
                return;
            }
            for index in from..len - 1 {
                held.push(index);
                extend(index + 1, len, left - 1, held, out);
                held.pop();
            }
        }
        let mut out = Vec::new();
        extend(1, len, size - 2, &mut Vec::new(), &mut out);
        out
    }

    fn exhaustive(d: &Dense, size: usize, objective: Objective) -> Score {
        let mut best: Option<Score> = None;
        for rows in choices(d.slews.len(), size) {
            for cols in choices(d.loads.len(), size) {
                let score = table_error(d, &BOUND, &Grid { rows: rows.clone(), cols }).unwrap();
                if best.is_none_or(|held| objective.better(score, held)) {
                    best = Some(score);
                }
            }
        }
        best.unwrap()
    }

    #[test]
    fn stored_cost_is_the_table_error() {
        let mut rng = XorShift(0x5eed_0002);
        for (n, m, size) in [(10, 10, 4), (8, 10, 4), (10, 7, 3), (6, 6, 5), (5, 9, 2), (10, 10, 10)] {
            let d = random_dense(&mut rng, n, m, 4);
            for objective in [Objective::Max, Objective::Sum] {
                let result = full(&d, &BOUND, size, objective).unwrap();
                let recomputed = table_error(&d, &BOUND, &result.grid).unwrap();
                assert_eq!(result.grid.rows.len(), size);
                assert_eq!(result.stored.worst, recomputed.worst, "{n} x {m} into {size}, {objective:?}");
                assert!(same_sum(result.stored.sum, recomputed.sum), "{:?} {recomputed:?}", result.stored);
                assert_eq!(check_traced(&d, &BOUND, &result).unwrap(), recomputed);

                // No grid beats the exhaustive optimum, so a stored cost below it, beyond the
                // rounding of a sum taken in another order, would mean the programme undercounts.
                // At size 2 there is only one grid.
                if size <= 4 {
                    let best = exhaustive(&d, size, objective);
                    println!("{n} x {m} into {size}, {objective:?}: full {recomputed:?}, exhaustive {best:?}");
                    let sum_below = result.stored.sum < best.sum && !same_sum(result.stored.sum, best.sum);
                    let below = match objective {
                        Objective::Max => {
                            result.stored.worst < best.worst || (result.stored.worst == best.worst && sum_below)
                        }
                        Objective::Sum => sum_below,
                    };
                    assert!(!below, "{:?} beats {best:?}", result.stored);
                    if size == 2 {
                        assert_eq!(recomputed, best);
                    }
                }
            }
        }
    }

    #[test]
    fn gap_to_exhaustive_search() {
        let mut rng = XorShift(0x5eed_0007);
        let bound = Bound { pct: 5.0, floor: 6.0 };
        for objective in [Objective::Max, Objective::Sum] {
            let mut behind = 0;
            let mut widest: f64 = 0.0;
            for _ in 0..8 {
                let d = random_dense(&mut rng, 10, 10, 4);
                let result = full(&d, &bound, 4, objective).unwrap();
                let got = check_traced(&d, &bound, &result).unwrap();
                let mut best: Option<Score> = None;
                for rows in choices(10, 4) {
                    for cols in choices(10, 4) {
                        let score = table_error(&d, &bound, &Grid { rows: rows.clone(), cols }).unwrap();
                        if best.is_none_or(|held| objective.better(score, held)) {
                            best = Some(score);
                        }
                    }
                }
                let best = best.unwrap();
                if objective.better(best, got) {
                    behind += 1;
                    widest = widest.max(got.worst - best.worst);
                }
            }
            println!("10 x 10 into 4, {objective:?}: behind exhaustive search on {behind} of 8, worst gap {widest:.4}");
        }
    }

    // Rows 0 to 3 with all three columns kept, so the only choice is the middle row. Column 0
    // gives an error of exactly 1 with either choice, and the other columns separate them.
    // Mirroring the rows puts the better choice first or second in search order.
    fn tie(better_first: bool) -> Dense {
        let column_0 = [0.0, 2.0, 2.0, 0.0];
        let others = if better_first { [0.0, 0.6, 0.0, 0.0] } else { [0.0, 0.0, 0.6, 0.0] };
        Dense {
            slews: vec![0.0, 1.0, 2.0, 3.0],
            loads: vec![0.0, 1.0, 2.0],
            surfaces: vec![(0..4).map(|r| vec![column_0[r], others[r], others[r]]).collect()],
        }
    }

    #[test]
    fn tie_on_worst_is_split_by_the_sum() {
        let bound = Bound { pct: 5.0, floor: 1.0 };
        let keep_1 = Grid { rows: vec![0, 1, 3], cols: vec![0, 1, 2] };
        let keep_2 = Grid { rows: vec![0, 2, 3], cols: vec![0, 1, 2] };
        for better_first in [false, true] {
            let d = tie(better_first);
            let (better, worse) = if better_first { (&keep_1, &keep_2) } else { (&keep_2, &keep_1) };
            let better_score = table_error(&d, &bound, better).unwrap();
            let worse_score = table_error(&d, &bound, worse).unwrap();
            assert_eq!(better_score.worst, 1.0);
            assert_eq!(worse_score.worst, 1.0);
            assert!(better_score.sum < worse_score.sum, "{better_score:?} {worse_score:?}");

            let result = full(&d, &bound, 3, Objective::Max).unwrap();
            assert_eq!(result.grid, *better, "better first: {better_first}");
            assert_eq!(check_traced(&d, &bound, &result).unwrap(), better_score);

            // the other grid has the same worst error, so only the sum and the step points show it
            let shifted = FullResult { grid: worse.clone(), ..result.clone() };
            let message = check_traced(&d, &bound, &shifted).unwrap_err();
            assert!(message.contains("traced table mismatch"), "{message}");
            assert!(message.contains(&format!("{:?}", worse_score.sum)), "{message}");
        }
    }

    #[test]
    fn wrong_tracebacks_fail_cleanly() {
        let mut rng = XorShift(0x5eed_0003);
        let d = random_dense(&mut rng, 9, 9, 2);
        let result = full(&d, &BOUND, 4, Objective::Max).unwrap();
        check_traced(&d, &BOUND, &result).unwrap();
        let (n, m) = (9, 9);

        let mut wrong = Vec::new();
        wrong.push(traceback(&result.steps, 3, n, m)); // one level short
        wrong.push(traceback(&result.steps, 5, n, m)); // one level past the table
        let mut shifted = result.grid.clone();
        shifted.rows[1] += 1;
        wrong.push(shifted);
        let mut past = result.grid.clone();
        *past.cols.last_mut().unwrap() += 1;
        wrong.push(past);
        let mut level_off = Grid { rows: vec![0], cols: vec![0] };
        let (mut i, mut j) = (0, 0);
        for s in (0..3).rev() {
            if let Some((k, l)) = result.steps.get(s, i, j) {
                level_off.rows.push(k);
                level_off.cols.push(l);
                (i, j) = (k, l);
            }
        }
        wrong.push(level_off);

        for grid in wrong {
            let bad = FullResult { grid, ..result.clone() };
            let message = check_traced(&d, &BOUND, &bad).unwrap_err();
            assert!(message.contains("traced table mismatch"), "{message}");
        }
    }

    #[test]
    fn bad_inputs_fail() {
        let mut rng = XorShift(0x5eed_0004);
        let mut d = random_dense(&mut rng, 6, 6, 2);
        assert!(full(&d, &BOUND, 7, Objective::Max).is_err());
        assert!(full(&d, &BOUND, 1, Objective::Max).is_err());
        d.surfaces[1][3][3] = f64::INFINITY;
        assert!(full(&d, &BOUND, 3, Objective::Max).is_err());
        d.surfaces[1][3][3] = 1.0;
        d.surfaces[0].pop();
        assert!(full(&d, &BOUND, 3, Objective::Max).is_err());
    }

    #[test]
    #[ignore = "benchmark: run with cargo test --release -- --ignored"]
    fn benchmark_full_55() {
        let mut rng = XorShift(0x5eed_0055);
        let d = random_dense(&mut rng, 55, 55, 4);
        let start = std::time::Instant::now();
        let scores = RectScores::new(&d, &BOUND).unwrap();
        let precompute = start.elapsed().as_secs_f64();
        let start = std::time::Instant::now();
        let result = full_from(&scores, 7, Objective::Max).unwrap();
        let programme = start.elapsed().as_secs_f64();
        let recomputed = check_traced(&d, &BOUND, &result).unwrap();
        println!(
            "full 55 x 55 into 7 x 7: precompute {precompute:.2} s ({:.1} MB), programme {programme:.2} s, {recomputed:?}",
            scores.bytes() as f64 / 1e6
        );
    }
}
