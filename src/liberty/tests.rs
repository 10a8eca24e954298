use std::path::{Path, PathBuf};
use std::time::Instant;

use super::*;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}

fn kit_tt() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK folder");
    Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

fn round_trip(lib: &Group) -> Counts {
    let text = write_string(lib);
    let again = parse_str(&text, "written").unwrap_or_else(|e| panic!("written text does not parse: {e}"));
    compare(lib, &again).unwrap_or_else(|e| panic!("round trip differs: {e}"))
}

// KIT ROUND TRIP

#[test]
fn kit_tt_round_trip() {
    let path = kit_tt();
    let start = Instant::now();
    let lib = parse_file(&path).unwrap_or_else(|e| panic!("{e}"));
    let parsed = start.elapsed();

    let start = Instant::now();
    let text = write_string(&lib);
    let written = start.elapsed();

    let start = Instant::now();
    let again = parse_str(&text, "written").unwrap_or_else(|e| panic!("{e}"));
    let reparsed = start.elapsed();

    let counts = compare(&lib, &again).unwrap_or_else(|e| panic!("{e}"));
    println!(
        "kit tt: parse {:.3} s, write {:.3} s, parse again {:.3} s, {} bytes written",
        parsed.as_secs_f64(),
        written.as_secs_f64(),
        reparsed.as_secs_f64(),
        text.len()
    );
    println!("kit tt: {counts:?}");
    assert_eq!(lib.groups("cell").count(), 428);

    // counted again from the raw text, where every group opens on its own line
    let raw = std::fs::read_to_string(&path).unwrap();
    assert_eq!(counts.groups, raw.matches('{').count());
    let starts = raw
        .lines()
        .map(str::trim_start)
        .filter(|l| !l.contains('{'))
        .filter(|l| {
            let name_end = l.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).unwrap_or(l.len());
            name_end > 0 && matches!(l[name_end..].trim_start().chars().next(), Some(':') | Some('('))
        })
        .count();
    assert_eq!(counts.attributes, starts);
}

#[test]
fn kit_tt_header() {
    let lib = parse_file(&kit_tt()).unwrap_or_else(|e| panic!("{e}"));
    let h = read_header(&lib).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!((h.time_unit, h.capacitance_unit, h.voltage_unit), (1e-9, 1e-12, 1.0));
    assert_eq!((h.current_unit, h.leakage_power_unit), (1e-3, 1e-9));
    assert_eq!((h.operating_conditions.as_str(), h.voltage, h.temperature), ("tt_025C_1v80", 1.8, 25.0));
    assert_eq!((h.nom_voltage, h.nom_temperature, h.nom_process), (1.8, 25.0, 1.0));
    assert_eq!((h.thresholds.slew_lower_rise, h.thresholds.slew_upper_fall, h.thresholds.slew_derate), (0.2, 0.8, 1.0));

    // the kit ramp reaches the rail at slew times the factor, for every slew; the kit rounds
    // its slew index (0.0230506 against 0.02305058 in the power tables), hence 1e-5
    let factor = ramp_full_swing_factor(&h);
    let wave = h.driver_waveform.as_ref().unwrap();
    assert_eq!(wave.voltages, [0.0, 0.5, 1.0]);
    for (slew, times) in wave.slews.iter().zip(&wave.times) {
        assert!((times[2] - slew * factor).abs() < 1e-5 * times[2], "{slew}: {} against {}", times[2], slew * factor);
    }
    assert_eq!(header_statements(&lib).len(), lib.statements.len() - 428);
}

// SMALL LIBRARY ROUND TRIP

#[test]
fn every_statement_round_trips() {
    let lib = parse_file(&case("every_statement.lib")).unwrap_or_else(|e| panic!("{e}"));
    let counts = round_trip(&lib);
    // counted by hand from the file: 9 groups, 18 + 4 + 1 + 2 + 2 + 2 + 3 + 1 + 2 attributes,
    // table values 5 in the template, 11 in cell_rise and 1 scalar
    assert_eq!(counts, Counts { groups: 9, attributes: 35, table_values: 17 });

    // a second pass writes the same text
    let text = write_string(&lib);
    assert_eq!(write_string(&parse_str(&text, "written").unwrap()), text);
}

#[test]
fn values_are_typed() {
    let lib = parse_file(&case("every_statement.lib")).unwrap();
    assert_eq!(lib.name(), Some("demo_lib"));
    assert_eq!(lib.simple("delay_model"), Some(&Value::Bare("table_lookup".into())));
    assert_eq!(lib.simple("simulation"), Some(&Value::Bare("true".into())));
    assert_eq!(lib.simple("revision"), Some(&Value::Number(1.0)));
    assert_eq!(lib.simple("time_unit").and_then(Value::as_str), Some("1ns"));
    assert_eq!(lib.simple("comment").and_then(Value::as_str), Some("quote \" and backslash \\ kept"));
    assert_eq!(lib.simple("long_text").and_then(Value::as_str), Some("first part second part"));
    assert_eq!(
        lib.simple("exact_value").and_then(Value::as_f64).map(f64::to_bits),
        Some(0.10000000000000002f64.to_bits())
    );
    assert_ne!(0.10000000000000002f64.to_bits(), 0.1f64.to_bits());
    assert_eq!(lib.simple("big_value").and_then(Value::as_f64), Some(2e20));
    assert_eq!(lib.simple("no_semicolon").and_then(Value::as_f64), Some(3.25));
    assert_eq!(lib.complex("voltage_map").map(Vec::len), Some(2));
    assert!(matches!(&lib.statements[0], Statement::Define(v) if v.len() == 3));

    let cell = lib.group("cell", "demo_inv").unwrap();
    let y = cell.group("pin", "Y").unwrap();
    let timing = y.groups("timing").next().unwrap();
    let table = timing.group("cell_rise", "del_2_3").unwrap();
    assert_eq!(table.table("values").unwrap()[1][2], 0.30000000000000004);
    assert_eq!(table.table("index_2").unwrap(), &vec![vec![0.0005, 0.0123, 0.1254372]]);
}

