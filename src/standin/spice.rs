use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use super::arcs::{edge_word, Arc, Place};
use super::dcalc::Dcalc;
use crate::corner::Corner;
use crate::deck;
use crate::liberty::header::{ramp_full_swing_factor_for, Header};
use crate::measure::Edge;

const SUPPLIES: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];
const START: f64 = 20e-12; // related pin starts to move, seconds
const STEPS_ON_FASTER_EDGE: f64 = 50.0;
const WINDOW_LEAST: f64 = 500e-12; // after the ramp, seconds
const WINDOW_SPANS: f64 = 4.0; // OpenSTA's delay and output ramp, after the input ramp
const SETTLED_SHARE: f64 = 0.01; // of the supply

// DECK

/// Everything a deck needs beside the template: the point in library units and OpenSTA's
/// figures there, which size the step and the window but never enter a measurement.
pub struct DeckInput<'a> {
    pub arc: &'a Arc,
    pub place: Place,
    pub external: f64,
    pub sta: Dcalc,
    pub netlist: &'a str,
    pub header: &'a Header,
    pub corner: &'a Corner,
}

/// The output levels that a run must show at its start and its end, volts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Ends {
    pub began: f64,
    pub settled: f64,
}

fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

fn level(high: bool, vdd: f64) -> f64 {
    if high {
        vdd
    } else {
        0.0
    }
}

pub fn build_deck(template: &str, input: &DeckInput) -> Result<(String, Ends), String> {
    let (arc, header) = (input.arc, input.header);
    let vdd = header.voltage;
    let thresholds = &header.thresholds;
    let time = header.time_unit;

    // PORTS
    let ports = deck::subckt_ports(input.netlist, &arc.cell)?;
    let mut words = Vec::new();
    for port in &ports {
        let known = SUPPLIES.contains(&port.as_str())
            || *port == arc.related
            || *port == arc.output
            || arc.levels.iter().any(|(pin, _)| pin == port);
        if !known {
            return Err(format!("{}: subcircuit port {port} is neither a supply nor a pin of the arc", arc.cell));
        }
        words.push(node(port));
    }

    // SOURCES
    let sides: Vec<String> =
        arc.levels.iter().map(|(pin, high)| format!("vhold_{0} {0} 0 {1}", node(pin), level(*high, vdd))).collect();
    let rising_input = arc.input_edge == Edge::Rise;
    let ramp = input.place.slew * time * ramp_full_swing_factor_for(header, arc.input_edge);
    let source = format!(
        "vrelated {} 0 pwl(0 {2} {START:e} {2} {:e} {3})",
        node(&arc.related),
        START + ramp,
        level(!rising_input, vdd),
        level(rising_input, vdd)
    );
    let rising_output = arc.edge == Edge::Rise;
    let output = node(&arc.output);
    let start = if arc.timing_type == "three_state_enable" {
        format!(".ic v({output})={}", level(!rising_output, vdd))
    } else {
        "* none: the output is driven from the operating point on".to_string()
    };

    // STEP AND WINDOW
    let output_ramp = input.sta.slew.abs() * time * ramp_full_swing_factor_for(header, arc.edge);
    let faster = if output_ramp > 0.0 { ramp.min(output_ramp) } else { ramp };
    let step = faster / STEPS_ON_FASTER_EDGE;
    let window = (WINDOW_SPANS * (input.sta.delay.abs() * time + output_ramp)).max(WINDOW_LEAST);
    let stop = START + ramp + window;
    if !(step > 0.0 && stop.is_finite()) {
        return Err(format!("step {step:e} s and stop {stop:e} s from slew {}", input.place.slew));
    }

    // MEASUREMENTS
    let (input_word, input_level) =
        if rising_input { ("rise", thresholds.input_rise) } else { ("fall", thresholds.input_fall) };
    let (output_word, output_level, first, second) = if rising_output {
        ("rise", thresholds.output_rise, thresholds.slew_lower_rise, thresholds.slew_upper_rise)
    } else {
        ("fall", thresholds.output_fall, thresholds.slew_upper_fall, thresholds.slew_lower_fall)
    };
    let related = node(&arc.related);
    let measures = [
        format!(
            ".meas tran delay trig v({related}) val={:.6} {input_word}=1 targ v({output}) val={:.6} {output_word}=1",
            input_level * vdd,
            output_level * vdd
        ),
        format!(
            ".meas tran span trig v({output}) val={:.6} {output_word}=1 targ v({output}) val={:.6} {output_word}=1",
            first * vdd,
            second * vdd
        ),
        format!(".meas tran slew param='span/{}'", thresholds.slew_derate),
        format!(".meas tran began find v({output}) at={:e}", START / 2.0),
        format!(".meas tran settled find v({output}) at={:e}", stop - step),
    ];

    let mut fields = BTreeMap::new();
    fields.insert("cell", arc.cell.clone());
    fields.insert("arc", arc.label());
    fields.insert("timing_type", arc.timing_type.clone());
    fields.insert("edge", edge_word(arc.edge).to_string());
    fields.insert("point", input.place.kind.word().to_string());
    fields.insert("corner", input.corner.name.clone());
    fields.insert("models", input.corner.models.display().to_string());
    fields.insert("section", input.corner.section.clone());
    fields.insert("temp", format!("{}", header.temperature));
    fields.insert("vdd", format!("{vdd}"));
    fields.insert("netlist", input.netlist.trim_end().to_string());
    fields.insert("sides", if sides.is_empty() { "* none".to_string() } else { sides.join("\n") });
    fields.insert("ramp", source);
    fields.insert("output", output);
    fields.insert("load", format!("{:e}", input.external * header.capacitance_unit));
    fields.insert("start", start);
    fields.insert("ports", words.join(" "));
    fields.insert("step", format!("{step:e}"));
    fields.insert("stop", format!("{stop:e}"));
    fields.insert("measures", measures.join("\n"));
    let text = deck::fill(template, &fields)?;
    Ok((text, Ends { began: level(!rising_output, vdd), settled: level(rising_output, vdd) }))
}

