use std::path::{Path, PathBuf};
use std::process::ExitCode;

use hulltab::characterize::{characterize, committed_cells, rebuild, write_netlists, Settings};
use hulltab::reduce::Objective;

const USAGE: &str = "\
usage:
  hulltab netlist --cells CELL[,CELL...] [--corner tt] [--build build]
  hulltab characterize --cells CELL[,CELL...] [--corner tt] [--dense 50] [--fresh 64]
                       [--largest 12] [--jobs N] [--objective max|sum] [--seed 1] [--build build]
  hulltab rebuild --from lib/tt --out build/rebuilt/tt [--cells CELL[,CELL...]] [--corner tt]
                  [--jobs N] [--pending signoff/pending] [--build build]
  hulltab lib roundtrip IN [-o OUT]
  hulltab lib set IN PATH ATTRIBUTE VALUE -o OUT
  hulltab lib merge A B ... -o OUT
  hulltab lib subset IN --cells CELL[,CELL...] -o OUT
  hulltab lib scale IN --quantity delay|transition|capacitance|power --factor F -o OUT
  hulltab report [--corner tt] [--build build] [--run NAME] -o FILE
  hulltab pending --pending signoff/pending [--config signoff/hulltab.toml] [--corner tt] [--build build]
  hulltab probe --cells CELL --arc PIN-OUT --slew S --load L [--halve-step]
  hulltab study steps --cells CELL[,CELL...] [--rules RULE;RULE...] [--jobs N] [-o FILE]
  hulltab study prune --cells CELL[,CELL...] [--dense 20] [--margins M,M...] [--jobs N] [-o FILE]
  hulltab study long-gate --cell CELL [--jobs N] [-o FILE]
  hulltab deck --cell CELL --arc PIN-OUT --slew S --load L [--corner tt] [--build build]
  hulltab capacitance --lib LIB --cells CELL[,CELL...] [--jobs N] [--corner tt] [--build build]
  hulltab paths --lib LIB --paths FILE [--corner tt] [--build build] [--jobs N] [--budget]
  hulltab worker --run-dir DIR

Liberty comments are not kept when a library is written. PATH names groups from the library
down, such as cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing()[1], and . is the library itself.
scale multiplies table values and pin or cell attributes of the quantity; indices, limits
(max_transition, max_capacitance) and constraint tables are left as they are.";

/// Step rules and tolerances that `hulltab study steps` tries when none are named.
const STEP_CANDIDATES: [&str; 12] = [
    "faster/8,reltol=1e-5,trtol=0.15",
    "faster/4,reltol=1e-5,trtol=0.15",
    "faster/2,reltol=1e-5,trtol=0.15",
    "slower/8,reltol=1e-5,trtol=0.15",
    "slower/4,reltol=1e-5,trtol=0.15",
    "slower/2,reltol=1e-5,trtol=0.15",
    "slower/1,reltol=1e-5,trtol=0.15",
    "window/50,reltol=1e-5,trtol=0.15",
    "window/10,reltol=1e-5,trtol=0.15",
    "slower/4,reltol=1e-5,trtol=0.3",
    "slower/4,reltol=3e-5,trtol=0.15",
    "window/50,reltol=1e-5,trtol=1",
];
/// Largest distance of any figure from the converged reference, in units of the bound.
const STEP_LIMIT: f64 = 0.1;
/// Margins that `hulltab study prune` tries when none are named, in units of the bound.
const PRUNE_MARGINS: &str = "0,0.02,0.05,0.1,0.25,0.5,1";
/// Largest distance of the pruned worst surface from the full one, in units of the bound.
const PRUNE_LIMIT: f64 = 0.05;

struct Args {
    words: Vec<String>,
}

impl Args {
    /// Takes a flag and its value from the words before any `--`, which belong to a command.
    fn value(&mut self, flag: &str) -> Result<Option<String>, String> {
        let end = self.words.iter().position(|word| word == "--").unwrap_or(self.words.len());
        match self.words[..end].iter().position(|word| word == flag) {
            None => Ok(None),
            Some(index) => {
                if index + 1 >= end {
                    return Err(format!("{flag} needs a value"));
                }
                let value = self.words.remove(index + 1);
                self.words.remove(index);
                Ok(Some(value))
            }
        }
    }

    fn number(&mut self, flag: &str, default: usize) -> Result<usize, String> {
        match self.value(flag)? {
            None => Ok(default),
            Some(text) => text.parse().map_err(|_| format!("{flag}: not a whole number: {text}")),
        }
    }

