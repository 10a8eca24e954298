use std::io::{IsTerminal, Write};
use std::sync::OnceLock;
use std::time::{Duration, Instant};

/// A line in a log needs at least this many transients done since the last one, so a set of
/// a few transients prints only its first and last lines.
pub const LEAST_STEP: usize = 10;

static STARTED: OnceLock<Instant> = OnceLock::new();

/// Marks the start of the command that the progress times; later calls keep the first mark.
pub fn start_clock() -> Instant {
    *STARTED.get_or_init(Instant::now)
}

// COUNTS OF ONE SET

/// Transients of one set (a cell, or a file of paths) as the pool queues and ends them. Each
/// method returns the line that a log should receive, if any.
#[derive(Clone, Debug)]
pub struct Meter {
    label: String,
    total: usize,
    done: usize,
    hits: usize,
    shown: Option<usize>, // done at the last line given to a log
    over: bool,
}

impl Meter {
    pub fn new(label: &str) -> Meter {
        Meter { label: label.to_string(), total: 0, done: 0, hits: 0, shown: None, over: false }
    }

    /// Adds queued transients to the total. The first ones give the opening line.
    pub fn queue(&mut self, count: usize, elapsed: Duration) -> Option<String> {
        if count == 0 {
            return None;
        }
        self.total += count;
        if self.shown.is_some() {
            return None;
        }
        self.shown = Some(self.done);
        Some(self.line(elapsed))
    }

    /// Counts transients that ended, `hits` of them read from the cache. A line is due when
    /// another tenth of the total (and LEAST_STEP at least) is done since the last line, and
    /// the first time the count passes the total. Reaching the total exactly is left to the
    /// closing line, because more may be queued.
    pub fn finish(&mut self, count: usize, hits: usize, elapsed: Duration) -> Option<String> {
        if count == 0 {
            return None;
        }
        self.done += count;
        self.hits += hits.min(count);
        let since = self.done - self.shown.unwrap_or(0);
        let step = self.total.div_ceil(10).max(LEAST_STEP);
        let first_over = self.done > self.total && !self.over;
        self.over |= first_over;
        if first_over || (self.done != self.total && since >= step) {
            self.shown = Some(self.done);
            return Some(self.line(elapsed));
        }
        None
    }

    /// The line of the set as it stands, which a terminal redraws.
    pub fn line(&self, elapsed: Duration) -> String {
        format!("{}: {}, at {}", self.label, self.counts(), clock(elapsed))
    }

    /// The closing line of the set.
    pub fn last_line(&self, elapsed: Duration) -> String {
        if self.total == 0 && self.done == 0 {
            return format!("{}: nothing to run, at {}", self.label, clock(elapsed));
        }
        format!("{}: finished, {}, at {}", self.label, self.counts(), clock(elapsed))
    }

    fn counts(&self) -> String {
        let mut text = format!("{} of {} transients", grouped(self.done), grouped(self.total));
        if self.done > self.total {
            text.push_str(&format!(", {} more than counted", grouped(self.done - self.total)));
        } else if self.done < self.total {
            text.push_str(&format!(" ({} %)", self.done * 100 / self.total));
        }
        text.push_str(&format!(", {} from the cache", grouped(self.hits)));
        text
    }
}

/// Wall time for the reader: seconds, then minutes and seconds, then hours and minutes.
pub fn clock(elapsed: Duration) -> String {
    let seconds = elapsed.as_secs();
    match seconds {
        0..=59 => format!("{seconds} s"),
        60..=3599 => format!("{} min {:02} s", seconds / 60, seconds % 60),
        _ => format!("{} h {:02} min", seconds / 3600, seconds % 3600 / 60),
    }
}

/// A count with a comma between thousands (22,262).
pub fn grouped(number: usize) -> String {
    let digits = number.to_string();
    let mut text = String::new();
    for (index, digit) in digits.chars().enumerate() {
        if index > 0 && (digits.len() - index).is_multiple_of(3) {
            text.push(',');
        }
        text.push(digit);
    }
    text
}

// OUTPUT

/// Writes the meter of the open set: every line that a log is due, or on a terminal one line
/// redrawn in place at each change. Nothing is written while no set is open.
pub struct Progress {
    sink: Box<dyn Write + Send>,
    terminal: bool,
    meter: Option<Meter>,
    width: usize, // characters of the line on the terminal, 0 after a newline
}

impl Progress {
    pub fn new(sink: Box<dyn Write + Send>, terminal: bool) -> Progress {
        Progress { sink, terminal, meter: None, width: 0 }
    }

