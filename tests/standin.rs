mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::Mutex;

use hulltab::characterize::{netlist_path, probe, read_bound, write_netlists, ProbeRequest, Settings};
use hulltab::corner::corner;
use hulltab::liberty::{cell_info, parse_file, read_header, write_library_atomic, Group, Statement, Table2, Value};
use hulltab::measure::Edge;
use hulltab::standin::arcs::{three_state_arcs, Arc, Kind, Place};
use hulltab::standin::dcalc::Dcalc;
use hulltab::standin::spice::{build_deck, read_figures, run_decks, DeckInput};

const CELL: &str = "sky130_fd_sc_hd__ebufn_2";
const OWN: &str = "tests/cases/standin/own_ebufn_2.lib";

/// The runs of this file take two ngspice processes each, one run at a time.
static ONE_AT_A_TIME: Mutex<()> = Mutex::new(());

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn text(out: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr))
}

fn hulltab(args: &[&str]) -> Output {
    Command::new(common::exe()).args(args).current_dir(root()).output().unwrap()
}

fn standin(library: &Path, build: &Path) -> Output {
    let _turn = ONE_AT_A_TIME.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let args = ["standin", "--corner", "tt", "--cells", CELL, "--jobs", "2"];
    let out = hulltab(&[&args[..], &["--lib", library.to_str().unwrap(), "--build", build.to_str().unwrap()]].concat());
    println!("{}", text(&out));
    out
}

/// The figure lines of a run, each with its verdict, and the closing line.
fn figure_lines(out: &Output) -> (Vec<String>, String) {
    let stdout = String::from_utf8_lossy(&out.stdout);
    let mut lines: Vec<String> = stdout.lines().map(str::to_string).collect();
    let last = lines.pop().unwrap_or_default();
    assert!(last.starts_with("worst"), "{stdout}");
    (lines, last)
}

fn verdict(line: &str) -> &str {
    if line.ends_with(", pass") {
        "pass"
    } else if line.ends_with(", MISS") {
        "MISS"
    } else if line.contains(", FAILED: ") {
        "FAILED"
    } else {
        panic!("no verdict in {line}")
    }
}

/// The kit's ebufn_2 alone, as `hulltab lib subset` writes it.
fn kit_copy(folder: &Path) -> PathBuf {
    let kit = corner("tt").unwrap().liberty;
    let path = folder.join("kit_ebufn_2.lib");
    let out = hulltab(&["lib", "subset", kit.to_str().unwrap(), "--cells", CELL, "-o", path.to_str().unwrap()]);
    assert!(out.status.success(), "{}", text(&out));
    path
}

fn edited(input: &Path, output: &Path, edits: &[(&str, &str)]) -> PathBuf {
    let mut from = input.to_path_buf();
    for (attribute, value) in edits {
        let pin = format!("cell({CELL})/pin(Z)");
        let args = ["lib", "set", from.to_str().unwrap(), &pin, attribute, value, "-o", output.to_str().unwrap()];
        let out = hulltab(&args);
        assert!(out.status.success(), "{}", text(&out));
        from = output.to_path_buf();
    }
    from
}

// RUNS OF THE COMMAND

