use super::score::normalised_error;
use super::{check_bound, check_dense, check_size, Bound, Dense, Grid, Objective, Score};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Axis {
    Slew,
    Load,
}

// BAND SCORES

/// Linear-interpolation error along `axis` of every dense line across the band between
/// dense indices i < k, counted half-open like the rectangles.
pub fn band_score(d: &Dense, b: &Bound, axis: Axis, i: usize, k: usize) -> Result<Score, String> {
    check_dense(d)?;
    check_bound(b)?;
    let (along, across) = match axis {
        Axis::Slew => (&d.slews, d.loads.len()),
        Axis::Load => (&d.loads, d.slews.len()),
    };
    let len = along.len();
    if !(i < k && k < len) {
        return Err(format!("band ({i}, {k}) is not inside an axis of {len}"));
    }
    let end = if k + 1 == len { k + 1 } else { k };
    let value = |surface: &Vec<Vec<f64>>, at: usize, line: usize| match axis {
        Axis::Slew => surface[at][line],
        Axis::Load => surface[line][at],
    };

    let mut score = Score::ZERO;
    for surface in &d.surfaces {
        for line in 0..across {
            let (f0, f1) = (value(surface, i, line), value(surface, k, line));
            for at in i..end {
                let t = (along[at] - along[i]) / (along[k] - along[i]);
                let measured = value(surface, at, line);
                let e = normalised_error(b, (1.0 - t) * f0 + t * f1, measured);
                score.worst = score.worst.max(e);
                score.sum += e;
            }
        }
    }
    if !score.is_finite() {
        return Err(format!("band ({i}, {k}) on the {axis:?} axis has a non-finite score {score:?}"));
    }
    Ok(score)
}

// ONE-DIMENSIONAL PROGRAMME

/// Least chain of `steps` bands from index 0 to len - 1 under `better`, using only
/// admitted bands. Returns the combined score and the kept indices.
fn chain(
    bands: &[Vec<Score>],
    steps: usize,
    admit: impl Fn(Score) -> bool,
    better: impl Fn(Score, Score) -> bool,
) -> Option<(Score, Vec<usize>)> {
    let len = bands.len();
    let mut cost: Vec<Option<Score>> =
        (0..len).map(|i| (i + 1 < len && admit(bands[i][len - 1])).then(|| bands[i][len - 1])).collect();
    let mut next: Vec<Vec<usize>> = vec![vec![len - 1; len]];

    for s in 2..=steps {
        let mut level = vec![None; len];
        let mut pointer = vec![len; len];
        for i in 0..len.saturating_sub(s) {
            for k in i + 1..len - s + 1 {
                let (Some(rest), true) = (cost[k], admit(bands[i][k])) else { continue };
                let total = bands[i][k].combine(rest);
                if level[i].is_none_or(|held| better(total, held)) {
                    level[i] = Some(total);
                    pointer[i] = k;
                }
            }
        }
        cost = level;
        next.push(pointer);
    }

    let total = cost[0]?;
    let mut kept = vec![0];
    let mut at = 0;
    for s in (1..=steps).rev() {
        at = next[s - 1][at];
        kept.push(at);
    }
    Some((total, kept))
}

fn band_table(d: &Dense, b: &Bound, axis: Axis) -> Result<Vec<Vec<Score>>, String> {
    let len = match axis {
        Axis::Slew => d.slews.len(),
        Axis::Load => d.loads.len(),
    };
    let mut bands = vec![vec![Score::ZERO; len]; len];
    for (i, line) in bands.iter_mut().enumerate() {
        for (k, band) in line.iter_mut().enumerate().skip(i + 1) {
            *band = band_score(d, b, axis, i, k)?;
        }
    }
    Ok(bands)
}

/// Picks `size` indices on one axis, 0 and the last included.
pub fn fast_axis(
    d: &Dense,
    b: &Bound,
    axis: Axis,
    size: usize,
    objective: Objective,
) -> Result<(Vec<usize>, Score), String> {
    check_dense(d)?;
    check_bound(b)?;
    check_size(d, size)?;
    let bands = band_table(d, b, axis)?;
    let steps = size - 1;

    // The max objective runs twice because a (worst, sum) pair does not split into
    // independent halves. The least worst error comes first, then the least sum among
    // the chains whose every band stays within it.
    let found = match objective {
        Objective::Sum => chain(&bands, steps, |_| true, |a, b| a.sum < b.sum),
        Objective::Max => {
            let (least, _) = chain(&bands, steps, |_| true, |a, b| a.worst < b.worst)
                .ok_or_else(|| format!("no {axis:?} chain of {size} indices"))?;
            chain(&bands, steps, |band| band.worst <= least.worst, |a, b| a.sum < b.sum)
        }
    };
    let (score, kept) = found.ok_or_else(|| format!("no {axis:?} chain of {size} indices"))?;
    if kept.len() != size || kept.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(format!("{axis:?} indices {kept:?} are not {size} increasing values"));
    }
    Ok((kept, score))
}