    /// Progress on stderr, redrawn in place when stderr is a terminal.
    pub fn stderr() -> Progress {
        let terminal = std::io::stderr().is_terminal();
        Progress::new(Box::new(Console), terminal)
    }

    /// Opens a set under `label`, closing any set still open.
    pub fn begin(&mut self, label: &str) {
        self.end();
        self.meter = Some(Meter::new(label));
    }

    pub fn queue(&mut self, count: usize) {
        let elapsed = start_clock().elapsed();
        let Some(meter) = self.meter.as_mut().filter(|_| count > 0) else { return };
        let line = meter.queue(count, elapsed);
        self.show(line, elapsed);
    }

    pub fn finish(&mut self, count: usize, hits: usize) {
        let elapsed = start_clock().elapsed();
        let Some(meter) = self.meter.as_mut().filter(|_| count > 0) else { return };
        let line = meter.finish(count, hits, elapsed);
        self.show(line, elapsed);
    }

    /// Writes the closing line of the open set, if any.
    pub fn end(&mut self) {
        let Some(meter) = self.meter.take() else { return };
        let line = meter.last_line(start_clock().elapsed());
        self.draw(&line);
        let _ = writeln!(self.sink);
        let _ = self.sink.flush();
        self.width = 0;
    }

    fn show(&mut self, line: Option<String>, elapsed: Duration) {
        if self.terminal {
            let Some(meter) = &self.meter else { return };
            let current = meter.line(elapsed);
            self.draw(&current);
            let _ = self.sink.flush();
        } else if let Some(line) = line {
            let _ = writeln!(self.sink, "{line}");
            let _ = self.sink.flush();
        }
    }

    /// On a terminal, draws over the previous line and blanks what is left of a longer one.
    fn draw(&mut self, line: &str) {
        if !self.terminal {
            let _ = write!(self.sink, "{line}");
            return;
        }
        let width = line.chars().count();
        let blank = " ".repeat(self.width.saturating_sub(width));
        let _ = write!(self.sink, "\r{line}{blank}");
        self.width = width;
    }
}

/// Stderr through `eprint!`, which a test harness captures as it does any other message.
struct Console;

impl Write for Console {
    fn write(&mut self, bytes: &[u8]) -> std::io::Result<usize> {
        eprint!("{}", String::from_utf8_lossy(bytes));
        Ok(bytes.len())
    }

    fn flush(&mut self) -> std::io::Result<()> {
        std::io::stderr().flush()
    }
}

impl Drop for Progress {
    /// A set left open by an error keeps its last line, and what follows starts on a new one.
    fn drop(&mut self) {
        if self.terminal && self.width > 0 {
            let _ = writeln!(self.sink);
            let _ = self.sink.flush();
        }
    }
}

#[cfg(test)]
mod tests {
    use std::sync::{Arc, Mutex};

    use super::*;

    const AT: Duration = Duration::from_secs(7);

    /// The lines a log receives when `total` transients are queued at once and end one by one.
    fn one_by_one(total: usize) -> Vec<String> {
        let mut meter = Meter::new("cell");
        let mut lines: Vec<String> = meter.queue(total, AT).into_iter().collect();
        for _ in 0..total {
            lines.extend(meter.finish(1, 0, AT));
        }
        lines.push(meter.last_line(AT));
        lines
    }

    /// The transients done that each line gives.
    fn done_counts(lines: &[String]) -> Vec<usize> {
        lines.iter().map(|line| line["cell: ".len()..].split(' ').next().unwrap().parse().unwrap()).collect()
    }

    #[test]
    fn opening_line_gives_zero_of_the_total() {
        let mut meter = Meter::new("characterize sky130_fd_sc_hd__clkinv_8");
        assert_eq!(
            meter.queue(1364, Duration::from_millis(2900)).unwrap(),
            "characterize sky130_fd_sc_hd__clkinv_8: 0 of 1,364 transients (0 %), 0 from the cache, at 2 s"
        );
        assert_eq!(meter.queue(10, AT), None, "a later queue adds to the total quietly");
        assert!(meter.line(AT).contains("0 of 1,374 transients"), "{}", meter.line(AT));
    }

