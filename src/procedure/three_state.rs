use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use super::{Point, Ports, QUIET, REACHES, Record, START, Setup, ramp, rises};
use crate::cell::ArcStates;
use crate::liberty::model::{TimingSense, TimingType};
use crate::spice::{self, End, Origin, Run, Session, Source, number};

/// driver-off figures of a three-state output at one corner
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Released {
    /// [rise, fall] charge over swing with the driver off, in farads
    pub own: [f64; 2],
    /// the output's level while driven against the pull resistor, before a disable edge:
    /// [driven low, driven high], in volts
    pub before: [f64; 2],
}

/// the hold's conductance while it clamps the output
const CLAMP_SIEMENS: f64 = 1.0;
/// An enable run gives the output a bus's history before its judged edge: the output drives its
/// final level, the input turns it off at HISTORY_EDGE with a 50 ps slew, and the hold pulls it
/// to the other rail through PULL_SIEMENS for max_transition from HISTORY_PULL, ramping over
/// HOLD_RAMP each way. The judged edge starts HISTORY_QUIET after the hold has let go. Started
/// from an operating point with the output held at the other rail instead, the inner nodes come
/// out faster, by up to 9.7% on the TE_B to Z rise transition.
const HISTORY_EDGE: f64 = 20e-12;
const HISTORY_SLEW: f64 = 50e-12;
const HISTORY_PULL: f64 = 200e-12;
const HOLD_RAMP: f64 = 30e-12;
const HISTORY_QUIET: f64 = 70e-12;
const PULL_SIEMENS: f64 = 1e-2;
/// a disable edge ends where the output has moved this share of the swing
pub const MOVE: f64 = 0.1;
/// the time of a 10% move through the pull resistor, as a share of R times the total load, with room
const MOVE_RC: f64 = 0.2;

fn pull_ohms(setup: &Setup) -> Result<f64> {
    let kohm = setup.entry.pull_kohm.with_context(|| format!("{} has a three-state output and no pull_kohm", setup.name))?;
    Ok(kohm * 1e3)
}

/// the disable arc of a three-state output
fn disable_arc<'a>(arcs: &'a [ArcStates], output: &str) -> Result<&'a ArcStates> {
    arcs.iter()
        .find(|arc| arc.output == output && arc.kind == TimingType::ThreeStateDisable)
        .with_context(|| format!("three-state output {output} has no disable arc"))
}

fn levels(arc: &ArcStates) -> Result<&[BTreeMap<String, bool>; 2]> {
    arc.levels.as_ref().with_context(|| format!("the {} arc from {} to {} has no side states by level", arc.kind.liberty(), arc.input, arc.output))
}

/// every three-state output's hold open, but for one
pub(super) fn open_holds(ports: &Ports, except: Option<&str>, stop: f64) -> Vec<Source> {
    ports.holds.iter().filter(|pin| Some(pin.as_str()) != except).flat_map(|pin| hold(pin, &[(0.0, 0.0), (stop, 0.0)], &[(0.0, 0.0), (stop, 0.0)])).collect()
}

fn hold(pin: &str, rail: &[(f64, f64)], siemens: &[(f64, f64)]) -> [Source; 2] {
    [Source { pin: format!("hold_rail_{pin}"), points: spice::pwl(rail) }, Source { pin: format!("hold_g_{pin}"), points: spice::pwl(siemens) }]
}

/// the input level under which the output floats, and the one under which it is driven
fn input_levels(setup: &Setup, arc: &ArcStates) -> (f64, f64) {
    // a positive disable arc floats the output once its input has risen
    let floats_high = (arc.kind == TimingType::ThreeStateDisable) == (arc.sense == TimingSense::PositiveUnate);
    if floats_high { (setup.vdd, 0.0) } else { (0.0, setup.vdd) }
}