#[test]
fn integer_valued_numbers_stay_floats() {
    for x in [1.0, 0.0, -0.0, 25.0, 1e20, 1e-7, 123456789.0, f64::MAX, f64::MIN_POSITIVE, 5e-324] {
        let text = write::format_number(x);
        assert!(text.contains('.') || text.contains('e'), "{text}");
        let lib = parse_str(&format!("library (n) {{ x : {text}; }}"), "n").unwrap();
        assert_eq!(lib.simple("x").and_then(Value::as_f64).map(f64::to_bits), Some(x.to_bits()), "{text}");
    }
}

#[test]
fn compare_names_the_first_difference() {
    let lib = parse_file(&case("every_statement.lib")).unwrap();
    let mut changed = lib.clone();
    let table = changed
        .group_mut("cell", "demo_inv")
        .and_then(|c| c.group_mut("pin", "Y"))
        .and_then(|p| p.groups_mut("timing").next())
        .and_then(|t| t.group_mut("cell_rise", "del_2_3"))
        .and_then(|g| g.table_mut("values"))
        .unwrap();
    table[1][0] = f64::from_bits(table[1][0].to_bits() + 1);
    let e = compare(&lib, &changed).unwrap_err();
    assert!(
        e.starts_with("library(demo_lib)/cell(demo_inv)/pin(Y)/timing()/cell_rise(del_2_3)/values: row 1 value 0"),
        "{e}"
    );
    assert!(compare(&changed, &lib).is_err());

    let mut changed = lib.clone();
    changed.set_simple("delay_model", Value::Quoted("table_lookup".into()));
    let e = compare(&lib, &changed).unwrap_err();
    assert_eq!(e, "library(demo_lib)/delay_model: table_lookup against \"table_lookup\"");

    let mut shorter = lib.clone();
    shorter.statements.pop();
    assert!(compare(&lib, &shorter).unwrap_err().contains("statements against"));
    assert!(compare(&shorter, &lib).unwrap_err().contains("statements against"));
}

#[test]
fn atomic_write_creates_folders_and_replaces() {
    let folder = std::env::temp_dir().join(format!("hulltab-liberty-{}", std::process::id()));
    let path = folder.join("a/b/out.lib");
    write_file_atomic(&path, "first").unwrap();
    write_file_atomic(&path, "second").unwrap();
    assert_eq!(std::fs::read_to_string(&path).unwrap(), "second");
    let left: Vec<_> = std::fs::read_dir(path.parent().unwrap()).unwrap().collect();
    assert_eq!(left.len(), 1);
    std::fs::remove_dir_all(&folder).unwrap();
}

// GARBLED INPUT

fn error_of(text: &str) -> String {
    parse_str(text, "bad.lib").map(|_| ()).unwrap_err().to_string()
}

#[test]
fn garbled_input_fails_with_a_location() {
    assert_eq!(error_of("library (x) {\n  a : 1;\n"), "bad.lib:3:1: expected } to close group library(x)");
    assert_eq!(error_of("library (x) {\n  a : \"open;\n}\n"), "bad.lib:2:7: expected \" to close this string");
    assert_eq!(
        error_of("library (x) {\n  values (\"1, 2\", \\\n   \"3, x4\");\n}\n"),
        "bad.lib:3:8: expected a number in the table, found \"x4\""
    );
    assert_eq!(error_of("library (x) {\n  a : 1 b : 2;\n}\n"), "bad.lib:2:9: expected ; after a");
    assert_eq!(error_of("library (x) {\n  a (1) b (2);\n}\n"), "bad.lib:2:9: expected ; after a");
    assert_eq!(error_of("library (x) {\n  /* open\n}\n"), "bad.lib:2:3: expected */ to close this comment");
    assert_eq!(error_of("library (x) {\n  a (1, 2;\n}\n"), "bad.lib:2:10: expected , or ) in the argument list");
    assert_eq!(error_of("library (x) {\n  a = 1;\n}\n"), "bad.lib:2:5: expected : or ( after a");
    assert_eq!(error_of("library (x) {\n}\n}\n"), "bad.lib:3:1: expected end of file after the library group");
    assert_eq!(error_of("library (x) {\n  a : 1e999;\n}\n"), "bad.lib:2:7: expected a finite number, found 1e999");
    assert_eq!(error_of(""), "bad.lib:1:1: expected a library group");
    assert_eq!(
        error_of("library (x) {\n  index_1 (\"\");\n}\n"),
        "bad.lib:2:13: expected a number in the table, found \"\""
    );
    assert_eq!(
        error_of("library (x) {\n  index_1 (\"1,,2\");\n}\n"),
        "bad.lib:2:15: expected a number in the table, found \"\""
    );
}

#[test]
fn semicolon_after_group_is_dropped() {
    let lib = parse_str("library (x) {\n  cell (a) {\n    area : 1.0;\n  };\n  b : 2;\n}\n", "x").unwrap();
    assert_eq!(lib.statements.len(), 2);
    assert_eq!(error_of("library (x) {\n  cell (a) { };;\n}\n"), "bad.lib:2:16: expected an attribute or group name");
}

#[test]
fn missing_file_fails() {
    let e = parse_file(&case("nokit.lib")).unwrap_err();
    assert!(e.to_string().contains("nokit.lib: expected a readable UTF-8 file"), "{e}");
}
