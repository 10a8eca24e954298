use std::path::Path;
use std::sync::OnceLock;

use hulltab::characterize::{probe, read_bound, write_netlists, ProbeFigure, ProbeRequest, Settings};

const CELL: &str = "sky130_fd_sc_hd__ebufn_2";
const SLOW_SLEWS: [f64; 2] = [0.650743, 1.5];

/// The probes of both tests, in one run so that the models and Z's own match are loaded once:
/// the disable and enable groups at 0.1225 ns, then the disable group at each slow slew at the
/// characteriser's step and at a sixteenth of it.
fn requests() -> Vec<ProbeRequest> {
    let mut requests = vec![
        ProbeRequest::at("TE_B-Z:three_state_disable", 0.1224745, 0.0106732),
        ProbeRequest::at("TE_B-Z:three_state_enable", 0.1224745, 0.0106732),
    ];
    for slew in SLOW_SLEWS {
        let flow = ProbeRequest::at("TE_B-Z:three_state_disable", slew, 0.0106732);
        let fine = ProbeRequest { rule: flow.rule.finer(16.0), ..flow.clone() };
        requests.extend([flow, fine]);
    }
    requests
}

fn figures() -> &'static Vec<Vec<ProbeFigure>> {
    static FIGURES: OnceLock<Vec<Vec<ProbeFigure>>> = OnceLock::new();
    FIGURES.get_or_init(|| {
        let build = std::env::temp_dir().join(format!("hulltab-three-state-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        std::fs::create_dir_all(&build).unwrap();
        let exe = Path::new(env!("CARGO_BIN_EXE_hulltab")).to_path_buf();
        write_netlists(&build, "tt", &[CELL.to_string(), "sky130_fd_sc_hd__clkinv_8".to_string()]).unwrap();
        probe(&Settings::probe(build, exe, 2), CELL, &requests()).unwrap()
    })
}

// The disable delay of a case driven low (A low, 0 to Z) goes into cell_rise, and the testbench
// reads that edge from the direction of the driver's current, not from a table of states.
#[test]
fn disable_cell_rise_comes_from_the_output_driven_low() {
    let figures = figures();
    let requests = requests();
    let edge_of = |set: usize, state: &str| -> (String, String, f64) {
        let found: Vec<_> = figures[set].iter().filter(|figure| figure.state == state).collect();
        assert_eq!(found.len(), 1, "one transient for {state}: {:?}", figures[set]);
        (found[0].input_edge.clone(), found[0].output_edge.clone(), found[0].delay)
    };
    for (set, state, input, output) in
        [(0, "A=0", "rise", "rise"), (0, "A=1", "rise", "fall"), (1, "A=0", "fall", "fall"), (1, "A=1", "fall", "rise")]
    {
        let (input_edge, output_edge, delay) = edge_of(set, state);
        println!("{}: {state}, TE_B {input_edge}, {output_edge} table, {:.2} ps", requests[set].arc, delay * 1e3);
        assert_eq!((input_edge.as_str(), output_edge.as_str()), (input, output), "{} {state}", requests[set].arc);
        assert!(delay.is_finite() && delay.abs() < 1.0, "{} {state}: {delay} ns", requests[set].arc);
    }
}

// The disable testbench takes a largest step of one eighth of the ramp, and a slow ramp then
// allows a long step while the driver's current falls. Each disable state at the slow end of
// the slew index must agree with a run at a sixteenth of that step within 0.1 of the bound.
#[test]
fn disable_delay_holds_at_a_sixteenth_of_the_step() {
    let figures = figures();
    let (pct, ps) = read_bound(Path::new("signoff/hulltab.limits.toml")).unwrap();
    for (index, slew) in SLOW_SLEWS.iter().enumerate() {
        let (at_rule, at_fine) = (&figures[2 + 2 * index], &figures[3 + 2 * index]);
        assert_eq!(at_rule.len(), 2, "two disable states at {slew} ns");
        for (at_rule, at_fine) in at_rule.iter().zip(at_fine) {
            assert_eq!((&at_rule.state, &at_rule.output_edge), (&at_fine.state, &at_fine.output_edge));
            let bound = (pct / 100.0 * at_fine.delay.abs()).max(ps * 1e-3);
            let error = (at_rule.delay - at_fine.delay).abs() / bound;
            println!(
                "{slew} ns {}: {:.2} ps at the rule, {:.2} ps at a sixteenth, {error:.3} of the bound",
                at_rule.state,
                at_rule.delay * 1e3,
                at_fine.delay * 1e3
            );
            assert!(error < 0.1, "{slew} ns {}: {} against {} ns", at_rule.state, at_rule.delay, at_fine.delay);
        }
    }
}