    fn finish(&self) -> Result<(), String> {
        match self.words.first() {
            None => Ok(()),
            Some(word) => Err(format!("unexpected argument {word}")),
        }
    }
}

fn cells(args: &mut Args) -> Result<Vec<String>, String> {
    let list = args.value("--cells")?.ok_or("--cells is required")?;
    let cells: Vec<String> =
        list.split(',').map(str::trim).filter(|cell| !cell.is_empty()).map(str::to_string).collect();
    if cells.is_empty() {
        return Err("--cells names no cell".to_string());
    }
    Ok(cells)
}

/// Settings of a probe or a hand deck: one cell at one point, with the project's decks and limits.
fn probe_settings(corner: String, build: PathBuf, cell: &str) -> Result<Settings, String> {
    Ok(Settings {
        corner,
        cells: vec![cell.to_string()],
        dense: 2,
        fresh: 1,
        largest: 12,
        jobs: 1,
        objective: Objective::Max,
        seed: 1,
        decks: PathBuf::from("decks"),
        limits_file: PathBuf::from("signoff/hulltab.limits.toml"),
        exe: std::env::current_exe().map_err(|error| error.to_string())?,
        build,
    })
}

fn number(text: Option<String>, flag: &str) -> Result<f64, String> {
    let text = text.ok_or(format!("{flag} is required"))?;
    text.parse().map_err(|_| format!("{flag}: not a number: {text}"))
}