#[test]
fn the_kit_with_its_output_capacitance_doubled_fails() {
    let folder = common::run_root("standin-kit-doubled");
    let doubled = edited(&kit_copy(&folder), &folder.join("doubled.lib"), &[("capacitance", "0.005508")]);
    let out = standin(&doubled, &folder.join("build"));
    assert_eq!(out.status.code(), Some(1), "{}", text(&out));

    // 5.508 fF lies above both points' totals, so no deck is run
    let (lines, last) = figure_lines(&out);
    assert_eq!(lines.len(), 16);
    assert!(lines.iter().all(|line| line.contains("FAILED: external load") && line.contains("not positive")));
    assert_eq!(last, "worst: no figure was judged");
    assert!(text(&out).contains("0 of 16 figures missed the bound and 16 could not be judged"), "{}", text(&out));
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn the_own_tables_pass() {
    let folder = common::run_root("standin-own");
    let build = folder.join("build");
    let out = standin(&root().join(OWN), &build);
    let (lines, _) = figure_lines(&out);

    // two arcs, two edges, two points, two figures
    assert_eq!(lines.len(), 16, "{}", text(&out));
    assert!(lines.iter().all(|line| verdict(line) == "pass"), "{}", text(&out));
    assert_eq!(out.status.code(), Some(0));
    for (arc, kind) in [("A-Z combinational", "grid"), ("TE_B-Z three_state_enable", "between")] {
        for edge in ["rise", "fall"] {
            for figure in ["delay", "slew"] {
                let name = format!("{CELL} {arc} {edge} {kind} {figure}: ");
                assert_eq!(lines.iter().filter(|line| line.starts_with(&name)).count(), 1, "{name}");
            }
        }
    }
    let json: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(build.join("standin/tt.json")).unwrap()).unwrap();
    assert_eq!(json["rows"].as_array().unwrap().len(), 16);
    assert_eq!(json["decks"], 8);
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn the_own_tables_with_their_delays_doubled_fail() {
    let folder = common::run_root("standin-own-delay");
    let scaled = folder.join("delay_2.lib");
    let args = ["lib", "scale", OWN, "--quantity", "delay", "--factor", "2", "-o", scaled.to_str().unwrap()];
    let out = hulltab(&args);
    assert!(out.status.success(), "{}", text(&out));

    let out = standin(&scaled, &folder.join("build"));
    assert_eq!(out.status.code(), Some(1), "{}", text(&out));
    let (lines, _) = figure_lines(&out);
    assert_eq!(lines.len(), 16);
    for line in &lines {
        let expected = if line.contains(" delay: ") { "MISS" } else { "pass" };
        assert_eq!(verdict(line), expected, "{line}");
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn the_own_tables_with_their_output_capacitance_doubled_fail() {
    let folder = common::run_root("standin-own-capacitance");
    let edits = [("rise_capacitance", "0.005"), ("fall_capacitance", "0.006")];
    let doubled = edited(&root().join(OWN), &folder.join("doubled.lib"), &edits);
    let out = standin(&doubled, &folder.join("build"));
    assert_eq!(out.status.code(), Some(1), "{}", text(&out));

    // the grid points' totals lie below the doubled figures; between them the external load
    // is too small by the amount added, so ngspice is faster than the table
    let (lines, _) = figure_lines(&out);
    assert_eq!(lines.len(), 16);
    for line in &lines {
        if line.contains(" grid ") {
            assert!(line.contains("FAILED: external load") && line.contains("not positive"), "{line}");
        } else if line.contains(" delay: ") {
            assert_eq!(verdict(line), "MISS", "{line}");
        }
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn a_missing_library_or_cell_or_a_cell_without_a_three_state_output_stops_the_command() {
    let folder = common::run_root("standin-refused");
    let build = folder.join("build");
    let out = standin(&folder.join("nokit.lib"), &build);
    assert_eq!(out.status.code(), Some(1));
    assert!(text(&out).contains("nokit.lib"), "{}", text(&out));

    let kit = corner("tt").unwrap().liberty;
    let args = ["standin", "--lib", kit.to_str().unwrap(), "--build", build.to_str().unwrap(), "--cells"];
    for (cell, message) in [
        ("nokit", "subcircuit nokit not found"),
        ("sky130_fd_sc_hd__buf_1", "no combinational or three_state_enable group on a three-state output"),
    ] {
        let out = hulltab(&[&args[..], &[cell]].concat());
        assert_eq!(out.status.code(), Some(1), "{}", text(&out));
        assert!(text(&out).contains(message), "{}", text(&out));
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

// THE DECK AGAINST THE CHARACTERISER

fn plain_table() -> Table2 {
    Table2 { index_1: vec![0.01, 1.5], index_2: vec![0.0005, 0.1], values: vec![vec![0.0; 2]; 2] }
}

/// buf_1 A to X through the stand-in's deck and through the characteriser's testbench, at one
/// point. The deck's figures must lie within a tenth of the bound of the characteriser's.
#[test]
fn the_deck_gives_the_figures_of_the_characteriser_on_buf_1() {
    let buffer = "sky130_fd_sc_hd__buf_1";
    let (slew, load) = (0.2, 0.004);
    let folder = common::run_root("standin-buf");
    let build = folder.join("build");
    write_netlists(&build, "tt", &[buffer.to_string()]).unwrap();
    let netlist = std::fs::read_to_string(netlist_path(&build, buffer)).unwrap();
    let template = std::fs::read_to_string(root().join("decks/standin.sp")).unwrap();
    let kit = corner("tt").unwrap();
    let header = read_header(&parse_file(&kit.liberty).unwrap()).unwrap();
    let (pct, ps) = read_bound(&root().join("signoff/hulltab.limits.toml")).unwrap();

    let _turn = ONE_AT_A_TIME.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let mut decks = Vec::new();
    let mut ends = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let arc = Arc {
            cell: buffer.to_string(),
            related: "A".to_string(),
            output: "X".to_string(),
            timing_type: "combinational".to_string(),
            edge,
            input_edge: edge,
            levels: Vec::new(),
            capacitance: 0.0,
            delay: plain_table(),
            transition: plain_table(),
        };
        let name = format!("buf_1_{edge:?}");
        let input = DeckInput {
            arc: &arc,
            place: Place { kind: Kind::Grid, slew, total: load },
            external: load,
            sta: Dcalc { delay: 0.1, slew: 0.03 },
            netlist: &netlist,
            header: &header,
            corner: &kit,
        };
        let (deck, end) = build_deck(&template, &input).unwrap();
        let path = folder.join(format!("{name}.sp"));
        std::fs::write(&path, deck).unwrap();
        decks.push(path);
        ends.push(end);
    }
    let texts = run_decks(&decks, &folder.join("run"), 2);

    let settings = Settings::probe(build, common::exe(), 2);
    let flow = probe(&settings, buffer, &[ProbeRequest::at("A-X", slew, load)]).unwrap().remove(0);
    for ((text, end), edge) in texts.iter().zip(ends).zip(["rise", "fall"]) {
        let deck = read_figures(text.as_ref().unwrap(), end, header.voltage).unwrap();
        let flow = flow.iter().find(|figure| figure.output_edge == edge).unwrap();
        for (name, by_deck, by_flow) in [("delay", deck.delay * 1e9, flow.delay), ("slew", deck.slew * 1e9, flow.slew)]
        {
            let share = (by_deck - by_flow).abs() / (pct / 100.0 * by_flow).max(ps * 1e-3);
            println!(
                "{edge} {name}: deck {:.3} ps, characteriser {:.3} ps, {share:.4} of the bound",
                by_deck * 1e3,
                by_flow * 1e3
            );
            assert!(share < 0.1, "{edge} {name}");
        }
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

// FIXTURE

const FIXTURE_SLEWS: [f64; 3] = [0.0531329, 0.1224745, 0.2823108];
const FIXTURE_LOADS: [f64; 3] = [0.0032537, 0.00590717, 0.0106732];
// Chosen figures that the fixture's tables are simulated with, not measurements of the cell.
const FIXTURE_RISE_CAPACITANCE: f64 = 0.0025;
const FIXTURE_FALL_CAPACITANCE: f64 = 0.003;

/// The kit's ebufn_2 with its power groups and disable arc taken out, Z's capacitance set to
/// the chosen figures, and every table of A to Z and TE_B to Z cut to 3 by 3 points.
fn fixture_shell() -> Group {
    let kit = parse_file(&corner("tt").unwrap().liberty).unwrap();
    let mut cell = kit.group("cell", CELL).unwrap().clone();
    cell.statements.retain(|statement| statement.name() != "leakage_power");
    for pin in cell.groups_mut("pin") {
        pin.statements.retain(|statement| statement.name() != "internal_power");
        if pin.name() != Some("Z") {
            continue;
        }
        pin.statements.retain(|statement| match statement {
            Statement::Group(group) if group.kind == "timing" => {
                group.simple("timing_type").and_then(Value::as_str) != Some("three_state_disable")
            }
            _ => true,
        });
        pin.set_simple("capacitance", Value::Number(FIXTURE_FALL_CAPACITANCE));
        pin.set_simple("rise_capacitance", Value::Number(FIXTURE_RISE_CAPACITANCE));
        pin.set_simple("fall_capacitance", Value::Number(FIXTURE_FALL_CAPACITANCE));
        for timing in pin.groups_mut("timing") {
            for statement in &mut timing.statements {
                if let Statement::Group(table) = statement {
                    let template = table.name().unwrap().to_string();
                    let zeros = Table2 {
                        index_1: FIXTURE_SLEWS.to_vec(),
                        index_2: FIXTURE_LOADS.to_vec(),
                        values: vec![vec![0.0; 3]; 3],
                    };
                    *table = zeros.to_group(&table.kind.clone(), &template);
                }
            }
        }
    }
    let mut library = kit;
    library.statements.retain(|statement| statement.name() != "cell");
    library.statements.push(Statement::Group(cell));
    library
}

fn seven_digits(value: f64) -> f64 {
    format!("{value:.6e}").parse().unwrap()
}

/// Writes tests/cases/standin/own_ebufn_2.lib: every point of its tables simulated by the
/// stand-in's deck at the external load of the convention. It is the library that passes, on
/// which the planted faults above must fail.
#[test]
#[ignore = "writes the fixture own_ebufn_2.lib from 36 ngspice runs; run by hand with --ignored when the deck changes"]
fn write_the_own_fixture() {
    let folder = common::run_root("standin-fixture");
    let build = folder.join("build");
    write_netlists(&build, "tt", &[CELL.to_string()]).unwrap();
    let netlist = std::fs::read_to_string(netlist_path(&build, CELL)).unwrap();
    let template = std::fs::read_to_string(root().join("decks/standin.sp")).unwrap();
    let kit = corner("tt").unwrap();
    let mut library = fixture_shell();
    let header = read_header(&library).unwrap();
    let arcs = three_state_arcs(&cell_info(&library, CELL).unwrap()).unwrap();

    // DECKS
    // OpenSTA has no figures yet, so a short output edge sizes the step and a long delay the window.
    let mut decks = Vec::new();
    let mut runs = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        for (row, slew) in FIXTURE_SLEWS.iter().enumerate() {
            for (column, total) in FIXTURE_LOADS.iter().enumerate() {
                let name = format!("{}_{}_{:?}_{row}_{column}", arc.label(), arc.timing_type, arc.edge);
                let input = DeckInput {
                    arc,
                    place: Place { kind: Kind::Grid, slew: *slew, total: *total },
                    external: total - arc.capacitance,
                    sta: Dcalc { delay: 0.15, slew: 0.01 },
                    netlist: &netlist,
                    header: &header,
                    corner: &kit,
                };
                let (deck, ends) = build_deck(&template, &input).unwrap();
                let path = folder.join(format!("{name}.sp"));
                std::fs::write(&path, deck).unwrap();
                decks.push(path);
                runs.push((index, row, column, ends));
            }
        }
    }
    let texts = run_decks(&decks, &folder.join("run"), 2);

    // TABLES
    let mut values = vec![[[[0.0; 3]; 3]; 2]; arcs.len()];
    for ((index, row, column, ends), text) in runs.iter().zip(&texts) {
        let figures = read_figures(text.as_ref().unwrap(), *ends, header.voltage).unwrap();
        values[*index][0][*row][*column] = seven_digits(figures.delay / header.time_unit);
        values[*index][1][*row][*column] = seven_digits(figures.slew / header.time_unit);
    }
    let cell = library.group_mut("cell", CELL).unwrap();
    let pin = cell.group_mut("pin", "Z").unwrap();
    for (arc, tables) in arcs.iter().zip(&values) {
        let timing_type = arc.timing_type.as_str();
        let timing = pin
            .groups_mut("timing")
            .find(|timing| {
                timing.simple("related_pin").and_then(Value::as_str) == Some(arc.related.as_str())
                    && timing.simple("timing_type").and_then(Value::as_str).unwrap_or("combinational") == timing_type
            })
            .unwrap();
        let names = match arc.edge {
            Edge::Rise => ["cell_rise", "rise_transition"],
            Edge::Fall => ["cell_fall", "fall_transition"],
        };
        for (name, table) in names.iter().zip(tables) {
            let group = timing.groups_mut(name).next().unwrap();
            *group.table_mut("values").unwrap() = table.iter().map(|row| row.to_vec()).collect();
        }
    }
    write_library_atomic(&root().join(OWN), &library).unwrap();
    std::fs::remove_dir_all(&folder).unwrap();
}
