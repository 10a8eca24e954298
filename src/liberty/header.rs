use super::tree::{Group, Statement, Value};
use crate::measure::{Edge, Thresholds};

#[derive(Clone, Debug, PartialEq)]
pub struct DriverWaveform {
    pub name: String,
    pub slews: Vec<f64>,      // index_1, Liberty time units
    pub voltages: Vec<f64>,   // index_2, fraction of the swing
    pub times: Vec<Vec<f64>>, // [slew][voltage], Liberty time units
}

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub time_unit: f64,          // seconds per Liberty time unit
    pub capacitance_unit: f64,   // farads
    pub voltage_unit: f64,       // volts
    pub current_unit: f64,       // amperes
    pub leakage_power_unit: f64, // watts
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub operating_conditions: String, // default_operating_conditions
    pub voltage: f64,                 // from that operating_conditions group
    pub temperature: f64,
    pub thresholds: Thresholds,
    pub driver_waveform: Option<DriverWaveform>,
}

// FIELD ACCESS

fn missing(what: &str) -> String {
    format!("library header: missing {what}")
}

fn number(group: &Group, name: &str, owner: &str) -> Result<f64, String> {
    match group.simple(name) {
        None => Err(missing(&format!("{owner}{name}"))),
        Some(Value::Number(x)) => Ok(*x),
        Some(other) => Err(format!("library header: {owner}{name} is not a number ({other:?})")),
    }
}

fn text<'a>(group: &'a Group, name: &str) -> Result<&'a str, String> {
    match group.simple(name) {
        None => Err(missing(name)),
        Some(v) => v.as_str().ok_or_else(|| format!("library header: {name} is not a string ({v:?})")),
    }
}

// UNITS

/// Splits "10ps" into 10 and "ps".
fn split_unit(s: &str) -> Option<(f64, &str)> {
    let s = s.trim();
    let end = s.find(|c: char| c.is_ascii_alphabetic())?;
    let scale = s[..end].trim();
    let scale = if scale.is_empty() { 1.0 } else { scale.parse::<f64>().ok()? };
    Some((scale, s[end..].trim()))
}

fn prefix(p: &str) -> Option<f64> {
    Some(match p {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        "k" => 1e3,
        _ => return None,
    })
}

/// Converts a unit string such as "1ns" or "1mA" whose base unit is `base` (s, V, A, W).
pub fn unit_value(text: &str, base: &str) -> Option<f64> {
    let (scale, unit) = split_unit(text)?;
    let head = unit.strip_suffix(base)?;
    Some(scale * prefix(head)?)
}

fn unit(lib: &Group, name: &str, base: &str) -> Result<f64, String> {
    let text = text(lib, name)?;
    unit_value(text, base).ok_or_else(|| format!("library header: {name} has an unknown unit \"{text}\""))
}

fn capacitance_unit(lib: &Group) -> Result<f64, String> {
    let values = lib.complex("capacitive_load_unit").ok_or_else(|| missing("capacitive_load_unit"))?;
    let (scale, name) = match values.as_slice() {
        [Value::Number(x), name] => (*x, name.as_str().unwrap_or("")),
        _ => return Err(format!("library header: capacitive_load_unit has the wrong form ({values:?})")),
    };
    let farads = match name.to_ascii_lowercase().as_str() {
        "ff" => 1e-15,
        "pf" => 1e-12,
        "nf" => 1e-9,
        _ => return Err(format!("library header: capacitive_load_unit has an unknown unit \"{name}\"")),
    };
    Ok(scale * farads)
}

// THRESHOLDS

fn fraction(lib: &Group, name: &str) -> Result<f64, String> {
    let pct = number(lib, name, "")?;
    if !(pct > 0.0 && pct < 100.0) {
        return Err(format!("library header: {name} is {pct}, outside 0 to 100 percent"));
    }
    Ok(pct / 100.0)
}

pub fn read_thresholds(lib: &Group) -> Result<Thresholds, String> {
    let thresholds = Thresholds {
        input_rise: fraction(lib, "input_threshold_pct_rise")?,
        input_fall: fraction(lib, "input_threshold_pct_fall")?,
        output_rise: fraction(lib, "output_threshold_pct_rise")?,
        output_fall: fraction(lib, "output_threshold_pct_fall")?,
        slew_lower_rise: fraction(lib, "slew_lower_threshold_pct_rise")?,
        slew_upper_rise: fraction(lib, "slew_upper_threshold_pct_rise")?,
        slew_lower_fall: fraction(lib, "slew_lower_threshold_pct_fall")?,
        slew_upper_fall: fraction(lib, "slew_upper_threshold_pct_fall")?,
        slew_derate: number(lib, "slew_derate_from_library", "")?,
    };
    if thresholds.slew_lower_rise >= thresholds.slew_upper_rise {
        return Err("library header: slew_lower_threshold_pct_rise is not below slew_upper_threshold_pct_rise".into());
    }
    if thresholds.slew_lower_fall >= thresholds.slew_upper_fall {
        return Err("library header: slew_lower_threshold_pct_fall is not below slew_upper_threshold_pct_fall".into());
    }
    if !(thresholds.slew_derate > 0.0) {
        return Err(format!("library header: slew_derate_from_library is {}, must be above 0", thresholds.slew_derate));
    }
    Ok(thresholds)
}