fn run(mut words: Vec<String>) -> Result<(), String> {
    if words.is_empty() {
        return Err(USAGE.to_string());
    }
    let command = words.remove(0);
    if command == "worker" {
        let code = hulltab::spice::worker::worker_main(&words);
        if code == 0 {
            return Ok(());
        }
        return Err(format!("worker exited with {code}"));
    }
    let mut args = Args { words };
    let build = PathBuf::from(args.value("--build")?.unwrap_or_else(|| "build".to_string()));
    let corner = args.value("--corner")?.unwrap_or_else(|| "tt".to_string());
    match command.as_str() {
        "netlist" => {
            let cells = cells(&mut args)?;
            args.finish()?;
            write_netlists(&build, &corner, &cells)
        }
        "characterize" => {
            let cells = cells(&mut args)?;
            let objective = match args.value("--objective")?.as_deref() {
                None | Some("max") => Objective::Max,
                Some("sum") => Objective::Sum,
                Some(other) => return Err(format!("--objective: {other} is neither max nor sum")),
            };
            let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
            let settings = Settings {
                corner,
                cells,
                dense: args.number("--dense", 50)?,
                fresh: args.number("--fresh", 64)?,
                largest: args.number("--largest", 12)?,
                jobs: args.number("--jobs", cores)?,
                objective,
                seed: args.number("--seed", 1)? as u64,
                decks: PathBuf::from(args.value("--decks")?.unwrap_or_else(|| "decks".to_string())),
                limits_file: PathBuf::from(
                    args.value("--limits")?.unwrap_or_else(|| "signoff/hulltab.limits.toml".to_string()),
                ),
                exe: std::env::current_exe().map_err(|error| error.to_string())?,
                build,
            };
            args.finish()?;
            if settings.jobs == 0 || settings.fresh == 0 || settings.dense < 2 {
                return Err("--jobs and --fresh must be at least 1 and --dense at least 2".to_string());
            }
            let reports = characterize(&settings)?;
            for report in &reports {
                println!("{}", hulltab::report::cell_summary(report));
            }
            Ok(())
        }
        "rebuild" => {
            let from = PathBuf::from(args.value("--from")?.ok_or("--from is required")?);
            let out = PathBuf::from(args.value("--out")?.ok_or("--out is required")?);
            let pending = PathBuf::from(args.value("--pending")?.unwrap_or_else(|| "signoff/pending".to_string()));
            let cells = match args.words.iter().any(|word| word == "--cells") {
                true => cells(&mut args)?,
                false => committed_cells(&from)?,
            };
            let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
            let jobs = args.number("--jobs", cores)?;
            args.finish()?;
            if jobs == 0 {
                return Err("--jobs must be at least 1".to_string());
            }
            let exe = std::env::current_exe().map_err(|error| error.to_string())?;
            let settings = Settings { cells, ..Settings::release(corner, build, exe, jobs) };
            for cell in rebuild(&settings, &from, &out, &pending)? {
                println!("{}", cell.summary());
            }
            Ok(())
        }
        "deck" => {
            let cell = args.value("--cell")?.ok_or("--cell is required")?;
            let arc = args.value("--arc")?.ok_or("--arc is required")?;
            let slew = number(args.value("--slew")?, "--slew")?;
            let load = number(args.value("--load")?, "--load")?;
            args.finish()?;
            let settings = probe_settings(corner, build, &cell)?;
            for path in hulltab::characterize::write_decks(&settings, &cell, &arc, slew, load)? {
                println!("{}", path.display());
            }
            Ok(())
        }
        "capacitance" => {
            let library = PathBuf::from(args.value("--lib")?.ok_or("--lib is required")?);
            let cells = cells(&mut args)?;
            let jobs = args.number("--jobs", 2)?;
            args.finish()?;
            let mut settings = probe_settings(corner, build, &cells[0])?;
            settings.cells = cells;
            settings.jobs = jobs.max(1);
            let checks = hulltab::characterize::check_capacitance(&settings, &library)?;
            let mut failed = 0;
            for check in &checks {
                println!(
                    "{} {} {:<4} written {:.6}, {} at slew {}: real pin {:.3} ps, capacitor {:.3} ps, limit {:.3} ps {}",
                    check.cell,
                    check.pin,
                    check.edge,
                    check.written,
                    check.driver,
                    check.driver_slew,
                    check.real_delay,
                    check.probe_delay,
                    check.limit,
                    if check.pass { "pass" } else { "FAIL" }
                );
                failed += usize::from(!check.pass);
            }
            if failed > 0 {
                return Err(format!("{failed} of {} pin capacitance checks failed", checks.len()));
            }
            Ok(())
        }
        "probe" => {
            let cell = cells(&mut args)?.remove(0);
            let arc = args.value("--arc")?.ok_or("--arc is required")?;
            let slew = number(args.value("--slew")?, "--slew")?;
            let load = number(args.value("--load")?, "--load")?;
            let halve = match args.words.iter().position(|word| word == "--halve-step") {
                Some(index) => {
                    args.words.remove(index);
                    true
                }
                None => false,
            };
            args.finish()?;
            let settings = probe_settings(corner, build, &cell)?;
            let mut request = hulltab::characterize::ProbeRequest::at(&arc, slew, load);
            if halve {
                request.rule = request.rule.finer(2.0);
            }
            for figure in hulltab::characterize::probe(&settings, &cell, &[request])?.remove(0) {
                println!(
                    "{:<24} {:<5} delay {:.6} slew {:.6}",
                    figure.state, figure.output_edge, figure.delay, figure.slew
                );
            }
            Ok(())
        }
        "study" => {
            let kind = if args.words.is_empty() { String::new() } else { args.words.remove(0) };
            let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
            let jobs = args.number("--jobs", cores)?;
            let output = args.value("-o")?.map(PathBuf::from);
            let mut settings =
                Settings::release(corner, build, std::env::current_exe().map_err(|e| e.to_string())?, jobs);
            let text = match kind.as_str() {
                "long-gate" => {
                    let cell = args.value("--cell")?.ok_or("--cell is required")?;
                    args.finish()?;
                    settings.cells = vec![cell.clone()];
                    write_netlists(&settings.build, &settings.corner, &settings.cells)?;
                    let study = hulltab::characterize::long_gate_study(&settings, &cell)?;
                    hulltab::characterize::long_gate_table(&study)
                }
                "steps" => {
                    settings.cells = cells(&mut args)?;
                    let rules = args.value("--rules")?.unwrap_or_else(|| STEP_CANDIDATES.join(";"));
                    args.finish()?;
                    let candidates = rules
                        .split(';')
                        .map(hulltab::characterize::StepCandidate::parse)
                        .collect::<Result<Vec<_>, String>>()?;
                    write_netlists(&settings.build, &settings.corner, &settings.cells)?;
                    let rows = hulltab::characterize::step_study(&settings, &candidates)?;
                    hulltab::characterize::study_table(&rows, STEP_LIMIT)
                }
                "prune" => {
                    settings.cells = cells(&mut args)?;
                    settings.dense = args.number("--dense", 20)?;
                    let margins = args.value("--margins")?.unwrap_or_else(|| PRUNE_MARGINS.to_string());
                    args.finish()?;
                    let margins = margins
                        .split(',')
                        .map(|text| text.trim().parse::<f64>().map_err(|_| format!("--margins: not a number: {text}")))
                        .collect::<Result<Vec<_>, String>>()?;
                    write_netlists(&settings.build, &settings.corner, &settings.cells)?;
                    let study = hulltab::characterize::prune_study(&settings, &margins)?;
                    hulltab::characterize::prune_table(&study, PRUNE_LIMIT)
                }
                other => return Err(format!("study: {other:?} is none of steps, prune and long-gate")),
            };
            print!("{text}");
            if let Some(path) = output {
                hulltab::liberty::write::write_file_atomic(&path, &text)
                    .map_err(|error| format!("{}: {error}", path.display()))?;
            }
            Ok(())
        }
        "paths" => {
            let library = PathBuf::from(args.value("--lib")?.ok_or("--lib is required")?);
            let description = PathBuf::from(args.value("--paths")?.ok_or("--paths is required")?);
            let cores = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
            let jobs = args.number("--jobs", cores)?;
            let budget = match args.words.iter().position(|word| word == "--budget") {
                Some(index) => {
                    args.words.remove(index);
                    true
                }
                None => false,
            };
            args.finish()?;
            let options = hulltab::paths::Options {
                library,
                description,
                corner,
                build,
                jobs,
                exe: std::env::current_exe().map_err(|error| error.to_string())?,
                decks: PathBuf::from("decks"),
                script: PathBuf::from("sta/paths.tcl"),
                budget,
            };
            for line in hulltab::paths::run(&options)?.lines() {
                println!("{line}");
            }
            Ok(())
        }
        "lib" => {
            let verb = if args.words.is_empty() { String::new() } else { args.words.remove(0) };
            lib_command(&verb, args)
        }
        "report" => {
            let output = PathBuf::from(args.value("-o")?.ok_or("-o is required")?);
            let run = args.value("--run")?.unwrap_or_else(|| "unnamed".to_string());
            args.finish()?;
            hulltab::report::write_report(&build, &corner, &run, &output)
        }
        "pending" => {
            let pending = PathBuf::from(args.value("--pending")?.unwrap_or_else(|| "signoff/pending".to_string()));
            let config = PathBuf::from(args.value("--config")?.unwrap_or_else(|| "signoff/hulltab.toml".to_string()));
            args.finish()?;
            hulltab::report::check_pending(&build, &corner, &pending, &config)
        }
        _ => Err(format!("unknown command {command}\n{USAGE}")),
    }
}

