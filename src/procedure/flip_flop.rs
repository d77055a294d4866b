use std::collections::BTreeMap;
use std::sync::{Condvar, Mutex};

use anyhow::{Context, Result, bail, ensure};
use serde::Serialize;

use super::{Point, Ports, QUIET, REACHES, Record, Setup, ramp};
use crate::cell::{ArcStates, Expression, FlopEntry};
use crate::liberty::model::{Constraint, Flop, Sequential, Table, TimingType};
use crate::spice::{self, End, Load, Origin, Run, Session, Source, number};

/// Every run starts with a real clock edge that stores the level to leave: a fast rise at PREP,
/// a fast fall at FALL or later, then the judged rise after at least PHASES.low of low clock. Data
/// edges that set up the judged store come at EARLY, while the master latch is closed.
pub const FAST: f64 = 20e-12;
pub const PREP: f64 = 20e-12;
pub const EARLY: f64 = 200e-12;
pub const FALL: f64 = 600e-12;
/// the low clock and the open master latch of every run
pub const PHASES: Phases = Phases { low: LOW_NS * 1e-9, kept: KEPT_NS * 1e-9 };
const LOW_NS: f64 = 1.5;
const KEPT_NS: f64 = 1.5;

/// How long the master latch is open before the judged clock rise. Each is the least time from
/// the end of the clock fall: to the start of the judged rise, and to the start of a constrained
/// data edge, so that the master has held the level before that edge that long.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Phases {
    pub low: f64,
    pub kept: f64,
}

impl Phases {
    pub fn doubled(self) -> Phases {
        Phases { low: 2.0 * self.low, kept: 2.0 * self.kept }
    }
}
/// the store is judged this long after the pushout deadline
const TAIL: f64 = 300e-12;
/// violation_delay_degrade_pct
pub const DEGRADE: f64 = 0.1;
pub const RESOLUTION: f64 = 1e-12;
pub const MOST_RUNS: usize = 40;
pub const MOST_WIDENINGS: usize = 4;
/// a dose corner's bracket around the tt bound, each way
const SEED_SHARE: f64 = 0.1;
const SEED_LEAST: f64 = 10e-12;
/// the baseline whose bounds seed the dose corners
pub const BASELINE: &str = "tt";

/// the clock's judged pulse, if its width is judged, at 50%
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Pulse {
    None,
    High(f64),
    Low(f64),
}

/// the constrained input's edge near the judged clock edge
#[derive(Debug, Clone, PartialEq)]
pub struct Moving {
    pub pin: String,
    pub to: bool,
    pub slew: f64,
    /// 50% time after the judged clock edge's 50%
    pub offset: f64,
}

/// one run's stimulus: the data inputs at the edge before the judged one, from EARLY on, and
/// the edge that a constraint moves
#[derive(Debug, Clone, PartialEq)]
pub struct Scene {
    pub stored: bool,
    pub before: BTreeMap<String, bool>,
    pub after: BTreeMap<String, bool>,
    pub moving: Option<Moving>,
    pub pulse: Pulse,
    pub clock_slew: f64,
    /// the fast clock fall after the edge before, once the output has settled at its load
    pub fall: f64,
    pub phases: Phases,
}

/// clock waveform: the edge before, then the judged rise with its 50% at `judged`
pub fn clock_points(vdd: f64, slew: f64, fall_at: f64, judged: f64, pulse: Pulse, stop: f64) -> Vec<(f64, f64)> {
    let length = ramp(slew);
    let mut points = vec![(0.0, 0.0), (PREP, 0.0), (PREP + FAST, vdd)];
    match pulse {
        Pulse::Low(width) => {
            let fall = judged - width - length / 2.0;
            let rise = judged - length / 2.0;
            points.push((fall, vdd));
            if fall + length <= rise {
                points.extend([(fall + length, 0.0), (rise, 0.0)]);
            } else {
                // the edges meet above 0 V, a valley width/2 before the judged 50%
                points.push((judged - width / 2.0, vdd - vdd * (width + length) / (2.0 * length)));
            }
            points.push((judged + length / 2.0, vdd));
            points.push((stop, vdd));
        }
        Pulse::None | Pulse::High(_) => {
            points.extend([(fall_at, vdd), (fall_at + FAST, 0.0), (judged - length / 2.0, 0.0)]);
            match pulse {
                Pulse::High(width) => {
                    let fall = judged + width - length / 2.0;
                    if judged + length / 2.0 <= fall {
                        points.extend([(judged + length / 2.0, vdd), (fall, vdd), (fall + length, 0.0)]);
                    } else {
                        points.extend([(judged + width / 2.0, vdd * (width + length) / (2.0 * length)), (judged + width + length / 2.0, 0.0)]);
                    }
                    points.push((stop, 0.0));
                }
                _ => points.extend([(judged + length / 2.0, vdd), (stop, vdd)]),
            }
        }
    }
    points
}

impl Scene {
    /// the judged edge's 50%, after every edge before it has room
    pub fn judged(&self) -> f64 {
        let clock = ramp(self.clock_slew);
        let mut judged = self.fall + FAST + self.phases.low + clock / 2.0;
        if let Pulse::Low(width) = self.pulse {
            judged = judged.max(self.fall + width + clock);
        }
        if let Some(moving) = &self.moving {
            // the master latch has been open with the level before the edge: the level that a
            // setup edge replaces, or the level that a hold edge must leave stored
            let start = self.fall + FAST + self.phases.kept;
            judged = judged.max(start - moving.offset + ramp(moving.slew) / 2.0);
        }
        judged
    }

    /// every input's source
    fn sources(&self, setup: &Setup, ports: &Ports, clock: &str, judged: f64, stop: f64) -> Result<Vec<Source>> {
        let vdd = setup.vdd;
        let volts = |level: bool| if level { vdd } else { 0.0 };
        let mut sources = Vec::new();
        for pin in &ports.inputs {
            if pin == clock {
                sources.push(Source { pin: pin.clone(), points: spice::pwl(&clock_points(vdd, self.clock_slew, self.fall, judged, self.pulse, stop)) });
                continue;
            }
            let before = *self.before.get(pin).with_context(|| format!("{} pin {pin} has no level before the judged edge", setup.name))?;
            let after = self.after.get(pin).copied().unwrap_or(before);
            let mut points = vec![(0.0, volts(before))];
            let mut level = before;
            if after != before {
                points.extend([(EARLY, volts(before)), (EARLY + FAST, volts(after))]);
                level = after;
            }
            if let Some(moving) = self.moving.as_ref().filter(|moving| &moving.pin == pin) {
                if moving.to == level {
                    bail!("{} pin {pin} already lies at the level its constrained edge goes to", setup.name);
                }
                let length = ramp(moving.slew);
                let start = judged + moving.offset - length / 2.0;
                if start < stop {
                    points.extend([(start, volts(level)), (start + length, volts(moving.to))]);
                    level = moving.to;
                }
            }
            points.push((stop.max(points.last().unwrap().0 + 1e-12), volts(level)));
            sources.push(Source { pin: pin.clone(), points: spice::pwl(&points) });
        }
        Ok(sources)
    }
}

/// The pushout rule: a run passes where its output crossed 50% within DEGRADE of the settled
/// clock to Q and ended within 10% of the stored level.
pub fn passes(settled: f64, delay: Option<f64>, end_volts: f64, level: f64, vdd: f64) -> bool {
    match delay {
        Some(delay) => delay <= (1.0 + DEGRADE) * settled && (end_volts - level).abs() <= 0.1 * vdd,
        None => false,
    }
}

