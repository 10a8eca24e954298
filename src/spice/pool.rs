use std::collections::{HashMap, VecDeque};
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, Command, Stdio};
use std::sync::mpsc::{channel, Receiver, Sender};
use std::sync::Arc;

use super::cache::{key, Cache, KeyContext};
use super::worker::{Reply, Request};
use super::{Circuit, Limits, Point, PointError, PointResult};
use crate::progress::{start_clock, Progress};

/// A model load costs as much as tens of transients, so a circuit is spread to one more
/// worker only when every holder would still keep this many points waiting.
const SPLIT_POINTS: usize = 16;

const LOG_LINES: usize = 20;

#[derive(Clone, Debug)]
pub struct Task {
    pub circuit: Arc<Circuit>,
    pub point: Point,
}

// WORKERS

enum Event {
    Reply(usize, u64, Reply),
    Closed(usize, u64),
}

struct Worker {
    child: Child,
    stdin: Option<ChildStdin>,
    generation: u64,
    circuit: Option<Arc<Circuit>>,
    busy: Option<u64>,
}

fn same_circuit(left: &Arc<Circuit>, right: &Arc<Circuit>) -> bool {
    Arc::ptr_eq(left, right) || **left == **right
}

fn log_tail(dir: &Path) -> String {
    let text = std::fs::read_to_string(dir.join("ngspice.log")).unwrap_or_default();
    let lines: Vec<&str> = text.lines().collect();
    lines[lines.len().saturating_sub(LOG_LINES)..].join("\n")
}

/// Accepted time points of a task's last transient and the worker CPU seconds of all its tries.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Cost {
    pub points: usize,
    pub cpu_seconds: f64,
}

pub struct Pool {
    exe: PathBuf,
    run_root: PathBuf,
    init: Vec<String>,
    limits: Limits,
    workers: Vec<Worker>,
    events: Receiver<Event>,
    sender: Sender<Event>,
    next_generation: u64,
    next_id: u64,
    version: String,
    exits: usize,
    simulations: usize,
    cache_hits: usize,
    loads: usize,
    replaced: usize,
    costs: Vec<Option<Cost>>,
    progress: Progress,
}

impl Pool {
    /// Starts `jobs` workers in `run_root/w0` .. and waits until each has its ngspice ready.
    pub fn new(exe: &Path, jobs: usize, run_root: &Path, limits: Limits, init: &[String]) -> Result<Pool, String> {
        if jobs == 0 {
            return Err("the pool needs at least one worker".into());
        }
        if limits.tries == 0 || limits.max_points == 0 {
            return Err(format!("limits must allow at least one try and one time point: {limits:?}"));
        }
        start_clock();
        let (sender, events) = channel();
        let mut pool = Pool {
            exe: exe.to_path_buf(),
            run_root: run_root.to_path_buf(),
            init: init.to_vec(),
            limits,
            workers: Vec::new(),
            events,
            sender,
            next_generation: 0,
            next_id: 0,
            version: String::new(),
            exits: 0,
            simulations: 0,
            cache_hits: 0,
            loads: 0,
            replaced: 0,
            costs: Vec::new(),
            progress: Progress::stderr(),
        };
        for index in 0..jobs {
            // a new pool starts each worker's log afresh; a restarted worker appends to it
            let log = run_root.join(format!("w{index}")).join("ngspice.log");
            if log.exists() {
                std::fs::remove_file(&log).map_err(|error| format!("{}: {error}", log.display()))?;
            }
            let worker = pool.spawn(index)?;
            pool.workers.push(worker);
        }

        let mut ready = vec![false; jobs];
        while ready.iter().any(|flag| !flag) {
            let event = pool.events.recv().map_err(|error| error.to_string())?;
            match event {
                Event::Reply(index, _, Reply::Ready { version }) => {
                    pool.version = version;
                    ready[index] = true;
                }
                Event::Reply(index, _, Reply::Failed(message)) => {
                    return Err(format!("worker {index} failed to start: {message}"));
                }
                Event::Reply(index, _, reply) => {
                    return Err(format!("worker {index} answered before it was asked: {reply:?}"))
                }
                Event::Closed(index, _) => {
                    let status = pool.workers[index].child.wait().map(|status| status.to_string()).unwrap_or_default();
                    return Err(format!(
                        "worker {index} exited at start ({status})\n{}",
                        log_tail(&pool.worker_dir(index))
                    ));
                }
            }
        }
        Ok(pool)
    }