fn output(args: &mut Args) -> Result<PathBuf, String> {
    args.value("-o")?.map(PathBuf::from).ok_or_else(|| "-o OUT is required".to_string())
}

fn lib_command(verb: &str, mut args: Args) -> Result<(), String> {
    use hulltab::liberty::command;

    let summary = match verb {
        "roundtrip" => {
            let output = args.value("-o")?.map(PathBuf::from);
            let [input] = positional::<1>(args)?;
            command::roundtrip(Path::new(&input), output.as_deref())?
        }
        "set" => {
            let output = output(&mut args)?;
            let [input, path, attribute, value] = positional::<4>(args)?;
            command::set(Path::new(&input), &path, &attribute, &value, &output)?
        }
        "merge" => {
            let output = output(&mut args)?;
            let inputs: Vec<&Path> = args.words.iter().map(Path::new).collect();
            command::merge_files(&inputs, &output)?
        }
        "subset" => {
            let output = output(&mut args)?;
            let cells = cells(&mut args)?;
            let [input] = positional::<1>(args)?;
            command::subset_file(Path::new(&input), &cells, &output)?
        }
        "scale" => {
            let output = output(&mut args)?;
            let quantity = args.value("--quantity")?.ok_or("--quantity is required")?;
            let factor = args.value("--factor")?.ok_or("--factor is required")?;
            let [input] = positional::<1>(args)?;
            command::scale_file(Path::new(&input), &quantity, &factor, &output)?
        }
        _ => return Err(format!("unknown lib command {verb}\n{USAGE}")),
    };
    println!("{summary}");
    Ok(())
}

/// Exactly N words left after the flags were taken.
fn positional<const N: usize>(args: Args) -> Result<[String; N], String> {
    let count = args.words.len();
    args.words.try_into().map_err(|_| format!("expected {N} positional arguments, found {count}\n{USAGE}"))
}

fn main() -> ExitCode {
    let words: Vec<String> = std::env::args().skip(1).collect();
    match run(words) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("hulltab: {message}");
            ExitCode::FAILURE
        }
    }
}