// RUNS

/// Delay and output slew of one run, seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SpiceFigures {
    pub delay: f64,
    pub slew: f64,
}

/// The one `NAME = VALUE` line that a batch run prints for a measurement.
fn printed(text: &str, name: &str) -> Result<f64, String> {
    let found: Vec<&str> = text
        .lines()
        .filter(|line| {
            let mut words = line.split_whitespace();
            words.next() == Some(name) && words.next() == Some("=")
        })
        .collect();
    let line = match found.as_slice() {
        [line] => *line,
        other => return Err(format!("ngspice printed {} `{name} =` lines, one expected", other.len())),
    };
    line.split_whitespace()
        .nth(2)
        .and_then(|word| word.parse::<f64>().ok())
        .filter(|value| value.is_finite())
        .ok_or_else(|| format!("unparsed number in `{}`", line.trim()))
}

/// Reads the figures of a batch run. A failed measurement, an error line, a missing or doubled
/// figure and an output that did not start or end within 1 % of the supply of its rails fail.
pub fn read_figures(text: &str, ends: Ends, vdd: f64) -> Result<SpiceFigures, String> {
    if let Some(line) = text.lines().find(|line| line.contains("failed!") || line.trim_start().starts_with("Error")) {
        return Err(format!("ngspice: {}", line.trim()));
    }
    for (name, wanted) in [("began", ends.began), ("settled", ends.settled)] {
        let found = printed(text, name)?;
        if (found - wanted).abs() > SETTLED_SHARE * vdd {
            return Err(format!("the output is at {found:.4} V where it is {name} at {wanted} V"));
        }
    }
    let figures = SpiceFigures { delay: printed(text, "delay")?, slew: printed(text, "slew")? };
    if figures.slew.is_nan() || figures.slew <= 0.0 {
        return Err(format!("slew {:e} s is not positive", figures.slew));
    }
    Ok(figures)
}