/// Charge runs with the driver off (the output ramped by its hold, its load capacitor out) at
/// both levels of the side inputs, and short runs that find the output's level while it is
/// driven against the pull resistor.
fn released_runs(setup: &Setup, ports: &Ports, arcs: &[ArcStates]) -> Result<Vec<Run>> {
    let pull = pull_ohms(setup)?;
    let vdd = setup.vdd;
    let mut runs = Vec::new();
    for (index, output) in ports.holds.iter().enumerate() {
        let arc = disable_arc(arcs, output)?;
        let (floating, driven) = input_levels(setup, arc);
        let first = setup.grids.get(output).and_then(|grid| grid.loads.first()).copied().unwrap_or(0.0);

        // Driver-off charge, [side state][edge], up to max_transition after the ramp. The node
        // behind the output's inner device keeps leaking into the pin for nanoseconds, and an
        // edge on the net lasts at most that long.
        let length = ramp(setup.method.capacitance_slew_ns * 1e-9);
        let estimate = setup.edge_estimate(Point::at(setup.method.capacitance_slew_ns * 1e-9, first));
        let window = length + setup.method.max_transition_ns * 1e-9;
        let stop = START + window;
        let max_step = setup.method.step_fraction * estimate;
        for (level, state) in levels(arc)?.iter().enumerate() {
            let mut held = state.clone();
            held.insert(arc.input.clone(), floating == vdd);
            for (edge, (from, to)) in [(0, (0.0, vdd)), (1, (vdd, 0.0))] {
                let tag = format!("r{index}_{level}_{edge}");
                let mut sources = setup.input_sources(ports, &arc.input, &held, None, length, stop);
                sources.extend(open_holds(ports, Some(output), stop));
                sources.extend(hold(output, &[(0.0, from), (START, from), (START + length, to), (stop, to)], &[(0.0, CLAMP_SIEMENS), (stop, CLAMP_SIEMENS)]));
                let measures = vec![format!("{tag}_q integ i(vhold_rail_{output}) from={} to={}", number(START), number(stop))];
                runs.push(Run {
                    name: format!("{tag}: {output} {} with the driver off, {}", if edge == 0 { "rises" } else { "falls" }, describe(&held)),
                    sources,
                    loads: ports.outputs.iter().map(|pin| spice::Load { pin: pin.clone(), farads: number(0.0) }).collect(),
                    print_step: number(max_step / 10.0),
                    stop: number(stop),
                    max_step: number(max_step),
                    expected: vec![format!("{tag}_q")],
                    measures,
                    optional: Vec::new(),
                    origin: None,
                    end: None,
                });
            }
        }

        // level before a disable edge: [driven low, driven high]
        let stop = START + 100e-12;
        for (run, state) in [(0, &levels(arc)?[1]), (1, &levels(arc)?[0])] {
            let tag = format!("b{index}_{run}");
            let mut held = state.clone();
            held.insert(arc.input.clone(), driven == vdd);
            let rail = if run == 0 { vdd } else { 0.0 };
            let mut sources = setup.input_sources(ports, &arc.input, &held, None, 0.0, stop);
            sources.extend(open_holds(ports, Some(output), stop));
            sources.extend(hold(output, &[(0.0, rail), (stop, rail)], &[(0.0, 1.0 / pull), (stop, 1.0 / pull)]));
            runs.push(Run {
                name: format!("{tag}: {output} driven {} against {pull:.0} ohm to {rail} V, {}", if run == 0 { "low" } else { "high" }, describe(&held)),
                sources,
                loads: ports.outputs.iter().map(|pin| spice::Load { pin: pin.clone(), farads: number(0.0) }).collect(),
                print_step: number(1e-12),
                stop: number(stop),
                max_step: number(10e-12),
                expected: vec![format!("{tag}_v")],
                measures: vec![format!("{tag}_v find v({output}) at={}", number(START))],
                optional: Vec::new(),
                origin: None,
                end: None,
            });
        }
    }
    Ok(runs)
}

