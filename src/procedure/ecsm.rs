//! ECSM playback. Each played point is one ngspice run of decks/ecsm.sp with two halves that
//! share only the supplies. In the reference half the cell is driven as in its table run and
//! carries the table load alone, and a unity-gain voltage-controlled source copies its output to
//! a receiver, so the receiver does not load the driver. In the playback half a PWL source
//! replays the waveform read back from the written Liberty file into an identical receiver,
//! placed in time from the driver input's 50% point. Both receivers' output arrivals are
//! measured from that same point, so a waveform with a wrong time origin fails even when its
//! shape is right.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};
use serde::Serialize;

use super::combinational::{SideStates, arc_key, describe, slower};
use super::three_state::Released;
use super::{Point, Ports, Record, SLEW_HIGH, SLEW_LOW, Setup, arcs_of, rises};
use crate::cell::{ArcStates, CellEntry, Expression, state_of};
use crate::check::Limits;
use crate::dose::netlist::Netlist;
use crate::liberty::model::{Cell, ECSM_THRESHOLDS, TimingType, Waveforms, check_waveform};
use crate::spice::{self, Deck, Run, Session, Source, number};

pub const TEMPLATE: &str = "decks/ecsm.sp";

/// the cell both halves drive, at the corner's dose
#[derive(Debug, Clone)]
pub struct Receiver {
    pub name: String,
    pub netlist: PathBuf,
    pub input: String,
    pub output: String,
    /// ports in the order of its .subckt
    pub order: Vec<String>,
    pub inverts: bool,
    pub load: f64,
    /// rough pull resistance, for the run window
    pub drive_kohm: f64,
}

impl Receiver {
    pub fn new(name: &str, entry: &CellEntry, netlist: &Path, load: f64) -> Result<Receiver> {
        let read = Netlist::read(netlist)?;
        let (subcircuit, order) = read.subcircuit().with_context(|| format!("{} has no .subckt", netlist.display()))?;
        ensure!(subcircuit == name, "{} holds .subckt {subcircuit}, not the receiver {name}", netlist.display());
        let [(output, function)] = entry.outputs.iter().collect::<Vec<_>>()[..] else {
            bail!("the receiver {name} must have one output");
        };
        let inputs: Vec<&String> = order.iter().filter(|port| *port != output && !super::POWER.contains(&port.as_str()) && !super::GROUND.contains(&port.as_str())).collect();
        let [input] = inputs[..] else {
            bail!("the receiver {name} must have one input, and has {}", inputs.len());
        };
        let expression = Expression::parse(function)?;
        let at = |level: bool| expression.eval(&BTreeMap::from([(input.clone(), level)]));
        let inverts = match (at(false)?, at(true)?) {
            (true, false) => true,
            (false, true) => false,
            _ => bail!("the receiver {name}'s function \"{function}\" does not follow its input"),
        };
        Ok(Receiver { name: name.into(), netlist: netlist.to_path_buf(), input: input.clone(), output: output.clone(), order, inverts, load, drive_kohm: entry.drive_kohm })
    }

    /// its ports as an instance line names them, the input and the output on the nodes given
    fn ports(&self, input: &str, output: &str) -> String {
        self.order
            .iter()
            .map(|port| if *port == self.input { input } else if *port == self.output { output } else { port.as_str() })
            .collect::<Vec<_>>()
            .join(" ")
    }

    /// rough time for its output to settle after its input, which the end-level measures hold
    fn settle(&self) -> f64 {
        50e-12 + 3.0 * 2.2 * self.drive_kohm * 1e3 * (self.load + super::SELF_LOAD)
    }
}

/// the two receivers of one output of the cell
#[derive(Debug, Clone, Serialize)]
pub struct Receivers {
    pub pin: String,
    pub reference_ports: String,
    pub playback_ports: String,
}

#[derive(Debug, Clone, Serialize)]
struct PlaybackDeck {
    #[serde(flatten)]
    deck: Deck,
    receiver: String,
    /// included beside the cell's own, unless the receiver is the cell
    receiver_netlist: Option<String>,
    receiver_load: String,
    copies: Vec<Receivers>,
}

/// reference node names of an output's receivers
pub fn copies(receiver: &Receiver, outputs: &[String]) -> Vec<Receivers> {
    outputs
        .iter()
        .map(|pin| Receivers {
            pin: pin.clone(),
            reference_ports: receiver.ports(&format!("copy_{pin}"), &format!("reference_{pin}")),
            playback_ports: receiver.ports(&format!("play_{pin}"), &format!("playback_{pin}")),
        })
        .collect()
}

/// A played point of a table: its four corners and centre, which the characteriser ran, and
/// three points off the grid in both axes, at the middle of the last interval of each axis and at
/// the middle of a first and a middle interval.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Played {
    pub slew: f64,
    pub load: f64,
    /// the table point, of a stored waveform
    pub at: Option<(usize, usize)>,
}

pub fn played_points(slews: &[f64], loads: &[f64]) -> Result<Vec<Played>> {
    ensure!(slews.len() >= 2 && loads.len() >= 2, "a waveform set needs two or more slews and loads to be played between points");
    let (last_slew, last_load) = (slews.len() - 1, loads.len() - 1);
    let mut points: Vec<Played> = [(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), (last_slew / 2, last_load / 2)]
        .into_iter()
        .map(|(i, j)| Played { slew: slews[i], load: loads[j], at: Some((i, j)) })
        .collect();
    let middle = |axis: &[f64], interval: usize| (axis[interval] + axis[interval + 1]) / 2.0;
    for (i, j) in [(last_slew - 1, last_load - 1), (0, (last_load - 1) / 2), ((last_slew - 1) / 2, 0)] {
        points.push(Played { slew: middle(slews, i), load: middle(loads, j), at: None });
    }
    // a small grid's centre is a corner, and its points between coincide
    let mut kept: Vec<Played> = Vec::new();
    for point in points {
        if !kept.contains(&point) {
            kept.push(point);
        }
    }
    Ok(kept)
}

