// One ngspice process in pipe mode (`ngspice -p`) for a cell at a corner. The circuit and its
// models load once; each batch of runs is sent through the pipe and ends with an echo of a
// numbered answer line, so the runs of a later batch can follow from the measures of an earlier
// one. Every command sent is also written to STEM.cmd, which replays the whole session with
// `ngspice -p < STEM.cmd` in the run folder.
use std::collections::BTreeMap;
use std::fs::File;
use std::io::{BufRead, BufReader, PipeReader, Write};
use std::path::Path;
use std::process::{Child, ChildStdin, Command, Stdio};
use std::time::Instant;

use anyhow::{Context, Result, bail};

use super::{Run, explain, parse_measures};

const ANSWER: &str = "dose-trace answered batch";
/// lines a batch may print before its answer, so a process that prints without end fails
const LINES_PER_RUN: usize = 400;
const LINES_PER_BATCH: usize = 2000;

pub struct Session {
    child: Child,
    input: Option<ChildStdin>,
    output: BufReader<PipeReader>,
    log: File,
    script: File,
    batches: usize,
    started: Instant,
    place: String,
    /// killed here after a wrong answer
    stopped: bool,
}

/// the output ended
#[derive(Debug)]
struct Ended(usize);

impl std::fmt::Display for Ended {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(formatter, "ngspice's output ended before it answered batch {}", self.0)
    }
}

impl std::error::Error for Ended {}

/// Lines up to the answer of one batch. The end of the stream before it, another batch's
/// answer or more than `most` lines fail.
pub fn read_answer(output: &mut impl BufRead, batch: usize, most: usize, log: &mut impl Write) -> Result<String> {
    let expected = format!("{ANSWER} {batch}");
    let mut text = String::new();
    let mut lines = 0;
    loop {
        let mut line = String::new();
        let read = output.read_line(&mut line).context("cannot read ngspice's output")?;
        if read == 0 {
            return Err(Ended(batch).into());
        }
        log.write_all(line.as_bytes())?;
        let trimmed = line.trim();
        if trimmed == expected {
            return Ok(text);
        }
        if trimmed.starts_with(ANSWER) {
            bail!("ngspice answered '{trimmed}' while batch {batch} was open");
        }
        lines += 1;
        if lines > most {
            bail!("ngspice printed {most} lines without answering batch {batch}");
        }
        text.push_str(&line);
    }
}

impl Session {
    /// writes STEM.sp and loads it
    pub fn start(folder: &Path, stem: &str, circuit: &str) -> Result<Session> {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
        // history=0 keeps ngspice from writing every command into $HOME/.ngspice_history
        std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset history=0\n")?;
        let deck = folder.join(format!("{stem}.sp"));
        let log_path = folder.join(format!("{stem}.out"));
        let script_path = folder.join(format!("{stem}.cmd"));
        std::fs::write(&deck, circuit)?;
        let place = format!("deck {}, commands {}, log {}", deck.display(), script_path.display(), log_path.display());

        // stdout and stderr share one pipe, so an error line comes before the answer of its batch
        let (reader, writer) = std::io::pipe().context("cannot make a pipe")?;
        let child = Command::new("ngspice")
            .arg("-p")
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .env("SPICE_USERINIT_DIR", folder)
            .stdin(Stdio::piped())
            .stdout(writer.try_clone()?)
            .stderr(writer)
            .spawn()
            .context("cannot start ngspice; it must be on PATH")?;
        let mut session = Session {
            input: None,
            child,
            output: BufReader::new(reader),
            log: File::create(&log_path)?,
            script: File::create(&script_path)?,
            batches: 0,
            started: Instant::now(),
            place,
            stopped: false,
        };
        session.input = session.child.stdin.take();
        let load = format!("source {stem}.sp\n");
        session.send(&load, LINES_PER_BATCH).context("loading the circuit")?;
        Ok(session)
    }

    fn fail(&mut self, error: anyhow::Error) -> anyhow::Error {
        self.input = None;
        // a process whose output ended is on its way out, so it is waited for
        let ended = error.downcast_ref::<Ended>().is_some();
        let status = match self.child.try_wait() {
            _ if self.stopped => match self.child.wait() {
                Ok(status) => format!("ngspice was stopped ({status})"),
                Err(_) => "ngspice could not be stopped".to_string(),
            },
            Ok(Some(status)) => format!("ngspice exited with {status}"),
            _ if ended => match self.child.wait() {
                Ok(status) => format!("ngspice exited with {status}"),
                Err(_) => "ngspice could not be waited for".to_string(),
            },
            _ => {
                let _ = self.child.kill();
                match self.child.wait() {
                    Ok(status) => format!("ngspice was stopped ({status})"),
                    Err(_) => "ngspice could not be stopped".to_string(),
                }
            }
        };
        error.context(format!("{status} ({})", self.place))
    }

