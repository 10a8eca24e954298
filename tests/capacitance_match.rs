mod common;

use hulltab::characterize::{check_capacitance, matched_capacitance, write_netlists, Settings};

const CELL: &str = "sky130_fd_sc_hd__clkinv_8";

fn library(rise: f64, fall: f64) -> String {
    format!(
        "library (check) {{\n  cell ({CELL}) {{\n    pin (A) {{\n      direction : input;\n      rise_capacitance : {rise};\n      fall_capacitance : {fall};\n    }}\n  }}\n}}\n"
    )
}

// The flow's figures are matched at the driver's middle kit slew and checked at another, so the
// check is a second simulation of the written figure and not a replay of the match.
#[test]
fn written_figures_pass_and_a_swap_or_a_factor_of_two_fails() {
    let build = common::run_root("capacitance-match");
    write_netlists(&build, "tt", &[CELL.to_string()]).unwrap();
    let mut settings = Settings::probe(build.clone(), common::exe(), 2);
    settings.cells = vec![CELL.to_string()];

    let pins = matched_capacitance(&settings, CELL).unwrap();
    let [(pin, rise, fall)] = pins.as_slice() else { panic!("{pins:?}") };
    println!("{CELL} {pin}: rise {rise:.6} pF, fall {fall:.6} pF");
    assert_eq!(pin, "A");
    assert!(*fall < 0.8 * rise, "a falling input of {CELL} loads its driver less than a rising one");

    for (case, rise, fall, pass) in [
        ("measured", *rise, *fall, true),
        ("swapped", *fall, *rise, false),
        ("doubled", 2.0 * rise, 2.0 * fall, false),
        ("halved", 0.5 * rise, 0.5 * fall, false),
    ] {
        let path = build.join(format!("{case}.lib"));
        std::fs::write(&path, library(rise, fall)).unwrap();
        let checks = check_capacitance(&settings, &path).unwrap();
        assert_eq!(checks.len(), 2, "{case}: one check for each edge");
        for check in &checks {
            println!(
                "{case} {} {}: {:.3} ps against {:.3} ps",
                check.pin, check.edge, check.probe_delay, check.real_delay
            );
            assert_eq!(check.pass, pass, "{case} {} edge", check.edge);
        }
    }

    // a written library without a figure, or none at all
    let path = build.join("no_fall.lib");
    std::fs::write(&path, library(*rise, *fall).replace("fall_capacitance", "capacitance")).unwrap();
    assert!(check_capacitance(&settings, &path).unwrap_err().contains("fall_capacitance"));
    assert!(check_capacitance(&settings, &build.join("absent.lib")).is_err());
}

// A221OI_1 WITH THE BUF_1 DRIVER

fn a221oi_1_checks(case: &str, factor: f64, swap: bool) -> Vec<String> {
    let cell = "sky130_fd_sc_hd__a221oi_1";
    let build = common::run_root(&format!("capacitance-match-a221oi_1-{case}"));
    write_netlists(&build, "tt", &[cell.to_string()]).unwrap();
    let mut settings = Settings::probe(build.clone(), common::exe(), 2);
    settings.cells = vec![cell.to_string()];
    let pins = matched_capacitance(&settings, cell).unwrap();

    let mut text = format!("library (check) {{\n  cell ({cell}) {{\n");
    for (pin, rise, fall) in &pins {
        let (rise, fall) = if swap { (fall, rise) } else { (rise, fall) };
        text += &format!(
            "    pin ({pin}) {{\n      direction : input;\n      rise_capacitance : {};\n      fall_capacitance : {};\n    }}\n",
            factor * rise,
            factor * fall
        );
    }
    text += "  }\n}\n";
    let path = build.join(format!("{case}.lib"));
    std::fs::write(&path, text).unwrap();
    let mut missed = Vec::new();
    for check in check_capacitance(&settings, &path).unwrap() {
        println!("{case} {} {}: {:.3} ps against {:.3} ps", check.pin, check.edge, check.probe_delay, check.real_delay);
        if check.pass {
            missed.push(format!(
                "{} {} ({:.3} ps against {:.3} ps)",
                check.pin, check.edge, check.probe_delay, check.real_delay
            ));
        }
    }
    missed
}

#[test]
fn a_factor_of_two_on_a221oi_1_fails() {
    let missed = a221oi_1_checks("doubled", 2.0, false);
    assert!(missed.is_empty(), "doubled a221oi_1 figures pass the second simulation: {}", missed.join(", "));
}

// The rise and fall figures of an a221oi_1 input differ by 20 to 25 %, and a swap moves the
// buf_1 driver's delay by at most 4.6 %, inside the 5 % bound of the check.
#[test]
#[ignore = "known miss: a swap of the a221oi_1 figures moves the buf_1 driver's delay by less than the bound"]
fn a_swap_on_a221oi_1_fails() {
    let missed = a221oi_1_checks("swapped", 1.0, true);
    assert!(missed.is_empty(), "swapped a221oi_1 figures pass the second simulation: {}", missed.join(", "));
}

// EBUFN_2 Z WITH THE DRIVER OFF

// The written Z figures are the mean of the two off states (A low and A high), and the check
// runs each state and holds the written capacitor to the mean of their real delays. Z's own
// index depends on these figures, so a factor of 2 that went unseen here would move every
// external load.
#[test]
fn three_state_output_figures_pass_and_a_factor_of_two_fails() {
    let cell = "sky130_fd_sc_hd__ebufn_2";
    let build = common::run_root("capacitance-match-ebufn_2");
    write_netlists(&build, "tt", &[cell.to_string(), CELL.to_string()]).unwrap();
    let mut settings = Settings::probe(build.clone(), common::exe(), 2);
    settings.cells = vec![cell.to_string()];
    let pins = matched_capacitance(&settings, cell).unwrap();
    let names: Vec<&str> = pins.iter().map(|(pin, _, _)| pin.as_str()).collect();
    assert_eq!(names, ["A", "TE_B", "Z"]);

    for (case, factor, pass) in [("measured", 1.0, true), ("doubled", 2.0, false), ("halved", 0.5, false)] {
        let mut text = format!("library (check) {{\n  cell ({cell}) {{\n");
        for (pin, rise, fall) in &pins {
            let (direction, scale) = if pin == "Z" { ("output", factor) } else { ("input", 1.0) };
            text += &format!(
                "    pin ({pin}) {{\n      direction : {direction};\n      rise_capacitance : {};\n      fall_capacitance : {};\n    }}\n",
                scale * rise,
                scale * fall
            );
        }
        text += "  }\n}\n";
        let path = build.join(format!("{case}.lib"));
        std::fs::write(&path, text).unwrap();
        let checks = check_capacitance(&settings, &path).unwrap();
        let outputs: Vec<_> = checks.iter().filter(|check| check.pin == "Z").collect();
        assert_eq!(outputs.len(), 2, "{case}: one Z check for each edge");
        for check in outputs {
            println!(
                "{case} Z {} in {}: {:.3} ps against {:.3} ps",
                check.edge, check.state, check.probe_delay, check.real_delay
            );
            assert_eq!(check.pass, pass, "{case} Z {} edge", check.edge);
            assert_eq!(check.state, "mean of A=0 TE_B=1, A=1 TE_B=1", "the driver is off in both states");
        }
    }
}