/// shares of the swing past the last threshold at which the played tail has a point
const TAIL: [f64; 5] = [0.95, 0.98, 0.99, 0.995, 0.999];

/// The playback source's points: the starting rail, the waveform at its thresholds from the
/// input's 50% point, and a tail towards the other rail. The edge leaves its rail one threshold
/// step before its first crossing, on the line of its first segment. Past the last crossing it
/// leaves with the slope that a parabola through the last three crossings has there and closes
/// on the other rail exponentially, with the time constant that slope gives, to the run's stop.
pub fn pwl_points(times: &[f64], half: f64, vdd: f64, rises: bool, stop: f64) -> Result<Vec<(f64, f64)>> {
    check_waveform("the played waveform", times)?;
    let last = times.len() - 1;
    let volts = |share: f64| if rises { share * vdd } else { (1.0 - share) * vdd };
    let step = ECSM_THRESHOLDS[1] - ECSM_THRESHOLDS[0];
    let before = times[0] - (times[1] - times[0]) * ECSM_THRESHOLDS[0] / step;
    ensure!(half + before > 0.0, "the played edge starts at {:e} s, before the run does", half + before);
    ensure!(half + times[last] < stop, "the played edge crosses {} at {:e} s, after the run's stop at {stop:e} s", ECSM_THRESHOLDS[last], half + times[last]);
    let left = 1.0 - ECSM_THRESHOLDS[last];
    let tau = left / end_slope(&times[last - 2..], &ECSM_THRESHOLDS[last - 2..]);
    let mut points = vec![(0.0, volts(0.0)), (half + before, volts(0.0))];
    points.extend(times.iter().zip(ECSM_THRESHOLDS).map(|(time, share)| (half + time, volts(share))));
    for share in TAIL {
        let time = half + times[last] + tau * (left / (1.0 - share)).ln();
        if time < stop {
            points.push((time, volts(share)));
        }
    }
    let reached = 1.0 - left * (-(stop - half - times[last]) / tau).exp();
    points.push((stop, volts(reached)));
    Ok(points)
}

/// The slope of the share of the swing at the last of three crossings, from the parabola through
/// them, or the last segment's where that parabola does not rise there.
fn end_slope(times: &[f64], shares: &[f64]) -> f64 {
    let [a, b, c] = [times[0], times[1], times[2]];
    let [sa, sb, sc] = [shares[0], shares[1], shares[2]];
    let slope = sa * (c - b) / ((a - b) * (a - c)) + sb * (c - a) / ((b - a) * (b - c)) + sc * (2.0 * c - a - b) / ((c - a) * (c - b));
    if slope > 0.0 && slope.is_finite() { slope } else { (sc - sb) / (c - b) }
}

/// Each figure's error as a share of its bound, the larger of the percentage of the reference
/// and the seconds: above 1 it fails.
pub fn share_of_bound(reference: f64, playback: f64, limits: Limits) -> f64 {
    (playback - reference).abs() / (limits.percent / 100.0 * reference.abs()).max(limits.seconds)
}

/// one played point of one transition table
#[derive(Debug, Clone, Serialize)]
pub struct Figure {
    pub cell: String,
    /// as OpenSTA names the table: input, output, timing_type and sense
    pub arc: String,
    /// the output edge, rise or fall
    pub edge: String,
    pub slew_ns: f64,
    pub load_pf: f64,
    /// true at a table point, false where the waveform is interpolated
    pub stored: bool,
    /// the group played: unconditional, or its when condition
    pub group: String,
    /// the side state of the run judged, the one with the largest delay where several ran
    pub state: String,
    pub reference_arrival_ps: f64,
    pub playback_arrival_ps: f64,
    pub reference_slew_ps: f64,
    pub playback_slew_ps: f64,
    /// the larger of the arrival's and the slew's error as a share of the bound
    pub share: f64,
    pub passed: bool,
    /// The reference driver's 50% time and 20% to 80% slew less the written waveform's, in ps,
    /// at a table point. They differ only by the receiver's copy and by the run window, so they
    /// hold the copy's isolation on every stored point.
    pub driver_delay_change_ps: Option<f64>,
    pub driver_slew_change_ps: Option<f64>,
    /// the larger of those changes as a share of 0.5% of the written figure or 0.1 ps: above 1
    /// the copy disturbed the driver, and the point fails
    pub driver_share: Option<f64>,
}

/// the bound on the reference driver against its written waveform
pub const ISOLATION: Limits = Limits { percent: 0.5, seconds: 0.1e-12 };

/// the worst figure: the largest share of its bound, the first of equal ones
pub fn worst(figures: &[Figure]) -> Option<&Figure> {
    figures.iter().fold(None, |kept: Option<&Figure>, figure| match kept {
        Some(kept) if kept.share >= figure.share => Some(kept),
        _ => Some(figure),
    })
}