/// the output before the judged edge lies within 10% of the level it leaves
pub fn prepared(before: f64, level: f64, vdd: f64) -> Result<()> {
    if (before - (vdd - level)).abs() > 0.1 * vdd {
        bail!("the output lies at {before:.3} V before the judged clock edge, not at {:.1} V, so the clock edge before it did not store that level", vdd - level);
    }
    Ok(())
}

/// a settled run ends within 10% of the stored level
pub fn stores(end: f64, level: f64, vdd: f64) -> Result<()> {
    if (end - level).abs() > 0.1 * vdd {
        bail!("the output ends at {end:.3} V, not within 10% of the stored {level:.1} V, so the flop did not store the level its data inputs held long before the clock edge, or the run ended before it did");
    }
    Ok(())
}

/// A bisection on an offset where larger offsets pass. The ends are run first; an end on the
/// wrong side moves the bracket past it, twice as wide, at most MOST_WIDENINGS times. A pulse
/// width that passes at its floor has the floor as its bound.
#[derive(Debug, Clone, PartialEq)]
pub struct Bisection {
    pub low: f64,
    pub high: f64,
    low_known: bool,
    high_known: bool,
    /// where a pulse's width stops
    floor: Option<f64>,
    pub runs: usize,
    pub widenings: usize,
}

impl Bisection {
    pub fn new(low: f64, high: f64, floor: Option<f64>) -> Result<Bisection> {
        if !(high > low) {
            bail!("the bracket [{:.1}, {:.1}] ps is empty", low * 1e12, high * 1e12);
        }
        let low = floor.map_or(low, |floor| low.max(floor));
        Ok(Bisection { low, high, low_known: false, high_known: false, floor, runs: 0, widenings: 0 })
    }

    /// offsets to run next, none once done
    pub fn wants(&self) -> Vec<f64> {
        let mut wanted = Vec::new();
        if !self.low_known {
            wanted.push(self.low);
        }
        if !self.high_known {
            wanted.push(self.high);
        }
        if wanted.is_empty() && self.high - self.low > RESOLUTION {
            wanted.push((self.low + self.high) / 2.0);
        }
        wanted
    }

    /// results of the offsets that wants() gave
    pub fn take(&mut self, results: &[(f64, bool)]) -> Result<()> {
        self.runs += results.len();
        if self.runs > MOST_RUNS {
            bail!("the search took more than {MOST_RUNS} runs between {:.1} and {:.1} ps", self.low * 1e12, self.high * 1e12);
        }
        let ends = !self.low_known || !self.high_known;
        let width = self.high - self.low;
        let low_passes = results.iter().find(|(offset, _)| !self.low_known && *offset == self.low).map(|(_, passed)| *passed);
        let high_passes = results.iter().find(|(offset, _)| !self.high_known && *offset == self.high).map(|(_, passed)| *passed);
        if !ends {
            let [(offset, passed)] = results else { bail!("a bisection step takes one run, not {}", results.len()) };
            if *passed {
                self.high = *offset;
            } else {
                self.low = *offset;
            }
            return Ok(());
        }
        match (low_passes, high_passes) {
            (Some(true), Some(false)) => bail!(
                "the store passes at {:.1} ps and fails at {:.1} ps, so it does not pass above one offset",
                self.low * 1e12,
                self.high * 1e12
            ),
            (Some(true), _) if self.floor.is_some_and(|floor| self.low <= floor) => {
                // a pulse that stores at the floor, zero width at 50%, has no narrower width
                self.high = self.low;
                self.low_known = true;
                self.high_known = true;
            }
            (Some(true), _) => {
                self.widen()?;
                self.high = self.low;
                self.low = self.floor.map_or(self.high - 2.0 * width, |floor| (self.high - 2.0 * width).max(floor));
                self.low_known = false;
                self.high_known = true;
            }
            (_, Some(false)) => {
                self.widen()?;
                self.low = self.high;
                self.high += 2.0 * width;
                self.low_known = true;
                self.high_known = false;
            }
            (low, high) => {
                self.low_known |= low.is_some();
                self.high_known |= high.is_some();
            }
        }
        Ok(())
    }

    fn widen(&mut self) -> Result<()> {
        self.widenings += 1;
        if self.widenings > MOST_WIDENINGS {
            bail!(
                "the bracket was widened {MOST_WIDENINGS} times and holds no bound between {:.1} and {:.1} ps",
                self.low * 1e12,
                self.high * 1e12
            );
        }
        Ok(())
    }

    /// the least offset known to pass
    pub fn bound(&self) -> Option<f64> {
        (self.low_known && self.high_known && self.high - self.low <= RESOLUTION).then_some(self.high)
    }
}

/// the greatest, the most restrictive of a table point's side states
pub fn worst(bounds: &[f64]) -> Option<f64> {
    bounds.iter().copied().reduce(f64::max)
}

/// bounds of a baseline corner, by search
#[derive(Default)]
pub struct Board {
    /// cells whose baseline runs in this build, with their bounds once known
    bounds: Mutex<BTreeMap<String, Option<Result<BTreeMap<String, f64>, String>>>>,
    ready: Condvar,
}

impl Board {
    pub fn expecting(cells: &[String]) -> Board {
        Board { bounds: Mutex::new(cells.iter().map(|cell| (cell.clone(), None)).collect()), ready: Condvar::new() }
    }

    pub fn publish(&self, cell: &str, found: Result<BTreeMap<String, f64>, String>) {
        self.bounds.lock().unwrap().insert(cell.to_string(), Some(found));
        self.ready.notify_all();
    }

    /// the baseline's bounds, waiting for them; none where the baseline is not in this build
    pub fn wait(&self, cell: &str) -> Result<Option<BTreeMap<String, f64>>> {
        let mut bounds = self.bounds.lock().unwrap();
        loop {
            match bounds.get(cell) {
                None => return Ok(None),
                Some(Some(Ok(found))) => return Ok(Some(found.clone())),
                Some(Some(Err(error))) => bail!("{cell} at {BASELINE} failed, and its bounds seed this corner: {error}"),
                Some(None) => bounds = self.ready.wait(bounds).unwrap(),
            }
        }
    }
}

fn flop<'a>(setup: &Setup<'a>) -> Result<&'a FlopEntry> {
    setup.entry.ff.as_ref().with_context(|| format!("{} has no ff group", setup.name))
}

fn levels(arc: &ArcStates) -> Result<&[BTreeMap<String, bool>; 2]> {
    arc.levels.as_ref().with_context(|| format!("the rising_edge arc from {} to {} has no data levels", arc.input, arc.output))
}

/// rough clock to Q, for windows
fn estimate(setup: &Setup, load: f64) -> f64 {
    setup.entry.inner_delay_ps * 1e-12 + 2.2 * setup.entry.drive_kohm * 1e3 * (load + super::SELF_LOAD)
}

/// where the judged edge of a plain run lies, with the clock falling after `settle`
pub fn fall_after(settle: f64) -> f64 {
    FALL.max(PREP + FAST + settle)
}

pub fn judged_after(settle: f64, slew: f64) -> f64 {
    fall_after(settle) + FAST + PHASES.low + ramp(slew) / 2.0
}

/// the clock falls after the output has settled from the edge before
fn fall_time(setup: &Setup, load: f64) -> f64 {
    FALL.max(PREP + FAST + 2.0 * estimate(setup, load))
}

