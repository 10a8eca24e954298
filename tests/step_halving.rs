use std::path::{Path, PathBuf};

use hulltab::characterize::{probe, read_bound, write_netlists, ProbeRequest, Settings};

const CELLS: [(&str, &[&str]); 2] =
    [("sky130_fd_sc_hd__clkinv_8", &["A-Y"]), ("sky130_fd_sc_hd__a221oi_1", &["A1-Y", "A2-Y", "B1-Y", "B2-Y", "C1-Y"])];

// The kit's first slew and load index give the smallest corner of every arc's grid. The
// slowest slew at the smallest load is checked too, because there a small delay sits between
// two slow edges.
const CORNERS: [(f64, f64); 2] = [(0.01, 0.0005), (1.5, 0.0005)];

fn build_folder() -> PathBuf {
    let folder = std::env::temp_dir().join(format!("hulltab-step-halving-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A copy of the project's testbenches whose integration settings are far tighter, for a
/// converged reference.
fn tight_decks(build: &Path) -> PathBuf {
    let folder = build.join("tight_decks");
    std::fs::create_dir_all(&folder).unwrap();
    let text = std::fs::read_to_string("decks/arc.sp").unwrap();
    let options: Vec<&str> = text.lines().filter(|line| line.starts_with(".options")).collect();
    assert_eq!(options.len(), 1, "the arc testbench must have exactly one .options line");
    let tight = text.replace(options[0], ".options method=gear reltol=1e-6 trtol=0.05");
    std::fs::write(folder.join("arc.sp"), tight).unwrap();
    folder
}

#[test]
fn half_step_moves_no_figure_by_a_tenth_of_the_bound() {
    let build = build_folder();
    let exe = Path::new(env!("CARGO_BIN_EXE_hulltab")).to_path_buf();
    let (pct, ps) = read_bound(Path::new("signoff/hulltab.limits.toml")).unwrap();
    let floor = ps * 1e-3;
    for (cell, arcs) in CELLS {
        write_netlists(&build, "tt", &[cell.to_string()]).unwrap();
        let settings = Settings::probe(build.clone(), exe.clone(), 2);
        let mut requests = Vec::new();
        let mut names = Vec::new();
        for arc in arcs {
            for (slew, load) in CORNERS {
                for step_scale in [1.0, 0.5] {
                    requests.push(ProbeRequest { arc: arc.to_string(), slew, load, step_scale });
                }
                names.push(format!("{arc} at {slew} ns, {load} pF"));
            }
        }
        let figures = probe(&settings, cell, &requests).unwrap();

        // converged reference at a quarter of the step
        let mut reference_settings = Settings::probe(build.clone(), exe.clone(), 2);
        reference_settings.decks = tight_decks(&build);
        let reference_requests: Vec<ProbeRequest> =
            requests.iter().step_by(2).map(|request| ProbeRequest { step_scale: 0.25, ..request.clone() }).collect();
        let reference = probe(&reference_settings, cell, &reference_requests).unwrap();
        assert_eq!(figures.len(), 2 * reference.len(), "{cell}: probes against references");
        for ((pair, converged), arc) in figures.chunks(2).zip(&reference).zip(names.iter()) {
            assert_eq!(pair[0].len(), converged.len(), "{cell}/{arc}: figures against converged figures");
            for (full, tight) in pair[0].iter().zip(converged) {
                assert_eq!((&full.state, &full.output_edge), (&tight.state, &tight.output_edge));
                for (name, a, b) in [("delay", full.delay, tight.delay), ("slew", full.slew, tight.slew)] {
                    let off = (a - b).abs() / (pct / 100.0 * b.abs()).max(floor);
                    println!(
                        "{cell}/{arc} {} {} {name}: {a:.6} ns, converged {b:.6} ns, {off:.3} of the bound",
                        full.state, full.output_edge
                    );
                    assert!(
                        off < 0.1,
                        "{cell}/{arc} {} {} {name} is {off:.3} of the bound from the converged run",
                        full.state,
                        full.output_edge
                    );
                }
            }
        }

        for (pair, arc) in figures.chunks(2).zip(names.iter()) {
            assert_eq!(pair[0].len(), pair[1].len());
            assert!(!pair[0].is_empty(), "{cell}/{arc}: no figures");
            for (full, half) in pair[0].iter().zip(&pair[1]) {
                assert_eq!((&full.state, &full.output_edge), (&half.state, &half.output_edge));
                for (name, a, b) in [("delay", full.delay, half.delay), ("slew", full.slew, half.slew)] {
                    let moved = (a - b).abs() / (pct / 100.0 * b.abs()).max(floor);
                    println!(
                        "{cell}/{arc} {} {} {name}: {a:.6} ns, half step {b:.6} ns, {moved:.3} of the bound",
                        full.state, full.output_edge
                    );
                    assert!(
                        moved < 0.1,
                        "{cell}/{arc} {} {} {name} moved {moved:.3} of the bound",
                        full.state,
                        full.output_edge
                    );
                }
            }
        }
    }
}