// DRIVER WAVEFORM

fn axis(group: &Group, name: &str) -> Result<Vec<f64>, String> {
    match group.table(name).map(|rows| rows.as_slice()) {
        Some([row]) => Ok(row.clone()),
        Some(_) => Err(format!("library header: normalized_driver_waveform {name} must be one row")),
        None => Err(missing(&format!("normalized_driver_waveform {name}"))),
    }
}

fn driver_waveform(lib: &Group) -> Result<Option<DriverWaveform>, String> {
    let mut found = lib.groups("normalized_driver_waveform");
    let Some(group) = found.next() else { return Ok(None) };
    if found.next().is_some() {
        return Err("library header: more than one normalized_driver_waveform, which is not supported".into());
    }

    let name = match group.simple("driver_waveform_name") {
        Some(v) => v.as_str().ok_or("library header: driver_waveform_name is not a string")?.to_string(),
        None => return Err(missing("normalized_driver_waveform driver_waveform_name")),
    };
    let slews = axis(group, "index_1")?;
    let voltages = axis(group, "index_2")?;
    let times = group.table("values").ok_or_else(|| missing("normalized_driver_waveform values"))?.clone();
    if times.len() != slews.len() || times.iter().any(|row| row.len() != voltages.len()) {
        return Err(format!(
            "library header: normalized_driver_waveform values must be {} rows of {}",
            slews.len(),
            voltages.len()
        ));
    }
    Ok(Some(DriverWaveform { name, slews, voltages, times }))
}

// HEADER

pub fn read_header(lib: &Group) -> Result<Header, String> {
    let condition_name = text(lib, "default_operating_conditions")?.to_string();
    let conditions = lib
        .group("operating_conditions", &condition_name)
        .ok_or_else(|| missing(&format!("operating_conditions({condition_name})")))?;
    let owner = format!("operating_conditions({condition_name}) ");

    Ok(Header {
        time_unit: unit(lib, "time_unit", "s")?,
        capacitance_unit: capacitance_unit(lib)?,
        voltage_unit: unit(lib, "voltage_unit", "V")?,
        current_unit: unit(lib, "current_unit", "A")?,
        leakage_power_unit: unit(lib, "leakage_power_unit", "W")?,
        nom_voltage: number(lib, "nom_voltage", "")?,
        nom_temperature: number(lib, "nom_temperature", "")?,
        nom_process: number(lib, "nom_process", "")?,
        voltage: number(conditions, "voltage", &owner)?,
        temperature: number(conditions, "temperature", &owner)?,
        operating_conditions: condition_name,
        thresholds: read_thresholds(lib)?,
        driver_waveform: driver_waveform(lib)?,
    })
}

/// Every library-level statement except the cells, in file order.
pub fn header_statements(lib: &Group) -> Vec<Statement> {
    lib.statements.iter().filter(|s| !matches!(s, Statement::Group(g) if g.kind == "cell")).cloned().collect()
}

/// Full-swing time of a straight ramp divided by its Liberty slew. The library slew is
/// the threshold-to-threshold time divided by slew_derate_from_library, so the ramp takes
/// slew * derate / (upper - lower) from rail to rail.
pub fn ramp_full_swing_factor_for(h: &Header, edge: Edge) -> f64 {
    let t = &h.thresholds;
    let (lower, upper) = match edge {
        Edge::Rise => (t.slew_lower_rise, t.slew_upper_rise),
        Edge::Fall => (t.slew_lower_fall, t.slew_upper_fall),
    };
    t.slew_derate / (upper - lower)
}