/// Measures of a judged edge: the output's crossing (named d), its slew, its level just before
/// the judged ramp and at the end.
fn judged_measures(setup: &Setup, measure: &dyn Fn(&str) -> String, output: &str, rises: bool, judged: f64, length: f64, stop: f64) -> Vec<String> {
    let half = number(setup.vdd / 2.0);
    let (low, high) = (number(super::SLEW_LOW * setup.vdd), number(super::SLEW_HIGH * setup.vdd));
    let edge = if rises { "rise" } else { "fall" };
    let from = number(judged - length / 2.0);
    let slew = if rises {
        format!("trig v({output}) val={low} td={from} rise=1 targ v({output}) val={high} td={from} rise=1")
    } else {
        format!("trig v({output}) val={high} td={from} fall=1 targ v({output}) val={low} td={from} fall=1")
    };
    vec![
        format!("{} trig at={} targ v({output}) val={half} td={from} {edge}=1", measure("d"), number(judged)),
        format!("{} {slew}", measure("s")),
        format!("{} find v({output}) at={from}", measure("b")),
        format!("{} find v({output}) at={}", measure("e"), number(stop)),
    ]
}

/// One run of a scene. A table run also measures the ECSM thresholds, which are optional where
/// the delay is.
#[allow(clippy::too_many_arguments)]
fn run_of(setup: &Setup, ports: &Ports, name: String, scene: &Scene, output: &str, measure: &dyn Fn(&str) -> String, load: f64, window: f64, max_step: f64, optional: bool, waveform: bool) -> Result<Run> {
    let clock = flop(setup)?.clock()?;
    let judged = scene.judged();
    let length = ramp(scene.clock_slew);
    let stop = judged - length / 2.0 + window;
    let level = if scene.stored { setup.vdd } else { 0.0 };
    let mut measures = judged_measures(setup, measure, output, scene.stored, judged, length, stop - 0.001 * window);
    let thresholds = if waveform { setup.threshold_measures(measure, &format!("trig at={}", number(judged)), output, scene.stored, Some(judged - length / 2.0)) } else { Vec::new() };
    let names: Vec<String> = thresholds.iter().map(|line| line.split_whitespace().next().unwrap().to_string()).collect();
    measures.extend(thresholds);
    let expected: Vec<String> = measures.iter().map(|line| line.split_whitespace().next().unwrap().to_string()).collect();
    Ok(Run {
        name,
        sources: scene.sources(setup, ports, &clock, judged, stop)?,
        loads: ports.outputs.iter().map(|pin| Load { pin: pin.clone(), farads: number(load) }).collect(),
        print_step: number(max_step / 10.0),
        stop: number(stop),
        max_step: number(max_step),
        optional: if optional { [vec![measure("d"), measure("s")], names].concat() } else { Vec::new() },
        origin: Some(Origin { half: judged, start: judged - length / 2.0 }),
        expected,
        measures,
        end: Some(End { measure: measure("e"), pin: output.to_string(), window, final_volts: level, swing: setup.vdd }),
    })
}

/// The two runs of a clock to Q table point, Q rising in the first. The edge before the judged
/// one stores the other level, and the data inputs move to the stored level at EARLY.
pub(super) fn pair(setup: &Setup, ports: &Ports, tag: &str, arc: &ArcStates, point: Point) -> Result<Vec<Run>> {
    let [high, low] = levels(arc)?;
    let length = ramp(point.slew);
    let expected = estimate(setup, point.load);
    let planned = length + 100e-12 + 2.0 * expected + 4.0 * setup.edge_estimate(point);
    let max_step = setup.method.step_fraction * setup.edge_estimate(point);
    let mut runs = Vec::new();
    for (run, (stored, before, after)) in [(1, (true, low, high)), (2, (false, high, low))] {
        let window = match point.reach {
            Some(reach) => planned.min(length + QUIET + REACHES * reach[run - 1].max(0.0)),
            None => planned,
        };
        let scene = Scene { stored, before: before.clone(), after: after.clone(), moving: None, pulse: Pulse::None, clock_slew: point.slew, fall: fall_time(setup, point.load), phases: PHASES };
        let name = format!("{tag}_{run}: {} rise to {} {} at slew {:.4e} s, load {:.4e} F", arc.input, arc.output, if stored { "rise" } else { "fall" }, point.slew, point.load);
        // a flop that never stores gives no edge, and the stored level tells why
        // named as the shared reader takes them: TAG_d1, TAG_s1 and TAG_e1
        let measure = |what: &str| format!("{tag}_{what}{run}");
        runs.push(run_of(setup, ports, name, &scene, &arc.output, &measure, setup.deck_load(&arc.output, stored, point.load)?, window, max_step, true, true)?);
    }
    Ok(runs)
}

/// Charge runs of a flop input: the input turns over with the clock low after the edge before,
/// and the clock's own runs are its judged rise and a fall from high.
pub(super) fn charge_pair(setup: &Setup, ports: &Ports, tag: &str, arc: &ArcStates, input: &str, point: Point) -> Result<Vec<Run>> {
    let clock = flop(setup)?.clock()?;
    let background = &levels(arc)?[1];
    let vdd = setup.vdd;
    let length = ramp(point.slew);
    let start = FALL + FAST + PHASES.low;
    let window = length + 100e-12 + 2.0 * estimate(setup, point.load) + 8.0 * setup.edge_estimate(point);
    let stop = start + window;
    let max_step = setup.method.step_fraction * setup.edge_estimate(point);
    let mut runs = Vec::new();
    for (number_of, (from, to)) in [(1, (0.0, vdd)), (2, (vdd, 0.0))] {
        let mut sources = Vec::new();
        for pin in &ports.inputs {
            let points = if pin == input && pin == &clock {
                if to > from {
                    vec![(0.0, 0.0), (PREP, 0.0), (PREP + FAST, vdd), (FALL, vdd), (FALL + FAST, 0.0), (start, 0.0), (start + length, vdd), (stop, vdd)]
                } else {
                    vec![(0.0, 0.0), (PREP, 0.0), (PREP + FAST, vdd), (start, vdd), (start + length, 0.0), (stop, 0.0)]
                }
            } else if pin == &clock {
                vec![(0.0, 0.0), (PREP, 0.0), (PREP + FAST, vdd), (FALL, vdd), (FALL + FAST, 0.0), (stop, 0.0)]
            } else if pin == input {
                vec![(0.0, from), (start, from), (start + length, to), (stop, to)]
            } else {
                let level = if *background.get(pin).with_context(|| format!("{} pin {pin} has no level", setup.name))? { vdd } else { 0.0 };
                vec![(0.0, level), (stop, level)]
            };
            sources.push(Source { pin: pin.clone(), points: spice::pwl(&points) });
        }
        let measures = vec![format!("{tag}_q{number_of} integ i(v{input}) from={} to={}", number(start), number(stop))];
        runs.push(Run {
            name: format!("{tag}_{number_of}: charge of {input} {}", if to > from { "rising" } else { "falling" }),
            sources,
            loads: ports.outputs.iter().map(|pin| Load { pin: pin.clone(), farads: number(point.load) }).collect(),
            print_step: number(max_step / 10.0),
            stop: number(stop),
            max_step: number(max_step),
            expected: vec![format!("{tag}_q{number_of}")],
            optional: Vec::new(),
            origin: None,
            measures,
            end: None,
        });
    }
    Ok(runs)
}

