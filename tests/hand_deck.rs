use std::path::{Path, PathBuf};
use std::process::Command;

use hulltab::characterize::{probe, read_bound, write_netlists, ProbeRequest, Settings};

const CELL: &str = "sky130_fd_sc_hd__clkinv_8";

fn hulltab(args: &[&str]) -> String {
    let output = Command::new(env!("CARGO_BIN_EXE_hulltab")).args(args).output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(output.status.success(), "hulltab {args:?} failed\n{stdout}\n{}", String::from_utf8_lossy(&output.stderr));
    stdout
}

/// `name = value` lines that ngspice prints for `print` in a batch run.
fn printed(stdout: &str, name: &str) -> f64 {
    let line = stdout
        .lines()
        .find(|line| line.split('=').next().is_some_and(|left| left.trim() == name) && !line.contains("targ="))
        .unwrap_or_else(|| panic!("ngspice printed no {name}\n{stdout}"));
    line.split('=').nth(1).and_then(|value| value.trim().parse().ok()).unwrap_or_else(|| panic!("garbled line {line}"))
}

#[test]
fn a_hand_deck_gives_the_flow_figures() {
    let build = std::env::temp_dir().join(format!("hulltab-hand-deck-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    std::fs::create_dir_all(&build).unwrap();
    let build_arg = build.display().to_string();
    let (pct, ps) = read_bound(Path::new("signoff/hulltab.limits.toml")).unwrap();
    write_netlists(&build, "tt", &[CELL.to_string()]).unwrap();
    let (slew, load) = (0.1, 0.02);

    let listed =
        hulltab(&["deck", "--cell", CELL, "--arc", "A-Y", "--slew", "0.1", "--load", "0.02", "--build", &build_arg]);
    let decks: Vec<PathBuf> = listed.lines().map(PathBuf::from).collect();
    assert_eq!(decks.len(), 2, "one deck for each input edge: {listed}");

    let settings = Settings::probe(build.clone(), Path::new(env!("CARGO_BIN_EXE_hulltab")).to_path_buf(), 2);
    let flow = probe(&settings, CELL, &[ProbeRequest::at("A-Y", slew, load)]).unwrap().remove(0);
    for deck in &decks {
        let output = Command::new("ngspice").arg("-b").arg(deck).current_dir(&build).output().expect("ngspice -b");
        let stdout = String::from_utf8_lossy(&output.stdout);
        assert!(output.status.success(), "ngspice -b {} failed\n{stdout}", deck.display());
        let rising_input = deck.display().to_string().ends_with("_rise.sp");
        let (table, transition, edge) = if rising_input {
            ("cell_fall", "fall_transition", "fall")
        } else {
            ("cell_rise", "rise_transition", "rise")
        };
        let figure = flow.iter().find(|figure| figure.output_edge == edge).expect("flow figure of that edge");
        for (name, by_hand, by_flow) in [
            (table, printed(&stdout, table) * 1e9, figure.delay),
            (transition, printed(&stdout, transition) * 1e9, figure.slew),
        ] {
            let error = (by_hand - by_flow).abs() / (pct / 100.0 * by_flow.abs()).max(ps * 1e-3);
            println!("{name}: deck {:.3} ps, flow {:.3} ps, {error:.4} of the bound", by_hand * 1e3, by_flow * 1e3);
            assert!(error < 0.1, "{name} from {}: {by_hand} ns against the flow's {by_flow} ns", deck.display());
        }
    }
}
