use std::path::PathBuf;
use std::process::ExitCode;

use clap::error::ErrorKind;
use clap::{Args, CommandFactory, Parser, Subcommand, ValueEnum};

use hulltab::characterize::{characterize, committed_cells, rebuild, write_netlists, Settings, StepCandidate};
use hulltab::reduce::Objective;

// LIMITS

const DENSE_LEAST: usize = 2;
const DENSE_MOST: usize = 100;
const LARGEST_LEAST: usize = 2;
const JOBS_MOST: usize = 64;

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
const PRUNE_MARGINS: [f64; 7] = [0.0, 0.02, 0.05, 0.1, 0.25, 0.5, 1.0];
/// Largest distance of the pruned worst surface from the full one, in units of the bound.
const PRUNE_LIMIT: f64 = 0.05;

// HELP TEXT

const LIMITS_HELP: &str = "\
Limits:
  --dense     2 to 100 points an axis. Each side state costs two transients a point of the
              grid with the kit's indices merged (about 22,000 at 100 against 6,050 at the
              release's 50), and the full programme's rectangle scores grow with the fourth
              power (about 0.5 GB at 100 against 35 MB at 50).
  --largest   2 to --dense, because the reduced table is chosen from the dense grid's points.
  --fresh     1 to the square of --dense, so that the held-out check never costs more
              transients than the dense grid it checks.
  --jobs      1 to 64. The pool starts every worker before the first transient, each an ngspice
              process of about 80 MB once the kit's models are loaded, so 64 take about 5 GB.";

const LIB_HELP: &str = "\
Every command reads and checks all its input before it writes, and writes through a temporary
file in the output's folder that is renamed into place. Liberty comments are not kept when a
library is written.";

const SET_HELP: &str = "\
Sets one simple attribute of the group at PATH, or adds it. A quoted attribute stays quoted and
a numeric one takes only a number.

PATH names groups from the library down, with the index of a group among its equals counted
from 0, and . is the library itself. For example:

  hulltab lib set IN 'cell(sky130_fd_sc_hd__inv_1)/pin(Y)/timing()[0]' timing_type combinational -o OUT";

const SCALE_HELP: &str = "\
Multiplies the values of one quantity by F and records both in the library's comment.

  delay        cell_rise, cell_fall, rise_propagation and fall_propagation tables; intrinsic_rise
               and intrinsic_fall
  transition   rise_transition and fall_transition tables
  capacitance  pin capacitance, rise_capacitance, fall_capacitance and their ranges; bus and
               bundle capacitance; the library's default pin capacitances
  power        rise_power, fall_power and power tables of internal_power; cell_leakage_power,
               value of leakage_power and the library's default leakage figures

Only the values tables are scaled. Indices, limits (max_transition, max_capacitance,
default_max_transition), constraint tables and wire-load figures are left as they are.";

// COMMAND LINE

#[derive(Parser)]
#[command(
    name = "hulltab",
    version,
    about = "Liberty tables whose index grids are chosen by measurement in ngspice",
    after_long_help = LIMITS_HELP,
    subcommand_required = true,
    arg_required_else_help = true
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Args)]
struct Place {
    /// Corner of the kit (tt, ss or ff)
    #[arg(long, value_name = "CORNER", default_value = "tt")]
    corner: String,
    /// Folder of netlists, runs, cache, cells and reports
    #[arg(long, value_name = "DIR", default_value = "build")]
    build: PathBuf,
}