/// one constraint table of the cell
#[derive(Debug, Clone, PartialEq)]
pub struct TableKind {
    pub pin: String,
    pub kind: TimingType,
    /// rise_constraint where the constrained edge rises, or a high pulse
    pub rises: bool,
}

impl TableKind {
    pub fn name(&self) -> String {
        format!("{} {} {}", self.pin, self.kind.liberty(), if self.rises { "rise_constraint" } else { "fall_constraint" })
    }

    fn bracket(&self) -> (f64, f64, Option<f64>) {
        match self.kind {
            TimingType::SetupRising => (-0.3e-9, 1.7e-9, None),
            TimingType::HoldRising => (-1.7e-9, 0.3e-9, None),
            _ => (0.0, 2e-9, Some(0.0)),
        }
    }
}

/// A constrained pin's side states: the other data inputs where the pin decides the stored
/// level. A scan_enable pin keeps every such state, so it is judged storing either level; a data
/// or scan input has the others at the level it must not store, so any leak through the
/// multiplexer works against it.
pub fn constraint_states(entry: &FlopEntry, nextstate_type: &BTreeMap<String, String>, pin: &str, setup_kind: bool, rises: bool) -> Result<Vec<(BTreeMap<String, bool>, bool)>> {
    let next = Expression::parse(&entry.next_state)?;
    let others: Vec<String> = next.pins().into_iter().filter(|other| other != pin).collect();
    let mut found = Vec::new();
    for code in 0..(1usize << others.len()) {
        let mut state: BTreeMap<String, bool> = others.iter().enumerate().map(|(bit, other)| (other.clone(), code >> bit & 1 == 1)).collect();
        state.insert(pin.to_string(), rises);
        let with_to = next.eval(&state)?;
        state.insert(pin.to_string(), !rises);
        let with_from = next.eval(&state)?;
        state.remove(pin);
        if with_to == with_from {
            continue;
        }
        let stored = if setup_kind { with_to } else { with_from };
        let selects = nextstate_type.get(pin).is_some_and(|kind| kind == "scan_enable");
        let against = others.iter().filter(|other| nextstate_type.get(*other).is_none_or(|kind| kind != "scan_enable")).all(|other| state[other] != stored);
        if selects || against {
            found.push((state, stored));
        }
    }
    if found.is_empty() {
        bail!("next_state \"{}\" has no side state in which {pin} decides the stored level", entry.next_state);
    }
    Ok(found)
}

/// one search of one table point and side state
struct Search {
    request: usize,
    key: String,
    scene: Scene,
    settled: String,
    bisection: Bisection,
}

/// a scene at an offset or a pulse width
fn moved(scene: &Scene, offset: f64, kind: TimingType) -> Scene {
    let mut scene = scene.clone();
    match kind {
        TimingType::MinPulseWidth => {
            scene.pulse = match scene.pulse {
                Pulse::High(_) => Pulse::High(offset),
                _ => Pulse::Low(offset),
            }
        }
        TimingType::SetupRising => scene.moving.as_mut().expect("a setup search moves its pin").offset = -offset,
        _ => scene.moving.as_mut().expect("a hold search moves its pin").offset = offset,
    }
    scene
}

/// a table point's scenes, one by side state, with the offset or width still at zero
fn scenes(setup: &Setup, arc: &ArcStates, kind: &TableKind, clock_slew: f64, data_slew: f64, load: f64, phases: Phases) -> Result<Vec<Scene>> {
    let ff = flop(setup)?;
    let [high, low] = levels(arc)?;
    let fall = fall_time(setup, load);
    if kind.kind == TimingType::MinPulseWidth {
        let pulse = if kind.rises { Pulse::High(0.0) } else { Pulse::Low(0.0) };
        return Ok([(true, low, high), (false, high, low)]
            .into_iter()
            .map(|(stored, before, after)| Scene { stored, before: before.clone(), after: after.clone(), moving: None, pulse, clock_slew, fall, phases })
            .collect());
    }
    let setup_kind = kind.kind == TimingType::SetupRising;
    let mut found = Vec::new();
    for (state, stored) in constraint_states(ff, &setup.entry.nextstate_type, &kind.pin, setup_kind, kind.rises)? {
        let mut from = state.clone();
        from.insert(kind.pin.clone(), !kind.rises);
        let mut to = state;
        to.insert(kind.pin.clone(), kind.rises);
        let moving = Some(Moving { pin: kind.pin.clone(), to: kind.rises, slew: data_slew, offset: 0.0 });
        let (before, after) = if setup_kind { (from.clone(), from) } else { (to, from) };
        found.push(Scene { stored, before, after, moving, pulse: Pulse::None, clock_slew, fall, phases });
    }
    Ok(found)
}

/// the settled run of a scene: no constrained edge, no judged pulse
fn settled_scene(scene: &Scene) -> Scene {
    let mut settled = scene.clone();
    // a setup edge's level is stored; a hold stores the level its pin holds from EARLY
    if let Some(moving) = settled.moving.take()
        && scene.before.get(&moving.pin) == scene.after.get(&moving.pin)
    {
        settled.after.insert(moving.pin, moving.to);
    }
    settled.pulse = Pulse::None;
    settled
}

fn settled_key(scene: &Scene) -> String {
    format!("{:e} {:?} {:?}", scene.clock_slew, scene.before, scene.after)
}

/// one constraint point to search: a table, its clock slew and, but for min_pulse_width, its
/// data slew
#[derive(Debug, Clone, PartialEq)]
pub struct Request {
    pub kind: TableKind,
    pub clock_slew: f64,
    pub data_slew: Option<f64>,
    /// names the point's searches, with the side state after it, as the baseline's seeds do
    pub key: String,
}

