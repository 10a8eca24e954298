use std::collections::{BTreeMap, VecDeque};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::time::Instant;

use serde::Serialize;

use crate::corner::corner;
use crate::deck;
use crate::liberty::cell::{cell_info, CellInfo, PinInfo, TimingInfo};
use crate::liberty::header::{ramp_full_swing_factor_for, read_header, Header};
use crate::liberty::write::write_file_atomic;
use crate::liberty::{parse_file, Table2};
use crate::logic::function;
use crate::logic::states::SideState;
use crate::measure::Edge;

// POINT AND TOLERANCE

/// The compared point lies between the kit's indices on both axes. By the method's definition
/// the two edges are about 148 ps apart at a 1 ns slew (70.5 ps driven low, -77.1 ps driven
/// high, at tt), where a swap or a factor of 2 on either table moves a lookup by 35 ps or
/// more. Z is held, so the load only places the lookup.
pub const SLEW_NS: f64 = 1.0;
pub const LOAD_PF: f64 = 0.03;

/// Set by `hulltab pull --corner tt --lib build/rebuilt/hulltab_tt.lib` on the working tree of
/// the three-state change (2026-12-21), with Z's capacitance of 3.217 fF rising and 3.813 fF
/// falling, the figures of the two decks' off states that `off_capacitance` takes today. The
/// method's tables were +2.1 ps (cell_rise) and -14.2 ps (cell_fall) from the second deck, the
/// same tables halved -33.1 and +24.3 ps, doubled +72.7 and -91.0 ps, and swapped +133.4 and
/// -145.5 ps.
pub const ALLOWED_PS: f64 = 20.0;

// FIXTURE

/// Pull resistors in ohms, each near a tenth of its driver's on current at tt (see decks/pull.sp).
const PULL_DRIVEN_LOW: f64 = 51e3;
const PULL_DRIVEN_HIGH: f64 = 150e3;
const LOADS: [f64; 2] = [2e-15, 10e-15]; // farads
const MOVE: f64 = 0.1; // of the swing, away from the driven level
/// Largest distance of the driven level from its rail, as a part of the swing.
const DRIVEN_OFFSET_MOST: f64 = 0.05;
/// Range of the pull's own term against R C ln(10/9); 0.92 to 1.30 was seen on ebufn_2 at tt
/// from 10 ps to 1.5 ns, at pulls of 20k to 300k.
const SLOPE_RANGE: (f64, f64) = (0.8, 1.4);
const START: f64 = 0.2e-9; // ramp start, seconds
const MAX_STEP: f64 = 1e-12;
const SETTLE_LEAST: f64 = 1e-9;
const POINTS_MOST: f64 = 100_000.0; // transient length over the largest step
const SUPPLIES: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];
const LOG_LINES: usize = 20;

pub struct Options {
    pub library: PathBuf,
    pub cells: Vec<String>,
    pub corner: String,
    pub build: PathBuf,
    pub jobs: usize,
    pub template: PathBuf,
    pub exe: PathBuf, // the worker of the Z match
}

// CASES

/// Z driven low before the release is the disable group's `cell_rise`, driven high its `cell_fall`.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum Driven {
    Low,
    High,
}

impl Driven {
    pub fn table(self) -> &'static str {
        match self {
            Driven::Low => "cell_rise",
            Driven::High => "cell_fall",
        }
    }

    fn word(self) -> &'static str {
        match self {
            Driven::Low => "low",
            Driven::High => "high",
        }
    }

    fn pull(self) -> f64 {
        match self {
            Driven::Low => PULL_DRIVEN_LOW,
            Driven::High => PULL_DRIVEN_HIGH,
        }
    }

    fn output_edge(self) -> Edge {
        match self {
            Driven::Low => Edge::Rise,
            Driven::High => Edge::Fall,
        }
    }

    fn label(self, pin: &str) -> String {
        match self {
            Driven::Low => format!("0 to {pin}"),
            Driven::High => format!("1 to {pin}"),
        }
    }
}

fn edge_word(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rise",
        Edge::Fall => "fall",
    }
}

#[derive(Clone, Debug)]
pub struct DisableArc {
    pub cell: String,
    pub pin: String,
    pub enable: String,
    pub disable_high: bool, // the enable level that releases the pin
    pub data: Vec<String>,  // every input but the enable
    pub low_state: Vec<bool>,
    pub high_state: Vec<bool>,
    pub rise: Table2,
    pub fall: Table2,
    // Liberty units: Z's own capacitance with the driver off, in the off state of the deck
    // driven low as Z rises and of the deck driven high as Z falls; set from the match
    pub off_capacitance: Option<[f64; 2]>,
}

impl DisableArc {
    fn state(&self, driven: Driven) -> &[bool] {
        match driven {
            Driven::Low => &self.low_state,
            Driven::High => &self.high_state,
        }
    }

    fn table(&self, driven: Driven) -> &Table2 {
        match driven {
            Driven::Low => &self.rise,
            Driven::High => &self.fall,
        }
    }

    /// Own capacitance of the pin in the deck's off state, for the edge that the pull gives it.
    fn capacitance(&self, driven: Driven) -> Result<f64, String> {
        let figures = self
            .off_capacitance
            .ok_or_else(|| format!("{} {}: no off-state capacitance was matched", self.cell, self.pin))?;
        Ok(match driven {
            Driven::Low => figures[0],
            Driven::High => figures[1],
        })
    }

    fn enable_edge(&self) -> Edge {
        if self.disable_high {
            Edge::Rise
        } else {
            Edge::Fall
        }
    }
}