    fn worker_dir(&self, index: usize) -> PathBuf {
        self.run_root.join(format!("w{index}"))
    }

    fn spawn(&mut self, index: usize) -> Result<Worker, String> {
        let dir = self.worker_dir(index);
        let mut command = Command::new(&self.exe);
        command.arg("worker").arg("--run-dir").arg(&dir);
        for line in &self.init {
            command.arg("--init").arg(line);
        }
        let mut child = command
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .spawn()
            .map_err(|error| format!("{}: {error}", self.exe.display()))?;
        let stdin = child.stdin.take();
        let stdout = child.stdout.take().ok_or("worker has no stdout")?;

        let generation = self.next_generation;
        self.next_generation += 1;
        let sender = self.sender.clone();
        std::thread::spawn(move || {
            for line in BufReader::new(stdout).lines() {
                let Ok(line) = line else { break };
                match serde_json::from_str::<Reply>(&line) {
                    Ok(reply) => {
                        if sender.send(Event::Reply(index, generation, reply)).is_err() {
                            return;
                        }
                    }
                    Err(_) => break,
                }
            }
            let _ = sender.send(Event::Closed(index, generation));
        });
        Ok(Worker { child, stdin, generation, circuit: None, busy: None })
    }

    /// The version string that the workers' ngspice reports.
    pub fn version(&self) -> &str {
        &self.version
    }

    pub fn limits(&self) -> &Limits {
        &self.limits
    }

    /// Transients run by workers over the life of the pool.
    pub fn simulations(&self) -> usize {
        self.simulations
    }

    pub fn cache_hits(&self) -> usize {
        self.cache_hits
    }

    /// Circuit loads sent to workers over the life of the pool.
    pub fn loads(&self) -> usize {
        self.loads
    }

    /// Workers replaced by a fresh process before they loaded another circuit.
    pub fn workers_replaced(&self) -> usize {
        self.replaced
    }

    pub fn worker_exits(&self) -> usize {
        self.exits
    }

    /// Process ids of the current workers, in worker order.
    pub fn worker_ids(&self) -> Vec<u32> {
        self.workers.iter().map(|worker| worker.child.id()).collect()
    }

    /// Accepted time points of each task's last transient in the last run (None for cache hits).
    pub fn point_counts(&self) -> Vec<Option<usize>> {
        self.costs.iter().map(|cost| cost.map(|cost| cost.points)).collect()
    }

    /// Cost of each task's simulations in the last run, summed over its tries (None for cache
    /// hits and for a task whose every try ended in a worker exit).
    pub fn costs(&self) -> &[Option<Cost>] {
        &self.costs
    }

    /// Counts the transients of the following runs on stderr under `label`, from the start
    /// line to the line of `end_progress`.
    pub fn begin_progress(&mut self, label: &str) {
        self.progress.begin(label);
    }

    pub fn end_progress(&mut self) {
        self.progress.end();
    }

    /// Writes progress elsewhere than to stderr.
    pub fn set_progress(&mut self, progress: Progress) {
        self.progress = progress;
    }

    fn send(&mut self, index: usize, request: &Request) {
        let mut line = serde_json::to_string(request).expect("plain data serialises");
        line.push('\n');
        // A failed write means the worker is gone; its reader reports the exit.
        if let Some(stdin) = self.workers[index].stdin.as_mut() {
            if stdin.write_all(line.as_bytes()).and_then(|_| stdin.flush()).is_err() {
                self.workers[index].stdin = None;
            }
        }
    }

