use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

use rayon::prelude::*;

use crate::{bail, err, Result};

/// Fills the `{name}` fields of a deck template. A field left unfilled, or a
/// value given for a field the template lacks, is an error.
pub fn fill(template: &str, fields: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut used = std::collections::BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find('{') {
        out.push_str(&rest[..start]);
        let after = &rest[start + 1..];
        let end = after.find('}').ok_or_else(|| err!("unclosed '{{' in deck template"))?;
        let name = &after[..end];
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
            bail!("'{{{name}}}' in deck template is not a field; use quotes for SPICE expressions");
        }
        let value = fields.get(name).ok_or_else(|| err!("deck template field {{{name}}} has no value"))?;
        out.push_str(value);
        used.insert(name);
        rest = &after[end + 1..];
    }
    out.push_str(rest);
    if let Some(unused) = fields.keys().find(|k| !used.contains(*k)) {
        bail!("deck template has no field {{{unused}}}");
    }
    Ok(out)
}

pub fn load_template(decks: &Path, name: &str) -> Result<String> {
    let path = decks.join(name);
    let text = std::fs::read_to_string(&path).map_err(|e| err!("can't read deck {}: {e}", path.display()))?;
    if !text.starts_with('*') {
        bail!("deck {} has no title line", path.display());
    }
    Ok(text)
}

/// One ngspice run. Its deck prints `point = LABEL` before the results of
/// each point, then the results as `name = value` lines.
#[derive(Debug, Clone)]
pub struct Job {
    pub name: String,
    pub deck: String,
    pub points: Vec<String>,
}

pub type PointResults = BTreeMap<String, f64>;

#[derive(Debug, Clone, Default, PartialEq)]
pub struct JobOutput {
    pub points: BTreeMap<String, PointResults>,
}

impl JobOutput {
    pub fn get(&self, point: &str, name: &str) -> Result<f64> {
        self.points
            .get(point)
            .ok_or_else(|| err!("point {point} printed no results"))?
            .get(name)
            .copied()
            .ok_or_else(|| err!("point {point} has no result {name}"))
    }
}

/// Reads ngspice's standard output. Only `point = ` markers and
/// `name = number` lines are taken, and names starting with `m_` are left to
/// ngspice's own measure reports; a line saying that a measure failed
/// fails the point it stands under.
pub fn parse_output(text: &str, expected: &[String]) -> Result<JobOutput> {
    let mut output = JobOutput::default();
    let mut current: Option<String> = None;
    for line in text.lines() {
        let line = line.trim();
        if line.contains("failed") {
            match &current {
                Some(point) => bail!("point {point}: {line}"),
                None => bail!("before the first point: {line}"),
            }
        }
        let Some((name, value)) = line.split_once(" = ") else {
            if let Some(name) = line.strip_suffix(" =") {
                let point = current.as_deref().unwrap_or("(none)");
                bail!("point {point}: {} printed no value", name.trim());
            }
            continue;
        };
        let name = name.trim();
        let value = value.trim();
        if name == "point" {
            if output.points.contains_key(value) {
                bail!("point {value} is printed twice");
            }
            output.points.insert(value.to_string(), PointResults::new());
            current = Some(value.to_string());
            continue;
        }
        // ngspice's own report of each measure; decks name measures m_*
        if name.contains(char::is_whitespace) || name.is_empty() || name.starts_with("m_") {
            continue;
        }
        let Some(point) = &current else { continue };
        let number: f64 = value
            .parse()
            .map_err(|_| err!("point {point}: {name} = '{value}' is not a number"))?;
        if !number.is_finite() {
            bail!("point {point}: {name} = {value}");
        }
        let results = output.points.get_mut(point).expect("point inserted above");
        if results.insert(name.to_string(), number).is_some() {
            bail!("point {point}: {name} is printed twice");
        }
    }
    for point in expected {
        if !output.points.contains_key(point) {
            bail!("point {point} printed no results");
        }
    }
    Ok(output)
}

