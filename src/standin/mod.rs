use std::path::{Path, PathBuf};
use std::time::Instant;

use serde::Serialize;

use crate::characterize::{netlist_path, read_bound, write_netlists};
use crate::corner::corner;
use crate::liberty::cell::cell_info;
use crate::liberty::header::{ramp_full_swing_factor_for, read_header, Header};
use crate::liberty::parse::parse_file;
use crate::liberty::write::write_file_atomic;
use crate::measure::Edge;

pub mod arcs;
pub mod dcalc;
pub mod spice;

use arcs::{edge_word, external_load, places, three_state_arcs, Arc, Place};
use dcalc::{run_dcalc, verilog, Dcalc, DcalcRequest};
use spice::{build_deck, read_figures, run_decks, DeckInput, Ends};

pub struct Options {
    pub library: PathBuf,
    pub cells: Vec<String>,
    pub corner: String,
    pub build: PathBuf,
    pub jobs: usize,
    pub script: PathBuf,
    pub template: PathBuf,
    pub limits: PathBuf,
}

// JUDGEMENT

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Figure {
    Delay,
    Slew,
}

impl Figure {
    fn word(self) -> &'static str {
        match self {
            Figure::Delay => "delay",
            Figure::Slew => "slew",
        }
    }
}

/// The error of OpenSTA against ngspice and what it may be, both in ps.
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct Judged {
    pub sta_ps: f64,
    pub spice_ps: f64,
    pub error_ps: f64,
    pub allowed_ps: f64,
    pub pass: bool,
}

/// |OpenSTA - ngspice| may reach the larger of `pct` percent of the ngspice figure and `ps`.
pub fn judge(sta_ps: f64, spice_ps: f64, pct: f64, ps: f64) -> Judged {
    let error_ps = sta_ps - spice_ps;
    let allowed_ps = (pct / 100.0 * spice_ps.abs()).max(ps);
    Judged { sta_ps, spice_ps, error_ps, allowed_ps, pass: error_ps.abs() <= allowed_ps }
}

impl Judged {
    pub fn share(&self) -> f64 {
        self.error_ps.abs() / self.allowed_ps
    }
}

#[derive(Clone, Debug, Serialize)]
pub struct Row {
    pub cell: String,
    pub arc: String,
    pub timing_type: String,
    pub edge: &'static str,
    pub point: arcs::Kind,
    pub figure: Figure,
    pub slew_ps: f64,
    pub total_ff: f64,
    pub external_ff: f64,
    pub outcome: Result<Judged, String>, // a point that could not be run holds its reason
}

impl Row {
    fn name(&self) -> String {
        format!(
            "{} {} {} {} {} {}",
            self.cell,
            self.arc,
            self.timing_type,
            self.edge,
            self.point.word(),
            self.figure.word()
        )
    }

    pub fn line(&self) -> String {
        let place =
            format!("slew {:.3} ps, total {:.4} fF, external {:.4} fF", self.slew_ps, self.total_ff, self.external_ff);
        match &self.outcome {
            Ok(judged) => format!(
                "{}: {place}, OpenSTA {:.3} ps, ngspice {:.3} ps, error {:+.3} ps, allowed {:.3} ps, {}",
                self.name(),
                judged.sta_ps,
                judged.spice_ps,
                judged.error_ps,
                judged.allowed_ps,
                if judged.pass { "pass" } else { "MISS" }
            ),
            Err(reason) => format!("{}: {place}, FAILED: {reason}", self.name()),
        }
    }
}

/// The row whose error is the largest share of its allowance; the first of equals.
pub fn worst(rows: &[Row]) -> Option<(&Row, f64)> {
    let mut found: Option<(&Row, f64)> = None;
    for row in rows {
        if let Ok(judged) = &row.outcome {
            let share = judged.share();
            if found.is_none_or(|(_, most)| share > most) {
                found = Some((row, share));
            }
        }
    }
    found
}

#[derive(Debug, Serialize)]
pub struct Summary {
    pub library: PathBuf,
    pub corner: String,
    pub arc_error_pct: f64,
    pub arc_error_ps: f64,
    pub rows: Vec<Row>,
    pub worst_share: Option<f64>,
    pub decks: usize,
    pub seconds: f64,
}

