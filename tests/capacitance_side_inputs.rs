mod common;

// A1 is measured with the other inputs in the first side state of its arc (A2=1, B1, B2 and C1
// low), where the stack below A1 is on.
#[test]
fn charge_agrees_with_small_signal_with_side_inputs() {
    common::charge_against_small_signal("sky130_fd_sc_hd__a221oi_1", "A1");
}