/// The side states to play at one point of a group, none where the point repeats one of a
/// state group beside it. A state group plays its own state. The unconditional group of an arc
/// with several states took one state at each table point (`taken`, [slew][load]): a table point
/// plays that state, and a point between plays it where the four points around took the same
/// state, or every state otherwise, of which the slowest is judged. Where the arc is split, a
/// table point and a point between one state's four are those of that state's group, and are
/// not played again.
pub fn states_to_play(own: Option<usize>, taken: Option<&[Vec<usize>]>, split: bool, count: usize, slews: &[f64], loads: &[f64], point: Played) -> Result<Vec<usize>> {
    if let Some(state) = own {
        ensure!(state < count, "state {state} of an arc of {count}");
        return Ok(vec![state]);
    }
    if count == 1 {
        return Ok(vec![0]);
    }
    let taken = taken.context("the build record gives no state taken at each point of an arc with several")?;
    ensure!(taken.len() == slews.len() && taken.iter().all(|row| row.len() == loads.len()), "the record's states taken do not match the {} by {} grid", slews.len(), loads.len());
    ensure!(taken.iter().flatten().all(|state| *state < count), "the record takes a state beyond the arc's {count}");
    let around = match point.at {
        Some((i, j)) => vec![taken[i][j]],
        None => {
            let (i, _) = crate::grid::table::locate(slews, point.slew, "slew")?;
            let (j, _) = crate::grid::table::locate(loads, point.load, "load")?;
            vec![taken[i][j], taken[i + 1][j], taken[i][j + 1], taken[i + 1][j + 1]]
        }
    };
    let one = around.iter().all(|state| *state == around[0]);
    Ok(match (one, split) {
        (true, true) => Vec::new(),
        (true, false) => vec![around[0]],
        (false, _) => (0..count).collect(),
    })
}

/// one table point's run of one side state
struct Planned {
    arc: usize,
    group: String,
    rises: bool,
    run: usize,
    tag: String,
    state: usize,
    point: Played,
    /// the written waveform at a stored point
    written: Option<Vec<f64>>,
}

/// The measures both receivers give, from the input's 50% point: the output's 50% crossing
/// (a), its 20% to 80% slew (s) and its level at the end (e).
fn receiver_measures(name: &dyn Fn(&str) -> String, node: &str, rises: bool, origin: spice::Origin, vdd: f64, stop: f64) -> Vec<String> {
    let edge = if rises { "rise" } else { "fall" };
    let (low, high) = (number(SLEW_LOW * vdd), number(SLEW_HIGH * vdd));
    let (first, second) = if rises { (low, high) } else { (high, low) };
    let from = number(origin.start);
    vec![
        format!("{} trig at={} targ v({node}) val={} td={from} {edge}=1", name("a"), number(origin.half), number(vdd / 2.0)),
        format!("{} trig v({node}) val={first} td={from} {edge}=1 targ v({node}) val={second} td={from} {edge}=1", name("s")),
        format!("{} find v({node}) at={}", name("e"), number(stop)),
    ]
}

/// The cell's own run of one point, with the playback source of the judged output and both
/// receivers' measures, and a window longer by the receiver's settling.
#[allow(clippy::too_many_arguments)]
fn played_run(setup: &Setup, ports: &Ports, receiver: &Receiver, arc: &ArcStates, run: Run, run_number: usize, tag: &str, rises: bool, waveform: &[f64]) -> Result<Run> {
    let mut run = run;
    let origin = run.origin.with_context(|| format!("{tag}: the run has no judged input edge"))?;
    let stop: f64 = run.stop.parse().with_context(|| format!("{tag}: cannot read the stop time {}", run.stop))?;
    // the window holds both receivers' edges, where the played one comes later
    let last = waveform.last().copied().with_context(|| format!("{tag}: an empty waveform"))?;
    let stop = stop.max(origin.half + last) + receiver.settle();
    let points = pwl_points(waveform, origin.half, setup.vdd, rises, stop)?;
    for pin in &ports.outputs {
        let shape = if *pin == arc.output { spice::pwl(&points) } else { spice::pwl(&[(0.0, 0.0), (stop, 0.0)]) };
        run.sources.push(Source { pin: format!("play_{pin}"), points: shape });
    }
    // the receiver turns the edge over when it inverts
    let receiving = rises != receiver.inverts;
    let end = stop * (1.0 - 1e-4);
    for (half, node) in [("r", format!("reference_{}", arc.output)), ("p", format!("playback_{}", arc.output))] {
        let name = |what: &str| format!("{tag}_{half}{what}{run_number}");
        let measures = receiver_measures(&name, &node, receiving, origin, setup.vdd, end);
        run.expected.extend(measures.iter().map(|line| line.split_whitespace().next().unwrap().to_string()));
        run.measures.extend(measures);
    }
    run.stop = number(stop);
    run.name = format!("{} with its playback", run.name);
    Ok(run)
}

