use std::path::{Path, PathBuf};
use std::process::Command;

use hulltab::characterize::{probe, read_bound, write_netlists, ProbeRequest, Settings};

const CELL: &str = "sky130_fd_sc_hd__a221oi_1";

// Each test takes its own folder, because the tests of this file run side by side and a shared
// one would be removed under the other.
fn build_folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("hulltab-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs the hand deck in batch ngspice and returns its `.meas` figures in seconds.
fn hand_deck(build: &Path, slew: f64) -> (f64, f64) {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK folder");
    let models = format!("{pdk}/sky130A/libs.tech/combined/sky130.lib.spice");
    let netlist = build.join("netlists").join(format!("{CELL}.spice"));
    let text = std::fs::read_to_string("tests/cases/spice/a221oi_1_a1_rise.sp")
        .unwrap()
        .replace("{{models}}", &models)
        .replace("{{netlist}}", &netlist.display().to_string())
        .replace("{{slew}}", &format!("{slew}"));
    let deck = build.join("a221oi_1_a1_rise.sp");
    std::fs::write(&deck, text).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&deck).current_dir(build).output().expect("ngspice -b");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "ngspice -b failed\n{stdout}\n{}", String::from_utf8_lossy(&output.stderr));
    let measured = |name: &str| -> f64 {
        let line = stdout
            .lines()
            .find(|line| line.trim_start().starts_with(&format!("{name} ")))
            .unwrap_or_else(|| panic!("no {name} in the ngspice output\n{stdout}"));
        let value = line.split('=').nth(1).and_then(|rest| rest.split_whitespace().next());
        value.and_then(|word| word.parse().ok()).unwrap_or_else(|| panic!("garbled line {line}"))
    };
    (measured("cell_rise"), measured("rise_transition"))
}

// Started after the other edge, this point gave 122.9 ps, because an internal node of the
// series stack was still moving while the output had settled.
#[test]
fn each_edge_starts_from_its_own_operating_point() {
    let build = build_folder("edge-start");
    let exe = Path::new(env!("CARGO_BIN_EXE_hulltab")).to_path_buf();
    let (pct, ps) = read_bound(Path::new("signoff/hulltab.limits.toml")).unwrap();
    write_netlists(&build, "tt", &[CELL.to_string()]).unwrap();
    let settings = Settings::probe(build.clone(), exe, 2);
    for slew in [0.01, 0.238] {
        let request = ProbeRequest::at("A1-Y", slew, 0.0005);
        let figures = probe(&settings, CELL, &[request]).unwrap().remove(0);
        let figure = figures
            .iter()
            .find(|figure| figure.state == "A2=1 B1=1 B2=0 C1=0" && figure.output_edge == "rise")
            .unwrap_or_else(|| panic!("no rise figure for A2=1 B1=1 B2=0 C1=0 in {figures:?}"));
        let (delay, transition) = hand_deck(&build, slew);
        for (name, flow, hand) in
            [("cell_rise", figure.delay, delay * 1e9), ("rise_transition", figure.slew, transition * 1e9)]
        {
            let bound = (pct / 100.0 * hand.abs()).max(ps * 1e-3);
            let error = (flow - hand).abs() / bound;
            println!(
                "{name} at {slew} ns: flow {:.2} ps, hand deck {:.2} ps, {error:.3} of the bound",
                flow * 1e3,
                hand * 1e3
            );
            assert!(error < 0.1, "{name} at {slew} ns: flow {flow} ns against {hand} ns from the hand deck");
        }
    }
}

// A worker keeps the circuit between points, so an output that a point leaves unaltered
// carries the load of the worker's previous point. fa_1 A to SUM at 0.01 ns and 0.5 fF gave
// 318.1 ps with COUT at 1 fF and 301.2 ps with COUT at 155.65 fF.
#[test]
fn every_output_carries_its_stated_load() {
    let cell = "sky130_fd_sc_hd__fa_1";
    let build = build_folder("idle-load");
    let exe = Path::new(env!("CARGO_BIN_EXE_hulltab")).to_path_buf();
    write_netlists(&build, "tt", &[cell.to_string()]).unwrap();
    let settings = Settings::probe(build.clone(), exe, 1);
    let sums = [
        ProbeRequest::at("A-SUM:positive_unate", 0.01, 0.0005),
        ProbeRequest::at("A-SUM:negative_unate", 0.01, 0.0005),
    ];
    let heavy_carry = ProbeRequest::at("A-COUT", 0.01, 0.15565);
    let alone: Vec<_> = probe(&settings, cell, &sums).unwrap().into_iter().flatten().collect();
    let after_carry: Vec<_> = probe(&settings, cell, &[heavy_carry, sums[0].clone(), sums[1].clone()])
        .unwrap()
        .into_iter()
        .skip(1)
        .flatten()
        .collect();
    assert_eq!(alone.len(), 8, "two side states of each sense, two edges each");
    assert_eq!(alone.len(), after_carry.len());
    for (first, second) in alone.iter().zip(&after_carry) {
        assert_eq!((&first.state, &first.output_edge), (&second.state, &second.output_edge));
        println!(
            "{} {}: {:.2} ps alone, {:.2} ps after COUT at 155.65 fF",
            first.state,
            first.output_edge,
            first.delay * 1e3,
            second.delay * 1e3
        );
        assert!(
            (first.delay - second.delay).abs() < 1e-6 && (first.slew - second.slew).abs() < 1e-6,
            "SUM {} {} moved with the previous point's COUT load: {first:?} against {second:?}",
            first.state,
            first.output_edge
        );
    }
}
