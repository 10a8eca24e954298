use super::{check_dense, check_indices, Dense, Grid};

fn near(a: f64, b: f64, relative: f64) -> bool {
    (a - b).abs() <= relative * a.abs().max(b.abs())
}

/// Relative distance within which a kit index value matches a dense axis value.
pub const KIT_MATCH: f64 = 1e-9;

fn find(axis: &[f64], value: f64) -> Option<usize> {
    axis.iter().position(|&v| near(v, value, KIT_MATCH))
}

/// Indices of the kit's own index values in the dense axes.
pub fn kit_grid(d: &Dense, kit_slews: &[f64], kit_loads: &[f64]) -> Result<Grid, String> {
    check_dense(d)?;
    let locate = |name: &str, axis: &[f64], kit: &[f64]| -> Result<Vec<usize>, String> {
        let indices = kit
            .iter()
            .map(|&value| find(axis, value).ok_or_else(|| format!("kit {name} value {value} is not on the dense axis")))
            .collect::<Result<Vec<_>, _>>()?;
        check_indices(&format!("kit {name}"), &indices, axis.len())?;
        Ok(indices)
    };
    Ok(Grid { rows: locate("slew", &d.slews, kit_slews)?, cols: locate("load", &d.loads, kit_loads)? })
}

/// `count` logarithmically spaced values from `first` to `last`, merged with the kit
/// values. A value within a relative 1e-6 of a kit value is replaced by the kit value.
pub fn dense_axis(first: f64, last: f64, count: usize, kit: &[f64]) -> Result<Vec<f64>, String> {
    if !(first.is_finite() && last.is_finite() && first > 0.0 && last > first) {
        return Err(format!("dense axis from {first} to {last} must be positive and increasing"));
    }
    if count < 2 {
        return Err(format!("dense axis needs at least 2 values, {count} asked"));
    }
    if let Some(value) = kit.iter().find(|v| !(v.is_finite() && **v > 0.0)) {
        return Err(format!("kit index value {value} must be finite and positive"));
    }

    // logarithmic points, ends set exactly
    let ratio = (last / first).ln() / (count - 1) as f64;
    let mut points: Vec<(f64, bool)> = (0..count)
        .map(|step| match step {
            0 => (first, false),
            _ if step + 1 == count => (last, false),
            _ => (first * (ratio * step as f64).exp(), false),
        })
        .collect();
    points.extend(kit.iter().map(|&value| (value, true)));
    points.sort_by(|a, b| a.0.total_cmp(&b.0));

    // collapse near-duplicates onto the kit value
    let mut axis: Vec<(f64, bool)> = Vec::with_capacity(points.len());
    for (value, from_kit) in points {
        match axis.last_mut() {
            Some(held) if near(held.0, value, 1e-6) => {
                if from_kit && !held.1 {
                    *held = (value, true);
                }
            }
            _ => axis.push((value, from_kit)),
        }
    }
    Ok(axis.into_iter().map(|(value, _)| value).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn dense_axis_merges_and_collapses() {
        let kit = [0.01, 0.023, 0.0530001, 1.5];
        let axis = dense_axis(0.01, 1.5, 5, &kit).unwrap();
        // log points 0.01, 0.0350, 0.1225, 0.4286, 1.5
        assert_eq!(axis.len(), 7);
        assert_eq!(axis[0], 0.01);
        assert_eq!(axis[6], 1.5);
        assert!(axis.contains(&0.023));
        assert!(axis.contains(&0.0530001));
        assert!(axis.windows(2).all(|pair| pair[1] > pair[0]));

        // a log point a hair off a kit value takes the kit value
        let second = 0.01 * ((1.5f64 / 0.01).ln() / 4.0).exp();
        let shifted = [0.01, second * (1.0 + 5e-7), 1.5];
        let axis = dense_axis(0.01, 1.5, 5, &shifted).unwrap();
        assert_eq!(axis.len(), 5);
        assert!(axis.contains(&shifted[1]));
        let apart = [0.01, second * (1.0 + 2e-6), 1.5];
        assert_eq!(dense_axis(0.01, 1.5, 5, &apart).unwrap().len(), 6);
    }

    #[test]
    fn dense_axis_rejects_bad_ranges() {
        assert!(dense_axis(0.0, 1.0, 5, &[]).is_err());
        assert!(dense_axis(1.0, 0.5, 5, &[]).is_err());
        assert!(dense_axis(0.1, 1.0, 1, &[]).is_err());
        assert!(dense_axis(0.1, 1.0, 5, &[f64::NAN]).is_err());
    }

    fn dense() -> Dense {
        let slews = dense_axis(0.01, 1.5, 6, &[0.01, 0.08, 1.5]).unwrap();
        let loads = dense_axis(0.0005, 0.2, 6, &[0.0005, 0.004, 0.2]).unwrap();
        let surfaces = vec![vec![vec![1.0; loads.len()]; slews.len()]];
        Dense { slews, loads, surfaces }
    }

    #[test]
    fn kit_values_are_found() {
        let d = dense();
        let g = kit_grid(&d, &[0.01, 0.08 * (1.0 + 1e-12), 1.5], &[0.0005, 0.004, 0.2]).unwrap();
        assert_eq!(g.rows.len(), 3);
        assert_eq!(d.slews[g.rows[1]], 0.08);
        assert_eq!(d.loads[g.cols[1]], 0.004);
        assert_eq!(*g.rows.last().unwrap(), d.slews.len() - 1);
    }

    #[test]
    fn kit_match_just_past_its_tolerance() {
        let d = dense();
        let loads = [0.0005, 0.004, 0.2];
        for side in [1.0, -1.0] {
            let inside = 0.08 * (1.0 + side * 0.9 * KIT_MATCH);
            let outside = 0.08 * (1.0 + side * 1.1 * KIT_MATCH);
            let g = kit_grid(&d, &[0.01, inside, 1.5], &loads).unwrap();
            assert_eq!(d.slews[g.rows[1]], 0.08);
            let message = kit_grid(&d, &[0.01, outside, 1.5], &loads).unwrap_err();
            assert!(message.contains("not on the dense axis"), "{message}");
        }
    }

    #[test]
    fn missing_kit_value_fails() {
        let d = dense();
        let message = kit_grid(&d, &[0.01, 0.0801, 1.5], &[0.0005, 0.004, 0.2]).unwrap_err();
        assert!(message.contains("0.0801"), "{message}");
        assert!(kit_grid(&d, &[0.01, 0.08], &[0.0005, 0.2]).is_err());
    }
}