/// Z's own capacitance in the off state of each deck: the data levels of the state that drives
/// it low, or high, with the enable at its releasing level, for the edge that the pull then
/// gives Z. The library writes one figure an edge for every off state (their mean), while the
/// deck's driver is released in one state, so the figure comes from the match of that state.
/// `measured` holds (pin, off state, rise, fall) in Liberty units.
pub fn off_capacitance(group: &DisableArc, measured: &[(String, SideState, f64, f64)]) -> Result<[f64; 2], String> {
    let mut figures = [0.0; 2];
    for (slot, driven) in figures.iter_mut().zip([Driven::Low, Driven::High]) {
        let mut levels: Vec<(String, bool)> =
            group.data.iter().cloned().zip(group.state(driven).iter().copied()).collect();
        levels.push((group.enable.clone(), group.disable_high));
        levels.sort();
        let found: Vec<f64> = measured
            .iter()
            .filter(|(pin, state, _, _)| {
                *pin == group.pin && {
                    let mut theirs = state.levels.clone();
                    theirs.sort();
                    theirs == levels
                }
            })
            .map(|(_, _, rise, fall)| if driven.output_edge() == Edge::Rise { *rise } else { *fall })
            .collect();
        let state = levels.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>();
        *slot = match found.as_slice() {
            [figure] if figure.is_finite() && *figure > 0.0 => *figure,
            [figure] => {
                return Err(format!("{} {} in {}: off-state figure {figure}", group.cell, group.pin, state.join(" ")))
            }
            _ => {
                return Err(format!(
                    "{} {}: {} off-state figures in {}, one is needed",
                    group.cell,
                    group.pin,
                    found.len(),
                    state.join(" ")
                ))
            }
        };
    }
    Ok(figures)
}

fn single_variable(text: &str, path: &str) -> Result<(function::Expr, String), String> {
    let expr = function::parse(text).map_err(|error| format!("{path}: three_state {error}"))?;
    match expr.variables().as_slice() {
        [name] => Ok((expr.clone(), name.clone())),
        names => Err(format!("{path}: three_state \"{text}\" must name one pin, not {}", names.len())),
    }
}

fn disable_group(info: &CellInfo, pin: &PinInfo, timing: &TimingInfo) -> Result<DisableArc, String> {
    let path = format!("{}/{}", info.name, pin.name);
    let three_state =
        pin.three_state.as_deref().ok_or_else(|| format!("{path}: a disable group on a pin without three_state"))?;
    if let Some(when) = &timing.when {
        return Err(format!(
            "{path}: the disable group holds only when \"{when}\", and the second deck takes every state"
        ));
    }
    let (expr, enable) = single_variable(three_state, &path)?;
    if enable != timing.related_pin {
        return Err(format!(
            "{path}: the disable group's related_pin {} is not the three_state pin {enable}",
            timing.related_pin
        ));
    }
    let released = |level: bool| expr.eval(&|_| Some(level));
    let disable_high = match (released(false)?, released(true)?) {
        (false, true) => true,
        (true, false) => false,
        _ => return Err(format!("{path}: three_state \"{three_state}\" does not depend on {enable}")),
    };

    // DATA STATES
    let function = pin.function.as_deref().ok_or_else(|| format!("{path}: no function"))?;
    let logic = function::parse(function).map_err(|error| format!("{path}: function {error}"))?;
    let data: Vec<String> = info
        .pins
        .iter()
        .filter(|other| other.direction == "input" && other.name != enable)
        .map(|other| other.name.clone())
        .collect();
    let mut states: [Vec<Vec<bool>>; 2] = [Vec::new(), Vec::new()];
    for code in 0..1usize << data.len() {
        let state: Vec<bool> = (0..data.len()).map(|bit| code >> bit & 1 == 1).collect();
        let value = logic.eval(&|name| {
            if name == enable {
                Some(!disable_high)
            } else {
                data.iter().position(|pin| pin == name).map(|index| state[index])
            }
        })?;
        states[usize::from(value)].push(state);
    }
    let [low, high] = states;
    let one = |states: Vec<Vec<bool>>, level: &str| match <[Vec<bool>; 1]>::try_from(states) {
        Ok([state]) => Ok(state),
        Err(states) => Err(format!(
            "{path}: {} input states drive it {level}, and the second deck takes a cell with one",
            states.len()
        )),
    };

    // TABLES
    let table = |name: &str| {
        timing
            .tables
            .iter()
            .find(|(kind, _)| kind == name)
            .map(|(_, table)| table.clone())
            .ok_or_else(|| format!("{path}: the disable group from {enable} has no {name}"))
    };
    let (rise, fall) = (table("cell_rise")?, table("cell_fall")?);
    Ok(DisableArc {
        cell: info.name.clone(),
        pin: pin.name.clone(),
        enable,
        disable_high,
        low_state: one(low, "low")?,
        high_state: one(high, "high")?,
        data,
        rise,
        fall,
        off_capacitance: None,
    })
}

pub fn disable_groups(info: &CellInfo) -> Result<Vec<DisableArc>, String> {
    let mut groups = Vec::new();
    for pin in &info.pins {
        for timing in &pin.timings {
            if timing.timing_type.as_deref() == Some("three_state_disable") {
                groups.push(disable_group(info, pin, timing)?);
            }
        }
    }
    if groups.is_empty() {
        return Err(format!("{}: no three_state_disable group", info.name));
    }
    Ok(groups)
}

// DECK