/// The bound of every request and side state, found by bisection at the first load of the
/// output's grid, each request's bounds in the order of its side states. Every search takes its
/// next step in one batch of runs. A seed of the same key brackets its search.
#[allow(clippy::too_many_arguments)]
pub(super) fn search(setup: &Setup, ports: &Ports, arc: &ArcStates, session: &mut Session, record: &mut Record, requests: &[Request], seeds: Option<&BTreeMap<String, f64>>, phases: Phases) -> Result<Vec<Vec<f64>>> {
    let ff = flop(setup)?;
    let load = setup.grids.get(&arc.output).and_then(|grid| grid.loads.first()).copied().with_context(|| format!("{} pin {} has no grid", setup.name, arc.output))?;
    let max_step = ff.constraint_step_ps * 1e-12;

    let mut searches = Vec::new();
    for (request_index, request) in requests.iter().enumerate() {
        ensure!(request.data_slew.is_some() != (request.kind.kind == TimingType::MinPulseWidth), "{} {}: a setup or hold point takes a data slew and a min_pulse_width point none", setup.name, request.key);
        let data_slew = request.data_slew.unwrap_or(request.clock_slew);
        for (state, scene) in scenes(setup, arc, &request.kind, request.clock_slew, data_slew, load, phases)?.into_iter().enumerate() {
            let key = format!("{} {state}", request.key);
            let (low_end, high_end, floor) = match seeds.and_then(|seeds| seeds.get(&key)) {
                Some(bound) => {
                    let half = (SEED_SHARE * bound.abs()).max(SEED_LEAST);
                    (bound - half, bound + half, request.kind.bracket().2)
                }
                None => request.kind.bracket(),
            };
            let bisection = Bisection::new(low_end, high_end, floor).with_context(|| format!("{} {key}", setup.name))?;
            let settled = settled_key(&settled_scene(&scene));
            searches.push(Search { request: request_index, key, scene, settled, bisection });
        }
    }

    // settled clock to Q of every scene
    let mut settled_runs = BTreeMap::new();
    for search in &searches {
        if !settled_runs.contains_key(&search.settled) {
            let scene = settled_scene(&search.scene);
            let tag = format!("k{}", settled_runs.len());
            let window = ramp(scene.clock_slew) + 3.0 * estimate(setup, load) + 200e-12;
            let name = format!("{tag}: settled clock to {} storing {} at clock slew {:.4e} s", arc.output, u8::from(scene.stored), scene.clock_slew);
            let run = run_of(setup, ports, name, &scene, &arc.output, &|what: &str| format!("{tag}_{what}"), load, window, max_step, false, false)?;
            settled_runs.insert(search.settled.clone(), (tag, run));
        }
    }
    let runs: Vec<Run> = settled_runs.values().map(|(_, run)| run.clone()).collect();
    let values = setup.simulate(session, ports, "settled clock to Q of the constraint runs", runs, record)?;
    let mut settled = BTreeMap::new();
    for (key, (tag, run)) in &settled_runs {
        let get = |what: &str| values.get(&format!("{tag}_{what}")).copied().with_context(|| format!("no {tag}_{what}"));
        let end = run.end.as_ref().expect("a settled run has an end");
        prepared(get("b")?, end.final_volts, setup.vdd).and_then(|()| stores(get("e")?, end.final_volts, setup.vdd)).with_context(|| format!("{} ({}), {}", setup.name, run.name, arc.output))?;
        settled.insert(key.clone(), get("d")?);
    }

    // bisection steps
    let mut step = 0;
    loop {
        let mut runs = Vec::new();
        let mut asked = Vec::new();
        for (index, search) in searches.iter().enumerate() {
            for offset in search.bisection.wants() {
                let tag = format!("b{}_{}", index, asked.iter().filter(|(at, _, _)| *at == index).count());
                let scene = moved(&search.scene, offset, requests[search.request].kind.kind);
                let window = settled[&search.settled] * (1.0 + DEGRADE) + TAIL + ramp(scene.clock_slew) / 2.0
                    + match scene.pulse {
                        Pulse::High(width) => width + ramp(scene.clock_slew),
                        _ => 0.0,
                    };
                let name = format!("{tag}: {} at offset {:.2} ps", search.key, offset * 1e12);
                runs.push(run_of(setup, ports, name, &scene, &arc.output, &|what: &str| format!("{tag}_{what}"), load, window, max_step, true, false)?);
                asked.push((index, offset, tag));
            }
        }
        if runs.is_empty() {
            break;
        }
        step += 1;
        let values = setup.simulate(session, ports, &format!("constraint search step {step}"), runs.clone(), record)?;
        let mut results: BTreeMap<usize, Vec<(f64, bool)>> = BTreeMap::new();
        for ((index, offset, tag), run) in asked.iter().zip(&runs) {
            let search = &searches[*index];
            let get = |what: &str| values.get(&format!("{tag}_{what}")).copied();
            let end = run.end.as_ref().expect("a search run has an end");
            prepared(get("b").with_context(|| format!("no {tag}_b"))?, end.final_volts, setup.vdd).with_context(|| format!("{} ({}), {}", setup.name, run.name, arc.output))?;
            let passed = passes(settled[&search.settled], get("d"), get("e").with_context(|| format!("no {tag}_e"))?, end.final_volts, setup.vdd);
            results.entry(*index).or_default().push((*offset, passed));
        }
        for (index, taken) in results {
            let search = &mut searches[index];
            let key = search.key.clone();
            search.bisection.take(&taken).with_context(|| format!("{} at {}: {key}", setup.name, setup.corner))?;
        }
    }

    let mut found = vec![Vec::new(); requests.len()];
    for search in &searches {
        let bound = search.bisection.bound().with_context(|| format!("{} {}: the search ended without a bound", setup.name, search.key))?;
        record.widened += search.bisection.widenings;
        found[search.request].push(bound);
    }
    Ok(found)
}

/// the constraint tables of a flop at one corner, found by bisection
pub struct Found {
    pub tables: Vec<(TableKind, Table)>,
    /// by search, the baseline's bounds for the dose corners
    pub bounds: BTreeMap<String, f64>,
}

pub fn kinds(setup: &Setup) -> Result<Vec<TableKind>> {
    let ff = flop(setup)?;
    let mut kinds = Vec::new();
    for pin in ff.data()? {
        for kind in [TimingType::SetupRising, TimingType::HoldRising] {
            for rises in [true, false] {
                kinds.push(TableKind { pin: pin.clone(), kind, rises });
            }
        }
    }
    for rises in [true, false] {
        kinds.push(TableKind { pin: ff.clock()?, kind: TimingType::MinPulseWidth, rises });
    }
    Ok(kinds)
}

/// Setup, hold and min_pulse_width tables: every point of each, the worst side state at each.
pub(super) fn constraints(setup: &Setup, ports: &Ports, arc: &ArcStates, session: &mut Session, record: &mut Record, seeds: Option<&BTreeMap<String, f64>>) -> Result<Found> {
    let ff = flop(setup)?;
    let ns = |slews: &[f64]| slews.iter().map(|slew| slew * 1e-9).collect::<Vec<f64>>();
    let (clock_slews, data_slews) = (ns(&ff.related_pin_transition_ns), ns(&ff.constrained_pin_transition_ns));
    let kinds = kinds(setup)?;
    let requests = table_requests(&kinds, &clock_slews, &data_slews);
    let found = search(setup, ports, arc, session, record, &requests, seeds, PHASES)?;
    assemble(&kinds, &clock_slews, &data_slews, &requests, &found).with_context(|| format!("{} at {}", setup.name, setup.corner))
}

/// A search for every point of every table, row by row: index_1 is the clock slew, index_2 the
/// data slew, and min_pulse_width has the clock slew alone.
fn table_requests(kinds: &[TableKind], clock_slews: &[f64], data_slews: &[f64]) -> Vec<Request> {
    let mut requests = Vec::new();
    for kind in kinds {
        for (i, clock_slew) in clock_slews.iter().enumerate() {
            if kind.kind == TimingType::MinPulseWidth {
                requests.push(Request { kind: kind.clone(), clock_slew: *clock_slew, data_slew: None, key: format!("{} {i} 0", kind.name()) });
                continue;
            }
            for (j, data_slew) in data_slews.iter().enumerate() {
                requests.push(Request { kind: kind.clone(), clock_slew: *clock_slew, data_slew: Some(*data_slew), key: format!("{} {i} {j}", kind.name()) });
            }
        }
    }
    requests
}