#[derive(Subcommand)]
enum Command {
    /// Copy each cell's subcircuit from the kit SPICE into DIR/netlists/CELL.spice
    Netlist {
        /// Cells of the kit, separated by commas
        #[arg(long, value_name = "CELL[,CELL...]", value_parser = cell_list)]
        cells: Cells,
        #[command(flatten)]
        place: Place,
    },
    /// Simulate, reduce, check and write DIR/cells/CORNER/CELL.lib with its cell report
    #[command(after_long_help = LIMITS_HELP)]
    Characterize(CharacterizeArgs),
    /// Simulate every committed cell again at exactly the indices of its file, and write it into --out
    Rebuild(RebuildArgs),
    /// Read, edit and write Liberty files
    #[command(subcommand, long_about = LIB_HELP)]
    Lib(Lib),
    /// Write a short Markdown report of the held-out errors of every arc and grid
    Report {
        /// Markdown file to write
        #[arg(short = 'o', value_name = "FILE")]
        output: PathBuf,
        /// Name of the run in the report's title
        #[arg(long, value_name = "NAME", default_value = "unnamed")]
        run: String,
        #[command(flatten)]
        place: Place,
    },
    /// Check the held-out gate, the left-out arcs against the pending list, and the accuracy gates
    Pending {
        /// List of pending rows
        #[arg(long, value_name = "FILE", default_value = "signoff/pending")]
        pending: PathBuf,
        /// Sign-off configuration whose accuracy gates must not be eased
        #[arg(long, value_name = "FILE", default_value = "signoff/hulltab.toml")]
        config: PathBuf,
        #[command(flatten)]
        place: Place,
    },
    /// Simulate one point of an arc in every side state and print its delays and slews
    Probe(ProbeArgs),
    /// Measurements that chose the step rule, the pruning margin and the long-gate fault
    #[command(subcommand)]
    Study(Study),
    /// Write one batch deck for each side state and input edge of one point into DIR/decks/CELL/
    Deck(DeckArgs),
    /// Check each written rise_capacitance and fall_capacitance against the real pin
    Capacitance(CapacitanceArgs),
    /// Time each path with OpenSTA and in ngspice, and print each error and worst_error_pct
    Paths(PathsArgs),
    /// Compare each three_state_disable table with a second deck that pulls the released output
    Pull(PullArgs),
    /// Compare OpenSTA with ngspice on the data and enable arcs of three-state outputs
    Standin(StandinArgs),
    /// One ngspice worker of a pool, started by hulltab itself
    #[command(hide = true)]
    Worker {
        #[arg(long, value_name = "DIR")]
        run_dir: String,
        #[arg(long, value_name = "COMMAND", allow_hyphen_values = true)]
        init: Vec<String>,
    },
}

#[derive(Args)]
struct CharacterizeArgs {
    /// Cells of the kit, separated by commas
    #[arg(long, value_name = "CELL[,CELL...]", value_parser = cell_list)]
    cells: Cells,
    /// Dense grid points an axis before the kit's indices are merged, 2 to 100
    #[arg(long, value_name = "N", default_value_t = 50, value_parser = dense)]
    dense: usize,
    /// Held-out points an arc, 1 to the square of --dense
    #[arg(long, value_name = "N", default_value_t = 64, value_parser = fresh)]
    fresh: usize,
    /// Largest reduced table an axis, 2 to --dense
    #[arg(long, value_name = "N", default_value_t = 12, value_parser = largest)]
    largest: usize,
    /// Worker processes, 1 to 64 [default: the cores this process may use]
    #[arg(long, value_name = "N", value_parser = jobs)]
    jobs: Option<usize>,
    /// Score of a reduced table: its worst point or the sum over its points
    #[arg(long, value_enum, default_value_t = ObjectiveArg::Max)]
    objective: ObjectiveArg,
    /// Seed of the held-out points
    #[arg(long, value_name = "N", default_value_t = 1)]
    seed: u64,
    #[arg(long, value_name = "DIR", default_value = "decks", hide = true)]
    decks: PathBuf,
    #[arg(long, value_name = "FILE", default_value = "signoff/hulltab.limits.toml", hide = true)]
    limits: PathBuf,
    #[command(flatten)]
    place: Place,
}

#[derive(Args)]
struct RebuildArgs {
    /// Folder of the committed cell files
    #[arg(long, value_name = "DIR")]
    from: PathBuf,
    /// Folder of the rebuilt cell files
    #[arg(long, value_name = "DIR")]
    out: PathBuf,
    /// Cells to rebuild [default: every file of --from]
    #[arg(long, value_name = "CELL[,CELL...]", value_parser = cell_list)]
    cells: Option<Cells>,
    /// Worker processes, 1 to 64 [default: the cores this process may use]
    #[arg(long, value_name = "N", value_parser = jobs)]
    jobs: Option<usize>,
    /// List of pending rows, which must name every kit arc that a file lacks
    #[arg(long, value_name = "FILE", default_value = "signoff/pending")]
    pending: PathBuf,
    #[command(flatten)]
    place: Place,
}