struct Job {
    group: usize,
    driven: Driven,
    deck: PathBuf,
    log: PathBuf,
}

/// Nine significant digits, so that a sum such as 0.1 * 1.8 prints as 0.18.
fn decimal(value: f64) -> String {
    let rounded: f64 = format!("{value:.8e}").parse().unwrap_or(value);
    format!("{rounded}")
}

fn scientific(value: f64) -> String {
    let rounded: f64 = format!("{value:.8e}").parse().unwrap_or(value);
    format!("{rounded:e}")
}

fn node(name: &str) -> String {
    format!("pin_{}", name.to_ascii_lowercase())
}

fn instances(group: &DisableArc, ports: &[String]) -> String {
    let mut lines = Vec::new();
    for (name, output, enable) in [("x1", "z1", "enable"), ("x2", "z2", "enable"), ("xheld", "zheld", "held")] {
        let mut words = vec![name.to_string()];
        for port in ports {
            let word = if SUPPLIES.contains(&port.as_str()) {
                port.to_ascii_lowercase()
            } else if *port == group.enable {
                enable.to_string()
            } else if *port == group.pin {
                output.to_string()
            } else if group.data.contains(port) {
                node(port)
            } else {
                format!("open_{name}_{}", port.to_ascii_lowercase())
            };
            words.push(word);
        }
        words.push(group.cell.clone());
        lines.push(words.join(" "));
    }
    lines.join("\n")
}

pub struct Fixture<'a> {
    pub header: &'a Header,
    pub models: &'a Path,
    pub section: &'a str,
    pub corner: &'a str,
    pub netlist: &'a Path,
    pub ports: &'a [String],
}

pub fn render(template: &Path, fixture: &Fixture, group: &DisableArc, driven: Driven) -> Result<String, String> {
    let header = fixture.header;
    let vdd = header.voltage;
    let level = |high: bool| if high { vdd } else { 0.0 };
    let ramp = SLEW_NS * 1e-9 * ramp_full_swing_factor_for(header, group.enable_edge());
    let threshold = match group.enable_edge() {
        Edge::Rise => header.thresholds.input_rise,
        Edge::Fall => header.thresholds.input_fall,
    };
    let pull = driven.pull();
    let pin_farads = group.capacitance(driven)? * header.capacitance_unit;
    let settle = (2.0 * pull * (LOADS[1] + pin_farads)).max(SETTLE_LEAST);
    let stop = START + ramp + settle;
    let steps = stop / MAX_STEP;
    if steps.is_nan() || steps > POINTS_MOST {
        return Err(format!(
            "{} {}: a transient of {stop:e} s would take more than {POINTS_MOST} steps of {MAX_STEP:e} s",
            group.cell, group.pin
        ));
    }
    let inputs: Vec<String> = group
        .data
        .iter()
        .zip(group.state(driven))
        .map(|(pin, high)| format!("v{} {} 0 {}", node(pin), node(pin), decimal(level(*high))))
        .collect();

    let mut fields = BTreeMap::new();
    fields.insert("cell", group.cell.clone());
    fields.insert("pin", group.pin.clone());
    fields.insert("enable", group.enable.clone());
    fields.insert("driven", driven.word().to_string());
    fields.insert("corner", fixture.corner.to_string());
    fields.insert("models", fixture.models.display().to_string());
    fields.insert("section", fixture.section.to_string());
    fields.insert("temp", decimal(header.temperature));
    fields.insert("netlist", fixture.netlist.display().to_string());
    fields.insert("vdd", decimal(vdd));
    fields.insert("inputs", inputs.join("\n"));
    fields.insert("enabled", decimal(level(!group.disable_high)));
    fields.insert("disabled", decimal(level(group.disable_high)));
    fields.insert("start", scientific(START));
    fields.insert("end", scientific(START + ramp));
    fields.insert("pull", decimal(pull));
    fields.insert("rail", decimal(level(driven == Driven::Low)));
    fields.insert("load1", scientific(LOADS[0]));
    fields.insert("load2", scientific(LOADS[1]));
    fields.insert("away", if driven == Driven::Low { "+" } else { "-" }.to_string());
    fields.insert("move", decimal(MOVE * vdd));
    fields.insert("step", scientific(MAX_STEP));
    fields.insert("stop", scientific(stop));
    fields.insert("max_step", scientific(MAX_STEP));
    fields.insert("input_threshold", decimal(threshold * vdd));
    fields.insert("enable_edge", edge_word(group.enable_edge()).to_string());
    fields.insert("output_edge", edge_word(driven.output_edge()).to_string());
    fields.insert("instances", instances(group, fixture.ports));
    deck::fill_file(template, &fields)
}

// MEASURES

#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct Measures {
    pub driven: f64,      // volts
    pub delays: [f64; 2], // seconds
}

const MEASURES: [&str; 3] = ["driven", "delay1", "delay2"];

/// Reads `name = value` lines of ngspice's batch output. Every measure must appear exactly
/// once with a finite number; a failed, missing, repeated or garbled one is refused.
pub fn read_measures(output: &str) -> Result<Measures, String> {
    let mut found: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
    for line in output.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        if let Some(measure) = MEASURES.iter().find(|measure| name.trim().eq_ignore_ascii_case(measure)) {
            found.entry(measure).or_default().push(value.trim());
        }
    }
    let mut values = [0.0; 3];
    for (slot, measure) in values.iter_mut().zip(MEASURES) {
        let texts = found.remove(measure).unwrap_or_default();
        let text = match texts.as_slice() {
            [text] => *text,
            [] => return Err(format!("no result for measure {measure}")),
            _ => return Err(format!("measure {measure} is given {} times", texts.len())),
        };
        let first = text.split_whitespace().next().unwrap_or("");
        *slot = match first.parse::<f64>() {
            Ok(value) if value.is_finite() => value,
            _ if first.eq_ignore_ascii_case("failed") => return Err(format!("measure {measure} failed")),
            _ => return Err(format!("measure {measure} reads {text:?}, not a number")),
        };
    }
    Ok(Measures { driven: values[0], delays: [values[1], values[2]] })
}