/// Runs every deck with `ngspice -b`, at most `jobs` at a time, each worker in a folder of its
/// own, and returns each run's printed text. The text of each run is kept beside it as a log.
pub fn run_decks(decks: &[PathBuf], run: &Path, jobs: usize) -> Vec<Result<String, String>> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<String, String>>>> = Mutex::new(vec![None; decks.len()]);
    std::thread::scope(|scope| {
        for worker in 0..jobs.clamp(1, decks.len().max(1)) {
            let (next, results) = (&next, &results);
            scope.spawn(move || {
                let folder = run.join(worker.to_string());
                loop {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(deck) = decks.get(index) else { break };
                    let outcome = run_deck(deck, &folder);
                    results.lock().unwrap_or_else(|poisoned| poisoned.into_inner())[index] = Some(outcome);
                }
            });
        }
    });
    let results = results.into_inner().unwrap_or_else(|poisoned| poisoned.into_inner());
    results.into_iter().map(|result| result.unwrap_or_else(|| Err("never run".to_string()))).collect()
}

fn run_deck(deck: &Path, folder: &Path) -> Result<String, String> {
    std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let deck = std::path::absolute(deck).map_err(|error| format!("{}: {error}", deck.display()))?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(&deck)
        .env("OMP_NUM_THREADS", "1")
        .current_dir(folder)
        .output()
        .map_err(|error| format!("cannot run ngspice: {error}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let stem = deck.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    let log = folder.join(format!("{stem}.log"));
    std::fs::write(&log, &text).map_err(|error| format!("{}: {error}", log.display()))?;
    if !output.status.success() {
        return Err(format!("ngspice -b {} failed ({}), see {}", deck.display(), output.status, log.display()));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    const RUN: &str = "\
  Measurements for Transient Analysis
delay               =  7.690974e-11 targ=  1.989717e-10 trig=  1.220620e-10
span                =  3.179703e-11 targ=  2.178529e-10 trig=  1.860559e-10
slew                =  3.17970e-11
began               =  0.000000e+00 at=  1.000000e-11
settled             =  1.799990e+00 at=  1.100000e-09
";
    const RISING: Ends = Ends { began: 0.0, settled: 1.8 };

    #[test]
    fn reads_the_printed_figures() {
        assert_eq!(read_figures(RUN, RISING, 1.8).unwrap(), SpiceFigures { delay: 7.690974e-11, slew: 3.17970e-11 });
    }

    #[test]
    fn a_failed_missing_or_garbled_measurement_fails() {
        let failed = "Error: measure  delay  trig(TRIG) : out of interval\n .meas tran delay trig v(te_b) failed!\n";
        let cases = [
            (RUN.replace("delay               =  7.690974e-11", ""), "0 `delay =` lines"),
            (format!("{RUN}{failed}"), "out of interval"),
            (format!("{RUN}slew = 1e-11\n"), "2 `slew =` lines"),
            (RUN.replace("3.17970e-11", "3.1797O-11"), "unparsed number"),
            (RUN.replace("3.17970e-11", "-3.17970e-11"), "not positive"),
            (RUN.replace("settled             =  1.799990e+00", "settled = 1.78"), "settled at 1.8 V"),
            (RUN.replace("began               =  0.000000e+00", "began = 0.0181"), "began at 0 V"),
            (String::new(), "`began =`"),
        ];
        for (text, message) in cases {
            let error = read_figures(&text, RISING, 1.8).unwrap_err();
            assert!(error.contains(message), "{error} should say {message}");
        }
        // just inside 1 % of the supply at either end
        let inside = RUN.replace("1.799990e+00", "1.783").replace("0.000000e+00 at", "0.0179 at");
        assert!(read_figures(&inside, RISING, 1.8).is_ok());
    }

    #[test]
    fn a_missing_ngspice_run_fails() {
        let folder = std::env::temp_dir().join(format!("hulltab-standin-missing-{}", std::process::id()));
        let results = run_decks(&[folder.join("nokit.sp")], &folder.join("run"), 2);
        let [Err(error)] = results.as_slice() else { panic!("{results:?}") };
        assert!(error.contains("nokit.sp"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
