mod common;

use std::path::PathBuf;
use std::sync::Arc;
use std::time::Instant;

use common::*;
use hulltab::measure::{Edge, Figures, InputEdge, Measurement};
use hulltab::spice::{Circuit, Point, Pool};

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit for this test"))
}

fn subcircuit(name: &str) -> String {
    let path = pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    let text = std::fs::read_to_string(&path).unwrap();
    let start = text.find(&format!(".subckt {name} ")).unwrap_or_else(|| panic!("{name} not in {}", path.display()));
    let end = start + text[start..].find(".ends").unwrap();
    format!("{}.ends\n", &text[start..end])
}

fn deck() -> Circuit {
    let lib = pdk_root().join("sky130A/libs.tech/combined/sky130.lib.spice");
    let text = format!(
        "clkinv_8 arc\n.lib \"{}\" tt\n{}\
vpwr vpwr 0 1.8\n\
vgnd vgnd 0 0\n\
vin a 0 pulse(0 1.8 1n 100p 100p 3n 8n)\n\
x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__clkinv_8\n\
cload y 0 5f\n",
        lib.display(),
        subcircuit("sky130_fd_sc_hd__clkinv_8")
    );
    Circuit { name: "sky130_fd_sc_hd__clkinv_8".into(), text }
}

/// Both input edges with a ramp of `ramp` seconds (0 to 100 %) and a load in farads.
fn point(ramp: f64, load: f64) -> Point {
    let width = 2e-9;
    let first = 0.2e-9;
    let second = first + ramp + width;
    Point {
        alters: vec![
            format!("alter @vin[pulse] = [ 0 1.8 {first:e} {ramp:e} {ramp:e} {width:e} 1e-6 ]"),
            format!("alter cload {load:e}"),
        ],
        step: 1e-12,
        stop: second + ramp + 2e-9,
        max_step: (ramp / 8.0).min(10e-12),
        measurement: Measurement::Arc {
            input_node: "a".into(),
            output_node: "y".into(),
            edges: vec![
                InputEdge { edge: Edge::Rise, start: first, end: first + ramp },
                InputEdge { edge: Edge::Fall, start: second, end: second + ramp },
            ],
            vdd: 1.8,
            thresholds: thresholds(),
        },
    }
}

#[test]
fn clkinv_8_runs_on_the_kit_models() {
    let init = vec!["set ngbehavior=hsa".to_string(), "set ng_nomodcheck".to_string()];
    let mut pool = Pool::new(&exe(), 1, &run_root("kit"), limits(200_000), &init).unwrap();
    let circuit = Arc::new(deck());

    // first point includes the model load
    let started = Instant::now();
    let first = pool.run(&[task(&circuit, point(100e-12, 5e-15))], None).unwrap();
    let with_load = started.elapsed();

    let grid: Vec<_> = [(20e-12, 1e-15), (100e-12, 20e-15), (500e-12, 50e-15), (1.5e-9, 100e-15)]
        .iter()
        .map(|(ramp, load)| task(&circuit, point(*ramp, *load)))
        .collect();
    let started = Instant::now();
    let results = pool.run(&grid, None).unwrap();
    let per_point = started.elapsed() / grid.len() as u32;

    eprintln!("version {}", pool.version());
    eprintln!("load and first point {:.2?}, then {:.2?} a point", with_load, per_point);
    for (result, count) in
        std::iter::once(&first[0]).chain(&results).zip(std::iter::once(None).chain(pool.point_counts().iter().copied()))
    {
        eprintln!("{result:?} points {count:?}");
    }

    // heavier loads must slow both edges
    let delays = |result: &hulltab::spice::PointResult| match result {
        Ok(Figures::Arc(edges)) => (edges[0].delay, edges[1].delay),
        other => panic!("{other:?}"),
    };
    let (light_rise, light_fall) = delays(&results[0]);
    let (heavy_rise, heavy_fall) = delays(&results[3]);
    assert!(light_rise > 0.0 && light_fall > 0.0);
    assert!(heavy_rise > light_rise && heavy_fall > light_fall);
    match &results[1] {
        Ok(Figures::Arc(edges)) => {
            assert_eq!(edges[0].output_edge, Edge::Fall);
            assert_eq!(edges[1].output_edge, Edge::Rise);
        }
        other => panic!("expected arc figures, got {other:?}"),
    }
    assert_eq!(pool.loads(), 1);
}