impl Summary {
    pub fn lines(&self) -> Vec<String> {
        let mut lines: Vec<String> = self.rows.iter().map(Row::line).collect();
        lines.push(match worst(&self.rows) {
            Some((row, share)) => format!("worst {share:.3} of the allowance: {}", row.name()),
            None => "worst: no figure was judged".to_string(),
        });
        lines
    }

    /// Fails on any miss and on any figure that was not judged.
    pub fn verdict(&self) -> Result<(), String> {
        let missed = self.rows.iter().filter(|row| matches!(&row.outcome, Ok(judged) if !judged.pass)).count();
        let failed = self.rows.iter().filter(|row| row.outcome.is_err()).count();
        if self.rows.is_empty() {
            return Err("no figure to judge".to_string());
        }
        if missed + failed > 0 {
            return Err(format!(
                "{missed} of {} figures missed the bound and {failed} could not be judged",
                self.rows.len()
            ));
        }
        Ok(())
    }
}

// DRIVER WAVEFORM

/// The decks drive a straight ramp, so a driver waveform that the library gives must be one,
/// reaching the rail at the slew times the full-swing factor of either edge.
pub fn check_ramp(header: &Header) -> Result<(), String> {
    let Some(waveform) = &header.driver_waveform else { return Ok(()) };
    for edge in [Edge::Rise, Edge::Fall] {
        let factor = ramp_full_swing_factor_for(header, edge);
        for (slew, times) in waveform.slews.iter().zip(&waveform.times) {
            let full = slew * factor;
            for (voltage, time) in waveform.voltages.iter().zip(times) {
                if (time - voltage * full).abs() > 1e-6 * full {
                    return Err(format!(
                        "driver waveform {}: at slew {slew} it reaches {voltage} of the swing at {time}, and a \
                         straight ramp of the {} thresholds at {}",
                        waveform.name,
                        edge_word(edge),
                        voltage * full
                    ));
                }
            }
        }
    }
    Ok(())
}

// RUN

/// One simulated point of an arc, with the figures it serves.
struct Point {
    arc: usize,
    place: Place,
    figures: Vec<Figure>,
    external: f64,
    prepared: Result<(Dcalc, PathBuf, Ends), String>,
}

fn deck_name(arc: &Arc, place: &Place, figures: &[Figure]) -> String {
    let served = if figures.len() == 2 { String::new() } else { format!("_{}", figures[0].word()) };
    format!("{}_{}_{}_{}_{}{served}", arc.cell, arc.label(), arc.timing_type, edge_word(arc.edge), place.kind.word())
}

fn points_of(arcs: &[Arc]) -> Result<Vec<Point>, String> {
    let mut points: Vec<Point> = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        for (figure, table) in [(Figure::Delay, &arc.delay), (Figure::Slew, &arc.transition)] {
            for place in places(table)? {
                match points.iter_mut().find(|point| point.arc == index && point.place == place) {
                    Some(point) => point.figures.push(figure),
                    None => points.push(Point {
                        arc: index,
                        place,
                        figures: vec![figure],
                        external: place.total - arc.capacitance,
                        prepared: Err("not prepared".to_string()),
                    }),
                }
            }
        }
    }
    Ok(points)
}

