/* -2.5e-400 in a complex attribute reads as zero, so it is refused */
library (range) {
    delay_model : table_lookup;
    capacitive_load_unit (1.0, "pf");
    voltage_map (VNB, -2.5e-400);
    cell (demo_inv) {
        area : 3.75;
    }
}
