use super::full::{check_traced, full_from};
use super::score::{table_error, RectScores};
use super::{check_bound, check_dense, check_size, fast, Bound, Dense, Grid, Objective, Score};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Method {
    Full,
    Fast,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Attempt {
    pub size: usize,
    pub grid: Grid,
    pub score: Score, // recomputed over every dense point
}

#[derive(Clone, Debug, PartialEq)]
pub struct Grown {
    pub tried: Vec<Attempt>,
    pub chosen: usize, // into `tried`
    pub met: bool,
}

impl Grown {
    pub fn chosen(&self) -> &Attempt {
        &self.tried[self.chosen]
    }
}

/// Worst error over the dense points not kept that stops growth, below the gate of 1.0
/// because signoff re-simulates between grid points, where interpolation error peaks.
pub const GROWTH_TARGET: f64 = 0.8;

/// Reduces at `start` indices per axis and adds one index on each axis while the worst
/// error exceeds `target`, up to `largest` and never past the dense grid.
pub fn grow(
    d: &Dense,
    b: &Bound,
    start: usize,
    largest: usize,
    target: f64,
    objective: Objective,
    method: Method,
) -> Result<Grown, String> {
    check_dense(d)?;
    check_bound(b)?;
    check_size(d, start)?;
    if !(target.is_finite() && target > 0.0) {
        return Err(format!("growth target {target} must be finite and positive"));
    }
    if largest < start {
        return Err(format!("largest size {largest} is below the start {start}"));
    }
    let largest = largest.min(d.slews.len()).min(d.loads.len());
    let scores = match method {
        Method::Full => Some(RectScores::new(d, b)?),
        Method::Fast => None,
    };

    let mut tried = Vec::new();
    for size in start..=largest {
        let (grid, score) = match &scores {
            Some(scores) => {
                let result = full_from(scores, size, objective)?;
                let score = check_traced(d, b, &result)?;
                (result.grid, score)
            }
            None => {
                let grid = fast(d, b, size, objective)?;
                let score = table_error(d, b, &grid)?;
                (grid, score)
            }
        };
        tried.push(Attempt { size, grid, score });
        if score.worst <= target {
            return Ok(Grown { chosen: tried.len() - 1, tried, met: true });
        }
    }
    Ok(Grown { chosen: tried.len() - 1, tried, met: false })
}

#[cfg(test)]
mod tests {
    use super::*;

    const BOUND: Bound = Bound { pct: 5.0, floor: 1.0 };

    // Separable piecewise-linear surface: a grid is exact when it keeps every bend on
    // both axes, and each bend left out costs more than the target.
    fn bent(profile: &[f64]) -> Dense {
        let n = profile.len();
        Dense {
            slews: (0..n).map(|i| 1.0 + i as f64).collect(),
            loads: (0..n).map(|j| 1.0 + j as f64).collect(),
            surfaces: vec![(0..n).map(|i| (0..n).map(|j| 10.0 + profile[i] + profile[j]).collect()).collect()],
        }
    }

    #[test]
    fn grows_to_the_first_size_meeting_the_target() {
        let d = bent(&[0.0, 0.0, 0.0, 3.0, 6.0, 9.0, 12.0, 12.0, 12.0]);
        for method in [Method::Full, Method::Fast] {
            let grown = grow(&d, &BOUND, 2, 6, 0.8, Objective::Max, method).unwrap();
            assert!(grown.met, "{method:?} {grown:?}");
            let sizes: Vec<usize> = grown.tried.iter().map(|a| a.size).collect();
            assert_eq!(*sizes.last().unwrap(), grown.chosen().size);
            assert!(grown.chosen().score.worst <= 0.8);
            for attempt in &grown.tried[..grown.tried.len() - 1] {
                assert!(attempt.score.worst > 0.8, "{method:?} {attempt:?}");
            }
            assert_eq!(sizes, vec![2, 3, 4], "{method:?}");
            assert_eq!(grown.chosen().grid.rows, vec![0, 2, 6, 8]);
            assert_eq!(grown.chosen().score.worst, 0.0);
        }
    }

    // Flat at 10 with one bump at the centre of a 5 by 5 grid. At 2 by 2 the bump is the only
    // error, and with no percentage part and a floor of 5 a bump of 4 gives exactly 0.8.
    fn bump(height: f64) -> Dense {
        let mut surface = vec![vec![10.0; 5]; 5];
        surface[2][2] += height;
        Dense { slews: vec![1.0, 2.0, 3.0, 4.0, 5.0], loads: vec![1.0, 2.0, 3.0, 4.0, 5.0], surfaces: vec![surface] }
    }

    #[test]
    fn growth_target_just_past_its_limit() {
        assert_eq!(GROWTH_TARGET, 0.8);
        let bound = Bound { pct: 0.0, floor: 5.0 };
        for method in [Method::Full, Method::Fast] {
            let at = grow(&bump(4.0), &bound, 2, 4, GROWTH_TARGET, Objective::Max, method).unwrap();
            assert_eq!(at.tried.len(), 1, "{method:?} {at:?}");
            assert_eq!(at.chosen().score.worst, 0.8);
            assert!(at.met);

            let past = grow(&bump(4.0000005), &bound, 2, 4, GROWTH_TARGET, Objective::Max, method).unwrap();
            assert!(past.tried[0].score.worst > 0.8 && past.tried[0].score.worst < 0.80000011, "{past:?}");
            let sizes: Vec<usize> = past.tried.iter().map(|attempt| attempt.size).collect();
            assert_eq!(sizes, vec![2, 3], "{method:?}");
            assert!(past.met);
            assert_eq!(past.chosen().grid, Grid { rows: vec![0, 2, 4], cols: vec![0, 2, 4] });

            // the kept bump now spills half its height into its neighbours
            assert!((past.chosen().score.worst - 0.40000005).abs() < 1e-9, "{past:?}");
        }
    }

    #[test]
    fn reports_a_miss_at_the_largest_size() {
        let d = bent(&[0.0, 3.0, 0.0, 3.0, 0.0, 3.0, 0.0, 3.0, 0.0]);
        for method in [Method::Full, Method::Fast] {
            let grown = grow(&d, &BOUND, 3, 5, 0.8, Objective::Max, method).unwrap();
            assert!(!grown.met);
            assert_eq!(grown.tried.len(), 3);
            assert_eq!(grown.chosen().size, 5);
            assert!(grown.chosen().score.worst > 0.8);
        }
    }

    #[test]
    fn bad_growth_settings_fail() {
        let d = bent(&[0.0, 3.0, 0.0, 3.0, 0.0]);
        assert!(grow(&d, &BOUND, 6, 8, 0.8, Objective::Max, Method::Fast).is_err());
        assert!(grow(&d, &BOUND, 3, 2, 0.8, Objective::Max, Method::Fast).is_err());
        assert!(grow(&d, &BOUND, 2, 4, f64::NAN, Objective::Max, Method::Full).is_err());
        let capped = grow(&d, &BOUND, 4, 12, 0.8, Objective::Max, Method::Fast).unwrap();
        assert!(capped.met);
        assert_eq!(capped.chosen().size, 5);
    }
}