pub fn run(options: &Options) -> Result<Summary, String> {
    let started = Instant::now();
    let (pct, ps) = read_bound(&options.limits)?;
    let library = parse_file(&options.library).map_err(|error| format!("{}: {error}", options.library.display()))?;
    let header = read_header(&library).map_err(|error| format!("{}: {error}", options.library.display()))?;
    check_ramp(&header).map_err(|error| format!("{}: {error}", options.library.display()))?;
    let kit = corner(&options.corner)?;
    let template = std::fs::read_to_string(&options.template)
        .map_err(|error| format!("{}: {error}", options.template.display()))?;
    if !template.starts_with('*') {
        return Err(format!("{}: a deck must start with a title line", options.template.display()));
    }

    // ARCS AND NETLISTS
    let folder = options.build.join("standin");
    let deck_folder = folder.join("decks");
    for old in [&deck_folder, &folder.join("run")] {
        if old.exists() {
            std::fs::remove_dir_all(old).map_err(|error| format!("{}: {error}", old.display()))?;
        }
    }
    write_netlists(&options.build, &options.corner, &options.cells)?;
    let mut arcs = Vec::new();
    let mut netlists = Vec::new();
    for cell in &options.cells {
        let info = cell_info(&library, cell).map_err(|error| format!("{}: {error}", options.library.display()))?;
        let path = folder.join(format!("{cell}.v"));
        write_file_atomic(&path, &verilog(&info)?).map_err(|error| format!("{}: {error}", path.display()))?;
        let netlist = netlist_path(&options.build, cell);
        let text = std::fs::read_to_string(&netlist).map_err(|error| format!("{}: {error}", netlist.display()))?;
        for arc in three_state_arcs(&info)? {
            arcs.push(arc);
            netlists.push((path.clone(), text.clone()));
        }
    }

    // OPENSTA AND DECKS
    let mut points = points_of(&arcs)?;
    for point in &mut points {
        let arc = &arcs[point.arc];
        let (verilog_path, netlist) = &netlists[point.arc];
        point.prepared = external_load(point.place.total, arc.capacitance).and_then(|external| {
            let request = DcalcRequest {
                script: &options.script,
                liberty: &options.library,
                verilog: verilog_path,
                transition: point.place.slew,
                load: external,
            };
            let sta = run_dcalc(&request, arc, point.place.total)?;
            let input = DeckInput { arc, place: point.place, external, sta, netlist, header: &header, corner: &kit };
            let (text, ends) =
                build_deck(&template, &input).map_err(|error| format!("{}: {error}", options.template.display()))?;
            let path = deck_folder.join(format!("{}.sp", deck_name(arc, &point.place, &point.figures)));
            write_file_atomic(&path, &text).map_err(|error| format!("{}: {error}", path.display()))?;
            Ok((sta, path, ends))
        });
    }

    // TRANSIENTS
    let ready: Vec<usize> = (0..points.len()).filter(|index| points[*index].prepared.is_ok()).collect();
    let decks: Vec<PathBuf> =
        ready.iter().map(|index| points[*index].prepared.as_ref().map(|(_, path, _)| path.clone()).unwrap()).collect();
    eprintln!("standin: {} decks on {} workers", decks.len(), options.jobs.min(decks.len()).max(1));
    let mut texts: Vec<Option<Result<String, String>>> = vec![None; points.len()];
    for (index, text) in ready.iter().zip(run_decks(&decks, &folder.join("run"), options.jobs)) {
        texts[*index] = Some(text);
    }

    // FIGURES
    let (time, capacitance) = (header.time_unit, header.capacitance_unit);
    let mut rows = Vec::new();
    for (point, text) in points.iter().zip(texts) {
        let arc = &arcs[point.arc];
        let figures = match (&point.prepared, text) {
            (Ok((sta, _, ends)), Some(Ok(text))) => {
                read_figures(&text, *ends, header.voltage).map(|spice| (*sta, spice))
            }
            (Ok(_), Some(Err(error))) => Err(error),
            (Ok(_), None) => Err("never run".to_string()),
            (Err(error), _) => Err(error.clone()),
        };
        for figure in &point.figures {
            let outcome = figures.as_ref().map_err(Clone::clone).map(|(sta, spice)| {
                let (sta, spice) = match figure {
                    Figure::Delay => (sta.delay * time, spice.delay),
                    Figure::Slew => (sta.slew * time, spice.slew),
                };
                judge(sta * 1e12, spice * 1e12, pct, ps)
            });
            rows.push(Row {
                cell: arc.cell.clone(),
                arc: arc.label(),
                timing_type: arc.timing_type.clone(),
                edge: edge_word(arc.edge),
                point: point.place.kind,
                figure: *figure,
                slew_ps: point.place.slew * time * 1e12,
                total_ff: point.place.total * capacitance * 1e15,
                external_ff: point.external * capacitance * 1e15,
                outcome,
            });
        }
    }
    let summary = Summary {
        library: options.library.clone(),
        corner: options.corner.clone(),
        arc_error_pct: pct,
        arc_error_ps: ps,
        worst_share: worst(&rows).map(|(_, share)| share),
        rows,
        decks: decks.len(),
        seconds: started.elapsed().as_secs_f64(),
    };
    write_summary(&folder.join(format!("{}.json", options.corner)), &summary)?;
    eprintln!("standin: {} decks in {:.1} s", summary.decks, summary.seconds);
    Ok(summary)
}

