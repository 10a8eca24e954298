use std::path::Path;
use std::process::Command;

use super::arcs::Arc;
use crate::liberty::cell::CellInfo;
use crate::measure::Edge;

pub const TOP: &str = "standin";
pub const INSTANCE: &str = "u";

// NETLIST

fn verilog_name(name: &str) -> bool {
    let mut chars = name.chars();
    chars.next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && chars.all(|other| other.is_ascii_alphanumeric() || other == '_')
}

/// One instance of the cell, every signal pin on a port of its own name.
pub fn verilog(cell: &CellInfo) -> Result<String, String> {
    let mut declarations = Vec::new();
    let mut ports = Vec::new();
    let mut connections = Vec::new();
    for pin in &cell.pins {
        let direction = match pin.direction.as_str() {
            "input" | "output" | "inout" => pin.direction.as_str(),
            other => return Err(format!("{} pin {}: direction {other}", cell.name, pin.name)),
        };
        if !verilog_name(&pin.name) {
            return Err(format!("{} pin {} is not a plain Verilog name", cell.name, pin.name));
        }
        declarations.push(format!("  {direction} {};", pin.name));
        ports.push(pin.name.clone());
        connections.push(format!(".{0}({0})", pin.name));
    }
    Ok(format!(
        "module {TOP} ({});\n{}\n  {} {INSTANCE} ({});\nendmodule\n",
        ports.join(", "),
        declarations.join("\n"),
        cell.name,
        connections.join(", ")
    ))
}

// RUN

pub struct DcalcRequest<'a> {
    pub script: &'a Path,
    pub liberty: &'a Path,
    pub verilog: &'a Path,
    pub transition: f64, // library units
    pub load: f64,       // external, library units
}

/// OpenSTA's delay and output slew of one arc and edge, in library units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Dcalc {
    pub delay: f64,
    pub slew: f64,
}

/// Runs sta/dcalc.tcl for the arc and reads its block. A warning or an error that OpenSTA
/// prints fails, even when the script ends normally.
pub fn run_dcalc(request: &DcalcRequest, arc: &Arc, total: f64) -> Result<Dcalc, String> {
    let cases: Vec<String> = arc.levels.iter().map(|(pin, high)| format!("{pin} {}", u8::from(*high))).collect();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(request.script)
        .env("LIBERTY", request.liberty)
        .env("VERILOG", request.verilog)
        .env("TOP", TOP)
        .env("INSTANCE", INSTANCE)
        .env("FROM", &arc.related)
        .env("TO", &arc.output)
        .env("TRANSITION", format!("{:e}", request.transition))
        .env("LOAD", format!("{:e}", request.load))
        .env("CASES", cases.join(" "))
        .output()
        .map_err(|error| format!("cannot run sta (OpenSTA): {error}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let tail = || text.lines().rev().take(8).collect::<Vec<_>>().into_iter().rev().collect::<Vec<_>>().join("\n");
    if !output.status.success() {
        return Err(format!("sta {} failed ({})\n{}", request.script.display(), output.status, tail()));
    }
    if let Some(line) = text.lines().find(|line| line.starts_with("Warning") || line.starts_with("Error")) {
        return Err(format!("sta {}: {line}", request.script.display()));
    }
    let wanted = Wanted::of(arc, request.transition, total);
    parse_dcalc(&text, &wanted).map_err(|error| format!("sta {}: {error}", request.script.display()))
}

// REPORT

/// The block of report_dcalc that belongs to one arc and edge, with the slew and total net
/// capacitance that OpenSTA must have looked up.
#[derive(Clone, Debug)]
pub struct Wanted {
    pub arc_type: &'static str,
    pub heading: String, // such as `TE_B v -> Z Z1`
    pub transition: f64,
    pub total: f64,
}

fn marker(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "^",
        Edge::Fall => "v",
    }
}

impl Wanted {
    pub fn of(arc: &Arc, transition: f64, total: f64) -> Wanted {
        let (arc_type, output) = match (arc.timing_type.as_str(), arc.edge) {
            ("three_state_enable", Edge::Rise) => ("tristate enable", "Z1"),
            ("three_state_enable", Edge::Fall) => ("tristate enable", "Z0"),
            (_, edge) => ("combinational", marker(edge)),
        };
        let heading = format!("{} {} -> {} {output}", arc.related, marker(arc.input_edge), arc.output);
        Wanted { arc_type, heading, transition, total }
    }
}

struct Block<'a> {
    arc_type: &'a str,
    heading: String,
    lines: Vec<&'a str>,
}

