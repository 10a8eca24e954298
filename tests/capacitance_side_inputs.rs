use std::path::Path;

use hulltab::characterize::{capacitance_by_ac, capacitance_by_charge, write_netlists, Settings};

// One ngspice session per process, so this cell has its own file. A1 is measured with the other
// inputs in the first side state of its arc, where the stack below A1 is on.
#[test]
fn charge_agrees_with_small_signal_with_side_inputs() {
    let build = std::env::temp_dir().join(format!("hulltab-capacitance-a221oi-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&build);
    std::fs::create_dir_all(&build).unwrap();
    let exe = Path::new(env!("CARGO_BIN_EXE_hulltab")).to_path_buf();
    let cell = "sky130_fd_sc_hd__a221oi_1";
    write_netlists(&build, "tt", &[cell.to_string()]).unwrap();
    let settings = Settings::probe(build, exe, 1);

    let (rise, fall) = capacitance_by_charge(&settings, cell, "A1", 1.5).unwrap();
    let small_signal = capacitance_by_ac(&settings, cell, "A1", 19).unwrap();
    println!("charge rise {rise:.6} pF, fall {fall:.6} pF, small signal {small_signal:.6} pF");
    for (edge, value) in [("rise", rise), ("fall", fall)] {
        let ratio = value / small_signal;
        assert!((0.95..1.05).contains(&ratio), "{edge} capacitance {value} pF against {small_signal} pF");
    }
    assert!(capacitance_by_ac(&settings, cell, "A1", 1).is_err());
}
