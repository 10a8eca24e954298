use std::path::{Path, PathBuf};

use serde::Serialize;

use super::bench::{StepEdge, StepRule};
use super::run::{probe_in, ProbeCell, ProbeFigure, ProbeRequest};
use super::{read_bound, Settings, SPICE_LIMITS};
use crate::reduce::{normalised_error, Bound};
use crate::spice::Pool;

// CANDIDATES

/// A step rule with the integration tolerances of the arc testbench's `.options` line.
#[derive(Clone, Debug, PartialEq)]
pub struct StepCandidate {
    pub rule: StepRule,
    pub reltol: f64,
    pub trtol: f64,
}

/// Converged reference: tolerances far tighter than any candidate's and a quarter of the
/// characteriser's first step.
pub const REFERENCE: StepCandidate =
    StepCandidate { rule: StepRule { edge: StepEdge::Faster, divisor: 32.0 }, reltol: 1e-6, trtol: 0.05 };

impl StepCandidate {
    /// Reads `EDGE/DIVISOR,reltol=R,trtol=T`, with EDGE one of faster, slower and window.
    pub fn parse(text: &str) -> Result<StepCandidate, String> {
        let garbled = || format!("step candidate {text:?} is not EDGE/DIVISOR,reltol=R,trtol=T");
        let mut parts = text.split(',');
        let (edge, divisor) = parts.next().and_then(|rule| rule.split_once('/')).ok_or_else(garbled)?;
        let edge = match edge.trim() {
            "faster" => StepEdge::Faster,
            "slower" => StepEdge::Slower,
            "window" => StepEdge::Window,
            _ => return Err(garbled()),
        };
        let number = |value: &str| -> Result<f64, String> {
            value.trim().parse::<f64>().ok().filter(|number| number.is_finite() && *number > 0.0).ok_or_else(garbled)
        };
        let divisor = number(divisor)?;
        let (mut reltol, mut trtol) = (None, None);
        for part in parts {
            match part.split_once('=') {
                Some(("reltol", value)) if reltol.is_none() => reltol = Some(number(value)?),
                Some(("trtol", value)) if trtol.is_none() => trtol = Some(number(value)?),
                _ => return Err(garbled()),
            }
        }
        Ok(StepCandidate {
            rule: StepRule { edge, divisor },
            reltol: reltol.ok_or_else(garbled)?,
            trtol: trtol.ok_or_else(garbled)?,
        })
    }

    pub fn name(&self) -> String {
        let edge = match self.rule.edge {
            StepEdge::Faster => "faster",
            StepEdge::Slower => "slower",
            StepEdge::Window => "window",
        };
        format!("{edge}/{},reltol={:e},trtol={}", self.rule.divisor, self.reltol, self.trtol)
    }

    fn options(&self) -> String {
        format!(".options method=gear reltol={:e} trtol={}", self.reltol, self.trtol)
    }
}

/// A copy of the testbench folder whose arc testbench carries the candidate's tolerances.
pub fn candidate_decks(decks: &Path, folder: &Path, candidate: &StepCandidate) -> Result<PathBuf, String> {
    std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let entries = std::fs::read_dir(decks).map_err(|error| format!("{}: {error}", decks.display()))?;
    for entry in entries {
        let path = entry.map_err(|error| format!("{}: {error}", decks.display()))?.path();
        let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
        let text = if path.file_name().is_some_and(|name| name == "arc.sp") {
            with_options(&text, &candidate.options()).map_err(|error| format!("{}: {error}", path.display()))?
        } else {
            text
        };
        let target = folder.join(path.file_name().ok_or("deck without a name")?);
        std::fs::write(&target, text).map_err(|error| format!("{}: {error}", target.display()))?;
    }
    Ok(folder.to_path_buf())
}

/// The testbench with its one `.options` line replaced.
pub(crate) fn with_options(text: &str, options: &str) -> Result<String, String> {
    let lines: Vec<&str> = text.lines().filter(|line| line.starts_with(".options")).collect();
    match lines.as_slice() {
        [line] => Ok(text.replace(line, options)),
        _ => Err(format!("{} .options lines where the study needs exactly one", lines.len())),
    }
}

// STUDY