#[derive(Args)]
struct ProbeArgs {
    /// The one cell to probe
    #[arg(long, value_name = "CELL", value_parser = one_cell)]
    cells: String,
    #[command(flatten)]
    point: Point,
    /// Take half the characteriser's largest time step
    #[arg(long)]
    halve_step: bool,
    #[command(flatten)]
    place: Place,
}

#[derive(Args)]
struct DeckArgs {
    /// Cell of the kit
    #[arg(long, value_name = "CELL")]
    cell: String,
    #[command(flatten)]
    point: Point,
    #[command(flatten)]
    place: Place,
}

#[derive(Args)]
struct Point {
    /// Arc as PIN-OUT, or its label such as S-Y:positive_unate for a binate input
    #[arg(long, value_name = "PIN-OUT")]
    arc: String,
    /// Input slew in ns, a positive finite number
    #[arg(long, value_name = "S", value_parser = positive, allow_negative_numbers = true)]
    slew: f64,
    /// Output load in pF, a positive finite number
    #[arg(long, value_name = "L", value_parser = positive, allow_negative_numbers = true)]
    load: f64,
}

#[derive(Args)]
struct CapacitanceArgs {
    /// Library whose pin capacitance is checked
    #[arg(long, value_name = "LIB")]
    lib: PathBuf,
    /// Cells of the library, separated by commas
    #[arg(long, value_name = "CELL[,CELL...]", value_parser = cell_list)]
    cells: Cells,
    /// Worker processes, 1 to 64
    #[arg(long, value_name = "N", default_value_t = 2, value_parser = jobs)]
    jobs: usize,
    #[command(flatten)]
    place: Place,
}

#[derive(Args)]
struct PathsArgs {
    /// Library that OpenSTA reads
    #[arg(long, value_name = "LIB")]
    lib: PathBuf,
    /// Description of the paths (TOML)
    #[arg(long, value_name = "FILE")]
    paths: PathBuf,
    /// Worker processes, 1 to 64 [default: the cores this process may use]
    #[arg(long, value_name = "N", value_parser = jobs)]
    jobs: Option<usize>,
    /// Split every stage error into its causes
    #[arg(long)]
    budget: bool,
    #[command(flatten)]
    place: Place,
}

#[derive(Args)]
struct PullArgs {
    /// Library whose disable tables are compared
    #[arg(long, value_name = "LIB")]
    lib: PathBuf,
    /// Cells of the library, separated by commas
    #[arg(long, value_name = "CELL[,CELL...]", value_parser = cell_list)]
    cells: Cells,
    /// ngspice processes at a time, 1 to 64
    #[arg(long, value_name = "N", default_value_t = 2, value_parser = jobs)]
    jobs: usize,
    #[arg(long, value_name = "FILE", default_value = "decks/pull.sp", hide = true)]
    deck: PathBuf,
    #[command(flatten)]
    place: Place,
}

#[derive(Args)]
struct StandinArgs {
    /// Library that OpenSTA reads
    #[arg(long, value_name = "LIB")]
    lib: PathBuf,
    /// Cells of the library, separated by commas
    #[arg(long, value_name = "CELL[,CELL...]", value_parser = cell_list)]
    cells: Cells,
    /// ngspice batch runs at a time, 1 to 64
    #[arg(long, value_name = "N", default_value_t = 2, value_parser = jobs)]
    jobs: usize,
    #[command(flatten)]
    place: Place,
}

