use super::bench::{arc_point, capacitance_point, pulse, source_name, PointPlan, STEP_RULE};
use super::run::{load_cell, run_points, EDGES};
use super::{Settings, SPICE_LIMITS};
use crate::measure::{Edge, Figures};
use crate::spice::{PointResult, Pool};

// PIN CAPACITANCE BY A SECOND METHOD

/// Rise and fall capacitance in Liberty units from the two charge transients of a pin, the
/// pin rising and then falling (EDGES).
pub(super) fn charge_figures(results: &[&PointResult], unit: f64) -> Result<(f64, f64), String> {
    let [rise, fall] = results else {
        return Err(format!("{} charge runs for two edges", results.len()));
    };
    let figure = |result: &PointResult, edge: Edge| match result {
        Ok(Figures::Charge(values)) => match values.as_slice() {
            [(found, value)] if *found == edge => Ok(*value / unit),
            _ => Err(format!("the {edge:?} charge run gave {values:?}")),
        },
        other => Err(format!("the {edge:?} charge run failed: {other:?}")),
    };
    Ok((figure(rise, EDGES[0])?, figure(fall, EDGES[1])?))
}

/// Rise and fall capacitance of an input pin by charge, as the characteriser measures it,
/// at a given input slew, in Liberty units.
pub fn capacitance_by_charge(settings: &Settings, cell: &str, pin: &str, slew: f64) -> Result<(f64, f64), String> {
    let (_, header, bench, plans) = load_cell(settings, cell)?;
    let plan = plans.iter().find(|plan| plan.related_pin == pin).ok_or_else(|| format!("{cell}: no arc from {pin}"))?;
    let mut pool = Pool::new(&settings.exe, 1, &settings.build.join("run"), SPICE_LIMITS.clone(), &[])?;
    let render = |index: usize, scale: f64| capacitance_point(&bench, plan, EDGES[index], slew, scale);
    let results = run_points(&mut pool, None, &bench.circuit, &render, EDGES.len())?;
    let results: Vec<&PointResult> = results.iter().collect();
    charge_figures(&results, header.capacitance_unit).map_err(|error| format!("{cell}/{pin}: {error}"))
}

/// Quasi-static pin capacitance from small-signal AC runs: C(v) = -Im(I)/(2 pi f) at DC
/// input levels across the swing, averaged over the swing by the trapezoid rule. The rest of
/// the bench is the characteriser's own, so this needs its own process (one ngspice session).
pub fn capacitance_by_ac(settings: &Settings, cell: &str, pin: &str, levels: usize) -> Result<f64, String> {
    if levels < 2 {
        return Err("the AC method needs at least two DC levels".to_string());
    }
    let (_, header, bench, plans) = load_cell(settings, cell)?;
    let plan = plans.iter().find(|plan| plan.related_pin == pin).ok_or_else(|| format!("{cell}: no arc from {pin}"))?;
    let mut session = crate::spice::Session::new(&[])?;
    session.load(&bench.circuit)?;

    let source = source_name(pin);
    let setup = arc_point(
        &bench,
        plan,
        &plan.states[0],
        &PointPlan { edge: Edge::Rise, slew: plan.kit_slews[0], load: plan.kit_loads[0], scale: 1.0, rule: STEP_RULE },
    );
    for alter in setup.alters.iter().filter(|alter| !alter.contains(&format!("@{source}["))) {
        session.command(alter)?;
    }
    session.command(&format!("alter @{source}[acmag] = 1"))?;
    let frequency = 1e6;
    let mut capacitances = Vec::new();
    for step in 0..levels {
        let level = bench.vdd * step as f64 / (levels - 1) as f64;
        session.command(&format!("alter @{source}[pulse] = {}", pulse(level, level, 0.0, 1e-12, 1.0, 2.0)))?;
        session.command(&format!("ac lin 1 {frequency:e} {frequency:e}"))?;
        let lines = session.command(&format!("print imag({source}#branch)"))?;
        let value = lines
            .iter()
            .filter_map(|line| line.split_once('=').map(|(_, value)| value.trim().to_string()))
            .find_map(|value| value.split_whitespace().next().and_then(|word| word.parse::<f64>().ok()))
            .ok_or_else(|| format!("{cell}/{pin}: no AC current printed at {level} V: {lines:?}"))?;
        session.command("destroy all")?;
        let capacitance = -value / (2.0 * std::f64::consts::PI * frequency);
        if !(capacitance > 0.0) {
            return Err(format!("{cell}/{pin}: AC capacitance {capacitance:e} F at {level} V is not positive"));
        }
        capacitances.push(capacitance);
    }
    let step = bench.vdd / (levels - 1) as f64;
    let charge: f64 = capacitances.windows(2).map(|pair| 0.5 * (pair[0] + pair[1]) * step).sum();
    Ok(charge / bench.vdd / header.capacitance_unit)
}
