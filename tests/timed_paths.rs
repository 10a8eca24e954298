mod common;

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use hulltab::liberty::{cell_info, parse_file, read_header, CellInfo, Table2};
use hulltab::paths::description::read_description;
use hulltab::paths::route::trace;
use hulltab::paths::verilog::read_module;

const INVERTER: &str = "sky130_fd_sc_hd__clkinv_8";
const A221OI: &str = "sky130_fd_sc_hd__a221oi_1";
const BUFFER: &str = "sky130_fd_sc_hd__buf_1";
const NAND2: &str = "sky130_fd_sc_hd__nand2_1";
const O2BB2AI: &str = "sky130_fd_sc_hd__o2bb2ai_4";
const MUX2I: &str = "sky130_fd_sc_hd__mux2i_2";
const FULL_ADDER: &str = "sky130_fd_sc_hd__fa_1";
const THREE_STATE_BUFFER: &str = "sky130_fd_sc_hd__ebufn_2";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn library() -> PathBuf {
    root().join("lib/hulltab_tt.lib")
}

fn text(out: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr))
}

fn paths(args: &[&str]) -> Output {
    Command::new(common::exe()).arg("paths").args(args).current_dir(root()).output().unwrap()
}

/// Output of a successful run on the committed library with two workers.
fn paths_on(description: &Path, build: &Path, extra: &[&str]) -> String {
    let lib = library();
    let mut args = vec!["--lib", lib.to_str().unwrap(), "--paths", description.to_str().unwrap()];
    args.extend(["--build", build.to_str().unwrap(), "--jobs", "2"]);
    args.extend(extra);
    let out = paths(&args);
    assert!(out.status.success(), "{}", text(&out));
    String::from_utf8_lossy(&out.stdout).into_owned()
}

fn table<'a>(cell: &'a CellInfo, name: &str) -> &'a Table2 {
    let timing = &cell.pin("Y").unwrap().timings[0];
    &timing.tables.iter().find(|(kind, _)| kind == name).unwrap().1
}

/// The index entry nearest to a value.
fn nearest(axis: &[f64], value: f64) -> usize {
    (0..axis.len()).min_by(|a, b| (axis[*a] - value).abs().total_cmp(&(axis[*b] - value).abs())).unwrap()
}

/// The figure after `word` in a result line, such as the 12.5 of `sta 12.5 ps`.
fn figure(line: &str, word: &str) -> f64 {
    let words: Vec<&str> = line.split_whitespace().collect();
    let at = words.iter().position(|found| *found == word).unwrap_or_else(|| panic!("no {word} in {line}"));
    words[at + 1].trim_end_matches(',').parse().unwrap_or_else(|_| panic!("garbled {word} figure in {line}"))
}

// HAND CHECK

// One clkinv_8 at a grid point of the written table, so STA must give the table value itself
// and ngspice must agree with the characterisation.
#[test]
fn one_inverter_at_a_grid_point_gives_the_table_value() {
    let lib = parse_file(&library()).unwrap();
    let header = read_header(&lib).unwrap();
    let cell = cell_info(&lib, INVERTER).unwrap();
    let folder = common::run_root("timed-paths");
    std::fs::write(
        folder.join("inverter.v"),
        format!(
            "module inverter (in, out);\n  input in;\n  output out;\n  {INVERTER} u1 (.A(in), .Y(out));\nendmodule\n"
        ),
    )
    .unwrap();

    // one path for each grid point, each edge checked against the table it times
    type Checks<'a> = Vec<(&'a str, f64)>; // input edge and table value in ps
    let mut points: Vec<((f64, f64), Checks)> = Vec::new();
    for (name, input_edge) in [("cell_fall", "rise"), ("cell_rise", "fall")] {
        let grid = table(&cell, name);
        let row = nearest(&grid.index_1, 0.1);
        let column = nearest(&grid.index_2, 0.02);
        let point = (grid.index_1[row] * header.time_unit * 1e9, grid.index_2[column] * header.capacitance_unit * 1e12);
        let table_ps = grid.values[row][column] * header.time_unit * 1e12;
        match points.iter_mut().find(|(known, _)| *known == point) {
            Some((_, checks)) => checks.push((input_edge, table_ps)),
            None => points.push((point, vec![(input_edge, table_ps)])),
        }
    }
    let mut description = String::new();
    let mut expected = Vec::new();
    for (index, ((transition_ns, load_pf), checks)) in points.iter().enumerate() {
        description.push_str(&format!(
            "[[path]]\nname = \"grid{index}\"\nverilog = \"inverter.v\"\ntop = \"inverter\"\ninput = \"in\"\n\
             output = \"out\"\ntransition_ns = {transition_ns}\nload_pf = {load_pf}\n\n"
        ));
        for (input_edge, table_ps) in checks {
            expected.push((format!("path grid{index} {input_edge}:"), *table_ps));
        }
    }
    let toml = folder.join("inverter.toml");
    std::fs::write(&toml, description).unwrap();

    let build = folder.join("build");
    let said = paths_on(&toml, &build, &[]);
    println!("{said}");
    for (start, table_ps) in expected {
        let line = said.lines().find(|line| line.starts_with(&start)).unwrap_or_else(|| panic!("no {start}\n{said}"));
        let sta = figure(line, "sta");
        let ngspice = figure(line, "ngspice");
        assert!((sta - table_ps).abs() <= 0.5e-3 + 1e-9, "{start} STA {sta} ps against the table's {table_ps} ps");
        let allowed = (0.05 * table_ps).max(2.0);
        assert!(
            (ngspice - table_ps).abs() <= allowed,
            "{start} ngspice {ngspice} ps against the table's {table_ps} ps"
        );
    }
    let lines: Vec<&str> = said.lines().collect();
    assert!(lines[lines.len() - 2].starts_with("worst_error_pct = "), "{said}");
    assert_eq!(lines[lines.len() - 1], "goal_pct = 2.5");
}