fn released_figures(setup: &Setup, ports: &Ports, arcs: &[ArcStates], values: &BTreeMap<String, f64>) -> Result<BTreeMap<String, Released>> {
    let get = |name: String| values.get(&name).copied().with_context(|| format!("no {name}"));
    let mut found = BTreeMap::new();
    for (index, output) in ports.holds.iter().enumerate() {
        let arc = disable_arc(arcs, output)?;
        let mut own = [0.0f64; 2];
        for level in 0..levels(arc)?.len() {
            for (edge, kept) in own.iter_mut().enumerate() {
                let farads = get(format!("r{index}_{level}_{edge}_q"))?.abs() / setup.vdd;
                if !(farads > 0.0) {
                    bail!("{} pin {output}: the driver-off charge is not positive", setup.name);
                }
                *kept = kept.max(farads);
            }
        }
        let before = [get(format!("b{index}_0_v"))?, get(format!("b{index}_1_v"))?];
        // the driver must hold its level against the pull resistor
        if !(before[0] < setup.vdd / 2.0 && before[1] > setup.vdd / 2.0) {
            bail!(
                "{} pin {output}: driven against the pull resistor it sits at {:.3} V (low) and {:.3} V (high), so the pull resistor overpowers it",
                setup.name,
                before[0],
                before[1]
            );
        }
        found.insert(output.clone(), Released { own, before });
    }
    Ok(found)
}

/// The setup with its three-state outputs' figures, measured in one batch before any run that
/// loads them. A grid whose first load does not lie above the driver-off capacitance fails.
pub(super) fn release<'a>(setup: &Setup<'a>, ports: &Ports, arcs: &[ArcStates], session: &mut Session, record: &mut Record) -> Result<Setup<'a>> {
    if ports.holds.is_empty() {
        return Ok(setup.clone());
    }
    let runs = released_runs(setup, ports, arcs)?;
    let values = setup.simulate(session, ports, "driver-off capacitance and levels before a disable edge", runs, record)?;
    let released = released_figures(setup, ports, arcs, &values)?;
    for (output, figures) in &released {
        record.driver_off_capacitance_pf.insert(output.clone(), [figures.own[0] * 1e12, figures.own[1] * 1e12]);
        record.levels_before_disable_v.insert(output.clone(), figures.before);
        if let Some(first) = setup.grids.get(output).and_then(|grid| grid.loads.first()) {
            first_load_above(&setup.name, output, *first, figures.own)?;
        }
    }
    Ok(Setup { released, ..setup.clone() })
}

/// index_2 starts above the pin's own capacitance
pub fn first_load_above(cell: &str, output: &str, first: f64, own: [f64; 2]) -> Result<()> {
    let largest = own[0].max(own[1]);
    if !(first > largest) {
        bail!(
            "{cell} pin {output}: the grid's first load {:.4} fF does not lie above the driver-off capacitance {:.4} fF, which every index_2 includes; make the grid again",
            first * 1e15,
            largest * 1e15
        );
    }
    Ok(())
}

