mod common;

// One ngspice session per process, so each cell has its own file.
#[test]
fn charge_agrees_with_small_signal_at_a_slow_ramp() {
    common::charge_against_small_signal("sky130_fd_sc_hd__clkinv_8", "A");
}