    #[test]
    fn a_line_every_tenth_then_the_end() {
        let lines = one_by_one(200);
        assert_eq!(lines.len(), 11, "{lines:#?}");
        assert!(lines[0].starts_with("cell: 0 of 200 transients (0 %)"), "{}", lines[0]);
        for (tenth, line) in lines[1..10].iter().enumerate() {
            let done = 20 * (tenth + 1);
            let expected = format!("cell: {done} of 200 transients ({} %), 0 from the cache, at 7 s", done / 2);
            assert_eq!(*line, expected);
        }
        assert_eq!(lines[10], "cell: finished, 200 of 200 transients, 0 from the cache, at 7 s");
    }

    #[test]
    fn uneven_total_steps_by_the_tenth_rounded_up() {
        let lines = one_by_one(105);
        let expected: Vec<usize> = (1..10).map(|tenth| 11 * tenth).collect();
        assert_eq!(done_counts(&lines[1..lines.len() - 1]), expected);
    }

    #[test]
    fn one_transient_gives_only_the_first_and_last_lines() {
        let lines = one_by_one(1);
        assert_eq!(
            lines,
            [
                "cell: 0 of 1 transients (0 %), 0 from the cache, at 7 s",
                "cell: finished, 1 of 1 transients, 0 from the cache, at 7 s"
            ]
        );
    }

    #[test]
    fn small_set_waits_for_the_least_step() {
        assert_eq!(one_by_one(LEAST_STEP - 1).len(), 2);
        let lines = one_by_one(2 * LEAST_STEP);
        assert_eq!(lines.len(), 3, "{lines:#?}");
        assert!(lines[1].starts_with(&format!("cell: {LEAST_STEP} of {}", 2 * LEAST_STEP)), "{}", lines[1]);
        assert_eq!(one_by_one(2 * LEAST_STEP - 1).len(), 3);
        assert_eq!(one_by_one(LEAST_STEP).len(), 2, "the tenth step reaches the total, which the end line gives");
    }

    #[test]
    fn nothing_queued_says_so() {
        let mut meter = Meter::new("rebuild sky130_fd_sc_hd__buf_1");
        assert_eq!(meter.queue(0, AT), None);
        assert_eq!(meter.finish(0, 0, AT), None);
        assert_eq!(meter.last_line(AT), "rebuild sky130_fd_sc_hd__buf_1: nothing to run, at 7 s");
    }

    #[test]
    fn under_counted_total_is_said_and_never_shown_above_100_percent() {
        let mut meter = Meter::new("cell");
        meter.queue(10, AT);
        let lines: Vec<String> = (0..12).filter_map(|_| meter.finish(1, 0, AT)).collect();
        assert_eq!(lines, ["cell: 11 of 10 transients, 1 more than counted, 0 from the cache, at 7 s"]);
        let last = meter.last_line(AT);
        assert_eq!(last, "cell: finished, 12 of 10 transients, 2 more than counted, 0 from the cache, at 7 s");
        for line in lines.iter().chain([&last]) {
            assert!(!line.contains('%'), "{line}");
        }

        // ended before anything was queued
        let mut early = Meter::new("cell");
        let line = early.finish(3, 3, AT).unwrap();
        assert_eq!(line, "cell: 3 of 0 transients, 3 more than counted, 3 from the cache, at 7 s");
    }

    #[test]
    fn cache_hits_count_as_done_and_a_jump_gives_one_line() {
        let mut meter = Meter::new("cell");
        meter.queue(1000, AT);
        let line = meter.finish(450, 450, AT).unwrap();
        assert_eq!(line, "cell: 450 of 1,000 transients (45 %), 450 from the cache, at 7 s");
        assert_eq!(meter.finish(99, 0, AT), None, "less than a tenth since the last line");
        assert!(meter.finish(1, 0, AT).unwrap().starts_with("cell: 550 of 1,000 transients (55 %), 450 from"));
        assert_eq!(meter.finish(450, 450, AT), None, "the total is left to the end line");
        assert!(meter.last_line(AT).contains("1,000 of 1,000 transients, 900 from the cache"));

        let mut odd = Meter::new("cell");
        odd.queue(100, AT);
        assert!(odd.finish(20, 30, AT).unwrap().contains("20 from the cache"), "hits are never more than done");
    }

    #[test]
    fn a_growing_total_steps_by_its_current_tenth() {
        let mut meter = Meter::new("cell");
        meter.queue(100, AT);
        let mut lines: Vec<String> = (0..100).filter_map(|_| meter.finish(1, 0, AT)).collect();
        assert_eq!(lines.len(), 9);
        meter.queue(900, AT);
        lines.clear();
        lines.extend((0..900).filter_map(|_| meter.finish(1, 0, AT)));
        let expected: Vec<usize> = (1..10).map(|tenth| 90 + 100 * tenth).collect();
        assert_eq!(done_counts(&lines), expected);
    }