/// The pull's own term grows linearly with the total capacitance on Z, so the driver's own
/// release is the first delay less the slope times that total. Returns it with the slope.
pub fn driver_delay(delays: [f64; 2], loads: [f64; 2], pin_capacitance: f64) -> Result<(f64, f64), String> {
    let usable = loads[0] >= 0.0 && loads[1] > loads[0] && pin_capacitance >= 0.0;
    if !usable {
        return Err(format!("loads {loads:?} and pin capacitance {pin_capacitance} do not allow an extrapolation"));
    }
    if delays.iter().any(|delay| !delay.is_finite()) {
        return Err(format!("delays {delays:?} are not numbers"));
    }
    let slope = (delays[1] - delays[0]) / (loads[1] - loads[0]);
    Ok((delays[0] - slope * (loads[0] + pin_capacitance), slope))
}

/// The slope must be near the R C ln(10/9) of a step, so that what is taken out is the pull's term.
pub fn check_slope(slope: f64, pull: f64) -> Result<(), String> {
    let ratio = slope / (pull * (10.0f64 / 9.0).ln());
    if !(SLOPE_RANGE.0..=SLOPE_RANGE.1).contains(&ratio) {
        return Err(format!(
            "the delay grows by {ratio:.3} times R ln(10/9) with the load, outside {} to {}",
            SLOPE_RANGE.0, SLOPE_RANGE.1
        ));
    }
    Ok(())
}

pub fn check_driven(level: f64, driven: Driven, vdd: f64) -> Result<(), String> {
    let rail = if driven == Driven::Low { 0.0 } else { vdd };
    let offset = (level - rail).abs() / vdd;
    let held = offset <= DRIVEN_OFFSET_MOST;
    if !held {
        return Err(format!(
            "the driver holds Z at {level:.4} V against the pull, {:.1} % of the swing from its rail, more than {:.1} %",
            offset * 100.0,
            DRIVEN_OFFSET_MOST * 100.0
        ));
    }
    Ok(())
}

// VERDICT

pub fn verdict(table: f64, deck: f64, allowed: f64) -> Result<(f64, bool), String> {
    let error = table - deck;
    if !error.is_finite() || !allowed.is_finite() || allowed <= 0.0 {
        return Err(format!("table {table}, second deck {deck} and allowed {allowed} give no verdict"));
    }
    Ok((error, error.abs() <= allowed))
}

#[derive(Clone, Debug, Serialize)]
pub struct Outcome {
    pub cell: String,
    pub pin: String,
    pub enable: String,
    pub table: String,
    pub driven: Driven,
    pub slew: f64, // Liberty units
    pub load: f64,
    pub table_ps: f64,
    pub deck_ps: f64,
    pub error_ps: f64,
    pub allowed_ps: f64,
    pub pass: bool,
    pub driven_level: f64,   // volts
    pub delays_ps: [f64; 2], // at the two loads
    pub loads_ff: [f64; 2],
    pub pin_capacitance_ff: f64,
    pub pull_ohm: f64,
    pub slope_ps_per_ff: f64,
    pub deck: PathBuf,
}

impl Outcome {
    pub fn line(&self) -> String {
        format!(
            "{} {} from {} three_state_disable {} ({}): table {:.3} ps, second deck {:.3} ps, error {:+.3} ps, allowed {:.3} ps, {}",
            self.cell,
            self.pin,
            self.enable,
            self.table,
            self.driven.label(&self.pin),
            self.table_ps,
            self.deck_ps,
            self.error_ps,
            self.allowed_ps,
            if self.pass { "pass" } else { "MISS" }
        )
    }
}

#[derive(Clone, Debug, Serialize)]
pub struct Summary {
    pub corner: String,
    pub library: PathBuf,
    pub slew_ns: f64,
    pub load_pf: f64,
    pub outcomes: Vec<Outcome>,
    pub decks: usize,
    pub seconds: f64,
}

impl Summary {
    pub fn misses(&self) -> usize {
        self.outcomes.iter().filter(|outcome| !outcome.pass).count()
    }

    pub fn lines(&self) -> Vec<String> {
        let mut lines: Vec<String> = self.outcomes.iter().map(Outcome::line).collect();
        lines.push(format!(
            "{} second decks in {:.1} s at slew {} ns and load {} pF: {} of {} disable delays within {} ps",
            self.decks,
            self.seconds,
            self.slew_ns,
            self.load_pf,
            self.outcomes.len() - self.misses(),
            self.outcomes.len(),
            ALLOWED_PS
        ));
        lines
    }
}

// RUN

fn log_tail(text: &str) -> String {
    let lines: Vec<&str> = text.lines().collect();
    lines[lines.len().saturating_sub(LOG_LINES)..].join("\n")
}