/// CPU seconds of this process and every child it has waited for, ngspice
/// runs included.
pub fn cpu_seconds() -> f64 {
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    let seconds = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    let mut total = 0.0;
    for who in [libc::RUSAGE_SELF, libc::RUSAGE_CHILDREN] {
        if unsafe { libc::getrusage(who, &mut usage) } == 0 {
            total += seconds(usage.ru_utime) + seconds(usage.ru_stime);
        }
    }
    total
}

/// Runs one deck as `job.sp` in `folder`, on one thread, keeps its output
/// in `job.log` beside it, and gives back that output
pub fn run_deck(ngspice: &Path, folder: &Path, deck: &str) -> Result<String> {
    std::fs::create_dir_all(folder)?;
    std::fs::write(folder.join("job.sp"), deck)?;
    let output = Command::new(ngspice)
        .arg("-b")
        .arg("job.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .output()
        .map_err(|e| err!("can't start {}: {e}", ngspice.display()))?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    std::fs::write(folder.join("job.log"), &stdout)?;
    if !output.status.success() {
        let stderr = String::from_utf8_lossy(&output.stderr);
        let last = stderr.lines().rev().find(|l| !l.trim().is_empty()).unwrap_or("");
        bail!("ngspice exited with {}: {last}", output.status);
    }
    Ok(stdout)
}

pub struct Runner {
    pub ngspice: PathBuf,
    pub run_root: PathBuf,
    pub workers: usize,
    pub quiet: bool,
}

impl Runner {
    pub fn new(run_root: &Path) -> Runner {
        let workers = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
        Runner {
            ngspice: PathBuf::from(std::env::var("USTRIP_NGSPICE").unwrap_or_else(|_| "ngspice".into())),
            run_root: run_root.to_path_buf(),
            workers,
            quiet: false,
        }
    }

    /// Runs every job, one ngspice process with one thread at a time on each
    /// worker, in the worker's own run folder.
    pub fn run(&self, jobs: &[Job]) -> Vec<Result<JobOutput>> {
        let pool = match rayon::ThreadPoolBuilder::new().num_threads(self.workers).build() {
            Ok(pool) => pool,
            Err(e) => return jobs.iter().map(|_| Err(err!("no worker pool: {e}"))).collect(),
        };
        let done = AtomicUsize::new(0);
        let total = jobs.len();
        pool.install(|| {
            jobs.par_iter()
                .map(|job| {
                    let worker = rayon::current_thread_index().unwrap_or(0);
                    let started = Instant::now();
                    let result = self.run_one(job, worker);
                    let count = done.fetch_add(1, Ordering::Relaxed) + 1;
                    if !self.quiet {
                        eprintln!(
                            "ngspice [{count}/{total}] {} ({} points, {:.1} s){}",
                            job.name,
                            job.points.len(),
                            started.elapsed().as_secs_f64(),
                            if result.is_err() { " FAILED" } else { "" }
                        );
                    }
                    result
                })
                .collect()
        })
    }

    fn run_one(&self, job: &Job, worker: usize) -> Result<JobOutput> {
        let named = |e: crate::Error| {
            let first = job.points.first().map(String::as_str).unwrap_or("(none)");
            err!("{} (points {first} ...): {e}", job.name)
        };
        let stdout = run_deck(&self.ngspice, &self.run_root.join(format!("worker{worker}")), &job.deck).map_err(named)?;
        parse_output(&stdout, &job.points).map_err(|e| err!("{}: {e}", job.name))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn fields(pairs: &[(&'static str, &str)]) -> BTreeMap<&'static str, String> {
        pairs.iter().map(|(k, v)| (*k, v.to_string())).collect()
    }

    #[test]
    fn fill_replaces_every_field() {
        let text = fill("* t {a}\nv1 n 0 {b}\n", &fields(&[("a", "x"), ("b", "1.8")])).unwrap();
        assert_eq!(text, "* t x\nv1 n 0 1.8\n");
    }

    #[test]
    fn fill_fails_on_missing_or_unused_fields() {
        assert!(fill("* {a} {b}", &fields(&[("a", "x")])).unwrap_err().0.contains("{b}"));
        assert!(fill("* {a}", &fields(&[("a", "x"), ("c", "y")])).unwrap_err().0.contains("{c}"));
        assert!(fill("* {a", &fields(&[("a", "x")])).is_err());
        assert!(fill("c1 y 0 {cload*2}", &fields(&[])).is_err());
    }

    #[test]
    fn parses_points_and_values() {
        let text = "junk\npoint = s0_l1\ndelay_r0 = 1.5E-11\nm_delay_r0          =  1.500000e-11\npoint = s0_l2\ndelay_r0 = 2e-11\n";
        let out = parse_output(text, &["s0_l1".into(), "s0_l2".into()]).unwrap();
        assert_eq!(out.get("s0_l1", "delay_r0").unwrap(), 1.5e-11);
        assert_eq!(out.get("s0_l2", "delay_r0").unwrap(), 2e-11);
        assert!(out.get("s0_l2", "slew_r0").unwrap_err().0.contains("s0_l2"));
    }

    #[test]
    fn a_failed_measure_fails_its_point_by_name() {
        let text = "point = s3_l4\n meas tran m_delay_r0 trig v(a) val=0.9 rise=1 failed!\ndelay_r0 = \n";
        let error = parse_output(text, &["s3_l4".into()]).unwrap_err().0;
        assert!(error.contains("s3_l4"), "{error}");
    }

    #[test]
    fn empty_values_missing_points_and_garbage_fail() {
        assert!(parse_output("point = p1\ndelay_r0 =\n", &["p1".into()]).unwrap_err().0.contains("p1"));
        assert!(parse_output("point = p1\n", &["p1".into(), "p2".into()]).unwrap_err().0.contains("p2"));
        assert!(parse_output("point = p1\ndelay = abc\n", &["p1".into()]).is_err());
        assert!(parse_output("point = p1\ndelay = 1\ndelay = 2\n", &["p1".into()]).is_err());
        assert!(parse_output("point = p1\npoint = p1\n", &["p1".into()]).is_err());
    }

    fn scratch(name: &str) -> PathBuf {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs").join(name);
        let _ = std::fs::remove_dir_all(&path);
        path
    }

    #[test]
    fn a_missing_ngspice_fails_with_the_point_name() {
        let mut runner = Runner::new(&scratch("missing"));
        runner.ngspice = PathBuf::from("/nonexistent/ngspice");
        runner.quiet = true;
        let job = Job { name: "delay A R".into(), deck: "* t\n.end\n".into(), points: vec!["s0_l0".into()] };
        let error = runner.run(&[job]).remove(0).unwrap_err().0;
        assert!(error.contains("s0_l0") && error.contains("delay A R"), "{error}");
    }

    #[test]
    fn a_deck_whose_measure_fails_fails_with_the_point_name() {
        let deck = "* measure that can't succeed\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\ntran 10p 2n\necho \"point = s1_l2\"\nmeas tran m_cross when v(a)=5 rise=1\necho \"cross = $&m_cross\"\n.endc\n.end\n";
        let mut runner = Runner::new(&scratch("failing"));
        runner.quiet = true;
        let job = Job { name: "failing".into(), deck: deck.into(), points: vec!["s1_l2".into()] };
        let error = runner.run(&[job]).remove(0).unwrap_err().0;
        assert!(error.contains("s1_l2"), "{error}");
    }

    #[test]
    fn a_good_deck_gives_its_values() {
        let deck = "* linear ramp crossing\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.control\ntran 10p 2n\necho \"point = p0\"\nmeas tran m_cross when v(a)=0.5 rise=1\necho \"cross = $&m_cross\"\n.endc\n.end\n";
        let mut runner = Runner::new(&scratch("good"));
        runner.quiet = true;
        let job = Job { name: "good".into(), deck: deck.into(), points: vec!["p0".into()] };
        let out = runner.run(&[job]).remove(0).unwrap();
        assert!((out.get("p0", "cross").unwrap() - 0.5e-9).abs() < 1e-12);
    }
}