/// the tables from the bounds of table_requests, in its order, each point the worst side state
fn assemble(kinds: &[TableKind], clock_slews: &[f64], data_slews: &[f64], requests: &[Request], found: &[Vec<f64>]) -> Result<Found> {
    ensure!(requests.len() == found.len(), "{} searches for {} table points", found.len(), requests.len());
    let mut bounds = BTreeMap::new();
    let mut tables = Vec::new();
    let mut at = requests.iter().zip(found);
    for kind in kinds {
        let one_axis = kind.kind == TimingType::MinPulseWidth;
        let mut values = vec![vec![f64::NAN; if one_axis { 1 } else { data_slews.len() }]; clock_slews.len()];
        for row in values.iter_mut() {
            for value in row.iter_mut() {
                let (request, states) = at.next().context("fewer searches than table points")?;
                for (state, bound) in states.iter().enumerate() {
                    bounds.insert(format!("{} {state}", request.key), *bound);
                }
                *value = worst(states).with_context(|| format!("{}: no search", request.key))?;
            }
        }
        let table_of = if one_axis { Table::one_axis(clock_slews.to_vec(), values.iter().map(|row| row[0]).collect()) } else { Table { slews: clock_slews.to_vec(), loads: data_slews.to_vec(), values } };
        tables.push((kind.clone(), table_of));
    }
    ensure!(at.next().is_none(), "more searches than table points");
    Ok(Found { tables, bounds })
}

/// one side state's run beside a written bound
#[derive(Debug, Clone, Serialize)]
pub struct Outcome {
    pub state: String,
    /// clock to Q over its settled value, less one, in percent; none where the output never crossed
    pub pushout_pct: Option<f64>,
    pub passes: bool,
}

/// a written table's second runs at one point, the bound plus and less the margin
#[derive(Debug, Clone, Serialize)]
pub struct Second {
    pub table: String,
    pub clock_slew_ns: f64,
    pub data_slew_ns: Option<f64>,
    pub written_ps: f64,
    pub margin_ps: f64,
    pub above: Vec<Outcome>,
    pub below: Vec<Outcome>,
    pub passed: bool,
}

/// Every side state stores within the pushout above the bound, and one fails or pushes out
/// past it below.
pub fn judge_second(above: &[Outcome], below: &[Outcome]) -> bool {
    !above.is_empty() && !below.is_empty() && above.iter().all(|outcome| outcome.passes) && below.iter().any(|outcome| !outcome.passes)
}

/// Second runs of written constraint tables at the centre point of each, at the bound plus and
/// less the margin.
pub(super) fn second_runs(setup: &Setup, ports: &Ports, arc: &ArcStates, session: &mut Session, record: &mut Record, written: &[(TableKind, Table)], load: f64, margin: &dyn Fn(f64) -> f64) -> Result<Vec<Second>> {
    let max_step = flop(setup)?.constraint_step_ps * 1e-12;
    let describe = |scene: &Scene| scene.after.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ");

    // points and their scenes
    let mut points = Vec::new();
    for (kind, table) in written {
        let i = table.slews.len() / 2;
        let (j, data_slew) = if table.is_one_axis() { (0, None) } else { (table.loads.len() / 2, Some(table.loads[table.loads.len() / 2])) };
        let value = *table.values.get(i).and_then(|row| row.get(j)).with_context(|| format!("{} {} has no point {i} {j}", setup.name, kind.name()))?;
        let found = scenes(setup, arc, kind, table.slews[i], data_slew.unwrap_or(table.slews[i]), load, PHASES)?;
        points.push((kind.clone(), table.slews[i], data_slew, value, margin(value), found));
    }

    // settled clock to Q
    let mut settled_runs: BTreeMap<String, (String, Run)> = BTreeMap::new();
    for (_, _, _, _, _, found) in &points {
        for scene in found {
            let settled = settled_scene(scene);
            let key = settled_key(&settled);
            if !settled_runs.contains_key(&key) {
                let tag = format!("k{}", settled_runs.len());
                let window = ramp(settled.clock_slew) + 3.0 * estimate(setup, load) + 200e-12;
                let run = run_of(setup, ports, format!("{tag}: settled clock to {} storing {}", arc.output, u8::from(settled.stored)), &settled, &arc.output, &|what: &str| format!("{tag}_{what}"), load, window, max_step, false, false)?;
                settled_runs.insert(key, (tag, run));
            }
        }
    }
    let runs: Vec<Run> = settled_runs.values().map(|(_, run)| run.clone()).collect();
    let values = setup.simulate(session, ports, "settled clock to Q of the second runs", runs, record)?;
    let mut settled = BTreeMap::new();
    for (key, (tag, run)) in &settled_runs {
        let get = |what: &str| values.get(&format!("{tag}_{what}")).copied().with_context(|| format!("no {tag}_{what}"));
        let end = run.end.as_ref().expect("a settled run has an end");
        prepared(get("b")?, end.final_volts, setup.vdd).and_then(|()| stores(get("e")?, end.final_volts, setup.vdd)).with_context(|| format!("{} ({})", setup.name, run.name))?;
        settled.insert(key.clone(), get("d")?);
    }

    // the bound plus and less the margin
    let mut runs = Vec::new();
    let mut asked = Vec::new();
    for (number, (kind, _, _, value, margin, found)) in points.iter().enumerate() {
        for (side, offset) in [(0, value + margin), (1, if kind.kind == TimingType::MinPulseWidth { (value - margin).max(0.0) } else { value - margin })] {
            for (state, scene) in found.iter().enumerate() {
                let key = settled_key(&settled_scene(scene));
                let moved = moved(scene, offset, kind.kind);
                let tag = format!("v{number}_{side}_{state}");
                let window = settled[&key] * (1.0 + DEGRADE) + TAIL + ramp(moved.clock_slew) / 2.0
                    + match moved.pulse {
                        Pulse::High(width) => width + ramp(moved.clock_slew),
                        _ => 0.0,
                    };
                let name = format!("{tag}: {} at {:.2} ps", kind.name(), offset * 1e12);
                runs.push(run_of(setup, ports, name, &moved, &arc.output, &|what: &str| format!("{tag}_{what}"), load, window, max_step, true, false)?);
                asked.push((number, side, tag, key, describe(scene)));
            }
        }
    }
    let values = setup.simulate(session, ports, "constraint second runs", runs.clone(), record)?;
    let mut outcomes: BTreeMap<(usize, usize), Vec<Outcome>> = BTreeMap::new();
    for ((number, side, tag, key, state), run) in asked.iter().zip(&runs) {
        let get = |what: &str| values.get(&format!("{tag}_{what}")).copied();
        let end = run.end.as_ref().expect("a second run has an end");
        prepared(get("b").with_context(|| format!("no {tag}_b"))?, end.final_volts, setup.vdd).with_context(|| format!("{} ({})", setup.name, run.name))?;
        let delay = get("d");
        let passes = passes(settled[key], delay, get("e").with_context(|| format!("no {tag}_e"))?, end.final_volts, setup.vdd);
        let pushout_pct = delay.map(|delay| 100.0 * (delay / settled[key] - 1.0));
        outcomes.entry((*number, *side)).or_default().push(Outcome { state: state.clone(), pushout_pct, passes });
    }
    let mut found = Vec::new();
    for (number, (kind, clock_slew, data_slew, value, margin, _)) in points.iter().enumerate() {
        let above = outcomes.remove(&(number, 0)).unwrap_or_default();
        let below = outcomes.remove(&(number, 1)).unwrap_or_default();
        found.push(Second {
            table: kind.name(),
            clock_slew_ns: clock_slew * 1e9,
            data_slew_ns: data_slew.map(|slew| slew * 1e9),
            written_ps: value * 1e12,
            margin_ps: margin * 1e12,
            passed: judge_second(&above, &below),
            above,
            below,
        });
    }
    Ok(found)
}