/// Two runs of a point of an enable or a disable arc. The input takes the enabling or the
/// disabling edge in both, the side inputs hold the output high in the first run and low in
/// the second for an enable arc, and the other way round for a disable arc, so the output rises
/// in run 1 either way.
pub(super) fn pair(setup: &Setup, ports: &Ports, tag: &str, arc: &ArcStates, point: Point) -> Result<Vec<Run>> {
    let [high, low] = levels(arc)?;
    let vdd = setup.vdd;
    let half = number(vdd / 2.0);
    let length = ramp(point.slew);
    let output = &arc.output;
    let (floating, driven) = input_levels(setup, arc);
    let mut runs = Vec::new();
    match arc.kind {
        TimingType::ThreeStateEnable => {
            let estimate = setup.edge_estimate(point);
            let planned = length + 100e-12 + 2.0 * setup.entry.inner_delay_ps * 1e-12 + 4.0 * estimate;
            let max_step = setup.method.step_fraction * estimate;
            let input_edge = if driven > floating { "rise" } else { "fall" };
            let release = HISTORY_PULL + HOLD_RAMP + setup.method.max_transition_ns * 1e-9;
            let edge = release + HOLD_RAMP + HISTORY_QUIET;
            for (number_of_run, state, rail) in [(1, high, 0.0), (2, low, vdd)] {
                let window = match point.reach {
                    Some(reach) => planned.min(length + QUIET + REACHES * reach[number_of_run - 1].max(0.0)),
                    None => planned,
                };
                let stop = edge + window;
                let output_edge = if number_of_run == 1 { "rise" } else { "fall" };
                let (low_slew, high_slew) = (number(0.2 * vdd), number(0.8 * vdd));
                let slew = match output_edge {
                    "rise" => format!("trig v({output}) val={low_slew} rise=1 targ v({output}) val={high_slew} rise=1"),
                    _ => format!("trig v({output}) val={high_slew} fall=1 targ v({output}) val={low_slew} fall=1"),
                };
                // driven, turned off, pulled to the other rail and let go, then enabled
                let mut sources = setup.input_sources(ports, &arc.input, state, None, length, stop);
                let history = ramp(HISTORY_SLEW);
                let input = sources.iter_mut().find(|source| source.pin == arc.input).context("the enable pin is no input")?;
                input.points = spice::pwl(&[
                    (0.0, driven),
                    (HISTORY_EDGE, driven),
                    (HISTORY_EDGE + history, floating),
                    (edge, floating),
                    (edge + length, driven),
                    (stop, driven),
                ]);
                sources.extend(open_holds(ports, Some(output), stop));
                sources.extend(hold(
                    output,
                    &[(0.0, rail), (stop, rail)],
                    &[(0.0, 0.0), (HISTORY_PULL, 0.0), (HISTORY_PULL + HOLD_RAMP, PULL_SIEMENS), (release, PULL_SIEMENS), (release + HOLD_RAMP, 0.0), (stop, 0.0)],
                ));
                let trig = format!("trig v({}) val={half} {input_edge}=1", arc.input);
                let mut measures = vec![
                    format!("{tag}_d{number_of_run} {trig} targ v({output}) val={half} {output_edge}=1"),
                    format!("{tag}_s{number_of_run} {slew}"),
                    format!("{tag}_e{number_of_run} find v({output}) at={}", number(stop - 0.001 * window)),
                ];
                measures.extend(setup.threshold_measures(&|what: &str| format!("{tag}_{what}{number_of_run}"), &trig, output, number_of_run == 1, None));
                runs.push(Run {
                    name: format!("{tag}_{number_of_run}: {} {input_edge} enables {output} {output_edge} at slew {:.4e} s, load {:.4e} F, {}", arc.input, point.slew, point.load, describe(state)),
                    sources,
                    loads: setup.loads(ports, output, number_of_run == 1, point)?,
                    print_step: number(max_step / 10.0),
                    stop: number(stop),
                    max_step: number(max_step),
                    expected: measures.iter().map(|line| line.split_whitespace().next().unwrap().to_string()).collect(),
                    measures,
                    optional: Vec::new(),
                    origin: Some(Origin { half: edge + length / 2.0, start: edge }),
                    end: Some(End { measure: format!("{tag}_e{number_of_run}"), pin: output.clone(), window, final_volts: if number_of_run == 1 { vdd } else { 0.0 }, swing: vdd }),
                });
            }
        }
        TimingType::ThreeStateDisable => {
            let pull = pull_ohms(setup)?;
            let released = setup.released.get(output).with_context(|| format!("{} pin {output}: no level before a disable edge was measured", setup.name))?;
            let estimate = 20e-12 + MOVE_RC * pull * point.load;
            // the delay can be far below zero at slow edges, so a screened reach does not size it
            let window = length + 100e-12 + 2.0 * setup.entry.inner_delay_ps * 1e-12 + 4.0 * estimate;
            let stop = START + window;
            let max_step = setup.method.step_fraction * estimate;
            let input_edge = if floating > driven { "rise" } else { "fall" };
            // 0 to Z: driven low, pulled up; 1 to Z: driven high, pulled down
            for (number_of_run, state, rail, target, output_edge) in
                [(1, low, vdd, released.before[0] + MOVE * vdd, "rise"), (2, high, 0.0, released.before[1] - MOVE * vdd, "fall")]
            {
                let mut sources = setup.input_sources(ports, &arc.input, state, Some((driven, floating)), length, stop);
                sources.extend(open_holds(ports, Some(output), stop));
                sources.extend(hold(output, &[(0.0, rail), (stop, rail)], &[(0.0, 1.0 / pull), (stop, 1.0 / pull)]));
                let measures =
                    vec![format!("{tag}_d{number_of_run} trig v({}) val={half} {input_edge}=1 targ v({output}) val={} {output_edge}=1", arc.input, number(target))];
                runs.push(Run {
                    name: format!(
                        "{tag}_{number_of_run}: {} {input_edge} releases {output} from {}, pulled to {rail} V, at slew {:.4e} s, load {:.4e} F, {}",
                        arc.input,
                        if number_of_run == 1 { "low" } else { "high" },
                        point.slew,
                        point.load,
                        describe(state)
                    ),
                    sources,
                    loads: setup.loads(ports, output, rises(arc, number_of_run), point)?,
                    print_step: number(max_step / 10.0),
                    stop: number(stop),
                    max_step: number(max_step),
                    expected: vec![format!("{tag}_d{number_of_run}")],
                    measures,
                    optional: Vec::new(),
                    origin: None,
                    end: None,
                });
            }
        }
        kind => bail!("{}: {} is no three-state arc", setup.name, kind.liberty()),
    }
    Ok(runs)
}