/// How far one candidate's figures lie from the converged reference, and what its transients cost.
#[derive(Clone, Debug, Serialize)]
pub struct StepStudyRow {
    pub candidate: String,
    pub transients: usize,
    pub worst_corner: f64, // of the bound, at the four corners of every arc's kit grid
    pub worst_corner_at: String,
    pub worst_grid: f64, // of the bound, at every point of every arc's kit grid
    pub worst_grid_at: String,
    pub median_points: usize,
    pub mean_points: f64,
    pub largest_points: usize,
    pub median_cpu: f64,
    pub mean_cpu: f64,
}

/// The kit grid of every arc of a cell at one step rule, and which of its points are corners.
fn kit_requests(probe_cell: &ProbeCell, rule: StepRule) -> (Vec<ProbeRequest>, Vec<bool>) {
    let mut requests = Vec::new();
    let mut corners = Vec::new();
    for plan in &probe_cell.plans {
        let (slews, loads) = (&plan.kit_slews, &plan.kit_loads);
        for (row, &slew) in slews.iter().enumerate() {
            for (col, &load) in loads.iter().enumerate() {
                requests.push(ProbeRequest { arc: plan.label(), slew, load, rule });
                corners.push((row == 0 || row + 1 == slews.len()) && (col == 0 || col + 1 == loads.len()));
            }
        }
    }
    (requests, corners)
}

/// Median of a list that is not empty.
fn median(values: &mut [f64]) -> f64 {
    values.sort_by(f64::total_cmp);
    let middle = values.len() / 2;
    if values.len() % 2 == 1 {
        values[middle]
    } else {
        (values[middle - 1] + values[middle]) / 2.0
    }
}

/// Runs every candidate and the converged reference at every point of the kit grid of every
/// arc of the cells, in every side state and both edges, and scores each candidate.
pub fn step_study(settings: &Settings, candidates: &[StepCandidate]) -> Result<Vec<StepStudyRow>, String> {
    let (pct, ps) = read_bound(&settings.limits_file)?;
    let folder = settings.build.join("steps");
    let mut all = vec![REFERENCE.clone()];
    all.extend(candidates.iter().cloned());

    let mut probe_cells = Vec::new(); // candidate by cell
    for (index, candidate) in all.iter().enumerate() {
        let decks = candidate_decks(&settings.decks, &folder.join(format!("decks{index}")), candidate)?;
        let candidate_settings = Settings { decks, ..settings.clone() };
        let mut row = Vec::new();
        for cell in &settings.cells {
            row.push(ProbeCell::load(&candidate_settings, cell)?);
        }
        probe_cells.push(row);
    }
    let mut requests = Vec::new();
    let mut corners = Vec::new();
    for (candidate, row) in all.iter().zip(&probe_cells) {
        let mut of_candidate = Vec::new();
        for probe_cell in row {
            let (cell_requests, cell_corners) = kit_requests(probe_cell, candidate.rule);
            of_candidate.push(cell_requests);
            corners.push(cell_corners);
        }
        requests.push(of_candidate);
    }
    let mut sets = Vec::new();
    for (row, of_candidate) in probe_cells.iter().zip(&requests) {
        for (probe_cell, cell_requests) in row.iter().zip(of_candidate) {
            sets.push((probe_cell, cell_requests.as_slice()));
        }
    }

    let mut pool = Pool::new(&settings.exe, settings.jobs, &settings.build.join("run"), SPICE_LIMITS.clone(), &[])?;
    let figures = probe_in(&mut pool, &sets)?;

    let cells = settings.cells.len();
    let reference = &figures[..cells];
    let mut rows = Vec::new();
    for (index, candidate) in candidates.iter().enumerate() {
        let of_candidate = &figures[(index + 1) * cells..(index + 2) * cells];
        let named: Vec<(String, f64)> =
            probe_cells[0].iter().map(|probe_cell| (probe_cell.cell.clone(), probe_cell.header.time_unit)).collect();
        rows.push(score(candidate, of_candidate, reference, &requests[0], &corners[..cells], (pct, ps), &named)?);
    }
    Ok(rows)
}