fn run_deck(job: &Job) -> Result<Measures, String> {
    let folder = job.deck.parent().unwrap_or(Path::new("."));
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(job.deck.file_name().unwrap_or_default())
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| format!("ngspice: {error}"))?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = format!("{stdout}\n* STDERR\n{stderr}");
    write_file_atomic(&job.log, &log).map_err(|error| format!("{}: {error}", job.log.display()))?;
    if !output.status.success() {
        return Err(format!("ngspice exited with {}\n{}", output.status, log_tail(&log)));
    }
    read_measures(&stdout).map_err(|error| format!("{error} (log in {})", job.log.display()))
}

fn run_decks(jobs: &[Job], workers: usize) -> Vec<Result<Measures, String>> {
    let queue = Mutex::new((0..jobs.len()).collect::<VecDeque<usize>>());
    let results = Mutex::new(vec![None; jobs.len()]);
    std::thread::scope(|scope| {
        for _ in 0..workers.clamp(1, jobs.len().max(1)) {
            scope.spawn(|| loop {
                let next = queue.lock().map(|mut queue| queue.pop_front()).unwrap_or(None);
                let Some(index) = next else { break };
                let result = run_deck(&jobs[index]);
                if let Ok(mut results) = results.lock() {
                    results[index] = Some(result);
                }
            });
        }
    });
    results
        .into_inner()
        .unwrap_or_default()
        .into_iter()
        .map(|result| result.unwrap_or_else(|| Err("the deck was not run".to_string())))
        .collect()
}

/// Refuses a point outside the table's index range, which would be an extrapolation.
fn check_range(table: &Table2, slew: f64, load: f64, name: &str) -> Result<(), String> {
    for (axis, value, what) in [(&table.index_1, slew, "slew"), (&table.index_2, load, "load")] {
        if let (Some(low), Some(high)) = (axis.first(), axis.last()) {
            if value < *low || value > *high {
                return Err(format!("{name}: the {what} {value} lies outside the table's indices {low} to {high}"));
            }
        }
    }
    Ok(())
}

