use std::path::{Path, PathBuf};

use super::bench::build_bench;
use super::plan::{on_own_capacitance, plan_arcs, ArcPlan};
use super::{
    measure_outputs, open_cache, run_cell, surfaces, write_cell, ArcOutcome, ArcReport, CellSetup, Settings,
    SPICE_LIMITS, SURFACES,
};
use crate::corner::corner;
use crate::liberty::cell::{cell_info, CellInfo, TimingInfo};
use crate::liberty::header::read_header;
use crate::liberty::parse::parse_file;
use crate::logic::states::ArcKind;
use crate::progress::start_clock;
use crate::report::pending_rows;
use crate::spice::Pool;

/// One cell simulated again at the indices of its committed file.
#[derive(Clone, Debug)]
pub struct RebuiltCell {
    pub cell: String,
    pub simulations: usize,
    pub cache_hits: usize,
    pub arcs: Vec<RebuiltArc>,
}

#[derive(Clone, Debug)]
pub struct RebuiltArc {
    pub arc: String,
    pub size: [usize; 2],
    pub side_states: usize,
}

impl RebuiltCell {
    pub fn summary(&self) -> String {
        let mut text = format!(
            "{}: {} simulations, {} cache hits, rebuilt at its committed indices",
            self.cell, self.simulations, self.cache_hits
        );
        for arc in &self.arcs {
            text.push_str(&format!(
                "\n  {:<10} {}x{}, {} side states",
                arc.arc, arc.size[0], arc.size[1], arc.side_states
            ));
        }
        text
    }
}

