use std::path::{Path, PathBuf};

use hulltab::characterize::{
    candidate_decks, probe, read_bound, write_netlists, ProbeFigure, ProbeRequest, Settings, REFERENCE, STEP_RULE,
};

// Each cell's arcs with the largest load index of its kit tables and any further point. The
// smallest and largest corners of every arc's grid are checked, and the slowest slew at the
// smallest load too, because there a small delay sits between two slow edges. a221oi_1 adds
// its worst kit point under the slower-edge rules in the step study, C1 to Y at 0.2823 ns.
const CELLS: [(&str, &[&str], f64, &[(f64, f64)]); 4] = [
    ("sky130_fd_sc_hd__clkinv_8", &["A-Y"], 1.38154, &[]),
    ("sky130_fd_sc_hd__a221oi_1", &["A1-Y", "A2-Y", "B1-Y", "B2-Y", "C1-Y"], 0.0549416, &[(0.282311, 0.0005)]),
    ("sky130_fd_sc_hd__nand2_1", &["A-Y", "B-Y"], 0.166636, &[]),
    ("sky130_fd_sc_hd__buf_1", &["A-X"], 0.130015, &[]),
];

fn corners(largest_load: f64, further: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let mut points = vec![(0.01, 0.0005), (1.5, largest_load), (1.5, 0.0005)];
    points.extend_from_slice(further);
    points
}

fn build_folder() -> PathBuf {
    let folder = std::env::temp_dir().join(format!("hulltab-step-halving-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Fails when any figure of `found` lies `limit` of the bound or more from its partner.
fn compare(cell: &str, names: &[String], found: &[Vec<ProbeFigure>], against: &[Vec<ProbeFigure>], what: &str) {
    let (pct, ps) = read_bound(Path::new("signoff/hulltab.limits.toml")).unwrap();
    let floor = ps * 1e-3;
    assert_eq!(found.len(), against.len(), "{cell}: probes against {what}");
    for ((one, other), point) in found.iter().zip(against).zip(names) {
        assert_eq!(one.len(), other.len(), "{cell}/{point}: figures against {what}");
        assert!(!one.is_empty(), "{cell}/{point}: no figures");
        for (a, b) in one.iter().zip(other) {
            assert_eq!((&a.state, &a.output_edge), (&b.state, &b.output_edge));
            for (name, x, y) in [("delay", a.delay, b.delay), ("slew", a.slew, b.slew)] {
                let off = (x - y).abs() / (pct / 100.0 * y.abs()).max(floor);
                println!(
                    "{cell}/{point} {} {} {name}: {x:.6} ns, {what} {y:.6} ns, {off:.3} of the bound",
                    a.state, a.output_edge
                );
                assert!(
                    off < 0.1,
                    "{cell}/{point} {} {} {name} is {off:.3} of the bound from the {what}",
                    a.state,
                    a.output_edge
                );
            }
        }
    }
}

#[test]
fn step_rule_is_within_a_tenth_of_the_bound_of_the_converged_run_and_of_half_the_step() {
    let build = build_folder();
    let exe = Path::new(env!("CARGO_BIN_EXE_hulltab")).to_path_buf();
    let reference_decks = candidate_decks(Path::new("decks"), &build.join("reference_decks"), &REFERENCE).unwrap();
    for (cell, arcs, largest_load, further) in CELLS {
        write_netlists(&build, "tt", &[cell.to_string()]).unwrap();
        let settings = Settings::probe(build.clone(), exe.clone(), 2);
        let mut requests = Vec::new();
        let mut names = Vec::new();
        for arc in arcs {
            for (slew, load) in corners(largest_load, further) {
                requests.push(ProbeRequest::at(arc, slew, load));
                names.push(format!("{arc} at {slew} ns, {load} pF"));
            }
        }
        let halved: Vec<ProbeRequest> =
            requests.iter().map(|request| ProbeRequest { rule: STEP_RULE.finer(2.0), ..request.clone() }).collect();
        let converged: Vec<ProbeRequest> =
            requests.iter().map(|request| ProbeRequest { rule: REFERENCE.rule, ..request.clone() }).collect();
        let figures = probe(&settings, cell, &requests).unwrap();
        let half = probe(&settings, cell, &halved).unwrap();
        let reference_settings = Settings { decks: reference_decks.clone(), ..settings.clone() };
        let reference = probe(&reference_settings, cell, &converged).unwrap();
        compare(cell, &names, &figures, &reference, "converged run");
        compare(cell, &names, &figures, &half, "half step");
    }
}