/// every delay table's waveforms of a written cell, played back at one corner
pub fn play(setup: &Setup, receiver: &Receiver, written: &Cell, side_states: &[SideStates], limits: Limits, record: &mut Record) -> Result<Vec<Figure>> {
    let ports = setup.ports()?;
    let arcs = arcs_of(setup)?;
    // a three-state output's own capacitance lies in every index_2, as the written file gives it
    let mut setup = setup.clone();
    for pin in &written.outputs {
        if let Some(own) = pin.capacitance {
            // only a disable run reads the levels before its edge, and none is played
            setup.released.insert(pin.name.clone(), Released { own, before: [f64::NAN; 2] });
        }
    }
    let setup = &setup;

    let mut planned = Vec::new();
    let mut runs = Vec::new();
    let mut group_number = 0;
    for pin in &written.outputs {
        for timing in pin.timing.iter().filter(|timing| timing.timing_type != TimingType::ThreeStateDisable) {
            group_number += 1;
            let place = format!("{} {} to {}", setup.name, timing.related_pin, pin.name);
            let index = arcs
                .iter()
                .position(|arc| arc.input == timing.related_pin && arc.output == pin.name && arc.kind == timing.timing_type && arc.sense == timing.timing_sense)
                .with_context(|| format!("{place}: the written {} {} arc is no arc of the cell", timing.timing_sense.liberty(), timing.timing_type.liberty()))?;
            let arc = &arcs[index];
            let key = arc_key(arc);
            let (group, own) = match &timing.condition {
                Some(condition) => {
                    let state = state_of(&condition.when)?;
                    let found = arc.states.iter().position(|known| *known == state).with_context(|| format!("{place}: when {} is no side state of the arc", condition.when))?;
                    (format!("when {}", condition.when), Some(found))
                }
                None => ("unconditional".to_string(), None),
            };
            let split = pin.timing.iter().any(|other| other.condition.is_some() && other.related_pin == timing.related_pin && other.timing_sense == timing.timing_sense && other.timing_type == timing.timing_type);
            let recorded = side_states.iter().find(|found| found.arc == key);
            for run_number in 1..=2 {
                let edge_rises = rises(arc, run_number);
                let waveforms: &Waveforms = if edge_rises { timing.rise_waveforms.as_ref() } else { timing.fall_waveforms.as_ref() }
                    .with_context(|| format!("{place}: the written arc has no waveforms of its {} output", if edge_rises { "rising" } else { "falling" }))?;
                for (at, point) in played_points(&waveforms.slews, &waveforms.loads)?.into_iter().enumerate() {
                    let waveform = match point.at {
                        Some((i, j)) => waveforms.times[i][j].clone(),
                        None => waveforms.at(point.slew, point.load)?,
                    };
                    // the window of a table run, from the written delay and slew of each edge
                    let mut window = Point::at(point.slew, point.load);
                    let reach = |run: usize| -> Result<f64> {
                        let (delay, slew) = if rises(arc, run) { (&timing.cell_rise, &timing.rise_transition) } else { (&timing.cell_fall, &timing.fall_transition) };
                        let at = |table: &crate::liberty::model::Table| crate::grid::table::interpolate(&table.slews, &table.loads, &table.values, point.slew, point.load);
                        Ok(at(delay)? + at(slew)?)
                    };
                    window.reach = Some([reach(1)?, reach(2)?]);
                    let taken = recorded.map(|found| found.taken[if edge_rises { 0 } else { 1 }].as_slice());
                    let states = states_to_play(own, taken, split, arc.states.len(), &waveforms.slews, &waveforms.loads, point).with_context(|| format!("{place}, {key}"))?;
                    for state in states {
                        let tag = format!("e{group_number}_{state}_{at}");
                        let pair = setup.pair(&ports, &tag, arc, &arc.states[state], window, false)?;
                        let own = pair.into_iter().nth(run_number - 1).with_context(|| format!("{tag}: no run {run_number}"))?;
                        runs.push(played_run(setup, &ports, receiver, arc, own, run_number, &tag, edge_rises, &waveform)?);
                        planned.push(Planned { arc: index, group: group.clone(), rises: edge_rises, run: run_number, tag, state, point, written: point.at.map(|_| waveform.clone()) });
                    }
                }
            }
        }
    }
    ensure!(!runs.is_empty(), "{} has no delay arc to play back", setup.name);

    let purpose = "ECSM playback";
    let mut session = open(setup, &ports, receiver, purpose, record)?;
    let values = setup.simulate(&mut session, &ports, purpose, runs, record)?;
    setup.close(session, record)?;

    // each table point: the kept state with the largest delay
    let mut figures = Vec::new();
    let mut groups: Vec<Vec<&Planned>> = Vec::new();
    for plan in &planned {
        match groups.last_mut() {
            Some(group) if group[0].arc == plan.arc && group[0].group == plan.group && group[0].run == plan.run && group[0].point == plan.point => group.push(plan),
            _ => groups.push(vec![plan]),
        }
    }
    for group in groups {
        let mut slowest: Option<(&Planned, f64, f64)> = None;
        for plan in group {
            let (delay, slew) = setup.run_edge(&values, &plan.tag, &arcs[plan.arc], plan.run)?;
            if slowest.is_none_or(|(_, kept_delay, kept_slew)| slower((delay, slew), (kept_delay, kept_slew))) {
                slowest = Some((plan, delay, slew));
            }
        }
        let (plan, delay, slew) = slowest.expect("a group has a run");
        let arc = &arcs[plan.arc];
        let get = |what: &str| {
            let name = format!("{}_{what}{}", plan.tag, plan.run);
            values.get(&name).copied().with_context(|| format!("no {name}"))
        };
        let receiving = plan.rises != receiver.inverts;
        for half in ["r", "p"] {
            let level = get(&format!("{half}e"))?;
            let rail = if receiving { setup.vdd } else { 0.0 };
            ensure!((level - rail).abs() <= 0.1 * setup.vdd, "{}: the {} receiver ends at {level:.3} V, not within 10% of {rail} V", plan.tag, if half == "r" { "reference" } else { "playback" });
        }
        let (reference_arrival, playback_arrival) = (get("ra")?, get("pa")?);
        let (reference_slew, playback_slew) = (get("rs")?, get("ps")?);
        ensure!(reference_slew > 0.0 && playback_slew > 0.0, "{}: a receiver slew is not positive", plan.tag);
        let share = share_of_bound(reference_arrival, playback_arrival, limits).max(share_of_bound(reference_slew, playback_slew, limits));
        // the driver's own edge at a table point, against the written waveform
        let change = plan.written.as_ref().map(|written| (delay - written[4], slew - (written[7] - written[1])));
        let driver_share = plan.written.as_ref().map(|written| share_of_bound(written[4], delay, ISOLATION).max(share_of_bound(written[7] - written[1], slew, ISOLATION)));
        figures.push(Figure {
            cell: setup.name.clone(),
            arc: format!("{} to {}, {}, {}", arc.input, arc.output, arc.kind.liberty(), arc.sense.liberty()),
            edge: if plan.rises { "rise" } else { "fall" }.into(),
            slew_ns: plan.point.slew * 1e9,
            load_pf: plan.point.load * 1e12,
            stored: plan.point.at.is_some(),
            group: plan.group.clone(),
            state: describe(&arc.states[plan.state]),
            reference_arrival_ps: reference_arrival * 1e12,
            playback_arrival_ps: playback_arrival * 1e12,
            reference_slew_ps: reference_slew * 1e12,
            playback_slew_ps: playback_slew * 1e12,
            share,
            passed: share <= 1.0 && driver_share.is_none_or(|driver| driver <= 1.0),
            driver_delay_change_ps: change.map(|(delay, _)| delay * 1e12),
            driver_slew_change_ps: change.map(|(_, slew)| slew * 1e12),
            driver_share,
        });
    }
    Ok(figures)
}

