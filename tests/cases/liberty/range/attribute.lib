/* 1e-400 reads as zero, so it is refused */
library (range) {
    delay_model : table_lookup;
    time_unit : "1ns";
    default_leakage_power_density : 1e-400;
    cell (demo_inv) {
        area : 3.75;
    }
}