    /// Runs every task and returns the results in task order.
    pub fn run(&mut self, tasks: &[Task], cache: Option<(&Cache, &KeyContext)>) -> Result<Vec<PointResult>, String> {
        if let Some((_, context)) = cache {
            if context.limits != self.limits {
                return Err(format!("cache key limits {:?} differ from the pool's {:?}", context.limits, self.limits));
            }
            if context.ngspice_version != self.version {
                return Err(format!(
                    "cache key version {:?} differs from the workers' {:?}",
                    context.ngspice_version, self.version
                ));
            }
        }

        // CACHE LOOKUP
        let mut results: Vec<Option<PointResult>> = vec![None; tasks.len()];
        let mut keys = Vec::new();
        self.costs = vec![None; tasks.len()];
        if let Some((store, context)) = cache {
            for (index, task) in tasks.iter().enumerate() {
                let task_key = key(&task.circuit, &task.point, context);
                if let Some(result) = store.get(&task_key)? {
                    results[index] = Some(result);
                    self.cache_hits += 1;
                }
                keys.push(task_key);
            }
        }
        let hits = results.iter().filter(|result| result.is_some()).count();
        self.progress.queue(tasks.len());
        self.progress.finish(hits, hits);

        // GROUPS BY CIRCUIT
        let mut groups: Vec<(Arc<Circuit>, VecDeque<usize>)> = Vec::new();
        for (index, task) in tasks.iter().enumerate() {
            if results[index].is_some() {
                continue;
            }
            match groups.iter_mut().find(|(circuit, _)| same_circuit(circuit, &task.circuit)) {
                Some((_, queue)) => queue.push_back(index),
                None => groups.push((task.circuit.clone(), VecDeque::from([index]))),
            }
        }

        let mut tries = vec![0usize; tasks.len()];
        let mut in_flight: HashMap<u64, usize> = HashMap::new();
        let mut open = results.iter().filter(|result| result.is_none()).count();

        while open > 0 {
            // ASSIGN IDLE WORKERS
            for worker in 0..self.workers.len() {
                if self.workers[worker].busy.is_some() {
                    continue;
                }
                let Some(group) = self.choose_group(worker, &groups) else { continue };
                let task = groups[group].1.pop_front().expect("chosen group has work");
                let circuit = groups[group].0.clone();
                let holds = self.workers[worker].circuit.as_ref().is_some_and(|held| same_circuit(held, &circuit));
                if !holds {
                    // libngspice takes longer for each further load of the kit models in one
                    // process (6 s, then 16, 28 and 61 s), so a worker that has held a circuit
                    // is replaced before it loads another.
                    if self.workers[worker].circuit.is_some() {
                        self.replace(worker)?;
                    }
                    self.send(worker, &Request::Load((*circuit).clone()));
                    self.workers[worker].circuit = Some(circuit);
                    self.loads += 1;
                }
                let id = self.next_id;
                self.next_id += 1;
                in_flight.insert(id, task);
                self.workers[worker].busy = Some(id);
                let request = Request::Run { id, point: tasks[task].point.clone(), max_points: self.limits.max_points };
                self.send(worker, &request);
            }
            if in_flight.is_empty() {
                return Err("tasks are left but no worker can take them".into());
            }

            // COLLECT ONE EVENT
            let event = self.events.recv().map_err(|error| error.to_string())?;
            match event {
                Event::Reply(worker, generation, reply) => {
                    if generation != self.workers[worker].generation {
                        continue;
                    }
                    match reply {
                        Reply::Done { id, result, points, cpu_seconds } => {
                            if self.workers[worker].busy == Some(id) {
                                self.workers[worker].busy = None;
                            }
                            let Some(task) = in_flight.remove(&id) else { continue };
                            self.simulations += 1;
                            self.progress.finish(1, 0);
                            let spent = self.costs[task].map_or(0.0, |cost| cost.cpu_seconds);
                            self.costs[task] = Some(Cost { points, cpu_seconds: spent + cpu_seconds });
                            if let Err(PointError::CountLimit(_)) = &result {
                                tries[task] += 1;
                                if tries[task] < self.limits.tries {
                                    requeue(&mut groups, &tasks[task].circuit, task);
                                    self.progress.queue(1);
                                    continue;
                                }
                            }
                            if let Some((store, _)) = cache {
                                store.put(&keys[task], &result)?;
                            }
                            results[task] = Some(result);
                            open -= 1;
                        }
                        Reply::Ready { version } => {
                            if version != self.version {
                                return Err(format!(
                                    "restarted worker {worker} reports {version:?}, the pool started with {:?}",
                                    self.version
                                ));
                            }
                        }
                        Reply::Failed(message) => return Err(format!("worker {worker}: {message}")),
                    }
                }
                Event::Closed(worker, generation) => {
                    if generation != self.workers[worker].generation {
                        continue;
                    }
                    let message = self.restart(worker)?;
                    if let Some(task) = self.workers[worker].busy.take().and_then(|id| in_flight.remove(&id)) {
                        // the lost transient ends here, and a retry is queued as another
                        self.progress.finish(1, 0);
                        tries[task] += 1;
                        if tries[task] < self.limits.tries {
                            requeue(&mut groups, &tasks[task].circuit, task);
                            self.progress.queue(1);
                        } else {
                            results[task] = Some(Err(PointError::WorkerExit(message)));
                            open -= 1;
                        }
                    }
                }
            }
        }

        Ok(results.into_iter().map(|result| result.expect("every task has a result")).collect())
    }