fn write_summary(path: &Path, summary: &Summary) -> Result<(), String> {
    let text = serde_json::to_string_pretty(summary).map_err(|error| error.to_string())?;
    write_file_atomic(path, &(text + "\n")).map_err(|error| format!("{}: {error}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(outcome: Result<Judged, String>) -> Row {
        Row {
            cell: "sky130_fd_sc_hd__ebufn_2".to_string(),
            arc: "A-Z".to_string(),
            timing_type: "combinational".to_string(),
            edge: "rise",
            point: arcs::Kind::Grid,
            figure: Figure::Delay,
            slew_ps: 122.474,
            total_ff: 3.2537,
            external_ff: 0.4997,
            outcome,
        }
    }

    #[test]
    fn the_bound_holds_just_at_each_limit_and_not_past_it() {
        // 5 % of 100 ps is 5 ps, above the 2 ps floor
        assert!(judge(105.0, 100.0, 5.0, 2.0).pass);
        assert!(!judge(105.001, 100.0, 5.0, 2.0).pass);
        assert!(judge(95.0, 100.0, 5.0, 2.0).pass);
        assert!(!judge(94.999, 100.0, 5.0, 2.0).pass);

        // 5 % of 20 ps is 1 ps, under the 2 ps floor
        assert!(judge(22.0, 20.0, 5.0, 2.0).pass);
        assert!(!judge(22.001, 20.0, 5.0, 2.0).pass);
        assert!(judge(18.0, 20.0, 5.0, 2.0).pass);
        assert!(!judge(17.999, 20.0, 5.0, 2.0).pass);

        // a negative figure takes its magnitude
        assert_eq!(judge(-100.0, -100.0, 5.0, 2.0).allowed_ps, 5.0);
        assert!(!judge(f64::NAN, 100.0, 5.0, 2.0).pass);
    }

    #[test]
    fn the_worst_is_the_largest_share_in_either_order() {
        let small = row(Ok(judge(101.0, 100.0, 5.0, 2.0)));
        let large = row(Ok(judge(20.0, 21.5, 5.0, 2.0)));
        let failed = row(Err("ngspice: failed".to_string()));
        for rows in
            [vec![small.clone(), large.clone(), failed.clone()], vec![failed.clone(), large.clone(), small.clone()]]
        {
            let (found, share) = worst(&rows).unwrap();
            assert_eq!(found.outcome, large.outcome);
            assert!((share - 0.75).abs() < 1e-12, "{share}");
        }
        assert!(worst(&[failed]).is_none());
    }

    #[test]
    fn a_miss_or_a_failure_fails_the_verdict() {
        let summary = |rows: Vec<Row>| Summary {
            library: PathBuf::from("x.lib"),
            corner: "tt".to_string(),
            arc_error_pct: 5.0,
            arc_error_ps: 2.0,
            worst_share: None,
            rows,
            decks: 0,
            seconds: 0.0,
        };
        assert!(summary(vec![row(Ok(judge(101.0, 100.0, 5.0, 2.0)))]).verdict().is_ok());
        let missed = summary(vec![row(Ok(judge(101.0, 100.0, 5.0, 2.0))), row(Ok(judge(110.0, 100.0, 5.0, 2.0)))]);
        assert!(missed.verdict().unwrap_err().starts_with("1 of 2 figures missed"));
        assert!(missed.lines()[1].ends_with("allowed 5.000 ps, MISS"), "{}", missed.lines()[1]);
        assert!(missed.lines()[2].starts_with("worst 2.000 of the allowance"), "{}", missed.lines()[2]);
        let failed = summary(vec![row(Err("sta failed".to_string()))]);
        assert!(failed.verdict().unwrap_err().contains("1 could not be judged"));
        assert_eq!(failed.lines()[1], "worst: no figure was judged");
        assert!(summary(Vec::new()).verdict().is_err());
    }

    #[test]
    fn the_kit_driver_waveform_is_a_straight_ramp() {
        let kit = crate::corner::corner("tt").unwrap();
        let library = parse_file(&kit.liberty).unwrap();
        let mut header = read_header(&library).unwrap();
        assert!(check_ramp(&header).is_ok());

        let waveform = header.driver_waveform.as_mut().unwrap();
        waveform.times[2][1] *= 1.001;
        assert!(check_ramp(&header).unwrap_err().contains("straight ramp"));
        let mut header = read_header(&library).unwrap();
        header.thresholds.slew_lower_fall = 0.1;
        assert!(check_ramp(&header).unwrap_err().contains("fall thresholds"));
        header.driver_waveform = None;
        assert!(check_ramp(&header).is_ok());
    }
}
