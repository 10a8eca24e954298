use super::{check_bound, check_dense, check_grid, Bound, Dense, Grid, Score};
use std::sync::Mutex;

// INTERPOLATION

// Every interpolation in the reduction goes through `fraction` and `mix`, first along
// the slew axis and then along the load axis, in the axes' own linear units as an STA
// tool does. Keeping one formula makes a point on a shared rectangle edge, or on a kept
// index, come out bit for bit the same from every code path.

fn fraction(x0: f64, x1: f64, x: f64) -> f64 {
    (x - x0) / (x1 - x0)
}

fn mix(f0: f64, f1: f64, t: f64) -> f64 {
    (1.0 - t) * f0 + t * f1
}

pub(crate) fn denominator(b: &Bound, measured: f64) -> f64 {
    (b.pct / 100.0 * measured.abs()).max(b.floor)
}

/// |interpolated - measured| / max(pct/100 * |measured|, floor), so 1.0 is at the bound.
pub fn normalised_error(b: &Bound, interpolated: f64, measured: f64) -> f64 {
    (interpolated - measured).abs() / denominator(b, measured)
}

/// Lower index of the interval used for `x`, clamped so that points beyond either end
/// are extrapolated from the end interval.
fn interval(axis: &[f64], x: f64) -> usize {
    let above = axis.partition_point(|&v| v <= x);
    above.saturating_sub(1).min(axis.len() - 2)
}

/// Bilinear interpolation of `table[slew][load]`, extrapolated linearly beyond the ends.
/// A malformed table or a non-finite point gives NaN, which every caller rejects.
pub fn interpolate(slews: &[f64], loads: &[f64], table: &[Vec<f64>], x: f64, y: f64) -> f64 {
    let shape_ok = slews.len() >= 2
        && loads.len() >= 2
        && table.len() == slews.len()
        && table.iter().all(|row| row.len() == loads.len());
    if !shape_ok || !x.is_finite() || !y.is_finite() {
        return f64::NAN;
    }

    let a = interval(slews, x);
    let c = interval(loads, y);
    let t = fraction(slews[a], slews[a + 1], x);
    let u = fraction(loads[c], loads[c + 1], y);
    let near = mix(table[a][c], table[a + 1][c], t);
    let far = mix(table[a][c + 1], table[a + 1][c + 1], t);
    mix(near, far, u)
}

// RECTANGLE SCORES

// Rectangle (i, j, k, l) scores rows i <= r < k and columns j <= c < l, and takes in
// row k or column l only when it is the last of the dense axis. Every dense point of a
// grid then falls in exactly one of its rectangles, so summing rectangle scores along a
// path neither double counts an edge nor misses the far border.

fn band(start: usize, end: usize, len: usize) -> std::ops::Range<usize> {
    if end + 1 == len {
        start..end + 1
    } else {
        start..end
    }
}

/// Per-surface denominators of the normalised error.
fn denominators(d: &Dense, b: &Bound) -> Vec<Vec<Vec<f64>>> {
    d.surfaces
        .iter()
        .map(|surface| surface.iter().map(|row| row.iter().map(|&v| denominator(b, v)).collect()).collect())
        .collect()
}

fn score_rect(d: &Dense, denom: &[Vec<Vec<f64>>], i: usize, j: usize, k: usize, l: usize) -> Score {
    let (n, m) = (d.slews.len(), d.loads.len());
    let rows = band(i, k, n);
    let cols = band(j, l, m);
    let t: Vec<f64> = rows.clone().map(|r| fraction(d.slews[i], d.slews[k], d.slews[r])).collect();
    let u: Vec<f64> = cols.clone().map(|c| fraction(d.loads[j], d.loads[l], d.loads[c])).collect();

    let mut worst = 0.0f64;
    let mut sum = 0.0;
    for (surface, scale) in d.surfaces.iter().zip(denom) {
        for (r, &tr) in rows.clone().zip(&t) {
            let near = mix(surface[i][j], surface[k][j], tr);
            let far = mix(surface[i][l], surface[k][l], tr);
            let measured = &surface[r];
            let scale = &scale[r];
            for (c, &uc) in cols.clone().zip(&u) {
                let e = (mix(near, far, uc) - measured[c]).abs() / scale[c];
                worst = worst.max(e);
                sum += e;
            }
        }
    }
    Score { worst, sum }
}