pub fn run(options: &Options) -> Result<Summary, String> {
    let started = Instant::now();
    let folder = options.build.join("pull").join(&options.corner);
    let report = folder.join("pull.json");
    if report.exists() {
        std::fs::remove_file(&report).map_err(|error| format!("{}: {error}", report.display()))?;
    }
    let kit = corner(&options.corner)?;
    let library = parse_file(&options.library).map_err(|error| format!("{}: {error}", options.library.display()))?;
    let header = read_header(&library).map_err(|error| format!("{}: {error}", options.library.display()))?;
    let template =
        std::fs::canonicalize(&options.template).map_err(|error| format!("{}: {error}", options.template.display()))?;
    let slew = SLEW_NS * 1e-9 / header.time_unit;
    let load = LOAD_PF * 1e-12 / header.capacitance_unit;

    // DECKS
    let mut groups = Vec::new();
    let mut jobs = Vec::new();
    for cell in &options.cells {
        let info = cell_info(&library, cell).map_err(|error| format!("{}: {error}", options.library.display()))?;
        let netlist_file = options.build.join("netlists").join(format!("{cell}.spice"));
        let netlist = std::fs::canonicalize(&netlist_file)
            .map_err(|error| format!("{}: {error}; hulltab netlist writes it", netlist_file.display()))?;
        let text = std::fs::read_to_string(&netlist).map_err(|error| format!("{}: {error}", netlist.display()))?;
        let ports = deck::subckt_ports(&text, cell)?;
        let cell_folder = folder.join(cell);
        std::fs::create_dir_all(&cell_folder).map_err(|error| format!("{}: {error}", cell_folder.display()))?;
        let fixture = Fixture {
            header: &header,
            models: &kit.models,
            section: &kit.section,
            corner: &kit.name,
            netlist: &netlist,
            ports: &ports,
        };
        let mut settings =
            crate::characterize::Settings::probe(options.build.clone(), options.exe.clone(), options.jobs);
        settings.corner = options.corner.clone();
        settings.cells = vec![cell.clone()];
        let measured = crate::characterize::off_state_capacitance(&settings, cell)?;
        for mut group in disable_groups(&info)? {
            group.off_capacitance = Some(off_capacitance(&group, &measured)?);
            for driven in [Driven::Low, Driven::High] {
                check_range(group.table(driven), slew, load, &format!("{cell}/{} {}", group.pin, driven.table()))?;
                let text = render(&template, &fixture, &group, driven)?;
                let name = format!("{}_{}_driven_{}", group.pin, group.enable, driven.word());
                let deck = cell_folder.join(format!("{name}.sp"));
                write_file_atomic(&deck, &text).map_err(|error| format!("{}: {error}", deck.display()))?;
                jobs.push(Job { group: groups.len(), driven, deck, log: cell_folder.join(format!("{name}.log")) });
            }
            groups.push(group);
        }
    }

    // COMPARISON
    let results = run_decks(&jobs, options.jobs);
    let mut outcomes = Vec::new();
    for (job, result) in jobs.iter().zip(results) {
        let group = &groups[job.group];
        let context = |error: String| {
            format!("{} {} {} from {}: {error}", group.cell, group.pin, job.driven.table(), group.enable)
        };
        let measures = result.map_err(context)?;
        check_driven(measures.driven, job.driven, header.voltage).map_err(context)?;
        let pin_capacitance = group.capacitance(job.driven).map_err(context)? * header.capacitance_unit;
        let (release, slope) = driver_delay(measures.delays, LOADS, pin_capacitance).map_err(context)?;
        check_slope(slope, job.driven.pull()).map_err(context)?;
        let table_ps = group.table(job.driven).lookup(slew, load) * header.time_unit * 1e12;
        let deck_ps = release * 1e12;
        let (error_ps, pass) = verdict(table_ps, deck_ps, ALLOWED_PS).map_err(context)?;
        outcomes.push(Outcome {
            cell: group.cell.clone(),
            pin: group.pin.clone(),
            enable: group.enable.clone(),
            table: job.driven.table().to_string(),
            driven: job.driven,
            slew,
            load,
            table_ps,
            deck_ps,
            error_ps,
            allowed_ps: ALLOWED_PS,
            pass,
            driven_level: measures.driven,
            delays_ps: measures.delays.map(|delay| delay * 1e12),
            loads_ff: LOADS.map(|load| load * 1e15),
            pin_capacitance_ff: pin_capacitance * 1e15,
            pull_ohm: job.driven.pull(),
            slope_ps_per_ff: slope * 1e-3,
            deck: job.deck.clone(),
        });
    }
    let summary = Summary {
        corner: options.corner.clone(),
        library: options.library.clone(),
        slew_ns: SLEW_NS,
        load_pf: LOAD_PF,
        outcomes,
        decks: jobs.len(),
        seconds: started.elapsed().as_secs_f64(),
    };
    let json = serde_json::to_string_pretty(&summary).map_err(|error| error.to_string())?;
    write_file_atomic(&report, &(json + "\n")).map_err(|error| format!("{}: {error}", report.display()))?;
    Ok(summary)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "sky130_fd_sc_hd__ebufn_2";

    fn case_library() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/pull/method_ebufn_2.lib")
    }

    fn ebufn_arc() -> (Header, DisableArc) {
        let library = parse_file(&case_library()).unwrap();
        let header = read_header(&library).unwrap();
        let arcs = disable_groups(&cell_info(&library, CELL).unwrap()).unwrap();
        let [arc] = <[DisableArc; 1]>::try_from(arcs).unwrap();
        (header, arc)
    }

    fn close(left: f64, right: f64) {
        assert!((left - right).abs() <= 1e-9 * right.abs().max(1e-12), "{left} against {right}");
    }

    // EXTRAPOLATION

    // 30 ps at 2 fF and 70 ps at 10 fF grow by 5 ps a femtofarad, so with 3 fF on the pin the
    // 5 fF under the first load cost 25 ps, and the driver's own release is 5 ps.
    #[test]
    fn extrapolation_by_hand() {
        let (release, slope) = driver_delay([30e-12, 70e-12], [2e-15, 10e-15], 3e-15).unwrap();
        close(slope, 5e3);
        close(release, 5e-12);

        // a release before the enable's crossing stays negative
        let (release, _) = driver_delay([-10e-12, 30e-12], [2e-15, 10e-15], 0.0).unwrap();
        close(release, -20e-12);
    }

    #[test]
    fn extrapolation_refuses_bad_loads_and_delays() {
        assert!(driver_delay([30e-12, 70e-12], [2e-15, 2e-15], 3e-15).is_err());
        assert!(driver_delay([30e-12, 70e-12], [10e-15, 2e-15], 3e-15).is_err());
        assert!(driver_delay([30e-12, 70e-12], [-1e-15, 2e-15], 3e-15).is_err());
        assert!(driver_delay([30e-12, 70e-12], [2e-15, 10e-15], f64::NAN).is_err());
        assert!(driver_delay([30e-12, f64::NAN], [2e-15, 10e-15], 3e-15).is_err());
        assert!(driver_delay([f64::INFINITY, 70e-12], [2e-15, 10e-15], 3e-15).is_err());
    }

    // LIMITS

    #[test]
    fn slope_just_past_either_end_fails() {
        let step = 150e3 * (10.0f64 / 9.0).ln();
        for (ratio, pass) in [
            (SLOPE_RANGE.0, true),
            (SLOPE_RANGE.0 * (1.0 - 1e-6), false),
            (SLOPE_RANGE.1, true),
            (SLOPE_RANGE.1 * (1.0 + 1e-6), false),
            (1.0, true),
            (-1.0, false),
        ] {
            assert_eq!(check_slope(ratio * step, 150e3).is_ok(), pass, "ratio {ratio}");
        }
        assert!(check_slope(f64::NAN, 150e3).is_err());
    }

    #[test]
    fn driven_level_just_past_its_limit_fails() {
        let vdd = 1.8;
        let most = DRIVEN_OFFSET_MOST * vdd;
        for (level, driven, pass) in [
            (0.0, Driven::Low, true),
            (most * (1.0 - 1e-9), Driven::Low, true),
            (most * (1.0 + 1e-6), Driven::Low, false),
            (-most * (1.0 + 1e-6), Driven::Low, false),
            (vdd - most * (1.0 - 1e-9), Driven::High, true),
            (vdd - most * (1.0 + 1e-6), Driven::High, false),
            (vdd + most * (1.0 + 1e-6), Driven::High, false),
            (0.0, Driven::High, false),
            (vdd, Driven::Low, false),
        ] {
            assert_eq!(check_driven(level, driven, vdd).is_ok(), pass, "{level} V driven {driven:?}");
        }
        assert!(check_driven(f64::NAN, Driven::Low, vdd).is_err());
    }

    #[test]
    fn tolerance_just_past_its_limit_fails_both_ways() {
        let allowed = ALLOWED_PS;
        let past = allowed * (1.0 + 1e-9);
        for (table, deck, pass) in [
            (10.0 + allowed, 10.0, true),
            (10.0 - allowed, 10.0, true),
            (10.0 + past, 10.0, false),
            (10.0 - past, 10.0, false),
            (-50.0, -50.0 - past, false),
            (-50.0 - past, -50.0, false),
        ] {
            let (error, verdict_pass) = verdict(table, deck, allowed).unwrap();
            close(error, table - deck);
            assert_eq!(verdict_pass, pass, "table {table} against deck {deck}");
        }
        assert!(verdict(f64::NAN, 10.0, allowed).is_err());
        assert!(verdict(10.0, f64::INFINITY, allowed).is_err());
        assert!(verdict(10.0, 10.0, 0.0).is_err());
    }

    // MEASURES

    const OUTPUT: &str = "\
Doing analysis at TEMP = 25.000000 and TNOM = 25.000000