// ERROR BUDGET

// A clkinv_8 into a221oi_1 A1 with a clkinv_8 fanout, both edges. Every stage's terms must add
// up to its error and the path shares to the path error, and the copy of the path waveform
// must give the path's own stage delay back.
#[test]
fn the_budget_terms_add_up_stage_by_stage() {
    let folder = common::run_root("timed-paths-budget");
    std::fs::write(
        folder.join("two.v"),
        format!(
            "module two (in, s1, s2, s3, s4, out);\n  input in, s1, s2, s3, s4;\n  output out;\n  wire n1;\n  \
             {INVERTER} u1 (.A(in), .Y(n1));\n  {INVERTER} f1 (.A(n1), .Y());\n  \
             {A221OI} u2 (.A1(n1), .A2(s1), .B1(s2), .B2(s3), .C1(s4), .Y(out));\nendmodule\n"
        ),
    )
    .unwrap();
    let toml = folder.join("two.toml");
    std::fs::write(
        &toml,
        "[[path]]\nname = \"two\"\nverilog = \"two.v\"\ntop = \"two\"\ninput = \"in\"\noutput = \"out\"\n\
         transition_ns = 0.2\nload_pf = 0.01\n",
    )
    .unwrap();
    let build = folder.join("build");
    let said = paths_on(&toml, &build, &["--budget"]);
    println!("{said}");

    let lines: Vec<&str> = said.lines().collect();
    let columns = ["load", "waveform", "slew", "state", "table", "residual"];
    let mut checked = 0;
    for edge in ["rise", "fall"] {
        let head = lines.iter().position(|line| line.starts_with(&format!("path two {edge}:"))).unwrap();
        let path_error = figure(lines[head], "error");
        let mut stage_errors = 0.0;
        let mut shares = None;
        for line in &lines[head + 1..] {
            if line.starts_with("path ") || !line.starts_with("  ") {
                break;
            }
            if line.contains(" delay: ") || line.contains(" output slew: ") {
                let error = figure(line, "error");
                let sum: f64 = columns.iter().map(|column| figure(line, column)).sum();
                assert!((sum - error).abs() <= 0.004, "the terms add up to {sum}, not {error}: {line}");
                assert!(figure(line, "residual").abs() < 0.1, "the copy strays: {line}");
                if line.contains(" delay: ") {
                    assert!((error - (figure(line, "sta") - figure(line, "ngspice"))).abs() <= 0.002, "{line}");
                    stage_errors += error;
                }
                checked += 1;
            }
            if line.starts_with("  budget shares") {
                shares = Some(*line);
            }
        }
        let shares = shares.unwrap_or_else(|| panic!("no shares for {edge}\n{said}"));
        let sum: f64 = columns.iter().map(|column| figure(shares, column)).sum();
        assert!((sum - path_error).abs() <= 0.004, "shares add up to {sum}, not {path_error}: {shares}");
        assert!((figure(shares, "error") - path_error).abs() <= 0.001, "{shares}");
        let sta = figure(lines[head], "sta");
        let ngspice = figure(lines[head], "ngspice");
        assert!((stage_errors - (sta - ngspice)).abs() <= 0.005, "stages add up to {stage_errors} ps");
    }
    assert_eq!(checked, 8, "{said}");
    assert!(said.lines().any(|line| line.starts_with("budget: ")), "{said}");
}