#[derive(Subcommand)]
enum Study {
    /// Run each step rule and tolerance set at every kit point of every arc against a converged run
    Steps {
        /// Cells of the kit, separated by commas
        #[arg(long, value_name = "CELL[,CELL...]", value_parser = cell_list)]
        cells: Cells,
        /// Candidates as EDGE/DIVISOR,reltol=R,trtol=T separated by ; [default: the twelve of the study]
        #[arg(long, value_name = "RULE;RULE...", value_parser = rule_list)]
        rules: Option<Rules>,
        #[command(flatten)]
        common: StudyArgs,
    },
    /// Prune the side states on the kit points at each margin and compare with the whole dense grid
    Prune {
        /// Cells of the kit, separated by commas
        #[arg(long, value_name = "CELL[,CELL...]", value_parser = cell_list)]
        cells: Cells,
        /// Dense grid points an axis before the kit's indices are merged, 2 to 100
        #[arg(long, value_name = "N", default_value_t = 20, value_parser = dense)]
        dense: usize,
        /// Margins in units of the bound, each a finite number of at least 0
        /// [default: 0,0.02,0.05,0.1,0.25,0.5,1]
        #[arg(long, value_name = "M,M...", value_parser = margin_list, allow_negative_numbers = true)]
        margins: Option<Margins>,
        #[command(flatten)]
        common: StudyArgs,
    },
    /// Double each transistor's length in turn and print the largest change of a worst-state figure
    LongGate {
        /// Cell of the kit
        #[arg(long, value_name = "CELL")]
        cell: String,
        #[command(flatten)]
        common: StudyArgs,
    },
}

#[derive(Args)]
struct StudyArgs {
    /// Worker processes, 1 to 64 [default: the cores this process may use]
    #[arg(long, value_name = "N", value_parser = jobs)]
    jobs: Option<usize>,
    /// Also write the printed table to FILE
    #[arg(short = 'o', value_name = "FILE")]
    output: Option<PathBuf>,
    #[command(flatten)]
    place: Place,
}

#[derive(Subcommand)]
enum Lib {
    /// Parse, write, parse the text again and compare every group, attribute and table value
    Roundtrip {
        /// Liberty file to read
        #[arg(value_name = "IN")]
        input: PathBuf,
        /// Also write the text to OUT
        #[arg(short = 'o', value_name = "OUT")]
        output: Option<PathBuf>,
    },
    /// Set one simple attribute of the group at PATH, or add it
    #[command(long_about = SET_HELP)]
    Set {
        /// Liberty file to read
        #[arg(value_name = "IN")]
        input: PathBuf,
        /// Group such as cell(NAME)/pin(Y)/timing()[0], or . for the library
        #[arg(value_name = "PATH")]
        path: String,
        /// Simple attribute of that group
        #[arg(value_name = "ATTRIBUTE")]
        attribute: String,
        /// New value; one that begins with a hyphen and is not a number follows --
        #[arg(value_name = "VALUE", allow_negative_numbers = true)]
        value: String,
        /// Liberty file to write
        #[arg(short = 'o', value_name = "OUT")]
        output: PathBuf,
    },
    /// Join libraries whose headers agree exactly; a cell that appears twice is refused
    Merge {
        /// Liberty files to read, in order
        #[arg(value_name = "IN", required = true)]
        inputs: Vec<PathBuf>,
        /// Liberty file to write
        #[arg(short = 'o', value_name = "OUT")]
        output: PathBuf,
    },
    /// Keep the header and the listed cells; an unknown cell is refused
    Subset {
        /// Liberty file to read
        #[arg(value_name = "IN")]
        input: PathBuf,
        /// Cells to keep, separated by commas
        #[arg(long, value_name = "CELL[,CELL...]", value_parser = cell_list)]
        cells: Cells,
        /// Liberty file to write
        #[arg(short = 'o', value_name = "OUT")]
        output: PathBuf,
    },
    /// Multiply the values of one quantity by F
    #[command(long_about = SCALE_HELP)]
    Scale {
        /// Liberty file to read
        #[arg(value_name = "IN")]
        input: PathBuf,
        /// delay, transition, capacitance or power
        #[arg(long, value_name = "Q")]
        quantity: String,
        /// Factor, a positive finite number
        #[arg(long, value_name = "F", allow_negative_numbers = true)]
        factor: String,
        /// Liberty file to write
        #[arg(short = 'o', value_name = "OUT")]
        output: PathBuf,
    },
}

