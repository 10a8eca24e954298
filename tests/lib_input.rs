mod common;

use common::{every_lib_command_refuses, hulltab, liberty_case as case, path, refused, text};

use std::path::{Path, PathBuf};
use std::process::Command;

const RANGE: &str = "a number of magnitude 2.2250738585072014e-308 to 1.7976931348623157e308, or zero";
const KIT_NAME: &str = "sky130_fd_sc_hd__tt_025C_1v80.lib";

fn kit_tt() -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK folder");
    Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib").join(KIT_NAME)
}

// TABLE SHAPES

/// A copy of the kit's tt library under a PDK folder of its own, its first cell_rise table
/// losing a row or one value of its third row; the kit's SPICE files are linked beside it.
/// Returns the PDK folder, the damaged file and the message with its line and column.
fn damaged_kit(name: &str, remove_row: bool) -> (PathBuf, PathBuf, String) {
    let root = common::run_root(name).join("pdk");
    let real = kit_tt().ancestors().nth(4).unwrap().to_path_buf();
    let lib = root.join("sky130A/libs.ref/sky130_fd_sc_hd/lib");
    std::fs::create_dir_all(&lib).unwrap();
    for linked in ["libs.tech/combined", "libs.ref/sky130_fd_sc_hd/spice"] {
        let at = root.join("sky130A").join(linked);
        std::fs::create_dir_all(at.parent().unwrap()).unwrap();
        std::os::unix::fs::symlink(real.join(linked), &at).unwrap();
    }

    let original = std::fs::read_to_string(kit_tt()).unwrap();
    let mut lines: Vec<String> = original.split('\n').map(str::to_string).collect();
    let table = lines.iter().position(|l| l.trim_start().starts_with("cell_rise (")).unwrap();
    let values = table + lines[table..].iter().position(|l| l.trim_start().starts_with("values(")).unwrap();
    let file = lib.join(KIT_NAME);
    let message = if remove_row {
        lines.remove(values + 1);
        let column = lines[values].find("values").unwrap() + 1;
        format!(
            "{}:{}:{column}: expected 7 rows of values in cell_rise(del_1_7_7), one for each value of its own \
             index_1, found 6",
            file.display(),
            values + 1
        )
    } else {
        let row = &lines[values + 2];
        let first = row.find(", ").unwrap();
        let second = first + 2 + row[first + 2..].find(", ").unwrap();
        let shorter = format!("{}{}", &row[..first], &row[second..]);
        let column = shorter.find('"').unwrap() + 1;
        lines[values + 2] = shorter;
        format!(
            "{}:{}:{column}: expected 7 values in row 2 of cell_rise(del_1_7_7), one for each value of its own \
             index_2, found 6",
            file.display(),
            values + 3
        )
    };
    std::fs::write(&file, lines.join("\n")).unwrap();
    (root, file, message)
}

#[test]
fn kit_table_with_a_row_removed_is_refused_by_every_command() {
    let (root, file, message) = damaged_kit("lib-input-kit-row", true);
    every_lib_command_refuses(&file, "demo_inv", &message);
    std::fs::remove_dir_all(root.parent().unwrap()).unwrap();
}

#[test]
fn kit_table_with_a_value_removed_is_refused_by_every_command() {
    let (root, file, message) = damaged_kit("lib-input-kit-value", false);
    every_lib_command_refuses(&file, "demo_inv", &message);
    std::fs::remove_dir_all(root.parent().unwrap()).unwrap();
}

/// characterize reads the kit before any simulation. The cell is made up, so that a build that
/// reads the damaged kit stops at the cell lookup instead of simulating.
#[test]
fn characterize_refuses_a_damaged_kit() {
    let (root, _, message) = damaged_kit("lib-input-kit-characterize", true);
    let build = root.parent().unwrap().join("build");
    let out = Command::new(common::exe())
        .args(["characterize", "--cells", "nokit_inv", "--jobs", "1", "--corner", "tt", "--build", path(&build)])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PDK_ROOT", &root)
        .output()
        .expect("hulltab runs");
    let said = text(&out.stderr);
    assert_eq!(out.status.code(), Some(1), "{said}");
    assert!(said.contains(&message), "{said}");
    std::fs::remove_dir_all(root.parent().unwrap()).unwrap();
}

#[test]
fn hand_written_shapes_are_refused_by_every_command() {
    let cases = [
        ("rows_short.lib", "23:21: expected 3 rows of values in cell_rise(del_3_2)"),
        ("row_short.lib", "24:29: expected 2 values in row 1 of cell_rise(del_3_2)"),
        ("own_index.lib", "24:21: expected 2 rows of values in cell_fall(del_3_2)"),
        ("three_axes.lib", "31:21: expected 4 rows of values in rise_constraint(con_2_2_2)"),
        ("scalar.lib", "23:29: expected 1 value in row 0 of rise_transition(scalar)"),
        ("index_past_template.lib", "27:21: expected no index_2 in rise_constraint(con_3)"),
        ("power_row_short.lib", "29:45: expected 2 values in row 1 of rise_power(pow_2_2)"),
        ("no_index.lib", "27:21: expected index_1 values for fall_transition(bare_2)"),
    ];
    for (name, message) in cases {
        let input = case(&format!("shape/{name}"));
        every_lib_command_refuses(&input, "demo_inv", &format!("{}:{message}", input.display()));
    }
}

