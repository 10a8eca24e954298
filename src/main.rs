use std::path::PathBuf;
use std::process::ExitCode;

use hulltab::characterize::{characterize, merge_library, write_netlists, Settings};
use hulltab::reduce::Objective;

const USAGE: &str = "\
usage:
  hulltab netlist --cells CELL[,CELL...] [--corner tt] [--build build]
  hulltab characterize --cells CELL[,CELL...] [--corner tt] [--dense 50] [--fresh 64]
                       [--largest 12] [--jobs N] [--objective max|sum] [--seed 1] [--build build]
  hulltab lib merge --corner tt [--build build]
  hulltab report [--corner tt] [--build build] [--run NAME] -o FILE
  hulltab pending --pending signoff/pending [--corner tt] [--build build]
  hulltab probe --cells CELL --arc PIN-OUT --slew S --load L [--halve-step]
  hulltab worker --run-dir DIR

Liberty comments are not kept when a library is written.";

struct Args {
    words: Vec<String>,
}

impl Args {
    fn value(&mut self, flag: &str) -> Result<Option<String>, String> {
        match self.words.iter().position(|word| word == flag) {
            None => Ok(None),
            Some(index) => {
                if index + 1 >= self.words.len() {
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
    let cells: Vec<String> = list.split(',').map(str::trim).filter(|cell| !cell.is_empty()).map(str::to_string).collect();
    if cells.is_empty() {
        return Err("--cells names no cell".to_string());
    }
    Ok(cells)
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
        "probe" => {
            let cell = cells(&mut args)?.remove(0);
            let arc = args.value("--arc")?.ok_or("--arc is required")?;
            let number = |text: Option<String>, flag: &str| -> Result<f64, String> {
                let text = text.ok_or(format!("{flag} is required"))?;
                text.parse().map_err(|_| format!("{flag}: not a number: {text}"))
            };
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
            let settings = Settings {
                corner,
                cells: vec![cell.clone()],
                dense: 2,
                fresh: 1,
                largest: 2,
                jobs: 1,
                objective: Objective::Max,
                seed: 1,
                decks: PathBuf::from("decks"),
                limits_file: PathBuf::from("signoff/hulltab.limits.toml"),
                exe: std::env::current_exe().map_err(|error| error.to_string())?,
                build,
            };
            let step_scale = if halve { 0.5 } else { 1.0 };
            let request = hulltab::characterize::ProbeRequest { arc, slew, load, step_scale };
            for figure in hulltab::characterize::probe(&settings, &cell, &[request])?.remove(0) {
                println!("{:<24} {:<5} delay {:.6} slew {:.6}", figure.state, figure.output_edge, figure.delay, figure.slew);
            }
            Ok(())
        }
        "lib" => {
            let verb = if args.words.is_empty() { String::new() } else { args.words.remove(0) };
            match verb.as_str() {
                "merge" => {
                    args.finish()?;
                    merge_library(&build, &corner)
                }
                _ => Err(format!("unknown lib command {verb}\n{USAGE}")),
            }
        }
        "report" => {
            let output = PathBuf::from(args.value("-o")?.ok_or("-o is required")?);
            let run = args.value("--run")?.unwrap_or_else(|| "unnamed".to_string());
            args.finish()?;
            hulltab::report::write_report(&build, &corner, &run, &output)
        }
        "pending" => {
            let pending = PathBuf::from(args.value("--pending")?.unwrap_or_else(|| "signoff/pending".to_string()));
            args.finish()?;
            hulltab::report::check_pending(&build, &corner, &pending)
        }
        _ => Err(format!("unknown command {command}\n{USAGE}")),
    }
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