#[derive(Clone, Copy, ValueEnum)]
enum ObjectiveArg {
    Max,
    Sum,
}

#[derive(Clone)]
struct Cells(Vec<String>);

#[derive(Clone)]
struct Rules(Vec<StepCandidate>);

#[derive(Clone)]
struct Margins(Vec<f64>);

// VALUE CHECKS

fn whole(text: &str) -> Result<usize, String> {
    text.parse().map_err(|_| format!("{text} is not a whole number"))
}

fn dense(text: &str) -> Result<usize, String> {
    match whole(text)? {
        value @ DENSE_LEAST..=DENSE_MOST => Ok(value),
        _ => Err(format!("the dense grid takes {DENSE_LEAST} to {DENSE_MOST} points an axis")),
    }
}

fn largest(text: &str) -> Result<usize, String> {
    match whole(text)? {
        value if value >= LARGEST_LEAST => Ok(value),
        _ => Err(format!("a reduced table has at least {LARGEST_LEAST} indices an axis")),
    }
}

fn fresh(text: &str) -> Result<usize, String> {
    match whole(text)? {
        0 => Err("at least 1 held-out point an arc".to_string()),
        value => Ok(value),
    }
}

fn jobs(text: &str) -> Result<usize, String> {
    match whole(text)? {
        value @ 1..=JOBS_MOST => Ok(value),
        _ => Err(format!("a pool takes 1 to {JOBS_MOST} workers")),
    }
}

fn positive(text: &str) -> Result<f64, String> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
        _ => Err(format!("{text} is not a positive finite number")),
    }
}

fn cell_list(text: &str) -> Result<Cells, String> {
    let cells: Vec<String> =
        text.split(',').map(str::trim).filter(|cell| !cell.is_empty()).map(str::to_string).collect();
    if cells.is_empty() {
        return Err("names no cell".to_string());
    }
    Ok(Cells(cells))
}

fn one_cell(text: &str) -> Result<String, String> {
    match <[String; 1]>::try_from(cell_list(text)?.0) {
        Ok([cell]) => Ok(cell),
        Err(cells) => Err(format!("names {} cells, and probe takes one", cells.len())),
    }
}

fn rule_list(text: &str) -> Result<Rules, String> {
    text.split(';').map(StepCandidate::parse).collect::<Result<Vec<_>, String>>().map(Rules)
}

fn margin_list(text: &str) -> Result<Margins, String> {
    let margin = |item: &str| match item.trim().parse::<f64>() {
        Ok(value) if value.is_finite() && value >= 0.0 => Ok(value),
        _ => Err(format!("margin {item:?} is not a finite number of at least 0")),
    };
    text.split(',').map(margin).collect::<Result<Vec<_>, String>>().map(Margins)
}

/// Refuses settings that only fail together, as clap refuses a single bad value.
fn check_grid(args: &CharacterizeArgs) -> Result<(), clap::Error> {
    let refuse = |message: String| {
        let mut command = Cli::command();
        command.build();
        let characterize = command.find_subcommand_mut("characterize").expect("characterize is a command");
        Err(characterize.error(ErrorKind::ValueValidation, message))
    };
    if args.largest > args.dense {
        return refuse(format!(
            "--largest {} exceeds --dense {}: the reduced table is chosen from the dense grid, so at most {}",
            args.largest, args.dense, args.dense
        ));
    }
    let points = args.dense * args.dense;
    if args.fresh > points {
        return refuse(format!(
            "--fresh {} exceeds the {points} points of the {} by {} dense grid that it checks",
            args.fresh, args.dense, args.dense
        ));
    }
    Ok(())
}

// COMMANDS

fn cores() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1).min(JOBS_MOST)
}

fn this_exe() -> Result<PathBuf, String> {
    std::env::current_exe().map_err(|error| error.to_string())
}