/// how the reference receiver meets the driver
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Wiring {
    /// through the unity-gain copy, as the playback runs
    Copied,
    /// on the driver's output itself, which loads it
    Loaded,
}

/// The driver's edges at points of its arcs in the playback circuit, with the reference
/// receiver wired as given and the playback sources still. The isolation test compares them
/// with the cell's own deck.
pub fn reference_edges(setup: &Setup, receiver: &Receiver, wiring: Wiring, points: &[(usize, usize, f64, f64)], record: &mut Record) -> Result<Vec<super::Edges>> {
    let ports = setup.ports()?;
    let arcs = arcs_of(setup)?;
    let mut runs = Vec::new();
    for (at, (arc, state, slew, load)) in points.iter().enumerate() {
        let found = arcs.get(*arc).with_context(|| format!("{} has no arc {arc}", setup.name))?;
        let levels = found.states.get(*state).with_context(|| format!("{} arc {arc} has no state {state}", setup.name))?;
        runs.extend(setup.pair(&ports, &format!("p{at}"), found, levels, Point::at(*slew, *load), false)?);
    }
    let purpose = "receiver isolation";
    let mut session = open_wired(setup, &ports, receiver, wiring, purpose, record)?;
    let values = setup.simulate(&mut session, &ports, purpose, runs, record)?;
    setup.close(session, record)?;
    points.iter().enumerate().map(|(at, (arc, _, _, _))| setup.edges(&values, &format!("p{at}"), &arcs[*arc])).collect()
}

/// the circuit with both halves, loaded once
fn open(setup: &Setup, ports: &Ports, receiver: &Receiver, purpose: &str, record: &mut Record) -> Result<Session> {
    open_wired(setup, ports, receiver, Wiring::Copied, purpose, record)
}

fn open_wired(setup: &Setup, ports: &Ports, receiver: &Receiver, wiring: Wiring, purpose: &str, record: &mut Record) -> Result<Session> {
    let mut copies = copies(receiver, &ports.outputs);
    if wiring == Wiring::Loaded {
        for copy in &mut copies {
            copy.reference_ports = receiver.ports(&copy.pin, &format!("reference_{}", copy.pin));
        }
    }
    let deck = PlaybackDeck {
        deck: setup.deck(ports, purpose, Vec::new()),
        receiver: receiver.name.clone(),
        receiver_netlist: (receiver.name != setup.name).then(|| super::absolute(&receiver.netlist)),
        receiver_load: number(receiver.load),
        copies,
    };
    let text = spice::render(&setup.template, &deck)?;
    record.processes += 1;
    Session::start(&setup.folder, "playback", &text).with_context(|| format!("{} at {}: {purpose}", setup.name, setup.corner))
}

const REPORT: &str = "checks/playback.json";

#[derive(Debug, Serialize)]
struct Report {
    build: String,
    passed: bool,
    receiver: String,
    receiver_load_ff: f64,
    /// by corner, the worst figure at table points and between them
    worst: Vec<CornerWorst>,
    jobs: Vec<Job>,
}

#[derive(Debug, Serialize)]
struct CornerWorst {
    corner: String,
    stored: Option<Figure>,
    between: Option<Figure>,
    /// the largest change of the reference driver's 50% time and slew from the written waveform
    driver_delay_change_ps: f64,
    driver_slew_change_ps: f64,
    /// the largest of the driver's shares of its isolation bound
    driver_share: f64,
}

#[derive(Debug, Serialize)]
struct Job {
    cell: String,
    corner: String,
    runs: usize,
    core_seconds: f64,
    figures: Vec<Figure>,
}

