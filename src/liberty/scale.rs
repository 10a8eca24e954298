use std::fmt;
use std::str::FromStr;

use super::parse::NUMBER_RANGE;
use super::tree::{Group, Statement, Value};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Quantity {
    Delay,
    Transition,
    Capacitance,
    Power,
}

impl FromStr for Quantity {
    type Err = String;

    fn from_str(text: &str) -> Result<Quantity, String> {
        match text {
            "delay" => Ok(Quantity::Delay),
            "transition" => Ok(Quantity::Transition),
            "capacitance" => Ok(Quantity::Capacitance),
            "power" => Ok(Quantity::Power),
            _ => Err(format!("unknown quantity {text}: expected delay, transition, capacitance or power")),
        }
    }
}

impl fmt::Display for Quantity {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let name = match self {
            Quantity::Delay => "delay",
            Quantity::Transition => "transition",
            Quantity::Capacitance => "capacitance",
            Quantity::Power => "power",
        };
        f.write_str(name)
    }
}

// QUANTITY CLASSES
// Indices are where a table was measured and limits (max_transition, max_capacitance) are
// design rules, so neither is scaled. Constraint tables are checks, not delays.

/// (parent group, table group) pairs whose `values` belong to the quantity.
fn tables(quantity: Quantity) -> &'static [(&'static str, &'static str)] {
    match quantity {
        Quantity::Delay => &[
            ("timing", "cell_rise"),
            ("timing", "cell_fall"),
            ("timing", "rise_propagation"),
            ("timing", "fall_propagation"),
        ],
        Quantity::Transition => &[("timing", "rise_transition"), ("timing", "fall_transition")],
        Quantity::Capacitance => &[],
        Quantity::Power => {
            &[("internal_power", "rise_power"), ("internal_power", "fall_power"), ("internal_power", "power")]
        }
    }
}