/// Worst distance from the reference at the corners and over the grid, and the cost of the
/// candidate's transients.
fn score(
    candidate: &StepCandidate,
    figures: &[Vec<Vec<ProbeFigure>>],
    reference: &[Vec<Vec<ProbeFigure>>],
    requests: &[Vec<ProbeRequest>],
    corners: &[Vec<bool>],
    (pct, ps): (f64, f64),
    cells: &[(String, f64)], // name and Liberty time unit
) -> Result<StepStudyRow, String> {
    let mut worst_corner = (0.0f64, String::new());
    let mut worst_grid = (0.0f64, String::new());
    let mut points = Vec::new();
    let mut cpu = Vec::new();
    for (cell, ((cell_figures, cell_reference), cell_requests)) in
        figures.iter().zip(reference).zip(requests).enumerate()
    {
        let (cell_name, time_unit) = &cells[cell];
        let floor = ps * 1e-12 / time_unit;
        for (request, ((found, converged), corner)) in
            cell_requests.iter().zip(cell_figures.iter().zip(cell_reference).zip(&corners[cell]))
        {
            if found.len() != converged.len() || found.is_empty() {
                return Err(format!(
                    "{}/{}: {} figures against {} converged",
                    cell_name,
                    request.arc,
                    found.len(),
                    converged.len()
                ));
            }
            for (figure, truth) in found.iter().zip(converged) {
                if (&figure.state, &figure.output_edge) != (&truth.state, &truth.output_edge) {
                    return Err(format!("{}/{}: figures out of order", cell_name, request.arc));
                }
                points.push(figure.points as f64);
                cpu.push(figure.cpu_seconds);
                for (name, value, converged) in
                    [("delay", figure.delay, truth.delay), ("slew", figure.slew, truth.slew)]
                {
                    let distance = normalised_error(&Bound { pct, floor }, value, converged);
                    if !distance.is_finite() {
                        return Err(format!("{}/{}: {name} {value} against {converged}", cell_name, request.arc));
                    }
                    let at = || {
                        format!(
                            "{} {} at {} ns, {} pF, {} {} {name}",
                            cell_name.trim_start_matches("sky130_fd_sc_hd__"),
                            request.arc,
                            request.slew,
                            request.load,
                            if figure.state.is_empty() { "no side input" } else { &figure.state },
                            figure.output_edge
                        )
                    };
                    if distance > worst_grid.0 {
                        worst_grid = (distance, at());
                    }
                    if *corner && distance > worst_corner.0 {
                        worst_corner = (distance, at());
                    }
                }
            }
        }
    }
    let transients = points.len();
    let largest_points = points.iter().cloned().fold(0.0, f64::max) as usize;
    let mean_points = points.iter().sum::<f64>() / transients as f64;
    Ok(StepStudyRow {
        candidate: candidate.name(),
        transients,
        worst_corner: worst_corner.0,
        worst_corner_at: worst_corner.1,
        worst_grid: worst_grid.0,
        worst_grid_at: worst_grid.1,
        median_points: median(&mut points) as usize,
        mean_points,
        largest_points,
        median_cpu: median(&mut cpu.clone()),
        mean_cpu: cpu.iter().sum::<f64>() / transients as f64,
    })
}

/// The candidate with the fewest accepted time points a transient on average (by mean CPU on
/// a tie) among those whose every figure stays within `limit` of the bound from the reference.
pub fn fewest_steps(rows: &[StepStudyRow], limit: f64) -> Option<&StepStudyRow> {
    rows.iter()
        .filter(|row| row.worst_grid < limit && row.worst_corner < limit)
        .min_by(|a, b| a.mean_points.total_cmp(&b.mean_points).then(a.mean_cpu.total_cmp(&b.mean_cpu)))
}