/// The committed cell files of a folder, by cell name.
pub fn committed_cells(folder: &Path) -> Result<Vec<String>, String> {
    let entries = std::fs::read_dir(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let mut cells = Vec::new();
    for entry in entries {
        let path = entry.map_err(|error| format!("{}: {error}", folder.display()))?.path();
        if path.extension().is_some_and(|extension| extension == "lib") {
            let stem = path.file_stem().and_then(|stem| stem.to_str());
            cells.push(stem.ok_or_else(|| format!("{}: not a cell name", path.display()))?.to_string());
        }
    }
    if cells.is_empty() {
        return Err(format!("{}: no committed cell file", folder.display()));
    }
    cells.sort();
    Ok(cells)
}

// COMMITTED INDICES

fn same_timing(kit: &TimingInfo, committed: &TimingInfo) -> bool {
    kit.related_pin == committed.related_pin
        && kit.timing_sense == committed.timing_sense
        && kit.timing_type == committed.timing_type
        && kit.when == committed.when
}

/// The committed grid of each arc, None where the committed file has no group for it (an arc
/// that the release left out). Every committed timing group must belong to exactly one arc, and
/// its four tables must share one grid.
pub(super) fn committed_grids(
    kit: &CellInfo,
    committed: &CellInfo,
    plans: &[ArcPlan],
) -> Result<Vec<Option<(Vec<f64>, Vec<f64>)>>, String> {
    let mut grids = Vec::new();
    let mut used = 0;
    for plan in plans {
        let kit_timing = kit
            .pin(&plan.output)
            .and_then(|pin| pin.timings.get(plan.timing_index))
            .ok_or_else(|| format!("{}/{}: kit timing group missing", kit.name, plan.name))?;
        let found: Vec<&TimingInfo> = committed
            .pin(&plan.output)
            .map(|pin| pin.timings.iter().filter(|timing| same_timing(kit_timing, timing)).collect())
            .unwrap_or_default();
        let timing = match found.as_slice() {
            [] => {
                grids.push(None);
                continue;
            }
            [timing] => timing,
            _ => return Err(format!("{}/{}: {} committed timing groups", kit.name, plan.name, found.len())),
        };
        used += 1;
        let mut grid: Option<(Vec<f64>, Vec<f64>)> = None;
        for surface in SURFACES {
            let table = timing
                .tables
                .iter()
                .find(|(kind, _)| kind == surface)
                .map(|(_, table)| table)
                .ok_or_else(|| format!("{}/{}: committed group has no {surface} table", kit.name, plan.name))?;
            // the transitions of a disable group are the scalar 0 and carry no grid
            if plan.kind == ArcKind::Disable && surface.ends_with("transition") {
                if !(table.index_1.is_empty() && table.index_2.is_empty() && table.values == vec![vec![0.0]]) {
                    return Err(format!("{}/{}: committed {surface} is not the scalar 0", kit.name, plan.name));
                }
                continue;
            }
            if table.index_1.is_empty() || table.index_2.is_empty() {
                return Err(format!("{}/{}: committed {surface} table has an empty index", kit.name, plan.name));
            }
            match &grid {
                None => grid = Some((table.index_1.clone(), table.index_2.clone())),
                Some((slews, loads)) if *slews == table.index_1 && *loads == table.index_2 => {}
                Some(_) => {
                    return Err(format!(
                        "{}/{}: committed {surface} table has other indices than cell_rise",
                        kit.name, plan.name
                    ))
                }
            }
        }
        grids.push(grid);
    }
    let committed_groups: usize = committed.pins.iter().map(|pin| pin.timings.len()).sum();
    if used != committed_groups {
        return Err(format!(
            "{}: {} committed timing groups, of which {used} belong to an arc of the kit cell",
            kit.name, committed_groups
        ));
    }
    Ok(grids)
}

// REBUILD

/// Every arc that the committed file lacks must stand on the pending list as left out, since
/// the release judged it and the library ships without it.
pub(super) fn check_missing_arcs(
    cell: &str,
    plans: &[ArcPlan],
    grids: &[Option<(Vec<f64>, Vec<f64>)>],
    pending: &str,
) -> Result<(), String> {
    let rows = pending_rows(pending)?;
    let mut unlisted = Vec::new();
    for (plan, grid) in plans.iter().zip(grids) {
        let key = format!("left_out:{cell}/{}", plan.title());
        if grid.is_none() && !rows.iter().any(|(row, _)| *row == key) {
            unlisted.push(key);
        }
    }
    if unlisted.is_empty() {
        Ok(())
    } else {
        Err(format!(
            "the committed file has no table for {}, which the pending list does not hold",
            unlisted.join(", ")
        ))
    }
}

/// Simulates every cell of `settings.cells` again at exactly the indices of its file in
/// `from`, in every side state and both edges, with no reduction and no fresh points, and
/// writes it to `out`/CELL.lib. A point that fails stops the rebuild, because the committed
/// file holds a figure there.
pub fn rebuild(settings: &Settings, from: &Path, out: &Path, pending: &Path) -> Result<Vec<RebuiltCell>, String> {
    start_clock();
    let pending_text = std::fs::read_to_string(pending).map_err(|error| format!("{}: {error}", pending.display()))?;
    let corner = corner(&settings.corner)?;
    let kit = parse_file(&corner.liberty).map_err(|error| error.to_string())?;
    let header = read_header(&kit)?;

    let mut pool = Pool::new(&settings.exe, settings.jobs, &settings.build.join("run"), SPICE_LIMITS.clone(), &[])?;
    let (cache, context) = open_cache(settings, &corner, &pool)?;

    let mut rebuilt = Vec::new();
    for cell in &settings.cells {
        let file: PathBuf = from.join(format!("{cell}.lib"));
        let committed_library = parse_file(&file).map_err(|error| error.to_string())?;
        let committed = cell_info(&committed_library, cell).map_err(|error| format!("{}: {error}", file.display()))?;
        let info = cell_info(&kit, cell)?;
        let mut bench = build_bench(settings, &corner, &header, &info)?;
        let plans = plan_arcs(&info, 2)?;
        let grids =
            committed_grids(&info, &committed, &plans).map_err(|error| format!("{}: {error}", file.display()))?;
        check_missing_arcs(cell, &plans, &grids, &pending_text)
            .map_err(|error| format!("{}: {error}", file.display()))?;

        let simulations_before = pool.simulations();
        let hits_before = pool.cache_hits();
        pool.begin_progress(&format!("rebuild {cell}"));
        let outputs = measure_outputs(
            &CellSetup { settings, corner: &corner, kit: &kit, header: &header, info: &info, bench: &bench },
            &plans,
            &mut pool,
            &cache,
            &context,
        )?;
        bench.own_capacitance =
            outputs.iter().map(|pin| (pin.pin.clone(), [pin.rise_capacitance, pin.fall_capacitance])).collect();

        // Arcs with no committed group keep an empty grid, so only their capacitance side state is used.
        let mut simulated = on_own_capacitance(&plans, &info, &bench.own_capacitance, 2)?;
        for (plan, grid) in simulated.iter_mut().zip(&grids) {
            let (slews, loads) = grid.clone().unwrap_or_default();
            plan.slews = slews;
            plan.loads = loads;
        }
        let fresh = vec![Vec::new(); simulated.len()];
        let setup = CellSetup { settings, corner: &corner, kit: &kit, header: &header, info: &info, bench: &bench };
        let mut runs = run_cell(&setup, &simulated, &fresh, true, &mut pool, &cache, &context)?;
        runs.pins.extend(outputs);
        pool.end_progress();
        if let Some(failure) = &runs.failure {
            return Err(format!("{cell}: {failure}"));
        }

        let mut outcomes = Vec::new();
        let mut arcs = Vec::new();
        for (arc, plan) in simulated.iter().enumerate() {
            let report = ArcReport::planned(plan, 0);
            if grids[arc].is_none() {
                outcomes.push(ArcOutcome { report, tables: None });
                continue;
            }
            let tables = surfaces(plan, &runs.dense[arc], header.time_unit)
                .map_err(|error| format!("{cell}/{}: {error}", plan.name))?;
            arcs.push(RebuiltArc {
                arc: plan.title(),
                size: [plan.slews.len(), plan.loads.len()],
                side_states: plan.states.len(),
            });
            outcomes.push(ArcOutcome { report, tables: Some((plan.slews.clone(), plan.loads.clone(), tables)) });
        }
        if let Some(failure) = write_cell(&setup, &plans, &outcomes, &runs.pins, None, out)? {
            return Err(format!("{cell}: {failure}"));
        }
        rebuilt.push(RebuiltCell {
            cell: cell.clone(),
            simulations: pool.simulations() - simulations_before,
            cache_hits: pool.cache_hits() - hits_before,
            arcs,
        });
    }
    Ok(rebuilt)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse::parse_str;

    fn kit_cell(name: &str) -> CellInfo {
        let corner = corner("tt").unwrap();
        let kit = parse_file(&corner.liberty).unwrap();
        cell_info(&kit, name).unwrap()
    }

    /// The committed release file of a cell, with `edit` applied to its text.
    fn committed(name: &str, edit: impl Fn(String) -> String) -> Result<CellInfo, String> {
        let text = std::fs::read_to_string(format!("lib/tt/{name}.lib")).unwrap();
        let library = parse_str(&edit(text), "edited.lib").map_err(|error| error.to_string())?;
        cell_info(&library, name)
    }

    const CLKINV: &str = "sky130_fd_sc_hd__clkinv_8";
    const A221OI: &str = "sky130_fd_sc_hd__a221oi_1";

    #[test]
    fn every_arc_gets_its_committed_grid() {
        for name in [CLKINV, A221OI] {
            let kit = kit_cell(name);
            let plans = plan_arcs(&kit, 2).unwrap();
            let committed = committed(name, |text| text).unwrap();
            let grids = committed_grids(&kit, &committed, &plans).unwrap();
            assert_eq!(grids.len(), plans.len());
            for ((plan, grid), timing) in plans.iter().zip(&grids).zip(&committed.pin("Y").unwrap().timings) {
                let (slews, loads) = grid.as_ref().unwrap_or_else(|| panic!("{name}/{}", plan.name));
                assert_eq!(timing.related_pin, plan.related_pin);
                assert_eq!(slews, &timing.tables[0].1.index_1);
                assert_eq!(loads, &timing.tables[0].1.index_2);
            }
        }
    }

    #[test]
    fn a_left_out_arc_is_not_rebuilt() {
        let kit = kit_cell(A221OI);
        let plans = plan_arcs(&kit, 2).unwrap();
        let without_c1 = committed(A221OI, |text| {
            let start = text.find("related_pin : \"C1\"").unwrap();
            let open = text[..start].rfind("timing () {").unwrap();
            let close = start + text[start..].find("\n            }\n").unwrap() + "\n            }\n".len();
            format!("{}{}", &text[..open], &text[close..])
        })
        .unwrap();
        let grids = committed_grids(&kit, &without_c1, &plans).unwrap();
        for (plan, grid) in plans.iter().zip(&grids) {
            assert_eq!(grid.is_none(), plan.related_pin == "C1", "{}", plan.name);
        }
        let listed = format!("left_out:{A221OI}/C1-Y  worst 1.200\n");
        assert!(check_missing_arcs(A221OI, &plans, &grids, &listed).is_ok());
        let error = check_missing_arcs(A221OI, &plans, &grids, "release1:other  a reason\n").unwrap_err();
        assert!(error.contains("C1-Y"), "{error}");
        let other_arc = format!("left_out:{A221OI}/C2-Y  worst 1.200\n");
        assert!(check_missing_arcs(A221OI, &plans, &grids, &other_arc).is_err());
        assert!(check_missing_arcs(A221OI, &plans, &grids, "left_out:x\n").is_err(), "a row with no reason");
    }

    #[test]
    fn a_group_the_kit_lacks_or_an_odd_index_fails() {
        let kit = kit_cell(CLKINV);
        let plans = plan_arcs(&kit, 2).unwrap();
        let other_sense = committed(CLKINV, |text| text.replace("\"negative_unate\"", "\"positive_unate\"")).unwrap();
        assert!(committed_grids(&kit, &other_sense, &plans).is_err());

        let text = std::fs::read_to_string(format!("lib/tt/{CLKINV}.lib")).unwrap();
        let first = text.find("index_1 (\"").unwrap() + "index_1 (\"".len();
        let fall = text.find("cell_fall (").unwrap();
        let fall_index = fall + text[fall..].find("index_1 (\"").unwrap() + "index_1 (\"".len();
        assert!(first < fall_index);
        let comma = fall_index + text[fall_index..].find(',').unwrap();
        let moved = committed(CLKINV, |text| format!("{}0.0123{}", &text[..fall_index], &text[comma..])).unwrap();
        let error = committed_grids(&kit, &moved, &plans).unwrap_err();
        assert!(error.contains("other indices"), "{error}");

        let no_fall = committed(CLKINV, |text| text.replacen("cell_fall (", "cell_falls (", 1)).unwrap();
        let error = committed_grids(&kit, &no_fall, &plans).unwrap_err();
        assert!(error.contains("no cell_fall"), "{error}");
    }

    #[test]
    fn disable_transitions_must_be_the_scalar_zero() {
        let name = "sky130_fd_sc_hd__ebufn_2";
        let kit = kit_cell(name);
        let plans = plan_arcs(&kit, 2).unwrap();
        // the kit's own cell has the layout of a written one: scalar 0 transitions on disable
        let grids = committed_grids(&kit, &kit, &plans).unwrap();
        assert!(grids.iter().all(Option::is_some));
        let (slews, loads) = grids[2].clone().unwrap();
        assert_eq!(slews.len(), 7);
        assert_eq!(loads.len(), 7);

        let mut nonzero = kit.clone();
        let z = nonzero.pins.iter_mut().find(|pin| pin.name == "Z").unwrap();
        let disable = z.timings.iter_mut().find(|timing| timing.timing_type.as_deref() == Some("three_state_disable"));
        let (_, table) = disable.unwrap().tables.iter_mut().find(|(kind, _)| kind == "rise_transition").unwrap();
        table.values = vec![vec![0.1]];
        let error = committed_grids(&kit, &nonzero, &plans).unwrap_err();
        assert!(error.contains("scalar 0"), "{error}");
    }

    #[test]
    fn a_garbled_or_missing_committed_file_fails() {
        assert!(committed(CLKINV, |text| text[..text.len() / 2].to_string()).is_err());
        assert!(committed_cells(Path::new("lib/no_such_corner")).is_err());
        let empty = std::env::temp_dir().join(format!("hulltab-committed-{}", std::process::id()));
        std::fs::create_dir_all(&empty).unwrap();
        assert!(committed_cells(&empty).is_err());
        let _ = std::fs::remove_dir_all(&empty);
    }
}