driven              =  4.934780e-02
enable_cross        =   1.03333e-09
release1            =   1.13224e-09
release2            =   1.17899e-09
delay1              =  9.89040e-11
delay2              =  1.45656e-10

Total analysis time (seconds) = 1.2
";

    #[test]
    fn measures_are_read() {
        let measures = read_measures(OUTPUT).unwrap();
        close(measures.driven, 4.934780e-02);
        close(measures.delays[0], 9.89040e-11);
        close(measures.delays[1], 1.45656e-10);
    }

    #[test]
    fn missing_failed_repeated_or_garbled_measure_fails() {
        let without: String =
            OUTPUT.lines().filter(|line| !line.starts_with("delay2")).map(|line| format!("{line}\n")).collect();
        assert_eq!(read_measures(&without).unwrap_err(), "no result for measure delay2");

        let failed = OUTPUT.replace("delay1              =  9.89040e-11", "delay1              =   failed");
        assert_eq!(read_measures(&failed).unwrap_err(), "measure delay1 failed");

        let twice = format!("{OUTPUT}driven = 0.1\n");
        assert_eq!(read_measures(&twice).unwrap_err(), "measure driven is given 2 times");

        for garbled in ["9.89.040e-11", "nan", "inf", "", "e-11"] {
            let text = OUTPUT.replace("9.89040e-11", garbled);
            let error = read_measures(&text).unwrap_err();
            assert!(error.starts_with("measure delay1 reads"), "{garbled:?}: {error}");
        }
        assert!(read_measures("").is_err());
    }

    // CELL

    // cell_rise is the release from a low Z, which ebufn_2 drives with A low, and the deck of
    // that case pulls Z up to VDD; cell_fall is the release from a high Z.
    #[test]
    fn cell_rise_comes_from_the_case_driven_low() {
        let (header, mut arc) = ebufn_arc();
        arc.off_capacitance = Some([0.002754; 2]);
        assert_eq!((arc.pin.as_str(), arc.enable.as_str()), ("Z", "TE_B"));
        assert!(arc.disable_high, "TE_B high releases Z");
        assert_eq!(arc.data, ["A"]);
        assert_eq!((arc.low_state.as_slice(), arc.high_state.as_slice()), ([false].as_slice(), [true].as_slice()));
        assert_eq!((Driven::Low.table(), Driven::High.table()), ("cell_rise", "cell_fall"));
        close(arc.table(Driven::Low).lookup(1.5, 0.01), 0.055119);
        close(arc.table(Driven::High).lookup(1.5, 0.01), -0.12752);

        let ports: Vec<String> = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"].map(String::from).to_vec();
        let fixture = Fixture {
            header: &header,
            models: Path::new("models.spice"),
            section: "tt",
            corner: "tt",
            netlist: Path::new("cell.spice"),
            ports: &ports,
        };
        let template = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/pull.sp");
        let low = render(&template, &fixture, &arc, Driven::Low).unwrap();
        for line in [
            "vpin_a pin_a 0 0",
            "vrail rail 0 1.8",
            "r1 z1 rail 51000",
            "bthreshold threshold 0 v = v(zheld) + 0.18",
            ".meas tran release1 when v(z1)=v(threshold) rise=1",
            ".meas tran enable_cross when v(enable)=0.9 rise=1",
            "venable enable 0 pwl(0 0 2e-10 0 1.86666667e-9 1.8)",
            "x1 pin_a enable vgnd vnb vpb vpwr z1 sky130_fd_sc_hd__ebufn_2",
            "xheld pin_a held vgnd vnb vpb vpwr zheld sky130_fd_sc_hd__ebufn_2",
        ] {
            assert!(low.lines().any(|found| found == line), "driven low lacks {line}:\n{low}");
        }
        let high = render(&template, &fixture, &arc, Driven::High).unwrap();
        for line in [
            "vpin_a pin_a 0 1.8",
            "vrail rail 0 0",
            "r2 z2 rail 150000",
            "bthreshold threshold 0 v = v(zheld) - 0.18",
            ".meas tran release2 when v(z2)=v(threshold) fall=1",
        ] {
            assert!(high.lines().any(|found| found == line), "driven high lacks {line}:\n{high}");
        }
    }

    #[test]
    fn point_just_outside_the_indices_is_refused() {
        let table = Table2 { index_1: vec![0.01, 1.0], index_2: vec![0.005, 0.03], values: vec![vec![0.0; 2]; 2] };
        assert!(check_range(&table, 1.0, 0.03, "t").is_ok());
        assert!(check_range(&table, 0.01, 0.005, "t").is_ok());
        assert!(check_range(&table, 1.0 + 1e-9, 0.03, "t").unwrap_err().contains("the slew"));
        assert!(check_range(&table, 0.01 - 1e-9, 0.03, "t").unwrap_err().contains("the slew"));
        assert!(check_range(&table, 1.0, 0.03 + 1e-9, "t").unwrap_err().contains("the load"));
        assert!(check_range(&table, 1.0, 0.005 - 1e-9, "t").unwrap_err().contains("the load"));
    }

    // The pull's own settling grows with the pin capacitance, so an absurd figure must not
    // buy an unbounded transient.
    #[test]
    fn transient_just_past_its_step_count_is_refused() {
        let (header, mut arc) = ebufn_arc();
        let ports: Vec<String> = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"].map(String::from).to_vec();
        let fixture = Fixture {
            header: &header,
            models: Path::new("models.spice"),
            section: "tt",
            corner: "tt",
            netlist: Path::new("cell.spice"),
            ports: &ports,
        };
        let template = Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/pull.sp");
        let ramp = SLEW_NS * 1e-9 * ramp_full_swing_factor_for(&header, Edge::Rise);
        let settle = POINTS_MOST * MAX_STEP - START - ramp;
        let limit = (settle / (2.0 * PULL_DRIVEN_LOW) - LOADS[1]) / header.capacitance_unit;
        for (figure, pass) in [(limit * 0.999, true), (limit * 1.001, false)] {
            arc.off_capacitance = Some([figure; 2]);
            let rendered = render(&template, &fixture, &arc, Driven::Low);
            assert_eq!(rendered.is_ok(), pass, "{figure} pF: {rendered:?}");
        }
    }

    fn off_state(a: bool, rise: f64, fall: f64) -> (String, SideState, f64, f64) {
        let levels = vec![("A".to_string(), a), ("TE_B".to_string(), true)];
        ("Z".to_string(), SideState { levels, positive: true }, rise, fall)
    }

    // The deck driven low releases Z with A low and pulls it up, the deck driven high with A
    // high and pulls it down, so each takes that state's figure of that edge (as the release run
    // matched them: A low 3.217 fF rising, A high 3.813 fF falling).
    #[test]
    fn each_deck_takes_the_off_state_figure_of_its_own_state_and_edge_in_either_order() {
        let (_, mut arc) = ebufn_arc();
        assert!(arc.capacitance(Driven::Low).unwrap_err().contains("no off-state capacitance"));
        let low = off_state(false, 3.217, 1.064);
        let high = off_state(true, 1.106, 3.813);
        for measured in [vec![low.clone(), high.clone()], vec![high.clone(), low.clone()]] {
            assert_eq!(off_capacitance(&arc, &measured).unwrap(), [3.217, 3.813]);
        }
        arc.off_capacitance = Some(off_capacitance(&arc, &[low.clone(), high.clone()]).unwrap());
        assert_eq!(arc.capacitance(Driven::Low).unwrap(), 3.217);
        assert_eq!(arc.capacitance(Driven::High).unwrap(), 3.813);
    }

    #[test]
    fn a_missing_doubled_or_garbled_off_state_figure_fails() {
        let (_, arc) = ebufn_arc();
        let low = off_state(false, 3.217, 1.064);
        let high = off_state(true, 1.106, 3.813);
        let error = off_capacitance(&arc, std::slice::from_ref(&low)).unwrap_err();
        assert!(error.contains("0 off-state figures in A=1 TE_B=1"), "{error}");
        let error = off_capacitance(&arc, &[low.clone(), high.clone(), high.clone()]).unwrap_err();
        assert!(error.contains("2 off-state figures"), "{error}");
        let mut other_pin = high.clone();
        other_pin.0 = "Y".to_string();
        assert!(off_capacitance(&arc, &[low.clone(), other_pin]).is_err());
        for bad in [f64::NAN, 0.0, -1.0] {
            let error = off_capacitance(&arc, &[off_state(false, bad, 1.064), high.clone()]).unwrap_err();
            assert!(error.contains("off-state figure"), "{bad}: {error}");
        }
    }

    #[test]
    fn cell_without_a_disable_group_or_with_an_odd_three_state_is_refused() {
        let text = std::fs::read_to_string(case_library()).unwrap();
        let cell = |text: &str| cell_info(&crate::liberty::parse_str(text, "case").unwrap(), CELL).unwrap();

        let enable_only = text.replace("three_state_disable", "three_state_enable");
        assert!(disable_groups(&cell(&enable_only)).unwrap_err().contains("no three_state_disable group"));

        let two_pins = text.replace("three_state : \"(TE_B)\"", "three_state : \"(TE_B & A)\"");
        assert!(disable_groups(&cell(&two_pins)).unwrap_err().contains("must name one pin"));

        let other_pin = text.replace("related_pin : \"TE_B\"", "related_pin : \"A\"");
        assert!(disable_groups(&cell(&other_pin)).unwrap_err().contains("is not the three_state pin TE_B"));

        let no_rise = text.replace("cell_rise (\"del_1_7_7\")", "rise_propagation (\"del_1_7_7\")");
        assert!(disable_groups(&cell(&no_rise)).unwrap_err().contains("has no cell_rise"));

        let conditioned = text.replace("related_pin : \"TE_B\";", "related_pin : \"TE_B\";\nwhen : \"A\";");
        assert!(disable_groups(&cell(&conditioned)).unwrap_err().contains("holds only when \"A\""));

        let constant = text.replace("function : \"(A)\"", "function : \"1\"");
        assert!(disable_groups(&cell(&constant)).unwrap_err().contains("0 input states drive it low"));
    }
}