    #[test]
    fn clock_and_counts_read_plainly() {
        assert_eq!(clock(Duration::from_millis(999)), "0 s");
        assert_eq!(clock(Duration::from_secs(59)), "59 s");
        assert_eq!(clock(Duration::from_secs(60)), "1 min 00 s");
        assert_eq!(clock(Duration::from_secs(2834)), "47 min 14 s");
        assert_eq!(clock(Duration::from_secs(3600)), "1 h 00 min");
        assert_eq!(clock(Duration::from_secs(3600 * 26 + 125)), "26 h 02 min");
        assert_eq!(grouped(0), "0");
        assert_eq!(grouped(999), "999");
        assert_eq!(grouped(1000), "1,000");
        assert_eq!(grouped(22262), "22,262");
        assert_eq!(grouped(1234567), "1,234,567");
    }

    /// A sink that tests read back.
    #[derive(Clone, Default)]
    struct Shared(Arc<Mutex<Vec<u8>>>);

    impl Write for Shared {
        fn write(&mut self, bytes: &[u8]) -> std::io::Result<usize> {
            self.0.lock().unwrap().extend_from_slice(bytes);
            Ok(bytes.len())
        }

        fn flush(&mut self) -> std::io::Result<()> {
            Ok(())
        }
    }

    impl Shared {
        fn text(&self) -> String {
            String::from_utf8(self.0.lock().unwrap().clone()).unwrap()
        }
    }

    #[test]
    fn log_gets_whole_lines_and_nothing_outside_a_set() {
        let sink = Shared::default();
        let mut progress = Progress::new(Box::new(sink.clone()), false);
        progress.queue(5);
        progress.finish(5, 0);
        progress.end();
        assert_eq!(sink.text(), "", "no set is open");

        progress.begin("paths tests/cases/paths/paths.toml");
        progress.queue(16);
        progress.finish(16, 16);
        progress.begin("capacitance sky130_fd_sc_hd__buf_1");
        progress.end();
        drop(progress);
        let text = sink.text();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 3, "{text}");
        assert!(lines[0].starts_with("paths tests/cases/paths/paths.toml: 0 of 16 transients (0 %), 0 from"));
        assert!(lines[1].starts_with("paths tests/cases/paths/paths.toml: finished, 16 of 16 transients, 16 from"));
        assert!(lines[2].starts_with("capacitance sky130_fd_sc_hd__buf_1: nothing to run, at "));
        assert!(!text.contains('\r'));
    }

    #[test]
    fn terminal_redraws_one_line_in_place() {
        let sink = Shared::default();
        let mut progress = Progress::new(Box::new(sink.clone()), true);
        progress.begin("cell");
        progress.queue(3);
        progress.finish(1, 1);
        progress.queue(0);
        progress.finish(2, 0);
        progress.finish(0, 0);
        progress.end();
        let text = sink.text();
        let draws: Vec<&str> = text.split('\r').skip(1).collect();
        assert_eq!(draws.len(), 4, "{text:?}");
        assert!(draws[0].starts_with("cell: 0 of 3 transients (0 %)"), "{text:?}");
        assert!(draws[1].starts_with("cell: 1 of 3 transients (33 %), 1 from the cache"), "{text:?}");
        assert!(draws[3].starts_with("cell: finished, 3 of 3 transients"), "{text:?}");
        assert!(text.ends_with('\n') && text.matches('\n').count() == 1, "{text:?}");
        let widths: Vec<usize> = draws.iter().map(|draw| draw.trim_end_matches('\n').chars().count()).collect();
        assert!(widths.windows(2).all(|pair| pair[1] >= pair[0]), "a shorter line blanks the rest: {widths:?}");
        assert_eq!(draws[3].split(", at ").next().unwrap(), "cell: finished, 3 of 3 transients, 1 from the cache");
    }

    #[test]
    fn terminal_line_left_open_by_an_error_ends_on_drop() {
        let sink = Shared::default();
        let mut progress = Progress::new(Box::new(sink.clone()), true);
        progress.begin("cell");
        progress.queue(3);
        drop(progress);
        assert!(sink.text().ends_with('\n'), "{:?}", sink.text());

        let quiet = Shared::default();
        drop(Progress::new(Box::new(quiet.clone()), true));
        assert_eq!(quiet.text(), "");
    }
}