fn number(line: &str) -> Result<f64, String> {
    let value = line.rsplit('=').next().unwrap_or("").trim();
    value.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| format!("unparsed number in `{line}`"))
}

/// OpenSTA prints the tables' axes and figures with six digits, so a figure it was given is
/// met to within that rounding.
fn printed_as(printed: f64, given: f64) -> bool {
    (printed - given).abs() <= 1e-6f64.max(1e-5 * given.abs())
}

/// Reads the delay and slew of the wanted block of a `report_dcalc -digits 6` text. A missing
/// block, a second one, a missing or doubled figure, an unparsed number and an axis value
/// other than the wanted slew and total all fail.
pub fn parse_dcalc(text: &str, wanted: &Wanted) -> Result<Dcalc, String> {
    let mut blocks: Vec<Block> = Vec::new();
    let mut arc_type = "";
    let mut open: Option<Block> = None;
    for line in text.lines().map(str::trim) {
        if let Some(rest) = line.strip_prefix("Arc type:") {
            arc_type = rest.trim();
            continue;
        }
        if line.starts_with("....") {
            let block = open.take().ok_or_else(|| "a closing row of dots without a block".to_string())?;
            blocks.push(block);
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() == 5 && words[2] == "->" {
            if let Some(block) = &open {
                return Err(format!("the block {} is not closed before {line}", block.heading));
            }
            open = Some(Block { arc_type, heading: words.join(" "), lines: Vec::new() });
            continue;
        }
        if let Some(block) = open.as_mut() {
            block.lines.push(line);
        }
    }
    if let Some(block) = open {
        return Err(format!("the block {} is not closed", block.heading));
    }

    let chosen: Vec<&Block> =
        blocks.iter().filter(|block| block.arc_type == wanted.arc_type && block.heading == wanted.heading).collect();
    let block = match chosen.as_slice() {
        [block] => *block,
        [] => return Err(format!("no {} block {}", wanted.arc_type, wanted.heading)),
        more => return Err(format!("{} {} blocks {}, one expected", more.len(), wanted.arc_type, wanted.heading)),
    };
    let figure = |name: &str| -> Result<f64, String> {
        let found: Vec<&&str> = block.lines.iter().filter(|line| line.starts_with(&format!("{name} ="))).collect();
        match found.as_slice() {
            [line] => number(line),
            other => Err(format!("{} `{name} =` lines in the block {}, one expected", other.len(), wanted.heading)),
        }
    };
    for (axis, given) in [("input_net_transition", wanted.transition), ("total_output_net_capacitance", wanted.total)] {
        let lines: Vec<&&str> = block.lines.iter().filter(|line| line.contains(&format!("{axis} ="))).collect();
        if lines.is_empty() {
            return Err(format!("the block {} gives no {axis}", wanted.heading));
        }
        for line in lines {
            let printed = number(line)?;
            if !printed_as(printed, given) {
                return Err(format!("the block {} looked up {axis} {printed}, not {given}", wanted.heading));
            }
        }
    }
    Ok(Dcalc { delay: figure("Delay")?, slew: figure("Slew")? })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::table::Table2;

    const CAPTURED: &str = include_str!("../../tests/cases/standin/dcalc_te_b_z.txt");

    fn arc(timing_type: &str, related: &str, edge: Edge, input_edge: Edge) -> Arc {
        let table = Table2 { index_1: vec![0.01, 0.1], index_2: vec![0.003, 0.01], values: vec![vec![0.0; 2]; 2] };
        Arc {
            cell: "sky130_fd_sc_hd__ebufn_2".to_string(),
            related: related.to_string(),
            output: "Z".to_string(),
            timing_type: timing_type.to_string(),
            edge,
            input_edge,
            levels: Vec::new(),
            capacitance: 0.002754,
            delay: table.clone(),
            transition: table,
        }
    }

    fn enable(edge: Edge) -> Wanted {
        Wanted::of(&arc("three_state_enable", "TE_B", edge, Edge::Fall), 0.122474, 0.0032537)
    }

    #[test]
    fn reads_the_block_of_each_enable_edge() {
        assert_eq!(enable(Edge::Rise).heading, "TE_B v -> Z Z1");
        assert_eq!(parse_dcalc(CAPTURED, &enable(Edge::Rise)).unwrap(), Dcalc { delay: 0.105266, slew: 0.043078 });
        assert_eq!(parse_dcalc(CAPTURED, &enable(Edge::Fall)).unwrap(), Dcalc { delay: 0.127213, slew: 0.018034 });
    }

    #[test]
    fn a_combinational_block_is_not_taken_for_an_enable_one() {
        let wanted = Wanted::of(&arc("combinational", "A", Edge::Rise, Edge::Rise), 0.122474, 0.0032537);
        assert_eq!(wanted.heading, "A ^ -> Z ^");
        assert!(parse_dcalc(CAPTURED, &wanted).unwrap_err().contains("no combinational block A ^ -> Z ^"));
        let retyped = CAPTURED.replace("Arc type: tristate enable", "Arc type: combinational");
        assert!(parse_dcalc(&retyped, &enable(Edge::Rise)).unwrap_err().contains("no tristate enable block"));
    }

    #[test]
    fn a_missing_doubled_or_garbled_block_fails() {
        let start = CAPTURED.find("TE_B v -> Z Z1").unwrap();
        let end = start + CAPTURED[start..].find("....").unwrap();
        let end = end + CAPTURED[end..].find('\n').unwrap() + 1;
        let block = &CAPTURED[start..end];
        let cases = [
            (CAPTURED.replace(block, ""), "no tristate enable block TE_B v -> Z Z1"),
            (CAPTURED.replace(block, &format!("{block}{block}")), "2 tristate enable blocks"),
            (CAPTURED.replace(block, &block.replace("Delay = 0.105266", "Delay = 0.1O5266")), "unparsed number"),
            (CAPTURED.replace(block, &block.replace("Slew = 0.043078", "Slew = nan")), "unparsed number"),
            (CAPTURED.replace(block, &block.replace("Delay = 0.105266\n", "")), "0 `Delay =` lines"),
            (
                CAPTURED.replace(block, &block.replace("Slew = 0.043078\n", "Slew = 0.043078\nSlew = 0.043078\n")),
                "2 `Slew =`",
            ),
            (CAPTURED.replace(block, &block.replace("....", "")), "not closed"),
            (String::new(), "no tristate enable block"),
        ];
        for (text, message) in cases {
            let error = parse_dcalc(&text, &enable(Edge::Rise)).unwrap_err();
            assert!(error.contains(message), "{error} should say {message}");
        }
    }

    #[test]
    fn a_lookup_at_another_slew_or_load_fails() {
        let mut wanted = enable(Edge::Rise);
        wanted.total = 0.0032537 + 0.002754;
        assert!(parse_dcalc(CAPTURED, &wanted).unwrap_err().contains("total_output_net_capacitance 0.003254, not"));
        let mut wanted = enable(Edge::Rise);
        wanted.transition = 0.13;
        assert!(parse_dcalc(CAPTURED, &wanted).unwrap_err().contains("input_net_transition"));
    }

    #[test]
    fn a_printed_figure_meets_the_given_one_to_its_rounding() {
        assert!(printed_as(0.003254, 0.0032537));
        assert!(!printed_as(0.003254, 0.0032525));
        assert!(printed_as(3.254, 3.25403));
        assert!(!printed_as(3.254, 3.2541));
    }

    #[test]
    fn the_netlist_names_every_pin() {
        let kit = crate::corner::corner("tt").unwrap();
        let library = crate::liberty::parse_file(&kit.liberty).unwrap();
        let cell = crate::liberty::cell::cell_info(&library, "sky130_fd_sc_hd__ebufn_2").unwrap();
        let text = verilog(&cell).unwrap();
        assert!(text.starts_with("module standin (A, TE_B, Z);\n"), "{text}");
        assert!(text.contains("  sky130_fd_sc_hd__ebufn_2 u (.A(A), .TE_B(TE_B), .Z(Z));\n"), "{text}");
        assert!(!verilog_name("a[0]") && !verilog_name("0a") && verilog_name("_a0"));
    }
}
