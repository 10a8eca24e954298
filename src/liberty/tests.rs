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
    for x in [1.0, 0.0, -0.0, 25.0, 1e20, 1e-7, 123456789.0, f64::MAX, f64::MIN_POSITIVE, -f64::MIN_POSITIVE] {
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
    assert_eq!(
        error_of("library (x) {\n  a : 1e999;\n}\n"),
        format!("bad.lib:2:7: expected {}, found 1e999", parse::NUMBER_RANGE)
    );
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

// NUMBER RANGE

#[test]
fn numbers_that_leave_the_normal_range_are_refused() {
    let refused = |text: &str| format!("expected {}, found {text}", parse::NUMBER_RANGE);

    // simple attribute, complex attribute, index and table row
    for text in ["1e-400", "-1e-400", "1.5e-310", "4.9e-324", "2.2250738585072009e-308", "1.8e308", "-1e400"] {
        assert_eq!(
            error_of(&format!("library (x) {{\n  a : {text};\n}}\n")),
            format!("bad.lib:2:7: {}", refused(text))
        );
        assert_eq!(
            error_of(&format!("library (x) {{\n  a (1.0, {text});\n}}\n")),
            format!("bad.lib:2:11: {}", refused(text))
        );
        assert_eq!(
            error_of(&format!("library (x) {{\n  index_1 (\"1.0, {text}\");\n}}\n")),
            format!("bad.lib:2:18: {}", refused(text))
        );
        assert_eq!(
            error_of(&format!("library (x) {{\n  values (\"1.0, 2.0\", \\\n    \"3.0,{text}\");\n}}\n")),
            format!("bad.lib:3:10: {}", refused(text))
        );
        let e = parse_value(text).unwrap_err();
        assert_eq!(e, format!("{} at column 1", refused(text)));
    }

    // the ends of the range, and zeros as written
    let ends = [
        ("2.2250738585072014e-308", f64::MIN_POSITIVE),
        ("-2.2250738585072014e-308", -f64::MIN_POSITIVE),
        ("1.7976931348623157e308", f64::MAX),
        ("0.0", 0.0),
        ("-0.0", -0.0),
        ("0e-400", 0.0),
        ("0.000e5", 0.0),
        ("000", 0.0),
    ];
    for (text, x) in ends {
        let lib = parse_str(&format!("library (n) {{ a : {text}; b (\"{text}\"); }}"), "n").unwrap();
        assert_eq!(lib.simple("a").and_then(Value::as_f64).map(f64::to_bits), Some(x.to_bits()), "{text}");
        assert_eq!(parse_value(text), Ok(Value::Number(x)), "{text}");
    }
    let largest_subnormal = f64::from_bits(f64::MIN_POSITIVE.to_bits() - 1);
    assert_eq!("2.2250738585072009e-308".parse::<f64>(), Ok(largest_subnormal));
}

#[test]
fn range_cases_name_their_line() {
    let cases = [
        ("range/attribute.lib", "5:37", "1e-400"),
        ("range/complex.lib", "5:23", "-2.5e-400"),
        ("range/table.lib", "17:49", "1.5e-310"),
    ];
    for (name, place, text) in cases {
        let path = case(name);
        let e = parse_file(&path).unwrap_err().to_string();
        assert_eq!(e, format!("{}:{place}: expected {}, found {text}", path.display(), parse::NUMBER_RANGE));
    }
}

// NESTING

/// A library of `levels` nested groups, each opening on its own line.
fn nested(levels: usize) -> String {
    let mut text = String::from("library (deep) {\n");
    for _ in 1..levels {
        text.push_str("pin (x) {\n");
    }
    text.push_str(&"}\n".repeat(levels));
    text
}

#[test]
fn nesting_is_limited() {
    let lib = parse_str(&nested(parse::MAX_DEPTH), "deep").unwrap();
    let mut depth = 1;
    let mut group = &lib;
    while let Some(Statement::Group(child)) = group.statements.first() {
        group = child;
        depth += 1;
    }
    assert_eq!(depth, 64);
    round_trip(&lib);

    let past = "bad.lib:65:1: expected at most 64 levels of nested groups, found group pin at level 65";
    assert_eq!(error_of(&nested(parse::MAX_DEPTH + 1)), past);
    assert_eq!(error_of(&nested(100_000)), past);
}

// ENCODING

#[test]
fn bad_utf8_is_placed_by_line_and_column() {
    let path = case("latin1.lib");
    let e = parse_file(&path).unwrap_err();
    assert_eq!(e.to_string(), format!("{}:1:25: expected UTF-8 text, found byte 0xe9", path.display()));

    // a character of two bytes before the bad byte counts as one column
    let folder = std::env::temp_dir().join(format!("hulltab-utf8-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let file = folder.join("mixed.lib");
    std::fs::write(&file, b"library (x) {\n  comment : \"\xc3\xa9\xff\";\n}\n").unwrap();
    let e = parse_file(&file).unwrap_err();
    assert_eq!((e.line, e.column, e.expected.as_str()), (2, 15, "UTF-8 text, found byte 0xff"));
    std::fs::remove_dir_all(&folder).unwrap();
}

// TABLE SHAPES

#[test]
fn well_formed_tables_of_every_kind_are_read() {
    let lib = parse_file(&case("tables.lib")).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(round_trip(&lib).table_values, 86);
}

/// Each table of tables.lib loses the last value of its first row in turn, or gains one where
/// the row holds one value. Every table that OpenSTA reads must then be refused at that row.
#[test]
fn every_table_kind_is_checked() {
    let text = std::fs::read_to_string(case("tables.lib")).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let mut checked = Vec::new();
    for (k, line) in lines.iter().enumerate() {
        let Some(start) = line.find("values (\"") else { continue };
        let quote = start + 8;
        let end = quote + 1 + line[quote + 1..].find('"').unwrap();
        let row = &line[quote + 1..end];
        let changed = match row.rfind(", ") {
            Some(cut) => format!("{}{}", &line[..quote + 1 + cut], &line[end..]),
            None => format!("{}, 9.0{}", &line[..end], &line[end..]),
        };
        let mut damaged = lines.clone();
        damaged[k] = &changed;
        let result = parse_str(&damaged.join("\n"), "tables.lib");
        let kind = lines[..k].iter().rev().find(|l| l.contains(") {")).unwrap().trim().to_string();
        match result {
            Err(e) => {
                assert_eq!((e.line, e.column), (k + 1, quote + 1), "{kind}: {e}");
                assert!(e.expected.contains(" in row 0 of "), "{kind}: {e}");
                checked.push(kind.split(' ').next().unwrap().to_string());
            }
            Ok(_) => assert!(kind.starts_with("dc_current"), "{kind} was not checked"),
        }
    }
    assert_eq!(
        checked,
        [
            "normalized_driver_waveform",
            "ocv_derate_factors",
            "rise_constraint",
            "fall_constraint",
            "cell_rise",
            "rise_transition",
            "cell_fall",
            "fall_transition",
            "vector",
            "rise_power",
            "fall_power",
        ]
    );
}

#[test]
fn bad_shapes_are_refused_where_they_stand() {
    let cases = [
        ("rows_short.lib", "23:21: expected 3 rows of values in cell_rise(del_3_2), one for each value of index_1 of template del_3_2, found 2"),
        ("row_short.lib", "24:29: expected 2 values in row 1 of cell_rise(del_3_2), one for each value of index_2 of template del_3_2, found 1"),
        ("own_index.lib", "24:21: expected 2 rows of values in cell_fall(del_3_2), one for each value of its own index_1, found 3"),
        ("three_axes.lib", "31:21: expected 4 rows of values in rise_constraint(con_2_2_2), one for each pair of values of index_1 of template con_2_2_2 and index_2 of template con_2_2_2 (2 by 2), found 3"),
        ("scalar.lib", "23:29: expected 1 value in row 0 of rise_transition(scalar), which has no index, found 2"),
        ("index_past_template.lib", "27:21: expected no index_2 in rise_constraint(con_3), because template con_3 has no variable_2"),
        ("power_row_short.lib", "29:45: expected 2 values in row 1 of rise_power(pow_2_2), one for each value of index_2 of template pow_2_2, found 1"),
        ("no_index.lib", "27:21: expected index_1 values for fall_transition(bare_2), since neither it nor template bare_2 gives any"),
    ];
    for (name, message) in cases {
        let path = case(&format!("shape/{name}"));
        assert_eq!(parse_file(&path).unwrap_err().to_string(), format!("{}:{message}", path.display()));
    }
}

#[test]
fn shapes_that_opensta_leaves_alone_are_read() {
    let template = "library (x) {\n  lu_table_template (t) {\n    variable_1 : input_net_transition;\n    index_1 (\"1, 2\");\n  }\n  TABLE\n}\n";
    let accepted = [
        // a template that is not found, or of another kind, or names an unknown variable
        "cell_rise (nokit) { values (\"1, 2\", \"3\"); }",
        "timing () { rise_power (t) { values (\"1\"); } }",
        "internal_power () { cell_rise (t) { values (\"1\"); } }",
        // tables that OpenSTA does not read, and a table with no template name
        "timing () { rise_propagation (t) { values (\"1\"); } }",
        "timing () { cell_rise () { values (\"1\"); } }",
        // the table's own index wins over its template's
        "timing () { cell_rise (t) { index_1 (\"1, 2, 3\"); values (\"1, 2, 3\"); } }",
        "timing () { cell_rise (scalar) { values (\"1\"); } }",
    ];
    for table in accepted {
        parse_str(&template.replace("TABLE", table), "x").unwrap_or_else(|e| panic!("{table}: {e}"));
    }
    let unknown = "library (x) {\n  lu_table_template (u) {\n    variable_1 : nokit;\n    variable_2 : time;\n  }\n  timing () { cell_rise (u) { values (\"1\"); } }\n}\n";
    parse_str(unknown, "x").unwrap();

    // a template defined after the table is not yet known, as in OpenSTA
    let late = "library (x) {\n  timing () { cell_rise (t) { values (\"1\"); } }\n  lu_table_template (t) {\n    variable_1 : input_net_transition;\n    index_1 (\"1, 2\");\n  }\n}\n";
    parse_str(late, "x").unwrap();

    // the later of two definitions of one template holds
    let redefined = template.replace("TABLE", "lu_table_template (t) {\n    variable_1 : input_net_transition;\n    index_1 (\"1\");\n  }\n  timing () { cell_rise (t) { values (\"1\"); } }");
    parse_str(&redefined, "x").unwrap();
    let e = parse_str(&redefined.replace("values (\"1\")", "values (\"1, 2\")"), "x").unwrap_err();
    assert!(e.expected.starts_with("1 value in row 0 of cell_rise(t)"), "{e}");

    // unquoted values and an empty list are rows too
    let e = parse_str(&template.replace("TABLE", "timing () { cell_rise (t) { values (1, 2); } }"), "x").unwrap_err();
    assert_eq!(e.expected, "2 values in row 0 of cell_rise(t), one for each value of index_1 of template t, found 1");
    let e = parse_str(&template.replace("TABLE", "timing () { cell_rise (t) { values (); } }"), "x").unwrap_err();
    assert_eq!(e.expected, "1 row of values in cell_rise(t), which has one index, found 0");
}

/// The kit's tt library with its first cell_rise table damaged: a row removed, or a value
/// removed from its third row. Returns the text and the expected location and message.
fn damaged_kit(remove_row: bool) -> (String, usize, usize, String) {
    let text = std::fs::read_to_string(kit_tt()).unwrap();
    let mut lines: Vec<String> = text.split('\n').map(str::to_string).collect();
    let table = lines.iter().position(|l| l.trim_start().starts_with("cell_rise (")).unwrap();
    let values = table + lines[table..].iter().position(|l| l.trim_start().starts_with("values(")).unwrap();
    let label = "cell_rise(del_1_7_7)";
    if remove_row {
        lines.remove(values + 1);
        let column = lines[values].find("values").unwrap() + 1;
        let message = format!("7 rows of values in {label}, one for each value of its own index_1, found 6");
        (lines.join("\n"), values + 1, column, message)
    } else {
        let row = &lines[values + 2];
        let first = row.find(", ").unwrap();
        let second = first + 2 + row[first + 2..].find(", ").unwrap();
        let shorter = format!("{}{}", &row[..first], &row[second..]);
        let column = shorter.find('"').unwrap() + 1;
        lines[values + 2] = shorter;
        let message = format!("7 values in row 2 of {label}, one for each value of its own index_2, found 6");
        (lines.join("\n"), values + 3, column, message)
    }
}

#[test]
fn kit_table_with_a_row_or_a_value_removed_is_refused() {
    for remove_row in [true, false] {
        let (text, line, column, message) = damaged_kit(remove_row);
        let e = parse_str(&text, "kit").unwrap_err();
        println!("{e}");
        assert_eq!((e.line, e.column, e.expected.as_str()), (line, column, message.as_str()));
    }
}