/// Charge runs of an input that drives no combinational arc (a three-state enable), with the
/// side inputs that hold the output high and the hold open.
pub(super) fn charge_pair(setup: &Setup, ports: &Ports, tag: &str, arc: &ArcStates, point: Point) -> Result<Vec<Run>> {
    let state = &levels(arc)?[0];
    let length = ramp(point.slew);
    let estimate = setup.edge_estimate(point);
    let window = length + 100e-12 + 2.0 * setup.entry.inner_delay_ps * 1e-12 + 8.0 * estimate;
    let stop = START + window;
    let max_step = setup.method.step_fraction * estimate;
    let mut runs = Vec::new();
    for (number_of_run, edge) in [(1, (0.0, setup.vdd)), (2, (setup.vdd, 0.0))] {
        let mut sources = setup.input_sources(ports, &arc.input, state, Some(edge), length, stop);
        sources.extend(open_holds(ports, None, stop));
        let measure = format!("{tag}_q{number_of_run}");
        runs.push(Run {
            name: format!("{measure}: charge of {} {}, {}", arc.input, if number_of_run == 1 { "rising" } else { "falling" }, describe(state)),
            sources,
            loads: setup.loads(ports, &arc.output, true, point)?,
            print_step: number(max_step / 10.0),
            stop: number(stop),
            max_step: number(max_step),
            measures: vec![format!("{measure} integ i(v{}) from={} to={}", arc.input, number(START), number(stop))],
            expected: vec![measure],
            optional: Vec::new(),
            origin: None,
            end: None,
        });
    }
    Ok(runs)
}

