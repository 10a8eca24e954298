/* 1.5e-310 is a subnormal double, so it is refused */
library (range) {
    delay_model : table_lookup;
    time_unit : "1ns";
    lu_table_template (del_2_2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell (demo_inv) {
        pin (Y) {
            direction : output;
            timing () {
                related_pin : "A";
                cell_rise (del_2_2) {
                    values ("0.02, 0.9", "0.11, 1.5e-310");
                }
            }
        }
    }
}