/// the Liberty groups of a flop/// the Liberty groups of a flop
pub fn sequential(setup: &Setup, found: &Found) -> Result<Sequential> {
    let ff = flop(setup)?;
    let mut constraints = Vec::new();
    let clock = ff.clock()?;
    let mut by_pin: BTreeMap<(String, TimingType), [Option<Table>; 2]> = BTreeMap::new();
    for (kind, table) in &found.tables {
        by_pin.entry((kind.pin.clone(), kind.kind)).or_default()[usize::from(!kind.rises)] = Some(table.clone());
    }
    for ((pin, kind), [rise, fall]) in by_pin {
        let (Some(rise_constraint), Some(fall_constraint)) = (rise, fall) else { bail!("{} pin {pin} lacks one edge of its {} tables", setup.name, kind.liberty()) };
        constraints.push(Constraint { pin, related_pin: clock.clone(), timing_type: kind, rise_constraint, fall_constraint });
    }
    Ok(Sequential {
        ff: Flop { state: ff.state.clone(), inverted: ff.inverted.clone(), clocked_on: ff.clocked_on.clone(), next_state: ff.next_state.clone() },
        clocks: vec![clock],
        nextstate_type: setup.entry.nextstate_type.clone(),
        constraints,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn threshold(bound: f64, mut search: Bisection) -> Result<(f64, usize)> {
        loop {
            let wanted = search.wants();
            if wanted.is_empty() {
                return Ok((search.bound().unwrap(), search.runs));
            }
            let results: Vec<(f64, bool)> = wanted.iter().map(|offset| (*offset, *offset >= bound)).collect();
            search.take(&results)?;
        }
    }

    #[test]
    fn bisection_finds_a_bound_to_a_picosecond() {
        let (found, runs) = threshold(137.4e-12, Bisection::new(-0.3e-9, 1.7e-9, None).unwrap()).unwrap();
        assert!(found >= 137.4e-12 && found - 137.4e-12 <= RESOLUTION, "{found:e}");
        assert_eq!(runs, 2 + 11);
        // a seeded bracket takes fewer
        let (seeded, runs) = threshold(137.4e-12, Bisection::new(127e-12, 147e-12, None).unwrap()).unwrap();
        assert!((seeded - found).abs() <= RESOLUTION, "{seeded:e}");
        assert_eq!(runs, 2 + 5);
    }

    #[test]
    fn a_bracket_that_misses_is_widened_then_refused() {
        // above and below the bracket
        let (found, _) = threshold(180e-12, Bisection::new(127e-12, 147e-12, None).unwrap()).unwrap();
        assert!(found >= 180e-12 && found - 180e-12 <= RESOLUTION, "{found:e}");
        let (found, _) = threshold(-95e-12, Bisection::new(-30e-12, -10e-12, None).unwrap()).unwrap();
        assert!(found >= -95e-12 && found + 95e-12 <= RESOLUTION, "{found:e}");
        // four widenings reach 147 + 40 (1 + 2 + 4 + 8) ps, the fifth is refused
        assert!(threshold(747e-12, Bisection::new(127e-12, 147e-12, None).unwrap()).is_ok());
        let error = format!("{:#}", threshold(748e-12, Bisection::new(127e-12, 147e-12, None).unwrap()).unwrap_err());
        assert!(error.contains("widened 4 times"), "{error}");
        // a pulse width never goes below zero: a pulse that stores at zero width gives zero, one
        // that needs half a picosecond gives a bound within a picosecond above that
        let (found, runs) = threshold(-1e-12, Bisection::new(10e-12, 30e-12, Some(0.0)).unwrap()).unwrap();
        assert_eq!((found, runs), (0.0, 3));
        let (found, _) = threshold(0.5e-12, Bisection::new(10e-12, 30e-12, Some(0.0)).unwrap()).unwrap();
        assert!(found >= 0.5e-12 && found - 0.5e-12 <= RESOLUTION, "{found:e}");
        let (found, _) = threshold(-1e-12, Bisection::new(0.0, 2e-9, Some(0.0)).unwrap()).unwrap();
        assert_eq!(found, 0.0);
    }

    #[test]
    fn bisection_counts_its_runs_and_refuses_a_store_that_fails_high() {
        // a bracket of a whole second needs about 40 halvings to reach a picosecond
        let error = format!("{:#}", threshold(0.3, Bisection::new(0.0, 1.0, None).unwrap()).unwrap_err());
        assert!(error.contains("more than 40 runs"), "{error}");
        assert!(threshold(0.3e-3, Bisection::new(0.0, 1e-3, None).unwrap()).is_ok());

        let mut search = Bisection::new(0.0, 1e-9, None).unwrap();
        let error = format!("{:#}", search.take(&[(0.0, true), (1e-9, false)]).unwrap_err());
        assert!(error.contains("does not pass above one offset"), "{error}");
        assert!(Bisection::new(1e-9, 1e-9, None).is_err());
    }

    #[test]
    fn pushout_at_exactly_a_tenth_passes() {
        let settled = 250e-12;
        assert!(passes(settled, Some(275e-12), 1.8, 1.8, 1.8));
        assert!(!passes(settled, Some(275.001e-12), 1.8, 1.8, 1.8));
        // a late or missing crossing, or a level that returned
        assert!(!passes(settled, None, 1.8, 1.8, 1.8));
        assert!(passes(settled, Some(260e-12), 1.62, 1.8, 1.8));
        assert!(!passes(settled, Some(260e-12), 1.61, 1.8, 1.8));
        assert!(!passes(settled, Some(260e-12), 1.79, 0.0, 1.8));
    }

    #[test]
    fn a_flop_that_never_stores_is_refused() {
        // Q left at 0 V by the edge before, and still there after the judged edge that stores 1
        assert!(prepared(0.05, 1.8, 1.8).is_ok());
        let error = format!("{:#}", stores(0.05, 1.8, 1.8).unwrap_err());
        assert!(error.contains("did not store the level"), "{error}");
        // the edge before stored nothing
        let error = format!("{:#}", prepared(0.9, 1.8, 1.8).unwrap_err());
        assert!(error.contains("did not store"), "{error}");
        assert!(prepared(1.63, 0.0, 1.8).is_ok() && prepared(1.61, 0.0, 1.8).is_err() && prepared(1.63, 1.8, 1.8).is_err());
        assert!(stores(0.18, 0.0, 1.8).is_ok() && stores(0.181, 0.0, 1.8).is_err());
    }

    #[test]
    fn the_worse_state_is_the_greater_bound() {
        assert_eq!(worst(&[120e-12, 95e-12]), Some(120e-12));
        assert_eq!(worst(&[95e-12, 120e-12]), Some(120e-12));
        assert_eq!(worst(&[-60e-12, -80e-12]), Some(-60e-12));
        assert_eq!(worst(&[-80e-12, -60e-12]), Some(-60e-12));
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn tables_take_clock_slews_as_rows_and_data_slews_as_columns() {
        let setup_d = TableKind { pin: "D".into(), kind: TimingType::SetupRising, rises: true };
        let pulse = TableKind { pin: "CLK".into(), kind: TimingType::MinPulseWidth, rises: false };
        let kinds = [setup_d.clone(), pulse.clone()];
        let (clock, data) = ([0.01e-9, 0.4e-9, 1.5e-9], [0.02e-9, 0.9e-9]);
        let requests = table_requests(&kinds, &clock, &data);
        assert_eq!(requests.len(), 3 * 2 + 3);
        assert_eq!((requests[1].clock_slew, requests[1].data_slew, requests[1].key.as_str()), (0.01e-9, Some(0.9e-9), "D setup_rising rise_constraint 0 1"));
        assert_eq!((requests[2].clock_slew, requests[2].data_slew), (0.4e-9, Some(0.02e-9)));
        assert_eq!((requests[7].clock_slew, requests[7].data_slew, requests[7].key.as_str()), (0.4e-9, None, "CLK min_pulse_width fall_constraint 1 0"));

        // two side states at each point, the second the greater at some points and the first at others
        let found: Vec<Vec<f64>> = (0..requests.len()).map(|n| if n % 2 == 0 { vec![n as f64, n as f64 + 0.5] } else { vec![n as f64 + 0.5, n as f64] }).collect();
        let assembled = assemble(&kinds, &clock, &data, &requests, &found).unwrap();
        let (kind, table) = &assembled.tables[0];
        assert_eq!(kind, &setup_d);
        assert_eq!((table.slews.as_slice(), table.loads.as_slice()), (&clock[..], &data[..]));
        assert_eq!(table.values, vec![vec![0.5, 1.5], vec![2.5, 3.5], vec![4.5, 5.5]]);
        let (kind, table) = &assembled.tables[1];
        assert_eq!(kind, &pulse);
        assert!(table.is_one_axis());
        assert_eq!(table.values, vec![vec![6.5], vec![7.5], vec![8.5]]);
        assert_eq!(assembled.bounds["D setup_rising rise_constraint 2 1 0"], 5.5);
        assert_eq!(assembled.bounds["D setup_rising rise_constraint 2 1 1"], 5.0);

        // a search too few or too many, or a point with no side state, fails
        assert!(assemble(&kinds, &clock, &data, &requests, &found[1..]).is_err());
        let mut more = found.clone();
        more.push(vec![1.0]);
        assert!(assemble(&kinds, &clock, &data, &requests, &more).is_err());
        let mut empty = found;
        empty[4] = Vec::new();
        assert!(assemble(&kinds, &clock, &data, &requests, &empty).is_err());
    }

    fn scan_flop() -> (FlopEntry, BTreeMap<String, String>) {
        let entry = FlopEntry {
            state: "IQ".into(),
            inverted: "IQ_N".into(),
            clocked_on: "CLK".into(),
            next_state: "(D&!SCE) | (SCD&SCE)".into(),
            related_pin_transition_ns: vec![0.01, 0.5, 1.5],
            constrained_pin_transition_ns: vec![0.01, 0.2, 1.5],
            constraint_step_ps: 5.0,
        };
        let types = BTreeMap::from([("D".to_string(), "data".to_string()), ("SCD".to_string(), "scan_in".to_string()), ("SCE".to_string(), "scan_enable".to_string())]);
        (entry, types)
    }

    #[test]
    fn constrained_pins_take_their_side_states() {
        let (entry, types) = scan_flop();
        let state = |pairs: &[(&str, bool)]| pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect::<BTreeMap<_, _>>();
        // D rising in setup stores 1 with SCE low and SCD at 0
        assert_eq!(constraint_states(&entry, &types, "D", true, true).unwrap(), vec![(state(&[("SCD", false), ("SCE", false)]), true)]);
        // D rising in hold: the judged edge stores the 0 before it
        assert_eq!(constraint_states(&entry, &types, "D", false, true).unwrap(), vec![(state(&[("SCD", true), ("SCE", false)]), false)]);
        assert_eq!(constraint_states(&entry, &types, "SCD", true, false).unwrap(), vec![(state(&[("D", true), ("SCE", true)]), false)]);
        // SCE stores either level
        let select = constraint_states(&entry, &types, "SCE", true, true).unwrap();
        assert_eq!(select, vec![(state(&[("D", true), ("SCD", false)]), false), (state(&[("D", false), ("SCD", true)]), true)]);
        let mut garbled = entry.clone();
        garbled.next_state = "D & !D".into();
        assert!(constraint_states(&garbled, &types, "D", true, true).is_err());
    }

    #[test]
    fn constrained_edges_wait_for_the_master_latch() {
        let phases = Phases { low: 2e-9, kept: 1.5e-9 };
        let levels = |level: bool| BTreeMap::from([("D".to_string(), level)]);
        let plain = Scene { stored: true, before: levels(false), after: levels(true), moving: None, pulse: Pulse::None, clock_slew: 0.5e-9, fall: FALL, phases };
        // the judged rise starts `low` after the fall has ended
        assert!((plain.judged() - ramp(0.5e-9) / 2.0 - (FALL + FAST + 2e-9)).abs() < 1e-18);
        // a setup edge 1.9 ns before the clock starts `kept` after the fall has ended
        let mut setup = Scene { before: levels(false), after: levels(false), moving: Some(Moving { pin: "D".into(), to: true, slew: 0.5e-9, offset: -1.9e-9 }), ..plain.clone() };
        let start = |scene: &Scene| scene.judged() + scene.moving.as_ref().unwrap().offset - ramp(0.5e-9) / 2.0;
        assert!((start(&setup) - (FALL + FAST + 1.5e-9)).abs() < 1e-18);
        // a short one leaves the rise at `low`
        setup.moving.as_mut().unwrap().offset = -0.1e-9;
        assert!((setup.judged() - plain.judged()).abs() < 1e-18);
        // a hold edge 0.2 ns before the clock, after the master has held the kept level
        let mut hold = Scene { before: levels(true), after: levels(false), moving: Some(Moving { pin: "D".into(), to: true, slew: 0.5e-9, offset: -0.2e-9 }), ..plain.clone() };
        hold.phases = Phases { low: 0.4e-9, kept: 2e-9 };
        assert!((start(&hold) - (FALL + FAST + 2e-9)).abs() < 1e-18);
        // doubled, each phase takes twice as long
        let doubled = Scene { phases: phases.doubled(), ..plain.clone() };
        assert!((doubled.judged() - plain.judged() - 2e-9).abs() < 1e-18);
        assert_eq!(PHASES.doubled(), Phases { low: 2.0 * PHASES.low, kept: 2.0 * PHASES.kept });
    }

    #[test]
    fn clock_pulses_keep_their_width_at_half_swing() {
        let vdd = 1.8;
        let at_half = |points: &[(f64, f64)], rising: bool, after: f64| -> f64 {
            for pair in points.windows(2) {
                let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
                if t0 >= after && ((rising && v0 < 0.9 && v1 >= 0.9) || (!rising && v0 > 0.9 && v1 <= 0.9)) {
                    return t0 + (0.9 - v0) / (v1 - v0) * (t1 - t0);
                }
            }
            panic!("no crossing in {points:?}");
        };
        for (slew, width) in [(10e-12, 300e-12), (1.5e-9, 300e-12), (1.5e-9, 3e-9)] {
            let judged = 8e-9;
            let high = clock_points(vdd, slew, FALL, judged, Pulse::High(width), 20e-9);
            assert!((at_half(&high, true, 1e-9) - judged).abs() < 1e-15);
            assert!((at_half(&high, false, judged) - (judged + width)).abs() < 1e-15, "{high:?}");
            let low = clock_points(vdd, slew, FALL, judged, Pulse::Low(width), 20e-9);
            assert!((at_half(&low, false, 0.5e-9) - (judged - width)).abs() < 1e-15, "{low:?}");
            assert!((at_half(&low, true, judged - width) - judged).abs() < 1e-15);
            for points in [&high, &low] {
                assert!(points.windows(2).all(|pair| pair[1].0 > pair[0].0), "{points:?}");
            }
        }
    }
}
