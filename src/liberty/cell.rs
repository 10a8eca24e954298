use super::table::Table2;
use super::tree::{Group, Statement, Value};

#[derive(Clone, Debug, PartialEq)]
pub struct TimingInfo {
    pub related_pin: String,
    pub timing_sense: Option<String>,
    pub timing_type: Option<String>,
    pub when: Option<String>,
    pub tables: Vec<(String, Table2)>, // cell_rise, cell_fall, rise_transition, fall_transition, ...
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinInfo {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub timings: Vec<TimingInfo>,
    pub group: Group, // kit pin group, for the attributes we keep
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellInfo {
    pub name: String,
    pub area: f64,
    pub pins: Vec<PinInfo>,
    pub pg_pins: Vec<Group>,
    pub group: Group,
}

impl CellInfo {
    pub fn pin(&self, name: &str) -> Option<&PinInfo> {
        self.pins.iter().find(|p| p.name == name)
    }
}

// ATTRIBUTES

fn text(group: &Group, name: &str, path: &str) -> Result<Option<String>, String> {
    match group.simple(name) {
        None => Ok(None),
        Some(v) => match v.as_str() {
            Some(s) => Ok(Some(s.to_string())),
            None => Err(format!("{path}: {name} is not a string")),
        },
    }
}

fn number(group: &Group, name: &str, path: &str) -> Result<Option<f64>, String> {
    match group.simple(name) {
        None => Ok(None),
        Some(Value::Number(x)) => Ok(Some(*x)),
        Some(_) => Err(format!("{path}: {name} is not a number")),
    }
}

// Delay and transition tables are looked up as (input slew, load), so their template must
// name the variables in that order.
const SLEW_LOAD_TABLES: [&str; 6] =
    ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_propagation", "fall_propagation"];

fn check_template(lib: &Group, table: &Group, path: &str) -> Result<(), String> {
    if !SLEW_LOAD_TABLES.contains(&table.kind.as_str()) || table.table("index_2").is_none() {
        return Ok(());
    }
    let template = table.name().unwrap_or("");
    let group = lib
        .group("lu_table_template", template)
        .ok_or_else(|| format!("{path}: lu_table_template({template}) not found"))?;
    let variable = |name: &str| group.simple(name).and_then(Value::as_str).unwrap_or("");
    if variable("variable_1") != "input_net_transition" || variable("variable_2") != "total_output_net_capacitance" {
        return Err(format!(
            "{path}: template {template} has variables ({}, {}), expected (input_net_transition, total_output_net_capacitance)",
            variable("variable_1"),
            variable("variable_2")
        ));
    }
    Ok(())
}

// EXTRACTION

fn timing_info(lib: &Group, timing: &Group, path: &str) -> Result<TimingInfo, String> {
    let related_pin = text(timing, "related_pin", path)?.ok_or_else(|| format!("{path}: missing related_pin"))?;
    let mut tables = Vec::new();
    for s in &timing.statements {
        if let Statement::Group(table) = s {
            let here = format!("{path}/{}", table.label());
            check_template(lib, table, &here)?;
            let parsed = Table2::from_group(table).map_err(|e| format!("{path}/{e}"))?;
            tables.push((table.kind.clone(), parsed));
        }
    }
    Ok(TimingInfo {
        related_pin,
        timing_sense: text(timing, "timing_sense", path)?,
        timing_type: text(timing, "timing_type", path)?,
        when: text(timing, "when", path)?,
        tables,
    })
}

fn pin_info(lib: &Group, pin: &Group, path: &str) -> Result<PinInfo, String> {
    let name = pin.name().ok_or_else(|| format!("{path}: pin without a name"))?.to_string();
    let direction = text(pin, "direction", path)?.ok_or_else(|| format!("{path}: missing direction"))?;
    let mut timings = Vec::new();
    for (k, timing) in pin.groups("timing").enumerate() {
        timings.push(timing_info(lib, timing, &format!("{path}/timing()[{k}]"))?);
    }
    Ok(PinInfo {
        name,
        direction,
        function: text(pin, "function", path)?,
        three_state: text(pin, "three_state", path)?,
        capacitance: number(pin, "capacitance", path)?,
        max_transition: number(pin, "max_transition", path)?,
        max_capacitance: number(pin, "max_capacitance", path)?,
        timings,
        group: pin.clone(),
    })
}

pub fn cell_info(lib: &Group, cell: &str) -> Result<CellInfo, String> {
    let group = lib
        .group("cell", cell)
        .ok_or_else(|| format!("cell {cell} not found in library {}", lib.name().unwrap_or("")))?;
    let path = format!("{}/{}", lib.label(), group.label());

    // Bus and bundle pins would need their members expanded, which is not done here.
    for kind in ["bus", "bundle"] {
        if group.groups(kind).next().is_some() {
            return Err(format!("{path}: {kind} groups are not supported"));
        }
    }

    let area = number(group, "area", &path)?.ok_or_else(|| format!("{path}: missing area"))?;
    let mut pins = Vec::new();
    for pin in group.groups("pin") {
        pins.push(pin_info(lib, pin, &format!("{path}/{}", pin.label()))?);
    }
    Ok(CellInfo {
        name: cell.to_string(),
        area,
        pins,
        pg_pins: group.groups("pg_pin").cloned().collect(),
        group: group.clone(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_file;
    use std::path::Path;

    fn demo() -> Group {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty/every_statement.lib");
        parse_file(&path).unwrap()
    }

    #[test]
    fn extracts_pins_and_timing() {
        let info = cell_info(&demo(), "demo_inv").unwrap();
        assert_eq!(info.area, 3.7536);
        assert_eq!(info.pins.len(), 2);
        let a = info.pin("A").unwrap();
        assert_eq!((a.direction.as_str(), a.capacitance), ("input", Some(0.0017)));
        let y = info.pin("Y").unwrap();
        assert_eq!(y.function.as_deref(), Some("(!A)"));
        assert_eq!(y.three_state, None);
        let t = &y.timings[0];
        assert_eq!(t.related_pin, "A");
        assert_eq!(t.timing_sense.as_deref(), Some("negative_unate"));
        assert_eq!(t.timing_type, None);
        let names: Vec<&str> = t.tables.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, ["cell_rise", "fall_transition"]);
        assert_eq!(t.tables[0].1.values[1][2], 0.30000000000000004);
    }

    #[test]
    fn unknown_cell_is_named() {
        assert_eq!(cell_info(&demo(), "nokit_inv").unwrap_err(), "cell nokit_inv not found in library demo_lib");
    }

    #[test]
    fn swapped_template_fails() {
        let mut lib = demo();
        let template = lib.group_mut("lu_table_template", "del_2_3").unwrap();
        template.set_simple("variable_1", Value::Bare("total_output_net_capacitance".into()));
        template.set_simple("variable_2", Value::Bare("input_net_transition".into()));
        let e = cell_info(&lib, "demo_inv").unwrap_err();
        assert!(
            e.contains("template del_2_3 has variables (total_output_net_capacitance, input_net_transition)"),
            "{e}"
        );
    }

    #[test]
    fn missing_related_pin_and_direction_fail() {
        let mut lib = demo();
        let pin = lib.group_mut("cell", "demo_inv").and_then(|c| c.group_mut("pin", "Y")).unwrap();
        pin.groups_mut("timing").next().unwrap().statements.retain(|s| s.name() != "related_pin");
        let e = cell_info(&lib, "demo_inv").unwrap_err();
        assert_eq!(e, "library(demo_lib)/cell(demo_inv)/pin(Y)/timing()[0]: missing related_pin");

        let mut lib = demo();
        let pin = lib.group_mut("cell", "demo_inv").and_then(|c| c.group_mut("pin", "A")).unwrap();
        pin.statements.retain(|s| s.name() != "direction");
        assert_eq!(
            cell_info(&lib, "demo_inv").unwrap_err(),
            "library(demo_lib)/cell(demo_inv)/pin(A): missing direction"
        );
    }

    #[test]
    fn kit_first_release_cells() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the PDK folder");
        let path = Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let lib = parse_file(&path).unwrap();
        let mut groups = 0;
        for name in ["a221oi_1", "mux2i_2", "fa_1", "o2bb2ai_4", "clkinv_8", "ebufn_2"] {
            let info = cell_info(&lib, &format!("sky130_fd_sc_hd__{name}")).unwrap_or_else(|e| panic!("{e}"));
            let outputs = info.pins.iter().filter(|p| p.direction == "output");
            groups += outputs.map(|p| p.timings.len()).sum::<usize>();
        }
        // also counted with awk on the raw file: 5 + 4 + 9 + 4 + 1 + 3
        println!("timing groups on output pins: {groups}");
        assert_eq!(groups, 26);

        let ebufn = cell_info(&lib, "sky130_fd_sc_hd__ebufn_2").unwrap();
        let z = ebufn.pin("Z").unwrap();
        assert_eq!(z.three_state.as_deref(), Some("(TE_B)"));
        assert_eq!(z.capacitance, Some(0.002754));
    }
}