/// (group, attribute) pairs, simple or complex, that hold the quantity.
fn attributes(quantity: Quantity) -> &'static [(&'static str, &'static str)] {
    match quantity {
        Quantity::Delay => &[("timing", "intrinsic_rise"), ("timing", "intrinsic_fall")],
        Quantity::Transition => &[],
        Quantity::Capacitance => &[
            ("pin", "capacitance"),
            ("pin", "rise_capacitance"),
            ("pin", "fall_capacitance"),
            ("pin", "rise_capacitance_range"),
            ("pin", "fall_capacitance_range"),
            ("bus", "capacitance"),
            ("bundle", "capacitance"),
            ("library", "default_input_pin_cap"),
            ("library", "default_output_pin_cap"),
            ("library", "default_inout_pin_cap"),
        ],
        Quantity::Power => &[
            ("cell", "cell_leakage_power"),
            ("leakage_power", "value"),
            ("library", "default_cell_leakage_power"),
            ("library", "default_leakage_power_density"),
        ],
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Scaled {
    pub tables: usize,
    pub table_values: usize,
    pub attributes: usize,
}

/// A factor as given on the command line, read the way the parser reads a number.
pub fn parse_factor(text: &str) -> Result<f64, String> {
    let factor: f64 = text.trim().parse().map_err(|_| format!("factor {text}: not a number"))?;
    if factor.is_normal() && factor > 0.0 {
        Ok(factor)
    } else {
        Err(format!("factor {text}: expected {}", FACTOR_RANGE))
    }
}

const FACTOR_RANGE: &str = "a number from 2.2250738585072014e-308 to 1.7976931348623157e308";

/// Multiplies every value of the quantity by `factor` and records both in the library's
/// `comment`. A library with no such value is refused, as is a non-number where one belongs,
/// and so is a product that leaves the range of normal numbers from a value that was not zero.
pub fn scale(lib: &mut Group, quantity: Quantity, factor: f64) -> Result<Scaled, String> {
    if !(factor.is_normal() && factor > 0.0) {
        return Err(format!("factor {factor:?}: expected {FACTOR_RANGE}"));
    }
    let mut scaled = Scaled::default();
    let label = lib.label();

    // A first pass only checks, so that a refusal leaves the library as it was.
    scale_group(lib, None, &label, quantity, factor, false, &mut Scaled::default())?;
    scale_group(lib, None, &label, quantity, factor, true, &mut scaled)?;
    if scaled.table_values + scaled.attributes == 0 {
        return Err(format!("{label}: holds no {quantity} table or attribute to scale"));
    }

    let note = format!("hulltab lib scale: {quantity} values multiplied by {factor}.");
    let existing = lib.statements.iter_mut().find_map(|s| match s {
        Statement::Simple { name, value } if name == "comment" => Some(value),
        _ => None,
    });
    match existing {
        Some(Value::Quoted(text)) | Some(Value::Bare(text)) if !text.is_empty() => *text = format!("{text} {note}"),
        Some(value) => *value = Value::Quoted(note),
        None => lib.statements.insert(0, Statement::Simple { name: "comment".into(), value: Value::Quoted(note) }),
    }
    Ok(scaled)
}

/// The product, or the reason it is refused; the caller adds the path.
fn product(x: f64, factor: f64) -> Result<f64, String> {
    let scaled = x * factor;
    if x != 0.0 && !scaled.is_normal() {
        return Err(format!("{x:?} times {factor:?} gives {scaled:?}, but a scaled value must be {NUMBER_RANGE}"));
    }
    Ok(scaled)
}

fn multiply(value: &mut Value, factor: f64, apply: bool, path: &str) -> Result<(), String> {
    match value {
        Value::Number(x) => {
            let scaled = product(*x, factor).map_err(|e| format!("{path}: {e}"))?;
            if apply {
                *x = scaled;
            }
            Ok(())
        }
        other => Err(format!("{path}: {other} is not a number")),
    }
}

fn scale_group(
    group: &mut Group,
    parent: Option<&str>,
    path: &str,
    quantity: Quantity,
    factor: f64,
    apply: bool,
    scaled: &mut Scaled,
) -> Result<(), String> {
    let is_table = parent.is_some_and(|p| tables(quantity).contains(&(p, group.kind.as_str())));
    let owned: Vec<&str> = attributes(quantity).iter().filter(|(g, _)| *g == group.kind).map(|(_, a)| *a).collect();
    if is_table {
        scaled.tables += 1;
    }

    let kind = group.kind.clone();
    for statement in &mut group.statements {
        match statement {
            Statement::Group(child) => {
                let here = format!("{path}/{}", child.label());
                scale_group(child, Some(&kind), &here, quantity, factor, apply, scaled)?;
            }
            Statement::Table { name, rows } if is_table && name == "values" => {
                for x in rows.iter_mut().flatten() {
                    let product = product(*x, factor).map_err(|e| format!("{path}/values: {e}"))?;
                    if apply {
                        *x = product;
                    }
                    scaled.table_values += 1;
                }
            }
            Statement::Complex { name, values } if is_table && name == "values" => {
                for v in values.iter_mut() {
                    multiply(v, factor, apply, &format!("{path}/values"))?;
                    scaled.table_values += 1;
                }
            }
            Statement::Simple { name, value } if owned.contains(&name.as_str()) => {
                multiply(value, factor, apply, &format!("{path}/{name}"))?;
                scaled.attributes += 1;
            }
            Statement::Complex { name, values } if owned.contains(&name.as_str()) => {
                for v in values.iter_mut() {
                    multiply(v, factor, apply, &format!("{path}/{name}"))?;
                }
                scaled.attributes += 1;
            }
            _ => {}
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{compare, parse_str};

    const LIB: &str = r#"library (x) {
  default_input_pin_cap : 0.0;
  default_max_transition : 1.5;
  default_cell_leakage_power : 0.0;
  wire_load ("Small") { capacitance : 1.42e-05; }
  cell (inv) {
    cell_leakage_power : 0.25;
    leakage_power () { value : 0.5; when : "A"; }
    pin (A) {
      direction : input;
      capacitance : 0.0017;
      rise_capacitance : 0.0018;
      fall_capacitance : 0.0016;
      rise_capacitance_range (0.0015, 0.0019);
      internal_power () { rise_power (p) { index_1 ("0.01, 1.5"); values ("0.003, 0.004"); } }
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.2;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        cell_rise (d) { index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.2"); values ("0.02, 0.9", "0.11, 1.25"); }
        rise_transition (d) { index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.2"); values ("0.01, 1.4", "0.2, 1.6"); }
        rise_constraint (c) { index_1 ("0.01, 1.5"); values ("0.1, 0.2"); }
      }
    }
  }
}
"#;

    fn lib() -> Group {
        parse_str(LIB, "x").unwrap()
    }

    fn values<'a>(lib: &'a Group, pin: &str, table: &'a str) -> &'a Vec<Vec<f64>> {
        let pin = lib.group("cell", "inv").unwrap().group("pin", pin).unwrap();
        let holder = pin
            .groups("timing")
            .chain(pin.groups("internal_power"))
            .find(|g| g.groups(table).next().is_some())
            .unwrap();
        holder.groups(table).next().unwrap().table("values").unwrap()
    }

    #[test]
    fn delay_by_two_against_hand_figures() {
        let mut lib = lib();
        let scaled = scale(&mut lib, Quantity::Delay, 2.0).unwrap();
        assert_eq!(scaled, Scaled { tables: 1, table_values: 4, attributes: 0 });

        // cell_rise at 1.5 ns and 0.2 pF is 1.25 ns in the file, so 2.5 ns after scaling
        assert_eq!(values(&lib, "Y", "cell_rise")[1][1], 2.5);
        assert_eq!(values(&lib, "Y", "cell_rise")[0], [0.04, 1.8]);

        // everything else is as it was but the comment
        assert_eq!(values(&lib, "Y", "rise_transition"), values(&parse_str(LIB, "x").unwrap(), "Y", "rise_transition"));
        assert_eq!(
            lib.simple("comment"),
            Some(&Value::Quoted("hulltab lib scale: delay values multiplied by 2.".into()))
        );
        let mut back = lib.clone();
        back.statements.remove(0);
        let e = compare(&parse_str(LIB, "x").unwrap(), &back).unwrap_err();
        assert!(e.contains("cell_rise(d)/values: row 0 value 0 is 0.02 against 0.04"), "{e}");
    }

    #[test]
    fn each_quantity_touches_only_its_own_values() {
        let original = lib();
        let cases = [
            (Quantity::Transition, Scaled { tables: 1, table_values: 4, attributes: 0 }),
            (Quantity::Capacitance, Scaled { tables: 0, table_values: 0, attributes: 5 }),
            (Quantity::Power, Scaled { tables: 1, table_values: 2, attributes: 3 }),
        ];
        for (quantity, expected) in cases {
            let mut lib = lib();
            assert_eq!(scale(&mut lib, quantity, 3.0).unwrap(), expected, "{quantity}");
            let cell = lib.group("cell", "inv").unwrap();
            let a = cell.group("pin", "A").unwrap();
            let y = cell.group("pin", "Y").unwrap();

            // limits, indices, constraints and wire loads never move
            assert_eq!(y.simple("max_capacitance"), Some(&Value::Number(0.2)));
            assert_eq!(y.simple("max_transition"), Some(&Value::Number(1.5)));
            assert_eq!(lib.simple("default_max_transition"), Some(&Value::Number(1.5)));
            assert_eq!(lib.group("wire_load", "Small").unwrap().simple("capacitance"), Some(&Value::Number(1.42e-05)));
            assert_eq!(values(&lib, "Y", "rise_constraint"), values(&original, "Y", "rise_constraint"));
            assert_eq!(values(&lib, "Y", "cell_rise"), values(&original, "Y", "cell_rise"));
            let timing = y.groups("timing").next().unwrap();
            assert_eq!(timing.groups("rise_transition").next().unwrap().table("index_1"), Some(&vec![vec![0.01, 1.5]]));

            let capacitance = a.simple("capacitance").and_then(Value::as_f64).unwrap();
            let leakage = cell.simple("cell_leakage_power").and_then(Value::as_f64).unwrap();
            match quantity {
                Quantity::Transition => assert_eq!(values(&lib, "Y", "rise_transition")[1][0], 0.2 * 3.0),
                Quantity::Capacitance => {
                    assert_eq!(capacitance, 0.0017 * 3.0);
                    assert_eq!(a.complex("rise_capacitance_range").unwrap()[1], Value::Number(0.0019 * 3.0));
                    assert_eq!(leakage, 0.25);
                }
                Quantity::Power => {
                    assert_eq!(leakage, 0.75);
                    assert_eq!(values(&lib, "A", "rise_power")[0][1], 0.004 * 3.0);
                    assert_eq!(capacitance, 0.0017);
                }
                Quantity::Delay => unreachable!(),
            }
        }
    }

    #[test]
    fn comment_is_extended() {
        let mut lib =
            parse_str("library (x) { comment : \"Generated.\"; cell (a) { pin (A) { capacitance : 1.0; } } }", "x")
                .unwrap();
        scale(&mut lib, Quantity::Capacitance, 0.5).unwrap();
        assert_eq!(
            lib.simple("comment"),
            Some(&Value::Quoted("Generated. hulltab lib scale: capacitance values multiplied by 0.5.".into()))
        );
    }

    #[test]
    fn refuses_bad_factor_quantity_and_values() {
        let subnormal = f64::from_bits(f64::MIN_POSITIVE.to_bits() - 1);
        for factor in [0.0, -0.0, -2.0, f64::NAN, f64::INFINITY, f64::NEG_INFINITY, 5e-324, subnormal] {
            let mut copy = lib();
            let e = scale(&mut copy, Quantity::Delay, factor).unwrap_err();
            assert!(e.ends_with(": expected a number from 2.2250738585072014e-308 to 1.7976931348623157e308"), "{e}");
            assert_eq!(copy, lib());
        }
        assert!(scale(&mut lib(), Quantity::Transition, f64::MIN_POSITIVE * 1e10).is_ok());
        assert_eq!(
            "nokit".parse::<Quantity>().unwrap_err(),
            "unknown quantity nokit: expected delay, transition, capacitance or power"
        );
        assert_eq!("Delay".parse::<Quantity>().map_err(|_| ()), Err(()));

        let mut empty = parse_str("library (x) { cell (a) { area : 1.0; } }", "x").unwrap();
        assert_eq!(
            scale(&mut empty, Quantity::Delay, 2.0).unwrap_err(),
            "library(x): holds no delay table or attribute to scale"
        );

        let mut garbled = parse_str("library (x) { cell (a) { pin (A) { capacitance : big; } } }", "x").unwrap();
        let e = scale(&mut garbled, Quantity::Capacitance, 2.0).unwrap_err();
        assert!(e.starts_with("library(x)/cell(a)/pin(A)/capacitance:"), "{e}");
    }

    #[test]
    fn refuses_products_that_leave_the_normal_range() {
        // 0.02 ns times the least normal factor is subnormal, and 1.25 ns times 1.5e308 overflows
        let cell_rise = "library(x)/cell(inv)/pin(Y)/timing()/cell_rise(d)/values: ";
        for (factor, product) in [
            (f64::MIN_POSITIVE, "0.02 times 2.2250738585072014e-308 gives 4.4501477170144e-310"),
            (1.5e308, "1.25 times 1.5e308 gives inf"),
        ] {
            let mut copy = lib();
            let e = scale(&mut copy, Quantity::Delay, factor).unwrap_err();
            assert_eq!(e, format!("{cell_rise}{product}, but a scaled value must be {NUMBER_RANGE}"));
            assert_eq!(copy, lib());
        }

        // a zero stays zero, and the first value past the range is named by its attribute
        let mut copy = lib();
        scale(&mut copy, Quantity::Capacitance, 1e-300).unwrap();
        assert_eq!(copy.simple("default_input_pin_cap"), Some(&Value::Number(0.0)));
        let mut copy = lib();
        let e = scale(&mut copy, Quantity::Capacitance, 1e-306).unwrap_err();
        assert!(e.starts_with("library(x)/cell(inv)/pin(A)/capacitance: 0.0017 times 1e-306 gives "), "{e}");
        assert_eq!(copy, lib());
    }

    #[test]
    fn factor_text_is_read_strictly() {
        assert_eq!(parse_factor(" 2 "), Ok(2.0));
        assert_eq!(parse_factor("2.2250738585072014e-308"), Ok(f64::MIN_POSITIVE));
        for text in ["4.9e-324", "1e-400", "0", "-1", "inf", "NaN", "1e400"] {
            assert_eq!(
                parse_factor(text).unwrap_err(),
                format!("factor {text}: expected a number from 2.2250738585072014e-308 to 1.7976931348623157e308")
            );
        }
        assert_eq!(parse_factor("two").unwrap_err(), "factor two: not a number");
    }
}
