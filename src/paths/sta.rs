use std::path::Path;
use std::process::Command;

use super::route::Stage;
use crate::measure::Edge;

// REQUEST

pub struct StaRequest<'a> {
    pub liberty: &'a Path,
    pub verilog: &'a Path,
    pub top: &'a str,
    pub input: &'a str,
    pub output: &'a str,
    pub edge: Edge, // of the path input
    pub transition_ns: f64,
    pub load_pf: f64,
    pub cases: Vec<(String, bool)>,
    pub disabled: &'a [(String, String, String)],
    pub other_senses: &'a [(String, String, String, String)], // groups of a binate arc to cut
}

/// One row of the path report: times in ps, the load in fF (driver pins only).
#[derive(Clone, Debug, PartialEq)]
pub struct ReportPoint {
    pub pin: String,
    pub edge: Edge,
    pub load_ff: Option<f64>,
    pub slew_ps: f64,
    pub time_ps: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct StaReport {
    pub points: Vec<ReportPoint>,
    pub arrival_ps: f64,
}

/// Input slew, output load and edges of one stage as OpenSTA timed it.
#[derive(Clone, Debug, PartialEq)]
pub struct StageTiming {
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub slew_ps: f64,
    pub load_ff: f64,
}

pub fn run_sta(script: &Path, request: &StaRequest) -> Result<StaReport, String> {
    let level = |high: bool| if high { "1" } else { "0" };
    let cases: Vec<String> = request.cases.iter().map(|(port, high)| format!("{port} {}", level(*high))).collect();
    let disabled: Vec<String> =
        request.disabled.iter().map(|(instance, from, to)| format!("{instance} {from} {to}")).collect();
    let other_senses: Vec<String> = request
        .other_senses
        .iter()
        .map(|(instance, from, to, sense)| format!("{instance} {from} {to} {sense}"))
        .collect();
    let edge = match request.edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    };
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(script)
        .env("LIBERTY", request.liberty)
        .env("VERILOG", request.verilog)
        .env("TOP", request.top)
        .env("INPUT", request.input)
        .env("OUTPUT", request.output)
        .env("EDGE", edge)
        .env("TRANSITION", format!("{}", request.transition_ns))
        .env("LOAD", format!("{}", request.load_pf))
        .env("CASES", cases.join(" "))
        .env("DISABLED", disabled.join(" "))
        .env("SENSES", other_senses.join(" "))
        .output()
        .map_err(|error| format!("cannot run sta (OpenSTA): {error}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let tail = || text.lines().rev().take(12).collect::<Vec<_>>().into_iter().rev().collect::<Vec<_>>().join("\n");
    if !output.status.success() {
        return Err(format!("sta {} failed ({})\n{}", script.display(), output.status, tail()));
    }
    parse_report(&text).map_err(|error| format!("sta {}: {error}\n{}", script.display(), tail()))
}

// REPORT

fn number(word: &str, line: &str) -> Result<f64, String> {
    word.parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or_else(|| format!("report line `{}` has {word} where a number belongs", line.trim()))
}

/// Reads the table of a full `report_checks -fields {slew cap input_pins}` report in ps and fF.
pub fn parse_report(text: &str) -> Result<StaReport, String> {
    let lines: Vec<&str> = text.lines().collect();
    let head = lines
        .iter()
        .position(|line| line.contains("Slew") && line.contains("Description"))
        .ok_or("no path report (no table heading with Slew and Description)")?;
    if lines[head + 1..].iter().any(|line| line.contains("Description")) {
        return Err("more than one path report".to_string());
    }
    let rule = |line: &&str| line.trim_start().starts_with("-----");
    if !lines.get(head + 1).is_some_and(rule) {
        return Err("the report table has no rule under its heading".to_string());
    }
    let end = lines[head + 2..].iter().position(rule).ok_or("the report table is not closed")? + head + 2;

    let mut points = Vec::new();
    let mut arrival = None;
    for line in &lines[head + 2..end] {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        if line.trim_end().ends_with("data arrival time") {
            if words.len() != 4 || arrival.is_some() {
                return Err(format!("garbled arrival line `{}`", line.trim()));
            }
            arrival = Some(number(words[0], line)?);
            continue;
        }
        let marker = words
            .iter()
            .position(|word| *word == "^" || *word == "v")
            .ok_or_else(|| format!("report line `{}` has no edge", line.trim()))?;
        let edge = if words[marker] == "^" { Edge::Rise } else { Edge::Fall };
        let figures = words[..marker].iter().map(|word| number(word, line)).collect::<Result<Vec<f64>, String>>()?;
        let description = &words[marker + 1..];
        if description == ["input", "external", "delay"] {
            continue;
        }
        let [pin, owner] = description else {
            return Err(format!("report line `{}` does not end in a pin and its owner", line.trim()));
        };
        if !(owner.starts_with('(') && owner.ends_with(')')) {
            return Err(format!("report line `{}` does not end in a pin and its owner", line.trim()));
        }
        let (load_ff, slew_ps, time_ps) = match figures.as_slice() {
            [load, slew, _, time] => (Some(*load), *slew, *time),
            [slew, _, time] => (None, *slew, *time),
            _ => return Err(format!("report line `{}` has {} figures", line.trim(), figures.len())),
        };
        points.push(ReportPoint { pin: pin.to_string(), edge, load_ff, slew_ps, time_ps });
    }
    let arrival_ps = arrival.ok_or("the report has no data arrival time")?;
    if points.is_empty() {
        return Err("the report lists no pin".to_string());
    }
    Ok(StaReport { points, arrival_ps })
}

/// Pairs the report with the traced stages: every stage input and output pin must appear in
/// order between the input and output ports.
pub fn stage_timings(
    report: &StaReport,
    input: &str,
    output: &str,
    stages: &[Stage],
) -> Result<Vec<StageTiming>, String> {
    let mut expected = vec![input.to_string()];
    for stage in stages {
        expected.push(format!("{}/{}", stage.instance, stage.input_pin));
        expected.push(format!("{}/{}", stage.instance, stage.output_pin));
    }
    expected.push(output.to_string());
    let found: Vec<&str> = report.points.iter().map(|point| point.pin.as_str()).collect();
    if found != expected {
        return Err(format!(
            "the report runs through {}, the traced path through {}",
            found.join(" "),
            expected.join(" ")
        ));
    }
    let mut timings = Vec::new();
    for pair in report.points[1..report.points.len() - 1].chunks(2) {
        let load_ff = pair[1].load_ff.ok_or_else(|| format!("the report gives no load on {}", pair[1].pin))?;
        timings.push(StageTiming {
            input_edge: pair[0].edge,
            output_edge: pair[1].edge,
            slew_ps: pair[0].slew_ps,
            load_ff,
        });
    }
    Ok(timings)
}

#[cfg(test)]
mod tests {
    use super::*;

    pub(crate) const REPORT: &str = "\
Startpoint: in (input port)
Endpoint: out (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 v input external delay
  17.972980   99.999992    0.000000    0.000000 v in (in)
              99.999992    0.000000    0.000000 v u1/A (sky130_fd_sc_hd__clkinv_8)
   8.999999   26.928530   47.819122   47.819122 ^ u1/Y (sky130_fd_sc_hd__clkinv_8)
              26.928530    0.000000   47.819122 ^ u2/A1 (sky130_fd_sc_hd__a221oi_1)
  20.000000  173.682358  148.739792  196.558914 v u2/Y (sky130_fd_sc_hd__a221oi_1)
             173.682358    0.000000  196.558914 v out (out)
                                     196.558914   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)
";

    #[test]
    fn reads_arrival_slews_and_loads() {
        let report = parse_report(REPORT).unwrap();
        assert_eq!(report.arrival_ps, 196.558914);
        assert_eq!(report.points.len(), 6);
        assert_eq!(
            report.points[2],
            ReportPoint {
                pin: "u1/Y".to_string(),
                edge: Edge::Rise,
                load_ff: Some(8.999999),
                slew_ps: 26.92853,
                time_ps: 47.819122
            }
        );
        assert_eq!(report.points[3].load_ff, None);
    }

    #[test]
    fn a_missing_or_garbled_report_fails() {
        let cut = |text: &str| REPORT.replace(text, "");
        let cases = [
            (String::new(), "no path report"),
            ("Error: no paths found.\n".to_string(), "no path report"),
            (cut("196.558914   data arrival time"), "no data arrival time"),
            (REPORT.replace("26.928530   47.819122", "26.928530   nan"), "where a number belongs"),
            (REPORT.replace("173.682358  148.739792", "173.68x358  148.739792"), "where a number belongs"),
            (REPORT.replace(" v u2/Y", " u2/Y"), "has no edge"),
            (REPORT.replace("(sky130_fd_sc_hd__a221oi_1)\n  20", "\n  20"), "pin and its owner"),
            (REPORT.lines().take(12).collect::<Vec<_>>().join("\n"), "not closed"),
            (format!("{REPORT}{REPORT}"), "more than one"),
        ];
        for (text, message) in cases {
            let error = parse_report(&text).unwrap_err();
            assert!(error.contains(message), "{error} should say {message}");
        }
    }

    #[test]
    fn the_report_must_follow_the_traced_stages() {
        let stage = |instance: &str, input_pin: &str| Stage {
            instance: instance.to_string(),
            cell: String::new(),
            input_pin: input_pin.to_string(),
            output_pin: "Y".to_string(),
            output_net: String::new(),
            sides: Vec::new(),
            sense: "negative_unate".to_string(),
            split: false,
            states: Vec::new(),
        };
        let report = parse_report(REPORT).unwrap();
        let timings = stage_timings(&report, "in", "out", &[stage("u1", "A"), stage("u2", "A1")]).unwrap();
        assert_eq!(
            timings[1],
            StageTiming { input_edge: Edge::Rise, output_edge: Edge::Fall, slew_ps: 26.92853, load_ff: 20.0 }
        );
        assert!(stage_timings(&report, "in", "out", &[stage("u1", "A"), stage("u2", "A2")]).is_err());
        assert!(stage_timings(&report, "in", "out", &[stage("u1", "A")]).is_err());
    }

    #[test]
    fn the_other_group_of_a_binate_stage_is_cut() {
        let kit = crate::corner::corner("tt").unwrap();
        let folder = std::env::temp_dir().join(format!("hulltab-senses-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let verilog = folder.join("mux.v");
        std::fs::write(
            &verilog,
            "module mux (in, a0, a1, out);\n  input in, a0, a1;\n  output out;\n  \
             sky130_fd_sc_hd__mux2i_2 u1 (.A0(a0), .A1(a1), .S(in), .Y(out));\nendmodule\n",
        )
        .unwrap();
        let disabled =
            [("A0", "Y"), ("A1", "Y")].map(|(from, to)| ("u1".to_string(), from.to_string(), to.to_string()));
        let cut = |sense: &str| vec![("u1".to_string(), "S".to_string(), "Y".to_string(), sense.to_string())];
        let run = |other_senses: &[(String, String, String, String)]| {
            let request = StaRequest {
                liberty: &kit.liberty,
                verilog: &verilog,
                top: "mux",
                input: "in",
                output: "out",
                edge: Edge::Rise,
                transition_ns: 0.1,
                load_pf: 0.01,
                cases: vec![("a0".to_string(), false), ("a1".to_string(), true)],
                disabled: &disabled,
                other_senses,
            };
            run_sta(Path::new("sta/paths.tcl"), &request)
        };

        // A0=0 A1=1 makes S negative: the delay is the negative group's either way, and the
        // output slew is that group's alone once the positive group is cut
        let merged = run(&[]).unwrap();
        let own = run(&cut("positive_unate")).unwrap();
        assert_eq!(own.arrival_ps, merged.arrival_ps);
        let slew = |report: &StaReport| report.points.iter().find(|point| point.pin == "u1/Y").unwrap().slew_ps;
        assert!(slew(&own) < slew(&merged), "{} against {}", slew(&own), slew(&merged));

        // cutting the group that times the path leaves no path, and a group that is not there fails
        assert!(run(&cut("negative_unate")).unwrap_err().contains("0 paths"));
        assert!(run(&cut("non_unate")).unwrap_err().contains("has 0 non_unate groups"));
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn both_three_state_groups_of_a_constant_enable_are_cut() {
        let kit = crate::corner::corner("tt").unwrap();
        let cell = "sky130_fd_sc_hd__ebufn_2";
        let library = crate::liberty::parse::parse_file(&kit.liberty).unwrap();
        let library = crate::liberty::ops::subset(&library, &[cell.to_string()]).unwrap();
        let folder = std::env::temp_dir().join(format!("hulltab-three-state-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let verilog = folder.join("ebufn.v");
        std::fs::write(
            &verilog,
            format!(
                "module ebufn (in, te_b, out);\n  input in, te_b;\n  output out;\n  \
                 {cell} u1 (.A(in), .TE_B(te_b), .Z(out));\nendmodule\n"
            ),
        )
        .unwrap();

        // Each copy of the cell makes one three-state group's transitions far slower than the
        // A-Z group's, so that a slew merged from it would show on Z.
        let slowed = |timing_type: &str, change: fn(f64) -> f64| {
            let mut copy = library.clone();
            let pin = copy.group_mut("cell", cell).and_then(|cell| cell.group_mut("pin", "Z")).unwrap();
            let mut found = 0;
            for timing in pin.groups_mut("timing") {
                if timing.simple("timing_type").and_then(|value| value.as_str()) != Some(timing_type) {
                    continue;
                }
                for kind in ["rise_transition", "fall_transition"] {
                    for table in timing.groups_mut(kind) {
                        for value in table.table_mut("values").unwrap().iter_mut().flatten() {
                            *value = change(*value);
                        }
                        found += 1;
                    }
                }
            }
            assert_eq!(found, 2, "{timing_type}");
            let path = folder.join(format!("{timing_type}.lib"));
            crate::liberty::write::write_library_atomic(&path, &copy).unwrap();
            path
        };
        let plain = folder.join("plain.lib");
        crate::liberty::write::write_library_atomic(&plain, &library).unwrap();
        let enable = slowed("three_state_enable", |value| value * 4.0);
        let disable = slowed("three_state_disable", |_| 0.5);
        let mut by_edge = library.clone();
        let z = by_edge.group_mut("cell", cell).and_then(|cell| cell.group_mut("pin", "Z")).unwrap();
        z.set_simple("rise_capacitance", crate::liberty::tree::Value::Number(0.001));
        z.set_simple("fall_capacitance", crate::liberty::tree::Value::Number(0.004));
        let edge_figures = folder.join("by_edge.lib");
        crate::liberty::write::write_library_atomic(&edge_figures, &by_edge).unwrap();

        let cut = [("u1".to_string(), "TE_B".to_string(), "Z".to_string())];
        let run = |liberty: &Path, edge: Edge, disabled: &[(String, String, String)]| {
            let request = StaRequest {
                liberty,
                verilog: &verilog,
                top: "ebufn",
                input: "in",
                output: "out",
                edge,
                transition_ns: 0.1,
                load_pf: 0.01,
                cases: vec![("te_b".to_string(), false)],
                disabled,
                other_senses: &[],
            };
            let report = run_sta(Path::new("sta/paths.tcl"), &request).unwrap();
            report.points.iter().find(|point| point.pin == "u1/Z").unwrap().clone()
        };
        for edge in [Edge::Rise, Edge::Fall] {
            let own = run(&plain, edge, &cut);
            for slow in [&enable, &disable] {
                assert_eq!(run(slow, edge, &cut), own, "{} {edge:?}", slow.display());
                let merged = run(slow, edge, &[]);
                assert_eq!(merged.time_ps, own.time_ps);
                let (slew, own_slew) = (merged.slew_ps, own.slew_ps);
                assert!(slew > own_slew * 2.0, "{} {edge:?}: merged slew {slew} against {own_slew}", slow.display());
            }

            // the load that the report gives on Z holds Z's own capacitance of the edge
            let own_load = own.load_ff.unwrap();
            assert!((own_load - 12.754).abs() < 1e-4, "{edge:?}: {own_load} fF");
            let load = run(&edge_figures, edge, &cut).load_ff.unwrap();
            let expected = if edge == Edge::Rise { 11.0 } else { 14.0 };
            assert!((load - expected).abs() < 1e-4, "{edge:?}: {load} fF against {expected} fF");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_missing_script_or_a_failed_run_fails() {
        let request = StaRequest {
            liberty: Path::new("lib/hulltab_tt.lib"),
            verilog: Path::new("tests/cases/paths/nokit.v"),
            top: "nokit",
            input: "in",
            output: "out",
            edge: Edge::Rise,
            transition_ns: 0.1,
            load_pf: 0.02,
            cases: Vec::new(),
            disabled: &[],
            other_senses: &[],
        };
        let error = run_sta(Path::new("sta/paths.tcl"), &request).unwrap_err();
        assert!(error.contains("failed"), "{error}");
        let error = run_sta(Path::new("sta/nokit.tcl"), &request).unwrap_err();
        assert!(error.contains("failed"), "{error}");

        let silent = std::env::temp_dir().join(format!("hulltab-silent-{}.tcl", std::process::id()));
        std::fs::write(&silent, "puts \"paths: nothing to report\"\n").unwrap();
        let error = run_sta(&silent, &request).unwrap_err();
        assert!(error.contains("no path report"), "{error}");
        std::fs::remove_file(&silent).unwrap();
    }
}
