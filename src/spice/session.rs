use std::collections::VecDeque;
use std::ffi::{CStr, CString};
use std::os::raw::{c_char, c_int, c_void};
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::Mutex;

use crate::measure::{self, MeasureError, Waveform};

use super::ffi;
use super::{Circuit, Point, PointError, PointResult};

const KEPT_LINES: usize = 400;
const MESSAGE_LINES: usize = 30;

// CALLBACK STATE

struct Shared {
    lines: VecDeque<String>,
    command_lines: Vec<String>,
    exit: Option<String>,
    data_points: usize,
    background: bool,
}

static SHARED: Mutex<Shared> = Mutex::new(Shared {
    lines: VecDeque::new(),
    command_lines: Vec::new(),
    exit: None,
    data_points: 0,
    background: false,
});

static STARTED: AtomicBool = AtomicBool::new(false);

fn shared() -> std::sync::MutexGuard<'static, Shared> {
    SHARED.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

unsafe fn text(pointer: *const c_char) -> String {
    if pointer.is_null() {
        return String::new();
    }
    CStr::from_ptr(pointer).to_string_lossy().into_owned()
}

extern "C" fn on_char(line: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    let line = unsafe { text(line) };
    eprintln!("{line}");
    let mut state = shared();
    if state.lines.len() == KEPT_LINES {
        state.lines.pop_front();
    }
    state.lines.push_back(line.clone());
    state.command_lines.push(line);
    0
}