/// Settings of a probe or a hand deck: one cell at one point, with the project's decks and limits.
fn probe_settings(place: Place, cell: &str) -> Result<Settings, String> {
    Ok(Settings {
        corner: place.corner,
        cells: vec![cell.to_string()],
        dense: 2,
        fresh: 1,
        largest: 12,
        jobs: 1,
        objective: Objective::Max,
        seed: 1,
        decks: PathBuf::from("decks"),
        limits_file: PathBuf::from("signoff/hulltab.limits.toml"),
        exe: this_exe()?,
        build: place.build,
    })
}

fn run(command: Command) -> Result<(), String> {
    match command {
        Command::Netlist { cells, place } => write_netlists(&place.build, &place.corner, &cells.0),
        Command::Characterize(args) => {
            let settings = Settings {
                corner: args.place.corner,
                cells: args.cells.0,
                dense: args.dense,
                fresh: args.fresh,
                largest: args.largest,
                jobs: args.jobs.unwrap_or_else(cores),
                objective: match args.objective {
                    ObjectiveArg::Max => Objective::Max,
                    ObjectiveArg::Sum => Objective::Sum,
                },
                seed: args.seed,
                decks: args.decks,
                limits_file: args.limits,
                exe: this_exe()?,
                build: args.place.build,
            };
            for report in &characterize(&settings)? {
                println!("{}", hulltab::report::cell_summary(report));
            }
            Ok(())
        }
        Command::Rebuild(args) => {
            let cells = match args.cells {
                Some(cells) => cells.0,
                None => committed_cells(&args.from)?,
            };
            let jobs = args.jobs.unwrap_or_else(cores);
            let settings =
                Settings { cells, ..Settings::release(args.place.corner, args.place.build, this_exe()?, jobs) };
            for cell in rebuild(&settings, &args.from, &args.out, &args.pending)? {
                println!("{}", cell.summary());
            }
            Ok(())
        }
        Command::Deck(args) => {
            let point = args.point;
            let settings = probe_settings(args.place, &args.cell)?;
            for path in hulltab::characterize::write_decks(&settings, &args.cell, &point.arc, point.slew, point.load)? {
                println!("{}", path.display());
            }
            Ok(())
        }
        Command::Capacitance(args) => capacitance(args),
        Command::Pull(args) => pull(args),
        Command::Probe(args) => {
            let cell = args.cells;
            let settings = probe_settings(args.place, &cell)?;
            let mut request =
                hulltab::characterize::ProbeRequest::at(&args.point.arc, args.point.slew, args.point.load);
            if args.halve_step {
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
        Command::Study(study) => run_study(study),
        Command::Paths(args) => {
            let options = hulltab::paths::Options {
                library: args.lib,
                description: args.paths,
                corner: args.place.corner,
                build: args.place.build,
                jobs: args.jobs.unwrap_or_else(cores),
                exe: this_exe()?,
                decks: PathBuf::from("decks"),
                script: PathBuf::from("sta/paths.tcl"),
                budget: args.budget,
            };
            for line in hulltab::paths::run(&options)?.lines() {
                println!("{line}");
            }
            Ok(())
        }
        Command::Standin(args) => {
            let options = hulltab::standin::Options {
                library: args.lib,
                cells: args.cells.0,
                corner: args.place.corner,
                build: args.place.build,
                jobs: args.jobs,
                script: PathBuf::from("sta/dcalc.tcl"),
                template: PathBuf::from("decks/standin.sp"),
                limits: PathBuf::from("signoff/hulltab.limits.toml"),
            };
            let summary = hulltab::standin::run(&options)?;
            for line in summary.lines() {
                println!("{line}");
            }
            summary.verdict()
        }
        Command::Lib(verb) => lib_command(verb),
        Command::Report { output, run, place } => {
            hulltab::report::write_report(&place.build, &place.corner, &run, &output)
        }
        Command::Pending { pending, config, place } => {
            hulltab::report::check_pending(&place.build, &place.corner, &pending, &config)
        }
        Command::Worker { run_dir, init } => {
            let mut words = vec!["--run-dir".to_string(), run_dir];
            for line in init {
                words.extend(["--init".to_string(), line]);
            }
            match hulltab::spice::worker::worker_main(&words) {
                0 => Ok(()),
                code => Err(format!("worker exited with {code}")),
            }
        }
    }
}

fn capacitance(args: CapacitanceArgs) -> Result<(), String> {
    let mut settings = probe_settings(args.place, &args.cells.0[0])?;
    settings.cells = args.cells.0;
    settings.jobs = args.jobs;
    let checks = hulltab::characterize::check_capacitance(&settings, &args.lib)?;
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

fn pull(args: PullArgs) -> Result<(), String> {
    let options = hulltab::pull::Options {
        library: args.lib,
        cells: args.cells.0,
        corner: args.place.corner,
        build: args.place.build,
        jobs: args.jobs,
        template: args.deck,
        exe: this_exe()?,
    };
    let summary = hulltab::pull::run(&options)?;
    for line in summary.lines() {
        println!("{line}");
    }
    match summary.misses() {
        0 => Ok(()),
        misses => Err(format!(
            "{misses} of {} disable delays lie outside the second deck's tolerance",
            summary.outcomes.len()
        )),
    }
}

fn run_study(study: Study) -> Result<(), String> {
    let common = match &study {
        Study::Steps { common, .. } | Study::Prune { common, .. } | Study::LongGate { common, .. } => common,
    };
    let jobs = common.jobs.unwrap_or_else(cores);
    let output = common.output.clone();
    let mut settings = Settings::release(common.place.corner.clone(), common.place.build.clone(), this_exe()?, jobs);
    let text = match study {
        Study::LongGate { cell, .. } => {
            settings.cells = vec![cell.clone()];
            write_netlists(&settings.build, &settings.corner, &settings.cells)?;
            let study = hulltab::characterize::long_gate_study(&settings, &cell)?;
            hulltab::characterize::long_gate_table(&study)
        }
        Study::Steps { cells, rules, .. } => {
            settings.cells = cells.0;
            let candidates = match rules {
                Some(rules) => rules.0,
                None => rule_list(&STEP_CANDIDATES.join(";"))?.0,
            };
            write_netlists(&settings.build, &settings.corner, &settings.cells)?;
            let rows = hulltab::characterize::step_study(&settings, &candidates)?;
            hulltab::characterize::study_table(&rows, STEP_LIMIT)
        }
        Study::Prune { cells, dense, margins, .. } => {
            settings.cells = cells.0;
            settings.dense = dense;
            let margins = margins.map_or(PRUNE_MARGINS.to_vec(), |margins| margins.0);
            write_netlists(&settings.build, &settings.corner, &settings.cells)?;
            let study = hulltab::characterize::prune_study(&settings, &margins)?;
            hulltab::characterize::prune_table(&study, PRUNE_LIMIT)
        }
    };
    print!("{text}");
    if let Some(path) = output {
        hulltab::liberty::write::write_file_atomic(&path, &text)
            .map_err(|error| format!("{}: {error}", path.display()))?;
    }
    Ok(())
}

fn lib_command(verb: Lib) -> Result<(), String> {
    use hulltab::liberty::command;

    let summary = match verb {
        Lib::Roundtrip { input, output } => command::roundtrip(&input, output.as_deref())?,
        Lib::Set { input, path, attribute, value, output } => command::set(&input, &path, &attribute, &value, &output)?,
        Lib::Merge { inputs, output } => {
            let inputs: Vec<&std::path::Path> = inputs.iter().map(PathBuf::as_path).collect();
            command::merge_files(&inputs, &output)?
        }
        Lib::Subset { input, cells, output } => command::subset_file(&input, &cells.0, &output)?,
        Lib::Scale { input, quantity, factor, output } => command::scale_file(&input, &quantity, &factor, &output)?,
    };
    println!("{summary}");
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    if let Command::Characterize(args) = &cli.command {
        if let Err(error) = check_grid(args) {
            error.exit();
        }
    }
    if !matches!(cli.command, Command::Worker { .. }) {
        hulltab::progress::start_clock();
        if let Err(message) = hulltab::cleanup::install() {
            eprintln!("hulltab: {message}");
            return ExitCode::FAILURE;
        }
    }
    match run(cli.command) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("hulltab: {message}");
            ExitCode::FAILURE
        }
    }
}