/// Score of one rectangle over every surface.
pub fn rect_score(d: &Dense, b: &Bound, i: usize, j: usize, k: usize, l: usize) -> Result<Score, String> {
    check_dense(d)?;
    check_bound(b)?;
    let (n, m) = (d.slews.len(), d.loads.len());
    if !(i < k && k < n && j < l && l < m) {
        return Err(format!("rectangle ({i}, {j}, {k}, {l}) is not inside {n} x {m}"));
    }
    let score = score_rect(d, &denominators(d, b), i, j, k, l);
    if !score.is_finite() {
        return Err(format!("rectangle ({i}, {j}, {k}, {l}) has a non-finite score {score:?}"));
    }
    Ok(score)
}

/// Scores of every rectangle i < k, j < l, held flat by (row pair, column pair).
#[derive(Clone, Debug)]
pub struct RectScores {
    n: usize,
    m: usize,
    row_offset: Vec<usize>, // first pair index of each i
    col_offset: Vec<usize>,
    col_pairs: usize,
    scores: Vec<Score>,
}

fn pair_offsets(len: usize) -> Vec<usize> {
    let mut offsets = Vec::with_capacity(len + 1);
    let mut total = 0;
    for i in 0..len {
        offsets.push(total);
        total += len - 1 - i;
    }
    offsets.push(total);
    offsets
}

impl RectScores {
    pub fn new(d: &Dense, b: &Bound) -> Result<RectScores, String> {
        check_dense(d)?;
        check_bound(b)?;
        let (n, m) = (d.slews.len(), d.loads.len());
        let row_offset = pair_offsets(n);
        let col_offset = pair_offsets(m);
        let col_pairs = col_offset[m];
        let mut scores = vec![Score::ZERO; row_offset[n] * col_pairs];
        let denom = denominators(d, b);

        // Work splits by first row i, whose pairs are contiguous. The largest blocks go
        // first so the threads finish together.
        let mut blocks = Vec::with_capacity(n);
        let mut rest: &mut [Score] = &mut scores;
        for i in 0..n - 1 {
            let length = (row_offset[i + 1] - row_offset[i]) * col_pairs;
            let (block, tail) = rest.split_at_mut(length);
            blocks.push((i, block));
            rest = tail;
        }
        blocks.reverse();
        let queue = Mutex::new(blocks);
        let threads = std::thread::available_parallelism().map_or(1, |count| count.get());

        std::thread::scope(|scope| {
            for _ in 0..threads {
                scope.spawn(|| loop {
                    let next = queue.lock().map(|mut blocks| blocks.pop());
                    let Ok(Some((i, block))) = next else { break };
                    let mut slot = 0;
                    for k in i + 1..n {
                        for j in 0..m - 1 {
                            for l in j + 1..m {
                                block[slot] = score_rect(d, &denom, i, j, k, l);
                                slot += 1;
                            }
                        }
                    }
                });
            }
        });

        if let Some(position) = scores.iter().position(|s| !s.is_finite()) {
            return Err(format!("rectangle score {position} is not finite: {:?}", scores[position]));
        }
        Ok(RectScores { n, m, row_offset, col_offset, col_pairs, scores })
    }

    /// Score of rectangle (i, j, k, l); None outside the table.
    pub fn get(&self, i: usize, j: usize, k: usize, l: usize) -> Option<Score> {
        if !(i < k && k < self.n && j < l && l < self.m) {
            return None;
        }
        let row = self.row_offset[i] + (k - i - 1);
        let col = self.col_offset[j] + (l - j - 1);
        self.scores.get(row * self.col_pairs + col).copied()
    }