/// The study as a Markdown table, with the chosen candidate named below it.
pub fn study_table(rows: &[StepStudyRow], limit: f64) -> String {
    let mut text = String::from(
        "| candidate | transients | worst at corners | worst on kit grid | points median | points mean | points largest | CPU s median | CPU s mean |\n|---|---|---|---|---|---|---|---|---|\n",
    );
    for row in rows {
        text.push_str(&format!(
            "| {} | {} | {:.3} | {:.3} | {} | {:.0} | {} | {:.4} | {:.4} |\n",
            row.candidate,
            row.transients,
            row.worst_corner,
            row.worst_grid,
            row.median_points,
            row.mean_points,
            row.largest_points,
            row.median_cpu,
            row.mean_cpu
        ));
    }
    text.push('\n');
    for row in rows {
        text.push_str(&format!("- {}: worst on the kit grid at {}\n", row.candidate, row.worst_grid_at));
    }
    text.push('\n');
    match fewest_steps(rows, limit) {
        Some(row) => text.push_str(&format!("Fewest steps within {limit} of the bound: {}\n", row.candidate)),
        None => text.push_str(&format!("No candidate keeps every figure within {limit} of the bound.\n")),
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn candidates_read_back_and_garbled_ones_fail() {
        let candidate = StepCandidate::parse("slower/4,reltol=1e-4,trtol=1").unwrap();
        assert_eq!(candidate.rule, StepRule { edge: StepEdge::Slower, divisor: 4.0 });
        assert_eq!((candidate.reltol, candidate.trtol), (1e-4, 1.0));
        assert_eq!(StepCandidate::parse(&candidate.name()).unwrap(), candidate);
        assert_eq!(StepCandidate::parse(&REFERENCE.name()).unwrap(), REFERENCE);
        for garbled in [
            "",
            "slower/4",
            "slower/4,reltol=1e-4",
            "quicker/4,reltol=1e-4,trtol=1",
            "slower/0,reltol=1e-4,trtol=1",
            "slower/-2,reltol=1e-4,trtol=1",
            "slower/4,reltol=1e-4,trtol=1,trtol=2",
            "slower/4,reltol=x,trtol=1",
            "slower/4,reltol=1e-4,trtol=1,method=trap",
        ] {
            assert!(StepCandidate::parse(garbled).is_err(), "{garbled:?} was read");
        }
    }

    #[test]
    fn testbench_needs_exactly_one_options_line() {
        let deck = "* title\n.options method=gear reltol=1e-5 trtol=0.15\nr1 a 0 1k\n";
        let written = with_options(deck, ".options method=gear reltol=1e-06 trtol=0.05").unwrap();
        assert_eq!(written, "* title\n.options method=gear reltol=1e-06 trtol=0.05\nr1 a 0 1k\n");
        assert!(with_options("* title\nr1 a 0 1k\n", ".options").is_err());
        assert!(with_options("* title\n.options a\n.options b\n", ".options").is_err());
    }

    #[test]
    fn step_rules_take_the_faster_or_slower_edge() {
        let faster = StepRule { edge: StepEdge::Faster, divisor: 8.0 };
        for (ramp, transition) in [(8e-12, 80e-12), (80e-12, 8e-12)] {
            assert!((faster.max_step(ramp, transition, 1e-9) - 1e-12).abs() < 1e-24);
            let slower = StepRule { edge: StepEdge::Slower, ..faster };
            assert!((slower.max_step(ramp, transition, 1e-9) - 10e-12).abs() < 1e-24);
        }
        let window = StepRule { edge: StepEdge::Window, divisor: 50.0 };
        assert!((window.max_step(8e-12, 80e-12, 1e-9) - 20e-12).abs() < 1e-24);
        assert!((faster.finer(2.0).max_step(8e-12, 80e-12, 1e-9) - 0.5e-12).abs() < 1e-24);
    }

    fn row(candidate: &str, worst: f64, mean_points: f64, mean_cpu: f64) -> StepStudyRow {
        StepStudyRow {
            candidate: candidate.to_string(),
            transients: 10,
            worst_corner: worst,
            worst_corner_at: String::new(),
            worst_grid: worst,
            worst_grid_at: String::new(),
            median_points: mean_points as usize,
            mean_points,
            largest_points: 2 * mean_points as usize,
            median_cpu: mean_cpu,
            mean_cpu,
        }
    }

    #[test]
    fn fewest_steps_within_the_limit_in_either_order() {
        let slow = row("slow", 0.02, 600.0, 0.2);
        let quick = row("quick", 0.09, 200.0, 0.05);
        let past = row("past", 0.1, 100.0, 0.01);
        for rows in [vec![slow.clone(), quick.clone(), past.clone()], vec![past.clone(), quick.clone(), slow.clone()]] {
            assert_eq!(fewest_steps(&rows, 0.1).unwrap().candidate, "quick");
        }
        // a candidate past the limit at one corner only is not chosen
        let mut corner = row("corner", 0.02, 50.0, 0.01);
        corner.worst_corner = 0.11;
        assert_eq!(fewest_steps(&[corner.clone(), slow.clone()], 0.1).unwrap().candidate, "slow");
        // equal steps fall to the cheaper CPU, in either order
        let cheap = row("cheap", 0.02, 600.0, 0.1);
        for rows in [vec![slow.clone(), cheap.clone()], vec![cheap.clone(), slow.clone()]] {
            assert_eq!(fewest_steps(&rows, 0.1).unwrap().candidate, "cheap");
        }
        assert!(fewest_steps(&[past], 0.1).is_none());
        assert!(study_table(&[], 0.1).contains("No candidate"));
    }

    fn figure(output_edge: &str, delay: f64, slew: f64, points: usize) -> ProbeFigure {
        ProbeFigure {
            state: "B=0".to_string(),
            input_edge: "rise".to_string(),
            output_edge: output_edge.to_string(),
            delay,
            slew,
            points,
            cpu_seconds: 0.01 * points as f64,
        }
    }

    #[test]
    fn score_by_hand_at_a_corner_and_off_it() {
        let rule = StepRule { edge: StepEdge::Faster, divisor: 8.0 };
        let requests = vec![vec![
            ProbeRequest { arc: "A-Y".to_string(), slew: 0.01, load: 0.0005, rule },
            ProbeRequest { arc: "A-Y".to_string(), slew: 0.1, load: 0.01, rule },
        ]];
        let corners = vec![vec![true, false]];
        let reference = vec![vec![
            vec![figure("fall", 0.1, 0.2, 900), figure("rise", 0.02, 0.04, 900)],
            vec![figure("fall", 0.3, 0.5, 900), figure("rise", 0.4, 0.6, 900)],
        ]];
        // at the corner the rise delay is 0.5 ps off a 20 ps figure, below the 2 ps floor: 0.25;
        // off it the fall slew is 2.5 ps off 500 ps, against 5 percent of 500 ps: 0.1
        let found = vec![vec![
            vec![figure("fall", 0.1, 0.2, 100), figure("rise", 0.0205, 0.04, 300)],
            vec![figure("fall", 0.3, 0.5025, 200), figure("rise", 0.4, 0.6, 400)],
        ]];
        let candidate = StepCandidate::parse("faster/8,reltol=1e-5,trtol=0.15").unwrap();
        let cells = [("sky130_fd_sc_hd__clkinv_8".to_string(), 1e-9)];
        let scored = score(&candidate, &found, &reference, &requests, &corners, (5.0, 2.0), &cells).unwrap();
        assert!((scored.worst_corner - 0.25).abs() < 1e-9, "{scored:?}");
        assert!((scored.worst_grid - 0.25).abs() < 1e-9, "{scored:?}");
        assert_eq!(scored.worst_corner_at, "clkinv_8 A-Y at 0.01 ns, 0.0005 pF, B=0 rise delay");
        assert_eq!((scored.transients, scored.median_points, scored.largest_points), (4, 250, 400));
        assert!((scored.mean_points - 250.0).abs() < 1e-9 && (scored.mean_cpu - 2.5).abs() < 1e-9);

        // the worst off the corners is reported on the grid only
        let mut far = found.clone();
        far[0][1][1].delay = 0.42; // 20 ps off 400 ps: 1.0 of the bound
        let scored = score(&candidate, &far, &reference, &requests, &corners, (5.0, 2.0), &cells).unwrap();
        assert!((scored.worst_corner - 0.25).abs() < 1e-9 && (scored.worst_grid - 1.0).abs() < 1e-9, "{scored:?}");

        // figures out of order, missing or not finite fail
        let mut swapped = found.clone();
        swapped[0][0].swap(0, 1);
        assert!(score(&candidate, &swapped, &reference, &requests, &corners, (5.0, 2.0), &cells).is_err());
        let mut short = found.clone();
        short[0][1].pop();
        assert!(score(&candidate, &short, &reference, &requests, &corners, (5.0, 2.0), &cells).is_err());
        let mut broken = found;
        broken[0][0][0].slew = f64::NAN;
        assert!(score(&candidate, &broken, &reference, &requests, &corners, (5.0, 2.0), &cells).is_err());
    }

    #[test]
    fn median_of_odd_and_even_lists() {
        assert_eq!(median(&mut [3.0, 1.0, 2.0]), 2.0);
        assert_eq!(median(&mut [4.0, 1.0, 3.0, 2.0]), 2.5);
    }
}