extern "C" fn on_stat(_status: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

extern "C" fn on_exit(status: c_int, unload: bool, quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    let reason = if quit { "quit" } else { "error" };
    let message = format!("ngspice requested exit on {reason} (status {status}, unload {unload})");
    eprintln!("{message}");
    shared().exit = Some(message);
    0
}

extern "C" fn on_data(_values: *mut ffi::VecValuesAll, _count: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    shared().data_points += 1;
    0
}

extern "C" fn on_init_data(_info: *mut ffi::VecInfoAll, _id: c_int, _user: *mut c_void) -> c_int {
    shared().data_points = 0;
    0
}

extern "C" fn on_background(running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    shared().background = running;
    0
}

// MESSAGES

fn is_error_line(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    lower.contains("error")
        || lower.contains("aborted")
        || lower.contains("too small")
        || lower.contains("singular")
        || lower.contains("no such")
        || lower.contains("unknown")
        || lower.contains("could not find")
        || lower.contains("unable to find")
}

fn strip_stream(line: &str) -> &str {
    line.strip_prefix("stderr ").or_else(|| line.strip_prefix("stdout ")).unwrap_or(line)
}

fn error_text(lines: &[String]) -> Option<String> {
    let errors: Vec<&str> = lines.iter().filter(|line| is_error_line(line)).map(|line| strip_stream(line)).collect();
    if errors.is_empty() {
        None
    } else {
        Some(errors.join("\n"))
    }
}

/// Exactly the commands that ngspice runs for a point, in order.
pub fn point_commands(point: &Point) -> Vec<String> {
    let mut commands = point.alters.clone();
    commands.push(format!("tran {:e} {:e} 0 {:e}", point.step, point.stop, point.max_step));
    commands
}

// SESSION

pub struct Session {
    loaded: Option<Circuit>,
    last_points: usize,
}

impl Session {
    pub fn new(init: &[String]) -> Result<Session, String> {
        if STARTED.swap(true, Ordering::SeqCst) {
            return Err("an ngspice session already exists in this process".into());
        }
        let status = unsafe {
            ffi::ngSpice_Init(
                Some(on_char),
                Some(on_stat),
                Some(on_exit),
                Some(on_data),
                Some(on_init_data),
                Some(on_background),
                std::ptr::null_mut(),
            )
        };
        if status != 0 {
            return Err(format!("ngSpice_Init returned {status}"));
        }
        let mut session = Session { loaded: None, last_points: 0 };
        session.command("set num_threads=1")?;
        for line in init {
            session.command(line)?;
        }
        Ok(session)
    }

    /// Runs one command and fails with ngspice's own text when it reports an error.
    pub fn command(&mut self, command: &str) -> Result<Vec<String>, String> {
        let lines = self.raw_command(command)?;
        match error_text(&lines) {
            Some(errors) => Err(format!("{command}: {errors}")),
            None => Ok(lines),
        }
    }

    fn raw_command(&mut self, command: &str) -> Result<Vec<String>, String> {
        self.check_exit()?;
        let line = CString::new(command).map_err(|_| format!("command contains a NUL byte: {command}"))?;
        shared().command_lines.clear();
        let status = unsafe { ffi::ngSpice_Command(line.as_ptr() as *mut c_char) };
        let lines = std::mem::take(&mut shared().command_lines);
        self.check_exit()?;
        if status != 0 {
            return Err(format!("{command}: ngspice returned {status}\n{}", lines.join("\n")));
        }
        Ok(lines)
    }

    fn check_exit(&self) -> Result<(), String> {
        let exit = shared().exit.clone();
        match exit {
            Some(message) => Err(format!("{message}\n{}", self.tail())),
            None => Ok(()),
        }
    }

    /// True once ngspice has asked to exit; the process must not use the library again.
    pub fn exited(&self) -> bool {
        shared().exit.is_some()
    }

    /// The last lines ngspice printed, for error messages.
    pub fn tail(&self) -> String {
        let state = shared();
        let skip = state.lines.len().saturating_sub(MESSAGE_LINES);
        state.lines.iter().skip(skip).cloned().collect::<Vec<_>>().join("\n")
    }

    /// The version line that ngspice prints; it enters every cache key, so a missing one fails.
    pub fn version(&mut self) -> Result<String, String> {
        let lines = self.raw_command("version -s")?;
        lines
            .iter()
            .map(|line| strip_stream(line).trim())
            .find(|line| line.contains("ngspice"))
            .map(|line| line.trim_start_matches('*').trim().to_string())
            .ok_or_else(|| format!("ngspice printed no version line: {}", lines.join(" ")))
    }

    pub fn loaded(&self) -> Option<&Circuit> {
        self.loaded.as_ref()
    }

    /// Accepted time points of the last transient.
    pub fn last_points(&self) -> usize {
        self.last_points
    }

    pub fn load(&mut self, circuit: &Circuit) -> Result<(), String> {
        if self.loaded.take().is_some() {
            self.command("destroy all")?;
            self.command("remcirc")?;
        }

        let mut lines: Vec<String> = circuit.text.lines().map(str::to_string).collect();
        let ends = lines
            .iter()
            .rev()
            .find(|line| !line.trim().is_empty())
            .map(|line| line.trim().eq_ignore_ascii_case(".end"))
            .unwrap_or(false);
        if !ends {
            lines.push(".end".into());
        }
        let owned: Vec<CString> = lines
            .iter()
            .map(|line| CString::new(line.as_str()).map_err(|_| format!("{}: line contains a NUL byte", circuit.name)))
            .collect::<Result<_, _>>()?;
        let mut pointers: Vec<*mut c_char> = owned.iter().map(|line| line.as_ptr() as *mut c_char).collect();
        pointers.push(std::ptr::null_mut());

        self.check_exit()?;
        shared().command_lines.clear();
        let status = unsafe { ffi::ngSpice_Circ(pointers.as_mut_ptr()) };
        let output = std::mem::take(&mut shared().command_lines);
        self.check_exit()?;
        if status != 0 {
            return Err(format!("{}: ngSpice_Circ returned {status}\n{}", circuit.name, output.join("\n")));
        }
        if let Some(errors) = error_text(&output) {
            let _ = self.raw_command("remcirc");
            return Err(format!("{}: {errors}", circuit.name));
        }
        self.loaded = Some(circuit.clone());
        Ok(())
    }

    pub fn run(&mut self, point: &Point, max_points: usize) -> PointResult {
        if self.loaded.is_none() {
            return Err(PointError::Rejected("no circuit loaded".into()));
        }
        self.last_points = 0;
        let result = self.simulate(point, max_points);
        let cleanup = self.raw_command("destroy all");

        // an exit request ends the worker
        if let Some(message) = shared().exit.clone() {
            return Err(PointError::WorkerExit(message));
        }
        match (result, cleanup) {
            (Err(error), _) => Err(error),
            (Ok(_), Err(message)) => Err(PointError::Rejected(message)),
            (Ok(figures), Ok(_)) => Ok(figures),
        }
    }

    fn simulate(&mut self, point: &Point, max_points: usize) -> PointResult {
        let commands = point_commands(point);
        let (alters, tran) = commands.split_at(commands.len() - 1);
        for alter in alters {
            self.command(alter).map_err(PointError::Rejected)?;
        }

        // The breakpoint pauses the transient at the first point past the limit.
        self.command("delete all").map_err(PointError::Rejected)?;
        self.command(&format!("stop after {}", max_points + 1)).map_err(PointError::Rejected)?;
        let mut output = self.raw_command(&tran[0]).map_err(PointError::Rejected)?;

        // A breakpoint met on the last point of a transient leaves ngspice's stop flag set,
        // and the next transient pauses at its start without a met condition. That flag is
        // consumed by the pause, so the transient is run once more.
        let stale = |lines: &[String]| {
            lines.iter().any(|line| line.contains("pause requested"))
                && !lines.iter().any(|line| line.contains("condition met"))
        };
        if stale(&output) {
            let _ = self.raw_command("destroy all");
            output = self.raw_command(&tran[0]).map_err(PointError::Rejected)?;
            if stale(&output) {
                return Err(PointError::Rejected(format!("{} paused twice without a met breakpoint", tran[0])));
            }
        }
        let _ = self.raw_command("delete all");

        let time = read_vector("time");
        self.last_points = time.as_ref().map(Vec::len).unwrap_or(0);
        let paused = output.iter().any(|line| line.contains("condition met: stop"));
        if paused || self.last_points > max_points {
            return Err(PointError::CountLimit(format!(
                "transient needs more than {max_points} accepted time points (stopped at {:e} s of {:e} s)",
                time.as_ref().and_then(|time| time.last().copied()).unwrap_or(0.0),
                point.stop
            )));
        }
        if let Some(errors) = error_text(&output) {
            return Err(PointError::Rejected(errors));
        }
        let time =
            time.ok_or_else(|| PointError::Rejected(format!("no time vector after {}\n{}", tran[0], self.tail())))?;
        let reached = time.last().copied().unwrap_or(0.0);
        if reached < point.stop * (1.0 - 1e-9) {
            return Err(PointError::Rejected(format!(
                "transient ended at {reached:e} s before {:e} s\n{}",
                point.stop,
                self.tail()
            )));
        }

        let vectors = |name: &str| -> Option<Waveform> {
            let values = read_vector(name)?;
            if values.len() != time.len() {
                return None;
            }
            Some(Waveform { time: time.clone(), values })
        };
        measure::measure(&point.measurement, &vectors, point.stop).map_err(|error| match error {
            MeasureError::Unsettled(message) => PointError::Unsettled(message),
            MeasureError::Failed(message) => PointError::Measure(message),
        })
    }
}

fn read_vector(name: &str) -> Option<Vec<f64>> {
    let name = CString::new(name).ok()?;
    unsafe {
        let info = ffi::ngGet_Vec_Info(name.as_ptr() as *mut c_char);
        if info.is_null() {
            return None;
        }
        let info = &*info;
        if info.real_data.is_null() || info.length < 0 {
            return None;
        }
        Some(std::slice::from_raw_parts(info.real_data, info.length as usize).to_vec())
    }
}
