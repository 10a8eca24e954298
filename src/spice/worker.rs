use std::fs::{self, File, OpenOptions};
use std::io::{BufRead, BufReader, Write};
use std::os::fd::{AsRawFd, FromRawFd};
use std::path::PathBuf;

use serde::{Deserialize, Serialize};

use super::ffi;
use super::session::Session;
use super::{Circuit, Point, PointError, PointResult};

/// Exit code of a worker whose ngspice asked to exit.
pub const EXIT_NGSPICE: i32 = 3;

// PROTOCOL

#[derive(Debug, Serialize, Deserialize)]
pub enum Request {
    Load(Circuit),
    Run { id: u64, point: Point, max_points: usize },
}

#[derive(Debug, Serialize, Deserialize)]
pub enum Reply {
    Ready { version: String },
    Failed(String),
    Done { id: u64, result: PointResult, points: usize, cpu_seconds: f64 },
}

struct Options {
    run_dir: PathBuf,
    init: Vec<String>,
}

fn parse(args: &[String]) -> Result<Options, String> {
    let mut run_dir = None;
    let mut init = Vec::new();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--run-dir" => run_dir = Some(PathBuf::from(rest.next().ok_or("--run-dir needs a folder")?)),
            "--init" => init.push(rest.next().ok_or("--init needs a command")?.clone()),
            other => return Err(format!("unknown worker argument {other}")),
        }
    }
    let run_dir = run_dir.ok_or("worker needs --run-dir")?;
    Ok(Options { run_dir, init })
}

fn send(channel: &mut File, reply: &Reply) -> Result<(), String> {
    let mut line = serde_json::to_string(reply).map_err(|error| error.to_string())?;
    line.push('\n');
    channel.write_all(line.as_bytes()).map_err(|error| format!("protocol channel: {error}"))
}

/// Entry of `hulltab worker --run-dir DIR [--init COMMAND]...`.
pub fn worker_main(args: &[String]) -> i32 {
    let options = match parse(args) {
        Ok(options) => options,
        Err(message) => {
            eprintln!("hulltab worker: {message}");
            return 2;
        }
    };

    // RUN FOLDER AND CHANNELS
    if let Err(error) = fs::create_dir_all(&options.run_dir).and_then(|_| std::env::set_current_dir(&options.run_dir)) {
        eprintln!("hulltab worker: {}: {error}", options.run_dir.display());
        return 2;
    }
    std::env::set_var("OMP_NUM_THREADS", "1");
    let log = match OpenOptions::new().create(true).append(true).open("ngspice.log") {
        Ok(log) => log,
        Err(error) => {
            eprintln!("hulltab worker: ngspice.log: {error}");
            return 2;
        }
    };

    // ngspice and the models print straight to fd 1 and 2, so the protocol moves to a
    // private copy of stdout and both standard streams go to the log.
    let _ = std::io::stdout().flush();
    let mut channel = unsafe {
        let private = ffi::dup(1);
        if private < 0 || ffi::dup2(log.as_raw_fd(), 1) < 0 || ffi::dup2(log.as_raw_fd(), 2) < 0 {
            eprintln!("hulltab worker: cannot move the standard streams");
            return 2;
        }
        File::from_raw_fd(private)
    };

    let mut session = match Session::new(&options.init) {
        Ok(session) => session,
        Err(message) => {
            let _ = send(&mut channel, &Reply::Failed(message));
            return 2;
        }
    };
    let version = match session.version() {
        Ok(version) => version,
        Err(message) => {
            let _ = send(&mut channel, &Reply::Failed(message));
            return 2;
        }
    };
    if send(&mut channel, &Reply::Ready { version }).is_err() {
        return 2;
    }

    // SERVE
    let mut load_error: Option<String> = None;
    for line in BufReader::new(std::io::stdin().lock()).lines() {
        let Ok(line) = line else { return 2 };
        if line.trim().is_empty() {
            continue;
        }
        let request: Request = match serde_json::from_str(&line) {
            Ok(request) => request,
            Err(error) => {
                let _ = send(&mut channel, &Reply::Failed(format!("garbled request: {error}")));
                return 2;
            }
        };
        match request {
            Request::Load(circuit) => {
                if session.loaded() != Some(&circuit) {
                    load_error = session.load(&circuit).err();
                }
            }
            Request::Run { id, point, max_points } => {
                let started = ffi::process_cpu_seconds();
                let result = match &load_error {
                    Some(message) => Err(PointError::Rejected(format!("circuit rejected: {message}"))),
                    None => session.run(&point, max_points),
                };
                let cpu_seconds = ffi::process_cpu_seconds() - started;

                // Exit without a reply once ngspice has asked to exit. The pool then tries the point
                // again on a fresh worker and never caches it.
                if session.exited() {
                    eprintln!("hulltab worker: ngspice asked to exit during point {id}");
                    return EXIT_NGSPICE;
                }
                let reply = Reply::Done { id, result, points: session.last_points(), cpu_seconds };
                if send(&mut channel, &reply).is_err() {
                    return 2;
                }
            }
        }
        if session.exited() {
            return EXIT_NGSPICE;
        }
    }
    0
}