/// Rows and columns picked independently.
pub fn fast(d: &Dense, b: &Bound, size: usize, objective: Objective) -> Result<Grid, String> {
    let (rows, _) = fast_axis(d, b, Axis::Slew, size, objective)?;
    let (cols, _) = fast_axis(d, b, Axis::Load, size, objective)?;
    Ok(Grid { rows, cols })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::reduce::testing::{random_dense, XorShift};

    const BOUND: Bound = Bound { pct: 5.0, floor: 2.0 };

    fn exhaustive(d: &Dense, axis: Axis, size: usize, objective: Objective) -> Score {
        let len = match axis {
            Axis::Slew => d.slews.len(),
            Axis::Load => d.loads.len(),
        };
        let mut best: Option<Score> = None;
        for mask in 0u32..1 << (len - 2) {
            if mask.count_ones() as usize != size - 2 {
                continue;
            }
            let mut kept = vec![0];
            kept.extend((1..len - 1).filter(|index| mask & 1 << (index - 1) != 0));
            kept.push(len - 1);
            let mut score = Score::ZERO;
            for pair in kept.windows(2) {
                score = score.combine(band_score(d, &BOUND, axis, pair[0], pair[1]).unwrap());
            }
            if best.is_none_or(|held| objective.better(score, held)) {
                best = Some(score);
            }
        }
        best.unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
    }

    #[test]
    fn programme_equals_exhaustive_search() {
        let mut rng = XorShift(0x5eed_0005);
        for (n, m) in [(10, 10), (7, 10), (10, 6), (5, 4), (9, 8), (10, 9)] {
            let d = random_dense(&mut rng, n, m, 3);
            for size in 2..=4.min(n).min(m) {
                for objective in [Objective::Max, Objective::Sum] {
                    for axis in [Axis::Slew, Axis::Load] {
                        let (kept, got) = fast_axis(&d, &BOUND, axis, size, objective).unwrap();
                        let want = exhaustive(&d, axis, size, objective);
                        let mut again = Score::ZERO;
                        for pair in kept.windows(2) {
                            again = again.combine(band_score(&d, &BOUND, axis, pair[0], pair[1]).unwrap());
                        }
                        assert_eq!(again.worst, got.worst);
                        assert!(close(again.sum, got.sum));
                        if objective == Objective::Max {
                            assert_eq!(got.worst, want.worst, "{n} x {m} into {size} {axis:?}");
                        }
                        assert!(
                            close(got.sum, want.sum),
                            "{n} x {m} into {size} {axis:?} {objective:?}: {got:?} {want:?}"
                        );
                    }
                }
            }
        }
    }

    // Both interior choices leave a worst error of exactly 1. The small column separates them,
    // and mirroring the rows puts the better choice first or second in search order.
    fn tie(better_first: bool) -> Dense {
        let line = [0.0, 2.0, 2.0, 0.0];
        let small = if better_first { [0.0, 0.6, 0.0, 0.0] } else { [0.0, 0.0, 0.6, 0.0] };
        Dense {
            slews: vec![0.0, 1.0, 2.0, 3.0],
            loads: vec![0.0, 1.0, 2.0],
            surfaces: vec![(0..4).map(|r| vec![line[r], small[r], small[r]]).collect()],
        }
    }

    #[test]
    fn tie_on_worst_is_split_by_the_sum() {
        let bound = Bound { pct: 5.0, floor: 1.0 };
        for (better_first, want) in [(false, vec![0, 2, 3]), (true, vec![0, 1, 3])] {
            let d = tie(better_first);
            let (kept, score) = fast_axis(&d, &bound, Axis::Slew, 3, Objective::Max).unwrap();
            assert_eq!(kept, want, "better first: {better_first}");
            assert_eq!(score.worst, 1.0);
            assert!((score.sum - 1.6).abs() < 1e-12, "{score:?}");
        }
    }

    #[test]
    fn bad_inputs_fail() {
        let mut rng = XorShift(0x5eed_0006);
        let mut d = random_dense(&mut rng, 6, 5, 2);
        assert!(fast(&d, &BOUND, 6, Objective::Sum).is_err());
        assert!(band_score(&d, &BOUND, Axis::Load, 2, 5).is_err());
        d.surfaces[0][1][1] = f64::NAN;
        assert!(fast(&d, &BOUND, 3, Objective::Sum).is_err());
        d.surfaces[0][1] = vec![1.0; 4];
        assert!(fast(&d, &BOUND, 3, Objective::Max).is_err());
    }

    #[test]
    #[ignore = "benchmark: run with cargo test --release -- --ignored"]
    fn benchmark_fast_55() {
        let mut rng = XorShift(0x5eed_0055);
        let d = random_dense(&mut rng, 55, 55, 4);
        let start = std::time::Instant::now();
        let grid = fast(&d, &BOUND, 7, Objective::Max).unwrap();
        println!(
            "fast 55 x 55 into 7 x 7: {:.3} s, {:?}",
            start.elapsed().as_secs_f64(),
            crate::reduce::table_error(&d, &BOUND, &grid).unwrap()
        );
    }
}