fn shown(figure: &Figure) -> String {
    let driver = match (figure.driver_share, figure.driver_delay_change_ps, figure.driver_slew_change_ps) {
        (Some(share), Some(delay), Some(slew)) if share > 1.0 => format!("; the reference driver moved by {delay:+.3} ps and its slew by {slew:+.3} ps, {share:.2} of its bound"),
        _ => String::new(),
    };
    format!(
        "{} {} at {:.4} ns, {:.5} pF{} ({}): arrival {:.2} ps against {:.2} ps, slew {:.2} ps against {:.2} ps, {:.2} of the bound{driver}",
        figure.arc,
        figure.edge,
        figure.slew_ns,
        figure.load_pf,
        if figure.stored { "" } else { ", between points" },
        figure.state,
        figure.playback_arrival_ps,
        figure.reference_arrival_ps,
        figure.playback_slew_ps,
        figure.reference_slew_ps,
        figure.share
    )
}

/// The playback of every written delay table at every corner of the last full build, into
/// build/checks/playback.json, or of the cells given of one Liberty file in its place, which
/// writes no report. It fails when any point misses 5% or 2 ps.
pub fn check(project: &crate::flow::project::Project, workers: usize, only_cells: &[String], only_corners: &[String], library: Option<&Path>) -> Result<()> {
    use crate::flow::project::{LIMITS, library_file};
    let limits = Limits::read(&project.root.join(LIMITS))?;
    let entry = project.cells.playback.as_ref().context("config/cells.toml has no [playback] receiver")?;
    let build = crate::flow::record::BuildRecord::read(&project.build)?;
    build.complete()?;
    let corners = project.corner_names(only_corners)?;
    let cells = project.cell_names(only_cells)?;
    if library.is_some() {
        ensure!(corners.len() == 1, "a Liberty file in place of the build's is played at one --corner");
    }
    let mut jobs = Vec::new();
    for corner in &corners {
        let path = library.map_or_else(|| library_file(&project.build, corner), Path::to_path_buf);
        let written = crate::liberty::read_library_cells(&path).with_context(|| format!("the Liberty file of {corner}"))?;
        for cell in &cells {
            let job = build.jobs.iter().find(|job| job.cell == *cell && job.corner == *corner).with_context(|| format!("the build record has no {cell} at {corner}"))?;
            // a cell that signoff/pending leaves out has no model to play
            if job.status == crate::flow::record::Status::LeftOut {
                println!("{cell} at {corner}: left out of the build, not played");
                continue;
            }
            let found = written.iter().find(|written| written.name == *cell).with_context(|| format!("{} holds no {cell}", path.display()))?;
            jobs.push((corner.clone(), found.clone(), job.record.side_states.clone()));
        }
    }
    ensure!(!jobs.is_empty(), "no cell to play back");

    let receiver_entry = project.cells.cell.get(&entry.receiver).with_context(|| format!("the receiver {} is not in config/cells.toml", entry.receiver))?;
    let results = crate::flow::pool::pool(jobs, workers, |(corner, cell, side_states)| -> Result<Job> {
        let mut grids = BTreeMap::new();
        for pin in &cell.outputs {
            let timing = pin.timing.first().with_context(|| format!("{} pin {} has no arc", cell.name, pin.name))?;
            grids.insert(pin.name.clone(), crate::grid::Grid { slews: timing.cell_rise.slews.clone(), loads: timing.cell_rise.loads.clone() });
        }
        let mut setup = project.setup(&cell.name, corner, grids, "playback")?;
        setup.template = project.root.join(TEMPLATE);
        setup.clear_folder()?;
        let receiver = Receiver::new(&entry.receiver, receiver_entry, &project.netlist(corner, &entry.receiver), entry.receiver_load_ff * 1e-15)?;
        let mut record = Record::default();
        let figures = play(&setup, &receiver, cell, side_states, limits, &mut record).with_context(|| format!("{} at {corner}", cell.name))?;
        Ok(Job { cell: cell.name.clone(), corner: corner.clone(), runs: record.runs, core_seconds: record.core_seconds, figures })
    });

    let mut done = Vec::new();
    let mut failed = Vec::new();
    for result in results {
        let job = result?;
        let count = job.figures.len();
        let stored: Vec<Figure> = job.figures.iter().filter(|figure| figure.stored).cloned().collect();
        let between: Vec<Figure> = job.figures.iter().filter(|figure| !figure.stored).cloned().collect();
        println!(
            "{} at {}: {count} points in {} runs, {:.1} core-s; worst at table points: {}; worst between: {}",
            job.cell,
            job.corner,
            job.runs,
            job.core_seconds,
            worst(&stored).map_or("none".into(), shown),
            worst(&between).map_or("none".into(), shown)
        );
        for figure in job.figures.iter().filter(|figure| !figure.passed) {
            failed.push(format!("{} at {}: {}", job.cell, job.corner, shown(figure)));
        }
        done.push(job);
    }
    for line in &failed {
        println!("FAILED {line}");
    }
    if library.is_none() && only_cells.is_empty() && only_corners.is_empty() {
        let worst_of = |corner: &str, stored: bool| {
            let figures: Vec<Figure> = done.iter().filter(|job| job.corner == corner).flat_map(|job| job.figures.iter().filter(|figure| figure.stored == stored).cloned()).collect();
            worst(&figures).cloned()
        };
        let largest = |corner: &str, value: fn(&Figure) -> Option<f64>| {
            done.iter().filter(|job| job.corner == corner).flat_map(|job| job.figures.iter().filter_map(value)).fold(0.0, |kept: f64, change| if change.abs() > kept.abs() { change } else { kept })
        };
        let worst = corners
            .iter()
            .map(|corner| CornerWorst {
                corner: corner.clone(),
                stored: worst_of(corner, true),
                between: worst_of(corner, false),
                driver_delay_change_ps: largest(corner, |figure| figure.driver_delay_change_ps),
                driver_slew_change_ps: largest(corner, |figure| figure.driver_slew_change_ps),
                driver_share: largest(corner, |figure| figure.driver_share),
            })
            .collect();
        let report = Report { build: build.id.clone(), passed: failed.is_empty(), receiver: entry.receiver.clone(), receiver_load_ff: entry.receiver_load_ff, worst, jobs: done };
        crate::write_whole(&project.build.join(REPORT), &serde_json::to_string_pretty(&report)?)?;
    }
    if !failed.is_empty() {
        bail!("{} played points missed 5% or 2 ps:\n  {}", failed.len(), failed.join("\n  "));
    }
    eprintln!("every played point held 5% or 2 ps");
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: Limits = Limits { percent: 5.0, seconds: 2e-12 };

    #[test]
    fn points_are_corners_centre_and_three_between() {
        let slews = [1.0, 2.0, 4.0, 8.0];
        let loads = [10.0, 30.0, 50.0];
        let points = played_points(&slews, &loads).unwrap();
        let stored: Vec<(usize, usize)> = points.iter().filter_map(|point| point.at).collect();
        assert_eq!(stored, [(0, 0), (0, 2), (3, 0), (3, 2), (1, 1)]);
        let between: Vec<(f64, f64)> = points.iter().filter(|point| point.at.is_none()).map(|point| (point.slew, point.load)).collect();
        // the last interval of both axes, then a first and a middle one
        assert_eq!(between, [(6.0, 40.0), (1.5, 20.0), (3.0, 20.0)]);
        for (slew, load) in between {
            assert!(!slews.contains(&slew) && !loads.contains(&load));
        }
        // two points an axis: every point between lies in the one interval, once
        let small = played_points(&[1.0, 3.0], &[10.0, 20.0]).unwrap();
        assert_eq!(small.iter().filter(|point| point.at.is_none()).count(), 1);
        assert_eq!(small.iter().filter(|point| point.at.is_some()).count(), 4);
        assert!(played_points(&[1.0], &[10.0, 20.0]).is_err());
    }

    #[test]
    fn the_played_edge_runs_from_the_half_point_to_an_exponential_tail() {
        let times: Vec<f64> = (0..9).map(|k| -4e-12 + 1e-12 * k as f64 * (1.0 + 0.1 * k as f64)).collect();
        let points = pwl_points(&times, 100e-12, 1.8, true, 1e-9).unwrap();
        // rail, one step before 10%, nine thresholds, five tail points, the stop
        assert_eq!(points.len(), 2 + 9 + 5 + 1);
        assert_eq!(points[0], (0.0, 0.0));
        // one step before 10%: 10% at 96 ps, 20% at 97.1 ps
        assert!((points[1].0 - 94.9e-12).abs() < 1e-18 && points[1].1 == 0.0);
        assert!((points[2].0 - 96e-12).abs() < 1e-18 && (points[2].1 - 0.18).abs() < 1e-12);
        // 50% at the input's half point plus the written delay
        assert!((points[6].0 - (100e-12 + times[4])).abs() < 1e-18 && (points[6].1 - 0.9).abs() < 1e-12);
        // 70%, 80% and 90% at 105.6, 107.9 and 110.4 ps: secant slopes 0.1 / 2.3 ps and
        // 0.1 / 2.5 ps, so by hand the parabola's slope at 90% is 0.04 - 1.25 ps times the change
        // of slope a ps, (0.04 - 0.1 / 2.3) / 2.4 ps, which is 0.0381884 a ps
        assert!((points[10].0 - 110.4e-12).abs() < 1e-18);
        let tau = 0.1 / 0.03818841 * 1e-12;
        assert!((points[11].0 - (110.4e-12 + tau * 2f64.ln())).abs() < 1e-17, "{:?}", points[11]);
        assert!((points[11].1 - 0.95 * 1.8).abs() < 1e-12);
        assert!((points[13].0 - (110.4e-12 + tau * 10f64.ln())).abs() < 1e-17);
        let (stop, level) = points[16];
        assert!(stop == 1e-9 && (1.8 - level) < 1e-9);
        // a stop within the tail ends on the exponential
        let short = pwl_points(&times, 100e-12, 1.8, true, 111.6e-12).unwrap();
        assert_eq!(short.len(), 2 + 9 + 1);
        let reached = 1.0 - 0.1 * (-(1.2e-12) / tau).exp();
        assert!((short[11].1 - reached * 1.8).abs() < 1e-6, "{:?}", short[11]);
        // a falling edge runs from the top rail down
        let falling = pwl_points(&times, 100e-12, 1.8, false, 1e-9).unwrap();
        assert_eq!(falling[0].1, 1.8);
        assert!((falling[2].1 - 1.62).abs() < 1e-12);
        assert!(falling[16].1 < 1e-9);
        // out of order, before the run or past its end, or a threshold short
        let mut swapped = times.clone();
        swapped.swap(3, 4);
        assert!(pwl_points(&swapped, 100e-12, 1.8, true, 1e-9).is_err());
        assert!(pwl_points(&times, 4e-12, 1.8, true, 1e-9).is_err());
        assert!(pwl_points(&times, 100e-12, 1.8, true, 110e-12).is_err());
        assert!(pwl_points(&times[..8], 100e-12, 1.8, true, 1e-9).is_err());
    }

    #[test]
    fn the_bound_is_five_percent_or_two_picoseconds() {
        // 5% of 100 ps is 5 ps
        assert!((share_of_bound(100e-12, 104.9e-12, LIMITS) - 0.98).abs() < 1e-9);
        assert!(share_of_bound(100e-12, 105.1e-12, LIMITS) > 1.0);
        assert!(share_of_bound(100e-12, 94.9e-12, LIMITS) > 1.0);
        // 2 ps below 40 ps, in either sign of the reference
        assert!(share_of_bound(20e-12, 21.9e-12, LIMITS) < 1.0);
        assert!(share_of_bound(20e-12, 22.1e-12, LIMITS) > 1.0);
        assert!(share_of_bound(-20e-12, -22.1e-12, LIMITS) > 1.0);
        // a doubled slew fails however small
        assert!(share_of_bound(30e-12, 60e-12, LIMITS) > 1.0);
    }

    fn figure(share: f64, state: &str) -> Figure {
        Figure {
            cell: "sky130_fd_sc_hd__inv_1".into(),
            arc: "A to Y".into(),
            edge: "rise".into(),
            slew_ns: 0.01,
            load_pf: 0.001,
            stored: true,
            group: "unconditional".into(),
            state: state.into(),
            reference_arrival_ps: 0.0,
            playback_arrival_ps: 0.0,
            reference_slew_ps: 0.0,
            playback_slew_ps: 0.0,
            share,
            passed: share <= 1.0,
            driver_delay_change_ps: None,
            driver_slew_change_ps: None,
            driver_share: None,
        }
    }

    #[test]
    fn the_driver_holds_half_a_percent_of_its_written_edge() {
        // 0.5% of 100 ps is 0.5 ps; 0.1 ps below 20 ps
        assert!(share_of_bound(100e-12, 100.49e-12, ISOLATION) < 1.0);
        assert!(share_of_bound(100e-12, 100.51e-12, ISOLATION) > 1.0);
        assert!(share_of_bound(10e-12, 10.09e-12, ISOLATION) < 1.0);
        assert!(share_of_bound(10e-12, 9.89e-12, ISOLATION) > 1.0);
    }

    #[test]
    fn the_worst_figure_in_either_order() {
        let (low, high) = (figure(0.2, "low"), figure(1.3, "high"));
        assert_eq!(worst(&[low.clone(), high.clone()]).unwrap().state, "high");
        assert_eq!(worst(&[high.clone(), low.clone()]).unwrap().state, "high");
        assert_eq!(worst(&[figure(0.5, "first"), figure(0.5, "second")]).unwrap().state, "first");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn a_state_group_plays_its_own_state_and_a_single_state_arc_its_one() {
        let (slews, loads) = ([1.0, 2.0, 4.0], [10.0, 20.0]);
        let point = Played { slew: 1.5, load: 15.0, at: None };
        assert_eq!(states_to_play(Some(1), None, true, 2, &slews, &loads, point).unwrap(), [1]);
        assert!(states_to_play(Some(2), None, true, 2, &slews, &loads, point).is_err());
        assert_eq!(states_to_play(None, None, false, 1, &slews, &loads, point).unwrap(), [0]);
        // an unconditional group of several states needs the states the record took
        assert!(states_to_play(None, None, false, 2, &slews, &loads, point).is_err());
    }

    #[test]
    fn the_unconditional_group_plays_the_states_it_took() {
        let (slews, loads) = ([1.0, 2.0, 4.0], [10.0, 20.0]);
        // state 1 at the first slew, state 0 past it, in both orders of the two states
        for (first, second) in [(1, 0), (0, 1)] {
            let taken = vec![vec![first, first], vec![second, second], vec![second, second]];
            let at = |i, j| Played { slew: slews[i], load: loads[j], at: Some((i, j)) };
            assert_eq!(states_to_play(None, Some(&taken), false, 2, &slews, &loads, at(0, 1)).unwrap(), [first]);
            assert_eq!(states_to_play(None, Some(&taken), false, 2, &slews, &loads, at(2, 0)).unwrap(), [second]);
            // between points: the last interval took one state, the first interval both
            let last = Played { slew: 3.0, load: 15.0, at: None };
            assert_eq!(states_to_play(None, Some(&taken), false, 2, &slews, &loads, last).unwrap(), [second]);
            let mixed = Played { slew: 1.5, load: 15.0, at: None };
            assert_eq!(states_to_play(None, Some(&taken), false, 2, &slews, &loads, mixed).unwrap(), [0, 1]);
            // a split arc's state groups play those points already, except where states mix
            assert!(states_to_play(None, Some(&taken), true, 2, &slews, &loads, at(0, 1)).unwrap().is_empty());
            assert!(states_to_play(None, Some(&taken), true, 2, &slews, &loads, last).unwrap().is_empty());
            assert_eq!(states_to_play(None, Some(&taken), true, 2, &slews, &loads, mixed).unwrap(), [0, 1]);
        }
    }

    #[test]
    fn a_garbled_record_of_states_taken_fails() {
        let (slews, loads) = ([1.0, 2.0], [10.0, 20.0]);
        let point = Played { slew: 1.0, load: 10.0, at: Some((0, 0)) };
        // a row short, a state beyond the arc's, and a point off the grid
        assert!(states_to_play(None, Some(&[vec![0, 1], vec![0]]), false, 2, &slews, &loads, point).is_err());
        assert!(states_to_play(None, Some(&[vec![0, 2], vec![0, 1]]), false, 2, &slews, &loads, point).is_err());
        let off = Played { slew: 3.0, load: 15.0, at: None };
        assert!(states_to_play(None, Some(&[vec![0, 1], vec![0, 1]]), false, 2, &slews, &loads, off).is_err());
    }
}