    /// Dense grid size (N, M).
    pub fn shape(&self) -> (usize, usize) {
        (self.n, self.m)
    }

    pub fn len(&self) -> usize {
        self.scores.len()
    }

    pub fn is_empty(&self) -> bool {
        self.scores.is_empty()
    }

    pub fn bytes(&self) -> usize {
        self.scores.len() * std::mem::size_of::<Score>()
    }
}

// WHOLE-TABLE ERROR

/// The tables an STA tool would read for grid `g`, one per surface.
pub fn reduced_tables(d: &Dense, g: &Grid) -> Vec<Vec<Vec<f64>>> {
    d.surfaces
        .iter()
        .map(|surface| g.rows.iter().map(|&r| g.cols.iter().map(|&c| surface[r][c]).collect()).collect())
        .collect()
}

/// Normalised error of every dense point for grid `g`, as [surface][i][j], found by
/// interpolating the reduced tables at each point's own slew and load.
pub fn point_errors(d: &Dense, b: &Bound, g: &Grid) -> Result<Vec<Vec<Vec<f64>>>, String> {
    check_dense(d)?;
    check_bound(b)?;
    check_grid(d, g)?;
    let slews: Vec<f64> = g.rows.iter().map(|&r| d.slews[r]).collect();
    let loads: Vec<f64> = g.cols.iter().map(|&c| d.loads[c]).collect();
    let tables = reduced_tables(d, g);

    let mut errors = Vec::with_capacity(d.surfaces.len());
    for (s, (surface, table)) in d.surfaces.iter().zip(&tables).enumerate() {
        let mut rows = Vec::with_capacity(d.slews.len());
        for (i, &x) in d.slews.iter().enumerate() {
            let mut row = Vec::with_capacity(d.loads.len());
            for (j, &y) in d.loads.iter().enumerate() {
                let e = normalised_error(b, interpolate(&slews, &loads, table, x, y), surface[i][j]);
                if !e.is_finite() {
                    return Err(format!("surface {s} has a non-finite error at ({i}, {j})"));
                }
                row.push(e);
            }
            rows.push(row);
        }
        errors.push(rows);
    }
    Ok(errors)
}

/// Normalised error, one per surface, of a point measured off the dense grid.
pub fn fresh_point_errors(
    d: &Dense,
    b: &Bound,
    g: &Grid,
    slew: f64,
    load: f64,
    measured: &[f64],
) -> Result<Vec<f64>, String> {
    check_dense(d)?;
    check_bound(b)?;
    check_grid(d, g)?;
    if measured.len() != d.surfaces.len() {
        return Err(format!("{} measured values for {} surfaces", measured.len(), d.surfaces.len()));
    }
    let slews: Vec<f64> = g.rows.iter().map(|&r| d.slews[r]).collect();
    let loads: Vec<f64> = g.cols.iter().map(|&c| d.loads[c]).collect();
    let mut errors = Vec::with_capacity(measured.len());
    for (s, (table, &value)) in reduced_tables(d, g).iter().zip(measured).enumerate() {
        let e = normalised_error(b, interpolate(&slews, &loads, table, slew, load), value);
        if !e.is_finite() {
            return Err(format!("surface {s} has a non-finite error at ({slew}, {load})"));
        }
        errors.push(e);
    }
    Ok(errors)
}