/// Rising-edge factor; use `ramp_full_swing_factor_for` when rise and fall thresholds differ.
pub fn ramp_full_swing_factor(h: &Header) -> f64 {
    ramp_full_swing_factor_for(h, Edge::Rise)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_str;

    const HEADER: &str = r#"library (demo) {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1 ("0.01, 1.5");
        index_2 ("0.0, 0.5, 1.0");
        driver_waveform_name : "ramp";
        values ("0.0, 0.0083333333, 0.016666667", "0.0, 1.25, 2.5");
    }
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
}
"#;

    fn header_with(from: &str, to: &str) -> Result<Header, String> {
        assert!(HEADER.contains(from), "test text lacks {from}");
        let lib = parse_str(&HEADER.replacen(from, to, 1), "header").map_err(|e| e.to_string())?;
        read_header(&lib)
    }

    #[test]
    fn reads_units_conditions_and_thresholds() {
        let h = header_with("", "").unwrap();
        assert_eq!(h.time_unit, 1e-9);
        assert_eq!(h.capacitance_unit, 1e-12);
        assert_eq!(h.current_unit, 1e-3);
        assert_eq!(h.leakage_power_unit, 1e-9);
        assert_eq!(h.operating_conditions, "tt_025C_1v80");
        assert_eq!((h.voltage, h.temperature), (1.8, 25.0));
        assert_eq!(h.thresholds.slew_upper_fall, 0.8);
        assert_eq!(h.thresholds.input_rise, 0.5);
        let w = h.driver_waveform.unwrap();
        assert_eq!((w.name.as_str(), w.slews.len(), w.times[1][2]), ("ramp", 2, 2.5));
    }

    #[test]
    fn other_units() {
        let h = header_with("\"1ns\"", "\"10ps\"").unwrap();
        assert!((h.time_unit - 1e-11).abs() < 1e-24);
        let h = header_with("(1.0, \"pf\")", "(1.0, \"ff\")").unwrap();
        assert_eq!(h.capacitance_unit, 1e-15);
        let e = header_with("\"1ns\"", "\"1nsec\"").unwrap_err();
        assert!(e.contains("time_unit has an unknown unit"), "{e}");
        let e = header_with("\"pf\"", "\"qf\"").unwrap_err();
        assert!(e.contains("capacitive_load_unit"), "{e}");
        let e = header_with("\"1mA\"", "\"1mV\"").unwrap_err();
        assert!(e.contains("current_unit"), "{e}");
    }

    #[test]
    fn full_swing_factor_follows_thresholds_and_derate() {
        let h = header_with("", "").unwrap();
        assert!((ramp_full_swing_factor(&h) - 1.0 / 0.6).abs() < 1e-12);

        // the kit waveform reaches the rail at slew / 0.6
        let w = h.driver_waveform.as_ref().unwrap();
        assert!((w.times[0][2] - w.slews[0] * ramp_full_swing_factor(&h)).abs() < 1e-9);

        let h = header_with("slew_derate_from_library : 1.0", "slew_derate_from_library : 0.5").unwrap();
        assert!((ramp_full_swing_factor(&h) - 0.5 / 0.6).abs() < 1e-12);

        let h = header_with("slew_upper_threshold_pct_fall : 80.0", "slew_upper_threshold_pct_fall : 70.0").unwrap();
        assert!((ramp_full_swing_factor_for(&h, Edge::Fall) - 2.0).abs() < 1e-12);
        assert!((ramp_full_swing_factor_for(&h, Edge::Rise) - 1.0 / 0.6).abs() < 1e-12);
    }

    #[test]
    fn missing_fields_are_named() {
        for (line, name) in [
            ("    slew_derate_from_library : 1.0;\n", "slew_derate_from_library"),
            ("    slew_lower_threshold_pct_rise : 20.0;\n", "slew_lower_threshold_pct_rise"),
            ("    input_threshold_pct_fall : 50.0;\n", "input_threshold_pct_fall"),
            ("    time_unit : \"1ns\";\n", "time_unit"),
            ("    capacitive_load_unit (1.0, \"pf\");\n", "capacitive_load_unit"),
            ("    nom_voltage : 1.8;\n", "nom_voltage"),
            ("        temperature : 25.0;\n", "operating_conditions(tt_025C_1v80) temperature"),
            ("        driver_waveform_name : \"ramp\";\n", "normalized_driver_waveform driver_waveform_name"),
        ] {
            let e = header_with(line, "").unwrap_err();
            assert_eq!(e, format!("library header: missing {name}"));
        }
        let e =
            header_with("default_operating_conditions : \"tt_025C_1v80\"", "default_operating_conditions : \"nokit\"")
                .unwrap_err();
        assert_eq!(e, "library header: missing operating_conditions(nokit)");
    }

    #[test]
    fn threshold_limits() {
        assert!(header_with("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : 99.99").is_ok());
        assert!(header_with("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : 100.0").is_err());
        assert!(header_with("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : 0.0").is_err());
        assert!(header_with("slew_lower_threshold_pct_rise : 20.0", "slew_lower_threshold_pct_rise : 79.9").is_ok());
        assert!(header_with("slew_lower_threshold_pct_rise : 20.0", "slew_lower_threshold_pct_rise : 80.0").is_err());
        assert!(header_with("slew_lower_threshold_pct_fall : 20.0", "slew_lower_threshold_pct_fall : 80.0").is_err());
        assert!(header_with("slew_derate_from_library : 1.0", "slew_derate_from_library : 0.0").is_err());
        let e = header_with("slew_derate_from_library : 1.0", "slew_derate_from_library : \"1.0\"").unwrap_err();
        assert!(e.contains("not a number"), "{e}");
    }

    #[test]
    fn garbled_driver_waveform_fails() {
        let e = header_with("\"0.0, 1.25, 2.5\"", "\"0.0, 1.25\"").unwrap_err();
        assert!(e.contains("2 rows of 3"), "{e}");
    }

    #[test]
    fn header_statements_drop_cells_only() {
        let text = HEADER.replace("    nom_process", "    cell (a) { area : 1.0; }\n    nom_process");
        let lib = parse_str(&text, "header").unwrap();
        let kept = header_statements(&lib);
        assert_eq!(kept.len(), lib.statements.len() - 1);
        assert!(kept.iter().all(|s| s.name() != "cell"));
    }
}