    /// commands and their answer
    fn send(&mut self, commands: &str, most: usize) -> Result<String> {
        self.batches += 1;
        let batch = self.batches;
        let text = format!("{commands}echo {ANSWER} {batch}\n");
        self.script.write_all(text.as_bytes())?;
        let Some(input) = self.input.as_mut() else {
            bail!("the ngspice session is closed ({})", self.place);
        };
        // a writer beside the reader, because a long batch fills both pipes
        let answer = std::thread::scope(|scope| {
            let writer = scope.spawn(|| input.write_all(text.as_bytes()).and_then(|()| input.flush()));
            let answer = read_answer(&mut self.output, batch, most, &mut self.log);
            // a process still running after a wrong answer is stopped, so the writer cannot block
            if answer.as_ref().is_err_and(|error| error.downcast_ref::<Ended>().is_none()) {
                let _ = self.child.kill();
                self.stopped = true;
            }
            let written = writer.join().expect("the pipe writer does not panic");
            match (answer, written) {
                (Ok(answer), Ok(())) => Ok(answer),
                (Err(error), _) => Err(error),
                (Ok(_), Err(error)) => Err(anyhow::Error::from(error).context("cannot write to ngspice")),
            }
        });
        answer.map_err(|error| self.fail(error))
    }

    /// one batch of runs
    pub fn batch(&mut self, commands: &str, runs: &[Run]) -> Result<BTreeMap<String, f64>> {
        let most = LINES_PER_BATCH + LINES_PER_RUN * runs.len();
        let text = self.send(commands, most)?;
        let expected: Vec<String> = runs.iter().flat_map(|run| run.expected.clone()).collect();
        let place = format!("batch {}, {}", self.batches, self.place);
        let found = parse_measures(&text, &expected).with_context(|| place.clone())?;
        let may_miss = |name: &String| runs.iter().any(|run| run.optional.iter().any(|known| known.eq_ignore_ascii_case(name)));
        let missing: Vec<&String> = found.missing.iter().filter(|name| !may_miss(name)).collect();
        if !missing.is_empty() {
            let shown: Vec<String> = missing.iter().take(4).map(|name| explain(runs, &found.values, name)).collect();
            bail!("{} of {} measures missing ({place}):\n  {}", missing.len(), expected.len(), shown.join("\n  "));
        }
        Ok(found.values)
    }

    /// quits and gives the seconds
    pub fn finish(mut self) -> Result<f64> {
        self.script.write_all(b"quit\n")?;
        if let Some(mut input) = self.input.take() {
            input.write_all(b"quit\n").with_context(|| format!("cannot write to ngspice ({})", self.place))?;
        }
        let mut rest = String::new();
        std::io::Read::read_to_string(&mut self.output, &mut rest).context("cannot read ngspice's output")?;
        self.log.write_all(rest.as_bytes())?;
        let status = self.child.wait().context("ngspice could not be waited for")?;
        if !status.success() {
            bail!("ngspice exited with {status} after its last batch ({})", self.place);
        }
        Ok(self.started.elapsed().as_secs_f64())
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if let Ok(None) = self.child.try_wait() {
            let _ = self.child.kill();
            let _ = self.child.wait();
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn answer(text: &str, batch: usize, most: usize) -> Result<String> {
        read_answer(&mut text.as_bytes(), batch, most, &mut Vec::new())
    }

    #[test]
    fn an_answer_ends_the_batch() {
        let text = "ngspice 4 -> meas tran p0_d1 trig\np0_d1 = 1e-11\nngspice 5 -> echo dose-trace answered batch 2\ndose-trace answered batch 2\nlater\n";
        let read = answer(text, 2, 10).unwrap();
        assert!(read.contains("p0_d1 = 1e-11") && !read.contains("later"), "{read}");
    }

    #[test]
    fn a_truncated_or_garbled_answer_fails() {
        // the stream ends first
        let error = answer("p0_d1 = 1e-11\n", 2, 10).unwrap_err().to_string();
        assert!(error.contains("ended before it answered batch 2"), "{error}");
        // half an answer line
        assert!(answer("p0_d1 = 1e-11\ndose-trace answ", 2, 10).is_err());
        // another batch's answer
        let error = answer("dose-trace answered batch 3\n", 2, 10).unwrap_err().to_string();
        assert!(error.contains("while batch 2 was open"), "{error}");
        assert!(answer("dose-trace answered batch 2x\n", 2, 10).is_err());
        // a process that prints without end
        let error = answer(&"noise\n".repeat(11), 2, 10).unwrap_err().to_string();
        assert!(error.contains("10 lines"), "{error}");
        assert!(answer(&format!("{}dose-trace answered batch 2\n", "noise\n".repeat(10)), 2, 10).is_ok());
    }
}