fn describe(state: &BTreeMap<String, bool>) -> String {
    state.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{CellEntry, derive_three_state_arcs};
    use crate::procedure::fixture;

    fn entry() -> CellEntry {
        CellEntry {
            outputs: BTreeMap::from([("Z".to_string(), "A".to_string())]),
            drive_kohm: 5.0,
            inner_delay_ps: 0.0,
            three_state: BTreeMap::from([("Z".to_string(), "TE_B".to_string())]),
            pull_kohm: Some(10.0),
            ff: None,
            nextstate_type: BTreeMap::new(),
            options: None,
            reset: false,
        }
    }

    fn ports() -> Ports {
        let inputs: Vec<String> = vec!["A".into(), "TE_B".into()];
        Ports { order: inputs.clone(), inputs, outputs: vec!["Z".into()], holds: vec!["Z".into()] }
    }

    fn released() -> BTreeMap<String, Released> {
        BTreeMap::from([("Z".to_string(), Released { own: [9.7e-15, 9.0e-15], before: [0.2, 1.4] })])
    }

    #[test]
    fn deck_load_is_index_2_less_the_pin_capacitance() {
        let (method, entry) = (fixture::method(), entry());
        let mut setup = fixture::setup(&method, &entry, "sky130_fd_sc_hd__ebufn_4");
        setup.released = released();
        // just above, by edge
        assert!((setup.deck_load("Z", true, 9.8e-15).unwrap() - 0.1e-15).abs() < 1e-21);
        assert!((setup.deck_load("Z", false, 9.1e-15).unwrap() - 0.1e-15).abs() < 1e-21);
        // the fall capacitance is less, so this load is only short of the rise one
        assert!(setup.deck_load("Z", false, 9.7e-15).is_ok());
        for (rises, total) in [(true, 9.7e-15), (true, 9.69e-15), (false, 9.0e-15), (true, 0.0)] {
            assert!(setup.deck_load("Z", rises, total).unwrap_err().to_string().contains("at or below"), "{rises} {total}");
        }
        // a pin without a capacitance takes the table load as it is
        assert_eq!(setup.deck_load("Y", true, 5e-16).unwrap(), 5e-16);
        assert!(first_load_above("c", "Z", 9.71e-15, [9.7e-15, 9.0e-15]).is_ok());
        assert!(first_load_above("c", "Z", 9.7e-15, [9.7e-15, 9.0e-15]).is_err());
        assert!(first_load_above("c", "Z", 9.6e-15, [9.0e-15, 9.7e-15]).is_err());
    }

    #[test]
    fn enable_and_disable_runs_start_where_they_must() {
        let (method, entry) = (fixture::method(), entry());
        let mut setup = fixture::setup(&method, &entry, "sky130_fd_sc_hd__ebufn_4");
        setup.released = released();
        let arcs = derive_three_state_arcs("Z", "A", "TE_B", &ports().inputs).unwrap();
        let first = |run: &Run, pin: &str| -> Vec<f64> {
            let text = &run.sources.iter().find(|source| source.pin == pin).unwrap().points;
            text.split_whitespace().skip(1).step_by(2).map(|word| word.parse().unwrap()).collect()
        };

        // enable: Z drives its final level, TE_B turns it off, the hold pulls it to the other rail
        // and lets go, and TE_B falls for the judged edge once the hold is open
        let enable = pair(&setup, &ports(), "t", &arcs[0], Point::at(5e-12, 2e-14)).unwrap();
        assert_eq!(first(&enable[0], "TE_B"), [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]);
        assert_eq!(first(&enable[1], "TE_B"), [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]);
        assert_eq!((first(&enable[0], "A"), first(&enable[1], "A")), (vec![1.8, 1.8], vec![0.0, 0.0]));
        assert_eq!((first(&enable[0], "hold_rail_Z"), first(&enable[1], "hold_rail_Z")), (vec![0.0, 0.0], vec![1.8, 1.8]));
        assert_eq!(first(&enable[0], "hold_g_Z"), [0.0, 0.0, 0.01, 0.01, 0.0, 0.0]);
        let times = |run: &Run, pin: &str| -> Vec<f64> {
            let text = &run.sources.iter().find(|source| source.pin == pin).unwrap().points;
            text.split_whitespace().step_by(2).map(|word| word.parse().unwrap()).collect()
        };
        // the hold pulls for max_transition and is open 70 ps before TE_B falls
        let (hold, input) = (times(&enable[0], "hold_g_Z"), times(&enable[0], "TE_B"));
        assert!((hold[3] - hold[2] - 1.5e-9).abs() < 1e-15 && (input[3] - hold[4] - 70e-12).abs() < 1e-15, "{hold:?} {input:?}");
        assert!(enable[0].measures[0].contains("v(TE_B) val=9e-1 fall=1 targ v(Z) val=9e-1 rise=1"), "{}", enable[0].measures[0]);
        assert!(enable[1].measures[0].contains("targ v(Z) val=9e-1 fall=1"));
        // the deck loads Z with the table load less its own capacitance, by edge
        assert_eq!((enable[0].loads[0].farads.as_str(), enable[1].loads[0].farads.as_str()), ("1.03e-14", "1.1e-14"));

        // disable: TE_B rises, Z is driven low and pulled up in run 1 (0 to Z), high and pulled down in run 2
        let disable = pair(&setup, &ports(), "t", &arcs[1], Point::at(5e-12, 2e-14)).unwrap();
        assert_eq!(first(&disable[0], "TE_B"), [0.0, 0.0, 1.8, 1.8]);
        assert_eq!((first(&disable[0], "A"), first(&disable[1], "A")), (vec![0.0, 0.0], vec![1.8, 1.8]));
        assert_eq!((first(&disable[0], "hold_rail_Z"), first(&disable[1], "hold_rail_Z")), (vec![1.8, 1.8], vec![0.0, 0.0]));
        assert_eq!(first(&disable[0], "hold_g_Z"), [1e-4, 1e-4]);
        assert!(disable[0].measures[0].ends_with("targ v(Z) val=3.8e-1 rise=1"), "{}", disable[0].measures[0]);
        assert!(disable[1].measures[0].ends_with("targ v(Z) val=1.22e0 fall=1"), "{}", disable[1].measures[0]);
        assert!(setup.entry.pull_kohm.is_some());
    }

    /// Z follows TE_B through a behavioural source, moving `share` of the swing away from its
    /// level before the edge, upwards with A low and downwards with A high.
    fn disable_stub(share: f64) -> String {
        format!(
            "* disable measure stub\nvA A 0 pwl(0 0 1 0)\nvTE_B TE_B 0 pwl(0 0 1 0)\nvhold_rail_Z hold_rail_Z 0 pwl(0 0 1 0)\nvhold_g_Z hold_g_Z 0 pwl(0 0 1 0)\n\
             bz Z 0 v = v(A) / 1.8 * (1.4 - {share} * v(TE_B)) + (1 - v(A) / 1.8) * (0.2 + {share} * v(TE_B))\ncload_Z Z 0 1f\n.end\n"
        )
    }

    #[test]
    fn disable_measure_needs_a_tenth_of_the_swing() {
        let (method, entry) = (fixture::method(), entry());
        let folder = std::env::temp_dir().join(format!("dose-trace-disable-{}", std::process::id()));
        let mut setup = fixture::setup(&method, &entry, "sky130_fd_sc_hd__ebufn_4");
        setup.released = released();
        setup.folder = folder.clone();
        let arcs = derive_three_state_arcs("Z", "A", "TE_B", &ports().inputs).unwrap();
        let slew = 5e-12;
        for (share, triggers) in [(0.101, true), (0.099, false)] {
            let mut session = Session::start(&folder, "stub", &disable_stub(share)).unwrap();
            let runs = pair(&setup, &ports(), "t", &arcs[1], Point::at(slew, 2e-14)).unwrap();
            let mut record = Record::default();
            let found = setup.simulate(&mut session, &ports(), "disable measure", runs, &mut record);
            session.finish().unwrap();
            if !triggers {
                assert!(format!("{:#}", found.unwrap_err()).contains("measures missing"));
                continue;
            }
            // by hand: the move reaches 0.18 V where TE_B = 0.18 / share, on a ramp of slew / 0.6
            let values = found.unwrap();
            let expected = ramp(slew) * (0.18 / (share * 1.8) - 0.5);
            for run in [1, 2] {
                let delay = setup.run_edge(&values, "t", &arcs[1], run).unwrap().0;
                assert!((delay - expected).abs() < 0.05e-12, "run {run}: {delay:e} against {expected:e}");
            }
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