    fn choose_group(&self, worker: usize, groups: &[(Arc<Circuit>, VecDeque<usize>)]) -> Option<usize> {
        let holders = |circuit: &Arc<Circuit>| {
            self.workers
                .iter()
                .filter(|other| other.circuit.as_ref().is_some_and(|held| same_circuit(held, circuit)))
                .count()
        };
        let waiting = |group: &usize| !groups[*group].1.is_empty();

        // held circuit first
        if let Some(held) = &self.workers[worker].circuit {
            if let Some(group) = (0..groups.len()).filter(waiting).find(|group| same_circuit(&groups[*group].0, held)) {
                return Some(group);
            }
        }

        // then a circuit nobody holds, largest first
        let free = (0..groups.len())
            .filter(waiting)
            .filter(|group| holders(&groups[*group].0) == 0)
            .max_by_key(|group| (groups[*group].1.len(), std::cmp::Reverse(*group)));
        if free.is_some() {
            return free;
        }

        // then share the circuit with the most waiting points per holder
        (0..groups.len())
            .filter(waiting)
            .filter(|group| groups[*group].1.len() / (holders(&groups[*group].0) + 1) >= SPLIT_POINTS)
            .max_by_key(|group| (groups[*group].1.len() / holders(&groups[*group].0), std::cmp::Reverse(*group)))
    }

    /// Ends an idle worker and starts a fresh one in its place.
    fn replace(&mut self, worker: usize) -> Result<(), String> {
        let old = &mut self.workers[worker];
        old.stdin = None;
        let _ = old.child.kill();
        let _ = old.child.wait();
        self.workers[worker] = self.spawn(worker)?;
        self.replaced += 1;
        Ok(())
    }

    /// Replaces an exited worker and returns the reason for its exit.
    fn restart(&mut self, worker: usize) -> Result<String, String> {
        let status = {
            let old = &mut self.workers[worker];
            old.stdin = None;
            let _ = old.child.kill();
            old.child.wait().map(|status| status.to_string()).unwrap_or_else(|error| error.to_string())
        };
        let message = format!("worker {worker} exited ({status})\n{}", log_tail(&self.worker_dir(worker)));
        self.exits += 1;
        if self.exits > self.limits.max_worker_exits {
            return Err(format!(
                "{} worker exits, more than the limit of {}; last: {message}",
                self.exits, self.limits.max_worker_exits
            ));
        }
        let busy = self.workers[worker].busy;
        let fresh = self.spawn(worker)?;
        self.workers[worker] = fresh;
        self.workers[worker].busy = busy;
        Ok(message)
    }
}

fn requeue(groups: &mut [(Arc<Circuit>, VecDeque<usize>)], circuit: &Arc<Circuit>, task: usize) {
    if let Some((_, queue)) = groups.iter_mut().find(|(held, _)| same_circuit(held, circuit)) {
        queue.push_front(task);
    }
}

impl Drop for Pool {
    fn drop(&mut self) {
        for worker in &mut self.workers {
            worker.stdin = None;
            let _ = worker.child.kill();
            let _ = worker.child.wait();
        }
    }
}
