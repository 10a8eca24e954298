mod common;

use common::{every_lib_command_refuses, hulltab, liberty_case as case, path, refused, text};

use hulltab::liberty::{compare, parse_file, Value};

fn ok(args: &[&str]) -> String {
    let out = hulltab(args);
    assert!(out.status.success(), "hulltab {args:?} failed: {}", text(&out.stderr));
    text(&out.stdout)
}

// ROUND TRIP

#[test]
fn roundtrip_prints_counts_and_writes_the_copy() {
    let folder = common::run_root("lib-roundtrip");
    let copy = folder.join("copy.lib");
    let said = ok(&["lib", "roundtrip", path(&case("every_statement.lib")), "-o", path(&copy)]);
    assert!(said.contains(": 9 groups, 35 attributes and 17 table values compared, no difference"), "{said}");
    let counts = compare(&parse_file(&case("every_statement.lib")).unwrap(), &parse_file(&copy).unwrap()).unwrap();
    assert_eq!(counts.table_values, 17);
}

// GARBLED AND MISSING INPUT

#[test]
fn garbled_files_fail_with_their_line_and_write_nothing() {
    let cases = [
        ("unclosed_group.lib", ":9:1: expected } to close group library(garbled)"),
        ("unterminated_string.lib", ":2:17: expected \" to close this string"),
        ("bad_number.lib", ":8:36: expected a number in the table, found \"0.0x3\""),
        ("missing_semicolon.lib", ":4:21: expected ; after area"),
        ("truncated.lib", ":8:1: expected } to close group cell_rise(del_1_7_7)"),
    ];
    for (name, message) in cases {
        let input = case(&format!("garbled/{name}"));
        every_lib_command_refuses(&input, "inv", &format!("{}{message}", input.display()));
    }
}

#[test]
fn missing_file_fails_and_writes_nothing() {
    let input = case("nokit.lib");
    every_lib_command_refuses(&input, "inv", &format!("{}: expected a readable UTF-8 file", input.display()));
}

#[test]
fn unknown_quantity_and_bad_factor_fail_and_write_nothing() {
    let folder = common::run_root("lib-quantity");
    let out = folder.join("out.lib");
    let input = case("two_cells.lib");
    let said = refused(&["lib", "scale", path(&input), "--quantity", "speed", "--factor", "2", "-o", path(&out)]);
    assert!(said.contains("unknown quantity speed"), "{said}");
    for factor in ["0", "-1", "two", "inf"] {
        refused(&["lib", "scale", path(&input), "--quantity", "delay", "--factor", factor, "-o", path(&out)]);
    }
    let said = refused(&["lib", "scale", path(&input), "--quantity", "power", "--factor", "2", "-o", path(&out)]);
    assert!(said.contains("holds no power table or attribute to scale"), "{said}");
    assert!(!out.exists());
}

// EDITS

#[test]
fn set_edits_one_attribute_or_refuses() {
    let folder = common::run_root("lib-set");
    let out = folder.join("out.lib");
    let input = case("two_cells.lib");
    ok(&["lib", "set", path(&input), "cell(demo_nand)/pin(B)", "capacitance", "0.0031", "-o", path(&out)]);
    let lib = parse_file(&out).unwrap();
    let nand = lib.group("cell", "demo_nand").unwrap();
    assert_eq!(nand.group("pin", "B").unwrap().simple("capacitance"), Some(&Value::Number(0.0031)));
    assert_eq!(nand.group("pin", "A").unwrap().simple("capacitance"), Some(&Value::Number(0.0023)));
    let e = compare(&parse_file(&input).unwrap(), &lib).unwrap_err();
    assert!(e.starts_with("library(demo_two)/cell(demo_nand)/pin(B)/capacitance: 0.0024 against 0.0031"), "{e}");

    std::fs::remove_file(&out).unwrap();
    let said =
        refused(&["lib", "set", path(&input), "cell(demo_nand)/pin(Y)/timing()", "related_pin", "A", "-o", path(&out)]);
    assert!(said.contains("2 groups timing()"), "{said}");
    let said =
        refused(&["lib", "set", path(&input), "cell(demo_nand)/pin(C)", "capacitance", "0.001", "-o", path(&out)]);
    assert!(said.contains("no group pin(C)"), "{said}");
    assert!(!out.exists());
}

#[test]
fn subset_and_merge_give_back_the_library_or_refuse() {
    let folder = common::run_root("lib-merge");
    let input = case("two_cells.lib");
    let inv = folder.join("inv.lib");
    let nand = folder.join("nand.lib");
    let merged = folder.join("merged.lib");
    let said = ok(&["lib", "subset", path(&input), "--cells", "demo_inv", "-o", path(&inv)]);
    assert!(said.contains(": 1 of 2 cells"), "{said}");
    ok(&["lib", "subset", path(&input), "--cells", "demo_nand", "-o", path(&nand)]);
    let said = ok(&["lib", "merge", path(&inv), path(&nand), "-o", path(&merged)]);
    assert!(said.contains(": 2 cells from 2 files"), "{said}");
    compare(&parse_file(&input).unwrap(), &parse_file(&merged).unwrap()).unwrap();

    // refusals
    let out = folder.join("out.lib");
    let said = refused(&["lib", "subset", path(&input), "--cells", "demo_inv,nokit_inv", "-o", path(&out)]);
    assert!(said.contains("cell nokit_inv not found"), "{said}");
    let said = refused(&["lib", "merge", path(&inv), path(&input), "-o", path(&out)]);
    assert!(said.contains("cell demo_inv appears twice"), "{said}");
    let other = folder.join("other_header.lib");
    ok(&["lib", "set", path(&nand), ".", "nom_voltage", "1.62", "-o", path(&other)]);
    let said = refused(&["lib", "merge", path(&inv), path(&other), "-o", path(&out)]);
    assert!(
        said.contains("header of input 1 differs from input 0 at library(demo_two)/nom_voltage: 1.8 against 1.62"),
        "{said}"
    );
    assert!(refused(&["lib", "merge", path(&inv), "-o", path(&out)]).contains("at least two"));
    assert!(!out.exists());
}

#[test]
fn scale_by_two_against_a_hand_figure() {
    let folder = common::run_root("lib-scale");
    let out = folder.join("out.lib");
    let said = ok(&[
        "lib",
        "scale",
        path(&case("two_cells.lib")),
        "--quantity",
        "capacitance",
        "--factor",
        "2",
        "-o",
        path(&out),
    ]);
    assert!(said.contains("capacitance multiplied by 2 in 0 tables (0 values) and 3 attributes"), "{said}");
    let lib = parse_file(&out).unwrap();

    // demo_nand B is 0.0024 pF in the file, so 0.0048 pF after scaling by 2
    let b = lib.group("cell", "demo_nand").unwrap().group("pin", "B").unwrap();
    assert_eq!(b.simple("capacitance"), Some(&Value::Number(0.0048)));
    assert_eq!(
        lib.simple("comment"),
        Some(&Value::Quoted("hulltab lib scale: capacitance values multiplied by 2.".into()))
    );
}
