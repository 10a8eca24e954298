/* a scalar table with two values */
library (shape) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template (del_3_2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.001, 0.1");
    }
    cell (demo_inv) {
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : "(!A)";
            timing () {
                related_pin : "A";
                rise_transition (scalar) {
                    values ("0.1, 0.2");
                }
            }
        }
    }
}