/// (worst, sum) of grid `g` over every dense point of every surface, from scratch.
pub fn table_error(d: &Dense, b: &Bound, g: &Grid) -> Result<Score, String> {
    let errors = point_errors(d, b, g)?;
    let mut score = Score::ZERO;
    for e in errors.iter().flatten().flatten() {
        score.worst = score.worst.max(*e);
        score.sum += e;
    }
    if !score.is_finite() {
        return Err(format!("table error {score:?} is not finite"));
    }
    Ok(score)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::reduce::testing::{random_dense, XorShift};

    const BOUND: Bound = Bound { pct: 5.0, floor: 2.0 };

    fn flat(n: usize, m: usize) -> Dense {
        Dense {
            slews: (0..n).map(|i| i as f64).collect(),
            loads: (0..m).map(|j| j as f64).collect(),
            surfaces: vec![vec![vec![10.0; m]; n]],
        }
    }

    #[test]
    fn error_just_past_and_inside_the_bound() {
        // 5 percent of 100 is 5, above the floor of 2
        assert!(normalised_error(&BOUND, 105.0005, 100.0) > 1.0);
        assert!((normalised_error(&BOUND, 105.0005, 100.0) - 1.0001).abs() < 1e-9);
        assert!(normalised_error(&BOUND, 104.9995, 100.0) < 1.0);
    }

    #[test]
    fn negative_measured_value_uses_its_magnitude() {
        let e = normalised_error(&BOUND, -105.0, -100.0);
        assert!((e - 1.0).abs() < 1e-12, "{e}");
    }

    #[test]
    fn floor_applies_to_small_values() {
        // 5 percent of 10 is 0.5, below the floor of 2
        let e = normalised_error(&BOUND, 12.0002, 10.0);
        assert!((e - 1.0001).abs() < 1e-9, "{e}");
        assert!(normalised_error(&BOUND, 11.9998, 10.0) < 1.0);
    }

    #[test]
    fn interpolation_off_grid_and_in_last_interval() {
        let slews = [1.0, 2.0, 4.0];
        let loads = [10.0, 20.0, 40.0];
        let table = vec![vec![1.0, 2.0, 4.0], vec![3.0, 5.0, 9.0], vec![6.0, 11.0, 20.0]];
        let close = |x: f64, y: f64, want: f64| {
            let got = interpolate(&slews, &loads, &table, x, y);
            assert!((got - want).abs() < 1e-12, "({x}, {y}): {got} against {want}");
        };
        close(3.0, 30.0, 11.25); // last interval on both axes
        close(1.25, 15.0, 2.125); // t 0.25, u 0.5 in the first cell (2.375 with t and u swapped)
        close(3.0, 25.0, 9.625); // t 0.5, u 0.25 in the last interval of both axes (9.125 swapped)
        close(5.0, 5.0, 4.25); // above the slews, below the loads
        close(0.5, 50.0, 2.0); // below the slews, above the loads
        close(2.0, 20.0, 5.0); // on a kept point
        close(4.0, 40.0, 20.0); // far corner
        assert!(interpolate(&slews, &loads, &table[..2], 3.0, 30.0).is_nan());
        assert!(interpolate(&slews, &loads, &table, f64::NAN, 30.0).is_nan());
    }

    #[test]
    fn worst_is_taken_from_either_rectangle() {
        // one bump in each half of a 5 x 3 table split at row 2
        let mut d = flat(5, 3);
        let g = Grid { rows: vec![0, 2, 4], cols: vec![0, 2] };
        for (first, second) in [(16.0, 13.0), (13.0, 16.0)] {
            d.surfaces[0][1][1] = first;
            d.surfaces[0][3][1] = second;
            let lower = rect_score(&d, &BOUND, 0, 0, 2, 2).unwrap();
            let upper = rect_score(&d, &BOUND, 2, 0, 4, 2).unwrap();
            let whole = table_error(&d, &BOUND, &g).unwrap();
            assert_eq!(lower.worst, (first - 10.0) / 2.0);
            assert_eq!(upper.worst, (second - 10.0) / 2.0);
            assert_eq!(whole.worst, 3.0);
            assert_eq!(lower.combine(upper), whole);
        }
    }

    #[test]
    fn rectangles_of_a_grid_add_up_to_its_table_error() {
        let mut rng = XorShift(0x5eed_0001);
        let d = random_dense(&mut rng, 9, 8, 3);
        let scores = RectScores::new(&d, &BOUND).unwrap();
        let g = Grid { rows: vec![0, 3, 4, 8], cols: vec![0, 2, 5, 7] };
        let mut total = Score::ZERO;
        for rows in g.rows.windows(2) {
            for cols in g.cols.windows(2) {
                let one = scores.get(rows[0], cols[0], rows[1], cols[1]).unwrap();
                assert_eq!(one, rect_score(&d, &BOUND, rows[0], cols[0], rows[1], cols[1]).unwrap());
                total = total.combine(one);
            }
        }
        let whole = table_error(&d, &BOUND, &g).unwrap();
        assert_eq!(total.worst, whole.worst);
        assert!((total.sum - whole.sum).abs() <= 1e-9 * whole.sum);
        assert_eq!(scores.get(3, 0, 3, 2), None);
        assert_eq!(scores.get(0, 0, 9, 2), None);
    }

    #[test]
    fn fresh_point_against_a_reduced_table() {
        let mut d = flat(3, 3);
        d.surfaces.push(vec![vec![-40.0; 3]; 3]);
        let g = Grid { rows: vec![0, 2], cols: vec![0, 2] };
        let errors = fresh_point_errors(&d, &BOUND, &g, 0.5, 1.5, &[12.0, -42.0]).unwrap();
        // the second uses 5 percent of |-42|, which is above the floor
        assert_eq!(errors[0], 1.0);
        assert!((errors[1] - 2.0 / 2.1).abs() < 1e-12, "{errors:?}");
        assert!(fresh_point_errors(&d, &BOUND, &g, 0.5, 1.5, &[12.0]).is_err());
        assert!(fresh_point_errors(&d, &BOUND, &g, 0.5, 1.5, &[12.0, f64::NAN]).is_err());
        assert!(fresh_point_errors(&d, &BOUND, &g, f64::INFINITY, 1.5, &[12.0, 1.0]).is_err());
    }

    #[test]
    fn bad_inputs_fail() {
        let mut d = flat(4, 4);
        d.surfaces[0][2][1] = f64::NAN;
        assert!(RectScores::new(&d, &BOUND).unwrap_err().contains("non-finite"));
        assert!(rect_score(&d, &BOUND, 0, 0, 3, 3).is_err());

        let mut d = flat(4, 4);
        d.surfaces.push(vec![vec![1.0; 3]; 4]);
        assert!(RectScores::new(&d, &BOUND).is_err());

        let mut d = flat(4, 4);
        d.slews[2] = d.slews[1];
        assert!(RectScores::new(&d, &BOUND).is_err());

        let d = flat(4, 4);
        assert!(RectScores::new(&d, &Bound { pct: 5.0, floor: 0.0 }).is_err());
        assert!(rect_score(&d, &BOUND, 2, 0, 2, 3).is_err());
        let outside = Grid { rows: vec![0, 2, 4], cols: vec![0, 3] };
        assert!(table_error(&d, &BOUND, &outside).is_err());
        let short = Grid { rows: vec![0, 2], cols: vec![0, 3] };
        assert!(table_error(&d, &BOUND, &short).is_err());
    }

    #[test]
    #[ignore = "benchmark: run with cargo test --release -- --ignored"]
    fn benchmark_precompute_55() {
        let mut rng = XorShift(0x5eed_0055);
        let d = random_dense(&mut rng, 55, 55, 4);
        let start = std::time::Instant::now();
        let scores = RectScores::new(&d, &BOUND).unwrap();
        println!(
            "precompute 55 x 55, 4 surfaces: {} rectangles, {:.1} MB, {:.2} s",
            scores.len(),
            scores.bytes() as f64 / 1e6,
            start.elapsed().as_secs_f64()
        );
    }
}