// COMMAND FAILURES

#[test]
fn a_missing_library_or_description_stops_the_command() {
    let description = root().join("tests/cases/paths/paths.toml");
    let out = paths(&["--lib", "lib/nokit.lib", "--paths", description.to_str().unwrap()]);
    assert!(!out.status.success());
    assert!(text(&out).contains("lib/nokit.lib"), "{}", text(&out));
    assert!(!text(&out).contains("worst_error_pct"), "{}", text(&out));

    let out = paths(&["--lib", library().to_str().unwrap(), "--paths", "tests/cases/paths/nokit.toml"]);
    assert!(!out.status.success());
    assert!(text(&out).contains("nokit.toml"), "{}", text(&out));

    let out = paths(&["--lib", library().to_str().unwrap()]);
    assert!(!out.status.success());
    assert!(text(&out).contains("required arguments were not provided:\n  --paths <FILE>"), "{}", text(&out));
}

// CASE SET

#[test]
fn the_case_paths_keep_their_rules() {
    let lib = parse_file(&library()).unwrap();
    let mut cells: BTreeMap<String, CellInfo> = [INVERTER, A221OI, BUFFER, NAND2, O2BB2AI, MUX2I, FULL_ADDER]
        .iter()
        .map(|name| (name.to_string(), cell_info(&lib, name).unwrap()))
        .collect();

    // The route needs only the pins, functions and groups of ebufn_2, which the kit's Liberty
    // gives as long as the committed library does not hold the cell.
    let three_state = match cell_info(&lib, THREE_STATE_BUFFER) {
        Ok(cell) => cell,
        Err(_) => {
            let kit = hulltab::corner::corner("tt").unwrap();
            println!("{THREE_STATE_BUFFER} is read from {}", kit.liberty.display());
            cell_info(&parse_file(&kit.liberty).unwrap(), THREE_STATE_BUFFER).unwrap()
        }
    };
    cells.insert(THREE_STATE_BUFFER.to_string(), three_state);
    let is_input = |cell: &str, pin: &str| cells[cell].pin(pin).is_some_and(|info| info.direction == "input");
    let specs = read_description(&root().join("tests/cases/paths/paths.toml")).unwrap();
    assert!(specs.len() >= 10, "{} paths", specs.len());

    let mut stage_pins = BTreeSet::new();
    let mut groups = BTreeSet::new();
    for spec in &specs {
        let module = read_module(&std::fs::read_to_string(&spec.verilog).unwrap(), &spec.top).unwrap();
        let route = trace(spec, &module, &cells).unwrap();
        let mut nets = vec![spec.input.clone()];
        nets.extend(route.stages.iter().map(|stage| stage.output_net.clone()));
        let fanout: Vec<usize> = nets
            .iter()
            .enumerate()
            .map(|(index, net)| {
                let loads = module
                    .instances
                    .iter()
                    .flat_map(|instance| instance.pins.iter().map(move |pin| (instance, pin)))
                    .filter(|(instance, (pin, connected))| {
                        connected.as_deref() == Some(net.as_str()) && is_input(&instance.cell, pin)
                    })
                    .count();
                loads - usize::from(index < route.stages.len())
            })
            .collect();

        // a slow edge of a221oi_1 into eight nand2_1 inputs and nothing else
        if spec.name == "buf_c1_nand8" {
            let stages: Vec<(&str, &str)> =
                route.stages.iter().map(|stage| (stage.cell.as_str(), stage.input_pin.as_str())).collect();
            assert_eq!(stages, [(BUFFER, "A"), (A221OI, "C1")], "{}", spec.name);
            assert_eq!(fanout, [0, 0, 8], "{}", spec.name);
            assert_eq!(spec.load_pf, 0.0, "{}", spec.name);
        } else if let Some(level) = spec.name.strip_prefix("buf_ebuf_bus2").and_then(|rest| rest.strip_suffix("_nand"))
        {
            // ebufn_2 onto a bus that holds two more ebufn_2, both off with A at one level
            let stages: Vec<(&str, &str)> =
                route.stages.iter().map(|stage| (stage.cell.as_str(), stage.input_pin.as_str())).collect();
            assert_eq!(stages, [(BUFFER, "A"), (THREE_STATE_BUFFER, "A"), (NAND2, "A")], "{}", spec.name);
            assert_eq!(fanout, [0, 0, 0, 1], "{}", spec.name);
            assert_eq!(spec.load_pf, 0.0, "{}", spec.name);
            let high = match level {
                "h" => true,
                "l" => false,
                other => panic!("{}: no level {other}", spec.name),
            };
            assert_eq!(spec.levels.get("bus_a"), Some(&high), "{}: the off drivers' A", spec.name);
            let bus = &route.stages[1].output_net;
            let pin_of = |instance: &hulltab::paths::verilog::Instance, name: &str| {
                instance.pins.iter().find(|(pin, _)| pin == name).and_then(|(_, net)| net.clone())
            };
            let held: Vec<_> = module
                .instances
                .iter()
                .filter(|instance| instance.name != route.stages[1].instance)
                .filter(|instance| pin_of(instance, "Z").as_ref() == Some(bus))
                .collect();
            assert_eq!(held.len(), 2, "{}", spec.name);
            for instance in held {
                assert_eq!(pin_of(instance, "A").as_deref(), Some("bus_a"), "{}: {}", spec.name, instance.name);
                assert_eq!(pin_of(instance, "TE_B").as_deref(), Some("tie_high"), "{}: {}", spec.name, instance.name);
            }
        } else {
            assert!((4..=6).contains(&route.stages.len()), "{}: {} stages", spec.name, route.stages.len());
            assert!((0.010..=0.030).contains(&spec.load_pf), "{}: load {} pF", spec.name, spec.load_pf);
            // every path net feeds one to three cell inputs besides its stage
            assert!(fanout.iter().all(|inputs| (1..=3).contains(inputs)), "{}: fanout {fanout:?}", spec.name);
        }
        for stage in &route.stages {
            if stage.cell == THREE_STATE_BUFFER {
                let levels: Vec<_> = stage.states.iter().map(|state| state.levels.clone()).collect();
                assert_eq!(levels, [[("TE_B".to_string(), false)]], "{}: {}", spec.name, stage.instance);
            }
            stage_pins.insert((stage.cell.clone(), stage.input_pin.clone()));
            groups.insert((stage.cell.clone(), stage.output_pin.clone(), stage.split, stage.sense.clone()));
        }
    }
    let pins_of = |cell: &str| -> Vec<&str> {
        stage_pins.iter().filter(|(name, _)| name == cell).map(|(_, pin)| pin.as_str()).collect()
    };
    assert_eq!(pins_of(A221OI), ["A1", "A2", "B1", "B2", "C1"]);
    assert_eq!(pins_of(INVERTER), ["A"]);
    assert_eq!(pins_of(BUFFER), ["A"]);
    assert!(!pins_of(NAND2).is_empty());
    let o2bb2ai = pins_of(O2BB2AI);
    assert!(o2bb2ai.iter().any(|pin| pin.ends_with("_N")), "{o2bb2ai:?}");
    assert!(o2bb2ai.iter().any(|pin| pin.starts_with('B')), "{o2bb2ai:?}");

    // mux2i_2 through S and a data input, fa_1 to SUM in both senses and to COUT
    let mux2i = pins_of(MUX2I);
    assert!(mux2i.contains(&"S") && (mux2i.contains(&"A0") || mux2i.contains(&"A1")), "{mux2i:?}");
    let has = |cell: &str, output: &str, split: bool, sense: &str| {
        groups.contains(&(cell.to_string(), output.to_string(), split, sense.to_string()))
    };
    assert!(has(MUX2I, "Y", true, "positive_unate") || has(MUX2I, "Y", true, "negative_unate"), "{groups:?}");
    assert!(has(FULL_ADDER, "SUM", true, "positive_unate") && has(FULL_ADDER, "SUM", true, "negative_unate"));
    assert!(has(FULL_ADDER, "COUT", false, "positive_unate"), "{groups:?}");

    // ebufn_2 from A to Z with the driver enabled
    assert_eq!(pins_of(THREE_STATE_BUFFER), ["A"]);

    let transitions: Vec<f64> = specs.iter().map(|spec| spec.transition_ns).collect();
    assert!(transitions.iter().any(|&ns| ns <= 0.05) && transitions.iter().any(|&ns| ns >= 1.0), "{transitions:?}");
}