#[test]
fn well_formed_tables_are_read() {
    let out = hulltab(&["lib", "roundtrip", path(&case("tables.lib"))]);
    assert!(out.status.success(), "{}", text(&out.stderr));
    assert!(text(&out.stdout).contains("86 table values compared, no difference"), "{}", text(&out.stdout));
}

// NESTING

fn nested(levels: usize) -> String {
    let mut text = String::from("library (deep) {\n");
    for _ in 1..levels {
        text.push_str("pin (x) {\n");
    }
    text.push_str(&"}\n".repeat(levels));
    text
}

/// Writes `levels` nested groups and returns the file and the message past the limit.
fn nested_file(levels: usize) -> (PathBuf, String) {
    let input = common::run_root(&format!("lib-input-levels-{levels}")).join("deep.lib");
    std::fs::write(&input, nested(levels)).unwrap();
    let message =
        format!("{}:65:1: expected at most 64 levels of nested groups, found group pin at level 65", input.display());
    (input, message)
}

#[test]
fn nesting_at_the_limit_is_read() {
    let (input, _) = nested_file(64);
    let out = hulltab(&["lib", "roundtrip", path(&input)]);
    assert!(out.status.success(), "{}", text(&out.stderr));
    assert!(text(&out.stdout).contains(": 64 groups,"), "{}", text(&out.stdout));
}

#[test]
fn nesting_one_level_past_the_limit_is_refused() {
    let (input, message) = nested_file(65);
    every_lib_command_refuses(&input, "demo_inv", &message);
}

#[test]
fn nesting_of_100000_levels_is_refused_without_a_crash() {
    let (input, message) = nested_file(100_000);
    every_lib_command_refuses(&input, "demo_inv", &message);
}

// ENCODING AND NUMBERS

#[test]
fn bad_utf8_is_refused_with_its_line_and_column() {
    let input = case("latin1.lib");
    every_lib_command_refuses(
        &input,
        "demo_inv",
        &format!("{}:1:25: expected UTF-8 text, found byte 0xe9", input.display()),
    );
}

#[test]
fn numbers_that_underflow_are_refused() {
    let cases = [
        ("range/attribute.lib", "5:37", "1e-400"),
        ("range/complex.lib", "5:23", "-2.5e-400"),
        ("range/table.lib", "17:49", "1.5e-310"),
    ];
    for (name, place, number) in cases {
        let input = case(name);
        every_lib_command_refuses(
            &input,
            "demo_inv",
            &format!("{}:{place}: expected {RANGE}, found {number}", input.display()),
        );
    }
}

#[test]
fn set_refuses_a_value_that_underflows() {
    let folder = common::run_root("lib-input-set");
    let out = folder.join("out.lib");
    std::fs::write(&out, "old library\n").unwrap();
    let input = case("two_cells.lib");
    for value in ["1e-400", "4.9e-324"] {
        let said = refused(&["lib", "set", path(&input), "cell(demo_inv)", "area", value, "-o", path(&out)]);
        assert!(said.contains(&format!("expected {RANGE}, found {value}")), "{said}");
    }
    assert_eq!(std::fs::read_to_string(&out).unwrap(), "old library\n");
    std::fs::remove_dir_all(&folder).unwrap();
}

/// Runs `lib scale` of two_cells.lib's delays by FACTOR against an existing output, which must
/// be refused and leave that output as it was; returns stderr.
fn scale_refused(factor: &str) -> String {
    let folder = common::run_root(&format!("lib-input-scale-{factor}"));
    let out = folder.join("out.lib");
    std::fs::write(&out, "old library\n").unwrap();
    let input = case("two_cells.lib");
    let said = refused(&["lib", "scale", path(&input), "--quantity", "delay", "--factor", factor, "-o", path(&out)]);
    assert_eq!(std::fs::read_to_string(&out).unwrap(), "old library\n");
    assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 1);
    std::fs::remove_dir_all(&folder).unwrap();
    said
}

#[test]
fn scale_refuses_a_subnormal_or_zero_factor() {
    for factor in ["4.9e-324", "2.2250738585072009e-308", "1e-400"] {
        let said = scale_refused(factor);
        assert!(said.contains("expected a number from 2.2250738585072014e-308 to 1.7976931348623157e308"), "{said}");
    }
}

#[test]
fn scale_refuses_a_product_out_of_range() {
    // 0.02 ns times 1e-307 is subnormal, and 1.25 ns times 1.5e308 overflows
    let table = "library(demo_two)/cell(demo_inv)/pin(Y)/timing()/cell_rise(del_2_2)/values: ";
    let said = scale_refused("1e-307");
    assert!(said.contains(&format!("{table}0.02 times 1e-307 gives ")), "{said}");
    assert!(said.contains(&format!("but a scaled value must be {RANGE}")), "{said}");
    let said = scale_refused("1.5e308");
    assert!(said.contains(&format!("{table}1.25 times 1.5e308 gives inf")), "{said}");
}
